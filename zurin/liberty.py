import argparse
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from zurin.cells import GENERATORS
from zurin.characterise import CharacterisationError, check_results, liberty_cells
from zurin.output import OutputError, write_texts

FILLERS = {"CORE SPACER"}


class LibertyError(Exception):
    pass


# READING
@dataclass
class Group:
    kind: str
    args: list
    attributes: list = field(default_factory=list)  # (name, value) with value a string or a list
    groups: list = field(default_factory=list)

    def get(self, name, default=None):
        for key, value in self.attributes:
            if key == name:
                return value
        return default

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, name):
        for group in self.children(kind):
            if group.args and group.args[0] == name:
                return group
        return None


LEXER = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+))', re.S)


def tokens(text, where):
    text = text.replace("\\\n", " ")
    position = 0
    found = []
    while position < len(text):
        match = LEXER.match(text, position)
        if match is None:
            if text[position:].strip():
                raise LibertyError(f"{where}: cannot read {text[position:position + 30]!r}")
            break
        position = match.end()
        if match.group(1):
            continue
        if match.group(2):
            found.append(("string", match.group(2)[1:-1]))
        elif match.group(3):
            found.append(("mark", match.group(3)))
        elif match.group(4):
            found.append(("word", match.group(4)))
    return found


def parse(text, where="Liberty"):
    items = tokens(text, where)
    position = 0

    def expect(mark):
        nonlocal position
        if position >= len(items) or items[position] != ("mark", mark):
            got = items[position][1] if position < len(items) else "the end"
            raise LibertyError(f"{where}: expected {mark!r}, found {got!r}")
        position += 1

    def statement(group):
        nonlocal position
        kind, name = items[position]
        if kind != "word":
            raise LibertyError(f"{where}: expected a name, found {name!r}")
        position += 1
        if position < len(items) and items[position] == ("mark", ":"):
            position += 1
            if position >= len(items) or items[position][0] == "mark":
                raise LibertyError(f"{where}: {name} has no value")
            value = items[position][1]
            position += 1
            expect(";")
            group.attributes.append((name, value))
            return
        expect("(")
        args = []
        while position < len(items) and items[position] != ("mark", ")"):
            token_kind, value = items[position]
            if token_kind != "mark":
                args.append(value)
            elif value != ",":
                raise LibertyError(f"{where}: unexpected {value!r} in the arguments of {name}")
            position += 1
        expect(")")
        if position < len(items) and items[position] == ("mark", "{"):
            position += 1
            child = Group(name, args)
            while position < len(items) and items[position] != ("mark", "}"):
                statement(child)
            expect("}")
            group.groups.append(child)
        else:
            expect(";")
            group.attributes.append((name, args))

    top = Group("file", [])
    while position < len(items):
        statement(top)
    libraries = top.children("library")
    if len(libraries) != 1:
        raise LibertyError(f"{where}: {len(libraries)} library groups, not one")
    return libraries[0]


def read(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error}") from error
    return parse(text, str(path))


def numbers(text, where):
    try:
        found = [float(item) for item in re.split(r"[,\s]+", text.strip()) if item]
    except ValueError:
        raise LibertyError(f"{where}: {text!r} holds a value that is no number") from None
    if not all(math.isfinite(item) for item in found):
        raise LibertyError(f"{where}: {text!r} holds a value that is not finite")
    return found


def table(group, where):
    """index_1, index_2 and the rows of a table group."""
    index_1 = numbers(" ".join(group.get("index_1", [])), f"{where} index_1")
    index_2 = numbers(" ".join(group.get("index_2", [])), f"{where} index_2")
    rows = [numbers(row, f"{where} values") for row in group.get("values", [])]
    if not index_1 or not index_2 or len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise LibertyError(f"{where}: the table is not {len(index_1)} by {len(index_2)}")
    return index_1, index_2, rows


def value(group, name, where):
    text = group.get(name)
    if text is None or isinstance(text, list):
        raise LibertyError(f"{where} has no {name}")
    return numbers(text, f"{where} {name}")[0]


# OWN CHECKS  limits at the edges of the tables
def check_limits(library):
    """max_transition and max_capacitance sit at the table edges, and no table slew passes max_transition."""
    errors = []
    name = library.args[0] if library.args else "library"
    try:
        limit = value(library, "default_max_transition", name)
    except LibertyError as error:
        return [str(error)]
    for cell in library.children("cell"):
        slews = {}
        for pin in cell.children("pin"):
            where = f"{cell.args[0]}/{pin.args[0]}"
            loads = []
            for timing in pin.children("timing"):
                related = timing.get("related_pin")
                for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    for group in timing.children(kind):
                        try:
                            index_1, index_2, rows = table(group, f"{where} {kind}")
                        except LibertyError as error:
                            errors.append(str(error))
                            continue
                        loads.append(index_2[-1])
                        slews.setdefault(related, []).append(index_1[-1])
                        if kind.endswith("transition"):
                            worst = max(max(row) for row in rows)
                            if worst > limit:
                                errors.append(f"{where} {kind} reaches {worst:g} ns, past max_transition {limit:g} ns")
            if loads:
                try:
                    found = value(pin, "max_capacitance", where)
                except LibertyError as error:
                    errors.append(str(error))
                    continue
                if found != max(loads) or len(set(loads)) != 1:
                    errors.append(f"{where} max_capacitance {found:g} pF is not the last load of its tables "
                                  f"({', '.join(f'{load:g}' for load in sorted(set(loads)))} pF)")
        for pin in cell.children("pin"):
            if pin.args[0] not in slews:
                continue
            where = f"{cell.args[0]}/{pin.args[0]}"
            try:
                found = value(pin, "max_transition", where)
            except LibertyError as error:
                errors.append(str(error))
                continue
            edges = slews[pin.args[0]]
            if found != max(edges) or len(set(edges)) != 1 or found > limit:
                errors.append(f"{where} max_transition {found:g} ns is not the last slew of its tables "
                              f"({', '.join(f'{edge:g}' for edge in sorted(set(edges)))} ns) within {limit:g} ns")
    return errors


# WRITING
def cell_area(lef_folder, name):
    path = Path(lef_folder, f"{name}.lef")
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error}") from error
    match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M)
    if match is None:
        raise LibertyError(f"{path} has no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def figure(number):
    return f"{number:.6g}"


def template(kind, slews, loads):
    return f"{kind}_{len(slews)}x{len(loads)}"


def write_table(lines, kind, slews, loads, rows, key, indent, name=None):
    pad = " " * indent
    name = name or template('energy' if kind.endswith('power') else 'delay', slews, loads)
    lines.append(f"{pad}{kind} ({name}) {{")
    lines.append(f'{pad}  index_1 ("{", ".join(figure(slew) for slew in slews)}");')
    lines.append(f'{pad}  index_2 ("{", ".join(figure(load) for load in loads)}");')
    body = [f'{pad}    "{", ".join(figure(point if key is None else point[key]) for point in row)}"' for row in rows]
    lines.append(f"{pad}  values ( \\")
    lines.append(", \\\n".join(body) + " \\")
    lines.append(f"{pad}  );")
    lines.append(f"{pad}}}")


def power_pins(lines):
    lines.append("    pg_pin (VDD) {")
    lines.append("      pg_type : primary_power;")
    lines.append("      voltage_name : VDD;")
    lines.append("    }")
    lines.append("    pg_pin (VSS) {")
    lines.append("      pg_type : primary_ground;")
    lines.append("      voltage_name : VSS;")
    lines.append("    }")


def input_pin(lines, pin, capacitance, slews, clock=False):
    lines.append(f"    pin ({pin}) {{")
    lines.append("      direction : input;")
    if clock:
        lines.append("      clock : true;")
    lines.append("      related_power_pin : VDD;")
    lines.append("      related_ground_pin : VSS;")
    lines.append(f"      capacitance : {figure((capacitance['rise'] + capacitance['fall']) / 2)};")
    lines.append(f"      rise_capacitance : {figure(capacitance['rise'])};")
    lines.append(f"      fall_capacitance : {figure(capacitance['fall'])};")
    lines.append(f"      max_transition : {figure(slews[-1])};")


def leakage_lines(lines, leakage):
    lines.append(f"    cell_leakage_power : {figure(sum(state['power'] for state in leakage) / len(leakage))};")
    for state in leakage:
        lines.append("    leakage_power () {")
        lines.append(f'      when : "{state["when"]}";')
        lines.append(f"      value : {figure(state['power'])};")
        lines.append("    }")


def write_latch(lines, name, cell, area, slews):
    """A latch with clear, its flag output and the constraints of its inputs against the clock."""
    latch = cell["latch"]
    clock = cell["clock"]
    constraint_slews = cell["constraint_slews"]
    lines.append(f"  cell ({name}) {{")
    lines.append(f"    area : {figure(area)};")
    leakage_lines(lines, cell["leakage"])
    power_pins(lines)
    lines.append("    latch (IQ, IQN) {")
    lines.append(f'      enable : "{latch["enable"]}";')
    lines.append(f'      data_in : "{latch["data_in"]}";')
    lines.append(f'      clear : "{latch["clear"]}";')
    lines.append("    }")
    for pin in cell["inputs"]:
        input_pin(lines, pin, cell["capacitance"][pin], slews, clock=pin == clock)
        for related, kinds in cell.get("constraints", {}).get(pin, {}).items():
            for kind, edges in kinds.items():
                lines.append("      timing () {")
                lines.append(f'        related_pin : "{related}";')
                lines.append(f"        timing_type : {kind};")
                for edge, rows in edges.items():
                    write_table(lines, f"{edge}_constraint", constraint_slews, constraint_slews, rows, None, 8,
                                constraint_template(constraint_slews))
                lines.append("      }")
        lines.append("    }")
    for output, entry in cell["outputs"].items():
        loads = entry["loads"]
        output_pin(lines, output, entry.get("function"), loads)
        output_arcs(lines, entry["arcs"], slews, loads)
    lines.append("  }")


def constraint_template(slews):
    return f"constraint_{len(slews)}x{len(slews)}"


def output_arcs(lines, arcs, slews, loads):
    """The timing and internal power groups of one output, and the end of its pin group. An arc is
    combinational unless it names its type, and holds the tables of the output edges that it has."""
    for pin, arc in arcs.items():
        lines.append("      timing () {")
        lines.append(f'        related_pin : "{pin}";')
        if "when" in arc:
            lines.append(f'        when : "{arc["when"]}";')
            lines.append(f'        sdf_cond : "{arc["when"]}";')
        lines.append(f"        timing_sense : {arc['sense']};")
        lines.append(f"        timing_type : {arc.get('type', 'combinational')};")
        for edge in ("rise", "fall"):
            if edge in arc:
                write_table(lines, f"cell_{edge}", slews, loads, arc[edge], "delay", 8)
                write_table(lines, f"{edge}_transition", slews, loads, arc[edge], "transition", 8)
        lines.append("      }")
    for pin, arc in arcs.items():
        lines.append("      internal_power () {")
        lines.append(f'        related_pin : "{pin}";')
        for edge in ("rise", "fall"):
            if edge in arc:
                write_table(lines, f"{edge}_power", slews, loads, arc[edge], "energy", 8)
        lines.append("      }")
    lines.append("    }")


def output_pin(lines, output, function, loads):
    """The head of an output pin group, with max_capacitance at the last load of its tables."""
    lines.append(f"    pin ({output}) {{")
    lines.append("      direction : output;")
    if function:
        lines.append(f'      function : "{function}";')
    lines += ["      related_power_pin : VDD;", "      related_ground_pin : VSS;",
              f"      max_capacitance : {figure(loads[-1])};"]


def write_cell(lines, name, cell, area, slews, loads):
    generator = GENERATORS[name]
    if "latch" in cell:
        write_latch(lines, name, cell, area, slews)
        return
    lines.append(f"  cell ({name}) {{")
    lines.append(f"    area : {figure(area)};")
    if not cell["outputs"]:
        lines.append("    dont_touch : true;")
        lines.append("    dont_use : true;")
        if generator.LEF_CLASS in FILLERS:
            lines.append("    is_filler_cell : true;")
        power_pins(lines)
        lines.append("  }")
        return

    leakage_lines(lines, cell["leakage"])
    power_pins(lines)
    for pin in cell["inputs"]:
        input_pin(lines, pin, cell["capacitance"][pin], slews)
        lines.append("    }")
    for output, entry in cell["outputs"].items():
        output_pin(lines, output, entry["function"], loads)
        output_arcs(lines, entry["arcs"], slews, loads)
    lines.append("  }")


def write_library(data, lef_folder, source):
    corner = data["corner"]
    slews, loads = data["slews"], data["loads"]
    low, high = (round(share * 100) for share in data["thresholds"]["slew"])
    delay = round(data["thresholds"]["delay"] * 100)
    name = f"zurin_{corner['name']}"
    lines = [
        f"/* Written by zurin.liberty from the zurin.characterise results in {source}; do not edit. */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1uA";',
        "  capacitive_load_unit (1, pf);",
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        "  nom_process : 1;",
        f"  nom_temperature : {figure(corner['temp'])};",
        f"  nom_voltage : {figure(corner['vdd'])};",
        f"  voltage_map (VDD, {figure(corner['vdd'])});",
        "  voltage_map (VSS, 0);",
        f"  operating_conditions ({corner['name']}) {{",
        "    process : 1;",
        f"    temperature : {figure(corner['temp'])};",
        f"    voltage : {figure(corner['vdd'])};",
        "  }",
        f"  default_operating_conditions : {corner['name']};",
    ]
    for edge in ("rise", "fall"):
        lines.append(f"  input_threshold_pct_{edge} : {delay};")
        lines.append(f"  output_threshold_pct_{edge} : {delay};")
        lines.append(f"  slew_lower_threshold_pct_{edge} : {low};")
        lines.append(f"  slew_upper_threshold_pct_{edge} : {high};")
    lines += [
        "  slew_derate_from_library : 1;",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_max_fanout : 8;",
        f"  default_max_transition : {figure(slews[-1])};",
        f"  lu_table_template ({template('delay', slews, loads)}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{", ".join(figure(slew) for slew in slews)}");',
        f'    index_2 ("{", ".join(figure(load) for load in loads)}");',
        "  }",
        f"  power_lut_template ({template('energy', slews, loads)}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{", ".join(figure(slew) for slew in slews)}");',
        f'    index_2 ("{", ".join(figure(load) for load in loads)}");',
        "  }",
    ]
    grids = {tuple(cell["constraint_slews"]) for cell in data["cells"].values() if "constraint_slews" in cell}
    for grid in sorted(grids):
        lines += [
            f"  lu_table_template ({constraint_template(grid)}) {{",
            "    variable_1 : constrained_pin_transition;",
            "    variable_2 : related_pin_transition;",
            f'    index_1 ("{", ".join(figure(slew) for slew in grid)}");',
            f'    index_2 ("{", ".join(figure(slew) for slew in grid)}");',
            "  }",
        ]
    for cell_name in liberty_cells():
        if cell_name not in data["cells"]:
            raise LibertyError(f"{source}: no characterisation of {cell_name}")
        write_cell(lines, cell_name, data["cells"][cell_name], cell_area(lef_folder, cell_name), slews, loads)
    lines.append("}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="zurin.liberty")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("characterised", nargs="+", help="JSON files of zurin.characterise, one a corner")
    arguments = parser.parse_args(argv)
    try:
        texts = {}
        for source in arguments.characterised:
            try:
                data = json.loads(Path(source).read_text())
            except (OSError, ValueError) as error:
                raise LibertyError(f"cannot read {source}: {error}") from error
            try:
                check_results(data, source)
                text = write_library(data, arguments.lef, source)
            except CharacterisationError as error:
                raise LibertyError(str(error)) from error
            except (KeyError, TypeError, ValueError, ZeroDivisionError) as error:
                raise LibertyError(f"{source}: missing or malformed entry {error}") from error
            errors = check_limits(parse(text, source))
            if errors:
                raise LibertyError(f"{source}: " + "; ".join(errors))
            texts[Path(arguments.out, f"zurin_{data['corner']['name']}.lib")] = text
        write_texts(texts)
    except (LibertyError, OutputError) as error:
        print(f"zurin.liberty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
