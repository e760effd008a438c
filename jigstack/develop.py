import json
import math
import os
import sys

import numpy as np

from jigstack import device as dev
from jigstack import kit as kits, leakage, library, pending, spec, sweeps
from jigstack import files, project
from jigstack.commands import TOLERANCE
from jigstack.pool import Pool
from jigstack.progress import Steps


def fitted_models(process, jobs, build, committed=None):
    # scipy comes with the fit, and views and samples have no use for it
    from jigstack import fit

    # with a committed document, every parameter that it removed as
    # undetermined stays removed in the refit
    kit = kits.Kit()
    geometries = sweeps.geometries(kit, spec.written_cells(), sweeps.DOUBLED_LENGTHS)
    pool = Pool(root=project.path("build", build), jobs=jobs)
    data = sweeps.run(pool, geometries, process)
    structures = {entry["key"]: entry.get("removed") for entry in (committed or {}).get("devices", [])}
    devices = []
    residuals = {}
    with Steps(f"fit {process}", len(geometries)) as steps:
        for geometry in geometries:
            steps.step(geometry.key)
            model, report = fit.fit_device(geometry, data[geometry.key], structures.get(geometry.key))
            devices.append(model.to_json())
            residuals[geometry.key] = report
    return {
        "generated_by": f"make fit (jigstack fit --process {process}); do not edit",
        "kit": kits.KIT_NAME,
        "process": process,
        "fitted_temperatures_c": list(sweeps.FIT_TEMPERATURES),
        "grid": {
            "vgs": list(sweeps.SUB_VGS),
            "vds": list(sweeps.SUB_VDS),
            "vsb": list(sweeps.SUB_VSB),
            "term_voltage": list(sweeps.GATE_V),
            "threshold_current_per_square_a": sweeps.THRESHOLD_DENSITY,
            "threshold_vds": sweeps.THRESHOLD_VDS,
        },
        "residuals": residuals,
        "devices": devices,
    }


def dump(document):
    text = json.dumps(document, indent=1)
    return text + "\n"


def residual_line(report):
    relative = [f"{name} {value['max_pct']:.2f} %" for name, value in report.items() if "max_pct" in value]
    parts = [f"largest relative error {', '.join(relative)}"] if relative else []
    for name, value in report.items():
        if "max_pct" in value:
            continue
        if "max_mv" in value:
            parts.append(f"largest {name} error {value['max_mv']:.2f} mV")
        else:
            parts.append(f"{name} current within a factor of {value['worst_factor']:.3g} where the signs agree, "
                         f"{value['beyond_factor_10']} of {value['points']} sweep points beyond a factor of 10")
    return "; ".join(parts)


def command_fit(args):
    path = dev.model_path(args.process, args.models)
    files.check_output(path)
    document = fitted_models(args.process, args.jobs, args.build)
    files.write_text(path, dump(document))
    print(f"wrote {path}")
    for key, report in document["residuals"].items():
        print(f"  {key}: {residual_line(report)}")
    return 0


def differences(fresh, committed, path="", found=None):
    found = [] if found is None else found
    if isinstance(fresh, dict) and isinstance(committed, dict):
        for key in sorted(set(fresh) | set(committed)):
            if key == "generated_by":
                continue
            if key not in committed:
                found.append(f"{path}/{key}: in the fresh model only")
            elif key not in fresh:
                found.append(f"{path}/{key}: in the committed model only")
            else:
                differences(fresh[key], committed[key], f"{path}/{key}", found)
    elif isinstance(fresh, list) and isinstance(committed, list):
        if len(fresh) != len(committed):
            found.append(f"{path}: fresh {len(fresh)} entries, committed {len(committed)}")
        else:
            for index, (a, b) in enumerate(zip(fresh, committed)):
                differences(a, b, f"{path}[{index}]", found)
    elif isinstance(fresh, (int, float)) and isinstance(committed, (int, float)) and not isinstance(fresh, bool):
        if not np.isclose(fresh, committed, rtol=TOLERANCE, atol=0.0):
            relative = abs(fresh - committed) / abs(committed) if committed else math.inf
            found.append(f"{path}: fresh {fresh!r}, committed {committed!r}, relative difference {relative:.3g} "
                         f"over {TOLERANCE:g}")
    elif fresh != committed:
        found.append(f"{path}: fresh {fresh!r}, committed {committed!r}")
    return found


def command_check_model(args):
    path = dev.model_path(args.process, args.models)
    try:
        committed = json.loads(path.read_text())
    except FileNotFoundError:
        print(f"{path}: missing; run make fit", file=sys.stderr)
        return 1
    except json.JSONDecodeError as error:
        print(f"{path}: not a model file ({error})", file=sys.stderr)
        return 1
    fresh = json.loads(dump(fitted_models(args.process, args.jobs, args.build, committed)))
    found = differences(fresh, committed)
    if found:
        places = "place" if len(found) == 1 else "places"
        print(f"the fresh refit differs from the committed {path} in {len(found)} {places}, numbers by more than "
              f"{TOLERANCE:g} relative to the committed value:")
        for line in found[:20]:
            print(f"  {line}")
        if len(found) > 20:
            print(f"  and {len(found) - 20} more")
        return 1
    print(f"the fresh refit equals the committed {path} within {TOLERANCE:g} relative to the committed value "
          f"in every parameter")
    return 0


def command_views(args):
    out = project.path("build/lib", args.out)
    files.check_folder(out)
    kit = kits.Kit()
    rows = pending.read(args.pending)
    corners = spec.written_corners()
    left_out = {process: pending.left_out_cells(rows, process) for process in {corner.process for corner in corners}}
    cells = {corner: [cell for cell in spec.written_cells() if cell not in left_out[corner.process]]
             for corner in corners}
    requests = [(cell, corner) for corner in corners for cell in cells[corner]]

    # one batch of workers per process, so that a log shows which is being solved
    processes = list(dict.fromkeys(corner.process for corner in corners))
    found = {}
    with Steps("views", len(processes)) as steps:
        for process in processes:
            steps.step(process)
            batch = [request for request in requests if request[1].process == process]
            found.update(zip(batch, leakage.predict_all(batch, args.models, args.jobs or os.cpu_count())))

    for corner in corners:
        leakages = [library.CellLeakage(cell, found[(cell, corner)]) for cell in cells[corner]]
        view = library.view(corner, leakages, kit, "make views")
        path = out / f"{library.library_name(corner)}.lib"
        library.write_view(path, view, [dev.model_path(corner.process, args.models)])
        names = ", ".join(sorted(left_out[corner.process])) or "none"
        print(f"wrote {path} ({len(leakages)} cells, left out: {names})")
    return 0


def command_samples(args):
    out = project.path("build/lib", args.out)
    built = sorted(out.glob("*.lib"))
    if not built:
        print(f"no library in {out}; run make views", file=sys.stderr)
        return 1
    target = project.path("lib", args.target)
    files.check_folder(target)
    for path in built:
        files.copy(path, target / path.name)
        print(f"copied {path} to {target}")
    return 0
