import math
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

# extra playback temperatures per process and supply, beside the written
# corners
UNFITTED = (-40.0, 0.0, 85.0, 150.0)
SUPPLY_TEMPERATURES = {
    ("tt", 1.2): (-40.0, 0.0, 40.0, 85.0, 115.0, 175.0),
    ("tt", 1.5): (-40.0, 0.0, 85.0, 150.0),
    ("ss", 1.08): UNFITTED,
    ("ss", 1.35): UNFITTED,
    ("ff", 1.32): UNFITTED,
    ("ff", 1.65): UNFITTED,
}


class SpecError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Point:
    process: str
    vdd: float
    temp: float
    corner: str | None

    @property
    def label(self):
        return f"{self.process} {number(self.vdd)} V {number(self.temp)} C"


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

    def compare(self, predicted_w, reference_w):
        if not (math.isfinite(predicted_w) and math.isfinite(reference_w)):
            raise ValueError(f"cannot compare {predicted_w!r} W with {reference_w!r} W")
        difference = predicted_w - reference_w
        if reference_w != 0:
            error_pct = difference / abs(reference_w) * 100
        else:
            error_pct = math.copysign(math.inf, difference) if difference else 0.0
        limit_w = self.state_limit_w(reference_w)
        return error_pct, limit_w, abs(difference) > limit_w


def number(value):
    return f"{value:.12g}"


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


# playback points and the range that view and rescale accept

def playback_points(written_corners, temperatures):
    names = [corner.name for corner in written_corners]
    if len(set(names)) != len(names):
        raise SpecError(f"a written corner is given twice: {', '.join(names)}")
    supplies = sorted({(corner.process, corner.vdd) for corner in written_corners})
    if not isinstance(temperatures, dict):
        if len(supplies) != 1:
            raise SpecError(f"written corners {', '.join(names)} do not share one process and supply")
        temperatures = {supplies[0]: temperatures}

    found = []
    for process, vdd in supplies:
        here = [Point(c.process, c.vdd, c.temp, c.name)
                for c in written_corners if (c.process, c.vdd) == (process, vdd)]
        extra = [temps for (where, supply), temps in temperatures.items()
                 if where == process and math.isclose(supply, vdd, abs_tol=1e-9)]
        if len(extra) != 1:
            raise SpecError(f"no extra temperatures are given for {process} at {number(vdd)} V")
        for temp in extra[0]:
            if not any(math.isclose(point.temp, temp, abs_tol=1e-9) for point in here):
                here.append(Point(process, vdd, float(temp), None))
        found += sorted(here, key=lambda point: point.temp)
    return found


def accepted_range(process):
    # a view is written only between played-back points, so the range spans
    # the temperatures that every supply plays back, and every corner of it
    # must be a playback point itself
    here = [point for point in playback_points(written_corners(), SUPPLY_TEMPERATURES) if point.process == process]
    if not here:
        raise SpecError(f"the playback has no point at process {process}")
    supplies = (min(point.vdd for point in here), max(point.vdd for point in here))
    spans = {}
    for point in here:
        low, high = spans.get(point.vdd, (point.temp, point.temp))
        spans[point.vdd] = (min(low, point.temp), max(high, point.temp))
    temps = (max(low for low, _ in spans.values()), min(high for _, high in spans.values()))
    missing = [f"{number(vdd)} V {number(temp)} C" for vdd in supplies for temp in temps
               if not any(math.isclose(point.vdd, vdd, abs_tol=1e-9) and math.isclose(point.temp, temp, abs_tol=1e-9)
                          for point in here)]
    if missing:
        places = missing[0] if len(missing) == 1 else ", ".join(missing[:-1]) + " and " + missing[-1]
        raise SpecError(f"the {process} playback has no point at {places}, "
                        f"a corner of its range {range_text(supplies, temps)}")
    return supplies, temps


def range_text(supplies, temps):
    return f"{number(supplies[0])} V to {number(supplies[1])} V and {number(temps[0])} C to {number(temps[1])} C"
