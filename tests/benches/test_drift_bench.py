import copy
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import drift_bench
from model import drift
from model.curve import Curve
from model.oscillator import Oscillator
from model.params import load

ROOT = Path(__file__).resolve().parents[2]

VDD = 0.7
FREF = 312.5e6
T = 1 / FREF
VREF = 0.35
KVCO = 2.8e9
SLOPE = 0.34
BAND_RATIO = 1.034
CYCLES = 4000


def straight_record(scale=1.0, vdd=VDD, temp=25):
    """A ring with straight tuning around vref and a straight detector, every level in proportion to vdd.
    scale multiplies every frequency."""
    ratio = vdd / VDD
    taps = {name: level * ratio for name, level in
            (("vlo", 0.2275), ("vmid", 0.35), ("vref", VREF), ("vhi", 0.4725))}
    vref = taps["vref"]
    presets = [taps["vlo"], vref, taps["vhi"]]
    centres = [3.0e9 * BAND_RATIO ** band for band in range(32)]
    volts = [taps["vlo"] + (taps["vhi"] - taps["vlo"]) * step / 8 for step in range(9)]
    phases = [0.2, 0.35, 0.5, 0.65, 0.8]
    return {
        "generator": "tests/test_drift.py", "corner": f"tt_{temp}C", "vdd_v": vdd, "temp_c": temp,
        "rfactor": 1.0, "cfactor": 1.0, "cwire_f": 1.5e-16, "fref_hz": FREF, "taps_v": taps,
        "bands": {"trim": 16, "vhold_v": presets,
                  "hz": [[scale * (centre + KVCO * (v - vref)) for v in presets] for centre in centres]},
        "detector": {"phase": phases, "vhold_v": [ratio * (0.33 + SLOPE * (p - 0.5)) for p in phases],
                     "vrc_v": [ratio * (0.175 + 0.35 * p) for p in phases]},
        "sampler": {"delay_ps": 20.0, "pulse_ps": 290.0, "settle_fraction": 0.76, "tau_ps": 203.0},
        "filter": {"r1_ohm": 12e3, "r2_ohm": 12e3, "c1_f": 1e-12, "c2_f": 1e-13, "rmid_ohm": 2e3,
                   "vmid_source_v": 0.35 * ratio, "cmid_f": 2e-12},
        "tuning": {"band": 15, "vhold_v": volts, "hz": {
            str(trim): [scale * (centres[15] + KVCO * trim / 16 * (v - vref)) for v in volts]
            for trim in (8, 16, 31)}},
    }


def lock_voltage(band, scale, trim=16):
    return VREF + (16 * FREF / scale - 3.0e9 * BAND_RATIO ** band) / (KVCO * trim / 16)


# blending two records

def test_halfway_lies_on_the_straight_line_between_the_records():
    start, end = straight_record(temp=-40), straight_record(scale=2.0, vdd=0.8, temp=125)
    line = drift.Drift(start, end)
    params = line.params(0.5)
    assert params.vdd == pytest.approx(0.75)
    assert params.vref == pytest.approx(0.375)
    assert params.window_high == pytest.approx(0.375 + 0.09 * 0.75)
    assert line.temp(0.5) == pytest.approx(42.5)

    plant = drift.DriftPlant(line)
    plant.move(0.5)
    expected = 1.5 * (3.0e9 * BAND_RATIO ** 15 + KVCO * 0.01)
    assert plant.oscillator.frequency(15, 16, 0.375 + 0.01) == pytest.approx(expected, rel=1e-9)


def test_the_ends_of_the_line_are_the_records_themselves():
    start, end = straight_record(temp=-40), straight_record(scale=0.9, vdd=0.8, temp=125)
    line = drift.Drift(start, end)
    plant = drift.DriftPlant(line)
    for x, record in ((0.0, start), (1.0, end)):
        plant.move(x)
        alone = Oscillator(load(record))
        for v in (0.25, 0.33, 0.41):
            assert plant.oscillator.frequency(20, 12, v) == pytest.approx(alone.frequency(20, 12, v), rel=1e-12)
        assert plant.params.vhi == load(record).vhi


def test_the_fast_curve_matches_the_curve_inside_and_beyond_its_span():
    curve = Curve([0.2, 0.3, 0.4, 0.5, 0.6], [1.0, 1.5, 1.7, 2.6, 2.9], 3, least_slope=0.0)
    fast = drift.FastCurve(curve)
    for x in np.linspace(0.0, 0.8, 33):
        assert fast(x) == pytest.approx(curve(x), rel=1e-12, abs=1e-12)


# the locked loop under drift

@pytest.mark.parametrize("scale, band, nearer, farther", [(0.96, 16, "margin_vhi_v", "margin_vlo_v"),
                                                          (1.05, 14, "margin_vlo_v", "margin_vhi_v")])
def test_a_drift_of_one_band_takes_exactly_one_step_toward_it(scale, band, nearer, farther):
    start, end = straight_record(), straight_record(scale=scale, temp=125)
    result, trace = drift.run_case(start, end, steps=True, drift_cycles=CYCLES)
    assert result["calibrated_band"] == 15
    assert result["held"] == 1
    assert result["steps"] == 1
    assert trace["steps"][-1] == 1
    assert result["step_bands"] == [band]
    assert result["margin_v"] > 0.04
    assert result["margin_v"] == result[nearer] < result[farther]


def test_without_step_enable_no_step_is_taken_and_the_step_shows_pending():
    start, end = straight_record(), straight_record(scale=0.96, temp=125)
    result, trace = drift.run_case(start, end, steps=False, drift_cycles=CYCLES)
    assert result["held"] == 1
    assert result["steps"] == 0
    assert set(trace["band"][-CYCLES:]) == {15}
    assert "pending_us" in result
    assert result["vhold_max_v"] == pytest.approx(lock_voltage(15, 0.96, result["calibrated_trim"]), abs=4e-3)


def test_a_step_moves_the_output_phase_by_the_lock_point_over_the_detector_slope():
    start, end = straight_record(), straight_record(scale=0.96, temp=125)
    result, _ = drift.run_case(start, end, steps=True, drift_cycles=CYCLES)
    step = result["step_cycles"][0]
    before = 1 + 0.5 * (2 * step - drift.PHASE_AVERAGE - 1) / CYCLES * (0.96 - 1)
    after = 1 + (step + drift.PHASE_SETTLE + 0.5 * (drift.PHASE_AVERAGE - 1)) / CYCLES * (0.96 - 1)
    trim = result["calibrated_trim"]
    moved = (lock_voltage(16, after, trim) - lock_voltage(15, before, trim)) / SLOPE * T / drift.UI
    assert moved < -3
    assert result["step_phase_ui"][0] == pytest.approx(moved, rel=0.05)


def test_a_lock_lost_at_the_far_extreme_is_reported_where_it_happened():
    start, end = straight_record(), straight_record(scale=0.8, temp=125)
    result, _ = drift.run_case(start, end, steps=False, drift_cycles=CYCLES)
    assert result["held"] == 0
    assert 0 < result["loss_cycle"] < CYCLES
    assert result["loss_vhold_v"] > load(start).vhi
    assert result["slip_us"] <= result["loss_us"]
    assert result["loss_band"] == 15
    assert result["loss_temp_c"] == pytest.approx(25 + 100 * result["loss_x"])
    assert result["loss_us"] == pytest.approx(result["loss_cycle"] * T * 1e6)


# the bench's worst cases

def test_the_summary_takes_the_least_and_the_most_in_either_order():
    good = {"calibrated": 1, "held": 1, "steps": 2, "margin_v": 0.05, "step_phase_ui_max": 9.0}
    poor = {"calibrated": 1, "held": 0, "steps": 5, "margin_v": -0.01, "step_phase_ui_max": 12.0}
    for first, second in ((good, poor), (poor, good)):
        results = {"a_steps": first, "b_steps": second, "a_fixed": first, "b_fixed": second}
        figures = drift_bench.summary(results)
        assert figures == {"locked_with_steps": 0, "locked_without_steps": 0, "steps_max": 5,
                           "margin_v": -0.01, "step_phase_ui_max": 12.0}


def test_a_case_that_never_locked_leaves_no_margin():
    failed = {"calibrated": 0, "held": 0, "locked_end": 0, "steps": 0}
    good = {"calibrated": 1, "held": 1, "steps": 2, "margin_v": 0.05, "step_phase_ui_max": 9.0}
    figures = drift_bench.summary({"a_steps": good, "b_steps": failed, "a_fixed": good})
    assert figures["locked_with_steps"] == 0
    assert "margin_v" not in figures


# records that cannot be read

def write(folder, name, record):
    path = folder / f"{name}.json"
    path.write_text(json.dumps(record) if isinstance(record, dict) else record)
    return path


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(drift.DriftError, match="cannot read"):
        drift.read_record(tmp_path / "drift_m40_665.json")


@pytest.mark.parametrize("garble, words", [
    (lambda record: "{\"vdd_v\": 0.7,", "not JSON"),
    (lambda record: {key: value for key, value in record.items() if key != "tuning"}, "lacks tuning"),
    (lambda record: {**record, "taps_v": {**record["taps_v"], "vhi": "high"}}, "vhi"),
    (lambda record: {**record, "temp_c": None}, "temp_c"),
])
def test_a_garbled_record_fails(tmp_path, garble, words):
    path = write(tmp_path, "drift_m40_665", garble(straight_record(temp=-40, vdd=0.665)))
    with pytest.raises(drift.DriftError, match=words):
        drift.read_record(path, -40, 0.665)


def test_a_record_of_another_extreme_fails(tmp_path):
    path = write(tmp_path, "drift_m40_665", straight_record(temp=125, vdd=0.665))
    with pytest.raises(drift.DriftError, match="125 C"):
        drift.read_record(path, -40, 0.665)
    path = write(tmp_path, "drift_m40_665", straight_record(temp=-40, vdd=0.735))
    with pytest.raises(drift.DriftError, match="0.735 V"):
        drift.read_record(path, -40, 0.665)


def test_records_that_disagree_on_the_detector_phases_fail():
    other = copy.deepcopy(straight_record(temp=125))
    other["detector"]["phase"] = [0.1, 0.3, 0.5, 0.7, 0.9]
    with pytest.raises(drift.DriftError, match="phases"):
        drift.Drift(straight_record(), other)


def test_the_bench_exits_non_zero_on_a_missing_or_garbled_record(tmp_path):
    for temp, vdd in ((-40, 0.665), (125, 0.735), (-40, 0.735)):
        write(tmp_path, drift.record_name(temp, vdd), straight_record(temp=temp, vdd=vdd))
    command = [sys.executable, "-m", "benches.drift_bench", "--records", str(tmp_path)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "drift_125_665" in done.stderr
    assert "locked_with_steps" not in done.stdout

    write(tmp_path, "drift_125_665", "garbled")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "not JSON" in done.stderr


@pytest.mark.parametrize("temp, vdd", [(-40, 0.665), (-40, 0.735), (125, 0.665), (125, 0.735)])
def test_the_committed_records_load_at_their_extremes(temp, vdd):
    path = ROOT / "tests/cases" / f"{drift.record_name(temp, vdd)}.json"
    record = drift.read_record(path, temp, vdd)
    assert "make drift-tables" in record["generator"]


# trip points from the window-offset study

def study(corners):
    return {"generator": "tests/test_drift.py", "corners": {
        corner: {"seeds": [row[0] for row in rows], "upper_offset_v": [row[1] for row in rows],
                 "lower_offset_v": [row[2] for row in rows]}
        for corner, rows in corners.items()}}


def test_the_worst_seeds_are_the_ends_of_each_spread_in_either_order(tmp_path):
    rows = [(1, -0.010, 0.004), (2, 0.012, -0.002), (3, 0.001, 0.009), (4, 0.003, -0.011)]
    for order in (rows, rows[::-1]):
        path = write(tmp_path, "window_offset", study({"tt": order}))
        chosen = drift_bench.worst_trips(path)
        assert chosen == {"_tt_seed1": (-0.010, 0.004), "_tt_seed2": (0.012, -0.002),
                          "_tt_seed4": (0.003, -0.011), "_tt_seed3": (0.001, 0.009)}


def test_a_missing_or_garbled_study_fails(tmp_path):
    with pytest.raises(drift.DriftError, match="cannot read"):
        drift_bench.worst_trips(tmp_path / "window_offset.json")
    for garbled in ("{", study({"tt": [(1, -0.01, 0.0)]}), {"corners": {"tt": {"seeds": [1, 2], "upper_offset_v": [0.0, 0.01]}}},
                    {"corners": {"tt": {"seeds": [1, 2], "upper_offset_v": [0.0], "lower_offset_v": [0.0]}}},
                    study({"tt": [(1, -10.0, 0.0), (2, 12.0, 1.0)]})):
        path = write(tmp_path, "window_offset", garbled)
        with pytest.raises(drift.DriftError):
            drift_bench.worst_trips(path)


def test_a_trip_offset_moves_the_comparator_decision():
    plant = drift.DriftPlant(drift.Drift(straight_record(), straight_record(temp=125)))
    outputs = {"loop_en": 0, "div_rst": 1, "cal": 1, "ratio0": 0, "ratio1": 0, "bias_en": 0, "band": 16,
               "trim": 16, "sel_lo": 0, "sel_mid": 0, "sel_hi": 0}
    plant.vhold = plant.params.window_high - 0.005
    assert plant.cycle(outputs)["above"] == 0
    plant.trip_upper = -0.010
    assert plant.cycle(outputs)["above"] == 1
    plant.vhold = plant.params.window_low + 0.005
    assert plant.cycle(outputs)["below"] == 0
    plant.trip_lower = 0.010
    assert plant.cycle(outputs)["below"] == 1
