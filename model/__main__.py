import argparse
import json
import sys

from . import noise
from .loop import evaluate, lines, point_lines


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model", description="Sigwren loop model figures")
    parser.add_argument("record", help="blocks record (JSON) of one corner")
    args = parser.parse_args()
    try:
        with open(args.record) as handle:
            record = json.load(handle)
        figures = evaluate(record)
        noise_figures = noise.figures(record) if "noise" in record else {}
    except (OSError, ValueError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    for line in lines(figures) + point_lines(figures):
        print(line)
    if noise_figures:
        print(noise.CAVEAT)
    for name, value in noise_figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
