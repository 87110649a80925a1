#!/usr/bin/env python3
"""Phase noise by source, free-running and closed-loop, from a blocks record with a noise entry."""
import argparse
import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model import noise  # noqa: E402

LABELS = {"ring": "ring", "vtoi": "V-to-I", "bias": "bias mirror", "vref": "vref tap", "filter": "R1, R2, PWM, vmid",
          "sampler": "kT/C2 sampled", "edges": "reference, PFD, divider", "buffer": "output buffer"}
FREE = ("ring", "vtoi", "bias", "vref", "edges", "buffer")
COLORS = dict(zip(noise.SOURCES, plt.rcParams["axes.prop_cycle"].by_key()["color"]))


def dbc(density, carrier):
    return 10 * np.log10(np.maximum((2 * math.pi * carrier) ** 2 * density / 2, 1e-30))


def plot(record, out, flicker_scale=1.0):
    loop, _ = noise.lock_loop(record)
    carrier = noise.RATIO * loop.fref
    hz = np.geomspace(1e5, loop.fref / 2, 300)
    parts = noise.spectra(record, loop, hz, flicker_scale)
    jitter = noise.figures(record, flicker_scale, loop)
    corner = record["corner"]

    fig, (free, closed) = plt.subplots(1, 2, figsize=(9, 3.8), dpi=90, sharey=True)
    for name in FREE:
        free.semilogx(hz, dbc(parts[name][0], carrier), color=COLORS[name], label=LABELS[name])
    free.semilogx(hz, dbc(sum(parts[name][0] for name in FREE), carrier), "k", linewidth=1.6, label="total")
    for name in noise.SOURCES:
        closed.semilogx(hz, dbc(parts[name][1], carrier), color=COLORS[name],
                        label=f"{LABELS[name]}, {jitter[f'jitter_{name}_ps']:.2f} ps")
    closed.semilogx(hz, dbc(sum(parts[name][1] for name in noise.SOURCES), carrier), "k", linewidth=1.6,
                    label=f"total, {jitter['jitter_ps']:.2f} ps")
    for axis, title in ((free, "free-running"), (closed, "closed loop")):
        axis.axvspan(noise.LOW_HZ, noise.HIGH_HZ, color="0.93", zorder=0)
        axis.set_xlabel("offset (Hz)")
        axis.set_title(f"{title}, {corner}, {carrier / 1e9:.1f} GHz", fontsize=9)
        axis.grid(alpha=0.3, which="both")
        axis.legend(fontsize=6.5, loc="lower left")
    free.set_ylabel("phase noise (dBc/Hz)")
    free.set_ylim(-170, -60)
    fig.text(0.5, 0.005, "model estimate from transistor sensitivities and .noise; flicker from BSIM-CMG default "
             "noise parameters; jitter integrated 1 to 100 MHz", ha="center", fontsize=6.5)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out, pil_kwargs={"optimize": True})
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", type=Path, help="blocks.json of one corner")
    parser.add_argument("--out", type=Path, default=Path("doc/plots/phase_noise_ss.png"))
    parser.add_argument("--flicker-scale", type=float, default=1.0)
    args = parser.parse_args()
    try:
        record = json.loads(args.record.read_text())
        args.out.parent.mkdir(parents=True, exist_ok=True)
        plot(record, args.out, args.flicker_scale)
    except (OSError, ValueError) as error:
        print(f"plot_noise failed: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
