"""Drift after calibration: the locked loop while the die moves between two measured extremes."""
import dataclasses
import json
import math

import numpy as np

from .detector import Detector, sample_instant
from .logic import CTRL, Logic
from .loop import LOCK_LIMIT_CYCLES, RATIO_FIELD
from .oscillator import FLOOR_HZ, Oscillator, trim_weights
from .params import load
from .plant import Plant

DRIFT_CYCLES = 31250
SETTLE_CYCLES = 256
DWELL_CYCLES = 1024
STEP_ENABLE = 1 << 5
UI = 100e-12
PHASE_AVERAGE = 64
PHASE_SETTLE = 256
BLENDED = ("vdd", "vlo", "vmid", "vref", "vhi", "delay", "pulse", "settle_fraction", "track_tau",
           "r1", "r2", "c1", "c2", "rmid", "vmid_source", "cmid")


class DriftError(ValueError):
    pass


def record_name(temp, vdd):
    """drift_m40_665 for -40 C and 0.665 V."""
    return f"drift_{temp:g}_{round(vdd * 1000)}".replace("-", "m")


def read_record(path, temp=None, vdd=None):
    """A transistor record of one extreme; DriftError names the file when it is missing, garbled or
    measured at another temperature or supply than the one asked for."""
    try:
        record = json.loads(open(path).read())
    except OSError as error:
        raise DriftError(f"cannot read {path}: {error.strerror}") from None
    except ValueError as error:
        raise DriftError(f"{path} is not JSON: {error}") from None
    try:
        params = load(record)
    except ValueError as error:
        raise DriftError(f"{path}: {error}") from None
    if params.tuning_hz is None:
        raise DriftError(f"{path}: blocks record lacks tuning")
    value = record.get("temp_c")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DriftError(f"{path}: temp_c is not a finite number ({value!r})")
    if temp is not None and abs(value - temp) > 1e-6:
        raise DriftError(f"{path} was measured at {value:g} C, not {temp:g} C")
    if vdd is not None and abs(params.vdd - vdd) > 1e-6:
        raise DriftError(f"{path} was measured at {params.vdd:g} V, not {vdd:g} V")
    return record


class Drift:
    """Two records and the straight line between them, at the fraction x from the first to the second."""

    def __init__(self, start, end):
        self.records = (start, end)
        self.ends = (load(start), load(end))
        for params in self.ends:
            if params.tuning_hz is None:
                raise DriftError(f"record {params.corner} lacks tuning")
        if self.ends[0].fref != self.ends[1].fref:
            raise DriftError("the two records differ in reference frequency")
        if self.ends[0].detector_phase != self.ends[1].detector_phase:
            raise DriftError("the two records measure the detector at different phases")
        self.oscillators = tuple(Oscillator(params) for params in self.ends)
        self.detectors = tuple(Detector(params) for params in self.ends)
        self.temps = tuple(float(record["temp_c"]) for record in self.records)

    def blend(self, first, second, x):
        return (1 - x) * first + x * second

    def params(self, x):
        first, second = self.ends
        moved = {name: self.blend(getattr(first, name), getattr(second, name), x) for name in BLENDED}
        detector = [self.blend(a, b, x) for a, b in zip(first.detector_vhold, second.detector_vhold)]
        return dataclasses.replace(first, corner=f"{first.corner} to {second.corner} at {x:.4f}",
                                   detector_vhold=tuple(detector), **moved)

    def temp(self, x):
        return self.blend(*self.temps, x)


class FastCurve:
    """A Curve evaluated in plain floats, since numpy's polynomial call dominates a case's run time."""

    def __init__(self, curve):
        self.low, self.high = curve.low, curve.high
        self.offset, self.scale = (float(value) for value in curve.poly.mapparms())
        self.coefficients = [float(value) for value in reversed(curve.poly.coef)]
        self.ends = (float(curve.poly(curve.low)), float(curve.poly(curve.high)))
        self.end_slopes = curve.end_slopes

    def __call__(self, x):
        if x < self.low:
            return self.ends[0] + self.end_slopes[0] * (x - self.low)
        if x > self.high:
            return self.ends[1] + self.end_slopes[1] * (x - self.high)
        t = self.offset + self.scale * x
        value = 0.0
        for coefficient in self.coefficients:
            value = value * t + coefficient
        return value


class FastRing:
    """Oscillator.frequency of a record with a tuning curve, on FastCurve."""

    def __init__(self, oscillator):
        self.params = oscillator.params
        self.tuned = [FastCurve(curve) for curve in oscillator.tuned.curves]
        self.bands = [FastCurve(curve) for curve in oscillator.bands]
        self.weights = {}

    def frequency(self, band, trim, vhold):
        if trim not in self.weights:
            self.weights[trim] = trim_weights(trim)
        reference = sum(weight * curve(vhold) for weight, curve in zip(self.weights[trim], self.tuned))
        return max(self.bands[band](reference) * reference, FLOOR_HZ)


class DriftOscillator:
    """Each record's ring at the same offset of vhold from its own vref, weighted by x."""

    def __init__(self, drift):
        self.drift = drift
        self.rings = tuple(FastRing(oscillator) for oscillator in drift.oscillators)
        self.x = 0.0
        self.vref = drift.ends[0].vref

    def move(self, x, params):
        self.x, self.vref = x, params.vref

    def frequency(self, band, trim, vhold):
        (first, second), x = self.rings, self.x
        offset = vhold - self.vref
        return ((1 - x) * first.frequency(band, trim, first.params.vref + offset)
                + x * second.frequency(band, trim, second.params.vref + offset))


class DriftDetector:
    """The sampler pedestal of both records on their shared grid of phases, weighted by x."""

    def __init__(self, drift):
        self.drift = drift
        self.move(0.0, drift.ends[0])

    def move(self, x, params):
        first, second = self.drift.detectors
        self.pedestal_vrc = (1 - x) * first.pedestal_vrc + x * second.pedestal_vrc
        self.pedestal = (1 - x) * first.pedestal + x * second.pedestal

    def offset(self, vrc):
        return float(np.interp(vrc, self.pedestal_vrc, self.pedestal))


class DriftPlant(Plant):
    def __init__(self, drift):
        super().__init__(drift.ends[0])
        self.drift = drift
        self.oscillator = DriftOscillator(drift)
        self.detector = DriftDetector(drift)
        self.x = 0.0

    def move(self, x):
        if x == self.x:
            return
        self.x = x
        self.params = self.drift.params(x)
        self.instant = sample_instant(self.params)
        self.oscillator.move(x, self.params)
        self.detector.move(x, self.params)


def run_case(start, end, steps, ratio=16, drift_cycles=DRIFT_CYCLES, trips=(0.0, 0.0)):
    """Calibrate at the start record's extreme, then drift to the end record's while locked. trips holds
    the upper and lower comparators' trip points less their taps, in volts.

    Returns the case's figures and a trace of every cycle from reset."""
    drift = Drift(start, end)
    plant = DriftPlant(drift)
    plant.trip_upper, plant.trip_lower = trips
    logic = Logic()
    logic.write(CTRL, RATIO_FIELD[ratio] | (STEP_ENABLE if steps else 0))
    pins = {"phase": plant.johnson, "early": 0, "above": 0, "below": 0}
    names = ("x", "vhold", "band", "trim", "lock", "lost", "pending", "steps", "delay")
    trace = {name: [] for name in names}
    period = plant.params.period

    def clock():
        outputs = logic.clock(pins["phase"], pins["early"], pins["above"], pins["below"])
        count, started = len(plant.edges), plant.time
        pins.update(plant.cycle(outputs))
        edges = plant.edges[count:]
        trace["x"].append(plant.x)
        trace["vhold"].append(plant.vhold)
        trace["band"].append(outputs["band"])
        trace["trim"].append(outputs["trim"])
        trace["lock"].append(outputs["lock"])
        trace["lost"].append(outputs["lost"])
        trace["pending"].append(outputs["step_pending"])
        trace["steps"].append(outputs["steps"])
        trace["delay"].append(edges[0] - started if len(edges) == 1 else math.nan)
        del plant.edges[:-4]
        return outputs

    # reset to lock at the start extreme
    for cycle in range(LOCK_LIMIT_CYCLES):
        outputs = clock()
        if outputs["lock"]:
            break
    else:
        return {"calibrated": 0, "held": 0, "locked_end": 0, "steps": 0}, arrays(trace)
    calibrated = {"band": outputs["band"], "trim": outputs["trim"], "lock_cycle": cycle}
    for _ in range(SETTLE_CYCLES):
        outputs = clock()

    # drift, then dwell at the far extreme
    first = len(trace["x"])
    for cycle in range(1, drift_cycles + DWELL_CYCLES + 1):
        plant.move(min(cycle / drift_cycles, 1.0))
        outputs = clock()

    trace = arrays(trace)
    return figures(drift, trace, first, calibrated, period), trace


def arrays(trace):
    return {name: np.array(values, dtype=float) for name, values in trace.items()}


def figures(drift, trace, first, calibrated, period):
    """Lock, loss, steps and the held voltage's room to the taps from the first cycle of the drift on."""
    lost = np.flatnonzero(trace["lost"][first:])
    loss = int(lost[0]) + first if lost.size else None
    held = slice(first, loss if loss is not None else len(trace["x"]))
    result = {"calibrated": 1, "calibrated_band": calibrated["band"], "calibrated_trim": calibrated["trim"],
              "lock_us": calibrated["lock_cycle"] * period * 1e6,
              "locked_end": int(trace["lock"][-1]), "held": int(loss is None and trace["lock"][-1] == 1)}

    # room to the taps while locked
    x = trace["x"][held]
    vhold = trace["vhold"][held]
    vlo = np.array([drift.blend(drift.ends[0].vlo, drift.ends[1].vlo, value) for value in x])
    vhi = np.array([drift.blend(drift.ends[0].vhi, drift.ends[1].vhi, value) for value in x])
    result.update(vhold_min_v=float(vhold.min()), vhold_max_v=float(vhold.max()),
                  margin_vlo_v=float((vhold - vlo).min()), margin_vhi_v=float((vhi - vhold).min()))
    result["margin_v"] = min(result["margin_vlo_v"], result["margin_vhi_v"])

    # band steps while locked, and the output phase each one moved
    band, lock = trace["band"], trace["lock"]
    moves = [k for k in range(first, held.stop) if band[k] != band[k - 1] and lock[k] and lock[k - 1]]
    result["steps"] = len(moves)
    result["step_bands"] = [int(band[k]) for k in moves]
    result["step_cycles"] = [k - first for k in moves]
    shifts = []
    for k in moves:
        before = trace["delay"][k - PHASE_AVERAGE:k]
        after = trace["delay"][k + PHASE_SETTLE:k + PHASE_SETTLE + PHASE_AVERAGE]
        if after.size == PHASE_AVERAGE and not np.isnan(before).any() and not np.isnan(after).any():
            shifts.append(float(after.mean() - before.mean()) / UI)
    result["step_phase_ui"] = shifts
    result["step_phase_ui_max"] = max((abs(value) for value in shifts), default=0.0)

    pending = np.flatnonzero(trace["pending"][held])
    if pending.size:
        result["pending_us"] = int(pending[0]) * period * 1e6

    # where lock was lost, read at the first slipped cycle before the logic flagged it
    if loss is not None:
        slipped = np.flatnonzero(np.isnan(trace["delay"][first:loss]))
        onset = int(slipped[0]) + first if slipped.size else loss
        share = trace["x"][onset]
        result.update(loss_us=(loss - first) * period * 1e6, loss_cycle=loss - first,
                      slip_us=(onset - first) * period * 1e6,
                      loss_vhold_v=float(trace["vhold"][onset - 1]), loss_band=int(band[onset - 1]),
                      loss_x=float(share), loss_temp_c=float(drift.temp(share)),
                      loss_vdd_v=float(drift.blend(drift.ends[0].vdd, drift.ends[1].vdd, share)))
    return result
