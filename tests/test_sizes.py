# ==============================================================================
# test_sizes.py : layout size tables against the CDL widths
# ==============================================================================

import importlib.util
import re
from pathlib import Path

import pytest

from wilqa.draw import Gate

ROOT = Path(__file__).resolve().parent.parent
SIZED = ("tgdff_1", "glatp_1", "glatn_1", "gdff_1")
DEVICE = re.compile(r"^M([NP])_(\w+)\s.*\bw=([0-9.]+)u\b", re.IGNORECASE)


def layout_of(cell):
    spec = importlib.util.spec_from_file_location(f"{cell}_layout", ROOT / "cells" / cell / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def cdl_widths(cell):
    widths = {}
    for line in (ROOT / "cells" / cell / f"{cell}.cdl").read_text().splitlines():
        match = DEVICE.match(line)
        if match:
            kind, device, width = match.groups()
            widths.setdefault(device, [None, None])["NP".index(kind.upper())] = float(width)
    return widths


@pytest.mark.parametrize("cell", SIZED)
def test_every_gate_names_a_sized_device(cell):
    layout = layout_of(cell)
    devices = [item.device for items in layout.STRIPS for item in items if isinstance(item, Gate)]
    assert None not in devices
    assert len(devices) == len(set(devices))
    assert sorted(devices) == sorted(layout.SIZES)


@pytest.mark.parametrize("cell", SIZED)
def test_size_table_equals_the_cdl(cell):
    sizes = layout_of(cell).SIZES
    widths = cdl_widths(cell)
    assert sorted(widths) == sorted(sizes)
    for device, (wn, wp) in sizes.items():
        assert widths[device] == pytest.approx([wn, wp]), device
