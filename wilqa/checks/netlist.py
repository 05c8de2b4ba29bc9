# ==============================================================================
# netlist.py : transistor netlists from the kit's LVS extraction
# ==============================================================================

import re
from dataclasses import dataclass
from pathlib import Path

from wilqa.errors import InputError

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p", "sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
VALUE  = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)(meg|[fpnumk])?$", re.I)
PARAM  = re.compile(r"^(\w+)=(\S+)$")


@dataclass(frozen=True)
class Device:
    name:   str
    kind:   str      # "n" or "p"
    drain:  str
    gate:   str
    source: str
    width:  float    # um
    length: float    # um

    @property
    def area(self):
        return self.width * self.length

    @property
    def ends(self):
        return (self.drain, self.source)


@dataclass
class Netlist:
    cell:    str
    pins:    tuple
    devices: list
    path:    Path


def number(text, where):
    match = VALUE.match(text)
    if not match:
        raise InputError(f"{where}: {text!r} is not a number")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(path, text):
    """Lines with their '+' continuations joined, each with its first line number."""
    joined = []
    for number_, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.startswith("+"):
            if not joined:
                raise InputError(f"{path}:{number_}: continuation with no line before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((number_, line))
    return joined


def read_netlist(path, cell=None):
    """The subcircuit named after the file (CELL.cir) from a KLayout netlist."""
    path = Path(path)
    cell = cell or path.stem
    if not path.is_file():
        raise InputError(f"{path}: netlist not found")
    text = path.read_text(errors="replace")
    if not any(line.strip() and not line.strip().startswith("*") for line in text.splitlines()):
        raise InputError(f"{path}: netlist is empty")

    found, current, pins, devices = False, None, (), []
    for line_number, line in logical_lines(path, text):
        where = f"{path}:{line_number}"
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].upper()
        if keyword == ".SUBCKT":
            if current is not None:
                raise InputError(f"{where}: .SUBCKT inside {current}")
            if len(words) < 2:
                raise InputError(f"{where}: .SUBCKT without a name")
            current = words[1]
            if current == cell:
                found, pins = True, tuple(words[2:])
            continue
        if keyword == ".ENDS":
            if current is None:
                raise InputError(f"{where}: .ENDS outside a subcircuit")
            current = None
            continue
        if keyword == ".END":
            continue
        if current is None:
            raise InputError(f"{where}: line outside a subcircuit ({line[:40]!r})")
        # Other subcircuits are read by their own cell's check, so one garbled cell
        # in a shared netlist stops no other
        if current != cell:
            continue
        if keyword.startswith("M"):
            devices.append(read_device(words, where))
            continue
        raise InputError(f"{where}: unparsed line ({line[:40]!r})")

    if current is not None:
        raise InputError(f"{path}: subcircuit {current} has no .ENDS")
    if not found:
        raise InputError(f"{path}: no subcircuit named {cell}")
    if not devices:
        raise InputError(f"{path}: subcircuit {cell} holds no transistor")
    return Netlist(cell, pins, devices, path)


def read_device(words, where):
    if len(words) < 6:
        raise InputError(f"{where}: transistor line with fewer than four nodes and a model")
    name, drain, gate, source, _, model = words[:6]
    kind = MODELS.get(model)
    if kind is None:
        raise InputError(f"{where}: {name} has the unknown model {model}")
    params = {}
    for word in words[6:]:
        match = PARAM.match(word)
        if not match:
            raise InputError(f"{where}: {name} has an unparsed parameter {word!r}")
        params[match.group(1).upper()] = match.group(2)
    if "W" not in params or "L" not in params:
        raise InputError(f"{where}: {name} has no W or no L")
    if "M" in params and number(params["M"], where) != 1:
        raise InputError(f"{where}: {name} has a multiplier, which the checks do not read")
    width = number(params["W"], where) * 1e6
    length = number(params["L"], where) * 1e6
    if width <= 0 or length <= 0:
        raise InputError(f"{where}: {name} has a width or length that is not positive")
    return Device(name, kind, drain, gate, source, width, length)
