"""Figures and row verdicts from the output of `signoff sim`, for the crossings table."""

import re

FIGURE_LINE = re.compile(r"^(?P<bench>[\w.]+) (?P<corner>\w+): (?P<body>.+)$")
ROW_LINE = re.compile(r"^row (?P<row>\w+), (?P<verdict>met|missed) on the (?:schematic|extracted layout|layout)"
                      r"(?:[^:]*)?: (?P<value>\S+)")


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
    """Row name to (met, value) from the verdict lines."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW_LINE.match(line.strip())
        if not match:
            raise ValueError(f"unreadable row line '{line.strip()}'")
        found[match["row"]] = (match["verdict"] == "met", float(match["value"]))
    return found
