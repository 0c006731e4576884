#!/usr/bin/env python3
"""Supply current of the synthesised warbl logic at 10 MHz: the kit library's power at tt with the
activity of one simulated converting window."""

import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
GATES = ROOT / "build/warbl_logic_gates.v"
SOURCES = [ROOT / "benches/logic_power_tb.sv", ROOT / "benches/logic_clock_root.v"]
VDD = 1.8
TINT = 1000
PERIOD_NS = 100.0
LOAD_PF = 0.010  # on every output, as the flow's constraints
WIRE_LOAD = "Small"  # the library's own default wire-load model


class PowerError(Exception):
    pass


def kit_files():
    """The tt Liberty and the cells' Verilog models in the kit under PDK_ROOT."""
    if not os.environ.get("PDK_ROOT"):
        raise PowerError("PDK_ROOT is not set")
    cells = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd"
    files = {"liberty": cells / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib",
             "primitives": cells / "verilog/primitives.v",
             "models": cells / "verilog/sky130_fd_sc_hd.v"}
    missing = [str(path) for path in files.values() if not path.is_file()]
    if missing:
        raise PowerError(f"kit files missing: {', '.join(missing)}")
    return files


def window_figures(log):
    """Window length, comparator pulses, count and overload that the testbench printed."""
    if not re.search(r"^logic power window complete\s*$", log, re.M):
        raise PowerError("the testbench did not finish its window")
    found = {}
    for name in ("window_ns", "pulses", "count", "overload"):
        values = re.findall(rf"^{name} = (\S+)\s*$", log, re.M)
        if len(values) != 1:
            raise PowerError(f"'{name}' printed {len(values)} times, not once")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise PowerError(f"'{name} = {values[0]}' is not a number") from None
    return found


def check_window(found):
    """The gate netlist must have counted every pulse, without overload, over exactly tint clocks."""
    if found["window_ns"] != TINT * PERIOD_NS:
        raise PowerError(f"the window lasted {found['window_ns']:g} ns, not {TINT * PERIOD_NS:g}")
    if found["pulses"] < 1 or found["count"] != found["pulses"]:
        raise PowerError(f"the gate netlist counted {found['count']:g} of {found['pulses']:g} comparator pulses")
    if found["overload"] != 0:
        raise PowerError("overload is set by pulses within full scale")


def total_watts(report):
    """Total power from OpenSTA's report_power, after it annotated the VCD's activity."""
    annotated = re.findall(r"^Annotated (\d+) pin activities", report, re.M)
    if len(annotated) != 1 or int(annotated[0]) == 0:
        raise PowerError("OpenSTA annotated no activity from the VCD")
    for line in report.splitlines():
        if re.search(r"^(Error|Warning)\b", line.strip()):
            raise PowerError(f"OpenSTA said '{line.strip()}'")
    totals = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$", report, re.M)
    if len(totals) != 1:
        raise PowerError(f"report_power gave {len(totals)} Total lines, not one")
    try:
        internal, switching, leakage, total = map(float, totals[0])
    except ValueError:
        raise PowerError(f"the Total line {totals[0]} is not numbers") from None
    if not all(map(math.isfinite, (internal, switching, leakage, total))):
        raise PowerError(f"the Total line {totals[0]} is not finite")
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise PowerError(f"the Total line {totals[0]} does not add up")
    return total


def supply_ua(watts, volts=VDD):
    return watts / volts * 1e6


def sta_script(liberty):
    return "\n".join([
        f"read_liberty {liberty}",
        f"read_verilog {GATES}",
        f"read_verilog {ROOT / 'benches/logic_clock_root.v'}",
        "link_design warbl_logic_clocked",
        f"create_clock -name clk -period {PERIOD_NS:g} [get_ports clk_in]",
        f"set_load {LOAD_PF:g} [all_outputs]",
        f"set_wire_load_model -name {WIRE_LOAD}",
        "read_vcd -scope logic_power_tb/dut window.vcd",
        "report_power -digits 6",
        "exit",
    ]) + "\n"


def run_step(command, folder, name):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise PowerError(f"{command[0]} is not installed") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise PowerError(f"{name} exited {result.returncode}, see {folder / (name + '.log')}")
    return log


def run(folder):
    """Logic current in uA at tt and 1.8 V, with the window's own figures."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not GATES.is_file():
        raise PowerError(f"{GATES} missing, run make rtl first")
    kit = kit_files()
    sources = [str(path) for path in SOURCES + [GATES]] + [str(kit["primitives"]), str(kit["models"])]
    run_step(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", "window", "-s", "logic_power_tb", *sources],
             folder, "iverilog")
    found = window_figures(run_step(["vvp", "-n", "window"], folder, "window"))
    check_window(found)
    (folder / "power.tcl").write_text(sta_script(kit["liberty"]))
    watts = total_watts(run_step(["sta", "-no_init", "-no_splash", "-exit", "power.tcl"], folder, "power"))
    return {"logic_ua": supply_ua(watts), "logic_count": found["count"]}


def logic_ua(folder):
    return run(folder)["logic_ua"]


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic_power")
    figures = run(folder)
    print(f"logic_count = {figures['logic_count']:g}")
    print(f"logic_ua = {figures['logic_ua']:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (PowerError, OSError) as error:
        sys.exit(f"logic power bench: {error}")
