import re
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

_COMMENT = re.compile(r"/\*.*?\*/|//[^\n]*", re.S)
_IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
_MODULE = re.compile(rf"\s*module\s+({_IDENTIFIER})\s*(?:\(([^()]*)\))?\s*;(.*?)\bendmodule\b", re.S)
_DECLARATION = re.compile(
    rf"(input|output|inout|wire)\s*(\[\s*\d+\s*:\s*\d+\s*\])?\s*({_IDENTIFIER}(?:\s*,\s*{_IDENTIFIER})*)")
_ASSIGN = re.compile(r"assign\b([^=]*)=(.*)", re.S)
_INSTANCE = re.compile(rf"({_IDENTIFIER})\s*(#\s*\(.*\)\s*)?({_IDENTIFIER})\s*\((.*)\)", re.S)
_CONNECTION = re.compile(rf"\s*\.({_IDENTIFIER})\s*\(([^()]*)\)\s*(,|$)")
_ESCAPED = re.compile(r"\\\S+")

# names, bit and part selects, sized constants and concatenations join nets
# without logic, which is all that a mapped netlist may hold outside its cells
_WIRING = re.compile(r"[\w$\s\[\]:{},']*")

# a scalar netlist is what ngspice and OpenSTA take as it stands
PLAIN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
CONSTANT = re.compile(r"1'[bh][01]")
LOW, HIGH = "1'b0", "1'b1"


class NetlistError(Exception):
    pass


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict[str, str]
    parameters: str = ""


@dataclass
class Netlist:
    source: Path
    top: str
    ports: list[str] = field(default_factory=list)
    inputs: list[str] = field(default_factory=list)
    outputs: list[str] = field(default_factory=list)
    inouts: list[str] = field(default_factory=list)
    wires: list[str] = field(default_factory=list)
    ranges: dict[str, str] = field(default_factory=dict)
    instances: list[Instance] = field(default_factory=list)
    assigns: list[tuple[str, str]] = field(default_factory=list)

    def cell_counts(self) -> dict[str, int]:
        return dict(sorted(Counter(unescaped(instance.cell) for instance in self.instances).items()))


def unescaped(identifier):
    return identifier[1:] if identifier.startswith("\\") else identifier


def constant_level(token):
    return HIGH if token.endswith("1") else LOW


def _names(text):
    return [name.strip() for name in text.split(",")] if text.strip() else []


def _wiring(text):
    return _WIRING.fullmatch(_ESCAPED.sub(" ", text)) is not None


def _connections(text, fail, instance):
    pins = {}
    position = 0
    while text[position:].strip():
        match = _CONNECTION.match(text, position)
        if match is None:
            raise fail(f"instance {instance}: unparsed connection {text[position:].strip()[:40]!r}")
        pin, value = match.group(1), match.group(2).strip()
        if pin in pins:
            raise fail(f"instance {instance}: pin {pin} is connected twice")
        if not _wiring(value):
            raise fail(f"instance {instance}: connection .{pin}({value[:40]}) holds logic")
        pins[pin] = value
        position = match.end()
        if match.group(3) == "," and not text[position:].strip():
            raise fail(f"instance {instance}: unparsed connection after .{pin}")
    return pins


def _statement(netlist, statement, fail):
    declaration = _DECLARATION.fullmatch(statement)
    if declaration:
        kind, width, names = declaration.groups()
        declared = {"input": netlist.inputs, "output": netlist.outputs, "inout": netlist.inouts,
                    "wire": netlist.wires}[kind]
        for name in _names(names):
            if name in declared:
                raise fail(f"{kind} {name} is declared twice")
            declared.append(name)
            if width:
                netlist.ranges[name] = " ".join(width.split())
        return

    assign = _ASSIGN.fullmatch(statement)
    if assign:
        target, origin = assign.group(1).strip(), assign.group(2).strip()
        if not (target and origin and _wiring(target) and _wiring(origin)):
            raise fail(f"assign with logic in {unescaped(netlist.top)}: {statement[:60]!r}")
        netlist.assigns.append((target, origin))
        return

    instance = _INSTANCE.fullmatch(statement)
    if instance is None:
        raise fail(f"unparsed statement in {unescaped(netlist.top)}: {statement[:60]!r}")
    cell, parameters, name, body = instance.groups()
    pins = _connections(body, fail, name)
    netlist.instances.append(Instance(name, cell, pins, " ".join((parameters or "").split())))


def _modules(path):
    path = Path(path)
    try:
        text = _COMMENT.sub(" ", path.read_text(errors="replace"))
    except OSError as error:
        raise NetlistError(f"{path}: netlist not read: {error}") from None

    def fail(reason):
        return NetlistError(f"{path}: {reason}")

    modules = []
    position = 0
    while text[position:].strip():
        match = _MODULE.match(text, position)
        if match is None:
            found = text[position:].strip()[:60]
            raise fail(f"unparsed netlist text {found!r}" if modules else f"no module in {found!r}")
        modules.append(match)
        position = match.end()
    if not modules:
        raise fail("no module")
    return modules


def _module(path, module):
    def fail(reason):
        return NetlistError(f"{path}: {reason}")

    netlist = Netlist(path, module.group(1), _names(module.group(2) or ""))
    header = netlist.ports
    if any(re.fullmatch(_IDENTIFIER, name) is None for name in header) or len(set(header)) != len(header):
        raise fail(f"module header ({(module.group(2) or '').strip()}) is not a list of distinct port names")

    for statement in module.group(3).split(";"):
        statement = " ".join(statement.split())
        if statement:
            _statement(netlist, statement, fail)

    names = [instance.name for instance in netlist.instances]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise fail(f"instance names {', '.join(repeated)} are used twice in {unescaped(netlist.top)}")
    return netlist


def read(path, top) -> Netlist:
    path = Path(path)
    modules = _modules(path)
    found = [unescaped(match.group(1)) for match in modules]
    if found != [top]:
        raise NetlistError(f"{path}: netlist holds modules {', '.join(found)}, expected {top} alone")
    return _module(path, modules[0])


def read_modules(path) -> dict[str, Netlist]:
    path = Path(path)
    modules = {}
    for match in _modules(path):
        netlist = _module(path, match)
        name = unescaped(netlist.top)
        if name in modules:
            raise NetlistError(f"{path}: module {name} is defined twice")
        modules[name] = netlist
    return modules


def _identifiers(netlist):
    found = [netlist.top, *netlist.ports, *netlist.inputs, *netlist.outputs, *netlist.inouts, *netlist.wires]
    for instance in netlist.instances:
        found += [instance.cell, instance.name, *instance.pins]
    return found


def read_scalar(path, top) -> Netlist:
    netlist = read(path, top)

    def fail(reason):
        return NetlistError(f"{netlist.source}: {reason}")

    # names and nets
    values = [net for instance in netlist.instances for net in instance.pins.values()]
    values += [net for assign in netlist.assigns for net in assign]
    identifiers = _identifiers(netlist)
    if any("\\" in text for text in identifiers + values):
        raise fail("escaped names are not supported")
    odd = [name for name in identifiers if PLAIN.fullmatch(name) is None]
    if odd:
        raise fail(f"name {odd[0]!r} is not a plain Verilog name")
    if netlist.inouts:
        raise fail(f"inout ports {', '.join(netlist.inouts)} are not supported")
    if netlist.ranges:
        name, width = next(iter(netlist.ranges.items()))
        raise fail(f"bus {name} {width} is not supported")

    for instance in netlist.instances:
        if instance.parameters:
            raise fail(f"instance {instance.name}: parameters {instance.parameters[:40]!r} are not supported")
        for pin, net in instance.pins.items():
            if PLAIN.fullmatch(net) is None and CONSTANT.fullmatch(net) is None:
                raise fail(f"instance {instance.name}: unparsed connection '.{pin}({net[:40]})'")
    for target, origin in netlist.assigns:
        plain_origin = PLAIN.fullmatch(origin) or CONSTANT.fullmatch(origin)
        if PLAIN.fullmatch(target) is None or plain_origin is None:
            raise fail(f"unparsed statement 'assign {target} = {origin[:40]}'")

    # declarations
    both = set(netlist.inputs) & set(netlist.outputs)
    if both:
        raise fail(f"ports {', '.join(sorted(both))} are both input and output")
    ports = netlist.inputs + netlist.outputs
    if sorted(ports) != sorted(netlist.ports):
        raise fail(f"declared ports {', '.join(ports) or 'none'} differ from the header")

    known = set(ports) | set(netlist.wires)
    unknown = sorted({net for net in values if net not in known and CONSTANT.fullmatch(net) is None})
    if unknown:
        raise fail(f"nets {', '.join(unknown)} are not declared")
    for target, _ in netlist.assigns:
        if target in netlist.inputs:
            raise fail(f"input {target} is assigned")
    return netlist
