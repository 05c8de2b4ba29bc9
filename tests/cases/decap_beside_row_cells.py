#!/usr/bin/env python3
# ==============================================================================
# decap_beside_row_cells.py : kit decaps abutting every row cell
# ==============================================================================
#
# Run from the repository root after make build, with the klayout module on
# the path ($PYTHON_EXE). Each row cell stands between two sg13g2_decap_4 or
# sg13g2_decap_8 cells, in every pairing of N and FN, and the kit's DRC deck
# runs once on the whole, without density, into build/decap_beside/.

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "decap_beside"
KIT = Path(os.environ.get("PDK_ROOT", "PDK_ROOT is not set")) / "ihp-sg13g2"
CELLS = ["tgdff_1", "glatp_1", "glatn_1", "gdff_1", "tapend_1"]
DECAPS = ["sg13g2_decap_4", "sg13g2_decap_8"]
SITE, HEIGHT, NWELL_BEYOND = 0.48, 3.78, 0.24


def width(cell):
    """Cell width in um from its bounding box, whose NWell reaches past each side."""
    return round((cell.dbbox().width() - 2 * NWELL_BEYOND) / SITE) * SITE


def place(top, cell, x, y, flipped):
    if flipped:
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M90, x + width(cell), y)))
    else:
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.read(str(KIT / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"))
    for name in CELLS:
        layout.read(str(ROOT / "build" / "gds" / f"{name}.gds"))
    top = layout.create_cell("TOP")

    # Rows
    y = 0.0
    for name in CELLS:
        cell = layout.cell(name)
        for decap_name in DECAPS:
            decap = layout.cell(decap_name)
            for cell_flipped in (False, True):
                for decap_flipped in (False, True):
                    place(top, decap, 0.0, y, decap_flipped)
                    place(top, cell, width(decap), y, cell_flipped)
                    place(top, decap, width(decap) + width(cell), y, decap_flipped)
                    y += 3 * HEIGHT
    gds = OUT / "decap_beside.gds"
    layout.write(str(gds))

    # Kit deck
    deck = KIT / "libs.tech" / "klayout" / "tech" / "drc"
    run = subprocess.run([sys.executable, "run_drc.py", f"--path={gds}", "--topcell=TOP",
                          f"--run_dir={OUT / 'drc'}", "--no_density"],
                         cwd=deck, capture_output=True, text=True)
    (OUT / "drc.log").write_text(run.stdout + run.stderr)
    verdict = [line for line in (run.stdout + run.stderr).splitlines() if "DRC Check" in line]
    print(verdict[-1] if verdict else "no verdict in the deck's log")
    return 0 if verdict and "Passed" in verdict[-1] else 1


if __name__ == "__main__":
    sys.exit(main())
