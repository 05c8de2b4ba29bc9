# ==============================================================================
# layout.py : glatn_1 drawn from the rule table
# ==============================================================================

from wilqa.draw import Canvas, Gate, RowPlan, Slot, draw_strip
from wilqa.draw.route import Board, draw as draw_routes, lengthen, route
from wilqa.draw.row import draw_frame

NAME = "glatn_1"
SITES = 22
PINS = ("D", "CK", "Q")
LABELS = ("ckg", "ckg_n", "s")

# The compare network is a cycle in PMOS, so it is cut at gp2, whose three slots are
# joined in metal; the CK device stands alone and meets the compare on gp1 and ckg_n.
STRIPS = [
    [Slot("Q", "Q"), Gate("s", "s", "low"), Slot("VSS", "VDD"), Gate("Q", "Q"),
     Gate("ckg", "ckg_n"), Slot("s", "s"), Gate("ckg_n", "ckg"), Slot("dn", "dn"),
     Gate("D", "D", "low"), Slot("VSS", "VDD")],
    [Slot("ckg", "ckg"), Gate("ckg_n", "ckg_n"), Slot("VSS", "VDD"), Gate("Q", "Q", "low"),
     Slot("qb", "qb")],
    [Slot("VSS", "gp2"), Gate("qb", "qb"), Slot(None, "ckg_n"), Gate("dn", "dn"),
     Slot("ckg_n", "gp2"), Gate("D", "D"), Slot(None, "gp1"), Gate("Q", "Q"),
     Slot("VSS", "gp2")],
    [Slot("ckg_n", "VDD"), Gate("CK", "CK", "low"), Slot("VSS", "gp1")],
]


def draw(rules, pitch):
    plan = RowPlan(rules, pitch_path=pitch)
    canvas = Canvas(NAME, rules)
    width = SITES * plan.site
    draw_frame(canvas, plan, width)
    board = Board(plan)
    x = plan.edge
    for items in STRIPS:
        _, right = draw_strip(canvas, plan, x, items, board)
        x = right + rules["Act.b"]
    if x - rules["Act.b"] + plan.edge > width + 1e-9:
        raise ValueError(f"{NAME}: devices need {x - rules['Act.b'] + plan.edge:.3f} um, cell is {width} um")
    route(board, dynamic=True, avoid=PINS)
    label(canvas, board, plan)
    draw_routes(board, canvas)
    return canvas


def label(canvas, board, plan):
    """Pins on their longest Metal1 column, inner nets on their widest Metal1."""
    r = plan.rules
    half = r["M1.a"] / 2
    low = plan.rail_width / 2 + r["M1.b"]
    for net in PINS:
        column, y0, y1 = lengthen(board, net, low, plan.height - low)
        x = board.columns[column].x
        canvas.label("Metal1", net, x - half, y0, x + half, y1)
    for net in LABELS:
        shapes = [(y1 - y0, column.x, y0, y1) for column in board.columns
                  for y0, y1, owner in column.shapes if owner == net]
        _, x, y0, y1 = max(shapes)
        canvas.net_label("Metal1", net, x, round((y0 + y1) / 2 / r.grid) * r.grid)
