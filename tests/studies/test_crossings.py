import json
import math

import pytest

from measure import deck
from studies import crossings


def result(pairs, failures=()):
    return {"figures": [[name, str(value)] for name, value in pairs], "failures": list(failures), "cpu_s": 1.0}


def test_numbers_read_garbled_text_as_nan():
    values = crossings.numbers([("a", "1.5"), ("a", "2E+01"), ("b", "oops")])
    assert values["a"] == [1.5, 20.0]
    assert math.isnan(values["b"][0])


@pytest.mark.parametrize("values", [[3.0, 5.0], [5.0, 3.0]])
def test_worst_picks_the_value_nearest_each_limit_in_either_order(values):
    assert crossings.worst(values, low=1) == (3.0, True)
    assert crossings.worst(values, high=4) == (5.0, False)
    assert crossings.worst(values, low=4, high=6) == (3.0, False)


def test_worst_fails_on_nan_or_nothing():
    assert crossings.worst([1.0, math.nan], high=2)[1] is False
    assert crossings.worst([], high=2)[1] is False


def test_bias_settling_twice_too_slow_misses():
    rules = crossings.DECK_RULES["bias"]
    assert crossings.judge_deck(result([("settle_1pct_ns", 40.0)]), rules)["verdict"] == "met"
    verdict = crossings.judge_deck(result([("settle_1pct_ns", 80.0)]), rules)
    assert verdict["verdict"] == "missed" and verdict["figure"] == 80.0


@pytest.mark.parametrize("pairs", [[("duty_p_pct", 50.2), ("duty_n_pct", 46.5)],
                                   [("duty_p_pct", 46.5), ("duty_n_pct", 50.2)]])
def test_buffer_duty_worst_side_in_either_order(pairs):
    verdict = crossings.judge_deck(result(pairs), crossings.DECK_RULES["buffer"])
    assert verdict["verdict"] == "missed" and verdict["figure"] == 46.5


def test_a_missing_figure_or_an_error_line_fails():
    rules = crossings.DECK_RULES["sampler"]
    assert crossings.judge_deck(result([("pulse_ps", 440.0)]), rules)["verdict"] == "failed"
    failed = crossings.judge_deck(result([("preset_ns", 6.0)], ["Error: no such vector"]), rules)
    assert failed["verdict"] == "failed" and failed["line"] == "Error: no such vector"
    assert crossings.judge_deck(result([]), rules)["verdict"] == "failed"
    assert crossings.judge_deck(None, rules)["verdict"] == "not run"


def test_pfd_losing_the_ref_edge_near_a_full_period_misses():
    rules = crossings.DECK_RULES["pfd"]
    good = [("duty_95", 95.1), ("duty_97", 97.0), ("early_ref_first", 0), ("early_fb_first", 1)]
    assert crossings.judge_deck(result(good), rules)["verdict"] == "met"
    lost = [("duty_95", 95.1), ("duty_97", 1.6), ("early_ref_first", 0), ("early_fb_first", 1)]
    assert crossings.judge_deck(result(lost), rules)["missed"] == ["duty_97"]
    swapped = [("duty_95", 95.1), ("duty_97", 97.0), ("early_ref_first", 1), ("early_fb_first", 0)]
    assert crossings.judge_deck(result(swapped), rules)["missed"] == ["early_ref_first", "early_fb_first"]


def swallow(delay_r16, delay_top, top=6.5):
    pairs = [("f_top_ghz", top)]
    for name, ratio in (("r15", 15), ("r16", 16), ("r17", 17), ("cal", 4)):
        for tag in ("", "_top"):
            pairs += [(f"n_{name}{tag}", ratio), (f"n_{name}{tag}_min", ratio), (f"n_{name}{tag}_max", ratio)]
    pairs += [("mc_delay_r16_ps", delay_r16), ("vco_period_r16_ps", 200.0),
              ("mc_delay_r16_top_ps", delay_top), ("vco_period_r16_top_ps", 153.8)]
    return result(pairs)


def test_swallow_mc_delay_against_its_own_vco_period():
    rules = crossings.DECK_RULES["swallow"]
    assert crossings.judge_deck(swallow(170.0, 60.0), rules, fastest=6.0)["verdict"] == "met"
    verdict = crossings.judge_deck(swallow(60.0, 170.0), rules, fastest=6.0)
    assert verdict["verdict"] == "missed" and verdict["missed"] == ["mc_delay"]
    assert verdict["figure"] == 6.5


def test_divider_top_below_the_fastest_ring_misses_and_no_ring_fails():
    rules = crossings.DECK_RULES["swallow"]
    verdict = crossings.judge_deck(swallow(48.0, 60.0), rules, fastest=7.2)
    assert verdict["missed"] == ["f_top_ghz"]
    assert crossings.judge_deck(swallow(48.0, 60.0), rules, fastest=None)["verdict"] == "failed"


def test_a_miscounting_divider_misses():
    data = swallow(48.0, 60.0)
    data["figures"] = [[name, "8" if name == "n_r16_top_min" else value] for name, value in data["figures"]]
    assert crossings.judge_deck(data, crossings.DECK_RULES["swallow"], fastest=6.0)["missed"] == ["n_r16"]


LIMITS = crossings.spec_limits()


@pytest.mark.parametrize("order", [(14.7, 7.5), (7.5, 14.7)])
def test_every_printed_bandwidth_is_judged(order):
    data = result([("bandwidth_mhz", value) for value in order])
    assert crossings.judge_spec(data, LIMITS["bandwidth_low"]) == {"figure": 7.5, "unit": "MHz", "verdict": "missed"}
    assert crossings.judge_spec(data, LIMITS["bandwidth_high"])["verdict"] == "met"


def test_spec_rows_fail_on_a_failed_or_silent_bench():
    failed = result([("ring_low_ghz", 1.7)], ["blocks bench failed: ngspice failed in bands_lo"])
    assert crossings.judge_spec(failed, LIMITS["ring_low"])["verdict"] == "failed"
    assert crossings.judge_spec(result([("ring_high_ghz", 5.7)]), LIMITS["ring_low"])["verdict"] == "failed"
    assert crossings.judge_spec(result([("ring_low_ghz", 4.7)]), LIMITS["ring_low"])["verdict"] == "missed"


def test_search_tries_the_bands_of_a_binary_search_and_the_neighbour():
    middle = [4.0e9 * 1.05 ** code for code in range(32)]
    assert crossings.search_bands(middle) == [16, 8, 4, 6, 5, 5]
    assert crossings.search_bands([1e9] * 32) == [16, 24, 28, 30, 31]
    assert crossings.search_bands([9e9] * 32) == [16, 8, 4, 2, 1, 1]


def test_fastest_ring_from_the_band_table(tmp_path):
    table = [[4e9 * 1.05 ** code, 4.2e9 * 1.05 ** code, 4.4e9 * 1.05 ** code] for code in range(32)]
    (tmp_path / "blocks.json").write_text(json.dumps({"bands": {"hz": table}}))
    assert crossings.fastest_ghz(tmp_path, result([("band_16", 4)])) == pytest.approx(4.2 * 1.05 ** 16)
    assert crossings.fastest_ghz(tmp_path, result([("band_16", 25)])) == pytest.approx(4.4 * 1.05 ** 25)
    (tmp_path / "blocks.json").write_text("{garbled")
    assert crossings.fastest_ghz(tmp_path, result([("band_16", 4)])) is None
    (tmp_path / "blocks.json").write_text(json.dumps({"bands": {"hz": table}}))
    assert crossings.fastest_ghz(tmp_path, result([("trim_16", 4)])) is None


def test_a_garbled_result_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "FOLDER", tmp_path)
    (tmp_path / "ss_cold").mkdir()
    (tmp_path / "ss_cold" / "bias.json").write_text('{"figures": 3}')
    with pytest.raises(ValueError):
        crossings.load("ss_cold", "bias")
    (tmp_path / "ss_cold" / "bias.json").write_text("{garbled")
    with pytest.raises(ValueError):
        crossings.load("ss_cold", "bias")


def test_evidence_adds_the_simulator_stop_and_nan(tmp_path):
    verdict = {"verdict": "failed", "line": "error: bench measure failed",
               "lines": ["error: bench measure failed", "Error: Transient op failed, timestep too small"]}
    (tmp_path / "run.log").write_text("Node   Last Voltage   Previous Iter\nvdd  0.665  0.665\nen  nan  nan\n")
    text = crossings.evidence(verdict, tmp_path / "run.log")
    assert text == ("error: bench measure failed (ngspice: Error: Transient op failed, timestep too small), "
                    "with NaN node voltages")
    (tmp_path / "run.log").write_text("en  0.1  0.1\n")
    assert crossings.evidence({"verdict": "failed", "line": "x"}, tmp_path / "run.log") == "x"


def test_report_points_a_failed_cell_to_its_error_line(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "FOLDER", tmp_path)
    (tmp_path / "ss_cold").mkdir()
    (tmp_path / "ss_cold" / "bias.json").write_text(json.dumps(result([], ["Error: timestep too small"])))
    (tmp_path / "ss_cold" / "sampler.json").write_text(json.dumps(result([("preset_ns", 7.25)])))
    text = crossings.report(["ss_cold"], ["bias", "sampler"])
    assert text.startswith(".. generated by studies/crossings.py")
    assert "failed [" in text and "ss_cold, bias: Error: timestep too small" in text
    assert "7.25 met" in text
    assert "ring_low_ghz" in text and "not run" in text


def test_header_takes_the_crossing_passives(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    text = crossings.crossing_header(crossings.CROSSINGS["ff_hot_low"])
    assert "7nm_FF.pm" in text and ".temp 125" in text and ".param vdd=0.665" in text
    assert ".param rfactor=0.8" in text and ".param cfactor=0.9" in text
    text = deck.header(deck.corner("ss"), temp=-40, rfactor=0.8, cfactor=0.9)
    assert "7nm_SS.pm" in text and ".temp -40" in text and ".param rfactor=0.8" in text
    assert ".param cfactor=0.9" in text and ".param vdd=0.665" in text


def fake_ngspice(folder, script):
    path = folder / "bin" / "ngspice"
    path.parent.mkdir()
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    return str(path.parent)


def test_deck_run_reads_figures_and_fails_on_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, 'echo "gm_us = 120"\necho "Error: unknown subckt nokit" >&2\n'
                                                      "exit 1\n") + ":/usr/bin:/bin")
    bench = tmp_path / "vtoi.sp"
    bench.write_text("title\n.end\n")
    figures, failures, _ = deck.run(bench, tmp_path / "run", "* header\n", blocks=[])
    assert figures == [("gm_us", "120")]
    assert failures == ["Error: unknown subckt nokit"]
    assert "* header" in (tmp_path / "run" / "run.sp").read_text()


def test_deck_run_fails_on_a_bare_exit_code(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "exit 3\n") + ":/usr/bin:/bin")
    bench = tmp_path / "vtoi.sp"
    bench.write_text("title\n.end\n")
    assert deck.run(bench, tmp_path / "run", "", blocks=[])[1] == ["exit code 3"]


def test_a_missing_deck_is_recorded_as_a_failure(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    monkeypatch.setattr(crossings, "FOLDER", tmp_path)
    (tmp_path / "ss_cold").mkdir()
    recorded = crossings.job("ss_cold", "missing")
    assert recorded["failures"] and "did not run" in recorded["failures"][0]
    assert crossings.judge_deck(crossings.load("ss_cold", "missing"), crossings.DECK_RULES["bias"])["verdict"] == "failed"


def test_blocks_first_and_corner_repeats_last_and_resume_skips_stored(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "FOLDER", tmp_path)
    order = []
    monkeypatch.setattr(crossings, "job", lambda crossing, bench: order.append((crossing, bench)))
    monkeypatch.setattr(crossings, "JOBS", 1)
    names = ["ss_cold", "ff_slow_passives"]
    crossings.run_all(names, ["johnson", "blocks", "ring"])
    assert order == [("ss_cold", "blocks"), ("ff_slow_passives", "blocks"), ("ss_cold", "johnson"),
                     ("ss_cold", "ring"), ("ff_slow_passives", "ring"), ("ff_slow_passives", "johnson")]

    order.clear()
    crossings.run_all(names, ["ring", "bias", "blocks"])
    assert order == [("ss_cold", "blocks"), ("ff_slow_passives", "blocks"), ("ss_cold", "bias"),
                     ("ff_slow_passives", "bias"), ("ss_cold", "ring"), ("ff_slow_passives", "ring")]
    (tmp_path / "ss_cold" / "ring.json").write_text("{}")
    order.clear()
    crossings.run_all(names, ["johnson", "blocks", "ring"], resume=True)
    assert ("ss_cold", "ring") not in order and len(order) == 5


@pytest.mark.parametrize("kicks", [(0.025, 0.2), (0.2, 0.025)])
def test_window_kick_over_its_limit_misses_on_either_comparator(kicks):
    pairs = [("kick_upper_held_mv", kicks[0]), ("kick_lower_held_mv", kicks[1]), ("upper_delay_rise_ps", 118.0),
             ("upper_delay_fall_ps", 139.0), ("lower_delay_rise_ps", 199.0), ("lower_delay_fall_ps", 142.0)]
    verdict = crossings.judge_deck(result(pairs), crossings.DECK_RULES["window"])
    assert verdict["figure"] == 0.2 and verdict["missed"] == ["kick_held_mv"]
    pairs[0], pairs[1] = ("kick_upper_held_mv", 0.025), ("kick_lower_held_mv", 0.05)
    assert crossings.judge_deck(result(pairs), crossings.DECK_RULES["window"])["verdict"] == "met"


def test_run_all_takes_its_job_count(tmp_path, monkeypatch):
    class Pool:
        def __init__(self, max_workers):
            workers.append(max_workers)

        def __enter__(self):
            return self

        def __exit__(self, *exc):
            return False

        def map(self, function, items):
            return [function(item) for item in items]

    workers = []
    monkeypatch.setattr(crossings, "FOLDER", tmp_path)
    monkeypatch.setattr(crossings, "ThreadPoolExecutor", Pool)
    monkeypatch.setattr(crossings, "job", lambda crossing, bench: (crossing, bench))
    monkeypatch.setattr(crossings, "JOBS", 5)
    assert crossings.run_all(["ss_cold"], ["bias"]) == [("ss_cold", "bias")]
    assert workers == [5]


def test_main_reads_and_reports_the_given_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "FOLDER", crossings.FOLDER)
    monkeypatch.setattr(crossings, "JOBS", crossings.JOBS)
    folder = tmp_path / "runs"
    (folder / "ss_cold").mkdir(parents=True)
    (folder / "ss_cold" / "sampler.json").write_text(json.dumps(result([("preset_ns", 7.25)])))
    (folder / "run.json").write_text(json.dumps({"revision": "abc1234", "changed": [], "jobs": 4}))
    out = tmp_path / "crossings.rst"
    code = crossings.main(["--report", "--crossings", "ss_cold", "--folder", str(folder), "--out", str(out),
                           "--jobs", "3"])
    text = out.read_text()
    assert code == 1 and "not run" in text
    assert "7.25 met" in text and str(folder) in text.splitlines()[0]
    assert "at most 4 ngspice runs at once" in text
    assert crossings.FOLDER == folder and crossings.JOBS == 3


def test_main_refuses_no_jobs(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "FOLDER", crossings.FOLDER)
    monkeypatch.setattr(crossings, "JOBS", crossings.JOBS)
    with pytest.raises(SystemExit):
        crossings.main(["--report", "--jobs", "0", "--folder", str(tmp_path), "--out", str(tmp_path / "x.rst")])
    assert not (tmp_path / "x.rst").exists()


@pytest.mark.parametrize("jobs", [(2, 4), (4, 2)])
def test_a_resumed_run_records_the_larger_job_count(tmp_path, monkeypatch, jobs):
    monkeypatch.setattr(crossings, "FOLDER", tmp_path)
    (tmp_path / "run.json").write_text(json.dumps({"revision": "abc1234", "changed": ["spice/vtoi.sp"],
                                                   "jobs": jobs[0]}))
    monkeypatch.setattr(crossings, "JOBS", jobs[1])
    crossings.record_resume()
    run = json.loads((tmp_path / "run.json").read_text())
    assert run == {"revision": "abc1234", "changed": ["spice/vtoi.sp"], "jobs": 4}


def test_a_resumed_run_notes_the_benches_and_the_revision_in_the_report(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "FOLDER", tmp_path)
    monkeypatch.setattr(crossings, "JOBS", 2)
    monkeypatch.setattr(crossings, "revision_now", lambda: "def5678")
    (tmp_path / "run.json").write_text(json.dumps({"revision": "abc1234", "changed": [], "jobs": 2}))
    crossings.record_resume(["blocks"])
    run = json.loads((tmp_path / "run.json").read_text())
    assert run["resumed"] == [{"revision": "def5678", "benches": ["blocks"]}]
    assert run["revision"] == "abc1234"
    text = crossings.report(["ss_cold"], [])
    assert "The blocks results were run again on revision def5678" in " ".join(text.split())
    assert "made on revision abc1234" in " ".join(text.split())


# bandwidth and peaking at the drift taps and at vlo and vhi

POINT_ROWS = crossings.project_rows()
ROOT = crossings.ROOT


def stored_blocks(folder, record_text):
    (folder / "ss_cold" / "blocks").mkdir(parents=True)
    (folder / "ss_cold" / "blocks.json").write_text(json.dumps(result([("band_16", 20)])))
    (folder / "ss_cold" / "blocks" / "blocks.json").write_text(record_text)


def test_lock_point_rows_come_from_the_model_on_the_stored_record(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "FOLDER", tmp_path)
    assert crossings.lock_point_result("ss_cold") is None
    stored_blocks(tmp_path, (ROOT / "tests/cases/blocks_tt.json").read_text())
    data = crossings.lock_point_result("ss_cold")
    values = crossings.numbers(data["figures"])
    assert values["tap_bandwidth_low_mhz"][0] == min(values[f"bandwidth_mhz_{point}_{ratio}"][0]
                                                     for point in ("tap_low", "tap_high") for ratio in (15, 16, 17))
    for name, row in POINT_ROWS.items():
        assert crossings.judge_spec(data, row)["verdict"] == "met", name
    assert 10 < values["rail_bandwidth_low_mhz"][0] < values["rail_bandwidth_high_mhz"][0] < 20


@pytest.mark.parametrize("change", ["garbled", "no tuning"])
def test_lock_point_rows_fail_on_a_garbled_record_or_one_without_its_tuning_curve(tmp_path, monkeypatch, change):
    monkeypatch.setattr(crossings, "FOLDER", tmp_path)
    record = json.loads((ROOT / "tests/cases/blocks_tt.json").read_text())
    del record["tuning"]
    stored_blocks(tmp_path, '{"corner": "tt", ' if change == "garbled" else json.dumps(record))
    data = crossings.lock_point_result("ss_cold")
    assert data["failures"] and data["failures"][0].startswith("model on ")
    assert crossings.judge_spec(data, POINT_ROWS["tap_peaking"])["verdict"] == "failed"


def point_result(low_at, high_at):
    pairs = []
    for point in ("tap_low", "tap_high", "vlo", "vhi"):
        for ratio in (15, 16, 17):
            value = 7.4 if (point, ratio) == low_at else 26.1 if (point, ratio) == high_at else 14.0
            pairs += [(f"bandwidth_mhz_{point}_{ratio}", value), (f"peaking_db_{point}_{ratio}", 0.1)]
    rails = [value for name, value in pairs if name.startswith(("bandwidth_mhz_vlo", "bandwidth_mhz_vhi"))]
    taps = [value for name, value in pairs if name.startswith("bandwidth_mhz_tap")]
    pairs += [("tap_bandwidth_low_mhz", min(taps)), ("tap_bandwidth_high_mhz", max(taps)), ("tap_peaking_db", 0.1),
              ("rail_bandwidth_low_mhz", min(rails)), ("rail_bandwidth_high_mhz", max(rails)),
              ("rail_peaking_db", 0.1)]
    return result(pairs)


@pytest.mark.parametrize("low_at, high_at", [(("vhi", 16), ("vlo", 17)), (("vlo", 17), ("vhi", 16))])
def test_a_missed_lock_point_row_names_its_point_and_ratio(low_at, high_at):
    data = point_result(low_at, high_at)
    low, high = POINT_ROWS["rail_bandwidth_low"], POINT_ROWS["rail_bandwidth_high"]
    assert crossings.judge_spec(data, low) == {"figure": 7.4, "unit": "MHz", "verdict": "missed"}
    assert crossings.worst_point(data, low) == f"{low_at[0]}, N {low_at[1]}"
    assert crossings.worst_point(data, high) == f"{high_at[0]}, N {high_at[1]}"
    assert crossings.judge_spec(data, POINT_ROWS["tap_bandwidth_low"])["verdict"] == "met"


def test_the_report_lists_a_missed_lock_point_row(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "FOLDER", tmp_path)
    monkeypatch.setattr(crossings, "lock_point_result", lambda crossing: point_result(("vhi", 16), ("vlo", 17)))
    (tmp_path / "ss_cold").mkdir()
    text = crossings.report(["ss_cold"], [])
    assert "(rail_bandwidth_low_mhz)" in text and "7.4 missed [" in text and "26.1 missed [" in text
    assert "ss_cold, rail_bandwidth_low: missed rail_bandwidth_low at vhi, N 16" in text


def test_the_rows_must_be_in_the_configuration(tmp_path):
    row = '[[spec]]\nname = "tap_peaking"\nfigure = "blocks.tap_peaking_db"\nmax = 2\n'
    (tmp_path / "sigwren.toml").write_text(row)
    with pytest.raises(ValueError, match="rail_peaking"):
        crossings.project_rows(tmp_path / "sigwren.toml")


def test_decks_left_out_of_a_run_are_named(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "FOLDER", tmp_path)
    (tmp_path / "ss_cold").mkdir()
    (tmp_path / "ss_cold" / "sampler.json").write_text(json.dumps(result([("preset_ns", 7.25)])))
    text = " ".join(crossings.report(["ss_cold"], ["bias", "sampler"]).split())
    assert "The bias deck was not part of this run" in text
    assert "The run was stopped before its queue was empty" in text


def test_a_run_without_changes_or_decks_reads_plainly(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "FOLDER", tmp_path)
    (tmp_path / "ss_cold").mkdir()
    (tmp_path / "run.json").write_text(json.dumps({"revision": "abc1234", "changed": [], "jobs": 1}))
    text = " ".join(crossings.report(["ss_cold"], ["bias", "pfd", "window"]).split())
    assert "made on revision abc1234. It took 0 s of CPU, one ngspice run at a time." in text
    assert "The bias, pfd and window decks were not part of this run" in text


def test_a_missed_specification_row_is_listed(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "FOLDER", tmp_path)
    (tmp_path / "ss_cold").mkdir()
    (tmp_path / "ss_cold" / "blocks.json").write_text(json.dumps(result([("peaking_db", 0.1), ("peaking_db", 2.07)])))
    text = crossings.report(["ss_cold"], [])
    assert "2.07 missed [" in text and "ss_cold, peaking: missed peaking" in text
