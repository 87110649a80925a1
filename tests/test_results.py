import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import results  # noqa: E402
from wireload import ReportError  # noqa: E402

LIMITS = """
[[spec]]
name = "bandwidth_low"
figure = "blocks.bandwidth_mhz"
min = 8
unit = "MHz"

[[spec]]
name = "spur"
figure = "loop.spur_dbc"
max = -35
unit = "dBc"

[[spec]]
name = "jitter_stretch"
figure = "blocks.jitter_ps"
max = 4
stretch = true
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def run(tmp_path, capsys, values):
    limits = write(tmp_path, "limits.toml", LIMITS)
    csv = write(tmp_path, "values.csv", "row,where,value,unit,netlist\n" + values)
    assert results.main([csv, "--run", "run A", "--limits", limits]) == 0
    return capsys.readouterr().out


@pytest.mark.parametrize("order", [("9.5", "14.2"), ("14.2", "9.5")])
def test_the_value_nearest_a_lower_limit_is_given_in_either_order(tmp_path, capsys, order):
    lines = "".join(f"bandwidth_low,tt,{value},MHz,schematic\n" for value in order)
    out = run(tmp_path, capsys, lines + "bandwidth_low,ss,12,MHz,schematic\n")
    row = next(line for line in out.splitlines() if line.startswith("| bandwidth_low"))
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert cells[2:6] == ["9.5", "12", "-", "1.5"]
    assert cells[6] == "model on schematic measurements"


def test_a_negative_margin_on_an_upper_limit_is_listed_as_unmet(tmp_path, capsys):
    out = run(tmp_path, capsys, "spur,tt,-60,dBc,schematic\nspur,ss,-30,dBc,schematic\n")
    row = next(line for line in out.splitlines() if line.startswith("| spur"))
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert cells[5] == "-5"
    assert cells[6] == "schematic, transistor hold run"
    assert "Rows not met: spur." in out


def test_a_stretch_row_is_never_listed_as_unmet(tmp_path, capsys):
    out = run(tmp_path, capsys, "jitter_stretch,ss,4.5,ps,schematic\n")
    assert "jitter_stretch (stretch)" in out
    assert "Rows not met: none." in out


def test_a_garbled_value_fails(tmp_path, capsys):
    with pytest.raises(ReportError):
        run(tmp_path, capsys, "spur,tt,minus sixty,dBc,schematic\n")


def test_a_missing_run_fails(tmp_path):
    limits = write(tmp_path, "limits.toml", LIMITS)
    with pytest.raises(ReportError):
        results.main([str(tmp_path / "absent.csv"), "--run", "run A", "--limits", limits])


def test_a_row_from_an_unknown_bench_fails(tmp_path, capsys):
    limits = write(tmp_path, "limits.toml", LIMITS.replace("loop.spur_dbc", "scope.spur_dbc"))
    csv = write(tmp_path, "values.csv", "row,where,value,unit,netlist\nspur,tt,-60,dBc,schematic\n")
    with pytest.raises(ReportError):
        results.main([csv, "--run", "run A", "--limits", limits])
