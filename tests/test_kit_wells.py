# ==============================================================================
# test_kit_wells.py : row wells against the kit's standard cells
# ==============================================================================

import collections
import os
from pathlib import Path

import klayout.db as kdb

from wilqa.draw.row import load_pitch

ROOT = Path(__file__).resolve().parent.parent
DBU = 0.001


def kit_bands():
    """Lower edge, top and overhang of each kit cell's NWell and upper pSD band, in um."""
    gds = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
    layout = kdb.Layout()
    layout.read(str(gds))
    nwell, psd = layout.layer(31, 0), layout.layer(14, 0)
    bands = {"nwell": collections.Counter(), "psd": collections.Counter()}
    for cell in layout.each_cell():
        if not cell.name.startswith("sg13g2_"):
            continue
        for name, layer in (("nwell", nwell), ("psd", psd)):
            for polygon in kdb.Region(cell.begin_shapes_rec(layer)).merged().each():
                box = polygon.bbox()
                if box.top * DBU > 3.0:
                    key = (round(box.bottom * DBU, 3), round(box.top * DBU, 3), round(-box.left * DBU, 3))
                    bands[name][key] += 1
    return bands


def test_no_kit_band_starts_above_ours():
    contract = load_pitch(ROOT / "slices" / "pitch.yaml")
    bands = kit_bands()
    for name in ("nwell", "psd"):
        counts = bands[name]
        assert counts, f"no {name} found in the kit's cells"
        ours = contract[name]["y"][0]
        highest = max(bottom for bottom, _, _ in counts)
        assert highest <= ours + 1e-9, f"a kit {name} starts at {highest}, above ours at {ours}"
        common, number = counts.most_common(1)[0]
        print(f"{name}: {number} of {sum(counts.values())} kit bands are {common} (bottom, top, overhang)")
        assert common == (ours, contract[name]["y"][1], contract[name]["beyond"])
