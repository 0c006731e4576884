#!/usr/bin/env python3
"""Runs the counter's testbench around the channel model and the logic's reset test in Icarus."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
LOGIC = ["rtl/sequencer.sv", "rtl/counter.sv", "rtl/warbl_logic.sv"]
BENCHES = {
    "counter_tb": {
        "sources": LOGIC + ["model/channel_model.sv", "rtl/counter_tb.sv"],
        "complete": "counter bench complete",
        "figures": ("failures", "checks"),
    },
    "reset_tb": {
        "sources": LOGIC + ["rtl/reset_tb.sv"],
        "complete": "reset test complete",
        "figures": ("reset_unknowns",),
    },
}


def figures(log, names, complete):
    """Integer figures `name = N` of a testbench log, each printed once, and its completion line."""
    if not re.search(rf"^{re.escape(complete)}\s*$", log, re.M):
        raise ValueError(f"'{complete}' is missing, so the testbench did not finish")
    found = {}
    for name in names:
        lines = re.findall(rf"^{re.escape(name)} = (.*?)\s*$", log, re.M)
        if len(lines) != 1:
            raise ValueError(f"'{name}' printed {len(lines)} times, not once")
        if not re.fullmatch(r"-?\d+", lines[0]):
            raise ValueError(f"'{name} = {lines[0]}' is not a whole number")
        found[name] = int(lines[0])
    return found


def run(folder, program, bench):
    sources = [ROOT / source for source in bench["sources"]]
    missing = [str(source) for source in sources if not source.is_file()]
    if missing:
        raise SystemExit(f"logic bench: missing {', '.join(missing)}")
    executable = folder / program
    log_file = folder / f"{program}.log"
    try:
        built = subprocess.run(["iverilog", "-g2012", "-o", str(executable), *map(str, sources)],
                               capture_output=True, text=True)
        if built.returncode != 0:
            log_file.write_text(built.stdout + built.stderr)
            raise SystemExit(f"logic bench: {program} did not compile, see {log_file}")
        result = subprocess.run(["vvp", "-n", str(executable)], capture_output=True, text=True)
    except FileNotFoundError as error:
        raise SystemExit(f"logic bench: {error.filename} is not installed")
    log = result.stdout + result.stderr
    log_file.write_text(log)
    if result.returncode != 0:
        raise SystemExit(f"logic bench: {program} exited with {result.returncode}, see {log_file}")
    try:
        return figures(log, bench["figures"], bench["complete"])
    except ValueError as error:
        raise SystemExit(f"logic bench: {program}: {error}, see {log_file}")


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic")
    folder.mkdir(parents=True, exist_ok=True)
    results = {}
    for program, bench in BENCHES.items():
        results.update(run(folder, program, bench))
    for name in ("failures", "checks", "reset_unknowns"):
        print(f"{name} = {results[name]}")


if __name__ == "__main__":
    sys.exit(main())
