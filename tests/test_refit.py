import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jigstack import device as dev
from jigstack import fit, kernels
from jigstack.commands import TOLERANCE
from jigstack.develop import differences

CASES = Path(__file__).parent / "cases" / "fit"
PROCESSES = ("tt", "ss", "ff")

sys.path.insert(0, str(CASES))
import refit  # noqa: E402


def committed(process):
    document = dev.load(process).document
    return {key: {"device": entry, "residuals": document["residuals"][key]}
            for key, entry in ((entry["key"], entry) for entry in document["devices"])}


def against_committed(process, fresh):
    expected = committed(process)
    return differences(fresh, {key: expected[key] for key in fresh})


@pytest.mark.parametrize("process", PROCESSES)
def test_refit_of_the_records_equals_the_committed_model(process):
    assert against_committed(process, refit.refit(process)) == []


@pytest.mark.parametrize("setting", kernels.this_machine(), ids=kernels.name)
def test_refit_under_another_kernel_equals_the_committed_model(setting):
    environment = {**os.environ, "OMP_NUM_THREADS": "1", "PYTHONPATH": str(CASES), **setting}
    script = ("import json, os, refit; from jigstack import kernels; kernels.confirm(kernels.requested(os.environ)); "
              "print(json.dumps({p: refit.refit(p) for p in ('tt', 'ss', 'ff')}))")
    done = subprocess.run([sys.executable, "-c", script], env=environment, capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stderr[-2000:]
    fresh = json.loads(done.stdout)
    for process in PROCESSES:
        assert against_committed(process, fresh[process]) == [], (process, setting)


@pytest.mark.parametrize("process", PROCESSES)
def test_refit_of_records_moved_by_one_part_in_1e12_equals_the_committed_model(process):
    assert against_committed(process, refit.refit(process, perturbation=1e-12)) == []


def test_records_moved_by_one_part_in_1e4_do_move_the_refit():
    # the comparison above is not blind: a larger move shows
    assert against_committed("tt", refit.refit("tt", perturbation=1e-4)) != []


def test_the_check_tolerance_is_one_part_in_a_million():
    assert TOLERANCE == 1e-6


# usable points and the drain current at every sweep point

@pytest.fixture(scope="module", params=PROCESSES)
def recorded(request):
    models = dev.load(request.param)
    return [(models.devices[key], sweep_list) for key, (_, sweep_list) in refit.records(request.param).items()]


@pytest.mark.parametrize("process", [
    pytest.param("tt", marks=pytest.mark.xfail(strict=True, reason="listed miss: the 1.12/0.13 um PMOS drain current "
                                                                  "of -1.80 fA at -40 C, vgs 0.1 V, vds 0.01 V and "
                                                                  "vsb 0.9 V is 10.25 times the model's -0.175 fA")),
    pytest.param("ss", marks=pytest.mark.xfail(strict=True, reason="listed miss: tunnelling drain currents at a "
                                                                  "drain to gate voltage of 1.85 to 2.15 V, beyond "
                                                                  "the 1.8 V of the junction sweep, 10 to 12 times "
                                                                  "low at -40 C and -15 C")),
    pytest.param("ff", marks=pytest.mark.xfail(strict=True, reason="listed miss: PMOS drain currents of about 2 fA "
                                                                  "at vds 0.025 V or less have the wrong sign")),
])
def test_every_recorded_drain_current_of_1_fa_or_more_within_a_factor_of_10(process):
    models = dev.load(process)
    for key, (_, sweep_list) in refit.records(process).items():
        model = models.devices[key]
        temps = np.concatenate([np.full(len(s.vgs), s.temp) for s in sweep_list])
        biases = [fit.stack(sweep_list, name) for name in ("vgs", "vds", "vsb")]
        measured = fit.stack(sweep_list, "drain")
        predicted = fit.sweep_currents(model, *biases, temps)[0]
        pick = np.abs(measured) >= 1e-15
        ratio = predicted[pick] / measured[pick]
        assert pick.sum() > len(pick) // 2, model.key

        assert (ratio > 1 / fit.DRAIN_FACTOR).all() and (ratio < fit.DRAIN_FACTOR).all(), model.key


def test_opposite_signs_only_where_the_drain_current_is_below_5_fa(recorded):
    for model, sweep_list in recorded:
        found = fit.drain_agreement(model, sweep_list)
        assert found["largest_opposite_a"] < 5e-15, (model.key, found)


@pytest.mark.xfail(strict=True, reason="listed miss: near-zero drain currents of opposite sign at small vds")
def test_every_recorded_drain_current_within_a_factor_of_10(recorded):
    for model, sweep_list in recorded:
        assert fit.drain_agreement(model, sweep_list)["beyond_factor_10"] == 0, model.key
