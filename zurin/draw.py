import klayout.db as db

from zurin import layers


class DrawingError(Exception):
    pass


class Drawing:
    """One cell being drawn, coordinates in database units."""

    def __init__(self, layout, name, rules):
        self.layout = layout
        self.rules = rules
        self.cell = layout.create_cell(name)
        self.name = name

    def layer(self, spec):
        return self.layout.layer(*spec)

    def rect(self, spec, x1, y1, x2, y2):
        if x2 <= x1 or y2 <= y1:
            raise DrawingError(f"{self.name}: empty rectangle on layer {spec}: {x1} {y1} {x2} {y2}")
        for value in (x1, y1, x2, y2):
            if not isinstance(value, int) or value % self.rules.grid:
                edges = " ".join(f"{self.rules.to_um(item):.6g}" for item in (x1, y1, x2, y2))
                raise DrawingError(f"{self.name}: rectangle on layer {spec} at {edges} um is off the "
                                   f"{self.rules.grid_um * 1000:g} nm grid")
        self.cell.shapes(self.layer(spec)).insert(db.Box(x1, y1, x2, y2))

    def label(self, text, x, y):
        self.cell.shapes(self.layer(layers.METAL1_TEXT)).insert(db.Text(text, db.Trans(x, y)))

    def pin(self, text, x1, y1, x2, y2):
        self.rect(layers.METAL1, x1, y1, x2, y2)
        self.rect(layers.METAL1_PIN, x1, y1, x2, y2)
        self.label(text, (x1 + x2) // 2, (y1 + y2) // 2)

    def contact(self, xc, yc):
        half = self.rules.rule("Cnt.a") // 2
        self.rect(layers.CONT, xc - half, yc - half, xc + half, yc + half)

    def contact_column(self, xc, y_low, y_high):
        """Contacts centred on xc that fit between y_low and y_high, spread evenly; returns their extent."""
        size = self.rules.rule("Cnt.a")
        pitch = size + self.rules.rule("Cnt.b")
        count = (y_high - y_low - size) // pitch + 1
        if count < 1:
            raise DrawingError(f"{self.name}: no room for a contact between {self.rules.to_um(y_low):.6g} "
                               f"and {self.rules.to_um(y_high):.6g} um")
        used = size + (count - 1) * pitch
        start = self.rules.snap(y_low + (y_high - y_low - used) // 2)
        for index in range(count):
            self.contact(xc, start + size // 2 + index * pitch)
        return start, start + used

    def metal_over_contacts(self, xc, y_low, y_high):
        """Metal1 strap over a contact column, with the end cap on both ends."""
        half = self.rules.rule("Cnt.a") // 2
        cap = self.rules.rule("M1.c1")
        self.rect(layers.METAL1, xc - half, y_low - cap, xc + half, y_high + cap)

    def via1(self, xc, yc):
        """Via1 with a Metal1 pad that has its end caps above and below, and a Metal2 pad with them left and right."""
        rules = self.rules
        half = rules.rule("V1.a") // 2
        side, cap = rules.rule("V1.c"), rules.rule("V1.c1")
        self.rect(layers.VIA1, xc - half, yc - half, xc + half, yc + half)
        self.rect(layers.METAL1, xc - half - side, yc - half - cap, xc + half + side, yc + half + cap)
        side, cap = rules.rule("M2.c"), rules.rule("M2.c1")
        self.rect(layers.METAL2, xc - half - cap, yc - half - side, xc + half + cap, yc + half + side)

    def boundary(self, width, height):
        self.rect(layers.BOUNDARY, 0, 0, width, height)


class Fingers:
    """Positions of a drawn row of fingers, in database units."""

    def __init__(self, kind, activ, gates, columns, head_y, spans):
        self.kind = kind
        self.activ = activ  # left, bottom, right, top
        self.gates = gates  # left and right edge of each gate
        self.columns = columns  # x of each diffusion, contacted or not
        self.head_y = head_y
        self.spans = spans  # contact extent of each contacted column

    def gate_x(self, index):
        left, right = self.gates[index]
        return (left + right) // 2


def gate_between(rules, left_column, right_column, length):
    """Left and right edge of a gate centred between two diffusion columns, on the grid."""
    left = rules.snap((left_column + right_column - length) // 2)
    return left, left + length


def fingers(drawing, kind, band, width, columns, length=None, shared=(), heads=(), spans=None):
    """One row of fingers on a single Activ, against the outer edge of its band.

    kind is "nmos" or "pmos", and band the (low, high) y of that band in the row. columns holds the x of
    every diffusion from left to right, and a gate is centred between each neighbouring pair. Diffusions
    whose index is in shared carry no contacts (a series stack). heads holds (gate indices, x) pairs: a
    GatPoly bar beyond the middle edge of the band joins those gates, with one contact at x. spans maps a
    column index to the (low, high) y range for its contacts, the default being the whole finger, or to None
    where a neighbouring row of another width draws the contacts of a diffusion that both share.
    """
    rules = drawing.rules
    name = drawing.name
    if kind not in ("nmos", "pmos"):
        raise DrawingError(f"{name}: finger kind {kind!r} is neither nmos nor pmos")
    if width > band[1] - band[0]:
        raise DrawingError(f"{name}: {kind} width {rules.to_um(width):.6g} um does not fit its "
                           f"{rules.to_um(band[1] - band[0]):.6g} um band")
    if len(columns) < 2:
        raise DrawingError(f"{name}: a row of fingers needs two diffusions")
    if 0 in shared or len(columns) - 1 in shared:
        raise DrawingError(f"{name}: the end diffusions of a row of fingers must be contacted")
    count = len(columns) - 1
    lengths = list(length) if isinstance(length, (list, tuple)) else [length or rules.rule("Gat.a")] * count
    if len(lengths) != count:
        raise DrawingError(f"{name}: {count} gates but {len(lengths)} lengths")

    contact = rules.rule("Cnt.a")
    half = contact // 2
    enclosure = rules.rule("Cnt.c")
    poly_enclosure = rules.rule("Cnt.d")
    end_cap = rules.rule("Gat.c")
    nmos = kind == "nmos"
    bottom, top = (band[0], band[0] + width) if nmos else (band[1] - width, band[1])
    head_y = band[1] + rules.rule("Cnt.e") + half if nmos else band[0] - rules.rule("Cnt.e") - half

    # GATES  centred between their diffusions
    gates = [gate_between(rules, columns[index], columns[index + 1], gate_length)
             for index, gate_length in enumerate(lengths)]
    narrow = width < contact + 2 * enclosure
    for index, (left, right) in enumerate(gates):
        for column, edge in ((index, left), (index + 1, right)):
            if column in shared:
                continue
            if abs(edge - columns[column]) - half < rules.rule("Cnt.f"):
                raise DrawingError(f"{name}: gate {index} of a {kind} row is closer than Cnt.f to the contacts "
                                   f"at x = {rules.to_um(columns[column]):.6g} um")

            # the end cap of a narrow finger passes the Activ square around the contact
            if narrow and abs(edge - columns[column]) - half - enclosure < rules.rule("Gat.d"):
                raise DrawingError(f"{name}: gate {index} of a narrow {kind} row is closer than Gat.d to the "
                                   f"Activ around the contacts at x = {rules.to_um(columns[column]):.6g} um")
        if index and left - gates[index - 1][1] < rules.rule("Gat.b"):
            raise DrawingError(f"{name}: gates {index - 1} and {index} of a {kind} row are closer than Gat.b")

    # ACTIV
    activ = (columns[0] - half - enclosure, bottom, columns[-1] + half + enclosure, top)
    drawing.rect(layers.ACTIV, *activ)

    # GATPOLY  end caps, and the head bars on the middle side
    headed = {index for group, _ in heads for index in group}
    bar_low, bar_high = head_y - half - poly_enclosure, head_y + half + poly_enclosure
    for index, (left, right) in enumerate(gates):
        if nmos:
            drawing.rect(layers.GATPOLY, left, bottom - end_cap, right, bar_high if index in headed else top + end_cap)
        else:
            drawing.rect(layers.GATPOLY, left, bar_low if index in headed else bottom - end_cap, right, top + end_cap)
    for group, x in heads:
        left = min(x - half - poly_enclosure, *(gates[index][0] for index in group))
        right = max(x + half + poly_enclosure, *(gates[index][1] for index in group))
        drawing.rect(layers.GATPOLY, left, bar_low, right, bar_high)
        drawing.contact(x, head_y)

    # DIFFUSION CONTACTS  a finger too narrow for a contact gets a square of Activ around each one
    spans = spans or {}
    extents = {}
    pad = contact + 2 * enclosure
    for index, x in enumerate(columns):
        if index in shared:
            continue
        low, high = bottom, top
        if top - bottom < pad:
            low, high = (bottom, bottom + pad) if nmos else (top - pad, top)
        span = spans.get(index, (low + enclosure, high - enclosure))
        if span is None:
            continue
        if (low, high) != (bottom, top):
            drawing.rect(layers.ACTIV, x - half - enclosure, low, x + half + enclosure, high)
        extents[index] = drawing.contact_column(x, max(span[0], low + enclosure), min(span[1], high - enclosure))
    return Fingers(kind, activ, gates, columns, head_y, extents)
