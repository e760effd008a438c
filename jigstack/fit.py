import numpy as np
from scipy.optimize import least_squares

from jigstack import device as dev
from jigstack import sweeps

TERM_START = 0.05

# the gate never sits below the bulk in a cell, and the drain stays inside
# the junction sweep
VDB_MAX = 1.8

# a parameter is kept only where its value is at least this many standard
# errors, with the residual floored at one part in a million of the current
# (or a microvolt of threshold), the resolution of a sweep's figures; a
# parameter below it moves with the last bits of the data and the machine
SIGNIFICANCE = 3.0
RESOLUTION = 1e-6

THRESHOLD_NAMES = ("vth0", "kappa", "k1", "k2", "k3", "kappa2")
CORE_NAMES = ("log_io", "m", "eta", "n0", "n1")
CORE_START = (np.log(3e-7), 1.0, 0.05, 1.35, 0.0)
CORE_SCALE = (1.0, 0.1, 0.01, 0.1, 1e-4)
CORE_EVALUATIONS = 2000
CORE_POLISH = 20

# every sweep point's drain current within this factor of ngspice's
DRAIN_FACTOR = 10.0

# a bare-junction point this far from the geometric mean of its two voltage
# neighbours is a glitch of ngspice's DC sweep (one 0.15 V point of the ff
# 1 um PMOS at 10 C reads 27 times low) and is left out of the fit
GLITCH_FACTOR = 1.2


class FitError(Exception):
    pass


def reduction(matrix, target):
    # Householder QR on unit-norm columns; every subset of the columns is
    # then solved from the triangle alone
    norms = np.sqrt(np.einsum("ij,ij->j", matrix, matrix))
    if not (norms > 0).all():
        raise FitError("least squares: a basis column is zero on every point")
    q, r = np.linalg.qr(matrix / norms)
    projected = q.T @ target
    rest = target - q @ projected
    return norms, r, projected, float(rest @ rest), len(target)


def subset_solve(reduced, keep):
    norms, r, projected, rest, count = reduced
    keep = np.asarray(keep, dtype=int)
    q, triangle = np.linalg.qr(r[:, keep])
    inner = q.T @ projected
    scaled = np.linalg.solve(triangle, inner)
    misfit = rest + float(np.sum((projected - q @ inner) ** 2))
    freedom = max(count - len(keep), 1)
    sigma = max(np.sqrt(misfit / freedom), RESOLUTION)
    inverse = np.linalg.inv(triangle)
    errors = sigma * np.sqrt(np.einsum("ij,ij->i", inverse, inverse))
    return scaled / norms[keep], errors / norms[keep]


def determined(matrix, target, protected=(), keep=None):
    # backward elimination: drop the least determined column until every
    # column left stands at SIGNIFICANCE standard errors; with keep, solve
    # on those columns alone
    reduced = reduction(matrix, target)
    size = matrix.shape[1]
    fixed = keep is not None
    keep = list(range(size)) if keep is None else sorted(keep)
    while True:
        values, errors = subset_solve(reduced, keep)
        if fixed:
            break
        ratio = np.abs(values) / errors
        candidates = [k for k, column in enumerate(keep) if column not in protected]
        if not candidates:
            break
        weakest = min(candidates, key=lambda k: (ratio[k], keep[k]))
        if ratio[weakest] >= SIGNIFICANCE:
            break
        del keep[weakest]
    coefficients = np.zeros(size)
    coefficients[keep] = values
    return coefficients, [column for column in range(size) if column not in keep]


def names_removed(names, removed):
    return [names[k] for k in removed]


def indices_of(names, removed):
    return None if removed is None else [k for k, name in enumerate(names) if name not in removed]


def fit_threshold(sweep_list, removed=None):
    temps = np.concatenate([np.full(len(s.threshold), s.temp) for s in sweep_list])
    vsb = np.concatenate([s.threshold_vsb for s in sweep_list])
    measured = np.concatenate([s.threshold for s in sweep_list])
    dt = dev.kelvin(temps) - dev.T0

    # vth = vth0 - kappa dt + k1 (sqrt(phi + vsb) - sqrt(phi)) - k2 vsb + k3 dt vsb - kappa2 dt^2
    basis = np.stack([np.ones_like(dt), -dt, np.sqrt(dev.PHI + vsb) - np.sqrt(dev.PHI), -vsb, dt * vsb, -dt * dt],
                     axis=-1)
    values, dropped = determined(basis, measured, protected=(0, 1), keep=indices_of(THRESHOLD_NAMES, removed))
    worst = float(np.abs(basis @ values - measured).max())
    return dev.Threshold(*map(float, values)), worst, names_removed(THRESHOLD_NAMES, dropped)


def glitches(values):
    # interior points only, each against its two neighbours in voltage
    values = np.asarray(values, dtype=float)
    found = np.zeros(values.shape, dtype=bool)
    if values.ndim != 1 or len(values) < 3:
        return found
    positive = values > 0
    logs = np.log(np.where(positive, values, 1.0))
    middle = 0.5 * (logs[:-2] + logs[2:])
    clear = positive[:-2] & positive[2:]
    found[1:-1] = clear & (~positive[1:-1] | (np.abs(logs[1:-1] - middle) > np.log(GLITCH_FACTOR)))
    return found


def measured_share(sweep):
    # the drain's part of the bare junction, from PSP's junction current of
    # each diffusion; zero where both are zero, at zero volts
    total = sweep.drain_diode + sweep.source_diode
    return np.divide(sweep.drain_diode, total, out=np.zeros_like(total), where=total != 0)


def term_data(sweep_list, name):
    voltage = np.concatenate([s.gate_v for s in sweep_list])
    temps = np.concatenate([np.full(len(s.gate_v), s.temp) for s in sweep_list])
    if name == "gate_on":
        current = np.concatenate([s.gate_on / 2.0 for s in sweep_list])
    elif name == "edge":
        current = np.concatenate([-s.edge for s in sweep_list])
    elif name == "diode":
        current = np.concatenate([s.diode for s in sweep_list])
    elif name == "gidl":
        current = np.concatenate([s.junction - measured_share(s) * s.diode for s in sweep_list])
    else:
        current = np.concatenate([s.junction for s in sweep_list])
    keep = voltage >= TERM_START
    if name in ("diode", "gidl", "bulk"):
        keep &= ~np.concatenate([glitches(s.diode) for s in sweep_list])
    return voltage[keep], temps[keep], current[keep]


def fit_share(sweep_list):
    voltage = np.concatenate([s.gate_v for s in sweep_list])
    temps = np.concatenate([np.full(len(s.gate_v), s.temp) for s in sweep_list])
    drain = np.concatenate([s.drain_diode for s in sweep_list])
    source = np.concatenate([s.source_diode for s in sweep_list])
    keep = voltage >= TERM_START
    try:
        return dev.Share.fit(temps[keep], voltage[keep], drain[keep], source[keep])
    except ValueError as error:
        raise FitError(f"drain share: {error}") from None


def fit_terms(sweep_list):
    # the gate terms are cubic in the temperature variable, and the bare
    # junction quadratic with a cubic below its knot
    tables = {name: dev.Table.fit(*term_data(sweep_list, name)) for name in ("gate_on", "edge")}
    tables["diode"] = dev.Table.fit(*term_data(sweep_list, "diode"), knot_c=dev.JUNCTION_KNOT_C)

    # tunnelling is kept only where it stands clear of the diode, and is
    # linear in the temperature variable because the diode hides it at the
    # hot end, where a cubic would run away
    voltage, temps, current = term_data(sweep_list, "gidl")
    _, _, bulk = term_data(sweep_list, "bulk")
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
    junction_source = model.junction_current(vsb, vgs, temps, drain=False)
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


def core_jacobian(model, vgs, vds, vsb, temps):
    # derivatives of log_core by log_io, m, eta, n0 and n1
    vt = dev.thermal_voltage(temps)
    slope = model.slope(temps)
    dt = dev.kelvin(temps) - dev.T0
    x = (vgs - model.vth(vsb, vds, temps)) / (slope * vt)
    half = np.maximum(x / 2.0, -30.0)
    rise = 0.5 * (1.0 + np.tanh(half / 2.0)) / np.logaddexp(0.0, half)
    return np.stack([
        np.ones_like(x),
        np.log(dev.kelvin(temps) / dev.T0),
        rise * (vds - dev.VTH_VDS) / (slope * vt),
        -rise * x / slope,
        -rise * x * dt / slope,
    ], axis=-1)


def polish(residual, jacobian, point, scale, magnitude):
    # the steps end at the first one that is no less than half the step
    # before it and moves no parameter further than one rounding of every
    # residual, each in the worst direction, could; below that the kernel's
    # last bits, not the data, set the step
    previous = np.inf
    for _ in range(CORE_POLISH):
        inverse = np.linalg.pinv(jacobian(point) * scale)
        step = -(inverse @ residual(point))
        floor = np.finfo(float).eps * (np.abs(inverse) @ magnitude)
        if not (np.isfinite(step).all() and np.isfinite(floor).all()):
            raise FitError("core fit: a Gauss-Newton step is not finite")
        point = point + step * scale
        size = np.abs(step).max()
        if size >= previous / 2 and (np.abs(step) <= floor).all():
            return point
        previous = size
    over = np.abs(step) / np.maximum(floor, np.finfo(float).tiny)
    raise FitError(f"core fit: Gauss-Newton steps still {size:.3g} after {CORE_POLISH}, {over.max():.3g} times "
                   f"their rounding floor")


def fit_core(model, data, removed=None):
    pick = data["usable"] & (data["vgs"] <= model.vth(data["vsb"], data["vds"], data["temps"]) - 0.1)
    args = [data[name][pick] for name in ("vgs", "vds", "vsb", "temps")]
    target = np.log(data["channel"][pick])
    weight = data["weight"][pick]
    start = np.array(CORE_START)
    scale = np.array(CORE_SCALE)

    def solve(free):
        def full(p):
            values = start.copy()
            values[free] = p
            return values

        def residual(p):
            model.core = dev.Core(*full(p))
            return weight * (model.log_core(*args) - target)

        def jacobian(p):
            model.core = dev.Core(*full(p))
            return weight[:, None] * core_jacobian(model, *args)[:, free]

        # from a fixed start and scaling to the end of the iteration count or
        # of the progress that rounding allows, so that the stopping point is
        # the minimum itself and not a place on the way to it
        result = least_squares(residual, start[free], jac=jacobian, method="lm", x_scale=scale[free],
                               xtol=1e-15, ftol=1e-15, gtol=1e-15, max_nfev=CORE_EVALUATIONS)
        if result.status <= 0:
            raise FitError(f"core fit: {result.message}")

        # Levenberg-Marquardt stops short of the minimum by up to 1e-8 in m,
        # which another machine's rounding moves, so Gauss-Newton steps on the
        # analytic Jacobian finish the way
        model.core = dev.Core(*full(result.x))
        magnitude = weight * (np.abs(model.log_core(*args)) + np.abs(target))
        point = polish(residual, jacobian, result.x, scale[free], magnitude)
        values = full(point)
        misfit = residual(point)
        rows = jacobian(point)
        freedom = max(len(target) - len(free), 1)
        sigma = max(np.sqrt(float(misfit @ misfit) / freedom), RESOLUTION)
        errors = np.full(len(start), np.inf)
        errors[free] = sigma * np.sqrt(np.diag(np.linalg.inv(rows.T @ rows)))
        return values, errors

    # m, eta and n1 are set to zero where the points leave them undetermined
    if removed is not None:
        free = [k for k, name in enumerate(CORE_NAMES) if name not in removed]
        for k in range(len(start)):
            if k not in free:
                start[k] = 0.0
        solve(free)
        return list(removed)
    free = list(range(len(start)))
    while True:
        values, errors = solve(free)
        ratio = {k: abs(values[k]) / errors[k] for k in free if CORE_NAMES[k] in ("m", "eta", "n1")}
        weakest = min(ratio, key=lambda k: (ratio[k], k), default=None)
        if weakest is None or ratio[weakest] >= SIGNIFICANCE:
            return [CORE_NAMES[k] for k in range(len(start)) if k not in free]
        free.remove(weakest)
        start[weakest] = 0.0


def fit_correction(model, data, removed=None):
    pick = data["usable"]
    args = [data[name][pick] for name in ("vgs", "vds", "vsb", "temps")]
    weight = data["weight"][pick]
    target = np.log(data["channel"][pick]) - model.log_core(*args)
    basis = dev.channel_basis(*args, model.channel_knot_c) * weight[:, None]
    keep = None if removed is None else [k for k in range(basis.shape[1]) if k not in set(removed)]
    model.channel, dropped = determined(basis, target * weight, keep=keep)
    return dropped


def usable_vgs(data, count):
    shape = (count, len(sweeps.SUB_VSB), len(sweeps.SUB_VDS), len(sweeps.SUB_VGS))
    temps = data["temps"].reshape(shape)[:, 0, 0, 0]
    return dev.Usable.from_mask(temps, sweeps.SUB_VSB, sweeps.SUB_VDS, sweeps.SUB_VGS, data["usable"].reshape(shape))


def sweep_currents(model, vgs, vds, vsb, temps):
    # terminal currents of a sweep point in the sweep's own frame
    sign = float(model.geometry.sign)
    zero = np.zeros_like(vgs)
    currents = model.currents(sign * vds, sign * vgs, zero, -sign * vsb, temps)
    return tuple(sign * current for current in currents)


def relative(predicted, measured):
    error = predicted / measured - 1.0
    return {"max_pct": 100 * float(np.abs(error).max()), "rms_pct": 100 * float(np.sqrt(np.mean(error**2)))}


def residuals(model, sweep_list):
    out = {}
    for name in ("gate_on", "edge", "diode"):
        voltage, temps, measured = term_data(sweep_list, name)
        keep = (voltage >= 0.1) & (measured > 0)
        if name == "gate_on":
            predicted = model.gate_side(voltage, temps)
        elif name == "edge":
            predicted = -model.gate_side(-voltage, temps)
        else:
            predicted = model.diode(voltage, temps)
        out[name] = relative(predicted[keep], measured[keep])

    # tunnelling is judged with the diode, on the bulk current it shares
    voltage, temps, measured = term_data(sweep_list, "bulk")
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


def drain_agreement(model, sweep_list):
    # the terminal drain current of every subthreshold sweep point, usable or
    # not, against the measured one; a point whose two currents have opposite
    # signs counts as beyond any factor
    temps = np.concatenate([np.full(len(s.vgs), s.temp) for s in sweep_list])
    vgs, vds, vsb = stack(sweep_list, "vgs"), stack(sweep_list, "vds"), stack(sweep_list, "vsb")
    measured = stack(sweep_list, "drain")
    predicted = sweep_currents(model, vgs, vds, vsb, temps)[0]
    same = (predicted * measured) > 0
    factor = np.where(same, np.exp(np.abs(np.log(np.abs(predicted) / np.where(same, np.abs(measured), 1.0)))), np.inf)
    worst = int(np.argmax(np.where(same, factor, 0.0)))
    return {
        "points": int(len(measured)),
        "opposite_sign": int((~same).sum()),
        "beyond_factor_10": int((factor > DRAIN_FACTOR).sum()),
        "worst_factor": float(factor[worst]),
        "worst_at": {"temp_c": float(temps[worst]), "vgs": float(vgs[worst]), "vds": float(vds[worst]),
                     "vsb": float(vsb[worst]), "measured_a": float(measured[worst]),
                     "predicted_a": float(predicted[worst])},
        "largest_opposite_a": float(np.abs(measured[~same]).max()) if (~same).any() else 0.0,
    }


def fit_device(geometry, sweep_list, structure=None):
    # with structure, the parameters that a committed fit removed stay removed
    structure = structure or {}
    threshold, threshold_error, threshold_removed = fit_threshold(sweep_list, structure.get("threshold"))
    tables = fit_terms(sweep_list)
    model = dev.Device(
        geometry=geometry,
        threshold=threshold,
        core=dev.Core(*CORE_START),
        channel=np.zeros(dev.channel_basis(0.0, 0.5, 0.0, 25.0).shape[-1]),
        channel_knot_c=dev.CHANNEL_KNOT_C[geometry.model],
        drain_share=fit_share(sweep_list),
        **tables,
    )
    data = channel_data(model, sweep_list)
    core_removed = fit_core(model, data, structure.get("core"))
    channel_removed = fit_correction(model, data, structure.get("channel"))
    model.usable = usable_vgs(data, len(sweep_list))
    model.removed = {
        "threshold": threshold_removed,
        "core": core_removed,
        "channel": [int(k) for k in channel_removed],
    }
    report = residuals(model, sweep_list)
    report["threshold"] = {"max_mv": 1e3 * threshold_error}
    report["drain"] = drain_agreement(model, sweep_list)
    return model, report
