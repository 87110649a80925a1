#!/usr/bin/env python3
"""Run a bench deck by hand at one corner of the signoff configuration.

The deck is written as signoff expects one: a title line, no models, and the
blocks instantiated by name. This adds the corner's header, every block in
spice/ and the shared bench inverter, runs ngspice in its own folder and prints
the figures it printed.
"""
import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INVERTER = ROOT / "decks/inverter.sp"
FIGURE = re.compile(r"^\s*(?!Stack\b)([A-Za-z_]\w*)\s*=\s*(\S+)")
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                     r"no such command|unable to open|too (few|many) parameters", re.I)


def corners():
    return tomllib.loads((ROOT / "signoff/sigwren.limits.toml").read_text())["corner"]


def corner(name):
    for entry in corners():
        if entry["name"] == name:
            return entry
    raise SystemExit(f"deck: no corner {name}")


def header(entry, temp=None, vdd=None, rfactor=None, cfactor=None, extra=None):
    models = Path(os.environ["PDK_ROOT"]) / f"asap7/models/ngspice/7nm_{entry['process'].upper()}.pm"
    lines = [f".include {models}", f".temp {entry['temp'] if temp is None else temp}",
             f".param vdd={entry['vdd'] if vdd is None else vdd}"]
    params = {**entry["params"]}
    if rfactor is not None:
        params["rfactor"] = rfactor
    if cfactor is not None:
        params["cfactor"] = cfactor
    params.update(extra or {})
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    pdk = os.environ["PDK_ROOT"]
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")


def run(path, folder, head, blocks=None):
    """Runs the deck under head in folder; returns its figures, its failure lines and the CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    body = Path(path).read_text().split("\n", 1)
    rule = ROOT / "spice/junction.sp"
    paths = sorted(set((ROOT / "spice").glob("*.sp")) - {rule})
    if blocks is not None:
        paths = [ROOT / "spice" / f"{name}.sp" for name in blocks]
    paths.append(INVERTER)
    included = "".join(f".include {block}\n" for block in paths)
    deck = folder / "run.sp"
    # the rule goes ahead of the header, so that a junction_scale given there wins over its default
    deck.write_text(f"{body[0]}\n.include {rule}\n{head}{included}{body[1] if len(body) > 1 else ''}")
    out, err = folder / "run.out", folder / "run.err"
    with open(out, "w") as stdout, open(err, "w") as stderr:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=stdout, stderr=stderr,
                                   env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    printed, warned = out.read_text(errors="replace"), err.read_text(errors="replace")
    (folder / "run.log").write_text(printed + warned)
    out.unlink()
    err.unlink()
    figures = [match.groups() for match in map(FIGURE.match, printed.splitlines()) if match]
    failures = [line.strip() for line in (printed + warned).splitlines() if FAILURE.search(line)]
    if code and not failures:
        failures = [f"exit code {code}"]
    return figures, failures, usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", default="tt", help="corner, and the process of its devices")
    parser.add_argument("--temp", type=float, help="override the corner's temperature")
    parser.add_argument("--vdd", type=float, help="override the corner's supply")
    parser.add_argument("--rfactor", type=float, help="override the corner's resistor scale")
    parser.add_argument("--cfactor", type=float, help="override the corner's capacitor scale")
    parser.add_argument("--dir", type=Path, help="run folder (default build/deck/NAME/CORNER)")
    parser.add_argument("--blocks", help="comma-separated blocks to include (default every spice/*.sp)")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                        help="one more parameter, for example junction_scale=2")
    args = parser.parse_args()
    extra = {}
    for item in args.param:
        name, _, value = item.partition("=")
        if not name or not value:
            raise SystemExit(f"deck: --param wants NAME=VALUE, not {item!r}")
        extra[name] = value

    entry = corner(args.corner)
    folder = args.dir or ROOT / "build/deck" / args.deck.stem / args.corner
    head = header(entry, args.temp, args.vdd, args.rfactor, args.cfactor, extra)
    figures, failures, _ = run(args.deck, folder, head, args.blocks.split(",") if args.blocks else None)
    for name, value in figures:
        print(f"{name} = {value}")
    if failures:
        print(f"deck: ngspice failed in {folder}: {failures[0]}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
