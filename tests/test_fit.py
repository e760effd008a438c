import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from jigstack import device, fit, kit, leakage, pending, pool

CASES = Path(__file__).parent / "cases" / "fit"
MODEL = Path("models/sg13g2_lv_tt.json")
MODELS = [Path(f"models/sg13g2_lv_{process}.json") for process in ("tt", "ss", "ff")]
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
TERM_LIMIT_PCT = 1.5
RESIDUAL_ROW = "release:term-residual"
RESIDUAL_REASON = re.compile(
    r"worst diode (?P<diode>[0-9.]+) %, bulk (?P<bulk>[0-9.]+) % and channel (?P<channel>[0-9.]+) % "
    r"over the (?P<count>[0-9]+) geometries of (?P<path>\S+)\)")


@pytest.fixture(scope="module")
def models():
    return device.load("tt")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return pool.Pool(root=tmp_path_factory.mktemp("fit"))


def test_model_file_names_its_command():
    first = MODEL.read_text().splitlines()[1]
    assert '"generated_by": "make fit' in first
    assert json.loads(MODEL.read_text())["kit"] == kit.KIT_NAME


def test_slope_factor_against_the_decade_slope_of_one_sweep(models, runs):
    figures = runs.run([pool.Job((CASES / "subthreshold_pair.sp").read_text(), ("source_low", "source_high"))])[0]

    # decade slope of the ngspice pair: mV per decade over 100 mV of gate at vds = 1.2 V
    slope = 0.1 / math.log10(figures["source_high"] / figures["source_low"])
    thermal = BOLTZMANN * 298.15 / CHARGE
    measured_n = slope / (thermal * math.log(10))
    assert 1.2 < measured_n < 1.6

    nmos = models.device(kit.geometry_key("sg13_lv_nmos", 0.74e-6, 0.13e-6, 1))
    low = float(nmos.channel_current(0.05, 1.2, 0.0, 25.0))
    high = float(nmos.channel_current(0.15, 1.2, 0.0, 25.0))
    fitted_n = 0.1 / (thermal * math.log(high / low))
    assert fitted_n == pytest.approx(measured_n, rel=0.02)


def test_on_gate_current_against_nand3_input_power(models, runs):
    figures = runs.run([pool.Job((CASES / "nand3_inputs.sp").read_text(), ("i_a", "i_b", "i_c"))])[0]
    measured = 1.2 * sum(figures.values())

    # three on NMOS at -40 C, each drawing gate current into both halves of its channel
    nmos = models.device(kit.geometry_key("sg13_lv_nmos", 0.74e-6, 0.13e-6, 1))
    on_gate = 3 * 1.2 * 2 * float(nmos.gate_side(1.2, -40.0))
    assert 0.9 * measured < on_gate < measured

    states = dict(leakage.solve_states("sg13g2_nand3_1", "tt", 1.2, -40.0, models, kit.Kit()))
    assert states["A&B&C"].input_power == pytest.approx(measured, rel=0.01)


def residuals(term, path):
    document = json.loads(path.read_text())
    return {key: report[term]["max_pct"] for key, report in document["residuals"].items()}


@pytest.mark.parametrize("path", MODELS, ids=str)
@pytest.mark.parametrize("term", ["gate_on", "edge"])
def test_term_residual_within_budget(term, path):
    worst = residuals(term, path)
    assert max(worst.values()) <= TERM_LIMIT_PCT, worst


@pytest.mark.parametrize("path", MODELS, ids=str)
@pytest.mark.parametrize("term", ["diode", "bulk", "channel"])
@pytest.mark.xfail(strict=True, reason="listed miss: term residual over the 1.5 % budget somewhere on its sweep")
def test_term_residual_over_budget(term, path):
    worst = residuals(term, path)
    assert max(worst.values()) <= TERM_LIMIT_PCT, worst


# pending row against the model file
def stale_figures(reason, document, path=MODEL):
    matches = [match for match in RESIDUAL_REASON.finditer(reason) if Path(match["path"]) == path]
    if len(matches) != 1:
        raise ValueError(f"{RESIDUAL_ROW}: no residual figures of {path} in {reason!r}")
    (match,) = matches
    found = []
    count = len(document["residuals"])
    if int(match["count"]) != count:
        found.append(f"{match['count']} geometries against {count}")
    for term in ("diode", "bulk", "channel"):
        worst = max(report[term]["max_pct"] for report in document["residuals"].values())
        if f"{worst:.1f}" != match[term]:
            found.append(f"{term} {match[term]} % against {worst:.1f} %")
    return found


def residual_reason():
    rows = {row.key: row.reason for row in pending.read()}
    return rows.get(RESIDUAL_ROW)


@pytest.mark.parametrize("path", MODELS, ids=str)
def test_residual_row_matches_the_model_file(path):
    # with no row, every term must be within its budget
    reason = residual_reason()
    document = json.loads(path.read_text())
    if reason is None:
        over = {term: max(report[term]["max_pct"] for report in document["residuals"].values())
                for term in ("diode", "bulk", "channel")}
        assert all(value <= TERM_LIMIT_PCT for value in over.values()), f"{RESIDUAL_ROW} is missing: {over}"
        return
    assert stale_figures(reason, document, path) == []


@pytest.mark.parametrize("old, new", [
    ("channel 1838.6 %", "channel 1838.7 %"),
    ("channel 1838.6 %", "channel 1838.5 %"),
    ("over the 11 geometries", "over the 8 geometries"),
    ("worst diode 6.3 %", "worst diode 13.6 %"),
])
def test_residual_row_one_step_off_is_stale(old, new):
    reason = residual_reason()
    assert reason is not None, f"no {RESIDUAL_ROW} row to alter"
    assert old in reason
    assert stale_figures(reason.replace(old, new), json.loads(MODEL.read_text())) != []


def test_residual_row_without_figures_fails():
    with pytest.raises(ValueError, match="no residual figures"):
        stale_figures("the terms exceed their budget", json.loads(MODEL.read_text()))


# drain current at every sweep point, usable or not

def beyond_factor_10(path):
    document = json.loads(path.read_text())
    return sum(report["drain"]["beyond_factor_10"] for report in document["residuals"].values())


@pytest.mark.parametrize("path", MODELS, ids=str)
@pytest.mark.xfail(strict=True, reason="listed miss: drain currents beyond a factor of 10 at some sweep points")
def test_every_sweep_point_within_a_factor_of_10(path):
    assert beyond_factor_10(path) == 0


def test_residual_row_gives_the_counts_beyond_a_factor_of_10():
    tt, ss, ff = (f"{beyond_factor_10(path)} ({path.stem.rsplit('_', 1)[1]})" for path in MODELS)

    assert f"the drain current of {tt}, {ss} and {ff} of the" in residual_reason()


# glitches of the bare-junction sweep

@pytest.mark.parametrize("factor, found", [(1.21, True), (1.19, False), (1 / 1.21, True), (1 / 1.19, False)])
def test_a_junction_point_off_its_neighbours_is_a_glitch(factor, found):
    values = np.array([1e-16, 2e-16, 4e-16 * factor, 8e-16, 1.6e-15])
    assert fit.glitches(values).tolist() == [False, False, found, False, False]


def test_a_deep_glitch_takes_its_inner_neighbour_with_it_at_either_side_of_the_sweep():
    # the neighbour sits off the mean of the glitch and its other neighbour
    assert fit.glitches(np.array([1e-16, 5e-18, 4e-16, 8e-16, 1.6e-15])).tolist() == [False, True, True, False, False]
    assert fit.glitches(np.array([1e-16, 2e-16, 4e-16, 3e-14, 1.6e-15])).tolist() == [False, False, True, True, False]


def test_a_non_positive_point_between_positive_neighbours_is_a_glitch_and_an_end_never_is():
    assert fit.glitches(np.array([0.0, 2e-16, -1e-16, 8e-16, 5e-14])).tolist() == [False, False, True, False, False]


def test_a_point_beside_a_non_positive_neighbour_or_a_short_sweep_has_no_glitch():
    assert not fit.glitches(np.array([0.0, 3e-14, 4e-16])).any()
    assert not fit.glitches(np.array([1e-16, 5e-18])).any()
