# ==============================================================================
# gating.py : figures of the gating bench from its waveforms
# ==============================================================================

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from wilqa.char.verilog import array, plain
from wilqa.errors import InputError

WAVES = "gating_waves.txt"
REFERENCE = "tgdff_1"

# A Q change counts as taken at an edge when it crosses half the supply within
# this time of the rising CK crossing. It is a tenth of the 50 MHz period and
# over twice the slowest CK to Q of the Liberty tables.
EDGE_WINDOW = 2e-9

# Q is read this long before the next rising edge for the value that the edge
# stored, past every CK to Q of the bench.
READ_BEFORE = 1e-9

# Idle energy windows of the deck, four whole cycles each with D at 0 and at 1
PERIOD = 20e-9
ENERGY_WINDOWS = ((435e-9, 515e-9), (535e-9, 615e-9))

# Liberty states of the idle windows, and the library that each corner reads
IDLE_STATES = ("!D&!Q", "D&Q")
LIBERTY = "lib/wilqa_{corner}.lib"


@dataclass(frozen=True)
class Probe:
    """Waveform columns of one flip-flop in the bench, by instance suffix."""
    cell: str
    suffix: str
    gated_nets: tuple

    def column(self, name):
        return f"v({name}{self.suffix})"

    def inner(self, net):
        return f"v(x{self.suffix}.{net})"

    def supply(self, name):
        return f"i(v{name}{self.suffix})"


GATED = (Probe("gdff_1", "g", ("ckgm", "ckgm_n", "ckgs", "ckgs_n")),)
REFERENCE_PROBE = Probe(REFERENCE, "t", ())
UNLOADED = "u"


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def read_waves(path, needed):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: waveform file not found (the deck did not run to its end)")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise InputError(f"{path}: fewer than two samples")
    names = lines[0].split()
    if names[0] != "time":
        raise InputError(f"{path}: first column is {names[0]!r}, not time")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise InputError(f"{path}:{number}: {len(fields)} fields, {len(names)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise InputError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise InputError(f"{path}: a sample is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise InputError(f"{path}: time does not increase")
    missing = [name for name in needed if name not in names]
    if missing:
        raise InputError(f"{path}: no column {', '.join(missing)}")
    return {name: data[:, index] for index, name in enumerate(names)}


def crossings(time, values, level):
    """Times at which values cross level, each with True for a rising crossing."""
    above = values > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = values[index], values[index + 1]
        found.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), bool(above[index + 1])))
    return found


def level_at(time, values, at, vdd):
    return bool(np.interp(at, time, values) > vdd / 2)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def off_edge_changes(changes, edges, window=EDGE_WINDOW):
    """Q crossings that follow no rising CK edge within the window."""
    return sum(1 for at, _ in changes
               if not any(edge <= at <= edge + window for edge in edges))


def q_errors(time, d, q, edges, vdd, read_before=READ_BEFORE):
    """Edges after which Q, read before the next edge, differs from D at the edge."""
    errors = 0
    for edge, following in zip(edges, edges[1:]):
        if level_at(time, d, edge, vdd) != level_at(time, q, following - read_before, vdd):
            errors += 1
    return errors


def idle_cycles(time, d, q, edges, vdd):
    """Cycles, edge to next edge, through which D and Q stay at the same level."""
    idle = []
    for start, end in zip(edges, edges[1:]):
        inside = (time >= start) & (time < end)
        if np.any(inside) and np.all((d[inside] > vdd / 2) == (q[inside] > vdd / 2)):
            idle.append((start, end))
    return idle


def idle_toggles(toggles, cycles):
    """Crossings of gated-clock nets that fall inside an idle cycle."""
    return sum(1 for at, _ in toggles
               if any(start <= at < end for start, end in cycles))


def energy(time, current, start, end, vdd):
    """Energy that a supply delivers between two times; its current flows into the source."""
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise InputError(f"no samples between {start:g} and {end:g} s")
    return -vdd * float(np.trapezoid(current[inside], time[inside]))


def per_cycle(waves, windows, period, supplies, vdd):
    """Energy per cycle over the windows: each supply's energy, signed +1 or -1."""
    time = waves["time"]
    total = sum(sign * energy(time, waves[column], start, end, vdd)
                for start, end in windows for column, sign in supplies)
    return total / sum((end - start) / period for start, end in windows)


def driver(probe, pin):
    """A driver's supply less that of the unloaded driver of the same pin."""
    return [(probe.supply(pin), 1), (f"i(v{pin}{UNLOADED})", -1)]


def idle_energy(waves, probe, vdd, windows=ENERGY_WINDOWS, period=PERIOD):
    """Energy per cycle with D idle: the cell's supply and its drivers' less unloaded ones."""
    time = waves["time"]
    d, q = waves[probe.column("d")], waves[probe.column("q")]
    for start, end in windows:
        inside = (time >= start) & (time <= end)
        if np.any((d[inside] > vdd / 2) != (q[inside] > vdd / 2)):
            raise InputError(f"{probe.cell}: D differs from Q in the idle window "
                             f"{start * 1e9:g} to {end * 1e9:g} ns")
    supplies = [(probe.supply(""), 1)] + driver(probe, "ck") + driver(probe, "d")
    return per_cycle(waves, windows, period, supplies, vdd)


def clock_share(waves, probe, vdd, windows=ENERGY_WINDOWS, period=PERIOD):
    """Energy per idle cycle that the CK driver pays beyond an unloaded one."""
    return per_cycle(waves, windows, period, driver(probe, "ck"), vdd)


def transition_time(time, values, vdd, rising):
    """Mean 20 to 80 % time of the rising or falling transitions of a waveform."""
    low, high = (0.2 * vdd, 0.8 * vdd)
    first, second = (low, high) if rising else (high, low)
    starts = [at for at, up in crossings(time, values, first) if up == rising]
    ends = [at for at, up in crossings(time, values, second) if up == rising]
    spans = []
    for start in starts:
        later = [end for end in ends if end > start]
        if later:
            spans.append(later[0] - start)
    if not spans:
        raise InputError(f"no {'rising' if rising else 'falling'} transition from 20 to 80 %")
    return sum(spans) / len(spans)


def liberty_clock(liberty, cell, vdd, rise_slew, fall_slew, states=IDLE_STATES, pin_name="CK"):
    """C(pin) in F, C(pin) VDD^2 and the mean pin rise plus fall internal energy over the states, in J.

    Each table is read at the given 20 to 80 % transition times in seconds.
    """
    from wilqa.report import Library

    library = Library(liberty)
    group = library.cell(cell)
    where = f"{library.path}: {cell}"
    pins = [pin for pin in group.get_groups("pin") if pin.args and plain(pin.args[0]) == pin_name]
    if len(pins) != 1:
        raise InputError(f"{where}: {len(pins)} {pin_name} pins, expected one")
    pin = pins[0]
    try:
        capacitance = float(plain(pin["capacitance"])) * library.scale["load"] * 1e-15
    except (KeyError, TypeError, ValueError):
        raise InputError(f"{where}: {pin_name} has no capacitance") from None
    # An energy table holds V^2 times the load unit, pJ for a library in pF
    unit = library.scale["load"] * 1e-15
    to_index = library.scale["time"] * 1e-12
    internal = {}
    for power in pin.get_groups("internal_power"):
        when = plain(power.get("when", ""))
        if when not in states:
            continue
        energy = 0.0
        for key, slew in (("rise_power", rise_slew), ("fall_power", fall_slew)):
            tables = power.get_groups(key)
            if len(tables) != 1:
                raise InputError(f"{where}: {pin_name} {key} when {when}: {len(tables)} tables")
            index = array(tables[0], "index_1", f"{where}: {pin_name} {key}")[0]
            values = array(tables[0], "values", f"{where}: {pin_name} {key}")[0]
            if len(index) != len(values) or len(index) < 2:
                raise InputError(f"{where}: {pin_name} {key} when {when}: index and values differ")
            energy += float(np.interp(slew / to_index, index, values)) * unit
        internal[when] = energy
    missing = [state for state in states if state not in internal]
    if missing:
        raise InputError(f"{where}: {pin_name} has no internal_power when {', '.join(missing)}")
    return capacitance, capacitance * vdd ** 2, sum(internal.values()) / len(internal)


def hand_clock_energy(liberty, cell, vdd, rise_slew, fall_slew, states=IDLE_STATES):
    """Idle energy per cycle from Liberty in J: C(CK) VDD^2 plus CK rise and fall internal energy."""
    _, pin_energy, internal = liberty_clock(liberty, cell, vdd, rise_slew, fall_slew, states)
    return pin_energy + internal


def needed_columns():
    names = ["time", f"i(vck{UNLOADED})", f"i(vd{UNLOADED})"]
    for probe in GATED + (REFERENCE_PROBE,):
        names += [probe.column(pin) for pin in ("ck", "d", "q")]
        names += [probe.supply(pin) for pin in ("", "ck", "d")]
        names += [probe.inner(net) for net in probe.gated_nets]
    return names


def by_hand(waves, probe, vdd, liberty):
    """Lines of the hand figure of one cell beside its simulated idle energy."""
    time, ck = waves["time"], waves[probe.column("ck")]
    inside = np.zeros(len(time), dtype=bool)
    for start, end in ENERGY_WINDOWS:
        inside |= (time >= start) & (time <= end)
    rise = transition_time(time[inside], ck[inside], vdd, True)
    fall = transition_time(time[inside], ck[inside], vdd, False)
    hand = hand_clock_energy(liberty, probe.cell, vdd, rise, fall)
    simulated = idle_energy(waves, probe, vdd)
    return [f"{probe.cell}_idle_energy_fj = {simulated * 1e15:.4f}",
            f"{probe.cell}_clock_share_fj = {clock_share(waves, probe, vdd) * 1e15:.4f}",
            f"{probe.cell}_clock_hand_fj = {hand * 1e15:.4f}",
            f"{probe.cell}_clock_hand_ratio = {simulated / hand:.4f}"]


def figures(waves, vdd, liberty):
    """Printed lines of the bench: four locked figures per gated cell, then the hand figures."""
    time = waves["time"]
    reference = idle_energy(waves, REFERENCE_PROBE, vdd)
    lines = by_hand(waves, REFERENCE_PROBE, vdd, liberty)
    for probe in GATED:
        ck, d, q = (waves[probe.column(pin)] for pin in ("ck", "d", "q"))
        edges = [at for at, rising in crossings(time, ck, vdd / 2) if rising]
        if len(edges) < 2:
            raise InputError(f"{probe.cell}: fewer than two rising CK edges")
        cycles = idle_cycles(time, d, q, edges, vdd)
        if not cycles:
            raise InputError(f"{probe.cell}: no idle cycle, so the gated clocks are not judged")
        toggles = [crossing for net in probe.gated_nets
                   for crossing in crossings(time, waves[probe.inner(net)], vdd / 2)]
        own = idle_energy(waves, probe, vdd)
        lines += [
            f"off_edge_q_changes = {off_edge_changes(crossings(time, q, vdd / 2), edges)}",
            f"q_errors = {q_errors(time, d, q, edges, vdd)}",
            f"idle_clock_toggles = {idle_toggles(toggles, cycles)}",
            f"idle_energy_ratio = {own / reference:.4f}",
        ]
        lines += by_hand(waves, probe, vdd, liberty)
    return lines


def post_inputs(name, argv):
    """Run folder and supply voltage of a bench post script, or None after saying why."""
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        return folder, float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print(f"{name}: SIGNOFF_VDD is not set to a number", file=sys.stderr)
        return None


def main(argv=None):
    inputs = post_inputs("gating", argv)
    if inputs is None:
        return 2
    folder, vdd = inputs
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if not corner:
        print("gating: SIGNOFF_CORNER is not set", file=sys.stderr)
        return 2
    try:
        waves = read_waves(folder / WAVES, needed_columns())
        for line in figures(waves, vdd, LIBERTY.format(corner=corner)):
            print(line)
    except InputError as error:
        print(f"gating: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
