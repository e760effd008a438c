# writes sweep_records_PROCESS.json.gz from the pool's sweep runs, cached or fresh
import gzip
import json
import sys
from pathlib import Path

from jigstack import kit as kits, spec, sweeps
from jigstack.sweeps import DOUBLED_LENGTHS
from jigstack.pool import Pool

HERE = Path(__file__).parent
KEYS = (
    "sg13_lv_nmos:w=0.74u:l=0.13u:ng=1",
    "sg13_lv_pmos:w=1.12u:l=0.13u:ng=1",
    "sg13_lv_nmos:w=1.48u:l=0.13u:ng=2",
)


def main(build="build"):
    kit = kits.Kit()
    chosen = [g for g in sweeps.geometries(kit, spec.written_cells(), DOUBLED_LENGTHS) if g.key in KEYS]
    pool = Pool(root=Path(build))
    names = sweeps.figures()
    for process in ("tt", "ss", "ff"):
        plan = [(geometry, temp) for geometry in chosen for temp in sweeps.FIT_TEMPERATURES]
        results = pool.run([sweeps.job(geometry, process, temp) for geometry, temp in plan])
        records = [{"key": geometry.key, "temp": temp, "figures": [values[name] for name in names]}
                   for (geometry, temp), values in zip(plan, results)]
        document = {
            "generated_by": "python tests/cases/fit/make_records.py",
            "process": process,
            "geometries": [vars(geometry) for geometry in chosen],
            "records": records,
        }
        path = HERE / f"sweep_records_{process}.json.gz"
        with gzip.GzipFile(path, "wb", mtime=0) as stream:
            stream.write(json.dumps(document).encode())
        print(f"wrote {path}")


if __name__ == "__main__":
    main(*sys.argv[1:])
