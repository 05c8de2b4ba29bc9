# ==============================================================================
# kitqa.py : the decks over the kit's sg13g2_stdcell library
# ==============================================================================

import argparse
import datetime
import os
import subprocess
import sys
import textwrap
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from wilqa.checks.cells import cell_pins, open_liberty
from wilqa.checks.clockload import BAND, clock_load
from wilqa.checks.pitch import check_pitch
from wilqa.checks.storage import phases, storage_nodes
from wilqa.errors import InputError
from wilqa.pending import pending_rows

ROOT = Path(__file__).resolve().parent.parent
PITCH = ROOT / "slices" / "pitch.yaml"
KIT = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell")
GDS = KIT / "gds" / "sg13g2_stdcell.gds"
LIBERTY = KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
RUN_LVS = Path("ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py")
TOP = "kitqa"
SPACING = (60.0, 12.0)   # um between cell origins, so no two cells share a net
COLUMNS = 10
LVS_TIMEOUT = 900

# Kit cells without logic, which the netlist checks do not judge
NO_LOGIC = {
    "sg13g2_fill_1":  "fill, no transistor",
    "sg13g2_fill_2":  "fill, no transistor",
    "sg13g2_fill_4":  "fill, no transistor",
    "sg13g2_fill_8":  "fill, no transistor",
    "sg13g2_decap_4": "decoupling capacitor, no pin but the supplies",
    "sg13g2_decap_8": "decoupling capacitor, no pin but the supplies",
    "sg13g2_antennanp": "antenna diode, no transistor",
}

# Kit cells that a check cannot judge, each with its reason and a pending row
# plan:kit:CELL:CHECK; none is known
CANNOT_JUDGE = {}

CHECKS = ("pitch", "clockload", "storage")


@dataclass
class Outcome:
    cell:     str
    check:    str
    state:    str                                   # "clean", "finding", "not judged", "error"
    lines:    list = field(default_factory=list)    # findings, or the reason
    figures:  dict = field(default_factory=dict)


# ------------------------------------------------------------------------------
# Layout and extraction
# ------------------------------------------------------------------------------

def kit_path(pdk_root, relative):
    path = Path(pdk_root or os.environ.get("PDK_ROOT", "")) / relative
    if not path.is_file():
        raise InputError(f"{path}: not found in the kit (PDK_ROOT={pdk_root or os.environ.get('PDK_ROOT')})")
    return path


def place_cells(kit_gds, out):
    """Every kit cell in one GDS, each in its own row position, and each alone for check pitch."""
    layout = kdb.Layout()
    layout.read(str(kit_gds))
    cells = sorted(layout.top_cells(), key=lambda cell: cell.name)
    singles = out / "cells"
    singles.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        alone = kdb.Layout()
        alone.dbu = layout.dbu
        target = alone.create_cell(cell.name)
        target.copy_tree(cell)
        alone.write(str(singles / f"{cell.name}.gds"))
    top = layout.create_cell(TOP)
    for index, cell in enumerate(cells):
        x = (index % COLUMNS) * SPACING[0]
        y = (index // COLUMNS) * SPACING[1]
        top.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(x, y)))
    gds = out / f"{TOP}.gds"
    layout.write(str(gds), kdb.SaveLayoutOptions())
    return gds, [cell.name for cell in cells]


def extract(gds, out, pdk_root=None):
    """One deep extraction of every cell with the kit's run_lvs.py; the netlist."""
    script = kit_path(pdk_root, RUN_LVS)
    run_dir = out / "lvs"
    run_dir.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(script), f"--layout={gds}", f"--topcell={TOP}", "--net_only",
               "--run_mode=deep", f"--run_dir={run_dir}"]
    start = time.monotonic()
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=LVS_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise InputError(f"run_lvs.py did not end within {LVS_TIMEOUT} s") from None
    (run_dir / "run_lvs.out").write_text(result.stdout + result.stderr)
    netlist = run_dir / f"{TOP}_extracted.cir"
    if result.returncode != 0 or not netlist.is_file():
        raise InputError(f"run_lvs.py exited {result.returncode} without {netlist.name}; "
                         f"see {run_dir / 'run_lvs.out'}")
    return netlist, time.monotonic() - start


# ------------------------------------------------------------------------------
# Checks, each cell on its own
# ------------------------------------------------------------------------------

def judge_pitch(cell, single):
    result = check_pitch(single, PITCH, row_cell=True)
    lines = [violation.line().replace("FAIL ", "", 1) for violation in result.violations]
    return Outcome(cell, "pitch", "finding" if lines else "clean", lines)


def judge_clockload(cell, netlist, library, no_logic):
    load = clock_load(netlist, library, cell=cell, no_logic=no_logic)
    if not load.judged:
        return Outcome(cell, "clockload", "not judged", [load.reason])
    figures = {"clock": load.clock, "gate_ff": load.gate_cap, "liberty_ff": load.liberty,
               "ratio": load.ratio, "gated": load.gated}
    return Outcome(cell, "clockload", "finding" if load.faults else "clean", list(load.faults), figures)


def judge_storage(cell, netlist, library, no_logic):
    result = storage_nodes(netlist, library, cell=cell, no_logic=no_logic)
    if not result.judged:
        return Outcome(cell, "storage", "not judged", [result.reason])
    lines = [f"storage node {node} floats with {phases(result, node)}" for node in result.floating]
    pins = cell_pins(library, cell)
    figures = {"nodes": list(result.nodes), "floating": list(result.floating), "outputs": list(pins.outputs)}
    return Outcome(cell, "storage", "finding" if lines else "clean", lines, figures)


def judge_cell(cell, check, run):
    """One check of one cell; anything but a finding or a clean verdict is an error."""
    try:
        return run()
    except InputError as error:
        return Outcome(cell, check, "error", [str(error)])
    except Exception as error:
        return Outcome(cell, check, "error", [f"{type(error).__name__} inside check {check}: {error}"])


def judge_all(cells, singles, netlist, library, no_logic=NO_LOGIC):
    outcomes = []
    for cell in cells:
        outcomes.append(judge_cell(cell, "pitch", lambda: judge_pitch(cell, singles / f"{cell}.gds")))
        outcomes.append(judge_cell(cell, "clockload",
                                   lambda: judge_clockload(cell, netlist, library, no_logic)))
        outcomes.append(judge_cell(cell, "storage",
                                   lambda: judge_storage(cell, netlist, library, no_logic)))
    outcomes += spread(outcomes, library)
    return outcomes


def spread(outcomes, library):
    """A finding for each kind of clocked cell whose ratios differ by more than 2 times."""
    kinds = {}
    for outcome in outcomes:
        ratio = outcome.figures.get("ratio") if outcome.check == "clockload" else None
        if ratio:
            group = library.cell(outcome.cell)
            kind = "ff" if group.get_groups("ff") else "latch"
            kinds.setdefault(kind, []).append((ratio, outcome.cell))
    found = []
    for kind, ratios in sorted(kinds.items()):
        low, high = min(ratios), max(ratios)
        if high[0] > 2 * low[0]:
            found.append(Outcome(f"all {kind}", "clockload spread", "finding",
                                 [f"ratio {high[0]:.2f} of {high[1]} is more than 2 times "
                                  f"{low[0]:.2f} of {low[1]}"]))
    return found


def verdict(outcomes, cannot_judge=CANNOT_JUDGE, pending=None):
    """Failures: every error that is not listed with a pending row, and every listing
    that has gone stale."""
    pending = pending_rows("plan:kit:") if pending is None else pending
    failures = []
    errors = {(outcome.cell, outcome.check): outcome for outcome in outcomes if outcome.state == "error"}
    for (cell, check), outcome in sorted(errors.items()):
        listed = (cell, check) in cannot_judge
        if not listed or f"{cell}:{check}" not in pending:
            failures.append(f"{cell} {check}: {'; '.join(outcome.lines)}")
    for cell, check in sorted(cannot_judge):
        if (cell, check) not in errors:
            failures.append(f"{cell} {check}: listed as not judgeable, but it was judged")
    return failures


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def summary(outcome):
    if outcome.state == "not judged":
        return "not judged"
    if outcome.state == "error":
        return "error"
    if outcome.check == "clockload":
        figures = outcome.figures
        text = f"{figures['clock']} {figures['gate_ff']:.2f} / {figures['liberty_ff']:.2f} fF, " \
               f"ratio {figures['ratio']:.2f}" if figures.get("ratio") else f"{figures['clock']}, no gate"
        return text + (", finding" if outcome.lines else "")
    if outcome.check == "storage":
        nodes = outcome.figures["nodes"]
        if not nodes:
            return "none"
        floating = outcome.figures["floating"]
        return ", ".join(f"{node} ({'floats' if node in floating else 'static'})" for node in nodes)
    return f"{len(outcome.lines)} findings" if outcome.lines else "clean"


def reading(outcomes, counts):
    """A paragraph on each kind of finding, from the figures of the run."""
    text = []
    if counts["pitch"]:
        text.append("Pitch findings are rail, NWell or pSD edges that differ from the bands of the "
                    "project's contract, which it took from the kit's cells; such a cell still abuts "
                    "the kit's own cells, but a WILQA slice edge next to it would see a step.")
    else:
        text.append("No cell breaks the row contract at its edges: the kit's rails and its NWell and "
                    "pSD bands at both sides of every cell are those of slices/pitch.yaml, which the "
                    "project took from them. Some cells step their NWell down inside the cell, which "
                    "the check does not cut.")
    ratios = {}
    for outcome in outcomes:
        ratio = outcome.figures.get("ratio") if outcome.check == "clockload" else None
        if ratio:
            ratios.setdefault(outcome.figures["clock"], []).append(ratio)
    spans = ", ".join(f"{min(values):.2f} to {max(values):.2f} on {pin} ({len(values)} cells)"
                      for pin, values in sorted(ratios.items()))
    text.append(f"The Liberty clock-pin capacitance of the kit's flip-flops and latches lies at {spans} "
                "times the oxide capacitance of the gates on the pin, as for the WILQA cells "
                "(doc/checks.rst). Because the kit wrote its own Liberty, this is the second check "
                "of the gate capacitance per area that check clockload uses: a figure off by 2 "
                "times would put these ratios near 0.35 or 1.4 alike." +
                (" The clock-load findings are listed in section 4." if counts["clockload"] else
                 f" No cell leaves the band of {BAND[0]:g} to {BAND[1]:g}, and no two cells of one kind "
                 "differ by more than 2 times."))
    outputs, inner = [], []
    for outcome in outcomes:
        if outcome.check == "storage" and outcome.state == "finding":
            for node in outcome.figures["floating"]:
                (outputs if node in outcome.figures.get("outputs", ()) else inner).append(
                    f"{outcome.cell} ({node})")
    if outputs:
        text.append("Storage findings on an output pin are three-state outputs, which float by design "
                    f"while disabled: {', '.join(outputs)}.")
    if inner:
        text.append("Storage findings on an inner net are nodes that no switch-level path holds: "
                    f"{', '.join(inner)}. In the tie cells this is the node of a device whose gate "
                    "is its own drain, which conducts only as a diode, so the switch-level model "
                    "cannot hold it; the tie output itself is held in every state.")
    if not outputs and not inner:
        text.append("Every storage node of every kit cell is held in every phase.")
    lines = []
    for paragraph in text:
        lines += textwrap.wrap(paragraph, 84) + [""]
    return lines[:-1]


def write_report(path, cells, outcomes, stamp, seconds):
    by_cell = {(outcome.cell, outcome.check): outcome for outcome in outcomes}
    findings = [outcome for outcome in outcomes if outcome.state == "finding"]
    counts = {check: sum(1 for outcome in findings if outcome.check == check) for check in CHECKS}
    lines = [
        ".. Generated by make kitqa (wilqa/kitqa.py); do not edit by hand.",
        "",
        "Decks over sg13g2_stdcell",
        "=========================",
        "",
        "1 Run",
        "-----",
        "",
        f"``make kitqa`` on {stamp} placed all {len(cells)} cells of the kit's",
        "``sg13g2_stdcell`` GDS in one layout, each in its own row position, and",
        f"extracted it once with the kit's ``run_lvs.py`` in deep mode ({seconds:.1f} s).",
        "Each cell was then judged on its own by ``check pitch`` as a one-cell row",
        "against the kit's own row (``CoreSite``, 0.44 um Metal1 rails and the NWell",
        "and pSD bands of ``slices/pitch.yaml``, pins not held to tracks), by",
        "``check clockload`` with the clock pin of the kit's typical Liberty file, and",
        "by ``check storage``. A finding names the rule that a cell breaks and never",
        "fails CI; an error does.",
        "",
        f"The run found {counts['pitch']} cells with pitch findings, {counts['clockload']} with",
        f"clock-load findings and {counts['storage']} with storage findings.",
        "",
        "2 Reading",
        "---------",
        "",
    ] + reading(outcomes, counts) + [
        "",
        "3 Cells",
        "-------",
        "",
        "The table gives each cell's outcome. Clock load reads gate capacitance over",
        "Liberty capacitance on the clock pin, and storage lists each storage node.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 22 18 30 30",
        "",
        "   * - cell",
        "     - pitch",
        "     - clock load",
        "     - storage",
    ]
    for cell in cells:
        lines += [f"   * - ``{cell}``"] + \
                 [f"     - {summary(by_cell[(cell, check)])}" for check in CHECKS]
    lines += ["", "4 Findings", "----------", "",
              "Each finding of the run is listed below, by cell and check.", ""]
    for outcome in findings:
        for line in outcome.lines:
            lines.append(f"* ``{outcome.cell}`` {outcome.check}: {line}")
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def kitqa(out, report=None, pdk_root=None):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    kit_gds = kit_path(pdk_root, GDS)
    library = open_liberty(kit_path(pdk_root, LIBERTY))
    gds, cells = place_cells(kit_gds, out)
    netlist, seconds = extract(gds, out, pdk_root)
    outcomes = judge_all(cells, out / "cells", netlist, library)

    for outcome in outcomes:
        if outcome.state in ("finding", "error"):
            for line in outcome.lines:
                print(f"{outcome.state} {outcome.cell} {outcome.check}: {line}")
    failures = verdict(outcomes)
    judged = sum(1 for outcome in outcomes if outcome.state in ("clean", "finding"))
    print(f"kitqa: {len(cells)} kit cells, {judged} judgements, "
          f"{sum(1 for outcome in outcomes if outcome.state == 'finding')} with findings, "
          f"run_lvs.py {seconds:.1f} s")
    if report:
        stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d, %H:%M UTC")
        write_report(report, cells, outcomes, stamp, seconds)
    for line in failures:
        print(f"FAIL: {line}")
    return failures


def main(argv=None):
    top = argparse.ArgumentParser(prog="python3 -m wilqa.kitqa",
                                  description="the decks over the kit's sg13g2_stdcell")
    top.add_argument("--out", default="build/kitqa")
    top.add_argument("--report", help="write the findings page here")
    arguments = top.parse_args(argv)
    try:
        failures = kitqa(arguments.out, arguments.report)
    except InputError as error:
        print(f"kitqa: {error}", file=sys.stderr)
        print("verdict: ERROR")
        return 2
    print("verdict: PASS (findings reported, none fails)" if not failures else
          f"verdict: FAIL ({len(failures)} outcomes are neither a finding nor a clean verdict)")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
