# ==============================================================================
# corners.py : corners of the specification and their model sections
# ==============================================================================

import tomllib
from pathlib import Path

from wilqa.errors import InputError

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "wilqa.limits.toml"
SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}


def load_corners(path=LIMITS):
    """The [[corner]] tables of the specification, in their order."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: specification not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: not valid TOML ({error})") from None
    corners = data.get("corner")
    if not isinstance(corners, list) or not corners:
        raise InputError(f"{path}: no [[corner]] table")
    for corner in corners:
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise InputError(f"{path}: a corner lacks {key}")
        if corner["process"] not in SECTIONS:
            raise InputError(f"{path}: corner {corner['name']} has unknown process {corner['process']}")
    return corners


def find_corner(name, path=LIMITS):
    """A corner by its full name or by its process (tt names the typical corner)."""
    corners = load_corners(path)
    for corner in corners:
        if name in (corner["name"], corner["process"]):
            return dict(corner, section=SECTIONS[corner["process"]])
    known = ", ".join(f"{corner['name']} ({corner['process']})" for corner in corners)
    raise InputError(f"unknown corner {name}; the specification has {known}")
