import os

import numpy as np
import pytest

from benches import blocks_bench
from measure import runs


def record():
    low = 4.2e9 * 1.045 ** np.arange(32)
    table = [[f, 1.04 * f, 1.07 * f] for f in low]
    volts = list(np.linspace(0.2275, 0.4725, 7))
    curve = [4.9e9 + 3e9 * (v - 0.35) - 6e9 * (v - 0.35) ** 2 for v in volts]
    return {"bands": {"trim": 16, "vhold_v": [0.2275, 0.35, 0.4725], "hz": table},
            "taps_v": {"vlo": 0.2275, "vmid": 0.35, "vref": 0.35, "vhi": 0.4725},
            "tuning": {"band": 3, "vhold_v": volts, "hz": {"8": curve, "16": curve, "31": curve}}}


def test_oscillator_figures_of_a_known_table():
    figures = blocks_bench.oscillator_figures(record())
    assert figures["ring_low_ghz"] == pytest.approx(4.2)
    assert figures["ring_high_ghz"] == pytest.approx(4.2 * 1.045 ** 31 * 1.07 / 1.0, rel=1e-9)
    assert figures["band_overlap_mhz"] == pytest.approx(min((1.07 - 1.045) * 4.2e3 * 1.045 ** k for k in range(31)))
    assert figures["band_step_max_pct"] == pytest.approx(4.5)


def test_slopes_at_the_taps_and_the_lock_voltage():
    figures = blocks_bench.slope_figures(record(), 0.40)
    assert figures["kvco_vlo_ghz_per_v"] == pytest.approx(3 + 12 * 0.1225, rel=1e-6)
    assert figures["kvco_vref_ghz_per_v"] == pytest.approx(3.0, rel=1e-6)
    assert figures["kvco_vhi_ghz_per_v"] == pytest.approx(3 - 12 * 0.1225, rel=1e-6)
    assert figures["kvco_vlock_ghz_per_v"] == pytest.approx(3 - 12 * 0.05, rel=1e-6)


def test_the_slope_window_is_read_against_vref_with_its_sign():
    figures = blocks_bench.slope_figures(record(), None)
    assert figures["slope_departure_vlo_pct"] == pytest.approx(100 * 12 * 0.1225 / 3, rel=1e-6)
    assert figures["slope_departure_vhi_pct"] == pytest.approx(-100 * 12 * 0.1225 / 3, rel=1e-6)
    assert "kvco_vlock_ghz_per_v" not in figures


def test_a_record_without_its_tuning_curve_has_no_slope_window():
    bare = {key: value for key, value in record().items() if key != "tuning"}
    with pytest.raises(KeyError):
        blocks_bench.slope_figures(bare, 0.4)


def test_tuning_points_hold_the_presets_and_charges_between():
    taps = {"vlo": 0.2275, "vmid": 0.35, "vref": 0.351, "vhi": 0.4725}
    points = runs.tuning_points(taps)
    assert len(points) == 7
    assert [preset for preset, _ in points] == ["lo", None, None, "mid", None, None, "hi"]
    assert points[3][1] == 0.351
    assert all(b > a for (_, a), (_, b) in zip(points, points[1:]))
    assert points[1][1] - points[0][1] < points[2][1] - points[1][1]


def test_stepped_windows_leave_each_step_its_settling():
    settles = [0.0, 1e-10, 5e-10, 1e-10]
    lengths = [4e-10, 3e-10, 3e-10, 2e-10]
    ends, windows = runs.stepped_windows(settles, lengths)
    assert len(windows) == 4
    assert windows[0][0] == pytest.approx(runs.OSCILLATOR_START)
    for settle, (start, stop), (later, _) in zip(settles[1:], windows, windows[1:]):
        assert later - stop == pytest.approx(settle)
    assert [stop - start for start, stop in windows] == pytest.approx(lengths)


def test_bands_step_in_gray_order_through_every_code():
    order, settles, lengths = runs.band_order()
    assert sorted(order) == list(range(32))
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(order, order[1:]))
    assert settles.count(runs.BAND_SETTLE_LONG) == 3
    assert lengths[0] == pytest.approx(runs.BAND_PERIODS / runs.BAND_SLOWEST_HZ)
    assert lengths[order.index(31)] < lengths[order.index(1)]
    assert runs.slowest_band_hz(0) == pytest.approx(runs.BAND_SLOWEST_HZ)
    assert runs.slowest_band_hz(31) == pytest.approx(runs.BAND_SLOWEST_HZ * runs.BAND_SPAN)


def test_band_windows_hold_one_and_a_half_periods_of_a_linear_bank():
    # rings 5% under the expected floor, with the expected span and a wider one
    order, _, lengths = runs.band_order()
    floor = 0.95 * runs.BAND_SLOWEST_HZ
    for span in (runs.BAND_SPAN, 1.3 * runs.BAND_SPAN):
        for code, length in zip(order, lengths):
            frequency = floor * span / (1 + (31 - code) * (span - 1) / 31)
            assert length * frequency > 1.5


def test_code_pins_switch_only_the_bits_that_change():
    text = runs.code_pins("band", [(0.0, 0), (1e-9, 1), (2e-9, 3)])
    lines = {line.split()[0]: line for line in text.splitlines()}
    assert "PWL" in lines["Vband0_in"] and lines["Vband0_in"].count("e-") == 2
    assert "PWL" in lines["Vband1_in"] and "2.000000e-09" in lines["Vband1_in"]
    assert lines["Vband4_in"].split()[3] == "{vdd}"
    assert lines[".ic"] == ".ic v(band4)=0"


def test_a_static_pin_starts_at_its_level():
    assert runs.logic_pin("cal", 1).splitlines() == ["Vcal_in cal_in 0 0", "Xcal_drive cal_in cal vbench 0 bench_inverter",
                                                     ".ic v(cal)={vdd}"]
    assert runs.logic_pin("cal", 0).splitlines()[2] == ".ic v(cal)=0"
    changing = runs.logic_pin("rst", 1, [(5e-9, 0)])
    assert "PWL(0 0 5.000000e-09 0 5.020000e-09 {vdd})" in changing


def test_a_corner_needs_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(runs.RunError):
        runs.Corner()


@pytest.fixture
def corner(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    values = {"HEADER": tmp_path / "header.spice", "NETLIST": tmp_path / "cells.spice", "DIR": tmp_path,
              "VDD": 0.7, "TEMP": 25, "RFACTOR": 1.0, "CFACTOR": 1.0, "CWIRE": 1.5e-16}
    for name, value in values.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    return runs.Corner()


def fake_ngspice(folder, monkeypatch, script):
    tool = folder / "bin"
    tool.mkdir()
    (tool / "ngspice").write_text("#!/bin/sh\n" + script)
    (tool / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool}{os.pathsep}{os.environ['PATH']}")


def test_a_run_that_names_a_failure_fails(corner, tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'doAnalyses: TRAN:  Timestep too small'\necho sigwren-finished\n")
    with pytest.raises(runs.RunError, match="too small"):
        corner.run("probe", "", ["v(a)"], 1e-9)


def test_a_run_that_stops_early_fails(corner, tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch,
                 "printf ' time v(a)\\n 0 0\\n 1e-10 0.1\\n 2e-10 0.2\\n' > probe.txt\necho sigwren-finished\n")
    with pytest.raises(runs.RunError, match="short of"):
        corner.run("probe", "", ["v(a)"], 1e-9)


def test_a_run_without_its_end_mark_fails(corner, tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "printf ' time v(a)\\n 0 0\\n 5e-10 0.1\\n 1e-9 0.2\\n' > probe.txt\n")
    with pytest.raises(runs.RunError, match="did not finish"):
        corner.run("probe", "", ["v(a)"], 1e-9)


def test_a_whole_run_is_read(corner, tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch,
                 "printf ' time v(a)\\n 0 0\\n 5e-10 0.1\\n 1e-9 0.2\\n' > probe.txt\necho sigwren-finished\n")
    data = corner.run("probe", "", ["v(a)"], 1e-9)
    assert data["v(a)"][-1] == pytest.approx(0.2)
    assert "probe" in corner.run_cpu
