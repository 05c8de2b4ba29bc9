# ==============================================================================
# row.py : row frame, MOS strips and routing for SG13G2 row cells
# ==============================================================================

from dataclasses import dataclass
from pathlib import Path

import yaml

from wilqa.draw.canvas import DrawError
from wilqa.errors import InputError

ROOT = Path(__file__).resolve().parents[2]
PITCH = ROOT / "slices" / "pitch.yaml"
SUPPLIES = ("VSS", "VDD")


@dataclass
class Slot:
    """A source or drain position: the net on the NMOS side and on the PMOS side."""
    n: str | None
    p: str | None


@dataclass
class Gate:
    """A gate column; n == p is one poly line, otherwise the poly is cut between them.

    wn and wp are the NMOS and PMOS widths in um, the row plan's when None; device names
    the pair in the CDL (MN_device, MP_device), whose widths a cell's size table gives.
    """
    n: str
    p: str
    lane: str = "high"
    wn: float | None = None
    wp: float | None = None
    device: str | None = None


class RowPlan:
    """Vertical plan of a row cell, from the rule table and the slice contract."""

    def __init__(self, rules, wn=0.74, wp=1.12, pitch_path=PITCH):
        self.rules = rules
        contract = load_pitch(pitch_path)
        self.site = contract["site"]["width"]
        self.height = contract["slice_height"]["value"]
        self.rail_width = contract["rail"]["width"]
        self.nwell = tuple(contract["nwell"]["y"])
        self.psd = tuple(contract["psd"]["y"])
        self.psd_rail = tuple(contract["psd"]["rail_y"])
        self.nwell_beyond = contract["nwell"]["beyond"]
        self.psd_beyond = contract["psd"]["beyond"]
        self.pin_window = (contract.get("pin_access") or {}).get("window")
        r = rules

        # Device rows; the rail ties of tapend_1 and of the kit's cells carry pSD up to
        # tie_half + pSD.c1 above the VSS rail centre, so NMOS gates keep pSD.j from it
        self.wn, self.wp = wn, wp
        self.tie_half = r["Cnt.a"] / 2 + r["Cnt.c"]
        self.n_bottom = self.tie_half + r["pSD.c1"] + r["pSD.j"]
        self.n_top = self.n_bottom + wn
        self.pad_poly = r["Cnt.a"] + 2 * r["Cnt.d"]
        self.lane_low = self.n_top + r["Cnt.e"] + r["Cnt.a"] / 2
        lane_gap = max(self.pad_poly + r["Gat.b"],
                       self.via_m1[1] / 2 + self.gate_m1[1] / 2 + r["M1.b"])
        self.lane_high = self.lane_low + lane_gap
        self.p_bottom = self.lane_high + r["Cnt.a"] / 2 + r["Cnt.e"]
        self.p_top = self.p_bottom + wp

        # Metal2 tracks on the via pitch, anchored on the two gate lanes
        track_pitch = r["M2.a"] + r["M2.b"]
        lowest = self.rail_width / 2 + r["M1.b"] + self.via_m1[1] / 2
        highest = self.height - self.rail_width / 2 - r["M1.b"] - self.via_m1[1] / 2
        below = [self.lane_low - k * track_pitch for k in range(1, 6)]
        above = [self.lane_high + k * track_pitch for k in range(1, 6)]
        self.tracks = sorted(round(y, 3) for y in below + [self.lane_low, self.lane_high] + above
                             if lowest - 1e-9 <= y <= highest + 1e-9)

        # Horizontal pitches
        self.slot_gate = r["V1.a"] / 2 + r["V1.c"] + r["M1.b"] + r["M1.a"] / 2
        self.gate_gate = max(r["Gat.a"] + r["Gat.b"], self.pad_poly + r["Gat.b"],
                             self.via_m1[0] / 2 + r["M1.b"] + r["M1.a"] / 2)
        self.active_end = r["Cnt.a"] / 2 + r["Cnt.c"]
        self.edge = max(r["Act.b"] / 2, r["pSD.c"] - self.psd_beyond,
                        r["NW.c"] - self.nwell_beyond)
        self.check()

    # --------------------------------------------------------------------------
    # Pads
    # --------------------------------------------------------------------------

    @property
    def track_width(self):
        """Height of a horizontal Metal2 track line, wide enough to enclose Via1 by M2.c."""
        r = self.rules
        return max(r["M2.a"], r["V1.a"] + 2 * r["M2.c"])

    @property
    def via_m1(self):
        r = self.rules
        return (r["V1.a"] + 2 * r["V1.c"], r["V1.a"] + 2 * r["V1.c1"])

    @property
    def gate_m1(self):
        r = self.rules
        return (r["Cnt.a"] + 2 * r["M1.c"], r["Cnt.a"] + 2 * r["M1.c1"])

    # --------------------------------------------------------------------------
    # Rule windows that the plan must sit in
    # --------------------------------------------------------------------------

    def check(self):
        r = self.rules
        nwell_low, psd_low = self.nwell[0], self.psd[0]
        windows = [
            ("NWell edge above NMOS (NW.d)", nwell_low - self.n_top, r["NW.d"]),
            ("NWell edge below PMOS (NW.c)", self.p_bottom - nwell_low, r["NW.c"]),
            ("pSD edge above NMOS gate (pSD.j)", psd_low - self.n_top, r["pSD.j"]),
            ("pSD edge below PMOS gate (pSD.i)", self.p_bottom - psd_low, r["pSD.i"]),
            ("rail pSD over the VSS tie (pSD.c1)", self.psd_rail[1] - self.tie_half, r["pSD.c1"]),
            ("rail pSD below NMOS gate (pSD.j)", self.n_bottom - self.psd_rail[1], r["pSD.j"]),
            ("pSD above PMOS gate (pSD.i)", self.psd[1] - self.p_top, r["pSD.i"]),
            ("NMOS contacts above VSS rail (M1.b)",
             self.n_bottom + r["Cnt.c"] - r["M1.c1"] - self.rail_width / 2, r["M1.b"]),
            ("PMOS contacts below VDD rail (M1.b)",
             self.height - self.rail_width / 2 - (self.p_top - r["Cnt.c"] + r["M1.c1"]), r["M1.b"]),
        ]
        for what, value, limit in windows:
            if value < limit - 1e-9:
                raise DrawError(f"row plan: {what} is {value:.3f} um, below {limit} um")


def load_pitch(path=PITCH):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: slice contract not found")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise InputError(f"{path}: not valid YAML ({error})") from None
    for key in ("site", "slice_height", "rail", "nwell", "psd"):
        if not isinstance(data, dict) or key not in data:
            raise InputError(f"{path}: key {key} is missing")
    return data


# ------------------------------------------------------------------------------
# Frame
# ------------------------------------------------------------------------------

def draw_frame(canvas, plan, width):
    """Boundary, Metal1 rails, NWell and pSD bands of a row cell of this width."""
    sites = width / plan.site
    if abs(sites - round(sites)) > 1e-6:
        raise DrawError(f"{canvas.name}: width {width} um is not a whole number of sites")
    half = plan.rail_width / 2
    canvas.rect("prBoundary", 0, 0, width, plan.height)
    canvas.rect("Metal1", 0, -half, width, half, net="VSS")
    canvas.rect("Metal1", 0, plan.height - half, width, plan.height + half, net="VDD")
    canvas.label("Metal1", "VSS", 0, -half, width, half)
    canvas.label("Metal1", "VDD", 0, plan.height - half, width, plan.height + half)
    canvas.rect("NWell", -plan.nwell_beyond, plan.nwell[0], width + plan.nwell_beyond, plan.nwell[1])
    canvas.rect("pSD", -plan.psd_beyond, plan.psd[0], width + plan.psd_beyond, plan.psd[1])

    canvas.rect("pSD", -plan.psd_beyond, plan.psd_rail[0], width + plan.psd_beyond, plan.psd_rail[1])


# ------------------------------------------------------------------------------
# MOS strip
# ------------------------------------------------------------------------------

def contact_rows(low, high, rules):
    """Centres of as many contacts as fit in [low, high] of active."""
    size, space, margin = rules["Cnt.a"], rules["Cnt.b"], rules["Cnt.c"]
    first, last = low + margin + size / 2, high - margin - size / 2
    count = int((last - first) // (size + space) + 1 + 1e-9)
    if count < 1:
        raise DrawError(f"no room for a contact in {low}..{high}")
    if count == 1:
        return [round((first + last) / 2, 4)]
    step = (last - first) / (count - 1)
    return [round(first + index * step, 4) for index in range(count)]


def draw_strip(canvas, plan, x_active, items, board=None, strip=0):
    """Draw one diffusion strip of slots and gates; return the item x centres and the right edge."""
    r = plan.rules
    if not items or not isinstance(items[0], Slot) or not isinstance(items[-1], Slot):
        raise DrawError(f"{canvas.name}: a strip must start and end with a slot")
    for left, right in zip(items, items[1:]):
        if isinstance(left, Slot) and isinstance(right, Slot):
            raise DrawError(f"{canvas.name}: slots {left.n}/{left.p} and {right.n}/{right.p} stand "
                            "side by side, which joins them on one diffusion")

    # Placement
    xs, x = [], x_active + plan.active_end
    for index, item in enumerate(items):
        if index:
            previous = items[index - 1]
            step = plan.gate_gate if isinstance(previous, Gate) and isinstance(item, Gate) \
                else plan.slot_gate
            x += step
        x = canvas.snap(round(x / r.grid) * r.grid)
        xs.append(x)
    x_right = xs[-1] + plan.active_end

    # Active, as tall under each gate as its device and under each slot as its
    # widest neighbour or its contacts need; NMOS grows up from the VSS side and PMOS
    # down from the VDD side
    heights = device_heights(canvas.name, plan, items, strip)
    spans = active_spans(plan, items, xs, x_active, x_right)
    for side, (bottom, top) in (("n", (plan.n_bottom, None)), ("p", (None, plan.p_top))):
        for x0, x1, height in merged(spans, [h[side] for h in heights]):
            low = bottom if bottom is not None else top - height
            canvas.rect("Activ", x0, low, x1, low + height)

    cap = r["M1.c1"]
    half_cont = r["Cnt.a"] / 2
    strap = r["Cnt.a"] + 2 * r["M1.c"]
    for x, item, height in zip(xs, items, heights):
        if isinstance(item, Slot):
            n_rows = contact_rows(plan.n_bottom, plan.n_bottom + height["n"], r) \
                if item.n is not None else []
            p_rows = contact_rows(plan.p_top - height["p"], plan.p_top, r) \
                if item.p is not None else []
            n_span = (n_rows[0] - half_cont - cap, n_rows[-1] + half_cont + cap) if n_rows else None
            p_span = (p_rows[0] - half_cont - cap, p_rows[-1] + half_cont + cap) if p_rows else None
            shapes = draw_slot(canvas, plan, x, item, n_rows, p_rows, n_span, p_span, strap)
        else:
            shapes = draw_gate(canvas, plan, x, item)
        if board is not None:
            column = board.column(x, "slot" if isinstance(item, Slot) else "gate")
            for y0, y1, net in shapes:
                board.shape(column, y0, y1, net)
    return xs, x_right


def device_heights(name, plan, items, strip):
    """NMOS and PMOS active height of each item: a gate's device width, a slot's tallest
    neighbour or the least active that holds a contact."""
    r = plan.rules
    heights = []
    for index, item in enumerate(items):
        if isinstance(item, Gate):
            heights.append({"n": device_width(name, plan, item.wn, plan.wn, "nmos", item, strip, index),
                            "p": device_width(name, plan, item.wp, plan.wp, "pmos", item, strip, index)})
        else:
            heights.append(None)
    contact = r["Cnt.a"] + 2 * r["Cnt.c"]
    for index, item in enumerate(items):
        if isinstance(item, Gate):
            continue
        near = [heights[k] for k in (index - 1, index + 1)
                if 0 <= k < len(items) and isinstance(items[k], Gate)]
        slot = {}
        for side, net, widest in (("n", item.n, plan.wn), ("p", item.p, plan.wp)):
            tallest = max([h[side] for h in near], default=widest)
            slot[side] = max(tallest, contact) if net is not None else tallest
        heights[index] = slot
    return heights


def device_width(name, plan, width, widest, kind, gate, strip, index):
    """A gate's own width, held to Act.a below, the row plan above and the grid."""
    r = plan.rules
    if width is None:
        return widest
    if gate.device is not None:
        where = f"{name}: {kind} of device {gate.device} (strip {strip}, item {index})"
    else:
        net = gate.n if kind == "nmos" else gate.p
        where = f"{name}: {kind} of gate {net} (strip {strip}, item {index})"
    if width < r["Act.a"] - 1e-9:
        raise DrawError(f"{where} is {width} um wide, below Act.a {r['Act.a']} um")
    if width > widest + 1e-9:
        raise DrawError(f"{where} is {width} um wide, above the row plan's {widest} um")
    if abs(round(width / r.grid) * r.grid - width) > 1e-6:
        raise DrawError(f"{where} is {width} um wide, off the {r.grid} um grid")
    return round(width, 4)


def active_spans(plan, items, xs, x_active, x_right):
    """The x interval of active that each item owns: a slot its contacts' enclosure, a gate
    the rest up to the next slot or halfway to the next gate."""
    bounds = []
    for index, (item, x) in enumerate(zip(items, xs)):
        if isinstance(item, Slot):
            left = x_active if index == 0 else x - plan.active_end
            right = x_right if index == len(items) - 1 else x + plan.active_end
        else:
            left = bounds[-1][1]
            following = items[index + 1]
            right = (x + xs[index + 1]) / 2 if isinstance(following, Gate) \
                else xs[index + 1] - plan.active_end
            right = round(right / plan.rules.grid) * plan.rules.grid
        bounds.append((round(left, 4), round(right, 4)))
    return bounds


def merged(spans, heights):
    """Neighbouring spans of equal height joined into one rectangle each."""
    rects = []
    for (x0, x1), height in zip(spans, heights):
        if rects and abs(rects[-1][2] - height) < 1e-9 and abs(rects[-1][1] - x0) < 1e-9:
            rects[-1] = (rects[-1][0], x1, height)
        else:
            rects.append((x0, x1, height))
    return rects


def draw_slot(canvas, plan, x, slot, n_rows, p_rows, n_span, p_span, strap):
    size = plan.rules["Cnt.a"]
    if slot.n is not None:
        for y in n_rows:
            canvas.box("Cont", x, y, size, size)
    if slot.p is not None:
        for y in p_rows:
            canvas.box("Cont", x, y, size, size)
    shapes = []
    if slot.n is not None and slot.n == slot.p:
        shapes.append((n_span[0], p_span[1], slot.n))
    else:
        if slot.n is not None:
            low = 0 if slot.n == "VSS" else n_span[0]
            shapes.append((low, n_span[1], slot.n))
        if slot.p is not None:
            high = plan.height if slot.p == "VDD" else p_span[1]
            shapes.append((p_span[0], high, slot.p))
    for y0, y1, net in shapes:
        canvas.rect("Metal1", x - strap / 2, y0, x + strap / 2, y1, net=net)
    return shapes


def draw_gate(canvas, plan, x, gate):
    r = plan.rules
    length, cap = r["Gat.a"], r["Gat.c"]
    bottom, top = plan.n_bottom - cap, plan.p_top + cap
    pad = plan.pad_poly
    m1_w, m1_h = plan.gate_m1
    if gate.n == gate.p:
        canvas.rect("GatPoly", x - length / 2, bottom, x + length / 2, top)
        lane = plan.lane_low if gate.lane == "low" else plan.lane_high
        pads = [(lane, gate.n)]
    else:
        canvas.rect("GatPoly", x - length / 2, bottom, x + length / 2, plan.lane_low + pad / 2)
        canvas.rect("GatPoly", x - length / 2, plan.lane_high - pad / 2, x + length / 2, top)
        pads = [(plan.lane_low, gate.n), (plan.lane_high, gate.p)]
    shapes = []
    for y, net in pads:
        canvas.box("GatPoly", x, y, pad, pad)
        canvas.box("Cont", x, y, r["Cnt.a"], r["Cnt.a"])
        canvas.box("Metal1", x, y, m1_w, m1_h, net=net)
        shapes.append((y - m1_h / 2, y + m1_h / 2, net))
    return shapes


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

def stub(canvas, plan, x, y0, y1, net):
    """A vertical Metal1 line of minimum width from y0 to y1."""
    width = plan.rules["M1.a"]
    canvas.rect("Metal1", x - width / 2, min(y0, y1), x + width / 2, max(y0, y1), net=net)


def jumper(canvas, plan, y, x0, x1, net):
    """A horizontal Metal1 line of minimum width, with end caps over pads at x0 and x1."""
    r = plan.rules
    half = r["M1.a"] / 2
    canvas.rect("Metal1", min(x0, x1) - half, y - half, max(x0, x1) + half, y + half, net=net)


def via(canvas, plan, x, y, net):
    """Via1 with its Metal1 landing, end caps above and below."""
    r = plan.rules
    canvas.box("Via1", x, y, r["V1.a"], r["V1.a"])
    width, height = plan.via_m1
    canvas.box("Metal1", x, y, width, height, net=net)


def track(canvas, plan, y, xs, net):
    """A Metal2 line at y through vias at each x, with end caps past the outer vias."""
    r = plan.rules
    if y not in plan.tracks:
        raise DrawError(f"{canvas.name}: {net} at y = {y} is not on a Metal2 track {plan.tracks}")
    for x in xs:
        via(canvas, plan, x, y, net)
    reach = r["V1.a"] / 2 + r["M2.c1"]
    track_line(canvas, plan, y, min(xs) - reach, max(xs) + reach, net)


def track_line(canvas, plan, y, x0, x1, net):
    """Metal2 of track width from x0 to x1 at y."""
    half = plan.track_width / 2
    canvas.rect("Metal2", x0, y - half, x1, y + half, net=net)
