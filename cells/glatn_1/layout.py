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

# The compare network is a cycle in PMOS, so it is cut at gp2, whose three slots are
# joined in metal; the CK device stands alone and meets the compare on gp1 and ckg_n.
STRIPS = [
    [Slot("Q", "Q"), Gate("s", "s", "low"), Slot("VSS", "VDD"), Gate("Q", "Q"),
     Gate("ckg", "ckg_n"), Slot("s", "s"), Gate("ckg_n", "ckg"), Slot("dn", "dn"),
     Gate("D", "D", "low"), Slot("VSS", "VDD")],
    [Slot("ckg", "ckg"), Gate("ckg_n", "ckg_n"), Slot("VSS", "VDD"), Gate("Q", "Q", "low"),
     Slot("qb", "qb")],
    [Slot("VSS", "gp2"), Gate("qb", "qb"), Slot(None, "ckg_n"), Gate("dn", "dn"),
     Slot("ckg_n", "gp2"), Gate("D", "D"), Slot(None, "gp1"), Gate("Q", "Q"),
     Slot("VSS", "gp2")],
    [Slot("ckg_n", "VDD"), Gate("CK", "CK", "low"), Slot("VSS", "gp1")],
]


def draw(rules, pitch):
    return draw_routed(NAME, SITES, STRIPS, rules, pitch, PINS, LABELS, windows=WINDOWS,
                       dynamic=True, avoid=PINS)
