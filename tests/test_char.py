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


def test_aborted_transient_fails():
    text = ("WILQA p5 -1.6e-15 0 0\n"
            "doAnalyses: TRAN:  Timestep too small; time = 7.8755e-08, timestep = 1.25e-23\n"
            "tran simulation(s) aborted\nWILQA-END 1\n")
    with pytest.raises(SimulationError, match="Timestep too small"):
        parse(text, source="test")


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


def test_capacitance_is_the_mean_of_its_edges_in_either_order():
    assert tables.mean_edge(0.0021, 0.0034) == pytest.approx(0.00275)
    assert tables.mean_edge(0.0034, 0.0021) == pytest.approx(0.00275)


def test_passive_step_is_a_twentieth_of_the_ramp_up_to_the_maximum():
    assert tables.passive_step(tables.SLEWS[0]) == "1.55p"
    assert tables.passive_step(tables.SLEWS[1]) == "8.05p"
    assert tables.passive_step(tables.SLEWS[1], fineness=2) == "4.025p"
    assert tables.passive_step(tables.SLEWS[-1]) == "20p"


def test_input_charge_is_taken_over_the_ramp_alone():
    deck = tables.passive_deck(Cell("tgdff_1"), find_corner("tt"), NETLIST)
    h = tables.half_period(tables.SLEWS[1]) + tables.SETTLE
    start = tables.PASSIVE_SPANS["d_rise_ckl"][0] * h
    edge = tables.ramp(tables.SLEWS[1]) * tables.NS
    wanted = (f"meas tran c_d_rise_ckl integ i(VD) from={tables.num(start)} "
              f"to={tables.num(start + edge)}")
    assert wanted in deck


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


# ------------------------------------------------------------------------------
# Deck times and leakage states
# ------------------------------------------------------------------------------

def pwl_ramps(tokens, vdd):
    """Widths of the level changes of a list of time and level tokens."""
    values = [(float(time), vdd if level == "{vdd}" else float(level))
              for time, level in zip(tokens[0::2], tokens[1::2])]
    return [later[0] - earlier[0] for earlier, later in zip(values, values[1:])
            if later[1] != earlier[1]]


def source_tokens(deck, source):
    line = next(line for line in deck if line.startswith(f"{source} "))
    return line[line.index("pwl(") + 4:line.rindex(")")].split()


def test_leakage_ramps_keep_their_width_to_the_end():
    corner = find_corner("tt")
    deck = tables.leakage_deck(Cell("tgdff_1"), corner, NETLIST)
    width = tables.ramp(tables.SLEWS[0]) * tables.NS
    for source in ("VCK", "VD"):
        widths = pwl_ramps(source_tokens(deck, source), corner["vdd"])
        assert len(widths) >= 4
        assert widths == [pytest.approx(width, abs=1e-12)] * len(widths), source


def test_slowest_delay_point_keeps_its_ramps():
    corner = find_corner("tt")
    deck = tables.delay_deck(Cell("tgdff_1"), corner, NETLIST)
    last = {source: line for line in deck for source in ("vck", "vd")
            if line.startswith(f"alter @{source}[pwl]")}
    for source, slew in (("vck", tables.SLEWS[-1]), ("vd", tables.SLEWS[0])):
        tokens = last[source].split("[", 2)[2].strip(" ]").split()
        widths = pwl_ramps(tokens, corner["vdd"])
        assert widths == [pytest.approx(tables.ramp(slew) * tables.NS, abs=1e-12)] * len(widths)


def test_six_digit_times_would_lose_the_late_ramps():
    # The deck's times at 18 us: a 31 ps ramp is gone at six digits and kept at twelve
    start, end = 18e-6, 18e-6 + tables.ramp(tables.SLEWS[0]) * tables.NS
    assert f"{start:.6g}" == f"{end:.6g}"
    assert float(tables.num(end)) - float(tables.num(start)) == pytest.approx(end - start, abs=1e-13)


def ff_leak_rows(q_levels, current=-4e-10):
    values = []
    for level in q_levels:
        values += [current, level]
    return {"leak": values}


def ff_leakage(rows, steps=tables.LEAKAGE_STEPS):
    return tables.leakage_states(rows, Cell("tgdff_1"), {"vdd": 1.2}, "test", steps=steps)


def test_flip_flop_leakage_has_eight_states():
    q = [0 if level is None else 1.2 * level for level in tables.ff_states(tables.LEAKAGE_STEPS)]
    states = ff_leakage(ff_leak_rows(q))
    assert len(states) == 8
    assert {"CK&D&Q", "!CK&!D&!Q"} <= {state["when"] for state in states}


def test_q_at_the_wrong_rail_names_the_state():
    q = [0 if level is None else 1.2 * level for level in tables.ff_states(tables.LEAKAGE_STEPS)]
    q[7] = 0.0
    with pytest.raises(SimulationError, match=r"Q is at 0.000 V in state CK&!D&Q \(step 7\)"):
        ff_leakage(ff_leak_rows(q))


def test_sequence_missing_a_state_fails():
    steps = [(0, 0), (1, 0), (0, 0), (0, 1), (1, 1), (0, 1), (0, 0)]
    q = [0 if level is None else 1.2 * level for level in tables.ff_states(steps)]
    with pytest.raises(SimulationError, match="reaches no state"):
        ff_leakage(ff_leak_rows(q), steps=steps)


def test_missing_leakage_values_fail():
    q = [0 if level is None else 1.2 * level for level in tables.ff_states(tables.LEAKAGE_STEPS)]
    with pytest.raises(SimulationError, match="leak has 18 values, not 20"):
        ff_leakage(ff_leak_rows(q[:-1]))


def test_garbled_leakage_result_fails():
    with pytest.raises(SimulationError):
        parse("WILQA leak -4e-10 0 -4e-10 1.2x\nWILQA-END 1\n", source="test")
