# ==============================================================================
# test_labels.py : storage and gated-clock nets named in layout and CDL
# ==============================================================================

import re
from pathlib import Path

import gdstk
import klayout.db as kdb
import pytest

from wilqa.build import build
from wilqa.rules import Rules

ROOT = Path(__file__).resolve().parent.parent
RULES = Rules(ROOT / "rules" / "sg13g2.yaml")

# Nets that benches probe, by cell
NAMED = {
    "tgdff_1": ("m", "s"),
    "glatp_1": ("ckg", "ckg_n", "s"),
    "glatn_1": ("ckg", "ckg_n", "s"),
    "gdff_1":  ("ckgm", "ckgm_n", "ckgs", "ckgs_n", "m", "s"),
}


def labels_on_metal1(gds, cell):
    """Names of the Metal1 texts in the top cell whose point lies on Metal1."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise ValueError(f"{gds}: no cell {cell}")
    metal = kdb.Region(top.begin_shapes_rec(layout.layer(*RULES.layer("Metal1"))))
    text_layer = layout.layer(*RULES.layer("Metal1.text"))
    found = set()
    for shape in top.shapes(text_layer).each():
        if not shape.is_text():
            continue
        point = shape.text.trans.disp
        spot = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        if not (spot & metal).is_empty():
            found.add(shape.text.string)
    return found


def cdl_nets(cdl, cell):
    text = Path(cdl).read_text()
    body = re.search(rf"^\.SUBCKT {cell}\b.*?^\.ENDS", text, re.M | re.S | re.I)
    if body is None:
        raise ValueError(f"{cdl}: no subcircuit {cell}")
    nets = set()
    for line in body.group(0).splitlines():
        if line[:1].upper() == "M":
            nets.update(line.split()[1:5])
    return nets


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("labels")
    paths = build(ROOT / "slices", ROOT / "rules" / "sg13g2.yaml", out, only=list(NAMED),
                  echo=lambda line: None)
    return {Path(path).stem: path for path in paths}


@pytest.mark.parametrize("cell", sorted(NAMED))
def test_named_nets_in_layout_and_schematic(drawn, cell):
    missing = set(NAMED[cell]) - labels_on_metal1(drawn[cell], cell)
    assert not missing, f"{cell}: no Metal1 label on {sorted(missing)}"
    absent = set(NAMED[cell]) - cdl_nets(ROOT / "cells" / cell / f"{cell}.cdl", cell)
    assert not absent, f"{cell}: CDL has no net {sorted(absent)}"


def test_label_off_metal_is_not_counted(tmp_path):
    cell = gdstk.Cell("probe_1")
    cell.add(gdstk.rectangle((0, 0), (0.16, 1.0), *RULES.layer("Metal1")))
    number, kind = RULES.layer("Metal1.text")
    cell.add(gdstk.Label("s", (0.08, 0.5), layer=number, texttype=kind))
    cell.add(gdstk.Label("m", (0.5, 0.5), layer=number, texttype=kind))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(tmp_path / "probe_1.gds"))
    assert labels_on_metal1(tmp_path / "probe_1.gds", "probe_1") == {"s"}


def test_missing_top_cell_fails(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(gdstk.Cell("other_1"))
    library.write_gds(str(tmp_path / "other.gds"))
    with pytest.raises(ValueError, match="no cell probe_1"):
        labels_on_metal1(tmp_path / "other.gds", "probe_1")


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="no subcircuit nocell_1"):
        cdl_nets(ROOT / "cells" / "tgdff_1" / "tgdff_1.cdl", "nocell_1")
