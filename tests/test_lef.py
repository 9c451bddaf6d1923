import random
import types
from pathlib import Path

import klayout.db as db
import pytest

from zurin import layers
from zurin.build import build_cell
from zurin.cells import GENERATORS
from zurin.lef import LefError, write_cell_lef, write_site_lef
from zurin.rules import Rules

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "lef"


@pytest.fixture(scope="module")
def rules():
    return Rules()


def built_gds(tmp_path, name, rules, edit=None):
    layout = build_cell(name, rules)
    if edit is not None:
        edit(layout, layout.cell(name))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def label_shape(layout, cell, pin):
    shapes = cell.shapes(layout.layer(*layers.METAL1_TEXT))
    return next(shape for shape in shapes.each() if shape.is_text() and shape.text.string == pin)


# LAYOUT EDITS
def move_label_off_metal(layout, cell):
    free = db.Point(200, 1000)
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*layers.METAL1)))
    assert metal.interacting(db.Region(db.Box(free, free).enlarged(1, 1))).is_empty()
    label_shape(layout, cell, "A").text = db.Text("A", db.Trans(free.x, free.y))


def drop_boundary(layout, cell):
    cell.shapes(layout.layer(*layers.BOUNDARY)).clear()


def drop_label(layout, cell):
    label_shape(layout, cell, "Y").delete()


# COMMITTED VIEWS
@pytest.mark.parametrize("name", sorted(GENERATORS))
def test_cell_lef_matches_committed(name, rules, tmp_path):
    out = tmp_path / f"{name}.lef"
    write_cell_lef(name, built_gds(tmp_path, name, rules), out, rules)
    assert out.read_text() == (COMMITTED / f"{name}.lef").read_text()


def test_site_lef_matches_committed(rules, tmp_path):
    out = tmp_path / "zurin_site.lef"
    write_site_lef(out, rules)
    assert out.read_text() == (COMMITTED / "zurin_site.lef").read_text()


def test_inv_2_size(rules, tmp_path):
    out = tmp_path / "zr_inv_2.lef"
    write_cell_lef("zr_inv_2", built_gds(tmp_path, "zr_inv_2", rules), out, rules)
    assert "  SIZE 2.4 BY 5.04 ;" in out.read_text().splitlines()  # five sites of 0.48


# BROKEN INPUTS
@pytest.mark.parametrize("edit", [move_label_off_metal, drop_boundary, drop_label])
def test_broken_layout_is_refused(edit, rules, tmp_path):
    gds = built_gds(tmp_path, "zr_inv_2", rules, edit)
    out = tmp_path / "zr_inv_2.lef"
    with pytest.raises(LefError):
        write_cell_lef("zr_inv_2", gds, out, rules)
    assert not out.exists()


@pytest.mark.parametrize("content", [random.Random(7).randbytes(64), None], ids=["garbled", "missing"])
def test_unreadable_gds_is_refused(content, rules, tmp_path):
    gds = tmp_path / "zr_inv_2.gds"
    if content is not None:
        gds.write_bytes(content)
    out = tmp_path / "zr_inv_2.lef"

    with pytest.raises(LefError):
        write_cell_lef("zr_inv_2", gds, out, rules)
    assert not out.exists()


def antenna_figures(text):
    """Antenna statements of each PIN block, keyed by pin name."""
    figures, pin = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            pin = words[1]
            figures[pin] = {}
        elif words[:1] == ["END"] and len(words) == 2 and words[1] == pin:
            pin = None
        elif words and words[0].startswith("ANTENNA") and words[0] != "ANTENNAMODEL":
            assert pin is not None, line
            figures[pin][words[0]] = float(words[1])
    return figures


def test_inv_2_antenna_areas(rules, tmp_path):
    out = tmp_path / "zr_inv_2.lef"
    write_cell_lef("zr_inv_2", built_gds(tmp_path, "zr_inv_2", rules), out, rules)
    figures = antenna_figures(out.read_text())

    # two NMOS fingers 0.74 by 0.13 and two PMOS fingers 0.94 by 0.13 on A
    gate = 2 * 0.74 * 0.13 + 2 * 0.94 * 0.13

    # the shared drains, 0.53 between the gates, on Y
    drain = 0.53 * 0.74 + 0.53 * 0.94
    assert figures == {"A": {"ANTENNAGATEAREA": pytest.approx(gate, abs=5e-5)},
                       "Y": {"ANTENNADIFFAREA": pytest.approx(drain, abs=5e-5)},
                       "VDD": {}, "VSS": {}}


def test_idff_1_antenna_areas_per_pin(rules, tmp_path):
    out = tmp_path / "zr_idff_1.lef"
    write_cell_lef("zr_idff_1", built_gds(tmp_path, "zr_idff_1", rules), out, rules)
    figures = antenna_figures(out.read_text())

    # gates 0.13 long: the tristate pair on D, the NAND pair on CLK, the footer on CTL, and on RESET_B
    # the NAND pair, the clear PMOS and the feedback NMOS
    gates = {"D": 1.00 + 0.94, "CLK": 0.70 + 0.30, "CTL": 1.00, "RESET_B": 0.70 + 0.30 + 0.30 + 0.15}

    # Q has the end drain of the output NMOS (0.425 past its gate) and the PMOS drain between two gates (0.465),
    # and ERR the two drains of the last inverter of the error chain, each 0.37 past its gate
    drains = {"Q": 0.425 * 0.70 + 0.465 * 0.70, "ERR": 0.37 * (0.45 + 0.94)}
    expected = {pin: {"ANTENNAGATEAREA": pytest.approx(width * 0.13, abs=5e-5)} for pin, width in gates.items()}
    expected |= {pin: {"ANTENNADIFFAREA": pytest.approx(area, abs=5e-5)} for pin, area in drains.items()}
    assert figures == expected | {"VDD": {}, "VSS": {}}


# HAND-DRAWN CELLS
# Two sites with rails, pin A on a bar in the pin band and an inner strap free for the cases to label.
HAND = "zr_hand"
A_BAR = (95, 2600, 385, 2860)
STRAP = (560, 1000, 720, 2000)


def hand_gds(tmp_path, monkeypatch, rules, sensitive=(), texts=(), shapes=()):
    generator = types.SimpleNamespace(NAME=HAND, LEF_CLASS="CORE", PINS={"A": "INPUT"}, SENSITIVE=sensitive)
    monkeypatch.setitem(GENERATORS, HAND, generator)
    layout = db.Layout()
    layout.dbu = rules.dbu
    cell = layout.create_cell(HAND)
    drawn = [(layers.BOUNDARY, (0, 0, 960, 5040)), (layers.METAL1, (0, -220, 960, 220)),
             (layers.METAL1, (0, 4820, 960, 5260)), (layers.METAL1, A_BAR), (layers.METAL1, STRAP)]
    for spec, box in drawn + list(shapes):
        cell.shapes(layout.layer(*spec)).insert(db.Box(*box))
    for text, x, y in [("VSS", 480, 0), ("VDD", 480, 5040), ("A", 240, 2730)] + list(texts):
        cell.shapes(layout.layer(*layers.METAL1_TEXT)).insert(db.Text(text, db.Trans(x, y)))
    path = tmp_path / f"{HAND}.gds"
    layout.write(str(path))
    return path


def hand_lef(tmp_path, monkeypatch, rules, **drawing):
    out = tmp_path / f"{HAND}.lef"
    write_cell_lef(HAND, hand_gds(tmp_path, monkeypatch, rules, **drawing), out, rules)
    return out.read_text().splitlines()


def block(lines, first, last="  END"):
    start = lines.index(first)
    return lines[start:lines.index(last, start) + 1]


def test_sensitive_label_is_obstruction(rules, tmp_path, monkeypatch):
    lines = hand_lef(tmp_path, monkeypatch, rules, sensitive=("sn",), texts=[("sn", 640, 1500)])
    assert [line.split()[1] for line in lines if line.startswith("  PIN ")] == ["A", "VDD", "VSS"]
    assert block(lines, "  OBS") == ["  OBS", "    LAYER Metal1 ;", "      RECT 0.56 1.0 0.72 2.0 ;", "  END"]


@pytest.mark.parametrize("sensitive, texts, message", [
    ((), [("sn", 640, 1500)], "labels sn that are neither pins nor declared sensitive nets"),
    (("sn", "vvss"), [("sn", 640, 1500)], "has no label for vvss"),
    (("sn",), [("sn", 640, 2100)], "label sn at 640,2100 is not on Metal1"),
    (("sn",), [("sn", 200, 2700)], "sensitive label sn sits on the metal of a pin"),
    (("A",), [], "A declared both as a pin and as a sensitive net"),
], ids=["undeclared", "unlabelled", "off_metal", "on_pin", "pin_name"])
def test_bad_sensitive_label_is_refused(sensitive, texts, message, rules, tmp_path, monkeypatch):
    gds = hand_gds(tmp_path, monkeypatch, rules, sensitive=sensitive, texts=texts)
    out = tmp_path / f"{HAND}.lef"
    with pytest.raises(LefError, match=message):
        write_cell_lef(HAND, gds, out, rules)
    assert not out.exists()


def test_metal2_and_via1_are_obstructions(rules, tmp_path, monkeypatch):
    # two overlapping Metal2 pieces and a spur, merged and cut into rectangles bottom up
    shapes = [(layers.METAL2, (540, 1100, 740, 1500)), (layers.METAL2, (540, 1400, 740, 1900)),
              (layers.METAL2, (540, 1700, 900, 1900)), (layers.VIA1, (545, 1150, 735, 1340)),
              (layers.VIA1, (545, 1650, 735, 1840))]
    lines = hand_lef(tmp_path, monkeypatch, rules, shapes=shapes)
    assert block(lines, "  OBS") == [
        "  OBS",
        "    LAYER Metal1 ;", "      RECT 0.56 1.0 0.72 2.0 ;",
        "    LAYER Via1 ;", "      RECT 0.545 1.15 0.735 1.34 ;", "      RECT 0.545 1.65 0.735 1.84 ;",
        "    LAYER Metal2 ;", "      RECT 0.54 1.1 0.74 1.7 ;", "      RECT 0.54 1.7 0.9 1.9 ;",
        "  END"]
    port = ["    PORT", "      LAYER Metal1 ;", "        RECT 0.095 2.6 0.385 2.86 ;", "    END", "  END A"]
    assert block(lines, "  PIN A", "  END A")[-5:] == port


@pytest.mark.parametrize("box", [(200, 2500, 400, 2900), (400, 4900, 600, 5100)], ids=["A", "VDD"])
def test_metal2_under_a_pin_label_is_refused(box, rules, tmp_path, monkeypatch):
    gds = hand_gds(tmp_path, monkeypatch, rules, shapes=[(layers.METAL2, box)])
    out = tmp_path / f"{HAND}.lef"
    with pytest.raises(LefError, match="is under Metal2, and pins on Metal2 are not supported"):
        write_cell_lef(HAND, gds, out, rules)
    assert not out.exists()


def test_metal2_beside_a_pin_label_is_written(rules, tmp_path, monkeypatch):
    lines = hand_lef(tmp_path, monkeypatch, rules, shapes=[(layers.METAL2, (250, 2500, 450, 2900))])
    assert block(lines, "  OBS")[-3:] == ["    LAYER Metal2 ;", "      RECT 0.25 2.5 0.45 2.9 ;", "  END"]


# ANTENNA THROUGH METAL2
GATE_UNDER_STRAP = [(layers.ACTIV, (400, 400, 900, 700)), (layers.GATPOLY, (600, 300, 730, 1200)),
                    (layers.GATPOLY, (560, 1000, 720, 1200)), (layers.CONT, (560, 1020, 720, 1180))]
METAL2_LINK = [(layers.METAL1, (95, 2150, 305, 2860)), (layers.VIA1, (105, 2205, 295, 2395)),
               (layers.METAL2, (60, 2200, 785, 2400)), (layers.METAL2, (540, 1400, 740, 2400)),
               (layers.VIA1, (545, 1405, 735, 1595))]


def test_antenna_gate_reached_through_metal2(rules, tmp_path, monkeypatch):
    # a gate of 0.13 by 0.30 under the strap, which reaches pin A only through Via1 and Metal2
    lines = hand_lef(tmp_path, monkeypatch, rules, shapes=GATE_UNDER_STRAP + METAL2_LINK)
    figures = antenna_figures("\n".join(lines))
    assert figures["A"] == {"ANTENNAGATEAREA": pytest.approx(0.13 * 0.30, abs=5e-5)}


def test_antenna_gate_without_a_link_is_not_counted(rules, tmp_path, monkeypatch):
    lines = hand_lef(tmp_path, monkeypatch, rules, shapes=GATE_UNDER_STRAP + METAL2_LINK[:4])
    assert antenna_figures("\n".join(lines))["A"] == {}


POLY_LINK = [(layers.METAL1, (95, 1900, 305, 2860)), (layers.GATPOLY, (60, 1900, 785, 2100)),
             (layers.CONT, (120, 1920, 280, 2080)), (layers.CONT, (560, 1920, 720, 2080)),
             (layers.METAL1, (560, 1900, 720, 2100))]


def test_antenna_gate_reached_through_gatpoly(rules, tmp_path, monkeypatch):
    # the strap reaches pin A through a GatPoly runner between two contacts
    lines = hand_lef(tmp_path, monkeypatch, rules, shapes=GATE_UNDER_STRAP + POLY_LINK)
    figures = antenna_figures("\n".join(lines))
    assert figures["A"] == {"ANTENNAGATEAREA": pytest.approx(0.13 * 0.30, abs=5e-5)}
