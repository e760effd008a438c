import sys


def main(argv=None):
    # the command's modules are imported inside the handler, so that a Ctrl-C
    # while numpy or the kit loads ends as one does later, and the pools have
    # killed their ngspice runs by the time it arrives here
    try:
        from jigstack import commands

        return commands.dispatch(argv)
    except KeyboardInterrupt:
        print("jigstack: interrupted", file=sys.stderr)
        return 130


if __name__ == "__main__":
    sys.exit(main())
