import json
import subprocess
import sys

import pytest

from zurin.kitdeck import KitDeck, KitDeckError, check, deck_dir
from zurin.rules import ROOT, RULES_PATH, RuleTableError, Rules

CASES = ROOT / "tests" / "cases" / "rules"
KIT = "ihp-sg13g2"


def write_table(path, entries):
    lines = ["[kit]", f'name = "{KIT}"']
    lines += [f'"{rule}" = {value}' for rule, value in entries.items()]
    lines += ["", "[template]", "", "[hardening]", ""]
    path.write_text("\n".join(lines))
    return path


def make_deck(root, default, pcell, main="", feol="", maximal=""):
    drc = root / KIT / "libs.tech" / "klayout" / "tech" / "drc"
    pycell = root / KIT / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib"
    (drc / "rule_decks" / "feol").mkdir(parents=True)
    pycell.mkdir(parents=True)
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
    assert rules.kit
    assert [rule for rule in rules.kit if deck.value(rule) is None] == []
    assert check(RULES_PATH) == []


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
    assert result.stdout.strip().splitlines() == [f"{len(Rules().kit)} kit rules match the ihp-sg13g2 deck"]


def test_command_line_reports_mismatch():
    result = run_checker(CASES / "act_b_high.toml")
    assert result.returncode != 0
    assert result.stdout.strip().splitlines() == ["Act.b: table 0.215 um, deck 0.21 um"]


def test_command_line_fails_on_error():
    result = run_checker(CASES / "garbled.toml")
    assert result.returncode != 0
    assert "error" in result.stderr
