import sys

import numpy as np

from . import linear
from .network import Network
from .params import load
from .plant import Plant

RATIOS = (15, 16, 17)
RATIO_FIELD = {15: 0, 16: 1, 17: 2}
LOCK_LIMIT_CYCLES = 2000
SETTLE_AFTER_LOCK = 256
AVERAGE_CYCLES = 64
JUDGED = ("bandwidth_mhz", "peaking_db", "lock_us")
EXTRAS = ("band", "trim", "vlock_v", "lock_phase", "kvco_ghz_per_v", "cal_fail", "locked")
POINT_GROUPS = {"tap": ("tap_low", "tap_high"), "rail": ("vlo", "vhi")}
POINT_FIGURES = ("vhold_v", "lock_phase", "kd_v_per_rad", "kvco_ghz_per_v", "bandwidth_mhz", "peaking_db")


def errors_per_cycle(edges, period, first, count):
    """Delay from each reference edge to the first divided edge in its cycle, None where there is none."""
    result = []
    for k in range(first, first + count):
        inside = [edge for edge in edges if k * period <= edge < (k + 1) * period]
        result.append(inside[0] - k * period if len(inside) == 1 else None)
    return result


def calibrate(record, ratio):
    """Reset to lock with the logic twin driving the plant."""
    from .logic import CTRL, Logic

    if ratio not in RATIO_FIELD:
        raise ValueError(f"ratio {ratio} is not 15, 16 or 17")
    params = load(record)
    plant = Plant(params)
    logic = Logic()
    logic.write(CTRL, RATIO_FIELD[ratio])
    pins = {"phase": plant.johnson, "early": 0}

    # reset to the lock bit
    lock_cycle = None
    for cycle in range(LOCK_LIMIT_CYCLES):
        outputs = logic.clock(pins["phase"], pins["early"])
        pins = plant.cycle(outputs)
        if outputs["lock"]:
            lock_cycle = cycle
            break
    result = {"band": outputs["band"], "trim": outputs["trim"], "cal_fail": outputs["cal_fail"],
              "locked": int(lock_cycle is not None),
              "lock_us": (LOCK_LIMIT_CYCLES if lock_cycle is None else lock_cycle) * params.period * 1e6}

    # settled lock point at the codes that calibration left
    if lock_cycle is None:
        result.update(vlock_v=None, lock_phase=None)
        return result
    start = lock_cycle + 1
    vhold = []
    for _ in range(SETTLE_AFTER_LOCK):
        outputs = logic.clock(pins["phase"], pins["early"])
        pins = plant.cycle(outputs)
        vhold.append(plant.vhold)
    errors = errors_per_cycle(plant.edges, params.period, start + SETTLE_AFTER_LOCK - AVERAGE_CYCLES, AVERAGE_CYCLES)
    if not outputs["lock"] or None in errors:
        result["locked"] = 0
        result.update(vlock_v=None, lock_phase=None)
        return result
    result.update(band=outputs["band"], trim=outputs["trim"], vlock_v=float(np.mean(vhold[-AVERAGE_CYCLES:])),
                  lock_phase=float(np.mean(errors)) / params.period)
    return result


def small_signal(params, plant, ratio, band, trim, vlock, lock_phase):
    (vrc_rate, into_vrc), (into_vmid, vmid_rate) = Network(params, True).rates
    return linear.Loop(kd=plant.detector.gain(lock_phase), kvco=plant.oscillator.gain(band, trim, vlock),
                       ratio=ratio, fref=params.fref, pole=-vrc_rate, sample=plant.instant,
                       lock=lock_phase * params.period, settle=params.settle_fraction,
                       share=params.c2 / params.c1, tap=(into_vrc, into_vmid, -vmid_rate))


def lock_points(params):
    """Held voltages where a locked part can sit after drift: the two drift taps, and vlo and vhi while a band
    step waits with step-enable clear."""
    return {"tap_low": params.window_low, "tap_high": params.window_high, "vlo": params.vlo, "vhi": params.vhi}


def moved_lock(params, plant, ratio, band, trim, vhold):
    """The small-signal loop at fixed codes with its lock point moved to vhold.

    The detector's static curve is the measured one, so the lock phase is the phase at which it gives vhold,
    and the detector gain is its slope there. The ring's gain is the local slope of the tuning curve at vhold.
    """
    phase = plant.detector.lock_phase(vhold)
    if phase is None:
        raise ValueError(f"the detector curve never reaches {vhold:.4f} V")
    if not 0 < phase < 1:
        raise ValueError(f"the detector curve reaches {vhold:.4f} V only at phase {phase:.3f}, outside one period")
    loop = small_signal(params, plant, ratio, band, trim, vhold, phase)
    figures = {"vhold_v": vhold, "lock_phase": phase, "kd_v_per_rad": loop.kd, "kvco_ghz_per_v": loop.kvco / 1e9}
    bandwidth, peaking = linear.figures(loop)
    figures.update(bandwidth_mhz=bandwidth / 1e6, peaking_db=peaking)
    return figures


def point_figures(params, plant, ratio, band, trim):
    """name_POINT_N figures at every lock point; a point whose loop cannot be read has no bandwidth or peaking."""
    figures = {}
    for point, vhold in lock_points(params).items():
        try:
            found = moved_lock(params, plant, ratio, band, trim, vhold)
        except ValueError as error:
            print(f"model: no bandwidth at {point} for ratio {ratio}: {error}", file=sys.stderr)
            found = {"vhold_v": vhold}
        figures.update({f"{name}_{point}_{ratio}": value for name, value in found.items()})
    return figures


def worst_over_points(figures):
    """Lowest and highest bandwidth and highest peaking of each group of lock points over every ratio.

    A group is left out when a ratio did not lock or one of its points has no figure, so its rows fail.
    """
    worst = {}
    for group, points in POINT_GROUPS.items():
        keys = [f"{point}_{ratio}" for point in points for ratio in RATIOS]
        bandwidths = [figures.get(f"bandwidth_mhz_{key}") for key in keys]
        peakings = [figures.get(f"peaking_db_{key}") for key in keys]
        if None in bandwidths or None in peakings:
            continue
        worst[f"{group}_bandwidth_low_mhz"] = min(bandwidths)
        worst[f"{group}_bandwidth_high_mhz"] = max(bandwidths)
        worst[f"{group}_peaking_db"] = max(peakings)
    return worst


def evaluate(record):
    """Every model figure, name_N -> number for N in 15, 16 and 17; lines() prints them."""
    params = load(record)
    if params.tuning_hz is None:
        raise ValueError("blocks record lacks tuning, which evaluate needs")
    plant = Plant(params)
    figures = {}
    for ratio in RATIOS:
        result = calibrate(record, ratio)
        figures[f"lock_us_{ratio}"] = result["lock_us"]
        figures[f"band_{ratio}"] = result["band"]
        figures[f"trim_{ratio}"] = result["trim"]
        figures[f"cal_fail_{ratio}"] = result["cal_fail"]
        figures[f"locked_{ratio}"] = result["locked"]
        if not result["locked"]:
            continue
        band, trim, vlock, phase = result["band"], result["trim"], result["vlock_v"], result["lock_phase"]
        figures[f"vlock_v_{ratio}"] = vlock
        figures[f"lock_phase_{ratio}"] = phase
        figures[f"kvco_ghz_per_v_{ratio}"] = plant.oscillator.gain(band, trim, vlock) / 1e9

        # An unstable or unreadable loop leaves its rows without a figure, so they fail.
        try:
            bandwidth, peaking = linear.figures(small_signal(params, plant, ratio, band, trim, vlock, phase))
        except ValueError as error:
            print(f"model: no bandwidth at ratio {ratio}: {error}", file=sys.stderr)
            continue
        figures[f"bandwidth_mhz_{ratio}"] = bandwidth / 1e6
        figures[f"peaking_db_{ratio}"] = peaking
    for ratio in RATIOS:
        if figures[f"locked_{ratio}"]:
            figures.update(point_figures(params, plant, ratio, figures[f"band_{ratio}"], figures[f"trim_{ratio}"]))
    figures.update(worst_over_points(figures))
    return figures


def lines(figures):
    """name = value lines, the judged figures under their bare names once for each ratio, then the worst over
    the lock points."""
    text = []
    for name in JUDGED:
        for ratio in RATIOS:
            if f"{name}_{ratio}" in figures:
                text.append(f"{name} = {figures[f'{name}_{ratio}']:.6g}")
    for group in POINT_GROUPS:
        for name in ("bandwidth_low_mhz", "bandwidth_high_mhz", "peaking_db"):
            if f"{group}_{name}" in figures:
                text.append(f"{group}_{name} = {figures[f'{group}_{name}']:.6g}")
    for ratio in RATIOS:
        for name in JUDGED + EXTRAS:
            key = f"{name}_{ratio}"
            if key in figures:
                text.append(f"{key} = {figures[key]:.6g}")
    return text


def point_lines(figures):
    """One line for each lock point and ratio, with no equals sign, so that nothing reads it as a figure."""
    text = []
    for ratio in RATIOS:
        for points in POINT_GROUPS.values():
            for point in points:
                values = {name: figures.get(f"{name}_{point}_{ratio}") for name in POINT_FIGURES}
                if values["vhold_v"] is None:
                    continue
                where = f"lock point {point}, N {ratio}: vhold {values['vhold_v']:.4f} V"
                if values["bandwidth_mhz"] is None:
                    text.append(f"{where}, no loop figures")
                    continue
                text.append(f"{where}, lock phase {values['lock_phase']:.3f}, kd {values['kd_v_per_rad']:.4f} V/rad, "
                            f"kvco {values['kvco_ghz_per_v']:.3f} GHz/V, bandwidth {values['bandwidth_mhz']:.2f} MHz, "
                            f"peaking {values['peaking_db']:.2f} dB")
    return text


def step_response(record, band, trim, vhold_v, vrc_v, error0, cycles, ratio=16):
    """Closed loop at fixed codes from a held voltage, a C1 voltage and a first divided edge error0
    seconds after its reference edge. Returns the phase error in seconds at that edge and the
    cycles - 1 that follow, so the first value is error0."""
    params = load(record)
    if ratio not in RATIO_FIELD or not 0 <= band < 32 or not 1 <= trim < 32:
        raise ValueError(f"codes out of range: ratio {ratio}, band {band}, trim {trim}")
    if not 0 < error0 < params.period:
        raise ValueError(f"error0 {error0!r} s lies outside the first reference period")
    plant = Plant(params, vhold=vhold_v, vrc=vrc_v)
    plant.next_edge_at = error0
    field = RATIO_FIELD[ratio]
    outputs = {"band": band, "trim": trim, "ratio0": field & 1, "ratio1": field >> 1, "cal": 0,
               "div_rst": 0, "bias_en": 1, "loop_en": 1, "sel_lo": 0, "sel_mid": 0, "sel_hi": 0}
    for _ in range(cycles + 1):
        plant.cycle(outputs)
    if len(plant.edges) < cycles:
        raise ValueError(f"the ring gave {len(plant.edges)} divided edges in {cycles + 1} cycles")
    return [plant.edges[k] - k * params.period for k in range(cycles)]
