import argparse
import math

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
