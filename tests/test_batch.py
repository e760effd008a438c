import random
from dataclasses import dataclass

import numpy as np
import pytest

from jigstack import device as dev
from jigstack import leakage, stacks
from jigstack.kit import Kit, states_from_kit
from jigstack.spec import Corner

CELLS = ("sg13g2_nand3_1", "sg13g2_nor2_2", "sg13g2_xor2_1", "sg13g2_a21oi_1", "sg13g2_mux2_1", "sg13g2_inv_8",
         "sg13g2_buf_1")
POINTS = (("tt", 1.2, 25.0), ("ss", 1.08, 125.0), ("ff", 1.65, -40.0))
TT_POINTS = [(1.2, 25.0), (1.2, 85.0), (1.5, 125.0)]


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def typical():
    return dev.load("tt")


def cases(kit, cell, points):
    subcircuit = kit.subcircuit(cell)
    return [stacks.Case({pin: level for pin, level in vector.items() if pin in subcircuit.ports}, vdd, temp,
                        f"{when} at {vdd} V {temp} C")
            for vdd, temp in points for when, vector in states_from_kit(kit, cell)]


@dataclass
class StandIn:
    # a fitted device whose currents turn into NaN, or vanish, at one temperature
    device: dev.Device
    temp: float
    value: float

    def __getattr__(self, name):
        return getattr(self.device, name)

    def currents(self, vd, vg, vs, vb, temp_c):
        hit = np.asarray(temp_c) == self.temp
        return tuple(np.where(hit, self.value, current) for current in self.device.currents(vd, vg, vs, vb, temp_c))


def stand_in_models(models, temp, value, keys=None):
    devices = {key: StandIn(device, temp, value) if keys is None or key in keys else device
               for key, device in models.devices.items()}
    return dev.ModelSet(models.process, devices, models.document)


# agreement with the single-state solver

@pytest.mark.parametrize("process, vdd, temp", POINTS, ids=[f"{p} {v} V {t} C" for p, v, t in POINTS])
def test_batched_and_single_state_solvers_agree(kit, process, vdd, temp):
    models = dev.load(process)
    for cell in CELLS:
        subcircuit = kit.subcircuit(cell)
        devices = leakage.cell_devices(models, subcircuit)
        batched = dict(leakage.solve_states(cell, process, vdd, temp, models, kit, keep_errors=True))
        for when, vector in states_from_kit(kit, cell):
            inputs = {pin: level for pin, level in vector.items() if pin in subcircuit.ports}
            found = batched[when]
            try:
                single = stacks.solve(subcircuit, devices, inputs, vdd, temp)
            except stacks.SolveError:
                assert isinstance(found, stacks.SolveError), f"{cell} {when}"
                continue
            assert not isinstance(found, stacks.SolveError), f"{cell} {when}: {found}"
            assert found.power == pytest.approx(single.power, rel=1e-6, abs=0.0), f"{cell} {when}"
            assert found.voltages.keys() == single.voltages.keys()
            for node, voltage in single.voltages.items():
                assert found.voltages[node] == pytest.approx(voltage, abs=1e-6), f"{cell} {when} {node}"
            assert found.iterations == single.iterations, f"{cell} {when}"
            assert found.levels == single.levels


# rows that fail

def test_nan_currents_at_one_temperature_fail_those_rows_by_name(kit, typical):
    models = stand_in_models(typical, 85.0, np.nan)

    solved = leakage.solve_points("sg13g2_nand3_1", "tt", TT_POINTS, models, kit, keep_errors=True)
    alone = [leakage.solve_points("sg13g2_nand3_1", "tt", [point], typical, kit)[0] for point in (TT_POINTS[0],
                                                                                                   TT_POINTS[2])]

    for when, error in solved[1]:
        assert isinstance(error, stacks.SolveError)
        assert str(error).startswith(f"sg13g2_nand3_1 {when} at tt 1.2 V 85 C: ")
    assert solved[0] == alone[0]
    assert solved[2] == alone[1]
    with pytest.raises(stacks.SolveError, match=r"^sg13g2_nand3_1 !A&!B&!C at tt 1\.2 V 85 C: node currents not "):
        leakage.solve_points("sg13g2_nand3_1", "tt", TT_POINTS, models, kit)


def test_vanishing_currents_give_a_singular_row_by_name(kit, typical):
    models = stand_in_models(typical, 125.0, 0.0)

    solved = leakage.predict_points("sg13g2_nor2_2", "tt", TT_POINTS, models, kit, keep_errors=True)

    for when, error in solved[2]:
        assert isinstance(error, stacks.SolveError)
        assert str(error) == f"sg13g2_nor2_2 {when} at tt 1.5 V 125 C: singular node equations"
    assert solved[:2] == leakage.predict_points("sg13g2_nor2_2", "tt", TT_POINTS[:2], typical, kit)


def test_rows_past_the_iteration_limit_fail_and_the_others_keep_their_values(kit, typical, monkeypatch):
    free = leakage.solve_points("sg13g2_nand3_1", "tt", TT_POINTS, typical, kit)
    monkeypatch.setattr(stacks, "MAX_ITERATIONS", 15)

    limited = leakage.solve_points("sg13g2_nand3_1", "tt", TT_POINTS, typical, kit, keep_errors=True)

    counts = set()
    for (vdd, temp), states, reference in zip(TT_POINTS, limited, free):
        for (when, found), (_, solution) in zip(states, reference):
            counts.add(solution.iterations)
            if solution.iterations > 15:
                assert str(found) == f"sg13g2_nand3_1 {when} at tt {vdd:g} V {temp:g} C: no solution in 15 iterations"
            else:
                assert found == solution
    assert {15, 16} <= counts


# row order

@pytest.mark.parametrize("cell", ["sg13g2_mux2_1", "sg13g2_nand3_1", "sg13g2_xor2_1"])
def test_the_order_of_the_rows_does_not_change_any_result(kit, typical, cell):
    subcircuit = kit.subcircuit(cell)
    devices = leakage.cell_devices(typical, subcircuit)
    ordered = cases(kit, cell, TT_POINTS + [(1.5, -40.0)])
    shuffled = list(ordered)
    random.Random(20).shuffle(shuffled)

    reference = dict(zip((case.name for case in ordered), stacks.solve_batch(subcircuit, devices, ordered)))

    for order in (shuffled, ordered[::-1]):
        assert dict(zip((case.name for case in order), stacks.solve_batch(subcircuit, devices, order))) == reference


# grouping of requests

def test_requests_are_answered_in_order_whatever_their_grouping(kit):
    requests = [("sg13g2_nand3_1", Corner("typ_1p20V_25C", "tt", 1.2, 25.0)),
                ("sg13g2_inv_8", Corner("slow_1p08V_125C", "ss", 1.08, 125.0)),
                ("sg13g2_nand3_1", Corner("point", "tt", 1.5, 85.0)),
                ("sg13g2_nand3_1", Corner("slow_1p08V_125C", "ss", 1.08, 125.0)),
                ("sg13g2_nand3_1", Corner("typ_1p20V_25C", "tt", 1.2, 25.0))]

    found = leakage.predict_all(requests, jobs=2)

    assert found == [leakage.predict(cell, corner, kit=kit) for cell, corner in requests]
    assert found[0] == found[4]
    assert found[0] != found[2] and found[2] != found[3]
