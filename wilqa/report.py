# ==============================================================================
# report.py : flip-flop figures beside the kit cells
# ==============================================================================

import math
import os
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import LibertyParser, LibertyParserError

from wilqa.cells import Cell
from wilqa.char.run import library_cells
from wilqa.char.verilog import array, literal, plain, read_cell, worst
from wilqa.errors import InputError

ROOT = Path(__file__).resolve().parent.parent

LIBERTIES   = (ROOT / "lib" / "wilqa_typ_1p20V_25C.lib", ROOT / "lib" / "wilqa_slow_1p08V_125C.lib")
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_CELLS   = ("sg13g2_dfrbp_1", "sg13g2_dfrbpq_1")

# Reading points in ns and pF
SLEW            = 0.0966
LOAD            = 0.0234
CONSTRAINT_SLEW = 0.0186

# Scale to ps, fF and pW
TIME_UNITS    = {"1ns": 1000.0, "100ps": 100.0, "10ps": 10.0, "1ps": 1.0}
LOAD_UNITS    = {"pf": 1000.0, "ff": 1.0}
LEAKAGE_UNITS = {"1mW": 1e9, "100uW": 1e8, "10uW": 1e7, "1uW": 1e6, "100nW": 1e5,
                 "10nW": 1e4, "1nW": 1e3, "100pW": 100.0, "10pW": 10.0, "1pW": 1.0}

AXES = {
    "delay":      ("input_net_transition", "total_output_net_capacitance"),
    "constraint": ("constrained_pin_transition", "related_pin_transition"),
}

ROWS = (
    # key           label                               unit   places
    ("area",        "area",                             "µm²", 2),
    ("capacitance", "clock pin capacitance",            "fF",  2),
    ("rise",        "clock to Q delay, rise",           "ps",  1),
    ("fall",        "clock to Q delay, fall",           "ps",  1),
    ("setup",       "setup, larger of rise and fall",   "ps",  1),
    ("hold",        "hold, larger of rise and fall",    "ps",  1),
    ("leakage",     "leakage (cell_leakage_power)",     "pW",  0),
)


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

    def unit(self, header, key, units):
        value = header.get(key)
        if value is None or plain(value) not in units:
            raise InputError(f"{self.path}: {key} missing or not one of {', '.join(units)}")
        return units[plain(value)]

    def cell(self, name):
        return read_cell(self.path, name)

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
    """One column of the page: a cell as one Liberty file gives it."""

    cell:     str
    library:  Library
    kit:      bool
    clock:    str = ""
    data:     str = ""
    edge:     str = ""
    output:   str = ""
    values:   dict = field(default_factory=dict)
    delay:    dict = field(default_factory=dict)
    checks:   dict = field(default_factory=dict)
    features: list = field(default_factory=list)

    def line(self):
        parts = [f"{self.values['area']:.2f} um2",
                 f"{self.clock} {self.values['capacitance']:.2f} fF",
                 f"rise {formatted(self.values['rise'], 1)} ps",
                 f"fall {formatted(self.values['fall'], 1)} ps",
                 f"setup {formatted(self.values['setup'], 1)} ps",
                 f"hold {formatted(self.values['hold'], 1)} ps",
                 f"leakage {formatted(self.values['leakage'], 0)} pW"]
        return f"{self.cell} ({self.library.path.name}): " + ", ".join(parts)


def single(items, what, where):
    if len(items) != 1:
        raise InputError(f"{where}: {len(items)} {what}, expected one")
    return items[0]


def figures(library, name, kit=False):
    """Figures of one flip-flop; any that is missing is an InputError."""
    group = library.cell(name)
    where = f"{library.path}: {name}"
    result = Figures(name, library, kit)
    time, load = library.scale["time"], library.scale["load"]

    # Area and leakage
    for key, attribute in (("area", "area"), ("leakage", "cell_leakage_power")):
        value = group.get(attribute)
        if value is None:
            raise InputError(f"{where}: no {attribute}")
        result.values[key] = number(value, f"{where}: {attribute}")
    result.values["leakage"] *= library.scale["leakage"]

    # Pins and state
    pins = {plain(pin.args[0]): pin for pin in group.get_groups("pin")}
    state = single(group.get_groups("ff"), "ff groups", where)
    for key in ("clocked_on", "next_state"):
        if state.get(key) is None:
            raise InputError(f"{where}: ff has no {key}")
    clock, edge = literal(plain(state.get("clocked_on")), set(pins), f"{where}: ff clocked_on")
    data, _ = literal(plain(state.get("next_state")), set(pins), f"{where}: ff next_state")
    edge = "rising" if edge == "posedge" else "falling"
    result.clock, result.data, result.edge = clock, data, edge
    outputs = [pin for pin in pins.values() if plain(pin.get("function", "")) == "IQ"]
    output = single(outputs, "output pins with function IQ", where)
    result.output = plain(output.args[0])

    for key in ("clear", "preset"):
        if state.get(key) is not None:
            pin, _ = literal(plain(state.get(key)), set(pins), f"{where}: ff {key}")
            result.features.append(f"an asynchronous {'reset' if key == 'clear' else 'set'} ({pin})")
    for pin in pins.values():
        if plain(pin.get("function", "")) == "IQN":
            result.features.append(f"the inverted output {plain(pin.args[0])}")

    # Clock pin capacitance
    capacitance = pins[clock].get("capacitance")
    if capacitance is None:
        raise InputError(f"{where}: no capacitance on clock pin {clock}")
    result.values["capacitance"] = number(capacitance, f"{where}: pin {clock}: capacitance") * load

    # Clock to Q delay
    arcs = [timing for timing in output.get_groups("timing")
            if plain(timing.get("related_pin", "")) == clock
            and plain(timing.get("timing_type", "")) == f"{edge}_edge"]
    arc_where = f"{where}: pin {plain(output.args[0])}: {edge}_edge arc from {clock}"
    arc = single(arcs, "arcs", arc_where)
    point = (SLEW * 1000.0 / time, LOAD * 1000.0 / load)
    for key, table in (("rise", "cell_rise"), ("fall", "cell_fall")):
        first, second, values, swapped = library.table(arc, table, "delay", arc_where)
        try:
            value, entry = bilinear(first, second, values, point[::-1] if swapped else point)
        except ValueError as error:
            raise InputError(f"{arc_where}: {table}: {error}") from None
        result.values[key] = value * time
        result.delay[table] = entry

    # Setup and hold
    for check in ("setup", "hold"):
        arcs = [timing for timing in pins[data].get_groups("timing")
                if plain(timing.get("related_pin", "")) == clock
                and plain(timing.get("timing_type", "")) == f"{check}_{edge}"]
        arc_where = f"{where}: pin {data}: {check}_{edge} arc from {clock}"
        arc = single(arcs, "arcs", arc_where)
        limits = []
        for table in ("rise_constraint", "fall_constraint"):
            first, second, values, swapped = library.table(arc, table, "constraint", arc_where)
            target = CONSTRAINT_SLEW * 1000.0 / time
            value, (row, column), slews = nearest(first, second, values, (target, target))
            data_slew, clock_slew = slews[::-1] if swapped else slews
            limits.append(value)
            result.checks[f"{check} {table}"] = (f"entry [{row}][{column}]",
                                                 data_slew * time, clock_slew * time)
        result.values[check] = worst(*limits) * time
    return result


# ------------------------------------------------------------------------------
# Cells and sources
# ------------------------------------------------------------------------------

def flip_flops(root=ROOT):
    """WILQA cells whose logic is a flip-flop, in name order."""
    names = [name for name in library_cells(root) if (Cell(name, root).logic or {}).get("kind") == "ff"]
    if not names:
        raise InputError(f"{root / 'cells'}: no flip-flop cells")
    return names


def kit_liberty(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("PDK_ROOT is not set")
    return Path(root) / KIT_LIBERTY


def collect(liberties=LIBERTIES, kit=None, cells=None, kit_cells=KIT_CELLS):
    """Columns of the page: every cell at the typical corner, then WILQA at the others."""
    cells = cells or flip_flops()
    typical, *others = [Library(path) for path in liberties]
    kit = Library(kit or kit_liberty())
    columns = [figures(typical, name) for name in cells]
    columns += [figures(kit, name, kit=True) for name in kit_cells]
    for library in others:
        columns += [figures(library, name) for name in cells]
    return columns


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


def design(columns):
    wilqa = list(dict.fromkeys(column.cell for column in columns if not column.kit))
    kit = [column for column in columns if column.kit]
    others = sorted({column.library.path.name for column in columns
                     if not column.kit and column.library is not columns[0].library})
    clauses = []
    for name in wilqa:
        column = next(column for column in columns if column.cell == name)
        clauses.append(f"samples {column.data} on the {column.edge} edge of {column.clock} "
                       f"and drives {column.output}")
    if len(wilqa) == 1:
        text = f"WILQA contains one flip-flop, ``{wilqa[0]}``, which {clauses[0]}."
    else:
        text = f"WILQA contains the flip-flops {quoted(wilqa)}. " + " ".join(
            f"``{name}`` {clause}." for name, clause in zip(wilqa, clauses))
    text += (" The table in section 2 gives the figures beside those of "
            f"the kit flip-flops {quoted([column.cell for column in kit])}. The comparison "
            "with the kit is made at the typical corner only.")
    if others:
        count = sum(1 for column in columns if column.library.path.name in others)
        text += (f" The {'column' if count == 1 else 'columns'} read from {quoted(others)} "
                 f"{'gives' if count == 1 else 'give'} WILQA alone, without a kit counterpart.")
    lines = [text, ""]

    # Unlike cells
    sentences = []
    for column in kit:
        if column.features:
            sentences.append(f"``{column.cell}`` has {listed(column.features)}.")
    own = {column.cell: column.features for column in columns if not column.kit}
    bare = [name for name, features in own.items() if not features]
    distinct = {feature for column in kit for feature in column.features}
    if sentences:
        lines.append("Note that the kit cells carry functions that WILQA lacks. "
                     + " ".join(sentences))
        if bare:
            lacks = {1: "lacks it", 2: "has neither"}.get(len(distinct), "has none of these")
            lines[-1] += (f" {quoted(bare)} {lacks if len(bare) == 1 else 'each ' + lacks}, "
                          "so the area comparison is not like for like.")
        lines.append("")
    return lines


def figure_table(columns):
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
    lines += ["   * - Liberty", "     -"]
    lines += [f"     - {column.library.path.name}" for column in columns]
    lines += ["   * - clock pin", "     -"]
    lines += [f"     - {column.clock}" for column in columns]
    for key, name, unit, places in ROWS:
        lines += [f"   * - {name}", f"     - {unit}"]
        lines += [f"     - {formatted(column.values[key], places)}" for column in columns]
    return lines + [""]


def conditions(columns):
    outputs = listed(list(dict.fromkeys(column.output for column in columns)))
    lines = [
        f"The clock to {outputs} delays are read from the ``cell_rise`` and ``cell_fall`` tables "
        f"of the arc from the clock pin to {outputs}, at an input slew of {SLEW} ns and a load of "
        f"{LOAD} pF.",
    ]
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
    lines.append(
        "Setup and hold are the larger of the ``rise_constraint`` and ``fall_constraint`` "
        f"values of the checks on the data pin ({data}) against the clock pin, taken at "
        f"the entry whose data slew and clock slew lie nearest {CONSTRAINT_SLEW} ns.")

    def entries(column):
        return tuple(sorted(set(column.checks.values())))

    groups = grouped(columns, entries)
    for notes, members in groups.items():
        where = "every table read" if len(groups) == 1 else \
                f"the tables of {listed([label(column) for column in members])}"
        points = [f"{entry} (data slew {data / 1000:g} ns, clock slew {clock / 1000:g} ns)"
                  for entry, data, clock in notes]
        lines[-1] += f" In {where} this is {listed(points)}."
    lines += [
        "",
        "The clock pin capacitance is the ``capacitance`` attribute of the pin, and the "
        "leakage is ``cell_leakage_power``. Every figure is converted from the units "
        "that its Liberty file declares.",
        "",
    ]
    return lines


def sources(columns):
    wilqa = list(dict.fromkeys(column.library.shown for column in columns if not column.kit))
    kit = list(dict.fromkeys(column.library.shown for column in columns if column.kit))
    return [
        f"The WILQA figures come from the committed Liberty files {quoted(wilqa)}, which "
        "``wilqa char`` generated from ngspice runs on the extracted netlists. The kit "
        f"figures come from the kit's typical Liberty, {quoted(kit)}. This page "
        "was generated by ``wilqa report`` from those files.",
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


def page(columns):
    title = "WILQA Flip-Flop Datasheet"
    rule = "=" * 77
    lines = [
        f".. {rule}",
        ".. cells.rst : flip-flop figures beside the kit cells",
        ".. Generated by wilqa report from the Liberty files; do not edit.",
        f".. {rule}",
        "",
        "=" * (len(title) + 2),
        f" {title}",
        "=" * (len(title) + 2),
        "",
    ]
    lines += heading("1 Cells", "=") + design(columns)
    lines += heading("2 Figures", "=")
    lines += ["The following table gives the figures of each cell, with the Liberty file "
              "that every column is read from.", ""]
    lines += figure_table(columns)
    lines += heading("3 Conditions", "=") + conditions(columns)
    lines += heading("4 Sources", "=") + sources(columns)
    return "\n".join(wrapped(lines)).rstrip("\n") + "\n"


def write_page(columns, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(page(columns))
    return out


def report(out, **options):
    """Read every column and write the page to out."""
    columns = collect(**options)
    write_page(columns, out)
    return columns
