#!/usr/bin/env python3
"""Trip points of the window comparators under threshold mismatch, one seed a run, at one corner."""
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck  # noqa: E402
import duty  # noqa: E402
import measure  # noqa: E402
import runs  # noqa: E402
from measure import MeasureError  # noqa: E402
from runs import TREF, RunError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SPAN = 0.07
CYCLES = 70
START = 1.0e-9


def trip_level(time, ramp, decision, level):
    """Held voltage at the rising edge after which the decision stays high to the end of the run.

    The latches power up in either state, so an edge in the first cycles says nothing."""
    time, decision = np.asarray(time, float), np.asarray(decision, float)
    found = measure.crossings(time, decision, level, "rise")
    if found.size == 0 or decision[-1] < level:
        raise MeasureError("the decision does not end high")
    if np.any(measure.crossings(time, decision, level, "fall") > found[-1]):
        raise MeasureError("the decision falls after its last rise")
    return float(np.interp(found[-1], time, ramp))


def body(corner, cell):
    """Two copies of one seed's window block, one on a rising ramp through the upper tap and one on a falling
    ramp through the lower tap, each behind a sampler-sized hold capacitor."""
    vdd = corner.vdd
    stop = START + CYCLES * TREF
    text = runs.supplies(ramp=False) + runs.clock("ref", START)
    for name, centre, sign in (("upper", 0.59 * vdd, 1), ("lower", 0.41 * vdd, -1)):
        first, last = centre - sign * SPAN, centre + sign * SPAN
        text += f"Vramp_{name} ramp_{name} 0 pwl(0 {first:.5f} {START:.4e} {first:.5f} {stop:.4e} {last:.5f})\n"
        text += f"Rramp_{name} ramp_{name} hold_{name} 1k\nChold_{name} hold_{name} 0 {{100f*cfactor}}\n"
        text += f"Xwindow_{name} ref hold_{name} above_{name} below_{name} vdd 0 {cell}\n"
        text += f"Cabove_{name} above_{name} 0 1f\nCbelow_{name} below_{name} 0 1f\n"
        text += f".ic v(xwindow_{name}.upper_tap)={0.59 * vdd:.5f} v(xwindow_{name}.lower_tap)={0.41 * vdd:.5f}\n"
        text += f".ic v(hold_{name})={first:.5f}\n"
    return text, stop


def one_seed(corner, seed):
    cells = duty.subcircuits(corner.netlist)
    generator = np.random.default_rng(seed)
    cell = f"window_seed{seed}"
    copy = duty.mismatched_copy(cells, "window", cell, lambda sigma: generator.normal(0.0, sigma))
    text, stop = body(corner, cell)
    vectors = ["v(hold_upper)", "v(above_upper)", "v(hold_lower)", "v(below_lower)"]
    data = corner.run(f"offset{seed:02d}", copy + text, vectors, stop)
    half = corner.vdd / 2
    upper = trip_level(data["time"], data["v(hold_upper)"], data["v(above_upper)"], half)
    lower = trip_level(data["time"], data["v(hold_lower)"], data["v(below_lower)"], half)
    return 1e3 * (upper - 0.59 * corner.vdd), 1e3 * (lower - 0.41 * corner.vdd)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", type=int, default=20)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--folder", type=Path, default=ROOT / "build/window_offset")
    args = parser.parse_args()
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
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        offsets = list(pool.map(lambda seed: one_seed(corner, seed), range(1, args.seeds + 1)))
    upper = np.array([pair[0] for pair in offsets])
    lower = np.array([pair[1] for pair in offsets])
    for seed, (first, second) in enumerate(offsets, start=1):
        print(f"seed{seed:02d}_upper_mv = {first:.3f}")
        print(f"seed{seed:02d}_lower_mv = {second:.3f}")
    print(f"upper_mean_mv = {upper.mean():.3f}")
    print(f"upper_sigma_mv = {upper.std(ddof=1):.3f}")
    print(f"lower_mean_mv = {lower.mean():.3f}")
    print(f"lower_sigma_mv = {lower.std(ddof=1):.3f}")
    print(f"cpu_s = {corner.cpu():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, MeasureError, OSError, ValueError) as error:
        print(f"window offset failed: {error}", file=sys.stderr)
        sys.exit(1)
