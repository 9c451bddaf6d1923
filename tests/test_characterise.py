import json
import re
from itertools import product
from pathlib import Path
from types import SimpleNamespace

import pytest

from zurin import characterise
from zurin.characterise import (Arc, CharacterisationError, Corner, arcs_of, has_liberty, read_points, sweep,
                                timing_sense, worst_side)
from zurin.cells import GENERATORS
from zurin.function import Function, FunctionError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterise"
NETLIST = ROOT / "build" / "extracted" / "zr_inv_2.spice"
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25)


def needs_netlist():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: run make first")


# FUNCTIONS
@pytest.mark.parametrize("text, values, expected", [
    ("!A", {"A": 1}, False),
    ("!(A&B)", {"A": 1, "B": 1}, False),
    ("A&B|C", {"A": 0, "B": 1, "C": 1}, True),
    ("A|B&C", {"A": 0, "B": 1, "C": 0}, False),
    ("A^B", {"A": 1, "B": 1}, False),
])
def test_function_values(text, values, expected):
    assert Function(text)(values) == expected


@pytest.mark.parametrize("text", ["A&", "(A|B", "A B", "", "A$B", "&A"])
def test_garbled_function_is_refused(text):
    with pytest.raises(FunctionError):
        Function(text)


def test_arcs_take_only_sensitising_side_states():
    arcs = arcs_of("nand", ["A", "B"], {"Y": Function("!(A&B)")})
    from_a = [arc for arc in arcs if arc.pin == "A"]
    assert {arc.pin_edge: arc.output_edge for arc in from_a} == {"rise": "fall", "fall": "rise"}
    assert all(arc.side == {"B": 1} for arc in from_a)
    assert len(arcs) == 4
    assert all(arc.shared == 1 for arc in arcs)


def test_three_output_gate_gets_one_arc_per_output_with_its_sense():
    functions = {"CKL": Function("CLK"), "CTL": Function("!CLK"), "PCK": Function("CLK")}
    arcs = arcs_of("clock", ["CLK"], functions)
    assert len(arcs) == 6
    senses = {output: timing_sense([arc for arc in arcs if arc.output == output]) for output in functions}
    assert senses == {"CKL": "positive_unate", "CTL": "negative_unate", "PCK": "positive_unate"}
    assert all(arc.shared == 3 for arc in arcs)


def test_xor_arc_is_non_unate():
    assert timing_sense(arcs_of("xor", ["A", "B"], {"Y": Function("A^B")})[:4]) == "non_unate"


# LIBERTY VIEW
def generator(pins, functions=None):
    fields = {"PINS": pins}
    if functions is not None:
        fields["FUNCTIONS"] = functions
    return SimpleNamespace(**fields)


def test_cell_with_outputs_and_no_functions_has_no_liberty_view():
    assert not has_liberty(generator({"D": "INPUT", "Q": "OUTPUT"}))
    assert has_liberty(generator({"A": "INPUT", "Y": "OUTPUT"}, {"Y": "!A"}))
    assert has_liberty(generator({}))


def test_cell_without_liberty_view_is_not_characterised(tmp_path, monkeypatch, capsys):
    latch = generator({"D": "INPUT", "G": "INPUT", "Q": "OUTPUT"})
    monkeypatch.setattr(characterise, "GENERATORS", {"zr_inv_2": characterise.GENERATORS["zr_inv_2"], "latch": latch})
    assert characterise.main(["--no-liberty"]) == 0
    assert capsys.readouterr().out.split() == ["latch"]
    assert characterise.main(["--out", str(tmp_path), "latch"]) == 1
    assert "latch" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


# TRANSIENT LENGTH
def deck_stops(slews, loads):
    arc = Arc("zr_inv_2", "Y", "A", "rise", "fall")
    deck = characterise.sweep_deck(arc, TYPICAL, NETLIST, ["A", "Y", "VDD", "VSS"], slews, loads)
    return [float(stop) for stop in re.findall(r"^tran \S+ (\S+)n ", deck, re.M)]


def test_sweep_runs_each_point_for_the_generator_settling_time(monkeypatch):
    # ramp start 0.1 + 0.3 / 0.6 + settling 1.5 + 40 ns/pF 0.05 pF = 4.1 ns
    assert deck_stops((0.008, 0.3), (0.002, 0.05)) == pytest.approx([1.6933, 3.6133, 2.18, 4.1], abs=1e-4)
    monkeypatch.setattr(GENERATORS["zr_inv_2"], "SETTLE", 2.5, raising=False)
    assert deck_stops((0.3,), (0.05,)) == pytest.approx([5.1])


@pytest.mark.parametrize("start, end, quiet", [
    (2e-9, 21e-9, True), (2e-9, 21.01e-9, False), (-2e-9, -21.01e-9, False), (0.0, 1e-9, True), (0.0, 1.01e-9, False),
])
def test_stop_time_must_find_a_quiet_cell(start, end, quiet):
    # ten times the current before the edge, plus 1 nA
    point = {"start": start, "end": end}
    if quiet:
        characterise.check_quiet(point, "probe")
    else:
        with pytest.raises(CharacterisationError, match="probe: the cell still draws"):
            characterise.check_quiet(point, "probe")


def test_shared_energy_is_split_between_the_outputs():
    point = {"stop": 3.0, "delay": 1e-10, "transition": 5e-11, "supply": -3e-14, "input": 1e-15, "start": 0, "end": 0}
    alone = characterise.point_figures(point, Arc("clock", "CKL", "CLK", "fall", "fall"), TYPICAL, 0.002)
    shared = characterise.point_figures(point, Arc("clock", "CKL", "CLK", "fall", "fall", shared=3), TYPICAL, 0.002)
    assert shared["energy"] == pytest.approx(alone["energy"] / 3)
    assert shared["supply_energy"] == alone["supply_energy"]


# PARSING NGSPICE OUTPUT
def test_complete_points_are_read():
    points = read_points((CASES / "points_complete.txt").read_text(), 2, 2, "case")
    assert points[1, 1]["delay"] == pytest.approx(4.8e-11)
    assert points[0, 1]["supply"] == pytest.approx(-1.6e-14)


@pytest.mark.parametrize("case", ["points_missing", "points_garbled", "measure_empty", "measure_missing",
                                  "points_twice"])
def test_bad_ngspice_output_fails(case):
    with pytest.raises(CharacterisationError):
        read_points((CASES / f"{case}.txt").read_text(), 2, 2, case)


def test_empty_output_fails():
    with pytest.raises(CharacterisationError):
        read_points("", 2, 2, "nothing")


def test_failed_measure_in_ngspice_fails_the_run(tmp_path, monkeypatch):
    """A threshold above VDD can never be crossed, so ngspice prints a failed measure."""
    needs_netlist()
    monkeypatch.setattr(characterise, "SLEW_HIGH", 1.5)
    arc = Arc("zr_inv_2", "Y", "A", "rise", "fall")
    with pytest.raises(CharacterisationError, match="failed|not a number|lacks"):
        sweep(arc, TYPICAL, NETLIST, tmp_path, slews=(0.06,), loads=(0.008,))


def test_unread_measure_in_ngspice_fails_the_run(tmp_path, monkeypatch):
    """A printed field that no measure wrote is an error, never a zero."""
    needs_netlist()
    monkeypatch.setattr(characterise, "FIELDS", characterise.FIELDS + ("unmeasured",))
    arc = Arc("zr_inv_2", "Y", "A", "rise", "fall")
    with pytest.raises(CharacterisationError):
        sweep(arc, TYPICAL, NETLIST, tmp_path, slews=(0.06,), loads=(0.008,))


# WORST SIDE STATE
def point(delay, transition):
    return {"delay": delay, "transition": transition, "energy": transition / 10}


@pytest.mark.parametrize("order", [0, 1])
def test_worst_side_takes_the_slower_state_in_either_order(order):
    slow = {"when": "B", "table": [[point(0.30, 0.21), point(0.50, 0.40)]]}
    fast = {"when": "!B", "table": [[point(0.20, 0.25), point(0.55, 0.30)]]}
    candidates = [slow, fast] if order == 0 else [fast, slow]
    table = worst_side(candidates)
    assert table[0][0]["delay"] == 0.30 and table[0][0]["transition"] == 0.21 and table[0][0]["when"] == "B"
    assert table[0][1]["delay"] == 0.55 and table[0][1]["transition"] == 0.30 and table[0][1]["when"] == "!B"


def test_worst_side_needs_a_state():
    with pytest.raises(CharacterisationError):
        worst_side([])


# ENERGY AGAINST A HAND CALCULATION
def test_large_load_energy_is_close_to_cv_squared(tmp_path):
    """At 1 pF the supply gives C VDD^2 = 1.44 pJ on a rising output and next to nothing on a falling one."""
    needs_netlist()
    load = 1.0
    cv2 = load * TYPICAL.vdd ** 2
    rising = sweep(Arc("zr_inv_2", "Y", "A", "fall", "rise"), TYPICAL, NETLIST, tmp_path / "rise",
                   slews=(0.06,), loads=(load,))[0][0]
    falling = sweep(Arc("zr_inv_2", "Y", "A", "rise", "fall"), TYPICAL, NETLIST, tmp_path / "fall",
                    slews=(0.06,), loads=(load,))[0][0]
    assert 1.0 <= rising["supply_energy"] / cv2 <= 1.08
    assert abs(rising["energy"]) < 0.05 * cv2
    assert abs(falling["supply_energy"]) < 0.05 * cv2
    assert abs(falling["energy"]) < 0.05 * cv2


def test_corners_come_from_the_limits():
    names = [corner.name for corner in characterise.corners()]
    assert names == ["typ_1p20V_25C", "slow_1p08V_125C"]


def test_unknown_process_is_refused(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "odd"\nprocess = "fs"\nvdd = 1.2\ntemp = 25\n')
    with pytest.raises(CharacterisationError, match="fs"):
        characterise.corners(limits)


# PIN CAPACITANCE
def capacitance_table(value):
    return [[{"capacitance": value}]]


@pytest.mark.parametrize("order", [0, 1])
def test_pin_capacitance_takes_the_larger_side_state_in_either_order(order):
    arcs = [Arc("nand", "Y", "A", "rise", "fall", {"B": 1}), Arc("nand", "Y", "A", "fall", "rise", {"B": 1}),
            Arc("nand", "Z", "A", "rise", "rise", {"B": 0}), Arc("nand", "Z", "A", "fall", "fall", {"B": 0})]
    tables = [capacitance_table(value) for value in (0.0061, 0.0052, 0.0058, 0.0064)]
    if order:
        arcs, tables = arcs[::-1], tables[::-1]
    assert characterise.pin_capacitance(arcs, tables, (0, 0)) == {"A": {"rise": 0.0061, "fall": 0.0064}}


def test_pin_capacitance_needs_both_edges():
    with pytest.raises(CharacterisationError, match="fall"):
        characterise.pin_capacitance([Arc("inv", "Y", "A", "rise", "fall")], [capacitance_table(0.006)], (0, 0))


# LEAKAGE OUTPUT
def test_leakage_states_are_read_in_order():
    text = "zurin state 1 power=1.4e-10\nzurin state 0 power=6.8e-11\n"
    assert characterise.read_states(text, 2, "case") == [6.8e-11, 1.4e-10]


@pytest.mark.parametrize("text", [
    "zurin state 0 power=6.8e-11\n",
    "zurin state 0 power=6.8e-11\nzurin state 1 power=\n",
    "zurin state 0 power=6.8e-11\nzurin state 1 power=1.4e-1.0\n",
    "zurin state 0 power=6.8e-11\nzurin state one power=1.4e-10\n",
])
def test_missing_or_garbled_leakage_fails(text):
    with pytest.raises(CharacterisationError):
        characterise.read_states(text, 2, "case")


# MISSING TOOLS
def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CharacterisationError, match="did not run"):
        characterise.run_ngspice("* empty\n.end\n", tmp_path / "run")


def test_missing_device_models_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(CharacterisationError, match="compiled device models"):
        characterise.run_ngspice("* empty\n.end\n", tmp_path / "run")


def test_missing_netlist_stops_the_whole_run(tmp_path):
    with pytest.raises(CharacterisationError, match="cannot read"):
        characterise.characterise(["zr_tap", "zr_inv_2"], [TYPICAL], tmp_path / "extracted", tmp_path / "runs",
                                  progress=lambda line: None)


def test_failed_run_in_the_pool_stops_the_whole_run(tmp_path, monkeypatch):
    needs_netlist()
    monkeypatch.setattr(characterise, "SLEW_HIGH", 1.5)
    with pytest.raises(CharacterisationError, match="failed|not a number|lacks"):
        characterise.characterise(["zr_inv_2"], [TYPICAL], NETLIST.parent, tmp_path / "runs", progress=lambda line: None)


@pytest.mark.parametrize("case, quiet", [("points_complete.txt", True), ("points_still_switching.txt", False)])
def test_sweep_refuses_a_point_whose_cell_still_switches(case, quiet, tmp_path, monkeypatch):
    netlist = tmp_path / "zr_inv_2.spice"
    netlist.write_text((ROOT / "schematics" / "zr_inv_2.spice").read_text())
    monkeypatch.setattr(characterise, "run_ngspice", lambda deck, folder: (CASES / case).read_text())
    arc = Arc("zr_inv_2", "Y", "A", "rise", "fall")
    if quiet:
        assert len(sweep(arc, TYPICAL, netlist, tmp_path, slews=(0.01, 0.1), loads=(0.002, 0.01))) == 2
    else:
        with pytest.raises(CharacterisationError, match=r"point \(1, 1\): the cell still draws 2.1 nA"):
            sweep(arc, TYPICAL, netlist, tmp_path, slews=(0.01, 0.1), loads=(0.002, 0.01))


# NETLISTS AND FOLDERS
def extracted_copy(tmp_path):
    needs_netlist()
    folder = tmp_path / "extracted"
    folder.mkdir()
    for name in GENERATORS:
        (folder / f"{name}.spice").write_text((NETLIST.parent / f"{name}.spice").read_text())
    return folder


def test_line_cut_short_stops_the_run_before_ngspice(tmp_path, monkeypatch, capsys):
    runs = []
    monkeypatch.setattr(characterise, "run_ngspice", lambda deck, folder: runs.append(folder))
    folder = extracted_copy(tmp_path)
    netlist = folder / "zr_eclk_1.spice"
    line = re.search(r"^X3 .*$", netlist.read_text(), re.M).group(0)
    netlist.write_text(netlist.read_text().replace(line, line.split(" ad=")[0]))
    assert characterise.main(["--extracted", str(folder), "--out", str(tmp_path / "out")]) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"zurin.characterise: {netlist}: zr_eclk_1: X3 has no w: ")
    assert len(error.splitlines()) == 1 and runs == []


def test_netlist_with_other_ports_stops_the_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(characterise, "run_ngspice", lambda deck, folder: pytest.fail("ngspice was started"))
    folder = extracted_copy(tmp_path)
    netlist = folder / "zr_inv_2.spice"
    netlist.write_text(netlist.read_text().replace(".subckt zr_inv_2 A Y VDD VSS", ".subckt zr_inv_2 Y A VDD VSS"))
    assert characterise.main(["--extracted", str(folder), "--out", str(tmp_path / "out")]) == 1
    assert "zr_inv_2 has ports Y A VDD VSS, expected A Y VDD VSS" in capsys.readouterr().err


def test_unwritable_output_folder_fails_in_one_line(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(characterise, "run_ngspice", lambda deck, folder: pytest.fail("ngspice was started"))
    blocker = tmp_path / "file"
    blocker.write_text("")
    assert characterise.main(["--extracted", str(extracted_copy(tmp_path)), "--out", str(blocker / "out")]) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"zurin.characterise: cannot write in {blocker / 'out' / 'runs'}: ")
    assert len(error.splitlines()) == 1


def test_unwritable_run_folder_fails(tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("")
    with pytest.raises(CharacterisationError, match="cannot write the run folder"):
        characterise.run_ngspice("* empty\n.end\n", blocker / "run")


def test_ngspice_failure_repeats_its_first_error_line(tmp_path):
    deck = "* unknown device\nx1 a b nomodel\nr1 a 0 1k\n.tran 1n 10n\n.end\n"
    with pytest.raises(CharacterisationError) as error:
        characterise.run_ngspice(deck, tmp_path / "run")
    assert str(error.value) == f"{tmp_path / 'run'}: ngspice exited 1: Error: unknown subckt: x1 a b nomodel"


def test_bad_figure_is_not_written(tmp_path, monkeypatch, capsys):
    source = ROOT / "build" / "characterise" / "typ_1p20V_25C.json"
    if not source.is_file():
        pytest.fail(f"{source} is missing: run make first")
    data = json.loads(source.read_text())
    data["cells"]["zr_inv_2"]["outputs"]["Y"]["arcs"]["A"]["fall"][0][1]["delay"] = float("nan")
    monkeypatch.setattr(characterise, "characterise", lambda *args: {"typ_1p20V_25C": data})
    assert characterise.main(["--out", str(tmp_path / "out")]) == 1
    error = capsys.readouterr().err
    assert error == ("zurin.characterise: typ_1p20V_25C: zr_inv_2 at typ_1p20V_25C, arc A to Y fall, "
                     "slew 0.008 ns load 0.008 pF: delay is nan, not a finite number\n")
    assert not (tmp_path / "out" / "typ_1p20V_25C.json").exists()
