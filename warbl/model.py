"""Figures that the real-number model takes from the block benches, and what it gives back."""

import math
import re

EVENT_LINE = re.compile(r"^event (?P<time>\S+) (?P<sign>-?1)\s*$")


def echoed(log, name):
    """The last `name = number` line of a log, as a finite float."""
    values = re.findall(rf"^{name} = (\S+)\s*$", log, re.M)
    if not values:
        raise ValueError(f"'{name}' is not in the log")
    try:
        value = float(values[-1])
    except ValueError as error:
        raise ValueError(f"'{name}' is not a number: '{values[-1]}'") from error
    if not math.isfinite(value):
        raise ValueError(f"'{name}' is not finite")
    return value


def at_temperature(figures, temp):
    """The figure of a sweep at -40, 27 or 85 C that matches the corner's temperature."""
    names = {-40: "m40", 27: "27", 85: "85"}
    for known, suffix in names.items():
        if abs(temp - known) < 0.5:
            return figures[suffix]
    raise ValueError(f"no figure at {temp} C; the sweep has -40, 27 and 85 C")


def scaled_gm(gm_bench, tail_bench, tail):
    """Gm at the channel's tail current, from Gm at the bench's tail; Gm/Id holds near weak inversion."""
    if tail_bench <= 0 or tail <= 0 or gm_bench <= 0:
        raise ValueError("Gm and both tail currents must be positive")
    return gm_bench * tail / tail_bench


def charge_line(currents, charges):
    """Least-squares Q = Q0 + slope |I| through the packet charge levels; returns (Q0, slope)."""
    if len(currents) != len(charges) or len(currents) < 2:
        raise ValueError("a charge line needs two or more levels")
    xs = [abs(i) for i in currents]
    mean_x = sum(xs) / len(xs)
    mean_q = sum(charges) / len(charges)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise ValueError("every level has the same current")
    slope = sum((x - mean_x) * (q - mean_q) for x, q in zip(xs, charges)) / spread
    return mean_q - slope * mean_x, slope


def events(log):
    """Packet events `event <ns> <+-1>` printed by the model testbench, as (seconds, sign)."""
    found = []
    for line in log.splitlines():
        if line.startswith("event"):
            match = EVENT_LINE.match(line.strip())
            if not match:
                raise ValueError(f"unreadable event line '{line.strip()}'")
            found.append((float(match["time"]) * 1e-9, int(match["sign"])))
    return found


def error_pct(model, transistors):
    """|model - transistors| / |transistors| in %."""
    if transistors == 0 or not math.isfinite(transistors) or not math.isfinite(model):
        raise ValueError("the transistor figure must be finite and non-zero")
    return abs(model - transistors) / abs(transistors) * 100


def inl_pct_fs(inputs, counts):
    """Largest distance from the line through the two end points, in % of the span between them.

    The inputs must be sorted and hold both ends of the range.
    """
    if len(inputs) != len(counts) or len(inputs) < 3:
        raise ValueError("an INL needs three or more points")
    if any(b <= a for a, b in zip(inputs, inputs[1:])):
        raise ValueError("inputs must rise")
    span = counts[-1] - counts[0]
    if span == 0:
        raise ValueError("zero span")
    slope = span / (inputs[-1] - inputs[0])
    worst = max(abs(c - (counts[0] + slope * (x - inputs[0]))) for x, c in zip(inputs, counts))
    return worst / abs(span) * 100
