from zurin import layers
from zurin.draw import DrawingError


class Row:
    """Row template geometry for a cell of a given number of sites, in database units."""

    def __init__(self, rules, sites):
        self.rules = rules
        self.sites = sites
        self.site_width = rules.template("site_width")
        self.width = sites * self.site_width
        self.height = rules.template("row_height")
        self.half_stripe = rules.template("stripe_width") // 2
        self.nmos = rules.template("nmos_activ")
        self.pmos = rules.template("pmos_activ")
        self.ptap_middle = rules.template("ptap_middle")
        self.ntap_middle = rules.template("ntap_middle")
        self.ntap_top = rules.template("ntap_top")
        self.nwell_bottom = rules.template("nwell_bottom")
        self.nwell_top = self.ntap_top[1] + rules.rule("NW.e")
        self.ptap_bottom = (-self.half_stripe, self.half_stripe)
        self.psd_bottom = rules.template("ptap_bottom_psd")
        self.psd_overlap = rules.rule("pSD.c1")
        self.rail_half = rules.template("rail_width") // 2
        self.pin_band = rules.template("pin_band")
        self.pin_height = rules.template("pin_height")

        # device area inside the rings
        self.inner_left = self.half_stripe + rules.rule("Act.b")
        self.inner_right = self.width - self.inner_left
        self.psd_pmos_left = self.half_stripe + rules.rule("pSD.d1")
        self.psd_pmos = (self.pmos[0] - rules.rule("pSD.i"), self.pmos[1] + rules.rule("pSD.i"))

    def metal2_tracks(self):
        offset = self.rules.template("metal2_track_offset")
        pitch = self.rules.template("metal2_track_pitch")
        return [offset + index * pitch for index in range(self.width // pitch) if offset + index * pitch < self.width]

    def metal1_tracks(self):
        offset = self.rules.template("metal1_track_offset")
        pitch = self.rules.template("metal1_track_pitch")
        return list(range(offset, self.height, pitch))

    def pin_bar(self, first_track, last_track):
        """x extent of a Metal1 bar that takes a Via1 on each track from first_track to last_track."""
        reach = self.rules.rule("V1.a") // 2 + self.rules.rule("V1.c1")
        return first_track - reach, last_track + reach

    def pin_rows(self):
        """y extent of a pin bar, centred on the one Metal1 track inside the pin band."""
        low, high = self.pin_band
        inside = [track for track in self.metal1_tracks() if low < track < high]
        if len(inside) != 1:
            raise DrawingError(f"pin band {self.rules.to_um(low)} to {self.rules.to_um(high)} um holds "
                               f"{len(inside)} Metal1 tracks, not one")
        return inside[0] - self.pin_height // 2, inside[0] + self.pin_height // 2

    def draw(self, drawing, solid=False):
        width = self.width
        rect = drawing.rect

        # rails
        rect(layers.METAL1, 0, -self.rail_half, width, self.rail_half)
        rect(layers.METAL1, 0, self.height - self.rail_half, width, self.height + self.rail_half)
        rect(layers.METAL1_PIN, 0, -self.rail_half, width, self.rail_half)
        rect(layers.METAL1_PIN, 0, self.height - self.rail_half, width, self.height + self.rail_half)
        drawing.label("VSS", width // 2, 0)
        drawing.label("VDD", width // 2, self.height)

        # wells
        rect(layers.NWELL, 0, self.nwell_bottom, width, self.nwell_top)

        # ring stripes
        rect(layers.ACTIV, 0, self.ptap_bottom[0], width, self.ptap_bottom[1])
        rect(layers.PSD, 0, -self.psd_bottom, width, self.psd_bottom)
        rect(layers.ACTIV, 0, self.ptap_middle[0], width, self.ptap_middle[1])
        rect(layers.PSD, 0, self.ptap_middle[0] - self.psd_overlap, width, self.ptap_middle[1] + self.psd_overlap)
        rect(layers.ACTIV, 0, self.ntap_middle[0], width, self.ntap_middle[1])
        rect(layers.ACTIV, 0, self.ntap_top[0], width, self.ntap_top[1])

        # vertical segments, half stripes at each edge or solid across one site
        if solid:
            segments = [(0, width)]
        else:
            segments = [(0, self.half_stripe), (width - self.half_stripe, width)]
        for left, right in segments:
            rect(layers.ACTIV, left, self.ptap_bottom[0], right, self.ptap_middle[1])
            rect(layers.ACTIV, left, self.ntap_middle[0], right, self.ntap_top[1])
            psd_left = left if left == 0 else left - self.psd_overlap
            psd_right = right if right == width else right + self.psd_overlap
            rect(layers.PSD, psd_left, -self.psd_bottom, psd_right, self.ptap_middle[1] + self.psd_overlap)

        # rail contacts, one per site
        for site in range(self.sites):
            centre = site * self.site_width + self.site_width // 2
            drawing.contact(centre, 0)
            drawing.contact(centre, self.height)

        drawing.boundary(width, self.height)

    def draw_pmos_implant(self, drawing):
        drawing.rect(layers.PSD, self.psd_pmos_left, self.psd_pmos[0], self.width - self.psd_pmos_left, self.psd_pmos[1])
