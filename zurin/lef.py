import argparse
import sys
from pathlib import Path

import klayout.db as db

from zurin import layers
from zurin.cells import GENERATORS
from zurin.output import OutputError, write_texts
from zurin.rules import RULES_PATH, RuleTableError, Rules

POWER = {"VDD": "POWER", "VSS": "GROUND"}
WIRING = {"Metal1": layers.METAL1, "Via1": layers.VIA1, "Metal2": layers.METAL2}  # LEF name, GDS layer


class LefError(Exception):
    pass


def um(value, rules):
    text = f"{rules.to_um(value):.3f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def rectangles(region, layer, where):
    boxes = []
    for polygon in region.decompose_trapezoids_to_region().each():
        box = polygon.bbox()
        if db.Polygon(box).area() != polygon.area():
            raise LefError(f"{where}: non-rectangular {layer} piece {polygon}")
        boxes.append(box)
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def read_cell(gds_path, name):
    if not Path(gds_path).is_file():
        raise LefError(f"no GDS file {gds_path}")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise LefError(f"cannot read {gds_path}: {error}") from error
    cell = layout.cell(name)
    if cell is None:
        raise LefError(f"{gds_path} has no cell {name}")
    boundary = db.Region(cell.begin_shapes_rec(layout.layer(*layers.BOUNDARY)))
    if boundary.count() != 1 or not boundary.is_box():
        raise LefError(f"{gds_path}: the boundary of {name} must be one rectangle")

    def region(spec):
        return db.Region(cell.begin_shapes_rec(layout.layer(*spec))).merged()

    wiring = {layer: region(spec) for layer, spec in WIRING.items()}
    devices = {"poly": region(layers.GATPOLY), "activ": region(layers.ACTIV), "cont": region(layers.CONT)}
    labels = {}
    for shape in cell.shapes(layout.layer(*layers.METAL1_TEXT)).each():
        if shape.is_text():
            text = shape.text
            labels.setdefault(text.string, []).append(db.Point(text.x, text.y))
    return layout.dbu, boundary.bbox(), wiring, labels, devices


def net_metal1(shapes, wiring, devices):
    """Every Metal1 piece joined to the given pieces inside the cell, through Via1 and Metal2 or through
    contacts and GatPoly."""
    metal1 = wiring["Metal1"]
    poly_contacts = devices["cont"] & devices["poly"]
    found = metal1.interacting(shapes)
    while True:
        metal2 = wiring["Metal2"].interacting(wiring["Via1"].interacting(found))
        poly = devices["poly"].interacting(poly_contacts.interacting(found))
        grown = found + metal1.interacting(wiring["Via1"].interacting(metal2))
        grown += metal1.interacting(poly_contacts.interacting(poly))
        grown.merge()
        if grown.area() == found.area():
            return found
        found = grown


def antenna_areas(shapes, devices, dbu):
    """Gate area and drain area in um2 that a pin's net reaches through its contacts."""
    contacts = devices["cont"] & shapes
    poly = devices["poly"].interacting(contacts)
    gate = poly & devices["activ"]
    diffusion = (devices["activ"] - devices["poly"]).interacting(contacts)
    return gate.area() * dbu**2, diffusion.area() * dbu**2


def probe(point):
    return db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))


def pin_shapes(metal, points, name, where):
    pieces = db.Region()
    for point in points:
        touched = metal.interacting(probe(point))
        if touched.is_empty():
            raise LefError(f"{where}: label {name} at {point} is not on Metal1")
        pieces += touched
    return pieces.merged()


def write_macro(name, gds_path, rules):
    if name not in GENERATORS:
        raise LefError(f"no generator for cell {name}")
    generator = GENERATORS[name]
    dbu, box, wiring, labels, devices = read_cell(gds_path, name)
    if abs(dbu - rules.dbu) > 1e-12:
        raise LefError(f"{gds_path}: database unit {dbu} um, the rule table has {rules.dbu} um")
    site = rules.template("site")
    metal = wiring["Metal1"]

    # LABELS  pins, power and the declared sensitive nets, nothing else
    pins = list(generator.PINS) + list(POWER)
    sensitive = list(getattr(generator, "SENSITIVE", ()))
    both = sorted(set(pins) & set(sensitive))
    if both:
        raise LefError(f"{name}: {', '.join(both)} declared both as a pin and as a sensitive net")
    unknown = sorted(set(labels) - set(pins) - set(sensitive))
    if unknown:
        raise LefError(f"{gds_path}: {name} has labels {', '.join(unknown)} that are neither pins nor "
                       f"declared sensitive nets")
    missing = sorted((set(pins) | set(sensitive)) - set(labels))
    if missing:
        raise LefError(f"{gds_path}: {name} has no label for {', '.join(missing)}")
    for pin in pins:
        for point in labels[pin]:
            if not wiring["Metal2"].interacting(probe(point)).is_empty():
                raise LefError(f"{gds_path}: label {pin} at {point} is under Metal2, and pins on Metal2 "
                               f"are not supported")

    lines = [f"MACRO {name}", f"  CLASS {generator.LEF_CLASS} ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {um(box.width(), rules)} BY {um(box.height(), rules)} ;", "  SYMMETRY X Y ;",
             f"  SITE {site} ;"]
    covered = db.Region()
    for pin in pins:
        shapes = pin_shapes(metal, labels[pin], pin, gds_path)
        covered += shapes
        lines.append(f"  PIN {pin}")
        if pin in POWER:
            lines += ["    DIRECTION INOUT ;", f"    USE {POWER[pin]} ;", "    SHAPE ABUTMENT ;"]
        else:
            lines += [f"    DIRECTION {generator.PINS[pin]} ;", "    USE SIGNAL ;"]
            gate_area, diffusion_area = antenna_areas(net_metal1(shapes, wiring, devices), devices, dbu)
            if gate_area:
                lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {gate_area:.4f} LAYER Metal1 ;"]
            if diffusion_area:
                lines.append(f"    ANTENNADIFFAREA {diffusion_area:.4f} LAYER Metal1 ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [f"        RECT {box_text(r, rules)} ;" for r in rectangles(shapes, "Metal1", gds_path)]
        lines += ["    END", f"  END {pin}"]

    # SENSITIVE NETS  inner wiring, written under OBS
    for net in sensitive:
        shapes = pin_shapes(metal, labels[net], net, gds_path)
        if not (shapes & covered).is_empty():
            raise LefError(f"{gds_path}: sensitive label {net} sits on the metal of a pin")

    # OBS
    # Via1 is written as well, because the router can apply the adjacent-cut spacing (0.29 um with three
    # cuts within 0.311 um) only to cuts it knows of.
    obstructions = [("Metal1", metal - covered), ("Via1", wiring["Via1"]), ("Metal2", wiring["Metal2"])]
    obstructions = [(layer, shapes) for layer, shapes in obstructions if not shapes.is_empty()]
    if obstructions:
        lines.append("  OBS")
        for layer, shapes in obstructions:
            lines.append(f"    LAYER {layer} ;")
            lines += [f"      RECT {box_text(r, rules)} ;" for r in rectangles(shapes, layer, gds_path)]
        lines.append("  END")
    lines.append(f"END {name}")
    return lines


def box_text(box, rules):
    return " ".join(um(value, rules) for value in (box.left, box.bottom, box.right, box.top))


def header(source):
    return [f"# Written by zurin.lef from {source}; do not edit.", "VERSION 5.8 ;",
            'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;']


def cell_lef(name, gds_path, rules):
    lines = header("the layout") + [""] + write_macro(name, gds_path, rules) + ["", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def site_lef(rules):
    width = rules.template("site_width")
    height = rules.template("row_height")
    site = rules.template("site")
    lines = header("the rule table") + ["", f"SITE {site}", "  CLASS CORE ;", "  SYMMETRY Y ;",
                                        f"  SIZE {um(width, rules)} BY {um(height, rules)} ;", f"END {site}", "",
                                        "END LIBRARY"]
    return "\n".join(lines) + "\n"


def write_cell_lef(name, gds_path, out_path, rules):
    write_texts({out_path: cell_lef(name, gds_path, rules)})


def write_site_lef(out_path, rules):
    write_texts({out_path: site_lef(rules)})


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write LEF abstracts from the built GDS.")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="build/lef")
    parser.add_argument("--rules", default=str(RULES_PATH))
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        rules = Rules(args.rules)
        texts = {out / "zurin_site.lef": site_lef(rules)}
        for name in args.cells or sorted(GENERATORS):
            texts[out / f"{name}.lef"] = cell_lef(name, Path(args.gds) / f"{name}.gds", rules)
        write_texts(texts)
    except (LefError, OutputError, RuleTableError) as error:
        print(f"zurin.lef: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
