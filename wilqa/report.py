# ==============================================================================
# report.py : flip-flop and latch figures beside the kit cells
# ==============================================================================

import math
import os
import re
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

import yaml
from liberty.parser import LibertyParser, LibertyParserError

from wilqa.char.latch import GLITCH
from wilqa.char.spice import MAX_STEP
from wilqa.char.tables import AGREE, CAPACITANCE_SLEW, FIGURE_FLOOR, FIRST_LEAD, PUSHOUT
from wilqa.char.verilog import array, literal, plain, read_cell, worst
from wilqa.errors import InputError

ROOT = Path(__file__).resolve().parent.parent

LIBERTIES   = (ROOT / "lib" / "wilqa_typ_1p20V_25C.lib", ROOT / "lib" / "wilqa_slow_1p08V_125C.lib")
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_CELLS   = {"ff": ("sg13g2_dfrbp_1", "sg13g2_dfrbpq_1"), "latch": ("sg13g2_dlhq_1",)}
KIT_LEF     = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
LEFS        = ROOT / "lef"
CAPACITANCE_CHECK = ROOT / "doc" / "capacitance_check.yaml"

# Antenna figures by hand calculation from the CDL widths and lengths, in um2
HAND_CHECKS = (
    ("tgdff_1", "CK", "ANTENNAGATEAREA", 0.1378,
     "CK drives the gates of MN_ckn (W 0.42 um) and MP_ckn (W 0.64 um), both of "
     "L 0.13 um, so its gate area is (0.42 + 0.64) x 0.13 = 0.1378 um2."),
    ("tgdff_1", "D", "ANTENNADIFFAREA", 0.378,
     "D reaches no gate. It lands on the source and drain of the master transmission "
     "gate, MN_tgm and MP_tgm (W 0.42 um each), in the first slot of their strip, whose "
     "active is as tall as they are. That diffusion runs from the Activ edge to the "
     "contact centre (Cnt.a / 2 + Cnt.c = 0.15 um), on to the gate centre (0.365 um), and "
     "back by half the gate length (0.065 um), 0.45 um in all, so its area is "
     "(0.42 + 0.42) x 0.45 = 0.378 um2."),
)

# Reading points in ns and pF
SLEW            = 0.0966
LOAD            = 0.0234
CONSTRAINT_SLEW = 0.0186

# A second-method record agrees with the Liberty file when its figures over the ramp do
RECORD_MATCH = 1e-3

# Scale to ps, fF and pW
TIME_UNITS    = {"1ns": 1000.0, "100ps": 100.0, "10ps": 10.0, "1ps": 1.0}
LOAD_UNITS    = {"pf": 1000.0, "ff": 1.0}
LEAKAGE_UNITS = {"1mW": 1e9, "100uW": 1e8, "10uW": 1e7, "1uW": 1e6, "100nW": 1e5,
                 "10nW": 1e4, "1nW": 1e3, "100pW": 100.0, "10pW": 10.0, "1pW": 1.0}

AXES = {
    "delay":      ("input_net_transition", "total_output_net_capacitance"),
    "constraint": ("constrained_pin_transition", "related_pin_transition"),
}

KINDS   = {"ff": "flip-flop", "latch": "latch"}
PLURALS = {"ff": "flip-flops", "latch": "latches"}
TITLES  = {"ff": "Flip-Flop", "latch": "Latch"}

ROWS = {
    "ff": (
        # key            label                               unit   places
        ("area",         "area",                             "µm²", 2),
        ("capacitance",  "clock pin capacitance",            "fF",  2),
        ("rise",         "clock to Q delay, rise",           "ps",  1),
        ("fall",         "clock to Q delay, fall",           "ps",  1),
        ("setup",        "setup, larger of rise and fall",   "ps",  1),
        ("hold",         "hold, larger of rise and fall",    "ps",  1),
        ("leakage",      "leakage (cell_leakage_power)",     "pW",  0),
    ),
    "latch": (
        ("area",         "area",                             "µm²", 2),
        ("capacitance",  "enable pin capacitance",           "fF",  2),
        ("rise",         "enable to Q delay, rise",          "ps",  1),
        ("fall",         "enable to Q delay, fall",          "ps",  1),
        ("through_rise", "data to Q delay, rise",            "ps",  1),
        ("through_fall", "data to Q delay, fall",            "ps",  1),
        ("setup",        "setup, larger of rise and fall",   "ps",  1),
        ("hold",         "hold, larger of rise and fall",    "ps",  1),
        ("leakage",      "leakage (cell_leakage_power)",     "pW",  0),
    ),
}


# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

def number(value, where):
    try:
        result = float(plain(value))
    except ValueError:
        raise InputError(f"{where} is not a number") from None
    if not math.isfinite(result):
        raise InputError(f"{where} is not a finite number")
    return result


def formatted(value, places):
    text = f"{value:.{places}f}"
    return text[1:] if text.startswith("-") and float(text) == 0 else text


def shown(path):
    """Path as the page gives it: in the tree, under $PDK_ROOT, or its bare name."""
    path = Path(path).absolute()
    if path.is_relative_to(ROOT):
        return path.relative_to(ROOT).as_posix()
    kit = os.environ.get("PDK_ROOT")
    if kit and path.is_relative_to(Path(kit).absolute()):
        return "$PDK_ROOT/" + path.relative_to(Path(kit).absolute()).as_posix()
    return path.name


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def bracket(index, point, name):
    """Lower neighbour of point on an ascending index, and the fraction beyond it."""
    if any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise ValueError(f"{name} is not ascending")
    for position, value in enumerate(index):
        if math.isclose(value, point, rel_tol=1e-9, abs_tol=1e-12):
            return position, 0.0
    if not index[0] < point < index[-1]:
        raise ValueError(f"{point:g} lies outside {name} ({index[0]:g} to {index[-1]:g})")
    position = max(candidate for candidate in range(len(index) - 1) if index[candidate] < point)
    return position, (point - index[position]) / (index[position + 1] - index[position])


def bilinear(first, second, values, point):
    """Table value at point (index_1, index_2), and the entry or span it was read from."""
    row, across = bracket(first, point[0], "index_1")
    column, down = bracket(second, point[1], "index_2")
    rows = [(row, 1 - across)] + ([(row + 1, across)] if across else [])
    columns = [(column, 1 - down)] + ([(column + 1, down)] if down else [])
    value = sum(values[r][c] * weight * share for r, weight in rows for c, share in columns)
    if not across and not down:
        return value, f"entry [{row}][{column}]"

    def span(name, position, fraction):
        return f"{name}[{position}]" if not fraction else f"{name}[{position}] to [{position + 1}]"

    return value, ("interpolated bilinearly within "
                   f"{span('index_1', row, across)} and {span('index_2', column, down)}")


def nearest(first, second, values, point):
    """Entry whose indices lie nearest point, and its indices."""
    row = min(range(len(first)), key=lambda position: abs(first[position] - point[0]))
    column = min(range(len(second)), key=lambda position: abs(second[position] - point[1]))
    return values[row][column], (row, column), (first[row], second[column])


# ------------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------------

class Library:
    """Units and table templates of one Liberty file; its cells are read on demand."""

    def __init__(self, path):
        self.path = Path(path)
        self.shown = shown(self.path)
        if not self.path.is_file():
            raise InputError(f"{self.path}: Liberty file not found")

        # Header only, because read_cell returns the cell group alone
        parser = LibertyParser()
        parser.set_cell_name_filter(lambda name: False)
        try:
            header = parser.parse_liberty(self.path.read_text())
        except (LibertyParserError, UnicodeDecodeError) as error:
            raise InputError(f"{self.path}: not readable as Liberty ({error})") from None
        self.name = plain(header.args[0]) if header.args else self.path.stem

        # Units
        time = self.unit(header, "time_unit", TIME_UNITS)
        leakage = self.unit(header, "leakage_power_unit", LEAKAGE_UNITS)
        load = header.get("capacitive_load_unit")
        if not isinstance(load, list) or len(load) != 2 or plain(load[1]).lower() not in LOAD_UNITS:
            raise InputError(f"{self.path}: capacitive_load_unit missing or not (N, pf|ff)")
        load = number(load[0], f"{self.path}: capacitive_load_unit") * \
               LOAD_UNITS[plain(load[1]).lower()]
        self.scale = {"time": time, "load": load, "leakage": leakage}

        # Templates
        self.templates = {}
        for template in header.get_groups("lu_table_template"):
            variables = tuple(plain(template.get(f"variable_{axis}", "")) for axis in (1, 2))
            self.templates[plain(template.args[0])] = variables
        self.groups = None

    def unit(self, header, key, units):
        value = header.get(key)
        if value is None or plain(value) not in units:
            raise InputError(f"{self.path}: {key} missing or not one of {', '.join(units)}")
        return units[plain(value)]

    def cells(self):
        """Every cell group by name, parsed once and kept."""
        if self.groups is None:
            try:
                whole = LibertyParser().parse_liberty(self.path.read_text())
            except (LibertyParserError, UnicodeDecodeError) as error:
                raise InputError(f"{self.path}: not readable as Liberty ({error})") from None
            groups = {}
            for group in whole.get_groups("cell"):
                name = plain(group.args[0]) if group.args else ""
                if not name or name in groups:
                    raise InputError(f"{self.path}: cell group {name!r} is unnamed or repeated")
                groups[name] = group
            self.groups = groups
        return self.groups

    def cell(self, name):
        # The kit Liberty is large, so a kit cell is parsed alone unless cells() has run
        if self.groups is None:
            return read_cell(self.path, name)
        if name not in self.groups:
            raise InputError(f"{self.path}: 0 cell groups named {name}, expected one")
        return self.groups[name]

    def table(self, timing, key, kind, where):
        """Indices and values of one two-index table, and whether its axes are swapped."""
        tables = timing.get_groups(key)
        if len(tables) != 1:
            raise InputError(f"{where}: {'no' if not tables else 'more than one'} {key} table")
        group = tables[0]
        where = f"{where}: {key}"
        template = plain(group.args[0]) if group.args else ""
        variables = self.templates.get(template)
        if variables is None:
            raise InputError(f"{where}: template {template!r} is not in the library")
        if variables not in (AXES[kind], AXES[kind][::-1]):
            raise InputError(f"{where}: template {template} has variables "
                             f"{', '.join(variables)}, expected {', '.join(AXES[kind])}")
        first = array(group, "index_1", where)[0]
        second = array(group, "index_2", where)[0]
        values = array(group, "values", where)
        if len(values) != len(first) or any(len(row) != len(second) for row in values):
            raise InputError(f"{where}: shape does not match its indices")
        return first, second, values, variables != AXES[kind]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

@dataclass
class Figures:
    """One column of the page: a flip-flop or latch as one Liberty file gives it."""

    cell:     str
    library:  Library
    kit:      bool
    kind:     str = ""
    clock:    str = ""
    inverted: bool = False
    data:     str = ""
    edge:     str = ""
    closing:  str = ""
    output:   str = ""
    values:   dict = field(default_factory=dict)
    delay:    dict = field(default_factory=dict)
    checks:   dict = field(default_factory=dict)
    features: list = field(default_factory=list)

    @property
    def enable(self):
        return f"!{self.clock}" if self.inverted else self.clock

    def line(self):
        values = self.values
        parts = [f"{values['area']:.2f} um2", f"{self.clock} {values['capacitance']:.2f} fF"]
        if self.kind == "latch":
            parts += [f"opens on {self.edge} {self.clock}",
                      f"enable rise {formatted(values['rise'], 1)} ps",
                      f"enable fall {formatted(values['fall'], 1)} ps",
                      f"data rise {formatted(values['through_rise'], 1)} ps",
                      f"data fall {formatted(values['through_fall'], 1)} ps"]
        else:
            parts += [f"rise {formatted(values['rise'], 1)} ps",
                      f"fall {formatted(values['fall'], 1)} ps"]
        parts += [f"setup {formatted(values['setup'], 1)} ps",
                  f"hold {formatted(values['hold'], 1)} ps",
                  f"leakage {formatted(values['leakage'], 0)} pW"]
        return f"{self.cell} ({self.library.path.name}): " + ", ".join(parts)


def single(items, what, where):
    if len(items) != 1:
        raise InputError(f"{where}: {len(items)} {what}, expected one")
    return items[0]


def state_kind(group, where):
    """ff or latch by the state group of a cell, or None for a cell with neither."""
    kinds = [kind for kind in KINDS if group.get_groups(kind)]
    if len(kinds) > 1:
        raise InputError(f"{where}: both an ff and a latch group")
    return kinds[0] if kinds else None


def arc(pin, related, timing_type, where):
    """The one timing group of pin from related with this timing_type, and where it is."""
    where = f"{where}: pin {plain(pin.args[0])}: {timing_type} arc from {related}"
    arcs = [timing for timing in pin.get_groups("timing")
            if plain(timing.get("related_pin", "")) == related
            and plain(timing.get("timing_type", "combinational")) == timing_type]
    return single(arcs, "arcs", where), where


def delays(library, timing, where, keys, result, name):
    """cell_rise and cell_fall of one arc at the delay reading point, into keys."""
    time, load = library.scale["time"], library.scale["load"]
    point = (SLEW * 1000.0 / time, LOAD * 1000.0 / load)
    for key, table in zip(keys, ("cell_rise", "cell_fall")):
        first, second, values, swapped = library.table(timing, table, "delay", where)
        try:
            value, entry = bilinear(first, second, values, point[::-1] if swapped else point)
        except ValueError as error:
            raise InputError(f"{where}: {table}: {error}") from None
        result.values[key] = value * time
        result.delay[f"{name} {table}"] = entry


def constraints(library, pin, clock, edge, result, where):
    """Setup and hold of pin against one edge of clock, the larger of rise and fall."""
    time = library.scale["time"]
    target = CONSTRAINT_SLEW * 1000.0 / time
    for check in ("setup", "hold"):
        timing, arc_where = arc(pin, clock, f"{check}_{edge}", where)
        limits = []
        for table in ("rise_constraint", "fall_constraint"):
            first, second, values, swapped = library.table(timing, table, "constraint", arc_where)
            value, (row, column), slews = nearest(first, second, values, (target, target))
            data_slew, clock_slew = slews[::-1] if swapped else slews
            limits.append(value)
            result.checks[f"{check} {table}"] = (f"entry [{row}][{column}]",
                                                 data_slew * time, clock_slew * time)
        result.values[check] = worst(*limits) * time


def figures(library, name, kit=False, kind=None):
    """Figures of one flip-flop or latch; any that is missing is an InputError."""
    group = library.cell(name)
    where = f"{library.path}: {name}"
    found = state_kind(group, where)
    if found is None:
        raise InputError(f"{where}: neither an ff nor a latch group")
    if kind and found != kind:
        raise InputError(f"{where}: {state_name(found)} where a {KINDS[kind]} was expected")
    result = Figures(name, library, kit, found)

    # Area and leakage
    for key, attribute in (("area", "area"), ("leakage", "cell_leakage_power")):
        value = group.get(attribute)
        if value is None:
            raise InputError(f"{where}: no {attribute}")
        result.values[key] = number(value, f"{where}: {attribute}")
    result.values["leakage"] *= library.scale["leakage"]

    # Pins and state
    pins = {plain(pin.args[0]): pin for pin in group.get_groups("pin")}
    state = single(group.get_groups(found), f"{found} groups", where)
    trigger, source = ("clocked_on", "next_state") if found == "ff" else ("enable", "data_in")
    for key in (trigger, source):
        if state.get(key) is None:
            raise InputError(f"{where}: {found} has no {key}")
    clock, polarity = literal(plain(state.get(trigger)), set(pins), f"{where}: {found} {trigger}")
    data, _ = literal(plain(state.get(source)), set(pins), f"{where}: {found} {source}")
    result.clock, result.data, result.inverted = clock, data, polarity == "negedge"
    edges = ("rising", "falling")
    result.edge, result.closing = edges[::-1] if result.inverted else edges
    outputs = [pin for pin in pins.values() if plain(pin.get("function", "")) == "IQ"]
    output = single(outputs, "output pins with function IQ", where)
    result.output = plain(output.args[0])

    for key in ("clear", "preset"):
        if state.get(key) is not None:
            pin, _ = literal(plain(state.get(key)), set(pins), f"{where}: {found} {key}")
            result.features.append(f"an asynchronous {'reset' if key == 'clear' else 'set'} ({pin})")
    for pin in pins.values():
        if plain(pin.get("function", "")) == "IQN":
            result.features.append(f"the inverted output {plain(pin.args[0])}")

    # Clock or enable pin capacitance
    role = "clock" if found == "ff" else "enable"
    capacitance = pins[clock].get("capacitance")
    if capacitance is None:
        raise InputError(f"{where}: no capacitance on {role} pin {clock}")
    result.values["capacitance"] = (number(capacitance, f"{where}: pin {clock}: capacitance")
                                    * library.scale["load"])

    # Delays
    timing, arc_where = arc(output, clock, f"{result.edge}_edge", where)
    delays(library, timing, arc_where, ("rise", "fall"), result, role)
    if found == "latch":
        timing, arc_where = arc(output, data, "combinational", where)
        delays(library, timing, arc_where, ("through_rise", "through_fall"), result, "data")

    # Setup and hold, against the closing edge of a latch
    checked = result.edge if found == "ff" else result.closing
    constraints(library, pins[data], clock, checked, result, where)
    return result


# ------------------------------------------------------------------------------
# Cells and sources
# ------------------------------------------------------------------------------

def sequential(libraries):
    """Flip-flops and latches by kind, in name order, checked alike in every library."""
    kinds = []
    for library in libraries:
        kinds.append({name: state_kind(group, f"{library.path}: {name}")
                      for name, group in library.cells().items()})
    first, *others = libraries
    for library, found in zip(others, kinds[1:]):
        for holder, lacker, names in ((first, library, set(kinds[0]) - set(found)),
                                      (library, first, set(found) - set(kinds[0]))):
            if names:
                raise InputError(f"{lacker.path}: lacks {', '.join(sorted(names))}, "
                                 f"which {holder.path} holds")
        for name in sorted(kinds[0]):
            if found[name] != kinds[0][name]:
                raise InputError(f"{name}: {state_name(kinds[0][name])} in {first.path} but "
                                 f"{state_name(found[name])} in {library.path}")
    return {kind: sorted(name for name, found in kinds[0].items() if found == kind)
            for kind in KINDS}


def state_name(kind):
    return f"an {kind} group" if kind == "ff" else f"a {kind} group" if kind else \
           "no ff or latch group"


def kit_liberty(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("PDK_ROOT is not set")
    return Path(root) / KIT_LIBERTY


def declared_cells(root=ROOT):
    """Cells whose cell.yaml gives an ff or a latch, which the page must hold."""
    names = []
    for path in sorted((Path(root) / "cells").glob("*/cell.yaml")):
        try:
            logic = (yaml.safe_load(path.read_text()) or {}).get("logic") or {}
        except (yaml.YAMLError, AttributeError):
            raise InputError(f"{path}: no readable logic table") from None
        if logic.get("kind") in KINDS:
            names.append(path.parent.name)
    return names


def collect(liberties=LIBERTIES, kit=None, kit_cells=KIT_CELLS, declared=()):
    """Columns of the page by kind: WILQA at the typical corner, the kit, WILQA at the others."""
    libraries = [Library(path) for path in liberties]
    cells = sequential(libraries)
    if not any(cells.values()):
        raise InputError(f"{libraries[0].path}: no cell with an ff or latch group")
    typical, *others = libraries
    kit = Library(kit or kit_liberty())
    found = {name for names in cells.values() for name in names}
    missing = sorted(set(declared) - found)
    if missing:
        raise InputError(f"{typical.path}: lacks {', '.join(missing)}, "
                         f"which cells/ declares as flip-flop or latch")
    columns = []
    for kind, names in cells.items():
        if not names:
            continue
        columns += [figures(typical, name) for name in names]
        columns += [figures(kit, name, kit=True, kind=kind) for name in kit_cells[kind]]
        for library in others:
            columns += [figures(library, name) for name in names]
    return columns


# ------------------------------------------------------------------------------
# Antenna figures
# ------------------------------------------------------------------------------

@dataclass
class AntennaPin:
    cell: str
    pin: str
    direction: str
    gate: float | None
    diffusion: float | None
    source: str


def antenna_pins(path, cells):
    """Signal pins of the named MACROs in a LEF file, with their antenna figures."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: LEF not found")
    text = path.read_text()
    found = []
    for cell in cells:
        macro = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$",
                          text, re.M | re.S)
        if macro is None:
            raise InputError(f"{path}: no MACRO {cell}")
        for pin, body in re.findall(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$",
                                    macro.group(1), re.M | re.S):
            use = re.search(r"^\s*USE\s+(\w+)", body, re.M)
            if use is None or use.group(1) in ("POWER", "GROUND"):
                continue
            direction = re.search(r"^\s*DIRECTION\s+(\w+)", body, re.M)
            gate = re.search(r"ANTENNAGATEAREA\s+([\d.]+)", body)
            diffusion = re.search(r"ANTENNADIFFAREA\s+([\d.]+)", body)
            found.append(AntennaPin(cell, pin, direction.group(1).lower() if direction else "",
                                    float(gate.group(1)) if gate else None,
                                    float(diffusion.group(1)) if diffusion else None,
                                    shown(path)))
    return found


def antenna(columns, lefs=LEFS, kit_lef=None):
    """Antenna figures of every cell on the page; raises when a hand check no longer holds."""
    own = list(dict.fromkeys(column.cell for column in columns if not column.kit))
    kit = list(dict.fromkeys(column.cell for column in columns if column.kit))
    pins = []
    for cell in own:
        pins += antenna_pins(Path(lefs) / f"{cell}.lef", [cell])
    if kit:
        if kit_lef is None:
            root = os.environ.get("PDK_ROOT")
            if not root:
                raise InputError("PDK_ROOT is not set")
            kit_lef = Path(root) / KIT_LEF
        pins += antenna_pins(kit_lef, kit)
    for pin in pins:
        if pin.gate is None and pin.diffusion is None:
            raise InputError(f"{pin.source}: pin {pin.pin} of {pin.cell} has no antenna figure")
    for cell, name, keyword, value, _ in HAND_CHECKS:
        if cell not in own:
            continue
        pin = next((pin for pin in pins if pin.cell == cell and pin.pin == name), None)
        written = None if pin is None else (pin.gate if keyword == "ANTENNAGATEAREA"
                                            else pin.diffusion)
        if written is None or abs(written - value) > 5e-5:
            raise InputError(f"{cell} {name}: {keyword} is {written} in its LEF, but the hand "
                             f"check gives {value}")
    return pins


def antenna_section(pins):
    lines = [
        "Every signal pin is a vertical Metal1 strip. At its top or bottom end it keeps a "
        "0.24 um stretch where the block router's Via1 can land, clear of the cell's own "
        "Metal2 and of the Via1 pads of other nets, so the router reaches it at every row "
        "position. ``tests/test_pin_access.py`` asks OpenROAD's ``pin_access``, on the "
        "ihp-sg13g2 platform's tracks, for the access points of every row cell at each of "
        "its 7 offsets against the Metal2 tracks, 8 offsets against the Metal1 tracks and 4 "
        "orientations.",
        "",
        "Every signal pin of the LEF abstracts carries the gate area and the diffusion "
        "area that its metal reaches, which the block router's antenna check and repair "
        "read. ``wilqa build`` computes them from the layout. An output carries its "
        "diffusion alone, as in the kit. The following table gives them beside the kit's "
        "cells, in um2.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 24 10 14 16 16",
        "",
        "   * - cell",
        "     - pin",
        "     - direction",
        "     - ANTENNAGATEAREA",
        "     - ANTENNADIFFAREA",
    ]
    for pin in pins:
        lines += [f"   * - ``{pin.cell}``", f"     - {pin.pin}", f"     - {pin.direction}",
                  f"     - {'' if pin.gate is None else f'{pin.gate:g}'}",
                  f"     - {'' if pin.diffusion is None else f'{pin.diffusion:g}'}"]
    cells = {pin.cell for pin in pins}
    checks = [working for cell, _, _, _, working in HAND_CHECKS if cell in cells]
    if checks:
        lines += ["", "Two figures of ``tgdff_1`` are checked with a hand calculation from "
                  "the widths and lengths of its CDL and from the rule table, apart from the "
                  "layout, and ``wilqa report`` stops if the LEF ever differs from them.", ""]
        for working in checks:
            lines += [working, ""]
    else:
        lines.append("")
    return lines


# ------------------------------------------------------------------------------
# Page
# ------------------------------------------------------------------------------

def quoted(names):
    names = [f"``{name}``" for name in names]
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def listed(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def grouped(columns, key):
    """Columns by the entry note they share, in column order."""
    groups = {}
    for column in columns:
        groups.setdefault(key(column), []).append(column)
    return groups


def label(column):
    return f"``{column.cell}`` in ``{column.library.path.name}``"


def kinds_of(columns):
    return [kind for kind in KINDS if any(column.kind == kind for column in columns)]


def of_kind(columns, kind):
    return [column for column in columns if column.kind == kind]


def behaviour(column):
    if column.kind == "ff":
        return (f"samples {column.data} on the {column.edge} edge of {column.clock} "
                f"and drives {column.output}")
    level = "low" if column.inverted else "high"
    return (f"passes {column.data} to {column.output} while {column.clock} is {level} "
            f"(enable {column.enable}). It opens on the {column.edge} edge of "
            f"{column.clock} and closes on the {column.closing} edge")


def described(columns, kind, section):
    """Paragraphs on the WILQA cells of one kind and the kit cells beside them."""
    noun = KINDS[kind]
    members = of_kind(columns, kind)
    own = {column.cell: column for column in members if not column.kit}
    kit = [column for column in members if column.kit]
    names = list(own)
    if len(names) == 1:
        text = f"WILQA contains one {noun}, ``{names[0]}``, which {behaviour(own[names[0]])}."
    else:
        text = f"WILQA contains the {PLURALS[kind]} {quoted(names)}. " + " ".join(
            f"``{name}`` {behaviour(own[name])}." for name in names)
    pronoun = "its" if len(names) == 1 else "their"
    kit_noun = PLURALS[kind] if len(kit) > 1 else noun
    text += (f" The table in section {section} gives {pronoun} figures beside those of the kit "
             f"{kit_noun} {quoted([column.cell for column in kit])}.")
    if kind == "latch":
        text += " " + " ".join(f"``{column.cell}`` {behaviour(column)}." for column in kit)
    lines = [text, ""]

    # Unlike cells
    sentences = [f"``{column.cell}`` has {listed(column.features)}."
                 for column in kit if column.features]
    if sentences:
        lines.append("Note that the kit cells carry functions that WILQA lacks. "
                     + " ".join(sentences))
        bare = [name for name, column in own.items() if not column.features]
        distinct = {feature for column in kit for feature in column.features}
        if bare:
            lacks = {1: "lacks it", 2: "has neither"}.get(len(distinct), "has none of these")
            lines[-1] += (f" {quoted(bare)} {lacks if len(bare) == 1 else 'each ' + lacks}, "
                          "so the area comparison is not like for like.")
        lines.append("")
    return lines


def design(columns, sections):
    lines = []
    for kind in kinds_of(columns):
        lines += described(columns, kind, sections[kind])
    typical = columns[0].library
    others = sorted({column.library.path.name for column in columns
                     if not column.kit and column.library.path != typical.path})
    text = "The comparison with the kit is made at the typical corner only."
    if others:
        count = sum(1 for column in columns if column.library.path.name in others)
        text += (f" The {'column' if count == 1 else 'columns'} read from {quoted(others)} "
                 f"{'gives' if count == 1 else 'give'} WILQA alone, without a kit counterpart.")
    return lines + [text, ""]


def figure_table(columns):
    kind = columns[0].kind
    width = 64 // max(1, len(columns))
    lines = [
        ".. list-table::",
        "   :header-rows: 2",
        f"   :widths: 28 8 {' '.join([str(width)] * len(columns))}",
        "",
        "   * - figure",
        "     - unit",
    ]
    lines += [f"     - ``{column.cell}``" for column in columns]
    heads = [("Liberty", lambda column: column.library.path.name)]
    if kind == "ff":
        heads.append(("clock pin", lambda column: column.clock))
    else:
        heads += [("enable", lambda column: column.enable),
                  ("opening edge", lambda column: f"{column.edge} {column.clock}"),
                  ("closing edge", lambda column: f"{column.closing} {column.clock}")]
    for name, value in heads:
        lines += [f"   * - {name}", "     -"]
        lines += [f"     - {value(column)}" for column in columns]
    for key, name, unit, places in ROWS[kind]:
        lines += [f"   * - {name}", f"     - {unit}"]
        lines += [f"     - {formatted(column.values[key], places)}" for column in columns]
    return lines + [""]


def conditions(columns):
    flops, latches = of_kind(columns, "ff"), of_kind(columns, "latch")
    sentences = []
    if flops:
        outputs = listed(list(dict.fromkeys(column.output for column in flops)))
        sentences.append(
            f"The clock to {outputs} delays of a flip-flop are read from the ``cell_rise`` and "
            f"``cell_fall`` tables of the arc from the clock pin to {outputs} on the sampling "
            "edge.")
    if latches:
        tables = "the same tables" if flops else "the ``cell_rise`` and ``cell_fall`` tables"
        sentences.append(
            f"The enable to Q delays of a latch are read from {tables} of the arc from the "
            "enable pin on the opening edge, and the data to Q delays from those of the "
            "combinational arc from the data pin, which Q follows while the latch is "
            "transparent.")
    sentences.append(f"Every delay is read at an input slew of {SLEW} ns and a load of "
                     f"{LOAD} pF.")
    lines = [" ".join(sentences)]
    groups = grouped(columns, lambda column: tuple(sorted(set(column.delay.values()))))
    if len(groups) == 1 and len(next(iter(groups))) == 1:
        entry = next(iter(groups))[0]
        if entry.startswith("entry"):
            lines[-1] += (f" This point is {entry} of every table read, counted from 0 as "
                          "[index_1][index_2], so no figure is interpolated.")
        else:
            lines[-1] += f" In every table read the figures are {entry}."
    else:
        for entries, members in groups.items():
            readings = [entry if entry.startswith("interpolated") else f"read at {entry}"
                        for entry in entries]
            lines[-1] += (f" For {listed([label(column) for column in members])} the figures "
                          f"are {listed(readings)}.")
    lines.append("")

    data = listed(list(dict.fromkeys(column.data for column in columns)))
    against = []
    if flops:
        against.append("the clock pin on the sampling edge of a flip-flop")
    if latches:
        against.append("the enable pin on the closing edge of a latch")
    lines.append(
        "Setup and hold are the larger of the ``rise_constraint`` and ``fall_constraint`` "
        f"values of the checks on the data pin ({data}) against {' and '.join(against)}, "
        f"taken at the entry whose data slew and clock slew lie nearest {CONSTRAINT_SLEW} ns.")

    def entries(column):
        return tuple(sorted(set(column.checks.values())))

    groups = grouped(columns, entries)
    for notes, members in groups.items():
        where = "every table read" if len(groups) == 1 else \
                f"the tables of {listed([label(column) for column in members])}"
        points = [f"{entry} (data slew {data / 1000:g} ns, clock slew {clock / 1000:g} ns)"
                  for entry, data, clock in notes]
        lines[-1] += f" In {where} this is {listed(points)}."

    searched = []
    if flops:
        searched.append("the setup and hold of a flip-flop")
    if latches:
        searched.append("the setup of a latch")
    lines += [
        "",
        f"``wilqa char`` finds {' and '.join(searched)} as the least data offset at which the delay "
        f"to Q grows by at most {PUSHOUT * 100:g} % over a reference run, whose data edge lies a lead "
        f"away from the clock edge. The lead starts at {FIRST_LEAD * 1e9:g} ns and doubles until every "
        f"reference at twice the lead agrees within {AGREE * 100:g} %, so each cell, corner and table "
        "takes its own."
        + (f" The hold of a latch is the least offset at which Q moves by at most {GLITCH * 100:g} % of "
           "the supply." if latches else "")
        + (" Each figure of a flip-flop must also hold with the capture pulse before its trial, "
           "the low phase after that pulse and the time that the data holds its level before a "
           f"hold trial all doubled, within {AGREE * 100:g} % or {FIGURE_FLOOR * 1e12:g} ps, or else with "
           f"its clock to Q within {AGREE * 100:g} %. A run that fails either check stops with exit "
           "status 2." if flops else " A run that fails this check stops with exit status 2."),
    ]
    if latches:
        lines += [
            "",
            "In the data to Q tables of a latch, D falls only once the gated clock (``ckg``) has closed "
            "behind the rise before it, one phase of the table point after that, and every fall "
            f"figure must agree within {AGREE * 100:g} % with a fall two phases after it, or ``wilqa "
            "char`` stops with exit status 2.",
        ]

    if flops and latches:
        capacitance = ("The clock and enable pin capacitances are the ``capacitance`` "
                       "attributes of those pins")
    else:
        role = "clock" if flops else "enable"
        capacitance = f"The {role} pin capacitance is the ``capacitance`` attribute of the pin"
    lines += [
        "",
        f"{capacitance}, and the leakage is ``cell_leakage_power``. Every figure is converted "
        "from the units that its Liberty file declares.",
        "",
        "WILQA writes the ``capacitance`` of each input as the mean of its "
        "``rise_capacitance`` and ``fall_capacitance``. Each of these is the charge that an "
        "ideal source delivers to the pin over its straight ramp, 0 to 100 % of the swing, "
        f"divided by VDD, at the middle input slew of the index, {CAPACITANCE_SLEW:g} ns, with a "
        f"time step of a twentieth of the ramp up to {MAX_STEP.rstrip('p')} ps. "
        + " ".join(sentence for sentence, kept in (
            ("The D pin of a flip-flop is taken with CK low.", flops),
            ("The D pin of a latch is taken with the latch closed, as the larger of its figures "
             "with Q low and with Q high.", latches),
            ("Every clock and enable pin is taken with D and Q low.", True)) if kept),
        "",
        "The Liberty files carry no minimum pulse width, so static timing checks no CK pulse width.",
        "",
    ]
    return lines


def read_capacitance_check(path):
    """The second-method record of tests/cases/capacitance_check.py, or None without one."""
    path = Path(path)
    if not path.is_file():
        return None
    try:
        record = yaml.safe_load(path.read_text())
        pins = [(str(pin["pin"]), str(pin["edge"]), float(pin["liberty_ff"]),
                 float(pin["full_swing_ff"])) for pin in record["pins"]]
        fields = {key: record[key] for key in ("run", "cell", "corner", "slew_ns", "settle_ns",
                                               "step_divisor", "step_divisor_reason",
                                               "step_halving_change_pct",
                                               "step_halving_energy_change_fj")}
    except (yaml.YAMLError, KeyError, TypeError, ValueError) as error:
        raise InputError(f"{path}: not a capacitance check record ({error})") from None
    if not pins:
        raise InputError(f"{path}: no pins")
    return dict(fields, pins=pins)


def present_capacitance(record, columns):
    """The Liberty figures (fF) of the record's cell and corner at each (pin, edge) it holds."""
    name = f"wilqa_{record['corner']}.lib"
    column = next((column for column in columns if not column.kit and column.cell == record["cell"]
                   and column.library.path.name == name), None)
    if column is None:
        raise InputError(f"capacitance check: {record['cell']} at {record['corner']} is not on the page")
    pins = {plain(pin.args[0]): pin for pin in column.library.cell(record["cell"]).get_groups("pin")}
    found = {}
    for pin, edge, _, _ in record["pins"]:
        if pin not in pins:
            raise InputError(f"capacitance check: {record['cell']} has no pin {pin}")
        value = pins[pin].get(f"{edge}_capacitance")
        if value is None:
            raise InputError(f"capacitance check: {record['cell']} pin {pin} has no {edge}_capacitance")
        found[(pin, edge)] = number(value, f"{name}: {pin} {edge}_capacitance") * column.library.scale["load"]
    return found


def current(record, present):
    """Whether the record was taken at the characteriser's slew on the figures of the present Liberty."""
    return math.isclose(record["slew_ns"], CAPACITANCE_SLEW) and all(
        math.isclose(ramp_ff, present[(pin, edge)], rel_tol=RECORD_MATCH)
        for pin, edge, ramp_ff, _ in record["pins"])


def capacitance_section(record, present):
    if not current(record, present):
        figures = listed([f"{pin} {edge} {ramp_ff:.3f} fF" for pin, edge, ramp_ff, _ in record["pins"]])
        now = listed([f"{present[(pin, edge)]:.3f} fF" for pin, edge, _, _ in record["pins"]])
        return [
            "``doc/capacitance_check.yaml`` compares the pin capacitances of "
            f"``{record['cell']}`` at {record['corner']} with a second method, in a run of "
            f"``tests/cases/capacitance_check.py`` on {record['run']}. That run belongs to the cell "
            f"as it was characterised then and to an input slew of {record['slew_ns']:g} ns. It gave "
            f"{figures} over the ramp, where the Liberty file now gives {now} at "
            f"{CAPACITANCE_SLEW:g} ns, so its table is left out until the script is run again.",
            "",
        ]
    lines = [
        f"The following table compares the pin capacitances of ``{record['cell']}`` in "
        f"the Liberty file of {record['corner']} with a second method, the charge that an "
        "ideal source delivers over a full swing and "
        f"{record['settle_ns']:g} ns of settling, with the other inputs held, divided by VDD. "
        f"Both use an input slew of {record['slew_ns']:g} ns and the same states (D with CK "
        "low, CK with D and Q low). The figures come from "
        f"``tests/cases/capacitance_check.py``, run on {record['run']}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - pin",
        "     - edge",
        "     - over the ramp (fF)",
        "     - full swing (fF)",
        "     - full swing over ramp",
    ]
    for pin, edge, ramp_ff, full_ff in record["pins"]:
        lines += [f"   * - {pin}", f"     - {edge}", f"     - {ramp_ff:.3f}", f"     - {full_ff:.3f}",
                  f"     - {full_ff / ramp_ff:.3f}"]
    lines += [
        "",
        "The full swing also counts the charge that flows into the pin after its ramp, while "
        "inner nodes behind it still switch. In the same run the passive deck of "
        f"``{record['cell']}`` was run again with every time step divided by "
        f"{record['step_divisor']:g} ({record['step_divisor_reason']}), and no capacitance "
        "moved by more than "
        f"{record['step_halving_change_pct']:g} % and no input energy by more than "
        f"{record['step_halving_energy_change_fj']:g} fJ. The energies are compared in fJ, "
        "because those of D with the latch open pass through zero across the slews.",
        "",
    ]
    return lines


def sources(columns, checked=False):
    wilqa = list(dict.fromkeys(column.library.shown for column in columns if not column.kit))
    kit = list(dict.fromkeys(column.library.shown for column in columns if column.kit))
    check = (" The pin capacitance check comes from ``doc/capacitance_check.yaml``, which "
             "``tests/cases/capacitance_check.py`` writes." if checked else "")
    return [
        f"The WILQA figures come from the committed Liberty files {quoted(wilqa)}, which "
        "``wilqa char`` generated from ngspice runs on the extracted netlists. The kit "
        f"figures come from the kit's typical Liberty, {quoted(kit)}. The antenna figures "
        "come from the committed LEF files in ``lef/`` and the kit's "
        f"``$PDK_ROOT/{KIT_LEF}``.{check} This page was generated by ``wilqa report`` "
        "from those files.",
        "",
    ]


def wrapped(lines):
    """Paragraphs filled to 79 columns; directives and table rows stay as they are."""
    result = []
    for line in lines:
        if not line or line.startswith((" ", ".", "=")) or len(line) <= 79:
            result.append(line)
        else:
            result += textwrap.wrap(line, 79, break_long_words=False, break_on_hyphens=False)
    return result


def heading(text, mark):
    return [text, mark * len(text), ""]


def page(columns, antenna_figures=None, capacitance_check=None):
    kinds = kinds_of(columns)
    nouns = " and ".join(KINDS[kind] for kind in kinds)
    title = f"WILQA {' and '.join(TITLES[kind] for kind in kinds)} Datasheet"
    sections = {kind: position + 2 for position, kind in enumerate(kinds)}
    rule = "=" * 77
    lines = [
        f".. {rule}",
        f".. cells.rst : {nouns} figures beside the kit cells",
        ".. Generated by wilqa report from the Liberty, LEF and check files; do not edit.",
        f".. {rule}",
        "",
        "=" * (len(title) + 2),
        f" {title}",
        "=" * (len(title) + 2),
        "",
    ]
    lines += heading("1 Cells", "=") + design(columns, sections)
    for kind in kinds:
        noun = KINDS[kind]
        lines += heading(f"{sections[kind]} {noun.capitalize()} figures", "=")
        intro = (f"The following table gives the figures of each {noun}, with the Liberty "
                 "file that every column is read from")
        if kind == "latch":
            intro += " and the edges of the enable pin on which the latch opens and closes"
        lines += [intro + ".", ""]
        lines += figure_table(of_kind(columns, kind))
    last = len(kinds) + 2
    if antenna_figures:
        lines += heading(f"{last} Pin access and antenna figures", "=")
        lines += antenna_section(antenna_figures)
        last += 1
    if capacitance_check:
        lines += heading(f"{last} Pin capacitance check", "=")
        lines += capacitance_section(capacitance_check, present_capacitance(capacitance_check, columns))
        last += 1
    lines += heading(f"{last} Conditions", "=") + conditions(columns)
    lines += heading(f"{last + 1} Sources", "=") + sources(columns, bool(capacitance_check))
    return "\n".join(wrapped(lines)).rstrip("\n") + "\n"


def write_page(columns, out, antenna_figures=None, capacitance_check=None):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(page(columns, antenna_figures, capacitance_check))
    return out


def report(out, lefs=LEFS, kit_lef=None, capacitance_check=CAPACITANCE_CHECK, **options):
    """Read every column, the LEF antenna figures and the capacitance check, and write the page."""
    options.setdefault("declared", declared_cells())
    columns = collect(**options)
    write_page(columns, out, antenna(columns, lefs, kit_lef), read_capacitance_check(capacitance_check))
    return columns
