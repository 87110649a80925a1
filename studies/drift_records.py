#!/usr/bin/env python3
"""Blocks record on transistors at one extreme of temperature and supply on the typical process.

The record feeds the model's drift case. Its tuning curve is measured on the band that the model's
calibration picks at the same extreme, so the case can start there.
"""
import argparse
import json
import os
import subprocess
import sys
import time
from pathlib import Path

from benches import blocks_bench
from measure import deck, runs
from measure.runs import RunError
from measure.waves import MeasureError
from model.drift import record_name

ROOT = Path(__file__).resolve().parent.parent

EXTREMES = ((-40, 0.665), (-40, 0.735), (125, 0.665), (125, 0.735))


def corner_at(folder, temp, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    deck.spiceinit(folder)
    typical = deck.corner("tt")
    (folder / "header.spice").write_text(deck.header(typical, temp, vdd))
    cells = sorted(path for path in (ROOT / "spice").glob("*.sp") if path.stem not in ("sigwren", "junction"))
    (folder / "cells.spice").write_text("".join(path.read_text() for path in cells))
    os.environ.update(SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                      SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp),
                      SIGNOFF_RFACTOR=str(typical["params"]["rfactor"]),
                      SIGNOFF_CFACTOR=str(typical["params"]["cfactor"]),
                      SIGNOFF_CWIRE=str(typical["params"]["cwire"]), SIGNOFF_CORNER=f"tt_{temp:g}C_{vdd:g}V",
                      SPICE_USERINIT_DIR=str(folder))
    return runs.Corner()


def every_extreme(args):
    """Each extreme in its own process, since a Corner reads its conditions from the environment.
    Two run at once with one ngspice each."""
    args.folder.mkdir(parents=True, exist_ok=True)
    pending = list(EXTREMES)
    running = []
    failed = []
    while pending or running:
        while pending and len(running) < 2:
            temp, vdd = pending.pop(0)
            log = args.folder / f"{record_name(temp, vdd)}.txt"
            command = [sys.executable, "-m", "studies.drift_records", f"--temp={temp:g}", f"--vdd={vdd:g}",
                       "--folder", str(args.folder), "--out", str(args.out)]
            with open(log, "w") as handle:
                process = subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT,
                                           env={**os.environ, "SIGWREN_WORKERS": "1"})
            running.append((process, log))
        time.sleep(2)
        for process, log in [job for job in running if job[0].poll() is not None]:
            running.remove((process, log))
            if process.returncode:
                failed.append(log)
            print(log.read_text(), end="")
    if failed:
        print(f"drift records failed: {', '.join(str(log) for log in failed)}", file=sys.stderr)
        return 1
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--temp", type=float, help="temperature in C (default every extreme)")
    parser.add_argument("--vdd", type=float, help="supply in V")
    parser.add_argument("--folder", type=Path, default=ROOT / "build/drift")
    parser.add_argument("--out", type=Path, default=ROOT / "tests/cases")
    args = parser.parse_args()
    if args.temp is None and args.vdd is None:
        return every_extreme(args)
    if args.temp is None or args.vdd is None:
        parser.error("give both --temp and --vdd, or neither")
    name = record_name(args.temp, args.vdd)

    corner = corner_at(args.folder / name, args.temp, args.vdd)
    record, extras, calibration = blocks_bench.measure_record(corner)
    record["generator"] = (f"studies/drift_records.py --temp {args.temp:g} --vdd {args.vdd:g} "
                           "(make drift-tables), typical process")
    record["corner"] = corner.name
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / f"{name}.json").write_text(json.dumps(record, indent=1) + "\n")

    print(f"record {args.out / name}.json")
    figures = blocks_bench.oscillator_figures(record)
    figures["band"] = record["tuning"]["band"]
    figures["trim"] = calibration["trim"]
    if calibration["vlock_v"] is not None:
        figures["vlock_v"] = calibration["vlock_v"]
    figures["kd_v_per_rad"] = runs.detector_gain(record["detector"])
    figures.update(extras)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    print(f"cpu_s = {corner.cpu():.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, MeasureError, ValueError, KeyError, OSError, ImportError) as error:
        print(f"drift record failed: {error}", file=sys.stderr)
        sys.exit(1)
