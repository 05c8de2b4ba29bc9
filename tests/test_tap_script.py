# ==============================================================================
# test_tap_script.py : tapend_1 placement of the routed block
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent
# Without FLOW_HOME every test that needs the platform fails on its missing files
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "FLOW_HOME is not set"))
PLATFORM = FLOW_HOME / "platforms" / "ihp-sg13g2"
SITE, HEIGHT, TAP_SITES = 480, 3780, 3
GAP_SITES = 83

DEF = """\
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( {width} {height} ) ;
{rows}
END DESIGN
"""

SCRIPT = """\
read_lef {platform}/lef/sg13g2_tech.lef
read_lef {platform}/lef/sg13g2_stdcell.lef
read_lef {root}/lef/tapend_1.lef
read_def {def_file}
source {root}/flow/tap.tcl
foreach inst [[ord::get_db_block] getInsts] {{
  puts "TAP [[$inst getMaster] getName] [$inst getLocation] [$inst getOrient] [$inst getPlacementStatus]"
}}
"""


def place(tmp_path, rows, cell="tapend_1", gap="39.84"):
    """Runs tap.tcl on rows of the given site counts, N and FS in turn."""
    lines = []
    for index, sites in enumerate(rows):
        orient = "N" if index % 2 == 0 else "FS"
        lines.append(f"ROW ROW_{index} CoreSite 0 {index * HEIGHT} {orient} "
                     f"DO {sites} BY 1 STEP {SITE} 0 ;")
    def_file = tmp_path / "rows.def"
    def_file.write_text(DEF.format(width=max(rows) * SITE, height=len(rows) * HEIGHT,
                                   rows="\n".join(lines)))
    script = tmp_path / "run.tcl"
    script.write_text(SCRIPT.format(platform=PLATFORM, root=ROOT, def_file=def_file))
    env = {key: value for key, value in os.environ.items() if not key.startswith("WILQA_TAP")}
    if cell is not None:
        env["WILQA_TAP_CELL"] = cell
    if gap is not None:
        env["WILQA_TAP_GAP_UM"] = gap
    run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                         cwd=tmp_path, env=env, capture_output=True, text=True, timeout=120)
    taps = {}
    for line in run.stdout.splitlines():
        match = re.fullmatch(r"TAP (\S+) (-?\d+) (-?\d+) (\S+) (\S+)", line)
        if match:
            master, x, y, orient, status = match.groups()
            assert master == "tapend_1" and status == "FIRM"
            taps.setdefault(int(y) // HEIGHT, []).append((int(x) // SITE, orient))
    return run, {row: sorted(found) for row, found in taps.items()}


def gaps(starts):
    return [right - left - TAP_SITES for left, right in zip(starts, starts[1:])]


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def test_gaps_exactly_at_the_span(tmp_path):
    # 175 sites leave 172 for the tap starts, which is two full steps of 86
    run, taps = place(tmp_path, [175, 175])
    assert run.returncode == 0, run.stdout + run.stderr
    for row in (0, 1):
        starts = [start for start, _ in taps[row]]
        assert starts == [0, 86, 172]
        assert gaps(starts) == [GAP_SITES, GAP_SITES]


def test_one_site_past_the_span_takes_another_tap(tmp_path):
    run, taps = place(tmp_path, [176, 175])
    assert run.returncode == 0, run.stdout + run.stderr
    starts = [start for start, _ in taps[0]]
    assert len(starts) == 4
    assert starts[0] == 0 and starts[-1] == 176 - TAP_SITES
    assert max(gaps(starts)) <= GAP_SITES


def test_both_ends_of_every_row(tmp_path):
    rows = [6, 40, 90, 260, 511]
    run, taps = place(tmp_path, rows)
    assert run.returncode == 0, run.stdout + run.stderr
    for row, sites in enumerate(rows):
        starts = [start for start, _ in taps[row]]
        assert starts[0] == 0 and starts[-1] == sites - TAP_SITES
        assert max(gaps(starts)) <= GAP_SITES


def test_taps_take_the_row_orientation(tmp_path):
    run, taps = place(tmp_path, [50, 50])
    assert run.returncode == 0, run.stdout + run.stderr
    assert {orient for _, orient in taps[0]} == {"R0"}
    assert {orient for _, orient in taps[1]} == {"MX"}


# ------------------------------------------------------------------------------
# Inputs that must stop the flow
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell, gap, says", [
    (None, "39.84", "WILQA_TAP_CELL is not set"),
    ("tapend_1", None, "WILQA_TAP_GAP_UM is not set"),
    ("nokit_tap", "39.84", "no LEF macro nokit_tap"),
])
def test_missing_input_fails(tmp_path, cell, gap, says):
    run, taps = place(tmp_path, [175], cell=cell, gap=gap)
    assert run.returncode != 0
    assert says in run.stdout + run.stderr
    assert not taps


def test_row_too_short_for_two_taps_fails(tmp_path):
    run, taps = place(tmp_path, [5])
    assert run.returncode != 0
    assert "too short for two taps" in run.stdout + run.stderr


# ------------------------------------------------------------------------------
# Span from the row contract
# ------------------------------------------------------------------------------

def test_config_takes_the_span_from_pitch_yaml():
    pitch = yaml.safe_load((ROOT / "slices" / "pitch.yaml").read_text())
    config = ROOT / "flow" / "config.mk"
    run = subprocess.run(["make", "-s", "-f", str(config), f"DESIGN_CONFIG={config}",
                          "--eval", "show: ; @echo $(WILQA_TAP_GAP_UM)", "show"],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert float(run.stdout) == pitch["tap_span"]["gap"]
    assert round(pitch["tap_span"]["gap"] / 0.48) == GAP_SITES
    assert pitch["tap_span"]["gap"] <= 2 * 20.0
    assert pitch["tap_span"]["end"] <= 20.0
