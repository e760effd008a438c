import json
import math

import numpy as np
import pytest

from jigstack import device_playback as dp
from jigstack import fit, pool, residuals, sweeps
from jigstack.device import ModelError, Share, load, model_path
from transistors import fitted, flat_share, geometry, quiet_table, table, whole_box

PROCESSES = ("tt", "ss", "ff")
LOW, HIGH = 1e-15, 3e-14
GEOMETRY = geometry(w=1.48e-6, ng=2, ad=2.812e-13, as_=5.032e-13, pd=2.24e-6, ps=4.32e-6)


def hand_diode(volts):
    return math.exp(math.log(LOW) + (volts - 0.05) / 1.75 * math.log(HIGH / LOW))


def nmos(share):
    quiet = quiet_table()
    return fitted(GEOMETRY, drain_share=share, usable=whole_box(), gate_on=quiet, edge=quiet, diode=table(LOW, HIGH),
                  gidl=quiet)


# split of the bare junction

@pytest.mark.parametrize("process", PROCESSES)
def test_every_single_gate_geometry_splits_its_junction_in_half(process):
    # one gate between two diffusions of equal area and perimeter: each takes
    # half by symmetry
    single = [model for model in load(process).devices.values() if model.geometry.ng == 1]
    assert single

    for model in single:
        np.testing.assert_array_equal(model.drain_share.drain, 0.5)
        drain = model.bare_diode(1.2, 125.0, drain=True)
        source = model.bare_diode(1.2, 125.0, drain=False)
        assert drain == source == pytest.approx(model.diode(1.2, 125.0) / 2, rel=1e-15)


@pytest.mark.parametrize("drain_volts, source_volts", [(1.0, 0.4), (0.4, 1.0)])
def test_unequal_sides_take_their_own_share_of_their_own_voltage(drain_volts, source_volts):
    # the gate sits at the higher diffusion, so neither side tunnels
    model = nmos(flat_share(0.3))
    gate = max(drain_volts, source_volts)

    bulk = model.currents(drain_volts, gate, source_volts, 0.0, 25.0)[3]

    expected = 0.3 * hand_diode(drain_volts) + 0.7 * hand_diode(source_volts)
    assert -bulk == pytest.approx(expected, rel=1e-12)


def test_a_side_at_zero_volts_has_no_diode():
    model = nmos(flat_share(0.3))

    assert model.bare_diode(0.0, 25.0, drain=False) == 0.0
    assert model.bare_diode(-0.2, 25.0, drain=True) == 0.0


# share grid

TEMPERATURES = np.array([-40.0, 25.0, 125.0])
VOLTAGES = np.array([0.05, 0.6, 1.8])
GRID = np.array([
    [0.49, 0.47, 0.46],
    [0.45, 0.43, 0.40],
    [0.38, 0.36, 0.31],
])


def bilinear(temp, volts):
    t = np.searchsorted(TEMPERATURES, temp) - 1
    v = np.searchsorted(VOLTAGES, volts) - 1
    x = (temp - TEMPERATURES[t]) / (TEMPERATURES[t + 1] - TEMPERATURES[t])
    y = (volts - VOLTAGES[v]) / (VOLTAGES[v + 1] - VOLTAGES[v])
    return ((1 - x) * (1 - y) * GRID[t, v] + x * (1 - y) * GRID[t + 1, v]
            + (1 - x) * y * GRID[t, v + 1] + x * y * GRID[t + 1, v + 1])


@pytest.mark.parametrize("temp, volts", [(0.0, 0.3), (50.0, 1.0), (110.0, 1.7)],
                         ids=["first intervals", "last intervals", "near the far corner"])
def test_share_off_the_grid_in_both_axes(temp, volts):
    share = Share(TEMPERATURES, VOLTAGES, GRID)

    assert share(volts, temp) == pytest.approx(bilinear(temp, volts), rel=1e-12)


@pytest.mark.parametrize("temp, volts, held", [
    (150.0, 1.0, (125.0, 1.0)),
    (-55.0, 1.0, (-40.0, 1.0)),
    (50.0, 2.2, (50.0, 1.8)),
    (50.0, 0.01, (50.0, 0.05)),
    (175.0, 2.2, (125.0, 1.8)),
])
def test_share_is_held_outside_its_grid(temp, volts, held):
    share = Share(TEMPERATURES, VOLTAGES, GRID)

    assert share(volts, temp) == pytest.approx(float(share(held[1], held[0])), rel=1e-15)


@pytest.mark.parametrize("drain, source, expected", [(3e-15, 1e-15, 0.75), (1e-15, 3e-15, 0.25)])
def test_share_fit_is_the_drain_current_over_both(drain, source, expected):
    temps = np.array([125.0, 25.0, 125.0, 25.0])
    voltage = np.array([1.8, 1.8, 0.05, 0.05])
    currents = np.array([drain, drain, 2 * drain, 4 * drain])
    share = Share.fit(temps, voltage, currents, currents * source / drain)

    assert share.temperature_c.tolist() == [25.0, 125.0]
    assert share.voltage.tolist() == [0.05, 1.8]
    np.testing.assert_allclose(share.drain, expected, rtol=1e-15)


@pytest.mark.parametrize("source", [0.0, -1e-15, math.nan, math.inf])
def test_share_fit_fails_on_a_current_that_is_not_positive(source):
    with pytest.raises(ValueError, match="at 25 C and 1.8 V are not both positive"):
        Share.fit([25.0, 25.0], [0.05, 1.8], [1e-15, 1e-15], [1e-15, source])


@pytest.mark.parametrize("temps, voltage", [
    ([25.0, 25.0, 125.0], [0.05, 1.8, 0.05]),
    ([25.0, 25.0, 125.0, 125.0], [0.05, 1.8, 0.05, 0.05]),
], ids=["missing node", "node twice"])
def test_share_fit_needs_one_point_at_each_node(temps, voltage):
    currents = np.full(len(temps), 1e-15)

    with pytest.raises(ValueError, match="junction point"):
        Share.fit(temps, voltage, currents, currents)


# fit

def sweep(temp, junction, diode, drain, source):
    values = {name: 1e-12 for name in sweeps.figures()}
    for k in range(len(sweeps.GATE_V)):
        values.update({f"junc_{k}": junction, f"diode_{k}": diode, f"ijd_{k}": drain, f"ijs_{k}": source})
    return sweeps.unpack(values, temp)


@pytest.mark.parametrize("drain, source, tunnelling", [(3e-15, 1e-15, 2e-15), (1e-15, 3e-15, 4e-15)])
def test_tunnelling_is_the_junction_less_the_drain_share_of_the_diode(drain, source, tunnelling):
    sweep_list = [sweep(25.0, 5e-15, 4e-15, drain, source), sweep(125.0, 5e-15, 4e-15, drain, source)]

    voltage, temps, current = fit.term_data(sweep_list, "gidl")

    assert voltage.min() == fit.TERM_START
    np.testing.assert_allclose(current, tunnelling, rtol=1e-12)
    np.testing.assert_allclose(fit.term_data(sweep_list, "diode")[2], 4e-15, rtol=0)


def test_fitted_share_of_the_sweeps():
    sweep_list = [sweep(25.0, 5e-15, 4e-15, 3e-15, 1e-15), sweep(125.0, 5e-15, 4e-15, 1e-15, 3e-15)]

    share = fit.fit_share(sweep_list)

    assert share.voltage.tolist() == list(sweeps.GATE_V[1:])
    np.testing.assert_allclose(share.drain, [[0.75] * 36, [0.25] * 36], rtol=1e-15)


def test_a_sweep_without_a_source_junction_current_fails():
    sweep_list = [sweep(25.0, 5e-15, 4e-15, 3e-15, 1e-15), sweep(125.0, 5e-15, 4e-15, 3e-15, 1e-15)]
    sweep_list[1].source_diode[5] = 0.0

    with pytest.raises(fit.FitError, match="drain share: .* at 125 C and 0.25 V are not both positive"):
        fit.fit_share(sweep_list)


# model file

def write(folder, entry):
    model_path("tt", folder).write_text(json.dumps({"process": "tt", "devices": [entry]}))


def test_model_file_round_trip_keeps_the_share(tmp_path):
    model = nmos(Share(TEMPERATURES, VOLTAGES, GRID))
    write(tmp_path, model.to_json())

    found = load("tt", tmp_path).devices[model.geometry.key]

    np.testing.assert_array_equal(found.drain_share.drain, GRID)
    assert found.currents(1.0, 0.0, 0.4, 0.0, 50.0) == pytest.approx(model.currents(1.0, 0.0, 0.4, 0.0, 50.0),
                                                                     rel=1e-15)


def test_model_file_without_a_share_fails_naming_it(tmp_path):
    entry = nmos(flat_share(0.4)).to_json()
    del entry["drain_share"]
    write(tmp_path, entry)

    with pytest.raises(ModelError, match="unreadable.*drain_share"):
        load("tt", tmp_path)


@pytest.mark.parametrize("change", [
    {"drain": [[1.2, 0.4]]},
    {"drain": [[0.0, 0.4]]},
    {"drain": [[float("nan"), 0.4]]},
    {"drain": [[0.4, 0.4, 0.4]]},
    {"voltage": [1.8, 0.05]},
    {"temperature_c": []},
], ids=["above one", "zero", "NaN", "wrong shape", "falling axis", "empty axis"])
def test_garbled_share_in_a_model_file_fails_naming_it(tmp_path, change):
    entry = nmos(flat_share(0.4)).to_json()
    entry["drain_share"].update(change)
    write(tmp_path, entry)

    with pytest.raises(ModelError, match="unreadable.*drain share"):
        load("tt", tmp_path)


@pytest.mark.parametrize("value", [None, "half", 0.5])
def test_share_that_is_no_grid_fails_naming_it(tmp_path, value):
    entry = nmos(flat_share(0.4)).to_json()
    entry["drain_share"] = value
    write(tmp_path, entry)

    with pytest.raises(ModelError, match="unreadable.*no drain share"):
        load("tt", tmp_path)


def test_residual_report_names_a_geometry_without_a_share():
    entry = nmos(flat_share(0.4)).to_json()
    del entry["drain_share"]

    with pytest.raises(residuals.ResidualError, match="sg13_lv_nmos:w=1.48u:l=0.13u:ng=2 has no readable drain share"):
        residuals.drain_shares({"devices": [entry]})


# second simulation

def test_nor2_2_diodes_against_single_device_runs(tmp_path):
    # every diode term of 1 fA or more in each state of sg13g2_nor2_2 at ss,
    # 1.08 V and 125 C against PSP's junction current of the device run alone;
    # the split by area put the drain diode of XP1 in A&B 28.5 % low, and it
    # or a swapped share moves the drains of XN0 and XN1 in !A&!B by 16 % or 34 %
    (rows,) = dp.play_points([("sg13g2_nor2_2", "ss", 1.08, 125.0)], pool=pool.Pool(root=tmp_path))

    errors = {(row.state, row.device, term.side): term.error_pct for row in rows for term in row.terms
              if term.name == "diode" and abs(term.ngspice_a) >= 1e-15}

    assert {("A&B", "XP1", "drain"), ("A&B", "XP1", "source"), ("!A&!B", "XN0", "drain")} <= set(errors)
    assert all(abs(error) < 5.0 for error in errors.values()), errors


@pytest.mark.parametrize("cold, hot", [([0.45, 0.30], [0.20, 0.35]), ([0.30, 0.45], [0.35, 0.20])])
def test_residual_report_gives_the_least_and_greatest_share(cold, hot):
    model = nmos(Share(np.array([-40.0, 125.0]), np.array([0.05, 1.8]), np.array([cold, hot])))
    report = {term: {"max_pct": 0.5, "rms_pct": 0.1} for term in residuals.TERMS}
    report["drain"] = {"points": 10, "opposite_sign": 0, "beyond_factor_10": 0, "worst_factor": 2.0,
                       "largest_opposite_a": 0.0}
    document = {"residuals": {model.geometry.key: report}, "devices": [model.to_json()]}

    text = residuals.render({"tt": ("models/sg13g2_lv_tt.json", document)}, "jigstack residuals")

    # 25 C lies 65/165 of the way from -40 C to 125 C
    assert (f"| tt | {model.geometry.key} | 0.3585 | 0.3000 to 0.4500 at -40 C | 0.3197 to 0.3515 | "
            f"0.2000 to 0.3500 at 125 C | 0.2000 to 0.4500 |") in text.splitlines()
