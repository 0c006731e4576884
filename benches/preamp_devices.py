#!/usr/bin/env python3
"""Operating points of the preamplifier's devices, found by their terminals in this run's netlist."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from warbl import netlist  # noqa: E402

INSTANCE = "x1"
PARAMETERS = ("vds", "vdsat", "gm", "id")

CIRCUIT = """warbl preamplifier device operating points
.include {header}
.include {netlist}
vdd vdd 0 {vdd}
bib ib 0 I = 10u*(temper+273.15)/300.15
bcm cm 0 V = 0.51*(temper+273.15)/300.15
rp cm inp 5k
rn cm inn 5k

* references at this corner's level: the threshold generator on a supply of its own, copied
* without its noise or load
bibth ibth 0 I = 5u*(temper+273.15)/300.15
vdd_ref vdd_ref 0 {vdd}
xref vdd_ref 0 ibth vref_gen vref_amp_gen vth_hi_gen vth_lo_gen vpre_gen threshold

* the output held at VREF, where SUM sits
evout iout_m 0 vref_gen 0 1
vmeter iout iout_m 0
{instance} vdd 0 inp inn ib iout preamp
"""


def deck(env, devices):
    lines = [CIRCUIT.format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], vdd=env["SIGNOFF_VDD"],
                            instance=INSTANCE), ".control", "op"]
    for device in devices:
        probe = netlist.probe(INSTANCE, device)
        for name in PARAMETERS:
            lines.append(f"let {name} = {probe}[{name}]")
        lines.append(f'echo "device {device.name} $&vds $&vdsat $&gm $&id"')
    lines += ['echo "device table complete"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_points(log, devices):
    """vds, vdsat, gm and id of every device, each printed exactly once."""
    if not re.search(r"^device table complete\s*$", log, re.M):
        raise ValueError("the device table did not finish")
    table = {}
    for line in log.splitlines():
        if not line.startswith("device ") or line.startswith("device table"):
            continue
        words = line.split()
        if len(words) != 6:
            raise ValueError(f"unreadable device line: {line!r}")
        if words[1] in table:
            raise ValueError(f"device {words[1]} printed twice")
        try:
            table[words[1]] = dict(zip(PARAMETERS, map(float, words[2:])))
        except ValueError:
            raise ValueError(f"unreadable device line: {line!r}") from None
    missing = [d.name for d in devices if d.name not in table]
    if missing:
        raise ValueError(f"no operating point for {', '.join(missing)}")
    return table


def figures(devices, table):
    """Pair gm/Id (the fingers' summed gm over their summed current) and the worst Vds - Vdsat."""
    pair = netlist.pair_fingers(devices, ("INP", "INN"), "TAIL")
    if not pair:
        raise ValueError("no input pair finger found (gate on INP or INN, source or drain on TAIL)")
    current = sum(abs(table[d.name]["id"]) for d in pair)
    if current <= 0:
        raise ValueError("the input pair carries no current")
    gm_id = sum(table[d.name]["gm"] for d in pair) / current
    checked = [d for d in devices if d not in netlist.dummies(devices, "TAIL")]
    margins = {d.name: abs(table[d.name]["vds"]) - abs(table[d.name]["vdsat"]) for d in checked}
    worst = min(margins, key=margins.get)
    return {"pair_gm_id": gm_id, "pair_fingers": len(pair), "devices": len(checked),
            "sat_margin_mv": margins[worst] * 1e3}, worst


def main():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise SystemExit(f"preamp_devices: {', '.join(missing)} not set")
    env = {n: os.environ[n] for n in names}
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    try:
        devices = netlist.transistors(pathlib.Path(env["SIGNOFF_NETLIST"]).read_text(), "preamp")
    except (OSError, ValueError) as error:
        raise SystemExit(f"preamp_devices: {error}") from error
    (folder / "preamp_devices.sp").write_text(deck(env, devices))
    result = subprocess.run(["ngspice", "-b", "preamp_devices.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "preamp_devices.log").write_text(log)
    if result.returncode != 0:
        raise SystemExit(f"preamp_devices: ngspice exited {result.returncode}")
    for line in log.splitlines():
        if re.search(r"\berror\b", line, re.I):
            raise SystemExit(f"preamp_devices: ngspice said '{line.strip()}'")
    try:
        found, worst = figures(devices, operating_points(log, devices))
    except ValueError as error:
        raise SystemExit(f"preamp_devices: {error}") from error
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"worst device: {worst}")


if __name__ == "__main__":
    main()
