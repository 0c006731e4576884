"""Figures of the warbl channel from simulated waveforms.

A count is the signed packet rate, taken from the mean spike interval between the first and
the last packet of a run and scaled to counts per 1 ms. Every function raises ValueError on
input that cannot give a figure, so that a bench never prints a made-up number.
"""

import math
import pathlib

WINDOW_S = 1e-3


def crossings(times, values, level, rising_only=False):
    """Times at which a waveform crosses level, by linear interpolation; either way unless rising_only."""
    if len(times) != len(values):
        raise ValueError("times and values differ in length")
    if len(times) < 2:
        raise ValueError("a waveform needs at least two points")
    found = []
    for i in range(1, len(times)):
        v0, v1 = values[i - 1] - level, values[i] - level
        if not all(math.isfinite(x) for x in (times[i - 1], times[i], v0, v1)):
            raise ValueError(f"non-finite sample near t={times[i]}")
        if times[i] < times[i - 1]:
            raise ValueError(f"time goes backwards at index {i}")
        if (v0 < 0 <= v1) or (not rising_only and v0 > 0 >= v1):
            fraction = -v0 / (v1 - v0)
            found.append(times[i - 1] + fraction * (times[i] - times[i - 1]))
    return found


def packet_events(times, up, down, level, start):
    """Packets after start as (time, +1) for EV_UP pulses and (time, -1) for EV_DN pulses, at their rising edges."""
    events = [(t, 1) for t in crossings(times, up, level, rising_only=True) if t > start]
    events += [(t, -1) for t in crossings(times, down, level, rising_only=True) if t > start]
    return sorted(events)


def orphan_events(events, times, up, down, level, earliest, latest):
    """Packet events whose comparator was low over the whole window in which it was sampled.

    A make follows the comparator sample that it acts on by between latest and earliest seconds,
    so an event whose comparator stayed below level from t - earliest to t - latest had no cause.
    """
    if len(times) != len(up) or len(times) != len(down):
        raise ValueError("times and comparator waveforms differ in length")
    orphans = 0
    for t, sign in events:
        wave = up if sign > 0 else down
        window = [v for u, v in zip(times, wave) if t - earliest <= u <= t - latest]
        if not window:
            raise ValueError(f"no comparator sample before the event at {t}")
        if max(window) < level:
            orphans += 1
    return orphans


def packet_count(events):
    """Signed number of packets, EV_UP less EV_DN."""
    return sum(sign for _, sign in events)


def counts_per_ms(events):
    """Signed packet rate in counts per 1 ms.

    The majority sign sets the direction. The rate is the number of its intervals, less every
    packet of the other sign between its first and last packet, over that time.
    """
    ups = [t for t, s in events if s > 0]
    downs = [t for t, s in events if s < 0]
    sign, main, other = (1, ups, downs) if len(ups) >= len(downs) else (-1, downs, ups)
    if len(main) < 3:
        raise ValueError(f"only {len(main)} packets, at least 3 are needed for a spike interval")
    first, last = main[0], main[-1]
    if last <= first:
        raise ValueError("first and last packet coincide")
    against = sum(1 for t in other if first <= t <= last)
    return sign * (len(main) - 1 - against) * WINDOW_S / (last - first)


def integral(times, values, start, end):
    """Trapezoidal integral of a sampled waveform from start to end, interpolating at both ends."""
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("a waveform needs at least two points of equal length")
    if not times[0] <= start < end <= times[-1]:
        raise ValueError(f"integral bounds {start}, {end} outside the waveform")

    def at(t):
        for i in range(1, len(times)):
            if times[i] >= t:
                span_t = times[i] - times[i - 1]
                fraction = (t - times[i - 1]) / span_t if span_t > 0 else 1.0
                return values[i - 1] + fraction * (values[i] - values[i - 1])
        return values[-1]

    points = [(start, at(start))] + [(t, v) for t, v in zip(times, values) if start < t < end] + [(end, at(end))]
    total = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    if not math.isfinite(total):
        raise ValueError("non-finite integral")
    return total


def packet_charge(times, current, edges):
    """Charge per packet: the current's integral between the first and last edge over the intervals."""
    if len(edges) < 2:
        raise ValueError("a packet charge needs at least two edges")
    return abs(integral(times, current, edges[0], edges[-1])) / (len(edges) - 1)


def spread_pct(values):
    """(largest - smallest) / mean in %."""
    if len(values) < 2:
        raise ValueError("a spread needs at least two values")
    mean = sum(values) / len(values)
    if mean == 0 or not math.isfinite(mean):
        raise ValueError("zero or non-finite mean")
    return (max(values) - min(values)) / abs(mean) * 100


def span(count_pos, count_neg):
    """C(+x) - C(-x)."""
    return count_pos - count_neg


def ratio(span_large, span_small):
    """[C(+0.1%) - C(-0.1%)] / [C(+0.025%) - C(-0.025%)]."""
    if span_small == 0:
        raise ValueError("zero small-signal span")
    return span_large / span_small


def sensitivity(count_pos, count_neg, step_pct):
    """Counts per % dR/R from runs at +step_pct and -step_pct."""
    if step_pct <= 0:
        raise ValueError("the step must be positive")
    return (count_pos - count_neg) / (2 * step_pct)


def sign_gains(counts):
    """Up and down gains in counts per 1 ms per % from counts at two inputs of each sign.

    counts maps an input in % to its count. A count is g_up (x + x0) when positive and
    g_dn (x + x0) when negative, where x0 is the input offset left by the trim; each gain is the
    slope between the two inputs of its sign, so the offset drops out. A count whose sign
    differs from its input's would mix the two gains and is refused.
    """
    positive = sorted((x, c) for x, c in counts.items() if x > 0)
    negative = sorted((x, c) for x, c in counts.items() if x < 0)
    if len(positive) != 2 or len(negative) != 2 or len(counts) != 4:
        raise ValueError("sign gains need two inputs of each sign")
    for x, c in positive + negative:
        if not math.isfinite(c) or c == 0 or (c > 0) != (x > 0):
            raise ValueError(f"the count {c} at {x} % does not have the input's sign")
    (x1, c1), (x2, c2) = positive
    (x3, c3), (x4, c4) = negative
    return (c2 - c1) / (x2 - x1), (c4 - c3) / (x4 - x3)


def sign_symmetry_pct(gain_up, gain_dn):
    """|g_up / g_dn - 1| in %."""
    if gain_dn <= 0 or gain_up <= 0:
        raise ValueError("both gains must be positive")
    return abs(gain_up / gain_dn - 1) * 100


def clamp_step(times, values, fall, fit_from, fit_to):
    """Step of a waveform at a clamp's release: the straight line fitted over [fall + fit_from,
    fall + fit_to] and extrapolated back to the release, less the mean level over the 20 ns
    before it. The fit takes out the ramp of the integrated input current."""
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("a waveform needs at least two points of equal length")
    if not 0 < fit_from < fit_to:
        raise ValueError("the fit window must follow the release")
    before = [v for t, v in zip(times, values) if fall - 20e-9 <= t < fall]
    window = [(t - fall, v) for t, v in zip(times, values) if fit_from <= t - fall <= fit_to]
    if not before:
        raise ValueError("no sample in the 20 ns before the release")
    if len(window) < 3:
        raise ValueError(f"only {len(window)} samples in the fit window")
    n = len(window)
    mean_t = sum(t for t, _ in window) / n
    mean_v = sum(v for _, v in window) / n
    spread = sum((t - mean_t) ** 2 for t, _ in window)
    if spread == 0:
        raise ValueError("the fit window has no extent")
    slope = sum((t - mean_t) * (v - mean_v) for t, v in window) / spread
    step = mean_v - slope * mean_t - sum(before) / len(before)
    if not math.isfinite(step):
        raise ValueError("non-finite step")
    return step


def residual(count_pos, count_neg):
    """|C(+x) + C(-x)| / 2, the offset left after the trim."""
    return abs(count_pos + count_neg) / 2


def drift_pct(sensitivity_by_temp, reference=27):
    """Largest |S(T)/S(reference) - 1| in %, over every temperature given."""
    if reference not in sensitivity_by_temp:
        raise ValueError(f"no sensitivity at {reference} C")
    base = sensitivity_by_temp[reference]
    if base == 0:
        raise ValueError("zero reference sensitivity")
    others = [s for t, s in sensitivity_by_temp.items() if t != reference]
    if not others:
        raise ValueError("drift needs a second temperature")
    return max(abs(s / base - 1) * 100 for s in others)


def windows_ready(window_starts, intervals, tolerance=0.01):
    """Start of the first window from which every spike interval is within tolerance of the last one."""
    if len(window_starts) != len(intervals) or len(intervals) < 2:
        raise ValueError("need at least two windows with one interval each")
    settled = intervals[-1]
    if not settled or settled <= 0:
        raise ValueError("the last window has no spike interval")
    ready = None
    for start, interval in zip(window_starts, intervals):
        good = interval is not None and abs(interval / settled - 1) <= tolerance
        if good and ready is None:
            ready = start
        elif not good:
            ready = None
    if ready is None:
        raise ValueError("no window settled")
    return ready


def balance_span(reach_positive, reach_negative):
    """Smaller of the two signs' balancing range in % dR/R: reach_positive is the arm imbalance
    that the most negative code balances (above zero), reach_negative the one that the most
    positive code balances (below zero)."""
    for value in (reach_positive, reach_negative):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"reach {value!r} is not a finite number")
    if reach_positive <= 0 or reach_negative >= 0:
        raise ValueError(f"reaches {reach_positive} and {reach_negative} do not lie on either side of zero")
    return min(reach_positive, -reach_negative)


def read_wrdata(path):
    """Columns of an ngspice wrdata file (time and value pairs) as lists of floats."""
    rows = []
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(f) for f in fields])
        except ValueError as error:
            raise ValueError(f"unreadable line in {path}: {line!r}") from error
    if len(rows) < 2:
        raise ValueError(f"{path} holds no waveform")
    width = len(rows[0])
    if any(len(r) != width for r in rows):
        raise ValueError(f"ragged columns in {path}")
    return [[r[c] for r in rows] for c in range(width)]
