# ==============================================================================
# test_build_cli.py : wilqa build input errors and slice Verilog models
# ==============================================================================

import re
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from wilqa.errors import InputError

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


# ------------------------------------------------------------------------------
# Slice Verilog
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("slices")
    result = build("slices/", out=out)
    assert result.returncode == 0, (result.stdout, result.stderr)
    return out


def slice_model(tmp_path, description):
    from wilqa.slices import write_slice_verilog
    return write_slice_verilog(description, ROOT / "cells", ROOT / "verilog", tmp_path / "model.v").read_text()


def test_slice_model_has_one_bit_a_column(built):
    from wilqa.lef import read_pininfo
    from wilqa.slices import load_slice

    description = load_slice(ROOT / "slices" / "sreg4.yaml")
    text = (built / "verilog" / "sreg4.v").read_text()
    instances = re.findall(r"^\s*(\w+) (bit\d+) \((.*)\);$", text, re.M)
    columns = [kind for kind in description["columns"] if kind == "bit"]
    assert len(instances) == len(columns) == 4
    assert {cell for cell, _, _ in instances} == {description["bit"]}

    # Ports in the order of the slice's CDL, and each bit linked to its own
    cdl_ports = list(read_pininfo(built / "slices" / "sreg4.cdl", "sreg4"))
    header = re.search(r"^module sreg4 \((.*)\);$", text, re.M).group(1).split(", ")
    assert header == [port for port in cdl_ports if port not in ("VDD", "VSS")]
    for number, (_, name, links) in enumerate(instances):
        assert name == f"bit{number}"
        assert links == f".D(D{number}), .CK(CK{number}), .Q(Q{number})"
    for port in ("D0", "CK0", "D3", "CK3"):
        assert re.search(rf"^\s*input\s+{port};$", text, re.M)
    assert re.search(r"^\s*output\s+Q3;$", text, re.M)


@pytest.mark.parametrize("bit, says", [
    (["gdff_1"], "is not a cell name"),
    ("gdff 1", "is not a cell name"),
    ("nocell_1", "schematic .* not found"),
    ("fill_1", "Verilog model .* not found"),
])
def test_slice_with_bad_bit_cell(tmp_path, bit, says):
    from wilqa.slices import load_slice

    path = tmp_path / "sreg4.yaml"
    description = yaml.safe_load((ROOT / "slices" / "sreg4.yaml").read_text())
    path.write_text(yaml.safe_dump(description | {"bit": bit}))
    with pytest.raises(InputError, match=says):
        slice_model(tmp_path, load_slice(path))


def test_slice_with_bit_model_off_its_cdl(tmp_path):
    from wilqa.slices import write_slice_verilog

    verilog = tmp_path / "verilog"
    verilog.mkdir()
    model = (ROOT / "verilog" / "gdff_1.v").read_text().replace("(D, CK, Q)", "(DATA, CK, Q)")
    (verilog / "gdff_1.v").write_text(model)
    description = {"name": "sreg4", "bit": "gdff_1", "columns": ["service", "bit", "service"]}
    with pytest.raises(InputError, match="has ports DATA CK Q"):
        write_slice_verilog(description, ROOT / "cells", verilog, tmp_path / "model.v")


def test_slice_model_equals_committed(built):
    text = (built / "verilog" / "sreg4.v").read_text()
    assert text == (ROOT / "verilog" / "sreg4.v").read_text()
    assert "Generated by wilqa build" in text.splitlines()[2]
