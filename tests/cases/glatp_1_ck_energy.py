#!/usr/bin/env python3
# ==============================================================================
# glatp_1_ck_energy.py : idle CK energy of glatp_1 against its Liberty
# ==============================================================================
#
# Usage: glatp_1_ck_energy.py [--corner ss]
# glatp_1 holds D = Q = 0 while CK pulses; the energy of each cycle, less leakage, is
# set beside the Liberty CK rise plus fall energy of the state !D&!Q. The first cycle
# starts from the DC solution and the later ones from where the pulse before left the
# compare stack. Writes doc/glatp_1_ck_energy.yaml.

import argparse
import datetime
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# Run by path, Python would import an installed wilqa ahead of this tree's, so the tree goes first
sys.path.insert(0, str(ROOT))

import yaml

from wilqa.char.corners import find_corner
from wilqa.char.spice import MARK, SimulationError, expect, header, parse, run
from wilqa.char.tables import control_tail, num
from wilqa.errors import InputError
from wilqa.sim.gating import liberty_clock

CELL     = "glatp_1"
OUT      = ROOT / "build" / "glatp_1_ck_energy"
RECORD   = ROOT / "doc" / "glatp_1_ck_energy.yaml"
NETLIST  = ROOT / "build" / "extracted" / f"{CELL}.spice"
LIBERTY  = ROOT / "lib" / "wilqa_{corner}.lib"
PERIOD   = 10e-9
CYCLES   = 5
SLEW     = 18.6e-12
EDGE     = SLEW / 0.6           # 20 to 80 % slew as a full ramp
STEP     = 20e-12
WHEN     = "!D&!Q"
SOURCE   = "glatp_1 CK energy"
# Q must stay below this share of VDD in every cycle, or the latch did not hold
HELD     = 0.1
# An idle cycle must lie this close to the Liberty figure, a tenth of the charge-sharing
# energy of a first CK pulse from the DC solution (fJ)
BOUND    = 0.1


# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------

def liberty_energy(path, cell, when):
    """CK rise plus fall internal energy under when, read at the bench's slew, in fJ."""
    _, _, internal = liberty_clock(path, cell, 1.0, SLEW, SLEW, (when,))
    return internal * 1e15


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def clock_points():
    """CK rising at the middle of every cycle and falling a half period later."""
    points = ["0 0"]
    for cycle in range(CYCLES + 1):
        rise, fall = (cycle + 0.5) * PERIOD, (cycle + 1) * PERIOD
        points += [f"{num(rise)} 0", f"{num(rise + EDGE)} {{vdd}}", f"{num(fall)} {{vdd}}",
                   f"{num(fall + EDGE)} 0"]
    return " ".join(points)


def deck(corner):
    lines = header(f"{CELL} idle CK energy {corner['name']}", CELL, corner, NETLIST)
    lines += ["VD D 0 0",
              f"VCK CK 0 pwl({clock_points()})",
              "CL Q 0 1f",
              # The DC solution can sit at a balanced point with Q near half the supply, so
              # s, which Q inverts, starts at the supply
              f".ic v(XDUT.s)={corner['vdd']}",
              f"XDUT D CK Q VDD VSS {CELL}",
              ".control", "set noaskquit", "let count = 0",
              f"tran {num(STEP)} {num((CYCLES + 0.5) * PERIOD)} 0 {num(STEP)}",
              f"meas tran leak avg i(VVDD) from={num(0.1 * PERIOD)} to={num(0.45 * PERIOD)}"]
    for cycle in range(CYCLES):
        begin, end = (cycle + 0.45) * PERIOD, (cycle + 1.45) * PERIOD
        lines += [f"meas tran q{cycle} integ i(VVDD) from={num(begin)} to={num(end)}",
                  f"meas tran high{cycle} max v(Q) from={num(begin)} to={num(end)}"]
    lines += [f'echo "{MARK} leak $&leak"']
    lines += [f'echo "{MARK} c{cycle} $&q{cycle} $&high{cycle}"' for cycle in range(CYCLES)]
    return control_tail(lines)


# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------

def cycle_energies(text, vdd):
    """Energy of each CK cycle less leakage, in fJ, from the printed results of the deck."""
    rows, _ = parse(text, SOURCE)
    expect(rows, ["leak"], 1, SOURCE)
    expect(rows, [f"c{cycle}" for cycle in range(CYCLES)], 2, SOURCE)
    leak = rows["leak"][0]
    cycles = []
    for cycle in range(CYCLES):
        charge, high = rows[f"c{cycle}"]
        if high > HELD * vdd:
            raise SimulationError(f"cycle {cycle}: Q rose to {high:.3f} V, so the latch did not hold")
        cycles.append(round((-charge + leak * PERIOD) * vdd * 1e15, 4))
    return cycles


def within_bound(cycles, liberty):
    """Every idle cycle, each one after the first, within BOUND of the Liberty figure."""
    idle = cycles[1:]
    if not idle:
        raise SimulationError(f"{SOURCE}: {len(cycles)} cycles, so no idle cycle to judge")
    return all(abs(value - liberty) <= BOUND for value in idle)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ss")
    args = parser.parse_args(argv)
    try:
        corner = find_corner(args.corner)
        if not NETLIST.is_file():
            raise InputError(f"{NETLIST}: extracted netlist not found (run signoff extract)")
        liberty = liberty_energy(str(LIBERTY).format(corner=corner["name"]), CELL, WHEN)
        OUT.mkdir(parents=True, exist_ok=True)
        cycles = cycle_energies(run(deck(corner), OUT, "deck"), corner["vdd"])
        within = within_bound(cycles, liberty)
    except (InputError, SimulationError) as error:
        raise SystemExit(str(error)) from None
    record = {
        "generator": "tests/cases/glatp_1_ck_energy.py",
        "run": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "corner": corner["name"],
        "liberty_fj": round(liberty, 4),
        "cycle_fj": cycles,
        "bound_fj": BOUND,
        "idle_within_bound": within,
    }
    for cycle, value in enumerate(cycles):
        print(f"cycle {cycle}: {value:8.4f} fJ")
    print(f"Liberty CK rise plus fall when {WHEN}: {liberty:.4f} fJ")
    RECORD.write_text(f"# Generated by tests/cases/glatp_1_ck_energy.py on {record['run']}; do not edit.\n"
                      + yaml.safe_dump(record, sort_keys=False))
    return 0 if within else 1


if __name__ == "__main__":
    sys.exit(main())
