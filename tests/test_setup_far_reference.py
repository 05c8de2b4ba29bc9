# ==============================================================================
# test_setup_far_reference.py : flip-flop setup and hold against a far reference
# ==============================================================================

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from wilqa.cells import Cell
from wilqa.char.corners import find_corner
from wilqa.char.run import committed_constraints
from wilqa.char.spice import header, ramp, run
from wilqa.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"

# Bench timing (s). CK is pulsed high for HIGH to capture the first D level, then
# held low for GAP before the earliest D edge. The test edge lies FAR after that,
# so a trial moves only one D edge, and the reference has it FAR from the clock. A
# hold trial's D takes the level to be captured FAR before the test edge.
START  = 0.2e-9
HIGH   = 3e-9
GAP    = 0.5e-9
FAR    = 4e-9
WATCH  = 4e-9

PUSHOUT    = 0.10      # CK to Q grows by at most this share of the reference
RESOLUTION = 1.2e-12   # bisection ends when its bracket is this narrow
TRIALS     = 30        # bisection steps before the search is given up
SHARE      = 0.05      # table against bench: 5 % of the table figure ...
FLOOR      = 2e-12     # ... or 2 ps, whichever is larger
LOAD       = 0.0234e-12
SLEW       = 0.0186    # data and clock slew (ns, 20-80 %)
MARK       = "FARREF"

# D first, before the test edge and after the offset, as 0 or 1; Q must take the second
LEVELS = {
    ("setup", "rise"): (0, 0, 1),
    ("setup", "fall"): (1, 1, 0),
    ("hold", "rise"):  (1, 0, 1),
    ("hold", "fall"):  (0, 1, 0),
}


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def captured(kind, edge):
    """Level (0 or 1) that Q must take at the test edge."""
    _, before, after = LEVELS[(kind, edge)]
    return after if kind == "setup" else before


def deck(cell, corner, kind, edge, offset, netlist):
    """Deck lines of one trial with D's offset edge that far before (setup) or after (hold) CK."""
    vdd = corner["vdd"]
    fast = ramp(SLEW) * 1e-9
    first, before, after = (level * vdd for level in LEVELS[(kind, edge)])
    fall = START + fast + HIGH
    test = fall + fast + GAP + fast + FAR
    data = test + fast / 2 + (offset if kind == "hold" else -offset)
    stop = test + WATCH
    points = [(0, first)]
    if kind == "hold":
        points += [(test - FAR - fast, first), (test - FAR, before)]
    points += [(data - fast / 2, before), (data + fast / 2, after)]
    q_edge = "rise" if captured(kind, edge) else "fall"
    return header(f"far reference {kind} {cell.name} {corner['name']} {edge}", cell, corner, netlist) + [
        f"VCK CK 0 pwl(0 0 {START!r} 0 {START + fast!r} {vdd} {fall!r} {vdd} {fall + fast!r} 0"
        f" {test!r} 0 {test + fast!r} {vdd})",
        "VD D 0 pwl(" + " ".join(f"{time!r} {level}" for time, level in points) + ")",
        f"CL Q 0 {LOAD!r}",
        f"XDUT D CK Q VDD VSS {cell.name}",
        ".control", "set noaskquit",
        f"tran 2p {stop + 50e-12!r} 0 20p",
        f"meas tran qend find v(Q) at={stop!r}",
        f'echo "{MARK}-Q $&qend"',
        f"meas tran dq trig v(CK) val={vdd / 2} td={test!r} rise=1 targ v(Q) val={vdd / 2} td={test!r} {q_edge}=1",
        f'echo "{MARK}-D $&dq"',
        "quit", ".endc"]


def clock_to_q(cell, corner, kind, edge, offset, folder, extracted=EXTRACTED):
    """CK to Q (s) of one trial, or None when Q does not end at the captured level."""
    netlist = Path(extracted) / f"{cell.name}.spice"
    text = run(deck(cell, corner, kind, edge, offset, netlist), folder, "trial")
    level = re.search(rf"^{MARK}-Q (\S+)\s*$", text, re.M)
    if not level:
        raise AssertionError(f"{folder}: no final Q level in the ngspice output")
    wanted = corner["vdd"] * captured(kind, edge)
    if abs(float(level.group(1)) - wanted) > 0.1 * corner["vdd"]:
        return None
    delay = re.search(rf"^{MARK}-D (\S+)\s*$", text, re.M)
    if not delay:
        raise AssertionError(f"{folder}: Q reached its level but no CK to Q was measured")
    return float(delay.group(1))


def least_passing(passes, low, high, resolution=RESOLUTION, trials=TRIALS):
    """Least passing offset (s) by bisection between a failing low and a passing high end."""
    if passes(low):
        raise AssertionError(f"the low end {low!r} s already passes, so no constraint lies in the bracket")
    if not passes(high):
        raise AssertionError(f"the high end {high!r} s fails, so no constraint lies in the bracket")
    for _ in range(trials):
        if high - low <= resolution:
            return high
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    raise AssertionError(f"bisection did not reach {resolution!r} s in {trials} steps")


def far_constraint(cell, corner, kind, edge, folder):
    """Setup or hold (s), and the reference CK to Q (s) with D FAR from the clock."""
    reference = clock_to_q(cell, corner, kind, edge, FAR, folder / "reference")
    if reference is None:
        raise AssertionError(f"{cell.name} {corner['name']} {kind} {edge}: Q missed D {FAR!r} s away")

    def passes(offset):
        delay = clock_to_q(cell, corner, kind, edge, offset, folder / "trial")
        return delay is not None and delay <= (1 + PUSHOUT) * reference

    # A hold trial's D may move back up to FAR less a ramp before the clock
    low = 0.0 if kind == "setup" else -FAR + 0.5e-9
    return least_passing(passes, low, FAR), reference


def within(table, measured):
    return abs(table - measured) <= max(SHARE * abs(table), FLOOR)


def table_figure(cell, corner, kind, edge, library=None):
    figures = committed_constraints(cell, corner, library).get(kind, {})
    if (edge, 0, 0) not in figures:
        raise AssertionError(f"{library or 'lib/'}: no {kind} table of {cell.name} at {corner['name']}")
    return figures[(edge, 0, 0)]


# ------------------------------------------------------------------------------
# The bench's own parts
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("root", [0.3e-9, 0.95e-9, 3.7e-9])
def test_bisection_ends_within_its_resolution_above_the_edge(root):
    found = least_passing(lambda lead: lead >= root, 0.0, FAR)
    assert root <= found <= root + RESOLUTION


def test_bisection_refuses_a_bracket_without_a_change():
    with pytest.raises(AssertionError, match="low end"):
        least_passing(lambda lead: True, 0.0, FAR)
    with pytest.raises(AssertionError, match="high end"):
        least_passing(lambda lead: False, 0.0, FAR)


def test_bisection_gives_up_past_its_steps():
    with pytest.raises(AssertionError, match="did not reach"):
        least_passing(lambda lead: lead >= 1e-9, 0.0, FAR, trials=5)


@pytest.mark.parametrize("table, measured, agree", [
    (800e-12, 839.9e-12, True), (800e-12, 840.1e-12, False),
    (800e-12, 760.1e-12, True), (800e-12, 759.9e-12, False),
    (20e-12, 21.9e-12, True), (20e-12, 22.1e-12, False),
    (-20e-12, -18.1e-12, True), (-20e-12, -17.9e-12, False),
])
def test_agreement_is_five_percent_of_the_table_or_two_ps(table, measured, agree):
    assert within(table, measured) is agree


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(InputError, match="extracted netlist not found"):
        clock_to_q(Cell("gdff_1"), find_corner("ss"), "setup", "rise", FAR, tmp_path / "run", extracted=tmp_path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(AssertionError, match="no hold table"):
        table_figure(Cell("gdff_1"), find_corner("ss"), "hold", "rise", tmp_path / "absent.lib")


@pytest.mark.parametrize("kind, edge", sorted(LEVELS))
def test_trial_moves_d_once_past_the_capture_and_q_takes_the_level_named(kind, edge):
    corner = find_corner("ss")
    lines = deck(Cell("gdff_1"), corner, kind, edge, 300e-12, EXTRACTED / "gdff_1.spice")
    source = next(line for line in lines if line.startswith("VD D 0 pwl("))
    words = source[len("VD D 0 pwl("):-1].split()
    times, levels = [float(word) for word in words[0::2]], [float(word) for word in words[1::2]]
    assert times == sorted(times)
    first, before, after = LEVELS[(kind, edge)]
    assert levels[0] == first * corner["vdd"] and levels[-1] == after * corner["vdd"]
    assert after != before and captured(kind, edge) == (after if kind == "setup" else before)
    fast = ramp(SLEW) * 1e-9
    test = START + 2 * fast + HIGH + GAP + fast + FAR
    data = (times[-1] + times[-2]) / 2
    assert data == pytest.approx(test + fast / 2 + (300e-12 if kind == "hold" else -300e-12), abs=1e-15)


# ------------------------------------------------------------------------------
# gdff_1 at the slow corner
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_gdff_1_slow_figures_hold_against_a_far_reference(tmp_path, kind):
    cell, corner = Cell("gdff_1"), find_corner("ss")
    with ThreadPoolExecutor(max_workers=2) as pool:
        found = dict(zip(("rise", "fall"), pool.map(
            lambda edge: far_constraint(cell, corner, kind, edge, tmp_path / edge), ("rise", "fall"))))
    misses = []
    for edge, (figure, reference) in found.items():
        table = table_figure(cell, corner, kind, edge)
        line = (f"{kind} D {edge}: table {table * 1e12:.1f} ps, bench {figure * 1e12:.1f} ps"
                f" (CK to Q {reference * 1e12:.1f} ps with D {FAR * 1e9:g} ns away)")
        print(line)
        if not within(table, figure):
            misses.append(line)
    assert not misses, "; ".join(misses)
