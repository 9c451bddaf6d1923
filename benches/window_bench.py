#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

# The bench runs straight from the work tree, where the package is not installed.
ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.margins import (CLOCK_TAIL, DOMINO_PINS, ECLK, FALSE_FLAG, FLAG, HALF, IDFF, LONG_HIGH,  # noqa: E402
                             LONG_MAX_STEP, MAX_STEP, ON_TIME, OPTIONS, PERIOD, Q_LOAD, RAMP, REGISTERS, START, STEP,
                             WIRE, MarginError, rise_time, tech_lef, wire_capacitance)
from zurin.characterise import CharacterisationError, corners  # noqa: E402
from zurin.output import OutputError, write_texts  # noqa: E402

TABLE = ROOT / "benches" / "window.toml"
LIMITS = ("front_limit", "opening", "end", "back_limit")

# ERR LOAD  pF besides the domino input, the max_capacitance of ERR in the Liberty views
ERR_LOAD = 0.006

# FIXED EDGES  ns after the CLK rise, one kind a register, first edge rising on registers 0 to 3
BORROWED = 0.05
LATE = 0.1  # past back_limit, still well before the latch closes
CYCLES = (1, 2, 3)  # cycle 0 settles, cycles 1 and 2 carry the edges, cycle 3 is quiet
SAMPLE_BEFORE = 0.6  # Q is read and each cycle's ERR peak ends this long before the next CLK rise
CAPTURE = 0.1  # of VDD, how near its rail Q must be

# GUARD BAND SEARCHES  ns after the CLK rise
RANGES = {"front": (0.1, 1.1), "back": (1.3, 2.45)}
SEARCH_STEPS = 9  # 2.0 ps on the front range, 2.2 ps on the back range
SEARCH_TAIL = CLOCK_TAIL  # past the CLK fall; ERR has fallen by then for every edge the window lets through
SEARCHES = [(edge, side, level) for edge in ("rise", "fall") for side in ("front", "back") for level in ("10", "90")]
LEVELS = {"10": FALSE_FLAG, "90": FLAG}
AGREE = 1e-3  # ns between a D crossing and the time it was placed at

RECORD = re.compile(r"^zurin window (\w+)((?: \w+=\S+)+)\s*$")


class WindowError(Exception):
    pass


@dataclass
class Window:
    front_limit: float  # ns after the CLK rise
    opening: float
    end: float
    back_limit: float

    def kind(self, moment):
        """What an edge at `moment` must do: flag inside the window, stay quiet outside the guard bands."""
        if self.opening <= moment <= self.end:
            return "flag"
        if moment <= self.front_limit or moment >= self.back_limit:
            return "quiet"
        return "guard"


@dataclass
class Edge:
    register: int
    name: str
    moment: float  # ns after the CLK rise of cycles 1 and 2
    guard: float = None  # ns after the CLK rise of cycle 3, inside a guard band, or None for a quiet cycle

    @property
    def first(self):
        return "rise" if self.register < REGISTERS // 2 else "fall"

    def at(self, cycle):
        """ns after the CLK rise of the cycle's edge, None in a quiet cycle."""
        return self.guard if cycle == 3 else self.moment

    def direction(self, cycle):
        """rise or fall, None in a quiet cycle. The edges alternate, starting with `first`."""
        if self.at(cycle) is None:
            return None
        return self.first if cycle % 2 else ("fall" if self.first == "rise" else "rise")

    def level_after(self, cycle):
        """D after the cycle, 1 for high."""
        start = 0 if self.first == "rise" else 1
        edges = sum(self.at(earlier) is not None for earlier in range(1, cycle + 1))
        return start if edges % 2 == 0 else 1 - start


# TABLE
def declared(path=TABLE, names=None):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise WindowError(f"cannot read {path}: {error}") from error
    names = names if names is not None else [corner.name for corner in corners()]
    if set(table) != set(names):
        raise WindowError(f"{path} declares {', '.join(sorted(table)) or 'no corner'}, "
                          f"the corners are {', '.join(sorted(names))}")
    windows = {}
    for name in names:
        entry = table[name]
        if set(entry) != set(LIMITS):
            raise WindowError(f"{path}: {name} needs exactly {', '.join(LIMITS)}")
        values = []
        for key in LIMITS:
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise WindowError(f"{path}: {name} {key} is not a number")
            values.append(value / 1000)
        if not 0 < values[0] < values[1] < values[2] < values[3] or values[3] + LATE >= HALF:
            raise WindowError(f"{path}: {name} limits must rise in the order {', '.join(LIMITS)}, "
                              f"between the CLK rise and {(HALF - LATE) * 1000:g} ps")
        windows[name] = Window(*values)
    return windows


def fixed_edges(window):
    inside = round((window.opening + window.end) / 2, 4)
    moments = [("on_time", -ON_TIME), ("borrowed", BORROWED), ("front_limit", window.front_limit),
               ("opening", window.opening), ("inside", inside), ("end", window.end),
               ("back_limit", window.back_limit), ("late", window.back_limit + LATE)]
    edges = [Edge(register, name, moment) for register, (name, moment) in enumerate(moments)]

    # Two registers take an edge in the middle of a guard band in cycle 3, which must be captured and may or
    # may not flag. The others stay quiet there.
    edges[2].guard = round((window.front_limit + window.opening) / 2, 4)
    edges[6].guard = round((window.end + window.back_limit) / 2, 4)
    return edges


def searches():
    """One guard band search a register: D edge, side of the window and ERR level."""
    return dict(enumerate(SEARCHES))


# DECK
def seconds(ns):
    return f"{ns * 1e-9:.9e}"


def level(corner, high):
    return f"{corner.vdd if high else 0.0:g}"


def edge_points(corner, start, edges):
    """PWL pairs for D that starts at `start` and toggles at each 50 % time in `edges` (ns)."""
    value = start
    points = [(0.0, value)]
    for moment in edges:
        points += [(moment - RAMP / 2, value), (moment + RAMP / 2, 1 - value)]
        value = 1 - value
    return " ".join(f"{seconds(moment)} {level(corner, high)}" for moment, high in points)


def fixed_run(corner, window):
    half = f"{corner.vdd / 2:g}"
    stop = rise_time(CYCLES[-1] + 1) - SAMPLE_BEFORE + MAX_STEP
    lines = []
    edges = fixed_edges(window)
    for edge in edges:
        moments = [rise_time(cycle) + edge.at(cycle) for cycle in CYCLES if edge.at(cycle) is not None]
        lines.append(f"alter @vd{edge.register}[pwl] = [ {edge_points(corner, int(edge.first == 'fall'), moments)} ]")
    lines.append(f"tran {STEP:g}n {stop:.6g}n 0 {MAX_STEP:g}n")
    for cycle in CYCLES:
        count = cycle + 1
        names = ["clk_rise", "clk_fall", "ctl_fall", "ctl_rise", "ckl_fall"]
        lines += [f"meas tran clk_rise when v(clk)={half} rise={count}",
                  f"meas tran clk_fall when v(clk)={half} fall={count}",
                  f"meas tran ctl_fall when v(ctl)={half} fall={count}",
                  f"meas tran ctl_rise when v(ctl)={half} rise={count}",
                  f"meas tran ckl_fall when v(ckl)={half} fall={count}",
                  echo("clock", [("cycle", str(cycle))], names)]
        begin = rise_time(cycle) - SAMPLE_BEFORE
        finish = rise_time(cycle + 1) - SAMPLE_BEFORE
        for edge in edges:
            register = edge.register
            measured = ["err_peak", "q_end"]
            lines += [f"meas tran err_peak max v(err{register}) from={begin:.6g}n to={finish:.6g}n",
                      f"meas tran q_end find v(q{register}) at={finish:.6g}n"]
            if edge.direction(cycle):
                lines.append(f"meas tran d_edge when v(d{register})={half} cross={cycle}")
                measured.append("d_edge")
            lines.append(echo("edge", [("register", str(register)), ("cycle", str(cycle))], measured))

    # D to ERR and CTL to ERR of the edge in the middle of the window, measured only when it flagged, so that
    # a missed edge is counted, never a failed measure. On cold slow silicon ERR can rise just after CTL.
    inside = next(edge for edge in edges if edge.name == "inside")
    for cycle in (1, 2):
        register = inside.register
        lines += [f"meas tran err_peak max v(err{register}) from={rise_time(cycle) - SAMPLE_BEFORE:.6g}n "
                  f"to={rise_time(cycle + 1) - SAMPLE_BEFORE:.6g}n",
                  f"if err_peak > {FLAG * corner.vdd:g}",
                  f"  meas tran d_edge when v(d{register})={half} cross={cycle}",
                  f"  meas tran err_rise when v(err{register})={half} rise=1 from=$&d_edge",
                  f"  meas tran ctl_rise when v(ctl)={half} rise=1 from=$&d_edge",
                  "  let later = ctl_rise",
                  "  if err_rise > ctl_rise",
                  "    let later = err_rise",
                  "  end",
                  f"  meas tran err_fall when v(err{register})={half} fall=1 from=$&later",
                  "  " + echo("delay", [("cycle", str(cycle))], ["d_edge", "err_rise", "ctl_rise", "err_fall"]),
                  "end"]
    lines.append("destroy all")
    return lines


def search_run(corner):
    half = f"{corner.vdd / 2:g}"
    stop = rise_time() + HALF + SEARCH_TAIL
    clock = rise_time()
    lines = []
    for register, (edge, side, level_name) in searches().items():
        early, late = RANGES[side]
        lines += [f"set low{register} = {seconds(clock + early)}", f"set high{register} = {seconds(clock + late)}"]

    def point(step, moment):
        body = []
        for register, (edge, _, _) in searches().items():
            start = int(edge == "fall")
            body += [f"let edge_start = {moment(register)} - {RAMP / 2 * 1e-9:g}",
                     f"let edge_end = {moment(register)} + {RAMP / 2 * 1e-9:g}",
                     f"alter @vd{register}[pwl] = [ 0 {level(corner, start)} $&edge_start {level(corner, start)} "
                     f"$&edge_end {level(corner, 1 - start)} ]"]
        body.append(f"tran {STEP:g}n {stop:.6g}n 0 {MAX_STEP:g}n")
        body += [f"meas tran clk_rise when v(clk)={half} rise=1", echo("search_clock", [("step", step)], ["clk_rise"])]
        for register in searches():
            body += [f"meas tran d_edge when v(d{register})={half} cross=1",
                     f"meas tran err_peak{register} max v(err{register}) from=$&d_edge to={stop:.6g}n",
                     echo("search", [("step", step), ("register", str(register)), ("moment", moment(register))],
                          ["d_edge", f"err_peak{register}"], {f"err_peak{register}": "err_peak"})]
        return body

    lines += point("low", lambda register: f"$low{register}") + ["destroy all"]
    lines += point("high", lambda register: f"$high{register}") + ["destroy all"]

    # Variables keep each range across plots; vectors die with each destroy.
    lines.append(f"repeat {SEARCH_STEPS}")
    for register in searches():
        lines += [f"  let next = ($low{register} + $high{register}) / 2", f'  set moment{register} = "$&next"']
    lines += ["  " + line for line in point("bisect", lambda register: f"$moment{register}")]
    for register, (edge, side, level_name) in searches().items():
        threshold = LEVELS[level_name] * corner.vdd
        reached, other = ("high", "low") if side == "front" else ("low", "high")
        lines += [f"  if err_peak{register} > {threshold:g}", f'    set {reached}{register} = "$moment{register}"',
                  "  else", f'    set {other}{register} = "$moment{register}"', "  end"]
    lines += ["  destroy all", "end"]
    return lines


def long_run(corner):
    half = f"{corner.vdd / 2:g}"
    stop = rise_time() + LONG_HIGH + 0.2
    lines = [f"alter @vclk[pulse] = [ 0 {corner.vdd:g} {START:g}n {RAMP:g}n {RAMP:g}n {LONG_HIGH - RAMP:g}n "
             f"{2 * stop:g}n ]"]
    lines += [f"alter @vd{register}[pwl] = [ 0 {level(corner, register >= REGISTERS // 2)} "
              f"1 {level(corner, register >= REGISTERS // 2)} ]" for register in range(REGISTERS)]
    lines += [f"tran {STEP:g}n {stop:.6g}n 0 {LONG_MAX_STEP:g}n",
              f"meas tran clk_rise when v(clk)={half} rise=1",
              f"meas tran clk_fall when v(clk)={half} fall=1",
              echo("long_clock", [], ["clk_rise", "clk_fall"])]
    for register in range(REGISTERS):
        lines += [f"meas tran err_peak max v(err{register}) from=$&clk_rise to=$&clk_fall",
                  echo("long", [("register", str(register))], ["err_peak"])]
    lines.append("destroy all")
    return lines


def echo(record, labels, names, renamed=None):
    renamed = renamed or {}
    items = [f"{key}={value}" for key, value in labels] + [f"{renamed.get(name, name)}=$&{name}" for name in names]
    return f'echo "zurin window {record} {" ".join(items)}"'


def deck_text(corner_list, windows, wire):
    lines = [f"* {IDFF} detection window, eight registers on {ECLK} with the loads of a full cluster",
             f"* Written by benches/window_bench.py from benches/window.toml; do not edit.",
             f".option {OPTIONS}",
             "vvdd vdd 0 {vdd}",
             "vclk clk 0 pulse(0 {vdd} " + f"{START:g}n {RAMP:g}n {RAMP:g}n {HALF - RAMP:g}n {PERIOD:g}n)",
             f"xclk clk ckl ctl pck vdd 0 {ECLK}"]

    # REGISTERS
    # RESET_B is tied high. Each ERR drives one 0.80/0.13 input of a first-level domino gate and ERR_LOAD.
    for register in range(REGISTERS):
        high = register >= REGISTERS // 2
        lines += [f"vd{register} d{register} 0 {'{vdd}' if high else '0'}",
                  f"x{register} d{register} ckl ctl vdd q{register} err{register} vdd 0 {IDFF}",
                  f"cq{register} q{register} 0 {Q_LOAD * 1e-12:.6e}",
                  f"xtree{register} 0 err{register} 0 0 sg13_lv_nmos w=0.80u l=0.13u ng=1",
                  f"cerr{register} err{register} 0 {ERR_LOAD * 1e-12:.6e}"]

    # The operating point leaves Q high whatever D is. sn is set for Q at the starting level of D.
    lines += [f".ic v(x{register}.sn)={'0' if register >= REGISTERS // 2 else '{vdd}'}" for register in range(REGISTERS)]

    # CLOCK LOADS  50 um of Metal2 on each clock net, and the CLK inputs of the three domino gates on PCK
    lines += [f"cwire_{net} {net} 0 {wire:.6e}" for net in ("ckl", "ctl", "pck")]
    for index in range(DOMINO_PINS):
        lines += [f"xfoot{index} 0 pck 0 0 sg13_lv_nmos w=2.00u l=0.13u ng=2",
                  f"xprecharge{index} vdd pck vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1"]

    # CONTROL
    # The supply tells the corner, and each corner has its own declared times.
    lines += [".control", "set num_threads=1", "let supply = @vvdd[dc]", "let known = 0"]
    for corner in corner_list:
        block = [f"let known = 1", f'echo "zurin window corner name={corner.name} supply=$&supply"']
        block += fixed_run(corner, windows[corner.name]) + search_run(corner) + long_run(corner)
        lines += [f"if abs(supply - {corner.vdd:g}) < 1e-6"] + ["  " + line for line in block] + ["end"]
    lines += ["if known = 0", '  echo "zurin window corner name=none supply=$&supply"', "end",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RESULTS
def records(text, where):
    """Each record line as (record, {name: text}), in order."""
    found = []
    for line in text.splitlines():
        if not line.startswith("zurin window"):
            continue
        match = RECORD.match(line.strip())
        if match is None:
            raise WindowError(f"{where}: cannot read {line.strip()!r}")
        items = {}
        for item in match.group(2).split():
            name, value = item.split("=", 1)
            if name in items:
                raise WindowError(f"{where}: {name} printed twice in {line.strip()!r}")
            items[name] = value
        found.append((match.group(1), items))
    return found


def number(items, name, where):
    if name not in items:
        raise WindowError(f"{where}: no {name}")
    text = items[name]
    try:
        value = float(text)
    except ValueError:
        raise WindowError(f"{where}: {name} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise WindowError(f"{where}: {name} is {text}, not a finite number")
    return value


def only(found, record, where, **labels):
    matches = [items for name, items in found if name == record
               and all(items.get(key) == value for key, value in labels.items())]
    what = " ".join([record] + [f"{key}={value}" for key, value in labels.items()])
    if len(matches) != 1:
        raise WindowError(f"{where}: {len(matches)} {what} lines, 1 expected")
    return matches[0]


def near(value, expected, name, where, agree=AGREE):
    if abs(value - expected) > agree:
        raise WindowError(f"{where}: {name} at {value:.4f} ns, placed at {expected:.4f} ns")


def check_corner(found, corner, where):
    names = [items.get("name") for record, items in found if record == "corner"]
    if names != [corner.name]:
        raise WindowError(f"{where}: the deck ran the corners {', '.join(map(str, names)) or 'none'}, "
                          f"expected {corner.name}")


def clock_cycles(found, where):
    """CLK, CTL and CKL edges of each cycle of the fixed run, ns; every edge between its cause and the next."""
    cycles = {}
    for cycle in CYCLES:
        items = only(found, "clock", where, cycle=str(cycle))
        times = {name: number(items, name, where) * 1e9
                 for name in ("clk_rise", "clk_fall", "ctl_fall", "ctl_rise", "ckl_fall")}
        near(times["clk_rise"], rise_time(cycle), f"CLK rise of cycle {cycle}", where)
        near(times["clk_fall"], rise_time(cycle) + HALF, f"CLK fall of cycle {cycle}", where)
        if not times["clk_rise"] < times["ctl_fall"] < times["clk_fall"] < times["ctl_rise"] < \
                times["ckl_fall"] < rise_time(cycle + 1):
            raise WindowError(f"{where}: cycle {cycle} has its clock edges out of order "
                              f"(CLK rise, CTL fall, CLK fall, CTL rise, CKL fall): "
                              + ", ".join(f"{name} {value:.1f}" for name, value in times.items()))
        cycles[cycle] = times
    return cycles


def judge_fixed(found, corner, window, where):
    """captured, missed and false flags of the fixed edges and the quiet cycle."""
    vdd = corner.vdd
    captured = True
    missed = []
    false = []
    for edge in fixed_edges(window):
        for cycle in CYCLES:
            what = f"register {edge.register} ({edge.name}) cycle {cycle}"
            items = only(found, "edge", where, register=str(edge.register), cycle=str(cycle))
            peak = number(items, "err_peak", f"{where}: {what}")
            q_end = number(items, "q_end", f"{where}: {what}")
            direction = edge.direction(cycle)
            kind = window.kind(edge.at(cycle)) if direction else "quiet"
            if direction:
                near(number(items, "d_edge", f"{where}: {what}") * 1e9, rise_time(cycle) + edge.at(cycle),
                     f"D of {what}", where)
            expected = edge.level_after(cycle) * vdd
            if abs(q_end - expected) > CAPTURE * vdd:
                captured = False
            label = f"{edge.name if cycle < 3 else 'guard band'} {direction}" if direction else \
                f"quiet cycle, register {edge.register}"
            if direction and kind == "flag" and not peak > FLAG * vdd:
                missed.append(label)
            if kind == "quiet" and peak > FALSE_FLAG * vdd:
                false.append(label)
    return captured, missed, false


def search_limits(found, corner, where):
    """Each search's final bracket (ns after the CLK rise), replayed from the steps that ngspice ran."""
    clock = number(only(found, "search_clock", where, step="low"), "clk_rise", where) * 1e9
    near(clock, rise_time(), "CLK rise of the search runs", where)
    steps = ["low", "high"] + ["bisect"] * SEARCH_STEPS
    limits = {}
    for register, (edge, side, level_name) in searches().items():
        lines = [items for record, items in found if record == "search" and items.get("register") == str(register)]
        what = f"{edge} {side} {level_name} % search"
        if [items.get("step") for items in lines] != steps:
            raise WindowError(f"{where}: the {what} ran the steps {[items.get('step') for items in lines]}, "
                              f"expected low, high and {SEARCH_STEPS} bisection steps")
        threshold = LEVELS[level_name] * corner.vdd
        early, late = (rise_time() + moment for moment in RANGES[side])
        low, high = early, late
        for index, items in enumerate(lines):
            moment = number(items, "moment", f"{where}: {what}") * 1e9
            expected = (early, late)[index] if index < 2 else (low + high) / 2
            near(moment, expected, f"step {index} of the {what}", where)
            near(number(items, "d_edge", f"{where}: {what}") * 1e9, moment, f"D of the {what}", where)
            reached = number(items, "err_peak", f"{where}: {what}") > threshold
            if index < 2:
                wanted = (index == 1) == (side == "front")
                if reached != wanted:
                    raise WindowError(f"{where}: the {what} range {RANGES[side][0]:.2f} to {RANGES[side][1]:.2f} ns "
                                      f"does not hold the limit")
                continue
            if reached == (side == "front"):
                high = moment
            else:
                low = moment
        limits[(edge, side, level_name)] = (low - rise_time(), high - rise_time())
    return limits


def guard_figures(limits):
    """Guard bands and width over both D edges, ns, each taken at the bracket end that widens the bands."""
    edges = ("rise", "fall")
    front = max(limits[(edge, "front", "90")][1] for edge in edges) - \
        min(limits[(edge, "front", "10")][0] for edge in edges)
    back = max(limits[(edge, "back", "10")][1] for edge in edges) - \
        min(limits[(edge, "back", "90")][0] for edge in edges)
    width = min(limits[(edge, "back", "90")][0] for edge in edges) - \
        max(limits[(edge, "front", "90")][1] for edge in edges)
    return front, back, width


def long_flags(found, corner, where):
    items = only(found, "long_clock", where)
    rise, fall = number(items, "clk_rise", where) * 1e9, number(items, "clk_fall", where) * 1e9
    near(rise, rise_time(), "CLK rise of the long run", where, RAMP)
    near(fall, rise_time() + LONG_HIGH, "CLK fall of the long run", where, RAMP)
    return sum(number(only(found, "long", where, register=str(register)), "err_peak", where) > FALSE_FLAG * corner.vdd
               for register in range(REGISTERS))


def delays(found, cycles, window, where):
    """D to ERR rising and CTL rising to ERR falling of the edge in the middle of the window, ps, named by the
    D edge of each cycle."""
    figures = {}
    inside = next(edge for edge in fixed_edges(window) if edge.name == "inside")
    for cycle in (1, 2):
        edge = inside.direction(cycle)
        lines = [items for record, items in found if record == "delay" and items.get("cycle") == str(cycle)]
        if len(lines) != 1:
            continue
        items = lines[0]
        values = {name: number(items, name, where) * 1e9 for name in ("d_edge", "err_rise", "ctl_rise", "err_fall")}
        near(values["ctl_rise"], cycles[cycle]["ctl_rise"], f"CTL rise of cycle {cycle}", where)
        if not values["d_edge"] < min(values["err_rise"], values["ctl_rise"]) or \
                not max(values["err_rise"], values["ctl_rise"]) < values["err_fall"]:
            raise WindowError(f"{where}: the ERR edges of cycle {cycle} are out of order")
        figures[f"d_to_err_{edge}_ps"] = (values["err_rise"] - values["d_edge"]) * 1000
        figures[f"ctl_to_err_{edge}_ps"] = (values["err_fall"] - values["ctl_rise"]) * 1000
    return figures


def judge(text, corner, window, where="run.log"):
    """The figures of one run of the deck, in print order."""
    found = records(text, where)
    check_corner(found, corner, where)
    cycles = clock_cycles(found, where)
    captured, missed, false = judge_fixed(found, corner, window, where)
    limits = search_limits(found, corner, where)
    front, back, width = guard_figures(limits)
    figures = {"captured": int(captured), "missed": len(missed), "false_flags": len(false),
               "guard_front_ps": front * 1000, "guard_back_ps": back * 1000, "width_ps": width * 1000,
               "false_flags_long": long_flags(found, corner, where)}
    for (edge, side, level_name), (low, high) in limits.items():
        figures[f"{side}_{level_name}_{edge}_ps"] = (low + high) / 2 * 1000
    figures.update(delays(found, cycles, window, where))
    notes = [f"missed: {label}" for label in missed] + [f"false flag: {label}" for label in false]
    return figures, notes


def post(environment=os.environ, table=TABLE):
    for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER"):
        if not environment.get(name):
            raise WindowError(f"{name} is not set")
    name = environment["SIGNOFF_CORNER"]
    try:
        corner = next((corner for corner in corners() if corner.name == name), None)
    except CharacterisationError as error:
        raise WindowError(str(error)) from error
    if corner is None:
        raise WindowError(f"corner {name} is not in the specification")
    log = Path(environment["SIGNOFF_DIR"], "run.log")
    try:
        text = log.read_text()
    except OSError as error:
        raise WindowError(f"cannot read {log}: {error}") from error
    return judge(text, corner, declared(table)[name], str(log))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="window_bench",
                                     description="the window bench: writes its deck, or judges one run of it")
    parser.add_argument("--deck", help="write the deck here")
    arguments = parser.parse_args(argv)
    try:
        if arguments.deck:
            text = deck_text(corners(), declared(), wire_capacitance(tech_lef(), WIRE))
            write_texts({Path(arguments.deck): text})
            return 0
        figures, notes = post()
    except (WindowError, MarginError, CharacterisationError, OutputError) as error:
        print(f"window_bench: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"window_bench: {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
