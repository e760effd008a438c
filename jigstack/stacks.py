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
