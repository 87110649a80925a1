#!/usr/bin/env python3
"""Settle bench: the share of the step from the held node to vrc that one sample takes, on transistors."""
import math
import sys

from measure import runs, waves
from measure.runs import RunError, TREF
from measure.waves import MeasureError

VECTORS = ["v(ref)", "v(vhold)", "v(vrc)", "v(xsampler.sample)"]


def main():
    corner = runs.Corner()

    # the detector path with the feedback held low, so vrc rises while the low preset holds vhold
    stop = runs.DETECTOR_START + 3 * TREF
    release = stop - 1.6 * TREF
    body = runs.detector_body(corner, runs.filter_values(corner), 0.0, fb_held=True, release=release)
    data = corner.run("settle", body, VECTORS, stop)

    # first sample after the preset lets go
    half = corner.vdd / 2
    fraction = waves.first_sample_fraction(data["time"], data["v(vhold)"], data["v(vrc)"],
                                             data["v(xsampler.sample)"], half, release + 40e-12,
                                             least_step=0.05 * corner.vdd)
    if not 0 < fraction < 1:
        raise RunError(f"settle fraction {fraction:.3f} lies outside 0 to 1")
    delay, pulse = waves.sample_timing(data["time"], data["v(ref)"], data["v(xsampler.sample)"], half,
                                         release, stop)

    figures = {"settle_fraction": fraction, "sample_delay_ps": 1e12 * delay, "sample_pulse_ps": 1e12 * pulse,
               "track_tau_ps": 1e12 * pulse / -math.log(1 - fraction), "cpu_s": corner.cpu()}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, MeasureError, ValueError, OSError) as error:
        print(f"settle bench failed: {error}", file=sys.stderr)
        sys.exit(1)
