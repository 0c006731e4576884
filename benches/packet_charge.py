#!/usr/bin/env python3
"""Charge per packet from the packet_charge deck: the known input current times the mean spike interval."""

import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from warbl import measure  # noqa: E402

START = 2.2e-6


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ""))
    vdd = float(os.environ["SIGNOFF_VDD"])
    log = (folder / "run.log").read_text()
    labels = re.findall(r"^input current (\S+)\s*$", log, re.M)
    if len(labels) != 4:
        raise SystemExit(f"packet_charge: expected four runs in run.log, found {len(labels)}")
    charges = []
    for k, label in enumerate(labels):
        current = float(label.replace("u", "e-6"))
        columns = measure.read_wrdata(folder / f"packet_{label}")
        events = measure.spike_events(columns[0], columns[1], columns[3], vdd / 2, START)
        rate = measure.counts_per_ms(events) / measure.WINDOW_S
        charge = current / abs(rate)
        charges.append(charge)
        print(f"interval_{k}_ns = {1e9 / abs(rate):.6g}")
        print(f"charge_{k}_fc = {charge * 1e15:.6g}")
    mean = sum(charges) / len(charges)
    print(f"charge_fc = {mean * 1e15:.6g}")
    print(f"charge_spread_pct = {(max(charges) - min(charges)) / mean * 100:.6g}")


if __name__ == "__main__":
    main()
