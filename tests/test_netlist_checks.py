# ==============================================================================
# test_netlist_checks.py : check clockload and check storage on their cases
# ==============================================================================

import re
import subprocess
import sys
from pathlib import Path

import pytest

from wilqa.checks import clockload
from wilqa.checks.cells import open_liberty
from wilqa.checks.clockload import BAND, GATE_CAP, clock_load
from wilqa.checks.netlist import read_netlist
from wilqa.checks.storage import storage_nodes
from wilqa.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "netlist_checks"
LIBERTY = CASES / "cases.lib"
MODELS = Path("ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib")


@pytest.fixture(scope="module")
def library():
    return open_liberty(LIBERTY)


def wilqa_check(check, *cells):
    command = [sys.executable, "-m", "wilqa.cli", "check", check, "--liberty", str(LIBERTY)]
    command += [str(CASES / f"{cell}.cir") for cell in cells]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)


# ------------------------------------------------------------------------------
# Gate capacitance per area
# ------------------------------------------------------------------------------

def test_gate_capacitance_follows_the_model_card():
    import os

    text = (Path(os.environ["PDK_ROOT"]) / MODELS).read_text()
    for kind, model in (("n", "sg13g2_lv_nmos"), ("p", "sg13g2_lv_pmos")):
        found = re.findall(rf"toxo\s*=\s*'([0-9.eE+-]+)\*{model}_toxo'", text)
        assert found and {float(value) for value in found} == {clockload.TOXO[kind]}
    assert set(re.findall(r"epsroxo\s*=\s*([0-9.]+)", text)) == {"3.9"}
    assert GATE_CAP["n"] == pytest.approx(15.413, abs=1e-3)
    assert GATE_CAP["p"] == pytest.approx(17.525, abs=1e-3)


# ------------------------------------------------------------------------------
# check clockload
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell, passes", [("band_low_in", True), ("band_low_out", False),
                                          ("band_high_in", True), ("band_high_out", False)])
def test_band_edges(library, cell, passes):
    load = clock_load(CASES / f"{cell}.cir", library)
    assert load.gate_cap == pytest.approx(0.1 * GATE_CAP["n"] + 0.1 * GATE_CAP["p"])
    assert load.passed is passes
    assert abs(load.ratio - BAND[0 if "low" in cell else 1]) < 5e-4


def test_two_clock_nets_in_both_orders(library):
    for cell in ("two_clocks_ab", "two_clocks_ba"):
        load = clock_load(CASES / f"{cell}.cir", library)
        assert load.areas["ckp"] == pytest.approx(1.0 * 0.13)
        assert load.areas["ckb"] == pytest.approx(3.0 * 0.13 + (0.42 + 0.64) * 0.13)
        assert load.kinds["ckb"] == ["buffered", "internal"]


def test_only_transmission_gates_make_internal_clock_nets(library):
    # glat_ok also holds a lone NFET on CK in its gating stack and a clocked feedback stack
    assert clock_load(CASES / "glat_ok.cir", library).kinds == \
        {"CK": ["pin"], "ckg": ["internal"], "ckg_n": ["internal"]}


def test_gated_latch_passes_and_raw_clock_fails(library):
    assert clock_load(CASES / "glat_ok.cir", library).passed
    load = clock_load(CASES / "glat_raw.cir", library)
    assert load.gated
    assert load.faults == ["CK drives M$7, the NFET between D and s, which is in no static gate "
                           "(a transmission gate or clocked stack)"]


def test_ungated_latch_may_clock_its_gates_directly(library):
    load = clock_load(CASES / "lat_fb.cir", library)
    assert not load.gated and load.passed


def test_no_logic_cell_is_not_judged(tmp_path, library):
    netlist = tmp_path / "tapend_1.cir"
    netlist.write_text("* no devices\n")
    load = clock_load(netlist, library)
    assert not load.judged and load.reason.startswith("not judged")


def test_command_exit_codes():
    result = wilqa_check("clockload", "glat_ok", "band_low_in")
    assert result.returncode == 0, result.stdout
    result = wilqa_check("clockload", "glat_ok", "band_low_out")
    assert result.returncode == 1 and "FAIL band_low_out" in result.stdout


@pytest.mark.parametrize("check", ["clockload", "storage"])
@pytest.mark.parametrize("cell, message", [
    ("nolib_1", "nolib_1 is in neither"),
    ("garbled_1", "garbled_1.cir:24: unparsed line"),
    ("empty_1", "empty_1.cir: netlist is empty"),
    ("missing_1", "missing_1.cir: netlist not found"),
])
def test_unreadable_input_exits_2(check, cell, message):
    result = wilqa_check(check, "lat_fb", cell)
    assert result.returncode == 2
    assert message in result.stdout
    assert "lat_fb:" in result.stdout


def test_unknown_model_and_missing_width(tmp_path):
    for text, message in (("M$1 a b c d nmos_x L=0.13u W=1u", "unknown model"),
                          ("M$1 a b c d sg13_lv_nmos L=0.13u", "no W or no L"),
                          ("M$1 a b c d sg13_lv_nmos L=0.13u W=1u M=2", "multiplier")):
        path = tmp_path / "x_1.cir"
        path.write_text(f".SUBCKT x_1 a b c d\n{text}\n.ENDS x_1\n")
        with pytest.raises(InputError, match=message):
            read_netlist(path)


# ------------------------------------------------------------------------------
# check storage
# ------------------------------------------------------------------------------

def test_latch_with_feedback_is_held(library):
    result = storage_nodes(CASES / "lat_fb.cir", library)
    assert result.nodes == ["s"] and result.passed


def test_latch_without_feedback_is_listed(library):
    result = storage_nodes(CASES / "lat_nofb.cir", library)
    assert list(result.floating) == ["s"]
    assert {inputs["CK"] for inputs, _ in result.floating["s"]} == {0}


def test_gated_latch_is_held(library):
    assert storage_nodes(CASES / "glat_ok.cir", library).passed


def test_storage_command_fails_on_listed_node():
    result = wilqa_check("storage", "lat_fb", "lat_nofb")
    assert result.returncode == 1
    assert "FAIL lat_nofb: storage node s floats with CK=0 (4 of 8 states)" in result.stdout


def test_crash_inside_a_check_is_an_error(monkeypatch, capsys):
    from wilqa import cli
    from wilqa.checks import storage

    def crash(path, library):
        raise RuntimeError("planted")

    monkeypatch.setattr(storage, "storage_nodes", crash)
    status = cli.main(["check", "storage", "--liberty", str(LIBERTY), str(CASES / "lat_fb.cir")])
    printed = capsys.readouterr().out
    assert status == 2
    assert "ERROR lat_fb: RuntimeError inside check storage: planted" in printed
