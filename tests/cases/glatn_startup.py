#!/usr/bin/env python3
# ==============================================================================
# glatn_startup.py : glatn_1 power-up point with D and CK low
# ==============================================================================
#
# Run from the repository root after signoff extract; decks and logs go to
# build/glatn_startup/. Prints Q at the DC solution and 1 ns into a transient
# started from it and from Q set 0.05 V below and above it.

import re
import subprocess
import sys
from pathlib import Path

from wilqa.char.corners import find_corner
from wilqa.char.spice import header, spiceinit

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "glatn_startup"
NETLIST = ROOT / "build" / "extracted" / "glatn_1.spice"


def deck(corner, start):
    nudge = f".ic v(Q)={start}" if start is not None else ""
    lines = header(f"glatn_1 power-up with D and CK low, {corner['name']}", None, corner, NETLIST)
    return "\n".join(lines) + f"""
VCK CK 0 0
VD D 0 0
X1 D CK Q VDD VSS glatn_1
CQ Q 0 1f
{nudge}

.control
set noaskquit
op
echo "dc_q = $&v(Q)"
tran 1p 2n
meas tran q_1ns find v(Q) at=1n
quit
.endc
.end
"""


def main():
    if not NETLIST.is_file():
        print(f"{NETLIST}: not found (run signoff extract)", file=sys.stderr)
        return 1
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / ".spiceinit").write_text(spiceinit())
    corner = find_corner("tt")
    for name, start in (("dc", None), ("below", 0.55), ("above", 0.66)):
        path = OUT / f"{name}.sp"
        path.write_text(deck(corner, start))
        result = subprocess.run(["ngspice", "-b", path.name], cwd=OUT, capture_output=True, text=True)
        figures = dict(re.findall(r"^(dc_q|q_1ns)\s*=\s*(\S+)", result.stdout, re.M))
        if result.returncode or len(figures) != 2:
            print(f"{name}: ngspice gave {len(figures)} of 2 figures", file=sys.stderr)
            return 1
        print(f"{name}: Q at DC {float(figures['dc_q']):.3f} V, at 1 ns {float(figures['q_1ns']):.3g} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
