import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from jigstack import files, liberty
from jigstack.netlist import NetlistError, read

DESIGN = Path(__file__).parent / "designs" / "majority_parity.v"
TOP = "majority_parity"

_TOP_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")
_NO_BUFFER = re.compile(r"cannot (?:detect|find) (?:the )?buffer|buffer, or inverter\) are missing", re.I)
_ERROR = re.compile(r"\bERROR\b")
_FAULT = re.compile(r"ERROR|Error|Assertion")


class MappingError(Exception):
    def __init__(self, library, design, reason):
        super().__init__(f"{library}: {design}: {reason}")
        self.library = library
        self.design = design
        self.reason = reason


@dataclass
class Mapping:
    library: Path
    design: Path
    top: str
    cells: dict[str, int]
    log: str


def library_cells(path) -> set[str]:
    library = liberty.read(path)
    names = set()
    for group in library.groups("cell"):
        if len(group.args) != 1:
            raise liberty.LibertyError(f"{library.source}:{group.line}: cell group needs one name")
        names.add(liberty.unquote(group.args[0]))
    return names


def _script(library, design, top, netlist):
    return "\n".join([
        # ABC reads the Liberty file itself, because Yosys's merged SCL cache is
        # keyed by path and serves the old cells of a file rewritten within a second
        "libcache -scl -disable",
        f'read_liberty -lib "{library}"',
        f'read_verilog "{design}"',
        f"synth -top {top} -flatten",
        f'abc -liberty "{library}"',
        "opt_clean",
        f'stat -liberty "{library}"',
        # unmapped gates such as $_AND_ are written as instances, which would
        # otherwise appear as assign expressions that name no cell
        f'write_verilog -noattr -noexpr "{netlist}"',
        "",
    ])


def _faults(log):
    lines = [line.strip() for line in log.splitlines() if _FAULT.search(line)]
    if not lines:
        lines = [line.strip() for line in log.splitlines() if line.strip()][-1:]
    return "; ".join(lines[:4]) or "no output"


def _run(library, design, top, executable, folder, cells):
    def fail(reason):
        return MappingError(library, design, reason)

    script = folder / "map.ys"
    netlist = folder / "mapped.v"
    netlist.unlink(missing_ok=True)
    files.write_text(script, _script(library.resolve(), design.resolve(), top, netlist.resolve()))

    try:
        result = subprocess.run([executable, "-s", str(script.resolve())], cwd=folder, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, errors="replace")
    except OSError as error:
        raise fail(f"Yosys did not start: {error}") from None
    log = result.stdout + result.stderr

    if result.returncode != 0:
        raise fail(f"Yosys exited with status {result.returncode}: {_faults(log)}")
    errors = [line.strip() for line in log.splitlines() if _ERROR.search(line)]
    if errors:
        raise fail(f"Yosys printed {errors[0]}")
    buffers = [line.strip() for line in log.splitlines() if _NO_BUFFER.search(line)]
    if buffers:
        raise fail(f"ABC found no buffer: {buffers[0]}")

    if not netlist.is_file():
        raise fail("Yosys wrote no netlist")
    try:
        counts = read(netlist, top).cell_counts()
    except NetlistError as error:
        raise fail(f"mapped netlist: {error}") from None
    if not counts:
        raise fail("mapped netlist holds no cell")
    foreign = {cell: count for cell, count in counts.items() if cell not in cells}
    if foreign:
        listed = ", ".join(f"{cell} {count}" for cell, count in foreign.items())
        raise fail(f"mapped netlist holds cells that the library lacks: {listed}")
    return Mapping(library, design, top, counts, log)


def map_design(library, design, top, yosys="yosys", workdir=None) -> Mapping:
    library = Path(library)
    design = Path(design)

    def fail(reason):
        return MappingError(library, design, reason)

    try:
        cells = library_cells(library)
    except (OSError, UnicodeDecodeError, liberty.LibertyError) as error:
        raise fail(f"library not read: {error}") from None
    if not cells:
        raise fail("library holds no cell")
    if not design.is_file():
        raise fail("design file is missing")
    if _TOP_NAME.fullmatch(top) is None:
        raise fail(f"top {top!r} is not a plain Verilog name")
    for path in (library, design):
        if '"' in str(path.resolve()) or "\n" in str(path.resolve()):
            raise fail(f"{path} cannot be quoted in a Yosys script")
    executable = shutil.which(yosys)
    if executable is None:
        raise fail(f"{yosys} is not on the PATH")

    if workdir is not None:
        folder = Path(workdir)
        folder.mkdir(parents=True, exist_ok=True)
        return _run(library, design, top, executable, folder, cells)
    with tempfile.TemporaryDirectory(prefix="jigstack-mapping-") as scratch:
        return _run(library, design, top, executable, Path(scratch), cells)


def command(args):
    failed = False
    for library in args.libraries:
        try:
            mapping = map_design(library, args.design, args.top)
        except MappingError as error:
            print(f"{library}: {args.design} does not map, {error.reason}")
            failed = True
            continue
        counts = ", ".join(f"{cell} {count}" for cell, count in mapping.cells.items())
        print(f"{library}: {args.top} maps to {sum(mapping.cells.values())} cells, {counts}")
    return 1 if failed else 0

