from zurin import layers
from zurin.template import Row

NAME = "zr_tap"
LEF_CLASS = "CORE WELLTAP"
PINS = {}


def draw(drawing):
    rules = drawing.rules
    row = Row(rules, 1)
    row.draw(drawing, solid=True)
    centre = row.width // 2
    enclosure = rules.rule("Cnt.c")

    # tie columns above and below the rail contacts, strapped to the rails
    clear = rules.rule("Cnt.a") // 2 + rules.rule("Cnt.b")
    low, high = drawing.contact_column(centre, clear, row.ptap_middle[1] - enclosure)
    drawing.metal_over_contacts(centre, 0, high)
    low, high = drawing.contact_column(centre, row.ntap_middle[0] + enclosure, row.height - clear)
    drawing.metal_over_contacts(centre, low, row.height)

    # At a row end the tap is the last cell, so its wells reach past the boundary by the kit enclosures.
    well = rules.rule("NW.e")
    drawing.rect(layers.NWELL, -well, row.nwell_bottom, row.width + well, row.nwell_top)
    overlap = row.psd_overlap
    drawing.rect(layers.PSD, -overlap, -row.psd_bottom, row.width + overlap, row.ptap_middle[1] + overlap)
