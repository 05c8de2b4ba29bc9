#!/usr/bin/env python3
# ==============================================================================
# sizing_study.py : schematic device widths of the flip-flops and latches
# ==============================================================================
#
# Run from the repository root after signoff extract with the kit's buffer and
# inverter named. Decks go to build/sizing_study/, and the record to
# doc/sizing_study.yaml. With --layout the same figures are taken once a cell
# from the extracted netlists of the drawn cells and of sg13g2_dfrbpq_1, into
# build/sizing_layout/ and doc/sizing_layout.yaml.

import datetime
import math
import re
import resource
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# Run by path, Python would import an installed wilqa ahead of this tree's, so the tree goes first
sys.path.insert(0, str(ROOT))

import yaml

from wilqa.cells import Cell
from wilqa.char.corners import find_corner
from wilqa.char.spice import MARK, SimulationError, expect, kit_root, parse, run
from wilqa.char.tables import NS, SLEWS, control_tail, num, ramp
from wilqa.errors import InputError
from wilqa.sim.energy import (CYCLES, D_PHASE, DRIVER, EDGE, KIT_CELLS, LOAD, PERIOD, WARM_UP, Bench,
                              crossover, deck, point_of, subckt_ports, transitions)

OUT       = ROOT / "build" / "sizing_study"
RECORD    = ROOT / "doc" / "sizing_study.yaml"
EXTRACTED = ROOT / "build" / "extracted"
KIT       = "sg13g2_dfrbpq_1"
JOBS      = 5

# ------------------------------------------------------------------------------
# Sweep plan
# ------------------------------------------------------------------------------

# Widths in um as (nmos, pmos); every ladder holds the base size of its groups
INVERTER = ((0.3, 0.45), (0.42, 0.64), (0.55, 0.84), (0.74, 1.12))
DRIVE    = ((0.42, 0.64), (0.55, 0.84), (0.74, 1.12), (1.0, 1.5))
PASS     = ((0.3, 0.3), (0.42, 0.42), (0.55, 0.55), (0.74, 0.74))
KEEPER   = ((0.15, 0.15), (0.22, 0.22), (0.3, 0.3), (0.42, 0.42))
PRESENT  = (0.74, 1.12)

# Group: devices, base size, ladder
GATED_LATCH = {
    "dn":  (("dn",), (0.42, 0.64), INVERTER),
    "g":   (("g1", "g2", "g3", "g4", "g5"), (0.42, 0.64), INVERTER),
    "ckg": (("ckg",), (0.74, 1.12), INVERTER),
    "tg":  (("tg",), (0.42, 0.42), PASS),
    "fb":  (("fb1", "fb2"), (0.3, 0.3), KEEPER),
    "out": (("q",), (0.74, 1.12), DRIVE),
    "qb":  (("qb",), (0.42, 0.64), INVERTER),
}
GROUPS = {
    "tgdff_1": {
        "ckn":   (("ckn",), (0.74, 1.12), INVERTER),
        "ckp":   (("ckp",), (0.74, 1.12), DRIVE),
        "tg":    (("tgm", "tgs"), (0.42, 0.42), PASS),
        "fb":    (("fbm1", "fbm2", "fbs1", "fbs2"), (0.3, 0.3), KEEPER),
        "invm":  (("invm",), (0.42, 0.64), INVERTER),
        "out":   (("q",), (0.74, 1.12), DRIVE),
    },
    "glatp_1": GATED_LATCH,
    "glatn_1": GATED_LATCH,
    "gdff_1": {
        "dn":    (("dn",), (0.42, 0.64), INVERTER),
        "g":     (tuple(f"g{side}{index}" for side in "ms" for index in range(1, 6)), (0.42, 0.64), INVERTER),
        "ckg":   (("ckgm", "ckgs"), (0.74, 1.12), INVERTER),
        "tg":    (("tgm", "tgs"), (0.42, 0.42), PASS),
        "fb":    (("fbm1", "fbm2", "fbs1", "fbs2"), (0.3, 0.3), KEEPER),
        "inner": (("mb", "m2"), (0.42, 0.64), INVERTER),
        "out":   (("q",), (0.74, 1.12), DRIVE),
        "qb":    (("qb",), (0.42, 0.64), INVERTER),
    },
}

# Combined points, each a set of group sizes over the base, and the point chosen per cell
LEAN = {"ckg": (0.3, 0.45), "fb": (0.15, 0.15), "out": (0.42, 0.64)}
FLOOR = {"ckg": (0.15, 0.22), "fb": (0.15, 0.15), "out": (0.42, 0.64), "g": (0.22, 0.34), "tg": (0.3, 0.3),
         "dn": (0.3, 0.45)}
SMALL_CLOCK = {"ckn": (0.42, 0.64), "ckp": (0.42, 0.64), "tg": (0.25, 0.25), "fb": (0.15, 0.15),
               "invm": (0.3, 0.45), "out": (0.42, 0.64)}
LEAN_QB = dict(LEAN, qb=(0.42, 0.64))
FLOOR_QB = dict(FLOOR, qb=(0.42, 0.64))

# The chosen points keep the kit's 0.74/1.12 um output stage of a drive-1 cell
CANDIDATES = {
    "tgdff_1": {"small_clock": SMALL_CLOCK, "smaller_clock": dict(SMALL_CLOCK, ckn=(0.3, 0.45)),
                "chosen": dict(SMALL_CLOCK, out=(0.74, 1.12))},
    "glatp_1": {"lean": LEAN_QB, "floor": FLOOR_QB,
                "chosen": dict(FLOOR, out=(0.74, 1.12), qb=(0.3, 0.45))},
    "glatn_1": {"lean": LEAN_QB, "floor": FLOOR_QB,
                "chosen": dict(FLOOR, out=(0.74, 1.12), qb=(0.3, 0.45))},
    "gdff_1": {"lean": LEAN_QB, "floor": dict(FLOOR_QB, inner=(0.3, 0.45)),
               "floor_narrow": dict(FLOOR_QB, tg=(0.22, 0.22), inner=(0.22, 0.34), dn=(0.22, 0.34)),
               "chosen": dict(FLOOR, inner=(0.3, 0.45), out=(0.74, 1.12), qb=(0.3, 0.45))},
}
CHOSEN = {"tgdff_1": "chosen", "glatp_1": "chosen", "glatn_1": "chosen", "gdff_1": "chosen"}

# ------------------------------------------------------------------------------
# Figure settings
# ------------------------------------------------------------------------------

FIGURE_STEP = 2e-12        # largest step of the delay, setup and capacitance decks
SAMPLES     = (0.2, 0.95)  # Q in each measured cycle, before D moves and once the cell took D
TOLERANCE   = 0.1          # share of VDD that a sampled Q may lie off its rail

# Setup trials: first edge, test edge, and offsets of D before the test edge (s)
FIRST       = 0.3e-9
TEST        = 3.0e-9
EARLY, LATE = 1.0e-9, -0.5e-9
RESOLUTION  = 2e-12
BISECTIONS  = math.ceil(math.log2((EARLY - LATE) / RESOLUTION))

# Delay deck edges (s): CK toward its active level at each ACTIVE time, D at each D_EDGES time
ACTIVE    = (0.5e-9, 3.0e-9, 5.5e-9)
IDLE      = (1.5e-9, 4.0e-9)
D_EDGES   = (2.0e-9, 4.5e-9, 6.5e-9, 7.5e-9)
DELAY_END = 8.5e-9

# Capacitance deck: CK edges on the pin, D rises with CK low and again with CK high (s)
CAP_RAMP    = ramp(SLEWS[1]) * NS
CAP_CLOCK   = (0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9, 4.5e-9, 5.5e-9, 7.5e-9)
CAP_DATA    = (6.5e-9, 8.5e-9, 9.5e-9)
CAP_END     = 10.2e-9
CAP_WINDOWS = {"ck": ("VCKIN", 4.5e-9), "d_ckl": ("VDIN", 6.5e-9), "d_ckh": ("VDIN", 9.5e-9)}

KINDS = ("energy_0", "energy_1", "delay", "setup", "capacitance")


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def nm(width):
    return round(width * 1000)


def check_width(width):
    if width < 0.15 or abs(width * 1000 - nm(width)) > 1e-6 or nm(width) % 5:
        raise InputError(f"width {width} um is off the 5 nm grid or under 0.15 um")


def points_of(cell):
    """Named group sizes of every point of a cell: base, present widths, one group moved, candidates."""
    groups = GROUPS[cell]
    base = {group: size for group, (_, size, _) in groups.items()}
    points = {"base": base, "present": {group: PRESENT for group in groups}}
    for group, (_, size, ladder) in groups.items():
        for step in ladder:
            if step != size:
                points[f"{group}_{nm(step[0])}_{nm(step[1])}"] = dict(base, **{group: step})
    for name, sizes in CANDIDATES.get(cell, {}).items():
        points[name] = dict(base, **sizes)
    for sizes in points.values():
        for pair in sizes.values():
            for width in pair:
                check_width(width)
    return points


def device_widths(cell, sizes):
    """Width of each device name (tgm, fb1, ...) as (nmos, pmos)."""
    return {device: sizes[group] for group, (devices, _, _) in GROUPS[cell].items() for device in devices}


def schematic(cell, text, widths=None):
    """The CDL of one cell as an ngspice netlist: M lines become X lines, with the widths given."""
    lines, inside, seen = [], False, set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper() == ".SUBCKT":
            inside = words[1] == cell
        if not inside:
            continue
        if words and words[0][0] in "Mm":
            if widths is not None:
                match = re.fullmatch(r"M([NP])_(\w+)", words[0])
                if not match or match.group(2) not in widths:
                    raise InputError(f"{cell}: device {words[0]} is in no group")
                width = widths[match.group(2)][0 if match.group(1) == "N" else 1]
                seen.add(match.group(2))
                line, found = re.subn(r"\bw=\S+", f"w={width:g}u", line)
                if found != 1:
                    raise InputError(f"{cell}: device {words[0]} has {found} widths, not one")
            line = "X" + line[1:]
        lines.append(line)
        if words and words[0].upper() == ".ENDS":
            break
    if not lines or not lines[-1].upper().startswith(".ENDS"):
        raise InputError(f"{cell}: no whole .SUBCKT in its CDL")
    if widths is not None and seen != set(widths):
        raise InputError(f"{cell}: groups name devices not in the CDL: {sorted(set(widths) - seen)}")
    return "\n".join([f"* {cell}, schematic widths"] + lines) + "\n"


def run_folder(cell, name, netlist_text, clock):
    """Run folder of one point with its netlist, the driver and the load; its bench."""
    folder = OUT / cell / name
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{cell}.spice"
    netlist.write_text(netlist_text)
    for other in (DRIVER, LOAD):
        shutil.copy(EXTRACTED / f"{other}.spice", folder)
    tied = KIT_CELLS[cell]["high"] if cell in KIT_CELLS else ()
    return Bench(cell, netlist, subckt_ports(netlist, cell), clock, tied)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def edges(times, first, ramp_time, vdd):
    """PWL text of a source that starts at level first (0 or 1) and toggles at each time."""
    level = first * vdd
    points = [f"0 {num(level)}"]
    for at in times:
        points += [f"{num(at)} {num(level)}", f"{num(at + ramp_time)} {num(vdd - level)}"]
        level = vdd - level
    return "pwl(" + " ".join(points) + ")"


def circuit(bench, corner, title, clock, data, drivers=True):
    """The energy bench with other stimuli, or with ideal sources straight on CK and D."""
    lines = deck(bench, corner, 0.0, extracted=bench.netlist.parent)
    lines = lines[:lines.index(".control")]
    lines[0] = f"* {title}"
    kept = []
    for line in lines:
        word = line.split()[0] if line.split() else ""
        if word == "VCKIN":
            line = f"VCKIN {'ckin' if drivers else 'ck'} 0 {clock}"
        elif word == "VDIN":
            line = f"VDIN {'din' if drivers else 'd'} 0 {data}"
        elif not drivers and word in ("VCK", "XCK", "VD", "XD", "VCKU", "XCKU", "VDU", "XDU"):
            continue
        kept.append(line)
    return kept + [".control", "set noaskquit", "setplot const", "let count = 0"]


def expected_levels(activity):
    """D level (0 or 1) at each Q sample of the energy run, in time order."""
    moving, level, levels = set(transitions(activity)), 0, []
    for cycle in range(CYCLES):
        levels.append(level)
        level ^= cycle in moving
        levels.append(level)
    return levels


def energy_deck(bench, corner, activity):
    lines = deck(bench, corner, activity, extracted=bench.netlist.parent)
    samples, names = [], []
    for cycle in range(CYCLES):
        for share in SAMPLES:
            name = f"qs{len(names)}"
            samples.append(f"meas tran {name} find v(q) at={num((WARM_UP + cycle + share) * PERIOD)}")
            names.append(name)
    samples.append(f'echo "{MARK} samples ' + " ".join(f"$&{name}" for name in names) + '"')
    end = next(index for index, line in enumerate(lines) if line.startswith(f'echo "{MARK}-END'))
    return lines[:end] + samples + lines[end:]


def levels_of(inverted):
    """Clock levels (active, idle) as 0 or 1: active captures for a flip-flop, opens a latch."""
    return (0, 1) if inverted else (1, 0)


def delay_deck(bench, corner, kind, inverted):
    vdd, half = corner["vdd"], corner["vdd"] / 2
    active, idle = levels_of(inverted)
    clock_times = sorted(ACTIVE + IDLE)
    lines = circuit(bench, corner, f"sizing_study {bench.cell} delay",
                    edges(clock_times, idle, EDGE, vdd), edges(D_EDGES, 0, EDGE, vdd))
    toward = "rise" if active else "fall"
    lines.append(f"tran {num(FIGURE_STEP)} {num(DELAY_END + 50e-12)} 0 {num(FIGURE_STEP)}")
    measures = [
        f"meas tran cq_rise trig v(ck) val={half} td={num(ACTIVE[1])} {toward}=1 "
        f"targ v(q) val={half} td={num(ACTIVE[1])} rise=1",
        f"meas tran cq_fall trig v(ck) val={half} td={num(ACTIVE[2])} {toward}=1 "
        f"targ v(q) val={half} td={num(ACTIVE[2])} fall=1",
        f"meas tran qpre_rise find v(q) at={num(ACTIVE[1])}",
        f"meas tran qpre_fall find v(q) at={num(ACTIVE[2])}",
    ]
    labels = ["cq_rise", "cq_fall", "qpre_rise", "qpre_fall"]
    if kind == "latch":
        measures += [
            f"meas tran dq_rise trig v(d) val={half} td={num(D_EDGES[2])} rise=1 "
            f"targ v(q) val={half} td={num(D_EDGES[2])} rise=1",
            f"meas tran dq_fall trig v(d) val={half} td={num(D_EDGES[3])} fall=1 "
            f"targ v(q) val={half} td={num(D_EDGES[3])} fall=1",
        ]
        labels += ["dq_rise", "dq_fall"]
    measures.append(f'echo "{MARK} delay ' + " ".join(f"$&{label}" for label in labels) + '"')
    return control_tail(lines + measures + ["let count = count + 1"])


def setup_deck(bench, corner, kind, inverted):
    """Bisection of the D to CK offset at the capturing (flip-flop) or closing (latch) edge.

    Each trial moves D by rewriting its PWL with alter, because a reset would reload the
    kit's models. Offsets are taken at the cell's pins, past the drivers.
    """
    vdd, half = corner["vdd"], corner["vdd"] / 2
    _, idle = levels_of(inverted)
    clock_times = (FIRST, FIRST + 1e-9, TEST) if kind == "ff" else (FIRST, TEST)
    middle = TEST + EDGE / 2
    stop = TEST + 2e-9
    lines = circuit(bench, corner, f"sizing_study {bench.cell} setup", edges(clock_times, idle, EDGE, vdd),
                    edges((TEST,), 0, EDGE, vdd))

    for label, start, end in (("setup_rise", 0, 1), ("setup_fall", 1, 0)):
        towards = "gt" if end else "lt"

        def trial(offset):
            return [f"let probe = {offset}",
                    f"let t1 = {num(middle - EDGE / 2)} - probe", f"let t2 = t1 + {num(EDGE)}",
                    f"alter @vdin[pwl] = [ 0 {num(start * vdd)} $&t1 {num(start * vdd)} $&t2 {num(end * vdd)} ]",
                    f"tran {num(FIGURE_STEP)} {num(stop + 50e-12)} 0 {num(FIGURE_STEP)}",
                    f"meas tran td when v(d)={half} td={num(FIRST + 1.2e-9)} cross=1",
                    f"meas tran tc when v(ck)={half} td={num(TEST - 0.1e-9)} cross=1",
                    f"meas tran qa find v(q) at={num(TEST + 1e-9)}",
                    f"meas tran qb find v(q) at={num(stop)}",
                    f"let pass = (qa {towards} {half}) and (qb {towards} {half})",
                    "let offset = tc - td",
                    'set verdict = "$&pass"', 'set offset = "$&offset"',
                    "setplot const", "destroy all", "let count = count + 1"]

        give_up = [f'echo "{MARK}-NOBRACKET {label} $&lo $&hi"', "quit"]
        lines += [f"let lo = {num(LATE)}", f"let hi = {num(EARLY)}"]
        lines += trial("hi") + ["if $verdict = 0"] + give_up + ["end", "let pin_hi = $offset"]
        lines += trial("lo") + ["if $verdict = 1"] + give_up + ["end", "let pin_lo = $offset"]
        lines += ["let n = 0", f"while n lt {BISECTIONS}", "let x = (lo + hi) / 2"] + trial("x") + [
            "if $verdict = 1", "let hi = x", "let pin_hi = $offset",
            "else", "let lo = x", "let pin_lo = $offset", "end",
            "let n = n + 1", "end",
            f'echo "{MARK} {label} $&pin_hi $&pin_lo $&hi $&lo"']
    return control_tail(lines)


def capacitance_deck(bench, corner):
    vdd = corner["vdd"]
    lines = circuit(bench, corner, f"sizing_study {bench.cell} capacitance",
                    edges(CAP_CLOCK, 0, CAP_RAMP, vdd), edges(CAP_DATA, 0, CAP_RAMP, vdd), drivers=False)
    lines.append(f"tran {num(FIGURE_STEP)} {num(CAP_END + 50e-12)} 0 {num(FIGURE_STEP)}")
    for name, (source, start) in CAP_WINDOWS.items():
        lines.append(f"meas tran c_{name} integ i({source}) from={num(start)} to={num(start + CAP_RAMP)}")
    lines.append(f'echo "{MARK} capacitance ' + " ".join(f"$&c_{name}" for name in CAP_WINDOWS) + '"')
    return control_tail(lines + ["let count = count + 1"])


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# ngspice 45 can abort a transient at its stop time, when rounding leaves a last step of
# 1e-24 s. Such an abort at exactly a stop time of the deck is dropped, because every
# measure ends at least 50 ps before it; an abort anywhere else still fails the run.
END_ABORT = re.compile(r"doAnalyses: TRAN:\s+Timestep too small; time = (\S+), timestep = [^:]*: "
                       r'trouble with node "[^"]*"')
ABORTED = re.compile(r"^\s*tran simulation\(s\) aborted\s*$", re.M)


def outcome(lines, folder, name, source):
    stops = {float(words[2]) for words in (line.split() for line in lines) if words[:1] == ["tran"]}
    text = run(lines, folder, name)
    dropped = 0

    def at_stop(match):
        nonlocal dropped
        if any(math.isclose(float(match.group(1).rstrip(",")), stop, rel_tol=1e-5) for stop in stops):
            dropped += 1
            return ""
        return match.group(0)

    text = END_ABORT.sub(at_stop, text)
    text = ABORTED.sub("", text, count=dropped) if dropped else text
    return parse(text, source)


def figures(bench, corner, kind, inverted, figure):
    """Figures of one deck by name, and notes on any way in which the cell failed to work."""
    vdd = corner["vdd"]
    folder = bench.netlist.parent / figure
    source = f"{bench.cell} {bench.netlist.parent.name} {figure}"
    if figure.startswith("energy"):
        activity = float(figure.split("_")[1])
        rows, _ = outcome(energy_deck(bench, corner, activity), folder, "energy", source)
        expect(rows, ["samples"], 2 * CYCLES, source)
        wrong = [index for index, (level, wanted) in enumerate(zip(rows["samples"], expected_levels(activity)))
                 if abs(level - wanted * vdd) > TOLERANCE * vdd]
        if wrong:
            first = wrong[0]
            note = (f"activity {activity:g}: Q off D at {len(wrong)} of {2 * CYCLES} samples, first in "
                    f"measured cycle {first // 2} ({rows['samples'][first]:.3f} V)")
            return {}, [note]
        point = point_of(rows, bench, activity, vdd, source)
        return {f"energy_{activity:g}_fj": point.energy * 1e15}, []
    if figure == "delay":
        rows, _ = outcome(delay_deck(bench, corner, kind, inverted), folder, "delay", source)
        labels = ["cq_rise", "cq_fall", "qpre_rise", "qpre_fall"] + (["dq_rise", "dq_fall"] if kind == "latch" else [])
        expect(rows, ["delay"], len(labels), source)
        values = dict(zip(labels, rows["delay"]))
        notes = []
        if values["qpre_rise"] > TOLERANCE * vdd or values["qpre_fall"] < (1 - TOLERANCE) * vdd:
            notes.append(f"delay deck: Q at {values['qpre_rise']:.3f} V and {values['qpre_fall']:.3f} V "
                         f"before the measured edges")
        found = {f"{label}_ps": values[label] * 1e12 for label in labels if not label.startswith("qpre")}
        for label, value in found.items():
            if value <= 0:
                raise SimulationError(f"{source}: {label} is {value:.3g} ps")
        return found, notes
    if figure == "setup":
        rows, _ = outcome(setup_deck(bench, corner, kind, inverted), folder, "setup", source)
        expect(rows, ["setup_rise", "setup_fall"], 4, source)
        found = {}
        for label in ("setup_rise", "setup_fall"):
            passing, failing, probe_pass, probe_fail = rows[label]
            if not probe_fail < probe_pass or probe_pass - probe_fail > RESOLUTION:
                raise SimulationError(f"{source}: {label} did not close to {RESOLUTION * 1e12:g} ps")
            found[f"{label}_ps"] = passing * 1e12
        return found, []
    rows, _ = outcome(capacitance_deck(bench, corner), folder, "capacitance", source)
    expect(rows, ["capacitance"], len(CAP_WINDOWS), source)
    found = {}
    for name, charge in zip(CAP_WINDOWS, rows["capacitance"]):
        # Charge into a source's positive node is positive, so the driving source sees it negative
        value = -charge / vdd * 1e15
        if value <= 0:
            raise SimulationError(f"{source}: C {name} is {value:.3g} fF")
        found[f"c_{name}_ff"] = value
    return found, []


def prepare(layout=False):
    """Every point of the study: (cell, name, sizes or None, bench, kind, inverted)."""
    points = []
    for cell in GROUPS:
        logic = Cell(cell).logic or {}
        kind = logic.get("kind")
        clock = logic.get("clocked_on") if kind == "ff" else logic.get("enable")
        if kind not in ("ff", "latch") or not clock:
            raise InputError(f"{cell}: neither a flip-flop nor a latch")
        inverted = clock.startswith("!")
        if layout:
            netlist = extracted(cell)
            points.append((cell, "extracted", None, run_folder(cell, "extracted", netlist, clock.lstrip("!")),
                           kind, inverted))
            continue
        path = ROOT / "cells" / cell / f"{cell}.cdl"
        if not path.is_file():
            raise InputError(f"{path}: schematic not found")
        text = path.read_text()
        for name, sizes in points_of(cell).items():
            netlist = schematic(cell, text, device_widths(cell, sizes))
            points.append((cell, name, sizes, run_folder(cell, name, netlist, clock.lstrip("!")), kind, inverted))
    if layout:
        bench = run_folder(KIT, "extracted", extracted(KIT), KIT_CELLS[KIT]["clock"])
        points.append((KIT, "extracted", None, bench, "ff", False))
        return points
    library = kit_root() / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl"
    bench = run_folder(KIT, "schematic", schematic(KIT, library.read_text()), KIT_CELLS[KIT]["clock"])
    points.append((KIT, "schematic", None, bench, "ff", False))
    return points


def extracted(cell):
    """The netlist that signoff extract wrote for a cell."""
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        raise InputError(f"{path}: extracted netlist not found (run signoff extract)")
    return path.read_text()


def sweep(points, corner):
    """Run every deck, JOBS at a time: figures, notes on a cell that failed to work and deck errors."""
    work = [(point, figure) for point in points for figure in KINDS]
    results = {(point[0], point[1]): {"figures": {}, "notes": [], "errors": []} for point in points}

    def task(item):
        (cell, name, _, bench, kind, inverted), figure = item
        began = time.monotonic()
        try:
            found, notes = figures(bench, corner, kind, inverted, figure)
            return found, notes, None, time.monotonic() - began
        except (SimulationError, InputError) as error:
            return {}, [], str(error), time.monotonic() - began

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {pool.submit(task, item): item for item in work}
        for done, future in enumerate(as_completed(futures), 1):
            (cell, name, *_), figure = futures[future]
            found, notes, error, seconds = future.result()
            entry = results[(cell, name)]
            entry["figures"].update(found)
            entry["notes"] += notes
            if error:
                entry["errors"].append(f"{figure}: {error}")
            state = "FAILED" if error else ("broken" if notes else "ok")
            print(f"[{done}/{len(work)}] {cell} {name} {figure}: {state}, {seconds:.1f} s", flush=True)
    return results


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

COLUMNS = (("E0 fJ", "energy_0_fj"), ("E1 fJ", "energy_1_fj"), ("cq_r ps", "cq_rise_ps"),
           ("cq_f ps", "cq_fall_ps"), ("dq_r ps", "dq_rise_ps"), ("dq_f ps", "dq_fall_ps"),
           ("su_r ps", "setup_rise_ps"), ("su_f ps", "setup_fall_ps"), ("Cd_ckl fF", "c_d_ckl_ff"),
           ("Cd_ckh fF", "c_d_ckh_ff"), ("Cck fF", "c_ck_ff"), ("crossover", "crossover"))


def crossover_of(energies, reference):
    """First crossover activity, energy taken as linear in activity between 0 and 1."""
    if not all(key in found for found in (energies, reference) for key in ("energy_0_fj", "energy_1_fj")):
        return None
    found = crossover([0.0, 1.0], [energies["energy_0_fj"], energies["energy_1_fj"]],
                      [reference["energy_0_fj"], reference["energy_1_fj"]])
    return found[0] if found else None


def checks(results, chosen=CHOSEN, kit_point="schematic"):
    """The chosen point of each cell against the kit's flip-flop and the limits.

    A verdict whose figures are missing is false. Each verdict compares the figures
    themselves, not the rounded ratios of the record.
    """
    kit = results[(KIT, kit_point)]["figures"]
    verdicts = {}
    for cell, name in chosen.items():
        own = results[(cell, name)]["figures"]
        rows = {"point": name}
        for figure in ("energy_0_fj", "energy_1_fj", "cq_rise_ps", "cq_fall_ps"):
            if figure in own and figure in kit:
                rows[f"{figure}_over_kit"] = round(own[figure] / kit[figure], 3)
        delays = ("cq_rise_ps", "cq_fall_ps")
        rows["cq_within_10pct"] = all(figure in own and figure in kit and own[figure] <= 1.1 * kit[figure]
                                      for figure in delays)
        if cell == "tgdff_1":
            pins = [own.get(key) for key in ("c_d_ckl_ff", "c_d_ckh_ff")]
            rows["d_pin_within_2p5ff"] = None not in pins and max(pins) <= 2.5
            rows["ck_pin_within_2p8ff"] = "c_ck_ff" in own and own["c_ck_ff"] <= 2.8
        if cell == "gdff_1":
            rows["idle_within_quarter_of_kit"] = ("energy_0_fj" in own and "energy_0_fj" in kit
                                                  and own["energy_0_fj"] <= 0.25 * kit["energy_0_fj"])
            found = own.get("crossover")
            rows["crossover"] = None if found is None else round(found, 3)
            rows["crossover_at_least_0p40"] = found is not None and found >= 0.40
        verdicts[cell] = rows
    return verdicts


def rounded(values):
    """Figures in table order, to four decimals."""
    return {key: round(values[key], 4) for _, key in COLUMNS if key in values}


def table(points, results):
    head = f"{'cell':<16} {'point':<14} {'ok':<3}" + "".join(f"{title:>10}" for title, _ in COLUMNS)
    lines = [head, "-" * len(head)]
    for cell, name, *_ in points:
        entry = results[(cell, name)]
        state = "ERR" if entry["errors"] else ("NO" if entry["notes"] else "yes")
        cells = []
        for _, key in COLUMNS:
            value = entry["figures"].get(key)
            cells.append(f"{'-' if value is None else f'{value:.3f}' if key == 'crossover' else f'{value:.2f}':>10}")
        lines.append(f"{cell:<16} {name:<14} {state:<3}" + "".join(cells))
    return "\n".join(lines)


def main():
    global OUT, RECORD
    layout = sys.argv[1:] == ["--layout"]
    if sys.argv[1:] and not layout:
        raise SystemExit(f"usage: {sys.argv[0]} [--layout]")
    if layout:
        OUT, RECORD = ROOT / "build" / "sizing_layout", ROOT / "doc" / "sizing_layout.yaml"
    chosen = {cell: "extracted" for cell in CHOSEN} if layout else CHOSEN
    kit_point = "extracted" if layout else "schematic"
    corner = find_corner("tt")
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    began = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    if OUT.exists():
        shutil.rmtree(OUT)
    points = prepare(layout)
    results = sweep(points, corner)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - began
    core = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    # Crossover of each gdff_1 point against the chosen tgdff_1
    reference = results[("tgdff_1", chosen["tgdff_1"])]["figures"]
    for cell, name, *_ in points:
        if cell == "gdff_1":
            found = crossover_of(results[(cell, name)]["figures"], reference)
            if found is not None:
                results[(cell, name)]["figures"]["crossover"] = found

    text = table(points, results)
    print("\n" + text)
    # A deck that fails at a broken point is recorded with the point; at a working one it fails the run
    failed = [(cell, name, error) for (cell, name), entry in results.items()
              if not entry["notes"] for error in entry["errors"]]
    broken = [(cell, name) for (cell, name), entry in results.items() if entry["notes"]]

    record = {
        "generator": "tests/cases/sizing_study.py",
        "run": started,
        "wall_s": round(wall, 1),
        "core_s": round(core, 1),
        "jobs": JOBS,
        "corner": corner["name"],
        "bench": {"clock_hz": 1 / PERIOD, "warm_up_cycles": WARM_UP, "measured_cycles": CYCLES,
                  "d_phase": D_PHASE, "driver": DRIVER, "load": LOAD,
                  "figure_step_ps": FIGURE_STEP * 1e12, "setup_resolution_ps": RESOLUTION * 1e12,
                  "setup_bisections": BISECTIONS, "capacitance_ramp_ps": round(CAP_RAMP * 1e12, 1)},
        "figures": {
            "energy_A_fj": "energy per cycle at D activity A, cell supply and drivers beyond their unloaded twins",
            "cq_rise_ps, cq_fall_ps": "CK 50 % to Q 50 % at the capturing edge, or at the opening edge of a latch",
            "dq_rise_ps, dq_fall_ps": "D 50 % to Q 50 % with the latch open",
            "setup_rise_ps, setup_fall_ps": "least D to CK offset at the pins (closing edge for a latch) "
                                            "at which Q holds the new D 1 ns and 2 ns after the edge",
            "c_ck_ff": "charge of an ideal CK ramp over VDD, CK rising with D and Q low",
            "c_d_ckl_ff, c_d_ckh_ff": "charge of an ideal D ramp over VDD, D rising with CK low or high",
            "crossover": "activity at which gdff_1 and the chosen tgdff_1 spend the same energy, "
                         "energy linear between activities 0 and 1",
        },
        "groups": {cell: {group: " ".join(devices) for group, (devices, _, _) in groups.items()}
                   for cell, groups in GROUPS.items()},
        "chosen": chosen,
        "checks": checks(results, chosen, kit_point),
        "points": [],
        "failures": [f"{cell} {name}: {error}" for cell, name, error in failed],
    }
    for cell, name, sizes, *_ in points:
        entry = results[(cell, name)]
        record["points"].append({
            "cell": cell, "point": name,
            "widths_um": ({group: f"{pair[0]:g}/{pair[1]:g}" for group, pair in sizes.items()} if sizes
                          else "extracted layout" if layout else "kit schematic"),
            "functional": not entry["notes"],
            **({"broken": entry["notes"]} if entry["notes"] else {}),
            **({"errors": entry["errors"]} if entry["errors"] else {}),
            **rounded(entry["figures"]),
        })
    RECORD.write_text(f"# Generated by tests/cases/sizing_study.py on {started}; do not edit.\n"
                      + yaml.safe_dump(record, sort_keys=False, width=100))
    print(f"\n{len(points)} points, {len(broken)} broken, {len(failed)} failed decks; "
          f"wall {wall:.0f} s, {core:.0f} core-seconds; wrote {RECORD.relative_to(ROOT)}")
    for cell, name, error in failed:
        print(f"FAILED {cell} {name}: {error}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
