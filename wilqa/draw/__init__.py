# ==============================================================================
# __init__.py : gdstk drawing primitives for SG13G2 row cells
# ==============================================================================

from wilqa.draw.canvas import Canvas
from wilqa.draw.row import RowPlan, Gate, Slot, draw_strip

__all__ = ["Canvas", "RowPlan", "Gate", "Slot", "draw_strip"]
