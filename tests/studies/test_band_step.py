from pathlib import Path

import numpy as np
import pytest

from measure.waves import MeasureError
from studies import band_step

PERIOD = 200e-12


def train(count, period=PERIOD, start=50e-12, shift_from=None, shift_count=0, shift=0.0):
    """Edges at period, with shift spread evenly over shift_count edges from edge shift_from on."""
    steps = np.full(count - 1, period)
    if shift_from is not None:
        steps[shift_from: shift_from + shift_count] += shift / shift_count
    return start + np.concatenate(([0.0], np.cumsum(steps)))


# edge phases

def test_phase_moved_gives_a_known_late_move():
    edges = train(200, shift_from=60, shift_count=40, shift=1.1e-9)
    moved = band_step.phase_moved(edges, PERIOD, (edges[20], edges[50]), (edges[150], edges[190]))
    assert moved == pytest.approx(1.1e-9, rel=1e-9)


def test_phase_moved_gives_a_known_early_move():
    edges = train(200, shift_from=60, shift_count=40, shift=-0.4e-9)
    moved = band_step.phase_moved(edges, PERIOD, (edges[20], edges[50]), (edges[150], edges[190]))
    assert moved == pytest.approx(-0.4e-9, rel=1e-9)


def test_phase_moved_changes_sign_with_the_windows_swapped():
    edges = train(200, shift_from=60, shift_count=40, shift=0.7e-9)
    before, after = (edges[20], edges[50]), (edges[150], edges[190])
    forward = band_step.phase_moved(edges, PERIOD, before, after)
    backward = band_step.phase_moved(edges, PERIOD, after, before)
    assert forward == pytest.approx(0.7e-9, rel=1e-9)
    assert backward == pytest.approx(-forward, rel=1e-9)


def test_phase_moved_is_zero_at_the_period():
    edges = train(100)
    assert band_step.phase_moved(edges, PERIOD, (edges[5], edges[30]), (edges[60], edges[90])) == pytest.approx(0.0, abs=1e-18)


def test_phase_moved_fails_on_a_missing_edge():
    edges = np.delete(train(200, shift_from=60, shift_count=40, shift=1.1e-9), 120)
    with pytest.raises(MeasureError, match="missing or extra"):
        band_step.phase_moved(edges, PERIOD, (edges[20], edges[50]), (edges[150], edges[190]))


def test_phase_moved_fails_on_an_extra_edge():
    edges = np.sort(np.append(train(200), train(200)[100] + 0.3 * PERIOD))
    with pytest.raises(MeasureError, match="missing or extra"):
        band_step.phase_moved(edges, PERIOD, (edges[20], edges[50]), (edges[150], edges[190]))


def test_phase_moved_fails_on_a_value_that_is_not_finite():
    edges = train(100)
    edges[40] = np.nan
    with pytest.raises(MeasureError):
        band_step.phase_moved(edges, PERIOD, (edges[5], edges[30]), (edges[60], edges[90]))


def test_phase_moved_fails_on_an_empty_window():
    edges = train(100)
    with pytest.raises(MeasureError, match="fewer than"):
        band_step.phase_moved(edges, PERIOD, (edges[5], edges[30]), (edges[-1] + 1e-9, edges[-1] + 2e-9))


def test_phase_moved_fails_on_a_wrong_period():
    edges = train(100)
    with pytest.raises(MeasureError):
        band_step.phase_moved(edges, 2 * PERIOD, (edges[5], edges[30]), (edges[60], edges[90]))


# levels

def levels_trace(pattern, vdd=0.7, period=3.2e-9, points=320):
    time = np.arange(len(pattern) * points + 1) * (period / points)
    value = np.repeat(np.array(pattern, dtype=float) * vdd, points)
    value = np.append(value, value[-1])
    edges = (np.arange(len(pattern)) + 1) * period
    return time, value, edges


def test_cycle_levels_read_a_known_pattern():
    pattern = [1, 1, 0, 1, 0, 0]
    time, value, edges = levels_trace(pattern)
    levels = band_step.cycle_levels(time, value, edges, 0.7, 0.3e-9)
    assert levels.tolist() == pattern


def test_cycle_levels_follow_an_inverted_pattern():
    pattern = [0, 0, 1, 0, 1, 1]
    time, value, edges = levels_trace(pattern)
    assert band_step.cycle_levels(time, value, edges, 0.7, 0.3e-9).tolist() == pattern


def test_cycle_levels_fail_off_the_rails():
    time, value, edges = levels_trace([1, 0, 1])
    value[(time > 5e-9) & (time < 6.3e-9)] = 0.35
    with pytest.raises(MeasureError, match="off both rails"):
        band_step.cycle_levels(time, value, edges, 0.7, 0.3e-9)


def test_cycle_levels_fail_outside_the_trace():
    time, value, edges = levels_trace([1, 0, 1])
    with pytest.raises(MeasureError, match="outside"):
        band_step.cycle_levels(time, value, edges + 1e-9, 0.7, 0.3e-9)


def test_cycle_levels_fail_on_a_garbled_trace():
    time, value, edges = levels_trace([1, 0, 1])
    with pytest.raises(MeasureError):
        band_step.cycle_levels(time[:-5], value, edges, 0.7, 0.3e-9)


# start point from the model

CASES = Path(__file__).resolve().parents[1] / "cases"


def test_scenario_puts_the_start_outside_a_tap_at_the_calibrated_codes():
    import json
    record = json.loads((CASES / "blocks_ss.json").read_text())
    case, calibration, params = band_step.scenario(record)
    assert case["trim"] == calibration["trim"]
    assert abs(case["band_start"] - calibration["band"]) <= 1
    assert abs(case["band_end"] - case["band_start"]) == 1
    if case["vlock_start_v"] < params.window_low:
        assert case["vlock_start_v"] == pytest.approx(params.window_low - band_step.MARGIN, abs=1e-4)
        assert case["band_end"] == case["band_start"] - 1
    else:
        assert case["vlock_start_v"] == pytest.approx(params.window_high + band_step.MARGIN, abs=1e-4)
        assert case["band_end"] == case["band_start"] + 1
    assert params.window_low + band_step.MARGIN <= case["vlock_end_v"] <= params.window_high - band_step.MARGIN
    assert case["period"] == pytest.approx((1 + case["drift"]) / params.fref, rel=1e-12)


def test_scenario_fails_on_a_record_without_a_band_table():
    import json
    record = json.loads((CASES / "blocks_ss.json").read_text())
    del record["bands"]
    with pytest.raises((KeyError, ValueError)):
        band_step.scenario(record)
