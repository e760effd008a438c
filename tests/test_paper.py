import json
import math
from pathlib import Path

import pytest

from jigstack import device as dev
from jigstack import cli, paper
from jigstack.kit import Kit, Subcircuit
from jigstack.paper import PaperError, lambert_x, paper_c, stack_ratios, vds3
from jigstack.pool import Pool
from transistors import transistor

MODELS = Path(__file__).parent.parent / "models"
ROOM_VT = dev.BOLTZMANN * 300.0 / dev.CHARGE


def bisect(c, n, eta, vdd, vt, count=200):
    def left(y):
        return math.log(y) + c / n * y - eta**2 * vdd / (c * n * vt)

    low, high = 1e-6, 10.0
    assert left(low) < 0 < left(high)
    for _ in range(count):
        middle = 0.5 * (low + high)
        if left(middle) < 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high) * vt


@pytest.fixture(scope="module")
def models():
    return dev.load("tt", MODELS)


@pytest.fixture(scope="module")
def fitted(models):
    return paper.fitted_parameters(models)


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def runs(tmp_path_factory, kit):
    return paper.stacks(Pool(root=tmp_path_factory.mktemp("paper")), kit=kit)


# closed-form values

def test_c_of_the_paper_parameters_is_1p4():
    assert paper_c(0.8, 0.1, 0.08, 0.9) == pytest.approx(1.40, rel=0.005)


def test_c_refuses_a_surface_potential_of_zero():
    with pytest.raises(PaperError):
        paper_c(0.8, 0.1, 0.08, 0.0)


def test_lambert_x_solves_ln_x_plus_x():
    x = lambert_x()

    assert x == pytest.approx(0.5671, abs=1e-4)
    assert abs(math.log(x) + x) < 1e-12


def test_lambert_x_raises_one_iteration_short():
    assert lambert_x(limit=5) == pytest.approx(0.5671, abs=1e-4)
    with pytest.raises(PaperError, match="no convergence in 4 iterations"):
        lambert_x(limit=4)


def test_vds3_of_15_at_300_k_is_14p7_mv_not_16():
    value = vds3(1.4, 1.45, 0.08, 1.2, ROOM_VT, exact=False)

    assert value / ROOM_VT == pytest.approx(0.567, abs=1e-3)
    assert value == pytest.approx(14.7e-3, abs=0.05e-3)
    assert abs(value - 16e-3) > 1e-3


# second route for (14)

@pytest.mark.parametrize("c, n, eta, vdd", [
    (1.4016, 1.45, 0.08, 0.9),
    (1.4016, 1.45, 0.08, 1.5),
    (1.1966, 1.3708, 0.0568, 1.2),
    (1.6, 1.2, 0.2, 1.2),
    (1.45, 1.45, 0.0, 1.2),
])
def test_vds3_of_14_matches_bisection(c, n, eta, vdd):
    assert vds3(c, n, eta, vdd, ROOM_VT) == pytest.approx(bisect(c, n, eta, vdd, ROOM_VT), rel=1e-9)


def test_vds3_keeps_the_dropped_term():
    dropped = vds3(1.4016, 1.45, 0.08, 1.2, ROOM_VT, exact=False)
    kept = vds3(1.4016, 1.45, 0.08, 1.2, ROOM_VT)

    assert kept > dropped
    assert kept < vds3(1.4016, 1.45, 0.08, 1.5, ROOM_VT)


@pytest.mark.parametrize("c, n, vt", [
    (0.0, 1.45, ROOM_VT),
    (1.4, 0.0, ROOM_VT),
    (1.4, 1.45, 0.0),
    (-1.4, 1.45, ROOM_VT),
])
def test_vds3_refuses_parameters_that_are_not_positive(c, n, vt):
    with pytest.raises(PaperError):
        vds3(c, n, 0.08, 1.2, vt)


# ratios of (21)

def test_larger_eta_gives_a_larger_first_ratio():
    small = stack_ratios(1.4, 1.45, 0.04, 1.2, ROOM_VT)
    large = stack_ratios(1.4, 1.45, 0.08, 1.2, ROOM_VT)

    assert large[0] > small[0]
    assert not small[0] > large[0]
    assert small[2] == large[2] == 1.0


def test_without_dibl_the_top_ratios_are_equal():
    first, second, third = stack_ratios(1.4, 1.45, 0.0, 1.2, ROOM_VT)
    y = bisect(1.4, 1.45, 0.0, 1.2, ROOM_VT) / ROOM_VT

    assert first == pytest.approx(second, rel=1e-12)
    assert second == pytest.approx(math.exp(1.4 * y / 1.45), rel=1e-9)
    assert third == 1.0


def test_with_c_equal_to_n_the_factor_is_one_over_x():
    _, factor, _ = stack_ratios(1.45, 1.45, 0.0, 1.2, ROOM_VT)

    assert factor == pytest.approx(1.0 / lambert_x(), rel=1e-9)
    assert factor == pytest.approx(1.8, abs=0.05)


# fitted parameters

def test_fitted_c_uses_the_model_body_slope(models, fitted):
    device = models.device(paper.STACK_KEY)

    assert fitted.phi_s == dev.PHI
    assert fitted.n == pytest.approx(device.core.n0)
    slope = device.vth(0.01, dev.VTH_VDS, 25.0) - device.vth(0.0, dev.VTH_VDS, 25.0)
    assert fitted.c - 1.0 - fitted.eta == pytest.approx(slope / 0.01, rel=0.01)


def test_fitted_parameters_need_the_stack_device(models):
    models = dev.ModelSet(models.process, {}, models.document)

    with pytest.raises(dev.ModelError):
        paper.fitted_parameters(models)


# ngspice stacks

def test_stack_deck_is_tight_and_refuses_stepping(kit):
    job, nodes = paper.stack_job(paper.stack_geometry(kit), 3, "tt", 25.0, 1.2)

    assert nodes == ["n1", "n2"]
    assert ".option abstol=1e-15 vntol=1e-9 itl1=2000\n" in job.deck
    assert job.forbidden == ("stepping", "Transient op")
    assert job.deck.count(" sg13_lv_nmos w=") == 3


def test_three_stack_lowest_vds_is_within_a_factor_of_two_of_14(runs, fitted):
    recomputed = vds3(fitted.c, fitted.n, fitted.eta, 1.2, fitted.vt)
    measured = runs[3].vds[-1]

    assert 0.5 < measured / recomputed < 2.0


def test_stack_currents_fall_with_depth(runs):
    assert runs[1].drain > runs[2].drain > runs[3].drain > 0
    assert runs[1].source > runs[2].source > runs[3].source > 0
    assert sum(runs[3].vds) == pytest.approx(1.2, abs=1e-12)


def test_a_stack_with_a_negative_current_is_refused():
    with pytest.raises(PaperError, match="not positive"):
        paper.read_stack(2, 1.2, {"drain": -1e-12, "source": -1e-12, "v_n1": 0.05}, ["n1"])


def test_a_stack_whose_nodes_rise_is_refused():
    with pytest.raises(PaperError, match="do not fall"):
        paper.read_stack(3, 1.2, {"drain": 1e-12, "source": 1e-12, "v_n1": 0.02, "v_n2": 0.05}, ["n1", "n2"])


def test_report_starts_with_the_generator_line(tmp_path, runs, fitted):
    report = tmp_path / "paper.md"
    paper.write_report(report, fitted, runs)
    text = report.read_text()

    assert text.startswith("<!-- generated by make paper; do not edit -->\n# ")
    assert "| quantity | paper as printed | recomputed | fitted sg13g2 | ngspice |" in text
    assert "| C of (13) | 1.4 | 1.4016 |" in text


# command line

def test_missing_model_file_fails_without_a_report(tmp_path):
    report = tmp_path / "paper.md"

    assert cli.main(["paper", "--models", str(tmp_path / "none"), "--report", str(report)]) == 1
    assert not report.exists()


def test_garbled_model_file_fails_and_removes_an_old_report(tmp_path):
    folder = tmp_path / "models"
    folder.mkdir()
    (folder / "sg13g2_lv_tt.json").write_text(json.dumps({"process": "tt"}))
    report = tmp_path / "paper.md"
    report.write_text("old\n")

    assert cli.main(["paper", "--models", str(folder), "--report", str(report),
                     "--build", str(tmp_path / "build")]) == 1
    assert not report.exists()


def loss_sentence(fitted, losses):
    nodes = {1: (), 2: (0.05,), 3: (0.1, 0.05)}
    runs = {count: paper.Stack(count, 1.2, (10 - count) * 1e-12 + loss, (10 - count) * 1e-12, nodes[count])
            for count, loss in zip(paper.COUNTS, losses)}
    (line,) = [line for line in paper.report_lines(fitted, runs) if line.startswith("The drain current exceeds")]
    return line


@pytest.mark.parametrize("losses, span", [
    ((2e-12, 1e-12, 1.5e-12), "1.000 to 2.000"),
    ((1e-12, 1.5e-12, 2e-12), "1.000 to 2.000"),
    ((1e-12, 1.0001e-12, 1e-12), "1.000"),
])
def test_drain_loss_span_reads_the_same_in_either_order(fitted, losses, span):
    assert loss_sentence(fitted, losses).startswith(f"The drain current exceeds the source current by {span} pA,")


def test_a_kit_without_the_stack_device_is_refused():
    narrow = transistor("XN0", "Y", "A", "VSS", "VSS", w=0.64e-6, ad=2.176e-13, as_=2.176e-13, pd=1.96e-6,
                        ps=1.96e-6)

    class NarrowKit:
        def subcircuit(self, cell):
            return Subcircuit(cell, ["Y", "A", "VDD", "VSS"], [narrow])

    with pytest.raises(PaperError, match="no sg13_lv_nmos:w=0.74u:l=0.13u:ng=1 device"):
        paper.stack_geometry(NarrowKit())


def test_a_stack_with_a_negative_source_current_is_refused():
    with pytest.raises(PaperError, match="source current"):
        paper.read_stack(1, 1.2, {"drain": 1e-12, "source": -1e-13}, [])
