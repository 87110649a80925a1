import numpy as np

from .curve import Curve
from .params import BAND_COUNT, MEASURED_TRIMS

TRIM_MID = 16
FLOOR_HZ = 1e8


def scale(trim):
    return trim / TRIM_MID


def trim_weights(trim):
    """Lagrange weights of the measured trims at a trim code."""
    weights = []
    for measured in MEASURED_TRIMS:
        weight = 1.0
        for other in MEASURED_TRIMS:
            if other != measured:
                weight *= (trim - other) / (measured - other)
        weights.append(weight)
    return weights


class TunedBand:
    """The measured band: a cubic in vhold at each measured trim, quadratic in the trim between them."""

    def __init__(self, params):
        self.curves = [Curve(params.tuning_vhold, params.tuning_hz[trim], 3, least_slope=0.0)
                       for trim in MEASURED_TRIMS]

    def __call__(self, trim, vhold):
        return sum(w * curve(vhold) for w, curve in zip(trim_weights(trim), self.curves))

    def slope(self, trim, vhold):
        return sum(w * curve.slope(vhold) for w, curve in zip(trim_weights(trim), self.curves))


class Oscillator:
    """Ring frequency against band, trim and held voltage.

    Bands differ by their switched capacitance, so at one starving current each band runs at a fixed
    ratio to the measured band. That ratio is a quadratic in the measured band's frequency through
    the band table's three presets. Without a tuning record each band is a quadratic in
    s (vhold - vref) through its own three presets, s = trim/16, after the V-to-I's
    I = I_center + s Gm (vhold - vref).
    """

    def __init__(self, params):
        self.params = params
        self.tuned = TunedBand(params) if params.tuning_hz is not None else None
        self.bands = [self._band(row) for row in params.band_hz]
        self._check_rising()

    def _band(self, row):
        params = self.params
        if self.tuned is None:
            x = [scale(params.band_trim) * (v - params.vref) for v in params.band_vhold]
            return Curve(x, row, 2, least_slope=0.0)
        measured = [self.tuned(params.band_trim, v) for v in params.band_vhold]
        return Curve(measured, [hz / reference for hz, reference in zip(row, measured)], 2)

    def _check_rising(self):
        params = self.params
        span = np.linspace(params.vlo, params.vhi, 25)
        for trim in (8, 12, 16, 20, 24, 28, 31):
            for band in range(BAND_COUNT):
                hz = [self.frequency(band, trim, v) for v in span]
                if np.any(np.diff(hz) <= 0):
                    raise ValueError(f"the tuning model of band {band} at trim {trim} does not rise with vhold")

    def frequency(self, band, trim, vhold):
        params = self.params
        if self.tuned is None:
            hz = self.bands[band](scale(trim) * (vhold - params.vref))
        else:
            reference = self.tuned(trim, vhold)
            hz = self.bands[band](reference) * reference
        return max(hz, FLOOR_HZ)

    def gain(self, band, trim, vhold):
        """Local slope df/dvhold in Hz/V."""
        params = self.params
        curve = self.bands[band]
        if self.tuned is None:
            return scale(trim) * curve.slope(scale(trim) * (vhold - params.vref))
        reference = self.tuned(trim, vhold)
        return (curve.slope(reference) * reference + curve(reference)) * self.tuned.slope(trim, vhold)

    def fit_error(self):
        """Largest error of the model against the tuning record, as a fraction of the measured frequency."""
        params = self.params
        if params.tuning_hz is None:
            return None
        worst = 0.0
        for trim in MEASURED_TRIMS:
            for v, hz in zip(params.tuning_vhold, params.tuning_hz[trim]):
                worst = max(worst, abs(self.frequency(params.tuning_band, trim, v) / hz - 1))
        return worst
