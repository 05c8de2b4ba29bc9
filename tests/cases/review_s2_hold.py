#!/usr/bin/env python3
# ==============================================================================
# review_s2_hold.py : tgdff_1 slave hold without its feedback gate
# ==============================================================================
#
# Run from the repository root; the decks and logs go to build/review_s2/. Each
# corner prints the Q of the whole cell and of the copy without its slave
# feedback at 25 ns, 5 ns after CK falls, and at 200 us with CK still low.

import re
import subprocess
import sys
from pathlib import Path

from wilqa.char.corners import find_corner
from wilqa.char.spice import header, spiceinit

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "review_s2"
HOLD = "200u"


def netlists():
    """The schematic and a copy without MN_fbs2 and MP_fbs2, as kit subcircuit calls."""
    whole = (ROOT / "cells" / "tgdff_1" / "tgdff_1.cdl").read_text()
    cut = "\n".join(line for line in whole.splitlines()
                    if not line.startswith(("MN_fbs2", "MP_fbs2")))
    cut = cut.replace("tgdff_1", "tgdff_cut")
    text = whole + "\n" + cut + "\n"
    return re.sub(r"^M(N|P)_", r"XM\1_", text, flags=re.M)


def deck(corner):
    lines = header(f"review S2 slave hold with CK stopped low, {corner['name']}", None, corner,
                   OUT / "cells.sp")
    return "\n".join(lines) + f"""

* D high through one rising edge at 10 ns, CK low from 20 ns, D low from 30 ns
VCK CK 0 pwl(0 0 10n 0 10.05n {{vdd}} 20n {{vdd}} 20.05n 0)
VD D 0 pwl(0 {{vdd}} 30n {{vdd}} 30.05n 0)
XWHOLE D CK QW VDD VSS tgdff_1
XCUT D CK QC VDD VSS tgdff_cut
CW QW 0 2f
CC QC 0 2f

.control
set noaskquit
tran 10n {HOLD} 0 10n
meas tran whole_q_25ns find v(QW) at=25n
meas tran cut_q_25ns find v(QC) at=25n
meas tran whole_q_end find v(QW) at={HOLD}
meas tran cut_q_end find v(QC) at={HOLD}
quit
.endc
.end
"""


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "cells.sp").write_text(netlists())
    (OUT / ".spiceinit").write_text(spiceinit())
    for name in ("tt", "ss"):
        corner = find_corner(name)
        path = OUT / f"{corner['name']}.sp"
        path.write_text(deck(corner))
        result = subprocess.run(["ngspice", "-b", path.name], cwd=OUT, capture_output=True, text=True)
        figures = re.findall(r"^(\w+_q_\w+)\s*=\s*(\S+)", result.stdout, re.M)
        if result.returncode or len(figures) != 4:
            print(f"{corner['name']}: ngspice gave {len(figures)} of 4 figures", file=sys.stderr)
            return 1
        print(corner["name"], " ".join(f"{key}={float(value):.3g}" for key, value in figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
