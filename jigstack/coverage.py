import sys
from dataclasses import dataclass

from jigstack import arguments, liberty, netlist
from jigstack.liberty import LibertyError
from jigstack.netlist import NetlistError


class CoverageError(Exception):
    pass


@dataclass(frozen=True)
class Leakage:
    library: str
    states: int
    cell_leakage: bool

    @property
    def held(self):
        return self.cell_leakage or self.states > 0


@dataclass(frozen=True)
class Row:
    cell: str
    instances: int
    found: "Leakage | None"

    @property
    def held(self):
        return self.found is not None and self.found.held

    def described(self):
        if self.found is None:
            return "not in any library"
        if self.found.states:
            states = "state" if self.found.states == 1 else "states"
            return f"{self.found.states} {states} in {self.found.library}"
        if self.found.cell_leakage:
            return f"cell_leakage_power and no states in {self.found.library}"
        return f"no leakage in {self.found.library}"


# netlist

def top_module(modules):
    instantiated = {netlist.unescaped(instance.cell) for module in modules.values()
                    for instance in module.instances}
    tops = [name for name in modules if name not in instantiated]
    if len(tops) != 1:
        found = ", ".join(tops) if tops else "none"
        raise CoverageError(f"modules that no other module instantiates: {found}; give --top")
    return tops[0]


def instance_counts(modules, top):
    if top not in modules:
        raise CoverageError(f"no module {top}; the netlist holds {', '.join(modules)}")

    # a module that holds no instance is a black box, counted as a cell of its name
    known = {}

    def leaves(name, path):
        if name in path:
            raise CoverageError(f"module {name} instantiates itself through {' '.join(path)}")
        if name in known:
            return known[name]
        counts = {}
        for instance in modules[name].instances:
            cell = netlist.unescaped(instance.cell)
            if cell in modules and modules[cell].instances:
                inner = leaves(cell, path + (name,))
            else:
                inner = {cell: 1}
            for leaf, count in inner.items():
                counts[leaf] = counts.get(leaf, 0) + count
        known[name] = counts
        return counts

    counts = leaves(top, ())
    if not counts:
        raise CoverageError(f"module {top} holds no cell instance")
    return dict(sorted(counts.items()))


def read_netlist(path, top=None):
    modules = netlist.read_modules(path)
    try:
        return instance_counts(modules, top or top_module(modules))
    except CoverageError as error:
        raise CoverageError(f"{path}: {error}") from None


# libraries

def library_leakage(path):
    try:
        library = liberty.read(path)
    except (OSError, UnicodeDecodeError) as error:
        raise CoverageError(f"{path}: library not read: {error}") from None
    found = {}
    for group in library.groups("cell"):
        name = liberty.cell_name(group, library.source)
        if name in found:
            raise CoverageError(f"{path}: cell {name} is defined twice")
        found[name] = Leakage(str(path), len(group.groups("leakage_power")),
                              group.attribute("cell_leakage_power") is not None)
    if not found:
        raise CoverageError(f"{path}: library holds no cell")
    return found


def coverage(counts, libraries):
    # the first library that holds leakage for a cell gives it, and otherwise
    # the first library that holds the cell at all
    rows = []
    for cell, instances in counts.items():
        holding = [found[cell] for found in libraries if cell in found]
        found = next((entry for entry in holding if entry.held), holding[0] if holding else None)
        rows.append(Row(cell, instances, found))
    return rows


def report(rows, names):
    table = [("cell", "instances", "leakage", "found")]
    table += [(row.cell, str(row.instances), "yes" if row.held else "no", row.described()) for row in rows]
    widths = [max(len(line[column]) for line in table) for column in range(3)]
    lines = [f"{cell:<{widths[0]}}  {instances:>{widths[1]}}  {held:<{widths[2]}}  {found}"
             for cell, instances, held, found in table]

    missing = sum(row.instances for row in rows if not row.held)
    total = sum(row.instances for row in rows)
    if not total:
        raise CoverageError("no instance to report")
    lines.append(f"{missing} of {total} instances ({100 * missing / total:.1f} %) have no leakage in "
                 f"{', '.join(names)}")
    return lines, missing


# command line

def add_parser(commands):
    text = "count the instances of a mapped netlist whose cells have no leakage in the libraries"
    sub = commands.add_parser(
        "coverage", help=text, epilog=arguments.EXIT_STATUSES,
        description=f"{text}, listing each cell with its instances and the first library that holds leakage for "
                    f"it")
    sub.add_argument("netlist", help="mapped Verilog netlist, such as Yosys's write_verilog output")
    sub.add_argument("libraries", nargs="+", metavar="library", help="Liberty file, read in the order given")
    sub.add_argument("--top", metavar="NAME",
                     help="top module (default: the one module that no other module instantiates)")
    sub.add_argument("--allow-missing", action="store_true",
                     help="exit with status 0 when instances have no leakage (default: status 1)")


def command(args):
    try:
        counts = read_netlist(args.netlist, args.top)
        libraries = [library_leakage(path) for path in args.libraries]
    except (CoverageError, NetlistError, LibertyError) as error:
        print(f"jigstack coverage: {error}", file=sys.stderr)
        return 1

    lines, missing = report(coverage(counts, libraries), args.libraries)
    print("\n".join(lines))
    return 1 if missing and not args.allow_missing else 0
