#!/usr/bin/env python3
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MAKEFILE = ROOT / "flow" / "Makefile"
DESIGN = "sigwren_logic"
CORNERS = ("slow", "fast")
POWER_CORNER = "typical"
NUM_CORES = 2
FLOW_LIMIT_S = 2400
TIMING_LIMIT_S = 300

UNIT_SCALE_NS = {"1ps": 1e-3, "1ns": 1.0}
SLACK = {"setup": re.compile(r"^worst slack max (\S+)$"), "hold": re.compile(r"^worst slack min (\S+)$")}
UNIT = re.compile(r"^\s*time (\S+)$")
COUNT = re.compile(r"^sigwren cells (\d+)$")
AREA = re.compile(r"^sigwren area (\d+(?:\.\d+)?)$")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTED = "[INFO DRT-0198] Complete detail routing."

UNIT_SCALE_MW = {"Watts": 1e3, "mW": 1.0, "uW": 1e-3}
POWER_UNIT = re.compile(r"^\s+Power\s+Power\s+Power\s+Power\s+\((\S+)\)$")
POWER_ROW = re.compile(r"^(Sequential|Combinational|Clock|Macro|Pad|Total)((?:\s+\S+){4})\s+\d+(?:\.\d+)?%$")
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
POWER_PARTS = ("internal", "switching", "leakage")
CLOCK = re.compile(r"^sigwren clock (\S+) period (\S+)$")
ACTIVITY = re.compile(r"^sigwren activity (\S+) duty (\S+)$")
UNMODELLED = re.compile(r"^sigwren cells without model (\d+)$")


class BenchError(Exception):
    pass


def work_folder():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    return Path(signoff_dir) / "flow" if signoff_dir else ROOT / "build" / "flow"


def require_tools():
    missing = [tool for tool in ("make", "openroad", "yosys") if shutil.which(tool) is None]
    if missing:
        raise BenchError("missing tool: " + ", ".join(missing))
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise BenchError("FLOW_HOME does not name the OpenROAD flow scripts")


def parse_timing(text, corner):
    """Setup and hold slack in ns and the logic's cells and area from one corner's timing session."""
    lines = text.splitlines()
    if f"sigwren corner {corner}" not in lines:
        raise BenchError(f"timing at {corner}: no report for this corner")
    units = [match.group(1) for match in map(UNIT.match, lines) if match]
    if len(units) != 1 or units[0] not in UNIT_SCALE_NS:
        raise BenchError(f"timing at {corner}: time unit not read ({units})")
    scale = UNIT_SCALE_NS[units[0]]

    figures = {}
    for check in ("setup", "hold"):
        try:
            line = lines[lines.index(f"sigwren {check}") + 1]
        except (ValueError, IndexError):
            raise BenchError(f"timing at {corner}: no {check} section")
        match = SLACK[check].match(line)
        try:
            slack = float(match.group(1))
        except (AttributeError, ValueError):
            raise BenchError(f"timing at {corner}: {check} slack not read from {line!r}")
        # an infinite slack means that no path was constrained
        if not math.isfinite(slack):
            raise BenchError(f"timing at {corner}: no constrained {check} path")
        figures[f"{check}_ns"] = slack * scale

    counts = [int(match.group(1)) for match in map(COUNT.match, lines) if match]
    areas = [float(match.group(1)) for match in map(AREA.match, lines) if match]
    if len(counts) != 1 or len(areas) != 1 or counts[0] <= 0 or areas[0] <= 0:
        raise BenchError(f"timing at {corner}: logic cells and area not read")
    figures["cells"] = counts[0]
    figures["area_um2"] = areas[0]
    return figures


def worst_slack(figures):
    return min(figures["setup_ns"], figures["hold_ns"])


def parse_power(text, corner=POWER_CORNER):
    """Power of the routed block in mW, by part, and the activity per reference cycle that it assumes."""
    lines = text.splitlines()
    if f"sigwren corner {corner}" not in lines:
        raise BenchError(f"power at {corner}: no report for this corner")

    time_units = [match.group(1) for match in map(UNIT.match, lines) if match]
    clocks = [match.groups() for match in map(CLOCK.match, lines) if match]
    if len(time_units) != 1 or time_units[0] not in UNIT_SCALE_NS or len(clocks) != 1:
        raise BenchError(f"power at {corner}: clock period not read ({time_units}, {clocks})")
    try:
        period = float(clocks[0][1]) * UNIT_SCALE_NS[time_units[0]]
    except ValueError:
        period = math.nan
    if not (math.isfinite(period) and period > 0):
        raise BenchError(f"power at {corner}: clock period not read from {clocks[0]}")

    activities = [match.groups() for match in map(ACTIVITY.match, lines) if match]
    try:
        (activity, duty), = activities
        activity, duty = float(activity), float(duty)
    except ValueError:
        raise BenchError(f"power at {corner}: activity not read ({activities})")
    if not (0 < activity <= 2 and 0 < duty < 1):
        raise BenchError(f"power at {corner}: activity {activity} at duty {duty} is out of range")

    counts = [int(match.group(1)) for match in map(UNMODELLED.match, lines) if match]
    if len(counts) != 1:
        raise BenchError(f"power at {corner}: count of cells without a model not read")
    if counts[0]:
        raise BenchError(f"power at {corner}: {counts[0]} cells have no model in the libraries")

    try:
        start = lines.index("sigwren power")
    except ValueError:
        raise BenchError(f"power at {corner}: no power section")
    units = [match.group(1) for match in map(POWER_UNIT.match, lines[start + 1:]) if match]
    if len(units) != 1 or units[0] not in UNIT_SCALE_MW:
        raise BenchError(f"power at {corner}: power unit not read ({units})")
    scale = UNIT_SCALE_MW[units[0]]

    # every row of the table must read, and the groups must add up to the total
    rows = {}
    for line in lines[start + 1:]:
        name = line.split(" ", 1)[0]
        if name not in POWER_GROUPS + ("Total",):
            continue
        match = POWER_ROW.match(line)
        try:
            values = [float(value) * scale for value in match.group(2).split()]
        except (AttributeError, ValueError):
            raise BenchError(f"power at {corner}: row not read from {line!r}")
        if name in rows or not all(math.isfinite(value) and value >= 0 for value in values):
            raise BenchError(f"power at {corner}: row not read from {line!r}")
        rows[name] = values
    missing = [name for name in POWER_GROUPS + ("Total",) if name not in rows]
    if missing:
        raise BenchError(f"power at {corner}: no row for " + ", ".join(missing))

    internal, switching, leakage, total = rows["Total"]
    if total <= 0:
        raise BenchError(f"power at {corner}: total power is not positive")
    sums = [sum(rows[name][column] for name in POWER_GROUPS) for column in range(4)]
    sums.append(internal + switching + leakage)
    for value, expected in zip(sums, rows["Total"] + [total]):
        if not math.isclose(value, expected, rel_tol=1e-3, abs_tol=1e-4 * total):
            raise BenchError(f"power at {corner}: the power table does not add up")
    return {"total_mw": total, "internal_mw": internal, "switching_mw": switching,
            "leakage_mw": leakage, "activity": activity, "duty": duty, "period_ns": period}


def parse_route(text):
    """The detailed router's last count of violations; a log that never finished routing fails."""
    if ROUTED not in text:
        raise BenchError("detailed route did not complete")
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise BenchError("detailed route log gives no violation count")
    return int(counts[-1])


def run(command, log, limit, env=None):
    with open(log, "w") as output:
        try:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, cwd=ROOT,
                                    env=env, timeout=limit)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{command[-1]} timed out after {limit} s, see {log}")
    if result.returncode:
        tail = "".join(Path(log).read_text().splitlines(keepends=True)[-20:])
        raise BenchError(f"{command[-1]} failed with code {result.returncode}, see {log}\n{tail}")
    return Path(log).read_text()


def main():
    require_tools()
    work = work_folder()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    make = ["make", "-f", str(MAKEFILE), f"WORK={work}", f"NUM_CORES={NUM_CORES}"]
    start = time.monotonic()

    run(make + ["all"], work / "flow.log", FLOW_LIMIT_S)
    route_log = work / "logs" / "asap7" / DESIGN / "base" / "5_2_route.log"
    try:
        violations = parse_route(route_log.read_text())
    except OSError as error:
        raise BenchError(f"cannot read the detailed route log: {error}")

    timing = {}
    for corner in CORNERS:
        text = run(make + [f"timing_{corner}"], work / f"timing_{corner}.log", TIMING_LIMIT_S)
        timing[corner] = parse_timing(text, corner)

    text = run(make + [f"power_{POWER_CORNER}"], work / f"power_{POWER_CORNER}.log", TIMING_LIMIT_S)
    power = parse_power(text)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow_wall_s = {time.monotonic() - start:.0f}")
    for corner in CORNERS:
        print(f"setup_{corner}_ns = {timing[corner]['setup_ns']:.4f}")
        print(f"hold_{corner}_ns = {timing[corner]['hold_ns']:.4f}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {worst_slack(timing[corner]):.4f}")
    print(f"route_violations = {violations}")
    print(f"logic_area_um2 = {timing['slow']['area_um2']:.2f}")
    print(f"logic_cells = {timing['slow']['cells']}")
    print(f"logic_power_mw = {power['total_mw']:.5f}")
    for part in POWER_PARTS:
        print(f"logic_power_{part}_mw = {power[part + '_mw']:.5f}")
    print(f"logic_power_activity = {power['activity']:g}")
    print(f"logic_power_duty = {power['duty']:g}")
    print(f"logic_power_clock_ns = {power['period_ns']:.4f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
