#!/usr/bin/env python3
"""Closed-loop transistor bench of Sigwren at one corner, at the codes that the model's calibration chooses."""
import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import blocks  # noqa: E402
import measure  # noqa: E402
import runs  # noqa: E402
from measure import MeasureError  # noqa: E402
from runs import FREF, TREF, RunError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RATIO = 16
SETTLE_CYCLES = 26
TAIL_CYCLES = 16
STEP_CYCLES = 20
RESET_RELEASE = 6.4e-9
ERROR_BAND = 0.02
VECTORS = ["v(ref)", "v(fdiv)", "v(clk_p)", "v(xdut.vhold)", "v(xdut.vrc)", "i(vdd)"]


class BenchError(RuntimeError):
    pass


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def ratio_bits(ratio):
    codes = {15: (0, 0), 16: (1, 0), 17: (0, 1)}
    if ratio not in codes:
        raise BenchError(f"ratio {ratio} is not 15, 16 or 17")
    return codes[ratio]


def stand_in(corner, names):
    """Swap blocks for their behavioural stand-ins, for a settling study by hand."""
    for name in names:
        block = re.compile(rf"^\.subckt {name}\b.*?^\.ends {name}\b[^\n]*\n", re.S | re.M | re.I)
        if not block.search(corner.netlist):
            raise BenchError(f"no block {name} to stand in for")
        corner.netlist = block.sub("", corner.netlist)
        corner.netlist += (ROOT / f"benches/behavioural/{name}.sp").read_text()
        print(f"loop bench: {name} is a behavioural stand-in", file=sys.stderr)


# top level

def loop_body(corner, band, trim, vhold, first_edge, close_at, ratio=RATIO):
    """The whole IP from power-up at fixed codes. The divider leaves reset at RESET_RELEASE; close_at None
    leaves the loop open, and first_edge None holds the reference low."""
    ratio0, ratio1 = ratio_bits(ratio)
    static = dict(zip([f"band{i}" for i in range(5)], bits(band, 5)))
    static.update(zip([f"trim{i}" for i in range(5)], bits(trim, 5)))
    static.update(ratio0=ratio0, ratio1=ratio1, cal=0, bias_en=1, sel_lo=0, sel_mid=0, sel_hi=0)
    body = runs.supplies(ramp=False) + runs.clock("ref", first_edge)
    for name, level in static.items():
        body += runs.logic_pin(name, level)
    body += runs.logic_pin("rst", 1, [(RESET_RELEASE, 0)])
    body += runs.logic_pin("loop_en", 0, [] if close_at is None else [(close_at, 1)])
    pins = ["ref", "clk_p", "clk_n", "fdiv"] + [f"phase{i}" for i in range(5)] + [f"band{i}" for i in range(5)]
    pins += [f"trim{i}" for i in range(5)] + ["ratio0", "ratio1", "cal", "rst", "bias_en", "loop_en", "sel_lo",
                                               "sel_mid", "sel_hi", "early", "vdd", "0", "sigwren"]
    body += "Xdut " + " ".join(pins[:20]) + "\n+ " + " ".join(pins[20:]) + "\n"
    body += "Cload_p clk_p 0 20f\nCload_n clk_n 0 20f\nCload_early early 0 1f\n"
    body += runs.ladder_ic(corner.vdd, "xdut.") + f".ic v(xdut.vhold)={vhold:.5f} v(xdut.vrc)={vhold:.5f}\n"
    body += runs.sampler_ic(corner.vdd, "xdut.")
    return body + runs.ring_kick(corner.vdd, "xdut.")


def reference_start(fdiv, start_error):
    """First reference edge that puts the third divider edge start_error after its own reference edge, and
    the reference cycles that own the first three divider edges."""
    anchor = fdiv[2] - start_error
    first_edge = anchor - math.floor((anchor - 0.3e-9) / TREF) * TREF
    owner = np.floor((fdiv[:3] - first_edge) / TREF)
    if owner[0] < 1 or np.any(np.diff(owner) != 1) or np.any(fdiv[:3] - first_edge - owner * TREF <= 0.05 * TREF):
        raise BenchError("the divider's first edges after reset do not fall one to a reference cycle")
    return first_edge, owner


def closed_loop(corner, band, trim, vhold, lock_phase, cycles):
    """Pre-run with the loop open, then the closed loop from a quarter period ahead of the lock phase."""
    stop = RESET_RELEASE + 3 * TREF
    data = corner.run("loop_pre", loop_body(corner, band, trim, vhold, None, None), ["v(fdiv)"], stop)
    fdiv = measure.crossings(data["time"], data["v(fdiv)"], corner.vdd / 2)
    fdiv = fdiv[fdiv > RESET_RELEASE]
    if fdiv.size < 3:
        raise BenchError(f"loop_pre: the divider gave {fdiv.size} edges after reset, fewer than 3")

    # The reference runs from before the release, so the PFD's last event ahead of the first divider edge
    # is a reference edge and it starts on the UP side.
    start_error = lock_phase * TREF - TREF / 4
    if start_error < 0.05 * TREF:
        raise BenchError(f"lock phase {lock_phase:.2f} of a period leaves no room for the start")
    first_edge, owner = reference_start(fdiv, start_error)
    close_at = first_edge + owner[0] * TREF - 200e-12
    stop = close_at + (cycles + 0.8) * TREF
    data = corner.run("loop", loop_body(corner, band, trim, vhold, first_edge, close_at), VECTORS, stop)
    half = corner.vdd / 2
    edges = {name: measure.crossings(data["time"], data[f"v({name})"], half) for name in ("ref", "fdiv", "clk_p")}
    return edges, data, close_at


def analyse(vdd, edges, supply, closed, settle_cycles=SETTLE_CYCLES, tail_cycles=TAIL_CYCLES):
    """Lock, settling, spur and power. The tail is the tail_cycles that follow settle_cycles after closing."""
    reference = edges["ref"][edges["ref"] > closed]
    if reference.size < settle_cycles + tail_cycles + 1:
        raise BenchError(f"the run holds {reference.size} reference edges after closing, "
                         f"fewer than {settle_cycles + tail_cycles + 1}")
    tail = reference[settle_cycles: settle_cycles + tail_cycles + 1]
    locked, mean_error, deviation = measure.lock_test(tail, edges["fdiv"], TREF, ERROR_BAND)

    times, errors = measure.phase_errors(reference[: settle_cycles + tail_cycles + 1], edges["fdiv"])
    try:
        settled = measure.settle_time(times, errors, mean_error, ERROR_BAND * TREF) - closed
    except MeasureError as error:
        print(f"loop bench: no settle time ({error})", file=sys.stderr)
        settled = None

    clock = measure.window(edges["clk_p"], tail[0], tail[-1])
    figures = {"locked": int(locked)}
    if settled is not None:
        figures["settle_ns"] = settled * 1e9
    figures.update({
        "spur_dbc": measure.spur_dbc(clock, FREF),
        "power_mw": -vdd * measure.average(supply["time"], supply["i(vdd)"], tail[0], tail[-1]) * 1e3,
        "lock_error_pct": 100 * mean_error / TREF,
        "phase_deviation_pct": 100 * deviation / TREF,
        "output_ghz": 1 / measure.mean_period(clock) / 1e9,
        "initial_error_pct": 100 * errors[0] / TREF,
    })
    return figures


def step_comparison(record, calibration, edges, data, closed):
    """The model's response against the run's phase error, both started from the held node, C1 and the first
    divided edge of the run as the loop closes. The largest difference is given in percent of the initial
    error, and in percent of the step from it to the model's lock phase."""
    import model
    reference = edges["ref"][edges["ref"] > closed]
    _, errors = measure.phase_errors(reference[: STEP_CYCLES + 1], edges["fdiv"])
    vhold, vrc = (float(np.interp(closed, data["time"], data[name])) for name in ("v(xdut.vhold)", "v(xdut.vrc)"))
    modelled = model.step_response(record, calibration["band"], calibration["trim"], vhold, vrc, float(errors[0]),
                                   STEP_CYCLES)
    step = float(errors[0]) - calibration["lock_phase"] * TREF
    return {"step_error_pct": measure.step_error(errors, modelled, float(errors[0]), STEP_CYCLES),
            "step_error_of_step_pct": measure.step_error(errors, modelled, step, STEP_CYCLES),
            "close_vhold_v": vhold, "close_vrc_v": vrc}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stand-in", default="", help="comma-separated blocks to replace by benches/behavioural/")
    parser.add_argument("--cycles", default=f"{SETTLE_CYCLES},{TAIL_CYCLES}",
                        help="settling and tail cycles; a longer run also reports the default split")
    args = parser.parse_args()
    try:
        settle_cycles, tail_cycles = (int(value) for value in args.cycles.split(","))
    except ValueError:
        raise BenchError(f"--cycles takes two counts, not {args.cycles!r}") from None
    corner = runs.Corner()
    if args.stand_in:
        stand_in(corner, args.stand_in.split(","))

    # blocks at this corner and the model's codes
    import model
    record, extras, _ = blocks.measure_record(corner)
    (corner.folder / "blocks.json").write_text(json.dumps(record, indent=1) + "\n")
    calibration = model.calibrate(record, RATIO)
    if not calibration["locked"]:
        raise BenchError(f"the model does not lock at ratio {RATIO}: {calibration}")
    figures = blocks.oscillator_figures(record)
    figures.update(band=calibration["band"], trim=calibration["trim"], vlock_v=calibration["vlock_v"],
                   lock_phase_pct=100 * calibration["lock_phase"], kd_v_per_rad=runs.detector_gain(record["detector"]))
    figures.update(extras)

    # closed loop
    cycles = max(settle_cycles + tail_cycles, SETTLE_CYCLES + TAIL_CYCLES, STEP_CYCLES + 1)
    edges, data, closed = closed_loop(corner, calibration["band"], calibration["trim"], calibration["vlock_v"],
                                      calibration["lock_phase"], cycles)
    figures.update(analyse(corner.vdd, edges, data, closed, settle_cycles, tail_cycles))
    if (settle_cycles, tail_cycles) != (SETTLE_CYCLES, TAIL_CYCLES):
        short = analyse(corner.vdd, edges, data, closed)
        figures.update({f"short_{name}": value for name, value in short.items()})
    figures.update(step_comparison(record, calibration, edges, data, closed))
    figures["cpu_s"] = corner.cpu()

    with open(corner.folder / "figures.txt", "w") as handle:
        for name, value in figures.items():
            handle.write(f"{name} = {value:.6g}\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, RunError, MeasureError, ValueError, OSError, ImportError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
