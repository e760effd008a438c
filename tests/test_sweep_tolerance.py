import math

import numpy as np
import pytest

from jigstack import sweeps
from jigstack.pool import FigureError
from jigstack.sweep_tolerance import (
    CURRENT_FAMILIES,
    Stepping,
    changes,
    relative_change,
    report,
    summarise,
    summaries,
    verdict,
)


def sweep(scale=1.0, **changed):
    values = {name: scale * 1e-12 * (index + 1) for index, name in enumerate(sweeps.figures())}
    values.update(changed)
    return values


def compared(reference, trial, deck="deck", names=None):
    return summarise(changes(deck, reference, trial, names))


def test_change_just_past_the_limit_counts():
    found = compared(sweep(), sweep(sd_2_3_4=sweep()["sd_2_3_4"] * 1.0011))

    assert found["sd"].over == 1
    assert found["sd"].worst.figure == "sd_2_3_4"
    assert found["sd"].worst.size == pytest.approx(1.1e-3)
    assert all(found[name].over == 0 for name in CURRENT_FAMILIES if name != "sd")


def test_change_just_under_the_limit_does_not_count():
    found = compared(sweep(), sweep(gon_5=sweep()["gon_5"] * 0.9991))

    assert found["gon"].over == 0
    assert found["gon"].worst.figure == "gon_5"
    assert found["gon"].worst.size == pytest.approx(0.9e-3)


def test_negative_currents_change_by_their_magnitude():
    assert relative_change(-2e-15, -2.004e-15) == pytest.approx(2e-3)
    assert relative_change(-2e-15, 2e-15) == pytest.approx(2.0)


@pytest.mark.parametrize("order", [("small", "large"), ("large", "small")])
def test_worst_is_the_largest_change_in_either_order(order):
    reference = sweep()
    trials = {
        "small": sweep(ss_1_1_1=reference["ss_1_1_1"] * 1.005),
        "large": sweep(ss_7_7_7=reference["ss_7_7_7"] * 0.97),
    }

    found = summarise(change for deck in order for change in changes(deck, reference, trials[deck]))

    assert (found["ss"].worst.deck, found["ss"].worst.figure) == ("large", "ss_7_7_7")
    assert found["ss"].worst.reference == reference["ss_7_7_7"]
    assert found["ss"].worst.trial == trials["large"]["ss_7_7_7"]
    assert found["ss"].worst.size == pytest.approx(0.03)
    assert found["ss"].over == 2


def test_zero_reference_gives_an_infinite_change():
    found = compared(sweep(diode_0=0.0, junc_3=-1e-13), sweep(diode_0=1e-21, junc_3=-2e-13))

    assert math.isinf(found["diode"].worst.size)
    assert (found["diode"].worst.figure, found["diode"].worst.reference) == ("diode_0", 0.0)
    assert found["diode"].over == 1
    assert found["diode"].count == len(sweeps.GATE_V)


def test_zero_at_both_settings_has_not_moved():
    found = compared(sweep(edge_0=0.0), sweep(edge_0=-0.0))

    assert found["edge"].over == 0
    assert relative_change(0.0, -0.0) == 0.0


def test_infinite_change_is_reported_and_wins_the_verdict():
    found = compared(sweep(diode_0=0.0), sweep(diode_0=1e-21))
    stepping = {"tt": Stepping(1, {"1e-18": ["deck"], "1e-16": []})}

    text = report(found, summaries(), stepping, ["tt"], "jigstack sweep-tolerance --process tt", 1)

    assert "| diode | 37 | infinite | deck | diode_0 | 0 | 1e-21 | 1 |" in text
    assert "None of the 11 threshold voltages moved." in text
    assert "Every deck stepped at one setting or the other." in text
    assert verdict(found, ["tt"]).startswith("Abstol 1e-16 moves 1 of ")
    assert "the largest by infinite" in verdict(found, ["tt"])


def test_thresholds_are_compared_in_millivolts_apart_from_the_currents():
    found = compared(sweep(vth_4=0.41), sweep(vth_4=0.4125))

    assert found["vth"].worst.figure == "vth_4"
    assert found["vth"].worst.size == pytest.approx(2.5)
    assert found["vth"].count == len(sweeps.THRESHOLD_VSB)
    assert sum(found[name].count for name in CURRENT_FAMILIES) == len(sweeps.figures()) - len(sweeps.THRESHOLD_VSB)
    assert sum(found[name].over for name in CURRENT_FAMILIES) == 0


@pytest.mark.parametrize("side", ["reference", "trial"])
@pytest.mark.parametrize("name", ["sd_0_0_0", "vth_10", "diode_36"])
def test_missing_figure_fails(side, name):
    values = {"reference": sweep(), "trial": sweep()}
    del values[side][name]

    with pytest.raises(FigureError, match=f"deck at abstol 1e-1[68]: figure {name} missing"):
        compared(values["reference"], values["trial"])


@pytest.mark.parametrize("value", ["1e-12", None, True, np.True_, 1e-12j, math.nan, math.inf])
@pytest.mark.parametrize("side", ["reference", "trial"])
def test_garbled_figure_fails(side, value):
    values = {"reference": sweep(), "trial": sweep()}
    values[side]["junc_9"] = value

    with pytest.raises(FigureError, match="figure junc_9 is not (a number|finite)"):
        compared(values["reference"], values["trial"])


def test_figure_of_no_family_fails():
    with pytest.raises(FigureError, match="belongs to no sweep family"):
        compared({"id_0": 1e-12}, {"id_0": 1e-12}, names=["id_0"])


def test_report_gives_the_threshold_move_and_the_decks_that_never_stepped():
    found = compared(sweep(vth_2=0.5), sweep(vth_2=0.5015), deck="stepped")
    steady = compared(sweep(), sweep(sd_0_0_0=2e-12), deck="steady")
    stepping = {"ff": Stepping(2, {"1e-18": ["stepped"], "1e-16": []}, 1)}

    text = report(found, steady, stepping, ["ff"], "jigstack sweep-tolerance --process ff", 1)

    assert "moved by at most 1.5 mV, in vth_2 of stepped (0.5 V at abstol 1e-18 and 0.5015 V at 1e-16)" in text
    assert "| ff | 2 | 1 | 0 |" in text
    assert "In the 1 decks that stepped at neither setting, 1 of " in text
    assert "the largest by 100 % in sd_0_0_0 of steady" in text
