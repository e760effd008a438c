import argparse
import sys
import textwrap
from importlib import import_module

from jigstack import arguments, coverage, edit, library, project

TOLERANCE = 1e-6
DESCRIPTION = "Characterise the leakage of sg13g2 standard cells in ngspice and write and edit Liberty files."
DEVELOPER_STEPS = {
    "fit": "sweep the MOS devices of the written cells in ngspice and write the model file of one process",
    "check-model": f"refit one process and compare every parameter with its committed model file within "
                   f"{TOLERANCE:g} relative",
    "views": "write a leakage view at each written corner, of the written cells that the pending list keeps",
    "samples": "copy the written views to the committed samples",
    "playback": "play the views back against direct ngspice runs (jigstack playback --help)",
    "paper": "set the stack forms of Gu and Elmasry against the model and ngspice (jigstack paper --help)",
    "device-playback": "set each device term of each state against a single-device ngspice run "
                       "(jigstack device-playback --help)",
}

# module and function of each subcommand, imported only when it runs, so
# that the help and the file-level subcommands load neither numpy nor scipy
HANDLERS = {
    "fit": ("jigstack.develop", "command_fit"),
    "check-model": ("jigstack.develop", "command_check_model"),
    "views": ("jigstack.develop", "command_views"),
    "samples": ("jigstack.develop", "command_samples"),
    "coverage": ("jigstack.coverage", "command"),
}

FITTING = ("fit", "check-model")

# these keep their own parsers, and the global options pass through
OWN_PARSERS = {
    "playback": ("jigstack.verify", "main"),
    "paper": ("jigstack.paper", "main"),
    "device-playback": ("jigstack.device_playback", "main"),
}


def _listing(title, texts, width=78):
    # argparse lists the subcommands of one group only, so the developer
    # steps stand in a section of their own, laid out as argparse would
    lines = [f"{title}:"]
    for name, text in texts.items():
        lines += textwrap.wrap(text, width, initial_indent=f"  {name:<18}", subsequent_indent=" " * 20)
    return "\n".join(lines)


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
    top.add_argument("--build", metavar="DIR",
                     help="folder of the ngspice result cache and run folders (default: build in the project "
                          "folder)")
    top.add_argument("--models", metavar="DIR",
                     help="folder of the model files sg13g2_lv_PROCESS.json (default: models in the project "
                          "folder)")
    top.add_argument("--jobs", type=arguments.count("jobs"), metavar="N",
                     help="ngspice runs, or state-solving processes of views, at once (default: one per "
                          "processor)")
    commands = top.add_subparsers(dest="command", required=True, metavar="SUBCOMMAND",
                                  title="subcommands")

    # user subcommands, listed in the help
    edit.add_parsers(commands)
    coverage.add_parser(commands)

    # developer steps, taken but listed in the epilog only
    def step(name):
        return commands.add_parser(name, description=DEVELOPER_STEPS[name], epilog=arguments.EXIT_STATUSES)

    for name in ("fit", "check-model"):
        step(name).add_argument("--process", default="tt", choices=tuple(library.PROCESS_NAMES),
                                help="MOS corner of the kit (default: tt)")
    sub = step("views")
    sub.add_argument("--out", metavar="DIR", help="existing folder of the views (default: build/lib in the project "
                                                  "folder)")
    sub.add_argument("--pending", metavar="FILE",
                     help="pending list whose rows leave cells out (default: signoff/pending in the project folder)")
    sub = step("samples")
    sub.add_argument("--out", metavar="DIR",
                     help="folder of the written views (default: build/lib in the project folder)")
    sub.add_argument("--target", metavar="DIR",
                     help="existing folder to copy them to (default: lib in the project folder)")
    for name in OWN_PARSERS:
        commands.add_parser(name, add_help=False)
    return top


def _handler(entry):
    module, name = entry
    return getattr(import_module(module), name)


def dispatch(argv=None):
    top = parser()
    argv = list(sys.argv[1:] if argv is None else argv)
    split = next((index for index, word in enumerate(argv) if not word.startswith("-") and word in OWN_PARSERS),
                 None)
    if split is not None:
        known = top.parse_args([*argv[:split], "views"])
        forwarded = [f"--{name}={getattr(known, name)}" for name in ("build", "models", "jobs")
                     if getattr(known, name)]
        return _in_project(argv[split], known.project, _handler(OWN_PARSERS[argv[split]]),
                           [*forwarded, *argv[split + 1 :]])

    args = top.parse_args(argv)
    if hasattr(args, "handler"):
        return _in_project(args.command, args.project, edit.run, args, argv[argv.index(args.command) + 1 :])
    return _in_project(args.command, args.project, _handler(HANDLERS[args.command]), args)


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
    if command in OWN_PARSERS or HANDLERS.get(command, ("",))[0] == "jigstack.develop":
        found += (import_module("jigstack.pool").JobError,)
    if command in FITTING:
        found += (import_module("jigstack.fit").FitError,)
    return found
