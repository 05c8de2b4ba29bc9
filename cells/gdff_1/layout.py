# ==============================================================================
# layout.py : gdff_1 drawn from the rule table
# ==============================================================================
#
# Metal2: the router joins a net with a horizontal Metal1 bar where one fits,
# and takes a horizontal Metal2 track where none does, because the contact
# columns of the NMOS and PMOS rows leave Metal1 room across the cell only in
# the lane between them. Every pin keeps a Via1 window on one column that no
# Metal2 and no other net's pad enters (WINDOWS).

from wilqa.draw import Gate, Slot
from wilqa.draw.cell import draw_routed

NAME = "gdff_1"
SITES = 44
PINS = ("D", "CK", "Q")
LABELS = ("ckgm", "ckgm_n", "ckgs", "ckgs_n", "m", "s")

# Each compare is drawn as a cycle cut at one node, whose slots are joined in metal, with
# its CK device in a strip of its own: gmp2 in the master, gsp1 in the slave. The master
# is drawn left of the two CK strips and the slave right of them, so that D and Q have
# their pin windows near the cell edges and only m2, mb and ckgs_n pass the CK window.
STRIPS = [
    # Data and master clock inverters
    [Slot("dn", "dn"), Gate("D", "D", "low"), Slot("VSS", "VDD"), Gate("ckgm_n", "ckgm_n"),
     Slot("ckgm", "ckgm")],
    # Master latch
    [Slot("D", "D"), Gate("ckgm_n", "ckgm"), Slot("m", "m"), Gate("ckgm", "ckgm_n"),
     Gate("mb", "mb"), Slot("VSS", "VDD"), Gate("m", "m"), Slot("mb", "mb")],
    # Master compare
    [Slot("VSS", "gmp2"), Gate("mb", "mb"), Slot(None, "ckgm_n"), Gate("dn", "dn"),
     Slot("ckgm_n", "gmp2"), Gate("D", "D"), Slot(None, "gmp1"), Gate("m2", "m2"),
     Slot("VSS", "gmp2")],
    # CK devices of both compares
    [Slot("ckgm_n", "VDD"), Gate("CK", "CK", "low"), Slot("VSS", "gmp1")],
    [Slot("ckgs_n", "ckgs_n"), Gate("CK", "CK", "low"), Slot("gsn1", "VDD")],
    # Slave compare
    [Slot("VSS", "gsp1"), Gate("Q", "Q"), Slot(None, "VDD"), Gate("mb", "mb"),
     Slot("gsn1", "gsp1"), Gate("m2", "m2"), Slot(None, "ckgs_n"), Gate("qb", "qb"),
     Slot("VSS", "gsp1")],
    # Storage node and output inverters
    [Slot("m2", "m2"), Gate("mb", "mb"), Slot("VSS", "VDD"), Gate("Q", "Q", "low"),
     Slot("qb", "qb")],
    # Slave clock inverter
    [Slot("VSS", "VDD"), Gate("ckgs_n", "ckgs_n"), Slot("ckgs", "ckgs")],
    # Slave latch
    [Slot("mb", "mb"), Gate("ckgs", "ckgs_n"), Slot("s", "s"), Gate("ckgs_n", "ckgs"),
     Gate("Q", "Q"), Slot("VSS", "VDD"), Gate("s", "s", "low"), Slot("Q", "Q")],
]

# Pin windows and search settings, chosen by trying strip orders, windows and track orders
# until the search completed within its budget, keeping the one with the least Metal2
WINDOWS = {"D": ("top", 0), "CK": ("top", 1), "Q": ("bottom", 3)}
SPLIT   = ("dn", "gmp1", "m", "s", "ckgm", "ckgm_n", "ckgs", "ckgs_n")
TRACKS  = (1.03, 2.74, 1.92, 0.62, 2.33, 1.44, 3.15)


def draw(rules, pitch):
    return draw_routed(NAME, SITES, STRIPS, rules, pitch, PINS, LABELS, windows=WINDOWS,
                       nodes=500, dynamic=True, spread_limit=6, split=SPLIT, tracks=TRACKS,
                       look=3)
