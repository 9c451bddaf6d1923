#!/usr/bin/env python3
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

# The bench runs straight from the work tree, where the package is not installed.
ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import margins  # noqa: E402
from benches.margins import ECLK, IDFF, Cells, MarginError, cluster, echo, pwl, read_result, require  # noqa: E402
from zurin.characterise import CharacterisationError, LIMITS, corners, header, run_ngspice  # noqa: E402

KIT = "sg13g2_dfrbp_1"
PORTS = {IDFF: margins.PORTS[IDFF], ECLK: margins.PORTS[ECLK], KIT: ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]}
PROBED = ("ckp", "ckn")  # local clock of the register under test
LOADS = (0.004, 0.0234)  # pF on every Q

# CLOCK AND DATA  ns
PERIOD = 5.0
HALF = 2.5
RAMP = 0.0966  # CLK and D, 0 to 100 %, which is a 58 ps slew in the 20 to 80 % terms of the kit Liberty
START = 0.2  # first CLK rise begins
ON_TIME = margins.ON_TIME  # D changes this long before the CLK rise
TAIL = 0.2  # past the CLK fall of the last cycle

# TRANSIENT  ns
STEP = 0.001
MAX_STEP = 0.005

# The cluster brings the looser options of the margin script, which move a clock-to-Q by up to 3 ps. These
# restore the reltol and chgtol of the characteriser, which with MAX_STEP stay within 0.3 ps of a 1 ps step.
OPTIONS = "reltol=1e-4 chgtol=1e-16"

# GOAL
GOAL = 1.5  # clock-to-Q of zr_idff_1 over that of sg13g2_dfrbp_1, every corner, load and edge
LEVEL = 0.1  # of VDD: Q must sit within this of its old rail at the CLK rise

# Q EDGES  by cycle, with the local clock edge that opens the input tristate
CYCLES = {"rise": 1, "fall": 2}
LOCAL = {"rise": ("ckp", "rise"), "fall": ("ckn", "fall")}

KIT_FIGURES = [f"{name}{cycle}" for cycle in CYCLES.values() for name in ("t_clk", "t_q", "v_before", "v_after")]
CLUSTER_FIGURES = KIT_FIGURES + [f"{name}{cycle}" for cycle in CYCLES.values() for name in ("t_ckl", "t_local")]


class CompareError(Exception):
    pass


@dataclass
class Point:
    corner: str
    load: float  # pF
    edge: str
    idff: float  # ps, every figure rounded to 0.1 ps
    eclk: float
    stage: float
    data: float
    kit: float

    @property
    def ratio(self):
        return round(self.idff / self.kit, 3)

    @property
    def met(self):
        return self.ratio <= GOAL

    def line(self):
        return (f"clock_to_q {self.corner} load={self.load * 1e3:.1f}fF edge={self.edge} ratio={self.ratio:.3f} "
                f"goal<={GOAL:.3f} {'met' if self.met else 'missed'} idff={self.idff:.1f}ps kit={self.kit:.1f}ps "
                f"eclk={self.eclk:.1f}ps stage={self.stage:.1f}ps data={self.data:.1f}ps")


# INPUTS
def netlists(folder, kit):
    """The register may be the first drawn one, without qi, so it is checked only for the nets probed here."""
    try:
        cells = Cells(margins.checked(Path(folder, f"{IDFF}.spice"), IDFF, PORTS[IDFF], PROBED),
                      margins.checked(Path(folder, f"{ECLK}.spice"), ECLK, PORTS[ECLK]))
        return cells, margins.checked(kit, KIT, PORTS[KIT])
    except MarginError as error:
        raise CompareError(str(error)) from error


def view(path, name):
    """Netlists from signoff extract open with its own title line; anything else is taken as a schematic."""
    first = Path(path).read_text().split("\n", 1)[0]
    return "extracted" if first.startswith(f"* {name}, extracted by") else "schematic"


# DECKS
def rise_time(cycle):
    return START + RAMP / 2 + PERIOD * cycle


def sources(corner):
    """CLK and D of both benches; the registers take D low, then high, then low."""
    vdd = corner.vdd
    clock = f"pulse(0 {vdd:g} {START:g}n {RAMP:g}n {RAMP:g}n {HALF - RAMP:g}n {PERIOD:g}n)"
    level = 0.0
    points = [(0.0, level)]
    for cycle in CYCLES.values():
        moment = rise_time(cycle) - ON_TIME
        points += [(moment - RAMP / 2, level)]
        level = vdd - level
        points += [(moment + RAMP / 2, level)]
    return clock, pwl(points)


def stop_time():
    return rise_time(max(CYCLES.values())) + HALF + TAIL


def measures(corner, split):
    """Each cycle's CLK rise and Q crossing, and Q at the CLK rise and fall. With split, also the CKL and
    local clock crossings of the register under test."""
    half = corner.vdd / 2
    lines = [".control", "set num_threads=1", f"tran {STEP:g}n {stop_time():.6g}n 0 {MAX_STEP:g}n"]
    for edge, cycle in CYCLES.items():
        lines += [f"meas tran t_clk{cycle} when v(clk)={half:g} rise={cycle + 1}",
                  f"meas tran t_q{cycle} when v(q)={half:g} {edge}=1 from=$&t_clk{cycle}",
                  f"meas tran v_before{cycle} find v(q) at={rise_time(cycle):.6g}n",
                  f"meas tran v_after{cycle} find v(q) at={rise_time(cycle) + HALF:.6g}n"]
        if split:
            node, direction = LOCAL[edge]
            lines += [f"meas tran t_ckl{cycle} when v(ckl)={half:g} rise=1 from=$&t_clk{cycle}",
                      f"meas tran t_local{cycle} when v(xdut.{node})={half:g} {direction}=1 from=$&t_clk{cycle}"]
    return lines + [echo(CLUSTER_FIGURES if split else KIT_FIGURES), "quit", ".endc", ".end"]


def cluster_deck(corner, cells, wire, load):
    clock, data = sources(corner)
    lines = cluster(corner, cells, wire, f"{IDFF} clock to Q in a cluster, {load * 1e3:g} fF, at {corner.name}",
                    data, clock, q_load=load)
    lines.append(f".option {OPTIONS}")
    return "\n".join(lines + measures(corner, True)) + "\n"


def kit_deck(corner, kit, load):
    """The same sources and options as the cluster, with the kit register alone on them."""
    vdd = corner.vdd
    clock, data = sources(corner)
    lines = header(corner, kit, f"{KIT} clock to Q, {load * 1e3:g} fF, at {corner.name}")
    lines += [f".option {margins.OPTIONS}", f".option {OPTIONS}",
              f"vvdd vdd 0 {vdd:g}", f"vclk clk 0 {clock}", f"vd d 0 {data}",
              f"xkit q q_n clk d vdd vdd 0 {KIT}", f"cload_q q 0 {load * 1e-12:.6e}"]
    return "\n".join(lines + measures(corner, False)) + "\n"


# RESULTS
def simulate(deck, folder, names, where):
    try:
        output = run_ngspice(deck, folder)
    except CharacterisationError as error:
        raise CompareError(str(error)) from error
    try:
        return require(read_result(output, where), names, where)
    except MarginError as error:
        raise CompareError(str(error)) from error


def settled(result, vdd, where):
    """Q must start at its old rail and still be past the middle at the CLK fall, or the crossing may be a
    glitch. The far rail is not asked for, because a Q that shares its charge with vvss stops short of it
    until CTL rises again."""
    for edge, cycle in CYCLES.items():
        before, after = result[f"v_before{cycle}"], result[f"v_after{cycle}"]
        rising = edge == "rise"
        start = before if rising else vdd - before
        end = after if rising else vdd - after
        if start > LEVEL * vdd or end <= vdd / 2:
            raise CompareError(f"{where}: Q does not {edge} cleanly in cycle {cycle} ({before:.3f} V at the "
                               f"CLK rise, {after:.3f} V at the CLK fall)")
    return result


def after_clock(result, name, edge):
    """ps from the CLK rise of the edge's cycle, rounded as printed."""
    cycle = CYCLES[edge]
    return round((result[f"{name}{cycle}"] - result[f"t_clk{cycle}"]) * 1e12, 1)


def point(corner, load, edge, cluster_result, kit_result):
    """The register's time is split at the rounded CKL and local clock crossings, so the parts add up."""
    ckl, local, q = (after_clock(cluster_result, name, edge) for name in ("t_ckl", "t_local", "t_q"))
    kit = after_clock(kit_result, "t_q", edge)
    if kit <= 0:
        raise CompareError(f"{KIT} at {corner}, {load * 1e3:g} fF: clock to Q {edge} is {kit:.1f} ps")
    return Point(corner, load, edge, q, ckl, round(local - ckl, 1), round(q - local, 1), kit)


def worst(points):
    """The largest ratio; of equal ones the first in report order."""
    return max(points, key=lambda point: point.ratio)


def report(points, folder, kit, views, wire):
    top = worst(points)
    missed = sum(not point.met for point in points)
    lines = [f"# Written by benches/kit_compare.py from {folder} and {kit}; do not edit.",
             f"netlists {folder} view={views[0]} kit={kit} kit_view={views[1]} wire={wire * 1e15:.3f}fF "
             f"ramp={RAMP * 1e3:.1f}ps on_time={ON_TIME * 1e3:.1f}ps period={PERIOD * 1e3:.1f}ps"]
    lines += [point.line() for point in points]
    lines.append(f"summary points={len(points)} missed={missed} worst_ratio={top.ratio:.3f} "
                 f"at={top.corner}/{top.load * 1e3:.1f}fF/{top.edge} goal<={GOAL:.3f} "
                 f"{'met' if top.met else 'missed'}")
    return "\n".join(lines) + "\n"


# RUNS
def run_cluster(corner, load, cells, wire, out):
    where = f"{IDFF} at {corner.name}, {load * 1e3:g} fF"
    result = simulate(cluster_deck(corner, cells, wire, load), out / corner.name / f"cluster_{load * 1e3:g}fF",
                      CLUSTER_FIGURES, where)
    return settled(result, corner.vdd, where)


def run_kit(corner, load, kit, out):
    where = f"{KIT} at {corner.name}, {load * 1e3:g} fF"
    result = simulate(kit_deck(corner, kit, load), out / corner.name / f"kit_{load * 1e3:g}fF", KIT_FIGURES, where)
    return settled(result, corner.vdd, where)


def measure(corner_list, cells, kit, wire, out, pool):
    """The cluster runs go first, as they take about ten times as long as the kit runs."""
    pairs = [(corner, load) for corner in corner_list for load in LOADS]
    clusters = [pool.submit(run_cluster, corner, load, cells, wire, out) for corner, load in pairs]
    kits = [pool.submit(run_kit, corner, load, kit, out) for corner, load in pairs]
    points = []
    for (corner, load), cluster_run, kit_run in zip(pairs, clusters, kits):
        points += [point(corner.name, load, edge, cluster_run.result(), kit_run.result()) for edge in CYCLES]
    return points


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kit_compare", description=f"clock to Q of {IDFF} against {KIT}")
    parser.add_argument("netlists", help=f"folder with {IDFF}.spice and {ECLK}.spice")
    parser.add_argument("--kit", required=True, help=f"netlist with the subcircuit {KIT}")
    parser.add_argument("--out", default="build/compare")
    parser.add_argument("--limits", default=str(LIMITS))
    arguments = parser.parse_args(argv)

    def work(runs, pool):
        cells, kit = netlists(arguments.netlists, arguments.kit)
        views = (view(cells.idff, IDFF), view(kit, KIT))
        wire = margins.wire_capacitance(margins.tech_lef(), margins.WIRE)
        points = measure(corners(arguments.limits), cells, kit, wire, runs, pool)
        return report(points, arguments.netlists, arguments.kit, views, wire)

    return margins.run_bench("kit_compare", arguments.out, "clock_to_q.txt", work, (CompareError,))


if __name__ == "__main__":
    sys.exit(main())
