# ==============================================================================
# test_rule_proofs.py : rule proofs, marker assignment and the one DRC run
# ==============================================================================

import json
from pathlib import Path

import pytest

from wilqa.errors import InputError
from wilqa.proofs import run
from wilqa.proofs.markers import assign, read_report
from wilqa.proofs.structures import PROOFS, structures
from wilqa.rules import Rules

CASES = Path(__file__).resolve().parent / "cases"
RULES = Rules()


def report_text(items, categories=None):
    """A KLayout report database holding items of (rule, cell, value)."""
    names = categories if categories is not None else sorted({rule for rule, _, _ in items})
    category_xml = "".join(f"<category><name>{name}</name><description>d</description>"
                           "<categories></categories></category>" for name in names)
    item_xml = "".join(f"<item><tags/><category>'{rule}'</category><cell>{cell}</cell><visited>false</visited>"
                       f"<multiplicity>1</multiplicity><values><value>{value}</value></values></item>"
                       for rule, cell, value in items)
    return ("<?xml version=\"1.0\" encoding=\"utf-8\"?><report-database><description/>"
            f"<categories>{category_xml}</categories><cells><cell><name>top</name></cell></cells>"
            f"<items>{item_xml}</items></report-database>")


def write_report(tmp_path, items, categories=None):
    path = tmp_path / "markers.lyrdb"
    path.write_text(report_text(items, categories))
    return path


BOXES = {"first": [0.0, 0.0, 2.0, 2.0], "second": [50.0, 0.0, 52.0, 2.0]}


# ------------------------------------------------------------------------------
# Marker assignment
# ------------------------------------------------------------------------------

def test_marker_inside_box_and_margin(tmp_path):
    report = write_report(tmp_path, [("Act.a", "top", "edge-pair: (0,0;0,1)/(0.145,1;0.145,0)"),
                                     ("M1.b", "top", "polygon: (50,-1;51,-1;51,0;50,0)")])
    _, markers = read_report(report)
    found = assign(markers, BOXES, 1.0, "top")
    assert found == {"first": ["Act.a"], "second": ["M1.b"]}


def test_marker_across_box_edge_fails(tmp_path):
    report = write_report(tmp_path, [("Act.a", "top", "edge: (2.5,0;3.005,0)")])
    _, markers = read_report(report)
    with pytest.raises(InputError, match=r"Act.a marker at \(2.500, 0.000\) lies in no structure's box"):
        assign(markers, BOXES, 1.0, "top")


def test_marker_in_no_box_fails(tmp_path):
    report = write_report(tmp_path, [("LU.a", "top", "box: (20,20;21,21)")])
    _, markers = read_report(report)
    with pytest.raises(InputError, match="LU.a marker at .* lies in no structure's box"):
        assign(markers, BOXES, 1.0, "top")


def test_marker_in_two_boxes_fails(tmp_path):
    boxes = {"first": [0.0, 0.0, 2.0, 2.0], "near": [2.5, 0.0, 4.0, 2.0]}
    report = write_report(tmp_path, [("Gat.b", "top", "edge-pair: (2.2,0;2.2,1)/(2.3,1;2.3,0)")])
    _, markers = read_report(report)
    with pytest.raises(InputError, match="Gat.b marker lies in the boxes of first and near"):
        assign(markers, boxes, 1.0, "top")


def test_marker_in_subcell_fails(tmp_path):
    report = write_report(tmp_path, [("Act.a", "Act_a_at_x", "box: (0,0;1,1)")])
    _, markers = read_report(report)
    with pytest.raises(InputError, match="reported in cell 'Act_a_at_x'"):
        assign(markers, BOXES, 1.0, "top")


def test_missing_report_fails(tmp_path):
    with pytest.raises(InputError, match="DRC report not found"):
        read_report(tmp_path / "none.lyrdb")


def test_empty_report_fails(tmp_path):
    path = tmp_path / "empty.lyrdb"
    path.write_text("")
    with pytest.raises(InputError, match="not a readable report"):
        read_report(path)


def test_garbled_report_fails():
    with pytest.raises(InputError, match="not a readable report"):
        read_report(CASES / "proofs_garbled.lyrdb")


def test_report_without_items_fails(tmp_path):
    path = tmp_path / "bare.lyrdb"
    path.write_text("<report-database><categories></categories></report-database>")
    with pytest.raises(InputError, match="no categories or items"):
        read_report(path)


def test_unparsed_value_fails(tmp_path):
    report = write_report(tmp_path, [("Act.a", "top", "float: 0.145")])
    with pytest.raises(InputError, match="item 1 has a value that is not a shape"):
        read_report(report)


def test_item_of_unknown_category_fails(tmp_path):
    report = write_report(tmp_path, [("Act.a", "top", "box: (0,0;1,1)")], categories=["Act.b"])
    with pytest.raises(InputError, match="item 1 names no category"):
        read_report(report)


# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

def small_manifest():
    entries = [
        {"name": "Act_a_at_x", "rule": "Act.a", "side": "at", "axis": "x", "value": 0.15, "limit": 0.15,
         "box": [0.0, 0.0, 2.0, 2.0]},
        {"name": "Act_a_below_x", "rule": "Act.a", "side": "below", "axis": "x", "value": 0.145,
         "limit": 0.15, "box": [50.0, 0.0, 52.0, 2.0]},
    ]
    return {"top": "top", "margin": 1.0, "spacing": 41.0, "structures": entries}


def one_rule_table(tmp_path):
    path = tmp_path / "rules.yaml"
    path.write_text("kit: ihp-sg13g2\ngrid: 0.005\nlayers: {Activ: [1, 0]}\n"
                    "rules:\n  Act.a: {value: 0.15, key: Act_a, deck: feol/5_5_activ.drc}\n")
    return path


def judged(tmp_path, items, pending="", categories=None):
    rows_pending = "\n".join(f"plan:proof:{name} reason" for name in run.NOT_DRAWN)
    (tmp_path / "pending").write_text(pending + rows_pending + "\n")
    report = write_report(tmp_path, items, categories or ["Act.a", "Act.d"])
    return run.judge(small_manifest(), report, one_rule_table(tmp_path), tmp_path / "pending")


DAMAGE = ("Act.a", "top", "edge-pair: (50,0;50,1)/(50.145,1;50.145,0)")


def test_judge_passes_exact_rule(tmp_path):
    rows, failures, misses = judged(tmp_path, [DAMAGE])
    assert failures == [] and misses == []
    assert [status for _, _, status in rows] == ["pass", "pass"]


def test_judge_fails_unflagged_damage(tmp_path):
    _, failures, _ = judged(tmp_path, [])
    assert failures == ["Act.a/below_x (0.145): expected Act.a, found no marker"]


def test_judge_fails_marker_on_clean(tmp_path):
    _, failures, _ = judged(tmp_path, [DAMAGE, ("Act.d", "top", "box: (0,0;0.15,0.5)")])
    assert failures == ["Act.a/at_x (0.15): expected no marker, found Act.d"]


def test_judge_fails_second_rule_in_either_order(tmp_path):
    other = ("Act.d", "top", "box: (50,0;50.145,0.5)")
    for items in ([DAMAGE, other], [other, DAMAGE]):
        _, failures, _ = judged(tmp_path, items)
        assert failures == ["Act.a/below_x (0.145): expected Act.a, found Act.a, Act.d"]


def test_judge_lists_pending_miss(tmp_path):
    _, failures, misses = judged(tmp_path, [], pending="plan:proof:Act.a/below_x deck gap\n")
    assert failures == []
    assert misses == ["Act.a/below_x (0.145): expected Act.a, found no marker"]


def test_judge_fails_stale_pending_row(tmp_path):
    _, failures, _ = judged(tmp_path, [DAMAGE], pending="plan:proof:Act.a/below_x deck gap\n")
    assert failures == ["Act.a/below_x: listed in signoff/pending but flagged exactly as expected"]


def test_judge_fails_pending_row_of_no_structure(tmp_path):
    _, failures, _ = judged(tmp_path, [DAMAGE], pending="plan:proof:Act.a/below_z typo\n")
    assert failures == ["Act.a/below_z: listed in signoff/pending, but no such structure is drawn"]


def test_judge_fails_unlisted_not_drawn(tmp_path):
    (tmp_path / "pending").write_text("")
    report = write_report(tmp_path, [DAMAGE], ["Act.a"])
    _, failures, _ = run.judge(small_manifest(), report, one_rule_table(tmp_path), tmp_path / "pending")
    assert failures == [f"{name}: not drawn and not listed in signoff/pending" for name in run.NOT_DRAWN]


def test_judge_fails_rule_the_deck_did_not_run(tmp_path):
    _, failures, _ = judged(tmp_path, [], categories=["Act.d"])
    assert "Act.a: the deck ran no check of this name" in failures


def test_judge_fails_missing_pending_list(tmp_path):
    report = write_report(tmp_path, [DAMAGE])
    with pytest.raises(InputError, match="pending list not found"):
        run.judge(small_manifest(), report, one_rule_table(tmp_path), tmp_path / "none")


# ------------------------------------------------------------------------------
# Structures and placement
# ------------------------------------------------------------------------------

def test_every_rule_of_the_table_is_drawn():
    drawn = structures(RULES)
    assert {proof.rule for proof in PROOFS} == set(RULES.entries)
    for rule in RULES.entries:
        sides = {structure.side for structure in drawn if structure.rule == rule}
        assert "at" in sides and sides - {"at"}, rule


def test_damage_is_one_grid_step_past_the_limit():
    for structure in structures(RULES):
        limit = RULES[structure.rule]
        step = {"at": 0, "below": -1, "above": 1}[structure.side] * RULES.grid
        if structure.axis:
            assert structure.value == pytest.approx(limit + step, abs=1e-9), structure.name
        else:
            proof = next(proof for proof in PROOFS if proof.rule == structure.rule)
            assert structure.value == pytest.approx(limit / proof.base * (proof.base + step), abs=1e-9)


def test_y_copy_is_the_x_copy_mirrored():
    drawn = {structure.name: structure for structure in structures(RULES)}
    for name, structure in drawn.items():
        if structure.axis == "y" and not name.startswith(("Cnt_a", "V1_a")):
            twin = drawn[name[:-1] + "x"]
            assert sorted(structure.sketch.shapes) == sorted(twin.sketch.transposed().shapes), name


def test_clean_and_damaged_differ_in_one_place():
    drawn = {structure.name: structure for structure in structures(RULES)}
    for name, structure in drawn.items():
        if structure.side == "at" or not structure.axis or structure.axis == "xy":
            continue
        prefix = name[:name.index(f"_{structure.side}_")]
        clean = drawn.get(f"{prefix}_at_{structure.axis}") or drawn[f"{prefix}_at_xy"]
        changed = set(structure.sketch.shapes) ^ set(clean.sketch.shapes)
        assert 0 < len(changed) <= 8, name


def test_boxes_stand_apart(tmp_path):
    placed = run.place(structures(RULES))
    assert run.MARGIN < run.SPACING / 2
    boxes = [box for _, _, box in placed]
    for index, first in enumerate(boxes):
        for second in boxes[index + 1:]:
            gap = max(second[0] - first[2], first[0] - second[2], second[1] - first[3], first[1] - second[3])
            assert gap >= run.SPACING - 1e-9


def test_run_deck_without_kit_fails(tmp_path):
    with pytest.raises(InputError, match="run_drc.py not found"):
        run.run_deck(tmp_path / "x.gds", tmp_path, pdk_root=tmp_path)


def fake_kit(tmp_path, body):
    script = tmp_path / "kit" / run.RUN_DRC
    script.parent.mkdir(parents=True)
    script.write_text(body)
    return tmp_path / "kit"


def test_run_deck_without_merged_report_fails(tmp_path):
    kit = fake_kit(tmp_path, "import sys\nsys.exit(0)\n")
    with pytest.raises(InputError, match="found 0"):
        run.run_deck(tmp_path / "x.gds", tmp_path / "out", pdk_root=kit)


def test_run_deck_crash_fails(tmp_path):
    kit = fake_kit(tmp_path, "raise SystemExit(3)\n")
    with pytest.raises(InputError, match="run_drc.py exited 3"):
        run.run_deck(tmp_path / "x.gds", tmp_path / "out", pdk_root=kit)


def test_failing_proof_run_exits_1(tmp_path, monkeypatch, capsys):
    # A deck that runs Act.a alone and flags nothing misses its damaged copies and every other rule
    report = report_text([], ["Act.a"])
    kit = fake_kit(tmp_path, "import sys\nfrom pathlib import Path\n"
                             "run_dir = [word[10:] for word in sys.argv if word.startswith('--run_dir=')][0]\n"
                             f"(Path(run_dir) / 'rule_proofs_full.lyrdb').write_text({report!r})\n")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    assert run.main(["--out", str(tmp_path / "proofs")]) == 1
    printed = capsys.readouterr().out
    assert "FAIL: Act.a" in printed and printed.rstrip().endswith("verdict: FAIL")


# ------------------------------------------------------------------------------
# The one DRC run
# ------------------------------------------------------------------------------

def test_rule_proofs_through_kit_deck(tmp_path, capsys):
    status = run.proofs(tmp_path / "proofs", report=tmp_path / "rule_proofs.rst")
    printed = capsys.readouterr().out
    assert status == 0, printed
    manifest = json.loads((tmp_path / "proofs" / "structures.json").read_text())
    page = (tmp_path / "rule_proofs.rst").read_text()
    assert all(f"``{entry['name']}``" in page for entry in manifest["structures"])
