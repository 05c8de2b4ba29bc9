# ==============================================================================
# test_gating.py : figures of the gating bench from waveforms
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from wilqa.errors import InputError
from wilqa.sim import gating
from wilqa.sim.gating import (EDGE_WINDOW, GATED, READ_BEFORE, REFERENCE_PROBE, crossings,
                              energy, figures, hand_clock_energy, idle_cycles, idle_energy,
                              idle_toggles, main, needed_columns, off_edge_changes, q_errors,
                              read_waves, transition_time)

VDD = 1.2
STEP = 10e-12
RAMP = 20e-12
LIBERTY = "lib/wilqa_typ_1p20V_25C.lib"
HAND_LIBERTY = Path(__file__).resolve().parent / "cases" / "hand_clock.lib"


def wave(time, changes, start=0.0):
    """A logic waveform that ramps to each (time, level) in turn."""
    values = np.full(len(time), start * VDD)
    level = start
    for at, new in changes:
        ramp = np.clip((time - at) / RAMP, 0.0, 1.0)
        values = np.where(time >= at, level * VDD + (new - level) * VDD * ramp, values)
        level = new
    return values


def clock(time, period=20e-9, first=10e-9):
    changes = []
    edge = first
    while edge < time[-1]:
        changes += [(edge, 1), (edge + period / 2, 0)]
        edge += period
    return wave(time, changes)


# ------------------------------------------------------------------------------
# Crossings, edges and counts
# ------------------------------------------------------------------------------

def test_crossings_interpolate_both_senses():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    found = crossings(time, np.array([0.0, 1.2, 1.2, 0.0]), 0.6)
    assert found == [(0.5, True), (2.5, False)]


def test_q_change_just_past_the_window_is_off_edge():
    edges = [10e-9, 30e-9]
    inside = [(10e-9 + EDGE_WINDOW, True)]
    outside = [(10e-9 + EDGE_WINDOW + 5e-12, True)]
    before = [(10e-9 - 5e-12, True)]
    assert off_edge_changes(inside, edges) == 0
    assert off_edge_changes(outside, edges) == 1
    assert off_edge_changes(before, edges) == 1
    assert off_edge_changes(inside + outside + before, edges) == 2


def test_q_error_when_q_misses_the_sampled_d():
    time = np.arange(0, 60e-9, STEP)
    edges = [10e-9, 30e-9, 50e-9]
    d = wave(time, [(20e-9, 1)])
    right = wave(time, [(30.3e-9, 1)])
    late = wave(time, [(50e-9 - READ_BEFORE + 10e-12, 1)])
    assert q_errors(time, d, right, edges, VDD) == 0
    assert q_errors(time, d, late, edges, VDD) == 1


def test_idle_cycles_and_toggles_inside_them():
    time = np.arange(0, 90e-9, STEP)
    edges = [10e-9, 30e-9, 50e-9, 70e-9]
    d = wave(time, [(40e-9, 1)])
    q = wave(time, [(50.4e-9, 1)])
    cycles = idle_cycles(time, d, q, edges, VDD)
    assert cycles == [(10e-9, 30e-9)]
    assert idle_toggles([(29e-9, True)], cycles) == 1
    assert idle_toggles([(30e-9, True), (45e-9, False)], cycles) == 0


def test_energy_of_a_constant_current():
    time = np.linspace(0, 10e-9, 101)
    current = np.full(len(time), -2e-6)
    assert energy(time, current, 0, 10e-9, VDD) == pytest.approx(2e-6 * 10e-9 * VDD)
    with pytest.raises(InputError):
        energy(time, current, 20e-9, 30e-9, VDD)


# ------------------------------------------------------------------------------
# A whole bench, written here as waveforms
# ------------------------------------------------------------------------------

def bench_waves(gated_q=None, gated_toggle=None, gated_current=-1e-6, reference_current=-4e-6):
    """Columns that the deck writes, for a flip-flop that follows D at every edge."""
    time = np.arange(0, 620e-9, STEP)
    ck = clock(time)
    d = wave(time, [(25e-9, 1), (85e-9, 0), (523e-9, 1)])
    q = wave(time, [(30.4e-9, 1), (90.4e-9, 0), (530.4e-9, 1)])
    waves = {"time": time, "i(vcku)": np.zeros(len(time)), "i(vdu)": np.zeros(len(time))}
    for probe in GATED + (REFERENCE_PROBE,):
        waves[probe.column("ck")] = ck
        waves[probe.column("d")] = d
        waves[probe.column("q")] = q
        waves[probe.supply("")] = np.full(len(time), reference_current)
        waves[probe.supply("ck")] = np.zeros(len(time))
        waves[probe.supply("d")] = np.zeros(len(time))
        for net in probe.gated_nets:
            waves[probe.inner(net)] = np.zeros(len(time))
    probe = GATED[0]
    waves[probe.supply("")] = np.full(len(time), gated_current)
    if gated_q is not None:
        waves[probe.column("q")] = gated_q(time)
    if gated_toggle is not None:
        waves[probe.inner(probe.gated_nets[0])] = wave(time, [(gated_toggle, 1)])
    return waves


def printed(lines):
    found = {}
    for line in lines:
        name, value = line.split(" = ")
        found.setdefault(name, []).append(float(value))
    return found


def test_clean_bench_meets_every_row():
    values = printed(figures(bench_waves(), VDD, LIBERTY))
    assert values["off_edge_q_changes"] == [0]
    assert values["q_errors"] == [0]
    assert values["idle_clock_toggles"] == [0]
    assert values["idle_energy_ratio"] == [pytest.approx(0.25, rel=1e-3)]


def test_q_moving_between_edges_is_counted():
    late = lambda time: wave(time, [(30.4e-9, 1), (90.4e-9, 0), (95e-9, 1), (110.4e-9, 0),
                                    (530.4e-9, 1)])
    values = printed(figures(bench_waves(gated_q=late), VDD, LIBERTY))
    assert values["off_edge_q_changes"] == [1]
    assert values["q_errors"] == [1]


def test_gated_clock_toggle_in_an_idle_cycle_is_counted():
    values = printed(figures(bench_waves(gated_toggle=200e-9), VDD, LIBERTY))
    assert values["idle_clock_toggles"] == [1]


def test_ratio_follows_the_energies_in_both_orders():
    low = printed(figures(bench_waves(gated_current=-1e-6, reference_current=-3e-6), VDD, LIBERTY))
    high = printed(figures(bench_waves(gated_current=-3e-6, reference_current=-1e-6), VDD, LIBERTY))
    assert low["idle_energy_ratio"] == [pytest.approx(1 / 3, rel=1e-3)]
    assert high["idle_energy_ratio"] == [pytest.approx(3.0, rel=1e-3)]


def test_d_moving_in_an_energy_window_fails():
    waves = bench_waves()
    for probe in (REFERENCE_PROBE,) + GATED:
        waves[probe.column("d")] = wave(waves["time"], [(25e-9, 1), (85e-9, 0), (450e-9, 1)])
    with pytest.raises(InputError, match="idle window"):
        idle_energy(waves, REFERENCE_PROBE, VDD)


def test_no_idle_cycle_fails():
    waves = bench_waves()
    probe = GATED[0]
    waves[probe.column("q")] = VDD - waves[probe.column("d")]
    with pytest.raises(InputError):
        figures(waves, VDD, LIBERTY)


def test_too_few_edges_fail():
    waves = bench_waves()
    waves[GATED[0].column("ck")] = np.zeros(len(waves["time"]))
    with pytest.raises(InputError, match="fewer than two rising CK edges"):
        figures(waves, VDD, LIBERTY)


@pytest.mark.parametrize("fraction, high", [(0.45, False), (0.5, False), (0.55, True), (0.95, True)])
def test_level_is_high_only_past_half_the_supply(fraction, high):
    # Read between samples, so the level is interpolated
    time = np.array([0.0, 1.0, 2.0])
    assert gating.level_at(time, np.array([0.0, 2 * fraction * VDD, VDD]), 0.5, VDD) is high


# ------------------------------------------------------------------------------
# Hand figure from Liberty
# ------------------------------------------------------------------------------

def test_transition_time_of_a_ramp():
    time = np.arange(0, 40e-9, 1e-12)
    ramp = clock(time)
    assert transition_time(time, ramp, VDD, True) == pytest.approx(0.6 * RAMP, rel=0.05)
    assert transition_time(time, ramp, VDD, False) == pytest.approx(0.6 * RAMP, rel=0.05)
    with pytest.raises(InputError):
        transition_time(time, np.zeros(len(time)), VDD, True)


def test_hand_figure_of_tgdff_1_by_its_parts():
    # C(CK) VDD^2 plus the mean of rise and fall internal energy at the first index
    hand = hand_clock_energy(LIBERTY, "tgdff_1", VDD, 0.0186e-9, 0.0186e-9)
    parts = 0.00332638e-12 * VDD ** 2 + ((0.0111879 + 0.0174598) + (0.0107191 + 0.0172195)) / 2 * 1e-12
    assert hand == pytest.approx(parts, rel=1e-6, abs=0)


# Each table is read between its index points, and the two slews differ in both orders
@pytest.mark.parametrize("rise_slew, fall_slew, internal", [(0.2e-9, 0.4e-9, (0.020 + 0.060 + 0.022 + 0.062) / 2),
                                                           (0.4e-9, 0.2e-9, (0.040 + 0.030 + 0.042 + 0.032) / 2)],
                         ids=["rise_faster", "fall_faster"])
def test_hand_figure_reads_each_table_at_its_own_slew(rise_slew, fall_slew, internal):
    hand = hand_clock_energy(HAND_LIBERTY, "handff_1", VDD, rise_slew, fall_slew)
    assert hand == pytest.approx((0.002 * VDD ** 2 + internal) * 1e-12, rel=1e-9, abs=0)


def test_hand_figure_needs_both_idle_states(tmp_path):
    text = open(LIBERTY).read().replace('when : "D&Q";', 'when : "D&!Q";')
    broken = tmp_path / "wilqa.lib"
    broken.write_text(text)
    with pytest.raises(InputError, match="no internal_power when D&Q"):
        hand_clock_energy(broken, "tgdff_1", VDD, 0.1e-9, 0.1e-9)


def test_hand_figure_of_a_missing_cell_fails():
    with pytest.raises(InputError):
        hand_clock_energy(LIBERTY, "nokit_cell", VDD, 0.1e-9, 0.1e-9)


# ------------------------------------------------------------------------------
# Waveform file and command
# ------------------------------------------------------------------------------

def write_waves(path, waves):
    names = list(waves)
    rows = np.column_stack([waves[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_command_prints_the_rows(tmp_path, monkeypatch, capsys):
    write_waves(tmp_path / gating.WAVES, bench_waves())
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_CORNER", "typ_1p20V_25C")
    assert main([str(tmp_path)]) == 0
    values = printed(capsys.readouterr().out.splitlines())
    assert values["q_errors"] == [0] and "gdff_1_clock_hand_ratio" in values


@pytest.mark.parametrize("vdd, corner", [(None, "typ_1p20V_25C"), ("1.2", None), ("high", "typ_1p20V_25C")])
def test_command_without_corner_settings_fails(tmp_path, monkeypatch, vdd, corner):
    write_waves(tmp_path / gating.WAVES, bench_waves())
    for key, value in (("SIGNOFF_VDD", vdd), ("SIGNOFF_CORNER", corner)):
        if value is None:
            monkeypatch.delenv(key, raising=False)
        else:
            monkeypatch.setenv(key, value)
    assert main([str(tmp_path)]) == 2


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(InputError, match="not found"):
        read_waves(tmp_path / gating.WAVES, needed_columns())


@pytest.mark.parametrize("text, says", [
    ("time v(ckg)\n0 0\n", "fewer than two samples"),
    ("time v(ckg)\n0 0\n1e-9 0.5\n2e-9 nan?\n", "not a number"),
    ("time v(ckg)\n0 0\n1e-9\n2e-9 0\n", "fields"),
    ("v(ckg) time\n0 0\n1 1\n2 2\n", "first column"),
    ("time v(ckg)\n0 0\n2e-9 0\n1e-9 0\n", "does not increase"),
    ("time v(ckg)\n0 0\n1e-9 0\n2e-9 0\n", "no column"),
])
def test_garbled_waveform_file_fails(tmp_path, text, says):
    path = tmp_path / gating.WAVES
    path.write_text(text)
    with pytest.raises(InputError, match=says):
        read_waves(path, needed_columns())
