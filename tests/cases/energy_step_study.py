#!/usr/bin/env python3
# ==============================================================================
# energy_step_study.py : time step of the energy bench
# ==============================================================================
#
# Run from the repository root after signoff extract with the kit's flip-flops,
# buffer and inverter named. It writes doc/energy_step_study.yaml and exits 1
# where a series does not settle within its count of halvings.

import argparse
import datetime
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import yaml

from wilqa.char.corners import find_corner
from wilqa.char.spice import SimulationError, parse, run
from wilqa.sim.energy import INTEGRATOR, bench_of, deck, point_of

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "energy_step_study"
RECORD = ROOT / "doc" / "energy_step_study.yaml"
GENERATOR = "tests/cases/energy_step_study.py"

CELLS      = ("gdff_1", "tgdff_1", "sg13g2_dfrbpq_1")
ACTIVITIES = (0.0, 0.5, 1.0)
CORNERS    = ("tt", "ss")
FIRST      = 200e-12    # the bench's step before this study
HALVINGS   = 7          # down to 1.5625 ps
LIMIT      = 0.005      # largest relative change of any energy in one halving
JOBS       = 4

# Settings tried at the first step on the sampled measure
OPTIONS = {"trtol=1": ".option trtol=1", "reltol=1e-5": ".option reltol=1e-5",
           "method=trap": ".option method=trap"}

SUPPLY  = re.compile(r"^F(\w+) 0 q_(\w+) (\w+) 1$")
WINDOW  = re.compile(r"^meas tran (\w+)_([ab]) find v\(q_(\w+)\) at=(\S+)$")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def sampled(lines):
    """The bench deck measuring each supply by the trapezoidal integral of its sampled
    current, as the bench did before it held each charge in an integrator of its own.
    """
    sources = {match.group(2): match.group(3) for match in map(SUPPLY.match, lines) if match}
    windows = {}
    for match in filter(None, map(WINDOW.match, lines)):
        windows.setdefault(match.group(1), {})[match.group(2)] = match.group(4)
    if len(sources) != 5 or set(windows) != set(sources) or ".control" not in lines:
        raise SimulationError("energy deck: five supply integrators and a control block expected")
    edited = []
    for line in lines:
        words = line.split()
        if SUPPLY.match(line) or (words and words[0].startswith("C") and words[1:2] and words[1].startswith("q_")) \
                or line.startswith(".ic v(q_") or (line.startswith("let ") and "_b - " in line):
            continue
        match = WINDOW.match(line)
        if match and match.group(2) == "a":
            name = match.group(1)
            edited.append(f"meas tran {name} integ i({sources[name]}) from={windows[name]['a']} "
                          f"to={windows[name]['b']}")
            continue
        if match:
            continue
        edited.append(line)
    return edited


def with_option(lines, option):
    at = lines.index(".control")
    return lines[:at] + [option] + lines[at:]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def energy(item):
    """One point: its energy per cycle in J and the seconds its ngspice run took."""
    series, bench, corner, activity, step, edit = item
    lines = edit(deck(bench, corner, activity, step))
    folder = OUT / series / f"{step * 1e12:g}ps" / corner["process"] / f"{bench.cell}_{activity:g}"
    source = f"{series} {bench.cell} {corner['name']} activity {activity:g} step {step * 1e12:g} ps"
    began = time.monotonic()
    rows, _ = parse(run(lines, folder, "energy"), source=source)
    seconds = time.monotonic() - began
    return point_of(rows, bench, activity, corner["vdd"], source).energy, seconds


def run_all(items, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(energy, items))
    for item, (value, seconds) in zip(items, results):
        series, bench, corner, activity, step, _ = item
        print(f"{series} {corner['process']} {step * 1e12:g} ps {bench.cell} activity {activity:g}: "
              f"{value * 1e15:.4f} fJ, {seconds:.1f} s", flush=True)
    return results


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def largest(coarse, fine):
    """Largest relative change between two sets of energies, and its point."""
    change, key = max((abs(coarse[key] - fine[key]) / abs(fine[key]), key) for key in fine)
    return {"largest_change_pct": round(change * 100, 3), "cell": key[0], "activity": key[1],
            "within": change < LIMIT}


def femtojoules(energies):
    table = {}
    for (cell, activity), value in energies.items():
        table.setdefault(cell, {})[activity] = round(value * 1e15, 4)
    return table


def ps(step):
    return round(step * 1e12, 4)


# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Time step of the energy bench")
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--corners", default=",".join(CORNERS))
    arguments = parser.parse_args(argv)
    jobs = max(1, min(arguments.jobs, len(os.sched_getaffinity(0))))
    corners = [find_corner(name) for name in arguments.corners.split(",")]
    benches = [bench_of(cell, ROOT / "build" / "extracted") for cell in CELLS]
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    edits = {"sampled": sampled, "integrator": lambda lines: lines}

    # Halvings of both series, the integrator's kept on beside the bench's to show
    # its distance from the bench's reference at every step
    energies, seconds, rows = {}, {}, {}
    open_series = [(series, corner["name"]) for corner in corners for series in edits]
    by_name = {corner["name"]: corner for corner in corners}
    for count in range(HALVINGS + 1):
        step = FIRST / 2 ** count
        items = [(series, bench, by_name[name], activity, step, edits[series])
                 for series, name in open_series for bench in benches for activity in ACTIVITIES]
        results = iter(run_all(items, jobs))
        for series, name in open_series:
            own = {}
            for bench in benches:
                for activity in ACTIVITIES:
                    own[(bench.cell, activity)], spent = next(results)
                    seconds.setdefault((series, name, ps(step)), []).append(spent)
            energies[(series, name, ps(step))] = own
            if count:
                row = {"step_ps": ps(2 * step), "half_ps": ps(step)}
                row.update(largest(energies[(series, name, ps(2 * step))], own))
                rows.setdefault((series, name), []).append(row)
        settled = {key for key, halvings in rows.items() if any(row["within"] for row in halvings)}
        open_series = [key for key in open_series if not {key, ("sampled", key[1])} <= settled]
        if not open_series:
            break

    # Settings at the first step, on the sampled measure
    options = {}
    for corner in corners:
        items = [("option_" + label.replace("=", "_"), bench, corner, activity, FIRST,
                  lambda lines, option=option: with_option(sampled(lines), option))
                 for label, option in OPTIONS.items() for bench in benches for activity in ACTIVITIES]
        results = iter(run_all(items, jobs))
        for label in OPTIONS:
            options[(label, corner["name"])] = {(bench.cell, activity): next(results)
                                                for bench in benches for activity in ACTIVITIES}

    # Record
    status, record = 0, {
        "generator": GENERATOR, "run": started,
        "finished": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "jobs": jobs, "cells": list(CELLS), "activities": list(ACTIVITIES), "limit_pct": LIMIT * 100,
        "halvings_allowed": HALVINGS, "integrator_farad": INTEGRATOR, "corners": {}}
    chosen_steps, bench_steps = [], []
    for corner in corners:
        name = corner["name"]
        entry = record["corners"][name] = {}
        reference = None
        for series in edits:
            halvings = rows.get((series, name), [])
            settled = next((row for row in halvings if row["within"]), None)
            steps = sorted({key[2] for key in energies if key[:2] == (series, name)}, reverse=True)
            part = entry[series] = {
                "halvings": halvings,
                "seconds_per_point": {step: round(sum(seconds[(series, name, step)])
                                                  / len(seconds[(series, name, step)]), 1)
                                      for step in steps},
                "chosen_step_ps": settled["step_ps"] if settled else None}
            if not settled:
                status = 1
                continue
            chosen = settled["step_ps"]
            part["energies_fJ"] = femtojoules(energies[(series, name, chosen)])
            idle = energies[(series, name, chosen)]
            part["idle_ratio_gdff_1_to_sg13g2_dfrbpq_1"] = round(idle[("gdff_1", 0.0)]
                                                                 / idle[("sg13g2_dfrbpq_1", 0.0)], 4)
            if series == "sampled":
                chosen_steps.append(chosen)
                reference = energies[(series, name, settled["half_ps"])]
                part["reference_step_ps"] = settled["half_ps"]
                part["reference_energies_fJ"] = femtojoules(reference)
        if reference is None:
            status = 1
            continue

        # Against the finer step of the sampled measure's settled halving
        integrator = entry["integrator"]
        integrator["against_reference"] = [
            dict(step_ps=step, **largest(energies[("integrator", name, step)], reference))
            for step in integrator["seconds_per_point"]]
        chosen = next((row for row in integrator["against_reference"]
                       if row["step_ps"] == integrator["chosen_step_ps"]), None)
        if not (chosen and chosen["within"]):
            status = 1
        else:
            bench_steps.append(chosen["step_ps"])
        entry["options_at_first_step"] = {}
        for label in OPTIONS:
            values = options[(label, name)]
            check = largest({key: value for key, (value, _) in values.items()}, reference)
            check["seconds_per_point"] = round(sum(spent for _, spent in values.values()) / len(values), 1)
            entry["options_at_first_step"][label] = check
    # The bench runs the integrator at the finest step that settled at any corner
    record["sampled_settled_step_ps"] = min(chosen_steps) if len(chosen_steps) == len(corners) else None
    record["bench_step_ps"] = min(bench_steps) if len(bench_steps) == len(corners) else None

    text = f"# Generated by {GENERATOR}; do not edit.\n" + yaml.safe_dump(record, sort_keys=False)
    RECORD.write_text(text)
    print(text)
    return status


if __name__ == "__main__":
    sys.exit(main())
