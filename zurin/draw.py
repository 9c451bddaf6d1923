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

    def boundary(self, width, height):
        self.rect(layers.BOUNDARY, 0, 0, width, height)
