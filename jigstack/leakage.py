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
        found.append(models.device(device.model, device.w, device.l, device.ng))
    return found


def solve_states(cell, process, vdd, temp, models=None, kit=None, keep_errors=False):
    # with keep_errors, a state without a solution gives its SolveError in
    # place of its solution
    kit = kit or _kit()
    models = models or _models(process, str(project.path(dev.MODELS)))
    subcircuit = kit.subcircuit(cell)
    devices = cell_devices(models, subcircuit)
    out = []
    for when, vector in kits.states_from_kit(kit, cell):
        inputs = {pin: level for pin, level in vector.items() if pin in subcircuit.ports}
        try:
            out.append((when, stacks.solve(subcircuit, devices, inputs, vdd, temp)))
        except stacks.SolveError as error:
            if not keep_errors:
                raise
            out.append((when, error))
    return out


def predict(cell, corner, models=None, kit=None, keep_errors=False):
    solutions = solve_states(cell, corner.process, corner.vdd, corner.temp, models, kit, keep_errors)
    return [(when, solution if isinstance(solution, stacks.SolveError) else solution.power)
            for when, solution in solutions]


def _predict_one(request):
    cell, corner, folder, keep_errors = request
    return predict(cell, corner, _models(corner.process, folder), _kit(), keep_errors)


def predict_all(requests, folder=None, jobs=None, keep_errors=False):
    # one worker process per core, because a state solve is bound by numpy's
    # per-call overhead and not by ngspice
    folder = project.path(dev.MODELS, folder)
    work = [(cell, corner, str(folder), keep_errors) for cell, corner in requests]
    if (jobs or 1) <= 1 or len(work) <= 1:
        return [_predict_one(request) for request in work]

    # the workers leave a Ctrl-C to this process, which cancels the cells not
    # started and waits for those being solved
    pool = ProcessPoolExecutor(max_workers=min(jobs, len(work)), mp_context=multiprocessing.get_context("fork"),
                               initializer=signal.signal, initargs=(signal.SIGINT, signal.SIG_IGN))
    try:
        return list(pool.map(_predict_one, work))
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
