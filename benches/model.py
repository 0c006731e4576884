#!/usr/bin/env python3
"""Real-number model of the channel against its transistors at one corner."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import channel  # noqa: E402
import packet_charge  # noqa: E402
from warbl import measure, model  # noqa: E402

SOURCES = [ROOT / "model/model_tb.sv", ROOT / "model/channel_model.sv", ROOT / "rtl/warbl_logic.sv",
           ROOT / "rtl/sequencer.sv", ROOT / "rtl/counter.sv"]
SENSITIVITY_PCT = 0.05
LENGTH_US = 50.0  # transistor and model runs alike; the comparison needs no longer window
LINEARITY_PCT = [-0.1, -0.075, -0.05, -0.025, 0.0, 0.025, 0.05, 0.075, 0.1]
LINEARITY_US = 1000.0
CLOCK_US = 0.1


def figure(name, value):
    print(f"{name} = {value:.6g}")


def run_deck(name):
    """One block deck of benches/ on this corner's header and cells; returns its log."""
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "blocks" / name
    folder.mkdir(parents=True, exist_ok=True)
    body = (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)[1]
    kit = "\n".join(channel.kit_cell(cell) for cell in sorted(set(re.findall(r"\bsky130_fd_sc_hd__\w+", body))))
    deck = (f"* {name}, run by the model bench\n.include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n{kit}\n{body}")
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise SystemExit(f"model bench: {name} exited {result.returncode}, see {folder / 'run.log'}")
    return log


def read(log, name, deck):
    try:
        return model.echoed(log, name)
    except ValueError as error:
        raise SystemExit(f"model bench: {deck}: {error}") from error


def block_figures():
    """Each figure of the model from this corner's block benches, as plusargs."""
    temp = float(os.environ["SIGNOFF_TEMP"])

    log = run_deck("preamp_gm")
    sweep = {suffix: read(log, f"gm_ms_{suffix}", "preamp_gm") for suffix in ("m40", "27", "85")}
    tails = {suffix: read(log, f"ib_ua_{suffix}", "preamp_gm") for suffix in ("m40", "27", "85")}
    try:
        gm_bench = model.at_temperature(sweep, temp) * 1e-3
        tail_bench = model.at_temperature(tails, temp) * 1e-6
    except ValueError as error:
        raise SystemExit(f"model bench: preamp_gm: {error}") from error

    offset = read(run_deck("preamp_op"), "offset_ua", "preamp_op") * 1e-6

    log = run_deck("bias_dac")
    icom = read(log, "icom_ua", "bias_dac") * 1e-6
    dac_lsb = read(log, "lsb_pct", "bias_dac") / 100
    tail = read(log, "ib_ota_ua", "bias_dac") * 1e-6

    # The pair sits near weak inversion, so Gm scales with the tail that the bias block gives it.
    gm = model.scaled_gm(gm_bench, tail_bench, tail)

    log = run_deck("threshold_vth")
    vth = (read(log, "vth_hi_mv", "threshold_vth") + read(log, "vth_lo_mv", "threshold_vth")) / 2e3

    log = run_deck("comparator_delay")
    delay = (read(log, "delay_up_ns", "comparator_delay") + read(log, "delay_dn_ns", "comparator_delay")) / 2
    hysteresis = (read(log, "hysteresis_up_mv", "comparator_delay")
                  + read(log, "hysteresis_dn_mv", "comparator_delay")) / 2e3

    # Packet charge against the current, from the packet_charge bench's levels of each sign
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "blocks" / "packet_charge"
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run([sys.executable, str(ROOT / "benches/packet_charge.py")], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(folder)})
    (folder / "command.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"model bench: packet_charge exited {result.returncode}:\n{result.stderr[-1500:]}")
    lines = {}
    for sign in (1, -1):
        currents, charges = [], []
        for k, (_, _, level_sign) in enumerate(packet_charge.SEGMENTS):
            if level_sign != sign:
                continue
            charge = read(result.stdout, f"charge_{k}_fc", "packet_charge") * 1e-15
            interval = read(result.stdout, f"interval_{k}_ns", "packet_charge") * 1e-9
            currents.append(charge / interval)
            charges.append(charge)
        lines[sign] = model.charge_line(currents, charges)

    # The packet carries Cq (SUM - VREF), so the charge's slope against |I| is Cq times SUM's error.
    charge0, slope = lines[1]
    charge0_dn, slope_dn = lines[-1]
    sum_gain = slope * vth / charge0
    sum_gain_dn = slope_dn * vth / charge0_dn

    figure("gm_bench", gm_bench)
    figure("tail_bench", tail_bench)
    figure("tail_channel", tail)
    return {"gm": gm, "offset": offset, "icom": icom, "dac_lsb": dac_lsb, "vth": vth, "delay": delay,
            "hysteresis": hysteresis, "charge": charge0, "charge_dn": charge0_dn, "sum_gain": sum_gain,
            "sum_gain_dn": sum_gain_dn,
            "r_sensor": channel.R_SENSOR, "r_dummy": channel.R_DUMMY}


def compile_model(folder):
    program = folder / "model_tb"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, SOURCES)], capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"model bench: the model did not compile:\n{result.stdout}{result.stderr}")
    return program


def run_model(program, figures, dr_pct, length_us, rate=True):
    """The model over one counter window at one input: counts per 1 ms from its packet events, as
    on the transistors (None without rate), and the counter's own count of the window."""
    arguments = [f"+{name}={value:.10g}" for name, value in figures.items()]
    arguments += [f"+dr_pct={dr_pct:.10g}", f"+tint={round(length_us / CLOCK_US)}"]
    result = subprocess.run(["vvp", "-n", str(program), *arguments], capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "model bench complete" not in log:
        raise SystemExit(f"model bench: the model did not finish at {dr_pct} %:\n{log[-1500:]}")
    try:
        counted = model.echoed(log, "counter_count")
        return (measure.counts_per_ms(model.events(log)) if rate else None), counted
    except ValueError as error:
        raise SystemExit(f"model bench: model at {dr_pct} %: {error}") from error


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    env = channel.environment()

    figures = block_figures()
    for name, value in figures.items():
        figure(f"fig_{name}", value)

    # transistors
    _, counts = channel.run_cases(env, "sensitivity", {"p050": SENSITIVITY_PCT, "m050": -SENSITIVITY_PCT},
                                  LENGTH_US * 1e-6)
    transistors = measure.sensitivity(counts["p050"], counts["m050"], SENSITIVITY_PCT)
    figure("sens_transistors", transistors)

    # model, same runs
    program = compile_model(folder)
    plus, plus_counted = run_model(program, figures, SENSITIVITY_PCT, LENGTH_US)
    minus, minus_counted = run_model(program, figures, -SENSITIVITY_PCT, LENGTH_US)
    figure("counter_sens_p050", plus_counted)
    figure("counter_sens_m050", minus_counted)
    sens_model = measure.sensitivity(plus, minus, SENSITIVITY_PCT)
    figure("sens_model", sens_model)
    figure("sens_error_pct", model.error_pct(sens_model, transistors))

    # Transfer curve over +-0.1 %, from the counter's count of each 1 ms window. Near zero input a
    # good trim leaves fewer than the three packets that a spike interval needs.
    curve = []
    for dr in LINEARITY_PCT:
        _, counted = run_model(program, figures, dr, LINEARITY_US, rate=False)
        figure(f"curve_{'p' if dr >= 0 else 'm'}{abs(dr) * 1000:03.0f}", counted)
        curve.append(counted)
    figure("inl_pct_fs", model.inl_pct_fs(LINEARITY_PCT, curve))


if __name__ == "__main__":
    sys.exit(main())
