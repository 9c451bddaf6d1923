import re
from pathlib import Path

import pytest

from zurin import characterise
from zurin.cells import GENERATORS
from zurin.netlist import NetlistError, read_subcircuit, spice_value

ROOT = Path(__file__).resolve().parent.parent
SCHEMATICS = ROOT / "schematics"
EXTRACTED = ROOT / "build" / "extracted"
IDFF_PORTS = ["D", "CLK", "CTL", "RESET_B", "Q", "ERR", "VDD", "VSS"]
CHARGE_GATE = "XMCQ VSS qi VSS VSS sg13_lv_nmos w=1.00u l=0.35u ng=1"


def cut(tmp_path, old, new, source=SCHEMATICS / "zr_idff_1.spice"):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


# WHOLE NETLISTS
@pytest.mark.parametrize("folder", [SCHEMATICS, EXTRACTED])
def test_every_cell_is_read_with_its_ports(folder):
    if not folder.is_dir():
        pytest.fail(f"{folder} is missing: run make first")
    for name, generator in GENERATORS.items():
        subcircuit = read_subcircuit(folder / f"{name}.spice", name, characterise.expected_ports(name))
        assert subcircuit.ports == list(generator.PINS) + ["VDD", "VSS"]


def test_device_sizes_are_read():
    subcircuit = read_subcircuit(SCHEMATICS / "zr_idff_1.spice", "zr_idff_1", IDFF_PORTS)
    assert len(subcircuit.devices) == 31
    gate = [device for device in subcircuit.devices if device.name == "XMCQ"][0]
    assert gate.nodes == ["vss", "qi", "vss", "vss"] and gate.kind == "n"
    assert gate.sizes == {"w": pytest.approx(1.00e-6), "l": pytest.approx(0.35e-6)}


def test_extracted_capacitors_are_read():
    subcircuit = read_subcircuit(EXTRACTED / "zr_inv_2.spice", "zr_inv_2", ["A", "Y", "VDD", "VSS"])
    assert len(subcircuit.devices) == 4 and len(subcircuit.capacitors) == 6
    assert all(value > 0 for _, _, value, _ in subcircuit.capacitors)


def test_continuation_lines_are_joined(tmp_path):
    path = cut(tmp_path, CHARGE_GATE, "XMCQ VSS qi VSS VSS sg13_lv_nmos\n+ w=1.00u l=0.35u ng=1")
    subcircuit = read_subcircuit(path, "zr_idff_1", IDFF_PORTS)
    assert [device.sizes["l"] for device in subcircuit.devices if device.name == "XMCQ"] == [pytest.approx(0.35e-6)]


# LINES CUT SHORT
@pytest.mark.parametrize("line, message", [
    ("XMCQ VSS qi VSS VSS sg13_lv_nmos", "XMCQ has no w"),
    ("XMCQ VSS qi VSS VSS sg13_lv_nmos w=1.00u ng=1", "XMCQ has no l"),
    ("XMCQ VSS qi VSS VSS sg13_lv_nmos l=0.35u", "XMCQ has no w"),
    ("XMCQ VSS qi VSS VSS sg13_lv_nmos w=0u l=0.35u", "XMCQ has w=0u, which is not positive"),
    ("XMCQ VSS qi VSS VSS w=1.00u l=0.35u", "XMCQ is not four nodes and a transistor model"),
    ("XMCQ VSS qi VSS sg13_lv_nmos w=1.00u l=0.35u", "XMCQ is not four nodes and a transistor model"),
    ("XMCQ VSS qi VSS VSS sg13_lv_nmos w=1.0x0u l=0.35u", "'1.0x0u' is not a value"),
    (".param wide=1u", "cannot read '.param wide=1u'"),
    ("C1 qi VSS", "cannot read 'C1 qi VSS'"),
    ("C1 qi VSS -1f", "C1 has -1f, which is not positive"),
])
def test_line_cut_short_fails(tmp_path, line, message):
    path = cut(tmp_path, CHARGE_GATE, line)
    with pytest.raises(NetlistError, match=re.escape(message)):
        read_subcircuit(path, "zr_idff_1", IDFF_PORTS)


def test_extracted_line_cut_short_fails(tmp_path):
    source = EXTRACTED / "zr_inv_2.spice"
    if not source.is_file():
        pytest.fail(f"{source} is missing: run make first")
    text = source.read_text()
    line = re.search(r"^X1 .*$", text, re.M).group(0)
    path = tmp_path / "zr_inv_2.spice"
    path.write_text(text.replace(line, line.split(" ad=")[0]))
    with pytest.raises(NetlistError, match="X1 has no w"):
        read_subcircuit(path, "zr_inv_2", ["A", "Y", "VDD", "VSS"])


# PORTS AND FILES
@pytest.mark.parametrize("old, new, message", [
    (".subckt zr_idff_1 D CLK CTL", ".subckt zr_idff_1 CLK D CTL", "expected D CLK CTL RESET_B Q ERR VDD VSS"),
    (".subckt zr_idff_1 D CLK CTL RESET_B Q ERR VDD VSS", ".subckt zr_idff_1 D CLK CTL RESET_B Q ERR VDD",
     "has ports D CLK CTL RESET_B Q ERR VDD, expected"),
    (".ends", "* no end", "no subcircuit zr_idff_1 with its .ends"),
    (".subckt zr_idff_1", ".subckt zr_idff_2", "no subcircuit zr_idff_1"),
])
def test_wrong_ports_or_subcircuit_fail(tmp_path, old, new, message):
    path = cut(tmp_path, old, new)
    with pytest.raises(NetlistError, match=re.escape(message)):
        read_subcircuit(path, "zr_idff_1", IDFF_PORTS)


def test_two_subcircuits_of_one_name_fail(tmp_path):
    text = (SCHEMATICS / "zr_inv_2.spice").read_text()
    path = tmp_path / "zr_inv_2.spice"
    path.write_text(text + text)
    with pytest.raises(NetlistError, match="2 subcircuits zr_inv_2"):
        read_subcircuit(path, "zr_inv_2")


def test_cell_without_transistors_fails(tmp_path):
    path = tmp_path / "zr_inv_2.spice"
    path.write_text(".subckt zr_inv_2 A Y VDD VSS\n.ends zr_inv_2\n")
    with pytest.raises(NetlistError, match="has no transistor"):
        read_subcircuit(path, "zr_inv_2", ["A", "Y", "VDD", "VSS"])


def test_missing_or_unreadable_file_fails(tmp_path):
    with pytest.raises(NetlistError, match="cannot read"):
        read_subcircuit(tmp_path / "absent.spice", "zr_inv_2")
    binary = tmp_path / "binary.spice"
    binary.write_bytes(b"\xff\xfe\x00")
    with pytest.raises(NetlistError, match="cannot read"):
        read_subcircuit(binary, "zr_inv_2")


# VALUES
@pytest.mark.parametrize("text, value", [("5.5432e-16", 5.5432e-16), ("0.3f", 3e-16), ("0.5fF", 5e-16),
                                         ("2meg", 2e6), ("1.5M", 1.5e-3), (".2p", 2e-13), ("47", 47.0)])
def test_spice_values(text, value):
    assert spice_value(text, "case") == pytest.approx(value)


@pytest.mark.parametrize("text", ["4e-1.6", "f", "1e-16x2", ""])
def test_garbled_spice_value_fails(text):
    with pytest.raises(NetlistError, match="is not a value"):
        spice_value(text, "case")
