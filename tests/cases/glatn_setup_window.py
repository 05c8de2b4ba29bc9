#!/usr/bin/env python3
# ==============================================================================
# glatn_setup_window.py : a passing setup window inside failing offsets
# ==============================================================================
#
# Run from the repository root after make extract. The setup search of glatn_1
# at the typical corner, D rising with the fastest data slew and the middle
# clock slew, is started from three offsets, each of which a search checks
# first together with an offset 0.99 ps below it. Decks go to
# build/glatn_setup_window/. With the decks of this tree a start at 381.06 ps
# ends at once, both trials on either side of a verdict change, while starts at
# 384.0 and 386.28 ps fail there and end near 387 ps, so the verdict is not
# monotone in the offset and the figure depends on where its search starts.

import sys
from pathlib import Path

from wilqa.cells import Cell
from wilqa.char.corners import find_corner
from wilqa.char.run import committed_constraints, deck_for
from wilqa.char.spice import parse, run

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "glatn_setup_window"
POINT = ("rise", 0, 1)
STARTS = (381.06e-12, 384.0e-12, 386.28e-12)


def main():
    cell, corner = Cell("glatn_1"), find_corner("tt")
    netlist = ROOT / "build" / "extracted" / "glatn_1.spice"
    for number, start in enumerate(STARTS):
        warm = dict(committed_constraints(cell, corner).get("setup", {}))
        warm[POINT] = start
        rows, _ = parse(run(deck_for("setup", cell, corner, netlist, warm=warm), OUT / f"start{number}", "setup"))
        passing, failing = rows["setup_rise_0_1"]
        print(f"start {start * 1e12:.2f} ps: passes at {passing * 1e12:.2f} ps, fails at {failing * 1e12:.2f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
