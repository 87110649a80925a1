#!/usr/bin/env python3
"""The routed logic's power at the typical corner, read from a flow bench run, as the record the loop bench adds."""
import argparse
import json
import math
import re
import sys

FIGURE = re.compile(r"^\s*logic_power_mw\s*=\s*(\S+)\s*$")


class RecordError(Exception):
    pass


def read_power(text):
    """The one logic_power_mw that a flow bench run printed, in mW."""
    found = [match.group(1) for match in map(FIGURE.match, text.splitlines()) if match]
    if len(found) != 1:
        raise RecordError(f"expected one logic_power_mw line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise RecordError(f"logic_power_mw is not a number: {found[0]}") from None
    if not math.isfinite(value) or value <= 0:
        raise RecordError(f"logic_power_mw must be a positive power, not {value}")
    return value


def record(text, run):
    return {"generator": "make logic-power (studies/logic_power.py)", "run": run,
            "logic_power_mw": read_power(text)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="what signoff sim printed for the flow bench")
    parser.add_argument("--run", required=True, help="the run that printed it, named in the record")
    args = parser.parse_args()
    try:
        with open(args.output) as handle:
            print(json.dumps(record(handle.read(), args.run), indent=1))
    except (OSError, RecordError) as error:
        print(f"logic power: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
