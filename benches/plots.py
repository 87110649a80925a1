#!/usr/bin/env python3
"""Tuning-curve and lock-transient plots from a loop bench run folder."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import measure  # noqa: E402


def figures(folder):
    values = {}
    for line in (folder / "figures.txt").read_text().splitlines():
        name, value = line.split("=")
        values[name.strip()] = float(value)
    return values


def tuning(folder, corner, out):
    values = figures(folder)
    codes = np.arange(32)
    table = [values[f"band{code:02d}_ghz"] for code in codes]
    plt.figure(figsize=(5, 3.2), dpi=100)
    plt.plot(codes, table, "o-", markersize=3, label="vmid, mid trim")
    band = int(values["band"])
    plt.errorbar([band], [values["fine_mid_ghz"]],
                 yerr=[[values["fine_mid_ghz"] - values["fine_low_ghz"]], [values["fine_high_ghz"] - values["fine_mid_ghz"]]],
                 fmt="s", color="C3", capsize=4, label=f"fine window, band {band}")
    plt.axhspan(4.6, 5.4, color="0.9", zorder=0)
    plt.xlabel("band code")
    plt.ylabel("frequency (GHz)")
    plt.title(f"Band table, {corner}, schematic")
    plt.legend(fontsize=8)
    plt.grid(alpha=0.3)
    plt.tight_layout()
    plt.savefig(out)
    plt.close()


def lock(folder, corner, out):
    settle = measure.read_table(folder / "loop_settle.txt")
    tail = measure.read_table(folder / "loop_tail.txt")
    split = settle["time"][-1]
    half = max(settle["v(ref)"].max(), tail["v(ref)"].max()) / 2
    reference = np.concatenate([measure.crossings(settle["time"], settle["v(ref)"], half),
                                split + measure.crossings(tail["time"], tail["v(ref)"], half)])
    divided = np.concatenate([measure.crossings(settle["time"], settle["v(fdiv)"], half),
                              split + measure.crossings(tail["time"], tail["v(fdiv)"], half)])
    times, errors = measure.phase_errors(reference, divided)
    closed = errors < loop.TREF
    times, errors = times[closed], errors[closed]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4), dpi=100, sharex=True)
    top.plot(times * 1e9, 100 * errors / loop.TREF, ".-", markersize=2)
    top.set_ylabel("phase error (% of Tref)")
    top.grid(alpha=0.3)
    top.set_title(f"Closed transistor loop, {corner}, schematic")
    bottom.plot(settle["time"] * 1e9, settle["v(xdut.vhold)"], lw=0.8)
    bottom.plot((split + tail["time"]) * 1e9, tail["v(xdut.vhold)"], lw=0.8)
    bottom.set_ylabel("vhold (V)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.3)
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
    tuning(args.folder, args.corner, args.out / f"tuning_{args.corner}.png")
    lock(args.folder, args.corner, args.out / f"lock_{args.corner}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
