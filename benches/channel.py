#!/usr/bin/env python3
"""warbl whole-channel testbench, with the sequencer co-simulated in Icarus."""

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
WINDOW = 12.5e-6
STEP = 50e-9  # largest time step; the step bench runs it against half of it
SEQUENCER = ROOT / "build/sequencer_cosim"
LOGIC = ROOT / "build/logic_cosim"
COSIM_MISMATCH = "mismatched XSPICE/co-simulator"
COUNTER_END = 0.4e-6  # the counter's window closes this long after the sources' CLAMP would
REACH_BOUND_PCT = 5.0  # the DAC's reach is searched within +-5 % of arm imbalance
REACH_STEPS = 9  # bisection to 5 % / 2**9, 0.01 %
COUNTER_WINDOW = 100e-6  # Tint of the co-simulation wrapper, 1,000 clocks
PHASES = [f"{switch}_{capacitor}" for capacitor in "xyz" for switch in ("bs", "br", "tp", "tr")]
SAVED = ["v(ev_up)", "v(ev_dn)", "v(up)", "v(dn)", "v(xdut.out)", "v(xdut.xint.sum)", "v(xdut.vref)", "v(inp)", "v(inn)", "i(vdd)"]
# XSPICE devices cut trtol to 1 unless xtrtol is set. At the default 7 and a 50 ns step a 100 us
# run takes half the time and gives the same counts. At 100 ns it lost a comparator edge.
SPICEINIT = """set num_threads=1
set xtrtol=7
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
    """The kit's own netlist of one standard cell, for the buffers of RST, CLAMP and the phases."""
    library = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = library.read_text()
    match = re.search(rf"^\.subckt {name} .*?^\.ends.*?$", text, re.M | re.S)
    if not match:
        raise SystemExit(f"channel bench: {name} not in {library}")
    return match.group(0)


def cosim_program(folder, program):
    """Copies a compiled co-simulation into the run folder and returns the name that a deck run
    there gives d_cosim. The Icarus shim cuts the program's path at its first dot, so a path
    through a folder such as mktemp's /tmp/tmp.XXXX loaded nothing and left the logic without
    ports; a bare name in the run folder has no dot."""
    if not program.exists():
        raise SystemExit(f"channel bench: {program} missing, run make rtl first")
    if "." in program.name:
        raise SystemExit(f"channel bench: co-simulation {program.name} has a dot in its name")
    (pathlib.Path(folder) / program.name).write_bytes(program.read_bytes())
    return program.name


def check_cosim(log, name):
    """A co-simulation that found no ports runs with its logic unconnected: a run that fails.
    Only for a process whose one analysis is a transient, where the logic must act."""
    if COSIM_MISMATCH in log:
        raise SystemExit(f"channel bench: the co-simulated logic of {name} has no ports ({COSIM_MISMATCH} counts)")


class Deck:
    """One bench circuit and the ngspice runs made on it.

    The co-simulated sequencer works in the first analysis of an ngspice process only, so every
    transient runs in a process of its own. Each process reads the same circuit text, so a
    mismatch sample draws the same devices in all of them.
    """

    def __init__(self, env, mode, supply_ramp=False, windows=None, counter=False):
        self.env = env
        self.counter = counter
        self.vdd = float(env["SIGNOFF_VDD"])
        self.mode = mode
        self.folder = pathlib.Path(env["SIGNOFF_DIR"])
        self.lines = []
        self.text = self.circuit(supply_ramp, windows, False)
        # The co-simulated logic acts in the first analysis of a process only, so the trim
        # search's operating points keep the sources' RST and CLAMP, and only the transients
        # take them from the counter.
        self.counter_text = self.circuit(supply_ramp, windows, True) if counter else None
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        (self.folder / "buffer.spice").write_text(kit_cell("sky130_fd_sc_hd__buf_2") + "\n")
        (self.folder / "nodeset.spice").write_text("* no nodesets yet\n")

    def circuit(self, supply_ramp, windows, counter):
        vdd = self.vdd
        program = cosim_program(self.folder, LOGIC if counter else SEQUENCER)
        phases = " ".join(PHASES)
        digital = " ".join(f"d_{name}" for name in PHASES)
        sources = " ".join(f"{name}_src" for name in PHASES)
        buffers = "\n".join(f"xb{name} {name}_src 0 0 vdig vdig {name} sky130_fd_sc_hd__buf_2" for name in PHASES)
        supply = f"vdd vdd 0 dc {vdd}" + (f" pwl(0 0 {RAMP} {vdd})" if supply_ramp else "")
        rst, clamp = sequence(vdd, windows or [0.0])
        if counter:
            control = "* from the counter"
            logic_lines = f"""* sequencer and counter, co-simulated with their own 10 MHz clock
* An unknown phase reaches the buffers as low, so the switches stay open before the first clock.
.model logic d_cosim simulation="ivlng" sim_args=["{program}"]
.model to_digital adc_bridge(in_low={vdd / 2} in_high={vdd / 2})
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n)
cup up 0 5f $ wire-load estimate with the synchroniser's input
cdn dn 0 5f $ wire-load estimate with the synchroniser's input
alogic_in [up dn] [d_up d_dn] to_digital
alogic [d_up d_dn] [{digital} d_ev_up d_ev_dn d_rst d_clamp] logic
alogic_out [{digital} d_ev_up d_ev_dn d_rst d_clamp] [{sources} ev_up ev_dn rst_src clamp_src] to_analog"""
        else:
            control = f"""vrst rst_src 0 dc {vdd} pwl({rst})
vclamp clamp_src 0 dc {vdd} pwl({clamp})"""
            logic_lines = f"""* sequencer, co-simulated with its own 10 MHz clock, cleared by RST
* An unknown phase reaches the buffers as low, so the switches stay open before the first clock.
.model sequencer d_cosim simulation="ivlng" sim_args=["{program}"]
.model to_digital adc_bridge(in_low={vdd / 2} in_high={vdd / 2})
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n)
cup up 0 5f $ wire-load estimate with the synchroniser's input
cdn dn 0 5f $ wire-load estimate with the synchroniser's input
crst_seq rst 0 5f $ wire-load estimate with the sequencer's reset input
aseq_in [up dn rst] [d_up d_dn d_rst] to_digital
aseq [d_up d_dn d_rst] [{digital} d_ev_up d_ev_dn] sequencer
aseq_out [{digital} d_ev_up d_ev_dn] [{sources} ev_up ev_dn] to_analog"""
        return f"""* warbl channel bench, {self.mode}
.include {self.env['SIGNOFF_HEADER']}
.include {self.env['SIGNOFF_NETLIST']}
.include {ROOT / 'circuits/channel.spice'}
.include buffer.spice
.include nodeset.spice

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
{control}
xbrst rst_src 0 0 vdig vdig rst sky130_fd_sc_hd__buf_2
xbclamp clamp_src 0 0 vdig vdig clamp sky130_fd_sc_hd__buf_2

xdut vdd 0 iptat inp inn trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 rst clamp {phases} up dn channel

{logic_lines}

* phases through kit buffers, as from the sequencer's output cells
{buffers}

.option klu
"""

    def add(self, text):
        self.lines.append(text)

    def run(self, name, save=True, text=None, saved=None):
        """One ngspice process on the circuit with the control lines gathered so far."""
        control = ("save " + " ".join(saved or SAVED) + "\n" if save else "") + "\n".join(self.lines)
        self.lines = []
        deck = f"{name}.sp"
        (self.folder / deck).write_text((text or self.text) + "\n.control\n" + control + "\n.endc\n.end\n")
        result = subprocess.run(["ngspice", "-b", deck], cwd=self.folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        if result.returncode != 0:
            raise SystemExit(f"channel bench: ngspice exited {result.returncode}, see {self.folder / name}.log")
        # The logic acts in the first analysis of a process only, and later operating points of a
        # trim search report its ports as missing; a transient is the process's one analysis.
        if re.search(r"^tran ", control, re.M):
            check_cosim(log, name)
        # Icarus cannot step back when ngspice rejects a time point, so its shim reports a time
        # reversal and holds the logic until ngspice catches up. An input edge then reaches the
        # sequencer a few ns late, which at most moves one decision by a clock.
        for line in log.splitlines():
            if "time reversal" in line and "Icarus Shim" in line:
                continue
            if re.search(r"\berror\b", line, re.I) and "measure" not in line.lower():
                raise SystemExit(f"channel bench: ngspice said '{line.strip()}' in {name}")
        return log

    def nodesets(self, temp=None):
        """Operating point at code 0 in reset, kept as nodesets for every later process.

        Without them each operating point of the trim search fell into dynamic gmin stepping. The
        bias block's inner nodes get none, because its DAC branches move with the code and a
        nodeset from code 0 held Newton away from the solution at other codes.
        """
        (self.folder / "nodeset.spice").write_text("* no nodesets yet\n")
        if temp is not None:
            self.add(f"option temp = {temp}")
        self.static_mode()
        self.input(0)
        self.add("op")
        self.add("print all")
        self.add("rusage totiter")
        log = self.run("nodes", save=False)
        values = re.findall(r"^([\w.#:\[\]]+) = (\S+)\s*$", log, re.M)
        lines = [f".nodeset v({node})={float(value):.6g}" for node, value in values
                 if "#" not in node and not node.startswith(("d_", "ev_", "xdut.xbias."))
                 and node not in ("vdd", "vdig")]
        if len(lines) < 20:
            raise SystemExit("channel bench: the operating point printed too few nodes for nodesets")
        (self.folder / "nodeset.spice").write_text("\n".join(lines) + "\n")
        figure("nodeset_iterations", echoed(log, "Total iterations")[-1])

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
        """Current into SUM, seen across the closed switch from SUM to VREF: positive when INP is
        high. The amplifier's offset sits on Caz, so it does not enter this difference."""
        self.add("op")
        self.add(f"let {name} = v(xdut.vref) - v(xdut.xint.sum)")
        self.add(f"set {name} = $&{name}")

    def balance_reach(self, name, low_pct, high_pct):
        """Arm imbalance (sensor over dummy, less one, in %) that the present code balances, by
        bisection between low_pct and high_pct on the sign of the error probe, which rises with
        the sensor. The probe at both ends is echoed, so that the bench can see the range hold
        the crossing."""
        for end, pct in (("low", low_pct), ("high", high_pct)):
            self.add(f"alter rsens = {R_DUMMY * (1 + pct / 100):.6f}")
            self.error_probe(f"{name}_{end}_error")
            self.add(f'echo "{name}_{end}_error = ${name}_{end}_error"')
        self.add(f"set {name}_low = {low_pct}")
        self.add(f"set {name}_high = {high_pct}")
        for _ in range(REACH_STEPS):
            self.add(f"let mid = (${name}_low + ${name}_high) / 2")
            self.add(f"set {name}_mid = $&mid")
            self.add(f"let r = {R_DUMMY} * (1 + ${name}_mid / 100)")
            self.add("alter rsens = $&r")
            self.error_probe("e")
            self.add(f"if $e gt 0\n  set {name}_high = ${name}_mid\nelse\n  set {name}_low = ${name}_mid\nend")
        self.add(f"let reach = (${name}_low + ${name}_high) / 2")
        self.add(f'echo "{name} = $&reach"')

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
        self.add("if $e0 gt 0\n  set sgn = 1\nelse\n  set sgn = -1\nend")
        self.add("if $e0 gt 0\n  alter vt8 dc = %g\nend" % self.vdd)
        self.add("set mag = 0")
        for k in reversed(range(8)):
            self.add(f"alter vt{k} dc = {self.vdd}")
            self.error_probe("e")
            self.add("let same = $e * $sgn")
            self.add(f"if same gt 0\n  let m = $mag + {2 ** k}\n  set mag = $&m\nelse\n  alter vt{k} dc = 0\nend")
        self.error_probe("elow")
        self.add("let next = $mag + 1\nset next = $&next")

        # The last step must show in the log: a comparison that made no vector once skipped it silently.
        self.add("if $next lt 256")
        self.apply_magnitude("next")
        self.error_probe("ehigh")
        self.add("let better = abs($ehigh) lt abs($elow)")
        self.add('echo "trim_next_better = $&better"')
        self.add("if better gt 0\n  set mag = $next\nend")
        self.add("else")
        self.add('echo "trim_next_better = -1"')
        self.add("end")
        self.apply_magnitude("mag")
        self.add("let signed = $mag * (0 - $sgn)")
        self.add('echo "trim_code = $&signed"')
        self.add("rusage totiter")

    def trim(self, temp=None, extra=None):
        """Nodesets, then the trim search in a process of its own; returns the signed code."""
        self.nodesets(temp)
        if temp is not None:
            self.add(f"option temp = {temp}")
        self.trim_search()
        if extra:
            extra(self)
        log = self.run(f"trim{'' if temp is None else temp}")
        figure("trim_iterations", echoed(log, "Total iterations")[-1])
        return int(check_trim(log)[-1]), log

    def transient(self, label, code, dr_pct, length, step=STEP, temp=None, probes=("v(ev_up)", "v(ev_dn)", "v(up)", "v(dn)"),
                  after=None, saved=None):
        """One transient from reset at a fixed code, in a process of its own."""
        if temp is not None:
            self.add(f"option temp = {temp}")
        self.set_code(code)
        self.input(dr_pct)
        if not self.counter:
            self.add(f"alter vrst dc = {self.vdd}")
            self.add(f"alter vclamp dc = {self.vdd}")
        self.add(f"tran {step} {T_CLAMP + length + (COUNTER_END if self.counter else 0)} 0 {step}")
        self.add(f'echo "run {label}"')
        self.add("rusage all")
        self.add(f"wrdata {label}.txt {' '.join(probes)}")
        if after:
            after(self)
        log = self.run(label, text=self.counter_text, saved=saved)
        cost(log)
        return log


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


def events(env, label, start=T_CLAMP):
    """Packet events of one run, after a check that each has its comparator decision.

    A make comes three to four clocks after the comparator sample it acts on. An event with its
    comparator low over that whole window means that the co-simulation lost an input edge (seen
    once with coarse time steps, when ngspice took back a time point), and the count is void.
    """
    columns = read_waveforms(pathlib.Path(env["SIGNOFF_DIR"]) / f"{label}.txt")
    times, ev_up, ev_down, up, down = columns[0], columns[1], columns[3], columns[5], columns[7]
    level = float(env["SIGNOFF_VDD"]) / 2
    found = measure.packet_events(times, ev_up, ev_down, level, start)
    try:
        orphans = measure.orphan_events(found, times, up, down, level, 420e-9, 280e-9)
    except ValueError as error:
        raise SystemExit(f"channel bench: run {label}: {error}") from error
    figure(f"orphans_{label}", orphans)
    if orphans:
        raise SystemExit(f"channel bench: run {label}: {orphans} packet events without a comparator decision")
    return found


def edge_count(env, label, start=T_CLAMP):
    """Counts per 1 ms from the comparator's rising edges. The loop crosses a threshold once per
    Q / I whatever the clocked make does, so these intervals carry no clock quantisation."""
    columns = read_waveforms(pathlib.Path(env["SIGNOFF_DIR"]) / f"{label}.txt")
    level = float(env["SIGNOFF_VDD"]) / 2
    try:
        return measure.counts_per_ms(measure.packet_events(columns[0], columns[5], columns[7], level, start))
    except ValueError as error:
        raise SystemExit(f"channel bench: run {label}: {error}") from error


def count(env, label, start=T_CLAMP):
    found = events(env, label, start)
    try:
        return measure.counts_per_ms(found)
    except ValueError as error:
        raise SystemExit(f"channel bench: run {label}: {error}") from error


def check_trim(log):
    """Every trim search must have compared m + 1 with m, unless m was already the largest code."""
    codes = echoed(log, "trim_code")
    steps = re.findall(r"^trim_next_better = (\S+)\s*$", log, re.M)
    if len(steps) != len(codes):
        raise SystemExit(f"channel bench: {len(codes)} trim searches but {len(steps)} last steps in the log")
    for code, step in zip(codes, steps):
        if float(step) < 0 and abs(code) != 255:
            raise SystemExit(f"channel bench: the trim search skipped its last step at code {code:g}")
    return codes


def cost(log):
    """Seconds, accepted and rejected points of each transient, from the rusage after it."""
    runs = re.findall(r"^run (\S+)\s*$", log, re.M)
    columns = [re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
               for name in ("Transient analysis time", "Accepted timepoints", "Rejected timepoints", "Total iterations")]
    if any(len(c) != len(runs) for c in columns):
        raise SystemExit("channel bench: rusage lines do not match the runs")
    for label, *values in zip(runs, *columns):
        seconds, accepted, rejected, iterations = map(float, values)
        figure(f"tran_s_{label}", seconds)
        figure(f"points_{label}", accepted)
        figure(f"rejected_{label}", rejected)
        figure(f"iterations_{label}", iterations)
        figure(f"reversals_{label}", len(re.findall(r"time reversal .* in Icarus Shim", log)))


def figure(name, value):
    print(f"{name} = {value:.6g}")


def counter_count(log):
    """The counter's own count of its one window, printed by the co-simulated logic."""
    values = echoed(log, "counter_count")
    if len(values) != 1:
        raise SystemExit(f"channel bench: {len(values)} counter windows closed in one run")
    if echoed(log, "counter_overload") != [0.0]:
        raise SystemExit("channel bench: the counter flagged an overload")
    return values[0]


def run_cases(env, mode, cases, length, extra=None):
    """Trim, then one transient a case at the best code; returns the trim log and the counts by label."""
    deck = Deck(env, mode)
    code, log = deck.trim(extra=extra)
    figure("trim_code", code)
    for label, dr in cases.items():
        deck.transient(label, code, dr, length)
    return log, {label: count(env, label) for label in cases}


def clamp_step(env, label):
    """Step of CDS - VREF at CLAMP's fall, in Vth, with the input's ramp fitted out. No packet may
    fall inside the fit, which ends 0.5 us after the release."""
    columns = read_waveforms(pathlib.Path(env["SIGNOFF_DIR"]) / f"{label}_clamp.txt")
    times, clamp, cds, vref, vth_hi = columns[0], columns[1], columns[3], columns[5], columns[7]
    level = float(env["SIGNOFF_VDD"]) / 2
    try:
        falls = [t for t in measure.crossings(times, [-v for v in clamp], -level, rising_only=True) if t > T_RESET]
        if len(falls) != 1:
            raise ValueError(f"CLAMP fell {len(falls)} times in the run")
        fall = falls[0]
        made = read_waveforms(pathlib.Path(env["SIGNOFF_DIR"]) / f"{label}.txt")
        if any(t < fall + 0.6e-6 for t, _ in measure.packet_events(made[0], made[1], made[3], level, fall)):
            raise ValueError("a packet fell inside the step's fit window")
        step = measure.clamp_step(times, [c - r for c, r in zip(cds, vref)], fall, 100e-9, 500e-9)
        vth = [h - r for t, h, r in zip(times, vth_hi, vref) if fall - 100e-9 <= t < fall]
        if not vth:
            raise ValueError("no threshold sample before CLAMP's fall")
    except ValueError as error:
        raise SystemExit(f"channel bench: run {label}: {error}") from error
    return step / (sum(vth) / len(vth))


def conversion(env):
    cases = {"p100": 0.1, "m100": -0.1, "p025": 0.025, "m025": -0.025}
    deck = Deck(env, "conversion", counter=True)
    code, _ = deck.trim()
    figure("trim_code", code)
    counts, counted = {}, {}
    for label, dr in cases.items():
        def window_start(deck, label=label):
            deck.add(f"wrdata {label}_clamp.txt v(clamp) v(xdut.cds) v(xdut.vref) v(xdut.vth_hi)")
        saved = SAVED + ["v(clamp)", "v(xdut.cds)", "v(xdut.vref)", "v(xdut.vth_hi)"]
        log = deck.transient(label, code, dr, COUNTER_WINDOW, after=window_start, saved=saved)
        counted[label] = counter_count(log)
        counts[label] = count(env, label)
    for label, value in counts.items():
        figure(f"c_{label}", value)
        figure(f"counter_{label}", counted[label])
    figure("counter_span_counts", measure.span(counted["p100"], counted["m100"]) * measure.WINDOW_S / COUNTER_WINDOW)
    large = measure.span(counts["p100"], counts["m100"])
    small = measure.span(counts["p025"], counts["m025"])
    figure("span_counts", large)
    figure("ratio", measure.ratio(large, small))

    # One gain for each sign, from the four runs' comparator edges: a clocked event moves a
    # 100 us count by up to 0.2 %, a third of the row's limit in the difference of two counts.
    edges = {label: edge_count(env, label) for label in cases}
    for label, value in edges.items():
        figure(f"c_edge_{label}", value)
    try:
        up, down = measure.sign_gains({cases[label]: value for label, value in edges.items()})
        figure("gain_up", up)
        figure("gain_dn", down)
        figure("sign_symmetry_pct", measure.sign_symmetry_pct(up, down))
    except ValueError as error:
        raise SystemExit(f"channel bench: {error}") from error

    # the window's first step, at the small inputs, where no packet falls early
    steps = {label: clamp_step(env, label) for label in ("p025", "m025")}
    for label, value in steps.items():
        figure(f"clamp_step_{label}_vth", value)
    figure("clamp_step_vth", max(abs(v) for v in steps.values()))


def sensitivity(env):
    _, counts = run_cases(env, "sensitivity", {"p050": 0.05, "m050": -0.05}, 100e-6)
    figure("c_p050", counts["p050"])
    figure("c_m050", counts["m050"])
    figure("counts_per_pct", measure.sensitivity(counts["p050"], counts["m050"], 0.05))


def balance(env):
    """Span of the DAC from the sensor change that codes -255 and +255 null, then the residual at
    the best code.

    The probe is the current into SUM across the closed reset switch. With the arms far from
    balance that switch carries tens of mV and its resistance bends the reading, so the span is
    not extrapolated from large errors: each end is found where the probe changes sign, by
    bisection on the sensor arm, which needs only the probe's sign."""

    def span_points(deck):
        deck.static_mode()
        for name, code, low, high in (("reach_positive", -255, 0.0, REACH_BOUND_PCT),
                                      ("reach_negative", 255, -REACH_BOUND_PCT, 0.0)):
            deck.set_code(code)
            deck.balance_reach(name, low, high)

    log, counts = run_cases(env, "balance", {"p025": 0.025, "m025": -0.025}, 50e-6, extra=span_points)
    reach = {}
    for name in ("reach_positive", "reach_negative"):
        for end in ("low", "high"):
            value = echoed(log, f"{name}_{end}_error")[-1]
            if (value > 0) != (end == "high"):
                raise SystemExit(f"channel bench: the probe keeps one sign over {name}'s search range")
        reach[name] = echoed(log, name)[-1]
        figure(f"{name}_pct", reach[name])
    try:
        figure("span_pct", measure.balance_span(reach["reach_positive"], reach["reach_negative"]))
    except ValueError as error:
        raise SystemExit(f"channel bench: {error}") from error
    figure("residual_counts", measure.residual(counts["p025"], counts["m025"]))


def drift(env):
    """Sensitivity at -40, 27 and 85 C, each trimmed at its temperature, from 50 us runs at
    +-0.05 % read on the comparator's edges, which the clock does not quantise."""
    deck = Deck(env, "drift")
    by_temp = {}
    for temp in (-40, 27, 85):
        name = "m40" if temp < 0 else str(temp)
        code, _ = deck.trim(temp=temp)
        figure(f"trim_code_{name}", code)
        deck.transient(f"p050_{name}", code, 0.05, 50e-6, temp=temp)
        deck.transient(f"m050_{name}", code, -0.05, 50e-6, temp=temp)
        by_temp[temp] = measure.sensitivity(edge_count(env, f"p050_{name}"), edge_count(env, f"m050_{name}"), 0.05)
        figure(f"s_{name}", by_temp[temp])
    figure("drift_pct", measure.drift_pct(by_temp))


def retrim(env):
    """Trim at 27 C only, then the residual at -40 and 85 C with that code: the offset that a part
    trimmed once at room temperature keeps at the ends of the range."""
    deck = Deck(env, "retrim")
    code, _ = deck.trim(temp=27)
    figure("trim_code", code)
    residuals = {}
    for temp in (-40, 85):
        name = "m40" if temp < 0 else str(temp)
        deck.transient(f"p025_{name}", code, 0.025, 50e-6, temp=temp)
        deck.transient(f"m025_{name}", code, -0.025, 50e-6, temp=temp)
        residuals[temp] = measure.residual(count(env, f"p025_{name}"), count(env, f"m025_{name}"))
        figure(f"residual_{name}_counts", residuals[temp])
    figure("residual_counts", max(residuals.values()))


def supply(env):
    """Analog current at +0.05 % after the trim, and the logic's from the kit library's power at tt
    with the activity of its gate netlist through one window at 10 MHz."""
    import logic_power  # kept out of the channel benches that do not need it

    try:
        logic = logic_power.logic_ua(pathlib.Path(env["SIGNOFF_DIR"]) / "logic")
    except logic_power.PowerError as error:
        raise SystemExit(f"channel bench: logic power: {error}") from error

    deck = Deck(env, "supply")
    code, _ = deck.trim()
    figure("trim_code", code)

    def average(deck):
        deck.add(f"meas tran idd avg i(vdd) from={T_CLAMP} to={T_CLAMP + 50e-6}")
        deck.add(f"meas tran vp avg v(inp) from={T_CLAMP} to={T_CLAMP + 50e-6}")
        deck.add(f"meas tran vn avg v(inn) from={T_CLAMP} to={T_CLAMP + 50e-6}")
        deck.add(f"let core = -idd - vp / {R_SENSOR * 1.0005:.4f} - vn / {R_DUMMY}")
        deck.add("let core_ua = core * 1e6")
        deck.add('echo "idd_ua = $&core_ua"')

    log = deck.transient("p050", code, 0.05, 50e-6, after=average)
    analog = echoed(log, "idd_ua")[-1]
    figure("analog_ua", analog)
    figure("logic_ua", logic)
    figure("idd_ua", analog + logic)


def overload(env):
    """Code 0 with the 2 % arms, then codes +255 and -255: sign and packet rate."""
    deck = Deck(env, "overload")
    deck.nodesets()
    expected = {"code0": 1, "plus255": 1, "minus255": -1}
    for label, code in (("code0", 0), ("plus255", 255), ("minus255", -255)):
        deck.transient(label, code, 0, 20e-6)
    rates = {label: count(env, label) for label in expected}
    for label, rate in rates.items():
        figure(f"rate_{label}_khz", rate)
    figure("sign_errors", sum(1 for label, rate in rates.items() if rate * expected[label] <= 0))
    figure("min_rate_khz", min(abs(rate) for rate in rates.values()))


def startup(env):
    """Supply ramp, then windows at +0.1 %: start of the first window whose spike interval stays
    within 1 % of the last window's."""
    starts = [RAMP + k * WINDOW for k in range(6)]
    deck = Deck(env, "startup", supply_ramp=True, windows=starts)
    code, _ = deck.trim()
    figure("trim_code", code)

    # The ramp starts from 0 V, where nodesets taken at the full supply would mislead.
    (deck.folder / "nodeset.spice").write_text("* none from a dead supply\n")
    deck.set_code(code)
    deck.input(0.1)
    deck.add(f"tran {STEP} {starts[-1] + WINDOW} 0 {STEP}")
    deck.add('echo "run startup"')
    deck.add("rusage all")
    deck.add("wrdata startup.txt v(up) v(dn) v(ev_up) v(ev_dn)")
    cost(deck.run("startup"))
    columns = read_waveforms(pathlib.Path(env["SIGNOFF_DIR"]) / "startup.txt")
    times, up, down, ev_up, ev_down = columns[0], columns[1], columns[3], columns[5], columns[7]

    # Windows are timed from the comparator's rising edges, which the clock does not quantise. A
    # window that runs saturated keeps its comparator high and has no such interval; its packet
    # rate from the events is printed to show it.
    intervals = []
    for k, start in enumerate(starts):
        window = [e for e in measure.packet_events(times, up, down, deck.vdd / 2, start + T_CLAMP)
                  if e[0] < start + WINDOW]
        packets = [e for e in measure.packet_events(times, ev_up, ev_down, deck.vdd / 2, start + T_CLAMP)
                   if e[0] < start + WINDOW]
        figure(f"packets_{k}", measure.packet_count(packets))
        try:
            intervals.append(abs(1e-3 / measure.counts_per_ms(window)))
        except ValueError:
            intervals.append(None)
    for k, interval in enumerate(intervals):
        if interval:
            figure(f"interval_{k}_ns", interval * 1e9)
    try:
        ready = measure.windows_ready([start - RAMP for start in starts], intervals)
    except ValueError as error:
        raise SystemExit(f"channel bench: startup: {error}") from error
    figure("ready_us", ready * 1e6)


def step(env):
    """+-0.1 % at the largest time step and at half of it: no count may move by more than a packet."""
    deck = Deck(env, "step")
    code, _ = deck.trim()
    figure("trim_code", code)
    changes = []
    for label, dr in (("p100", 0.1), ("m100", -0.1)):
        deck.transient(f"{label}_full", code, dr, 100e-6, step=STEP)
        deck.transient(f"{label}_half", code, dr, 100e-6, step=STEP / 2)
        full = measure.packet_count(events(env, f"{label}_full"))
        half = measure.packet_count(events(env, f"{label}_half"))
        figure(f"packets_{label}_full", full)
        figure(f"packets_{label}_half", half)
        changes.append(abs(full - half))
    figure("count_change_packets", max(changes))


MODES = {"startup": startup, "conversion": conversion, "sensitivity": sensitivity, "balance": balance, "drift": drift,
         "supply": supply, "overload": overload, "step": step, "retrim": retrim}


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        raise SystemExit(f"usage: channel.py {{{'|'.join(MODES)}}}")
    MODES[argv[1]](environment())


if __name__ == "__main__":
    main(sys.argv)
