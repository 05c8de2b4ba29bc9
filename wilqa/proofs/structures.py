# ==============================================================================
# structures.py : rule-proof structures at and past each rule's limit
# ==============================================================================

from dataclasses import dataclass, field

# Every structure is drawn with its rule's distance running along x. The copy that
# the rule reads along y is the same drawing mirrored about the diagonal, so each
# drawing below states the x form only.

GRID_STEPS = {"below": -1, "above": 1, "at": 0}


@dataclass
class Sketch:
    """Rectangles on the kit's layers, in um, before placement."""

    cont: float
    via: float
    shapes: list = field(default_factory=list)

    def rect(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def transposed(self):
        return Sketch(self.cont, self.via,
                      [(layer, y0, x0, y1, x1) for layer, x0, y0, x1, y1 in self.shapes])

    def bbox(self):
        return (min(shape[1] for shape in self.shapes), min(shape[2] for shape in self.shapes),
                max(shape[3] for shape in self.shapes), max(shape[4] for shape in self.shapes))


# ------------------------------------------------------------------------------
# Supporting shapes
# ------------------------------------------------------------------------------

TIE = 0.36        # tie Activ, square, above pSD.g's abutted-tie area
TIE_CONT = 0.10   # Activ enclosure of the tie's Cont
METAL = 0.32      # Metal1 square over one Cont, above M1.d


def contact(sketch, x, y):
    """A Cont with its lower left at (x, y) and a Metal1 square centred on it."""
    size = sketch.cont
    sketch.rect("Cont", x, y, x + size, y + size)
    sketch.rect("Metal1", x - 0.08, y - 0.08, x + size + 0.08, y + size + 0.08)


def ptap(sketch, x, y):
    """A substrate tie (P+ Activ in PWell) with its Activ's lower left at (x, y)."""
    sketch.rect("Activ", x, y, x + TIE, y + TIE)
    sketch.rect("pSD", x - 0.10, y - 0.10, x + TIE + 0.10, y + TIE + 0.10)
    contact(sketch, x + TIE_CONT, y + TIE_CONT)


def ntie(sketch, x, y, height=TIE):
    """An NWell tie (N+ Activ); the caller draws the NWell around it."""
    sketch.rect("Activ", x, y, x + TIE, y + height)
    contact(sketch, x + TIE_CONT, y + (height - sketch.cont) / 2)


def pair(sketch, layer, width, height, gap):
    """Two rectangles side by side in x, gap apart."""
    sketch.rect(layer, 0, 0, width, height)
    sketch.rect(layer, width + gap, 0, 2 * width + gap, height)


def nmos(sketch, left, length=0.13, right=0.30, width=0.50, endcap=0.18):
    """An NFET with a vertical GatPoly: S/D extensions left and right of the gate."""
    sketch.rect("Activ", 0, 0, left + length + right, width)
    sketch.rect("GatPoly", left, -endcap, left + length, width + endcap)


def nmos_across(sketch, width=0.50, below=0.30, length=0.13, above=0.30, left=0.18, right=0.18):
    """An NFET with a horizontal GatPoly, so the gate width runs along x."""
    sketch.rect("Activ", 0, 0, width, below + length + above)
    sketch.rect("GatPoly", -left, below, width + right, below + length)


# ------------------------------------------------------------------------------
# NWell
# ------------------------------------------------------------------------------

def nw_a(sketch, value):
    sketch.rect("NWell", 0, 0, value, 3.0)


def nw_b(sketch, value):
    # A notch in one NWell, so both sides are one net as the rule asks
    sketch.rect("NWell", 0, 0, 2.0 + value, 1.0)
    sketch.rect("NWell", 0, 0, 1.0, 3.0)
    sketch.rect("NWell", 1.0 + value, 0, 2.0 + value, 3.0)


def nw_c(sketch, value):
    sketch.rect("NWell", 0, 0, 3.0, 1.5)
    sketch.rect("Activ", value, 0.5, value + 0.5, 1.0)
    sketch.rect("pSD", value - 0.18, 0.32, value + 0.68, 1.18)
    ntie(sketch, 2.0, 0.57)


def nw_d(sketch, value):
    sketch.rect("NWell", 0, 0, 1.0, 1.5)
    sketch.rect("Activ", 1.0 + value, 0.5, 1.5 + value, 1.0)
    ptap(sketch, 3.0, 0.57)


def nw_e(sketch, value):
    sketch.rect("NWell", 0, 0, value + TIE + 0.6, 1.36)
    ntie(sketch, value, 0.5)


def nw_f(sketch, value):
    sketch.rect("NWell", 0, 0, 1.0, 1.5)
    ptap(sketch, 1.0 + value, 0.57)


# ------------------------------------------------------------------------------
# Activ and GatPoly
# ------------------------------------------------------------------------------

def act_a(sketch, value):
    sketch.rect("Activ", 0, 0, value, 2.0)
    ptap(sketch, 1.5, 0.8)


def act_b(sketch, value):
    pair(sketch, "Activ", 0.5, 1.0, value)
    ptap(sketch, 2.5, 0.3)


def act_c(sketch, value):
    nmos(sketch, left=value)
    ptap(sketch, 2.0, 0.07)


def act_d(sketch, width, length):
    sketch.rect("Activ", 0, 0, width, length)
    ptap(sketch, 1.5, 0.0)


def gat_a(sketch, value):
    sketch.rect("GatPoly", 0, 0, value, 2.0)


def gat_b(sketch, value):
    pair(sketch, "GatPoly", 0.2, 1.0, value)


def gat_c(sketch, value):
    nmos_across(sketch, left=value, right=0.30)
    ptap(sketch, 2.0, 0.19)


def gat_d(sketch, value):
    sketch.rect("Activ", 0, 0, 0.5, 1.0)
    sketch.rect("GatPoly", 0.5 + value, 0, 0.7 + value, 1.0)
    ptap(sketch, 2.0, 0.3)


def gat_e(sketch, width, length):
    sketch.rect("GatPoly", 0, 0, width, length)


# ------------------------------------------------------------------------------
# pSD
# ------------------------------------------------------------------------------

def psd_a(sketch, value):
    sketch.rect("pSD", 0, 0, value, 2.0)


def psd_b(sketch, value):
    pair(sketch, "pSD", 1.0, 1.0, value)


def psd_c(sketch, value):
    sketch.rect("NWell", 0, 0, 3.0, 1.6)
    sketch.rect("Activ", 0.6, 0.55, 1.1, 1.05)
    sketch.rect("pSD", 0.6 - value, 0.25, 1.4, 1.35)
    ntie(sketch, 2.2, 0.62)


def psd_c1(sketch, value):
    sketch.rect("Activ", 0, 0, 0.5, 0.5)
    sketch.rect("pSD", -value, -0.1, 0.6, 0.6)


def psd_d(sketch, value):
    sketch.rect("Activ", 0, 0, 0.5, 0.5)
    sketch.rect("pSD", -0.1, -0.1, 0.6, 0.6)
    sketch.rect("Activ", 0.6 + value, 0, 1.1 + value, 0.5)


def psd_d1(sketch, value):
    sketch.rect("NWell", 0, 0, 3.0, 1.6)
    sketch.rect("Activ", 0.6, 0.55, 1.1, 1.05)
    sketch.rect("pSD", 0.3, 0.25, 1.4, 1.35)
    ntie(sketch, 1.4 + value, 0.62)


def psd_i(sketch, value):
    # A PFET whose gate width runs along x, so the gate's left edge is the Activ edge
    sketch.rect("NWell", -0.8, -0.5, 2.5, 1.3)
    nmos_across(sketch)
    sketch.rect("pSD", -value, -0.3, 0.8, 1.03)
    ntie(sketch, 1.6, 0.2)


def psd_j(sketch, value):
    nmos_across(sketch)
    sketch.rect("pSD", 0.5 + value, 0.085, 1.06 + value, 0.645)
    sketch.rect("Activ", 0.6 + value, 0.185, 0.96 + value, 0.545)


def psd_k(sketch, width, length):
    sketch.rect("pSD", 0, 0, width, length)


# ------------------------------------------------------------------------------
# Cont
# ------------------------------------------------------------------------------

def p_activ(sketch, x1, y1):
    """P+ Activ in PWell from the origin to (x1, y1), a substrate tie."""
    sketch.rect("Activ", 0, 0, x1, y1)
    sketch.rect("pSD", -0.1, -0.1, x1 + 0.1, y1 + 0.1)


def cnt_a(sketch, width, height):
    p_activ(sketch, 0.5, 0.5)
    sketch.rect("Cont", 0.17, 0.17, 0.17 + width, 0.17 + height)
    sketch.rect("Metal1", 0.09, 0.09, 0.25 + sketch.cont, 0.25 + sketch.cont)


def cnt_b(sketch, value):
    size = sketch.cont
    p_activ(sketch, 0.34 + 2 * size + value, 0.5)
    sketch.rect("Cont", 0.17, 0.17, 0.17 + size, 0.17 + size)
    sketch.rect("Cont", 0.17 + size + value, 0.17, 0.17 + 2 * size + value, 0.17 + size)
    sketch.rect("Metal1", 0.09, 0.09, 0.25 + 2 * size + value, 0.25 + size)


def cnt_c(sketch, value):
    p_activ(sketch, 0.6, 0.5)
    contact(sketch, value, 0.17)


def cnt_d(sketch, value):
    sketch.rect("GatPoly", 0, 0, value + sketch.cont + 0.12, 0.40)
    contact(sketch, value, 0.12)


def cnt_e(sketch, value):
    # A gate 0.30 long, so its Cont keeps Cnt.d without a pad near the Activ
    nmos_across(sketch, below=0.30, length=0.30, above=0.30, right=value + sketch.cont + 0.07)
    contact(sketch, 0.5 + value, 0.37)
    ptap(sketch, -2.0, 0.27)


def cnt_f(sketch, value):
    nmos(sketch, left=0.10 + sketch.cont + value)
    contact(sketch, 0.10, 0.17)
    ptap(sketch, 2.5, 0.07)


# ------------------------------------------------------------------------------
# Metal1 and Via1
# ------------------------------------------------------------------------------

def m1_a(sketch, value):
    sketch.rect("Metal1", 0, 0, value, 2.0)


def m1_b(sketch, value):
    pair(sketch, "Metal1", 0.5, 1.0, value)


def m1_c(sketch, value):
    size = sketch.cont
    p_activ(sketch, 0.72, 0.5)
    sketch.rect("Cont", 0.17, 0.17, 0.17 + size, 0.17 + size)
    sketch.rect("Metal1", 0.17 - value, 0.09, 0.55, 0.25 + size)


def m1_c1(sketch, value):
    size = sketch.cont
    p_activ(sketch, 0.9, 0.5)
    sketch.rect("Cont", 0.17, 0.17, 0.17 + size, 0.17 + size)
    sketch.rect("Metal1", 0.17 - value, 0.17, 0.83, 0.17 + size)


def m1_d(sketch, width, length):
    sketch.rect("Metal1", 0, 0, width, length)


def via(sketch, x, y, width=None, height=None):
    sketch.rect("Via1", x, y, x + (width or sketch.via), y + (height or sketch.via))


def v1_a(sketch, width, height):
    sketch.rect("Metal1", 0, 0, 0.2 + sketch.via, 0.2 + sketch.via)
    sketch.rect("Metal2", 0, 0, 0.2 + sketch.via, 0.2 + sketch.via)
    via(sketch, 0.1, 0.1, width, height)


def v1_b(sketch, value):
    size = sketch.via
    sketch.rect("Metal1", 0, 0, 0.2 + 2 * size + value, 0.2 + size)
    sketch.rect("Metal2", 0, 0, 0.2 + 2 * size + value, 0.2 + size)
    via(sketch, 0.1, 0.1)
    via(sketch, 0.1 + size + value, 0.1)


def v1_c(sketch, value):
    size = sketch.via
    sketch.rect("Metal1", 0, 0, value + size + 0.5, 0.2 + size)
    sketch.rect("Metal2", value - 0.1, 0, value + size + 0.1, 0.2 + size)
    via(sketch, value, 0.1)


def v1_c1(sketch, value):
    size = sketch.via
    sketch.rect("Metal1", 0, 0, value + size + 0.5, size + 0.02)
    sketch.rect("Metal2", value - 0.1, -0.09, value + size + 0.1, size + 0.11)
    via(sketch, value, 0.01)


def m2_a(sketch, value):
    sketch.rect("Metal2", 0, 0, value, 2.0)


def m2_b(sketch, value):
    pair(sketch, "Metal2", 0.5, 1.0, value)


def m2_c(sketch, value):
    size = sketch.via
    sketch.rect("Metal2", 0, 0, value + size + 0.5, 0.2 + size)
    sketch.rect("Metal1", value - 0.1, 0, value + size + 0.1, 0.2 + size)
    via(sketch, value, 0.1)


def m2_c1(sketch, value):
    size = sketch.via
    sketch.rect("Metal2", 0, 0, value + size + 0.5, size + 0.01)
    sketch.rect("Metal1", value - 0.1, -0.095, value + size + 0.1, size + 0.105)
    via(sketch, value, 0.005)


def m2_d(sketch, width, length):
    sketch.rect("Metal2", 0, 0, width, length)


# ------------------------------------------------------------------------------
# Latch-up
# ------------------------------------------------------------------------------

def lu_a(sketch, value):
    # The P+ Activ's far edge is value from the tie, and it lies within the tie's
    # height, so the deck's stepwise growth of the tie meets it square on
    end = 0.86 + value
    sketch.rect("NWell", 0, 0, end + 0.5, 1.36)
    ntie(sketch, 0.5, 0.4, height=0.56)
    sketch.rect("Activ", end - 0.5, 0.5, end, 0.86)
    sketch.rect("pSD", end - 0.68, 0.32, end + 0.18, 1.04)


def lu_b(sketch, value):
    sketch.rect("Activ", 0, 0, TIE, 0.56)
    sketch.rect("pSD", -0.1, -0.1, TIE + 0.1, 0.66)
    contact(sketch, TIE_CONT, 0.2)
    sketch.rect("Activ", TIE + value, 0.1, TIE + value + 0.5, 0.46)


# ------------------------------------------------------------------------------
# Proof table
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Proof:
    """How one rule is drawn: its bound, the sides it bounds and the axes it reads."""

    rule: str
    draw: object
    bound: str                   # "min", "max" or "exact"
    axes: tuple = ("x", "y")     # () for an area, which has no direction
    base: float = None           # area rules: the side length that meets the limit
    square: bool = False         # exact widths of square cuts, drawn in x, y and both
    about: str = ""


PROOFS = [
    Proof("NW.a", nw_a, "min", about="NWell width"),
    Proof("NW.b", nw_b, "min", about="notch in one NWell"),
    Proof("NW.c", nw_c, "min", about="NWell enclosure of P+ Activ"),
    Proof("NW.d", nw_d, "min", about="NWell space to N+ Activ"),
    Proof("NW.e", nw_e, "min", about="NWell enclosure of an NWell tie"),
    Proof("NW.f", nw_f, "min", about="NWell space to a substrate tie"),
    Proof("Act.a", act_a, "min", about="Activ width"),
    Proof("Act.b", act_b, "min", about="Activ space"),
    Proof("Act.c", act_c, "min", about="source extension of an NFET"),
    Proof("Act.d", act_d, "min", axes=(), base=0.4, about="Activ area"),
    Proof("Gat.a", gat_a, "min", about="GatPoly width"),
    Proof("Gat.b", gat_b, "min", about="GatPoly space"),
    Proof("Gat.c", gat_c, "min", about="GatPoly endcap of an NFET"),
    Proof("Gat.d", gat_d, "min", about="GatPoly space to Activ"),
    Proof("Gat.e", gat_e, "min", axes=(), base=0.6, about="GatPoly area"),
    Proof("pSD.a", psd_a, "min", about="pSD width"),
    Proof("pSD.b", psd_b, "min", about="pSD space"),
    Proof("pSD.c", psd_c, "min", about="pSD enclosure of P+ Activ in NWell"),
    Proof("pSD.c1", psd_c1, "min", about="pSD enclosure of a substrate tie"),
    Proof("pSD.d", psd_d, "min", about="pSD space to N+ Activ"),
    Proof("pSD.d1", psd_d1, "min", about="pSD space to an NWell tie"),
    Proof("pSD.i", psd_i, "min", about="pSD enclosure of a PFET gate along its width"),
    Proof("pSD.j", psd_j, "min", about="pSD space to an NFET gate along its width"),
    Proof("pSD.k", psd_k, "min", axes=(), base=0.5, about="pSD area"),
    Proof("Cnt.a", cnt_a, "exact", square=True, about="Cont size"),
    Proof("Cnt.b", cnt_b, "min", about="Cont space"),
    Proof("Cnt.c", cnt_c, "min", about="Activ enclosure of Cont"),
    Proof("Cnt.d", cnt_d, "min", about="GatPoly enclosure of Cont"),
    Proof("Cnt.e", cnt_e, "min", about="gate Cont space to Activ"),
    Proof("Cnt.f", cnt_f, "min", about="source Cont space to GatPoly"),
    Proof("M1.a", m1_a, "min", about="Metal1 width"),
    Proof("M1.b", m1_b, "min", about="Metal1 space"),
    Proof("M1.c", m1_c, "min", about="Metal1 enclosure of Cont"),
    Proof("M1.c1", m1_c1, "min", about="Metal1 endcap over Cont"),
    Proof("M1.d", m1_d, "min", axes=(), base=0.3, about="Metal1 area"),
    Proof("V1.a", v1_a, "exact", square=True, about="Via1 size"),
    Proof("V1.b", v1_b, "min", about="Via1 space"),
    Proof("V1.c", v1_c, "min", about="Metal1 enclosure of Via1"),
    Proof("V1.c1", v1_c1, "min", about="Metal1 endcap over Via1"),
    Proof("M2.a", m2_a, "min", about="Metal2 width"),
    Proof("M2.b", m2_b, "min", about="Metal2 space"),
    Proof("M2.c", m2_c, "min", about="Metal2 enclosure of Via1"),
    Proof("M2.c1", m2_c1, "min", about="Metal2 endcap over Via1"),
    Proof("M2.d", m2_d, "min", axes=(), base=0.4, about="Metal2 area"),
    Proof("LU.a", lu_a, "max", about="P+ Activ far edge to an NWell tie"),
    Proof("LU.b", lu_b, "max", about="N+ Activ to a substrate tie"),
]

SIDES = {"min": ("below",), "max": ("above",), "exact": ("below", "above")}


@dataclass(frozen=True)
class Structure:
    """One drawn structure: clean at the limit, or damaged one grid step past it."""

    name: str         # cell name in the GDS
    rule: str
    side: str         # "at", "below" or "above"
    axis: str         # "x", "y", "xy" or "" for an area
    value: float      # the drawn distance, or the area for an area rule
    sketch: Sketch
    about: str = ""

    @property
    def clean(self):
        return self.side == "at"

    @property
    def label(self):
        return f"{self.side}_{self.axis}" if self.axis else self.side


def cell_name(rule, side, axis):
    parts = [rule.replace(".", "_"), side] + ([axis] if axis else [])
    return "_".join(parts)


def structures(rules):
    """Every structure of the proof table, the clean ones first within each rule."""
    grid = rules.grid
    drawn = []
    for proof in PROOFS:
        limit = rules[proof.rule]
        for side in ("at",) + SIDES[proof.bound]:
            step = GRID_STEPS[side] * grid
            if proof.base is not None:
                drawn.append(area_structure(rules, proof, limit, side, step))
                continue
            value = round(limit + step, 4)
            if not proof.square:
                axes = proof.axes
            elif side == "at":
                axes = ("xy",)
            else:
                axes = ("x", "y", "xy")
            for axis in axes:
                sketch = Sketch(rules["Cnt.a"], rules["V1.a"])
                if proof.square:
                    proof.draw(sketch, value if "x" in axis else limit, value if "y" in axis else limit)
                else:
                    proof.draw(sketch, value)
                if axis == "y" and not proof.square:
                    sketch = sketch.transposed()
                drawn.append(Structure(cell_name(proof.rule, side, axis), proof.rule, side, axis,
                                       value, sketch, proof.about))
    return drawn


def area_structure(rules, proof, limit, side, step):
    """A rectangle of the limit's area, its length changed by one grid step when damaged."""
    width = round(limit / proof.base, 4)
    if abs(width * proof.base - limit) > 1e-9 or abs(round(width / rules.grid) * rules.grid - width) > 1e-9:
        raise ValueError(f"{proof.rule}: {limit} um2 is not {proof.base} um times a width on the grid")
    length = round(proof.base + step, 4)
    sketch = Sketch(rules["Cnt.a"], rules["V1.a"])
    proof.draw(sketch, width, length)
    return Structure(cell_name(proof.rule, side, ""), proof.rule, side, "", round(width * length, 6), sketch,
                     proof.about)
