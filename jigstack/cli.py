import sys


def main(argv=None):
    # import the command's modules inside the handler, so that a Ctrl-C while
    # numpy or the kit loads ends like any other, with one line and status 130;
    # the pools have killed their ngspice runs by the time it gets here
    try:
        from jigstack import commands

        return commands.dispatch(argv)
    except KeyboardInterrupt:
        print("jigstack: interrupted", file=sys.stderr)
        return 130


if __name__ == "__main__":
    sys.exit(main())
