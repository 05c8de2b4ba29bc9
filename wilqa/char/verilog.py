# ==============================================================================
# verilog.py : Verilog simulation model of a cell from its Liberty
# ==============================================================================

"""Verilog model of one cell, read back from the Liberty file written by wilqa char.

Path delays in the specify block are the cell_rise and cell_fall entries at index_1[1]
and index_2[1], counted from 0, so the second input slew and the second load of each
table. A timing check limit is the larger of rise_constraint and fall_constraint at
[1][1] (at [1] for a one-index table). Some simulators reject negative limits, so a
negative limit is written as 0 and its characterised value is kept in a comment.
"""

import os
import re
from pathlib import Path

from liberty.parser import LibertyParser, LibertyParserError

from wilqa.errors import InputError

SAMPLE = 1

EDGES  = {"rising": "posedge", "falling": "negedge"}
LEVELS = {"clear": "1'b0", "preset": "1'b1"}

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!'&*|+^()]))")


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

def worst(first, second):
    """The larger of two constraint values, which is the harder one to meet."""
    return second if second > first else first


def limit(value):
    """Limit text and comment; a negative limit becomes 0."""
    if value < 0:
        return "0", f"characterised {figure(value)} ns, negative limit written as 0"
    return figure(value), ""


def figure(value):
    text = f"{float(value):.6g}"
    return "0" if text == "-0" else text


# ------------------------------------------------------------------------------
# Boolean expressions
# ------------------------------------------------------------------------------

class Expression:
    """Liberty boolean expression to Verilog, with the Liberty operator precedence."""

    def __init__(self, source, names, where):
        self.source, self.where = source, where
        self.tokens = []
        position = 0
        stripped = source.rstrip()
        while position < len(stripped):
            match = TOKEN.match(stripped, position)
            if not match:
                self.fail(f"unexpected character at {stripped[position:]!r}")
            name, constant, operator = match.groups()
            if name and name not in names:
                self.fail(f"{name} is no pin of the cell")
            self.tokens.append(name or constant or operator)
            position = match.end()
        self.position = 0

    def fail(self, reason):
        raise InputError(f"{self.where}: cannot read '{self.source}' ({reason})")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def verilog(self):
        result = self.disjunction()
        if self.peek() is not None:
            self.fail(f"unexpected '{self.peek()}'")
        return outermost(result)

    def disjunction(self):
        terms = [self.conjunction()]
        while self.peek() in ("|", "+"):
            self.take()
            terms.append(self.conjunction())
        return terms[0] if len(terms) == 1 else "(" + " | ".join(terms) + ")"

    def conjunction(self):
        factors = [self.exclusive()]
        while True:
            token = self.peek()
            if token in ("&", "*"):
                self.take()
            elif token is None or token in ("|", "+", ")", "^", "'"):
                break
            factors.append(self.exclusive())
        return factors[0] if len(factors) == 1 else "(" + " & ".join(factors) + ")"

    def exclusive(self):
        operands = [self.unary()]
        while self.peek() == "^":
            self.take()
            operands.append(self.unary())
        return operands[0] if len(operands) == 1 else "(" + " ^ ".join(operands) + ")"

    def unary(self):
        if self.peek() == "!":
            self.take()
            return f"~{self.unary()}"
        result = self.primary()
        while self.peek() == "'":
            self.take()
            result = f"~{result}"
        return result

    def primary(self):
        token = self.take()
        if token == "(":
            inner = self.disjunction()
            if self.take() != ")":
                self.fail("unbalanced parentheses")
            return inner
        if token in ("0", "1"):
            return f"1'b{token}"
        if token is None or not re.match(r"[A-Za-z_]", token):
            self.fail(f"expected a name, found '{token}'" if token else "ends early")
        return token


def outermost(text):
    """Text without the parentheses that enclose all of it."""
    depth = 0
    for position, character in enumerate(text):
        depth += {"(": 1, ")": -1}.get(character, 0)
        if depth == 0 and position < len(text) - 1:
            return text
    return text[1:-1] if text.startswith("(") else text


def literal(source, names, where):
    """Pin and edge of an expression that is one pin, perhaps inverted."""
    text = Expression(source, names, where).verilog()
    name = text.lstrip("~")
    if name not in names:
        raise InputError(f"{where}: '{source}' must be a single pin, perhaps inverted")
    inverted = (len(text) - len(name)) % 2 == 1
    return name, "negedge" if inverted else "posedge"


# ------------------------------------------------------------------------------
# Liberty access
# ------------------------------------------------------------------------------

def plain(value):
    return str(getattr(value, "value", value)).strip()


def read_cell(lib_path, cell):
    lib_path = Path(lib_path)
    if not lib_path.is_file():
        raise InputError(f"{lib_path}: Liberty file not found")
    parser = LibertyParser()
    parser.set_cell_name_filter(lambda name: name == cell)
    try:
        library = parser.parse_liberty(lib_path.read_text())
    except (LibertyParserError, UnicodeDecodeError) as error:
        raise InputError(f"{lib_path}: not readable as Liberty ({error})") from None
    groups = library.get_groups("cell", cell)
    if len(groups) != 1:
        raise InputError(f"{lib_path}: {len(groups)} cell groups named {cell}, expected one")
    return groups[0]


def array(group, key, where):
    """Rows of floats from an index or values attribute."""
    attributes = group.get_attributes(key)
    if len(attributes) != 1:
        raise InputError(f"{where}: expected one '{key}', found {len(attributes)}")
    value = attributes[0]
    rows = value if isinstance(value, list) else [value]
    try:
        return [[float(item) for item in plain(row).replace("\\\n", "").split(",")]
                for row in rows]
    except ValueError:
        raise InputError(f"{where}: '{key}' holds a value that is not a number") from None


def entry(timing, key, where):
    """Table entry at [SAMPLE][SAMPLE], or [SAMPLE] for a one-index table."""
    tables = timing.get_groups(key)
    if not tables:
        return None
    if len(tables) > 1:
        raise InputError(f"{where}: more than one {key} table")
    where = f"{where}: {key}"
    values = array(tables[0], "values", where)
    first = array(tables[0], "index_1", where)[0]
    if tables[0].get_attributes("index_2"):
        second = array(tables[0], "index_2", where)[0]
        if len(values) != len(first) or any(len(row) != len(second) for row in values):
            raise InputError(f"{where}: shape does not match its indices")
        if len(first) <= SAMPLE or len(second) <= SAMPLE:
            raise InputError(f"{where}: fewer than {SAMPLE + 1} points on an index")
        return values[SAMPLE][SAMPLE]
    if len(values) != 1 or len(values[0]) != len(first):
        raise InputError(f"{where}: shape does not match its index")
    if len(first) <= SAMPLE:
        raise InputError(f"{where}: fewer than {SAMPLE + 1} points on index_1")
    return values[0][SAMPLE]


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

class Model:
    """Ports, state and timing of one Liberty cell."""

    def __init__(self, group, where):
        self.where = where
        self.pins = group.get_groups("pin")
        self.ports = [plain(pin.args[0]) for pin in self.pins]
        self.directions = {}
        for pin in self.pins:
            direction = plain(pin.get("direction", ""))
            if direction not in ("input", "output", "inout"):
                raise InputError(f"{where}: pin {plain(pin.args[0])} has no usable direction")
            self.directions[plain(pin.args[0])] = direction

        states = group.get_groups("ff") + group.get_groups("latch")
        if len(states) > 1:
            raise InputError(f"{where}: more than one ff or latch group")
        self.state = states[0] if states else None
        if self.state is not None:
            self.kind = self.state.group_name
            names = [plain(name) for name in self.state.args]
            if names[:1] != ["IQ"]:
                raise InputError(f"{where}: state variable {names[:1]} is not IQ")
        else:
            self.kind = "comb"
        for internal in ("IQ", "notifier") + tuple(f"{port}_value" for port in self.ports):
            if internal in self.ports:
                raise InputError(f"{where}: port {internal} clashes with an internal name")

    def expression(self, source, where, state=False):
        names = set(self.ports) | ({"IQ"} if state else set())
        return Expression(plain(source), names, f"{self.where}: {where}").verilog()

    def attribute(self, key):
        value = self.state.get(key)
        return None if value is None else plain(value)

    # --------------------------------------------------------------------------
    # Behaviour
    # --------------------------------------------------------------------------

    def behaviour(self):
        lines = []
        if self.state is not None:
            where = f"{self.kind} (IQ,IQN)"
            trigger, data = ("clocked_on", "next_state") if self.kind == "ff" else \
                            ("enable", "data_in")
            for key in (trigger, data):
                if self.attribute(key) is None:
                    raise InputError(f"{self.where}: {where} has no {key}")
            branches = []
            events = []
            for key in ("clear", "preset"):
                source = self.attribute(key)
                if source is None:
                    continue
                condition = self.expression(source, f"{where}: {key}")
                branches.append((condition, LEVELS[key]))
                if self.kind == "ff":
                    pin, edge = literal(source, set(self.ports), f"{self.where}: {where}: {key}")
                    events.append(f"{edge} {pin}")
            value = self.expression(self.attribute(data), f"{where}: {data}")
            if self.kind == "ff":
                pin, edge = literal(self.attribute(trigger), set(self.ports),
                                    f"{self.where}: {where}: {trigger}")
                lines.append(f"always @({' or '.join([f'{edge} {pin}'] + events)})")
                branches.append((None, value))
            else:
                lines.append("always @*")
                branches.append((self.expression(self.attribute(trigger),
                                                 f"{where}: {trigger}"), value))
            for position, (condition, result) in enumerate(branches):
                if condition is None and position == 0:
                    lines.append(f"  IQ <= {result};")
                    continue
                if condition is None:
                    lines.append("  else")
                else:
                    lines.append(f"  {'else if' if position else 'if'} ({condition})")
                lines.append(f"    IQ <= {result};")
            lines.append("")

        # Outputs
        assigns, buffers = [], []
        for pin in self.pins:
            name = plain(pin.args[0])
            if self.directions[name] == "input":
                continue
            function = pin.get("function")
            if function is None:
                raise InputError(f"{self.where}: output {name} has no function")
            source = self.expression(function, f"pin {name}: function",
                                     state=self.state is not None)
            if source == "IQ":
                buffers.append(f"buf ({name}, IQ);")
            else:
                assigns.append((f"{name}_value", source))
                buffers.append(f"buf ({name}, {name}_value);")
        if assigns:
            width = max(len(wire) for wire, _ in assigns)
            lines.append(f"wire {', '.join(wire for wire, _ in assigns)};")
            lines += [f"assign {wire:<{width}} = {source};" for wire, source in assigns]
        return lines + buffers

    # --------------------------------------------------------------------------
    # Timing
    # --------------------------------------------------------------------------

    def release(self, pin, where):
        """Edge of an asynchronous pin that ends its clear or preset."""
        for key in ("clear", "preset"):
            source = self.attribute(key) if self.state is not None else None
            if source is not None:
                name, edge = literal(source, set(self.ports), where)
                if name == pin:
                    return "negedge" if edge == "posedge" else "posedge"
        raise InputError(f"{where}: {pin} is neither clear nor preset of the cell")

    def assertion(self, key, pin, where):
        source = self.attribute(key) if self.state is not None else None
        if source is None:
            raise InputError(f"{where}: {key} arc on a cell without {key}")
        name, edge = literal(source, set(self.ports), where)
        if name != pin:
            raise InputError(f"{where}: {key} arc from {pin}, but {key} is '{source}'")
        return edge

    def specify(self):
        paths, checks = [], []
        for pin in self.pins:
            name = plain(pin.args[0])
            for number, timing in enumerate(pin.get_groups("timing")):
                related = plain(timing.get("related_pin", ""))
                kind = plain(timing.get("timing_type", "combinational"))
                where = f"{self.where}: pin {name}: timing {number} ({kind} from {related})"
                if related not in self.ports:
                    raise InputError(f"{where}: related_pin is no port")
                condition = timing.get("when")
                prefix = ""
                if condition is not None:
                    prefix = f"if ({self.expression(condition, f'{where}: when')}) "
                if kind.startswith(("setup_", "hold_", "recovery_", "removal_",
                                    "min_pulse_width")):
                    if condition is not None:
                        raise InputError(f"{where}: a check with 'when' has no Verilog form here")
                    checks += self.check(timing, kind, name, related, where)
                else:
                    paths.append(prefix + self.path(timing, kind, name, related, where))
        return paths, checks

    def path(self, timing, kind, pin, related, where):
        rise = entry(timing, "cell_rise", where)
        fall = entry(timing, "cell_fall", where)
        if rise is None and fall is None:
            raise InputError(f"{where}: no cell_rise or cell_fall table")
        if rise is None or fall is None:
            delay = figure(fall if rise is None else rise)
        else:
            delay = f"({figure(rise)}, {figure(fall)})"

        if kind == "combinational":
            return f"({related} => {pin}) = {delay};"
        if kind in ("rising_edge", "falling_edge"):
            if self.state is None:
                raise InputError(f"{where}: edge arc on a cell without ff or latch")
            key = "next_state" if self.kind == "ff" else "data_in"
            data = self.expression(self.attribute(key), f"{self.kind}: {key}")
            edge = EDGES[kind.split("_")[0]]
            return f"({edge} {related} => ({pin} +: {data})) = {delay};"
        if kind in LEVELS:
            edge = self.assertion(kind, related, where)
            return f"({edge} {related} => ({pin} +: {LEVELS[kind]})) = {delay};"
        raise InputError(f"{where}: timing_type {kind} has no Verilog path here")

    def check(self, timing, kind, pin, related, where):
        rise = entry(timing, "rise_constraint", where)
        fall = entry(timing, "fall_constraint", where)
        if rise is None and fall is None:
            raise InputError(f"{where}: no rise_constraint or fall_constraint table")

        if kind == "min_pulse_width":
            lines = []
            for edge, value in (("posedge", rise), ("negedge", fall)):
                if value is not None:
                    text, note = limit(value)
                    lines.append((f"$width({edge} {pin}, {text}, 0, notifier);", note))
            return lines

        value = worst(rise, fall) if rise is not None and fall is not None else \
                (fall if rise is None else rise)
        text, note = limit(value)
        check, _, direction = kind.rpartition("_")
        if direction not in EDGES:
            raise InputError(f"{where}: timing_type {kind} has no Verilog check here")
        reference = f"{EDGES[direction]} {related}"
        if check == "setup":
            line = f"$setup({pin}, {reference}, {text}, notifier);"
        elif check == "hold":
            line = f"$hold({reference}, {pin}, {text}, notifier);"
        elif check in ("recovery", "removal"):
            edge = self.release(pin, where)
            line = f"${check}({edge} {pin}, {reference}, {text}, notifier);"
        else:
            raise InputError(f"{where}: timing_type {kind} has no Verilog check here")
        return [(line, note)]


# ------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------

def write_verilog(lib_path, cell, out_path):
    """Write the model of one cell to out_path (verilog/CELL.v)."""
    lib_path = Path(lib_path)
    out_path = Path(out_path)
    model = Model(read_cell(lib_path, cell), f"{lib_path.name}: {cell}")
    behaviour = model.behaviour()
    paths, checks = model.specify()
    source = Path(os.path.relpath(lib_path.absolute(), out_path.parent.absolute())).as_posix()

    rule = "=" * 77
    lines = [
        f"// {rule}",
        f"// {out_path.name} : model of {cell} from {source}",
        "// Generated by wilqa char from the Liberty file; do not edit.",
        f"// {rule}",
        "",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {cell} ({', '.join(model.ports)});",
    ]
    width = max(len(model.directions[port]) for port in model.ports)
    lines += [f"  {model.directions[port]:<{width}} {port};" for port in model.ports]
    lines.append("")
    registers = (["IQ"] if model.state is not None else []) + (["notifier"] if checks else [])
    if registers:
        lines += [f"  reg {register};" for register in registers] + [""]
    lines += [f"  {line}" if line else "" for line in behaviour]

    if paths or checks:
        lines += ["", "  specify"]
        if paths:
            lines.append("    // Delays are cell_rise, cell_fall at index_1[1], index_2[1] "
                         "(second slew and load)")
        if checks:
            lines.append("    // Limits are the larger of rise and fall constraint at [1][1]")
        lines += [f"    {path}" for path in paths]
        for line, note in checks:
            lines.append(f"    {line}" + (f"  // {note}" if note else ""))
        lines.append("  endspecify")
    lines += ["endmodule", "`endcelldefine"]

    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text("\n".join(lines) + "\n")
    return out_path
