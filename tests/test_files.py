import errno
import os
import shutil
import stat
from pathlib import Path

import pytest

from jigstack import cli, files, liberty
from jigstack.files import WriteError

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "edit"
OLD = b"old output, kept byte for byte\n"


@pytest.fixture
def folder(tmp_path):
    shutil.copyfile(CASES / "base_nw.lib", tmp_path / "in.lib")
    (tmp_path / "out.lib").write_bytes(OLD)
    return tmp_path


def names(path):
    return sorted(entry.name for entry in path.iterdir())


def run(argv, capsys):
    status = cli.main(argv)
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def full_disk_after(monkeypatch, count):
    real = os.write
    calls = []

    def write(descriptor, data):
        calls.append(len(data))
        if len(calls) > 1:
            raise OSError(errno.ENOSPC, os.strerror(errno.ENOSPC))
        return real(descriptor, bytes(data[:count]))

    monkeypatch.setattr(os, "write", write)
    return calls


# writes

def test_a_write_replaces_the_target_and_leaves_no_temporary_file(folder):
    files.write_text(folder / "out.lib", "new text\n")
    assert (folder / "out.lib").read_text() == "new text\n"
    assert names(folder) == ["in.lib", "out.lib"]


def test_a_write_of_more_than_a_chunk_goes_whole(folder):
    text = "x" * (3 * files.CHUNK + 17)
    files.write_text(folder / "new.md", text)
    assert (folder / "new.md").read_text() == text
    assert names(folder) == ["in.lib", "new.md", "out.lib"]


@pytest.mark.parametrize("umask, mode", [(0o022, 0o644), (0o027, 0o640), (0o002, 0o664)])
def test_a_written_file_takes_its_mode_from_the_umask(folder, umask, mode):
    (folder / "out.lib").chmod(0o600)
    before = os.umask(umask)
    try:
        files.write_text(folder / "out.lib", "new\n")
        files.write_text(folder / "fresh.lib", "new\n")
    finally:
        os.umask(before)
    assert stat.S_IMODE((folder / "out.lib").stat().st_mode) == mode
    assert stat.S_IMODE((folder / "fresh.lib").stat().st_mode) == mode


# failures leave the old target

def test_a_full_disk_after_a_first_chunk_keeps_the_old_target(folder, monkeypatch):
    calls = full_disk_after(monkeypatch, 100)
    with pytest.raises(WriteError) as caught:
        files.write_text(folder / "out.lib", "new text " * 100)
    assert str(caught.value) == f"cannot write {folder / 'out.lib'}: [Errno 28] No space left on device"
    assert len(calls) == 2
    assert (folder / "out.lib").read_bytes() == OLD
    assert names(folder) == ["in.lib", "out.lib"]


def test_a_read_back_that_differs_keeps_the_old_target(folder, monkeypatch):
    real = os.read
    monkeypatch.setattr(os, "read", lambda descriptor, count: real(descriptor, count).replace(b"new", b"now"))
    with pytest.raises(WriteError, match=r"out\.lib: the written bytes read back differently"):
        files.write_text(folder / "out.lib", "new text\n")
    assert (folder / "out.lib").read_bytes() == OLD
    assert names(folder) == ["in.lib", "out.lib"]


def test_a_library_that_parses_back_as_other_data_keeps_the_old_target(folder, monkeypatch):
    original = liberty.write
    monkeypatch.setattr(liberty, "write", lambda library: original(library).replace("area : 5.4432;",
                                                                                    "area : 5.4433;"))
    with pytest.raises(WriteError, match=r"out\.lib: the written text reads back as other data"):
        liberty.write_file(folder / "out.lib", liberty.read(folder / "in.lib"))
    assert (folder / "out.lib").read_bytes() == OLD
    assert names(folder) == ["in.lib", "out.lib"]


def test_a_failed_rename_keeps_the_old_target(folder, monkeypatch):
    def refuse(source, target):
        raise OSError(errno.EXDEV, os.strerror(errno.EXDEV))

    monkeypatch.setattr(os, "replace", refuse)
    with pytest.raises(WriteError, match=r"out\.lib: \[Errno 18\]"):
        files.write_text(folder / "out.lib", "new\n")
    assert (folder / "out.lib").read_bytes() == OLD
    assert names(folder) == ["in.lib", "out.lib"]


def test_a_failed_check_names_the_target_and_keeps_it(folder):
    def check(temporary):
        raise ValueError("the check refused it")

    with pytest.raises(WriteError, match=r"cannot write .*out\.lib: the check refused it"):
        files.write_text(folder / "out.lib", "new\n", check=check)
    assert (folder / "out.lib").read_bytes() == OLD
    assert names(folder) == ["in.lib", "out.lib"]


def test_a_target_without_write_permission_is_refused(folder, monkeypatch):
    # the tests may run as root, for whom os.access grants everything
    monkeypatch.setattr(os, "access", lambda path, mode: False)
    with pytest.raises(WriteError, match=r"out\.lib: \[Errno 13\] Permission denied"):
        files.write_text(folder / "out.lib", "new\n")
    assert (folder / "out.lib").read_bytes() == OLD


def test_a_folder_in_place_of_the_target_is_refused(folder):
    (folder / "taken").mkdir()
    with pytest.raises(WriteError, match=r"taken: \[Errno 21\] Is a directory"):
        files.write_text(folder / "taken", "new\n")
    assert names(folder) == ["in.lib", "out.lib", "taken"]
    assert names(folder / "taken") == []


def test_a_missing_folder_is_refused_and_not_created(folder):
    with pytest.raises(WriteError, match=f"no folder {folder / 'missing' / 'deeper'}$"):
        files.write_text(folder / "missing" / "deeper" / "out.lib", "new\n")
    with pytest.raises(WriteError, match=f"no folder {folder / 'missing'}$"):
        files.write_text(folder / "missing" / "out.lib", "new\n")
    assert names(folder) == ["in.lib", "out.lib"]


# output equal to an input

def spellings(folder):
    os.symlink("in.lib", folder / "symlink.lib")
    os.link(folder / "in.lib", folder / "hardlink.lib")
    os.symlink(".", folder / "here")
    (folder / "sub").mkdir()
    return ["in.lib", "./in.lib", "sub/../in.lib", "symlink.lib", "hardlink.lib", str(folder / "in.lib"),
            "here/in.lib"]


def test_an_output_that_is_an_input_is_refused_in_every_spelling(folder, monkeypatch):
    monkeypatch.chdir(folder)
    for spelling in spellings(folder):
        with pytest.raises(WriteError, match="it is the input in.lib"):
            files.write_text(spelling, "new\n", inputs=["in.lib"])
        with pytest.raises(WriteError, match=f"it is the input {spelling}"):
            files.write_text("in.lib", "new\n", inputs=[spelling])
    assert (folder / "in.lib").read_bytes() == (CASES / "base_nw.lib").read_bytes()


def test_a_file_beside_the_input_is_no_input(folder):
    files.write_text(folder / "out.lib", "new\n", inputs=[folder / "in.lib", folder / "absent.lib"])
    assert (folder / "out.lib").read_text() == "new\n"


@pytest.mark.parametrize("spelling", ["in.lib", "./in.lib", "symlink.lib", "hardlink.lib"])
def test_subset_onto_its_input_is_refused_before_reading(folder, monkeypatch, capsys, spelling):
    monkeypatch.chdir(folder)
    spellings(folder)
    read = []
    monkeypatch.setattr(liberty, "read", lambda path: read.append(path))

    status, out, err = run(["subset", "in.lib", "--cells", "sg13g2_inv_1", "-o", spelling], capsys)
    assert status == 1
    assert err == f"jigstack subset: cannot write {spelling}: it is the input in.lib\n"
    assert read == []
    assert (folder / "in.lib").read_bytes() == (CASES / "base_nw.lib").read_bytes()


def test_merge_edit_and_rescale_refuse_an_output_that_is_an_input(folder, monkeypatch, capsys):
    monkeypatch.chdir(folder)
    shutil.copyfile(CASES / "view_nw.lib", folder / "view.lib")
    commands = [
        ["merge", "in.lib", "view.lib", "-o", "./view.lib"],
        ["edit", "in.lib", "cell(sg13g2_inv_1)/area", "2", "-o", "./in.lib"],
        ["rescale", "in.lib", "--vdd", "1.2", "--temp", "25", "-o", "./in.lib"],
    ]
    for argv in commands:
        status, out, err = run(argv, capsys)
        assert status == 1
        assert f"cannot write {argv[-1]}: it is the input" in err
    assert (folder / "in.lib").read_bytes() == (CASES / "base_nw.lib").read_bytes()
    assert (folder / "view.lib").read_bytes() == (CASES / "view_nw.lib").read_bytes()


def test_view_refuses_to_write_over_a_model_file(tmp_path, capsys):
    models = tmp_path / "models"
    shutil.copytree(ROOT / "models", models)
    before = (models / "sg13g2_lv_ss.json").read_bytes()
    status, out, err = run(["--models", str(models), "view", "--process", "tt", "--vdd", "1.2", "--temp", "25",
                            "-o", str(models / "sg13g2_lv_ss.json")], capsys)
    assert status == 1
    assert "it is the input" in err
    assert (models / "sg13g2_lv_ss.json").read_bytes() == before


# the command line

def test_a_full_disk_through_the_command_line(folder, monkeypatch, capsys):
    full_disk_after(monkeypatch, 100)
    status, out, err = run(["subset", str(folder / "in.lib"), "--cells", "sg13g2_inv_1", "-o",
                            str(folder / "out.lib")], capsys)
    assert status == 1
    assert err == f"jigstack subset: cannot write {folder / 'out.lib'}: [Errno 28] No space left on device\n"
    assert (folder / "out.lib").read_bytes() == OLD
    assert names(folder) == ["in.lib", "out.lib"]


def test_subset_writes_through_the_command_line(folder, capsys):
    status, out, err = run(["subset", str(folder / "in.lib"), "--cells", "sg13g2_inv_1", "-o",
                            str(folder / "out.lib")], capsys)
    assert (status, err) == (0, "")
    assert liberty.cell_names(liberty.read(folder / "out.lib")) == ["sg13g2_inv_1"]
    assert names(folder) == ["in.lib", "out.lib"]


def test_a_garbled_input_writes_nothing(folder, capsys):
    status, out, err = run(["subset", str(CASES / "garbled.lib"), "--cells", "sg13g2_inv_1", "-o",
                            str(folder / "out.lib")], capsys)
    assert status == 1
    assert "garbled.lib" in err
    assert (folder / "out.lib").read_bytes() == OLD
    assert names(folder) == ["in.lib", "out.lib"]


def test_subset_into_a_missing_folder_creates_nothing(folder, capsys):
    status, out, err = run(["subset", str(folder / "in.lib"), "--cells", "sg13g2_inv_1", "-o",
                            str(folder / "build" / "lib" / "out.lib")], capsys)
    assert status == 1
    assert err == (f"jigstack subset: cannot write {folder / 'build' / 'lib' / 'out.lib'}: "
                   f"no folder {folder / 'build' / 'lib'}\n")
    assert names(folder) == ["in.lib", "out.lib"]


def test_views_fit_and_samples_refuse_a_missing_folder(tmp_path, capsys):
    missing = tmp_path / "missing"
    for argv in (["views", "--out", str(missing)], ["--models", str(missing), "fit"],
                 ["samples", "--out", str(ROOT / "lib"), "--target", str(missing)]):
        status, out, err = run(argv, capsys)
        assert status == 1
        assert str(missing) in err
    assert names(tmp_path) == []


def test_samples_refuse_to_copy_a_library_onto_itself(capsys):
    before = {path.name: path.read_bytes() for path in (ROOT / "lib").glob("*.lib")}
    status, out, err = run(["samples", "--out", str(ROOT / "lib"), "--target", str(ROOT / "lib")], capsys)
    assert status == 1
    assert "it is the input" in err
    assert {path.name: path.read_bytes() for path in (ROOT / "lib").glob("*.lib")} == before


def test_samples_copy_the_built_libraries(tmp_path, capsys):
    (tmp_path / "built").mkdir()
    (tmp_path / "lib").mkdir()
    (tmp_path / "built" / "a.lib").write_bytes(OLD)
    status, out, err = run(["samples", "--out", str(tmp_path / "built"), "--target", str(tmp_path / "lib")], capsys)
    assert (status, err) == (0, "")
    assert names(tmp_path / "lib") == ["a.lib"]
    assert (tmp_path / "lib" / "a.lib").read_bytes() == OLD


# reports

def test_a_report_into_a_missing_folder_stops_before_the_run(tmp_path, capsys):
    report = tmp_path / "missing" / "playback.md"
    assert cli.main(["playback", "--report", str(report)]) != 0
    assert f"no folder {tmp_path / 'missing'}" in capsys.readouterr().err
    assert cli.main(["paper", "--report", str(report)]) != 0
    assert f"no folder {tmp_path / 'missing'}" in capsys.readouterr().err
    assert names(tmp_path) == []


def test_a_report_over_a_model_file_is_refused_and_the_file_kept(tmp_path, capsys):
    models = tmp_path / "models"
    shutil.copytree(ROOT / "models", models)
    before = (models / "sg13g2_lv_tt.json").read_bytes()
    assert cli.main(["paper", "--models", str(models), "--report", str(models / "sg13g2_lv_tt.json")]) != 0
    assert "it is the input" in capsys.readouterr().err
    assert (models / "sg13g2_lv_tt.json").read_bytes() == before
