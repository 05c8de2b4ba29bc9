# ==============================================================================
# ruletable.py : rule table checked against the kit's DRC deck
# ==============================================================================

import argparse
import itertools
import json
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from wilqa.errors import InputError
from wilqa.rules import DEFAULT, Rules

# ------------------------------------------------------------------------------
# Kit files
# ------------------------------------------------------------------------------

KIT        = "ihp-sg13g2"
TECH       = Path("ihp-sg13g2/libs.tech/klayout/tech")
DECKS      = Path("drc/rule_decks")
VALUES     = "sg13g2_tech_default.json"
LAYERS     = "layers_def.drc"
LAYER_MAP  = "sg13g2.map"
BOUNDARY   = "prBoundary"
TOLERANCE  = 1e-9

# loop counters that appear in rule names
COUNTERS = {"met_no": range(2, 6), "via_no": range(2, 5)}

# shared JSON keys of the numbered metal and via rules
FAMILIES = [(re.compile(r"M[2-5]\."), "Mn_", "M2", "M5"),
            (re.compile(r"V[2-4]\."), "Vn_", "V2", "V4")]

PURPOSES = {"": "drw", "pin": "pin", "text": "text"}

OUTPUT       = re.compile(r"""\.output\(\s*(["'])(.+?)\1\s*(?:,\s*(["'])(.*?)\3)?""", re.S)
ASSIGNMENT   = re.compile(r"""^\s*(\w+)\s*=\s*drc_rules\[\s*(["'])(\w+)\2\s*\]""", re.M)
INTERPOLATED = re.compile(r"#\{(\w+)\}")
STATED       = re.compile(r"=\s*(\d+(?:\.\d+)?)\s*$")
LAYER_LINE   = re.compile(r"^\s*(\w+)\s*=\s*(?:get_polygons|labels)\(\s*(\d+)\s*,\s*(\d+)\s*\)", re.M)


def read_text(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: cannot be read ({error})") from None


def number_text(value):
    return f"{value:g}"


def expand(name):
    counters = INTERPOLATED.findall(name)
    if not all(counter in COUNTERS for counter in counters):
        return []
    names = []
    for numbers in itertools.product(*(COUNTERS[counter] for counter in counters)):
        expanded = name
        for counter, number in zip(counters, numbers):
            expanded = expanded.replace(f"#{{{counter}}}", str(number), 1)
        names.append(expanded)
    return names


def kit_keys(name):
    keys = [name.replace(".", "_")]
    for pattern, prefix, _, _ in FAMILIES:
        if pattern.match(name):
            keys.append(prefix + name.split(".", 1)[1].replace(".", "_"))
    return keys


def key_owner(key):
    for _, prefix, first, last in FAMILIES:
        if key.startswith(prefix):
            rule = key[len(prefix):].replace("_", ".")
            return f"{first}.{rule} to {last}.{rule}"
    return key.replace("_", ".")


def stated_value(message):
    match = STATED.search(message)
    return float(match[1]) if match else None


# ------------------------------------------------------------------------------
# Deck files
# ------------------------------------------------------------------------------

class Deck:
    """The rules that one .drc file reports, with their messages and JSON keys."""

    def __init__(self, path):
        text = read_text(path)
        self.keys_by_variable = {}
        for match in ASSIGNMENT.finditer(text):
            self.keys_by_variable.setdefault(match[1], set()).add(match[3])

        self.reports = {}
        for match in OUTPUT.finditer(text):
            for name in expand(match[2]):
                self.reports.setdefault(name, []).append(match[4] or "")
        if not self.reports:
            raise InputError(f"{path}: no output() lines, so the deck file is damaged")

    def keys_read(self, messages):
        keys = set()
        for message in messages:
            for variable in INTERPOLATED.findall(message):
                keys |= self.keys_by_variable.get(variable, set())
        return keys


class Kit:
    """The installed kit's rule values, deck files and layer numbers."""

    def __init__(self, pdk_root=None):
        root = pdk_root or os.environ.get("PDK_ROOT")
        if not root:
            raise InputError("PDK_ROOT is not set and no kit root was given")
        self.tech = Path(root) / TECH
        self.decks = self.tech / DECKS
        if not self.decks.is_dir():
            raise InputError(f"{self.decks}: {KIT} DRC rule decks not found")

        self.values = self.load_values(self.decks / VALUES)
        self.layers = self.load_layers(self.decks / LAYERS)
        self.boundary = self.load_boundary(self.tech / LAYER_MAP)
        self.opened = {}

    @staticmethod
    def load_values(path):
        try:
            data = json.loads(read_text(path))
        except json.JSONDecodeError as error:
            raise InputError(f"{path}: not valid JSON ({error})") from None
        values = data.get("drc_rules") if isinstance(data, dict) else None
        if not isinstance(values, dict) or not values:
            raise InputError(f"{path}: no 'drc_rules' table")
        return values

    @staticmethod
    def load_layers(path):
        layers = {match[1]: (int(match[2]), int(match[3]))
                  for match in LAYER_LINE.finditer(read_text(path))}
        if not layers:
            raise InputError(f"{path}: no layer definitions, so the file is damaged")
        return layers

    @staticmethod
    def load_boundary(path):
        # The map is optional here. Without a DIEAREA row the boundary purpose is only noted.
        if not path.is_file():
            return None
        for line in read_text(path).splitlines():
            fields = line.split()
            if fields and fields[0] == "DIEAREA":
                if len(fields) < 4 or not (fields[-2].isdigit() and fields[-1].isdigit()):
                    raise InputError(f"{path}: DIEAREA row is not 'name type layer datatype'")
                return (int(fields[-2]), int(fields[-1]))
        return None

    def deck(self, name):
        path = (self.decks / name).resolve()
        if self.decks.resolve() not in path.parents or not path.is_file():
            return None
        if path not in self.opened:
            self.opened[path] = Deck(path)
        return self.opened[path]


# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------

@dataclass
class Verdict:
    name:     str
    shown:    str
    problems: list = field(default_factory=list)
    note:     str = "ok"


def judge_rule(kit, name, value, key, deck_name):
    verdict = Verdict(name, number_text(value))

    deck = kit.deck(deck_name)
    messages = []
    if deck is None:
        verdict.problems.append(f"deck file {deck_name} is not in the kit's rule decks")
    else:
        messages = deck.reports.get(name, [])
        if not messages:
            verdict.problems.append(f"{deck_name} reports no rule {name}")

    stated = [number for number in map(stated_value, messages) if number is not None]
    for number in stated:
        if abs(number - value) > TOLERANCE:
            verdict.problems.append(f"table has {number_text(value)}, "
                                    f"{deck_name} states {number_text(number)}")

    candidates = kit_keys(name)
    if key is None:
        held = [candidate for candidate in candidates if candidate in kit.values]
        if held:
            verdict.problems.append(f"key is null but {VALUES} holds {held[0]}")
        elif not stated:
            verdict.problems.append(f"key is null and {deck_name} states no value for {name}")
        return verdict

    if key not in kit.values:
        verdict.problems.append(f"key {key} is not in {VALUES}")
        return verdict

    read = deck.keys_read(messages) if deck else set()
    if read and key not in read:
        verdict.problems.append(f"key {key}, but {deck_name} reads {' and '.join(sorted(read))}")
    elif not read and key not in candidates:
        verdict.problems.append(f"key {key} holds the value of {key_owner(key)}, not of {name} "
                                f"(the kit would name it {' or '.join(candidates)})")

    kit_value = kit.values[key]
    if not isinstance(kit_value, (int, float)) or isinstance(kit_value, bool):
        verdict.problems.append(f"{VALUES} holds {key} = {kit_value!r}, not a number")
    elif abs(kit_value - value) > TOLERANCE:
        verdict.problems.append(f"table has {number_text(value)}, "
                                f"{VALUES} has {key} = {number_text(kit_value)}")
    return verdict


def judge_layer(kit, name, pair):
    verdict = Verdict(name, f"{pair[0]}/{pair[1]}")
    base, _, purpose = name.partition(".")

    # The deck reads the boundary as 189/0, while cells draw it with the boundary
    # purpose, so the purpose is compared with the map's DIEAREA row instead.
    if base == BOUNDARY:
        deck_pair = kit.layers.get(f"{base.lower()}_drw")
        deck_shown = f"{deck_pair[0]}/{deck_pair[1]}" if deck_pair else "nothing"
        if deck_pair and deck_pair[0] != pair[0]:
            verdict.problems.append(f"layer {pair[0]}, but {LAYERS} reads {deck_shown}")
        elif kit.boundary is None:
            verdict.note = (f"not judged by the deck (it reads {deck_shown}), "
                            f"and no DIEAREA row was found in {LAYER_MAP}")
        elif kit.boundary != pair:
            verdict.problems.append(f"{LAYER_MAP} has DIEAREA at "
                                    f"{kit.boundary[0]}/{kit.boundary[1]}")
        else:
            verdict.note = (f"ok against {LAYER_MAP} DIEAREA "
                            f"(the deck reads {deck_shown}, so it does not judge the purpose)")
        return verdict

    suffix = PURPOSES.get(purpose)
    if suffix is None:
        verdict.problems.append(f"{LAYERS} has no purpose like '{purpose}'")
        return verdict
    variable = f"{base.lower()}_{suffix}"
    found = kit.layers.get(variable)
    if found is None:
        verdict.problems.append(f"{LAYERS} defines no {variable}")
    elif found != tuple(pair):
        verdict.problems.append(f"{LAYERS} has {variable} at {found[0]}/{found[1]}")
    return verdict


def load_table(table_path):
    rules = Rules(table_path)
    if rules.kit is None:
        raise InputError(f"{rules.path}: table names no kit, {KIT} expected")
    if rules.kit != KIT:
        raise InputError(f"{rules.path}: table is for kit '{rules.kit}', "
                         f"but this check reads {KIT}")

    entries = []
    for name, entry in rules.entries.items():
        value = rules[name]
        key, deck = entry.get("key"), entry.get("deck")
        if key is not None and not isinstance(key, str):
            raise InputError(f"{rules.path}: rule {name} has a key that is not a name")
        if not isinstance(deck, str) or not deck:
            raise InputError(f"{rules.path}: rule {name} names no deck file")
        entries.append((str(name), value, key, deck))
    layers = [(str(name), rules.layer(name)) for name in rules.layer_table]
    return entries, layers


def judge(table_path=DEFAULT, pdk_root=None):
    entries, layers = load_table(table_path)
    kit = Kit(pdk_root)
    verdicts = [judge_rule(kit, *entry) for entry in entries]
    verdicts += [judge_layer(kit, *layer) for layer in layers]
    return verdicts


def check_rule_table(table_path=DEFAULT, pdk_root=None):
    """Problems between the rule table and the kit; an empty list means agreement."""
    return [f"{verdict.name}: {problem}"
            for verdict in judge(table_path, pdk_root)
            for problem in verdict.problems]


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wilqa.checks.ruletable",
                                     description=f"check the rule table against the {KIT} DRC deck")
    parser.add_argument("table", nargs="?", default=str(DEFAULT))
    parser.add_argument("--pdk-root", help="kit root (default: $PDK_ROOT)")
    arguments = parser.parse_args(argv)

    try:
        verdicts = judge(arguments.table, arguments.pdk_root)
    except InputError as error:
        print(f"ruletable: {error}", file=sys.stderr)
        print("verdict: ERROR (input could not be read)")
        return 2

    for verdict in verdicts:
        if not verdict.problems:
            print(f"{verdict.name} {verdict.shown} {verdict.note}")
        for problem in verdict.problems:
            print(f"{verdict.name} {verdict.shown} FAIL {problem}")

    failed = [verdict for verdict in verdicts if verdict.problems]
    if failed:
        print(f"verdict: FAIL ({len(failed)} of {len(verdicts)} entries disagree with {KIT})")
        return 1
    print(f"verdict: PASS ({len(verdicts)} rules and layers agree with {KIT})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
