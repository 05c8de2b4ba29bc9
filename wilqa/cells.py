# ==============================================================================
# cells.py : a cell's pins, logic and size from its sources
# ==============================================================================

import re
from pathlib import Path

import yaml

from wilqa.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}
SUPPLIES = ("VDD", "VSS")


def pininfo(cdl_path, cell):
    """Signal and supply pins of a cell, in subcircuit order, from its CDL."""
    path = Path(cdl_path)
    if not path.is_file():
        raise InputError(f"{path}: schematic not found")
    ports, info, inside = None, {}, False
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].upper() == ".SUBCKT":
            inside = words[1] == cell
            if inside:
                ports = words[2:]
        elif inside and line.upper().startswith("*.PININFO"):
            for entry in words[1:]:
                name, _, kind = entry.partition(":")
                if kind not in DIRECTIONS:
                    raise InputError(f"{path}: PININFO entry {entry} is not NAME:I, :O or :B")
                info[name] = DIRECTIONS[kind]
        elif inside and words and words[0].upper() == ".ENDS":
            inside = False
    if ports is None:
        raise InputError(f"{path}: no .SUBCKT {cell}")
    missing = [port for port in ports if port not in info]
    if missing:
        raise InputError(f"{path}: ports {', '.join(missing)} of {cell} have no PININFO entry")
    return [(port, info[port]) for port in ports]


def lef_size(lef_path, cell):
    path = Path(lef_path)
    if not path.is_file():
        raise InputError(f"{path}: LEF not found")
    match = re.search(rf"MACRO {re.escape(cell)}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)",
                      path.read_text(), re.S)
    if not match:
        raise InputError(f"{path}: no SIZE for {cell}")
    return float(match.group(1)), float(match.group(2))


class Cell:
    """One library cell as its sources describe it."""

    def __init__(self, name, root=ROOT):
        self.name = name
        folder = Path(root) / "cells" / name
        if not folder.is_dir():
            raise InputError(f"unknown cell {name}: no folder {folder}")
        self.pins = pininfo(folder / f"{name}.cdl", name)
        self.signals = [(pin, kind) for pin, kind in self.pins if pin not in SUPPLIES]
        width, height = lef_size(Path(root) / "lef" / f"{name}.lef", name)
        self.area = round(width * height, 4)
        described = folder / "cell.yaml"
        self.logic = None
        if described.is_file():
            try:
                data = yaml.safe_load(described.read_text())
            except yaml.YAMLError as error:
                raise InputError(f"{described}: not valid YAML ({error})") from None
            if not isinstance(data, dict) or not isinstance(data.get("logic"), dict):
                raise InputError(f"{described}: no logic table")
            self.logic = data["logic"]

    def inputs(self):
        return [pin for pin, kind in self.signals if kind == "input"]

    def outputs(self):
        return [pin for pin, kind in self.signals if kind == "output"]
