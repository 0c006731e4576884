"""PNG of the drawn cells side by side, from their GDS files.

usage: render.py OUT.png CELL.gds [CELL.gds ...]
"""

import sys

import klayout.db as db
import klayout.lay as lay

GAP_UM = 20.0


def main(png, sources, width=1400):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    x = 0.0
    for gds in sources:
        part = db.Layout()
        part.read(gds)
        cell = layout.create_cell(part.top_cell().name)
        cell.copy_tree(part.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM
    path = "/tmp/warbl_render.gds"
    layout.write(path)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(path)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    view.save_image(png, width, max(int(width * box.height() / box.width()), 200))


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit(__doc__.strip().splitlines()[2])
    main(sys.argv[1], sys.argv[2:])
