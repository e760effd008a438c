import heapq
from dataclasses import dataclass, field

import numpy as np

from jigstack import device as dev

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
    return level if device.geometry.sign > 0 else not level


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
    # keeps its own node equations, and the devices of every group are
    # evaluated together once per iteration.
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

    if groups:
        batch = _Batch([group for _, _, group in groups])
        batch.iterate()
        batch.finish()
    for number, positions, group in groups:
        for position, result in zip(positions, group.results):
            out[number][position] = result
    return out


class _Group:
    def __init__(self, subcircuit, devices, cases, fixeds, levels_list):
        self.subcircuit = subcircuit
        self.devices = devices
        self.cases = cases
        self.fixeds = fixeds
        self.levels_list = levels_list
        self.fixed_names = sorted(fixeds[0])
        self.nodes = sorted({n for d in subcircuit.devices for n in (d.drain, d.gate, d.source, d.bulk)}
                            - set(self.fixed_names))
        self.size = len(self.nodes)
        self.results = [None] * len(cases)

    def fail(self, row, text):
        self.results[row] = SolveError(f"{_case_name(self.subcircuit, self.cases[row])}: {text}")


def _parts(groups, temps):
    # one bank per family of fitted devices
    parts = []
    where = {}
    families = {}
    for group in groups:
        for model in group.devices:
            if id(model) in where:
                continue
            key = dev.family(model)
            if key not in families:
                families[key] = len(parts)
                parts.append([])
            part = families[key]
            where[id(model)] = (part, len(parts[part]))
            parts[part].append(model)
    return [dev.Bank(models, temps) for models in parts], where


class _Batch:
    # the rows of every group side by side. Row r holds the free node values
    # of one case in columns 0 to size - 1 and its held nodes from column
    # size on. Each device of a row is evaluated at the row's voltages and at
    # a probe up and down of each free node on its terminals, and the
    # residual and Jacobian entries are summed device by device in netlist
    # order, as each group's own equations would sum them.
    def __init__(self, groups):
        self.groups = groups
        self.size = size = max(group.size for group in groups)
        width = size + max(len(group.fixed_names) for group in groups)
        temps = np.unique([case.temp for group in groups for case in group.cases])
        self.evaluators, where = _parts(groups, temps)
        self.group_of = []
        self.case_of = []
        self.first = []
        values = []
        elements = {name: [] for name in ("row", "part", "which", "center", "index", "offset")}
        residual = {name: [] for name in ("element", "terminal", "bin")}
        jacobian = {name: [] for name in ("plus", "minus", "terminal", "bin")}
        supply = {name: [] for name in ("element", "terminal", "row", "input")}
        centers = []
        count = 0
        for number, group in enumerate(groups):
            first = len(self.group_of)
            self.first.append(first)
            self.group_of += [number] * len(group.cases)
            self.case_of += range(len(group.cases))
            for case, fixed, levels in zip(group.cases, group.fixeds, group.levels_list):
                free = [case.vdd * levels[n] if levels.get(n) is not None else 0.5 * case.vdd for n in group.nodes]
                held = [case.vdd if fixed[name] else 0.0 for name in group.fixed_names]
                values.append(free + [0.0] * (size - group.size) + held + [0.0] * (width - size - len(held)))

            # the group's template repeated for each of its rows
            template = _template(group, where, size)
            span = len(template["part"])
            rows = first + np.arange(len(group.cases))
            starts = count + span * np.arange(len(group.cases))
            elements["row"].append(np.repeat(rows, span))
            for name in ("part", "which", "center", "offset"):
                elements[name].append(np.tile(template[name], (len(rows),) + (1,) * (template[name].ndim - 1)))
            elements["index"].append((rows[:, None, None] * width + template["columns"]).reshape(-1, 4))
            centers.append((starts[:, None] + np.flatnonzero(template["center"])).ravel())
            element, terminal, node = template["residual"]
            residual["element"].append((starts[:, None] + element).ravel())
            residual["terminal"].append(np.tile(terminal, len(rows)))
            residual["bin"].append((rows[:, None] * size + node).ravel())
            plus, minus, terminal, entry = template["jacobian"]
            jacobian["plus"].append((starts[:, None] + plus).ravel())
            jacobian["minus"].append((starts[:, None] + minus).ravel())
            jacobian["terminal"].append(np.tile(terminal, len(rows)))
            jacobian["bin"].append((rows[:, None] * size * size + entry).ravel())

            # the terminals on the supply and on inputs held high, row by row
            # in netlist order
            power, _ = group.subcircuit.supplies
            element, terminal, pins = template["pins"]
            drawn = np.array([[pin == power or bool(fixed.get(pin)) for pin in pins] for fixed in group.fixeds],
                             dtype=bool).reshape(len(rows), len(pins))
            row, pin = np.nonzero(drawn)
            supply["element"].append(starts.take(row) + element.take(pin))
            supply["terminal"].append(terminal.take(pin))
            supply["row"].append(rows.take(row))
            supply["input"].append(np.array([name != power for name in pins], dtype=bool).take(pin))
            count += span * len(rows)

        rows = len(self.group_of)
        self.values = np.array(values, dtype=float).reshape(rows, width)
        self.vdd = np.array([case.vdd for group in groups for case in group.cases], dtype=float)
        self.sizes = np.array([groups[number].size for number in self.group_of], dtype=int)
        self.classes = [(size, self.sizes == size) for size in sorted(set(self.sizes.tolist())) if size]
        self.iterations = np.zeros(rows, dtype=int)
        self.active = np.ones(rows, dtype=bool)

        # elements in the order of their device, which a bank takes without
        # reordering; the entries follow them
        part = np.concatenate(elements["part"]).astype(np.intp)
        which = np.concatenate(elements["which"]).astype(np.intp)
        order = np.lexsort((np.arange(count), which, part))
        place = np.empty(count, dtype=np.intp)
        place[order] = np.arange(count)
        self.element_row = np.concatenate(elements["row"]).astype(np.intp).take(order)
        self.element_part = part.take(order)
        self.element_which = which.take(order)
        self.element_center = np.concatenate(elements["center"]).astype(bool).take(order)
        temp = [case.temp for group in groups for case in group.cases]
        self.element_level = np.searchsorted(temps, temp).take(self.element_row)
        index = np.concatenate(elements["index"]).astype(np.intp)
        self.element_index = np.ascontiguousarray(index.take(order, axis=0).T)
        offset = np.concatenate(elements["offset"]).astype(float)
        self.element_offset = np.ascontiguousarray(offset.take(order, axis=0).T)
        self.residual = {name: np.concatenate(value).astype(np.intp) for name, value in residual.items()}
        self.residual["element"] = place.take(self.residual["element"])
        self.jacobian = {name: np.concatenate(value).astype(np.intp) for name, value in jacobian.items()}
        self.jacobian["plus"] = place.take(self.jacobian["plus"])
        self.jacobian["minus"] = place.take(self.jacobian["minus"])
        self.supply = {name: np.concatenate(value) for name, value in supply.items()}
        self.supply["element"] = place.take(self.supply["element"])

        # the place of each entry's current in the flow of every element
        self.flow = np.zeros((4, count))
        self.residual_place = self.residual["terminal"] * count + self.residual["element"]
        self.jacobian_plus = self.jacobian["terminal"] * count + self.jacobian["plus"]
        self.jacobian_minus = self.jacobian["terminal"] * count + self.jacobian["minus"]
        self.supply_place = self.supply["terminal"] * count + self.supply["element"]

        # the elements of each row at its own voltages, in netlist order
        self.centers = place.take(np.concatenate(centers).astype(np.intp))
        self.center_bounds = np.cumsum([0] + [len(group.subcircuit.devices) for number in self.group_of
                                              for group in (groups[number],)]).tolist()

    def fail(self, row, text):
        self.groups[self.group_of[row]].fail(self.case_of[row], text)

    def evaluate(self, picked):
        # the four terminal currents of every picked element, written to its
        # column of the flow; the other columns keep their last currents,
        # which only the sums of rows that are not picked read
        chosen = np.flatnonzero(picked)
        if not len(chosen):
            return
        volts = self.values.ravel().take(self.element_index[:, chosen]) + self.element_offset[:, chosen]
        level = self.element_level.take(chosen)
        which = self.element_which.take(chosen)
        if len(self.evaluators) == 1:
            self.flow[:, chosen] = self.evaluators[0].currents(which, level, *volts)
            return
        parts = self.element_part.take(chosen)
        for number, evaluator in enumerate(self.evaluators):
            mine = np.flatnonzero(parts == number)
            if len(mine):
                self.flow[:, chosen.take(mine)] = evaluator.currents(which.take(mine), level.take(mine),
                                                                     *volts[:, mine])

    def iterate(self):
        size = self.size
        rows = len(self.group_of)
        for iteration in range(1, MAX_ITERATIONS + 1):
            if not self.active.any():
                break
            self.evaluate(self.active.take(self.element_row))
            flow = self.flow.ravel()

            # residual, scale and central-difference Jacobian
            own = flow.take(self.residual_place)
            total = np.bincount(self.residual["bin"], own, rows * size).reshape(rows, size)
            scale = np.bincount(self.residual["bin"], np.abs(own), rows * size).reshape(rows, size)
            difference = flow.take(self.jacobian_plus) - flow.take(self.jacobian_minus)
            jacobian = np.bincount(self.jacobian["bin"], difference, rows * size * size).reshape(rows, size, size)
            self.step(iteration, total, scale, jacobian)

        for row in np.flatnonzero(self.active):
            self.fail(row, f"no solution in {MAX_ITERATIONS} iterations")
        self.active[:] = False

    def step(self, iteration, total, scale, jacobian):
        active = np.flatnonzero(self.active)
        total = total[active]
        scale = np.maximum(scale[active], 1e-30)
        jacobian = jacobian[active]
        jacobian /= 2 * PROBE

        finite = np.isfinite(total).all(axis=1) & np.isfinite(jacobian).all(axis=(1, 2))
        for row in np.flatnonzero(~finite):
            self.fail(active[row], f"node currents not finite at iteration {iteration}")

        # rows of equal size are solved together, each by its own LU
        step = np.zeros(total.shape)
        solvable = finite.copy()
        for size, members in self.classes:
            rows = np.flatnonzero(finite & members.take(active))
            if not len(rows):
                continue
            matrices = jacobian[rows, :size, :size] / scale[rows, :size, None]
            right = (total[rows, :size] / scale[rows, :size])[:, :, None]
            try:
                step[rows, :size] = -np.linalg.solve(matrices, right)[:, :, 0]
            except np.linalg.LinAlgError:
                for row in rows:
                    try:
                        step[row, :size] = -np.linalg.solve(jacobian[row, :size, :size] / scale[row, :size, None],
                                                            total[row, :size] / scale[row, :size])
                    except np.linalg.LinAlgError:
                        solvable[row] = False
                        self.fail(active[row], "singular node equations")

        largest = np.abs(step).max(axis=1) if self.size else np.zeros(len(active))
        capped = largest > MAX_STEP
        step[capped] *= (MAX_STEP / largest[capped])[:, None]
        moved = active[solvable]
        low, high = -0.1 * self.vdd[moved], 1.1 * self.vdd[moved]
        free = self.values[moved, : self.size]
        self.values[moved, : self.size] = np.clip(free + step[solvable], low[:, None], high[:, None])

        settled = (largest < STEP_TOLERANCE) | ((largest < 1e-9) & np.all(np.abs(total) <= TOLERANCE * scale, axis=1))
        done = solvable & settled
        self.iterations[active[done]] = iteration
        self.active[active[~(solvable & ~settled)]] = False

    def finish(self):
        # the device currents at the solved voltages, and the power drawn
        # from every node held high
        solved = np.array([self.groups[number].results[position] is None
                           for number, position in zip(self.group_of, self.case_of)], dtype=bool)
        if not solved.any():
            return
        self.evaluate(solved.take(self.element_row) & self.element_center)
        row = self.supply["row"]
        drawn = self.vdd.take(row) * self.flow.ravel().take(self.supply_place)
        rows = len(self.group_of)
        inputs = self.supply["input"]
        supply = np.bincount(row[~inputs], drawn[~inputs], rows)
        input_power = np.bincount(row[inputs], drawn[inputs], rows)

        table = self.flow.T.tolist()
        bounds = self.center_bounds
        for number, group in enumerate(self.groups):
            names = [instance.name for instance in group.subcircuit.devices]
            for position in range(len(group.cases)):
                row = self.first[number] + position
                if not solved[row]:
                    continue
                mine = self.centers[bounds[row] : bounds[row + 1]].tolist()
                group.results[position] = Solution(
                    voltages={node: float(self.values[row, k]) for k, node in enumerate(group.nodes)},
                    power=float(supply[row] + input_power[row]),
                    supply_power=float(supply[row]),
                    input_power=float(input_power[row]),
                    levels=group.levels_list[position],
                    iterations=int(self.iterations[row]),
                    currents={name: tuple(table[element]) for name, element in zip(names, mine)},
                )


def _template(group, where, size):
    # the elements of one row of a group: each device at the row's voltages
    # and at a probe up and down of each free node on its terminals
    column = {node: k for k, node in enumerate(group.nodes)}
    column.update({node: size + k for k, node in enumerate(group.fixed_names)})
    found = {name: [] for name in ("part", "which", "center", "columns", "offset", "pins")}
    residual = ([], [], [])
    jacobian = ([], [], [], [])
    for instance, model in zip(group.subcircuit.devices, group.devices):
        pins = (instance.drain, instance.gate, instance.source, instance.bulk)
        free = list(dict.fromkeys(column[pin] for pin in pins if column[pin] < size))
        base = len(found["part"])
        part, which = where[id(model)]
        for probe in range(1 + 2 * len(free)):
            found["part"].append(part)
            found["which"].append(which)
            found["center"].append(probe == 0)
            found["columns"].append([column[pin] for pin in pins])
            offsets = [0.0] * 4
            if probe:
                node = free[(probe - 1) // 2]
                for t, pin in enumerate(pins):
                    if column[pin] == node:
                        offsets[t] = PROBE if probe % 2 else -PROBE
            found["offset"].append(offsets)
        for t, pin in enumerate(pins):
            found["pins"].append((base, t, pin))
            k = column[pin]
            if k >= size:
                continue
            residual[0].append(base)
            residual[1].append(t)
            residual[2].append(k)
            for j, other in enumerate(free):
                jacobian[0].append(base + 1 + 2 * j)
                jacobian[1].append(base + 2 + 2 * j)
                jacobian[2].append(t)
                jacobian[3].append(k * size + other)
    arrays = {name: np.array(found[name], dtype=kind).reshape(shape) for name, kind, shape in
              (("part", np.intp, -1), ("which", np.intp, -1), ("center", bool, -1), ("columns", np.intp, (-1, 4)),
               ("offset", float, (-1, 4)))}
    arrays["pins"] = (np.array([element for element, _, _ in found["pins"]], dtype=np.intp),
                      np.array([terminal for _, terminal, _ in found["pins"]], dtype=np.intp),
                      [pin for _, _, pin in found["pins"]])
    arrays["residual"] = tuple(np.array(value, dtype=np.intp) for value in residual)
    arrays["jacobian"] = tuple(np.array(value, dtype=np.intp) for value in jacobian)
    return arrays
