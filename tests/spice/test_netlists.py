import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
TERMS = ("asej", "adej", "psej", "pdej")
RULE = {"asej": "fin_area", "adej": "fin_area", "psej": "fin_perimeter", "pdej": "fin_perimeter"}


def device_faults(text):
    """Transistor lines that lack a junction term, or whose term does not follow the per-fin rule for the
    line's own fin count."""
    faults = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$", 1)[0].strip()
        if not line or line[0] not in "Nn" or line.startswith("noise"):
            continue
        fins = re.search(r"\bnfin=(?:(\d+)\b|\{(\w+)\})", line)
        if fins is None:
            faults.append((number, "no nfin"))
            continue
        count = fins.group(1) or fins.group(2)
        for term in TERMS:
            match = re.search(rf"\b{term}=\{{(\w+)\((\w+)\)\}}", line)
            if match is None:
                faults.append((number, f"no {term}"))
            elif match.group(1) != RULE[term] or match.group(2) != count:
                faults.append((number, f"{term} is {match.group(1)}({match.group(2)}) on {count} fins"))
    return faults


def decks():
    paths = sorted((ROOT / "spice").glob("*.sp")) + sorted((ROOT / "decks").glob("*.sp"))
    paths += sorted((ROOT / "benches").glob("*.sp"))
    return [path for path in paths if path.name != "junction.sp"]


# the rule itself

def test_rule_is_written_once():
    rule = (ROOT / "spice/junction.sp").read_text()
    assert ".func fin_area(fins)" in rule and ".func fin_perimeter(fins)" in rule
    for path in decks():
        assert ".func" not in path.read_text(), path


# every device line

@pytest.mark.parametrize("path", decks(), ids=lambda path: str(path.relative_to(ROOT)))
def test_every_device_carries_its_junction_terms(path):
    assert device_faults(path.read_text()) == []


def test_spice_has_devices():
    assert sum(path.read_text().count("nfin=") for path in (ROOT / "spice").glob("*.sp")) > 300


# the check on lines with a known answer

GOOD = "Nx d g s b nmos_rvt nfin=4 l=20n asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)}"


def test_good_line_passes():
    assert device_faults(GOOD) == []
    assert device_faults(GOOD + " $ 4 fins: a comment") == []


def test_missing_term_fails():
    assert device_faults(GOOD.replace(" pdej={fin_perimeter(4)}", "")) == [(1, "no pdej")]
    assert device_faults("Nx d g s b nmos_rvt nfin=4 l=20n") == [(1, f"no {term}") for term in TERMS]


def test_term_after_comment_fails():
    line = "Nx d g s b nmos_rvt nfin=4 l=20n $ asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)}"
    assert len(device_faults(line)) == 4


def test_wrong_fin_count_or_swapped_rule_fails():
    assert device_faults(GOOD.replace("asej={fin_area(4)}", "asej={fin_area(2)}")) == [(1, "asej is fin_area(2) on 4 fins")]
    assert device_faults(GOOD.replace("psej={fin_perimeter(4)}", "psej={fin_area(4)}")) == [
        (1, "psej is fin_area(4) on 4 fins")]


def test_fin_count_parameter_follows_the_rule():
    line = ("Nn out in vss vss nmos_rvt nfin={fins} l=20n asej={fin_area(fins)} adej={fin_area(fins)} "
            "psej={fin_perimeter(fins)} pdej={fin_perimeter(fins)}")
    assert device_faults(line) == []
    assert device_faults(line.replace("adej={fin_area(fins)}", "adej={fin_area(3)}")) == [
        (1, "adej is fin_area(3) on fins fins")]
    assert device_faults(line.replace("nfin={fins}", "nfin={count}")) == [
        (1, f"{term} is {RULE[term]}(fins) on count fins") for term in TERMS]


def test_decks_share_one_bench_inverter():
    inverters = [path.name for path in sorted((ROOT / "decks").glob("*.sp"))
                 if re.search(r"^\.subckt\s+\S*inv", path.read_text(), re.M | re.I)]
    assert inverters == ["inverter.sp"]
