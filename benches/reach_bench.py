#!/usr/bin/env python3
"""Reach bench: the two end bands of the table on transistors under threshold mismatch of the bias mirror,
the V-to-I converter and the ring."""
import re
import sys

import numpy as np

from benches import duty_bench
from measure import runs, waves
from measure.runs import RunError
from measure.waves import MeasureError

# mismatch
# delvtrand on every transistor of these blocks, 25 mV for one fin, scaled as 1/sqrt(nfin)
MISMATCHED = ("bias", "vtoi", "ring")
SEEDS = tuple(range(101, 117))

# the ends of the band table, each where it binds: (figure, band, preset, which sample is worst)
ENDS = {"ff": [("band0_vlo", 0, "lo", "highest")], "ss": [("band31_vhi", 31, "hi", "lowest")]}
# no end binds at tt, where the bench gives both ends of the nominal ring alone
NOMINAL_ONLY = {"tt": ENDS["ff"] + ENDS["ss"]}
TRIM = runs.TRIM_MID

# run length
# the bias and V-to-I settle within 0.2% 1.5 ns after the start; the count takes 8 periods
SETTLE = 1.6e-9
CYCLES = 8
SPARE_PERIODS = 2.5
GUESS_HZ = 4.0e9
# a seed's run is long enough for a ring this far below the nominal one
SLOWEST_SHARE = 0.6

# open plates
# A high band bit opens its switch, and the open plate settles over 10 ns through its resistor and the
# switch's leakage. Two nominal runs and one secant step find plate starts that leave them settled.
PLATE_GUESSES = (0.0, 0.6)


def junction_scale(text):
    """The scale of the junction rule that a deck of this text uses: its last definition, since the last .param
    wins."""
    found = re.findall(r"(?im)^\s*\.param\s+junction_scale\s*=\s*([0-9.eE+-]+)\s*$", text)
    if not found:
        raise RunError("the deck sets no junction_scale")
    return float(found[-1])


def stop_time(frequency):
    return SETTLE + (CYCLES + SPARE_PERIODS) / frequency


def job(corner, name, band, preset, plates, stop, seed=None):
    taps = runs.tap_values(corner.vdd)
    body = runs.oscillator_body(corner, [(0.0, band)], [(0.0, TRIM)], preset, taps["vhi" if preset == "hi" else "vlo"])
    body += "".join(f".ic v({plate})={voltage:.5f}\n" for plate, voltage in plates.items())
    if seed is not None:
        copies, names = duty_bench.seed_netlist(corner.netlist, seed, MISMATCHED)
        body = copies + duty_bench.renamed(body, names)
    vectors = ["v(clk_p)", "v(vhold)"] + [f"v({plate})" for plate in plates]
    return name, body, vectors, stop


def reading(corner, data, plates=()):
    """Frequency over CYCLES periods after SETTLE, the mean held voltage, and each plate's mean and drift."""
    time = data["time"]
    edges = waves.crossings(time, data["v(clk_p)"], corner.vdd / 2, "rise")
    edges = edges[edges >= SETTLE][:CYCLES + 1]
    if edges.size < CYCLES + 1:
        raise MeasureError(f"{edges.size} rising edges after {SETTLE:.3g} s, short of {CYCLES + 1}")
    result = {"hz": 1 / waves.mean_period(edges),
              "held": waves.average(time, data["v(vhold)"], edges[0], edges[-1]), "plates": {}}
    for plate in plates:
        middles, means = waves.cycle_means(time, data[f"v({plate})"], edges)
        result["plates"][plate] = (float(np.mean(means)), float(np.polyfit(middles, means, 1)[0]))
    return result


def settled_plates(corner, name, band, preset):
    """Plate starts of the nominal ring at this end that leave its open plates settled, and the stop time."""
    stop = stop_time(GUESS_HZ)
    guesses = [duty_bench.plate_starts(corner.vdd, band, level) for level in PLATE_GUESSES]
    if not guesses[0]:
        return {}, stop
    jobs = [job(corner, f"{name}_plates{index}", band, preset, starts, stop) for index, starts in enumerate(guesses)]
    (first, second) = [reading(corner, data, starts) for starts, data in zip(guesses, corner.run_all(jobs))]
    plates = {plate: duty_bench.secant((guesses[0][plate], *first["plates"][plate]),
                                 (guesses[1][plate], *second["plates"][plate])) for plate in guesses[0]}
    return plates, stop_time(min(first["hz"], second["hz"]))


def nominal_figures(corner, name, band, preset):
    plates, stop = settled_plates(corner, name, band, preset)
    nominal = reading(corner, corner.run(*job(corner, f"{name}_nominal", band, preset, plates, stop)), plates)
    drift = max((abs(slope) for _, slope in nominal["plates"].values()), default=0.0)
    return plates, nominal, {f"{name}_nominal_ghz": nominal["hz"] / 1e9, f"{name}_held_v": nominal["held"],
                             f"{name}_plate_drift_mv_per_ns": drift * 1e-6}


def worst_sample(samples, worst):
    """Seed and frequency of the highest or the lowest sample."""
    low_seed, low, high_seed, high = waves.extremes(samples)
    if worst == "highest":
        return high_seed, high
    if worst == "lowest":
        return low_seed, low
    raise ValueError(f"worst must be highest or lowest, not {worst!r}")


def end_figures(corner, name, band, preset, worst):
    plates, nominal, figures = nominal_figures(corner, name, band, preset)
    stop = stop_time(SLOWEST_SHARE * nominal["hz"])
    jobs = [job(corner, f"{name}_seed{seed}", band, preset, plates, stop, seed) for seed in SEEDS]
    samples = {seed: reading(corner, data)["hz"] for seed, data in zip(SEEDS, corner.run_all(jobs))}
    _, low, _, high = waves.extremes(samples)
    worst_seed, worst_hz = worst_sample(samples, worst)
    spread = np.array(list(samples.values())) / nominal["hz"] - 1
    return {f"{name}_ghz": worst_hz / 1e9, f"{name}_seed": worst_seed, **figures,
            f"{name}_low_ghz": low / 1e9, f"{name}_high_ghz": high / 1e9,
            f"{name}_sigma_pct": float(np.std(spread, ddof=1) * 100)}


def main():
    corner = runs.Corner()
    if corner.name in NOMINAL_ONLY:
        print(f"no end binds at {corner.name}: nominal ring only, no mismatch seeds, trim {TRIM}")
        figures = {}
        for name, band, preset, _ in NOMINAL_ONLY[corner.name]:
            figures.update(nominal_figures(corner, name, band, preset)[2])
    elif corner.name in ENDS:
        print(f"mismatch: delvtrand {duty_bench.SIGMA_ONE_FIN * 1e3:g} mV/sqrt(nfin) on {', '.join(MISMATCHED)}, "
              f"seeds {SEEDS[0]} to {SEEDS[-1]}, trim {TRIM}")
        figures = {"seeds": len(SEEDS)}
        for name, band, preset, worst in ENDS[corner.name]:
            figures.update(end_figures(corner, name, band, preset, worst))
    else:
        raise RunError(f"no band-table end is judged at corner {corner.name}")
    figures["junction_scale"] = junction_scale(corner.header + corner.netlist)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    print(f"cpu_s = {corner.cpu():.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, MeasureError, ValueError, OSError) as error:
        print(f"reach bench failed: {error}", file=sys.stderr)
        sys.exit(1)
