from dataclasses import replace

import pytest

from jigstack.kit import Kit, states_from_kit
from jigstack.pool import Pool, SteppedError
from jigstack.verify import Point, direct_job

OPTIONS = ".option abstol=1e-15 vntol=1e-9 itl1=2000\n"
TIGHT = ".option abstol=1e-15 reltol=1e-6 vntol=1e-12 itl1=2000\n"
COLD = ".option abstol=1e-18 vntol=1e-9 itl1=2000\n"

# states that stepped at abstol 1e-18 with an output nodeset alone
CASES = [
    ("sg13g2_nand3_1", "A&B&!C", Point("ss", 1.08, -40.0, None)),
    ("sg13g2_nand3_1", "A&!B&!C", Point("ff", 1.32, -40.0, "fast_1p32V_m40C")),
    ("sg13g2_a21oi_1", "A1&!A2&!B1&Y", Point("tt", 1.5, -40.0, None)),
]
# stepped at abstol 1e-16 with every switch-level node set
HOT_MUX = ("sg13g2_mux2_1", "A0&!A1&S", Point("ss", 1.35, 150.0, None))
MUX = ("sg13g2_mux2_1", Point("tt", 1.2, -40.0, None))


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def pool(tmp_path_factory):
    return Pool(root=tmp_path_factory.mktemp("build"))


def job(kit, cell, when, point, options=None):
    vectors = dict(states_from_kit(kit, cell))
    found = direct_job(kit, cell, when, vectors[when], point)
    assert OPTIONS in found.deck
    if options:
        found = replace(found, deck=found.deck.replace(OPTIONS, options), name=f"{found.name} with {options.strip()}")
    return found


def case_id(case):
    cell, when, point = case
    return f"{cell}-{when}-{point.process}-{point.vdd:g}V-{point.temp:g}C"


def test_the_stepping_states_converge_directly(kit, pool):
    jobs = [job(kit, cell, when, point) for cell, when, point in [*CASES, HOT_MUX]]
    cell, point = MUX
    jobs += [job(kit, cell, when, point) for when, _ in states_from_kit(kit, cell)]

    outcomes = pool.outcomes(jobs)

    assert [item.name for item, outcome in zip(jobs, outcomes) if isinstance(outcome, SteppedError)] == []
    assert all(outcome["power"] > 0 for outcome in outcomes)


@pytest.mark.parametrize("case", [*CASES, HOT_MUX], ids=case_id)
def test_a_tighter_second_run_agrees_within_1e_4(kit, pool, case):
    cell, when, point = case

    plain, second = pool.outcomes([job(kit, cell, when, point), job(kit, cell, when, point, TIGHT)])

    assert not isinstance(plain, SteppedError)
    assert not isinstance(second, SteppedError), f"the run at {TIGHT.strip()} stepped"
    assert plain["power"] == pytest.approx(second["power"], rel=1e-4)


def test_a_state_that_converges_at_both_abstols_gives_one_power(kit, pool):
    point = Point("tt", 1.2, 25.0, "typ_1p20V_25C")

    looser, tighter = pool.run([
        job(kit, "sg13g2_nand3_1", "A&B&!C", point),
        job(kit, "sg13g2_nand3_1", "A&B&!C", point, COLD),
    ])

    assert looser["power"] == pytest.approx(tighter["power"], rel=1e-4)


def test_the_same_deck_at_abstol_1e_18_steps(kit, pool):
    cell, when, point = CASES[0]

    (outcome,) = pool.outcomes([job(kit, cell, when, point, COLD)])

    assert isinstance(outcome, SteppedError)
    assert "stepping" in outcome.notes[0]
