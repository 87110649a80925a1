#!/usr/bin/env python3
"""Each row's figure and margin at every corner with the sign-off wire load and with it doubled."""
import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

HEADER = ("Row", "Corner", "Limit", "Figure at 1x", "Margin at 1x", "Figure at 2x", "Margin at 2x", "Move")


class ReportError(RuntimeError):
    pass


def read_limits(path):
    """Rows of the limits file as name -> (min, max, unit, stretch), in file order."""
    try:
        spec = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"cannot read limits {path}: {error}") from None
    rows = {}
    for entry in spec:
        name = entry.get("name")
        if not name or ("min" not in entry and "max" not in entry):
            raise ReportError(f"{path}: row {name!r} has no name or no limit")
        rows[name] = (entry.get("min"), entry.get("max"), entry.get("unit", ""), bool(entry.get("stretch")))
    if not rows:
        raise ReportError(f"{path}: no rows")
    return rows


def read_values(path):
    """Figures of one sim or sign-off run as (row, corner) -> [values]. The corner drops any --at suffix."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from None
    values = {}
    for number, line in enumerate(lines, start=2):
        try:
            row, where, value = line["row"], line["where"], float(line["value"])
        except (KeyError, TypeError, ValueError):
            raise ReportError(f"{path}:{number}: unreadable line {line}") from None
        if not row or not where or not math.isfinite(value):
            raise ReportError(f"{path}:{number}: unreadable line {line}")
        values.setdefault((row, where.split()[0]), []).append(value)
    if not values:
        raise ReportError(f"{path}: no figures")
    return values


def margin(value, low, high):
    """Distance from the nearer limit, positive inside."""
    distances = []
    if low is not None:
        distances.append(value - low)
    if high is not None:
        distances.append(high - value)
    return min(distances)


def worst(values, low, high):
    """The value with the least margin."""
    return min(values, key=lambda value: margin(value, low, high))


def limit_text(low, high, unit):
    parts = []
    if low is not None:
        parts.append(f"at least {low:g}")
    if high is not None:
        parts.append(f"at most {high:g}")
    return " and ".join(parts) + (f" {unit}" if unit else "")


def table(limits, single, double, corners):
    """Table lines, and the rows whose margin is negative with the doubled load."""
    lines, lost = [], []
    for name, (low, high, unit, stretch) in limits.items():
        for corner in corners:
            first, second = single.get((name, corner)), double.get((name, corner))
            if first is None and second is None:
                continue
            cells = [name + (" (stretch)" if stretch else ""), corner, limit_text(low, high, unit)]
            figures = []
            for values in (first, second):
                if values is None:
                    cells += ["no figure", ""]
                    figures.append(None)
                else:
                    value = worst(values, low, high)
                    cells += [f"{value:.4g}", f"{margin(value, low, high):.3g}"]
                    figures.append(value)
            cells.append("" if None in figures else f"{figures[1] - figures[0]:+.3g}")
            if figures[1] is None or margin(figures[1], low, high) < 0:
                lost.append(f"{name} at {corner}")
            lines.append(cells)
    return lines, lost


def render(lines, header=HEADER):
    """An RST grid table."""
    rows = [header] + [tuple(line) for line in lines]
    widths = [max(len(row[column]) for row in rows) for column in range(len(header))]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"

    def text(row):
        return "| " + " | ".join(cell.ljust(width) for cell, width in zip(row, widths)) + " |"
    out = [rule, text(rows[0]), rule.replace("-", "=")]
    for row in rows[1:]:
        out += [text(row), rule]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--single", required=True, help="values.csv of the sign-off run at the sign-off wire load")
    parser.add_argument("--double", required=True, action="append",
                        help="values.csv of a run with every wire load doubled; repeat for runs of other benches")
    parser.add_argument("--single-name", help="how the header names the sign-off run (default its path)")
    parser.add_argument("--double-name", help="how the header names the doubled runs (default their paths)")
    parser.add_argument("--limits", default="signoff/sigwren.limits.toml")
    parser.add_argument("--corners", default="tt,ss,ff")
    args = parser.parse_args(argv)
    limits = read_limits(args.limits)
    single, double = read_values(args.single), {}
    for path in args.double:
        for key, values in read_values(path).items():
            double.setdefault(key, []).extend(values)
    lines, lost = table(limits, single, double, args.corners.split(","))
    if not lines:
        raise ReportError("no row has a figure in either run")
    print(".. generated by studies/wireload.py (make wireload) from the runs named below")
    print()
    single_name = args.single_name or args.single
    double_name = args.double_name or ", ".join(args.double)
    print(f"Figures at the sign-off wire load (0.15 fF) are from {single_name}. Figures with every wire load doubled")
    print(f"(0.30 fF) are from {double_name}. Both are as signoff printed them. Where a row has several values at a")
    print("corner (one for each ratio), the one nearest its limit is given. A margin is the distance from the limit,")
    print("positive when the row is met.")
    print()
    print(render(lines))
    print()
    print("Rows with a negative margin or no figure at 2x: " + (", ".join(lost) if lost else "none") + ".")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ReportError as error:
        print(f"wireload: {error}", file=sys.stderr)
        sys.exit(1)
