# ==============================================================================
# test_mutants_draw.py : router spacing, pin windows and split-net trees
# ==============================================================================

from pathlib import Path

import klayout.db as kdb
import pytest

from wilqa.build import cell_names, load_layout
from wilqa.draw.canvas import Canvas
from wilqa.draw.cell import window_at
from wilqa.draw.route import Board, branches, draw, merge_columns, reaches
from wilqa.draw.row import RowPlan, draw_strip
from wilqa.rules import Rules

ROOT  = Path(__file__).resolve().parent.parent
PITCH = ROOT / "slices" / "pitch.yaml"
RULES = Rules(ROOT / "rules" / "sg13g2.yaml")
DBU   = 0.001


@pytest.fixture(scope="module")
def plan():
    return RowPlan(RULES, pitch_path=PITCH)


@pytest.fixture(scope="module")
def drawn():
    names = cell_names(ROOT / "cells")
    assert names, "no cells/*/layout.py to draw"
    return {name: load_layout(ROOT / "cells" / name / "layout.py").draw(RULES, PITCH)
            for name in names}


def region(boxes):
    result = kdb.Region()
    for x0, y0, x1, y1 in boxes:
        result.insert(kdb.Box(round(x0 / DBU), round(y0 / DBU), round(x1 / DBU), round(y1 / DBU)))
    return result.merged()


def layer_region(canvas, layer):
    number, datatype = RULES.layer(layer)
    result = kdb.Region()
    for polygon in canvas.cell.polygons:
        if (polygon.layer, polygon.datatype) == (number, datatype):
            result.insert(kdb.Polygon([kdb.Point(round(x / DBU), round(y / DBU))
                                       for x, y in polygon.points]))
    return result.merged()


def too_close(metal, rule):
    """Edge pairs of the merged metal nearer than the rule, between shapes and in notches."""
    limit = round(RULES[rule] / DBU)
    pairs = list(metal.space_check(limit, False, kdb.Metrics.Euclidian).each())
    pairs += list(metal.notch_check(limit, False, kdb.Metrics.Euclidian).each())
    return [str(pair) for pair in pairs]


# ------------------------------------------------------------------------------
# Drawn cells
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("layer, rule", [("Metal1", "M1.b"), ("Metal2", "M2.b")])
def test_drawn_metal_keeps_its_spacing(drawn, layer, rule):
    for name, canvas in drawn.items():
        close = too_close(layer_region(canvas, layer), rule)
        assert not close, f"{name}: {layer} closer than {rule} at {close[:3]} (nm)"


# ------------------------------------------------------------------------------
# Pin windows and Metal2 segments
# ------------------------------------------------------------------------------

def test_pin_window_holds_other_metal1_off_the_via_pad(plan):
    board = Board(plan)
    x = 1.0
    column = board.column(x, "slot")
    board.shape(column, 0.4, plan.height - 0.4, "D")
    w0, w1 = window_at(plan, "top")
    assert board.reserve(column, w0, w1, "D") is not None

    # Area that the Via1 pad sweeps with its centre anywhere from w0 to w1
    width, height = plan.via_m1
    left, right = x - width / 2, x + width / 2
    bottom, top = w0 - height / 2, w1 + height / 2
    depth = RULES["M1.a"]
    for gap, clear in ((RULES["M1.b"], True), (RULES["M1.b"] - RULES.grid, False)):
        probes = {
            "left":  (left - gap - depth, bottom, left - gap, top),
            "right": (right + gap, bottom, right + gap + depth, top),
            "below": (left, bottom - gap - depth, right, bottom - gap),
            "above": (left, top + gap, right, top + gap + depth),
        }
        for side, probe in probes.items():
            assert board.m1_clear(probe, "n1") is clear, (side, gap)
    assert board.m1_clear((left, bottom, right, top), "D")


def test_metal2_segments_of_two_nets_keep_m2b(plan):
    board = Board(plan)
    y = plan.tracks[0]
    board.take_segment(y, 2.0, 3.0, "a")
    space, step = RULES["M2.b"], RULES.grid

    assert board.segment_free(y, 3.0 + space, 4.0, "b")
    assert not board.segment_free(y, 3.0 + space - step, 4.0, "b")
    assert board.segment_free(y, 1.0, 2.0 - space, "b")
    assert not board.segment_free(y, 1.0, 2.0 - space + step, "b")

    # Own net and other tracks
    assert board.segment_free(y, 2.5, 3.5, "a")
    assert board.segment_free(plan.tracks[1], 2.5, 3.5, "b")


# ------------------------------------------------------------------------------
# Split nets and Via1 landings
# ------------------------------------------------------------------------------

def test_split_nets_of_gdff_1_get_spanning_trees(plan):
    layout = load_layout(ROOT / "cells" / "gdff_1" / "layout.py")
    canvas = Canvas(layout.NAME, RULES)
    board = Board(plan)
    x = plan.edge
    for items in layout.STRIPS:
        _, right = draw_strip(canvas, plan, x, items, board)
        x = right + RULES["Act.b"]

    checked = 0
    for net in layout.SPLIT:
        terminals = merge_columns([t for t in board.terminals if t.net == net])
        if len(terminals) < 3:
            continue
        columns = {t.column for t in terminals}
        pairs = branches(board, terminals)
        assert len(pairs) == len(columns) - 1, (net, pairs)

        groups = {column: {column} for column in columns}
        for pair in pairs:
            assert len(pair) == 2 and pair[0].column != pair[1].column, (net, pair)
            assert reaches(board, pair[0]) & reaches(board, pair[1]), (net, pair)
            joined = groups[pair[0].column] | groups[pair[1].column]
            for column in joined:
                groups[column] = joined
        assert groups[terminals[0].column] == columns, (net, pairs)
        checked += 1
    assert checked, f"gdff_1 splits no net of three or more columns ({layout.SPLIT})"


def test_close_landings_of_one_net_leave_no_notch(plan):
    board = Board(plan)
    column = board.column(1.0, "slot")
    height = plan.via_m1[1]
    low = plan.tracks[0]
    high = round(low + height + RULES["M1.b"] - RULES.grid, 4)
    for y in (low, high):
        board.take_shape(column, round(y - height / 2, 4), round(y + height / 2, 4), "a")
        board.take_via(column, y, "a")

    canvas = Canvas("notch_1", RULES)
    draw(board, canvas)
    metal = region(canvas.metal["Metal1"]["a"])
    assert metal.count() == 1, [str(polygon) for polygon in metal.each()]
    assert not too_close(metal, "M1.b")
