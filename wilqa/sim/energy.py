# ==============================================================================
# energy.py : energy per cycle against D activity, and the crossover
# ==============================================================================

import csv
import math
import os
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from wilqa.cells import Cell
from wilqa.char.corners import find_corner
from wilqa.char.spice import MARK, SimulationError, expect, header, parse, run
from wilqa.char.tables import control_tail, num
from wilqa.errors import InputError

ROOT = Path(__file__).resolve().parents[2]

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

PERIOD   = 20e-9      # 50 MHz
EDGE     = 50e-12     # ideal ramps into the drivers
WARM_UP  = 3          # cycles before the measured ones
CYCLES   = 40         # measured cycles; activities are multiples of 1 / CYCLES
D_PHASE  = 0.25       # D moves a quarter period after the cycle starts, while CK is low
STEP     = 200e-12    # largest time step, from doc/energy_step_study.yaml
RELTOL   = 1e-4       # at the default 1e-3 the energies moved by up to 10 % with the step
CHECK    = 0.005      # crossover check: simulated difference off the sweep's line, share of the reference
INTEGRATOR = 1e-12    # F, holds a supply's charge as a voltage

REFERENCES = ("tgdff_1", "sg13g2_dfrbpq_1", "sg13g2_dfrbp_1")
DRIVER, LOAD = "sg13g2_buf_1", "sg13g2_inv_1"
SUPPLIES = (("cell", "VCELL"), ("ck", "VCK"), ("cku", "VCKU"), ("dd", "VD"), ("du", "VDU"))

# The kit's flip-flops on the bench: clock pin, and pins tied to the cell's supply to
# hold the reset inactive. Other pins but D, Q and the supplies are left open.
KIT_CELLS = {
    "sg13g2_dfrbpq_1": {"clock": "CLK", "high": ("RESET_B",)},
    "sg13g2_dfrbp_1":  {"clock": "CLK", "high": ("RESET_B",)},
}

# Strollo and De Caro, Electronics Letters 2000, for comparison only (0.8 um, 5 V, 50 MHz)
LETTER = {"idle power saving": 0.36, "crossover activity": 0.16}


@dataclass
class Bench:
    """A flip-flop as the bench drives it: its netlist and the nets on its ports."""
    cell: str
    netlist: Path
    ports: list       # subcircuit ports in order
    clock: str
    tied: tuple = ()


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def parse_activities(text):
    """Activities from a comma-separated list, always with 0 and 1, sorted and unique."""
    values = []
    for word in str(text).split(","):
        word = word.strip()
        try:
            value = float(word)
        except ValueError:
            raise InputError(f"activity {word!r} is not a number") from None
        if not math.isfinite(value) or not 0 <= value <= 1:
            raise InputError(f"activity {word} lies outside 0 to 1")
        values.append(value)
    return sorted(set(values) | {0.0, 1.0})


def transitions(activity, cycles=CYCLES):
    """Measured cycles in which D moves, spread evenly, for the nearest realisable activity."""
    count = round(activity * cycles)
    return [index * cycles // count for index in range(count)] if count else []


def realised(activity, cycles=CYCLES):
    return round(activity * cycles) / cycles


def subckt_ports(netlist, cell):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise InputError(f"{netlist}: extracted netlist not found (run signoff extract with the cell named)")
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise InputError(f"{netlist}: no .subckt {cell}")


def bench_of(name, extracted):
    """The bench view of a library cell or of one of the kit's flip-flops."""
    netlist = Path(extracted) / f"{name}.spice"
    if name in KIT_CELLS:
        kit = KIT_CELLS[name]
        return Bench(name, netlist, subckt_ports(netlist, name), kit["clock"], kit["high"])
    cell = Cell(name)
    logic = cell.logic or {}
    if logic.get("kind") != "ff" or "clocked_on" not in logic:
        raise InputError(f"{name} has no clock edge: only flip-flops have an energy per cycle")
    return Bench(name, netlist, subckt_ports(netlist, name), logic["clocked_on"])


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def stimulus(activity, vdd, cycles=CYCLES, warm_up=WARM_UP):
    """PWL text of the ideal D ramp: D starts low and moves in the cycles of transitions()."""
    points, level = ["0 0"], 0.0
    for cycle in transitions(activity, cycles):
        at = (warm_up + cycle + D_PHASE) * PERIOD
        new = vdd - level
        points += [f"{num(at)} {num(level)}", f"{num(at + EDGE)} {num(new)}"]
        level = new
    return "pwl(" + " ".join(points) + ")"


def deck(bench, corner, activity, step=STEP, extracted=None):
    """One point of the sweep: the cell, its drivers, the unloaded drivers and its load."""
    vdd = corner["vdd"]
    extracted = Path(extracted or bench.netlist.parent)
    nets = {"D": "d", bench.clock: "ck", "Q": "q", "VDD": "vcell", "VSS": "VSS"}
    nets.update({pin: "vcell" for pin in bench.tied})
    ports = [nets.get(port, f"open_{port.lower()}") for port in bench.ports]
    start, end = WARM_UP * PERIOD, (WARM_UP + CYCLES) * PERIOD
    names = [bench.cell] + sorted({DRIVER, LOAD} - {bench.cell})
    lines = header(f"wilqa sim energy {bench.cell} {corner['name']} activity {activity:g}", bench.cell,
                   corner, extracted / f"{names[0]}.spice", [extracted / f"{name}.spice" for name in names[1:]],
                   supply=False)
    lines += [f".option reltol={RELTOL}",
              f"VCKIN ckin 0 pulse(0 {{vdd}} {num(PERIOD / 2)} {num(EDGE)} {num(EDGE)} "
              f"{num(PERIOD / 2 - EDGE)} {num(PERIOD)})",
              f"VDIN din 0 {stimulus(activity, vdd)}",
              "VCK vck 0 {vdd}", f"XCK ck ckin vck VSS {DRIVER}",
              "VD vd 0 {vdd}", f"XD d din vd VSS {DRIVER}",
              "VCKU vcku 0 {vdd}", f"XCKU cku ckin vcku VSS {DRIVER}",
              "VDU vdu 0 {vdd}", f"XDU du din vdu VSS {DRIVER}",
              "VCELL vcell 0 {vdd}", f"XDUT {' '.join(ports)} {bench.cell}",
              "VLOAD vload 0 {vdd}", f"XLOAD qn q vload VSS {LOAD}"]

    # Supply charges integrated in the circuit
    # Gear forms the currents from charges, so a trapezoidal integral of the sampled
    # currents loses charge wherever the step grows after an edge (gdff_1 idle 4 % low
    # at 200 ps). A current-controlled source into a capacitor is integrated by gear too.
    measures = []
    for name, source in SUPPLIES:
        lines += [f"F{name} 0 q_{name} {source} 1", f"C{name} q_{name} 0 {num(INTEGRATOR)}",
                  f".ic v(q_{name})=0"]
        measures += [f"meas tran {name}_a find v(q_{name}) at={num(start)}",
                     f"meas tran {name}_b find v(q_{name}) at={num(end)}",
                     f"let {name} = ({name}_b - {name}_a) * {num(INTEGRATOR)}"]
    lines += [".control", "set noaskquit", "setplot const", "let count = 0"]
    measures += [f"meas tran qend find v(q) at={num(end)}",
                 f'echo "{MARK} energy $&cell $&ck $&cku $&dd $&du $&qend"']
    lines += [f"tran {num(step)} {num(end + 50e-12)} 0 {num(step)}"] + measures
    lines += ["let count = count + 1"]
    return control_tail(lines)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

@dataclass
class Point:
    cell: str
    activity: float
    energy: float     # J per cycle: cell, and each driver beyond its unloaded twin
    cell_share: float
    clock_share: float
    data_share: float


def point_of(rows, bench, activity, vdd, source):
    expect(rows, ["energy"], 6, source)
    cell, ck, cku, dd, du, q_end = rows["energy"]
    # A supply's current flows into the source, so the energy it delivers is -vdd times its charge
    shares = [-vdd * value / CYCLES for value in (cell, ck - cku, dd - du)]
    moves = len(transitions(activity))
    expected = vdd if moves % 2 else 0.0
    if abs(q_end - expected) > 0.1 * vdd:
        raise SimulationError(f"{source}: Q ends at {q_end:.3f} V, not at the last D level")
    return Point(bench.cell, activity, sum(shares), *shares)


@dataclass
class Crossing:
    """A change of sign of the energy difference between two neighbouring sweep points."""
    at: float         # interpolated activity
    low: float        # sweep points either side
    high: float
    before: float     # energy difference, own less reference, at low and at high
    after: float

    def line(self, activity):
        """The difference that the straight line between the two sweep points predicts."""
        return self.before + (self.after - self.before) * (activity - self.low) / (self.high - self.low)


def crossings(activities, energies, reference):
    """Every change of sign of the energy difference to the reference, in activity order.

    Each is interpolated linearly between the sweep points on either side, and a
    difference of exactly zero at a sweep point is a crossover there, bracketed by the
    sweep point above it (below it at the last point).
    """
    if not (len(activities) == len(energies) == len(reference)) or len(activities) < 2:
        raise ValueError("crossover needs the same two or more activities for both cells")
    pairs = sorted(zip(activities, (own - other for own, other in zip(energies, reference))))
    found = []
    for (a0, e0), (a1, e1) in zip(pairs, pairs[1:]):
        if e0 == 0 and (not found or found[-1].at != a0):
            found.append(Crossing(a0, a0, a1, e0, e1))
        elif e0 * e1 < 0:
            found.append(Crossing(a0 + (a1 - a0) * e0 / (e0 - e1), a0, a1, e0, e1))
    (a0, e0), (a1, e1) = pairs[-2], pairs[-1]
    if e1 == 0 and (not found or found[-1].at != a1):
        found.append(Crossing(a1, a0, a1, e0, e1))
    return found


def crossover(activities, energies, reference):
    """Activities at which the energy difference to the reference changes sign."""
    return [crossing.at for crossing in crossings(activities, energies, reference)]


def check_activity(crossing, activities, cycles=CYCLES):
    """The activity that the measured cycles realise nearest the crossover, strictly
    inside its bracket and not a sweep point, so that the check never repeats a run of
    the sweep; a tie goes to the lower activity.
    """
    swept = {round(realised(activity, cycles) * cycles) for activity in activities}
    inside = [count for count in range(cycles + 1)
              if crossing.low < count / cycles < crossing.high and count not in swept
              and not math.isclose(count / cycles, crossing.low) and not math.isclose(count / cycles, crossing.high)]
    if not inside:
        raise InputError(f"no activity that {cycles} cycles realise lies strictly between the sweep points "
                         f"{crossing.low:g} and {crossing.high:g} around the crossover at {crossing.at:.3f}, "
                         f"so it cannot be checked; sweep points further apart are needed")
    return min(inside, key=lambda count: (abs(count / cycles - crossing.at), count)) / cycles


def judge_check(crossing, activity, own, reference, bound=CHECK):
    """Simulated difference, the line's difference, and their gap as a share of the reference."""
    simulated = own - reference
    predicted = crossing.line(activity)
    return simulated, predicted, abs(simulated - predicted) / reference, abs(simulated - predicted) <= bound * reference


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

def simulate(benches, activities, corner, out, jobs, echo, step=STEP):
    """Energy points for every (bench, activity), one ngspice process each."""
    work = [(bench, activity) for bench in benches for activity in activities]
    folder = Path(out) / "energy" / corner["name"]
    done = []

    def task(item):
        bench, activity = item
        began = time.monotonic()
        name = f"{bench.cell}_{activity:g}"
        source = f"{bench.cell} {corner['name']} activity {activity:g}"
        rows, _ = parse(run(deck(bench, corner, activity, step), folder / name, "energy"), source=source)
        return point_of(rows, bench, activity, corner["vdd"], source), time.monotonic() - began

    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for (bench, activity), (point, seconds) in zip(work, pool.map(task, work)):
            done.append(point)
            results[(bench.cell, activity)] = point
            echo(f"[{len(done)}/{len(work)}] {bench.cell} {corner['name']} activity {activity:g}: "
                 f"{point.energy * 1e15:.3f} fJ a cycle, {seconds:.1f} s")
    return results


def write_csv(path, cells, activities, results):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["activity"] + [f"{cell}_fJ" for cell in cells])
        for activity in activities:
            writer.writerow([f"{activity:g}"] + [f"{results[(cell, activity)].energy * 1e15:.4f}"
                                                   for cell in cells])


def read_sweep(path, cells):
    """Activities and energies in J by (cell, activity) of a sweep file that write_csv wrote."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: sweep file not found")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    expected = ["activity"] + [f"{cell}_fJ" for cell in cells]
    if not rows or rows[0] != expected:
        raise InputError(f"{path}: header {','.join(rows[0]) if rows else '(empty)'} is not {','.join(expected)}")
    activities, energies = [], {}
    for number, row in enumerate(rows[1:], 2):
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise InputError(f"{path} line {number}: {','.join(row)!r} is not a row of numbers") from None
        if len(values) != len(expected) or not all(math.isfinite(value) for value in values):
            raise InputError(f"{path} line {number}: {','.join(row)!r} does not hold {len(expected)} figures")
        activity = values[0]
        if not 0 <= activity <= 1 or activity in activities:
            raise InputError(f"{path} line {number}: activity {activity:g} lies outside 0 to 1 or is repeated")
        if any(value <= 0 for value in values[1:]):
            raise InputError(f"{path} line {number}: an energy per cycle is not positive")
        activities.append(activity)
        energies.update({(cell, activity): value * 1e-15 for cell, value in zip(cells, values[1:])})
    if len(activities) < 2:
        raise InputError(f"{path}: fewer than two activities")
    return activities, energies


def check_crossovers(sweep_file, name, references, run_pair, echo=print, bound=CHECK):
    """Crossovers of the sweep file against each reference, each checked by a second run.

    run_pair(reference, activity) simulates both cells and gives their energies in J.
    Returns 0, or 1 where a crossover is missing or its check lies past the bound.
    """
    activities, energies = read_sweep(sweep_file, [name, *references])
    status = 0
    for reference in references:
        found = crossings(activities, [energies[(name, a)] for a in activities],
                          [energies[(reference, a)] for a in activities])
        idle = 1 - energies[(name, 0.0)] / energies[(reference, 0.0)] if 0.0 in activities else None
        if idle is not None:
            echo(f"{name} against {reference}: idle energy {idle:.1%} lower")
        if not found:
            echo(f"{name} against {reference}: no crossover, the energy difference keeps its sign "
                 f"from activity {min(activities):g} to {max(activities):g}")
            status = 1
            continue
        for crossing in found:
            activity = check_activity(crossing, activities)
            own, other = run_pair(reference, activity)
            simulated, predicted, share, within = judge_check(crossing, activity, own, other, bound)
            echo(f"{name} against {reference}: crossover at activity {crossing.at:.3f} between "
                 f"{crossing.low:g} and {crossing.high:g}; at {activity:g}, simulated {simulated * 1e15:+.3f} fJ, "
                 f"line {predicted * 1e15:+.3f} fJ, {share:.2%} of {reference} apart, "
                 f"{'within' if within else 'PAST'} {bound:.1%}")
            if not within:
                status = 1
    return status


def plot(path, cells, activities, results, corner):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4))
    for cell in cells:
        axes.plot(activities, [results[(cell, activity)].energy * 1e15 for activity in activities],
                  marker="o", label=cell)
    axes.set_xlabel("D activity (transitions per cycle)")
    axes.set_ylabel("energy per cycle (fJ)")
    axes.set_title(f"Energy per cycle at {corner['name']}, 50 MHz")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def sweep(name, activities, corner_name, references=REFERENCES, extracted=ROOT / "build" / "extracted",
          out=ROOT / "build", jobs=None, echo=print):
    """Print the table, the crossovers and their checks; return 0, or 1 where a crossover fails."""
    corner = find_corner(corner_name)
    for activity in activities:
        if not math.isclose(realised(activity), activity):
            raise InputError(f"activity {activity:g} is no whole number of moves in {CYCLES} cycles "
                             f"(the nearest is {realised(activity):g})")
    own = bench_of(name, extracted)
    benches = [own] + [bench_of(reference, extracted) for reference in references if reference != name]
    jobs = jobs or len(os.sched_getaffinity(0))
    echo(f"energy: {name} at {corner['name']} ({corner['vdd']} V, 50 MHz), activities "
         f"{', '.join(f'{activity:g}' for activity in activities)}, {CYCLES} measured cycles")
    results = simulate(benches, activities, corner, out, jobs, echo)

    # Table
    cells = [bench.cell for bench in benches]
    echo("")
    echo("activity  " + "  ".join(f"{cell:>16}" for cell in cells) + "   (fJ a cycle)")
    for activity in activities:
        echo(f"{activity:8g}  " + "  ".join(f"{results[(cell, activity)].energy * 1e15:16.3f}" for cell in cells))
    stem = Path(out) / "energy" / f"{name}_{corner['name']}"
    write_csv(stem.with_suffix(".csv"), cells, activities, results)
    plot(stem.with_suffix(".png"), cells, activities, results, corner)
    echo(f"energy: wrote {stem.with_suffix('.csv')} and {stem.with_suffix('.png')}")

    # Crossovers, each checked by a second run inside its bracket
    def run_pair(reference, activity):
        pair = [own, next(bench for bench in benches if bench.cell == reference)]
        points = simulate(pair, [activity], corner, Path(out) / "energy_check", 2, lambda line: None)
        return points[(name, activity)].energy, points[(reference, activity)].energy

    status = check_crossovers(stem.with_suffix(".csv"), name, cells[1:], run_pair, echo)
    echo(f"letter (0.8 um, 5 V, 50 MHz, for comparison only): idle power "
         f"{LETTER['idle power saving']:.0%} lower, crossover at activity {LETTER['crossover activity']:g}")
    return status
