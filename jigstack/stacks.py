import heapq
from dataclasses import dataclass, field

import numpy as np

MAX_ITERATIONS = 200
MAX_STEP = 0.05
TOLERANCE = 1e-10
STEP_TOLERANCE = 1e-12
PROBE = 1e-7


class SolveError(Exception):
    pass


@dataclass
class Solution:
    voltages: dict
    power: float
    supply_power: float
    input_power: float
    levels: dict
    iterations: int
    currents: dict = field(default_factory=dict)


def conducts(device, level):
    if level is None:
        return False
    return level if device.model.endswith("nmos") else not level


def switch_levels(subcircuit, fixed):
    # stage by stage: a node takes the level of a fixed node that it reaches
    # through conducting devices, and gates follow as their nodes resolve
    levels = dict(fixed)
    while True:
        changed = False
        for device in subcircuit.devices:
            if not conducts(device, levels.get(device.gate)):
                continue
            drain, source = levels.get(device.drain), levels.get(device.source)
            if drain is None and source is not None:
                levels[device.drain] = source
                changed = True
            elif source is None and drain is not None:
                levels[device.source] = drain
                changed = True
            elif drain is not None and source is not None and drain != source:
                raise SolveError(f"{subcircuit.name}: {device.name} shorts the rails at switch level")
        if not changed:
            return levels


def node_levels(subcircuit, inputs):
    # the switch level of every node that the supplies and inputs do not fix
    power, ground = subcircuit.supplies
    fixed = {power: True, ground: False}
    fixed.update({pin: level for pin, level in inputs.items() if pin in subcircuit.ports})
    levels = switch_levels(subcircuit, fixed)
    return {node: level for node, level in levels.items() if node not in fixed}


def stack_depth(subcircuit, levels, node):
    # the fewest off devices in series between a node and the rail opposite
    # its level, on devices counting none
    power, ground = subcircuit.supplies
    target = ground if levels[node] else power
    best = {node: 0}
    queue = [(0, node)]
    while queue:
        depth, here = heapq.heappop(queue)
        if here == target:
            return depth
        if depth > best.get(here, depth):
            continue
        for device in subcircuit.devices:
            if here not in (device.drain, device.source):
                continue
            there = device.source if here == device.drain else device.drain
            step = depth + (0 if conducts(device, levels.get(device.gate)) else 1)
            if step < best.get(there, step + 1):
                best[there] = step
                heapq.heappush(queue, (step, there))
    raise SolveError(f"{subcircuit.name}: no path from {node} to {target}")


def solve(subcircuit, devices, vector, vdd, temp):
    power, ground = subcircuit.supplies
    fixed = {power: True, ground: False}
    fixed.update(vector)
    levels = switch_levels(subcircuit, fixed)

    nodes = sorted({n for d in subcircuit.devices for n in (d.drain, d.gate, d.source, d.bulk)} - set(fixed))
    index = {node: k for k, node in enumerate(nodes)}
    voltage = {node: (vdd if level else 0.0) for node, level in fixed.items()}
    guess = np.array([vdd * levels[n] if levels.get(n) is not None else 0.5 * vdd for n in nodes], dtype=float)

    terminals = [(d.drain, d.gate, d.source, d.bulk) for d in subcircuit.devices]

    def device_currents(values):
        known = dict(voltage)
        known.update({node: values[index[node]] for node in nodes})
        return [
            model.currents(*(known[t] for t in pins), temp)
            for model, pins in zip(devices, terminals)
        ], known

    def residuals(batch):
        # one row of node voltages per candidate, every device evaluated once
        # over all rows
        count = batch.shape[0]
        total = np.zeros((count, len(nodes)))
        scale = np.zeros((count, len(nodes)))
        for model, pins in zip(devices, terminals):
            volts = [batch[:, index[t]] if t in index else np.full(count, voltage[t]) for t in pins]
            for node, current in zip(pins, model.currents(*volts, temp)):
                if node in index:
                    current = np.broadcast_to(current, (count,))
                    total[:, index[node]] += current
                    scale[:, index[node]] += np.abs(current)
        return total, scale

    values = guess.copy()
    for iteration in range(1, MAX_ITERATIONS + 1):
        # central differences: a node that settles at a rail sits on the
        # kink of its junction currents, and a one-sided probe across the
        # kink gives a slope that sends Newton back and forth for ever
        count = len(nodes)
        batch = np.tile(values, (2 * count + 1, 1))
        batch[1 : count + 1] += PROBE * np.eye(count)
        batch[count + 1 :] -= PROBE * np.eye(count)
        totals, scales = residuals(batch)
        total = totals[0]
        scale = np.maximum(scales[0], 1e-30)
        jacobian = ((totals[1 : count + 1] - totals[count + 1 :]) / (2 * PROBE)).T
        try:
            step = -np.linalg.solve(jacobian / scale[:, None], total / scale)
        except np.linalg.LinAlgError:
            raise SolveError(f"{subcircuit.name} {vector}: singular node equations") from None
        largest = np.abs(step).max() if len(step) else 0.0
        if largest > MAX_STEP:
            step *= MAX_STEP / largest
        values = np.clip(values + step, -0.1 * vdd, 1.1 * vdd)
        # a node held by an on device cannot settle below one float step of
        # its voltage times that device's conductance, so a vanishing Newton
        # step also ends the loop
        if largest < STEP_TOLERANCE or (largest < 1e-9 and np.all(np.abs(total) <= TOLERANCE * scale)):
            break
    else:
        raise SolveError(f"{subcircuit.name} {vector}: no solution in {MAX_ITERATIONS} iterations")

    flows, known = device_currents(values)
    supply = 0.0
    inputs = 0.0
    for pins, currents in zip(terminals, flows):
        for node, current in zip(pins, currents):
            if node in fixed and fixed[node]:
                if node == power:
                    supply += vdd * float(current)
                else:
                    inputs += vdd * float(current)
    return Solution(
        voltages={n: float(known[n]) for n in nodes},
        power=supply + inputs,
        supply_power=supply,
        input_power=inputs,
        levels=levels,
        iterations=iteration,
        currents={d.name: tuple(float(c) for c in f) for d, f in zip(subcircuit.devices, flows)},
    )


@dataclass
class Case:
    vector: dict
    vdd: float
    temp: float
    name: str = None


@dataclass(eq=False)
class _Stencil:
    # the probe candidates of the devices of one model, side by side
    model: object
    columns: list
    offsets: list


def _case_name(subcircuit, case):
    return case.name or f"{subcircuit.name} {case.vector} at {case.vdd:.12g} V {case.temp:.12g} C"


def solve_batch(subcircuit, devices, cases):
    # one Solution or SolveError per case, in order. The cases that fix the
    # same nodes are solved together, each row by the steps of solve.
    power, ground = subcircuit.supplies
    out = [None] * len(cases)
    groups = {}
    for position, case in enumerate(cases):
        fixed = {power: True, ground: False}
        fixed.update(case.vector)
        try:
            levels = switch_levels(subcircuit, fixed)
        except SolveError as error:
            out[position] = SolveError(f"{_case_name(subcircuit, case)}: {error}")
            continue
        groups.setdefault(tuple(sorted(fixed)), []).append((position, fixed, levels))

    for members in groups.values():
        found = _solve_group(subcircuit, devices, [cases[position] for position, _, _ in members],
                             [fixed for _, fixed, _ in members], [levels for _, _, levels in members])
        for (position, _, _), result in zip(members, found):
            out[position] = result
    return out


def _stencils(subcircuit, devices, nodes, fixed_names, probe=True):
    # each device is probed at its own free nodes only, and the devices that
    # share a model are evaluated in one call
    column = {node: k for k, node in enumerate(nodes)}
    column.update({node: len(nodes) + k for k, node in enumerate(fixed_names)})
    stencils = {}
    places = []
    for instance, model in zip(subcircuit.devices, devices):
        pins = (instance.drain, instance.gate, instance.source, instance.bulk)
        free = list(dict.fromkeys(column[pin] for pin in pins if column[pin] < len(nodes))) if probe else []
        width = 1 + 2 * len(free)
        stencil = stencils.setdefault(id(model), _Stencil(model, [[], [], [], []], [[], [], [], []]))
        start = len(stencil.columns[0])
        for t, pin in enumerate(pins):
            offsets = np.zeros(width)
            for j, k in enumerate(free):
                if column[pin] == k:
                    offsets[1 + 2 * j] = PROBE
                    offsets[2 + 2 * j] = -PROBE
            stencil.columns[t] += [column[pin]] * width
            stencil.offsets[t] += list(offsets)
        terminals = [column[pin] if column[pin] < len(nodes) else None for pin in pins]
        places.append((stencil, start, width, terminals, free))
    for stencil in stencils.values():
        stencil.columns = [np.array(c, dtype=int) for c in stencil.columns]
        stencil.offsets = [np.array(o, dtype=float) for o in stencil.offsets]
    return list(stencils.values()), places


def _evaluate(stencils, volts, temp):
    found = {}
    for stencil in stencils:
        terminal = [volts[:, c] + o for c, o in zip(stencil.columns, stencil.offsets)]
        temps = np.broadcast_to(temp[:, None], terminal[0].shape)
        found[stencil] = stencil.model.currents(*terminal, temps)
    return found


def _solve_group(subcircuit, devices, cases, fixeds, levels_list):
    count = len(cases)
    fixed_names = sorted(fixeds[0])
    nodes = sorted({n for d in subcircuit.devices for n in (d.drain, d.gate, d.source, d.bulk)} - set(fixed_names))
    size = len(nodes)
    vdd = np.array([case.vdd for case in cases], dtype=float)
    temp = np.array([case.temp for case in cases], dtype=float)
    held = np.array([[case.vdd if fixed[name] else 0.0 for name in fixed_names] for case, fixed in zip(cases, fixeds)],
                    dtype=float).reshape(count, len(fixed_names))
    values = np.array([[case.vdd * levels[n] if levels.get(n) is not None else 0.5 * case.vdd for n in nodes]
                       for case, levels in zip(cases, levels_list)], dtype=float).reshape(count, size)
    stencils, places = _stencils(subcircuit, devices, nodes, fixed_names)

    results = [None] * count
    iterations = np.zeros(count, dtype=int)
    active = np.arange(count)
    for iteration in range(1, MAX_ITERATIONS + 1):
        if not len(active):
            break
        rows = len(active)
        volts = np.concatenate([values[active], held[active]], axis=1)
        flows = _evaluate(stencils, volts, temp[active])

        # residual, scale and central-difference Jacobian, summed device by
        # device in netlist order
        total = np.zeros((rows, size))
        scale = np.zeros((rows, size))
        jacobian = np.zeros((rows, size, size))
        for stencil, start, width, terminals, free in places:
            currents = flows[stencil]
            for t, k in enumerate(terminals):
                if k is None:
                    continue
                current = currents[t][:, start : start + width]
                total[:, k] += current[:, 0]
                scale[:, k] += np.abs(current[:, 0])
                if free:
                    jacobian[:, k, free] += current[:, 1::2] - current[:, 2::2]
        jacobian /= 2 * PROBE
        scale = np.maximum(scale, 1e-30)

        finite = np.isfinite(total).all(axis=1) & np.isfinite(jacobian).all(axis=(1, 2))
        for row in np.flatnonzero(~finite):
            results[active[row]] = SolveError(
                f"{_case_name(subcircuit, cases[active[row]])}: node currents not finite at iteration {iteration}")

        step = np.zeros((rows, size))
        solvable = finite.copy()
        if size:
            matrices = jacobian[finite] / scale[finite][:, :, None]
            right = (total[finite] / scale[finite])[:, :, None]
            try:
                step[finite] = -np.linalg.solve(matrices, right)[:, :, 0]
            except np.linalg.LinAlgError:
                for row in np.flatnonzero(finite):
                    try:
                        step[row] = -np.linalg.solve(jacobian[row] / scale[row][:, None], total[row] / scale[row])
                    except np.linalg.LinAlgError:
                        solvable[row] = False
                        results[active[row]] = SolveError(
                            f"{_case_name(subcircuit, cases[active[row]])}: singular node equations")

        largest = np.abs(step).max(axis=1) if size else np.zeros(rows)
        capped = largest > MAX_STEP
        step[capped] *= (MAX_STEP / largest[capped])[:, None]
        moved = active[solvable]
        low, high = -0.1 * vdd[moved], 1.1 * vdd[moved]
        values[moved] = np.clip(values[moved] + step[solvable], low[:, None], high[:, None])

        settled = (largest < STEP_TOLERANCE) | (
            (largest < 1e-9) & np.all(np.abs(total) <= TOLERANCE * scale, axis=1))
        done = solvable & settled
        iterations[active[done]] = iteration
        active = active[solvable & ~settled]

    for row in active:
        results[row] = SolveError(f"{_case_name(subcircuit, cases[row])}: no solution in {MAX_ITERATIONS} iterations")

    solved = [row for row in range(count) if results[row] is None]
    if solved:
        found = _solutions(subcircuit, devices, [cases[row] for row in solved], [fixeds[row] for row in solved],
                           [levels_list[row] for row in solved], nodes, fixed_names, values[solved], held[solved],
                           iterations[solved])
        for row, solution in zip(solved, found):
            results[row] = solution
    return results


def _solutions(subcircuit, devices, cases, fixeds, levels_list, nodes, fixed_names, values, held, iterations):
    # the device currents at the solved voltages, and the power drawn from
    # every node held high
    power, _ = subcircuit.supplies
    stencils, places = _stencils(subcircuit, devices, nodes, fixed_names, probe=False)
    volts = np.concatenate([values, held], axis=1)
    temp = np.array([case.temp for case in cases], dtype=float)
    vdd = np.array([case.vdd for case in cases], dtype=float)
    flows = _evaluate(stencils, volts, temp)
    high = {name: np.array([bool(fixed[name]) for fixed in fixeds]) for name in fixed_names}

    supply = np.zeros(len(cases))
    inputs = np.zeros(len(cases))
    terminals = []
    for instance, (stencil, start, _, _, _) in zip(subcircuit.devices, places):
        currents = [flow[:, start] for flow in flows[stencil]]
        terminals.append(currents)
        for pin, current in zip((instance.drain, instance.gate, instance.source, instance.bulk), currents):
            if pin == power:
                supply = supply + vdd * current
            elif pin in high:
                inputs = np.where(high[pin], inputs + vdd * current, inputs)

    table = np.stack([np.stack(currents, axis=-1) for currents in terminals], axis=1).tolist()
    names = [instance.name for instance in subcircuit.devices]
    return [
        Solution(
            voltages={node: float(values[row, k]) for k, node in enumerate(nodes)},
            power=float(supply[row] + inputs[row]),
            supply_power=float(supply[row]),
            input_power=float(inputs[row]),
            levels=levels_list[row],
            iterations=int(iterations[row]),
            currents={name: tuple(flow) for name, flow in zip(names, table[row])},
        )
        for row in range(len(cases))
    ]
