from zurin import layers
from zurin.draw import DrawingError
from zurin.template import Row

NAME = "zr_inv_2"
LEF_CLASS = "CORE"
PINS = {"A": "INPUT", "Y": "OUTPUT"}
FUNCTIONS = {"Y": "!A"}
SITES = 5
NMOS_WIDTH = 0.74  # um, each finger
PMOS_WIDTH = 0.94


def draw(drawing):
    rules = drawing.rules
    length = rules.rule("Gat.a")
    nmos_width = rules.to_units(NMOS_WIDTH, "NMOS_WIDTH")
    pmos_width = rules.to_units(PMOS_WIDTH, "PMOS_WIDTH")
    row = Row(rules, SITES)
    for label, width, band in (("NMOS_WIDTH", nmos_width, row.nmos), ("PMOS_WIDTH", pmos_width, row.pmos)):
        if width > band[1] - band[0]:
            raise DrawingError(f"{NAME}: {label} = {rules.to_um(width):.6g} um does not fit its "
                               f"{rules.to_um(band[1] - band[0]):.6g} um band")
    row.draw(drawing)
    row.draw_pmos_implant(drawing)
    rect = drawing.rect
    contact = rules.rule("Cnt.a")
    half = contact // 2
    enclosure = rules.rule("Cnt.c")
    poly_enclosure = rules.rule("Cnt.d")
    end_cap = rules.rule("Gat.c")
    cap = rules.rule("M1.c1")

    # FINGERS  source, gate, drain, gate, source, mirrored about the centre
    centre = row.width // 2
    activ_left = row.inner_left
    activ_right = row.width - activ_left
    source_left = activ_left + enclosure + half
    source_right = row.width - source_left
    gates = [rules.snap((source_left + centre - length) // 2), rules.snap((source_right + centre - length) // 2)]
    nmos = (row.nmos[0], row.nmos[0] + nmos_width)
    pmos = (row.pmos[1] - pmos_width, row.pmos[1])
    for low, high in (nmos, pmos):
        rect(layers.ACTIV, activ_left, low, activ_right, high)

    # GATES  one poly tree per side, joined on Metal1 by a leg on the second Metal2 track
    tracks = row.metal2_tracks()
    gate_x = tracks[1]
    n_contact_y = row.nmos[1] + rules.rule("Cnt.e") + half
    p_contact_y = row.pmos[0] - rules.rule("Cnt.e") - half
    for gate in gates:
        rect(layers.GATPOLY, gate, nmos[0] - end_cap, gate + length, n_contact_y + half + poly_enclosure)
        rect(layers.GATPOLY, gate, p_contact_y - half - poly_enclosure, gate + length, pmos[1] + end_cap)
    for y in (n_contact_y, p_contact_y):
        rect(layers.GATPOLY, gate_x - half - poly_enclosure, y - half - poly_enclosure, gates[1] + length, y + half + poly_enclosure)
        drawing.contact(gate_x, y)
    rect(layers.METAL1, gate_x - half, n_contact_y - half - cap, gate_x + half, p_contact_y + half + cap)

    # DRAIN  both sides joined by one strap
    n_low, n_high = drawing.contact_column(centre, nmos[0] + enclosure, nmos[1] - enclosure)
    p_low, p_high = drawing.contact_column(centre, pmos[0] + enclosure, pmos[1] - enclosure)
    rect(layers.METAL1, centre - half, n_low - cap, centre + half, p_high + cap)

    # SOURCES  contacts kept clear of the gate straps, then strapped to the rails
    space = rules.rule("M1.b")
    n_top = min(n_contact_y - half - cap - space - cap, nmos[1] - enclosure)
    p_bottom = max(p_contact_y + half + cap + space + cap, pmos[0] + enclosure)
    for x in (source_left, source_right):
        low, high = drawing.contact_column(x, nmos[0] + enclosure, n_top)
        drawing.metal_over_contacts(x, 0, high)
        low, high = drawing.contact_column(x, p_bottom, pmos[1] - enclosure)
        drawing.metal_over_contacts(x, low, row.height)

    # PINS  bars on the Metal1 track of the pin band
    bar_low, bar_high = row.pin_rows()
    left, right = row.pin_bar(tracks[0], tracks[1])
    drawing.pin("A", left, bar_low, right, bar_high)
    left, right = row.pin_bar(tracks[-2], tracks[-1])
    drawing.pin("Y", centre - half, bar_low, right, bar_high)
