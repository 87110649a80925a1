import math

import numpy as np


class Network:
    """vrc on C1 and vmid on Cmid, joined by R2. The PWM driver reaches vrc through R1 while it is on, and
    the ladder holds vmid through the tap's Thevenin resistance to its open-circuit voltage.

    Between events the driver's level is constant, so each node relaxes exactly as the 2x2 system says.
    """

    def __init__(self, params, driven):
        drive = 1 / params.r1 if driven else 0.0
        middle, tap = 1 / params.r2, 1 / params.rmid
        self.drive, self.middle, self.tap = drive, middle, tap
        self.source = params.vmid_source
        a, b = -(drive + middle) / params.c1, middle / params.c1
        c, d = middle / params.cmid, -(middle + tap) / params.cmid
        self.rates = ((a, b), (c, d))

        # The eigenvalues are real and apart, since b c > 0. The slow one comes from the product, because
        # half + spread cancels to a few digits when the tap is stiff.
        half = 0.5 * (a + d)
        spread = math.sqrt(0.25 * (a - d) ** 2 + b * c)
        self.fast = half - spread
        self.slow = (a * d - b * c) / self.fast

    def matrix(self, duration):
        """exp(A t) by Sylvester's formula."""
        (a, b), (c, d) = self.rates
        slow, fast = self.slow, self.fast
        first, second = math.exp(slow * duration), math.exp(fast * duration)
        gap = slow - fast
        p, q = first / gap, second / gap
        return ((p * (a - fast) - q * (a - slow), (p - q) * b),
                ((p - q) * c, p * (d - fast) - q * (d - slow)))

    def steady(self, vpwm):
        """vrc and vmid at dc for a driver level (ignored when the driver is off)."""
        drive, middle, tap = self.drive, self.middle, self.tap
        determinant = drive * middle + drive * tap + middle * tap
        vrc = (drive * (middle + tap) * vpwm + middle * tap * self.source) / determinant
        vmid = (middle * drive * vpwm + (drive + middle) * tap * self.source) / determinant
        return vrc, vmid

    def advance(self, vrc, vmid, vpwm, duration):
        end_vrc, end_vmid = self.steady(vpwm)
        (m11, m12), (m21, m22) = self.matrix(duration)
        rc, mid = vrc - end_vrc, vmid - end_vmid
        return end_vrc + m11 * rc + m12 * mid, end_vmid + m21 * rc + m22 * mid

    def settled_vmid(self, vrc):
        """vmid once the tap has settled against a vrc held still, as R2's current moves it."""
        return (self.middle * vrc + self.tap * self.source) / (self.middle + self.tap)

    def periodic(self, vdd, width, period):
        """(vrc, vmid) at the start and the end of the driver's high phase in the steady state of a fixed high
        width, then the dc levels with the driver high and low."""
        high, low = np.array(self.steady(vdd)), np.array(self.steady(0.0))
        rise, fall = np.array(self.matrix(width)), np.array(self.matrix(period - width))
        start = np.linalg.solve(np.eye(2) - fall @ rise, low - fall @ low + fall @ (high - rise @ high))
        return start, high + rise @ (start - high), high, low
