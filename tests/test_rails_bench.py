import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "rails.sp"
SIGNOFF = ROOT / "signoff" / "zurin.toml"
VDD = 1.2
FIGURES = {"zr_tap": "tap_na", "zr_fill_1": "fill_1_na", "zr_fill_4": "fill_4_na"}


def run_rails(tmp_path, ohms):
    """Run the rails bench with a resistor from VDD to VSS standing in for each cell."""
    stand_ins = [f".param vdd={VDD}"]
    for cell, value in ohms.items():
        stand_ins += [f".subckt {cell} VDD VSS", f"rload VDD VSS {value:g}", ".ends"]

    # The stand-ins go right under the title line, because ngspice ignores anything after .end.
    title, body = BENCH.read_text().split("\n", 1)
    deck = tmp_path / "rails.sp"
    deck.write_text("\n".join([title, *stand_ins, body]))

    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    run = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                         env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=60)
    output = run.stdout + run.stderr
    if run.returncode != 0 or re.search(r"^\s*Error", output, re.MULTILINE):
        pytest.fail(f"ngspice run failed (exit {run.returncode}):\n{output}")

    figures = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.MULTILINE))
    missing = set(FIGURES.values()) - set(figures)
    if missing:
        pytest.fail(f"bench printed no {sorted(missing)}:\n{output}")
    return {name: float(value) for name, value in figures.items()}


def limits():
    with open(SIGNOFF, "rb") as handle:
        specs = tomllib.load(handle)["spec"]
    return {spec["figure"].split(".", 1)[1]: spec["max"] for spec in specs if spec["figure"].startswith("rails.")}


# MEASUREMENT
def test_currents_match_hand_values(tmp_path):
    ohms = {"zr_tap": 1.2e9, "zr_fill_1": 2.4e9, "zr_fill_4": 0.6e9}  # 1.0, 0.5 and 2.0 nA
    figures = run_rails(tmp_path, ohms)
    for cell, value in ohms.items():
        assert figures[FIGURES[cell]] == pytest.approx(VDD / value * 1e9, rel=0.01), cell


def test_leaky_cell_exceeds_limit(tmp_path):
    figures = run_rails(tmp_path, {cell: 1e9 for cell in FIGURES})  # 1.2 nA each
    maxima = limits()
    assert set(maxima) == set(FIGURES.values())
    for figure, maximum in maxima.items():
        assert figures[figure] > maximum, figure


# FAILED RUNS
def test_missing_stand_in_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception):
        run_rails(tmp_path, {"zr_tap": 1.2e9})


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception):
        run_rails(tmp_path, {cell: 1.2e9 for cell in FIGURES})
