# ==============================================================================
# rules.py : the project's rule table, loaded from rules/sg13g2.yaml
# ==============================================================================

from pathlib import Path

import yaml

from wilqa.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "rules" / "sg13g2.yaml"


class Rules:
    """Rule values and layers by the kit's names; a missing name is an input error."""

    def __init__(self, path=DEFAULT):
        self.path = Path(path)
        if not self.path.is_file():
            raise InputError(f"{self.path}: rule table not found")
        try:
            data = yaml.safe_load(self.path.read_text())
        except yaml.YAMLError as error:
            raise InputError(f"{self.path}: not valid YAML ({error})") from None
        if not isinstance(data, dict) or not isinstance(data.get("rules"), dict):
            raise InputError(f"{self.path}: no 'rules' table")
        if not isinstance(data.get("layers"), dict):
            raise InputError(f"{self.path}: no 'layers' table")
        self.kit = data.get("kit")
        self.grid = data.get("grid")
        if not isinstance(self.grid, (int, float)) or self.grid <= 0:
            raise InputError(f"{self.path}: 'grid' is missing or not a positive number")
        self.entries = data["rules"]
        self.layer_table = data["layers"]

    def __getitem__(self, name):
        entry = self.entries.get(name)
        if entry is None:
            raise InputError(f"{self.path}: rule {name} is missing from the rule table")
        value = entry.get("value") if isinstance(entry, dict) else None
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise InputError(f"{self.path}: rule {name} has no numeric value")
        return float(value)

    def layer(self, name):
        pair = self.layer_table.get(name)
        if (not isinstance(pair, list) or len(pair) != 2
                or not all(isinstance(number, int) for number in pair)):
            raise InputError(f"{self.path}: layer {name} is missing or not [layer, datatype]")
        return tuple(pair)
