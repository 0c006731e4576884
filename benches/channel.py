#!/usr/bin/env python3
"""warbl whole-channel testbench: DC trim search, then transient runs, then the figures.

Run by signoff as a command bench, once per corner and mismatch sample, with SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD set. The trim search and every
transient of one run share a single ngspice process, so they see the same mismatch draw.
"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from warbl import measure  # noqa: E402

R_SENSOR = 5100.0
R_DUMMY = 5000.0
T_RESET = 2e-6
T_CLAMP = 2.2e-6
EDGE = 2e-9
RAMP = 10e-6
SHORTEST = 200e-9  # below the shortest hold-off, so a closer pair of toggles is no real packet
WINDOW = 12.5e-6
STEP = 10e-9  # also the largest time step; ngspice would otherwise take up to tstop/50
SAVED = ["v(spk_up)", "v(spk_dn)", "v(xdut.out)", "v(xdut.xint.sum)", "v(inp)", "v(inn)", "i(vdd)"]
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "PDK_ROOT"]
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise SystemExit(f"channel bench: {', '.join(missing)} not set")
    return {n: os.environ[n] for n in names}


def kit_cell(name):
    """The kit's own netlist of one standard cell, for the bench's RST and CLAMP buffers."""
    library = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = library.read_text()
    match = re.search(rf"^\.subckt {name} .*?^\.ends.*?$", text, re.M | re.S)
    if not match:
        raise SystemExit(f"channel bench: {name} not in {library}")
    return match.group(0)


class Deck:
    """Builds the ngspice deck: bench circuit, trim search and transient runs."""

    def __init__(self, env, mode):
        self.env = env
        self.vdd = float(env["SIGNOFF_VDD"])
        self.lines = []
        self.mode = mode

    def circuit(self, supply_ramp=False, windows=None):
        vdd = self.vdd
        supply = f"vdd vdd 0 dc {vdd}" + (f" pwl(0 0 {RAMP} {vdd})" if supply_ramp else "")
        rst, clamp = sequence(vdd, windows or [0.0])
        return f"""* warbl channel bench, {self.mode}
.include {self.env['SIGNOFF_HEADER']}
.include {self.env['SIGNOFF_NETLIST']}
.include {ROOT / 'circuits/channel.spice'}
.include buffer.spice

* supplies, the counter's apart
{supply}
vdig vdig 0 dc {vdd}

* PTAT master current with its source resistance
biptat 0 iptat I = 10u*(temper+273.15)/300.15
riptat iptat 0 10meg

* bridge arms, no temperature coefficient
rsens inp 0 {R_SENSOR}
rdummy inn 0 {R_DUMMY}

* balancing code
""" + "\n".join(f"vt{k} trim{k} 0 dc 0" for k in range(9)) + f"""

* reset and clamp through kit buffers, as from the counter
vrst rst_src 0 dc {vdd} pwl({rst})
vclamp clamp_src 0 dc {vdd} pwl({clamp})
xbrst rst_src 0 0 vdig vdig rst sky130_fd_sc_hd__buf_2
xbclamp clamp_src 0 0 vdig vdig clamp sky130_fd_sc_hd__buf_2

xdut vdd 0 iptat inp inn trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 rst clamp spk_up spk_dn channel

* Gear integration: the trapezoidal rule rang on the timer's latch nodes and flipped their state.
.option method=gear
"""

    def add(self, text):
        self.lines.append(text)

    def set_code(self, code):
        """Static TRIM levels for a signed code (sign bit set for a negative code)."""
        magnitude = abs(code)
        if magnitude > 255:
            raise ValueError("trim magnitude above 255")
        for k in range(8):
            self.add(f"alter vt{k} dc = {self.vdd if magnitude >> k & 1 else 0}")
        self.add(f"alter vt8 dc = {self.vdd if code < 0 else 0}")

    def apply_magnitude(self, variable):
        """TRIM[7:0] from a control-language variable holding the magnitude."""
        for k in range(8):
            self.add(f"let bit = floor(${variable} / {2 ** k}) - 2 * floor(${variable} / {2 ** (k + 1)})")
            self.add(f"let level = bit * {self.vdd}")
            self.add(f"alter vt{k} dc = $&level")

    def error_probe(self, name):
        """Current into SUM, seen across the closed reset switch: positive when INP is high."""
        self.add("op")
        self.add(f"let {name} = v(xdut.out) - v(xdut.xint.sum)")
        self.add(f"set {name} = $&{name}")

    def input(self, dr_pct):
        self.add(f"alter rsens = {R_SENSOR * (1 + dr_pct / 100):.6f}")

    def static_mode(self):
        self.add(f"alter vrst dc = {self.vdd}")
        self.add("alter vclamp dc = 0")

    def trim_search(self):
        """Sign from code 0, then a binary search of the magnitude, then the better of m and m + 1."""
        self.add("* trim search on the DC current into SUM")
        self.static_mode()
        self.input(0)
        self.set_code(0)
        self.error_probe("e0")
        self.add("if $e0 > 0\n  set sgn = 1\nelse\n  set sgn = -1\nend")
        self.add("if $e0 > 0\n  alter vt8 dc = %g\nend" % self.vdd)
        self.add("set mag = 0")
        for k in reversed(range(8)):
            self.add(f"alter vt{k} dc = {self.vdd}")
            self.error_probe("e")
            self.add("let same = $e * $sgn")
            self.add(f"if same > 0\n  let m = $mag + {2 ** k}\n  set mag = $&m\nelse\n  alter vt{k} dc = 0\nend")
        self.error_probe("elow")
        self.add("let next = $mag + 1\nset next = $&next")
        self.add("if $next < 256")
        self.apply_magnitude("next")
        self.error_probe("ehigh")
        self.add("let better = abs($ehigh) < abs($elow)")
        self.add("if better > 0\n  set mag = $next\nend")
        self.add("end")
        self.apply_magnitude("mag")
        self.add("let signed = $mag * (0 - $sgn)")
        self.add('echo "trim_code = $&signed"')

    def transient(self, label, dr_pct, length, probes=("v(spk_up)", "v(spk_dn)")):
        self.add(f"* run {label}")
        self.input(dr_pct)
        self.add(f"alter vrst dc = {self.vdd}")
        self.add(f"alter vclamp dc = {self.vdd}")
        self.add(f"tran {STEP} {T_CLAMP + length} 0 {STEP}")
        self.add(f"wrdata {label}.txt {' '.join(probes)}")

    def text(self, supply_ramp=False, windows=None):
        return self.circuit(supply_ramp, windows) + "\n.control\nsave " + " ".join(SAVED) + "\n" + "\n".join(self.lines) + "\n.endc\n.end\n"


def sequence(vdd, starts):
    """PWL points of RST and CLAMP for windows starting at the given times: both high from time 0,
    RST falling T_RESET after a window's start and CLAMP T_CLAMP after it, both rising again at
    the next window's start."""
    rst, clamp = [(0.0, vdd)], [(0.0, vdd)]
    for k, start in enumerate(starts):
        if k:
            rst += [(start, 0.0), (start + EDGE, vdd)]
            clamp += [(start, 0.0), (start + EDGE, vdd)]
        rst += [(start + T_RESET, vdd), (start + T_RESET + EDGE, 0.0)]
        clamp += [(start + T_CLAMP, vdd), (start + T_CLAMP + EDGE, 0.0)]
    return (" ".join(f"{t:.9g} {v:g}" for t, v in rst), " ".join(f"{t:.9g} {v:g}" for t, v in clamp))


def run_deck(env, deck_text):
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "buffer.spice").write_text(kit_cell("sky130_fd_sc_hd__buf_2") + "\n")
    (folder / "channel_bench.sp").write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", "channel_bench.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "channel_bench.log").write_text(log)
    if result.returncode != 0:
        raise SystemExit(f"channel bench: ngspice exited {result.returncode}, see {folder / 'channel_bench.log'}")
    for line in log.splitlines():
        if re.search(r"\berror\b", line, re.I) and "measure" not in line.lower():
            raise SystemExit(f"channel bench: ngspice said '{line.strip()}'")
    return log


def echoed(log, name):
    values = re.findall(rf"^{name} = (\S+)\s*$", log, re.M)
    if not values:
        raise SystemExit(f"channel bench: '{name}' missing from the ngspice log")
    return [float(v) for v in values]


def read_waveforms(path):
    try:
        return measure.read_wrdata(path)
    except (OSError, ValueError) as error:
        raise SystemExit(f"channel bench: {error}") from error


GLITCHES = []


def count(env, label, start=T_CLAMP):
    columns = read_waveforms(pathlib.Path(env["SIGNOFF_DIR"]) / f"{label}.txt")
    times, up, down = columns[0], columns[1], columns[3]
    events = measure.spike_events(times, up, down, float(env["SIGNOFF_VDD"]) / 2, start)
    GLITCHES.append(measure.short_intervals(events, SHORTEST))
    return measure.counts_per_ms(events)


def figure(name, value):
    print(f"{name} = {value:.6g}")


def run_cases(env, mode, cases, length, trim=True, extra=None):
    """Trim, then one transient a case; returns the log and the counts by label."""
    deck = Deck(env, mode)
    if trim:
        deck.trim_search()
    for label, dr in cases.items():
        deck.transient(label, dr, length)
    if extra:
        extra(deck)
    log = run_deck(env, deck.text())
    if trim:
        figure("trim_code", echoed(log, "trim_code")[-1])
    return log, {label: count(env, label) for label in cases}


def conversion(env):
    cases = {"p100": 0.1, "m100": -0.1, "p025": 0.025, "m025": -0.025}
    _, counts = run_cases(env, "conversion", cases, 100e-6)
    for label, value in counts.items():
        figure(f"c_{label}", value)
    large = measure.span(counts["p100"], counts["m100"])
    small = measure.span(counts["p025"], counts["m025"])
    figure("span_counts", large)
    figure("ratio", measure.ratio(large, small))


def sensitivity(env):
    _, counts = run_cases(env, "sensitivity", {"p050": 0.05, "m050": -0.05}, 100e-6)
    figure("c_p050", counts["p050"])
    figure("c_m050", counts["m050"])
    figure("counts_per_pct", measure.sensitivity(counts["p050"], counts["m050"], 0.05))


def balance(env):
    """Span of the DAC from DC points, then the residual at the best code."""

    def span_points(deck):
        deck.static_mode()
        deck.input(0)
        for label, code in (("zero", 0), ("plus", 255), ("minus", -255)):
            deck.set_code(code)
            deck.error_probe(f"bal_{label}")
            deck.add(f'echo "bal_{label} = $bal_{label}"')
        deck.set_code(0)
        deck.input(0.1)
        deck.error_probe("bal_slope")
        deck.add('echo "bal_slope = $bal_slope"')

    log, counts = run_cases(env, "balance", {"p025": 0.025, "m025": -0.025}, 50e-6, extra=span_points)
    points = {label: echoed(log, f"bal_{label}")[-1] for label in ("zero", "plus", "minus", "slope")}
    arms_pct = (R_SENSOR / R_DUMMY - 1) * 100
    figure("span_pct", measure.balance_span(points, arms_pct, 0.1))
    figure("residual_counts", measure.residual(counts["p025"], counts["m025"]))


def drift(env):
    deck = Deck(env, "drift")
    temperatures = (-40, 27, 85)
    for temp in temperatures:
        deck.add(f"option temp = {temp}")
        deck.trim_search()
        deck.transient(f"p050_{temp}", 0.05, 100e-6)
        deck.transient(f"m050_{temp}", -0.05, 100e-6)
    run_deck(env, deck.text())
    by_temp = {}
    for temp in temperatures:
        by_temp[temp] = measure.sensitivity(count(env, f"p050_{temp}"), count(env, f"m050_{temp}"), 0.05)
        figure(f"s_{'m40' if temp < 0 else temp}", by_temp[temp])
    figure("drift_pct", measure.drift_pct(by_temp))


def supply(env):
    def average(deck):
        deck.add(f"meas tran idd avg i(vdd) from={T_CLAMP} to={T_CLAMP + 50e-6}")
        deck.add(f"meas tran vp avg v(inp) from={T_CLAMP} to={T_CLAMP + 50e-6}")
        deck.add(f"meas tran vn avg v(inn) from={T_CLAMP} to={T_CLAMP + 50e-6}")
        deck.add(f"let core = -idd - vp / {R_SENSOR * 1.0005:.4f} - vn / {R_DUMMY}")
        deck.add("let core_ua = core * 1e6")
        deck.add('echo "idd_ua = $&core_ua"')

    log, _ = run_cases(env, "supply", {"p050": 0.05}, 50e-6, extra=average)
    figure("idd_ua", echoed(log, "idd_ua")[-1] )


def overload(env):
    """Code 0 with the 2 % arms, then codes +255 and -255: sign and packet rate."""
    deck = Deck(env, "overload")
    expected = {"code0": 1, "plus255": 1, "minus255": -1}
    for label, code in (("code0", 0), ("plus255", 255), ("minus255", -255)):
        deck.set_code(code)
        deck.transient(label, 0, 20e-6)
    run_deck(env, deck.text())
    rates = {label: count(env, label) for label in expected}
    for label, rate in rates.items():
        figure(f"rate_{label}_khz", rate)
    figure("sign_errors", sum(1 for label, rate in rates.items() if rate * expected[label] <= 0))
    figure("min_rate_khz", min(abs(rate) for rate in rates.values()))


def startup(env):
    """Supply ramp, then windows at +0.1 %: start of the first window whose spike interval stays
    within 1 % of the last window's."""
    deck = Deck(env, "startup")
    deck.trim_search()
    starts = [RAMP + k * WINDOW for k in range(8)]
    deck.input(0.1)
    deck.add("alter vdd dc = 0")
    deck.add(f"alter vrst dc = {deck.vdd}")
    deck.add(f"alter vclamp dc = {deck.vdd}")
    deck.add(f"tran {STEP} {starts[-1] + WINDOW} 0 {STEP}")
    deck.add("wrdata startup.txt v(spk_up) v(spk_dn)")
    log = run_deck(env, deck.text(supply_ramp=True, windows=starts))
    figure("trim_code", echoed(log, "trim_code")[-1])
    columns = read_waveforms(pathlib.Path(env["SIGNOFF_DIR"]) / "startup.txt")
    times, up, down = columns[0], columns[1], columns[3]
    intervals = []
    for start in starts:
        events = [e for e in measure.spike_events(times, up, down, deck.vdd / 2, start + T_CLAMP)
                  if e[0] < start + WINDOW]
        try:
            intervals.append(abs(1e-3 / measure.counts_per_ms(events)))
        except ValueError:
            intervals.append(None)
    for k, interval in enumerate(intervals):
        if interval:
            figure(f"interval_{k}_ns", interval * 1e9)
    ready = measure.windows_ready([start - RAMP for start in starts], intervals)
    figure("ready_us", ready * 1e6)


MODES = {"startup": startup, "conversion": conversion, "sensitivity": sensitivity, "balance": balance, "drift": drift,
         "supply": supply, "overload": overload}


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        raise SystemExit(f"usage: channel.py {{{'|'.join(MODES)}}}")
    MODES[argv[1]](environment())
    if GLITCHES:
        figure("short_intervals", sum(GLITCHES))


if __name__ == "__main__":
    main(sys.argv)
