import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from jigstack import boolean, liberty


class KitError(Exception):
    pass


KIT_NAME = "ihp-sg13g2"
REFERENCE_CORNER = "typ_1p20V_25C"

SPICE_SCALE = {
    "t": 1e12,
    "g": 1e9,
    "meg": 1e6,
    "k": 1e3,
    "mil": 25.4e-6,
    "m": 1e-3,
    "u": 1e-6,
    "n": 1e-9,
    "p": 1e-12,
    "f": 1e-15,
    "a": 1e-18,
}
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?")
DEVICE_PARAMETERS = ("w", "l", "ng", "ad", "as", "pd", "ps", "m")


@dataclass(frozen=True)
class Geometry:
    model: str
    w: float
    l: float
    ng: int
    ad: float
    as_: float

    # a model file keeps no perimeters, so a geometry read from one has none
    pd: float = None
    ps: float = None

    @property
    def key(self):
        return geometry_key(self.model, self.w, self.l, self.ng)

    @property
    def sign(self):
        return 1 if self.model.endswith("nmos") else -1

    def instance(self):
        # the values of an instance line, as a deck template takes them
        return {
            "model": self.model,
            "w": f"{self.w:.6g}",
            "l": f"{self.l:.6g}",
            "ng": self.ng,
            "ad": f"{self.ad:.6g}",
            "as_": f"{self.as_:.6g}",
            "pd": f"{self.pd:.6g}",
            "ps": f"{self.ps:.6g}",
        }


def geometry_key(model, w, l, ng):
    return f"{model}:w={w * 1e6:.4g}u:l={l * 1e6:.4g}u:ng={ng}"


@dataclass(frozen=True)
class Instance:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    geometry: Geometry
    m: int


@dataclass
class Subcircuit:
    name: str
    ports: list[str]
    devices: list[Instance]

    @property
    def supplies(self):
        return self._bulk("pmos"), self._bulk("nmos")

    def _bulk(self, kind):
        bulks = {device.bulk for device in self.devices if kind in device.geometry.model.lower()}
        if len(bulks) != 1:
            found = ", ".join(sorted(bulks)) or "none"
            raise KitError(f"{self.name}: expected one {kind} bulk net, found {found}")
        (bulk,) = bulks
        if bulk not in self.ports:
            raise KitError(f"{self.name}: {kind} bulk {bulk} is not a port")
        return bulk


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text.lower())
    if match is None:
        raise KitError(f"not a SPICE number: {text!r}")
    number, suffix = match.groups()
    value = float(number) * SPICE_SCALE.get(suffix, 1.0)
    if not math.isfinite(value):
        raise KitError(f"not a finite SPICE number: {text!r}")
    return value


def instance(line):
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X") or any("=" in field for field in fields[:6]):
        raise KitError(f"not a MOS device line: {line.strip()!r}")

    values = {}
    for field in fields[6:]:
        key, equals, text = field.partition("=")
        key = key.lower()
        if not equals or key not in DEVICE_PARAMETERS or key in values:
            raise KitError(f"unexpected parameter {field!r} in {line.strip()!r}")
        values[key] = spice_number(text)
    missing = [key for key in DEVICE_PARAMETERS if key not in values]
    if missing:
        raise KitError(f"missing {', '.join(missing)} in {line.strip()!r}")
    for key in ("ng", "m"):
        if values[key] != int(values[key]) or values[key] < 1:
            raise KitError(f"{key} is not a positive count in {line.strip()!r}")

    name, drain, gate, source, bulk, model = fields[:6]
    geometry = Geometry(model, values["w"], values["l"], int(values["ng"]),
                        values["ad"], values["as"], values["pd"], values["ps"])
    return Instance(name, drain, gate, source, bulk, geometry, int(values["m"]))


def _spice_lines(path):
    pending = None
    for number, text in enumerate(path.read_text().splitlines(), 1):
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if pending is None:
                raise KitError(f"{path}:{number}: continuation without a line")
            pending = (pending[0], pending[1] + " " + stripped[1:])
            continue
        if pending is not None:
            yield pending
        pending = (number, stripped)
    if pending is not None:
        yield pending


def read_netlist(path):
    # a cell with a line that is not a MOS device (the antenna diodes) is kept
    # as its error, so that only a request for that cell fails
    cells = {}
    current = None
    for number, text in _spice_lines(path):
        fields = text.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None or len(fields) < 2:
                raise KitError(f"{path}:{number}: unexpected .subckt")
            if fields[1] in cells:
                raise KitError(f"{path}:{number}: {fields[1]} defined twice")
            if any("=" in port for port in fields[2:]):
                raise KitError(f"{path}:{number}: parameters on .subckt {fields[1]}")
            current = Subcircuit(fields[1], fields[2:], [])
            failure = None
        elif keyword == ".ends":
            if current is None:
                raise KitError(f"{path}:{number}: .ends outside a subcircuit")
            cells[current.name] = failure or current
            current = None
        elif keyword == ".end":
            break
        elif current is not None:
            try:
                current.devices.append(instance(text))
            except KitError as error:
                failure = failure or KitError(f"{current.name}: {path}:{number}: {error}")
        else:
            raise KitError(f"{path}:{number}: unexpected line outside a subcircuit")
    if current is not None:
        raise KitError(f"{path}: {current.name} has no .ends")
    return cells


def read_lef_sizes(path):
    sizes = {}
    macro = None
    properties = False
    for number, text in enumerate(path.read_text().splitlines(), 1):
        words = text.partition("#")[0].split()
        if not words:
            continue

        # property definitions also begin with MACRO
        if words == ["PROPERTYDEFINITIONS"] or words == ["END", "PROPERTYDEFINITIONS"]:
            properties = words[0] != "END"
            continue
        if properties:
            continue

        if words[0] == "MACRO":
            if macro is not None or len(words) != 2:
                raise KitError(f"{path}:{number}: unexpected MACRO")
            macro = words[1]
        elif words[0] == "END" and macro is not None and words[1:] == [macro]:
            macro = None
        elif words[0] == "SIZE" and macro is not None:
            if len(words) != 5 or words[2] != "BY" or words[4] != ";" or macro in sizes:
                raise KitError(f"{path}:{number}: bad SIZE in {macro}")
            try:
                sizes[macro] = (float(words[1]), float(words[3]))
            except ValueError:
                raise KitError(f"{path}:{number}: bad SIZE in {macro}") from None
    if macro is not None:
        raise KitError(f"{path}: MACRO {macro} has no END")
    return sizes


class Kit:
    def __init__(self, name=KIT_NAME, pdk_root=None):
        if name != KIT_NAME:
            raise KitError(f"unknown kit {name}")
        if pdk_root is None:
            pdk_root = os.environ.get("PDK_ROOT")
            if not pdk_root:
                raise KitError(f"kit {name}: PDK_ROOT is not set")
        self.name = name
        self.root = Path(pdk_root) / name
        if not self.root.is_dir():
            raise KitError(f"kit {name}: no folder {self.root}")

        self.spiceinit = self.root / "libs.tech/ngspice/.spiceinit"
        self.models = self.root / "libs.tech/ngspice/models"
        stdcell = self.root / "libs.ref/sg13g2_stdcell"
        self.netlist = stdcell / "spice/sg13g2_stdcell.spice"
        self.lef = stdcell / "lef/sg13g2_stdcell.lef"
        self._stdcell_lib = stdcell / "lib"

        self._subcircuits = None
        self._sizes = None
        self._libraries = {}
        self._cells = {}
        self._states = {}

    def _require(self, path):
        if not path.is_file():
            raise KitError(f"kit {self.name}: missing {path}")
        return path

    def stdcell_liberty(self, corner_name):
        path = self._stdcell_lib / f"sg13g2_stdcell_{corner_name}.lib"
        if not path.is_file():
            raise KitError(f"kit {self.name} ships no stdcell corner {corner_name}")
        return path

    def subcircuit(self, cell):
        if self._subcircuits is None:
            self._subcircuits = read_netlist(self._require(self.netlist))
        found = self._subcircuits.get(cell)
        if found is None:
            raise KitError(f"{cell}: no subcircuit in {self.netlist}")
        if isinstance(found, KitError):
            raise found
        return found

    def lef_size(self, cell):
        if self._sizes is None:
            self._sizes = read_lef_sizes(self._require(self.lef))
        if cell not in self._sizes:
            raise KitError(f"{cell}: no MACRO with a SIZE in {self.lef}")
        return self._sizes[cell]

    def stdcell_library(self, corner_name=REFERENCE_CORNER):
        path = self.stdcell_liberty(corner_name)
        if path not in self._libraries:
            library = liberty.read(path)
            self._libraries[path] = library
            self._cells[path] = {
                liberty.unquote(group.args[0]): group for group in library.groups("cell") if group.args}
        return self._libraries[path]

    def cell_liberty(self, cell, corner_name=REFERENCE_CORNER):
        self.stdcell_library(corner_name)
        path = self.stdcell_liberty(corner_name)
        if cell not in self._cells[path]:
            raise KitError(f"{cell}: no cell group in {path}")
        return self._cells[path][cell]


def _vector_text(names, vector):
    if not names:
        return "(no inputs)"
    return "&".join(name if vector[name] else "!" + name for name in names)


def _expression(cell, kind, text):
    try:
        return boolean.parse(text)
    except Exception as error:
        raise KitError(f"{cell}: {kind} {text!r} does not parse: {error}") from error


def states_from_kit(kit, cell, corner_name=REFERENCE_CORNER):
    # a cell's states are worked out once for each kit
    found = kit._states.get((cell, corner_name))
    if found is None:
        found = kit._states[cell, corner_name] = group_states(kit.cell_liberty(cell, corner_name))
    return [(text, dict(vector)) for text, vector in found]


def group_states(group):
    name = liberty.unquote(group.args[0]) if group.args else "(unnamed cell)"

    # pins
    inputs = []
    functions = {}
    for pin in group.groups("pin"):
        pin_name = liberty.unquote(pin.args[0])
        direction = pin.value("direction", "")
        if direction == "input":
            inputs.append(pin_name)
        elif direction == "output" and pin.attribute("function") is not None:
            functions[pin_name] = _expression(name, "function", pin.value("function"))
    for output, function in functions.items():
        unknown = function.variables() - set(inputs)
        if unknown:
            raise KitError(
                f"{name}: function of {output} names signals other than input pins: {', '.join(sorted(unknown))}")

    # when strings
    whens = []
    for leakage in group.groups("leakage_power"):
        if leakage.attribute("when") is None:
            raise KitError(f"{name}: leakage_power without a when string")
        text = leakage.value("when")
        expression = _expression(name, "when", text)
        unknown = expression.variables() - set(inputs) - set(functions)
        if unknown:
            raise KitError(f"{name}: when {text!r} names signals other than inputs and outputs "
                           f"with a function: {', '.join(sorted(unknown))}")
        whens.append((text, expression))
    if not whens:
        raise KitError(f"{name}: no leakage_power when strings")

    # match vectors to when strings
    vectors = boolean.vectors(inputs)
    hits = []
    for vector in vectors:
        values = dict(vector)
        for output, function in functions.items():
            values[output] = function.evaluate(vector)
        hits.append([index for index, (_, expression) in enumerate(whens) if expression.evaluate(values)])

    problems = []
    for vector, found in zip(vectors, hits):
        if len(found) != 1:
            problems.append(f"vector {_vector_text(inputs, vector)} matches {len(found)} when strings")
    for index, (text, _) in enumerate(whens):
        count = sum(found.count(index) for found in hits)
        if count != 1:
            problems.append(f"when {text!r} matches {count} vectors")
    if problems:
        raise KitError(f"{name}: " + "; ".join(problems))

    matched = {found[0]: vector for vector, found in zip(vectors, hits)}
    return [(text, matched[index]) for index, (text, _) in enumerate(whens)]
