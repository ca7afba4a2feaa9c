# ============================================================================
# test_rules.py   rule table against the kit's DRC deck
# ============================================================================

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from rules import gen_sg13g2_rules as gen
from rules import sg13g2_rules as table

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/rules/pdk"          # small committed kit
PDK_ROOT = os.environ.get("PDK_ROOT")


@pytest.fixture
def case(tmp_path):
    """A copy of the small kit in tmp_path: (pdk root, rule_decks dir)."""
    shutil.copytree(CASE, tmp_path / "pdk")
    return tmp_path / "pdk", tmp_path / "pdk/ihp-sg13g2" / gen.DECK_DIR


def set_json(deck, **changes):
    js = deck / gen.JSON_NAME
    data = json.loads(js.read_text())
    for k, v in changes.items():
        if v is None:
            del data["drc_rules"][k]
        else:
            data["drc_rules"][k] = v
    js.write_text(json.dumps(data))


def test_committed_table_equals_fresh_read_of_deck(tmp_path):
    out = tmp_path / "sg13g2_rules.py"
    r = subprocess.run([sys.executable, str(ROOT / "rules/gen_sg13g2_rules.py"),
                        "--out", str(out)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert out.read_bytes() == (ROOT / "rules/sg13g2_rules.py").read_bytes(), \
        "rules/sg13g2_rules.py differs from the kit's deck; rerun rules/gen_sg13g2_rules.py"


@pytest.mark.parametrize("name, value", [
    ("Act.a", 0.15), ("Cnt.a", 0.16), ("M1.b", 0.18), ("NW.b1", 1.8), ("Gat.a", 0.13),
    ("M2.a", 0.20), ("V1.a", 0.19), ("Gat.c", 0.18)])
def test_known_values_in_um(name, value):
    assert table.rule(name) == pytest.approx(value)
    assert f"{value:g}" in table.DESCRIPTIONS[name]


def test_table_contents():
    assert table.VALUES["Act_a"] == 0.15 and table.VALUES["grid"] == 0.005
    assert table.KEYS["M1.e"][0] == "M1_e"
    assert all(d.isascii() for d in table.DESCRIPTIONS.values())
    assert "um" in table.DESCRIPTIONS["Act.a"]
    assert set(table.RULES) <= set(table.DESCRIPTIONS)
    with pytest.raises(KeyError, match="'Foo.x' is not a rule"):
        table.rule("Foo.x")
    with pytest.raises(KeyError, match="'Cnt.g' has no single JSON value"):
        table.rule("Cnt.g")


def test_small_case_reads(case):
    _, (values, rules, keys, descs, skipped) = gen.generate(case[0])
    assert values == {"grid": 0.005, "Act_a": 0.15, "Mn_e": 0.24, "Mn_e_w": 0.39,
                      "Gat_c": 0.18}
    assert rules == {"Act.a": 0.15, "M2.e": 0.24, "M3.e": 0.24, "Gat.c": 0.18}
    assert keys["M3.e"] == ("Mn_e", "Mn_e_w")
    assert descs["Act.a"] == "5.5. Act.a : Min. Activ width : 0.15 um"
    assert descs["M2.e"] == "5.17. M2.e wider than 0.195 um is 0.24 um"
    assert descs["Cnt.g"] == "Cont must be within Activ or GatPoly"
    assert skipped == []


def test_printed_number_must_agree_to_link_by_name(case):
    set_json(case[1], Gat_c=0.2)
    _, (_, rules, _, descs, _) = gen.generate(case[0])
    assert "Gat.c" not in rules and "Gat.c" in descs


def test_missing_value_fails(case):
    set_json(case[1], Act_a=None)
    with pytest.raises(gen.RulesError, match=r"mini.drc:4: .*drc_rules\['Act_a'\] is missing"):
        gen.generate(case[0])


@pytest.mark.parametrize("bad", ["0.15", "No value", True, [0.15]])
def test_non_numeric_value_fails(case, bad):
    set_json(case[1], Mn_e=bad)
    with pytest.raises(gen.RulesError, match=r"drc_rules\['Mn_e'\] = .* is not a number"):
        gen.generate(case[0])


def test_missing_deck_fails(case):
    (case[1] / "mini.drc").unlink()
    with pytest.raises(gen.RulesError, match="missing DRC deck: no \\*.drc files"):
        gen.generate(case[0])


def test_missing_json_fails(case):
    (case[1] / gen.JSON_NAME).unlink()
    with pytest.raises(gen.RulesError, match="missing rule values: .*does not exist"):
        gen.generate(case[0])


def test_unknown_kit_fails():
    with pytest.raises(gen.RulesError, match="kit 'nokit' not found under PDK_ROOT"):
        gen.generate(PDK_ROOT or str(CASE), "nokit")
    r = subprocess.run([sys.executable, str(ROOT / "rules/gen_sg13g2_rules.py"),
                        "--kit", "nokit", "--out", os.devnull], capture_output=True, text=True)
    assert r.returncode != 0
    assert "kit 'nokit' not found" in r.stderr
