#!/usr/bin/env python3
"""Each row of the ring, prescaler, reach and duty benches with the junction estimate at 1x and at 2x."""
import argparse
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

from studies import wireload
from studies.wireload import ReportError

HEADER = ("Row", "Source", "Corner", "Limit", "Figure at 1x", "Margin at 1x", "Figure at 2x", "Margin at 2x", "Move")
DECKS = ("ring", "prescaler")
CORNERS = ("tt", "ss", "ff")
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
STATUS_LINE = re.compile(r"^exit status (\d+)$")
SCALE_LINE = re.compile(r"^\.param junction_scale\s*=\s*(\S+)\s*$", re.M)

# The ring deck prints the blocks bench's band-table figures under the same names.
DECK_FOR_BENCH = {"blocks": "ring", "prescaler": "prescaler"}

# design rules of the blocks, judged beside the specification's rows
RULES = [
    {"name": "band_step", "figure": "blocks.step_max_pct", "max": 6.0, "unit": "%"},
    {"name": "mc_window", "figure": "prescaler.mc_window_cycles", "min": 1.5, "unit": "cycles"},
]
BENCHES = ("blocks", "prescaler", "reach", "duty")
# the blocks bench's figures that the ring deck prints too
RING_FIGURES = ("ring_low_ghz", "ring_high_ghz", "band_overlap_mhz", "step_max_pct")


def read_rows(paths):
    """Rows of the configuration and its limits whose figure comes from one of BENCHES, and the design rules,
    as name -> (bench, figure, min, max, unit, corners), in file order."""
    entries = []
    for path in paths:
        try:
            entries += tomllib.loads(Path(path).read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ReportError(f"cannot read {path}: {error}") from None
    rows = {}
    for entry in entries + RULES:
        name, figure = entry.get("name"), entry.get("figure", "")
        if not name or "." not in figure or ("min" not in entry and "max" not in entry):
            raise ReportError(f"row {name!r} has no name, figure or limit")
        bench, quantity = figure.split(".", 1)
        if bench in BENCHES and (bench != "blocks" or quantity in RING_FIGURES):
            rows[name] = (bench, quantity, entry.get("min"), entry.get("max"), entry.get("unit", ""),
                          tuple(entry.get("corners", CORNERS)))
    return rows


def read_deck(path):
    """Figures of one deck run as name -> value; None when the run failed or left no exit status."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        return None
    statuses = [int(match.group(1)) for match in map(STATUS_LINE.match, lines) if match]
    if not statuses or statuses[-1] != 0:
        return None
    figures = {}
    for line in lines:
        match = FIGURE_LINE.match(line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise ReportError(f"{path}: unreadable figure {line!r}") from None
            if not math.isfinite(value):
                raise ReportError(f"{path}: unreadable figure {line!r}")
            figures[match.group(1)] = value
    return figures


def tree_scale(folder):
    """The junction scale that the tree in this run folder used, from the copy of its rule."""
    try:
        text = (Path(folder) / "junction.sp").read_text()
    except OSError as error:
        raise ReportError(f"cannot read the junction rule of {folder}: {error}") from None
    found = SCALE_LINE.findall(text)
    if not found:
        raise ReportError(f"{folder}/junction.sp sets no junction_scale")
    return float(found[-1])


def read_run(folder):
    """Every figure of one scale's runs as (bench, figure, corner) -> [values], and the runs that failed."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ReportError(f"no run folder {folder}")
    figures, failed, missing = {}, [], []
    for deck in DECKS:
        for corner in CORNERS:
            path = folder / f"{deck}_{corner}.txt"
            if not path.exists():
                missing.append(f"{deck} deck at {corner}")
                continue
            values = read_deck(path)
            if values is None:
                failed.append(f"{deck} deck at {corner}")
                continue
            for name, value in values.items():
                figures[(deck, name, corner)] = [value]
    for csv in sorted(folder.glob("signoff*/spec/values.csv")):
        # a bench that failed leaves the header alone, and its log says why
        if len(csv.read_text().strip().splitlines()) == 1:
            failed.append(f"{csv.parent.parent.name} (no figures)")
            continue
        for (row, corner), values in wireload.read_values(csv).items():
            figures.setdefault(("row", row, corner), []).extend(values)
    if not figures:
        raise ReportError(f"{folder}: no figures from any run")
    return figures, failed, missing


def lookup(figures, name, bench, quantity, corner):
    """A row's values and where they come from: signoff's own for the row, or else the figure of the same name
    from the block deck that stands for its bench."""
    if ("row", name, corner) in figures:
        return figures[("row", name, corner)], f"{bench} bench"
    deck = DECK_FOR_BENCH.get(bench)
    if (deck, quantity, corner) in figures:
        return figures[(deck, quantity, corner)], f"{deck} deck"
    return None, None


def table(rows, single, double):
    """Table lines, the rows with a negative margin or no figure at 2x, and the rows with no figure at all."""
    lines, lost, absent = [], [], []
    for name, (bench, quantity, low, high, unit, corners) in rows.items():
        for corner in corners:
            (first, source), (second, other) = (lookup(single, name, bench, quantity, corner),
                                                lookup(double, name, bench, quantity, corner))
            if first is None and second is None:
                absent.append(f"{name} at {corner}")
                continue
            cells = [name, source or other, corner, wireload.limit_text(low, high, unit)]
            picked = []
            for values in (first, second):
                if values is None:
                    cells += ["no figure", ""]
                    picked.append(None)
                else:
                    value = wireload.worst(values, low, high)
                    cells += [f"{value:.4g}", f"{wireload.margin(value, low, high):.3g}"]
                    picked.append(value)
            cells.append("" if None in picked else f"{picked[1] - picked[0]:+.3g}")
            if picked[1] is None or wireload.margin(picked[1], low, high) < 0:
                lost.append(f"{name} at {corner}")
            lines.append(cells)
    return lines, lost, absent


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--single", required=True, help="run folder with the junction estimate as drawn")
    parser.add_argument("--double", required=True, help="run folder with every junction area and perimeter doubled")
    parser.add_argument("--revision", required=True, help="revision of the tree that was run")
    parser.add_argument("--how", default="run by ``make junctions``", help="how the runs were made, for the report")
    parser.add_argument("--limits", action="append", default=None,
                        help="limits and configuration files (default the locked limits and the configuration)")
    args = parser.parse_args(argv)
    limits = args.limits or ["signoff/sigwren.limits.toml", "signoff/sigwren.toml"]
    scales = (tree_scale(args.single), tree_scale(args.double))
    if scales != (1.0, 2.0):
        raise ReportError(f"the runs used junction scales {scales[0]:g} and {scales[1]:g}, not 1 and 2")
    rows = read_rows(limits)
    (single, single_failed, single_missing), (double, double_failed, double_missing) = (read_run(args.single),
                                                                                         read_run(args.double))
    lines, lost, absent = table(rows, single, double)
    if not lines:
        raise ReportError("no row has a figure in either run")

    print(".. generated by studies/junctions.py (make junctions)")
    print()
    print("Junction report")
    print("===============")
    print()
    print(textwrap.fill(
        f"Every figure is from the schematic at revision {args.revision}, {args.how}. The ring and prescaler rows "
        "come from their block decks (``decks/ring.sp`` and ``decks/prescaler.sp`` through ``measure.deck``), and "
        "the reach and duty rows from the sign-off's reach and duty benches. At 1x every device carries the areas "
        "and perimeters of the per-fin rule with BSIM-CMG's default coefficients (CJS 5e-4 F/m², CJSWS 5e-10 "
        "F/m). At 2x the rule's junction_scale is 2 in a copy of the tree, which doubles every area and "
        "perimeter, so the capacitance equals that of CJS 1e-3 F/m² and CJSWS 1e-9 F/m, and the area and "
        "sidewall junction leakage doubles too. The band step and the mc window are design rules of the ring and "
        "the prescaler, the rest are rows of the sign-off. Where a row has several values at a corner, the one "
        "nearest its limit is given. A margin is the distance from the limit, positive when the row is met.",
        width=110, break_long_words=False, break_on_hyphens=False))
    print()
    print(wireload.render(lines, HEADER))
    print()
    print("Rows with a negative margin or no figure at 2x: " + (", ".join(lost) if lost else "none") + ".")
    for scale, failed, missing in (("1x", single_failed, single_missing), ("2x", double_failed, double_missing)):
        if failed:
            print(f"Runs that failed at {scale}: {', '.join(failed)}.")
        if missing:
            print(f"Deck runs not made at {scale}: {', '.join(missing)}.")
    if absent:
        print(f"Rows with no figure at either scale: {', '.join(absent)}.")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ReportError as error:
        print(f"junctions: {error}", file=sys.stderr)
        sys.exit(1)
