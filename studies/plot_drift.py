#!/usr/bin/env python3
"""The model's drift case on one diagonal with and without band steps, and its lock transient from reset."""
import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
from model import drift  # noqa: E402
from model.logic import CTRL, Logic, STATE_NAMES  # noqa: E402
from model.loop import RATIO_FIELD  # noqa: E402
from model.params import load  # noqa: E402
from model.plant import Plant  # noqa: E402

START = (-40, 0.665)
END = (125, 0.735)
LOCK_CYCLES = 700
DECIMATE = 16


def drift_plot(folder, out):
    start = drift.read_record(folder / f"{drift.record_name(*START)}.json", *START)
    end = drift.read_record(folder / f"{drift.record_name(*END)}.json", *END)
    line = drift.Drift(start, end)
    fig, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 5.6), dpi=90, sharex=True,
                                              gridspec_kw={"height_ratios": [2.2, 1.4, 0.8]})
    for steps, colour, label in ((False, "tab:red", "step enable clear"), (True, "tab:blue", "step enable set")):
        result, trace = drift.run_case(start, end, steps)
        first = len(trace["x"]) - drift.DRIFT_CYCLES - drift.DWELL_CYCLES
        cycles = np.arange(len(trace["x"])) - first + 1
        microseconds = cycles / load(start).fref * 1e6
        shown = slice(0, None, DECIMATE)
        top.plot(microseconds[shown], trace["vhold"][shown], color=colour, lw=0.8, label=label)
        middle.step(microseconds[shown], trace["band"][shown], color=colour, lw=0.9, where="post")
        bottom.step(microseconds[shown], trace["lock"][shown] + (0.04 if steps else 0), color=colour, lw=0.9,
                    where="post")
        print(f"{'steps' if steps else 'fixed'}: held {result['held']}, steps {result['steps']}, "
              f"vhold {result['vhold_min_v']:.4f} to {result['vhold_max_v']:.4f} V"
              + (f", lock lost at {result['loss_us']:.2f} us" if "loss_us" in result else ""))

    # taps along the drift
    x = np.linspace(0, 1, 50)
    times = np.concatenate([[-2], x * drift.DRIFT_CYCLES / load(start).fref * 1e6])
    for name, style in (("vlo", "k-"), ("vhi", "k-"), ("window_low", "k:"), ("window_high", "k:")):
        levels = [getattr(line.params(value), name) for value in x]
        top.plot(times, [levels[0]] + levels, style, lw=0.7)
    top.set_ylabel("vhold (V)")
    top.legend(fontsize=8, loc="lower left")
    top.set_title(f"Model on transistor records, typical process, {START[0]} C {START[1]} V to "
                  f"{END[0]} C {END[1]} V in 100 us", fontsize=9)
    middle.set_ylabel("band")
    middle.yaxis.set_major_locator(MaxNLocator(integer=True))
    bottom.set_ylabel("lock")
    bottom.set_yticks([0, 1])
    bottom.set_xlabel("time from the start of the drift (us)")
    for axis in (top, middle, bottom):
        axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def lock_plot(path, out):
    record = json.loads(Path(path).read_text())
    params = load(record)
    plant = Plant(params)
    logic = Logic()
    logic.write(CTRL, RATIO_FIELD[16])
    pins = {"phase": plant.johnson, "early": 0, "above": 0, "below": 0}
    trace = {name: [] for name in ("vhold", "band", "trim", "lock", "state")}
    for _ in range(LOCK_CYCLES):
        outputs = logic.clock(pins["phase"], pins["early"], pins["above"], pins["below"])
        pins = plant.cycle(outputs)
        trace["vhold"].append(plant.vhold)
        for name in ("band", "trim", "lock", "state"):
            trace[name].append(outputs[name])
    microseconds = np.arange(1, LOCK_CYCLES + 1) / params.fref * 1e6

    fig, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 5), dpi=90, sharex=True,
                                              gridspec_kw={"height_ratios": [2, 1.5, 0.8]})
    top.plot(microseconds, trace["vhold"], lw=0.8)
    for name in ("vlo", "vref", "vhi"):
        top.axhline(getattr(params, name), color="k", lw=0.6, ls=":")
    states = np.array(trace["state"])
    for index in np.flatnonzero(np.diff(states)) + 1:
        top.axvline(microseconds[index], color="0.6", lw=0.6)
        top.text(microseconds[index], top.get_ylim()[1], STATE_NAMES[states[index]], rotation=90,
                 fontsize=7, va="top", ha="right")
    top.set_ylabel("vhold (V)")
    top.set_title(f"Model lock from reset at N = 16, {params.corner}, from the schematic's blocks record", fontsize=9)
    middle.step(microseconds, trace["band"], where="post", label="band")
    middle.step(microseconds, trace["trim"], where="post", label="trim")
    middle.set_ylabel("code")
    middle.yaxis.set_major_locator(MaxNLocator(integer=True))
    middle.legend(fontsize=8)
    bottom.step(microseconds, trace["lock"], where="post")
    bottom.set_ylabel("lock")
    bottom.set_yticks([0, 1])
    bottom.set_xlabel("time from reset (us)")
    for axis in (top, middle, bottom):
        axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)
    lock = trace["lock"].index(1) if 1 in trace["lock"] else None
    print(f"lock plot: band {trace['band'][-1]}, trim {trace['trim'][-1]}, "
          + (f"lock at {microseconds[lock]:.3f} us" if lock is not None else "no lock"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--records", type=Path, default=ROOT / "tests/cases")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/plots")
    args = parser.parse_args()
    drift_plot(args.records, args.out / "drift.png")
    lock_plot(args.records / "blocks_tt.json", args.out / "lock_model.png")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (drift.DriftError, ValueError, OSError) as error:
        print(f"drift plots failed: {error}", file=sys.stderr)
        sys.exit(1)
