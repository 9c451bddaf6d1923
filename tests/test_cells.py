import re
import time

import klayout.db as db
import pytest

from zurin import layers
from zurin.build import BuildError, build_cell, write_cells
from zurin.cells import GENERATORS, idff_1, inv_2
from zurin.draw import Drawing, DrawingError
from zurin.rules import RULES_PATH, Rules
from zurin.template import Row

CELLS = sorted(GENERATORS)
SIGNAL_CELLS = sorted(name for name, generator in GENERATORS.items() if generator.PINS)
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


def sensitive(name):
    return set(getattr(GENERATORS[name], "SENSITIVE", ()))


def labels_off_metal(layout, cell, names):
    """The names that have no label, or a label off Metal1."""
    metal = region(layout, cell, layers.METAL1).merged()
    found = {}
    for text in labels(layout, cell):
        probe = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
        found.setdefault(text.string, []).append(not metal.interacting(probe).is_empty())
    return sorted(name for name in names if not found.get(name) or not all(found[name]))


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
    found = [text for text in labels(layout, cell) if text.string == pin]
    assert len(found) == 1, f"{cell.name} has {len(found)} labels {pin}"
    text = found[0]
    probe = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
    net = metal.interacting(probe)
    others = metal.not_interacting(probe)
    if net.is_empty():
        return 0

    half_width = rules.rule("V1.a") // 2 + rules.rule("V1.c1")
    half_height = rules.rule("V1.a") // 2 + rules.rule("V1.c")
    bar_low, bar_high = Row(rules, 1).pin_rows()
    y = (bar_low + bar_high) // 2
    offset = rules.template("metal2_track_offset")
    pitch = rules.template("metal2_track_pitch")

    count = 0
    for x in range(offset, net.bbox().right, pitch):
        landing = db.Region(db.Box(x - half_width, y - half_height, x + half_width, y + half_height))
        keepout = landing.sized(rules.rule("M1.b") - 1)
        if (landing - net).is_empty() and others.interacting(keepout).is_empty():
            count += 1
    return count


def landing_counts(layout, name, rules):
    cell = layout.cell(name)
    return {pin: landing_tracks(layout, cell, pin, rules) for pin in GENERATORS[name].PINS}


def pin_box(layout, name, pin):
    cell = layout.cell(name)
    text = next(text for text in labels(layout, cell) if text.string == pin)
    probe = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
    return region(layout, cell, layers.METAL1_PIN).interacting(probe).bbox()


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
def test_labels_match_declared_pins(name, rules):
    layout = build_cell(name, rules)
    found = sorted(text.string for text in labels(layout, layout.cell(name)))
    assert found == sorted(set(GENERATORS[name].PINS) | POWER | sensitive(name))


@pytest.mark.parametrize("name", CELLS)
def test_sensitive_labels_sit_on_metal1(name, rules):
    assert not sensitive(name) & (set(GENERATORS[name].PINS) | POWER)
    assert all(net == net.lower() for net in sensitive(name))
    layout = build_cell(name, rules)
    assert labels_off_metal(layout, layout.cell(name), sensitive(name)) == []


# Every sensitive label of zr_idff_1 sits in the middle of a 0.16 um strap, so the strap edge is 0.08 um to its left.
@pytest.mark.parametrize("shifts, renamed, off", [
    ([-80], False, False),
    ([-85], False, True),
    ([], False, True),
    ([0, -85], False, True),
    ([0], True, True),
], ids=["strap_edge", "one_step_past", "missing", "second_off_metal", "renamed"])
@pytest.mark.parametrize("net", idff_1.SENSITIVE)
def test_sensitive_label_off_its_strap_is_found(net, shifts, renamed, off, rules, monkeypatch):
    layout = build_cell("zr_idff_1", rules)
    assert labels_off_metal(layout, layout.cell("zr_idff_1"), sensitive("zr_idff_1")) == []

    drawn = Drawing.label

    def label(drawing, text, x, y):
        if text != net:
            drawn(drawing, text, x, y)
            return
        for shift in shifts:
            drawn(drawing, net.upper() if renamed else net, x + shift, y)

    monkeypatch.setattr(Drawing, "label", label)
    layout = build_cell("zr_idff_1", rules)
    assert labels_off_metal(layout, layout.cell("zr_idff_1"), sensitive("zr_idff_1")) == ([net] if off else [])


def test_signal_cells_are_listed():
    assert "zr_inv_2" in SIGNAL_CELLS
    assert not set(CELLS) - set(SIGNAL_CELLS) - {"zr_tap", "zr_fill_1", "zr_fill_4"}


@pytest.mark.parametrize("name", SIGNAL_CELLS)
def test_signal_pins_reach_two_tracks(name, rules):
    counts = landing_counts(build_cell(name, rules), name, rules)
    assert min(counts.values()) >= 2, counts


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("name", SIGNAL_CELLS)
def test_pin_bar_one_step_short_loses_a_landing(name, side, rules, monkeypatch):
    counts = landing_counts(build_cell(name, rules), name, rules)
    assert min(counts.values()) >= 2, counts

    drawn = Row.pin_bar

    def short(row, first_track, last_track):
        left, right = drawn(row, first_track, last_track)
        return (left + rules.grid, right) if side == "left" else (left, right - rules.grid)

    monkeypatch.setattr(Row, "pin_bar", short)

    # the Y bar of zr_inv_2 starts on its drain strap, not at a track
    kept = {"Y"} if (name, side) == ("zr_inv_2", "left") else set()
    expected = {pin: count if pin in kept else count - 1 for pin, count in counts.items()}
    assert landing_counts(build_cell(name, rules), name, rules) == expected


@pytest.mark.parametrize("steps, count", [(0, 2), (1, 1)], ids=["at_m1b", "one_step_inside"])
def test_other_net_inside_m1b_takes_a_landing(steps, count, rules, monkeypatch):
    layout = build_cell("zr_inv_2", rules)
    assert landing_counts(layout, "zr_inv_2", rules)["A"] == 2
    gap = rules.rule("M1.b") - steps * rules.grid
    edge = pin_box(layout, "zr_inv_2", "A").right + gap

    # Y bar pulled toward the A bar
    drawn = Drawing.pin

    def pin(drawing, text, x1, y1, x2, y2):
        drawn(drawing, text, edge if text == "Y" else x1, y1, x2, y2)

    monkeypatch.setattr(Drawing, "pin", pin)
    assert landing_counts(build_cell("zr_inv_2", rules), "zr_inv_2", rules)["A"] == count


def test_build_is_deterministic(rules, tmp_path):
    # GDS headers carry write times to the second, so the second build starts a second later.
    write_cells(CELLS, tmp_path / "first", rules)
    time.sleep(1.1)
    write_cells(CELLS, tmp_path / "second", rules)
    for name in CELLS:
        first = (tmp_path / "first" / f"{name}.gds").read_bytes()
        second = (tmp_path / "second" / f"{name}.gds").read_bytes()
        assert first == second, name
    assert sorted(path.name for path in (tmp_path / "first").iterdir()) == sorted(f"{name}.gds" for name in CELLS)


# GRID AND UNITS
def gate_widths(layout, name):
    cell = layout.cell(name)
    gates = region(layout, cell, layers.GATPOLY) & region(layout, cell, layers.ACTIV)
    return sorted({polygon.bbox().width() for polygon in gates.each()})


def test_gate_length_comes_from_the_table(tmp_path):
    table = tmp_path / "rules.toml"
    table.write_text(RULES_PATH.read_text().replace('"Gat.a" = 0.13', '"Gat.a" = 0.15'))
    assert gate_widths(build_cell("zr_inv_2", Rules(RULES_PATH)), "zr_inv_2") == [130]
    assert gate_widths(build_cell("zr_inv_2", Rules(table)), "zr_inv_2") == [150]


def test_database_unit_comes_from_the_table(tmp_path):
    table = tmp_path / "rules.toml"
    table.write_text(RULES_PATH.read_text().replace("dbu = 0.001", "dbu = 0.0005"))
    layout = build_cell("zr_inv_2", Rules(table))
    assert layout.dbu == 0.0005
    box = region(layout, layout.cell("zr_inv_2"), layers.BOUNDARY).bbox().to_dtype(layout.dbu)
    assert (box.width(), box.height()) == pytest.approx((5 * SITE_UM, ROW_UM), abs=1e-9)


@pytest.mark.parametrize("width, message", [(0.666, "NMOS_WIDTH = 0.666 um is off the 5 nm grid"),
                                            (1.005, "zr_inv_2: nmos width 1.005 um does not fit its 1 um band")])
def test_bad_device_width_fails_the_build(width, message, rules, monkeypatch):
    monkeypatch.setattr(inv_2, "NMOS_WIDTH", width)
    with pytest.raises((BuildError, DrawingError)) as error:
        build_cell("zr_inv_2", rules)
    assert str(error.value).startswith("zr_inv_2: ") and message in str(error.value)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_widest_device_fills_its_band(kind, rules, monkeypatch):
    low, high = rules.template(f"{kind}_activ")
    constant = f"{kind.upper()}_WIDTH"
    monkeypatch.setattr(inv_2, constant, rules.to_um(high - low))
    layout = build_cell("zr_inv_2", rules)
    cell = layout.cell("zr_inv_2")
    gates = region(layout, cell, layers.GATPOLY) & region(layout, cell, layers.ACTIV)
    boxes = [polygon.bbox() for polygon in gates.each()]
    assert [(box.bottom, box.top) for box in boxes if box.top > low and box.bottom < high] == [(low, high)] * 2

    # one grid step wider, and no width at all
    wider = rules.to_um(high - low + rules.grid)
    monkeypatch.setattr(inv_2, constant, wider)
    message = f"zr_inv_2: {kind} width {wider:g} um does not fit its {rules.to_um(high - low):g} um band"
    with pytest.raises(DrawingError, match=re.escape(message)):
        build_cell("zr_inv_2", rules)
    monkeypatch.setattr(inv_2, constant, None)
    with pytest.raises(BuildError, match=re.escape(f"zr_inv_2: {constant} must be a length in um, not None")):
        build_cell("zr_inv_2", rules)


def test_off_grid_rectangle_is_refused(rules):
    layout = db.Layout()
    layout.dbu = rules.dbu
    drawing = Drawing(layout, "zr_probe", rules)
    drawing.rect(layers.METAL1, 0, 0, 160, 5)
    with pytest.raises(DrawingError, match=r"zr_probe: rectangle on layer \(8, 0\) at 0 0 0.161 0.005 um is off"):
        drawing.rect(layers.METAL1, 0, 0, 161, 5)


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
