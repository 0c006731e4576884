import pytest

from warbl import crossings

LOG = """Circuit: warbl threshold generator testbench
vth_85_mv = 1.215430e+02
ptat_err_pct = 0.942039
ptat_err_pct = 0.96
Note: no compatibility mode selected!
"""

OUTPUT = """comparator_delay ss_hot_low: idd_ua=30.991, delay_up_ns=26.043, rail_errors=0
row comparator_range, met on the schematic: 0 (at most 0) at ss_hot_low
row comparator_speed, missed on the schematic: 41.5 ns (at most 40) at ss_hot_low
row core_sensitivity, met: 4875.52 counts per % dR/R (at least 4500, at most 7500) at ss_hot_low
row preamp_saturation, not measured: 1 of 1 runs gave no value: at ss_hot_low, ngspice: Error
Not a sign-off. Schematic of comparator
"""


def test_echoed_values_last_one_wins():
    found = crossings.echoed(LOG, ["vth_85_mv", "ptat_err_pct"])
    assert found == {"vth_85_mv": pytest.approx(121.543), "ptat_err_pct": pytest.approx(0.96)}


def test_missing_echo_fails():
    with pytest.raises(ValueError):
        crossings.echoed(LOG, ["vth_85_mv", "vref_v"])


def test_garbled_or_nan_echo_fails():
    with pytest.raises(ValueError):
        crossings.echoed("vref_v = 0.9x\n", ["vref_v"])
    with pytest.raises(ValueError):
        crossings.echoed("vref_v = nan\n", ["vref_v"])


def test_rows_keep_verdict_and_value():
    found = crossings.rows(OUTPUT)
    assert found == {"comparator_range": ("met", 0.0), "comparator_speed": ("missed", 41.5),
                     "core_sensitivity": ("met", 4875.52), "preamp_saturation": ("not measured", None)}


def test_unreadable_row_line_fails():
    with pytest.raises(ValueError):
        crossings.rows("row comparator_speed, perhaps: 12\n")


def test_row_corners_only_for_rows_that_name_them():
    config = {"spec": [{"name": "preamp_pair_gm_id", "corners": ["tt"]}, {"name": "preamp_saturation"}]}
    assert crossings.row_corners(config) == {"preamp_pair_gm_id": ["tt"]}
    with pytest.raises(ValueError):
        crossings.row_corners({"spec": [{"name": "x", "corners": []}]})


def test_shown_marks_a_miss_outside_the_row_corners():
    assert crossings.shown("met", 20.75, None) == "20.75"
    assert crossings.shown("missed", 15.95, None) == "15.95 (missed)"
    assert crossings.shown("missed", 15.95, ["tt"]) == "15.95 (row at tt only)"
    assert crossings.shown("not measured", None, None) == "not measured"

