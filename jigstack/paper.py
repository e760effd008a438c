import math
import sys
from dataclasses import dataclass

from jigstack import device as dev
from jigstack import files, project
from jigstack.kit import Kit, geometry_key
from jigstack.pool import STEPPED, Job, Pool, render
from jigstack.sweeps import geometries

TITLE = "Power Dissipation Analysis and Optimization of Deep Submicron CMOS Digital Circuits"

MODEL = "sg13_lv_nmos"
WIDTH = 0.74e-6
LENGTH = 0.13e-6
STACK_KEY = geometry_key(MODEL, WIDTH, LENGTH, 1)
# the stacks take the geometry of this cell's three-device pulldown
GEOMETRY_CELL = "sg13g2_nand3_1"
COUNTS = (1, 2, 3)

TEMPERATURE = 25.0
VDD = 1.2
SUPPLIES = (0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5)

# Section II gives no temperature for V_T. At 300 K 0.6 V_T is 15.5 mV and
# rounds to the printed 16 mV, which it does not at 25 C.
PAPER_KELVIN = 300.0
PRINTED_C = 1.4
PRINTED_X = 0.6
PRINTED_VDS3 = 16e-3
PRINTED_FACTOR = 1.8

MAX_ITERATIONS = 40
TOLERANCE = 1e-14


class PaperError(Exception):
    pass


@dataclass(frozen=True)
class Parameters:
    k1: float
    k2: float
    eta: float
    n: float
    phi_s: float
    vt: float

    @property
    def c(self):
        return paper_c(self.k1, self.k2, self.eta, self.phi_s)


@dataclass(frozen=True)
class Stack:
    count: int
    vdd: float
    drain: float
    source: float
    nodes: tuple[float, ...]

    @property
    def vds(self):
        # top device first
        levels = (self.vdd, *self.nodes, 0.0)
        return tuple(upper - lower for upper, lower in zip(levels, levels[1:]))


def paper_thermal_voltage():
    return dev.BOLTZMANN * PAPER_KELVIN / dev.CHARGE


PAPER = Parameters(k1=0.8, k2=0.1, eta=0.08, n=1.45, phi_s=0.9, vt=paper_thermal_voltage())


# closed forms of Section II

def paper_c(k1, k2, eta, phi_s) -> float:
    if not phi_s > 0:
        raise PaperError(f"phi_s must be positive, got {phi_s}")
    return 1.0 + eta + k1 / (2.0 * math.sqrt(phi_s)) - k2


def log_root(slope, offset, limit=MAX_ITERATIONS):
    # Newton runs on u = ln y, where u + slope e^u rises and is convex, so
    # [offset - slope e^offset - 1, offset] holds the root of ln y + slope y =
    # offset. A step that leaves the bracket falls back to bisection.
    if not (slope > 0 and math.isfinite(slope) and math.isfinite(offset)):
        raise PaperError(f"ln y + {slope} y = {offset} has no single root")
    low = offset - slope * math.exp(offset) - 1.0
    high = offset
    u = 0.5 * (low + high)
    for _ in range(limit):
        value = u + slope * math.exp(u) - offset
        step = value / (1.0 + slope * math.exp(u))
        if abs(step) < TOLERANCE:
            return math.exp(u - step)

        if value < 0:
            low = u
        else:
            high = u
        u -= step
        if not low < u < high:
            u = 0.5 * (low + high)
    raise PaperError(f"ln y + {slope} y = {offset}: no convergence in {limit} iterations")


def lambert_x(limit=MAX_ITERATIONS) -> float:
    return log_root(1.0, 0.0, limit)


def vds2(c, eta, vdd) -> float:
    return eta * vdd / c


def vds3(c, n, eta, vdd, vt, exact=True) -> float:
    if not (c > 0 and n > 0 and vt > 0):
        raise PaperError(f"C, n and V_T must be positive, got {c}, {n} and {vt}")
    if not exact:
        return lambert_x() * vt
    return vt * log_root(c / n, dibl_term(c, n, eta, vdd, vt))


def dibl_term(c, n, eta, vdd, vt):
    return eta**2 * vdd / (c * n * vt)


def stack_factor(c, n, vds3_volts, vt):
    return math.exp(c * vds3_volts / (n * vt))


def stack_ratios(c, n, eta, vdd, vt) -> tuple[float, float, float]:
    factor = stack_factor(c, n, vds3(c, n, eta, vdd, vt), vt)
    return factor * math.exp(eta * vdd / (n * vt)), factor, 1.0


def fitted_parameters(models, temp=TEMPERATURE):
    # The model's body term k1 (sqrt(phi + Vsb) - sqrt(phi)) - k2 Vsb has the
    # slope k1 / (2 sqrt(phi)) - k2 at Vsb = 0, as the paper's has at phi_s, so
    # k1 and k2 enter C as written with phi_s = phi. Away from 25 C the k3 term
    # adds to that slope and is folded into k2.
    device = models.device(STACK_KEY)
    threshold = device.threshold
    kelvin = float(dev.kelvin(temp))
    return Parameters(
        k1=threshold.k1,
        k2=threshold.k2 - threshold.k3 * (kelvin - dev.T0),
        eta=device.core.eta,
        n=float(device.slope(temp)),
        phi_s=dev.PHI,
        vt=float(dev.thermal_voltage(temp)),
    )


# ngspice stacks

def stack_geometry(kit):
    for geometry in geometries(kit, [GEOMETRY_CELL]):
        if geometry.key == STACK_KEY:
            return geometry
    raise PaperError(f"{GEOMETRY_CELL}: no {STACK_KEY} device in the kit netlist")


def stack_job(geometry, count, process, temp, vdd):
    levels = ["top", *(f"n{k}" for k in range(1, count)), "bottom"]
    devices = [
        {"name": f"xn{k + 1}", "drain": levels[k], "source": levels[k + 1]}
        for k in range(count)
    ]
    nodes = levels[1:-1]
    deck = render(
        "stack.sp",
        devices=devices,
        nodes=nodes,
        **geometry.instance(),
        process=process,
        temp=f"{temp:g}",
        vdd=f"{vdd:g}",
    )
    figures = ("drain", "source", *(f"v_{node}" for node in nodes))
    return Job(deck, figures, f"{count} stacked {geometry.key} at {temp:g} C/{process}", forbidden=STEPPED), nodes


def read_stack(count, vdd, figures, nodes):
    stack = Stack(count, vdd, figures["drain"], figures["source"], tuple(figures[f"v_{node}"] for node in nodes))
    for name, current in (("drain", stack.drain), ("source", stack.source)):
        if not current > 0:
            raise PaperError(f"{count} stacked: {name} current {current:.4g} A is not positive")
    if not all(vds > 0 for vds in stack.vds):
        levels = ", ".join(f"{volts:.4g}" for volts in stack.nodes)
        raise PaperError(f"{count} stacked: internal nodes {levels} V do not fall from {vdd:g} V to 0")
    return stack


def stacks(pool, temp=TEMPERATURE, vdd=VDD, process="tt", kit=None) -> dict:
    kit = kit or Kit(pdk_root=pool.pdk_root)
    geometry = stack_geometry(kit)
    jobs = [stack_job(geometry, count, process, temp, vdd) for count in COUNTS]
    results = pool.run([job for job, _ in jobs], stage=f"paper stacks {process}")
    return {
        count: read_stack(count, vdd, figures, nodes)
        for count, (_, nodes), figures in zip(COUNTS, jobs, results)
    }


# report

def _fixed(value, digits):
    return f"{value:.{digits}f}"


def _span(values, scale, digits):
    low, high = (_fixed(value * scale, digits) for value in (min(values), max(values)))
    return low if low == high else f"{low} to {high}"


def _row(cells):
    return "| " + " | ".join(cells) + " |"


def _table(header, rows):
    return [_row(header), "|" + "---|" * len(header), *(_row(row) for row in rows)]


def report_lines(fitted, runs, process="tt", temp=TEMPERATURE, vdd=VDD):
    paper = PAPER
    paper_x = lambert_x()
    fitted_x = paper_x

    paper_vds3 = vds3(paper.c, paper.n, paper.eta, vdd, paper.vt)
    fitted_vds3 = vds3(fitted.c, fitted.n, fitted.eta, vdd, fitted.vt)
    paper_ratios = stack_ratios(paper.c, paper.n, paper.eta, vdd, paper.vt)
    fitted_ratios = stack_ratios(fitted.c, fitted.n, fitted.eta, vdd, fitted.vt)
    printed_dibl = math.exp(paper.eta * vdd / (paper.n * paper.vt))
    currents = {count: runs[count].drain for count in COUNTS}
    losses = [runs[count].drain - runs[count].source for count in COUNTS]
    lowest = runs[3].vds[-1]

    header = ["quantity", "paper as printed", "recomputed", "fitted sg13g2", "ngspice"]
    rows = [
        ["C of (13)", _fixed(PRINTED_C, 1), _fixed(paper.c, 4), _fixed(fitted.c, 4), ""],
        ["x, root of (15)", _fixed(PRINTED_X, 1), _fixed(paper_x, 4), _fixed(fitted_x, 4), ""],
        ["Vds3 of (15) and (16), x V_T, mV", _fixed(PRINTED_VDS3 * 1e3, 0), _fixed(paper_x * paper.vt * 1e3, 2),
         _fixed(fitted_x * fitted.vt * 1e3, 2), ""],
        ["Vds3 of (14), mV", "", _fixed(paper_vds3 * 1e3, 2), _fixed(fitted_vds3 * 1e3, 2), _fixed(lowest * 1e3, 2)],
        ["Vds2 of (9), two-stack lower device, mV", "", _fixed(vds2(paper.c, paper.eta, vdd) * 1e3, 2),
         _fixed(vds2(fitted.c, fitted.eta, vdd) * 1e3, 2), _fixed(runs[2].vds[-1] * 1e3, 2)],
        ["Vds2 of (13), three-stack middle device, mV", "", _fixed(vds2(paper.c, paper.eta, vdd) * 1e3, 2),
         _fixed(vds2(fitted.c, fitted.eta, vdd) * 1e3, 2), _fixed(runs[3].vds[1] * 1e3, 2)],
        ["exp(C Vds3 / n V_T) with Vds3 of (15)", _fixed(PRINTED_FACTOR, 1),
         _fixed(stack_factor(paper.c, paper.n, paper_x * paper.vt, paper.vt), 3),
         _fixed(stack_factor(fitted.c, fitted.n, fitted_x * fitted.vt, fitted.vt), 3), ""],
        ["exp(C Vds3 / n V_T) with Vds3 of (14)", _fixed(PRINTED_FACTOR, 1), _fixed(paper_ratios[1], 3),
         _fixed(fitted_ratios[1], 3), ""],
        ["I_s1 / I_s3 of (21)", _fixed(PRINTED_FACTOR * printed_dibl, 2), _fixed(paper_ratios[0], 2),
         _fixed(fitted_ratios[0], 2), _fixed(currents[1] / currents[3], 2)],
        ["I_s2 / I_s3 of (21)", _fixed(PRINTED_FACTOR, 1), _fixed(paper_ratios[1], 3), _fixed(fitted_ratios[1], 3),
         _fixed(currents[2] / currents[3], 3)],
        ["I_s1 / I_s2 of (21)", _fixed(printed_dibl, 2), _fixed(paper_ratios[0] / paper_ratios[1], 2),
         _fixed(fitted_ratios[0] / fitted_ratios[1], 2), _fixed(currents[1] / currents[2], 2)],
    ]

    supply_rows = []
    for supply in SUPPLIES:
        supply_rows.append([
            _fixed(supply, 1),
            _fixed(dibl_term(paper.c, paper.n, paper.eta, supply, paper.vt), 4),
            _fixed(vds3(paper.c, paper.n, paper.eta, supply, paper.vt) * 1e3, 2),
            _fixed(dibl_term(fitted.c, fitted.n, fitted.eta, supply, fitted.vt), 4),
            _fixed(vds3(fitted.c, fitted.n, fitted.eta, supply, fitted.vt) * 1e3, 2),
        ])

    run_rows = []
    for count in COUNTS:
        stack = runs[count]
        run_rows.append([
            str(count),
            _fixed(stack.drain * 1e12, 3),
            _fixed(stack.source * 1e12, 3),
            _fixed(stack.drain / runs[3].drain, 3),
            _fixed(stack.source / runs[3].source, 3),
            ", ".join(_fixed(volts * 1e3, 2) for volts in stack.nodes) or "none",
            ", ".join(_fixed(volts * 1e3, 2) for volts in stack.vds),
        ])

    parameter_rows = [
        ["k1, V^0.5", _fixed(PAPER.k1, 2), _fixed(fitted.k1, 4)],
        ["k2", _fixed(PAPER.k2, 2), _fixed(fitted.k2, 4)],
        ["eta", _fixed(PAPER.eta, 2), _fixed(fitted.eta, 4)],
        ["n", _fixed(PAPER.n, 2), _fixed(fitted.n, 4)],
        ["phi_s, V", _fixed(PAPER.phi_s, 2), _fixed(fitted.phi_s, 2)],
        ["temperature", f"{PAPER_KELVIN:g} K", f"{temp:g} C"],
        ["V_T, mV", _fixed(PAPER.vt * 1e3, 3), _fixed(fitted.vt * 1e3, 3)],
    ]

    return [
        "<!-- generated by make paper; do not edit -->",
        f"# Stack leakage after Gu and Elmasry at {process}",
        "",
        f"The closed forms of Section II of \"{TITLE}\" by Gu and Elmasry were evaluated with the paper's "
        f"parameters and with the fitted {WIDTH * 1e6:g}/{LENGTH * 1e6:g} um {MODEL} at {process}, and set against "
        f"ngspice operating points of one, two and three such devices in series with every gate and the bulk at 0 V "
        f"and the top drain at {vdd:g} V, at {temp:g} C.",
        "",
        "## Parameters",
        "",
        f"The paper's own numbers are recomputed with V_T at {PAPER_KELVIN:g} K, where 0.6 V_T is "
        f"{PRINTED_X * paper.vt * 1e3:.1f} mV and prints as {PRINTED_VDS3 * 1e3:g} mV. "
        f"The fitted values are those of the model file at {temp:g} C, where n is n0 + n1 (T - T0). "
        "The model's body term k1 (sqrt(phi + Vsb) - sqrt(phi)) - k2 Vsb rises with Vsb at k1 / (2 sqrt(phi)) - k2, "
        "as the paper's does at phi_s, so its k1 and k2 enter C of (13) as written with phi_s = phi = 0.8 V.",
        "",
        *_table(["parameter", "paper", "fitted sg13g2"], parameter_rows),
        "",
        f"## Stacks at {vdd:g} V",
        "",
        "The printed column evaluates the printed forms with the paper's parameters. "
        "The recomputed and fitted columns take Vds3 from the exact root of (14) unless the row names (15). "
        "The ngspice currents are those into the top drain.",
        "",
        *_table(header, rows),
        "",
        "## Vds3 of (14) against the supply",
        "",
        "Equation (15) drops the eta^2 Vdd / (C n V_T) term of (14) and sets C / n to 1. "
        "The exact root of (14) keeps both.",
        "",
        *_table(["Vdd, V", "eta^2 Vdd / (C n V_T), paper", "Vds3, paper, mV", "eta^2 Vdd / (C n V_T), fitted",
                 "Vds3, fitted, mV"], supply_rows),
        "",
        "## ngspice runs",
        "",
        "Nodes and Vds are listed from the top drain down.",
        "",
        f"The drain current exceeds the source current by {_span(losses, 1e12, 3)} pA, which the top drain passes "
        "to the gate and the bulk rather than through the channel.",
        "",
        *_table(["devices", "drain current, pA", "source current, pA", "drain ratio to I_s3",
                 "source ratio to I_s3", "internal nodes, mV", "Vds, mV"], run_rows),
    ]


def write_report(path, fitted, runs, process="tt", temp=TEMPERATURE, vdd=VDD, inputs=()):
    files.write_text(path, "\n".join(report_lines(fitted, runs, process, temp, vdd)) + "\n", inputs)


# command line

def command(args):
    try:
        report = project.path(f"reports/paper_{args.process}.md", args.report)
        model_file = dev.model_path(args.process, args.models)
        files.check_output(report, [model_file])

        # an old report would read as this run's result if the run stopped
        report.unlink(missing_ok=True)

        models = dev.load(args.process, args.models)
        fitted = fitted_parameters(models)
        pool = Pool(root=project.path("build", args.build), jobs=args.jobs)
        runs = stacks(pool, process=args.process)
        write_report(report, fitted, runs, args.process, inputs=[model_file])
    except Exception as error:
        print(f"paper report stopped: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    ratios = " : ".join(f"{runs[count].drain / runs[3].drain:.3f}" for count in COUNTS)
    print(f"ngspice I_s1 : I_s2 : I_s3 = {ratios}, lowest Vds of three {runs[3].vds[-1] * 1e3:.2f} mV; "
          f"report {report}")
    return 0

