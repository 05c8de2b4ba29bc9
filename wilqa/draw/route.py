# ==============================================================================
# route.py : Metal1 columns and Metal2 tracks between row-cell devices
# ==============================================================================

import math
from dataclasses import dataclass, field
from itertools import product

from wilqa.draw.canvas import DrawError

EPS = 1e-6


@dataclass
class Column:
    """One vertical Metal1 place: a source/drain slot or a gate, at x."""
    x: float
    kind: str
    shapes: list = field(default_factory=list)   # (y0, y1, net) of Metal1 already drawn


@dataclass
class Terminal:
    net: str
    column: int
    y0: float
    y1: float


@dataclass
class Window:
    """Room on a pin column for the block router's Via1, kept clear while the cell routes.

    w0 and w1 bound the via centre; keep_m1 and keep_m2 are the areas that the via's
    Metal1 and Metal2 pads, grown by M1.b and M2.b, sweep over that range.
    """
    net: str
    column: int
    w0: float
    w1: float
    keep_m1: tuple
    keep_m2: tuple


def overlaps(a, b):
    """Two rectangles (x0, y0, x1, y1) share area; touching edges do not count."""
    return a[0] < b[2] - EPS and b[0] < a[2] - EPS and a[1] < b[3] - EPS and b[1] < a[3] - EPS


class Board:
    """Metal1 and Metal2 occupancy of one cell while its nets are routed."""

    def __init__(self, plan):
        self.plan = plan
        self.columns = []
        self.terminals = []
        r = plan.rules
        self.space = r["M1.b"]
        self.via_half = plan.via_m1[1] / 2
        self.line_half = r["M1.a"] / 2
        self.m2_space = r["M2.b"]
        self.m2_reach = r["V1.a"] / 2 + r["M2.c1"]
        self.vias = {}       # (column, y) -> net
        self.windows = []    # Window of each pin
        # Pads of the kit's single-cut Via1 (Via1_YY): Metal1 by V1.c and V1.c1, Metal2 by
        # M2.c and M2.c1
        self.access_m1 = plan.via_m1
        self.access_m2 = (r["V1.a"] + 2 * r["M2.c"], r["V1.a"] + 2 * r["M2.c1"])
        self.m2_half = plan.track_width / 2
        self.segments = {}   # y -> [(x0, x1, net)]
        self.bars = []       # (y, first column, last column, net)

    # --------------------------------------------------------------------------
    # Registration
    # --------------------------------------------------------------------------

    def column(self, x, kind):
        self.columns.append(Column(x, kind))
        return len(self.columns) - 1

    def shape(self, column, y0, y1, net, terminal=True):
        self.columns[column].shapes.append((y0, y1, net))
        if terminal and net not in SUPPLY:
            self.terminals.append(Terminal(net, column, y0, y1))

    def reserve(self, column, w0, w1, net):
        """Claim the column for net from its terminal over the window; None if taken."""
        r = self.plan.rules
        x = self.columns[column].x
        (m1_w, m1_h), (m2_w, m2_h) = self.access_m1, self.access_m2
        own = [t for t in self.terminals if t.column == column and t.net == net]
        if not own:
            raise DrawError(f"{net} has no terminal on column {column}")
        y0 = min([w0 - m1_h / 2] + [t.y0 for t in own])
        y1 = max([w1 + m1_h / 2] + [t.y1 for t in own])
        if not self.free(column, y0, y1, net):
            return None
        keep_m1 = (x - m1_w / 2 - r["M1.b"], w0 - m1_h / 2 - r["M1.b"],
                   x + m1_w / 2 + r["M1.b"], w1 + m1_h / 2 + r["M1.b"])
        keep_m2 = (x - m2_w / 2 - r["M2.b"], w0 - m2_h / 2 - r["M2.b"],
                   x + m2_w / 2 + r["M2.b"], w1 + m2_h / 2 + r["M2.b"])
        for other in self.windows:
            if other.column == column:
                return None
        self.shape(column, y0, y1, net)
        window = Window(net, column, w0, w1, keep_m1, keep_m2)
        self.windows.append(window)
        return window

    def m1_clear(self, rect, net):
        """Metal1 of net over rect leaves every other net's pin window free."""
        return not any(overlaps(rect, window.keep_m1) for window in self.windows
                       if window.net != net)

    def m2_clear(self, rect):
        """Metal2 over rect leaves every pin window free; a pin's own Metal2 is an
        obstruction in its LEF, so it is kept out as well."""
        return not any(overlaps(rect, window.keep_m2) for window in self.windows)

    def neighbours(self, column):
        """Columns close enough that vias at one height on both would break V1.b."""
        x = self.columns[column].x
        limit = self.plan.rules["V1.a"] + self.plan.rules["V1.b"]
        return [index for index, other in enumerate(self.columns)
                if index != column and abs(other.x - x) < limit - EPS]

    # --------------------------------------------------------------------------
    # Occupancy tests
    # --------------------------------------------------------------------------

    def free(self, column, y0, y1, net):
        """Metal1 of net may cover [y0, y1] on the column without nearing another net."""
        for low, high, owner in self.columns[column].shapes:
            if owner == net:
                continue
            if y0 < high + self.space - EPS and low < y1 + self.space - EPS:
                return False
        return True

    def reach(self, terminal, y, half):
        """Interval the terminal's column must carry to put a shape of half-height at y."""
        return min(terminal.y0, y - half), max(terminal.y1, y + half)

    def via_free(self, column, y, net):
        for other in self.neighbours(column):
            if (other, y) in self.vias:
                return False
        owner = self.vias.get((column, y))
        return owner is None or owner == net

    def segment_free(self, y, x0, x1, net):
        for low, high, owner in self.segments.get(y, []):
            if owner != net and x0 < high + self.m2_space - EPS and low < x1 + self.m2_space - EPS:
                return False
        return True

    # --------------------------------------------------------------------------
    # Commitments (each returns an undo record)
    # --------------------------------------------------------------------------

    def take_shape(self, column, y0, y1, net):
        self.columns[column].shapes.append((y0, y1, net))
        return ("shape", column, (y0, y1, net))

    def take_via(self, column, y, net):
        earlier = self.vias.get((column, y))
        self.vias[(column, y)] = net
        return ("via", column, y, earlier)

    def take_segment(self, y, x0, x1, net):
        self.segments.setdefault(y, []).append((x0, x1, net))
        return ("segment", y, (x0, x1, net))

    def take_bar(self, y, first, last, net):
        self.bars.append((y, first, last, net))
        return ("bar", (y, first, last, net))

    def undo(self, records):
        for record in reversed(records):
            if record[0] == "shape":
                self.columns[record[1]].shapes.remove(record[2])
            elif record[0] == "via":
                if record[3] is None:
                    del self.vias[(record[1], record[2])]
                else:
                    self.vias[(record[1], record[2])] = record[3]
            elif record[0] == "segment":
                self.segments[record[1]].remove(record[2])
            elif record[0] == "bar":
                self.bars.remove(record[1])


SUPPLY = ("VDD", "VSS")


# ------------------------------------------------------------------------------
# Net routing
# ------------------------------------------------------------------------------

def attach(board, terminal, y, half, net):
    """Claim the column from the terminal to a shape at y; None if blocked."""
    y0, y1 = board.reach(terminal, y, half)
    if not board.free(terminal.column, y0, y1, net):
        return None
    return [board.take_shape(terminal.column, y0, y1, net)]


def try_track(board, net, terminals, y):
    """All terminals onto one Metal2 track at y."""
    records = []
    m1_w, m1_h = board.access_m1
    for terminal in terminals:
        x = board.columns[terminal.column].x
        pad = (x - m1_w / 2, y - m1_h / 2, x + m1_w / 2, y + m1_h / 2)
        if not board.via_free(terminal.column, y, net) or not board.m1_clear(pad, net):
            board.undo(records)
            return None
        taken = attach(board, terminal, y, board.via_half, net)
        if taken is None:
            board.undo(records)
            return None
        records += taken
        records.append(board.take_via(terminal.column, y, net))
    xs = [board.columns[terminal.column].x for terminal in terminals]
    x0, x1 = min(xs) - board.m2_reach, max(xs) + board.m2_reach
    line = (x0, y - board.m2_half, x1, y + board.m2_half)
    if not board.segment_free(y, x0, x1, net) or not board.m2_clear(line):
        board.undo(records)
        return None
    records.append(board.take_segment(y, x0, x1, net))
    return records


def try_bar(board, net, terminals, y):
    """All terminals joined by one horizontal Metal1 bar at y."""
    columns = sorted(terminal.column for terminal in terminals)
    first, last = columns[0], columns[-1]
    half = board.line_half
    bar = (board.columns[first].x - half, y - half, board.columns[last].x + half, y + half)
    if not board.m1_clear(bar, net):
        return None
    records = []
    for column in range(first, last + 1):
        mine = [terminal for terminal in terminals if terminal.column == column]
        if mine:
            for terminal in mine:
                taken = attach(board, terminal, y, half, net)
                if taken is None:
                    board.undo(records)
                    return None
                records += taken
        else:
            if not board.free(column, y - half, y + half, net):
                board.undo(records)
                return None
            records.append(board.take_shape(column, y - half, y + half, net))
    records.append(board.take_bar(y, first, last, net))
    return records


def options(board, net, terminals, levels, tracks, limit, spread_limit=4):
    """Commit each way of routing the net in turn, cheapest first; the caller undoes it."""
    found = 0
    spread = max(t.column for t in terminals) - min(t.column for t in terminals)
    trials = []
    if spread <= spread_limit:
        trials += [(try_bar, y) for y in levels]
    trials += [(try_track, y) for y in tracks]
    for trial, y in trials:
        records = trial(board, net, terminals, y)
        if records is not None:
            yield records
            found += 1
            if found >= limit:
                return
    if len(terminals) > 8:
        return

    # Two tracks, the groups joined through one terminal that takes a via on both
    for mask in range(1, 2 ** (len(terminals) - 1)):
        first = [t for bit, t in enumerate(terminals) if mask >> bit & 1]
        second = [t for bit, t in enumerate(terminals) if not mask >> bit & 1]
        for bridge in terminals:
            one = first + ([bridge] if bridge not in first else [])
            two = second + ([bridge] if bridge not in second else [])
            for low, high in product(tracks, tracks):
                if low == high:
                    continue
                records = try_track(board, net, one, low)
                if records is None:
                    continue
                more = try_track(board, net, two, high)
                if more is None:
                    board.undo(records)
                    continue
                yield records + more
                found += 1
                if found >= limit:
                    return


def count_options(board, net, terminals, levels, tracks, cap, spread_limit):
    """How many ways the net can still be routed, up to cap."""
    count = 0
    for records in options(board, net, terminals, levels, tracks, cap, spread_limit):
        board.undo(records)
        count += 1
    return count


def track_order(board, tracks, avoid):
    """Tracks ordered so that Metal2 first takes those crossing the fewest pin columns."""
    if not avoid:
        return tracks
    pin_xs = [board.columns[t.column].x for t in board.terminals if t.net in avoid]

    def crossings(y):
        return sum(1 for x in pin_xs for x0, x1, _ in board.segments.get(y, [])
                   if x0 - EPS <= x <= x1 + EPS)
    return sorted(tracks, key=crossings)


def route(board, order=None, levels=None, nodes=20000, per_net=24, dynamic=False,
          spread_limit=4, avoid=(), split=False, tracks=None, look=3):
    """Route every net of two or more columns by depth-first search, at most nodes tries.

    With dynamic set, the search routes next the net with the fewest ways left (counted
    up to look) and backs up as soon as any net has none. A net of three or more columns
    that split names, or every such net with split True, is routed as the branches of a
    spanning tree, each on its own bar or track. Tracks are tried in the order given. Nets
    in avoid (the pins) keep Metal2 off their columns where another track serves as well.
    """
    nets = {}
    for terminal in board.terminals:
        nets.setdefault(terminal.net, []).append(terminal)
    whole = {net: merge_columns(terminals) for net, terminals in nets.items()
             if len({t.column for t in terminals}) > 1}
    names = [net for net in (order or []) if net in whole]
    names += sorted((net for net in whole if net not in names),
                    key=lambda net: (-len(whole[net]), net))
    wanted = {}
    for net in names:
        if (split is True or net in (split or ())) and len(whole[net]) > 2:
            for index, pair in enumerate(branches(board, whole[net])):
                wanted[(net, index)] = pair
        else:
            wanted[(net, 0)] = whole[net]
    order = list(wanted)
    tracks = list(tracks or board.plan.tracks)
    if sorted(tracks) != sorted(board.plan.tracks):
        raise DrawError(f"track order {tracks} is not the plan's tracks {board.plan.tracks}")
    levels = levels or tracks
    budget = [nodes]
    deepest = [-1, None, []]
    placed = []

    def ways(key):
        net = key[0]
        return options(board, net, wanted[key], levels, track_order(board, tracks, avoid)
                       if net not in avoid else tracks, per_net, spread_limit)

    def pick():
        left = [key for key in order if key not in placed]
        if not dynamic:
            return left[0]
        counts = {key: count_options(board, key[0], wanted[key], levels, tracks, look, spread_limit)
                  for key in left}
        least = min(left, key=lambda key: counts[key])
        return None if counts[least] == 0 else least

    def solve(depth):
        if depth == len(order):
            return not short_metal(board)
        key = pick()
        if key is None:
            budget[0] -= 1
            return False
        if depth > deepest[0]:
            deepest[:] = [depth, key[0], [done[0] for done in placed]]
        for records in ways(key):
            budget[0] -= 1
            placed.append(key)
            if solve(depth + 1):
                return True
            placed.pop()
            board.undo(records)
            if budget[0] <= 0:
                return False
        return False

    if not solve(0):
        stop = deepest[1] or "a net with no way left"
        raise DrawError(f"no routing within {nodes} tries; the search never placed {stop}"
                        f" after {', '.join(deepest[2])}")


def reaches(board, terminal):
    """The sides (n below the lanes, p above) that a terminal's column can carry it to."""
    plan = board.plan
    sides = set()
    for side, y in (("n", min(plan.tracks)), ("p", max(plan.tracks))):
        low, high = board.reach(terminal, y, board.via_half)
        if board.free(terminal.column, low, high, terminal.net):
            sides.add(side)
    return sides


def branches(board, terminals):
    """Terminal pairs of a spanning tree, shortest first, joining only pairs that share a side."""
    sides = {t.column: reaches(board, t) for t in terminals}
    joined, pairs = [terminals[0]], []
    rest = terminals[1:]
    while rest:
        best = None
        for inside in joined:
            for outside in rest:
                if not sides[inside.column] & sides[outside.column]:
                    continue
                length = abs(board.columns[inside.column].x - board.columns[outside.column].x)
                if best is None or length < best[0]:
                    best = (length, inside, outside)
        if best is None:
            return [terminals]
        _, inside, outside = best
        pairs.append([inside, outside] if inside.column < outside.column else [outside, inside])
        joined.append(outside)
        rest.remove(outside)
    return pairs


def merge_columns(terminals):
    """One terminal a column: the union of a net's shapes there."""
    joined = {}
    for terminal in terminals:
        if terminal.column in joined:
            old = joined[terminal.column]
            joined[terminal.column] = Terminal(terminal.net, terminal.column,
                                               min(old.y0, terminal.y0), max(old.y1, terminal.y1))
        else:
            joined[terminal.column] = terminal
    return [joined[column] for column in sorted(joined)]


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def fill_area(board):
    """Lengthen each net's Metal1 on a column to meet M1.d, growing into free room."""
    for index, column in enumerate(board.columns):
        extents = column_fill(board, index)
        if extents is None:
            continue
        for net, (low, high) in extents.items():
            column.shapes.append((round(low, 4), round(high, 4), net))


def column_fill(board, index):
    """Extent of each short net's Metal1 on the column once grown to M1.d, or None when
    the column has no room for all of them.

    Nets are taken from the bottom up and each grows downwards first, as far as it
    needs and the previous net and the rail allow, which leaves the most room above.
    """
    plan = board.plan
    r = plan.rules
    least = math.ceil(r["M1.d"] / r["M1.a"] / r.grid - EPS) * r.grid
    floor = plan.rail_width / 2 + r["M1.b"]
    ceiling = plan.height - floor
    cores = {}
    for y0, y1, net in board.columns[index].shapes:
        low, high = cores.get(net, (y0, y1))
        cores[net] = (min(low, y0), max(high, y1))
    ordered = sorted(cores.items(), key=lambda item: item[1])
    grown, previous = {}, None
    for position, (net, (low, high)) in enumerate(ordered):
        if net in SUPPLY or high - low >= least - EPS:
            previous = high
            continue
        lowest = floor if previous is None else max(floor, previous + board.space)
        bottom = max(lowest, min(low, round(high - least, 4)))
        top = max(high, round(bottom + least, 4))
        following = ordered[position + 1][1][0] if position + 1 < len(ordered) else None
        if top > ceiling + EPS or (following is not None and top > following - board.space + EPS):
            return None
        grown[net] = (bottom, top)
        previous = top
    return grown


def short_metal(board):
    """Whether some column has no room left to grow each net's Metal1 to M1.d."""
    return any(column_fill(board, index) is None for index in range(len(board.columns)))


def lengthen(board, net, low, high, only=None):
    """Grow the net's Metal1 on its freest column (or on column only) towards low and high;
    return that column."""
    step = board.plan.rules.grid
    best = None
    for index, column in enumerate(board.columns):
        if only is not None and index != only:
            continue
        mine = [(y0, y1) for y0, y1, owner in column.shapes if owner == net]
        if not mine:
            continue
        bottom, top = min(y0 for y0, _ in mine), max(y1 for _, y1 in mine)
        if not board.free(index, bottom, top, net):
            continue
        while top + step <= high + EPS and board.free(index, bottom, top + step, net):
            top += step
        while bottom - step >= low - EPS and board.free(index, bottom - step, top, net):
            bottom -= step
        if best is None or top - bottom > best[2] - best[1] + EPS:
            best = (index, round(bottom, 4), round(top, 4))
    if best is None:
        raise DrawError(f"{net} has no Metal1 to lengthen")
    index, bottom, top = best
    board.columns[index].shapes.append((bottom, top, net))
    return best


def draw(board, canvas):
    """Draw the claimed Metal1, vias, Metal2 and bars."""
    from wilqa.draw.row import track_line, via

    fill_area(board)
    plan = board.plan
    width = plan.rules["M1.a"]
    for column in board.columns:
        for y0, y1, net in column.shapes:
            canvas.rect("Metal1", column.x - width / 2, y0, column.x + width / 2, y1, net=net)
    for (column, y), net in board.vias.items():
        via(canvas, plan, board.columns[column].x, y, net)

    # Two landings of one net on a column closer than M1.b leave a notch, so fill it
    landing_width, landing_height = plan.via_m1
    stacked = sorted(board.vias.items())
    for ((column, y), net), ((other, above), owner) in zip(stacked, stacked[1:]):
        if column == other and net == owner and above - y - landing_height < board.space - EPS:
            x = board.columns[column].x
            canvas.rect("Metal1", x - landing_width / 2, y, x + landing_width / 2, above, net=net)
    for y, segments in board.segments.items():
        for x0, x1, net in segments:
            track_line(canvas, plan, y, x0, x1, net)
    for y, first, last, net in board.bars:
        half = board.line_half
        canvas.rect("Metal1", board.columns[first].x - half, y - half,
                    board.columns[last].x + half, y + half, net=net)
