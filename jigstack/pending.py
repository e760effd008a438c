import re
from dataclasses import dataclass

from jigstack import project

PENDING = "signoff/pending"
_PRESENT = re.compile(r"jigstack:liberty:(?P<cell>[^/\s]+)/(?P<corner>[^/\s]+)/present")


class PendingError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    key: str
    reason: str


def read(path=None):
    path = project.path(PENDING, path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise PendingError(f"{path}: missing") from None

    rows = []
    seen = {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        fields = stripped.split(None, 1)
        if len(fields) < 2:
            raise PendingError(f"{path}:{number}: {fields[0]} has no reason")
        key, reason = fields
        if key in seen:
            raise PendingError(f"{path}:{number}: {key} is already listed on line {seen[key]}")
        seen[key] = number
        rows.append(Row(key, reason))
    return rows


def left_out_cells(rows):
    cells = {}
    for row in rows:
        match = _PRESENT.fullmatch(row.key)
        if match and match.group("cell").startswith("sg13g2_"):
            cells.setdefault(match.group("cell"), row.reason)
    return cells
