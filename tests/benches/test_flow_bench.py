from pathlib import Path

import pytest

from benches import flow_bench

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"


def timing_text():
    return (CASES / "flow_timing_slow.txt").read_text()


def test_known_report():
    figures = flow_bench.parse_timing(timing_text(), "slow")
    assert figures["setup_ns"] == pytest.approx(0.177139)
    assert figures["hold_ns"] == pytest.approx(0.057765)
    assert figures["cells"] == 2192
    assert figures["area_um2"] == pytest.approx(247.03)
    assert flow_bench.worst_slack(figures) == pytest.approx(0.057765)


def test_report_in_ns_is_not_scaled():
    text = timing_text().replace(" time 1ps", " time 1ns")
    assert flow_bench.parse_timing(text, "slow")["setup_ns"] == pytest.approx(177.139)


def test_swapped_setup_and_hold_fail():
    text = timing_text().replace("sigwren setup", "sigwren first").replace("sigwren hold", "sigwren setup")
    with pytest.raises(flow_bench.BenchError, match="slack not read"):
        flow_bench.parse_timing(text.replace("sigwren first", "sigwren hold"), "slow")


@pytest.mark.parametrize("setup, hold, worst", [(0.3, -0.02, -0.02), (-0.02, 0.3, -0.02), (0.1, 0.2, 0.1)])
def test_worst_of_setup_and_hold(setup, hold, worst):
    assert flow_bench.worst_slack({"setup_ns": setup, "hold_ns": hold}) == worst


def test_other_corner_fails():
    with pytest.raises(flow_bench.BenchError, match="no report"):
        flow_bench.parse_timing(timing_text(), "fast")


@pytest.mark.parametrize("section", ["sigwren setup", "sigwren hold", " time 1ps", "sigwren cells", "sigwren area"])
def test_missing_section_fails(section):
    text = "\n".join(line for line in timing_text().splitlines() if not line.startswith(section))
    with pytest.raises(flow_bench.BenchError):
        flow_bench.parse_timing(text, "slow")


@pytest.mark.parametrize("old, new", [("worst slack max 177.139", "worst slack max INF"),
                                      ("worst slack min 57.765", "worst slack min"),
                                      (" time 1ps", " time 1fs"),
                                      ("sigwren cells 2192", "sigwren cells many"),
                                      ("sigwren area 247.03", "sigwren area -3")])
def test_garbled_line_fails(old, new):
    assert old in timing_text()
    with pytest.raises(flow_bench.BenchError):
        flow_bench.parse_timing(timing_text().replace(old, new), "slow")


def test_route_count_is_the_last():
    text = (CASES / "flow_route.log").read_text()
    assert flow_bench.parse_route(text) == 0
    assert flow_bench.parse_route(text.replace("Number of violations = 0.", "Number of violations = 3.")) == 3


def test_unfinished_route_fails():
    text = (CASES / "flow_route.log").read_text().replace(flow_bench.ROUTED, "")
    with pytest.raises(flow_bench.BenchError, match="did not complete"):
        flow_bench.parse_route(text)


def test_route_without_count_fails():
    lines = (CASES / "flow_route.log").read_text().splitlines()
    with pytest.raises(flow_bench.BenchError, match="no violation count"):
        flow_bench.parse_route("\n".join(line for line in lines if "DRT-0199" not in line))


def test_failed_step_fails(tmp_path):
    with pytest.raises(flow_bench.BenchError, match="failed with code 3"):
        flow_bench.run(["sh", "-c", "echo routing; exit 3"], tmp_path / "step.log", 10)


def test_step_time_out_fails(tmp_path):
    with pytest.raises(flow_bench.BenchError, match="timed out"):
        flow_bench.run(["sleep", "5"], tmp_path / "step.log", 0.2)


def power_text():
    return (CASES / "flow_power_typical.txt").read_text()


def test_known_power_report():
    figures = flow_bench.parse_power(power_text())
    assert figures["total_mw"] == pytest.approx(0.17437, rel=1e-4)
    assert figures["internal_mw"] == pytest.approx(0.11277, rel=1e-4)
    assert figures["switching_mw"] == pytest.approx(0.061461, rel=1e-4)
    assert figures["leakage_mw"] == pytest.approx(1.3951e-4, rel=1e-4)
    assert figures["activity"] == 0.1
    assert figures["duty"] == 0.5
    assert figures["period_ns"] == pytest.approx(3.2)


def test_power_in_milliwatts_is_not_scaled():
    figures = flow_bench.parse_power(power_text().replace("(Watts)", "(mW)"))
    assert figures["total_mw"] == pytest.approx(1.7437e-4, rel=1e-4)
    assert figures["leakage_mw"] == pytest.approx(1.3951e-7, rel=1e-4)


def test_clock_period_in_ns_is_not_scaled():
    assert flow_bench.parse_power(power_text().replace(" time 1ps", " time 1ns"))["period_ns"] == pytest.approx(3200)


def test_other_power_corner_fails():
    with pytest.raises(flow_bench.BenchError, match="no report"):
        flow_bench.parse_power(power_text(), "slow")


@pytest.mark.parametrize("section", ["sigwren corner", " time 1ps", "sigwren clock", "sigwren activity",
                                     "sigwren cells without model", "sigwren power", "     ", "Sequential",
                                     "Clock", "Total"])
def test_missing_power_section_fails(section):
    text = "\n".join(line for line in power_text().splitlines() if not line.startswith(section))
    with pytest.raises(flow_bench.BenchError):
        flow_bench.parse_power(text)


@pytest.mark.parametrize("old, new", [("(Watts)", "(fW)"),
                                      ("(Watts)", ""),
                                      ("period 3200.000", "period -3200"),
                                      ("activity 0.1 duty", "activity high duty"),
                                      ("duty 0.5", "duty 1.5"),
                                      ("without model 0", "without model 3"),
                                      ("1.7437e-04 100.0%", "NaN 100.0%"),
                                      ("1.7437e-04 100.0%", "3.4874e-04 100.0%"),
                                      ("5.0555e-05  29.0%", "5.0555e-05"),
                                      ("Combinational        2.0614e-05", "Combinational        2.0614e-08"),
                                      ("Total                1.1277e-04", "Total                2.2554e-04"),
                                      ("Pad                  0.0000e+00", "Pad                  -1.000e-04")])
def test_garbled_power_line_fails(old, new):
    assert old in power_text()
    with pytest.raises(flow_bench.BenchError):
        flow_bench.parse_power(power_text().replace(old, new))


def test_repeated_power_table_fails():
    lines = power_text().splitlines()
    table = lines[lines.index("sigwren power") + 1:]
    with pytest.raises(flow_bench.BenchError):
        flow_bench.parse_power("\n".join(lines + table))
