# ==============================================================================
# spice.py : ngspice decks, runs and their printed results
# ==============================================================================

import math
import os
import re
import subprocess
from pathlib import Path

from wilqa.errors import InputError

MARK = "WILQA"
MAX_STEP = "20p"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")


class SimulationError(Exception):
    """An ngspice run that did not give every figure it was asked for."""


class UnsettledError(SimulationError):
    """A reference or figure that still moves when a lead or phase before it is doubled."""


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise InputError(f"{kit}: kit not found")
    return kit


def header(title, cell, corner, netlist, others=(), supply=True):
    """Title, models, netlists and supplies of a deck; the cell's ports are nets of the same name.

    others are further netlists to include, and supply=False leaves VDD to the deck.
    """
    paths = [Path(path) for path in (netlist, *others)]
    for path in paths:
        if not path.is_file():
            raise InputError(f"{path}: extracted netlist not found (run make extract)")
    models = kit_root() / "libs.tech/ngspice/models/cornerMOSlv.lib"
    return [
        f"* {title}",
        f".lib '{models}' {corner['section']}",
        *(f".include '{path.resolve()}'" for path in paths),
        f".temp {corner['temp']}",
        ".option noinit",
        # The extracted devices carry pre_layout=0, under which trapezoidal integration lets the
        # supply current drift by tens of nA over a few ns; gear stays put.
        ".option method=gear",
        f".param vdd={corner['vdd']}",
        *(["VVDD VDD 0 {vdd}"] if supply else []),
        "VVSS VSS 0 0",
    ]


def spiceinit():
    lib = kit_root() / "libs.tech/ngspice/osdi"
    lines = ["set ngbehavior=hsa", "set num_threads=1"]
    lines += [f"osdi '{lib / name}'" for name in OSDI]
    return "\n".join(lines) + "\n"


def ramp(rise_time):
    """Full 0-100 % time of a straight ramp whose 20-80 % time is the given slew."""
    return rise_time / 0.6


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(deck_lines, folder, name="deck"):
    """Run one deck in its own folder with one thread; return the printed text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(deck_lines) + "\n.end\n")
    (folder / ".spiceinit").write_text(spiceinit())
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        finished = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                  stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    text = finished.stdout + finished.stderr
    (folder / f"{name}.out").write_text(text)
    if finished.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited {finished.returncode}")
    return text


# ------------------------------------------------------------------------------
# Printed results
# ------------------------------------------------------------------------------

# An aborted transient still prints its later measures, as zeros, so the abort itself must fail
ERROR = re.compile(r"\berror\b|\bfailed\b|no such variable|out of interval|timestep too small|"
                   r"simulation\(s\) aborted", re.I)
BENIGN = re.compile(r"Warning: m=xx on \.subckt line")


def parse(text, source="ngspice"):
    """Rows of MARK lines as {label: [numbers]}; any error, gap or missing end fails."""
    rows, done, count = {}, False, None
    for number, line in enumerate(text.splitlines(), 1):
        if BENIGN.search(line):
            continue
        if ERROR.search(line) and not line.startswith(MARK + " "):
            raise SimulationError(f"{source}, line {number}: {line.strip()}")
        if not line.startswith(MARK):
            continue
        words = line.split()
        if words[0] == MARK + "-END":
            if len(words) != 2 or not words[1].isdigit():
                raise SimulationError(f"{source}, line {number}: garbled end line {line!r}")
            done, count = True, int(words[1])
            continue
        if words[0] == MARK + "-NOBRACKET":
            raise SimulationError(f"{source}: no transition in the search bracket of {' '.join(words[1:])}")
        if words[0] == MARK + "-NOCONVERGE":
            raise SimulationError(f"{source}: search of {' '.join(words[1:])} did not converge")
        if words[0] == MARK + "-NOLEAD":
            raise UnsettledError(f"{source}: no reference lead up to {' '.join(words[2:])} s settles {words[1]}")
        if words[0] != MARK or len(words) < 3:
            raise SimulationError(f"{source}, line {number}: garbled result line {line!r}")
        label, values = words[1], []
        for word in words[2:]:
            try:
                value = float(word)
            except ValueError:
                raise SimulationError(f"{source}, line {number}: {word!r} is not a number") from None
            if not math.isfinite(value):
                raise SimulationError(f"{source}, line {number}: {word} is not finite")
            values.append(value)
        if label in rows:
            raise SimulationError(f"{source}, line {number}: {label} printed twice")
        rows[label] = values
    if not done:
        raise SimulationError(f"{source}: output ends before its last line (truncated run)")
    return rows, count


def expect(rows, labels, widths, source):
    """Each label present with its number of values."""
    for label in labels:
        if label not in rows:
            raise SimulationError(f"{source}: no result for {label}")
        if len(rows[label]) != widths:
            raise SimulationError(f"{source}: {label} has {len(rows[label])} values, not {widths}")
