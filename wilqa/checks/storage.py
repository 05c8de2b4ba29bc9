# ==============================================================================
# storage.py : storage nodes that float while their latch is closed
# ==============================================================================

import itertools
from dataclasses import dataclass, field
from pathlib import Path

from wilqa.checks.cells import NO_LOGIC, cell_pins, not_judged
from wilqa.checks.netlist import read_netlist
from wilqa.checks.switch import MAX_STATES, Circuit
from wilqa.errors import InputError


@dataclass
class Storage:
    cell:     str
    judged:   bool
    reason:   str = ""
    clock:    str = None
    nodes:    list = field(default_factory=list)    # storage nodes
    floating: dict = field(default_factory=dict)    # node -> states in which it floats
    states:   int = 0

    @property
    def passed(self):
        return not self.floating


def storage_nodes(path, library, cell=None, no_logic=NO_LOGIC):
    """Judge one cell: every state of its inputs and storage nodes is settled, and a
    storage node tied to no supply or input through conducting channels floats."""
    cell = cell or Path(path).stem
    reason = not_judged(path, cell, no_logic)
    if reason:
        return Storage(cell, False, reason)
    pins = cell_pins(library, cell)
    circuit = Circuit(read_netlist(path, cell), pins.inputs, pins.outputs)
    result = Storage(cell, True, clock=pins.clock, nodes=list(circuit.storage))

    count = 1 << (len(pins.inputs) + len(circuit.storage))
    if count > MAX_STATES:
        raise InputError(f"{cell}: {count} states of inputs and storage nodes, past the "
                         f"{MAX_STATES} that the check settles")
    result.states = count
    for inputs in itertools.product((0, 1), repeat=len(pins.inputs)):
        levels_in = dict(zip(pins.inputs, inputs))
        for charges in itertools.product((0, 1), repeat=len(circuit.storage)):
            held = dict(zip(circuit.storage, charges))
            _, driven = circuit.settle(levels_in, held)
            for node in circuit.storage:
                if node not in driven:
                    result.floating.setdefault(node, []).append((levels_in, held))
    return result


def phases(result, node):
    """The clock levels (or input states) in which a node was found floating."""
    states = result.floating[node]
    if result.clock:
        levels = sorted({inputs[result.clock] for inputs, _ in states})
        return ", ".join(f"{result.clock}={level}" for level in levels) + \
            f" ({len(states)} of {result.states} states)"
    return f"{len(states)} of {result.states} states"
