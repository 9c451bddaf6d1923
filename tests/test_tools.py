import random
import subprocess
import sys
from pathlib import Path

import pytest

from zurin.cells import GENERATORS
from zurin.output import OutputError, replace_together
from zurin.rules import RULES_PATH

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "rules"


def run_tool(module, *args):
    return subprocess.run([sys.executable, "-m", module, *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def assert_one_line_error(result, tool, *names):
    assert result.returncode == 1, result.stderr
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith(f"{tool}: ")
    for name in names:
        assert str(name) in lines[0]


def table_with(tmp_path, old, new):
    text = RULES_PATH.read_text()
    assert old in text
    path = tmp_path / "rules.toml"
    path.write_text(text.replace(old, new))
    return path


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    result = run_tool("zurin.build", "--out", out)
    assert result.returncode == 0, result.stderr
    return out


# OUTPUTS
def fail_to_write(path):
    raise OSError(28, "No space left on device", path)


def test_failed_output_leaves_none_behind(tmp_path):
    (tmp_path / "b.lef").write_text("old view\n")
    writers = {tmp_path / "a.lef": lambda path: Path(path).write_text("new\n"),
               tmp_path / "b.lef": lambda path: Path(path).write_text("new\n"),
               tmp_path / "c.lef": fail_to_write}
    with pytest.raises(OutputError, match="c.lef"):
        replace_together(writers)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["b.lef"]
    assert (tmp_path / "b.lef").read_text() == "old view\n"


def test_outputs_are_moved_into_place(tmp_path):
    replace_together({tmp_path / "sub" / "a.lef": lambda path: Path(path).write_text("new\n")})
    assert [path.name for path in (tmp_path / "sub").iterdir()] == ["a.lef"]
    assert (tmp_path / "sub" / "a.lef").stat().st_mode & 0o777 == 0o644


# BUILD
def test_build_writes_every_cell(tmp_path):
    result = run_tool("zurin.build", "--out", tmp_path)
    assert (result.returncode, result.stderr) == (0, "")
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(f"{name}.gds" for name in GENERATORS)


def test_build_refuses_unknown_cell(tmp_path):
    result = run_tool("zurin.build", "--out", tmp_path, "zr_inv_2", "zr_nosuchcell")
    assert_one_line_error(result, "zurin.build", "zr_nosuchcell")
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("old, new, key", [
    ("nwell_bottom = 2.55", "nwell_bottom = true", "[template] nwell_bottom"),
    ("nwell_bottom = 2.55", 'nwell_bottom = "2.55"', "[template] nwell_bottom"),
    ("nwell_bottom = 2.55", "nwell_bottom = 2.553", "[template] nwell_bottom"),
    ('"Gat.a" = 0.13', '"Gat.a" = 0.133', "[kit] Gat.a"),
])
def test_build_refuses_bad_table_entry(tmp_path, old, new, key):
    table = table_with(tmp_path, old, new)
    out = tmp_path / "gds"
    result = run_tool("zurin.build", "--rules", table, "--out", out, "zr_inv_2")
    assert_one_line_error(result, "zurin.build", table, key)
    assert not out.exists() or list(out.iterdir()) == []


def test_build_refuses_missing_entry(tmp_path):
    table = table_with(tmp_path, "pin_height = 0.26\n", "")
    out = tmp_path / "gds"
    result = run_tool("zurin.build", "--rules", table, "--out", out)
    assert_one_line_error(result, "zurin.build", "[template] pin_height")
    assert not out.exists() or list(out.iterdir()) == []


def test_build_refuses_unwritable_folder(tmp_path):
    blocker = tmp_path / "gds"
    blocker.write_text("a file where the folder should be")
    result = run_tool("zurin.build", "--out", blocker, "zr_tap")
    assert_one_line_error(result, "zurin.build", blocker)


# LEF
def test_lef_refuses_unknown_cell(tmp_path, gds):
    out = tmp_path / "lef"
    result = run_tool("zurin.lef", "--gds", gds, "--out", out, "zr_nosuchcell")
    assert_one_line_error(result, "zurin.lef", "zr_nosuchcell")
    assert not out.exists() or list(out.iterdir()) == []


def test_lef_missing_gds_leaves_nothing(tmp_path, gds):
    partial = tmp_path / "gds"
    partial.mkdir()
    for name in GENERATORS:
        if name != "zr_tap":
            (partial / f"{name}.gds").write_bytes((gds / f"{name}.gds").read_bytes())
    out = tmp_path / "lef"
    result = run_tool("zurin.lef", "--gds", partial, "--out", out)
    assert_one_line_error(result, "zurin.lef", partial / "zr_tap.gds")
    assert not out.exists() or list(out.iterdir()) == []


def test_lef_garbled_gds_leaves_old_views(tmp_path, gds):
    broken = tmp_path / "gds"
    broken.mkdir()
    (broken / "zr_inv_2.gds").write_bytes(random.Random(7).randbytes(64))
    out = tmp_path / "lef"
    out.mkdir()
    (out / "zr_inv_2.lef").write_text("old view\n")
    result = run_tool("zurin.lef", "--gds", broken, "--out", out, "zr_inv_2")
    assert_one_line_error(result, "zurin.lef", broken / "zr_inv_2.gds")
    assert sorted(path.name for path in out.iterdir()) == ["zr_inv_2.lef"]
    assert (out / "zr_inv_2.lef").read_text() == "old view\n"


def test_lef_refuses_bad_table(tmp_path, gds):
    out = tmp_path / "lef"
    result = run_tool("zurin.lef", "--rules", CASES / "template_string.toml", "--gds", gds, "--out", out)
    assert_one_line_error(result, "zurin.lef", "[template] nwell_bottom")
    assert not out.exists() or list(out.iterdir()) == []


def test_lef_refuses_other_database_unit(tmp_path, gds):
    table = table_with(tmp_path, "dbu = 0.001", "dbu = 0.0005")
    out = tmp_path / "lef"
    result = run_tool("zurin.lef", "--rules", table, "--gds", gds, "--out", out, "zr_tap")
    assert_one_line_error(result, "zurin.lef", gds / "zr_tap.gds", "database unit")


def test_lef_refuses_unwritable_folder(tmp_path, gds):
    blocker = tmp_path / "lef"
    blocker.write_text("a file where the folder should be")
    result = run_tool("zurin.lef", "--gds", gds, "--out", blocker, "zr_tap")
    assert_one_line_error(result, "zurin.lef", blocker)


def test_lef_writes_site_and_cells(tmp_path, gds):
    out = tmp_path / "lef"
    result = run_tool("zurin.lef", "--gds", gds, "--out", out)
    assert (result.returncode, result.stderr) == (0, "")
    expected = sorted([f"{name}.lef" for name in GENERATORS] + ["zurin_site.lef"])
    assert sorted(path.name for path in out.iterdir()) == expected
    committed = ROOT / "lef"
    for name in expected:
        assert (out / name).read_text() == (committed / name).read_text(), name
