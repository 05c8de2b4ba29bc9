#!/usr/bin/env python3
# ==============================================================================
# char_method_compare.py : characterisation against the method of 6505e56
# ==============================================================================
#
# Run from the repository root after make extract. It takes the characteriser of
# commit 6505e56 out of git into build/char_compare/old/, and runs it, the work
# tree's characteriser and the work tree's with --cold on the same extracted
# netlists at the typical corner, each with two jobs on its own two cores where
# taskset can pin them. It writes doc/char_method_compare.yaml. Every figure of
# every table point of the new runs is compared with the old run: times within
# 1 % or 0.5 ps, every other figure within 1 %.

import argparse
import datetime
import io
import json
import os
import re
import shutil
import subprocess
import sys
import tarfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "char_compare"
RECORD = ROOT / "doc" / "char_method_compare.yaml"
OLD = "6505e56"
CELLS = ["gdff_1", "glatp_1"]
CORNER = "typ_1p20V_25C"

# Limits of a change, relative, and absolute for times in ns
RELATIVE = 0.01
TIME_FLOOR_NS = 0.0005

TABLE = re.compile(r"^\[\d+/\d+\] (\S+) \S+ (\S+): (\d+) transients, ([\d.]+) s$")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def old_tree():
    """The package, cells, LEF and specification of the old commit, as git holds them."""
    folder = OUT / "old" / "tree"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    archive = subprocess.run(["git", "archive", "--format=tar", OLD, "wilqa", "cells", "lef", "signoff"],
                             cwd=ROOT, capture_output=True, check=True).stdout
    with tarfile.open(fileobj=io.BytesIO(archive)) as tar:
        tar.extractall(folder, filter="data")
    return folder


def characterise(method, tree, cells, cores, options=()):
    out = OUT / method
    command = [sys.executable, "-m", "wilqa.cli", "char", "--corner", "tt", "--jobs", "2",
               "--netlists", str(ROOT / "build" / "extracted"), "--out", str(out), *options]
    for cell in cells:
        command += ["--cell", cell]
    if shutil.which("taskset") and len(os.sched_getaffinity(0)) >= 6:
        command = ["taskset", "-c", ",".join(str(core) for core in cores)] + command
    environment = dict(os.environ, PYTHONPATH=str(tree))
    finished = subprocess.run(command, cwd=tree, env=environment, capture_output=True, text=True)
    (OUT / f"{method}.log").write_text(finished.stdout + finished.stderr)
    if finished.returncode != 0:
        raise SystemExit(f"{method} characterisation failed, see {OUT / f'{method}.log'}")
    cost = {cell: [0, 0.0] for cell in cells}
    for line in finished.stdout.splitlines():
        match = TABLE.match(line)
        if match:
            cost[match.group(1)][0] += int(match.group(3))
            cost[match.group(1)][1] += float(match.group(4))
    records = {cell: json.loads((out / "char" / CORNER / f"{cell}.json").read_text()) for cell in cells}
    return records, cost


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(record):
    """{(kind, name): [values]} of every figure of a record, tables flattened point by point."""
    found = {}
    for pin, group in record["pins"].items():
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if key in group:
                found[("capacitance", f"{pin} {key}")] = [group[key]]
    for arc in record["timing"]:
        for key, value in arc.items():
            if key.endswith(("_rise", "_fall", "_transition", "_constraint")):
                kind = "constraint" if key.endswith("_constraint") else "delay"
                name = f"{arc['pin']} {arc['timing_type']} {key}"
                found[(kind, name)] = [number for row in value for number in row]
    for arc in record["power"]:
        for key in ("rise_power", "fall_power"):
            if key in arc:
                name = f"{arc['pin']} {arc.get('related_pin', '')} {arc.get('when', '')} {key}"
                rows = arc[key] if isinstance(arc[key][0], list) else [arc[key]]
                found[("energy", " ".join(name.split()))] = [number for row in rows for number in row]
    found[("leakage", "every state")] = [state["value"] for state in record["leakage"]]
    return found


def allowed(kind, old):
    limit = RELATIVE * abs(old)
    return max(limit, TIME_FLOOR_NS) if kind in ("delay", "constraint") else limit


def compare(old, new):
    """Per kind: points, points past the limit, largest relative change and where."""
    before, after = figures(old), figures(new)
    if set(before) != set(after):
        raise SystemExit(f"{old['cell']}: the records hold different figures")
    summary = {}
    for (kind, name), values in sorted(before.items()):
        others = after[(kind, name)]
        if len(values) != len(others):
            raise SystemExit(f"{old['cell']}: {name} has {len(values)} and {len(others)} points")
        entry = summary.setdefault(kind, {"points": 0, "past_limit": [], "largest_change_pct": 0.0,
                                          "largest_at": ""})
        for index, (one, other) in enumerate(zip(values, others)):
            entry["points"] += 1
            change = abs(other - one)
            relative = change / abs(one) * 100 if one else float("inf")
            if change > allowed(kind, one):
                entry["past_limit"].append(f"{name} [{index}]: {one:.6g} to {other:.6g}")
            if relative > entry["largest_change_pct"]:
                entry["largest_change_pct"] = round(relative, 3)
                entry["largest_at"] = f"{name} [{index}]: {one:.6g} to {other:.6g}"
    return summary


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", action="append", help="cell to compare (default gdff_1 and glatp_1)")
    arguments = parser.parse_args()
    cells = arguments.cell or CELLS
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")

    tree = old_tree()
    with ThreadPoolExecutor(max_workers=3) as pool:
        runs = {"old": pool.submit(characterise, "old", tree, cells, (0, 1)),
                "new": pool.submit(characterise, "new", ROOT, cells, (2, 3)),
                "cold": pool.submit(characterise, "cold", ROOT, cells, (4, 5), ["--cold"])}
        results = {method: run.result() for method, run in runs.items()}
    old = results["old"][0]

    record = {
        "generator": "tests/cases/char_method_compare.py",
        "run": started,
        "corner": CORNER,
        "old_method": OLD,
        "methods": {"old": f"wilqa char of {OLD}", "new": "wilqa char, searches from the committed Liberty",
                    "cold": "wilqa char --cold, searches from their neighbours"},
        "limits": f"times within {RELATIVE:.0%} or {TIME_FLOOR_NS * 1000:g} ps, other figures within {RELATIVE:.0%}",
        "cells": [],
    }
    for cell in cells:
        entry = {"cell": cell}
        for method, (records, cost) in results.items():
            entry[method] = {"transients": cost[cell][0], "core_seconds": round(cost[cell][1], 1)}
            if method != "old":
                entry[method]["figures"] = compare(old[cell], records[cell])
        record["cells"].append(entry)
    text = "# Generated by tests/cases/char_method_compare.py; do not edit.\n" + yaml.safe_dump(record, sort_keys=False)
    RECORD.write_text(text)
    print(text)
    past = sum(len(kind["past_limit"]) for cell in record["cells"] for method in ("new", "cold")
               for kind in cell[method]["figures"].values())
    print(f"verdict: {'PASS' if not past else 'FAIL'} ({past} figures past their limit)")
    return 1 if past else 0


if __name__ == "__main__":
    sys.exit(main())
