# ==============================================================================
# layout.py : glatp_1 drawn from the rule table
# ==============================================================================
#
# Metal2: the router joins a net with a horizontal Metal1 bar where one fits,
# and takes a horizontal Metal2 track where none does, because the contact
# columns of the NMOS and PMOS rows leave Metal1 room across the cell only in
# the lane between them. Every pin keeps a Via1 window on one column that no
# Metal2 and no other net's pad enters (WINDOWS).

from wilqa.draw import Gate, Slot
from wilqa.draw.cell import draw_routed

NAME = "glatp_1"
SITES = 22
PINS = ("D", "CK", "Q")
WINDOWS = {"D": ("top", 1), "CK": ("bottom", 0), "Q": ("bottom", 0)}
LABELS = ("ckg", "ckg_n", "s")

# The compare network is a cycle in both NMOS and PMOS, so it is cut at gn2 (NMOS) and
# ckg_n (PMOS), whose two ends are joined in metal; the CK device stands alone.
STRIPS = [
    [Slot("Q", "Q"), Gate("s", "s", "low"), Slot("VSS", "VDD"), Gate("Q", "Q"),
     Gate("ckg_n", "ckg"), Slot("s", "s"), Gate("ckg", "ckg_n"), Slot("dn", "dn"),
     Gate("D", "D", "low"), Slot("VSS", "VDD")],
    [Slot("ckg", "ckg"), Gate("ckg_n", "ckg_n"), Slot("VSS", "VDD"), Gate("Q", "Q", "low"),
     Slot("qb", "qb")],
    [Slot("gn2", "ckg_n"), Gate("qb", "qb"), Slot("VSS", "gp1"), Gate("Q", "Q"),
     Slot("gn3", "VDD"), Gate("dn", "dn"), Slot("gn1", "gp1"), Gate("D", "D"),
     Slot("gn2", "ckg_n")],
    [Slot("ckg_n", "ckg_n"), Gate("CK", "CK", "low"), Slot("gn1", "VDD")],
]


def draw(rules, pitch):
    return draw_routed(NAME, SITES, STRIPS, rules, pitch, PINS, LABELS, windows=WINDOWS,
                       long_pins=False)
