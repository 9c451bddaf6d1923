import re
from pathlib import Path

import pytest

from zurin.cells import GENERATORS
from zurin.characterise import liberty_cells
from zurin.liberty import read, table

ROOT = Path(__file__).resolve().parent.parent
TIMING = ROOT / "build" / "block" / "timing.txt"
STAGE = re.compile(r"^\s*([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+([v^])\s+(\S+)/Y \((\w+)\)\s*$")


def timing_text():
    if not TIMING.is_file():
        pytest.fail(f"{TIMING} is missing: run make first")
    return TIMING.read_text()


def stages(corner):
    """(load, slew, delay, edge, instance, cell) of every cell output on the worst chain path at corner."""
    sections = timing_text().split("Startpoint:")
    found = [section for section in sections if f"Corner: {corner}" in section and "Path Group: chains" in section]
    assert len(found) == 1, f"{TIMING} has {len(found)} chain paths at {corner}"
    rows = []
    for line in found[0].splitlines():
        match = STAGE.match(line)
        if match:
            load, slew, delay, _time = (float(value) for value in match.groups()[:4])
            rows.append((load, slew, delay, "rise" if match.group(5) == "^" else "fall", match.group(6), match.group(7)))
    assert len(rows) > 2, f"no cell stages at {corner} in {TIMING}"
    return rows


def interpolate(group, slew, load):
    index_1, index_2, rows = table(group, group.kind)
    assert index_1[0] <= slew <= index_1[-1] and index_2[0] <= load <= index_2[-1]
    row = max(i for i in range(len(index_1) - 1) if index_1[i] <= slew)
    column = max(j for j in range(len(index_2) - 1) if index_2[j] <= load)
    u = (slew - index_1[row]) / (index_1[row + 1] - index_1[row])
    v = (load - index_2[column]) / (index_2[column + 1] - index_2[column])
    return ((1 - u) * (1 - v) * rows[row][column] + u * (1 - v) * rows[row + 1][column]
            + (1 - u) * v * rows[row][column + 1] + u * v * rows[row + 1][column + 1])


@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_stage_delay_matches_a_hand_lookup_of_the_liberty_table(corner):
    """The third stage of the worst path, timed from the slew of the stage before it and its own load.

    Rise and fall differ by more than 10% at these points, so a swapped edge fails as well as a unit error.
    """
    rows = stages(corner)
    _, slew_in, _, _, _, _ = rows[1]
    load, _, delay, edge, _, cell = rows[2]
    timing = read(ROOT / "build" / "lib" / f"zurin_{corner}.lib").child("cell", cell).child("pin", "Y").children("timing")[0]
    expected = interpolate(timing.children(f"cell_{edge}")[0], slew_in, load)
    other = interpolate(timing.children(f"cell_{'fall' if edge == 'rise' else 'rise'}")[0], slew_in, load)
    assert abs(other - expected) > 0.1 * expected
    assert delay == pytest.approx(expected, rel=0.05)


def test_every_corner_has_a_worst_path():
    text = TIMING.read_text() if TIMING.is_file() else ""
    for corner in ("typ_1p20V_25C", "slow_1p08V_125C"):
        for group in ("chains", "cluster"):
            assert re.search(rf"^{corner}\s+{group}\s+\S+\s+\S+\s+-?[\d.]+$", text, re.M), (corner, group)


def test_block_uses_every_row_cell():
    """The routed check needs every cell with signal pins in the block netlist."""
    netlist = (ROOT / "block" / "chains.v").read_text()
    used = set(re.findall(r"^\s*(zr_\w+)\s+\w+\s*\(", netlist, re.M))
    assert used == {name for name, generator in GENERATORS.items() if generator.PINS}


def test_cells_without_liberty_are_listed_as_untimed():
    text = timing_text()
    for name in set(GENERATORS) - set(liberty_cells()):
        if GENERATORS[name].PINS:
            assert re.search(rf"^  {name}: \S", text, re.M), name


@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_worst_path_stays_inside_the_tables(corner):
    """OpenSTA extrapolates outside a table, so every slew and load on the path must lie within its index."""
    rows = stages(corner)
    cell = read(ROOT / "build" / "lib" / f"zurin_{corner}.lib").child("cell", "zr_inv_2")
    index_1, index_2, _ = table(cell.child("pin", "Y").children("timing")[0].children("cell_rise")[0], "cell_rise")
    for load, slew, _, _, instance, _ in rows:
        assert index_2[0] <= load <= index_2[-1], instance
        assert index_1[0] <= slew <= index_1[-1], instance
