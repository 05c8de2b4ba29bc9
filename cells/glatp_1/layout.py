# ==============================================================================
# layout.py : glatp_1 drawn from the rule table
# ==============================================================================

from wilqa.draw import Canvas, Gate, RowPlan, Slot, draw_strip
from wilqa.draw.route import Board, draw as draw_routes, route
from wilqa.draw.row import draw_frame

NAME = "glatp_1"
SITES = 22
PINS = ("D", "CK", "Q")
LABELS = ("ckg", "ckg_n", "s")

# The compare network is a cycle in both NMOS and PMOS, so it is cut at gn2 (NMOS) and
# ckg_n (PMOS), whose two ends are joined in metal; the CK device stands alone.
STRIPS = [
    [Slot("Q", "Q"), Gate("s", "s", "low"), Slot("VSS", "VDD"), Gate("Q", "Q"),
     Gate("ckg_n", "ckg"), Slot("s", "s"), Gate("ckg", "ckg_n"), Slot("dn", "dn"),
     Gate("D", "D", "low"), Slot("VSS", "VDD")],
    [Slot("ckg", "ckg"), Gate("ckg_n", "ckg_n"), Slot("VSS", "VDD"), Gate("Q", "Q", "low"),
     Slot("qb", "qb")],
    [Slot("gn2", "ckg_n"), Gate("qb", "qb"), Slot("VSS", "gp1"), Gate("Q", "Q"),
     Slot("gn3", "VDD"), Gate("dn", "dn"), Slot("gn1", "gp1"), Gate("D", "D"),
     Slot("gn2", "ckg_n")],
    [Slot("ckg_n", "ckg_n"), Gate("CK", "CK", "low"), Slot("gn1", "VDD")],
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
    route(board)
    draw_routes(board, canvas)
    label(canvas, board, plan)
    return canvas


def label(canvas, board, plan):
    """Pin, gated-clock and storage-node labels on the widest Metal1 of each net."""
    grid = plan.rules.grid
    half = plan.rules["M1.a"] / 2
    for net in PINS + LABELS:
        shapes = [(y1 - y0, column.x, y0, y1) for column in board.columns
                  for y0, y1, owner in column.shapes if owner == net]
        _, x, y0, y1 = max(shapes)
        if net in PINS:
            canvas.label("Metal1", net, x - half, y0, x + half, y1)
        else:
            canvas.net_label("Metal1", net, x, round((y0 + y1) / 2 / grid) * grid)
