import pytest

from studies import results
from studies.wireload import ReportError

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


# the README's table

README = f"""# Title

{results.README_START}
old table
{results.README_END}

## Running it
"""


def test_the_readme_block_takes_each_row_by_its_description(tmp_path, capsys):
    limits = write(tmp_path, "limits.toml", LIMITS.replace('unit = "MHz"', 'unit = "MHz"\nabout = "Closed-loop bandwidth, lower limit"'))
    csv = write(tmp_path, "values.csv", "row,where,value,unit,netlist\nbandwidth_low,ss,12.5,MHz,schematic\n"
                "jitter_stretch,ss,2.8,ps,schematic\n")
    readme = tmp_path / "README.md"
    readme.write_text(README)
    assert results.main([csv, "--run", "run B", "--limits", limits, "--markdown", "--readme", str(readme)]) == 0
    text = readme.read_text()
    assert "old table" not in text and text.endswith(f"{results.README_END}\n\n## Running it\n")
    assert "Figures from run B" in text
    rows = [line for line in text.splitlines() if line.startswith("| ") and "Figure" not in line]
    assert rows[0].split(" | ")[0:4] == ["| Closed-loop bandwidth, lower limit", " ", "12.5", " "]
    assert rows[0].endswith("| at least 8 MHz | 4.5 | model on schematic measurements |")
    assert rows[1].startswith("| jitter_stretch (stretch) |")


@pytest.mark.parametrize("text", ["# no markers\n", README.replace(results.README_END, ""),
                                  README + results.README_START + "\n"])
def test_a_readme_without_one_pair_of_markers_fails(tmp_path, text):
    csv = write(tmp_path, "values.csv", "row,where,value,unit,netlist\nspur,tt,-60,dBc,schematic\n")
    readme = tmp_path / "README.md"
    readme.write_text(text)
    with pytest.raises(ReportError):
        results.main([csv, "--run", "run C", "--limits", write(tmp_path, "limits.toml", LIMITS), "--markdown",
                      "--readme", str(readme)])
    assert readme.read_text() == text
