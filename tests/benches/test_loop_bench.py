import numpy as np
import pytest

from benches import loop_bench

T = loop_bench.TREF
CLOSED = -0.2 * T


def run(lock_error=0.6, step=0.0, slip=0.0, cycles=None):
    """Edges and held-node traces of a synthetic settling run whose loop closes just before the first
    reference edge."""
    cycles = cycles or loop_bench.SETTLE_CYCLES + loop_bench.TAIL_CYCLES + 4
    reference = np.arange(cycles) * T
    error = lock_error + step * np.exp(-np.arange(cycles) / 5.0)
    divided = reference + error * T + slip * T * np.arange(cycles)
    data = {"time": np.linspace(CLOSED, cycles * T, 2001)}
    data["v(xdut.vhold)"] = np.full_like(data["time"], 0.35)
    data["v(xdut.vrc)"] = np.full_like(data["time"], 0.36)
    return data, {"ref": reference, "fdiv": divided}


def test_a_settled_loop_reads_locked_with_its_lock_point():
    data, edges = run(step=-0.25)
    figures, start = loop_bench.settle_figures(data, edges, CLOSED)
    assert figures["settle_locked"] == 1
    assert figures["settle_lock_phase_pct"] == pytest.approx(60, abs=0.1)
    assert figures["settle_initial_error_pct"] == pytest.approx(35, abs=0.1)
    assert 0 < figures["settle_ns"] < 20 * T * 1e9
    assert start["lock_error"] == pytest.approx(0.6 * T, rel=1e-3)
    assert (start["vhold"], start["vrc"]) == (pytest.approx(0.35), pytest.approx(0.36))


def test_settling_reads_the_same_for_a_step_of_either_sign():
    up, _ = loop_bench.settle_figures(*run(step=0.25), CLOSED)
    down, _ = loop_bench.settle_figures(*run(step=-0.25), CLOSED)
    assert up["settle_ns"] == pytest.approx(down["settle_ns"])
    assert up["settle_initial_error_pct"] == pytest.approx(85, abs=0.1)


def test_a_slipping_loop_is_not_locked():
    assert loop_bench.settle_figures(*run(slip=0.004), CLOSED)[0]["settle_locked"] == 0


def test_a_short_run_fails():
    with pytest.raises(loop_bench.BenchError):
        loop_bench.settle_figures(*run(cycles=30), CLOSED)


# transistor check runs

def check_run(lock_error=0.6, error0=0.6, decay=4.0, vhold=(0.35, 0.36), ratio=16, drop=None, extra=None,
              status=0x71):
    """A ten-cycle run: reference, divided and ring edges, the held node and the STATUS byte."""
    cycles = loop_bench.CHECK_CYCLES + 3
    reference = np.arange(cycles) * T
    error = lock_error + (error0 - lock_error) * np.exp(-np.arange(cycles) / decay)
    divided = reference + error * T
    ring = np.concatenate([divided[k] + (np.arange(ratio) - ratio + 1) * (divided[k + 1] - divided[k]) / ratio
                           for k in range(cycles - 1)])
    if drop is not None:
        ring = np.delete(ring, drop)
    if extra is not None:
        divided = np.sort(np.append(divided, divided[extra] + 0.3 * T))
    data = {"time": np.linspace(CLOSED, cycles * T, 4001)}
    data["v(xdut.vhold)"] = np.interp(data["time"], [CLOSED, cycles * T], vhold)
    for bit in range(loop_bench.STATUS_BITS):
        vector = np.zeros(data["time"].size)
        vector[-1] = 0.7 * ((status >> bit) & 1)
        data[f"v(logic_status{bit})"] = vector
    return data, {"ref": reference, "fdiv": divided, "clk_p": ring}


def test_a_run_in_lock_counts_one_divided_edge_a_cycle_and_sixteen_ring_edges():
    data, edges = check_run()
    figures, errors, reference = loop_bench.check_figures("hold", 0.7, data, edges, CLOSED, 0.6 * T)
    assert figures["hold_count_ok"] == 1
    assert (figures["hold_ring_edges_min"], figures["hold_ring_edges_max"]) == (16, 16)
    assert figures["hold_logic_lock"] == 1 and figures["hold_logic_lost"] == 0
    assert errors.size == loop_bench.CHECK_CYCLES and reference.size == loop_bench.CHECK_CYCLES + 1
    assert figures["hold_vhold_move_mv"] == pytest.approx(10 * (loop_bench.CHECK_CYCLES - 0.5 + 0.2) / 13.2, rel=1e-3)


def test_a_dropped_ring_edge_or_a_second_divided_edge_spoils_the_count():
    data, edges = check_run(drop=40)
    figures, _, _ = loop_bench.check_figures("hold", 0.7, data, edges, CLOSED, 0.6 * T)
    assert figures["hold_count_ok"] == 0 and figures["hold_ring_edges_min"] == 15
    data, edges = check_run(ratio=17)
    assert loop_bench.check_figures("hold", 0.7, data, edges, CLOSED, 0.6 * T)[0]["hold_ring_edges_max"] == 17
    data, edges = check_run(extra=4)
    assert loop_bench.check_figures("hold", 0.7, data, edges, CLOSED, 0.6 * T)[0]["hold_count_ok"] == 0


def test_the_step_run_errors_are_read_against_the_lock_phase():
    data, edges = check_run(error0=0.35)
    figures, errors, _ = loop_bench.check_figures("step", 0.7, data, edges, CLOSED, 0.6 * T)
    assert figures["step_initial_error_pct"] == pytest.approx(-25, abs=0.01)
    assert -25 < figures["step_final_error_pct"] < -0.5


def test_a_correction_of_the_right_sign():
    lock = 0.6 * T
    leading = np.array([0.35, 0.45, 0.5]) * T
    lagging = np.array([0.85, 0.75, 0.7]) * T
    assert loop_bench.correction_right(leading, lock, -5.0)
    assert loop_bench.correction_right(lagging, lock, 5.0)
    assert not loop_bench.correction_right(leading, lock, 5.0)
    assert not loop_bench.correction_right(lagging, lock, -5.0)
    assert not loop_bench.correction_right(np.array([0.35, 0.5, 0.7]) * T, lock, -5.0)
    assert not loop_bench.correction_right(np.array([0.45, 0.4, 0.35]) * T, lock, -5.0)


def test_an_overshoot_inside_the_lock_band_is_a_right_correction():
    # 0.1% past the lock phase after a quarter-period step, from either side
    lock = 0.6 * T
    assert loop_bench.correction_right(np.array([0.35, 0.55, 0.601]) * T, lock, -5.0)
    assert loop_bench.correction_right(np.array([0.85, 0.65, 0.599]) * T, lock, 5.0)
    # past the lock band of 2% on either side
    assert not loop_bench.correction_right(np.array([0.35, 0.55, 0.63]) * T, lock, -5.0)
    assert not loop_bench.correction_right(np.array([0.85, 0.65, 0.57]) * T, lock, 5.0)
    # inside the band but driven the wrong way
    assert not loop_bench.correction_right(np.array([0.35, 0.55, 0.601]) * T, lock, 5.0)


def test_locked_needs_every_run_and_the_logic_to_agree():
    good = {"settle_locked": 1, "settle_logic_lock": 1, "hold_locked": 1, "hold_logic_lock": 1,
            "step_count_ok": 1, "step_correction_ok": 1, "step_logic_lock": 1, "settle_logic_lost": 0,
            "hold_logic_lost": 0, "step_logic_lost": 0}
    assert loop_bench.verdict(good) == (1, [])
    for part in ("settle_logic_lock", "hold_locked", "step_correction_ok", "step_logic_lock"):
        assert loop_bench.verdict({**good, part: 0}) == (0, [part])
    assert loop_bench.verdict({**good, "hold_logic_lost": 1}) == (0, ["hold_logic_lost"])
    missing = dict(good)
    del missing["step_count_ok"]
    assert loop_bench.verdict(missing)[0] == 0


# behavioural ring and divider

def tuning_slots(noise=0.0, falling=False):
    """21 slots over three trims: vp tracks vn on a line, off it by a few mV that differ with the trim."""
    vn = np.linspace(0.42, 0.53, 21)
    departure = 0.004 * np.where(np.arange(vn.size) % 3 == 0, 1.0, -0.5)
    departure -= np.polyval(np.polyfit(vn, departure, 1), vn)
    vp = 0.71 - vn + departure
    x = vn - 0.47
    ghz = 5.0 + 14.0 * x - 40.0 * x ** 2 + 200 * x ** 3 - 3.0 * departure
    if falling:
        ghz = ghz[::-1]
    ghz = ghz * (1 + noise * np.where(np.arange(vn.size) % 2, 1, -1))
    return {"starving": {"vn_v": list(vn[::-1]), "vp_v": list(vp[::-1]), "hz": list(ghz[::-1] * 1e9)}}


def test_the_ring_fit_recovers_a_known_surface():
    parameters, miss = loop_bench.oscillator_fit(tuning_slots())
    assert miss < 1e-9
    x = 0.47 - parameters["vn_centre"]
    cubic = parameters["c0"] + x * (parameters["c1"] + x * (parameters["c2"] + x * parameters["c3"]))
    assert cubic == pytest.approx(5.0, rel=1e-9)
    assert parameters["d1"] == pytest.approx(-3.0, rel=1e-6)
    assert (parameters["track0"], parameters["track1"]) == (pytest.approx(0.71), pytest.approx(-1.0))
    assert parameters["vn_low"] == pytest.approx(0.42) and parameters["vn_high"] == pytest.approx(0.53)
    assert parameters["slope_low"] == pytest.approx(14.0 - 80 * -0.05 + 600 * 0.0025, rel=1e-6)
    assert parameters["departure_low"] < 0 < parameters["departure_high"]
    assert parameters["ratio"] == 16


def test_a_ring_fit_that_misses_or_has_no_slots_fails():
    with pytest.raises(loop_bench.BenchError):
        loop_bench.oscillator_fit(tuning_slots(noise=0.01))
    with pytest.raises(loop_bench.BenchError):
        loop_bench.oscillator_fit(tuning_slots(falling=True))
    with pytest.raises(loop_bench.BenchError):
        loop_bench.oscillator_fit({})
    short = tuning_slots()
    short["starving"]["hz"] = short["starving"]["hz"][:-1]
    with pytest.raises(loop_bench.BenchError):
        loop_bench.oscillator_fit(short)
    missing = tuning_slots()
    del missing["starving"]["vp_v"]
    with pytest.raises(loop_bench.BenchError):
        loop_bench.oscillator_fit(missing)


TOP = """.subckt sigwren ref fdiv vdd vss
Xpfd ref fdiv up dn early vdd vss pfd
Xring vn vp band0 band1 band2 band3 band4 ring_out ring_tap vdd vss ring
Xbuffer ring_out clk_p clk_n vdd vss buffer
Xprescaler ring_tap mc prescaled vdd vss prescaler
Xswallow prescaled ratio0 ratio1 cal rst mc fdiv vdd vss swallow
Xjohnson fdiv phase0 phase1 phase2 phase3 phase4 vdd vss johnson
.ends sigwren
"""


def test_the_behavioural_top_keeps_the_detector_and_drops_the_ring_and_divider():
    top = loop_bench.behavioural_top(TOP, {"ratio": 16, "c0": 5.0})
    assert "Xpfd ref fdiv" in top
    for name in loop_bench.OSCILLATOR_BLOCKS:
        assert f"X{name} " not in top
    assert top.index("Xoscillator vn vp rst fdiv") < top.index(".ends sigwren")
    assert "ratio=16 c0=5" in top


def test_a_top_without_one_of_the_blocks_fails():
    with pytest.raises(loop_bench.BenchError):
        loop_bench.behavioural_top(TOP.replace("Xjohnson", "* Xjohnson"), {"ratio": 16})


def test_the_reference_is_placed_a_chosen_error_ahead_of_the_third_divider_edge():
    fdiv = 9.1e-9 + np.arange(3) * T
    first_edge, owner = loop_bench.reference_start(fdiv, 0.3 * T)
    assert 0.3e-9 <= first_edge < 0.3e-9 + T
    third = first_edge + owner[2] * T
    assert fdiv[2] - third == pytest.approx(0.3 * T)
    assert list(np.diff(owner)) == [1, 1]


def test_divider_edges_too_early_or_crowded_fail():
    with pytest.raises(loop_bench.BenchError):
        loop_bench.reference_start(0.5e-9 + np.arange(3) * T, 0.3 * T)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.reference_start(9e-9 + np.array([0.0, 0.4, 1.0]) * T, 0.3 * T)


def status_run(status, vdd=0.7, samples=5):
    """STATUS nodes of a run that ends on the given byte, low until its last sample."""
    data = {"time": np.linspace(0, 1e-9, samples)}
    for bit in range(loop_bench.STATUS_BITS):
        vector = np.zeros(samples)
        vector[-1] = vdd * ((status >> bit) & 1)
        data[f"v(logic_status{bit})"] = vector
    return data


def test_the_status_byte_reads_lock_lost_and_state():
    assert loop_bench.logic_status(status_run(0x71), 0.7) == {"logic_lock": 1, "logic_lost": 0, "logic_state": 7}
    assert loop_bench.logic_status(status_run(0x62), 0.7) == {"logic_lock": 0, "logic_lost": 1, "logic_state": 6}


def test_a_missing_or_garbled_status_fails():
    data = status_run(0x71)
    del data["v(logic_status0)"]
    with pytest.raises(loop_bench.BenchError):
        loop_bench.logic_status(data, 0.7)
    data = status_run(0x71)
    data["v(logic_status4)"][-1] = 0.35
    with pytest.raises(loop_bench.BenchError):
        loop_bench.logic_status(data, 0.7)
    data = status_run(0x71)
    data["v(logic_status0)"] = np.array([])
    with pytest.raises(loop_bench.BenchError):
        loop_bench.logic_status(data, 0.7)


def test_the_lock_detector_judges_only_closed_cycles():
    for first_owned in (1, 2, 3):
        close_cycles, lock_edge = loop_bench.logic_timing(first_owned)
        first_judged = loop_bench.WATCH_EDGE + close_cycles
        assert first_judged - 3 >= first_owned
        assert lock_edge == first_judged + 63 - first_owned
    assert loop_bench.logic_timing(1) == (1, 67)
    assert loop_bench.logic_timing(3) == (2, 66)
    assert loop_bench.logic_timing(1)[1] < loop_bench.SETTLE_CYCLES + loop_bench.TAIL_CYCLES
    assert loop_bench.logic_timing(1)[1] - (loop_bench.LOCK_RUN - 1) < loop_bench.CHECK_CYCLES
    with pytest.raises(loop_bench.BenchError):
        loop_bench.logic_timing(0)


def test_logic_that_never_ran_fails():
    with pytest.raises(loop_bench.BenchError):
        loop_bench.logic_status(status_run(0x00), 0.7)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.logic_log_check("Instance: alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 7/0.")
    loop_bench.logic_log_check("Operating point simulation skipped by 'uic',")


def test_the_logic_power_is_read_with_its_run(tmp_path):
    path = tmp_path / "logic_power.json"
    path.write_text('{"logic_power_mw": 0.211, "run": "flow bench at revision x"}')
    assert loop_bench.logic_power(path) == (pytest.approx(0.211), "flow bench at revision x")


@pytest.mark.parametrize("text", [None, "", "{}", '{"logic_power_mw": "none", "run": "x"}',
                                  '{"logic_power_mw": -0.2, "run": "x"}', '{"logic_power_mw": 0.2}'])
def test_a_missing_or_garbled_logic_power_fails(tmp_path, text):
    path = tmp_path / "logic_power.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.logic_power(path)


def test_the_committed_logic_power_reads():
    value, run = loop_bench.logic_power()
    assert 0 < value < 1 and "make logic-power" in run
