"""Noise runs of the blocks bench: ring sensitivity and device noise at the lock point, on transistors."""
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import runs, waves
from .runs import RunError
from .waves import MeasureError

RATIO = 16
RING_NODES = ("ring_out", "xring.ring2", "xring.ring3")
KICKS = 20
KICK_CHARGE = 1e-15
KICK_HALF_WIDTH = 1e-12
KICK_START = 2.0e-9
# Kicks come every 2 + 1/20 of the period measured at the lock point, so that 20 kicks walk exactly once
# through the cycle, and each kick's phase shift is read from the edges more than 1.2 periods after it,
# when the ring's amplitude has recovered.
KICK_SPACING = 2 + 1 / KICKS
KICK_RECOVERY = 1.2
WALK_TOLERANCE = 0.05
# The held node floats in these runs and rises by about 28 mV while the V-to-I converter powers up, so two
# short runs from below the lock voltage find the start that leaves it there.
HOLD_DROPS = (0.020, 0.036)
HOLD_PROBE = 1.0e-9
HOLD_TOLERANCE = 2e-3
PERTURB_CURRENT = 8e-6
PERTURB_SETTLE = 0.8e-9
PERTURB_MEASURE = 0.6e-9
INSTANTS = 16
VTOI_INSTANTS = 4
RING_NOISE_HZ = 10e6
SPECTRUM = (1e5, 1e10, 10)
# The divided clock passes the prescaler, the swallow counter's retiming and the PFD's input, the reference
# the bench receiver and the PFD's input; each of these switching nodes adds its own timing noise.
EDGE_GATES = 12
EDGE_NODE_F = 2e-15
BUFFER_GATES = 5
REFERENCE_DBC_HZ = -150.0
GROUPS = {"xvtoi.": "vtoi", "xbias.": "bias", "xladder.rref_": "vref"}
FILTER_GROUPS = {"xfilter.": "filter", "xpwm.": "pwm", "xladder.rmid_": "vmid"}


# device noise tables

def read_raw(path):
    """Vectors of an ascii rawfile with real values, name -> array."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no rawfile {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values = " ".join(lines[lines.index("Values:") + 1:]).split()
        table = np.array(values, dtype=float).reshape(points, count + 1)[:, 1:]
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path} is not an ascii rawfile of real values") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    vectors = {}
    for index, name in enumerate(names):
        vectors.setdefault(name, table[:, index])
    return vectors


def device_models(text):
    """Device path (lower case, as ngspice names it without its letter) -> model, for every transistor and
    resistor reached from the top level of a netlist."""
    cells, top, current = {}, {}, None
    for line in text.lower().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0] == ".subckt":
            current = cells.setdefault(fields[1], {})
            continue
        if fields[0] == ".ends":
            current = None
            continue
        table = top if current is None else current
        name = fields[0]
        if name[0] == "x":
            table[name] = ("x", [field for field in fields[1:] if "=" not in field and field != "params:"][-1])
        elif name[0] == "n" and len(fields) >= 6:
            table[name] = ("n", fields[5])
        elif name[0] == "r" and len(fields) >= 4:
            table[name] = ("r", "resistor")

    models = {}

    def walk(table, prefix, depth):
        if depth > 10:
            raise MeasureError("subcircuits nest deeper than 10 levels")
        for name, (kind, model) in table.items():
            if kind == "x":
                if model in cells:
                    walk(cells[model], f"{prefix}{name}.", depth + 1)
            else:
                models[f"{prefix}{name}"] = model
    walk(top, "", 0)
    return models


def side(model):
    if "nmos" in model:
        return "n"
    if "pmos" in model:
        return "p"
    if model == "resistor":
        return None
    raise MeasureError(f"device model {model} is neither nmos, pmos nor a resistor")


def split_contributions(vectors, models, group):
    """Thermal and flicker power densities of the devices that group(path) names, summed per group.

    ngspice gives each device's noise as a density at the output (onoise_<letter>.<path>) and its flicker
    part (the same name with _1overf); the thermal part is what remains. Returns
    {group: {"thermal": array, "flicker_n": array, "flicker_p": array}}."""
    sums = {}
    for path, model in models.items():
        name = group(path)
        if name is None:
            continue
        letter = "r" if model == "resistor" else "n"
        total = vectors.get(f"onoise_{letter}.{path}")
        if total is None:
            raise MeasureError(f"noise table lacks the device {path}")
        flicker = vectors.get(f"onoise_{letter}.{path}_1overf", np.zeros_like(total))
        parts = sums.setdefault(name, {key: np.zeros_like(total) for key in ("thermal", "flicker_n", "flicker_p")})
        parts["thermal"] += np.maximum(total ** 2 - flicker ** 2, 0.0)
        kind = side(model)
        if kind is not None:
            parts[f"flicker_{kind}"] += flicker ** 2
    return sums


def prefix_group(prefixes):
    def group(path):
        for prefix, name in prefixes.items():
            if path.startswith(prefix):
                return name
        return None
    return group


# sensitivities

def impulse_sensitivity(reference, kicked, kicks, charge, period):
    """Output delay per coulomb of each kick, and the kick's phase in the cycle.

    reference and kicked hold the rising and falling clk_p crossings of the unkicked and kicked runs
    ({"rise": [...], "fall": [...]}). A kick's phase is its time after the last reference rising edge as a
    fraction of that cycle. Its delay is the shift of the kicked edges against the reference ones, taken
    KICK_RECOVERY periods after it and up to the next kick, less the shift before it. Returns (phase,
    seconds per coulomb), one of each a kick, in kick order."""
    if charge == 0 or period <= 0:
        raise MeasureError("kick charge and period must be nonzero")
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size < 2 or np.any(np.diff(kicks) <= period):
        raise MeasureError("kicks must be two or more, more than a period apart")
    rise = np.asarray(reference["rise"], dtype=float)
    pairs = []
    for edge in ("rise", "fall"):
        ours, theirs = np.asarray(reference[edge], dtype=float), np.asarray(kicked[edge], dtype=float)
        if theirs.size == 0:
            raise MeasureError("the kicked run has no edges")
        nearest = theirs[np.clip(np.searchsorted(theirs, ours), 1, theirs.size - 1)]
        other = theirs[np.clip(np.searchsorted(theirs, ours) - 1, 0, theirs.size - 1)]
        matched = np.where(np.abs(nearest - ours) < np.abs(other - ours), nearest, other)
        pairs.append((ours, matched))

    def shift(start, stop):
        values = [matched[(ours >= start) & (ours < stop)] - ours[(ours >= start) & (ours < stop)]
                  for ours, matched in pairs]
        values = np.concatenate(values)
        if values.size == 0:
            raise MeasureError(f"no edges between {start:.4g} and {stop:.4g} s to read a kick from")
        if np.any(np.abs(values) > period / 4):
            raise MeasureError("a kick moved the clock by more than a quarter period")
        return float(values.mean())

    phases, seconds = [], []
    before = shift(kicks[0] - (kicks[1] - kicks[0]) + KICK_RECOVERY * period, kicks[0])
    for index, at in enumerate(kicks):
        stop = kicks[index + 1] if index + 1 < kicks.size else at + (kicks[1] - kicks[0])
        after = shift(at + KICK_RECOVERY * period, stop)
        last = rise[rise <= at]
        following = rise[rise > at]
        if last.size == 0 or following.size == 0:
            raise MeasureError(f"no reference cycle around the kick at {at:.4g} s")
        phases.append(float((at - last[-1]) / (following[0] - last[-1])))
        seconds.append((after - before) / charge)
        before = after
    return phases, seconds


def frequency_sensitivity(readings):
    """Ring frequency slope to vn and vp, Hz/V, from (hz, vn, vp) at the lock point and with each node moved."""
    readings = np.asarray(readings, dtype=float)
    if readings.shape != (3, 3) or not np.all(np.isfinite(readings)):
        raise MeasureError("frequency sensitivity needs three (hz, vn, vp) readings")
    moves = readings[1:, 1:] - readings[0, 1:]
    if abs(np.linalg.det(moves)) < 1e-12:
        raise MeasureError("the perturbations did not move vn and vp independently")
    slopes = np.linalg.solve(moves, readings[1:, 0] - readings[0, 0])
    return float(slopes[0]), float(slopes[1])


def instant_frequency(edges):
    """Frequency of each cycle of an edge train, Hz, at the middle of the cycle."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3 or not np.all(np.isfinite(edges)):
        raise MeasureError("an edge train needs three or more finite edges")
    periods = np.diff(edges)
    typical = np.median(periods)
    if typical <= 0 or periods.max() > 1.25 * typical or periods.min() < 0.75 * typical:
        raise MeasureError("an edge is missing or extra in the train")
    return 0.5 * (edges[1:] + edges[:-1]), 1 / periods


def tone_deviation(edges, reference, tone_hz, origin, start, stop):
    """Complex amplitude, Hz, of the frequency modulation at tone_hz that separates an edge train from its
    unmodulated reference over [start, stop), as the phasor against cos(2 pi tone_hz (t - origin))."""
    if not tone_hz > 0 or not stop > start:
        raise MeasureError("a tone needs a positive frequency and a window")
    edges, reference = np.asarray(edges, dtype=float), np.asarray(reference, dtype=float)
    edges = edges[(edges >= start) & (edges < stop)]
    if edges.size < 9:
        raise MeasureError(f"fewer than eight cycles between {start:.4g} and {stop:.4g} s")
    times, frequency = instant_frequency(edges)
    margin = 2 / frequency.min()
    reference_times, reference_frequency = instant_frequency(
        reference[(reference >= edges[0] - margin) & (reference <= edges[-1] + margin)])
    if reference_times[0] > times[0] or reference_times[-1] < times[-1]:
        raise MeasureError("the reference train does not cover the window")
    deviation = frequency - np.interp(times, reference_times, reference_frequency)
    angle = 2 * np.pi * tone_hz * (times - origin)
    basis = np.column_stack([np.cos(angle), np.sin(angle)])
    (cosine, sine), *_ = np.linalg.lstsq(basis, deviation, rcond=None)
    return complex(cosine, -sine)


def lock_line(points, target):
    """Share of the way from the first probe run to the second at which the held node reaches target, with the
    start and the ring's period on the line through the two, each run (start, held, period)."""
    points = np.asarray(points, dtype=float)
    if points.shape != (2, 3) or not np.all(np.isfinite(points)) or np.any(points[:, 2] <= 0):
        raise MeasureError("the lock start needs two (start, held, period) readings with positive periods")
    (start1, held1, period1), (start2, held2, period2) = points
    if abs(held2 - held1) < 1e-4 or (held2 - held1) * (start2 - start1) <= 0:
        raise MeasureError("the held voltage did not follow its start in the probe runs")
    share = (target - held1) / (held2 - held1)
    return float(share), float(start1 + share * (start2 - start1)), float(period1 + share * (period2 - period1))


def lock_start(points, target):
    """Start of the held node that leaves it at target, and the ring's period there, interpolated between two
    probe runs, each (start, held, period)."""
    share, start, period = lock_line(points, target)
    if not -1 <= share <= 2:
        held = np.asarray(points, dtype=float)[:, 1]
        raise MeasureError(f"the lock voltage {target:.4f} V lies far outside the probe runs' "
                           f"{held[0]:.4f} and {held[1]:.4f} V")
    return start, period


def cycle_instants(rise, before, count):
    """count instants spread evenly over the last whole clk_p cycle that ends before a time."""
    rise = np.asarray(rise, dtype=float)
    rise = rise[rise < before]
    if rise.size < 2 or count < 1:
        raise MeasureError("no whole cycle to take bias points from")
    start, stop = rise[-2], rise[-1]
    return [float(start + (stop - start) * index / count) for index in range(count)], [index / count for index in range(count)]


# decks

def lock_body(corner, band, trim, vlock):
    return runs.oscillator_body(corner, [(0.0, band)], [(0.0, trim)], None, vlock)


def kick_source(node, times, charge):
    peak = charge / KICK_HALF_WIDTH
    points = ["0 0"]
    for at in times:
        points.append(f"{at - KICK_HALF_WIDTH:.6e} 0 {at:.6e} {peak:.6e} {at + KICK_HALF_WIDTH:.6e} 0")
    return f"Ikick 0 {node} PWL({' '.join(points)})\n"


def perturb_sources(windows):
    text = ""
    for node, (start, stop) in zip(("vn", "vp"), windows):
        text += (f"Iperturb_{node} 0 {node} PWL(0 0 {start:.6e} 0 {start + 20e-12:.6e} {PERTURB_CURRENT:.4e} "
                 f"{stop:.6e} {PERTURB_CURRENT:.4e} {stop + 20e-12:.6e} 0)\n")
    return text


def frozen_body(corner, band, trim, vlock, ring_volts, kn=0.0, kp=0.0, hold_ac=1):
    """Bias, V-to-I, ring and ladder at one instant of the cycle, the ring nodes held by sources whose current
    is the noise that reaches each node. The held node sits on a source, since its own noise belongs to the
    detector path."""
    body = runs.supplies(ramp=False) + f"""
Xbias bias_en ibias vdd 0 bias
Xvtoi vhold vref trim0 trim1 trim2 trim3 trim4 ibias bias_en vn vp vdd 0 vtoi
Xring vn vp band0 band1 band2 band3 band4 ring_out ring_tap vdd 0 ring
Cring_tap ring_tap 0 {{1f*cfactor}}
Xladder vmid vref vlo vhi vdd 0 ladder
Vhold vhold 0 DC {vlock:.6f} AC {hold_ac}
Efrequency_n frequency_n 0 vn 0 {kn:.6e}
Efrequency frequency frequency_n vp 0 {kp:.6e}
"""
    for index, (node, volts) in enumerate(zip(RING_NODES, ring_volts)):
        body += f"Vforce{index} {node} 0 DC {volts:.6f}\nHsense{index} sense{index} 0 Vforce{index} 1\n"
    body += runs.code_pins("band", [(0.0, band)]) + runs.code_pins("trim", [(0.0, trim)]) + runs.logic_pin("bias_en", 1)
    return body


def filter_body(up):
    """PWM driver, filter and ladder with UP held at one level, for the noise on vrc."""
    body = runs.supplies(ramp=False) + """
Xpwm up loop_en vpwm vdd 0 pwm
Xfilter vpwm vmid vrc vdd 0 filter
Xladder vmid vref vlo vhi vdd 0 ladder
Vprobe probe 0 DC 0 AC 1
Rprobe probe 0 1k
"""
    return body + runs.logic_pin("up", up) + runs.logic_pin("loop_en", 1)


def run_noise(corner, name, body, analyses):
    """One ngspice run of .noise analyses, each (output, source, rawfile, sweep); returns the rawfiles' vectors."""
    lines = [".control", "set filetype=ascii"]
    for output, source, raw, sweep in analyses:
        lines += [f"noise {output} {source} dec {sweep[2]} {sweep[0]:.4e} {sweep[1]:.4e} 1", "setplot noise1",
                  f"write {raw}", "destroy all"]
    lines += ["echo sigwren-finished", ".endc"]
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    for _, _, raw, _ in analyses:
        (corner.folder / raw).unlink(missing_ok=True)
    deck.write_text(f"* sigwren {name} at {corner.name}\n{corner.header}{corner.netlist}\n{corner.top}\n{body}\n"
                    + "\n".join(lines) + "\n.end\n")
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=corner.folder, stdout=handle,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    corner.run_cpu[name] = usage.ru_utime + usage.ru_stime
    text = log.read_text()
    bad = [line for line in text.splitlines() if any(word in line.lower() for word in runs.FAILURE_WORDS)]
    code = os.waitstatus_to_exitcode(status)
    if code or bad:
        raise RunError(f"ngspice failed in {name}: {(bad or ['exit code %d' % code])[0].strip()}")
    if "sigwren-finished" not in text:
        raise RunError(f"ngspice did not finish {name}")
    return [read_raw(corner.folder / raw) for _, _, raw, _ in analyses]


# runs

def hold_probe(corner, band, trim, vlock):
    """The held node's start for the lock voltage and the ring's period there, from two short runs."""
    stop = KICK_START + HOLD_PROBE
    jobs = [(f"noise_hold{index}", lock_body(corner, band, trim, vlock - drop), ["v(clk_p)", "v(vhold)"], stop)
            for index, drop in enumerate(HOLD_DROPS)]
    def reading(start, data):
        rise, fall = (waves.crossings(data["time"], data["v(clk_p)"], corner.vdd / 2, edge)
                      for edge in ("rise", "fall"))
        return (start, waves.average(data["time"], data["v(vhold)"], KICK_START, stop),
                waves.window_period(rise, fall, KICK_START, stop))
    points = [reading(vlock - drop, data) for drop, data in zip(HOLD_DROPS, corner.run_all(jobs))]

    # A held node that rises much less than usual during power-up (a larger hold capacitor does) puts the
    # lock voltage beyond the two probes, so a third probe starts on their line and the nearer one is kept.
    share, start, _ = lock_line(points, vlock)
    if not -1 <= share <= 2:
        third = reading(start, corner.run("noise_hold2", lock_body(corner, band, trim, start),
                                          ["v(clk_p)", "v(vhold)"], stop))
        nearer = min(points, key=lambda point: abs(point[1] - vlock))
        points = [third, nearer]
    return lock_start(points, vlock)


def transient_runs(corner, band, trim, vlock):
    start, period = hold_probe(corner, band, trim, vlock)
    spacing = KICK_SPACING * period
    kicks = [KICK_START + index * spacing for index in range(KICKS)]
    kicked_stop = KICK_START + KICKS * spacing
    windows = [(kicked_stop, kicked_stop + PERTURB_SETTLE + PERTURB_MEASURE)]
    windows.append((windows[0][1], windows[0][1] + PERTURB_SETTLE + PERTURB_MEASURE))
    stop = windows[1][1]

    # The kicks and the perturbing currents are probes on the nodes, like a tester's, and carry no bias.
    body = lock_body(corner, band, trim, start)
    vectors = ["v(clk_p)", "v(vn)", "v(vp)", "v(vhold)", "v(prescaled)"] + [f"v({node})" for node in RING_NODES]
    jobs = [("noise_unkicked", body + perturb_sources(windows), vectors, stop)]
    for index, node in enumerate(RING_NODES):
        jobs.append((f"noise_kick{index}", body + kick_source(node, kicks, KICK_CHARGE), ["v(clk_p)"], kicked_stop))
    tables = corner.run_all(jobs)

    half = corner.vdd / 2

    def edges(data):
        return {edge: waves.crossings(data["time"], data["v(clk_p)"], half, edge) for edge in ("rise", "fall")}
    reference = edges(tables[0])
    data = tables[0]

    # lock point as run
    held = waves.average(data["time"], data["v(vhold)"], KICK_START, kicked_stop)
    if abs(held - vlock) > HOLD_TOLERANCE:
        raise RunError(f"the held node sits at {held:.4f} V during the kicks, not at the lock voltage {vlock:.4f} V")
    measured = waves.window_period(reference["rise"], reference["fall"], KICK_START, kicked_stop)
    walk = KICKS * (spacing / measured - 2)
    if abs(walk - 1) > WALK_TOLERANCE:
        raise RunError(f"the kicks walk {walk:.3f} cycles through the ring's period, not one")

    isf = {"nodes": list(RING_NODES), "charge_c": KICK_CHARGE, "phase": [], "s_per_c": []}
    for kicked in tables[1:]:
        phase, seconds = impulse_sensitivity(reference, edges(kicked), kicks, KICK_CHARGE, measured)
        isf["phase"].append(phase)
        isf["s_per_c"].append(seconds)

    readings = []
    for begin, end in [(KICK_START, kicked_stop)] + [(begin + PERTURB_SETTLE, end) for begin, end in windows]:
        hz = 1 / waves.window_period(reference["rise"], reference["fall"], begin, end)
        readings.append([hz] + [waves.average(data["time"], data[f"v({node})"], begin, end) for node in ("vn", "vp")])
    kn, kp = frequency_sensitivity(readings)

    times, phases = cycle_instants(reference["rise"], kicked_stop, INSTANTS)
    volts = [[float(np.interp(at, data["time"], data[f"v({node})"])) for node in RING_NODES] for at in times]
    inside = data["time"] >= KICK_START
    slew = slowest_slew(data["time"][inside], data["v(prescaled)"][inside], half)
    output_slew = slowest_slew(data["time"][inside], data["v(clk_p)"][inside], half)
    return {"isf": isf, "ring_hz": readings[0][0], "vn_v": readings[0][1], "vp_v": readings[0][2],
            "kn_hz_per_v": kn, "kp_hz_per_v": kp, "phases": phases, "volts": volts, "slew_v_per_s": slew,
            "output_slew_v_per_s": output_slew, "hold_start_v": start, "held_v": held, "kick_walk": walk}


def slowest_slew(time, value, level):
    """Smallest slope magnitude at the level crossings of a waveform, V/s."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    crossing = np.nonzero((value[:-1] - level) * (value[1:] - level) < 0)[0]
    if crossing.size == 0:
        raise MeasureError("the waveform never crosses its level")
    slopes = np.abs(np.diff(value)[crossing] / np.diff(time)[crossing])
    return float(slopes.min())


def noise_runs(corner, band, trim, vlock, lock_phase):
    """The record's noise entry at a lock point: band, trim code, held voltage and lock phase."""
    return device_runs(corner, band, trim, vlock, lock_phase, transient_runs(corner, band, trim, vlock))


def device_runs(corner, band, trim, vlock, lock_phase, point):
    text = f"{corner.netlist}\n{corner.top}\n"

    # ring nodes and V-to-I at each instant
    body_models = None
    ring = {"phase": point["phases"], "hz": RING_NOISE_HZ, "thermal_a2_per_hz": [], "flicker_n_a2": [], "flicker_p_a2": []}
    vco = {}
    jobs = []
    for number, volts in enumerate(point["volts"]):
        body = frozen_body(corner, band, trim, vlock, volts, point["kn_hz_per_v"], point["kp_hz_per_v"])
        analyses = [(f"v(sense{index})", "vhold", f"ring{number}_{index}.raw", (RING_NOISE_HZ, RING_NOISE_HZ, 1))
                    for index in range(len(RING_NODES))]
        if number % (INSTANTS // VTOI_INSTANTS) == 0:
            analyses.append(("v(frequency)", "vhold", f"vtoi{number}.raw", SPECTRUM))
        jobs.append((f"noise_frozen{number:02d}", body, analyses))
        if body_models is None:
            body_models = device_models(text + body)
    results = run_parallel(corner, jobs)

    ring_group = prefix_group({"xring.": "ring"})
    vtoi_group = prefix_group(GROUPS)
    spectra = []
    for number, result in enumerate(results):
        row = {key: [] for key in ("thermal", "flicker_n", "flicker_p")}
        for index in range(len(RING_NODES)):
            parts = split_contributions(result[index], body_models, ring_group).get("ring")
            if parts is None:
                raise MeasureError("the frozen ring deck lists no ring devices")
            row["thermal"].append(float(parts["thermal"][0]))
            row["flicker_n"].append(float(parts["flicker_n"][0] * RING_NOISE_HZ))
            row["flicker_p"].append(float(parts["flicker_p"][0] * RING_NOISE_HZ))
        ring["thermal_a2_per_hz"].append(row["thermal"])
        ring["flicker_n_a2"].append(row["flicker_n"])
        ring["flicker_p_a2"].append(row["flicker_p"])
        if len(result) > len(RING_NODES):
            spectra.append(result[-1])
    # rows are instants; store them node first
    for key in ("thermal_a2_per_hz", "flicker_n_a2", "flicker_p_a2"):
        ring[key] = [list(column) for column in zip(*ring[key])]

    hz = spectra[0]["frequency"]
    for vectors in spectra:
        for name, parts in split_contributions(vectors, body_models, vtoi_group).items():
            entry = vco.setdefault(name, {key: np.zeros_like(hz) for key in parts})
            for key, value in parts.items():
                entry[key] += value / len(spectra)
    if sorted(vco) != sorted(GROUPS.values()):
        raise MeasureError(f"the V-to-I noise names the groups {sorted(vco)}, not {sorted(GROUPS.values())}")
    # gain from the held node to frequency, which the model anchors to the tuning slope
    gains = []
    for vectors in spectra:
        if "onoise_spectrum" not in vectors or "inoise_spectrum" not in vectors or np.any(vectors["inoise_spectrum"] <= 0):
            raise MeasureError("the V-to-I noise table lacks its output or input noise")
        gains.append(vectors["onoise_spectrum"] / vectors["inoise_spectrum"])
    vco_input = {"hz": hz.tolist(), "hold_hz_per_v": np.mean(gains, axis=0).tolist()}
    for name, parts in vco.items():
        vco_input[name] = {f"{key}_hz2_per_hz": value.tolist() for key, value in parts.items()}

    # vrc with UP high and low
    filter_text = None
    jobs = []
    for up in (1, 0):
        body = filter_body(up)
        jobs.append((f"noise_vrc_up{up}", body, [("v(vrc)", "vprobe", f"vrc_up{up}.raw", SPECTRUM)]))
        filter_text = filter_text or device_models(text + body)
    results = run_parallel(corner, jobs)
    high, low = results[0][0], results[1][0]
    filter_group = prefix_group(FILTER_GROUPS)
    vrc = {"hz": high["frequency"].tolist(), "up_fraction": lock_phase}
    parts_high = split_contributions(high, filter_text, filter_group)
    parts_low = split_contributions(low, filter_text, filter_group)
    if sorted(parts_high) != sorted(FILTER_GROUPS.values()):
        raise MeasureError(f"the vrc noise names the groups {sorted(parts_high)}")
    for name in parts_high:
        vrc[name] = {f"{key}_v2_per_hz": (lock_phase * parts_high[name][key] + (1 - lock_phase) * parts_low[name][key]).tolist()
                     for key in parts_high[name]}

    return {
        "flicker": "BSIM-CMG default noise parameters (the kit's model cards set none)",
        "band": int(band), "trim": int(trim), "vhold_v": vlock, "hold_start_v": point["hold_start_v"],
        "held_v": point["held_v"], "kick_walk": point["kick_walk"], "ring_hz": point["ring_hz"],
        "vn_v": point["vn_v"], "vp_v": point["vp_v"],
        "sensitivity": {"vn_hz_per_v": point["kn_hz_per_v"], "vp_hz_per_v": point["kp_hz_per_v"]},
        "isf": point["isf"], "ring": ring, "vco_input": vco_input, "vrc": vrc,
        "edges": {"reference_dbc_hz": REFERENCE_DBC_HZ, "gates": EDGE_GATES, "node_f": EDGE_NODE_F * corner.cfactor,
                  "slew_v_per_s": point["slew_v_per_s"], "buffer_gates": BUFFER_GATES,
                  "buffer_slew_v_per_s": point["output_slew_v_per_s"]},
    }


def run_parallel(corner, jobs):
    with ThreadPoolExecutor(max_workers=runs.WORKERS) as pool:
        futures = [pool.submit(run_noise, corner, *job) for job in jobs]
        return [future.result() for future in futures]
