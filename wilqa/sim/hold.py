# ==============================================================================
# hold.py : figures of the hold bench from its waveforms
# ==============================================================================

import sys
from dataclasses import dataclass

import numpy as np

from wilqa.errors import InputError
from wilqa.sim.gating import crossings, level_at, post_inputs, read_waves

WAVES = "hold_waves.txt"
CLOCK = "v(ckin)"

# A CK level is judged as a hold when it lasts this long
HOLD = 200e-6

# Each hold is read at these fractions of its length and once more this long before
# its end, ahead of the CK edge that ends it
FRACTIONS = (0.25, 0.5, 0.75)
BEFORE_END = 1e-9

# A probe reads wrong when it lies more than this fraction of VDD from the rail of its
# expected value. A node kept by its feedback stays within millivolts of the rail, so a
# leaking node shows here long before it crosses mid-supply.
MARGIN = 0.1


@dataclass(frozen=True)
class Cell:
    """One cell of the bench and the storage node judged at each CK level.

    nodes maps a CK level to the net and whether that net carries Q's value or its
    complement. A latch is open at the CK level that its closing edge ends.
    """
    name: str
    suffix: str
    data: str
    closes_rising: bool
    latch: bool
    nodes: dict

    @property
    def q(self):
        return f"v(q{self.suffix})"

    def inner(self, net):
        return f"v(x{self.suffix}.{net})"

    def is_open(self, level):
        return self.latch and level != self.closes_rising


FLIP_FLOP_NODES = {True: ("m", True), False: ("s", False)}
LATCH_NODES = {True: ("s", False), False: ("s", False)}

CELLS = (
    Cell("gdff_1",  "g", "v(drise)", closes_rising=True,  latch=False, nodes=FLIP_FLOP_NODES),
    Cell("tgdff_1", "t", "v(drise)", closes_rising=True,  latch=False, nodes=FLIP_FLOP_NODES),
    Cell("glatp_1", "p", "v(dfall)", closes_rising=False, latch=True,  nodes=LATCH_NODES),
    Cell("glatn_1", "n", "v(drise)", closes_rising=True,  latch=True,  nodes=LATCH_NODES),
)


# ------------------------------------------------------------------------------
# Holds and expected values
# ------------------------------------------------------------------------------

def holds(time, ck, vdd, least=HOLD):
    """(start, end, CK level) of every stretch between CK crossings that lasts long enough."""
    bounds = [float(time[0])] + [at for at, _ in crossings(time, ck, vdd / 2)] + [float(time[-1])]
    return [(start, end, level_at(time, ck, (start + end) / 2, vdd))
            for start, end in zip(bounds, bounds[1:]) if end - start >= least]


def read_points(start, end):
    return [start + fraction * (end - start) for fraction in FRACTIONS] + [end - BEFORE_END]


def expected_q(cell, time, ck, d, at, level, vdd):
    """Q that the drive sequence calls for: D now in an open latch, else D at the last closing edge."""
    if cell.is_open(level):
        return level_at(time, d, at, vdd)
    closing = [edge for edge, rising in crossings(time, ck, vdd / 2)
               if rising == cell.closes_rising and edge < at]
    if not closing:
        raise InputError(f"{cell.name}: no closing CK edge before {at * 1e6:.3f} us")
    return level_at(time, d, closing[-1], vdd)


def wrong(value, expected, vdd, margin=MARGIN):
    return abs(value - (vdd if expected else 0.0)) > margin * vdd


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def count_errors(waves, cell, vdd):
    """Q errors and storage-node errors over every read of every hold of one cell."""
    time, ck, d = waves["time"], waves[CLOCK], waves[cell.data]
    q_errors = node_errors = 0
    covered = set()
    for start, end, level in holds(time, ck, vdd):
        net, same = cell.nodes[level]
        for at in read_points(start, end):
            value = expected_q(cell, time, ck, d, at, level, vdd)
            if not cell.is_open(level) and level_at(time, d, at, vdd) == value:
                raise InputError(f"{cell.name}: D equals the stored {int(value)} at "
                                 f"{at * 1e6:.3f} us, so the hold is not against D")
            q_errors += wrong(float(np.interp(at, time, waves[cell.q])), value, vdd)
            node = float(np.interp(at, time, waves[cell.inner(net)]))
            node_errors += wrong(node, value == same, vdd)
            covered.add((level, value))
    missing = [f"Q = {int(value)} at CK {'high' if level else 'low'}"
               for value in (False, True) for level in (True, False)
               if (level, value) not in covered]
    if missing:
        raise InputError(f"{cell.name}: no hold of {HOLD * 1e6:g} us for {', '.join(missing)}")
    return q_errors, node_errors


def needed_columns():
    names = ["time", CLOCK]
    for cell in CELLS:
        names += [cell.data, cell.q] + [cell.inner(net) for net, _ in cell.nodes.values()]
    return list(dict.fromkeys(names))


def figures(waves, vdd):
    lines = []
    for cell in CELLS:
        q_errors, node_errors = count_errors(waves, cell, vdd)
        lines += [f"{cell.name}_q_errors = {q_errors}", f"{cell.name}_node_errors = {node_errors}"]
    return lines


def main(argv=None):
    inputs = post_inputs("hold", argv)
    if inputs is None:
        return 2
    folder, vdd = inputs
    try:
        waves = read_waves(folder / WAVES, needed_columns())
        for line in figures(waves, vdd):
            print(line)
    except InputError as error:
        print(f"hold: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
