from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
from benches import reach_bench
from measure.waves import MeasureError


class Corner:
    vdd = 0.7


def clock(frequency, stop, step=0.5e-12, vdd=0.7, plate=None):
    time = np.arange(0.0, stop, step)
    value = vdd / 2 * (1 + np.sign(np.sin(2 * np.pi * frequency * time)))
    data = {"time": time, "v(clk_p)": value, "v(vhold)": np.full_like(time, 0.25)}
    if plate is not None:
        data[f"v({plate})"] = 0.1 + 2e6 * time
    return data


# frequency and held voltage

def test_reading_gives_the_clock_frequency():
    frequency = 4.3e9
    result = reach_bench.reading(Corner, clock(frequency, reach_bench.stop_time(frequency)))
    assert result["hz"] == pytest.approx(frequency, rel=2e-3)
    assert result["held"] == pytest.approx(0.25)


def test_reading_tells_two_frequencies_apart():
    slow = reach_bench.reading(Corner, clock(4.0e9, reach_bench.stop_time(3.9e9)))["hz"]
    fast = reach_bench.reading(Corner, clock(4.4e9, reach_bench.stop_time(3.9e9)))["hz"]
    assert fast / slow == pytest.approx(1.1, rel=2e-3)


def test_reading_gives_a_plate_drift():
    plate = "xring.xstage1.plate0"
    result = reach_bench.reading(Corner, clock(4.3e9, reach_bench.stop_time(4.3e9), plate=plate), [plate])
    assert result["plates"][plate][1] == pytest.approx(2e6, rel=1e-3)


def test_reading_fails_on_a_short_run():
    with pytest.raises(MeasureError):
        reach_bench.reading(Corner, clock(4.3e9, reach_bench.SETTLE + 3 / 4.3e9))


def test_reading_fails_on_a_missing_vector():
    data = clock(4.3e9, reach_bench.stop_time(4.3e9))
    del data["v(vhold)"]
    with pytest.raises(KeyError):
        reach_bench.reading(Corner, data)


def test_slowest_seed_still_counts():
    nominal = 4.3e9
    slow = reach_bench.SLOWEST_SHARE * nominal
    result = reach_bench.reading(Corner, clock(slow * 1.01, reach_bench.stop_time(slow)))
    assert result["hz"] == pytest.approx(slow * 1.01, rel=2e-3)


# worst seed

def test_worst_sample_picks_each_end_in_either_order():
    for samples in ({101: 4.5e9, 102: 4.2e9, 103: 4.8e9}, {103: 4.8e9, 102: 4.2e9, 101: 4.5e9}):
        assert reach_bench.worst_sample(samples, "highest") == (103, 4.8e9)
        assert reach_bench.worst_sample(samples, "lowest") == (102, 4.2e9)


def test_worst_sample_fails_on_bad_input():
    with pytest.raises(ValueError):
        reach_bench.worst_sample({101: 4.5e9}, "middle")
    with pytest.raises(MeasureError):
        reach_bench.worst_sample({101: float("nan"), 102: 4.5e9}, "highest")
    with pytest.raises(MeasureError):
        reach_bench.worst_sample({}, "lowest")


def test_every_binding_end_has_its_corner():
    assert reach_bench.ENDS["ff"][0][:4] == ("band0_vlo", 0, "lo", "highest")
    assert reach_bench.ENDS["ss"][0][:4] == ("band31_vhi", 31, "hi", "lowest")
    assert "tt" not in reach_bench.ENDS and "tt" in reach_bench.NOMINAL_ONLY


# junction scale

def test_the_last_junction_scale_is_the_one_used():
    text = ".param junction_scale=2\n.param cwire=1e-16\n.param junction_scale=1\n"
    assert reach_bench.junction_scale(text) == 1.0
    assert reach_bench.junction_scale(".param junction_scale=1\n* x\n.param junction_scale=2\n") == 2.0


def test_a_deck_without_a_junction_scale_fails():
    with pytest.raises(reach_bench.RunError):
        reach_bench.junction_scale(".param cwire=1e-16\n.func fin_area(fins) {fins*27n*40n}\n")
