#!/usr/bin/env python3
"""Every block deck and the blocks bench at the crossings of the corners' ranges, outside CI."""
import argparse
import json
import math
import os
import re
import subprocess
import sys
import textwrap
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import model
from measure import deck

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build/crossings"
CWIRE = 0.15e-15
TARGET_HZ = 16 * 312.5e6
JOBS = 2

CROSSINGS = {
    "ss_cold": {"process": "ss", "temp": -40, "vdd": 0.665, "rfactor": 1.2, "cfactor": 1.1},
    "ff_hot_low": {"process": "ff", "temp": 125, "vdd": 0.665, "rfactor": 0.8, "cfactor": 0.9},
    "ff_slow_passives": {"process": "ff", "temp": -40, "vdd": 0.735, "rfactor": 1.2, "cfactor": 1.1},
    "ss_fast_passives": {"process": "ss", "temp": 125, "vdd": 0.665, "rfactor": 0.8, "cfactor": 0.9},
}
NO_PASSIVES = ("johnson", "pfd", "prescaler", "swallow")
DECKS = ("bias", "buffer", "johnson", "pfd", "prescaler", "ring", "sampler", "swallow", "vtoi", "vtoi_ring", "window")


def crossing_header(crossing):
    entry = {"process": crossing["process"], "temp": crossing["temp"], "vdd": crossing["vdd"],
             "params": {"rfactor": crossing["rfactor"], "cfactor": crossing["cfactor"], "cwire": CWIRE}}
    return deck.header(entry)


def present_decks():
    return [name for name in DECKS
            if (ROOT / "decks" / f"{name}.sp").exists() and (name != "window" or (ROOT / "spice/window.sp").exists())]


# runs

def run_deck(bench, crossing, folder):
    figures, failures, cpu = deck.run(ROOT / "decks" / f"{bench}.sp", folder, crossing_header(crossing))
    return {"figures": figures, "failures": failures, "cpu_s": cpu}


def run_blocks(name, crossing, folder):
    """The blocks bench outside signoff, with the environment that signoff would give it."""
    folder.mkdir(parents=True, exist_ok=True)
    deck.spiceinit(folder)
    (folder / "header.spice").write_text(crossing_header(crossing))
    cells = sorted(path for path in (ROOT / "spice").glob("*.sp") if path.stem not in ("sigwren", "junction"))
    (folder / "cells.spice").write_text("".join(path.read_text() for path in cells))
    environment = {**os.environ, "SIGNOFF_HEADER": str(folder / "header.spice"),
                   "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_DIR": str(folder),
                   "SIGNOFF_CORNER": name, "SIGNOFF_PROCESS": crossing["process"],
                   "SIGNOFF_VDD": str(crossing["vdd"]), "SIGNOFF_TEMP": str(crossing["temp"]),
                   "SIGNOFF_RFACTOR": str(crossing["rfactor"]), "SIGNOFF_CFACTOR": str(crossing["cfactor"]),
                   "SIGNOFF_CWIRE": str(CWIRE), "SPICE_USERINIT_DIR": str(folder), "SIGWREN_WORKERS": "1"}
    log = folder / "bench.log"
    with open(log, "w") as handle:
        process = subprocess.Popen([sys.executable, "-m", "benches.blocks_bench"], cwd=ROOT, env=environment,
                                   stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    figures = [match.groups() for match in map(deck.FIGURE.match, text.splitlines()) if match]
    failures = [line.strip() for line in text.splitlines() if "failed" in line.lower() or "traceback" in line.lower()]
    if code and not failures:
        failures = [f"exit code {code}"]
    return {"figures": figures, "failures": failures, "cpu_s": usage.ru_utime + usage.ru_stime}


def job(name, bench):
    crossing = CROSSINGS[name]
    folder = FOLDER / name / bench
    started = time.time()
    try:
        if bench == "blocks":
            result = run_blocks(name, crossing, folder)
        else:
            result = run_deck(bench, crossing, folder)
    except (OSError, KeyError) as error:
        result = {"figures": [], "failures": [f"{bench} did not run: {error}"], "cpu_s": 0.0}
    result.update(crossing=name, bench=bench, wall_s=time.time() - started)
    (FOLDER / name / f"{bench}.json").write_text(json.dumps(result, indent=1) + "\n")
    print(f"{name} {bench}: {len(result['figures'])} figures, {len(result['failures'])} failure lines, "
          f"{result['cpu_s']:.0f} s CPU", flush=True)
    return result


def at_corner(crossing):
    """Whether the crossing's devices, temperature and supply are those of a sign-off corner."""
    keys = ("process", "temp", "vdd")
    return any(tuple(entry[key] for key in keys) == tuple(crossing[key] for key in keys) for entry in deck.corners())


def run_all(crossings, benches, resume=False):
    """Every blocks run goes first, since it gives the specification rows. The ring deck follows the other
    decks, since the blocks bench measures the same band table. Last come the decks of blocks without a
    scaled resistor or capacitor at a crossing that differs from a sign-off corner in its passives alone,
    because there they repeat that corner but for the testbench's own wire capacitors."""
    def rank(pair):
        crossing, bench = pair
        later = 2 if bench in NO_PASSIVES and at_corner(CROSSINGS[crossing]) else int(bench == "ring")
        return bench != "blocks", later, crossings.index(crossing), benches.index(bench)

    jobs = sorted(((crossing, bench) for crossing in crossings for bench in benches), key=rank)
    if resume:
        jobs = [(crossing, bench) for crossing, bench in jobs if not (FOLDER / crossing / f"{bench}.json").exists()]
    for crossing in crossings:
        (FOLDER / crossing).mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return list(pool.map(lambda pair: job(*pair), jobs))



# figures and limits

SPEC_ROWS = ("ring_low", "ring_high", "band_overlap", "bandwidth_low", "bandwidth_high", "peaking", "lock_time", "jitter")
POINT_ROWS = ("tap_bandwidth_low", "tap_bandwidth_high", "tap_peaking", "rail_bandwidth_low", "rail_bandwidth_high",
              "rail_peaking")
MODEL_ROWS = (("band_16", "Model band at N = 16", None), ("trim_16", "Model trim at N = 16", None),
              ("locked_16", "Model locks at N = 16", 1))
PRESET_NS = 16 * 3.2
BIAS_SETTLE_NS = 24 * 3.2

# The divider decks take their top frequency from the supply alone, which a crossing does not follow,
# so their limit is the fastest ring that the blocks run counts at the same crossing.
DECK_RULES = {
    "bias": [{"figure": "settle_1pct_ns", "max": BIAS_SETTLE_NS, "unit": "ns"}],
    "buffer": [{"figure": r"duty_[pn]_pct", "name": "duty_p_pct and duty_n_pct", "min": 47, "max": 53, "unit": "%"}],
    "johnson": [{"figure": "edges_to_legal_max", "max": 10},
                {"figure": "cycle_length", "min": 10, "max": 10},
                {"figure": "one_bit_steps", "min": 1},
                {"figure": "count_errors", "max": 0}],
    "pfd": [{"figure": "duty_97", "over": "duty_95", "name": "duty_97", "limit": "above duty_95", "unit": "%"},
            {"figure": "early_ref_first", "max": 0},
            {"figure": "early_fb_first", "min": 1}],
    "prescaler": [{"figure": "fmax_ghz", "min": "fastest", "unit": "GHz"},
                  {"figure": r"ratio_mc0_\w+", "name": "ratio_mc0", "min": 2, "max": 2},
                  {"figure": r"ratio_mc1_\w+", "name": "ratio_mc1", "min": 3, "max": 3},
                  {"figure": "mc_window_cycles", "min": 1.5}],
    "ring": [{"figure": "ring_high_ghz", "min": 5.4, "unit": "GHz"},
             {"figure": "ring_low_ghz", "max": 4.6, "unit": "GHz"},
             {"figure": "band_overlap_mhz", "min": 0, "unit": "MHz"},
             {"figure": "monotonic", "min": 1},
             {"figure": "failures", "max": 0}],
    "sampler": [{"figure": "preset_ns", "max": PRESET_NS, "unit": "ns"}],
    "swallow": [{"figure": "f_top_ghz", "min": "fastest", "unit": "GHz"},
                {"figure": r"n_r15(_top)?(_min|_max)?", "name": "n_r15", "min": 14.95, "max": 15.05},
                {"figure": r"n_r16(_top)?(_min|_max)?", "name": "n_r16", "min": 15.95, "max": 16.05},
                {"figure": r"n_r17(_top)?(_min|_max)?", "name": "n_r17", "min": 16.95, "max": 17.05},
                {"figure": r"n_cal(_top)?(_min|_max)?", "name": "n_cal", "min": 3.95, "max": 4.05},
                {"figure": r"mc_delay_(\w+)", "under": r"vco_period_\1", "name": "mc_delay",
                 "limit": "under vco_period"}],
    "vtoi": [{"figure": "gm_us", "unit": "uS"}],
    "vtoi_ring": [{"figure": "slope_deviation_t16_pct", "max": 25, "unit": "%"}],
    "window": [{"figure": r"kick_(upper|lower)_held_mv", "name": "kick_held_mv", "max": 0.1, "unit": "mV"},
               {"figure": r"(upper|lower)_delay_(rise|fall)_ps", "name": "delay_ps", "max": 3200, "unit": "ps"}],
}


NAN_NODE = re.compile(r"^\S+\s+-?nan\s+-?nan\s*$", re.M)


class Missing(ValueError):
    pass


def numbers(pairs):
    """Printed (name, text) pairs as name to list of floats; text that is not a number reads as nan."""
    values = {}
    for name, text in pairs:
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        values.setdefault(name, []).append(value)
    return values


def matching(values, pattern):
    found = [(name, value) for name, items in values.items() if re.fullmatch(pattern, name) for value in items]
    if not found:
        raise Missing(f"{pattern} not printed")
    return found


def worst(values, low=None, high=None):
    """The value furthest outside or nearest to the limits, and whether every value meets them."""
    if not values or any(math.isnan(value) for value in values):
        return math.nan, False
    if low is not None and high is not None:
        pick = max(values, key=lambda value: abs(value - (low + high) / 2))
    elif low is not None:
        pick = min(values)
    elif high is not None:
        pick = max(values)
    else:
        pick = values[0]
    met = all((low is None or value >= low) and (high is None or value <= high) for value in values)
    return pick, met


def paired(values, rule):
    """A figure against its partner (over: must exceed it, under: must stay below it); returns the worst."""
    pattern, partner = rule["figure"], rule.get("over") or rule["under"]
    sign = 1 if "over" in rule else -1
    margins = []
    for name, value in matching(values, pattern):
        other = re.sub(pattern, partner, name) if "\\" in partner else partner
        if other not in values:
            raise Missing(f"{other} not printed")
        margins += [(sign * (value - reference), value) for reference in values[other]]
    if any(math.isnan(margin) for margin, _ in margins):
        return math.nan, False
    margin, value = min(margins)
    return value, margin > 0


def judge_rule(values, rule, fastest=None):
    """One rule on a deck's figures: the worst figure and whether it is met. A missing figure raises Missing."""
    if "over" in rule or "under" in rule:
        return paired(values, rule)
    low, high = rule.get("min"), rule.get("max")
    if low == "fastest":
        if fastest is None:
            raise Missing("no fastest ring from the blocks run")
        low = fastest
    return worst([value for _, value in matching(values, rule["figure"])], low, high)


def judge_deck(result, rules, fastest=None):
    """A deck's first figure and its verdict: met, missed (with the figures that missed) or failed."""
    if result is None:
        return {"figure": None, "verdict": "not run"}
    if result["failures"]:
        return {"figure": None, "verdict": "failed", "line": result["failures"][0], "lines": result["failures"]}
    values = numbers(result["figures"])
    if not values:
        return {"figure": None, "verdict": "failed", "line": "no figures printed"}
    judged = []
    for rule in rules:
        try:
            judged.append(judge_rule(values, rule, fastest))
        except Missing as error:
            return {"figure": None, "verdict": "failed", "line": str(error)}
    missed = [rule.get("name", rule["figure"]) for rule, (_, met) in zip(rules, judged) if not met]
    return {"figure": judged[0][0], "unit": rules[0].get("unit", ""), "verdict": "missed" if missed else "met",
            "missed": missed}


def spec_limits(path=ROOT / "signoff/sigwren.limits.toml"):
    rows = {entry["name"]: entry for entry in tomllib.loads(Path(path).read_text())["spec"]}
    return {name: rows[name] for name in SPEC_ROWS}


def project_rows(path=ROOT / "signoff/sigwren.toml"):
    rows = {entry["name"]: entry for entry in tomllib.loads(Path(path).read_text()).get("spec", [])}
    missing = [name for name in POINT_ROWS if name not in rows]
    if missing:
        raise ValueError(f"{shown(path)} lacks the rows {', '.join(missing)}")
    return {name: rows[name] for name in POINT_ROWS}


def lock_point_result(crossing):
    """The loop model on the blocks record of the crossing, as a bench result whose figures include the worst
    bandwidth and peaking at the drift taps and at vlo and vhi."""
    if load(crossing, "blocks") is None:
        return None
    path = FOLDER / crossing / "blocks" / "blocks.json"
    try:
        figures = model.evaluate(json.loads(path.read_text()))
    except (OSError, ValueError) as error:
        return {"figures": [], "failures": [f"model on {shown(path)}: {error}"]}
    return {"figures": [(name, f"{value:.6g}") for name, value in figures.items()], "failures": []}


def worst_point(result, row):
    """Where the worst figure of a lock-point row lies, as 'POINT, N RATIO'; None if no point gives it."""
    group, quantity = row["name"].split("_", 1)
    quantity = "peaking_db" if quantity == "peaking" else "bandwidth_mhz"
    values = numbers(result["figures"])
    figure = judge_spec(result, row)["figure"]
    points = model.loop.POINT_GROUPS[group]
    for name, items in values.items():
        for point in points:
            for ratio in model.loop.RATIOS:
                if name == f"{quantity}_{point}_{ratio}" and figure in items:
                    return f"{point}, N {ratio}"
    return None


def judge_spec(result, row):
    """A specification row on the blocks bench's figures, every printed value judged."""
    if result is None:
        return {"figure": None, "verdict": "not run"}
    if result["failures"]:
        return {"figure": None, "verdict": "failed", "line": result["failures"][0]}
    name = row["figure"].split(".", 1)[1]
    values = numbers(result["figures"]).get(name)
    if not values:
        return {"figure": None, "verdict": "failed", "line": f"{name} not printed"}
    figure, met = worst(values, row.get("min"), row.get("max"))
    return {"figure": figure, "unit": row.get("unit", ""), "verdict": "met" if met else "missed"}


def search_bands(middle, target=TARGET_HZ):
    """The bands that the binary search and the neighbour compare count at vmid, on a measured table."""
    code, visited = 0, []
    for weight in (16, 8, 4, 2, 1):
        trial = code + weight
        visited.append(trial)
        if middle[trial] <= target:
            code = trial
    if code < 31:
        visited.append(code + 1)
    return visited


def fastest_ghz(folder, result):
    """The fastest ring that calibration counts: the searched bands at vmid, or the model's band at vhi."""
    try:
        table = json.loads((folder / "blocks.json").read_text())["bands"]["hz"]
        band = int(numbers(result["figures"])["band_16"][0])
        middle = [row[1] for row in table]
        return max([middle[code] for code in search_bands(middle)] + [table[band][2]]) / 1e9
    except (OSError, KeyError, IndexError, ValueError, TypeError):
        return None


# table

def limit_text(rule=None, row=None):
    if row is not None:
        rule = {"min": row.get("min"), "max": row.get("max"), "unit": row.get("unit", "")}
        name = ""
    else:
        name = rule.get("name", rule["figure"]) + " "
    unit = f" {rule['unit']}" if rule.get("unit") else ""
    low, high = rule.get("min"), rule.get("max")
    if "limit" in rule:
        return f"{name}{rule['limit']}"
    if low == "fastest":
        return f"{name}at least the fastest ring"
    if low is not None and high is not None:
        return f"{name}{low:g}{unit}" if low == high else f"{name}{low:g} to {high:g}{unit}"
    if low is not None:
        return f"{name}at least {low:g}{unit}"
    if high is not None:
        return f"{name}at most {high:g}{unit}"
    return f"{name}printed"


def evidence(verdict, log=None):
    """The first error line, the simulator's stop where the bench's own line came first, and any NaN."""
    text = verdict["line"]
    stops = [line for line in verdict.get("lines", []) if re.search(r"timestep too small|aborted", line, re.I)]
    if stops and stops[0] != text:
        text += f" (ngspice: {stops[0]})"
    if log is not None and log.exists() and NAN_NODE.search(log.read_text(errors="replace")):
        text += ", with NaN node voltages"
    return text


def cell(verdict, notes, where, log=None):
    if verdict["verdict"] == "not run":
        return "not run"
    if verdict["verdict"] == "failed":
        notes.append(f"{where}: {evidence(verdict, log)}")
        return f"failed [{len(notes)}]"
    figure = verdict["figure"]
    text = "" if figure is None else ("nan" if math.isnan(figure) else f"{figure:.4g}")
    if verdict["verdict"] == "missed" and verdict.get("missed"):
        notes.append(f"{where}: missed {', '.join(verdict['missed'])}")
        return f"{text} missed [{len(notes)}]".strip()
    return f"{text} {verdict['verdict']}".strip() if verdict["verdict"] != "info" else text


def load(crossing, bench):
    path = FOLDER / crossing / f"{bench}.json"
    if not path.exists():
        return None
    result = json.loads(path.read_text())
    if not isinstance(result.get("figures"), list) or not isinstance(result.get("failures"), list):
        raise ValueError(f"{path} is not a crossings result")
    return result


def table(crossings, decks):
    """The rows of the table and the notes that its cells point to."""
    limits = spec_limits()
    notes, rows = [], []
    blocks = {crossing: load(crossing, "blocks") for crossing in crossings}
    fastest = {crossing: blocks[crossing] and fastest_ghz(FOLDER / crossing / "blocks", blocks[crossing])
               for crossing in crossings}
    for name in SPEC_ROWS:
        row = limits[name]
        cells = []
        for crossing in crossings:
            verdict = judge_spec(blocks[crossing], row)
            if verdict["verdict"] == "missed":
                verdict["missed"] = [name]
            cells.append(cell(verdict, notes, f"{crossing}, {name}"))
        rows.append([f"{row['about']} ({row['figure'].split('.')[1]})", limit_text(row=row)] + cells)
    points = {crossing: lock_point_result(crossing) for crossing in crossings}
    for name, row in project_rows().items():
        cells = []
        for crossing in crossings:
            verdict = judge_spec(points[crossing], row)
            if verdict["verdict"] == "missed":
                verdict["missed"] = [f"{name} at {worst_point(points[crossing], row)}"]
            cells.append(cell(verdict, notes, f"{crossing}, {name}"))
        rows.append([f"{row['about']} ({row['figure'].split('.')[1]})", limit_text(row=row)] + cells)
    for name, about, low in MODEL_ROWS:
        row = {"figure": f"blocks.{name}", "min": low}
        cells = []
        for crossing in crossings:
            verdict = judge_spec(blocks[crossing], row)
            if low is None and verdict["verdict"] == "met":
                verdict["verdict"] = "info"
            cells.append(cell(verdict, notes, f"{crossing}, {name}"))
        rows.append([about, "at least 1" if low else ""] + cells)
    rows.append(["Fastest ring counted by calibration (GHz)", ""]
                + ["" if fastest[crossing] is None else f"{fastest[crossing]:.4g}" for crossing in crossings])
    for bench in decks:
        rules = DECK_RULES[bench]
        key = rules[0].get("name", rules[0]["figure"])
        rows.append([f"{bench} deck ({key})", limit_text({**rules[0], "name": ""}).strip()]
                    + [cell(judge_deck(load(crossing, bench), rules, fastest[crossing]), notes, f"{crossing}, {bench}",
                            FOLDER / crossing / bench / "run.log") for crossing in crossings])
    cpu = [sum((load(crossing, bench) or {}).get("cpu_s", 0.0) for bench in ["blocks", *decks]) for crossing in crossings]
    rows.append(["CPU time (s)", ""] + [f"{value:.0f}" for value in cpu])
    return rows, notes, sum(cpu)


def list_table(rows, header):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {value}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def paragraph(*sentences):
    return textwrap.fill(" ".join(sentences), width=110) + "\n"


def report(crossings, decks):
    rows, notes, cpu = table(crossings, decks)
    run = json.loads((FOLDER / "run.json").read_text()) if (FOLDER / "run.json").exists() else {}
    conditions = [[name, *(f"{CROSSINGS[name][key]}{unit}" for key, unit in
                           (("process", ""), ("temp", " C"), ("vdd", " V"), ("rfactor", ""), ("cfactor", "")))]
                  for name in crossings]
    changed = run.get("changed", [])
    jobs = ""
    if "jobs" in run:
        jobs = ", one ngspice run at a time" if run["jobs"] == 1 else f", with at most {run['jobs']} ngspice runs at once"
    rules = [[bench, ", ".join(limit_text(rule) for rule in DECK_RULES[bench])] for bench in decks]
    text = [f".. generated by studies/crossings.py (make crossings) from its runs in {shown(FOLDER)}", "",
            "Crossings", "=========", "",
            paragraph("The block decks and the blocks bench are run once at each crossing of the specification's",
                      "ranges, outside CI. A crossing combines devices, temperature, supply and passives in a way",
                      "that no sign-off corner does. Every local net carries 0.15 fF, as at the sign-off corners."),
            list_table(conditions, ["Crossing", "Devices", "Temperature", "Supply", "rfactor", "cfactor"]),
            "Results", "-------", "",
            list_table(rows, ["Row", "Limit", *crossings]),
            paragraph("Ring, band and deck figures are from the schematic. Bandwidth, peaking, lock time, band,",
                      "trim and lock are from the loop model on the record of the blocks run at the same crossing.",
                      "The rows at the drift taps and at vlo and vhi are from the same model and record at the",
                      "band and trim that calibration leaves at each ratio, with the lock point moved along the",
                      "measured tuning and detector curves, and give the worst over N = 15, 16 and 17. The model",
                      f"was run on them on revision {revision_now()}, when this report was written.",
                      "The jitter is the model's estimate from simulated sensitivities and device noise, and its",
                      "flicker noise comes from the BSIM-CMG model's default noise parameters, since the PDK's",
                      "cards set none."), "",
            paragraph(f"The run was made on revision {run.get('revision', 'unknown')}"
                      + (f" with these files changed in the working tree: {', '.join(changed)}." if changed else "."),
                      f"It took {cpu:.0f} s of CPU{jobs}.",
                      *(f"The {', '.join(entry['benches'])} results were run again on revision {entry['revision']}, "
                        "after their earlier results were removed." for entry in run.get("resumed", []))), "",
            "Rules", "-----", "",
            paragraph("The specification rows are held to their limits at every crossing, although the jitter row",
                      "binds only the slow corner. Every value that a bench prints under a judged name is held to",
                      "the limit, and the table gives the one nearest it. A deck's cell gives its first figure,",
                      "and the deck meets its rules only when every rule below holds."), "",
            list_table(rules, ["Deck", "Rules"]),
            paragraph("The bias current must settle within the bias settle step (24 reference cycles) and a preset",
                      "within the preset step (16 cycles). The divider decks choose their top frequency from the",
                      "supply alone, so the prescaler's highest working frequency and the swallow counter's top",
                      "frequency are held against the fastest ring that calibration counts at the same crossing.",
                      "That is the fastest of the bands that the binary search and its neighbour compare try at",
                      "vmid on the measured band table, and of the model's band at vhi. A divide ratio is right",
                      "within 0.05 of its value, far less than the VCO cycle that a lost edge takes away. The window",
                      "comparators' held kick must stay under a tenth of the 1 mV held-node ripple, and each",
                      "decision must be made within the reference cycle (3.2 ns).")]
    absent = [bench for bench in decks if all(load(crossing, bench) is None for crossing in crossings)]
    stopped = any(load(crossing, bench) is None for crossing in crossings
                  for bench in ["blocks", *decks] if bench not in absent)
    if notes or absent or stopped:
        text += ["", "Failures", "--------", ""]
    if absent:
        names = absent[0] if len(absent) == 1 else f"{', '.join(absent[:-1])} and {absent[-1]}"
        text += [paragraph(f"The {names} {'deck was' if len(absent) == 1 else 'decks were'} not part of this run,",
                           "so their cells say not run."), ""]
    if stopped:
        text += [paragraph("The blocks runs were queued first and the decks a crossing at a time after them.",
                           "The ring deck came after the other decks, because the blocks bench measures the same",
                           "band table at every crossing. Last came the decks of blocks without a scaled resistor",
                           f"or capacitor ({', '.join(NO_PASSIVES)}) at the crossings that differ from a sign-off",
                           "corner in their passives alone, where they repeat that corner but for the testbench's",
                           "wire capacitors. The run was stopped before its queue was empty, and a cell that says",
                           "not run was not reached."), ""]
    if notes:
        text += ["The numbered cells failed or missed as follows:", ""]
        text += [textwrap.fill(f"{index}. {note}", width=110, subsequent_indent=" " * len(f"{index}. "))
                 for index, note in enumerate(notes, 1)]
    return re.sub(r"\n{3,}", "\n\n", "\n".join(text)).rstrip("\n") + "\n"


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def record_run():
    revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain", "spice", "model", "benches", "measure", "decks"], cwd=ROOT,
                            capture_output=True, text=True)
    changed = sorted(line[3:] for line in status.stdout.splitlines() if line[3:] != "studies/crossings.py")
    (FOLDER / "run.json").write_text(json.dumps({"revision": revision.stdout.strip() or "unknown",
                                                  "changed": changed, "jobs": JOBS}, indent=1) + "\n")


def revision_now():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


def record_resume(benches=None):
    """A resumed run keeps the record of the run it completes, with the larger of the two job counts, and notes
    the revision at which the named benches were run again."""
    path = FOLDER / "run.json"
    if not path.exists():
        record_run()
        return
    run = json.loads(path.read_text())
    run["jobs"] = max(run.get("jobs", 0), JOBS)
    if benches:
        run.setdefault("resumed", []).append({"revision": revision_now(), "benches": sorted(benches)})
    path.write_text(json.dumps(run, indent=1) + "\n")


def main(argv=None):
    global FOLDER, JOBS
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--crossings", default=",".join(CROSSINGS))
    parser.add_argument("--benches", help="comma-separated benches to run (default blocks and every block deck)")
    parser.add_argument("--report", action="store_true", help="write the table from the stored results alone")
    parser.add_argument("--resume", action="store_true", help="run only the benches that have no stored result")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/reports/crossings.rst")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at once (default {JOBS})")
    parser.add_argument("--folder", type=Path, default=FOLDER, help="run folder (default build/crossings)")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        raise SystemExit("crossings: --jobs must be at least 1")
    FOLDER, JOBS = args.folder.resolve(), args.jobs
    crossings = args.crossings.split(",")
    unknown = [name for name in crossings if name not in CROSSINGS]
    if unknown:
        raise SystemExit(f"crossings: no crossing {', '.join(unknown)}")
    decks = present_decks()
    if not args.report:
        FOLDER.mkdir(parents=True, exist_ok=True)
        if args.resume:
            record_resume(args.benches.split(",") if args.benches else None)
        else:
            record_run()
        run_all(crossings, args.benches.split(",") if args.benches else ["blocks", *decks], args.resume)
    text = report(crossings, decks)
    args.out.write_text(text)
    if re.search(r"^     - .*\b(failed|missed|not run)\b", text, re.M):
        print(f"crossings: a deck failed, missed or did not run, see {args.out}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
