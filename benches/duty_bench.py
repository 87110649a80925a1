#!/usr/bin/env python3
"""Duty bench: output duty cycle of the oscillator and buffer on transistors under threshold mismatch."""
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from measure import runs, waves
from measure.runs import RunError
from measure.waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent
RATIO = 16
OUTPUTS = ("clk_p", "clk_n")

# mismatch
# delvtrand of every transistor in these blocks, 25 mV for one fin, scaled as 1/sqrt(nfin)
MISMATCHED = ("bias", "vtoi", "ring", "buffer")
SIGMA_ONE_FIN = 25e-3
SEEDS = (1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15,
         16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30)

# The band, trim and lock voltage come from the model's calibration on the corner's committed blocks record,
# which the blocks bench measured on transistors at this corner. Its first pass (band table and detector)
# costs about 620 s of CPU at ss, more than this whole bench may take, so it is not repeated here. A nominal
# ring more than 3% off 16 fref shows a record that no longer matches the blocks, and fails the bench.
RECORD = "tests/cases/blocks_{corner}.json"
FREQUENCY_TOLERANCE = 0.03

# run length
# the bias and V-to-I settle within 1.6 ns of the kick; 6 periods are whole periods of the prescaler at either modulus
SETTLE = 1.6e-9
CYCLES = 6
SPARE_PERIODS = 2.2

# held node and plates
# The held charge rises by about 26 mV (ss) while the V-to-I converter powers up, and an open band plate
# settles over 10 ns through its resistor and the switch's leakage. Two nominal runs find the start values
# that put both at their settled levels, so that every run is short.
HOLD_STEP_GUESS = 0.028
PLATE_GUESSES = (0.0, 0.6)
# 5 mV/ns is about 14 mV from the settled mean, which moved the duty by under 0.01% at ss
PLATE_DRIFT_LIMIT = 5e6
PLATE_REFINEMENTS = 2
DEVICE = re.compile(r"^[np]mos_\w+$", re.I)
FINS = re.compile(r"\bnfin\s*=\s*([0-9.]+)", re.I)


# netlist copies

def subcircuits(netlist):
    """Header and body lines of every subcircuit, with continuations joined and comments dropped."""
    lines = []
    for raw in netlist.splitlines():
        text = raw.split("$", 1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise RunError("netlist begins with a continuation line")
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text)
    cells, current = {}, None
    for line in lines:
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise RunError(f"subcircuit {current[0]} is not closed before {line}")
            current = (line.split()[1].lower(), line, [])
        elif keyword == ".ends":
            if current is None:
                raise RunError("netlist has .ends without .subckt")
            cells[current[0]] = {"header": current[1], "body": current[2]}
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise RunError(f"subcircuit {current[0]} is not closed")
    return cells


def instance_cell(words):
    """Position of the subcircuit name in an instance line: the last word before any parameter."""
    for index in range(len(words) - 1, 0, -1):
        if "=" not in words[index] and words[index].lower() != "params:":
            return index
    raise RunError(f"instance {words[0]} names no subcircuit")


def mismatched_copy(cells, name, copy, draw):
    """Definitions of a copy of subcircuit name in which every transistor carries its own delvtrand, and every
    subcircuit instance inside it refers to a copy of its own."""
    if name not in cells:
        raise RunError(f"netlist has no subcircuit {name}")
    header = cells[name]["header"].split()
    header[1] = copy
    lines, inner = [" ".join(header)], []
    for line in cells[name]["body"]:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "n":
            fins = FINS.search(line)
            if len(words) < 6 or not DEVICE.match(words[5]) or fins is None:
                raise RunError(f"{name}: transistor line not understood: {line}")
            offset = draw(SIGMA_ONE_FIN / math.sqrt(float(fins.group(1))))
            lines.append(f"{line} delvtrand={offset:.6e}")
        elif kind == "x":
            index = instance_cell(words)
            child = f"{copy}_{words[0].lower()}"
            inner.append(mismatched_copy(cells, words[index].lower(), child, draw))
            words[index] = child
            lines.append(" ".join(words))
        elif kind == "m":
            raise RunError(f"{name}: device {words[0]} is not a kit transistor")
        else:
            lines.append(line)
    return "".join(inner) + "\n".join(lines) + "\n.ends\n"


def seed_netlist(netlist, seed, blocks=MISMATCHED):
    """Copies of the mismatched blocks for one seed, and the name of each copy."""
    cells = subcircuits(netlist)
    generator = np.random.default_rng(seed)
    names = {name: f"{name}_seed{seed}" for name in blocks}
    text = "".join(mismatched_copy(cells, name, copy, lambda sigma: generator.normal(0.0, sigma))
                   for name, copy in names.items())
    return text, names


def renamed(body, names):
    """The body with each top instance of a mismatched block pointed at its copy."""
    lines, found = [], set()
    for line in body.splitlines():
        words = line.split()
        if words and words[0].lower() in {f"x{name}" for name in names} and words[-1] in names:
            found.add(words[-1])
            words[-1] = names[words[-1]]
            line = " ".join(words)
        lines.append(line)
    missing = set(names) - found
    if missing:
        raise RunError(f"body has no instance of {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


# calibration

def calibration(corner):
    """Band, trim and lock voltage of the model's calibration at ratio 16 on the corner's record."""
    path = ROOT / RECORD.format(corner=corner.name)
    if not path.is_file():
        raise RunError(f"no blocks record for corner {corner.name} ({path})")
    record = json.loads(path.read_text())
    for key, value in (("vdd_v", corner.vdd), ("temp_c", corner.temp), ("rfactor", corner.rfactor),
                       ("cfactor", corner.cfactor)):
        if key not in record or not math.isclose(record[key], value, rel_tol=1e-6):
            raise RunError(f"{path.name} was not made at this corner ({key} {record.get(key)} against {value})")
    import model
    result = model.calibrate(record, RATIO)
    if not result["locked"] or result["cal_fail"]:
        raise RunError(f"the model's calibration at ratio {RATIO} does not lock on {path.name}")
    return result


# runs

def open_plates(band):
    """Plates of the band bank whose switch is open: a high band bit opens its switch."""
    return [f"xring.xstage{stage}.plate{bit}" for stage in (1, 2, 3) for bit in range(5) if band >> bit & 1]


def plate_starts(vdd, band, level):
    """Plate voltages at the kick that put each open plate's mean near level once the ring swings about
    mid-supply. Stage 2 drives ring2, which the kick starts at vdd."""
    return {plate: level * vdd - vdd / 2 + (vdd if ".xstage2." in plate else 0.0) for plate in open_plates(band)}


def stop_time(frequency):
    return SETTLE + (CYCLES + SPARE_PERIODS) / frequency


def job(corner, name, codes, held, plates, stop, seed=None, watch_plates=False):
    body = runs.oscillator_body(corner, [(0.0, codes["band"])], [(0.0, codes["trim"])], None, held)
    body += "".join(f".ic v({plate})={voltage:.5f}\n" for plate, voltage in plates.items())
    if seed is not None:
        copies, names = seed_netlist(corner.netlist, seed)
        body = copies + renamed(body, names)
    vectors = ["v(clk_p)", "v(clk_n)", "v(vhold)"]
    if watch_plates:
        vectors += [f"v({plate})" for plate in plates]
    return name, body, vectors, stop


def readings(corner, data, plates=()):
    """Duty of each output, frequency and mean held voltage over the window, and each plate's mean and drift."""
    time = data["time"]
    half = corner.vdd / 2
    result = {f"duty_{output}": waves.duty_cycle(time, data[f"v({output})"], half, SETTLE, CYCLES)
              for output in OUTPUTS}
    edges = waves.crossings(time, data["v(clk_p)"], half, "rise")
    edges = edges[edges >= SETTLE][:CYCLES + 1]
    result["frequency"] = 1 / waves.mean_period(edges)
    result["held"] = waves.average(time, data["v(vhold)"], edges[0], edges[-1])
    result["plates"] = {}
    for plate in plates:
        middles, means = waves.cycle_means(time, data[f"v({plate})"], edges)
        slope = float(np.polyfit(middles, means, 1)[0])
        result["plates"][plate] = (float(np.mean(means)), slope)
    return result


def secant(first, second):
    """Start value that zeroes the drift, from two (start, mean, drift) points of one plate."""
    (start1, mean1, drift1), (start2, mean2, drift2) = first, second
    if drift1 == drift2 or mean1 == mean2:
        raise RunError("two plate runs gave the same plate drift")
    settled = mean1 - drift1 * (mean2 - mean1) / (drift2 - drift1)
    return start1 + (settled - mean1) * (start2 - start1) / (mean2 - mean1)


def nominal(corner, codes, frequency):
    """The start values of the held node and of the open plates that leave both settled, and the nominal
    run's readings at them."""
    stop = stop_time(frequency)
    held_guess = codes["vlock_v"] - HOLD_STEP_GUESS
    guesses = [plate_starts(corner.vdd, codes["band"], level) for level in PLATE_GUESSES]
    jobs = [job(corner, f"plates{index}", codes, held_guess, starts, stop, watch_plates=True)
            for index, starts in enumerate(guesses)]
    points = [(starts, readings(corner, data, starts)) for starts, data in zip(guesses, corner.run_all(jobs))]

    held_step = float(np.mean([reading["held"] for _, reading in points])) - held_guess
    held_start = codes["vlock_v"] - held_step
    for attempt in range(PLATE_REFINEMENTS + 1):
        (starts1, reading1), (starts2, reading2) = points[-2:]
        plates = {plate: secant((starts1[plate], *reading1["plates"][plate]),
                                (starts2[plate], *reading2["plates"][plate])) for plate in starts1}
        data = corner.run(*job(corner, f"nominal{attempt}", codes, held_start, plates, stop, watch_plates=True))
        reading = readings(corner, data, plates)
        reading["plate_drift"] = max((abs(slope) for _, slope in reading["plates"].values()), default=0.0)
        if reading["plate_drift"] <= PLATE_DRIFT_LIMIT:
            return held_start, plates, reading
        points.append((plates, reading))
    raise RunError(f"the open plates still drift by {reading['plate_drift'] * 1e-6:.3g} mV/ns after "
                   f"{PLATE_REFINEMENTS} refinements")


def main():
    corner = runs.Corner()
    codes = calibration(corner)
    target = RATIO * runs.FREF
    held_start, plates, reference = nominal(corner, codes, target)
    if abs(reference["frequency"] / target - 1) > FREQUENCY_TOLERANCE:
        raise RunError(f"the ring runs at {reference['frequency'] / 1e9:.4g} GHz at the lock voltage, off "
                       f"{target / 1e9:.4g} GHz by more than {FREQUENCY_TOLERANCE:.0%}; "
                       f"{RECORD.format(corner=corner.name)} no longer matches the blocks")

    stop = stop_time(reference["frequency"])
    jobs = [job(corner, f"seed{seed}", codes, held_start, plates, stop, seed=seed) for seed in SEEDS]
    samples, frequencies, held = {}, [], []
    for seed, data in zip(SEEDS, corner.run_all(jobs)):
        reading = readings(corner, data)
        for output in OUTPUTS:
            samples[(seed, output)] = reading[f"duty_{output}"]
        frequencies.append(reading["frequency"])
        held.append(reading["held"])
    (low_seed, low_output), low, (high_seed, high_output), high = waves.extremes(samples)

    figures = {"band": codes["band"], "trim": codes["trim"], "vlock_v": codes["vlock_v"],
               "vhold_nominal_v": reference["held"], "f_nominal_ghz": reference["frequency"] / 1e9,
               "plate_drift_mv_per_ns": reference["plate_drift"] * 1e-6,
               "duty_nominal_p_pct": reference["duty_clk_p"], "duty_nominal_n_pct": reference["duty_clk_n"],
               "duty_low_pct": low, "duty_high_pct": high, "duty_low_seed": low_seed, "duty_high_seed": high_seed,
               "f_low_ghz": min(frequencies) / 1e9, "f_high_ghz": max(frequencies) / 1e9,
               "vhold_low_v": min(held), "vhold_high_v": max(held)}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"lowest duty on {low_output} at seed {low_seed}, highest on {high_output} at seed {high_seed}")
    print(f"cpu_s = {corner.cpu():.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, MeasureError, ValueError, OSError, ImportError) as error:
        print(f"duty bench failed: {error}", file=sys.stderr)
        sys.exit(1)
