# ==============================================================================
# run.py : characterise cells at one corner into records and views
# ==============================================================================

import json
import math
import os
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from wilqa.cells import Cell
from wilqa.char import latch, tables
from wilqa.char.corners import find_corner
from wilqa.char.spice import parse, run
from wilqa.errors import InputError

ROOT = Path(__file__).resolve().parents[2]

# One ngspice process for each of these tables of a flip-flop
TABLES = ("delay", "setup", "hold", "passive", "leakage")


def library_cells(root=ROOT):
    """Cells that carry logic, in name order."""
    names = []
    for folder in sorted((Path(root) / "cells").iterdir()):
        if (folder / "cell.yaml").is_file():
            names.append(folder.name)
    return names


def is_latch(cell):
    return (cell.logic or {}).get("kind") == "latch"


def tables_of(cell):
    return latch.TABLES if is_latch(cell) else TABLES


def deck_for(table, cell, corner, netlist, warm=None):
    if is_latch(cell):
        return latch.deck(table, cell, corner, netlist, warm=warm)
    if table == "delay":
        return tables.delay_deck(cell, corner, netlist)
    if table in ("setup", "hold"):
        return tables.constraint_deck(cell, corner, netlist, table, warm=warm)
    if table == "passive":
        return tables.passive_deck(cell, corner, netlist)
    if table == "leakage":
        return tables.leakage_deck(cell, corner, netlist)
    raise InputError(f"unknown table {table}")


def committed_constraints(cell, corner, library=None):
    """Setup and hold of a cell in the committed Liberty, as {kind: {(edge, i, j): s}}.

    A library or cell that has none yet, or a table on other indices, gives no entries,
    and those searches start from their neighbours.
    """
    from wilqa.char.verilog import plain
    from wilqa.report import Library

    path = Path(library or ROOT / "lib" / f"wilqa_{corner['name']}.lib")
    if not path.is_file():
        return {}
    liberty = Library(path)
    group = liberty.cells().get(cell.name)
    if group is None:
        return {}
    found = {}
    for pin in group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            kind = plain(timing.get("timing_type", "")).split("_")[0]
            if kind not in ("setup", "hold"):
                continue
            for edge in ("rise", "fall"):
                where = f"{path.name}: {cell.name} {kind} {edge}"
                first, second, values, swapped = liberty.table(timing, f"{edge}_constraint", "constraint", where)
                if swapped:
                    first, second, values = second, first, [list(row) for row in zip(*values)]
                if not all(len(index) == len(tables.CONSTRAINT_SLEWS) and
                           all(math.isclose(one, other) for one, other in zip(index, tables.CONSTRAINT_SLEWS))
                           for index in (first, second)):
                    continue
                for i, row in enumerate(values):
                    for j, value in enumerate(row):
                        found.setdefault(kind, {})[(edge, i, j)] = value * liberty.scale["time"] * 1e-12
    return found


def run_table(table, cell, corner, netlist, folder, warm=None):
    text = run(deck_for(table, cell, corner, netlist, warm=warm), folder, table)
    rows, count = parse(text, source=f"{cell.name} {corner['name']} {table}")
    return rows, count


def write_views(corner, records, build=ROOT / "build", typical=False, echo=print):
    """The corner's Liberty, and for the typical corner each cell's Verilog from it."""
    from wilqa.char.liberty import write_library
    from wilqa.char.verilog import write_verilog

    lib = Path(build) / "lib" / f"wilqa_{corner['name']}.lib"
    lib.parent.mkdir(parents=True, exist_ok=True)
    write_library(lib, corner, records)
    echo(f"char: wrote {lib}")
    if typical:
        folder = Path(build) / "verilog"
        folder.mkdir(parents=True, exist_ok=True)
        for record in records:
            target = folder / f"{record['cell']}.v"
            write_verilog(lib, record["cell"], target)
            echo(f"char: wrote {target}")
    return lib


def characterise(names, corner_name, out=ROOT / "build" / "char", extracted=ROOT / "build" / "extracted",
                 jobs=None, echo=print, cold=False, library=None):
    """Run every table of every named cell; write one JSON record per cell and return them.

    Setup and hold searches start from the committed Liberty (library, by default the
    corner's file in lib/) unless cold is set.
    """
    corner = find_corner(corner_name)
    known = library_cells()
    for name in names:
        if name not in known:
            raise InputError(f"unknown cell {name}: it has no cells/{name}/cell.yaml")
    cells = [Cell(name) for name in names]
    for cell in cells:
        if is_latch(cell):
            latch.latch_pins(cell)
    folder = Path(out) / corner["name"]
    jobs = jobs or len(os.sched_getaffinity(0))

    work = [(cell, table) for cell in cells for table in tables_of(cell)]
    results, done, total_transients = {}, 0, 0
    spent = {cell.name: [0, 0.0] for cell in cells}
    started = time.monotonic()

    warm = {} if cold else {cell.name: committed_constraints(cell, corner, library) for cell in cells}

    def task(item):
        cell, table = item
        begin = time.monotonic()
        rows, count = run_table(table, cell, corner, Path(extracted) / f"{cell.name}.spice",
                                folder / cell.name / table, warm=warm.get(cell.name, {}).get(table))
        return item, rows, count, time.monotonic() - begin

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for (cell, table), rows, count, seconds in pool.map(task, work):
            done += 1
            total_transients += count
            results[(cell.name, table)] = rows
            spent[cell.name][0] += count
            spent[cell.name][1] += seconds
            lead = rows.get(f"lead_{table}")
            echo(f"[{done}/{len(work)}] {cell.name} {corner['name']} {table}: "
                 f"{count} transients, {seconds:.1f} s" + (f", reference lead {lead[0] * 1e9:g} ns" if lead else ""))

    # Each ngspice run holds one core, so its wall time is its cost in core-seconds
    for cell in cells:
        count, seconds = spent[cell.name]
        echo(f"char: {cell.name} {corner['name']}: {count} transients, {seconds:.1f} core-seconds")

    records = []
    for cell in cells:
        record = assemble(cell, corner, {table: results[(cell.name, table)] for table in tables_of(cell)})
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{cell.name}.json").write_text(json.dumps(record, indent=1) + "\n")
        records.append(record)
    echo(f"char: {len(cells)} cells at {corner['name']}, {total_transients} transients, "
         f"{time.monotonic() - started:.1f} s with {jobs} jobs")
    return corner, records, total_transients


def assemble(cell, corner, rows):
    if is_latch(cell):
        pins, timing, power, leakage = latch.parts(cell, corner, rows)
    else:
        pins, timing, power, leakage = ff_parts(cell, corner, rows)
    return {
        "cell": cell.name,
        "corner": {key: corner[key] for key in ("name", "process", "vdd", "temp")},
        "area": cell.area,
        "logic": dict(cell.logic),
        "pins": {pin: pins[pin] for pin, _ in cell.signals},
        "timing": timing,
        "power": power,
        "leakage": leakage,
    }


def ff_parts(cell, corner, rows):
    clock, data, output = tables.ff_pins(cell)
    source = f"{cell.name} {corner['name']}"
    leakage = tables.leakage_states(rows["leakage"], cell, corner, f"{source} leakage")
    leak = tables.static_current(leakage, corner["vdd"])
    delay = tables.delay_tables(rows["delay"], corner, f"{source} delay", leak)
    setup = tables.constraint_tables(rows["setup"], "setup", f"{source} setup")
    hold = tables.constraint_tables(rows["hold"], "hold", f"{source} hold")
    energy, charge = tables.passive_tables(rows["passive"], corner, f"{source} passive", leak)
    # Data capacitance is taken with the master open, where it is largest, and each
    # capacitance is the mean of its rise and fall figures, as in the kit's Liberty
    pins = {
        data: {"direction": "input",
               **tables.pin_capacitance(charge["d_rise_ckl"], charge["d_fall_ckl"])},
        clock: {"direction": "input", "clock": True,
                **tables.pin_capacitance(charge["ck_rise_q0"], charge["ck_fall_q0"])},
        output: {"direction": "output", "max_capacitance": tables.LOADS[-1]},
    }

    slews, loads = tables.SLEWS, tables.LOADS
    constraint = tables.CONSTRAINT_SLEWS
    timing = [
        {"pin": output, "related_pin": clock, "timing_type": "rising_edge", "timing_sense": "non_unate",
         "index_1": slews, "index_2": loads,
         **{name: delay[name] for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}},
        {"pin": data, "related_pin": clock, "timing_type": "setup_rising",
         "index_1": constraint, "index_2": constraint, **setup},
        {"pin": data, "related_pin": clock, "timing_type": "hold_rising",
         "index_1": constraint, "index_2": constraint, **hold},
    ]
    power = [
        {"pin": output, "related_pin": clock, "index_1": slews, "index_2": loads,
         "rise_power": delay["rise_power"], "fall_power": delay["fall_power"]},
        {"pin": clock, "when": f"!{data}&!{output}", "index_1": slews,
         "rise_power": energy["ck_rise_q0"], "fall_power": energy["ck_fall_q0"]},
        {"pin": clock, "when": f"{data}&{output}", "index_1": slews,
         "rise_power": energy["ck_rise_q1"], "fall_power": energy["ck_fall_q1"]},
        {"pin": data, "when": f"!{clock}", "index_1": slews,
         "rise_power": energy["d_rise_ckl"], "fall_power": energy["d_fall_ckl"]},
        {"pin": data, "when": clock, "index_1": slews,
         "rise_power": energy["d_rise_ckh"], "fall_power": energy["d_fall_ckh"]},
    ]
    return pins, timing, power, leakage
