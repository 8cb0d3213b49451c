import re
from pathlib import Path

import pytest

from ovtl import rules
from ovtl.deck import DeckError, read_deck

CASES = Path(__file__).parent / "cases" / "rules"


@pytest.fixture(scope="module")
def deck(kit_root):
    return read_deck(kit_root)


def test_real_table_matches_the_deck(deck):
    problems = rules.compare(rules.load(), deck)
    assert not problems, "\n".join(problems)


def test_table_at_the_deck_values_passes(deck):
    assert rules.compare(rules.load(CASES / "at_the_deck.toml"), deck) == []


def test_deck_reads_loops_literals_and_checks_without_value(deck):
    assert deck["M5.b"] == 0.21
    assert deck["activ_drw_Offgrid"] == 0.005
    assert deck["Gat.a3"] == 0.45
    assert deck["Cnt.g"] is None


@pytest.mark.parametrize(
    "case, message",
    [
        ("activ_width_up.toml", "kit entry activ_width = 0.155 um, but the deck gives Act.a = 0.15 um"),
        ("nmos_length_down.toml", "kit entry nmos_length = 0.445 um, but the deck gives Gat.a3 = 0.45 um"),
        ("grid_up.toml", "kit entry grid = 0.01 um, but the deck gives activ_drw_Offgrid = 0.005 um"),
        ("metal5_space_mn.toml", "kit entry metal5_space: the deck reports no rule Mn.b"),
        ("site_width_mn.toml", "design entry site_width: the deck reports no rule Mn.b"),
    ],
)
def test_table_off_the_deck_fails(deck, case, message):
    problems = rules.compare(rules.load(CASES / case), deck)
    assert len(problems) == 1 and message in problems[0], problems


def test_missing_kit_fails(pdk_root):
    with pytest.raises(DeckError, match="nokit does not exist"):
        read_deck(pdk_root / "nokit")


def test_kit_without_deck_fails(tmp_path):
    with pytest.raises(DeckError, match="has no KLayout DRC deck"):
        read_deck(tmp_path)


def test_small_kit_reads(small_kit):
    assert dict(read_deck(small_kit())) == {"Act.a": 0.15, "Act.d": 0.122}


@pytest.mark.parametrize(
    "part, text, message",
    [
        ("settings", '{"drc_rules": {"Act_a": 0.15', "cannot parse .*sg13g2_tech_default.json"),
        ("settings", '{"drc_rules": {}}', r"5_5_activ.drc:2: drc_rules\['Act_a'\] is not in"),
        ("settings", None, "sg13g2_tech_default.json does not exist"),
        ("activ", None, "5_5_activ.drc does not exist"),
        ("activ", "acta_l1.output('Act.a, \"width\")\n", "5_5_activ.drc:1: unterminated string"),
        ("activ", "if FEOL\n  acta_l1.output('Act.a', 'width')\n", "5_5_activ.drc:1: block opened here is never closed"),
        ("activ", "acta_l1.output(rule_name, 'width')\n", "5_5_activ.drc:1: cannot resolve the rule name"),
        ("activ", 'acta_l1.output("Act.a", "width #{width}")\n', "5_5_activ.drc:1: the description of rule Act.a uses width"),
        ("activ", "def unused\n  acta_l1.output('Act.a', 'width')\nend\n", "never reaches the rule output at .*5_5_activ.drc:2"),
        ("extra", '-> do\nend.().output("Act.#{x}", "area = 0.122")\n', "sg13g2_maximal.drc:2: expected output"),
    ],
)
def test_garbled_deck_fails(small_kit, part, text, message):
    with pytest.raises(DeckError, match=message):
        read_deck(small_kit(**{part: text}))


def test_deck_disagreeing_with_itself_names_both_files(small_kit):
    extra = '-> do\nend.().output("Act.a", "Min. Activ width = 0.16")\n'
    deck = read_deck(small_kit(extra=extra))
    problems = rules.compare(rules.load(CASES / "activ_width.toml"), deck)
    assert len(problems) == 1 and "Act.a = 0.16 um (rule_decks/sg13g2_maximal.drc:2)" in problems[0], problems


def test_load_gives_nanometres_rules_and_bounds():
    table = rules.load()
    assert table.kit["grid"] == 5 and table.design["row_height"] == 5040
    assert table.rule("metal2_width") == "M2.a"
    assert table.bounds("site_width") == ["M2.a", "M2.b", "V1.a", "V1.b"]
    assert rules.load(CASES / "one_nanometre.toml").kit["activ_width"] == 1


def test_load_default_path_is_the_repository(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert rules.load().path == rules.REPOSITORY / "tech" / "rules.toml"


def test_missing_table_fails(tmp_path):
    with pytest.raises(ValueError, match="rules file .*rules.toml does not exist"):
        rules.load(tmp_path / "rules.toml")


@pytest.mark.parametrize(
    "case, message",
    [
        ("bad_syntax.toml", "is not valid TOML"),
        ("no_value.toml", "kit entry activ_width has no value"),
        ("no_rule.toml", "kit entry activ_width has no rule"),
        ("no_bound_by.toml", "design entry tie_width has no bound_by"),
        ("no_kit.toml", "has no [kit] table"),
        ("no_design.toml", "has no [design] table"),
        ("text_value.toml", "kit entry activ_width: value '0.15' is not a number"),
        ("zero_value.toml", "kit entry activ_width: value 0.0 must be positive"),
        ("half_nanometre.toml", "kit entry activ_width: value 0.1505 um is not a whole number of nanometres"),
    ],
)
def test_garbled_table_fails(case, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        rules.load(CASES / case)
