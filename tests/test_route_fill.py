# ==============================================================================
# test_route_fill.py : Metal1 growth to M1.d on one column
# ==============================================================================

import math
from pathlib import Path

import pytest

from wilqa.draw.route import Board, column_fill, short_metal
from wilqa.draw.row import RowPlan
from wilqa.rules import Rules

ROOT = Path(__file__).resolve().parent.parent
RULES = Rules(ROOT / "rules" / "sg13g2.yaml")
PLAN = RowPlan(RULES, pitch_path=ROOT / "slices" / "pitch.yaml")
LEAST = math.ceil(RULES["M1.d"] / RULES["M1.a"] / RULES.grid - 1e-6) * RULES.grid
FLOOR = PLAN.rail_width / 2 + RULES["M1.b"]
SPACE = RULES["M1.b"]


def board_with(shapes):
    board = Board(PLAN)
    index = board.column(1.0, "gate")
    for y0, y1, net in shapes:
        board.shape(index, y0, y1, net, terminal=False)
    return board, index


def test_short_net_grows_down_first():
    board, index = board_with([(1.0, 1.2, "a")])
    assert column_fill(board, index)["a"] == pytest.approx((1.2 - LEAST, 1.2))
    board, index = board_with([(FLOOR + 0.1, FLOOR + 0.2, "a")])
    assert column_fill(board, index)["a"] == pytest.approx((FLOOR, FLOOR + LEAST))


def test_room_of_exactly_the_least_length_fits():
    top = round(FLOOR + LEAST + SPACE, 4)
    board, index = board_with([(FLOOR + 0.1, FLOOR + 0.2, "a"), (top, top + 1.0, "b")])
    assert column_fill(board, index)["a"] == pytest.approx((FLOOR, FLOOR + LEAST))
    assert not short_metal(board)


def test_room_one_grid_step_short_fails():
    top = round(FLOOR + LEAST + SPACE - RULES.grid, 4)
    board, index = board_with([(FLOOR + 0.1, FLOOR + 0.2, "a"), (top, top + 1.0, "b")])
    assert column_fill(board, index) is None
    assert short_metal(board)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_two_short_nets_share_the_room_in_either_order(order):
    """Two short nets fit when the lower one takes the room below it; the result does
    not depend on which net was registered first."""
    cores = {"a": (1.0, 1.1), "b": (1.0 + LEAST + SPACE, 1.1 + LEAST + SPACE)}
    board, index = board_with([(*cores[net], net) for net in order])
    grown = column_fill(board, index)
    assert grown["a"][1] + SPACE <= grown["b"][0] + 1e-9
    assert grown["a"][1] - grown["a"][0] == pytest.approx(LEAST)
    assert grown["b"][1] - grown["b"][0] == pytest.approx(LEAST)


def test_two_short_nets_without_room_for_both_fail():
    cores = {"a": (FLOOR + 0.3, FLOOR + 0.4), "b": (FLOOR + 0.6, FLOOR + 0.7)}
    board, index = board_with([(*cores[net], net) for net in ("a", "b")]
                              + [(FLOOR + 0.9, FLOOR + 2.0, "c")])
    assert column_fill(board, index) is None
