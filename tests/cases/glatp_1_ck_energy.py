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
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# Run by path, Python would import an installed wilqa ahead of this tree's, so the tree goes first
sys.path.insert(0, str(ROOT))

import yaml

from wilqa.char.corners import find_corner
from wilqa.char.spice import MARK, header, parse, run
from wilqa.char.tables import control_tail, num
from wilqa.errors import InputError

CELL     = "glatp_1"
OUT      = ROOT / "build" / "glatp_1_ck_energy"
RECORD   = ROOT / "doc" / "glatp_1_ck_energy.yaml"
NETLIST  = ROOT / "build" / "extracted" / f"{CELL}.spice"
LIBERTY  = ROOT / "lib" / "wilqa_{corner}.lib"
PERIOD   = 10e-9
CYCLES   = 5
EDGE     = 18.6e-12 / 0.6       # 20 to 80 % slew of 18.6 ps as a full ramp
STEP     = 20e-12
# An idle cycle must lie this close to the Liberty figure, a tenth of the charge-sharing
# energy of a first CK pulse from the DC solution (fJ)
BOUND    = 0.1


def liberty_energy(path, cell, when):
    """First rise_power plus first fall_power of pin CK under when, in fJ."""
    text = Path(path).read_text()
    start = text.find(f"cell ({cell})")
    if start < 0:
        raise InputError(f"{path}: no cell {cell}")
    pin = text.find("pin (CK)", start)
    block = text[pin:text.find("pin (Q)", pin)]
    for power in re.finditer(r"internal_power \(\) \{(.*?)\n      \}", block, re.S):
        if f'when : "{when}";' not in power.group(1):
            continue
        values = [float(re.search(r'values \( \\\s*"([^,"]+)', part).group(1))
                  for part in re.split(r"(?=fall_power)", power.group(1))[:2]]
        return sum(values) * 1e3
    raise InputError(f"{path}: {cell} CK has no internal_power when {when}")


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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ss")
    args = parser.parse_args()
    corner = find_corner(args.corner)
    if not NETLIST.is_file():
        raise SystemExit(f"{NETLIST}: extracted netlist not found (run signoff extract)")
    OUT.mkdir(parents=True, exist_ok=True)
    rows, _ = parse(run(deck(corner), OUT, "deck"), "glatp_1 CK energy")
    vdd = corner["vdd"]
    leak = rows["leak"][0]
    cycles = []
    for cycle in range(CYCLES):
        charge, high = rows[f"c{cycle}"]
        if high > 0.1 * vdd:
            raise SystemExit(f"cycle {cycle}: Q rose to {high:.3f} V, so the latch did not hold")
        cycles.append(round((-charge + leak * PERIOD) * vdd * 1e15, 4))
    liberty = liberty_energy(str(LIBERTY).format(corner=corner["name"]), CELL, "!D&!Q")
    idle = cycles[1:]
    record = {
        "generator": "tests/cases/glatp_1_ck_energy.py",
        "run": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "corner": corner["name"],
        "liberty_fj": round(liberty, 4),
        "cycle_fj": cycles,
        "bound_fj": BOUND,
        "idle_within_bound": all(abs(value - liberty) <= BOUND for value in idle),
    }
    for cycle, value in enumerate(cycles):
        print(f"cycle {cycle}: {value:8.4f} fJ")
    print(f"Liberty CK rise plus fall when !D&!Q: {liberty:.4f} fJ")
    RECORD.write_text(f"# Generated by tests/cases/glatp_1_ck_energy.py on {record['run']}; do not edit.\n"
                      + yaml.safe_dump(record, sort_keys=False))
    return 0 if record["idle_within_bound"] else 1


if __name__ == "__main__":
    sys.exit(main())
