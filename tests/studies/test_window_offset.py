import json

import numpy as np
import pytest

from measure.waves import MeasureError
from studies import window_offset


def ramp_and_decision(trip, glitch=False):
    time = np.linspace(0.0, 100e-9, 10001)
    ramp = 0.30 + 0.002 * time / 1e-9
    decision = np.where(ramp > trip, 0.7, 0.0)
    if glitch:
        decision[(time > 1e-9) & (time < 2e-9)] = 0.7
    return time, ramp, decision


@pytest.mark.parametrize("trip", [0.38, 0.43])
def test_the_trip_is_read_at_the_ramp_level_of_the_last_rise(trip):
    time, ramp, decision = ramp_and_decision(trip, glitch=True)
    assert window_offset.trip_level(time, ramp, decision, 0.35) == pytest.approx(trip, abs=1e-4)


def test_a_decision_that_never_rises_fails():
    time, ramp, decision = ramp_and_decision(0.9)
    with pytest.raises(MeasureError):
        window_offset.trip_level(time, ramp, decision, 0.35)


def test_a_decision_that_falls_again_fails():
    time, ramp, decision = ramp_and_decision(0.38)
    decision[-100:] = 0.0
    with pytest.raises(MeasureError):
        window_offset.trip_level(time, ramp, decision, 0.35)


def test_the_spread_gives_the_mean_sigma_and_the_seed_of_the_largest_offset():
    result = window_offset.spread([1, 2, 3, 4], [2.0, -6.0, 4.0, 0.0])
    assert result["mean"] == pytest.approx(0.0)
    assert result["sigma"] == pytest.approx(np.sqrt(56.0 / 3.0))
    assert result["worst_seed"] == 2


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_seed_is_found_in_either_order(order):
    seeds, offsets = [5, 6, 7], [3.0, -9.0, 1.0][::order]
    assert window_offset.spread(seeds, offsets)["worst_seed"] == seeds[::order][1]
    assert window_offset.spread(seeds, [-value for value in offsets])["worst_seed"] == seeds[::order][1]


def test_the_inward_seeds_lie_nearest_vmid():
    seeds = [1, 2, 3]
    result = window_offset.summary(seeds, [4.0, -7.0, 9.0], [-12.0, 5.0, 3.0])
    assert result["upper"]["inward_seed"] == 2
    assert result["upper"]["worst_seed"] == 3
    assert result["lower"]["inward_seed"] == 2
    assert result["lower"]["worst_seed"] == 1
    reverse = window_offset.summary(seeds[::-1], [9.0, -7.0, 4.0], [3.0, 5.0, -12.0])
    assert reverse["upper"]["inward_seed"] == 2
    assert reverse["lower"]["worst_seed"] == 1


@pytest.mark.parametrize("offsets", [[1.0], [1.0, float("nan")], [1.0, 2.0, 3.0]])
def test_a_short_or_garbled_set_of_offsets_fails(offsets):
    with pytest.raises(MeasureError):
        window_offset.spread([1, 2], offsets)


def test_the_record_keeps_the_other_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(window_offset, "revision", lambda: "abc1234")
    path = tmp_path / "record.json"
    seeds, upper, lower = [1, 2], [4.0, -6.0], [2.0, -1.0]
    result = window_offset.summary(seeds, upper, lower)
    for name in ("ss", "tt"):
        window_offset.record(path, name, {"vdd": 0.7, "temp": 25}, seeds, upper, lower, result, 10.0)
    data = json.loads(path.read_text())
    assert "window_offset.py" in data["generator"]
    assert list(data["corners"]) == ["ss", "tt"]
    assert data["corners"]["tt"]["upper_offset_v"] == [0.004, -0.006]
    assert data["corners"]["tt"]["lower"]["worst_seed"] == 1
    assert data["corners"]["tt"]["upper"]["sigma_v"] == pytest.approx(np.sqrt(0.5) * 0.010, abs=1e-7)
