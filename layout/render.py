"""PNG of a drawn cell from its GDS, for the datasheet."""

import sys

import klayout.db as db
import klayout.lay as lay


def main(gds, png, width=1200):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds)
    view.max_hier()
    view.zoom_fit()
    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox()
    height = int(width * box.height() / box.width()) if box.width() else width
    view.save_image(png, width, max(height, 200))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
