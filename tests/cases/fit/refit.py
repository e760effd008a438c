# refits the recorded geometries with the committed structure and prints the
# devices and residuals as JSON, so that a test can run it under another BLAS
# kernel or numpy dispatch
import gzip
import json
import sys
from pathlib import Path

import numpy as np

from jigstack import device as dev, fit, sweeps
from jigstack.kit import Geometry

HERE = Path(__file__).parent


def records(process, perturbation=0.0):
    with gzip.open(HERE / f"sweep_records_{process}.json.gz", "rt") as stream:
        document = json.load(stream)
    names = sweeps.figures()
    geometries = {geometry.key: geometry for geometry in (Geometry(**entry) for entry in document["geometries"])}
    found = {}
    for record in document["records"]:
        values = np.array(record["figures"], dtype=float)

        # a fixed pattern of +1, -1, -1 parts in the given ratio
        pattern = np.where(np.arange(len(values)) % 3 == 0, 1.0, -1.0)
        values = values * (1.0 + perturbation * pattern)
        found.setdefault(record["key"], []).append(sweeps.unpack(dict(zip(names, values.tolist())), record["temp"]))
    return {key: (geometries[key], sweep_list) for key, sweep_list in found.items()}


def refit(process, perturbation=0.0, models="models"):
    committed = {entry["key"]: entry for entry in dev.load(process, models).document["devices"]}
    out = {}
    for key, (geometry, sweep_list) in records(process, perturbation).items():
        model, report = fit.fit_device(geometry, sweep_list, committed[key]["removed"])
        out[key] = {"device": model.to_json(), "residuals": report}
    return json.loads(json.dumps(out))


if __name__ == "__main__":
    print(json.dumps(refit(sys.argv[1])))
