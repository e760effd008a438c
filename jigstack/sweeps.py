import math
import numbers
from dataclasses import dataclass, replace

import numpy as np

from jigstack import pool as jobs
from jigstack.kit import geometry_key

FIT_TEMPERATURES = (-40.0, -15.0, 10.0, 25.0, 55.0, 70.0, 100.0, 125.0)
DEVICE_TYPES = ("sg13_lv_nmos", "sg13_lv_pmos")

SUB_VGS = tuple(round(-0.35 + 0.05 * k, 4) for k in range(20))
SUB_VDS = (0.01, 0.025, 0.05, 0.1, 0.2, 0.35, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5, 1.65, 1.8)
SUB_VSB = (0.0, 0.1, 0.2, 0.35, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5, 1.65)
GATE_V = tuple(round(0.05 * k, 4) for k in range(37))
THRESHOLD_VDS = 0.05
THRESHOLD_VSB = SUB_VSB
THRESHOLD_VGS = (-0.2, 1.2, 0.005)
THRESHOLD_DENSITY = 100e-9
SWEEP_ABSTOL = "1e-18"


# longer channels swept for length scaling
DOUBLED_LENGTHS = (
    geometry_key("sg13_lv_nmos", 0.74e-6, 0.13e-6, 1),
    geometry_key("sg13_lv_pmos", 1.12e-6, 0.13e-6, 1),
)


def geometries(kit, cells, doubled_lengths=()):
    found = {}
    for cell in cells:
        for device in kit.subcircuit(cell).devices:
            if device.geometry.model not in DEVICE_TYPES:
                raise ValueError(f"{cell}: device {device.name} has model {device.geometry.model}")
            found.setdefault(device.geometry.key, device.geometry)

    # longer channels for length scaling
    for key in doubled_lengths:
        base = found[key]
        longer = replace(base, l=2 * base.l)
        found.setdefault(longer.key, longer)
    return [found[key] for key in sorted(found)]


def threshold_current(geometry):
    return THRESHOLD_DENSITY * geometry.w / geometry.l


def figures():
    names = []
    for a in range(len(SUB_VSB)):
        for b in range(len(SUB_VDS)):
            for c in range(len(SUB_VGS)):
                names += [f"sd_{a}_{b}_{c}", f"ss_{a}_{b}_{c}"]
    names += [f"vth_{a}" for a in range(len(THRESHOLD_VSB))]
    names += [f"gon_{k}" for k in range(len(GATE_V))]
    for k in range(len(GATE_V)):
        names += [f"edge_{k}", f"junc_{k}"]
    names += [f"diode_{k}" for k in range(len(GATE_V))]
    names += [f"ijd_{k}" for k in range(len(GATE_V))]
    names += [f"ijs_{k}" for k in range(len(GATE_V))]
    return tuple(names)


def deck(geometry, process, temp, abstol=SWEEP_ABSTOL):
    return jobs.render(
        "device_sweep.sp",
        **geometry.instance(),
        process=process,
        temp=f"{temp:g}",
        abstol=abstol,
        sign=geometry.sign,
        sub_vgs=SUB_VGS,
        sub_vds=SUB_VDS,
        sub_vsb=SUB_VSB,
        vgs_step=0.05,
        threshold_vds=THRESHOLD_VDS,
        threshold_vsb=THRESHOLD_VSB,
        threshold_vgs=THRESHOLD_VGS,
        threshold_current=f"{threshold_current(geometry):.6g}",
        gate_v=GATE_V,
        gate_step=0.05,
    )


def job(geometry, process, temp, abstol=SWEEP_ABSTOL, forbidden=()):
    name = f"{geometry.key}@{temp:g}C/{process}"
    if abstol != SWEEP_ABSTOL:
        name += f"/abstol={abstol}"
    return jobs.Job(deck(geometry, process, temp, abstol), figures(), name=name, forbidden=forbidden)


@dataclass
class Sweep:
    temp: float
    vgs: np.ndarray
    vds: np.ndarray
    vsb: np.ndarray
    drain: np.ndarray
    source: np.ndarray
    threshold_vsb: np.ndarray
    threshold: np.ndarray
    gate_v: np.ndarray
    gate_on: np.ndarray
    edge: np.ndarray
    junction: np.ndarray
    diode: np.ndarray
    drain_diode: np.ndarray
    source_diode: np.ndarray


def unpack(values, temp):
    # exactly the sweep's figures, each a finite number
    names = figures()
    where = f"sweep at {temp:g} C"
    missing = [name for name in names if name not in values]
    if missing:
        more = f" and {len(missing) - 1} more" if len(missing) > 1 else ""
        raise jobs.FigureError(f"{where}: figure {missing[0]}{more} missing")
    extra = sorted(set(values) - set(names), key=str)
    if extra:
        raise jobs.FigureError(f"{where}: {extra[0]!r} is not a figure of the sweep")
    for name in names:
        value = values[name]
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real):
            raise jobs.FigureError(f"{where}: figure {name} is not a number: {value!r}")
        if not math.isfinite(value):
            raise jobs.FigureError(f"{where}: figure {name} is not finite: {value}")

    vsb, vds, vgs = np.meshgrid(SUB_VSB, SUB_VDS, SUB_VGS, indexing="ij")
    shape = vsb.shape

    def grid(prefix):
        out = np.empty(shape)
        for a in range(shape[0]):
            for b in range(shape[1]):
                for c in range(shape[2]):
                    out[a, b, c] = values[f"{prefix}_{a}_{b}_{c}"]
        return out.ravel()

    count = len(GATE_V)
    return Sweep(
        temp=temp,
        vgs=vgs.ravel(),
        vds=vds.ravel(),
        vsb=vsb.ravel(),
        drain=grid("sd"),
        source=grid("ss"),
        threshold_vsb=np.array(THRESHOLD_VSB),
        threshold=np.array([values[f"vth_{a}"] for a in range(len(THRESHOLD_VSB))]),
        gate_v=np.array(GATE_V),
        gate_on=np.array([values[f"gon_{k}"] for k in range(count)]),
        edge=np.array([values[f"edge_{k}"] for k in range(count)]),
        junction=np.array([values[f"junc_{k}"] for k in range(count)]),
        diode=np.array([values[f"diode_{k}"] for k in range(count)]),
        drain_diode=np.array([values[f"ijd_{k}"] for k in range(count)]),
        source_diode=np.array([values[f"ijs_{k}"] for k in range(count)]),
    )


def run(pool, geometry_list, process, temperatures=FIT_TEMPERATURES):
    plan = [(geometry, temp) for geometry in geometry_list for temp in temperatures]
    results = pool.run([job(geometry, process, temp) for geometry, temp in plan], stage=f"sweeps {process}")
    sweeps = {}
    for (geometry, temp), values in zip(plan, results):
        sweeps.setdefault(geometry.key, []).append(unpack(values, temp))
    return sweeps
