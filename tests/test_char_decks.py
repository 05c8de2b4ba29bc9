# ==============================================================================
# test_char_decks.py : deck and figure tests of the characteriser
# ==============================================================================

import itertools
import os
import re
from pathlib import Path

import pytest

from test_char import NETLIST, source_tokens
from test_latch import latch_cell
from wilqa.cells import Cell
from wilqa.char import latch, tables
from wilqa.char.corners import find_corner
from wilqa.char.spice import MAX_STEP
from wilqa.report import KIT_LIBERTY

LABEL = re.compile(r'echo "WILQA (setup|hold)_(rise|fall)_\d+_\d+ ')


def logic_level(value, vdd):
    """0 or 1 for a deck level at a rail, None for any other level."""
    volts = vdd if value == "{vdd}" else float(value)
    return {0.0: 0, vdd: 1}.get(volts)


def alter_points(line):
    """(time token, level token) pairs of an alter of a PWL source."""
    tokens = line[line.index("[", line.index("=")) + 1:line.rindex("]")].split()
    return list(zip(tokens[0::2], tokens[1::2]))


def symbolic_edges(tokens):
    """(k, level before, level after) of each edge of a PWL written in units of h."""
    pairs = list(zip(tokens[0::2], tokens[1::2]))
    edges = []
    for (start, before), (end, after) in zip(pairs[1::2], pairs[2::2]):
        k = re.fullmatch(r"\{(\d+)\*h\}", start).group(1)
        assert end == f"{{{k}*h+r}}", tokens
        edges.append((int(k), before, after))
    return edges


# ------------------------------------------------------------------------------
# Delay grid
# ------------------------------------------------------------------------------

def kit_delay_template():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root) / KIT_LIBERTY
    assert path.is_file(), f"{path} not found"
    text = path.read_text()
    for body in re.findall(r"lu_table_template\s*\(\s*\w+\s*\)\s*\{(.*?)\}", text, re.S):
        if ("input_net_transition" in body and "total_output_net_capacitance" in body
                and body.index("input_net_transition") < body.index("total_output_net_capacitance")):
            return [[float(value) for value in re.search(rf'{index}\s*\("([^"]*)"\)', body).group(1).split(",")]
                    for index in ("index_1", "index_2")]
    raise AssertionError(f"{path}: no delay template of input slew by output load")


def test_delay_grid_is_the_kit_delay_template():
    slews, loads = kit_delay_template()
    assert tables.SLEWS == slews
    assert tables.LOADS == loads


# ------------------------------------------------------------------------------
# Flip-flop setup and hold searches
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_each_search_drives_d_and_reads_q_as_its_test_requires(kind):
    corner = find_corner("tt")
    vdd, half = corner["vdd"], corner["vdd"] / 2
    deck = tables.constraint_deck(Cell("tgdff_1"), corner, NETLIST, kind)
    seen, move, verdict = set(), None, None
    for line in deck:
        if line.startswith("alter @vd[pwl]"):
            move = alter_points(line)
        elif line.startswith("let pass = "):
            verdict = line
        label = LABEL.match(line)
        if not label:
            continue
        edge = label.group(2)
        seen.add(edge)
        levels = [logic_level(level, vdd) for _, level in move]
        assert None not in levels and [time for time, _ in move[3:]] == ["$&t1", "$&t2"], line
        start, _, between, before, after = levels
        q = 1 if f"(qa gt {tables.num(half)}) and (qb gt {tables.num(half)})" in verdict else 0
        assert q or f"(qa lt {tables.num(half)}) and (qb lt {tables.num(half)})" in verdict, verdict

        # The trial edge moves D in the direction the search is named for
        assert (before, after) == ((0, 1) if edge == "rise" else (1, 0)), line

        # Setup: D takes its new level just before the clock edge and Q must follow.
        # Hold: D keeps the captured level through the edge and Q must keep it.
        # Either way the first capture leaves Q opposite, so the test edge must move Q.
        if kind == "setup":
            assert (start, between, q) == (before, before, after), line
        else:
            assert (start, between, q) == (after, before, before), line
    assert seen == {"rise", "fall"}


# ------------------------------------------------------------------------------
# Flip-flop passive windows
# ------------------------------------------------------------------------------

def test_each_passive_window_starts_at_its_named_edge_in_its_state():
    edges = sorted([(k, "VCK", up) for k, up in tables.PASSIVE_CLOCK] +
                   [(k, "VD", up) for k, up in tables.PASSIVE_DATA])
    assert len({k for k, _, _ in edges}) == len(edges)
    starts = {start: (name, source) for name, (start, source) in tables.PASSIVE_SPANS.items()}
    assert len(starts) == len(tables.PASSIVE_SPANS)
    assert set(tables.PASSIVE_SPANS) == set(tables.PASSIVE_WINDOWS)

    clock, data, q, found = 0, 0, None, set()
    for k, source, up in edges:
        if k in starts:
            name, named = starts[k]
            pin, direction, state = name.split("_")
            assert source == named == {"d": "VD", "ck": "VCK"}[pin], name
            assert up == (direction == "rise"), name
            if pin == "d":
                assert state == ("ckh" if clock else "ckl"), name
            else:
                assert state == f"q{q}", name
                assert not up or data == q, f"{name}: Q moves"
            assert k + 1 <= tables.PASSIVE_END, name
            found.add(name)
        if source == "VCK":
            if up and not clock:
                q = data
            clock = up
        else:
            data = up
    assert found == set(tables.PASSIVE_SPANS)


# ------------------------------------------------------------------------------
# Latch decks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("enable", ["CK", "!CK"])
def test_latch_search_moves_d_from_the_held_level(kind, enable):
    corner = find_corner("tt")
    vdd = corner["vdd"]
    deck = latch.constraint_deck(latch_cell(enable=enable), corner, NETLIST, kind)
    assert ".ic v(Q)={vb}" in deck
    seen, held, move = set(), None, None
    for line in deck:
        if line.startswith("alterparam vb = "):
            held = logic_level(line.split("=")[1].strip(), vdd)
        elif line.startswith("alter @vd[pwl]"):
            move = alter_points(line)
        label = LABEL.match(line)
        if not label:
            continue
        edge = label.group(2)
        seen.add(edge)
        wanted = 0 if edge == "rise" else 1
        assert held == wanted, line
        assert move == [("0", tables.num(held * vdd)), ("$&t1", tables.num(held * vdd)),
                        ("$&t2", tables.num((1 - held) * vdd))], line
    assert seen == {"rise", "fall"}


@pytest.mark.parametrize("enable", ["CK", "!CK"])
def test_latch_passive_windows_match_their_edges(enable):
    cell = latch_cell(enable=enable)
    pins = latch.latch_pins(cell)
    corner = find_corner("tt")
    deck = latch.deck("passive", cell, corner, NETLIST)
    assert ".ic v(Q)=0" in deck
    h = tables.half_period(tables.SLEWS[0]) + tables.SETTLE
    first_sweep = deck[:deck.index(next(line for line in deck if line.startswith('echo "WILQA p0 ')))]
    windows = {}
    for line in first_sweep:
        measure = re.match(r"meas tran c_(\w+) integ i\((\w+)\) from=(\S+) ", line)
        if measure:
            windows[round(float(measure.group(3)) / h)] = measure.group(1), measure.group(2)
    assert sorted(name for name, _ in windows.values()) == sorted(latch.PASSIVE_WINDOWS)

    for source, pin in (("VCK", "CK"), ("VD", "D")):
        assert any(line.startswith(f"{source} {pin} 0 pwl(") for line in deck), source
    tokens = {source: source_tokens(deck, source) for source in ("VCK", "VD")}
    levels = {source: tokens[source][1] for source in tokens}
    edges = sorted((k, source, before, after) for source in tokens
                   for k, before, after in symbolic_edges(tokens[source]))
    high = "{vdd}"

    # The latch starts transparent with Q held low
    q = 0
    enabled = (levels["VCK"] == high) == pins.high
    assert not enabled or (levels["VD"] == high) == bool(q)
    for k, source, before, after in edges:
        assert before == levels[source] and before != after, f"{source} at {k}h"
        levels[source] = after
        clock, data = levels["VCK"] == high, levels["VD"] == high
        if k in windows:
            name, named = windows[k]
            pin, direction, state = name.split("_")
            assert source == named == {"d": "VD", "ck": "VCK"}[pin], name
            assert (after == high) == (direction == "rise"), name
            assert state == f"q{q}", name
            if pin == "d":
                assert clock != pins.high, f"{name}: latch open"
            else:
                assert data == q, f"{name}: Q moves"
        if clock == pins.high:
            q = int(data)
    assert q == 1


@pytest.mark.parametrize("enable", ["CK", "!CK"])
def test_latch_leakage_reaches_its_six_states(enable):
    cell = latch_cell(enable=enable)
    pins = latch.latch_pins(cell)
    corner = find_corner("tt")
    vdd = corner["vdd"]
    deck = latch.deck("leakage", cell, corner, NETLIST)
    start = next(line for line in deck if line.startswith(".ic v(Q)="))
    q = logic_level(start.split("=")[1], vdd)

    points = {}
    for source in ("VCK", "VD"):
        tokens = source_tokens(deck, source)
        points[source] = [(float(time), level) for time, level in zip(tokens[0::2], tokens[1::2])]

    def level_at(source, time):
        level = [level for start, level in points[source] if start <= time][-1]
        return logic_level(level, vdd)

    states = []
    for step in range(len(latch.LEAKAGE_STEPS)):
        end = (step + 1) * tables.HOLD
        clock, data = level_at("VCK", end), level_at("VD", end)
        assert None not in (clock, data), f"step {step}: a source off its rails"
        if clock == pins.high:
            q = data
        elif step == 0:
            q = None
        states.append((clock, data, q))

    # The first step settles the latch open, so Q is known in every later step
    assert states[0][0] == pins.high and states[0][2] == states[0][1]
    assert latch.leakage_q() == [q for _, _, q in states]
    latch_states = {(clock, data, q) for clock, data, q in itertools.product((0, 1), repeat=3)
                    if clock != pins.high or data == q}
    assert len(latch_states) == latch.LEAKAGE_STATES
    assert set(states[1:]) == latch_states


# ------------------------------------------------------------------------------
# Trial and reference edges of the flip-flop searches
# ------------------------------------------------------------------------------

def control_values(lines, values):
    """Variables after the let and if lines of a control block without loops."""
    values = dict(values)

    def value(expression):
        return eval(expression.replace("$&", ""), {}, values)

    skipping = False
    for line in lines:
        words = line.split()
        if words[0] == "end":
            skipping = False
        elif skipping:
            continue
        elif words[0] == "if":
            left, right = value(words[1]), value(" ".join(words[3:]))
            skipping = not (left > right if words[2] == "gt" else left < right)
        elif words[0] == "let":
            values[words[1]] = value(" ".join(words[3:]))
    return values


def first_trials(deck):
    """(label, clock and data edge lines) of each search's trial, in deck order."""
    blocks, labels = [], []
    for index, line in enumerate(deck):
        if line == "let probe = x":
            end = next(at for at in range(index, len(deck)) if deck[at].startswith("let tp = "))
            blocks.append(deck[index + 1:end])
        label = LABEL.match(line)
        if label:
            labels.append(line.split()[2])
    assert len(blocks) == len(labels) > 0
    return list(zip(labels, blocks))


@pytest.mark.parametrize("probe", [-200e-12, 200e-12])
def test_setup_trial_starts_its_earlier_edge_at_the_earliest_time(probe):
    deck = tables.constraint_deck(Cell("tgdff_1"), find_corner("tt"), NETLIST, "setup")
    for label, block in first_trials(deck):
        edges = control_values(block, {"probe": probe})
        assert min(edges["tc"], edges["t1"]) == pytest.approx(tables.EARLIEST, abs=1e-15), label


@pytest.mark.parametrize("probe", [-200e-12, 200e-12])
def test_hold_trial_keeps_its_clock_edge_at_the_test_edge(probe):
    deck = tables.constraint_deck(Cell("tgdff_1"), find_corner("tt"), NETLIST, "hold")
    for label, block in first_trials(deck):
        i = int(label.split("_")[2])
        edges = control_values(block, {"probe": probe})
        assert edges["tc"] == pytest.approx(tables.test_edge(tables.CONSTRAINT_SLEWS[i]), abs=1e-15), label


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_reference_data_edge_clears_the_clock_ramp_by_its_lead(kind):
    deck = tables.constraint_deck(Cell("tgdff_1"), find_corner("tt"), NETLIST, kind)
    fast = tables.ramp(tables.SLEWS[0]) * tables.NS
    lead = tables.REFERENCE_LEAD * tables.OFFSET_ROOM
    seen = 0
    for index, line in enumerate(deck):
        if not line.startswith("alterparam rck = "):
            continue
        values = {text.split()[1]: float(text.split()[3]) for text in deck[index:index + 4]}
        middle = values["tc"] + values["rck"] / 2
        if kind == "setup":
            data = middle - values["off"]
            assert data == pytest.approx(values["tc"] - lead, abs=1e-15)
            assert data - values["rd"] / 2 > tables.PREAMBLE[2] + fast
        else:
            data = middle + values["off"]
            assert data == pytest.approx(values["tc"] + values["rck"] + lead, abs=1e-15)
        seen += 1
    assert seen == 2 * len(tables.CONSTRAINT_SLEWS)


# ------------------------------------------------------------------------------
# Delay and passive runs
# ------------------------------------------------------------------------------

def test_delay_data_moves_from_ground_to_the_supply():
    corner = find_corner("tt")
    deck = tables.delay_deck(Cell("tgdff_1"), corner, NETLIST)
    alters = [line for line in deck if line.startswith("alter @vd[pwl]")]
    assert len(alters) == len(tables.SLEWS) * len(tables.LOADS)
    for line in alters:
        levels = [float(level) for _, level in alter_points(line)]
        assert levels[0] == 0.0 and set(levels) == {0.0, corner["vdd"]}, line


def test_passive_runs_step_a_twentieth_of_the_ramp_up_to_the_maximum():
    deck = tables.passive_deck(Cell("tgdff_1"), find_corner("tt"), NETLIST)
    steps = [float(line.split()[1].rstrip("p")) for line in deck if line.startswith("tran ")]
    most = float(MAX_STEP.rstrip("p"))
    wanted = [min(most, tables.ramp(slew) * 1000 / tables.STEPS_PER_RAMP) for slew in tables.SLEWS]
    assert steps == [pytest.approx(step, abs=5e-4) for step in wanted]


@pytest.mark.parametrize("cell, enable", [("tgdff_1", None), ("glatp_1", "CK"), ("glatp_1", "!CK")])
def test_passive_run_stops_just_past_its_last_window(cell, enable):
    corner = find_corner("tt")
    if enable:
        deck = latch.deck("passive", latch_cell(enable=enable), corner, NETLIST)
    else:
        deck = tables.passive_deck(Cell(cell), corner, NETLIST)
    stops, ends = [], []
    for line in deck:
        if line.startswith("tran "):
            stops.append(float(line.split()[2]))
            ends.append(0.0)
        elif line.startswith("meas tran e_"):
            ends[-1] = max(ends[-1], float(line.split("to=")[1]))
    assert len(stops) == len(tables.SLEWS)
    assert stops == [pytest.approx(end + tables.STOP_MARGIN, abs=1e-15) for end in ends]
