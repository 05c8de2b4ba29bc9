# ==============================================================================
# test_char.py : characteriser runs, searches and printed results
# ==============================================================================

import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from wilqa.cells import Cell
from wilqa.char import tables
from wilqa.char.corners import find_corner
from wilqa.char.spice import SimulationError, UnsettledError, parse, run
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


def test_error_names_its_line():
    with pytest.raises(SimulationError, match="test, line 3: Error: &dr: no such variable"):
        parse("WILQA d0_0 1e-10\nnoise\nError: &dr: no such variable.\nWILQA-END 1\n", source="test")
    with pytest.raises(SimulationError, match="test, line 2: garbled end line"):
        parse("WILQA a 1\nWILQA-END many\n", source="test")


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


# Synthetic push-out curves: the margin of a trial at offset x is a tanh of (x - root)
# over a width, which is a cliff when the width is far below RESOLUTION
def synthetic_probe(root, width, level=0.6):
    def probe(at):
        return [f"let probe = {at}",
                f"let margin = {level} * tanh((probe - ({root!r})) / {width!r})",
                'set margin = "$&margin"', "let pass = margin gt 0", 'set verdict = "$&pass"',
                "let count = count + 1"]
    probe.limits = (-0.9 * level, 0.9 * level)
    return probe


def run_searches(tmp_path, points, widenings=tables.WIDENINGS):
    """(hi, lo, trials) of each (root, width, seed, span), searched in one ngspice run."""
    lines = ["* synthetic searches", "V1 a 0 1", "R1 a 0 1", ".control", "set noaskquit", "let count = 0"]
    for number, (root, width, seed, span) in enumerate(points):
        lines += [f"let seed = {seed!r}", f"let span = {span!r}"]
        lines += tables.search(f"p{number}", synthetic_probe(root, width), widenings)
        lines += [f'echo "WILQA n{number} $&tries"']
    rows, _ = parse(run(tables.control_tail(lines), tmp_path, "search"), source="synthetic")
    return [(*rows[f"p{number}"], rows[f"n{number}"][0]) for number in range(len(points))]


def trial_bound(seed, root, span):
    """Trials allowed: the seed, the steps out to the bracket, bisection, and two to close."""
    steps, reach = 1, span
    while reach < abs(seed - root):
        steps += 1
        reach += span * 2 ** (steps - 1)
    bracket = span * 2 ** (steps - 1)
    return 1 + steps + math.ceil(math.log2(bracket / tables.RESOLUTION)) + 2


@pytest.mark.parametrize("width", [1e-15, 0.5e-12, 3e-12, 20e-12])
def test_search_finds_a_push_out_curve_to_its_resolution_within_its_count(tmp_path, width):
    points = [(root, width, seed, span)
              for root, seed, span in ((423.7e-12, 400e-12, 31e-12), (-262.0e-12, 0.0, 127e-12),
                                       (1092.5e-12, 950e-12, 31e-12), (-35.8e-12, -36e-12, 62e-12))]
    for (root, _, seed, span), (hi, lo, trials) in zip(points, run_searches(tmp_path, points)):
        assert lo < root <= hi and hi - lo <= tables.RESOLUTION
        assert trials <= trial_bound(seed, root, span), (root, seed, trials)


def test_search_from_seeds_on_either_side_finds_the_same_bracket(tmp_path):
    root = 317.3e-12
    above, below = run_searches(tmp_path, [(root, 0.1e-12, 350e-12, 31e-12),
                                           (root, 0.1e-12, 290e-12, 31e-12)])
    for hi, lo, _ in (above, below):
        assert lo < root <= hi and hi - lo <= tables.RESOLUTION


def test_search_without_a_change_of_verdict_fails(tmp_path):
    with pytest.raises(SimulationError, match="no transition in the search bracket of p0"):
        run_searches(tmp_path, [(5e-9, 1e-12, 0.0, 31e-12)])


def test_search_past_its_trials_fails(tmp_path):
    # Enough widenings to outlast TRIALS before the far root is bracketed
    with pytest.raises(SimulationError, match="search of p0 .* did not converge"):
        run_searches(tmp_path, [(1.0, 1e-12, 0.0, 1e-12)], widenings=2 * tables.TRIALS)


def test_warm_search_that_still_holds_closes_in_two_trials(tmp_path):
    # A committed 423.664 ps whose failing neighbour lay within RESOLUTION below it
    (hi, lo, trials), = run_searches(tmp_path, [(423.4e-12, 0.1e-12, 423.664e-12, tables.WARM_STEP)],
                                     widenings=tables.WARM_WIDENINGS)
    assert hi == pytest.approx(423.664e-12, abs=1e-18) and trials == 2
    assert lo < 423.4e-12 <= hi


@pytest.mark.parametrize("moved", [-900e-12, 900e-12])
def test_warm_search_follows_a_figure_that_moved_either_way(tmp_path, moved):
    root = 423.4e-12 + moved
    (hi, lo, trials), = run_searches(tmp_path, [(root, 0.1e-12, 423.664e-12, tables.WARM_STEP)],
                                     widenings=tables.WARM_WIDENINGS)
    assert lo < root <= hi and hi - lo <= tables.RESOLUTION


def test_warm_start_takes_the_committed_figure_and_a_cold_one_the_neighbours():
    warm = {("rise", 1, 1): 488.57e-12}
    assert tables.start_of("rise", 1, 1, None, warm, tables.WIDENINGS) == \
        (tables.num(488.57e-12), tables.WARM_STEP, tables.WARM_WIDENINGS)
    assert tables.start_of("fall", 1, 1, None, warm, tables.WIDENINGS) == \
        (*tables.seed_of("fall", 1, 1, None), tables.WIDENINGS)


def write_committed(path, cell, setup_rise):
    """A one-cell Liberty file written as wilqa char writes it, with the given setup table."""
    from wilqa.char.liberty import write_library

    record = json.loads((ROOT / "tests" / "cases" / "char_tgdff_1.json").read_text())
    record = dict(record, cell=cell)
    for arc in record["timing"]:
        if arc["timing_type"] == "setup_rising":
            arc["rise_constraint"] = setup_rise
    write_library(path, find_corner("tt"), [record])


def test_committed_constraints_are_read_row_by_data_slew(tmp_path):
    from wilqa.char.run import committed_constraints

    table = [[0.1, 0.2, 0.3], [0.4, 0.5, 0.6], [0.7, 0.8, 0.9]]
    library = tmp_path / "wilqa_typ_1p20V_25C.lib"
    write_committed(library, "tgdff_1", table)
    found = committed_constraints(Cell("tgdff_1"), find_corner("tt"), library)
    assert found["setup"][("rise", 1, 2)] == pytest.approx(0.6e-9)
    assert found["setup"][("rise", 2, 1)] == pytest.approx(0.8e-9)
    assert set(found) == {"setup", "hold"} and len(found["hold"]) == 18


def test_no_committed_library_or_cell_starts_cold(tmp_path):
    from wilqa.char.run import committed_constraints

    assert committed_constraints(Cell("tgdff_1"), find_corner("tt"), tmp_path / "none.lib") == {}
    library = tmp_path / "wilqa_typ_1p20V_25C.lib"
    write_committed(library, "glatp_1", [[0.1] * 3] * 3)
    assert committed_constraints(Cell("tgdff_1"), find_corner("tt"), library) == {}


def test_garbled_committed_library_fails(tmp_path):
    from wilqa.char.run import committed_constraints

    library = tmp_path / "wilqa_typ_1p20V_25C.lib"
    library.write_text("library (wilqa) { cell (tgdff_1) { area : ; \n")
    with pytest.raises(InputError, match="not readable as Liberty"):
        committed_constraints(Cell("tgdff_1"), find_corner("tt"), library)


# ------------------------------------------------------------------------------
# Reference lead and phases before each trial
# ------------------------------------------------------------------------------

def synthetic_reference(delay):
    """A reference whose delay (s) at the lead in room is the expression delay of lead."""
    def reference(key, room, name):
        return [f"let lead_here = {room}", f"let {name} = {delay.replace('lead', 'lead_here')}",
                "let count = count + 1"]
    return reference


def derive(tmp_path, delay, first=tables.FIRST_LEAD):
    lines = ["* synthetic lead", "V1 a 0 1", "R1 a 0 1", ".control", "set noaskquit", "let count = 0"]
    lines += tables.derive_lead([("rise", 0), ("fall", 0)], synthetic_reference(delay), "setup", first)
    return parse(run(tables.control_tail(lines), tmp_path, "lead"), source="synthetic")[0]


def test_lead_doubles_until_a_reference_at_twice_it_agrees(tmp_path):
    # 1 + 0.5 exp(-lead / 1 ns) ns moves by 10.9 % from 1 to 2 ns, 5.8 % from 2 to 4 ns
    # and 0.89 % from 4 to 8 ns, so from 1 ns the lead ends at 4 ns after two doublings
    rows = derive(tmp_path, "1e-9 * (1 + 0.5 * exp(-lead / 1e-9))", first=1e-9)
    assert rows["lead_setup"] == [pytest.approx(4e-9), 2.0]
    near, far = rows["ref_rise_0"]
    assert near == pytest.approx(1e-9 * (1 + 0.5 * math.exp(-4)))
    assert far == pytest.approx(1e-9 * (1 + 0.5 * math.exp(-8)))


def test_a_reference_that_misses_its_level_doubles_the_lead(tmp_path):
    rows = derive(tmp_path, "(lead gt 1.5e-9) * 1e-9 - (lead le 1.5e-9)", first=1e-9)
    assert rows["lead_setup"] == [pytest.approx(2e-9), 1.0]


def test_no_lead_within_its_doublings_fails(tmp_path):
    # A delay that moves by 2 % at every doubling never settles
    with pytest.raises(UnsettledError, match="no reference lead up to .* settles setup"):
        derive(tmp_path, "1e-9 * (1 + 0.02 * log(lead / 1e-12) / log(2))")


@pytest.mark.parametrize("near, far, good", [
    (500e-12, 504.9e-12, True), (500e-12, 505.1e-12, False),
    (500e-12, 495.1e-12, True), (500e-12, 494.9e-12, False),
    (504.9e-12, 500e-12, True), (-1, 500e-12, False), (500e-12, -1, False)])
def test_reference_pair_holds_within_one_percent_of_the_lead_in_both_orders(near, far, good):
    rows = settled_rows()
    rows["ref_fall_0"] = [near, far]
    if good:
        tables.settled(rows, "setup", "test", 1)
    else:
        with pytest.raises(UnsettledError, match="ref_fall_0 moves .* at twice the lead"):
            tables.settled(rows, "setup", "test", 1)


@pytest.mark.parametrize("above, below", [(0.0, 0.0), (1.0, 1.0), (0.0, 1.0)])
@pytest.mark.parametrize("normal, slow, good", [
    (0.0, 0.0, False), (800e-12, 807.9e-12, True), (800e-12, 808.1e-12, False),
    (800e-12, 792.1e-12, True), (807.9e-12, 800e-12, True), (800e-12, -1, False)])
def test_figure_that_moves_with_doubled_phases_holds_only_by_its_clock_to_q(above, below, normal, slow, good):
    rows = settled_rows(kind="hold")
    rows["phase_hold_rise_0_0"] = [above, below, normal, slow]
    if good:
        tables.settled(rows, "hold", "test", 1)
    else:
        with pytest.raises(UnsettledError, match="hold_rise_0_0 moves by more than"):
            tables.settled(rows, "hold", "test", 1)


@pytest.mark.parametrize("missing", ["lead_setup", "ref_rise_0", "phase_setup_fall_0_0"])
def test_missing_lead_reference_or_phase_row_fails(missing):
    rows = settled_rows()
    del rows[missing]
    with pytest.raises(SimulationError, match=f"no result for {missing}"):
        tables.settled(rows, "setup", "test", 1)


def test_latch_rows_need_no_phases():
    rows = settled_rows(phases=False)
    tables.settled(rows, "setup", "test", 1, phases=False)
    with pytest.raises(SimulationError, match="no result for phase_setup_rise_0_0"):
        tables.settled(rows, "setup", "test", 1)


def test_printed_lead_failure_is_unsettled():
    with pytest.raises(UnsettledError, match="no reference lead up to 1.6e-08 s settles hold"):
        parse("WILQA-NOLEAD hold 1.6e-08\nWILQA-END 3\n", source="test")


def test_unsettled_characterisation_exits_2(monkeypatch, capsys):
    from wilqa import cli
    from wilqa.char import run as char_run

    def unsettled(*arguments, **options):
        raise UnsettledError("gdff_1 slow_1p08V_125C setup: reference ref_rise_0 moves")

    monkeypatch.setattr(char_run, "characterise", unsettled)
    assert cli.main(["char", "--corner", "ss", "--cell", "gdff_1"]) == 2
    assert "verdict: ERROR" in capsys.readouterr().out


def seed_value(expression, values):
    """A seed expression evaluated with the searched points of values."""
    return eval(expression, {}, dict(values))


def test_inner_seed_is_the_same_for_unequal_neighbours_in_either_order():
    rows = {"rise00": 424e-12, "rise01": 370e-12, "rise10": 547e-12}
    swapped = {"rise00": 424e-12, "rise01": 547e-12, "rise10": 370e-12}
    seed, span = tables.seed_of("rise", 1, 1, None)
    assert seed_value(seed, rows) == pytest.approx(493e-12)
    assert seed_value(seed, swapped) == pytest.approx(493e-12)
    assert span == tables.NEXT_WINDOW


def test_edge_seed_extrapolates_along_its_row_and_column_in_either_order():
    row = {"rise00": 424e-12, "rise01": 370e-12}
    column = {"rise00": 424e-12, "rise10": 370e-12}
    assert seed_value(tables.seed_of("rise", 0, 2, None)[0], row) == pytest.approx(316e-12)
    assert seed_value(tables.seed_of("rise", 2, 0, None)[0], column) == pytest.approx(316e-12)
    assert tables.seed_of("rise", 0, 0, None) == ("0", tables.FIRST_WINDOW)


def test_fall_seed_follows_the_rise_table_by_the_extrapolated_difference():
    values = {"rise00": 400e-12, "rise01": 380e-12, "rise10": 550e-12, "rise11": 500e-12,
              "fall00": 300e-12, "fall01": 330e-12, "fall10": 480e-12}
    seed, span = tables.seed_of("fall", 1, 1, None)
    # Differences -100, -50 and -70 ps extrapolate to -20 ps at (1, 1)
    assert seed_value(seed, values) == pytest.approx(480e-12)
    assert span == tables.NEXT_WINDOW
    assert tables.seed_of("fall", 0, 0, None) == ("rise00", 2 * tables.NEXT_WINDOW)


def settled_rows(kind="setup", count=1, phases=True):
    """Lead, reference and phase rows of a run whose every check holds."""
    rows = {f"lead_{kind}": [1e-9, 0.0]}
    for edge in ("rise", "fall"):
        rows.update({f"ref_{edge}_{k}": [500e-12, 500e-12] for k in range(count)})
        if phases:
            rows.update({f"phase_{kind}_{edge}_{i}_{j}": [1.0, 0.0, 0.0, 0.0]
                         for i in range(count) for j in range(count)})
    return rows


def test_unconverged_search_fails():
    rows = settled_rows()
    rows.update({f"setup_{edge}_0_0": [1e-11, 1e-11] for edge in ("rise", "fall")})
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
    fast, slow = (tables.ramp(slew) * tables.NS for slew in (tables.SLEWS[0], tables.SLEWS[-1]))
    widths = {source: pwl_ramps(last[source].split("[", 2)[2].strip(" ]").split(), corner["vdd"])
              for source in last}

    # The capture pulse and both data edges are fast, and the three test edges carry the slew
    assert widths["vck"] == [pytest.approx(fast, abs=1e-12)] * 2 + [pytest.approx(slow, abs=1e-12)] * 3
    assert widths["vd"] == [pytest.approx(fast, abs=1e-12)] * 2


def test_data_leads_each_test_edge_by_three_quarters_of_a_short_phase():
    h = tables.half_period(tables.SLEWS[0], tables.LOADS[0]) + tables.SETTLE
    rise, first, fall, second = tables.delay_times(h, 1e-9)
    assert tables.DATA_AHEAD * h < tables.AHEAD_MAX
    assert (first - rise, second - first, second - fall) == (pytest.approx(0.75 * h), pytest.approx(2 * h),
                                                             pytest.approx(0.75 * h))


def test_flip_flop_data_leads_by_ahead_max_even_in_a_short_phase():
    deck = tables.delay_deck(Cell("tgdff_1"), find_corner("tt"), NETLIST)
    h = tables.half_period(tables.SLEWS[0], tables.LOADS[0]) + tables.SETTLE
    assert tables.DATA_AHEAD * h < tables.AHEAD_MAX
    lines = {source: next(line for line in deck if line.startswith(f"alter @{source}[pwl]"))
             for source in ("vck", "vd")}
    clock = [float(token) for token in lines["vck"].split("[", 2)[2].strip(" ]").split()[0::2]]
    data = [float(token) for token in lines["vd"].split("[", 2)[2].strip(" ]").split()[0::2]]
    first, back, second = clock[5], clock[7], clock[9]
    assert first - data[1] == pytest.approx(tables.AHEAD_MAX)
    assert second - data[3] == pytest.approx(tables.AHEAD_MAX)
    assert back - first == pytest.approx(h) and data[3] - back == pytest.approx((1 - tables.DATA_AHEAD) * h)


def test_rows_below_the_first_take_their_step_from_its_output_slews():
    deck = tables.delay_deck(Cell("tgdff_1"), find_corner("tt"), NETLIST)
    runs = [line for line in deck if line.startswith("tran ")]
    assert len(runs) == len(tables.SLEWS) * len(tables.LOADS)
    assert runs[:len(tables.LOADS)] == [f"tran {tables.delay_step(load)} " + line.split()[2] + f" 0 {tables.delay_step(load)}"
                                         for load, line in zip(tables.LOADS, runs)]
    assert all(line.startswith("tran $&step ") for line in runs[len(tables.LOADS):])
    assert sum(line.startswith("set rise") for line in deck) == len(tables.LOADS)


@pytest.mark.parametrize("rise, fall, step", [(69.5e-12, 72.9e-12, 6.95e-12), (72.9e-12, 69.5e-12, 6.95e-12),
                                              (30e-12, 32e-12, 3.4e-12), (400e-12, 300e-12, 20e-12)])
def test_measured_step_is_a_tenth_of_the_faster_edge_within_its_bounds(tmp_path, rise, fall, step):
    lines = ["* measured step", "V1 a 0 1", "R1 a 0 1", ".control", "set noaskquit", "let count = 0",
             f'set rise0 = "{rise!r}"', f'set fall0 = "{fall!r}"'] + tables.measured_step(0, tables.LOADS[0])
    rows, _ = parse(run(tables.control_tail(lines + ['echo "WILQA step $&step"']), tmp_path, "step"))
    assert rows["step"][0] == pytest.approx(step)


def test_delay_measures_read_half_supply_delays_and_20_to_80_slews(tmp_path):
    # CK rises at 1 and 3 ns, Q rises at 1.2 ns in 0.1 ns and falls at 3.2 ns in 0.2 ns,
    # and a 1.2 kohm load draws 1 mA from the supply
    vdd, h = 1.2, 1e-9
    lines = ["* delay measures on known ramps", "VVDD vdd 0 1.2", "R1 vdd 0 1.2k",
             "VCK ck 0 pwl(0 0 1n 0 1.1n 1.2 2n 1.2 2.1n 0 3n 0 3.1n 1.2)",
             "VQ q 0 pwl(0 0 1.2n 0 1.3n 1.2 3.2n 1.2 3.4n 0)",
             ".control", "set noaskquit", "let count = 0"]
    lines += tables.sim("4e-9", tables.delay_measures("d", "ck", ("rise", "rise"), "q", 0.9e-9, 2.9e-9, h, vdd),
                        step="1p")
    rows, _ = parse(run(tables.control_tail(lines), tmp_path, "measures"), source="measures")
    assert rows["d"] == [pytest.approx(value, rel=1e-3, abs=0) for value in
                         (0.2e-9, 0.25e-9, 0.06e-9, 0.12e-9, -1e-12, -1e-12)]


def test_each_delay_test_edge_follows_its_data_edge_and_owns_a_window():
    corner = find_corner("tt")
    deck = tables.delay_deck(Cell("tgdff_1"), corner, NETLIST)
    h = tables.half_period(tables.SLEWS[-1], tables.LOADS[-1]) + tables.SETTLE
    lines = {source: next(line for line in reversed(deck) if line.startswith(f"alter @{source}[pwl]"))
             for source in ("vck", "vd")}
    clock = [float(token) for token in lines["vck"].split("[", 2)[2].strip(" ]").split()[0::2]]
    data = [float(token) for token in lines["vd"].split("[", 2)[2].strip(" ]").split()[0::2]]
    pulse_end, first, back, second = clock[4], clock[5], clock[7], clock[9]
    assert tables.DATA_AHEAD * h > tables.AHEAD_MAX
    settle = tables.LOAD_SETTLE * tables.LOADS[-1]
    assert clock[3] == pytest.approx(tables.PREAMBLE[1] + settle)
    assert pulse_end < data[1] == pytest.approx(tables.PREAMBLE[2] + settle)
    assert first - data[1] == pytest.approx(tables.AHEAD_MAX)
    assert second - data[3] == pytest.approx(tables.AHEAD_MAX)
    assert back - first == pytest.approx(h) and data[3] - back == pytest.approx((1 - tables.DATA_AHEAD) * h)
    for name, start in (("qr", first), ("qf", second)):
        line = next(line for line in reversed(deck) if line.startswith(f"meas tran {name} integ"))
        begin, end = (float(word.split("=")[1]) for word in line.split()[-2:])
        assert begin == pytest.approx(start) and end - begin == pytest.approx(h)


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


@pytest.mark.parametrize("rise, fall, index", [([2.0, 3.0, 3.4], [2.2, 3.1, 3.3], 1),
                                                ([1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0], [7.0, 6.0, 5.0, 4.5, 3.0, 2.0, 1.0], 3),
                                                ([9.0], [8.0], 0)])
def test_pin_capacitance_takes_the_middle_slew(rise, fall, index):
    figures = tables.pin_capacitance(rise, fall)
    assert figures["rise_capacitance"] == rise[index] and figures["fall_capacitance"] == fall[index]
    assert figures["capacitance"] == pytest.approx((rise[index] + fall[index]) / 2)


@pytest.mark.parametrize("rise, fall", [([], []), ([1.0, 2.0], [1.0])])
def test_pin_capacitance_refuses_missing_figures(rise, fall):
    with pytest.raises(SimulationError):
        tables.pin_capacitance(rise, fall)
