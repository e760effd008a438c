import tomllib
from dataclasses import dataclass
from pathlib import Path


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
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: {error}") from None


def limits(path="spec/leakage_limits.toml"):
    table = _load(path)
    try:
        low, high = table["fit_range_c"]
        return Limits(
            state_error_pct=float(table["state_error_pct"]),
            state_error_floor_pw=float(table["state_error_floor_pw"]),
            kit_median_error_pct=float(table["kit_median_error_pct"]),
            fit_range_c=(float(low), float(high)),
            extrapolation_c=tuple(float(t) for t in table["extrapolation_c"]),
            cells=tuple(table["cells"]),
        )
    except (KeyError, TypeError, ValueError) as error:
        raise SpecError(f"{path}: bad or missing entry {error}") from None


def corners(path="signoff/jigstack.limits.toml"):
    table = _load(path)
    try:
        return [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"])) for c in table["corner"]]
    except (KeyError, TypeError, ValueError) as error:
        raise SpecError(f"{path}: bad or missing corner entry {error}") from None


def corner(name, path="signoff/jigstack.limits.toml"):
    for entry in corners(path):
        if entry.name == name:
            return entry
    raise SpecError(f"{path}: no corner {name}")
