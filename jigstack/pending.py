import re
from dataclasses import dataclass

from jigstack import project
from jigstack.library import PROCESS_NAMES

PENDING = "signoff/pending"
_PRESENT = re.compile(r"jigstack:liberty:(?P<cell>[^/\s]+)/(?P<corners>[^/\s]+)/present")
DIRECT_RUN = "release:direct-run:"
_DIRECT_RUN = re.compile(re.escape(DIRECT_RUN) + r"(?P<cell>[^/\s]+)/(?P<when>[^/\s]+)/(?P<point>[^/\s]+)")
LEAVE_TOP_OUT = "release:leave-top-out-"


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


# direct runs that step, by cell, state and point name

def direct_run_key(cell, when, point):
    return f"{DIRECT_RUN}{cell}/{when}/{point}"


def stepped_runs(rows):
    listed = {}
    for row in rows:
        if not row.key.startswith(DIRECT_RUN):
            continue
        match = _DIRECT_RUN.fullmatch(row.key)
        if match is None:
            raise PendingError(f"pending row {row.key} is not {DIRECT_RUN}CELL/STATE/POINT")
        listed[(match["cell"], match["when"], match["point"])] = row.reason
    return listed


# processes whose leave-top-out run misses

def leave_top_out_key(process):
    return f"{LEAVE_TOP_OUT}{process}"


def leave_top_out_misses(rows):
    found = {}
    for row in rows:
        if row.key.startswith(LEAVE_TOP_OUT):
            process = row.key[len(LEAVE_TOP_OUT):]
            if process not in PROCESS_NAMES:
                raise PendingError(f"{row.key}: {process!r} is not a process")
            found[process] = row.reason
    return found
