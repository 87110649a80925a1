#!/usr/bin/env python3
"""The noise view against the transistors at ss: FM tones injected at vn and read from the ring's edges."""
import argparse
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import noise_runs, runs, waves
from measure.runs import RunError
from measure.waves import MeasureError
from studies import band_step

CORNER = "ss"
TONES = (1e6, 10e6)
CURRENT = 10e-6
TONE_START = 2e-9
SETTLE = 2e-9
STOP = 60e-9
INSTANTS = 4


def tone_source(tone_hz):
    return f"Iinject 0 vn SIN(0 {CURRENT:.4e} {tone_hz:.6e} {TONE_START:.4e})\n"


def transfer(corner, name, body, hz):
    """Complex v(frequency) per ampere of Iinject at each frequency of an AC run. An AC run names its scale
    frequency, which hides the node of that name, so the node is read through a copy."""
    table = corner.folder / f"{name}.txt"
    table.unlink(missing_ok=True)
    points = " ".join(f"{value:.6e}" for value in hz)
    control = (".control\nset wr_singlescale\nset wr_vecnames\n"
               + "".join(f"ac lin 1 {value:.6e} {value:.6e}\nlet real{index} = real(v(copy))\n"
                         f"let imag{index} = imag(v(copy))\nwrdata {name}_{index}.txt real{index} imag{index}\n"
                         for index, value in enumerate(hz))
               + "echo sigwren-finished\n.endc\n")
    deck = corner.folder / f"{name}.sp"
    deck.write_text(f"* sigwren {name} at {corner.name} ({points} Hz)\n{corner.header}{corner.netlist}\n{corner.top}\n"
                    f"{body}Ecopy copy 0 frequency 0 1\n{control}.end\n")
    log = corner.folder / f"{name}.log"
    with open(log, "w") as handle:
        code = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, stdout=handle,
                              stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    bad = [line for line in text.splitlines() if any(word in line.lower() for word in runs.FAILURE_WORDS)]
    if code or bad or "sigwren-finished" not in text:
        raise RunError(f"ngspice failed in {name}: {(bad or ['exit code %d or no finish' % code])[0].strip()}")
    result = []
    for index in range(len(hz)):
        path = corner.folder / f"{name}_{index}.txt"
        try:
            row = np.loadtxt(path, skiprows=1, ndmin=2)[0]
        except (OSError, ValueError, IndexError):
            raise MeasureError(f"{path} holds no AC result") from None
        if row.size < 3 or not np.all(np.isfinite(row)):
            raise MeasureError(f"{path} holds no finite AC result")
        result.append(complex(row[-2], row[-1]))
    return np.array(result)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="blocks record at ss with the noise entry")
    parser.add_argument("--out", default="build/noise_check", help="folder of the runs")
    args = parser.parse_args()

    from model import noise as model_noise
    record = json.loads(Path(args.record).read_text())
    if record.get("corner") != CORNER or "noise" not in record:
        raise ValueError(f"{args.record} is not a blocks record at {CORNER} with a noise entry")
    entry = record["noise"]
    loop, _ = model_noise.lock_loop(record)
    scale = model_noise.gain_scale(entry, loop.kvco)
    corner = band_step.corner_at(CORNER, Path(args.out).resolve())
    band, trim, vlock, start = entry["band"], entry["trim"], entry["vhold_v"], entry["hold_start_v"]

    # the ring with and without the tones
    body = noise_runs.lock_body(corner, band, trim, start)
    vectors = ["v(clk_p)", "v(vhold)", "v(vn)", "v(vp)"] + [f"v({node})" for node in noise_runs.RING_NODES]
    jobs = [("check_reference", body, vectors, STOP)]
    jobs += [(f"check_tone{index}", body + tone_source(tone), ["v(clk_p)", "v(vhold)"], STOP)
             for index, tone in enumerate(TONES)]
    tables = corner.run_all(jobs)
    half = corner.vdd / 2
    rises = [waves.crossings(data["time"], data["v(clk_p)"], half, "rise") for data in tables]
    held = [waves.average(data["time"], data["v(vhold)"], TONE_START, STOP) for data in tables]
    if max(abs(value - vlock) for value in held) > noise_runs.HOLD_TOLERANCE:
        raise RunError(f"the held node sits at {held} V, not at the lock voltage {vlock:.4f} V")

    # the noise view's chain on the frozen decks
    data = tables[0]
    times, _ = noise_runs.cycle_instants(rises[0], TONE_START, INSTANTS)
    kn, kp = entry["sensitivity"]["vn_hz_per_v"], entry["sensitivity"]["vp_hz_per_v"]
    frozen = []
    for number, at in enumerate(times):
        volts = [float(np.interp(at, data["time"], data[f"v({node})"])) for node in noise_runs.RING_NODES]
        body = noise_runs.frozen_body(corner, band, trim, vlock, volts, kn, kp, hold_ac=0) + "Iinject 0 vn DC 0 AC 1\n"
        frozen.append(transfer(corner, f"check_frozen{number}", body, TONES))
    unanchored = np.mean(frozen, axis=0)

    # measured against predicted
    phasor = -1j * CURRENT
    result = {"run": str(corner.folder), "band": band, "trim": trim, "vlock_v": vlock, "held_v": held,
              "kvco_ghz_per_v": loop.kvco / 1e9, "gain_scale": scale, "current_a": CURRENT, "tones": []}
    print(f"blocks record {args.record}: band {band}, trim {trim}, lock voltage {vlock:.4f} V, held "
          f"{min(held):.4f} to {max(held):.4f} V, gain scale {scale:.4f}")
    for tone, rise, raw in zip(TONES, rises[1:], unanchored):
        measured = noise_runs.tone_deviation(rise, rises[0], tone, TONE_START, TONE_START + SETTLE, STOP - SETTLE)
        predicted = scale * raw * phasor
        ratio = measured / predicted
        row = {"tone_hz": tone, "measured_hz": abs(measured), "predicted_hz": abs(predicted),
               "unanchored_hz": abs(raw * phasor), "ratio": abs(ratio),
               "phase_deg": math.degrees(math.atan2(ratio.imag, ratio.real))}
        result["tones"].append(row)
        print(f"tone {tone / 1e6:g} MHz: measured {abs(measured) / 1e6:.4f} MHz, "
              f"predicted {abs(predicted) / 1e6:.4f} MHz (unanchored {row['unanchored_hz'] / 1e6:.4f} MHz), "
              f"ratio {row['ratio']:.4f}, phase {row['phase_deg']:+.2f} deg")
    (corner.folder / "noise_check.json").write_text(json.dumps(result, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, MeasureError, ValueError, OSError, KeyError) as error:
        print(f"noise check failed: {error!r}", file=sys.stderr)
        sys.exit(1)
