import copy
import dataclasses
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import model
from model import linear
from model.detector import sample_instant, vrc_at_sample
from model.loop import RATIO_FIELD, small_signal
from model.network import Network
from model.params import load
from model.plant import Plant, divide_ratio, johnson_step

ROOT = Path(__file__).resolve().parents[2]

VDD = 0.7
FREF = 312.5e6
T = 1 / FREF
VREF = 0.35
KVCO = 2.8e9
SLOPE = 0.34


def straight_record(kvco=KVCO, tuning=True):
    """A ring with straight tuning, f = f0 + kvco s (vhold - vref), and a straight detector."""
    taps = {"vlo": 0.2275, "vmid": 0.35, "vref": VREF, "vhi": 0.4725}
    presets = [taps["vlo"], taps["vref"], taps["vhi"]]
    centres = [3.0e9 * 1.034 ** band for band in range(32)]
    volts = [0.2275 + 0.245 * step / 8 for step in range(9)]
    phases = [0.2, 0.35, 0.5, 0.65, 0.8]
    record = {
        "generator": "tests/test_model.py", "corner": "tt", "vdd_v": VDD, "temp_c": 25,
        "rfactor": 1.0, "cfactor": 1.0, "cwire_f": 1.5e-16, "fref_hz": FREF, "taps_v": taps,
        "bands": {"trim": 16, "vhold_v": presets,
                  "hz": [[centre + kvco * (v - VREF) for v in presets] for centre in centres]},
        "detector": {"phase": phases, "vhold_v": [0.33 + SLOPE * (p - 0.5) for p in phases],
                     "vrc_v": [0.175 + 0.35 * p for p in phases]},
        "sampler": {"delay_ps": 20.0, "pulse_ps": 290.0, "settle_fraction": 0.76, "tau_ps": 203.0},
        "filter": {"r1_ohm": 12e3, "r2_ohm": 12e3, "c1_f": 1e-12, "c2_f": 1e-13, "rmid_ohm": 2e3,
                   "vmid_source_v": 0.35, "cmid_f": 2e-12},
    }
    if tuning:
        record["tuning"] = {"band": 19, "vhold_v": volts, "hz": {
            str(trim): [centres[19] + kvco * trim / 16 * (v - VREF) for v in volts] for trim in (8, 16, 31)}}
    return record


def tap_record(rmid):
    record = straight_record()
    record["filter"]["rmid_ohm"] = rmid
    return record


def fixed_codes(band, trim, ratio=16, **changes):
    field = RATIO_FIELD[ratio]
    outputs = {"band": band, "trim": trim, "ratio0": field & 1, "ratio1": field >> 1, "cal": 0, "div_rst": 0,
               "bias_en": 1, "loop_en": 1, "sel_lo": 0, "sel_mid": 0, "sel_hi": 0}
    outputs.update(changes)
    return outputs


def closed_form_lock(record, band, trim, ratio):
    f0 = record["bands"]["hz"][band][1]
    vlock = VREF + (ratio * FREF - f0) / (KVCO * trim / 16)
    return vlock, 0.5 + (vlock - 0.33) / SLOPE


# record checks

def test_a_whole_record_loads():
    params = load(straight_record())
    assert params.pulse == pytest.approx(290e-12)
    assert params.tuning_hz[31][0] < params.tuning_hz[8][0]


@pytest.mark.parametrize("path", [("sampler", "settle_fraction"), ("bands", "hz"), ("taps_v", "vref"),
                                  ("detector", "phase"), ("filter", "c2_f"), ("fref_hz",)])
def test_a_missing_key_fails(path):
    record = straight_record()
    parent = record
    for key in path[:-1]:
        parent = parent[key]
    del parent[path[-1]]
    with pytest.raises(ValueError, match=path[-1]):
        load(record)


@pytest.mark.parametrize("change", [
    lambda r: r["bands"]["hz"].pop(),
    lambda r: r["bands"]["hz"][5].__setitem__(1, "fast"),
    lambda r: r["bands"]["hz"][5].reverse(),
    lambda r: r["detector"]["vhold_v"].reverse(),
    lambda r: r["sampler"].__setitem__("settle_fraction", 1.4),
    lambda r: r["filter"].__setitem__("r1_ohm", float("nan")),
    lambda r: r["tuning"]["hz"].pop("31"),
    lambda r: r["tuning"]["hz"]["16"].pop(),
])
def test_a_garbled_record_fails(change):
    record = straight_record()
    change(record)
    with pytest.raises(ValueError):
        load(record)


@pytest.mark.parametrize("key", ["rmid_ohm", "vmid_source_v", "cmid_f"])
def test_a_record_without_the_vmid_tap_fails(key):
    record = straight_record()
    del record["filter"][key]
    with pytest.raises(ValueError, match=key):
        load(record)


@pytest.mark.parametrize("key, value", [("rmid_ohm", 0.0), ("cmid_f", -2e-12), ("vmid_source_v", 0.75),
                                        ("vmid_source_v", float("nan")), ("rmid_ohm", "2k")])
def test_a_bad_vmid_tap_fails(key, value):
    record = straight_record()
    record["filter"][key] = value
    with pytest.raises(ValueError, match=key):
        load(record)


def test_evaluate_needs_the_tuning_record():
    with pytest.raises(ValueError, match="tuning"):
        model.evaluate(straight_record(tuning=False))


# oscillator model

def test_the_trim_scales_the_slope_and_leaves_vref_alone():
    oscillator = Plant(load(straight_record())).oscillator
    for trim in (8, 16, 31):
        assert oscillator.gain(19, trim, 0.3) == pytest.approx(KVCO * trim / 16, rel=1e-6)
        assert oscillator.gain(12, trim, 0.3) == pytest.approx(KVCO * trim / 16, rel=2e-3)
    assert oscillator.frequency(12, 31, VREF) == pytest.approx(oscillator.frequency(12, 4, VREF), rel=1e-9)
    assert oscillator.fit_error() < 1e-9


def test_trims_between_the_measured_ones_keep_the_linear_gain_and_vref():
    # each measured trim gets its own curvature, as the V-to-I gives at the ends of its range
    record = straight_record()
    bend = {8: 2e9, 16: 0.0, 31: -8e9}
    tuning = record["tuning"]
    centre = record["bands"]["hz"][19][1]
    tuning["hz"] = {str(trim): [centre + KVCO * trim / 16 * (v - VREF) + bend[trim] * (v - VREF) ** 2
                                for v in tuning["vhold_v"]] for trim in bend}
    oscillator = Plant(load(record)).oscillator
    assert oscillator.fit_error() < 1e-9
    for trim in (10, 20, 27):
        assert oscillator.gain(19, trim, VREF) == pytest.approx(KVCO * trim / 16, rel=1e-6)
        assert oscillator.frequency(19, trim, VREF) == pytest.approx(centre, rel=1e-9)
    assert oscillator.gain(19, 31, 0.45) < oscillator.gain(19, 31, 0.25)
    assert oscillator.gain(19, 8, 0.45) > oscillator.gain(19, 8, 0.25)


def test_the_first_pass_takes_its_shape_from_the_band_table():
    oscillator = Plant(load(straight_record(tuning=False))).oscillator
    assert oscillator.gain(3, 16, 0.4) == pytest.approx(KVCO, rel=1e-6)
    assert oscillator.fit_error() is None


# divider, Johnson counter and detector

def test_the_ratio_pins_set_the_divider():
    codes = {(0, 0, 0): 15, (1, 0, 0): 16, (0, 1, 0): 17, (1, 1, 0): 16, (0, 0, 1): 4, (0, 1, 1): 4}
    for (ratio0, ratio1, cal), ratio in codes.items():
        assert divide_ratio({"ratio0": ratio0, "ratio1": ratio1, "cal": cal}) == ratio


def test_the_johnson_counter_runs_its_cycle_and_every_other_code_rejoins_it():
    cycle = [0b00000, 0b00001, 0b00011, 0b00111, 0b01111, 0b11111, 0b11110, 0b11100, 0b11000, 0b10000]
    assert [johnson_step(code) for code in cycle] == cycle[1:] + cycle[:1]
    for code in range(32):
        for _ in range(10):
            code = johnson_step(code)
        assert code in cycle


def test_a_fast_ring_reads_early_and_a_slow_one_slips_without_it():
    record = straight_record()
    band = 16
    vlock, phase = closed_form_lock(record, band, 16, 16)
    for scale, early in ((1.15, 1), (0.85, 0)):
        plant = Plant(load(record), vhold=vlock, vrc=vlock)
        plant.frequency_scale = scale
        pins = [plant.cycle(fixed_codes(band, 16)) for _ in range(200)]
        counts = [sum(k * T <= edge < (k + 1) * T for edge in plant.edges) for k in range(100, 200)]
        assert max(pin["early"] for pin in pins[100:]) == early
        assert (max(counts) > 1) == (scale > 1) and (min(counts) < 1) == (scale < 1)


def test_presets_hold_vhold_and_reset_or_no_bias_stop_the_divider():
    record = straight_record()
    for select, tap in (("sel_lo", 0.2275), ("sel_mid", VREF), ("sel_hi", 0.4725)):
        plant = Plant(load(record))
        plant.cycle(fixed_codes(16, 16, ratio=16, loop_en=0, **{select: 1}))
        assert plant.vhold == pytest.approx(tap)
        for _ in range(60):
            plant.cycle(fixed_codes(16, 16, ratio=16, loop_en=0, cal=1, **{select: 1}))
        counted = [edge for edge in plant.edges if edge >= T]
        hz = record["bands"]["hz"][16][1] + KVCO * (tap - VREF)
        assert (len(counted) - 1) / (counted[-1] - counted[0]) == pytest.approx(hz / 4, rel=1e-3)
    for held in ({"div_rst": 1}, {"bias_en": 0}):
        plant = Plant(load(record))
        for _ in range(5):
            plant.cycle(fixed_codes(16, 16, **held))
        assert plant.edges == []


def test_the_forced_pins_reach_the_logic():
    plant = Plant(load(straight_record()))
    plant.forced_early, plant.forced_phase = 1, 0b10101
    pins = plant.cycle(fixed_codes(16, 16))
    assert (pins["phase"], pins["early"]) == (0b10101, 1)


@pytest.mark.parametrize("offset, above, below", [(0.1, 1, 0), (-0.1, 0, 1), (0.05, 0, 0), (-0.05, 0, 0)])
def test_the_window_comparators_read_the_held_voltage_at_the_edge(offset, above, below):
    params = load(straight_record())
    plant = Plant(params, vhold=params.vmid + offset * params.vdd)
    plant.forced_early, plant.forced_phase = 0, 0
    pins = plant.cycle(fixed_codes(16, 16))
    assert (pins["above"], pins["below"]) == (above, below)
    assert params.window_high - params.window_low == pytest.approx(0.18 * params.vdd)


# lock point and small-signal loop

@pytest.mark.parametrize("ratio, band, trim", [(16, 16, 16), (15, 14, 24), (17, 18, 9)])
def test_a_straight_ring_locks_at_the_closed_form_phase(ratio, band, trim):
    record = straight_record()
    vlock, phase = closed_form_lock(record, band, trim, ratio)
    assert 0.25 < phase < 0.75
    errors = model.step_response(record, band, trim, vlock + 0.02, vlock, 0.3 * T, 300, ratio=ratio)
    assert errors[0] == pytest.approx(0.3 * T)
    assert errors[-1] / T == pytest.approx(phase, abs=1e-4)


def test_a_late_edge_is_pulled_in_and_an_early_one_pushed_out():
    record = straight_record()
    vlock, phase = closed_form_lock(record, 16, 16, 16)
    for step in (0.1, -0.1):
        errors = model.step_response(record, 16, 16, vlock, vlock, (phase + step) * T, 8)
        assert all(abs(later - phase * T) < abs(earlier - phase * T) for earlier, later in zip(errors[1:], errors[2:]))
        assert all((error - phase * T) * step > 0 for error in errors[:4])


def second_order(gain, pole):
    """-3 dB bandwidth in Hz of K p / (s^2 + p s + K p), the continuous Type-I loop with one pole."""
    wn2 = gain * pole
    zeta2 = pole * pole / (4 * wn2)
    x = 1 - 2 * zeta2
    return math.sqrt(wn2 * (x + math.sqrt(x * x + 1))) / (2 * math.pi)


def test_a_known_second_order_loop_meets_its_closed_form():
    # far above the loop's bandwidth the sampled loop is the continuous one, K p / (s^2 + p s + K p)
    gain = 2 * math.pi * 0.05 * 1e8 / 16
    pole = 4 * 0.4 ** 2 * gain
    loop = linear.Loop(kd=0.05, kvco=1e8, ratio=16, fref=FREF, pole=pole, sample=0.0, lock=0.5 * T)
    bandwidth, peaking = linear.figures(loop)
    assert bandwidth == pytest.approx(second_order(gain, pole), rel=0.01)
    zeta = pole / (2 * math.sqrt(gain * pole))
    assert peaking == pytest.approx(-20 * math.log10(2 * zeta * math.sqrt(1 - zeta * zeta)), abs=0.05)


def test_the_bandwidth_follows_the_loop_gain():
    loops = [linear.Loop(kd=0.054, kvco=kvco, ratio=16, fref=FREF, pole=1.67e8, sample=1.3e-10, lock=0.5 * T,
                         settle=0.76, share=0.1) for kvco in (1.4e9, 2.8e9)]
    (low, _), (high, _) = (linear.figures(loop) for loop in loops)
    assert 1.5 < high / low < 2.5


@pytest.mark.parametrize("rmid", [2e3, 2e4])
def test_the_linear_loop_follows_a_small_step_of_the_edge_model(rmid):
    record = tap_record(rmid)
    params = load(record)
    band, trim, ratio = 16, 20, 16
    vlock, phase = closed_form_lock(record, band, trim, ratio)
    plant = Plant(params, vhold=vlock, vrc=vlock)
    plant.next_edge_at = phase * T
    for _ in range(400):
        plant.cycle(fixed_codes(band, trim))
    first = len(plant.edges)
    step = 0.01 * T
    baseline, kicked = plant, copy.deepcopy(plant)
    kicked.next_edge_at = phase * T + step
    for _ in range(22):
        baseline.cycle(fixed_codes(band, trim))
        kicked.cycle(fixed_codes(band, trim))
    moved = [b - a for a, b in zip(baseline.edges[first:first + 20], kicked.edges[first:first + 20])]
    expected = small_signal(params, plant, ratio, band, trim, vlock, phase).response(step, cycles=20)
    assert max(abs(a - b) for a, b in zip(moved, expected)) < 0.02 * step
    assert min(expected) < 0.1 * step


# vmid tap

class IdealTapPlant(Plant):
    """vrc on C1 alone, R2 returning to a source at vmid_source_v."""

    def advance_filter(self, driven, duration):
        params = self.params
        if driven:
            target = params.alpha * (params.vdd if self.up else 0.0) + (1 - params.alpha) * params.vmid_source
            tau = 1 / params.pole
        else:
            target, tau = params.vmid_source, params.r2 * params.c1
        self.vrc = target + (self.vrc - target) * math.exp(-duration / tau)


def ideal_vrc_at_sample(params, phase):
    period, pole = params.period, params.pole
    width = phase * period
    high = params.alpha * params.vdd + (1 - params.alpha) * params.vmid_source
    low = (1 - params.alpha) * params.vmid_source
    rise, fall = math.exp(-pole * width), math.exp(-pole * (period - width))
    start = (low * (1 - fall) + high * (1 - rise) * fall) / (1 - rise * fall)
    instant = sample_instant(params)
    if instant <= width:
        return high + (start - high) * math.exp(-pole * instant)
    end = high + (start - high) * rise
    return low + (end - low) * math.exp(-pole * (instant - width))


def test_the_filter_steps_exactly_between_events():
    record = straight_record()
    record["filter"].update(r2_ohm=15e3, rmid_ohm=3e3, cmid_f=2.5e-12)
    params = load(record)
    vrc, vmid = 0.5, 0.3
    for driven, vpwm in ((True, VDD), (True, 0.0), (False, 0.0)):
        network = Network(params, driven)

        # slopes from the node currents
        into_vrc = (vmid - vrc) / 15e3 + ((vpwm - vrc) / 12e3 if driven else 0.0)
        into_vmid = (vrc - vmid) / 15e3 + (0.35 - vmid) / 3e3
        moved = np.array(network.advance(vrc, vmid, vpwm, 1e-15)) - [vrc, vmid]
        assert moved / 1e-15 == pytest.approx([into_vrc / 1e-12, into_vmid / 2.5e-12], rel=1e-6)

        # whole steps against the eigenvectors
        values, vectors = np.linalg.eig(np.array(network.rates))
        steady = np.array(network.steady(vpwm))
        for duration in (1e-12, 0.3e-9, 3.2e-9, 40e-9):
            exact = vectors @ np.diag(np.exp(values * duration)) @ np.linalg.inv(vectors)
            expected = steady + exact @ (np.array([vrc, vmid]) - steady)
            assert network.advance(vrc, vmid, vpwm, duration) == pytest.approx(expected, abs=1e-12)
        assert network.advance(vrc, vmid, vpwm, 1e-6) == pytest.approx(steady, abs=1e-12)
    assert Network(params, True).steady(VDD)[0] == pytest.approx(
        (VDD / 12e3 + 0.35 / (15e3 + 3e3)) / (1 / 12e3 + 1 / (15e3 + 3e3)), rel=1e-12)
    assert Network(params, False).steady(VDD) == pytest.approx((0.35, 0.35), rel=1e-12)


def test_a_stiff_tap_gives_the_figures_of_an_ideal_one():
    record = tap_record(1e-3)
    params = load(record)
    for phase in (0.05, 0.3, 0.5, 0.7, 0.95):
        assert vrc_at_sample(params, phase) == pytest.approx(ideal_vrc_at_sample(params, phase), abs=1e-7)

    # the plant, edge by edge
    band, trim = 16, 20
    vlock, phase = closed_form_lock(record, band, trim, 16)
    plants = [kind(params, vhold=vlock + 0.01, vrc=vlock - 0.02) for kind in (Plant, IdealTapPlant)]
    for plant in plants:
        plant.next_edge_at = (phase + 0.05) * T
        for _ in range(200):
            plant.cycle(fixed_codes(band, trim))
    stiff, ideal = plants
    assert len(stiff.edges) == len(ideal.edges) == 200
    assert max(abs(a - b) for a, b in zip(stiff.edges, ideal.edges)) < 1e-15
    assert stiff.vmid == pytest.approx(params.vmid_source, abs=1e-7)

    # the sampled loop
    result = model.calibrate(record, 16)
    loop = small_signal(params, Plant(params), 16, result["band"], result["trim"], result["vlock_v"],
                        result["lock_phase"])
    bandwidth, peaking = linear.figures(loop)
    ideal_bandwidth, ideal_peaking = linear.figures(dataclasses.replace(loop, tap=None))
    assert bandwidth == pytest.approx(ideal_bandwidth, rel=1e-6)
    assert peaking == pytest.approx(ideal_peaking, abs=1e-4)


def test_a_weaker_tap_narrows_the_loop():
    # vmid follows vrc through R2 below the tap's corner, so against the measured dc slope the filter
    # gives less gain near the loop bandwidth, and the bandwidth falls while the peaking rises
    figures = [model.evaluate(tap_record(rmid)) for rmid in (1e-3, 2e3, 2e4, 2e5)]
    bandwidths = [figure["bandwidth_mhz_16"] for figure in figures]
    peakings = [figure["peaking_db_16"] for figure in figures]
    assert all(b < a for a, b in zip(bandwidths, bandwidths[1:]))
    assert all(b > a for a, b in zip(peakings, peakings[1:]))
    assert bandwidths[-1] < 0.7 * bandwidths[0]


def test_a_lock_before_the_sample_instant_is_refused():
    with pytest.raises(ValueError):
        linear.Loop(kd=0.05, kvco=2e9, ratio=16, fref=FREF, pole=1e8, sample=0.2 * T, lock=0.1 * T).matrices()


def test_step_response_refuses_codes_and_errors_out_of_range():
    record = straight_record()
    with pytest.raises(ValueError):
        model.step_response(record, 32, 16, VREF, VREF, 0.5 * T, 10)
    with pytest.raises(ValueError):
        model.step_response(record, 16, 16, VREF, VREF, 1.2 * T, 10)


# calibration with the logic twin

def test_calibration_locks_every_ratio_within_two_microseconds():
    record = straight_record()
    for ratio in (15, 16, 17):
        result = model.calibrate(record, ratio)
        assert result["locked"] == 1 and result["cal_fail"] == 0
        assert result["lock_us"] < 2
        vlock, phase = closed_form_lock(record, result["band"], result["trim"], ratio)
        assert result["vlock_v"] == pytest.approx(vlock, abs=1e-3)
        assert result["lock_phase"] == pytest.approx(phase, abs=2e-3)


def test_a_ring_that_no_band_brings_to_the_target_fails_calibration():
    record = straight_record()
    record["bands"]["hz"] = [[hz * 0.5 for hz in row] for row in record["bands"]["hz"]]
    result = model.calibrate(record, 16)
    assert result["cal_fail"] == 1 and result["locked"] == 0


def test_the_command_prints_each_judged_figure_once_a_ratio(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(straight_record()))
    done = subprocess.run([sys.executable, "-m", "model", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    for name in ("bandwidth_mhz", "peaking_db", "lock_us"):
        assert names.count(name) == 3
    assert "kvco_ghz_per_v_16" in names and "band_17" in names


def test_the_command_fails_on_a_garbled_record(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text('{"corner": "tt", "vdd_v": ')
    done = subprocess.run([sys.executable, "-m", "model", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0


# a trim clamped at the end of its range

def test_a_clamped_trim_flags_cal_fail_and_still_locks():
    """At ss devices with fast passives the lock-side half window is short, so the trim ends at 31. The band is
    within its fine window, so the loop is still reported locked."""
    from model.loop import calibrate

    record = json.loads((ROOT / "tests/cases/blocks_ss_fast_passives.json").read_text())
    result = calibrate(record, 15)
    assert (result["trim"], result["cal_fail"], result["locked"]) == (31, 1, 1)
    assert result["lock_us"] < 2.0
