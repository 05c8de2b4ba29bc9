# ==============================================================================
# test_verilog.py : Verilog models read back from a written Liberty
# ==============================================================================

import re
import subprocess

import pytest

from test_liberty import CORNER, all_records
from wilqa.char.liberty import write_library
from wilqa.char.verilog import Expression, limit, worst, write_verilog
from wilqa.errors import InputError

LIBRARY = "wilqa_typ_1p20V_25C.lib"


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    root = tmp_path_factory.mktemp("views")
    records = {item["cell"]: item for item in all_records()}
    path = write_library(root / "lib" / LIBRARY, CORNER, list(records.values()))
    return root, path, records


def model(library, cell):
    root, path, _ = library
    return write_verilog(path, cell, root / "verilog" / f"{cell}.v")


def compile_verilog(*paths):
    result = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", "/dev/null",
                             *map(str, paths)], capture_output=True, text=True, timeout=60)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if "Timing checks are not supported" not in line]
    return result.returncode, "\n".join(errors)


def at(table):
    return table[1][1]


def figure(value):
    return f"{value:.6g}"


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

def test_worst_takes_larger_in_both_orders():
    assert worst(0.12, 0.31) == 0.31
    assert worst(0.31, 0.12) == 0.31
    assert worst(-0.08, -0.02) == -0.02
    assert worst(-0.02, -0.08) == -0.02


def test_negative_limit_is_written_as_zero_with_comment():
    text, note = limit(-0.0432)
    assert text == "0"
    assert "-0.0432" in note and "written as 0" in note
    assert limit(0.0432) == ("0.0432", "")
    assert limit(0.0) == ("0", "")


@pytest.mark.parametrize("source, expected", [
    ("(A^CI)",  "A ^ CI"),
    ("(A&CI)",  "A & CI"),
    ("!RN",     "~RN"),
    ("A'",      "~A"),
    ("A B + C", "(A & B) | C"),
    ("A*B^C",   "A & (B ^ C)"),
    ("!(A|B)",  "~(A | B)"),
    ("A & 1",   "A & 1'b1"),
])
def test_expression_to_verilog(source, expected):
    assert Expression(source, {"A", "B", "C", "CI", "RN"}, "test").verilog() == expected


def test_expression_with_unknown_pin_raises():
    with pytest.raises(InputError, match="QN"):
        Expression("!QN", {"Q"}, "test").verilog()


# ------------------------------------------------------------------------------
# Models
# ------------------------------------------------------------------------------

def test_ff_compiles_with_table_entries(library):
    path = model(library, "tgdff_1")
    text = path.read_text()
    status, errors = compile_verilog(path)
    assert status == 0, errors
    assert "../lib/wilqa_typ_1p20V_25C.lib" in text.splitlines()[1]
    assert str(library[0]) not in text
    assert "`timescale 1ns/1ps" in text and "`celldefine" in text
    assert "module tgdff_1 (D, CK, Q);" in text
    assert re.search(r"always @\(posedge CK\)\s+IQ <= D;", text)
    assert "buf (Q, IQ);" in text

    arcs = library[2]["tgdff_1"]["timing"]
    delay, setup, hold = arcs
    rise, fall = figure(at(delay["cell_rise"])), figure(at(delay["cell_fall"]))
    assert f"(posedge CK => (Q +: D)) = ({rise}, {fall});" in text

    value = worst(at(setup["rise_constraint"]), at(setup["fall_constraint"]))
    assert value > 0
    assert f"$setup(D, posedge CK, {figure(value)}, notifier);" in text

    value = worst(at(hold["rise_constraint"]), at(hold["fall_constraint"]))
    assert value < 0
    line = next(line for line in text.splitlines() if "$hold" in line)
    assert line.strip().startswith("$hold(posedge CK, D, 0, notifier);")
    assert figure(value) in line


def test_ff_with_clear_is_asynchronous(library):
    path = model(library, "tgdfrq_1")
    text = path.read_text()
    status, errors = compile_verilog(path)
    assert status == 0, errors
    assert re.search(r"always @\(posedge CK or negedge RN\)\s+if \(~RN\)\s+IQ <= 1'b0;"
                     r"\s+else\s+IQ <= D;", text)
    arcs = library[2]["tgdfrq_1"]["timing"]
    assert f"(negedge RN => (Q +: 1'b0)) = {figure(at(arcs[3]['cell_fall']))};" in text
    assert f"$recovery(posedge RN, posedge CK, {figure(at(arcs[4]['rise_constraint']))}" in text
    assert "$removal(posedge RN, posedge CK, 0, notifier);" in text


def test_latch_compiles(library):
    path = model(library, "tglat_1")
    text = path.read_text()
    status, errors = compile_verilog(path)
    assert status == 0, errors
    assert re.search(r"always @\*\s+if \(EN\)\s+IQ <= D;", text)
    assert "buf (Q, IQ);" in text
    arcs = library[2]["tglat_1"]["timing"]
    rise, fall = figure(at(arcs[0]["cell_rise"])), figure(at(arcs[0]["cell_fall"]))
    assert f"(D => Q) = ({rise}, {fall});" in text
    assert "(posedge EN => (Q +: D))" in text
    assert "$setup(D, negedge EN, " in text and "$hold(negedge EN, D, " in text


def test_comb_compiles(library):
    path = model(library, "ha_1")
    text = path.read_text()
    status, errors = compile_verilog(path)
    assert status == 0, errors
    assert "module ha_1 (A, CI, S, CO);" in text
    assert re.search(r"assign S_value\s+= A \^ CI;", text)
    assert re.search(r"assign CO_value\s+= A & CI;", text)
    assert "buf (S, S_value);" in text and "buf (CO, CO_value);" in text
    assert "reg" not in text and "$setup" not in text
    arcs = library[2]["ha_1"]["timing"]
    rise, fall = figure(at(arcs[3]["cell_rise"])), figure(at(arcs[3]["cell_fall"]))
    assert f"(CI => CO) = ({rise}, {fall});" in text


def test_models_simulate(library):
    root = library[0]
    paths = [model(library, cell) for cell in ("tgdff_1", "tgdfrq_1", "tglat_1", "ha_1")]
    bench = root / "bench.v"
    bench.write_text("""`timescale 1ns/1ps
module bench;
  reg d = 0, ck = 0, rn = 1, en = 0, a = 0, ci = 0;
  wire q, qr, ql, s, co;
  tgdff_1  flop  (.D(d), .CK(ck), .Q(q));
  tgdfrq_1 clear (.D(d), .CK(ck), .RN(rn), .Q(qr));
  tglat_1  latch (.D(d), .EN(en), .Q(ql));
  ha_1     adder (.A(a), .CI(ci), .S(s), .CO(co));
  initial begin
    #1 rn = 0; #1 $display("clear %b", qr);
    rn = 1; d = 1; #1 ck = 1; #1 $display("flop %b %b", q, qr);
    ck = 0; d = 0; #1 $display("hold %b", q);
    en = 1; #1 $display("latch %b", ql); d = 1; #1 $display("latch %b", ql);
    en = 0; d = 0; #1 $display("latch %b", ql);
    a = 1; #1 $display("adder %b%b", co, s); ci = 1; #1 $display("adder %b%b", co, s);
    $finish;
  end
endmodule
""")
    run = root / "bench.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(run), str(bench),
                             *map(str, paths)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    result = subprocess.run(["vvp", "-n", str(run)], capture_output=True, text=True, timeout=60)
    assert result.stdout.splitlines()[:8] == ["clear 0", "flop 1 1", "hold 1", "latch 0",
                                              "latch 1", "latch 1", "adder 01", "adder 10"]


def test_second_write_is_identical(library):
    first = model(library, "tgdfrq_1").read_bytes()
    assert model(library, "tgdfrq_1").read_bytes() == first


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_liberty_raises(tmp_path):
    with pytest.raises(InputError, match="not found"):
        write_verilog(tmp_path / LIBRARY, "tgdff_1", tmp_path / "tgdff_1.v")


def test_unknown_cell_raises(library, tmp_path):
    with pytest.raises(InputError, match="inv_1"):
        write_verilog(library[1], "inv_1", tmp_path / "inv_1.v")
    assert not (tmp_path / "inv_1.v").exists()


def test_garbled_liberty_raises(library, tmp_path):
    path = tmp_path / LIBRARY
    path.write_text(library[1].read_text().replace("values ( \\", "values ( \\ {", 1))
    with pytest.raises(InputError, match="not readable"):
        write_verilog(path, "ha_1", tmp_path / "ha_1.v")
