# ==============================================================================
# layout.py : tapend_1 drawn from the rule table
# ==============================================================================

from wilqa.draw import Canvas, RowPlan
from wilqa.draw.row import draw_frame

NAME = "tapend_1"
SITES = 3


def draw(rules, pitch):
    plan = RowPlan(rules, pitch_path=pitch)
    canvas = Canvas(NAME, rules)
    width = SITES * plan.site
    draw_frame(canvas, plan, width)

    # Rail ties across the whole cell, contacts on the site centres as in the kit's
    # cells, so ties of a mirrored row on the same rail coincide with these
    half = plan.tie_half
    centres = [plan.site * (index + 0.5) for index in range(SITES)]
    size = rules["Cnt.a"]

    # NWell tie under VDD
    canvas.rect("Activ", 0, plan.height - half, width, plan.height + half)
    for x in centres:
        canvas.box("Cont", x, plan.height, size, size)

    # Substrate tie under VSS
    canvas.rect("Activ", 0, -half, width, half)
    reach = half + rules["pSD.c1"]
    canvas.rect("pSD", -plan.psd_beyond, -reach, width + plan.psd_beyond, reach)
    for x in centres:
        canvas.box("Cont", x, 0, size, size)
    return canvas
