import math

import numpy as np

from jigstack import device as dev
from jigstack.kit import Geometry, Instance

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"


def geometry(model=NMOS, w=0.74e-6, l=0.13e-6, ng=1, ad=2.5e-13, as_=2.5e-13, pd=2.2e-6, ps=2.2e-6):
    return Geometry(model, w, l, ng, ad, as_, pd, ps)


def transistor(name, drain, gate, source, bulk, model=NMOS, m=1, **figures):
    return Instance(name, drain, gate, source, bulk, geometry(model, **figures), m)


# the 0.74/0.13 um NMOS of the nand3 stack, on nodes of its own
PAIR = transistor("XM", "d", "g", "s", "b", ad=2.516e-13, as_=2.516e-13, pd=2.16e-6, ps=2.16e-6)


def table(low, high):
    # flat in temperature, log-linear from 0.05 V to 1.8 V
    return dev.Table(np.array([0.05, 1.8]), np.array([[math.log(low), 0, 0, 0], [math.log(high), 0, 0, 0]]))


def quiet_table():
    return dev.Table(np.array([0.05, 1.8]), np.full((2, 4), np.nan))


def flat_share(drain):
    return dev.Share(np.array([25.0]), np.array([0.05, 1.8]), np.full((1, 2), drain))


def whole_box():
    # the whole gate range usable everywhere in the sweep box
    return dev.Usable(np.array([-40.0, 125.0]), np.array([0.0, 1.65]), np.array([0.01, 1.8]),
                      np.full((2, 2, 2), -0.35), np.full((2, 2, 2), 0.6))


def fitted(geometry, threshold=None, core=None, drain_share=None, usable=None, **tables):
    # flat term tables and no channel correction, where a table given by
    # name replaces its default
    terms = {
        "gate_on": table(1e-15, 1e-11),
        "edge": table(2e-16, 5e-12),
        "diode": table(1e-15, 3e-14),
        "gidl": table(1e-17, 1e-12),
    }
    terms.update(tables)
    return dev.Device(
        geometry=geometry,
        threshold=threshold or dev.Threshold(vth0=0.45, kappa=8e-4, k1=0.3, k2=0.02, k3=1e-5),
        core=core or dev.Core(log_io=-15.0, m=1.5, eta=0.04, n0=1.4, n1=1.5e-3),
        channel=np.zeros(dev.channel_basis(0.0, 0.5, 0.0, 25.0).shape[-1]),
        drain_share=drain_share or flat_share(0.5),
        usable=usable,
        **terms,
    )


def stack_model(geometry, terms=True, usable=None):
    # small leakage in every term, or the channel alone without terms, for
    # the stack solutions
    if terms:
        tables = {"gate_on": table(1e-16, 1e-12), "edge": table(1e-17, 1e-13), "diode": table(1e-16, 1e-15),
                  "gidl": table(1e-18, 1e-14)}
    else:
        tables = {name: quiet_table() for name in dev.TERMS}
    return fitted(
        geometry,
        threshold=dev.Threshold(vth0=0.45, kappa=6e-4, k1=0.3, k2=0.0, k3=0.0),
        core=dev.Core(log_io=-15.0 if geometry.model == NMOS else -16.0, m=1.5, eta=0.04, n0=1.4, n1=1e-3),
        usable=usable,
        **tables,
    )
