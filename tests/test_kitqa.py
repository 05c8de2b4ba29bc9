# ==============================================================================
# test_kitqa.py : kit-library findings against errors, cell by cell
# ==============================================================================

import subprocess
from pathlib import Path

import pytest

from wilqa import kitqa
from wilqa.checks.cells import open_liberty
from wilqa.errors import InputError
from wilqa.kitqa import Outcome, judge_cell, judge_clockload, judge_storage, verdict

CASES = Path(__file__).resolve().parent / "cases" / "netlist_checks"
LIBERTY = CASES / "cases.lib"


def shared_netlist(tmp_path, *cells):
    """The case subcircuits in one netlist, as one deep extraction gives them."""
    path = tmp_path / "shared.cir"
    path.write_text("\n".join((CASES / f"{cell}.cir").read_text() for cell in cells))
    return path


def test_finding_is_reported_and_does_not_fail(tmp_path):
    library = open_liberty(LIBERTY)
    netlist = shared_netlist(tmp_path, "lat_nofb", "lat_fb")
    outcome = judge_cell("lat_nofb", "storage", lambda: judge_storage("lat_nofb", netlist, library, {}))
    assert outcome.state == "finding"
    assert outcome.lines == ["storage node s floats with CK=0 (4 of 8 states)"]
    assert verdict([outcome], {}, set()) == []


def test_garbled_cell_stops_no_other(tmp_path):
    library = open_liberty(LIBERTY)
    netlist = shared_netlist(tmp_path, "garbled_1", "lat_fb")
    broken = judge_cell("garbled_1", "clockload", lambda: judge_clockload("garbled_1", netlist, library, {}))
    whole = judge_cell("lat_fb", "clockload", lambda: judge_clockload("lat_fb", netlist, library, {}))
    assert broken.state == "error" and "unparsed line" in broken.lines[0]
    assert whole.state == "clean"
    assert verdict([broken, whole], {}, set()) == [f"garbled_1 clockload: {broken.lines[0]}"]


def test_crash_inside_a_check_is_an_error():
    def crash():
        raise ZeroDivisionError("planted")

    outcome = judge_cell("lat_fb", "storage", crash)
    assert outcome.state == "error"
    assert outcome.lines == ["ZeroDivisionError inside check storage: planted"]
    assert verdict([outcome], {}, set())


def test_listed_cell_needs_its_pending_row():
    error = Outcome("sg13g2_x_1", "storage", "error", ["cannot settle"])
    listed = {("sg13g2_x_1", "storage"): "reason"}
    assert verdict([error], listed, {"sg13g2_x_1:storage"}) == []
    assert verdict([error], listed, set()) == ["sg13g2_x_1 storage: cannot settle"]
    clean = Outcome("sg13g2_x_1", "storage", "clean")
    assert verdict([clean], listed, {"sg13g2_x_1:storage"}) == \
        ["sg13g2_x_1 storage: listed as not judgeable, but it was judged"]


def test_spread_of_ratios_names_both_cells():
    library = open_liberty(LIBERTY)
    outcomes = [Outcome("band_low_in", "clockload", "clean", [], {"ratio": 0.5}),
                Outcome("band_high_in", "clockload", "clean", [], {"ratio": 2.0})]
    for ordered in (outcomes, outcomes[::-1]):
        found = kitqa.spread(ordered, library)
        assert [outcome.lines for outcome in found] == \
            [["ratio 2.00 of band_high_in is more than 2 times 0.50 of band_low_in"]]


def test_spread_of_exactly_two_is_no_finding():
    library = open_liberty(LIBERTY)
    outcomes = [Outcome("band_low_in", "clockload", "clean", [], {"ratio": 1.0}),
                Outcome("band_high_in", "clockload", "clean", [], {"ratio": 2.0})]
    assert kitqa.spread(outcomes, library) == []


# ------------------------------------------------------------------------------
# Extraction run
# ------------------------------------------------------------------------------

def fake_lvs_kit(tmp_path):
    script = tmp_path / "kit" / kitqa.RUN_LVS
    script.parent.mkdir(parents=True)
    script.write_text("import sys\nfrom pathlib import Path\n"
                      "run_dir = [word[10:] for word in sys.argv if word.startswith('--run_dir=')][0]\n"
                      f"(Path(run_dir) / '{kitqa.TOP}_extracted.cir').write_text('* extracted\\n')\n")
    return tmp_path / "kit"


def test_quick_extraction_ends_within_the_timeout(tmp_path):
    netlist, _ = kitqa.extract(tmp_path / "kitqa.gds", tmp_path / "out", pdk_root=fake_lvs_kit(tmp_path))
    assert netlist.read_text() == "* extracted\n"


def test_extraction_that_hangs_is_stopped(tmp_path, monkeypatch):
    def hang(command, timeout=None, **options):
        assert timeout is not None and timeout > 0, "run_lvs.py runs without a timeout"
        raise subprocess.TimeoutExpired(command, timeout)

    monkeypatch.setattr(kitqa.subprocess, "run", hang)
    with pytest.raises(InputError, match=rf"run_lvs.py did not end within {kitqa.LVS_TIMEOUT} s"):
        kitqa.extract(tmp_path / "kitqa.gds", tmp_path / "out", pdk_root=fake_lvs_kit(tmp_path))
