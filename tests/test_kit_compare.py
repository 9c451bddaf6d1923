import re
import shutil
from bisect import bisect_right
from pathlib import Path

import pytest

from benches import kit_compare
from benches.kit_compare import CompareError, Point, point, report, settled, simulate, worst
from zurin.characterise import CharacterisationError, kit_path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "kit_compare"
SCHEMATICS = ROOT / "schematics"
KIT_SCHEMATIC = kit_path("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
KIT_LIBERTY = kit_path("libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
TYPICAL_LIMITS = CASES / "typical.limits.toml"
LINE = re.compile(r"^clock_to_q (\S+) load=(\d+\.\d)fF edge=(rise|fall) ratio=(\d+\.\d{3}) goal<=1\.500 (met|missed)"
                  r"((?: \w+=-?\d+\.\dps){5})$")


def case(name):
    return (CASES / name).read_text()


def canned(monkeypatch, text):
    monkeypatch.setattr(kit_compare, "run_ngspice", lambda deck, folder: text)


def figures(line):
    match = LINE.match(line)
    assert match, line
    return {name: float(value) for name, value in re.findall(r"(\w+)=(-?\d+\.\d)ps", match.group(6))}


# RESULT LINES
def test_case_runs_split_as_by_hand(monkeypatch, tmp_path):
    canned(monkeypatch, case("cluster.txt"))
    cluster = simulate("", tmp_path, kit_compare.CLUSTER_FIGURES, "cluster")
    canned(monkeypatch, case("kit.txt"))
    kit = simulate("", tmp_path, kit_compare.KIT_FIGURES, "kit")
    rise = point("typ_1p20V_25C", 0.004, "rise", cluster, kit)
    fall = point("typ_1p20V_25C", 0.004, "fall", cluster, kit)

    # 5.2483 ns CLK rise, CKL 5.3508, ckp 5.5156, Q 5.6490; the kit's Q 5.4361
    assert (rise.idff, rise.eclk, rise.stage, rise.data, rise.kit) == pytest.approx((400.7, 102.5, 164.8, 133.4, 187.8))
    assert rise.ratio == 2.134

    # 10.2483 ns CLK rise, CKL 10.3508, ckn 10.4283, Q 10.6261; the kit's Q 10.4342
    assert (fall.idff, fall.eclk, fall.stage, fall.data, fall.kit) == pytest.approx((377.8, 102.5, 77.5, 197.8, 185.9))
    assert fall.ratio == 2.032


@pytest.mark.parametrize("name, message", [("cluster_garbled.txt", "cannot read"),
                                           ("cluster_not_number.txt", "not a number"),
                                           ("cluster_twice.txt", "printed twice"),
                                           ("cluster_missing.txt", "t_local2"),
                                           ("kit.txt", "t_ckl1")])
def test_bad_cluster_output_fails(monkeypatch, tmp_path, name, message):
    canned(monkeypatch, case(name))
    with pytest.raises(CompareError, match=message):
        simulate("", tmp_path, kit_compare.CLUSTER_FIGURES, "cluster")


def test_empty_output_fails(monkeypatch, tmp_path):
    canned(monkeypatch, "")
    with pytest.raises(CompareError, match="no result"):
        simulate("", tmp_path, kit_compare.KIT_FIGURES, "kit")


@pytest.mark.parametrize("name, message", [("kit_glitch.txt", "not fall cleanly"),
                                           ("kit_not_at_rail.txt", "not rise cleanly")])
def test_q_off_its_rails_fails(monkeypatch, tmp_path, name, message):
    canned(monkeypatch, case(name))
    result = simulate("", tmp_path, kit_compare.KIT_FIGURES, "kit")
    with pytest.raises(CompareError, match=message):
        settled(result, 1.2, "kit")


@pytest.mark.parametrize("after, fails", [(0.6, True), (0.418, False)])
def test_q_short_of_the_far_rail_passes_the_middle(monkeypatch, tmp_path, after, fails):
    canned(monkeypatch, case("kit.txt"))
    result = simulate("", tmp_path, kit_compare.KIT_FIGURES, "kit") | {"v_after2": after}
    if fails:
        with pytest.raises(CompareError, match="not fall cleanly"):
            settled(result, 1.2, "kit")
    else:
        assert settled(result, 1.2, "kit") is result


# GOAL AND WORST
def make_point(idff, kit, corner="typ_1p20V_25C", edge="rise"):
    return Point(corner, 0.004, edge, idff, 100.0, 100.0, idff - 200.0, kit)


@pytest.mark.parametrize("idff, kit, met", [(300.0, 200.0, True), (300.2, 200.0, False),
                                            (150.0, 100.0, True), (150.1, 100.0, False),
                                            (450.2, 300.1, True)])
def test_goal_at_one_and_a_half_as_printed(idff, kit, met):
    assert make_point(idff, kit).met == met
    assert ("ratio=1.500 goal<=1.500 met" in make_point(idff, kit).line()) == met


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_is_the_largest_ratio(order):
    candidates = [make_point(240.0, 200.0, edge="rise"), make_point(310.0, 200.0, "slow_1p08V_125C", "fall")]
    chosen = [candidates[index] for index in order]
    assert worst(chosen) is candidates[1]
    summary = report(chosen, "netlists", "kit.spice", ("schematic", "extracted"), 4.651e-15).splitlines()[-1]
    assert summary == ("summary points=2 missed=1 worst_ratio=1.550 at=slow_1p08V_125C/4.0fF/fall "
                       "goal<=1.500 missed")


def test_report_lines_are_fixed_text():
    text = report([make_point(250.0, 187.8), make_point(280.0, 200.0, edge="fall")], "build/extracted",
                  "build/compare/kit/sg13g2_dfrbp_1.spice", ("extracted", "extracted"), 4.651e-15)
    lines = text.splitlines()
    assert lines[0] == ("# Written by benches/kit_compare.py from build/extracted and "
                        "build/compare/kit/sg13g2_dfrbp_1.spice; do not edit.")
    assert lines[1].startswith("netlists build/extracted view=extracted kit=build/compare/kit/sg13g2_dfrbp_1.spice "
                               "kit_view=extracted wire=4.651fF ramp=96.6ps ")
    assert lines[2] == ("clock_to_q typ_1p20V_25C load=4.0fF edge=rise ratio=1.331 goal<=1.500 met idff=250.0ps "
                        "kit=187.8ps eclk=100.0ps stage=100.0ps data=50.0ps")
    assert figures(lines[3])["idff"] == 280.0
    assert lines[4] == "summary points=2 missed=0 worst_ratio=1.400 at=typ_1p20V_25C/4.0fF/fall goal<=1.500 met"


# NETLISTS
def netlist_folder(tmp_path, idff=None):
    folder = tmp_path / "netlists"
    folder.mkdir()
    shutil.copy(CASES / idff if idff else SCHEMATICS / "zr_idff_1.spice", folder / "zr_idff_1.spice")
    shutil.copy(SCHEMATICS / "zr_eclk_1.spice", folder / "zr_eclk_1.spice")
    return folder


@pytest.mark.parametrize("idff", [None, "idff_storage_q.spice"])
def test_register_with_or_without_its_own_output_stage_is_accepted(tmp_path, idff):
    cells, kit = kit_compare.netlists(netlist_folder(tmp_path, idff), KIT_SCHEMATIC)
    assert cells.idff.name == "zr_idff_1.spice" and kit == KIT_SCHEMATIC
    assert kit_compare.view(cells.idff, "zr_idff_1") == "schematic"


@pytest.mark.parametrize("idff, kit, message", [
    ("idff_no_ckp.spice", None, "has no net ckp"),
    (None, "kit_ports_swapped.spice", "expected Q Q_N CLK D RESET_B VDD VSS"),
    (None, "kit_other_name.spice", "no subcircuit sg13g2_dfrbp_1"),
    (None, "absent.spice", "absent.spice is missing"),
])
def test_bad_netlist_stops_the_script(tmp_path, capsys, idff, kit, message):
    folder = netlist_folder(tmp_path, idff)
    kit_netlist = CASES / kit if kit else KIT_SCHEMATIC
    assert kit_compare.main([str(folder), "--kit", str(kit_netlist), "--out", str(tmp_path / "out")]) == 1
    error = capsys.readouterr().err.strip()
    assert error.startswith("kit_compare:") and message in error and len(error.splitlines()) == 1
    assert not (tmp_path / "out" / "clock_to_q.txt").exists()


def test_missing_register_netlist_stops_the_script(tmp_path, capsys):
    (tmp_path / "zr_eclk_1.spice").write_text((SCHEMATICS / "zr_eclk_1.spice").read_text())
    assert kit_compare.main([str(tmp_path), "--kit", str(KIT_SCHEMATIC), "--out", str(tmp_path / "out")]) == 1
    assert "zr_idff_1.spice is missing" in capsys.readouterr().err


def test_extracted_title_line_names_the_view(tmp_path):
    extracted = tmp_path / "sg13g2_dfrbp_1.spice"
    extracted.write_text("* sg13g2_dfrbp_1, extracted by Magic\n.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS\n"
                         ".ends sg13g2_dfrbp_1\n")
    assert kit_compare.view(extracted, "sg13g2_dfrbp_1") == "extracted"
    assert kit_compare.view(KIT_SCHEMATIC, "sg13g2_dfrbp_1") == "schematic"


# FAILED RUNS
def test_failed_ngspice_stops_the_script(monkeypatch, tmp_path, capsys):
    def failing(deck, folder):
        raise CharacterisationError(f"{folder}: meas tran t_local1 when v(xdut.ckp)=0.6 rise=1 failed!")

    monkeypatch.setattr(kit_compare, "run_ngspice", failing)
    assert kit_compare.main([str(SCHEMATICS), "--kit", str(KIT_SCHEMATIC), "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "failed!" in error and len(error.strip().splitlines()) == 1
    assert not (tmp_path / "clock_to_q.txt").exists()


def test_kit_run_without_cluster_figures_stops_the_script(monkeypatch, tmp_path, capsys):
    canned(monkeypatch, case("kit.txt"))
    assert kit_compare.main([str(SCHEMATICS), "--kit", str(KIT_SCHEMATIC), "--out", str(tmp_path)]) == 1
    assert "no result for t_ckl1" in capsys.readouterr().err


# AGAINST THE KIT LIBERTY
def liberty_table(text, table):
    """index_1 (input slew, ns), index_2 (load, pF) and values of one CLK to Q table of sg13g2_dfrbp_1."""
    cell = text[text.index("cell (sg13g2_dfrbp_1)"):]
    cell = cell[:cell.index("\n  cell (")]
    pin = cell[cell.index("pin (Q)"):]
    timing = next(part for part in pin.split("timing ()")[1:] if 'related_pin : "CLK"' in part.split("}")[0])
    match = re.search(rf"{table} \(\w+\) \{{\s*index_1 \(\"([^\"]+)\"\);\s*index_2 \(\"([^\"]+)\"\);"
                      rf"\s*values \((.*?)\);", timing, re.S)
    assert match, table
    slews, loads = ([float(value) for value in match.group(index).split(",")] for index in (1, 2))
    rows = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]+)"', match.group(3))]
    assert len(rows) == len(slews) and all(len(row) == len(loads) for row in rows), table
    return slews, loads, rows


def interpolated(table, slew, load):
    slews, loads, rows = table
    assert slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]
    row = min(bisect_right(slews, slew), len(slews) - 1) - 1
    column = min(bisect_right(loads, load), len(loads) - 1) - 1
    across = (load - loads[column]) / (loads[column + 1] - loads[column])
    down = (slew - slews[row]) / (slews[row + 1] - slews[row])
    near = [rows[index][column] + across * (rows[index][column + 1] - rows[index][column]) for index in (row, row + 1)]
    return near[0] + down * (near[1] - near[0])


def test_interpolation_against_table_corners():
    table = ([1.0, 2.0], [10.0, 20.0], [[100.0, 200.0], [300.0, 600.0]])
    assert interpolated(table, 1.0, 20.0) == 200.0
    assert interpolated(table, 2.0, 10.0) == 300.0
    assert interpolated(table, 1.5, 15.0) == pytest.approx((150.0 + 450.0) / 2)
    with pytest.raises(AssertionError):
        interpolated(table, 2.5, 15.0)


def test_reported_kit_figure_against_kit_liberty(monkeypatch, tmp_path):
    """The kit register at 4 fF, typical corner, against the CLK to Q tables of the kit's typical Liberty.

    The run uses the kit's schematic netlist, because an extraction is a build product, and a 20 ps
    maximum step, which moves every figure by less than 1 ps, so that the cluster run stays short.
    On this netlist the bench sits 4 % (rise) and 6 % (fall) below the tables, which were characterised
    by the kit from its own netlist and input waveform. The tolerance of 8 % still catches a swapped edge,
    which puts the rise 14 % low, and the rise must exceed the fall by the tables' 18.6 ps within 10 ps.
    The extracted netlist is 13 % faster on the rise than the tables and can't be held this tightly.
    """
    for path in (KIT_SCHEMATIC, KIT_LIBERTY):
        if not path.is_file():
            pytest.fail(f"{path} is missing: set PDK_ROOT")
    monkeypatch.setattr(kit_compare, "LOADS", (0.004,))
    monkeypatch.setattr(kit_compare, "MAX_STEP", 0.02)
    out = tmp_path / "out"
    assert kit_compare.main([str(SCHEMATICS), "--kit", str(KIT_SCHEMATIC), "--out", str(out),
                             "--limits", str(TYPICAL_LIMITS)]) == 0
    lines = (out / "clock_to_q.txt").read_text().splitlines()
    assert lines[0].startswith("# Written by benches/kit_compare.py") and "kit_view=schematic" in lines[1]
    assert len(lines) == 5 and lines[4].startswith("summary points=2 ")
    found = {}
    for line in lines[2:4]:
        edge = LINE.match(line).group(3)
        found[edge] = figures(line)
        parts = found[edge]
        assert parts["idff"] == pytest.approx(parts["eclk"] + parts["stage"] + parts["data"], abs=0.05)
        assert min(parts.values()) > 0

    text = KIT_LIBERTY.read_text()
    for key in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                "output_threshold_pct_fall"):
        assert float(re.search(rf"{key} : (\S+);", text).group(1)) == 50
    lower = float(re.search(r"slew_lower_threshold_pct_rise : (\S+);", text).group(1)) / 100
    upper = float(re.search(r"slew_upper_threshold_pct_rise : (\S+);", text).group(1)) / 100
    slew = kit_compare.RAMP * (upper - lower)
    liberty = {edge: interpolated(liberty_table(text, f"cell_{edge}"), slew, 0.004) * 1e3 for edge in ("rise", "fall")}
    assert liberty["rise"] == pytest.approx(216.9, abs=0.1) and liberty["fall"] == pytest.approx(198.3, abs=0.1)
    for edge in ("rise", "fall"):
        assert found[edge]["kit"] == pytest.approx(liberty[edge], rel=0.08)
    difference = found["rise"]["kit"] - found["fall"]["kit"]
    assert difference == pytest.approx(liberty["rise"] - liberty["fall"], abs=10.0)


def test_unwritable_output_folder_stops_the_script_in_one_line(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(kit_compare, "run_ngspice", lambda deck, folder: pytest.fail("ngspice was started"))
    blocker = tmp_path / "file"
    blocker.write_text("")
    assert kit_compare.main([str(SCHEMATICS), "--kit", str(KIT_SCHEMATIC), "--out", str(blocker / "out")]) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"kit_compare: cannot write in {blocker / 'out' / 'runs'}: ")
    assert len(error.splitlines()) == 1
