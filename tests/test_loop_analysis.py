import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402
from measure import MeasureError  # noqa: E402

T = loop.TREF


def run(lock_error=0.6, step=0.0, slip=0.0, beta=0.0, current=-3e-3, tail_cycles=70):
    """Edges of a synthetic run: the loop closes at 0, settles from lock_error + step, and the tail
    starts at split."""
    cycles = 40 + tail_cycles
    reference = np.arange(cycles) * T
    error = lock_error + step * np.exp(-np.arange(cycles) / 5.0)
    divided = reference + error * T + slip * T * np.arange(cycles)
    clock = np.arange(cycles * 16) * T / 16
    clock = clock + beta / (2 * math.pi * 5e9) * np.sin(2 * math.pi * clock / T)
    split = 40 * T - 0.3 * T
    tail = {"time": np.linspace(0, cycles * T - split, 1001)}
    tail["i(vdd)"] = np.full_like(tail["time"], current)
    return {"ref": reference, "fdiv": divided, "clk_p": clock}, tail, split


def test_a_settled_loop_reads_locked_with_its_spur_and_power():
    edges, tail, split = run(step=-0.25, beta=0.02)
    figures = loop.analyse(0.7, edges, tail, split, -0.2 * T)
    assert figures["locked"] == 1
    assert figures["spur_dbc"] == pytest.approx(20 * math.log10(0.01), abs=0.5)
    assert figures["power_mw"] == pytest.approx(2.1, rel=1e-3)
    assert figures["lock_error_pct"] == pytest.approx(60, abs=0.1)
    assert 0 < figures["settle_ns"] < 20 * T * 1e9


def test_settling_reads_the_same_for_a_step_of_either_sign():
    up = loop.analyse(0.7, *run(step=0.25), -0.2 * T)
    down = loop.analyse(0.7, *run(step=-0.25), -0.2 * T)
    assert up["settle_ns"] == pytest.approx(down["settle_ns"])


def test_a_slipping_loop_is_not_locked():
    edges, tail, split = run(slip=0.002)
    assert loop.analyse(0.7, edges, tail, split, -0.2 * T)["locked"] == 0


def test_a_short_tail_fails():
    edges, tail, split = run(tail_cycles=30)
    with pytest.raises(loop.BenchError):
        loop.analyse(0.7, edges, tail, split, -0.2 * T)


def test_a_tail_with_no_clock_fails():
    edges, tail, split = run()
    edges["clk_p"] = edges["clk_p"][:10]
    with pytest.raises(MeasureError):
        loop.analyse(0.7, edges, tail, split, -0.2 * T)
