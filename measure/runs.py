"""Transistor runs shared by the blocks bench and the loop bench."""
import math
import os
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import waves

ROOT = Path(__file__).resolve().parent.parent
FREF = 312.5e6
TREF = 1 / FREF
TRIM_MID = 16
TUNING_TRIMS = (8, 16, 31)
DETECTOR_PHASES = (0.2, 0.35, 0.5, 0.65, 0.8)
LOGIC_EDGE = 20e-12
WORKERS = int(os.environ.get("SIGWREN_WORKERS", "2"))

# Every transient runs at this maximum step. At ff a 3.93 ps step let one failed Newton iteration turn
# every node into NaN, while a step under 1 ps ran the same decks through.
STEP = 0.993e-12

# the V-to-I's input copy settles within 0.2% of its current 1.5 ns after power-up (ss)
OSCILLATOR_START = 1.5e-9
BAND_SETTLE = 0.2e-9
BAND_SETTLE_LONG = 0.8e-9
# band windows
# The bank adds capacitance linearly with the code, so a window is sized from the period of that model
# between the slowest band seen (band 0 at vlo at ss) and the table's span, with margin on both.
BAND_SLOWEST_HZ = 1.5e9
BAND_SPAN = 3.0
BAND_PERIODS = 1.6
BAND_WINDOW_FASTEST = 0.35e-9
TRIM_SETTLE = 1.2e-9
TRIM_MEASURE = 0.8e-9
DETECTOR_START = 1e-9
DETECTOR_CYCLES = 5
HOLD_SPACING = 5e-3
CHARGE_LOW = (0.2, 0.45)
CHARGE_HIGH = (0.05, 0.35)
HOLD_OFFSET = 8e-3
FAILURE_WORDS = ("error", "fatal", "aborted", "timestep too small", "too few parameters", "too many parameters",
                 "could not find", "unknown subckt", "no such command", "is nan")


class RunError(RuntimeError):
    pass


class Corner:
    def __init__(self):
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                 "SIGNOFF_RFACTOR", "SIGNOFF_CFACTOR", "SIGNOFF_CWIRE")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise RunError(f"environment lacks {', '.join(missing)}")
        # The junction rule is shared by every block, so it goes with the corner's header. It goes first,
        # because the last .param wins and a junction_scale given in the header must override its default.
        self.header = (ROOT / "spice/junction.sp").read_text() + Path(os.environ["SIGNOFF_HEADER"]).read_text()
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.name = os.environ.get("SIGNOFF_CORNER", "corner")
        try:
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.rfactor = float(os.environ["SIGNOFF_RFACTOR"])
            self.cfactor = float(os.environ["SIGNOFF_CFACTOR"])
            self.cwire = float(os.environ["SIGNOFF_CWIRE"])
        except ValueError as error:
            raise RunError(f"corner variable is not a number ({error})") from None
        self.top = (ROOT / "spice/sigwren.sp").read_text()
        self.run_cpu = {}
        self.started = time.process_time()

    def cpu(self):
        """Seconds of CPU of this process and of every ngspice run so far."""
        return time.process_time() - self.started + sum(self.run_cpu.values())

    def run(self, name, body, vectors, stop, uic=True, state=None):
        """One transient at STEP; returns its table and fails on any sign of a failed run."""
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        table = self.folder / f"{name}.txt"
        table.unlink(missing_ok=True)
        deck.write_text(f"* sigwren {name} at {self.name}\n{self.header}{self.netlist}\n{self.top}\n{body}\n"
                        + control(stop, vectors, table.name, uic, state) + ".end\n")
        with open(log, "w") as handle:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder, stdout=handle,
                                       stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        self.run_cpu[name] = usage.ru_utime + usage.ru_stime
        text = log.read_text()
        bad = [line for line in text.splitlines() if any(word in line.lower() for word in FAILURE_WORDS)]
        if process.returncode or bad:
            raise RunError(f"ngspice failed in {name}: {(bad or ['exit code %d' % process.returncode])[0].strip()}")
        if "sigwren-finished" not in text:
            raise RunError(f"ngspice did not finish {name}")
        data = waves.read_table(table)
        if data["time"][-1] < stop * (1 - 1e-6):
            raise RunError(f"{name} stops at {data['time'][-1]:.4g} s, short of {stop:.4g} s")
        # the written time axis is rounded to 10 digits, so its end may fall a hair short of stop
        data["time"][-1] = max(data["time"][-1], stop)
        return data

    def run_all(self, jobs):
        """Runs (name, body, vectors, stop) at most WORKERS at once, results in the given order."""
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            futures = [pool.submit(self.run, *job) for job in jobs]
            return [future.result() for future in futures]


def control(stop, vectors, table, uic=True, state=None):
    """uic starts from the .ic values and zero elsewhere. Without it the operating point is solved with the
    .ic nodes held, which a restart from wrnodev needs, since wrnodev leaves out the devices' own nodes."""
    saved = " ".join(vector.replace("i(vdd)", "vdd#branch") for vector in vectors)
    lines = [".options method=trap", ".control", "set wr_singlescale", "set wr_vecnames", f"save {saved}",
             f"tran {STEP:.4e} {stop:.9e} 0 {STEP:.4e}{' uic' if uic else ''}",
             f"wrdata {table} {' '.join(vectors)}"]
    if state:
        lines.append(f"wrnodev {state}")
    lines += ["echo sigwren-finished", ".endc"]
    return "\n".join(lines) + "\n"


# bench circuitry

def supplies(ramp=True):
    """The bench's own drivers run from vbench, so i(vdd) is the IP's current alone."""
    source = "PWL(0 0 50p {vdd})" if ramp else "DC {vdd}"
    return f"""
Vdd vdd 0 {source}
Vbench vbench 0 {source}
.subckt bench_inverter in out vdd vss
Nn out in vss vss nmos_rvt nfin=2 l=20n
Np out in vdd vdd pmos_rvt nfin=2 l=20n
.ends bench_inverter
"""


def logic_pin(name, start, changes=()):
    """A logic output cell (a 2-fin kit inverter) on pin name, starting at a level and changing at (time, level).
    A static pin starts at its level, since from zero at uic its cell takes tens of ps to pull it there."""
    def source(bit):
        return "0" if bit else "{vdd}"
    if not changes:
        return (f"V{name}_in {name}_in 0 {source(start)}\nX{name}_drive {name}_in {name} vbench 0 bench_inverter\n"
                f".ic v({name})={'{vdd}' if start else 0}\n")
    points = [f"0 {source(start)}"]
    now = start
    for at, bit in changes:
        points.append(f"{at:.6e} {source(now)} {at + LOGIC_EDGE:.6e} {source(bit)}")
        now = bit
    return f"V{name}_in {name}_in 0 PWL({' '.join(points)})\nX{name}_drive {name}_in {name} vbench 0 bench_inverter\n"


def code_pins(prefix, schedule, width=5):
    """Pins prefix0.. carrying a code that takes each (time, value) of schedule, the first at time 0."""
    text = ""
    for bit in range(width):
        levels = [(at, (value >> bit) & 1) for at, value in schedule]
        start = levels[0][1]
        changes, now = [], start
        for at, level in levels[1:]:
            if level != now:
                changes.append((at, level))
                now = level
        text += logic_pin(f"{prefix}{bit}", start, changes)
    return text


def clock(name, first_edge, period=TREF):
    """A clock with 20 ps edges through 200 ohm into a two-inverter receiver. first_edge None holds it low."""
    if first_edge is None:
        source = "DC 0"
    else:
        source = f"PULSE(0 {{vdd}} {first_edge - 30e-12:.6e} 20p 20p {period / 2 - 20e-12:.6e} {period:.6e})"
    return f"""
V{name}_source {name}_source 0 {source}
R{name}_source {name}_source {name}_pad 200
C{name}_pad {name}_pad 0 2f
X{name}_rx1 {name}_pad {name}_rx vbench 0 bench_inverter
X{name}_rx2 {name}_rx {name} vbench 0 bench_inverter
"""


def tap_values(vdd):
    """Ladder taps at their dc values, since the 2 pF decoupling takes tens of ns to charge from power-up."""
    return {"vmid": 0.5 * vdd, "vref": 0.5 * vdd, "vlo": 13 / 40 * vdd, "vhi": 27 / 40 * vdd}


def ladder_ic(vdd, prefix="", **moved):
    taps = {**tap_values(vdd), **moved}
    return ".ic " + " ".join(f"v({prefix}{name})={value:.5f}" for name, value in taps.items()) + "\n"


# oscillator path

def oscillator_body(corner, band_schedule, trim_schedule, preset, vhold):
    """Bias, V-to-I, ring, buffer with its loads, the prescaler on the ring's divider tap, the ladder and
    the sampler holding vhold. preset is lo, mid or hi for a preset switch, or None for a charge on C2.
    The sampler's track input sits on vmid, where R2 holds vrc while the PWM driver is off."""
    body = supplies(ramp=False) + """
Xbias bias_en ibias vdd 0 bias
Xvtoi vhold vref trim0 trim1 trim2 trim3 trim4 ibias bias_en vn vp vdd 0 vtoi
Xring vn vp band0 band1 band2 band3 band4 ring_out ring_tap vdd 0 ring
Xbuffer ring_out clk_p clk_n vdd 0 buffer
Cload_p clk_p 0 20f
Cload_n clk_n 0 20f
Xprescaler ring_tap mc prescaled vdd 0 prescaler
Cprescaled prescaled 0 {2f*cfactor}
Xladder vmid vref vlo vhi vdd 0 ladder
Xsampler ref vmid vhold vlo vref vhi sel_lo sel_mid sel_hi loop_en vdd 0 sampler
"""
    body += code_pins("band", band_schedule) + code_pins("trim", trim_schedule)
    for name, level in (("bias_en", 1), ("loop_en", 0), ("ref", 0), ("mc", 0),
                        ("sel_lo", preset == "lo"), ("sel_mid", preset == "mid"), ("sel_hi", preset == "hi")):
        body += logic_pin(name, int(level))
    body += ladder_ic(corner.vdd) + f".ic v(vhold)={vhold:.5f}\n" + sampler_ic(corner.vdd)
    return body + ring_kick(corner.vdd)


def sampler_ic(vdd, prefix=""):
    """The pmos switches of the high preset and of the track switch would be on while their gate inverters
    power up from uic, and pull a held charge toward vhi or vrc, so both inverters' outputs start high."""
    return f".ic v({prefix}xsampler.sel_hi_b)={vdd:.4f} v({prefix}xsampler.sample_b)={vdd:.4f}\n"


def ring_kick(vdd, prefix=""):
    """Ring nodes at the rails for a start with uic and the supply already up. From a supply ramp the ring
    sits near its balance point for over 10 ns, and the operating point of the oscillator path fails."""
    return f".ic v({prefix}ring_out)=0 v({prefix}xring.ring2)={vdd:.4f} v({prefix}xring.ring3)=0\n"


def slot_readings(corner, data, slots):
    """Frequency on clk_p and mean vhold over each (start, stop) window."""
    rise = waves.crossings(data["time"], data["v(clk_p)"], corner.vdd / 2, "rise")
    fall = waves.crossings(data["time"], data["v(clk_p)"], corner.vdd / 2, "fall")
    return [(1 / waves.window_period(rise, fall, start, stop),
             waves.average(data["time"], data["v(vhold)"], start, stop)) for start, stop in slots]


def stepped_windows(settles, lengths):
    """Ends of the slots of a stepped code, and the window that ends each, for each slot's settling time and
    window length."""
    ends = [OSCILLATOR_START + lengths[0]]
    for settle, length in zip(settles[1:], lengths[1:]):
        ends.append(ends[-1] + settle + length)
    return ends, [(end - length, end) for end, length in zip(ends, lengths)]


def band_order():
    """Band codes in Gray order, so each step switches one bank, with the settling time and window of each.
    A step of the two largest banks settles longer, since a 2-fin driver slews their switch gates slowly.
    The window shrinks with the band's expected period, so that it always holds BAND_PERIODS periods."""
    order = [code ^ (code >> 1) for code in range(32)]
    settles = [0.0] + [BAND_SETTLE_LONG if order[index] ^ order[index - 1] >= 8 else BAND_SETTLE
                       for index in range(1, 32)]
    lengths = [max(BAND_WINDOW_FASTEST, BAND_PERIODS / slowest_band_hz(code)) for code in order]
    return order, settles, lengths


def slowest_band_hz(code):
    """Lowest frequency that band code is expected to run at, from a bank linear in capacitance."""
    return BAND_SLOWEST_HZ * BAND_SPAN / (1 + (31 - code) * (BAND_SPAN - 1) / 31)


def band_runs(corner, trim=TRIM_MID):
    """Every band at the three presets: one run a preset, stepping the band code."""
    order, settles, lengths = band_order()
    ends, windows = stepped_windows(settles, lengths)
    stop = ends[-1]
    schedule = [(0.0, order[0])] + [(ends[index - 1], code) for index, code in enumerate(order) if index]
    taps = tap_values(corner.vdd)
    vectors = ["v(clk_p)", "v(vhold)", "v(vlo)", "v(vmid)", "v(vref)", "v(vhi)"]
    jobs = []
    for preset, tap in (("lo", "vlo"), ("mid", "vref"), ("hi", "vhi")):
        body = oscillator_body(corner, schedule, [(0.0, trim)], preset, taps[tap])
        jobs.append((f"bands_{preset}", body, vectors, stop))
    tables = corner.run_all(jobs)

    hz = np.zeros((32, 3))
    for column, data in enumerate(tables):
        for code, (frequency, _) in zip(order, slot_readings(corner, data, windows)):
            hz[code, column] = frequency
    start = windows[0][0]
    measured = {name: waves.average(tables[1]["time"], tables[1][f"v({name})"], start, stop)
                for name in ("vlo", "vmid", "vref", "vhi")}
    held = [waves.average(data["time"], data["v(vhold)"], start, stop) for data in tables]
    return {"trim": trim, "vhold_v": held, "hz": hz.tolist()}, measured


def tuning_points(taps):
    """Held voltages from vlo to vhi: the three presets, and two charges on C2 in each gap between them.
    A charge rises by 20 to 40 mV while the V-to-I converter powers up from uic (tt), more toward vhi, so
    the charges start low in their gaps."""
    points = []
    for (preset, tap), following, shares in ((("lo", "vlo"), "vref", CHARGE_LOW), (("mid", "vref"), "vhi", CHARGE_HIGH)):
        points.append((preset, float(taps[tap])))
        points += [(None, float(taps[tap] + share * (taps[following] - taps[tap]))) for share in shares]
    return points + [("hi", float(taps["vhi"]))]


def tuning_runs(corner, band, taps):
    """The tuning curve of one band at trims 8, 16 and 31, one run a held voltage, stepping the trim.

    Returns the record's tuning entry and the largest drift of a held charge during its run."""
    ends, windows = stepped_windows([TRIM_SETTLE] * len(TUNING_TRIMS), [TRIM_MEASURE] * len(TUNING_TRIMS))
    stop = ends[-1]
    schedule = [(0.0, TUNING_TRIMS[0])] + [(ends[index - 1], trim) for index, trim in enumerate(TUNING_TRIMS) if index]
    points = tuning_points(taps)
    jobs = []
    for number, (preset, level) in enumerate(points):
        body = oscillator_body(corner, [(0.0, band)], schedule, preset, level)
        jobs.append((f"tuning{number}", body, ["v(clk_p)", "v(vhold)", "v(vn)", "v(vp)"], stop))
    tables = corner.run_all(jobs)

    volts = np.zeros((len(points), len(TUNING_TRIMS)))
    hz = np.zeros_like(volts)
    starving = {"vn": np.zeros_like(volts), "vp": np.zeros_like(volts)}
    drift = 0.0
    for number, ((preset, _), data) in enumerate(zip(points, tables)):
        for index, (frequency, held) in enumerate(slot_readings(corner, data, windows)):
            hz[number, index], volts[number, index] = frequency, held
            for gate in starving:
                starving[gate][number, index] = waves.average(data["time"], data[f"v({gate})"], *windows[index])
        if preset is None:
            drift = max(drift, waves.hold_drift(data["time"], data["v(vhold)"], windows[0][0], windows[-1][1]),
                        key=abs)
    grid = volts.mean(axis=1)
    ascending = np.argsort(grid)
    grid, volts, hz = grid[ascending], volts[ascending], hz[ascending]
    if np.any(np.diff(grid) < HOLD_SPACING):
        raise RunError(f"held voltages of the tuning runs lie closer than {HOLD_SPACING * 1e3:.0f} mV: "
                       f"{np.round(grid, 4).tolist()}")
    curves = {}
    for index, trim in enumerate(TUNING_TRIMS):
        order = np.argsort(volts[:, index])
        curves[str(trim)] = np.interp(grid, volts[order, index], hz[order, index]).tolist()
    # every slot's ring frequency against the starving gate voltages, for the loop bench's behavioural ring
    starving = {f"{gate}_v": starving[gate][ascending].ravel().tolist() for gate in starving}
    starving["hz"] = hz.ravel().tolist()
    return {"band": int(band), "vhold_v": grid.tolist(), "hz": curves, "starving": starving}, drift


# detector

def detector_body(corner, values, phase, fb_held=False, release=None):
    """PFD, PWM driver, filter, ladder and sampler, with the feedback clock phase of a period after ref.

    fb_held keeps the feedback low, so up stays high after the first ref edge. release, when given, is
    the time at which the low preset lets go of vhold. values are the filter and tap values that the
    netlist sets: vrc starts at its dc level for the phase, and vmid where R2's current moves it against
    the tap's resistance, since both settle over several cycles."""
    vmid = values["vmid_source_v"]
    alpha = values["r2_ohm"] / (values["r1_ohm"] + values["r2_ohm"])
    vrc = vmid + alpha * (corner.vdd * phase - vmid)
    body = supplies() + clock("ref", DETECTOR_START) + clock("fb", None if fb_held else DETECTOR_START + phase * TREF)
    body += """
Xpfd ref fb up dn early vdd 0 pfd
Cearly early 0 1f
Xpwm up loop_en vpwm vdd 0 pwm
Xfilter vpwm vmid vrc vdd 0 filter
Xladder vmid vref vlo vhi vdd 0 ladder
Xsampler ref vrc vhold vlo vref vhi sel_lo sel_mid sel_hi loop_en vdd 0 sampler
Xbias bias_en ibias vdd 0 bias
Xvtoi vhold vref trim0 trim1 trim2 trim3 trim4 ibias bias_en vn vp vdd 0 vtoi
"""
    body += code_pins("trim", [(0.0, TRIM_MID)]) + logic_pin("bias_en", 1)
    body += logic_pin("loop_en", 1) + logic_pin("sel_mid", 0) + logic_pin("sel_hi", 0)
    body += logic_pin("sel_lo", 0) if release is None else logic_pin("sel_lo", 1, [(release, 0)])
    held = tap_values(corner.vdd)["vlo"] if release is not None else vrc - HOLD_OFFSET
    moved = vmid + (vrc - vmid) * values["rmid_ohm"] / (values["r2_ohm"] + values["rmid_ohm"])
    return body + ladder_ic(corner.vdd, vmid=moved) + f".ic v(vhold)={held:.5f} v(vrc)={vrc:.5f}\n"


def detector_runs(corner, values):
    """Held output against phase, and the sample pulse, its delay and the first sample's settling."""
    stop = DETECTOR_START + DETECTOR_CYCLES * TREF
    vectors = ["v(ref)", "v(xsampler.sample)", "v(vhold)", "v(vrc)", "v(vref)", "v(vmid)"]
    jobs = [(f"detector{round(100 * phase):02d}", detector_body(corner, values, phase), vectors, stop)
            for phase in DETECTOR_PHASES]
    settle_stop = DETECTOR_START + 3 * TREF
    release = settle_stop - 1.6 * TREF
    jobs.append(("detector_settle", detector_body(corner, values, 0.0, fb_held=True, release=release),
                 ["v(vhold)", "v(vrc)", "v(xsampler.sample)"], settle_stop))
    tables = corner.run_all(jobs)

    half = corner.vdd / 2
    start = stop - 2 * TREF
    detector = {"phase": list(DETECTOR_PHASES), "vhold_v": [], "vrc_v": []}
    extras = {"hold_ripple_mv": 0.0, "vref_ripple_mv": 0.0, "vmid_ripple_mv": 0.0, "hold_residue_mv": 0.0}
    delays, pulses = [], []
    for data in tables[:-1]:
        time_axis = data["time"]
        inside = time_axis >= start
        detector["vhold_v"].append(waves.average(time_axis, data["v(vhold)"], start, stop))
        detector["vrc_v"].append(waves.average(time_axis, data["v(vrc)"], start, stop))
        for name, vector in (("hold", "v(vhold)"), ("vref", "v(vref)"), ("vmid", "v(vmid)")):
            extras[f"{name}_ripple_mv"] = max(extras[f"{name}_ripple_mv"], 1e3 * float(np.ptp(data[vector][inside])))
        earlier = waves.average(time_axis, data["v(vhold)"], start - TREF, start)
        extras["hold_residue_mv"] = max(extras["hold_residue_mv"], 1e3 * abs(detector["vhold_v"][-1] - earlier))
        delay, pulse = waves.sample_timing(time_axis, data["v(ref)"], data["v(xsampler.sample)"], half, start, stop)
        delays.append(delay)
        pulses.append(pulse)
    if np.any(np.diff(detector["vhold_v"]) <= 0):
        raise RunError(f"held output does not rise with phase: {np.round(detector['vhold_v'], 4).tolist()}")

    data = tables[-1]
    fraction = waves.first_sample_fraction(data["time"], data["v(vhold)"], data["v(vrc)"], data["v(xsampler.sample)"],
                                             half, release + 40e-12, least_step=0.05 * corner.vdd)
    pulse = float(np.mean(pulses))
    if not 0 < fraction < 1:
        raise RunError(f"settle fraction {fraction:.3f} lies outside 0 to 1")
    sampler = {"delay_ps": 1e12 * float(np.mean(delays)), "pulse_ps": 1e12 * pulse, "settle_fraction": fraction,
               "tau_ps": 1e12 * pulse / -math.log(1 - fraction)}
    return detector, sampler, extras


def detector_gain(detector):
    """Least-squares slope of the held output against phase, in V/rad."""
    return float(np.polyfit(2 * math.pi * np.array(detector["phase"]), detector["vhold_v"], 1)[0])


# record

def first_pass(corner):
    """The record without the tuning curve: band table, taps, detector, sampler and filter."""
    values = filter_values(corner)
    bands, taps = band_runs(corner)
    detector, sampler, extras = detector_runs(corner, values)
    record = {
        "generator": "benches/blocks_bench.py (make tables)",
        "corner": corner.name, "vdd_v": corner.vdd, "temp_c": corner.temp, "rfactor": corner.rfactor,
        "cfactor": corner.cfactor, "cwire_f": corner.cwire, "fref_hz": FREF,
        "taps_v": taps, "bands": bands, "detector": detector, "sampler": sampler,
        "filter": values,
    }
    return record, extras


def filter_values(corner):
    """R1, R2, C1, C2 and the vmid tap as the corner's netlist sets them, read by ngspice."""
    from . import circuit_values
    return circuit_values.read(corner.header, corner.netlist, corner.folder, f"filter values at {corner.name}")
