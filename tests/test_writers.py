import re
from itertools import count
from types import SimpleNamespace

import pytest

from zurin import characterise, liberty
from zurin.characterise import Arc, Corner, sweep_deck
from zurin.liberty import check_limits, numbers, parse, table, value
from zurin.verilog import SPECIFY_LOAD, SPECIFY_SLEW, delays, with_delays

# FAKE CHARACTERISATION  two slews by three loads, every figure distinct
SLEWS = [SPECIFY_SLEW, SPECIFY_SLEW * 7]
LOADS = [SPECIFY_LOAD / 4, SPECIFY_LOAD, SPECIFY_LOAD * 6]
CELL = "zr_fake_gate"
OUTPUTS = {"Y": ("A&B", "positive_unate"), "Z": ("!(A|B)", "negative_unate")}
CAPACITANCE = {"A": {"rise": 0.0061, "fall": 0.0054}, "B": {"rise": 0.0072, "fall": 0.0066}}
LEAKAGE = [("!A&!B", 31.5), ("!A&B", 87.25), ("A&!B", 64.0), ("A&B", 142.75)]
MODEL = f"""module {CELL} (A, B, Y, Z);
  input A, B;
  output Y, Z;
  assign Y = A & B;
  assign Z = ~(A | B);
endmodule
"""

# table kind, edge and figure written into it
KINDS = [("cell_rise", "rise", "delay"), ("cell_fall", "fall", "delay"),
         ("rise_transition", "rise", "transition"), ("fall_transition", "fall", "transition"),
         ("rise_power", "rise", "energy"), ("fall_power", "fall", "energy")]


def characterisation():
    steps = count()

    # Delays, transitions and energies sit in separate bands, and the delays are whole
    # picoseconds, so the three-decimal specify figures are exact.
    def point(step):
        return {"delay": 0.01 + 0.001 * step, "transition": 0.06 + 0.001 * step, "energy": 0.001 + 0.0001 * step}

    def grid():
        return [[point(next(steps)) for _ in LOADS] for _ in SLEWS]

    outputs = {output: {"function": function,
                        "arcs": {pin: {"sense": sense, "rise": grid(), "fall": grid()} for pin in ("A", "B")}}
               for output, (function, sense) in OUTPUTS.items()}
    cell = {"inputs": ["A", "B"], "outputs": outputs, "capacitance": CAPACITANCE,
            "leakage": [{"when": when, "power": power} for when, power in LEAKAGE]}
    return {"corner": {"name": "typ", "process": "tt", "vdd": 1.2, "temp": 25}, "slews": SLEWS, "loads": LOADS,
            "thresholds": {"delay": 0.5, "slew": [0.2, 0.8]}, "cells": {CELL: cell}}


@pytest.fixture
def written(tmp_path, monkeypatch):
    gate = SimpleNamespace(PINS={"A": "INPUT", "B": "INPUT", "Y": "OUTPUT", "Z": "OUTPUT"},
                           FUNCTIONS={output: function for output, (function, _) in OUTPUTS.items()},
                           LEF_CLASS="CORE")
    monkeypatch.setattr(characterise, "GENERATORS", {CELL: gate})
    monkeypatch.setattr(liberty, "GENERATORS", {CELL: gate})
    (tmp_path / f"{CELL}.lef").write_text(f"MACRO {CELL}\n  SIZE 3.36 BY 3.78 ;\nEND {CELL}\n")
    data = characterisation()
    return data, parse(liberty.write_library(data, tmp_path, "fake.json"))


def related(pin, kind, name):
    found = [group for group in pin.children(kind) if group.get("related_pin") == name]
    assert len(found) == 1, f"{pin.args[0]}: {len(found)} {kind} groups from {name}"
    return found[0]


def tables(data, library):
    """Every written table, with the input table and figure it was written from."""
    cell = library.child("cell", CELL)
    for output, entry in data["cells"][CELL]["outputs"].items():
        pin = cell.child("pin", output)
        for name, arc in entry["arcs"].items():
            for kind, edge, key in KINDS:
                parent = related(pin, "internal_power" if key == "energy" else "timing", name)
                groups = parent.children(kind)
                assert len(groups) == 1, f"{output} from {name}: {len(groups)} {kind} tables"
                yield f"{output} from {name} {kind}", groups[0], arc[edge], key


# TABLES
def test_tables_not_transposed(written):
    data, library = written
    for template in ("lu_table_template", "power_lut_template"):
        group = library.children(template)[0]
        assert group.get("variable_1") in ("input_net_transition", "input_transition_time")
        assert group.get("variable_2") == "total_output_net_capacitance"
        assert numbers(" ".join(group.get("index_1")), template) == pytest.approx(SLEWS)
        assert numbers(" ".join(group.get("index_2")), template) == pytest.approx(LOADS)

    for where, group, figures, key in tables(data, library):
        slews, loads, rows = table(group, where)
        assert slews == pytest.approx(SLEWS) and loads == pytest.approx(LOADS), where
        for row, slew in enumerate(SLEWS):
            for column, load in enumerate(LOADS):
                expected = figures[row][column][key]
                assert rows[row][column] == pytest.approx(expected, rel=1e-6), f"{where} at {slew} ns, {load} pF"


def test_rise_and_fall_tables_not_swapped(written):
    data, library = written
    for where, group, figures, key in tables(data, library):
        _, _, rows = table(group, where)
        written_figures = sorted(figure for row in rows for figure in row)
        expected = sorted(point[key] for row in figures for point in row)
        assert written_figures == pytest.approx(expected, rel=1e-6), where


# CAPACITANCE
def test_capacitance_in_pf_not_ff(written):
    _, library = written
    assert library.get("capacitive_load_unit") == ["1", "pf"]
    cell = library.child("cell", CELL)
    for name, edges in CAPACITANCE.items():
        pin = cell.child("pin", name)
        assert value(pin, "rise_capacitance", name) == pytest.approx(edges["rise"])
        assert value(pin, "fall_capacitance", name) == pytest.approx(edges["fall"])
        assert value(pin, "capacitance", name) == pytest.approx((edges["rise"] + edges["fall"]) / 2)
    for output in OUTPUTS:
        assert value(cell.child("pin", output), "max_capacitance", output) == pytest.approx(LOADS[-1])
    assert check_limits(library) == []


# LEAKAGE
def test_no_leakage_state_dropped(written):
    _, library = written
    groups = library.child("cell", CELL).children("leakage_power")
    assert [(group.get("when"), float(group.get("value"))) for group in groups] == LEAKAGE


def test_cell_leakage_is_mean_not_max(written):
    _, library = written
    mean = sum(power for _, power in LEAKAGE) / len(LEAKAGE)
    assert value(library.child("cell", CELL), "cell_leakage_power", CELL) == pytest.approx(mean, rel=1e-6)


# VERILOG
def test_specify_delays_rise_fall_not_fall_rise(written):
    data, library = written
    row, column = SLEWS.index(SPECIFY_SLEW), LOADS.index(SPECIFY_LOAD)
    expected = {(pin, output): (arc["rise"][row][column]["delay"], arc["fall"][row][column]["delay"])
                for output, entry in data["cells"][CELL]["outputs"].items() for pin, arc in entry["arcs"].items()}

    arcs = delays(library.child("cell", CELL))
    found = {(pin, output): (rise, fall) for pin, output, rise, fall in arcs}
    assert found.keys() == expected.keys()
    for key, pair in expected.items():
        assert found[key] == pytest.approx(pair, rel=1e-6), key

    text = with_delays(MODEL, arcs, "zurin_typ.lib", f"models/{CELL}.v")
    lines = re.findall(r"\((\w+) => (\w+)\) = \(([\d.]+), ([\d.]+)\);", text)
    specified = {(pin, output): (float(rise), float(fall)) for pin, output, rise, fall in lines}
    assert specified.keys() == expected.keys()
    for key, pair in expected.items():
        assert specified[key] == pytest.approx(pair, abs=1e-6), key


# SLEW THRESHOLDS
@pytest.mark.parametrize("pin_edge, output_edge", [("fall", "rise"), ("rise", "fall")])
def test_slew_thresholds_not_reversed_in_deck(tmp_path, pin_edge, output_edge):
    corner = Corner("typ", "tt", 1.2, 25)
    arc = Arc("zr_fake_inv", "Y", "A", pin_edge, output_edge)
    deck = sweep_deck(arc, corner, tmp_path / "zr_fake_inv.spice", ["A", "Y", "VDD", "VSS"],
                      [SPECIFY_SLEW], [SPECIFY_LOAD])
    measures = re.findall(r"^meas tran transition trig v\(y\) val=(\S+) (\w+)=1 targ v\(y\) val=(\S+) (\w+)=1$",
                          deck, re.M)
    assert len(measures) == 1, deck

    low, high = characterise.SLEW_LOW * corner.vdd, characterise.SLEW_HIGH * corner.vdd
    assert low < high
    trigger, trigger_edge, target, target_edge = measures[0]
    expected = (low, high) if output_edge == "rise" else (high, low)
    assert (float(trigger), float(target)) == pytest.approx(expected)
    assert trigger_edge == target_edge == output_edge


def test_slew_thresholds_not_reversed_in_results(tmp_path):
    results = characterise.characterise([], [Corner("typ", "tt", 1.2, 25)], tmp_path, tmp_path, progress=None)
    low, high = results["typ"]["thresholds"]["slew"]
    assert low == characterise.SLEW_LOW < high == characterise.SLEW_HIGH


def test_slew_thresholds_not_reversed_in_header(written):
    _, library = written
    for edge in ("rise", "fall"):
        assert float(library.get(f"slew_lower_threshold_pct_{edge}")) == 20
        assert float(library.get(f"slew_upper_threshold_pct_{edge}")) == 80
