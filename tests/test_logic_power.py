import importlib.util
import pathlib

import pytest

BENCH = pathlib.Path(__file__).resolve().parent.parent / "benches/logic_power.py"
spec = importlib.util.spec_from_file_location("logic_power", BENCH)
power = importlib.util.module_from_spec(spec)
spec.loader.exec_module(power)

REPORT = """\
Annotated 1850 pin activities.
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           3.274662e-05 6.002362e-07 9.439436e-10 3.334780e-05  81.6%
Combinational        9.310723e-07 9.296390e-07 8.191344e-10 1.861530e-06   4.6%
Clock                9.498580e-07 4.727029e-06 7.189900e-12 5.676894e-06  13.9%
------------------------------------------------------------------------
Total                3.462755e-05 6.256896e-06 1.770268e-09 4.088621e-05 100.0%
                            84.7%        15.3%         0.0%
"""

WINDOW = """\
window_ns = 100000.0
pulses = 28
count = 28
overload = 0
logic power window complete
"""


def test_total_power_and_current():
    watts = power.total_watts(REPORT)
    assert watts == pytest.approx(40.88621e-6)
    assert power.supply_ua(watts) == pytest.approx(22.714, abs=1e-3)


def test_current_takes_the_total_not_a_group():
    # the sequential group alone would read 18.5 uA, and the internal column 19.2 uA
    assert power.supply_ua(power.total_watts(REPORT)) > 22.5


@pytest.mark.parametrize("report", [
    REPORT.replace("Annotated 1850 pin activities.\n", ""),
    REPORT.replace("Annotated 1850", "Annotated 0"),
    REPORT.replace("4.088621e-05 100.0%", "-nan 100.0%"),
    REPORT.replace("Total                3.462755e-05", "Total                9.462755e-05"),
    REPORT.replace("Total  ", "Totl   "),
    REPORT + "Total                3.462755e-05 6.256896e-06 1.770268e-09 4.088621e-05 100.0%\n",
    REPORT + "Warning: power.tcl line 8, clk_in not found.\n",
    "",
])
def test_missing_garbled_or_repeated_report_fails(report):
    with pytest.raises(power.PowerError):
        power.total_watts(report)


def test_window_figures():
    found = power.window_figures(WINDOW)
    assert found == {"window_ns": 100000.0, "pulses": 28, "count": 28, "overload": 0}
    power.check_window(found)


@pytest.mark.parametrize("log", [
    WINDOW.replace("logic power window complete\n", "logic power window timed out\n"),
    WINDOW.replace("count = 28\n", ""),
    WINDOW.replace("count = 28", "count = x"),
    WINDOW + "count = 28\n",
])
def test_unfinished_or_garbled_window_fails(log):
    with pytest.raises(power.PowerError):
        power.window_figures(log)


@pytest.mark.parametrize("changes", [
    {"count": 27},
    {"count": -28},
    {"pulses": 0, "count": 0},
    {"overload": 1},
    {"window_ns": 50000.0},
])
def test_window_checks(changes):
    found = {"window_ns": 100000.0, "pulses": 28, "count": 28, "overload": 0}
    found.update(changes)
    with pytest.raises(power.PowerError):
        power.check_window(found)


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(power.PowerError, match="missing"):
        power.kit_files()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(power.PowerError, match="PDK_ROOT"):
        power.kit_files()
