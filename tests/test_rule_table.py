# ==============================================================================
# test_rule_table.py : rule table against the installed SG13G2 deck
# ==============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from wilqa.checks.ruletable import DECKS, LAYER_MAP, TECH, VALUES, check_rule_table, main
from wilqa.errors import InputError
from wilqa.rules import DEFAULT, Rules

CASES = Path(__file__).resolve().parent / "cases"
ROOT  = Path(__file__).resolve().parent.parent


def kit_copy(tmp_path):
    source = Path(os.environ["PDK_ROOT"]) / TECH
    target = tmp_path / TECH
    shutil.copytree(source / DECKS, target / DECKS)
    shutil.copy(source / LAYER_MAP, target / LAYER_MAP)
    return tmp_path, target / DECKS


def problems_about(problems, name):
    return [problem for problem in problems if problem.startswith(f"{name}: ")]


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

def test_project_table_agrees_with_kit():
    assert check_rule_table(DEFAULT) == []


def test_command_passes_on_project_table():
    result = subprocess.run([sys.executable, "-m", "wilqa.checks.ruletable"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "Act.a 0.15 ok" in result.stdout
    assert result.stdout.splitlines()[-1].startswith("verdict: PASS")


def test_copied_kit_agrees(tmp_path):
    pdk_root, _ = kit_copy(tmp_path)
    assert check_rule_table(DEFAULT, pdk_root) == []


# ------------------------------------------------------------------------------
# Disagreement
# ------------------------------------------------------------------------------

def test_value_one_grid_step_off():
    problems = check_rule_table(CASES / "rules_value_off.yaml")

    above = problems_about(problems, "Act.a")
    assert any("0.155" in problem and "Act_a = 0.15" in problem for problem in above), problems

    below = problems_about(problems, "NW.c")
    assert any("0.305" in problem and "NW_c = 0.31" in problem for problem in below), problems
    assert any("sg13g2_maximal.drc states 0.31" in problem for problem in below), problems


def test_rule_the_deck_lacks():
    problems = check_rule_table(CASES / "rules_unknown_rule.yaml")
    assert problems_about(problems, "Act.a") == []
    assert any("reports no rule Act.z" in problem
               for problem in problems_about(problems, "Act.z")), problems


def test_key_of_another_rule():
    problems = check_rule_table(CASES / "rules_wrong_key.yaml")
    assert any("Vn_c1" in problem and "V2.c1" in problem
               for problem in problems_about(problems, "M2.c1")), problems


def test_layer_purpose_off():
    problems = check_rule_table(CASES / "rules_layer_off.yaml")
    assert any("metal1_pin at 8/2" in problem
               for problem in problems_about(problems, "Metal1.pin")), problems


def test_layer_lines_show_the_table_pair(capsys):
    assert main([]) == 0
    shown = dict(line.split()[:2] for line in capsys.readouterr().out.splitlines()[:-1])
    table = Rules(DEFAULT).layer_table
    assert {name: shown.get(name) for name in table} == \
           {name: f"{number}/{datatype}" for name, (number, datatype) in table.items()}

    # The pair of the table stands beside the kit's own
    assert main([str(CASES / "rules_layer_off.yaml")]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert any(line.startswith("Metal1.pin 8/3 FAIL") and "at 8/2" in line for line in lines), lines


def test_command_exit_status_on_disagreement(capsys):
    assert main([str(CASES / "rules_value_off.yaml")]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert any(line.startswith("Act.a 0.155 FAIL") for line in lines)
    assert lines[-1].startswith("verdict: FAIL")


# ------------------------------------------------------------------------------
# Unreadable input
# ------------------------------------------------------------------------------

def test_garbled_json(tmp_path):
    pdk_root, decks = kit_copy(tmp_path)
    (decks / VALUES).write_text('{"drc_rules": {"Act_a": 0.15,')
    with pytest.raises(InputError, match=f"{VALUES}: not valid JSON"):
        check_rule_table(DEFAULT, pdk_root)


def test_deck_file_without_outputs(tmp_path):
    pdk_root, decks = kit_copy(tmp_path)
    deck = decks / "feol" / "5_5_activ.drc"
    kept = [line for line in deck.read_text().splitlines() if "output(" not in line]
    deck.write_text("\n".join(kept) + "\n")
    with pytest.raises(InputError, match="5_5_activ.drc: no output"):
        check_rule_table(DEFAULT, pdk_root)


def test_garbled_yaml():
    with pytest.raises(InputError, match="rules_garbled.yaml: not valid YAML"):
        check_rule_table(CASES / "rules_garbled.yaml")


def test_missing_table(tmp_path):
    with pytest.raises(InputError, match="absent.yaml: rule table not found"):
        check_rule_table(tmp_path / "absent.yaml")


def test_other_kit():
    with pytest.raises(InputError, match="'nokit'"):
        check_rule_table(CASES / "rules_nokit.yaml")


def test_command_exit_status_on_input_error(capsys):
    assert main([str(CASES / "rules_nokit.yaml")]) == 2
    captured = capsys.readouterr()
    assert "nokit" in captured.err
    assert captured.out.splitlines()[-1].startswith("verdict: ERROR")
