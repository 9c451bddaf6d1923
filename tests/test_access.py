import pytest

from zurin.access import MIN_ON_GRID, AccessError, count, failures, main, read_points, signal_pins
from zurin.rules import ROOT, Rules

CASES = ROOT / "tests" / "cases" / "access"
LEF = CASES / "cells.lef"


@pytest.fixture(scope="module")
def rules():
    return Rules()


def counts(name, rules):
    rows, _ = count(CASES / name, [LEF], rules)
    return {(master, pin, orientation): (total, on_grid) for master, pin, _, orientation, total, on_grid in rows}


def run(name, tmp_path):
    out = tmp_path / "access.txt"
    status = main(["--points", str(CASES / name), "--lef", str(LEF), "--out", str(out)])
    return status, out


# READERS
def test_signal_pins_leave_out_supplies():
    assert signal_pins([LEF]) == [("zr_inv_2", "A"), ("zr_inv_2", "Y")]


def test_repeated_points_count_once(rules):
    assert counts("repeated.txt", rules)[("zr_inv_2", "A", "R0")] == (2, 2)


def test_units_other_than_nm(rules):
    assert counts("units_2000.txt", rules) == counts("repeated.txt", rules)


# LIMIT
def test_two_on_grid_passes(rules, tmp_path):
    assert counts("two_on_grid.txt", rules)[("zr_inv_2", "A", "R0")] == (3, MIN_ON_GRID)
    status, out = run("two_on_grid.txt", tmp_path)
    assert status == 0
    text = out.read_text()
    assert text.startswith("# Written by zurin.access")
    assert "zr_inv_2  A    0        R0           3       2" in text


def test_one_on_grid_fails(rules, tmp_path):
    assert counts("one_on_grid.txt", rules)[("zr_inv_2", "A", "R0")] == (2, MIN_ON_GRID - 1)
    status, out = run("one_on_grid.txt", tmp_path)
    assert status == 1
    assert not out.exists()


def test_half_track_not_counted(rules, tmp_path):
    found = counts("half_track.txt", rules)
    assert found[("zr_inv_2", "A", "R0")] == (2, 1)
    assert found[("zr_inv_2", "Y", "R0")] == (2, 1)
    assert run("half_track.txt", tmp_path)[0] == 1


def test_pin_with_no_entry_fails(rules, tmp_path):
    rows, _ = count(CASES / "no_entry.txt", [LEF], rules)
    assert failures(rows) == ["zr_inv_2 Y in pattern 0 (R0) has no access point"]
    assert run("no_entry.txt", tmp_path)[0] == 1


# PATTERNS
def test_each_orientation_counts_alone(rules, tmp_path):
    found = counts("two_patterns.txt", rules)
    assert found[("zr_inv_2", "A", "MX")] == (2, 2) and found[("zr_inv_2", "A", "R0")] == (2, 2)
    assert run("two_patterns.txt", tmp_path)[0] == 0


def test_one_on_grid_in_each_orientation_fails(rules, tmp_path):
    """Merged over both orientations A would have two points on both grids."""
    found = counts("one_on_grid_each_pattern.txt", rules)
    assert found[("zr_inv_2", "A", "MX")] == (2, 1) and found[("zr_inv_2", "A", "R0")] == (2, 1)
    assert run("one_on_grid_each_pattern.txt", tmp_path)[0] == 1


def test_pin_missing_from_one_pattern_fails(rules, tmp_path):
    rows, _ = count(CASES / "pin_missing_in_pattern.txt", [LEF], rules)
    assert failures(rows) == ["zr_inv_2 Y in pattern 1 (R0) has no access point"]
    assert run("pin_missing_in_pattern.txt", tmp_path)[0] == 1


def test_unknown_orientation_fails():
    with pytest.raises(AccessError, match=r"orientation_garbled.txt:5: cannot read"):
        read_points(CASES / "orientation_garbled.txt")


def test_master_without_points_fails(rules):
    rows, _ = count(CASES / "two_patterns.txt", [LEF, CASES / "buffer.lef"], rules)
    assert "zr_buf_x A has no access point" in failures(rows)


# UNREADABLE INPUTS
def test_missing_file_fails(tmp_path):
    with pytest.raises(AccessError, match="no access point file"):
        read_points(CASES / "absent.txt")
    assert run("absent.txt", tmp_path)[0] == 1


def test_missing_lef_fails(tmp_path):
    out = tmp_path / "access.txt"
    status = main(["--points", str(CASES / "two_on_grid.txt"), "--lef", str(CASES / "absent.lef"), "--out", str(out)])
    assert status == 1


def test_garbled_line_fails(tmp_path):
    with pytest.raises(AccessError, match=r"garbled.txt:4: cannot read"):
        read_points(CASES / "garbled.txt")
    assert run("garbled.txt", tmp_path)[0] == 1


def test_no_units_fails(tmp_path):
    with pytest.raises(AccessError, match="no units line"):
        read_points(CASES / "no_units.txt")
    assert run("no_units.txt", tmp_path)[0] == 1


def test_failed_count_keeps_old_report(tmp_path):
    out = tmp_path / "access.txt"
    out.write_text("old\n")
    status = main(["--points", str(CASES / "one_on_grid.txt"), "--lef", str(LEF), "--out", str(out)])
    assert status == 1
    assert out.read_text() == "old\n"


def test_bad_report_ends_in_one_line(tmp_path, capsys):
    status, _ = run("one_on_grid_each_pattern.txt", tmp_path)
    error = capsys.readouterr().err
    assert status == 1 and len(error.splitlines()) == 1
    assert error.startswith("zurin.access: 2 of 4 pin rows fail: zr_inv_2 A in pattern 0 (MX) has 1 access points")
    assert "zr_inv_2 A in pattern 1 (R0)" in error
