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
from wilqa.sim.energy import (CYCLES, D_PHASE, EDGE, PERIOD, WARM_UP, Bench, Point, bench_of, crossover,
                              deck, parse_activities, point_of, realised, stimulus, transitions, write_csv)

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

    # Measured window
    measures = [line for line in lines if line.startswith("meas tran") and " integ " in line]
    assert len(measures) == 5
    windows = {(values_of(line)["from"], values_of(line)["to"]) for line in measures}
    assert len(windows) == 1
    start, end = windows.pop()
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
    assert point.cell_share == pytest.approx(VDD * 4e-14 / CYCLES)
    assert point.clock_share == pytest.approx(VDD * 3e-13 / CYCLES)
    assert point.data_share == pytest.approx(VDD * 1e-14 / CYCLES)
    assert point.energy == pytest.approx(point.cell_share + point.clock_share + point.data_share)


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
