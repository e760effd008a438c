import re
from dataclasses import dataclass

from jigstack import project
from jigstack.library import PROCESS_NAMES

PENDING = "signoff/pending"
_PRESENT = re.compile(r"jigstack:liberty:(?P<cell>[^/\s]+)/(?P<corners>[^/\s]+)/present")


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


def row_processes(row, corners):
    # a cell leaves the libraries of a whole process, so a row names every
    # corner of one process or of all of them
    if corners == "*":
        return set(PROCESS_NAMES)
    for process, name in PROCESS_NAMES.items():
        if corners == f"{name}_*":
            return {process}
    patterns = ", ".join(f"{name}_*" for name in PROCESS_NAMES.values())
    raise PendingError(f"{row.key}: a cell row names the corners {patterns} or *, not {corners}")


def left_out(rows):
    cells = {}
    for row in rows:
        match = _PRESENT.fullmatch(row.key)
        if match and match.group("cell").startswith("sg13g2_"):
            for process in row_processes(row, match.group("corners")):
                cells.setdefault(match.group("cell"), {}).setdefault(process, row.reason)
    return cells


def left_out_cells(rows, process):
    if process not in PROCESS_NAMES:
        raise PendingError(f"process {process!r} is none of {', '.join(PROCESS_NAMES)}")
    return {cell: reasons[process] for cell, reasons in left_out(rows).items() if process in reasons}
