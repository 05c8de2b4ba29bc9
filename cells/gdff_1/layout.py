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


# NMOS and PMOS width of each device in um, from the sizing study
SIZES = {
    "dn":   (0.42, 0.64),
    "ckgm": (0.42, 0.64),
    "tgm":  (0.42, 0.42),
    "fbm2": (0.15, 0.15),
    "fbm1": (0.15, 0.15),
    "mb":   (0.42, 0.64),
    "gm5":  (0.42, 0.64),
    "gm4":  (0.42, 0.64),
    "gm2":  (0.42, 0.64),
    "gm3":  (0.42, 0.64),
    "gm1":  (0.42, 0.64),
    "gs1":  (0.42, 0.64),
    "gs5":  (0.42, 0.64),
    "gs4":  (0.42, 0.64),
    "gs2":  (0.42, 0.64),
    "gs3":  (0.42, 0.64),
    "m2":   (0.42, 0.64),
    "qb":   (0.30, 0.45),
    "ckgs": (0.42, 0.64),
    "tgs":  (0.42, 0.42),
    "fbs2": (0.15, 0.15),
    "fbs1": (0.15, 0.15),
    "q":    (0.74, 1.12),
}

# Each compare is drawn as a cycle cut at one node, whose slots are joined in metal, with
# its CK device in a strip of its own: gmp2 in the master, gsp1 in the slave. The master
# is drawn left of the two CK strips and the slave right of them, so that D and Q have
# their pin windows near the cell edges and only m2, mb and ckgs_n pass the CK window.
STRIPS = [
    # Data and master clock inverters
    [Slot("dn", "dn"), Gate("D", "D", "low", device="dn"), Slot("VSS", "VDD"),
     Gate("ckgm_n", "ckgm_n", device="ckgm"), Slot("ckgm", "ckgm")],
    # Master latch
    [Slot("D", "D"), Gate("ckgm_n", "ckgm", device="tgm"), Slot("m", "m"),
     Gate("ckgm", "ckgm_n", device="fbm2"), Gate("mb", "mb", device="fbm1"), Slot("VSS", "VDD"),
     Gate("m", "m", device="mb"), Slot("mb", "mb")],
    # Master compare
    [Slot("VSS", "gmp2"), Gate("mb", "mb", device="gm5"), Slot(None, "ckgm_n"),
     Gate("dn", "dn", device="gm4"), Slot("ckgm_n", "gmp2"), Gate("D", "D", device="gm2"),
     Slot(None, "gmp1"), Gate("m2", "m2", device="gm3"), Slot("VSS", "gmp2")],
    # CK devices of both compares
    [Slot("ckgm_n", "VDD"), Gate("CK", "CK", "low", device="gm1"), Slot("VSS", "gmp1")],
    [Slot("ckgs_n", "ckgs_n"), Gate("CK", "CK", "low", device="gs1"), Slot("gsn1", "VDD")],
    # Slave compare
    [Slot("VSS", "gsp1"), Gate("Q", "Q", device="gs5"), Slot(None, "VDD"),
     Gate("mb", "mb", device="gs4"), Slot("gsn1", "gsp1"), Gate("m2", "m2", device="gs2"),
     Slot(None, "ckgs_n"), Gate("qb", "qb", device="gs3"), Slot("VSS", "gsp1")],
    # Storage node and output inverters
    [Slot("m2", "m2"), Gate("mb", "mb", device="m2"), Slot("VSS", "VDD"),
     Gate("Q", "Q", "low", device="qb"), Slot("qb", "qb")],
    # Slave clock inverter
    [Slot("VSS", "VDD"), Gate("ckgs_n", "ckgs_n", device="ckgs"), Slot("ckgs", "ckgs")],
    # Slave latch
    [Slot("mb", "mb"), Gate("ckgs", "ckgs_n", device="tgs"), Slot("s", "s"),
     Gate("ckgs_n", "ckgs", device="fbs2"), Gate("Q", "Q", device="fbs1"), Slot("VSS", "VDD"),
     Gate("s", "s", "low", device="q"), Slot("Q", "Q")],
]

# Pin windows and search settings, chosen by trying strip orders, windows and track orders
# until the search completed within its budget, keeping the one with the least Metal2
WINDOWS = {"D": ("top", 0), "CK": ("top", 1), "Q": ("bottom", 3)}
SPLIT   = ("dn", "gmp1", "m", "s", "ckgm", "ckgm_n", "ckgs", "ckgs_n")
TRACKS  = (1.03, 2.74, 1.92, 0.62, 2.33, 1.44, 3.15)


def draw(rules, pitch):
    return draw_routed(NAME, SITES, STRIPS, rules, pitch, PINS, LABELS, windows=WINDOWS,
                       sizes=SIZES, nodes=500, dynamic=True, spread_limit=6, split=SPLIT, tracks=TRACKS,
                       look=3)
