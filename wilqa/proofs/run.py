# ==============================================================================
# run.py : rule proofs drawn, run through the kit deck and judged
# ==============================================================================

import argparse
import datetime
import json
import os
import subprocess
import sys
import time
from pathlib import Path

import gdstk

from wilqa.draw.canvas import Canvas, DrawError
from wilqa.errors import InputError
from wilqa.pending import PENDING, pending_rows
from wilqa.proofs.markers import assign, read_report
from wilqa.proofs.structures import structures
from wilqa.rules import DEFAULT, Rules

ROOT = Path(__file__).resolve().parent.parent.parent
TOP = "rule_proofs"
RUN_DRC = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py")
PREFIX = "plan:proof:"
DECK_TIMEOUT = 1800

# Boxes stand at least SPACING apart, and a marker counts for a box grown by
# MARGIN, which stays well under half the spacing so that no marker can reach
# a neighbour's box. Width and area markers lie on a structure's own edges.
SPACING = 41.0
MARGIN = 1.0

# Damaged copies that the deck cannot read as their own rule, by structure
NOT_DRAWN = {
    "pSD.i/below_across": "across the channel a PFET gate's edge lies the Activ "
                          "extension (Act.c, 0.23 um) plus pSD.c (0.18 um) inside the pSD edge, so "
                          "pSD.i binds only along the gate width, where its x and y copies are drawn",
    "pSD.j/below_across": "across the channel an NFET gate's edge lies the Activ "
                          "extension (Act.c, 0.23 um) plus pSD.d (0.18 um) from any pSD, so pSD.j "
                          "binds only along the gate width, where its x and y copies are drawn",
}


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def place(drawn):
    """Boxes on a square grid, every pair of boxes at least SPACING apart."""
    extent = max(max(box[2] - box[0], box[3] - box[1])
                 for box in (structure.sketch.bbox() for structure in drawn))
    pitch = round(extent + SPACING, 3)
    columns = max(1, int(len(drawn) ** 0.5 + 0.999))
    placed = []
    for index, structure in enumerate(drawn):
        x0, y0, x1, y1 = structure.sketch.bbox()
        left, bottom = (index % columns) * pitch, (index // columns) * pitch
        placed.append((structure, (round(left - x0, 4), round(bottom - y0, 4)),
                       (left, bottom, round(left + x1 - x0, 4), round(bottom + y1 - y0, 4))))
    return placed


def write_layout(rules, out):
    """One GDS with a cell a structure under one top cell, and its manifest."""
    out.mkdir(parents=True, exist_ok=True)
    drawn = structures(rules)
    names = [structure.name for structure in drawn]
    if len(set(names)) != len(names):
        raise InputError("two proof structures share a cell name")

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(TOP)
    manifest = []
    for structure, origin, box in place(drawn):
        canvas = Canvas(structure.name, rules)
        try:
            for layer, x0, y0, x1, y1 in structure.sketch.shapes:
                canvas.rect(layer, x0, y0, x1, y1)
        except DrawError as error:
            raise InputError(str(error)) from None
        library.add(canvas.cell)
        top.add(gdstk.Reference(canvas.cell, origin))
        manifest.append({"name": structure.name, "rule": structure.rule, "side": structure.side,
                         "axis": structure.axis, "value": structure.value, "limit": rules[structure.rule],
                         "about": structure.about,
                         "box": list(box)})

    gds = out / f"{TOP}.gds"
    library.write_gds(str(gds))
    (out / "structures.json").write_text(json.dumps(
        {"top": TOP, "margin": MARGIN, "spacing": SPACING, "structures": manifest}, indent=1) + "\n")
    return gds


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def run_deck(gds, out, pdk_root=None, top=TOP):
    """The kit's run_drc.py once, density off and extra rules on; the merged report."""
    pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT", ""))
    script = pdk_root / RUN_DRC
    if not script.is_file():
        raise InputError(f"{script}: the kit's run_drc.py not found (PDK_ROOT={pdk_root})")
    run_dir = out / "drc"
    if run_dir.exists():
        for stale in run_dir.iterdir():
            stale.unlink()
    run_dir.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(script), f"--path={gds}", f"--topcell={top}",
               f"--run_dir={run_dir}", "--no_density", "--run_mode=flat", "--mp=1",
               # run_drc.py takes every deck's thread count from --density_thr
               "--density_thr=1"]
    start = time.monotonic()
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=DECK_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise InputError(f"run_drc.py did not end within {DECK_TIMEOUT} s") from None
    seconds = time.monotonic() - start
    (run_dir / "run_drc.out").write_text(result.stdout + result.stderr)
    # run_drc.py exits 1 when it finds markers, which every damaged copy must give
    if result.returncode not in (0, 1):
        raise InputError(f"run_drc.py exited {result.returncode}; see {run_dir / 'run_drc.out'}")
    reports = sorted(run_dir.glob("*_full.lyrdb"))
    if len(reports) != 1:
        raise InputError(f"{run_dir}: expected one merged report of the main and maximal decks, "
                         f"found {len(reports)}")
    return reports[0], seconds


# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

def key(entry):
    return f"{entry['rule']}/{entry['side']}_{entry['axis']}" if entry["axis"] else \
        f"{entry['rule']}/{entry['side']}"


def judge(manifest, report, rules_path=DEFAULT, pending_path=PENDING):
    """Lines of the verdict table, failures, and listed misses."""
    entries = manifest["structures"]
    boxes = {entry["name"]: entry["box"] for entry in entries}
    deck_rules, markers = read_report(report)
    found = assign(markers, boxes, manifest["margin"], manifest["top"])
    table = Rules(rules_path)
    pending = pending_rows(PREFIX, pending_path)

    failures, misses, rows = [], [], []
    for rule in table.entries:
        if rule not in deck_rules:
            failures.append(f"{rule}: the deck ran no check of this name")
    drawn_rules = {entry["rule"] for entry in entries}
    for rule in table.entries:
        if rule not in drawn_rules:
            failures.append(f"{rule}: no structure is drawn for it")

    for entry in entries:
        expected = set() if entry["side"] == "at" else {entry["rule"]}
        got = sorted(set(found[entry["name"]]))
        ok = set(got) == expected
        name = key(entry)
        status = "pass"
        if ok and name in pending:
            failures.append(f"{name}: listed in signoff/pending but flagged exactly as expected")
            status = "FAIL"
        elif not ok:
            want = entry["rule"] if expected else "no marker"
            line = f"{name} ({entry['value']:g}): expected {want}, found {', '.join(got) or 'no marker'}"
            status = "listed miss" if name in pending else "FAIL"
            (misses if name in pending else failures).append(line)
        rows.append((entry, got, status))

    for name in NOT_DRAWN:
        if name not in pending:
            failures.append(f"{name}: not drawn and not listed in signoff/pending")
    for name in pending:
        if name not in NOT_DRAWN and name not in {key(entry) for entry in entries}:
            failures.append(f"{name}: listed in signoff/pending, but no such structure is drawn")
    return rows, failures, misses


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def write_report(path, rows, seconds, stamp, pending):
    """doc/rule_proofs.rst from one run, every structure in its table."""
    misses = [(key(entry), got) for entry, got, status in rows if status == "listed miss"]
    passed = sum(1 for _, _, status in rows if status == "pass")
    clean = sum(1 for entry, _, _ in rows if entry["side"] == "at")
    lines = [
        ".. Generated by wilqa proofs (wilqa/proofs/run.py); do not edit by hand.",
        "",
        "Rule proofs",
        "===========",
        "",
        "1 Run",
        "-----",
        "",
        "Every rule of the rule table is drawn as a clean structure at its limit and as",
        "damaged copies one grid step (5 nm) past it, on each side that the rule bounds",
        "and along x and y where the rule reads both. An area is damaged by shortening",
        "one side by one grid step, and an exact size is damaged on both sides. The",
        "structures go into one GDS, each in its own cell, and the kit's ``run_drc.py``",
        "runs once over it with ``--no_density`` and the extra rules on. Each marker",
        f"is given to the structure whose bounding box, grown by {MARGIN:g} um, holds it,",
        f"and boxes stand at least {SPACING:g} um apart. A clean structure must carry no",
        "marker and a damaged copy exactly its own rule.",
        "",
        f"The figures below come from one run of ``make proofs`` on {stamp}. The run",
        f"drew {len(rows)} structures ({clean} clean) and ``run_drc.py`` took {seconds:.1f} s",
        f"on one core. {passed} structures were flagged as drawn and {len(misses)} are",
        "misses listed in signoff/pending.",
        "",
        "2 Rules",
        "-------",
        "",
        "The table gives each rule, what its structures draw, and how many of its",
        "structures were flagged as drawn.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 10 10 40 10 10",
        "",
        "   * - rule",
        "     - limit",
        "     - drawn as",
        "     - structures",
        "     - as drawn",
    ]
    rules = []
    for entry, _, _ in rows:
        if entry["rule"] not in rules:
            rules.append(entry["rule"])
    for rule in rules:
        mine = [(entry, status) for entry, _, status in rows if entry["rule"] == rule]
        entry = mine[0][0]
        unit = "um" if entry["axis"] else "um2"
        lines += [
            f"   * - {rule}",
            f"     - {entry['limit']:g} {unit}",
            f"     - {entry['about']}",
            f"     - {len(mine)}",
            f"     - {sum(1 for _, status in mine if status == 'pass')}",
        ]
    lines += [
        "",
        "3 Structures",
        "------------",
        "",
        "The table lists every structure with the value it was drawn at and the rules",
        "that flagged it. A structure's cell name gives its rule, its side of the limit",
        "(at, below or above) and the axis along which the value is read.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 24 12 36 12",
        "",
        "   * - structure",
        "     - drawn",
        "     - markers",
        "     - verdict",
    ]
    for entry, got, verdict in rows:
        unit = "um" if entry["axis"] else "um2"
        lines += [
            f"   * - ``{entry['name']}``",
            f"     - {entry['value']:g} {unit}",
            f"     - {', '.join(got) or 'none'}",
            f"     - {verdict}",
        ]
    lines += [
        "",
        "4 Misses and copies not drawn",
        "-----------------------------",
        "",
        "The copies below are not flagged by exactly their own rule, or cannot be drawn",
        "so that the deck reads them, each for the reason that signoff/pending gives.",
        "",
    ]
    for name, got in misses:
        lines.append(f"* ``{name}`` (found {', '.join(got) or 'no marker'}): {pending.get(name, '')}")
    for name in NOT_DRAWN:
        lines.append(f"* ``{name}``: {pending.get(name, NOT_DRAWN[name])}")
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def proofs(out, rules_path=DEFAULT, report=None, pdk_root=None, pending_path=PENDING):
    out = Path(out)
    rules = Rules(rules_path)
    gds = write_layout(rules, out)
    database, seconds = run_deck(gds, out, pdk_root)
    manifest = json.loads((out / "structures.json").read_text())
    rows, failures, misses = judge(manifest, database, rules_path, pending_path)
    clean = sum(1 for entry, _, _ in rows if entry["side"] == "at")
    print(f"proofs: {len(rows)} structures ({clean} clean) of {len(rules.entries)} rules, "
          f"run_drc.py {seconds:.1f} s")
    for line in misses:
        print(f"listed miss: {line}")
    for line in failures:
        print(f"FAIL: {line}")
    if report:
        stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d, %H:%M UTC")
        write_report(report, rows, seconds, stamp, pending_rows(PREFIX, pending_path))
    return 1 if failures else 0


def main(argv=None):
    top = argparse.ArgumentParser(prog="wilqa proofs", description="rule proofs through the kit deck")
    top.add_argument("--out", default="build/proofs")
    top.add_argument("--rules", default=str(DEFAULT))
    top.add_argument("--report", help="write the proof table to this page")
    arguments = top.parse_args(argv)
    try:
        status = proofs(arguments.out, arguments.rules, arguments.report)
    except InputError as error:
        print(f"wilqa proofs: {error}", file=sys.stderr)
        print("verdict: ERROR (the proofs could not be judged)")
        return 2
    print("verdict: PASS" if status == 0 else "verdict: FAIL")
    return status


if __name__ == "__main__":
    sys.exit(main())
