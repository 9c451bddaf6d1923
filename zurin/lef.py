import argparse
from pathlib import Path

import klayout.db as db

from zurin import layers
from zurin.cells import GENERATORS
from zurin.rules import Rules

POWER = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(Exception):
    pass


def um(value):
    text = f"{value / 1000:.3f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def rectangles(region):
    boxes = []
    for polygon in region.decompose_trapezoids_to_region().each():
        box = polygon.bbox()
        if db.Polygon(box).area() != polygon.area():
            raise LefError(f"non-rectangular Metal1 piece {polygon}")
        boxes.append(box)
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def read_cell(gds_path, name):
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
        raise LefError(f"{name}: the boundary must be one rectangle")

    def region(spec):
        return db.Region(cell.begin_shapes_rec(layout.layer(*spec))).merged()

    metal = region(layers.METAL1)
    devices = {"poly": region(layers.GATPOLY), "activ": region(layers.ACTIV), "cont": region(layers.CONT)}
    labels = {}
    for shape in cell.shapes(layout.layer(*layers.METAL1_TEXT)).each():
        if shape.is_text():
            text = shape.text
            labels.setdefault(text.string, []).append(db.Point(text.x, text.y))
    return boundary.bbox(), metal, labels, devices


def antenna_areas(shapes, devices):
    """Gate area and drain area in um2 that a pin's Metal1 reaches through its contacts."""
    contacts = devices["cont"] & shapes
    poly = devices["poly"].interacting(contacts)
    gate = poly & devices["activ"]
    diffusion = (devices["activ"] - devices["poly"]).interacting(contacts)
    return gate.area() / 1e6, diffusion.area() / 1e6


def pin_shapes(metal, points, name):
    pieces = db.Region()
    for point in points:
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        touched = metal.interacting(probe)
        if touched.is_empty():
            raise LefError(f"label {name} is not on Metal1")
        pieces += touched
    return pieces.merged()


def write_macro(name, gds_path, rules):
    generator = GENERATORS[name]
    box, metal, labels, devices = read_cell(gds_path, name)
    site = rules.tpl("site")
    expected = set(generator.PINS) | set(POWER)
    if set(labels) != expected:
        raise LefError(f"{name}: labels {sorted(labels)} but pins {sorted(expected)}")

    lines = [f"MACRO {name}", f"  CLASS {generator.LEF_CLASS} ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {um(box.width())} BY {um(box.height())} ;", "  SYMMETRY X Y ;", f"  SITE {site} ;"]
    covered = db.Region()
    for pin in list(generator.PINS) + ["VDD", "VSS"]:
        shapes = pin_shapes(metal, labels[pin], pin)
        covered += shapes
        lines.append(f"  PIN {pin}")
        if pin in POWER:
            lines += ["    DIRECTION INOUT ;", f"    USE {POWER[pin]} ;", "    SHAPE ABUTMENT ;"]
        else:
            lines += [f"    DIRECTION {generator.PINS[pin]} ;", "    USE SIGNAL ;"]
            gate_area, diffusion_area = antenna_areas(shapes, devices)
            if gate_area:
                lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {gate_area:.4f} LAYER Metal1 ;"]
            if diffusion_area:
                lines.append(f"    ANTENNADIFFAREA {diffusion_area:.4f} LAYER Metal1 ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [f"        RECT {um(r.left)} {um(r.bottom)} {um(r.right)} {um(r.top)} ;" for r in rectangles(shapes)]
        lines += ["    END", f"  END {pin}"]
    rest = metal - covered
    if not rest.is_empty():
        lines += ["  OBS", "    LAYER Metal1 ;"]
        lines += [f"      RECT {um(r.left)} {um(r.bottom)} {um(r.right)} {um(r.top)} ;" for r in rectangles(rest)]
        lines.append("  END")
    lines.append(f"END {name}")
    return lines


def header(generator_note):
    return [f"# Written by {generator_note} from the layout; do not edit.", "VERSION 5.8 ;",
            'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;']


def write_cell_lef(name, gds_path, out_path, rules):
    lines = header("zurin.lef") + [""] + write_macro(name, gds_path, rules) + ["", "END LIBRARY"]
    Path(out_path).write_text("\n".join(lines) + "\n")


def write_site_lef(out_path, rules):
    width = rules.tpl("site_width")
    height = rules.tpl("row_height")
    site = rules.tpl("site")
    lines = header("zurin.lef") + ["", f"SITE {site}", "  CLASS CORE ;", "  SYMMETRY Y ;",
                                   f"  SIZE {um(width)} BY {um(height)} ;", f"END {site}", "", "END LIBRARY"]
    Path(out_path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write LEF abstracts from the built GDS.")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="build/lef")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    rules = Rules()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    write_site_lef(out / "zurin_site.lef", rules)
    for name in args.cells or sorted(GENERATORS):
        write_cell_lef(name, Path(args.gds) / f"{name}.gds", out / f"{name}.lef", rules)


if __name__ == "__main__":
    main()
