import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from jigstack import direct, files, leakage, liberty, pending, project, spec, stacks, sweeps
from jigstack.kit import Kit, states_from_kit
from jigstack.library import LibraryError, cell_states, corner_of, library_name, point_name
from jigstack.pool import Pool, SteppedError
from jigstack.spec import Point, number

REPORTS = "reports"
NO_MISSES = "No state missed its limit."


class VerifyError(Exception):
    pass


class ReportError(VerifyError):
    pass


@dataclass
class Row:
    cell: str
    when: str
    point: Point
    source: str
    predicted_w: float
    ngspice_w: float
    error_pct: float
    limit_w: float
    miss: bool
    extrapolation: bool
    stepped: bool = False
    unsolved: bool = False

    @property
    def compared(self):
        return not (self.stepped or self.unsolved)


@dataclass
class Result:
    cells: list[str]
    points: list[Point]
    rows: list[Row]
    left_out: dict[tuple[str, str], str]
    failures: list[str]
    limits: spec.Limits
    depths: dict = field(default_factory=dict)

    @property
    def passed(self):
        return not self.failures


def fitted(temp):
    return any(math.isclose(temp, fitted_temp, abs_tol=1e-9) for fitted_temp in sweeps.FIT_TEMPERATURES)


def predict_all(requests, jobs, models=None):
    return leakage.predict_all(requests, folder=models, jobs=jobs, keep_errors=True)


def worst(rows):
    # a state without a reference or a prediction has no error to rank
    compared = [row for row in rows if row.compared]
    if not compared:
        raise VerifyError("no rows to pick the worst error from")
    return max(compared, key=lambda row: abs(row.error_pct))


# written library

def written_cells(library):
    try:
        return set(liberty.cell_names(library))
    except liberty.LibertyError as error:
        raise VerifyError(str(error)) from None


def written_states(library, cell):
    try:
        return cell_states(library, cell)
    except LibraryError as error:
        raise VerifyError(str(error)) from None


def library_points(folder):
    # every library of a folder, at the point that its own header names
    paths = sorted(Path(folder).glob("*.lib"))
    if not paths:
        raise VerifyError(f"{folder}: no library to play back")
    corners = []
    cells = []
    for path in paths:
        library = liberty.read(path)
        try:
            corner = corner_of(library)
        except LibraryError as error:
            raise VerifyError(str(error)) from None
        if path.name != f"{library_name(corner)}.lib":
            raise VerifyError(f"{path}: holds library {library_name(corner)}, so it must be named "
                              f"{library_name(corner)}.lib")
        names = liberty.cell_names(library)
        if not names:
            raise VerifyError(f"{path}: no cell to play back")
        corners.append(corner)
        cells += [cell for cell in names if cell not in cells]
    temperatures = {(corner.process, corner.vdd): () for corner in corners}
    return cells, corners, temperatures


# playback

def off_stacks(kit, cells):
    # off devices in series under each output, per state, from the switch levels
    depths = {}
    for cell in cells:
        subcircuit = kit.subcircuit(cell)
        power, ground = subcircuit.supplies
        outputs = list(direct.output_functions(kit, cell))
        for when, vector in states_from_kit(kit, cell):
            fixed = {power: True, ground: False}
            inputs = {pin: level for pin, level in vector.items() if pin in subcircuit.ports and pin not in outputs}
            fixed.update(inputs)
            levels = stacks.switch_levels(subcircuit, fixed)
            depths[(cell, when)] = {output: stacks.stack_depth(subcircuit, levels, output) for output in outputs}
    return depths


def _values(cell, states, whens, where):
    values = dict(states)
    if len(values) != len(states) or set(values) != set(whens):
        raise VerifyError(f"{cell}: the states of {where} do not match the kit's when strings")
    return values


def playback(cells, written_corners, temperatures, library_folder, pending_rows, pool, kit, limits, models=None):
    listed = pending.left_out(pending_rows)
    left_out = {(cell, process): reason for cell in cells for process, reason in listed.get(cell, {}).items()}
    whens = {cell: [when for when, _ in states_from_kit(kit, cell)] for cell in cells}
    played = spec.playback_points(written_corners, temperatures)
    rows = []
    failures = []

    # written libraries first, then every prediction that they do not hold
    corners = {}
    libraries = {}
    for point in played:
        name = point.corner or point_name(point.process, point.vdd, point.temp)
        corner = spec.Corner(name, point.process, point.vdd, point.temp)
        corners[point] = corner
        if point.corner is not None:
            library = liberty.read(Path(library_folder) / f"{library_name(corner)}.lib")
            libraries[point] = (library, written_cells(library))
    requests = [(cell, point) for point in played for cell in cells if cell not in libraries.get(point, (None, ()))[1]]
    found = predict_all([(cell, corners[point]) for cell, point in requests], getattr(pool, "jobs", 1), models)
    predicted = dict(zip(requests, found, strict=True))

    stage = f"playback {', '.join(dict.fromkeys(point.process for point in played))}"
    measured_at = direct.run(cells, played, pool, kit, stage)
    for point in played:
        measured = measured_at[point]
        library, present = libraries.get(point, (None, set()))

        for cell in cells:
            if cell in present:
                source = "library"
                values = _values(cell, written_states(library, cell), whens[cell], library.source)
                if (cell, point.process) in left_out:
                    failures.append(f"{cell} is written to {library.source} although a pending row leaves it out "
                                    f"at {point.process}")
            else:
                source = "prediction"
                values = _values(cell, predicted[(cell, point)], whens[cell], f"the prediction at {point.label}")
                if library is not None and (cell, point.process) not in left_out:
                    failures.append(f"{cell} is missing from {library.source} and has no pending row")

            for when in whens[cell]:
                reference = measured[(cell, when)]
                stepped = isinstance(reference, SteppedError)
                unsolved = isinstance(values[when], stacks.SolveError)
                if stepped or unsolved:
                    rows.append(Row(cell, when, point, source, math.nan if unsolved else values[when],
                                    math.nan if stepped else reference, math.nan, math.nan, True,
                                    limits.is_extrapolation(point.temp), stepped=stepped, unsolved=unsolved))
                    continue
                error_pct, limit_w, miss = limits.compare(values[when], reference)
                rows.append(Row(cell, when, point, source, values[when], reference,
                                error_pct, limit_w, miss, limits.is_extrapolation(point.temp)))

    # verdict per cell and process
    processes = sorted({point.process for point in played})
    for cell in cells:
        for process in processes:
            here = [row for row in rows if (row.cell, row.point.process) == (cell, process)]
            failures += _verdict(cell, process, here, (cell, process) in left_out)
    return Result(list(cells), played, rows, left_out, failures, limits, off_stacks(kit, cells))


def _verdict(cell, process, cell_rows, listed):
    misses = [row for row in cell_rows if row.miss]
    unreferenced = [row for row in misses if row.stepped]
    unsolved = [row for row in misses if row.unsolved and not row.stepped]
    if listed and not misses:
        return [f"{cell} is left out at {process} by a pending row but misses nowhere at {process}, "
                f"so the row must be removed"]
    if listed or not misses:
        return []
    if any(row.compared for row in misses):
        row = worst(misses)
        return [f"{cell} misses its limit in {len(misses)} of {len(cell_rows)} rows at {process}, worst "
                f"{row.error_pct:+.2f} % for {row.when} at {row.point.label}"]
    if unreferenced:
        row = unreferenced[0]
        return [f"{cell} has no reference in {len(unreferenced)} of {len(cell_rows)} rows at {process}, because "
                f"their direct runs stepped, first {row.when} at {row.point.label}"]
    row = unsolved[0]
    return [f"{cell} has no prediction in {len(unsolved)} of {len(cell_rows)} rows at {process}, because the "
            f"state solver found no solution, first {row.when} at {row.point.label}"]


# report

def _temperature(row):
    text = number(row.point.temp)
    return f"{text} (extrapolation)" if row.extrapolation else text


def _state_line(row, result):
    if not row.miss:
        verdict = "pass"
    else:
        verdict = "no reference" if row.stepped else "no prediction" if row.unsolved else "miss"
        if (row.cell, row.point.process) in result.left_out:
            verdict += ", left out"
    if not row.compared:
        prediction = "no solution" if row.unsolved else f"{row.predicted_w * 1e12:.3f}"
        reference = "stepped" if row.stepped else f"{row.ngspice_w * 1e12:.3f}"
        return [row.cell, row.when, number(row.point.vdd), _temperature(row), row.source,
                prediction, reference, "none", "none", verdict]
    return [row.cell, row.when, number(row.point.vdd), _temperature(row), row.source,
            f"{row.predicted_w * 1e12:.3f}", f"{row.ngspice_w * 1e12:.3f}",
            f"{row.error_pct:+.2f}", f"{row.limit_w * 1e12:.3f}", verdict]


def _listing(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def by_process(result):
    # one result per process, each holding the verdict of the whole playback,
    # so that no report of a failed playback reads as passed
    parts = {}
    for process in sorted({point.process for point in result.points}):
        points = [point for point in result.points if point.process == process]
        rows = [row for row in result.rows if row.point.process == process]
        parts[process] = Result(result.cells, points, rows, result.left_out, result.failures, result.limits,
                                result.depths)
    return parts


def write_report(result, path, command):
    if "-->" in command or "\n" in command:
        raise ReportError(f"command {command!r} cannot go into a comment")
    limits = result.limits
    processes = sorted({point.process for point in result.points})
    lines = [
        f"<!-- generated by {command}; do not edit -->",
        f"# Leakage playback at {_listing(processes)}",
        "",
        f"Every input state of {_listing(result.cells)} was compared with a direct ngspice operating point "
        f"of the kit netlist at {len(result.points)} points. "
        "At a written corner the leakage was read back from the written library. "
        "At the other temperatures, and for a cell that a pending row leaves out, it was taken from the model "
        "prediction. "
        f"A state misses when its error exceeds {number(limits.state_error_pct)} % of the ngspice value "
        f"or {number(limits.state_error_floor_pw)} pW, whichever is larger. "
        "A state whose direct run reached its operating point only by gmin or source stepping, or by a "
        "transient operating point, has no reference and counts as a miss, and so does a state for which the "
        "state solver found no solution.",
        "",
    ]
    if result.passed:
        lines += ["The playback passed.", ""]
    else:
        lines += ["The playback failed."] + [f"- {failure}" for failure in result.failures] + [""]

    # points
    point_lines = []
    for point in result.points:
        sources = sorted({row.source for row in result.rows if row.point == point})
        point_lines.append([
            point.process, number(point.vdd), number(point.temp), point.corner or "none", ", ".join(sources),
            "yes" if fitted(point.temp) else "no", "yes" if result.limits.is_extrapolation(point.temp) else "no",
        ])
    lines += ["## Points", ""]
    lines += files.table(["process", "vdd V", "temperature C", "written corner", "source", "fitted", "extrapolation"],
                         point_lines)

    # off stacks
    if result.depths:
        lines += ["", "## Stacks", "",
                  "Off devices in series between each output and the rail opposite its level, "
                  "from the switch levels of the state.", ""]
        lines += files.table(["cell", "state", "off devices in series"],
                             [[cell, when, ", ".join(f"{output} {depth}" for output, depth in outputs.items())]
                              for (cell, when), outputs in result.depths.items()])

    # states and misses
    header = ["cell", "state", "vdd V", "temperature C", "source", "prediction pW", "ngspice pW", "error %",
              "limit pW", "result"]
    lines += ["", "## States", ""]
    lines += files.table(header, [_state_line(row, result) for row in result.rows])
    misses = [row for row in result.rows if row.miss]
    lines += ["", "## Misses", ""]
    if misses:
        lines += files.table(header, [_state_line(row, result) for row in misses])
    else:
        lines.append(NO_MISSES)

    lines += ["", "## Command", "", "```", command, "```", ""]
    files.write_text(path, "\n".join(lines))


# command line

def point_line(point, rows):
    here = [row for row in rows if row.point == point]
    corner = point.corner or "extra temperature"
    missed = sum(1 for row in here if row.miss)
    stepped = sum(1 for row in here if row.stepped)
    unsolved = sum(1 for row in here if row.unsolved)
    line = f"{point.label} ({corner}): {len(here)} states, {missed} missed"
    if stepped:
        line += f" ({stepped} without a reference)"
    if unsolved:
        line += f" ({unsolved} without a prediction)"
    if any(row.compared for row in here):
        largest = worst(here)
        line += f", worst {largest.error_pct:+.2f} % for {largest.cell} {largest.when}"
    return line


def command(args):
    # an old report would read as this run's result if the playback stopped
    # on an error, so it is removed first
    if args.report:
        reports = [Path(args.report)]
    else:
        processes = [args.process] if args.process else sorted({c.process for c in spec.corners(args.corner_file)})
        reports = [project.path(REPORTS) / f"playback_{process}.md" for process in processes]
    for report in reports:
        report.unlink(missing_ok=True)

    try:
        for report in reports:
            files.check_output(report)
        limits = spec.limits(args.limits)
        folder = project.path("build/lib", args.library_folder)
        if args.libraries:
            if args.corners or args.temperatures or args.cells or args.process:
                raise VerifyError("--libraries takes its cells, points and temperatures from the libraries")
            cells, corners, temperatures = library_points(args.libraries)
            folder = args.libraries
        else:
            if args.corners:
                corners = [spec.corner(name, args.corner_file) for name in args.corners]
            else:
                corners = spec.written_corners(corner_file=args.corner_file)
            if args.process:
                corners = [corner for corner in corners if corner.process == args.process]
                if not corners:
                    raise VerifyError(f"no written corner of process {args.process}")
            cells = args.cells or list(spec.written_cells())
            temperatures = spec.SUPPLY_TEMPERATURES if args.temperatures is None else args.temperatures
        rows = pending.read(args.pending)
        kit = Kit()
        pool = Pool(root=project.path("build", args.build), jobs=args.jobs)
        result = playback(cells, corners, temperatures, folder, rows, pool, kit, limits, args.models)
        if args.report:
            written = {reports[0]: result}
        else:
            parts = by_process(result)
            missing = [path for path in reports if path.stem.removeprefix("playback_") not in parts]
            if missing:
                raise VerifyError(f"no written corner for {', '.join(str(path) for path in missing)}")
            written = {path: parts[path.stem.removeprefix("playback_")] for path in reports}
        for path, part in written.items():
            write_report(part, path, args.command_line)
    except Exception as error:
        print(f"playback stopped: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    for point in result.points:
        print(point_line(point, result.rows))
    named = ", ".join(str(path) for path in written)
    if result.passed:
        print(f"playback passed, reports {named}")
        return 0
    print(f"playback failed, reports {named}")
    for failure in result.failures:
        print(f"  {failure}")
    return 1

