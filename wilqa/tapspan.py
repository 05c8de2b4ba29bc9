# ==============================================================================
# tapspan.py : the tap span proven by the kit's latch-up rules
# ==============================================================================

import argparse
import datetime
import sys
from pathlib import Path

import gdstk
import klayout.db as kdb

from wilqa.build import ROOT, cell_names, load_layout
from wilqa.errors import InputError
from wilqa.proofs.markers import read_report
from wilqa.proofs.run import run_deck
from wilqa.rules import DEFAULT, Rules
from wilqa.slices import TAP, fill_run

PITCH = ROOT / "slices" / "pitch.yaml"
PROBE = "gdff_1"     # cell whose P+ active is placed over the middle of the gap
END = "tgdff_1"      # cell that ends the row at the row-end distance


def active_spans(canvas, rules, kind):
    """x ranges of P+ (kind "p") or N+ (kind "n") Activ of one drawn cell."""
    regions = {}
    for name in ("Activ", "pSD", "NWell"):
        number, datatype = rules.layer(name)
        region = kdb.Region()
        for polygon in canvas.cell.polygons:
            if (polygon.layer, polygon.datatype) == (number, datatype):
                region.insert(kdb.Polygon([kdb.Point(round(x * 1000), round(y * 1000))
                                           for x, y in polygon.points]))
        regions[name] = region.merged()
    if kind == "p":
        found = regions["Activ"] & regions["pSD"] & regions["NWell"]
    else:
        found = regions["Activ"] - regions["pSD"] - regions["NWell"]
    return sorted((box.left / 1000, box.right / 1000) for box in (piece.bbox() for piece in found.merged().each()))


def compose(gap_sites, end_sites, canvases, sites, rules, site, offset=None):
    """A row: a tap, the gap with PROBE's widest P+ active over its middle (or PROBE
    offset sites into the gap), a tap, and END flush with the row end. Returns the cells
    with their x, the middle's distance from each tie, END's reach past the last tie,
    and the offset."""
    tap = sites[TAP]
    middle = (tap + gap_sites / 2) * site
    if gap_sites < sites[PROBE]:
        raise InputError(f"no place for {PROBE} ({sites[PROBE]} sites) in a {gap_sites}-site gap")
    spans = active_spans(canvases[PROBE], rules, "p")
    choices = []
    for offset in range(0, gap_sites - sites[PROBE] + 1):
        left = (tap + offset) * site
        inside = [min(middle - left - a, b - (middle - left)) for a, b in spans if a < middle - left < b]
        if inside:
            choices.append((max(inside), -offset, offset))
    if not choices:
        raise InputError(f"no place for {PROBE} puts a P+ active over the middle of a {gap_sites}-site gap")
    if offset is None:
        offset = max(choices)[2]
    elif offset not in [choice[2] for choice in choices]:
        raise InputError(f"{PROBE} {offset} sites into a {gap_sites}-site gap has no P+ active over its middle")

    run = [TAP] + fill_run(offset) + [PROBE] + fill_run(gap_sites - offset - sites[PROBE]) + [TAP]
    if end_sites < sites[END]:
        raise InputError(f"{END} ({sites[END]} sites) does not fit a {end_sites}-site row end")
    run += fill_run(end_sites - sites[END]) + [END]
    placed, x = [], 0
    for cell in run:
        placed.append((cell, round(x * site, 4)))
        x += sites[cell]
    end_spans = active_spans(canvases[END], rules, "p")
    tie_edge = (2 * tap + gap_sites) * site
    reach = round(placed[-1][1] + max(b for _, b in end_spans) - tie_edge, 4)
    return placed, round(middle - tap * site, 4), reach, offset


def write_row(name, placed, canvases, out):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = gdstk.Cell(name)
    for cell, x in placed:
        top.add(gdstk.Reference(canvases[cell].cell, (x, 0)))
    library.add(top, *top.dependencies(True))
    out.mkdir(parents=True, exist_ok=True)
    gds = out / f"{name}.gds"
    library.write_gds(str(gds))
    return gds


def tap_span_runs(out, rules_path=DEFAULT, pitch_path=PITCH, cells_dir=ROOT / "cells", pdk_root=None):
    """Run the kit deck on a row with taps tap_span apart and on one a site wider."""
    import yaml

    rules = Rules(rules_path)
    pitch = yaml.safe_load(Path(pitch_path).read_text())
    site = pitch["site"]["width"]
    gap_sites = round(pitch["tap_span"]["gap"] / site)
    end_sites = round(pitch["tap_span"]["end"] / site)
    if abs(gap_sites * site - pitch["tap_span"]["gap"]) > 1e-6 or abs(end_sites * site - pitch["tap_span"]["end"]) > 1e-6:
        raise InputError(f"{pitch_path}: tap_span is not a whole number of sites")
    canvases, sites = {}, {}
    for name in cell_names(cells_dir):
        layout = load_layout(Path(cells_dir) / name / "layout.py")
        canvases[name], sites[name] = layout.draw(rules, pitch_path), layout.SITES

    # The wider row is the same row with one more fill site after the probe cell
    runs, offset = [], None
    for name, gap in (("tap_span", gap_sites), ("tap_span_wide", gap_sites + 1)):
        placed, middle, reach, offset = compose(gap, end_sites, canvases, sites, rules, site, offset)
        gds = write_row(name, placed, canvases, Path(out))
        report, seconds = run_deck(gds, Path(out) / name, pdk_root, top=name)
        _, markers = read_report(report)
        runs.append({"name": name, "gap": round(gap * site, 4), "end": round(end_sites * site, 4),
                     "middle": middle, "end_reach": reach,
                     "markers": sorted(rule for rule, _, _ in markers), "seconds": seconds,
                     "cells": [cell for cell, _ in placed]})
    return runs


def judge(runs):
    clean, wide = runs
    failures = []
    if clean["markers"]:
        failures.append(f"{clean['name']}: markers {', '.join(sorted(set(clean['markers'])))} on a row "
                        "with taps tap_span apart")
    if "LU.a" not in wide["markers"]:
        failures.append(f"{wide['name']}: no LU.a marker with taps one site past tap_span")
    others = sorted(set(wide["markers"]) - {"LU.a", "LU.b"})
    if others:
        failures.append(f"{wide['name']}: markers other than LU.a and LU.b: {', '.join(others)}")
    return failures


def main(argv=None):
    top = argparse.ArgumentParser(prog="python3 -m wilqa.tapspan", description=__doc__)
    top.add_argument("--out", default="build/tapspan")
    arguments = top.parse_args(argv)
    try:
        runs = tap_span_runs(arguments.out)
    except InputError as error:
        print(f"tapspan: {error}", file=sys.stderr)
        print("verdict: ERROR")
        return 2
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d, %H:%M UTC")
    for run in runs:
        print(f"{run['name']} ({stamp}): taps {run['gap']} um apart, P+ active over the middle at "
              f"{run['middle']} um from each tie, markers {', '.join(run['markers']) or 'none'}, "
              f"run_drc.py {run['seconds']:.1f} s")
    failures = judge(runs)
    for line in failures:
        print(f"FAIL: {line}")
    print("verdict: PASS" if not failures else "verdict: FAIL")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
