import math
from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Loop:
    """Small-signal loop at a lock point, one state update per reference cycle.

    kd is the detector's slope in V/rad, kvco the ring's local slope in Hz/V, pole the rate of vrc in 1/s
    with vmid held still, sample the time after the reference edge at which the held node moves, lock the
    phase error in seconds, settle the sampler's settle fraction and share the ratio C2/C1. tap holds the
    rates in 1/s by which vmid moves vrc, vrc moves vmid and vmid returns to its source (1/(R2 C1),
    1/(R2 Cmid) and (1/R2 + 1/Rth)/Cmid); None is an ideal tap.
    """
    kd: float
    kvco: float
    ratio: int
    fref: float
    pole: float
    sample: float
    lock: float
    settle: float = 1.0
    share: float = 0.0
    tap: tuple | None = None

    @property
    def period(self):
        return 1 / self.fref

    def filter_matrix(self, duration):
        """exp(A t) of the filter over (vrc, vmid) with the PWM driver on."""
        if self.tap is None:
            return np.array([[math.exp(-self.pole * duration), 0.0], [0.0, 0.0]])
        into_vrc, into_vmid, vmid_rate = self.tap
        rates = np.array([[-self.pole, into_vrc], [into_vmid, -vmid_rate]])
        values, vectors = np.linalg.eig(rates)
        return np.real(vectors @ np.diag(np.exp(values * duration)) @ np.linalg.inv(vectors))

    def matrices(self):
        """State x = (vrc after the window, vmid then, vhold, divided edge time), input the reference edge time.

        The filter carries (vrc, vmid) from one window to the next. A later divided edge lengthens UP, which
        charges vrc at the edge, and the filter carries that to the next window. Its size is set so that
        the steady state reproduces the measured detector slope. The ring runs on the old held voltage
        for T - (lock - sample) and on the new one for lock - sample.
        """
        period = self.period
        if not 0 <= self.sample < self.lock < period:
            raise ValueError(f"lock phase {self.lock / period:.3f} of a period precedes the sample instant")
        carried = self.filter_matrix(period)
        kick = self.filter_matrix(period - self.lock + self.sample)[:, 0]
        held = np.linalg.solve(np.eye(2) - carried, kick)[0]
        kick = kick * self.kd * 2 * math.pi / period / held
        f0 = self.ratio * self.fref
        old = self.kvco / f0 * (period - self.lock + self.sample)
        new = self.kvco / f0 * (self.lock - self.sample)
        f = self.settle

        # rows over (vrc, vmid, vhold, edge, reference)
        sampled = np.array([*carried[0], 0.0, kick[0], -kick[0]])
        vmid = np.array([*carried[1], 0.0, kick[1], -kick[1]])
        vhold = f * sampled + np.array([0.0, 0.0, 1 - f, 0.0, 0.0])
        vrc = sampled - self.share * (vhold - np.array([0.0, 0.0, 1.0, 0.0, 0.0]))
        edge = np.array([0.0, 0.0, -old, 1.0, 0.0]) - new * vhold
        rows = np.vstack([vrc, vmid, vhold, edge])
        return rows[:, :4], rows[:, 4:], np.array([[0.0, 0.0, 0.0, 1.0]])

    def transfer(self, hz):
        """Output phase over reference phase at each frequency."""
        a, b, c = self.matrices()
        result = []
        for frequency in np.atleast_1d(hz):
            z = np.exp(2j * math.pi * frequency / self.fref)
            result.append((c @ np.linalg.solve(z * np.eye(4) - a, b))[0, 0])
        return np.array(result)

    def hold_input(self):
        """State change for one volt added to the held node when a window closes, its charge taken from C1."""
        new = self.kvco / (self.ratio * self.fref) * (self.lock - self.sample)
        return np.array([-self.share, 0.0, 1.0, -new])

    def hold_transfer(self, hz):
        """Output time in seconds per volt added to the held node once a cycle, at each frequency."""
        a, _, c = self.matrices()
        column = self.hold_input()
        result = []
        for frequency in np.atleast_1d(hz):
            z = np.exp(2j * math.pi * frequency / self.fref)
            result.append((c @ np.linalg.solve(z * np.eye(4) - a, column))[0])
        return np.array(result)

    def stable(self):
        return bool(np.all(np.abs(np.linalg.eigvals(self.matrices()[0])) < 1))

    def response(self, error0, vrc0=0.0, vhold0=0.0, cycles=20, vmid0=0.0):
        """Phase error in seconds at each cycle, from deviations at the first divided edge."""
        a, _, _ = self.matrices()
        state = np.array([vrc0, vmid0, vhold0, error0])
        errors = []
        for _ in range(cycles):
            errors.append(state[3])
            state = a @ state
        return errors


def figures(loop, points=4000):
    """Closed-loop -3 dB bandwidth in Hz and peaking in dB, searched up to half the reference rate."""
    if not loop.stable():
        raise ValueError("the sampled loop is unstable")
    hz = np.geomspace(loop.fref * 1e-5, loop.fref / 2, points)
    gain = np.abs(loop.transfer(hz))
    peaking = 20 * math.log10(max(float(gain.max()), 1.0))
    below = np.nonzero(gain < 1 / math.sqrt(2))[0]
    if below.size == 0:
        raise ValueError("the closed loop stays above -3 dB up to half the reference rate")
    index = below[0]
    if index == 0:
        raise ValueError("the closed loop starts below -3 dB")
    low, high = hz[index - 1], hz[index]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(loop.transfer(middle)[0]) < 1 / math.sqrt(2):
            high = middle
        else:
            low = middle
    return math.sqrt(low * high), peaking

