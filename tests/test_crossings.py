import pytest

from warbl import crossings

OUTPUT = """comparator_delay ss_hot_low: idd_ua=30.991, delay_up_ns=26.043, rail_errors=0
row comparator_range, met on the schematic: 0 (at most 0) at ss_hot_low
row comparator_speed, missed on the schematic: 41.5 ns (at most 40) at ss_hot_low
row core_sensitivity, met: 4875.52 counts per % dR/R (at least 4500, at most 7500) at ss_hot_low
row preamp_saturation, not measured: 1 of 1 runs gave no value: at ss_hot_low, ngspice: Error
Not a sign-off. Schematic of comparator
"""


def test_figures_of_the_named_bench_and_corner():
    found = crossings.figures(OUTPUT, "comparator_delay", "ss_hot_low")
    assert found == {"idd_ua": 30.991, "delay_up_ns": 26.043, "rail_errors": 0.0}


def test_other_corner_is_not_taken():
    with pytest.raises(ValueError):
        crossings.figures(OUTPUT, "comparator_delay", "ff_hot_low")


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        crossings.figures("preamp_gm tt: gm_ms=0.5, drift_pct=abc\n", "preamp_gm", "tt")
    with pytest.raises(ValueError):
        crossings.figures("preamp_gm tt: gm_ms=0.5, junk\n", "preamp_gm", "tt")


def test_rows_keep_verdict_and_value():
    found = crossings.rows(OUTPUT)
    assert found == {"comparator_range": ("met", 0.0), "comparator_speed": ("missed", 41.5),
                     "core_sensitivity": ("met", 4875.52), "preamp_saturation": ("not measured", None)}


def test_unreadable_row_line_fails():
    with pytest.raises(ValueError):
        crossings.rows("row comparator_speed, perhaps: 12\n")
