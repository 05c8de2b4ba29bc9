#!/usr/bin/env python3
# ==============================================================================
# pitch_cases.py : clean and damaged slices for check pitch
# ==============================================================================
#
# Run from the repository root, with the package installed, as
# python3 tests/cases/pitch_cases.py FOLDER to write every case to
# FOLDER/NAME.gds for viewing. The tests draw them into their own temporary
# folders.

import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

from wilqa.draw.row import load_pitch
from wilqa.rules import Rules

ROOT   = Path(__file__).resolve().parents[2]
PITCH  = ROOT / "slices" / "pitch.yaml"
KINDS  = ("tap", "bit", "tap", "bit", "tap")
BITS   = [index for index, kind in enumerate(KINDS) if kind == "bit"]
INNER  = 2                              # column damaged in the rail and well cases
ORIGIN = (0.96, 1.89)                   # slice corner, away from (0, 0)
STRAP_CLEARANCE = 0.2                   # least distance of a Metal1 strap from a cell side
TAP_SITES = 3                           # tapend_1


@dataclass
class Shape:
    layer: str
    x0:    float
    y0:    float
    x1:    float
    y1:    float
    label: str = None


class Frame:
    """The contract's values, and the rule values that the case cells need."""

    def __init__(self, pitch=PITCH, rules=None):
        contract = load_pitch(pitch)
        self.rules = rules or Rules()
        self.step = self.rules.grid
        self.height = contract["slice_height"]["value"]
        self.width = contract["bit_pitch"]["value"]
        rail = contract["rail"]
        self.rail_layer = rail["layer"]
        self.rail_half = rail["width"] / 2
        self.vss, self.vdd = rail["y"]["VSS"], rail["y"]["VDD"]
        self.nwell, self.nwell_beyond = contract["nwell"]["y"], contract["nwell"]["beyond"]
        self.psd, self.psd_rail = contract["psd"]["y"], contract["psd"]["rail_y"]
        self.psd_beyond = contract["psd"]["beyond"]
        self.offsets = contract["pin_tracks"]["offsets"]
        self.pin_width = contract["pin_tracks"]["width"]
        self.gap, self.end = contract["tap_span"]["gap"], contract["tap_span"]["end"]
        self.tap_width = TAP_SITES * contract["site"]["width"]
        self.tie_half = self.rules["Cnt.a"] / 2 + self.rules["Cnt.c"]


# ------------------------------------------------------------------------------
# Clean stack
# ------------------------------------------------------------------------------

def column(frame, kind, bit):
    """One column cell: boundary, rails, bands, and a tap pair at each side or three pins."""
    width, height, half = frame.width, frame.height, frame.rail_half
    shapes = {
        "boundary": Shape("prBoundary", 0, 0, width, height),
        "VSS":      Shape(frame.rail_layer, 0, frame.vss - half, width, frame.vss + half),
        "VDD":      Shape(frame.rail_layer, 0, frame.vdd - half, width, frame.vdd + half),
        "NWell":    Shape("NWell", -frame.nwell_beyond, frame.nwell[0], width + frame.nwell_beyond, frame.nwell[1]),
        "pSD":      Shape("pSD", -frame.psd_beyond, frame.psd[0], width + frame.psd_beyond, frame.psd[1]),
        "pSD rail": Shape("pSD", -frame.psd_beyond, frame.psd_rail[0], width + frame.psd_beyond, frame.psd_rail[1]),
    }

    # Tap pairs
    if kind == "tap":
        tie = frame.tie_half
        for side, x in (("left", 0), ("right", width - frame.tap_width)):
            shapes[f"{side} NWell tie"] = Shape("Activ", x, frame.vdd - tie, x + frame.tap_width, frame.vdd + tie)
            shapes[f"{side} substrate tie"] = Shape("Activ", x, frame.vss - tie, x + frame.tap_width,
                                                    frame.vss + tie)
        return shapes

    # Straps, the outer ones as near the sides as cells put them
    strap, reach = frame.rules["M1.a"], 1.0
    for index, x in enumerate((STRAP_CLEARANCE, width / 2, width - STRAP_CLEARANCE - strap)):
        shapes[f"VSS strap {index}"] = Shape(frame.rail_layer, x, frame.vss + half, x + strap, frame.vss + reach)
        shapes[f"VDD strap {index}"] = Shape(frame.rail_layer, x, frame.vdd - reach, x + strap, frame.vdd - half)

    # Pin strips
    space = frame.rules["M2.b"] / 2
    for name, offset in frame.offsets.items():
        shapes[f"pin {name}"] = Shape("Metal2", offset - frame.pin_width / 2, space,
                                      offset + frame.pin_width / 2, height - space, label=f"{name}{bit}")
    return shapes


def stack(frame, rows=2):
    """Rows of columns; bits are numbered along each row and then up the stack."""
    cells, bit = [], 0
    for _ in range(rows):
        line = []
        for kind in KINDS:
            line.append(column(frame, kind, bit))
            bit += kind == "bit"
        cells.append(line)
    return cells


def write(frame, cells, path):
    """The top cell places every column cell, mirroring odd rows, and draws the pins itself."""
    rules = frame.rules
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = gdstk.Cell("slice")
    left, bottom = ORIGIN
    for row, line in enumerate(cells):
        mirrored = row % 2 == 1
        base = bottom + (row + 1) * frame.height if mirrored else bottom + row * frame.height
        for index, shapes in enumerate(line):
            x = left + index * frame.width
            cell = gdstk.Cell(f"r{row}c{index}")
            for shape in shapes.values():
                if shape.label is None:
                    number, datatype = rules.layer(shape.layer)
                    cell.add(gdstk.rectangle((shape.x0, shape.y0), (shape.x1, shape.y1),
                                             layer=number, datatype=datatype))
                    continue
                y0, y1 = sorted((base - shape.y0, base - shape.y1) if mirrored
                                else (base + shape.y0, base + shape.y1))
                corners = ((x + shape.x0, y0), (x + shape.x1, y1))
                for layer in (shape.layer, f"{shape.layer}.pin"):
                    number, datatype = rules.layer(layer)
                    top.add(gdstk.rectangle(*corners, layer=number, datatype=datatype))
                number, texttype = rules.layer(f"{shape.layer}.text")
                top.add(gdstk.Label(shape.label, (x + (shape.x0 + shape.x1) / 2, (y0 + y1) / 2),
                                    layer=number, texttype=texttype))
            library.add(cell)
            top.add(gdstk.Reference(cell, (x, base), x_reflection=mirrored))
    library.add(top)
    library.write_gds(str(path))
    return path


# ------------------------------------------------------------------------------
# Damage
# ------------------------------------------------------------------------------

def move(cells, row, index, key, low=0.0, high=0.0, left=0.0, right=0.0):
    """Move the edges of one shape; low and high are in the slice's y, also in a mirrored row."""
    shape = cells[row][index][key]
    shape.x0 += left
    shape.x1 += right
    if row % 2:
        shape.y0, shape.y1 = shape.y0 - high, shape.y1 - low
    else:
        shape.y0, shape.y1 = shape.y0 + low, shape.y1 + high


def stretch(cells, row, index, width, amount):
    """Move every right edge at or past a column's right side, so the column grows or shrinks."""
    for shape in cells[row][index].values():
        if shape.x1 >= width - 1e-9:
            shape.x1 += amount


def place_tap(cells, row, index, side, x):
    """Put one tap pair of a tap column at x, from the column's left side."""
    for tie in ("NWell tie", "substrate tie"):
        shape = cells[row][index][f"{side} {tie}"]
        shape.x1 = x + (shape.x1 - shape.x0)
        shape.x0 = x


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

# name -> (verdict, rule, rows, edit), verdict "pass", "fail" naming the rule, or
# "error" for a slice that cannot be judged
CASES = {}
PINS  = list(load_pitch(PITCH)["pin_tracks"]["offsets"])


def case(name, verdict, rule=None, rows=2):
    def register(edit):
        CASES[name] = (verdict, rule, rows, edit)
        return edit
    return register


@case("clean", "pass")
def clean(frame, cells):
    pass


@case("clean_row", "pass", rows=1)
def clean_row(frame, cells):
    pass


def edge_cases():
    """Each rail and band edge one grid step past the contract in an inner column."""
    rails = {"up": (1, 1), "down": (-1, -1), "wide": (-1, 1), "narrow": (1, -1)}

    # Both rows' pieces of the shared VDD rail move together
    for supply, rows_of in (("VSS", (0,)), ("VDD", (0, 1))):
        for how, (low, high) in rails.items():
            def edit(frame, cells, supply=supply, rows_of=rows_of, low=low, high=high):
                for row in rows_of:
                    move(cells, row, INNER, supply, low * frame.step, high * frame.step)
            case(f"{supply.lower()}_{how}", "fail", "rails")(edit)

    # The NWell top edge lies inside the mirrored row's NWell in a stack, so those two
    # cases are single rows
    bands = (("nwell_low", "NWell", 0, 2), ("nwell_high", "NWell", 1, 1),
             ("psd_low", "pSD", 0, 2), ("psd_high", "pSD", 1, 2),
             ("psd_rail_low", "pSD rail", 0, 2), ("psd_rail_high", "pSD rail", 1, 2))
    for name, key, edge, rows in bands:
        for how, sign in (("up", 1), ("down", -1)):
            def edit(frame, cells, key=key, edge=edge, sign=sign):
                amount = sign * frame.step
                move(cells, 0, INNER, key, low=amount if edge == 0 else 0, high=amount if edge == 1 else 0)
            case(f"{name}_{how}", "fail", "wells", rows)(edit)


def pin_cases():
    """Each pin strip one grid step left and right of its track."""
    for name in PINS:
        for how, sign in (("left", -1), ("right", 1)):
            def edit(frame, cells, name=name, sign=sign):
                move(cells, 0, BITS[0], f"pin {name}", left=sign * frame.step, right=sign * frame.step)
            case(f"pin_{name.lower()}_{how}", "fail", "pins")(edit)


edge_cases()
pin_cases()


@case("nwell_gap", "fail", "wells")
def nwell_gap(frame, cells):
    move(cells, 0, INNER - 1, "NWell", right=-frame.nwell_beyond)
    move(cells, 0, INNER, "NWell", left=frame.nwell_beyond + frame.step)


@case("psd_gap", "fail", "wells")
def psd_gap(frame, cells):
    move(cells, 0, INNER, "pSD", right=-frame.psd_beyond)
    move(cells, 0, INNER + 1, "pSD", left=frame.psd_beyond + frame.step)


@case("vss_gap", "fail", "rails")
def vss_gap(frame, cells):
    move(cells, 0, INNER, "VSS", left=frame.step)


@case("upper_row", "fail", "rails")
def upper_row(frame, cells):
    move(cells, 1, INNER, "VSS", frame.step, frame.step)


@case("width_wide", "fail", "width")
def width_wide(frame, cells):
    stretch(cells, 0, len(KINDS) - 1, frame.width, frame.step)


@case("width_narrow", "fail", "width")
def width_narrow(frame, cells):
    stretch(cells, 0, len(KINDS) - 1, frame.width, -frame.step)


@case("height_tall", "fail", "height")
def height_tall(frame, cells):
    move(cells, 1, 0, "boundary", high=frame.step)


@case("pin_unknown", "fail", "pins")
def pin_unknown(frame, cells):
    cells[0][BITS[0]][f"pin {PINS[0]}"].label = "E0"


@case("pin_wide", "fail", "pins")
def pin_wide(frame, cells):
    move(cells, 0, BITS[0], f"pin {PINS[0]}", left=-frame.step, right=frame.step)


@case("pin_narrow", "fail", "pins")
def pin_narrow(frame, cells):
    move(cells, 0, BITS[0], f"pin {PINS[0]}", left=frame.step, right=-frame.step)


# The right tap pair of column 0 moves to tap_span.gap, or one step more, short of
# the left tap pair of column 2
@case("tap_gap", "fail", "taps")
def tap_gap(frame, cells):
    place_tap(cells, 0, 0, "right", 2 * frame.width - frame.gap - frame.step - frame.tap_width)


@case("tap_gap_limit", "pass")
def tap_gap_limit(frame, cells):
    place_tap(cells, 0, 0, "right", 2 * frame.width - frame.gap - frame.tap_width)


@case("tap_end", "fail", "taps")
def tap_end(frame, cells):
    place_tap(cells, 0, 0, "left", frame.end + frame.step)


@case("tap_end_limit", "pass")
def tap_end_limit(frame, cells):
    place_tap(cells, 0, 0, "left", frame.end)


@case("no_tap", "fail", "taps")
def no_tap(frame, cells):
    for shapes in cells[0]:
        for key in [key for key in shapes if key.endswith(" tie")]:
            del shapes[key]


@case("pins_larger_left", "fail", "pins")
def pins_larger_left(frame, cells):
    move(cells, 0, BITS[0], f"pin {PINS[0]}", left=2 * frame.step, right=2 * frame.step)
    move(cells, 0, BITS[1], f"pin {PINS[0]}", left=frame.step, right=frame.step)


@case("pins_larger_right", "fail", "pins")
def pins_larger_right(frame, cells):
    move(cells, 0, BITS[0], f"pin {PINS[0]}", left=frame.step, right=frame.step)
    move(cells, 0, BITS[1], f"pin {PINS[0]}", left=2 * frame.step, right=2 * frame.step)


@case("no_rails", "error")
def no_rails(frame, cells):
    for line in cells:
        for shapes in line:
            for key in [key for key, shape in shapes.items() if shape.layer == frame.rail_layer]:
                del shapes[key]


def draw(name, path, frame=None):
    """Write one case to path."""
    frame = frame or Frame()
    _, _, rows, edit = CASES[name]
    cells = stack(frame, rows)
    edit(frame, cells)
    return write(frame, cells, path)


def main(folder):
    frame = Frame()
    out = Path(folder)
    out.mkdir(parents=True, exist_ok=True)
    for name in CASES:
        draw(name, out / f"{name}.gds", frame)
    print(f"pitch_cases: {len(CASES)} cases written to {out}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/pitch_cases")
