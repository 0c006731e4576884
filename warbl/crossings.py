"""Figures and row verdicts of `signoff sim` runs, for the crossings table."""

import math
import re

ECHO_LINE = re.compile(r"^(?P<name>[A-Za-z_]\w*) = (?P<value>\S+)\s*$")
ROW_LINE = re.compile(r"^row (?P<row>\w+), (?:(?P<verdict>met|missed)(?: on the schematic)?: (?P<value>\S+)"
                      r"|(?P<unmeasured>not measured): )")


def echoed(log, wanted):
    """The last value that a deck's log echoes as `name = number` for each wanted name."""
    found = {}
    for line in log.splitlines():
        match = ECHO_LINE.match(line.strip())
        if match and match["name"] in wanted:
            try:
                value = float(match["value"])
            except ValueError as error:
                raise ValueError(f"{match['name']} is not a number: '{match['value']}'") from error
            if not math.isfinite(value):
                raise ValueError(f"{match['name']} is not finite")
            found[match["name"]] = value
    missing = [name for name in wanted if name not in found]
    if missing:
        raise ValueError(f"not in the log: {', '.join(missing)}")
    return found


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


def row_corners(config):
    """Row name to the corners it names, for the rows of a parsed configuration that name any."""
    found = {}
    for row in config.get("spec", []):
        if "corners" in row:
            if not isinstance(row["corners"], list) or not row["corners"]:
                raise ValueError(f"row {row.get('name')} has no list of corners")
            found[row["name"]] = list(row["corners"])
    return found


def shown(verdict, value, corners):
    """A row's cell: its value, marked when missed, or marked as outside the corners it names."""
    if value is None:
        return verdict
    text = f"{value:.4g}"
    if verdict == "met":
        return text
    if corners is not None:
        return f"{text} (row at {', '.join(corners)} only)"
    return f"{text} (missed)"
