#!/usr/bin/env python3
"""Runs the sequencer's self-checking testbench in Icarus and prints its figures."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl/sequencer.sv", ROOT / "rtl/sequencer_tb.sv"]
FIGURES = ("failures", "checks", "latency_clocks", "min_make_clocks", "makes_up", "makes_dn", "events")


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build")
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "sequencer_tb"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, SOURCES)], check=True)
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "sequencer_tb.log").write_text(log)
    if result.returncode != 0 or "sequencer bench complete" not in log:
        raise SystemExit(f"sequencer bench: the testbench did not finish, see {folder / 'sequencer_tb.log'}")
    for name in FIGURES:
        match = re.search(rf"^{name} = (\S+)\s*$", log, re.M)
        if not match:
            raise SystemExit(f"sequencer bench: '{name}' missing from the testbench output")
        print(f"{name} = {float(match.group(1)):.6g}")


if __name__ == "__main__":
    sys.exit(main())
