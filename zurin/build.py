import argparse
from pathlib import Path

import klayout.db as db

from zurin.cells import GENERATORS
from zurin.draw import Drawing
from zurin.rules import Rules


def build_cell(name, rules):
    layout = db.Layout()
    layout.dbu = 0.001
    drawing = Drawing(layout, name, rules)
    GENERATORS[name].draw(drawing)
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw Zurin cells into GDS files.")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    rules = Rules()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    for name in args.cells or sorted(GENERATORS):
        if name not in GENERATORS:
            parser.error(f"no generator for {name}")
        build_cell(name, rules).write(str(out / f"{name}.gds"), options)


if __name__ == "__main__":
    main()
