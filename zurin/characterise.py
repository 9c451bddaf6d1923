import argparse
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

from zurin.cells import GENERATORS
from zurin.function import Function, FunctionError
from zurin.netlist import NetlistError, read_subcircuit
from zurin.output import OutputError, prepare_folder, write_texts

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "zurin.limits.toml"

# TABLE GRID  input slew in ns (20 to 80 %), output load in pF
SLEWS = (0.008, 0.03, 0.1, 0.3, 0.8)
LOADS = (0.002, 0.008, 0.02, 0.05, 0.12)

# THRESHOLDS  shares of VDD, as in the kit Liberty
DELAY_THRESHOLD = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# TRANSIENT
RAMP_START = 0.1  # ns
SETTLE = 1.5  # ns after the ramp, plus SETTLE_PER_LOAD for each pF; a generator may ask for more
SETTLE_PER_LOAD = 40.0

# The leakage sample at the stop time must see a quiet cell. A supply current above QUIET_RATIO times
# the one before the edge, plus QUIET_FLOOR, means that a delay inside the cell is still running.
QUIET_RATIO = 10.0
QUIET_FLOOR = 1e-9  # A
MAX_STEP = 0.002  # ns
OPTIONS = "klu method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-12"

# CORNER LIBRARIES  by process, as the kit's corner files name their sections
SECTIONS = {
    "tt": {"MOSlv": "mos_tt", "MOShv": "mos_tt", "RES": "res_typ", "CAP": "cap_typ", "HBT": "hbt_typ", "DIO": "dio_tt"},
    "ss": {"MOSlv": "mos_ss", "MOShv": "mos_ss", "RES": "res_typ", "CAP": "cap_typ", "HBT": "hbt_typ", "DIO": "dio_ss"},
}
SUPPLIES = ("VDD", "VSS")
POINT = re.compile(r"^zurin point (\d+) (\d+)((?: \w+=\S*)*)\s*$")
STATE = re.compile(r"^zurin state (\d+) power=(\S*)\s*$")
FIELDS = ("delay", "transition", "supply", "input", "start", "end")
NGSPICE_ERROR = re.compile(r"\berror\b|failed!|interrupted|Timestep too small|no such vector|singular", re.I)


class CharacterisationError(Exception):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Arc:
    cell: str
    output: str
    pin: str
    pin_edge: str  # rise or fall at the input
    output_edge: str
    side: dict = field(default_factory=dict)
    shared: int = 1  # outputs moved by the same input edge, which share the cell's energy

    @property
    def name(self):
        side = "".join(f"_{name}{value}" for name, value in sorted(self.side.items()))
        return f"{self.pin}_{self.pin_edge}_{self.output}{side}"

    @property
    def when(self):
        return "&".join(name if value else f"!{name}" for name, value in sorted(self.side.items()))


def corners(path=LIMITS):
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacterisationError(f"cannot read {path}: {error}") from error
    found = []
    for entry in limits.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CharacterisationError(f"{path}: corner {entry.get('name', '?')} lacks {error}") from error
        if corner.process not in SECTIONS:
            raise CharacterisationError(f"{path}: corner {corner.name} has process {corner.process}, "
                                        f"which has no corner libraries here")
        found.append(corner)
    if not found:
        raise CharacterisationError(f"{path} names no corner")
    return found


@dataclass
class Latch:
    """A latch with active-low clear and an error flag. Q follows D while clock and window are high."""
    output: str
    data: str
    clock: str
    window: str
    clear: str
    flag: str
    loads: dict = field(default_factory=dict)  # pF grid of an output whose largest load is not the library's

    @property
    def inputs(self):
        return [self.data, self.clock, self.window, self.clear]

    @property
    def enable(self):
        return f"{self.clock}&{self.window}"


# SEQUENTIAL CELLS
# The latch models stay out of the generator modules, because the Makefile redraws every layout when one of
# those changes.
LATCHES = {
    # Q reaches the largest load of the Q load sweep at ss. ERR drives one input of the first tree level and
    # its wire, up to the load that the window bench puts on it, because a heavier ERR widens the back guard
    # band by about 10 ps for each fF at ss.
    "zr_idff_1": Latch("Q", "D", "CLK", "CTL", "RESET_B", "ERR",
                       {"Q": (0.002, 0.008, 0.02, 0.05, 0.1475), "ERR": (0.001, 0.002, 0.003, 0.0045, 0.006)}),
}


def has_liberty(generator):
    """The characteriser models combinational logic, and the latches of LATCHES. A cell with outputs and
    neither gets no Liberty view."""
    outputs = [pin for pin, direction in generator.PINS.items() if direction == "OUTPUT"]
    return not outputs or bool(getattr(generator, "FUNCTIONS", None)) or getattr(generator, "NAME", None) in LATCHES


def liberty_cells():
    return [name for name, generator in GENERATORS.items() if has_liberty(generator)]


def cell_view(name):
    """Inputs, outputs and functions of a registered cell; a cell without functions has no logic."""
    generator = GENERATORS[name]
    inputs = [pin for pin, direction in generator.PINS.items() if direction == "INPUT"]
    outputs = [pin for pin, direction in generator.PINS.items() if direction == "OUTPUT"]
    functions = {}
    for output, text in getattr(generator, "FUNCTIONS", {}).items():
        try:
            function = Function(text)
        except FunctionError as error:
            raise CharacterisationError(f"{name}: {error}") from error
        if output not in outputs:
            raise CharacterisationError(f"{name}: function for {output}, which is no output")
        stray = set(function.inputs) - set(inputs)
        if stray:
            raise CharacterisationError(f"{name}: function of {output} reads {', '.join(sorted(stray))}, which are no inputs")
        functions[output] = function
    if outputs and set(functions) != set(outputs):
        raise CharacterisationError(f"{name}: outputs without a function: {', '.join(sorted(set(outputs) - set(functions)))}")
    return inputs, outputs, functions


def arcs_of(name, inputs, functions):
    """Every input edge that moves an output, for every side state of the other inputs."""
    found = []
    for output, function in functions.items():
        for pin in inputs:
            others = [other for other in inputs if other != pin]
            for values in product((0, 1), repeat=len(others)):
                side = dict(zip(others, values))
                low = function({**side, pin: 0})
                high = function({**side, pin: 1})
                if low == high:
                    continue
                shared = sum(other({**side, pin: 0}) != other({**side, pin: 1}) for other in functions.values())
                for edge in ("rise", "fall"):
                    rising = (edge == "rise") == high
                    found.append(Arc(name, output, pin, edge, "rise" if rising else "fall", side, shared))
    return found


def timing_sense(arcs):
    """Liberty timing_sense of the arcs from one input to one output."""
    senses = {arc.pin_edge == arc.output_edge for arc in arcs}
    if len(senses) == 2:
        return "non_unate"
    return "positive_unate" if senses == {True} else "negative_unate"


def expected_ports(name):
    return list(GENERATORS[name].PINS) + list(SUPPLIES)


def ports(netlist, name):
    """Ports of a netlist whose subcircuit has the ports of the registered cell and whose every line is read."""
    try:
        return read_subcircuit(netlist, name, expected_ports(name) if name in GENERATORS else None).ports
    except NetlistError as error:
        raise CharacterisationError(str(error)) from error


# DECKS
def kit_path(*parts):
    return Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", *parts)


def kit_ngspice(folder):
    return kit_path("libs.tech", "ngspice", folder)


def header(corner, netlist, title):
    models = kit_ngspice("models")
    lines = [f"* {title}"]
    lines += [f".lib {models}/corner{kind}.lib {section}" for kind, section in SECTIONS[corner.process].items()]
    lines += [f".temp {corner.temp:g}", f'.include "{Path(netlist).resolve()}"', f".option {OPTIONS}"]
    return lines


def supplies(corner, names, suffix=""):
    return [f"v{port.lower()}{suffix} {port.lower()}{suffix} 0 {corner.vdd if port.upper() == 'VDD' else 0:g}"
            for port in names if port.upper() in SUPPLIES]


def ramp(corner, edge, slew):
    start = RAMP_START * 1e-9
    length = slew / (SLEW_HIGH - SLEW_LOW) * 1e-9
    low, high = (0.0, corner.vdd) if edge == "rise" else (corner.vdd, 0.0)
    return f"[ 0 {low:g} {start:.6e} {low:g} {start + length:.6e} {high:g} 1 {high:g} ]"


def settle(cell):
    return getattr(GENERATORS[cell], "SETTLE", SETTLE) if cell in GENERATORS else SETTLE


def stop_time(slew, load, settling=SETTLE):
    """End of the transient in ns for one table point."""
    return RAMP_START + slew / (SLEW_HIGH - SLEW_LOW) + settling + SETTLE_PER_LOAD * load


def check_quiet(point, where):
    """The supply current at the stop time must be back near the static current before the edge."""
    if abs(point["end"]) > QUIET_RATIO * abs(point["start"]) + QUIET_FLOOR:
        raise CharacterisationError(f"{where}: the cell still draws {abs(point['end']) * 1e9:.3g} nA at the stop "
                                    f"time, against {abs(point['start']) * 1e9:.3g} nA before the edge, so its "
                                    f"settling time is too short")


def sweep_deck(arc, corner, netlist, names, slews, loads):
    vdd = corner.vdd
    lines = header(corner, netlist, f"{arc.cell} {arc.name} at {corner.name}")
    lines.append(f"xdut {' '.join(port.lower() for port in names)} {arc.cell}")
    lines += supplies(corner, names)
    lines.append(f"vin {arc.pin.lower()} 0 pwl(0 0 1 0)")
    for name, value in sorted(arc.side.items()):
        lines.append(f"vside_{name.lower()} {name.lower()} 0 {vdd * value:g}")
    lines.append(f"cload {arc.output.lower()} 0 1f")

    trig = f"v({arc.pin.lower()}) val={vdd * DELAY_THRESHOLD:g} {arc.pin_edge}=1"
    out = f"v({arc.output.lower()})"
    first, last = (SLEW_LOW, SLEW_HIGH) if arc.output_edge == "rise" else (SLEW_HIGH, SLEW_LOW)
    lines += [".control", "set num_threads=1"]
    for row, slew in enumerate(slews):
        for column, load in enumerate(loads):
            stop = stop_time(slew, load, settle(arc.cell))
            lines += [
                f"alter @vin[pwl] = {ramp(corner, arc.pin_edge, slew)}",
                f"alter cload = {load * 1e-12:.6e}",
                f"tran {MAX_STEP / 2:g}n {stop:.6g}n 0 {MAX_STEP:g}n",
                f"meas tran delay trig {trig} targ {out} val={vdd * DELAY_THRESHOLD:g} {arc.output_edge}=1",
                f"meas tran transition trig {out} val={vdd * first:g} {arc.output_edge}=1 "
                f"targ {out} val={vdd * last:g} {arc.output_edge}=1",
                f"meas tran supply integ i(vvdd) from=0 to={stop:.6g}n",
                f"meas tran input integ i(vin) from=0 to={stop:.6g}n",
                f"meas tran start find i(vvdd) at={RAMP_START / 2:g}n",
                f"meas tran end find i(vvdd) at={stop - MAX_STEP:.6g}n",
                f'echo "zurin point {row} {column} stop={stop:.6g} '
                + " ".join(f"{name}=$&{name}" for name in FIELDS) + '"',
                "destroy all",
            ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck(cell, corner, netlist, names, inputs):
    lines = header(corner, netlist, f"{cell} leakage at {corner.name}")
    states = list(product((0, 1), repeat=len(inputs)))
    power = []
    for index, values in enumerate(states):
        suffix = f"_{index}"
        lines.append(f"xdut{suffix} {' '.join(port.lower() + suffix for port in names)} {cell}")
        lines += supplies(corner, names, suffix)
        terms = [f"{corner.vdd:g} * i(vvdd{suffix})"]
        for pin, value in zip(inputs, values):
            level = corner.vdd * value
            lines.append(f"vin_{pin.lower()}{suffix} {pin.lower()}{suffix} 0 {level:g}")
            terms.append(f"{level:g} * i(vin_{pin.lower()}{suffix})")
        power.append(f"let power{index} = -({' + '.join(terms)})")
    lines += [".control", "set num_threads=1", "op"] + power
    lines += [f'echo "zurin state {index} power=$&power{index}"' for index in range(len(states))]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", states


# RUNS
def spiceinit(folder):
    osdi = sorted(kit_ngspice("osdi").glob("*.osdi"))
    if not osdi:
        raise CharacterisationError("no compiled device models under $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"] + [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(deck, folder):
    """Run one deck in its own folder, one thread, and return its output; any ngspice error fails."""
    folder = Path(folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(deck)
        spiceinit(folder)
    except OSError as error:
        raise CharacterisationError(f"cannot write the run folder {folder}: {error}") from error
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), HOME=str(folder), PDK="ihp-sg13g2",
                       OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except OSError as error:
        raise CharacterisationError(f"{folder}: ngspice did not run: {error}") from error
    output = result.stdout + result.stderr
    try:
        (folder / "ngspice.log").write_text(output)
    except OSError as error:
        raise CharacterisationError(f"cannot write the run folder {folder}: {error}") from error
    errors = [line.strip() for line in output.splitlines() if NGSPICE_ERROR.search(line)]
    if result.returncode != 0:
        first = errors[0] if errors else "no error line in its output"
        raise CharacterisationError(f"{folder}: ngspice exited {result.returncode}: {first}")
    if errors:
        raise CharacterisationError(f"{folder}: {errors[0]}")
    return output


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise CharacterisationError(f"{where}: {text!r} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise CharacterisationError(f"{where}: {text!r} is not a finite number")
    return value


def read_points(output, rows, columns, where, fields=FIELDS):
    """The measures of every table point, exactly once each."""
    points = {}
    for line in output.splitlines():
        if not line.startswith("zurin point"):
            continue
        match = POINT.match(line)
        if match is None:
            raise CharacterisationError(f"{where}: cannot read {line!r}")
        key = (int(match.group(1)), int(match.group(2)))
        if key in points:
            raise CharacterisationError(f"{where}: point {key} printed twice")
        values = dict(item.split("=", 1) for item in match.group(3).split())
        missing = [name for name in ("stop",) + tuple(fields) if name not in values]
        if missing:
            raise CharacterisationError(f"{where}: point {key} lacks {', '.join(missing)}")
        points[key] = {name: number(values[name], f"{where}: point {key} {name}") for name in ("stop",) + tuple(fields)}
    expected = {(row, column) for row in range(rows) for column in range(columns)}
    if set(points) != expected:
        absent = sorted(expected - set(points))
        raise CharacterisationError(f"{where}: no measures for points {absent}")
    return points


def read_states(output, count, where):
    states = {}
    for line in output.splitlines():
        if not line.startswith("zurin state"):
            continue
        match = STATE.match(line)
        if match is None:
            raise CharacterisationError(f"{where}: cannot read {line!r}")
        states[int(match.group(1))] = number(match.group(2), f"{where}: state {match.group(1)}")
    if sorted(states) != list(range(count)):
        raise CharacterisationError(f"{where}: leakage of {count} states expected, {len(states)} printed")
    return [states[index] for index in range(count)]


# FIGURES  ns, pF, pJ and pW
def point_figures(point, arc, corner, load):
    vdd = corner.vdd
    stop = point["stop"] * 1e-9
    supply = -vdd * point["supply"]
    leakage = -vdd * (point["start"] * RAMP_START * 1e-9 + point["end"] * (stop - RAMP_START * 1e-9))
    energy = supply - leakage
    if arc.output_edge == "rise":
        energy -= load * 1e-12 * vdd * vdd

    # Outputs that switch together split the cell's energy, so a power report that adds up their arcs
    # counts it once.
    return {
        "delay": point["delay"] * 1e9,
        "transition": point["transition"] * 1e9,
        "energy": energy / arc.shared * 1e12,
        "supply_energy": supply * 1e12,
        "capacitance": abs(point["input"]) / vdd * 1e12,
    }


def sweep(arc, corner, netlist, folder, slews=SLEWS, loads=LOADS):
    names = ports(netlist, arc.cell)
    for pin in [arc.pin, arc.output, *arc.side]:
        if pin not in names:
            raise CharacterisationError(f"{netlist}: {arc.cell} has no port {pin}")
    output = run_ngspice(sweep_deck(arc, corner, netlist, names, slews, loads), folder)
    where = f"{arc.cell} {arc.name} at {corner.name}"
    points = read_points(output, len(slews), len(loads), where)
    for key, point in sorted(points.items()):
        check_quiet(point, f"{where}, point {key}")
    return [[point_figures(points[row, column], arc, corner, load) for column, load in enumerate(loads)]
            for row in range(len(slews))]


# FIGURE CHECKS  before any figure goes into a view
POINT_SIGNS = {"delay": True, "transition": True, "capacitance": True, "energy": False, "supply_energy": False}


def checked_figure(value, where, positive):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CharacterisationError(f"{where} is {value!r}, not a number")
    if not math.isfinite(value):
        raise CharacterisationError(f"{where} is {value}, not a finite number")
    if positive and not value > 0:
        raise CharacterisationError(f"{where} is {value:g}, not positive")
    return value


def check_grid(values, where):
    for index, value in enumerate(values):
        checked_figure(value, f"{where} {index}", True)
    if list(values) != sorted(set(values)):
        raise CharacterisationError(f"{where} is not in rising order: {values}")


def check_results(data, source):
    """Every figure of one corner's results is a finite number of its expected sign, and every table has the
    grid's shape; the first that is not stops the tool with the cell, corner, arc and figure."""
    try:
        corner = data["corner"]
        name = corner["name"]
        checked_figure(corner["vdd"], f"{source}: corner {name} vdd", True)
        checked_figure(corner["temp"], f"{source}: corner {name} temp", False)
        slews, loads = data["slews"], data["loads"]
        check_grid(slews, f"{source}: slew")
        check_grid(loads, f"{source}: load")
        thresholds = data["thresholds"]
        delay = checked_figure(thresholds["delay"], f"{source}: delay threshold", True)
        low, high = (checked_figure(share, f"{source}: slew threshold", True) for share in thresholds["slew"])
        if not 0 < low < delay < high < 1:
            raise CharacterisationError(f"{source}: thresholds slew {low:g} to {high:g} and delay {delay:g} are not "
                                        f"in rising order between 0 and 1")
        for cell, entry in data["cells"].items():
            where = f"{source}: {cell} at {name}"
            for output, figures in entry["outputs"].items():
                output_loads = figures.get("loads", loads)
                if "loads" in figures:
                    check_grid(output_loads, f"{where}, output {output}: load")
                for pin, arc in figures["arcs"].items():
                    edges = [edge for edge in ("rise", "fall") if edge in arc]
                    if not edges:
                        raise CharacterisationError(f"{where}, arc {pin} to {output} has no table")
                    for edge in edges:
                        table = arc[edge]
                        arc_where = f"{where}, arc {pin} to {output} {edge}"
                        if len(table) != len(slews) or any(len(row) != len(output_loads) for row in table):
                            raise CharacterisationError(f"{arc_where}: the table is not {len(slews)} by "
                                                        f"{len(output_loads)}")
                        for row, slew in zip(table, slews):
                            for point, load in zip(row, output_loads):
                                for figure, positive in POINT_SIGNS.items():
                                    checked_figure(point[figure], f"{arc_where}, slew {slew:g} ns load {load:g} pF: "
                                                   f"{figure}", positive)
            if "constraints" in entry:
                check_constraints(entry, where)
            for pin, edges in entry["capacitance"].items():
                for edge in ("rise", "fall"):
                    checked_figure(edges[edge], f"{where}, pin {pin}: {edge} capacitance", True)
            for state in entry["leakage"]:
                checked_figure(state["power"], f"{where}, state {state['when']}: leakage", True)
    except (KeyError, TypeError, ValueError) as error:
        raise CharacterisationError(f"{source}: missing or malformed entry {error}") from error


def check_constraints(entry, where):
    """Setup, hold, recovery and removal tables over constrained and related slews. A constraint may be
    negative, but must be a finite number."""
    slews = entry["constraint_slews"]
    check_grid(slews, f"{where}: constraint slew")
    for pin, related in entry["constraints"].items():
        for clock, kinds in related.items():
            for kind, edges in kinds.items():
                if not edges:
                    raise CharacterisationError(f"{where}, {kind} of {pin} to {clock} has no table")
                for edge, table in edges.items():
                    check_where = f"{where}, {kind} of {pin} {edge} to {clock}"
                    if len(table) != len(slews) or any(len(row) != len(slews) for row in table):
                        raise CharacterisationError(f"{check_where}: the table is not {len(slews)} by {len(slews)}")
                    for row, slew in zip(table, slews):
                        for figure, related_slew in zip(row, slews):
                            checked_figure(figure, f"{check_where}, slew {slew:g} ns related {related_slew:g} ns",
                                           False)


def worst_side(candidates):
    """Per table point, the side state with the longest delay, and its slew and energy."""
    if not candidates:
        raise CharacterisationError("no side state to choose from")
    rows = len(candidates[0]["table"])
    columns = len(candidates[0]["table"][0])
    table = []
    for row in range(rows):
        table.append([])
        for column in range(columns):
            slowest = max(candidates, key=lambda candidate: candidate["table"][row][column]["delay"])
            table[row].append(dict(slowest["table"][row][column], when=slowest["when"]))
    return table


def pin_capacitance(arcs, tables, point):
    """Rise and fall capacitance of each input at one table point, the largest over outputs and side states."""
    found = {}
    for arc, table in zip(arcs, tables):
        figure = table[point[0]][point[1]]["capacitance"]
        edges = found.setdefault(arc.pin, {})
        edges[arc.pin_edge] = max(edges.get(arc.pin_edge, figure), figure)
    for pin, edges in found.items():
        if set(edges) != {"rise", "fall"}:
            raise CharacterisationError(f"{pin} lacks a {'rise' if 'rise' not in edges else 'fall'} edge")
    return found


def characterise_cell(name, corner, netlist, folder, pool):
    """Start every run of one cell at one corner, and return the step that waits for them and gives the figures."""
    if name in LATCHES:
        # zurin.latch builds on this module, so it can only be imported once this one is loaded
        from zurin.latch import characterise_latch
        return characterise_latch(name, corner, netlist, folder, pool)

    inputs, outputs, functions = cell_view(name)
    result = {"inputs": inputs, "outputs": {}, "capacitance": {}, "leakage": []}
    if not functions:
        return lambda: (result, "no arcs")

    arcs = arcs_of(name, inputs, functions)
    futures = [pool.submit(sweep, arc, corner, netlist, Path(folder, arc.name)) for arc in arcs]
    deck, states = leakage_deck(name, corner, netlist, ports(netlist, name), inputs)
    leakage = pool.submit(run_ngspice, deck, Path(folder, "leakage"))

    def finish():
        tables = [future.result() for future in futures]
        for output, function in functions.items():
            result["outputs"][output] = {"function": function.text, "arcs": {}}
            for pin in inputs:
                mine = [(arc, table) for arc, table in zip(arcs, tables) if arc.output == output and arc.pin == pin]
                if not mine:
                    continue
                entry = {"sense": timing_sense([arc for arc, _ in mine])}
                for edge in ("rise", "fall"):
                    candidates = [{"when": arc.when, "table": table} for arc, table in mine if arc.output_edge == edge]
                    entry[edge] = worst_side(candidates)
                result["outputs"][output]["arcs"][pin] = entry

        result["capacitance"] = pin_capacitance(arcs, tables, (len(SLEWS) // 2, len(LOADS) // 2))

        powers = read_states(leakage.result(), len(states), f"{name} leakage at {corner.name}")
        for values, power in zip(states, powers):
            when = "&".join(pin if value else f"!{pin}" for pin, value in zip(inputs, values))
            result["leakage"].append({"when": when, "power": power * 1e12})
        points = len(arcs) * len(SLEWS) * len(LOADS)
        return result, f"{len(arcs)} arc runs, {points} table points, {len(result['leakage'])} leakage states"

    return finish


def workers():
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


def characterise(cells, corner_list, extracted, folder, progress=print):
    """Every run of every cell and corner goes to one pool first, so the workers stay busy across cells."""
    results = {corner.name: {"corner": corner.__dict__, "slews": list(SLEWS), "loads": list(LOADS),
                             "thresholds": {"delay": DELAY_THRESHOLD, "slew": [SLEW_LOW, SLEW_HIGH]}, "cells": {}}
               for corner in corner_list}
    for name in cells:
        ports(Path(extracted, f"{name}.spice"), name)
    pool = ThreadPoolExecutor(max_workers=workers())
    try:
        started = [(corner, name, characterise_cell(name, corner, Path(extracted, f"{name}.spice"),
                                                    Path(folder, corner.name, name), pool))
                   for corner in corner_list for name in cells]
        for corner, name, finish in started:
            cell, summary = finish()
            results[corner.name]["cells"][name] = cell
            progress(f"zurin.characterise: {name} at {corner.name}: {summary}")
    finally:
        pool.shutdown(cancel_futures=True)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="zurin.characterise")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--out", default="build/characterise")
    parser.add_argument("--corners", action="store_true", help="print the corner names and stop")
    parser.add_argument("--no-liberty", action="store_true", help="print the cells that have no Liberty view and stop")
    parser.add_argument("cells", nargs="*")
    arguments = parser.parse_args(argv)
    try:
        corner_list = corners(arguments.limits)
        if arguments.corners:
            print(" ".join(corner.name for corner in corner_list))
            return 0
        modelled = liberty_cells()
        if arguments.no_liberty:
            print(" ".join(name for name in GENERATORS if name not in modelled))
            return 0
        cells = arguments.cells or modelled
        unknown = [name for name in cells if name not in GENERATORS]
        if unknown:
            raise CharacterisationError(f"no generator for {', '.join(unknown)}")
        unmodelled = [name for name in cells if name not in modelled]
        if unmodelled:
            raise CharacterisationError(f"{', '.join(unmodelled)}: outputs without FUNCTIONS or a latch model, "
                                        f"so no Liberty view yet")
        for name in GENERATORS:
            if name not in modelled:
                print(f"zurin.characterise: {name} has outputs without FUNCTIONS or a latch model and gets no "
                      f"Liberty view yet")
        runs = prepare_folder(Path(arguments.out, "runs"))
        results = characterise(cells, corner_list, arguments.extracted, runs)
        for name, data in results.items():
            check_results(data, name)
        write_texts({Path(arguments.out, f"{name}.json"): json.dumps(data, indent=1) + "\n"
                     for name, data in results.items()})
    except (CharacterisationError, OutputError) as error:
        print(f"zurin.characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
