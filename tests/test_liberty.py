import json
import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from zurin import characterise, liberty
from zurin.cells import GENERATORS
from zurin.characterise import liberty_cells
from zurin.liberty import LibertyError, check_limits, parse, read, table
from zurin.verilog import SPECIFY_LOAD, SPECIFY_SLEW, without_liberty

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "liberty"
TYPICAL = ROOT / "lib" / "zurin_typ_1p20V_25C.lib"
SLOW = ROOT / "lib" / "zurin_slow_1p08V_125C.lib"


def run_tool(module, *args):
    return subprocess.run([sys.executable, "-m", module, *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


# LIMITS AT THE TABLE EDGES
def test_limits_at_the_edges_pass():
    assert check_limits(read(CASES / "limits_at_edges.lib")) == []


@pytest.mark.parametrize("case, words", [
    ("max_capacitance_past_edge", "max_capacitance 0.1201"),
    ("table_past_max_capacitance", "max_capacitance 0.12"),
    ("max_transition_past_edge", "max_transition 0.8001"),
    ("transition_past_limit", "reaches 0.8001"),
    ("transition_past_limit_first", "reaches 0.8001"),
    ("max_capacitance_missing", "no max_capacitance"),
])
def test_limit_just_past_an_edge_fails(case, words):
    errors = check_limits(read(CASES / f"{case}.lib"))
    assert len(errors) == 1 and words in errors[0], errors


def test_garbled_liberty_is_refused():
    with pytest.raises(LibertyError):
        read(CASES / "garbled.lib")


def test_missing_liberty_is_refused(tmp_path):
    with pytest.raises(LibertyError, match="cannot read"):
        read(tmp_path / "none.lib")


def test_text_without_library_is_refused():
    with pytest.raises(LibertyError, match="library"):
        parse("cell (x) { area : 1; }")


@pytest.mark.parametrize("path", [TYPICAL, SLOW])
def test_committed_views_keep_their_limits(path):
    assert check_limits(read(path)) == []


def test_committed_views_name_their_generator():
    for path in (TYPICAL, SLOW):
        assert path.read_text().startswith("/* Written by zurin.liberty")
    for name in GENERATORS:
        assert (ROOT / "verilog" / f"{name}.v").read_text().startswith("// Written by zurin.verilog")


def test_every_cell_with_a_liberty_view_is_in_both_corners():
    for path in (TYPICAL, SLOW):
        cells = [cell.args[0] for cell in read(path).children("cell")]
        assert cells == liberty_cells()


def test_filler_and_tap_carry_area_and_power_pins_only():
    library = read(TYPICAL)
    for name in ("zr_tap", "zr_fill_1", "zr_fill_4"):
        cell = library.child("cell", name)
        assert cell.children("pin") == []
        assert [pin.args[0] for pin in cell.children("pg_pin")] == ["VDD", "VSS"]


# ENERGY DEFINITION
def test_leakage_of_the_cell_is_the_mean_of_its_states():
    cell = read(TYPICAL).child("cell", "zr_inv_2")
    states = [float(group.get("value")) for group in cell.children("leakage_power")]
    assert len(states) == 2 and states[0] != states[1]
    assert float(cell.get("cell_leakage_power")) == pytest.approx(sum(states) / 2, rel=1e-5)


# VERILOG DELAYS
def specify_delays(path):
    found = {}
    for match in re.finditer(r"\((\w+) => (\w+)\) = \(([\d.]+), ([\d.]+)\);", Path(path).read_text()):
        found[match.group(1), match.group(2)] = (float(match.group(3)), float(match.group(4)))
    return found


def test_specify_delay_is_the_named_table_entry():
    """The rise delay is cell_rise and the fall delay cell_fall at the slew and load named in the file."""
    text = (ROOT / "verilog" / "zr_inv_2.v").read_text()
    assert f"input slew {SPECIFY_SLEW} ns and load {SPECIFY_LOAD} pF" in text
    rise, fall = specify_delays(ROOT / "verilog" / "zr_inv_2.v")["A", "Y"]
    timing = read(TYPICAL).child("cell", "zr_inv_2").child("pin", "Y").children("timing")[0]
    entries = {}
    for kind in ("cell_rise", "cell_fall"):
        index_1, index_2, rows = table(timing.children(kind)[0], kind)
        entries[kind] = rows[index_1.index(SPECIFY_SLEW)][index_2.index(SPECIFY_LOAD)]
    assert entries["cell_rise"] != pytest.approx(entries["cell_fall"], abs=0.001)
    assert rise == pytest.approx(entries["cell_rise"], abs=0.0005)
    assert fall == pytest.approx(entries["cell_fall"], abs=0.0005)


def test_model_without_liberty_is_copied_without_delays():
    model = (ROOT / "models" / "zr_inv_2.v").read_text()
    text = without_liberty(model, "zr_inv_2", "models/zr_inv_2.v")
    first, second = text.splitlines()[:2]
    assert first.startswith("// Written by zurin.verilog from models/zr_inv_2.v")
    assert "no Liberty view" in second
    assert text.endswith(model) and "endspecify" not in text


def test_verilog_writer_refuses_a_missing_model(tmp_path):
    models = tmp_path / "models"
    models.mkdir()
    result = run_tool("zurin.verilog", "--liberty", TYPICAL, "--models", models, "--out", tmp_path / "out")
    assert result.returncode == 1 and len(result.stderr.splitlines()) == 1
    assert result.stderr.startswith("zurin.verilog: ") and "zr_inv_2.v" in result.stderr
    assert not (tmp_path / "out").exists()


def test_verilog_writer_refuses_a_table_without_the_entry(tmp_path):
    text = TYPICAL.read_text().replace("0.03, ", "0.04, ")
    changed = tmp_path / "typical.lib"
    changed.write_text(text)
    result = run_tool("zurin.verilog", "--liberty", changed, "--out", tmp_path / "out")
    assert result.returncode == 1 and "no entry at slew 0.03" in result.stderr


# WRITER
def characterised(tmp_path):
    source = ROOT / "build" / "characterise" / "typ_1p20V_25C.json"
    if not source.is_file():
        pytest.fail(f"{source} is missing: run make first")
    return json.loads(source.read_text())


def test_writer_refuses_a_cell_without_characterisation(tmp_path):
    data = characterised(tmp_path)
    del data["cells"]["zr_fill_4"]
    source = tmp_path / "typ.json"
    source.write_text(json.dumps(data))
    result = run_tool("zurin.liberty", "--out", tmp_path / "lib", source)
    assert result.returncode == 1 and "zr_fill_4" in result.stderr
    assert not (tmp_path / "lib").exists()


def test_writer_refuses_garbled_results(tmp_path):
    source = tmp_path / "typ.json"
    source.write_text('{"corner": {"name": "typ"')
    result = run_tool("zurin.liberty", "--out", tmp_path / "lib", source)
    assert result.returncode == 1 and result.stderr.startswith("zurin.liberty: cannot read")


def test_writer_refuses_a_missing_figure(tmp_path):
    data = characterised(tmp_path)
    del data["cells"]["zr_inv_2"]["outputs"]["Y"]["arcs"]["A"]["rise"][2][3]["transition"]
    source = tmp_path / "typ.json"
    source.write_text(json.dumps(data))
    result = run_tool("zurin.liberty", "--out", tmp_path / "lib", source)
    assert result.returncode == 1 and "transition" in result.stderr


def fake_table(delay, transition):
    return [[{"delay": delay * (1 + row + column), "transition": transition * (1 + row), "energy": 0.002}
             for column in range(2)] for row in range(2)]


def test_cell_without_liberty_view_is_left_out_of_the_text(tmp_path, monkeypatch):
    inverter = SimpleNamespace(PINS={"A": "INPUT", "Y": "OUTPUT"}, FUNCTIONS={"Y": "!A"}, LEF_CLASS="CORE")
    latch = SimpleNamespace(PINS={"D": "INPUT", "G": "INPUT", "Q": "OUTPUT"}, LEF_CLASS="CORE")
    generators = {"zr_fake_inv": inverter, "zr_fake_latch": latch}
    monkeypatch.setattr(characterise, "GENERATORS", generators)
    monkeypatch.setattr(liberty, "GENERATORS", generators)
    for name in generators:
        (tmp_path / f"{name}.lef").write_text(f"MACRO {name}\n  SIZE 2.4 BY 5.04 ;\nEND {name}\n")
    arc = {"sense": "negative_unate", "rise": fake_table(0.02, 0.03), "fall": fake_table(0.015, 0.02)}
    inverter_figures = {"inputs": ["A"], "outputs": {"Y": {"function": "!A", "arcs": {"A": arc}}},
                        "capacitance": {"A": {"rise": 0.006, "fall": 0.0058}},
                        "leakage": [{"when": "!A", "power": 68.0}, {"when": "A", "power": 142.0}]}
    data = {"corner": {"name": "typ", "process": "tt", "vdd": 1.2, "temp": 25}, "slews": [0.01, 0.1],
            "loads": [0.002, 0.02], "thresholds": {"delay": 0.5, "slew": [0.2, 0.8]},
            "cells": {"zr_fake_inv": inverter_figures}}
    text = liberty.write_library(data, tmp_path, "fake.json")
    library = parse(text)
    assert [cell.args[0] for cell in library.children("cell")] == ["zr_fake_inv"]
    assert "zr_fake_latch" not in text
    assert check_limits(library) == []


def test_written_library_reads_back_within_its_limits(tmp_path):
    data = characterised(tmp_path)
    text = liberty.write_library(data, ROOT / "build" / "lef", "build/characterise/typ_1p20V_25C.json")
    assert parse(text).child("cell", "zr_inv_2") is not None
    assert check_limits(parse(text)) == []


# FIGURES ON THEIR WAY INTO A VIEW
ARC_POINT = ("zr_inv_2", "Y", "A", "rise", 2, 3)
WHERE = "zr_inv_2 at typ_1p20V_25C, arc A to Y rise, slew 0.1 ns load 0.05 pF"


def refused(tmp_path, change):
    data = characterised(tmp_path)
    change(data)
    source = tmp_path / "typ.json"
    source.write_text(json.dumps(data).replace('"NAN"', "NaN").replace('"INF"', "Infinity"))
    result = run_tool("zurin.liberty", "--out", tmp_path / "lib", source)
    assert result.returncode == 1 and len(result.stderr.splitlines()) == 1, result.stderr
    assert not (tmp_path / "lib").exists()
    return result.stderr


def set_point(figure, value):
    cell, output, pin, edge, row, column = ARC_POINT

    def change(data):
        data["cells"][cell]["outputs"][output]["arcs"][pin][edge][row][column][figure] = value
    return change


@pytest.mark.parametrize("figure, value, words", [
    ("delay", "NAN", "delay is nan, not a finite number"),
    ("delay", -0.003, "delay is -0.003, not positive"),
    ("delay", 0, "delay is 0, not positive"),
    ("transition", "INF", "transition is inf, not a finite number"),
    ("transition", -0.02, "transition is -0.02, not positive"),
    ("capacitance", -0.006, "capacitance is -0.006, not positive"),
    ("energy", "NAN", "energy is nan, not a finite number"),
    ("delay", "0.03", "delay is '0.03', not a number"),
    ("delay", None, "delay is None, not a number"),
])
def test_bad_table_figure_stops_the_writer(tmp_path, figure, value, words):
    assert f"{WHERE}: {words}" in refused(tmp_path, set_point(figure, value))


def test_negative_energy_is_written(tmp_path):
    data = characterised(tmp_path)
    set_point("energy", -0.0016)(data)
    text = liberty.write_library(data, ROOT / "build" / "lef", "case")
    assert check_limits(parse(text)) == []


@pytest.mark.parametrize("path, value, words", [
    (("leakage", 1, "power"), -68.0, "zr_inv_2 at typ_1p20V_25C, state A: leakage is -68, not positive"),
    (("leakage", 0, "power"), "NAN", "state !A: leakage is nan"),
    (("capacitance", "A", "fall"), 0.0, "pin A: fall capacitance is 0, not positive"),
    (("capacitance", "A", "rise"), "6fF", "pin A: rise capacitance is '6fF', not a number"),
])
def test_bad_cell_figure_stops_the_writer(tmp_path, path, value, words):
    def change(data):
        entry = data["cells"]["zr_inv_2"]
        for key in path[:-1]:
            entry = entry[key]
        entry[path[-1]] = value
    assert words in refused(tmp_path, change)


@pytest.mark.parametrize("key, value, words", [
    ("slews", [0.008, 0.1, 0.03, 0.3, 0.8], "slew is not in rising order"),
    ("loads", [0.002, 0.008, -0.02, 0.05, 0.12], "load 2 is -0.02, not positive"),
    ("thresholds", {"delay": 0.5, "slew": [0.8, 0.2]}, "thresholds slew 0.8 to 0.2 and delay 0.5"),
])
def test_bad_grid_or_threshold_stops_the_writer(tmp_path, key, value, words):
    assert words in refused(tmp_path, lambda data: data.__setitem__(key, value))


def test_table_of_the_wrong_shape_stops_the_writer(tmp_path):
    def change(data):
        data["cells"]["zr_inv_2"]["outputs"]["Y"]["arcs"]["A"]["fall"][4].pop()
    assert "zr_inv_2 at typ_1p20V_25C, arc A to Y fall: the table is not 5 by 5" in refused(tmp_path, change)


@pytest.mark.parametrize("value, words", [("nan", "not finite"), ("-0.011", "not a positive delay")])
def test_verilog_writer_refuses_a_bad_specify_entry(tmp_path, value, words):
    library = read(TYPICAL)
    timing = library.child("cell", "zr_inv_2").child("pin", "Y").children("timing")[0]
    index_1, index_2, rows = table(timing.children("cell_rise")[0], "case")
    entry = rows[index_1.index(SPECIFY_SLEW)][index_2.index(SPECIFY_LOAD)]
    text = TYPICAL.read_text()
    assert text.count(f"{entry:.6g}") >= 1
    changed = tmp_path / "typical.lib"
    changed.write_text(text.replace(f'"{", ".join(f"{value:.6g}" for value in rows[index_1.index(SPECIFY_SLEW)])}"',
                                    '"' + ", ".join(value if index == index_2.index(SPECIFY_LOAD) else f"{item:.6g}"
                                                    for index, item in enumerate(rows[index_1.index(SPECIFY_SLEW)]))
                                    + '"', 1))
    result = run_tool("zurin.verilog", "--liberty", changed, "--out", tmp_path / "out")
    assert result.returncode == 1 and words in result.stderr and len(result.stderr.splitlines()) == 1
    assert not (tmp_path / "out").exists()
