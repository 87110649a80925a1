import math

import numpy as np
import pytest

from measure import waves
from measure.waves import MeasureError

FREF = 312.5e6
TREF = 1 / FREF


def square(frequency, stop, delay=0.0, points_per_cycle=200, high=0.7):
    time = np.arange(0, stop, 1 / (frequency * points_per_cycle))
    value = np.where(((time - delay) * frequency) % 1.0 < 0.5, high, 0.0)
    value[time < delay] = 0.0
    return time, value


# crossings

def test_crossings_find_rising_edges_of_a_known_clock():
    time, value = square(1e9, 10.05e-9, delay=0.25e-9)
    edges = waves.crossings(time, value, 0.35)
    assert edges.size == 10
    assert edges[0] == pytest.approx(0.25e-9, abs=5e-12)
    assert waves.mean_period(edges) == pytest.approx(1e-9, rel=1e-3)


def test_crossings_tell_rising_from_falling():
    time, value = square(1e9, 5.05e-9, delay=0.25e-9)
    rise = waves.crossings(time, value, 0.35, "rise")
    fall = waves.crossings(time, value, 0.35, "fall")
    assert fall[0] - rise[0] == pytest.approx(0.5e-9, abs=5e-12)


def test_crossings_interpolate_between_points():
    edges = waves.crossings([0.0, 1e-12], [0.0, 0.7], 0.175)
    assert edges[0] == pytest.approx(0.25e-12)


def test_crossings_refuse_bad_input():
    with pytest.raises(MeasureError):
        waves.crossings([0.0], [0.0], 0.35)
    with pytest.raises(MeasureError):
        waves.crossings([0.0, 1.0, 0.5], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(MeasureError):
        waves.crossings([0.0, 1.0], [0.0, float("nan")], 0.5)
    with pytest.raises(MeasureError):
        waves.crossings([0.0, 1.0], [0.0, 1.0], 0.5, edge="up")


def test_mean_period_needs_two_edges():
    assert waves.mean_period([1e-9, 2.5e-9]) == pytest.approx(1.5e-9)
    with pytest.raises(MeasureError):
        waves.mean_period([1e-9])
    with pytest.raises(MeasureError):
        waves.mean_period([2e-9, 1e-9])


# phase error and lock

def test_phase_error_sign_follows_which_edge_comes_first():
    reference = np.arange(10) * TREF
    lagging = reference + 0.3 * TREF
    _, errors = waves.phase_errors(reference, lagging)
    assert np.allclose(errors, 0.3 * TREF)
    leading = reference[1:] - 0.3 * TREF
    _, errors = waves.phase_errors(reference[:-1], leading)
    assert np.allclose(errors, 0.7 * TREF)


def test_lock_test_accepts_a_steady_loop():
    reference = np.arange(65) * TREF
    feedback = reference + 0.45 * TREF + 0.005 * TREF * np.sin(np.arange(65))
    locked, mean, deviation = waves.lock_test(reference, feedback, TREF)
    assert locked
    assert mean == pytest.approx(0.45 * TREF, rel=0.02)
    assert deviation < 0.02 * TREF


def test_lock_test_rejects_a_slipping_loop():
    # one percent fast: the feedback drifts a whole period in a hundred cycles
    reference = np.arange(65) * TREF
    feedback = 0.5 * TREF + np.arange(70) * TREF * 0.99
    locked, _, deviation = waves.lock_test(reference, feedback, TREF)
    assert not locked
    assert deviation > 0.02 * TREF


def test_lock_test_rejects_a_missing_and_a_doubled_edge():
    reference = np.arange(65) * TREF
    feedback = reference + 0.4 * TREF
    assert not waves.lock_test(reference, np.delete(feedback, 30), TREF)[0]
    assert not waves.lock_test(reference, np.sort(np.append(feedback, feedback[30] + 0.3 * TREF)), TREF)[0]


def test_lock_test_rejects_a_wandering_phase_just_over_the_band():
    reference = np.arange(65) * TREF
    wander = np.where(np.arange(65) == 40, 0.05 * TREF, 0.0)
    locked, _, _ = waves.lock_test(reference, reference + 0.4 * TREF + wander, TREF)
    assert not locked


def test_settle_time_is_the_last_excursion():
    times = np.arange(10) * TREF
    errors = np.array([0.3, 0.2, 0.1, 0.05, 0.01, 0.0, 0.0, 0.0, 0.0, 0.0]) * TREF
    assert waves.settle_time(times, errors, 0.0, 0.02 * TREF) == pytest.approx(4 * TREF)
    assert waves.settle_time(times, -errors, 0.0, 0.02 * TREF) == pytest.approx(4 * TREF)


def test_settle_time_fails_when_never_settled():
    times = np.arange(5) * TREF
    with pytest.raises(MeasureError):
        waves.settle_time(times, np.array([0, 0, 0, 0, 0.1]) * TREF, 0.0, 0.02 * TREF)
    with pytest.raises(MeasureError):
        waves.settle_time([], [], 0.0, 1e-12)


# spur

def modulated_edges(beta, f0=5e9, offset=FREF, cycles=1024, tilt=0.0):
    count = np.arange(cycles)
    ideal = count / f0
    return ideal * (1 + tilt) + beta / (2 * math.pi * f0) * np.sin(2 * math.pi * offset * ideal)


@pytest.mark.parametrize("beta", [0.02, 0.002])
def test_spur_of_a_known_phase_modulation(beta):
    expected = 20 * math.log10(beta / 2)
    assert waves.spur_dbc(modulated_edges(beta), FREF) == pytest.approx(expected, abs=0.3)


def test_spur_ignores_a_frequency_offset():
    edges = modulated_edges(0.02, tilt=1e-3)
    assert waves.spur_dbc(edges, FREF) == pytest.approx(20 * math.log10(0.01), abs=0.3)


def test_spur_does_not_read_another_offset():
    edges = modulated_edges(0.02, offset=2 * FREF)
    assert waves.spur_dbc(edges, FREF) < -80


def test_spur_of_a_short_settling_run_needs_the_drift_taken_out():
    edges = modulated_edges(0.004, cycles=160)
    settling = edges + 30e-12 * np.exp(-np.arange(edges.size) / 64.0)
    expected = 20 * math.log10(0.002)
    assert waves.spur_dbc(settling, FREF, order=3) == pytest.approx(expected, abs=0.5)
    assert waves.spur_dbc(settling, FREF) > expected + 3
    assert waves.spur_dbc(modulated_edges(0.008, cycles=160), FREF, order=3) == pytest.approx(expected + 6.02,
                                                                                                 abs=0.3)


def test_spur_refuses_short_or_disordered_edges():
    with pytest.raises(MeasureError):
        waves.spur_dbc(np.arange(8) * 2e-10, FREF)
    with pytest.raises(MeasureError):
        waves.spur_dbc(np.arange(64)[::-1] * 2e-10, FREF)
    with pytest.raises(MeasureError):
        waves.spur_dbc(np.arange(20) * 2e-10, FREF)


# power

def test_average_of_a_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, 1e-3, 3e-3)
    assert waves.average(time, current, 0, 10e-9) == pytest.approx(2e-3, rel=1e-3)
    assert waves.average(time, current, 6e-9, 10e-9) == pytest.approx(3e-3, rel=1e-6)


def test_average_refuses_a_window_outside_the_run():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        waves.average(time, time, 0, 20e-9)


# waveform files

def test_read_table(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) \n 0 0.1\n 1e-12 0.2\n 2e-12 0.3\n")
    table = waves.read_table(path)
    assert list(table) == ["time", "v(a)"]
    assert table["v(a)"][2] == pytest.approx(0.3)


def test_read_table_refuses_missing_or_garbled_files(tmp_path):
    with pytest.raises(MeasureError):
        waves.read_table(tmp_path / "absent.txt")
    path = tmp_path / "short.txt"
    path.write_text(" time v(a)\n 0 0.1\n 1e-12\n 2e-12 0.3\n")
    with pytest.raises(MeasureError):
        waves.read_table(path)
    path.write_text(" time v(a)\n 0 0.1\n 1e-12 abc\n 2e-12 0.3\n")
    with pytest.raises(MeasureError):
        waves.read_table(path)


# sample pulse and settling

def sample_trace(width=300e-12, tau=150e-12, start=0.2, source=0.5, after=1e-9):
    time = np.arange(0, 3e-9, 1e-12)
    gate = np.where((time >= after) & (time < after + width), 0.7, 0.0)
    held = np.full_like(time, start)
    inside = (time >= after) & (time < after + width)
    held[inside] = source + (start - source) * np.exp(-(time[inside] - after) / tau)
    final = source + (start - source) * math.exp(-width / tau)
    held[time >= after + width] = final
    return time, held, np.full_like(time, source), gate


@pytest.mark.parametrize("start,source", [(0.2, 0.5), (0.5, 0.2)])
def test_first_sample_fraction_in_both_directions(start, source):
    time, held, target, gate = sample_trace(width=300e-12, tau=150e-12, start=start, source=source)
    expected = 1 - math.exp(-2)
    assert waves.first_sample_fraction(time, held, target, gate, 0.35, 0) == pytest.approx(expected, abs=0.01)


def test_first_sample_fraction_refuses_no_step_or_no_sample():
    time, held, target, gate = sample_trace(start=0.5, source=0.5)
    with pytest.raises(MeasureError):
        waves.first_sample_fraction(time, held, target, gate, 0.35, 0)
    time, held, target, gate = sample_trace()
    with pytest.raises(MeasureError):
        waves.first_sample_fraction(time, held, target, gate, 0.35, 2e-9)


# sample timing and hold drift

def test_sample_timing_reads_delay_and_width():
    time = np.arange(0, 4e-9, 1e-12)
    reference = np.where((time % TREF) < TREF / 2, 0.7, 0.0) * (time >= 1e-9)
    reference[time < 1e-9] = 0.0
    gate = np.where((time >= 1.08e-9) & (time < 1.38e-9), 0.7, 0.0)
    delay, width = waves.sample_timing(time, reference, gate, 0.35, 0.5e-9, 4e-9)
    assert delay == pytest.approx(80e-12, abs=2e-12)
    assert width == pytest.approx(300e-12, abs=2e-12)


def test_sample_timing_refuses_a_gate_before_the_edge_or_none():
    time = np.arange(0, 3e-9, 1e-12)
    reference = np.where(time >= 1e-9, 0.7, 0.0)
    early = np.where((time >= 0.5e-9) & (time < 0.8e-9), 0.7, 0.0)
    with pytest.raises(MeasureError):
        waves.sample_timing(time, reference, early, 0.35, 0, 3e-9)
    with pytest.raises(MeasureError):
        waves.sample_timing(time, np.zeros_like(time), early, 0.35, 0, 3e-9)


@pytest.mark.parametrize("slope", [2e6, -2e6])
def test_hold_drift_keeps_its_sign(slope):
    time = np.linspace(0, 10e-9, 101)
    assert waves.hold_drift(time, 0.3 + slope * time, 2e-9, 7e-9) == pytest.approx(slope * 5e-9)


def test_hold_drift_refuses_a_window_outside_the_run():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        waves.hold_drift(time, time, 5e-9, 12e-9)


# band table

def bands(rows):
    return [[low, (low + high) / 2, high] for low, high in rows]


def test_ring_range_takes_the_extremes_of_every_band():
    table = bands([(4.0e9, 4.5e9), (4.4e9, 4.9e9), (4.8e9, 5.6e9)])
    assert waves.ring_range(table) == (4.0e9, 5.6e9)


def test_band_overlap_is_the_smallest_of_the_adjacent_pairs():
    table = bands([(4.0e9, 4.5e9), (4.4e9, 4.9e9), (4.85e9, 5.6e9)])
    assert waves.band_overlap(table) == pytest.approx(50e6)
    assert waves.band_overlap(table[::-1]) == pytest.approx(50e6)


def test_band_overlap_is_negative_for_a_gap():
    table = bands([(4.0e9, 4.5e9), (4.6e9, 4.9e9)])
    assert waves.band_overlap(table) == pytest.approx(-100e6)


def test_band_table_refuses_garbage():
    with pytest.raises(MeasureError):
        waves.ring_range([[4e9, 5e9]])
    with pytest.raises(MeasureError):
        waves.band_overlap([[4e9, 5e9], [4.5e9, float("nan")]])
    with pytest.raises(MeasureError):
        waves.ring_range([[4e9, 5e9], [0.0, 5e9]])


# tuning slope

def test_local_slope_of_a_parabola():
    volts = np.linspace(0.23, 0.47, 7)
    hz = 5e9 + 3e9 * (volts - 0.35) - 8e9 * (volts - 0.35) ** 2
    for at in (0.23, 0.35, 0.41, 0.47):
        assert waves.local_slope(volts, hz, at) == pytest.approx(3e9 - 16e9 * (at - 0.35), rel=1e-6)


def test_local_slope_follows_the_sign():
    volts = np.linspace(0.23, 0.47, 7)
    assert waves.local_slope(volts, 5e9 - 2e9 * volts, 0.3) == pytest.approx(-2e9)


def test_local_slope_refuses_short_unordered_or_outside():
    volts = np.linspace(0.23, 0.47, 7)
    with pytest.raises(MeasureError):
        waves.local_slope(volts[:2], volts[:2], 0.3)
    with pytest.raises(MeasureError):
        waves.local_slope(volts[::-1], volts, 0.3)
    with pytest.raises(MeasureError):
        waves.local_slope(volts, volts, 0.6)


# step comparison

def test_step_error_is_the_largest_difference_in_percent():
    measured = 0.4e-9 * np.exp(-np.arange(25) / 4.0)
    modelled = measured.copy()
    modelled[7] += 0.04e-9
    modelled[3] -= 0.02e-9
    assert waves.step_error(measured, modelled, 0.4e-9, 20) == pytest.approx(10.0)
    assert waves.step_error(modelled, measured, 0.4e-9, 20) == pytest.approx(10.0)
    assert waves.step_error(measured, modelled, -0.4e-9, 20) == pytest.approx(10.0)


def test_step_error_reads_only_the_first_cycles():
    measured = np.zeros(30)
    modelled = np.zeros(30)
    modelled[25] = 1e-9
    assert waves.step_error(measured, modelled, 0.4e-9, 20) == 0.0


def test_step_error_refuses_short_or_bad_input():
    with pytest.raises(MeasureError):
        waves.step_error(np.zeros(10), np.zeros(30), 0.4e-9, 20)
    with pytest.raises(MeasureError):
        waves.step_error(np.zeros(30), np.zeros(30), 0.0, 20)
    with pytest.raises(MeasureError):
        waves.step_error(np.full(30, np.nan), np.zeros(30), 0.4e-9, 20)


def test_window_period_falls_back_on_the_falling_edges():
    rise = np.array([0.1, 0.5, 0.9]) * 1e-9
    fall = rise + 0.2e-9
    assert waves.window_period(rise, fall, 0.45e-9, 0.95e-9) == pytest.approx(0.4e-9)
    assert waves.window_period(rise, fall, 0.55e-9, 1.15e-9) == pytest.approx(0.4e-9)
    with pytest.raises(MeasureError):
        waves.window_period(rise, fall, 0.55e-9, 0.85e-9)
