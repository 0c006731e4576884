#!/usr/bin/env python3
"""Charge per packet at four spike intervals, from the packet_charge deck with the sequencer co-simulated."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from warbl import measure  # noqa: E402

# Current levels of the deck: start and end of each, in s
SEGMENTS = [(2.2e-6, 10.2e-6), (10.3e-6, 24.2e-6), (24.3e-6, 52.2e-6), (52.3e-6, 104.2e-6)]
SETTLE_PACKETS = 2
GLITCH = 250e-9  # a second crossing this soon is a switching kick, not a packet


def kit_cell(name):
    """The kit's own netlist of one standard cell."""
    library = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    match = re.search(rf"^\.subckt {name} .*?^\.ends.*?$", library.read_text(), re.M | re.S)
    if not match:
        raise SystemExit(f"packet_charge: {name} not in {library}")
    return match.group(0)


def simulate(folder):
    """Runs the deck in the bench's folder; returns the ngspice log."""
    sequencer = ROOT / "build/sequencer_cosim"
    if not sequencer.exists():
        raise SystemExit(f"packet_charge: {sequencer} missing, run make rtl first")
    deck = (ROOT / "benches/packet_charge.sp").read_text()
    deck = deck.replace("$HEADER", os.environ["SIGNOFF_HEADER"]).replace("$NETLIST", os.environ["SIGNOFF_NETLIST"])
    deck = deck.replace("$ROOT", str(ROOT))
    (folder / "packet_charge.sp").write_text(deck)
    (folder / "buffer.spice").write_text(kit_cell("sky130_fd_sc_hd__buf_2") + "\n")
    result = subprocess.run(["ngspice", "-b", "packet_charge.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "packet_charge.log").write_text(log)
    if result.returncode != 0:
        raise SystemExit(f"packet_charge: ngspice exited {result.returncode}")

    # Icarus cannot step back when ngspice rejects a time point; its shim reports that and waits.
    for line in log.splitlines():
        if re.search(r"\berror\b", line, re.I) and not ("time reversal" in line and "Icarus Shim" in line):
            raise SystemExit(f"packet_charge: ngspice said '{line.strip()}'")
    if not re.search(r"^packet charge run complete\s*$", log, re.M):
        raise SystemExit("packet_charge: the transient did not finish")
    return log


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    simulate(folder)
    try:
        columns = measure.read_wrdata(folder / "packet_charge.txt")
        times, cds, threshold, down, events, current = (columns[0], columns[1], columns[3], columns[5],
                                                         columns[7], columns[9])
        above = [c - v for c, v in zip(cds, threshold)]

        # Charge over whole packets: between two upward crossings of VTH_HI by the CDS node the
        # integrator is in the same state, so the current's integral there over the packet events
        # between them is the charge of one packet. The crossings are not quantised by the clock,
        # and near 0.6 us the loop can skip one, so the packets are counted from EV_UP.
        charges = []
        made_all = measure.crossings(times, events, vdd / 2, rising_only=True)
        for k, (start, end) in enumerate(SEGMENTS):
            edges = [t for t in measure.crossings(times, above, 0.0, rising_only=True) if start < t < end]
            edges = [t for n, t in enumerate(edges) if n == 0 or t - edges[n - 1] > GLITCH]
            edges = edges[SETTLE_PACKETS:]
            if len(edges) < 2:
                raise ValueError(f"only {len(edges)} settled crossings at level {k}")
            wrong = [t for t in measure.crossings(times, down, vdd / 2, rising_only=True) if start < t < end]
            if wrong:
                raise ValueError(f"{len(wrong)} DN decisions at level {k}")
            made = sum(1 for t in made_all if edges[0] < t <= edges[-1])
            if made < 6:
                raise ValueError(f"only {made} packets between settled crossings at level {k}")
            charge = abs(measure.integral(times, current, edges[0], edges[-1])) / made
            charges.append(charge)
            print(f"interval_{k}_ns = {(edges[-1] - edges[0]) / made * 1e9:.6g}")
            print(f"charge_{k}_fc = {charge * 1e15:.6g}")
            print(f"packets_{k} = {made}")
        print(f"charge_fc = {sum(charges) / len(charges) * 1e15:.6g}")
        print(f"charge_spread_pct = {measure.spread_pct(charges):.6g}")
    except (OSError, ValueError) as error:
        raise SystemExit(f"packet_charge: {error}") from error


if __name__ == "__main__":
    main()
