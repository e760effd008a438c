import math

import numpy as np
import pytest

from jigstack.pool import FigureError
from jigstack.sweeps import GATE_V, SUB_VDS, SUB_VGS, SUB_VSB, THRESHOLD_VSB, deck, figures, job, unpack
from transistors import geometry

GEOMETRY = geometry(w=5.92e-6, ng=8, ad=1.1e-12, as_=1.3e-12, pd=9.4e-6, ps=12.1e-6)


def values():
    return {name: 1e-12 * (index + 1) for index, name in enumerate(figures())}


def without(name):
    found = values()
    del found[name]
    return found


def with_value(name, value):
    found = values()
    found[name] = value
    return found


def test_unpack_places_each_figure_at_its_bias():
    found = values()
    a, b, c = len(SUB_VSB) - 1, 2, len(SUB_VGS) - 3
    index = (a * len(SUB_VDS) + b) * len(SUB_VGS) + c
    last = len(GATE_V) - 1

    sweep = unpack(found, 55.0)

    assert sweep.temp == 55.0
    assert len(sweep.drain) == len(SUB_VSB) * len(SUB_VDS) * len(SUB_VGS)
    assert (sweep.vsb[index], sweep.vds[index], sweep.vgs[index]) == (SUB_VSB[a], SUB_VDS[b], SUB_VGS[c])
    assert sweep.drain[index] == found[f"sd_{a}_{b}_{c}"]
    assert sweep.source[index] == found[f"ss_{a}_{b}_{c}"]
    assert sweep.threshold.tolist() == [found[f"vth_{k}"] for k in range(len(THRESHOLD_VSB))]
    assert sweep.threshold_vsb.tolist() == list(THRESHOLD_VSB)
    assert sweep.gate_v.tolist() == list(GATE_V)
    assert (sweep.gate_on[last], sweep.edge[last], sweep.junction[last], sweep.diode[last]) == (
        found[f"gon_{last}"], found[f"edge_{last}"], found[f"junc_{last}"], found[f"diode_{last}"])


def test_unpack_takes_numpy_numbers():
    found = {name: np.float64(value) for name, value in values().items()}

    assert unpack(found, 25.0).drain[0] == 1e-12


@pytest.mark.parametrize("name", ["sd_0_0_0", "ss_5_6_7", "vth_10", "gon_0", "edge_12", "junc_36", "diode_36"])
def test_unpack_fails_naming_a_missing_figure(name):
    with pytest.raises(FigureError, match=f"sweep at 25 C: figure {name} missing"):
        unpack(without(name), 25.0)


def test_unpack_of_nothing_fails_naming_the_first_figure():
    count = len(figures())

    with pytest.raises(FigureError, match=f"figure sd_0_0_0 and {count - 1} more missing"):
        unpack({}, -40.0)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, np.nan])
@pytest.mark.parametrize("name", ["sd_3_4_5", "vth_0", "diode_36"])
def test_unpack_fails_on_a_figure_that_is_not_finite(name, value):
    with pytest.raises(FigureError, match=f"figure {name} is not finite"):
        unpack(with_value(name, value), 25.0)


@pytest.mark.parametrize("value", ["1e-12", None, True, np.True_, [1e-12], 1e-12j])
@pytest.mark.parametrize("name", ["ss_0_0_0", "gon_3"])
def test_unpack_fails_on_a_figure_that_is_not_a_number(name, value):
    with pytest.raises(FigureError, match=f"figure {name} is not a number"):
        unpack(with_value(name, value), 25.0)


@pytest.mark.parametrize(
    "extra",
    [
        f"sd_0_0_{len(SUB_VGS)}",
        f"ss_{len(SUB_VSB)}_0_0",
        f"vth_{len(THRESHOLD_VSB)}",
        f"gon_{len(GATE_V)}",
        f"diode_{len(GATE_V)}",
        "sd_0_0",
        "SD_0_0_0",
        "id",
        7,
    ],
)
def test_unpack_fails_on_a_figure_the_sweep_does_not_print(extra):
    with pytest.raises(FigureError, match="is not a figure of the sweep"):
        unpack(with_value(extra, 1e-12), 25.0)


def test_default_deck_keeps_the_tight_tolerance():
    lines = deck(GEOMETRY, "tt", 25.0).splitlines()

    assert ".option abstol=1e-18 vntol=1e-9" in lines
    assert job(GEOMETRY, "tt", 25.0).name == "sg13_lv_nmos:w=5.92u:l=0.13u:ng=8@25C/tt"


def test_deck_takes_another_tolerance():
    loose = job(GEOMETRY, "ss", -40.0, abstol="1e-16")

    assert ".option abstol=1e-16 vntol=1e-9" in loose.deck.splitlines()
    assert loose.deck.replace("abstol=1e-16", "abstol=1e-18") == deck(GEOMETRY, "ss", -40.0)
    assert loose.name.endswith("@-40C/ss/abstol=1e-16")
