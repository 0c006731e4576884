import importlib.util
import pathlib

import pytest

BENCH = pathlib.Path(__file__).resolve().parent.parent / "benches/logic_supply.py"
spec = importlib.util.spec_from_file_location("logic_supply", BENCH)
supply = importlib.util.module_from_spec(spec)
spec.loader.exec_module(supply)

LOG = """\
Circuit: * warbl logic supply current: gate netlist at 10 mhz through one window
Using KLU as Direct Linear Solver
q_start             =  -3.603778e-03
q_start = -0.00360378
q_end               =  -8.64528e-02
q_end = -0.0864528
idd = -1.2345E-05
count_0_v           =  1.799990e+00
count_0_v = 1.79999
Total analysis time (seconds) = 203.227
"""


# Log

def test_echoed_reads_the_echo_line():
    assert supply.echoed(LOG, "idd") == pytest.approx(-1.2345e-5)
    assert supply.echoed(LOG, "count_0_v") == pytest.approx(1.79999)


@pytest.mark.parametrize("log", [
    LOG.replace("idd = -1.2345E-05\n", ""),
    LOG.replace("idd = -1.2345E-05", "idd = $&idd"),
    LOG.replace("idd = -1.2345E-05", "idd = nan"),
    LOG + "idd = -1.3E-05\n",
])
def test_missing_garbled_or_repeated_figure_fails(log):
    with pytest.raises(supply.SupplyError):
        supply.echoed(log, "idd")


@pytest.mark.parametrize("line", [
    "Error: measure  idd  avg(TRIG) : out of interval",
    "meas tran idd avg i(vlogic) from=3e-06 to=3e-06 failed!",
    "Error: &idd: no such variable.",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-06, timestep = 1e-21: trouble with node \"clk\"",
    "Unknown subckt: xlogic vlogic 0 clk warbl_logic_gates",
])
def test_ngspice_trouble_fails(line):
    supply.check_log(LOG)
    with pytest.raises(supply.SupplyError):
        supply.check_log(LOG + line + "\n")


# Gate outputs

def test_logic_levels():
    assert supply.logic_level(1.79, 1.8, "done") == 1
    assert supply.logic_level(0.01, 1.8, "done") == 0
    assert supply.logic_level(1.45, 1.8, "done") == 1
    assert supply.logic_level(0.35, 1.8, "done") == 0
    with pytest.raises(supply.SupplyError):
        supply.logic_level(0.9, 1.8, "done")
    with pytest.raises(supply.SupplyError):
        supply.logic_level(1.43, 1.8, "done")


def test_count_least_significant_bit_first():
    assert supply.signed_count([1, 0, 1] + [0] * 13) == 5
    assert supply.signed_count([0, 1] + [0] * 14) == 2
    assert supply.signed_count([1] * 16) == -1
    assert supply.signed_count([1] * 15 + [0]) == 32767
    assert supply.signed_count([1, 0] + [1] * 14) == -3


def test_bad_count_fails():
    with pytest.raises(supply.SupplyError):
        supply.signed_count([1] * 15)
    with pytest.raises(supply.SupplyError):
        supply.signed_count([2] + [0] * 15)


# Current

def test_mean_current_from_the_sense_capacitor():
    # 1 nF falling 82.849 mV over 7 us is 11.8356 uA drawn from the supply.
    current = supply.mean_current(supply.echoed(LOG, "q_start"), supply.echoed(LOG, "q_end"), 7e-6)
    assert current == pytest.approx(-11.8356e-6, rel=1e-4)
    assert supply.supply_ua(current) == pytest.approx(11.8356, rel=1e-4)
    assert supply.mean_current(0.0, -0.1, 5e-6, 2e-9) == pytest.approx(-40e-6)
    with pytest.raises(supply.SupplyError):
        supply.mean_current(0.0, -0.1, 0.0)


def test_supply_current_from_the_source_current():
    assert supply.supply_ua(-1.2345e-5) == pytest.approx(12.345)
    assert supply.supply_ua(-2.469e-5) == pytest.approx(2 * 12.345)
    with pytest.raises(supply.SupplyError):
        supply.supply_ua(1.2345e-5)
    with pytest.raises(supply.SupplyError):
        supply.supply_ua(0.0)


# Stimulus

def test_pulses_inside_the_window_and_whole_intervals():
    tint, opens, closes = supply.window()
    times = supply.event_times()
    assert len(times) == supply.EVENTS >= 2
    assert opens < times[0] and times[-1] + 4 * supply.PERIOD < closes
    assert times[-1] - times[0] == pytest.approx((supply.EVENTS - 1) * supply.EVENT_INTERVAL)
    assert closes - opens == pytest.approx(tint * supply.PERIOD)


def pwl_points(text):
    values = [float(v) for v in text[4:-1].replace("\n+", " ").split()]
    return list(zip(values[::2], values[1::2]))


def test_clock_edges_and_breakpoints():
    points = pwl_points(supply.clock(0.3e-6))
    rising = [t for (t, v), (_, before) in zip(points[1:], points) if v == supply.VDD and before == 0.0]
    falling = [t for (t, v), (_, before) in zip(points[1:], points) if v == 0.0 and before == supply.VDD]
    assert rising == pytest.approx([51e-9, 151e-9, 251e-9])
    assert falling == pytest.approx([101e-9, 201e-9, 301e-9])
    after = [t for t, v in points if 51e-9 < t < 100e-9]
    assert after == pytest.approx([51.3e-9, 51.6e-9, 52e-9, 52.5e-9, 53e-9])


def test_pwl_times_must_rise():
    with pytest.raises(supply.SupplyError):
        supply.pwl([(0.0, 0.0), (1e-9, 1.8), (1e-9, 0.0)])


def test_pulse_waveform():
    text = supply.pulses([1e-6], 250e-9)
    values = [float(v) for v in text[4:-1].replace("\n+", " ").split()]
    points = list(zip(values[::2], values[1::2]))
    assert points[0] == (0.0, 0.0)
    high = [t for t, v in points if v == supply.VDD]
    assert high[0] == pytest.approx(1e-6 + supply.EDGE)
    assert high[-1] == pytest.approx(1e-6 + 250e-9)


def test_missing_header_fails(tmp_path):
    with pytest.raises(supply.SupplyError):
        supply.logic_ua(tmp_path / "nokit.spice", tmp_path)
