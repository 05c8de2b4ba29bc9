# ==============================================================================
# test_tapspan.py : the tap span against the kit's latch-up rules
# ==============================================================================

import pytest

from wilqa.build import ROOT, load_layout
from wilqa.errors import InputError
from wilqa.rules import Rules
from wilqa.tapspan import END, PITCH, PROBE, compose, judge, tap_span_runs

SITE = 0.48


def test_rows_at_and_past_the_span(tmp_path):
    runs = tap_span_runs(tmp_path)
    assert judge(runs) == []
    clean, wide = runs
    assert clean["gap"] == pytest.approx(39.84) and wide["gap"] == pytest.approx(40.32)
    assert clean["middle"] == pytest.approx(19.92) and wide["middle"] == pytest.approx(20.16)
    assert clean["end_reach"] < 20.0
    assert wide["cells"].count("fill_1") + 2 * wide["cells"].count("fill_2") == \
        clean["cells"].count("fill_1") + 2 * clean["cells"].count("fill_2") + 1


def run(name, markers):
    return {"name": name, "markers": markers}


def test_judge_fails_marker_on_the_clean_row():
    assert judge([run("tap_span", ["LU.b"]), run("tap_span_wide", ["LU.a"])]) == \
        ["tap_span: markers LU.b on a row with taps tap_span apart"]


def test_judge_fails_wide_row_without_lu_a():
    assert judge([run("tap_span", []), run("tap_span_wide", ["LU.b"])]) == \
        ["tap_span_wide: no LU.a marker with taps one site past tap_span"]


def test_judge_fails_other_rule_on_the_wide_row():
    assert judge([run("tap_span", []), run("tap_span_wide", ["M1.b", "LU.a"])]) == \
        ["tap_span_wide: markers other than LU.a and LU.b: M1.b"]


def test_gap_too_short_for_the_probe_cell():
    with pytest.raises(InputError, match="no place for gdff_1"):
        compose(40, 41, {}, {"tapend_1": 3, "gdff_1": 44}, None, 0.48)


@pytest.fixture(scope="module")
def drawn():
    rules = Rules()
    layouts = {name: load_layout(ROOT / "cells" / name / "layout.py")
               for name in (PROBE, END, "tapend_1", "fill_1", "fill_2")}
    canvases = {name: layouts[name].draw(rules, PITCH) for name in (PROBE, END)}
    return canvases, {name: layout.SITES for name, layout in layouts.items()}, rules


def test_gap_one_site_short_of_the_probe_cell_fails(drawn):
    canvases, sites, rules = drawn
    short = sites[PROBE] - 1
    with pytest.raises(InputError, match=rf"no place for {PROBE} \({sites[PROBE]} sites\) in a {short}-site gap"):
        compose(short, 41, canvases, sites, rules, SITE)


@pytest.mark.parametrize("spare", [0, 1])
def test_gap_that_holds_the_probe_cell_places_it(drawn, spare):
    canvases, sites, rules = drawn
    placed, _, _, offset = compose(sites[PROBE] + spare, 41, canvases, sites, rules, SITE)
    cells = [cell for cell, _ in placed]
    assert cells.count(PROBE) == 1 and offset <= spare
    assert cells[:cells.index(PROBE)] == ["tapend_1"] + ["fill_1"] * offset
