import pytest

from studies import vtoi_saturation as study
from studies.vtoi_saturation import StudyError

NETLIST = """.subckt vtoi vhold vref trim0 trim1 trim2 trim3 trim4 ibias en vn vp vdd vss params: rdeg=4.8k
* cascode
Ncascode out nbias mid vss nmos_slvt nfin=4 l=40n
Nload out out vdd vdd pmos_rvt nfin=4 l=40n
Nswitch leg trim0 vss vss nmos_slvt nfin=2 l=20n
Rdeg mid vss 1k
.ends vtoi
"""
BENCH = """bench
Vdd vdd 0 0.7
Xvtoi vhold vref trim0 trim1 trim2 trim3 trim4 ibias en vn vp vdd 0 vtoi
.control
op
.endc
.end
"""
FOUND = study.devices(NETLIST)[1]


def lines(readings):
    """sat lines for every trim and point, with readings overriding (trim, point, name)."""
    text = []
    for trim in study.TRIMS:
        for point, _ in study.POINTS:
            for name, *_ in FOUND:
                values = readings.get((trim, point, name), (0.4, 0.3, 0.05, 0.1, 2e-5))
                text.append(f"sat {trim} {point} {name} " + " ".join(str(value) for value in values))
    return "\n".join(text) + "\n"


def test_devices_and_ports_come_from_the_netlist():
    ports, found = study.devices(NETLIST)
    assert ports[0] == "vhold" and ports[-1] == "vss" and "rdeg=4.8k" not in ports
    assert [device[0] for device in found] == ["ncascode", "nload", "nswitch"]
    assert found[0] == ("ncascode", "out", "nbias", "mid", "vss", "nmos_slvt")
    assert found[2] == ("nswitch", "leg", "trim0", "vss", "vss", "nmos_slvt")


def test_control_reads_each_device_by_its_flattened_name():
    text, _ = study.bench_deck(BENCH, NETLIST)
    assert text.startswith("bench\nVdd vdd 0 0.7")
    assert "let vdsat = @n.xvtoi.ncascode[vdssat]" in text
    assert "let vd = v(xvtoi.out)\nlet vg = v(xvtoi.out)\nlet vs = v(vdd)\n" in text
    assert "let vd = v(xvtoi.leg)\nlet vg = v(trim0)\nlet vs = 0\n" in text
    assert text.count("\nop\n") == len(study.TRIMS) * len(study.POINTS)


def test_known_margin_of_an_nmos_in_saturation():
    entry = study.row("nmos_slvt", 0.30, 0.40, 0.05, 0.10, 2e-5, 0.7)
    assert entry["vds"] == pytest.approx(0.25)
    assert entry["margin"] == pytest.approx(0.15)
    assert entry["role"] == "analog" and not entry["out"]


def test_pmos_margin_uses_magnitudes():
    entry = study.row("pmos_rvt", 0.30, 0.35, 0.70, -0.12, -3e-5, 0.7)
    assert entry["vds"] == pytest.approx(0.40)
    assert entry["margin"] == pytest.approx(0.28)
    assert entry["role"] == "analog"


def test_device_out_of_saturation_is_flagged():
    entry = study.row("nmos_slvt", 0.054, 0.30, 0.0, 0.113, 5e-5, 0.665)
    assert entry["margin"] == pytest.approx(-0.059)
    assert entry["out"]
    rows = study.parse(lines({(16, "vhi", "ncascode"): (0.054, 0.30, 0.0, 0.113, 5e-5)}), FOUND, 0.665)
    assert rows[(16, "vhi", "ncascode")]["out"]
    assert not rows[(16, "vlo", "ncascode")]["out"]
    table = "\n".join(study.table("ss", 16, rows, FOUND))
    assert "- vhi\n" in table


def test_switch_and_off_devices_are_not_counted():
    switch = study.row("nmos_slvt", 0.20, 0.70, 0.19, 0.15, 4e-6, 0.7)
    assert switch["role"] == "switch" and not switch["out"]
    pmos_switch = study.row("pmos_rvt", 0.69, 0.0, 0.70, -0.15, -4e-6, 0.7)
    assert pmos_switch["role"] == "switch"
    analog = study.row("nmos_slvt", 0.10, 0.47, 0.0, 0.15, 4e-6, 0.7)
    assert analog["role"] == "analog" and analog["out"]
    off = study.row("pmos_slvt", 0.70, 0.0, 0.70, 0.05, 1e-12, 0.7)
    assert off["role"] == "off" and not off["out"]
    reversed_switch = study.row("nmos_slvt", 0.19, 0.70, 0.20, 0.15, -4e-6, 0.7)
    assert reversed_switch["role"] == "switch"


@pytest.mark.parametrize("order", [(-0.010, -0.030), (-0.030, -0.010)])
def test_worst_margin_is_kept_in_either_order(order):
    first = study.parse(lines({(16, "vlo", "ncascode"): (0.1 + order[0], 0.3, 0.0, 0.1, 5e-5)}), FOUND, 0.7)
    second = study.parse(lines({(31, "vhi", "ncascode"): (0.1 + order[1], 0.3, 0.0, 0.1, 5e-5)}), FOUND, 0.7)
    listed = study.worst([("tt", first), ("ss", second)])
    assert len(listed) == 1
    name, margin, corner, trim, point, _, _ = listed[0]
    assert name == "ncascode" and margin == pytest.approx(-0.030)
    assert (corner, trim, point) == (("tt", 16, "vlo") if order[0] < order[1] else ("ss", 31, "vhi"))


def test_worst_sorts_devices_by_margin():
    rows = study.parse(lines({(16, "vref", "ncascode"): (0.05, 0.3, 0.0, 0.1, 5e-5),
                              (16, "vref", "nload"): (0.62, 0.62, 0.7, -0.1, -5e-5)}), FOUND, 0.7)
    rows[(16, "vref", "nload")]["margin"], rows[(16, "vref", "nload")]["out"] = -0.09, True
    assert [item[0] for item in study.worst([("tt", rows)])] == ["nload", "ncascode"]


def test_missing_reading_fails():
    text = "\n".join(line for line in lines({}).splitlines() if " vhi nswitch " not in line)
    with pytest.raises(StudyError, match="missing"):
        study.parse(text, FOUND, 0.7)
    with pytest.raises(StudyError, match="missing"):
        study.parse("", FOUND, 0.7)


@pytest.mark.parametrize("bad", ["sat 16 vlo ncascode 0.3 0.4 nan 0.1 2e-5",
                                 "sat 16 vlo ncascode 0.3 0.4 0.05 0.1",
                                 "sat 16 vlo nghost 0.3 0.4 0.05 0.1 2e-5",
                                 "sat 16 vlo ncascode 0.3 0.4 x 0.1 2e-5"])
def test_garbled_reading_fails(bad):
    with pytest.raises(StudyError, match="garbled"):
        study.parse(lines({}) + bad + "\n", FOUND, 0.7)


def test_netlist_or_bench_without_the_block_fails():
    with pytest.raises(StudyError):
        study.devices("* nothing here\n")
    with pytest.raises(StudyError):
        study.devices(".subckt vtoi a b\nRdeg a b 1k\n.ends vtoi\n")
    with pytest.raises(StudyError):
        study.bench_deck(BENCH.replace("Xvtoi", "Xother"), NETLIST)
    with pytest.raises(StudyError):
        study.bench_deck(BENCH.replace(".control\nop\n.endc\n", ""), NETLIST)


def test_failed_corner_is_listed_and_the_rest_tabled():
    rows = study.parse(lines({}), FOUND, 0.7)
    text = study.report([("tt", rows)], [("ff", "timestep too small")], FOUND, "abc1234", "make vtoi-saturation")
    assert "   * - ff\n     - timestep too small" in text
    assert "Corner tt" in text and "Corner ff" not in text
    assert "revision abc1234" in text
