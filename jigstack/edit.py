import copy
import math
import re
import shlex
import sys
from pathlib import Path

from jigstack import arguments
from jigstack import kit as kits
from jigstack import files, liberty, library, pending, project, spec
from jigstack.liberty import Attribute, ComplexAttribute, Group, LibertyError

# characterised at the base's corner, so a rescale leaves them out
DROPPED_LIBRARY = {
    "default_max_capacitance", "default_max_fanout", "default_max_transition",
    "default_input_pin_cap", "default_inout_pin_cap", "default_output_pin_cap",
}
DROPPED_GROUPS = {"timing", "internal_power", "receiver_capacitance", "min_pulse_width", "minimum_period"}
DROPPED_PIN = {
    "capacitance", "rise_capacitance", "fall_capacitance", "rise_capacitance_range", "fall_capacitance_range",
    "max_transition", "min_transition", "max_capacitance", "min_capacitance", "max_fanout", "min_fanout",
    "min_pulse_width_high", "min_pulse_width_low", "min_period",
}
PIN_GROUPS = {"pin", "bus", "bundle"}
HEADER_GROUPS = {"operating_conditions"}
HEADER_ATTRIBUTES = {"comment", "default_operating_conditions"}
_BASE_PROCESS = re.compile(r"_(typ|slow|fast)_")


class EditError(Exception):
    pass


# operating point

def _sweep(models, name):
    values = models.document.get("grid", {}).get(name)
    if (not isinstance(values, list) or not values
            or not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                       for value in values)):
        raise EditError(f"the {models.process} model file has no readable grid {name}")
    return values


def covered_supplies(models):
    # a stacked device's drain, gate and source-bulk voltages all reach the
    # supply, so the lowest top of the three sweeps bounds it
    drain = _sweep(models, "vds")
    tops = [max(_sweep(models, name)) for name in ("vds", "vsb", "term_voltage")]
    return min(drain), min(tops)


def check_point(process, vdd, temp, models, source):
    # inside the range of the process's playback points first, then inside
    # the sweeps of the model file
    try:
        (low_v, high_v), (low_t, high_t) = spec.accepted_range(process)
    except spec.SpecError as error:
        raise EditError(str(error)) from None
    played = f"the {process} playback covers ({spec.range_text((low_v, high_v), (low_t, high_t))})"
    if not low_v <= vdd <= high_v:
        raise EditError(f"{library.compact(vdd)} V is outside {library.compact(low_v)} V to "
                        f"{library.compact(high_v)} V, the supplies that {played}")
    if not low_t <= temp <= high_t:
        raise EditError(f"{library.compact(temp)} C is outside {library.compact(low_t)} C to "
                        f"{library.compact(high_t)} C, the temperatures that {played}")

    low_v, high_v = covered_supplies(models)
    if not low_v <= vdd <= high_v:
        raise EditError(f"{library.compact(vdd)} V is outside {library.compact(low_v)} V to "
                        f"{library.compact(high_v)} V, the supplies whose terminal voltages the sweeps of "
                        f"{source} cover")


def chosen_cells(requested, models, kit, rows):
    from jigstack import device as dev, leakage

    left_out = pending.left_out_cells(rows, models.process)
    if requested is None:
        requested = [cell for cell in spec.written_cells() if cell not in left_out]
    if not requested:
        raise EditError("no cells")
    repeated = sorted({cell for cell in requested if requested.count(cell) > 1})
    if repeated:
        raise EditError(f"cells given twice: {', '.join(repeated)}")
    played = spec.written_cells()
    for cell in requested:
        if cell not in played:
            raise EditError(f"{cell} is not played back; the playback checks {', '.join(played)}")
        if cell in left_out:
            raise EditError(f"{cell} is left out at {models.process} by signoff/pending: {left_out[cell]}")
        try:
            leakage.cell_devices(models, kit.subcircuit(cell))
        except dev.ModelError as error:
            raise EditError(f"{cell} is not covered by the model: {error}") from None
        except kits.KitError as error:
            raise EditError(f"{cell}: {error}") from None
    return list(requested)


def leakage_view(process, vdd, temp, cells=None, command="jigstack view", models_folder=None,
                 pending_path=None, kit=None):
    # the view of every chosen cell that the stack solver solves in every
    # state, and the reason for each cell left out because it does not
    from jigstack import device as dev, leakage

    kit = kit or kits.Kit()
    limits = spec.limits()
    models = dev.load(process, models_folder)
    check_point(process, vdd, temp, models, dev.model_path(process, models_folder))
    chosen = chosen_cells(cells, models, kit, pending.read(pending_path))
    corner = spec.Corner(library.point_name(process, vdd, temp), process, vdd, temp)
    leakages = []
    unsolved = {}
    for cell, states in zip(chosen, leakage.predict_cells(chosen, corner, models, kit, keep_errors=True)):
        failed = [(when, error) for when, error in states if isinstance(error, leakage.stacks.SolveError)]
        if failed:
            unsolved[cell] = unsolved_reason(cell, corner, failed)
        else:
            leakages.append(library.CellLeakage(cell, states))
    if not leakages:
        raise EditError("no cell has a stack solution in every state: "
                        + "; ".join(f"{cell} {reason}" for cell, reason in unsolved.items()))
    return library.view(corner, leakages, kit, command, limits), unsolved


def unsolved_reason(cell, corner, failed):
    from jigstack import leakage

    where = leakage.point_label(corner.process, corner.vdd, corner.temp)
    found = [f"{when} at {where} ({str(error).removeprefix(f'{cell} {when} at {where}: ')})"
             for when, error in failed]
    return "no stack solution for " + "; ".join(found)


# rescale

def _strip(group):
    kept = []
    for child in group.children:
        if isinstance(child, Group) and child.name in DROPPED_GROUPS:
            continue
        if group.name in PIN_GROUPS and not isinstance(child, Group) and child.name in DROPPED_PIN:
            continue
        if isinstance(child, Group):
            _strip(child)
        kept.append(child)
    group.children = kept


def _is_header(child):
    if isinstance(child, Group):
        return child.name in HEADER_GROUPS
    if isinstance(child, ComplexAttribute):
        return child.name == "voltage_map"
    return child.name in HEADER_ATTRIBUTES or child.name.startswith("nom_")


def rescale(base: liberty.Library, view: liberty.Library) -> liberty.Library:
    result = liberty.subset(base, liberty.cell_names(view))
    result.args = list(view.args)
    for cell in result.groups("cell"):
        _strip(cell)

    # the view's name, point, supplies and comment in place of the base's
    children = [child for child in result.children
                if not (isinstance(child, Attribute) and child.name in DROPPED_LIBRARY)]
    at = next((index for index, child in enumerate(children) if _is_header(child)), 0)
    before = children[:at]
    after = [child for child in children[at:] if not _is_header(child)]
    header = [copy.deepcopy(child) for child in view.children if _is_header(child)]
    result.children = before + header + after
    return liberty.merge(result, view)


def dropped_cells(base_cells, kept, requested, models, kit, rows, process, unsolved=None):
    from jigstack import device as dev, leakage

    characterised = spec.written_cells()
    listed = pending.left_out_cells(rows, process)
    found = []
    for cell in base_cells:
        if cell in kept:
            continue
        try:
            leakage.cell_devices(models, kit.subcircuit(cell))
        except kits.KitError as error:
            # the kit's own folder is left out, so that a written library does
            # not change with the machine's PDK_ROOT
            text = str(error).replace(f"{kit.root.parent}/", "")
            found.append((0, cell, f"not read from the kit netlist ({text})"))
            continue
        except dev.ModelError as error:
            found.append((1, cell, f"no fitted geometry ({error})"))
            continue
        if cell in listed:
            found.append((2, cell, f"left out by a pending row ({listed[cell]})"))
        elif cell in (unsolved or {}):
            found.append((3, cell, unsolved[cell]))
        elif cell not in characterised:
            found.append((4, cell, "not characterised"))
        else:
            found.append((5, cell, "not named by --cells"))
    return {cell: reason for _, cell, reason in sorted(found, key=lambda item: item[0])}


def dropped_lines(source, dropped, kept, total):
    lines = [f"left out of {source}:"] if dropped else []
    lines += [f"  {cell}: {reason}" for cell, reason in dropped.items()]
    return lines + [f"kept {kept} of {total} cells"]


def dropped_comment(lines):
    # a pending reason or a kit error may hold '*/', which would end the comment
    body = "\n   ".join(line.replace("*/", "* /") for line in lines)
    return f"/* {body} */"


def base_process(base):
    match = _BASE_PROCESS.search(base.args[0] if base.args else "")
    if match is None:
        raise EditError(f"{base.source}: library {', '.join(base.args)} names no typ, slow or fast corner; "
                        f"give --process")
    return library.PROCESSES[match.group(1)]


# command line

def _cells(text):
    return [cell.strip() for cell in text.split(",") if cell.strip()] if text is not None else None


def _write(path, result, inputs):
    liberty.write_file(path, result, inputs)
    print(f"wrote {path} ({len(result.groups('cell'))} cells)")


def _model_files(models):
    from jigstack import device as dev

    return [dev.model_path(process, models) for process in sorted(library.PROCESS_NAMES)]


def _generated(command, leading):
    if "*/" in command or "\n" in command:
        raise EditError(f"command {command!r} cannot go into a comment")
    line = f"/* generated by {command}; do not edit */"
    return f"{line}\n{leading}" if leading else line


def _command(name, argv):
    # file paths are named by their file name only, so that a written
    # library does not change with the folder it was made in
    words = ["jigstack", name]
    for word in argv:
        words.append(Path(word).name if word.endswith(".lib") else word)
    return shlex.join(words)


def command_subset(args):
    inputs = [args.input]
    files.check_output(args.out, inputs)
    _write(args.out, liberty.subset(liberty.read(args.input), _cells(args.cells)), inputs)


def command_merge(args):
    inputs = [args.base, args.view]
    files.check_output(args.out, inputs)
    _write(args.out, liberty.merge(liberty.read(args.base), liberty.read(args.view)), inputs)


def command_edit(args):
    if (args.value is None) == (not args.remove):
        raise EditError("give either a VALUE or --remove")
    if args.add and args.remove:
        raise EditError("give --add with a VALUE, not with --remove")
    inputs = [args.input]
    files.check_output(args.out, inputs)
    _write(args.out, liberty.edit(liberty.read(args.input), args.path, args.value, args.add), inputs)


def command_view(args):
    inputs = [*_model_files(args.models), project.path(pending.PENDING, args.pending)]
    files.check_output(args.out, inputs)
    command = _command("view", args.argv)
    result, unsolved = leakage_view(args.process, args.vdd, args.temp, _cells(args.cells), command,
                                    args.models, args.pending)
    if unsolved:
        kept = len(result.groups("cell"))
        lines = dropped_lines("the view", unsolved, kept, kept + len(unsolved))
        print("\n".join(lines), file=sys.stderr)
        result.leading_comment = f"{result.leading_comment}\n{dropped_comment(lines)}"
    _write(args.out, result, inputs)


def command_rescale(args):
    from jigstack import device as dev

    inputs = [args.base, *_model_files(args.models), project.path(pending.PENDING, args.pending)]
    files.check_output(args.out, inputs)
    base = liberty.read(args.base)
    process = args.process or base_process(base)
    command = _command("rescale", args.argv)
    requested = _cells(args.cells)
    kit = kits.Kit()
    view, unsolved = leakage_view(process, args.vdd, args.temp, requested, command, args.models, args.pending,
                                  kit=kit)
    result = rescale(base, view)

    # every base cell that the result lacks is named with its reason
    base_cells = liberty.cell_names(base)
    kept = liberty.cell_names(result)
    dropped = dropped_cells(base_cells, kept, requested, dev.load(process, args.models), kit,
                            pending.read(args.pending), process, unsolved)
    counts = (dropped, len(kept), len(base_cells))
    print("\n".join(dropped_lines(args.base, *counts)), file=sys.stderr)
    comment = dropped_comment(dropped_lines(Path(args.base).name, *counts))
    leading = base.leading_comment.strip()
    result.leading_comment = _generated(command, f"{comment}\n{leading}" if leading else comment)
    _write(args.out, result, inputs)


def add_parsers(commands):
    text = "keep the named cells of a library"
    sub = commands.add_parser("subset", help=text, description=text, epilog=arguments.EXIT_STATUSES)
    sub.add_argument("input", help="Liberty file to read")
    sub.add_argument("--cells", required=True, help="comma-separated cell names, kept in file order")
    sub.add_argument("-o", "--out", required=True, help="Liberty file to write")
    sub.set_defaults(handler=command_subset)

    text = "put the leakage of a view of the same corner into a base library"
    sub = commands.add_parser("merge", help=text, description=text, epilog=arguments.EXIT_STATUSES)
    sub.add_argument("base", help="Liberty library that keeps everything but the leakage")
    sub.add_argument("view", help="leakage view of the same corner")
    sub.add_argument("-o", "--out", required=True, help="Liberty file to write")
    sub.set_defaults(handler=command_merge)

    text = "set, add or remove one simple attribute"
    sub = commands.add_parser("edit", help=text, description=text, epilog=arguments.EXIT_STATUSES)
    sub.add_argument("input", help="Liberty file to read")
    sub.add_argument("path", help="attribute path, such as cell(sg13g2_inv_8)/pin(A)/capacitance")
    sub.add_argument("value", nargs="?", help="Liberty value to set, in the library's own units")
    sub.add_argument("--remove", action="store_true", help="remove the attribute in place of setting it")
    sub.add_argument("--add", action="store_true", help="add the attribute, which the group must not have yet")
    sub.add_argument("-o", "--out", required=True, help="Liberty file to write")
    sub.set_defaults(handler=command_edit)

    rescaled = ("write a view at a new point and merge it into a subset of a base, naming every base cell left "
                "out with its reason on standard error and in a comment at the top of the written library")
    for name, text, description in (
            ("view", "write a leakage view at any point", "write a leakage view at any point"),
            ("rescale", "write a view at a new point and merge it into a subset of a base", rescaled)):
        sub = commands.add_parser(name, help=text, description=description, epilog=arguments.EXIT_STATUSES)
        if name == "rescale":
            sub.add_argument("base", help="Liberty library whose cells, pins and functions are kept")
        process = "MOS corner of the kit" + ("" if name == "view" else
                                             " (default: typ, slow or fast in the base's library name)")
        sub.add_argument("--process", choices=sorted(library.PROCESS_NAMES), required=name == "view",
                         help=process)
        sub.add_argument("--vdd", type=arguments.number("V"), required=True,
                         help="supply voltage in V, inside the process's played-back range")
        sub.add_argument("--temp", type=arguments.number("C"), required=True,
                         help="temperature in C, inside the process's played-back range")
        sub.add_argument("--cells", help="comma-separated cell names, each played back (default: the cells of "
                                         "signoff/jigstack.toml that the pending list keeps at the process)")
        sub.add_argument("--pending", metavar="FILE",
                         help="pending list whose rows leave cells out (default: signoff/pending in the project "
                              "folder)")
        sub.add_argument("-o", "--out", required=True, help="Liberty file to write, in an existing folder")
        sub.set_defaults(handler=command_view if name == "view" else command_rescale)


def errors():
    # the device module loads numpy, so it is imported only once a subcommand
    # has failed, and the file-level subcommands never load it otherwise
    from jigstack import device as dev

    return (EditError, LibertyError, library.LibraryError, kits.KitError, dev.ModelError, spec.SpecError,
            pending.PendingError, project.ProjectError, OSError)


def run(args, argv):
    args.argv = argv
    try:
        args.handler(args)
    except Exception as error:
        if not isinstance(error, errors()):
            raise
        print(f"jigstack {args.command}: {error}", file=sys.stderr)
        return 1
    return 0
