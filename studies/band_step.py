#!/usr/bin/env python3
"""One band step toward the centre in the closed transistor loop, with the window comparators on vhold."""
import argparse
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from benches import loop_bench
from measure import deck, runs, waves
from measure.runs import RunError
from measure.waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent
RATIO = 16
UI = 100e-12
LOCKED_CYCLES = 30
AFTER_CYCLES = 30
MEAN_CYCLES = 6
ERROR_BAND = 0.02
DRIFT_SPAN = 0.06

# The model puts band 30's lock point at ss about 15 mV under the transistor loop's, so the start is
# placed 25 mV outside its tap in the model.
MARGIN = 25e-3
STEP_DELAY = 60e-12
LEVEL_FRACTION = 0.1
VECTORS = ["v(ref)", "v(fdiv)", "v(clk_p)", "v(xdut.vhold)", "v(above)", "v(below)"]


class BenchError(RuntimeError):
    pass


# measurements

def edge_phases(edges, period):
    """Each edge's time less its count of periods from the first edge, so a train at exactly the period gives
    a constant. A gap or an extra edge would wrap the count, so every interval must lie within a quarter of
    the period."""
    edges = np.asarray(edges, dtype=float)
    if period <= 0:
        raise MeasureError("period must be positive")
    if edges.ndim != 1 or edges.size < 2:
        raise MeasureError("fewer than two edges")
    if not np.all(np.isfinite(edges)):
        raise MeasureError("an edge time is not finite")
    gaps = np.diff(edges)
    if np.any(gaps < 0.75 * period) or np.any(gaps > 1.25 * period):
        raise MeasureError(f"an edge interval of {gaps.min():.4g} to {gaps.max():.4g} s is off the period "
                           f"{period:.4g} s, so an edge is missing or extra")
    return edges - edges[0] - period * np.arange(edges.size)


def phase_moved(edges, period, before, after, least=4):
    """Mean edge phase in the after window less that in the before window, each window (start, stop).
    Positive means the edges moved later against a clock of exactly the period."""
    edges = np.asarray(edges, dtype=float)
    phases = edge_phases(edges, period)
    means = []
    for start, stop in (before, after):
        inside = (edges >= start) & (edges < stop)
        if np.count_nonzero(inside) < least:
            raise MeasureError(f"{np.count_nonzero(inside)} edges between {start:.4g} and {stop:.4g} s, "
                               f"fewer than {least}")
        means.append(float(np.mean(phases[inside])))
    return means[1] - means[0]


def cycle_levels(time, value, edges, vdd, lead):
    """Logic level of value at lead before each edge. A level within a tenth of vdd of neither rail fails."""
    time, value = waves._trace(time, value)
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise MeasureError("no edges to sample at")
    instants = edges - lead
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("an edge lies outside the waveform")
    levels = np.interp(instants, time, value)
    low, high = np.abs(levels) < 0.1 * vdd, np.abs(levels - vdd) < 0.1 * vdd
    if not np.all(low | high):
        bad = levels[~(low | high)][0]
        raise MeasureError(f"a level of {bad:.3g} V lies off both rails")
    return high.astype(int)


# scenario from the model

def bisect(error, low, high, steps):
    """Root of error between low and high, whose signs differ there."""
    for _ in range(steps):
        middle = (low + high) / 2
        if error(low) * error(middle) <= 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def lock_point(params, plant, band, trim, fref, ratio=RATIO, steps=60):
    """Held voltage at which the band runs at ratio times fref, None outside vlo to vhi."""
    target = ratio * fref
    error = lambda volts: plant.oscillator.frequency(band, trim, volts) - target  # noqa: E731
    if error(params.vlo) * error(params.vhi) > 0:
        return None
    return bisect(error, params.vlo, params.vhi, steps)


def drift_for(params, plant, band, trim, level, ratio=RATIO, steps=50):
    """Ring drift (a fraction of its frequency) that puts the band's lock point at level, None out of reach.
    A ring running fast by d locks like one at its own speed against a reference slower by 1 + d."""
    def error(drift):
        volts = lock_point(params, plant, band, trim, params.fref / (1 + drift), ratio)
        return None if volts is None else volts - level

    # bracket nearest zero drift on a grid, since far drifts leave the lock point out of range
    grid = sorted(np.linspace(-DRIFT_SPAN, DRIFT_SPAN, 49), key=abs)
    bracket = None
    for drift in grid:
        neighbour = drift + np.sign(drift or 1) * DRIFT_SPAN / 24
        here, there = error(drift), error(neighbour)
        if here is not None and there is not None and here * there <= 0:
            bracket = sorted((drift, neighbour))
            break
    if bracket is None:
        return None
    return bisect(error, *bracket, steps)


def scenario(record, ratio=RATIO):
    """Start band, end band and ring drift for a lock point just outside a tap at the calibrated codes.

    Each band next to the calibrated one is drifted until its lock point lies MARGIN outside a tap, and
    the neighbour toward the centre must then lock inside both taps by MARGIN. The least drift wins."""
    import model
    from model.params import load
    from model.plant import Plant

    params = load(record)
    plant = Plant(params)
    calibration = model.calibrate(record, ratio)
    if not calibration["locked"]:
        raise BenchError(f"the model does not lock at ratio {ratio}: {calibration}")
    low, high, trim = params.window_low, params.window_high, calibration["trim"]
    best = None
    for start in range(max(calibration["band"] - 1, 0), min(calibration["band"] + 2, 32)):
        for level, end in ((low - MARGIN, start - 1), (high + MARGIN, start + 1)):
            if not 0 <= end < 32:
                continue
            drift = drift_for(params, plant, start, trim, level, ratio)
            if drift is None:
                continue
            fref = params.fref / (1 + drift)
            start_v = lock_point(params, plant, start, trim, fref, ratio)
            end_v = lock_point(params, plant, end, trim, fref, ratio)
            if end_v is None or min(end_v - low, high - end_v) < MARGIN:
                continue
            case = {"band_start": start, "band_end": end, "trim": trim, "drift": drift, "period": 1 / fref,
                    "vlock_start_v": start_v, "vlock_end_v": end_v, "phase_start": plant.detector.lock_phase(start_v),
                    "phase_end": plant.detector.lock_phase(end_v)}
            if best is None or abs(drift) < abs(best["drift"]):
                best = case
    if best is None:
        raise BenchError(f"no drift within {DRIFT_SPAN:.0%} puts a band's lock point outside a tap with its "
                         "neighbour inside both")
    return best, calibration, params


# run

def corner_at(name, folder):
    """Header and cells for a corner of the limits file, in the environment that runs.Corner reads."""
    folder.mkdir(parents=True, exist_ok=True)
    deck.spiceinit(folder)
    entry = deck.corner(name)
    (folder / "header.spice").write_text(deck.header(entry))
    cells = sorted(path for path in (ROOT / "spice").glob("*.sp") if path.stem not in ("sigwren", "junction"))
    (folder / "cells.spice").write_text("".join(path.read_text() for path in cells))
    params = entry["params"]
    os.environ.update(SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                      SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(entry["vdd"]), SIGNOFF_TEMP=str(entry["temp"]),
                      SIGNOFF_RFACTOR=str(params["rfactor"]), SIGNOFF_CFACTOR=str(params["cfactor"]),
                      SIGNOFF_CWIRE=str(params["cwire"]), SIGNOFF_CORNER=name, SPICE_USERINIT_DIR=str(folder))
    return runs.Corner()


def stepped_body(corner, case, first_edge, close_at, step_at):
    """loop_body with the reference at the case's period and the band pins driven by a schedule. The window
    block sits in the top level on its vhold."""
    if not re.search(r"^Xwindow ref vhold above below ", corner.top, re.M):
        raise BenchError("the top level holds no window block on vhold")
    body = loop_bench.loop_body(corner, case["band_start"], case["trim"], case["vlock_start_v"], first_edge, close_at)
    nominal = runs.clock("ref", first_edge)
    if body.count(nominal) != 1:
        raise BenchError("the loop body holds no reference clock to replace")
    body = body.replace(nominal, runs.clock("ref", first_edge, case["period"]))
    pattern = re.compile(r"^(Vband\d_in |Xband\d_drive |\.ic v\(band\d\)=).*\n", re.M)
    body, count = pattern.subn("", body)
    if count != 15:
        raise BenchError(f"found {count} band pin lines in the loop body, expected 15")
    schedule = [(0.0, case["band_start"])]
    if step_at is not None:
        schedule.append((step_at, case["band_end"]))
    return body + runs.code_pins("band", schedule)


def run_step(corner, case, locked_cycles, after_cycles):
    period = case["period"]
    stop = loop_bench.RESET_RELEASE + 3 * period
    data = corner.run("band_step_pre", stepped_body(corner, case, None, None, None), ["v(fdiv)"], stop)
    fdiv = waves.crossings(data["time"], data["v(fdiv)"], corner.vdd / 2)
    fdiv = fdiv[fdiv > loop_bench.RESET_RELEASE]
    if fdiv.size < 3:
        raise BenchError(f"band_step_pre: the divider gave {fdiv.size} edges after reset, fewer than 3")

    # start at the model's lock phase, so the run spends its cycles on the step
    first_edge, owner = loop_bench.reference_start(fdiv, case["phase_start"] * period)
    close_at = first_edge + owner[0] * period - 200e-12
    step_edge = first_edge + (owner[0] + locked_cycles) * period
    stop = step_edge + (after_cycles + 0.8) * period
    data = corner.run("band_step", stepped_body(corner, case, first_edge, close_at, step_edge + STEP_DELAY),
                      VECTORS, stop)
    return data, step_edge


def analyse(corner, data, period, step_edge, locked_cycles, after_cycles):
    half = corner.vdd / 2
    time = data["time"]
    reference = waves.crossings(time, data["v(ref)"], half)
    fdiv = waves.crossings(time, data["v(fdiv)"], half)
    clock = waves.crossings(time, data["v(clk_p)"], half)
    step = float(reference[np.argmin(np.abs(reference - step_edge))])
    if abs(step - step_edge) > 0.1 * period:
        raise BenchError(f"no reference edge near the step at {step_edge:.4g} s")
    if locked_cycles < MEAN_CYCLES or after_cycles < 2 * MEAN_CYCLES:
        raise BenchError(f"{locked_cycles} and {after_cycles} cycles leave no room for {MEAN_CYCLES}-cycle means")
    before = (step - MEAN_CYCLES * period, step)
    last = float(reference[reference <= step + (after_cycles + 0.1) * period][-1])
    after = (last - MEAN_CYCLES * period, last)

    figures = {}
    for name, (start, stop) in (("before", before), ("after", after)):
        inside = reference[(reference >= start - 0.1 * period) & (reference <= stop + 0.1 * period)]
        locked, mean_error, deviation = waves.lock_test(inside, fdiv, period, ERROR_BAND)
        figures[f"locked_{name}"] = int(locked)
        figures[f"phase_error_{name}_pct"] = 100 * mean_error / period
        figures[f"phase_deviation_{name}_pct"] = 100 * deviation / period
        figures[f"vhold_{name}_v"] = waves.average(time, data["v(xdut.vhold)"], start, stop)
        for output in ("above", "below"):
            levels = cycle_levels(time, data[f"v({output})"], inside[1:], corner.vdd, LEVEL_FRACTION * period)
            figures[f"{output}_{name}"] = float(np.mean(levels))
        figures[f"output_{name}_ghz"] = 1e-9 / waves.mean_period(waves.window(clock, start, stop))

    # the output clock's edges from the first mean window on, counted against a clock at period / N
    counted = waves.window(clock, before[0] - period / RATIO, after[1] + period / RATIO)
    figures["phase_moved_ui"] = phase_moved(counted, period / RATIO, before, after) / UI
    figures["divider_moved_ui"] = (figures["phase_error_after_pct"] - figures["phase_error_before_pct"]) / 100 * period / UI

    # settling of the divided edge's phase after the step
    times, errors = waves.phase_errors(reference[(reference > step) & (reference <= last)], fdiv)
    final = float(np.mean(errors[-MEAN_CYCLES:]))
    try:
        figures["settle_ns"] = (waves.settle_time(times, errors, final, ERROR_BAND * period) - step) * 1e9
    except MeasureError as error:
        print(f"band step: no settle time ({error})", file=sys.stderr)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--record", type=Path, help="blocks record (default tests/cases/blocks_CORNER.json)")
    parser.add_argument("--folder", type=Path, help="run folder (default build/band_step/CORNER)")
    parser.add_argument("--cycles", default=f"{LOCKED_CYCLES},{AFTER_CYCLES}",
                        help="reference cycles locked before the step, and after it")
    args = parser.parse_args()
    try:
        locked_cycles, after_cycles = (int(value) for value in args.cycles.split(","))
    except ValueError:
        raise BenchError(f"--cycles takes two counts, not {args.cycles!r}") from None
    record_path = args.record or ROOT / f"tests/cases/blocks_{args.corner}.json"
    record = json.loads(record_path.read_text())
    if record.get("corner") != args.corner:
        raise BenchError(f"{record_path} is a record of corner {record.get('corner')}, not {args.corner}")

    case, calibration, params = scenario(record)
    corner = corner_at(args.corner, args.folder or ROOT / "build/band_step" / args.corner)
    data, step_edge = run_step(corner, case, locked_cycles, after_cycles)

    figures = {"band_start": case["band_start"], "band_end": case["band_end"], "trim": case["trim"],
               "calibrated_band": calibration["band"], "drift_pct": 100 * case["drift"],
               "fref_mhz": 1e-6 / case["period"],
               "model_vlock_start_v": case["vlock_start_v"], "model_vlock_end_v": case["vlock_end_v"],
               "model_phase_moved_ui": (case["phase_end"] - case["phase_start"]) * case["period"] / UI,
               "window_low_v": params.window_low, "window_high_v": params.window_high}
    figures.update(analyse(corner, data, case["period"], step_edge, locked_cycles, after_cycles))
    figures["cpu_s"] = corner.cpu()
    with open(corner.folder / "figures.txt", "w") as handle:
        for name, value in figures.items():
            handle.write(f"{name} = {value:.6g}\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if not (figures["locked_before"] and figures["locked_after"]):
        print("band step: the loop is not locked in both windows", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, RunError, MeasureError, ValueError, OSError, ImportError, KeyError) as error:
        print(f"band step failed: {error}", file=sys.stderr)
        sys.exit(1)
