# ==============================================================================
# layout.py : glatn_1 drawn from the rule table
# ==============================================================================
#
# Metal2: the router joins a net with a horizontal Metal1 bar where one fits,
# and takes a horizontal Metal2 track where none does, because the contact
# columns of the NMOS and PMOS rows leave Metal1 room across the cell only in
# the lane between them. Every pin keeps a Via1 window on one column that no
# Metal2 and no other net's pad enters (WINDOWS).

from wilqa.draw import Gate, Slot
from wilqa.draw.cell import draw_routed

NAME = "glatn_1"
SITES = 22
PINS = ("D", "CK", "Q")
WINDOWS = {"D": ("bottom", 1), "CK": ("top", 0), "Q": ("top", 0)}
LABELS = ("ckg", "ckg_n", "s")


# NMOS and PMOS width of each device in um, from the sizing study
SIZES = {
    "q":   (0.74, 1.12),
    "fb1": (0.15, 0.15),
    "fb2": (0.15, 0.15),
    "tg":  (0.42, 0.42),
    "dn":  (0.42, 0.64),
    "ckg": (0.42, 0.64),
    "qb":  (0.30, 0.45),
    "g5":  (0.42, 0.64),
    "g4":  (0.42, 0.64),
    "g2":  (0.42, 0.64),
    "g3":  (0.42, 0.64),
    "g1":  (0.42, 0.64),
}

# The compare network is a cycle in PMOS, so it is cut at gp2, whose three slots are
# joined in metal; the CK device stands alone and meets the compare on gp1 and ckg_n.
STRIPS = [
    [Slot("Q", "Q"), Gate("s", "s", "low", device="q"), Slot("VSS", "VDD"),
     Gate("Q", "Q", device="fb1"), Gate("ckg", "ckg_n", device="fb2"), Slot("s", "s"),
     Gate("ckg_n", "ckg", device="tg"), Slot("dn", "dn"), Gate("D", "D", "low", device="dn"),
     Slot("VSS", "VDD")],
    [Slot("ckg", "ckg"), Gate("ckg_n", "ckg_n", device="ckg"), Slot("VSS", "VDD"),
     Gate("Q", "Q", "low", device="qb"), Slot("qb", "qb")],
    [Slot("VSS", "gp2"), Gate("qb", "qb", device="g5"), Slot(None, "ckg_n"),
     Gate("dn", "dn", device="g4"), Slot("ckg_n", "gp2"), Gate("D", "D", device="g2"),
     Slot(None, "gp1"), Gate("Q", "Q", device="g3"), Slot("VSS", "gp2")],
    [Slot("ckg_n", "VDD"), Gate("CK", "CK", "low", device="g1"), Slot("VSS", "gp1")],
]


def draw(rules, pitch):
    return draw_routed(NAME, SITES, STRIPS, rules, pitch, PINS, LABELS, windows=WINDOWS,
                       sizes=SIZES, dynamic=True, avoid=PINS)
