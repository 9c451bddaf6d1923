import math
import re
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from zurin.characterise import (DELAY_THRESHOLD, LATCHES, LOADS, SETTLE_PER_LOAD, SLEW_HIGH, SLEW_LOW, SLEWS,
                                CharacterisationError, header, number, ports, read_points, run_ngspice, supplies)
from zurin.cells import GENERATORS

# EDGES THAT SET THE STATE  ns, before the measured edge
SET_SLEW = 0.02
CLOCK_CLOSE = 0.2
DATA_CHANGE = 0.6
EDGE_START = 1.0  # ramp start of the measured edge
WINDOW_GAP = 0.5  # from the end of the CTL fall to the D edge
FLAG_HOLD = 2.5  # D edge to the CTL rise, plus SETTLE_PER_LOAD for each pF on ERR
SETTLE = 1.5
SETTLED = 0.01  # share of the mean supply current over the run left at its end

# Against the library's 2 ps, a 5 ps largest step moved no delay of the CLK to Q and D to ERR tables at tt by
# more than 0.2% and no slew by more than 1.5%, and ran those tables in less than half the time.
ARC_STEP = 0.005  # ns

# CONSTRAINTS  a bisection with a fixed number of steps over [EARLIEST, LATEST] ns of the constrained edge
CONSTRAINT_SLEWS = (0.008, 0.1, 0.8)
CONSTRAINT_LOAD = 0.008  # pF on Q
CLOSING_EDGE = 2.0  # ns, middle of the falling CLK
EARLIEST = -1.0
LATEST = 1.0
STEPS = 10
CHECK_STEP = 0.01  # ns, largest time step
KEPT = 0.1  # share of VDD: Q ends this close to its rail to count as kept or taken
PUSHOUT = 1.1  # the edge to Q delay at a before-clock limit, against the delay with the edge early
STEP_FIELDS = ("moment", "q_end", "q_high", "q_low")

# PIN CAPACITANCE  the library's middle slew and load
CAPACITANCE_SLEW = SLEWS[len(SLEWS) // 2]
CAPACITANCE_LOAD = LOADS[len(LOADS) // 2]
CAPACITANCE_FIRST = 0.5
CAPACITANCE_SECOND = 3.0
CAPACITANCE_STOP = 5.5

STORAGE = "sn"  # internal node at the inverse of Q, for the leakage states of a closed latch

STEP = re.compile(r"^zurin step (\w+) ((?:\w+=\S*\s*)*)$")
STATE = re.compile(r"^zurin state (\d+) power=(\S*) q=(\S*)\s*$")
CHARGE = re.compile(r"^zurin charge (\d+) away=(\S*) back=(\S*)\s*$")


def latch_of(name):
    """The latch model of a registered cell, whose pins must be the cell's."""
    if name not in LATCHES:
        raise CharacterisationError(f"{name} has no latch model")
    latch = LATCHES[name]
    generator = GENERATORS[name]
    inputs = [pin for pin, direction in generator.PINS.items() if direction == "INPUT"]
    outputs = [pin for pin, direction in generator.PINS.items() if direction == "OUTPUT"]
    if sorted(latch.inputs) != sorted(inputs) or sorted((latch.output, latch.flag)) != sorted(outputs):
        named = latch.inputs + [latch.output, latch.flag]
        raise CharacterisationError(f"{name}: the latch model names {', '.join(named)}, the cell has "
                                    f"{', '.join(inputs + outputs)}")
    return latch


def loads_of(latch, output):
    return latch.loads.get(output, LOADS)


# WAVEFORMS
def full_ramp(slew):
    """ns from rail to rail of a straight ramp with `slew` between the slew thresholds."""
    return slew / (SLEW_HIGH - SLEW_LOW)


def wave(corner, level, edges):
    """PWL points of an input that starts at `level` and takes (start in ns, new level, slew) in order."""
    points = [(0.0, level * corner.vdd)]
    for start, new, slew in edges:
        if start <= points[-1][0]:
            raise CharacterisationError(f"an edge at {start:g} ns starts before the one before it ends")
        points += [(start, level * corner.vdd), (start + full_ramp(slew), new * corner.vdd)]
        level = new
    points.append((1000.0, level * corner.vdd))
    return "[ " + " ".join(f"{time * 1e-9:.6e} {volts:g}" for time, volts in points) + " ]"


def opposite(edge):
    return "fall" if edge == "rise" else "rise"


def level_after(edge):
    return 1 if edge == "rise" else 0


# DECKS
@dataclass
class Event:
    """One table point: the input waves, and the measured input edge and output edge after it."""
    waves: dict  # pin: (initial level, [(start, level, slew)])
    pin: str
    pin_edge: str
    output: str
    output_edge: str
    start: float  # ns, ramp start of the measured edge
    stop: float
    second: tuple = ()  # (pin, pin_edge, output, output_edge, start) of a second measured edge in the same run


def deck_lines(latch, corner, netlist, names, cell, title, loads_on):
    lines = header(corner, netlist, f"{cell} {title} at {corner.name}")
    lines.append(f"xdut {' '.join(port.lower() for port in names)} {cell}")
    lines += supplies(corner, names)
    for pin in latch.inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)")
    for output in (latch.output, latch.flag):
        lines.append(f"c{output.lower()} {output.lower()} 0 {loads_on.get(output, 1e-3) * 1e-12:.6e}")
    return lines


def edge_measures(corner, pin, pin_edge, output, output_edge, start, stop, suffix=""):
    vdd = corner.vdd
    half = vdd * DELAY_THRESHOLD
    first, last = (SLEW_LOW, SLEW_HIGH) if output_edge == "rise" else (SLEW_HIGH, SLEW_LOW)
    begin = max(start - 0.01, 0.0)
    out = f"v({output.lower()})"
    return [
        f"meas tran delay{suffix} trig v({pin.lower()}) val={half:g} {pin_edge}=1 td={begin:.6g}n "
        f"targ {out} val={half:g} {output_edge}=1 td={begin:.6g}n",
        f"meas tran transition{suffix} trig {out} val={vdd * first:g} {output_edge}=1 td={begin:.6g}n "
        f"targ {out} val={vdd * last:g} {output_edge}=1 td={begin:.6g}n",
        f"meas tran supply{suffix} integ i(vvdd) from={begin:.6g}n to={stop:.6g}n",
        f"meas tran input{suffix} integ i(v{pin.lower()}) from={begin:.6g}n to={stop:.6g}n",
        f"meas tran start{suffix} find i(vvdd) at={begin:.6g}n",
    ]


EVENT_FIELDS = ("delay", "transition", "supply", "input", "start")


def event_deck(latch, corner, netlist, names, cell, title, events, other_loads):
    """Every table point of one arc in one ngspice process. events[row][column] is an Event with its load on
    the measured output, and other_loads holds those of the other output."""
    lines = deck_lines(latch, corner, netlist, names, cell, title, other_loads)
    lines += [".control", "set num_threads=1"]
    for row, columns in enumerate(events):
        for column, (event, load) in enumerate(columns):
            for pin in latch.inputs:
                level, edges = event.waves[pin]
                lines.append(f"alter @v{pin.lower()}[pwl] = {wave(corner, level, edges)}")
            lines.append(f"alter c{event.output.lower()} = {load * 1e-12:.6e}")
            lines.append(f"tran {ARC_STEP / 2:g}n {event.stop:.6g}n 0 {ARC_STEP:g}n")
            names_out = list(EVENT_FIELDS)
            if event.second:
                pin, pin_edge, output, output_edge, start = event.second
                lines += edge_measures(corner, event.pin, event.pin_edge, event.output, event.output_edge,
                                       event.start, start - 0.01)
                lines += edge_measures(corner, pin, pin_edge, output, output_edge, start, event.stop, "2")
                names_out += [name + "2" for name in EVENT_FIELDS]
            else:
                lines += edge_measures(corner, event.pin, event.pin_edge, event.output, event.output_edge,
                                       event.start, event.stop)
            lines.append(f"meas tran end find i(vvdd) at={event.stop - ARC_STEP:.6g}n")
            names_out.append("end")
            lines.append(f'echo "zurin point {row} {column} stop={event.stop:.6g} '
                         + " ".join(f"{name}=$&{name}" for name in names_out) + '"')
            lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_event_points(output, rows, columns, fields, where):
    return read_points(output, rows, columns, where, fields)


# FIGURES  ns, pF and pJ
def edge_figures(point, corner, load, output_edge, start, until, suffix=""):
    """Delay, slew, input charge and internal energy of one measured edge, the supply taken from just before
    the edge to `until` ns, less the current before the edge over that time and the load's C VDD^2."""
    vdd = corner.vdd
    begin = max(start - 0.01, 0.0)
    supply = -vdd * point["supply" + suffix]
    leakage = -vdd * point["start" + suffix] * (until - begin) * 1e-9
    energy = supply - leakage
    if output_edge == "rise":
        energy -= load * 1e-12 * vdd * vdd
    return {
        "delay": point["delay" + suffix] * 1e9,
        "transition": point["transition" + suffix] * 1e9,
        "energy": energy * 1e12,
        "supply_energy": supply * 1e12,
        "capacitance": abs(point["input" + suffix]) / vdd * 1e12,
    }


def run_events(latch, corner, netlist, folder, cell, title, events, other_loads):
    names = ports(netlist, cell)
    output = run_ngspice(event_deck(latch, corner, netlist, names, cell, title, events, other_loads), folder)
    where = f"{cell} {title} at {corner.name}"
    fields = list(EVENT_FIELDS)
    if events[0][0][0].second:
        fields += [name + "2" for name in EVENT_FIELDS]
    fields.append("end")
    points = read_event_points(output, len(events), len(events[0]), fields, where)
    for key, point in sorted(points.items()):
        check_settled(point, f"{where}, point {key}")
    return points


def check_settled(point, where):
    """The supply current at the stop time is below SETTLED of its mean over the run. A closed latch leaves
    internal stack nodes (between the tristate devices, and in the feedback stack) that creep to their level
    by subthreshold current for tens of ns, so the library's rule against the current before the edge would
    refuse every point, although that creep adds no measurable energy."""
    mean = abs(point["supply"] + point.get("supply2", 0.0)) / (point["stop"] * 1e-9)
    if abs(point["end"]) > SETTLED * mean:
        raise CharacterisationError(f"{where}: the cell still draws {abs(point['end']) * 1e9:.3g} nA at the stop "
                                    f"time, against a mean of {mean * 1e9:.3g} nA over the run, so its settling "
                                    f"time is too short")


# ARCS OF Q
def stop_after(start, slew, load, settle=SETTLE):
    return start + full_ramp(slew) + settle + SETTLE_PER_LOAD * load


def held(latch, **levels):
    """Waves of inputs that keep their level, overridden by `levels` given as (initial, edges)."""
    waves = {latch.data: (0, []), latch.clock: (1, []), latch.window: (1, []), latch.clear: (1, [])}
    waves.update(levels)
    return waves


def clock_event(latch, edge, slew, load):
    """The latch closes on the old level of D, D moves, and the rising clock opens the latch again."""
    old = 1 - level_after(edge)
    waves = held(latch, **{latch.data: (old, [(DATA_CHANGE, 1 - old, SET_SLEW)]),
                           latch.clock: (1, [(CLOCK_CLOSE, 0, SET_SLEW), (EDGE_START, 1, slew)])})
    return Event(waves, latch.clock, "rise", latch.output, edge, EDGE_START, stop_after(EDGE_START, slew, load))


def data_event(latch, edge, slew, load):
    old = 1 - level_after(edge)
    waves = held(latch, **{latch.data: (old, [(EDGE_START, 1 - old, slew)])})
    return Event(waves, latch.data, edge, latch.output, edge, EDGE_START, stop_after(EDGE_START, slew, load))


def clear_event(latch, slew, load):
    """Q high and the latch closed, as the clear moves only while the clock is low, and the clear falls."""
    waves = held(latch, **{latch.data: (1, []), latch.clock: (1, [(CLOCK_CLOSE, 0, SET_SLEW)]),
                           latch.clear: (1, [(EDGE_START, 0, slew)])})
    return Event(waves, latch.clear, "fall", latch.output, "fall", EDGE_START, stop_after(EDGE_START, slew, load))


# ARCS OF THE FLAG
def flag_event(latch, edge, slew, load):
    """The window opens with the latch open and no edge, D moves, and the window closes again. The D edge
    is measured to the rising flag and the window's rising edge to the falling flag."""
    old = 1 - level_after(edge)
    data = WINDOW_GAP + CLOCK_CLOSE + full_ramp(slew)
    closing = data + full_ramp(slew) + FLAG_HOLD + SETTLE_PER_LOAD * load
    waves = held(latch, **{latch.data: (old, [(data, 1 - old, slew)]),
                           latch.window: (1, [(CLOCK_CLOSE, 0, slew), (closing, 1, slew)])})
    return Event(waves, latch.data, edge, latch.flag, "rise", data, stop_after(closing, slew, load, FLAG_HOLD),
                 (latch.window, "rise", latch.flag, "fall", closing))


def table_of(points, events, corner, second=False):
    table = []
    for row, columns in enumerate(events):
        table.append([])
        for column, (event, load) in enumerate(columns):
            point = points[row, column]
            if second:
                figures = edge_figures(point, corner, load, event.second[3], event.second[4], event.stop, "2")
            else:
                until = event.second[4] - 0.01 if event.second else event.stop
                figures = edge_figures(point, corner, load, event.output_edge, event.start, until)
            table[-1].append(figures)
    return table


def arc_grid(make, latch, output, *arguments):
    return [[(make(latch, *arguments, slew, load), load) for load in loads_of(latch, output)] for slew in SLEWS]


def slowest(tables, whens):
    """Per table point, the run with the longest delay, with its slew and energy."""
    if not tables:
        raise CharacterisationError("no run to choose from")
    result = []
    for row in range(len(tables[0])):
        result.append([])
        for column in range(len(tables[0][0])):
            index = max(range(len(tables)), key=lambda which: tables[which][row][column]["delay"])
            result[-1].append(dict(tables[index][row][column], when=whens[index]))
    return result


# CONSTRAINTS
@dataclass
class Check:
    """A constraint of one edge of `pin` against the falling clock. `before` checks place the edge before the
    clock (setup, recovery) and need the new level taken, the others after it (hold, removal) and need the
    old level kept."""
    kind: str
    pin: str
    edge: str
    before: bool


def checks_of(latch):
    return [Check("setup_falling", latch.data, "rise", True), Check("setup_falling", latch.data, "fall", True),
            Check("hold_falling", latch.data, "rise", False), Check("hold_falling", latch.data, "fall", False),
            Check("recovery_falling", latch.clear, "rise", True), Check("removal_falling", latch.clear, "rise", False)]


def check_state(latch, check):
    """Initial levels and the Q levels that pass. A clear check starts cleared with D high, so a taken release
    raises Q."""
    if check.pin == latch.clear:
        initial = {latch.data: 1, latch.clock: 1, latch.window: 1, latch.clear: 0}
        taken, kept = 1, 0
    else:
        old = 1 - level_after(check.edge)
        initial = {latch.data: old, latch.clock: 1, latch.window: 1, latch.clear: 1}
        taken, kept = 1 - old, old
    return initial, (taken if check.before else kept)


def check_stop(slew, related):
    """SETTLE past the end of the latest ramp, rounded up to 0.1 ns: ngspice 45 gave up with a time step too
    small at some odd stop times."""
    stop = CLOSING_EDGE + max(LATEST + full_ramp(slew) / 2, full_ramp(related) / 2) + SETTLE
    return math.ceil(stop * 10 - 1e-9) / 10


def constraint_deck(latch, corner, netlist, names, cell, check, slew, related):
    """The ends of the range and then STEPS bisection steps in one ngspice process.

    A check before the clock passes when Q ends within KEPT of the new level and crosses half VDD within PUSHOUT
    times the delay that the edge gives at the late end of the range, so that an edge at the limit is slowed by
    a tenth at most. A check after the clock passes when Q stays within KEPT of the old level from the clock
    edge on.
    """
    vdd = corner.vdd
    half = vdd / 2
    initial, target = check_state(latch, check)
    stop = check_stop(slew, related)
    lines = deck_lines(latch, corner, netlist, names, cell, f"{check.kind} {check.pin} {check.edge} slew {slew:g} "
                       f"related {related:g}", {latch.output: CONSTRAINT_LOAD})
    clock_start = CLOSING_EDGE - full_ramp(related) / 2
    fixed = {pin: (level, []) for pin, level in initial.items()}
    fixed[latch.clock] = (1, [(clock_start, 0, related)])
    others = [f"alter @v{pin.lower()}[pwl] = {wave(corner, *fixed[pin])}" for pin in latch.inputs if pin != check.pin]

    old = initial[check.pin] * vdd
    new = level_after(check.edge) * vdd
    ramp = full_ramp(slew) * 1e-9
    toward = "-" if check.before else "+"
    q = f"v({latch.output.lower()})"
    point = [
        f"let edge_middle = {CLOSING_EDGE * 1e-9:.6e} {toward} ($moment)",
        f"let edge_start = edge_middle - {ramp / 2:.6e}",
        f"let edge_end = edge_middle + {ramp / 2:.6e}",
        f"alter @v{check.pin.lower()}[pwl] = [ 0 {old:g} $&edge_start {old:g} $&edge_end {new:g} 1 {new:g} ]",
        f"tran {CHECK_STEP / 2:g}n {stop:.6g}n 0 {CHECK_STEP:g}n",
        f"meas tran q_end find {q} at={stop - CHECK_STEP:.6g}n",
        f"meas tran q_high max {q} from={clock_start:.6g}n to={stop:.6g}n",
        f"meas tran q_low min {q} from={clock_start:.6g}n to={stop:.6g}n",
    ]
    fields = "moment=$moment q_end=$&q_end q_high=$&q_high q_low=$&q_low"
    if check.before:
        point += ["let deadline = edge_middle + $pushout", f"meas tran q_at find {q} at=$&deadline"]
        fields += " q_at=$&q_at"
        if target:
            passes = f"(q_end > {(1 - KEPT) * vdd:g}) & (q_at > {half:g})"
        else:
            passes = f"(q_end < {KEPT * vdd:g}) & (q_at < {half:g})"
    elif target:
        passes = f"(q_end > {(1 - KEPT) * vdd:g}) & (q_low > {(1 - KEPT) * vdd:g})"
    else:
        passes = f"(q_end < {KEPT * vdd:g}) & (q_high < {KEPT * vdd:g})"
    point.append(f'echo "zurin step $label {fields}"')

    lines += [".control", "set num_threads=1", f"set early = {EARLIEST * 1e-9:.6e}", f"set late = {LATEST * 1e-9:.6e}"]
    lines += others
    for label, moment in (("late", LATEST), ("early", EARLIEST)):
        lines += [f"set label = {label}", f"set moment = {moment * 1e-9:.6e}"]
        if check.before and label == "late":
            # The late end sets the reference delay before its own deadline is taken.
            lines += point[:5] + [f"meas tran q_cross when {q}={half:g} {'rise' if target else 'fall'}=1 "
                                  f"td=$&edge_start", f"let pushout = {PUSHOUT:g} * (q_cross - edge_middle)",
                                  'set pushout = "$&pushout"'] + point[5:]
        else:
            lines += point
        lines.append("destroy all")

    # The later the edge after the clock, or the earlier before it, the easier the check, so a step that
    # passes moves the late end down.
    lines += ["set label = step", f"repeat {STEPS}", "let next = ($early + $late) / 2", 'set moment = "$&next"']
    lines += point + [f"if {passes}", '  set late = "$moment"', "else", '  set early = "$moment"', "end",
                      "destroy all", "end", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def judge_step(step, target, before, vdd):
    if before:
        if target:
            return step["q_end"] > (1 - KEPT) * vdd and step["q_at"] > vdd / 2
        return step["q_end"] < KEPT * vdd and step["q_at"] < vdd / 2
    if target:
        return step["q_end"] > (1 - KEPT) * vdd and step["q_low"] > (1 - KEPT) * vdd
    return step["q_end"] < KEPT * vdd and step["q_high"] < KEPT * vdd


def read_steps(output, where):
    steps = []
    for line in output.splitlines():
        if not line.startswith("zurin step"):
            continue
        match = STEP.match(line)
        if match is None:
            raise CharacterisationError(f"{where}: cannot read {line!r}")
        values = dict(item.split("=", 1) for item in match.group(2).split())
        missing = [name for name in STEP_FIELDS if name not in values]
        if missing:
            raise CharacterisationError(f"{where}: a step lacks {', '.join(missing)}")
        steps.append((match.group(1), {name: number(text, f"{where}: {name}") for name, text in values.items()}))
    return steps


def bisection(steps, target, before, vdd, where):
    """The constraint in ns from the printed steps: the late end passes, the early end fails, and every step
    lies where the bisection puts it."""
    if before and any("q_at" not in step for _, step in steps):
        raise CharacterisationError(f"{where}: a step before the clock lacks q_at")
    if len(steps) != STEPS + 2 or [label for label, _ in steps[:2]] != ["late", "early"]:
        raise CharacterisationError(f"{where}: {STEPS + 2} runs expected (both ends and {STEPS} steps), "
                                    f"{len(steps)} printed")
    if not judge_step(steps[0][1], target, before, vdd):
        raise CharacterisationError(f"{where}: fails at the late end of the range, {LATEST:g} ns")
    if judge_step(steps[1][1], target, before, vdd):
        raise CharacterisationError(f"{where}: still passes at the early end of the range, {EARLIEST:g} ns")
    early, late = EARLIEST, LATEST
    for label, step in steps[2:]:
        moment = (early + late) / 2
        if label != "step" or abs(step["moment"] * 1e9 - moment) > 1e-4:
            raise CharacterisationError(f"{where}: ngspice ran {step['moment'] * 1e9:.4f} ns where the bisection "
                                        f"asks for {moment:.4f} ns")
        if judge_step(step, target, before, vdd):
            late = moment
        else:
            early = moment
    return late


def constraint(latch, corner, netlist, folder, cell, check, slew, related):
    names = ports(netlist, cell)
    deck = constraint_deck(latch, corner, netlist, names, cell, check, slew, related)
    output = run_ngspice(deck, folder)
    where = f"{cell} {check.kind} {check.pin} {check.edge} at {corner.name}, slew {slew:g} related {related:g}"
    _, target = check_state(latch, check)
    return bisection(read_steps(output, where), target, check.before, corner.vdd, where)


# PIN CAPACITANCE
def capacitance_deck(latch, corner, netlist, names, cell, pin, states):
    """The pin leaves its resting level and comes back, once for each state of the other inputs."""
    lines = deck_lines(latch, corner, netlist, names, cell, f"{pin} capacitance",
                       {latch.output: CAPACITANCE_LOAD, latch.flag: CAPACITANCE_LOAD})
    rest = resting(latch, pin)
    lines += [".control", "set num_threads=1"]
    ramp = full_ramp(CAPACITANCE_SLEW)
    for index, state in enumerate(states):
        for other in latch.inputs:
            if other == pin:
                edges = [(CAPACITANCE_FIRST, 1 - rest, CAPACITANCE_SLEW), (CAPACITANCE_SECOND, rest, CAPACITANCE_SLEW)]
                lines.append(f"alter @v{other.lower()}[pwl] = {wave(corner, rest, edges)}")
            else:
                lines.append(f"alter @v{other.lower()}[pwl] = {wave(corner, state[other], [])}")
        first = CAPACITANCE_FIRST - 0.01
        second = CAPACITANCE_SECOND - 0.01
        lines += [f"tran {ARC_STEP / 2:g}n {CAPACITANCE_STOP:g}n 0 {ARC_STEP:g}n",
                  f"meas tran away integ i(v{pin.lower()}) from={first:g}n to={second:g}n",
                  f"meas tran back integ i(v{pin.lower()}) from={second:g}n to={CAPACITANCE_STOP - ramp:g}n",
                  f'echo "zurin charge {index} away=$&away back=$&back"', "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def resting(latch, pin):
    """The level an input rests at while the clock is stopped low: the window closed, the clear released."""
    return 1 if pin in (latch.window, latch.clear) else 0


def capacitance_states(latch, pin):
    """States of the other inputs. The window stays closed unless it is the pin, because a window held open
    charges the virtual ground from leakage."""
    others = [other for other in latch.inputs if other != pin and other != latch.window]
    states = []
    for values in product((0, 1), repeat=len(others)):
        state = dict(zip(others, values))
        if pin != latch.window:
            state[latch.window] = 1
        states.append(state)
    return states


def pin_charge(latch, corner, netlist, folder, cell, pin):
    states = capacitance_states(latch, pin)
    deck = capacitance_deck(latch, corner, netlist, ports(netlist, cell), cell, pin, states)
    output = run_ngspice(deck, folder)
    vdd = corner.vdd
    where = f"{cell} {pin} capacitance at {corner.name}"
    found = {}
    for line in output.splitlines():
        if line.startswith("zurin charge"):
            match = CHARGE.match(line)
            if match is None:
                raise CharacterisationError(f"{where}: cannot read {line!r}")
            found[int(match.group(1))] = [abs(number(text, where)) / vdd * 1e12 for text in match.group(2, 3)]
    if sorted(found) != list(range(len(states))):
        raise CharacterisationError(f"{where}: charge of {len(states)} states expected, {len(found)} printed")
    return largest_charges(found.values(), "rise" if resting(latch, pin) == 0 else "fall")


def largest_charges(charges, away):
    """Capacitance of each edge, the largest over the states, from (away, back) pairs of each state."""
    charges = list(charges)
    if not charges:
        raise CharacterisationError("no state to take the capacitance from")
    return {away: max(pair[0] for pair in charges), opposite(away): max(pair[1] for pair in charges)}


# LEAKAGE
def leakage_states(latch):
    """Input states with the window closed, and the stored level where the latch is closed: (levels, Q)."""
    states = []
    for data, clock, clear in product((0, 1), repeat=3):
        levels = {latch.data: data, latch.clock: clock, latch.window: 1, latch.clear: clear}
        if not clear:
            states.append((levels, 0))
        elif clock:
            states.append((levels, data))
        else:
            states += [(levels, 0), (levels, 1)]
    return states


def leakage_when(latch, levels, stored):
    terms = [pin if levels[pin] else f"!{pin}" for pin in latch.inputs]
    if levels[latch.clear] and not levels[latch.clock]:
        terms.append(latch.output if stored else f"!{latch.output}")
    return "&".join(terms)


def leakage_deck(latch, corner, netlist, names, cell, states, storage):
    """One copy of the cell for each state. `storage` is the internal node at the inverse of Q, which a
    nodeset places where the latch is closed. The nodesets hold only if ngspice needs no gmin stepping, which
    it starts for several copies, so each state is run alone."""
    lines = header(corner, netlist, f"{cell} leakage at {corner.name}")
    power = []
    nodes = []
    for index, (levels, stored) in enumerate(states):
        suffix = f"_{index}"
        lines.append(f"xdut{suffix} {' '.join(port.lower() + suffix for port in names)} {cell}")
        lines += supplies(corner, names, suffix)
        terms = [f"{corner.vdd:g} * i(vvdd{suffix})"]
        for pin in latch.inputs:
            level = corner.vdd * levels[pin]
            lines.append(f"vin_{pin.lower()}{suffix} {pin.lower()}{suffix} 0 {level:g}")
            terms.append(f"{level:g} * i(vin_{pin.lower()}{suffix})")
        nodes += [f"v(xdut{suffix}.{storage})={corner.vdd * (1 - stored):g}",
                  f"v({latch.output.lower()}{suffix})={corner.vdd * stored:g}"]
        power.append(f"let power{index} = -({' + '.join(terms)})")
    lines.append(".nodeset " + " ".join(nodes))
    lines += [".control", "set num_threads=1", "op"] + power
    lines += [f'echo "zurin state {index} power=$&power{index} q=$&v({latch.output.lower()}_{index})"'
              for index in range(len(states))]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_leakage(output, states, vdd, where):
    found = {}
    for line in output.splitlines():
        if not line.startswith("zurin state"):
            continue
        match = STATE.match(line)
        if match is None:
            raise CharacterisationError(f"{where}: cannot read {line!r}")
        index = int(match.group(1))
        found[index] = (number(match.group(2), f"{where}: state {index}"), number(match.group(3), f"{where}: Q"))
    if sorted(found) != list(range(len(states))):
        raise CharacterisationError(f"{where}: leakage of {len(states)} states expected, {len(found)} printed")
    powers = []
    for index, (_, stored) in enumerate(states):
        power, q = found[index]
        if abs(q - stored * vdd) > KEPT * vdd:
            raise CharacterisationError(f"{where}: state {index} settled with Q at {q:.3f} V, not at the stored "
                                        f"level {stored}")
        powers.append(power)
    return powers


# THE CELL
def characterise_latch(name, corner, netlist, folder, pool):
    """Start every run of a latch cell at one corner, and return the step that waits for them."""
    latch = latch_of(name)
    folder = Path(folder)
    flag_loads = loads_of(latch, latch.flag)
    runs = {}

    def start(key, title, events, other_loads):
        runs[key] = (events, pool.submit(run_events, latch, corner, netlist, Path(folder, key), name, title, events,
                                         other_loads))

    for edge in ("rise", "fall"):
        start(f"clock_{edge}", f"{latch.clock} to {latch.output} {edge}",
              arc_grid(clock_event, latch, latch.output, edge), {latch.flag: flag_loads[0]})
        start(f"data_{edge}", f"{latch.data} to {latch.output} {edge}",
              arc_grid(data_event, latch, latch.output, edge), {latch.flag: flag_loads[0]})
        start(f"flag_{edge}", f"{latch.data} {edge} to {latch.flag}",
              arc_grid(flag_event, latch, latch.flag, edge), {latch.output: loads_of(latch, latch.output)[0]})
    start("clear", f"{latch.clear} to {latch.output}", arc_grid(clear_event, latch, latch.output),
          {latch.flag: flag_loads[0]})

    constraints = []
    for check in checks_of(latch):
        for slew, related in product(CONSTRAINT_SLEWS, CONSTRAINT_SLEWS):
            key = f"{check.kind}_{check.pin}_{check.edge}_{slew:g}_{related:g}"
            constraints.append((check, slew, related, pool.submit(constraint, latch, corner, netlist,
                                                                   Path(folder, key), name, check, slew, related)))
    charges = {pin: pool.submit(pin_charge, latch, corner, netlist, Path(folder, f"capacitance_{pin}"), name, pin)
               for pin in latch.inputs}
    states = leakage_states(latch)
    names = ports(netlist, name)
    leakage = [pool.submit(run_ngspice, leakage_deck(latch, corner, netlist, names, name, [state], STORAGE),
                           Path(folder, f"leakage_{index}")) for index, state in enumerate(states)]

    def finish():
        tables = {}
        for key, (events, future) in runs.items():
            points = future.result()
            tables[key] = table_of(points, events, corner)
            if events[0][0][0].second:
                tables[key + "_window"] = table_of(points, events, corner, second=True)

        data_when = f"{latch.clock}&{latch.window}&{latch.clear}"
        flag_when = f"{latch.clock}&!{latch.window}&{latch.clear}"
        outputs = {
            latch.output: {
                "function": "IQ",
                "loads": list(loads_of(latch, latch.output)),
                "arcs": {
                    latch.clock: {"type": "rising_edge", "sense": "non_unate",
                                  "rise": tables["clock_rise"], "fall": tables["clock_fall"]},
                    latch.data: {"type": "combinational", "sense": "positive_unate", "when": data_when,
                                 "rise": tables["data_rise"], "fall": tables["data_fall"]},
                    latch.clear: {"type": "clear", "sense": "positive_unate", "when": f"!{latch.clock}",
                                  "fall": tables["clear"]},
                },
            },
            latch.flag: {
                "loads": list(flag_loads),
                "arcs": {
                    latch.data: {"type": "combinational", "sense": "non_unate", "when": flag_when,
                                 "rise": slowest([tables["flag_rise"], tables["flag_fall"]],
                                                 [f"{latch.data} rising", f"{latch.data} falling"])},
                    latch.window: {"type": "combinational", "sense": "negative_unate",
                                   "fall": slowest([tables["flag_rise_window"], tables["flag_fall_window"]],
                                                   [f"after {latch.data} rising", f"after {latch.data} falling"])},
                },
            },
        }

        found = {}
        size = len(CONSTRAINT_SLEWS)
        for check, slew, related, future in constraints:
            value = future.result()
            entry = found.setdefault(check.pin, {}).setdefault(latch.clock, {}).setdefault(check.kind, {})
            table = entry.setdefault(check.edge, [[None] * size for _ in range(size)])
            table[CONSTRAINT_SLEWS.index(slew)][CONSTRAINT_SLEWS.index(related)] = value

        capacitance = {pin: future.result() for pin, future in charges.items()}
        powers = [read_leakage(future.result(), [state], corner.vdd, f"{name} leakage in state {index} at "
                               f"{corner.name}")[0] for index, (state, future) in enumerate(zip(states, leakage))]
        result = {
            "inputs": latch.inputs,
            "latch": {"enable": latch.enable, "data_in": latch.data, "clear": f"!{latch.clear}"},
            "clock": latch.clock,
            "outputs": outputs,
            "constraint_slews": list(CONSTRAINT_SLEWS),
            "constraints": found,
            "capacitance": capacitance,
            "leakage": [{"when": leakage_when(latch, levels, stored), "power": power * 1e12}
                        for (levels, stored), power in zip(states, powers)],
        }
        points = sum(len(events) * len(events[0]) for events, _ in runs.values())
        return result, (f"{len(runs)} arc runs, {points} table points, {len(constraints)} constraint searches, "
                        f"{len(states)} leakage states")

    return finish
