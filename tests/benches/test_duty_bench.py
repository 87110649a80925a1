import json
import os
import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
from benches import duty_bench
from measure import waves
from measure.runs import RunError
from measure.waves import MeasureError


def pulses(high_fraction, period=200e-12, stop=3e-9, step=0.5e-12, edge=10e-12, delay=37e-12, vdd=0.7):
    """A pulse train with linear edges centred on the given high fraction at mid-supply."""
    time = np.arange(0, stop, step)
    phase = ((time - delay) % period) / period
    rise = edge / period
    value = np.interp(phase, [0, rise, high_fraction, high_fraction + rise, 1], [0, vdd, vdd, 0, 0])
    return time, value


# duty measurement

@pytest.mark.parametrize("fraction", [0.4, 0.6])
def test_duty_of_a_known_pulse_train(fraction):
    time, value = pulses(fraction)
    assert waves.duty_cycle(time, value, 0.35, 0.5e-9, 6) == pytest.approx(100 * fraction, abs=0.02)


def test_duty_tells_high_from_low():
    time, value = pulses(0.4)
    assert waves.duty_cycle(time, 0.7 - value, 0.35, 0.5e-9, 6) == pytest.approx(60, abs=0.02)


def test_duty_reads_only_the_periods_after_the_start():
    time, early = pulses(0.3)
    _, late = pulses(0.4)
    value = np.where(time < 1.2e-9, early, late)
    assert waves.duty_cycle(time, value, 0.35, 1.2e-9, 6) == pytest.approx(40, abs=0.02)
    assert waves.duty_cycle(time, value, 0.35, 0.0, 6) == pytest.approx(30, abs=0.02)


def test_duty_refuses_short_glitched_or_garbled_input():
    time, value = pulses(0.4)
    with pytest.raises(MeasureError):
        waves.duty_cycle(time, value, 0.35, 2.0e-9, 6)
    with pytest.raises(MeasureError):
        waves.duty_cycle(time, value, 0.35, 0.5e-9, 2.5)
    glitched = value.copy()
    glitched[(time > 0.690e-9) & (time < 0.695e-9)] = 0.0
    with pytest.raises(MeasureError):
        waves.duty_cycle(time, glitched, 0.35, 0.5e-9, 6)
    garbled = value.copy()
    garbled[100] = float("nan")
    with pytest.raises(MeasureError):
        waves.duty_cycle(time, garbled, 0.35, 0.5e-9, 6)
    with pytest.raises(MeasureError):
        waves.duty_cycle(time, np.zeros_like(time), 0.35, 0.5e-9, 6)


def test_cycle_means_of_a_ramp():
    time = np.linspace(0, 1e-9, 1001)
    middles, means = waves.cycle_means(time, 2e6 * time, [0.1e-9, 0.3e-9, 0.7e-9])
    assert middles == pytest.approx([0.2e-9, 0.5e-9])
    assert means == pytest.approx([0.4e-3, 1.0e-3])
    with pytest.raises(MeasureError):
        waves.cycle_means(time, time, [0.1e-9])


# extremes

@pytest.mark.parametrize("order", [1, -1])
def test_extremes_in_either_order(order):
    samples = dict(list({(3, "clk_p"): 49.2, (3, "clk_n"): 50.9, (8, "clk_p"): 50.1, (8, "clk_n"): 48.7}.items())[::order])
    assert waves.extremes(samples) == ((8, "clk_n"), 48.7, (3, "clk_n"), 50.9)


def test_extremes_refuse_empty_or_bad_samples():
    with pytest.raises(MeasureError):
        waves.extremes({})
    with pytest.raises(MeasureError):
        waves.extremes({1: 50.0, 2: float("nan")})
    with pytest.raises(MeasureError):
        waves.extremes({1: 50.0, 2: None})


# mismatch copies

NETLIST = """
.subckt leaf a b vdd vss
Nup b a vdd vdd pmos_rvt nfin=4 l=20n
Ndown b a vss vss nmos_slvt nfin=1
+ l=20n
Cw b vss {cwire}
.ends leaf
* a ring of two copies
.subckt ring a c vdd vss params: size=1
Xone a b vdd vss leaf
Xtwo b c vdd vss leaf $ second stage
.ends ring
"""


def test_every_transistor_gets_its_own_offset_scaled_by_its_fins():
    cells = duty_bench.subcircuits(NETLIST)
    text = duty_bench.mismatched_copy(cells, "ring", "ring_seed1", lambda sigma: sigma)
    offsets = re.findall(r"^(N\w+) .* delvtrand=(\S+)$", text, re.M)
    assert [name for name, _ in offsets] == ["Nup", "Ndown", "Nup", "Ndown"]
    assert [float(value) for _, value in offsets] == pytest.approx([12.5e-3, 25e-3, 12.5e-3, 25e-3])
    assert ".subckt ring_seed1_xone " in text and ".subckt ring_seed1_xtwo " in text
    assert "Xone a b vdd vss ring_seed1_xone" in text and "Xtwo b c vdd vss ring_seed1_xtwo" in text
    assert "params: size=1" in text


def test_seeds_draw_distinct_offsets_and_repeat():
    first, names = duty_bench.seed_netlist(NETLIST.replace("ring", "buffer") + BLOCKS, 4)
    again, _ = duty_bench.seed_netlist(NETLIST.replace("ring", "buffer") + BLOCKS, 4)
    other, _ = duty_bench.seed_netlist(NETLIST.replace("ring", "buffer") + BLOCKS, 5)
    assert first == again and first != other
    assert names == {name: f"{name}_seed4" for name in duty_bench.MISMATCHED}
    values = [float(value) for value in re.findall(r"delvtrand=(\S+)", first)]
    assert len(set(values)) == len(values) == 7


BLOCKS = """
.subckt bias en ibias vdd vss
Nout ibias en vss vss nmos_rvt nfin=8 l=40n
.ends bias
.subckt vtoi vhold vn vdd vss
Nin vn vhold vss vss nmos_slvt nfin=256 l=20n
.ends vtoi
.subckt ring a c vdd vss
Nstage c a vss vss nmos_rvt nfin=2 l=20n
.ends ring
"""


def test_copies_refuse_what_they_cannot_read():
    with pytest.raises(RunError):
        duty_bench.mismatched_copy(duty_bench.subcircuits(NETLIST), "buffer", "copy", lambda sigma: 0.0)
    for broken in (NETLIST.replace(" nfin=4", ""), NETLIST.replace("pmos_rvt", "rvt"),
                   NETLIST.replace("Nup", "Mup")):
        with pytest.raises(RunError):
            duty_bench.mismatched_copy(duty_bench.subcircuits(broken), "ring", "copy", lambda sigma: 0.0)
    with pytest.raises(RunError):
        duty_bench.subcircuits(NETLIST.replace(".ends ring", ""))
    with pytest.raises(RunError):
        duty_bench.subcircuits("+ l=20n\n" + NETLIST)


def test_renamed_points_each_block_at_its_copy():
    body = "Xbias en ibias vdd 0 bias\nXring vn vp out vdd 0 ring\nCload out 0 20f\n"
    text = duty_bench.renamed(body, {"bias": "bias_seed2", "ring": "ring_seed2"})
    assert "Xbias en ibias vdd 0 bias_seed2\nXring vn vp out vdd 0 ring_seed2\nCload out 0 20f" in text
    with pytest.raises(RunError):
        duty_bench.renamed(body, {"bias": "bias_seed2", "buffer": "buffer_seed2"})


# plates and held node

def test_open_plates_follow_the_band_code():
    assert duty_bench.open_plates(0b00101) == ["xring.xstage1.plate0", "xring.xstage1.plate2", "xring.xstage2.plate0",
                                         "xring.xstage2.plate2", "xring.xstage3.plate0", "xring.xstage3.plate2"]
    starts = duty_bench.plate_starts(0.7, 1, 0.5)
    assert starts == pytest.approx({"xring.xstage1.plate0": 0.0, "xring.xstage2.plate0": 0.7,
                                    "xring.xstage3.plate0": 0.0})


def test_secant_finds_the_start_of_zero_drift():
    # mean = start + 0.3, drift = -(mean - 0.37) / 5 ns
    points = [(start, start + 0.3, -(start + 0.3 - 0.37) / 5e-9) for start in (-0.1, 0.2)]
    assert duty_bench.secant(*points) == pytest.approx(0.07)
    assert duty_bench.secant(*points[::-1]) == pytest.approx(0.07)
    with pytest.raises(RunError):
        duty_bench.secant(points[0], points[0])


def test_readings_of_known_outputs():
    corner = SimpleNamespace(vdd=0.7)
    time, clk_p = pulses(0.48, stop=duty_bench.stop_time(5e9))
    _, clk_n = pulses(0.53, stop=duty_bench.stop_time(5e9), delay=137e-12)
    data = {"time": time, "v(clk_p)": clk_p, "v(clk_n)": clk_n, "v(vhold)": np.full_like(time, 0.369),
            "v(plate)": 0.35 + 1e6 * time}
    reading = duty_bench.readings(corner, data, ["plate"])
    assert reading["duty_clk_p"] == pytest.approx(48, abs=0.02)
    assert reading["duty_clk_n"] == pytest.approx(53, abs=0.02)
    assert reading["frequency"] == pytest.approx(5e9, rel=1e-6)
    assert reading["held"] == pytest.approx(0.369)
    assert reading["plates"]["plate"][1] == pytest.approx(1e6, rel=1e-6)


def test_readings_refuse_a_run_too_short_for_the_window():
    time, clk = pulses(0.5, stop=duty_bench.SETTLE + 3 * 200e-12)
    data = {"time": time, "v(clk_p)": clk, "v(clk_n)": clk, "v(vhold)": np.zeros_like(time)}
    with pytest.raises(MeasureError):
        duty_bench.readings(SimpleNamespace(vdd=0.7), data)


# calibration record

def test_calibration_refuses_a_missing_record_or_another_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(duty_bench, "ROOT", tmp_path)
    corner = SimpleNamespace(name="ss", vdd=0.665, temp=125, rfactor=1.2, cfactor=1.1)
    with pytest.raises(RunError):
        duty_bench.calibration(corner)
    record = json.loads((ROOT / "tests/cases/blocks_tt.json").read_text())
    (tmp_path / "tests/cases").mkdir(parents=True)
    (tmp_path / "tests/cases/blocks_ss.json").write_text(json.dumps(record))
    with pytest.raises(RunError):
        duty_bench.calibration(corner)


def test_calibration_of_a_committed_record():
    corner = SimpleNamespace(name="ss", vdd=0.665, temp=125, rfactor=1.2, cfactor=1.1)
    record = json.loads((ROOT / "tests/cases/blocks_ss.json").read_text())
    codes = duty_bench.calibration(corner)
    assert 0 <= codes["band"] <= 31 and 0 <= codes["trim"] <= 31
    assert record["taps_v"]["vlo"] < codes["vlock_v"] < record["taps_v"]["vhi"]


def test_bench_exits_non_zero_without_its_corner():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "benches.duty_bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "duty bench failed" in done.stderr
