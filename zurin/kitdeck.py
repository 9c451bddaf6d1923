import argparse
import json
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from zurin.rules import RULES_PATH, RuleTableError, Rules

TOLERANCE = 1e-9  # um
DRC_DIR = Path("libs.tech/klayout/tech/drc")
MAIN_DECK = "ihp-sg13g2.drc"
MAXIMAL_DECK = "sg13g2_maximal.drc"
DEFAULT_JSON = Path("rule_decks/sg13g2_tech_default.json")
PCELL_JSON = Path("../../python/sg13g2_pycell_lib/sg13g2_tech_mod.json")
OFFGRID_DECK = Path("rule_decks/geometry/3_1_offgrid.drc")
TECHNOLOGY = Path("../sg13g2.lyt")

READ = re.compile(r"""drc_rules\[\s*['"]([^'"]+)['"]\s*\]""")
OUTPUT = re.compile(r'\.output\(\s*"((?:[^"\\]|\\.)*)"\s*,\s*"((?:[^"\\]|\\.)*)"\s*\)')
NUMBER = re.compile(r"\s*(\d+(?:\.\d*)?|\.\d+)\s*")
GRID = re.compile(r"^\s*GRID\s*=\s*(\d+(?:\.\d+)?)\.(nm|um)\s*$", re.MULTILINE)


class KitDeckError(Exception):
    pass


def deck_dir(kit_name, pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitDeckError("PDK_ROOT is not set")
    path = Path(pdk_root) / kit_name / DRC_DIR
    if not (path / MAIN_DECK).is_file():
        raise KitDeckError(f"no KLayout DRC deck for kit {kit_name} at {path}")
    return path


def read_code(path):
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise KitDeckError(f"cannot read {path}: {error}") from error
    return "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("#"))


def read_json_rules(path):
    try:
        table = json.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise KitDeckError(f"cannot read {path}: {error}") from error
    if not isinstance(table, dict) or not isinstance(table.get("drc_rules"), dict):
        raise KitDeckError(f"{path} has no drc_rules table")
    return table["drc_rules"]


def read_grid(path):
    values = {float(number) * (0.001 if unit == "nm" else 1.0) for number, unit in GRID.findall(read_code(path))}
    if len(values) != 1:
        raise KitDeckError(f"{path} sets no single GRID, found {sorted(values)}")
    return values.pop()


def read_dbu(path):
    try:
        text = ElementTree.parse(path).getroot().findtext("dbu")
    except (OSError, ElementTree.ParseError) as error:
        raise KitDeckError(f"cannot read {path}: {error}") from error
    match = NUMBER.fullmatch(text or "")
    if match is None:
        raise KitDeckError(f"{path} has no database unit")
    return float(match.group(1))


def description_value(description):
    if "=" not in description:
        return None
    match = NUMBER.fullmatch(description.rpartition("=")[2])
    return float(match.group(1)) if match else None


class KitDeck:
    def __init__(self, path):
        self.path = Path(path)

        # JSON TABLES
        # The deck merges with Ruby Hash#merge, so the default table wins over the PCell table.
        self.merged = read_json_rules((self.path / PCELL_JSON).resolve())
        self.merged.update(read_json_rules(self.path / DEFAULT_JSON))

        # MAIN DECK READS
        main_files = [self.path / MAIN_DECK]
        main_files += sorted(
            file for file in (self.path / "rule_decks").rglob("*.drc") if file.name != MAXIMAL_DECK
        )
        self.reads = set()
        for file in main_files:
            self.reads.update(READ.findall(read_code(file)))

        # MAXIMAL DECK OUTPUTS
        self.outputs = {}
        maximal = self.path / "rule_decks" / MAXIMAL_DECK
        if maximal.is_file():
            for name, description in OUTPUT.findall(read_code(maximal)):
                self.outputs.setdefault(name, set()).add(description_value(description))

        # GRID AND DATABASE UNIT
        self.grid = read_grid(self.path / OFFGRID_DECK)
        self.dbu = read_dbu((self.path / TECHNOLOGY).resolve())

    def value(self, rule):
        key = rule.replace(".", "_")
        if key in self.reads:
            value = self.merged.get(key)
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                raise KitDeckError(f"deck reads {key} but its JSON value is {value!r}")
            return float(value)
        if rule in self.outputs:
            values = self.outputs[rule]
            if None in values:
                raise KitDeckError(f"{MAXIMAL_DECK} gives no value for {rule}")
            if len(values) > 1:
                raise KitDeckError(f"{MAXIMAL_DECK} gives {rule} several values {sorted(values)}")
            return next(iter(values))
        return None


def compare(rules, deck):
    mismatches = []
    for name, ours, theirs in (("grid", rules.grid_um, deck.grid), ("dbu", rules.dbu, deck.dbu)):
        if abs(ours - theirs) > TOLERANCE:
            mismatches.append(f"{name}: table {ours} um, kit {theirs} um")
    entries = [(rule, value, "um") for rule, value in rules.kit.items()]
    entries += [(rule, value, "um2") for rule, value in rules.kit_areas.items()]
    for rule, ours, unit in entries:
        theirs = deck.value(rule)
        if theirs is None:
            mismatches.append(f"{rule}: not in the {rules.kit_name} deck")
        elif abs(ours - theirs) > TOLERANCE:
            mismatches.append(f"{rule}: table {ours} {unit}, deck {theirs} {unit}")
    return mismatches


def check(table_path=RULES_PATH, pdk_root=None):
    rules = Rules(table_path)
    return compare(rules, KitDeck(deck_dir(rules.kit_name, pdk_root)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the [kit] rule table with the kit DRC deck.")
    parser.add_argument("table", nargs="?", default=str(RULES_PATH))
    args = parser.parse_args(argv)
    try:
        rules = Rules(args.table)
        mismatches = compare(rules, KitDeck(deck_dir(rules.kit_name)))
    except (RuleTableError, KitDeckError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for line in mismatches:
        print(line)
    if mismatches:
        return 1
    count = len(rules.kit) + len(rules.kit_areas)
    print(f"{count} kit rules, the grid and the database unit match the {rules.kit_name} kit")
    return 0


if __name__ == "__main__":
    sys.exit(main())
