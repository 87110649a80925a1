#!/usr/bin/env python3
"""Drain-source voltage against saturation voltage of every device of the V-to-I, over the fine window."""
import argparse
import math
import re
import sys
from pathlib import Path

from measure import deck

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "spice/vtoi.sp"
BENCH = ROOT / "decks/vtoi.sp"
INSTANCE = "xvtoi"
CORNERS = (("tt", "tt", None), ("ss", "ss", None), ("ff", "ff", None), ("ss_cold", "ss", -40.0))
POINTS = (("vlo", -0.175), ("vref", 0.0), ("vhi", 0.175))
TRIMS = (16, 31)
SAT_LINE = re.compile(r"^sat (\d+) (\w+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$")
# below this drain current a device is off, for example a trim leg whose switch is open
OFF_AMPS = 1e-7
# a gate this close to the rail that turns the device on is a logic level, so the device is a switch
SWITCH_FRACTION = 0.1


class StudyError(Exception):
    pass


def devices(text, name="vtoi"):
    """The subcircuit's ports and its MOS devices as (name, drain, gate, source, bulk, model), in file order."""
    ports, found, inside = None, [], False
    for raw in text.splitlines():
        line = raw.split("*", 1)[0].strip() if not raw.lstrip().startswith("*") else ""
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            continue
        if inside and words[0].lower().startswith(".ends"):
            break
        if inside and words[0][0] in "Nn":
            if len(words) < 6:
                raise StudyError(f"device line too short: {raw.strip()!r}")
            found.append(tuple(word.lower() for word in words[:6]))
    if ports is None:
        raise StudyError(f"no subcircuit {name} in the netlist")
    if not found:
        raise StudyError(f"subcircuit {name} has no MOS device")
    return ports, found


def connections(bench_text, ports):
    """Top-level net of each port of the block, from the bench's instance line."""
    for raw in bench_text.splitlines():
        words = raw.split()
        if words and words[0].lower() == INSTANCE:
            nets = [word.lower() for word in words[1:1 + len(ports)]]
            if len(nets) != len(ports) or words[1 + len(ports)].lower() != "vtoi":
                raise StudyError(f"instance {INSTANCE} does not match the ports of vtoi")
            return dict(zip(ports, nets))
    raise StudyError(f"the bench has no instance {INSTANCE}")


def probe(net, ports, nets):
    net = nets.get(net, f"{INSTANCE}.{net}") if net in ports else f"{INSTANCE}.{net}"
    return "0" if net in ("0", "gnd") else f"v({net})"


def control(found, ports, nets):
    """The bench's control section: an operating point at each trim and point, and one line per device."""
    lines = [".control", "set noaskquit"]
    for trim in TRIMS:
        for bit in range(5):
            lines.append(f"alter vc{bit} dc = {(trim >> bit) & 1}")
        for point, offset in POINTS:
            lines += [f"alter vx dc = {offset}", "destroy all", "op"]
            for name, drain, gate, source, _, _ in found:
                device = f"@{name[0]}.{INSTANCE}.{name}"
                lines += [f"let vd = {probe(drain, ports, nets)}", f"let vg = {probe(gate, ports, nets)}",
                          f"let vs = {probe(source, ports, nets)}", f"let vdsat = {device}[vdssat]",
                          f"let ids = {device}[ids]",
                          f"echo sat {trim} {point} {name} $&vd $&vg $&vs $&vdsat $&ids"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def bench_deck(bench_text, netlist_text):
    ports, found = devices(netlist_text)
    nets = connections(bench_text, ports)
    if ".control" not in bench_text:
        raise StudyError("the bench has no control section")
    return bench_text.split(".control", 1)[0] + control(found, ports, nets), found


def parse(text, found, vdd):
    """Rows of one run as (trim, point, device) -> row; every device at every trim and point must be there."""
    models = {name: model for name, _, _, _, _, model in found}
    rows = {}
    for line in text.splitlines():
        match = SAT_LINE.match(line.strip())
        if not match:
            if line.strip().startswith("sat "):
                raise StudyError(f"garbled line {line.strip()!r}")
            continue
        trim, point, name = int(match.group(1)), match.group(2), match.group(3)
        try:
            vd, vg, vs, vdsat, ids = (float(value) for value in match.groups()[3:])
        except ValueError:
            raise StudyError(f"garbled line {line.strip()!r}") from None
        if not all(map(math.isfinite, (vd, vg, vs, vdsat, ids))) or name not in models:
            raise StudyError(f"garbled line {line.strip()!r}")
        rows[(trim, point, name)] = row(models[name], vd, vg, vs, vdsat, ids, vdd)
    missing = [(trim, point, name) for trim in TRIMS for point, _ in POINTS for name in models
               if (trim, point, name) not in rows]
    if missing:
        raise StudyError(f"{len(missing)} readings missing, first {missing[0]}")
    return rows


def row(model, vd, vg, vs, vdsat, ids, vdd):
    """vds, vdsat and margin of one device, and its role. vds is a magnitude, because the trim switches conduct
    from their netlist source to their netlist drain."""
    pmos = model.startswith("pmos")
    vds = abs(vd - vs)
    if abs(ids) < OFF_AMPS:
        role = "off"
    elif (vg <= SWITCH_FRACTION * vdd) if pmos else (vg >= (1 - SWITCH_FRACTION) * vdd):
        role = "switch"
    else:
        role = "analog"
    margin = vds - abs(vdsat)
    return {"vds": vds, "vdsat": abs(vdsat), "margin": margin, "ids": abs(ids), "role": role,
            "out": role == "analog" and margin < 0}


def worst(results):
    """Each analog device that leaves saturation anywhere, with its smallest margin and where, smallest first."""
    found = {}
    for corner, rows in results:
        for (trim, point, name), entry in rows.items():
            if not entry["out"]:
                continue
            if name not in found or entry["margin"] < found[name][0]:
                found[name] = (entry["margin"], corner, trim, point, entry["vds"], entry["vdsat"])
    return sorted(((name, *value) for name, value in found.items()), key=lambda item: item[1])


def run(folder, bench_text, netlist_text):
    """Rows of every corner that ran, and the first failure line of every corner that did not."""
    text, found = bench_deck(bench_text, netlist_text)
    results, failed = [], []
    for corner, process, temp in CORNERS:
        entry = deck.corner(process)
        where = folder / corner
        where.mkdir(parents=True, exist_ok=True)
        path = where / "saturation.sp"
        path.write_text(text)
        _, failures, _ = deck.run(path, where / "run", deck.header(entry, temp=temp))
        if failures:
            failed.append((corner, failures[0]))
            continue
        log = (where / "run/run.log").read_text(errors="replace")
        results.append((corner, parse(log, found, float(entry["vdd"]))))
    return results, failed, found


def millivolts(value):
    return f"{1e3 * value:.0f}"


def table(corner, trim, rows, found):
    lines = [f".. list-table:: {corner}, trim {trim} (mV)", "   :header-rows: 1", ""]
    header = ["Device", "Role"] + [f"{label} at {point}" for point, _ in POINTS for label in ("vds", "vdsat", "margin")]
    header.append("Out of saturation")
    lines.append("   * - " + "\n     - ".join(header))
    for name, *_ in found:
        cells = [name.capitalize(), rows[(trim, "vref", name)]["role"]]
        flagged = []
        for point, _ in POINTS:
            entry = rows[(trim, point, name)]
            cells += [millivolts(entry["vds"]), millivolts(entry["vdsat"]), millivolts(entry["margin"])]
            if entry["out"]:
                flagged.append(point)
        cells.append(", ".join(flagged) if flagged else "")
        lines.append("   * - " + "\n     - ".join(cells))
    return lines + [""]


def report(results, failed, found, revision, command):
    out = [f".. generated by studies/vtoi_saturation.py ({command})", "", "V-to-I saturation", "=================", "",
           f"Generated by ``studies/vtoi_saturation.py`` at revision {revision} with ``{command}``. Every figure is "
           "from the schematic: the V-to-I netlist in the V-to-I testbench, biased from the bias mirror, with the "
           "product ring on vn and vp. Each is an operating point with vhold at vlo, vref and vhi "
           "(vref - 0.175 VDD, vref and vref + 0.175 VDD) and the trim at 16 and at 31. The corners are tt, ss "
           "and ff of the sign-off and ss cold (ss devices, -40 °C, 0.665 V).", "",
           "vdsat is the drain saturation voltage that BSIM-CMG reports as its operating-point output vdssat, read "
           "by ngspice from the OSDI device. In weak inversion it tends to a few thermal voltages. vds and vdsat "
           "are magnitudes, and the margin is vds - vdsat, in mV. A device whose drain current is under 100 nA is "
           "off (a trim leg whose switch is open, or an enable device while the block runs). A device whose gate "
           "sits within a tenth of the supply of the rail that turns it on is a switch, which works in the "
           "linear region by design. Every other device is analog, and an analog device with a negative margin is "
           "out of saturation.", "",
           ]
    if failed:
        out += ["The operating points did not converge at the corners below, so they have no table. The line "
                "is the first failure that ngspice printed.", "",
                ".. list-table::", "   :header-rows: 1", "", "   * - Corner\n     - Failure"]
        out += [f"   * - {corner}\n     - {line}" for corner, line in failed]
        out.append("")
    out += ["Out of saturation", "-----------------", ""]
    listed = worst(results)
    if listed:
        out += ["The analog devices below leave saturation somewhere in the window. Each is given at its "
                "smallest margin.", "",
                ".. list-table::", "   :header-rows: 1", "",
                "   * - Device\n     - Corner\n     - Trim\n     - vhold\n     - vds (mV)\n     - vdsat (mV)\n"
                "     - Margin (mV)"]
        for name, margin, corner, trim, point, vds, vdsat in listed:
            out.append(f"   * - {name.capitalize()}\n     - {corner}\n     - {trim}\n     - {point}\n"
                       f"     - {millivolts(vds)}\n     - {millivolts(vdsat)}\n     - {millivolts(margin)}")
        out.append("")
    else:
        out += ["Every analog device is in saturation at every corner, trim and point.", ""]
    for corner, rows in results:
        heading = f"Corner {corner}"
        out += [heading, "-" * len(heading), ""]
        for trim in TRIMS:
            out += table(corner, trim, rows, found)
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", type=Path, default=ROOT / "build/vtoi_saturation", help="run folder")
    parser.add_argument("--revision", required=True, help="revision of the netlist, for the report")
    parser.add_argument("--command", default="make vtoi-saturation", help="command named in the report")
    args = parser.parse_args()
    try:
        results, failed, found = run(args.dir, BENCH.read_text(), NETLIST.read_text())
        print(report(results, failed, found, args.revision, args.command))
    except StudyError as error:
        print(f"vtoi_saturation: {error}", file=sys.stderr)
        return 1
    for corner, line in failed:
        print(f"vtoi_saturation: {corner} failed: {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
