#!/usr/bin/env python3
import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

# The bench runs straight from the work tree, where the package is not installed.
ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.margins import (FALSE_FLAG, FLAG, HALF, PERIOD, RAMP, WIRE, MarginError, clock_wave,  # noqa: E402
                             cluster, echo, netlists, read_result, require, rise_time, tech_lef, transient,
                             replay, run_bench, wire_capacitance)
from zurin.characterise import CharacterisationError, LIMITS, corners, run_ngspice  # noqa: E402

EDGES = ("rise", "fall")
LEVELS = {"10": FALSE_FLAG, "90": FLAG}  # ERR peak as a share of VDD

# SEARCH RANGES  ns from the CLK rise
FRONT_BEFORE = 0.6  # before the CTL fall of the clock run
FRONT_AFTER = 0.4  # after it, where the back range begins
STEPS = {"front": 10, "back": 12}  # 1.0 ps on the 1 ns front range, 0.3 to 0.4 ps on the back range
CAPTURE_AFTER = 1.5  # after the CLK fall, where the capture range ends
CAPTURE_STEPS = 9  # 3.4 to 4.1 ps
EDGE_AGREE = 1e-3  # ns between the measured D crossing and the step

GUARD_SPECS = {"front": "window_guard_front", "back": "window_guard_back"}
POINT_FIGURES = {"point", "d_edge", "err_peak"}
CAPTURE_FIGURES = {"point", "d_edge", "q_end"}
CLOCK_FIGURES = ("clk_rise", "clk_fall", "ctl_fall", "ctl_rise")


@dataclass
class Search:
    corner: object
    edge: str  # D rise or fall
    side: str  # front or back
    level: str  # key of LEVELS
    early: float  # ns after the CLK rise
    late: float

    figures = POINT_FIGURES
    sense = ("ERR reaches the threshold", "ERR stays below the threshold")

    @property
    def opening(self):
        return self.side == "front"

    @property
    def steps(self):
        return STEPS[self.side]

    @property
    def threshold(self):
        return LEVELS[self.level] * self.corner.vdd

    @property
    def name(self):
        return f"{self.edge}_{self.side}_{self.level}"

    def __str__(self):
        return f"{self.side} {self.level} % edge of D {self.edge} at {self.corner.name}"

    def deck(self, cells, wire, inner, outer, steps, fixed=()):
        return search_deck(self, cells, wire, inner, outer, steps, fixed)

    def holds(self, point):
        return reached(point, self)


@dataclass
class Capture:
    corner: object
    edge: str
    early: float  # ns after the CLK rise, captured
    late: float  # not captured

    opening = False
    steps = CAPTURE_STEPS
    figures = CAPTURE_FIGURES
    sense = ("Q takes the new level", "Q keeps the old level")

    @property
    def name(self):
        return f"{self.edge}_capture"

    def __str__(self):
        return f"capture point of D {self.edge} at {self.corner.name}"

    def deck(self, cells, wire, inner, outer, steps, fixed=()):
        return capture_deck(self, cells, wire, inner, outer, steps, fixed)

    def holds(self, point):
        return captured(point, self)


# DECKS
def stop_time():
    """The cycle of the D edge ends as the next CLK ramp begins."""
    return rise_time(1) - RAMP / 2


def clock_deck(corner, cells, wire):
    half = corner.vdd / 2
    lines = cluster(corner, cells, wire, f"window clock run at {corner.name}", "0", clock_wave(corner))
    lines += [".control", "set num_threads=1", transient(stop_time()),
              f"meas tran clk_rise when v(clk)={half:g} rise=1",
              f"meas tran clk_fall when v(clk)={half:g} fall=1",
              f"meas tran ctl_fall when v(ctl)={half:g} fall=1",
              f"meas tran ctl_rise when v(ctl)={half:g} rise=1",
              echo(list(CLOCK_FIGURES)), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def search_deck(search, cells, wire, inner, outer, steps, fixed=()):
    measures = [f"meas tran err_peak max v(err) from=$&d_edge to={stop_time():.6g}n"]
    return edge_deck(search, cells, wire, inner, outer, steps, fixed, measures, "err_peak",
                     f"err_peak >= {search.threshold:g}")


def capture_deck(capture, cells, wire, inner, outer, steps, fixed=()):
    half = capture.corner.vdd / 2
    measures = [f"meas tran q_end find v(q) at={stop_time():.6g}n"]
    return edge_deck(capture, cells, wire, inner, outer, steps, fixed, measures, "q_end",
                     f"q_end {'>' if capture.edge == 'rise' else '<'} {half:g}")


def edge_deck(search, cells, wire, inner, outer, steps, fixed, measures, figure, condition):
    """Each D edge is a run of its own over one whole clock cycle, in one ngspice process.

    The edges in `fixed` (ns after the CLK rise) are run first, then `steps` bisection steps between
    `inner`, the end that meets `condition`, and `outer`, the end that does not.
    """
    corner = search.corner
    vdd = corner.vdd
    half = vdd / 2
    old, new = (0.0, vdd) if search.edge == "rise" else (vdd, 0.0)
    stop = stop_time()
    lines = cluster(corner, cells, wire, str(search), f"pwl(0 {old:g} 1 {old:g})", clock_wave(corner))

    # The operating point leaves Q high whatever D is, so Q would change at the first CKL rise. sn is set
    # for Q at the old level of D, as it is after a cycle of steady data.
    lines.append(f".ic v(xdut.sn)={vdd - old:g}")

    point = [f"let edge_start = $moment - {RAMP / 2 * 1e-9:g}",
             f"let edge_end = $moment + {RAMP / 2 * 1e-9:g}",
             f"alter @vd[pwl] = [ 0 {old:g} $&edge_start {old:g} $&edge_end {new:g} ]",
             transient(stop),
             f"meas tran d_edge when v(d)={half:g} cross=1", *measures,
             f'echo "zurin margins point=$moment d_edge=$&d_edge {figure}=$&{figure}"']
    seconds = [f"{(rise_time() + moment) * 1e-9:.9e}" for moment in (inner, outer)]
    lines += [".control", "set num_threads=1", f"set inner = {seconds[0]}", f"set outer = {seconds[1]}"]
    for moment in fixed:
        lines += [f"set moment = {(rise_time() + moment) * 1e-9:.9e}"] + point + ["destroy all"]

    # Variables keep the range across plots; vectors die with each destroy.
    if steps:
        lines += [f"repeat {steps}", "let next = ($inner + $outer) / 2", 'set moment = "$&next"'] + point
        lines += [f"if {condition}", '  set inner = "$moment"', "else",
                  '  set outer = "$moment"', "end", "destroy all", "end"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RESULTS
def read_points(output, where, figures=POINT_FIGURES):
    """One result line for each D edge, in the order ngspice ran them."""
    points = []
    for line in output.splitlines():
        if not line.startswith("zurin margins"):
            continue
        point = read_result(line, where)
        if set(point) != figures:
            odd = sorted(figures ^ set(point))
            raise MarginError(f"{where}: point line without exactly {', '.join(sorted(figures))} "
                              f"({', '.join(odd)}): {line.strip()!r}")
        points.append(point)
    return points


def simulate(deck, folder):
    try:
        return run_ngspice(deck, folder)
    except CharacterisationError as error:
        raise MarginError(str(error)) from error


# SEARCH
def bisect(reaches, early, late, steps, opening, what,
           sense=("ERR reaches the threshold", "ERR stays below the threshold")):
    """The edge time nearest the crossing that reaches the threshold, to (late - early) / 2**steps.

    At the window opening the late end reaches the threshold, at its end the early one. An end of the range
    is run only when no step has shown its side, so a search costs `steps` runs and at most one more.
    """
    held, missed = sense
    inner, outer = (late, early) if opening else (early, late)
    inner_seen = outer_seen = False
    for _ in range(steps):
        middle = (inner + outer) / 2
        if reaches(middle):
            inner, inner_seen = middle, True
        else:
            outer, outer_seen = middle, True
    if not outer_seen and reaches(outer):
        raise MarginError(f"{what}: {held} at {outer * 1e3:.1f} ps, the "
                          f"{'start' if opening else 'end'} of the range, so the range does not bracket the edge")
    if not inner_seen and not reaches(inner):
        raise MarginError(f"{what}: {missed} at {inner * 1e3:.1f} ps, the "
                          f"{'end' if opening else 'start'} of the range, so the range does not bracket the edge")
    return inner


class Bench:
    def __init__(self, cells, wire, out):
        self.cells = cells
        self.wire = wire
        self.out = Path(out)

    def clock(self, corner):
        where = f"window clock run at {corner.name}"
        output = simulate(clock_deck(corner, self.cells, self.wire), self.out / corner.name / "clock")
        result = require(read_result(output, where), CLOCK_FIGURES, where)
        return {name: (result[name] - result["clk_rise"]) * 1e9 for name in CLOCK_FIGURES[1:]}

    def run(self, search, folder, inner, outer, steps, fixed=()):
        where = str(search)
        deck = search.deck(self.cells, self.wire, inner, outer, steps, fixed)
        points = read_points(simulate(deck, self.out / search.corner.name / folder), where, search.figures)
        if len(points) != steps + len(fixed):
            raise MarginError(f"{where}: {steps + len(fixed)} points expected, {len(points)} printed")
        for point in points:
            if abs(point["d_edge"] - point["point"]) * 1e9 > EDGE_AGREE:
                raise MarginError(f"{where}: D crosses at {point['d_edge'] * 1e9:.4f} ns in the run of the edge "
                                  f"at {point['point'] * 1e9:.4f} ns")
        return points

    def search(self, search):
        inner, outer = (search.late, search.early) if search.opening else (search.early, search.late)
        points = self.run(search, search.name, inner, outer, search.steps)
        test = replay(points, lambda moment: self.run(search, f"{search.name}_end", moment, moment, 0, (moment,))[0],
                      search.holds, str(search))
        return bisect(lambda moment: test(moment)[0], search.early, search.late, search.steps, search.opening,
                      str(search), search.sense)

    def capture(self, corner, clock, edge, back):
        """`back` is the back 10 % search of the same polarity. Every edge in the window is captured, so
        the capture range starts there."""
        return self.search(Capture(corner, edge, back.result(), capture_end(clock)))


def ranges(clock):
    """Early and late end of the front and the back search, in ns after the CLK rise."""
    ctl_fall, ctl_rise = clock["ctl_fall"], clock["ctl_rise"]

    # A falling D at ss flags fully only in the first half of the window, so the back range begins where
    # the front range ends rather than in the middle of the window.
    return {"front": (ctl_fall - FRONT_BEFORE, ctl_fall + FRONT_AFTER), "back": (ctl_fall + FRONT_AFTER, ctl_rise)}


def searches(corner, clock):
    return [Search(corner, edge, side, level, *span) for edge in EDGES for side, span in ranges(clock).items()
            for level in LEVELS]


def capture_end(clock):
    return clock["clk_fall"] + CAPTURE_AFTER


def reached(point, search):
    return point["err_peak"] >= search.threshold


def captured(point, capture):
    """Q past half of VDD toward the new level of D at the end of the cycle."""
    half = capture.corner.vdd / 2
    return point["q_end"] > half if capture.edge == "rise" else point["q_end"] < half


# JUDGEMENT  ns in, ps out
@dataclass
class Guard:
    side: str
    corner: str
    edge: str
    band: float  # ps
    limit: float

    @property
    def met(self):
        return round(self.band, 1) <= self.limit  # as reported

    def line(self):
        return f"guard_{self.side} {self.corner} {self.edge} band={self.band:.1f}ps limit<={self.limit:.1f}ps " \
               f"{'met' if self.met else 'missed'}"


def guards(corner, edges, limits):
    """edges[edge][side, level] in ns; a band is the spread of edge times between the 10 % and 90 % flags."""
    found = []
    for edge, times in edges.items():
        front = (times["front", "90"] - times["front", "10"]) * 1e3
        back = (times["back", "10"] - times["back", "90"]) * 1e3
        found += [Guard("front", corner, edge, front, limits["front"]),
                  Guard("back", corner, edge, back, limits["back"])]
    return found


def widths(edges):
    return {edge: (times["back", "90"] - times["front", "90"]) * 1e3 for edge, times in edges.items()}


def common(edges):
    """Latest front and earliest back 90 % edge over both polarities, in ps, and the share of the half period."""
    opening = max(times["front", "90"] for times in edges.values())
    closing = min(times["back", "90"] for times in edges.values())
    width = (closing - opening) * 1e3
    return opening * 1e3, closing * 1e3, width, width / (HALF * 1e3)


def hold(latest):
    """The later capture point of the two polarities. Next data of either polarity that reaches D before it
    can still be taken into this cycle."""
    return max(latest.values())


def guard_limits(path):
    try:
        with open(path, "rb") as handle:
            specs = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MarginError(f"cannot read {path}: {error}") from error
    limits = {}
    for side, name in GUARD_SPECS.items():
        found = [spec for spec in specs if spec.get("name") == name and "corners" not in spec]
        if len(found) != 1 or not isinstance(found[0].get("max"), (int, float)):
            raise MarginError(f"{path}: {len(found)} specs {name} with a numeric max")
        limits[side] = float(found[0]["max"])
    return limits


# REPORT
def corner_lines(corner, clock, edges, limits):
    resolution = {side: (late - early) / 2 ** STEPS[side] * 1e3 for side, (early, late) in ranges(clock).items()}
    lines = [f"clock {corner.name} ctl_fall={clock['ctl_fall'] * 1e3:.1f}ps ctl_rise={clock['ctl_rise'] * 1e3:.1f}ps "
             f"half_period={HALF * 1e3:.1f}ps resolution_front={resolution['front']:.1f}ps "
             f"resolution_back={resolution['back']:.1f}ps"]
    for edge, times in edges.items():
        lines.append(f"edges {corner.name} {edge} " + " ".join(
            f"{side}_{level}={times[side, level] * 1e3:.1f}ps" for side, level in
            (("front", "10"), ("front", "90"), ("back", "90"), ("back", "10"))))
    found = guards(corner.name, edges, limits)
    lines += [guard.line() for guard in found]
    lines += [f"width {corner.name} {edge} width={width:.1f}ps" for edge, width in widths(edges).items()]
    opening, closing, width, share = common(edges)
    lines.append(f"common {corner.name} width={width:.1f}ps share={share * 100:.1f}% "
                 f"front_90={opening:.1f}ps back_90={closing:.1f}ps")
    return lines, sum(not guard.met for guard in found), len(found)


def capture_lines(corner, clock, edges, latest):
    fall = clock["clk_fall"]
    lines = []
    for edge, moment in latest.items():
        resolution = (capture_end(clock) - edges[edge]["back", "10"]) / 2 ** CAPTURE_STEPS
        lines.append(f"capture {corner.name} {edge} latest={moment * 1e3:.1f}ps "
                     f"after_clk_fall={(moment - fall) * 1e3:.1f}ps resolution={resolution * 1e3:.1f}ps")
    earliest = hold(latest)
    lines.append(f"hold {corner.name} after_clk_rise={earliest * 1e3:.1f}ps "
                 f"after_clk_fall={(earliest - fall) * 1e3:.1f}ps")
    return lines


def measure(corner_list, cells, wire, out, pool):
    """Clock runs first, because every range is placed from their CTL edges."""
    bench = Bench(cells, wire, out)
    clocks = {corner.name: pool.submit(bench.clock, corner) for corner in corner_list}
    started = {}
    for corner in corner_list:
        for search in searches(corner, clocks[corner.name].result()):
            started[corner.name, search.edge, search.side, search.level] = pool.submit(bench.search, search)

    # A capture search waits in its worker for the back search it starts from. Those were all queued
    # before it, so each is running or done by then and the pool cannot stall.
    captures = {}
    for corner in corner_list:
        for edge in EDGES:
            back = started[corner.name, edge, "back", "10"]
            captures[corner.name, edge] = pool.submit(bench.capture, corner, clocks[corner.name].result(), edge, back)

    results = []
    for corner in corner_list:
        edges = {edge: {(side, level): started[corner.name, edge, side, level].result()
                        for side in ("front", "back") for level in LEVELS} for edge in EDGES}
        latest = {edge: captures[corner.name, edge].result() for edge in EDGES}
        results.append((corner, clocks[corner.name].result(), edges, latest))
    return results


def report(folder, wire, results, limits):
    lines = [f"# Written by benches/window_edges.py from {folder}; do not edit.",
             f"netlists {folder} wire={wire * 1e15:.3f}fF period={PERIOD * 1e3:.1f}ps "
             f"steps_front={STEPS['front']} steps_back={STEPS['back']}"]
    missed = count = 0
    for corner, clock, edges, _ in results:
        found, corner_missed, corner_count = corner_lines(corner, clock, edges, limits)
        lines += found
        missed += corner_missed
        count += corner_count
    for corner, clock, edges, latest in results:
        lines += capture_lines(corner, clock, edges, latest)
    lines.append(f"summary guard_bands={count} missed={missed}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="window_edges", description="detection window edges of one cluster")
    parser.add_argument("netlists", help="folder with zr_idff_1.spice and zr_eclk_1.spice")
    parser.add_argument("--out", default="build/window")
    parser.add_argument("--limits", default=str(LIMITS))
    arguments = parser.parse_args(argv)

    def work(runs, pool):
        cells = netlists(arguments.netlists)
        limits = guard_limits(arguments.limits)
        wire = wire_capacitance(tech_lef(), WIRE)
        results = measure(corners(arguments.limits), cells, wire, runs, pool)
        return report(arguments.netlists, wire, results, limits)

    return run_bench("window_edges", arguments.out, "window.txt", work)


if __name__ == "__main__":
    sys.exit(main())
