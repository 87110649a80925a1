import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

import model
from model.loop import RATIOS, lock_points, moved_lock, point_figures, point_lines, worst_over_points
from model.params import load
from model.plant import Plant

from test_model import SLOPE, VREF, second_order, straight_record

ROOT = Path(__file__).resolve().parents[2]
SLOW_KVCO = 1e8
BAND = 19


def straight(x):
    return x


def doubled_at_vhi(x):
    """f in units of kvco (vhi - vref); its slope is kvco at vlo and vref and 2 kvco at vhi."""
    return x + x * x / 4 + x ** 3 / 6


def doubled_slope(x):
    return 1 + x * (1 + x) / 2


def slow_record(shape):
    """A loop far below the reference rate with a stiff tap, a whole sample and a tiny C2, so that it is the
    continuous K p / (s^2 + p s + K p) with K = 2 pi kd kvco / N."""
    record = straight_record()
    span = record["taps_v"]["vhi"] - VREF

    def tuning(v):
        return SLOW_KVCO * span * shape((v - VREF) / span)

    record["filter"].update(c1_f=1.2e-10, c2_f=1e-18, rmid_ohm=1.0)
    record["sampler"]["settle_fraction"] = 1.0
    centres = [3.0e9 * 1.034 ** band for band in range(32)]
    record["bands"]["hz"] = [[centre + tuning(v) for v in record["bands"]["vhold_v"]] for centre in centres]
    volts = record["tuning"]["vhold_v"]
    record["tuning"]["band"] = BAND
    record["tuning"]["hz"] = {str(trim): [centres[BAND] + trim / 16 * tuning(v) for v in volts]
                              for trim in (8, 16, 31)}
    return record


def closed_form(params, vhold, slope, trim=16, ratio=16):
    """Bandwidth in Hz and peaking in dB of the continuous loop at a lock point."""
    gain = SLOPE * SLOW_KVCO * trim / 16 * slope((vhold - VREF) / (params.vhi - VREF)) / ratio
    pole = (params.r1 + params.r2) / (params.r1 * params.r2 * params.c1)
    zeta = 0.5 * math.sqrt(pole / gain)
    return second_order(gain, pole), -20 * math.log10(2 * zeta * math.sqrt(1 - zeta * zeta))


def figures_at_points(record, trim=16):
    params = load(record)
    plant = Plant(params)
    return params, {point: moved_lock(params, plant, 16, BAND, trim, vhold)
                    for point, vhold in lock_points(params).items()}


# lock points

def test_the_points_are_the_drift_taps_and_the_rails():
    params = load(straight_record())
    points = lock_points(params)
    assert points["tap_low"] == pytest.approx(0.35 - 0.09 * 0.7)
    assert points["tap_high"] == pytest.approx(0.35 + 0.09 * 0.7)
    assert (points["vlo"], points["vhi"]) == (0.2275, 0.4725)


@pytest.mark.parametrize("trim", [8, 16, 24])
def test_a_straight_curve_gives_the_closed_form_loop_at_every_point(trim):
    params, found = figures_at_points(slow_record(straight), trim)
    for point, vhold in lock_points(params).items():
        bandwidth, peaking = closed_form(params, vhold, lambda x: 1.0, trim)
        assert found[point]["lock_phase"] == pytest.approx(0.5 + (vhold - 0.33) / SLOPE, abs=1e-9)
        assert found[point]["kd_v_per_rad"] == pytest.approx(SLOPE / (2 * math.pi), rel=1e-9)
        assert found[point]["kvco_ghz_per_v"] == pytest.approx(SLOW_KVCO * trim / 16 / 1e9, rel=1e-6)
        assert found[point]["bandwidth_mhz"] == pytest.approx(bandwidth / 1e6, rel=0.005)
        assert found[point]["peaking_db"] == pytest.approx(peaking, abs=0.1)


def test_a_slope_doubled_at_vhi_widens_the_loop_there_alone():
    params, straight_points = figures_at_points(slow_record(straight))
    _, curved_points = figures_at_points(slow_record(doubled_at_vhi))
    bandwidth, peaking = closed_form(params, params.vhi, doubled_slope)
    assert curved_points["vhi"]["kvco_ghz_per_v"] == pytest.approx(2 * SLOW_KVCO / 1e9, rel=1e-6)
    assert curved_points["vhi"]["bandwidth_mhz"] == pytest.approx(bandwidth / 1e6, rel=0.005)
    assert curved_points["vhi"]["peaking_db"] == pytest.approx(peaking, abs=0.1)
    assert curved_points["vhi"]["bandwidth_mhz"] > 1.4 * straight_points["vhi"]["bandwidth_mhz"]
    assert curved_points["vhi"]["peaking_db"] > straight_points["vhi"]["peaking_db"] + 1
    assert curved_points["vlo"]["bandwidth_mhz"] == pytest.approx(straight_points["vlo"]["bandwidth_mhz"], rel=1e-6)


def test_the_lock_phase_moves_with_the_held_voltage_along_the_measured_detector():
    # the calibrated lock point of the edge model lies on the detector curve that the moved points use
    record = json.loads((ROOT / "tests/cases/blocks_tt.json").read_text())
    params = load(record)
    plant = Plant(params)
    result = model.calibrate(record, 16)
    assert plant.detector.lock_phase(result["vlock_v"]) == pytest.approx(result["lock_phase"], abs=0.005)
    phases = [plant.detector.lock_phase(vhold) for vhold in lock_points(params).values()]
    assert phases[2] < phases[0] < result["lock_phase"] < phases[1] < phases[3]


def test_a_point_beyond_the_detector_has_no_loop_figures():
    record = straight_record()
    params = load(record)
    plant = Plant(params)
    with pytest.raises(ValueError, match="outside one period"):
        moved_lock(params, plant, 16, 16, 16, 0.33 + 0.6 * SLOPE)
    with pytest.raises(ValueError, match="never reaches"):
        moved_lock(params, plant, 16, 16, 16, 0.33 + 2 * SLOPE)
    found = point_figures(params, plant, 16, 16, 16)
    assert found["bandwidth_mhz_vhi_16"] > 0 and found["vhold_v_vhi_16"] == 0.4725


# worst over ratios and points

def point_set(bandwidths, peakings):
    figures = {f"locked_{ratio}": 1 for ratio in RATIOS}
    for (point, ratio), value in bandwidths.items():
        figures[f"bandwidth_mhz_{point}_{ratio}"] = value
    for (point, ratio), value in peakings.items():
        figures[f"peaking_db_{point}_{ratio}"] = value
    return figures


def every_key():
    return [(point, ratio) for point in ("tap_low", "tap_high", "vlo", "vhi") for ratio in RATIOS]


@pytest.mark.parametrize("low_at, high_at", [(("tap_low", 15), ("tap_high", 17)), (("tap_high", 17), ("tap_low", 15))])
def test_the_worst_at_the_taps_is_picked_in_either_order(low_at, high_at):
    bandwidths = {key: 14.0 for key in every_key()}
    peakings = {key: 0.2 for key in every_key()}
    bandwidths[low_at], bandwidths[high_at] = 7.5, 26.0
    peakings[high_at] = 1.5
    worst = worst_over_points(point_set(bandwidths, peakings))
    assert worst["tap_bandwidth_low_mhz"] == 7.5
    assert worst["tap_bandwidth_high_mhz"] == 26.0
    assert worst["tap_peaking_db"] == 1.5
    rails = (worst["rail_bandwidth_low_mhz"], worst["rail_bandwidth_high_mhz"], worst["rail_peaking_db"])
    assert rails == (14, 14, 0.2)


@pytest.mark.parametrize("first, second", [(("vlo", 16), ("vhi", 16)), (("vhi", 16), ("vlo", 16))])
def test_the_worst_at_the_rails_is_picked_in_either_order(first, second):
    bandwidths = {key: 14.0 for key in every_key()}
    peakings = {key: 0.2 for key in every_key()}
    bandwidths[first], bandwidths[second] = 4.9, 29.3
    peakings[first], peakings[second] = 3.2, 0.0
    worst = worst_over_points(point_set(bandwidths, peakings))
    rails = (worst["rail_bandwidth_low_mhz"], worst["rail_bandwidth_high_mhz"], worst["rail_peaking_db"])
    assert rails == (4.9, 29.3, 3.2)
    assert worst["tap_bandwidth_low_mhz"] == 14.0


def test_a_missing_point_or_ratio_leaves_its_group_out():
    bandwidths = {key: 14.0 for key in every_key()}
    peakings = {key: 0.2 for key in every_key()}
    del bandwidths[("vhi", 17)], peakings[("vhi", 17)]
    worst = worst_over_points(point_set(bandwidths, peakings))
    assert "rail_bandwidth_low_mhz" not in worst and "rail_peaking_db" not in worst
    assert worst["tap_bandwidth_low_mhz"] == 14.0
    unlocked = {key: value for key, value in bandwidths.items() if key[1] != 15}
    assert worst_over_points(point_set(unlocked, peakings)) == {}


# the command and a record without its tuning curve

def test_evaluate_gives_every_point_and_the_worst_of_them():
    figures = model.evaluate(straight_record())
    for ratio in RATIOS:
        for point in ("tap_low", "tap_high", "vlo", "vhi"):
            assert figures[f"bandwidth_mhz_{point}_{ratio}"] > 0
    assert figures["tap_bandwidth_low_mhz"] <= figures["tap_bandwidth_high_mhz"]
    lines = point_lines(figures)
    assert len(lines) == 12 and not any("=" in line for line in lines)
    assert lines[0].startswith("lock point tap_low, N 15: vhold 0.2870 V")


def test_the_command_prints_the_worst_figures_once(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(straight_record()))
    done = subprocess.run([sys.executable, "-m", "model", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    names = [line.split(" = ")[0] for line in done.stdout.splitlines() if " = " in line]
    for group in ("tap", "rail"):
        for name in ("bandwidth_low_mhz", "bandwidth_high_mhz", "peaking_db"):
            assert names.count(f"{group}_{name}") == 1
    assert sum(line.startswith("lock point ") for line in done.stdout.splitlines()) == 12


def test_a_record_without_a_tuning_curve_fails(tmp_path):
    record = straight_record(tuning=False)
    with pytest.raises(ValueError, match="tuning"):
        model.evaluate(record)
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(record))
    done = subprocess.run([sys.executable, "-m", "model", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "tap_bandwidth_low_mhz" not in done.stdout


def test_a_point_without_a_loop_says_so_in_its_line():
    figures = {"vhold_v_vhi_16": 0.4725, "vhold_v_vlo_16": 0.2275, "lock_phase_vlo_16": 0.2,
               "kd_v_per_rad_vlo_16": 0.05, "kvco_ghz_per_v_vlo_16": 2.8, "bandwidth_mhz_vlo_16": 14.0,
               "peaking_db_vlo_16": 0.1}
    assert point_lines(figures) == [
        "lock point vlo, N 16: vhold 0.2275 V, lock phase 0.200, kd 0.0500 V/rad, kvco 2.800 GHz/V, "
        "bandwidth 14.00 MHz, peaking 0.10 dB",
        "lock point vhi, N 16: vhold 0.4725 V, no loop figures"]
    assert "rail_bandwidth_low_mhz" not in worst_over_points(figures)
