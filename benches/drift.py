#!/usr/bin/env python3
"""Fine-range margin after the die moves away from the conditions it was calibrated at.

Calibrates on the typical process at one temperature and supply (the band nearest
the target at vmid), then reads that band's fine range at the other extremes.
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck  # noqa: E402
import runs  # noqa: E402
from measure import MeasureError  # noqa: E402
from runs import RunError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TARGET = 16 * runs.FREF


def corner_at(folder, temp, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    deck.spiceinit(folder)
    typical = deck.corner("tt")
    (folder / "header.spice").write_text(deck.header(typical, temp, vdd))
    blocks = sorted(path for path in (ROOT / "spice").glob("*.sp") if path.stem != "sigwren")
    (folder / "cells.spice").write_text("".join(path.read_text() for path in blocks))
    os.environ.update(SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                      SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp),
                      SIGNOFF_RFACTOR=str(typical["params"]["rfactor"]), SIGNOFF_CFACTOR=str(typical["params"]["cfactor"]),
                      SIGNOFF_CWIRE=str(typical["params"]["cwire"]), SIGNOFF_CORNER=f"tt_{temp:g}C_{vdd:g}V",
                      SPICE_USERINIT_DIR=str(folder))
    return runs.Corner()


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--folder", type=Path, default=ROOT / "build/drift")
    parser.add_argument("--calibrate", default="-40,0.665", help="temperature and supply of the calibration")
    args = parser.parse_args()
    temp, vdd = (float(value) for value in args.calibrate.split(","))
    target = TARGET

    start = corner_at(args.folder / "calibrate", temp, vdd)
    table = [row[1] for row in runs.band_runs(start)[0]["hz"]]
    band = int(np.argmin([abs(frequency - target) for frequency in table]))
    print(f"calibrated_band = {band}")
    print(f"calibrated_error_pct = {100 * (table[band] / target - 1):.3f}")

    for temp_now, vdd_now in ((125, 0.665), (125, 0.735), (-40, 0.735), (temp, vdd)):
        corner = corner_at(args.folder / f"t{temp_now:g}_v{vdd_now:g}", temp_now, vdd_now)
        low, middle, high = runs.band_runs(corner)[0]["hz"][band]
        name = f"t{temp_now:g}_v{vdd_now * 1000:.0f}".replace("-", "m")
        margin = min(target - low, high - target) / target
        print(f"{name}_low_ghz = {low / 1e9:.4f}")
        print(f"{name}_mid_ghz = {middle / 1e9:.4f}")
        print(f"{name}_high_ghz = {high / 1e9:.4f}")
        print(f"{name}_margin_pct = {100 * margin:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, MeasureError, OSError) as error:
        print(f"drift bench failed: {error}", file=sys.stderr)
        sys.exit(1)
