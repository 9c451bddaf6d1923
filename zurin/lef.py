import argparse
import sys
from pathlib import Path

import klayout.db as db

from zurin import layers
from zurin.cells import GENERATORS
from zurin.output import OutputError, write_texts
from zurin.rules import RULES_PATH, RuleTableError, Rules

POWER = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(Exception):
    pass


def um(value, rules):
    text = f"{rules.to_um(value):.3f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def rectangles(region, where):
    boxes = []
    for polygon in region.decompose_trapezoids_to_region().each():
        box = polygon.bbox()
        if db.Polygon(box).area() != polygon.area():
            raise LefError(f"{where}: non-rectangular Metal1 piece {polygon}")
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

    metal = region(layers.METAL1)
    devices = {"poly": region(layers.GATPOLY), "activ": region(layers.ACTIV), "cont": region(layers.CONT)}
    labels = {}
    for shape in cell.shapes(layout.layer(*layers.METAL1_TEXT)).each():
        if shape.is_text():
            text = shape.text
            labels.setdefault(text.string, []).append(db.Point(text.x, text.y))
    return layout.dbu, boundary.bbox(), metal, labels, devices


def antenna_areas(shapes, devices, dbu):
    """Gate area and drain area in um2 that a pin's Metal1 reaches through its contacts."""
    contacts = devices["cont"] & shapes
    poly = devices["poly"].interacting(contacts)
    gate = poly & devices["activ"]
    diffusion = (devices["activ"] - devices["poly"]).interacting(contacts)
    return gate.area() * dbu**2, diffusion.area() * dbu**2


def pin_shapes(metal, points, name, where):
    pieces = db.Region()
    for point in points:
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        touched = metal.interacting(probe)
        if touched.is_empty():
            raise LefError(f"{where}: label {name} at {point} is not on Metal1")
        pieces += touched
    return pieces.merged()


def write_macro(name, gds_path, rules):
    if name not in GENERATORS:
        raise LefError(f"no generator for cell {name}")
    generator = GENERATORS[name]
    dbu, box, metal, labels, devices = read_cell(gds_path, name)
    if abs(dbu - rules.dbu) > 1e-12:
        raise LefError(f"{gds_path}: database unit {dbu} um, the rule table has {rules.dbu} um")
    site = rules.template("site")
    expected = set(generator.PINS) | set(POWER)
    if set(labels) != expected:
        raise LefError(f"{gds_path}: {name} has labels {sorted(labels)} but pins {sorted(expected)}")

    lines = [f"MACRO {name}", f"  CLASS {generator.LEF_CLASS} ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {um(box.width(), rules)} BY {um(box.height(), rules)} ;", "  SYMMETRY X Y ;",
             f"  SITE {site} ;"]
    covered = db.Region()
    for pin in list(generator.PINS) + ["VDD", "VSS"]:
        shapes = pin_shapes(metal, labels[pin], pin, gds_path)
        covered += shapes
        lines.append(f"  PIN {pin}")
        if pin in POWER:
            lines += ["    DIRECTION INOUT ;", f"    USE {POWER[pin]} ;", "    SHAPE ABUTMENT ;"]
        else:
            lines += [f"    DIRECTION {generator.PINS[pin]} ;", "    USE SIGNAL ;"]
            gate_area, diffusion_area = antenna_areas(shapes, devices, dbu)
            if gate_area:
                lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {gate_area:.4f} LAYER Metal1 ;"]
            if diffusion_area:
                lines.append(f"    ANTENNADIFFAREA {diffusion_area:.4f} LAYER Metal1 ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [f"        RECT {box_text(r, rules)} ;" for r in rectangles(shapes, gds_path)]
        lines += ["    END", f"  END {pin}"]
    rest = metal - covered
    if not rest.is_empty():
        lines += ["  OBS", "    LAYER Metal1 ;"]
        lines += [f"      RECT {box_text(r, rules)} ;" for r in rectangles(rest, gds_path)]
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
