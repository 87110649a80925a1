import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]


def section(text, heading):
    """The lines under a level-two heading, up to the next one."""
    match = re.search(rf"^## {re.escape(heading)}\n(.*?)(?=^## |\Z)", text, re.M | re.S)
    if match is None:
        raise ValueError(f"no section {heading!r}")
    return match.group(1)


def column(text, heading, index=0):
    """One column of the first Markdown table of a section, header and rule left out."""
    rows = [line for line in section(text, heading).splitlines() if line.startswith("|")]
    if len(rows) < 3:
        raise ValueError(f"no table under {heading!r}")
    return [[cell.strip() for cell in row.strip("|").split("|")][index] for row in rows[2:]]


def names(cell):
    """Pin names of a cell: 'phase0 to phase4', 'a, b', 'band[4:0]' and 'none (host)'."""
    found = []
    for part in re.split(r",\s*", cell):
        part = part.strip()
        span = re.fullmatch(r"([a-z_]+)(\d+) to ([a-z_]+)(\d+)", part)
        if span:
            low, high = sorted((int(span.group(2)), int(span.group(4))))
            found += [f"{span.group(1)}{bit}" for bit in range(low, high + 1)]
        elif part.startswith("none"):
            continue
        elif re.fullmatch(r"[a-z_]+\d*(\[\d+:\d+\])?", part):
            found.append(re.sub(r"\[.*\]", "", part))
        else:
            raise ValueError(f"unreadable pin name {part!r}")
    return found


def top_ports():
    text = (ROOT / "spice/sigwren.sp").read_text()
    match = re.search(r"^\.subckt sigwren ((?:.*\n\+.*)*.*)", text, re.M)
    return set(match.group(1).replace("\n+", " ").split())


def logic_ports():
    text = (ROOT / "rtl/sigwren_logic.sv").read_text()
    header = text[text.index(") (") : text.index(");")]
    return set(re.findall(r"(?:input|output)\s+logic\s*(?:\[[^\]]+\])?\s*(\w+)", header))


def instances():
    text = (ROOT / "spice/sigwren.sp").read_text()
    return {line.split()[-1] for line in text.splitlines() if line.startswith("X")}


def boxes(diagram):
    """Names written inside boxes: a left edge that runs down from a top-left corner to a bottom-left one."""
    lines = diagram.splitlines()
    found = set()
    for row, line in enumerate(lines[1:], 1):
        for match in re.finditer(r"[│┤] ([a-z]+)", line):
            column = match.start()
            edge = [text[column:column + 1] for text in lines[row + 1:]]
            closed = next((char for char in edge if char != "│"), "")
            if lines[row - 1][column:column + 1] == "┌" and closed == "└":
                found.add(match.group(1))
    return found


README = (ROOT / "README.md").read_text()


# the README against the netlist and the logic

def test_pin_table_lists_every_port_of_the_top_level_once():
    listed = [name for cell in column(README, "Pins") for name in names(cell)]
    assert sorted(listed) == sorted(top_ports())


def test_hook_up_table_lists_every_logic_port_and_only_top_level_nets():
    ports = [name for cell in column(README, "Hook-up of the calibration logic") for name in names(cell)]
    nets = [name for cell in column(README, "Hook-up of the calibration logic", 1) for name in names(cell)]
    assert sorted(ports) == sorted(logic_ports())
    assert set(nets) <= top_ports() and len(nets) == len(set(nets))


def test_block_diagram_draws_every_block_of_the_top_level():
    diagram = re.search(r"```\n(.*?)```", README, re.S).group(1)
    assert boxes(diagram) == instances()


# the readers on known text

TABLE = """## Pins

| Pin | Direction |
|---|---|
| ref | in |
| phase0 to phase2, clk | out |

## Next
"""


def test_names_expand_ranges_lists_and_buses():
    assert column(TABLE, "Pins") == ["ref", "phase0 to phase2, clk"]
    assert names("phase0 to phase2, clk") == ["phase0", "phase1", "phase2", "clk"]
    assert names("band[4:0]") == ["band"]
    assert names("none (host)") == []


@pytest.mark.parametrize("text", ["## Other\n| a |\n|---|\n| b |\n", "## Pins\nno table\n"])
def test_a_missing_section_or_table_fails(text):
    with pytest.raises(ValueError):
        column(text, "Pins")


def test_boxes_are_told_from_labels():
    diagram = "┌─────┐ up\n│ pfd ├──►│ up │\n│     │   │\n└─────┘   └──\n"
    assert boxes(diagram) == {"pfd"}


def test_an_unreadable_pin_fails():
    with pytest.raises(ValueError):
        names("phase0 through phase4")


def test_a_dropped_pin_is_seen():
    dropped = README.replace("| loop_en | in |", "| loop | in |")
    listed = [name for cell in column(dropped, "Pins") for name in names(cell)]
    assert sorted(listed) != sorted(top_ports())
