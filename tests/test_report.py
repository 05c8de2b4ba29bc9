# ==============================================================================
# test_report.py : flip-flop and latch figures and the cells page
# ==============================================================================

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from wilqa.char.liberty import write_library
from wilqa.errors import InputError
from wilqa.report import (HAND_CHECKS, KIT_CELLS, KIT_LIBERTY, LIBERTIES, Library, antenna, conditions,
                          bilinear, collect, declared_cells, figures, page, write_page)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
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


def without(source, target, pin, attribute, cell=None):
    """Copy of a Liberty file with the first attribute line in one pin group removed."""
    lines = Path(source).read_text().splitlines(keepends=True)
    first = 0 if cell is None else \
            next(number for number, line in enumerate(lines) if line.strip() == f"cell ({cell}) {{")
    start = next(number for number in range(first, len(lines))
                 if lines[number].strip() == f"pin ({pin}) {{")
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
    typical, slow, kit = "wilqa_typ_1p20V_25C.lib", "wilqa_slow_1p08V_125C.lib", \
        "sg13g2_stdcell_typ_1p20V_25C.lib"
    assert names == [("gdff_1", typical), ("tgdff_1", typical),
                     ("sg13g2_dfrbp_1", kit), ("sg13g2_dfrbpq_1", kit),
                     ("gdff_1", slow), ("tgdff_1", slow),
                     ("glatn_1", typical), ("glatp_1", typical),
                     ("sg13g2_dlhq_1", kit),
                     ("glatn_1", slow), ("glatp_1", slow)]

    # tgdff_1 typical: cell_rise/cell_fall [1][1], constraints [0][0]
    own = columns[1]
    assert own.clock == "CK" and columns[2].clock == "CLK"
    assert own.values["area"] == pytest.approx(30.8448)
    assert own.values["capacitance"] == pytest.approx(3.32638)
    assert own.values["rise"] == pytest.approx(326.4)
    assert own.values["fall"] == pytest.approx(304.296)
    assert own.values["setup"] == pytest.approx(8.30471)
    assert own.values["hold"] == pytest.approx(68.1125)
    assert own.values["leakage"] == pytest.approx(194.156)
    assert set(own.delay.values()) == {"entry [1][1]"}
    assert {entry for entry, _, _ in own.checks.values()} == {"entry [0][0]"}

    text = page(columns)
    for expected in ("   * - clock to Q delay, rise\n     - ps\n     - 431.6\n     - 326.4\n     - 286.6\n",
                     "``wilqa report``", "$PDK_ROOT/" + KIT_LIBERTY, "RESET_B", "Q_N",
                     "no figure is interpolated", "entry [0][0]"):
        assert expected in text
    assert str(ROOT) not in text and os.environ["PDK_ROOT"] not in text


def test_second_write_is_byte_identical(columns, tmp_path):
    from wilqa.report import CAPACITANCE_CHECK, read_capacitance_check

    first = write_page(columns, tmp_path / "first.rst", antenna(columns),
                       read_capacitance_check(CAPACITANCE_CHECK))
    result = cli("--out", str(tmp_path / "second.rst"))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.strip().splitlines()
    assert len(lines) == len(columns) + 1 and lines[-1].startswith("verdict: PASS")
    assert (tmp_path / "second.rst").read_bytes() == first.read_bytes()


# ------------------------------------------------------------------------------
# Missing input
# ------------------------------------------------------------------------------

def test_missing_clock_capacitance_is_named(tmp_path):
    broken = without(TYPICAL, tmp_path / "wilqa_typ_1p20V_25C.lib", "CK", "capacitance",
                     cell="tgdff_1")
    with pytest.raises(InputError) as caught:
        figures(Library(broken), "tgdff_1")
    message = str(caught.value)
    assert "no capacitance on clock pin CK" in message
    assert "tgdff_1" in message and str(broken) in message


@pytest.mark.parametrize("attribute", ["area", "cell_leakage_power"])
def test_missing_cell_figure_is_named(tmp_path, attribute):
    text = TYPICAL.read_text()
    start = text.index("cell (tgdff_1) {")
    line = next(line for line in text[start:].splitlines() if line.strip().startswith(f"{attribute} :"))
    broken = tmp_path / "wilqa_typ_1p20V_25C.lib"
    broken.write_text(text[:start] + text[start:].replace(line + "\n", "", 1))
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


# ------------------------------------------------------------------------------
# Latches
# ------------------------------------------------------------------------------

CORNERS = {
    "typ":  {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25},
    "slow": {"name": "slow_1p08V_125C", "process": "ss", "vdd": 1.08, "temp": 125},
}
LATCHES = ("sniplatn_1", "sniplatp_1")
SLOWER  = 1.5


def kit_path():
    return Path(os.environ["PDK_ROOT"]) / KIT_LIBERTY


def record(name):
    return json.loads((CASES / f"report_{name}.json").read_text())


def arcs_of(item, timing_type):
    return [entry for entry in item["timing"] if entry["timing_type"] == timing_type]


def latch_library(path, corner="typ", names=LATCHES, edit=None):
    """Liberty file written by wilqa char from the latch records, slower at the slow corner."""
    records = []
    for name in names:
        item = record(name) if name in LATCHES else \
               json.loads((CASES / f"char_{name}.json").read_text())
        item["corner"] = CORNERS[corner]
        if corner == "slow":
            for entry in item["timing"]:
                for table in ("cell_rise", "cell_fall"):
                    if table in entry:
                        entry[table] = [[value * SLOWER for value in row] for row in entry[table]]
        if edit:
            edit(item)
        records.append(item)
    write_library(path, CORNERS[corner], records)
    return path


@pytest.fixture(scope="module")
def latch_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("latches")
    return (latch_library(folder / "typ.lib"), latch_library(folder / "slow.lib", "slow"))


@pytest.fixture(scope="module")
def latch_columns(latch_files):
    return collect(liberties=latch_files, kit=kit_path())


# The records read at [1][1] for delays and [0][0] for constraints. sniplatp_1
# has its larger setup in fall_constraint and larger hold in rise_constraint;
# sniplatn_1 has the two tables swapped, so the worst is picked in both orders.
EXPECTED = {
    "sniplatp_1": {"area": 21.7728, "capacitance": 1.9, "rise": 247.226, "fall": 214.098,
                   "through_rise": 234.226, "through_fall": 202.008, "setup": 95.355,
                   "hold": 12.642, "leakage": 87.875},
    "sniplatn_1": {"area": 23.5872, "capacitance": 2.1, "rise": 271.949, "fall": 235.508,
                   "through_rise": 257.649, "through_fall": 222.209, "setup": 95.355,
                   "hold": 12.642, "leakage": 97.875},
    "sg13g2_dlhq_1": {"area": 30.8448, "capacitance": 2.28336, "rise": 250.949,
                      "fall": 251.575, "through_rise": 276.844, "through_fall": 246.215,
                      "setup": 102.698, "hold": -36.6779, "leakage": 368.537},
}


def test_latch_columns_sit_beside_the_kit_latch(latch_columns):
    names = [(column.cell, column.library.path.name, column.kind) for column in latch_columns]
    assert names == [("sniplatn_1", "typ.lib", "latch"), ("sniplatp_1", "typ.lib", "latch"),
                     ("sg13g2_dlhq_1", "sg13g2_stdcell_typ_1p20V_25C.lib", "latch"),
                     ("sniplatn_1", "slow.lib", "latch"), ("sniplatp_1", "slow.lib", "latch")]
    for column in latch_columns[:3]:
        for key, value in EXPECTED[column.cell].items():
            assert column.values[key] == pytest.approx(value, rel=1e-5), (column.cell, key)
        assert set(column.delay.values()) == {"entry [1][1]"}
        assert {entry for entry, _, _ in column.checks.values()} == {"entry [0][0]"}
    slow = latch_columns[4]
    assert slow.values["rise"] == pytest.approx(247.226 * SLOWER)
    assert slow.values["through_fall"] == pytest.approx(202.008 * SLOWER)


def test_enable_polarity_sets_the_edges(latch_columns):
    edges = {column.cell: (column.clock, column.enable, column.edge, column.closing)
             for column in latch_columns[:3]}
    assert edges == {"sniplatn_1": ("CK", "!CK", "falling", "rising"),
                     "sniplatp_1": ("CK", "CK", "rising", "falling"),
                     "sg13g2_dlhq_1": ("GATE", "GATE", "rising", "falling")}


def decoy(item):
    """Arcs on the wrong edges of sniplatn_1, with values that would show if they were read."""
    for timing_type, wrong in (("falling_edge", "rising_edge"), ("setup_rising", "setup_falling"),
                               ("hold_rising", "hold_falling")):
        copy = json.loads(json.dumps(arcs_of(item, timing_type)[0]))
        copy["timing_type"] = wrong
        for table in ("cell_rise", "cell_fall", "rise_constraint", "fall_constraint"):
            if table in copy:
                copy[table] = [[0.9 for _ in row] for row in copy[table]]
        item["timing"].append(copy)


def test_negative_enable_reads_the_falling_edge_arcs(tmp_path):
    library = Library(latch_library(tmp_path / "typ.lib", names=("sniplatn_1",), edit=decoy))
    column = figures(library, "sniplatn_1")
    for key in ("rise", "fall", "setup", "hold"):
        assert column.values[key] == pytest.approx(EXPECTED["sniplatn_1"][key], rel=1e-5)


@pytest.mark.parametrize("timing_type, wrong", [
    ("falling_edge", "rising_edge"),
    ("setup_rising", "setup_falling"),
    ("hold_rising", "hold_falling"),
])
def test_negative_enable_with_only_positive_arcs_fails(tmp_path, timing_type, wrong):
    def edit(item):
        arcs_of(item, timing_type)[0]["timing_type"] = wrong

    library = Library(latch_library(tmp_path / "typ.lib", names=("sniplatn_1",), edit=edit))
    with pytest.raises(InputError, match=f"{timing_type} arc from CK: 0 arcs, expected one"):
        figures(library, "sniplatn_1")


def drop_table(timing_type, table):
    def edit(item):
        del arcs_of(item, timing_type)[0][table]
    return edit


def drop_arc(timing_type):
    def edit(item):
        item["timing"].remove(arcs_of(item, timing_type)[0])
    return edit


@pytest.mark.parametrize("edit, message", [
    (drop_table("combinational", "cell_fall"), "combinational arc from D: no cell_fall table"),
    (drop_table("rising_edge", "cell_rise"), "rising_edge arc from CK: no cell_rise table"),
    (drop_table("setup_falling", "rise_constraint"),
     "setup_falling arc from CK: no rise_constraint table"),
    (drop_arc("combinational"), "combinational arc from D: 0 arcs, expected one"),
    (drop_arc("hold_falling"), "hold_falling arc from CK: 0 arcs, expected one"),
])
def test_missing_latch_table_is_named(tmp_path, edit, message):
    library = Library(latch_library(tmp_path / "typ.lib", names=("sniplatp_1",), edit=edit))
    with pytest.raises(InputError, match=message):
        figures(library, "sniplatp_1")


@pytest.mark.parametrize("pin, attribute, message", [
    ("CK", "capacitance", "no capacitance on enable pin CK"),
    ("Q", "function", "0 output pins with function IQ"),
])
def test_missing_latch_pin_is_named(tmp_path, pin, attribute, message):
    source = latch_library(tmp_path / "typ.lib", names=("sniplatp_1",))
    broken = without(source, tmp_path / "broken.lib", pin, attribute)
    with pytest.raises(InputError, match=message):
        figures(Library(broken), "sniplatp_1")


def test_garbled_enable_fails(tmp_path):
    source = latch_library(tmp_path / "typ.lib", names=("sniplatp_1",))
    broken = tmp_path / "broken.lib"
    broken.write_text(source.read_text().replace('enable : "CK";', 'enable : "CK&D";'))
    with pytest.raises(InputError, match="must be a single pin"):
        figures(Library(broken), "sniplatp_1")


def test_missing_kit_latch_pin_is_named(tmp_path, latch_files):
    kit = without(kit_path(), tmp_path / "kit.lib", "GATE", "capacitance", cell="sg13g2_dlhq_1")
    with pytest.raises(InputError, match="sg13g2_dlhq_1: no capacitance on enable pin GATE"):
        collect(liberties=latch_files, kit=kit)


def test_missing_kit_latch_fails(latch_files):
    # The typical test file stands in for a kit Liberty that lacks sg13g2_dlhq_1
    with pytest.raises(InputError, match="0 cell groups named sg13g2_dlhq_1"):
        collect(liberties=latch_files, kit=latch_files[0])


def test_kit_cell_of_the_wrong_kind_fails(latch_files):
    cells = {**KIT_CELLS, "latch": ("sg13g2_dfrbp_1",)}
    with pytest.raises(InputError, match="sg13g2_dfrbp_1: an ff group where a latch was expected"):
        collect(liberties=latch_files, kit=kit_path(), kit_cells=cells)


@pytest.mark.parametrize("typical, slow, lacker", [
    (LATCHES, ("sniplatp_1",), "slow.lib"),
    (("sniplatp_1",), LATCHES, "typ.lib"),
])
def test_cell_in_one_corner_only_fails(tmp_path, typical, slow, lacker):
    files = (latch_library(tmp_path / "typ.lib", names=typical),
             latch_library(tmp_path / "slow.lib", "slow", names=slow))
    with pytest.raises(InputError, match=f"{lacker}: lacks sniplatn_1, which .* holds"):
        collect(liberties=files, kit=kit_path())


def test_cell_of_another_kind_in_the_other_corner_fails(tmp_path):
    def renamed(item):
        if item["cell"] == "tgdff_1":
            item["cell"] = "sniplatn_1"

    files = (latch_library(tmp_path / "typ.lib"),
             latch_library(tmp_path / "slow.lib", "slow", names=("tgdff_1", "sniplatp_1"),
                           edit=renamed))
    with pytest.raises(InputError, match="sniplatn_1: a latch group in .* but an ff group in"):
        collect(liberties=files, kit=kit_path())


def test_cell_without_state_is_left_out(tmp_path):
    names = LATCHES + ("ha_1",)
    files = (latch_library(tmp_path / "typ.lib", names=names),
             latch_library(tmp_path / "slow.lib", "slow", names=names))
    cells = {column.cell for column in collect(liberties=files, kit=kit_path())}
    assert cells == set(LATCHES) | {"sg13g2_dlhq_1"}
    with pytest.raises(InputError, match="ha_1: neither an ff nor a latch group"):
        figures(Library(files[0]), "ha_1")


def test_declared_cell_missing_from_liberty_fails(latch_files):
    with pytest.raises(InputError, match="lacks gdff_9, which cells/ declares"):
        collect(liberties=latch_files, kit=kit_path(), declared=("sniplatp_1", "gdff_9"))


def test_declared_cells_read_from_cell_tables(tmp_path):
    for name, kind in (("ff_1", "ff"), ("lat_1", "latch"), ("half_1", "comb")):
        (tmp_path / "cells" / name).mkdir(parents=True)
        (tmp_path / "cells" / name / "cell.yaml").write_text(f"logic:\n  kind: {kind}\n")
    assert declared_cells(tmp_path) == ["ff_1", "lat_1"]
    (tmp_path / "cells" / "ff_1" / "cell.yaml").write_text("logic: [unclosed\n")
    with pytest.raises(InputError, match="no readable logic table"):
        declared_cells(tmp_path)


def test_no_flip_flop_or_latch_fails(tmp_path):
    files = (latch_library(tmp_path / "typ.lib", names=("ha_1",)),
             latch_library(tmp_path / "slow.lib", "slow", names=("ha_1",)))
    with pytest.raises(InputError, match="no cell with an ff or latch group"):
        collect(liberties=files, kit=kit_path())


def test_latch_page_gives_the_edges(latch_columns):
    text = page(latch_columns)
    flat = " ".join(text.split())
    for expected in (
            ".. Generated by wilqa report", " WILQA Latch Datasheet\n", "2 Latch figures\n",
            "3 Conditions\n", "4 Sources\n",
            "   * - enable\n     -\n     - !CK\n     - CK\n     - GATE\n",
            "   * - opening edge\n     -\n     - falling CK\n     - rising CK\n     - rising GATE\n",
            "   * - closing edge\n     -\n     - rising CK\n     - falling CK\n     - falling GATE\n",
            "   * - enable to Q delay, rise\n     - ps\n     - 271.9\n     - 247.2\n     - 250.9\n",
            "   * - setup, larger of rise and fall\n     - ps\n     - 95.4\n     - 95.4\n"):
        assert expected in text
    assert ("WILQA contains the latches ``sniplatn_1`` and ``sniplatp_1``. ``sniplatn_1`` "
            "passes D to Q while CK is low (enable !CK). It opens on the falling edge of CK "
            "and closes on the rising edge.") in flat
    assert "the enable pin on the closing edge of a latch" in flat


def test_page_with_flip_flops_and_latches(columns, latch_columns):
    text = page(columns + latch_columns)
    lines = text.splitlines()
    headings = [line for line, below in zip(lines, lines[1:])
                if below == "=" * len(line) and line[:1].isdigit()]
    assert headings == ["1 Cells", "2 Flip-flop figures", "3 Latch figures", "4 Conditions",
                        "5 Sources"]
    assert " WILQA Flip-Flop and Latch Datasheet\n" in text
    flat = " ".join(text.split())
    assert "The table in section 2 gives their figures" in flat
    assert "The table in section 3 gives their figures" in flat


# ------------------------------------------------------------------------------
# Antenna figures
# ------------------------------------------------------------------------------

def test_antenna_section(columns):
    pins = antenna(columns)
    text = " ".join(page(columns, pins).split())
    assert "Pin access and antenna figures" in text
    for _, _, _, _, working in HAND_CHECKS:
        assert " ".join(working.split()) in text
    kit = [pin for pin in pins if pin.cell == "sg13g2_dfrbpq_1"]
    assert {pin.pin for pin in kit} == {"D", "CLK", "RESET_B", "Q"}


def copy_lefs(tmp_path):
    for path in (ROOT / "lef").glob("*.lef"):
        (tmp_path / path.name).write_text(path.read_text())
    return tmp_path


def test_antenna_hand_check_guards_the_lef(columns, tmp_path):
    lefs = copy_lefs(tmp_path)
    path = lefs / "tgdff_1.lef"
    path.write_text(path.read_text().replace("ANTENNAGATEAREA 0.1378", "ANTENNAGATEAREA 0.1379"))
    with pytest.raises(InputError, match="tgdff_1 CK: ANTENNAGATEAREA is 0.1379 in its LEF, "
                                         "but the hand check gives 0.1378"):
        antenna(columns, lefs)


def test_antenna_figure_missing_fails(columns, tmp_path):
    lefs = copy_lefs(tmp_path)
    path = lefs / "glatp_1.lef"
    text = path.read_text()
    path.write_text("\n".join(line for line in text.splitlines() if "ANTENNADIFFAREA" not in line))
    with pytest.raises(InputError, match="pin Q of glatp_1 has no antenna figure"):
        antenna(columns, lefs)


def test_antenna_lef_missing_fails(columns, tmp_path):
    with pytest.raises(InputError, match="LEF not found"):
        antenna(columns, tmp_path)


# ------------------------------------------------------------------------------
# Pin capacitance check
# ------------------------------------------------------------------------------

CHECK = """\
run: 2026-12-23 02:00 UTC
cell: tgdff_1
corner: typ_1p20V_25C
slew_ns: 0.0966
settle_ns: 3.0
step_divisor: 2.02
step_divisor_reason: a reason
step_halving_change_pct: 0.4
step_halving_energy_change_fj: 0.07
pins:
- {pin: D, edge: rise, liberty_ff: 2.0, full_swing_ff: 2.5}
- {pin: CK, edge: fall, liberty_ff: 4.0, full_swing_ff: 3.0}
"""


def check_record(tmp_path, text=CHECK):
    from wilqa.report import read_capacitance_check

    path = tmp_path / "check.yaml"
    path.write_text(text)
    return read_capacitance_check(path)


def test_capacitance_check_section_names_its_run(tmp_path):
    from wilqa.report import CAPACITANCE_SLEW, capacitance_section

    record = check_record(tmp_path, CHECK.replace("slew_ns: 0.0966", f"slew_ns: {CAPACITANCE_SLEW}"))
    lines = capacitance_section(record, {("D", "rise"): 2.0, ("CK", "fall"): 4.0})
    text = "\n".join(lines)
    assert "run on 2026-12-23 02:00 UTC" in text
    assert "     - 1.250" in lines and "     - 0.750" in lines
    assert "by more than 0.4 %" in text and "by more than 0.07 fJ" in text


@pytest.mark.parametrize("slew, ramp_ff, kept", [
    ("middle", 2.0019, True), ("middle", 1.9981, True), ("middle", 2.0021, False), ("middle", 1.9979, False),
    ("0.0966", 2.0, False)])
def test_capacitance_table_is_left_out_unless_it_is_of_the_present_liberty(tmp_path, slew, ramp_ff, kept):
    from wilqa.report import CAPACITANCE_SLEW, capacitance_section

    text = CHECK.replace("slew_ns: 0.0966", f"slew_ns: {CAPACITANCE_SLEW if slew == 'middle' else slew}")
    record = check_record(tmp_path, text.replace("liberty_ff: 2.0,", f"liberty_ff: {ramp_ff},"))
    lines = capacitance_section(record, {("D", "rise"): 2.0, ("CK", "fall"): 4.0})
    assert (".. list-table::" in lines) is kept
    if not kept:
        paragraph = " ".join(lines)
        assert "its table is left out until the script is run again" in paragraph
        assert f"to an input slew of {float(text.split('slew_ns: ')[1].split()[0]):g} ns" in paragraph
        assert "where the Liberty file now gives 2.000 fF and 4.000 fF" in paragraph


def test_capacitance_record_of_a_cell_or_pin_not_on_the_page_fails(columns, tmp_path):
    from wilqa.report import present_capacitance

    with pytest.raises(InputError, match="glatx_1 at typ_1p20V_25C is not on the page"):
        present_capacitance(check_record(tmp_path, CHECK.replace("cell: tgdff_1", "cell: glatx_1")), columns)
    with pytest.raises(InputError, match="tgdff_1 has no pin DN"):
        present_capacitance(check_record(tmp_path, CHECK.replace("pin: D,", "pin: DN,")), columns)
    present = present_capacitance(check_record(tmp_path), columns)
    assert present[("D", "rise")] == pytest.approx(6.44, abs=0.01)


def test_conditions_give_the_capacitance_slew_and_states_and_no_pulse_width(columns):
    text = " ".join(conditions(columns))
    assert "at the middle input slew of the index, 0.3294 ns" in text
    assert "The D pin of a flip-flop is taken with CK low." in text
    assert "The D pin of a latch is taken with the latch closed" in text
    assert "The Liberty files carry no minimum pulse width" in text


def test_missing_capacitance_check_leaves_the_section_out(tmp_path):
    from wilqa.report import read_capacitance_check

    assert read_capacitance_check(tmp_path / "none.yaml") is None


@pytest.mark.parametrize("text", [CHECK.replace("liberty_ff: 2.0", "liberty_ff: two"),
                                  CHECK.replace("cell: tgdff_1\n", ""),
                                  "pins: [\n", CHECK.split("pins:")[0] + "pins: []\n"])
def test_garbled_capacitance_check_fails(tmp_path, text):
    from wilqa.report import read_capacitance_check

    path = tmp_path / "check.yaml"
    path.write_text(text)
    with pytest.raises(InputError):
        read_capacitance_check(path)


# ------------------------------------------------------------------------------
# Constraint slews and page title
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("time", ["1ns", "1ps"])
def test_constraint_entry_gives_its_slews_in_ns(tmp_path, columns, time):
    scale = {"1ns": 1.0, "1ps": 1000.0}[time]
    path = snippet(tmp_path / "ff.lib", time=time)

    # Clock slews from 0.03 ns, so the nearest entry has unlike data and clock slews
    fast, clock, slow = (f"{slew * scale:g}" for slew in (0.0186, 0.03, 0.5))
    text = path.read_text()
    edited = text.replace(f'index_2 ("{fast}, {slow}")', f'index_2 ("{clock}, {slow}")')
    assert edited.count(f'index_2 ("{clock}, {slow}")') == 4, "no constraint index_2 to edit"
    path.write_text(edited)

    flat = " ".join(page([figures(Library(path), "snipff_1")] + columns[1:]).split())
    assert ("In the tables of ``snipff_1`` in ``ff.lib`` this is entry [0][0] (data slew "
            "0.0186 ns, clock slew 0.03 ns).") in flat


def test_page_title_is_over_and_underlined_alike(columns, latch_columns):
    for chosen in (columns, latch_columns, columns + latch_columns):
        lines = page(chosen).splitlines()
        start = next(index for index, line in enumerate(lines)
                     if line and not line.startswith(".."))
        over, title, under = lines[start:start + 3]
        assert title.startswith(" WILQA ") and title.endswith(" Datasheet"), title
        assert set(over) == {"="} and over == under, (over, title, under)
        assert len(over) >= len(title), (over, title)
