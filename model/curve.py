import numpy as np


class Curve:
    """A least-squares polynomial over the measured span, continued as a straight line beyond it.

    The continuation keeps the end slope but never lets it fall below least_slope, because a cubic
    carried past its data can turn over and make the loop gain change sign.
    """

    def __init__(self, x, y, degree, least_slope=None):
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
        if x.size <= degree:
            raise ValueError(f"{x.size} points are too few for a curve of degree {degree}")
        self.low, self.high = float(x.min()), float(x.max())
        self.poly = np.polynomial.Polynomial.fit(x, y, degree)
        self.derivative = self.poly.deriv()
        ends = [float(self.derivative(self.low)), float(self.derivative(self.high))]
        if least_slope is not None:
            ends = [max(slope, least_slope) for slope in ends]
        self.end_slopes = ends

    def __call__(self, x):
        if x < self.low:
            return float(self.poly(self.low)) + self.end_slopes[0] * (x - self.low)
        if x > self.high:
            return float(self.poly(self.high)) + self.end_slopes[1] * (x - self.high)
        return float(self.poly(x))

    def slope(self, x):
        if x < self.low:
            return self.end_slopes[0]
        if x > self.high:
            return self.end_slopes[1]
        return float(self.derivative(x))


def solve(function, target, low, high, steps=80):
    """x in [low, high] where a rising function reaches target, by bisection; None if it never does."""
    below, above = function(low) - target, function(high) - target
    if below > 0 or above < 0:
        return None
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if function(middle) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)
