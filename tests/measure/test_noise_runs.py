import json
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from measure import noise_runs
from measure.runs import RunError
from measure.waves import MeasureError
from model import noise as model_noise
from model.linear import Loop

ROOT = Path(__file__).resolve().parents[2]

PERIOD = 200e-12
CHARGE = 2e-15


# rawfiles and device tables

RAW = """Title: probe
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_n.xa.nn\tvoltage-density
\t2\tonoise_n.xa.nn_1overf\tvoltage-density
\t3\tonoise_r.xa.rload\tvoltage-density
Values:
 0\t1.0e6
\t5e-9
\t3e-9
\t2e-9
 1\t1.0e7
\t4e-9
\t0
\t2e-9
"""

NETLIST = """
.subckt stage in out vdd vss
Nn out in vss vss nmos_rvt nfin=2 l=20n
Np out in vdd vdd pmos_rvt nfin=2 l=20n
Rload out vss {1k*rfactor}
.ends stage
.subckt pair a b vdd vss params: x=1
Xone a b vdd 0 stage
.ends pair
Xa in out vdd 0 stage
Xb in out vdd 0 pair
"""


def test_raw_reads_every_vector(tmp_path):
    path = tmp_path / "probe.raw"
    path.write_text(RAW)
    vectors = noise_runs.read_raw(path)
    assert vectors["frequency"].tolist() == [1e6, 1e7]
    assert vectors["onoise_n.xa.nn"].tolist() == [5e-9, 4e-9]


def test_raw_refuses_missing_or_garbled_files(tmp_path):
    with pytest.raises(MeasureError):
        noise_runs.read_raw(tmp_path / "none.raw")
    path = tmp_path / "short.raw"
    path.write_text(RAW.replace("\t2e-9\n 1", "\tnan\n 1"))
    with pytest.raises(MeasureError):
        noise_runs.read_raw(path)
    path.write_text(RAW[:RAW.index("Values:") + 20])
    with pytest.raises(MeasureError):
        noise_runs.read_raw(path)


def test_device_models_follow_nested_subcircuits():
    models = noise_runs.device_models(NETLIST)
    assert models["xa.nn"] == "nmos_rvt"
    assert models["xa.np"] == "pmos_rvt"
    assert models["xb.xone.np"] == "pmos_rvt"
    assert models["xa.rload"] == "resistor"


def test_contributions_split_thermal_and_flicker_by_side(tmp_path):
    path = tmp_path / "probe.raw"
    path.write_text(RAW)
    vectors = noise_runs.read_raw(path)
    models = {"xa.nn": "nmos_rvt", "xa.rload": "resistor"}
    parts = noise_runs.split_contributions(vectors, models, noise_runs.prefix_group({"xa.": "stage"}))["stage"]
    assert parts["flicker_n"][0] == pytest.approx(9e-18)
    assert parts["flicker_p"][0] == 0
    assert parts["thermal"][0] == pytest.approx(25e-18 - 9e-18 + 4e-18)
    assert parts["thermal"][1] == pytest.approx(16e-18 + 4e-18)
    with pytest.raises(MeasureError):
        noise_runs.split_contributions(vectors, {"xa.nmissing": "nmos_rvt"}, noise_runs.prefix_group({"xa.": "stage"}))


# impulse sensitivity

def edge_trains(kicks, shifts, stop=12e-9):
    rise = np.arange(0.05e-9, stop, PERIOD)
    reference = {"rise": rise, "fall": rise + PERIOD / 2}
    kicked = {}
    for edge, times in reference.items():
        moved = times.copy()
        for at, shift in zip(kicks, shifts):
            moved[times > at + 0.5 * PERIOD] += shift
        kicked[edge] = moved
    return reference, kicked


def test_isf_reads_each_kick_with_its_sign_and_phase():
    kicks = [1.0e-9 + index * 2.05 * PERIOD + 0.013e-12 for index in range(6)]
    shifts = [0.3e-12, -0.5e-12, 0.1e-12, 0.0, -0.2e-12, 0.6e-12]
    reference, kicked = edge_trains(kicks, shifts)
    phase, seconds = noise_runs.impulse_sensitivity(reference, kicked, kicks, CHARGE, PERIOD)
    assert np.allclose(np.array(seconds) * CHARGE, shifts, atol=1e-16)
    expected = [((at - 0.05e-9) / PERIOD) % 1 for at in kicks]
    assert np.allclose(phase, expected, atol=1e-6)


def test_isf_refuses_runs_without_edges_or_with_slips():
    kicks = [1.0e-9 + index * 2.05 * PERIOD for index in range(4)]
    reference, kicked = edge_trains(kicks, [0.1e-12] * 4)
    with pytest.raises(MeasureError):
        noise_runs.impulse_sensitivity(reference, {"rise": [], "fall": []}, kicks, CHARGE, PERIOD)
    reference, kicked = edge_trains(kicks, [0.1e-12, 0.3 * PERIOD, 0.0, 0.0])
    with pytest.raises(MeasureError):
        noise_runs.impulse_sensitivity(reference, kicked, kicks, CHARGE, PERIOD)
    with pytest.raises(MeasureError):
        noise_runs.impulse_sensitivity(reference, kicked, kicks[:1], CHARGE, PERIOD)


def test_frequency_sensitivity_solves_both_nodes():
    kn, kp = 3e9, -2.5e9
    base = (5e9, 0.47, 0.14)
    readings = [base, (5e9 + kn * 4e-3 + kp * 0.2e-3, 0.474, 0.1402), (5e9 + kn * 0.1e-3 + kp * 5e-3, 0.4701, 0.145)]
    assert noise_runs.frequency_sensitivity(readings) == pytest.approx((kn, kp), rel=1e-6)
    swapped = [base, readings[2], readings[1]]
    assert noise_runs.frequency_sensitivity(swapped) == pytest.approx((kn, kp), rel=1e-6)
    with pytest.raises(MeasureError):
        noise_runs.frequency_sensitivity([base, base, base])
    with pytest.raises(MeasureError):
        noise_runs.frequency_sensitivity([base, base])


def test_lock_start_interpolates_the_start_and_the_period():
    points = [(0.36, 0.388, 201e-12), (0.376, 0.404, 199e-12)]
    start, period = noise_runs.lock_start(points, 0.400)
    assert start == pytest.approx(0.372)
    assert period == pytest.approx(199.5e-12)
    assert noise_runs.lock_start(points[::-1], 0.400) == pytest.approx((start, period))
    with pytest.raises(MeasureError):
        noise_runs.lock_start([(0.36, 0.39, 2e-10), (0.376, 0.39, 2e-10)], 0.4)
    with pytest.raises(MeasureError):
        noise_runs.lock_start([(0.36, 0.388, 2e-10), (0.376, float("nan"), 2e-10)], 0.4)
    with pytest.raises(MeasureError):
        noise_runs.lock_start(points[:1], 0.4)
    with pytest.raises(MeasureError):
        noise_runs.lock_start(points, 0.6)


def test_lock_line_extrapolates_beyond_the_probes():
    points = [(0.36, 0.388, 201e-12), (0.376, 0.404, 199e-12)]
    share, start, period = noise_runs.lock_line(points, 0.356)
    assert share == pytest.approx(-2.0)
    assert start == pytest.approx(0.328)
    assert period == pytest.approx(205e-12)
    assert noise_runs.lock_line(points[::-1], 0.356)[1:] == pytest.approx((start, period))
    with pytest.raises(MeasureError):
        noise_runs.lock_line([(0.36, 0.39, 2e-10), (0.376, 0.39, 2e-10)], 0.4)


def modulated_edges(deviation, tone_hz=10e6, origin=2e-9, stop=62e-9, carrier=5e9, drift=2e15):
    """Rising edges of a clock whose frequency is carrier + drift t + Re(deviation exp(j w (t - origin))) after
    origin."""
    time = np.arange(0.0, stop, 0.05e-12)
    omega = 2 * math.pi * tone_hz
    after = np.clip(time - origin, 0.0, None)
    phase = carrier * time + drift * time ** 2 / 2
    phase += (deviation.real * np.sin(omega * after) + deviation.imag * (np.cos(omega * after) - 1)) / omega
    return np.interp(np.arange(1, int(phase[-1])), phase, time)


def test_tone_deviation_reads_size_and_sign_of_the_modulation():
    reference = modulated_edges(0j)
    for deviation in (20e6 * np.exp(0.7j), -8e6 + 3e6j):
        edges = modulated_edges(deviation)
        found = noise_runs.tone_deviation(edges, reference, 10e6, 2e-9, 4e-9, 60e-9)
        assert abs(found - deviation) < 0.005 * abs(deviation)
    started = np.delete(modulated_edges(20e6 + 0j), 5)
    assert abs(noise_runs.tone_deviation(started, reference, 10e6, 2e-9, 4e-9, 60e-9) - 20e6) < 0.1e6
    slow = modulated_edges(15e6j, tone_hz=1e6)
    found = noise_runs.tone_deviation(slow, reference, 1e6, 2e-9, 4e-9, 60e-9)
    assert abs(found - 15e6j) < 0.01 * 15e6


def test_tone_deviation_refuses_short_or_broken_trains():
    reference = modulated_edges(0j)
    edges = modulated_edges(20e6 + 0j)
    with pytest.raises(MeasureError):
        noise_runs.tone_deviation(edges, reference[:2], 10e6, 2e-9, 4e-9, 60e-9)
    with pytest.raises(MeasureError):
        noise_runs.tone_deviation(np.delete(edges, 150), reference, 10e6, 2e-9, 4e-9, 60e-9)
    with pytest.raises(MeasureError):
        noise_runs.tone_deviation(edges, reference[reference > 10e-9], 10e6, 2e-9, 4e-9, 60e-9)
    with pytest.raises(MeasureError):
        noise_runs.tone_deviation(edges, reference, 10e6, 2e-9, 4e-9, 4.5e-9)
    with pytest.raises(MeasureError):
        noise_runs.tone_deviation(edges, reference, 0.0, 2e-9, 4e-9, 60e-9)


def test_cycle_instants_spread_over_the_last_whole_cycle():
    times, phases = noise_runs.cycle_instants([0.0, 1e-9, 2e-9, 3e-9], 2.5e-9, 4)
    assert times == pytest.approx([1e-9, 1.25e-9, 1.5e-9, 1.75e-9])
    assert phases == [0, 0.25, 0.5, 0.75]
    with pytest.raises(MeasureError):
        noise_runs.cycle_instants([0.0], 2e-9, 4)


def test_slowest_slew_picks_the_smaller_slope_in_either_order():
    value = np.array([0.0, 1.0, 0.0])
    assert noise_runs.slowest_slew([0.0, 1.0, 3.0], value, 0.5) == pytest.approx(0.5)
    assert noise_runs.slowest_slew([0.0, 2.0, 3.0], value, 0.5) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        noise_runs.slowest_slew([0.0, 1.0, 3.0], np.zeros(3), 0.5)


# spectra

def test_integral_of_power_laws_is_exact():
    hz = np.geomspace(1e5, 1e9, 9)
    assert model_noise.integrate(hz, 1e-20 / hz ** 2) == pytest.approx(1e-20 * (1e-6 - 1e-8), rel=1e-9)
    assert model_noise.integrate(hz, 1e-14 / hz) == pytest.approx(1e-14 * math.log(100), rel=1e-9)
    assert model_noise.integrate(hz, np.full(9, 2e-30)) == pytest.approx(2e-30 * 99e6, rel=1e-9)


def test_integral_refuses_short_or_bad_spectra():
    hz = np.geomspace(1e5, 1e9, 9)
    with pytest.raises(ValueError):
        model_noise.integrate(hz[:4], np.ones(4))
    with pytest.raises(ValueError):
        model_noise.integrate(hz, -np.ones(9))
    with pytest.raises(ValueError):
        model_noise.integrate(hz[::-1], np.ones(9))
    with pytest.raises(ValueError):
        model_noise.integrate(hz, np.ones(8))


def test_folding_keeps_the_variance_of_a_sampled_noise():
    rate = 312.5e6
    hz = np.geomspace(1e3, 1e11, 400)
    density = 1e-16 / (1 + (hz / 20e6) ** 2)
    at = np.linspace(1.0, rate / 2, 4001)
    sampled = np.trapezoid(model_noise.folded(hz, density, rate, at), at)
    assert sampled == pytest.approx(1e-16 * 20e6 * math.pi / 2, rel=0.02)
    with pytest.raises(ValueError):
        model_noise.folded(hz, density, rate, [rate])


def test_periodic_interpolation_wraps_around_the_cycle():
    assert model_noise.periodic([0.1, 0.9], [1.0, 3.0], [0.0])[0] == pytest.approx(2.0)
    assert model_noise.periodic([0.9, 0.1], [3.0, 1.0], [0.5])[0] == pytest.approx(2.0)
    with pytest.raises(ValueError):
        model_noise.periodic([0.1], [1.0], [0.5])


def ring_entry(h, thermal, low_n, low_p, points=16):
    phase = [index / points for index in range(points)]
    isf = {"phase": [phase], "s_per_c": [list(h(np.array(phase)))]}
    ring = {"phase": phase, "thermal_a2_per_hz": [[thermal] * points], "flicker_n_a2": [[low_n] * points],
            "flicker_p_a2": [[low_p] * points]}
    return isf, ring


def test_ring_white_noise_takes_the_rms_sensitivity_and_flicker_the_mean():
    isf, ring = ring_entry(lambda x: 300 * np.sin(2 * math.pi * x), 1e-22, 1e-16, 0.0)
    white, flicker_n, flicker_p = model_noise.ring_coefficients(isf, ring)
    assert white == pytest.approx(300 ** 2 / 2 * 1e-22, rel=1e-6)
    assert flicker_n == pytest.approx(0.0, abs=1e-20)
    isf, ring = ring_entry(lambda x: -200 + 0 * x, 0.0, 1e-16, 4e-16)
    white, flicker_n, flicker_p = model_noise.ring_coefficients(isf, ring, flicker_scale=2)
    assert (white, flicker_n, flicker_p) == pytest.approx((0.0, 2 * 4e4 * 1e-16, 2 * 4e4 * 4e-16))


def test_ring_noise_refuses_mismatched_entries():
    isf, ring = ring_entry(lambda x: 1 + 0 * x, 1e-22, 0.0, 0.0)
    ring["flicker_p_a2"] = []
    with pytest.raises(ValueError):
        model_noise.ring_coefficients(isf, ring)
    isf, ring = ring_entry(lambda x: 1 + 0 * x, -1e-22, 0.0, 0.0)
    with pytest.raises(ValueError):
        model_noise.ring_coefficients(isf, ring)


def test_sampled_kt_c_keeps_the_held_share_of_the_switch_noise():
    c1, c2 = 1e-12, 1e-13
    full = model_noise.sampled_kt_c(300.0, c1, c2, c1 / (c1 + c2))
    assert full == pytest.approx(1.380649e-23 * 300 / c2 * c1 / (c1 + c2))
    assert model_noise.sampled_kt_c(300.0, c1, c2, 0.99) == pytest.approx(full)
    assert model_noise.sampled_kt_c(300.0, c1, c2, 0.5 * c1 / (c1 + c2)) == pytest.approx(0.75 * full)
    assert model_noise.sampled_kt_c(300.0, 1e-9, c2, 0.5) == pytest.approx(0.75 * 1.380649e-23 * 300 / c2, rel=1e-3)
    with pytest.raises(ValueError):
        model_noise.sampled_kt_c(300.0, c1, c2, 0.0)
    with pytest.raises(ValueError):
        model_noise.sampled_kt_c(300.0, c1, -c2, 0.5)


def test_gain_scale_anchors_the_held_node_gain_to_the_slope():
    entry = {"vco_input": {"hold_hz_per_v": [2.5e9, 2.4e9]}}
    assert model_noise.gain_scale(entry, 3e9) == pytest.approx(1.2)
    assert model_noise.gain_scale(entry, -3e9) == pytest.approx(1.2)
    for broken in ({"vco_input": {}}, {"vco_input": {"hold_hz_per_v": []}}, {"vco_input": {"hold_hz_per_v": [0.0]}},
                   {"vco_input": {"hold_hz_per_v": ["x"]}}):
        with pytest.raises(ValueError):
            model_noise.gain_scale(broken, 3e9)
    with pytest.raises(ValueError):
        model_noise.gain_scale(entry, 0.0)


def test_edge_variance():
    assert model_noise.edge_variance(300.0, 4, 1e-15, 1e10) == pytest.approx(4 * 1.380649e-23 * 300 / 1e-15 / 1e20)
    with pytest.raises(ValueError):
        model_noise.edge_variance(300.0, 0, 1e-15, 1e10)


def test_held_node_transfer_at_low_frequency():
    loop = Loop(kd=0.05, kvco=3e9, ratio=16, fref=312.5e6, pole=1.5e8, sample=0.2e-9, lock=2.1e-9,
                settle=0.8, share=0.1)
    low = loop.hold_transfer(1e3)[0]
    assert low.real == pytest.approx(-loop.period / (2 * math.pi * 0.8 * 0.05), rel=1e-3)
    assert abs(1 - loop.transfer(1e3)[0]) < 1e-3


# the noise view from a record

def record_with_noise(flicker=0.0):
    record = json.loads((ROOT / "tests/cases/blocks_ss.json").read_text())
    isf, ring = ring_entry(lambda x: 300 * np.sin(2 * math.pi * x) - 20, 2e-22, flicker, flicker)
    isf = {"phase": isf["phase"] * 3, "s_per_c": isf["s_per_c"] * 3}
    ring = {key: value * 3 if key != "phase" else value for key, value in ring.items()}
    hz = np.geomspace(1e5, 1e10, 51).tolist()
    flat = {"thermal_hz2_per_hz": [4000.0] * 51, "flicker_n_hz2_per_hz": [flicker * 1e20 / f for f in hz],
            "flicker_p_hz2_per_hz": [0.0] * 51}
    vrc = {"thermal_v2_per_hz": [1.6e-16 / (1 + (f / 20e6) ** 2) for f in hz], "flicker_n_v2_per_hz": [0.0] * 51,
           "flicker_p_v2_per_hz": [0.0] * 51}
    zero = {key: [0.0] * 51 for key in vrc}
    loop, _ = model_noise.lock_loop(record)
    gain = [loop.kvco] * 51
    record["noise"] = {"isf": isf, "ring": ring,
                       "vco_input": {"hz": hz, "hold_hz_per_v": gain, "vtoi": flat, "bias": flat, "vref": flat},
                       "vrc": {"hz": hz, "filter": vrc, "pwm": zero, "vmid": zero},
                       "edges": {"reference_dbc_hz": -150.0, "gates": 12, "node_f": 2e-15, "slew_v_per_s": 2e10,
                                 "buffer_gates": 5, "buffer_slew_v_per_s": 4e10}}
    return record


def test_total_jitter_is_the_root_sum_square_of_the_sources():
    record = record_with_noise()
    loop, _ = model_noise.lock_loop(record)
    result = model_noise.figures(record, loop=loop)
    parts = [result[f"jitter_{name}_ps"] for name in model_noise.SOURCES]
    assert result["jitter_ps"] == pytest.approx(math.sqrt(sum(part ** 2 for part in parts)))
    assert result["jitter_vtoi_ps"] == pytest.approx(result["jitter_bias_ps"])
    assert result["pn_1mhz_dbc_hz"] > result["pn_100mhz_dbc_hz"]
    assert model_noise.figures(record, 2.0, loop)["jitter_ps"] == pytest.approx(result["jitter_ps"])


def test_buffer_edges_reach_the_output_unshaped():
    record = record_with_noise()
    loop, _ = model_noise.lock_loop(record)
    variance = 5 * 1.380649e-23 * (record["temp_c"] + 273.15) / 2e-15 / 4e10 ** 2
    expected = math.sqrt(2 * variance / 5e9 * 99e6)
    assert model_noise.figures(record, loop=loop)["jitter_buffer_ps"] == pytest.approx(1e12 * expected, rel=1e-3)


def test_flicker_scale_moves_only_the_flicker_parts():
    record = record_with_noise(flicker=1e-16)
    loop, _ = model_noise.lock_loop(record)
    once, twice = model_noise.figures(record, 1.0, loop), model_noise.figures(record, 2.0, loop)
    assert twice["jitter_ring_ps"] > once["jitter_ring_ps"]
    assert twice["jitter_vtoi_ps"] > once["jitter_vtoi_ps"]
    assert twice["jitter_sampler_ps"] == pytest.approx(once["jitter_sampler_ps"])


def test_converter_noise_follows_the_anchored_gain():
    record = record_with_noise()
    loop, _ = model_noise.lock_loop(record)
    base = model_noise.figures(record, loop=loop)
    assert base["noise_gain_scale"] == pytest.approx(1.0)
    record["noise"]["vco_input"]["hold_hz_per_v"] = [loop.kvco / 2] * 51
    doubled = model_noise.figures(record, loop=loop)
    assert doubled["noise_gain_scale"] == pytest.approx(2.0)
    assert doubled["jitter_vtoi_ps"] == pytest.approx(2 * base["jitter_vtoi_ps"], rel=1e-6)
    assert doubled["jitter_ring_ps"] == pytest.approx(base["jitter_ring_ps"])
    del record["noise"]["vco_input"]["hold_hz_per_v"]
    with pytest.raises(ValueError):
        model_noise.figures(record, loop=loop)


def test_sampler_share_follows_kt_over_c():
    record = record_with_noise()
    loop, _ = model_noise.lock_loop(record)
    base = model_noise.figures(record, loop=loop)["jitter_sampler_ps"]
    record["filter"]["c2_f"] *= 4
    record["filter"]["c1_f"] *= 4
    assert model_noise.figures(record, loop=loop)["jitter_sampler_ps"] == pytest.approx(base / 2, rel=1e-6)


def test_noise_view_refuses_records_without_noise():
    record = record_with_noise()
    loop, _ = model_noise.lock_loop(record)
    del record["noise"]["vrc"]
    with pytest.raises(ValueError):
        model_noise.figures(record, loop=loop)
    del record["noise"]
    with pytest.raises(ValueError):
        model_noise.figures(record, loop=loop)


# noise runs

def scratch_corner(folder):
    return SimpleNamespace(folder=folder, name="test", header="", netlist="", top="", run_cpu={})


def test_noise_run_reads_a_divider_of_known_noise(tmp_path):
    body = "V1 a 0 DC 0 AC 1\nR1 a b 1k\nR2 b 0 1k\n"
    vectors = noise_runs.run_noise(scratch_corner(tmp_path), "divider", body, [("v(b)", "v1", "divider.raw", (1e3, 1e6, 1))])[0]
    expected = math.sqrt(4 * 1.380649e-23 * 300.15 * 500)
    assert vectors["onoise_spectrum"] == pytest.approx([expected] * 4, rel=0.01)


def test_noise_run_fails_when_ngspice_aborts(tmp_path):
    body = "V1 a 0 DC 1\nR1 a b 1k\nR2 b 0 1k\n"
    with pytest.raises(RunError):
        noise_runs.run_noise(scratch_corner(tmp_path), "silent", body, [("v(b)", "v1", "silent.raw", (1e3, 1e6, 1))])
