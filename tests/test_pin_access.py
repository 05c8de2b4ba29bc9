# ==============================================================================
# test_pin_access.py : router access points on every row-cell pin
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from wilqa.build import build, cell_names
from wilqa.errors import InputError
from wilqa.pinaccess import (Macro, PinAccessError, Placement, check, cores, misses, parse_log, periods,
                             placements, platform_files, prepare, read_macro, read_record, read_tracks,
                             main, record_key, reusable, routing_layers, row_cell_lefs, write_record)

ROOT = Path(__file__).resolve().parent.parent
# Without FLOW_HOME every test that needs the platform fails on its missing files
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "FLOW_HOME is not set"))
PLATFORM = FLOW_HOME / "platforms" / "ihp-sg13g2"
SITE, HEIGHT = 480, 3780


def tracks():
    return read_tracks(PLATFORM / "make_tracks.tcl")


# ------------------------------------------------------------------------------
# Every row cell, every placement
# ------------------------------------------------------------------------------

def test_every_row_cell_has_access(tmp_path):
    build(ROOT / "slices", ROOT / "rules" / "sg13g2.yaml", tmp_path / "cells",
          echo=lambda line: None)
    lefs = row_cell_lefs(tmp_path / "cells" / "lef")
    placed, found = check(lefs, tmp_path / "run", home=FLOW_HOME, echo=print)
    assert not found, "\n".join(found)
    names = {placement.macro.name for placement in placed}
    assert names == {lef.stem for lef in lefs}
    assert len(placed) == len(lefs) * 7 * 8 * 4


# ------------------------------------------------------------------------------
# Placements
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cells", [[], ["fill_1", "tapend_1"]], ids=["every_cell", "named_cells"])
def test_command_without_lef_files_draws_the_row_cells(tmp_path, monkeypatch, cells):
    given = []

    def checked(lefs, out, jobs, update=False, echo=print):
        given.extend(lefs)
        return [], []

    monkeypatch.setattr("wilqa.pinaccess.check", checked)
    words = ["--out", str(tmp_path)] + [word for cell in cells for word in ("--cell", cell)]
    assert main(words) == 0
    names = sorted(cells or cell_names(ROOT / "cells"))
    assert sorted(Path(lef).name for lef in given) == [f"{name}.lef" for name in names]
    assert {Path(lef).parent for lef in given} == {tmp_path / "cells" / "lef"}


def test_platform_periods():
    # Metal2 tracks 0.42 um apart meet the 0.48 um sites again after 7 sites, and the
    # 3.78 um rows meet the 0.48 and 0.42 um y tracks again after 8 rows
    assert periods(SITE, HEIGHT, tracks()) == (7, 8)
    assert routing_layers(PLATFORM / "config.mk") == ("Metal2", "Metal5")


def test_placements_cover_every_class_once():
    macros = [Macro("wide_1", 17 * SITE, HEIGHT, "CoreSite", ["A"]),
              Macro("narrow_1", 3 * SITE, HEIGHT, "CoreSite", [])]
    placed = placements(macros, SITE, HEIGHT, tracks())
    for macro in macros:
        mine = [placement for placement in placed if placement.macro is macro]
        classes = {(placement.column, placement.row, placement.orientation) for placement in mine}
        assert len(mine) == len(classes) == 7 * 8 * 4
    rows = {}
    for placement in placed:
        assert (placement.x // SITE) % 7 == placement.column
        assert (placement.y // HEIGHT) % 8 == placement.row
        flipped = placement.orientation in ("FS", "S")
        assert rows.setdefault(placement.y, flipped) == flipped, "two orientations in one row"
    # Rows that touch share a rail: an unflipped row sits on a flipped one or on none
    for y, flipped in rows.items():
        below = rows.get(y - HEIGHT)
        assert below is None or below != flipped


# ------------------------------------------------------------------------------
# Log reading
# ------------------------------------------------------------------------------

def small():
    macro = Macro("cell_1", 4 * SITE, HEIGHT, "CoreSite", ["A", "Z"])
    return [Placement("cell_1__c0_r0_N", macro, 0, 0, "N", 0, 0),
            Placement("cell_1__c1_r0_FN", macro, 8 * SITE, 0, "FN", 1, 0)]


def log(counts, end=True, unique=2, extra=()):
    lines = [f"[INFO DRT-0164] Number of unique instances = {unique}."]
    lines += list(extra)
    lines += [f"PINACCESS {instance} {pin} {count}" for (instance, pin), count in counts.items()]
    if end:
        lines.append(f"PINACCESS END {len(counts)}")
    return "\n".join(lines)


def full(count=1):
    return {(placement.instance, pin): count for placement in small()
            for pin in placement.macro.pins}


def test_one_access_point_passes():
    counts, errors, refused = parse_log(log(full(1)), small())
    assert misses(counts, refused, errors, small(), SITE, HEIGHT, tracks()) == []
    assert errors == []


def test_no_access_point_is_named():
    counts = full(1)
    counts[("cell_1__c1_r0_FN", "Z")] = 0
    counts, errors, refused = parse_log(log(counts), small())
    found = misses(counts, refused, errors, small(), SITE, HEIGHT, tracks())
    assert found == ["cell_1 pin Z: no access point at column offset 1 (x 0.06 um past a "
                     "Metal2 track), row offset 0 (y 0.00 um past a Metal1 track), "
                     "orientation FN"]


def test_refused_pin_is_named_even_with_a_count():
    text = log(full(1), extra=["[ERROR DRT-0073] No access point for cell_1__c0_r0_N/A (cell_1)."])
    counts, errors, refused = parse_log(text, small())
    found = misses(counts, refused, errors, small(), SITE, HEIGHT, tracks())
    assert len(found) == 1 and found[0].startswith("cell_1 pin A:")


def test_stopped_run_names_only_the_refused_pins():
    # pin_access stops on DRT-0073, after which no pin holds a chosen access point
    text = log(full(0), extra=["[ERROR DRT-0073] No access point for cell_1__c1_r0_FN/Z (cell_1).",
                               "PINACCESS ERROR DRT-0073"])
    counts, errors, refused = parse_log(text, small())
    found = misses(counts, refused, errors, small(), SITE, HEIGHT, tracks())
    assert len(found) == 1 and found[0].startswith("cell_1 pin Z:")


def test_log_cut_short_fails():
    with pytest.raises(PinAccessError, match="ends before"):
        parse_log(log(full(), end=False), small())


def test_pin_left_out_fails():
    counts = full()
    del counts[("cell_1__c0_r0_N", "A")]
    with pytest.raises(PinAccessError, match="every pin"):
        parse_log(log(counts), small())


def test_garbled_line_fails():
    with pytest.raises(PinAccessError, match="unread pin access line"):
        parse_log(log(full(), extra=["PINACCESS cell_1__c0_r0_N A many"]), small())


def test_unique_instances_must_match():
    with pytest.raises(PinAccessError, match="1 unique instances among 2"):
        parse_log(log(full(), unique=1), small())
    with pytest.raises(PinAccessError, match="no unique instances"):
        parse_log(log(full()).split("\n", 1)[1], small())


# ------------------------------------------------------------------------------
# Inputs and tool failures
# ------------------------------------------------------------------------------

def test_garbled_tracks_fail(tmp_path):
    path = tmp_path / "make_tracks.tcl"
    path.write_text("make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0\n")
    with pytest.raises(InputError, match="lacks an offset or a pitch"):
        read_tracks(path)
    path.write_text("make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48\n")
    with pytest.raises(InputError, match="no tracks for Metal2, Metal3"):
        read_tracks(path)
    path.write_text("set tracks 1\n")
    with pytest.raises(InputError, match="unread line"):
        read_tracks(path)


def test_missing_or_garbled_lef_fails(tmp_path):
    with pytest.raises(InputError, match="LEF not found"):
        read_macro(tmp_path / "absent.lef")
    path = tmp_path / "cell.lef"
    path.write_text("MACRO cell_1\n  CLASS CORE ;\nEND cell_1\n")
    with pytest.raises(InputError, match="no SIZE"):
        read_macro(path)


def fake_openroad(tmp_path, body):
    path = tmp_path / "openroad"
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(0o755)
    return str(path)


@pytest.fixture
def tapend_lef():
    return ROOT / "lef" / "tapend_1.lef"


def test_missing_openroad_fails(tmp_path, tapend_lef):
    with pytest.raises(PinAccessError, match="not on PATH"):
        check([tapend_lef], tmp_path, home=FLOW_HOME, openroad=str(tmp_path / "absent"))


def test_crash_fails(tmp_path, tapend_lef):
    openroad = fake_openroad(tmp_path, "echo Segmentation fault; exit 139")
    with pytest.raises(PinAccessError, match="exited with status 139"):
        check([tapend_lef], tmp_path / "run", home=FLOW_HOME, openroad=openroad, records=tmp_path)


def test_silent_tool_fails(tmp_path, tapend_lef):
    openroad = fake_openroad(tmp_path, "exit 0")
    with pytest.raises(PinAccessError, match="ends before"):
        check([tapend_lef], tmp_path / "run", home=FLOW_HOME, openroad=openroad, records=tmp_path)


def test_missing_platform_fails(tmp_path, tapend_lef):
    with pytest.raises(PinAccessError, match="platform folder not found"):
        check([tapend_lef], tmp_path / "run", home=tmp_path)


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def platform_copy(tmp_path):
    """A platform folder with the files that a run reads, for a FLOW_HOME of its own."""
    home = tmp_path / "flow"
    for name in ("lef/sg13g2_tech.lef", "lef/sg13g2_stdcell.lef", "make_tracks.tcl", "config.mk"):
        target = home / "platforms" / "ihp-sg13g2" / name
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_bytes((PLATFORM / name).read_bytes())
    return home


def keyed_run(home, lef, out, version="26Q2"):
    files, config = platform_files(home)
    run = prepare(lef, out, files, SITE, HEIGHT, read_tracks(files["tracks.tcl"]), routing_layers(config))
    run.key = record_key(run, config, version)
    return run


def recorded(tmp_path, home, lef):
    """A folder holding a record of the run of lef, as a live run that passed writes it."""
    records = tmp_path / "records"
    run = keyed_run(home, lef, tmp_path / "first")
    write_record(records / f"{run.macro.name}.yaml", run, "26Q2")
    return records


def version_only(tmp_path):
    """An OpenROAD that gives its version and fails any run."""
    return fake_openroad(tmp_path, 'if [ "$1" = "-version" ]; then echo 26Q2; exit 0; fi; exit 3')


def test_matching_record_is_reused_without_a_run(tmp_path):
    lef = ROOT / "lef" / "tgdff_1.lef"
    records = recorded(tmp_path, FLOW_HOME, lef)
    placed, found = check([lef], tmp_path / "run", home=FLOW_HOME, openroad=version_only(tmp_path),
                          records=records)
    assert found == [] and len(placed) == 7 * 8 * 4


def test_lef_moved_one_grid_step_runs_again(tmp_path):
    lef = ROOT / "lef" / "tgdff_1.lef"
    records = recorded(tmp_path, FLOW_HOME, lef)
    text = lef.read_text()
    rect = re.search(r"RECT ([\d.]+) ", text)
    moved = tmp_path / "tgdff_1.lef"
    moved.write_text(text[:rect.start(1)] + f"{float(rect.group(1)) + 0.005:.3f}" + text[rect.end(1):])
    assert reusable(keyed_run(FLOW_HOME, lef, tmp_path / "same"), records)
    assert not reusable(keyed_run(FLOW_HOME, moved, tmp_path / "moved"), records)
    with pytest.raises(PinAccessError, match="exited with status 3"):
        check([moved], tmp_path / "run", home=FLOW_HOME, openroad=version_only(tmp_path), records=records)


def test_changed_platform_config_line_runs_again(tmp_path):
    lef = ROOT / "lef" / "tgdff_1.lef"
    home = platform_copy(tmp_path)
    records = recorded(tmp_path, home, lef)
    assert reusable(keyed_run(home, lef, tmp_path / "same"), records)
    config = home / "platforms" / "ihp-sg13g2" / "config.mk"
    config.write_text(config.read_text().replace("export MAX_ROUTING_LAYER    ?= Metal5",
                                                 "export MAX_ROUTING_LAYER    ?= Metal4", 1))
    assert not reusable(keyed_run(home, lef, tmp_path / "changed"), records)


def test_new_router_version_runs_again(tmp_path):
    lef = ROOT / "lef" / "tgdff_1.lef"
    records = recorded(tmp_path, FLOW_HOME, lef)
    assert not reusable(keyed_run(FLOW_HOME, lef, tmp_path / "newer", version="26Q3"), records)


@pytest.mark.parametrize("text, message", [
    ("cell: tgdff_1\nkey: [\n", "not a pin access record"),
    ("cell: tgdff_1\n", "keys cell, key"),
    ("cell: tgdff_1\nkey: abc\nrouter: 26Q2\nplacements: 224\npins: 672\nmisses: 0\nrun: now\n",
     "key is not a sha256"),
    (f"cell: tgdff_1\nkey: {'ab' * 32}\nrouter: 26Q2\nplacements: many\npins: 672\nmisses: 0\nrun: now\n",
     "placements is not a int"),
    (f"cell: tgdff_1\nkey: {'ab' * 32}\nrouter: 26Q2\nplacements: 224\npins: 672\nmisses: 3\nrun: now\n",
     "with misses"),
])
def test_garbled_record_fails(tmp_path, text, message):
    records = tmp_path / "records"
    records.mkdir()
    (records / "tgdff_1.yaml").write_text(text)
    with pytest.raises(InputError, match=message):
        check([ROOT / "lef" / "tgdff_1.lef"], tmp_path / "run", home=FLOW_HOME,
              openroad=version_only(tmp_path), records=records)


def test_record_written_by_a_run_reads_back(tmp_path):
    records = recorded(tmp_path, FLOW_HOME, ROOT / "lef" / "tgdff_1.lef")
    record = read_record(records / "tgdff_1.yaml")
    assert record["placements"] == 7 * 8 * 4 and record["pins"] == 3 * 7 * 8 * 4 and record["misses"] == 0


def test_every_row_cell_has_a_committed_record():
    cells = sorted(path.parent.name for path in (ROOT / "cells").glob("*/layout.py"))
    records = ROOT / "tests" / "records" / "pinaccess"
    assert sorted(path.stem for path in records.glob("*.yaml")) == cells
    for path in records.glob("*.yaml"):
        assert read_record(path)["cell"] == path.stem


def test_jobs_default_to_the_cores_a_run_may_use():
    held = subprocess.run(["taskset", "-c", "0", sys.executable, "-c",
                           "from wilqa.pinaccess import cores; print(cores())"],
                          cwd=ROOT, capture_output=True, text=True, check=True)
    assert held.stdout.strip() == "1"
    assert cores() == len(os.sched_getaffinity(0))
