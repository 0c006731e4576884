#!/usr/bin/env python3
"""Charge per packet at four spike intervals of each sign, from the packet_charge deck with the sequencer co-simulated."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from channel import SEQUENCER, SPICEINIT, check_cosim, cosim_program, kit_cell  # noqa: E402
from warbl import measure  # noqa: E402

# Current levels of the deck: start and end of each in s, and the sign of its packets
SEGMENTS = [(2.2e-6, 35.2e-6, 1), (35.3e-6, 70.3e-6, 1), (70.4e-6, 140.4e-6, 1), (140.5e-6, 270.5e-6, 1),
            (270.6e-6, 303.6e-6, -1), (303.7e-6, 338.7e-6, -1), (338.8e-6, 408.8e-6, -1), (408.9e-6, 578.9e-6, -1)]
SETTLE_PACKETS = 3
SETTLE_TIME = 2e-6  # the first down level may still see an up decision left from the last up level
FEWEST_PACKETS = 20


def simulate(folder):
    """Runs the deck in the bench's folder; returns the ngspice log."""
    program = cosim_program(folder, SEQUENCER)
    deck = (ROOT / "benches/packet_charge.sp").read_text()
    deck = deck.replace("$HEADER", os.environ["SIGNOFF_HEADER"]).replace("$NETLIST", os.environ["SIGNOFF_NETLIST"])
    deck = deck.replace("$SEQUENCER", program)
    (folder / "packet_charge.sp").write_text(deck)
    (folder / "buffer.spice").write_text(kit_cell("sky130_fd_sc_hd__buf_2") + "\n")
    # the channel benches' options: one thread, and XSPICE's trtol left at ngspice's 7
    (folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "packet_charge.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "packet_charge.log").write_text(log)
    if result.returncode != 0:
        raise SystemExit(f"packet_charge: ngspice exited {result.returncode}")
    check_cosim(log, "packet_charge")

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
        times, up, down, ev_up, ev_down, current = (columns[0], columns[1], columns[3], columns[5], columns[7],
                                                     columns[9])

        # Charge over whole packets, from one packet event to another: the makes fall on the clock,
        # so the state left at each end differs by at most a clock of input current, a small part
        # of 20 packets. Timing from the comparator's crossings instead read 6 % high at the
        # shortest interval, where a crossing's phase against the make varies most.
        made = {1: measure.crossings(times, ev_up, vdd / 2, rising_only=True),
                -1: measure.crossings(times, ev_down, vdd / 2, rising_only=True)}
        decided = {1: measure.crossings(times, up, vdd / 2, rising_only=True),
                   -1: measure.crossings(times, down, vdd / 2, rising_only=True)}
        charges = {1: [], -1: []}
        for k, (start, end, sign) in enumerate(SEGMENTS):
            edges = [t for t in made[sign] if start < t < end][SETTLE_PACKETS:]
            if len(edges) - 1 < FEWEST_PACKETS:
                raise ValueError(f"only {max(len(edges) - 1, 0)} settled packets at level {k}")
            wrong = [t for t in decided[-sign] if start + SETTLE_TIME < t < end]
            if wrong:
                raise ValueError(f"{len(wrong)} decisions of the wrong sign at level {k}")
            charge = measure.packet_charge(times, current, edges)
            charges[sign].append(charge)
            print(f"interval_{k}_ns = {(edges[-1] - edges[0]) / (len(edges) - 1) * 1e9:.6g}")
            print(f"charge_{k}_fc = {charge * 1e15:.6g}")
            print(f"packets_{k} = {len(edges) - 1}")
        every = charges[1] + charges[-1]
        up_mean = sum(charges[1]) / len(charges[1])
        down_mean = sum(charges[-1]) / len(charges[-1])
        print(f"charge_up_fc = {up_mean * 1e15:.6g}")
        print(f"charge_dn_fc = {down_mean * 1e15:.6g}")
        print(f"updown_pct = {measure.spread_pct([up_mean, down_mean]):.6g}")
        print(f"charge_fc = {sum(every) / len(every) * 1e15:.6g}")
        print(f"charge_spread_up_pct = {measure.spread_pct(charges[1]):.6g}")
        print(f"charge_spread_dn_pct = {measure.spread_pct(charges[-1]):.6g}")
        print(f"charge_spread_pct = {measure.spread_pct(every):.6g}")
    except (OSError, ValueError) as error:
        raise SystemExit(f"packet_charge: {error}") from error


if __name__ == "__main__":
    main()
