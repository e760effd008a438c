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


@dataclass
class CellCases:
    # the cases of one cell, solved in a batch with those of other cells
    subcircuit: object
    devices: list
    cases: list


def _case_name(subcircuit, case):
    return case.name or f"{subcircuit.name} {case.vector} at {case.vdd:.12g} V {case.temp:.12g} C"


def solve_batch(cells):
    # one list of Solution or SolveError per CellCases, a result per case in
    # order. The cases of a cell that fix the same nodes form a group, which
    # keeps its own node equations, and every device model is evaluated once
    # per iteration over the rows of every group that uses it.
    out = [[None] * len(entry.cases) for entry in cells]
    groups = []
    for number, entry in enumerate(cells):
        power, ground = entry.subcircuit.supplies
        members = {}
        for position, case in enumerate(entry.cases):
            fixed = {power: True, ground: False}
            fixed.update(case.vector)
            try:
                levels = switch_levels(entry.subcircuit, fixed)
            except SolveError as error:
                out[number][position] = SolveError(f"{_case_name(entry.subcircuit, case)}: {error}")
                continue
            members.setdefault(tuple(sorted(fixed)), []).append((position, fixed, levels))
        for found in members.values():
            groups.append((number, [position for position, _, _ in found],
                           _Group(entry.subcircuit, entry.devices, [entry.cases[position] for position, _, _ in found],
                                  [fixed for _, fixed, _ in found], [levels for _, _, levels in found])))

    _iterate([group for _, _, group in groups])
    _finish([group for _, _, group in groups])
    for number, positions, group in groups:
        for position, result in zip(positions, group.results):
            out[number][position] = result
    return out


class _Layout:
    # the terminal columns of every device of a group and their probe
    # offsets, the devices that share a model side by side, and where each
    # terminal current lands in the node equations
    def __init__(self, subcircuit, devices, nodes, fixed_names, probe):
        column = {node: k for k, node in enumerate(nodes)}
        column.update({node: len(nodes) + k for k, node in enumerate(fixed_names)})
        size = len(nodes)
        self.models = []
        self.columns = []
        self.offsets = []
        slots = {}
        places = []
        for instance, model in zip(subcircuit.devices, devices):
            pins = (instance.drain, instance.gate, instance.source, instance.bulk)
            free = list(dict.fromkeys(column[pin] for pin in pins if column[pin] < size)) if probe else []
            width = 1 + 2 * len(free)
            if id(model) not in slots:
                slots[id(model)] = len(self.models)
                self.models.append(model)
                self.columns.append([[], [], [], []])
                self.offsets.append([[], [], [], []])
            slot = slots[id(model)]
            start = len(self.columns[slot][0])
            for t, pin in enumerate(pins):
                offsets = np.zeros(width)
                for j, k in enumerate(free):
                    if column[pin] == k:
                        offsets[1 + 2 * j] = PROBE
                        offsets[2 + 2 * j] = -PROBE
                self.columns[slot][t] += [column[pin]] * width
                self.offsets[slot][t] += list(offsets)
            places.append((slot, start, [column[pin] for pin in pins], free))
        self.columns = [[np.array(c, dtype=int) for c in columns] for columns in self.columns]
        self.offsets = [[np.array(o, dtype=float) for o in offsets] for offsets in self.offsets]
        self.widths = [len(columns[0]) for columns in self.columns]

        # the terminal currents of a row side by side, model by model and
        # terminal by terminal, and the entries of the residual and the
        # Jacobian in netlist order, so that each sum is taken in that order
        block = {}
        at = 0
        for slot, width in enumerate(self.widths):
            for t in range(4):
                block[slot, t] = at
                at += width
        self.places = [(slot, start) for slot, start, _, _ in places]
        source, target, plus, minus, entry = [], [], [], [], []
        for slot, start, terminals, free in places:
            for t, k in enumerate(terminals):
                if k >= size:
                    continue
                base = block[slot, t] + start
                source.append(base)
                target.append(k)
                for j, other in enumerate(free):
                    plus.append(base + 1 + 2 * j)
                    minus.append(base + 2 + 2 * j)
                    entry.append(k * size + other)
        self.source = np.array(source, dtype=int)
        self.target = np.array(target, dtype=int)
        self.plus = np.array(plus, dtype=int)
        self.minus = np.array(minus, dtype=int)
        self.entry = np.array(entry, dtype=int)

    def gather(self, currents):
        # currents holds, for each model slot, its four terminal currents
        # of shape (rows, width); the result has one row per case
        return np.concatenate([current for found in currents for current in found], axis=1)


class _Group:
    def __init__(self, subcircuit, devices, cases, fixeds, levels_list):
        count = len(cases)
        self.subcircuit = subcircuit
        self.devices = devices
        self.cases = cases
        self.fixeds = fixeds
        self.levels_list = levels_list
        self.fixed_names = sorted(fixeds[0])
        self.nodes = sorted({n for d in subcircuit.devices for n in (d.drain, d.gate, d.source, d.bulk)}
                            - set(self.fixed_names))
        self.size = len(self.nodes)
        self.vdd = np.array([case.vdd for case in cases], dtype=float)
        self.temp = np.array([case.temp for case in cases], dtype=float)
        self.held = np.array([[case.vdd if fixed[name] else 0.0 for name in self.fixed_names]
                              for case, fixed in zip(cases, fixeds)], dtype=float).reshape(count, len(self.fixed_names))
        self.values = np.array([[case.vdd * levels[n] if levels.get(n) is not None else 0.5 * case.vdd
                                 for n in self.nodes] for case, levels in zip(cases, levels_list)],
                               dtype=float).reshape(count, self.size)
        self.probe = _Layout(subcircuit, devices, self.nodes, self.fixed_names, probe=True)
        self.results = [None] * count
        self.iterations = np.zeros(count, dtype=int)
        self.active = np.arange(count)

    def name(self, row):
        return _case_name(self.subcircuit, self.cases[row])

    def volts(self, rows):
        return np.concatenate([self.values[rows], self.held[rows]], axis=1)

    def fail(self, row, text):
        self.results[row] = SolveError(f"{self.name(row)}: {text}")


def _evaluate(parts):
    # parts holds (layout, volts, temp) for each group; each model is called
    # once on the flattened probe columns of every group that uses it, and
    # the currents go back to each group as (rows, width) blocks
    uses = {}
    for number, (layout, _, _) in enumerate(parts):
        for slot, model in enumerate(layout.models):
            uses.setdefault(id(model), (model, []))[1].append((number, slot))
    found = [[None] * len(layout.models) for layout, _, _ in parts]
    for model, places in uses.values():
        terminals = [[], [], [], []]
        temps = []
        for number, slot in places:
            layout, volts, temp = parts[number]
            for t in range(4):
                terminals[t].append((volts[:, layout.columns[slot][t]] + layout.offsets[slot][t]).ravel())
            temps.append(np.repeat(temp, layout.widths[slot]))
        currents = model.currents(*(np.concatenate(pieces) for pieces in terminals), np.concatenate(temps))
        at = 0
        for number, slot in places:
            layout, volts, _ = parts[number]
            size = volts.shape[0] * layout.widths[slot]
            found[number][slot] = [current[at : at + size].reshape(volts.shape[0], layout.widths[slot])
                                   for current in currents]
            at += size
    return found


def _iterate(groups):
    for iteration in range(1, MAX_ITERATIONS + 1):
        running = [group for group in groups if len(group.active)]
        if not running:
            break
        flows = _evaluate([(group.probe, group.volts(group.active), group.temp[group.active]) for group in running])
        for group, currents in zip(running, flows):
            _newton_step(group, group.probe.gather(currents), iteration)

    for group in groups:
        for row in group.active:
            group.fail(row, f"no solution in {MAX_ITERATIONS} iterations")
        group.active = group.active[:0]


def _newton_step(group, currents, iteration):
    # residual, scale and central-difference Jacobian, each summed device by
    # device in netlist order
    layout = group.probe
    size = group.size
    rows = len(group.active)
    base = np.arange(rows)[:, None]
    flat = (base * size + layout.target).ravel()
    own = currents[:, layout.source]
    total = np.bincount(flat, own.ravel(), rows * size).reshape(rows, size)
    scale = np.bincount(flat, np.abs(own).ravel(), rows * size).reshape(rows, size)
    jacobian = np.bincount((base * size * size + layout.entry).ravel(),
                           (currents[:, layout.plus] - currents[:, layout.minus]).ravel(),
                           rows * size * size).reshape(rows, size, size)
    jacobian /= 2 * PROBE
    scale = np.maximum(scale, 1e-30)

    active = group.active
    finite = np.isfinite(total).all(axis=1) & np.isfinite(jacobian).all(axis=(1, 2))
    for row in np.flatnonzero(~finite):
        group.fail(active[row], f"node currents not finite at iteration {iteration}")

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
                    group.fail(active[row], "singular node equations")

    largest = np.abs(step).max(axis=1) if size else np.zeros(rows)
    capped = largest > MAX_STEP
    step[capped] *= (MAX_STEP / largest[capped])[:, None]
    moved = active[solvable]
    low, high = -0.1 * group.vdd[moved], 1.1 * group.vdd[moved]
    group.values[moved] = np.clip(group.values[moved] + step[solvable], low[:, None], high[:, None])

    settled = (largest < STEP_TOLERANCE) | ((largest < 1e-9) & np.all(np.abs(total) <= TOLERANCE * scale, axis=1))
    done = solvable & settled
    group.iterations[active[done]] = iteration
    group.active = active[solvable & ~settled]


def _finish(groups):
    # the device currents at the solved voltages, and the power drawn from
    # every node held high, for the solved rows of every group at once
    done = []
    for group in groups:
        group.solved = [row for row in range(len(group.cases)) if group.results[row] is None]
        if group.solved:
            group.final = _Layout(group.subcircuit, group.devices, group.nodes, group.fixed_names, probe=False)
            done.append(group)
    flows = _evaluate([(group.final, group.volts(group.solved), group.temp[group.solved]) for group in done])
    for group, currents in zip(done, flows):
        for row, solution in zip(group.solved, _solutions(group, currents)):
            group.results[row] = solution


def _solutions(group, flows):
    power, _ = group.subcircuit.supplies
    rows = group.solved
    vdd = group.vdd[rows]
    values = group.values[rows]
    high = {name: np.array([bool(group.fixeds[row][name]) for row in rows]) for name in group.fixed_names}

    supply = np.zeros(len(rows))
    inputs = np.zeros(len(rows))
    terminals = []
    for instance, (slot, start) in zip(group.subcircuit.devices, group.final.places):
        currents = [flow[:, start] for flow in flows[slot]]
        terminals.append(currents)
        for pin, current in zip((instance.drain, instance.gate, instance.source, instance.bulk), currents):
            if pin == power:
                supply = supply + vdd * current
            elif pin in high:
                inputs = np.where(high[pin], inputs + vdd * current, inputs)

    table = np.stack([np.stack(currents, axis=-1) for currents in terminals], axis=1).tolist()
    names = [instance.name for instance in group.subcircuit.devices]
    return [
        Solution(
            voltages={node: float(values[n, k]) for k, node in enumerate(group.nodes)},
            power=float(supply[n] + inputs[n]),
            supply_power=float(supply[n]),
            input_power=float(inputs[n]),
            levels=group.levels_list[row],
            iterations=int(group.iterations[row]),
            currents={name: tuple(flow) for name, flow in zip(names, table[n])},
        )
        for n, row in enumerate(rows)
    ]
