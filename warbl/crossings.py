"""Figures and row verdicts from the output of `signoff sim`, for the crossings table."""

import re

FIGURE_LINE = re.compile(r"^(?P<bench>[\w.]+) (?P<corner>\w+): (?P<body>.+)$")
ROW_LINE = re.compile(r"^row (?P<row>\w+), (?:(?P<verdict>met|missed)(?: on the schematic)?: (?P<value>\S+)"
                      r"|(?P<unmeasured>not measured): )")


def figures(text, bench, corner):
    """The `name=value` pairs that one bench printed at one corner."""
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match or match["bench"] != bench or match["corner"] != corner:
            continue
        found = {}
        for item in match["body"].split(", "):
            name, sep, value = item.partition("=")
            if not sep or not name:
                raise ValueError(f"unreadable figure '{item}' in {bench} at {corner}")
            try:
                found[name] = float(value)
            except ValueError as error:
                raise ValueError(f"figure {name} of {bench} at {corner} is not a number: '{value}'") from error
        if not found:
            raise ValueError(f"{bench} at {corner} printed no figure")
        return found
    raise ValueError(f"no figure line of {bench} at {corner}")


def rows(text):
    """Row name to (verdict, value) from the verdict lines; an unmeasured row has no value."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW_LINE.match(line.strip())
        if not match:
            raise ValueError(f"unreadable row line '{line.strip()}'")
        if match["unmeasured"]:
            found[match["row"]] = ("not measured", None)
        else:
            found[match["row"]] = (match["verdict"], float(match["value"]))
    return found
