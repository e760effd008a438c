import math
import os
import sys
from dataclasses import dataclass, field

import numpy as np

from jigstack import device as dev
from jigstack import direct, files, fit, leakage, pending, project, spec, sweeps
from jigstack.kit import Kit
from jigstack.pool import JobError, Pool, SteppedError
from jigstack.residuals import BUDGET_PCT, TERMS

HELD_OUT_C = (100.0, 125.0)
TABLES = ("gate_on", "edge", "diode", "gidl")
REPORT = "reports/leave_top_out.md"


class LeaveTopOutError(Exception):
    pass


@dataclass
class StateRow:
    cell: str
    when: str
    vdd: float
    temp: float
    predicted_w: float
    ngspice_w: float
    error_pct: float
    miss: bool


@dataclass
class TermRow:
    key: str
    temp: float
    term: str
    max_pct: float
    rms_pct: float

    @property
    def over(self):
        return self.max_pct > BUDGET_PCT


@dataclass
class NodeRow:
    key: str
    table: str
    voltage: float
    full_a: float
    sweep_a: float

    @property
    def error_pct(self):
        return 100.0 * (self.full_a / self.sweep_a - 1.0)

    @property
    def over(self):
        return abs(self.error_pct) > BUDGET_PCT


@dataclass
class Result:
    process: str
    states: list[StateRow] = field(default_factory=list)
    terms: list[TermRow] = field(default_factory=list)
    nodes: list[NodeRow] = field(default_factory=list)
    unsolved: list[str] = field(default_factory=list)
    stepped: list[str] = field(default_factory=list)

    @property
    def misses(self):
        return [row for row in self.states if row.miss]

    @property
    def failed(self):
        return bool(self.misses or self.unsolved or self.stepped)


def reduced(sweep_list):
    kept = [s for s in sweep_list if not any(math.isclose(s.temp, t) for t in HELD_OUT_C)]
    held = {t: [s for s in sweep_list if math.isclose(s.temp, t)] for t in HELD_OUT_C}
    for temp, found in held.items():
        if len(found) != 1:
            raise LeaveTopOutError(f"{len(found)} sweeps at the held-out {temp:g} C, where one is needed")
    if len(kept) + len(HELD_OUT_C) != len(sweep_list) or len(kept) < 2:
        raise LeaveTopOutError(f"{len(kept)} sweeps left to fit out of {len(sweep_list)}")
    return kept, {temp: found[0] for temp, found in held.items()}


def unresolved_nodes(reduced_table, full_table):
    # voltage nodes that the full fit resolves and the reduced fit does not
    if not np.array_equal(reduced_table.voltage, full_table.voltage):
        raise LeaveTopOutError("the reduced and the full table have different voltage nodes")
    return [float(v) for v, small, large in zip(full_table.voltage, reduced_table.known, full_table.known)
            if large and not small]


def node_rows(key, table_name, nodes, full_model, sweep):
    # the full fit at each unresolved node against the term read from the
    # sweep at the same node
    voltage, temps, measured = fit.term_data([sweep], table_name)
    table = getattr(full_model, table_name)
    rows = []
    for node in nodes:
        pick = np.isclose(voltage, node)
        if pick.sum() != 1:
            raise LeaveTopOutError(f"{key} {table_name}: no single sweep point at {node:g} V and {sweep.temp:g} C")
        value = float(table(np.array([node]), np.array([sweep.temp]))[0])
        found = float(measured[pick][0])
        if not found > 0:
            raise LeaveTopOutError(f"{key} {table_name}: the sweep at {node:g} V and {sweep.temp:g} C reads "
                                   f"{found!r} A")
        rows.append(NodeRow(key, table_name, node, value, found))
    return rows


def fit_reduced(process, pool, kit, full_models):
    geometries = sweeps.geometries(kit, spec.written_cells(), sweeps.DOUBLED_LENGTHS)
    data = sweeps.run(pool, geometries, process)
    devices = {}
    terms = []
    nodes = []
    for geometry in geometries:
        kept, held = reduced(data[geometry.key])
        model, _ = fit.fit_device(geometry, kept)
        devices[geometry.key] = model
        for temp, sweep in held.items():
            for term, figures in fit.residuals(model, [sweep]).items():
                if term in TERMS:
                    terms.append(TermRow(geometry.key, temp, term, figures["max_pct"], figures["rms_pct"]))
        full = full_models.devices.get(geometry.key)
        if full is None:
            raise LeaveTopOutError(f"no committed model of {geometry.key} at {process}")
        for name in TABLES:
            found = unresolved_nodes(getattr(model, name), getattr(full, name))
            nodes += node_rows(geometry.key, name, found, full, held[max(HELD_OUT_C)])
    return dev.ModelSet(process, devices, {}), terms, nodes


def supplies(process):
    found = sorted(vdd for where, vdd in spec.SUPPLY_TEMPERATURES if where == process)
    if not found:
        raise LeaveTopOutError(f"no playback supply of process {process}")
    return found


def compare_states(result, cells, points, predicted, measured, limits):
    for (vdd, temp), states in zip(points, predicted, strict=True):
        for cell, values in zip(cells, states, strict=True):
            for when, value in values:
                reference = measured[(vdd, temp)][(cell, when)]
                where = f"{cell} {when} at {leakage.point_label(result.process, vdd, temp)}"
                if isinstance(reference, SteppedError):
                    result.stepped.append(where)
                    continue
                if not isinstance(value, float):
                    result.unsolved.append(where)
                    continue
                error_pct, _, miss = limits.compare(value, reference)
                result.states.append(StateRow(cell, when, vdd, temp, value, reference, error_pct, miss))
    return result


def run(process, pool, kit, limits, cells=None):
    cells = cells or spec.written_cells()
    models, terms, nodes = fit_reduced(process, pool, kit, dev.load(process))
    points = [(vdd, temp) for vdd in supplies(process) for temp in HELD_OUT_C]
    by_cell = [leakage.powers(solved)
               for solved in leakage.solve_cells(cells, process, [points] * len(cells), models, kit, keep_errors=True)]
    predicted = [[by_cell[k][n] for k in range(len(cells))] for n in range(len(points))]
    played = {(vdd, temp): spec.Point(process, vdd, temp, None) for vdd, temp in points}
    found = direct.run(cells, list(played.values()), pool, kit, f"leave-top-out {process}")
    measured = {where: found[point] for where, point in played.items()}
    result = Result(process, terms=terms, nodes=nodes)
    return compare_states(result, cells, points, predicted, measured, limits)


def verdict(result, rows):
    # a miss passes only where a pending row lists the process, and a listed
    # process must still miss
    listing = pending.leave_top_out_misses(rows)
    process = result.process
    key = pending.leave_top_out_key(process)
    if result.failed and process not in listing:
        return [f"{process}: {summary(result)}, and no pending row {key} lists it"]
    if not result.failed and process in listing:
        return [f"{process}: every state is within its limit, so the pending row {key} must go"]
    return []


def worst(rows, key):
    if not rows:
        raise LeaveTopOutError("no rows to pick the worst from")
    return max(rows, key=key)


def summary(result):
    parts = []
    if result.misses:
        row = worst(result.misses, lambda r: abs(r.error_pct))
        parts.append(f"{len(result.misses)} of {len(result.states)} states miss, worst {row.error_pct:+.2f} % for "
                      f"{row.cell} {row.when} at {row.vdd:g} V {row.temp:g} C")
    if result.unsolved:
        parts.append(f"{len(result.unsolved)} states without a solution ({result.unsolved[0]} first)")
    if result.stepped:
        parts.append(f"{len(result.stepped)} direct runs stepped ({result.stepped[0]} first)")
    return "; ".join(parts) or f"all {len(result.states)} states within the limit"


def render(results, command, limits):
    lines = [
        "# Leave-top-out run",
        "",
        f"Generated by `{command}`; do not edit.",
        "",
        f"Each geometry was fitted without its {HELD_OUT_C[0]:g} C and {HELD_OUT_C[1]:g} C sweeps. Every state of "
        f"the written cells was predicted from that reduced fit at both temperatures and at each playback supply of "
        f"the process, and compared with a direct ngspice run. A state misses beyond {limits.state_error_pct:g} % "
        f"or {limits.state_error_floor_pw:g} pW, whichever is larger. Each term of the reduced fit is set against "
        f"its own sweep at the held-out temperatures, against the {BUDGET_PCT:g} % term budget. A table node that "
        f"the full fit resolves and the reduced fit does not is listed with the full fit's value at "
        f"{HELD_OUT_C[-1]:g} C against its sweep.",
        "",
        "## States",
        "",
        "| process | supply (V) | temperature (C) | states | missed | worst (%) | worst state |",
        "|---|---|---|---|---|---|---|",
    ]
    for result in results:
        for vdd in sorted({row.vdd for row in result.states}):
            for temp in HELD_OUT_C:
                here = [row for row in result.states if row.vdd == vdd and row.temp == temp]
                if not here:
                    continue
                row = worst(here, lambda r: abs(r.error_pct))
                missed = sum(r.miss for r in here)
                lines.append(f"| {result.process} | {vdd:g} | {temp:g} | {len(here)} | {missed} | "
                             f"{row.error_pct:+.2f} | {row.cell} {files.escape(row.when)} |")
    lines += ["", "States without a solution or with a stepped direct run:", ""]
    broken = [f"- {result.process}: {where}" for result in results for where in result.unsolved + result.stepped]
    lines += broken or ["- none"]
    lines += ["", "## Terms against their own sweeps", "",
              "Largest error over the geometries, at each held-out temperature.", "",
              "| process | term | temperature (C) | largest (%) | geometry | geometries over budget |",
              "|---|---|---|---|---|---|"]
    for result in results:
        for term in TERMS:
            for temp in HELD_OUT_C:
                here = [row for row in result.terms if row.term == term and row.temp == temp]
                if not here:
                    raise LeaveTopOutError(f"{result.process}: no {term} figures at {temp:g} C")
                row = worst(here, lambda r: r.max_pct)
                over = sum(r.over for r in here)
                lines.append(f"| {result.process} | {term} | {temp:g} | {row.max_pct:.2f} | {row.key} | "
                             f"{over} of {len(here)} |")
    lines += ["", "## Table nodes that only the full fit resolves", "",
              "| process | geometry | table | node (V) | full fit (A) | sweep (A) | error (%) |",
              "|---|---|---|---|---|---|---|"]
    nodes = [(result.process, row) for result in results for row in result.nodes]
    for process, row in nodes:
        lines.append(f"| {process} | {row.key} | {row.table} | {row.voltage:g} | {row.full_a:.4e} | "
                     f"{row.sweep_a:.4e} | {row.error_pct:+.2f} |")
    if not nodes:
        lines.append("| none | | | | | | |")
    return "\n".join(lines) + "\n"


def command(args):
    try:
        report = project.path(REPORT, args.report)
        files.check_output(report)
        limits = spec.limits()
        rows = pending.read(args.pending)
        pending.leave_top_out_misses(rows)
        pool = Pool(root=project.path("build", args.build), jobs=args.jobs or os.cpu_count())
        kit = Kit()
        results = [run(process, pool, kit, limits) for process in args.processes or ("tt", "ss", "ff")]
        files.write_text(report, render(results, args.command_line, limits))
    except (LeaveTopOutError, JobError, fit.FitError, dev.ModelError, pending.PendingError, spec.SpecError,
            direct.DirectError, files.WriteError, ValueError) as error:
        print(f"leave-top-out: {error}", file=sys.stderr)
        return 1

    failures = []
    for result in results:
        print(f"leave-top-out {result.process}: {summary(result)}")
        failures += verdict(result, rows)
    for failure in failures:
        print(f"leave-top-out: {failure}", file=sys.stderr)
    print(f"report {report}")
    return 1 if failures else 0

