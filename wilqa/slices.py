# ==============================================================================
# slices.py : slices of bit and service columns, with CDL, LEF and Verilog
# ==============================================================================

import re
from pathlib import Path

import gdstk
import yaml

from wilqa.draw.canvas import Canvas
from wilqa.draw.row import RowPlan, load_pitch
from wilqa.errors import InputError
from wilqa.lef import read_pininfo

TAP = "tapend_1"
FILLS = ("fill_2", "fill_1")   # widest first
SUPPLIES = ("VDD", "VSS")
DECLARATIONS = {"I": "input", "O": "output", "B": "inout"}
KINDS = ("bit", "service")
CELL_NAME = re.compile(r"[a-z][a-z0-9_]*_[0-9]+")


def load_slice(path):
    """A slice description: name, bit cell and column kinds from left to right."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: slice description not found")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise InputError(f"{path}: not valid YAML ({error})") from None
    if not isinstance(data, dict):
        raise InputError(f"{path}: not a mapping")
    for key in ("name", "bit", "columns"):
        if key not in data:
            raise InputError(f"{path}: key {key} is missing")
    if not isinstance(data["bit"], str) or not CELL_NAME.fullmatch(data["bit"]):
        raise InputError(f"{path}: bit {data['bit']!r} is not a cell name")
    columns = data["columns"]
    if not isinstance(columns, list) or not columns or any(kind not in KINDS for kind in columns):
        raise InputError(f"{path}: columns must be a list of {' and '.join(KINDS)}")
    if data["name"] != path.stem:
        raise InputError(f"{path}: name {data['name']} differs from the file name")
    return data


def contract(pitch_path):
    pitch = load_pitch(pitch_path)
    for key in ("bit_pitch", "bit_offset", "pin_tracks", "tap_span"):
        if key not in pitch:
            raise InputError(f"{pitch_path}: key {key} is missing")
    return pitch


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def fill_run(sites):
    """Fill cells for a run of sites, the widest first."""
    cells = []
    for name in FILLS:
        width = int(name.split("_")[1])
        while sites >= width:
            cells.append(name)
            sites -= width
    return cells


def placements(description, pitch, widths):
    """(cell, x, column kind, column index) of every instance, column by column."""
    site = pitch["site"]["width"]
    column_sites = pitch["bit_pitch"]["sites"]
    bit = description["bit"]
    kinds = description["columns"]
    placed = []
    for index, kind in enumerate(kinds):
        left = index * column_sites
        if kind == "bit":
            offset = round(pitch["bit_offset"]["value"] / site)
            if offset + widths[bit] > column_sites:
                raise InputError(f"{bit} ({widths[bit]} sites) does not fit a {column_sites}-site column")
            run = fill_run(offset) + [bit] + fill_run(column_sites - offset - widths[bit])
        else:
            # Taps stand at the edges that face bit columns, so every active lies within
            # one bit column of a tie, and at the slice's ends, so each row ends on a tap
            left_tap = index == 0 or kinds[index - 1] == "bit"
            right_tap = index + 1 == len(kinds) or kinds[index + 1] == "bit"
            inner = column_sites - widths[TAP] * (left_tap + right_tap)
            run = [TAP] * left_tap + fill_run(inner) + [TAP] * right_tap
        x = left
        for name in run:
            placed.append((name, round(x * site, 4), kind, index))
            x += widths[name]
        if x != left + column_sites:
            raise InputError(f"column {index} ({kind}) fills {x - left} of {column_sites} sites")
    return placed


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def draw_slice(description, rules, pitch_path, canvases, sites):
    """The slice's top cell over the cells' own canvases, with its Metal2 pins."""
    pitch = contract(pitch_path)
    plan = RowPlan(rules, pitch_path=pitch_path)
    name = description["name"]
    bit = description["bit"]
    for needed in (bit, TAP) + FILLS:
        if needed not in canvases:
            raise InputError(f"{name}: cell {needed} is not drawn")
    top = Canvas(name, rules)
    placed = placements(description, pitch, sites)
    for cell, x, _, _ in placed:
        top.cell.add(gdstk.Reference(canvases[cell].cell, (x, 0)))

    # Frame and rail pins over the whole slice
    width = round(len(description["columns"]) * pitch["bit_pitch"]["value"], 4)
    half = plan.rail_width / 2
    top.rect("prBoundary", 0, 0, width, plan.height)
    top.label("Metal1", "VSS", 0, -half, width, half)
    top.label("Metal1", "VDD", 0, plan.height - half, width, plan.height + half)

    # Bit pins: Via1 at each window's middle, and a Metal2 strip to M2.b / 2 short of the row edge
    tracks = pitch["pin_tracks"]
    strip = tracks["width"]
    via = rules["V1.a"]
    m1_w, m1_h = plan.via_m1
    pad = via / 2 + rules["M2.c1"]
    edge = rules["M2.b"] / 2
    windows = canvases[bit].windows
    bits = [(x, index) for cell, x, kind, index in placed if cell == bit]
    for number, (x, _) in enumerate(bits):
        for pin, (pin_x, w0, w1) in windows.items():
            offset = tracks["offsets"].get(pin)
            if offset is None:
                raise InputError(f"{name}: pin {pin} of {bit} has no track in pin_tracks")
            column_left = x - pitch["bit_offset"]["value"]
            if abs(x + pin_x - (column_left + offset)) > 1e-6:
                raise InputError(f"{name}: {bit} puts {pin} at {pin_x + pitch['bit_offset']['value']:.3f} um "
                                 f"in its column, pin_tracks says {offset}")
            centre_x = column_left + offset
            centre_y = round((w0 + w1) / 2 / rules.grid) * rules.grid
            top.box("Via1", centre_x, centre_y, via, via)
            top.box("Metal1", centre_x, centre_y, m1_w, m1_h)
            if centre_y > plan.height / 2:
                y0, y1 = w0 - pad, plan.height - edge
            else:
                y0, y1 = edge, w1 + pad
            label = f"{pin}{number}"
            top.rect("Metal2", centre_x - strip / 2, y0, centre_x + strip / 2, y1, net=label)
            top.label("Metal2", label, centre_x - strip / 2, y0, centre_x + strip / 2, y1)
    return top, placed


def bit_ports(description, cells_dir):
    """Pin directions and signal pins of the bit cell, its count of bits, and the
    slice's signal ports (D0, CK0, Q0, D1 ...) in order."""
    bit = description["bit"]
    directions = read_pininfo(Path(cells_dir) / bit / f"{bit}.cdl", bit)
    signals = [pin for pin in directions if pin not in SUPPLIES]
    bits = sum(1 for kind in description["columns"] if kind == "bit")
    return directions, signals, bits, [f"{pin}{number}" for number in range(bits) for pin in signals]


def write_slice(description, placed, cells_dir, path):
    """The slice's CDL from its description and the cells' own CDL, never from the layout."""
    name = description["name"]
    bit = description["bit"]
    directions, signals, bits, names = bit_ports(description, cells_dir)
    ports = names + list(SUPPLIES)
    info = " ".join(f"{pin}{number}:{directions[pin][0]}" for number in range(bits) for pin in signals)

    lines = ["* " + "=" * 78,
             f"* {name}.cdl : slice of {bits} {bit} bits, written by wilqa build from "
             f"slices/{name}.yaml",
             "* " + "=" * 78, ""]
    orders = {}
    for cell, _, _, _ in placed:
        if cell not in orders:
            schematic = Path(cells_dir) / cell / f"{cell}.cdl"
            orders[cell] = list(read_pininfo(schematic, cell))
            lines += [line for line in schematic.read_text().splitlines()
                      if line and not line.startswith("* ===")]
            lines.append("")
    lines += [f".SUBCKT {name} {' '.join(ports)}", f"*.PININFO {info} VDD:B VSS:B"]
    number = 0
    for index, (cell, _, _, _) in enumerate(placed):
        nets = [pin if pin in SUPPLIES else f"{pin}{number}" for pin in orders[cell]]
        if cell == bit:
            number += 1
        lines.append(f"X{index} {' '.join(nets)} {cell}")
    lines += [f".ENDS {name}", ""]
    Path(path).write_text("\n".join(lines))
    return path


# ------------------------------------------------------------------------------
# Verilog
# ------------------------------------------------------------------------------

def module_ports(path, cell):
    """Port names of one module in a Verilog file, in their order."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{cell}: Verilog model {path} not found")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", path.read_text(), flags=re.S)
    header = re.search(rf"\bmodule\s+{re.escape(cell)}\s*\(([^)]*)\)\s*;", text)
    if header is None:
        raise InputError(f"{path}: no module {cell}")
    return [word.strip() for word in header.group(1).split(",") if word.strip()]


def write_slice_verilog(description, cells_dir, verilog_dir, path):
    """The slice's Verilog model, one instance of the bit cell's own model in each bit column."""
    name = description["name"]
    bit = description["bit"]
    directions, signals, bits, names = bit_ports(description, cells_dir)
    ports = module_ports(Path(verilog_dir) / f"{bit}.v", bit)
    if not signals or sorted(ports) != sorted(signals):
        raise InputError(f"{name}: {bit}.v has ports {' '.join(ports)}, "
                         f"its CDL has {' '.join(signals)}")
    if not bits:
        raise InputError(f"{name}: no column of kind bit")

    # Bit cells carry their own delays and checks, so the slice adds none
    rule = "=" * 77
    lines = [f"// {rule}",
             f"// {name}.v : model of the slice {name} from slices/{name}.yaml",
             "// Generated by wilqa build from the slice description; do not edit.",
             f"// {rule}",
             "",
             "`timescale 1ns/1ps",
             f"module {name} ({', '.join(names)});"]
    width = max(len(DECLARATIONS[directions[pin][0]]) for pin in signals)
    lines += [f"  {DECLARATIONS[directions[pin][0]]:<{width}} {pin}{number};"
              for number in range(bits) for pin in signals]
    lines.append("")
    for number in range(bits):
        links = ", ".join(f".{pin}({pin}{number})" for pin in ports)
        lines.append(f"  {bit} bit{number} ({links});")
    lines += ["endmodule", ""]
    Path(path).write_text("\n".join(lines))
    return path


def slice_names(slices_dir):
    return sorted(path.stem for path in Path(slices_dir).glob("*.yaml") if path.stem != "pitch")
