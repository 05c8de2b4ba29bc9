# ==============================================================================
# test_hold.py : figures of the hold bench from waveforms
# ==============================================================================

import numpy as np
import pytest

from wilqa.errors import InputError
from wilqa.sim import hold
from wilqa.sim.hold import CELLS, MARGIN, count_errors, figures, holds, main, read_points

VDD = 1.2
EDGE = 50e-12
LEAD = 20e-9
SPAN = 200.1e-6
MOVE = 10e-9
STOP = LEAD + 4 * SPAN


def pwl(time, start, changes):
    """A logic waveform from a level at time 0 and ramps of EDGE to each (time, level)."""
    points = [(0.0, start)]
    for at, level in changes:
        points += [(at, points[-1][1]), (at + EDGE, level)]
    return np.interp(time, [at for at, _ in points], [level * VDD for _, level in points])


def bench_waves():
    """The deck's drive sequence and a clean response of every cell."""
    edges = [LEAD + index * SPAN for index in range(4)]
    time = np.union1d(np.linspace(0.0, STOP, 8001),
                      [at + step for at in edges for step in (0.0, EDGE, MOVE, MOVE + EDGE)])
    ck = [(edge, index % 2 == 0) for index, edge in enumerate(edges)]
    rise = [(edges[0] + MOVE, 1), (edges[2] + MOVE, 0)]
    fall = [(edges[1] + MOVE, 1), (edges[3] + MOVE, 0)]
    flip_flop_q = [(edges[2], 1)]
    waves = {
        "time": time,
        "v(ckin)": pwl(time, 0, ck),
        "v(drise)": pwl(time, 0, rise),
        "v(dfall)": pwl(time, 0, fall),
    }
    for suffix in ("g", "t"):
        waves[f"v(q{suffix})"] = pwl(time, 0, flip_flop_q)
        waves[f"v(x{suffix}.m)"] = pwl(time, 0, [(edges[1], 1), (edges[3], 0)])
        waves[f"v(x{suffix}.s)"] = pwl(time, 1, [(edges[2], 0)])
    waves["v(qp)"] = pwl(time, 0, [(edges[2], 1)])
    waves["v(qn)"] = pwl(time, 0, [(edges[1], 1), (edges[3], 0)])
    waves["v(xp.s)"] = VDD - waves["v(qp)"]
    waves["v(xn.s)"] = VDD - waves["v(qn)"]
    return waves


def cell(name):
    return next(cell for cell in CELLS if cell.name == name)


def nudge(waves, column, at, offset):
    """Move one column by offset over a short stretch around one read."""
    time = waves["time"]
    near = np.abs(time - at) < 2e-6
    waves[column] = np.where(near, waves[column] + offset, waves[column])


# ------------------------------------------------------------------------------
# Holds and counts
# ------------------------------------------------------------------------------

def test_clean_bench_has_four_holds_and_no_errors():
    waves = bench_waves()
    found = holds(waves["time"], waves["v(ckin)"], VDD)
    assert [level for _, _, level in found] == [True, False, True, False]
    assert figures(waves, VDD) == [f"{cell.name}_{kind}_errors = 0"
                                   for cell in CELLS for kind in ("q", "node")]


def test_q_just_past_the_margin_is_one_error():
    inside, outside = bench_waves(), bench_waves()
    start, end, _ = holds(inside["time"], inside["v(ckin)"], VDD)[1]
    at = read_points(start, end)[-1]
    nudge(inside, "v(qg)", at, MARGIN * VDD - 1e-3)
    nudge(outside, "v(qg)", at, MARGIN * VDD + 1e-3)
    assert count_errors(inside, cell("gdff_1"), VDD) == (0, 0)
    assert count_errors(outside, cell("gdff_1"), VDD) == (1, 0)


def test_master_node_judged_at_ck_high_only():
    waves = bench_waves()
    high, low = holds(waves["time"], waves["v(ckin)"], VDD)[:2]
    nudge(waves, "v(xt.m)", read_points(*high[:2])[0], MARGIN * VDD + 1e-3)
    nudge(waves, "v(xt.m)", read_points(*low[:2])[0], -VDD)
    assert count_errors(waves, cell("tgdff_1"), VDD) == (0, 1)


def test_open_latch_follows_d():
    waves = bench_waves()
    found = holds(waves["time"], waves["v(ckin)"], VDD)
    opened, closed = found[1], found[2]
    waves["v(qn)"] = pwl(waves["time"], 0, [(closed[0], 1), (found[3][0], 0)])
    errors = count_errors(waves, cell("glatn_1"), VDD)
    assert errors == (len(read_points(*opened[:2])), 0)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_short_run_misses_holds():
    waves = bench_waves()
    keep = waves["time"] < LEAD + 2.5 * SPAN
    with pytest.raises(InputError, match="no hold of 200 us for Q = 1 at CK high, Q = 1 at CK low"):
        count_errors({name: values[keep] for name, values in waves.items()},
                     cell("gdff_1"), VDD)


def test_d_with_the_stored_value_fails():
    waves = bench_waves()
    waves["v(drise)"] = pwl(waves["time"], 0, [])
    with pytest.raises(InputError, match="not against D"):
        count_errors(waves, cell("gdff_1"), VDD)


def test_missing_waves_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert main([str(tmp_path)]) == 2


def test_garbled_waves_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    names = hold.needed_columns()
    rows = [" ".join(names), " ".join(["0"] * len(names)), " ".join(["1e-9"] + ["x"] * (len(names) - 1))]
    (tmp_path / hold.WAVES).write_text("\n".join(rows) + "\n")
    assert main([str(tmp_path)]) == 2
    assert "not a number" in capsys.readouterr().err


def test_missing_column_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    waves = bench_waves()
    del waves["v(xn.s)"]
    names = list(waves)
    table = np.column_stack([waves[name] for name in names])
    np.savetxt(tmp_path / hold.WAVES, table, header=" ".join(names), comments="")
    assert main([str(tmp_path)]) == 2
    assert "no column v(xn.s)" in capsys.readouterr().err


def test_no_vdd_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert main([str(tmp_path)]) == 2


def test_written_waves_give_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    waves = bench_waves()
    names = list(waves)
    table = np.column_stack([waves[name] for name in names])
    np.savetxt(tmp_path / hold.WAVES, table, header=" ".join(names), comments="")
    assert main([str(tmp_path)]) == 0
    assert "glatp_1_node_errors = 0" in capsys.readouterr().out
