import argparse
import re
import sys
from fractions import Fraction
from pathlib import Path

from zurin.output import OutputError, write_texts
from zurin.rules import RULES_PATH, RuleTableError, Rules

MIN_ON_GRID = 2
ORIENTATIONS = {"R0", "R90", "R180", "R270", "MX", "MY", "MXR90", "MYR90"}
SUPPLY_USES = {"POWER", "GROUND"}


class AccessError(Exception):
    pass


# INPUTS
def read_points(path):
    """Distinct access points of each (master, pin, pattern, orientation), with the file's database units per um."""
    path = Path(path)
    if not path.is_file():
        raise AccessError(f"no access point file {path}")
    units = None
    points = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "units":
            if units is not None or len(words) != 2 or not words[1].isdigit() or int(words[1]) == 0:
                raise AccessError(f"{path}:{number}: cannot read '{line}'")
            units = int(words[1])
            continue
        if (len(words) != 7 or not words[2].isdigit() or words[3] not in ORIENTATIONS
                or not all(re.fullmatch(r"-?\d+", word) for word in words[4:6])):
            raise AccessError(f"{path}:{number}: cannot read '{line}'")
        master, pin, pattern, orientation, x, y, _layer = words
        points.setdefault((master, pin, int(pattern), orientation), set()).add((int(x), int(y)))
    if units is None:
        raise AccessError(f"{path} has no units line")
    return units, points


def signal_pins(lef_paths):
    """(master, pin) of every pin in the LEF files that is not a supply."""
    pins = []
    for path in map(Path, lef_paths):
        if not path.is_file():
            raise AccessError(f"no LEF file {path}")
        master = pin = None
        use = "SIGNAL"
        for line in path.read_text().splitlines():
            words = line.replace(";", " ").split()
            if not words:
                continue
            if words[0] == "MACRO" and len(words) > 1:
                master = words[1]
            elif words[0] == "PIN" and len(words) > 1 and master:
                pin, use = words[1], "SIGNAL"
            elif words[0] == "USE" and len(words) > 1 and pin:
                use = words[1]
            elif words[0] == "END" and len(words) > 1 and pin and words[1] == pin:
                if use not in SUPPLY_USES:
                    pins.append((master, pin))
                pin = None
            elif words[0] == "END" and len(words) > 1 and words[1] == master:
                master = None
    return pins


# GRID
class Grid:
    def __init__(self, rules):
        self.dbu = Fraction(str(rules.dbu))
        self.x = self._track(rules, "metal2")
        self.y = self._track(rules, "metal1")

    def _track(self, rules, layer):
        offset = rules.template(f"{layer}_track_offset") * self.dbu
        pitch = rules.template(f"{layer}_track_pitch") * self.dbu
        return offset, pitch

    @staticmethod
    def _on(value, track):
        offset, pitch = track
        return (value - offset) % pitch == 0

    def holds(self, point, units):
        x, y = (Fraction(value, units) for value in point)
        return self._on(x, self.x) and self._on(y, self.y)

    def describe(self):
        def um(value):
            return f"{float(value):g}"

        (x_offset, x_pitch), (y_offset, y_pitch) = self.x, self.y
        return (f"x on a Metal2 track ({um(x_offset)} + k {um(x_pitch)} um) "
                f"and y on a Metal1 track ({um(y_offset)} + k {um(y_pitch)} um)")


# COUNTS
def count(points_path, lef_paths, rules):
    """One row for each signal pin and placement pattern of its master: points, and those on both grids."""
    units, points = read_points(points_path)
    pins = signal_pins(lef_paths)
    if not pins:
        raise AccessError("the LEF files hold no signal pin")
    patterns = {}
    for master, _pin, pattern, orientation in points:
        patterns.setdefault(master, set()).add((pattern, orientation))
    grid = Grid(rules)
    rows = []
    for master, pin in pins:
        if master not in patterns:
            rows.append((master, pin, "-", "-", 0, 0))
            continue
        for pattern, orientation in sorted(patterns[master]):
            found = points.get((master, pin, pattern, orientation), set())
            rows.append((master, pin, pattern, orientation, len(found),
                         sum(grid.holds(point, units) for point in found)))
    return rows, grid


def failures(rows):
    problems = []
    for master, pin, pattern, orientation, total, on_grid in rows:
        where = f"{master} {pin}" if pattern == "-" else f"{master} {pin} in pattern {pattern} ({orientation})"
        if total == 0:
            problems.append(f"{where} has no access point")
        elif on_grid < MIN_ON_GRID:
            problems.append(f"{where} has {on_grid} access points on both grids, fewer than {MIN_ON_GRID}")
    return problems


def report_text(rows, grid, source):
    header = ("master", "pin", "pattern", "orientation", "points", "on_grid")
    widths = [max(len(str(row[column])) for row in [header, *rows]) for column in range(len(header))]
    lines = [
        f"# Written by zurin.access from {source}; do not edit.",
        "# One row for each placement pattern. Points are offsets from the placed cell's origin in its placed",
        "# orientation, and rows start on whole tracks.",
        f"# A point is on grid with {grid.describe()}.",
        "",
    ]
    lines += ["  ".join(str(value).ljust(width) for value, width in zip(row, widths)).rstrip() for row in [header, *rows]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count the routed block's access points that lie on the cell template's tracks.")
    parser.add_argument("--points", required=True, help="access point file written by block/flow.tcl")
    parser.add_argument("--lef", nargs="+", required=True, help="LEF files of the cells whose pins are counted")
    parser.add_argument("--out", required=True)
    parser.add_argument("--rules", default=RULES_PATH)
    args = parser.parse_args(argv)

    try:
        rows, grid = count(args.points, args.lef, Rules(args.rules))
        problems = failures(rows)
        # A failed count keeps the old report, because make deletes a target that its failed recipe changed.
        if not problems:
            text = report_text(rows, grid, args.points)
            write_texts({args.out: text})
    except (AccessError, RuleTableError, OutputError, OSError) as error:
        print(f"zurin.access: {error}", file=sys.stderr)
        return 1
    if problems:
        print(f"zurin.access: {len(problems)} of {len(rows)} pin rows fail: {'; '.join(problems)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
