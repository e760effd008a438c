import numpy as np

from jigstack import stacks
from jigstack.stacks import Solution, SolveError, switch_levels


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
    for iteration in range(1, stacks.MAX_ITERATIONS + 1):
        # central differences: a node that settles at a rail sits on the
        # kink of its junction currents, and a one-sided probe across the
        # kink gives a slope that sends Newton back and forth for ever
        count = len(nodes)
        batch = np.tile(values, (2 * count + 1, 1))
        batch[1 : count + 1] += stacks.PROBE * np.eye(count)
        batch[count + 1 :] -= stacks.PROBE * np.eye(count)
        totals, scales = residuals(batch)
        total = totals[0]
        scale = np.maximum(scales[0], 1e-30)
        jacobian = ((totals[1 : count + 1] - totals[count + 1 :]) / (2 * stacks.PROBE)).T
        try:
            step = -np.linalg.solve(jacobian / scale[:, None], total / scale)
        except np.linalg.LinAlgError:
            raise SolveError(f"{subcircuit.name} {vector}: singular node equations") from None
        largest = np.abs(step).max() if len(step) else 0.0
        if largest > stacks.MAX_STEP:
            step *= stacks.MAX_STEP / largest
        values = np.clip(values + step, -0.1 * vdd, 1.1 * vdd)
        # a node held by an on device cannot settle below one float step of
        # its voltage times that device's conductance, so a vanishing Newton
        # step also ends the loop
        settled = largest < 1e-9 and np.all(np.abs(total) <= stacks.TOLERANCE * scale)
        if largest < stacks.STEP_TOLERANCE or settled:
            break
    else:
        raise SolveError(f"{subcircuit.name} {vector}: no solution in {stacks.MAX_ITERATIONS} iterations")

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
