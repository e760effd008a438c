import argparse
import math
import re
import shlex

from jigstack.netlist import PLAIN

EXIT_STATUSES = ("exit status: 0 when done, 1 on refused input or a failed check, 2 on a usage error, "
                 "130 when interrupted")


def number(unit):
    # argparse names a type function in its message for a ValueError, so
    # every refusal is raised as its own message with the unit
    def parse(text):
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise argparse.ArgumentTypeError(f"{text!r} is not a finite number in {unit}")
        return value

    return parse


def count(what):
    def parse(text):
        try:
            value = int(text)
        except ValueError:
            value = 0
        if value < 1:
            raise argparse.ArgumentTypeError(f"{text!r} is not a whole number of {what} (1 or more)")
        return value

    return parse


def levels(text):
    found = {}
    for item in text.split(","):
        name, equals, level = item.strip().partition("=")
        if not equals or PLAIN.fullmatch(name) is None or level not in ("0", "1") or name in found:
            raise argparse.ArgumentTypeError(f"{text!r} is not a list such as a=1,b=0,c=1")
        found[name] = level == "1"
    return found


RUN_OPTIONS = {
    "build": ("DIR", None, "folder of the ngspice result cache and run folders (default: build in the project "
                           "folder)"),
    "models": ("DIR", None, "folder of the model files sg13g2_lv_PROCESS.json (default: models in the project "
                            "folder)"),
    "jobs": ("N", count("jobs"), "{jobs} at once (default: one per processor)"),
}


def add_run_options(parser, names=tuple(RUN_OPTIONS), jobs="ngspice runs", top=False):
    # a subparser writes its defaults over the values that the top parser has
    # read, so after a subcommand an option that is not given is left unset
    for name in names:
        metavar, kind, text = RUN_OPTIONS[name]
        parser.add_argument(f"--{name}", metavar=metavar, type=kind, help=text.format(jobs=jobs),
                            default=None if top else argparse.SUPPRESS)


class Parser(argparse.ArgumentParser):
    # argparse reads only plain negative decimals such as -40 as values and
    # takes -4e1 or -inf for an option, so every float form is matched here;
    # its subparsers are made of this class too
    NEGATIVE = re.compile(r"^-(?:\d+\.?\d*(?:e[-+]?\d+)?|\.\d+(?:e[-+]?\d+)?|inf|infinity|nan)$", re.IGNORECASE)

    def __init__(self, *args, **options):
        super().__init__(*args, **options)
        self._negative_number_matcher = self.NEGATIVE


def command_line(words):
    # a generated file names the command that made it, without --jobs, so
    # that it does not change with the number of processors
    kept = []
    skip = False
    for word in words:
        if skip:
            skip = False
        elif word == "--jobs":
            skip = True
        elif not word.startswith("--jobs="):
            kept.append(word)
    return shlex.join(kept)
