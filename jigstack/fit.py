import numpy as np
from scipy.optimize import least_squares

from jigstack import device as dev

TERM_START = 0.05

# the gate never sits below the bulk in a cell, and the drain stays inside
# the junction sweep
VDB_MAX = 1.8
RIDGE = 1e-8
TERMS = ("gate_on", "edge", "diode", "gidl")


class FitError(Exception):
    pass


def fit_threshold(sweep_list):
    temps = np.concatenate([np.full(len(s.threshold), s.temp) for s in sweep_list])
    vsb = np.concatenate([s.threshold_vsb for s in sweep_list])
    measured = np.concatenate([s.threshold for s in sweep_list])
    dt = dev.kelvin(temps) - dev.T0

    def residual(p):
        vth0, kappa, k1, k2, k3 = p
        body = k1 * (np.sqrt(dev.PHI + vsb) - np.sqrt(dev.PHI)) - k2 * vsb + k3 * dt * vsb
        return vth0 - kappa * dt + body - measured

    result = least_squares(residual, [0.45, 1e-3, 0.3, 0.0, 0.0], method="lm")
    if not result.success:
        raise FitError(f"threshold fit: {result.message}")
    return dev.Threshold(*map(float, result.x)), float(np.abs(result.fun).max())


def term_data(sweep_list, name, geometry):
    voltage = np.concatenate([s.gate_v for s in sweep_list])
    temps = np.concatenate([np.full(len(s.gate_v), s.temp) for s in sweep_list])
    share = 1.0 + geometry.as_ / geometry.ad
    if name == "gate_on":
        current = np.concatenate([s.gate_on / 2.0 for s in sweep_list])
    elif name == "edge":
        current = np.concatenate([-s.edge for s in sweep_list])
    elif name == "diode":
        current = np.concatenate([s.diode / share for s in sweep_list])
    elif name == "gidl":
        current = np.concatenate([s.junction - s.diode / share for s in sweep_list])
    else:
        current = np.concatenate([s.junction for s in sweep_list])
    keep = voltage >= TERM_START
    return voltage[keep], temps[keep], current[keep]


def fit_terms(geometry, sweep_list):
    tables = {name: dev.Table.fit(*term_data(sweep_list, name, geometry)) for name in ("gate_on", "edge", "diode")}

    # tunnelling is kept only where it stands clear of the diode, and is
    # linear in the temperature variable because the diode hides it at the
    # hot end, where a cubic would run away
    voltage, temps, current = term_data(sweep_list, "gidl", geometry)
    _, _, bulk = term_data(sweep_list, "bulk", geometry)
    tables["gidl"] = dev.Table.fit(voltage, temps, current, floor=0.02 * bulk, degree=1, least=3, ceiling=0.5 * bulk)
    return tables


def stack(sweep_list, field):
    return np.concatenate([getattr(s, field) for s in sweep_list])


def channel_data(model, sweep_list):
    temps = np.concatenate([np.full(len(s.vgs), s.temp) for s in sweep_list])
    vgs, vds, vsb = stack(sweep_list, "vgs"), stack(sweep_list, "vds"), stack(sweep_list, "vsb")
    source, drain = stack(sweep_list, "source"), stack(sweep_list, "drain")

    gate_source = model.gate_side(vgs, temps)
    gate_drain = model.gate_side(vgs - vds, temps)
    junction_source = model.junction_current(vsb, vgs, temps, model.as_ / model.ad)
    junction_drain = model.junction_current(vds + vsb, vgs - vds, temps)
    channel = source - gate_source + junction_source
    others = np.abs(gate_source) + np.abs(gate_drain) + junction_source + junction_drain

    # the channel is used where the other terms of the source terminal are
    # below a third of it, and in subthreshold only, as the correction is
    # frozen above threshold
    limit = model.vth(vsb, vds, temps)
    usable = ((channel > 3.0 * (np.abs(gate_source) + junction_source)) & (channel > 0) & (vgs <= limit)
              & (vgs + vsb >= 0) & (vds + vsb <= VDB_MAX))
    weight = np.where(usable, channel / np.maximum(channel + others, 1e-300), 0.0)
    return dict(temps=temps, vgs=vgs, vds=vds, vsb=vsb, channel=channel, drain=drain, weight=weight, usable=usable)


def fit_core(model, data):
    pick = data["usable"] & (data["vgs"] <= model.vth(data["vsb"], data["vds"], data["temps"]) - 0.1)
    args = [data[name][pick] for name in ("vgs", "vds", "vsb", "temps")]
    target = np.log(data["channel"][pick])
    weight = data["weight"][pick]

    def residual(p):
        model.core = dev.Core(*p)
        return weight * (model.log_core(*args) - target)

    result = least_squares(residual, [np.log(3e-7), 1.0, 0.05, 1.35, 0.0], method="lm")
    if not result.success:
        raise FitError(f"core fit: {result.message}")
    model.core = dev.Core(*map(float, result.x))


def fit_correction(model, data):
    pick = data["usable"]
    args = [data[name][pick] for name in ("vgs", "vds", "vsb", "temps")]
    weight = data["weight"][pick]
    target = np.log(data["channel"][pick]) - model.log_core(*args)
    basis = dev.channel_basis(*args) * weight[:, None]
    size = basis.shape[1]
    system = np.vstack([basis, np.sqrt(RIDGE) * np.eye(size)])
    rhs = np.concatenate([target * weight, np.zeros(size)])
    coefficients, *_ = np.linalg.lstsq(system, rhs, rcond=None)
    model.channel = coefficients


def sweep_currents(model, vgs, vds, vsb, temps):
    # terminal currents of a sweep point in the sweep's own frame
    sign = 1.0 if model.model.endswith("nmos") else -1.0
    zero = np.zeros_like(vgs)
    currents = model.currents(sign * vds, sign * vgs, zero, -sign * vsb, temps)
    return tuple(sign * current for current in currents)


def relative(predicted, measured):
    error = predicted / measured - 1.0
    return {"max_pct": 100 * float(np.abs(error).max()), "rms_pct": 100 * float(np.sqrt(np.mean(error**2)))}


def residuals(model, geometry, sweep_list):
    out = {}
    for name in ("gate_on", "edge", "diode"):
        voltage, temps, measured = term_data(sweep_list, name, geometry)
        keep = (voltage >= 0.1) & (measured > 0)
        if name == "gate_on":
            predicted = model.gate_side(voltage, temps)
        elif name == "edge":
            predicted = -model.gate_side(-voltage, temps)
        else:
            predicted = model.diode(voltage, temps)
        out[name] = relative(predicted[keep], measured[keep])

    # tunnelling is judged with the diode, on the bulk current it shares
    voltage, temps, measured = term_data(sweep_list, "bulk", geometry)
    keep = (voltage >= 0.1) & (measured > 0)
    predicted = model.junction_current(voltage, -voltage, temps) + model.diode(np.zeros_like(voltage), temps)
    out["bulk"] = relative(predicted[keep], measured[keep])

    # the channel is judged on the drain terminal in subthreshold
    temps = np.concatenate([np.full(len(s.vgs), s.temp) for s in sweep_list])
    vgs, vds, vsb = stack(sweep_list, "vgs"), stack(sweep_list, "vds"), stack(sweep_list, "vsb")
    measured = stack(sweep_list, "drain")
    keep = ((vds >= 0.05) & (vgs <= model.vth(vsb, vds, temps)) & (vgs + vsb >= 0) & (vds + vsb <= VDB_MAX)
            & (measured > 0))
    predicted = sweep_currents(model, vgs, vds, vsb, temps)[0]
    out["channel"] = relative(predicted[keep], measured[keep])
    return out


def fit_device(geometry, sweep_list):
    threshold, threshold_error = fit_threshold(sweep_list)
    tables = fit_terms(geometry, sweep_list)
    model = dev.Device(
        key=geometry.key,
        model=geometry.model,
        w=geometry.w,
        l=geometry.l,
        ng=geometry.ng,
        ad=geometry.ad,
        as_=geometry.as_,
        threshold=threshold,
        core=dev.Core(np.log(3e-7), 1.0, 0.05, 1.35, 0.0),
        channel=np.zeros(dev.channel_basis(0.0, 0.5, 0.0, 25.0).shape[-1]),
        **tables,
    )
    data = channel_data(model, sweep_list)
    fit_core(model, data)
    fit_correction(model, data)
    report = residuals(model, geometry, sweep_list)
    report["threshold"] = {"max_mv": 1e3 * threshold_error}
    return model, report
