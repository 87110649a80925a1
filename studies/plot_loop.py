#!/usr/bin/env python3
"""Band table, tuning curve and lock transient plots from a loop bench run folder."""
import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure import waves
from measure.runs import TREF


def tuning(record, corner, out):
    table = np.array(record["bands"]["hz"]) / 1e9
    fig, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    codes = np.arange(len(table))
    for column, name in enumerate(("vlo", "vref", "vhi")):
        left.plot(codes, table[:, column], "o-", markersize=2.5, label=name)
    left.axhspan(4.6, 5.4, color="0.9", zorder=0)
    left.set_xlabel("band code")
    left.set_ylabel("frequency (GHz)")
    left.set_title(f"Bands at mid trim, {corner}, schematic", fontsize=9)
    left.legend(fontsize=8)
    left.grid(alpha=0.3)

    curve = record["tuning"]
    for trim, hz in curve["hz"].items():
        right.plot(curve["vhold_v"], np.array(hz) / 1e9, "o-", markersize=2.5, label=f"trim {trim}")
    right.set_xlabel("vhold (V)")
    right.set_title(f"Band {curve['band']}, {corner}, schematic", fontsize=9)
    right.legend(fontsize=8)
    right.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def phase_track(folder, name):
    """Phase error of each divided edge against its reference edge, in percent of the period, from one run."""
    data = waves.read_table(folder / f"{name}.txt")
    half = data["v(ref)"].max() / 2
    reference = waves.crossings(data["time"], data["v(ref)"], half)
    divided = waves.crossings(data["time"], data["v(fdiv)"], half)
    times, errors = waves.phase_errors(reference, divided)
    closed = errors < TREF
    return times[closed] * 1e9, 100 * errors[closed] / TREF


def lock(folder, corner, out):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.4), dpi=100)
    top.plot(*phase_track(folder, "settle"), ".-", markersize=2)
    top.set_title(f"Settling run, behavioural ring and divider, {corner}, schematic", fontsize=9)
    top.set_xlabel("time (ns)")
    for name, label in (("hold", "at the lock phase"), ("step", "a quarter period ahead")):
        times, errors = phase_track(folder, name)
        bottom.plot(times - times[0], errors, "o-", markersize=2.5, label=label)
    bottom.set_title(f"Transistor loop from the lock point, {corner}, schematic", fontsize=9)
    bottom.set_xlabel("time from the first divided edge (ns)")
    bottom.legend(fontsize=8)
    for axes in (top, bottom):
        axes.set_ylabel("phase error (% of Tref)")
        axes.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the loop bench's run folder")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    record = json.loads((args.folder / "blocks.json").read_text())
    tuning(record, args.corner, args.out / f"tuning_{args.corner}.png")
    lock(args.folder, args.corner, args.out / f"lock_{args.corner}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
