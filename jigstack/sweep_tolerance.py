import math
import numbers
from dataclasses import dataclass

import numpy as np

from jigstack import files, kit as kits, project, spec, sweeps
from jigstack.pool import STEPPED, FigureError, Pool, SteppedError

REFERENCE_ABSTOL = sweeps.SWEEP_ABSTOL
TRIAL_ABSTOL = "1e-16"
ABSTOLS = (REFERENCE_ABSTOL, TRIAL_ABSTOL)
LIMIT = 1e-3
CURRENT_FAMILIES = ("sd", "ss", "gon", "edge", "junc", "diode", "ijd", "ijs")
THRESHOLD_FAMILY = "vth"
DEFAULT_BUILD = "build"
DEFAULT_REPORT = "reports/sweep_tolerance.md"


@dataclass(frozen=True)
class Change:
    deck: str
    figure: str
    reference: float
    trial: float
    size: float


class Summary:
    def __init__(self, limit=None):
        self.limit = limit
        self.count = 0
        self.over = 0
        self.worst = None

    def add(self, change):
        self.count += 1
        if self.limit is not None and change.size > self.limit:
            self.over += 1
        if self.worst is None or change.size > self.worst.size:
            self.worst = change


def family(name):
    prefix = str(name).partition("_")[0]
    if prefix not in CURRENT_FAMILIES + (THRESHOLD_FAMILY,):
        raise FigureError(f"figure {name!r} belongs to no sweep family")
    return prefix


def relative_change(reference, trial):
    # a current that is exactly zero at the reference and not at the trial
    # has no finite relative change, and it is kept as an infinite one so
    # that no figure drops out of the count
    if trial == reference:
        return 0.0
    if reference == 0.0:
        return math.inf
    return abs(trial - reference) / abs(reference)


def checked(values, names, where):
    for name in names:
        if name not in values:
            raise FigureError(f"{where}: figure {name} missing")
        value = values[name]
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real):
            raise FigureError(f"{where}: figure {name} is not a number: {value!r}")
        if not math.isfinite(value):
            raise FigureError(f"{where}: figure {name} is not finite: {value}")
    return {name: float(values[name]) for name in names}


def changes(deck, reference, trial, names=None):
    names = sweeps.figures() if names is None else tuple(names)
    reference = checked(reference, names, f"{deck} at abstol {REFERENCE_ABSTOL}")
    trial = checked(trial, names, f"{deck} at abstol {TRIAL_ABSTOL}")
    for name in names:
        before, after = reference[name], trial[name]
        if family(name) == THRESHOLD_FAMILY:
            size = abs(after - before) * 1e3
        else:
            size = relative_change(before, after)
        yield Change(deck, name, before, after, size)


def summaries():
    found = {name: Summary(LIMIT) for name in CURRENT_FAMILIES}
    found[THRESHOLD_FAMILY] = Summary()
    return found


def summarise(found, into=None):
    into = summaries() if into is None else into
    for change in found:
        into[family(change.figure)].add(change)
    return into


@dataclass
class Stepping:
    decks: int
    stepped: dict
    steady: int = 0


def deck_name(geometry, temp, process):
    return f"{geometry.key} at {temp:g} C, {process}"


def measure(pool, geometries, process, into, steady, temperatures=sweeps.FIT_TEMPERATURES):
    plan = [(geometry, temp) for geometry in geometries for temp in temperatures]
    jobs = []
    for geometry, temp in plan:
        for forbidden in ((), STEPPED):
            for abstol in ABSTOLS:
                jobs.append(sweeps.job(geometry, process, temp, abstol, forbidden))
    outcomes = pool.outcomes(jobs)

    stepped = {abstol: [] for abstol in ABSTOLS}
    count = 0
    for index, (geometry, temp) in enumerate(plan):
        reference, trial, *refusing = outcomes[4 * index:4 * index + 4]
        name = deck_name(geometry, temp, process)
        found = list(changes(name, reference, trial))
        summarise(found, into)
        for abstol, outcome in zip(ABSTOLS, refusing):
            if isinstance(outcome, SteppedError):
                stepped[abstol].append(name)
        if not any(isinstance(outcome, SteppedError) for outcome in refusing):
            summarise(found, steady)
            count += 1
    return Stepping(len(plan), stepped, count)


def listing(words):
    words = list(words)
    if len(words) < 3:
        return " and ".join(words)
    return f"{', '.join(words[:-1])} and {words[-1]}"


def percent(size):
    if math.isinf(size):
        return "infinite"
    return f"{size * 100:.3g} %"


def totals(found):
    counted = sum(found[name].count for name in CURRENT_FAMILIES)
    over = sum(found[name].over for name in CURRENT_FAMILIES)
    worst = max((found[name].worst for name in CURRENT_FAMILIES if found[name].worst),
                key=lambda change: change.size, default=None)
    return counted, over, worst


def verdict(found, processes):
    counted, over, worst = totals(found)
    where = f"at {listing(processes)}"
    if worst is None:
        raise FigureError("no swept current was compared")
    if over:
        return (f"Abstol {TRIAL_ABSTOL} moves {over} of {counted} swept currents {where} by more than "
                f"{LIMIT * 100:g} % against abstol {REFERENCE_ABSTOL}, the largest by {percent(worst.size)}.")
    return (f"Abstol {TRIAL_ABSTOL} moves none of {counted} swept currents {where} by more than "
            f"{LIMIT * 100:g} % against abstol {REFERENCE_ABSTOL}, the largest by {percent(worst.size)}.")


def report(found, steady, stepping, processes, command, count):
    lines = [
        f"<!-- generated by {command}; do not edit -->",
        f"# Sweep tolerance at {listing(processes)}",
        "",
        f"Every device sweep deck, {count} geometries at the fitted temperatures "
        f"{', '.join(f'{temp:g}' for temp in sweeps.FIT_TEMPERATURES)} C, was run at {listing(processes)} "
        f"with `.option abstol={REFERENCE_ABSTOL} vntol=1e-9` and again with abstol {TRIAL_ABSTOL}. "
        f"Each figure of the second run was set against the same figure of the first. "
        f"A swept current moves when its relative change exceeds {LIMIT * 100:g} %. A current that is "
        f"exactly zero at abstol {REFERENCE_ABSTOL} and not at {TRIAL_ABSTOL} counts as an infinite change, "
        f"and one that is exactly zero at both has not moved.",
        "",
        verdict(found, processes),
        "",
        "## Swept currents",
        "",
        f"| family | currents | largest change | deck | figure | at {REFERENCE_ABSTOL} (A) "
        f"| at {TRIAL_ABSTOL} (A) | over {LIMIT * 100:g} % |",
        "|---|---:|---:|---|---|---:|---:|---:|",
    ]
    for name in CURRENT_FAMILIES:
        summary = found[name]
        worst = summary.worst
        lines.append(
            f"| {name} | {summary.count} | {percent(worst.size)} | {worst.deck} | {worst.figure} "
            f"| {worst.reference:.6g} | {worst.trial:.6g} | {summary.over} |"
        )

    threshold = found[THRESHOLD_FAMILY]
    if threshold.worst.size == 0.0:
        moved = (f"None of the {threshold.count} threshold voltages moved. Each is the same at both settings "
                 f"in all the digits that the deck prints.")
    else:
        worst = threshold.worst
        moved = (f"The {threshold.count} threshold voltages moved by at most {worst.size:.3g} mV, "
                 f"in {worst.figure} of {worst.deck} ({worst.reference:.6g} V at abstol {REFERENCE_ABSTOL} "
                 f"and {worst.trial:.6g} V at {TRIAL_ABSTOL}).")
    lines += ["", "## Thresholds", "", moved]

    decks = sum(stepping[process].steady for process in processes)
    counted, over, worst = totals(steady)
    lines += [
        "",
        "## Stepping",
        "",
        "Each deck was run a second time as a job that refuses an operating point reached by gmin stepping, "
        "source stepping or a transient operating point, and the refusals were counted.",
        "",
        f"| process | decks | stepped at {REFERENCE_ABSTOL} | stepped at {TRIAL_ABSTOL} |",
        "|---|---:|---:|---:|",
    ]
    for process in processes:
        result = stepping[process]
        counts = " | ".join(str(len(result.stepped[abstol])) for abstol in ABSTOLS)
        lines.append(f"| {process} | {result.decks} | {counts} |")

    if worst is None:
        lines += ["", "Every deck stepped at one setting or the other."]
    else:
        lines += [
            "",
            f"In the {decks} decks that stepped at neither setting, {over} of {counted} swept currents moved by "
            f"more than {LIMIT * 100:g} %, the largest by {percent(worst.size)} in {worst.figure} of {worst.deck} "
            f"({worst.reference:.6g} A at abstol {REFERENCE_ABSTOL} and {worst.trial:.6g} A at {TRIAL_ABSTOL}).",
        ]

    trial_stepped = [name for process in processes for name in stepping[process].stepped[TRIAL_ABSTOL]]
    if trial_stepped:
        lines += ["", f"The decks that stepped at abstol {TRIAL_ABSTOL} were:", ""]
        lines += [f"- {name}" for name in trial_stepped]
    return "\n".join(lines) + "\n"


def command(args):
    processes = list(dict.fromkeys(args.processes))
    path = project.path(DEFAULT_REPORT, args.report)
    files.check_output(path)

    geometries = sweeps.geometries(kits.Kit(), spec.written_cells(), sweeps.DOUBLED_LENGTHS)
    pool = Pool(root=project.path(DEFAULT_BUILD, args.build), jobs=args.jobs)
    found = summaries()
    steady = summaries()
    stepping = {}
    for process in processes:
        stepping[process] = measure(pool, geometries, process, found, steady)
        counts = ", ".join(f"{len(stepping[process].stepped[abstol])} stepped at {abstol}" for abstol in ABSTOLS)
        print(f"{process}: {stepping[process].decks} decks, {counts}", flush=True)

    text = report(found, steady, stepping, processes, args.command_line, len(geometries))
    files.write_text(path, text)
    print(verdict(found, processes))
    print(f"wrote {path} ({pool.ngspice_runs} ngspice runs)")
    return 0

