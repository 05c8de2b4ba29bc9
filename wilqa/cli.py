# ==============================================================================
# cli.py : the wilqa command
# ==============================================================================

import argparse
import sys
from pathlib import Path

from wilqa.char.spice import SimulationError, UnsettledError
from wilqa.errors import InputError

ROOT = Path(__file__).resolve().parent.parent


def command_build(arguments):
    from wilqa.build import build

    written = build(arguments.slices, arguments.rules, arguments.out, only=arguments.cell)
    print(f"build: {len(written)} cells drawn")
    return 0


def command_char(arguments):
    from wilqa.char.corners import load_corners
    from wilqa.char.run import characterise, library_cells, write_views

    names = arguments.cell or library_cells()
    out = Path(arguments.out)
    # A reference or figure that a doubled lead or phase still moves is no figure at all
    try:
        corner, records, _ = characterise(names, arguments.corner, out=out / "char",
                                          extracted=arguments.netlists, jobs=arguments.jobs, cold=arguments.cold)
    except UnsettledError as error:
        print(f"wilqa char: {error}", file=sys.stderr)
        print("verdict: ERROR (a figure still moves at twice its lead, phases or wait)")
        return 2
    typical = corner["name"] == load_corners()[0]["name"]
    if arguments.cell:
        print("char: views not written, because --cell leaves cells out of the library")
    else:
        write_views(corner, records, build=out, typical=typical)
    print(f"verdict: PASS ({len(records)} cells characterised at {corner['name']})")
    return 0


def command_energy(arguments):
    from wilqa.sim.energy import parse_activities, sweep

    activities = parse_activities(arguments.activity)
    references = arguments.reference or None
    options = {"references": references} if references else {}
    # A run that gave no figures judged nothing, so it exits 2, apart from a missed crossover (1)
    try:
        status = sweep(arguments.cell, activities, arguments.corner, extracted=Path(arguments.netlists),
                       out=Path(arguments.out), jobs=arguments.jobs, **options)
    except SimulationError as error:
        print(f"wilqa sim: {error}", file=sys.stderr)
        print("verdict: ERROR (a simulation did not give its figures)")
        return 2
    print("verdict: PASS" if status == 0 else "verdict: FAIL (a crossover is missing or did not check)")
    return status


def command_report(arguments):
    from wilqa.report import report

    columns = report(arguments.out)
    for column in columns:
        print(column.line())
    cells = len({column.cell for column in columns})
    print(f"verdict: PASS ({cells} cells in {len(columns)} columns written to {arguments.out})")
    return 0


def command_check(arguments):
    from wilqa.checks.cells import open_liberty

    library = open_liberty(arguments.liberty)
    judge = {"clockload": check_clockload, "storage": check_storage}[arguments.check]
    failed = errors = 0
    for path in arguments.netlists:
        # A crash inside a check is an error of that netlist, never a fault it found
        try:
            passed = judge(path, library)
        except InputError as error:
            print(f"ERROR {Path(path).stem}: {error}")
            errors += 1
            continue
        except Exception as error:
            print(f"ERROR {Path(path).stem}: {type(error).__name__} inside check {arguments.check}: {error}")
            errors += 1
            continue
        failed += 0 if passed else 1
    cells = len(arguments.netlists)
    if errors:
        print(f"verdict: ERROR ({errors} of {cells} netlists could not be judged)")
        return 2
    print("verdict: PASS" if not failed else f"verdict: FAIL ({failed} of {cells} cells)")
    return 1 if failed else 0


def check_clockload(path, library):
    from wilqa.checks.clockload import BAND, clock_load

    load = clock_load(path, library)
    if not load.judged:
        print(f"{load.cell}: {load.reason}")
        return True
    areas = ", ".join(f"{net} ({' '.join(load.kinds[net])}) {area:.4f}" for net, area in load.areas.items())
    ratio = "-" if load.ratio is None else f"{load.ratio:.4f}"
    print(f"{load.cell}: {load.clock} gates {load.gate_cap:.2f} fF, Liberty {load.liberty:.2f} fF, "
          f"ratio {ratio} (band {BAND[0]:g} to {BAND[1]:g}), {'gated' if load.gated else 'not gated'}; "
          f"W x L in um2: {areas}")
    for fault in load.faults:
        print(f"FAIL {load.cell}: {fault}")
    return load.passed


def check_storage(path, library):
    from wilqa.checks.storage import phases, storage_nodes

    result = storage_nodes(path, library)
    if not result.judged:
        print(f"{result.cell}: {result.reason}")
        return True
    held = [node for node in result.nodes if node not in result.floating]
    print(f"{result.cell}: storage nodes {', '.join(result.nodes) or 'none'}; "
          f"held in every phase: {', '.join(held) or 'none'}")
    for node in result.floating:
        print(f"FAIL {result.cell}: storage node {node} floats with {phases(result, node)}")
    return result.passed


def command_pitch(arguments):
    from wilqa.checks.pitch import check_pitch

    name = Path(arguments.gds).stem
    # A crash inside the check is an error of the slice, never a pass
    try:
        result = check_pitch(arguments.gds, arguments.pitch, arguments.rules)
    except InputError:
        raise
    except Exception as error:
        print(f"ERROR {name}: {type(error).__name__} inside check pitch: {error}")
        print("verdict: ERROR (the slice could not be judged)")
        return 2
    print(f"{name}: {result.rows} rows of {result.columns} columns, {result.pins} pins, "
          f"{result.taps} tap pairs")
    for violation in result.violations:
        print(violation.line())
    if result.passed:
        print("verdict: PASS")
        return 0
    rows = len({violation.row for violation in result.violations})
    count = len(result.violations)
    print(f"verdict: FAIL ({count} violation{'' if count == 1 else 's'} in {rows} of {result.rows} rows)")
    return 1


def command_kitqa(arguments):
    from wilqa.kitqa import main

    return main(["--out", arguments.out] + (["--report", arguments.report] if arguments.report else []))


def command_proofs(arguments):
    from wilqa.proofs.run import main

    return main(["--out", arguments.out, "--rules", arguments.rules] +
                (["--report", arguments.report] if arguments.report else []))


def parser():
    top = argparse.ArgumentParser(prog="wilqa", description="WILQA cell library tools")
    commands = top.add_subparsers(dest="command", required=True)

    build = commands.add_parser("build", help="draw every cell and write its LEF")
    build.add_argument("slices", help="folder holding pitch.yaml and the slice descriptions")
    build.add_argument("--rules", default=str(ROOT / "rules" / "sg13g2.yaml"))
    build.add_argument("--out", default="build")
    build.add_argument("--cell", action="append", help="draw only this cell (repeatable)")
    build.set_defaults(run=command_build)

    char = commands.add_parser("char", help="characterise cells with ngspice into Liberty and Verilog")
    char.add_argument("--corner", required=True, help="corner name, or its process (tt, ss)")
    char.add_argument("--cell", action="append", help="characterise only this cell (repeatable)")
    char.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: cores)")
    char.add_argument("--netlists", default="build/extracted", help="folder of the extracted netlists")
    char.add_argument("--out", default="build", help="folder for char/, lib/ and verilog/")
    char.add_argument("--cold", action="store_true",
                      help="start setup and hold searches from their neighbours, not the committed Liberty")
    char.set_defaults(run=command_char)

    sim = commands.add_parser("sim", help="simulations on the extracted netlists")
    simulations = sim.add_subparsers(dest="simulation", required=True)
    energy = simulations.add_parser("energy", help="energy per cycle against D activity, and the crossover")
    energy.add_argument("cell", help="the flip-flop to sweep")
    energy.add_argument("--activity", required=True, help="comma-separated D activities; 0 and 1 are always run")
    energy.add_argument("--corner", required=True, help="corner name, or its process (tt, ss)")
    energy.add_argument("--reference", action="append",
                        help="reference cell (repeatable; default tgdff_1, sg13g2_dfrbpq_1, sg13g2_dfrbp_1)")
    energy.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: cores)")
    energy.add_argument("--netlists", default="build/extracted", help="folder of the extracted netlists")
    energy.add_argument("--out", default="build", help="folder for energy/")
    energy.set_defaults(run=command_energy)

    check = commands.add_parser("check", help="QA decks over extracted netlists and slices")
    checks = check.add_subparsers(dest="check", required=True)
    for name, about in (("clockload", "gate load on each clock net against the Liberty"),
                        ("storage", "storage nodes that float while their latch is closed")):
        deck = checks.add_parser(name, help=about)
        deck.add_argument("netlists", nargs="+", help="KLayout LVS netlists, one CELL.cir a cell")
        deck.add_argument("--liberty", default=None, help="Liberty file (default: the typical corner in lib/)")
        deck.set_defaults(run=command_check)
    pitch = checks.add_parser("pitch", help="slice rows against the pitch contract")
    pitch.add_argument("gds", help="slice GDS with one top cell")
    pitch.add_argument("--pitch", default=str(ROOT / "slices" / "pitch.yaml"), help="slice contract")
    pitch.add_argument("--rules", default=str(ROOT / "rules" / "sg13g2.yaml"))
    pitch.set_defaults(run=command_pitch)

    kit = commands.add_parser("kitqa", help="the decks over the kit's sg13g2_stdcell, findings reported")
    kit.add_argument("--out", default="build/kitqa", help="folder for the layout, the extraction and cells")
    kit.add_argument("--report", help="write the findings page here")
    kit.set_defaults(run=command_kitqa)

    proofs = commands.add_parser("proofs", help="rule proofs: every rule at and past its limit through the kit deck")
    proofs.add_argument("--rules", default=str(ROOT / "rules" / "sg13g2.yaml"))
    proofs.add_argument("--out", default="build/proofs", help="folder for the GDS and the DRC run")
    proofs.add_argument("--report", help="write the proof table to this page")
    proofs.set_defaults(run=command_proofs)

    report = commands.add_parser("report", help="write the flip-flop datasheet from the Liberty files")
    report.add_argument("--out", default="doc/cells.rst", help="page to write")
    report.set_defaults(run=command_report)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return arguments.run(arguments)
    except InputError as error:
        print(f"wilqa {arguments.command}: {error}", file=sys.stderr)
        print("verdict: ERROR (input could not be read)")
        return 2
    except SimulationError as error:
        print(f"wilqa {arguments.command}: {error}", file=sys.stderr)
        print("verdict: FAIL (a simulation did not give its figures)")
        return 1


if __name__ == "__main__":
    sys.exit(main())
