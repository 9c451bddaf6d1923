from zurin import layers
from zurin.draw import fingers
from zurin.template import Row

NAME = "zr_idff_1"
LEF_CLASS = "CORE"
PINS = {"D": "INPUT", "CLK": "INPUT", "CTL": "INPUT", "RESET_B": "INPUT", "Q": "OUTPUT", "ERR": "OUTPUT"}
SENSITIVE = ("sn", "qi", "vvss", "errn")
SITES = 37

# DEVICE WIDTHS  um per finger
CLOCK_NMOS = 0.70  # local clock NAND
CLOCK_PMOS = 0.30
BUFFER_NMOS = 0.60  # local clock inverter
BUFFER_PMOS = 0.94
INPUT_NMOS = 1.00  # tristate and storage inverter, on the virtual ground
INPUT_PMOS = 0.94  # tristate
STORAGE_PMOS = 0.70
CHARGE_NMOS = 1.00  # gate capacitor on qi
CHARGE_LENGTH = 0.35
OUTPUT_NMOS = 0.70
OUTPUT_PMOS = 0.70  # two fingers
FEEDBACK = 0.15
CLEAR_PMOS = 0.30
FOOTER = 1.00
SKEW_NMOS = 1.00
SKEW_NMOS_LENGTH = 0.30  # the halo raises Vt at 0.13 um, so a longer gate switches lower
SKEW_PMOS = 0.15
SKEW_LENGTH = 0.50
FIRST_NMOS = 0.15  # error chain, errn to e1
FIRST_PMOS = 0.50
SECOND_NMOS = 0.30  # e1 to e2
SECOND_PMOS = 0.50
ERROR_NMOS = 0.45  # e2 to ERR
ERROR_PMOS = 0.94

# FLOORPLAN  x of diffusion columns, gate contacts and wires, in um
CLOCK = [0.54, 1.20, 2.16]
BUFFER = [2.67, 3.18]
INPUT = [3.69, 4.71, 5.37, 6.00]
STORAGE = [5.37, 6.00]
FEEDBACK_N = [6.765, 7.335, 8.235, 9.395]
FEEDBACK_P = [7.53, 8.10, 8.67]
CLEAR = [8.67, 9.18]
FOOTER_N = [9.93, 10.71]
SKEW_N = [10.71, 11.46]  # VSS, errn
SKEW_P = [10.52, 11.46]
FIRST_P = [11.97, 12.48]
SECOND_P = [12.99, 13.50]
FIRST_N = [12.99, 13.56]  # drain on the left, with the GatPoly bar from errn passing under its strap
SECOND_N = [13.56, 14.07]
ERROR_P = [14.01, 14.58]
ERROR_N = [14.58, 15.15]  # source on the charge gate diffusion, 0.57 apart to keep Gat.d from its wider Activ
CHARGE = [15.15, 15.88]
OUTPUT_N = [15.88, 16.56]
OUTPUT_P = [15.88, 16.56, 17.07]

# LANES  y of Metal2 runs, in um
LANE_CKP = 1.73  # on the NMOS gate contacts
LANE_CKN = 2.19
LANE_SN = 3.37  # on the PMOS gate contacts
LANE_RESET = 3.80
LANE_VVSS = 1.05
LANE_QI = 2.19  # from the feedback gates to the charge gate, past the detector
HOP = 2.19  # Metal1 hops below the pin bars
CHAIN_HOP = 2.53  # e1 and e2 from the PMOS drains to the NMOS drains
QI_HOP = 3.78  # Metal1 from the storage drains to the feedback gates, below the PMOS contacts
VVSS_HEAD = 10.92  # skew gate contacts and lane end, kept off the errn strap
OUTPUT_HEAD = 16.02  # sn gate contacts of the output stage, clear of the charge gate


def draw(drawing):
    rules = drawing.rules
    row = Row(rules, SITES)
    row.draw(drawing)
    row.draw_pmos_implant(drawing)

    def u(value):
        return rules.to_units(round(value, 3), "zr_idff_1 floorplan")

    def us(values):
        return [u(value) for value in values]

    half = rules.rule("Cnt.a") // 2
    cap = rules.rule("M1.c1")
    width = rules.rule("M1.a") // 2
    via_cap = rules.rule("V1.a") // 2 + rules.rule("V1.c1")  # Metal1 beyond a via centre, along a leg
    via_side = rules.rule("V1.a") // 2 + rules.rule("V1.c")
    metal2 = rules.rule("Mn.a") // 2

    def vertical(x, low, high):
        drawing.rect(layers.METAL1, x - width, low, x + width, high)

    def horizontal(y, left, right):
        drawing.rect(layers.METAL1, left - width, y - width, right + width, y + width)

    def lane(y, left, right):
        end = rules.rule("V1.a") // 2 + rules.rule("M2.c1")
        drawing.rect(layers.METAL2, left - end, y - metal2, right + end, y + metal2)

    def bars(kind, band, width_um, columns, **options):
        return fingers(drawing, kind, band, u(width_um), us(columns), **options)

    n_head = row.nmos[1] + rules.rule("Cnt.e") + half
    p_head = row.pmos[0] - rules.rule("Cnt.e") - half
    head_low, head_high = n_head - half - cap, p_head + half + cap
    n_head_top, p_head_bottom = n_head + half + cap, p_head - half - cap

    def leg(x):
        """Metal1 from an NMOS gate contact to the PMOS gate contact above it."""
        vertical(x, head_low, head_high)

    def rail_strap(x, span, side):
        low, high = span
        if side == "VSS":
            drawing.metal_over_contacts(x, 0, high)
        else:
            drawing.metal_over_contacts(x, low, row.height)

    bar_low, bar_high = row.pin_rows()

    def pin(name, first_track, last_track):
        left, right = row.pin_bar(u(first_track), u(last_track))
        drawing.pin(name, left, bar_low, right, bar_high)

    # LOCAL CLOCK  NAND of CLK and RESET_B, then an inverter
    heads = [((0,), u(0.72)), ((1,), u(1.68))]
    nand_n = bars("nmos", row.nmos, CLOCK_NMOS, CLOCK, shared=(1,), heads=heads)
    nand_p = bars("pmos", row.pmos, CLOCK_PMOS, CLOCK, heads=heads)
    buffer_n = bars("nmos", row.nmos, BUFFER_NMOS, BUFFER, heads=[((0,), u(2.80))])
    buffer_p = bars("pmos", row.pmos, BUFFER_PMOS, BUFFER, heads=[((0,), u(2.80))])
    rail_strap(u(0.54), nand_n.spans[0], "VSS")
    rail_strap(u(2.67), buffer_n.spans[0], "VSS")
    for x, span in ((0.54, nand_p.spans[0]), (2.16, nand_p.spans[2]), (2.67, buffer_p.spans[0])):
        rail_strap(u(x), span, "VDD")

    leg(u(0.72))  # RESET_B
    vertical(u(0.72), head_high - cap, u(LANE_RESET) + via_cap)
    drawing.via1(u(0.72), u(LANE_RESET))
    pin("RESET_B", 0.24, 0.72)
    leg(u(1.68))
    pin("CLK", 1.68, 2.16)

    # ckn from the NAND drains to the inverter gate and the ckn lane
    vertical(u(2.16), nand_n.spans[2][0] - cap, n_head + width)
    horizontal(n_head, u(2.16), u(2.80))
    leg(u(2.80))
    vertical(u(1.20), u(2.95) - via_cap, nand_p.spans[1][1] + cap)
    drawing.via1(u(1.20), u(2.95))
    drawing.rect(layers.METAL2, u(1.20) - metal2, u(LANE_CKN), u(1.20) + metal2, u(2.95))
    drawing.via1(u(2.80), u(LANE_CKN))

    # ckp drains straight across, onto the ckp lane
    vertical(u(3.18), buffer_n.spans[1][0] - cap, buffer_p.spans[1][1] + cap)
    drawing.via1(u(3.18), u(LANE_CKP))

    # INPUT TRISTATE AND STORAGE NMOS
    input_n = bars("nmos", row.nmos, INPUT_NMOS, INPUT, shared=(1,),
                   heads=[((0,), u(4.38)), ((1,), u(5.04)), ((2,), u(6.51))])
    vertical(u(3.69), input_n.spans[0][0] - cap, u(LANE_SN))  # sn
    drawing.via1(u(4.38), u(LANE_CKP))
    drawing.rect(layers.METAL1, u(4.38) - via_side, u(1.445), u(4.38) + via_side, u(LANE_CKP))  # Metal1 area
    drawing.via1(u(5.37), u(LANE_VVSS))
    drawing.metal_over_contacts(u(5.37), *input_n.spans[2])

    # TRISTATE AND STORAGE PMOS
    input_p = bars("pmos", row.pmos, INPUT_PMOS, INPUT[:3], shared=(1,), heads=[((0,), u(4.08)), ((1,), u(5.04))])
    storage_p = bars("pmos", row.pmos, STORAGE_PMOS, STORAGE, spans={0: None}, heads=[((0,), u(6.51))])
    drawing.via1(u(3.69), u(LANE_SN))
    vertical(u(3.69), u(LANE_SN) - via_cap, input_p.spans[0][1] + cap)
    vertical(u(4.08), u(LANE_CKN) - via_cap, head_high)  # ckn
    drawing.via1(u(4.08), u(LANE_CKN))
    rail_strap(u(5.37), input_p.spans[2], "VDD")

    # D
    leg(u(5.04))
    pin("D", 4.56, 5.04)

    # qi  storage drains to the feedback gates
    vertical(u(6.00), input_n.spans[3][0] - cap, storage_p.spans[1][1] + cap)
    horizontal(u(QI_HOP), u(6.00), u(7.77))

    # sn to the storage gates
    leg(u(6.51))
    drawing.via1(u(6.51), u(LANE_SN))

    # FEEDBACK AND CLEAR
    feedback_n = bars("nmos", row.nmos, FEEDBACK, FEEDBACK_N, shared=(1, 2),
                      heads=[((0,), u(7.11)), ((1,), u(7.77)), ((2,), u(9.04))])
    feedback_p = bars("pmos", row.pmos, FEEDBACK, FEEDBACK_P, shared=(1,), spans={2: None},
                      heads=[((0,), u(7.77)), ((1,), u(8.25))])
    clear_p = bars("pmos", row.pmos, CLEAR_PMOS, CLEAR, heads=[((0,), u(9.04))])
    vertical(u(6.765), feedback_n.spans[0][0] - cap, n_head + width)  # sn
    drawing.rect(layers.METAL1, u(6.51) - width, head_low, u(6.765) + width, n_head + width)
    rail_strap(u(9.395), feedback_n.spans[3], "VSS")
    rail_strap(u(7.53), feedback_p.spans[0], "VDD")
    rail_strap(u(9.18), clear_p.spans[1], "VDD")
    vertical(u(7.11), head_low, u(LANE_CKN) + via_cap)  # ckn
    drawing.via1(u(7.11), u(LANE_CKN))
    vertical(u(7.77), head_low, u(QI_HOP) + width)  # qi
    drawing.via1(u(7.77), u(LANE_QI))
    vertical(u(8.25), u(LANE_CKP) - via_cap, head_high)  # ckp
    drawing.via1(u(8.25), u(LANE_CKP))
    vertical(u(8.67), u(LANE_SN) - via_cap, clear_p.spans[0][1] + cap)  # sn
    drawing.via1(u(8.67), u(LANE_SN))
    vertical(u(9.04), head_low, u(LANE_RESET) + via_cap)  # RESET_B
    drawing.via1(u(9.04), u(LANE_RESET))

    # DETECTOR  footer and skewed inverter
    # The shared VSS diffusion takes two low contacts, so the vvss via can sit beside its strap, away from errn.
    footer = bars("nmos", row.nmos, FOOTER, FOOTER_N, heads=[((0,), u(10.32))], spans={1: (row.nmos[0], u(1.30))})
    skew_n = bars("nmos", row.nmos, SKEW_NMOS, SKEW_N, length=u(SKEW_NMOS_LENGTH), spans={0: None},
                  heads=[((0,), u(VVSS_HEAD))])
    skew_p = bars("pmos", row.pmos, SKEW_PMOS, SKEW_P, length=u(SKEW_LENGTH), heads=[((0,), u(VVSS_HEAD))])
    drawing.metal_over_contacts(u(9.93), *footer.spans[0])  # vvss
    drawing.via1(u(9.93), u(LANE_VVSS))
    rail_strap(u(10.71), footer.spans[1], "VSS")
    rail_strap(u(10.52), skew_p.spans[0], "VDD")

    # CTL bar left of its leg, so the vvss contact can sit close to the footer
    vertical(u(10.32), head_low, bar_high)
    pin("CTL", 9.84, 10.32)

    # vvss gates down a Metal2 drop to the lane
    leg(u(VVSS_HEAD))
    drawing.via1(u(VVSS_HEAD), n_head)
    drawing.rect(layers.METAL2, u(VVSS_HEAD) - metal2, u(LANE_VVSS), u(VVSS_HEAD) + metal2, n_head)

    # errn  NMOS and PMOS drains, then the first gates of the chain
    vertical(u(11.46), skew_n.spans[1][0] - cap, skew_p.spans[1][1] + cap)
    horizontal(u(HOP), u(11.46), u(12.48))
    vertical(u(12.48), head_low, u(HOP))
    drawing.rect(layers.METAL1, u(12.48) - width, head_low, u(12.62) + width, n_head_top)  # first NMOS gate
    drawing.rect(layers.METAL1, u(11.46) - width, p_head_bottom, u(11.57) + width, head_high)  # first PMOS gate

    # ERROR CHAIN  errn to e1 to e2 to ERR
    first_p = bars("pmos", row.pmos, FIRST_PMOS, FIRST_P, heads=[((0,), u(11.57))])
    second_p = bars("pmos", row.pmos, SECOND_PMOS, SECOND_P, heads=[((0,), u(13.16))])
    first_n = bars("nmos", row.nmos, FIRST_NMOS, FIRST_N, spans={1: None}, heads=[((0,), u(12.62))])
    second_n = bars("nmos", row.nmos, SECOND_NMOS, SECOND_N, heads=[((0,), u(13.70))])
    error_p = bars("pmos", row.pmos, ERROR_PMOS, ERROR_P, heads=[((0,), u(14.22))])
    error_n = bars("nmos", row.nmos, ERROR_NMOS, ERROR_N, spans={1: None}, heads=[((0,), u(14.22))])
    rail_strap(u(11.97), first_p.spans[0], "VDD")
    rail_strap(u(12.99), second_p.spans[0], "VDD")
    rail_strap(u(13.56), second_n.spans[0], "VSS")
    rail_strap(u(14.01), error_p.spans[0], "VDD")

    # e1
    vertical(u(12.48), u(CHAIN_HOP), first_p.spans[1][1] + cap)
    horizontal(u(CHAIN_HOP), u(12.48), u(13.16))
    vertical(u(12.99), first_n.spans[0][0] - cap, u(CHAIN_HOP))
    vertical(u(13.16), u(CHAIN_HOP), head_high)  # second PMOS gate
    horizontal(u(HOP), u(12.99), u(13.70))
    vertical(u(13.70), head_low, u(HOP))  # second NMOS gate

    # e2
    vertical(u(13.50), u(CHAIN_HOP), second_p.spans[1][1] + cap)
    horizontal(u(CHAIN_HOP), u(13.50), u(14.22))
    leg(u(14.22))
    vertical(u(14.07), second_n.spans[1][0] - cap, n_head)  # second NMOS drain onto the leg
    horizontal(n_head, u(14.07), u(14.22))

    # ERR
    vertical(u(14.58), error_n.spans[0][0] - cap, error_p.spans[1][1] + cap)
    pin("ERR", 14.64, 15.12)

    # CHARGE GATE ON qi  contacts on the shared VSS diffusion end low, clear of the sn via of the output stage
    charge = bars("nmos", row.nmos, CHARGE_NMOS, CHARGE, length=u(CHARGE_LENGTH), heads=[((0,), u(15.515))],
                  spans={1: (row.nmos[0], u(1.30))})
    rail_strap(u(15.15), charge.spans[0], "VSS")
    rail_strap(u(15.88), charge.spans[1], "VSS")
    vertical(u(15.515), head_low, u(LANE_QI) + via_cap)
    drawing.via1(u(15.515), u(LANE_QI))

    # OUTPUT STAGE  sn from its lane down a Metal2 drop to the NMOS gate
    heads = [((0,), u(OUTPUT_HEAD))]
    output_n = bars("nmos", row.nmos, OUTPUT_NMOS, OUTPUT_N, spans={0: None}, heads=heads)
    output_p = bars("pmos", row.pmos, OUTPUT_PMOS, OUTPUT_P, heads=[((0, 1), u(OUTPUT_HEAD))])
    rail_strap(u(15.88), output_p.spans[0], "VDD")
    rail_strap(u(17.07), output_p.spans[2], "VDD")
    for y in (n_head, u(LANE_SN)):
        drawing.via1(u(OUTPUT_HEAD), y)
        drawing.rect(layers.METAL1, u(OUTPUT_HEAD) - via_side, y - via_cap, u(OUTPUT_HEAD + 0.11) + via_side,
                     y + via_cap)  # Metal1 area
    drawing.rect(layers.METAL2, u(OUTPUT_HEAD) - metal2, n_head, u(OUTPUT_HEAD) + metal2, u(LANE_SN))
    vertical(u(16.56), output_n.spans[1][0] - cap, output_p.spans[1][1] + cap)
    pin("Q", 16.56, 17.04)

    # METAL2 LANES
    lane(u(LANE_CKN), u(1.20), u(7.11))
    lane(u(LANE_CKP), u(3.18), u(8.25))
    lane(u(LANE_SN), u(3.69), u(OUTPUT_HEAD))
    lane(u(LANE_RESET), u(0.72), u(9.04))
    lane(u(LANE_VVSS), u(5.37), u(VVSS_HEAD))
    lane(u(LANE_QI), u(7.77), u(15.515))

    # SENSITIVE NODES
    for name, x, y in (("sn", 3.69, 2.19), ("qi", 6.00, 2.19), ("vvss", 5.37, 0.80), ("errn", 11.46, 2.19)):
        drawing.label(name, u(x), u(y))
