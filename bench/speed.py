import math
import os
import re
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from jigstack import device as dev
from jigstack import arguments, files, leakage, library, project, spec, stacks
from jigstack.direct import job as direct_job, output_functions
from jigstack.kit import Kit, states_from_kit
from jigstack.library import point_name
from jigstack.pool import STEPPED, Job, JobError, Pool, SteppedError, render
from jigstack.spec import Point, number

PROCESS = "tt"
SUPPLIES = (1.2, 1.5)
TEMPERATURES = (-40.0, -15.0, 10.0, 25.0, 50.0, 75.0, 100.0, 125.0, 150.0, 175.0)
VIEW_POINT = Point(PROCESS, 1.2, 85.0, None)
# the one-point prediction takes about 0.1 s, so it is repeated to even out
# the scatter of the CPU clock
REPEATS = 25
SHARED_CELL = "sg13g2_mux2_1"
SHARED_TOLERANCE = 1e-4
DECKS = Path(__file__).parent / "decks"
GOAL = 100.0
REPORT = "reports/speed_bench.md"
CPU_INFO = "/proc/cpuinfo"
MODEL_NAME = re.compile(r"^model name\s*:[ \t]*(\S.*?)\s*$", re.MULTILINE)


class BenchError(Exception):
    pass


@dataclass
class Phase:
    cpu_s: float
    wall_s: float
    count: int
    failed: int
    repeats: int = 1

    @property
    def per_state_s(self):
        return per_state(self.cpu_s, self.count * self.repeats)


@dataclass
class SharedState:
    when: str
    own_w: float
    shared_w: float
    node_v: float
    node: str

    @property
    def power_error(self):
        return abs(self.shared_w - self.own_w) / abs(self.own_w)

    @property
    def same(self):
        return self.power_error <= SHARED_TOLERANCE and self.node_v <= SHARED_TOLERANCE


@dataclass
class Shared:
    cell: str
    point: Point
    first_cpu_s: float
    shared_cpu_s: float
    states: list
    failure: str = ""
    direct_error: float = None

    @property
    def per_state_s(self):
        if len(self.states) < 2:
            raise BenchError(f"{len(self.states)} states of {self.cell} cannot give a time after the first")
        return per_state(self.shared_cpu_s - self.first_cpu_s, len(self.states) - 1)


def cpu_model(text):
    found = MODEL_NAME.search(text)
    if found is None:
        raise BenchError("the CPU description names no model")
    return found.group(1)


def spent(before, after):
    # CPU seconds of the reaped children between two os.times readings
    return (after.children_user - before.children_user) + (after.children_system - before.children_system)


def per_state(seconds, count):
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise BenchError(f"{count!r} is not a count of states")
    if isinstance(seconds, bool) or not isinstance(seconds, (int, float)):
        raise BenchError(f"{seconds!r} is not a CPU time")
    if not (math.isfinite(seconds) and seconds > 0):
        raise BenchError(f"a CPU time of {seconds!r} s over {count} states cannot be timed")
    return seconds / count


def ratio(ngspice, prediction):
    if ngspice.count != prediction.count:
        raise BenchError(f"{ngspice.count} ngspice runs against {prediction.count} predicted states")
    return ngspice.per_state_s / prediction.per_state_s


def points():
    return [Point(PROCESS, vdd, temp, None) for vdd in SUPPLIES for temp in TEMPERATURES]


def timed(work):
    # this process's own CPU clock, because the 10 ms ticks of os.times are
    # coarser than writing a view
    before, start = time.process_time(), time.perf_counter()
    found = work()
    return found, time.process_time() - before, time.perf_counter() - start


def read_kit(cells, models):
    # what a view reads before it predicts: the kit's netlist, LEF and
    # typical library, the states of each cell and the model file
    def read():
        kit = Kit()
        kit.stdcell_library()
        states = 0
        for cell in cells:
            kit.subcircuit(cell)
            kit.lef_size(cell)
            states += len(states_from_kit(kit, cell))
        return kit, dev.load(PROCESS, models), states

    (kit, model_set, states), cpu, wall = timed(read)
    return kit, model_set, Phase(cpu, wall, states, 0)


def unsolved(found):
    return sum(1 for states in found for _, value in states if isinstance(value, stacks.SolveError))


def predict_view(cells, point, models, kit):
    corner = spec.Corner(point_name(point.process, point.vdd, point.temp), point.process, point.vdd, point.temp)
    found, cpu, wall = timed(lambda: [leakage.predict_cells(cells, corner, models, kit, keep_errors=True)
                                      for _ in range(REPEATS)])
    return corner, found[-1], Phase(cpu, wall, sum(map(len, found[-1])), unsolved(found[-1]), REPEATS)


def predict_points(cells, where, models, kit):
    points = [(point.vdd, point.temp) for point in where]
    found, cpu, wall = timed(lambda: leakage.solve_cells(cells, PROCESS, [points] * len(cells), models, kit,
                                                         keep_errors=True))
    per_point = [states for solved in found for states in leakage.powers(solved)]
    return Phase(cpu, wall, sum(map(len, per_point)), unsolved(per_point))


def write_view(corner, cells, predicted, kit, build):
    leakages = [library.CellLeakage(cell, states) for cell, states in zip(cells, predicted)]
    Path(build).mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="speed-bench-", dir=build) as root:
        path = Path(root) / f"{library.library_name(corner)}.lib"
        _, cpu, wall = timed(lambda: library.write_view(path, library.view(corner, leakages, kit, "bench")))
    return Phase(cpu, wall, sum(map(len, predicted)), 0)


def run_fresh(jobs, build, workers, stage):
    # a fresh build folder, so that every deck runs and none comes from the cache
    Path(build).mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="speed-bench-", dir=build) as root:
        pool = Pool(root=root, jobs=workers)
        before, start = os.times(), time.perf_counter()
        outcomes = pool.outcomes(jobs, stage=stage)
        wall, after = time.perf_counter() - start, os.times()
    if pool.ngspice_runs < len(jobs):
        raise BenchError(f"the pool ran {pool.ngspice_runs} of {len(jobs)} decks")
    return outcomes, spent(before, after), wall


def simulate(kit, cells, where, build, jobs):
    work = [direct_job(kit, cell, when, vector, point)
            for point in where for cell in cells for when, vector in states_from_kit(kit, cell)]
    outcomes, cpu, wall = run_fresh(work, build, jobs, "speed bench")
    failed = sum(1 for outcome in outcomes if isinstance(outcome, SteppedError))
    return Phase(cpu, wall, len(work), failed), outcomes


# one ngspice process for every state of a cell

def shared_deck(kit, cell, point, states):
    # inputs and nodesets are parameters, which alterparam changes and reset
    # applies before each further operating point; a node without a switch
    # level in a state is set to half the supply, because a nodeset cannot be
    # taken back
    subcircuit = kit.subcircuit(cell)
    power, ground = subcircuit.supplies
    outputs = list(output_functions(kit, cell))
    inputs = [port for port in subcircuit.ports if port not in (power, ground, *outputs)]
    internal = sorted({n for d in subcircuit.devices for n in (d.drain, d.gate, d.source, d.bulk)}
                      - set(subcircuit.ports))
    nodes = [{"label": node, "node": node} for node in outputs]
    nodes += [{"label": node, "node": f"xcell.{node}"} for node in internal]
    levels = [stacks.node_levels(subcircuit, {pin: vector[pin] for pin in inputs}) for _, vector in states]
    set_nodes = [node for node in nodes if any(node["label"] in found for found in levels)]

    def values(vector, found):
        here = {f"in_{pin}": number(point.vdd if vector[pin] else 0.0) for pin in inputs}
        for node in set_nodes:
            level = found.get(node["label"])
            here[f"set_{node['label']}"] = number(0.5 * point.vdd if level is None else point.vdd * level)
        return here

    rendered = []
    previous = None
    for k, ((when, vector), found) in enumerate(zip(states, levels), 1):
        here = values(vector, found)
        high = [pin for pin in inputs if vector[pin]]
        rendered.append({
            "number": k,
            "changes": [{"name": name, "volts": volts} for name, volts in here.items()
                        if previous is None or previous[name] != volts],
            "power": " + ".join(f"{number(point.vdd)} * (-i(v{port}))" for port in [power, *high]),
        })
        previous = here
    first = values(states[0][1], levels[0])
    deck = render(
        "shared.sp", DECKS,
        cell=cell,
        process=point.process,
        temp=number(point.temp),
        parameters=[{"name": name, "volts": volts} for name, volts in first.items()],
        sources=[{"port": power, "volts": number(point.vdd)}, {"port": ground, "volts": "0"}]
        + [{"port": pin, "volts": f"{{in_{pin}}}"} for pin in inputs],
        ports=subcircuit.ports,
        starts=[{"node": node["node"], "volts": f"{{set_{node['label']}}}"} for node in set_nodes],
        nodes=nodes,
        states=rendered,
    )
    figures = [name for k in range(1, len(states) + 1)
               for name in (f"power_{k}", *(f"v_{node['label']}_{k}" for node in nodes))]
    return Job(deck, figures, f"{cell} {len(states)} states at {point.process} {number(point.vdd)} V "
                              f"{number(point.temp)} C", forbidden=STEPPED), [node["label"] for node in nodes]


def shared(kit, cell, point, build, direct=None):
    # each state in a process of its own, then every state in one process
    states = states_from_kit(kit, cell)
    own = [shared_deck(kit, cell, point, [state])[0] for state in states]
    together, labels = shared_deck(kit, cell, point, states)
    first, first_cpu, _ = run_fresh(own[:1], build, 1, "speed bench, first state")
    rest, _, _ = run_fresh(own[1:], build, 1, "speed bench, own decks")
    try:
        found, shared_cpu, _ = run_fresh([together], build, 1, "speed bench, shared process")
    except JobError as error:
        return Shared(cell, point, first_cpu, math.nan, [], failure=str(error))
    if isinstance(found[0], SteppedError):
        return Shared(cell, point, first_cpu, math.nan, [], failure=str(found[0]))

    rows = []
    for k, ((when, _), reference) in enumerate(zip(states, first + rest), 1):
        if isinstance(reference, SteppedError):
            raise BenchError(f"the own deck of {cell} {when} stepped: {reference}")
        shared_figures = found[0]
        node_v, node = max((abs(shared_figures[f"v_{label}_{k}"] - reference[f"v_{label}_1"]) / point.vdd, label)
                           for label in labels)
        rows.append(SharedState(when, reference["power_1"], shared_figures[f"power_{k}"], node_v, node))
    result = Shared(cell, point, first_cpu, shared_cpu, rows)
    compared = [row for row in rows if row.when in (direct or {})]
    if compared:
        result.direct_error = max(abs(row.own_w - direct[row.when]) / abs(direct[row.when]) for row in compared)
    return result


def report_text(command, model, processors, cells, where, phases, shared_run):
    if "-->" in command or "\n" in command:
        raise BenchError(f"command {command!r} cannot go into a comment")
    view = phases["prediction at one point"]
    factor = ratio(phases["ngspice at one point"], view)
    spread = ratio(phases["ngspice at 20 points"], phases["prediction at 20 points"])
    supplies = " and ".join(f"{vdd:g} V" for vdd in sorted({p.vdd for p in where}))
    temperatures = ", ".join(f"{t:g}" for t in sorted({p.temp for p in where}))
    point = f"{VIEW_POINT.process} {VIEW_POINT.vdd:g} V {VIEW_POINT.temp:g} C"
    verdict = "meets" if factor >= GOAL else "falls short of"
    lines = [
        f"<!-- generated by {command}; do not edit -->",
        "# Prediction speed",
        "",
        f"Every state of {', '.join(cells)} was predicted by the state solver and run as a direct ngspice "
        f"operating point, one deck a state, at one point ({point}) and at {len(where)} points of {PROCESS}, at "
        f"{supplies} and at {temperatures} C. The prediction at one point is the one that `jigstack view` makes, "
        f"every cell in one batch from the kit and the model file in memory, run {REPEATS} times; the read of the "
        f"kit and the model file and the writing of the view are timed beside it. The ngspice runs were made in a "
        f"fresh build folder with one worker, so that none came from the cache. The CPU is {model}, and "
        f"{processors} {'processor was' if processors == 1 else 'processors were'} given to the run.",
        "",
        "| | states and points | failed | CPU s | CPU ms per state and point | ngspice over this | wall s |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, phase in phases.items():
        failure = "stepped" if name.startswith("ngspice") else "unsolved"
        reference = phases["ngspice at 20 points" if name.endswith("20 points") else "ngspice at one point"]
        times = "" if name.startswith("ngspice") else f"{reference.per_state_s / phase.per_state_s:.1f}"
        count = f"{phase.count} x {phase.repeats}" if phase.repeats > 1 else f"{phase.count}"
        lines.append(f"| {name} | {count} | {phase.failed} {failure} | {phase.cpu_s:.2f} | "
                     f"{1e3 * phase.per_state_s:.3f} | {times} | {phase.wall_s:.1f} |")
    lines += [
        "",
        f"At one point a state took {factor:.1f} times the CPU time in ngspice that it took in the prediction, "
        f"which {verdict} the goal of {GOAL:g}. At {len(where)} points the ratio was {spread:.1f}.",
        "",
    ]
    return "\n".join(lines + shared_text(shared_run))


def shared_text(run):
    where = f"{run.point.process} {run.point.vdd:g} V {run.point.temp:g} C"
    lines = [
        "## One ngspice process for the states of a cell",
        "",
        f"Every state of {run.cell} at {where} was run once in a deck of its own and once, in turn, in one ngspice "
        f"process that loads the models once. In that process the inputs and the nodesets are parameters, and "
        f"`alterparam` and `reset` set each state's own values before its `op`. A node that has no switch level "
        f"in a state is set to half the supply there, because a nodeset cannot be taken back. Each state is "
        f"compared with its own deck in power and in the voltage of every output and internal node, within "
        f"{SHARED_TOLERANCE:g} of the power and of the supply.",
        "",
    ]
    if run.failure:
        return lines + [f"The shared process failed: {run.failure}", ""]
    lines += [
        "| state | own deck pW | shared process pW | power difference | largest node difference, of the supply | "
        "at node | verdict |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in run.states:
        verdict = "same" if row.same else "elsewhere"
        lines.append(f"| {row.when} | {row.own_w * 1e12:.3f} | {row.shared_w * 1e12:.3f} | {row.power_error:.2e} | "
                     f"{row.node_v:.2e} | {row.node} | {verdict} |")
    elsewhere = [row.when for row in run.states if not row.same]
    outcome = ("every state reached the operating point and power of its own deck"
               if not elsewhere else f"{len(elsewhere)} of {len(run.states)} states landed elsewhere "
                                     f"({', '.join(elsewhere)})")
    lines += [
        "",
        f"The deck of the first state alone took {run.first_cpu_s:.2f} CPU s and the shared process "
        f"{run.shared_cpu_s:.2f} CPU s, {1e3 * run.per_state_s:.1f} CPU ms for each state after the first, and "
        f"{outcome}.",
    ]
    if run.direct_error is not None:
        lines.append(f"The own decks' powers agree with the direct runs of the same states above within "
                     f"{run.direct_error:.2e}.")
    return lines + [""]


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = arguments.Parser(prog="python -m bench.speed",
                              description="Time the state prediction against direct ngspice runs.",
                              epilog=arguments.EXIT_STATUSES)
    arguments.add_run_options(parser, top=True)
    parser.add_argument("--report", metavar="FILE",
                        help=f"Markdown report to write (default: {REPORT} in the project folder)")
    args = parser.parse_args(argv)
    command = arguments.command_line(["python", "-m", "bench.speed", *argv])
    jobs = args.jobs or os.cpu_count()

    try:
        report = project.path(REPORT, args.report)
        files.check_output(report)
        report.unlink(missing_ok=True)
        model = cpu_model(Path(CPU_INFO).read_text())
        build = project.path("build", args.build)
        cells = list(spec.written_cells())
        where = points()

        phases = {}
        kit, models, phases["kit and model file read"] = read_kit(cells, args.models)
        corner, predicted, phases["prediction at one point"] = predict_view(cells, VIEW_POINT, models, kit)
        phases["view written"] = write_view(corner, cells, predicted, kit, build)
        phases["prediction at 20 points"] = predict_points(cells, where, models, kit)
        phases["ngspice at one point"], outcomes = simulate(kit, cells, [VIEW_POINT], build, jobs)
        phases["ngspice at 20 points"], _ = simulate(kit, cells, where, build, jobs)

        ran = [(cell, when) for cell in cells for when, _ in states_from_kit(kit, cell)]
        direct = {when: outcome["power"] for (cell, when), outcome in zip(ran, outcomes, strict=True)
                  if cell == SHARED_CELL and not isinstance(outcome, SteppedError)}
        shared_run = shared(kit, SHARED_CELL, VIEW_POINT, build, direct)
        text = report_text(command, model, len(os.sched_getaffinity(0)), cells, where, phases, shared_run)
        files.write_text(report, text)
    except Exception as error:
        print(f"speed bench stopped: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    for name, phase in phases.items():
        print(f"{name}: {phase.count * phase.repeats} states and points, {phase.cpu_s:.2f} CPU s, "
              f"{1e3 * phase.per_state_s:.3f} CPU ms each, {phase.wall_s:.1f} s wall")
    print(f"ngspice over prediction at one point: "
          f"{ratio(phases['ngspice at one point'], phases['prediction at one point']):.1f} (goal {GOAL:g}), "
          f"report {report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
