import math
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RULES_PATH = ROOT / "tech" / "rules.toml"
SECTIONS = ("kit", "template", "hardening")

# ENTRY KINDS
NAME = "a name"
LENGTH = "a length in um"
SPAN = "a pair of increasing lengths in um"
AREA = "an area in um2"

KIT_SETTINGS = {"name": NAME, "grid": "the manufacturing grid in um", "dbu": "the database unit in um"}
TEMPLATE = {
    "site": NAME,
    "site_width": LENGTH,
    "row_height": LENGTH,
    "rail_width": LENGTH,
    "stripe_width": LENGTH,
    "ptap_bottom_psd": LENGTH,
    "nmos_activ": SPAN,
    "ptap_middle": SPAN,
    "nwell_bottom": LENGTH,
    "ntap_middle": SPAN,
    "pmos_activ": SPAN,
    "ntap_top": SPAN,
    "metal1_track_offset": LENGTH,
    "metal1_track_pitch": LENGTH,
    "metal2_track_offset": LENGTH,
    "metal2_track_pitch": LENGTH,
    "pin_band": SPAN,
    "pin_height": LENGTH,
}
HARDENING = {
    "guard_ring_width": LENGTH,
    "sensitive_spacing": LENGTH,
    "keeper_min_width": LENGTH,
}


class RuleTableError(Exception):
    pass


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


class Rules:
    def __init__(self, path=RULES_PATH):
        path = Path(path)
        self.path = path
        if not path.is_file():
            raise RuleTableError(f"no rule table at {path}")
        try:
            with open(path, "rb") as handle:
                table = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RuleTableError(f"{path}: {error}") from error
        for section in SECTIONS:
            if not isinstance(table.get(section), dict):
                raise RuleTableError(f"{path}: section [{section}] is missing")
        unknown = sorted(set(table) - set(SECTIONS))
        if unknown:
            raise RuleTableError(f"{path}: unknown section [{unknown[0]}]")

        # UNITS
        kit = dict(table["kit"])
        for key in KIT_SETTINGS:
            if key not in kit:
                raise RuleTableError(f"{path}: [kit] {key} is missing, it must be {KIT_SETTINGS[key]}")
        self.kit_name = kit.pop("name")
        if not isinstance(self.kit_name, str) or not self.kit_name:
            raise RuleTableError(f"{path}: [kit] name must be {NAME}")
        self.dbu = kit.pop("dbu")
        if not is_number(self.dbu) or self.dbu <= 0:
            raise RuleTableError(f"{path}: [kit] dbu must be a positive number in um")
        grid = kit.pop("grid")
        if not is_number(grid) or grid <= 0:
            raise RuleTableError(f"{path}: [kit] grid must be a positive number in um")
        self.grid_um = grid
        self.grid = self._whole_units(grid, f"{path}: [kit] grid")

        # KIT RULES
        areas = kit.pop("areas", {})
        if not isinstance(areas, dict):
            raise RuleTableError(f"{path}: [kit.areas] must be a table of areas in um2")
        self.kit = {}
        for key, value in kit.items():
            self._check(f"{path}: [kit] {key}", value, LENGTH)
            self.kit[key] = value
        self.kit_areas = {}
        for key, value in areas.items():
            self._check(f"{path}: [kit.areas] {key}", value, AREA)
            self.kit_areas[key] = value

        # TEMPLATE AND HARDENING
        self.template_table = table["template"]
        for key, value in self.template_table.items():
            if key not in TEMPLATE:
                raise RuleTableError(f"{path}: [template] {key} is not a template entry")
            self._check(f"{path}: [template] {key}", value, TEMPLATE[key])
        self.hardening_table = table["hardening"]
        for key, entry in self.hardening_table.items():
            if key not in HARDENING:
                raise RuleTableError(f"{path}: [hardening] {key} is not a hardening rule")
            if not isinstance(entry, dict) or set(entry) != {"value", "reason"}:
                raise RuleTableError(f"{path}: [hardening] {key} needs a value and a reason")
            if not isinstance(entry["reason"], str) or not entry["reason"].strip():
                raise RuleTableError(f"{path}: [hardening] {key} reason must be a sentence")
            self._check(f"{path}: [hardening] {key}", entry["value"], HARDENING[key])

    # CHECKS
    def _whole_units(self, value, what):
        units = round(value / self.dbu)
        if not math.isclose(units * self.dbu, value, rel_tol=1e-9, abs_tol=self.dbu * 1e-6):
            raise RuleTableError(f"{what} = {value} um is not a whole number of database units")
        return units

    def _check(self, label, value, kind):
        if kind == NAME:
            if not isinstance(value, str) or not value:
                raise RuleTableError(f"{label} must be {NAME}, not {value!r}")
        elif kind == SPAN:
            if not isinstance(value, list) or len(value) != 2:
                raise RuleTableError(f"{label} must be {SPAN}, not {value!r}")
            for item in value:
                self._check(label, item, LENGTH)
            if value[1] <= value[0]:
                raise RuleTableError(f"{label} must be {SPAN}, not {value!r}")
        elif kind == AREA:
            if not is_number(value) or value <= 0:
                raise RuleTableError(f"{label} must be {AREA}, not {value!r}")
        elif self.to_units(value, label) < 0:
            raise RuleTableError(f"{label} = {value} um is negative")

    # CONVERSION
    def to_units(self, value, what):
        """Length in um to database units, refused off the manufacturing grid."""
        if not is_number(value):
            raise RuleTableError(f"{what} must be {LENGTH}, not {value!r}")
        units = self._whole_units(value, what)
        if units % self.grid:
            raise RuleTableError(f"{what} = {value} um is off the {self.grid_um * 1000:g} nm grid")
        return units

    def snap(self, units):
        """Largest grid point at or below a position in database units."""
        return units - units % self.grid

    def to_um(self, units):
        return units * self.dbu

    # LOOK-UPS
    def rule(self, name):
        if name not in self.kit:
            raise RuleTableError(f"{self.path}: [kit] {name} is not in the table")
        return self.to_units(self.kit[name], f"[kit] {name}")

    def template(self, key):
        if key not in self.template_table:
            raise RuleTableError(f"{self.path}: [template] {key} is not in the table")
        value = self.template_table[key]
        if TEMPLATE[key] == NAME:
            return value
        if TEMPLATE[key] == SPAN:
            return tuple(self.to_units(item, f"[template] {key}") for item in value)
        return self.to_units(value, f"[template] {key}")

    def hardening(self, key):
        if key not in self.hardening_table:
            raise RuleTableError(f"{self.path}: [hardening] {key} is not in the table")
        return self.to_units(self.hardening_table[key]["value"], f"[hardening] {key}")
