from pathlib import Path

import pytest

from jigstack import design_power, device_playback, direct, liberty, paper, sweeps
from jigstack.kit import Kit, states_from_kit
from jigstack.pool import DECKS, DeckError, Job, Pool, check_threads
from jigstack.spec import Point
from transistors import PAIR

CASES = Path(__file__).parent / "cases"
VIEW = Path(__file__).parents[1] / "lib" / "jigstack_sg13g2_typ_1p20V_25C.lib"


@pytest.fixture(scope="module")
def kit():
    return Kit()


def rendered(kit):
    # one deck from each builder of the package, by template
    geometry = sweeps.geometries(kit, ["sg13g2_nand3_1"])[0]
    when, vector = states_from_kit(kit, "sg13g2_nand3_1")[0]
    netlist = design_power.read_mapped(CASES / "design_power" / "kit_pair.v", "kit_pair")
    circuit = design_power.library_circuit(liberty.read(VIEW), netlist, {"a": False})
    return {
        "device_sweep.sp": sweeps.deck(geometry, "tt", 25.0),
        "direct.sp": direct.job(kit, "sg13g2_nand3_1", when, vector, Point("tt", 1.2, 25.0, None)).deck,
        "stack.sp": paper.stack_job(paper.stack_geometry(kit), 3, "tt", 25.0, 1.2)[0].deck,
        "device_point.sp": device_playback.device_job(PAIR, (1.2, 0.0, 0.0, 0.0), "tt", 25.0, "pair").deck,
        "design_leakage.sp": design_power.flat_deck(circuit, kit, "tt", 1.2, 25)[0],
    }


def test_every_template_is_rendered_here(kit):
    assert set(rendered(kit)) == {path.name for path in DECKS.glob("*.sp")}


def test_every_rendered_deck_sets_one_thread_first_in_its_control_block(kit):
    for name, deck in rendered(kit).items():
        lines = deck.splitlines()
        assert lines[lines.index(".control") + 1] == "set num_threads=1", name
        check_threads(deck)


def test_every_case_deck_sets_one_thread(kit):
    checked = 0
    for path in CASES.rglob("*.sp"):
        text = path.read_text()
        if ".control" in text.splitlines():
            check_threads(text)
            checked += 1
    assert checked >= 10


DIVIDER = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\n{setting}op\nlet vb = v(b)\necho \"vb = $&vb\"\n.endc\n.end\n"


@pytest.mark.parametrize("setting", [
    "",
    "set num_threads=2\n",
    "set num_threads=10\n",
    "op\nset num_threads=1\n",
    "* set num_threads=1\n",
], ids=["missing", "two", "ten", "after op", "commented"])
def test_a_deck_without_one_thread_first_is_refused(setting):
    with pytest.raises(DeckError, match="num_threads=1"):
        check_threads(DIVIDER.format(setting=setting))


def test_a_deck_without_a_control_block_is_refused():
    with pytest.raises(DeckError, match="no control block"):
        check_threads("divider\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n")


def test_a_comment_between_control_and_the_setting_is_accepted():
    check_threads(DIVIDER.format(setting="* one thread\nset num_threads=1\n"))


def test_the_pool_refuses_a_deck_without_the_setting_before_any_run(tmp_path):
    pool = Pool(tmp_path)
    good = Job(DIVIDER.format(setting="set num_threads=1\n"), ("vb",), "good")
    bad = Job(DIVIDER.format(setting=""), ("vb",), "bad")

    with pytest.raises(DeckError):
        pool.run([good, bad])
    assert pool.ngspice_runs == 0
    assert pool.run([good])[0]["vb"] == pytest.approx(0.5)
