# ==============================================================================
# test_latch.py : latch decks, pins and leakage states
# ==============================================================================

import pytest

from test_char import settled_rows
from wilqa.cells import Cell
from wilqa.char import latch, tables
from wilqa.char.spice import SimulationError, UnsettledError, parse
from wilqa.errors import InputError

CORNER = {"name": "typ_1p20V_25C", "vdd": 1.2}


def latch_cell(**logic):
    cell = Cell("glatp_1")
    cell.logic = {"kind": "latch", "enable": "CK", "data_in": "D", "output": "Q", **logic}
    return cell


# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("key", ["enable", "data_in", "output"])
def test_missing_key_fails(key):
    cell = latch_cell()
    del cell.logic[key]
    with pytest.raises(InputError, match=f"lacks key '{key}'"):
        latch.latch_pins(cell)


@pytest.mark.parametrize("enable", ["Q", "!Q", "EN"])
def test_enable_not_an_input_fails(enable):
    with pytest.raises(InputError, match="is not an input pin"):
        latch.latch_pins(latch_cell(enable=enable))


def test_data_not_an_input_fails():
    with pytest.raises(InputError, match="data_in 'Q' is not an input pin"):
        latch.latch_pins(latch_cell(data_in="Q"))


@pytest.mark.parametrize("output", ["D", "QN"])
def test_output_not_an_output_fails(output):
    with pytest.raises(InputError, match=f"output '{output}' is not an output pin"):
        latch.latch_pins(latch_cell(output=output))


def test_positive_latch_is_open_with_ck_high():
    pins = latch.latch_pins(latch_cell())
    assert pins == ("CK", "D", "Q", True)
    assert latch.clock_level(pins, True) == 1
    assert latch.clock_level(pins, False) == 0


def test_negative_latch_is_open_with_ck_low():
    pins = latch.latch_pins(latch_cell(enable="! CK"))
    assert pins == ("CK", "D", "Q", False)
    assert latch.clock_level(pins, True) == 0
    assert latch.clock_level(pins, False) == 1
    assert latch.leakage_steps(pins)[0] == (0, 0)


def test_negative_latch_deck_closes_on_the_rising_edge(tmp_path):
    netlist = tmp_path / "glatp_1.spice"
    netlist.write_text("* stand-in\n")
    deck = latch.constraint_deck(latch_cell(enable="!CK"), dict(CORNER, section="mos_tt", temp=25),
                                 netlist, "setup")
    clocks = {line for line in deck if line.startswith("alter @vck[pwl]")}
    assert clocks == {f"alter @vck[pwl] = [ 0 0 $&tc 0 $&tr {CORNER['vdd']:g} ]"}


# ------------------------------------------------------------------------------
# Data deck
# ------------------------------------------------------------------------------

def data_deck(tmp_path, enable):
    netlist = tmp_path / "glatp_1.spice"
    netlist.write_text("* stand-in\n")
    return latch.data_deck(latch_cell(enable=enable), dict(CORNER, section="mos_tt", temp=25), netlist)


@pytest.mark.parametrize("enable, closing", [("CK", "=0.12 td=2e-10 fall=1"), ("!CK", "=1.08 td=2e-10 rise=1")])
def test_data_fall_starts_h_and_2h_after_the_gated_clock_closed(tmp_path, enable, closing):
    deck = data_deck(tmp_path, enable)
    closings = [line for line in deck if line.startswith("meas tran tclose when ")]
    assert closings == [f"meas tran tclose when v(xdut.ckg){closing}"] * len(tables.SLEWS) * len(tables.LOADS)
    falls = [float(line.split(" + ")[1]) for line in deck if line.startswith("let tf = tclose + ")]
    phases = [tables.half_period(slew, load) + tables.SETTLE for slew in tables.SLEWS for load in tables.LOADS]
    assert falls == [pytest.approx(value) for h in phases for value in (h, 2 * h)]
    for index, line in enumerate(deck):
        if line.startswith("let tf = "):
            alter = deck[index + 3]
            assert alter.startswith("alter @vd[pwl] = [ 0 0 ") and alter.endswith(" $&tf 1.2 $&tg 0 ]"), alter


def test_data_row_prints_the_rise_and_first_fall_in_delay_table_order(tmp_path):
    deck = data_deck(tmp_path, "CK")
    rows = [line for line in deck if line.startswith('echo "WILQA d')]
    assert rows[0] == 'echo "WILQA d0_0 $dr $df $sr $sf $qr $qf"'
    assert len(rows) == len(tables.SLEWS) * len(tables.LOADS)
    assert 'echo "WILQA s0_0 $later_df $later_sf $later_qf"' in deck


def spaced_rows(through, vdd):
    """Rows of a later fall equal to the tables, with no leakage."""
    return {f"s{i}_{j}": [through["cell_fall"][i][j] * tables.NS, through["fall_transition"][i][j] * tables.NS,
                          -through["fall_power"][i][j] / tables.PJ / vdd]
            for i in range(len(tables.SLEWS)) for j in range(len(tables.LOADS))}


@pytest.mark.parametrize("name", ["cell_fall", "fall_transition", "fall_power"])
@pytest.mark.parametrize("share, good", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_fall_twice_as_late_agrees_within_one_percent(name, share, good):
    corner = dict(CORNER, vdd=1.2)
    through = {key: [[value] * len(tables.LOADS) for _ in tables.SLEWS]
               for key, value in (("cell_fall", 0.7), ("fall_transition", 0.12), ("fall_power", 0.04))}
    rows = spaced_rows(through, corner["vdd"])
    moved = rows["s3_4"]
    moved[("cell_fall", "fall_transition", "fall_power").index(name)] *= share
    if good:
        latch.spaced(rows, through, corner, "test", 0.0)
    else:
        with pytest.raises(UnsettledError, match=f"{name} at slew 0.3294, load 0.108 moves"):
            latch.spaced(rows, through, corner, "test", 0.0)


def test_missing_later_fall_fails():
    through = {key: [[0.5] * len(tables.LOADS) for _ in tables.SLEWS]
               for key in ("cell_fall", "fall_transition", "fall_power")}
    rows = spaced_rows(through, 1.2)
    del rows["s6_6"]
    with pytest.raises(SimulationError, match="no result for s6_6"):
        latch.spaced(rows, through, dict(CORNER, vdd=1.2), "test", 0.0)


# ------------------------------------------------------------------------------
# Passive windows
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("enable", ["CK", "!CK"])
def test_each_clock_window_follows_an_idle_cycle(enable):
    edges = latch.passive_edges(latch.latch_pins(latch_cell(enable=enable)))
    windows = {name for _, _, _, name in edges if name}
    assert windows == set(latch.PASSIVE_WINDOWS)
    for position, (start, source, _, name) in enumerate(edges):
        if source != "VCK" or not name:
            continue
        before = edges[:position]
        last_data = max(k for k, pin, _, _ in before if pin == "VD")
        idle = {up for k, pin, up, window in before if pin == "VCK" and k > last_data and not window}
        assert idle == {0, 1}, name


# ------------------------------------------------------------------------------
# Leakage states
# ------------------------------------------------------------------------------

def leak_rows(q_levels, current=-4e-10):
    values = []
    for level in q_levels:
        values += [current, level]
    return {"leak": values}


def positive_states(rows):
    pins = latch.latch_pins(latch_cell())
    return tables.leakage_states(rows, latch_cell(), CORNER, "test", pins=pins[:3],
                                 steps=latch.leakage_steps(pins), expected=latch.leakage_q())


def test_q_follows_the_drive_sequence():
    assert latch.leakage_q() == [0, 0, 0, 1, 1, 1, 0]
    assert latch.leakage_q([(0, 1), (1, 1), (0, 0)]) == [None, 1, 1]
    assert tables.ff_states([(0, 0), (1, 0), (1, 1), (0, 1), (1, 1)]) == [None, 0, 0, 0, 1]


def test_latch_leakage_has_six_states():
    states = positive_states(leak_rows([0, 0, 0, 1.2, 1.2, 1.2, 0]))
    assert [state["when"] for state in states] == [
        "!CK&!D&!Q", "!CK&!D&Q", "!CK&D&!Q", "!CK&D&Q", "CK&!D&!Q", "CK&D&Q"]
    assert states[0]["value"] == pytest.approx(480.0)


def test_q_at_the_wrong_rail_fails():
    # Q flipped while the latch was closed with D at 1
    with pytest.raises(SimulationError, match=r"in state !CK&D&!Q \(step 2\), not at its low rail"):
        positive_states(leak_rows([0, 0, 1.2, 1.2, 1.2, 1.2, 0]))


def test_q_high_where_low_expected_and_low_where_high_fail():
    with pytest.raises(SimulationError, match="step 1"):
        positive_states(leak_rows([0, 1.2, 0, 1.2, 1.2, 1.2, 0]))
    with pytest.raises(SimulationError, match=r"CK&D&Q \(step 3\), not at its high rail"):
        positive_states(leak_rows([0, 0, 0, 0, 1.2, 1.2, 0]))


def test_q_between_rails_fails():
    with pytest.raises(SimulationError, match="0.600 V"):
        positive_states(leak_rows([0, 0, 0, 1.2, 0.6, 1.2, 0]))


def test_q_just_inside_and_past_its_band():
    positive_states(leak_rows([0, 0.119, 0, 1.081, 1.2, 1.2, 0]))
    with pytest.raises(SimulationError, match="step 1"):
        positive_states(leak_rows([0, 0.121, 0, 1.2, 1.2, 1.2, 0]))


def test_missing_state_fails():
    rows = leak_rows([0, 0, 0, 1.2, 1.2, 1.2])
    with pytest.raises(SimulationError, match="leak has 12 values, not 14"):
        positive_states(rows)


def test_unknown_q_fails():
    pins = latch.latch_pins(latch_cell())
    steps = [(0, 0), (0, 1), (1, 1)]
    with pytest.raises(SimulationError, match="leaves Q unknown in step 1"):
        tables.leakage_states(leak_rows([0, 0, 1.2]), latch_cell(), CORNER, "test", pins=pins[:3],
                              steps=steps, expected=latch.leakage_q([(0, 0), (0, 1), (1, 1)]))


# ------------------------------------------------------------------------------
# Printed rows
# ------------------------------------------------------------------------------

def test_garbled_leakage_row_fails():
    with pytest.raises(SimulationError, match="is not a number"):
        parse("WILQA leak -4e-10 0 -4e-10 1.2x\nWILQA-END 1\n", source="test")


def test_row_without_values_fails():
    with pytest.raises(SimulationError, match="garbled result line"):
        parse("WILQA setup_rise_0_0\nWILQA-END 1\n", source="test")


def test_short_constraint_row_fails():
    rows, _ = parse("WILQA setup_rise_0_0 1e-10\nWILQA setup_fall_0_0 1e-10 0.99e-10\nWILQA-END 2\n")
    rows.update(settled_rows(phases=False))
    with pytest.raises(SimulationError, match="has 1 values, not 2"):
        tables.constraint_tables(rows, "setup", "test", slews=[tables.SLEWS[0]], phases=False)


# ------------------------------------------------------------------------------
# Search trials
# ------------------------------------------------------------------------------

def test_setup_trial_moves_the_data_edge_earlier_and_hold_later():
    setup = tables.data_edge("VD", [(0, 0)], 0, 1, 2e-9, 1e-10, "setup", 1.2)
    hold = tables.data_edge("VD", [(0, 1)], 1, 0, 2e-9, 1e-10, "hold", 1.2)
    assert setup[0] == "let t1 = 2e-09 - probe - 5e-11"
    assert hold[0] == "let t1 = 2e-09 + probe - 5e-11"
    assert setup[2] == "alter @vd[pwl] = [ 0 0 $&t1 0 $&t2 1.2 ]"
    assert hold[2] == "alter @vd[pwl] = [ 0 1.2 $&t1 1.2 $&t2 0 ]"


def test_search_trials_do_not_reset(tmp_path):
    netlist = tmp_path / "glatp_1.spice"
    netlist.write_text("* stand-in\n")
    deck = latch.constraint_deck(latch_cell(), dict(CORNER, section="mos_tt", temp=25), netlist, "hold",
                                 slews=[tables.SLEWS[0]])
    # A reset follows each change of Q's initial level, before each reference run and
    # before each edge's searches, and none comes inside a search, whose trials rewrite
    # both sources
    resets = [index for index, line in enumerate(deck) if line == "reset"]
    assert len(resets) == 2 * 2 + 2
    assert all(deck[index - 1].startswith("alterparam vb = ") for index in resets)
    for label in ("hold_rise_0_0", "hold_fall_0_0"):
        end = next(index for index, line in enumerate(deck) if line.startswith(f'echo "WILQA {label} '))
        begin = max(index for index, line in enumerate(deck[:end]) if line.startswith("let seed = "))
        assert "reset" not in deck[begin:end]
    assert "alterparam off = $&probe" not in deck


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("enable", ["CK", "!CK"])
@pytest.mark.parametrize("table", latch.TABLES)
def test_every_latch_deck_starts_with_q_held(tmp_path, enable, table):
    netlist = tmp_path / "glatp_1.spice"
    netlist.write_text("* stand-in\n")
    deck = latch.deck(table, latch_cell(enable=enable), dict(CORNER, section="mos_tt", temp=25), netlist)
    held = [line for line in deck if line.startswith(".ic v(Q)=")]
    assert held == [".ic v(Q)={vb}"] if table in ("setup", "hold") else held == [".ic v(Q)=0"]
    assert deck.index(held[0]) < deck.index(".control")


def test_enable_deck_opens_twice_without_priming(tmp_path):
    netlist = tmp_path / "glatp_1.spice"
    netlist.write_text("* stand-in\n")
    for enable, before, after in (("CK", 0, 1.2), ("!CK", 1.2, 0)):
        deck = latch.deck("enable", latch_cell(enable=enable), dict(CORNER, section="mos_tt", temp=25), netlist)
        clock = next(line for line in deck if line.startswith("alter @vck[pwl]")).split()[4:-1]
        times, levels = [float(value) for value in clock[0::2]], [float(value) for value in clock[1::2]]
        first = times[1]
        h = (first - tables.LATCH_LEAD) / tables.DATA_AHEAD
        assert len(times) == 7
        assert levels[:3] == [before, before, after] and levels[-1] == after
        assert times[3] == pytest.approx(first + h) and times[5] == pytest.approx(first + 2 * h)


def test_toggles_start_from_the_low_level():
    assert tables.toggles([(1.0, 0.1), (2.0, 0.1)], 0.0, 1.2) == [(0, 0.0), (1.0, 0.0), (1.1, 1.2), (2.0, 1.2), (2.1, 0.0)]
    assert tables.toggles([(1.0, 0.1)], 1.2, 0.0) == [(0, 1.2), (1.0, 1.2), (1.1, 0.0)]


def test_data_tables_take_the_larger_q_state_in_either_order():
    assert latch.larger_each([1.0, 5.0], [3.0, 2.0]) == [3.0, 5.0]
    assert latch.larger_each([3.0, 2.0], [1.0, 5.0]) == [3.0, 5.0]
