import copy
from dataclasses import replace
from pathlib import Path

import pytest

from jigstack import direct
from jigstack.direct import DirectError, check_outputs
from jigstack.kit import REFERENCE_CORNER, Kit, states_from_kit
from jigstack.pool import Job, Pool, SteppedError, render
from jigstack.spec import Point

VERIFY_CASES = Path(__file__).parent / "cases" / "verify"
COOL = "typ_1p20V_25C"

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
    found = direct.job(kit, cell, when, vectors[when], point)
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


# output rails

@pytest.mark.parametrize(("level", "voltage", "fails"), [
    (True, 1.079, True),
    (True, 1.081, False),
    (False, 0.119, False),
    (False, 0.121, True),
])
def test_output_rail_tolerance(level, voltage, fails):
    if fails:
        with pytest.raises(DirectError, match=f"cell A: output Y sits at {voltage} V"):
            check_outputs("cell", "A", {"Y": level}, {"Y": voltage}, 1.2)
    else:
        check_outputs("cell", "A", {"Y": level}, {"Y": voltage}, 1.2)


# runs of a state

class InvertedNandKit(Kit):
    def cell_liberty(self, cell, corner_name=REFERENCE_CORNER):
        group = copy.deepcopy(super().cell_liberty(cell, corner_name))
        if cell == "sg13g2_nand3_1":
            group.group("pin", "Y").set("function", '"(A&B&C)"')
        return group


@pytest.fixture
def one_state(monkeypatch):
    def states(kit, cell):
        return [state for state in states_from_kit(kit, cell) if state[0] == "A&B&!C"]

    monkeypatch.setattr(direct, "states_from_kit", states)


def test_direct_run_of_a_nand3_state(kit, pool, one_state):
    point = Point("tt", 1.2, 25.0, COOL)
    vector = {"A": True, "B": True, "C": False}
    (figures,) = pool.run([direct.job(kit, "sg13g2_nand3_1", "A&B&!C", vector, point)])
    powers = direct.run(["sg13g2_nand3_1"], [point], pool, kit, "playback tt")[point]

    assert 5e-12 < figures["power"] < 100e-12
    assert figures["v_Y"] == pytest.approx(1.2, abs=1e-3)
    assert powers == {("sg13g2_nand3_1", "A&B&!C"): figures["power"]}

    deck = render("currents.sp", VERIFY_CASES, process="tt", vdd="1.2", temp="25")
    (currents,) = pool.run([Job(deck, ("i_vdd", "i_a", "i_b"), "nand3 source currents")])
    assert currents["i_vdd"] > 0
    assert figures["power"] == pytest.approx(1.2 * (currents["i_vdd"] + currents["i_a"] + currents["i_b"]), rel=1e-4)


def test_direct_run_with_a_wrong_output_fails(pool, one_state):
    with pytest.raises(DirectError, match=r"sg13g2_nand3_1 A&B&!C: output Y sits at 1\.2 V.*, at tt 1\.2 V 25 C$"):
        direct.run(["sg13g2_nand3_1"], [Point("tt", 1.2, 25.0, COOL)], pool, InvertedNandKit(), "playback tt")


def stepped(name):
    return SteppedError(f"job {name} failed", "deck.sp", "run.log", ["Note: Starting dynamic gmin stepping"])


def test_direct_keeps_a_stepped_state_and_checks_the_rest(kit):
    class SteppingPool:
        def outcomes(self, jobs, stage=None):
            self.stage = stage
            self.count = len(jobs)
            return [stepped(job.name) if "A&X" in job.name else {"power": 1e-10, "v_X": 0.0} for job in jobs]

    pool = SteppingPool()
    cool, hot = Point("tt", 1.2, 25.0, COOL), Point("tt", 1.2, 85.0, None)
    powers = direct.run(["sg13g2_buf_1"], [cool, hot], pool, kit, "playback tt")

    for point in (cool, hot):
        assert powers[point][("sg13g2_buf_1", "!A&!X")] == 1e-10
        assert isinstance(powers[point][("sg13g2_buf_1", "A&X")], SteppedError)
    assert pool.stage == "playback tt"
    assert pool.count == 4


# nodesets

def test_starts_set_every_switch_level_node_of_the_mux(kit):
    subcircuit = kit.subcircuit("sg13g2_mux2_1")
    found = direct.starts(subcircuit, {"A0": False, "A1": True, "S": True, "X": True}, ["X"], 1.32)

    assert {start["node"]: start["volts"] for start in found} == {
        "X": "1.32", "xcell.Sb": "0", "xcell.net6": "0", "xcell.net5": "1.32", "xcell.net4": "0", "xcell.net3": "0"}


def test_direct_deck_carries_the_options_and_nodesets(kit):
    vector = {"A0": False, "A1": True, "S": True}
    deck = direct.job(kit, "sg13g2_mux2_1", "!A0&A1&S", vector, Point("ff", 1.32, 150.0, None)).deck

    assert ".option abstol=1e-15 vntol=1e-9 itl1=2000\n" in deck
    assert ".nodeset v(xcell.Sb)=0\n" in deck and ".nodeset v(X)=1.32\n" in deck
    assert ".nodeset v(A1)" not in deck and ".nodeset v(VDD)" not in deck
