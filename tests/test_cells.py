import klayout.db as db
import pytest

from zurin import layers
from zurin.build import build_cell
from zurin.cells import GENERATORS
from zurin.draw import Drawing
from zurin.rules import Rules
from zurin.template import Row

CELLS = sorted(GENERATORS)
SITE_UM = 0.48
ROW_UM = 5.04
POWER = {"VDD", "VSS"}


@pytest.fixture(scope="module")
def rules():
    return Rules()


def region(layout, cell, spec):
    return db.Region(cell.begin_shapes_rec(layout.layer(*spec)))


def labels(layout, cell):
    shapes = cell.shapes(layout.layer(*layers.METAL1_TEXT))
    return [shape.text for shape in shapes.each() if shape.is_text()]


def shape_dump(layout):
    dump = {}
    for cell in layout.each_cell():
        for index, info in zip(layout.layer_indexes(), layout.layer_infos()):
            shapes = sorted(str(shape) for shape in cell.shapes(index).each())
            if shapes:
                dump[(cell.name, info.layer, info.datatype)] = shapes
    return dump


# VIA1 LANDINGS
def landing_tracks(layout, cell, pin, rules):
    """Count the Metal2 tracks where the Metal1 net under label pin takes a full Via1 landing."""
    metal = region(layout, cell, layers.METAL1).merged()
    text = next(text for text in labels(layout, cell) if text.string == pin)
    probe = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
    net = metal.interacting(probe)
    others = metal.not_interacting(probe)
    if net.is_empty():
        return 0

    half_width = rules.rule("V1.a") // 2 + rules.rule("V1.c1")
    half_height = rules.rule("V1.a") // 2 + rules.rule("V1.c")
    bar_low, bar_high = Row(rules, 1).pin_rows()
    y = (bar_low + bar_high) // 2
    offset = rules.tpl("metal2_track_offset")
    pitch = rules.tpl("metal2_track_pitch")

    count = 0
    for x in range(offset, net.bbox().right, pitch):
        landing = db.Region(db.Box(x - half_width, y - half_height, x + half_width, y + half_height))
        keepout = landing.sized(rules.rule("M1.b") - 1)
        if (landing - net).is_empty() and others.interacting(keepout).is_empty():
            count += 1
    return count


def bar_layout(left, right):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("bar")
    cell.shapes(layout.layer(*layers.METAL1)).insert(db.Box(left, 2420, right, 2680))
    cell.shapes(layout.layer(*layers.METAL1_TEXT)).insert(db.Text("A", db.Trans((left + right) // 2, 2550)))
    return layout, cell


def test_landing_count_on_drawn_bar(rules):
    assert landing_tracks(*bar_layout(95, 865), "A", rules) == 2
    assert landing_tracks(*bar_layout(95, 860), "A", rules) == 1


def test_landing_needs_spacing_to_other_nets(rules):
    layout, cell = bar_layout(95, 865)
    metal = cell.shapes(layout.layer(*layers.METAL1))
    metal.insert(db.Box(1045, 2420, 1200, 2680))  # 0.18 clear of the right landing
    assert landing_tracks(layout, cell, "A", rules) == 2
    metal.insert(db.Box(1040, 2420, 1045, 2680))  # 0.175 clear
    assert landing_tracks(layout, cell, "A", rules) == 1


# CELLS
@pytest.mark.parametrize("name", CELLS)
def test_boundary_is_whole_sites(name, rules):
    layout = build_cell(name, rules)
    boundary = region(layout, layout.cell(name), layers.BOUNDARY)
    assert boundary.count() == 1 and boundary.is_box()

    box = boundary.bbox().to_dtype(layout.dbu)
    sites = round(box.width() / SITE_UM)
    assert sites >= 1
    assert box.width() == pytest.approx(sites * SITE_UM, abs=1e-9)
    assert box.height() == pytest.approx(ROW_UM, abs=1e-9)


@pytest.mark.parametrize("name", CELLS)
def test_signal_pins_reach_two_tracks(name, rules):
    layout = build_cell(name, rules)
    cell = layout.cell(name)
    for text in labels(layout, cell):
        if text.string not in POWER:
            assert landing_tracks(layout, cell, text.string, rules) >= 2, text.string


@pytest.mark.parametrize("name", CELLS)
def test_build_is_deterministic(name, rules, tmp_path):
    # Timestamps are left out of the GDS header because they differ between builds.
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    first, second = tmp_path / "first.gds", tmp_path / "second.gds"
    build_cell(name, rules).write(str(first), options)
    build_cell(name, rules).write(str(second), options)
    assert first.read_bytes() == second.read_bytes()


def test_fill_4_holds_only_the_template(rules):
    layout = build_cell("zr_fill_4", rules)
    cell = layout.cell("zr_fill_4")
    row = Row(rules, 4)
    assert region(layout, cell, layers.GATPOLY).is_empty()

    rail_contacts = sorted((site * row.site_width + row.site_width // 2, y)
                           for site in range(row.sites) for y in (0, row.height))
    contacts = sorted((polygon.bbox().center().x, polygon.bbox().center().y)
                      for polygon in region(layout, cell, layers.CONT).each())
    assert contacts == rail_contacts

    bare = db.Layout()
    bare.dbu = layout.dbu
    row.draw(Drawing(bare, "zr_fill_4", rules))
    assert shape_dump(layout) == shape_dump(bare)
