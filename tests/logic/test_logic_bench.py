import importlib.util
import math
from pathlib import Path

import pytest

from model.logic import CTRL, JOHNSON, Logic, STATUS, TRIM_REGISTER

ROOT = Path(__file__).resolve().parents[2]
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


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


def band_rate(offset, spread=27 / 96 / 16):
    """At N = 4 the divided clock makes four edges a cycle at the 16 fref target."""
    def rate(outputs):
        if outputs["loop_en"]:
            return 1.0
        if not outputs["cal"] or outputs["div_rst"]:
            return 0.0
        side = outputs["sel_hi"] - outputs["sel_lo"]
        return 4 * (offset + 0.05 * outputs["band"]) + side * spread * outputs["trim"]
    return rate


# twin, known answers

@pytest.mark.parametrize("offset, nearer", [(0.21, 16), (0.19, 16), (0.16, 17)])
def test_search_keeps_nearer_band(offset, nearer):
    outputs, lock_cycle = calibrate(band_rate(offset))
    assert outputs["band"] == nearer
    assert abs(outputs["trim"] - 16) <= 1
    assert outputs["cal_fail"] == 0
    assert lock_cycle == 509


def test_search_flags_unreachable_target():
    def slow(outputs):
        if outputs["loop_en"]:
            return 1.0
        return 0.0 if outputs["div_rst"] else 4 * (0.3 + 0.01 * outputs["band"])

    outputs, _ = calibrate(slow)
    assert outputs["band"] == 31
    assert outputs["cal_fail"] == 1
    assert outputs["loop_en"] == 1


@pytest.mark.parametrize("start, ratio_to_target", [(16, 0.9), (16, 1.25), (8, 0.88)])
def test_trim_scales_to_target(start, ratio_to_target):
    d_target = 27.0
    spread = ratio_to_target * d_target / 96 / start

    rate = band_rate(0.21, spread)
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
    expected = start / ratio_to_target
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


# bench readers

RESULTS = """<testsuites><testsuite name="all">
<testcase name="lock_16_tt" classname="cases"/>
<testcase name="ratio_write" classname="cases"><failure message="no relock"/></testcase>
</testsuite></testsuites>"""


def test_results_and_failures(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    outcomes = bench.read_results(path)
    assert outcomes == {"lock_16_tt": True, "ratio_write": False}
    not_run = len(bench.CASES) - 2
    assert bench.count_failures(outcomes, {}) == not_run + 1
    assert bench.count_failures(outcomes, {"ratio_write": "reason"}) == not_run


def test_garbled_results_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text("<testsuites><testcase name=")
    with pytest.raises(bench.BenchError):
        bench.read_results(path)
    with pytest.raises(bench.BenchError):
        bench.read_results(tmp_path / "absent.xml")


def test_reset_line():
    assert bench.read_reset_unknowns("vvp\nreset_unknowns = 3\n") == 3
    for text in ("", "reset_unknowns = x\n", "reset_unknowns = 1\nreset_unknowns = 0\n"):
        with pytest.raises(bench.BenchError):
            bench.read_reset_unknowns(text)


def test_misses(tmp_path):
    path = tmp_path / "misses.toml"
    path.write_text('[[miss]]\ncase = "ratio_write"\nreason = "relock is late"\n')
    assert bench.read_misses(path) == {"ratio_write": "relock is late"}
    path.write_text('[[miss]]\ncase = "no_such_case"\nreason = "x"\n')
    with pytest.raises(bench.BenchError):
        bench.read_misses(path)
    path.write_text('[[miss]]\ncase = "ratio_write"\n')
    with pytest.raises(bench.BenchError):
        bench.read_misses(path)


def test_missing_record_fails(tmp_path):
    for corner in ("tt", "ss"):
        (tmp_path / f"blocks_{corner}.json").write_text("{}")
    with pytest.raises(bench.BenchError, match="blocks_ff.json"):
        bench.require_records(tmp_path)
    (tmp_path / "blocks_ff.json").write_text("{}")
    bench.require_records(tmp_path)
