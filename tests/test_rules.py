import json
import subprocess
import sys

import pytest

from zurin.kitdeck import KitDeck, KitDeckError, check, deck_dir
from zurin.rules import ROOT, RULES_PATH, RuleTableError, Rules

CASES = ROOT / "tests" / "cases" / "rules"
KIT = "ihp-sg13g2"


def write_table(path, entries):
    lines = ["[kit]", f'name = "{KIT}"', "grid = 0.005", "dbu = 0.001"]
    lines += [f'"{rule}" = {value}' for rule, value in entries.items()]
    lines += ["", "[template]", "", "[hardening]", ""]
    path.write_text("\n".join(lines))
    return path


def make_deck(root, default, pcell, main="", feol="", maximal="", offgrid="GRID = 5.nm\n",
              technology="<technology><name>sg13g2</name><dbu>0.001</dbu></technology>\n"):
    drc = root / KIT / "libs.tech" / "klayout" / "tech" / "drc"
    pycell = root / KIT / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib"
    (drc / "rule_decks" / "feol").mkdir(parents=True)
    (drc / "rule_decks" / "geometry").mkdir(parents=True)
    pycell.mkdir(parents=True)
    (drc / "rule_decks" / "geometry" / "3_1_offgrid.drc").write_text(offgrid)
    (drc.parent / "sg13g2.lyt").write_text(technology)
    (drc / "rule_decks" / "sg13g2_tech_default.json").write_text(default)
    (pycell / "sg13g2_tech_mod.json").write_text(pcell)
    (drc / "ihp-sg13g2.drc").write_text(main)
    (drc / "rule_decks" / "feol" / "5_5_activ.drc").write_text(feol)
    (drc / "rule_decks" / "sg13g2_maximal.drc").write_text(maximal)
    return drc


def drc_rules(**values):
    return json.dumps({"drc_rules": values})


# REAL KIT DECK

def test_real_table_matches_deck():
    rules = Rules(RULES_PATH)
    deck = KitDeck(deck_dir(rules.kit_name))
    assert rules.kit and rules.kit_areas
    assert [rule for rule in rules.kit | rules.kit_areas if deck.value(rule) is None] == []
    assert (deck.grid, deck.dbu) == (0.005, 0.001)
    assert check(RULES_PATH) == []


@pytest.mark.parametrize("case, mismatch", [
    ("kit_grid_10nm.toml", "grid: table 0.01 um, kit 0.005 um"),
    ("kit_dbu_half.toml", "dbu: table 0.0005 um, kit 0.001 um"),
])
def test_grid_and_database_unit_are_compared(case, mismatch):
    assert check(CASES / case) == [mismatch]


@pytest.mark.parametrize("case", ["act_b_high.toml", "act_b_low.toml"])
def test_value_off_by_5nm_fails(case):
    mismatches = check(CASES / case)
    assert len(mismatches) == 1
    assert mismatches[0].startswith("Act.b:")


def test_unknown_rule_fails():
    assert check(CASES / "unknown_rule.toml") == ["Act.zz: not in the ihp-sg13g2 deck"]


@pytest.mark.parametrize("case", ["absent.toml", "garbled.toml", "no_kit.toml"])
def test_broken_table_raises(case):
    with pytest.raises(RuleTableError):
        check(CASES / case)


def test_unknown_kit_raises():
    with pytest.raises(KitDeckError, match="nokit"):
        check(CASES / "nokit.toml")


def test_pdk_root_unset_raises(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitDeckError, match="PDK_ROOT"):
        check(RULES_PATH)


def test_pdk_root_without_deck_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / KIT).mkdir()
    with pytest.raises(KitDeckError):
        check(RULES_PATH)


# TYPED TABLE

@pytest.mark.parametrize("case, where", [
    ("template_bool.toml", "[template] nwell_bottom must be a length in um, not True"),
    ("template_string.toml", "[template] nwell_bottom must be a length in um, not '2.55'"),
    ("template_off_grid.toml", "[template] nwell_bottom = 2.551 um is off the 5 nm grid"),
    ("template_site_number.toml", "[template] site must be a name, not 480"),
    ("template_span_reversed.toml", "[template] nmos_activ must be a pair of increasing lengths"),
    ("template_span_single.toml", "[template] nmos_activ must be a pair of increasing lengths"),
    ("template_unknown.toml", "[template] nwell_botom is not a template entry"),
    ("hardening_bool.toml", "[hardening] guard_ring_width must be a length in um, not True"),
    ("hardening_off_grid.toml", "[hardening] sensitive_spacing = 0.842 um is off the 5 nm grid"),
    ("hardening_no_reason.toml", "[hardening] keeper_min_width needs a value and a reason"),
    ("kit_bool.toml", "[kit] Act.b must be a length in um, not True"),
    ("kit_off_grid.toml", "[kit] Act.b = 0.211 um is off the 5 nm grid"),
    ("kit_no_grid.toml", "[kit] grid is missing"),
    ("kit_grid_below_dbu.toml", "[kit] grid = 0.0001 um is not a whole number of database units"),
    ("kit_area_string.toml", "[kit.areas] M1.d must be an area in um2, not '0.09'"),
])
def test_wrong_entry_is_refused_on_load(case, where):
    with pytest.raises(RuleTableError) as error:
        Rules(CASES / case)
    assert str(error.value).startswith(f"{CASES / case}: {where}")


def test_grid_step_next_to_refused_value_loads():
    rules = Rules(CASES / "template_on_grid.toml")
    assert rules.template("nwell_bottom") == 2555


def test_missing_entry_names_section_and_key():
    rules = Rules(CASES / "template_on_grid.toml")
    with pytest.raises(RuleTableError, match=r"\[template\] row_height is not in the table"):
        rules.template("row_height")
    with pytest.raises(RuleTableError, match=r"\[hardening\] guard_ring_width is not in the table"):
        rules.hardening("guard_ring_width")
    with pytest.raises(RuleTableError, match=r"\[kit\] Gat.a is not in the table"):
        rules.rule("Gat.a")


def test_area_rule_is_not_a_length():
    rules = Rules(RULES_PATH)
    assert rules.kit_areas == {"M1.d": 0.09, "M2.d": 0.144}
    with pytest.raises(RuleTableError, match="M1.d"):
        rules.rule("M1.d")


def test_database_unit_scales_lengths(tmp_path):
    table = tmp_path / "rules.toml"
    table.write_text(RULES_PATH.read_text().replace("dbu = 0.001", "dbu = 0.0005"))
    assert Rules(table).rule("Gat.a") == 260
    assert Rules(RULES_PATH).rule("Gat.a") == 130


# FAKE DECK TREES

def test_default_table_wins(tmp_path):
    make_deck(
        tmp_path / "pdk",
        default=drc_rules(Act_a=0.15),
        pcell=drc_rules(Act_a=0.20),
        main="act_a = drc_rules['Act_a'].to_f\n",
    )
    deck = KitDeck(deck_dir(KIT, tmp_path / "pdk"))
    assert deck.value("Act.a") == pytest.approx(0.15, abs=1e-12)
    assert check(write_table(tmp_path / "good.toml", {"Act.a": 0.15}), tmp_path / "pdk") == []
    assert len(check(write_table(tmp_path / "pcell.toml", {"Act.a": 0.20}), tmp_path / "pdk")) == 1


def test_pcell_only_key_is_found(tmp_path):
    make_deck(
        tmp_path / "pdk",
        default=drc_rules(Act_a=0.15),
        pcell=drc_rules(Act_a=0.20, Act_b=0.21),
        feol="act_b = drc_rules['Act_b'].to_f\n",
    )
    deck = KitDeck(deck_dir(KIT, tmp_path / "pdk"))
    assert deck.value("Act.b") == pytest.approx(0.21, abs=1e-12)
    assert check(write_table(tmp_path / "table.toml", {"Act.b": 0.21}), tmp_path / "pdk") == []


def test_maximal_value_is_used(tmp_path):
    make_deck(
        tmp_path / "pdk",
        default=drc_rules(),
        pcell=drc_rules(),
        maximal='gat_c.output("Gat.c", "Min. GatPoly extension over Activ (end cap) = 0.18")\n',
    )
    table = write_table(tmp_path / "table.toml", {"Gat.c": 0.185})
    assert check(table, tmp_path / "pdk") == ["Gat.c: table 0.185 um, deck 0.18 um"]


def test_maximal_without_number_raises(tmp_path):
    make_deck(
        tmp_path / "pdk",
        default=drc_rules(),
        pcell=drc_rules(),
        maximal='gat_c.output("Gat.c", "Min. GatPoly extension over Activ (end cap)")\n',
    )
    table = write_table(tmp_path / "table.toml", {"Gat.c": 0.18})
    with pytest.raises(KitDeckError, match="Gat.c"):
        check(table, tmp_path / "pdk")


def test_maximal_reads_do_not_count_as_main(tmp_path):
    make_deck(
        tmp_path / "pdk",
        default=drc_rules(Act_a=0.15),
        pcell=drc_rules(),
        maximal="act_a = drc_rules['Act_a'].to_f\n",
    )
    table = write_table(tmp_path / "table.toml", {"Act.a": 0.15})
    assert check(table, tmp_path / "pdk") == ["Act.a: not in the ihp-sg13g2 deck"]


@pytest.mark.parametrize("files", [{"offgrid": "GRID = 0.005\n"}, {"offgrid": "GRID = 5.nm\nGRID = 10.nm\n"},
                                   {"technology": "<technology><dbu>0.001"}, {"technology": "<technology/>"}],
                         ids=["grid_unparsed", "grid_twice", "technology_garbled", "technology_no_dbu"])
def test_unreadable_grid_or_database_unit_raises(tmp_path, files):
    make_deck(tmp_path / "pdk", default=drc_rules(Act_a=0.15), pcell=drc_rules(),
              main="act_a = drc_rules['Act_a'].to_f\n", **files)
    table = write_table(tmp_path / "table.toml", {"Act.a": 0.15})
    with pytest.raises(KitDeckError):
        check(table, tmp_path / "pdk")


@pytest.mark.parametrize("garbled", ["default", "pcell"])
def test_garbled_deck_json_raises(tmp_path, garbled):
    tables = {"default": drc_rules(Act_a=0.15), "pcell": drc_rules(Act_a=0.15)}
    tables[garbled] = '{"drc_rules": {"Act_a": 0.15,'
    make_deck(tmp_path / "pdk", main="act_a = drc_rules['Act_a'].to_f\n", **tables)
    table = write_table(tmp_path / "table.toml", {"Act.a": 0.15})
    with pytest.raises(KitDeckError):
        check(table, tmp_path / "pdk")


# COMMAND LINE

def run_checker(*args):
    return subprocess.run(
        [sys.executable, "-m", "zurin.kitdeck", *map(str, args)],
        cwd=ROOT, capture_output=True, text=True,
    )


def test_command_line_passes_real_table():
    result = run_checker()
    assert result.returncode == 0
    rules = Rules()
    count = len(rules.kit) + len(rules.kit_areas)
    assert result.stdout.strip().splitlines() == [
        f"{count} kit rules, the grid and the database unit match the ihp-sg13g2 kit"]


def test_command_line_reports_mismatch():
    result = run_checker(CASES / "act_b_high.toml")
    assert result.returncode != 0
    assert result.stdout.strip().splitlines() == ["Act.b: table 0.215 um, deck 0.21 um"]


@pytest.mark.parametrize("case", ["garbled.toml", "template_bool.toml", "absent.toml"])
def test_command_line_fails_on_error(case):
    result = run_checker(CASES / case)
    assert result.returncode == 2
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("error: ")
    assert case in lines[0]
