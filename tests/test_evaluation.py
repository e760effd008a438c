import itertools

import numpy as np
import pytest

from jigstack import device as dev
from jigstack.device import (
    TERM_TEMPERATURE_DEGREE,
    VDS_RANGE,
    VSB_RANGE,
    Table,
    channel_basis,
    channel_correction,
    grid_interpolate,
    temperature_basis,
)

ROWS, WIDTH = 40, 7
TEMPERATURES = (-70.0, 220.0)


@pytest.fixture(scope="module")
def typical():
    return dev.load("tt")


def layouts(rng, shape):
    # a temperature per point, a temperature per row broadcast as the solver
    # passes it, and one temperature for all
    rows = rng.uniform(*TEMPERATURES, size=(shape[0], 1))
    return {
        "pointwise": rng.uniform(*TEMPERATURES, size=shape),
        "row": np.broadcast_to(rows, shape),
        "scalar": 175.0,
    }


# references written node by node and corner by corner

def reference_table(table, magnitude, temp_c):
    nodes = table.voltage
    magnitude, temp = np.broadcast_arrays(np.asarray(magnitude, dtype=float), np.asarray(temp_c, dtype=float))
    if table.lowest_c is not None:
        temp = np.maximum(temp, table.lowest_c)
    powers = np.stack(temperature_basis(temp, temp.shape, TERM_TEMPERATURE_DEGREE, table.knot_c), axis=-1)
    filled = np.nan_to_num(table.coefficients, nan=0.0)
    known = ~np.isnan(table.coefficients[:, 0])
    x = np.maximum(magnitude, nodes[0])
    index = np.clip(np.searchsorted(nodes, x, side="right") - 1, 0, len(nodes) - 2)
    low = np.einsum("...k,...k->...", filled[index], powers)
    high = np.einsum("...k,...k->...", filled[index + 1], powers)
    fraction = (x - nodes[index]) / (nodes[index + 1] - nodes[index])
    resolved = known[index] & known[index + 1]
    logarithmic = np.exp(np.where(resolved, low + fraction * (high - low), 0.0))
    linear = ((1 - fraction) * np.where(known[index], np.exp(low), 0.0)
              + fraction * np.where(known[index + 1], np.exp(high), 0.0))
    value = np.where(resolved, logarithmic, np.maximum(linear, 0.0))
    return np.where(magnitude < nodes[0], value * np.maximum(magnitude, 0.0) / nodes[0], value)


def reference_grid(axes, values, points):
    points = np.broadcast_arrays(*(np.asarray(p, dtype=float) for p in points))
    lows, fractions = [], []
    for axis, point in zip(axes, points):
        x = np.clip(point.ravel(), axis[0], axis[-1])
        low = np.clip(np.searchsorted(axis, x, side="right") - 1, 0, len(axis) - 2)
        lows.append(low)
        fractions.append((x - axis[low]) / (axis[low + 1] - axis[low]))
    result = np.zeros(lows[0].shape)
    for corner in itertools.product((0, 1), repeat=len(axes)):
        weight = np.ones(result.shape)
        for step, fraction in zip(corner, fractions):
            weight = weight * (fraction if step else 1.0 - fraction)
        result = result + weight * values[tuple(low + step for step, low in zip(corner, lows))]
    return result.reshape(points[0].shape)


def reference_interval(usable, vds, vsb, temp_c):
    axes = (usable.temperature_c, usable.vsb, usable.vds)
    points = (temp_c, vsb, vds)
    return reference_grid(axes, usable.low, points), reference_grid(axes, usable.high, points)


def reference_channel(device, vgs, vds, vsb, temp_c):
    vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(v, dtype=float) for v in (vgs, vds, vsb)))
    forward = vds >= 0
    gate = np.where(forward, vgs, vgs - vds)
    drain = np.abs(vds)
    body = np.where(forward, vsb, vsb + vds)
    held_vds = np.clip(drain, *VDS_RANGE)
    held_vsb = np.clip(body, *VSB_RANGE)
    frozen = np.minimum(gate, device.vth(held_vsb, held_vds, temp_c))
    low, high = reference_interval(device.usable, held_vds, held_vsb, temp_c)
    temp = np.maximum(temp_c, device.usable.temperature_c[0])
    correction = channel_basis(np.clip(frozen, low, high), held_vds, held_vsb, temp, device.channel_knot_c) @ device.channel
    current = np.exp(device.log_core(gate, drain, body, temp_c) + correction)
    return np.where(forward, current, -current)


def synthetic_tables():
    nodes = np.array([0.05, 0.1, 0.2, 0.35, 0.5, 0.8])
    rows = np.array([[-30.0 + 4.0 * k, -2.0 - 0.5 * k, 0.1 * k, 0.01 * (k % 3)] for k in range(len(nodes))])
    tables = {}
    for name, empty in (("first node empty", [0]), ("inner nodes empty", [2, 3]), ("last node empty", [5])):
        coefficients = rows.copy()
        coefficients[empty] = np.nan
        tables[name] = Table(nodes, coefficients, -40.0, None)
    tables["with a knot"] = Table(nodes, rows, -40.0, dev.JUNCTION_KNOT_C)
    return tables


# channel correction

def test_channel_correction_equals_the_column_matrix(typical):
    rng = np.random.default_rng(20261)
    shape = (ROWS, WIDTH)
    vgs = rng.uniform(-1.0, 1.5, size=shape)
    vds = rng.uniform(-0.3, 2.5, size=shape)
    vsb = rng.uniform(-0.3, 2.2, size=shape)
    random = 0.3 * rng.standard_normal(channel_basis(0.0, 0.5, 0.0, 25.0).shape[-1])
    assert (vds > VDS_RANGE[1]).any() and (vsb < VSB_RANGE[0]).any()

    cases = [(device.channel, device.channel_knot_c) for device in typical.devices.values()]
    cases += [(random, knot) for knot in (None, *dev.CHANNEL_KNOT_C.values())]
    for coefficients, knot in cases:
        for name, temp in layouts(rng, shape).items():
            expected = channel_basis(vgs, vds, vsb, temp, knot) @ coefficients
            found = channel_correction(vgs, vds, vsb, temp, coefficients, knot)

            # the correction is a logarithm, so this is the relative error of the current
            assert found.shape == expected.shape
            assert np.abs(found - expected).max() <= 1e-12, name


def test_channel_correction_of_scalars(typical):
    device = next(iter(typical.devices.values()))
    expected = channel_basis(0.1, 0.6, 0.2, 37.0, device.channel_knot_c) @ device.channel
    found = channel_correction(0.1, 0.6, 0.2, 37.0, device.channel, device.channel_knot_c)

    assert float(found) == pytest.approx(expected, abs=1e-12)


# term tables

def test_table_equals_the_node_by_node_evaluation(typical):
    rng = np.random.default_rng(20262)
    shape = (2, ROWS, WIDTH)
    magnitude = rng.uniform(-0.5, 3.0, size=shape)
    tables = synthetic_tables()
    for device in typical.devices.values():
        for name in ("gate_on", "edge", "diode", "gidl"):
            tables[f"{device.geometry.key} {name}"] = getattr(device, name)
    assert any(not table.known.all() for table in tables.values())

    for label, table in tables.items():
        assert (magnitude < 0).any() and (magnitude < table.voltage[0]).any() and (magnitude > table.voltage[-1]).any()
        for name, temp in layouts(rng, shape[1:]).items():
            found = table(magnitude, temp)
            expected = reference_table(table, magnitude, temp)

            assert found.shape == expected.shape
            np.testing.assert_allclose(found, expected, rtol=1e-12, atol=0.0, err_msg=f"{label}, {name}")


def test_table_takes_the_shape_of_a_broadcast_temperature():
    table = synthetic_tables()["with a knot"]
    temp = np.broadcast_to(np.array([[-50.0], [25.0], [150.0]]), (3, 4))

    found = table(0.3, temp)

    assert found.shape == (3, 4)
    np.testing.assert_allclose(found, reference_table(table, 0.3, temp), rtol=1e-12, atol=0.0)


# usable gate interval

def test_usable_interval_equals_separate_interpolations(typical):
    rng = np.random.default_rng(20263)
    shape = (ROWS, WIDTH)
    vds = rng.uniform(-0.5, 2.5, size=shape)
    vsb = rng.uniform(-0.5, 2.2, size=shape)

    for device in typical.devices.values():
        usable = device.usable
        assert (vds < usable.vds[0]).any() and (vsb > usable.vsb[-1]).any()
        for name, temp in layouts(rng, shape).items():
            found = usable.interval(vds, vsb, temp)
            expected = reference_interval(usable, vds, vsb, temp)
            for value, reference in zip(found, expected):
                np.testing.assert_allclose(value, reference, rtol=1e-12, atol=0.0,
                                           err_msg=f"{device.geometry.key}, {name}")


def test_grid_interpolation_of_trailing_axes_equals_one_by_one():
    rng = np.random.default_rng(20264)
    axes = (np.array([-40.0, 25.0, 125.0]), np.array([0.0, 0.4, 1.65]), np.array([0.01, 0.9, 1.8]))
    values = rng.standard_normal((3, 3, 3, 2))
    points = (rng.uniform(-70.0, 220.0, size=(9, 1)), rng.uniform(-0.5, 2.0, size=(9, 5)), rng.uniform(0.0, 2.0, 5))

    found = grid_interpolate(axes, values, points)

    assert found.shape == (9, 5, 2)
    for k in range(2):
        np.testing.assert_allclose(found[..., k], reference_grid(axes, values[..., k], points), rtol=1e-12)


# channel current and terminal currents

def test_channel_current_equals_the_column_matrix_evaluation(typical):
    rng = np.random.default_rng(20265)
    shape = (ROWS, WIDTH)
    vgs = rng.uniform(-1.0, 2.0, size=shape)
    vds = rng.uniform(-2.2, 2.5, size=shape)
    vsb = rng.uniform(-0.3, 2.2, size=shape)

    reached = set()
    for device in typical.devices.values():
        for name, temp in layouts(rng, shape).items():
            found = device.channel_current(vgs, vds, vsb, temp)
            expected = reference_channel(device, vgs, vds, vsb, temp)
            np.testing.assert_allclose(found, expected, rtol=1e-12, atol=0.0, err_msg=f"{device.geometry.key}, {name}")

            held_vds = np.clip(np.abs(vds), *VDS_RANGE)
            held_vsb = np.clip(np.where(vds >= 0, vsb, vsb + vds), *VSB_RANGE)
            gate = np.where(vds >= 0, vgs, vgs - vds)
            threshold = device.vth(held_vsb, held_vds, temp)
            low, high = reference_interval(device.usable, held_vds, held_vsb, temp)
            frozen = np.minimum(gate, threshold)
            regions = {
                "above threshold": gate > threshold,
                "held at the low end": frozen < low,
                "held at the high end": frozen > high,
                "below the first temperature": np.asarray(temp) < device.usable.temperature_c[0],
            }
            reached |= {region for region, hit in regions.items() if np.any(hit)}

    # the sample reaches past the threshold, past both ends of the usable
    # interval and below the first temperature of the correction
    assert len(reached) == 4, reached


def test_terminal_currents_do_not_depend_on_the_layout_of_the_temperature(typical):
    rng = np.random.default_rng(20266)
    shape = (ROWS, WIDTH)
    bias = [rng.uniform(-0.3, 2.0, size=shape) for _ in range(4)]
    temp = np.broadcast_to(rng.uniform(*TEMPERATURES, size=(ROWS, 1)), shape)

    for device in typical.devices.values():
        found = device.currents(*bias, temp)
        expected = device.currents(*bias, np.array(temp))
        for value, reference in zip(found, expected):
            np.testing.assert_allclose(value, reference, rtol=1e-12, atol=0.0, err_msg=device.geometry.key)

        single = device.currents(*(b[3, 5] for b in bias), float(temp[3, 0]))
        assert [value[3, 5] for value in found] == pytest.approx(single, rel=1e-12)


def test_terminal_currents_take_the_shape_of_a_broadcast_temperature(typical):
    device = next(iter(typical.devices.values()))
    temp = np.broadcast_to(np.array([[-40.0], [25.0], [175.0]]), (3, 4))

    found = device.currents(0.0, 0.0, 1.2, 0.0, temp)

    assert all(value.shape == (3, 4) for value in found)
    assert [value[1, 2] for value in found] == pytest.approx(device.currents(0.0, 0.0, 1.2, 0.0, 25.0), rel=1e-12)


# several devices in one bank

@pytest.mark.parametrize("process", ["tt", "ss", "ff"])
def test_a_bank_gives_the_bits_of_each_device_alone(process):
    models = dev.load(process)
    devices = list(models.devices.values())
    temps = np.array([-55.0, -40.0, 25.0, 85.0, 150.0, 175.0])
    bank = dev.Bank(devices, temps)
    rng = np.random.default_rng(20267)
    count = 600
    which = rng.integers(len(devices), size=count)
    bias = [rng.uniform(-0.3, 2.0, size=count) for _ in range(4)]
    bias[1][:40] = 0.0
    level = rng.integers(len(temps), size=count)
    temp = temps[level]

    found = bank.currents(which, level, *bias)
    again = bank.currents(which[::-1], level[::-1], *(b[::-1] for b in bias))

    for k, device in enumerate(devices):
        mine = which == k
        expected = device.currents(*(b[mine] for b in bias), temp[mine])
        for value, reverse, reference in zip(found, again, expected):
            assert value[mine].tobytes() == reference.tobytes(), device.geometry.key
            assert reverse[::-1][mine].tobytes() == reference.tobytes(), device.geometry.key


def test_a_bank_refuses_devices_of_different_axes(typical):
    first, second = list(typical.devices.values())[:2]
    table = second.gate_on
    moved = dev.Table(table.voltage * 1.01, table.coefficients, table.lowest_c, table.knot_c)
    other = dev.Device(**{**vars(second), "gate_on": moved})

    assert dev.family(other) != dev.family(first)
    with pytest.raises(ValueError, match="different table or grid axes"):
        dev.Bank([first, other], [25.0])


def test_a_bank_takes_points_in_device_order_in_parts_of_whole_devices(typical, monkeypatch):
    devices = list(typical.devices.values())
    temps = np.array([-40.0, 85.0])
    bank = dev.Bank(devices, temps)
    rng = np.random.default_rng(20268)
    which = np.sort(rng.integers(len(devices), size=3 * dev.BANK_PART))
    which[which == 3] = 4
    which[-1] = 3
    which.sort()
    level = rng.integers(len(temps), size=len(which))
    bias = [rng.uniform(-0.3, 2.0, size=len(which)) for _ in range(4)]
    parts = []
    whole = dev.Bank.part_currents

    def recorded(self, which, *arguments):
        parts.append(set(which.tolist()))
        return whole(self, which, *arguments)

    monkeypatch.setattr(dev.Bank, "part_currents", recorded)
    found = bank.currents(which, level, *bias)
    monkeypatch.setattr(dev, "BANK_PART", 10 * len(which))
    parts_of_one = len(parts)
    expected = bank.currents(which, level, *bias)

    assert parts_of_one > 1 and len(parts) == parts_of_one + 1
    split = parts[:parts_of_one]
    assert all(not (first & second) for k, first in enumerate(split) for second in split[k + 1:])
    assert np.asarray(found).tobytes() == np.asarray(expected).tobytes()


def test_a_bank_of_grids_with_one_temperature_gives_the_bits_of_each_device_alone(typical):
    first, second = list(typical.devices.values())[:2]
    share = dev.Share(np.array([25.0]), first.drain_share.voltage, first.drain_share.drain[:1] * 0.9)
    devices = [dev.Device(**{**vars(device), "drain_share": share}) for device in (first, second)]
    temps = np.array([-40.0, 125.0])
    bank = dev.Bank(devices, temps)
    rng = np.random.default_rng(20269)
    which = np.repeat([0, 1], 50)
    level = rng.integers(len(temps), size=len(which))
    bias = [rng.uniform(-0.3, 2.0, size=len(which)) for _ in range(4)]

    found = bank.currents(which, level, *bias)

    for k, device in enumerate(devices):
        mine = which == k
        expected = device.currents(*(b[mine] for b in bias), temps[level[mine]])
        for value, reference in zip(found, expected):
            assert value[mine].tobytes() == reference.tobytes(), device.geometry.key
