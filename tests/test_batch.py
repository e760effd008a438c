import random

import numpy as np
import pytest

from jigstack import device as dev
from jigstack import leakage, stacks
from jigstack.kit import Kit, states_from_kit
from jigstack.spec import Corner
from single_state import solve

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


def spoil(monkeypatch, temp, value):
    # every device's currents turn into value at one temperature of the batch
    currents = dev.Bank.currents

    def spoiled(bank, which, level, *terminals):
        found = currents(bank, which, level, *terminals)
        hit = bank.temps.take(level) == temp
        return tuple(np.where(hit, value, current) for current in found)

    monkeypatch.setattr(dev.Bank, "currents", spoiled)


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
                single = solve(subcircuit, devices, inputs, vdd, temp)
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

def test_nan_currents_at_one_temperature_fail_those_rows_by_name(kit, typical, monkeypatch):
    alone = [leakage.solve_points("sg13g2_nand3_1", "tt", [point], typical, kit)[0] for point in (TT_POINTS[0],
                                                                                                   TT_POINTS[2])]
    spoil(monkeypatch, 85.0, np.nan)

    solved = leakage.solve_points("sg13g2_nand3_1", "tt", TT_POINTS, typical, kit, keep_errors=True)

    for when, error in solved[1]:
        assert isinstance(error, stacks.SolveError)
        assert str(error).startswith(f"sg13g2_nand3_1 {when} at tt 1.2 V 85 C: ")
    assert solved[0] == alone[0]
    assert solved[2] == alone[1]
    with pytest.raises(stacks.SolveError, match=r"^sg13g2_nand3_1 !A&!B&!C at tt 1\.2 V 85 C: node currents not "):
        leakage.solve_points("sg13g2_nand3_1", "tt", TT_POINTS, typical, kit)


def test_vanishing_currents_give_a_singular_row_by_name(kit, typical, monkeypatch):
    reference = leakage.predict_points("sg13g2_nor2_2", "tt", TT_POINTS[:2], typical, kit)
    spoil(monkeypatch, 125.0, 0.0)

    solved = leakage.predict_points("sg13g2_nor2_2", "tt", TT_POINTS, typical, kit, keep_errors=True)

    for when, error in solved[2]:
        assert isinstance(error, stacks.SolveError)
        assert str(error) == f"sg13g2_nor2_2 {when} at tt 1.5 V 125 C: singular node equations"
    assert solved[:2] == reference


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

    reference = dict(zip((case.name for case in ordered),
                         stacks.solve_batch([stacks.CellCases(subcircuit, devices, ordered)])[0]))

    for order in (shuffled, ordered[::-1]):
        found = stacks.solve_batch([stacks.CellCases(subcircuit, devices, order)])[0]
        assert dict(zip((case.name for case in order), found)) == reference


# one batch over every cell

def every_cell(kit, models, points, order=CELLS):
    batch = []
    for cell in order:
        subcircuit = kit.subcircuit(cell)
        batch.append(stacks.CellCases(subcircuit, leakage.cell_devices(models, subcircuit),
                                      [case for case in cases(kit, cell, points)]))
    return {cell: dict(zip((case.name for case in entry.cases), found))
            for cell, entry, found in zip(order, batch, stacks.solve_batch(batch))}


def test_a_cell_gives_the_same_bits_alone_and_in_a_shuffled_batch_of_every_cell(kit, typical):
    points = TT_POINTS + [(1.5, -40.0)]
    full = every_cell(kit, typical, points)
    order = list(CELLS)
    random.Random(7).shuffle(order)
    shuffled = every_cell(kit, typical, points[::-1], order)

    for cell in CELLS:
        alone = every_cell(kit, typical, points, [cell])[cell]
        assert all(isinstance(solution, stacks.Solution) for solution in alone.values())
        assert full[cell] == alone
        assert shuffled[cell] == alone
    one_point = every_cell(kit, typical, points[1:2])
    assert all(one_point[cell].items() <= full[cell].items() for cell in CELLS)


def test_every_model_is_evaluated_in_one_call_an_iteration_over_every_cell(kit, typical, monkeypatch):
    calls = []
    currents = dev.Bank.currents

    def counted(bank, which, *arguments):
        calls.append({bank.devices[k].geometry.key for k in np.unique(which)})
        return currents(bank, which, *arguments)

    monkeypatch.setattr(dev.Bank, "currents", counted)
    solved = every_cell(kit, typical, TT_POINTS[1:2])

    # one point makes one group of each cell, which runs until its slowest
    # row, and the solved rows are evaluated once more
    uses = {cell: {device.geometry.key for device in leakage.cell_devices(typical, kit.subcircuit(cell))}
            for cell in CELLS}
    last = {cell: max(solution.iterations for solution in solved[cell].values()) for cell in CELLS}
    expected = [set().union(*(uses[cell] for cell in CELLS if last[cell] >= iteration))
                for iteration in range(1, max(last.values()) + 1)]
    expected.append(set().union(*uses.values()))
    assert calls == expected
    assert sum(map(len, uses.values())) > len(set().union(*uses.values()))


def test_a_row_past_its_iteration_count_fails_alone_in_a_batch_of_every_cell(kit, typical, monkeypatch):
    free = every_cell(kit, typical, TT_POINTS[1:2])
    counts = sorted((solution.iterations, cell, name) for cell in CELLS for name, solution in free[cell].items())
    slowest, cell, name = counts[-1]
    assert counts[-2][0] < slowest
    monkeypatch.setattr(stacks, "MAX_ITERATIONS", slowest - 1)

    limited = every_cell(kit, typical, TT_POINTS[1:2])

    assert str(limited[cell][name]) == f"{name}: no solution in {slowest - 1} iterations"
    del limited[cell][name], free[cell][name]
    assert limited == free


def test_a_garbled_case_fails_alone_in_a_batch_of_every_cell(kit, typical):
    subcircuit = kit.subcircuit("sg13g2_inv_8")
    garbled = stacks.CellCases(subcircuit, leakage.cell_devices(typical, subcircuit),
                               [stacks.Case({"A": True, "Y": True}, 1.2, 85.0, "garbled")])
    reference = every_cell(kit, typical, TT_POINTS[1:2])
    batch = [garbled] + [stacks.CellCases(kit.subcircuit(cell),
                                          leakage.cell_devices(typical, kit.subcircuit(cell)),
                                          cases(kit, cell, TT_POINTS[1:2])) for cell in CELLS]

    found = stacks.solve_batch(batch)

    assert len(found[0]) == 1 and isinstance(found[0][0], stacks.SolveError)
    assert str(found[0][0]).startswith("garbled: sg13g2_inv_8: ") and "shorts the rails" in str(found[0][0])
    for cell, results in zip(CELLS, found[1:]):
        assert dict(zip(reference[cell], results)) == reference[cell]


def test_an_empty_batch_and_a_cell_without_cases_give_empty_lists(kit, typical):
    subcircuit = kit.subcircuit("sg13g2_inv_8")
    assert stacks.solve_batch([]) == []
    assert stacks.solve_batch([stacks.CellCases(subcircuit, leakage.cell_devices(typical, subcircuit), [])]) == [[]]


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
