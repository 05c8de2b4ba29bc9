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

STRIPS = [
    # Clock inverters
    [Slot("ckn", "ckn"), Gate("CK", "CK", "low"), Slot("VSS", "VDD"),
     Gate("ckn", "ckn", "high"), Slot("ckp", "ckp")],
    # Master, slave and output stage
    [Slot("D", "D"), Gate("ckn", "ckp"), Slot("m", "m"), Gate("ckp", "ckn"),
     Gate("mb", "mb"), Slot("VSS", "VDD"), Gate("m", "m"), Slot("mb", "mb"),
     Gate("ckp", "ckn"), Slot("s", "s"), Gate("ckn", "ckp"), Gate("Q", "Q"),
     Slot("VSS", "VDD"), Gate("s", "s", "low"), Slot("Q", "Q")],
]

WINDOWS = {"D": ("top", 0), "CK": ("top", 0), "Q": ("top", 0)}


def draw(rules, pitch):
    return draw_routed(NAME, SITES, STRIPS, rules, pitch, PINS, LABELS, windows=WINDOWS,
                       dynamic=True, avoid=PINS)
