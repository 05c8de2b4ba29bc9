# ==============================================================================
# test_char.py : characteriser runs, searches and printed results
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from wilqa.cells import Cell
from wilqa.char import tables
from wilqa.char.corners import find_corner
from wilqa.char.spice import SimulationError, parse, run
from wilqa.char.verilog import worst
from wilqa.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "tgdff_1.spice"


def wilqa(*words):
    return subprocess.run([sys.executable, "-m", "wilqa.cli", *words], cwd=ROOT,
                          capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Printed results
# ------------------------------------------------------------------------------

def test_parse_reads_rows_and_count():
    rows, count = parse("noise\nWILQA d0_0 1e-10 2.5e-10\nWILQA-END 3\n")
    assert rows == {"d0_0": [1e-10, 2.5e-10]} and count == 3


def test_truncated_output_fails():
    with pytest.raises(SimulationError, match="truncated"):
        parse("WILQA d0_0 1e-10 2.5e-10\n")


def test_garbled_value_fails():
    with pytest.raises(SimulationError, match="not a number"):
        parse("WILQA d0_0 1e-10 abc\nWILQA-END 1\n")


def test_unmeasured_vector_fails():
    # ngspice prints an empty field and an error when a measure found nothing
    with pytest.raises(SimulationError, match="no such variable"):
        parse("Error: &dr: no such variable.\nWILQA d0_0  2.5e-10\nWILQA-END 1\n")


def test_repeated_label_fails():
    with pytest.raises(SimulationError, match="twice"):
        parse("WILQA a 1\nWILQA a 2\nWILQA-END 2\n")


def test_garbled_end_fails():
    with pytest.raises(SimulationError, match="end line"):
        parse("WILQA a 1\nWILQA-END many\n")


def test_missing_row_fails():
    rows, _ = parse("WILQA d0_0 1 2 3 4 5 6\nWILQA-END 1\n")
    with pytest.raises(SimulationError, match="no result for d0_1"):
        tables.delay_tables(rows, {"vdd": 1.2}, "test", -4e-10)


# ------------------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------------------

def one_point_setup(tmp_path, window, widenings):
    cell, corner = Cell("tgdff_1"), find_corner("tt")
    deck = tables.constraint_deck(cell, corner, NETLIST, "setup", slews=[tables.SLEWS[0]],
                                  windows={"first": window}, widenings=widenings)
    return parse(run(deck, tmp_path, "setup"), source="test")


def test_search_without_transition_fails(tmp_path):
    # The setup of tgdff_1 at the fastest slews is about -30 ps, so +-1 ps around zero
    # passes at both ends, and no widening is allowed
    with pytest.raises(SimulationError, match="no transition in the search bracket"):
        one_point_setup(tmp_path, 1e-12, 0)


def test_search_never_returns_a_bracket_edge(tmp_path):
    rows, _ = one_point_setup(tmp_path, 100e-12, 0)
    passing, failing = rows["setup_rise_0_0"]
    assert -100e-12 < failing < passing < 100e-12
    assert passing - failing <= tables.RESOLUTION


def test_unconverged_search_fails():
    rows = {f"setup_{edge}_0_0": [1e-11, 1e-11] for edge in ("rise", "fall")}
    with pytest.raises(SimulationError, match="did not converge"):
        tables.constraint_tables(rows, "setup", "test", slews=[tables.SLEWS[0]])


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def test_unknown_corner_exits_2():
    result = wilqa("char", "--corner", "nocorner")
    assert result.returncode == 2
    assert "unknown corner nocorner" in result.stderr


def test_unknown_cell_exits_2():
    result = wilqa("char", "--corner", "tt", "--cell", "nocell_1")
    assert result.returncode == 2
    assert "unknown cell nocell_1" in result.stderr


def test_missing_netlist_fails(tmp_path):
    cell, corner = Cell("tgdff_1"), find_corner("tt")
    with pytest.raises(InputError, match="extracted netlist not found"):
        tables.delay_deck(cell, corner, tmp_path / "tgdff_1.spice")


def test_capacitance_takes_the_larger_edge_in_either_order():
    assert worst(0.0021, 0.0034) == 0.0034
    assert worst(0.0034, 0.0021) == 0.0034


def test_delay_step_is_finer_at_light_load():
    assert tables.delay_step(tables.LOADS[0]) == "3.4p"
    assert tables.delay_step(tables.LOADS[-1]) == "20p"


@pytest.mark.parametrize("table", ["delay", "setup", "hold", "passive", "leakage"])
def test_every_flip_flop_deck_builds(table):
    from wilqa.char.run import deck_for

    deck = deck_for(table, Cell("tgdff_1"), find_corner("tt"), NETLIST)
    assert deck[0].startswith("* wilqa char tgdff_1") and deck[-1] == ".endc"


def test_each_passive_clock_window_follows_an_idle_cycle():
    edges = sorted([(k, "VCK", up) for k, up in tables.PASSIVE_CLOCK] +
                   [(k, "VD", up) for k, up in tables.PASSIVE_DATA])
    windows = {start: name for name, (start, _) in tables.PASSIVE_SPANS.items()}
    d, q, idle = 0, 0, set()
    for k, source, up in edges:
        if source == "VD":
            d, idle = up, set()
            continue
        if windows.get(k, "").startswith("ck_"):
            assert idle == {0, 1}, windows[k]
            assert windows[k].endswith(f"q{q}") and d == q
        elif up and d != q:
            q, idle = d, set()
        else:
            idle.add(up)
    assert q == 1


def test_static_current_is_the_mean_in_either_order():
    states = [{"value": 400.0}, {"value": 560.0}]
    assert tables.static_current(states, 1.2) == pytest.approx(-4e-10)
    assert tables.static_current(states[::-1], 1.2) == pytest.approx(-4e-10)


def test_output_energy_subtracts_the_static_current():
    rows = {f"d{i}_{j}": [1e-10, 1e-10, 5e-11, 5e-11, -2e-14, -1e-14]
            for i in range(len(tables.SLEWS)) for j in range(len(tables.LOADS))}
    result = tables.delay_tables(rows, {"vdd": 1.2}, "test", -4e-10)
    h = tables.half_period(tables.SLEWS[0], tables.LOADS[0]) + tables.SETTLE
    assert result["fall_power"][0][0] == pytest.approx((1e-14 * 1.2 - 4e-10 * 1.2 * h) * 1e12)
    with pytest.raises(SimulationError, match="has 7 values, not 6"):
        tables.delay_tables({**rows, "d0_0": rows["d0_0"] + [-4e-10]}, {"vdd": 1.2}, "test", -4e-10)
