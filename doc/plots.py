#!/usr/bin/env python3
"""Datasheet plots from the last whole sign-off run (build/signoff/warbl) and `make linearity`."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from warbl import measure, model  # noqa: E402

RUN = ROOT / "build/signoff/warbl/spec"
LINEARITY = ROOT / "build/linearity"
OUT = ROOT / "doc/plots"
CORNERS = {"tt": "tt, 1.8 V, 27 C", "ss_cold": "ss, 1.62 V, -40 C", "ff_hot": "ff, 1.98 V, 85 C"}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def log_of(bench, corner):
    path = RUN / bench / corner / "command.log"
    if not path.exists():
        raise SystemExit(f"plots: {path.relative_to(ROOT)} is missing; run `make test` first")
    return path.read_text()


def figure_of(bench, corner, name):
    try:
        return model.echoed(log_of(bench, corner), name)
    except ValueError as error:
        raise SystemExit(f"plots: {bench} at {corner}: {error}") from error


def transfer():
    fig, axis = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for corner, label in CORNERS.items():
        path = LINEARITY / f"{corner}.csv"
        if not path.exists():
            raise SystemExit(f"plots: {path.relative_to(ROOT)} is missing; run `make linearity` first")
        rows = [line.split(",") for line in path.read_text().splitlines()[1:]]
        axis.plot([float(r[0]) for r in rows], [float(r[1]) for r in rows], color=COLOURS[corner], lw=1,
                  label=f"model, {label}")
        points = {0.1: ("conversion", "c_p100"), -0.1: ("conversion", "c_m100"), 0.025: ("conversion", "c_p025"),
                  -0.025: ("conversion", "c_m025"), 0.05: ("sensitivity", "c_p050"), -0.05: ("sensitivity", "c_m050")}
        xs = sorted(points)
        ys = [figure_of(*points[x][:1], corner, points[x][1]) for x in xs]
        axis.plot(xs, ys, "o", color=COLOURS[corner], ms=4, mfc="none")
    axis.plot([], [], "ko", mfc="none", ms=4, label="transistors, extracted core")
    axis.set_xticks([-0.1, -0.05, 0.0, 0.05, 0.1])
    axis.set_xlabel("dR/R of the sensor arm, %")
    axis.set_ylabel("counts per 1 ms")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(OUT / "transfer.png")


def sensitivity_temperature():
    fig, axis = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    temps = [-40, 27, 85]
    for corner, label in CORNERS.items():
        values = [figure_of("drift", corner, f"s_{'m40' if t < 0 else t}") for t in temps]
        axis.plot(temps, values, "o-", color=COLOURS[corner], ms=4, label=f"{label.split(',')[0]}, "
                  f"{label.split(',')[1].strip()}")
    axis.axhspan(4500, 7500, color="0.9", zorder=0, label="4,500 to 7,500")
    axis.set_xlabel("temperature, C")
    axis.set_ylabel("counts per % dR/R in 1 ms")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(OUT / "sensitivity_temperature.png")


def noise():
    fig, axis = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    for corner, label in CORNERS.items():
        path = RUN / "noise" / corner / "noise_spectrum.txt"
        if not path.exists():
            raise SystemExit(f"plots: {path.relative_to(ROOT)} is missing; run `make test` first")
        try:
            frequency, density = measure.read_wrdata(path)[:2]
        except ValueError as error:
            raise SystemExit(f"plots: {error}") from error
        axis.loglog(frequency, [d * 1e9 for d in density], color=COLOURS[corner], label=label)
    axis.set_xlabel("frequency, Hz")
    axis.set_ylabel("input noise, nV/sqrt(Hz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(OUT / "noise.png")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    transfer()
    sensitivity_temperature()
    noise()
    print("wrote doc/plots/transfer.png, sensitivity_temperature.png and noise.png")


if __name__ == "__main__":
    main()
