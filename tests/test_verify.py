import shutil
from pathlib import Path

import pytest

from jigstack import cli, direct, leakage, liberty, spec, sweeps, verify
from jigstack.stacks import SolveError
from jigstack.kit import Kit, states_from_kit
from jigstack.pending import Row as PendingRow
from jigstack.pool import SteppedError
from jigstack.spec import Point
from jigstack.verify import Row, VerifyError, worst

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "verify"
CORNER_FILE = ROOT / "signoff/jigstack.limits.toml"
COOL = "typ_1p20V_25C"
HOT = "typ_1p20V_150C"
PAIR = ("sg13g2_inv_8", "sg13g2_buf_1")

NGSPICE_W = {
    ("sg13g2_inv_8", "A&!Y"): 600e-12,
    ("sg13g2_inv_8", "!A&Y"): 300e-12,
    ("sg13g2_buf_1", "!A&!X"): 100e-12,
    ("sg13g2_buf_1", "A&X"): 120e-12,
}


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def limits():
    return spec.limits(ROOT / "spec/leakage_limits.toml")


@pytest.fixture(autouse=True)
def fitted_temperatures(monkeypatch):
    monkeypatch.setattr(sweeps, "FIT_TEMPERATURES", (-40.0, 25.0, 125.0))


def corner(name):
    return spec.corner(name, CORNER_FILE)


def stub_simulation(monkeypatch, kit, measured, off=None):
    off = off or {}

    def run(cells, points, pool, kit_, stage):
        return {point: {key: value for key, value in measured.items() if key[0] in cells} for point in points}

    def predict(cell, corner_):
        return [(when, measured[(cell, when)] * off.get((cell, when, corner_.temp), 1.0))
                for when, _ in states_from_kit(kit, cell)]

    monkeypatch.setattr(leakage, "predict", predict)
    monkeypatch.setattr(leakage, "predict_all",
                        lambda requests, **options: [leakage.predict(cell, corner_) for cell, corner_ in requests])
    monkeypatch.setattr(direct, "run", run)


def play(tmp_path, kit, limits, case, rows=(), cells=PAIR):
    shutil.copy(CASES / case, tmp_path / f"jigstack_sg13g2_{COOL}.lib")
    return verify.playback(list(cells), [corner(COOL)], [85.0], tmp_path, list(rows), None, kit, limits)


def left_out(cell):
    return PendingRow(f"jigstack:liberty:{cell}/*/present", "the prediction misses its limit")


def test_worst_takes_the_largest_error_in_either_order():
    point = Point("tt", 1.2, 25.0, COOL)
    low = Row("c", "A", point, "library", 0, 0, -7.0, 0, True, False)
    high = Row("c", "!A", point, "library", 0, 0, 6.0, 0, True, False)

    assert worst([low, high]) is low
    assert worst([high, low]) is low


# playback decisions

def test_playback_passes_when_every_state_matches(tmp_path, monkeypatch, kit, limits):
    stub_simulation(monkeypatch, kit, NGSPICE_W)
    result = play(tmp_path, kit, limits, "picowatt.lib")

    assert result.passed, result.failures
    assert [(row.point.temp, row.source) for row in result.rows] == [(25.0, "library")] * 4 + [(85.0, "prediction")] * 4


def test_written_cell_with_a_miss_fails(tmp_path, monkeypatch, kit, limits):
    stub_simulation(monkeypatch, kit, NGSPICE_W, {("sg13g2_inv_8", "A&!Y", 85.0): 1.06})
    result = play(tmp_path, kit, limits, "picowatt.lib")

    assert result.failures == ["sg13g2_inv_8 misses its limit in 1 of 4 rows at tt, worst +6.00 % for A&!Y at tt 1.2 V 85 C"]


def test_left_out_cell_with_a_miss_passes(tmp_path, monkeypatch, kit, limits):
    stub_simulation(monkeypatch, kit, NGSPICE_W, {("sg13g2_buf_1", "A&X", 85.0): 1.06})
    result = play(tmp_path, kit, limits, "inverter.lib", [left_out("sg13g2_buf_1")])

    assert result.passed, result.failures
    assert {row.source for row in result.rows if row.cell == "sg13g2_buf_1"} == {"prediction"}


def test_left_out_cell_that_misses_nowhere_fails(tmp_path, monkeypatch, kit, limits):
    stub_simulation(monkeypatch, kit, NGSPICE_W)
    result = play(tmp_path, kit, limits, "inverter.lib", [left_out("sg13g2_buf_1")])

    assert result.failures == [
        "sg13g2_buf_1 is left out at tt by a pending row but misses nowhere at tt, so the row must be removed"]


def test_cell_missing_from_the_library_without_a_row_fails(tmp_path, monkeypatch, kit, limits):
    stub_simulation(monkeypatch, kit, NGSPICE_W)
    result = play(tmp_path, kit, limits, "inverter.lib")

    assert len(result.failures) == 1
    assert "sg13g2_buf_1 is missing from" in result.failures[0]


def test_written_cell_with_a_pending_row_fails(tmp_path, monkeypatch, kit, limits):
    stub_simulation(monkeypatch, kit, NGSPICE_W, {("sg13g2_buf_1", "A&X", 85.0): 1.06})
    result = play(tmp_path, kit, limits, "picowatt.lib", [left_out("sg13g2_buf_1")])

    assert len(result.failures) == 1
    assert "sg13g2_buf_1 is written to" in result.failures[0]


def test_swapped_when_values_in_the_library_miss(tmp_path, monkeypatch, kit, limits):
    stub_simulation(monkeypatch, kit, NGSPICE_W)
    result = play(tmp_path, kit, limits, "swapped.lib")

    misses = [(row.when, row.point.temp, row.source, round(row.error_pct)) for row in result.rows if row.miss]
    assert misses == [("A&!Y", 25.0, "library", -50), ("!A&Y", 25.0, "library", 100)]
    assert not result.passed


def test_garbled_library_value_stops_the_playback(tmp_path, monkeypatch, kit, limits):
    stub_simulation(monkeypatch, kit, NGSPICE_W)

    with pytest.raises(VerifyError, match=rf"{COOL}\.lib:\d+: sg13g2_inv_8: leakage value '3\.1\.4'"):
        play(tmp_path, kit, limits, "garbled.lib")


def test_prediction_without_a_state_fails(tmp_path, monkeypatch, kit, limits):
    stub_simulation(monkeypatch, kit, NGSPICE_W)
    predict = leakage.predict
    monkeypatch.setattr(leakage, "predict", lambda cell, corner_: predict(cell, corner_)[1:])

    with pytest.raises(VerifyError, match="sg13g2_inv_8: the states of the prediction at tt 1.2 V 85 C"):
        play(tmp_path, kit, limits, "picowatt.lib")


def test_playback_rows_at_extra_temperatures_and_extrapolation(tmp_path, monkeypatch, kit, limits):
    measured = {("sg13g2_nand3_1", when): (20 + index) * 1e-12
                for index, (when, _) in enumerate(states_from_kit(kit, "sg13g2_nand3_1"))}
    stub_simulation(monkeypatch, kit, measured, {("sg13g2_nand3_1", "A&!B&C", 115.0): 1.2})
    for name in (COOL, HOT):
        shutil.copy(CASES / "inverter.lib", tmp_path / f"jigstack_sg13g2_{name}.lib")
    temperatures = spec.SUPPLY_TEMPERATURES[("tt", 1.2)]
    result = verify.playback(["sg13g2_nand3_1"], [corner(COOL), corner(HOT)], temperatures, tmp_path,
                             [left_out("sg13g2_nand3_1")], None, kit, limits)

    assert [point.temp for point in result.points] == [-40, 0, 25, 40, 85, 115, 150, 175]
    found = {(row.when, row.point.temp): row for row in result.rows}
    for when in ("A&B&!C", "A&!B&C"):
        assert found[(when, 85.0)].source == "prediction"
        assert not found[(when, 85.0)].extrapolation
        assert found[(when, 150.0)].point.corner == HOT
        assert found[(when, 150.0)].extrapolation
        assert found[(when, 175.0)].source == "prediction"
        assert found[(when, 175.0)].extrapolation
    assert [key for key, row in found.items() if row.miss] == [("A&!B&C", 115.0)]
    assert result.passed, result.failures


# report

@pytest.fixture
def failed_result(tmp_path, monkeypatch, kit, limits):
    stub_simulation(monkeypatch, kit, NGSPICE_W)
    return play(tmp_path, kit, limits, "swapped.lib")


def table_rows(text, heading):
    section = text.split(f"\n## {heading}\n", 1)[1].split("\n## ", 1)[0]
    return [line for line in section.splitlines() if line.startswith("|")][2:]


def test_report_lists_every_state_and_each_miss(tmp_path, failed_result):
    path = tmp_path / "playback_tt.md"
    verify.write_report(failed_result, path, "jigstack playback")

    text = path.read_text()
    assert text.startswith("<!-- generated by jigstack playback; do not edit -->\n")
    assert "\nThe playback failed.\n" in text
    line = "| sg13g2_inv_8 | A&!Y | 1.2 | 25 | library | 300.000 | 600.000 | -50.00 | 30.000 | miss |"
    assert line in table_rows(text, "States") and line in table_rows(text, "Misses")
    assert len(table_rows(text, "States")) == len(failed_result.rows) == 8
    assert len(table_rows(text, "Misses")) == sum(row.miss for row in failed_result.rows) == 2


def test_report_of_a_pass_says_that_none_missed(tmp_path, monkeypatch, kit, limits):
    stub_simulation(monkeypatch, kit, NGSPICE_W)
    result = play(tmp_path, kit, limits, "picowatt.lib")
    path = tmp_path / "playback_tt.md"
    verify.write_report(result, path, "jigstack playback")

    text = path.read_text()
    assert result.passed and "\nThe playback passed.\n" in text
    assert len(table_rows(text, "States")) == 8
    assert table_rows(text, "Misses") == []
    assert "\n## Misses\n\nNo state missed its limit.\n" in text


# command line

def arguments(tmp_path, pending_text):
    (tmp_path / "pending").write_text(pending_text)
    return ["--corner", COOL, "--temperature", "85", "--cell", "sg13g2_inv_8", "--cell", "sg13g2_buf_1",
            "--library-folder", str(tmp_path / "lib"), "--pending", str(tmp_path / "pending"),
            "--limits", str(ROOT / "spec/leakage_limits.toml"), "--corner-file", str(CORNER_FILE),
            "--build", str(tmp_path / "build"), "--report", str(tmp_path / "playback_tt.md")]


def test_main_passes_and_writes_the_report(tmp_path, monkeypatch, kit, capsys):
    stub_simulation(monkeypatch, kit, NGSPICE_W)
    (tmp_path / "lib").mkdir()
    shutil.copy(CASES / "picowatt.lib", tmp_path / "lib" / f"jigstack_sg13g2_{COOL}.lib")

    assert cli.main(["playback", *arguments(tmp_path, "# nothing pending\n")]) == 0
    assert capsys.readouterr().out.splitlines()[-1].startswith("playback passed")
    assert len(table_rows((tmp_path / "playback_tt.md").read_text(), "States")) == 8


def test_main_fails_on_a_miss(tmp_path, monkeypatch, kit):
    stub_simulation(monkeypatch, kit, NGSPICE_W)
    (tmp_path / "lib").mkdir()
    shutil.copy(CASES / "swapped.lib", tmp_path / "lib" / f"jigstack_sg13g2_{COOL}.lib")

    assert cli.main(["playback", *arguments(tmp_path, "")]) == 1


@pytest.mark.parametrize("case", [None, "garbled.lib"])
def test_main_stops_on_a_missing_or_garbled_library(tmp_path, monkeypatch, kit, case):
    stub_simulation(monkeypatch, kit, NGSPICE_W)
    (tmp_path / "lib").mkdir()
    if case:
        shutil.copy(CASES / case, tmp_path / "lib" / f"jigstack_sg13g2_{COOL}.lib")
    (tmp_path / "playback_tt.md").write_text("an earlier report\n")

    assert cli.main(["playback", *arguments(tmp_path, "")]) == 1
    assert not (tmp_path / "playback_tt.md").exists()


def test_main_plays_back_the_written_cells_and_corners(tmp_path, monkeypatch):
    seen = {}

    def playback(cells, corners, *rest):
        seen.update(cells=cells, corners=[corner.name for corner in corners])
        raise VerifyError("stopped after the arguments")

    monkeypatch.setattr(verify, "playback", playback)
    monkeypatch.chdir(ROOT)

    assert cli.main(["playback", "--build", str(tmp_path / "build"), "--report", str(tmp_path / "playback_tt.md")]) == 1
    assert seen == {
        "cells": ["sg13g2_inv_8", "sg13g2_nand3_1", "sg13g2_nor2_2", "sg13g2_xor2_1", "sg13g2_a21oi_1",
                  "sg13g2_mux2_1", "sg13g2_nand2_1", "sg13g2_buf_1"],
        "corners": [COOL, "typ_1p50V_25C", "slow_1p08V_125C", "slow_1p35V_125C", "fast_1p32V_m40C",
                    "fast_1p65V_m40C", HOT, "slow_1p08V_150C", "fast_1p32V_150C"],
    }


def test_main_stops_on_a_corner_file_without_a_written_corner(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    corner_file = tmp_path / "corners.toml"
    corner_file.write_text('[[corner]]\nname = "typ_1p20V_25C"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')

    options = ["--corner-file", str(corner_file), "--build", str(tmp_path / "build"),
               "--report", str(tmp_path / "playback_tt.md")]
    assert cli.main(["playback", *options]) == 1
    assert "typ_1p50V_25C, slow_1p08V_125C, " in capsys.readouterr().err


# libraries played back at the point that each names

def test_library_points_come_from_the_headers(tmp_path):
    shutil.copy(ROOT / "lib" / f"jigstack_sg13g2_{HOT}.lib", tmp_path)
    shutil.copy(ROOT / "lib" / "jigstack_sg13g2_typ_1p50V_25C.lib", tmp_path)
    cells, corners, temperatures = verify.library_points(tmp_path)
    assert corners == [spec.Corner(HOT, "tt", 1.2, 150.0), spec.Corner("typ_1p50V_25C", "tt", 1.5, 25.0)]
    assert temperatures == {("tt", 1.2): (), ("tt", 1.5): ()}
    assert cells == ["sg13g2_inv_8", "sg13g2_nand3_1", "sg13g2_nor2_2", "sg13g2_xor2_1", "sg13g2_a21oi_1",
                     "sg13g2_mux2_1", "sg13g2_nand2_1", "sg13g2_buf_1"]
    assert [point.corner for point in spec.playback_points(corners, temperatures)] == [HOT, "typ_1p50V_25C"]


def test_library_points_refuse_a_file_named_for_another_point(tmp_path):
    shutil.copy(ROOT / "lib" / f"jigstack_sg13g2_{HOT}.lib", tmp_path / f"jigstack_sg13g2_{COOL}.lib")
    with pytest.raises(VerifyError, match=f"holds library jigstack_sg13g2_{HOT}, so it must be named"):
        verify.library_points(tmp_path)


def test_library_points_refuse_a_library_without_cells(tmp_path):
    library = liberty.read(ROOT / "lib" / f"jigstack_sg13g2_{HOT}.lib")
    library.children = [child for child in library.children if child.name != "cell"]
    liberty.write_file(tmp_path / f"jigstack_sg13g2_{HOT}.lib", library)
    with pytest.raises(VerifyError, match="no cell to play back"):
        verify.library_points(tmp_path)


def test_library_points_refuse_an_empty_folder(tmp_path):
    with pytest.raises(VerifyError, match="no library to play back"):
        verify.library_points(tmp_path)


def test_main_takes_no_cells_or_corners_with_libraries(tmp_path, capsys):
    status = cli.main(["playback", "--libraries", str(tmp_path), "--corner", COOL, "--report", str(tmp_path / "r.md")])
    assert status == 1
    assert "--libraries takes its cells, points and temperatures from the libraries" in capsys.readouterr().err


# states whose direct run stepped

def stepped(name="stepped run"):
    return SteppedError(f"job {name} failed", "deck.sp", "run.log", ["Note: Starting dynamic gmin stepping"])


def stub_stepping(monkeypatch, kit, measured, stepped_states):
    stub_simulation(monkeypatch, kit, measured)

    def run(cells, points, pool, kit_, stage):
        return {point: {key: (stepped() if (*key, point.temp) in stepped_states else value)
                        for key, value in measured.items() if key[0] in cells}
                for point in points}

    monkeypatch.setattr(direct, "run", run)


def test_written_cell_without_a_reference_fails(tmp_path, monkeypatch, kit, limits):
    stub_stepping(monkeypatch, kit, NGSPICE_W, {("sg13g2_buf_1", "A&X", 85.0)})
    result = play(tmp_path, kit, limits, "picowatt.lib")

    (row,) = [row for row in result.rows if row.stepped]
    assert (row.cell, row.when, row.point.temp, row.miss) == ("sg13g2_buf_1", "A&X", 85.0, True)
    assert result.failures == ["sg13g2_buf_1 has no reference in 1 of 4 rows at tt, because their direct runs stepped, "
                               "first A&X at tt 1.2 V 85 C"]


def test_left_out_cell_without_a_reference_passes(tmp_path, monkeypatch, kit, limits):
    stub_stepping(monkeypatch, kit, NGSPICE_W, {("sg13g2_buf_1", "A&X", 85.0)})
    result = play(tmp_path, kit, limits, "inverter.lib", [left_out("sg13g2_buf_1")])

    assert result.passed, result.failures


def test_a_miss_outranks_a_missing_reference(tmp_path, monkeypatch, kit, limits):
    measured = dict(NGSPICE_W)
    stub_stepping(monkeypatch, kit, measured, {("sg13g2_inv_8", "!A&Y", 85.0)})
    stub = direct.run
    stub_simulation(monkeypatch, kit, measured, {("sg13g2_inv_8", "A&!Y", 85.0): 1.07})
    monkeypatch.setattr(direct, "run", stub)
    result = play(tmp_path, kit, limits, "picowatt.lib")

    assert result.failures == ["sg13g2_inv_8 misses its limit in 2 of 4 rows at tt, worst +7.00 % for A&!Y at tt 1.2 V 85 C"]


def test_worst_skips_a_row_without_a_reference_in_either_order():
    point = Point("ss", 1.35, 150.0, None)
    compared = Row("c", "A", point, "prediction", 1, 1, 2.0, 0, False, True)
    none = Row("c", "!A", point, "prediction", 1, float("nan"), float("nan"), float("nan"), True, True, stepped=True)

    assert worst([compared, none]) is compared
    assert worst([none, compared]) is compared
    with pytest.raises(VerifyError):
        worst([none])


def test_report_counts_a_state_without_a_reference_as_a_miss(tmp_path, monkeypatch, kit, limits):
    stub_stepping(monkeypatch, kit, NGSPICE_W, {("sg13g2_buf_1", "A&X", 85.0)})
    result = play(tmp_path, kit, limits, "inverter.lib", [left_out("sg13g2_buf_1")])
    path = tmp_path / "playback_tt.md"
    verify.write_report(result, path, "jigstack playback")

    assert "| sg13g2_buf_1 | A&X | 1.2 | 85 | prediction | 120.000 | stepped | none | none | no reference, left out |" \
        in path.read_text()
    assert len(table_rows(path.read_text(), "Misses")) == 1 and result.passed
    line = verify.point_line(Point("tt", 1.2, 85.0, None), result.rows)
    assert line.startswith("tt 1.2 V 85 C (extra temperature): 4 states, 1 missed (1 without a reference), worst")


# one report per process

def process_pair(tmp_path, ss_case):
    ss = spec.Corner("slow_1p08V_125C", "ss", 1.08, 125.0)
    shutil.copy(CASES / "inverter.lib", tmp_path / f"jigstack_sg13g2_{COOL}.lib")
    shutil.copy(CASES / ss_case, tmp_path / f"jigstack_sg13g2_{ss.name}.lib")
    return [corner(COOL), ss], {("tt", 1.2): [150.0], ("ss", 1.08): [0.0]}


def test_predictions_come_from_the_given_model_folder(tmp_path, monkeypatch, kit, limits):
    stub_simulation(monkeypatch, kit, NGSPICE_W)
    folders = []
    predict_all = leakage.predict_all

    def recording(requests, **options):
        folders.append(options.get("folder"))
        return predict_all(requests)

    monkeypatch.setattr(leakage, "predict_all", recording)
    shutil.copy(CASES / "picowatt.lib", tmp_path / f"jigstack_sg13g2_{COOL}.lib")
    verify.playback(list(PAIR), [corner(COOL)], [85.0], tmp_path, [], None, kit, limits, "elsewhere")
    assert folders == ["elsewhere"]


def test_reports_per_process_share_the_verdict(tmp_path, monkeypatch, kit, limits):
    stub_simulation(monkeypatch, kit, NGSPICE_W, {("sg13g2_buf_1", "A&X", 150.0): 1.2})
    corners, temperatures = process_pair(tmp_path, "inverter.lib")
    result = verify.playback(["sg13g2_buf_1"], corners, temperatures, tmp_path, [left_out("sg13g2_buf_1")], None,
                             kit, limits)
    parts = verify.by_process(result)

    assert sorted(parts) == ["ss", "tt"]
    assert [point.temp for point in parts["ss"].points] == [0.0, 125.0]
    assert {row.point.process for row in parts["ss"].rows} == {"ss"}
    assert not any(row.miss for row in parts["ss"].rows)
    assert result.failures == ["sg13g2_buf_1 is left out at ss by a pending row but misses nowhere at ss, "
                               "so the row must be removed"]
    assert not parts["ss"].passed and not parts["tt"].passed
    assert len(parts["ss"].rows) + len(parts["tt"].rows) == len(result.rows)


def test_a_miss_at_one_process_leaves_the_cell_out_there_only(tmp_path, monkeypatch, kit, limits):
    stub_simulation(monkeypatch, kit, NGSPICE_W, {("sg13g2_buf_1", "A&X", 150.0): 1.2})
    corners, temperatures = process_pair(tmp_path, "picowatt.lib")
    row = PendingRow("jigstack:liberty:sg13g2_buf_1/typ_*/present", "misses at tt 150 C")
    result = verify.playback(["sg13g2_buf_1"], corners, temperatures, tmp_path, [row], None, kit, limits)

    assert result.passed, result.failures
    assert {(row.point.process, row.point.temp, row.source) for row in result.rows} == {
        ("tt", 25.0, "prediction"), ("tt", 150.0, "prediction"), ("ss", 0.0, "prediction"), ("ss", 125.0, "library")}
    assert [row.when for row in result.rows if row.miss] == ["A&X"]


def test_a_cell_missing_at_a_process_without_a_row_fails(tmp_path, monkeypatch, kit, limits):
    stub_simulation(monkeypatch, kit, NGSPICE_W, {("sg13g2_buf_1", "A&X", 150.0): 1.2})
    corners, temperatures = process_pair(tmp_path, "inverter.lib")
    row = PendingRow("jigstack:liberty:sg13g2_buf_1/typ_*/present", "misses at tt 150 C")
    result = verify.playback(["sg13g2_buf_1"], corners, temperatures, tmp_path, [row], None, kit, limits)

    assert result.failures == [f"sg13g2_buf_1 is missing from {tmp_path}/jigstack_sg13g2_slow_1p08V_125C.lib "
                               f"and has no pending row"]


def test_a_cell_written_at_the_process_of_its_row_fails(tmp_path, monkeypatch, kit, limits):
    stub_simulation(monkeypatch, kit, NGSPICE_W, {("sg13g2_buf_1", "A&X", 0.0): 1.2})
    corners, temperatures = process_pair(tmp_path, "picowatt.lib")
    row = PendingRow("jigstack:liberty:sg13g2_buf_1/slow_*/present", "misses at ss 0 C")
    result = verify.playback(["sg13g2_buf_1"], corners, temperatures, tmp_path, [row], None, kit, limits)

    assert result.failures[0] == (f"sg13g2_buf_1 is written to {tmp_path}/jigstack_sg13g2_slow_1p08V_125C.lib "
                                  f"although a pending row leaves it out at ss")


def test_main_plays_back_one_process(tmp_path, monkeypatch):
    seen = {}

    def playback(cells, corners, *rest):
        seen.update(corners=[corner.name for corner in corners])
        raise VerifyError("stopped after the arguments")

    monkeypatch.setattr(verify, "playback", playback)
    monkeypatch.chdir(ROOT)

    assert cli.main(["playback", "--process", "ss", "--build", str(tmp_path / "build"),
                        "--report", str(tmp_path / "playback_ss.md")]) == 1
    assert seen == {"corners": ["slow_1p08V_125C", "slow_1p35V_125C", "slow_1p08V_150C"]}


def test_main_refuses_a_process_without_a_written_corner(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)

    assert cli.main(["playback", "--process", "nokit", "--build", str(tmp_path / "build"),
                        "--report", str(tmp_path / "playback.md")]) == 1
    assert "no written corner of process nokit" in capsys.readouterr().err


# states without a prediction

def stub_unsolved(monkeypatch, kit, measured, unsolved_states, off=None):
    stub_simulation(monkeypatch, kit, measured, off)
    predict = leakage.predict

    def predict_all(requests, **options):
        assert options.get("keep_errors") is True
        return [[(when, SolveError(f"{cell} {when}: no solution") if (cell, when, corner_.temp) in unsolved_states
                  else value) for when, value in predict(cell, corner_)] for cell, corner_ in requests]

    monkeypatch.setattr(leakage, "predict_all", predict_all)


def test_written_cell_without_a_prediction_fails(tmp_path, monkeypatch, kit, limits):
    stub_unsolved(monkeypatch, kit, NGSPICE_W, {("sg13g2_buf_1", "A&X", 85.0)})
    result = play(tmp_path, kit, limits, "picowatt.lib")

    (row,) = [row for row in result.rows if row.unsolved]
    assert (row.cell, row.when, row.miss, row.compared) == ("sg13g2_buf_1", "A&X", True, False)
    assert result.failures == ["sg13g2_buf_1 has no prediction in 1 of 4 rows at tt, because the state solver found no "
                               "solution, first A&X at tt 1.2 V 85 C"]


def test_a_miss_outranks_a_missing_prediction_in_the_verdict(tmp_path, monkeypatch, kit, limits):
    stub_unsolved(monkeypatch, kit, NGSPICE_W, {("sg13g2_inv_8", "!A&Y", 85.0)}, {("sg13g2_inv_8", "A&!Y", 85.0): 0.9})
    result = play(tmp_path, kit, limits, "picowatt.lib")

    assert result.failures == ["sg13g2_inv_8 misses its limit in 2 of 4 rows at tt, worst -10.00 % for A&!Y at tt 1.2 V 85 C"]


def test_report_shows_a_state_without_a_prediction(tmp_path, monkeypatch, kit, limits):
    stub_unsolved(monkeypatch, kit, NGSPICE_W, {("sg13g2_buf_1", "A&X", 85.0)})
    result = play(tmp_path, kit, limits, "inverter.lib", [left_out("sg13g2_buf_1")])
    path = tmp_path / "playback_tt.md"
    verify.write_report(result, path, "jigstack playback")

    assert "| sg13g2_buf_1 | A&X | 1.2 | 85 | prediction | no solution | 120.000 | none | none | " \
           "no prediction, left out |" in path.read_text()
    assert len(table_rows(path.read_text(), "Misses")) == 1 and result.passed
    assert "(1 without a prediction)" in verify.point_line(Point("tt", 1.2, 85.0, None), result.rows)
