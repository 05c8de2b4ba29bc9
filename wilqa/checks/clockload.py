# ==============================================================================
# clockload.py : gate load on each clock net against Liberty
# ==============================================================================

from dataclasses import dataclass, field
from pathlib import Path

from wilqa.checks.cells import NO_LOGIC, cell_pins, not_judged
from wilqa.checks.netlist import read_netlist
from wilqa.checks.switch import Circuit

# ------------------------------------------------------------------------------
# Gate capacitance per area
# ------------------------------------------------------------------------------

# Oxide capacitance eps0 * epsroxo / toxo of the kit's PSP model cards at the
# typical corner (libs.tech/ngspice/models/sg13g2_moslv_parm.lib, model cards
# sg13g2_lv_nmos and sg13g2_lv_pmos: toxo 2.2404e-09 m and 1.9704e-09 m, epsroxo 3.9).
EPS0     = 8.8541878128e-12
EPSROXO  = 3.9
TOXO     = {"n": 2.2404e-9, "p": 1.9704e-9}
GATE_CAP = {kind: EPS0 * EPSROXO / thickness * 1e3 for kind, thickness in TOXO.items()}  # fF/um2

# The Liberty pin capacitance is the charge an edge draws, divided by the swing. It is
# below W x L x Cox for a gate whose channel does not invert over the edge (a device
# in a stack whose inner node floats keeps little more than its overlap, about 0.45
# of W x L x Cox here), and above it by the overlap, fringe and the cell's own wiring.
# A ratio outside 0.5 to 2.0 means a gate on the pin that the Liberty does not carry,
# or Liberty load that no gate on the pin explains.
BAND = (0.5, 2.0)


@dataclass
class Load:
    cell:      str
    judged:    bool
    reason:    str = ""
    clock:     str = None
    areas:     dict = field(default_factory=dict)    # net -> W x L in um2
    kinds:     dict = field(default_factory=dict)    # net -> ["pin", "buffered", "internal"]
    gate_cap:  float = None                          # fF, gates on the clock pin
    liberty:   float = None                          # fF
    ratio:     float = None
    gated:     bool = False
    faults:    list = field(default_factory=list)

    @property
    def passed(self):
        return not self.faults


def gate_area(circuit, net):
    return sum(device.area for device in circuit.on_gate.get(net, ()))


def gate_capacitance(circuit, net):
    return sum(device.area * GATE_CAP[device.kind] for device in circuit.on_gate.get(net, ()))


def clock_load(path, library, cell=None, no_logic=NO_LOGIC):
    """Judge one cell's netlist; a file or Liberty that cannot be read is an InputError."""
    cell = cell or Path(path).stem
    reason = not_judged(path, cell, no_logic)
    if reason:
        return Load(cell, False, reason)
    pins = cell_pins(library, cell)
    if pins.clock is None:
        read_netlist(path, cell)
        return Load(cell, False, "not judged: no clock pin in the Liberty")

    circuit = Circuit(read_netlist(path, cell), pins.inputs, pins.outputs)
    load = Load(cell, True, clock=pins.clock, liberty=pins.clock_capacitance)

    # Clock nets and their gate areas
    buffered = buffered_nets(circuit, pins.clock)
    internal = sorted({device.gate for pair in circuit.pass_pairs() for side in pair for device in side})
    load.kinds[pins.clock] = ["pin"]
    for net in buffered:
        load.kinds[net] = ["buffered"]
    for net in internal:
        load.kinds.setdefault(net, []).append("internal")
    load.areas = {net: gate_area(circuit, net) for net in load.kinds}

    # Pin capacitance against the gates on the pin
    load.gate_cap = gate_capacitance(circuit, pins.clock)
    if load.gate_cap <= 0:
        load.faults.append(f"no gate on the clock pin {pins.clock}")
    else:
        load.ratio = load.liberty / load.gate_cap
        if not BAND[0] <= load.ratio <= BAND[1]:
            load.faults.append(f"Liberty {pins.clock} capacitance is {load.ratio:.4f} times the gates "
                               f"on it, outside {BAND[0]:g} to {BAND[1]:g}")

    # Where the raw clock may go in a gated cell
    load.gated, faults = gating(circuit, pins.clock)
    load.faults += faults
    return load


def buffered_nets(circuit, clock):
    """Nets driven only by inverters or buffers from the clock, nearest first."""
    found, todo = [], [clock]
    while todo:
        net = todo.pop(0)
        for output in sorted(circuit.static):
            if output not in found and output != clock and circuit.inverter_input(output) == net:
                found.append(output)
                todo.append(output)
    return found


def owners(circuit):
    """The static gate output that each device drives, by device name."""
    owner = {}
    for output, (_, devices) in circuit.static.items():
        for device in devices:
            owner[device.name] = output
    return owner


def gating(circuit, clock):
    """(gated, faults): in a gated cell the clock reaches only gating gates, or one
    clock buffer (one inverter or two in series) whose output does the same."""
    owner = owners(circuit)

    def loads(net):
        gates, inverters, others = set(), set(), []
        for device in sorted(circuit.on_gate.get(net, ()), key=lambda device: device.name):
            output = owner.get(device.name)
            if output is None:
                others.append(device)
            elif circuit.static[output][0] == (net,):
                inverters.add(output)
            else:
                gates.add(output)
        return gates, sorted(inverters), others

    stages, net = [], clock
    while True:
        gates, inverters, others = loads(net)
        stages.append((net, gates, inverters, others))
        if len(inverters) == 1 and len(stages) < 3:
            net = inverters[0]
            continue
        break
    if not any(gates for _, gates, _, _ in stages):
        return False, []

    faults = []
    for index, (net, _, inverters, others) in enumerate(stages):
        for device in others:
            faults.append(f"{net} drives {device.name}, the {device.kind.upper()}FET between "
                          f"{device.drain} and {device.source}, which is in no static gate "
                          "(a transmission gate or clocked stack)")
        if len(inverters) > 1:
            faults.append(f"{net} drives {len(inverters)} inverters ({', '.join(inverters)}), "
                          "more than one clock buffer")
        elif inverters and index == len(stages) - 1:
            faults.append(f"{net} drives a third inverter in series ({inverters[0]}), "
                          "past one clock buffer")
    return True, faults
