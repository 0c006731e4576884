#!/usr/bin/env python3
"""Takes the warbl logic through the stock OpenROAD flow and times the routed layout."""

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/config.mk"
TIMING_SCRIPT = ROOT / "flow/timing.tcl"
NUM_CORES = 2
CORNERS = ("slow", "fast")
TOOLS = ("make", "yosys", "openroad")
FLOW_VARIABLES = ("CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES", "RCX_RULES",
                  "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR")
TIMING_FIGURES = ("clock_period_ns", "cells", "cell_area_um2", "die_area_um2") + tuple(
    f"{name}_{corner}" for corner in CORNERS
    for name in ("setup_slack", "hold_slack", "late_derated", "late_plain",
                 "early_derated", "early_plain"))


class FlowError(Exception):
    pass


# Report parsing

def count_violations(report):
    """Markers in a detailed-router report, where each begins with a 'violation type:' line."""
    count = 0
    for line in report.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            if not line.split(":", 1)[1].strip():
                raise FlowError(f"router report: a marker without a type: {line!r}")
            count += 1
        elif not line[0].isspace():
            raise FlowError(f"router report: unexpected line {line!r}")
    return count


def final_violations(log):
    """The violation count of the detailed router's last iteration in its log."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", log, re.M)
    if not counts:
        raise FlowError("router log: no violation count")
    try:
        return int(counts[-1])
    except ValueError:
        raise FlowError(f"router log: violation count {counts[-1]!r} is not a number") from None


def parse_variables(text, names):
    """Values that the flow's print-NAME targets give, one 'NAME: value' line each."""
    values = {}
    for name in names:
        match = re.search(rf"^{name}: ?(.*)$", text, re.M)
        if not match or not match.group(1).strip():
            raise FlowError(f"flow variable {name} is not set")
        values[name] = match.group(1).strip()
    return values


def parse_figures(text, names):
    """Figures of the timing script, one 'warbl NAME = VALUE' line each."""
    figures = {}
    for name, value in re.findall(r"^warbl (\w+) = (.*?)\s*$", text, re.M):
        if name in figures:
            raise FlowError(f"timing: {name} given twice")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"timing: {name} = {value!r} is not a number") from None
        if not math.isfinite(number):
            raise FlowError(f"timing: {name} = {value!r} is not finite")
        figures[name] = number
    missing = [name for name in names if name not in figures]
    if missing:
        raise FlowError(f"timing: missing {', '.join(missing)}")
    return figures


# Figures

def worst(values):
    values = list(values)
    if not values:
        raise FlowError("no value to pick the worst of")
    return min(values)


def derate_pct(derated, plain, side):
    """Derate in % from one path's arrival with and without it: late adds, early takes away."""
    if plain <= 0 or derated <= 0:
        raise FlowError(f"timing: a {side} arrival of {derated} or {plain} ns cannot give a derate")
    ratio = derated / plain
    return 100 * (ratio - 1) if side == "late" else 100 * (1 - ratio)


def checked_slack(figures, name):
    # A slack beyond the period means that no path was timed there.
    slack = figures[name]
    if slack > figures["clock_period_ns"]:
        raise FlowError(f"timing: {name} = {slack} ns is above the clock period, so nothing was timed")
    return slack


def summary(figures, violations):
    lines = {"route_violations": violations}
    setup = {corner: checked_slack(figures, f"setup_slack_{corner}") for corner in CORNERS}
    hold = {corner: checked_slack(figures, f"hold_slack_{corner}") for corner in CORNERS}
    derates = [derate_pct(figures[f"{side}_derated_{corner}"], figures[f"{side}_plain_{corner}"], side)
               for corner in CORNERS for side in ("late", "early")]
    lines["setup_slack_ns"] = worst(setup.values())
    lines["hold_slack_ns"] = worst(hold.values())
    lines["derate_pct"] = worst(derates)
    for corner in CORNERS:
        lines[f"setup_slack_{corner}_ns"] = setup[corner]
        lines[f"hold_slack_{corner}_ns"] = hold[corner]
    lines["cells"] = int(figures["cells"])
    lines["cell_area_um2"] = figures["cell_area_um2"]
    lines["die_area_um2"] = figures["die_area_um2"]
    return lines


# Flow run

def work_folder(flow_home):
    base = os.environ.get("SIGNOFF_DIR")
    folder = (pathlib.Path(base) / "flow" if base else ROOT / "build/flow").resolve()
    if folder.is_relative_to(flow_home.resolve()):
        raise FlowError(f"work folder {folder} lies inside the flow's own tree")
    return folder


def run(command, log, cwd, env=None):
    with open(log, "w") as stream:
        result = subprocess.run([str(part) for part in command], cwd=cwd, env=env,
                                stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(log.read_text(errors="replace").splitlines(True)[-20:])
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}\n{tail}")


def read_required(path, what):
    if not path.is_file():
        raise FlowError(f"{what} missing: {path}")
    return path.read_text(errors="replace")


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"tools not found: {', '.join(missing)}")

    flow_home = pathlib.Path(os.environ["FLOW_HOME"])
    work = work_folder(flow_home)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    make = ["make", "-f", flow_home / "Makefile", f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}"]

    # Flow settings
    run(make + [f"print-{name}" for name in FLOW_VARIABLES], work / "variables.log", work)
    variables = parse_variables((work / "variables.log").read_text(), FLOW_VARIABLES)
    if tuple(variables["CORNERS"].split()) != CORNERS:
        raise FlowError(f"the flow's corners are {variables['CORNERS']}, not {' '.join(CORNERS)}")
    results = pathlib.Path(variables["RESULTS_DIR"])

    # Synthesis to detailed route
    start = time.monotonic()
    run(make + ["route"], work / "flow.log", work)
    print(f"flow: routed in {time.monotonic() - start:.0f} s", file=sys.stderr)

    # Router violations
    report = read_required(pathlib.Path(variables["REPORTS_DIR"]) / "5_route_drc.rpt", "router report")
    log = read_required(pathlib.Path(variables["LOG_DIR"]) / "5_2_route.log", "router log")
    violations = count_violations(report)
    logged = final_violations(log)
    if violations != logged:
        raise FlowError(f"router report holds {violations} markers, its log {logged}")

    # Timing at both corners
    for name in ("5_route.odb", "5_route.sdc"):
        if not (results / name).is_file():
            raise FlowError(f"routed design missing: {results / name}")
    env = dict(os.environ, WARBL_ODB=str(results / "5_route.odb"), WARBL_SDC=str(results / "5_route.sdc"),
               WARBL_SPEF=str(work / "5_route.spef"),
               **{name: variables[name] for name in FLOW_VARIABLES})
    run(["openroad", "-threads", NUM_CORES, "-no_init", "-no_splash", "-exit", TIMING_SCRIPT],
        work / "timing.log", work, env)
    figures = parse_figures((work / "timing.log").read_text(errors="replace"), TIMING_FIGURES)

    for name, value in summary(figures, violations).items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        sys.exit(f"flow bench: {error}")
