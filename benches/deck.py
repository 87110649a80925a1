#!/usr/bin/env python3
"""Run a bench deck by hand at one corner of the signoff configuration.

The deck is written as signoff expects one: a title line, no models, and the
blocks instantiated by name. This adds the corner's header and every block in
spice/, runs ngspice in its own folder and prints the figures it printed.
"""
import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*(?!Stack\b)([A-Za-z_]\w*)\s*=\s*(\S+)")
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                     r"no such command|unable to open|too (few|many) parameters", re.I)


def corner(name):
    limits = tomllib.loads((ROOT / "signoff/sigwren.limits.toml").read_text())
    for entry in limits["corner"]:
        if entry["name"] == name:
            return entry
    raise SystemExit(f"deck: no corner {name}")


def header(entry, temp=None, vdd=None):
    models = Path(os.environ["PDK_ROOT"]) / f"asap7/models/ngspice/7nm_{entry['process'].upper()}.pm"
    lines = [f".include {models}", f".temp {entry['temp'] if temp is None else temp}",
             f".param vdd={entry['vdd'] if vdd is None else vdd}"]
    lines += [f".param {key}={value}" for key, value in entry["params"].items()]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    pdk = os.environ["PDK_ROOT"]
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, help="override the corner's temperature")
    parser.add_argument("--vdd", type=float, help="override the corner's supply")
    parser.add_argument("--dir", type=Path, help="run folder (default build/deck/NAME/CORNER)")
    parser.add_argument("--blocks", help="comma-separated blocks to include (default every spice/*.sp)")
    args = parser.parse_args()

    entry = corner(args.corner)
    folder = args.dir or ROOT / "build/deck" / args.deck.stem / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    body = args.deck.read_text().split("\n", 1)
    paths = sorted((ROOT / "spice").glob("*.sp"))
    if args.blocks:
        paths = [ROOT / "spice" / f"{name}.sp" for name in args.blocks.split(",")]
    blocks = "".join(f".include {path}\n" for path in paths)
    deck = folder / "run.sp"
    deck.write_text(f"{body[0]}\n{header(entry, args.temp, args.vdd)}{blocks}{body[1]}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    (folder / "run.log").write_text(done.stdout + done.stderr)
    failures = [line for line in (done.stdout + done.stderr).splitlines() if FAILURE.search(line)]
    for line in done.stdout.splitlines():
        if FIGURE.match(line):
            print(line.strip())
    if failures or done.returncode:
        print(f"deck: ngspice failed in {folder}: {(failures or ['exit code %d' % done.returncode])[0]}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
