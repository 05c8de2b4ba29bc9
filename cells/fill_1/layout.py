# ==============================================================================
# layout.py : fill_1 drawn from the rule table
# ==============================================================================

from wilqa.draw import Canvas, RowPlan
from wilqa.draw.row import draw_frame

NAME = "fill_1"
SITES = 1
LEF_CLASS = "CORE SPACER"


def draw(rules, pitch):
    plan = RowPlan(rules, pitch_path=pitch)
    canvas = Canvas(NAME, rules)
    draw_frame(canvas, plan, SITES * plan.site)
    return canvas
