# ==============================================================================
# cli.py : the wilqa command
# ==============================================================================

import argparse
import sys
from pathlib import Path

from wilqa.errors import InputError

ROOT = Path(__file__).resolve().parent.parent


def command_build(arguments):
    from wilqa.build import build

    written = build(arguments.slices, arguments.rules, arguments.out, only=arguments.cell)
    print(f"build: {len(written)} cells drawn")
    return 0


def parser():
    top = argparse.ArgumentParser(prog="wilqa", description="WILQA cell library tools")
    commands = top.add_subparsers(dest="command", required=True)

    build = commands.add_parser("build", help="draw every cell and write its LEF")
    build.add_argument("slices", help="folder holding pitch.yaml and the slice descriptions")
    build.add_argument("--rules", default=str(ROOT / "rules" / "sg13g2.yaml"))
    build.add_argument("--out", default="build")
    build.add_argument("--cell", action="append", help="draw only this cell (repeatable)")
    build.set_defaults(run=command_build)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return arguments.run(arguments)
    except InputError as error:
        print(f"wilqa {arguments.command}: {error}", file=sys.stderr)
        print("verdict: ERROR (input could not be read)")
        return 2


if __name__ == "__main__":
    sys.exit(main())
