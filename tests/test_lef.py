import random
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


def test_antenna_figures_are_read_per_pin():
    text = "\n".join(["PIN A", "ANTENNADIFFAREA 0.89 LAYER Metal1 ;", "END A",
                      "PIN Y", "ANTENNAGATEAREA 0.44 LAYER Metal1 ;", "END Y"])
    assert antenna_figures(text) == {"A": {"ANTENNADIFFAREA": 0.89}, "Y": {"ANTENNAGATEAREA": 0.44}}
