from zurin import layers
from zurin.draw import DrawingError, fingers, gate_between
from zurin.template import Row

NAME = "zr_eclk_1"
LEF_CLASS = "CORE"
PINS = {"CLK": "INPUT", "CKL": "OUTPUT", "CTL": "OUTPUT", "PCK": "OUTPUT"}
FUNCTIONS = {"CKL": "CLK", "CTL": "!CLK", "PCK": "CLK"}
SITES = 33
SETTLE = 2.5  # ns the characteriser waits after an input edge, as the delay line switches for about 2 ns after a fast CLK rise at ss

# DEVICE SIZES  um, each finger
DELAY_NMOS_WIDTH = 0.30  # d1 to d6
DELAY_PMOS_WIDTH = 0.30
DELAY_LENGTH = 0.20
NAND_NMOS_WIDTH = 1.00  # CTL, two fingers at each position
NAND_PMOS_WIDTH = 0.94
CKL_NOR_NMOS_WIDTH = 0.60
CKL_NOR_PMOS_WIDTH = 0.94
CKL_NMOS_WIDTH = 0.50  # output inverter, two fingers
CKL_PMOS_WIDTH = 0.94
PCK_NOR_NMOS_WIDTH = 0.60
PCK_NOR_PMOS_WIDTH = 0.94
PCK_NMOS_WIDTH = 0.50
PCK_PMOS_WIDTH = 0.94
LENGTH = 0.13  # every device outside the delay line


def link_gate(drawing, row, index, x):
    """Run a gate that fingers() drew without a head onto the head bar of a neighbouring row at x."""
    pad = drawing.rules.rule("Cnt.a") // 2 + drawing.rules.rule("Cnt.d")
    left, right = row.gates[index]
    low, high = row.head_y - pad, row.head_y + pad
    if row.kind == "nmos":
        drawing.rect(layers.GATPOLY, left, row.activ[3], right, high)
    else:
        drawing.rect(layers.GATPOLY, left, low, right, row.activ[1])
    drawing.rect(layers.GATPOLY, min(left, x), low, max(right, x), high)


def raised_contacts(drawing, x, bottom, low, high):
    """Contacts between low and high on an NMOS diffusion, on Activ that reaches up to them from the band bottom."""
    reach = drawing.rules.rule("Cnt.a") // 2 + drawing.rules.rule("Cnt.c")
    start, end = drawing.contact_column(x, low, high)
    drawing.rect(layers.ACTIV, x - reach, bottom, x + reach, end + drawing.rules.rule("Cnt.c"))
    return start, end


def draw(drawing):
    rules = drawing.rules
    name = drawing.name
    row = Row(rules, SITES)
    row.draw(drawing)
    row.draw_pmos_implant(drawing)
    rect = drawing.rect

    length = rules.to_units(LENGTH, "LENGTH")
    delay_length = rules.to_units(DELAY_LENGTH, "DELAY_LENGTH")
    delay_nmos = rules.to_units(DELAY_NMOS_WIDTH, "DELAY_NMOS_WIDTH")
    delay_pmos = rules.to_units(DELAY_PMOS_WIDTH, "DELAY_PMOS_WIDTH")
    nand_nmos = rules.to_units(NAND_NMOS_WIDTH, "NAND_NMOS_WIDTH")
    nand_pmos = rules.to_units(NAND_PMOS_WIDTH, "NAND_PMOS_WIDTH")
    ckl_nor_nmos = rules.to_units(CKL_NOR_NMOS_WIDTH, "CKL_NOR_NMOS_WIDTH")
    ckl_nor_pmos = rules.to_units(CKL_NOR_PMOS_WIDTH, "CKL_NOR_PMOS_WIDTH")
    ckl_nmos = rules.to_units(CKL_NMOS_WIDTH, "CKL_NMOS_WIDTH")
    ckl_pmos = rules.to_units(CKL_PMOS_WIDTH, "CKL_PMOS_WIDTH")
    pck_nor_nmos = rules.to_units(PCK_NOR_NMOS_WIDTH, "PCK_NOR_NMOS_WIDTH")
    pck_nor_pmos = rules.to_units(PCK_NOR_PMOS_WIDTH, "PCK_NOR_PMOS_WIDTH")
    pck_nmos = rules.to_units(PCK_NMOS_WIDTH, "PCK_NMOS_WIDTH")
    pck_pmos = rules.to_units(PCK_PMOS_WIDTH, "PCK_PMOS_WIDTH")

    contact = rules.rule("Cnt.a")
    half = contact // 2
    enclosure = rules.rule("Cnt.c")
    cap = rules.rule("M1.c1")
    space = rules.rule("M1.b")
    wire = rules.rule("M1.a")
    poly_pad = half + rules.rule("Cnt.d")
    poly_space = rules.rule("Gat.b")
    reach = rules.rule("V1.a") // 2 + rules.rule("V1.c1")
    track_pitch = rules.template("metal2_track_pitch")
    track_offset = rules.template("metal2_track_offset")

    def track_from(x):
        return track_offset - (track_offset - x) // track_pitch * track_pitch

    # HEIGHTS
    n_head = row.nmos[1] + rules.rule("Cnt.e") + half
    p_head = row.pmos[0] - rules.rule("Cnt.e") - half
    leg_low = n_head - half - cap
    leg_high = p_head + half + cap
    bar_low, bar_high = row.pin_rows()

    # One Metal1 lane runs along the NMOS band, over supply contacts at the band bottom and under drain
    # contacts raised above it. Both keep their Metal1 flush on the lane side and take the end caps left and
    # right, because a 0.05 cap would push the raised contacts out of the band.
    supply_top = row.nmos[0] + enclosure + contact
    lane = supply_top + space + wire // 2
    raised = lane + wire // 2 + space
    if lane + wire // 2 + space > leg_low or raised + contact + enclosure > row.nmos[1]:
        raise DrawingError(f"{name}: no room for a Metal1 lane between the NMOS supply and drain contacts")
    n_supply = (row.nmos[0], supply_top)
    p_supply = (p_head + half + cap + space + cap, row.pmos[1])
    raised_span = (raised, raised + contact)

    # CLK runs from end to end on GatPoly between the ring stripes, under every leg that crosses the middle.
    tunnel = (row.ptap_middle[1] + row.ntap_middle[0]) // 2
    for edge in (row.ptap_middle[1], row.ntap_middle[0]):
        if abs(tunnel - edge) - poly_pad < rules.rule("Gat.d") or abs(tunnel - edge) - half < rules.rule("Cnt.e"):
            raise DrawingError(f"{name}: the CLK GatPoly run does not fit between the ring stripes")

    # PITCHES
    pitch = 2 * (half + rules.rule("Cnt.f")) + length
    gap = 2 * (half + enclosure) + rules.rule("Act.b")
    leg_pitch = wire + space
    bar_pitch = 2 * poly_pad + poly_space
    padded = delay_nmos < raised_span[1] + enclosure - row.nmos[0] or delay_pmos < contact + 2 * enclosure
    clearance = half + enclosure + rules.rule("Gat.d") if padded else half + rules.rule("Cnt.f")
    delay_pitch = 2 * clearance + delay_length

    # The first gate of a delay pair runs its head bar back over its own drain and takes its contact on the
    # last drain of the pair before, one Gat.b clear of the gate beside that drain. The second gate has its
    # contact between the gates, on a head-row stub from the first drain.
    tap = poly_space + poly_pad - clearance
    pair_gap = max(gap, tap + half + cap + space + half)
    stub = half + space + cap + half

    # FLOORPLAN  CKL inverter, CKL NOR, NAND, delay line of three inverter pairs, PCK NOR, PCK inverter
    ckl = track_from(row.inner_left + half + enclosure + pitch)
    ckl_columns = [ckl - pitch, ckl, ckl + pitch]
    ckl_bar = row.pin_bar(ckl - track_pitch, ckl)
    ckln_leg = ckl_bar[1] + space + wire // 2
    clk_a = track_from(ckln_leg + bar_pitch)
    clk_bar = row.pin_bar(clk_a, clk_a + track_pitch)
    d4_gate = pitch + (pitch - length) // 2  # left edge of the NOR d4 gate from the first column
    ckl_nor_start = max(ckl_columns[-1] + gap, clk_a + poly_pad + poly_space - d4_gate,
                        clk_bar[1] + space + half - 2 * pitch)
    ckl_nor = [ckl_nor_start + index * pitch for index in range(3)]

    # The NAND PMOS drains ctl_p and ctl_q meet on the PMOS head row, and the NMOS drain ctl_n has its own
    # leg. The NMOS d4 gates sit on both sides of ctl_n and drop onto the lane at d4_drop, and each outer
    # NMOS CLK gate takes a short leg to the CLK run, clk_left before the CTL bar and clk_right after it.
    # The d4 leg keeps one Metal1 space from clk_left and so stays clear of the ckln strap, which swings
    # against d4 after a CLK fall and would slow the delay line through the coupling. The NOR NMOS d4
    # contact sits left of the leg on a stub, one Gat.b clear of the clk_left head bar.
    clk_left = track_from(ckl_nor[-1] + leg_pitch + bar_pitch)
    d4_leg = clk_left - leg_pitch
    d4_head = clk_left - bar_pitch
    ctl_n = track_from(max(clk_left + half + space + reach + track_pitch, ckl_nor[-1] + gap + 2 * pitch))
    ctl_p = ctl_n - track_pitch
    ctl_q = track_from(ctl_p + 2 * pitch)
    ctl_bar = row.pin_bar(ctl_p, ctl_n)
    d4_drop = ctl_n + 2 * half + cap + space
    nf_right = max(ctl_n + pitch, d4_drop + poly_pad + poly_space - (pitch - length) // 2)
    nand_n = [ctl_n - 2 * pitch, ctl_n - pitch, ctl_n, nf_right, nf_right + pitch]
    nand_p = [ctl_p - pitch, ctl_p, rules.snap((ctl_p + ctl_q) // 2), ctl_q, ctl_q + pitch]
    clk_right = track_from(max(d4_drop + bar_pitch, ctl_bar[1] + space + half))
    clk_b = track_from(max(clk_right + bar_pitch, ctl_q + leg_pitch))

    pairs = []
    start = max(clk_b + leg_pitch, nand_p[-1] + gap, nand_n[-1] + gap)
    for _ in range(3):
        pairs.append([start, start + delay_pitch, start + 2 * delay_pitch])
        start += 2 * delay_pitch + pair_gap
    d6 = pairs[2][2]
    if delay_pitch + clearance - stub < poly_space + poly_pad:
        raise DrawingError(f"{name}: the second gate of a delay pair has no room for its head contact")

    pck_nor = [d6 + pair_gap + index * pitch for index in range(3)]
    clk_c = track_from(gate_between(rules, pck_nor[0], pck_nor[1], length)[1] + poly_space + poly_pad)
    pckn_leg = max(clk_c + poly_pad, gate_between(rules, pck_nor[1], pck_nor[2], length)[1]) + poly_space + poly_pad
    pck = track_from(max(pck_nor[-1] + gap + pitch, pckn_leg + wire // 2 + space + reach))
    pck_columns = [pck - pitch, pck, pck + pitch]
    pck_bar = row.pin_bar(pck, pck + track_pitch)
    needed = pck_columns[-1] + half + enclosure + row.inner_left
    if needed > row.width:
        raise DrawingError(f"{name}: the devices need {-(-needed // row.site_width)} sites, SITES is {SITES}")

    # WIRING HELPERS
    def supplies(nmos, pmos, n_indices, p_indices):
        for index in n_indices:
            x = nmos.columns[index]
            low, high = nmos.spans[index]
            rect(layers.METAL1, x - half, 0, x + half, high)
            rect(layers.METAL1, x - half - cap, low, x + half + cap, high)
        for index in p_indices:
            drawing.metal_over_contacts(pmos.columns[index], pmos.spans[index][0], row.height)

    def raised_strap(x, span, top):
        rect(layers.METAL1, x - half - cap, span[0], x + half + cap, span[1])
        rect(layers.METAL1, x - half, span[0], x + half, top)

    def along_lane(left, right):
        rect(layers.METAL1, left - half, lane - wire // 2, right + half, lane + wire // 2)

    def drain_to_lane(x, span):
        rect(layers.METAL1, x - half, span[0] - cap, x + half, max(span[1] + cap, lane))

    def leg(x, low):
        rect(layers.METAL1, x - half, low, x + half, leg_high)

    def head_stub(strap, x):
        for y in (n_head, p_head):
            rect(layers.METAL1, strap - half, y - half, x + half + cap, y + half)

    lane_low = lane - wire // 2

    def output_inverter(pin, columns, nmos_width, pmos_width, input_leg, bar):
        """Two fingers a side with the gates joined over the drain and the head contact on the input leg."""
        heads = [((0, 1), input_leg)]
        nmos = fingers(drawing, "nmos", row.nmos, nmos_width, columns, length=length, heads=heads,
                       spans={0: n_supply, 2: n_supply})
        pmos = fingers(drawing, "pmos", row.pmos, pmos_width, columns, length=length, heads=heads,
                       spans={0: p_supply, 2: p_supply})
        supplies(nmos, pmos, (0, 2), (0, 2))
        drain = columns[1]
        rect(layers.METAL1, drain - half, nmos.spans[1][0] - cap, drain + half, pmos.spans[1][1] + cap)
        drawing.pin(pin, bar[0], bar_low, bar[1], bar_high)
        leg(input_leg, lane_low)

    # CKL INVERTER
    output_inverter("CKL", ckl_columns, ckl_nmos, ckl_pmos, ckln_leg, ckl_bar)

    # CKL NOR  VDD, CLK, lp, d4, ckln on top, VSS, CLK, ckln, d4, VSS below
    nmos = fingers(drawing, "nmos", row.nmos, ckl_nor_nmos, ckl_nor, length=length,
                   heads=[((0,), clk_a), ((1,), d4_head)], spans={0: n_supply, 2: n_supply})
    pmos = fingers(drawing, "pmos", row.pmos, ckl_nor_pmos, ckl_nor, length=length, shared=(1,),
                   heads=[((0,), clk_a), ((1,), d4_leg)], spans={0: p_supply})
    supplies(nmos, pmos, (0, 2), (0,))

    # ckln  both drains meet on the lane, which runs under the CLK leg to the inverter gates
    along_lane(ckln_leg, ckl_nor[2])
    drain_to_lane(ckl_nor[1], nmos.spans[1])
    rect(layers.METAL1, ckl_nor[2] - half, lane_low, ckl_nor[2] + half, pmos.spans[2][1] + cap)

    # CLK  first leg and the pin bar
    leg(clk_a, leg_low)
    drawing.pin("CLK", clk_bar[0], bar_low, clk_bar[1], bar_high)

    # NAND  VDD, d4, CTL, d4, VDD, CLK, CTL, CLK, VDD on top, VSS, CLK, nf, d4, CTL, d4, nf, CLK, VSS below
    nmos = fingers(drawing, "nmos", row.nmos, nand_nmos, nand_n, length=length,
                   heads=[((0,), clk_left), ((1, 2), d4_drop), ((3,), clk_right)],
                   spans={0: n_supply, 1: n_supply, 2: None, 3: n_supply, 4: n_supply})
    pmos = fingers(drawing, "pmos", row.pmos, nand_pmos, nand_p, length=length, heads=[((2, 3), clk_b)],
                   spans={0: p_supply, 2: p_supply, 4: p_supply})
    for index in (0, 1):
        link_gate(drawing, pmos, index, d4_leg)
    supplies(nmos, pmos, (0, 4), (0, 2, 4))

    # nf  both inner diffusions joined under the raised CTL contacts
    rect(layers.METAL1, nand_n[1] - half - cap, nmos.spans[1][0], nand_n[3] + half + cap, nmos.spans[1][1])

    # CTL  two PMOS drains over the head row, the NMOS drain up from its raised contacts
    raised_strap(ctl_n, raised_contacts(drawing, ctl_n, row.nmos[0], *raised_span), bar_high)
    rect(layers.METAL1, ctl_p - half, bar_low, ctl_p + half, pmos.spans[1][1] + cap)
    rect(layers.METAL1, ctl_q - half, p_head - half, ctl_q + half, pmos.spans[3][1] + cap)
    rect(layers.METAL1, ctl_p - half, p_head - half, ctl_q + half, p_head + half)
    drawing.pin("CTL", ctl_bar[0], bar_low, ctl_bar[1], bar_high)

    # NAND gate legs
    for x in (clk_left, clk_right):
        rect(layers.METAL1, x - half, leg_low, x + half, tunnel + half + cap)
    rect(layers.METAL1, d4_drop - half, lane_low, d4_drop + half, n_head + half + cap)
    leg(clk_b, leg_low)
    leg(d4_leg, lane_low)
    rect(layers.METAL1, d4_head - half, leg_low, d4_leg + half, n_head + half + cap)

    # DELAY LINE  pairs of d(k), source, d(k+1)
    # The NAND PMOS heads already hold the PMOS contact on clk_b, so d1 draws only its NMOS one.
    previous = None
    for columns in pairs:
        first = [((0,), clk_b if previous is None else previous + tap)]
        second = [((1,), columns[2] - stub)]
        nmos = fingers(drawing, "nmos", row.nmos, delay_nmos, columns, length=delay_length,
                       heads=first + second, spans={0: None, 1: n_supply, 2: None})
        pmos = fingers(drawing, "pmos", row.pmos, delay_pmos, columns, length=delay_length,
                       heads=second if previous is None else first + second, spans={1: p_supply})
        if previous is None:
            link_gate(drawing, pmos, 0, clk_b)
        supplies(nmos, pmos, (1,), (1,))
        for index in (0, 2):
            x = columns[index]
            raised_strap(x, raised_contacts(drawing, x, row.nmos[0], *raised_span), pmos.spans[index][1] + cap)
        head_stub(columns[0], columns[2] - stub)
        if previous is not None:
            head_stub(previous, previous + tap)
        previous = columns[2]

    # d4  back along the lane to the leg between the NOR and the NAND
    d4 = pairs[1][2]
    along_lane(d4_leg, d4)
    rect(layers.METAL1, d4 - half, lane_low, d4 + half, raised)

    # PCK NOR  pckn, d6, pp, CLK, VDD on top, VSS, d6, pckn, CLK, VSS below
    heads = [((0,), previous + tap), ((1,), clk_c)]
    nmos = fingers(drawing, "nmos", row.nmos, pck_nor_nmos, pck_nor, length=length, heads=heads,
                   spans={0: n_supply, 2: n_supply})
    pmos = fingers(drawing, "pmos", row.pmos, pck_nor_pmos, pck_nor, length=length, shared=(1,), heads=heads,
                   spans={2: p_supply})
    supplies(nmos, pmos, (0, 2), (2,))
    head_stub(previous, previous + tap)
    along_lane(pck_nor[0], pckn_leg)
    drain_to_lane(pck_nor[1], nmos.spans[1])
    rect(layers.METAL1, pck_nor[0] - half, lane_low, pck_nor[0] + half, pmos.spans[0][1] + cap)
    leg(clk_c, leg_low)

    # PCK INVERTER
    output_inverter("PCK", pck_columns, pck_nmos, pck_pmos, pckn_leg, pck_bar)

    # CLK RUN  GatPoly from the first CLK leg to the last, contacted under each
    rect(layers.GATPOLY, clk_a - poly_pad, tunnel - poly_pad, clk_c + poly_pad, tunnel + poly_pad)
    for x in (clk_a, clk_left, clk_right, clk_b, clk_c):
        drawing.contact(x, tunnel)
