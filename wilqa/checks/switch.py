# ==============================================================================
# switch.py : switch-level reading of a transistor netlist
# ==============================================================================

import itertools
from collections import defaultdict

from wilqa.errors import InputError

SUPPLIES = {"VDD": 1, "VSS": 0}
MAX_INPUTS = 12       # inputs of one gate whose truth table is enumerated
MAX_STATES = 1 << 14  # input and storage assignments of one cell
MAX_PASSES = 200      # relaxation passes of one assignment


class Circuit:
    """A cell's transistors, with its static gates, storage nodes and pass devices."""

    def __init__(self, netlist, inputs, outputs):
        self.netlist = netlist
        self.cell = netlist.cell
        self.devices = netlist.devices
        self.inputs = tuple(inputs)
        self.pins = set(inputs) | set(outputs)
        missing = [pin for pin in self.pins | set(SUPPLIES) if not self.touches(pin)]
        if missing:
            raise InputError(f"{netlist.path}: {self.cell} has no device on {', '.join(sorted(missing))}")

        self.on_channel = defaultdict(list)
        self.on_gate = defaultdict(list)
        for device in self.devices:
            self.on_gate[device.gate].append(device)
            for end in set(device.ends):
                self.on_channel[end].append(device)
        self.static = {}
        for net in sorted(self.on_channel):
            if net not in SUPPLIES and net not in self.inputs and not self.internal(net):
                gate = self.static_gate(net)
                if gate is not None:
                    self.static[net] = gate
        self.storage = sorted(net for net in self.on_channel
                              if net not in SUPPLIES and net not in self.inputs
                              and net not in self.static and not self.internal(net))

    def touches(self, net):
        return any(net in (device.drain, device.gate, device.source) for device in self.devices)

    def internal(self, net):
        """A node inside a stack: channels only, no gate, not a pin or supply."""
        return net not in SUPPLIES and net not in self.pins and not self.on_gate.get(net)

    # --------------------------------------------------------------------------
    # Static gates
    # --------------------------------------------------------------------------

    def network(self, output):
        """Devices from output through stack nodes to a supply, and the other nets reached."""
        devices, far, seen, todo = set(), set(), {output}, [output]
        while todo:
            net = todo.pop()
            for device in self.on_channel.get(net, ()):
                other = device.source if device.drain == net else device.drain
                if other in SUPPLIES or other in seen:
                    devices.add(device)
                elif self.internal(other):
                    devices.add(device)
                    seen.add(other)
                    todo.append(other)
                else:
                    far.add(other)
        return devices, far

    def static_gate(self, output):
        """(inputs, devices) when output is driven by complementary pull-up and pull-down.
        Channels from output to other nets, such as a transmission gate that it feeds,
        are not part of the gate."""
        devices, _ = self.network(output)
        inputs = sorted({device.gate for device in devices})
        if output in inputs or any(net in SUPPLIES for net in inputs):
            return None
        if len(inputs) > MAX_INPUTS:
            raise InputError(f"{self.cell}: the gate driving {output} has {len(inputs)} inputs, "
                             f"past the {MAX_INPUTS} that the check enumerates")
        for values in itertools.product((0, 1), repeat=len(inputs)):
            levels = dict(zip(inputs, values))
            on = [device for device in devices if conducts(device, levels.get(device.gate))]
            reach = reached(output, on)
            if ("VDD" in reach) == ("VSS" in reach):
                return None
        return tuple(inputs), frozenset(devices)

    def inverter_input(self, net):
        """The input of the inverter driving net, or None."""
        gate = self.static.get(net)
        if gate is None or len(gate[0]) != 1:
            return None
        return gate[0][0]

    def pass_pairs(self):
        """Transmission gates: an NFET and a PFET across the same two nets."""
        by_ends = defaultdict(lambda: {"n": [], "p": []})
        for device in self.devices:
            if SUPPLIES.keys() & set(device.ends):
                continue
            by_ends[frozenset(device.ends)][device.kind].append(device)
        return [(pair["n"], pair["p"]) for pair in by_ends.values() if pair["n"] and pair["p"]]

    # --------------------------------------------------------------------------
    # Settling
    # --------------------------------------------------------------------------

    def settle(self, inputs, charges):
        """Net levels once every channel has settled, and the nets tied to a source."""
        levels = dict(SUPPLIES)
        levels.update(inputs)
        levels.update(charges)
        sources = set(SUPPLIES) | set(inputs)
        for _ in range(MAX_PASSES):
            on = [device for device in self.devices if conducts(device, levels.get(device.gate))]
            changed = False
            driven = set()
            for group in components(on, sources):
                tied = {levels[token[0]] for token in group if isinstance(token, tuple)}
                nets = {net for net in group if not isinstance(net, tuple)}
                if tied:
                    level = tied.pop() if len(tied) == 1 else None
                    driven |= nets
                else:
                    held = {levels.get(net) for net in nets if net in charges}
                    held.discard(None)
                    level = held.pop() if len(held) == 1 else None
                for net in nets:
                    if levels.get(net) != level:
                        levels[net] = level
                        changed = True
            if not changed:
                return levels, driven
        raise InputError(f"{self.cell}: levels did not settle within {MAX_PASSES} passes "
                         f"for inputs {inputs} and charges {charges}")


def conducts(device, level):
    if level is None:
        return False
    return level == 1 if device.kind == "n" else level == 0


def reached(start, devices):
    seen, todo = {start}, [start]
    links = defaultdict(list)
    for device in devices:
        links[device.drain].append(device.source)
        links[device.source].append(device.drain)
    while todo:
        net = todo.pop()
        for other in links[net]:
            if other not in seen:
                seen.add(other)
                if other not in SUPPLIES:
                    todo.append(other)
    return seen


def components(devices, sources):
    """Groups of nets joined by conducting devices. A source end is a token of its own
    for each device, so two paths never join through a supply or an input pin."""
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for device in devices:
        ends = [(end, device.name) if end in sources else end for end in device.ends]
        first, second = find(ends[0]), find(ends[1])
        if first != second:
            parent[first] = second
    groups = defaultdict(set)
    for node in list(parent):
        groups[find(node)].add(node)
    return list(groups.values())
