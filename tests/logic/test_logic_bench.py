import importlib
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from benches import logic_bench
from model.logic import BAND, CTRL, INSIDE_RUN, JOHNSON, Logic, STATUS, TRIM_REGISTER

ROOT = Path(__file__).resolve().parents[2]


class SteadyRing:
    """Johnson code of a divided clock at a set rate in edges per reference cycle."""

    def __init__(self, rate_of):
        self.rate_of = rate_of
        self.position = 0.25

    def cycle(self, outputs):
        self.position += self.rate_of(outputs)
        return JOHNSON[int(math.floor(self.position)) % 10]


def calibrate(rate_of, cycles=700, writes=()):
    logic, ring = Logic(), SteadyRing(rate_of)
    for address, value in writes:
        logic.write(address, value)
        logic.clock(0, 0)
    outputs = logic.outputs()
    lock_cycle = None
    for cycle in range(cycles):
        outputs = logic.clock(ring.cycle(outputs), 0)
        if outputs["lock"] and lock_cycle is None:
            lock_cycle = cycle + 1 + len(writes)
    return outputs, lock_cycle


def band_rate(offset, spread=27 / 96 / 16, table=None):
    """At N = 4 the divided clock makes four edges a cycle at the 16 fref target. Band b runs at offset + b/20
    of the target, or at table(b) when a table is given."""
    def rate(outputs):
        if outputs["loop_en"]:
            return 1.0
        if not outputs["cal"] or outputs["div_rst"]:
            return 0.0
        side = outputs["sel_hi"] - outputs["sel_lo"]
        band = table(outputs["band"]) if table else offset + 0.05 * outputs["band"]
        return 4 * band + side * spread * outputs["trim"]
    return rate


# twin, known answers

@pytest.mark.parametrize("offset, nearer", [(0.21, 16), (0.19, 16), (0.16, 17)])
def test_search_keeps_nearer_band(offset, nearer):
    outputs, lock_cycle = calibrate(band_rate(offset))
    assert outputs["band"] == nearer
    assert abs(outputs["trim"] - 16) <= 1
    assert outputs["cal_fail"] == 0
    assert lock_cycle == 559


@pytest.mark.parametrize("error, cal_fail", [(-0.063, 0), (-0.068, 1), (0.063, 0), (0.068, 1)])
def test_fine_window_on_long_count(error, cal_fail):
    """Band 16 at 6.3 % and 6.8 % off the target, either side of 0.92 of the 7.03 % half window."""
    rate = band_rate(None, table=lambda band: (1 + error) * 1.2 ** min(max(band - 16, -2), 2))
    outputs, lock_cycle = calibrate(rate)
    assert outputs["band"] == 16
    assert outputs["cal_fail"] == cal_fail
    assert outputs["loop_en"] == 1
    assert (lock_cycle is None) == bool(cal_fail)


def test_trim_override_still_judges_band():
    def rate(outputs):
        if outputs["loop_en"]:
            return 1.0
        return 0.0 if outputs["div_rst"] else 4 * 0.925 * 1.2 ** (outputs["band"] - 16)

    logic, ring = Logic(), SteadyRing(rate)
    logic.write(TRIM_REGISTER, 12)
    logic.clock(0, 0)
    logic.write(CTRL, 1 | 1 << 3)
    logic.clock(0, 0)
    outputs, sides = logic.outputs(), set()
    for _ in range(700):
        outputs = logic.clock(ring.cycle(outputs), 0)
        sides.add((outputs["sel_lo"], outputs["sel_hi"]))
    assert outputs["band"] == 16 and outputs["trim"] == 12
    assert sides == {(0, 0)}
    assert outputs["cal_fail"] == 1 and outputs["lock"] == 0


def test_override_values_read_once_at_the_end_of_preset():
    logic, ring = Logic(), SteadyRing(band_rate(0.21))
    logic.write(TRIM_REGISTER, 12)
    logic.clock(0, 0)
    logic.write(CTRL, 1 | 1 << 3)
    outputs = logic.clock(0, 0)
    for cycle in range(700):
        if cycle == 100:
            logic.write(TRIM_REGISTER, 20)
        outputs = logic.clock(ring.cycle(outputs), 0)
    assert outputs["trim"] == 12 and outputs["lock"] == 1
    assert logic.read(TRIM_REGISTER) & 31 == 20


def test_search_flags_unreachable_target():
    def slow(outputs):
        if outputs["loop_en"]:
            return 1.0
        return 0.0 if outputs["div_rst"] else 4 * (0.3 + 0.01 * outputs["band"])

    outputs, _ = calibrate(slow)
    assert outputs["band"] == 31
    assert outputs["cal_fail"] == 1
    assert outputs["loop_en"] == 1


@pytest.mark.parametrize("offset, upper", [(0.21, False), (0.19, True)])
@pytest.mark.parametrize("start, ratio_to_target", [(16, 0.9), (16, 1.25), (8, 0.88)])
def test_trim_scales_to_target(offset, upper, start, ratio_to_target):
    d_target = 27.0
    spread = ratio_to_target * d_target / 96 / start

    rate = band_rate(offset, spread)
    writes = [(TRIM_REGISTER, start), (CTRL, 1 | 1 << 3)] if start != 16 else []
    logic, ring = Logic(), SteadyRing(rate)
    for address, value in writes:
        logic.write(address, value)
        logic.clock(0, 0)
    outputs = logic.outputs()
    for _ in range(600):
        outputs = logic.clock(ring.cycle(outputs), 0)
    if writes:
        assert outputs["trim"] == start
        logic.write(CTRL, 1 | 1 << 4)
        for _ in range(600):
            outputs = logic.clock(ring.cycle(outputs), 0)
    law = (1.375 if ratio_to_target > 1 else 1.5) if upper else 0.75
    expected = start + law * (start / ratio_to_target - start)
    assert abs(outputs["trim"] - expected) <= 1, (outputs["trim"], expected)
    assert outputs["lock"] == 1


def test_early_loses_lock_and_status_clears():
    logic, ring = Logic(), SteadyRing(band_rate(0.21))
    outputs = logic.outputs()
    for _ in range(600):
        outputs = logic.clock(ring.cycle(outputs), 0)
    assert outputs["lock"] == 1
    outputs = logic.clock(ring.cycle(outputs), 1)
    assert outputs["lock"] == 0 and outputs["lost"] == 1
    assert logic.read(STATUS) & 0b11 == 0b10
    logic.write(STATUS, 0b10)
    outputs = logic.clock(ring.cycle(outputs), 0)
    assert outputs["lost"] == 0


@pytest.mark.parametrize("spacing, lost", [(63, 1), (64, 0), (20, 1), (100, 0)])
def test_two_bad_cycles_within_64(spacing, lost):
    logic, ring = Logic(), SteadyRing(band_rate(0.21))
    outputs = logic.outputs()
    for _ in range(600):
        outputs = logic.clock(ring.cycle(outputs), 0)
    assert outputs["lock"] == 1
    held = {0, spacing}
    for cycle in range(spacing + 10):
        if cycle in held:
            ring.position -= 1
        outputs = logic.clock(ring.cycle(outputs), 0)
    assert outputs["lost"] == lost
    assert outputs["lock"] == 1 - lost


# twin, drift tracking

def locked_logic(writes=()):
    logic, ring = Logic(), SteadyRing(band_rate(0.21))
    outputs = logic.outputs()
    for _ in range(600):
        outputs = logic.clock(ring.cycle(outputs), 0)
    assert outputs["lock"] == 1 and outputs["band"] == 16
    for address, value in writes:
        logic.write(address, value)
        outputs = logic.clock(ring.cycle(outputs), 0)
    return logic, ring, outputs


def outside(logic, ring, cycles, above=0, below=0, then_inside=4):
    """Window pins held for cycles, then inside; band and outputs after every cycle."""
    history = []
    outputs = logic.outputs()
    for cycle in range(cycles + then_inside):
        high = cycle < cycles
        outputs = logic.clock(ring.cycle(outputs), 0, above and high, below and high)
        history.append(outputs)
    return history


STEP_ENABLE = 1 << 5


@pytest.mark.parametrize("above, below, step", [(1, 0, 1), (0, 1, -1)])
def test_step_after_32_cycles_outside(above, below, step):
    logic, ring, _ = locked_logic([(CTRL, 1 | STEP_ENABLE)])
    short = outside(logic, ring, 31, above, below, then_inside=40)
    assert {outputs["band"] for outputs in short} == {16}
    assert not any(outputs["step_pending"] for outputs in short)

    history = outside(logic, ring, 32, above, below)
    bands = [outputs["band"] for outputs in history]
    assert bands.index(16 + step) == 33
    assert bands[-1] == 16 + step
    assert history[-1]["steps"] == 1 and history[-1]["lock"] == 1
    assert logic.read(STATUS) >> 8 == 1


def test_count_restarts_after_step():
    logic, ring, _ = locked_logic([(CTRL, 1 | STEP_ENABLE)])
    history = outside(logic, ring, 2 + 32 + 32, above=1)
    bands = [outputs["band"] for outputs in history]
    assert bands.index(17) == 33
    assert bands.index(18) == 65


def test_pending_without_enable():
    logic, ring, _ = locked_logic()
    history = outside(logic, ring, 50, below=1)
    pending = [outputs["step_pending"] for outputs in history]
    assert pending.index(1) == 33
    assert all(pending[33:52]) and not any(pending[52:])
    assert {outputs["band"] for outputs in history} == {16}
    assert logic.read(CTRL) & STEP_ENABLE == 0

    # the enable is written at one edge and the pending step taken at the next
    outside(logic, ring, 40, below=1, then_inside=0)
    assert logic.read(STATUS) & 1 << 3
    logic.write(CTRL, 1 | STEP_ENABLE)
    history = outside(logic, ring, 2, below=1, then_inside=0)
    assert history[0]["band"] == 16 and history[0]["step_pending"] == 1
    assert history[1]["band"] == 15 and history[1]["steps"] == 1
    assert history[1]["step_pending"] == 0
    assert logic.read(CTRL) & STEP_ENABLE


@pytest.mark.parametrize("offset, band, above, below", [(-0.56, 31, 1, 0), (1.005, 0, 0, 1)])
def test_no_step_past_end_band(offset, band, above, below):
    logic, ring = Logic(), SteadyRing(band_rate(offset))
    outputs = logic.outputs()
    for _ in range(600):
        outputs = logic.clock(ring.cycle(outputs), 0)
    assert outputs["band"] == band and outputs["lock"] == 1
    logic.write(CTRL, 1 | STEP_ENABLE)
    logic.clock(ring.cycle(outputs), 0)
    history = outside(logic, ring, 60, above, below)
    assert {outputs["band"] for outputs in history} == {band}
    assert history[59]["step_pending"] == 1 and history[59]["steps"] == 0


def test_override_band_is_not_stepped():
    logic, ring, _ = locked_logic([(BAND, 20), (CTRL, 1 | 1 << 2 | STEP_ENABLE)])

    # the enable written while locked waits for the next calibration
    history = outside(logic, ring, 34, above=1)
    assert history[-1]["band"] == 17 and history[-1]["steps"] == 1

    logic.write(CTRL, 1 | 1 << 2 | 1 << 4 | STEP_ENABLE)
    outputs = logic.clock(0, 0)
    for _ in range(500):
        outputs = logic.clock(ring.cycle(outputs), 0)
    assert outputs["band"] == 20 and outputs["lock"] == 1
    logic.write(CTRL, 1 | 1 << 2 | STEP_ENABLE)
    logic.clock(ring.cycle(outputs), 0)
    history = outside(logic, ring, 60, above=1)
    assert {outputs["band"] for outputs in history} == {20}
    assert not any(outputs["steps"] for outputs in history)
    assert history[59]["step_pending"] == 1 and history[-1]["step_pending"] == 0


def test_step_count_saturates_and_clears():
    logic, ring, _ = locked_logic([(CTRL, 1 | STEP_ENABLE)])
    logic.registers.steps = 254
    outside(logic, ring, 32, above=1, then_inside=INSIDE_RUN + 4)
    assert logic.outputs()["steps"] == 255
    outside(logic, ring, 32, below=1)
    assert logic.outputs()["steps"] == 255 and logic.outputs()["band"] == 16
    assert logic.read(STATUS) >> 8 == 255
    logic.write(CTRL, 1 | 1 << 4)
    logic.clock(0, 0)
    assert logic.outputs()["steps"] == 0


def test_reversal_waits_for_inside_run():
    logic, ring, _ = locked_logic([(CTRL, 1 | STEP_ENABLE)])
    history = outside(logic, ring, 34, above=1, then_inside=INSIDE_RUN - 1)
    assert history[-1]["band"] == 17

    # below too soon after the step up, so the step down is held as pending
    history = outside(logic, ring, 80, below=1, then_inside=0)
    assert {outputs["band"] for outputs in history} == {17}
    assert all(outputs["step_pending"] for outputs in history[33:])

    # a full inside run frees the reversal
    outside(logic, ring, 0, then_inside=INSIDE_RUN)
    history = outside(logic, ring, 34, below=1, then_inside=0)
    assert history[-1]["band"] == 16 and history[-1]["steps"] == 2


def test_same_direction_needs_no_inside_run():
    logic, ring, _ = locked_logic([(CTRL, 1 | STEP_ENABLE)])
    history = outside(logic, ring, 2 + 32 + 32, below=1, then_inside=0)
    assert [outputs["band"] for outputs in history][-1] == 14
    assert not any(outputs["step_pending"] for outputs in history)


def test_no_tracking_outside_lock():
    logic = Logic()
    logic.write(CTRL, 1 | STEP_ENABLE)
    history = [logic.clock(0, 0, 1, 0) for _ in range(300)]
    assert not any(outputs["lock"] or outputs["step_pending"] or outputs["steps"] for outputs in history)


def test_status_fields():
    logic = Logic()
    registers = logic.registers
    registers.lock, registers.lost, registers.cal_fail, registers.step_pending = 1, 0, 1, 1
    registers.state, registers.steps = 7, 0xA5
    assert logic.read(STATUS) == 0xA57D
    registers.step_enable, registers.ratio = 1, 2
    assert logic.read(CTRL) == 0x22


# case measurements

def bench_cases():
    sys.path.insert(0, str(ROOT / "tests" / "logic"))
    try:
        return importlib.import_module("cases")
    finally:
        sys.path.remove(str(ROOT / "tests" / "logic"))


class LinearRing:
    """f = 5 GHz + slope (vhold - 0.35 V), with the upper half steeper than the lower one."""

    def __init__(self, lower, upper):
        self.lower, self.upper = lower, upper

    def frequency(self, band, trim, vhold):
        slope = self.upper if vhold > 0.35 else self.lower
        return 5e9 + slope * (vhold - 0.35)


def test_trim_error_known_answer():
    cases = bench_cases()
    params = SimpleNamespace(vlo=0.25, vref=0.35, vhi=0.45, fref=312.5e6)
    aim = 27 * 16 * params.fref / 384
    ring = LinearRing(lower=1.1 * aim / 0.1, upper=0.5 * aim / 0.1)
    assert cases.trim_error(ring, params, 16, 0, 16, False, 1.0) == pytest.approx(0.1)
    assert cases.trim_error(ring, params, 16, 0, 16, True, 1.0) == pytest.approx(-0.5)
    assert cases.trim_error(ring, params, 16, 0, 16, True, 1.02) == pytest.approx(0.51 - 1)
    assert cases.trim_error(ring, params, 17, 0, 16, False, 1.0) == pytest.approx(1.1 * 16 / 17 - 1)


def test_limit_rows():
    cases = bench_cases()
    rows = [{"name": "peaking", "max": 2}, {"name": "bandwidth_low", "min": 8}]
    assert cases.limit(rows, "peaking", "max") == 2
    assert cases.limit(rows, "bandwidth_low", "min") == 8
    for name, bound in (("peaking", "min"), ("bandwidth_high", "max")):
        with pytest.raises(AssertionError):
            cases.limit(rows, name, bound)


# bench readers

RESULTS = """<testsuites><testsuite name="all">
<testcase name="lock_16_tt" classname="cases"/>
<testcase name="ratio_write" classname="cases"><failure message="no relock"/></testcase>
</testsuite></testsuites>"""


def test_results_and_failures(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    outcomes = logic_bench.read_results(path)
    assert outcomes == {"lock_16_tt": True, "ratio_write": False}
    not_run = len(logic_bench.CASES) - 2
    assert logic_bench.count_failures(outcomes, {}) == not_run + 1
    assert logic_bench.count_failures(outcomes, {"ratio_write": "reason"}) == not_run


def test_garbled_results_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text("<testsuites><testcase name=")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_results(path)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_results(tmp_path / "absent.xml")


def test_reset_line():
    assert logic_bench.read_reset_unknowns("vvp\nreset_unknowns = 3\n") == 3
    for text in ("", "reset_unknowns = x\n", "reset_unknowns = 1\nreset_unknowns = 0\n"):
        with pytest.raises(logic_bench.BenchError):
            logic_bench.read_reset_unknowns(text)


def test_misses(tmp_path):
    path = tmp_path / "misses.toml"
    path.write_text('[[miss]]\ncase = "ratio_write"\nreason = "relock is late"\n')
    assert logic_bench.read_misses(path) == {"ratio_write": "relock is late"}
    path.write_text('[[miss]]\ncase = "no_such_case"\nreason = "x"\n')
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_misses(path)
    path.write_text('[[miss]]\ncase = "ratio_write"\n')
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_misses(path)


def test_missing_record_fails(tmp_path):
    for corner in ("tt", "ss"):
        (tmp_path / f"blocks_{corner}.json").write_text("{}")
    with pytest.raises(logic_bench.BenchError, match="blocks_ff.json"):
        logic_bench.require_records(tmp_path)
    (tmp_path / "blocks_ff.json").write_text("{}")
    logic_bench.require_records(tmp_path)
