#!/usr/bin/env python3
"""Closed-loop transistor bench of Sigwren at one corner, at the codes that the model's calibration chooses,
with the product logic watching for lock."""
import argparse
import json
import math
import re
import shutil
import subprocess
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
SETTLE_CYCLES = 54
TAIL_CYCLES = 16
STEP_CYCLES = 20
RESET_RELEASE = 6.4e-9
ERROR_BAND = 0.02
STATUS_BITS = 8
STATUS_NODES = [f"logic_status{bit}" for bit in range(STATUS_BITS)]
VECTORS = ["v(ref)", "v(fdiv)", "v(clk_p)", "v(xdut.vhold)", "v(xdut.vrc)", "i(vdd)"]
VECTORS += [f"v({node})" for node in STATUS_NODES]

# logic in the loop
LOGIC_SOURCES = [ROOT / "benches/loop_logic.sv", ROOT / "rtl/sigwren_logic.sv"]
LOCK_RUN = 64
WATCH_EDGE = 4
RESET_LEAD = 150e-12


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


# logic in the loop

def logic_timing(first_owned):
    """CLOSE_CYCLES for the wrapper and the reference edge after closing at which STATUS shows lock.

    The sequencer leaves CLOSE at reference edge WATCH_EDGE - 1 + close_cycles, counting the first edge as 0,
    and judges its first cycle at the edge after. That judgement reads the Johnson code sampled two and three
    edges earlier, so close_cycles keeps both samples after the loop closes at edge first_owned."""
    if first_owned < 1:
        raise BenchError(f"the loop closes before reference edge {first_owned}")
    close_cycles = max(1, first_owned - 1)
    first_judged = WATCH_EDGE + close_cycles
    return close_cycles, first_judged + LOCK_RUN - 1 - first_owned


def logic_build(corner, band, trim, close_cycles, release):
    """Compile the wrapper and the product logic for d_cosim, with the codes and waits of this run. The
    sequencer's waits are cut short because the bench holds the codes and closes the loop itself, while the
    lock detector keeps its product settings."""
    if shutil.which("iverilog") is None:
        raise BenchError("iverilog is not installed")
    target = corner.folder.resolve() / "loop_logic.vvp"
    target.unlink(missing_ok=True)
    settings = {"BAND": band, "TRIM": trim, "CLOSE_CYCLES": close_cycles, "RELEASE_PS": round(release * 1e12)}
    command = ["iverilog", "-g2012", "-s", "loop_logic", "-o", str(target)]
    command += [f"-Ploop_logic.{name}={value}" for name, value in settings.items()]
    result = subprocess.run(command + [str(path) for path in LOGIC_SOURCES], capture_output=True, text=True)
    (corner.folder / "loop_logic.log").write_text(result.stdout + result.stderr)
    if result.returncode or not target.is_file():
        raise BenchError(f"iverilog failed on the loop logic: {(result.stderr.strip() or 'no output')[:300]}")
    return target


def logic_body(program):
    """The logic on the reference, early, window and phase pins. Its STATUS byte drives nodes of its own, so the
    bench keeps the codes, loop_en and presets. Bridges and cosim run at 1 ps, since XSPICE defaults to 1 ns."""
    inputs = ["ref", "early", "above", "below"] + [f"phase{bit}" for bit in reversed(range(5))]
    digital = [f"logic_{name}" for name in inputs]
    status = list(reversed(STATUS_NODES))
    return (f"alogic_in [{' '.join(inputs)}] [{' '.join(digital)}] logic_receiver\n"
            ".model logic_receiver adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12\n"
            f"alogic [{' '.join(digital)}] [{' '.join(name + '_d' for name in status)}] logic_core\n"
            f'.model logic_core d_cosim simulation="ivlng" sim_args=["{program}"] delay=1e-12\n'
            f"alogic_out [{' '.join(name + '_d' for name in status)}] [{' '.join(status)}] logic_driver\n"
            ".model logic_driver dac_bridge out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12\n")


def logic_log_check(text):
    """ngspice only warns when d_cosim cannot load the program or its ports do not match."""
    for line in text.splitlines():
        if "mismatched xspice/co-simulator" in line.lower() or "d_cosim failed" in line.lower():
            raise BenchError(f"the logic did not run: {line.strip()}")


def logic_status(data, vdd):
    """Lock, lost and state from the STATUS byte at the end of the run; a level off the rails fails."""
    status = 0
    for bit, node in enumerate(STATUS_NODES):
        vector = data.get(f"v({node})")
        if vector is None or len(vector) == 0:
            raise BenchError(f"the run holds no {node}")
        level = float(vector[-1])
        if not (abs(level) < 0.1 * vdd or abs(level - vdd) < 0.1 * vdd):
            raise BenchError(f"{node} ends at {level:.3g} V, off the logic levels")
        status |= (level > vdd / 2) << bit
    if status >> 4 == 0:
        raise BenchError("the logic ends in RESET, so it never ran")
    return {"logic_lock": status & 1, "logic_lost": (status >> 1) & 1, "logic_state": status >> 4}


# top level

def loop_body(corner, band, trim, vhold, first_edge, close_at, ratio=RATIO, logic=None):
    """The whole IP from power-up at fixed codes. The divider leaves reset at RESET_RELEASE; close_at None
    leaves the loop open, and first_edge None holds the reference low. logic, when given, is the compiled
    logic that watches the run."""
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
                                               "sel_mid", "sel_hi", "early", "above", "below", "vdd", "0", "sigwren"]
    body += "Xdut " + " ".join(pins[:20]) + "\n+ " + " ".join(pins[20:]) + "\n"
    body += "Cload_p clk_p 0 20f\nCload_n clk_n 0 20f\nCload_early early 0 1f\n"
    body += "Cload_above above 0 1f\nCload_below below 0 1f\n"
    body += "".join(f"Cload_phase{bit} phase{bit} 0 {{0.5f*cfactor}}\n" for bit in range(5))
    if logic is not None:
        body += logic_body(logic)
    body += runs.ladder_ic(corner.vdd, "xdut.") + f".ic v(xdut.vhold)={vhold:.5f} v(xdut.vrc)={vhold:.5f}\n"
    body += window_ic(corner.vdd)
    body += runs.sampler_ic(corner.vdd, "xdut.") + johnson_ic(corner.vdd)
    return body + runs.ring_kick(corner.vdd, "xdut.")


def window_ic(vdd):
    """The window comparators' own taps start charged, since from uic they take about 30 ns to settle."""
    return f".ic v(xdut.xwindow.upper_tap)={0.59 * vdd:.5f} v(xdut.xwindow.lower_tap)={0.41 * vdd:.5f}\n"


def johnson_ic(vdd):
    """The Johnson counter starts on 00000. From uic it starts off its cycle and takes up to 10 divided
    edges to rejoin it. In the product that passes during PRESET, but here it would delay the lock detector.
    fdiv starts high, so every flop evaluates at once: each one's latch and precharged node are set to
    give its own output again."""
    levels = {}
    for index, (output, high) in enumerate((("phase0", 0), ("xdut.xjohnson.state1", 1), ("phase2", 0),
                                            ("xdut.xjohnson.state3", 1), ("phase4", 0))):
        flop = f"xdut.xjohnson.xflop{index}"
        levels.update({output: high * vdd, f"{flop}.latch": high * vdd, f"{flop}.dynamic": (1 - high) * vdd})
    return ".ic " + " ".join(f"v({node})={level:.4f}" for node, level in levels.items()) + "\n"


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

    # logic watching the closed loop
    close_cycles, lock_edge = logic_timing(int(owner[0]))
    if lock_edge >= cycles:
        print(f"loop bench: the logic can show lock at reference edge {lock_edge} after closing at the "
              f"earliest, past the run's {cycles}", file=sys.stderr)
    program = logic_build(corner, band, trim, close_cycles, first_edge - RESET_LEAD)

    body = loop_body(corner, band, trim, vhold, first_edge, close_at, logic=program)
    data = corner.run("loop", body, VECTORS, stop)
    logic_log_check((corner.folder / "loop.log").read_text())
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
                        help="settling and tail cycles; a longer run also reports the default split, "
                             "and a shorter one is a check by hand")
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
    cycles = settle_cycles + tail_cycles
    edges, data, closed = closed_loop(corner, calibration["band"], calibration["trim"], calibration["vlock_v"],
                                      calibration["lock_phase"], cycles)
    figures.update(analyse(corner.vdd, edges, data, closed, settle_cycles, tail_cycles))
    figures.update(logic_status(data, corner.vdd))
    if cycles > SETTLE_CYCLES + TAIL_CYCLES:
        short = analyse(corner.vdd, edges, data, closed)
        figures.update({f"short_{name}": value for name, value in short.items()})
    if cycles > STEP_CYCLES:
        figures.update(step_comparison(record, calibration, edges, data, closed))
    else:
        print(f"loop bench: {cycles} cycles are too few for the step comparison", file=sys.stderr)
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
