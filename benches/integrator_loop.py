#!/usr/bin/env python3
"""Loop gain of the integrator in each switch state, broken inside the cell at its amplifier's input."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
STATES = ("int_x", "int_y", "int_z", "int_x_down", "int_y_down", "int_z_down", "break", "reset")
FIGURES = ["pm_deg", "dip_deg"] + [f"{kind}_{state}_{unit}" for state in STATES
                                   for kind, unit in (("pm", "deg"), ("fc", "mhz"), ("dip", "deg"))]


def split_input(netlist):
    """The integrator with its amplifier's inverting-input gates moved from AZ onto AZ_GATE.

    On the schematic that is the amplifier instance's INM pin; on an extracted netlist it is the
    gate of every transistor whose gate is AZ, which only the input pair's fingers have.
    """
    match = re.search(r"^\.subckt\s+integrator\s.*?^\.ends", netlist, re.M | re.S | re.I)
    if not match:
        raise ValueError("no integrator subcircuit in the netlist")
    lines = match.group(0).split("\n")
    moved = 0
    for k, line in enumerate(lines):
        tokens = line.split()
        if not tokens or not tokens[0].lower().startswith("x"):
            continue
        names = [t for t in tokens[1:] if "=" not in t]
        model = names[-1].lower()
        if model == "integrator_amp" and names[4].lower() == "az":
            names[4] = "az_gate"
        elif "fet" in model and len(names) == 5 and names[1].lower() == "az":
            names[1] = "az_gate"
        else:
            continue
        lines[k] = " ".join([tokens[0]] + names + [t for t in tokens[1:] if "=" in t])
        moved += 1
    if moved == 0:
        raise ValueError("no gate on AZ in the integrator")
    return netlist[:match.start()] + "\n".join(lines) + netlist[match.end():], moved


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    try:
        netlist, moved = split_input(pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    except (OSError, ValueError) as error:
        raise SystemExit(f"integrator_loop: {error}") from error
    (folder / "cells_split.spice").write_text(netlist)
    deck = (ROOT / "benches/integrator_loop.sp").read_text()
    deck = deck.replace("$HEADER", os.environ["SIGNOFF_HEADER"]).replace("$NETLIST", "cells_split.spice")
    (folder / "integrator_loop.sp").write_text(deck)

    result = subprocess.run(["ngspice", "-b", "integrator_loop.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "integrator_loop.log").write_text(log)
    if result.returncode != 0:
        raise SystemExit(f"integrator_loop: ngspice exited {result.returncode}")
    for line in log.splitlines():
        if re.search(r"\berror\b", line, re.I):
            raise SystemExit(f"integrator_loop: ngspice said '{line.strip()}'")

    print(f"gates_moved = {moved}")
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)\s*$", log, re.M)
        if len(found) != 1:
            raise SystemExit(f"integrator_loop: {name} printed {len(found)} times")
        print(f"{name} = {float(found[0]):.6g}")


if __name__ == "__main__":
    sys.exit(main())
