#!/usr/bin/env python3
import importlib.util
import os
import re
import shutil
import subprocess
import sys
import tomllib
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sigwren_logic.sv"
BENCH = ROOT / "tests" / "logic"
TOP = "sigwren_logic"
CORNERS = ("tt", "ss", "ff")

CASES = [f"lock_{ratio}_{corner}" for corner in CORNERS for ratio in (15, 16, 17)] + [
    "unreachable_band", "slipping_fast", "too_fast_early", "ratio_write", "frequency_jump",
    "johnson_off_cycle", "trim_low_code", "neighbour_midway", "drift_step_up_tt", "drift_step_down_ss",
    "drift_pending", "drift_band_31", "drift_band_0", "drift_excursion", "drift_override",
    "drift_steps_saturate", "drift_carry_error", "drift_reversal", "trim_count_phase", "trim_worst_loop",
    "fine_window_ends", "short_ring_slow_05", "short_ring_slow_15", "short_ring_fast_05", "short_ring_fast_15",
    "override_timing"]


class BenchError(Exception):
    pass


def require_tools():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise BenchError("missing tool: " + ", ".join(missing))
    if importlib.util.find_spec("cocotb_tools") is None:
        raise BenchError("cocotb is not installed")


def records_folder():
    return Path(os.environ.get("SIGWREN_BLOCKS_DIR", ROOT / "tests" / "cases"))


def require_records(folder):
    missing = [name for name in (f"blocks_{corner}.json" for corner in CORNERS) if not (folder / name).is_file()]
    if missing:
        raise BenchError(f"no blocks record in {folder}: " + ", ".join(missing))


def read_misses(path):
    """Listed misses as case -> reason; every entry needs a known case and a reason."""
    try:
        entries = tomllib.loads(path.read_text()).get("miss", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read {path}: {error}")
    misses = {}
    for entry in entries:
        case, reason = entry.get("case"), entry.get("reason")
        if case not in CASES:
            raise BenchError(f"{path}: listed miss {case!r} is not a case")
        if not isinstance(reason, str) or not reason.strip():
            raise BenchError(f"{path}: listed miss {case} gives no reason")
        misses[case] = reason
    return misses


def read_results(path):
    """Outcome of each case in a cocotb results file, as case -> passed."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"cannot read {path}: {error}")
    outcomes = {}
    for testcase in tree.iter("testcase"):
        name = testcase.get("name")
        if not name:
            raise BenchError(f"{path}: a test case has no name")
        failed = any(testcase.find(tag) is not None for tag in ("failure", "error", "skipped"))
        outcomes[name] = outcomes.get(name, True) and not failed
    return outcomes


def read_reset_unknowns(text):
    matches = re.findall(r"^reset_unknowns = (\d+)$", text, re.MULTILINE)
    if len(matches) != 1:
        raise BenchError("the reset test printed no single reset_unknowns line")
    return int(matches[0])


def count_failures(outcomes, misses):
    """Failures outside the listed misses; a case that did not run is a failure."""
    return sum(1 for case in CASES if not outcomes.get(case, False) and case not in misses)


def run_cases(folder):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build = folder / "cocotb"
    runner.build(sources=[RTL], hdl_toplevel=TOP, build_dir=build, timescale=("1ns", "1ps"),
                 always=True, log_file=folder / "build.log")
    results = folder / "results.xml"
    if results.exists():
        results.unlink()
    # the runner hands its own sys.path to the simulator as PYTHONPATH
    for path in (str(ROOT), str(BENCH)):
        if path not in sys.path:
            sys.path.insert(0, path)
    environment = {"SIGWREN_BLOCKS_DIR": os.environ["SIGWREN_BLOCKS_DIR"]}
    try:
        runner.test(test_module="cases", hdl_toplevel=TOP, build_dir=build, test_dir=folder,
                    results_xml=str(results), extra_env=environment, log_file=folder / "cases.log")
    except (SystemExit, subprocess.CalledProcessError, RuntimeError) as error:
        raise BenchError(f"the cocotb simulation crashed ({error}); see {folder / 'cases.log'}")
    if not results.exists():
        raise BenchError(f"the cocotb simulation wrote no results; see {folder / 'cases.log'}")
    return read_results(results)


def run_reset_test(folder):
    image = folder / "reset_test.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(BENCH / "reset_test.sv"),
                                  str(RTL)], capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError("iverilog failed on the reset test:\n" + compile_run.stderr)
    simulation = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / "reset_test.log").write_text(simulation.stdout + simulation.stderr)
    if simulation.returncode != 0:
        raise BenchError("vvp failed on the reset test:\n" + simulation.stderr)
    return read_reset_unknowns(simulation.stdout)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        require_tools()
        records = records_folder().resolve()
        require_records(records)
        os.environ["SIGWREN_BLOCKS_DIR"] = str(records)
        misses = read_misses(BENCH / "misses.toml")
        outcomes = run_cases(folder)
        unknowns = run_reset_test(folder)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for case in CASES:
        outcome = "pass" if outcomes.get(case) else ("not run" if case not in outcomes else "fail")
        listed = " (listed miss)" if case in misses else ""
        print(f"  {case}: {outcome}{listed}", file=sys.stderr)
    print(f"failures = {count_failures(outcomes, misses)}")
    print(f"listed_misses = {len(misses)}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
