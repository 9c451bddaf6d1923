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


def run_bench(tmp_path, stand_ins):
    """Run the rails bench in ngspice with the given subcircuit lines in place of the cells."""
    title, body = BENCH.read_text().split("\n", 1)

    # The stand-ins go right under the title line, because ngspice ignores anything after .end.
    deck = tmp_path / "rails.sp"
    deck.write_text("\n".join([title, f".param vdd={VDD}", *stand_ins, body]))
    ngspice = shutil.which("ngspice")
    assert ngspice is not None, "ngspice is not on PATH"
    run = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                         env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=60)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", run.stdout, re.MULTILINE)}
    return run, figures


def resistors(ohms):
    lines = []
    for cell, value in ohms.items():
        lines += [f".subckt {cell} VDD VSS", f"rload VDD VSS {value:g}", ".ends"]
    return lines


def run_rails(tmp_path, ohms):
    run, figures = run_bench(tmp_path, resistors(ohms))
    output = run.stdout + run.stderr
    assert run.returncode == 0 and not re.search(r"^\s*(Error|Warning)", output, re.MULTILINE), output
    assert set(figures) == set(FIGURES.values()), output
    return figures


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
def test_missing_cell_voids_the_run(tmp_path):
    run, figures = run_bench(tmp_path, resistors({"zr_fill_1": 1.2e9, "zr_fill_4": 1.2e9}))
    assert run.returncode != 0
    assert re.search(r"^Error: unknown subckt: xtap ", run.stdout + run.stderr, re.MULTILINE)
    assert "tap_na" not in figures


@pytest.mark.xfail(strict=True, reason="listed miss: ngspice drops a garbled device line with a warning only, "
                                       "so the bench reads 0 nA for the cell")
def test_garbled_cell_voids_the_run(tmp_path):
    stand_ins = resistors({"zr_fill_1": 1.2e9, "zr_fill_4": 1.2e9})
    stand_ins += [".subckt zr_tap VDD VSS", "rload VDD VSS = =", ".ends"]
    run, figures = run_bench(tmp_path, stand_ins)
    assert run.returncode != 0 or "tap_na" not in figures
