# ==============================================================================
# tables.py : decks and results of each characterisation table
# ==============================================================================

from wilqa.char.spice import MARK, MAX_STEP, SimulationError, UnsettledError, expect, header, ramp

# ------------------------------------------------------------------------------
# Index grids (the kit's 7 x 7 delay grid, three of its constraint slews)
# ------------------------------------------------------------------------------

SLEWS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
LOADS = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
CONSTRAINT_SLEWS = [0.0186, 0.51636, 2.5074]
CONSTRAINT_LOAD = LOADS[1]

# Search settings, all counts or lengths
PUSHOUT = 0.10          # a constraint holds while CK to Q grows by at most this share
RESOLUTION = 1e-12      # a search stops when its bracket is this narrow (s)
FIRST_WINDOW = 127e-12  # first step from the seed of a table's first point (s)
NEXT_WINDOW = 31e-12    # first step from a seed extrapolated from the neighbours (s)
WIDENINGS = 6           # doublings of a step that still finds no change of verdict
NARROW = 8e-12          # bracket width below which the margins are interpolated (s)
AIM = 0.4               # share of RESOLUTION that a trial is placed past the estimate
TRIALS = 40             # trials of one search before it is given up

# A search that starts from the committed Liberty's figure steps first by just under
# RESOLUTION, so that a figure that still holds, with that step failing, closes the search
# in two trials. The step doubles out to about 4 ns where the figure has moved.
WARM_STEP = 0.99e-12
WARM_WIDENINGS = 12

NS, PF, PJ = 1e-9, 1e-12, 1e12

# A gated clock closes its latch only after the stored node has moved, which at the
# fastest slew and lightest load takes 0.6 ns, longer than half_period. Every delay and
# passive phase of a sequential cell is lengthened by SETTLE (s). Without it the latch
# energy came out 3 % low, and the CK to Q event of gdff_1 ran past its window.
SETTLE = 0.5e-9


# Twelve digits keep 1 ps of resolution in decks up to 1 s long. With six, a 31 ps
# ramp after 10 us collapsed into a step that flipped a latch in the leakage deck.
def num(value):
    return f"{value:.12g}"


# Settling into the load, s per pF of load
LOAD_SETTLE = 25 * NS


def half_period(slew_ns, load_pf=0.0):
    """Time per clock phase in s: the input ramp twice over, plus settling into the load."""
    return 0.4 * NS + 2 * ramp(slew_ns) * NS + LOAD_SETTLE * load_pf


def instance(cell, ports):
    return f"XDUT {' '.join(ports)} {cell.name}"


def pwl(points):
    """A PWL source text from (time s, level) pairs, with levels as expressions."""
    return "pwl(" + " ".join(f"{num(time)} {level}" for time, level in points) + ")"


def control_tail(lines):
    return lines + [f'echo "{MARK}-END $&count"', "quit", ".endc"]


# A transient that stops on a source breakpoint can end in a timestep too small, which
# fails the run, so every transient runs this far past the last time that it measures.
STOP_MARGIN = 50e-12


def sim(stop, measures, pass_expression=None, step=MAX_STEP, reset=True, margin=None):
    """One transient with its measures.

    The verdict, if any, leaves in shell variable verdict, and a margin that grows with
    the verdict's distance from failing leaves in shell variable margin.
    """
    try:
        end = num(float(stop) + STOP_MARGIN)
    except ValueError:
        end = stop      # a control variable, whose searches already run past the edge
    lines = (["reset"] if reset else []) + [f"tran {step} {end} 0 {step}"] + measures
    if pass_expression:
        lines += [f"let pass = {pass_expression}", 'set verdict = "$&pass"']
    if margin:
        lines += margin + ['set margin = "$&margin"']
    lines += ["setplot const", "destroy all", "let count = count + 1"]
    return lines


def ports_of(cell, roles):
    """Subcircuit port order with role nets: D, CK and Q are nets named as the pins."""
    return [roles.get(pin, pin) for pin, _ in cell.pins]


def ff_pins(cell):
    logic = cell.logic or {}
    if logic.get("kind") != "ff":
        raise SimulationError(f"{cell.name}: only flip-flops are characterised so far")
    return logic["clocked_on"], logic["next_state"], logic["output"]


# ------------------------------------------------------------------------------
# CK to Q delay, output slew and output energy (7 x 7)
# ------------------------------------------------------------------------------

# A flip-flop first captures D = 0 on a clock pulse with fast edges (PREAMBLE), and D
# rises at lead. The pulse and lead grow with the load as a phase does (LOAD_SETTLE),
# because a cell whose slave feedback is driven from Q keeps its old state when the clock
# falls before a heavily loaded Q has crossed. Each test edge of a flip-flop comes
# AHEAD_MAX after the D change before it, more than twice the setup of gdff_1 at the slow
# corner with a fast data ramp (0.99 ns at most), because a shorter lead pushed its CK to
# Q out by 44 % at the lightest load. A latch, held by initial conditions with no pulse,
# has its D rise at LATCH_LEAD and each test edge DATA_AHEAD h, at most AHEAD_MAX, after
# it. The clock returns h after each test edge, D changes again a quarter h after the
# return, and energies are taken over h from each test edge.
DATA_AHEAD = 0.75
AHEAD_MAX = 2e-9
LATCH_LEAD = 0.2e-9

# Capture pulse start, its fall, and the data change after it (s)
PREAMBLE = (0.1e-9, 1.0e-9, 1.2e-9)


def toggles(edges, low, high):
    """(time s, level) points of a source that starts low and toggles at each (time s, ramp s)."""
    points, level = [(0, low)], low
    for time, ramp_time in edges:
        new = high if level == low else low
        points += [(time, level), (time + ramp_time, new)]
        level = new
    return points


def delay_times(h, lead, ahead=None):
    """D rise, first test edge, D fall and second test edge (s) of a point with phase h;
    each test edge comes ahead after its D change, or DATA_AHEAD h up to AHEAD_MAX."""
    ahead = min(DATA_AHEAD * h, AHEAD_MAX) if ahead is None else ahead
    first = lead + ahead
    fall = first + (2 - DATA_AHEAD) * h
    return lead, first, fall, fall + ahead


def alter_pwl(source, points):
    return f"alter @{source.lower()}[pwl] = [ " + " ".join(f"{num(t)} {num(v)}" for t, v in points) + " ]"


def delay_deck(cell, corner, netlist, pins=None, falling=False, settle=SETTLE, extra=(), prime=True):
    """CK to Q at each slew and load.

    falling inverts the clock and times its falling edges, settle (s) lengthens every
    phase, and extra holds deck lines such as initial conditions. A cell whose state is
    set by extra is not primed by a clock pulse.
    """
    clock, data, output = pins or ff_pins(cell)
    vdd = corner["vdd"]
    low, high = (vdd, 0.0) if falling else (0.0, vdd)
    edge = "fall" if falling else "rise"
    fast = ramp(SLEWS[0]) * NS

    def sources(h, clock_ramp, load=0.0):
        settle_load = LOAD_SETTLE * load
        lead = PREAMBLE[2] + settle_load if prime else LATCH_LEAD
        pulse = [(PREAMBLE[0], fast), (PREAMBLE[1] + settle_load, fast)] if prime else []
        rise_data, first, fall_data, second = delay_times(h, lead, AHEAD_MAX if prime else None)
        clock_points = toggles(pulse + [(first, clock_ramp), (first + h, clock_ramp), (second, clock_ramp)],
                               low, high)
        return clock_points, toggles([(rise_data, fast), (fall_data, fast)], 0.0, vdd), first, second

    # Sources and load are rewritten with alter at each point, because a reset reloads the
    # kit's models; the values written here are placeholders
    clock_points, data_points, _, _ = sources(1e-9, 1e-10)
    lines = header(f"wilqa char {cell.name} {corner['name']} delay", cell, corner, netlist)
    lines += [f"VCK {clock} 0 {pwl(clock_points)}",
              f"VD {data} 0 {pwl(data_points)}",
              f"CL {output} 0 1e-15",
              instance(cell, ports_of(cell, {})),
              *extra,
              ".control", "set noaskquit", "setplot const", "let count = 0"]
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            h = half_period(slew, load) + settle
            clock_points, data_points, rising, falling_at = sources(h, ramp(slew) * NS, load)
            lines += [alter_pwl("VCK", clock_points), alter_pwl("VD", data_points), f"alter cl = {num(load * PF)}"]
            lines += measured_step(j, load) if i else []
            lines += sim(num(falling_at + h), step="$&step" if i else delay_step(load), reset=False,
                         measures=delay_measures(f"d{i}_{j}", clock, (edge, edge), output, rising, falling_at,
                                                 h, vdd) + ([] if i else kept_slews(j)))
    return control_tail(lines)


def delay_measures(label, trigger, edges, output, rising, falling, h, vdd):
    """Delays to Q rising at rising and falling at falling, their slews, and the charge over h from each.

    edges holds the trigger's edge ("rise" or "fall") before each Q edge.
    """
    return (edge_measures("r", trigger, edges[0], output, "rise", rising, rising + h, vdd) +
            edge_measures("f", trigger, edges[1], output, "fall", falling, falling + h, vdd) +
            [f'echo "{MARK} {label} $&dr $&df $&sr $&sf $&qr $&qf"'])


def edge_measures(suffix, trigger, trigger_edge, output, q_edge, start, end, vdd):
    """Delay, 20 to 80 % slew and supply charge of the Q edge after start, in dSUFFIX, sSUFFIX and qSUFFIX.

    start and end are times (s) or control expressions, and the charge is taken between them.
    """
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    first, last = (low, high) if q_edge == "rise" else (high, low)
    start, end = (time if isinstance(time, str) else num(time) for time in (start, end))
    return [
        f"meas tran d{suffix} trig v({trigger}) val={half} td={start} {trigger_edge}=1"
        f" targ v({output}) val={half} td={start} {q_edge}=1",
        f"meas tran s{suffix} trig v({output}) val={first} td={start} {q_edge}=1"
        f" targ v({output}) val={last} td={start} {q_edge}=1",
        f"meas tran q{suffix} integ i(VVDD) from={start} to={end}",
    ]


def delay_to_q(trigger, trigger_edge, output, q, half, since="$&tc"):
    """Measure lines that leave the delay from the trigger's edge after since to Q in shell
    variable delay, or -1 with Q off its level at tlast."""
    towards, edge = ("gt", "rise") if q else ("lt", "fall")
    return [f"meas tran qz find v({output}) at=$&tlast",
            f"if qz {towards} {num(half)}",
            f"meas tran dz trig v({trigger}) val={num(half)} td={since} {trigger_edge}=1"
            f" targ v({output}) val={num(half)} td={since} {edge}=1",
            "else", "let dz = -1", "end",
            'set delay = "$&dz"']


def delay_step(load_pf):
    """Largest time step for a point: a tenth of the expected output transition, 2 to 20 ps.

    At the lightest load the output moves in about 35 ps, and a 20 ps step puts the
    interpolated 20 and 80 % times 15 % off.
    """
    transition = 30e-12 + 4e-12 * load_pf * 1000
    return f"{round(min(20e-12, max(2e-12, transition / 10)) * 1e12, 1):g}p"


# The output slew hardly moves with the input slew, so the first row of a delay table
# measures it for the rows below. Their step is a tenth of the faster output edge of
# the first row at the same load, never finer than delay_step and never past 20 ps.
def kept_slews(j):
    """Measure lines that keep the first row's output slews at load j in shell variables."""
    return [f'set rise{j} = "$&sr"', f'set fall{j} = "$&sf"']


def measured_step(j, load_pf):
    """Control lines that set variable step from the slews kept at load j."""
    floor = float(delay_step(load_pf).rstrip("p")) * 1e-12
    return [f"let step = $rise{j} / {STEP_SHARE}", f"if $fall{j} / {STEP_SHARE} lt step",
            f"let step = $fall{j} / {STEP_SHARE}", "end",
            f"if step lt {num(floor)}", f"let step = {num(floor)}", "end",
            "if step gt 20e-12", "let step = 20e-12", "end"]


STEP_SHARE = 10


def delay_tables(rows, corner, source, leak, settle=SETTLE):
    """Delay, slew and energy tables; leak is the static supply current (A, as ngspice signs it)."""
    vdd = corner["vdd"]
    labels = [f"d{i}_{j}" for i in range(len(SLEWS)) for j in range(len(LOADS))]
    expect(rows, labels, 6, source)
    names = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
    tables = {name: [[0.0] * len(LOADS) for _ in SLEWS] for name in names}
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            rise, fall, slew_rise, slew_fall, charge_rise, charge_fall = rows[f"d{i}_{j}"]
            h = half_period(slew, load) + settle
            leak_energy = -leak * vdd * h
            energy_rise = -charge_rise * vdd - leak_energy - load * PF * vdd ** 2
            energy_fall = -charge_fall * vdd - leak_energy
            for name, value in zip(names, (rise / NS, fall / NS, slew_rise / NS, slew_fall / NS,
                                           energy_rise * PJ, energy_fall * PJ)):
                tables[name][i][j] = value
            for name in names[:4]:
                if tables[name][i][j] <= 0:
                    raise SimulationError(f"{source}: {name} at slew {slew}, load {load} is not positive")
    return tables


# ------------------------------------------------------------------------------
# Setup and hold searches (3 x 3)
# ------------------------------------------------------------------------------

def constraint_deck(cell, corner, netlist, kind, slews=None, windows=None, widenings=WIDENINGS, warm=None):
    """Setup or hold of the data pin for both data edges, each search seeded from its neighbours.

    warm holds the committed figure (s) of each (edge, i, j) that a search starts from instead.

    The offset is the data pin's 50 % time before (setup) or after (hold) the clock's 50 % time;
    a larger offset always passes, and the least passing one is the constraint. The capture
    pulse and the data change before the test edge are fast, and only the test edges carry
    the grid's slews.
    """
    clock, data, output = ff_pins(cell)
    slews = slews or CONSTRAINT_SLEWS
    vdd = corner["vdd"]
    half = vdd / 2
    pulse, _ = capture()

    # Sources are rewritten with alter before every run; the points written here are placeholders
    lines = header(f"wilqa char {cell.name} {corner['name']} {kind}", cell, corner, netlist)
    lines += [f"VCK {clock} 0 {pwl([(time, num(level * vdd)) for time, level in pulse])}",
              f"VD {data} 0 {pwl([(0, 0), (pulse[-1][0], 0)])}",
              f"CL {output} 0 {num(CONSTRAINT_LOAD * PF)}",
              instance(cell, ports_of(cell, {})),
              ".control", "set noaskquit", "setplot const", "let count = 0"]
    lines += reference_lines(kind, clock, output, slews, vdd)

    for edge in ("rise", "fall"):
        levels = SEARCHES[(kind, edge)]
        towards = "gt" if levels["q"] else "lt"
        for i in range(len(slews)):
            for j in range(len(slews)):
                label = f"{kind}_{edge}_{i}_{j}"
                clock_ramp, data_ramp = ramp(slews[j]) * NS, ramp(slews[i]) * NS
                seed, window, reach = start_of(edge, i, j, windows, warm, widenings)
                reference = f"{edge}ref{j}"
                watch = [f"let tp = tck + {1 + PUSHOUT} * {reference}",
                         f"let tend = tck + 3 * {reference} + {num(WATCH + data_ramp)}", "let tlast = tend - 1e-12"]

                def trial(phases=PHASES):
                    moves = placed(kind, levels, clock_ramp, data_ramp, vdd, phases) + watch
                    return level_probe(output, towards, half, moves)

                lines += [f"let seed = {seed}", f"let span = {num(window)}"]
                lines += search(label, trial(), reach)
                lines += [f"let {edge}{i}{j} = hi"]

                # With every phase doubled, a trial one tolerance past the figure must still
                # pass and one a tolerance short of it must still fail. Where the verdict
                # moves that slowly with the offset, CK to Q at the figure must agree instead.
                doubled = tuple(2 * phase for phase in PHASES)
                measure = delay_to_q(clock, "rise", output, levels["q"], half)
                lines += [f"let tolerance = {AGREE} * abs(hi)",
                          f"if tolerance lt {num(FIGURE_FLOOR)}", f"let tolerance = {num(FIGURE_FLOOR)}", "end"]
                lines += trial(doubled)("hi + tolerance") + ["let above = $verdict"]
                lines += trial(doubled)("hi - tolerance") + ["let below = $verdict"]
                lines += ["let normal = 0", "let slow = 0", "if (above = 0) or (below = 1)"]
                for name, phases in (("normal", PHASES), ("slow", doubled)):
                    lines += ["let probe = hi", *placed(kind, levels, clock_ramp, data_ramp, vdd, phases), *watch]
                    lines += sim("$&tend", measure, reset=False) + [f"let {name} = $delay"]
                lines += ["end", f'echo "{MARK} phase_{label} $&above $&below $&normal $&slow"']
    return control_tail(lines)


# D before and after the test edge, and the level Q must reach, for each search
SEARCHES = {
    ("setup", "rise"): {"start": 0, "between": 0, "end": 1, "q": 1},
    ("setup", "fall"): {"start": 1, "between": 1, "end": 0, "q": 0},
    ("hold", "rise"):  {"start": 1, "between": 0, "end": 1, "q": 0},
    ("hold", "fall"):  {"start": 0, "between": 1, "end": 0, "q": 1},
}

# Phases before each trial (s): the capture pulse's high and low phases, and the time a hold
# trial's D holds its level before the clock edge starts. A flip-flop first captures D's
# start level on a CK pulse with fast edges. While CK is high the node gsn1 in the slave
# compare stack of gdff_1 charges through a source follower and keeps its charge while CK
# is low, and the master compare's stack nodes settle for nanoseconds after D moves, so at
# the slow corner a short pulse left its setup tables short and a short hold room its hold
# tables far too long. Each figure is tried again with every phase doubled and must hold
# within AGREE of itself or FIGURE_FLOOR, or else CK to Q at it must agree within AGREE.
PULSE_START  = 0.1e-9
PHASES       = (3e-9, 0.5e-9, 4e-9)
FIGURE_FLOOR = 2e-12

# Reference lead (s). The reference runs put D the lead ahead of the clock's 50 % time
# (setup), or after it (hold). The lead starts at FIRST_LEAD and doubles, at most
# LEAD_DOUBLINGS times, until every reference at twice the lead agrees with it within AGREE.
# It never starts from a committed setup, because references that agree within AGREE still
# move the figures, and a warm run must give the figures of a cold one.
FIRST_LEAD     = 0.5e-9
LEAD_DOUBLINGS = 5
AGREE          = 0.01

# A reference watches Q for this long after the clock's 50 % time (s)
REFERENCE_WATCH = 3e-9

# A trial watches Q for three reference delays, the data ramp and WATCH past the clock's
# 50 % time. A hold trial of tgdff_1 with the slowest data ramp passed at 492.7 ps when Q
# was read only until the data edge had ended and three reference delays more, and failed
# at 502.2 ps with this watch, because Q flipped later still.
WATCH = 0.3e-9


def capture(phases=PHASES):
    """Clock points (time s, level 0 or 1) of the capture pulse, and the end of its low phase (s)."""
    high, low = phases[:2]
    fast = ramp(SLEWS[0]) * NS
    fall = PULSE_START + fast + high
    return [(0, 0), (PULSE_START, 0), (PULSE_START + fast, 1), (fall, 1), (fall + fast, 0)], fall + fast + low


def placed(kind, levels, clock_ramp, data_ramp, vdd, phases=PHASES):
    """Lines that place the capture pulse and the edges of the offset in control variable probe.

    D takes its level before the test edge at the end of the capture's low phase. A setup
    trial starts its earlier edge there, and a hold trial starts its clock the hold room and
    half the data ramp after D's level.
    """
    pulse, quiet = capture(phases)
    fast = ramp(SLEWS[0]) * NS
    start, between = levels["start"], levels["between"]
    lead = [(0, start)] if start == between else [(0, start), (quiet, start), (quiet + fast, between)]
    if kind == "setup":
        return trial_edges(pulse, lead, between, levels["end"], clock_ramp, data_ramp, kind, vdd, quiet)
    return trial_edges(pulse, lead, between, levels["end"], clock_ramp, data_ramp, kind, vdd,
                       quiet + fast + phases[2] + data_ramp / 2, fixed=True)


def reference_lines(kind, clock, output, slews, vdd):
    """Control lines that derive the lead and leave each reference CK to Q in EDGErefJ."""
    half = vdd / 2
    fast = ramp(SLEWS[0]) * NS

    def reference(key, room, name):
        edge, j = key
        levels = SEARCHES[(kind, edge)]
        return [f"let probe = {room}", *placed(kind, levels, ramp(slews[j]) * NS, fast, vdd),
                f"let tend = tck + {num(REFERENCE_WATCH)}", "let tlast = tend - 1e-12"] + \
            sim("$&tend", delay_to_q(clock, "rise", output, levels["q"], half), reset=False) + [f"let {name} = $delay"]

    return derive_lead([(edge, j) for edge in ("rise", "fall") for j in range(len(slews))], reference, kind)


def derive_lead(keys, reference, kind, first=FIRST_LEAD):
    """Control lines that double the lead in control variable lead until every reference settles.

    reference(key, room, name) gives the lines of one reference run with the lead in control
    expression room, which leave its delay in vector name, or -1 when Q missed its level.
    Each (edge, k) key runs at the lead and at twice it. While any pair differs by more than
    AGREE, or misses its level, the lead doubles, and past LEAD_DOUBLINGS the run stops. The
    delay at the lead is left in EDGErefK, and every pair is printed as ref_EDGE_K.
    """
    lines = [f"let lead = {num(first)}", "let doublings = 0", "let settled = 0"]
    for edge, k in keys:
        lines += reference((edge, k), "lead", f"{edge}ref{k}")
    lines += ["while settled = 0", "let settled = 1"]
    for edge, k in keys:
        near, far = f"{edge}ref{k}", f"{edge}far{k}"
        lines += reference((edge, k), "2 * lead", far)
        lines += [f"if ({near} le 0) or ({far} le 0)", "let settled = 0", "end",
                  f"if abs({far} - {near}) gt {AGREE} * abs({near})", "let settled = 0", "end"]
    lines += ["if settled = 0", "let doublings = doublings + 1",
              f"if doublings gt {LEAD_DOUBLINGS}", f'echo "{MARK}-NOLEAD {kind} $&lead"', "quit", "end",
              "let lead = 2 * lead"]
    lines += [f"let {edge}ref{k} = {edge}far{k}" for edge, k in keys]
    lines += ["end", "end", f'echo "{MARK} lead_{kind} $&lead $&doublings"']
    lines += [f'echo "{MARK} ref_{edge}_{k} $&{edge}ref{k} $&{edge}far{k}"' for edge, k in keys]
    return lines


def seed_of(edge, i, j, windows):
    """A seed expression and first step for point (i, j) from the points already searched.

    The rise table extrapolates its own neighbours, a plane inside the table and a line or
    a copy along its first row and column. The fall table follows the rise table at the same
    point, moved by the same extrapolation of its differences from the rise table, which
    are far smoother than either table.
    """
    windows = windows or {}
    first, near, far = (windows.get("first", FIRST_WINDOW), windows.get("next", NEXT_WINDOW),
                        windows.get("far", 2 * NEXT_WINDOW))

    def extrapolated(value):
        if i >= 1 and j >= 1:
            return f"{value(i - 1, j)} + {value(i, j - 1)} - {value(i - 1, j - 1)}"
        if i >= 2:
            return f"2 * ({value(i - 1, j)}) - ({value(i - 2, j)})"
        if j >= 2:
            return f"2 * ({value(i, j - 1)}) - ({value(i, j - 2)})"
        return value(i - 1, j) if i else value(i, j - 1)

    if edge == "rise":
        if i == 0 and j == 0:
            return "0", first
        return extrapolated(lambda a, b: f"rise{a}{b}"), near if i and j else far
    if i == 0 and j == 0:
        return f"rise{i}{j}", far
    return f"rise{i}{j} + {extrapolated(lambda a, b: f'({edge}{a}{b} - rise{a}{b})')}", near


def start_of(edge, i, j, windows, warm, widenings):
    """Seed, first step and widenings of a search: the committed figure where there is one."""
    if warm and (edge, i, j) in warm:
        return num(warm[(edge, i, j)]), WARM_STEP, WARM_WIDENINGS
    return (*seed_of(edge, i, j, windows), widenings)


def data_edge(source, lead, before, after, clock_time, data_ramp, kind, vdd):
    """Trial lines that move the data edge to the offset in control variable probe.

    The source's PWL is rewritten with alter instead of a parameter, because every reset
    reloads the kit's models. lead holds the fixed (time s, level) points before the
    edge, levels are 0 or 1, and clock_time is a time or a control variable.
    """
    sign = "-" if kind == "setup" else "+"
    at = clock_time if isinstance(clock_time, str) else num(clock_time)
    points = " ".join(f"{num(time)} {num(level * vdd)}" for time, level in lead)
    return [f"let t1 = {at} {sign} probe - {num(data_ramp / 2)}",
            f"let t2 = t1 + {num(data_ramp)}",
            f"alter @{source.lower()}[pwl] = [ {points} $&t1 {num(before * vdd)} $&t2 {num(after * vdd)} ]"]


def trial_edges(clock_lead, data_lead, before, after, clock_ramp, data_ramp, kind, vdd, earliest, fixed=False):
    """Trial lines that place the clock and data edges of one offset in control variable probe.

    The clock's 50 % time tck is set so that the earlier of the two edges starts at
    earliest, which saves the quiet time that a fixed clock edge leaves before the data
    edge, or with fixed the clock edge starts at earliest, a time or a control expression.
    The leads are fixed (time s, level) points, and the clock moves away from the last
    level of its lead.
    """
    lag = f"probe + {num(data_ramp / 2)}" if kind == "setup" else f"{num(data_ramp / 2)} - probe"
    points = " ".join(f"{num(time)} {num(level * vdd)}" for time, level in clock_lead)
    start, end = num(clock_lead[-1][1] * vdd), num((1 - clock_lead[-1][1]) * vdd)
    first = earliest if isinstance(earliest, str) else num(earliest)
    lines = [f"let tck = {first} + {num(clock_ramp / 2)}"]
    if not fixed:
        lines += [f"let lag = {lag}", f"if lag gt {num(clock_ramp / 2)}", f"let tck = {first} + lag", "end"]
    lines += [f"let tc = tck - {num(clock_ramp / 2)}", f"let tr = tc + {num(clock_ramp)}",
              f"alter @vck[pwl] = [ {points} $&tc {start} $&tr {end} ]"]
    return lines + data_edge("VD", data_lead, before, after, "tck", data_ramp, kind, vdd)


def toward(value, towards, level):
    """A distance that is positive when value lies past level in the direction towards."""
    return f"{value} - {level}" if towards == "gt" else f"{level} - {value}"


def nearer(name, first, second):
    """Control lines that set name to the smaller of two expressions."""
    return [f"let {name} = {first}", f"let other = {second}", f"if other lt {name}", f"let {name} = other", "end"]


def level_probe(output, towards, half, move):
    """A trial that passes when Q is past half the supply at tp and at tlast.

    Its margin is the smaller distance of the two readings past half the supply, so it
    runs smoothly through zero while Q moves and stops at the rails.
    """
    def probe(at):
        return [f"let probe = {at}", *move] + sim("$&tend", [
            f"meas tran qa find v({output}) at=$&tp",
            f"meas tran qb find v({output}) at=$&tlast",
        ], f"(qa {towards} {half}) and (qb {towards} {half})", reset=False,
            margin=nearer("margin", toward("qa", towards, half), toward("qb", towards, half)))
    probe.limits = (-0.9 * half, 0.9 * half)
    return probe


def search(label, probe, widenings):
    """Least passing offset to RESOLUTION from seed; prints it and the failing offset below it.

    probe returns the lines of one trial at an offset expression, which leave the verdict and
    a margin that grows with the offset in shell variables verdict and margin, and carries
    the margins between which they are smooth as probe.limits. A larger offset always passes.

    From the seed the search steps away by span, doubling it on each further step, until the
    verdict changes, and bisects the bracket until it is at most NARROW wide. Constraints
    fall off a cliff within a few ps, so only then are the margins of the two ends worth
    interpolating (regula falsi, halving the margin of an end that stays put twice in a
    row). Each such trial is placed AIM times RESOLUTION past the estimate, towards the far
    end, so that two trials on either side of a good estimate close the search.
    """
    low, high = probe.limits
    resolution, aim = num(RESOLUTION), num(AIM * RESOLUTION)
    give_up = lambda why: [f'echo "{MARK}-{why} {label} $&lo $&hi"', "quit"]
    lines = ["let x = seed", "let lo = seed", "let hi = seed", "let havelo = 0", "let havehi = 0",
             "let tries = 0", "let steps = 0", "let kept = 0", "let last = -1", "let found = 0",
             "while found = 0"] + probe("x") + [
        "let m = $margin", "let tries = tries + 1",
        f"if tries gt {TRIALS}"] + give_up("NOCONVERGE") + ["end",

        # Bracket ends, and how often the same end moved
        "let side = $verdict",
        "if side = last", "let kept = kept + 1", "else", "let kept = 0", "end",
        "let last = side",
        "if side = 1", "let hi = x", "let mhi = m", "let havehi = 1",
        "else", "let lo = x", "let mlo = m", "let havelo = 1", "end",

        # Next trial inside the bracket
        "if havelo + havehi = 2",
        "let width = hi - lo",
        f"if width le {resolution}", "let found = 1",
        "else",
        "let x = (lo + hi) / 2",
        f"if (width le {num(NARROW)}) and (mlo gt {num(low)}) and (mhi lt {num(high)}) and (kept lt 3)",
        "let wlo = mlo", "let whi = mhi",
        "if (side = 1) and (kept gt 0)", "let wlo = mlo / 2 ^ kept", "end",
        "if (side = 0) and (kept gt 0)", "let whi = mhi / 2 ^ kept", "end",
        "let r = lo + width * wlo / (wlo - whi)",
        f"let x = r + {aim}",
        "if hi - r lt r - lo", f"let x = r - {aim}", "end",
        f"if x lt lo + {aim} / 4", f"let x = lo + {aim} / 4", "end",
        f"if x gt hi - {aim} / 4", f"let x = hi - {aim} / 4", "end",
        "end",
        f"if width le 2 * {resolution}", "let x = (lo + hi) / 2", "end",
        "end",

        # Next step beyond the one end found so far
        "else",
        "let steps = steps + 1",
        f"if steps gt {widenings + 1}"] + give_up("NOBRACKET") + ["end",
        "if steps gt 1", "let span = 2 * span", "end",
        "if side = 1", "let x = hi - span", "else", "let x = lo + span", "end",
        "end",
        "end",
        f'echo "{MARK} {label} $&hi $&lo"']
    return lines


def constraint_tables(rows, kind, source, slews=None, phases=True):
    """Setup or hold tables, once every reference and, with phases, every figure is settled."""
    slews = slews or CONSTRAINT_SLEWS
    settled(rows, kind, source, len(slews), phases)
    tables = {}
    for edge in ("rise", "fall"):
        labels = [f"{kind}_{edge}_{i}_{j}" for i in range(len(slews)) for j in range(len(slews))]
        expect(rows, labels, 2, source)
        table = [[0.0] * len(slews) for _ in slews]
        for i in range(len(slews)):
            for j in range(len(slews)):
                passing, failing = rows[f"{kind}_{edge}_{i}_{j}"]
                if not failing < passing or passing - failing > 2 * RESOLUTION:
                    raise SimulationError(f"{source}: {kind} {edge} at ({i}, {j}) did not converge")
                table[i][j] = passing / NS
        tables[f"{edge}_constraint"] = table
    return tables


def agree(first, second):
    """Both delays measured and within AGREE of the first."""
    return first > 0 and second > 0 and abs(second - first) <= AGREE * first


def settled(rows, kind, source, count, phases=True):
    """Each reference agrees with the one at twice its lead, and with phases each figure holds
    with every phase before its trial doubled: a trial past it passes and one short of it
    fails, or else CK to Q at it agrees."""
    expect(rows, [f"lead_{kind}"], 2, source)
    for edge in ("rise", "fall"):
        labels = [f"ref_{edge}_{k}" for k in range(count)]
        expect(rows, labels, 2, source)
        for label in labels:
            near, far = rows[label]
            if not agree(near, far):
                raise UnsettledError(f"{source}: reference {label} moves from {near * 1e12:.1f} ps to "
                                     f"{far * 1e12:.1f} ps at twice the lead, past {AGREE * 100:g} %")
        if not phases:
            continue
        labels = [f"phase_{kind}_{edge}_{i}_{j}" for i in range(count) for j in range(count)]
        expect(rows, labels, 4, source)
        for label in labels:
            above, below, normal, slow = rows[label]
            if (above, below) != (1, 0) and not agree(normal, slow):
                raise UnsettledError(f"{source}: {label[6:]} moves by more than {AGREE * 100:g} % or "
                                     f"{FIGURE_FLOOR * 1e12:g} ps with every phase before its trial doubled "
                                     f"(a trial past it {'passes' if above == 1 else 'fails'}, one short of it "
                                     f"{'fails' if below == 0 else 'passes'}), and CK to Q at it moves from "
                                     f"{normal * 1e12:.1f} ps to {slow * 1e12:.1f} ps")


# ------------------------------------------------------------------------------
# Input capacitance and input energy with no output change (7)
# ------------------------------------------------------------------------------

# CK and D edges at k * h, as (k, rises). Q is 0 until the CK edge at 14h and 1 after it.
# A whole clock cycle runs unmeasured after D or Q has moved and before the CK windows,
# because the first CK edges after such a move recharge inner nodes of a gated cell's
# compare stack, which an idle clock never does.
PASSIVE_CLOCK = ((1, 1), (2, 0), (5, 1), (6, 0), (7, 1), (10, 0), (11, 1), (12, 0), (14, 1), (15, 0),
                 (16, 1), (17, 0), (18, 1))
PASSIVE_DATA = ((3, 1), (4, 0), (8, 1), (9, 0), (13, 1))
PASSIVE_END = 19
PASSIVE_SPANS = {"d_rise_ckl": (3, "VD"), "d_fall_ckl": (4, "VD"), "ck_rise_q0": (7, "VCK"),
                 "d_rise_ckh": (8, "VD"), "d_fall_ckh": (9, "VD"), "ck_fall_q0": (12, "VCK"),
                 "ck_fall_q1": (17, "VCK"), "ck_rise_q1": (18, "VCK")}


def passive_deck(cell, corner, netlist, settle=SETTLE, fineness=1):
    clock, data, output = ff_pins(cell)
    lines = header(f"wilqa char {cell.name} {corner['name']} passive", cell, corner, netlist)
    lines += [".param r=1e-10 h=1e-9",
              f"VCK {clock} 0 {edges_pwl(PASSIVE_CLOCK)}",
              f"VD {data} 0 {edges_pwl(PASSIVE_DATA)}",
              f"CL {output} 0 {num(CONSTRAINT_LOAD * PF)}",
              instance(cell, ports_of(cell, {})),
              ".control", "set noaskquit", "setplot const", "let count = 0"]
    lines += passive_sweep(PASSIVE_WINDOWS, PASSIVE_SPANS, PASSIVE_END, settle, fineness)
    return control_tail(lines)


# Input charge is taken over the input ramp alone, 0 to 100 % of its swing, as the kit's
# Liberty measures pin capacitance; over the whole phase it also counted the charge of
# inner nodes that switch after the edge. The step is a twentieth of the ramp, at most
# MAX_STEP, and fineness divides it further for the step study.
STEPS_PER_RAMP = 20


def passive_step(slew_ns, fineness=1):
    step = min(float(MAX_STEP.rstrip("p")) * 1e-12, ramp(slew_ns) * NS / STEPS_PER_RAMP) / fineness
    return f"{round(step * 1e12, 3):g}p"


def passive_sweep(windows, spans, end, settle, fineness=1):
    """One run a slew, printing supply charge over each phase and source charge over its ramp.

    Each slew starts from a reset, because a fresh operating point keeps the inner nodes
    of one slew's run from carrying over to the next. Runs that skipped it moved input
    energies and pin capacitances by up to 0.5 %.
    """
    lines = []
    for i, slew in enumerate(SLEWS):
        h = half_period(slew) + settle
        edge = ramp(slew) * NS
        measures, echo = [], f"{MARK} p{i}"
        for name in windows:
            start, source = spans[name]
            measures += [f"meas tran e_{name} integ i(VVDD) from={num(start * h)} to={num((start + 1) * h)}",
                         f"meas tran c_{name} integ i({source}) from={num(start * h)} to={num(start * h + edge)}"]
            echo += f" $&e_{name} $&c_{name}"
        lines += [f"alterparam r = {num(edge)}", f"alterparam h = {num(h)}"]
        lines += sim(num(end * h), measures + [f'echo "{echo}"'], step=passive_step(slew, fineness))
    return lines


PASSIVE_WINDOWS = ("d_rise_ckl", "d_fall_ckl", "ck_rise_q0", "d_rise_ckh", "d_fall_ckh",
                   "ck_fall_q0", "ck_fall_q1", "ck_rise_q1")


def edges_pwl(edges):
    points, level = ["0 0"], "0"
    for start, up in edges:
        new = "{vdd}" if up else "0"
        points += [f"{{{start}*h}} {level}", f"{{{start}*h+r}} {new}"]
        level = new
    return "pwl(" + " ".join(points) + ")"


def mean_edge(rise, fall):
    """Pin capacitance written beside its rise and fall figures."""
    return (rise + fall) / 2


# Input slew at which pin capacitance is written, the middle of the index
CAPACITANCE_SLEW = SLEWS[len(SLEWS) // 2]


def pin_capacitance(rise, fall):
    """Capacitance, rise and fall capacitance of a pin from its charge at each input slew.

    The middle slew of the index is written. A slow ramp on CK lets the clock inverter
    swing within it and its coupling to CK count twice, so CK of tgdff_1 at the slow corner
    went from 2.2 fF at the fastest slew to 3.4 fF at the slowest (wilqa char on
    2026-12-23), and the second slew, written before, lay 1.36 times below signoff's
    figure. The largest over the slews put D of gdff_1 at 14.8 fF, where the master opens
    within the slowest ramps.
    """
    if not rise or len(rise) != len(fall):
        raise SimulationError(f"pin charge: {len(rise)} rise and {len(fall)} fall figures")
    index = len(rise) // 2
    return {"capacitance": mean_edge(rise[index], fall[index]),
            "rise_capacitance": rise[index], "fall_capacitance": fall[index]}


def passive_tables(rows, corner, source, leak, windows=PASSIVE_WINDOWS, settle=SETTLE):
    vdd = corner["vdd"]
    labels = [f"p{i}" for i in range(len(SLEWS))]
    expect(rows, labels, 2 * len(windows), source)
    energy = {name: [] for name in windows}
    charge = {name: [] for name in windows}
    for i, slew in enumerate(SLEWS):
        values = rows[f"p{i}"]
        leak_energy = -leak * vdd * (half_period(slew) + settle)
        for k, name in enumerate(windows):
            energy[name].append((-values[2 * k] * vdd - leak_energy) * PJ)
            # A rising input takes charge from its source (negative current), a falling one returns it
            signed = -values[2 * k + 1] if "rise" in name else values[2 * k + 1]
            if signed <= 0:
                raise SimulationError(f"{source}: input charge of {name} at slew {slew} is not positive")
            charge[name].append(signed / vdd / PF)
    return energy, charge


# ------------------------------------------------------------------------------
# Leakage in every state of CK, D and Q
# ------------------------------------------------------------------------------

# (CK, D) at each step; Q follows a rising CK edge. The first step only settles the
# cell after power-up and is not recorded.
LEAKAGE_STEPS = [(0, 0), (1, 0), (1, 1), (0, 1), (0, 0), (0, 1), (1, 1), (1, 0), (0, 0), (0, 1)]

# Inner stack nodes between two off devices settle over hundreds of ns, so each state is
# held for 2 us and read over its last 100 ns, with coarse steps in between.
HOLD = 2e-6
LEAKAGE_STEP = "10n"


def leakage_deck(cell, corner, netlist, pins=None, steps=LEAKAGE_STEPS, extra=()):
    clock, data, output = pins or ff_pins(cell)
    lines = header(f"wilqa char {cell.name} {corner['name']} leakage", cell, corner, netlist)
    ramp_time = ramp(SLEWS[0]) * NS
    previous = steps[0]
    points = {clock: [(0, "{vdd}" if previous[0] else "0")], data: [(0, "{vdd}" if previous[1] else "0")]}
    for step, levels in enumerate(steps):
        start = step * HOLD
        for pin, old, new in ((clock, previous[0], levels[0]), (data, previous[1], levels[1])):
            if old != new and step:
                points[pin] += [(start, f"{old * corner['vdd']}"), (start + ramp_time, f"{new * corner['vdd']}")]
        previous = levels
    lines += [f"VCK {clock} 0 {pwl(points[clock])}", f"VD {data} 0 {pwl(points[data])}",
              f"CL {output} 0 {num(CONSTRAINT_LOAD * PF)}",
              instance(cell, ports_of(cell, {})),
              *extra,
              ".control", "set noaskquit", "setplot const", "let count = 0"]
    measures = []
    echo = f"{MARK} leak"
    for step in range(len(steps)):
        end = (step + 1) * HOLD
        measures += [f"meas tran i{step} avg i(VVDD) from={num(end - 100e-9)} to={num(end)}",
                     f"meas tran q{step} find v({output}) at={num(end)}"]
        echo += f" $&i{step} $&q{step}"
    lines += sim(num(len(steps) * HOLD), measures + [f'echo "{echo}"'], step=LEAKAGE_STEP)
    return control_tail(lines)


def ff_states(steps):
    """Q after each (CK, D) step of a flip-flop: D at a rising CK edge, unknown before the first."""
    q, previous, levels = None, None, []
    for ck, d in steps:
        if previous is not None and not previous and ck:
            q = d
        levels.append(q)
        previous = ck
    return levels


def leakage_states(rows, cell, corner, source, pins=None, steps=LEAKAGE_STEPS, expected=None):
    """Leakage by state; each state's Q comes from the drive sequence and must be measured so.

    A flip-flop's sequence must reach all eight states of CK, D and Q; a latch's caller
    gives its own expected Q and counts its states.
    """
    clock, data, output = pins or ff_pins(cell)
    every = expected is None
    expected = expected or ff_states(steps)
    expect(rows, ["leak"], 2 * len(steps), source)
    values = rows["leak"]
    vdd = corner["vdd"]
    states = {}
    for step, (ck, d) in enumerate(steps):
        if step == 0:
            continue
        q = expected[step]
        if q is None:
            raise SimulationError(f"{source}: the drive sequence leaves {output} unknown in step {step}")
        when = "&".join(name if level else f"!{name}"
                        for name, level in ((clock, ck), (data, d), (output, q)))
        current, q_level = values[2 * step], values[2 * step + 1]
        if abs(q_level - q * vdd) > 0.1 * vdd:
            raise SimulationError(f"{source}: {output} is at {q_level:.3f} V in state {when} (step {step}),"
                                  f" not at its {'high' if q else 'low'} rail")
        states[when] = -current * vdd / 1e-12
    if every:
        names = (clock, data, output)
        wanted = {"&".join(name if (code >> bit) & 1 else f"!{name}" for bit, name in enumerate(names))
                  for code in range(8)}
        missing = sorted(wanted - set(states))
        if missing:
            raise SimulationError(f"{source}: the drive sequence reaches no state {', '.join(missing)}")
    return [{"when": when, "value": value} for when, value in sorted(states.items())]


# Energies subtract the static current of the leakage table over each window. A current
# read inside the delay deck was not static, because at the slow corner the master of
# gdff_1 was still switching 0.5 ns after D moved.
def static_current(states, vdd):
    """Mean supply current (A, as ngspice signs it) over the leakage states."""
    return -sum(state["value"] for state in states) / len(states) * 1e-12 / vdd
