import math
from dataclasses import dataclass

TAPS = ("vlo", "vmid", "vref", "vhi")
BAND_COUNT = 32
MEASURED_TRIMS = (8, 16, 31)
WINDOW_FRACTION = 0.09


@dataclass(frozen=True)
class Params:
    corner: str
    vdd: float
    fref: float
    vlo: float
    vmid: float
    vref: float
    vhi: float
    band_trim: int
    band_vhold: tuple
    band_hz: tuple
    tuning_band: int | None
    tuning_vhold: tuple | None
    tuning_hz: dict | None
    detector_phase: tuple
    detector_vhold: tuple
    detector_vrc: tuple
    delay: float
    pulse: float
    settle_fraction: float
    track_tau: float
    r1: float
    r2: float
    c1: float
    c2: float
    rmid: float
    vmid_source: float
    cmid: float

    @property
    def period(self):
        return 1 / self.fref

    @property
    def alpha(self):
        return self.r2 / (self.r1 + self.r2)

    @property
    def window_low(self):
        """Lower drift-tracking tap of the window comparators."""
        return self.vmid - WINDOW_FRACTION * self.vdd

    @property
    def window_high(self):
        return self.vmid + WINDOW_FRACTION * self.vdd

    @property
    def pole(self):
        """Rate of vrc in 1/s with the PWM driver on and vmid held still."""
        return (self.r1 + self.r2) / (self.r1 * self.r2 * self.c1)


def _name(path):
    return "".join(f"[{key}]" if isinstance(key, int) else f".{key}" for key in path).lstrip(".")


def _field(record, path):
    value = record
    for key in path:
        if isinstance(key, int) and isinstance(value, list) and key < len(value):
            value = value[key]
        elif isinstance(key, str) and isinstance(value, dict) and key in value:
            value = value[key]
        else:
            raise ValueError(f"blocks record lacks {_name(path)}")
    return value


def _number(record, *path, positive=False):
    value = _field(record, path)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"blocks record: {_name(path)} is not a finite number ({value!r})")
    if positive and value <= 0:
        raise ValueError(f"blocks record: {_name(path)} must be positive ({value!r})")
    return float(value)


def _numbers(record, *path, length=None, least=1, positive=False):
    values = _field(record, path)
    name = _name(path)
    if not isinstance(values, list) or len(values) < least or (length is not None and len(values) != length):
        wanted = f"{length}" if length is not None else f"at least {least}"
        raise ValueError(f"blocks record: {name} must be a list of {wanted} numbers")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"blocks record: {name} holds {value!r}, not a finite number")
        if positive and value <= 0:
            raise ValueError(f"blocks record: {name} holds {value!r}, not a positive number")
    return tuple(float(value) for value in values)


def _rising(values, name):
    if any(b <= a for a, b in zip(values, values[1:])):
        raise ValueError(f"blocks record: {name} must rise strictly")


def _tuning(record):
    if "tuning" not in record:
        return None, None, None
    band = _number(record, "tuning", "band")
    if band != int(band) or not 0 <= band < BAND_COUNT:
        raise ValueError(f"blocks record: tuning.band {band!r} is not a band code")
    vhold = _numbers(record, "tuning", "vhold_v", least=7)
    _rising(vhold, "tuning.vhold_v")
    curves = {}
    for trim in MEASURED_TRIMS:
        hz = _numbers(record, "tuning", "hz", str(trim), length=len(vhold), positive=True)
        curves[trim] = hz
    return int(band), vhold, curves


def load(record):
    """Check a blocks record and return its parameters; ValueError names the first bad key."""
    if not isinstance(record, dict):
        raise ValueError("blocks record is not a JSON object")
    corner = _field(record, ("corner",))
    if not isinstance(corner, str) or not corner:
        raise ValueError("blocks record: corner is not a name")

    taps = {name: _number(record, "taps_v", name, positive=True) for name in TAPS}
    if not taps["vlo"] < taps["vmid"] < taps["vhi"] or not taps["vlo"] < taps["vref"] < taps["vhi"]:
        raise ValueError("blocks record: taps_v must hold vlo < vmid, vref < vhi")

    trim = _number(record, "bands", "trim")
    if trim != int(trim) or not 1 <= trim < 32:
        raise ValueError(f"blocks record: bands.trim {trim!r} is not a trim code")
    band_vhold = _numbers(record, "bands", "vhold_v", length=3)
    _rising(band_vhold, "bands.vhold_v")
    rows = _field(record, ("bands", "hz"))
    if not isinstance(rows, list) or len(rows) != BAND_COUNT:
        raise ValueError(f"blocks record: bands.hz must hold {BAND_COUNT} rows")
    band_hz = tuple(_numbers(record, "bands", "hz", code, length=3, positive=True) for code in range(BAND_COUNT))
    for code, row in enumerate(band_hz):
        _rising(row, f"bands.hz[{code}]")

    phase = _numbers(record, "detector", "phase", least=3)
    _rising(phase, "detector.phase")
    if phase[0] <= 0 or phase[-1] >= 1:
        raise ValueError("blocks record: detector.phase must lie between 0 and 1")
    detector_vhold = _numbers(record, "detector", "vhold_v", length=len(phase))
    _rising(detector_vhold, "detector.vhold_v")
    detector_vrc = _numbers(record, "detector", "vrc_v", length=len(phase))

    vdd = _number(record, "vdd_v", positive=True)
    vmid_source = _number(record, "filter", "vmid_source_v", positive=True)
    if vmid_source >= vdd:
        raise ValueError(f"blocks record: filter.vmid_source_v {vmid_source!r} lies above vdd_v")

    settle = _number(record, "sampler", "settle_fraction", positive=True)
    if settle > 1:
        raise ValueError(f"blocks record: sampler.settle_fraction {settle!r} exceeds 1")
    tuning_band, tuning_vhold, tuning_hz = _tuning(record)

    return Params(
        corner=corner,
        vdd=vdd,
        fref=_number(record, "fref_hz", positive=True),
        band_trim=int(trim), band_vhold=band_vhold, band_hz=band_hz,
        tuning_band=tuning_band, tuning_vhold=tuning_vhold, tuning_hz=tuning_hz,
        detector_phase=phase, detector_vhold=detector_vhold, detector_vrc=detector_vrc,
        delay=_number(record, "sampler", "delay_ps") * 1e-12,
        pulse=_number(record, "sampler", "pulse_ps", positive=True) * 1e-12,
        settle_fraction=settle,
        track_tau=_number(record, "sampler", "tau_ps", positive=True) * 1e-12,
        r1=_number(record, "filter", "r1_ohm", positive=True),
        r2=_number(record, "filter", "r2_ohm", positive=True),
        c1=_number(record, "filter", "c1_f", positive=True),
        c2=_number(record, "filter", "c2_f", positive=True),
        rmid=_number(record, "filter", "rmid_ohm", positive=True),
        vmid_source=vmid_source,
        cmid=_number(record, "filter", "cmid_f", positive=True),
        **taps,
    )
