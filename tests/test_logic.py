import importlib.util
import pathlib

import pytest

spec = importlib.util.spec_from_file_location("logic_bench", pathlib.Path(__file__).resolve().parent.parent / "benches/logic.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)

COUNTER_LOG = """FAIL 1200 ns counter_tb.channel_check: count 12, reference 13
windows = 286
checks = 3474
failures = 1
counter bench complete
rtl/counter_tb.sv:534: $finish called at 31726660000 (1ps)
"""


def test_known_log():
    found = logic_bench.figures(COUNTER_LOG, ("failures", "checks"), "counter bench complete")
    assert found == {"failures": 1, "checks": 3474}


def test_missing_figure():
    log = COUNTER_LOG.replace("checks = 3474\n", "")
    with pytest.raises(ValueError, match="checks"):
        logic_bench.figures(log, ("failures", "checks"), "counter bench complete")


def test_garbled_figure():
    log = COUNTER_LOG.replace("failures = 1", "failures = 1x")
    with pytest.raises(ValueError, match="failures"):
        logic_bench.figures(log, ("failures", "checks"), "counter bench complete")


def test_figure_printed_twice():
    log = COUNTER_LOG + "failures = 0\n"
    with pytest.raises(ValueError, match="failures"):
        logic_bench.figures(log, ("failures", "checks"), "counter bench complete")


def test_unfinished_log():
    log = COUNTER_LOG.replace("counter bench complete\n", "counter bench stopped at its limit of 1000000 clocks\n")
    with pytest.raises(ValueError, match="did not finish"):
        logic_bench.figures(log, ("failures", "checks"), "counter bench complete")


def test_reset_figure():
    log = "reset_points = 808\nreset_unknowns = 16\nreset test complete\n"
    assert logic_bench.figures(log, ("reset_unknowns",), "reset test complete") == {"reset_unknowns": 16}
