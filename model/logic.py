"""Cycle-exact twin of the calibration logic in rtl/sigwren_logic.sv."""

JOHNSON = (0b00000, 0b00001, 0b00011, 0b00111, 0b01111,
           0b11111, 0b11110, 0b11100, 0b11000, 0b10000)
JOHNSON_INDEX = {code: index for index, code in enumerate(JOHNSON)}

RESET, BIAS, PRESET, SEARCH, TRIM, CLOSE, WATCH, LOCKED = range(8)
STATE_NAMES = ("reset", "bias", "preset", "search", "trim", "close", "watch", "locked")

CTRL, BAND, TRIM_REGISTER, STATUS = range(4)

BIAS_CYCLES = 24
PRESET_CYCLES = 16
SETTLE_CYCLES = 4
SEARCH_WINDOW = 16
SEARCH_STEP = SETTLE_CYCLES + SEARCH_WINDOW
TRIM_WINDOW = 144
TRIM_SIDE_START = SETTLE_CYCLES + TRIM_WINDOW
TRIM_COMPUTE = 2 * TRIM_SIDE_START
TRIM_CYCLES = TRIM_COMPUTE + 6
CLOSE_CYCLES = 32
LOCK_RUN = 64
LOSS_SPAN = 64
DRIFT_RUN = 32
INSIDE_RUN = 64
LOWEST_BAND = 0
HIGHEST_BAND = 31
STEP_COUNT_LIMIT = 255

# ratio field as the divider pins read it, 3 divides by 16 like 1
RATIO_N = {0: 15, 1: 16, 2: 17, 3: 16}

# target count difference over the trim window in 32nds of a count (81 N / 32 counts)
D_TARGET_32NDS = {15: 1215, 16: 1296, 17: 1377}

# largest accepted band error in counts of the trim window at vref, floor(0.92 * 81 N / 32)
FINE_WINDOW = {15: 34, 16: 37, 17: 39}


def johnson_index(code):
    return JOHNSON_INDEX.get(code, 0)


def search_target(ratio):
    return 4 * RATIO_N[ratio]


def trim_numerator(d_target, difference, side_high):
    """256 D times the ratio of new to old scale: the proportional step times 11/8 (down) or 3/2 (up) above vref, 3/4 below."""
    if side_high and 32 * difference > d_target:
        return 11 * d_target - 96 * difference
    if side_high:
        return 12 * d_target - 128 * difference
    return 6 * d_target + 64 * difference


def divide_bits(remainder, quotient, divisor, first_bit, last_bit):
    for bit in range(first_bit, last_bit - 1, -1):
        if remainder >= divisor << bit:
            remainder -= divisor << bit
            quotient |= 1 << bit
    return remainder, quotient


class Registers:
    def __init__(self):
        self.sync1 = 0
        self.sync2 = 0
        self.previous = 0
        self.state = RESET
        self.timer = 0
        self.step = 0
        self.count = 0
        self.count_mid = 0
        self.count_final = 0
        self.band_final = 0
        self.side_high = 0
        self.numerator = 0
        self.remainder = 0
        self.divisor = 0
        self.quotient = 0
        self.overflow = 0
        self.run = 0
        self.quiet = 0
        self.ratio = 1
        self.band_override_enable = 0
        self.trim_override_enable = 0
        self.band_override_active = 0
        self.trim_override_active = 0
        self.band_override = 16
        self.trim_override = 16
        self.band = 16
        self.trim = 16
        self.lost = 0
        self.cal_fail = 0
        self.band_fail = 0
        self.above_sync1 = 0
        self.above_sync2 = 0
        self.below_sync1 = 0
        self.below_sync2 = 0
        self.above_run = 0
        self.below_run = 0
        self.step_enable = 0
        self.step_pending = 0
        self.steps = 0
        self.last_up = 0
        self.inside_run = INSIDE_RUN
        self.decode(RESET, 0, 0)

    def decode(self, state, timer, side_high):
        self.div_rst = int(state in (RESET, BIAS))
        self.bias_en = int(state != RESET)
        self.cal = int(state <= TRIM)
        self.loop_en = int(state >= CLOSE)
        side = state == TRIM and TRIM_SIDE_START <= timer < TRIM_COMPUTE
        self.sel_mid = int(state in (PRESET, SEARCH) or (state == TRIM and not side))
        self.sel_hi = int(side and side_high)
        self.sel_lo = int(side and not side_high)
        self.lock = int(state == LOCKED)

    def copy(self):
        other = Registers.__new__(Registers)
        other.__dict__.update(self.__dict__)
        return other


class Logic:
    def __init__(self):
        self.registers = Registers()
        self.pending = None

    def write(self, address, value):
        self.pending = (address & 3, value & 0xFFFF)

    def read(self, address):
        r = self.registers
        address &= 3
        if address == CTRL:
            return (r.ratio | r.band_override_enable << 2 | r.trim_override_enable << 3
                    | r.step_enable << 5)
        if address == BAND:
            return r.band_override | r.band << 8
        if address == TRIM_REGISTER:
            return r.trim_override | r.trim << 8
        return (r.lock | r.lost << 1 | r.cal_fail << 2 | r.step_pending << 3 | r.state << 4
                | r.steps << 8)

    def outputs(self):
        r = self.registers
        return {"band": r.band, "trim": r.trim, "ratio0": r.ratio & 1, "ratio1": r.ratio >> 1,
                "cal": r.cal, "div_rst": r.div_rst, "bias_en": r.bias_en, "loop_en": r.loop_en,
                "sel_lo": r.sel_lo, "sel_mid": r.sel_mid, "sel_hi": r.sel_hi, "lock": r.lock,
                "lost": r.lost, "cal_fail": r.cal_fail, "state": r.state,
                "step_pending": r.step_pending, "steps": r.steps}

    def clock(self, phase, early, above=0, below=0):
        r = self.registers
        n = r.copy()
        early = int(early) & 1
        n.sync1 = int(phase) & 31
        n.sync2 = r.sync1
        n.previous = r.sync2
        n.above_sync1 = int(above) & 1
        n.above_sync2 = r.above_sync1
        n.below_sync1 = int(below) & 1
        n.below_sync2 = r.below_sync1

        # frequency count
        advance = (johnson_index(r.sync2) - johnson_index(r.previous)) % 10
        legal = r.sync2 in JOHNSON_INDEX
        total = r.count + advance
        target = search_target(r.ratio)
        number = RATIO_N[r.ratio]

        # register writes
        restart = False
        clear_lost = False
        if self.pending is not None:
            address, value = self.pending
            self.pending = None
            if address == CTRL:
                ratio = value & 3
                restart = ratio != r.ratio or bool(value >> 4 & 1)
                n.ratio = ratio
                n.band_override_enable = value >> 2 & 1
                n.trim_override_enable = value >> 3 & 1
                n.step_enable = value >> 5 & 1
            elif address == BAND:
                n.band_override = value & 31
            elif address == TRIM_REGISTER:
                n.trim_override = value & 31
            else:
                clear_lost = bool(value >> 1 & 1)

        # sequencer
        state = r.state
        timer = r.timer + 1
        calibrating = r.state in (SEARCH, TRIM)
        lose = False

        if r.state == RESET:
            state, timer = BIAS, 0

        elif r.state == BIAS:
            if r.timer == BIAS_CYCLES - 1:
                state, timer = PRESET, 0

        elif r.state == PRESET:
            n.count = 0
            n.step = 0
            if r.timer == PRESET_CYCLES - 1:
                timer = 0
                n.band_override_active = r.band_override_enable
                n.trim_override_active = r.trim_override_enable
                if r.trim_override_enable:
                    n.trim = r.trim_override
                if r.band_override_enable:
                    n.band = r.band_override
                    state = CLOSE if r.trim_override_enable else TRIM
                else:
                    n.band = 16
                    state = SEARCH

        elif r.state == SEARCH:
            counting = r.timer >= SETTLE_CYCLES
            n.count = total if counting else 0
            if r.timer == SEARCH_STEP - 1:
                timer = 0
                n.count = 0
                n.step = r.step + 1
                slow = total < target
                if r.step < 4:
                    bit = 16 >> r.step
                    kept = r.band if slow else r.band & ~bit
                    n.band = kept | bit >> 1
                elif r.step == 4:
                    n.count_final = total
                    n.band_final = r.band
                    n.band = min(r.band + 1, 31) if slow else r.band - 1
                else:
                    if abs(total - target) >= abs(r.count_final - target):
                        n.band = r.band_final
                    state = TRIM

        elif r.state == TRIM:
            if SETTLE_CYCLES <= r.timer < TRIM_SIDE_START or \
                    TRIM_SIDE_START + SETTLE_CYCLES <= r.timer < TRIM_COMPUTE:
                n.count = total
            if r.timer == TRIM_SIDE_START - 1:
                n.count_mid = total
                n.count = 0
                n.side_high = int(total < 9 * target)
                if not r.band_override_active and abs(total - 9 * target) > FINE_WINDOW[number]:
                    n.cal_fail = 1
                    n.band_fail = 1
                if r.trim_override_active:
                    state, timer = CLOSE, 0
            elif r.timer == TRIM_COMPUTE:
                difference = r.count - r.count_mid if r.side_high else r.count_mid - r.count
                numerator = trim_numerator(D_TARGET_32NDS[number], difference, r.side_high)
                n.numerator = numerator if difference > 0 and numerator > 0 else 0
                n.divisor = 128 * difference if difference > 0 else 0
                n.overflow = int(difference <= 0)
                n.quotient = 0
            elif r.timer == TRIM_COMPUTE + 1:
                n.remainder = r.trim * r.numerator
            elif r.timer == TRIM_COMPUTE + 2:
                if r.remainder >= r.divisor << 6:
                    n.overflow = 1
                n.remainder, n.quotient = divide_bits(r.remainder, r.quotient, r.divisor, 5, 4)
            elif r.timer == TRIM_COMPUTE + 3:
                n.remainder, n.quotient = divide_bits(r.remainder, r.quotient, r.divisor, 3, 2)
            elif r.timer == TRIM_COMPUTE + 4:
                n.remainder, n.quotient = divide_bits(r.remainder, r.quotient, r.divisor, 1, 0)
            elif r.timer == TRIM_CYCLES - 1:
                rounded = (r.quotient + 1) >> 1
                if r.overflow or rounded > 31:
                    n.trim = 31
                    n.cal_fail = 1
                elif rounded < 1:
                    n.trim = 1
                    n.cal_fail = 1
                else:
                    n.trim = rounded
                state, timer = CLOSE, 0

        elif r.state == CLOSE:
            if r.timer == CLOSE_CYCLES - 1:
                state, timer = WATCH, 0
                n.run = 0

        elif r.state == WATCH:
            timer = 0
            good = advance == 1 and not early
            n.run = (r.run + 1) & 63 if good else 0
            if good and r.run == LOCK_RUN - 1 and not r.band_fail:
                state = LOCKED
                n.quiet = LOSS_SPAN - 1

        else:
            timer = 0
            bad = advance != 1
            if early or (bad and r.quiet <= LOSS_SPAN - 2):
                lose = True
            elif bad:
                n.quiet = 0
            else:
                n.quiet = min(r.quiet + 1, LOSS_SPAN - 1)

        if calibrating and not legal:
            n.cal_fail = 1

        # restart and loss of lock
        if clear_lost:
            n.lost = 0
        if lose:
            n.lost = 1
        if lose or (restart and r.state >= PRESET):
            state, timer = PRESET, 0
            n.count = 0
            n.step = 0
        if state == PRESET and timer == 0:
            n.cal_fail = 0
            n.band_fail = 0
            n.steps = 0
            n.inside_run = INSIDE_RUN

        # drift tracking
        high = r.above_sync2 and not r.below_sync2
        low = r.below_sync2 and not r.above_sync2
        tracking = r.state == LOCKED and state == LOCKED
        n.above_run = min(r.above_run + 1, DRIFT_RUN - 1) if tracking and high else 0
        n.below_run = min(r.below_run + 1, DRIFT_RUN - 1) if tracking and low else 0
        step_up = tracking and high and r.above_run == DRIFT_RUN - 1
        step_down = tracking and low and r.below_run == DRIFT_RUN - 1
        movable = r.step_enable and not r.band_override_active
        settled = r.inside_run == INSIDE_RUN
        raise_band = step_up and movable and r.band != HIGHEST_BAND and (settled or r.last_up)
        lower_band = step_down and movable and r.band != LOWEST_BAND and (settled or not r.last_up)
        n.step_pending = int((step_up or step_down) and not (raise_band or lower_band))
        if r.inside_run != INSIDE_RUN and not (state == PRESET and timer == 0):
            n.inside_run = r.inside_run + 1 if not (r.above_sync2 or r.below_sync2) else 0
        if raise_band or lower_band:
            n.band = r.band + 1 if raise_band else r.band - 1
            n.steps = min(r.steps + 1, STEP_COUNT_LIMIT)
            n.above_run = 0
            n.below_run = 0
            n.last_up = int(raise_band)
            n.inside_run = 0

        n.state = state
        n.timer = timer
        n.decode(state, timer, n.side_high)
        self.registers = n
        return self.outputs()
