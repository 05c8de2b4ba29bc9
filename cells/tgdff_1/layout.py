# ==============================================================================
# layout.py : tgdff_1 drawn from the rule table
# ==============================================================================

from wilqa.draw import Canvas, Gate, RowPlan, Slot, draw_strip
from wilqa.draw.row import draw_frame, stub, track

NAME = "tgdff_1"
SITES = 17


def draw(rules, pitch):
    plan = RowPlan(rules, pitch_path=pitch)
    canvas = Canvas(NAME, rules)
    width = SITES * plan.site
    draw_frame(canvas, plan, width)

    # Clock inverters
    clock = [Slot("ckn", "ckn"), Gate("CK", "CK", "low"), Slot("VSS", "VDD"),
             Gate("ckn", "ckn", "high"), Slot("ckp", "ckp")]
    xc, right = draw_strip(canvas, plan, plan.edge, clock)
    s0, c1, _, c2, s2 = xc

    # Master, slave and output stage
    core = [Slot("D", "D"), Gate("ckn", "ckp"), Slot("m", "m"), Gate("ckp", "ckn"),
            Gate("mb", "mb"), Slot("VSS", "VDD"), Gate("m", "m"), Slot("mb", "mb"),
            Gate("ckp", "ckn"), Slot("s", "s"), Gate("ckn", "ckp"), Gate("Q", "Q"),
            Slot("VSS", "VDD"), Gate("s", "s", "low"), Slot("Q", "Q")]
    xs, right = draw_strip(canvas, plan, right + rules["Act.b"], core)
    s3, c3, s4, c4, c5, _, c6, s7, c7, s8, c8, c9, _, c10, s11 = xs
    if right + plan.edge > width + 1e-9:
        raise ValueError(f"{NAME}: devices need {right + plan.edge:.3f} um, cell is {width} um")

    # Metal2 tracks
    t058, t099, t140, t188, t229, t270, t311 = plan.tracks

    low, high, tail = plan.lane_low, plan.lane_high, 0.35

    for x in (c3, c8):
        stub(canvas, plan, x, low, t099, "ckn")
    track(canvas, plan, t099, [s0, c3, c8], "ckn")

    for x in (c4, c7):
        stub(canvas, plan, x, low, low - tail, "ckp")
    track(canvas, plan, t140, [s2, c4, c7], "ckp")

    for x in (c2, c4, c7):
        stub(canvas, plan, x, high, high + tail, "ckn")
    track(canvas, plan, t188, [s0, c2, c4, c7], "ckn")

    for x in (c3, c8):
        stub(canvas, plan, x, high, t229, "ckp")
    track(canvas, plan, t229, [s2, c3, c8], "ckp")

    stub(canvas, plan, c6, high, t270, "m")
    track(canvas, plan, t270, [s4, c6], "m")

    stub(canvas, plan, c5, high, t311, "mb")
    track(canvas, plan, t311, [c5, s7], "mb")

    stub(canvas, plan, c10, low, t058, "s")
    track(canvas, plan, t058, [s8, c10], "s")

    stub(canvas, plan, c9, high, t270, "Q")
    track(canvas, plan, t270, [c9, s11], "Q")

    # Pins
    strap = rules["M1.a"] / 2
    stub(canvas, plan, c1, low, low - 2 * tail, "CK")
    canvas.label("Metal1", "CK", c1 - strap, low - 2 * tail, c1 + strap, low)
    canvas.label("Metal1", "D", s3 - strap, plan.n_bottom + 0.1, s3 + strap, plan.p_top - 0.1)
    canvas.label("Metal1", "Q", s11 - strap, plan.n_bottom + 0.1, s11 + strap, plan.p_top - 0.1)

    # Storage nodes, named for probes
    middle = round((plan.n_bottom + plan.p_top) / 2 / rules.grid) * rules.grid
    canvas.net_label("Metal1", "m", s4, middle)
    canvas.net_label("Metal1", "s", s8, middle)
    return canvas
