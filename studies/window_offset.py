#!/usr/bin/env python3
"""Trip points of the window comparators under threshold mismatch, one seed a run, at one corner."""
import argparse
import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import duty_bench
from measure import deck, runs, waves
from measure.runs import RunError, TREF
from measure.waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent

# 2 mV a reference cycle, over four sigma either side of a tap at 12 mV one sigma
SPAN = 0.05
CYCLES = 50
START = 1.0e-9
UPPER = 0.59
LOWER = 0.41


def trip_level(time, ramp, decision, level):
    """Held voltage at the rising edge after which the decision stays high to the end of the run.

    The latches power up in either state, so an edge in the first cycles says nothing."""
    time, decision = np.asarray(time, float), np.asarray(decision, float)
    found = waves.crossings(time, decision, level, "rise")
    if found.size == 0 or decision[-1] < level:
        raise MeasureError("the decision does not end high")
    if np.any(waves.crossings(time, decision, level, "fall") > found[-1]):
        raise MeasureError("the decision falls after its last rise")
    return float(np.interp(found[-1], time, ramp))


def body(corner, cell):
    """Two copies of one seed's window block, one on a rising ramp through the upper tap and one on a falling
    ramp through the lower tap, each behind a sampler-sized hold capacitor."""
    vdd = corner.vdd
    stop = START + CYCLES * TREF
    text = runs.supplies(ramp=False) + runs.clock("ref", START)
    for name, centre, sign in (("upper", UPPER * vdd, 1), ("lower", LOWER * vdd, -1)):
        first, last = centre - sign * SPAN, centre + sign * SPAN
        text += f"Vramp_{name} ramp_{name} 0 pwl(0 {first:.5f} {START:.4e} {first:.5f} {stop:.4e} {last:.5f})\n"
        text += f"Rramp_{name} ramp_{name} hold_{name} 1k\nChold_{name} hold_{name} 0 {{100f*cfactor}}\n"
        text += f"Xwindow_{name} ref hold_{name} above_{name} below_{name} vdd 0 {cell}\n"
        text += f"Cabove_{name} above_{name} 0 1f\nCbelow_{name} below_{name} 0 1f\n"
        text += f".ic v(xwindow_{name}.upper_tap)={UPPER * vdd:.5f} v(xwindow_{name}.lower_tap)={LOWER * vdd:.5f}\n"
        text += f".ic v(hold_{name})={first:.5f}\n"
    return text, stop


def one_seed(corner, seed):
    cells = duty_bench.subcircuits(corner.netlist)
    generator = np.random.default_rng(seed)
    cell = f"window_seed{seed}"
    copy = duty_bench.mismatched_copy(cells, "window", cell, lambda sigma: generator.normal(0.0, sigma))
    text, stop = body(corner, cell)
    vectors = ["v(hold_upper)", "v(above_upper)", "v(hold_lower)", "v(below_lower)"]
    data = corner.run(f"offset{seed:02d}", copy + text, vectors, stop)
    half = corner.vdd / 2
    upper = trip_level(data["time"], data["v(hold_upper)"], data["v(above_upper)"], half)
    lower = trip_level(data["time"], data["v(hold_lower)"], data["v(below_lower)"], half)
    return 1e3 * (upper - UPPER * corner.vdd), 1e3 * (lower - LOWER * corner.vdd)


def spread(seeds, offsets):
    """Mean, sigma and worst seed of one comparator's offsets, the worst having the largest offset either way."""
    seeds, offsets = list(seeds), np.asarray(offsets, float)
    if offsets.ndim != 1 or offsets.size < 2 or offsets.size != len(seeds):
        raise MeasureError("need one offset for each of two or more seeds")
    if not np.all(np.isfinite(offsets)):
        raise MeasureError("an offset is not finite")
    return {"mean": float(offsets.mean()), "sigma": float(offsets.std(ddof=1)),
            "worst_seed": seeds[int(np.argmax(np.abs(offsets)))]}


def summary(seeds, upper, lower):
    """Both comparators' spreads, each with the inward seed, whose trip lies nearest vmid."""
    result = {"upper": spread(seeds, upper), "lower": spread(seeds, lower)}
    result["upper"]["inward_seed"] = list(seeds)[int(np.argmin(upper))]
    result["lower"]["inward_seed"] = list(seeds)[int(np.argmax(lower))]
    return result


def revision():
    """Short hash of HEAD, marked when the block or this study differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode or not head.stdout.strip():
        raise RunError("no git revision for the record")
    status = subprocess.run(["git", "status", "--porcelain", "spice/window.sp", "studies/window_offset.py"],
                            cwd=ROOT, capture_output=True, text=True)
    return head.stdout.strip() + ("+changes" if status.stdout.strip() else "")


def record(path, corner, entry, seeds, upper, lower, result, cpu):
    """Writes this corner's trip offsets (in volts) into the record, keeping the other corners'."""
    data = json.loads(path.read_text()) if path.exists() else {}
    data["generator"] = "studies/window_offset.py --record (make window-offset), generated"
    data["sigma_one_fin_v"] = duty_bench.SIGMA_ONE_FIN
    data["tap_fraction"] = {"upper": UPPER, "lower": LOWER}
    corners = data.setdefault("corners", {})
    corners[corner] = {
        "vdd_v": entry["vdd"], "temp_c": entry["temp"], "revision": revision(), "cpu_s": round(cpu, 1),
        "seeds": list(seeds),
        "upper_offset_v": [round(1e-3 * value, 7) for value in upper],
        "lower_offset_v": [round(1e-3 * value, 7) for value in lower]}
    for name in ("upper", "lower"):
        corners[corner][name] = {"mean_v": round(1e-3 * result[name]["mean"], 7),
                                 "sigma_v": round(1e-3 * result[name]["sigma"], 7),
                                 "worst_seed": result[name]["worst_seed"],
                                 "inward_seed": result[name]["inward_seed"]}
    data["corners"] = dict(sorted(corners.items()))
    path.write_text(json.dumps(data, indent=1) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", type=int, default=16)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--folder", type=Path, default=ROOT / "build/window_offset")
    parser.add_argument("--record", type=Path, help="json record to update with this corner's offsets")
    args = parser.parse_args()
    if args.seeds < 2:
        parser.error("a sigma needs two or more seeds")
    folder = args.folder / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    entry = deck.corner(args.corner)
    deck.spiceinit(folder)
    (folder / "header.spice").write_text(deck.header(entry))
    blocks = [ROOT / "spice/window.sp"]
    (folder / "cells.spice").write_text("".join(path.read_text() for path in blocks))
    os.environ.update(SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                      SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(entry["vdd"]), SIGNOFF_TEMP=str(entry["temp"]),
                      SIGNOFF_RFACTOR=str(entry["params"]["rfactor"]), SIGNOFF_CFACTOR=str(entry["params"]["cfactor"]),
                      SIGNOFF_CWIRE=str(entry["params"]["cwire"]), SIGNOFF_CORNER=args.corner,
                      SPICE_USERINIT_DIR=str(folder))
    corner = runs.Corner()
    corner.top = ""
    seeds = list(range(1, args.seeds + 1))
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        offsets = list(pool.map(lambda seed: one_seed(corner, seed), seeds))
    upper = [pair[0] for pair in offsets]
    lower = [pair[1] for pair in offsets]
    result = summary(seeds, upper, lower)

    for seed, first, second in zip(seeds, upper, lower):
        print(f"seed{seed:02d}_upper_mv = {first:.3f}")
        print(f"seed{seed:02d}_lower_mv = {second:.3f}")
    for name in ("upper", "lower"):
        print(f"{name}_mean_mv = {result[name]['mean']:.3f}")
        print(f"{name}_sigma_mv = {result[name]['sigma']:.3f}")
        print(f"{name}_worst_seed = {result[name]['worst_seed']}")
        print(f"{name}_inward_seed = {result[name]['inward_seed']}")
    cpu = corner.cpu()
    print(f"cpu_s = {cpu:.1f}")
    if args.record:
        record(args.record, args.corner, entry, seeds, upper, lower, result, cpu)
        print(f"record {args.record}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, MeasureError, OSError, ValueError) as error:
        print(f"window offset failed: {error}", file=sys.stderr)
        sys.exit(1)
