import contextlib
from pathlib import Path

LIMITS = "spec/leakage_limits.toml"

# make venv installs the package editable, so the project folder is the one
# above the package
INSTALLED = Path(__file__).resolve().parent.parent

_given = None


class ProjectError(Exception):
    pass


def folder():
    if _given is not None:
        return _given
    if not (INSTALLED / LIMITS).is_file():
        raise ProjectError(f"{INSTALLED}, the folder above the installed jigstack package, holds no {LIMITS}; "
                           f"give the project folder with --project DIR")
    return INSTALLED


def path(relative, given=None):
    if given is not None:
        return Path(given)
    return folder() / relative


@contextlib.contextmanager
def chosen(given):
    global _given
    before = _given
    if given is not None and not (Path(given) / LIMITS).is_file():
        raise ProjectError(f"--project {given}: the folder holds no {LIMITS}")
    _given = None if given is None else Path(given).absolute()
    try:
        yield _given
    finally:
        _given = before
