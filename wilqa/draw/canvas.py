# ==============================================================================
# canvas.py : one cell's shapes on the kit's layers, on the drawing grid
# ==============================================================================

import gdstk
import klayout.db as kdb

from wilqa.errors import InputError

DBU = 0.001


class DrawError(Exception):
    """Shapes of two nets touch, or a coordinate is off the drawing grid."""


class Canvas:
    """A gdstk cell with net-tagged metal, so shorts are caught before DRC and LVS."""

    def __init__(self, name, rules):
        self.name = name
        self.rules = rules
        self.cell = gdstk.Cell(name)
        self.metal = {}
        self.windows = {}

    # --------------------------------------------------------------------------
    # Grid
    # --------------------------------------------------------------------------

    def snap(self, value):
        steps = round(value / self.rules.grid)
        if abs(steps * self.rules.grid - value) > 1e-6:
            raise DrawError(f"{self.name}: {value:.4f} um is off the {self.rules.grid} um grid")
        return round(steps * self.rules.grid, 4)

    # --------------------------------------------------------------------------
    # Shapes
    # --------------------------------------------------------------------------

    def rect(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((self.snap(x0), self.snap(x1)))
        y0, y1 = sorted((self.snap(y0), self.snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise DrawError(f"{self.name}: empty {layer} rectangle at ({x0}, {y0})")
        number, datatype = self.rules.layer(layer)
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        if net is not None and layer in ("Metal1", "Metal2"):
            self.metal.setdefault(layer, {}).setdefault(net, []).append((x0, y0, x1, y1))

    def box(self, layer, x, y, width, height, net=None):
        """A rectangle centred on (x, y)."""
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2, net)

    def label(self, layer, name, x0, y0, x1, y1):
        """A pin: the pin purpose over the shape and a text at its centre."""
        self.rect(f"{layer}.pin", x0, y0, x1, y1)
        number, datatype = self.rules.layer(f"{layer}.text")
        self.cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2),
                                  layer=number, texttype=datatype))

    def net_label(self, layer, name, x, y):
        """A text alone, naming an inner net for extraction and probes."""
        number, datatype = self.rules.layer(f"{layer}.text")
        self.cell.add(gdstk.Label(name, (self.snap(x), self.snap(y)),
                                  layer=number, texttype=datatype))

    # --------------------------------------------------------------------------
    # Checks
    # --------------------------------------------------------------------------

    def check_shorts(self):
        """Raise when metal of two nets overlaps or touches on the same layer."""
        for layer, nets in self.metal.items():
            regions = {}
            for net, boxes in nets.items():
                region = kdb.Region()
                for x0, y0, x1, y1 in boxes:
                    region.insert(kdb.Box(round(x0 / DBU), round(y0 / DBU),
                                          round(x1 / DBU), round(y1 / DBU)))
                regions[net] = region.merged()
            names = sorted(regions)
            for index, first in enumerate(names):
                for second in names[index + 1:]:
                    touching = regions[first].interacting(regions[second])
                    if not touching.is_empty():
                        box = touching.bbox()
                        raise DrawError(f"{self.name}: {layer} of {first} and {second} touch "
                                        f"near ({box.left * DBU:.3f}, {box.bottom * DBU:.3f})")

    def write(self, path):
        self.check_shorts()
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell)
        library.write_gds(str(path))
        return path


def require(condition, message):
    if not condition:
        raise InputError(message)
