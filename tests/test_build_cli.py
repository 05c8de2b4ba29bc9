# ==============================================================================
# test_build_cli.py : wilqa build refuses unreadable input
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent
CASES = Path("tests/cases")
RULES = Path("rules/sg13g2.yaml")


def build(*arguments, out):
    return subprocess.run([sys.executable, "-m", "wilqa.cli", "build", *arguments,
                           "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                          timeout=300)


def assert_input_error(result, *names):
    assert result.returncode == 2, (result.returncode, result.stdout, result.stderr)
    for name in names:
        assert name in result.stderr, (name, result.stderr)
    verdict = result.stdout.strip().splitlines()[-1:]
    assert verdict and "ERROR" in verdict[0], result.stdout


# ------------------------------------------------------------------------------
# Slice folder
# ------------------------------------------------------------------------------

def test_missing_slice_folder(tmp_path):
    missing = tmp_path / "no_slices"
    result = build(str(missing), out=tmp_path / "out")
    assert_input_error(result, str(missing))


def test_garbled_pitch(tmp_path):
    slices = CASES / "build_slices_garbled"
    result = build(str(slices), out=tmp_path / "out")
    assert_input_error(result, str(slices / "pitch.yaml"))


# ------------------------------------------------------------------------------
# Rule table
# ------------------------------------------------------------------------------

def test_garbled_rule_table(tmp_path):
    rules = CASES / "build_garbled_rules.yaml"
    result = build("slices/", "--rules", str(rules), out=tmp_path / "out")
    assert_input_error(result, str(rules))


# The real cells are drawn here, because a missing rule is only found when a
# layout asks for it.
def test_rule_missing_from_table(tmp_path):
    layouts = sorted((ROOT / "cells").glob("*/layout.py"))
    assert layouts, "no cells/*/layout.py to draw"

    table = yaml.safe_load((ROOT / RULES).read_text())
    assert "M1.b" in table["rules"], f"{RULES} has no M1.b to take out"
    del table["rules"]["M1.b"]
    rules = tmp_path / "sg13g2_without_M1b.yaml"
    rules.write_text(yaml.safe_dump(table, sort_keys=False))

    result = build("slices/", "--rules", str(rules), out=tmp_path / "out")
    assert_input_error(result, str(rules), "M1.b")
