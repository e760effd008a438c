import json
from pathlib import Path

import pytest

from jigstack import device as dev
from jigstack import cli, residuals

ROOT = Path(__file__).parent.parent


def terms(**values):
    report = {term: {"max_pct": 0.5, "rms_pct": 0.1} for term in residuals.TERMS}
    report.update({term: {"max_pct": value, "rms_pct": 0.1} for term, value in values.items()})
    report["drain"] = {"points": 10, "opposite_sign": 0, "beyond_factor_10": 0, "worst_factor": 2.0,
                       "largest_opposite_a": 0.0}
    return report


@pytest.mark.parametrize("value, listed", [(1.5, False), (1.51, True)], ids=["at the budget", "just past it"])
def test_a_term_is_listed_just_past_the_budget(value, listed):
    document = {"residuals": {"geometry": terms(diode=value)}}

    assert residuals.over_budget(document) == ([("geometry", "diode", value)] if listed else [])


def test_every_term_over_budget_is_listed_in_file_order():
    document = {"residuals": {"second": terms(bulk=9.0, channel=3.0), "first": terms(gate_on=2.0)}}

    assert residuals.over_budget(document) == [("second", "bulk", 9.0), ("second", "channel", 3.0),
                                               ("first", "gate_on", 2.0)]


@pytest.mark.parametrize("document", [
    {},
    {"residuals": {"geometry": {"diode": {"max_pct": 1.0}}}},
    {"residuals": {"geometry": terms(edge="many")}},
    {"residuals": {"geometry": terms(edge=float("nan"))}},
], ids=["no residuals", "missing term", "garbled", "NaN"])
def test_garbled_residuals_fail(document):
    with pytest.raises(residuals.ResidualError):
        residuals.over_budget(document)


def test_missing_drain_figures_fail():
    report = terms()
    del report["drain"]

    with pytest.raises(residuals.ResidualError, match="drain figures"):
        residuals.render({"tt": ("models/sg13g2_lv_tt.json", {"residuals": {"geometry": report}})},
                         "jigstack residuals")


def test_committed_report_equals_the_committed_model_files():
    documents = {process: (dev.model_path(process, ROOT / "models"),
                           json.loads(dev.model_path(process, ROOT / "models").read_text()))
                 for process in residuals.PROCESSES}

    assert (ROOT / residuals.REPORT).read_text() == residuals.render(documents, "jigstack residuals")


def test_a_missing_model_file_fails(tmp_path, capsys):
    assert cli.main(["residuals", "--models", str(tmp_path), "--report", str(tmp_path / "report.md")]) == 1
    assert "sg13g2_lv_tt.json" in capsys.readouterr().err
    assert not (tmp_path / "report.md").exists()
