# ==============================================================================
# cell.py : a routed row cell from its strips
# ==============================================================================

from dataclasses import replace

from wilqa.draw.canvas import Canvas, DrawError
from wilqa.draw.route import Board, draw as draw_routes, lengthen, overlaps, route
from wilqa.draw.row import Gate, RowPlan, draw_frame, draw_strip

SIDES = ("top", "bottom")


def draw_routed(name, sites, strips, rules, pitch, pins, labels, long_pins=True,
                windows=None, sizes=None, **options):
    """Frame, strips side by side, routed nets, pins and inner net labels of one cell.

    Each pin first reserves a window for the block router's Via1 on one of its columns
    (windows may name the side and column per pin), and the cell's own routing keeps out
    of it. With long_pins, each pin then grows on that column to the rails' spacing; options
    go to the router. sizes gives the NMOS and PMOS width of each gate's device.
    """
    strips = [[sized(name, item, sizes or {}) for item in items] for items in strips]
    plan = RowPlan(rules, pitch_path=pitch)
    canvas = Canvas(name, rules)
    width = sites * plan.site
    draw_frame(canvas, plan, width)
    board = Board(plan)
    x = plan.edge
    for index, items in enumerate(strips):
        _, right = draw_strip(canvas, plan, x, items, board, strip=index)
        x = right + rules["Act.b"]
    needed = x - rules["Act.b"] + plan.edge
    if needed > width + 1e-9:
        raise DrawError(f"{name}: devices need {needed:.3f} um, cell is {width} um")
    reserved = reserve_windows(board, pins, windows or {})
    route(board, **options)

    # Pins
    half = rules["M1.a"] / 2
    low = plan.rail_width / 2 + rules["M1.b"]
    places = {}
    for net in pins:
        column = reserved[net].column
        if long_pins:
            _, y0, y1 = lengthen(board, net, low, plan.height - low, only=column)
        else:
            y0, y1 = span(board, net, column, reserved[net])
        places[net] = (board.columns[column].x, y0, y1)
    draw_routes(board, canvas)
    check_windows(canvas, board)
    for net in pins:
        x, y0, y1 = places[net]
        canvas.label("Metal1", net, x - half, y0, x + half, y1)

    # Via1 windows of the pins, for the slices that reach them on Metal2
    canvas.windows = {window.net: (board.columns[window.column].x, window.w0, window.w1)
                      for window in board.windows if window.net in pins}

    # Inner nets named for probes
    for net in labels:
        x, y0, y1 = widest(board, net)
        canvas.net_label("Metal1", net, x, round((y0 + y1) / 2 / rules.grid) * rules.grid)
    return canvas


def sized(name, item, sizes):
    """A gate with the widths of its device from the size table."""
    if not isinstance(item, Gate) or item.device is None:
        return item
    if item.device not in sizes:
        raise DrawError(f"{name}: device {item.device} has no size")
    wn, wp = sizes[item.device]
    return replace(item, wn=wn, wp=wp)


# ------------------------------------------------------------------------------
# Pin windows
# ------------------------------------------------------------------------------

def window_at(plan, side):
    """Lowest and highest Via1 centre of a window at the top or bottom of a column."""
    if plan.pin_window is None:
        raise DrawError("the slice contract has no pin_access window")
    r = plan.rules
    reach = plan.rail_width / 2 + r["M1.b"] + plan.via_m1[1] / 2
    if side == "top":
        high = round(plan.height - reach, 4)
        return round(high - plan.pin_window, 4), high
    if side == "bottom":
        return round(reach, 4), round(reach + plan.pin_window, 4)
    raise DrawError(f"pin window side {side} is not top or bottom")


def reserve_windows(board, pins, chosen):
    """A window for each pin: the side and column chosen, else the first that is free,
    columns from the left and the top before the bottom."""
    reserved = {}
    for net in pins:
        columns = sorted({t.column for t in board.terminals if t.net == net},
                         key=lambda index: board.columns[index].x)
        if not columns:
            raise DrawError(f"pin {net} has no terminal")
        if net in chosen:
            side, which = chosen[net]
            if not 0 <= which < len(columns):
                raise DrawError(f"pin {net} has no column {which}; it has {len(columns)}")
            trials = [(columns[which], side)]
        else:
            trials = [(column, side) for column in columns for side in SIDES]
        for column, side in trials:
            w0, w1 = window_at(board.plan, side)
            window = board.reserve(column, w0, w1, net)
            if window is not None:
                reserved[net] = window
                break
        else:
            raise DrawError(f"pin {net} has no free window on {len(trials)} tries")
    return reserved


def span(board, net, column, window):
    """Bottom and top of the net's Metal1 on the column that holds its window."""
    shapes = [(y0, y1) for y0, y1, owner in board.columns[column].shapes if owner == net]
    low = min(y0 for y0, y1 in shapes if y1 >= window.w0)
    high = max(y1 for y0, y1 in shapes if y0 <= window.w1)
    return low, high


def check_windows(canvas, board):
    """Raise when drawn metal has entered a pin window, wherever it came from."""
    for window in board.windows:
        for layer, keep in (("Metal1", window.keep_m1), ("Metal2", window.keep_m2)):
            for net, boxes in canvas.metal.get(layer, {}).items():
                if layer == "Metal1" and net == window.net:
                    continue
                for box in boxes:
                    if overlaps(box, keep):
                        raise DrawError(f"{canvas.name}: {layer} of {net} at ({box[0]:.3f}, "
                                        f"{box[1]:.3f}) enters the Via1 window of pin "
                                        f"{window.net}")


def widest(board, net):
    """x, bottom and top of the net's tallest Metal1 on a column."""
    shapes = [(y1 - y0, column.x, y0, y1) for column in board.columns
              for y0, y1, owner in column.shapes if owner == net]
    if not shapes:
        raise DrawError(f"{net} has no Metal1 on any column")
    _, x, y0, y1 = max(shapes)
    return x, y0, y1
