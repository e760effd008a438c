import numpy as np
import pytest

from jigstack import device as dev
from jigstack import leave_top_out as lto
from jigstack import cli, spec
from jigstack.leave_top_out import LeaveTopOutError, NodeRow, Result, StateRow, TermRow
from jigstack.pending import PendingError, Row
from jigstack.pool import SteppedError
from jigstack.stacks import SolveError
from jigstack.sweeps import FIT_TEMPERATURES, Sweep


@pytest.fixture(scope="module")
def limits():
    return spec.limits()


def sweep(temp):
    empty = np.zeros(1)
    return Sweep(temp, *([empty] * 14))


# the reduced set of sweeps

def test_the_held_out_sweeps_leave_the_fit():
    kept, held = lto.reduced([sweep(t) for t in FIT_TEMPERATURES])
    assert [s.temp for s in kept] == [t for t in FIT_TEMPERATURES if t not in (100.0, 125.0)]
    assert {t: s.temp for t, s in held.items()} == {100.0: 100.0, 125.0: 125.0}


@pytest.mark.parametrize("temps", [
    (-40.0, 25.0, 100.0),
    (-40.0, 25.0, 100.0, 125.0, 125.0),
    (100.0, 125.0),
    (25.0, 100.0, 125.0),
])
def test_a_sweep_set_without_one_of_each_held_temperature_or_two_to_fit_fails(temps):
    with pytest.raises(LeaveTopOutError):
        lto.reduced([sweep(t) for t in temps])


# table nodes

def table(known):
    rows = np.array([[np.log(1e-12), -1.0, 0.0, 0.0] if flag else [np.nan] * 4 for flag in known])
    return dev.Table(np.array([0.1, 0.2, 0.3, 0.4]), rows, -40.0)


@pytest.mark.parametrize("small, large, found", [
    ((True, False, False, True), (True, True, False, True), [0.2]),
    ((True, True, True, True), (True, True, True, True), []),
    ((False, True, True, False), (True, True, True, True), [0.1, 0.4]),
    ((True, True, True, True), (True, False, True, True), []),
])
def test_a_node_only_the_full_fit_resolves_is_found(small, large, found):
    assert lto.unresolved_nodes(table(small), table(large)) == found


def test_tables_on_other_nodes_fail():
    other = dev.Table(np.array([0.1, 0.2, 0.3, 0.5]), table([True] * 4).coefficients, -40.0)
    with pytest.raises(LeaveTopOutError, match="different voltage nodes"):
        lto.unresolved_nodes(table([True] * 4), other)


@pytest.mark.parametrize("full_a, sweep_a, error_pct, over", [
    (1.0149e-12, 1e-12, 1.49, False),
    (1.0151e-12, 1e-12, 1.51, True),
    (0.9849e-12, 1e-12, -1.51, True),
    (2e-12, 1e-12, 100.0, True),
])
def test_a_node_error_against_the_term_budget(full_a, sweep_a, error_pct, over):
    row = NodeRow("key", "gidl", 1.2, full_a, sweep_a)
    assert row.error_pct == pytest.approx(error_pct)
    assert row.over is over


# states

POINTS = [(1.2, 100.0), (1.2, 125.0)]


def compared(values, references, limits):
    predicted = [[[("A", value)]] for value in values]
    measured = {point: {("cell", "A"): reference} for point, reference in zip(POINTS, references)}
    return lto.compare_states(Result("tt"), ["cell"], POINTS, predicted, measured, limits)


@pytest.mark.parametrize("ratio, miss", [(1.0499, False), (1.0501, True), (0.9501, False), (0.9499, True)])
def test_a_state_just_past_the_limit_misses(ratio, miss, limits):
    result = compared([100e-12 * ratio, 100e-12], [100e-12, 100e-12], limits)
    assert [row.miss for row in result.states] == [miss, False]
    assert result.failed is miss


def test_a_stepped_run_and_an_unsolved_state_fail(limits):
    stepped = SteppedError("stepped", "deck", "log", ["gmin stepping"])
    result = compared([SolveError("none"), 1e-12], [1e-12, stepped], limits)
    assert result.unsolved == ["cell A at tt 1.2 V 100 C"]
    assert result.stepped == ["cell A at tt 1.2 V 125 C"]
    assert result.states == [] and result.failed


@pytest.mark.parametrize("errors, worst", [((-6.0, 5.5), -6.0), ((5.5, -6.0), -6.0), ((7.0, -6.0), 7.0)])
def test_the_summary_names_the_largest_miss_in_either_order(errors, worst):
    result = Result("ss", states=[StateRow("cell", f"S{k}", 1.08, 125.0, 1.0, 1.0, e, True)
                                  for k, e in enumerate(errors)])
    assert f"worst {worst:+.2f} %" in lto.summary(result)


# verdict against the pending list

MISSED = Result("ss", states=[StateRow("cell", "A", 1.08, 125.0, 1.0, 1.0, -6.0, True)])
PASSED = Result("ss", states=[StateRow("cell", "A", 1.08, 125.0, 1.0, 1.0, -4.0, False)])
ROW = Row("release:leave-top-out-ss", "misses at ss")


@pytest.mark.parametrize("result, rows, failed", [
    (MISSED, [], True),
    (MISSED, [ROW], False),
    (PASSED, [ROW], True),
    (PASSED, [], False),
    (MISSED, [Row("release:leave-top-out-tt", "misses at tt")], True),
])
def test_a_miss_passes_only_where_a_row_lists_its_process(result, rows, failed):
    assert bool(lto.verdict(result, rows)) is failed


def test_a_row_naming_no_process_fails():
    with pytest.raises(PendingError, match="'typ' is not a process"):
        lto.verdict(PASSED, [Row("release:leave-top-out-typ", "garbled")])


# report

def test_a_report_without_the_figures_of_a_term_fails(limits):
    terms = [TermRow("key", temp, term, 1.0, 0.5) for temp in (100.0, 125.0) for term in lto.TERMS if term != "edge"]
    with pytest.raises(LeaveTopOutError, match="no edge figures at 100 C"):
        lto.render([Result("tt", states=PASSED.states, terms=terms)], "command", limits)


def test_the_report_gives_the_worst_term_and_the_count_over_budget(limits):
    terms = [TermRow(key, temp, term, value, 0.5) for temp in (100.0, 125.0) for term in lto.TERMS
             for key, value in (("one", 1.4), ("two", 3.0))]
    text = lto.render([Result("tt", states=PASSED.states, terms=terms)], "command", limits)
    assert "| tt | diode | 125 | 3.00 | two | 1 of 2 |" in text
    assert "| none | | | | | | |" in text


def test_a_garbled_row_stops_the_run_with_one_line_before_any_fit(tmp_path, capsys, monkeypatch):
    listing = tmp_path / "pending"
    listing.write_text("release:leave-top-out-typ   garbled\n")
    monkeypatch.setattr(lto, "run", lambda *arguments: pytest.fail("the run started"))

    status = cli.main(["leave-top-out", "--pending", str(listing), "--report", str(tmp_path / "report.md")])

    assert status == 1
    assert capsys.readouterr().err.splitlines() == ["leave-top-out: release:leave-top-out-typ: 'typ' is not a process"]
    assert not (tmp_path / "report.md").exists()
