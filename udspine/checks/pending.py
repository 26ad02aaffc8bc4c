# ------------------------------------------------------------------------------
# pending.py  own misses against the pending list
# ------------------------------------------------------------------------------

from pathlib import Path

PENDING = Path("signoff") / "pending"


class PendingError(Exception):
    pass


def read(root):
    """Rows of the pending list: key and reason."""
    path = Path(root) / PENDING
    if not path.is_file():
        raise PendingError(f"pending list not found: {path}")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        key, _, reason = text.partition(" ")
        if key in rows:
            raise PendingError(f"{path}:{number}: row {key} comes twice")
        rows[key] = reason.strip()
    return rows


def reconcile(rows, area, misses):
    """Misses that stand on no row, and rows of the area under which nothing misses."""
    keys = {f"{area}:{item}" for item in misses}
    listed = {key for key in rows if key.startswith(f"{area}:")}
    unlisted = sorted(keys - listed)
    stale = sorted(listed - keys)
    return unlisted, stale
