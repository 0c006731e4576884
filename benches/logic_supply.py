#!/usr/bin/env python3
"""Supply current of the synthesised warbl logic at 10 MHz, from its gate netlist in ngspice."""

import math
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import channel  # noqa: E402

GATES = ROOT / "build/warbl_logic_gates.spice"
VDD = 1.8
PERIOD = 100e-9
CLOCK_DELAY = 50e-9  # rising clock edges at 50 ns + k 100 ns
EDGE = 1e-9
LOAD = 10e-15  # on every output, as the flow's constraints
RELEASE = 0.33e-6  # rst_n released between clock edges
START = (0.62e-6, 0.72e-6)  # start high over the clock edge at 650 ns
RESET_CLOCKS = 22  # RST and CLAMP of the counter before its window opens

# Comparator pulses at the rate of a +0.05 % input at tt (about 5,600 counts per % in 1 ms gives
# one packet every 3.6 us), each as wide as the channel's comparator stays on before its packet.
# The current is taken from the first pulse to the last, so over EVENTS - 1 whole intervals.
EVENT_INTERVAL = 3.5e-6
PULSE = 250e-9
FIRST_EVENT = 3.03e-6  # 180 ns after the window opens, 20 ns before a clock edge
EVENTS = 2
MAKE_CLOCKS = 6  # the window closes this long after the last pulse, past its make
SETTLE = 0.4e-6  # after the window closes, for done and the count to be read
MAX_STEP = 20e-9
CLOCK_BREAKPOINTS = (0.3e-9, 0.6e-9, 1e-9, 1.5e-9, 2e-9)
SENSE_C = 1e-9

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# The tt corner as the sign-off command's header gives it, for runs outside the sign-off command
TT_MODELS = [
    "continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
    "continuous/models_bjt.spice", "continuous/models_diodes.spice", "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice", "corners/tt.spice", "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice",
]


class SupplyError(Exception):
    pass


# Log parsing

def check_log(log):
    """Fails on any ngspice error, a failed measure or a simulation that stopped early."""
    for line in log.splitlines():
        text = line.strip()
        if re.search(r"\berror\b|\bfailed\b|no such vector|timestep too small|simulation aborted|"
                     r"simulation interrupted|cannot|unknown subckt|could not find", text, re.I):
            raise SupplyError(f"ngspice said '{text}'")


def echoed(log, name):
    """The one `name = number` line of a log, as a finite float."""
    values = re.findall(rf"^{re.escape(name)} = (.*?)\s*$", log, re.M)
    if len(values) != 1:
        raise SupplyError(f"'{name}' printed {len(values)} times, not once")
    try:
        value = float(values[0])
    except ValueError:
        raise SupplyError(f"'{name} = {values[0]}' is not a number") from None
    if not math.isfinite(value):
        raise SupplyError(f"'{name}' is not finite")
    return value


def logic_level(volts, vdd, name):
    """1 or 0 from a gate output's voltage; anything between 20 and 80 % of the supply fails."""
    if volts > 0.8 * vdd:
        return 1
    if volts < 0.2 * vdd:
        return 0
    raise SupplyError(f"{name} sits at {volts:.3f} V, neither high nor low")


def signed_count(bits):
    """The counter's 16-bit two's-complement count from its bits, least significant first."""
    if len(bits) != 16 or any(bit not in (0, 1) for bit in bits):
        raise SupplyError(f"a count needs 16 bits of 0 or 1, not {bits}")
    value = sum(bit << k for k, bit in enumerate(bits))
    return value - (1 << 16) if bits[15] else value


def mean_current(v_start, v_end, seconds, farads=SENSE_C):
    """Mean current of the supply source from the sense capacitor's voltage at both ends."""
    if seconds <= 0:
        raise SupplyError("the measurement interval is empty")
    return farads * (v_end - v_start) / seconds


def supply_ua(mean_source_current):
    """Current drawn from the supply in uA, from the mean current through its source (ngspice takes
    a source's current as flowing into its positive node, so a load makes it negative)."""
    ua = -mean_source_current * 1e6
    if ua <= 0:
        raise SupplyError(f"the logic draws {ua:.4g} uA, so the supply source is not feeding it")
    return ua


# Deck

def header_tt(folder):
    """A header of the kit's tt models at 27 C for runs outside the sign-off command."""
    if not os.environ.get("PDK_ROOT"):
        raise SupplyError("PDK_ROOT is not set")
    combined = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
    files = [combined / name for name in TT_MODELS]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise SupplyError(f"kit model files missing: {', '.join(missing)}")
    lines = ["* tt", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {path}" for path in files] + [".temp 27"]
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def subcircuit_ports(text, name):
    match = re.search(rf"^\.subckt {re.escape(name)} (.*)$", text, re.M)
    if not match:
        raise SupplyError(f"{GATES.name} holds no subcircuit {name}")
    return match.group(1).split()


def pwl(points):
    """A PWL source's value, eight points a line."""
    if any(later <= earlier for (earlier, _), (later, _) in zip(points, points[1:])):
        raise SupplyError("PWL times must rise")
    pairs = [f"{t:.9g} {v:g}" for t, v in points]
    lines = [" ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def pulses(times, width):
    points = [(0.0, 0.0)]
    for start in times:
        points += [(start, 0.0), (start + EDGE, VDD), (start + width, VDD), (start + width + EDGE, 0.0)]
    return pwl(points)


def clock(stop):
    """PWL of the 10 MHz clock source, with breakpoints through the first ns after each edge.

    ngspice takes its first step after a breakpoint at first order and short, so the flops switch
    under small, damped steps. Without them, 20 ns trapezoidal steps let some flops take their
    new input twice on one clock.
    """
    points = [(0.0, 0.0)]
    edge = CLOCK_DELAY
    while edge < stop:
        for start, low, high in ((edge, 0.0, VDD), (edge + PERIOD / 2, VDD, 0.0)):
            points += [(start, low), (start + EDGE, high)]
            points += [(start + EDGE + after, high) for after in CLOCK_BREAKPOINTS]
        edge += PERIOD
    return pwl(points)


def event_times():
    return [FIRST_EVENT + k * EVENT_INTERVAL for k in range(EVENTS)]


def window():
    """Tint, and the clock edges (in s) at which the counter's window opens and closes."""
    start_edge = CLOCK_DELAY + math.ceil((START[0] - CLOCK_DELAY) / PERIOD) * PERIOD
    opens = start_edge + RESET_CLOCKS * PERIOD
    tint = math.ceil((event_times()[-1] + MAKE_CLOCKS * PERIOD - opens) / PERIOD)
    return tint, opens, opens + tint * PERIOD


def deck(header):
    gates = GATES.read_text()
    ports = subcircuit_ports(gates, "warbl_logic_gates")
    cells = sorted(set(re.findall(r"\bsky130_fd_sc_hd__\w+", gates)) | {"sky130_fd_sc_hd__buf_2",
                                                                        "sky130_fd_sc_hd__buf_8"})
    times = event_times()
    tint, opens, closes = window()
    stop = closes + SETTLE
    if times[0] < opens or times[-1] + 5 * PERIOD > closes:
        raise SupplyError("the comparator pulses do not all fall inside the window")

    lines = [
        "* warbl logic supply current: gate netlist at 10 MHz through one window",
        f".include {header}",
        ".include cells.spice",
        f".include {GATES}",
        # The flops' inner nodes hold about 2 fC, under the default charge tolerance of 10 fC, so
        # the step control would not see them switch; see the clock's breakpoints too.
        ".option klu chgtol=1e-15",
        "",
        "* supplies: the logic's own, and one for the buffers that drive it",
        f"vlogic vlogic 0 dc {VDD}",
        f"vdrive vdrive 0 dc {VDD}",
        "",
        "* The supply's charge is integrated into csense by the simulator's own method, so the mean",
        "* current does not hang on how the sampled current spikes are averaged.",
        "fsense 0 qsense vlogic 1",
        f"csense qsense 0 {SENSE_C:g}",
        "rsense qsense 0 1e15",
        ".ic v(qsense)=0",
        "",
        "* clock and control through kit buffers",
        f"vclk clk_src 0 {clock(stop)}",
        "xbclk clk_src 0 0 vdrive vdrive clk sky130_fd_sc_hd__buf_8",
        f"vrst rst_src 0 {pwl([(0.0, 0.0), (RELEASE, 0.0), (RELEASE + EDGE, VDD)])}",
        "xbrst rst_src 0 0 vdrive vdrive rst_n sky130_fd_sc_hd__buf_2",
        f"vstart start_src 0 {pulses([START[0]], START[1] - START[0])}",
        "xbstart start_src 0 0 vdrive vdrive start sky130_fd_sc_hd__buf_2",
        f"vup up_src 0 {pulses(times, PULSE)}",
        "xbup up_src 0 0 vdrive vdrive up sky130_fd_sc_hd__buf_2",
        "vdn dn_src 0 dc 0",
        "xbdn dn_src 0 0 vdrive vdrive dn sky130_fd_sc_hd__buf_2",
        "",
        f"* Tint = {tint}",
    ]
    for k in range(16):
        lines.append(f"vtint{k} tint_{k} 0 dc {VDD if tint >> k & 1 else 0}")
    outputs = [port for port in ports[2:] if not re.fullmatch(r"(clk|rst_n|start|up|dn|tint_\d+)", port)]
    lines += ["", "* output loads"] + [f"cload_{port} {port} 0 {LOAD:g}" for port in outputs]
    lines += ["", "xlogic vlogic 0 " + " ".join(ports[2:]) + " warbl_logic_gates", ""]

    read_at = stop - PERIOD / 2
    control = [
        ".control",
        "save v(qsense) " + " ".join(f"v({name})" for name in [f"count_{k}" for k in range(16)] + ["done", "overload"]),
        f"tran {MAX_STEP:g} {stop:.9g} 0 {MAX_STEP:g}",
        f"meas tran q_start find v(qsense) at={times[0]:.9g}",
        f"meas tran q_end find v(qsense) at={times[-1]:.9g}",
        'echo "q_start = $&q_start"',
        'echo "q_end = $&q_end"',
    ]
    for name in [f"count_{k}" for k in range(16)] + ["done", "overload"]:
        control += [f"meas tran {name}_v find v({name}) at={read_at:.9g}", f'echo "{name}_v = $&{name}_v"']
    control += ["rusage time", ".endc", ".end"]
    return "\n".join(lines + control) + "\n", cells


def logic_ua(header, folder):
    """Mean supply current of the logic in uA over EVENTS - 1 whole packet intervals of a window,
    at tt, 1.8 V and 27 C with the kit's models from header; ngspice runs in folder."""
    return run(header, folder)["logic_ua"]


def run(header, folder):
    """The supply current with the count that the gate netlist made and the simulation's time."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not GATES.is_file():
        raise SupplyError(f"{GATES} missing, run make rtl first")
    if not pathlib.Path(header).is_file():
        raise SupplyError(f"header {header} missing")
    text, cells = deck(header)
    (folder / "cells.spice").write_text("\n".join(channel.kit_cell(cell) for cell in cells) + "\n")
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "logic_supply.sp").write_text(text)

    started = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", "logic_supply.sp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise SupplyError("ngspice is not installed") from None
    seconds = time.monotonic() - started
    log = result.stdout + result.stderr
    (folder / "logic_supply.log").write_text(log)
    if result.returncode != 0:
        raise SupplyError(f"ngspice exited {result.returncode}, see {folder / 'logic_supply.log'}")
    check_log(log)

    bits = [logic_level(echoed(log, f"count_{k}_v"), VDD, f"count_{k}") for k in range(16)]
    counted = signed_count(bits)
    if logic_level(echoed(log, "done_v"), VDD, "done") != 1:
        raise SupplyError("done is low after the window")
    if logic_level(echoed(log, "overload_v"), VDD, "overload") != 0:
        raise SupplyError("overload is set by pulses within full scale")
    if counted != EVENTS:
        raise SupplyError(f"the gate netlist counted {counted} of {EVENTS} comparator pulses")
    times = event_times()
    current = mean_current(echoed(log, "q_start"), echoed(log, "q_end"), times[-1] - times[0])
    return {"logic_ua": supply_ua(current), "logic_count": counted, "tran_s": seconds}


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic_supply")
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER") or header_tt(folder)
    figures = run(header, folder)
    print(f"logic_count = {figures['logic_count']}")
    print(f"tran_s = {figures['tran_s']:.1f}")
    print(f"logic_ua = {figures['logic_ua']:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SupplyError, OSError) as error:
        sys.exit(f"logic supply bench: {error}")
