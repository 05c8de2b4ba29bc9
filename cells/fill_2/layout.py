# ==============================================================================
# layout.py : fill_2 drawn from the rule table
# ==============================================================================

from wilqa.draw import Canvas, RowPlan
from wilqa.draw.row import draw_frame

NAME = "fill_2"
SITES = 2
LEF_CLASS = "CORE SPACER"


def draw(rules, pitch):
    plan = RowPlan(rules, pitch_path=pitch)
    canvas = Canvas(NAME, rules)
    draw_frame(canvas, plan, SITES * plan.site)
    return canvas
