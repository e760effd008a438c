import multiprocessing
import signal
from concurrent.futures import ProcessPoolExecutor
from functools import lru_cache

from jigstack import device as dev
from jigstack import kit as kits
from jigstack import project
from jigstack import stacks


@lru_cache(maxsize=None)
def _models(process, folder):
    return dev.load(process, folder)


@lru_cache(maxsize=None)
def _kit():
    return kits.Kit()


def cell_devices(models, subcircuit):
    found = []
    for device in subcircuit.devices:
        if device.m != 1:
            raise dev.ModelError(f"{subcircuit.name}: {device.name} has m={device.m}")
        found.append(models.device(device.geometry.key))
    return found


def point_label(process, vdd, temp):
    return f"{process} {vdd:.12g} V {temp:.12g} C"


def solve_cells(cells, process, points, models=None, kit=None, keep_errors=False):
    # every state of every cell at that cell's own list of (vdd, temp)
    # points, all in one batch; one list per cell of one list of (when,
    # solution) per point. With keep_errors, a state without a solution gives
    # its SolveError in place of its solution.
    kit = kit or _kit()
    models = models or _models(process, str(project.path(dev.MODELS)))
    batch = []
    states = []
    for cell, here in zip(cells, points, strict=True):
        subcircuit = kit.subcircuit(cell)
        found = [(when, {pin: level for pin, level in vector.items() if pin in subcircuit.ports})
                 for when, vector in kits.states_from_kit(kit, cell)]
        cases = [stacks.Case(inputs, vdd, temp, f"{cell} {when} at {point_label(process, vdd, temp)}")
                 for vdd, temp in here for when, inputs in found]
        batch.append(stacks.CellCases(subcircuit, cell_devices(models, subcircuit), cases))
        states.append(found)
    solved = stacks.solve_batch(batch)
    if not keep_errors:
        for results in solved:
            for solution in results:
                if isinstance(solution, stacks.SolveError):
                    raise solution

    out = []
    for results, found, here in zip(solved, states, points):
        results = iter(results)
        out.append([[(when, next(results)) for when, _ in found] for _ in here])
    return out


def solve_points(cell, process, points, models=None, kit=None, keep_errors=False):
    return solve_cells([cell], process, [points], models, kit, keep_errors)[0]


def solve_states(cell, process, vdd, temp, models=None, kit=None, keep_errors=False):
    return solve_points(cell, process, [(vdd, temp)], models, kit, keep_errors)[0]


def powers(solved):
    return [[(when, solution if isinstance(solution, stacks.SolveError) else solution.power)
             for when, solution in states]
            for states in solved]


def predict_points(cell, process, points, models=None, kit=None, keep_errors=False):
    return powers(solve_points(cell, process, points, models, kit, keep_errors))


def predict_cells(cells, corner, models=None, kit=None, keep_errors=False):
    # every cell at one corner in one batch, the states of each cell in order
    point = [(corner.vdd, corner.temp)]
    found = solve_cells(cells, corner.process, [point] * len(cells), models, kit, keep_errors)
    return [powers(solved)[0] for solved in found]


def predict(cell, corner, models=None, kit=None, keep_errors=False):
    return predict_cells([cell], corner, models, kit, keep_errors)[0]


def _predict_batch(work):
    process, cells, points, folder, keep_errors = work
    found = solve_cells(cells, process, points, _models(process, folder), _kit(), keep_errors)
    return [powers(solved) for solved in found]


def predict_all(requests, folder=None, jobs=None, keep_errors=False):
    # one batch for each process, holding every cell at every point
    # requested of it
    folder = str(project.path(dev.MODELS, folder))
    batches = {}
    for cell, corner in requests:
        points = batches.setdefault(corner.process, {}).setdefault(cell, [])
        if (corner.vdd, corner.temp) not in points:
            points.append((corner.vdd, corner.temp))
    work = [(process, list(cells), list(cells.values()), folder, keep_errors) for process, cells in batches.items()]
    if (jobs or 1) <= 1 or len(work) <= 1:
        found = [_predict_batch(batch) for batch in work]
    else:
        found = _farm(work, jobs)

    values = {}
    for (process, cells, points, _, _), solved in zip(work, found):
        for cell, here, states in zip(cells, points, solved):
            for point, predicted in zip(here, states):
                values[(cell, process, point)] = predicted
    return [values[(cell, corner.process, (corner.vdd, corner.temp))] for cell, corner in requests]


def _farm(work, jobs):
    # one worker process per core. The kit and the model files are read here
    # first, so that the forked workers share them and none reads the kit's
    # Liberty file again. The workers leave a Ctrl-C to this process, which
    # cancels the batches not started and waits for those being solved.
    for process, cells, _, folder, _ in work:
        for cell in cells:
            kits.states_from_kit(_kit(), cell)
        _models(process, folder)
    pool = ProcessPoolExecutor(max_workers=min(jobs, len(work)), mp_context=multiprocessing.get_context("fork"),
                               initializer=signal.signal, initargs=(signal.SIGINT, signal.SIG_IGN))
    try:
        return list(pool.map(_predict_batch, work))
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
