# ==============================================================================
# layout.py : tgdff_1 drawn from the rule table
# ==============================================================================
#
# Metal2: the router joins a net with a horizontal Metal1 bar where one fits,
# and takes a horizontal Metal2 track where none does, because the contact
# columns of the NMOS and PMOS rows leave Metal1 room across the cell only in
# the lane between them. Every pin keeps a Via1 window on one column that no
# Metal2 and no other net's pad enters (WINDOWS).

from wilqa.draw import Gate, Slot
from wilqa.draw.cell import draw_routed

NAME = "tgdff_1"
SITES = 17
PINS = ("D", "CK", "Q")
LABELS = ("m", "s")

# NMOS and PMOS width of each device in um, from the sizing study
SIZES = {
    "ckn":  (0.42, 0.64),
    "ckp":  (0.42, 0.64),
    "tgm":  (0.42, 0.42),
    "fbm2": (0.30, 0.30),
    "fbm1": (0.30, 0.30),
    "invm": (0.42, 0.64),
    "tgs":  (0.42, 0.42),
    "fbs2": (0.30, 0.30),
    "fbs1": (0.30, 0.30),
    "q":    (0.74, 1.12),
}

STRIPS = [
    # Clock inverters
    [Slot("ckn", "ckn"), Gate("CK", "CK", "low", device="ckn"), Slot("VSS", "VDD"),
     Gate("ckn", "ckn", "high", device="ckp"), Slot("ckp", "ckp")],
    # Master, slave and output stage
    [Slot("D", "D"), Gate("ckn", "ckp", device="tgm"), Slot("m", "m"),
     Gate("ckp", "ckn", device="fbm2"), Gate("mb", "mb", device="fbm1"), Slot("VSS", "VDD"),
     Gate("m", "m", device="invm"), Slot("mb", "mb"), Gate("ckp", "ckn", device="tgs"),
     Slot("s", "s"), Gate("ckn", "ckp", device="fbs2"), Gate("Q", "Q", device="fbs1"),
     Slot("VSS", "VDD"), Gate("s", "s", "low", device="q"), Slot("Q", "Q")],
]

# ckn and ckp each need a track below the gate lanes and one above them. This track
# order, found by trying orders and pin windows, leaves them side by side on neighbouring
# tracks over one stretch of 3.8 um instead of two; no order tried kept them apart.
WINDOWS = {"D": ("top", 0), "CK": ("top", 0), "Q": ("top", 0)}
TRACKS  = (0.62, 1.44, 2.33, 1.92, 2.74, 3.15, 1.03)


def draw(rules, pitch):
    return draw_routed(NAME, SITES, STRIPS, rules, pitch, PINS, LABELS, windows=WINDOWS,
                       sizes=SIZES, dynamic=True, avoid=PINS, tracks=TRACKS)
