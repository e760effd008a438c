import argparse
import math
import re
import shlex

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


def add_run_options(parser):
    parser.add_argument("--models", metavar="DIR",
                        help="folder of the model files sg13g2_lv_PROCESS.json (default: models in the project "
                             "folder)")
    parser.add_argument("--build", metavar="DIR",
                        help="folder of the ngspice result cache and run folders (default: build in the project "
                             "folder)")
    parser.add_argument("--jobs", type=count("jobs"), metavar="N", help="ngspice runs at once (default: one per "
                                                                         "processor)")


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
