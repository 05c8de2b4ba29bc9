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


# NMOS and PMOS width of each device in um, from the sizing study
SIZES = {
    "q":   (0.74, 1.12),
    "fb1": (0.15, 0.15),
    "fb2": (0.15, 0.15),
    "tg":  (0.42, 0.42),
    "dn":  (0.42, 0.64),
    "ckg": (0.42, 0.64),
    "qb":  (0.30, 0.45),
    "g3":  (0.42, 0.64),
    "g5":  (0.42, 0.64),
    "g4":  (0.42, 0.64),
    "g2":  (0.42, 0.64),
    "g1":  (0.42, 0.64),
}

# The compare network is a cycle in both NMOS and PMOS, so it is cut at gn2 (NMOS) and
# ckg_n (PMOS), whose two ends are joined in metal; the CK device stands alone.
STRIPS = [
    [Slot("Q", "Q"), Gate("s", "s", "low", device="q"), Slot("VSS", "VDD"),
     Gate("Q", "Q", device="fb1"), Gate("ckg_n", "ckg", device="fb2"), Slot("s", "s"),
     Gate("ckg", "ckg_n", device="tg"), Slot("dn", "dn"), Gate("D", "D", "low", device="dn"),
     Slot("VSS", "VDD")],
    [Slot("ckg", "ckg"), Gate("ckg_n", "ckg_n", device="ckg"), Slot("VSS", "VDD"),
     Gate("Q", "Q", "low", device="qb"), Slot("qb", "qb")],
    [Slot("gn2", "ckg_n"), Gate("qb", "qb", device="g3"), Slot("VSS", "gp1"),
     Gate("Q", "Q", device="g5"), Slot("gn3", "VDD"), Gate("dn", "dn", device="g4"),
     Slot("gn1", "gp1"), Gate("D", "D", device="g2"), Slot("gn2", "ckg_n")],
    [Slot("ckg_n", "ckg_n"), Gate("CK", "CK", "low", device="g1"), Slot("gn1", "VDD")],
]


def draw(rules, pitch):
    return draw_routed(NAME, SITES, STRIPS, rules, pitch, PINS, LABELS, windows=WINDOWS,
                       sizes=SIZES, long_pins=False)
