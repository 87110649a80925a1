#!/usr/bin/env python3
"""Closed-loop transistor bench of Sigwren at one corner.

Measures the band table and the detector's gain on the blocks, presets the
loop near lock with the reference a quarter period off, and runs the whole
transistor loop until the phase error settles and for a tail after it.
Prints the figures as name = value lines; any failure exits 1 with a reason.
"""
import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FREF = 312.5e6
TREF = 1 / FREF
RATIO = 16
TRIM_MID = 16
SETTLE_CYCLES = 40
TAIL_CYCLES = 64
RESET_RELEASE = 10e-9
# Steps are kept off round values: a round step that lands on a PULSE corner aborted the ff detector run
# with "timestep too small". Settling at 50 steps a 5 GHz cycle, the tail at 200, the bands at 50 of the
# fastest band at ff.
STEP_SETTLE = 3.93e-12
STEP_TAIL = 0.993e-12
STEP_BAND = 1.67e-12
BAND_START = 4e-9
BAND_SLOT = 2.2e-9
BAND_SETTLE = 0.9e-9
FINE_SLOT = 6e-9
ALPHA_SWING = 0.175
# Logic inputs switch in 100 ps at the source: a 20 ps reset edge stopped the ff pre-run with
# "timestep too small" at the release, and the kit inverter that follows sharpens the edge anyway.
LOGIC_EDGE = 100e-12
ERROR_BAND = 0.02


class BenchError(RuntimeError):
    pass


class Corner:
    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise BenchError(f"environment lacks {', '.join(missing)}")
        self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.name = os.environ.get("SIGNOFF_CORNER", "corner")
        self.top = (ROOT / "spice/sigwren.sp").read_text()
        self.cpu = 0.0

    def stand_in(self, names):
        """Swap blocks for their behavioural stand-ins, for a settling study by hand."""
        for name in names:
            block = re.compile(rf"^\.subckt {name}\b.*?^\.ends {name}\b[^\n]*\n", re.S | re.M | re.I)
            if not block.search(self.netlist):
                raise BenchError(f"no block {name} to stand in for")
            self.netlist = block.sub("", self.netlist)
            self.netlist += (ROOT / f"benches/behavioural/{name}.sp").read_text()
            print(f"loop bench: {name} is a behavioural stand-in", file=sys.stderr)


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def ratio_bits(ratio):
    codes = {15: (0, 0), 16: (1, 0), 17: (0, 1)}
    if ratio not in codes:
        raise BenchError(f"ratio {ratio} is not 15, 16 or 17")
    return codes[ratio]


# bench circuitry

def supplies(ramp):
    source = "PWL(0 0 50p {vdd})" if ramp else "DC {vdd}"
    return f"""
Vdd vdd 0 {source}
Vbench vbench 0 {source}
.subckt bench_inverter in out vdd vss
Nn out in vss vss nmos_rvt nfin=2 l=20n
Np out in vdd vdd pmos_rvt nfin=2 l=20n
.ends bench_inverter
* Fixed logic levels, each through a kit inverter. The inverter has 8 fins and its net 50 fF because it
* stands for the logic's many output drivers and their wiring at once; a bare 2-fin one stopped the ff runs
* with "timestep too small".
.subckt bench_level in out vdd vss
Nn out in vss vss nmos_rvt nfin=8 l=20n
Np out in vdd vdd pmos_rvt nfin=8 l=20n
.ends bench_level
Xlevel_hi 0 logic_hi vbench 0 bench_level
Xlevel_lo vbench logic_lo vbench 0 bench_level
Clevel_hi logic_hi 0 50f
Clevel_lo logic_lo 0 50f
"""


def ladder_ic(vdd, prefix=""):
    """Ladder taps at their dc values, since the 2 pF decoupling takes tens of ns to charge from power-up."""
    taps = {"vmid": 0.5, "vref": 0.5, "vlo": 0.5 - ALPHA_SWING, "vhi": 0.5 + ALPHA_SWING}
    return ".ic " + " ".join(f"v({prefix}{name})={share * vdd:.5f}" for name, share in taps.items()) + "\n"


def level(bit):
    return "logic_hi" if bit else "logic_lo"


def stepped(name, before, after, at):
    """A logic input that changes once, driven through a kit inverter."""
    source_before, source_after = (0 if before else "{vdd}"), (0 if after else "{vdd}")
    if at is None:
        return f"V{name}_in {name}_in 0 {source_before}\nX{name}_drive {name}_in {name} vbench 0 bench_inverter\n"
    return (f"V{name}_in {name}_in 0 PWL(0 {source_before} {at:.6e} {source_before} {at + LOGIC_EDGE:.6e} {source_after})\n"
            f"X{name}_drive {name}_in {name} vbench 0 bench_inverter\n")


def scheduled(name, start, changes):
    """A logic input that starts at a level and changes at the given (time, level) points."""
    def source(bit):
        return "0" if bit else "{vdd}"
    points = [f"0 {source(start)}"]
    level_now = start
    for at, bit in changes:
        points.append(f"{at:.6e} {source(level_now)} {at + LOGIC_EDGE:.6e} {source(bit)}")
        level_now = bit
    return f"V{name}_in {name}_in 0 PWL({' '.join(points)})\nX{name}_drive {name}_in {name} vbench 0 bench_inverter\n"


def reference(first_edge):
    """Reference clock with 20 ps edges through 200 ohm into a two-inverter receiver."""
    if first_edge is None:
        source = "DC 0"
    else:
        source = f"PULSE(0 {{vdd}} {first_edge - 30e-12:.6e} 20p 20p {TREF / 2 - 20e-12:.6e} {TREF:.6e})"
    return f"""
Vref_source ref_source 0 {source}
Rref_source ref_source ref_pad 200
Cref_pad ref_pad 0 2f
Xref_rx1 ref_pad ref_rx vbench 0 bench_inverter
Xref_rx2 ref_rx ref vbench 0 bench_inverter
"""


def top_instance(band, trim, ratio, cal=0, fixed=None):
    """band None leaves the band pins on nets band0 to band4 for the bench to drive. fixed ties
    control pins (rst, loop_en, sel_lo, sel_mid, sel_hi) to a logic level; the others are nets of that name."""
    fixed = fixed or {}
    ratio0, ratio1 = ratio_bits(ratio)
    pins = ["ref", "clk_p", "clk_n", "fdiv"] + [f"phase{i}" for i in range(5)]
    pins += [f"band{i}" for i in range(5)] if band is None else [level(b) for b in bits(band, 5)]
    pins += [level(b) for b in bits(trim, 5)]
    controls = [level(fixed[pin]) if pin in fixed else pin for pin in ("rst", "loop_en", "sel_lo", "sel_mid", "sel_hi")]
    pins += [level(ratio0), level(ratio1), level(cal), controls[0], level(1), controls[1]]
    pins += controls[2:] + ["early", "vdd", "0"]
    lines, line = [], "Xdut"
    for pin in pins + ["sigwren"]:
        if len(line) > 100:
            lines.append(line)
            line = "+"
        line += " " + pin
    lines.append(line)
    return "\n".join(lines) + "\n"


def loads():
    return "Cload_p clk_p 0 20f\nCload_n clk_n 0 20f\nCload_early early 0 1f\n"


# ngspice

def run(corner, name, body):
    """Run one deck and return its log; raise on any ngspice failure."""
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    deck.write_text(f"* sigwren {name} at {corner.name}\n{corner.header}{corner.netlist}\n{corner.top}\n{body}\n.end\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, capture_output=True, text=True)
    corner.cpu += resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    text = done.stdout + done.stderr
    log.write_text(text)
    bad = [line for line in text.splitlines()
           if any(word in line.lower() for word in ("error", "fatal", "aborted", "timestep too small",
                                                     "too few parameters", "too many parameters",
                                                     "could not find", "unknown subckt", "no such command"))]
    if done.returncode or bad:
        raise BenchError(f"ngspice failed in {name}: {(bad or ['exit code %d' % done.returncode])[0].strip()}")
    if "sigwren-finished" not in done.stdout:
        raise BenchError(f"ngspice did not finish {name}")
    return text


def control(stop, step, vectors, table, state=None, uic=True):
    """uic starts from the .ic values and zero elsewhere. Without it the operating point is solved with the
    .ic nodes held, which a restart needs, since wrnodev leaves out the devices' internal nodes."""
    lines = [".options method=trap", ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran {step:.3e} {stop:.6e} 0 {step:.3e}{' uic' if uic else ''}",
             f"wrdata {table} {' '.join(vectors)}"]
    if state:
        lines.append(f"wrnodev {state}")
    lines += ["echo sigwren-finished done", ".endc"]
    return "\n".join(lines) + "\n"


def finished(table, stop):
    data = measure.read_table(table)
    if data["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{table.name} stops at {data['time'][-1]:.4g} s, short of {stop:.4g} s")
    return data


# block measurements

def oscillator_body(corner, band, schedule):
    body = supplies(ramp=True) + reference(None) + top_instance(band, TRIM_MID, RATIO, fixed={"rst": 1, "loop_en": 0})
    for select in ("sel_lo", "sel_mid", "sel_hi"):
        body += scheduled(select, select == "sel_mid", schedule.get(select, []))
    return body + loads() + ladder_ic(corner.vdd, "xdut.")


def slot_frequencies(corner, data, ends, span):
    edges = measure.crossings(data["time"], data["v(clk_p)"], corner.vdd / 2)
    return [1 / measure.mean_period(measure.window(edges, end - span, end)) for end in ends]


def band_table(corner):
    """Every band at vmid and mid trim, in one run that steps the band code."""
    name = "bands"
    stop = BAND_START + 32 * BAND_SLOT
    body = oscillator_body(corner, None, {})
    for bit in range(5):
        changes = [(BAND_START + code * BAND_SLOT, (code >> bit) & 1) for code in range(1, 32)]
        body += scheduled(f"band{bit}", 0, changes)
    table = corner.folder / f"{name}.txt"
    body += control(stop, STEP_BAND, ["v(clk_p)"], table.name)
    run(corner, name, body)
    data = finished(table, stop)
    ends = [BAND_START + (code + 1) * BAND_SLOT for code in range(32)]
    return slot_frequencies(corner, data, ends, BAND_SLOT - BAND_SETTLE)


def fine_range(corner, band):
    """One band at the low preset, vmid and the high preset: the ends of the fine window."""
    name = "fine"
    stop = 3 * FINE_SLOT
    schedule = {"sel_mid": [(FINE_SLOT, 0)], "sel_lo": [(FINE_SLOT, 1), (2 * FINE_SLOT, 0)],
                "sel_hi": [(2 * FINE_SLOT, 1)]}
    body = oscillator_body(corner, band, schedule)
    table = corner.folder / f"{name}.txt"
    body += control(stop, STEP_BAND, ["v(clk_p)"], table.name)
    run(corner, name, body)
    data = finished(table, stop)
    middle, low, high = slot_frequencies(corner, data, [FINE_SLOT, 2 * FINE_SLOT, 3 * FINE_SLOT], FINE_SLOT / 3)
    return low, middle, high


def detector_body(corner, phase, stop, up_held=False, preset_release=None):
    fb = "DC 0" if up_held else (
        f"PULSE(0 {{vdd}} {2e-9 + phase * TREF - 30e-12:.6e} 20p 20p {TREF / 2 - 20e-12:.6e} {TREF:.6e})")
    return supplies(ramp=True) + reference(2e-9) + f"""
Vfb_source fb_source 0 {fb}
Rfb_source fb_source fb_pad 200
Cfb_pad fb_pad 0 2f
Xfb_rx1 fb_pad fb_rx vbench 0 bench_inverter
Xfb_rx2 fb_rx fb vbench 0 bench_inverter
Xpfd ref fb up dn early vdd 0 pfd
Xpwm up logic_hi vpwm vdd 0 pwm
Xfilter vpwm vmid vrc vdd 0 filter
Xladder vmid vref vlo vhi vdd 0 ladder
Xsampler ref vrc vhold vlo vref vhi sel_lo logic_lo logic_lo logic_hi vdd 0 sampler
Cvtoi_gate vhold 0 2f
Cload_early early 0 1f
""" + ladder_ic(corner.vdd) + f".ic v(vhold)={corner.vdd / 2:.5f} v(vrc)={corner.vdd / 2:.5f}\n" + (stepped("sel_lo", 1, 0, preset_release) if preset_release else stepped("sel_lo", 0, 0, None))


def detector_point(corner, phase):
    name = f"detector{round(phase * 100):02d}"
    stop = 2e-9 + 14 * TREF
    table = corner.folder / f"{name}.txt"
    body = detector_body(corner, phase, stop)
    body += control(stop, 4.93e-12, ["v(vhold)", "v(vref)", "v(vmid)", "v(ref)", "v(xsampler.sample)"], table.name)
    run(corner, name, body)
    data = finished(table, stop)
    start = stop - 2 * TREF
    inside = data["time"] >= start
    return {
        "vhold": measure.average(data["time"], data["v(vhold)"], start, stop),
        "hold_ripple": float(np.ptp(data["v(vhold)"][inside])),
        "vref_ripple": float(np.ptp(data["v(vref)"][inside])),
        "vmid_ripple": float(np.ptp(data["v(vmid)"][inside])),
        "pulse": measure.pulse_width(data["time"], data["v(xsampler.sample)"], corner.vdd / 2, start, stop),
    }


def settle_fraction(corner):
    """Share of the step from vlo to vrc that C2 takes in its first sample."""
    name = "detector_settle"
    stop = 2e-9 + 12 * TREF
    table = corner.folder / f"{name}.txt"
    body = detector_body(corner, 0.0, stop, up_held=True, preset_release=stop - 1.6 * TREF)
    body += control(stop, 1.97e-12, ["v(vhold)", "v(vrc)", "v(xsampler.sample)"], table.name)
    run(corner, name, body)
    data = finished(table, stop)
    return measure.first_sample_fraction(data["time"], data["v(vhold)"], data["v(vrc)"], data["v(xsampler.sample)"],
                                         corner.vdd / 2, stop - 1.6 * TREF + 40e-12, least_step=0.05 * corner.vdd)


# closed loop

def loop_body(corner, band, vhold, ramp, first_edge, rst_at, close_at, ic=""):
    """close_at: None leaves the loop open, 0 closed from the start, else the closing time."""
    fixed = {"sel_lo": 0, "sel_mid": 0, "sel_hi": 0}
    drivers = ""
    if rst_at is None:
        fixed["rst"] = 0
    else:
        drivers += stepped("rst", 1, 0, rst_at)
    if close_at is None or close_at == 0:
        fixed["loop_en"] = int(close_at == 0)
    else:
        drivers += stepped("loop_en", 0, 1, close_at)
    body = supplies(ramp) + reference(first_edge) + top_instance(band, TRIM_MID, RATIO, fixed=fixed) + drivers
    body += loads()
    if ic:
        body += ic
    else:
        body += ladder_ic(corner.vdd, "xdut.") + f".ic v(xdut.vhold)={vhold:.5f} v(xdut.vrc)={vhold:.5f}\n"
    return body


def edges_of(corner, data, offset=0.0):
    half = corner.vdd / 2
    return {name: measure.crossings(data["time"], data[f"v({name})"], half) + offset for name in ("ref", "fdiv", "clk_p")}


def closed_loop(corner, band, vhold, lock_error):
    """Pre-run, settling run and tail run. Returns the edges and the tail's supply current."""
    vectors = ["v(ref)", "v(fdiv)", "v(clk_p)", "v(xdut.vhold)", "i(vdd)"]

    # pre-run: divider edges after reset release, loop open and no reference
    stop = RESET_RELEASE + 3.5 * TREF
    table = corner.folder / "loop_pre.txt"
    body = loop_body(corner, band, vhold, True, None, RESET_RELEASE, None)
    body += control(stop, STEP_SETTLE, vectors, table.name)
    run(corner, "loop_pre", body)
    data = finished(table, stop)
    fdiv = measure.crossings(data["time"], data["v(fdiv)"], corner.vdd / 2)
    fdiv = fdiv[fdiv > RESET_RELEASE]
    if fdiv.size < 3:
        raise BenchError(f"loop_pre: the divider gave {fdiv.size} edges after reset, fewer than 3")

    # The reference runs from well before the release, so the PFD's last event before the first divider
    # edge is a reference edge and it starts on the UP side. The third divider edge, the first of a full
    # count, lands a quarter period early of the lock phase error.
    start_error = lock_error - TREF / 4
    if start_error < 0.05 * TREF:
        raise BenchError(f"lock phase error {lock_error / TREF:.2f} of a period leaves no room for the start")
    anchor = fdiv[2] - start_error
    first_edge = anchor - math.floor((anchor - 0.3e-9) / TREF) * TREF
    owner = np.floor((fdiv[:3] - first_edge) / TREF)
    if owner[0] < 2 or np.any(np.diff(owner) != 1) or np.any(fdiv[:3] - first_edge - owner * TREF <= 0.05 * TREF):
        raise BenchError("loop_pre: the divider's first edges after reset do not fall one to a reference cycle")
    close_at = first_edge + owner[0] * TREF - 200e-12
    # settling run, 4 ps steps
    split = close_at + (SETTLE_CYCLES + 0.8) * TREF
    table = corner.folder / "loop_settle.txt"
    body = loop_body(corner, band, vhold, True, first_edge, RESET_RELEASE, close_at)
    body += control(split, STEP_SETTLE, vectors, table.name, state="loop_state.ic")
    run(corner, "loop_settle", body)
    settle = finished(table, split)
    state = (corner.folder / "loop_state.ic").read_text()
    if ".ic" not in state:
        raise BenchError("loop_settle wrote no state")

    # tail run from that state, 1 ps steps for the spur
    next_edge = first_edge + math.ceil((split - first_edge) / TREF) * TREF - split
    stop = (TAIL_CYCLES + 2) * TREF
    table = corner.folder / "loop_tail.txt"
    ic = "\n".join(line for line in state.splitlines() if line.startswith(".ic")) + "\n"
    body = loop_body(corner, band, vhold, False, next_edge, None, 0, ic=ic)
    body += control(stop, STEP_TAIL, vectors, table.name, uic=False)
    run(corner, "loop_tail", body)
    tail = finished(table, stop)

    edges = edges_of(corner, settle)
    later = edges_of(corner, tail, split)
    edges = {name: np.concatenate((edges[name], later[name][later[name] > split + 0.2 * TREF])) for name in edges}
    return edges, tail, split, close_at


def analyse(vdd, edges, tail, split, closed):
    """Lock, settling, spur and power from the edges of the whole run and the tail's supply current."""
    reference_edges = edges["ref"]
    tail_start = split + TREF
    tail_ref = measure.window(reference_edges, tail_start, split + 1e-3)
    if tail_ref.size < TAIL_CYCLES + 1:
        raise BenchError(f"the tail holds {tail_ref.size} reference edges, fewer than {TAIL_CYCLES + 1}")
    tail_ref = tail_ref[: TAIL_CYCLES + 1]
    locked, mean_error, deviation = measure.lock_test(tail_ref, edges["fdiv"], TREF, ERROR_BAND)

    loop_edges = reference_edges[(reference_edges > closed) & (reference_edges < tail_ref[-1])]
    times, errors = measure.phase_errors(loop_edges, edges["fdiv"])
    try:
        settled = measure.settle_time(times, errors, mean_error, ERROR_BAND * TREF) - closed
    except MeasureError as error:
        print(f"loop bench: no settle time ({error})", file=sys.stderr)
        settled = None

    clock = measure.window(edges["clk_p"], tail_ref[0], tail_ref[-1])
    spur = measure.spur_dbc(clock, FREF)
    power = -vdd * measure.average(tail["time"] + split, tail["i(vdd)"], tail_ref[0], tail_ref[-1])
    frequency = 1 / measure.mean_period(clock)
    figures = {"locked": int(locked)}
    if settled is not None:
        figures["settle_ns"] = settled * 1e9
    figures.update({
        "spur_dbc": spur,
        "power_mw": power * 1e3,
        "lock_error_pct": 100 * mean_error / TREF,
        "phase_deviation_pct": 100 * deviation / TREF,
        "output_ghz": frequency / 1e9,
        "initial_error_pct": 100 * errors[0] / TREF,
    })
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--stand-in", default="", help="comma-separated blocks to replace by benches/behavioural/")
    parser.add_argument("--band", type=int, help="skip the band table and use this band")
    args = parser.parse_args()
    started = time.process_time()
    corner = Corner()
    if args.stand_in:
        corner.stand_in(args.stand_in.split(","))
    figures = {}

    # band table at vmid, mid trim
    target = RATIO * FREF
    if args.band is None:
        table = band_table(corner)
        for code, frequency in enumerate(table):
            figures[f"band{code:02d}_ghz"] = frequency / 1e9
        band = int(np.argmin([abs(frequency - target) for frequency in table]))
    else:
        band = args.band
    low, middle, high = fine_range(corner, band)
    swing = ALPHA_SWING * corner.vdd
    if not low < middle < high:
        raise BenchError(f"band {band} does not rise with the held voltage: {low:.4g}, {middle:.4g}, {high:.4g} Hz")
    figures.update(band=band, fine_low_ghz=low / 1e9, fine_mid_ghz=middle / 1e9, fine_high_ghz=high / 1e9,
                   kvco_ghz_per_v=(high - low) / (2 * swing) / 1e9)

    # detector gain against phase
    phases = [0.2, 0.35, 0.5, 0.65, 0.8]
    points = [detector_point(corner, phase) for phase in phases]
    held = np.array([point["vhold"] for point in points])
    slope = np.polyfit(2 * math.pi * np.array(phases), held, 1)[0]
    if slope <= 0:
        raise BenchError(f"detector gain is not positive ({slope:.4f} V/rad)")
    figures.update(kd_v_per_rad=slope,
                   vref_ripple_mv=1e3 * max(point["vref_ripple"] for point in points),
                   vmid_ripple_mv=1e3 * max(point["vmid_ripple"] for point in points),
                   hold_ripple_mv=1e3 * max(point["hold_ripple"] for point in points),
                   sample_pulse_ps=1e12 * float(np.mean([point["pulse"] for point in points])),
                   settle_fraction=settle_fraction(corner))

    # preset near lock
    vmid = corner.vdd / 2
    tuning = ([low, middle, high], [vmid - swing, vmid, vmid + swing])
    if not low <= target <= high:
        raise BenchError(f"band {band} cannot reach {target / 1e9:.4g} GHz within the fine window")
    vlock = float(np.interp(target, *tuning))
    lock_phase = float(np.interp(vlock, held, phases)) if np.all(np.diff(held) > 0) else None
    if lock_phase is None:
        raise BenchError("detector output is not monotonic in phase")
    if not (phases[0] <= lock_phase <= phases[-1]):
        raise BenchError(f"lock phase {lock_phase:.2f} lies outside the detector's measured range")
    figures.update(vlock_v=vlock, lock_phase_pct=100 * lock_phase)

    edges, tail, split, closed = closed_loop(corner, band, vlock, lock_phase * TREF)
    figures.update(analyse(corner.vdd, edges, tail, split, closed))
    figures["cpu_s"] = corner.cpu + time.process_time() - started

    with open(corner.folder / "figures.txt", "w") as handle:
        for name, value in figures.items():
            handle.write(f"{name} = {value:.6g}\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
