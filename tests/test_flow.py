import importlib.util
import pathlib

import pytest

BENCH = pathlib.Path(__file__).resolve().parent.parent / "benches/flow.py"
spec = importlib.util.spec_from_file_location("flow_bench", BENCH)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

REPORT = """\
violation type: Short
\tsrcs: net:_199_ net:clknet_3_3__leaf_clk
\tbbox = (90.3200, 33.7200) - (90.4600, 33.9000) on Layer met1
violation type: Short
\tsrcs: net:_014_ net:net57
\tbbox = (31.9000, 69.4600) - (32.0400, 69.6000) on Layer met1
violation type: Metal Spacing
\tsrcs: net:_314_ net:_362_
\tbbox = (88.4800, 36.4350) - (88.6200, 36.6650) on Layer met2
"""

ROUTER_LOG = """\
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 73 violations.
[INFO DRT-0199]   Number of violations = 73.
Viol/Layer        met1   met2
Short               35      5
[INFO DRT-0195] Start 3rd guides tiles iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""


def timing_text(**changes):
    figures = {
        "clock_period_ns": 100.0, "cells": 569, "cell_area_um2": 5018.5632, "die_area_um2": 12071.4169,
        "setup_slack_slow": 17.5, "hold_slack_slow": 0.21, "setup_slack_fast": 19.0, "hold_slack_fast": 0.12,
        "late_derated_slow": 2.1, "late_plain_slow": 2.0, "early_derated_slow": 1.9, "early_plain_slow": 2.0,
        "late_derated_fast": 0.84, "late_plain_fast": 0.8, "early_derated_fast": 0.38, "early_plain_fast": 0.4,
    }
    figures.update(changes)
    lines = ["[INFO RCX-0008] Extracting 566 nets", "write_spef warbl.spef"]
    lines += [f"warbl {name} = {value}" for name, value in figures.items() if value is not None]
    return "\n".join(lines) + "\n"


# Router report and log

def test_report_markers_counted():
    assert flow.count_violations(REPORT) == 3


def test_empty_report_has_no_violation():
    assert flow.count_violations("") == 0


def test_garbled_report_fails():
    with pytest.raises(flow.FlowError):
        flow.count_violations(REPORT + "3 violations\n")
    with pytest.raises(flow.FlowError):
        flow.count_violations("violation type:\n\tsrcs: net:a net:b\n")


def test_last_router_count_taken():
    assert flow.final_violations(ROUTER_LOG) == 0
    assert flow.final_violations(ROUTER_LOG.split("[INFO DRT-0195] Start 3rd")[0]) == 73


def test_router_log_without_count_fails():
    with pytest.raises(flow.FlowError):
        flow.final_violations("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(flow.FlowError):
        flow.final_violations("[INFO DRT-0199]   Number of violations = 7x.\n")


# Flow variables

def test_flow_variables_read():
    text = "CORNERS: slow fast\nRCX_RULES: /kit/rcx_patterns.rules\n"
    assert flow.parse_variables(text, ("CORNERS", "RCX_RULES")) == {
        "CORNERS": "slow fast", "RCX_RULES": "/kit/rcx_patterns.rules"}


def test_unset_flow_variable_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_variables("CORNERS: slow fast\nRCX_RULES: \n", ("CORNERS", "RCX_RULES"))


# Timing figures

def test_timing_figures_read():
    figures = flow.parse_figures(timing_text(), flow.TIMING_FIGURES)
    assert figures["setup_slack_slow"] == 17.5
    assert figures["hold_slack_fast"] == 0.12
    assert figures["cells"] == 569


def test_missing_timing_figure_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_figures(timing_text(hold_slack_fast=None), flow.TIMING_FIGURES)


@pytest.mark.parametrize("value", ["0.12.5", "INF", "nan", ""])
def test_garbled_timing_figure_fails(value):
    with pytest.raises(flow.FlowError):
        flow.parse_figures(timing_text(hold_slack_fast=value), flow.TIMING_FIGURES)


def test_repeated_timing_figure_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_figures(timing_text() + "warbl hold_slack_fast = 0.3\n", flow.TIMING_FIGURES)


# Worst of the corners

def test_worst_picked_in_either_order():
    assert flow.worst([0.12, -0.03]) == -0.03
    assert flow.worst([-0.03, 0.12]) == -0.03
    with pytest.raises(flow.FlowError):
        flow.worst([])


def test_summary_takes_the_worse_corner():
    lines = flow.summary(flow.parse_figures(timing_text(), flow.TIMING_FIGURES), 0)
    assert lines["setup_slack_ns"] == 17.5
    assert lines["hold_slack_ns"] == 0.12
    swapped = timing_text(setup_slack_slow=19.0, setup_slack_fast=17.5,
                          hold_slack_slow=0.12, hold_slack_fast=0.21)
    lines = flow.summary(flow.parse_figures(swapped, flow.TIMING_FIGURES), 0)
    assert lines["setup_slack_ns"] == 17.5
    assert lines["hold_slack_ns"] == 0.12


def test_untimed_slack_fails():
    figures = flow.parse_figures(timing_text(setup_slack_fast=1e30), flow.TIMING_FIGURES)
    with pytest.raises(flow.FlowError):
        flow.summary(figures, 0)


# Derate read back

def test_derate_from_arrivals():
    assert flow.derate_pct(2.1, 2.0, "late") == pytest.approx(5.0, abs=1e-9)
    assert flow.derate_pct(1.9, 2.0, "early") == pytest.approx(5.0, abs=1e-9)
    assert flow.derate_pct(2.2, 2.0, "late") == pytest.approx(10.0, abs=1e-9)


def test_derate_of_wrong_sign_is_negative():
    assert flow.derate_pct(1.9, 2.0, "late") == pytest.approx(-5.0, abs=1e-9)
    assert flow.derate_pct(2.1, 2.0, "early") == pytest.approx(-5.0, abs=1e-9)


def test_summary_derate_is_the_smallest():
    figures = flow.parse_figures(timing_text(early_derated_fast=0.392), flow.TIMING_FIGURES)
    assert flow.summary(figures, 0)["derate_pct"] == pytest.approx(2.0, abs=1e-9)


def test_zero_arrival_fails():
    with pytest.raises(flow.FlowError):
        flow.derate_pct(0.0, 0.0, "late")
