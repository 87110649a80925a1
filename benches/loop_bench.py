#!/usr/bin/env python3
"""Closed-loop bench of Sigwren at one corner, from the codes that the model's calibration chooses, with the
product logic watching for lock. The settling runs on a behavioural ring and divider fitted to this corner's
tuning runs, then two runs of ten reference cycles on the whole transistor loop start from its lock point."""
import argparse
import copy
import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches import blocks_bench
from measure import runs, waves
from measure.runs import FREF, RunError, TREF
from measure.waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent
RATIO = 16
SETTLE_CYCLES = 54
TAIL_CYCLES = 16
CHECK_CYCLES = 10
STEP_START = 0.25
CLOSE_LEAD = 200e-12
KICK_WINDOW = 0.5e-9
RESET_RELEASE = 6.4e-9
KICK_STOP = RESET_RELEASE + TREF
ERROR_BAND = 0.02
FIT_MISS = 0.005
STATUS_BITS = 8
STATUS_NODES = [f"logic_status{bit}" for bit in range(STATUS_BITS)]
SETTLE_VECTORS = ["v(ref)", "v(fdiv)", "v(xdut.vhold)", "v(xdut.vrc)"] + [f"v({node})" for node in STATUS_NODES]
CHECK_VECTORS = SETTLE_VECTORS + ["v(clk_p)", "i(vdd)"]
OSCILLATOR_BLOCKS = ("ring", "buffer", "prescaler", "swallow", "johnson")

# logic in the loop
LOGIC_SOURCES = [ROOT / "benches/loop_logic.sv", ROOT / "rtl/sigwren_logic.sv"]
LOGIC_POWER = ROOT / "tests/cases/logic_power.json"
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


# behavioural ring and divider

def oscillator_fit(tuning, ratio=RATIO):
    """The ring frequency in GHz over every slot of the tuning runs of one band, as a cubic in the nmos starving
    gate voltage vn plus a term in vp's departure from its straight-line tracking of vn, and the largest miss of
    a measured slot as a share of its frequency. The departure enters because the V-to-I's two output copies
    track each other a little differently at each trim. Fitting vp itself would not do, since it moves almost
    exactly against vn and the two terms would trade off."""
    starving = tuning.get("starving")
    if not starving:
        raise BenchError("the tuning record holds no starving gate voltages")
    try:
        vn, vp, ghz = (np.asarray(starving[key], dtype=float) for key in ("vn_v", "vp_v", "hz"))
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"the tuning record's starving readings are unusable ({error})") from None
    ghz = ghz / 1e9
    if vn.size < 8 or not vn.shape == vp.shape == ghz.shape or not np.all(np.isfinite([vn, vp, ghz])):
        raise BenchError(f"the tuning record holds {vn.size} unusable starving readings")
    track = np.polyfit(vn, vp, 1)
    departure = vp - np.polyval(track, vn)
    centre = float(np.mean(vn))
    x = vn - centre
    columns = np.column_stack([np.ones_like(x), x, x ** 2, x ** 3, departure])
    coefficients = np.linalg.lstsq(columns, ghz, rcond=None)[0]
    miss = float(np.max(np.abs(columns @ coefficients / ghz - 1)))
    if miss > FIT_MISS:
        raise BenchError(f"the fit misses a tuning slot by {100 * miss:.2f}%, more than {100 * FIT_MISS:.1f}%")
    c0, c1, c2, c3, d1 = (float(value) for value in coefficients)
    ends = (float(vn.min()), float(vn.max()))
    slopes = [c1 + 2 * c2 * (end - centre) + 3 * c3 * (end - centre) ** 2 for end in ends]
    grid = np.linspace(*ends, 200) - centre
    if np.any(c1 + 2 * c2 * grid + 3 * c3 * grid ** 2 <= 0):
        raise BenchError("the fitted ring does not speed up with vn over the tuning slots")
    return {"ratio": ratio, "vn_low": ends[0], "vn_high": ends[1], "vn_centre": centre,
            "c0": c0, "c1": c1, "c2": c2, "c3": c3, "slope_low": slopes[0], "slope_high": slopes[1],
            "track0": float(track[1]), "track1": float(track[0]), "d1": d1,
            "departure_low": float(departure.min()), "departure_high": float(departure.max())}, miss


def behavioural_top(top, parameters):
    """The top level with the ring, buffer and divider replaced by the behavioural oscillator."""
    for name in OSCILLATOR_BLOCKS:
        line = re.compile(rf"^X{name}\s[^\n]*\b{name}\s*\n", re.M | re.I)
        if len(line.findall(top)) != 1:
            raise BenchError(f"the top level does not hold exactly one instance of {name}")
        top = line.sub("", top)
    settings = " ".join(f"{name}={value:.10g}" for name, value in parameters.items())
    instance = ("Xoscillator vn vp rst fdiv phase0 phase1 phase2 phase3 phase4 clk_p clk_n vdd vss oscillator\n"
                f"+ {settings}\n")
    ending = re.compile(r"^\.ends sigwren\b", re.M | re.I)
    if len(ending.findall(top)) != 1:
        raise BenchError("the top level has no single .ends sigwren")
    return ending.sub(lambda match: instance + match.group(0), top)


def behavioural_corner(corner, parameters):
    """A copy of the corner whose runs use the behavioural oscillator; its CPU counts with the corner's."""
    stand_in = copy.copy(corner)
    stand_in.top = behavioural_top(corner.top, parameters)
    stand_in.netlist = corner.netlist + "\n" + (ROOT / "benches/behavioural_oscillator.sp").read_text()
    return stand_in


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


def logic_build(corner, name, band, trim, close_cycles, release, warm):
    """Compile the wrapper and the product logic for d_cosim, with the codes and waits of this run. The
    sequencer's waits are cut short because the bench holds the codes and closes the loop itself. A warm
    start begins the lock detector's run one good cycle short of lock, for a run that starts in lock."""
    if shutil.which("iverilog") is None:
        raise BenchError("iverilog is not installed")
    target = corner.folder.resolve() / f"{name}_logic.vvp"
    target.unlink(missing_ok=True)
    settings = {"BAND": band, "TRIM": trim, "CLOSE_CYCLES": close_cycles, "RELEASE_PS": round(release * 1e12),
                "WARM": int(warm)}
    command = ["iverilog", "-g2012", "-s", "loop_logic", "-o", str(target)]
    command += [f"-Ploop_logic.{key}={value}" for key, value in settings.items()]
    result = subprocess.run(command + [str(path) for path in LOGIC_SOURCES], capture_output=True, text=True)
    (corner.folder / f"{name}_logic.log").write_text(result.stdout + result.stderr)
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

def loop_body(corner, band, trim, vhold, first_edge, close_at, vrc=None, logic=None, behavioural=False):
    """The whole IP from power-up at fixed codes. The divider leaves reset at RESET_RELEASE; close_at None
    leaves the loop open, and first_edge None holds the reference low. logic, when given, is the compiled
    logic that watches the run."""
    ratio0, ratio1 = ratio_bits(RATIO)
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
    held = vhold if vrc is None else vrc
    body += runs.ladder_ic(corner.vdd, "xdut.") + f".ic v(xdut.vhold)={vhold:.5f} v(xdut.vrc)={held:.5f}\n"
    body += window_ic(corner.vdd) + runs.sampler_ic(corner.vdd, "xdut.")
    if behavioural:
        return body + ".ic v(xdut.xoscillator.phase)=0\n"
    return body + johnson_ic(corner.vdd) + runs.ring_kick(corner.vdd, "xdut.")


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


def divider_edges(corner, name, band, trim, vhold, behavioural=False):
    """The divider's first edges after reset with the loop open and the reference held low."""
    stop = RESET_RELEASE + 3 * TREF
    body = loop_body(corner, band, trim, vhold, None, None, behavioural=behavioural)
    data = corner.run(name, body, ["v(fdiv)"], stop)
    fdiv = waves.crossings(data["time"], data["v(fdiv)"], corner.vdd / 2)
    fdiv = fdiv[fdiv > RESET_RELEASE]
    if fdiv.size < 3:
        raise BenchError(f"{name}: the divider gave {fdiv.size} edges after reset, fewer than 3")
    return fdiv


def closed_job(corner, name, codes, start, fdiv, start_error, cycles, warm, behavioural=False):
    """One closed-loop run: the reference placed to give start_error at the third divider edge, the loop closed
    CLOSE_LEAD ahead of the reference edge that owns the first one, and the logic compiled for it."""
    band, trim = codes
    vhold, vrc = start
    if not 0.05 * TREF <= start_error < 0.95 * TREF:
        raise BenchError(f"{name}: a start error of {start_error / TREF:.2f} of a period leaves no room")
    first_edge, owner = reference_start(fdiv, start_error)
    close_at = first_edge + owner[0] * TREF - CLOSE_LEAD
    close_cycles, lock_edge = logic_timing(int(owner[0]))
    if warm:
        lock_edge -= LOCK_RUN - 1
    if lock_edge >= cycles:
        raise BenchError(f"{name}: the logic can show lock at reference edge {lock_edge} after closing at the "
                         f"earliest, past the run's {cycles}")
    program = logic_build(corner, name, band, trim, close_cycles, first_edge - RESET_LEAD, warm)
    body = loop_body(corner, band, trim, vhold, first_edge, close_at, vrc, program, behavioural)
    vectors = SETTLE_VECTORS if behavioural else CHECK_VECTORS
    return (name, body, vectors, close_at + (cycles + 0.8) * TREF), close_at


def closed_edges(corner, name, data):
    logic_log_check((corner.folder / f"{name}.log").read_text())
    names = ("ref", "fdiv") + (() if "v(clk_p)" not in data else ("clk_p",))
    return {edge: waves.crossings(data["time"], data[f"v({edge})"], corner.vdd / 2) for edge in names}


def after_close(edges, closed, count):
    reference = edges["ref"][edges["ref"] > closed]
    if reference.size < count + 1:
        raise BenchError(f"the run holds {reference.size} reference edges after closing, fewer than {count + 1}")
    return reference[: count + 1]


# settling run, behavioural ring and divider

def settling_run(corner, calibration, parameters):
    """From a quarter period ahead of the model's lock phase until the logic shows lock. Lock and the lock point
    are read from the tail, the last TAIL_CYCLES cycles."""
    stand_in = behavioural_corner(corner, parameters)
    codes = (calibration["band"], calibration["trim"])
    vlock = calibration["vlock_v"]
    fdiv = divider_edges(stand_in, "settle_pre", *codes, vlock, behavioural=True)
    start_error = calibration["lock_phase"] * TREF - TREF / 4
    cycles = SETTLE_CYCLES + TAIL_CYCLES
    job, closed = closed_job(stand_in, "settle", codes, (vlock, vlock), fdiv, start_error, cycles, False, True)
    data = stand_in.run(*job)
    edges = closed_edges(stand_in, "settle", data)
    figures, start = settle_figures(data, edges, closed)
    figures.update({f"settle_{name}": value for name, value in logic_status(data, corner.vdd).items()})
    return figures, start


def settle_figures(data, edges, closed):
    """Lock and the lock point from the tail, the settling time from the whole run."""
    reference = after_close(edges, closed, SETTLE_CYCLES + TAIL_CYCLES)
    tail = reference[SETTLE_CYCLES:]
    locked, mean_error, deviation = waves.lock_test(tail, edges["fdiv"], TREF, ERROR_BAND)
    times, errors = waves.phase_errors(reference, edges["fdiv"])
    figures = {"settle_locked": int(locked), "settle_lock_phase_pct": 100 * mean_error / TREF,
               "settle_deviation_pct": 100 * deviation / TREF, "settle_initial_error_pct": 100 * errors[0] / TREF}
    try:
        figures["settle_ns"] = (waves.settle_time(times, errors, mean_error, ERROR_BAND * TREF) - closed) * 1e9
    except MeasureError as error:
        print(f"loop bench: no settle time in the settling run ({error})", file=sys.stderr)
    # vrc as it stands where a later run closes the loop, CLOSE_LEAD ahead of a reference edge
    ahead = np.interp(tail[1:] - CLOSE_LEAD, data["time"], data["v(xdut.vrc)"])
    start = {"vhold": waves.average(data["time"], data["v(xdut.vhold)"], tail[0], tail[-1]),
             "vrc": float(np.mean(ahead)), "lock_error": mean_error}
    figures.update(settle_vhold_v=start["vhold"], settle_vrc_v=start["vrc"])
    return figures, start


# transistor runs

def start_kick(corner, codes, vhold):
    """How far the held node moves from its .ic while the V-to-I converter powers up from uic, read from an
    open-loop run as long as the wait before the loop closes. The input pair's gate charge lifts it by tens of
    mV within the first nanosecond."""
    data = corner.run("check_kick", loop_body(corner, *codes, vhold, None, None), ["v(xdut.vhold)"], KICK_STOP)
    return waves.average(data["time"], data["v(xdut.vhold)"], KICK_STOP - KICK_WINDOW, KICK_STOP) - vhold


def check_runs(corner, calibration, start):
    """Ten reference cycles of the whole transistor loop from the settling run's lock point: one at its lock
    phase, for spur and power, and one a quarter period ahead of it, for the step response. The held node
    starts low by its power-up kick, so that it reaches the lock point as the runs begin."""
    codes = (calibration["band"], calibration["trim"])
    kick = start_kick(corner, codes, start["vhold"])
    held = (start["vhold"] - kick, start["vrc"])
    fdiv = divider_edges(corner, "check_pre", *codes, held[0])
    hold_job, hold_closed = closed_job(corner, "hold", codes, held, fdiv, start["lock_error"], CHECK_CYCLES, True)
    step_error = start["lock_error"] - STEP_START * TREF
    step_job, step_closed = closed_job(corner, "step", codes, held, fdiv, step_error, CHECK_CYCLES, True)
    hold, step = corner.run_all([hold_job, step_job])
    return kick, (hold, closed_edges(corner, "hold", hold), hold_closed), (step, closed_edges(corner, "step", step),
                                                                            step_closed)


def ring_counts(reference, fdiv, clock):
    """Divider edges in each reference cycle, and ring edges in each whole divided period among them."""
    per_cycle = waves.edges_per_cycle(reference, fdiv)
    inside = waves.window(fdiv, reference[0], reference[-1])
    if inside.size < 2:
        raise BenchError("fewer than two divider edges in the checked cycles")
    return per_cycle, np.diff(np.searchsorted(clock, inside))


def check_figures(name, vdd, data, edges, closed, lock_error):
    """Counts, the phase error against the settling run's lock phase, and the held node's move."""
    reference = after_close(edges, closed, CHECK_CYCLES)
    per_cycle, ring = ring_counts(reference, edges["fdiv"], edges["clk_p"])
    _, errors = waves.phase_errors(reference[:-1], edges["fdiv"])
    if errors.size != CHECK_CYCLES:
        raise BenchError(f"{name}: {errors.size} phase errors in {CHECK_CYCLES} cycles")
    first = float(np.interp(closed, data["time"], data["v(xdut.vhold)"]))
    last = waves.average(data["time"], data["v(xdut.vhold)"], reference[-2], reference[-1])
    counted = bool(np.all(per_cycle == 1) and np.all(ring == RATIO))
    figures = {f"{name}_count_ok": int(counted), f"{name}_ring_edges_min": int(ring.min()),
               f"{name}_ring_edges_max": int(ring.max()),
               f"{name}_initial_error_pct": 100 * (errors[0] - lock_error) / TREF,
               f"{name}_final_error_pct": 100 * (errors[-1] - lock_error) / TREF,
               f"{name}_vhold_move_mv": 1e3 * (last - first)}
    figures.update({f"{name}_{key}": value for key, value in logic_status(data, vdd).items()})
    return figures, errors, reference


def correction_right(errors, lock_error, vhold_move):
    """The error shrinks toward the lock phase, and the held node moves the ring the way that shrinks it: up
    when the divided clock lags its lock phase. The loop peaks a little, so it may overshoot the lock phase,
    but never by more than the lock band."""
    start, end = errors[0] - lock_error, errors[-1] - lock_error
    overshoot = -end if start > 0 else end
    return bool(abs(end) < abs(start) and overshoot <= ERROR_BAND * TREF and vhold_move * start > 0)


def transistor_figures(corner, record, calibration, start, hold_run, step_run):
    hold, hold_edges, hold_closed = hold_run
    step, step_edges, step_closed = step_run
    lock_error = start["lock_error"]
    figures, hold_errors, reference = check_figures("hold", corner.vdd, hold, hold_edges, hold_closed, lock_error)
    step_figures, step_errors, _ = check_figures("step", corner.vdd, step, step_edges, step_closed, lock_error)
    figures.update(step_figures)

    # hold run: in lock from start to end; spur and power over its last eight cycles
    deviation = np.max(np.abs(hold_errors - lock_error))
    figures["hold_deviation_pct"] = 100 * deviation / TREF
    figures["hold_locked"] = int(figures["hold_count_ok"] and deviation <= ERROR_BAND * TREF)
    window = reference[-9:]
    clock = waves.window(hold_edges["clk_p"], window[0], window[-1])
    figures["spur_dbc"] = waves.spur_dbc(clock, FREF, order=3)
    figures["power_mw"] = -corner.vdd * waves.average(hold["time"], hold["i(vdd)"], window[0], window[-1]) * 1e3
    figures["output_ghz"] = 1 / waves.mean_period(clock) / 1e9

    # step run: the right count and a correction of the right sign, and the model from the same start
    figures["step_correction_ok"] = int(correction_right(step_errors, lock_error, figures["step_vhold_move_mv"]))
    import model
    vhold, vrc = (float(np.interp(step_closed, step["time"], step[name])) for name in ("v(xdut.vhold)", "v(xdut.vrc)"))
    modelled = model.step_response(record, calibration["band"], calibration["trim"], vhold, vrc,
                                   float(step_errors[0]), CHECK_CYCLES)
    size = float(step_errors[0]) - lock_error
    figures["step_error_pct"] = waves.step_error(step_errors, modelled, size, CHECK_CYCLES)
    figures["step_error_of_start_pct"] = waves.step_error(step_errors, modelled, float(step_errors[0]),
                                                            CHECK_CYCLES)
    figures.update(step_close_vhold_v=vhold, step_close_vrc_v=vrc)
    return figures


def logic_power(path=LOGIC_POWER):
    """The routed logic's power at the typical corner in mW, and the flow run that gave it (make logic-power)."""
    try:
        data = json.loads(Path(path).read_text())
        value, run = float(data["logic_power_mw"]), str(data["run"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"no logic power in {path}: {error}") from None
    if not math.isfinite(value) or value <= 0:
        raise BenchError(f"the logic power in {path} is not a positive power: {value}")
    return value, run


def verdict(figures):
    """Locked only when every run agrees: the settling run and the logic in it, and both transistor runs with
    the logic still locked at their ends."""
    parts = ("settle_locked", "settle_logic_lock", "hold_locked", "hold_logic_lock", "step_count_ok",
             "step_correction_ok", "step_logic_lock")
    failed = [part for part in parts if not figures.get(part)]
    failed += [part for part in ("settle_logic_lost", "hold_logic_lost", "step_logic_lost") if figures.get(part)]
    return int(not failed), failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    corner = runs.Corner()

    # blocks at this corner and the model's codes
    import model
    record, extras, _ = blocks_bench.measure_record(corner)
    (corner.folder / "blocks.json").write_text(json.dumps(record, indent=1) + "\n")
    calibration = model.calibrate(record, RATIO)
    if not calibration["locked"]:
        raise BenchError(f"the model does not lock at ratio {RATIO}: {calibration}")
    if calibration["band"] != record["tuning"]["band"]:
        raise BenchError(f"the model locks on band {calibration['band']}, not on the tuned band "
                         f"{record['tuning']['band']}")
    figures = blocks_bench.oscillator_figures(record)
    figures.update(band=calibration["band"], trim=calibration["trim"], vlock_v=calibration["vlock_v"],
                   lock_phase_pct=100 * calibration["lock_phase"], kd_v_per_rad=runs.detector_gain(record["detector"]))
    figures.update(extras)

    # settling run on the behavioural ring and divider
    parameters, miss = oscillator_fit(record["tuning"])
    figures["ring_fit_miss_pct"] = 100 * miss
    settled, start = settling_run(corner, calibration, parameters)
    figures.update(settled)

    # transistor runs from the settling run's lock point
    kick, hold_run, step_run = check_runs(corner, calibration, start)
    figures["start_kick_mv"] = 1e3 * kick
    figures.update(transistor_figures(corner, record, calibration, start, hold_run, step_run))
    # The routed logic's power is known at the typical corner only.
    if corner.name == "tt":
        logic_mw, logic_run = logic_power()
        figures["power_with_logic_mw"] = figures["power_mw"] + logic_mw
        print(f"loop bench: power_with_logic_mw adds {logic_mw:.4g} mW of routed logic from {logic_run}")
    figures["locked"], failed = verdict(figures)
    if failed:
        print(f"loop bench: not locked, since {', '.join(failed)} failed", file=sys.stderr)
    figures["cpu_s"] = corner.cpu()

    with open(corner.folder / "figures.txt", "w") as handle:
        for name, value in figures.items():
            handle.write(f"{name} = {value:.6g}\n")
    print("loop bench: settle_ figures come from the settling run (behavioural ring and divider), hold_, spur_dbc "
          "and power_mw from the transistor hold run, step_ figures from the transistor step run, and locked "
          "from all three")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, RunError, MeasureError, ValueError, OSError, ImportError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
