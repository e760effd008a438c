import argparse
import copy
import json
from pathlib import Path

import pytest

from jigstack import cli, pending
from jigstack.cli import command_check_model, differences, dump
from jigstack.device import model_path

DOCUMENT = {
    "generated_by": "make fit (jigstack fit --process tt); do not edit",
    "process": "tt",
    "fitted_temperatures_c": [-40.0, 25.0, 125.0],
    "devices": [
        {
            "key": "sg13_lv_nmos:w=0.74u:l=0.13u:ng=1",
            "ng": 1,
            "core": {"log_io": -15.2, "n0": 1.41},
            "channel": [0.12, -0.03, 0.004],
            "gate_on": {"voltage": [0.05, 0.1], "coefficients": [None, [-30.5, -2.0, 0.1, 0.0]]},
        }
    ],
}


def changed(edit):
    document = copy.deepcopy(DOCUMENT)
    edit(document)
    return document


def set_slope(value):
    return changed(lambda document: document["devices"][0]["core"].update(n0=value))


def drop_slope(document):
    del document["devices"][0]["core"]["n0"]


def extend_channel(document):
    document["devices"][0]["channel"].append(0.0)


def rename_process(document):
    document["process"] = "ff"


def fill_empty_row(document):
    document["devices"][0]["gate_on"]["coefficients"][0] = [-31.0, 0.0, 0.0, 0.0]


def arguments(tmp_path):
    return argparse.Namespace(process="tt", models=str(tmp_path / "models"), jobs=1, build=str(tmp_path / "build"))


def no_sweep(*args):
    raise AssertionError("a sweep was started")


# model differences

def test_equal_documents_give_no_lines():
    assert differences(DOCUMENT, copy.deepcopy(DOCUMENT)) == []


@pytest.mark.parametrize("offset, count", [(1.01e-6, 1), (0.99e-6, 0)])
def test_parameter_tolerance_in_both_orders(offset, count):
    larger = set_slope(DOCUMENT["devices"][0]["core"]["n0"] * (1 + offset))

    assert len(differences(larger, DOCUMENT)) == count
    assert len(differences(DOCUMENT, larger)) == count


@pytest.mark.parametrize(
    "edit, text",
    [
        (drop_slope, "/devices[0]/core/n0: present in one model only"),
        (extend_channel, "/devices[0]/channel: 4 entries against 3"),
        (rename_process, "/process: 'ff' against 'tt'"),
        (fill_empty_row, "/devices[0]/gate_on/coefficients[0]: [-31.0, 0.0, 0.0, 0.0] against None"),
    ],
)
def test_structural_change_gives_one_line(edit, text):
    found = differences(changed(edit), DOCUMENT)

    assert len(found) == 1
    assert found[0].startswith(text)


def test_generator_line_is_ignored():
    assert differences(changed(lambda document: document.update(generated_by="other")), DOCUMENT) == []
    assert differences(changed(lambda document: document.pop("generated_by")), DOCUMENT) == []


# check-model command

def test_check_model_without_committed_file_fails_before_sweeping(tmp_path, monkeypatch, capsys):
    (tmp_path / "models").mkdir()
    monkeypatch.setattr(cli, "fitted_models", no_sweep)

    assert command_check_model(arguments(tmp_path)) == 1
    assert "missing" in capsys.readouterr().err


def test_check_model_with_garbled_committed_file_fails_before_sweeping(tmp_path, monkeypatch):
    args = arguments(tmp_path)
    path = model_path("tt", args.models)
    path.parent.mkdir()
    path.write_text('{"process": "tt", "devices": [')
    monkeypatch.setattr(cli, "fitted_models", no_sweep)

    with pytest.raises(json.JSONDecodeError):
        command_check_model(args)


@pytest.mark.parametrize("committed, status, text", [
    (DOCUMENT, 0, "equals"),
    (set_slope(1.42), 1, "/devices[0]/core/n0: 1.41 against 1.42"),
])
def test_check_model_compares_refit_with_committed_file(tmp_path, monkeypatch, capsys, committed, status, text):
    args = arguments(tmp_path)
    path = model_path("tt", args.models)
    path.parent.mkdir()
    path.write_text(dump(committed))
    monkeypatch.setattr(cli, "fitted_models", lambda process, jobs, build, committed: copy.deepcopy(DOCUMENT))

    assert command_check_model(args) == status
    assert text in capsys.readouterr().out


def test_samples_without_built_libraries_fail(tmp_path):
    args = argparse.Namespace(out=str(tmp_path / "empty"), target=str(tmp_path / "lib"))
    assert cli.command_samples(args) == 1
    assert not (tmp_path / "lib").exists()


def test_views_write_the_written_cells_at_the_written_corners(tmp_path, monkeypatch, capsys):
    root = Path(__file__).parents[1]
    monkeypatch.chdir(root)
    written = []
    monkeypatch.setattr(cli.dev, "load", lambda process, models: process)
    monkeypatch.setattr(cli.leakage, "predict_all", lambda requests, folder, jobs: [[] for _ in requests])
    monkeypatch.setattr(cli.library, "view", lambda corner, leakages, kit, command: [item.cell for item in leakages])
    monkeypatch.setattr(cli.library, "write_view", lambda path, view, inputs: written.append((path.name, view)))
    (tmp_path / "lib").mkdir()
    args = argparse.Namespace(pending=str(root / "signoff/pending"), out=str(tmp_path / "lib"), models="models",
                              jobs=1)

    assert cli.command_views(args) == 0
    rows = pending.read(root / "signoff/pending")
    names = ("typ_1p20V_25C", "typ_1p50V_25C", "slow_1p08V_125C", "slow_1p35V_125C", "fast_1p32V_m40C",
             "fast_1p65V_m40C", "typ_1p20V_150C", "slow_1p08V_150C", "fast_1p32V_150C")
    processes = {"typ": "tt", "slow": "ss", "fast": "ff"}
    expected = []
    for name in names:
        left_out = pending.left_out_cells(rows, processes[name.split("_")[0]])
        expected.append((f"jigstack_sg13g2_{name}.lib",
                         [cell for cell in ("sg13g2_inv_8", "sg13g2_nand3_1", "sg13g2_nor2_2", "sg13g2_xor2_1",
                                            "sg13g2_a21oi_1", "sg13g2_mux2_1", "sg13g2_nand2_1", "sg13g2_buf_1")
                          if cell not in left_out]))
    assert written == expected
    assert [len(cells) for _, cells in written] == [7, 7, 7, 7, 8, 8, 7, 7, 8]


def test_playback_and_paper_get_the_global_options(monkeypatch):
    seen = {}
    monkeypatch.setattr(cli.verify, "main", lambda argv: seen.setdefault("playback", argv) and 0)
    monkeypatch.setattr(cli.paper, "main", lambda argv: seen.setdefault("paper", argv) and 0)
    cli.main(["--jobs", "3", "playback", "--temperature", "85"])
    cli.main(["--models", "elsewhere", "paper"])
    assert seen["playback"] == ["--jobs=3", "--temperature", "85"]
    assert seen["paper"] == ["--models=elsewhere"]
