import json
import os
from pathlib import Path

import pytest

import model
from measure import circuit_values, deck
from measure.runs import RunError

ROOT = Path(__file__).resolve().parents[2]

C1_LINE = "C1 vrc vss {1p*cfactor}"
SS_VALUES = {"r1_ohm": 14.4e3, "r2_ohm": 14.4e3, "c1_f": 1.1e-12, "c2_f": 110e-15, "rmid_ohm": 2.4e3,
             "vmid_source_v": 0.3325, "cmid_f": 2.2e-12}


def ss_header():
    models = Path(os.environ["PDK_ROOT"]) / "asap7/models/ngspice/7nm_SS.pm"
    return (f".include {models}\n.temp 125\n.param vdd=0.665\n.param rfactor=1.2\n.param cfactor=1.1\n"
            ".param cwire=0.15e-15\n" + (ROOT / "spice/junction.sp").read_text())


def cells(c1_line=C1_LINE):
    text = "".join(path.read_text() for path in sorted((ROOT / "spice").glob("*.sp"))
                   if path.stem not in ("sigwren", "junction"))
    assert text.count(C1_LINE) == 1
    return text.replace(C1_LINE, c1_line)


def read(folder, netlist):
    deck.spiceinit(folder)
    return circuit_values.read(ss_header(), netlist, folder)


def ss_peaking(values):
    record = json.loads((ROOT / "tests/cases/blocks_ss.json").read_text())
    record["filter"] = values
    return model.evaluate(record)["peaking_db_16"]


# values read by ngspice

def test_the_netlist_sets_every_value_at_the_corner(tmp_path):
    values = read(tmp_path, cells())
    assert values.keys() == SS_VALUES.keys()
    for key, expected in SS_VALUES.items():
        assert values[key] == pytest.approx(expected, rel=1e-9), key


def test_a_changed_c1_reaches_the_record_and_the_peaking(tmp_path):
    (tmp_path / "original").mkdir()
    (tmp_path / "changed").mkdir()
    original = read(tmp_path / "original", cells())
    changed = read(tmp_path / "changed", cells("C1 vrc vss {4p*cfactor}"))
    assert changed["c1_f"] == pytest.approx(4.4e-12, rel=1e-9)
    assert {key: value for key, value in changed.items() if key != "c1_f"} == \
        {key: value for key, value in original.items() if key != "c1_f"}

    # the pole falls by four, so the peaking at ratio 16 rises from about 0.26 dB to about 4.2 dB
    assert ss_peaking(original) == pytest.approx(0.26, abs=0.1)
    assert ss_peaking(changed) == pytest.approx(4.2, abs=0.4)


@pytest.mark.parametrize("c1_line", ["", "C1 vrc vss {1p*cspare}", "C1 vrc vss 1q", "C1 vrc vss {-1p*cfactor}",
                                     "C1 vrc vss 0", "C1 vrc vss {1p/0}"])
def test_a_missing_or_unreadable_c1_fails(tmp_path, c1_line):
    with pytest.raises(RunError):
        read(tmp_path, cells(c1_line))


def test_without_ngspice_the_reader_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RunError, match="ngspice"):
        circuit_values.read(ss_header(), cells(), tmp_path)


# printed lines

def printed(**changes):
    values = {"r1": "1.2e+04", "r2": "1.3e+04", "c1": "1e-12", "c2": "1e-13", "rmid_top": "3e+03",
              "rmid_bot": "1e+03", "cmid": "2e-12", "vdd": "8e-01", **changes}
    lines = [f"{circuit_values.DEVICES[key]} = {value}" for key, value in values.items() if value is not None]
    return "Circuit: * sigwren filter values\n" + "\n".join(lines) + "\nsigwren-finished\n"


def test_printed_values_give_the_tap_as_its_thevenin_source():
    values = circuit_values.entry(circuit_values.parse(printed()))
    assert values["r1_ohm"] == 12e3 and values["r2_ohm"] == 13e3
    assert values["c1_f"] == 1e-12 and values["c2_f"] == 1e-13 and values["cmid_f"] == 2e-12
    assert values["rmid_ohm"] == pytest.approx(750.0)
    assert values["vmid_source_v"] == pytest.approx(0.2)
    swapped = circuit_values.entry(circuit_values.parse(printed(rmid_top="1e+03", rmid_bot="3e+03")))
    assert swapped["vmid_source_v"] == pytest.approx(0.6)
    assert swapped["rmid_ohm"] == pytest.approx(750.0)


@pytest.mark.parametrize("changes", [{"c1": None}, {"c2": "nan"}, {"r1": "inf"}, {"cmid": "0.000000e+00"},
                                     {"rmid_bot": "-1e+03"}, {"vdd": "abc"}])
def test_a_missing_or_bad_printed_value_fails(changes):
    with pytest.raises(RunError):
        circuit_values.parse(printed(**changes))


def test_a_value_printed_twice_fails():
    text = printed() + f"{circuit_values.DEVICES['c1']} = 4e-12\n"
    with pytest.raises(RunError, match="2 times"):
        circuit_values.parse(text)
