#!/usr/bin/env python3
# ==============================================================================
# fault_patches.py : gdff_1 fault patches rewritten on the present sources
# ==============================================================================
#
# Usage: fault_patches.py [gating_bypass|naive_edge_gating|slave_no_feedback ...]
# Each patch keeps its first lines and is written again as diff -ru a/ b/ of the
# present cells/gdff_1 sources and their edited copy, so it applies after a redraw.

import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[2]
FAULTS  = ROOT / "tests" / "faults"
SOURCES = ROOT / "cells" / "gdff_1"
FILES   = ("gdff_1.cdl", "layout.py")

# Routing settings of the naive edge-gated copy, found by trying pin windows and track
# orders on it until the search completed
NAIVE = ('{"D": ("bottom", 1), "CK": ("top", 0), "Q": ("top", 3)}', "True",
         "(1.44, 0.62, 2.74, 1.92, 3.15, 2.33, 1.03)",
         "nodes=500, dynamic=True, spread_limit=4, split=SPLIT, tracks=TRACKS,\n                       look=8)")


# ------------------------------------------------------------------------------
# Text edits
# ------------------------------------------------------------------------------

def sub(text, old, new, count=1):
    """Replace old by new, which must occur exactly count times."""
    if text.count(old) != count:
        raise SystemExit(f"expected {count} of {old!r}, found {text.count(old)}")
    return text.replace(old, new)


def resub(text, pattern, new, count=1):
    """Replace the matches of a pattern by new; there must be exactly count of them."""
    text, found = re.subn(pattern, new, text)
    if found != count:
        raise SystemExit(f"expected {count} matches of {pattern!r}, found {found}")
    return text


def cut(text, start, end):
    """Where start begins and where the first end after it ends."""
    if start not in text or end not in text[text.index(start):]:
        raise SystemExit(f"{start!r} and a following {end!r} not found")
    first = text.index(start)
    return first, text.index(end, first) + len(end)


def gate_net(cdl, device, old, new):
    """Move the gate of one CDL device from net old to net new, keeping the columns."""
    lines, hits = cdl.split("\n"), 0
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0] != device:
            continue
        if len(words) < 5:
            raise SystemExit(f"{device}: device line not read: {line}")
        if words[2] != old:
            raise SystemExit(f"{device}: gate is {words[2]}, not {old}")
        match = re.match(r"(\S+\s+\S+\s+)(\S+)(\s*)(.*)", line)
        field = match.group(2) + match.group(3)
        lines[index] = match.group(1) + new + " " * max(1, len(field) - len(new)) + match.group(4)
        hits += 1
    if hits != 1:
        raise SystemExit(f"{device}: found {hits} times in the CDL")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------

def bypass(layout, cdl):
    layout = sub(layout, 'Gate("mb", "mb", device="gm5")', 'Gate("D", "D", device="gm5")')
    layout = sub(layout, 'Gate("m2", "m2", device="gm3")', 'Gate("dn", "dn", device="gm3")')
    layout = sub(layout, 'Gate("mb", "mb", device="gs4")', 'Gate("Q", "Q", device="gs4")')
    layout = sub(layout, 'Gate("m2", "m2", device="gs2")', 'Gate("qb", "qb", device="gs2")')
    layout = sub(layout, "# their pin windows near the cell edges and only m2, mb and ckgs_n pass the CK window.",
                 "# their pin windows near the cell edges.")
    layout = sub(layout, '"Q": ("bottom", 3)}', '"Q": ("top", 4)}')
    cdl = sub(cdl, "* master compare and gating, ckgm_n = !(CK | D & m2 | dn & mb)",
              "* master compare and gating, ckgm_n = !(CK | D & dn | dn & D) = !CK")
    cdl = sub(cdl, "* slave compare and gating, ckgs_n = !(CK & (m2 & qb | mb & Q))",
              "* slave compare and gating, ckgs_n = !(CK & (qb & qb | Q & Q)) = !CK")
    for dev, old, new in (("MN_gm3", "m2", "dn"), ("MN_gm5", "mb", "D"), ("MP_gm3", "m2", "dn"),
                          ("MP_gm5", "mb", "D"), ("MN_gs2", "m2", "qb"), ("MN_gs4", "mb", "Q"),
                          ("MP_gs2", "m2", "qb"), ("MP_gs4", "mb", "Q")):
        cdl = gate_net(cdl, dev, old, new)
    return layout, cdl


NAIVE_STRIPS = '''STRIPS = [
    # Master clock inverter
    [Slot("VSS", "VDD"), Gate("ckgm_n", "ckgm_n", device="ckgm"), Slot("ckgm", "ckgm")],
    # CK device of the master compare
    [Slot("ckgm_n", "VDD"), Gate("CK", "CK", "low", device="gm1"), Slot("VSS", "gmp1")],
    # Master compare
    [Slot("VSS", "gmp2"), Gate("m2", "m2", device="gm3"), Slot(None, "gmp1"),
     Gate("D", "D", device="gm2"), Slot("ckgm_n", "gmp2"), Gate("dn", "dn", device="gm4"),
     Slot(None, "ckgm_n"), Gate("mb", "mb", device="gm5"), Slot("VSS", "gmp2")],
    # Storage node and data inverters
    [Slot("m2", "m2"), Gate("mb", "mb", device="m2"), Slot("VSS", "VDD"),
     Gate("D", "D", "low", device="dn"), Slot("dn", "dn")],
    # CK device of the slave compare
    [Slot("ckgs_n", "ckgs_n"), Gate("CK", "CK", "low", device="gs1"), Slot("gsn1", "VDD")],
    # Slave compare
    [Slot("VSS", "gsp1"), Gate("Q", "Q", device="gs5"), Slot(None, "VDD"),
     Gate("dn", "dn", device="gs4"), Slot("gsn1", "gsp1"), Gate("D", "D", device="gs2"),
     Slot(None, "ckgs_n"), Gate("qb", "qb", device="gs3"), Slot("VSS", "gsp1")],
    # Output and slave clock inverters
    [Slot("qb", "qb"), Gate("Q", "Q", "low", device="qb"), Slot("VSS", "VDD"),
     Gate("ckgs_n", "ckgs_n", device="ckgs"), Slot("ckgs", "ckgs")],
    # Master and slave latches
    [Slot("D", "D"), Gate("ckgs_n", "ckgs", device="tgm"), Slot("m", "m"),
     Gate("ckgs", "ckgs_n", device="fbm2"), Gate("mb", "mb", device="fbm1"), Slot("VSS", "VDD"),
     Gate("m", "m", device="mb"), Slot("mb", "mb"), Gate("ckgs", "ckgs_n", device="tgs"),
     Slot("s", "s"), Gate("ckgs_n", "ckgs", device="fbs2"), Gate("Q", "Q", device="fbs1"),
     Slot("VSS", "VDD"), Gate("s", "s", "low", device="q"), Slot("Q", "Q")],
]
'''


def naive(layout, cdl, windows, split, tracks, extra):
    a, b = cut(layout, "# Each compare is drawn", "\n]\n")
    layout = layout[:a] + ("# The master latch is clocked by ckgs and ckgs_n, so it is drawn beside the slave latch,\n"
        "# sharing the mb slot, right of the slave compare and its clock inverter. The inverters\n"
        "# are paired by the nets that they serve rather than by stage.\n") + NAIVE_STRIPS + layout[b:]
    layout = sub(layout, "# until the search completed within its budget, keeping the one with the least Metal2",
                 "# until the search completed within its budget")
    layout = resub(layout, r'WINDOWS = \{[^}]*\}', "WINDOWS = " + windows)
    layout = resub(layout, r'SPLIT   = .*', "SPLIT   = " + split)
    layout = resub(layout, r'TRACKS  = .*', "TRACKS  = " + tracks)
    layout = resub(layout, r'nodes=500, dynamic=True, spread_limit=6, split=SPLIT, tracks=TRACKS,\n\s*look=3\)',
                   extra)
    cdl = sub(cdl, "* master latch, open while ckgm is low", "* master latch, open while ckgs is low")
    for dev, old, new in (("MN_tgm", "ckgm_n", "ckgs_n"), ("MP_tgm", "ckgm", "ckgs"),
                          ("MN_fbm2", "ckgm", "ckgs"), ("MP_fbm2", "ckgm_n", "ckgs_n"),
                          ("MN_gs2", "m2", "D"), ("MN_gs4", "mb", "dn"), ("MP_gs2", "m2", "D"),
                          ("MP_gs4", "mb", "dn")):
        cdl = gate_net(cdl, dev, old, new)
    cdl = sub(cdl, "* slave compare and gating, ckgs_n = !(CK & (m2 & qb | mb & Q))",
              "* slave compare and gating, ckgs_n = !(CK & (D & qb | dn & Q))")
    return layout, cdl


def no_feedback(layout, cdl):
    layout = sub(layout, '''    # Slave latch
    [Slot("mb", "mb"), Gate("ckgs", "ckgs_n", device="tgs"), Slot("s", "s"),
     Gate("ckgs_n", "ckgs", device="fbs2"), Gate("Q", "Q", device="fbs1"), Slot("VSS", "VDD"),
     Gate("s", "s", "low", device="q"), Slot("Q", "Q")],''', '''    # Slave transmission gate, with no feedback
    [Slot("mb", "mb"), Gate("ckgs", "ckgs_n", device="tgs"), Slot("s", "s")],
    # Output inverter
    [Slot("VSS", "VDD"), Gate("s", "s", "low", device="q"), Slot("Q", "Q")],''')
    for dev in ("fbs2", "fbs1"):
        layout = resub(layout, r'\n    "%s":\s*\([^)]*\),' % dev, "")
    layout = sub(layout, '"Q": ("bottom", 3)}', '"Q": ("bottom", 2)}')
    cdl = resub(cdl, r"\nM[NP]_fbs[12]\s[^\n]*", "", count=4)
    cdl = sub(cdl, "* slave latch, open while ckgs is high", "* slave latch, open while ckgs is high, with no feedback")
    return layout, cdl


# ------------------------------------------------------------------------------
# Patches
# ------------------------------------------------------------------------------

def patch_text(name, edit, *args):
    """Text of tests/faults/NAME.patch on the present sources, with its first lines kept."""
    path = FAULTS / f"{name}.patch"
    if not path.is_file():
        raise SystemExit(f"{path}: patch not found")
    header = path.read_text().split("\ndiff -ru")[0].rstrip("\n")
    with tempfile.TemporaryDirectory() as folder:
        root = Path(folder)
        for side in "ab":
            (root / side / "cells" / "gdff_1").mkdir(parents=True)
            for file in FILES:
                shutil.copy(SOURCES / file, root / side / "cells" / "gdff_1" / file)
        layout = root / "b" / "cells" / "gdff_1" / "layout.py"
        cdl = root / "b" / "cells" / "gdff_1" / "gdff_1.cdl"
        new_layout, new_cdl = edit(layout.read_text(), cdl.read_text(), *args)
        layout.write_text(new_layout)
        cdl.write_text(new_cdl)

        # File by file with labels, so the headers carry no file times and a rerun on the
        # same sources writes the same bytes
        diff = ""
        for file in FILES:
            old, new = (f"{side}/cells/gdff_1/{file}" for side in "ab")
            finished = subprocess.run(["diff", "-u", "--label", old, "--label", new, old, new],
                                      cwd=root, capture_output=True, text=True)
            if finished.returncode > 1:
                raise SystemExit(f"{name}: diff of {file} failed: {finished.stderr.strip()}")
            if finished.stdout:
                diff += f"diff -ru {old} {new}\n" + finished.stdout
    if not diff:
        raise SystemExit(f"{name}: the edits changed nothing")
    return header + "\n\n" + diff


def write(name, edit, *args):
    path = FAULTS / f"{name}.patch"
    path.write_text(patch_text(name, edit, *args))
    print(f"{name}: wrote {path.relative_to(ROOT)}")


PATCHES = {"gating_bypass": (bypass,), "naive_edge_gating": (naive, *NAIVE),
           "slave_no_feedback": (no_feedback,)}


def main():
    names = sys.argv[1:] or list(PATCHES)
    unknown = [name for name in names if name not in PATCHES]
    if unknown:
        raise SystemExit(f"unknown patch {', '.join(unknown)}; known: {', '.join(PATCHES)}")
    for name in names:
        write(name, *PATCHES[name])
    return 0


if __name__ == "__main__":
    sys.exit(main())
