import pytest

from studies import junctions
from studies.junctions import ReportError

LIMITS = """
[[spec]]
name = "ring_high"
figure = "blocks.ring_high_ghz"
min = 5.4
unit = "GHz"

[[spec]]
name = "reach_band0_vlo"
figure = "reach.band0_vlo_ghz"
max = 4.6875
unit = "GHz"
corners = ["ff"]

[[spec]]
name = "peaking"
figure = "blocks.peaking_db"
max = 2
"""
RULE = ".param junction_scale={scale}\n.func fin_area(fins) {{junction_scale*fins*27n*40n}}\n"


def deck(figures, status=0):
    return "".join(f"{name} = {value}\n" for name, value in figures.items()) + f"exit status {status}\n"


def run_folder(root, name, scale, decks=(), rows=()):
    folder = root / name
    folder.mkdir()
    (folder / "junction.sp").write_text(RULE.format(scale=scale))
    for (deck_name, corner), text in decks:
        (folder / f"{deck_name}_{corner}.txt").write_text(text)
    if rows:
        (folder / "signoff/spec").mkdir(parents=True)
        (folder / "signoff/spec/values.csv").write_text(
            "row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},u,schematic\n" for row, where, value in rows))
    return folder


@pytest.fixture
def limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    return [str(path)]


def test_margins_and_moves_have_the_right_sign(tmp_path, limits):
    single = run_folder(tmp_path, "x1", 1, [(("ring", "ss"), deck({"ring_high_ghz": 5.80, "step_max_pct": 5.1}))],
                        [("reach_band0_vlo", "ff", 4.30)])
    double = run_folder(tmp_path, "x2", 2, [(("ring", "ss"), deck({"ring_high_ghz": 5.35, "step_max_pct": 6.2}))],
                        [("reach_band0_vlo", "ff", 4.25)])
    rows = junctions.read_rows(limits)
    lines, lost, _ = junctions.table(rows, junctions.read_run(single)[0], junctions.read_run(double)[0])
    by_name = {line[0]: line for line in lines}
    assert by_name["ring_high"][4:] == ["5.8", "0.4", "5.35", "-0.05", "-0.45"]
    assert by_name["reach_band0_vlo"][4:] == ["4.3", "0.388", "4.25", "0.438", "-0.05"]
    assert by_name["band_step"][4:] == ["5.1", "0.9", "6.2", "-0.2", "+1.1"]
    assert by_name["ring_high"][1] == "ring deck" and by_name["reach_band0_vlo"][1] == "reach bench"
    assert lost == ["ring_high at ss", "band_step at ss"]


def test_the_deck_figure_stands_for_its_row_only_at_its_own_corner(tmp_path, limits):
    single = run_folder(tmp_path, "x1", 1, [(("ring", "tt"), deck({"ring_high_ghz": 8.1}))])
    double = run_folder(tmp_path, "x2", 2, [(("ring", "tt"), deck({"ring_high_ghz": 7.9}))])
    lines, _, _ = junctions.table(junctions.read_rows(limits), junctions.read_run(single)[0], junctions.read_run(double)[0])
    assert [(line[0], line[2]) for line in lines] == [("ring_high", "tt")]


@pytest.mark.parametrize("order", [(4.1, 4.5), (4.5, 4.1)])
def test_the_seed_nearest_the_limit_is_taken_in_either_order(tmp_path, limits, order):
    rows = [("reach_band0_vlo", "ff", value) for value in order]
    single = run_folder(tmp_path, "x1", 1, rows=rows)
    double = run_folder(tmp_path, "x2", 2, rows=rows)
    lines, _, _ = junctions.table(junctions.read_rows(limits), junctions.read_run(single)[0], junctions.read_run(double)[0])
    assert lines[0][4] == "4.5"


def test_a_failed_deck_is_listed_and_leaves_no_figure(tmp_path, limits):
    single = run_folder(tmp_path, "x1", 1, [(("ring", "ss"), deck({"ring_high_ghz": 5.8}))])
    double = run_folder(tmp_path, "x2", 2, [(("ring", "ss"), deck({"ring_high_ghz": 5.3}, status=1)),
                                            (("ring", "tt"), deck({"ring_high_ghz": 7.9}))])
    figures, failed, missing = junctions.read_run(double)
    assert failed == ["ring deck at ss"]
    assert "ring deck at ff" in missing and "ring deck at tt" not in missing
    lines, lost, _ = junctions.table(junctions.read_rows(limits), junctions.read_run(single)[0], figures)
    ss = [line for line in lines if line[2] == "ss"][0]
    assert ss[6] == "no figure" and "ring_high at ss" in lost


def test_a_deck_without_an_exit_status_counts_as_failed(tmp_path):
    path = tmp_path / "ring_ss.txt"
    path.write_text("ring_high_ghz = 5.8\n")
    assert junctions.read_deck(path) is None


def test_a_garbled_or_missing_input_fails(tmp_path, limits):
    garbled = tmp_path / "ring_tt.txt"
    garbled.write_text("ring_high_ghz = nan\nexit status 0\n")
    with pytest.raises(ReportError):
        junctions.read_deck(garbled)
    with pytest.raises(ReportError):
        junctions.read_run(tmp_path / "absent")
    with pytest.raises(ReportError):
        junctions.read_run(run_folder(tmp_path, "empty", 1))
    with pytest.raises(ReportError):
        junctions.tree_scale(tmp_path / "absent")
    with pytest.raises(ReportError):
        junctions.read_rows([str(tmp_path / "absent.toml")])


def test_the_scales_are_read_from_the_rule_and_checked(tmp_path, limits, capsys):
    single = run_folder(tmp_path, "x1", 1, [(("ring", "ss"), deck({"ring_high_ghz": 5.8}))])
    same = run_folder(tmp_path, "same", 1, [(("ring", "ss"), deck({"ring_high_ghz": 5.8}))])
    assert junctions.tree_scale(single) == 1.0
    with pytest.raises(ReportError):
        junctions.main(["--single", str(single), "--double", str(same), "--revision", "abc", "--limits", limits[0]])
    double = run_folder(tmp_path, "x2", 2, [(("ring", "ss"), deck({"ring_high_ghz": 5.3}))])
    assert junctions.main(["--single", str(single), "--double", str(double), "--revision", "abc",
                           "--limits", limits[0]]) == 0
    assert "ring_high at ss" in capsys.readouterr().out


def test_values_of_several_signoff_runs_are_joined(tmp_path, limits):
    folder = run_folder(tmp_path, "x1", 1)
    for name, value in (("signoff_reach_ff", 4.44), ("signoff_reach_ff_again", 4.60)):
        (folder / name / "spec").mkdir(parents=True)
        (folder / name / "spec/values.csv").write_text(
            f"row,where,value,unit,netlist\nreach_band0_vlo,ff,{value},GHz,schematic\n")
    figures, _, _ = junctions.read_run(folder)
    assert sorted(figures[("row", "reach_band0_vlo", "ff")]) == [4.44, 4.60]


def test_a_signoff_run_without_figures_is_listed_as_failed(tmp_path):
    folder = run_folder(tmp_path, "x1", 1, [(("ring", "ss"), deck({"ring_high_ghz": 5.8}))])
    (folder / "signoff_duty/spec").mkdir(parents=True)
    (folder / "signoff_duty/spec/values.csv").write_text("row,where,value,unit,netlist\n")
    _, failed, _ = junctions.read_run(folder)
    assert failed == ["signoff_duty (no figures)"]


def test_only_the_blocks_rows_of_the_ring_deck_are_read(limits):
    rows = junctions.read_rows(limits)
    assert "ring_high" in rows and "reach_band0_vlo" in rows and "peaking" not in rows
