#!/usr/bin/env python3
# ==============================================================================
# capacitance_check.py : tgdff_1 pin capacitance by a second method
# ==============================================================================
#
# Run from the repository root after make char, on the extracted netlists in
# build/extracted/; decks and logs go to build/capacitance_check/. It writes
# doc/capacitance_check.yaml, which wilqa report puts into doc/cells.rst:
#   - D and CK of tgdff_1 at the typical corner, as the charge that an ideal
#     source delivers over a full swing and 3 ns of settling, other inputs held,
#     over VDD, beside the Liberty figures taken over the input ramp alone;
#   - the passive deck of tgdff_1 run again with every time step divided by
#     2.02, and the largest change of any capacitance (relative) and energy
#     (absolute, since some pass through zero) figure. An exact
#     half gives 10 ps at the 1.263 ns slew, where ngspice stops with a timestep
#     too small at the end of a CK ramp.

import datetime
import sys
from pathlib import Path

import yaml

from wilqa.cells import Cell
from wilqa.char import tables
from wilqa.char.corners import find_corner
from wilqa.char.spice import MARK, expect, header, parse, run
from wilqa.report import Library

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "capacitance_check"
RECORD = ROOT / "doc" / "capacitance_check.yaml"
CELL = "tgdff_1"
SETTLE = 3e-9
STEP = "1p"
FINER = 2.02
FINER_WHY = ("an exact half gives 10 ps at the 1.263 ns slew, where ngspice stops with "
             "a timestep too small at the end of a CK ramp")

# Edges in ns: CK loads Q = 0, then D moves with CK low and CK moves with D and Q low.
# Each entry is (window, source, start, rising), matching the Liberty's own states.
WINDOWS = [("d_rise_ckl", "VD", 4.0, True), ("d_fall_ckl", "VD", 10.0, False),
           ("ck_rise_q0", "VCK", 16.0, True), ("ck_fall_q0", "VCK", 22.0, False)]
CLOCK_EDGES = [(1.0, True), (2.0, False), (16.0, True), (22.0, False)]
DATA_EDGES = [(4.0, True), (10.0, False)]
STOP = 26e-9


def source_pwl(edges, ramp_time, vdd):
    points, level = [(0.0, 0.0)], 0.0
    for start, up in edges:
        new = vdd if up else 0.0
        points += [(start * 1e-9, level), (start * 1e-9 + ramp_time, new)]
        level = new
    return "pwl(" + " ".join(f"{tables.num(time)} {tables.num(value)}" for time, value in points) + ")"


def full_swing_deck(cell, corner, netlist, slew):
    vdd = corner["vdd"]
    ramp_time = tables.ramp(slew) * tables.NS
    clock, data, output = tables.ff_pins(cell)
    lines = header(f"capacitance_check {cell.name} {corner['name']}", cell, corner, netlist)
    lines += [f"VCK {clock} 0 {source_pwl(CLOCK_EDGES, ramp_time, vdd)}",
              f"VD {data} 0 {source_pwl(DATA_EDGES, ramp_time, vdd)}",
              f"CL {output} 0 {tables.num(tables.CONSTRAINT_LOAD * tables.PF)}",
              tables.instance(cell, tables.ports_of(cell, {})),
              ".control", "set noaskquit", "setplot const", "let count = 0"]
    measures, echo = [], f"{MARK} full"
    for name, source, start, _ in WINDOWS:
        measures.append(f"meas tran c_{name} integ i({source}) from={tables.num(start * 1e-9)} "
                        f"to={tables.num(start * 1e-9 + ramp_time + SETTLE)}")
        echo += f" $&c_{name}"
    lines += tables.sim(tables.num(STOP), measures + [f'echo "{echo}"'], step=STEP)
    return tables.control_tail(lines)


def liberty_pins(corner):
    library = Library(ROOT / "lib" / f"wilqa_{corner['name']}.lib")
    group = library.cell(CELL)
    scale = library.scale["load"]
    found = {}
    for pin in group.get_groups("pin"):
        name = str(pin.args[0]).strip('"')
        for key in ("rise_capacitance", "fall_capacitance"):
            value = pin.get(key)
            if value is not None:
                found[(name, key)] = float(str(value)) * scale
    return found


def main():
    corner = find_corner("tt")
    cell = Cell(CELL)
    netlist = ROOT / "build" / "extracted" / f"{CELL}.spice"
    vdd = corner["vdd"]
    report = 1
    slew = tables.SLEWS[report]

    # Full swing
    source = f"{CELL} full swing"
    rows, _ = parse(run(full_swing_deck(cell, corner, netlist, slew), OUT / "full", "full"), source)
    expect(rows, ["full"], len(WINDOWS), source)
    full = {}
    for (name, _, _, rising), value in zip(WINDOWS, rows["full"]):
        signed = -value if rising else value
        full[name] = signed / vdd / tables.PF * 1000

    # Step study
    figures = {}
    for fineness in (1, FINER):
        deck = tables.passive_deck(cell, corner, netlist, fineness=fineness)
        text = run(deck, OUT / f"passive_{fineness:g}", "passive")
        rows, _ = parse(text, f"{CELL} passive, step / {fineness}")
        figures[fineness] = tables.passive_tables(rows, corner, f"{CELL} passive", 0.0)

    # Capacitance by its relative change; an energy by its absolute one, because the
    # input energies with no output change pass through zero across the slews
    def pairs(index):
        coarse, fine = figures[1][index], figures[FINER][index]
        return [(one, other) for name in sorted(coarse) for one, other in zip(coarse[name], fine[name])]
    change = max(abs(fine - coarse) / abs(coarse) for coarse, fine in pairs(1))
    energy_change = max(abs(fine - coarse) for coarse, fine in pairs(0)) * 1000

    liberty = liberty_pins(corner)
    pins = [("D", "rise_capacitance", "d_rise_ckl"), ("D", "fall_capacitance", "d_fall_ckl"),
            ("CK", "rise_capacitance", "ck_rise_q0"), ("CK", "fall_capacitance", "ck_fall_q0")]
    record = {
        "generator": "tests/cases/capacitance_check.py",
        "run": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "cell": CELL,
        "corner": corner["name"],
        "slew_ns": slew,
        "settle_ns": SETTLE * 1e9,
        "step": STEP,
        "pins": [{"pin": pin, "edge": key.split("_")[0], "liberty_ff": round(liberty[(pin, key)], 4),
                  "full_swing_ff": round(full[window], 4)} for pin, key, window in pins],
        "step_divisor": FINER,
        "step_divisor_reason": FINER_WHY,
        "step_halving_change_pct": round(change * 100, 3),
        "step_halving_energy_change_fj": round(energy_change, 4),
    }
    text = ("# Generated by tests/cases/capacitance_check.py; do not edit.\n"
            + yaml.safe_dump(record, sort_keys=False))
    RECORD.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
