"""Loop filter and vmid tap values as a corner's netlist sets them, evaluated by ngspice."""
import math
import re
import subprocess
from pathlib import Path

from .runs import FAILURE_WORDS, RunError

DEVICES = {
    "r1": "@r.xfilter.r1[resistance]",
    "r2": "@r.xfilter.r2[resistance]",
    "c1": "@c.xfilter.c1[capacitance]",
    "c2": "@c.xsampler.c2[capacitance]",
    "rmid_top": "@r.xladder.rmid_top[resistance]",
    "rmid_bot": "@r.xladder.rmid_bot[resistance]",
    "cmid": "@c.xladder.cmid[capacitance]",
    "vdd": "@vdd[dc]",
}
EXTRA_FAILURES = ("can't find model", "unknown parameter", "not available", "no such device", "undefined")
PRINTED = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")

# The sampler's logic inputs sit at ground, and vpwm is held at ground in place of the PWM driver.
BODY = """
Vdd vdd 0 {vdd}
Vpwm vpwm 0 0
Xfilter vpwm vmid vrc vdd 0 filter
Xladder vmid vref vlo vhi vdd 0 ladder
Xsampler 0 vrc vhold vlo vref vhi 0 0 0 0 vdd 0 sampler
"""


def deck(header, netlist, title):
    """An operating point of the sampler's transistors fails at ff (-40 C), so a 1 ps transient from uic
    sets the circuit up instead. Every value printed is an instance parameter, which no solution moves."""
    prints = "\n".join(f"print {vector}" for vector in DEVICES.values())
    return (f"* sigwren {title}\n{header}{netlist}\n{BODY}.control\ntran 0.1p 1p 0 0.1p uic\n{prints}\n"
            "echo sigwren-finished\n.endc\n.end\n")


def parse(text):
    """Each printed device value by its key; RunError on a missing, repeated or unreadable one."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            found.setdefault(match.group(1).lower(), []).append(match.group(2))
    values = {}
    for key, vector in DEVICES.items():
        printed = found.get(vector, [])
        if len(printed) != 1:
            raise RunError(f"ngspice printed {vector} {len(printed)} times, not once")
        try:
            value = float(printed[0])
        except ValueError:
            raise RunError(f"ngspice printed {vector} as {printed[0]!r}, not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise RunError(f"{vector} is {value!r}, not a positive number")
        values[key] = value
    return values


def entry(values):
    """The record's filter entry: the tap as its Thevenin source and resistance, and its capacitor."""
    top, bottom = values["rmid_top"], values["rmid_bot"]
    return {"r1_ohm": values["r1"], "r2_ohm": values["r2"], "c1_f": values["c1"], "c2_f": values["c2"],
            "rmid_ohm": top * bottom / (top + bottom), "vmid_source_v": values["vdd"] * bottom / (top + bottom),
            "cmid_f": values["cmid"]}


def read(header, netlist, folder, title="filter values"):
    """Runs the value deck in folder and returns the record's filter entry."""
    folder = Path(folder)
    deck_path = folder / "filter_values.sp"
    log = folder / "filter_values.log"
    deck_path.write_text(deck(header, netlist, title))
    try:
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=handle,
                                  stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise RunError("ngspice is not on the path, so the filter values cannot be read") from None
    text = log.read_text(errors="replace")
    words = FAILURE_WORDS + EXTRA_FAILURES
    bad = [line.strip() for line in text.splitlines() if any(word in line.lower() for word in words)]
    if done.returncode or bad:
        raise RunError(f"ngspice failed reading the filter values: {(bad or ['exit code %d' % done.returncode])[0]}")
    if "sigwren-finished" not in text:
        raise RunError("ngspice did not finish reading the filter values")
    return entry(parse(text))
