# ==============================================================================
# layout.py : gdff_1 drawn from the rule table
# ==============================================================================

from wilqa.draw import Gate, Slot
from wilqa.draw.cell import draw_routed

NAME = "gdff_1"
SITES = 44
PINS = ("D", "CK", "Q")
LABELS = ("ckgm", "ckgm_n", "ckgs", "ckgs_n", "m", "s")

# Each compare is drawn as a cycle cut at one node, whose slots are joined in metal, with
# its CK device in a strip of its own: gmp2 in the master, gsn1 and gsp1 in the slave.
STRIPS = [
    [Slot("dn", "dn"), Gate("D", "D", "low"), Slot("VSS", "VDD"), Gate("ckgm_n", "ckgm_n"),
     Slot("ckgm", "ckgm")],
    [Slot("D", "D"), Gate("ckgm_n", "ckgm"), Slot("m", "m"), Gate("ckgm", "ckgm_n"),
     Gate("mb", "mb"), Slot("VSS", "VDD"), Gate("m", "m"), Slot("mb", "mb")],
    [Slot("VSS", "gmp2"), Gate("m2", "m2"), Slot(None, "gmp1"), Gate("D", "D"),
     Slot("ckgm_n", "gmp2"), Gate("dn", "dn"), Slot(None, "ckgm_n"), Gate("mb", "mb"),
     Slot("VSS", "gmp2")],
    [Slot("qb", "qb"), Gate("Q", "Q", "low"), Slot("VSS", "VDD"), Gate("mb", "mb"),
     Slot("m2", "m2")],
    [Slot("ckgm_n", "VDD"), Gate("CK", "CK", "low"), Slot("VSS", "gmp1")],
    [Slot("ckgs_n", "ckgs_n"), Gate("CK", "CK", "low"), Slot("gsn1", "VDD")],
    [Slot("gsn1", "gsp1"), Gate("m2", "m2"), Slot(None, "ckgs_n"), Gate("qb", "qb"),
     Slot("VSS", "gsp1"), Gate("Q", "Q"), Slot(None, "VDD"), Gate("mb", "mb"),
     Slot("gsn1", "gsp1")],
    [Slot("Q", "Q"), Gate("s", "s", "low"), Slot("VSS", "VDD"), Gate("Q", "Q"),
     Gate("ckgs_n", "ckgs"), Slot("s", "s"), Gate("ckgs", "ckgs_n"), Slot("mb", "mb")],
    [Slot("VSS", "VDD"), Gate("ckgs_n", "ckgs_n"), Slot("ckgs", "ckgs")],
]

# Routing search settings. Nets whose every column reaches the upper lane are routed as
# tree branches; the others go whole. The track order is one that the search completes
# within its budget, found by trying orders of the plan's tracks.
SPLIT = ("CK", "D", "Q", "dn", "gmp1", "gmp2", "gsp1", "m", "m2", "mb", "qb", "s")
TRACKS = (1.92, 1.03, 2.74, 2.33, 0.62, 1.44, 3.15)


def draw(rules, pitch):
    return draw_routed(NAME, SITES, STRIPS, rules, pitch, PINS, LABELS, nodes=300,
                       dynamic=True, avoid=PINS, spread_limit=10, split=SPLIT, tracks=TRACKS,
                       look=8)
