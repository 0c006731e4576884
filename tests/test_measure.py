import math

import pytest

from warbl import measure


def square_toggle(period, count, start=0.0, high=1.8, step=1e-9):
    """A toggle waveform that flips every period, sampled every step, with 1 ns edges."""
    times, values = [0.0], [0.0]
    level = 0.0
    for k in range(count):
        edge = start + (k + 1) * period
        times += [edge - step / 2, edge + step / 2]
        values += [level, high - level]
        level = high - level
    times.append(start + (count + 1) * period)
    values.append(level)
    return times, values


def pulse_train(period, count, width=100e-9, start=0.0, high=1.8, edge=1e-9):
    """One-clock event pulses every period, as the sequencer gives them, with 1 ns edges."""
    times, values = [0.0], [0.0]
    for k in range(count):
        rise = start + (k + 1) * period
        times += [rise, rise + edge, rise + width, rise + width + edge]
        values += [0.0, high, high, 0.0]
    times.append(start + (count + 1) * period + width)
    values.append(0.0)
    return times, values


def test_crossings_known_times():
    times, values = square_toggle(1e-6, 4)
    found = measure.crossings(times, values, 0.9)
    assert found == pytest.approx([1e-6, 2e-6, 3e-6, 4e-6], abs=1e-12)


def test_crossings_interpolates_between_samples():
    assert measure.crossings([0, 1e-6], [0.0, 1.8], 0.45) == pytest.approx([0.25e-6])


def test_crossings_rejects_garbled_input():
    with pytest.raises(ValueError):
        measure.crossings([0, 1], [0.0], 0.9)
    with pytest.raises(ValueError):
        measure.crossings([0, 1, 2], [0.0, float("nan"), 1.8], 0.9)
    with pytest.raises(ValueError):
        measure.crossings([0, 2, 1], [0.0, 1.8, 0.0], 0.9)
    with pytest.raises(ValueError):
        measure.crossings([], [], 0.9)


def test_crossings_rising_only():
    times, values = square_toggle(1e-6, 4)
    found = measure.crossings(times, values, 0.9, rising_only=True)
    assert found == pytest.approx([1e-6, 3e-6], abs=1e-12)


def test_rate_from_mean_interval():
    # 1.6 us between packets is 625 counts per 1 ms; a toggle counting would read twice that
    times, up = pulse_train(1.6e-6, 20)
    down = [0.0] * len(times)
    events = measure.packet_events(times, up, down, 0.9, 0.0)
    assert len(events) == 20
    assert measure.counts_per_ms(events) == pytest.approx(625.0, rel=1e-6)


def test_rate_sign_follows_the_down_pulses():
    times, down = pulse_train(3.2e-6, 12)
    up = [0.0] * len(times)
    events = measure.packet_events(times, up, down, 0.9, 0.0)
    assert measure.counts_per_ms(events) == pytest.approx(-312.5, rel=1e-6)
    assert measure.packet_count(events) == -12


def test_events_at_rising_edges():
    # a wide pulse would move the interval if falling edges counted
    times, up = pulse_train(2e-6, 5, width=700e-9)
    events = measure.packet_events(times, up, [0.0] * len(times), 0.9, 0.0)
    assert [t for t, _ in events] == pytest.approx([2.0005e-6, 4.0005e-6, 6.0005e-6, 8.0005e-6, 10.0005e-6])


def test_orphan_events_need_their_own_comparator():
    times = [k * 10e-9 for k in range(200)]
    up = [1.8 if 20 <= k < 60 else 0.0 for k in range(200)]
    down = [0.0] * 200
    # an UP event 1 us after UP went high has its cause; a DN event at the same time has none
    assert measure.orphan_events([(1.0e-6, 1)], times, up, down, 0.9, 450e-9, 250e-9) == 0
    assert measure.orphan_events([(1.0e-6, -1)], times, up, down, 0.9, 450e-9, 250e-9) == 1
    # an UP event long after UP fell is an orphan
    assert measure.orphan_events([(1.5e-6, 1), (1.0e-6, 1)], times, up, down, 0.9, 450e-9, 250e-9) == 1
    with pytest.raises(ValueError):
        measure.orphan_events([(1.0e-6, 1)], times, up[:10], down, 0.9, 450e-9, 250e-9)
    with pytest.raises(ValueError):
        measure.orphan_events([(0.1e-6, 1)], times, up, down, 0.9, 450e-9, 250e-9)


def test_packet_count_of_mixed_signs():
    events = [(1e-6, 1), (2e-6, -1), (3e-6, 1), (4e-6, 1)]
    assert measure.packet_count(events) == 2
    assert measure.packet_count([(1e-6, -1), (2e-6, -1)]) == -2
    assert measure.packet_count([]) == 0


def test_rate_ignores_packets_before_the_start():
    times, up = pulse_train(1e-6, 10)
    events = measure.packet_events(times, up, [0.0] * len(times), 0.9, 5.5e-6)
    assert [t for t, _ in events] == pytest.approx([6.0005e-6, 7.0005e-6, 8.0005e-6, 9.0005e-6, 10.0005e-6])


def test_rate_counts_opposite_packets_against_the_majority():
    events = [(1e-6, 1), (2e-6, 1), (2.5e-6, -1), (3e-6, 1), (4e-6, 1), (5e-6, 1)]
    # four intervals of the majority over 4 us, one opposite packet taken off
    assert measure.counts_per_ms(events) == pytest.approx(3 * 1e-3 / 4e-6)


def test_rate_needs_packets():
    with pytest.raises(ValueError):
        measure.counts_per_ms([(1e-6, 1), (2e-6, 1)])
    with pytest.raises(ValueError):
        measure.counts_per_ms([])


def test_packet_charge_of_a_known_current():
    # 0.42 uA for 1 us between edges is 420 fC a packet; a sign flip must not change it
    times = [0.0, 10e-6]
    current = [0.42e-6, 0.42e-6]
    edges = [1e-6, 2e-6, 3e-6, 4e-6]
    assert measure.packet_charge(times, current, edges) == pytest.approx(420e-15)
    assert measure.packet_charge(times, [-0.42e-6, -0.42e-6], edges) == pytest.approx(420e-15)


def test_integral_interpolates_a_ramp():
    times = [0.0, 1.0, 2.0]
    values = [0.0, 1.0, 2.0]
    assert measure.integral(times, values, 0.5, 1.5) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        measure.integral(times, values, 1.5, 2.5)
    with pytest.raises(ValueError):
        measure.integral(times, values[:2], 0.0, 1.0)


def test_packet_charge_needs_two_edges():
    with pytest.raises(ValueError):
        measure.packet_charge([0.0, 1.0], [1.0, 1.0], [0.5])


def test_spread_in_either_order():
    assert measure.spread_pct([99.0, 101.0, 100.0]) == pytest.approx(2.0)
    assert measure.spread_pct([101.0, 100.0, 99.0]) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        measure.spread_pct([1.0])
    with pytest.raises(ValueError):
        measure.spread_pct([1.0, -1.0])


def test_span_ratio_sensitivity_residual():
    assert measure.span(600.0, -590.0) == 1190.0
    assert measure.ratio(1190.0, 297.5) == pytest.approx(4.0)
    assert measure.sensitivity(300.0, -310.0, 0.05) == pytest.approx(6100.0)
    assert measure.residual(150.0, -130.0) == pytest.approx(10.0)
    assert measure.residual(-150.0, 130.0) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        measure.ratio(1190.0, 0.0)
    with pytest.raises(ValueError):
        measure.sensitivity(300.0, -310.0, 0.0)


def test_drift_takes_the_worse_end_in_either_order():
    assert measure.drift_pct({-40: 5760.0, 27: 6000.0, 85: 6120.0}) == pytest.approx(4.0)
    assert measure.drift_pct({-40: 6120.0, 27: 6000.0, 85: 5760.0}) == pytest.approx(4.0)
    assert measure.drift_pct({85: 6300.0, 27: 6000.0, -40: 5940.0}) == pytest.approx(5.0)


def test_drift_needs_its_reference_and_a_second_point():
    with pytest.raises(ValueError):
        measure.drift_pct({-40: 5760.0, 85: 6120.0})
    with pytest.raises(ValueError):
        measure.drift_pct({27: 6000.0})


def test_ready_window():
    starts = [0.0, 12.5, 25.0, 37.5, 50.0]
    intervals = [2.0e-6, 1.7e-6, 1.655e-6, 1.651e-6, 1.65e-6]
    assert measure.windows_ready(starts, intervals) == 25.0
    # a later window that falls out again moves the answer on
    intervals = [1.65e-6, 1.65e-6, 1.8e-6, 1.651e-6, 1.65e-6]
    assert measure.windows_ready(starts, intervals) == 37.5


def test_ready_window_rejects_missing_intervals():
    with pytest.raises(ValueError):
        measure.windows_ready([0.0], [1.65e-6])
    with pytest.raises(ValueError):
        measure.windows_ready([0.0, 12.5], [1.65e-6, None])


def test_balance_span_takes_the_smaller_sign():
    # code -255 balances +2.8 %, code +255 balances -2.6 %: the span is the smaller, in both orders
    assert measure.balance_span(2.8, -2.6) == pytest.approx(2.6)
    assert measure.balance_span(2.6, -2.8) == pytest.approx(2.6)
    assert measure.balance_span(1.4, -2.8) == pytest.approx(1.4)


def test_balance_span_rejects_bad_reaches():
    with pytest.raises(ValueError):
        measure.balance_span(-2.6, 2.8)  # swapped signs
    with pytest.raises(ValueError):
        measure.balance_span(2.6, float("nan"))
    with pytest.raises(ValueError):
        measure.balance_span(None, -2.6)


def test_read_wrdata_columns(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" 0 0.0 0 1.8\n 1e-9 1.8 1e-9 0.0\n")
    assert measure.read_wrdata(path) == [[0.0, 1e-9], [0.0, 1.8], [0.0, 1e-9], [1.8, 0.0]]


def test_read_wrdata_rejects_garbled_files(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.0\n1e-9 nonsense\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(garbled)
    ragged = tmp_path / "ragged.txt"
    ragged.write_text("0 0.0 0\n1e-9 1.8\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(ragged)
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(empty)


def test_sign_gains_known_answer_with_offset():
    # g_up 6,000 and g_dn 5,000 counts per %, offset 0.01 %
    counts = {x: (6000 if x + 0.01 > 0 else 5000) * (x + 0.01) for x in (0.1, -0.1, 0.025, -0.025)}
    up, down = measure.sign_gains(counts)
    assert up == pytest.approx(6000)
    assert down == pytest.approx(5000)
    assert measure.sign_symmetry_pct(up, down) == pytest.approx(20.0)
    assert measure.sign_symmetry_pct(down, up) == pytest.approx(100 / 6)


def test_sign_gains_refuses_a_count_of_the_wrong_sign():
    counts = {0.1: 600.0, 0.025: -10.0, -0.1: -500.0, -0.025: -125.0}
    with pytest.raises(ValueError):
        measure.sign_gains(counts)
    with pytest.raises(ValueError):
        measure.sign_gains({0.1: 600.0, 0.025: 150.0, -0.1: -500.0})
    with pytest.raises(ValueError):
        measure.sign_gains({0.1: 600.0, 0.025: float("nan"), -0.1: -500.0, -0.025: -125.0})


def test_clamp_step_takes_out_the_ramp():
    fall = 2e-6
    times = [k * 5e-9 for k in range(1000)]
    # 40 mV down at the release, then a 0.05 V/us ramp; a glitch in the first 50 ns is ignored
    values = [0.0 if t < fall else -0.040 + 0.05e6 * (t - fall) + (0.1 if t - fall < 50e-9 else 0.0) for t in times]
    assert measure.clamp_step(times, values, fall, 100e-9, 500e-9) == pytest.approx(-0.040, abs=1e-6)
    rising = [-v for v in values]
    assert measure.clamp_step(times, rising, fall, 100e-9, 500e-9) == pytest.approx(0.040, abs=1e-6)


def test_clamp_step_needs_samples():
    times = [0.0, 1e-6, 2e-6, 3e-6]
    with pytest.raises(ValueError):
        measure.clamp_step(times, [0.0] * 4, 2e-6, 100e-9, 500e-9)
    with pytest.raises(ValueError):
        measure.clamp_step(times, [0.0] * 3, 2e-6, 100e-9, 500e-9)
