import math
import os
import statistics
from dataclasses import dataclass

from jigstack import device as dev
from jigstack import kit as kits
from jigstack import leakage, liberty, pending, spec


class CompareError(Exception):
    pass


@dataclass
class Row:
    cell: str
    when: str
    predicted_w: float
    kit_w: float

    @property
    def error_pct(self):
        return 100.0 * (self.predicted_w - self.kit_w) / self.kit_w


def kit_states(kit, cell, corner_name):
    library = kit.stdcell_library(corner_name)
    scale = liberty.units(library)["leakage_power"]
    group = kit.cell_liberty(cell, corner_name)
    states = {}
    for entry in group.groups("leakage_power"):
        when = liberty.unquote(entry.value("when"))
        try:
            value = float(entry.value("value"))
        except ValueError:
            raise CompareError(f"{cell} at {corner_name}: leakage value of {when!r} is not a number") from None
        if value <= 0:
            raise CompareError(f"{cell} at {corner_name}: leakage value of {when!r} is not positive")
        states[when] = value * scale
    if not states:
        raise CompareError(f"{cell} at {corner_name}: the kit gives no leakage states")
    return states


def compare(cells, corner, models, kit, predictions=None):
    # predictions, when given, maps each cell to its predicted states
    rows = []
    for cell in cells:
        shipped = kit_states(kit, cell, corner.name)
        if predictions is None:
            predicted = dict(leakage.predict(cell, corner, models, kit))
        else:
            predicted = dict(predictions[cell])
        if set(predicted) != set(shipped):
            raise CompareError(f"{cell} at {corner.name}: the kit's states differ from the predicted ones")
        rows += [Row(cell, when, predicted[when], shipped[when]) for when in shipped]
    return rows


def _finite(rows):
    if not rows:
        raise CompareError("no state to compare")
    for row in rows:
        if not math.isfinite(row.error_pct):
            raise CompareError(f"{row.cell} {row.when}: error {row.error_pct} is not finite")
    return rows


def median_error(rows):
    return statistics.median(abs(row.error_pct) for row in _finite(rows))


def worst_state(rows):
    return max(_finite(rows), key=lambda row: abs(row.error_pct))


def within(median, limits):
    return median <= limits.kit_median_error_pct


def command(args):
    limits = spec.limits()
    kit = kits.Kit()

    # every written cell, unless cells are named
    listed = pending.read(args.pending)
    corners = [spec.corner(name) for name in args.corners]
    cells = {}
    for corner in corners:
        left_out = pending.left_out_cells(listed, corner.process)
        cells[corner.name] = args.cells or [cell for cell in spec.written_cells() if cell not in left_out]
    requests = [(cell, corner) for corner in corners for cell in cells[corner.name]]
    found = iter(leakage.predict_all(requests, args.models, args.jobs or os.cpu_count()))
    predictions = {(corner.name, cell): next(found) for cell, corner in requests}

    failed = False
    for corner in corners:
        name = corner.name
        here = {cell: predictions[(name, cell)] for cell in cells[name]}
        rows = compare(cells[name], corner, dev.load(corner.process, args.models), kit, here)
        median = median_error(rows)
        worst = worst_state(rows)
        verdict = "pass" if within(median, limits) else "FAIL"
        print(f"{name}: median {median:.1f} % over {len(rows)} states (limit {limits.kit_median_error_pct:g} %), "
              f"worst {worst.error_pct:+.1f} % for {worst.cell} {worst.when}: {verdict}")
        failed = failed or verdict != "pass"
    return 1 if failed else 0

