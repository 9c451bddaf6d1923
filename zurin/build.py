import argparse
import sys
from pathlib import Path

import klayout.db as db

from zurin.cells import GENERATORS
from zurin.draw import Drawing, DrawingError
from zurin.output import OutputError, replace_together
from zurin.rules import RULES_PATH, RuleTableError, Rules


class BuildError(Exception):
    pass


def build_cell(name, rules):
    if name not in GENERATORS:
        raise BuildError(f"no generator for cell {name}")
    layout = db.Layout()
    layout.dbu = rules.dbu
    drawing = Drawing(layout, name, rules)
    try:
        GENERATORS[name].draw(drawing)
    except RuleTableError as error:
        raise BuildError(f"{name}: {error}") from error
    return layout


def save_options():
    options = db.SaveLayoutOptions()
    options.format = "GDS2"

    # KLayout stamps the write time into the library and cell headers, so two builds would differ.
    options.gds2_write_timestamps = False
    return options


def write_cells(names, out, rules):
    layouts = {name: build_cell(name, rules) for name in names}
    writers = {Path(out) / f"{name}.gds": (lambda path, layout=layout: layout.write(path, save_options()))
               for name, layout in layouts.items()}
    replace_together(writers)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw Zurin cells into GDS files.")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--rules", default=str(RULES_PATH))
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    try:
        write_cells(args.cells or sorted(GENERATORS), args.out, Rules(args.rules))
    except (BuildError, DrawingError, OutputError, RuleTableError) as error:
        print(f"zurin.build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
