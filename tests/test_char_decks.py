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
        assert None not in levels and [time for time, _ in move[-2:]] == ["$&t1", "$&t2"], line
        start, between, before, after = levels[0], levels[-3], levels[-2], levels[-1]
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
def test_setup_trial_starts_its_earlier_edge_after_the_capture_phases(probe):
    deck = tables.constraint_deck(Cell("tgdff_1"), find_corner("tt"), NETLIST, "setup")
    _, quiet = tables.capture()
    for label, block in first_trials(deck):
        edges = control_values(block, {"probe": probe})
        assert min(edges["tc"], edges["t1"]) == pytest.approx(quiet, abs=1e-15), label


@pytest.mark.parametrize("probe", [-200e-12, 200e-12])
def test_hold_trial_starts_its_clock_the_hold_room_after_d_takes_its_level(probe):
    deck = tables.constraint_deck(Cell("tgdff_1"), find_corner("tt"), NETLIST, "hold")
    _, quiet = tables.capture()
    fast = tables.ramp(tables.SLEWS[0]) * tables.NS
    for label, block in first_trials(deck):
        i = int(label.split("_")[2])
        data_ramp = tables.ramp(tables.CONSTRAINT_SLEWS[i]) * tables.NS
        edges = control_values(block, {"probe": probe})
        wanted = quiet + fast + tables.PHASES[2] + data_ramp / 2
        assert edges["tc"] == pytest.approx(wanted, abs=1e-15), label


def capture_points(line, vdd):
    """(time, level 0 or 1) of the first five points of an alter of the clock's PWL."""
    return [(float(time), logic_level(level, vdd)) for time, level in alter_points(line)[:5]]


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_every_run_follows_a_capture_pulse_of_the_stated_phases(kind):
    corner = find_corner("tt")
    deck = tables.constraint_deck(Cell("tgdff_1"), corner, NETLIST, kind)
    fast = tables.ramp(tables.SLEWS[0]) * tables.NS
    high, low, _ = tables.PHASES
    pulses = {tuple((round(time * 1e15), level) for time, level in capture_points(line, corner["vdd"]))
              for line in deck if line.startswith("alter @vck[pwl]")}
    start = tables.PULSE_START

    def pulse(width):
        points = [(0.0, 0), (start, 0), (start + fast, 1), (start + fast + width, 1), (start + 2 * fast + width, 0)]
        return tuple((round(time * 1e15), level) for time, level in points)

    assert pulses == {pulse(high), pulse(2 * high)}
    assert tables.capture()[1] == pytest.approx(start + 2 * fast + high + low)
    assert tables.capture(tuple(2 * phase for phase in tables.PHASES))[1] == pytest.approx(
        start + 2 * fast + 2 * high + 2 * low)


def reference_blocks(deck):
    """(room, edge lines) of each reference run, in deck order."""
    blocks = []
    for index, line in enumerate(deck):
        if line in ("let probe = lead", "let probe = 2 * lead"):
            end = next(at for at in range(index, len(deck)) if deck[at].startswith("let tend = "))
            blocks.append((line.split("= ")[1], deck[index + 1:end + 1]))
    return blocks


@pytest.mark.parametrize("lead", [0.7e-9, 2.3e-9])
@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_reference_runs_put_d_the_lead_and_twice_it_from_the_clock(kind, lead):
    deck = tables.constraint_deck(Cell("tgdff_1"), find_corner("tt"), NETLIST, kind)
    fast = tables.ramp(tables.SLEWS[0]) * tables.NS
    _, quiet = tables.capture()
    blocks = reference_blocks(deck)
    assert sorted(room for room, _ in blocks) == ["2 * lead"] * 6 + ["lead"] * 6
    for room, block in blocks:
        offset = lead if room == "lead" else 2 * lead
        edges = control_values(block, {"probe": offset, "lead": lead})
        data = edges["t1"] + fast / 2
        if kind == "setup":
            assert data == pytest.approx(edges["tck"] - offset, abs=1e-15)
            assert min(edges["t1"], edges["tc"]) == pytest.approx(quiet, abs=1e-15)
        else:
            assert data == pytest.approx(edges["tck"] + offset, abs=1e-15)
            assert edges["tc"] == pytest.approx(quiet + fast + tables.PHASES[2] + fast / 2, abs=1e-15)
        assert edges["tend"] == pytest.approx(edges["tck"] + tables.REFERENCE_WATCH, abs=1e-15)


@pytest.mark.parametrize("figure, tolerance", [(500e-12, 5e-12), (-300e-12, 3e-12), (100e-12, 2e-12),
                                               (-150e-12, 2e-12), (201e-12, 2.01e-12), (199e-12, 2e-12)])
def test_figure_is_tried_again_a_tolerance_either_side_with_every_phase_doubled(figure, tolerance):
    deck = tables.constraint_deck(Cell("tgdff_1"), find_corner("tt"), NETLIST, "setup")
    start = deck.index("let tolerance = 0.01 * abs(hi)")
    end = next(at for at in range(start, len(deck)) if deck[at].startswith('echo "WILQA phase_'))
    block = deck[start:end]
    probes = [line for line in block if line.startswith("let probe = ")]
    assert probes == ["let probe = hi + tolerance", "let probe = hi - tolerance", "let probe = hi", "let probe = hi"]
    probes = probes[:2]
    values = control_values(block[:block.index(probes[0])], {"hi": figure})
    assert values["tolerance"] == pytest.approx(tolerance, rel=1e-9)
    doubled = tuple(2 * phase for phase in tables.PHASES)
    _, quiet = tables.capture(doubled)
    for probe in probes:
        at = block.index(probe)
        trial = block[at + 1:next(index for index in range(at, len(block)) if block[index].startswith("let tp = "))]
        edges = control_values(trial, {"probe": figure})
        assert min(edges["tc"], edges["t1"]) == pytest.approx(quiet, abs=1e-15)

    # CK to Q at the figure, as searched and with doubled phases, only where a verdict moved
    fallback = block[block.index("if (above = 0) or (below = 1)"):]
    starts = [index for index, line in enumerate(fallback) if line == "let probe = hi"]
    assert len(starts) == 2 and fallback[-1] == "end"
    for start, phases in zip(starts, (tables.PHASES, doubled)):
        trial = fallback[start + 1:next(index for index in range(start, len(fallback))
                                        if fallback[index].startswith("let tp = "))]
        edges = control_values(trial, {"probe": figure})
        assert min(edges["tc"], edges["t1"]) == pytest.approx(tables.capture(phases)[1], abs=1e-15)
    assert any(line.startswith("meas tran dz trig v(CK)") for line in fallback)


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
