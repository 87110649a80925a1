import json
import os
from pathlib import Path

from cocotb.triggers import Timer

from model.logic import Logic
from model.params import load
from model.plant import Plant

ROOT = Path(__file__).resolve().parents[2]
HALF_PERIOD_NS = 1.6
LOCK_LIMIT_CYCLES = 625

SCALAR_OUTPUTS = ("cal", "div_rst", "bias_en", "loop_en", "sel_lo", "sel_mid", "sel_hi",
                  "lock", "lost", "cal_fail")

# STATUS fields without a pin of their own, read from the flops behind them
STATUS_FLOPS = ("step_pending", "steps")


def record_path(corner):
    folder = os.environ.get("SIGWREN_BLOCKS_DIR", str(ROOT / "tests" / "cases"))
    return Path(folder) / f"blocks_{corner}.json"


def read_record(corner):
    path = record_path(corner)
    if not path.is_file():
        raise FileNotFoundError(f"no blocks record at {path}")
    return json.loads(path.read_text())


def pin_value(handle):
    value = handle.value
    if not value.is_resolvable:
        return None
    return int(value)


class Harness:
    """The RTL, its twin and the plant, stepped together one reference cycle at a time."""

    def __init__(self, dut, record):
        self.dut = dut
        self.record = record
        self.params = load(record)
        self.plant = Plant(self.params)
        self.twin = Logic()
        self.cycle_count = 0
        self.expected = self.twin.outputs()
        self.mismatches = []
        self.history = []
        self.pending = None
        self.outputs = dict(self.expected)
        self.forced_above = None
        self.forced_below = None
        self.window = {"above": 0, "below": 0}
        self.divider_phase = 0.0
        self.divider_held = True

    def rtl_outputs(self):
        dut = self.dut
        values = {name: pin_value(getattr(dut, name)) for name in SCALAR_OUTPUTS}
        values["band"] = pin_value(dut.band)
        values["trim"] = pin_value(dut.trim)
        values["state"] = pin_value(dut.state)
        for name in STATUS_FLOPS:
            values[name] = pin_value(getattr(dut, name))
        ratio = pin_value(dut.ratio)
        values["ratio0"] = None if ratio is None else ratio & 1
        values["ratio1"] = None if ratio is None else ratio >> 1
        return values

    def compare(self):
        actual = self.rtl_outputs()
        for name, value in self.expected.items():
            if actual[name] != value and len(self.mismatches) < 20:
                self.mismatches.append((self.cycle_count, name, actual[name], value))
        return actual

    async def reset(self):
        dut = self.dut
        dut.clk.value = 0
        dut.rst_n.value = 0
        dut.phase.value = 0
        dut.early.value = 0
        dut.above.value = 0
        dut.below.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.we.value = 0
        await Timer(HALF_PERIOD_NS, unit="ns")
        for _ in range(2):
            dut.clk.value = 1
            await Timer(HALF_PERIOD_NS, unit="ns")
            dut.clk.value = 0
            await Timer(HALF_PERIOD_NS, unit="ns")
        dut.rst_n.value = 1
        await Timer(HALF_PERIOD_NS, unit="ns")
        self.outputs = self.compare()

    def write(self, address, value):
        self.pending = (address, value)

    async def cycle(self):
        dut = self.dut
        driven = self.outputs if None not in self.outputs.values() else self.expected
        if self.divider_held and not driven["div_rst"]:
            # count phase: the divider leaves reset this many ring cycles along
            self.plant.count = self.divider_phase
        self.divider_held = bool(driven["div_rst"])
        pins = self.plant.cycle(driven)
        if self.forced_above is not None:
            pins["above"] = self.forced_above
        if self.forced_below is not None:
            pins["below"] = self.forced_below
        self.window = {"above": pins["above"], "below": pins["below"]}
        dut.phase.value = pins["phase"]
        dut.early.value = pins["early"]
        dut.above.value = pins["above"]
        dut.below.value = pins["below"]
        if self.pending is not None:
            self.twin.write(*self.pending)
            dut.addr.value, dut.wdata.value = self.pending
            dut.we.value = 1
            self.pending = None
        self.expected = self.twin.clock(pins["phase"], pins["early"], pins["above"], pins["below"])
        self.cycle_count += 1

        await Timer(HALF_PERIOD_NS, unit="ns")
        dut.clk.value = 1
        await Timer(HALF_PERIOD_NS, unit="ns")
        dut.clk.value = 0
        dut.we.value = 0
        self.outputs = self.compare()
        self.history.append((pins["phase"], pins["early"]))
        return self.outputs

    async def run(self, cycles, until=None):
        """Step up to cycles cycles; with until, stop after the first cycle at which it holds."""
        for _ in range(cycles):
            outputs = await self.cycle()
            if until is not None and until(outputs):
                return True
        return False

    async def read(self, address):
        """Bus read between edges, checked against the twin."""
        self.dut.addr.value = address
        await Timer(0.1, unit="ns")
        actual = pin_value(self.dut.rdata)
        expected = self.twin.read(address)
        if actual != expected and len(self.mismatches) < 20:
            self.mismatches.append((self.cycle_count, f"rdata[{address}]", actual, expected))
        self.dut.addr.value = 0
        return expected

    def check_twin(self):
        assert not self.mismatches, "RTL differs from the twin (cycle, output, rtl, twin): " + \
            ", ".join(str(item) for item in self.mismatches)
