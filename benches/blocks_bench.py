#!/usr/bin/env python3
"""Blocks bench: the blocks record of one corner on transistors, and the loop model's figures from it."""
import argparse
import json
import sys

import numpy as np

from measure import noise_runs, runs, waves
from measure.runs import RunError
from measure.waves import MeasureError

RATIO = 16


def calibrated_band(record):
    """The band that the model's calibration chooses at ratio 16 from the band table alone."""
    import model
    first = {key: value for key, value in record.items() if key != "tuning"}
    return model.calibrate(first, RATIO)


def oscillator_figures(record):
    table = np.array(record["bands"]["hz"])
    low, high = waves.ring_range(table)
    figures = {"ring_low_ghz": low / 1e9, "ring_high_ghz": high / 1e9,
               "band_overlap_mhz": waves.band_overlap(table) / 1e6}
    largest = max(abs(table[code + 1, 1] / table[code, 1] - 1) for code in range(len(table) - 1))
    figures["band_step_max_pct"] = 100 * largest
    return figures


def slope_figures(record, vlock):
    """Local slope of the chosen band at mid trim, at the taps and at the lock voltage where there is one."""
    tuning = record["tuning"]
    volts, hz = tuning["vhold_v"], tuning["hz"][str(runs.TRIM_MID)]
    taps = record["taps_v"]
    points = {"vlo": taps["vlo"], "vref": taps["vref"], "vhi": taps["vhi"]}
    if vlock is not None:
        points["vlock"] = vlock
    figures = {f"kvco_{name}_ghz_per_v": waves.local_slope(volts, hz, at) / 1e9 for name, at in points.items()}
    for name in ("vlo", "vhi"):
        ratio = figures[f"kvco_{name}_ghz_per_v"] / figures["kvco_vref_ghz_per_v"]
        figures[f"slope_departure_{name}_pct"] = 100 * (ratio - 1)
    return figures


def noise_figures(corner, record, evaluated):
    """Noise runs at the lock point of ratio 16, kept in the record, and the noise view's figures."""
    from model import noise as model_noise

    lock = [evaluated.get(f"{name}_{RATIO}") for name in ("trim", "vlock_v", "lock_phase")]
    if None in lock:
        raise ValueError(f"the model does not lock at ratio {RATIO}, so the noise view has no lock point")
    trim, vlock, phase = lock
    started = corner.cpu()
    record["noise"] = noise_runs.noise_runs(corner, record["tuning"]["band"], trim, vlock, phase)
    figures = {"noise_ring_ghz": record["noise"]["ring_hz"] / 1e9,
               "kvco_vn_ghz_per_v": record["noise"]["sensitivity"]["vn_hz_per_v"] / 1e9,
               "kvco_vp_ghz_per_v": record["noise"]["sensitivity"]["vp_hz_per_v"] / 1e9}
    figures.update(model_noise.figures(record))
    figures["noise_cpu_s"] = corner.cpu() - started
    return figures


def measure_record(corner, band=None):
    """Every measurement of the blocks at the corner, and the calibration that chose the tuned band."""
    record, extras = runs.first_pass(corner)
    calibration = calibrated_band(record)
    chosen = calibration["band"] if band is None else band
    record["tuning"], drift = runs.tuning_runs(corner, chosen, record["taps_v"])
    extras["vhold_drift_mv"] = 1e3 * drift
    return record, extras, calibration


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--band", type=int, help="measure the tuning curve of this band in place of the model's")
    parser.add_argument("--noise-at", default="", help="comma-separated corners that run the noise view; "
                                                        "every corner when not given")
    args = parser.parse_args()
    corner = runs.Corner()
    record, extras, calibration = measure_record(corner, args.band)
    (corner.folder / "blocks.json").write_text(json.dumps(record, indent=1) + "\n")

    import model
    from model import noise as model_noise
    evaluated = model.evaluate(record)
    vlock = evaluated.get(f"vlock_v_{RATIO}", calibration["vlock_v"])
    figures = oscillator_figures(record)
    figures["band"] = record["tuning"]["band"]
    figures.update(slope_figures(record, vlock))
    figures["kd_v_per_rad"] = runs.detector_gain(record["detector"])
    figures.update({"sample_delay_ps": record["sampler"]["delay_ps"], "sample_pulse_ps": record["sampler"]["pulse_ps"],
                    "settle_fraction": record["sampler"]["settle_fraction"], "track_tau_ps": record["sampler"]["tau_ps"]})
    figures.update(extras)

    # A loop that never locks has no lock point for the noise view. Its lock rows fail on their own
    # figures, and jitter_ps is left out so that its row fails too.
    noise_corners = [name for name in args.noise_at.split(",") if name]
    if noise_corners and corner.name not in noise_corners:
        print(f"blocks bench: the noise view runs at {', '.join(noise_corners)} only, so jitter_ps is not given "
              f"at {corner.name}")
    elif evaluated.get(f"locked_{RATIO}"):
        figures.update(noise_figures(corner, record, evaluated))
        (corner.folder / "blocks.json").write_text(json.dumps(record, indent=1) + "\n")
        print(model_noise.CAVEAT)
    else:
        print(f"blocks bench: the model does not lock at ratio {RATIO}, so the noise view was not run "
              "and jitter_ps is not given", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for line in model.lines(evaluated) + model.point_lines(evaluated):
        print(line)
    print(f"cpu_s = {corner.cpu():.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, MeasureError, ValueError, OSError, ImportError) as error:
        print(f"blocks bench failed: {error}", file=sys.stderr)
        sys.exit(1)
