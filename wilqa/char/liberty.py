# ==============================================================================
# liberty.py : Liberty library from characterisation records
# ==============================================================================

import math
import re
from pathlib import Path

from wilqa.errors import InputError

INDENT = "  "

UNITS = (
    "delay_model : table_lookup;",
    "capacitive_load_unit (1,pf);",
    'current_unit : "1uA";',
    'leakage_power_unit : "1pW";',
    'pulling_resistance_unit : "1kohm";',
    'time_unit : "1ns";',
    'voltage_unit : "1V";',
)

THRESHOLDS = (
    ("input_threshold_pct_fall",       50),
    ("input_threshold_pct_rise",       50),
    ("output_threshold_pct_fall",      50),
    ("output_threshold_pct_rise",      50),
    ("slew_lower_threshold_pct_fall",  20),
    ("slew_lower_threshold_pct_rise",  20),
    ("slew_upper_threshold_pct_fall",  80),
    ("slew_upper_threshold_pct_rise",  80),
)

# Template group and variables by table kind
KINDS = {
    "delay":      ("lu_table_template",
                   ("input_net_transition", "total_output_net_capacitance")),
    "constraint": ("lu_table_template",
                   ("constrained_pin_transition", "related_pin_transition")),
    "power":      ("power_lut_template",
                   ("input_transition_time", "total_output_net_capacitance")),
    "passive":    ("power_lut_template",
                   ("input_transition_time",)),
}

DELAY_TABLES      = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
POWER_TABLES      = ("rise_power", "fall_power")
CONSTRAINT_TYPES  = ("setup_", "hold_", "recovery_", "removal_", "skew_", "non_seq_",
                     "min_pulse_width", "minimum_period", "nochange_")

PIN_NUMBERS = ("capacitance", "rise_capacitance", "fall_capacitance",
               "max_capacitance", "min_capacitance", "max_transition")
DIRECTIONS  = ("input", "output", "inout")

TIMING_KEYS = {"pin", "related_pin", "timing_type", "timing_sense", "when",
               "index_1", "index_2"}
POWER_KEYS  = {"pin", "related_pin", "when", "index_1", "index_2"}

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

def need(mapping, key, where):
    if not isinstance(mapping, dict):
        raise InputError(f"{where}: expected a mapping, found {type(mapping).__name__}")
    if key not in mapping:
        raise InputError(f"{where}: missing key '{key}'")
    return mapping[key]


def number(value, where):
    """A finite number written with 6 significant digits."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise InputError(f"{where}: {value!r} is not a number")
    if not math.isfinite(value):
        raise InputError(f"{where}: {value} is not a finite number")
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def text(value, where):
    if not isinstance(value, str) or not value.strip():
        raise InputError(f"{where}: {value!r} is not a non-empty string")
    if '"' in value or "\n" in value:
        raise InputError(f"{where}: {value!r} contains a quote or a line break")
    return value


def expression(value, pins, where):
    """A Liberty boolean expression whose names are all pins of the cell."""
    text(value, where)
    for name in NAME.findall(value):
        if name not in pins:
            raise InputError(f"{where}: '{value}' names {name}, which is no pin of the cell")
    return value


def index(values, where):
    if not isinstance(values, list) or not values:
        raise InputError(f"{where}: not a non-empty list")
    numbers = [number(value, f"{where}[{position}]") for position, value in enumerate(values)]
    written = [float(figure) for figure in numbers]
    if any(later <= earlier for earlier, later in zip(written, written[1:])):
        raise InputError(f"{where}: values do not increase at 6 significant digits")
    return tuple(numbers)


# ------------------------------------------------------------------------------
# Templates
# ------------------------------------------------------------------------------

class Templates:
    """Table templates by kind and index vectors, named in order of first use."""

    def __init__(self):
        self.names = {}
        self.counts = {}

    def name(self, kind, indices):
        key = (kind, indices)
        if key not in self.names:
            stem = f"{kind}_" + "x".join(str(len(vector)) for vector in indices)
            self.counts[stem] = self.counts.get(stem, 0) + 1
            self.names[key] = f"{stem}_{self.counts[stem]}"
        return self.names[key]

    def lines(self):
        lines = []
        for (kind, indices), name in self.names.items():
            group, variables = KINDS[kind]
            lines.append(f"{group} ({name}) {{")
            for position in range(len(indices)):
                lines.append(f"{INDENT}variable_{position + 1} : {variables[position]};")
            for position, vector in enumerate(indices, 1):
                lines.append(f'{INDENT}index_{position} ("{", ".join(vector)}");')
            lines.append("}")
        return lines


def table(entry, key, kind, templates, where):
    """One table group, checked against the shape of its indices."""
    first = index(need(entry, "index_1", where), f"{where}: index_1")
    indices = (first,)
    if "index_2" in entry:
        indices += (index(entry["index_2"], f"{where}: index_2"),)
    elif isinstance(entry[key], list) and any(isinstance(row, list) for row in entry[key]):
        raise InputError(f"{where}: missing key 'index_2' of a two-index {key} table")
    if kind == "power" and len(indices) == 1:
        kind = "passive"

    values = entry[key]
    where = f"{where}: {key}"
    if len(indices) == 2:
        shape = f"{len(indices[0])} rows of {len(indices[1])}"
        if (not isinstance(values, list) or len(values) != len(indices[0])
                or any(not isinstance(row, list) or len(row) != len(indices[1])
                       for row in values)):
            raise InputError(f"{where}: shape does not match its indices ({shape})")
        rows = [[number(value, f"{where}[{line}][{column}]")
                 for column, value in enumerate(row)] for line, row in enumerate(values)]
    else:
        if (not isinstance(values, list) or len(values) != len(indices[0])
                or any(isinstance(value, list) for value in values)):
            raise InputError(f"{where}: shape does not match its index "
                             f"({len(indices[0])} values)")
        rows = [[number(value, f"{where}[{column}]") for column, value in enumerate(values)]]

    lines = [f"{key} ({templates.name(kind, indices)}) {{"]
    for position, vector in enumerate(indices, 1):
        lines.append(f'{INDENT}index_{position} ("{", ".join(vector)}");')
    lines.append(f"{INDENT}values ( \\")
    for line, row in enumerate(rows):
        end = ", \\" if line < len(rows) - 1 else " \\"
        lines.append(f'{INDENT * 2}"{", ".join(row)}"{end}')
    lines.append(f"{INDENT});")
    lines.append("}")
    return lines


# ------------------------------------------------------------------------------
# Cell groups
# ------------------------------------------------------------------------------

def group(head, body):
    return [f"{head} {{"] + [INDENT + line for line in body] + ["}"]


def functions(record, pins, cell):
    """Output function by pin name, and the state group of a sequential cell."""
    logic = need(record, "logic", cell)
    kind = need(logic, "kind", f"{cell}: logic")
    where = f"{cell}: logic"
    outputs = [name for name, pin in pins.items() if pin["direction"] != "input"]

    if kind == "comb":
        given = need(logic, "functions", where)
        if not isinstance(given, dict):
            raise InputError(f"{where}: 'functions' is not a mapping")
        for name in given:
            if name not in outputs:
                raise InputError(f"{where}: function given for {name}, which is no output")
        result = {}
        for name in outputs:
            result[name] = expression(need(given, name, f"{where}: functions"), pins,
                                      f"{where}: functions: {name}")
        return result, []

    if kind == "ff":
        keys = ("clocked_on", "next_state", "clear", "preset")
    elif kind == "latch":
        keys = ("enable", "data_in", "clear", "preset")
    else:
        raise InputError(f"{where}: kind '{kind}' is not ff, latch or comb")
    output = need(logic, "output", where)
    if output not in outputs:
        raise InputError(f"{where}: output {output!r} is no output pin")
    for name in outputs:
        if name != output:
            raise InputError(f"{where}: output pin {name} has no function")

    body = []
    for position, key in enumerate(keys):
        if position < 2:
            need(logic, key, where)
        if key in logic:
            value = expression(logic[key], pins, f"{where}: {key}")
            body.append(f'{key} : "{value}";')
    return {output: "IQ"}, group(f"{kind} (IQ,IQN)", body)


def timing_group(entry, pins, templates, where):
    for key in entry:
        if key not in TIMING_KEYS | set(DELAY_TABLES) | set(CONSTRAINT_TABLES):
            raise InputError(f"{where}: unknown key '{key}'")
    related = need(entry, "related_pin", where)
    if related not in pins:
        raise InputError(f"{where}: related_pin {related!r} is no pin of the cell")
    timing_type = text(need(entry, "timing_type", where), f"{where}: timing_type")
    constraint = timing_type.startswith(CONSTRAINT_TYPES)
    keys, kind = (CONSTRAINT_TABLES, "constraint") if constraint else (DELAY_TABLES, "delay")
    present = [key for key in keys if key in entry]
    if not present:
        raise InputError(f"{where}: missing key '{keys[0]}' (no {kind} table)")
    for key in entry:
        if key in DELAY_TABLES + CONSTRAINT_TABLES and key not in keys:
            raise InputError(f"{where}: key '{key}' does not belong to a {timing_type} arc")

    body = [f'related_pin : "{related}";']
    if "timing_sense" in entry:
        body.append(f"timing_sense : {text(entry['timing_sense'], f'{where}: timing_sense')};")
    body.append(f"timing_type : {timing_type};")
    if "when" in entry:
        body.append(f'when : "{expression(entry["when"], pins, f"{where}: when")}";')
    for key in present:
        body += table(entry, key, kind, templates, where)
    return group("timing ()", body)


def power_group(entry, pins, templates, where):
    for key in entry:
        if key not in POWER_KEYS | set(POWER_TABLES):
            raise InputError(f"{where}: unknown key '{key}'")
    present = [key for key in POWER_TABLES if key in entry]
    if not present:
        raise InputError(f"{where}: missing key 'rise_power' (no power table)")

    body = []
    if "related_pin" in entry:
        related = entry["related_pin"]
        if related not in pins:
            raise InputError(f"{where}: related_pin {related!r} is no pin of the cell")
        body.append(f'related_pin : "{related}";')
    if "when" in entry:
        body.append(f'when : "{expression(entry["when"], pins, f"{where}: when")}";')
    for key in present:
        body += table(entry, key, "power", templates, where)
    return group("internal_power ()", body)


def cell_group(record, templates):
    cell = text(need(record, "cell", "record"), "record: cell")
    pins = need(record, "pins", cell)
    if not isinstance(pins, dict) or not pins:
        raise InputError(f"{cell}: 'pins' is not a non-empty mapping")
    for name, pin in pins.items():
        if not NAME.fullmatch(name) or name in ("VDD", "VSS", "IQ", "IQN"):
            raise InputError(f"{cell}: {name!r} cannot be a signal pin name")
        direction = need(pin, "direction", f"{cell}: pins: {name}")
        if direction not in DIRECTIONS:
            raise InputError(f"{cell}: pins: {name}: direction {direction!r} is unknown")
        for key in pin:
            if key not in PIN_NUMBERS + ("direction", "clock"):
                raise InputError(f"{cell}: pins: {name}: unknown key '{key}'")
        if direction == "input":
            need(pin, "capacitance", f"{cell}: pins: {name}")
        if not isinstance(pin.get("clock", False), bool):
            raise InputError(f"{cell}: pins: {name}: 'clock' is not true or false")

    # Leakage
    body = [f"area : {number(need(record, 'area', cell), f'{cell}: area')};"]
    states = need(record, "leakage", cell)
    if not isinstance(states, list) or not states:
        raise InputError(f"{cell}: 'leakage' is not a non-empty list")
    values, leakage = [], []
    for position, state in enumerate(states):
        where = f"{cell}: leakage[{position}]"
        value = need(state, "value", where)
        lines = [f"value : {number(value, f'{where}: value')};"]
        values.append(value)
        if "when" in state:
            lines.append(f'when : "{expression(state["when"], pins, f"{where}: when")}";')
        leakage += group("leakage_power ()", lines)
    body.append(f"cell_leakage_power : {number(sum(values) / len(values), cell)};")
    body += leakage

    # Supplies
    body += group("pg_pin (VDD)", ["pg_type : primary_power;", "voltage_name : VDD;"])
    body += group("pg_pin (VSS)", ["pg_type : primary_ground;", "voltage_name : VSS;"])

    # Arcs by pin
    outputs, state = functions(record, pins, cell)
    arcs = {name: [] for name in pins}
    for key, writer in (("timing", timing_group), ("power", power_group)):
        entries = need(record, key, cell)
        if not isinstance(entries, list):
            raise InputError(f"{cell}: '{key}' is not a list")
        for position, entry in enumerate(entries):
            where = f"{cell}: {key}[{position}]"
            name = need(entry, "pin", where)
            if name not in pins:
                raise InputError(f"{where}: pin {name!r} is no pin of the cell")
            arcs[name].append((writer, entry, f"{where} ({name})"))

    # Pins
    for name, pin in pins.items():
        where = f"{cell}: pins: {name}"
        lines = [f'direction : "{pin["direction"]}";']
        if pin.get("clock"):
            lines.append("clock : true;")
        if name in outputs:
            lines.append(f'function : "{outputs[name]}";')
        for key in PIN_NUMBERS:
            if key in pin:
                lines.append(f"{key} : {number(pin[key], f'{where}: {key}')};")
        lines += ['related_power_pin : "VDD";', 'related_ground_pin : "VSS";']
        for writer, entry, place in arcs[name]:
            lines += writer(entry, pins, templates, place)
        body += group(f"pin ({name})", lines)

    body += state
    return cell, group(f"cell ({cell})", body)


# ------------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------------

def check_corner(corner):
    name = text(need(corner, "name", "corner"), "corner: name")
    if not NAME.fullmatch(name):
        raise InputError(f"corner: name {name!r} cannot go into a library name")
    process = need(corner, "process", f"corner {name}")
    if isinstance(process, str):
        process = text(process, f"corner {name}: process")
    else:
        process = number(process, f"corner {name}: process")
    vdd = number(need(corner, "vdd", f"corner {name}"), f"corner {name}: vdd")
    temp = number(need(corner, "temp", f"corner {name}"), f"corner {name}: temp")
    return name, process, vdd, temp


def write_library(path, corner, records):
    """Write one corner's Liberty file; every problem in a record is an InputError."""
    name, process, vdd, temp = check_corner(corner)
    library = f"wilqa_{name}"
    if not isinstance(records, list) or not records:
        raise InputError(f"{library}: no cell records")

    for position, record in enumerate(records):
        cell = text(need(record, "cell", f"{library}: record {position}"),
                    f"{library}: record {position}: cell")
        stated = record.get("corner")
        if stated is not None and need(stated, "name", f"{cell}: corner") != name:
            raise InputError(f"{cell}: record is for corner {stated['name']}, not {name}")

    templates = Templates()
    cells = {}
    for record in sorted(records, key=lambda record: record["cell"]):
        if record["cell"] in cells:
            raise InputError(f"{record['cell']}: two records for one cell")
        cell, lines = cell_group(record, templates)
        cells[cell] = lines

    # Units and thresholds
    body = list(UNITS)
    body += [f"{key} : {value};" for key, value in THRESHOLDS]

    # The tables already hold this corner, so process derating stays at 1
    body += [
        "nom_process : 1;",
        f"nom_temperature : {temp};",
        f"nom_voltage : {vdd};",
        f"voltage_map (VDD, {vdd});",
        "voltage_map (VSS, 0);",
    ]
    body += group(f"operating_conditions ({library})",
                  ["process : 1;", f"temperature : {temp};", f"voltage : {vdd};"])
    body.append(f"default_operating_conditions : {library};")
    body += templates.lines()
    for cell in cells.values():
        body += cell

    path = Path(path)
    rule = "=" * 77
    head = [
        f"/* {rule}",
        f"   {path.name} : corner {name} (process {process}, {vdd} V, {temp} C)",
        "   Generated by wilqa char from ngspice runs on the extracted netlists; do not edit.",
        f"   {rule} */",
        "",
    ]
    lines = head + group(f"library ({library})", body)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path
