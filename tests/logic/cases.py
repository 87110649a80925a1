import copy
import dataclasses
import tomllib

import cocotb
import numpy as np

from harness import LOCK_LIMIT_CYCLES, ROOT, Harness, read_record
from model import linear
from model.logic import BAND, CLOSE, CTRL, JOHNSON_INDEX, PRESET, SEARCH, STATUS, TRIM_REGISTER
from model.loop import AVERAGE_CYCLES, SETTLE_AFTER_LOCK, calibrate, errors_per_cycle, small_signal
from model.network import Network
from model.oscillator import Oscillator
from model.params import load

RATIO_FIELD = {15: 0, 16: 1, 17: 2}
BAND_OVERRIDE = 1 << 2
TRIM_OVERRIDE = 1 << 3
RESTART = 1 << 4
STEP_ENABLE = 1 << 5
SETTLED_CYCLES = 200
DRIFT_RUN = 32
INSIDE_RUN = 64
RAMP_RATE = 5e-5
RAMP_LIMIT_CYCLES = 3000
CARRY_RUN_CYCLES = 2600


def locked(outputs):
    return outputs["lock"] == 1


def ratio_pins(outputs):
    return {(0, 0): 15, (1, 0): 16, (0, 1): 17}.get((outputs["ratio0"], outputs["ratio1"]))


async def start(dut, corner="tt", ratio=16, record=None):
    harness = Harness(dut, record if record is not None else read_record(corner))
    await harness.reset()
    if ratio != 16:
        harness.write(CTRL, RATIO_FIELD[ratio])
    return harness


async def lock_from_reset(harness, label):
    reached = await harness.run(LOCK_LIMIT_CYCLES, until=locked)
    assert reached, f"{label}: no lock within {LOCK_LIMIT_CYCLES} cycles of reset"
    return harness.cycle_count


def half_window_count(oscillator, params, band, trim, side_high):
    """Count difference over the 96-cycle trim window between the lock-side preset and vref."""
    side = params.vhi if side_high else params.vlo
    spread = oscillator.frequency(band, trim, side) - oscillator.frequency(band, trim, params.vref)
    return abs(spread) * 24 / params.fref


# lock at every ratio and corner

def lock_case(corner, ratio):
    async def case(dut):
        harness = await start(dut, corner, ratio)
        cycles = await lock_from_reset(harness, f"ratio {ratio} at {corner}")
        held = not await harness.run(SETTLED_CYCLES, until=lambda outputs: not locked(outputs))
        outputs = harness.outputs
        dut._log.info("lock at cycle %d (%.2f us), band %d, trim %d, vhold %+.3f VDD from vmid, "
                      "step pending %d", cycles, cycles * harness.params.period * 1e6, outputs["band"],
                      outputs["trim"], (harness.plant.vhold - harness.params.vmid) / harness.params.vdd,
                      outputs["step_pending"])
        assert held, "lock dropped after it was reached"
        assert outputs["cal_fail"] == 0, "calibration flagged a failure"
        assert outputs["lost"] == 0, "lost set without a loss of lock"
        assert ratio_pins(outputs) == ratio, "ratio pins do not select the written ratio"
        await harness.read(STATUS)
        await harness.read(BAND)
        await harness.read(TRIM_REGISTER)
        harness.check_twin()
    return cocotb.test(name=f"lock_{ratio}_{corner}")(case)


for corner_name in ("tt", "ss", "ff"):
    for ratio_value in (15, 16, 17):
        globals()[f"lock_{ratio_value}_{corner_name}"] = lock_case(corner_name, ratio_value)


# calibration that cannot succeed

@cocotb.test()
async def unreachable_band(dut):
    harness = await start(dut)
    harness.plant.frequency_scale = 0.5
    reached = await harness.run(3 * LOCK_LIMIT_CYCLES, until=locked)
    dut._log.info("band %d, trim %d, cal_fail %d", harness.outputs["band"], harness.outputs["trim"],
                  harness.outputs["cal_fail"])
    assert not reached, "locked with every band too slow"
    assert harness.outputs["cal_fail"] == 1, "cal_fail not set"
    assert harness.outputs["band"] == 31, "search did not end on the fastest band"
    harness.check_twin()


# slipping and too fast

@cocotb.test()
async def slipping_fast(dut):
    record = read_record("tt")
    params = load(record)
    oscillator = Oscillator(params)
    harness = await start(dut, record=record)

    # band 0 at mid trim, 1.1 % fast at the lowest held voltage that the loop can reach
    vrc_floor = Network(params, True).steady(0.0)[0]
    vhold_floor = vrc_floor + harness.plant.detector.offset(vrc_floor)
    harness.plant.frequency_scale = 1.011 * 16 * params.fref / oscillator.frequency(0, 16, vhold_floor)
    harness.write(BAND, 0)
    await harness.cycle()
    harness.write(TRIM_REGISTER, 16)
    await harness.cycle()
    harness.write(CTRL, RATIO_FIELD[16] | BAND_OVERRIDE | TRIM_OVERRIDE)

    reached = await harness.run(4 * LOCK_LIMIT_CYCLES, until=locked)
    codes = [JOHNSON_INDEX.get(phase, 0) for phase, _ in harness.history[-1000:]]
    slips = sum(1 for before, after in zip(codes, codes[1:]) if (after - before) % 10 != 1)
    early = sum(value for _, value in harness.history[-1000:])
    dut._log.info("%d slips and %d cycles with early high in the last 1000 cycles", slips, early)
    assert 8 <= slips <= 14, f"the plant slips {slips} times in 1000 cycles, not about once in 91"
    assert not reached, "a slipping loop read locked"
    harness.check_twin()


@cocotb.test()
async def too_fast_early(dut):
    harness = await start(dut)
    await lock_from_reset(harness, "ratio 16 at tt")
    harness.plant.forced_early = 1
    await harness.run(2)
    assert harness.outputs["lock"] == 0, "lock held with early high"
    assert harness.outputs["lost"] == 1, "lost not set with early high"
    relocked = await harness.run(3 * LOCK_LIMIT_CYCLES, until=locked)
    assert not relocked, "locked again with early high"
    harness.check_twin()


# restart and relock

@cocotb.test()
async def ratio_write(dut):
    harness = await start(dut)
    await lock_from_reset(harness, "ratio 16 at tt")
    harness.write(CTRL, RATIO_FIELD[17])
    await harness.cycle()
    assert harness.outputs["state"] == PRESET and harness.outputs["lock"] == 0, \
        "ratio write did not restart the sequence"
    relocked = await harness.run(LOCK_LIMIT_CYCLES, until=locked)
    assert relocked, "no relock at ratio 17"
    assert ratio_pins(harness.outputs) == 17, "ratio pins do not select 17"
    assert harness.outputs["lost"] == 0, "a restart set lost"
    held = not await harness.run(SETTLED_CYCLES, until=lambda outputs: not locked(outputs))
    assert held, "lock at ratio 17 dropped"
    harness.check_twin()


@cocotb.test()
async def frequency_jump(dut):
    harness = await start(dut)
    await lock_from_reset(harness, "ratio 16 at tt")
    band_before = harness.outputs["band"]
    harness.plant.frequency_scale = 1.25
    lost = await harness.run(200, until=lambda outputs: outputs["lost"] == 1)
    assert lost, "a 25 % frequency jump did not lose lock"
    assert harness.outputs["lock"] == 0, "lock held after the loss"
    relocked = await harness.run(LOCK_LIMIT_CYCLES, until=locked)
    dut._log.info("band %d before the jump, %d after", band_before, harness.outputs["band"])
    assert relocked, "no relock after the jump"
    assert harness.outputs["lost"] == 1, "lost did not stay set"
    assert harness.outputs["band"] < band_before, "recalibration did not pick a slower band"
    harness.write(STATUS, 1 << 1)
    await harness.cycle()
    assert harness.outputs["lost"] == 0, "writing lost did not clear it"
    harness.check_twin()


# calibration checks

@cocotb.test()
async def johnson_off_cycle(dut):
    harness = await start(dut)
    await harness.run(LOCK_LIMIT_CYCLES, until=lambda outputs: outputs["state"] == SEARCH)
    await harness.run(40)
    assert harness.outputs["cal_fail"] == 0, "cal_fail set before the fault"
    harness.plant.forced_phase = 0b01010
    await harness.run(3)
    harness.plant.forced_phase = None
    await harness.run(3)
    assert harness.outputs["cal_fail"] == 1, "an off-cycle Johnson code was not flagged"
    await harness.run(LOCK_LIMIT_CYCLES, until=lambda outputs: outputs["loop_en"] == 1)
    assert harness.outputs["loop_en"] == 1, "the loop did not close after the fault"
    assert harness.outputs["cal_fail"] == 1, "cal_fail cleared before the next calibration"
    harness.check_twin()


def steepened_record(record, band, trim, target):
    """The record with every band's tuning scaled so that the lock-side count difference at trim is target."""
    params = load(record)
    side_high = Oscillator(params).frequency(band, trim, params.vref) < 16 * params.fref
    factor = 1.0
    for _ in range(8):
        steep = copy.deepcopy(record)
        steep["bands"]["hz"] = [[row[1] + factor * (row[0] - row[1]), row[1], row[1] + factor * (row[2] - row[1])]
                                for row in record["bands"]["hz"]]
        steep_params = load(steep)
        measured = half_window_count(Oscillator(steep_params), steep_params, band, trim, side_high)
        if abs(measured / target - 1) < 0.001:
            break
        factor *= target / measured
    return steep, side_high


@cocotb.test()
async def trim_low_code(dut):
    d_target = 27.0

    # band 16 clearly slow at vref, so the trim reads the upper half window
    spaced = spaced_record(read_record("tt"), 16, -0.02, 0.05)
    for start_gain in (0.88, 1.12):
        steep, side_high = steepened_record(spaced, 16, 8, start_gain * d_target)
        assert side_high

        # calibration with the trim held at code 8, then the trim step from code 8
        harness = await start(dut, record=steep)
        harness.write(TRIM_REGISTER, 8)
        await harness.cycle()
        harness.write(CTRL, RATIO_FIELD[16] | TRIM_OVERRIDE)
        await lock_from_reset(harness, "trim override 8")
        assert harness.outputs["trim"] == 8 and harness.outputs["band"] == 16
        harness.write(CTRL, RATIO_FIELD[16] | RESTART)
        await harness.cycle()
        start_cycle = harness.cycle_count
        upper = lower = False
        for _ in range(LOCK_LIMIT_CYCLES):
            outputs = await harness.cycle()
            upper |= outputs["sel_hi"] == 1
            lower |= outputs["sel_lo"] == 1
            if locked(outputs):
                break
        assert locked(harness.outputs), "no relock after the trim step"
        assert upper and not lower, "the trim did not measure the upper half window"

        params = load(steep)
        oscillator = Oscillator(params)
        trim = harness.outputs["trim"]
        before = half_window_count(oscillator, params, 16, 8, True) / d_target
        after = half_window_count(oscillator, params, harness.outputs["band"], trim, True) / d_target
        dut._log.info("band %d, trim 8 -> %d, gain %.3f -> %.3f of the target, relock in %d cycles",
                      harness.outputs["band"], trim, before, after, harness.cycle_count - start_cycle)
        assert abs(before - start_gain) < 0.005, "the case does not start 12 % off"
        assert abs(after - 1) <= 0.08, f"gain {after:.3f} of the target after trim"
        harness.check_twin()


def spaced_record(record, lower_band, lower_error, upper_error):
    """Bands spaced evenly in log so that lower_band and the next one miss 5 GHz by the given fractions."""
    params = load(record)
    target = 16 * params.fref
    step = (1 + upper_error) / (1 + lower_error)
    spaced = copy.deepcopy(record)
    rows = []
    for band, row in enumerate(record["bands"]["hz"]):
        centre = target * (1 + lower_error) * step ** (band - lower_band)
        rows.append([value * centre / row[1] for value in row])
    spaced["bands"]["hz"] = rows
    return spaced


@cocotb.test()
async def neighbour_midway(dut):
    record = read_record("tt")
    variants = ((20, -0.02, 0.04, 20), (19, -0.04, 0.02, 20))
    for lower_band, lower_error, upper_error, nearer in variants:
        harness = await start(dut, record=spaced_record(record, lower_band, lower_error, upper_error))
        await lock_from_reset(harness, f"bands {lower_band} and {lower_band + 1}")
        dut._log.info("errors %+.0f %% and %+.0f %%: band %d", 100 * lower_error, 100 * upper_error,
                      harness.outputs["band"])
        assert harness.outputs["band"] == nearer, \
            f"kept band {harness.outputs['band']}, the nearer is {nearer}"
        assert harness.outputs["cal_fail"] == 0
        harness.check_twin()


# drift tracking

class Drift:
    """Window pins, outputs, held voltage and divided-edge lag at every cycle of a drift case."""

    def __init__(self, harness):
        self.harness = harness
        self.cycles = []
        self.lags = []

    async def cycle(self, ramp=1.0):
        harness = self.harness
        plant = harness.plant
        plant.frequency_scale *= ramp
        start, edges = plant.time, len(plant.edges)
        outputs = await harness.cycle()
        self.cycles.append((dict(harness.window), dict(outputs), plant.vhold))
        self.lags += [(edge - start) / plant.params.period for edge in plant.edges[edges:]]
        return outputs

    async def run(self, cycles, ramp=1.0, until=None):
        for _ in range(cycles):
            outputs = await self.cycle(ramp)
            if until is not None and until(outputs):
                return True
        return False

    def held(self):
        return all(outputs["lock"] == 1 and outputs["lost"] == 0 for _, outputs, _ in self.cycles)

    def run_before(self, index, pin):
        """Consecutive cycles with pin high whose decision reaches the logic at cycle index."""
        length = 0
        for window, _, _ in reversed(self.cycles[:index - 1]):
            if not window[pin]:
                break
            length += 1
        return length

    def steps(self):
        """Cycle index and direction of every band change."""
        changes = []
        for index in range(1, len(self.cycles)):
            before, after = self.cycles[index - 1][1]["band"], self.cycles[index][1]["band"]
            if before != after:
                changes.append((index, after - before))
        return changes


async def lock_for_drift(dut, record, enable=True, label="drift"):
    harness = await start(dut, record=record)
    await lock_from_reset(harness, label)
    if enable:
        harness.write(CTRL, RATIO_FIELD[16] | STEP_ENABLE)
        await harness.cycle()
        control = await harness.read(CTRL)
        assert control & STEP_ENABLE, "CTRL does not read back step enable"
    return harness, Drift(harness)


def step_case(corner, direction):
    async def case(dut):
        harness, drift = await lock_for_drift(dut, read_record(corner), label=f"drift at {corner}")
        band = harness.outputs["band"]
        pin = "above" if direction > 0 else "below"

        # the lock point crosses the tap, one step, then settles
        stepped = await drift.run(RAMP_LIMIT_CYCLES, ramp=1 - direction * RAMP_RATE,
                                  until=lambda outputs: outputs["band"] != band)
        assert stepped, f"no band step within {RAMP_LIMIT_CYCLES} cycles of ramp"
        step_index = len(drift.cycles) - 1
        outside = drift.run_before(step_index, pin)
        lags_before = len(drift.lags)
        await drift.run(SETTLED_CYCLES + 100)
        lags = drift.lags[lags_before - 1:]
        dut._log.info("divided edge %.3f of a period after the reference at the step, %.3f to %.3f after it, "
                      "%.3f at the end", lags[0], min(lags), max(lags), lags[-1])
        window, outputs, vhold = drift.cycles[-1]
        dut._log.info("band %d -> %d after %d cycles %s at vhold %.3f V, scale %.4f, vhold %.3f V at the end",
                      band, outputs["band"], outside, pin, drift.cycles[step_index][2],
                      harness.plant.frequency_scale, vhold)

        assert outside == DRIFT_RUN, f"stepped after {outside} cycles outside, not {DRIFT_RUN}"
        assert drift.steps() == [(step_index, direction)], f"band steps {drift.steps()}"
        assert outputs["steps"] == 1, "STATUS does not count the step"
        assert drift.held(), "lock did not hold through the step"
        assert window == {"above": 0, "below": 0} and outputs["step_pending"] == 0, \
            "the lock point did not settle inside the window after the step"
        status = await harness.read(STATUS)
        assert status >> 8 == 1 and status >> 3 & 1 == 0
        await harness.read(BAND)
        harness.check_twin()
    return case


drift_step_up_tt = cocotb.test(name="drift_step_up_tt")(step_case("tt", 1))
drift_step_down_ss = cocotb.test(name="drift_step_down_ss")(step_case("ss", -1))


@cocotb.test()
async def drift_pending(dut):
    harness, drift = await lock_for_drift(dut, read_record("tt"), enable=False)
    params = harness.params
    band = harness.outputs["band"]

    # step enable clear, the lock point rises from the tap towards vhi
    pending = await drift.run(RAMP_LIMIT_CYCLES, ramp=1 - RAMP_RATE,
                              until=lambda outputs: outputs["step_pending"] == 1)
    assert pending, "step pending never set"
    outside = drift.run_before(len(drift.cycles) - 1, "above")
    assert outside == DRIFT_RUN, f"step pending after {outside} cycles outside, not {DRIFT_RUN}"
    first = len(drift.cycles)
    margin = 0.2 * (params.vhi - params.window_high)
    near = await drift.run(RAMP_LIMIT_CYCLES, ramp=1 - RAMP_RATE,
                           until=lambda outputs: harness.plant.vhold > params.vhi - margin)
    dut._log.info("pending from %.3f V to %.3f V, vhi %.3f V, band %d", drift.cycles[first - 1][2],
                  harness.plant.vhold, params.vhi, harness.outputs["band"])
    assert near, "the lock point did not reach vhi"
    assert all(outputs["step_pending"] == 1 for _, outputs, _ in drift.cycles[first:]), \
        "step pending dropped while the held voltage stayed outside"
    assert not drift.steps() and harness.outputs["steps"] == 0, "a step was taken with step enable clear"
    assert drift.held(), "lock dropped inside vlo to vhi"
    status = await harness.read(STATUS)
    assert status >> 3 & 1 == 1, "STATUS does not show step pending"

    # enabling the step while it is pending takes it at once
    harness.write(CTRL, RATIO_FIELD[16] | STEP_ENABLE)
    await drift.run(3)
    assert harness.outputs["band"] == band + 1, "the pending step was not taken on enable"
    assert harness.outputs["step_pending"] == 0 and harness.outputs["steps"] == 1
    await drift.run(SETTLED_CYCLES)
    assert drift.held(), "lock dropped after the pending step"
    assert len(drift.steps()) == 1, f"band steps {drift.steps()}"
    await harness.read(STATUS)
    harness.check_twin()


def limit_case(band, direction):
    async def case(dut):
        if band == 31:
            record = spaced_record(read_record("tt"), 30, -0.04, 0.01)
        else:
            record = spaced_record(read_record("tt"), 0, -0.01, 0.04)
        harness, drift = await lock_for_drift(dut, record, label=f"band {band}")
        assert harness.outputs["band"] == band, f"calibration chose band {harness.outputs['band']}"

        pending = await drift.run(RAMP_LIMIT_CYCLES, ramp=1 - direction * RAMP_RATE,
                                  until=lambda outputs: outputs["step_pending"] == 1)
        assert pending, "step pending never set at the end band"
        await drift.run(100)
        dut._log.info("band %d, pending %d, vhold %.3f V", harness.outputs["band"],
                      harness.outputs["step_pending"], harness.plant.vhold)
        assert not drift.steps() and harness.outputs["steps"] == 0, f"stepped past band {band}"
        assert harness.outputs["step_pending"] == 1, "step pending dropped at the end band"
        assert drift.held(), "lock dropped at the end band"
        await harness.read(STATUS)
        harness.check_twin()
    return case


drift_band_31 = cocotb.test(name="drift_band_31")(limit_case(31, 1))
drift_band_0 = cocotb.test(name="drift_band_0")(limit_case(0, -1))


@cocotb.test()
async def drift_excursion(dut):
    harness, drift = await lock_for_drift(dut, read_record("tt"))
    band = harness.outputs["band"]

    # one cycle short of a step, either side
    for pin in ("forced_above", "forced_below"):
        setattr(harness, pin, 1)
        await drift.run(DRIFT_RUN - 1)
        setattr(harness, pin, None)
        await drift.run(40)
    assert not drift.steps(), f"a {DRIFT_RUN - 1}-cycle excursion stepped the band"
    assert all(outputs["step_pending"] == 0 for _, outputs, _ in drift.cycles), \
        f"a {DRIFT_RUN - 1}-cycle excursion set step pending"

    # the full run steps once, then the step is disabled
    harness.forced_above = 1
    await drift.run(DRIFT_RUN + 2)
    harness.forced_above = None
    harness.write(CTRL, RATIO_FIELD[16])
    await drift.run(SETTLED_CYCLES)
    dut._log.info("band %d -> %d, pending %d, vhold %.3f V", band, harness.outputs["band"],
                  harness.outputs["step_pending"], harness.plant.vhold)
    assert drift.steps() == [(len(drift.cycles) - SETTLED_CYCLES - 1, 1)], f"band steps {drift.steps()}"
    assert harness.outputs["steps"] == 1
    assert drift.held(), "lock dropped after the step"
    await harness.read(CTRL)
    await harness.read(STATUS)
    harness.check_twin()


@cocotb.test()
async def drift_override(dut):
    # the band that calibration keeps at tt, so the lock sits inside both taps
    record = read_record("tt")
    band = calibrate(record, 16)["band"]
    harness = await start(dut, record=record)
    harness.write(BAND, band)
    await harness.cycle()
    harness.write(CTRL, RATIO_FIELD[16] | BAND_OVERRIDE | STEP_ENABLE)
    await lock_from_reset(harness, f"band override {band}")
    drift = Drift(harness)

    harness.forced_above = 1
    await drift.run(DRIFT_RUN + 8)
    harness.forced_above = None
    assert not drift.steps(), "an overridden band was stepped"
    assert harness.outputs["step_pending"] == 1, "step pending not shown for an overridden band"
    await harness.read(STATUS)
    await drift.run(10)
    assert harness.outputs["step_pending"] == 0, "step pending stayed after the window cleared"
    assert drift.held() and harness.outputs["band"] == band
    harness.check_twin()


@cocotb.test()
async def drift_steps_saturate(dut):
    harness, drift = await lock_for_drift(dut, read_record("tt"))
    band = harness.outputs["band"]

    # the count is loaded near its end in both the RTL and the twin to save 254 steps
    dut.steps.value = 254
    harness.twin.registers.steps = 254
    for pin, expected_band in (("forced_above", band + 1), ("forced_below", band)):
        setattr(harness, pin, 1)
        await drift.run(DRIFT_RUN + 2)
        setattr(harness, pin, None)
        await drift.run(4)
        assert harness.outputs["band"] == expected_band, f"band {harness.outputs['band']} after {pin}"

        # inside both taps long enough for the reverse step to be taken
        harness.forced_above = harness.forced_below = 0
        await drift.run(INSIDE_RUN)
        harness.forced_above = harness.forced_below = None
        assert harness.outputs["steps"] == 255, f"step count {harness.outputs['steps']}, not 255"
    status = await harness.read(STATUS)
    assert status >> 8 == 255
    assert drift.held(), "lock dropped"
    harness.check_twin()


@cocotb.test()
async def drift_carry_error(dut):
    # band 20 a little slower than band 19, so the step past it lands under the lower tap
    record = copy.deepcopy(read_record("tt"))
    record["bands"]["hz"][20] = [0.997 * value for value in record["bands"]["hz"][19]]
    params = load(record)
    harness = await start(dut, record=record)
    harness.plant.frequency_scale = 16 * params.fref / Oscillator(params).frequency(20, 16, params.vref)
    await lock_from_reset(harness, "carry-error bank")
    harness.write(CTRL, RATIO_FIELD[16] | STEP_ENABLE)
    await harness.cycle()
    drift = Drift(harness)
    band = harness.outputs["band"]

    stepped = await drift.run(RAMP_LIMIT_CYCLES, ramp=1 - RAMP_RATE,
                              until=lambda outputs: outputs["band"] != band)
    assert stepped, f"no band step within {RAMP_LIMIT_CYCLES} cycles of ramp"
    await drift.run(CARRY_RUN_CYCLES)
    steps = drift.steps()
    window, outputs, vhold = drift.cycles[-1]
    dut._log.info("bands %d to %d, %d steps in %d cycles after the first, vhold %.3f V against taps %.3f "
                  "and %.3f V, step pending %d", band, outputs["band"], len(steps) - 1, CARRY_RUN_CYCLES,
                  vhold, params.window_low, params.window_high, outputs["step_pending"])
    assert all(direction == 1 for _, direction in steps), f"the band reversed: {steps}"
    assert len(steps) <= 2, f"band steps {steps}"
    assert outputs["step_pending"] == 1 and window["below"] == 1, "the blocked reversal is not shown"
    assert all(item[1]["step_pending"] == 1 for item in drift.cycles[-CARRY_RUN_CYCLES // 2:]), \
        "step pending dropped while the reversal was held"
    assert drift.held(), "lock dropped on the carry-error bank"
    harness.check_twin()


@cocotb.test()
async def drift_reversal(dut):
    harness, drift = await lock_for_drift(dut, read_record("tt"), label="drift reversal")
    band = harness.outputs["band"]

    # cooled until one step down, then heated until the step back up
    cooled = await drift.run(RAMP_LIMIT_CYCLES, ramp=1 + RAMP_RATE,
                             until=lambda outputs: outputs["band"] != band)
    assert cooled, "no step down while cooling"
    heated = await drift.run(2 * RAMP_LIMIT_CYCLES, ramp=1 - RAMP_RATE,
                             until=lambda outputs: outputs["band"] == band)
    await drift.run(SETTLED_CYCLES)
    steps = drift.steps()
    dut._log.info("band steps %s, scale %.4f at the end, vhold %.3f V", steps, harness.plant.frequency_scale,
                  harness.plant.vhold)
    assert heated, "the step back up was not taken"
    assert [direction for _, direction in steps] == [-1, 1], f"band steps {steps}"
    assert harness.outputs["steps"] == 2
    assert drift.held(), "lock dropped through the reversal"
    harness.check_twin()


# gain trim over the count phase

COUNT_PHASE_SCALES = [0.990 + 0.0005 * k for k in range(41)]
TRIM_AIM = 0.08
trim_sweep = {}


def trim_error(oscillator, params, ratio, band, trim, side_high, scale):
    """The lock-side half-window frequency step over its aim of 27 N fref / 384, less one."""
    side = params.vhi if side_high else params.vlo
    spread = abs(oscillator.frequency(band, trim, side) - oscillator.frequency(band, trim, params.vref))
    return scale * spread / (27 * ratio * params.fref / 384) - 1


async def calibrate_to_close(harness):
    """Steps to the close state; returns the outputs there and whether the trim read the upper side."""
    side_high = None
    for _ in range(LOCK_LIMIT_CYCLES):
        outputs = await harness.cycle()
        if outputs["sel_hi"] or outputs["sel_lo"]:
            side_high = outputs["sel_hi"] == 1
        if outputs["state"] == CLOSE:
            return outputs, side_high
    raise AssertionError(f"the sequence did not reach the close state in {LOCK_LIMIT_CYCLES} cycles")


@cocotb.test()
async def trim_count_phase(dut):
    trim_sweep.clear()
    misses = []
    for corner in ("tt", "ss", "ff"):
        record = read_record(corner)
        params = load(record)
        oscillator = Oscillator(params)
        for ratio in (15, 16, 17):
            runs = []
            for scale in COUNT_PHASE_SCALES:
                harness = await start(dut, corner, ratio, record=record)
                harness.plant.frequency_scale = scale
                outputs, side_high = await calibrate_to_close(harness)
                harness.check_twin()
                assert side_high is not None, "the trim measured no side"
                error = trim_error(oscillator, params, ratio, outputs["band"], outputs["trim"], side_high, scale)
                runs.append((error, scale, outputs["band"], outputs["trim"], outputs["cal_fail"]))
            low, high = min(runs), max(runs)
            dut._log.info("%s N = %d: trim error %+.2f %% (scale %.4f, band %d, trim %d) to %+.2f %% "
                          "(scale %.4f, band %d, trim %d)", corner, ratio, 100 * low[0], low[1], low[2], low[3],
                          100 * high[0], high[1], high[2], high[3])
            trim_sweep[(corner, ratio, "low")] = low
            trim_sweep[(corner, ratio, "high")] = high
            if any(run[4] for run in runs):
                misses.append(f"{corner} N = {ratio}: cal_fail set")
            if max(abs(low[0]), abs(high[0])) > TRIM_AIM:
                misses.append(f"{corner} N = {ratio}: {100 * low[0]:+.2f} % to {100 * high[0]:+.2f} %")
    assert not misses, "gain trim beyond 8 % over the count phase: " + "; ".join(misses)


def limit(rows, name, bound):
    for row in rows:
        if row.get("name") == name and bound in row:
            return row[bound]
    raise AssertionError(f"the specification has no row {name} with {bound}")


@cocotb.test()
async def trim_worst_loop(dut):
    rows = tomllib.loads((ROOT / "signoff" / "sigwren.limits.toml").read_text())["spec"]
    lowest = limit(rows, "bandwidth_low", "min")
    highest = limit(rows, "bandwidth_high", "max")
    peaking_limit = limit(rows, "peaking", "max")
    assert len(trim_sweep) == 18, "the count-phase sweep of trim_count_phase did not complete"

    misses = []
    for (corner, ratio, _), (error, scale, band, trim, _) in sorted(trim_sweep.items()):
        record = read_record(corner)
        harness = await start(dut, corner, ratio, record=record)
        harness.plant.frequency_scale = scale
        lock_cycle = await lock_from_reset(harness, f"{corner} N = {ratio} at scale {scale:.4f}")
        vhold = []
        for _ in range(SETTLE_AFTER_LOCK):
            await harness.cycle()
            vhold.append(harness.plant.vhold)
        outputs, params, plant = harness.outputs, harness.params, harness.plant
        assert outputs["lock"] == 1 and (outputs["band"], outputs["trim"]) == (band, trim), \
            "the rerun did not repeat the sweep's codes"
        errors = errors_per_cycle(plant.edges, params.period, lock_cycle + SETTLE_AFTER_LOCK - AVERAGE_CYCLES,
                                  AVERAGE_CYCLES)
        assert None not in errors, "a cycle without one divided edge after lock"
        vlock = float(np.mean(vhold[-AVERAGE_CYCLES:]))
        phase = float(np.mean(errors)) / params.period
        loop = small_signal(params, plant, ratio, band, trim, vlock, phase)
        loop = dataclasses.replace(loop, kvco=scale * loop.kvco)
        bandwidth, peaking = linear.figures(loop)
        dut._log.info("%s N = %d: trim error %+.2f %% (band %d, trim %d, scale %.4f), lock at %.3f V, "
                      "bandwidth %.2f MHz, peaking %.2f dB", corner, ratio, 100 * error, band, trim, scale, vlock,
                      bandwidth / 1e6, peaking)
        if not lowest <= bandwidth / 1e6 <= highest or peaking > peaking_limit:
            misses.append(f"{corner} N = {ratio}: {bandwidth / 1e6:.2f} MHz, {peaking:.2f} dB")
        harness.check_twin()
    assert not misses, "loop rows missed at the worst trim: " + "; ".join(misses)


# band error judged on the long count

COUNT_PHASES = [0.5 * k for k in range(8)]


async def run_at_phase(dut, record, phase, scale=1.0, cycles=3 * LOCK_LIMIT_CYCLES):
    """Reset with the divider released phase ring cycles along; returns the harness and the first lock cycle."""
    harness = await start(dut, record=record)
    harness.divider_phase = phase
    harness.plant.frequency_scale = scale
    lock_cycle = None
    for _ in range(cycles):
        outputs = await harness.cycle()
        if locked(outputs) and lock_cycle is None:
            lock_cycle = harness.cycle_count
    return harness, lock_cycle


@cocotb.test()
async def fine_window_ends(dut):
    record = read_record("tt")
    band_step = 1.04
    variants = []
    for error in (0.0687, 0.0700):
        variants.append((0, spaced_record(record, 0, error, (1 + error) * band_step - 1)))
        variants.append((31, spaced_record(record, 30, (1 - error) / band_step - 1, -error)))
    past = []
    for end_band, spaced in variants:
        params = load(spaced)
        for phase in COUNT_PHASES:
            harness, lock_cycle = await run_at_phase(dut, spaced, phase)
            outputs = harness.outputs
            assert outputs["band"] == end_band, f"calibration kept band {outputs['band']}, not {end_band}"
            outside = not params.vlo <= harness.plant.vhold <= params.vhi
            dut._log.info("band %d, count phase %.1f: cal_fail %d, lock %s, vhold %.3f V (vlo %.3f, vhi %.3f)",
                          end_band, phase, outputs["cal_fail"], lock_cycle, harness.plant.vhold, params.vlo,
                          params.vhi)
            if outside and outputs["cal_fail"] == 0:
                past.append(f"band {end_band} at phase {phase}: {harness.plant.vhold:.3f} V")
            if lock_cycle is not None and outside:
                past.append(f"band {end_band} at phase {phase}: locked at {harness.plant.vhold:.3f} V")
            harness.check_twin()
    assert not past, "a band outside the fine window passed: " + "; ".join(past)


# ring short of its range

def short_ring_case(slow, shortfall):
    async def case(dut):
        record = read_record("tt")
        params = load(record)
        oscillator = Oscillator(params)
        band, tap = (31, params.vhi) if slow else (0, params.vlo)
        aim = 16 * params.fref * (1 - shortfall if slow else 1 + shortfall)

        # scale and trim settled together, so the shortfall holds at the trim that calibration finds
        trim = 16
        for _ in range(4):
            scale = aim / oscillator.frequency(band, trim, tap)
            harness = await start(dut, record=record)
            harness.plant.frequency_scale = scale
            outputs, _ = await calibrate_to_close(harness)
            harness.check_twin()
            if outputs["trim"] == trim:
                break
            trim = outputs["trim"]

        locks = []
        for phase in COUNT_PHASES:
            harness, lock_cycle = await run_at_phase(dut, record, phase, scale)
            outputs = harness.outputs
            reach = scale * oscillator.frequency(outputs["band"], outputs["trim"], tap) / (16 * params.fref) - 1
            dut._log.info("count phase %.1f: band %d, trim %d, band at the tap %+.2f %% from the target, "
                          "cal_fail %d, lock %s, vhold %.3f V", phase, outputs["band"], outputs["trim"],
                          100 * reach, outputs["cal_fail"], lock_cycle, harness.plant.vhold)
            if lock_cycle is not None:
                locks.append(f"phase {phase} at cycle {lock_cycle}")
            harness.check_twin()
        assert not locks, "a ring short of its range read locked: " + "; ".join(locks)
    return case


short_ring_slow_05 = cocotb.test(name="short_ring_slow_05")(short_ring_case(True, 0.005))
short_ring_slow_15 = cocotb.test(name="short_ring_slow_15")(short_ring_case(True, 0.015))
short_ring_fast_05 = cocotb.test(name="short_ring_fast_05")(short_ring_case(False, 0.005))
short_ring_fast_15 = cocotb.test(name="short_ring_fast_15")(short_ring_case(False, 0.015))


# override enables

@cocotb.test()
async def override_timing(dut):
    harness, drift = await lock_for_drift(dut, read_record("tt"), label="override timing")
    band, trim = harness.outputs["band"], harness.outputs["trim"]

    # enables written while locked: codes and drift tracking keep the calibration's
    harness.write(BAND, band)
    await drift.run(1)
    harness.write(TRIM_REGISTER, trim + 1)
    await drift.run(1)
    enables = RATIO_FIELD[16] | BAND_OVERRIDE | TRIM_OVERRIDE | STEP_ENABLE
    harness.write(CTRL, enables)
    await drift.run(1)
    harness.forced_above = 1
    await drift.run(DRIFT_RUN + 2)
    harness.forced_above = None
    await drift.run(4)
    assert harness.outputs["band"] == band + 1, "a step was refused before the next calibration"
    assert harness.outputs["trim"] == trim, "the trim override acted before the next calibration"

    # the next calibration takes both
    harness.write(CTRL, enables | RESTART)
    relocked = await harness.run(LOCK_LIMIT_CYCLES, until=locked)
    assert relocked, "no relock on the override codes"
    assert (harness.outputs["band"], harness.outputs["trim"]) == (band, trim + 1), \
        "the next calibration did not take the override values"
    drift = Drift(harness)
    harness.forced_above = 1
    await drift.run(DRIFT_RUN + 8)
    harness.forced_above = None
    assert not drift.steps(), "an overridden band was stepped"
    assert harness.outputs["step_pending"] == 1
    assert drift.held()
    harness.check_twin()
