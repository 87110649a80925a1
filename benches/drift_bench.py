#!/usr/bin/env python3
"""Drift bench: the model's loop, calibrated at one extreme of temperature and supply, moved while locked
to the opposite extreme on the committed transistor records of the typical process. The cases with band steps
run again with the window comparators' trip points of the worst seeds of the window-offset study."""
import argparse
import json
import os
import sys
import time
from pathlib import Path

from model import drift

ROOT = Path(__file__).resolve().parent.parent

DIAGONALS = (((-40, 0.665), (125, 0.735)), ((-40, 0.735), (125, 0.665)))
SHOWN = ("held", "locked_end", "steps", "vhold_min_v", "vhold_max_v", "margin_vlo_v", "margin_vhi_v",
         "step_phase_ui_max", "pending_us", "loss_us", "loss_vhold_v", "loss_band", "loss_temp_c", "loss_vdd_v")


def cases():
    for start, end in DIAGONALS:
        yield start, end
        yield end, start


def case_name(start, end, steps, part=""):
    first, second = (drift.record_name(*extreme).removeprefix("drift_") for extreme in (start, end))
    return f"{first}_to_{second}_{'steps' if steps else 'fixed'}{part}"


def worst_trips(path):
    """Trip offsets (upper, lower) in volts of the seeds at the ends of each comparator's spread, by corner
    of the window-offset study: the lowest and highest upper trip and the lowest and highest lower trip."""
    try:
        study = json.loads(Path(path).read_text())
        chosen = {}
        for corner, result in sorted(study["corners"].items()):
            numbers, upper, lower = result["seeds"], result["upper_offset_v"], result["lower_offset_v"]
            if not len(numbers) == len(upper) == len(lower):
                raise ValueError(f"{corner} lists {len(numbers)} seeds, {len(upper)} upper and {len(lower)} lower")
            seeds = {int(number): (float(first), float(second)) for number, first, second in zip(numbers, upper, lower)}
            if len(seeds) < 2:
                raise ValueError(f"{corner} holds {len(seeds)} seeds")
            for side in (0, 1):
                for pick in (min, max):
                    seed = pick(seeds, key=lambda number: (seeds[number][side], number))
                    chosen[f"_{corner}_seed{seed}"] = seeds[seed]
    except OSError as error:
        raise drift.DriftError(f"cannot read {path}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError) as error:
        raise drift.DriftError(f"{path} is not a window-offset record: {error!r}") from None
    for part, trips in chosen.items():
        if not all(abs(value) < 0.2 for value in trips):
            raise drift.DriftError(f"{path}: trip offsets {trips} of {part[1:]} are not in volts")
    return chosen


def run(folder, study):
    extremes = {extreme for pair in DIAGONALS for extreme in pair}
    records = {extreme: drift.read_record(folder / f"{drift.record_name(*extreme)}.json", *extreme)
               for extreme in sorted(extremes)}
    parts = {"": (0.0, 0.0), **worst_trips(study)}
    results = {}
    for steps in (True, False):
        for start, end in cases():
            for part, trips in parts.items() if steps else [("", (0.0, 0.0))]:
                results[case_name(start, end, steps, part)], _ = drift.run_case(
                    records[start], records[end], steps, trips=trips)
    return results


def summary(results):
    stepped = [result for name, result in results.items() if "_steps" in name]
    fixed = [result for name, result in results.items() if "_fixed" in name]
    figures = {"locked_with_steps": min(result["held"] for result in stepped),
               "locked_without_steps": min(result["held"] for result in fixed),
               "steps_max": max(result["steps"] for result in stepped)}

    # a case that never locked at its start has no margin, so margin_v is left out and its row fails
    if all(result["calibrated"] for result in stepped):
        figures["margin_v"] = min(result["margin_v"] for result in stepped)
        figures["step_phase_ui_max"] = max(result["step_phase_ui_max"] for result in stepped)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--records", type=Path, default=ROOT / "tests/cases")
    parser.add_argument("--study", type=Path, default=ROOT / "tests/cases/window_offset.json",
                        help="the window-offset record whose worst seeds set the comparators' trip points")
    parser.add_argument("--json", type=Path, help="write every case's figures here")
    args = parser.parse_args()

    results = run(args.records, args.study)
    for name, result in results.items():
        for key in SHOWN:
            if key in result:
                print(f"{name}_{key} = {result[key]:.6g}")
    for name, value in summary(results).items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {time.process_time():.6g}")

    target = args.json or (Path(os.environ["SIGNOFF_DIR"]) / "drift.json" if os.environ.get("SIGNOFF_DIR") else None)
    if target:
        target.write_text(json.dumps(results, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (drift.DriftError, ValueError, OSError) as error:
        print(f"drift bench failed: {error}", file=sys.stderr)
        sys.exit(1)
