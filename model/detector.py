import math

import numpy as np

from .curve import Curve, solve
from .network import Network


def sample_instant(params):
    """Time after the reference edge at which the held node is taken to move.

    The track switch moves vhold exponentially through the window. A step of the same area lands at
    tau - P (1 - f) / f into a window of width P, so the ring's frequency changes there.
    """
    fraction, width = params.settle_fraction, params.pulse
    if fraction >= 1 - 1e-9:
        return params.delay
    tau = width / -math.log(1 - fraction)
    return params.delay + tau - width * (1 - fraction) / fraction


def vrc_at_sample(params, phase, network=None):
    """vrc at the sample instant in the periodic steady state of a fixed UP width."""
    network = network or Network(params, True)
    period = params.period
    width = min(max(phase, 0.0), 1.0) * period
    start, end, high, low = network.periodic(params.vdd, width, period)
    instant = sample_instant(params)
    if instant <= width:
        return float((high + np.array(network.matrix(instant)) @ (start - high))[0])
    return float((low + np.array(network.matrix(instant - width)) @ (end - low))[0])


class Detector:
    """The measured held voltage against phase, and the sampler pedestal that makes the plant match it."""

    def __init__(self, params):
        self.params = params
        phase = np.array(params.detector_phase)
        self.curve = Curve(phase, params.detector_vhold, min(3, phase.size - 1), least_slope=0.0)
        # The pedestal follows the curve's straight continuation past the measured phases, so the
        # plant's static curve and the small-signal loop agree out there too.
        grid = np.linspace(0.02, 0.98, 193)
        network = Network(params, True)
        ideal = np.array([vrc_at_sample(params, p, network) for p in grid])
        if np.any(np.diff(ideal) <= 0):
            raise ValueError("the filter model's sampled vrc does not rise with phase")
        self.pedestal_vrc = ideal
        self.pedestal = np.array([self.curve(p) for p in grid]) - ideal
        for p in np.linspace(phase[0], phase[-1], 61):
            if self.curve.slope(p) <= 0:
                raise ValueError(f"the detector curve falls near phase {p:.2f}")

    def offset(self, vrc):
        """Held level minus vrc in the steady state, read against vrc at the sample instant."""
        return float(np.interp(vrc, self.pedestal_vrc, self.pedestal))

    def gain(self, phase):
        """Measured slope in V/rad."""
        return self.curve.slope(phase) / (2 * math.pi)

    def lock_phase(self, vhold):
        return solve(self.curve, vhold, -0.5, 1.5)
