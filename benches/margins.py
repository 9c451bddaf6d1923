#!/usr/bin/env python3
import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

# The bench runs straight from the work tree, where the package is not installed.
ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from zurin.cells import GENERATORS  # noqa: E402
from zurin.characterise import (CharacterisationError, LIMITS, LOADS, SLEW_HIGH, SLEW_LOW, SLEWS,  # noqa: E402
                                corners, header, kit_path, number, run_ngspice, workers)
from zurin.netlist import NetlistError, read_subcircuit  # noqa: E402
from zurin.output import OutputError, prepare_folder, write_texts  # noqa: E402

IDFF = "zr_idff_1"
ECLK = "zr_eclk_1"
PORTS = {name: list(GENERATORS[name].PINS) + ["VDD", "VSS"] for name in (IDFF, ECLK)}
PROBED = GENERATORS[IDFF].SENSITIVE  # the decks read sn, qi, vvss and errn

# CLUSTER
REGISTERS = 8
DOMINO_PINS = 3
WIRE = 50.0  # um of Metal2 on each of CKL, CTL and PCK
Q_LOAD = 0.1475  # pF on every Q, the largest load that the Q load sweep finds at ss (doc/idff.rst)

# CLOCK AND DATA  ns
PERIOD = 5.0
HALF = 2.5
RAMP = 0.05  # CLK and D, 0 to 100 %
START = 0.2  # first CLK rise begins
ON_TIME = 0.5  # on-time data changes this long before the CLK rise, and after the CKL fall
SETTLE = 1.0  # a single-cycle run ends this long after the later of the CKL and PCK falls, for Q to settle under Q_LOAD at ss
LONG_HIGH = 1000.0
FRONT_TAIL = 0.2  # the vvss recovery is searched this far past the CTL rise
CLOCK_TAIL = 0.7  # the clock run ends this long after the last CLK fall
GUARD = 0.2  # the specification's widest guard band: an edge this long after the CTL fall must flag
CTL_START = 0.1  # of VDD, where the CTL rise is taken to begin

# TRANSIENT  ns
STEP = 0.01
MAX_STEP = 0.02
LONG_MAX_STEP = 2.0

# Looser than the characteriser's tolerances, which take 2.2 times as long and move the margins by less
# than 5 ps and 5 mV. noopiter goes straight to gmin stepping, which finds the operating point of the
# latches in half the iterations.
OPTIONS = "reltol=1e-3 chgtol=1e-14 noopiter"

# SEARCHES
EDGE_STEPS = 6
SETUP_STEPS = 6
SETUP_SPAN = 0.3  # ns either side of the CKL fall of the clock run
AGREE = 1e-4  # ns between a step that ngspice ran and the bisection, which sees its times to 6 digits
LOAD_AGREE = 1e-18  # F

# Q LOAD  pF
Q_LOADS = (0.0, 0.005, 0.01, 0.02, 0.05, 0.08, 0.12)
Q_LOAD_TOP = 0.2  # slow corner only; from the last grid load that is 80 fF, 2.5 fF after the bisection
Q_LOAD_STEPS = 5
Q_LOAD_TAIL = 2.0  # ns past the second CLK fall, so that a flag raised t_det after the CTL rise is still seen
SLOW = "ss"  # process of the corner whose Q transition sets the largest load
MAX_TRANSITION = SLEWS[-1]  # ns, default_max_transition of the Liberty views
MAX_CAPACITANCE = LOADS[-1]  # pF, the last load of the Liberty tables

# OUTPUT STAGE
STAGE_SETTLE = 0.5  # ns after the sn ramp

# LIMITS
FLAG = 0.9  # of VDD
FALSE_FLAG = 0.1
DETECTION_MIN = 0.100  # V
QUIET_MIN = 0.100
RECOVERED = 0.050  # V on vvss

# Two tree levels and the error latch set, in ns from ERR at 90 % to the PCK fall. The figures are the
# design review's (DR2) and stand in until the tree cells can be simulated.
TREE_BUDGET = {"typ_1p20V_25C": 0.110, "slow_1p08V_125C": 0.190}

EDGES = ("rise", "fall")
SETUP_NODES = ("sn", "q")  # each with a setup of its own to the CKL fall
EDGE_FIGURES = ["clk_rise", "clk_fall", "ctl_fall", "ctl_rise", "ckl_fall", "pck_fall", "d_edge", "err_peak",
                "vvss_peak", "q_end"]
CLOCK_FIGURES = ["clk_fall1", "ckl_fall0", "ckl_fall1", "pck_fall1", "q_rise", "q_fall"] \
    + [f"{name}{cycle}" for name in ("clk_rise", "ctl_fall", "ctl_rise", "quiet") for cycle in (1, 2, 3)] \
    + [f"{name}{cycle}" for name in ("ckl_rise", "front") for cycle in (1, 2)]
LONG_FIGURES = [f"err_{group}{index}" for group in ("low", "high") for index in range(REGISTERS // 2)]
LOAD_FIGURES = ["load"] + [f"{name}{index}" for name in ("err", "q_rise", "q_fall") for index in range(REGISTERS)]
WINDOW_FIGURES = ["ctl_fall", "ctl_rise", "d_edge", "q_middle", "q_late", "sn_middle", "supply"]
RESULT = re.compile(r"^zurin margins((?: \w+=\S+)+)\s*$")


class MarginError(Exception):
    pass


@dataclass
class Cells:
    idff: Path
    eclk: Path


@dataclass
class Margin:
    name: str
    corner: str
    label: str  # margin or peak
    value: float
    unit: str
    relation: str  # ">=", ">" or "<"
    limit: float
    figures: list = field(default_factory=list)  # (name, value, unit)

    @property
    def met(self):
        if self.relation == ">=":
            return self.value >= self.limit
        if self.relation == ">":
            return self.value > self.limit
        return self.value < self.limit

    def line(self):
        text = f"{self.name} {self.corner} {self.label}={value_text(self.value, self.unit)} " \
               f"limit{self.relation}{value_text(self.limit, self.unit)} {'met' if self.met else 'missed'}"
        return " ".join([text] + [f"{name}={value_text(value, unit)}" for name, value, unit in self.figures])


@dataclass
class Record:
    """A report line of figures without a limit."""
    name: str
    corner: str
    figures: list  # (name, text)

    def line(self):
        return " ".join([self.name, self.corner] + [f"{name}={text}" for name, text in self.figures])


@dataclass
class Stage:
    names: list  # devices with the gate on sn and a diffusion on Q
    devices: list  # their netlist statements
    wiring: dict  # farads of the wiring capacitors on sn, qi and q
    capacitors: int  # wiring capacitors in the whole cell
    charge_names: list = field(default_factory=list)  # gate capacitors on qi, every other terminal on VSS
    charge_devices: list = field(default_factory=list)


def value_text(value, unit):
    return f"{value:.1f}{unit}"


# INPUTS
def netlists(folder):
    return Cells(checked(Path(folder, f"{IDFF}.spice"), IDFF, PORTS[IDFF], PROBED),
                 checked(Path(folder, f"{ECLK}.spice"), ECLK, PORTS[ECLK]))


def checked(path, name, expected, nets=()):
    """A netlist whose subcircuit has exactly the expected ports, in order, every device line read, and every
    net of `nets`."""
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"{path} is missing")
    try:
        subcircuit = read_subcircuit(path, name, expected)
    except NetlistError as error:
        raise MarginError(str(error)) from error
    for net in nets:
        if net.lower() not in subcircuit.nets:
            raise MarginError(f"{path}: {name} has no net {net}")
    return path


def output_stage(path):
    """The devices that drive Q from sn, and the wiring capacitance on sn, qi and Q, of the zr_idff_1 netlist."""
    try:
        subcircuit = read_subcircuit(path, IDFF, PORTS[IDFF])
    except NetlistError as error:
        raise MarginError(str(error)) from error
    if "qi" not in subcircuit.nets:
        raise MarginError(f"{path}: {IDFF} has no net qi, so Q has no output stage of its own to measure")

    stage = [device for device in subcircuit.devices if device.nodes[1] == "sn" and "q" in device.nodes[0:3:2]]
    if not stage:
        raise MarginError(f"{path}: no device of {IDFF} has its gate on sn and a diffusion on Q")
    for device in stage:
        drain, _, source, bulk = device.nodes
        other = source if drain == "q" else drain
        if other not in ("vdd", "vss") or bulk not in ("vdd", "vss"):
            raise MarginError(f"{path}: {device.name} drives Q from {other} with its bulk on {bulk}, "
                              f"so Q has no output stage of its own")
    if {device.kind for device in stage} != {"n", "p"}:
        raise MarginError(f"{path}: the devices that drive Q from sn are not an inverter")
    charge = [device for device in subcircuit.devices
              if device.nodes[1] == "qi" and {device.nodes[0], *device.nodes[2:]} == {"vss"}]
    if not charge:
        raise MarginError(f"{path}: no device of {IDFF} is a gate capacitor on qi with every other terminal on VSS")
    wiring = {net: sum(value for first, second, value, _ in subcircuit.capacitors
                       if net in (first, second) and first != second)
              for net in ("sn", "qi", "q")}
    return Stage([device.name for device in stage], [device.statement for device in stage], wiring,
                 len(subcircuit.capacitors), [device.name for device in charge],
                 [device.statement for device in charge])


def wire_capacitance(lef, length):
    """Farads of a Metal2 wire of the given length in um, from the area and edge terms of the technology LEF."""
    try:
        text = Path(lef).read_text()
    except OSError as error:
        raise MarginError(f"cannot read {lef}: {error}") from error
    match = re.search(r"^\s*LAYER\s+Metal2\s*$(.*?)^\s*END\s+Metal2\b", text, re.M | re.S)
    if match is None:
        raise MarginError(f"{lef} has no LAYER Metal2")
    values = {}
    for key, pattern in (("width", r"^\s*WIDTH\s+(\S+)\s*;"),
                         ("area", r"^\s*CAPACITANCE\s+CPERSQDIST\s+(\S+)\s*;"),
                         ("edge", r"^\s*EDGECAPACITANCE\s+(\S+)\s*;")):
        found = re.findall(pattern, match.group(1), re.M)
        if len(found) != 1:
            raise MarginError(f"{lef}: Metal2 has {len(found)} {key} entries")
        try:
            values[key] = number(found[0], f"{lef}: Metal2 {key}")
        except CharacterisationError as error:
            raise MarginError(str(error)) from error
        if values[key] <= 0:
            raise MarginError(f"{lef}: Metal2 {key} is not positive")
    picofarads = length * (values["width"] * values["area"] + 2 * values["edge"])
    return picofarads * 1e-12


def tech_lef():
    return kit_path("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")


# DECKS
def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g}n {level:.6g}" for time, level in points) + ")"


def step_wave(corner, start, edges):
    """Levels that start at `start` and change at each 50 % time in `edges`, with RAMP edges."""
    level = corner.vdd if start else 0.0
    points = [(0.0, level)]
    for moment in edges:
        points += [(moment - RAMP / 2, level)]
        level = corner.vdd - level
        points += [(moment + RAMP / 2, level)]
    return pwl(points)


def clock_wave(corner, high=HALF, period=PERIOD):
    vdd = corner.vdd
    return f"pulse(0 {vdd:g} {START:g}n {RAMP:g}n {RAMP:g}n {high - RAMP:g}n {period:g}n)"


def rise_time(cycle=0):
    return START + RAMP / 2 + PERIOD * cycle


def cluster(corner, cells, wire, title, data, clock, dut_ctl="ctl", shared_data=False, dut_supply=False,
            q_load=Q_LOAD):
    """With shared_data every register takes D, otherwise the others hold alternate levels. With dut_supply
    the register under test has its own VDD source, vvdd_dut. Every Q carries q_load pF, and a bench that
    sets its own Q loads passes None."""
    vdd = corner.vdd
    lines = header(corner, cells.idff, title) + [f'.include "{cells.eclk.resolve()}"', f".option {OPTIONS}"]
    lines += [f"vvdd vdd 0 {vdd:g}", f"vclk clk 0 {clock}", f"vd d 0 {data}",
              f"xclk clk ckl ctl pck vdd 0 {ECLK}"]
    if dut_ctl != "ctl":
        lines.append(f"vctl_dut {dut_ctl} 0 {vdd:g}")
    supply = "vdd"
    if dut_supply:
        supply = "vdd_dut"
        lines.append(f"vvdd_dut vdd_dut 0 {vdd:g}")
    lines.append(f"xdut d ckl {dut_ctl} vdd q err {supply} 0 {IDFF}")
    for index in range(1, REGISTERS):
        if not shared_data:
            lines.append(f"vd{index} d{index} 0 {vdd * (index % 2):g}")
        lines.append(f"xload{index} {'d' if shared_data else f'd{index}'} ckl ctl vdd q{index} err{index} vdd 0 {IDFF}")

    # Each ERR drives one input of a first-level domino gate, 0.80/0.13 NMOS.
    for index, net in enumerate(nets("err")):
        lines.append(f"xtree{index} 0 {net} 0 0 sg13_lv_nmos w=0.80u l=0.13u ng=1")

    lines += [f"cwire_ckl ckl 0 {wire:.6e}", f"cwire_ctl ctl 0 {wire:.6e}", f"cwire_pck pck 0 {wire:.6e}"]
    if q_load is not None:
        lines += [f"cq_{net} {net} 0 {q_load * 1e-12:.6e}" for net in nets("q")]
    for index in range(DOMINO_PINS):
        lines += [f"xfoot{index} 0 pck 0 0 sg13_lv_nmos w=2.00u l=0.13u ng=2",
                  f"xprecharge{index} vdd pck vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1"]
    return lines


def nets(pin):
    """The nets of one register pin across the cluster, the register under test first."""
    return [pin] + [f"{pin}{index}" for index in range(1, REGISTERS)]


def transient(stop, max_step=MAX_STEP):
    return f"tran {STEP:g}n {stop:.6g}n 0 {max_step:g}n"


def echo(names):
    return 'echo "zurin margins ' + " ".join(f"{name}=$&{name}" for name in names) + '"'


def threshold_deck(corner, cells):
    vdd = corner.vdd
    lines = header(corner, cells.idff, f"{IDFF} detector threshold at {corner.name}")
    lines += [f"vvdd vdd 0 {vdd:g}", f"vreset reset_b 0 {vdd:g}", "vd d 0 0", "vclk clk 0 0", "vctl ctl 0 0",
              f"xdut d clk ctl reset_b q err vdd 0 {IDFF}"]

    # ngspice names the nodes of a flattened instance by their path, so this source drives vvss inside the
    # cell. CLK and CTL are low, which leaves the latch closed and the footer off.
    lines += ["vforce xdut.vvss 0 0",
              ".control", "set num_threads=1",
              f"dc vforce 0 {vdd:g} 0.001",
              f"meas dc threshold when v(xdut.errn)={vdd / 2:g} fall=1",
              echo(["threshold"]), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def clock_deck(corner, cells, wire):
    """Four cycles: settle, on-time rise, on-time fall, D constant low."""
    vdd = corner.vdd
    half = vdd / 2
    data = step_wave(corner, 0, [rise_time(1) - ON_TIME, rise_time(2) - ON_TIME])
    stop = rise_time(3) + HALF + CLOCK_TAIL
    lines = cluster(corner, cells, wire, f"{ECLK} and {IDFF} cycles at {corner.name}", data,
                    clock_wave(corner))
    lines += [".control", "set num_threads=1", transient(stop)]
    names = []
    for cycle in (1, 2, 3):
        count = cycle + 1
        lines += [f"meas tran clk_rise{cycle} when v(clk)={half:g} rise={count}",
                  f"meas tran ctl_fall{cycle} when v(ctl)={half:g} fall={count}",
                  f"meas tran ctl_rise{cycle} when v(ctl)={half:g} rise={count}",
                  f"meas tran quiet{cycle} max v(xdut.vvss) from=$&ctl_fall{cycle} to=$&ctl_rise{cycle}"]
        names += [f"clk_rise{cycle}", f"ctl_fall{cycle}", f"ctl_rise{cycle}", f"quiet{cycle}"]
    lines += [f"meas tran clk_fall1 when v(clk)={half:g} fall=2",
              f"meas tran ckl_fall0 when v(ckl)={half:g} fall=1",
              f"meas tran ckl_fall1 when v(ckl)={half:g} fall=2",
              f"meas tran pck_fall1 when v(pck)={half:g} fall=2"]
    names += ["clk_fall1", "ckl_fall0", "ckl_fall1", "pck_fall1"]

    # The last drop below RECOVERED is searched past the CTL rise, so that a vvss still floating above it
    # when the window opens shows as a late recovery, never as a missing one.
    for cycle, edge in ((1, "rise"), (2, "fall")):
        lines += [f"meas tran ckl_rise{cycle} when v(ckl)={half:g} rise={cycle + 1}",
                  f"meas tran q_{edge} when v(q)={half:g} {edge}=1 from=$&ckl_rise{cycle}",
                  f"let front_end{cycle} = ctl_rise{cycle} + {FRONT_TAIL * 1e-9:g}",
                  f"meas tran front_peak{cycle} max v(xdut.vvss) from=$&clk_rise{cycle} to=$&front_end{cycle}",
                  f"if front_peak{cycle} > {RECOVERED:g}",
                  f"  meas tran front{cycle} when v(xdut.vvss)={RECOVERED:g} fall=LAST "
                  f"from=$&clk_rise{cycle} to=$&front_end{cycle}",
                  "else",
                  f"  let front{cycle} = clk_rise{cycle}",
                  "end"]
        names += [f"ckl_rise{cycle}", f"q_{edge}", f"front{cycle}"]
    lines += [echo(names), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def search_deck(corner, cells, wire, edge, tail, window, early, late, steps, first=None):
    """D edges of one polarity, each in its own cycle that ends `tail` ns after the CLK fall.

    The edge at `first` ns after the CLK rise is run as given, then `steps` bisection steps between `early`
    and `late` follow in the same ngspice process, so that the cluster is read and expanded only once.
    A step holds when ERR passes FLAG with the window, and when Q keeps the new value without it.

    With the window, sn_cross, qi_cross and q_cross are the last crossings to the new value, which for an edge
    inside the window come after CTL rises. qi is not read without the window, because near the setup limit it
    can settle after the end of the run. Without it the DUT sees CTL high, and they are the first crossings
    after the D edge, because near the setup limit a kept value can hover at mid-rail before it resolves.
    """
    vdd = corner.vdd
    half = vdd / 2
    rise = edge == "rise"
    old, new = (0.0, vdd) if rise else (vdd, 0.0)
    clock_rise = rise_time()
    stop = clock_rise + HALF + tail
    lines = cluster(corner, cells, wire, f"{IDFF} D {edge} {'in the window' if window else 'with CTL high'} "
                    f"at {corner.name}", f"pwl(0 {old:g} 1 {old:g})", clock_wave(corner, period=2 * stop),
                    "ctl" if window else "ctl_high")

    # The operating point leaves Q high whatever D is, and under Q_LOAD a Q that falls at the first CKL rise
    # would still be moving in the window. sn is set for Q at the old level of D.
    lines.append(f".ic v(xdut.sn)={vdd - old:g}")
    which = "LAST" if window else "1 from=$&d_edge"
    holds = f"err_peak > {FLAG * vdd:g}" if window else f"q_end {'>' if rise else '<'} {half:g}"
    # vvss is read up to the CLK fall, because the rising CTL couples into it through the footer
    point = [f"let edge_start = $moment - {RAMP / 2 * 1e-9:g}",
             f"let edge_end = $moment + {RAMP / 2 * 1e-9:g}",
             f"alter @vd[pwl] = [ 0 {old:g} $&edge_start {old:g} $&edge_end {new:g} ]",
             transient(stop),
             f"meas tran clk_rise when v(clk)={half:g} rise=1",
             f"meas tran clk_fall when v(clk)={half:g} fall=1",
             f"meas tran ctl_fall when v(ctl)={half:g} fall=1",
             f"meas tran ctl_rise when v(ctl)={half:g} rise=1",
             f"meas tran ckl_fall when v(ckl)={half:g} fall=1",
             f"meas tran pck_fall when v(pck)={half:g} fall=1",
             f"meas tran d_edge when v(d)={half:g} cross=1",
             f"meas tran err_peak max v(err) from=$&d_edge to={stop:.6g}n",
             "meas tran vvss_peak max v(xdut.vvss) from=$&ctl_fall to=$&clk_fall",
             f"meas tran q_end find v(q) at={stop - MAX_STEP:.6g}n",
             'echo "zurin margins point=$moment ' + " ".join(f"{name}=$&{name}" for name in EDGE_FIGURES) + '"',
             f"if err_peak > {FLAG * vdd:g}",
             f"  meas tran err_flag when v(err)={FLAG * vdd:g} rise=1 from=$&d_edge",
             f"  meas tran errn_fall when v(xdut.errn)={half:g} fall=1 from=$&d_edge",
             "  " + echo(["err_flag", "errn_fall"]),
             "end",
             f"if q_end {'>' if rise else '<'} {half:g}",
             f"  meas tran sn_cross when v(xdut.sn)={half:g} {'fall' if rise else 'rise'}={which}",
             f"  meas tran q_cross when v(q)={half:g} {edge}={which}",
             "  " + echo(["sn_cross", "q_cross"])]
    if window:
        point += [f"  meas tran qi_cross when v(xdut.qi)={half:g} {edge}=LAST", "  " + echo(["qi_cross"])]
    point.append("end")
    seconds = [f"{(clock_rise + moment) * 1e-9:.9e}" for moment in (early, late)]
    lines += [".control", "set num_threads=1", f"set early = {seconds[0]}", f"set late = {seconds[1]}"]
    if first is not None:
        lines += [f"set moment = {(clock_rise + first) * 1e-9:.9e}"] + point + ["destroy all"]

    # Variables keep the range across plots; vectors die with each destroy.
    if steps:
        lines += [f"repeat {steps}", "let next = ($early + $late) / 2", 'set moment = "$&next"'] + point
        lines += [f"if {holds}", '  set early = "$moment"', "else", '  set late = "$moment"', "end",
                  "destroy all", "end"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def long_deck(corner, cells, wire):
    stop = rise_time() + LONG_HIGH + 0.2
    lines = cluster(corner, cells, wire, f"{IDFF} high phase of {LONG_HIGH:g} ns at {corner.name}",
                    "0", clock_wave(corner, high=LONG_HIGH, period=2 * stop))
    outputs = ["err"] + [f"err{index}" for index in range(1, REGISTERS)]
    low = [net for index, net in enumerate(outputs) if index % 2 == 0]
    high = [net for index, net in enumerate(outputs) if index % 2 == 1]
    lines += [".control", "set num_threads=1", transient(stop, LONG_MAX_STEP),
              f"meas tran clk_rise when v(clk)={corner.vdd / 2:g} rise=1",
              f"meas tran clk_fall when v(clk)={corner.vdd / 2:g} fall=1"]
    for group, nets in (("low", low), ("high", high)):
        lines += [f"meas tran err_{group}{index} max v({net}) from=$&clk_rise to=$&clk_fall"
                  for index, net in enumerate(nets)]
    lines += [echo(LONG_FIGURES), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def load_point(corner, load, start, stop):
    """One transient with `load` (a value or a variable) on every Q, with the figures of every register.

    The second CTL rise is measured so that a run which stops with the window still open fails.
    """
    vdd = corner.vdd
    half = vdd / 2
    low, high = SLEW_LOW * vdd, SLEW_HIGH * vdd
    lines = [f"alter c{net} = {load}" for net in nets("q")]
    lines += [transient(stop),
              f"meas tran ckl_rise1 when v(ckl)={half:g} rise=2",
              f"meas tran ckl_rise2 when v(ckl)={half:g} rise=3",
              f"meas tran ctl_rise2 when v(ctl)={half:g} rise=3"]
    for index, (q, err) in enumerate(zip(nets("q"), nets("err"))):
        lines += [f"meas tran err{index} max v({err}) from={start:.6g}n to={stop:.6g}n",
                  f"meas tran rise_low{index} when v({q})={low:g} rise=1 from=$&ckl_rise1",
                  f"meas tran rise_high{index} when v({q})={high:g} rise=1 from=$&ckl_rise1",
                  f"meas tran fall_high{index} when v({q})={high:g} fall=1 from=$&ckl_rise2",
                  f"meas tran fall_low{index} when v({q})={low:g} fall=1 from=$&ckl_rise2",
                  f"let q_rise{index} = rise_high{index} - rise_low{index}",
                  f"let q_fall{index} = fall_low{index} - fall_high{index}"]
    lines.append("let slowest = q_rise0")
    for name in [f"{edge}{index}" for index in range(REGISTERS) for edge in ("q_rise", "q_fall")][1:]:
        lines += [f"if {name} > slowest", f"  let slowest = {name}", "end"]
    lines.append(f'echo "zurin margins load={load} ' + " ".join(f"{name}=$&{name}" for name in LOAD_FIGURES[1:]) + '"')
    return lines


def load_deck(corner, cells, wire, loads, steps=0):
    """Every register takes on-time data with the same capacitor on Q, one load after the other.

    With `steps`, the loads run in ascending order until the first whose slower Q transition passes
    MAX_TRANSITION, and that many bisection steps between it and the load before it follow.
    """
    start = rise_time(1) - ON_TIME - RAMP / 2
    stop = rise_time(2) + HALF + Q_LOAD_TAIL
    data = step_wave(corner, 0, [rise_time(1) - ON_TIME, rise_time(2) - ON_TIME])
    lines = cluster(corner, cells, wire, f"{IDFF} Q load sweep at {corner.name}", data, clock_wave(corner),
                    shared_data=True, q_load=None)
    lines += [f"c{net} {net} 0 0" for net in nets("q")]
    limit = f"{MAX_TRANSITION * 1e-9:g}"
    lines += [".control", "set num_threads=1", "set early = -1", "set late = -1"]
    for load in loads:
        farads = f"{load * 1e-12:.6e}"
        lines += load_point(corner, farads, start, stop)
        if steps:
            lines += ["if $late < 0", f"  if slowest > {limit}", f"    set late = {farads}", "  else",
                      f"    set early = {farads}", "  end", "end"]
        lines.append("destroy all")
    if steps:
        point = load_point(corner, "$load", start, stop)
        lines += ["if $early >= 0", "  if $late > 0", f"    repeat {steps}", "      let next = ($early + $late) / 2",
                  '      set load = "$&next"']
        lines += ["      " + line for line in point]
        lines += [f"      if slowest > {limit}", '        set late = "$load"', "      else",
                  '        set early = "$load"', "      end", "      destroy all", "    end", "  end", "end"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def window_deck(corner, cells, wire, moment, tail):
    """A rising D `moment` ns after the CLK rise, inside the window, with the register under test on its own
    supply. sn rests at the vvss level until CTL rises, so the output stage sees a mid-level input."""
    vdd = corner.vdd
    half = vdd / 2
    clock_rise = rise_time()
    stop = clock_rise + HALF + tail
    lines = cluster(corner, cells, wire, f"{IDFF} D rise in the window at {corner.name}",
                    step_wave(corner, 0, [clock_rise + moment]), clock_wave(corner, period=2 * stop),
                    dut_supply=True)
    lines.append(f".ic v(xdut.sn)={vdd:g}")  # Q low, as D is before its edge
    lines += [".control", "set num_threads=1", transient(stop),
              f"meas tran ctl_fall when v(ctl)={half:g} fall=1",
              f"meas tran ctl_rise when v(ctl)={half:g} rise=1",
              f"meas tran ctl_start when v(ctl)={CTL_START * vdd:g} rise=1",
              f"meas tran d_edge when v(d)={half:g} rise=1",
              "let middle = (ctl_fall + ctl_rise) / 2",
              "meas tran q_middle find v(q) at=$&middle",
              "meas tran sn_middle find v(xdut.sn) at=$&middle",
              "meas tran q_late find v(q) at=$&ctl_start",
              "meas tran supply avg i(vvdd_dut) from=$&ctl_fall to=$&ctl_rise",
              echo(WINDOW_FIGURES), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def stage_deck(corner, cells, stage):
    """The output stage devices alone, sn ramped from 0 to VDD and Q left to follow, and beside them the gate
    capacitor of qi with qi ramped the same way."""
    vdd = corner.vdd
    stop = START + RAMP + STAGE_SETTLE
    ramp = pwl([(0.0, 0.0), (START, 0.0), (START + RAMP, vdd)])
    lines = header(corner, cells.idff, f"{IDFF} output stage gate charge at {corner.name}")
    lines += [".subckt zurin_output_stage sn q vdd vss"] + stage.devices + [".ends zurin_output_stage"]
    lines += [".subckt zurin_charge_gate qi vss"] + stage.charge_devices + [".ends zurin_charge_gate"]
    lines += [f"vvdd vdd 0 {vdd:g}", f"vsn sn 0 {ramp}", f"vqi qi 0 {ramp}",
              "xstage sn q vdd 0 zurin_output_stage", "xcharge qi 0 zurin_charge_gate",
              ".control", "set num_threads=1", f"tran {STEP / 10:g}n {stop:.6g}n 0 {STEP / 10:g}n",
              f"meas tran charge integ i(vsn) from=0 to={stop:.6g}n",
              f"meas tran charge_qi integ i(vqi) from=0 to={stop:.6g}n",
              f"meas tran q_end find v(q) at={stop - STEP:.6g}n",
              echo(["charge", "charge_qi", "q_end"]), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RESULTS
def result_items(output, where):
    """The name and text pairs of each result line, one list a line."""
    for line in output.splitlines():
        if not line.startswith("zurin margins"):
            continue
        match = RESULT.match(line)
        if match is None:
            raise MarginError(f"{where}: cannot read {line.strip()!r}")
        yield line.strip(), [item.split("=", 1) for item in match.group(1).split()]


def add_figure(found, name, text, where, repeated):
    if name in found:
        raise MarginError(f"{where}: {name} printed twice{repeated}")
    try:
        found[name] = number(text, f"{where}: {name}")
    except CharacterisationError as error:
        raise MarginError(str(error)) from error


def read_result(output, where):
    """Every figure the deck printed, each exactly once."""
    found = {}
    for _, items in result_items(output, where):
        for name, text in items:
            add_figure(found, name, text, where, "")
    return found


def read_points(output, where, opener="point"):
    """The figures of each point in the order ngspice ran them; a line that starts with `opener` opens the next."""
    points = []
    for line, items in result_items(output, where):
        if items[0][0] == opener:
            points.append({})
        elif not points:
            raise MarginError(f"{where}: figures before the first point: {line!r}")
        for name, text in items:
            add_figure(points[-1], name, text, where, " for one point")
    return points


def require(result, names, where):
    missing = [name for name in names if name not in result]
    if missing:
        raise MarginError(f"{where}: no result for {', '.join(missing)}")
    return result


def simulate(deck, folder, names, where):
    try:
        output = run_ngspice(deck, folder)
    except CharacterisationError as error:
        raise MarginError(str(error)) from error
    return require(read_result(output, where), names, where)


# EVENT TIMES  each between the edge that causes it and the next edge that could, in s
def within(figures, name, low, high, where):
    value = figures[name]
    if not low < value <= high:
        raise MarginError(f"{where}: {name} at {value * 1e9:.4f} ns lies outside {low * 1e9:.4f} to "
                          f"{high * 1e9:.4f} ns, where its edge can fall")
    return value


def clock_events(result, stop, where):
    """The clock run: CLK edges where the source puts them, and every cell edge after the CLK edge that
    drives it and before the next one."""
    ns = 1e-9
    for cycle in (1, 2, 3):
        rise = rise_time(cycle) * ns
        fall = rise + HALF * ns
        clk_rise = within(result, f"clk_rise{cycle}", rise - RAMP * ns, rise + RAMP * ns, where)
        within(result, f"ctl_fall{cycle}", clk_rise, fall, where)
        within(result, f"ctl_rise{cycle}", fall, min(rise + PERIOD * ns, stop * ns), where)
        if cycle < 3:
            ckl_rise = within(result, f"ckl_rise{cycle}", clk_rise, fall, where)
            within(result, f"front{cycle}", clk_rise - ns * RAMP, result[f"ctl_rise{cycle}"] + FRONT_TAIL * ns, where)
            within(result, f"q_{EDGES[cycle - 1]}", ckl_rise, rise + PERIOD * ns, where)
    fall = (rise_time(1) + HALF) * ns
    clk_fall = within(result, "clk_fall1", fall - RAMP * ns, fall + RAMP * ns, where)
    for name in ("ckl_fall1", "pck_fall1"):
        within(result, name, clk_fall, rise_time(2) * ns, where)
    within(result, "ckl_fall0", (rise_time(0) + HALF) * ns, rise_time(1) * ns, where)


def search_events(point, stop, where):
    """One point of a search run: the CLK edges, the cell edges after them, and every crossing that the D edge
    causes after it."""
    ns = 1e-9
    rise = rise_time() * ns
    fall = rise + HALF * ns
    clk_rise = within(point, "clk_rise", rise - RAMP * ns, rise + RAMP * ns, where)
    clk_fall = within(point, "clk_fall", fall - RAMP * ns, fall + RAMP * ns, where)
    within(point, "ctl_fall", clk_rise, clk_fall, where)
    for name in ("ctl_rise", "ckl_fall", "pck_fall"):
        within(point, name, clk_fall, stop * ns, where)
    d_edge = within(point, "d_edge", point["point"] - RAMP / 2 * ns, point["point"] + RAMP / 2 * ns, where)
    for name in ("err_flag", "errn_fall", "sn_cross", "qi_cross", "q_cross"):
        if name in point:
            within(point, name, d_edge, stop * ns, where)
    return point


def load_events(point, where):
    """Q transitions of a load point run from the lower to the upper threshold of their own edge, within the
    half period that follows the CKL rise."""
    for name in LOAD_FIGURES[REGISTERS + 1:]:
        within(point, name, 0.0, HALF * 1e-9, f"{where}, {point['load'] * 1e15:.3f} fF")
    return point


# SEARCH
def bisect(test, early, late, steps, what, early_result=None):
    """Latest point of [early, late] at which test(point) holds, for a test that holds early and fails late.

    test returns (holds, figures). An end of the range is run only when no step has shown its side,
    so a search costs `steps` runs and at most one more.
    """
    if early_result is not None and not early_result[0]:
        raise MarginError(f"{what} fails at the start of the range ({early:.3f} ns)")
    low, high = early, late
    low_figures = early_result[1] if early_result is not None else None
    held, failed = early_result is not None, False
    for _ in range(steps):
        middle = (low + high) / 2
        holds, figures = test(middle)
        if holds:
            low, low_figures, held = middle, figures, True
        else:
            high, failed = middle, True
    if not held:
        holds, low_figures = test(early)
        if not holds:
            raise MarginError(f"{what} fails over the whole range from {early:.3f} ns")
    if not failed and test(late)[0]:
        raise MarginError(f"{what} still holds at the end of the range ({late:.3f} ns)")
    return low, low_figures


def replay(points, single, holds, what):
    """A test for bisect that takes each step from the points ngspice ran, in order, and runs any other
    point alone; a step that ngspice placed elsewhere than the bisection asks fails."""
    queue = list(points)

    def test(moment):
        if queue:
            point = queue.pop(0)
            if abs(point["point"] * 1e9 - (rise_time() + moment)) > AGREE:
                raise MarginError(f"{what}: ngspice ran {point['point'] * 1e9 - rise_time():.4f} ns "
                                  f"where the bisection asks for {moment:.4f} ns")
        else:
            point = single(moment)
        return holds(point), point

    return test


# JUDGEMENT  V and ns in, mV and ps out
def detection(corner, threshold, peaks):
    margin = min(peaks.values()) - threshold
    return Margin("detection", corner, "margin", margin * 1e3, "mV", ">=", DETECTION_MIN * 1e3,
                  [("threshold", threshold * 1e3, "mV")]
                  + [(f"vvss_{edge}", value * 1e3, "mV") for edge, value in peaks.items()])


def flagged(corner, vdd, peaks):
    return Margin("flag", corner, "peak", min(peaks.values()) * 1e3, "mV", ">", FLAG * vdd * 1e3,
                  [(f"err_{edge}", value * 1e3, "mV") for edge, value in peaks.items()])


def quiet(corner, threshold, peaks):
    margin = threshold - max(peaks.values())
    return Margin("quiet", corner, "margin", margin * 1e3, "mV", ">=", QUIET_MIN * 1e3,
                  [("threshold", threshold * 1e3, "mV")]
                  + [(f"vvss_{name}", value * 1e3, "mV") for name, value in peaks.items()])


def front(corner, recoveries, t_fr, clock_to_q):
    """Per on-time capture, vvss recovery and CTL fall, both after the CLK rise of that cycle."""
    margins = {edge: t_fr[edge] - recoveries[edge] for edge in recoveries}
    return Margin("front", corner, "margin", min(margins.values()) * 1e3, "ps", ">", 0.0,
                  [(f"recovery_{edge}", value * 1e3, "ps") for edge, value in recoveries.items()]
                  + [("t_fr", min(t_fr.values()) * 1e3, "ps")]
                  + [(f"clock_to_q_{edge}", value * 1e3, "ps") for edge, value in clock_to_q.items()])


def back(corner, late, setups, t_bk):
    """The sn and Q crossings of the latest flagged edge, each with its own setup, and the qi crossing, all against
    the CKL fall.

    qi settles last after a late falling D, because it empties into vvss only once CTL rises. It has no setup
    of its own, so it must simply have crossed before CKL falls.
    """
    margins = {}
    for edge, figures in late.items():
        ready = max([figures[f"{node}_cross"] + setups[edge][node] for node in SETUP_NODES] + [figures["qi_cross"]])
        margins[edge] = figures["ckl_fall"] - ready
    return Margin("back", corner, "margin", min(margins.values()) * 1e3, "ps", ">", 0.0,
                  [(f"margin_{edge}", value * 1e3, "ps") for edge, value in margins.items()]
                  + [(f"setup_{node}_{edge}", setups[edge][node] * 1e3, "ps") for edge in late for node in SETUP_NODES]
                  + [(f"qi_after_ctl_{edge}", (figures["qi_cross"] - figures["ctl_rise"]) * 1e3, "ps")
                     for edge, figures in late.items()]
                  + [(f"q_after_ctl_{edge}", (figures["q_cross"] - figures["ctl_rise"]) * 1e3, "ps")
                     for edge, figures in late.items()]
                  + [("t_bk", t_bk * 1e3, "ps")])


def tree(corner, late, budget, t_pc, t_det):
    margins = {edge: figures["pck_fall"] - (figures["err_flag"] + budget) for edge, figures in late.items()}
    return Margin("tree", corner, "margin", min(margins.values()) * 1e3, "ps", ">", 0.0,
                  [(f"margin_{edge}", value * 1e3, "ps") for edge, value in margins.items()]
                  + [("budget", budget * 1e3, "ps"), ("t_pc", t_pc * 1e3, "ps")]
                  + [(f"t_det_{edge}", value * 1e3, "ps") for edge, value in t_det.items()])


def long_high(corner, vdd, peaks):
    return Margin("long_high", corner, "peak", max(peaks.values()) * 1e3, "mV", "<", FALSE_FLAG * vdd * 1e3,
                  [(f"err_{name}", value * 1e3, "mV") for name, value in peaks.items()])


# Q LOAD  V, s and F in; mV, ps and fF out
def slower(point):
    """The slower Q transition of the point, over both edges and every register."""
    return max(point[f"{edge}{index}"] for edge in ("q_rise", "q_fall") for index in range(REGISTERS))


def fits(point):
    return slower(point) <= MAX_TRANSITION * 1e-9


def same_load(found, asked):
    return abs(found - asked) <= LOAD_AGREE


def q_load(corner, vdd, point):
    peak = max(point[f"err{index}"] for index in range(REGISTERS))
    return Margin("q_load", corner, "peak", peak * 1e3, "mV", "<", FALSE_FLAG * vdd * 1e3,
                  [("load", point["load"] * 1e15, "fF")]
                  + [(edge, max(point[f"{edge}{index}"] for index in range(REGISTERS)) * 1e12, "ps")
                     for edge in ("q_rise", "q_fall")])


def ran_loads(points, loads, what):
    if len(points) < len(loads):
        raise MarginError(f"{what}: {len(loads)} loads expected, {len(points)} printed")
    for load, point in zip(loads, points):
        if not same_load(point["load"], load * 1e-12):
            raise MarginError(f"{what}: ngspice ran {point['load'] * 1e15:.3f} fF where {load * 1e3:g} fF was asked")
    return points[:len(loads)]


def largest_load(corner, points, loads, steps):
    """The largest Q load whose slower transition stays within MAX_TRANSITION, from `loads` in pF as ngspice ran
    them and the bisection steps after them, and the failing load just above it."""
    what = f"the largest Q load at {corner}"
    ran = ran_loads(points, loads, what)
    holds = [fits(point) for point in ran]
    if not holds[0]:
        raise MarginError(f"{what}: Q is slower than {MAX_TRANSITION * 1e3:g} ps already at {loads[0] * 1e3:g} fF")
    figures = [("max_transition", MAX_TRANSITION * 1e3, "ps")]
    if all(holds):
        if len(points) != len(loads):
            raise MarginError(f"{what}: bisection steps printed although the top load passes")
        return Margin("q_load_max", corner, "at_least", loads[-1] * 1e3, "fF", ">=", MAX_CAPACITANCE * 1e3,
                      [("transition", slower(ran[-1]) * 1e12, "ps")] + figures)

    first = holds.index(False)
    queue = list(points[len(loads):])
    if len(queue) != steps:
        raise MarginError(f"{what}: {steps} bisection steps expected, {len(queue)} printed")

    def test(load):
        if queue:
            point = queue.pop(0)
            if not same_load(point["load"], load * 1e-12):
                raise MarginError(f"{what}: ngspice ran {point['load'] * 1e15:.3f} fF where the bisection asks "
                                  f"for {load * 1e3:.3f} fF")
        elif same_load(load * 1e-12, loads[first] * 1e-12):
            point = ran[first]
        else:
            raise MarginError(f"{what}: no run at {load * 1e3:.3f} fF")
        return fits(point), point

    _, largest = bisect(test, loads[first - 1], loads[first], steps, what, (True, ran[first - 1]))
    above = min((point for point in points if point["load"] > largest["load"] and not fits(point)),
                key=lambda point: point["load"])
    return Margin("q_load_max", corner, "load", largest["load"] * 1e15, "fF", ">=", MAX_CAPACITANCE * 1e3,
                  [("transition", slower(largest) * 1e12, "ps"), ("above", above["load"] * 1e15, "fF"),
                   ("transition_above", slower(above) * 1e12, "ps")] + figures)


def load_margins(corner, vdd, points, slow):
    """A line for every load that ran, in order of load, and at the slow corner the largest load."""
    if slow:
        found = [largest_load(corner, points, Q_LOADS + (Q_LOAD_TOP,), Q_LOAD_STEPS)]
    else:
        found = []
        if len(ran_loads(points, Q_LOADS, f"the Q load sweep at {corner}")) != len(points):
            raise MarginError(f"the Q load sweep at {corner}: {len(points)} loads printed, {len(Q_LOADS)} expected")
    return [q_load(corner, vdd, point) for point in sorted(points, key=lambda point: point["load"])] + found


# RECORDS
def window_rise(corner, result):
    """Q and the supply current of the register under test while sn rests at the vvss level."""
    return Record("window_rise", corner, [
        ("d_after_ctl", value_text((result["d_edge"] - result["ctl_fall"]) * 1e12, "ps")),
        ("sn_middle", value_text(result["sn_middle"] * 1e3, "mV")),
        ("q_middle", value_text(result["q_middle"] * 1e3, "mV")),
        ("q_late", value_text(result["q_late"] * 1e3, "mV")),
        ("supply", value_text(-result["supply"] * 1e6, "uA")),
    ])


def stage_record(corner, vdd, result, stage):
    """Gate charge of the output stage over the sn swing, and the wiring capacitance on its nets."""
    where = f"output stage at {corner}"
    if result["q_end"] > FALSE_FLAG * vdd:
        raise MarginError(f"{where}: Q is still at {result['q_end'] * 1e3:.1f} mV with sn at VDD")
    gate = -result["charge"] / vdd
    if gate <= 0:
        raise MarginError(f"{where}: sn took a charge of {result['charge']:.3e} C on its rise")
    charge_gate = -result["charge_qi"] / vdd
    if charge_gate <= 0:
        raise MarginError(f"{where}: qi took a charge of {result['charge_qi']:.3e} C on its rise")
    return Record("output_stage", corner, [("gate", f"{gate * 1e15:.3f}fF"),
                                           ("charge_gate", f"{charge_gate * 1e15:.3f}fF")]
                  + [(f"wire_{net}", f"{stage.wiring[net] * 1e15:.3f}fF") for net in ("sn", "qi", "q")]
                  + [("capacitors", str(stage.capacitors)), ("devices", ",".join(stage.names + stage.charge_names))])


def judge(corner, threshold, clock, chains, setups, long):
    """Every margin of one corner. Figures come in seconds from ngspice, setups in ns."""
    ns = 1e9
    middles = {edge: chains[edge][0] for edge in EDGES}
    lates = {edge: {name: value * ns for name, value in chains[edge][1].items()} for edge in EDGES}
    cycles = {"rise": 1, "fall": 2}
    after_rise = {edge: {name: (clock[f"{name}{cycle}"] - clock[f"clk_rise{cycle}"]) * ns
                         for name in ("front", "ctl_fall", "ckl_rise")}
                  for edge, cycle in cycles.items()}
    if corner.name not in TREE_BUDGET:
        raise MarginError(f"no tree budget for corner {corner.name}")
    return [
        detection(corner.name, threshold, {edge: middles[edge]["vvss_peak"] for edge in EDGES}),
        flagged(corner.name, corner.vdd, {edge: middles[edge]["err_peak"] for edge in EDGES}),
        quiet(corner.name, threshold, {"after_rise": clock["quiet1"], "after_fall": clock["quiet2"],
                                       "constant": clock["quiet3"]}),
        front(corner.name, {edge: after_rise[edge]["front"] for edge in EDGES},
              {edge: after_rise[edge]["ctl_fall"] for edge in EDGES},
              {edge: (clock[f"q_{edge}"] - clock[f"clk_rise{cycles[edge]}"]) * ns - after_rise[edge]["ckl_rise"]
               for edge in EDGES}),
        back(corner.name, lates, setups, (clock["ckl_fall1"] - clock["clk_fall1"]) * ns),
        tree(corner.name, lates, TREE_BUDGET[corner.name], (clock["pck_fall1"] - clock["clk_fall1"]) * ns,
             {edge: (middles[edge]["errn_fall"] - middles[edge]["d_edge"]) * ns for edge in EDGES}),
        long_high(corner.name, corner.vdd, long),
    ]


# RUNS
class Bench:
    def __init__(self, cells, wire, out):
        self.cells = cells
        self.wire = wire
        self.out = Path(out)

    def run(self, deck, corner, name, names, where):
        return simulate(deck, self.out / corner.name / name, names, where)

    def threshold(self, corner):
        return self.run(threshold_deck(corner, self.cells), corner, "threshold", ["threshold"],
                        f"threshold at {corner.name}")["threshold"]

    def clock(self, corner):
        result = self.run(clock_deck(corner, self.cells, self.wire), corner, "clock", CLOCK_FIGURES,
                          f"clock run at {corner.name}")
        clock_events(result, rise_time(3) + HALF + CLOCK_TAIL, f"clock run at {corner.name}")
        on_time(result, corner)
        return result

    def search(self, corner, clock, edge, window, name, early, late, steps, first=None):
        where = f"D {edge} {name} at {corner.name}"
        deck = search_deck(corner, self.cells, self.wire, edge, tail(clock), window, early, late, steps, first)
        try:
            output = run_ngspice(deck, self.out / corner.name / f"{edge}_{name}")
        except CharacterisationError as error:
            raise MarginError(str(error)) from error
        points = read_points(output, where)
        if len(points) != steps + (first is not None):
            raise MarginError(f"{where}: {steps + (first is not None)} points expected, {len(points)} printed")
        stop = rise_time() + HALF + tail(clock)
        return [search_events(require(point, ["point"] + EDGE_FIGURES, where), stop, where) for point in points]

    def loads(self, corner, slow):
        loads = Q_LOADS + ((Q_LOAD_TOP,) if slow else ())
        where = f"Q load sweep at {corner.name}"
        deck = load_deck(corner, self.cells, self.wire, loads, Q_LOAD_STEPS if slow else 0)
        try:
            output = run_ngspice(deck, self.out / corner.name / "q_load")
        except CharacterisationError as error:
            raise MarginError(str(error)) from error
        return [load_events(require(point, LOAD_FIGURES, where), where) for point in read_points(output, where, "load")]

    def window(self, corner, clock):
        """A rising D one guard band after the CTL fall, so that sn rests at the vvss level for most of the window."""
        moment = (clock["ctl_fall1"] - clock["clk_rise1"]) * 1e9 + GUARD
        return self.run(window_deck(corner, self.cells, self.wire, moment, tail(clock)), corner, "window_rise",
                        WINDOW_FIGURES, f"D rise in the window at {corner.name}")

    def stage(self, corner, stage):
        return self.run(stage_deck(corner, self.cells, stage), corner, "output_stage",
                        ["charge", "charge_qi", "q_end"], f"output stage at {corner.name}")

    def long(self, corner):
        result = self.run(long_deck(corner, self.cells, self.wire), corner, "long_high", LONG_FIGURES,
                          f"long high phase at {corner.name}")
        return {f"d_{group}": max(result[f"err_{group}{index}"] for index in range(REGISTERS // 2))
                for group in ("low", "high")}

    def latest_flag(self, corner, edge, clock):
        """The latest edge that still raises a full flag, then the edge in the middle of the window that it
        closes at the D pin, halfway from the CTL fall."""
        opening = (clock["ctl_fall1"] - clock["clk_rise1"]) * 1e9
        what = f"the full flag of D {edge} at {corner.name}"
        points = self.search(corner, clock, edge, True, "late", opening + GUARD, HALF, EDGE_STEPS,
                             opening + GUARD)

        def single(moment, name="late_end"):
            return self.search(corner, clock, edge, True, name, moment, moment, 0, moment)[0]

        test = replay(points[1:], single, lambda point: flag_of(point, corner), what)
        _, late = bisect(test, opening + GUARD, HALF, EDGE_STEPS, what, (flag_of(points[0], corner), points[0]))
        middle = single((opening + late["d_edge"] * 1e9 - rise_time()) / 2, "middle")
        if not flag_of(middle, corner):
            raise MarginError(f"{what} in the middle of the window gives no full flag")
        require(middle, ["errn_fall"], f"{what} in the middle of the window")
        if not kept(late, edge, corner):
            raise MarginError(f"latest {what} ({late['d_edge'] * 1e9 - rise_time():.3f} ns) is not captured")
        require(late, ["err_flag", "sn_cross", "qi_cross", "q_cross"], f"latest {what}")
        return middle, late

    def setup(self, corner, edge, clock):
        """Shortest time from the sn and the Q crossing to the CKL fall at which a new D is kept, CTL high."""
        ckl_fall = (clock["ckl_fall1"] - clock["clk_rise1"]) * 1e9
        early, late = ckl_fall - SETUP_SPAN, ckl_fall + SETUP_SPAN
        what = f"capture of D {edge} with CTL high at {corner.name}"
        points = self.search(corner, clock, edge, False, "setup", early, late, SETUP_STEPS)

        def single(moment):
            return self.search(corner, clock, edge, False, "setup_end", moment, moment, 0, moment)[0]

        test = replay(points, single, lambda point: kept(point, edge, corner), what)
        _, result = bisect(test, early, late, SETUP_STEPS, what)
        require(result, [f"{node}_cross" for node in SETUP_NODES], what)
        return {node: (result["ckl_fall"] - result[f"{node}_cross"]) * 1e9 for node in SETUP_NODES}


def tail(clock):
    """ns from the CLK fall to the end of a single-cycle run."""
    return (max(clock["ckl_fall1"], clock["pck_fall1"]) - clock["clk_fall1"]) * 1e9 + SETTLE


def slow_corner(corner_list):
    found = [corner for corner in corner_list if corner.process == SLOW]
    if len(found) != 1:
        raise MarginError(f"{len(found)} corners of process {SLOW}; the largest Q load is found at exactly one")
    return found[0]


def on_time(clock, corner):
    """The on-time data changes must come while the latch is closed, or Q follows them early."""
    for cycle in (0, 1):
        change = rise_time(cycle + 1) - ON_TIME
        closing = clock[f"ckl_fall{cycle}"] * 1e9
        if closing >= change:
            raise MarginError(f"clock run at {corner.name}: CKL falls at {closing:.3f} ns, after the on-time "
                              f"data change at {change:.3f} ns")


def flag_of(result, corner):
    return result["err_peak"] > FLAG * corner.vdd


def kept(result, edge, corner):
    return (result["q_end"] > corner.vdd / 2) == (edge == "rise")


def measure(corner_list, cells, wire, out, pool, stage):
    """The slow corner's load sweep is the longest run and goes first, then the clock runs that place every
    search, then the other sweeps, so that the short runs come last."""
    bench = Bench(cells, wire, out)
    slow = slow_corner(corner_list)
    sweeps = {slow.name: pool.submit(bench.loads, slow, True)}
    clocks = {corner.name: pool.submit(bench.clock, corner) for corner in corner_list}
    thresholds = {corner.name: pool.submit(bench.threshold, corner) for corner in corner_list}
    for corner in corner_list:
        if corner is not slow:
            sweeps[corner.name] = pool.submit(bench.loads, corner, False)
    chains, setups, windows = {}, {}, {}
    for corner in corner_list:
        clock = clocks[corner.name].result()
        for edge in EDGES:
            chains[corner.name, edge] = pool.submit(bench.latest_flag, corner, edge, clock)
            setups[corner.name, edge] = pool.submit(bench.setup, corner, edge, clock)
        windows[corner.name] = pool.submit(bench.window, corner, clock)
    longs = {corner.name: pool.submit(bench.long, corner) for corner in corner_list}
    stages = {corner.name: pool.submit(bench.stage, corner, stage) for corner in corner_list}

    margins = []
    for corner in corner_list:
        margins += judge(corner, thresholds[corner.name].result(), clocks[corner.name].result(),
                         {edge: chains[corner.name, edge].result() for edge in EDGES},
                         {edge: setups[corner.name, edge].result() for edge in EDGES},
                         longs[corner.name].result())
    for corner in corner_list:
        margins += load_margins(corner.name, corner.vdd, sweeps[corner.name].result(), corner is slow)
    records = [window_rise(corner.name, windows[corner.name].result()) for corner in corner_list]
    records += [stage_record(corner.name, corner.vdd, stages[corner.name].result(), stage)
                for corner in corner_list]
    return margins, records


def run_bench(name, out, report, work, errors=()):
    """The frame of every bench script: the run folder, a pool sized from the cores, the report, and one line
    for any failure. work(runs, pool) returns the report text."""
    begin = time.monotonic()
    count = workers()
    pool = ThreadPoolExecutor(max_workers=count)
    try:
        text = work(prepare_folder(Path(out, "runs")), pool)
        write_texts({Path(out, report): text})
    except (MarginError, CharacterisationError, OutputError, *errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    finally:
        pool.shutdown(cancel_futures=True)
    print(text, end="")
    print(f"{name}: {time.monotonic() - begin:.0f} s with {count} workers")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="margins", description="detector, clock and Q load margins of one cluster")
    parser.add_argument("netlists", help="folder with zr_idff_1.spice and zr_eclk_1.spice")
    parser.add_argument("--out", default="build/margins")
    parser.add_argument("--limits", default=str(LIMITS))
    arguments = parser.parse_args(argv)

    def work(runs, pool):
        cells = netlists(arguments.netlists)
        stage = output_stage(cells.idff)
        wire = wire_capacitance(tech_lef(), WIRE)
        margins, records = measure(corners(arguments.limits), cells, wire, runs, pool, stage)
        lines = [f"# Written by benches/margins.py from {arguments.netlists}; do not edit.",
                 f"netlists {arguments.netlists} wire={wire * 1e15:.3f}fF"]
        lines += [margin.line() for margin in margins] + [record.line() for record in records]
        lines.append(f"summary margins={len(margins)} missed={sum(not margin.met for margin in margins)}")
        return "\n".join(lines) + "\n"

    return run_bench("margins", arguments.out, "margins.txt", work)


if __name__ == "__main__":
    sys.exit(main())
