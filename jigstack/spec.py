import tomllib
from dataclasses import dataclass
from pathlib import Path

from jigstack import project

SIGNOFF = "signoff/jigstack.toml"
CORNER_FILE = "signoff/jigstack.limits.toml"
LIMITS = project.LIMITS

# a direct or flat run whose output sits further than this fraction of the
# supply from its rail has not reached the state it was set up for
RAIL_TOLERANCE = 0.1


class SpecError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Limits:
    state_error_pct: float
    state_error_floor_pw: float
    kit_median_error_pct: float
    fit_range_c: tuple[float, float]
    extrapolation_c: tuple[float, ...]
    cells: tuple[str, ...]

    def state_limit_w(self, reference_w):
        return max(abs(reference_w) * self.state_error_pct / 100, self.state_error_floor_pw * 1e-12)

    def is_extrapolation(self, temp):
        low, high = self.fit_range_c
        return not low <= temp <= high


def _load(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: not read: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: {error}") from None


# float() and tuple() would quietly take a boolean, a string or a number where a
# number or a list was meant, so each entry is checked for its type first

def _number(value, key):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TypeError(f"{key} = {value!r} is not a number")
    return float(value)


def _numbers(value, key):
    if not isinstance(value, list):
        raise TypeError(f"{key} = {value!r} is not a list")
    return tuple(_number(item, key) for item in value)


def _text(value, key):
    if not isinstance(value, str):
        raise TypeError(f"{key} = {value!r} is not a string")
    return value


def _names(value, key):
    if not isinstance(value, list):
        raise TypeError(f"{key} = {value!r} is not a list")
    names = tuple(_text(item, key) for item in value)
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"{key} lists {', '.join(repeated)} more than once")
    return names


def _tables(value, key):
    if not isinstance(value, list) or not all(isinstance(item, dict) for item in value):
        raise TypeError(f"{key} is not an array of tables")
    return value


def limits(path=None):
    path = project.path(LIMITS, path)
    table = _load(path)
    try:
        fit_range = _numbers(table["fit_range_c"], "fit_range_c")
        if len(fit_range) != 2:
            raise ValueError(f"fit_range_c = {list(fit_range)} is not a pair")
        return Limits(
            state_error_pct=_number(table["state_error_pct"], "state_error_pct"),
            state_error_floor_pw=_number(table["state_error_floor_pw"], "state_error_floor_pw"),
            kit_median_error_pct=_number(table["kit_median_error_pct"], "kit_median_error_pct"),
            fit_range_c=fit_range,
            extrapolation_c=_numbers(table["extrapolation_c"], "extrapolation_c"),
            cells=_names(table["cells"], "cells"),
        )
    except (KeyError, TypeError, ValueError) as error:
        raise SpecError(f"{path}: bad or missing entry {error}") from None


def corners(path=None):
    path = project.path(CORNER_FILE, path)
    table = _load(path)
    try:
        return [Corner(_text(c["name"], "name"), _text(c["process"], "process"), _number(c["vdd"], "vdd"),
                       _number(c["temp"], "temp")) for c in _tables(table["corner"], "corner")]
    except (KeyError, TypeError, ValueError) as error:
        raise SpecError(f"{path}: bad or missing corner entry {error}") from None


def corner(name, path=None):
    path = project.path(CORNER_FILE, path)
    for entry in corners(path):
        if entry.name == name:
            return entry
    raise SpecError(f"{path}: no corner {name}")


# written library, from the sign-off configuration

def written_cells(path=None):
    path = project.path(SIGNOFF, path)
    table = _load(path)
    try:
        library = table["library"]
        if not isinstance(library, dict):
            raise TypeError("library is not a table")
        cells = _names(library["cells"], "cells")
    except (KeyError, TypeError, ValueError) as error:
        raise SpecError(f"{path}: bad or missing [library] entry {error}") from None
    if not cells:
        raise SpecError(f"{path}: [library] cells is empty")
    return cells


def written_corners(path=None, corner_file=None):
    path = project.path(SIGNOFF, path)
    corner_file = project.path(CORNER_FILE, corner_file)
    table = _load(path)
    try:
        entries = _tables(table.get("corner", []), "corner")
        names = [_text(entry["name"], "name") for entry in entries if "lib" in entry]
    except (KeyError, TypeError) as error:
        raise SpecError(f"{path}: bad or missing corner entry {error}") from None
    if not names:
        raise SpecError(f"{path}: no corner has a lib")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise SpecError(f"{path}: corners {', '.join(repeated)} have a lib more than once")

    known = {entry.name: entry for entry in corners(corner_file)}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise SpecError(f"{path}: corners {', '.join(unknown)} have a lib but are no corner of {corner_file}")
    return [known[name] for name in names]
