import json
import math
import re

import numpy as np
import pytest

from jigstack.device import Core, Device, ModelError, ModelSet, Table, Usable, load, model_path
from jigstack.kit import geometry_key
from jigstack.sweeps import FIT_TEMPERATURES
from transistors import fitted, geometry

NODES = np.array([0.05, 0.10, 0.15])
COEFFICIENTS = np.array([
    [-30.0, -2.0, 0.10, 0.00],
    [-28.0, -3.0, 0.20, 0.01],
    [-27.0, -5.0, 0.00, 0.02],
])


def node_log(k, temp, coefficients=COEFFICIENTS):
    u = 4.0 * (298.15 / (temp + 273.15) - 1.0)
    return sum(c * u**power for power, c in enumerate(coefficients[k]))


def log_linear(k, fraction, temp):
    return math.exp((1 - fraction) * node_log(k, temp) + fraction * node_log(k + 1, temp))


def arrhenius(prefactor, energy_ev, temp):
    return prefactor * math.exp(-energy_ev / (8.617333262e-5 * (temp + 273.15)))


def mos(model, log_io=-15.0):
    return fitted(geometry(model, as_=3.5e-13), core=Core(log_io=log_io, m=1.5, eta=0.04, n0=1.4, n1=1.5e-3))


def channel(device, vd, vg, vs, vb, temp=25.0):
    return device.channel_current(vg - vs, vd - vs, vs - vb, temp)


# table interpolation

@pytest.mark.parametrize(
    "voltage, temp, expected",
    [
        (0.10, 25.0, math.exp(node_log(1, 25.0))),
        (0.10, 125.0, math.exp(node_log(1, 125.0))),
        (0.07, 25.0, log_linear(0, 0.4, 25.0)),
        (0.07, 37.0, log_linear(0, 0.4, 37.0)),
        (0.13, -20.0, log_linear(1, 0.6, -20.0)),
        (0.15, -40.0, math.exp(node_log(2, -40.0))),
        (0.20, 125.0, log_linear(1, 2.0, 125.0)),
        (0.02, 25.0, 0.4 * math.exp(node_log(0, 25.0))),
        (0.0, 25.0, 0.0),
        (-0.1, 25.0, 0.0),
    ],
)
def test_table_point(voltage, temp, expected):
    assert Table(NODES, COEFFICIENTS)(voltage, temp) == pytest.approx(expected, rel=1e-9, abs=0.0)


def test_table_corners_all_differ():
    values = Table(NODES, COEFFICIENTS)(np.array([0.05, 0.05, 0.15, 0.15]), np.array([-40.0, 125.0, -40.0, 125.0]))

    assert len(set(values.tolist())) == 4


def test_table_evaluates_arrays_pointwise():
    voltage = np.array([0.07, 0.13, 0.20])
    temp = np.array([37.0, -20.0, 125.0])
    expected = [log_linear(0, 0.4, 37.0), log_linear(1, 0.6, -20.0), log_linear(1, 2.0, 125.0)]

    assert Table(NODES, COEFFICIENTS)(voltage, temp) == pytest.approx(expected, rel=1e-9)


def test_zero_node_is_linear_in_current():
    coefficients = COEFFICIENTS.copy()
    coefficients[0] = np.nan
    zeroed = Table(NODES, coefficients)

    assert zeroed(0.05, 25.0) == 0.0
    assert zeroed(0.03, 25.0) == 0.0
    assert zeroed(0.075, 25.0) == pytest.approx(0.5 * math.exp(node_log(1, 25.0)), rel=1e-9)
    assert zeroed(0.125, 25.0) == pytest.approx(log_linear(1, 0.5, 25.0), rel=1e-9)


def test_unresolved_upper_node_is_zero_and_linear_in_current_from_the_resolved_one():
    coefficients = COEFFICIENTS.copy()
    coefficients[2] = np.nan
    upper = Table(NODES, coefficients)
    voltage = np.array([0.07, 0.10, 0.125, 0.13, 0.13, 0.15, 0.15, 0.20])
    temp = np.array([37.0, -20.0, 25.0, -20.0, 125.0, 25.0, 125.0, 25.0])
    expected = [
        log_linear(0, 0.4, 37.0),
        math.exp(node_log(1, -20.0)),
        0.5 * math.exp(node_log(1, 25.0)),
        0.4 * math.exp(node_log(1, -20.0)),
        0.4 * math.exp(node_log(1, 125.0)),
        0.0,
        0.0,
        0.0,
    ]

    assert upper(voltage, temp) == pytest.approx(expected, rel=1e-9, abs=0.0)


def test_unresolved_inner_node_is_zero_between_resolved_neighbours():
    nodes = np.append(NODES, 0.20)
    coefficients = np.vstack([COEFFICIENTS, [-26.0, -4.0, 0.30, 0.03]])
    coefficients[2] = np.nan
    inner = Table(nodes, coefficients)
    voltage = np.array([0.10, 0.1375, 0.15, 0.1625, 0.20, 0.22])
    temp = np.array([70.0, 70.0, 70.0, -15.0, -15.0, -15.0])
    expected = [
        math.exp(node_log(1, 70.0, coefficients)),
        0.25 * math.exp(node_log(1, 70.0, coefficients)),
        0.0,
        0.25 * math.exp(node_log(3, -15.0, coefficients)),
        math.exp(node_log(3, -15.0, coefficients)),
        1.4 * math.exp(node_log(3, -15.0, coefficients)),
    ]

    assert inner(voltage, temp) == pytest.approx(expected, rel=1e-9, abs=0.0)


def garbled_row():
    coefficients = COEFFICIENTS.copy()
    coefficients[1, 2] = np.nan
    return NODES, coefficients


def infinite_row():
    coefficients = COEFFICIENTS.copy()
    coefficients[2, 0] = -np.inf
    return NODES, coefficients


@pytest.mark.parametrize(
    "voltage, coefficients",
    [
        (NODES[:1], COEFFICIENTS[:1]),
        (NODES[::-1], COEFFICIENTS),
        (np.array([0.05, 0.10, 0.10]), COEFFICIENTS),
        (np.array([0.0, 0.10, 0.15]), COEFFICIENTS),
        (np.array([0.05, np.nan, 0.15]), COEFFICIENTS),
        (NODES, COEFFICIENTS[:2]),
        (NODES, COEFFICIENTS[:, :3]),
        garbled_row(),
        infinite_row(),
    ],
    ids=["one node", "falling", "repeated", "node at zero", "NaN node", "rows short", "row narrow", "row part NaN",
         "row infinite"],
)
def test_garbled_table_fails(voltage, coefficients):
    with pytest.raises(ValueError, match="table"):
        Table(voltage, coefficients)


# table fit and file form

def test_fit_reproduces_arrhenius_law_between_temperatures():
    temps = np.tile(FIT_TEMPERATURES, len(NODES))
    voltage = np.repeat(NODES, len(FIT_TEMPERATURES))
    laws = {0.05: (1e-6, 0.40), 0.10: (3e-6, 0.35), 0.15: (2e-5, 0.30)}
    current = np.array([arrhenius(*laws[v], t) for v, t in zip(voltage, temps)])

    fitted = Table.fit(voltage, temps, current)

    for node, law in laws.items():
        assert fitted(node, 37.0) == pytest.approx(arrhenius(*law, 37.0), rel=1e-9)


def test_fit_lowers_degree_and_empties_unresolved_nodes():
    temps = np.tile(FIT_TEMPERATURES, 3)
    voltage = np.repeat(NODES, len(FIT_TEMPERATURES))
    current = np.array([arrhenius(1e-6, 0.4, t) for t in temps])
    floor = np.zeros_like(current)
    floor[voltage == 0.05] = 1.0
    floor[(voltage == 0.10) & (temps < 100.0)] = 1.0

    fitted = Table.fit(voltage, temps, current, floor=floor)

    assert np.isnan(fitted.coefficients[0]).all()
    assert fitted.coefficients[1][2:].tolist() == [0.0, 0.0]
    assert fitted(0.10, 37.0) == pytest.approx(arrhenius(1e-6, 0.4, 37.0), rel=1e-9)


def test_table_json_round_trip_writes_null_rows():
    coefficients = COEFFICIENTS.copy()
    coefficients[1] = np.nan
    original = Table(NODES, coefficients)

    text = json.dumps(original.to_json())
    restored = Table.from_json(json.loads(text))

    assert json.loads(text)["coefficients"][1] is None
    np.testing.assert_array_equal(restored.voltage, original.voltage)
    np.testing.assert_array_equal(restored.coefficients, original.coefficients)


# terminal currents

BIASES = [
    (1.2, 0.0, 0.0, 0.0),
    (0.0, 1.2, 1.2, 0.0),
    (0.4, 0.0, 0.1, 0.0),
    (1.2, 1.2, 0.3, -0.2),
    (-0.3, 0.7, 0.9, 0.0),
]


@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_lv_pmos"])
@pytest.mark.parametrize("bias", BIASES)
def test_terminal_currents_sum_to_zero(model, bias):
    currents = mos(model).currents(*bias, 55.0)

    assert abs(sum(currents)) <= 1e-12 * max(abs(c) for c in currents)


@pytest.mark.parametrize("bias", BIASES)
def test_pmos_mirrors_nmos(bias):
    nmos = mos("sg13_lv_nmos").currents(*bias, 25.0)
    pmos = mos("sg13_lv_pmos").currents(*(-v for v in bias), 25.0)

    assert pmos == pytest.approx([-c for c in nmos], rel=1e-12)


def test_swapping_drain_and_source_swaps_channel_sign():
    device = mos("sg13_lv_nmos")

    forward = channel(device, 0.9, 0.2, 0.3, 0.0)
    backward = channel(device, 0.3, 0.2, 0.9, 0.0)

    assert forward > 0
    assert backward == pytest.approx(-forward, rel=1e-12)


@pytest.mark.parametrize("temp", [-40.0, 25.0, 125.0])
def test_channel_rises_with_gate_up_to_full_swing(temp):
    gate = np.linspace(-0.35, 1.8, 431)

    current = mos("sg13_lv_nmos").channel_current(gate, 0.6, 0.2, temp)

    assert np.isfinite(current).all()
    assert (np.diff(current) > 0).all()


def test_correction_is_frozen_above_threshold():
    device = mos("sg13_lv_nmos")
    device.channel = 0.05 * np.random.default_rng(7).standard_normal(device.channel.shape)
    limit = device.vth(0.2, 0.6, 25.0)
    gate = np.linspace(limit, 1.8, 50)

    ratio = device.channel_current(gate, 0.6, 0.2, 25.0) / np.exp(device.log_core(gate, 0.6, 0.2, 25.0))

    assert ratio == pytest.approx(np.full_like(ratio, ratio[0]), rel=1e-12)
    assert ratio[0] != pytest.approx(1.0, rel=1e-6)


def test_gate_side_sign_follows_voltage():
    device = mos("sg13_lv_nmos")

    assert (device.gate_side(np.array([0.01, 0.3, 1.2, 1.8]), 25.0) > 0).all()
    assert (device.gate_side(np.array([-0.01, -0.3, -1.2, -1.8]), 25.0) < 0).all()


# slope factor

@pytest.mark.parametrize("temp", [-40.0, 25.0, 125.0])
def test_decade_slope_matches_slope_factor(temp):
    # take the gate pair at the foot of the sweep, as the threshold falls to
    # about 0.32 V at 125 C and this drain bias, and the knee bends the slope
    device = mos("sg13_lv_nmos")
    low, high = (device.channel_current(gate, 1.2, 0.0, temp) for gate in (-0.35, -0.25))

    millivolts_per_decade = 100.0 / math.log10(high / low)
    thermal = 1.380649e-23 * (temp + 273.15) / 1.602176634e-19
    expected = device.slope(temp) * thermal * math.log(10) * 1e3

    assert millivolts_per_decade == pytest.approx(expected, rel=5e-3)


# model files

def test_load_returns_written_devices(tmp_path):
    device = mos("sg13_lv_pmos", log_io=-16.0)
    device.usable = usable()
    model_path("tt", tmp_path).write_text(json.dumps({"process": "tt", "devices": [device.to_json()]}))

    models = load("tt", tmp_path)
    found = models.device(geometry_key("sg13_lv_pmos", 0.74e-6, 0.13e-6, 1))

    assert models.process == "tt"
    assert found.core == device.core
    expected = device.currents(0.0, 1.2, 1.2, 1.2, 25.0)
    assert found.currents(0.0, 1.2, 1.2, 1.2, 25.0) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("process", ["tt", "ss", "ff"])
def test_committed_devices_write_back_as_read(process):
    for entry in load(process).document["devices"]:
        assert json.dumps(Device.from_json(entry).to_json()) == json.dumps(entry)


def test_load_missing_file_fails(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        load("tt", tmp_path)


@pytest.mark.parametrize("text", ['{"process": "tt", "devices": [', '{"process": "tt"}', "[]"])
def test_load_garbled_file_fails(tmp_path, text):
    model_path("tt", tmp_path).write_text(text)

    with pytest.raises(ModelError, match="unreadable"):
        load("tt", tmp_path)


def test_load_fails_on_a_garbled_table(tmp_path):
    device = mos("sg13_lv_nmos")
    device.usable = usable()
    entry = device.to_json()
    entry["gidl"]["coefficients"][1] = [-30.0, None, 0.0, 0.0]
    model_path("tt", tmp_path).write_text(json.dumps({"process": "tt", "devices": [entry]}))

    with pytest.raises(ModelError, match="unreadable.*table row mixes"):
        load("tt", tmp_path)


def test_load_fails_without_usable_gate_intervals(tmp_path):
    # a model file whose correction has no usable interval would evaluate it
    # anywhere, so it is unreadable
    entry = mos("sg13_lv_nmos").to_json()
    model_path("tt", tmp_path).write_text(json.dumps({"process": "tt", "devices": [entry]}))

    with pytest.raises(ModelError, match="unreadable.*no usable gate intervals"):
        load("tt", tmp_path)


def test_load_fails_on_a_key_that_the_geometry_does_not_give(tmp_path):
    device = mos("sg13_lv_nmos")
    device.usable = usable()
    entry = device.to_json()
    entry["l"] = 0.26e-6
    model_path("tt", tmp_path).write_text(json.dumps({"process": "tt", "devices": [entry]}))

    with pytest.raises(ModelError, match=re.escape("ng give the key sg13_lv_nmos:w=0.74u:l=0.26u:ng=1")):
        load("tt", tmp_path)


def test_unknown_geometry_fails_naming_it():
    models = ModelSet("tt", {}, {})
    key = geometry_key("sg13_lv_nmos", 0.74e-6, 0.26e-6, 1)

    with pytest.raises(ModelError, match=re.escape(key)):
        models.device(key)


# usable gate interval and the hold of the correction

def test_grid_interpolation_off_the_grid_and_in_the_last_interval():
    from jigstack.device import grid_interpolate

    axes = (np.array([-40.0, 25.0, 125.0]), np.array([0.0, 0.5, 1.65]))
    values = np.array([[1.0, 2.0, 4.0], [3.0, 7.0, 8.0], [5.0, 11.0, 17.0]])
    assert len(set(values[[0, 0, -1, -1], [0, -1, 0, -1]].tolist())) == 4

    # off the grid in both axes, and in the last interval of both
    inner = grid_interpolate(axes, values, (np.array(57.5), np.array(0.25)))
    last = grid_interpolate(axes, values, (np.array(100.0), np.array(1.0)))

    assert float(inner) == pytest.approx(0.675 * (0.5 * 3 + 0.5 * 7) + 0.325 * (0.5 * 5 + 0.5 * 11))
    fraction = 0.5 / 1.15
    expected = 0.25 * ((1 - fraction) * 7 + fraction * 8) + 0.75 * ((1 - fraction) * 11 + fraction * 17)
    assert float(last) == pytest.approx(expected)


def test_grid_interpolation_holds_at_the_ends():
    from jigstack.device import grid_interpolate

    axes = (np.array([-40.0, 125.0]), np.array([0.0, 1.65]))
    values = np.array([[1.0, 2.0], [3.0, 5.0]])

    found = grid_interpolate(axes, values, (np.array([-55.0, 175.0]), np.array([-0.1, 2.0])))

    assert found.tolist() == [1.0, 5.0]


def usable(low=-0.1, high=0.3):
    shape = (2, 2, 2)
    return Usable(np.array([-40.0, 125.0]), np.array([0.0, 1.65]), np.array([0.01, 1.8]),
                  np.full(shape, low), np.full(shape, high))


def test_a_line_without_usable_points_takes_the_nearest_line():
    vgs = np.array([-0.1, 0.0, 0.1])
    mask = np.zeros((1, 2, 3, 3), dtype=bool)
    mask[0, 0, 0] = [False, True, True]
    mask[0, 1, 2] = [True, True, False]

    found = Usable.from_mask([25.0], [0.0, 1.0], [0.1, 0.5, 1.0], vgs, mask)

    # (vsb 0, vds 1.0) is 0.9 V from the first usable line and 1 V from the second
    assert found.low[0].tolist() == [[0.0, 0.0, 0.0], [-0.1, -0.1, -0.1]]
    assert found.high[0].tolist() == [[0.1, 0.1, 0.1], [0.0, 0.0, 0.0]]


def test_a_temperature_without_usable_points_fails():
    with pytest.raises(ValueError, match="no usable channel point at 25 C"):
        Usable.from_mask([25.0], [0.0], [0.1], np.array([0.0]), np.zeros((1, 1, 1, 1), dtype=bool))


@pytest.mark.parametrize("low, high", [(0.3, -0.1), (np.nan, 0.3)], ids=["reversed", "NaN"])
def test_garbled_usable_interval_fails(low, high):
    with pytest.raises(ValueError, match="usable gate interval"):
        usable(low, high)


def correction_only(device, gate, temp):
    return np.log(device.channel_current(gate, 0.6, 0.2, temp)) - device.log_core(gate, 0.6, 0.2, temp)


def test_correction_is_held_inside_the_usable_interval():
    device = mos("sg13_lv_nmos")
    device.channel = 0.05 * np.random.default_rng(11).standard_normal(device.channel.shape)
    device.usable = usable(-0.1, 0.2)

    below = correction_only(device, np.array([-0.35, -0.2, -0.1]), 25.0)
    inside = correction_only(device, np.array([-0.05, 0.1]), 25.0)

    assert below == pytest.approx(np.full(3, below[-1]), rel=1e-12)
    assert inside[0] != pytest.approx(below[-1], rel=1e-6)
    assert inside[1] != pytest.approx(inside[0], rel=1e-6)


def test_correction_is_held_below_the_lowest_fitted_temperature():
    device = mos("sg13_lv_nmos")
    device.channel = 0.05 * np.random.default_rng(13).standard_normal(device.channel.shape)
    device.usable = usable()

    cold = [correction_only(device, 0.0, temp) for temp in (-55.0, -40.0, -20.0)]

    assert cold[0] == pytest.approx(cold[1], rel=1e-12)
    assert cold[2] != pytest.approx(cold[1], rel=1e-6)


def test_table_is_held_below_its_lowest_temperature():
    held = Table(NODES, COEFFICIENTS, -40.0)

    assert held(0.10, -55.0) == pytest.approx(math.exp(node_log(1, -40.0)), rel=1e-12)
    assert held(0.10, -20.0) == pytest.approx(math.exp(node_log(1, -20.0)), rel=1e-12)


# temperature form entries of a model file

def written_entry(tmp_path, change):
    device = mos("sg13_lv_pmos", log_io=-16.0)
    device.usable = usable()
    entry = device.to_json()
    change(entry)
    model_path("tt", tmp_path).write_text(json.dumps({"process": "tt", "devices": [entry]}))


@pytest.mark.parametrize("change, match", [
    (lambda entry: entry["threshold"].pop("kappa2"), "threshold parameters .*not .*kappa2"),
    (lambda entry: entry["threshold"].update(kappa3=1e-9), "threshold parameters .*kappa3"),
    (lambda entry: entry.pop("channel_knot_c"), "unreadable.*channel_knot_c"),
    (lambda entry: entry["diode"].pop("knot_c"), "unreadable.*knot_c"),
    (lambda entry: entry.update(channel_knot_c="warm"), "unreadable"),
])
def test_a_model_file_without_its_temperature_form_fails(tmp_path, change, match):
    written_entry(tmp_path, change)
    with pytest.raises(ModelError, match=match):
        load("tt", tmp_path)


def test_the_knots_of_a_model_file_are_read_back(tmp_path):
    def knots(entry):
        entry["channel_knot_c"] = 45.0
        entry["diode"]["knot_c"] = 25.0

    written_entry(tmp_path, knots)
    found = load("tt", tmp_path).device(geometry_key("sg13_lv_pmos", 0.74e-6, 0.13e-6, 1))
    assert (found.channel_knot_c, found.diode.knot_c, found.gate_on.knot_c) == (45.0, 25.0, None)
