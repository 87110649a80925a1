import argparse
import json
import math
import sys

import numpy as np

from .params import load

BOLTZMANN = 1.380649e-23
RATIO = 16
LOW_HZ = 1e6
HIGH_HZ = 100e6
OFFSETS = {"pn_1mhz_dbc_hz": 1e6, "pn_10mhz_dbc_hz": 10e6, "pn_100mhz_dbc_hz": 100e6}
SOURCES = ("ring", "vtoi", "bias", "vref", "filter", "sampler", "edges", "buffer")
CAVEAT = ("noise figures are estimates from simulated sensitivities and .noise on transistors (ngspice has no "
          "periodic noise analysis); flicker comes from BSIM-CMG default noise parameters, which the kit's cards leave unset")


def integrate(hz, density, low=LOW_HZ, high=HIGH_HZ):
    """Integral of a one-sided density from low to high, each segment taken as a power law between points."""
    hz = np.asarray(hz, dtype=float)
    density = np.asarray(density, dtype=float)
    if hz.ndim != 1 or hz.shape != density.shape or hz.size < 2:
        raise ValueError("a spectrum needs equal 1-D frequency and density arrays of two or more points")
    if not (np.all(np.isfinite(hz)) and np.all(np.isfinite(density))) or np.any(np.diff(hz) <= 0) or hz[0] <= 0:
        raise ValueError("a spectrum's frequencies must rise and its values be finite")
    if np.any(density < 0):
        raise ValueError("a noise density is negative")
    if not hz[0] <= low < high <= hz[-1] * (1 + 1e-9):
        raise ValueError(f"the spectrum from {hz[0]:.3g} to {hz[-1]:.3g} Hz does not cover {low:.3g} to {high:.3g} Hz")
    total = 0.0
    for index in range(hz.size - 1):
        start, stop = max(hz[index], low), min(hz[index + 1], high)
        if stop <= start:
            continue
        first, last = density[index], density[index + 1]
        if first <= 0 or last <= 0:
            # a zero end: straight line instead of a power law
            slope = (last - first) / (hz[index + 1] - hz[index])
            at = lambda f: first + slope * (f - hz[index])  # noqa: E731
            total += 0.5 * (at(start) + at(stop)) * (stop - start)
            continue
        exponent = math.log(last / first) / math.log(hz[index + 1] / hz[index])
        scale = first / hz[index] ** exponent
        if abs(exponent + 1) < 1e-9:
            total += scale * math.log(stop / start)
        else:
            total += scale * (stop ** (exponent + 1) - start ** (exponent + 1)) / (exponent + 1)
    return total


def loglog(hz, density, at):
    """Density at the frequencies at, interpolated as a power law; zero outside the grid."""
    hz, density, at = np.asarray(hz, float), np.asarray(density, float), np.asarray(at, float)
    floor = np.maximum(density, 1e-300)
    result = np.exp(np.interp(np.log(at), np.log(hz), np.log(floor)))
    result[(at < hz[0]) | (at > hz[-1])] = 0.0
    return result


def folded(hz, density, rate, at):
    """One-sided density of the samples, taken rate times a second, of a noise with the given density."""
    at = np.asarray(at, dtype=float)
    if np.any(at < 0) or np.any(at > rate / 2 * (1 + 1e-9)):
        raise ValueError("a sampled density is defined from 0 to half the sample rate")
    total = loglog(hz, density, at)
    images = int(math.ceil(np.asarray(hz)[-1] / rate)) + 1
    for image in range(1, images + 1):
        total = total + loglog(hz, density, image * rate - at) + loglog(hz, density, image * rate + at)
    return total


def periodic(phase, values, at):
    """Values known at phases of a cycle, linearly interpolated around it at the phases at."""
    phase = np.asarray(phase, dtype=float) % 1.0
    values = np.asarray(values, dtype=float)
    if phase.shape != values.shape or phase.size < 2:
        raise ValueError("a periodic curve needs equal phase and value arrays of two or more points")
    order = np.argsort(phase)
    return np.interp(np.asarray(at, dtype=float) % 1.0, phase[order], values[order], period=1.0)


def ring_coefficients(isf, ring, flicker_scale=1.0):
    """Rate of the ring's timing variance: (white in s^2/s, flicker n and p in s^2 times Hz/s at 1 Hz).

    A noise current i at a node moves the output by h(x) i dt, with h the node's measured sensitivity at
    phase x. White noise adds mean(h^2 S) of timing rate density, summed over nodes. Flicker varies slowly
    against the cycle, so each process adds (mean(h sqrt(S)))^2, n and p devices counted apart."""
    phase = ring["phase"]
    white = flicker_n = flicker_p = 0.0
    nodes = len(isf["s_per_c"])
    if nodes == 0 or any(len(ring[key]) != nodes for key in ("thermal_a2_per_hz", "flicker_n_a2", "flicker_p_a2")):
        raise ValueError("ring noise and sensitivity list different nodes")
    for node in range(nodes):
        h = periodic(isf["phase"][node], isf["s_per_c"][node], phase)
        thermal = np.asarray(ring["thermal_a2_per_hz"][node], dtype=float)
        low_n = np.asarray(ring["flicker_n_a2"][node], dtype=float)
        low_p = np.asarray(ring["flicker_p_a2"][node], dtype=float)
        if min(thermal.min(), low_n.min(), low_p.min()) < 0 or not thermal.size == low_n.size == low_p.size == len(phase):
            raise ValueError("ring noise densities must be non-negative, one a bias point")
        white += float(np.mean(h * h * thermal))
        flicker_n += flicker_scale * float(np.mean(h * np.sqrt(low_n))) ** 2
        flicker_p += flicker_scale * float(np.mean(h * np.sqrt(low_p))) ** 2
    return white, flicker_n, flicker_p


def timing_from_rate(rate, hz):
    """Timing density, s^2/Hz, of a timing error whose rate has the density rate (1/Hz)."""
    hz = np.asarray(hz, dtype=float)
    return rate / (2 * math.pi * hz) ** 2


def sampled_kt_c(temp_k, c1, c2, settle):
    """Variance of the switch noise left on the held node when the track window closes, V^2.

    The switch's noise moves charge between C1 and C2, so across the switch it has the variance kT/Cs of
    the two in series, and the held node keeps the share C1/(C1 + C2) of it. While the held node moves the
    fraction settle of the way to vrc, the difference across the switch settles settle (1 + C2/C1), and
    that fraction sets how much of the old sample's noise is replaced."""
    if temp_k <= 0 or c1 <= 0 or c2 <= 0 or not 0 < settle <= 1:
        raise ValueError("kT/C needs a positive temperature and capacitances and a settle fraction in (0, 1]")
    share = c1 / (c1 + c2)
    # a measured fraction beyond charge sharing's limit is read as a settled difference
    across = min(settle / share, 1.0)
    return BOLTZMANN * temp_k / c2 * share * (1 - (1 - across) ** 2)


def gain_scale(noise, kvco):
    """Factor on the frozen decks' gain from the held node to frequency that brings it onto the tuning
    slope at the lock voltage, taken at the lowest frequency of the noise grid."""
    try:
        gains = np.asarray(noise["vco_input"]["hold_hz_per_v"], dtype=float)
    except (KeyError, TypeError, ValueError):
        raise ValueError("blocks record: the noise entry lacks the held node's gain to frequency") from None
    if gains.ndim != 1 or gains.size == 0 or not np.isfinite(gains[0]) or gains[0] <= 0:
        raise ValueError("blocks record: the held node's gain to frequency must be a list of positive numbers")
    if not math.isfinite(kvco) or kvco == 0:
        raise ValueError("the tuning slope at the lock voltage must be finite and nonzero")
    return abs(kvco) / float(gains[0])


def edge_variance(temp_k, gates, node_f, slew):
    """Timing variance of one divided or reference edge, s^2: kT/C of each switching node over its slew."""
    if temp_k <= 0 or gates < 1 or node_f <= 0 or slew <= 0:
        raise ValueError("edge noise needs a positive temperature, gate count, node capacitance and slew")
    return gates * BOLTZMANN * temp_k / node_f / slew ** 2


def _parts(entry, unit):
    keys = [f"thermal_{unit}", f"flicker_n_{unit}", f"flicker_p_{unit}"]
    if not isinstance(entry, dict) or any(key not in entry for key in keys):
        raise ValueError(f"noise record entry lacks {', '.join(keys)}")
    return [np.asarray(entry[key], dtype=float) for key in keys]


def _density(entry, unit, flicker_scale):
    thermal, flicker_n, flicker_p = _parts(entry, unit)
    return thermal + flicker_scale * (flicker_n + flicker_p)


def spectra(record, loop, hz, flicker_scale=1.0):
    """Output timing density, s^2/Hz, of each source at the frequencies hz: (free-running, closed-loop).

    The ring, V-to-I, bias and vref sources move the ring's frequency and are high-passed by the loop. vrc
    and the held node take their own transfer, and reference and divider edge noise passes as the reference
    does."""
    try:
        noise = record["noise"]
        temp_k = float(record["temp_c"]) + 273.15
    except (KeyError, TypeError, ValueError):
        raise ValueError("blocks record lacks noise or temp_c") from None
    params = load(record)
    hz = np.asarray(hz, dtype=float)
    if np.any(hz <= 0) or np.any(hz > params.fref / 2 * (1 + 1e-9)):
        raise ValueError("noise spectra are defined up to half the reference rate")
    carrier = RATIO * params.fref
    through = np.abs(loop.transfer(hz)) ** 2
    error = np.abs(1 - loop.transfer(hz)) ** 2
    result = {}

    try:
        white, flicker_n, flicker_p = ring_coefficients(noise["isf"], noise["ring"], flicker_scale)
        ring = timing_from_rate(white + (flicker_n + flicker_p) / hz, hz)
        result["ring"] = (ring, ring * error)

        grid = noise["vco_input"]["hz"]
        anchor = gain_scale(noise, loop.kvco) ** 2
        for name in ("vtoi", "bias", "vref"):
            frequency = anchor * loglog(grid, _density(noise["vco_input"][name], "hz2_per_hz", flicker_scale), hz)
            free = timing_from_rate(frequency / carrier ** 2, hz)
            result[name] = (free, free * error)

        vrc = noise["vrc"]
        density = sum(_density(vrc[name], "v2_per_hz", flicker_scale) for name in ("filter", "pwm", "vmid"))
        samples = folded(vrc["hz"], density, params.fref, hz)
        hold = np.abs(loop.hold_transfer(hz)) ** 2
        result["filter"] = (np.zeros_like(hz), samples * params.settle_fraction ** 2 * hold)

        variance = sampled_kt_c(temp_k, params.c1, params.c2, params.settle_fraction)
        result["sampler"] = (np.zeros_like(hz), 2 * variance / params.fref * hold)

        edges = noise["edges"]
        reference = 2 * 10 ** (float(edges["reference_dbc_hz"]) / 10) / (2 * math.pi * params.fref) ** 2
        divider = 2 * edge_variance(temp_k, int(edges["gates"]), float(edges["node_f"]),
                                    float(edges["slew_v_per_s"])) / params.fref
        result["edges"] = (np.full_like(hz, reference), (reference + divider) * through)

        # the buffer's edges follow the loop, so they reach the output unshaped
        output = 2 * edge_variance(temp_k, int(edges["buffer_gates"]), float(edges["node_f"]),
                                   float(edges["buffer_slew_v_per_s"])) / carrier
        result["buffer"] = (np.full_like(hz, output), np.full_like(hz, output))
    except (KeyError, TypeError, IndexError) as error:
        raise ValueError(f"blocks record: noise entry is incomplete ({error!r})") from None
    return result


def lock_loop(record):
    """The sampled loop after calibration at ratio 16, and the calibration's result."""
    from .loop import calibrate, small_signal
    from .plant import Plant

    params = load(record)
    result = calibrate(record, RATIO)
    if not result["locked"]:
        raise ValueError(f"the model does not lock at ratio {RATIO}")
    plant = Plant(params)
    loop = small_signal(params, plant, RATIO, result["band"], result["trim"], result["vlock_v"], result["lock_phase"])
    if not loop.stable():
        raise ValueError("the sampled loop is unstable")
    return loop, result


def figures(record, flicker_scale=1.0, loop=None, points=400):
    """Integrated jitter of each source and in all (ps, 1 to 100 MHz), and closed-loop phase noise."""
    if loop is None:
        loop, _ = lock_loop(record)
    hz = np.geomspace(LOW_HZ, HIGH_HZ, points)
    parts = spectra(record, loop, hz, flicker_scale)
    result = {}
    total = 0.0
    for name in SOURCES:
        variance = integrate(hz, parts[name][1])
        result[f"jitter_{name}_ps"] = 1e12 * math.sqrt(variance)
        total += variance
    result["jitter_ps"] = 1e12 * math.sqrt(total)
    result["noise_gain_scale"] = gain_scale(record["noise"], loop.kvco)
    carrier = RATIO * loop.fref
    closed = sum(parts[name][1] for name in SOURCES)
    for name, offset in OFFSETS.items():
        density = float(loglog(hz, closed, [offset])[0])
        result[name] = 10 * math.log10((2 * math.pi * carrier) ** 2 * density / 2)
    return result


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model.noise", description="Sigwren noise figures")
    parser.add_argument("record", help="blocks record (JSON) with a noise entry")
    parser.add_argument("--flicker-scale", type=float, default=1.0, help="multiply every flicker density")
    args = parser.parse_args()
    try:
        with open(args.record) as handle:
            record = json.load(handle)
        result = figures(record, args.flicker_scale)
    except (OSError, ValueError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    print(CAVEAT)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
