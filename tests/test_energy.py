# ==============================================================================
# test_energy.py : energy sweep inputs, stimulus and crossover
# ==============================================================================

import csv
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from wilqa.char.corners import find_corner
from wilqa.char.spice import SimulationError
from wilqa.errors import InputError
from wilqa.sim.energy import (CHECK, CYCLES, D_PHASE, EDGE, PERIOD, WARM_UP, Bench, Crossing, Point, bench_of,
                              check_activity, check_crossovers, crossings, crossover, deck, judge_check,
                              parse_activities, point_of, read_sweep, realised, stimulus, transitions,
                              write_csv)

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
VDD = 1.2
CLEARANCE = 3e-9


def wilqa(*words):
    return subprocess.run([sys.executable, "-m", "wilqa.cli", *words], cwd=ROOT,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=120)


def toggles(text):
    """Start times of the level changes of a PWL source."""
    match = re.fullmatch(r"pwl\((.*)\)", text)
    assert match, text
    values = [float(word) for word in match.group(1).split()]
    points = list(zip(values[0::2], values[1::2]))
    return [start for (start, before), (_, after) in zip(points, points[1:]) if after != before]


# ------------------------------------------------------------------------------
# Crossover
# ------------------------------------------------------------------------------

# Gated cell 2 + 32a fJ against a reference of 10 + 12a fJ, equal at activity 0.4
ACTIVITIES = [0.0, 0.25, 0.5, 1.0]
GATED = [2 + 32 * activity for activity in ACTIVITIES]
REFERENCE = [10 + 12 * activity for activity in ACTIVITIES]


def test_crossover_from_cheaper_to_dearer():
    assert crossover(ACTIVITIES, GATED, REFERENCE) == [pytest.approx(0.4)]


def test_crossover_from_dearer_to_cheaper():
    assert crossover(ACTIVITIES, REFERENCE, GATED) == [pytest.approx(0.4)]


def test_crossover_ignores_the_order_of_the_sweep():
    order = [3, 1, 0, 2]
    activities = [ACTIVITIES[index] for index in order]
    gated = [GATED[index] for index in order]
    reference = [REFERENCE[index] for index in order]
    assert crossover(activities, gated, reference) == [pytest.approx(0.4)]
    assert crossover(activities, reference, gated) == [pytest.approx(0.4)]


def test_no_sign_change_gives_no_crossover():
    assert crossover(ACTIVITIES, [1, 2, 3, 4], [5, 6, 7, 8]) == []
    assert crossover(ACTIVITIES, [5, 6, 7, 8], [1, 2, 3, 4]) == []


def test_zero_difference_at_a_sweep_point_is_one_crossover():
    reference = [10.0, 10.0, 10.0, 10.0]
    assert crossover(ACTIVITIES, [8.0, 9.0, 10.0, 12.0], reference) == [0.5]
    assert crossover(ACTIVITIES, [10.0, 11.0, 12.0, 13.0], reference) == [0.0]
    assert crossover(ACTIVITIES, [7.0, 8.0, 9.0, 10.0], reference) == [1.0]


def test_mismatched_lengths_raise():
    with pytest.raises(ValueError):
        crossover(ACTIVITIES, GATED[:3], REFERENCE)
    with pytest.raises(ValueError):
        crossover(ACTIVITIES[:3], GATED, REFERENCE)
    with pytest.raises(ValueError):
        crossover([0.0], [1.0], [2.0])


def test_crossing_keeps_its_bracket_and_line():
    found = crossings(ACTIVITIES, GATED, REFERENCE)
    assert len(found) == 1
    crossing = found[0]
    assert (crossing.low, crossing.high) == (0.25, 0.5)
    assert crossing.before == pytest.approx(-3.0) and crossing.after == pytest.approx(2.0)
    assert crossing.line(crossing.at) == pytest.approx(0.0, abs=1e-12)
    assert crossing.line(0.25) == pytest.approx(-3.0) and crossing.line(0.5) == pytest.approx(2.0)
    assert crossing.line(0.375) == pytest.approx(-0.5)


def test_zero_at_the_last_sweep_point_is_bracketed_below():
    crossing = crossings(ACTIVITIES, [7.0, 8.0, 9.0, 10.0], [10.0] * 4)[0]
    assert (crossing.at, crossing.low, crossing.high) == (1.0, 0.5, 1.0)


# ------------------------------------------------------------------------------
# Crossover check
# ------------------------------------------------------------------------------

SWEEP = [0.0, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 1.0]


def crossing_at(at, low, high):
    """A crossing of a line of slope 60 fJ per unit of activity through zero at at."""
    return Crossing(at, low, high, 60e-15 * (low - at), 60e-15 * (high - at))


def test_check_runs_at_the_nearest_realisable_activity():
    # ss against sg13g2_dfrbpq_1 at 1685c67: crossover 0.287, checked at 0.275
    assert check_activity(crossing_at(0.287, 0.2, 0.3), SWEEP) == pytest.approx(0.275)
    assert check_activity(crossing_at(0.224, 0.2, 0.3), SWEEP) == pytest.approx(0.225)


@pytest.mark.parametrize("at, low, high, expected", [
    (0.291, 0.2, 0.3, 0.275),     # tt against sg13g2_dfrbpq_1: 0.3 is a sweep point
    (0.3 - 1 / 80 + 1e-6, 0.2, 0.3, 0.275),
    (0.3 + 1 / 80 - 1e-6, 0.3, 0.4, 0.325),
    (0.301, 0.3, 0.4, 0.325),     # tt against sg13g2_dfrbp_1
    (0.3, 0.3, 0.4, 0.325),       # a zero difference at a sweep point
    (0.205, 0.2, 0.3, 0.225),
])
def test_check_never_runs_at_a_sweep_point(at, low, high, expected):
    activity = check_activity(crossing_at(at, low, high), SWEEP)
    assert activity == pytest.approx(expected)
    assert all(not math.isclose(activity, point) for point in SWEEP)
    assert low < activity < high


def test_check_tie_goes_to_the_lower_activity():
    assert check_activity(crossing_at(0.3125, 0.2, 0.4), [0.0, 0.2, 0.4, 1.0]) == pytest.approx(0.3)
    assert check_activity(crossing_at(0.3125 + 1e-9, 0.2, 0.4), [0.0, 0.2, 0.4, 1.0]) == pytest.approx(0.325)


def test_bracket_without_a_realisable_activity_cannot_be_checked():
    with pytest.raises(InputError, match="strictly between the sweep points 0.3 and 0.325"):
        check_activity(crossing_at(0.31, 0.3, 0.325), [0.0, 0.3, 0.325, 1.0])
    with pytest.raises(InputError, match="strictly between"):
        check_activity(crossing_at(0.31, 0.3, 0.35), [0.0, 0.3, 0.325, 0.35, 1.0])


# The line through -6 fJ at 0.2 and +0.6 fJ at 0.3 predicts -0.6 fJ at 0.275; the
# reference spends 30 fJ there, so the bound is 0.15 fJ either side of the line
LINE = Crossing(0.2909, 0.2, 0.3, -6e-15, 0.6e-15)
REFERENCE_FJ = 30e-15
BOUND = CHECK * REFERENCE_FJ


@pytest.mark.parametrize("offset, within", [
    (+0.99, True), (-0.99, True), (+1.01, False), (-1.01, False), (0.0, True),
])
def test_check_holds_the_simulated_difference_to_the_line(offset, within):
    predicted = LINE.line(0.275)
    assert predicted == pytest.approx(-1.05e-15, rel=1e-9, abs=0)
    simulated = predicted + offset * BOUND
    result = judge_check(LINE, 0.275, REFERENCE_FJ + simulated, REFERENCE_FJ)
    assert result[0] == pytest.approx(simulated, abs=1e-21)
    assert result[1] == pytest.approx(predicted, rel=1e-9, abs=0)
    assert result[2] == pytest.approx(abs(offset) * CHECK, rel=1e-6)
    assert result[3] is within


def test_check_is_not_held_to_zero():
    # ss at 1685c67: -0.720 fJ at 0.275, where the line predicts -0.692 fJ; 2.49 % off
    # zero but within 0.5 % of the line
    crossing = Crossing(0.287, 0.2, 0.3, (21.850 - 26.842) * 1e-15, (30.177 - 29.435) * 1e-15)
    simulated, predicted, share, within = judge_check(crossing, 0.275, 28.2e-15 - 0.720e-15, 28.2e-15)
    assert predicted * 1e15 == pytest.approx(-0.6915, abs=1e-3)
    assert share < CHECK and within


def write_sweep(path, rows, cells=("gdff_1", "tgdff_1")):
    lines = ["activity," + ",".join(f"{cell}_fJ" for cell in cells)]
    lines += [",".join(f"{value:g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def pair_from_lines(gated, reference, calls):
    """A second simulation that lies exactly on the given energy lines (fJ of activity)."""
    def run_pair(cell, activity):
        calls.append((cell, activity))
        return gated(activity) * 1e-15, reference(activity) * 1e-15
    return run_pair


def sweep_rows(gated, reference, activities=SWEEP):
    return [(activity, gated(activity), reference(activity)) for activity in activities]


def test_sweep_file_with_a_crossover_checks_inside_its_bracket(tmp_path):
    gated, reference = (lambda a: 6 + 100 * a), (lambda a: 34 + 18 * a)
    path = write_sweep(tmp_path / "sweep.csv", sweep_rows(gated, reference))
    calls, lines = [], []
    status = check_crossovers(path, "gdff_1", ["tgdff_1"], pair_from_lines(gated, reference, calls), lines.append)
    assert status == 0, lines
    assert calls == [("tgdff_1", pytest.approx(0.35))]
    assert any("crossover at activity 0.341 between 0.3 and 0.4; at 0.35" in line and "within 0.5%" in line
               for line in lines), lines


@pytest.mark.parametrize("offset_fj, status", [(0.19, 0), (-0.19, 0), (0.21, 1), (-0.21, 1)])
def test_sweep_file_check_just_inside_and_past_the_bound(tmp_path, offset_fj, status):
    # The reference spends 34 + 18 * 0.35 = 40.3 fJ at 0.35, so the bound is 0.2015 fJ; a
    # straight sweep makes the line exact, and the check's own energy is moved off it
    gated, reference = (lambda a: 6 + 100 * a), (lambda a: 34 + 18 * a)
    path = write_sweep(tmp_path / "sweep.csv", sweep_rows(gated, reference))
    lines = []
    moved = pair_from_lines(lambda a: gated(a) + offset_fj, reference, [])
    assert check_crossovers(path, "gdff_1", ["tgdff_1"], moved, lines.append) == status, lines
    assert any(("PAST" if status else "within") in line for line in lines), lines


def test_sweep_file_with_no_sign_change_fails(tmp_path):
    path = write_sweep(tmp_path / "sweep.csv", sweep_rows(lambda a: 6 + 10 * a, lambda a: 34 + 18 * a))
    calls, lines = [], []
    status = check_crossovers(path, "gdff_1", ["tgdff_1"], pair_from_lines(abs, abs, calls), lines.append)
    assert status == 1 and not calls
    assert any("no crossover" in line for line in lines), lines


def test_sweep_file_checks_each_reference(tmp_path):
    cells = ("gdff_1", "tgdff_1", "sg13g2_dfrbpq_1")
    rows = [(a, 6 + 100 * a, 34 + 18 * a, 7 + 200 * a) for a in SWEEP]
    path = write_sweep(tmp_path / "sweep.csv", rows, cells)
    lines = []
    status = check_crossovers(path, "gdff_1", list(cells[1:]),
                              pair_from_lines(lambda a: 6 + 100 * a, lambda a: 34 + 18 * a, []), lines.append)
    assert status == 1
    assert any("against sg13g2_dfrbpq_1: no crossover" in line for line in lines), lines


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(InputError, match="sweep file not found"):
        check_crossovers(tmp_path / "none.csv", "gdff_1", ["tgdff_1"], None, print)


@pytest.mark.parametrize("text, message", [
    ("", "is not activity"),
    ("activity,gdff_1_fJ\n0,6\n1,106\n", "is not activity,gdff_1_fJ,tgdff_1_fJ"),
    ("activity,gdff_1_fJ,tgdff_1_fJ\n0,6,34\n0.5,x,43\n1,106,52\n", "line 3"),
    ("activity,gdff_1_fJ,tgdff_1_fJ\n0,6,34\n0.5,56\n1,106,52\n", "does not hold 3 figures"),
    ("activity,gdff_1_fJ,tgdff_1_fJ\n0,6,34\n0,56,43\n1,106,52\n", "is repeated"),
    ("activity,gdff_1_fJ,tgdff_1_fJ\n0,6,34\n1.5,56,43\n", "outside 0 to 1"),
    ("activity,gdff_1_fJ,tgdff_1_fJ\n0,0.0000,34\n1,106,52\n", "not positive"),
    ("activity,gdff_1_fJ,tgdff_1_fJ\n0,6,34\n", "fewer than two"),
    ("activity,gdff_1_fJ,tgdff_1_fJ\n0,6,nan\n1,106,52\n", "does not hold 3 figures"),
])
def test_garbled_sweep_file_fails(tmp_path, text, message):
    path = tmp_path / "sweep.csv"
    path.write_text(text)
    with pytest.raises(InputError, match=message):
        read_sweep(path, ["gdff_1", "tgdff_1"])


def test_garbled_sweep_file_exits_2(tmp_path, monkeypatch, capsys):
    import wilqa.cli
    import wilqa.sim.energy

    garbled = tmp_path / "sweep.csv"
    garbled.write_text("activity,gdff_1_fJ,tgdff_1_fJ\n0,6,34\n1,x,52\n")

    def sweep(*arguments, **options):
        return check_crossovers(garbled, "gdff_1", ["tgdff_1"], None, print)

    monkeypatch.setattr(wilqa.sim.energy, "sweep", sweep)
    assert wilqa.cli.main(["sim", "energy", "gdff_1", "--activity", "0.5", "--corner", "tt"]) == 2
    assert "verdict: ERROR" in capsys.readouterr().out


def test_unrealisable_sweep_activity_exits_2(tmp_path):
    result = wilqa("sim", "energy", "gdff_1", "--activity", "0.33", "--corner", "tt", "--out", str(tmp_path))
    assert_input_error(result, "activity 0.33 is no whole number of moves in 40 cycles (the nearest is 0.325)")


# ------------------------------------------------------------------------------
# Activities
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text", ["-0.01", "1.01", "0.5,1.01", "nan"])
def test_activity_outside_0_to_1_fails(text):
    with pytest.raises(InputError, match="outside 0 to 1"):
        parse_activities(text)


def test_garbled_activity_list_fails():
    with pytest.raises(InputError, match="not a number"):
        parse_activities("0.1,,x")
    with pytest.raises(InputError, match="'x' is not a number"):
        parse_activities("0.1,x")


def test_activity_limits_pass():
    assert parse_activities("0") == [0.0, 1.0]
    assert parse_activities("1") == [0.0, 1.0]
    assert parse_activities("0,1") == [0.0, 1.0]


def test_0_and_1_are_always_added():
    assert parse_activities("0.5") == [0.0, 0.5, 1.0]
    assert parse_activities("0.5, 0.25,0.5") == [0.0, 0.25, 0.5, 1.0]


# ------------------------------------------------------------------------------
# Transitions and stimulus
# ------------------------------------------------------------------------------

def test_activity_0_05_moves_twice_half_the_run_apart():
    assert transitions(0.05) == [0, CYCLES // 2]


def test_activity_1_moves_every_cycle():
    assert transitions(1.0) == list(range(CYCLES))


def test_activity_0_moves_never():
    assert transitions(0.0) == []
    assert realised(0.0) == 0.0


def test_half_step_rounds_to_an_even_count():
    # round() takes a tie to the even count, so 13.5 moves go up and 12.5 go down
    assert realised(0.3375) == pytest.approx(0.35)
    assert len(transitions(0.3375)) == 14
    assert realised(0.3125) == pytest.approx(0.3)
    assert len(transitions(0.3125)) == 12


def test_realised_activity_is_the_count_of_moves():
    for count in range(CYCLES + 1):
        activity = count / CYCLES
        moves = transitions(activity)
        assert len(moves) == count
        assert realised(activity) == pytest.approx(activity)
        assert moves == sorted(set(moves))
        assert all(0 <= cycle < CYCLES for cycle in moves)


@pytest.mark.parametrize("activity", [0.05, 0.3375, 0.5, 0.975, 1.0])
def test_stimulus_moves_d_as_often_as_the_activity(activity):
    starts = toggles(stimulus(activity, VDD))
    assert len(starts) == len(transitions(activity)) == round(realised(activity) * CYCLES)
    first, last = WARM_UP * PERIOD, (WARM_UP + CYCLES) * PERIOD
    assert all(first < start and start + EDGE < last for start in starts)


@pytest.mark.parametrize("activity", [count / CYCLES for count in range(CYCLES + 1)] + [0.3375])
def test_stimulus_keeps_clear_of_rising_ck(activity):
    starts = toggles(stimulus(activity, VDD))
    edges = [cycle * PERIOD + PERIOD / 2 for cycle in range(WARM_UP + CYCLES + 2)]
    for start in starts:
        for edge in edges:
            # D ramp against CK ramp, both EDGE long
            gap = max(edge - (start + EDGE), start - (edge + EDGE))
            assert gap >= CLEARANCE, (activity, start, edge)


def test_stimulus_moves_d_a_quarter_period_into_its_cycle():
    starts = toggles(stimulus(1.0, VDD))
    expected = [(WARM_UP + cycle + D_PHASE) * PERIOD for cycle in range(CYCLES)]
    assert starts == pytest.approx(expected)


# ------------------------------------------------------------------------------
# Command inputs
# ------------------------------------------------------------------------------

def assert_input_error(result, *names):
    assert result.returncode == 2, (result.returncode, result.stdout, result.stderr)
    for name in names:
        assert name in result.stderr, (name, result.stderr)
    assert "verdict: ERROR" in result.stdout, result.stdout


@pytest.mark.parametrize("cell, message", [
    ("nocell_1", "unknown cell nocell_1"),
    ("tapend_1", "tapend_1 has no clock edge"),
    ("glatp_1", "glatp_1 has no clock edge"),
])
def test_cell_without_an_energy_per_cycle_exits_2(cell, message, tmp_path):
    result = wilqa("sim", "energy", cell, "--activity", "0.5", "--corner", "tt", "--out", str(tmp_path))
    assert_input_error(result, message)


@pytest.mark.parametrize("activity, message", [
    ("-0.01", "activity -0.01 lies outside 0 to 1"),
    ("1.01", "activity 1.01 lies outside 0 to 1"),
    ("0.1,,x", "is not a number"),
])
def test_bad_activity_exits_2(activity, message, tmp_path):
    result = wilqa("sim", "energy", "gdff_1", f"--activity={activity}", "--corner", "tt",
                   "--out", str(tmp_path))
    assert_input_error(result, message)


def test_unknown_corner_exits_2(tmp_path):
    result = wilqa("sim", "energy", "gdff_1", "--activity", "0.5", "--corner", "nokit",
                   "--out", str(tmp_path))
    assert_input_error(result, "unknown corner nokit")


def test_missing_netlist_exits_2(tmp_path):
    empty = tmp_path / "extracted"
    empty.mkdir()
    result = wilqa("sim", "energy", "gdff_1", "--activity", "0.5", "--corner", "tt",
                   "--netlists", str(empty), "--out", str(tmp_path / "out"))
    assert_input_error(result, str(empty / "gdff_1.spice"), "extracted netlist not found")
    assert not (tmp_path / "out").exists()


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def values_of(line):
    return {key: float(value) for key, value in re.findall(r"(\w+)=([-+0-9.e]+)", line)}


@pytest.mark.parametrize("cell, clock, tied", [
    ("gdff_1", "CK", ()),
    ("sg13g2_dfrbpq_1", "CLK", ("RESET_B",)),
    ("sg13g2_dfrbp_1", "CLK", ("RESET_B",)),
])
def test_deck_wires_every_port_and_measures_the_run(cell, clock, tied):
    bench = bench_of(cell, EXTRACTED)
    lines = deck(bench, find_corner("tt"), 0.5)

    # Ports
    instances = [line.split() for line in lines if line.startswith("XDUT ")]
    assert len(instances) == 1
    nets, model = instances[0][1:-1], instances[0][-1]
    assert model == cell and len(nets) == len(bench.ports)
    wiring = dict(zip(bench.ports, nets))
    expected = {"D": "d", clock: "ck", "Q": "q", "VDD": "vcell", "VSS": "VSS"}
    expected.update({pin: "vcell" for pin in tied})
    for port, net in wiring.items():
        assert net == expected.get(port, f"open_{port.lower()}"), (port, net)
    others = [line.split() for line in lines
              if line and line[0] in "VX" and not line.startswith("XDUT ")]
    used = {word for words in others for word in words[1:]}
    for port, net in wiring.items():
        if not net.startswith("open_"):
            assert net in used, (port, net)

    # Every supply held in its own integrator, read at both ends of one window
    supplies = {"VCELL", "VCK", "VCKU", "VD", "VDU"}
    sensed = {line.split()[3]: line.split()[2] for line in lines if line.startswith("F")}
    assert set(sensed) == supplies and all(line.split()[4] == "1" for line in lines if line.startswith("F"))
    for node in sensed.values():
        assert any(line.startswith("C") and line.split()[1:3] == [node, "0"] for line in lines), node
        assert f".ic v({node})=0" in lines
    assert not [line for line in lines if " integ " in line]
    reads = [line for line in lines if line.startswith("meas tran") and " find v(q_" in line]
    assert len(reads) == 10
    starts = {values_of(line)["at"] for line in reads if line.split()[2].endswith("_a")}
    ends = {values_of(line)["at"] for line in reads if line.split()[2].endswith("_b")}
    assert len(starts) == len(ends) == 1
    start, end = starts.pop(), ends.pop()
    assert start == pytest.approx(WARM_UP * PERIOD)
    assert end - start == pytest.approx(CYCLES * PERIOD)
    assert math.isclose(start / PERIOD, round(start / PERIOD))
    stop = float(next(line for line in lines if line.startswith("tran ")).split()[2])
    assert stop > end
    final = next(line for line in lines if line.startswith("meas tran qend"))
    assert values_of(final)["at"] == pytest.approx(end)


# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------

BENCH = Bench("gdff_1", Path("gdff_1.spice"), ["D", "CK", "Q", "VDD", "VSS"], "CK")

# Charges in C over the run: cell, CK driver, unloaded CK driver, D driver, unloaded D driver
CHARGES = [-4e-14, -6e-13, -3e-13, -2e-14, -1e-14]


@pytest.mark.parametrize("activity, q_end", [
    (0.0, VDD),           # no move, so Q must stay low
    (0.025, 0.0),         # one move, so Q must end high
    (0.05, 1.1),          # two moves
    (1.0, VDD / 2),
])
def test_q_at_the_wrong_rail_fails(activity, q_end):
    rows = {"energy": CHARGES + [q_end]}
    with pytest.raises(SimulationError, match="Q ends at"):
        point_of(rows, BENCH, activity, VDD, "test")


def test_point_splits_the_energy_by_supply():
    rows = {"energy": CHARGES + [VDD - 0.01]}
    point = point_of(rows, BENCH, 0.025, VDD, "test")
    assert point.cell_share == pytest.approx(VDD * 4e-14 / CYCLES, rel=1e-9, abs=0)
    assert point.clock_share == pytest.approx(VDD * 3e-13 / CYCLES, rel=1e-9, abs=0)
    assert point.data_share == pytest.approx(VDD * 1e-14 / CYCLES, rel=1e-9, abs=0)
    assert point.energy == pytest.approx(point.cell_share + point.clock_share + point.data_share, rel=1e-9, abs=0)


def test_point_with_a_missing_figure_fails():
    with pytest.raises(SimulationError, match="not 6"):
        point_of({"energy": CHARGES}, BENCH, 0.0, VDD, "test")


def test_csv_holds_each_energy_in_fj(tmp_path):
    cells, activities = ["gdff_1", "tgdff_1"], [0.0, 0.5, 1.0]
    energies = {("gdff_1", 0.0): 9.8765e-15, ("gdff_1", 0.5): 21.0043e-15, ("gdff_1", 1.0): 33.5e-15,
                ("tgdff_1", 0.0): 14.25e-15, ("tgdff_1", 0.5): 18.0001e-15, ("tgdff_1", 1.0): 22.75e-15}
    results = {key: Point(cell=key[0], activity=key[1], energy=energy, cell_share=energy, clock_share=0.0,
                          data_share=0.0) for key, energy in energies.items()}
    path = tmp_path / "energy" / "sweep.csv"
    write_csv(path, cells, activities, results)
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    assert rows[0] == ["activity", "gdff_1_fJ", "tgdff_1_fJ"]
    assert [float(row[0]) for row in rows[1:]] == activities
    for row, activity in zip(rows[1:], activities):
        assert [float(value) for value in row[1:]] == \
            [pytest.approx(energies[(cell, activity)] * 1e15, abs=1e-9) for cell in cells]
