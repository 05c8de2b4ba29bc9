# ==============================================================================
# test_report.py : flip-flop figures and the cells page
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

from wilqa.errors import InputError
from wilqa.report import (KIT_LIBERTY, LIBERTIES, Library, bilinear, collect, figures, page,
                          write_page)

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = LIBERTIES[0]

SNIPPET = """\
library (snippet) {{
  time_unit : "{time}";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  lu_table_template (delay_2x2) {{
    variable_1 : {variable_1};
    variable_2 : {variable_2};
  }}
  lu_table_template (constraint_2x2) {{
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }}
  cell (snipff_1) {{
    area : 20.5;
    cell_leakage_power : 123.4;
    ff (IQ,IQN) {{
      clocked_on : "CK";
      next_state : "D";
    }}
    pin (D) {{
      direction : input;
      capacitance : 0.001;
      timing () {{
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {{
{setup_rise}
        }}
        fall_constraint (constraint_2x2) {{
{setup_fall}
        }}
      }}
      timing () {{
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {{
{hold_rise}
        }}
        fall_constraint (constraint_2x2) {{
{hold_fall}
        }}
      }}
    }}
    pin (CK) {{
      direction : input;
      clock : true;
      capacitance : 0.002;
    }}
    pin (Q) {{
      direction : output;
      function : "IQ";
      timing () {{
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {{
{cell_rise}
        }}
        cell_fall (delay_2x2) {{
{cell_fall}
        }}
      }}
    }}
  }}
}}
"""


def rows(index_1, index_2, values):
    text = lambda items: ", ".join(f"{item:g}" for item in items)
    body = ", ".join(f'"{text(row)}"' for row in values)
    return (f'          index_1 ("{text(index_1)}");\n'
            f'          index_2 ("{text(index_2)}");\n'
            f"          values ({body});")


def constraint(corner, scale=1.0):
    slews = [0.0186 * scale, 0.5 * scale]
    return rows(slews, slews, [[corner * scale, 0.9 * scale], [0.9 * scale, 0.9 * scale]])


# The delay point (0.0966 ns, 0.0234 pF) lies a quarter along index_1 and half
# along index_2, so cell_rise there is 0.75*0.5*(0.2+0.3) + 0.25*0.5*(0.4+0.7)
# = 0.325 ns, and cell_fall (every value halved) is 0.1625 ns.
SLEWS  = [0.0186, 0.3306]
LOADS  = [0.001, 0.0458]
VALUES = [[0.2, 0.3], [0.4, 0.7]]


def snippet(path, setup=(0.05, 0.02), hold=(-0.01, 0.03), time="1ns", swapped=False):
    scale = {"1ns": 1.0, "1ps": 1000.0}[time]
    slews = [slew * scale for slew in SLEWS]

    def delay(factor):
        values = [[value * factor * scale for value in row] for row in VALUES]
        if swapped:
            return rows(LOADS, slews, [list(column) for column in zip(*values)])
        return rows(slews, LOADS, values)

    variables = ("input_net_transition", "total_output_net_capacitance")
    variable_1, variable_2 = variables[::-1] if swapped else variables
    path.write_text(SNIPPET.format(
        time=time, variable_1=variable_1, variable_2=variable_2,
        setup_rise=constraint(setup[0], scale), setup_fall=constraint(setup[1], scale),
        hold_rise=constraint(hold[0], scale), hold_fall=constraint(hold[1], scale),
        cell_rise=delay(1.0), cell_fall=delay(0.5)))
    return path


def without(source, target, pin, attribute):
    """Copy of a Liberty file with the first attribute line in one pin group removed."""
    lines = Path(source).read_text().splitlines(keepends=True)
    start = next(number for number, line in enumerate(lines) if line.strip() == f"pin ({pin}) {{")
    hit = next(number for number in range(start, len(lines))
               if lines[number].strip().startswith(f"{attribute} :"))
    target.write_text("".join(lines[:hit] + lines[hit + 1:]))
    return target


def cli(*arguments, environment=None):
    return subprocess.run([sys.executable, "-m", "wilqa.cli", "report", *arguments],
                          cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                          env=environment, timeout=300)


@pytest.fixture(scope="module")
def columns():
    return collect()


# ------------------------------------------------------------------------------
# Real files
# ------------------------------------------------------------------------------

def test_real_files_give_the_table(columns):
    names = [(column.cell, column.library.path.name) for column in columns]
    assert names == [("tgdff_1", "wilqa_typ_1p20V_25C.lib"),
                     ("sg13g2_dfrbp_1", "sg13g2_stdcell_typ_1p20V_25C.lib"),
                     ("sg13g2_dfrbpq_1", "sg13g2_stdcell_typ_1p20V_25C.lib"),
                     ("tgdff_1", "wilqa_slow_1p08V_125C.lib")]

    # tgdff_1 typical: cell_rise/cell_fall [1][1], constraints [0][0]
    own = columns[0]
    assert own.clock == "CK" and columns[1].clock == "CLK"
    assert own.values["area"] == pytest.approx(30.8448)
    assert own.values["capacitance"] == pytest.approx(3.34743)
    assert own.values["rise"] == pytest.approx(280.618)
    assert own.values["fall"] == pytest.approx(232.028)
    assert own.values["setup"] == pytest.approx(20.3125)
    assert own.values["hold"] == pytest.approx(55.4687)
    assert own.values["leakage"] == pytest.approx(370.909)
    assert set(own.delay.values()) == {"entry [1][1]"}
    assert {entry for entry, _, _ in own.checks.values()} == {"entry [0][0]"}

    text = page(columns)
    for expected in ("   * - clock to Q delay, rise\n     - ps\n     - 280.6\n     - 286.6\n",
                     "``wilqa report``", "$PDK_ROOT/" + KIT_LIBERTY, "RESET_B", "Q_N",
                     "no figure is interpolated", "entry [0][0]"):
        assert expected in text
    assert str(ROOT) not in text and os.environ["PDK_ROOT"] not in text


def test_second_write_is_byte_identical(columns, tmp_path):
    first = write_page(columns, tmp_path / "first.rst")
    result = cli("--out", str(tmp_path / "second.rst"))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.strip().splitlines()
    assert len(lines) == len(columns) + 1 and lines[-1].startswith("verdict: PASS")
    assert (tmp_path / "second.rst").read_bytes() == first.read_bytes()


# ------------------------------------------------------------------------------
# Missing input
# ------------------------------------------------------------------------------

def test_missing_clock_capacitance_is_named(tmp_path):
    broken = without(TYPICAL, tmp_path / "wilqa_typ_1p20V_25C.lib", "CK", "capacitance")
    with pytest.raises(InputError) as caught:
        figures(Library(broken), "tgdff_1")
    message = str(caught.value)
    assert "no capacitance on clock pin CK" in message
    assert "tgdff_1" in message and str(broken) in message


@pytest.mark.parametrize("attribute", ["area", "cell_leakage_power"])
def test_missing_cell_figure_is_named(tmp_path, attribute):
    text = TYPICAL.read_text()
    line = next(line for line in text.splitlines() if line.strip().startswith(f"{attribute} :"))
    broken = tmp_path / "wilqa_typ_1p20V_25C.lib"
    broken.write_text(text.replace(line + "\n", "", 1))
    with pytest.raises(InputError, match=f"tgdff_1: no {attribute}"):
        figures(Library(broken), "tgdff_1")


def test_unknown_cell_fails():
    with pytest.raises(InputError, match="nocell_1") as caught:
        figures(Library(TYPICAL), "nocell_1")
    assert str(TYPICAL) in str(caught.value)


def test_missing_kit_liberty_exits_2(tmp_path):
    result = cli("--out", str(tmp_path / "cells.rst"),
                 environment={**os.environ, "PDK_ROOT": str(tmp_path)})
    assert result.returncode == 2, (result.stdout, result.stderr)
    assert "Liberty file not found" in result.stderr and KIT_LIBERTY in result.stderr
    assert result.stdout.strip().splitlines()[-1].startswith("verdict: ERROR")
    assert not (tmp_path / "cells.rst").exists()


# ------------------------------------------------------------------------------
# Snippets
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("setup, hold", [
    ((0.05, 0.02), (-0.01, 0.03)),
    ((0.02, 0.05), (0.03, -0.01)),
])
def test_worst_of_rise_and_fall_in_both_orders(tmp_path, setup, hold):
    column = figures(Library(snippet(tmp_path / "ff.lib", setup=setup, hold=hold)), "snipff_1")
    assert column.values["setup"] == pytest.approx(50.0)
    assert column.values["hold"] == pytest.approx(30.0)
    assert {entry for entry, _, _ in column.checks.values()} == {"entry [0][0]"}


def test_bilinear_by_hand():
    assert bilinear(SLEWS, LOADS, VALUES, (0.0966, 0.0234))[0] == pytest.approx(0.325)
    assert bilinear(SLEWS, LOADS, VALUES, (0.0186, 0.0234))[0] == pytest.approx(0.25)
    assert bilinear(SLEWS, LOADS, VALUES, (0.3306, 0.001)) == (0.4, "entry [1][0]")
    with pytest.raises(ValueError, match="outside index_2"):
        bilinear(SLEWS, LOADS, VALUES, (0.0966, 0.5))


@pytest.mark.parametrize("time, swapped", [("1ns", False), ("1ps", False), ("1ns", True)])
def test_delay_between_indices_is_interpolated(tmp_path, time, swapped):
    library = Library(snippet(tmp_path / "ff.lib", time=time, swapped=swapped))
    column = figures(library, "snipff_1")
    assert column.values["rise"] == pytest.approx(325.0)
    assert column.values["fall"] == pytest.approx(162.5)
    assert column.values["capacitance"] == pytest.approx(2.0)
    assert all(entry.startswith("interpolated bilinearly") for entry in column.delay.values())


def test_page_says_when_it_interpolates(tmp_path, columns):
    library = Library(snippet(tmp_path / "ff.lib"))
    mixed = [figures(library, "snipff_1")] + columns[1:]
    text = " ".join(page(mixed).split())
    assert ("For ``snipff_1`` in ``ff.lib`` the figures are interpolated bilinearly "
            "within index_1[0] to [1] and index_2[0] to [1].") in text
    assert "the figures are read at entry [1][1]." in text
