import itertools
import json
from dataclasses import dataclass, fields

import numpy as np

from jigstack import project
from jigstack.kit import Geometry

MODELS = "models"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
T0 = 298.15
PHI = 0.8
VTH_VDS = 0.05

# scaled bias and temperature variables of the polynomial terms
VGS_RANGE = (-0.35, 0.6)
VDS_RANGE = (0.01, 1.8)
VSB_RANGE = (0.0, 1.65)
CHANNEL_DEGREE = 4
TERM_TEMPERATURE_DEGREE = 3

# the channel correction and the junction tables are quadratic in u, with a
# cubic that acts only below a knot; the leave-top-out run chose the knots
CHANNEL_KNOT_C = {"sg13_lv_nmos": 35.0, "sg13_lv_pmos": 45.0}
JUNCTION_KNOT_C = 25.0


def kelvin(temp_c):
    return np.asarray(temp_c, dtype=float) + 273.15


def thermal_voltage(temp_c):
    return BOLTZMANN * kelvin(temp_c) / CHARGE


def temperature_variable(temp_c):
    return 4.0 * (T0 / kelvin(temp_c) - 1.0)


def scaled(value, bounds):
    low, high = bounds
    return (np.clip(value, low, high) - 0.5 * (low + high)) / (0.5 * (high - low))


def legendre(x, degree):
    # P0 .. P(degree) by Bonnet's recursion
    values = [np.ones_like(x), x]
    for k in range(1, degree):
        values.append(((2 * k + 1) * x * values[k] - k * values[k - 1]) / (k + 1))
    return values[: degree + 1]


def channel_exponents():
    return [e for e in itertools.product(range(CHANNEL_DEGREE + 1), repeat=3) if sum(e) <= CHANNEL_DEGREE]


CHANNEL_EXPONENTS = channel_exponents()


def temperature_basis(temp_c, shape, degree=TERM_TEMPERATURE_DEGREE, knot_c=None):
    # powers of u, or with a knot 1, u, u^2 and the cold-side cubic
    # (u - u_knot)^3 above u_knot, which takes the bend of the cold end so
    # that the hot end extrapolates as a quadratic in u
    u = np.broadcast_to(temperature_variable(temp_c), shape)
    if knot_c is None:
        return [u**power for power in range(degree + 1)]
    cold = np.maximum(u - temperature_variable(knot_c), 0.0)
    return [np.ones(shape), u, u * u, cold**3][: degree + 1]


def channel_basis(vgs, vds, vsb, temp_c, knot_c=None):
    # products of Legendre polynomials of the scaled biases and temperature,
    # which keep the least-squares columns near orthogonal over the sweep box
    x = scaled(vgs, VGS_RANGE)
    y = scaled(vds, VDS_RANGE)
    z = scaled(vsb, VSB_RANGE)
    shape = np.broadcast(x, y, z, np.asarray(temp_c, dtype=float)).shape
    polynomials = [legendre(np.broadcast_to(value, shape), CHANNEL_DEGREE) for value in (x, y, z)]
    temperature = temperature_basis(temp_c, shape, knot_c=knot_c)
    columns = []
    for i, j, k in channel_exponents():
        product = polynomials[0][i] * polynomials[1][j] * polynomials[2][k]
        columns += [product * t for t in temperature]
    return np.stack(columns, axis=-1)


EXPONENT_COLUMNS = tuple(np.array(column) for column in zip(*CHANNEL_EXPONENTS))


def bias_products(vgs, vds, vsb):
    # the products of the Legendre polynomials of the scaled biases, one
    # column per exponent triple on the last axis, each formed as
    # (P_i(x) P_j(y)) P_k(z)
    x = scaled(vgs, VGS_RANGE)
    y = scaled(vds, VDS_RANGE)
    z = scaled(vsb, VSB_RANGE)
    shape = np.broadcast_shapes(x.shape, y.shape, z.shape)
    polynomials = np.stack(legendre(np.stack([np.broadcast_to(value, shape) for value in (x, y, z)], axis=-1),
                                    CHANNEL_DEGREE), axis=-1)
    first, second, third = EXPONENT_COLUMNS
    return polynomials[..., 0, first] * polynomials[..., 1, second] * polynomials[..., 2, third]


def temperature_sum(temperature, weights):
    total = temperature[0] * weights[0]
    for function, weight in zip(temperature[1:], weights[1:]):
        total = total + function * weight
    return total


def channel_correction(vgs, vds, vsb, temp_c, coefficients, knot_c=None):
    # channel_basis(...) @ coefficients without the column matrix. The columns
    # run bias product-major and temperature function-minor, so each bias
    # product meets one row of the coefficient block.
    products = bias_products(vgs, vds, vsb)
    shape = products.shape[:-1]
    block = np.asarray(coefficients, dtype=float).reshape(len(CHANNEL_EXPONENTS), -1)
    weights = (block.T @ products.reshape(-1, len(CHANNEL_EXPONENTS)).T).reshape((-1,) + shape)
    temp = np.asarray(temp_c, dtype=float)
    return temperature_sum(temperature_basis(temp, temp.shape, knot_c=knot_c), weights)


def distinct(values):
    # a broadcast view is cut to one element along each axis that repeats
    # it, so that work on it is done once per distinct value and broadcast
    values = np.asarray(values, dtype=float)
    if values.ndim == 0:
        return values
    cut = tuple(slice(0, 1) if stride == 0 and size > 1 else slice(None)
                for stride, size in zip(values.strides, values.shape))
    return values[cut]


class Grid:
    # the axes of a rectilinear grid, each coordinate held at the ends of its
    # axis, and the flat offsets of the corners of a cell, first axis slowest

    def __init__(self, axes):
        self.axes = [np.asarray(axis, dtype=float) for axis in axes]
        self.spans = [np.diff(axis) for axis in self.axes]
        self.strides = []
        stride = 1
        for axis in reversed(self.axes):
            self.strides.insert(0, stride)
            stride *= len(axis)
        self.size = stride
        steps = np.zeros(1, dtype=np.intp)
        for axis, stride in zip(self.axes, self.strides):
            steps = (steps[:, None] + np.array([0, stride if len(axis) > 1 else 0])).ravel()
        self.steps = steps

    def ends(self, number, point, shape):
        # the flat offset of the lower end along one axis, and the weights of
        # both ends
        axis = self.axes[number]
        if len(axis) == 1:
            ends = np.array([1.0, 0.0]).reshape((2,) + (1,) * len(shape))
            return np.zeros(np.shape(point), dtype=np.intp), np.broadcast_to(ends, (2,) + shape)
        x = np.clip(point, axis[0], axis[-1])
        low = np.minimum(np.searchsorted(axis, x, side="right") - 1, len(axis) - 2)
        fraction = (x - axis.take(low)) / self.spans[number].take(low)
        pair = np.empty((2,) + shape)
        pair[0] = 1.0 - fraction
        pair[1] = fraction
        return low * self.strides[number], pair

    def interpolate(self, flat, base, pairs, shape):
        # a corner's weight is the product of its ends' weights in axis
        # order, and the corners are summed one after another from zero
        weights = pairs[0]
        for pair in pairs[1:]:
            weights = (weights[:, None] * pair[None]).reshape((-1,) + shape)
        offsets = base + self.steps.reshape((-1,) + (1,) * len(shape))
        values = flat.take(offsets, axis=0)
        terms = weights.reshape(weights.shape + (1,) * (values.ndim - weights.ndim)) * values
        total = terms[0] + 0.0
        for term in terms[1:]:
            total += term
        return total


def grid_interpolate(axes, values, points):
    # multilinear on a rectilinear grid; values may carry trailing axes,
    # which are interpolated alike
    values = np.asarray(values, dtype=float)
    points = [np.asarray(p, dtype=float) for p in points]
    shape = np.broadcast_shapes(*(p.shape for p in points))
    grid = Grid(axes)
    base = 0
    pairs = []
    for number, point in enumerate(points):
        offset, pair = grid.ends(number, point, shape)
        base = base + offset
        pairs.append(pair)
    return grid.interpolate(values.reshape((-1,) + values.shape[len(axes):]), base, pairs, shape)


@dataclass
class Usable:
    # the usable gate interval of the channel sweep on each (vsb, vds) grid
    # line at each fitted temperature; a line without a usable point takes the
    # interval of the nearest line that has one

    temperature_c: np.ndarray
    vsb: np.ndarray
    vds: np.ndarray
    low: np.ndarray
    high: np.ndarray

    def __post_init__(self):
        axes = [np.asarray(a, dtype=float) for a in (self.temperature_c, self.vsb, self.vds)]
        self.temperature_c, self.vsb, self.vds = axes
        self.low = np.asarray(self.low, dtype=float)
        self.high = np.asarray(self.high, dtype=float)
        shape = tuple(len(a) for a in axes)
        for axis in axes:
            if axis.ndim != 1 or len(axis) == 0 or not np.isfinite(axis).all() or (np.diff(axis) <= 0).any():
                raise ValueError(f"usable gate interval axis is not rising: {axis.tolist()}")
        if self.low.shape != shape or self.high.shape != shape:
            raise ValueError(f"usable gate interval of shape {self.low.shape} and {self.high.shape} on a grid of {shape}")
        if not (np.isfinite(self.low).all() and np.isfinite(self.high).all() and (self.low <= self.high).all()):
            raise ValueError("usable gate interval is not finite or has its low end above its high end")

    @classmethod
    def from_mask(cls, temperature_c, vsb, vds, vgs, mask):
        # mask has the axes (temperature, vsb, vds, vgs)
        vgs = np.asarray(vgs, dtype=float)
        grid_vsb, grid_vds = np.meshgrid(vsb, vds, indexing="ij")
        low = np.empty(mask.shape[:3])
        high = np.empty(mask.shape[:3])
        for t in range(mask.shape[0]):
            found = mask[t].any(axis=-1)
            if not found.any():
                raise ValueError(f"no usable channel point at {temperature_c[t]:g} C")
            lows = np.where(mask[t], vgs, np.inf).min(axis=-1)
            highs = np.where(mask[t], vgs, -np.inf).max(axis=-1)
            distance = np.hypot(grid_vsb[..., None, None] - grid_vsb[found], grid_vds[..., None, None] - grid_vds[found])
            nearest = np.argmin(distance.reshape(distance.shape[:2] + (-1,)), axis=-1)
            low[t] = np.where(found, lows, lows[found][nearest])
            high[t] = np.where(found, highs, highs[found][nearest])
        return cls(np.asarray(temperature_c, dtype=float), np.asarray(vsb, dtype=float), np.asarray(vds, dtype=float),
                   low, high)

    def interval(self, vds, vsb, temp_c):
        axes = (self.temperature_c, self.vsb, self.vds)
        bounds = grid_interpolate(axes, np.stack([self.low, self.high], axis=-1), (temp_c, vsb, vds))
        return bounds[..., 0], bounds[..., 1]

    def to_json(self):
        return {
            "temperature_c": list(map(float, self.temperature_c)),
            "vsb": list(map(float, self.vsb)),
            "vds": list(map(float, self.vds)),
            "low": self.low.tolist(),
            "high": self.high.tolist(),
        }

    @classmethod
    def from_json(cls, data):
        if not isinstance(data, dict):
            raise ValueError("no usable gate intervals of the channel correction")
        return cls(*(np.array(data[name], dtype=float) for name in ("temperature_c", "vsb", "vds", "low", "high")))


@dataclass
class Share:
    # the drain's part of the bare junction current of the device at each
    # fitted temperature and term voltage, read from PSP's own junction
    # currents; interpolated on that grid and held at the ends of both axes

    temperature_c: np.ndarray
    voltage: np.ndarray
    drain: np.ndarray

    def __post_init__(self):
        axes = [np.asarray(a, dtype=float) for a in (self.temperature_c, self.voltage)]
        self.temperature_c, self.voltage = axes
        self.drain = np.asarray(self.drain, dtype=float)
        for axis in axes:
            if axis.ndim != 1 or len(axis) == 0 or not np.isfinite(axis).all() or (np.diff(axis) <= 0).any():
                raise ValueError(f"drain share axis is not rising: {axis.tolist()}")
        shape = (len(self.temperature_c), len(self.voltage))
        if self.drain.shape != shape:
            raise ValueError(f"drain share of shape {self.drain.shape} on a grid of {shape}")
        if not (np.isfinite(self.drain).all() and (self.drain > 0).all() and (self.drain < 1).all()):
            raise ValueError("drain share is not a number between 0 and 1 at every grid point")

    @classmethod
    def fit(cls, temps, voltage, drain, source):
        # one point per temperature and voltage, each diffusion's reverse
        # current positive
        temps, voltage, drain, source = (np.asarray(a, dtype=float) for a in (temps, voltage, drain, source))
        temperature_axis = np.unique(temps)
        voltage_axis = np.unique(voltage)
        shape = (len(temperature_axis), len(voltage_axis))
        if temps.size != shape[0] * shape[1]:
            raise ValueError(f"{temps.size} junction points where the grid of {shape} needs one at each node")
        share = np.full(shape, np.nan)
        for temp, volts, d, s in zip(temps, voltage, drain, source):
            if not (np.isfinite(d) and np.isfinite(s) and d > 0 and s > 0):
                raise ValueError(f"junction currents {d!r} A at the drain and {s!r} A at the source at {temp:g} C "
                                 f"and {volts:g} V are not both positive")
            share[np.searchsorted(temperature_axis, temp), np.searchsorted(voltage_axis, volts)] = d / (d + s)
        if np.isnan(share).any():
            t, v = np.argwhere(np.isnan(share))[0]
            raise ValueError(f"no junction point at {temperature_axis[t]:g} C and {voltage_axis[v]:g} V")
        return cls(temperature_axis, voltage_axis, share)

    def __call__(self, reverse, temp_c):
        return grid_interpolate((self.temperature_c, self.voltage), self.drain, (temp_c, reverse))

    def to_json(self):
        return {
            "temperature_c": list(map(float, self.temperature_c)),
            "voltage": list(map(float, self.voltage)),
            "drain": self.drain.tolist(),
        }

    @classmethod
    def from_json(cls, data):
        if not isinstance(data, dict):
            raise ValueError("no drain share of the bare junction")
        return cls(*(np.array(data[name], dtype=float) for name in ("temperature_c", "voltage", "drain")))


def node_values(filled, spans, known, complete, lowest_c, knot_c, levels):
    # ln I and its slope at every node for each temperature, of one table or
    # of tables stacked on a leading axis; below the lowest fitted
    # temperature a table is held at that temperature
    if lowest_c is not None:
        levels = np.maximum(levels, lowest_c)
    powers = temperature_basis(levels, levels.shape, TERM_TEMPERATURE_DEGREE, knot_c)
    logs = sum(power[:, None] * filled[..., None, :, k] for k, power in enumerate(powers))
    slope = np.zeros_like(logs)
    slope[..., :-1] = (logs[..., 1:] - logs[..., :-1]) / spans
    ends = None if complete else np.where(known[..., None, :], np.exp(logs), 0.0)
    return logs, slope, ends


def interpolate_nodes(nodes, spans, logs, slope, ends, paired, place, pair, magnitude):
    # ln I log-linear between resolved nodes and I linear next to a zero node,
    # scaled toward zero volts below the first node and continued along the
    # last interval above the last; place and pair are the offsets of each
    # point's row in logs and in paired, and ends is None when every node is
    # resolved
    x = np.maximum(magnitude, nodes[0])
    index = np.minimum(np.searchsorted(nodes, x, side="right") - 1, len(nodes) - 2)
    place = place + index
    offset = x - nodes.take(index)
    value = logs.take(place) + offset * slope.take(place)
    if ends is None:
        value = np.exp(value)
    else:
        fraction = offset / spans.take(index)
        linear = (1 - fraction) * ends.take(place) + fraction * ends.take(place + 1)
        resolved = paired.take(pair + index)
        value = np.where(resolved, np.exp(np.where(resolved, value, 0.0)), np.maximum(linear, 0.0))
    return value * np.minimum(np.maximum(magnitude / nodes[0], 0.0), 1.0)


@dataclass
class Table:
    # ln I at each voltage node is a polynomial in the temperature variable;
    # a row of NaN marks a node where the term is not resolved from the
    # others, and counts as zero current

    voltage: np.ndarray
    coefficients: np.ndarray
    lowest_c: float = None
    knot_c: float = None

    @classmethod
    def fit(cls, voltage, temps, current, floor=None, degree=TERM_TEMPERATURE_DEGREE, least=1, ceiling=None,
            knot_c=None):
        nodes = np.unique(voltage)
        rows = []
        for node in nodes:
            pick = voltage == node
            limit = 0.0 if floor is None else floor[pick]
            resolved = current[pick] > limit
            values = current[pick][resolved]
            row = np.full(TERM_TEMPERATURE_DEGREE + 1, np.nan)

            # a node resolved at fewer temperatures gets a lower degree
            used = min(degree, len(values) - 1)
            if len(values) >= least:
                basis = np.stack(temperature_basis(temps[pick][resolved], values.shape, used, knot_c), axis=-1)
                coefficients, *_ = np.linalg.lstsq(basis, np.log(values), rcond=None)
                row[: used + 1] = coefficients
                row[used + 1 :] = 0.0

            # a node whose fit overshoots the ceiling where it was hidden is dropped
            if ceiling is not None and not np.isnan(row[0]):
                hidden = ~resolved
                if np.any(hidden):
                    hidden_basis = temperature_basis(temps[pick][hidden], (hidden.sum(),), TERM_TEMPERATURE_DEGREE,
                                                     knot_c)
                    powers = np.stack(hidden_basis, axis=-1)
                    if np.any(np.exp(powers @ row) > ceiling[pick][hidden]):
                        row[:] = np.nan
            rows.append(row)
        return cls(nodes, np.array(rows), float(np.min(temps)), knot_c)

    def __post_init__(self):
        voltage = np.asarray(self.voltage, dtype=float)
        shape = np.shape(self.coefficients)
        if voltage.ndim != 1 or len(voltage) < 2:
            raise ValueError(f"table has {voltage.size} voltage nodes where two or more are needed")
        if shape != (len(voltage), TERM_TEMPERATURE_DEGREE + 1):
            raise ValueError(f"table of {len(voltage)} voltage nodes has coefficients of shape {shape}")

        # evaluation below the first node scales toward zero volts by that node
        if not (np.isfinite(voltage).all() and voltage[0] > 0 and (np.diff(voltage) > 0).all()):
            raise ValueError(f"table voltage nodes are not positive and rising: {voltage.tolist()}")
        empty = np.isnan(self.coefficients).all(axis=1)
        if not np.isfinite(self.coefficients[~empty]).all():
            raise ValueError("table row mixes numbers with NaN or infinity")

        self.known = ~np.isnan(self.coefficients[:, 0])
        self.paired = self.known[:-1] & self.known[1:]
        self.filled = np.nan_to_num(self.coefficients, nan=0.0)
        self.spans = np.diff(voltage)
        self.complete = bool(self.paired.all())

    def at(self, levels):
        return node_values(self.filled, self.spans, self.known, self.complete, self.lowest_c, self.knot_c, levels)

    def __call__(self, magnitude, temp_c):
        # the node values are computed for each distinct temperature, which
        # are few once a broadcast temperature is cut to its distinct values
        magnitude = np.asarray(magnitude, dtype=float)
        temp = distinct(temp_c)
        if temp.size > len(self.voltage):
            levels, row = np.unique(temp, return_inverse=True)
        else:
            levels, row = temp.ravel(), np.arange(temp.size)
        value = interpolate_nodes(self.voltage, self.spans, *self.at(levels), self.paired,
                                  row.reshape(temp.shape) * len(self.voltage), 0, magnitude)
        shape = np.broadcast_shapes(value.shape, np.shape(temp_c))
        return value if value.shape == shape else np.broadcast_to(value, shape).copy()

    def to_json(self):
        rows = [None if np.isnan(row[0]) else list(map(float, row)) for row in self.coefficients]
        return {"voltage": list(map(float, self.voltage)), "lowest_c": self.lowest_c, "knot_c": self.knot_c,
                "coefficients": rows}

    @classmethod
    def from_json(cls, data):
        width = TERM_TEMPERATURE_DEGREE + 1
        rows = [np.full(width, np.nan) if row is None else np.array(row, dtype=float) for row in data["coefficients"]]
        return cls(np.array(data["voltage"], dtype=float), np.array(rows), data["lowest_c"], data["knot_c"])


def threshold_terms(threshold, temp_c):
    # the threshold at zero body bias and the body term's slope in vsb, which
    # depend on temperature alone
    dt = kelvin(temp_c) - T0
    return threshold.vth0 - threshold.kappa * dt - threshold.kappa2 * dt * dt, threshold.k3 * dt


def threshold_voltage(threshold, eta, terms, vsb, vds):
    base, body_slope = terms
    body = threshold.k1 * (np.sqrt(PHI + np.maximum(vsb, 0.0)) - np.sqrt(PHI)) - threshold.k2 * vsb + body_slope * vsb
    return base + body - eta * (vds - VTH_VDS)


def core_terms(core, log_size, temp_c):
    # thermal voltage, its product with the slope factor and the log of the
    # current prefactor, which depend on temperature alone
    vt = thermal_voltage(temp_c)
    slope = core.n0 + core.n1 * (kelvin(temp_c) - T0)
    return vt, slope * vt, core.log_io + log_size + core.m * np.log(kelvin(temp_c) / T0)


def log_current(terms, vgs, vth, vds):
    vt, scale, prefix = terms
    x = (vgs - vth) / scale

    # ln of the softplus runs into its asymptote x / 2 far below threshold,
    # where the softplus itself underflows
    half = x / 2.0
    held = np.maximum(half, -30.0)
    smooth = np.log(np.logaddexp(0.0, held)) + (half - held)
    return prefix + 2.0 * smooth + np.log(-np.expm1(-np.maximum(vds, 1e-12) / vt))


@dataclass
class Threshold:
    vth0: float
    kappa: float
    k1: float
    k2: float
    k3: float
    kappa2: float = 0.0


@dataclass
class Core:
    log_io: float
    m: float
    eta: float
    n0: float
    n1: float


@dataclass
class Device:
    geometry: Geometry
    threshold: Threshold
    core: Core
    channel: np.ndarray
    gate_on: Table
    edge: Table
    diode: Table
    gidl: Table
    drain_share: Share
    usable: Usable = None
    removed: dict = None
    channel_knot_c: float = None

    # threshold and subthreshold law

    def vth(self, vsb, vds, temp_c):
        return threshold_voltage(self.threshold, self.core.eta, threshold_terms(self.threshold, temp_c), vsb, vds)

    def slope(self, temp_c):
        return self.core.n0 + self.core.n1 * (kelvin(temp_c) - T0)

    def log_core(self, vgs, vds, vsb, temp_c):
        terms = core_terms(self.core, np.log(self.geometry.w / self.geometry.l), temp_c)
        return log_current(terms, vgs, self.vth(vsb, vds, temp_c), vds)

    def log_channel(self, vgs, vds, vsb, temp_c):
        # the correction is frozen above threshold and held to the usable
        # points of its sweep, so that an on device stays monotonic and no
        # bias or temperature reaches a polynomial without data
        held_vds = np.clip(vds, *VDS_RANGE)
        held_vsb = np.clip(vsb, *VSB_RANGE)
        gate = np.minimum(vgs, self.vth(held_vsb, held_vds, temp_c))
        temp = temp_c
        if self.usable is not None:
            low, high = self.usable.interval(held_vds, held_vsb, temp_c)
            gate = np.clip(gate, low, high)
            temp = np.maximum(temp_c, self.usable.temperature_c[0])
        correction = channel_correction(gate, held_vds, held_vsb, temp, self.channel, self.channel_knot_c)
        return self.log_core(vgs, vds, vsb, temp_c) + correction

    def channel_current(self, vgs, vds, vsb, temp_c):
        # drain to source, symmetric in the two diffusions
        vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(v, dtype=float) for v in (vgs, vds, vsb)))
        forward = vds >= 0
        gate = np.where(forward, vgs, vgs - vds)
        drain = np.abs(vds)
        body = np.where(forward, vsb, vsb + vds)
        current = np.exp(self.log_channel(gate, drain, body, temp_c))
        return np.where(forward, current, -current)

    # gate, edge and junction terms

    def gate_side(self, voltage, temp_c):
        # current from the gate into one diffusion; negative voltage is the edge
        voltage = np.asarray(voltage, dtype=float)
        on = self.gate_on(voltage, temp_c)
        edge = self.edge(-voltage, temp_c)
        return np.where(voltage >= 0, on, -edge)

    def bare_diode(self, reverse, temp_c, drain=True):
        # one diffusion's part of the device's bare junction, the drain's
        # measured share or the rest
        reverse = np.asarray(reverse, dtype=float)
        share = self.drain_share(reverse, temp_c)
        total = np.where(reverse > 0, self.diode(reverse, temp_c), 0.0)
        return total * np.where(drain, share, 1.0 - share)

    def junction_current(self, reverse, gate_to_diffusion, temp_c, drain=True):
        # diffusion to bulk: the bare diode, and band-to-band tunnelling
        # where the gate sits below the diffusion
        reverse = np.asarray(reverse, dtype=float)
        drop = np.minimum(reverse, -np.asarray(gate_to_diffusion, dtype=float))
        tunnelling = np.where(drop > 0, self.gidl(drop, temp_c), 0.0)
        return self.bare_diode(reverse, temp_c, drain) + tunnelling

    # terminal currents

    def currents(self, vd, vg, vs, vb, temp_c):
        sign = float(self.geometry.sign)
        vd, vg, vs, vb = (sign * np.asarray(v, dtype=float) for v in (vd, vg, vs, vb))
        shape = np.broadcast_shapes(vd.shape, vg.shape, vs.shape, vb.shape, np.shape(temp_c))
        vd, vg, vs, vb = (np.broadcast_to(v, shape) for v in (vd, vg, vs, vb))
        temp_c = distinct(temp_c)
        channel = self.channel_current(vg - vs, vd - vs, vs - vb, temp_c)

        # both diffusions in one call of each term
        overlap = np.stack(np.broadcast_arrays(vg - vd, vg - vs))
        reverse = np.stack(np.broadcast_arrays(vd - vb, vs - vb))
        side = np.array([True, False]).reshape((2,) + (1,) * (overlap.ndim - 1))
        gate_drain, gate_source = self.gate_side(overlap, temp_c)
        junction_drain, junction_source = self.junction_current(reverse, overlap, temp_c, side)
        drain = channel - gate_drain + junction_drain
        source = -channel - gate_source + junction_source
        gate = gate_drain + gate_source
        bulk = -(junction_drain + junction_source)
        return tuple(sign * current for current in (drain, gate, source, bulk))

    # model file

    def to_json(self):
        geometry = self.geometry
        return {
            "key": geometry.key,
            "model": geometry.model,
            "w": geometry.w,
            "l": geometry.l,
            "ng": geometry.ng,
            "ad": geometry.ad,
            "as": geometry.as_,
            "threshold": vars(self.threshold),
            "core": vars(self.core),
            "channel": list(map(float, self.channel)),
            "gate_on": self.gate_on.to_json(),
            "edge": self.edge.to_json(),
            "diode": self.diode.to_json(),
            "gidl": self.gidl.to_json(),
            "drain_share": self.drain_share.to_json(),
            "usable_vgs": None if self.usable is None else self.usable.to_json(),
            "removed": self.removed,
            "channel_knot_c": self.channel_knot_c,
        }

    @classmethod
    def from_json(cls, data):
        geometry = Geometry(data["model"], data["w"], data["l"], data["ng"], data["ad"], data["as"])
        if geometry.key != data["key"]:
            raise ValueError(f"{data['key']}: its model, w, l and ng give the key {geometry.key}")
        names = {field.name for field in fields(Threshold)}
        if set(data["threshold"]) != names:
            raise ValueError(f"{data['key']}: threshold parameters {sorted(data['threshold'])}, not {sorted(names)}")
        return cls(
            geometry=geometry,
            threshold=Threshold(**data["threshold"]),
            core=Core(**data["core"]),
            channel=np.array(data["channel"]),
            gate_on=Table.from_json(data["gate_on"]),
            edge=Table.from_json(data["edge"]),
            diode=Table.from_json(data["diode"]),
            gidl=Table.from_json(data["gidl"]),
            drain_share=Share.from_json(data["drain_share"]),
            usable=Usable.from_json(data["usable_vgs"]),
            removed=data["removed"],
            channel_knot_c=None if data["channel_knot_c"] is None else float(data["channel_knot_c"]),
        )


TERMS = ("gate_on", "edge", "diode", "gidl")
BANK_PART = 2048


@dataclass
class _Body:
    k1: np.ndarray
    k2: np.ndarray


def family(device):
    # the axes of the device's tables and grids; devices of one family can
    # share a bank
    usable = device.usable
    grids = [] if usable is None else [usable.temperature_c, usable.vsb, usable.vds]
    grids += [device.drain_share.temperature_c, device.drain_share.voltage]
    tables = [getattr(device, name) for name in TERMS]
    return (usable is None, *((np.asarray(table.voltage, dtype=float).tobytes(), table.lowest_c, table.knot_c)
                              for table in tables),
            *(np.asarray(axis, dtype=float).tobytes() for axis in grids))


class Bank:
    # devices of one family evaluated side by side, each point naming its
    # device. What depends on the device and temperature alone is computed
    # once at the temperatures of the batch, and every point then takes the
    # same floating-point steps as in Device.currents.

    def __init__(self, devices, temps):
        self.devices = list(devices)
        self.temps = np.asarray(temps, dtype=float)
        first = self.devices[0]
        if any(family(device) != family(first) for device in self.devices):
            raise ValueError("a bank holds devices with different table or grid axes")
        self.sign = np.array([float(device.geometry.sign) for device in self.devices])
        self.k1 = np.array([device.threshold.k1 for device in self.devices])
        self.k2 = np.array([device.threshold.k2 for device in self.devices])
        self.eta = np.array([device.core.eta for device in self.devices])
        self.blocks = [np.asarray(device.channel, dtype=float).reshape(len(CHANNEL_EXPONENTS), -1)
                       for device in self.devices]
        self.usable = None
        if first.usable is not None:
            grid = Grid((first.usable.temperature_c, first.usable.vsb, first.usable.vds))
            intervals = np.stack([np.stack([device.usable.low, device.usable.high], axis=-1)
                                  for device in self.devices])
            self.usable = (grid, intervals.reshape(-1, 2), grid.ends(0, self.temps, self.temps.shape))
        grid = Grid((first.drain_share.temperature_c, first.drain_share.voltage))
        shares = np.stack([device.drain_share.drain for device in self.devices])
        self.share = (grid, shares.ravel(), grid.ends(0, self.temps, self.temps.shape))
        self.tables = {}
        for name in TERMS:
            tables = [getattr(device, name) for device in self.devices]
            self.tables[name] = (tables[0], np.stack([table.filled for table in tables]),
                                 np.stack([table.known for table in tables]), all(table.complete for table in tables),
                                 np.concatenate([table.paired for table in tables]))
        self.at = self.terms(self.temps)

        # the sign, body and DIBL terms and the temperature terms of each
        # device and temperature side by side, which a point takes at once
        count = len(self.temps)
        per_device = [np.repeat(value, count) for value in (self.sign, self.k1, self.k2, self.eta)]
        at = self.at
        self.keyed = np.column_stack(per_device + [at[name] for name in ("base", "body", "vt", "scale", "prefix")]
                                     + list(at["basis"]))

        # the term tables that share their nodes are interpolated in one pass
        sets = {}
        for name in TERMS:
            sets.setdefault(np.asarray(self.tables[name][0].voltage, dtype=float).tobytes(), []).append(name)
        self.sets = []
        for names in sets.values():
            table = self.tables[names[0]][0]
            logs, slope = (np.concatenate([self.at[name][k] for name in names]) for k in range(2))
            ends = None
            if not all(self.tables[name][3] for name in names):
                ends = np.concatenate([np.exp(self.at[name][0]) if self.at[name][2] is None else self.at[name][2]
                                       for name in names])
            paired = np.concatenate([self.tables[name][4] for name in names])
            self.sets.append((names, table.voltage, table.spans, logs, slope, ends, paired))

    def terms(self, temps):
        # the temperature terms of every device at each temperature, stacked
        # device-major so that device d at temperature k sits at row
        # d * len(temps) + k
        def column(values):
            return np.array(values)[:, None]

        threshold = Threshold(*(column([getattr(device.threshold, field.name) for device in self.devices])
                                for field in fields(Threshold)))
        core = Core(*(column([getattr(device.core, field.name) for device in self.devices]) for field in fields(Core)))
        size = column([np.log(device.geometry.w / device.geometry.l) for device in self.devices])
        found = dict(zip(("base", "body"), threshold_terms(threshold, temps)))
        found.update(zip(("vt", "scale", "prefix"), core_terms(core, size, temps)))
        found = {name: np.broadcast_to(value, (len(self.devices), len(temps))).ravel() for name, value in found.items()}

        basis = []
        for device in self.devices:
            coldest = temps if device.usable is None else np.maximum(temps, device.usable.temperature_c[0])
            basis.append(np.stack(temperature_basis(coldest, coldest.shape, knot_c=device.channel_knot_c)))
        found["basis"] = np.concatenate(basis, axis=-1)

        for name in TERMS:
            table, filled, known, complete, _ = self.tables[name]
            logs, slope, ends = node_values(filled, table.spans, known, complete, table.lowest_c, table.knot_c, temps)
            found[name] = tuple(None if value is None else value.reshape(-1, len(table.voltage))
                                for value in (logs, slope, ends))
        return found

    def weights(self, which, products):
        # one matrix product for each device over its own points, as the
        # device's own evaluation makes it; points in device order need no
        # reordering
        order = None
        if len(which) > 1 and (which[1:] < which[:-1]).any():
            order = np.argsort(which, kind="stable")
            products = products.take(order, axis=0)
        ends = np.cumsum(np.bincount(which, minlength=len(self.devices))).tolist()
        pieces = []
        start = 0
        for block, end in zip(self.blocks, ends):
            if end > start:
                pieces.append(block.T @ products[start:end].T)
            start = end
        weights = np.concatenate(pieces, axis=1)
        if order is not None:
            weights[:, order] = weights.copy()
        return weights

    def interpolate(self, stacked, which, level, points, shape):
        # the grid of each point's device, the temperature ends taken from
        # those of the batch's temperatures
        grid, flat, (offset, pair) = stacked
        base = which * grid.size + offset.take(level)
        pair = pair.take(level, axis=1).reshape((2,) + (1,) * (len(shape) - 1) + (-1,))
        pairs = [np.broadcast_to(pair, (2,) + shape)]
        for number, point in enumerate(points, 1):
            offset, pair = grid.ends(number, point, shape)
            base = base + offset
            pairs.append(pair)
        return grid.interpolate(flat, base, pairs, shape)

    def term_values(self, magnitudes, key, which):
        found = {}
        rows = len(self.devices) * len(self.temps)
        for names, nodes, spans, logs, slope, ends, paired in self.sets:
            kind = np.arange(len(names)).reshape(-1, 1, 1)
            place = (kind * rows + key) * len(nodes)
            pair = (kind * len(self.devices) + which) * (len(nodes) - 1)
            values = interpolate_nodes(nodes, spans, logs, slope, ends, paired, place, pair,
                                       np.stack([magnitudes[name] for name in names]))
            found.update(zip(names, values))
        return found

    def currents(self, which, level, vd, vg, vs, vb):
        # drain, gate, source and bulk currents of one-dimensional points,
        # each at the device and the temperature that it names. Points in
        # device order are taken in parts of whole devices, which keeps the
        # temporaries small; a device is never split, because BLAS forms the
        # products of a lone point with another kernel.
        which = np.asarray(which, dtype=np.intp)
        if len(which) <= BANK_PART or (which[1:] < which[:-1]).any():
            return self.part_currents(which, level, vd, vg, vs, vb)
        cuts = [0]
        for end in np.flatnonzero(np.diff(which)).tolist() + [len(which) - 1]:
            if end + 1 - cuts[-1] > BANK_PART and end + 1 < len(which):
                cuts.append(end + 1)
        cuts.append(len(which))
        return np.concatenate([self.part_currents(*(value[start:end] for value in (which, level, vd, vg, vs, vb)))
                               for start, end in zip(cuts[:-1], cuts[1:])], axis=1)

    def part_currents(self, which, level, vd, vg, vs, vb):
        key = which * len(self.temps) + level
        keyed = self.keyed.take(key, axis=0)
        sign, k1, k2, eta, base, body_slope, vt, scale, prefix = keyed[:, :9].T
        vd, vg, vs, vb = (sign * np.asarray(v, dtype=float) for v in (vd, vg, vs, vb))

        # channel, drain to source and symmetric in the two diffusions
        vgs, vds, vsb = vg - vs, vd - vs, vs - vb
        forward = vds >= 0
        gate = np.where(forward, vgs, vgs - vds)
        drain = np.abs(vds)
        body = np.where(forward, vsb, vsb + vds)
        threshold = _Body(k1, k2)
        terms = (base, body_slope)

        held_vds = np.clip(drain, *VDS_RANGE)
        held_vsb = np.clip(body, *VSB_RANGE)
        held, own = threshold_voltage(threshold, eta, terms, np.stack([held_vsb, body]), np.stack([held_vds, drain]))
        limited = np.minimum(gate, held)
        if self.usable is not None:
            bounds = self.interpolate(self.usable, which, level, (held_vsb, held_vds), which.shape)
            limited = np.clip(limited, bounds[:, 0], bounds[:, 1])
        weights = self.weights(which, bias_products(limited, held_vds, held_vsb))
        correction = temperature_sum(keyed[:, 9:].T, weights)
        current = np.exp(log_current((vt, scale, prefix), gate, own, drain) + correction)
        channel = np.where(forward, current, -current)

        # gate, edge and junction terms of both diffusions at once
        overlap = np.stack([vg - vd, vg - vs])
        reverse = np.stack([vd - vb, vs - vb])
        drop = np.minimum(reverse, -overlap)
        terms = self.term_values({"gate_on": overlap, "edge": -overlap, "gidl": drop, "diode": reverse}, key, which)
        gate_drain, gate_source = np.where(overlap >= 0, terms["gate_on"], -terms["edge"])
        tunnelling = np.where(drop > 0, terms["gidl"], 0.0)
        share = self.interpolate(self.share, which, level, (reverse,), reverse.shape)
        bare = np.where(reverse > 0, terms["diode"], 0.0)
        bare = bare * np.where(np.array([[True], [False]]), share, 1.0 - share)
        junction_drain, junction_source = bare + tunnelling

        drain = channel - gate_drain + junction_drain
        source = -channel - gate_source + junction_source
        gate = gate_drain + gate_source
        bulk = -(junction_drain + junction_source)
        return sign * np.stack([drain, gate, source, bulk])


class ModelError(Exception):
    pass


@dataclass
class ModelSet:
    process: str
    devices: dict
    document: dict

    def device(self, key):
        try:
            return self.devices[key]
        except KeyError:
            raise ModelError(f"no fitted model for {key} at process {self.process}") from None


def model_path(process, folder=None):
    return project.path(MODELS, folder) / f"sg13g2_lv_{process}.json"


def load(process, folder=None):
    path = model_path(process, folder)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ModelError(f"{path}: missing; run make fit") from None
    try:
        document = json.loads(text)
        devices = {device.geometry.key: device for device in map(Device.from_json, document["devices"])}
        return ModelSet(document["process"], devices, document)
    except (ValueError, KeyError, TypeError) as error:
        raise ModelError(f"{path}: unreadable model file ({error})") from None
