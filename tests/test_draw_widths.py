# ==============================================================================
# test_draw_widths.py : per-device widths in a MOS strip
# ==============================================================================

from pathlib import Path

import klayout.db as kdb
import pytest

from wilqa.build import build
from wilqa.draw import Gate, Slot
from wilqa.draw.canvas import Canvas, DrawError
from wilqa.draw.row import RowPlan, draw_strip
from wilqa.errors import InputError
from wilqa.rules import Rules

ROOT = Path(__file__).resolve().parent.parent
RULES = Rules(ROOT / "rules" / "sg13g2.yaml")
PITCH = ROOT / "slices" / "pitch.yaml"
DBU = 0.001


def strip_of(wn=None, wp=None):
    return [Slot("a", "a"), Gate("g", "g", wn=wn, wp=wp), Slot("VSS", "VDD"),
            Gate("h", "h"), Slot("b", "b")]


def active(canvas):
    layout = kdb.Layout()
    layout.dbu = DBU
    top = layout.create_cell(canvas.name)
    number, datatype = RULES.layer("Activ")
    index = layout.layer(number, datatype)
    for polygon in canvas.cell.polygons:
        if polygon.layer == number and polygon.datatype == datatype:
            top.shapes(index).insert(kdb.DPolygon([kdb.DPoint(x, y) for x, y in polygon.points]))
    return kdb.Region(top.begin_shapes_rec(index)).merged()


def gate_widths(canvas, plan, x):
    """NMOS and PMOS active height under the gate centred at x."""
    region = active(canvas)
    probe = kdb.Region(kdb.Box(round((x - 0.001) / DBU), 0, round((x + 0.001) / DBU),
                               round(plan.height / DBU)))
    heights = sorted(round(polygon.bbox().height() * DBU, 4) for polygon in (region & probe).each())
    return heights


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

def test_width_at_act_a_draws():
    plan = RowPlan(RULES, pitch_path=PITCH)
    canvas = Canvas("narrow", RULES)
    xs, _ = draw_strip(canvas, plan, 1.0, strip_of(wn=RULES["Act.a"], wp=RULES["Act.a"]))
    assert gate_widths(canvas, plan, xs[1]) == pytest.approx([RULES["Act.a"]] * 2)
    assert gate_widths(canvas, plan, xs[3]) == pytest.approx([plan.wn, plan.wp])


def test_width_just_below_act_a_fails_naming_the_device():
    plan = RowPlan(RULES, pitch_path=PITCH)
    with pytest.raises(DrawError, match=r"narrow: nmos of gate g \(strip 0, item 1\).*below Act.a"):
        draw_strip(Canvas("narrow", RULES), plan, 1.0, strip_of(wn=RULES["Act.a"] - 0.005))
    with pytest.raises(DrawError, match=r"pmos of gate g .*below Act.a"):
        draw_strip(Canvas("narrow", RULES), plan, 1.0, strip_of(wp=RULES["Act.a"] - 0.005))


def test_width_at_and_past_the_row_plan():
    plan = RowPlan(RULES, pitch_path=PITCH)
    draw_strip(Canvas("wide", RULES), plan, 1.0, strip_of(wn=plan.wn, wp=plan.wp))
    with pytest.raises(DrawError, match="above the row plan"):
        draw_strip(Canvas("wide", RULES), plan, 1.0, strip_of(wn=plan.wn + 0.005))
    with pytest.raises(DrawError, match="above the row plan"):
        draw_strip(Canvas("wide", RULES), plan, 1.0, strip_of(wp=plan.wp + 0.005))


def test_width_off_grid_fails():
    plan = RowPlan(RULES, pitch_path=PITCH)
    with pytest.raises(DrawError, match="off the"):
        draw_strip(Canvas("grid", RULES), plan, 1.0, strip_of(wn=0.422))


# ------------------------------------------------------------------------------
# Jogs
# ------------------------------------------------------------------------------

def test_slot_keeps_its_contacts_and_the_jog_keeps_gat_d():
    """A slot between narrow gates stays tall enough for a contact, and the active steps
    down at least Gat.d before the narrow gate's poly."""
    plan = RowPlan(RULES, pitch_path=PITCH)
    canvas = Canvas("jog", RULES)
    items = [Slot("a", "a"), Gate("g", "g", wn=0.15, wp=0.15), Slot("b", "b")]
    xs, _ = draw_strip(canvas, plan, 1.0, items)
    contact = RULES["Cnt.a"] + 2 * RULES["Cnt.c"]
    assert gate_widths(canvas, plan, xs[0]) == pytest.approx([contact, contact])
    region = active(canvas)
    poly_left = xs[1] - RULES["Gat.a"] / 2
    above = kdb.Region(kdb.Box(round((poly_left - RULES["Gat.d"] + 0.001) / DBU),
                               round((plan.n_bottom + 0.16) / DBU), round(poly_left / DBU),
                               round((plan.n_bottom + 0.29) / DBU)))
    assert (region & above).is_empty()


def test_series_gates_step_halfway():
    plan = RowPlan(RULES, pitch_path=PITCH)
    canvas = Canvas("series", RULES)
    items = [Slot("a", "a"), Gate("g", "g"), Gate("h", "h", wn=0.3, wp=0.42), Slot("b", "b")]
    xs, _ = draw_strip(canvas, plan, 1.0, items)
    assert gate_widths(canvas, plan, xs[1]) == pytest.approx([plan.wn, plan.wp])
    assert gate_widths(canvas, plan, xs[2]) == pytest.approx([0.3, 0.42])
    assert gate_widths(canvas, plan, (xs[1] + xs[2]) / 2 - 0.005) == pytest.approx([plan.wn, plan.wp])
    assert gate_widths(canvas, plan, (xs[1] + xs[2]) / 2 + 0.005) == pytest.approx([0.3, 0.42])


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

LAYOUT = '''
from wilqa.draw import Gate, Slot
from wilqa.draw.cell import draw_routed

SIZES = {{"inv": ({wn}, 1.12)}}
STRIPS = [[Slot("VSS", "VDD"), Gate("A", "A", device="inv"), Slot("Y", "Y")]]


def draw(rules, pitch):
    return draw_routed("narrow_1", 3, STRIPS, rules, pitch, ("A", "Y"), (), sizes=SIZES)
'''


@pytest.mark.parametrize("wn, fails", [(0.15, False), (0.145, True)])
def test_build_stops_on_a_device_below_act_a(tmp_path, wn, fails):
    cell = tmp_path / "cells" / "narrow_1"
    cell.mkdir(parents=True)
    (cell / "layout.py").write_text(LAYOUT.format(wn=wn))
    (cell / "narrow_1.cdl").write_text(
        ".SUBCKT narrow_1 A Y VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\n"
        f"MN_inv Y A VSS VSS sg13_lv_nmos w={wn}u l=0.13u\n"
        "MP_inv Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n.ENDS narrow_1\n")
    # The contract alone, because the project's slices name cells that this folder lacks
    slices = tmp_path / "slices"
    slices.mkdir()
    (slices / "pitch.yaml").write_text(PITCH.read_text())
    arguments = (slices, ROOT / "rules" / "sg13g2.yaml", tmp_path / "out")
    if fails:
        with pytest.raises(InputError, match=r"cells/narrow_1/layout.py: narrow_1: nmos of device inv .*below Act.a"):
            build(*arguments, cells_dir=tmp_path / "cells", echo=lambda line: None)
    else:
        build(*arguments, cells_dir=tmp_path / "cells", echo=lambda line: None)
        assert (tmp_path / "out" / "gds" / "narrow_1.gds").is_file()


def test_device_without_a_size_fails():
    from wilqa.draw.cell import draw_routed
    strips = [[Slot("VSS", "VDD"), Gate("A", "A", device="inv"), Slot("Y", "Y")]]
    with pytest.raises(DrawError, match="device inv has no size"):
        draw_routed("narrow_1", 3, strips, RULES, PITCH, ("A", "Y"), (), sizes={"buf": (0.3, 0.3)})


def test_slots_side_by_side_stop_the_draw():
    plan = RowPlan(RULES, pitch_path=PITCH)
    items = [Slot("a", "a"), Gate("g", "g"), Slot("VSS", "VDD"), Slot("s", "s"), Gate("h", "h"),
             Slot("b", "b")]
    with pytest.raises(DrawError, match="slots VSS/VDD and s/s stand side by side"):
        draw_strip(Canvas("joined", RULES), plan, 1.0, items)
