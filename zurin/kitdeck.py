import argparse
import json
import os
import re
import sys
from pathlib import Path

from zurin.rules import RULES_PATH, RuleTableError, Rules

TOLERANCE = 1e-9  # um
DRC_DIR = Path("libs.tech/klayout/tech/drc")
MAIN_DECK = "ihp-sg13g2.drc"
MAXIMAL_DECK = "sg13g2_maximal.drc"
DEFAULT_JSON = Path("rule_decks/sg13g2_tech_default.json")
PCELL_JSON = Path("../../python/sg13g2_pycell_lib/sg13g2_tech_mod.json")

READ = re.compile(r"""drc_rules\[\s*['"]([^'"]+)['"]\s*\]""")
OUTPUT = re.compile(r'\.output\(\s*"((?:[^"\\]|\\.)*)"\s*,\s*"((?:[^"\\]|\\.)*)"\s*\)')
NUMBER = re.compile(r"\s*(\d+(?:\.\d*)?|\.\d+)\s*")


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
    for rule, ours in rules.kit.items():
        theirs = deck.value(rule)
        if theirs is None:
            mismatches.append(f"{rule}: not in the {rules.kit_name} deck")
        elif abs(ours - theirs) > TOLERANCE:
            mismatches.append(f"{rule}: table {ours} um, deck {theirs} um")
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
    print(f"{len(rules.kit)} kit rules match the {rules.kit_name} deck")
    return 0


if __name__ == "__main__":
    sys.exit(main())
