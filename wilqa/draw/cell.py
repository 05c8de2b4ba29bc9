# ==============================================================================
# cell.py : a routed row cell from its strips
# ==============================================================================

from wilqa.draw.canvas import Canvas, DrawError
from wilqa.draw.route import Board, draw as draw_routes, lengthen, route
from wilqa.draw.row import RowPlan, draw_frame, draw_strip


def draw_routed(name, sites, strips, rules, pitch, pins, labels, long_pins=True, **options):
    """Frame, strips side by side, routed nets, pins and inner net labels of one cell.

    With long_pins, each pin grows on its freest column to the rails' spacing, so the
    router has more than one place to reach it; options go to the router.
    """
    plan = RowPlan(rules, pitch_path=pitch)
    canvas = Canvas(name, rules)
    width = sites * plan.site
    draw_frame(canvas, plan, width)
    board = Board(plan)
    x = plan.edge
    for items in strips:
        _, right = draw_strip(canvas, plan, x, items, board)
        x = right + rules["Act.b"]
    needed = x - rules["Act.b"] + plan.edge
    if needed > width + 1e-9:
        raise DrawError(f"{name}: devices need {needed:.3f} um, cell is {width} um")
    route(board, **options)

    # Pins
    half = rules["M1.a"] / 2
    low = plan.rail_width / 2 + rules["M1.b"]
    places = {}
    for net in pins:
        if long_pins:
            column, y0, y1 = lengthen(board, net, low, plan.height - low)
            places[net] = (board.columns[column].x, y0, y1)
    draw_routes(board, canvas)
    for net in pins:
        x, y0, y1 = places.get(net) or widest(board, net)
        canvas.label("Metal1", net, x - half, y0, x + half, y1)

    # Inner nets named for probes
    for net in labels:
        x, y0, y1 = widest(board, net)
        canvas.net_label("Metal1", net, x, round((y0 + y1) / 2 / rules.grid) * rules.grid)
    return canvas


def widest(board, net):
    """x, bottom and top of the net's tallest Metal1 on a column."""
    shapes = [(y1 - y0, column.x, y0, y1) for column in board.columns
              for y0, y1, owner in column.shapes if owner == net]
    if not shapes:
        raise DrawError(f"{net} has no Metal1 on any column")
    _, x, y0, y1 = max(shapes)
    return x, y0, y1
