import pytest

from warbl import model


def test_echoed_takes_the_last_value():
    assert model.echoed("gm_ms_27 = 0.4\ngm_ms_27 = 0.49\n", "gm_ms_27") == pytest.approx(0.49)


def test_echoed_missing_garbled_or_nan_fails():
    with pytest.raises(ValueError):
        model.echoed("gm_ms_85 = 0.5\n", "gm_ms_27")
    with pytest.raises(ValueError):
        model.echoed("gm_ms_27 = 0.4x\n", "gm_ms_27")
    with pytest.raises(ValueError):
        model.echoed("gm_ms_27 = nan\n", "gm_ms_27")


def test_at_temperature_picks_the_corner():
    sweep = {"m40": 1.0, "27": 2.0, "85": 3.0}
    assert model.at_temperature(sweep, -40) == 1.0
    assert model.at_temperature(sweep, 27.0) == 2.0
    assert model.at_temperature(sweep, 85) == 3.0
    with pytest.raises(ValueError):
        model.at_temperature(sweep, 50)


def test_charge_line_recovers_a_known_line():
    currents = [0.6e-6, -0.36e-6, 0.18e-6, 0.09e-6]
    charges = [460e-15 + 2e-8 * abs(i) for i in currents]
    charge0, slope = model.charge_line(currents, charges)
    assert charge0 == pytest.approx(460e-15)
    assert slope == pytest.approx(2e-8)
    with pytest.raises(ValueError):
        model.charge_line([1e-7, 1e-7], [1e-13, 2e-13])
    with pytest.raises(ValueError):
        model.charge_line([1e-7], [1e-13])


def test_events_in_seconds_with_sign():
    log = "trim_code = 3\nevent 6350.000 1\nevent 9950.5 -1\nmodel bench complete\n"
    assert model.events(log) == [(pytest.approx(6.35e-6), 1), (pytest.approx(9.9505e-6), -1)]
    with pytest.raises(ValueError):
        model.events("event 6350.000 2\n")
    with pytest.raises(ValueError):
        model.events("event x 1\n")


def test_error_pct_is_relative_to_the_transistors():
    assert model.error_pct(5400, 5600) == pytest.approx(3.5714, rel=1e-4)
    assert model.error_pct(5600, 5400) == pytest.approx(3.7037, rel=1e-4)
    with pytest.raises(ValueError):
        model.error_pct(5400, 0)


def test_inl_of_a_straight_and_a_bowed_line():
    inputs = [-0.1, -0.05, 0.0, 0.05, 0.1]
    assert model.inl_pct_fs(inputs, [-560, -280, 0, 280, 560]) == pytest.approx(0.0)
    # 5.6 counts off the line at mid-scale on a 1120-count span is 0.5 %
    assert model.inl_pct_fs(inputs, [-560, -280, 5.6, 280, 560]) == pytest.approx(0.5)
    assert model.inl_pct_fs(inputs, [-560, -280, -5.6, 280, 560]) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        model.inl_pct_fs([0.1, 0.0, -0.1], [1, 0, -1])
    with pytest.raises(ValueError):
        model.inl_pct_fs([-0.1, 0.1], [-1, 1])


def test_scaled_gm_follows_the_tail():
    assert model.scaled_gm(0.5e-3, 10e-6, 10.1e-6) == pytest.approx(0.505e-3)
    assert model.scaled_gm(0.5e-3, 10.1e-6, 10e-6) == pytest.approx(0.5e-3 / 1.01)
    with pytest.raises(ValueError):
        model.scaled_gm(0.5e-3, 0.0, 10e-6)
