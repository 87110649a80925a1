import pytest

from studies import wireload
from studies.wireload import ReportError

LIMITS = """
[[spec]]
name = "ring_high"
figure = "blocks.ring_high_ghz"
min = 5.4
unit = "GHz"

[[spec]]
name = "peaking"
figure = "blocks.peaking_db"
max = 2
unit = "dB"
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return str(path)


def values(rows):
    return "row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},u,schematic\n" for row, where, value in rows)


@pytest.fixture
def limits(tmp_path):
    return write(tmp_path, "limits.toml", LIMITS)


def test_margins_and_moves_have_the_right_sign(limits, tmp_path):
    single = write(tmp_path, "single.csv", values([("ring_high", "ss", 5.72), ("peaking", "ss", 0.4)]))
    double = write(tmp_path, "double.csv", values([("ring_high", "ss cwire=3e-16", 5.30), ("peaking", "ss cwire=3e-16", 0.9)]))
    lines, lost = wireload.table(wireload.read_limits(limits), wireload.read_values(single),
                                 wireload.read_values(double), ["ss"])
    ring, peaking = lines
    assert ring[3:] == ["5.72", "0.32", "5.3", "-0.1", "-0.42"]
    assert peaking[3:] == ["0.4", "1.6", "0.9", "1.1", "+0.5"]
    assert lost == ["ring_high at ss"]


@pytest.mark.parametrize("order", [(14.3, 26.0), (26.0, 14.3)])
def test_the_value_nearest_a_limit_is_taken_in_either_order(order):
    assert wireload.worst(list(order), 8, 25) == 26.0
    assert wireload.worst(list(order), 8, None) == 14.3


def test_a_row_missing_at_2x_is_listed(limits, tmp_path):
    single = write(tmp_path, "single.csv", values([("peaking", "tt", 0.1)]))
    double = write(tmp_path, "double.csv", values([("ring_high", "tt cwire=3e-16", 8.0)]))
    lines, lost = wireload.table(wireload.read_limits(limits), wireload.read_values(single),
                                 wireload.read_values(double), ["tt"])
    assert lost == ["peaking at tt"]
    assert lines[1][5] == "no figure"


def test_a_missing_or_garbled_input_fails(limits, tmp_path):
    with pytest.raises(ReportError):
        wireload.read_values(str(tmp_path / "absent.csv"))
    with pytest.raises(ReportError):
        wireload.read_values(write(tmp_path, "bad.csv", values([("peaking", "tt", "n/a")])))
    with pytest.raises(ReportError):
        wireload.read_values(write(tmp_path, "empty.csv", "row,where,value,unit,netlist\n"))
    with pytest.raises(ReportError):
        wireload.read_limits(write(tmp_path, "nolimit.toml", '[[spec]]\nname = "x"\nfigure = "a.b"\n'))
