import math

from .detector import Detector, sample_instant
from .network import Network
from .oscillator import Oscillator


def divide_ratio(outputs):
    """N = 2M + S of the swallow counter, with M = 8 when ratio0 or ratio1 is high and S = 1 unless ratio0 is."""
    if outputs["cal"]:
        return 4
    program = 8 if outputs["ratio0"] or outputs["ratio1"] else 7
    swallow = 0 if outputs["ratio0"] else 1
    return 2 * program + swallow


def johnson_step(code):
    """Next state of the self-correcting Johnson counter of spice/johnson.sp (bit 0 is phase0)."""
    p = [(code >> bit) & 1 for bit in range(5)]
    following = [1 - p[4], p[0], p[1], p[2] & (p[1] | p[3]), p[3]]
    return sum(bit << index for index, bit in enumerate(following))


class Plant:
    """The analog part of Sigwren, one reference cycle a call.

    Test hooks: frequency_scale multiplies every band's frequency, forced_early and forced_phase
    replace the pins that the logic reads, and next_edge_at places the next divided edge.
    trip_upper and trip_lower move the window comparators' trip points from their taps, as mismatch does.
    """

    def __init__(self, params, phase_code=0, vhold=None, vrc=None, vmid=None):
        self.params = params
        self.oscillator = Oscillator(params)
        self.detector = Detector(params)
        self.instant = sample_instant(params)
        self.filters_of = None
        self.vhold = params.vmid if vhold is None else vhold
        self.vrc = params.vmid if vrc is None else vrc
        self.vmid = self.filters_now()[0].settled_vmid(self.vrc) if vmid is None else vmid
        self.up = False
        self.dn = False
        self.early = 0
        self.johnson = phase_code
        self.count = 0.0
        self.time = 0.0
        self.edges = []
        self.frequency_scale = 1.0
        self.forced_early = None
        self.forced_phase = None
        self.next_edge_at = None
        self.trip_upper = 0.0
        self.trip_lower = 0.0

    def ring_frequency(self, outputs):
        if not outputs["bias_en"]:
            return 0.0
        hz = self.oscillator.frequency(outputs["band"], outputs["trim"], self.vhold)
        return self.frequency_scale * hz

    def filters_now(self):
        """The filter with the PWM driver off and on, rebuilt whenever params is replaced."""
        if self.filters_of is not self.params:
            self.filters = (Network(self.params, False), Network(self.params, True))
            self.filters_of = self.params
        return self.filters

    # filter between events
    def advance_filter(self, driven, duration):
        if duration <= 0:
            return
        vpwm = self.params.vdd if driven and self.up else 0.0
        self.vrc, self.vmid = self.filters_now()[int(driven)].advance(self.vrc, self.vmid, vpwm, duration)

    # track switch, C2 sharing charge with C1
    def sample(self):
        params = self.params
        step = params.settle_fraction * (self.vrc + self.detector.offset(self.vrc) - self.vhold)
        self.vhold += step
        self.vrc -= step * params.c2 / params.c1

    def preset(self, outputs):
        taps = [tap for select, tap in (("sel_lo", self.params.vlo), ("sel_mid", self.params.vref),
                                        ("sel_hi", self.params.vhi)) if outputs[select]]
        if taps:
            self.vhold = sum(taps) / len(taps)
        return bool(taps)

    def divided_edge(self, at):
        self.edges.append(self.time + at)
        self.johnson = johnson_step(self.johnson)
        self.count = 0.0
        if self.up:
            self.up = False
        else:
            self.dn = True

    def cycle(self, outputs):
        period = self.params.period
        loop = bool(outputs["loop_en"])
        running = not outputs["div_rst"]

        # reference edge, where the window comparators decide
        above = int(self.vhold > self.params.window_high + self.trip_upper)
        below = int(self.vhold < self.params.window_low + self.trip_lower)
        self.early = int(self.dn)
        if self.dn:
            self.dn = False
        else:
            self.up = True

        sampled = self.preset(outputs) or not loop
        ratio = divide_ratio(outputs)
        hz = self.ring_frequency(outputs)
        if not running:
            self.count = 0.0
            self.next_edge_at = None

        now = 0.0
        while True:
            edge = math.inf
            if self.next_edge_at is not None:
                edge = self.next_edge_at
            elif running and hz > 0:
                edge = now + max(ratio - self.count, 0.0) / hz
            window = math.inf if sampled else self.instant
            later = min(edge, window, period)
            self.advance_filter(loop, later - now)
            if running and self.next_edge_at is None:
                self.count += hz * (later - now)
            now = later
            if edge <= window and edge < period:
                self.next_edge_at = None
                self.divided_edge(now)
            elif window < period:
                self.sample()
                sampled = True
                hz = self.ring_frequency(outputs)
            else:
                break

        if self.next_edge_at is not None:
            self.next_edge_at -= period
        self.time += period
        early = self.early if self.forced_early is None else self.forced_early
        phase = self.johnson if self.forced_phase is None else self.forced_phase
        return {"phase": phase, "early": early, "above": above, "below": below}
