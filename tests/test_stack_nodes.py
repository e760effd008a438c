from dataclasses import replace

import pytest

from jigstack import direct, leakage
from jigstack.kit import Kit, states_from_kit
from jigstack.pool import Pool
from jigstack.spec import Point
from jigstack.stacks import SolveError

CELL = "sg13g2_nand3_1"
LIMIT_V = 0.020
POINTS = {"ss 1.65 V -40 C": Point("ss", 1.65, -40.0, None), "tt 1.2 V 25 C": Point("tt", 1.2, 25.0, "typ_1p20V_25C")}
STATES = ("!A&!B&!C", "!A&!B&C", "!A&B&!C", "!A&B&C", "A&!B&!C", "A&!B&C", "A&B&!C", "A&B&C")
MISSES = {
    ("ss 1.65 V -40 C", "!A&!B&!C"): "listed miss: the solver finds no solution in 200 iterations",
}


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def pool(tmp_path_factory):
    return Pool(root=tmp_path_factory.mktemp("build"))


def node_job(kit, when, vector, point, nodes):
    # the direct deck with every solved node printed as well
    job = direct.job(kit, CELL, when, vector, point)
    ports = kit.subcircuit(CELL).ports
    names = {node: node if node in ports else f"xcell.{node}" for node in nodes}
    lines = "".join(f'let n_{node} = v({name})\necho "n_{node} = $&n_{node}"\n' for node, name in names.items())
    deck = job.deck.replace(".endc\n", lines + ".endc\n")
    assert deck != job.deck
    return replace(job, deck=deck, figures=(*job.figures, *(f"n_{node}" for node in nodes)))


def cases():
    for label in POINTS:
        for when in STATES:
            reason = MISSES.get((label, when))
            marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
            yield pytest.param(label, when, marks=marks, id=f"{label} {when}")


def test_the_states_are_those_of_the_kit(kit):
    assert sorted(when for when, _ in states_from_kit(kit, CELL)) == sorted(STATES)


@pytest.mark.parametrize("label, when", list(cases()))
def test_stack_nodes_within_20_mv_of_ngspice(kit, pool, label, when):
    point = POINTS[label]
    vectors = dict(states_from_kit(kit, CELL))
    subcircuit = kit.subcircuit(CELL)
    nodes = sorted({n for d in subcircuit.devices for n in (d.drain, d.source)} - set(subcircuit.supplies))
    (figures,) = pool.run([node_job(kit, when, vectors[when], point, nodes)])

    solved = dict(leakage.solve_states(CELL, point.process, point.vdd, point.temp, kit=kit, keep_errors=True))[when]
    assert not isinstance(solved, SolveError), solved
    assert sorted(solved.voltages) == nodes
    misses = [f"{node}: {volts:.4f} V against {figures[f'n_{node}']:.4f} V"
              for node, volts in solved.voltages.items() if abs(volts - figures[f"n_{node}"]) > LIMIT_V]
    assert misses == []
