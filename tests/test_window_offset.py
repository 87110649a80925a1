import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import window_offset  # noqa: E402
from measure import MeasureError  # noqa: E402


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
