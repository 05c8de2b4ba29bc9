# ==============================================================================
# pitch.py : slice rows held to the pitch contract
# ==============================================================================

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from wilqa.draw.row import load_pitch
from wilqa.errors import InputError
from wilqa.rules import DEFAULT as RULES
from wilqa.rules import Rules

TOLERANCE = 0.001                                   # um, a coordinate equals the contract within this
PIN_NAME  = re.compile(r"^([A-Za-z_]+)(\d+)$")
MISSING   = math.inf


@dataclass(frozen=True)
class Band:
    name:   str
    layer:  str
    y:      tuple
    beyond: float


@dataclass
class Contract:
    height:     float
    site:       float
    bit_pitch:  float
    rail_layer: str
    rail_width: float
    rails:      dict
    bands:      list
    offsets:    dict
    pin_width:  float
    tap_gap:    float
    tap_end:    float


@dataclass
class Violation:
    rule:      str
    row:       int
    x:         float
    text:      str
    deviation: float                                # um, MISSING when the shape is absent

    def line(self):
        size = "" if self.deviation == MISSING else f" ({self.deviation:.3f} um off)"
        return f"FAIL {self.rule} row {self.row} x {self.x:.3f}: {self.text}{size}"


@dataclass
class Result:
    path:       Path
    rows:       int
    columns:    int
    pins:       int = 0
    taps:       int = 0
    violations: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.violations


# ------------------------------------------------------------------------------
# Contract
# ------------------------------------------------------------------------------

def read_contract(path):
    data = load_pitch(path)

    def value(*keys):
        node = data
        for depth, key in enumerate(keys, start=1):
            if not isinstance(node, dict) or key not in node:
                raise InputError(f"{path}: key {'.'.join(keys[:depth])} is missing")
            node = node[key]
        return node

    def number(*keys, node=None):
        found = value(*keys) if node is None else node
        if not isinstance(found, (int, float)) or isinstance(found, bool):
            raise InputError(f"{path}: {'.'.join(keys)} is not a number")
        return float(found)

    def span(*keys):
        found = value(*keys)
        if not isinstance(found, list) or len(found) != 2:
            raise InputError(f"{path}: {'.'.join(keys)} is not a pair [low, high]")
        low, high = (number(*keys, node=item) for item in found)
        if low >= high:
            raise InputError(f"{path}: {'.'.join(keys)} does not rise")
        return low, high

    def table(*keys):
        found = value(*keys)
        if not isinstance(found, dict) or not found:
            raise InputError(f"{path}: {'.'.join(keys)} is not a table of names")
        return {str(name): number(*keys, str(name), node=item) for name, item in found.items()}

    layer = value("rail", "layer")
    if not isinstance(layer, str):
        raise InputError(f"{path}: rail.layer is not a layer name")
    rails = table("rail", "y")
    for supply in ("VSS", "VDD"):
        if supply not in rails:
            raise InputError(f"{path}: key rail.y.{supply} is missing")
    bands = [Band("NWell",         "NWell", span("nwell", "y"),    number("nwell", "beyond")),
             Band("pSD",           "pSD",   span("psd", "y"),      number("psd", "beyond")),
             Band("pSD rail band", "pSD",   span("psd", "rail_y"), number("psd", "beyond"))]
    contract = Contract(height=number("slice_height", "value"), site=number("site", "width"),
                        bit_pitch=number("bit_pitch", "value"),
                        rail_layer=layer, rail_width=number("rail", "width"), rails=rails,
                        bands=bands, offsets=table("pin_tracks", "offsets"),
                        pin_width=number("pin_tracks", "width"), tap_gap=number("tap_span", "gap"),
                        tap_end=number("tap_span", "end"))
    for name, length in (("slice_height.value", contract.height), ("bit_pitch.value", contract.bit_pitch),
                         ("rail.width", contract.rail_width), ("pin_tracks.width", contract.pin_width)):
        if length <= 0:
            raise InputError(f"{path}: {name} is not positive")
    return contract


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

class Slice:
    """The flattened top cell of a slice GDS, in database units."""

    def __init__(self, path, rules):
        self.path = Path(path)
        if not self.path.is_file():
            raise InputError(f"{path}: GDS not found")
        self.layout = kdb.Layout()
        try:
            self.layout.read(str(self.path))
        except Exception as error:
            raise InputError(f"{path}: not a readable GDS ({error})") from None
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise InputError(f"{path}: {len(tops)} top cells, where a slice has exactly one")
        self.top = tops[0]
        self.dbu = self.layout.dbu
        self.rules = rules

    def index(self, name):
        number, datatype = self.rules.layer(name)
        return self.layout.find_layer(number, datatype)

    def region(self, name):
        index = self.index(name)
        if index is None:
            return kdb.Region()
        return kdb.Region(self.top.begin_shapes_rec(index)).merged()

    def texts(self, name):
        index = self.index(name)
        if index is None:
            return []
        return list(kdb.Texts(self.top.begin_shapes_rec(index)).each())

    def units(self, value):
        return round(value / self.dbu)

    def um(self, value):
        return value * self.dbu


@dataclass
class Row:
    index:    int
    bottom:   int
    top:      int
    left:     int
    right:    int
    mirrored: bool

    def to_global(self, y):
        return self.top - y if self.mirrored else self.bottom + y

    def span_global(self, low, high):
        return tuple(sorted((self.to_global(low), self.to_global(high))))

    def span_local(self, low, high):
        return tuple(sorted((self.top - low, self.top - high))) if self.mirrored \
            else (low - self.bottom, high - self.bottom)


def cut(region, vertical, at, low, high):
    """Intervals along the line at `at` that the region covers over one unit each side of it."""
    if vertical:
        window = kdb.Region(kdb.Box(at - 1, low, at + 1, high))
        holes = (window - region).sized(kdb.Vector(2, 0))
    else:
        window = kdb.Region(kdb.Box(low, at - 1, high, at + 1))
        holes = (window - region).sized(kdb.Vector(0, 2))
    covered = ((window & region) - holes).merged()
    spans = []
    for polygon in covered.each():
        box = polygon.bbox()
        spans.append((box.bottom, box.top) if vertical else (box.left, box.right))
    return sorted(spans)


def holding(spans, point):
    for low, high in spans:
        if low <= point <= high:
            return low, high
    return None


def joined(spans):
    result = []
    for low, high in sorted(spans):
        if result and low <= result[-1][1]:
            result[-1] = (result[-1][0], max(result[-1][1], high))
        else:
            result.append((low, high))
    return result


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

class PitchCheck:

    def __init__(self, gds, pitch, rules=RULES, row_cell=False):
        self.contract = read_contract(pitch)
        # A row cell is one column of whole sites, with no slice pins or taps of its own
        self.row_cell = row_cell
        rules = Rules(rules)
        self.slice = Slice(gds, rules)
        self.step = self.slice.units(rules.grid)
        self.tolerance = TOLERANCE / self.slice.dbu + 1e-6
        self.violations = []
        self.cuts = {}

        # Layers
        names = {"Activ", "pSD", "NWell", "Metal2.pin", self.contract.rail_layer}
        names |= {band.layer for band in self.contract.bands}
        self.layers = {name: self.slice.region(name) for name in names}
        activ, psd = self.layers["Activ"], self.layers["pSD"]
        self.ties = ((activ - psd).merged().inside(self.layers["NWell"]), (activ & psd).merged())
        self.boundary = self.slice.region("prBoundary")
        if self.boundary.is_empty():
            raise InputError(f"{gds}: no prBoundary, so the slice has no rows")

        # Rows from the bottom of the merged prBoundary
        box = self.boundary.bbox()
        self.left, self.right = box.left, box.right
        self.pitch = self.slice.units(self.contract.site if row_cell else self.contract.bit_pitch)
        self.height = self.slice.units(self.contract.height)
        self.rows = []
        count = max(1, round(box.height() / self.height))
        for index in range(count):
            bottom = box.bottom + index * self.height
            own = self.boundary & kdb.Region(kdb.Box(box.left, bottom, box.right, bottom + self.height))
            edges = own.bbox() if not own.is_empty() else box
            self.rows.append(Row(index, bottom, bottom + self.height, edges.left, edges.right, index % 2 == 1))
        self.low = box.bottom - self.height
        self.high = box.top + self.height
        self.columns = max(1, round(box.width() / self.pitch))

        # Height of the stack
        excess = box.height() - count * self.height
        if abs(excess) > self.tolerance:
            self.report("height", 0, box.left, excess,
                        f"slice height {self.um(box.height()):.3f} against {count} x {self.contract.height:g}")
        for row in self.rows:
            if (self.boundary & kdb.Region(kdb.Box(box.left, row.bottom, box.right, row.top))).is_empty():
                self.report("height", row.index, box.left, MISSING, "no prBoundary in the row")

    def um(self, value):
        return self.slice.um(value)

    def report(self, rule, row, x, deviation, text):
        size = MISSING if deviation == MISSING else abs(self.um(deviation))
        self.violations.append(Violation(rule, row, round(self.um(x), 4), text, size))

    def interval(self, low, high):
        return f"{self.um(low):.3f}..{self.um(high):.3f}"

    def on_cut(self, layer, x):
        key = (layer, x)
        if key not in self.cuts:
            self.cuts[key] = cut(self.layers[layer], True, x, self.low, self.high)
        return self.cuts[key]

    def inner(self, row):
        if self.row_cell:
            return []
        boundaries, x = [], self.left + self.pitch
        while x < row.right - self.step:
            boundaries.append(x)
            x += self.pitch
        return boundaries

    # --------------------------------------------------------------------------
    # Width
    # --------------------------------------------------------------------------

    def check_width(self, row):
        width = row.right - row.left
        columns = max(1, round(width / self.pitch))
        excess = width - columns * self.pitch
        if abs(excess) > self.tolerance:
            unit = self.contract.site if self.row_cell else self.contract.bit_pitch
            self.report("width", row.index, row.right, excess,
                        f"width {self.um(width):.3f} against {columns} x {unit:g}")

    # --------------------------------------------------------------------------
    # Rails
    # --------------------------------------------------------------------------

    def check_rails(self, judged):
        """Each rail centre once, by the lowest row that has it; return the rails found."""
        found = 0
        half = self.slice.units(self.contract.rail_width) / 2
        for row in self.rows:
            positions = [row.left + self.step, row.right - self.step]
            positions += [x + offset for x in self.inner(row) for offset in (-self.step, 0, self.step)]
            for name, y in self.contract.rails.items():
                centre = row.to_global(self.slice.units(y))
                if centre in judged:
                    continue
                judged.add(centre)
                expected = (centre - half, centre + half)
                for x in sorted(positions):
                    spans = self.on_cut(self.contract.rail_layer, x)
                    span = holding(spans, centre)
                    local = self.interval(*row.span_local(*expected))
                    if span is None:
                        self.report("rails", row.index, x, MISSING, f"no {name} rail, against {local}")
                        continue
                    found += 1
                    deviation = max(abs(span[0] - expected[0]), abs(span[1] - expected[1]))
                    if deviation > self.tolerance:
                        self.report("rails", row.index, x, deviation,
                                    f"{name} rail {self.interval(*row.span_local(*span))} against {local}")
        return found

    # --------------------------------------------------------------------------
    # Wells
    # --------------------------------------------------------------------------

    def check_wells(self, row):
        for layer in sorted({band.layer for band in self.contract.bands}):
            bands = [band for band in self.contract.bands if band.layer == layer]
            beyond = self.slice.units(max(band.beyond for band in bands))

            # Cut also just past the neighbour's overhang, because the overhang hides a
            # narrower band in this column on the cuts beside the boundary
            positions = {row.left - self.step, row.left, row.left + self.step, row.left + beyond + self.step,
                         row.right + self.step, row.right, row.right - self.step, row.right - beyond - self.step}
            for x in self.inner(row):
                positions |= {x - beyond - self.step, x - self.step, x, x + self.step, x + beyond + self.step}
            positions = {x for x in positions if row.left - beyond < x < row.right + beyond}

            for x in sorted(positions):
                spans = self.on_cut(layer, x)
                present = [other for other in self.rows if other.left - beyond < x < other.right + beyond]
                owned = {}
                for other in present:
                    for band in bands:
                        low, high = other.span_global(*(self.slice.units(y) for y in band.y))
                        owned.setdefault(("low", low), other.index)
                        owned.setdefault(("high", high), other.index)
                expected = joined(other.span_global(*(self.slice.units(y) for y in band.y))
                                  for other in present for band in bands)

                for band in bands:
                    own = row.span_global(*(self.slice.units(y) for y in band.y))
                    centre = (own[0] + own[1]) // 2
                    target = holding(expected, centre)
                    local = self.interval(*row.span_local(*target))
                    span = holding(spans, centre)
                    if span is None:
                        self.report("wells", row.index, x, MISSING, f"no {band.name} on the cut, against {local}")
                        continue
                    deviation = 0
                    if owned.get(("low", target[0])) == row.index:
                        deviation = max(deviation, abs(span[0] - target[0]))
                    if owned.get(("high", target[1])) == row.index:
                        deviation = max(deviation, abs(span[1] - target[1]))
                    if deviation > self.tolerance:
                        self.report("wells", row.index, x, deviation,
                                    f"{band.name} {self.interval(*row.span_local(*span))} against {local}")

                for low, high in spans:
                    if row.bottom <= (low + high) // 2 < row.top and \
                            not any(low < top and high > bottom for bottom, top in expected):
                        self.report("wells", row.index, x, high - low,
                                    f"{layer} {self.interval(*row.span_local(low, high))} where the contract "
                                    "has no band")

    # --------------------------------------------------------------------------
    # Pins
    # --------------------------------------------------------------------------

    def check_pins(self):
        pins = self.layers["Metal2.pin"]
        width = self.slice.units(self.contract.pin_width)
        count = 0
        for text in self.slice.texts("Metal2.text"):
            count += 1
            x, y = text.x, text.y
            row = min(max(int((y - self.rows[0].bottom) // self.height), 0), len(self.rows) - 1)
            name = text.string
            match = PIN_NAME.match(name)
            if not match or match.group(1) not in self.contract.offsets:
                self.report("pins", row, x, MISSING,
                            f"pin {name} is not a contract name ({', '.join(self.contract.offsets)}) "
                            "with a bit number")
                continue
            under = pins.interacting(kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1)))
            if under.is_empty():
                self.report("pins", row, x, MISSING, f"pin {name} has no Metal2.pin under its label")
                continue
            box = under.bbox()
            centre = (box.left + box.right) / 2
            column = math.floor((centre - self.left) / self.pitch)
            offset = centre - (self.left + column * self.pitch)
            track = self.slice.units(self.contract.offsets[match.group(1)])
            if abs(offset - track) > self.tolerance:
                self.report("pins", row, centre, offset - track,
                            f"pin {name} at offset {self.um(offset):.3f} in column {column} "
                            f"against {self.um(track):.3f}")
            if abs(box.width() - width) > self.tolerance:
                self.report("pins", row, centre, box.width() - width,
                            f"pin {name} {self.um(box.width()):.3f} wide against {self.contract.pin_width:g}")
        return count

    # --------------------------------------------------------------------------
    # Taps
    # --------------------------------------------------------------------------

    def tap_pairs(self, row):
        nwell_ties, substrate_ties = self.ties
        vdd = row.to_global(self.slice.units(self.contract.rails["VDD"]))
        vss = row.to_global(self.slice.units(self.contract.rails["VSS"]))
        upper = cut(nwell_ties, False, vdd, row.left, row.right)
        lower = cut(substrate_ties, False, vss, row.left, row.right)
        pairs = [(max(a, c), min(b, d)) for a, b in upper for c, d in lower if min(b, d) > max(a, c)]
        return joined(pairs)

    def check_taps(self, row):
        pairs = self.tap_pairs(row)
        if not pairs:
            self.report("taps", row.index, row.left, MISSING, "no tap pair in the row")
            return 0
        gap = self.slice.units(self.contract.tap_gap)
        end = self.slice.units(self.contract.tap_end)
        for (_, right), (left, _) in zip(pairs, pairs[1:]):
            if left - right - gap > self.tolerance:
                self.report("taps", row.index, right, left - right - gap,
                            f"gap {self.um(left - right):.3f} to the next tap pair against "
                            f"{self.contract.tap_gap:g}")
        for distance, x, side in ((pairs[0][0] - row.left, row.left, "left"),
                                  (row.right - pairs[-1][1], pairs[-1][1], "right")):
            if distance - end > self.tolerance:
                self.report("taps", row.index, x, distance - end,
                            f"{side} row end {self.um(distance):.3f} from its tap pair against "
                            f"{self.contract.tap_end:g}")
        return len(pairs)

    # --------------------------------------------------------------------------
    # Run
    # --------------------------------------------------------------------------

    def run(self):
        result = Result(self.slice.path, len(self.rows), self.columns)
        if not self.check_rails(set()):
            raise InputError(f"{self.slice.path}: no {self.contract.rail_layer} rail on any cut, "
                             "so the rows cannot be judged")
        for row in self.rows:
            self.check_width(row)
            self.check_wells(row)
            if not self.row_cell:
                result.taps += self.check_taps(row)
        if not self.row_cell:
            result.pins = self.check_pins()
        self.violations.sort(key=lambda item: (-item.deviation, item.row, item.x, item.rule, item.text))
        result.violations = self.violations
        return result


def check_pitch(gds, pitch, rules=RULES, row_cell=False):
    """Judge a slice GDS, or one row cell on its own; an input that cannot be read is
    an InputError."""
    return PitchCheck(gds, pitch, rules, row_cell).run()
