#!/usr/bin/env python3
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# The bench runs straight from the work tree, where the package is not installed.
ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import margins  # noqa: E402
from benches.margins import (ECLK, IDFF, REGISTERS, Cells, MarginError, cluster, echo, pwl, read_points,  # noqa: E402
                             read_result, require, within)
from zurin.characterise import CharacterisationError, LIMITS, corners, header, kit_path, run_ngspice  # noqa: E402

KIT = "sg13g2_dfrbp_1"
PORTS = {IDFF: margins.PORTS[IDFF], ECLK: margins.PORTS[ECLK], KIT: ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]}
PROBED = ("ckp", "ckn", "sn", "qi")  # local clock and storage loop of the register under test
KIT_PROBED = ("net4", "net6", "net5", "net2")  # master and slave storage loops of the kit flip-flop
LOADS = (0.004, 0.0234)  # pF on every Q
BENCHES = ("kit", "idff", "cluster")  # the kit flip-flop, zr_idff_1 alone, and zr_idff_1 in its cluster

# CLOCK AND DATA  ns
PERIOD = 5.0
HALF = 2.5
RAMP = 0.0966  # CLK and D, 0 to 100 %, which is a 58 ps slew in the 20 to 80 % terms of the kit Liberty
START = 0.2  # first CLK rise begins
ON_TIME = margins.ON_TIME  # D changes this long before the CLK rise
PIN_WINDOW = 1.0  # the CLK pin charge is summed this long from the start of each CLK ramp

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
CONSTANT = 3  # the cycle after them, with D held low

# CAPTURE SEARCHES  ns from the reference edge of each bench, captured early and not late
SPANS = {"kit": (-0.4, 0.4), "idff": (-0.4, 0.4), "cluster": (0.0, 1.6)}
STEPS = 10
EDGE_AGREE = 1e-3  # ns between the measured D crossing and the step

# CHECKS
ENERGY_AGREE = 0.1  # share of C VDD^2 / 2 by which the energy step between the two loads may differ from it
ROUNDING = 0.1  # ps, as the reports print

TIMING_FIGURES = [f"{name}{cycle}" for cycle in CYCLES.values() for name in ("t_clk", "t_q", "v_before", "v_after",
                                                                              "pin_rise", "pin_fall")] \
    + ["supply_toggle", "supply_constant"]
SPLIT_FIGURES = [f"{name}{cycle}" for cycle in CYCLES.values() for name in ("t_ckl", "t_local")]
CAPTURE_FIGURES = ["point", "t_ref", "d_edge", "q_end"]
WINDOW_CAPTURE = re.compile(r"^capture (\S+) (rise|fall) latest=(-?\d+\.\d)ps after_clk_fall=(-?\d+\.\d)ps "
                            r"resolution=(\d+\.\d)ps$")


class CompareError(Exception):
    pass


# FIGURES  every time in ps, rounded to 0.1 ps as printed
@dataclass
class Point:
    corner: str
    load: float  # pF
    edge: str
    idff: float  # from the CLK pin of zr_eclk_1
    eclk: float
    stage: float
    data: float
    kit: float
    pin: float  # from the CLK pin of zr_idff_1 alone

    @property
    def ratio(self):
        return round(self.idff / self.kit, 3)

    @property
    def pin_ratio(self):
        return round(self.pin / self.kit, 3)

    @property
    def met(self):
        return self.ratio <= GOAL

    def line(self):
        return (f"clock_to_q {self.corner} load={self.load * 1e3:.1f}fF edge={self.edge} ratio={self.ratio:.3f} "
                f"goal<={GOAL:.3f} {'met' if self.met else 'missed'} idff={self.idff:.1f}ps kit={self.kit:.1f}ps "
                f"eclk={self.eclk:.1f}ps stage={self.stage:.1f}ps data={self.data:.1f}ps pin={self.pin:.1f}ps "
                f"pin_ratio={self.pin_ratio:.3f}")


@dataclass
class Capture:
    """The latest D edge of each polarity that Q still takes, from the reference edge of the bench."""
    corner: str
    bench: str
    latest: dict  # edge of D: ps
    resolution: float  # ps

    REFERENCES = {"kit": f"{KIT}/CLK/rise", "idff": f"{IDFF}/CLK/fall", "cluster": f"{ECLK}/CLK/fall"}

    @property
    def setup(self):
        return -min(self.latest.values())

    @property
    def hold(self):
        return max(self.latest.values())

    def line(self):
        text = (f"capture {self.corner} reference={self.REFERENCES[self.bench]} "
                f"latest_rise={self.latest['rise']:.1f}ps latest_fall={self.latest['fall']:.1f}ps "
                f"setup={self.setup:.1f}ps hold={self.hold:.1f}ps resolution={self.resolution:.1f}ps")
        if self.bench == "cluster":
            text += "".join(f" after_clk_rise_{edge}={self.latest[edge] + HALF * 1e3:.1f}ps" for edge in CYCLES)
        return text


@dataclass
class Agreement:
    """The cluster's capture at the ramps and Q load of the window edge script, against its report. Each
    bisection leaves the edge between its latest taken step and one resolution later, and the two spans
    must meet."""
    corner: str
    edge: str
    latest: float  # ps after the CLK fall
    resolution: float
    window: float
    window_resolution: float

    @property
    def agrees(self):
        return (self.latest <= self.window + self.window_resolution + ROUNDING
                and self.window <= self.latest + self.resolution + ROUNDING)

    def line(self):
        return (f"window_check {self.corner} edge={self.edge} latest={self.latest:.1f}ps "
                f"resolution={self.resolution:.1f}ps window={self.window:.1f}ps "
                f"window_resolution={self.window_resolution:.1f}ps {'agreed' if self.agrees else 'disagreed'}")


@dataclass
class ClockPin:
    corner: str
    cell: str
    rise: float  # fF
    fall: float

    @property
    def larger(self):
        return max(self.rise, self.fall)

    def line(self):
        text = (f"clock_pin {self.corner} cell={self.cell} rise={self.rise:.3f}fF fall={self.fall:.3f}fF "
                f"larger={self.larger:.3f}fF")
        if self.cell == ECLK:
            text += f" per_register={self.larger / REGISTERS:.3f}fF"
        return text


@dataclass
class Energy:
    corner: str
    load: float  # pF
    activity: str  # toggle or constant
    kit: float  # fJ per cycle
    idff: float
    eclk: float  # the whole zr_eclk_1 of the cluster

    ACTIVITIES = {"toggle": "D toggles every cycle", "constant": "D held low"}

    @property
    def with_share(self):
        return self.idff + self.eclk / REGISTERS

    def line(self):
        return (f"energy {self.corner} load={self.load * 1e3:.1f}fF activity={self.activity} kit={self.kit:.2f}fJ "
                f"idff={self.idff:.2f}fJ ratio={self.idff / self.kit:.3f} eclk_share={self.eclk / REGISTERS:.2f}fJ "
                f"with_share={self.with_share:.2f}fJ ratio_with_share={self.with_share / self.kit:.3f}")


@dataclass
class Leakage:
    corner: str
    cell: str
    states: dict  # name: pW

    @property
    def mean(self):
        return sum(self.states.values()) / len(self.states)

    def line(self):
        return (f"leakage {self.corner} cell={self.cell} mean={self.mean:.1f}pW "
                + " ".join(f"{name}={value:.1f}pW" for name, value in self.states.items()))


# INPUTS
def netlists(folder, kit):
    try:
        cells = Cells(margins.checked(Path(folder, f"{IDFF}.spice"), IDFF, PORTS[IDFF], PROBED),
                      margins.checked(Path(folder, f"{ECLK}.spice"), ECLK, PORTS[ECLK]))
        return cells, margins.checked(kit, KIT, PORTS[KIT], KIT_PROBED)
    except MarginError as error:
        raise CompareError(str(error)) from error


def view(path, name):
    """Netlists from signoff extract open with its own title line; anything else is taken as a schematic."""
    first = Path(path).read_text().split("\n", 1)[0]
    return "extracted" if first.startswith(f"* {name}, extracted by") else "schematic"


def lef_area(path, name):
    """um2 of the SIZE of one macro in a LEF file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CompareError(f"cannot read {path}: {error}") from error
    macro = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$", text, re.M | re.S)
    if macro is None:
        raise CompareError(f"{path} has no MACRO {name}")
    sizes = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.M)
    if len(sizes) != 1:
        raise CompareError(f"{path}: {name} has {len(sizes)} SIZE lines")
    try:
        width, height = (float(value) for value in sizes[0])
    except ValueError:
        raise CompareError(f"{path}: {name} has SIZE {' BY '.join(sizes[0])}, not two numbers") from None
    if not (width > 0 and height > 0):
        raise CompareError(f"{path}: {name} has SIZE {width:g} BY {height:g}")
    return width * height


def areas(lef_folder, kit_lef):
    found = {cell: lef_area(Path(lef_folder, f"{cell}.lef"), cell) for cell in (IDFF, ECLK)}
    return found | {KIT: lef_area(kit_lef, KIT)}


def window_captures(path):
    """The capture lines of the window edge report, by corner and D edge: ps after the CLK fall and resolution."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CompareError(f"cannot read {path}: {error}") from error
    found = {}
    for line in text.splitlines():
        if not line.startswith("capture "):
            continue
        match = WINDOW_CAPTURE.match(line)
        if match is None:
            raise CompareError(f"{path}: cannot read {line!r}")
        key = match.group(1, 2)
        if key in found:
            raise CompareError(f"{path}: capture {' '.join(key)} printed twice")
        found[key] = (float(match.group(4)), float(match.group(5)))
    return found


def agreement(corner, edge, latest, window):
    if (corner, edge) not in window:
        raise CompareError(f"the window report has no capture line for D {edge} at {corner}")
    span = SPANS["cluster"]
    found = Agreement(corner, edge, latest, round((span[1] - span[0]) / 2 ** STEPS * 1e3, 1), *window[corner, edge])
    if not found.agrees:
        raise CompareError(f"the cluster takes D {edge} until {latest:.1f} ps after the CLK fall at {corner} with "
                           f"the window script's ramps and load, and the window report until {found.window:.1f} ps")
    return found


def kit_lef():
    return kit_path("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")


# DECKS
def rise_time(cycle, ramp=None):
    return START + (RAMP if ramp is None else ramp) / 2 + PERIOD * cycle


def energy_start():
    """Just before the first D edge, with every node settled from the cycle before."""
    return rise_time(1) - ON_TIME - RAMP


def stop_time():
    return energy_start() + PERIOD * CONSTANT


def clock_source(corner, ramp=None):
    vdd = corner.vdd
    ramp = RAMP if ramp is None else ramp
    return f"pulse(0 {vdd:g} {START:g}n {ramp:g}n {ramp:g}n {HALF - ramp:g}n {PERIOD:g}n)"


def data_source(corner):
    """D low, then high, then low for good: Q rises in the first cycle and falls in the second."""
    vdd = corner.vdd
    level = 0.0
    points = [(0.0, level)]
    for cycle in CYCLES.values():
        moment = rise_time(cycle) - ON_TIME
        points += [(moment - RAMP / 2, level)]
        level = vdd - level
        points += [(moment + RAMP / 2, level)]
    return pwl(points)


def circuit(bench, corner, cells, kit, wire, load, data, title, tight=True, ramp=None):
    """The circuit of one bench with its sources, every Q loaded alike. The cluster's zr_eclk_1 draws from a
    supply of its own, vvdd_clk, so its energy can be shared out over the registers. Without `tight` the
    cluster keeps the looser options of the margin script."""
    vdd = corner.vdd
    clock = clock_source(corner, ramp)
    if bench == "cluster":
        lines = cluster(corner, cells, wire, title, data, clock, q_load=load)
        driver = f"xclk clk ckl ctl pck vdd 0 {ECLK}"
        if lines.count(driver) != 1:
            raise CompareError(f"the cluster deck has {lines.count(driver)} lines {driver!r}")
        lines[lines.index(driver)] = f"xclk clk ckl ctl pck vdd_clk 0 {ECLK}"
        return lines + [f"vvdd_clk vdd_clk 0 {vdd:g}"] + ([f".option {OPTIONS}"] if tight else [])

    netlist, instance = (kit, f"xkit q q_n clk d vdd vdd 0 {KIT}") if bench == "kit" else \
        (cells.idff, f"xdut d clk ctl reset_b q err vdd 0 {IDFF}")
    lines = header(corner, netlist, title)
    lines += [f".option {margins.OPTIONS}", f".option {OPTIONS}",
              f"vvdd vdd 0 {vdd:g}", f"vclk clk 0 {clock}", f"vd d 0 {data}"]
    if bench == "idff":
        lines += [f"vctl ctl 0 {vdd:g}", f"vreset reset_b 0 {vdd:g}"]
    return lines + [instance, f"cload_q q 0 {load * 1e-12:.6e}"]


def supply(bench):
    return "vvdd_clk" if bench == "cluster" else "vvdd"


def timing_measures(bench, corner):
    """Each cycle's CLK rise and Q crossing, Q at the CLK rise and fall, and the charge through the CLK pin
    over each ramp. In the cluster also the CKL and local clock crossings of the register under test. The
    supply charge is summed over the two cycles that move Q and over the cycle with D constant."""
    half = corner.vdd / 2
    begin = energy_start()
    lines = [".control", "set num_threads=1", f"tran {STEP:g}n {stop_time():.6g}n 0 {MAX_STEP:g}n"]
    for edge, cycle in CYCLES.items():
        rise_start = START + PERIOD * cycle
        fall_start = rise_start + HALF
        lines += [f"meas tran t_clk{cycle} when v(clk)={half:g} rise={cycle + 1}",
                  f"meas tran t_q{cycle} when v(q)={half:g} {edge}=1 from=$&t_clk{cycle}",
                  f"meas tran v_before{cycle} find v(q) at={rise_time(cycle):.6g}n",
                  f"meas tran v_after{cycle} find v(q) at={rise_time(cycle) + HALF:.6g}n",
                  f"meas tran pin_rise{cycle} integ i(vclk) from={rise_start:.6g}n to={rise_start + PIN_WINDOW:.6g}n",
                  f"meas tran pin_fall{cycle} integ i(vclk) from={fall_start:.6g}n to={fall_start + PIN_WINDOW:.6g}n"]
        if bench == "cluster":
            node, direction = LOCAL[edge]
            lines += [f"meas tran t_ckl{cycle} when v(ckl)={half:g} rise=1 from=$&t_clk{cycle}",
                      f"meas tran t_local{cycle} when v(xdut.{node})={half:g} {direction}=1 from=$&t_clk{cycle}"]
    lines += [f"meas tran supply_toggle integ i({supply(bench)}) from={begin:.6g}n to={begin + 2 * PERIOD:.6g}n",
              f"meas tran supply_constant integ i({supply(bench)}) from={begin + 2 * PERIOD:.6g}n "
              f"to={stop_time():.6g}n"]
    names = TIMING_FIGURES + (SPLIT_FIGURES if bench == "cluster" else [])
    return lines + [echo(names), "quit", ".endc", ".end"]


def timing_deck(bench, corner, cells, kit, wire, load):
    title = f"{KIT if bench == 'kit' else IDFF} {bench} clock to Q and energy, {load * 1e3:g} fF, at {corner.name}"
    lines = circuit(bench, corner, cells, kit, wire, load, data_source(corner), title)
    return "\n".join(lines + timing_measures(bench, corner)) + "\n"


def reference_time(bench, ramp=None):
    """Nominal 50 % time of the edge that the capture of each bench is measured from."""
    return rise_time(1, ramp) if bench == "kit" else rise_time(0, ramp) + HALF


def capture_deck(bench, edge, corner, cells, kit, wire, load, ramp=None):
    """D edges of one polarity around the reference edge, each a transient of its own in one ngspice process.

    Both ends of the span run first, then STEPS bisection steps. A step holds when Q has taken the new level
    half a period after the reference edge. The kit flip-flop takes the old level at the CLK rise of the cycle
    before. zr_idff_1 starts from it through its storage node and is transparent until the reference edge.

    The cluster keeps the options and time steps of the margin script, as the window edge script does. They
    take a fifth of the time of the tight ones and move its capture by up to 5 ps.
    """
    vdd = corner.vdd
    half = vdd / 2
    rise = edge == "rise"
    old, new = (0.0, vdd) if rise else (vdd, 0.0)
    ramp = RAMP if ramp is None else ramp
    reference = reference_time(bench, ramp)
    sample = reference + HALF - ramp / 2
    counted = "rise=2" if bench == "kit" else "fall=1"
    title = f"{KIT if bench == 'kit' else IDFF} {bench} capture of D {edge} at {corner.name}"
    tight = bench != "cluster"
    lines = circuit(bench, corner, cells, kit, wire, load, f"pwl(0 {old:g} 1 {old:g})", title, tight, ramp)
    step, max_step = (STEP, MAX_STEP) if tight else (margins.STEP, margins.MAX_STEP)
    if bench != "kit":
        lines.append(f".ic v(xdut.sn)={vdd - old:g}")

    point = [f"let edge_start = $moment - {ramp / 2 * 1e-9:g}",
             f"let edge_end = $moment + {ramp / 2 * 1e-9:g}",
             f"alter @vd[pwl] = [ 0 {old:g} $&edge_start {old:g} $&edge_end {new:g} ]",
             f"tran {step:g}n {sample + max_step:.6g}n 0 {max_step:g}n",
             f"meas tran t_ref when v(clk)={half:g} {counted}",
             f"meas tran d_edge when v(d)={half:g} cross=1",
             f"meas tran q_end find v(q) at={sample:.6g}n",
             'echo "zurin margins point=$moment t_ref=$&t_ref d_edge=$&d_edge q_end=$&q_end"']
    early, late = SPANS[bench]
    seconds = [f"{(reference + moment) * 1e-9:.9e}" for moment in (early, late)]
    lines += [".control", "set num_threads=1", f"set early = {seconds[0]}", f"set late = {seconds[1]}"]
    for moment in seconds:
        lines += [f"set moment = {moment}"] + point + ["destroy all"]

    # Variables keep the span across plots; vectors die with each destroy.
    lines += [f"repeat {STEPS}", "let next = ($early + $late) / 2", 'set moment = "$&next"'] + point
    lines += [f"if q_end {'>' if rise else '<'} {half:g}", '  set early = "$moment"', "else",
              '  set late = "$moment"', "end", "destroy all", "end", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_states(cell):
    """The stable states of each cell with RESET_B high, and zr_idff_1 with CTL high: (name, CLK, D, Q)."""
    if cell == ECLK:
        return [("!CLK", 0, None, None), ("CLK", 1, None, None)]
    states = []
    for clock in (0, 1):
        for data in (0, 1):
            for stored in (0, 1):
                # zr_idff_1 is transparent while CLK is high, so Q equals D there
                if cell == IDFF and clock and stored != data:
                    continue
                name = "&".join(pin if level else f"!{pin}" for pin, level in (("CLK", clock), ("D", data),
                                                                                ("Q", stored)))
                states.append((name, clock, data, stored))
    return states


def leakage_deck(cell, corner, netlist, index):
    """The operating point of one state. A nodeset on the storage nodes places the stored Q, and Q is read
    back to show that it held. Each state runs alone, because with several copies of a cell in one deck
    ngspice can fall back to gmin stepping and drop the nodesets."""
    vdd = corner.vdd
    name, clock, data, stored = leakage_states(cell)[index]
    lines = header(corner, netlist, f"{cell} leakage in state {name} at {corner.name}")
    pins = {"clk": vdd * clock}
    if cell == KIT:
        pins |= {"d": vdd * data, "reset_b": vdd}
        master = stored if clock else data
        levels = {"net4": master, "net6": 1 - master, "net5": stored, "net2": 1 - stored}
        lines += [f"xkit q q_n clk d reset_b vdd 0 {KIT}",
                  ".nodeset " + " ".join(f"v(xkit.{net})={vdd * level:g}" for net, level in levels.items())]
    elif cell == IDFF:
        pins |= {"d": vdd * data, "ctl": vdd, "reset_b": vdd}
        lines += [f"xdut d clk ctl reset_b q err vdd 0 {IDFF}",
                  f".nodeset v(xdut.sn)={vdd * (1 - stored):g} v(xdut.qi)={vdd * stored:g}"]
    else:
        lines.append(f"xclk clk ckl ctl pck vdd 0 {ECLK}")
    lines.append(f"vvdd vdd 0 {vdd:g}")
    lines += [f"vin_{pin} {pin} 0 {level:g}" for pin, level in pins.items()]
    terms = [f"{vdd:g} * i(vvdd)"] + [f"{level:g} * i(vin_{pin})" for pin, level in pins.items()]
    lines += [".control", "set num_threads=1", "op", f"let power{index} = -({' + '.join(terms)})"]
    names = [f"power{index}"]
    if stored is not None:
        lines.append(f"let q{index} = v(q)")
        names.append(f"q{index}")
    lines += [echo(names), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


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


def placed(result, where):
    """Each CLK rise where the source puts it, and each Q edge after it and before the CLK fall."""
    ns = 1e-9
    try:
        for cycle in CYCLES.values():
            rise = rise_time(cycle) * ns
            clock = within(result, f"t_clk{cycle}", rise - RAMP * ns, rise + RAMP * ns, where)
            within(result, f"t_q{cycle}", clock, clock + HALF * ns, where)
            for name in SPLIT_FIGURES:
                if name.endswith(str(cycle)) and name in result:
                    within(result, name, clock, clock + HALF * ns, where)
    except MarginError as error:
        raise CompareError(str(error)) from error
    return result


def after_clock(result, name, edge):
    """ps from the CLK rise of the edge's cycle, rounded as printed."""
    cycle = CYCLES[edge]
    return round((result[f"{name}{cycle}"] - result[f"t_clk{cycle}"]) * 1e12, 1)


def point(corner, load, edge, cluster_result, kit_result, idff_result):
    """The register's time is split at the rounded CKL and local clock crossings, so the parts add up."""
    ckl, local, q = (after_clock(cluster_result, name, edge) for name in ("t_ckl", "t_local", "t_q"))
    kit = after_clock(kit_result, "t_q", edge)
    if kit <= 0:
        raise CompareError(f"{KIT} at {corner}, {load * 1e3:g} fF: clock to Q {edge} is {kit:.1f} ps")
    return Point(corner, load, edge, q, ckl, round(local - ckl, 1), round(q - local, 1), kit,
                 after_clock(idff_result, "t_q", edge))


def worst(points):
    """The largest ratio; of equal ones the first in report order."""
    return max(points, key=lambda point: point.ratio)


def clock_pin(corner, cell, vdd, result):
    """fF drawn through the CLK pin over each ramp, the larger of the two cycles for each edge. The source
    delivers charge on a rise, so its current is negative there, and takes it back on a fall."""
    rise = max(-result[f"pin_rise{cycle}"] for cycle in CYCLES.values()) / vdd * 1e15
    fall = max(result[f"pin_fall{cycle}"] for cycle in CYCLES.values()) / vdd * 1e15
    for edge, value in (("rise", rise), ("fall", fall)):
        if not value > 0:
            raise CompareError(f"{cell} at {corner}: the CLK pin takes {value:.3f} fF on its {edge}")
    return ClockPin(corner, cell, round(rise, 3), round(fall, 3))


def energies(vdd, result, where):
    """fJ per cycle from the supply, for both activities."""
    found = {"toggle": -result["supply_toggle"] * vdd / 2 * 1e15, "constant": -result["supply_constant"] * vdd * 1e15}
    for activity, value in found.items():
        if not value > 0:
            raise CompareError(f"{where}: the supply gives {value:.3f} fJ per cycle with {Energy.ACTIVITIES[activity]}")
    return found


def energy_check(corner, vdd, cell, toggles):
    """The energy step between the two loads against C VDD^2 / 2 per cycle, since Q rises once in two cycles."""
    low, high = LOADS
    expected = (high - low) * 1e-12 * vdd * vdd / 2 * 1e15
    step = toggles[high] - toggles[low]
    deviation = step / expected - 1
    if abs(deviation) > ENERGY_AGREE:
        raise CompareError(f"{cell} at {corner}: the energy grows by {step:.2f} fJ per cycle from {low * 1e3:g} to "
                           f"{high * 1e3:g} fF on Q, against {expected:.2f} fJ for C VDD^2 / 2")
    return (f"energy_check {corner} cell={cell} step={step:.2f}fJ expected={expected:.2f}fJ "
            f"deviation={deviation * 100:.1f}% limit<={ENERGY_AGREE * 100:.1f}%")


def leakage(corner, cell, vdd, result):
    """pW of each state, with Q read back within LEVEL of the rail that the state names."""
    states = {}
    for index, (name, _, _, stored) in enumerate(leakage_states(cell)):
        if stored is not None and abs(result[f"q{index}"] - vdd * stored) > LEVEL * vdd:
            raise CompareError(f"{cell} leakage at {corner}: state {name} has Q at {result[f'q{index}']:.3f} V, "
                               f"so its nodeset did not hold")
        power = result[f"power{index}"] * 1e12
        if not power > 0:
            raise CompareError(f"{cell} leakage at {corner}: state {name} draws {power:.3f} pW")
        states[name] = round(power, 1)
    return Leakage(corner, cell, states)


def capture(corner, bench, edge, points, where, ramp=None):
    """ps from the reference edge to the latest D edge that Q takes, replayed from the steps that ngspice ran."""
    if len(points) != STEPS + 2:
        raise CompareError(f"{where}: {STEPS + 2} points expected, {len(points)} printed")
    ramp = RAMP if ramp is None else ramp
    reference = reference_time(bench, ramp)
    vdd = corner.vdd
    ns = 1e-9
    try:
        for run in points:
            require(run, CAPTURE_FIGURES, where)
            within(run, "t_ref", (reference - ramp) * ns, (reference + ramp) * ns, where)
            if abs(run["d_edge"] - run["point"]) > EDGE_AGREE * ns:
                raise MarginError(f"{where}: D crosses at {run['d_edge'] / ns:.4f} ns in the run of the edge at "
                                  f"{run['point'] / ns:.4f} ns")
    except MarginError as error:
        raise CompareError(str(error)) from error

    def taken(run):
        return run["q_end"] > vdd / 2 if edge == "rise" else run["q_end"] < vdd / 2

    early, late = SPANS[bench]
    first, last, *steps = points
    for end, moment, wanted in ((first, early, True), (last, late, False)):
        if taken(end) != wanted:
            raise CompareError(f"{where}: Q {'keeps the old' if wanted else 'takes the new'} level with D at "
                               f"{moment * 1e3:.1f} ps, the {'start' if wanted else 'end'} of the span, so the span "
                               f"does not bracket the capture")
    low, high = early, late
    for step in steps:
        middle = (low + high) / 2
        if abs(step["point"] / ns - (reference + middle)) > EDGE_AGREE:
            raise CompareError(f"{where}: ngspice ran {step['point'] / ns - reference:.4f} ns where the bisection "
                               f"asks for {middle:.4f} ns")
        if taken(step):
            low = middle
        else:
            high = middle
    return round(low * 1e3, 1)


def report(folder, kit, views, wire, area, points, captures, agreements, pins, energy_lines, checks, leaks):
    top = worst(points)
    missed = sum(not point.met for point in points)
    share = area[IDFF] + area[ECLK] / REGISTERS
    lines = [f"# Written by benches/kit_compare.py from {folder} and {kit}; do not edit.",
             f"netlists {folder} view={views[0]} kit={kit} kit_view={views[1]} wire={wire * 1e15:.3f}fF "
             f"ramp={RAMP * 1e3:.1f}ps on_time={ON_TIME * 1e3:.1f}ps period={PERIOD * 1e3:.1f}ps "
             f"registers={REGISTERS}",
             f"area idff={area[IDFF]:.4f}um2 kit={area[KIT]:.4f}um2 ratio={area[IDFF] / area[KIT]:.3f} "
             f"eclk={area[ECLK]:.4f}um2 with_share={share:.4f}um2 ratio_with_share={share / area[KIT]:.3f}"]
    lines += [point.line() for point in points]
    lines += [item.line() for item in captures] + [item.line() for item in agreements]
    lines += [item.line() for item in pins]
    lines += [item.line() for item in energy_lines] + checks
    lines += [item.line() for item in leaks]
    for corner in dict.fromkeys(item.corner for item in leaks):
        mean = {item.cell: item.mean for item in leaks if item.corner == corner}
        with_share = mean[IDFF] + mean[ECLK] / REGISTERS
        lines.append(f"leakage_mean {corner} kit={mean[KIT]:.1f}pW idff={mean[IDFF]:.1f}pW "
                     f"ratio={mean[IDFF] / mean[KIT]:.3f} eclk_share={mean[ECLK] / REGISTERS:.1f}pW "
                     f"with_share={with_share:.1f}pW ratio_with_share={with_share / mean[KIT]:.3f}")
    lines.append(f"summary points={len(points)} missed={missed} worst_ratio={top.ratio:.3f} "
                 f"at={top.corner}/{top.load * 1e3:.1f}fF/{top.edge} goal<={GOAL:.3f} "
                 f"{'met' if top.met else 'missed'}")
    return "\n".join(lines) + "\n"


# RUNS
def cell_of(bench):
    return KIT if bench == "kit" else IDFF


def run_timing(bench, corner, load, cells, kit, wire, out):
    where = f"{cell_of(bench)} {bench} run at {corner.name}, {load * 1e3:g} fF"
    names = TIMING_FIGURES + (SPLIT_FIGURES if bench == "cluster" else [])
    result = simulate(timing_deck(bench, corner, cells, kit, wire, load),
                      out / corner.name / f"{bench}_{load * 1e3:g}fF", names, where)
    return placed(settled(result, corner.vdd, where), where)


def run_capture(bench, edge, corner, cells, kit, wire, out, window=False):
    """With `window`, the cluster runs at the ramps and Q load of the window edge script instead."""
    load, ramp = (margins.Q_LOAD, margins.RAMP) if window else (LOADS[0], RAMP)
    name = f"{bench}_capture_{edge}" + ("_window" if window else "")
    where = f"capture of D {edge} by {cell_of(bench)} {bench} at {corner.name}"
    if window:
        where += " with the ramps and load of the window edge script"
    try:
        output = run_ngspice(capture_deck(bench, edge, corner, cells, kit, wire, load, ramp), out / corner.name / name)
        points = read_points(output, where)
    except (CharacterisationError, MarginError) as error:
        raise CompareError(str(error)) from error
    return capture(corner, bench, edge, points, where, ramp)


def run_leakage(cell, corner, netlist, out):
    result = {}
    for index, (name, _, _, stored) in enumerate(leakage_states(cell)):
        names = [f"power{index}"] + ([f"q{index}"] if stored is not None else [])
        result |= simulate(leakage_deck(cell, corner, netlist, index), out / corner.name / f"leakage_{cell}_{index}",
                           names, f"{cell} leakage in state {name} at {corner.name}")
    return leakage(corner.name, cell, corner.vdd, result)


def measure(corner_list, cells, kit, wire, window, out, pool):
    """The cluster runs go first, as they are the longest."""
    timings = {(corner.name, bench, load): pool.submit(run_timing, bench, corner, load, cells, kit, wire, out)
               for bench in ("cluster", "idff", "kit") for corner in corner_list for load in LOADS}
    captures = {(corner.name, bench, edge): pool.submit(run_capture, bench, edge, corner, cells, kit, wire, out)
                for bench in ("cluster", "idff", "kit") for corner in corner_list for edge in CYCLES}
    checked = {(corner.name, edge): pool.submit(run_capture, "cluster", edge, corner, cells, kit, wire, out, True)
               for corner in corner_list for edge in CYCLES}
    netlist = {KIT: kit, IDFF: cells.idff, ECLK: cells.eclk}
    leaks = {(corner.name, cell): pool.submit(run_leakage, cell, corner, netlist[cell], out)
             for corner in corner_list for cell in (KIT, IDFF, ECLK)}

    points, found, agreements, pins, energy_lines, checks = [], [], [], [], [], []
    for corner in corner_list:
        results = {key[1:]: future.result() for key, future in timings.items() if key[0] == corner.name}
        for load in LOADS:
            points += [point(corner.name, load, edge, results["cluster", load], results["kit", load],
                             results["idff", load]) for edge in CYCLES]
        for bench in ("kit", "idff", "cluster"):
            latest = {edge: captures[corner.name, bench, edge].result() for edge in CYCLES}
            span = SPANS[bench]
            found.append(Capture(corner.name, bench, latest, (span[1] - span[0]) / 2 ** STEPS * 1e3))
        agreements += [agreement(corner.name, edge, checked[corner.name, edge].result(), window) for edge in CYCLES]
        pins += [clock_pin(corner.name, cell, corner.vdd, results[bench, LOADS[0]])
                 for bench, cell in (("kit", KIT), ("idff", IDFF), ("cluster", ECLK))]
        per_load = {(bench, load): energies(corner.vdd, results[bench, load], f"{bench} at {corner.name}")
                    for bench in BENCHES for load in LOADS}
        for load in LOADS:
            energy_lines += [Energy(corner.name, load, activity, *(per_load[bench, load][activity]
                                                                   for bench in BENCHES))
                             for activity in Energy.ACTIVITIES]
        checks += [energy_check(corner.name, corner.vdd, cell,
                                {load: per_load[bench, load]["toggle"] for load in LOADS})
                   for bench, cell in (("kit", KIT), ("idff", IDFF))]
    leak_lines = [leaks[corner.name, cell].result() for corner in corner_list for cell in (KIT, IDFF, ECLK)]
    return points, found, agreements, pins, energy_lines, checks, leak_lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kit_compare", description=f"{IDFF} against {KIT}")
    parser.add_argument("netlists", help=f"folder with {IDFF}.spice and {ECLK}.spice")
    parser.add_argument("--kit", required=True, help=f"netlist with the subcircuit {KIT}")
    parser.add_argument("--lef", default=str(ROOT / "lef"), help=f"folder with {IDFF}.lef and {ECLK}.lef")
    parser.add_argument("--window", required=True, help="report of benches/window_edges.py on the same netlists")
    parser.add_argument("--out", default="build/compare")
    parser.add_argument("--limits", default=str(LIMITS))
    arguments = parser.parse_args(argv)

    def work(runs, pool):
        cells, kit = netlists(arguments.netlists, arguments.kit)
        area = areas(arguments.lef, kit_lef())
        window = window_captures(arguments.window)
        views = (view(cells.idff, IDFF), view(kit, KIT))
        wire = margins.wire_capacitance(margins.tech_lef(), margins.WIRE)
        found = measure(corners(arguments.limits), cells, kit, wire, window, runs, pool)
        return report(arguments.netlists, arguments.kit, views, wire, area, *found)

    return margins.run_bench("kit_compare", arguments.out, "kit_compare.txt", work, (CompareError,))


if __name__ == "__main__":
    sys.exit(main())
