import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RULES_PATH = ROOT / "tech" / "rules.toml"
SECTIONS = ("kit", "template", "hardening")


class RuleTableError(Exception):
    pass


def to_nm(value, grid_nm=5):
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6 or nm % grid_nm:
        raise RuleTableError(f"{value} um is off the {grid_nm} nm grid")
    return nm


class Rules:
    def __init__(self, path=RULES_PATH):
        path = Path(path)
        if not path.is_file():
            raise RuleTableError(f"no rule table at {path}")
        try:
            with open(path, "rb") as handle:
                table = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise RuleTableError(f"{path}: {error}") from error
        for section in SECTIONS:
            if not isinstance(table.get(section), dict):
                raise RuleTableError(f"{path}: section [{section}] is missing")
        self.path = path
        self.kit_name = table["kit"].get("name")
        if not isinstance(self.kit_name, str):
            raise RuleTableError(f"{path}: [kit] has no name")
        self.kit = {key: value for key, value in table["kit"].items() if key != "name"}
        for key, value in self.kit.items():
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                raise RuleTableError(f"{path}: kit rule {key} is not a number")
        self.template = table["template"]
        self.hardening = table["hardening"]
        for key, entry in self.hardening.items():
            if not isinstance(entry, dict) or set(entry) != {"value", "reason"}:
                raise RuleTableError(f"{path}: hardening rule {key} needs a value and a reason")

    def rule(self, name):
        if name not in self.kit:
            raise RuleTableError(f"kit rule {name} is not in the table")
        return to_nm(self.kit[name])

    def tpl(self, key):
        if key not in self.template:
            raise RuleTableError(f"template entry {key} is not in the table")
        value = self.template[key]
        if isinstance(value, list):
            return tuple(to_nm(item) for item in value)
        if isinstance(value, str):
            return value
        return to_nm(value)

    def hard(self, key):
        if key not in self.hardening:
            raise RuleTableError(f"hardening rule {key} is not in the table")
        return to_nm(self.hardening[key]["value"])
