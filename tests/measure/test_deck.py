import pytest

from measure import deck

RESISTOR = """junction scale
V1 a 0 1
R1 a 0 {fin_perimeter(1)*1e10}
.control
op
let current = -i(V1)*1e6
echo "current_ua = $&current"
.endc
.end
"""


def current(tmp_path, extra):
    path = tmp_path / "resistor.sp"
    path.write_text(RESISTOR)
    head = deck.header(deck.corner("tt"), extra=extra)
    figures, failures, _ = deck.run(path, tmp_path / "run", head, blocks=[])
    assert not failures
    return float(dict(figures)["current_ua"])


def test_a_junction_scale_in_the_header_wins_over_the_rule_default(tmp_path):
    # fin_perimeter(1) is 107 nm at scale 1, so the resistor is 1070 ohm and then 2140 ohm
    assert current(tmp_path, None) == pytest.approx(1e6 / 1070, rel=1e-3)
    assert current(tmp_path, {"junction_scale": 2}) == pytest.approx(1e6 / 2140, rel=1e-3)


def test_extra_parameters_follow_the_corner_parameters():
    head = deck.header(deck.corner("tt"), extra={"junction_scale": 2, "cwire": 3e-16})
    lines = head.splitlines()
    assert [line for line in lines if line.startswith(".param cwire")] == [".param cwire=3e-16"]
    assert lines.index(".param junction_scale=2") > lines.index(".param vdd=0.7")
