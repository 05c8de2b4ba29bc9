# ==============================================================================
# cells.py : what the netlist checks take from Liberty, cell by cell
# ==============================================================================

from dataclasses import dataclass
from pathlib import Path

from wilqa.char.verilog import literal, plain
from wilqa.errors import InputError
from wilqa.report import Library, number, state_kind

ROOT = Path(__file__).resolve().parent.parent.parent
LIBERTY = ROOT / "lib" / "wilqa_typ_1p20V_25C.lib"

# Cells without logic, which neither check judges
NO_LOGIC = {
    "tapend_1": "tap and end cell, no transistor",
    "fill_1":   "fill cell, no transistor",
    "fill_2":   "fill cell, no transistor",
}


@dataclass
class Pins:
    """A cell's pins by direction, its clock pin and that pin's capacitance in fF."""

    cell:    str
    inputs:  tuple
    outputs: tuple
    clock:   str = None
    clock_capacitance: float = None


def cell_pins(library, cell):
    """Pins of one Liberty cell; a cell missing from the Liberty is an InputError."""
    if cell not in library.cells():
        raise InputError(f"{cell} is in neither {library.path} nor the list of cells without logic")
    group = library.cell(cell)
    where = f"{library.path}: {cell}"
    pins = {plain(pin.args[0]): pin for pin in group.get_groups("pin")}
    if not pins:
        raise InputError(f"{where}: no pin groups")
    inputs = tuple(sorted(name for name, pin in pins.items() if plain(pin.get("direction", "")) == "input"))
    outputs = tuple(sorted(name for name, pin in pins.items() if plain(pin.get("direction", "")) == "output"))
    result = Pins(cell, inputs, outputs)
    kind = state_kind(group, where)
    if kind is None:
        return result
    state = group.get_groups(kind)[0]
    trigger = "clocked_on" if kind == "ff" else "enable"
    if state.get(trigger) is None:
        raise InputError(f"{where}: {kind} group has no {trigger}")
    clock, _ = literal(plain(state.get(trigger)), set(pins), f"{where}: {kind} {trigger}")
    capacitance = pins[clock].get("capacitance")
    if capacitance is None:
        raise InputError(f"{where}: clock pin {clock} has no capacitance")
    result.clock = clock
    result.clock_capacitance = number(capacitance, f"{where}: pin {clock} capacitance") * \
        library.scale["load"]
    return result


def open_liberty(path):
    return Library(path or LIBERTY)


def not_judged(path, cell, no_logic):
    """The reason a cell is not judged, or None; a missing netlist is an InputError."""
    if not Path(path).is_file():
        raise InputError(f"{path}: netlist not found")
    if cell in no_logic:
        return f"not judged: {no_logic[cell]}"
    return None
