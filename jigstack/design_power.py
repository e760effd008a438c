import math
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from jigstack import boolean, files, liberty, project, spec, stacks
from jigstack.kit import REFERENCE_CORNER, Kit, KitError
from jigstack.library import LibraryError, cell_states, library_name
from jigstack.mapping import MappingError, map_design
from jigstack.netlist import CONSTANT, HIGH, LOW, Netlist, NetlistError, constant_level, read_scalar
from jigstack.pool import STEPPED, Job, Pool, render

STA = "sta"
VECTORS = ({"a": True, "b": False, "c": True}, {"a": False, "b": False, "c": False})
LIBERTY_ERROR_PCT = 0.1

# OpenSTA report
_PROBLEM = re.compile(r"\b(?:Warning|Error)\b")
_HEADER = re.compile(r"^\s*Group\s+Internal\s+Switching\s+Leakage\s+Total\s*$")
_WATTS = re.compile(r"^\s*Power\s+Power\s+Power\s+Power\s+\(Watts\)\s*$")
_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$")
_TCL_UNSAFE = re.compile(r'["$\[\]\\{}\n]')


class PowerError(Exception):
    pass


@dataclass
class Cell:
    name: str
    inputs: list[str]
    functions: dict[str, boolean.Expression]
    states: list[tuple[str, boolean.Expression, float]]


@dataclass
class Circuit:
    netlist: Netlist
    cells: dict[str, Cell]
    nodes: dict[str, bool]
    pins: list[dict[str, str]]
    levels: list[dict[str, bool]]


@dataclass
class Comparison:
    library: Path
    vector: dict[str, bool]
    opensta_w: float
    ngspice_w: float
    liberty_sum_w: float
    limits: spec.Limits
    error_pct: float = field(init=False)

    def __post_init__(self):
        figures = (self.opensta_w, self.ngspice_w, self.liberty_sum_w)
        if not all(math.isfinite(figure) for figure in figures):
            raise PowerError(f"{self.library}: cannot compare {figures!r} W")
        if not self.ngspice_w > 0:
            raise PowerError(f"{self.library}: ngspice power {self.ngspice_w!r} W is not positive")
        self.error_pct = (self.opensta_w - self.ngspice_w) / self.ngspice_w * 100

    @property
    def liberty_error_pct(self):
        if self.liberty_sum_w == 0:
            return 0.0 if self.opensta_w == 0 else math.inf
        return (self.opensta_w - self.liberty_sum_w) / abs(self.liberty_sum_w) * 100

    @property
    def failures(self) -> list[str]:
        found = []
        if not self.liberty_sum_w > 0:
            found.append(f"the Liberty sum {self.liberty_sum_w:.6e} W is not positive")
        elif abs(self.liberty_error_pct) > LIBERTY_ERROR_PCT:
            found.append(f"OpenSTA {self.opensta_w:.6e} W differs from the Liberty sum "
                         f"{self.liberty_sum_w:.6e} W by {self.liberty_error_pct:+.3f} %, "
                         f"more than {LIBERTY_ERROR_PCT:g} %")
        limit_w = self.limits.state_limit_w(self.ngspice_w)
        if abs(self.opensta_w - self.ngspice_w) > limit_w:
            found.append(f"OpenSTA {self.opensta_w:.6e} W differs from ngspice {self.ngspice_w:.6e} W "
                         f"by {self.error_pct:+.2f} %, more than {limit_w * 1e12:.3f} pW")
        return found

    @property
    def passed(self):
        return not self.failures


def vector_label(vector):
    return " ".join(f"{name}={int(level)}" for name, level in vector.items())


def _number(value):
    return f"{value:.12g}"


# mapped netlist

def read_mapped(path, top) -> Netlist:
    try:
        return read_scalar(path, top)
    except NetlistError as error:
        raise PowerError(str(error)) from None


# library cells

def _cell(group, source, states):
    name = liberty.unquote(group.args[0])
    inputs = []
    functions = {}
    try:
        for pin in group.groups("pin"):
            pin_name = liberty.unquote(pin.args[0]) if pin.args else ""
            direction = pin.value("direction", "")
            if direction == "input":
                inputs.append(pin_name)
            elif direction == "output":
                if pin.attribute("function") is None:
                    raise PowerError(f"{source}: {name}: output {pin_name} has no function")
                functions[pin_name] = boolean.parse(pin.value("function"))
            else:
                raise PowerError(f"{source}: {name}: pin {pin_name} has direction {direction!r}")
        for output, function in functions.items():
            if not function.variables() <= set(inputs):
                raise PowerError(f"{source}: {name}: function of {output} names a pin that is not an input")

        parsed = []
        for when, watts in states:
            expression = boolean.parse(when)
            if not expression.variables() <= set(inputs) | set(functions):
                raise PowerError(f"{source}: {name}: when {when!r} names a signal that is not a pin")
            parsed.append((when, expression, watts))
    except boolean.ExpressionError as error:
        raise PowerError(f"{source}: {name}: {error}") from None
    if not functions:
        raise PowerError(f"{source}: {name}: no output pin")
    return Cell(name, inputs, functions, parsed)


def _read_library(path):
    try:
        return liberty.read(path)
    except (OSError, UnicodeDecodeError, liberty.LibertyError) as error:
        raise PowerError(f"{path}: library not read: {error}") from None


def library_cells(library, names) -> dict[str, Cell]:
    cells = {}
    for name in sorted(set(names)):
        group = library.group("cell", name)
        if group is None:
            raise PowerError(f"{library.source}: no cell {name}")
        try:
            states = cell_states(library, name)
        except (LibraryError, liberty.LibertyError) as error:
            raise PowerError(str(error)) from None
        cells[name] = _cell(group, library.source, states)
    return cells


# connectivity and levels

def resolve(netlist, cells, vector) -> Circuit:
    where = netlist.top
    if set(vector) != set(netlist.inputs):
        raise PowerError(f"{where}: vector sets {', '.join(sorted(vector)) or 'nothing'}, "
                         f"the inputs are {', '.join(netlist.inputs) or 'none'}")

    for instance in netlist.instances:
        cell = cells.get(instance.cell)
        if cell is None:
            raise PowerError(f"{where}: instance {instance.name} is a {instance.cell}, which has no cell data")
        expected = set(cell.inputs) | set(cell.functions)
        if set(instance.pins) != expected:
            raise PowerError(f"{where}: instance {instance.name} connects {', '.join(sorted(instance.pins))}, "
                             f"{cell.name} has pins {', '.join(sorted(expected))}")

    # nets joined by assign statements
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    def key(net):
        return constant_level(net) if CONSTANT.fullmatch(net) else net

    for target, origin in netlist.assigns:
        parent[find(key(target))] = find(key(origin))

    declared = netlist.inputs + netlist.outputs + netlist.wires
    order = {net: index for index, net in enumerate(dict.fromkeys(declared))}
    members = {}
    for net in [*order, LOW, HIGH]:
        members.setdefault(find(net), set()).add(net)
    if find(LOW) == find(HIGH):
        raise PowerError(f"{where}: constant 0 and constant 1 are joined")

    def node(net):
        group = members[find(key(net))]
        for constant in (LOW, HIGH):
            if constant in group:
                return constant
        return min(group, key=lambda name: order[name])

    # drivers and loads
    drivers = {}
    loads = {}
    for port in netlist.inputs:
        drivers.setdefault(node(port), []).append(f"input {port}")
    for port in netlist.outputs:
        loads.setdefault(node(port), []).append(f"output {port}")
    for instance in netlist.instances:
        cell = cells[instance.cell]
        for pin, net in instance.pins.items():
            label = f"{instance.name}.{pin}"
            if pin in cell.functions:
                drivers.setdefault(node(net), []).append(label)
            else:
                loads.setdefault(node(net), []).append(label)
    for name, found in drivers.items():
        if name in (LOW, HIGH):
            found.append(f"constant {name}")
        if len(found) > 1:
            raise PowerError(f"{where}: net {name} is driven by {', '.join(found)}")
    undriven = [name for name in loads if name not in drivers and name not in (LOW, HIGH)]
    if undriven:
        raise PowerError(f"{where}: nets {', '.join(sorted(undriven))} are driven by nothing")

    # levels, one instance at a time in signal order
    levels = {LOW: False, HIGH: True}
    for port in netlist.inputs:
        levels[node(port)] = bool(vector[port])
    pending = list(range(len(netlist.instances)))
    pins = [{pin: node(net) for pin, net in instance.pins.items()} for instance in netlist.instances]
    states = [None] * len(netlist.instances)
    while pending:
        ready = [index for index in pending
                 if all(pins[index][pin] in levels for pin in cells[netlist.instances[index].cell].inputs)]
        if not ready:
            names = ", ".join(netlist.instances[index].name for index in pending)
            raise PowerError(f"{where}: instances {names} form a loop")
        for index in ready:
            cell = cells[netlist.instances[index].cell]
            values = {pin: levels[pins[index][pin]] for pin in cell.inputs}
            for output, function in cell.functions.items():
                values[output] = function.evaluate(values)
                levels[pins[index][output]] = values[output]
            states[index] = values
        pending = [index for index in pending if index not in ready]

    connected = [name for name in set(drivers) | set(loads) if name not in (LOW, HIGH)]
    nodes = {name: levels[name] for name in sorted(connected, key=lambda name: order[name])}
    return Circuit(netlist, cells, nodes, pins, states)


def state_power(circuit):
    total = 0.0
    for instance, values in zip(circuit.netlist.instances, circuit.levels):
        cell = circuit.cells[instance.cell]
        matches = [(when, watts) for when, expression, watts in cell.states if expression.evaluate(values)]
        if len(matches) != 1:
            state = " ".join(f"{pin}={int(level)}" for pin, level in values.items())
            raise PowerError(f"instance {instance.name} ({cell.name}) at {state} matches "
                             f"{len(matches)} when strings")
        total += matches[0][1]
    return total


def library_circuit(library, netlist, vector) -> Circuit:
    return resolve(netlist, library_cells(library, [instance.cell for instance in netlist.instances]), vector)


# flat ngspice deck

def flat_deck(circuit, kit, process, vdd, temp):
    netlist = circuit.netlist
    where = netlist.top
    supplies = set()
    instances = []
    for instance, pins in zip(netlist.instances, circuit.pins):
        try:
            subcircuit = kit.subcircuit(instance.cell)
            power, ground = subcircuit.supplies
        except KitError as error:
            raise PowerError(f"{where}: instance {instance.name}: {error}") from None
        supplies.add((power, ground))
        signals = [port for port in subcircuit.ports if port not in (power, ground)]
        if sorted(signals) != sorted(pins):
            raise PowerError(f"{where}: instance {instance.name}: {instance.cell} has subcircuit ports "
                             f"{', '.join(signals)}, the netlist connects {', '.join(sorted(pins))}")
        rails = {power: power, ground: ground}
        constants = {HIGH: power, LOW: ground}
        nodes = [rails[port] if port in rails else constants.get(pins[port], pins[port])
                 for port in subcircuit.ports]
        instances.append({"name": f"x{instance.name}", "cell": instance.cell, "nodes": nodes})
    if len(supplies) != 1:
        raise PowerError(f"{where}: cells disagree on their supply ports")
    ((power, ground),) = supplies

    sources = [
        {"name": f"v{power}", "node": power, "volts": _number(vdd), "delivers": vdd != 0},
        {"name": f"v{ground}", "node": ground, "volts": "0", "delivers": False},
    ]
    for port in netlist.inputs:
        volts = vdd if circuit.nodes[port] else 0.0
        sources.append({"name": f"vin_{port}", "node": port, "volts": _number(volts), "delivers": volts != 0})

    # ngspice folds names to lower case
    names = [name.lower() for name in [power, ground, "0", *circuit.nodes]]
    if len(set(names)) != len(names):
        raise PowerError(f"{where}: net names collide with each other or with the supplies in lower case")
    devices = [item["name"].lower() for item in sources + instances]
    if len(set(devices)) != len(devices):
        raise PowerError(f"{where}: source and instance names collide in lower case")

    # every net and every internal stage output starts at its logic level,
    # because a run that ngspice can only reach by stepping gmin or sources is
    # no reference
    starts = [{"node": node, "volts": _number(vdd if level else 0.0)}
              for node, level in circuit.nodes.items() if node not in netlist.inputs]
    for instance, values in zip(netlist.instances, circuit.levels):
        subcircuit = kit.subcircuit(instance.cell)
        for node, level in stacks.node_levels(subcircuit, values).items():
            if node not in subcircuit.ports:
                starts.append({"node": f"x{instance.name}.{node}", "volts": _number(vdd if level else 0.0)})
    deck = render("design_leakage.sp", top=netlist.top, process=process, temp=_number(temp),
                  sources=sources, instances=instances, nodes=list(circuit.nodes), starts=starts)
    return deck, list(circuit.nodes)


# OpenSTA

def parse_report(text) -> float:
    lines = text.splitlines()
    problems = [line.strip() for line in lines if _PROBLEM.search(line)]
    if problems:
        raise PowerError(f"OpenSTA printed {problems[0]!r}")
    headers = [index for index, line in enumerate(lines) if _HEADER.match(line)]
    if len(headers) != 1 or headers[0] + 1 >= len(lines) or not _WATTS.match(lines[headers[0] + 1]):
        raise PowerError("OpenSTA report has no single power table in watts")
    totals = [match for match in map(_TOTAL.match, lines[headers[0]:]) if match]
    if len(totals) != 1:
        raise PowerError(f"OpenSTA report has {len(totals)} Total lines, expected one")
    try:
        leakage = float(totals[0].group(3))
    except ValueError:
        raise PowerError(f"OpenSTA leakage {totals[0].group(3)!r} is not a number") from None
    if not math.isfinite(leakage) or not leakage > 0:
        raise PowerError(f"OpenSTA leakage {totals[0].group(3)} W is not a positive number")
    return leakage


def opensta_leakage(library, netlist, top, vector, sta="sta") -> float:
    library = Path(library).resolve()
    netlist = Path(netlist).resolve()
    parsed = read_mapped(netlist, top)
    if set(vector) != set(parsed.inputs):
        raise PowerError(f"{netlist}: vector sets {', '.join(sorted(vector)) or 'nothing'}, "
                         f"the inputs are {', '.join(parsed.inputs) or 'none'}")
    if not library.is_file():
        raise PowerError(f"{library}: library is missing")
    for path in (library, netlist):
        if _TCL_UNSAFE.search(str(path)):
            raise PowerError(f"{path} cannot be quoted in a Tcl script")
    executable = shutil.which(sta)
    if executable is None:
        raise PowerError(f"{sta} is not on the PATH")

    cases = [(port, int(bool(vector[port]))) for port in parsed.inputs]
    script = render("leakage.tcl", library=library, netlist=netlist, top=top, cases=cases)
    with tempfile.TemporaryDirectory(prefix="jigstack-sta-") as scratch:
        path = Path(scratch) / "leakage.tcl"
        files.write_text(path, script)
        try:
            result = subprocess.run([executable, "-no_init", "-no_splash", "-exit", str(path)], cwd=scratch,
                                    stdin=subprocess.DEVNULL, capture_output=True, text=True, errors="replace")
        except OSError as error:
            raise PowerError(f"{sta} did not start: {error}") from None
    text = result.stdout + result.stderr
    if result.returncode != 0:
        last = [line.strip() for line in text.splitlines() if line.strip()][-1:] or ["no output"]
        raise PowerError(f"{sta} exited with status {result.returncode}: {last[0]}")
    return parse_report(text)


# corner of a view

def library_corner(library, corner_file=None) -> spec.Corner:
    corner_file = project.path(spec.CORNER_FILE, corner_file)
    view = library if isinstance(library, liberty.Library) else _read_library(library)
    name = liberty.unquote(view.args[0]) if view.args else ""
    groups = view.groups("operating_conditions")
    default = view.value("default_operating_conditions", None)
    chosen = [group for group in groups
              if default is None or (group.args and liberty.unquote(group.args[0]) == default)]
    if len(chosen) != 1:
        raise PowerError(f"{view.source}: no single operating_conditions group to take the corner from")
    try:
        vdd = float(chosen[0].value("voltage"))
        temp = float(chosen[0].value("temperature"))
    except (KeyError, ValueError) as error:
        raise PowerError(f"{view.source}: operating_conditions: {error}") from None

    # the process factor of a Liberty view is 1 at every kit corner, so the
    # process is taken from the corner that the library is named after
    try:
        corners = [corner for corner in spec.corners(corner_file) if library_name(corner) == name]
    except spec.SpecError as error:
        raise PowerError(str(error)) from None
    if len(corners) != 1:
        raise PowerError(f"{view.source}: library {name} is named after no single corner of {corner_file}")
    (corner,) = corners
    if not (math.isclose(corner.vdd, vdd, abs_tol=1e-9) and math.isclose(corner.temp, temp, abs_tol=1e-9)):
        raise PowerError(f"{view.source}: operating_conditions {_number(vdd)} V {_number(temp)} C differ from "
                         f"corner {corner.name} at {_number(corner.vdd)} V {_number(corner.temp)} C")
    return spec.Corner(corner.name, corner.process, vdd, temp)


# comparison

def check_rails(levels, figures, vdd, where):
    for node, level in levels.items():
        rail = vdd if level else 0.0
        voltage = figures[f"v_{node}"]
        if not abs(voltage - rail) <= spec.RAIL_TOLERANCE * vdd:
            raise PowerError(f"{where}: net {node} sits at {voltage:.4g} V, more than {spec.RAIL_TOLERANCE:.0%} "
                             f"of the supply from the {_number(rail)} V rail")


def compare(library, design, top, vector, pool, kit, limits, corner_file=None) -> Comparison:
    library = Path(library)
    view = _read_library(library)
    corner = library_corner(view, corner_file)

    folder = pool.root / "design_power" / library.stem
    try:
        map_design(library, design, top, workdir=folder)
    except MappingError as error:
        raise PowerError(str(error)) from None
    netlist = folder / "mapped.v"
    parsed = read_mapped(netlist, top)

    opensta_w = opensta_leakage(library, netlist, top, vector, sta=STA)
    circuit = library_circuit(view, parsed, vector)
    liberty_sum_w = state_power(circuit)

    deck, nodes = flat_deck(circuit, kit, corner.process, corner.vdd, corner.temp)
    name = f"{top} {vector_label(vector)} at {corner.name}"
    job = Job(deck, ("power", *(f"v_{node}" for node in nodes)), name, forbidden=STEPPED)
    (figures,) = pool.run([job], stage=f"flat {name}")
    check_rails({node: circuit.nodes[node] for node in nodes}, figures, corner.vdd,
                f"{library}: {top} at {vector_label(vector)}")

    return Comparison(library, dict(vector), opensta_w, figures["power"], liberty_sum_w, limits)


# command line

def command(args):
    try:
        limits = spec.limits(args.limits)
        kit = Kit()
        pool = Pool(root=project.path("build", args.build), jobs=args.jobs)
    except (spec.SpecError, KitError, OSError, ValueError, project.ProjectError) as error:
        print(f"design leakage check stopped: {error}", file=sys.stderr)
        return 1

    failed = False
    for library in args.libraries:
        for vector in args.vectors or VECTORS:
            where = f"{library}: {args.top} at {vector_label(vector)}"
            try:
                comparison = compare(library, args.design, args.top, vector, pool, kit, limits, args.corner_file)
            except Exception as error:
                print(f"{where}: check stopped: {type(error).__name__}: {error}")
                failed = True
                continue
            verdict = "pass" if comparison.passed else "fail"
            print(f"{where}: OpenSTA {comparison.opensta_w:.6e} W, Liberty sum {comparison.liberty_sum_w:.6e} W, "
                  f"ngspice {comparison.ngspice_w:.6e} W, {comparison.error_pct:+.2f} %, {verdict}")
            for failure in comparison.failures:
                print(f"  {failure}")
            failed = failed or not comparison.passed
    return 1 if failed else 0

