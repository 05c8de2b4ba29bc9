# ==============================================================================
# lef.py : LEF abstracts of drawn row cells
# ==============================================================================

from pathlib import Path

import klayout.db as kdb

from wilqa.draw.row import load_pitch
from wilqa.errors import InputError

DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
SUPPLIES   = {"VDD": "POWER", "VSS": "GROUND"}
CLOCKS     = ("CK",)
METALS     = ("Metal1", "Metal2")
OXIDE      = "OXIDE1"


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def read_pininfo(path, cell):
    """Pin directions of one subcircuit, from its *.PININFO lines, in their order."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{cell}: schematic {path} not found")
    inside, found, directions = False, False, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        keyword = words[0].upper()
        if keyword == ".SUBCKT" and len(words) > 1:
            inside = words[1] == cell
            found = found or inside
        elif keyword == ".ENDS":
            inside = False
        elif inside and keyword == "*.PININFO":
            for word in words[1:]:
                name, _, letter = word.rpartition(":")
                if not name or letter.upper() not in DIRECTIONS:
                    raise InputError(f"{path}:{number}: {cell}: bad PININFO entry {word}")
                directions[name] = DIRECTIONS[letter.upper()]
    if not found:
        raise InputError(f"{path}: no .SUBCKT {cell}")
    if not directions:
        raise InputError(f"{path}: {cell} has no *.PININFO line")
    return directions


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

class Abstract:
    """Boundary, pin metal and obstruction of one cell, read from its GDS."""

    def __init__(self, gds_path, rules, pitch_path, block=False):
        gds_path = Path(gds_path)
        if not gds_path.is_file():
            raise InputError(f"{gds_path}: GDS not found")
        self.layout = kdb.Layout()
        try:
            self.layout.read(str(gds_path))
        except RuntimeError as error:
            raise InputError(f"{gds_path}: not a readable GDS ({error})") from None
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise InputError(f"{gds_path}: {len(tops)} top cells, expected one")
        self.top = tops[0]
        self.name = self.top.name
        self.dbu = self.layout.dbu
        self.rules = rules
        self.gds_name = gds_path.name
        self.block = block

        pitch = load_pitch(pitch_path)
        self.site = pitch["site"]["name"]
        self.site_width = pitch["site"]["width"]
        self.height = pitch["slice_height"]["value"]
        self.read_boundary()

        # Pins and obstruction by layer
        self.pins = {}
        self.obstruction = {}
        for layer in METALS:
            self.read_metal(layer)

    # --------------------------------------------------------------------------
    # Antenna figures
    # --------------------------------------------------------------------------

    def antenna(self, name):
        """Gate and diffusion area in um2 that pin name reaches through its metal.

        The net grows from the pin's metal through Via1 and Metal2 until it stops
        changing; the Cont under its Metal1 then reach poly, whose overlap with Activ
        is the gate area, and source or drain regions (Activ less GatPoly), whose area
        is the diffusion area.
        """
        metal1 = self.region("Metal1").merged()
        metal2 = self.region("Metal2").merged()
        via1 = self.region("Via1")
        net1 = kdb.Region()
        for polygon in self.pins[name].get("Metal1", []):
            net1.insert(polygon)
        net2 = kdb.Region()
        for polygon in self.pins[name].get("Metal2", []):
            net2.insert(polygon)
        net1 = metal1.interacting(net1)
        net2 = metal2.interacting(net2)
        while True:
            grown2 = metal2.interacting(via1.interacting(net1)) + net2
            grown1 = metal1.interacting(via1.interacting(grown2)) + net1
            grown1, grown2 = grown1.merged(), grown2.merged()
            if grown1.area() == net1.area() and grown2.area() == net2.area():
                break
            net1, net2 = grown1, grown2
        contacts = self.region("Cont").interacting(net1)
        poly = self.region("GatPoly").merged()
        active = self.region("Activ").merged()
        gate = (poly.interacting(contacts) & active).area()
        diffusion = (active - poly).interacting(contacts).area()
        scale = self.dbu * self.dbu
        return gate * scale, diffusion * scale

    def region(self, layer):
        index = self.layout.find_layer(*self.rules.layer(layer))
        if index is None:
            return kdb.Region()
        return kdb.Region(self.top.begin_shapes_rec(index))

    def pin_shapes(self, layer):
        """Shapes that may name pins: a block's pins are labelled in its top cell alone."""
        index = self.layout.find_layer(*self.rules.layer(layer))
        if index is None:
            return None
        return self.top.shapes(index) if self.block else self.top.begin_shapes_rec(index)

    def texts(self, layer):
        shapes = self.pin_shapes(layer)
        return [] if shapes is None else list(kdb.Texts(shapes).each())

    def pin_region(self, layer):
        shapes = self.pin_shapes(layer)
        return kdb.Region() if shapes is None else kdb.Region(shapes)

    def where(self, point):
        return f"({self.um(point.x)}, {self.um(point.y)})"

    def um(self, value):
        microns = value * self.dbu
        rounded = round(microns, 3)
        if abs(rounded - microns) > 1e-9:
            raise InputError(f"{self.name}: coordinate {microns} um is off the 0.001 um grid")
        text = f"{rounded:.3f}".rstrip("0").rstrip(".")
        return "0" if text in ("", "-0") else text

    # --------------------------------------------------------------------------
    # Boundary
    # --------------------------------------------------------------------------

    def read_boundary(self):
        boundary = self.region("prBoundary").merged()
        if boundary.is_empty():
            raise InputError(f"{self.name}: no prBoundary shape, so the cell has no size")
        if boundary.count() != 1 or not boundary[0].is_box():
            raise InputError(f"{self.name}: prBoundary is not a single rectangle")
        box = boundary.bbox()
        if box.left != 0 or box.bottom != 0:
            raise InputError(f"{self.name}: prBoundary starts at {self.where(box.p1)}, not at 0 0")
        self.width = box.right * self.dbu
        sites = self.width / self.site_width
        if abs(sites - round(sites)) > 1e-6:
            raise InputError(f"{self.name}: width {self.um(box.right)} um is not a whole "
                             f"number of {self.site_width} um sites")
        if abs(box.top * self.dbu - self.height) > 1e-6:
            raise InputError(f"{self.name}: height {self.um(box.top)} um differs from the "
                             f"slice height {self.height} um")
        self.size = (self.um(box.right), self.um(box.top))

    # --------------------------------------------------------------------------
    # Metal and labels
    # --------------------------------------------------------------------------

    def read_metal(self, layer):
        shapes = list(self.region(layer).merged().each())
        pin_rects = list(self.pin_region(f"{layer}.pin").each())
        owners = [set() for _ in shapes]
        claimed = set()

        for text in self.texts(f"{layer}.text"):
            name = text.string
            point = text.trans.disp.to_p()
            under = [pin for pin in pin_rects if pin.inside(point)]
            if under:
                touched = kdb.Region()
                for pin in under:
                    touched.insert(pin)
                hits = [index for index, shape in enumerate(shapes)
                        if not kdb.Region(shape).interacting(touched).is_empty()]
            else:
                hits = [index for index, shape in enumerate(shapes) if shape.inside(point)]
            if not hits:
                raise InputError(f"{self.name}: label {name} at {self.where(point)} "
                                 f"sits on no {layer}")
            for index in hits:
                owners[index].add(name)
            if under:
                self.pins.setdefault(name, {}).setdefault(layer, set()).update(hits)
                claimed.update(hits)

        for index, names in enumerate(owners):
            if len(names) > 1:
                where = self.where(shapes[index].bbox().p1)
                raise InputError(f"{self.name}: labels {' and '.join(sorted(names))} "
                                 f"sit on one {layer} shape at {where}")

        for name, layers in self.pins.items():
            if layer in layers:
                layers[layer] = [shapes[index] for index in sorted(layers[layer])]
        self.obstruction[layer] = [shape for index, shape in enumerate(shapes)
                                   if index not in claimed]

    # --------------------------------------------------------------------------
    # Geometry lines
    # --------------------------------------------------------------------------

    def geometry(self, polygons, indent):
        """RECT lines, or POLYGON for a piece that is not a rectangle, in a fixed order."""
        pieces = []
        for polygon in polygons:
            pieces.extend(polygon.decompose_convex(kdb.Polygon.PO_any))
        pieces.sort(key=lambda piece: (piece.bbox().bottom, piece.bbox().left,
                                       piece.bbox().top, piece.bbox().right))
        lines = []
        for piece in pieces:
            if piece.is_box():
                box = piece.bbox()
                corners = (box.left, box.bottom, box.right, box.top)
                lines.append(f"{indent}RECT {' '.join(self.um(value) for value in corners)} ;")
            else:
                points = " ".join(f"{self.um(point.x)} {self.um(point.y)}"
                                  for point in piece.each_point_hull())
                lines.append(f"{indent}POLYGON {points} ;")
        return lines


# ------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------

def pin_lines(abstract, name, direction):
    lines = [f"  PIN {name}"]
    if direction is not None:
        lines.append(f"    DIRECTION {direction} ;")
    if name in SUPPLIES:
        lines += [f"    USE {SUPPLIES[name]} ;", "    SHAPE ABUTMENT ;"]
    elif name.rstrip("0123456789") in CLOCKS and direction == "INPUT":
        lines.append("    USE CLOCK ;")
    else:
        lines.append("    USE SIGNAL ;")
    if name not in SUPPLIES:
        lines += antenna_lines(abstract, name, direction)
    lines.append("    PORT")
    for layer in METALS:
        polygons = abstract.pins[name].get(layer)
        if polygons:
            lines.append(f"      LAYER {layer} ;")
            lines += abstract.geometry(polygons, "        ")
    lines += ["    END", f"  END {name}"]
    return lines


def area(value):
    """An area in um2 as the kit's LEF writes it, four decimals at most."""
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text or "0"


def antenna_lines(abstract, name, direction):
    """ANTENNAGATEAREA where an input reaches gates, ANTENNADIFFAREA where a pin reaches
    diffusion, in the kit's order and indentation; an output carries its diffusion only."""
    gate, diffusion = abstract.antenna(name)
    layer = "Metal1" if abstract.pins[name].get("Metal1") else "Metal2"
    if direction == "OUTPUT":
        if round(diffusion, 4) <= 0:
            raise InputError(f"{abstract.name}: output {name} reaches no diffusion")
        gate = 0.0
    if round(gate, 4) <= 0 and round(diffusion, 4) <= 0:
        raise InputError(f"{abstract.name}: pin {name} reaches no gate and no diffusion, "
                         f"so it has no antenna figure")
    lines = []
    if round(diffusion, 4) > 0:
        lines.append(f"    ANTENNADIFFAREA {area(diffusion)} LAYER {layer} ;")
    if round(gate, 4) > 0:
        lines += [f"    ANTENNAMODEL {OXIDE} ;",
                  f"      ANTENNAGATEAREA {area(gate)} LAYER {layer} ;"]
    return lines


def write_lef(gds_path, lef_path, rules, pitch_path, schematic=None, lef_class="CORE"):
    """Write the LEF MACRO of the one cell in gds_path; return lef_path. A BLOCK takes
    its pins from labels in its top cell, and stands on no site."""
    block = lef_class == "BLOCK"
    abstract = Abstract(gds_path, rules, pitch_path, block=block)
    name = abstract.name

    # Pin directions
    if schematic is None:
        directions = {pin: "INOUT" for pin in abstract.pins if pin in SUPPLIES}
        order = sorted(abstract.pins)
    else:
        directions = read_pininfo(schematic, name)
        for pin in sorted(abstract.pins):
            if pin not in directions:
                raise InputError(f"{name}: pin {pin} is missing from the PININFO "
                                 f"of {Path(schematic).name}")
        unplaced = [pin for pin in directions if pin not in abstract.pins]
        if unplaced:
            raise InputError(f"{name}: PININFO pin {', '.join(unplaced)} has no pin "
                             f"label in {abstract.gds_name}")
        order = list(directions)

    # Macro
    lines = [
        f"# {name}: generated by wilqa build from {abstract.gds_name}",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        f"  CLASS {lef_class} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {abstract.size[0]} BY {abstract.size[1]} ;",
        "  SYMMETRY X Y ;",
    ] + ([] if block else [f"  SITE {abstract.site} ;"])
    for pin in order:
        lines += pin_lines(abstract, pin, directions.get(pin))

    # Obstruction
    if any(abstract.obstruction.values()):
        lines.append("  OBS")
        for layer in METALS:
            if abstract.obstruction[layer]:
                lines.append(f"    LAYER {layer} ;")
                lines += abstract.geometry(abstract.obstruction[layer], "      ")
        lines.append("  END")

    lines += [f"END {name}", "", "END LIBRARY", ""]
    lef_path = Path(lef_path)
    lef_path.write_text("\n".join(lines))
    return lef_path
