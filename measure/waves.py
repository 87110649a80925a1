"""Waveform measurements for the loop benches.

Times are in seconds and voltages in volts. Every function raises
MeasureError rather than return a figure from a short, empty or garbled input.
"""
import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def _trace(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    time, value = _trace(time, value)
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, stop = value[index], value[index + 1]
    return time[index] + (level - start) / (stop - start) * (time[index + 1] - time[index])


def window(edges, start, stop):
    edges = np.asarray(edges, dtype=float)
    return edges[(edges >= start) & (edges < stop)]


def mean_period(edges):
    """Least-squares period of a train of edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError(f"{edges.size} edges are too few for a period")
    slope, _ = np.polyfit(np.arange(edges.size), edges, 1)
    if slope <= 0:
        raise MeasureError("edges are not in order")
    return slope


def window_period(rise, fall, start, stop):
    """Mean period within a window from whichever edge train holds more edges there. A window of one and a
    half periods always holds two edges of one kind."""
    rise, fall = window(rise, start, stop), window(fall, start, stop)
    edges = rise if rise.size >= fall.size else fall
    if edges.size < 2:
        raise MeasureError(f"fewer than two edges of one kind between {start:.4g} and {stop:.4g} s")
    return mean_period(edges)


def edges_per_cycle(reference, feedback):
    """Feedback edges in each reference cycle [ref_k, ref_k+1)."""
    reference = np.asarray(reference, dtype=float)
    if reference.size < 2:
        raise MeasureError("fewer than two reference edges")
    return np.diff(np.searchsorted(np.asarray(feedback, dtype=float), reference))


def phase_errors(reference, feedback):
    """Delay from each reference edge to the first feedback edge at or after it.

    Positive means the feedback lags. Reference edges with no later feedback
    edge are left out, so the result can be shorter than reference.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size == 0 or feedback.size == 0:
        raise MeasureError("no edges to compare")
    index = np.searchsorted(feedback, reference)
    keep = index < feedback.size
    return reference[keep], feedback[index[keep]] - reference[keep]


def lock_test(reference, feedback, period, tolerance=0.02):
    """Locked when every reference cycle holds exactly one feedback edge and the
    phase error stays within tolerance of a period of its mean.

    Returns (locked, mean error, largest deviation from the mean), times in seconds.
    """
    if period <= 0:
        raise MeasureError("period must be positive")
    counts = edges_per_cycle(reference, feedback)
    _, errors = phase_errors(reference[:-1], feedback)
    if errors.size == 0:
        raise MeasureError("no phase error in the window")
    mean = float(np.mean(errors))
    deviation = float(np.max(np.abs(errors - mean)))
    locked = bool(np.all(counts == 1) and errors.size == reference.size - 1 and deviation <= tolerance * period)
    return locked, mean, deviation


def settle_time(times, errors, final, band):
    """First time after which every error stays within band of final."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.size == 0 or times.shape != errors.shape:
        raise MeasureError("no phase errors to settle")
    outside = np.nonzero(np.abs(errors - final) > band)[0]
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == times.size - 1:
        raise MeasureError("the phase error has not settled by the end of the run")
    return float(times[outside[-1] + 1])


def spur_dbc(edges, offset, order=1):
    """Sideband at the given offset from the phase modulation of an edge train.

    A polynomial of the given order in the edge count and a tone at the offset are fitted together to the edge
    times. The tone's peak deviation, as phase at 2 pi per mean period, is beta, and for small beta each
    sideband is beta/2 of the carrier. Order 1 takes out the mean period, and a higher order also a slow drift
    of it, as in a short run that still settles.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 16:
        raise MeasureError(f"{edges.size} edges are too few for a spur")
    if offset <= 0:
        raise MeasureError("offset must be positive")
    if order < 1 or edges.size < order + 8:
        raise MeasureError(f"a polynomial of order {order} needs more than {edges.size} edges")
    span = edges[-1] - edges[0]
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges are not in order")
    if span * offset < 4:
        raise MeasureError("the window holds fewer than four cycles of the offset")
    count = np.arange(edges.size) / (edges.size - 1)
    angle = 2 * math.pi * offset * edges
    columns = [count ** power for power in range(order + 1)] + [np.cos(angle), np.sin(angle)]
    solution = np.linalg.lstsq(np.column_stack(columns), edges, rcond=None)[0]
    period = span / (edges.size - 1)
    beta = 2 * math.pi * math.hypot(solution[-2], solution[-1]) / period
    if beta == 0:
        return -math.inf
    return 20 * math.log10(beta / 2)


def average(time, value, start, stop):
    """Time average of value over [start, stop], by the trapezoid rule."""
    time, value = _trace(time, value)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return float(np.trapezoid(values, points) / (stop - start))


def first_sample_fraction(time, held, source, gate, level, after, least_step=0.01):
    """Share of the step from the held value to the source that the first sample after a time takes.

    The held value is read just before the gate rises and just after it falls, and the
    source at the gate's rising edge.
    """
    time, held = _trace(time, held)
    _, source = _trace(time, source)
    rise = crossings(time, gate, level, "rise")
    rise = rise[rise > after]
    if rise.size == 0:
        raise MeasureError("no sample after the given time")
    fall = crossings(time, gate, level, "fall")
    fall = fall[fall > rise[0]]
    if fall.size == 0:
        raise MeasureError("the first sample never ends")
    before = float(np.interp(rise[0] - 5e-12, time, held))
    later = float(np.interp(fall[0] + 30e-12, time, held))
    target = float(np.interp(rise[0], time, source))
    if abs(target - before) < least_step:
        raise MeasureError(f"the step is too small to read ({target - before:.4f} V)")
    return (later - before) / (target - before)


def sample_timing(time, reference, gate, level, start, stop):
    """Delay from the first reference rising edge in [start, stop) to the gate's rise, and the gate's width."""
    edges = window(crossings(time, reference, level, "rise"), start, stop)
    if edges.size == 0:
        raise MeasureError("no reference edge in the window")
    rise = crossings(time, gate, level, "rise")
    rise = rise[rise >= edges[0]]
    if rise.size == 0 or (edges.size > 1 and rise[0] >= edges[1]):
        raise MeasureError("the gate does not rise between two reference edges")
    fall = crossings(time, gate, level, "fall")
    fall = fall[fall > rise[0]]
    if fall.size == 0:
        raise MeasureError("the gate never falls")
    return float(rise[0] - edges[0]), float(fall[0] - rise[0])


def hold_drift(time, value, start, stop):
    """Change of a held value from start to stop."""
    time, value = _trace(time, value)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the waveform")
    return float(np.interp(stop, time, value) - np.interp(start, time, value))


def _band_table(hz):
    table = np.asarray(hz, dtype=float)
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] < 2:
        raise MeasureError("a band table needs two or more bands of two or more frequencies")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise MeasureError("a band table holds a frequency that is not positive")
    return table


def ring_range(hz):
    """Lowest and highest frequency that any band reaches, from rows of frequencies across the window."""
    table = _band_table(hz)
    return float(table.min()), float(table.max())


def band_overlap(hz):
    """Smallest overlap of the windows of two adjacent bands; negative is a gap."""
    table = _band_table(hz)
    low, high = table.min(axis=1), table.max(axis=1)
    return float(np.min(np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])))


def local_slope(volts, hz, at):
    """Slope of a tuning curve at a voltage, from a parabola through the three nearest points. The voltage may
    lie up to 2% of the span beyond the ends, since a held tap reads a few tenths of a mV off its preset."""
    volts = np.asarray(volts, dtype=float)
    hz = np.asarray(hz, dtype=float)
    if volts.ndim != 1 or volts.shape != hz.shape or volts.size < 3:
        raise MeasureError("a tuning curve needs three or more points of voltage and frequency")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(hz))):
        raise MeasureError("a tuning curve holds a value that is not finite")
    if np.any(np.diff(volts) <= 0):
        raise MeasureError("tuning voltages must ascend")
    span = volts[-1] - volts[0]
    if not volts[0] - 0.02 * span <= at <= volts[-1] + 0.02 * span:
        raise MeasureError(f"{at:.4f} V lies outside the tuning curve")
    nearest = np.sort(np.argsort(np.abs(volts - at), kind="stable")[:3])
    curve = np.polyfit(volts[nearest] - at, hz[nearest], 2)
    return float(curve[1])


def step_error(measured, modelled, error0, cycles):
    """Largest difference of two phase-error sequences over their first cycles, in percent of error0."""
    measured = np.asarray(measured, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if measured.size < cycles or modelled.size < cycles:
        raise MeasureError(f"the step comparison needs {cycles} cycles of each response")
    if not (np.all(np.isfinite(measured[:cycles])) and np.all(np.isfinite(modelled[:cycles]))):
        raise MeasureError("a step response holds a value that is not finite")
    if not math.isfinite(error0) or error0 == 0:
        raise MeasureError("the initial phase error must be finite and not zero")
    return float(100 * np.max(np.abs(measured[:cycles] - modelled[:cycles])) / abs(error0))


def duty_cycle(time, value, level, start, cycles):
    """High time in percent of the period over whole periods, from the first rising edge at or after start
    through the next cycles rising edges. The periods must agree within 20%, and each must hold exactly one
    falling edge."""
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"cycles must be a whole number of one or more, not {cycles!r}")
    cycles = int(cycles)
    rise = crossings(time, value, level, "rise")
    fall = crossings(time, value, level, "fall")
    rise = rise[rise >= start]
    if rise.size < cycles + 1:
        raise MeasureError(f"{rise.size} rising edges after {start:.4g} s are too few for {cycles} periods")
    rise = rise[:cycles + 1]
    periods = np.diff(rise)
    if np.max(np.abs(periods / np.mean(periods) - 1)) > 0.2:
        raise MeasureError(f"periods from {rise[0]:.6g} s differ by more than 20%, so the clock is not steady")
    high = 0.0
    for first, following in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > first) & (fall < following)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges in the period from {first:.6g} s")
        high += inside[0] - first
    return float(100 * high / (rise[-1] - rise[0]))


def cycle_means(time, value, edges):
    """Time average of value over each interval between consecutive edges, with the interval's midpoint."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError(f"{edges.size} edges are too few for a cycle")
    middles = (edges[:-1] + edges[1:]) / 2
    means = np.array([average(time, value, first, following) for first, following in zip(edges[:-1], edges[1:])])
    return middles, means


def extremes(samples):
    """Key and value of the lowest and of the highest sample of a mapping, as (low key, low, high key, high).
    The first of equal samples wins."""
    if not samples:
        raise MeasureError("no samples to compare")
    for key, value in samples.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"sample {key} is not a finite number ({value!r})")
    low = min(samples, key=samples.get)
    high = max(samples, key=samples.get)
    return low, float(samples[low]), high, float(samples[high])
