import klayout.db as db
import pytest

from zurin import layers
from zurin.build import build_cell
from zurin.draw import Drawing, DrawingError, fingers
from zurin.rules import Rules

# Bands of the row template and positions in database units (1 nm).
NMOS_BAND = (510, 1510)
PMOS_BAND = (3590, 4530)


@pytest.fixture(scope="module")
def rules():
    return Rules()


def new_drawing(rules):
    layout = db.Layout()
    layout.dbu = rules.dbu
    return Drawing(layout, "zr_probe", rules)


def drawn(drawing, spec):
    return db.Region(drawing.cell.begin_shapes_rec(drawing.layer(spec)))


def polygons(region):
    return sorted(str(polygon) for polygon in region.merged().each())


def boxes(*edges):
    region = db.Region()
    for edge in edges:
        region.insert(db.Box(*edge))
    return region


def contact_boxes(centres):
    return boxes(*((x - 80, y - 80, x + 80, y + 80) for x, y in centres))


# REFUSALS
@pytest.mark.parametrize("arguments, message", [
    (dict(kind="cmos"), "finger kind 'cmos' is neither nmos nor pmos"),
    (dict(width=1005), "nmos width 1.005 um does not fit its 1 um band"),
    (dict(columns=[400]), "a row of fingers needs two diffusions"),
    (dict(shared=(0,)), "the end diffusions of a row of fingers must be contacted"),
    (dict(shared=(2,)), "the end diffusions of a row of fingers must be contacted"),
    (dict(length=(130,)), "2 gates but 1 lengths"),
    (dict(length=(130, 130, 130)), "2 gates but 3 lengths"),
], ids=["kind", "width", "one_diffusion", "shared_left_end", "shared_right_end", "too_few_lengths",
        "too_many_lengths"])
def test_bad_row_is_refused(arguments, message, rules):
    call = dict(kind="nmos", band=NMOS_BAND, width=740, columns=[400, 910, 1420])
    call.update(arguments)
    with pytest.raises(DrawingError) as error:
        fingers(new_drawing(rules), **call)
    assert str(error.value) == f"zr_probe: {message}"


def test_width_of_the_whole_band_builds(rules):
    row = fingers(new_drawing(rules), "nmos", NMOS_BAND, 1000, [400, 910])
    assert row.activ[1::2] == (510, 1510)


# Cnt.f is 0.11 and a contact half 0.08, so a 0.13 gate needs its columns 0.51 apart.
@pytest.mark.parametrize("pitch, fits", [(510, True), (500, False)])
def test_gate_to_contact_spacing(pitch, fits, rules):
    columns = [400, 400 + pitch]
    if fits:
        row = fingers(new_drawing(rules), "nmos", NMOS_BAND, 740, columns)
        assert row.gates == [(590, 720)]
        return
    with pytest.raises(DrawingError, match=r"gate 0 of a nmos row is closer than Cnt.f to the contacts at x = 0.4 um"):
        fingers(new_drawing(rules), "nmos", NMOS_BAND, 740, columns)


# Gates beside a contacted column keep 0.19 on both sides, so only two gates between uncontacted
# columns can come closer than Gat.b (0.18). The last pitch keeps the outer gate at Cnt.f exactly.
@pytest.mark.parametrize("middle, fits", [(310, True), (300, False)])
def test_gate_spacing_across_a_shared_diffusion(middle, fits, rules):
    columns = [400, 910, 1220, 1220 + middle, 1220 + middle + 510]
    call = dict(kind="nmos", band=NMOS_BAND, width=740, columns=columns, shared=(1, 2, 3))
    if fits:
        row = fingers(new_drawing(rules), **call)
        assert row.gates[2][0] - row.gates[1][1] == 180
        return
    with pytest.raises(DrawingError, match=r"zr_probe: gates 1 and 2 of a nmos row are closer than Gat.b"):
        fingers(new_drawing(rules), **call)


# GEOMETRY
def test_two_gate_nmos_stack(rules):
    drawing = new_drawing(rules)
    row = fingers(drawing, "nmos", NMOS_BAND, 740, [400, 910, 1420], shared=(1,), heads=[((0, 1), 910)])

    # gates centred between the columns, 0.13 long
    assert row.gates == [(590, 720), (1100, 1230)]

    # Activ 0.08 + 0.07 (Cnt.c) past the end columns, on the band bottom
    assert polygons(drawn(drawing, layers.ACTIV)) == polygons(boxes((250, 510, 1570, 1250)))

    # head contact 0.14 (Cnt.e) above the band, poly 0.07 (Cnt.d) around it, end caps 0.18 (Gat.c)
    assert row.head_y == 1730
    poly = boxes((590, 330, 720, 1880), (1100, 330, 1230, 1880), (590, 1580, 1230, 1880))
    assert polygons(drawn(drawing, layers.GATPOLY)) == polygons(poly)

    # two contacts at 0.34 pitch in each end column across the 0.6 between the enclosures
    contacts = contact_boxes([(910, 1730), (400, 710), (400, 1050), (1420, 710), (1420, 1050)])
    assert polygons(drawn(drawing, layers.CONT)) == polygons(contacts)
    assert row.spans == {0: (630, 1130), 2: (630, 1130)}

    activ = drawn(drawing, layers.ACTIV)
    per_column = [drawn(drawing, layers.CONT).inside(activ).interacting(boxes((x - 1, 0, x + 1, 5040))).count()
                  for x in row.columns]
    assert per_column == [2, 0, 2]


def test_column_left_to_a_neighbouring_row(rules):
    drawing = new_drawing(rules)
    row = fingers(drawing, "nmos", NMOS_BAND, 740, [400, 910], spans={1: None})
    assert row.spans == {0: (630, 1130)}
    assert polygons(drawn(drawing, layers.CONT)) == polygons(contact_boxes([(400, 710), (400, 1050)]))


def test_pmos_row_hangs_from_the_band_top(rules):
    drawing = new_drawing(rules)
    row = fingers(drawing, "pmos", PMOS_BAND, 740, [400, 910], heads=[((0,), 655)])
    assert polygons(drawn(drawing, layers.ACTIV)) == polygons(boxes((250, 3790, 1060, 4530)))
    assert row.head_y == 3370
    poly = boxes((590, 3220, 720, 4710), (505, 3220, 805, 3520))
    assert polygons(drawn(drawing, layers.GATPOLY)) == polygons(poly)
    contacts = contact_boxes([(655, 3370), (400, 3990), (400, 4330), (910, 3990), (910, 4330)])
    assert polygons(drawn(drawing, layers.CONT)) == polygons(contacts)


# INVERTER AS DRAWN BEFORE FINGERS
# Five sites of 0.48. Sources at 0.39 + 0.07 + 0.08 = 0.54 from either side, the drain at 1.2, gates on
# the 5 nm grid below the midpoints, gate heads on the second Metal2 track (0.72).
RAIL_CONTACTS = [(x, y) for x in (240, 720, 1200, 1680, 2160) for y in (0, 5040)]

INV_2 = {
    "Activ": [
        (0, -180, 2400, 180), (0, 1950, 2400, 2310), (0, -180, 180, 2310), (2220, -180, 2400, 2310),
        (0, 2790, 2400, 3150), (0, 4860, 2400, 5220), (0, 2790, 180, 5220), (2220, 2790, 2400, 5220),
        (390, 510, 2010, 1250), (390, 3590, 2010, 4530),
    ],
    "GatPoly": [
        (805, 330, 935, 1880), (1465, 330, 1595, 1880), (570, 1580, 1595, 1880),
        (805, 3220, 935, 4710), (1465, 3220, 1595, 4710), (570, 3220, 1595, 3520),
    ],
    "Metal1": [
        (0, -220, 2400, 220), (0, 4820, 2400, 5260),
        (640, 1600, 800, 3500),
        (1120, 580, 1280, 4360),
        (460, -50, 620, 1180), (1780, -50, 1940, 1180), (460, 3795, 620, 5090), (1780, 3795, 1940, 5090),
        (95, 2600, 865, 2860), (1120, 2600, 2305, 2860),
    ],
}
INV_2_CONTACTS = RAIL_CONTACTS + [
    (720, 1730), (720, 3370),
    (1200, 710), (1200, 1050), (1200, 3890), (1200, 4230),
    (540, 710), (540, 1050), (1860, 710), (1860, 1050),
    (540, 3925), (540, 4265), (1860, 3925), (1860, 4265),
]
LAYERS = {"Activ": layers.ACTIV, "GatPoly": layers.GATPOLY, "Metal1": layers.METAL1}


@pytest.mark.parametrize("layer", ["Activ", "GatPoly", "Cont", "Metal1"])
def test_inv_2_keeps_its_geometry(layer, rules):
    layout = build_cell("zr_inv_2", rules)
    cell = layout.cell("zr_inv_2")
    if layer == "Cont":
        spec, expected = layers.CONT, contact_boxes(INV_2_CONTACTS)
    else:
        spec, expected = LAYERS[layer], boxes(*INV_2[layer])
    built = db.Region(cell.begin_shapes_rec(layout.layer(*spec)))
    assert polygons(built) == polygons(expected)


# NARROW FINGERS
def test_narrow_finger_gets_activ_squares_around_its_contacts(rules):
    drawing = new_drawing(rules)
    row = fingers(drawing, "nmos", NMOS_BAND, 150, [400, 970])
    squares = boxes((250, 510, 550, 810), (820, 510, 1120, 810))
    strip = boxes((250, 510, 1120, 660))
    assert polygons(drawn(drawing, layers.ACTIV)) == polygons(strip + squares)
    assert polygons(drawn(drawing, layers.CONT)) == polygons(contact_boxes([(400, 660), (970, 660)]))
    assert row.spans == {0: (580, 740), 1: (580, 740)}


def test_narrow_pmos_squares_sit_at_the_top(rules):
    drawing = new_drawing(rules)
    fingers(drawing, "pmos", PMOS_BAND, 150, [400, 970])
    squares = boxes((250, 4230, 550, 4530), (820, 4230, 1120, 4530))
    assert polygons(drawn(drawing, layers.ACTIV)) == polygons(boxes((250, 4380, 1120, 4530)) + squares)


@pytest.mark.parametrize("pitch, fails", [(565, True), (570, False)])
def test_narrow_gate_keeps_gat_d_from_the_squares(pitch, fails, rules):
    # gate 65 from its centre, square 150 from the column: 570 leaves exactly Gat.d (70) on each side
    call = dict(kind="nmos", band=NMOS_BAND, width=150, columns=[400, 400 + pitch])
    if fails:
        with pytest.raises(DrawingError, match="closer than Gat.d"):
            fingers(new_drawing(rules), **call)
    else:
        fingers(new_drawing(rules), **call)


def test_wide_finger_has_no_squares(rules):
    drawing = new_drawing(rules)
    fingers(drawing, "nmos", NMOS_BAND, 300, [400, 910])
    assert polygons(drawn(drawing, layers.ACTIV)) == polygons(boxes((250, 510, 1060, 810)))
