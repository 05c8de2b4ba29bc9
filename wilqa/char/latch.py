# ==============================================================================
# latch.py : decks and records of latch characterisation
# ==============================================================================

from collections import namedtuple

from wilqa.char import tables
from wilqa.char.spice import MARK, SimulationError, UnsettledError, expect, header, ramp
from wilqa.char.tables import (AGREE, CONSTRAINT_LOAD, CONSTRAINT_SLEWS, LATCH_LEAD, LOADS, NS, PF, PUSHOUT,
                               REFERENCE_WATCH, SETTLE, SLEWS, WATCH, WIDENINGS, alter_pwl, control_tail,
                               delay_step, delay_to_q, derive_lead, edge_measures, half_period, instance,
                               measured_step, nearer, num, ports_of, pwl, search, sim, start_of, toggles,
                               toward, trial_edges)
from wilqa.errors import InputError

# One ngspice process for each of these tables of a latch
TABLES = ("enable", "data", "setup", "hold", "passive", "leakage")

Pins = namedtuple("Pins", "clock data output high")

# Constraint search timing (s)
LEAD   = 0.3e-9     # quiet time before the earliest data edge
GLITCH = 0.10       # a hold holds while Q moves by at most this share of the supply


def latch_pins(cell):
    """Enable, data and output pins, and whether the latch is transparent while CK is high."""
    logic = cell.logic or {}
    where = f"cells/{cell.name}/cell.yaml"
    for key in ("enable", "data_in", "output"):
        if key not in logic:
            raise InputError(f"{where}: latch logic lacks key '{key}'")
    enable = str(logic["enable"]).replace(" ", "")
    clock = enable.removeprefix("!")
    inputs, outputs = cell.inputs(), cell.outputs()
    if clock not in inputs:
        raise InputError(f"{where}: enable '{logic['enable']}' is not an input pin or its complement")
    if logic["data_in"] not in inputs:
        raise InputError(f"{where}: data_in '{logic['data_in']}' is not an input pin")
    if logic["output"] not in outputs:
        raise InputError(f"{where}: output '{logic['output']}' is not an output pin")
    return Pins(clock, logic["data_in"], logic["output"], enable == clock)


def clock_level(pins, enabled):
    """CK as 0 or 1 for the latch enabled or not."""
    return int(bool(enabled) == pins.high)


def volts(level):
    return "{vdd}" if level else "0"


# A gated latch closes as soon as Q equals D, so it has no transparent DC state, and the
# operating point can settle with Q and the gated clock at mid-rail, as the schematic of
# glatn_1 did. Every deck holds Q at its first level through the operating point.
def initial(output, level):
    return [f".ic v({output})={level}"]


def deck(table, cell, corner, netlist, warm=None):
    pins = latch_pins(cell)
    if table == "enable":
        return tables.delay_deck(cell, corner, netlist, pins=pins[:3], falling=not pins.high,
                                 extra=initial(pins.output, 0), prime=False)
    if table == "data":
        return data_deck(cell, corner, netlist)
    if table in ("setup", "hold"):
        return constraint_deck(cell, corner, netlist, table, warm=warm)
    if table == "passive":
        return passive_deck(cell, corner, netlist)
    if table == "leakage":
        return tables.leakage_deck(cell, corner, netlist, pins=pins[:3], steps=leakage_steps(pins),
                                   extra=initial(pins.output, volts(LEAKAGE_STEPS[0][1])))
    raise InputError(f"unknown table {table}")


# ------------------------------------------------------------------------------
# D to Q delay, output slew and output energy, latch transparent (7 x 7)
# ------------------------------------------------------------------------------

# D changes only after the gated clock of the change before it has closed. The first run
# of each point takes the rise and the time at which the labelled gated clock (GATED)
# comes within CLOSED of the supply to its closed rail, and D falls h after that time in
# the second run, and 2h after it in the third. At the slow corner the gated clock of
# glatp_1 closed 1.2 ns after D rose, past h at the fastest slew and lightest load, and a
# fall in that window passed through a latch still open.
GATED       = "ckg"
CLOSED      = 0.10
CLOSE_WATCH = 3e-9     # the first run goes on this long past h for the gated clock (s)


def data_deck(cell, corner, netlist):
    """D to Q with the latch held open, D rising at LATCH_LEAD and falling h after its gated clock closed."""
    clock, data, output, _ = pins = latch_pins(cell)
    vdd = corner["vdd"]
    lines = header(f"wilqa char {cell.name} {corner['name']} data", cell, corner, netlist)
    lines += [f"VCK {clock} 0 {volts(clock_level(pins, True))}",
              f"VD {data} 0 {pwl(toggles([(LATCH_LEAD, 1e-11), (LATCH_LEAD + 1e-9, 1e-11)], 0.0, vdd))}",
              f"CL {output} 0 1e-15",
              instance(cell, ports_of(cell, {})),
              *initial(output, "0"),
              ".control", "set noaskquit", "setplot const", "let count = 0"]

    # A positive latch's gated clock closes falling, a negative one's rising
    closing = (f"={num(CLOSED * vdd)} td={{}} fall=1" if pins.high
               else f"={num((1 - CLOSED) * vdd)} td={{}} rise=1")
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            h = half_period(slew, load) + SETTLE
            edge = ramp(slew) * NS
            rising = LATCH_LEAD
            step = "$&step" if i else delay_step(load)
            lines += [f"alter cl = {num(load * PF)}"]
            lines += measured_step(j, load) if i else []

            # Rise, and the gated clock's closing after it
            lines += [alter_pwl("VD", toggles([(rising, edge)], 0.0, vdd))]
            lines += sim(num(rising + h + CLOSE_WATCH), step=step, reset=False, measures=[
                *edge_measures("r", data, "rise", output, "rise", rising, rising + h, vdd),
                f"meas tran tclose when v(xdut.{GATED}){closing.format(num(rising))}",
                'set dr = "$&dr"', 'set sr = "$&sr"', 'set qr = "$&qr"', 'set tclose = "$&tclose"',
                *([f'set rise{j} = "$&sr"'] if not i else [])])
            lines += ["let tclose = $tclose"]

            # Falls h and 2h after the gated clock closed
            for name, spacing in (("", h), ("later_", 2 * h)):
                lines += [f"let tf = tclose + {num(spacing)}", f"let tg = tf + {num(edge)}", f"let te = tf + {num(h)}",
                          f"alter @vd[pwl] = [ 0 0 {num(rising)} 0 {num(rising + edge)} {num(vdd)}"
                          f" $&tf {num(vdd)} $&tg 0 ]"]
                lines += sim("$&te", step=step, reset=False, measures=[
                    *edge_measures("f", data, "fall", output, "fall", "$&tf", "$&te", vdd),
                    *(f'set {name}{figure} = "$&{figure}"' for figure in ("df", "sf", "qf")),
                    *([f'set fall{j} = "$&sf"'] if not i and not name else [])])

            # The rise and the first fall in one row, as the delay deck prints them
            lines += [f'echo "{MARK} d{i}_{j} $dr $df $sr $sf $qr $qf"',
                      f'echo "{MARK} s{i}_{j} $later_df $later_sf $later_qf"']
    return control_tail(lines)


# ------------------------------------------------------------------------------
# Setup and hold against the closing edge (3 x 3)
# ------------------------------------------------------------------------------

def constraint_deck(cell, corner, netlist, kind, slews=None, windows=None, widenings=WIDENINGS, warm=None):
    """Setup or hold of D against the closing edge for both data edges.

    The latch is transparent from the start, so Q already holds the first data level. Setup
    passes while D to Q grows by at most PUSHOUT over its reference, taken with the data edge
    a derived lead ahead of the clock. Hold passes while Q stays within GLITCH of its rail
    after the data pin moves past the closing edge. warm holds the committed figure (s) of
    each (edge, i, j) that a search starts from instead of its neighbours.
    """
    clock, data, output, _ = pins = latch_pins(cell)
    slews = slews or CONSTRAINT_SLEWS
    vdd = corner["vdd"]
    half = vdd / 2
    setup = kind == "setup"
    fast = ramp(SLEWS[0]) * NS
    opened = [(0, clock_level(pins, True))]

    # Sources are rewritten with alter before every run; the points written here are
    # placeholders. Q's initial level follows vb, which takes effect at a reset.
    lines = header(f"wilqa char {cell.name} {corner['name']} {kind}", cell, corner, netlist)
    lines += [".param vb=0",
              f"VCK {clock} 0 {volts(clock_level(pins, True))}",
              f"VD {data} 0 pwl(0 0 1e-9 0)",
              f"CL {output} 0 {num(CONSTRAINT_LOAD * PF)}",
              instance(cell, ports_of(cell, {})),
              *initial(output, "{vb}"),
              ".control", "set noaskquit", "setplot const", "let count = 0"]

    # Reference D to Q delay at each data slew, the data edge the lead ahead of the clock
    def reference(key, room, name):
        edge, i = key
        held = 0 if edge == "rise" else 1
        return [f"alterparam vb = {num(held * vdd)}", "reset", f"let probe = {room}",
                *trial_edges(opened, [(0, held)], held, 1 - held, fast, ramp(slews[i]) * NS, "setup", vdd, LEAD),
                f"let tend = tck + {num(REFERENCE_WATCH)}", "let tlast = tend - 1e-12"] + \
            sim("$&tend", delay_to_q(data, ("rise", "fall")[held], output, 1 - held, half, since="0"), reset=False) + [f"let {name} = $delay"]

    keys = [(edge, i) for edge in ("rise", "fall") for i in range(len(slews))]
    lines += derive_lead(keys, reference, kind)

    for edge in ("rise", "fall"):
        held = 0 if edge == "rise" else 1
        target = 1 - held if setup else held
        towards = "gt" if target else "lt"
        lines += [f"alterparam vb = {num(held * vdd)}", "reset"]

        # Searches in row order, each seeded from the neighbours done. Every trial rewrites
        # both sources without a reset, and starts its first edge at LEAD, because the latch
        # has held Q since the operating point.
        for i in range(len(slews)):
            for j in range(len(slews)):
                label = f"{kind}_{edge}_{i}_{j}"
                clock_ramp, data_ramp = ramp(slews[j]) * NS, ramp(slews[i]) * NS
                seed, window, reach = start_of(edge, i, j, windows, warm, widenings)
                lines += [f"let seed = {seed}", f"let span = {num(window)}"]
                move = trial_edges(opened, [(0, held)], held, 1 - held, clock_ramp, data_ramp, kind, vdd, LEAD)
                move += [f"let tend = tck + 3 * {edge}ref{i} + {num(clock_ramp / 2 + data_ramp + WATCH)}",
                         "let tlast = tend - 1e-12"]
                if setup:
                    probe = setup_probe(output, f"{edge}ref{i}", towards, half, move)
                else:
                    probe = hold_probe(output, held, vdd, move)
                lines += search(label, probe, reach)
                lines += [f"let {edge}{i}{j} = hi"]
    return control_tail(lines)


def setup_probe(output, reference, towards, half, move):
    """Q read PUSHOUT past the reference delay after the data edge, and at the end."""
    def probe(at):
        # Past tlast the late data edge has nothing left to show, so tp stops there
        return [f"let probe = {at}", *move,
                f"let tp = tck - probe + {1 + PUSHOUT} * {reference}",
                "if tp gt tlast", "let tp = tlast", "end"] + sim("$&tend", [
            f"meas tran qa find v({output}) at=$&tp",
            f"meas tran qb find v({output}) at=$&tlast",
        ], f"(qa {towards} {half}) and (qb {towards} {half})", reset=False,
            margin=nearer("margin", toward("qa", towards, half), toward("qb", towards, half)))
    probe.limits = (-0.9 * half, 0.9 * half)
    return probe


def hold_probe(output, held, vdd, move):
    """Q's furthest excursion from its held rail over the whole run."""
    extreme, test = ("max", f"lt {num(GLITCH * vdd)}") if held == 0 else ("min", f"gt {num((1 - GLITCH) * vdd)}")
    towards, level = ("lt", num(GLITCH * vdd)) if held == 0 else ("gt", num((1 - GLITCH) * vdd))

    def probe(at):
        return [f"let probe = {at}", *move] + sim("$&tend", [
            f"meas tran qx {extreme} v({output}) from={num(LEAD / 2)} to=$&tlast",
        ], f"qx {test}", reset=False, margin=[f"let margin = {toward('qx', towards, level)}"])
    # The margin runs from GLITCH of the supply with no glitch down to GLITCH less the
    # whole supply with Q flipped, and is smooth well inside those ends
    probe.limits = (-(1 - 2 * GLITCH) * vdd, 0.8 * GLITCH * vdd)
    return probe


# ------------------------------------------------------------------------------
# Input capacitance and input energy with no output change (7)
# ------------------------------------------------------------------------------

# Edges at k * h as (k, pin, new level, window); CK levels here are enable levels.
# D moves while the latch is closed, and the latch opens and closes with D = Q = 0.
# Q then follows D at 9h, the latch closes and opens again with D = Q = 1, and D moves
# once more while it is closed. Q takes up to 0.6 ns to follow D into the 23 fF load, so
# 2h pass before the next edge.
#
# A whole clock cycle runs unmeasured after D or Q has moved and before the CK windows,
# because the first CK edges after such a move recharge inner nodes of the compare
# stack, which an idle clock never does. The CK tables must hold the idle clock.
PASSIVE_EDGES = ((1, "enable", 0, None), (2, "data", 1, "d_rise_q0"), (3, "data", 0, "d_fall_q0"),
                 (4, "enable", 1, None), (5, "enable", 0, None),
                 (6, "enable", 1, "q0"), (7, "enable", 0, "q0"),
                 (8, "enable", 1, None), (9, "data", 1, None),
                 (11, "enable", 0, None), (12, "enable", 1, None),
                 (13, "enable", 0, "q1"), (14, "enable", 1, "q1"),
                 (15, "enable", 0, None), (16, "data", 0, "d_fall_q1"), (17, "data", 1, "d_rise_q1"))
PASSIVE_END = 18
PASSIVE_WINDOWS = ("d_rise_q0", "d_fall_q0", "d_rise_q1", "d_fall_q1",
                   "ck_rise_q0", "ck_fall_q0", "ck_rise_q1", "ck_fall_q1")


def passive_edges(pins):
    """(k, source, CK or D rises, window name or None) of each edge."""
    edges = []
    for start, pin, level, name in PASSIVE_EDGES:
        if pin == "enable":
            rising = clock_level(pins, level)
            window = name and f"ck_{'rise' if rising else 'fall'}_{name}"
            edges.append((start, "VCK", rising, window))
        else:
            edges.append((start, "VD", level, name))
    return edges


def edges_pwl(first, edges):
    points, level = [f"0 {volts(first)}"], first
    for start, rising in edges:
        points += [f"{{{start}*h}} {volts(level)}", f"{{{start}*h+r}} {volts(rising)}"]
        level = rising
    return "pwl(" + " ".join(points) + ")"


def passive_deck(cell, corner, netlist, fineness=1):
    clock, data, output, _ = pins = latch_pins(cell)
    edges = passive_edges(pins)
    lines = header(f"wilqa char {cell.name} {corner['name']} passive", cell, corner, netlist)
    lines += [".param r=1e-10 h=1e-9",
              f"VCK {clock} 0 {edges_pwl(clock_level(pins, True), [(k, up) for k, pin, up, _ in edges if pin == 'VCK'])}",
              f"VD {data} 0 {edges_pwl(0, [(k, up) for k, pin, up, _ in edges if pin == 'VD'])}",
              f"CL {output} 0 {num(CONSTRAINT_LOAD * PF)}",
              instance(cell, ports_of(cell, {})),
              *initial(output, "0"),
              ".control", "set noaskquit", "setplot const", "let count = 0"]
    spans = {name: (start, source) for start, source, _, name in edges if name}
    lines += tables.passive_sweep(PASSIVE_WINDOWS, spans, PASSIVE_END, SETTLE, fineness)
    return control_tail(lines)


# ------------------------------------------------------------------------------
# Leakage in every state of CK, D and Q
# ------------------------------------------------------------------------------

# (enable, D) at each step, the first only settling the cell. A transparent latch has
# Q = D, so six of the eight states of CK, D and Q exist.
LEAKAGE_STEPS = [(1, 0), (0, 0), (0, 1), (1, 1), (0, 1), (0, 0), (1, 0)]
LEAKAGE_STATES = 6


def leakage_steps(pins):
    return [(clock_level(pins, enabled), level) for enabled, level in LEAKAGE_STEPS]


def leakage_q(steps=LEAKAGE_STEPS):
    """Q after each (enable, D) step: D while enabled, else the level last taken."""
    q, levels = None, []
    for enabled, level in steps:
        if enabled:
            q = level
        levels.append(q)
    return levels


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def spaced(rows, through, corner, source, leak):
    """Each fall of the data tables agrees within AGREE with the fall placed twice as late."""
    vdd = corner["vdd"]
    expect(rows, [f"s{i}_{j}" for i in range(len(SLEWS)) for j in range(len(LOADS))], 3, source)
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            delay, transition, charge = rows[f"s{i}_{j}"]
            leak_energy = -leak * vdd * (half_period(slew, load) + SETTLE)
            later = {"cell_fall": delay / NS, "fall_transition": transition / NS,
                     "fall_power": (-charge * vdd - leak_energy) * tables.PJ}
            for name, value in later.items():
                first = through[name][i][j]
                if abs(value - first) > AGREE * abs(first):
                    raise UnsettledError(f"{source}: {name} at slew {slew}, load {load} moves from {first:.6g}"
                                         f" to {value:.6g} with D falling 2h instead of h after its gated clock"
                                         f" closed, past {AGREE * 100:g} %")


def larger_each(first, second):
    return [max(one, other) for one, other in zip(first, second)]


def parts(cell, corner, rows):
    """Pins, timing, power and leakage of a latch record from the printed rows of its tables."""
    clock, data, output, _ = pins = latch_pins(cell)
    source = f"{cell.name} {corner['name']}"
    leakage = tables.leakage_states(rows["leakage"], cell, corner, f"{source} leakage",
                                    pins=pins[:3], steps=leakage_steps(pins), expected=leakage_q())
    if len(leakage) != LEAKAGE_STATES:
        raise SimulationError(f"{source} leakage: {len(leakage)} states, not {LEAKAGE_STATES}")
    leak = tables.static_current(leakage, corner["vdd"])
    enable = tables.delay_tables(rows["enable"], corner, f"{source} enable", leak)
    through = tables.delay_tables(rows["data"], corner, f"{source} data", leak)
    spaced(rows["data"], through, corner, f"{source} data", leak)
    setup = tables.constraint_tables(rows["setup"], "setup", f"{source} setup", phases=False)
    hold = tables.constraint_tables(rows["hold"], "hold", f"{source} hold", phases=False)
    energy, charge = tables.passive_tables(rows["passive"], corner, f"{source} passive", leak,
                                           windows=PASSIVE_WINDOWS)
    # D moves with the latch closed at either level of Q, and the larger figure of each
    # edge is written, because the when of the D table leaves Q open
    data_charge = {edge: larger_each(charge[f"d_{edge}_q0"], charge[f"d_{edge}_q1"]) for edge in ("rise", "fall")}
    data_energy = {edge: larger_each(energy[f"d_{edge}_q0"], energy[f"d_{edge}_q1"]) for edge in ("rise", "fall")}
    found = {
        data: {"direction": "input", **tables.pin_capacitance(data_charge["rise"], data_charge["fall"])},
        clock: {"direction": "input", "clock": True,
                **tables.pin_capacitance(charge["ck_rise_q0"], charge["ck_fall_q0"])},
        output: {"direction": "output", "max_capacitance": LOADS[-1]},
    }

    opening, closing = ("rising", "falling") if pins.high else ("falling", "rising")
    closed = f"!{clock}" if pins.high else clock
    delays = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    constraint = CONSTRAINT_SLEWS
    timing = [
        {"pin": output, "related_pin": data, "timing_type": "combinational",
         "timing_sense": "positive_unate", "index_1": SLEWS, "index_2": LOADS,
         **{name: through[name] for name in delays}},
        {"pin": output, "related_pin": clock, "timing_type": f"{opening}_edge",
         "timing_sense": "non_unate", "index_1": SLEWS, "index_2": LOADS,
         **{name: enable[name] for name in delays}},
        {"pin": data, "related_pin": clock, "timing_type": f"setup_{closing}",
         "index_1": constraint, "index_2": constraint, **setup},
        {"pin": data, "related_pin": clock, "timing_type": f"hold_{closing}",
         "index_1": constraint, "index_2": constraint, **hold},
    ]
    power = [
        {"pin": output, "related_pin": data, "index_1": SLEWS, "index_2": LOADS,
         "rise_power": through["rise_power"], "fall_power": through["fall_power"]},
        {"pin": output, "related_pin": clock, "index_1": SLEWS, "index_2": LOADS,
         "rise_power": enable["rise_power"], "fall_power": enable["fall_power"]},
        {"pin": clock, "when": f"!{data}&!{output}", "index_1": SLEWS,
         "rise_power": energy["ck_rise_q0"], "fall_power": energy["ck_fall_q0"]},
        {"pin": clock, "when": f"{data}&{output}", "index_1": SLEWS,
         "rise_power": energy["ck_rise_q1"], "fall_power": energy["ck_fall_q1"]},
        {"pin": data, "when": closed, "index_1": SLEWS,
         "rise_power": data_energy["rise"], "fall_power": data_energy["fall"]},
    ]
    return found, timing, power, leakage
