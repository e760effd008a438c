import argparse
import sys
import textwrap
from importlib import import_module

from jigstack import arguments, coverage, edit, library, mapping, project

TOLERANCE = 1e-6
PROCESSES = tuple(library.PROCESS_NAMES)
DESCRIPTION = "Characterise the leakage of sg13g2 standard cells in ngspice and write and edit Liberty files."
DEVELOPER_STEPS = {
    "fit": "sweep the MOS devices of the written cells in ngspice and write the model file of one process",
    "residuals": "list the terms of the model files whose residual against their own sweep is over the budget",
    "check-model": f"refit one process and compare every parameter with its committed model file within "
                   f"{TOLERANCE:g} relative",
    "refit-kernels": "refit each process under every OpenBLAS kernel that the processor executes and with numpy's "
                     "AVX-512 and AVX2 dispatch turned off in turn, and compare each refit with the committed "
                     "model file as check-model does",
    "views": "write a leakage view at each written corner, of the written cells that the pending list keeps",
    "samples": "copy the written views to the committed samples",
    "playback": "play leakage views back against direct ngspice runs",
    "device-playback": "set each device term of each state against a single-device ngspice run",
    "convergence": "run every state of the written cells directly at every locked corner and at 175 C",
    "leave-top-out": "fit each process without the 100 C and 125 C sweeps and predict every state at both",
    "kit-median": "compare the predicted states with the kit's shipped leakage tables at the corners given",
    "mapping": "map a small design with each Liberty file given",
    "design-power": "compare OpenSTA's leakage of a mapped design with a flat ngspice run",
    "paper": "set the stack forms of Gu and Elmasry against the fitted model and ngspice",
    "sweep-tolerance": "run the device sweeps at two abstol settings and count the currents that move",
}
DETAILS = {
    "device-playback": "Each device is set at the terminal voltages that the state solver found. Without a point, "
                       "the characterised cells are played back at tt 1.2 V 25 C, ss 1.08 V 125 C and ff 1.32 V "
                       "-40 C.",
    "refit-kernels": "Each refit runs in a Python process of its own.",
}

# module and function of each subcommand, imported only when it runs, so
# that the help and the file-level subcommands load neither numpy nor scipy
HANDLERS = {
    "fit": ("jigstack.develop", "command_fit"),
    "residuals": ("jigstack.residuals", "command"),
    "check-model": ("jigstack.develop", "command_check_model"),
    "refit-kernels": ("jigstack.kernels", "command"),
    "views": ("jigstack.develop", "command_views"),
    "samples": ("jigstack.develop", "command_samples"),
    "playback": ("jigstack.verify", "command"),
    "device-playback": ("jigstack.device_playback", "command"),
    "convergence": ("jigstack.convergence", "command"),
    "leave-top-out": ("jigstack.leave_top_out", "command"),
    "kit-median": ("jigstack.kitcompare", "command"),
    "mapping": ("jigstack.mapping", "command"),
    "design-power": ("jigstack.design_power", "command"),
    "paper": ("jigstack.paper", "command"),
    "sweep-tolerance": ("jigstack.sweep_tolerance", "command"),
    "coverage": ("jigstack.coverage", "command"),
}

FITTING = ("fit", "check-model")


def _listing(title, texts, width=78):
    # argparse lists the subcommands of one group only, so the developer
    # steps stand in a section of their own, laid out as argparse would
    lines = [f"{title}:"]
    for name, text in texts.items():
        lines += textwrap.wrap(text, width, initial_indent=f"  {name:<18}", subsequent_indent=" " * 20)
    return "\n".join(lines)


def _in_project_folder(name):
    return f"(default: {name} in the project folder)"


def parser():
    top = arguments.Parser(
        prog="jigstack",
        description=textwrap.fill(DESCRIPTION, 78),
        epilog="\n\n".join([_listing("developer steps, run by the Makefile", DEVELOPER_STEPS),
                            textwrap.fill(arguments.EXIT_STATUSES, 78)]),
        formatter_class=argparse.RawDescriptionHelpFormatter)
    top.add_argument("--project", metavar="DIR",
                     help="project folder, which holds spec/leakage_limits.toml, signoff/ and models/; the "
                          "defaults of the other paths lie in it (default: the folder above the installed "
                          "jigstack package)")
    arguments.add_run_options(top, jobs="ngspice runs, or state-solving processes of views,", top=True)
    commands = top.add_subparsers(dest="command", required=True, metavar="SUBCOMMAND",
                                  title="subcommands")

    # user subcommands, listed in the help
    edit.add_parsers(commands)
    coverage.add_parser(commands)

    # developer steps, taken but listed in the epilog only
    _add_steps(commands)
    return top


def _add_steps(commands):
    def step(name, *run_options, jobs="ngspice runs"):
        description = f"{DEVELOPER_STEPS[name][0].upper()}{DEVELOPER_STEPS[name][1:]}."
        if name in DETAILS:
            description += f" {DETAILS[name]}"
        sub = commands.add_parser(name, description=description, epilog=arguments.EXIT_STATUSES)
        arguments.add_run_options(sub, run_options, jobs=jobs)
        return sub

    def report(sub, default):
        sub.add_argument("--report", metavar="FILE", help=f"Markdown report to write {_in_project_folder(default)}")

    def pending(sub):
        sub.add_argument("--pending", metavar="FILE",
                         help=f"pending list whose rows leave cells out or list misses "
                              f"{_in_project_folder('signoff/pending')}")

    def corner_file(sub):
        sub.add_argument("--corner-file", metavar="FILE",
                         help=f"written corners {_in_project_folder('signoff/jigstack.limits.toml')}")

    def limits(sub):
        sub.add_argument("--limits", metavar="FILE",
                         help=f"state limit and temperature ranges {_in_project_folder('spec/leakage_limits.toml')}")

    def design(sub):
        sub.add_argument("--design", default=str(mapping.DESIGN), metavar="FILE",
                         help=f"Verilog design to map (default: {mapping.DESIGN.name} of the package's designs)")
        sub.add_argument("--top", default=mapping.TOP, metavar="NAME",
                         help=f"top module of the design (default: {mapping.TOP})")
        sub.add_argument("libraries", nargs="+", metavar="LIB", help="Liberty file, each mapped on its own")

    # model files
    for name in FITTING:
        step(name, "build", "models", "jobs").add_argument(
            "--process", default="tt", choices=PROCESSES, help="MOS corner of the kit (default: tt)")

    sub = step("residuals", "models")
    report(sub, "reports/term_residual.md")

    sub = step("refit-kernels", "build", "models", "jobs", jobs="refits")
    sub.add_argument("--process", action="append", dest="processes", choices=PROCESSES,
                     help="process to refit, repeatable (default: tt, ss and ff)")
    sub.add_argument("--refit", choices=PROCESSES, metavar="PROCESS",
                     help="refit this one process in this Python process, under the kernel that "
                          "OPENBLAS_CORETYPE and NPY_DISABLE_CPU_FEATURES select, after reading that kernel back "
                          "from the loaded libraries")

    # views and samples
    sub = step("views", "models", "jobs", jobs="state-solving processes")
    sub.add_argument("--out", metavar="DIR",
                     help=f"existing folder of the views {_in_project_folder('build/lib')}")
    pending(sub)

    sub = step("samples")
    sub.add_argument("--out", metavar="DIR", help=f"folder of the written views {_in_project_folder('build/lib')}")
    sub.add_argument("--target", metavar="DIR",
                     help=f"existing folder to copy them to {_in_project_folder('lib')}")

    # playback against direct runs
    sub = step("playback", "build", "models", "jobs")
    sub.add_argument("--cell", action="append", dest="cells", metavar="CELL",
                     help="cell to play back, repeatable (default: the cells of signoff/jigstack.toml)")
    sub.add_argument("--process", help="play back the written corners of this process only (tt, ss or ff)")
    sub.add_argument("--corner", action="append", dest="corners", metavar="CORNER",
                     help="written corner, such as typ_1p20V_25C, repeatable (default: every written corner)")
    sub.add_argument("--temperature", action="append", type=arguments.number("C"), dest="temperatures",
                     metavar="TEMPERATURE",
                     help="extra temperature in C, repeatable (default: the extra temperatures of each supply)")
    sub.add_argument("--library-folder", metavar="DIR",
                     help=f"folder of the views read back at the written corners {_in_project_folder('build/lib')}")
    sub.add_argument("--libraries", metavar="DIR",
                     help="play back every library in this folder at the point its header names, with no extra "
                          "temperatures")
    pending(sub)
    limits(sub)
    corner_file(sub)
    sub.add_argument("--report", metavar="FILE",
                     help="one report of every point, in place of reports/playback_PROCESS.md in the project "
                          "folder for each process")

    sub = step("device-playback", "build", "models", "jobs")
    sub.add_argument("--process", choices=PROCESSES, help="MOS corner of the one point")
    sub.add_argument("--vdd", type=arguments.number("V"), help="supply of the one point, in V")
    sub.add_argument("--temperature", type=arguments.number("C"), help="temperature of the one point, in C")
    sub.add_argument("--cell", action="append", dest="cells", metavar="CELL",
                     help="cell to play back, repeatable (default: the cells of signoff/jigstack.toml); at a given "
                          "point, every term of every device of the cell is listed")
    report(sub, "reports/device_playback.md")

    sub = step("convergence", "build", "jobs")
    pending(sub)
    corner_file(sub)
    report(sub, "reports/convergence.md")

    sub = step("leave-top-out", "build", "jobs")
    sub.add_argument("--process", action="append", dest="processes", choices=PROCESSES,
                     help="process to run, repeatable (default: tt, ss and ff)")
    pending(sub)
    report(sub, "reports/leave_top_out.md")

    # the kit's tables and the designs
    sub = step("kit-median", "models", "jobs", jobs="state-solving processes")
    sub.add_argument("--corner", action="append", dest="corners", required=True, metavar="CORNER",
                     help="shipped corner, such as typ_1p20V_25C, repeatable")
    sub.add_argument("--cell", action="append", dest="cells", metavar="CELL",
                     help="cell to compare, repeatable (default: the written cells that the pending list keeps)")
    pending(sub)

    design(step("mapping"))

    sub = step("design-power", "build", "jobs")
    design(sub)
    sub.add_argument("--vector", action="append", dest="vectors", type=arguments.levels, metavar="LEVELS",
                     help="input levels such as a=1,b=0,c=1, repeatable (default: a=1,b=0,c=1 and a=0,b=0,c=0)")
    corner_file(sub)
    limits(sub)

    # reported figures
    sub = step("paper", "build", "models", "jobs")
    sub.add_argument("--process", default="tt", choices=PROCESSES, help="MOS corner of the kit (default: tt)")
    report(sub, "reports/paper_PROCESS.md")

    sub = step("sweep-tolerance", "build", "jobs")
    sub.add_argument("--process", action="append", dest="processes", required=True, choices=PROCESSES,
                     help="process to sweep, repeatable")
    report(sub, "reports/sweep_tolerance.md")


def _handler(command):
    module, name = HANDLERS[command]
    return getattr(import_module(module), name)


def dispatch(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    args = parser().parse_args(argv)
    if hasattr(args, "handler"):
        return _in_project(args.command, args.project, edit.run, args, argv[argv.index(args.command) + 1 :])
    args.command_line = arguments.command_line(["jigstack", *argv])
    return _in_project(args.command, args.project, _handler(args.command), args)


def _in_project(command, folder, handler, *values):
    try:
        with project.chosen(folder):
            return handler(*values)
    except Exception as error:
        if not isinstance(error, errors(command)):
            raise
        print(f"jigstack {command}: {error}", file=sys.stderr)
        return 1


def errors(command):
    # a subcommand's own error classes are loaded only once it has failed,
    # so that no other subcommand loads the fitting code
    found = (ValueError, OSError, project.ProjectError, *edit.errors())
    if command in DEVELOPER_STEPS:
        found += (import_module("jigstack.pool").JobError,)
    if command in FITTING:
        found += (import_module("jigstack.fit").FitError,)
    return found
