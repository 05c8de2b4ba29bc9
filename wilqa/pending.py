# ==============================================================================
# pending.py : rows of signoff/pending by key prefix
# ==============================================================================

from pathlib import Path

from wilqa.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"


def pending_rows(prefix, path=PENDING):
    """Reasons of the rows whose key starts with prefix, by the rest of the key."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: pending list not found")
    rows = {}
    for line in path.read_text().splitlines():
        if line.startswith(prefix):
            key, _, reason = line.partition(" ")
            rows[key[len(prefix):]] = reason.strip()
    return rows
