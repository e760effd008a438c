from jigstack import boolean, liberty, stacks
from jigstack.kit import states_from_kit
from jigstack.pool import STEPPED, Job, SteppedError, render
from jigstack.spec import RAIL_TOLERANCE, number


class DirectError(Exception):
    pass


def output_functions(kit, cell):
    functions = {}
    for pin in kit.cell_liberty(cell).groups("pin"):
        if pin.value("direction", "") == "output":
            functions[liberty.unquote(pin.args[0])] = boolean.parse(pin.value("function"))
    if not functions:
        raise DirectError(f"{cell}: no output pin with a function")
    return functions


def starts(subcircuit, vector, outputs, vdd):
    # every output and internal stage output starts at its switch level,
    # because an output nodeset alone still let sg13g2_mux2_1 step at ff 150 C
    inputs = {pin: level for pin, level in vector.items() if pin not in outputs}
    return [{"node": node if node in outputs else f"xcell.{node}", "volts": number(vdd if level else 0.0)}
            for node, level in stacks.node_levels(subcircuit, inputs).items()]


def job(kit, cell, when, vector, point):
    subcircuit = kit.subcircuit(cell)
    power, ground = subcircuit.supplies
    outputs = list(output_functions(kit, cell))

    sources = []
    for port in subcircuit.ports:
        if port == power:
            volts = point.vdd
        elif port == ground:
            volts = 0.0
        elif port in vector:
            volts = point.vdd if vector[port] else 0.0
        elif port in outputs:
            continue
        else:
            raise DirectError(f"{cell}: port {port} is neither a supply, an input nor an output")
        sources.append({"port": port, "volts": number(volts), "delivers": volts != 0})
    unknown = set(vector) - set(subcircuit.ports)
    if unknown:
        raise DirectError(f"{cell}: inputs {', '.join(sorted(unknown))} are not subcircuit ports")

    deck = render(
        "direct.sp",
        cell=cell,
        process=point.process,
        temp=number(point.temp),
        sources=sources,
        ports=subcircuit.ports,
        outputs=outputs,
        starts=starts(subcircuit, vector, outputs, point.vdd),
    )
    figures = ("power", *(f"v_{output}" for output in outputs))
    return Job(deck, figures, f"{cell} {when} at {point.label}", forbidden=STEPPED)


def check_outputs(cell, when, levels, voltages, vdd):
    for output, level in levels.items():
        rail = vdd if level else 0.0
        voltage = voltages[output]
        if abs(voltage - rail) > RAIL_TOLERANCE * vdd:
            raise DirectError(
                f"{cell} {when}: output {output} sits at {voltage:.4g} V, "
                f"more than {RAIL_TOLERANCE:.0%} of the supply from the {number(rail)} V rail")


def run(cells, points, pool, kit, stage):
    # every point in one batch, so that the stage's progress spans them all
    jobs = []
    expected = []
    for point in points:
        for cell in cells:
            functions = output_functions(kit, cell)
            for when, vector in states_from_kit(kit, cell):
                jobs.append(job(kit, cell, when, vector, point))
                levels = {output: function.evaluate(vector) for output, function in functions.items()}
                expected.append((point, cell, when, levels))

    # a state whose run stepped has no reference and maps to its error
    powers = {point: {} for point in points}
    outcomes = pool.outcomes(jobs, stage=stage)
    for (point, cell, when, levels), figures in zip(expected, outcomes, strict=True):
        if isinstance(figures, SteppedError):
            powers[point][(cell, when)] = figures
            continue
        voltages = {output: figures[f"v_{output}"] for output in levels}
        try:
            check_outputs(cell, when, levels, voltages, point.vdd)
        except DirectError as error:
            raise DirectError(f"{error}, at {point.label}") from None
        if not figures["power"] > 0:
            raise DirectError(f"{cell} {when} at {point.label}: ngspice power {figures['power']!r} W is not positive")
        powers[point][(cell, when)] = figures["power"]
    return powers
