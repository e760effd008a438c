import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jigstack import device as dev
from jigstack import kit as kits
from jigstack import files, leakage, project, spec, stacks
from jigstack.pool import STEPPED, Job, JobError, Pool, render

# PSP operating-point currents, each in the NMOS frame and with drain and
# source swapped where that frame's vds is negative
OPVARS = ("ids", "idedge", "igs", "igd", "igb", "idb", "isb", "ijs", "ijd", "igisl", "igidl", "iavl")
TERMINALS = ("drain", "gate", "source", "bulk")
FIGURES = TERMINALS + OPVARS
SIDES = ("drain", "source")

# a term whose model and ngspice currents are both below this is not ranked
FLOOR_A = 1e-18

# the drain and bulk terminal currents must equal the sum of their terms to
# within the six printed digits of each figure
CLOSURE_RELATIVE = 1e-4
CLOSURE_ABSOLUTE = 1e-18

POINTS = (("tt", 1.2, 25.0), ("ss", 1.08, 125.0), ("ff", 1.32, -40.0))
REPORT = Path("reports/device_playback.md")


class DevicePlaybackError(Exception):
    pass


@dataclass(frozen=True)
class Term:
    name: str
    side: str
    model_a: float
    ngspice_a: float

    @property
    def label(self):
        return f"{self.name} at {self.side}" if self.side else self.name

    @property
    def negligible(self):
        return abs(self.model_a) < FLOOR_A and abs(self.ngspice_a) < FLOOR_A

    @property
    def difference_a(self):
        return self.model_a - self.ngspice_a

    @property
    def error_pct(self):
        # against the signed ngspice current, so that a negative error is a
        # model current smaller in magnitude whatever its direction
        if self.negligible:
            return None
        if self.ngspice_a == 0:
            return math.copysign(math.inf, self.difference_a)
        return self.difference_a / self.ngspice_a * 100


@dataclass(frozen=True)
class Row:
    cell: str
    state: str
    process: str
    vdd: float
    temp: float
    device: str
    key: str
    voltages: tuple[float, float, float, float]
    conducting: bool
    terms: tuple[Term, ...]

    @property
    def point(self):
        return (self.process, self.vdd, self.temp)


def number(value):
    return f"{value:.12g}"


def label(process, vdd, temp):
    return f"{process} {number(vdd)} V {number(temp)} C"


def gate_term(voltage):
    return "gate on" if voltage >= 0 else "edge"


# model terms

def model_terms(model, voltages, temp):
    # each term as the device model evaluates it inside Device.currents, in
    # the physical frame: channel from drain to source, gate into each
    # diffusion, each diffusion into the bulk
    sign = float(model.geometry.sign)
    d, g, s, b = (sign * v for v in voltages)
    channel = float(model.channel_current(g - s, d - s, s - b, temp))
    gate = {"drain": float(model.gate_side(g - d, temp)), "source": float(model.gate_side(g - s, temp))}
    reverse = {"drain": d - b, "source": s - b}
    overlap = {"drain": g - d, "source": g - s}
    diode = {side: float(model.bare_diode(reverse[side], temp, side == "drain")) for side in SIDES}
    drop = {side: min(reverse[side], -overlap[side]) for side in SIDES}
    tunnelling = {side: float(model.gidl(drop[side], temp)) if drop[side] > 0 else 0.0 for side in SIDES}

    # the terms must rebuild the terminal currents that the solver uses
    rebuilt = (
        channel - gate["drain"] + diode["drain"] + tunnelling["drain"],
        gate["drain"] + gate["source"],
        -channel - gate["source"] + diode["source"] + tunnelling["source"],
        -(diode["drain"] + tunnelling["drain"] + diode["source"] + tunnelling["source"]),
    )
    solver = [sign * float(current) for current in model.currents(*voltages, temp)]
    for name, mine, theirs in zip(TERMINALS, rebuilt, solver):
        if not math.isclose(mine, theirs, rel_tol=1e-9, abs_tol=1e-30):
            raise DevicePlaybackError(f"{model.geometry.key}: the {name} current of the device model is {theirs!r} A "
                                      f"but its terms add up to {mine!r} A")

    terms = {"channel": channel}
    for side in SIDES:
        terms[f"gate {side}"] = gate[side]
        terms[f"diode {side}"] = diode[side]
        terms[f"tunnelling {side}"] = tunnelling[side]
    return {name: sign * value for name, value in terms.items()}, overlap


# ngspice terms

def figures_of(values, where):
    found = {}
    for name in FIGURES:
        if name not in values:
            raise DevicePlaybackError(f"{where}: figure {name} missing")
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)):
            raise DevicePlaybackError(f"{where}: figure {name} is not a number: {value!r}")
        if not math.isfinite(value):
            raise DevicePlaybackError(f"{where}: figure {name} is not finite: {value}")
        found[name] = float(value)
    return found


def ngspice_terms(model_name, voltages, values, where):
    sign = 1.0 if model_name.endswith("nmos") else -1.0
    v = figures_of(values, where)
    terminal = {name: sign * v[name] for name in TERMINALS}
    forward = sign * (voltages[0] - voltages[2]) >= 0
    high, low = ("drain", "source") if forward else ("source", "drain")

    # PSP's ids leaves out a drain-source conductance of about 1 fS that the
    # terminals carry, so the channel is read off the low diffusion's terminal
    # with the gate and junction shares of the operating point, as the fit
    # reads it off the sweep's source
    channel = -terminal[low] - v["igs"] + v["isb"]
    gate = {high: v["igd"] + v["igb"] / 2, low: v["igs"] + v["igb"] / 2}
    diode = {high: -v["ijd"], low: -v["ijs"]}
    tunnelling = {high: v["igidl"] + v["iavl"], low: v["igisl"]}

    # the gate terminal current passes the gate resistance of the kit's PSP
    # card, and at a gate voltage near 1 V rounding moves it by about 1e-16 A,
    # so it is not held to the gate terms
    checks = (
        (high, terminal[high], (channel, -v["igd"], v["idb"])),
        ("bulk", terminal["bulk"], (-v["idb"], -v["isb"], -v["igb"])),
        (f"{high} junction", v["idb"], (diode[high], tunnelling[high])),
        (f"{low} junction", v["isb"], (diode[low], tunnelling[low])),
    )
    for name, total, parts in checks:
        tolerance = CLOSURE_RELATIVE * (abs(total) + sum(abs(part) for part in parts)) + CLOSURE_ABSOLUTE
        if abs(total - sum(parts)) > tolerance:
            raise DevicePlaybackError(f"{where}: the {name} current {total!r} A is not the sum of its "
                                      f"operating-point terms {sum(parts)!r} A")

    terms = {"channel": channel if forward else -channel}
    for side in SIDES:
        terms[f"gate {side}"] = gate[side]
        terms[f"diode {side}"] = diode[side]
        terms[f"tunnelling {side}"] = tunnelling[side]
    return {name: sign * value for name, value in terms.items()}


def crossings(high, vdd):
    # the signed supply voltage that each term's current crosses between the
    # terminals held at the supply and the others
    d, g, s, b = (vdd if level else 0.0 for level in high)
    found = {"channel": d - s}
    for side, diffusion in zip(SIDES, (d, s)):
        found[f"gate {side}"] = g - diffusion
        found[f"diode {side}"] = diffusion - b
        found[f"tunnelling {side}"] = diffusion - b
    return found


def terms(model_values, ngspice_values, overlap):
    def term(name, key, side=""):
        return Term(name, side, model_values[key], ngspice_values[key])

    found = [term("channel", "channel")]
    found += [term(gate_term(overlap[side]), f"gate {side}", side) for side in SIDES]
    found += [term(kind, f"{kind} {side}", side) for kind in ("diode", "tunnelling") for side in SIDES]
    return tuple(found)


# single-device runs

def device_job(instance, voltages, process, temp, name):
    deck = render(
        "device_point.sp",
        **instance.geometry.instance(),
        process=process,
        temp=number(temp),
        vd=f"{voltages[0]:.17g}",
        vg=f"{voltages[1]:.17g}",
        vs=f"{voltages[2]:.17g}",
        vb=f"{voltages[3]:.17g}",
        opvars=OPVARS,
    )
    return Job(deck, FIGURES, name=name, forbidden=STEPPED)


@dataclass
class Planned:
    model: str
    row: Row
    model_values: dict
    overlap: dict
    job: Job


def plan(cell, process, vdd, temp, models, kit):
    subcircuit = kit.subcircuit(cell)
    devices = leakage.cell_devices(models, subcircuit)
    power, ground = subcircuit.supplies
    where = label(process, vdd, temp)
    solved = leakage.solve_states(cell, process, vdd, temp, models, kit, keep_errors=True)
    vectors = kits.states_from_kit(kit, cell)

    planned = []
    for (when, solution), (state, vector) in zip(solved, vectors, strict=True):
        if when != state:
            raise DevicePlaybackError(f"{cell} at {where}: the solver gave state {when} where the kit has {state}")
        if isinstance(solution, stacks.SolveError):
            raise DevicePlaybackError(f"{cell} {when} at {where}: no solution ({solution})")
        fixed = {power: True, ground: False}
        fixed.update({pin: level for pin, level in vector.items() if pin in subcircuit.ports})
        known = {node: vdd if level else 0.0 for node, level in fixed.items()}
        known.update(solution.voltages)

        state_power = 0.0
        for instance, model in zip(subcircuit.devices, devices):
            nodes = (instance.drain, instance.gate, instance.source, instance.bulk)
            voltages = tuple(float(known[node]) for node in nodes)
            model_values, overlap = model_terms(model, voltages, temp)
            crossing = crossings([fixed.get(node, False) for node in nodes], vdd)
            state_power += sum(model_values[key] * crossing[key] for key in model_values)
            conducting = stacks.conducts(instance, solution.levels.get(instance.gate))
            name = f"{cell} {when} {instance.name} at {where}"
            row = Row(cell, when, process, vdd, temp, instance.name, model.geometry.key, voltages, conducting, ())
            job = device_job(instance, voltages, process, temp, name)
            planned.append(Planned(instance.geometry.model, row, model_values, overlap, job))

        # the terms must also give the state power that the solver found
        if not math.isclose(state_power, solution.power, rel_tol=1e-9, abs_tol=1e-30):
            raise DevicePlaybackError(f"{cell} {when} at {where}: the device terms give {state_power!r} W "
                                      f"where the solver found {solution.power!r} W")
    return planned


def play_points(requests, models=None, pool=None, kit=None):
    # one pool run for every device of every request, one list of rows per request
    kit = kit or kits.Kit()
    pool = pool or Pool()
    loaded = {}
    plans = []
    for cell, process, vdd, temp in requests:
        if process not in loaded:
            loaded[process] = dev.load(process, models)
        plans.append(plan(cell, process, vdd, temp, loaded[process], kit))

    jobs = [item.job for planned in plans for item in planned]
    try:
        results = iter(pool.run(jobs, stage="device playback"))
    except JobError as error:
        raise DevicePlaybackError(str(error)) from None

    out = []
    for planned in plans:
        rows = []
        for item in planned:
            values = ngspice_terms(item.model, item.row.voltages, next(results), item.job.name)
            found = terms(item.model_values, values, item.overlap)
            rows.append(Row(**{**vars(item.row), "terms": found}))
        out.append(rows)
    return out


# picks

def ranked(rows):
    # a conducting device's channel carries what the cell's leakage paths
    # deliver at a drain-source voltage of microvolts, so its error measures
    # the on-resistance and not a leakage, and it is not ranked
    return [(row, term) for row in rows for term in row.terms
            if not term.negligible and not (row.conducting and term.name == "channel")]


def worst(rows):
    found = ranked(rows)
    if not found:
        raise DevicePlaybackError("no term above the floor to pick the worst from")
    return max(found, key=lambda pair: abs(pair[1].error_pct))


def largest_difference(rows):
    found = ranked(rows)
    if not found:
        raise DevicePlaybackError("no term above the floor to pick the largest difference from")
    return max(found, key=lambda pair: abs(pair[1].difference_a))


# report

def amps(value):
    # adding zero turns a negative zero into a plain one
    return f"{value + 0.0:.4e}"


def percent(term):
    error = term.error_pct
    if error is None:
        return "below floor"
    if not math.isfinite(error):
        return "+inf" if error > 0 else "-inf"
    return f"{error:+.2f}" if abs(error) < 1e5 else f"{error:+.3g}"


def volts(row):
    return " / ".join(f"{value:.4f}" for value in row.voltages)


def states_of(rows):
    grouped = {}
    for row in rows:
        grouped.setdefault((row.point, row.cell, row.state), []).append(row)
    return grouped


def state_lines(rows):
    lines = []
    for (point, cell, state), group in states_of(rows).items():
        line = [label(*point), cell, state]
        for row, term in (worst(group), largest_difference(group)):
            line += [f"{row.device} {term.label}", amps(term.model_a), amps(term.ngspice_a), percent(term)]
        lines.append(line)
    return lines


def device_lines(rows):
    lines = []
    quiet = []
    for row in rows:
        first = True
        for term in row.terms:
            if term.negligible:
                quiet.append(f"{row.state} {row.device} {term.label}")
                continue
            head = [row.state, row.device, "on" if row.conducting else "off", volts(row)] if first else [""] * 4
            lines.append(head + [term.label, amps(term.model_a), amps(term.ngspice_a), percent(term)])
            first = False
    return lines, quiet


def write_report(path, command, rows, details):
    if "-->" in command or "\n" in command:
        raise DevicePlaybackError(f"command {command!r} cannot go into a comment")
    lines = [
        f"<!-- generated by {command}; do not edit -->",
        "# Device playback",
        "",
        "Every device of every state was set at the terminal voltages that the state solver found, and each "
        "term of its model was compared with the operating point of a single-device ngspice run at those "
        "voltages. Currents are in amperes, the channel from drain to source, the gate-on and edge terms from "
        "the gate into a diffusion, and the diode and tunnelling terms from a diffusion into the bulk. "
        "The error is the model current less the ngspice current, over the ngspice current, so a negative "
        "error is a model current too small in magnitude. "
        f"Terms whose model and ngspice currents are both below {FLOOR_A:g} A are not ranked, and neither is "
        "the channel of a conducting device, which carries the current of the cell's leakage paths at a "
        "drain-source voltage of microvolts.",
        "",
        "## States",
        "",
        "For each state, the term with the largest relative error and the term with the largest difference "
        "in amperes.",
        "",
    ]
    lines += files.table(["point", "cell", "state", "worst term", "model A", "ngspice A", "error %",
                          "largest difference", "model A", "ngspice A", "error %"], state_lines(rows))

    for (cell, point, states), detail_rows in details:
        here = [row for row in detail_rows if row.state in states]
        geometries = dict.fromkeys(f"{row.device} {row.key}" for row in here)
        body, quiet = device_lines(here)
        lines += ["", f"## {cell} at {label(*point)}", "",
                  f"Every term of every device in {', '.join(states)}, with the terminal voltages vd / vg / vs / vb "
                  f"that the solver found. The devices are {', '.join(geometries)}.", ""]
        lines += files.table(["state", "device", "switch", "voltages V", "term", "model A", "ngspice A", "error %"],
                             body)
        if quiet:
            lines += ["", f"Below {FLOOR_A:g} A in both: {', '.join(quiet)}."]
    lines.append("")

    files.write_text(path, "\n".join(lines))


# command line

def requests_of(args):
    # the written cells at one point per process, or the cells at the one
    # point given
    point = (args.process, args.vdd, args.temperature)
    if any(value is not None for value in point):
        if any(value is None for value in point):
            raise DevicePlaybackError("a point needs --process, --vdd and --temperature together")
        cells = args.cells or list(spec.written_cells())
        details = [(cell, point, None) for cell in args.cells or ()]
        return [(cell, *point) for cell in cells], details
    cells = args.cells or list(spec.written_cells())
    return [(cell, *where) for where in POINTS for cell in cells], []


def command(args):
    try:
        report = project.path(str(REPORT), args.report)
        files.check_output(report, [dev.model_path(process, args.models) for process in ("tt", "ss", "ff")])

        # an old report would read as this run's result if the run stopped
        report.unlink(missing_ok=True)

        requests, wanted = requests_of(args)
        pool = Pool(root=project.path("build", args.build), jobs=args.jobs)
        found = play_points(requests, args.models, pool, kits.Kit())
        rows = [row for group in found for row in group]
        details = []
        for cell, point, states in wanted:
            group = found[requests.index((cell, *point))]
            names = states or tuple(dict.fromkeys(row.state for row in group))
            details.append(((cell, point, names), group))
        write_report(report, args.command_line, rows, details)
    except Exception as error:
        print(f"device playback stopped: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    for (point, cell, state), group in states_of(rows).items():
        row, term = largest_difference(group)
        print(f"{label(*point)} {cell} {state}: largest difference {row.device} {term.label}, "
              f"{amps(term.model_a)} A against {amps(term.ngspice_a)} A ({percent(term)} %)")
    print(f"report {report}")
    return 0

