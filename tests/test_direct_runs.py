from dataclasses import replace

import pytest

from jigstack.kit import Kit, states_from_kit
from jigstack.pool import Pool, SteppedError
from jigstack.verify import Point, direct_job

OPTIONS = ".option abstol=1e-16 vntol=1e-9 itl1=2000\n"

# states that stepped at abstol 1e-18 with an output nodeset alone
CASES = [
    ("sg13g2_nand3_1", "A&B&!C", Point("ss", 1.08, -40.0, None)),
    ("sg13g2_nand3_1", "A&!B&!C", Point("ff", 1.32, -40.0, "fast_1p32V_m40C")),
    ("sg13g2_a21oi_1", "A1&!A2&!B1&Y", Point("tt", 1.5, -40.0, None)),
]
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


def test_the_listed_stepping_states_converge_directly(kit, pool):
    jobs = [job(kit, cell, when, point) for cell, when, point in CASES]
    cell, point = MUX
    jobs += [job(kit, cell, when, point) for when, _ in states_from_kit(kit, cell)]

    outcomes = pool.outcomes(jobs)

    assert [item.name for item, outcome in zip(jobs, outcomes) if isinstance(outcome, SteppedError)] == []
    assert all(outcome["power"] > 0 for outcome in outcomes)


def test_a_tighter_second_run_agrees_within_1e_4(kit, pool):
    cell, when, point = CASES[0]
    tight = ".option abstol=1e-16 reltol=1e-6 vntol=1e-12 itl1=2000\n"

    plain, second = pool.run([job(kit, cell, when, point), job(kit, cell, when, point, tight)])

    assert plain["power"] == pytest.approx(second["power"], rel=1e-4)


def test_a_state_that_converges_at_both_abstols_gives_one_power(kit, pool):
    looser, tighter = pool.run([
        job(kit, "sg13g2_nand3_1", "A&B&!C", Point("tt", 1.2, 25.0, "typ_1p20V_25C")),
        job(kit, "sg13g2_nand3_1", "A&B&!C", Point("tt", 1.2, 25.0, "typ_1p20V_25C"),
            ".option abstol=1e-18 vntol=1e-9 itl1=2000\n"),
    ])

    assert looser["power"] == pytest.approx(tighter["power"], rel=1e-4)


def test_the_same_deck_at_abstol_1e_18_steps(kit, pool):
    cell, when, point = CASES[0]

    (outcome,) = pool.outcomes([job(kit, cell, when, point, ".option abstol=1e-18 vntol=1e-9 itl1=2000\n")])

    assert isinstance(outcome, SteppedError)


def test_a_mux_state_that_still_steps_is_refused(kit, pool):
    # listed for the playback at ss 1.35 V 150 C; abstol 1e-15 reaches it
    # directly, but the decks keep one setting for every run
    (outcome,) = pool.outcomes([job(kit, "sg13g2_mux2_1", "A0&!A1&S", Point("ss", 1.35, 150.0, None))])

    assert isinstance(outcome, SteppedError)
    assert "stepping" in outcome.notes[0]
