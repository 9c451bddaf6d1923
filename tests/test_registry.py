import re
import subprocess
import sys
import tomllib
from pathlib import Path

from zurin.cells import GENERATORS

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "zurin.toml"


def configuration():
    with open(CONFIG, "rb") as handle:
        return tomllib.load(handle)


def test_signoff_checks_every_registered_cell():
    assert configuration()["library"]["cells"] == list(GENERATORS)


def test_cell_entries_name_registered_cells():
    entries = [entry["name"] for entry in configuration().get("cell", [])]
    assert entries and set(entries) <= set(GENERATORS)


def test_registry_lists_cells_for_make():
    result = subprocess.run([sys.executable, "-m", "zurin.cells"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.split() == list(GENERATORS)


def test_makefile_builds_every_registered_cell():
    result = subprocess.run(["make", "-n", "-B", "all", f"PYTHON={sys.executable}"], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    built = re.findall(r"-m zurin\.build --out build/gds (\S+)$", result.stdout, re.MULTILINE)
    assert built == list(GENERATORS)


def test_every_cell_has_a_model_and_committed_views():
    for name in GENERATORS:
        assert (ROOT / "models" / f"{name}.v").is_file(), name
        assert (ROOT / "verilog" / f"{name}.v").is_file(), name
        assert (ROOT / "lef" / f"{name}.lef").is_file(), name


def test_functions_cover_every_output_or_none():
    """A cell without FUNCTIONS has no Liberty view yet, and one with FUNCTIONS must give them all."""
    for name, generator in GENERATORS.items():
        outputs = {pin for pin, direction in generator.PINS.items() if direction == "OUTPUT"}
        assert set(getattr(generator, "FUNCTIONS", {})) in (outputs, set()), name
