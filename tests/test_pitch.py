# ==============================================================================
# test_pitch.py : check pitch on clean and damaged slices
# ==============================================================================

import importlib.util
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest
import yaml

from wilqa import cli
from wilqa.checks.pitch import MISSING, TOLERANCE, check_pitch, read_contract
from wilqa.errors import InputError

ROOT    = Path(__file__).resolve().parent.parent
PITCH   = ROOT / "slices" / "pitch.yaml"
GARBLED = ROOT / "tests" / "cases" / "build_slices_garbled" / "pitch.yaml"

spec = importlib.util.spec_from_file_location("pitch_cases", ROOT / "tests" / "cases" / "pitch_cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)

CLEAN   = [name for name, entry in cases.CASES.items() if entry[0] == "pass"]
DAMAGED = [name for name, entry in cases.CASES.items() if entry[0] == "fail"]


@pytest.fixture(scope="module")
def frame():
    return cases.Frame()


def draw(tmp_path, frame, name):
    return cases.draw(name, tmp_path / f"{name}.gds", frame)


def run(*arguments):
    return cli.main(["check", "pitch", *map(str, arguments)])


# ------------------------------------------------------------------------------
# Clean and damaged slices
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", CLEAN)
def test_clean_slice_passes(tmp_path, frame, name):
    result = check_pitch(draw(tmp_path, frame, name), PITCH)
    assert result.passed, [violation.line() for violation in result.violations]
    assert result.columns == len(cases.KINDS)


@pytest.mark.parametrize("name", DAMAGED)
def test_damaged_slice_fails_its_rule(tmp_path, frame, name):
    _, rule, _, _ = cases.CASES[name]
    result = check_pitch(draw(tmp_path, frame, name), PITCH)
    assert {violation.rule for violation in result.violations} == {rule}
    assert {violation.row for violation in result.violations} == ({1} if name == "upper_row" else {0})
    worst = result.violations[0].deviation
    assert worst == MISSING or worst == pytest.approx(frame.step) or worst == pytest.approx(2 * frame.step)


# The cases are written on a 1 nm grid, so TOLERANCE is one database unit
@pytest.mark.parametrize("units, passes", [(-1, True), (1, True), (-2, False), (2, False)])
def test_pin_within_the_tolerance_of_its_track_passes(tmp_path, frame, units, passes):
    cells = cases.stack(frame)
    shift = units * TOLERANCE
    cases.move(cells, 0, cases.BITS[0], f"pin {cases.PINS[0]}", left=shift, right=shift)
    result = check_pitch(cases.write(frame, cells, tmp_path / "shifted.gds"), PITCH)
    assert result.passed is passes, [violation.line() for violation in result.violations]
    if not passes:
        assert [(violation.rule, violation.deviation) for violation in result.violations] == \
            [("pins", pytest.approx(2 * TOLERANCE))]


def test_stack_counts_rows_pins_and_taps(tmp_path, frame):
    result = check_pitch(draw(tmp_path, frame, "clean"), PITCH)
    bits = cases.KINDS.count("bit")
    taps = cases.KINDS.count("tap")
    assert (result.rows, result.pins, result.taps) == (2, 2 * bits * len(frame.offsets), 2 * 2 * taps)


def test_pin_report_names_row_pin_x_and_offset(tmp_path, frame):
    name = cases.PINS[0]
    result = check_pitch(draw(tmp_path, frame, f"pin_{name.lower()}_left"), PITCH)
    offset = frame.offsets[name]
    column = cases.BITS[0]
    x = cases.ORIGIN[0] + column * frame.width + offset - frame.step
    assert [violation.line() for violation in result.violations] == [
        f"FAIL pins row 0 x {x:.3f}: pin {name}0 at offset {offset - frame.step:.3f} in column {column} "
        f"against {offset:.3f} ({frame.step:.3f} um off)"]


def test_upper_row_is_reported_in_its_own_frame(tmp_path, frame):
    result = check_pitch(draw(tmp_path, frame, "upper_row"), PITCH)
    half = frame.rail_half
    inside = f"VSS rail {-half - frame.step:.3f}..{half - frame.step:.3f} against {-half:.3f}..{half:.3f}"
    assert inside in [violation.text for violation in result.violations]


@pytest.mark.parametrize("name, first, second", [("pins_larger_left", 0, 1), ("pins_larger_right", 1, 0)])
def test_larger_deviation_first_in_both_orders(tmp_path, frame, name, first, second):
    result = check_pitch(draw(tmp_path, frame, name), PITCH)
    pin = cases.PINS[0]
    assert [violation.text.split()[1] for violation in result.violations] == [f"{pin}{first}", f"{pin}{second}"]
    assert [violation.deviation for violation in result.violations] == \
        [pytest.approx(2 * frame.step), pytest.approx(frame.step)]


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_command_line_exit_codes(tmp_path, frame):
    command = [sys.executable, "-m", "wilqa.cli", "check", "pitch", "--pitch", str(PITCH)]
    damaged = subprocess.run(command + [str(draw(tmp_path, frame, "vss_up"))],
                             cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert damaged.returncode == 1, damaged.stdout + damaged.stderr
    lines = damaged.stdout.splitlines()
    assert lines[-1].startswith("verdict: FAIL")
    assert all(line.startswith("FAIL rails row 0 ") for line in lines[1:-1])
    assert run(draw(tmp_path, frame, "clean"), "--pitch", PITCH) == 0


def test_unreadable_inputs_exit_2(tmp_path, frame, capsys):
    clean = draw(tmp_path, frame, "clean")
    garbled_gds = tmp_path / "garbled.gds"
    garbled_gds.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream")
    assert run(clean, "--pitch", tmp_path / "missing.yaml") == 2
    assert run(clean, "--pitch", GARBLED) == 2
    assert run(tmp_path / "missing.gds", "--pitch", PITCH) == 2
    assert run(garbled_gds, "--pitch", PITCH) == 2
    assert run(draw(tmp_path, frame, "no_rails"), "--pitch", PITCH) == 2
    two_tops = gdstk.read_gds(str(clean))
    two_tops.add(gdstk.Cell("stray"))
    two_tops.write_gds(str(tmp_path / "two_tops.gds"))
    assert run(tmp_path / "two_tops.gds", "--pitch", PITCH) == 2
    output = capsys.readouterr()
    assert output.out.count("verdict: ERROR") == 6
    for message in ("slice contract not found", "not valid YAML", "GDS not found", "not a readable GDS",
                    "no Metal1 rail on any cut", "2 top cells"):
        assert message in output.err


@pytest.mark.parametrize("keys", [("bit_pitch",), ("tap_span", "gap"), ("pin_tracks", "offsets"),
                                  ("rail", "y", "VDD"), ("psd", "rail_y")])
def test_missing_contract_key_exits_2(tmp_path, frame, keys):
    data = yaml.safe_load(PITCH.read_text())
    node = data
    for key in keys[:-1]:
        node = node[key]
    del node[keys[-1]]
    contract = tmp_path / "pitch.yaml"
    contract.write_text(yaml.safe_dump(data))
    with pytest.raises(InputError, match=f"key {'.'.join(keys)} is missing"):
        read_contract(contract)
    assert run(draw(tmp_path, frame, "clean"), "--pitch", contract) == 2


def test_crash_inside_the_check_exits_2(tmp_path, frame, monkeypatch, capsys):
    def broken(*arguments):
        raise ZeroDivisionError("division by zero")

    monkeypatch.setattr("wilqa.checks.pitch.check_pitch", broken)
    assert run(draw(tmp_path, frame, "clean"), "--pitch", PITCH) == 2
    assert "ZeroDivisionError inside check pitch" in capsys.readouterr().out
