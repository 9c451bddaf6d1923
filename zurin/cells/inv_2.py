from zurin.draw import fingers
from zurin.template import Row
from zurin import layers

NAME = "zr_inv_2"
LEF_CLASS = "CORE"
PINS = {"A": "INPUT", "Y": "OUTPUT"}
FUNCTIONS = {"Y": "!A"}
SITES = 5
NMOS_WIDTH = 0.74  # um, each finger
PMOS_WIDTH = 0.94


def draw(drawing):
    rules = drawing.rules
    nmos_width = rules.to_units(NMOS_WIDTH, "NMOS_WIDTH")
    pmos_width = rules.to_units(PMOS_WIDTH, "PMOS_WIDTH")
    row = Row(rules, SITES)
    row.draw(drawing)
    row.draw_pmos_implant(drawing)
    rect = drawing.rect
    half = rules.rule("Cnt.a") // 2
    cap = rules.rule("M1.c1")
    space = rules.rule("M1.b")

    # FINGERS  source, gate, drain, gate, source, mirrored about the centre, gates joined on the second Metal2 track
    tracks = row.metal2_tracks()
    gate_x = tracks[1]
    centre = row.width // 2
    source_left = row.inner_left + rules.rule("Cnt.c") + half
    columns = [source_left, centre, row.width - source_left]
    heads = [((0, 1), gate_x)]
    n_head = row.nmos[1] + rules.rule("Cnt.e") + half
    p_head = row.pmos[0] - rules.rule("Cnt.e") - half

    # sources stop short of the gate leg where it leaves the head
    n_top = n_head - half - cap - space - cap
    p_bottom = p_head + half + cap + space + cap
    nmos = fingers(drawing, "nmos", row.nmos, nmos_width, columns, heads=heads,
                   spans={0: (0, n_top), 2: (0, n_top)})
    pmos = fingers(drawing, "pmos", row.pmos, pmos_width, columns, heads=heads,
                   spans={0: (p_bottom, row.height), 2: (p_bottom, row.height)})

    # GATE LEG
    rect(layers.METAL1, gate_x - half, nmos.head_y - half - cap, gate_x + half, pmos.head_y + half + cap)

    # DRAIN  both sides joined by one strap
    rect(layers.METAL1, centre - half, nmos.spans[1][0] - cap, centre + half, pmos.spans[1][1] + cap)

    # SOURCES  strapped to the rails
    for index in (0, 2):
        drawing.metal_over_contacts(columns[index], 0, nmos.spans[index][1])
        drawing.metal_over_contacts(columns[index], pmos.spans[index][0], row.height)

    # PINS  bars on the Metal1 track of the pin band
    bar_low, bar_high = row.pin_rows()
    left, right = row.pin_bar(tracks[0], tracks[1])
    drawing.pin("A", left, bar_low, right, bar_high)
    left, right = row.pin_bar(tracks[-2], tracks[-1])
    drawing.pin("Y", centre - half, bar_low, right, bar_high)
