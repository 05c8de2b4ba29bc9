#!/usr/bin/env python3
# ==============================================================================
# clock_coupling.py : coupling between opposite clock nets, extracted
# ==============================================================================
#
# Usage: clock_coupling.py STAGE [--extracted FOLDER] [--source TEXT]
# STAGE is the key (before or after) under which doc/clock_coupling.yaml keeps the run.

import argparse
import datetime
import math
import re
import sys
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parents[2]
RECORD = ROOT / "doc" / "clock_coupling.yaml"

# Net pairs that swing in opposite senses, by cell
PAIRS = {
    "tgdff_1": [("ckn", "ckp")],
    "glatp_1": [("ckg", "ckg_n")],
    "glatn_1": [("ckg", "ckg_n")],
    "gdff_1":  [("ckgm", "ckgm_n"), ("ckgs", "ckgs_n")],
}

CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value_of(text, where):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)F?", text, re.IGNORECASE)
    try:
        value = float(match.group(1)) if match else None
    except ValueError:
        value = None
    if value is None or not math.isfinite(value):
        raise SystemExit(f"{where}: capacitor value {text!r} not read")
    return value * UNITS[match.group(2).lower()]


def base_net(name):
    """A net's own name, without the x__n piece suffix of an RC extraction."""
    return name.split("__")[0]


def coupling(path, cell, pairs):
    """Sum of the capacitors between each pair of nets inside the cell's subcircuit, in fF."""
    if not path.is_file():
        raise SystemExit(f"{path}: extracted netlist not found")
    inside, seen, nets = False, False, set()
    sums = {pair: 0.0 for pair in pairs}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and words[1:2] == [cell]:
            inside, seen = True, True
            nets.update(words[2:])
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if keyword[:1] not in ("*", "+", "."):
            nets.update(base_net(word) for word in words[1:] if "=" not in word)
        if not line[:1].upper() == "C":
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise SystemExit(f"{path}:{number}: capacitor line not read: {line}")
        one, two = base_net(match.group(1)), base_net(match.group(2))
        for pair in pairs:
            if {one, two} == set(pair):
                sums[pair] += value_of(match.group(3), f"{path}:{number}") * 1e15
    if not seen:
        raise SystemExit(f"{path}: no .subckt {cell}")

    # A renamed net would otherwise read as no coupling at all
    missing = sorted({net for pair in pairs for net in pair} - nets)
    if missing:
        raise SystemExit(f"{path}: {cell} has no net {', '.join(missing)}")
    return {f"{a}-{b}": round(value, 4) for (a, b), value in sums.items()}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("stage", choices=("before", "after"))
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--source", required=True, help="the sources that were extracted")
    args = parser.parse_args(argv)

    cells = {}
    for cell, pairs in PAIRS.items():
        cells[cell] = coupling(Path(args.extracted) / f"{cell}.spice", cell, pairs)
        for pair, value in cells[cell].items():
            print(f"{cell:8} {pair:14} {value:8.3f} fF")

    try:
        record = yaml.safe_load(RECORD.read_text()) if RECORD.is_file() else {}
    except yaml.YAMLError as error:
        raise SystemExit(f"{RECORD}: not readable as YAML ({error})") from None
    if not isinstance(record or {}, dict):
        raise SystemExit(f"{RECORD}: not a mapping of stages")
    record = {key: value for key, value in (record or {}).items() if key in ("before", "after")}
    record[args.stage] = {
        "run": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "source": args.source,
        "unit": "fF",
        "cells": cells,
    }
    header = ("# ==============================================================================\n"
              "# clock_coupling.yaml : written by tests/cases/clock_coupling.py\n"
              "# ==============================================================================\n"
              "# Sum of the extracted capacitors between nets that swing in opposite senses.\n\n")
    RECORD.write_text(header + yaml.safe_dump(record, sort_keys=False))
    return 0


if __name__ == "__main__":
    sys.exit(main())
