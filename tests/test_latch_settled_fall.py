# ==============================================================================
# test_latch_settled_fall.py : latch D to Q fall from a settled rise
# ==============================================================================

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from test_setup_far_reference import within
from wilqa.cells import Cell
from wilqa.char.corners import find_corner
from wilqa.char.latch import latch_pins
from wilqa.char.spice import header, ramp, run
from wilqa.char.verilog import plain
from wilqa.errors import InputError
from wilqa.report import Library

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"

# Bench timing (s). The latch is held transparent, D rises at RISE and falls SPACING
# later, long after the gated clock has closed behind the rise.
RISE    = 1e-9
SPACING = 3.76e-9
WATCH   = 3e-9

SLEW  = 0.0186      # D slew (ns, 20-80 %), index_1[0] of the table
LOAD  = 0.001e-12   # Q load (F), index_2[0] of the table
MARK  = "SETTLED"


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def deck(cell, corner, netlist, spacing=SPACING):
    """D rises and falls spacing later with the latch transparent; prints the fall's D to Q."""
    pins = latch_pins(cell)
    vdd = corner["vdd"]
    edge = ramp(SLEW) * 1e-9
    fall = RISE + spacing
    stop = fall + WATCH
    clock = vdd if pins.high else 0.0
    ports = " ".join({"VDD": "VDD", "VSS": "VSS"}.get(pin, pin) for pin, _ in cell.pins)
    return header(f"settled fall {cell.name} {corner['name']}", cell, corner, netlist) + [
        f"VCK {pins.clock} 0 {clock}",
        f"VD {pins.data} 0 pwl(0 0 {RISE!r} 0 {RISE + edge!r} {vdd} {fall!r} {vdd} {fall + edge!r} 0)",
        f"CL {pins.output} 0 {LOAD!r}",
        f"XDUT {ports} {cell.name}",
        f".ic v({pins.output})=0",
        ".control", "set noaskquit",
        f"tran 1p {stop + 50e-12!r} 0 5p",
        f"meas tran qhigh find v({pins.output}) at={fall!r}",
        f"meas tran qlow find v({pins.output}) at={stop!r}",
        f"meas tran df trig v({pins.data}) val={vdd / 2} td={fall!r} fall=1"
        f" targ v({pins.output}) val={vdd / 2} td={fall!r} fall=1",
        f'echo "{MARK} $&qhigh $&qlow $&df"',
        "quit", ".endc"]


def settled_fall(cell, corner, folder, extracted=EXTRACTED, spacing=SPACING):
    """D to Q (s) of the fall, once Q has followed the rise and the fall."""
    text = run(deck(cell, corner, Path(extracted) / f"{cell.name}.spice", spacing), folder, "fall")
    found = re.search(rf"^{MARK} (\S+) (\S+) (\S+)\s*$", text, re.M)
    if not found:
        raise AssertionError(f"{folder}: no fall printed by ngspice")
    high, low, delay = (float(value) for value in found.groups())
    vdd = corner["vdd"]
    if high < 0.9 * vdd or low > 0.1 * vdd:
        raise AssertionError(f"{folder}: Q is {high:.3f} V before the fall and {low:.3f} V after it")
    return delay


def table_fall(cell, corner, library=None):
    """cell_fall [0][0] (s) of the arc from D to Q in the committed Liberty."""
    path = Path(library or ROOT / "lib" / f"wilqa_{corner['name']}.lib")
    if not path.is_file():
        raise AssertionError(f"{path}: no Liberty file")
    liberty = Library(path)
    group = liberty.cells().get(cell.name)
    pins = latch_pins(cell)
    if group is not None:
        for pin in group.get_groups("pin"):
            if plain(pin.args[0]) != pins.output:
                continue
            for timing in pin.get_groups("timing"):
                if plain(timing.get("related_pin", "")) == pins.data:
                    first, second, values, swapped = liberty.table(timing, "cell_fall", "delay", path.name)
                    index = (second[0], first[0]) if swapped else (first[0], second[0])
                    if index != (SLEW, LOAD * 1e12):
                        raise AssertionError(f"{path}: D to Q of {cell.name} starts at {index}")
                    return values[0][0] * liberty.scale["time"] * 1e-12
    raise AssertionError(f"{path}: no arc from {pins.data} to {pins.output} in {cell.name}")


# ------------------------------------------------------------------------------
# The bench's own parts
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, level", [("glatp_1", 1.08), ("glatn_1", 0.0)])
def test_latch_is_held_transparent_and_d_falls_the_spacing_after_it_rose(name, level):
    lines = deck(Cell(name), find_corner("ss"), EXTRACTED / f"{name}.spice")
    assert f"VCK CK 0 {level}" in lines
    source = next(line for line in lines if line.startswith("VD D 0 pwl("))
    words = source[len("VD D 0 pwl("):-1].split()
    times = [float(word) for word in words[0::2]]
    assert times == sorted(times)
    assert times[3] - times[1] == pytest.approx(SPACING, abs=1e-15)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(InputError, match="extracted netlist not found"):
        settled_fall(Cell("glatp_1"), find_corner("ss"), tmp_path / "run", extracted=tmp_path)


def test_missing_liberty_or_arc_fails(tmp_path):
    with pytest.raises(AssertionError, match="no Liberty file"):
        table_fall(Cell("glatp_1"), find_corner("ss"), tmp_path / "absent.lib")
    committed = (ROOT / "lib" / "wilqa_slow_1p08V_125C.lib").read_text()
    empty = tmp_path / "empty.lib"
    empty.write_text(committed[:committed.index("  cell (")] + "}\n")
    with pytest.raises(AssertionError, match="no arc from D to Q"):
        table_fall(Cell("glatp_1"), find_corner("ss"), empty)


# ------------------------------------------------------------------------------
# Both latches at the slow corner
# ------------------------------------------------------------------------------

def test_slow_d_to_q_fall_holds_from_a_settled_rise(tmp_path):
    corner = find_corner("ss")
    cells = [Cell("glatp_1"), Cell("glatn_1")]
    with ThreadPoolExecutor(max_workers=2) as pool:
        delays = list(pool.map(lambda cell: settled_fall(cell, corner, tmp_path / cell.name), cells))
    misses = []
    for cell, delay in zip(cells, delays):
        table = table_fall(cell, corner)
        line = (f"{cell.name}: table {table * 1e12:.1f} ps, bench {delay * 1e12:.1f} ps"
                f" (D falling {SPACING * 1e9:g} ns after it rose)")
        print(line)
        if not within(table, delay):
            misses.append(line)
    assert not misses, "; ".join(misses)
