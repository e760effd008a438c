import ast
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from jigstack import cli, liberty, pending, project, spec

ROOT = Path(__file__).parents[1]
KIT_TYPICAL = (Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
               / "sg13g2_stdcell_typ_1p20V_25C.lib")
POINT = ["--process", "tt", "--vdd", "1.2", "--temp", "25"]
ENTRY = Path(sys.executable).parent / "jigstack"


def jigstack(argv, cwd, command=(str(ENTRY),)):
    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    return subprocess.run([*command, *argv], cwd=cwd, env=environment, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)


def messages(result):
    # progress lines name each cell as it is predicted; anything else is a
    # message
    return "".join(line for line in result.stderr.splitlines(keepends=True) if not line.startswith("leakage "))


def written(path):
    return liberty.cell_names(liberty.read(path))


def default_cells(folder=ROOT):
    left_out = pending.left_out_cells(pending.read(folder / "signoff/pending"), "tt")
    return [cell for cell in spec.written_cells(folder / "signoff/jigstack.toml") if cell not in left_out]


@pytest.fixture
def elsewhere(tmp_path):
    folder = tmp_path / "elsewhere"
    folder.mkdir()
    return folder


@pytest.fixture
def copied_project(tmp_path):
    # a project folder whose pending list also leaves out sg13g2_inv_8, so that
    # a view shows which list was read
    folder = tmp_path / "project"
    for name in ("spec", "signoff", "models"):
        shutil.copytree(ROOT / name, folder / name)
    with open(folder / "signoff/pending", "a") as stream:
        stream.write("jigstack:liberty:sg13g2_inv_8/*/present left out to mark this copy\n")
    return folder


def test_the_project_is_the_folder_above_the_package():
    assert project.folder() == ROOT.resolve()
    assert project.path("signoff/pending") == ROOT.resolve() / "signoff/pending"
    assert project.path("signoff/pending", "given/pending") == Path("given/pending")


def test_view_and_rescale_run_from_another_folder(elsewhere):
    assert ENTRY.is_file(), f"{ENTRY}: no jigstack entry point; run make venv"

    view = jigstack(["view", *POINT, "-o", "view.lib"], elsewhere)
    assert (view.returncode, messages(view)) == (0, "")
    assert written(elsewhere / "view.lib") == default_cells()

    rescale = jigstack(["rescale", str(KIT_TYPICAL), "--vdd", "1.2", "--temp", "25", "-o", "rescaled.lib"],
                       elsewhere)
    assert rescale.returncode == 0, rescale.stderr
    assert messages(rescale).splitlines()[-1] == f"kept {len(default_cells())} of 84 cells"
    assert sorted(written(elsewhere / "rescaled.lib")) == sorted(default_cells())
    assert sorted(entry.name for entry in elsewhere.iterdir()) == ["rescaled.lib", "view.lib"]


def test_the_project_option_takes_precedence(elsewhere, copied_project):
    view = jigstack(["--project", str(copied_project), "view", *POINT, "--cells", "sg13g2_inv_8", "-o", "view.lib"],
                    elsewhere)
    assert view.returncode == 1
    assert view.stderr == ("jigstack view: sg13g2_inv_8 is left out at tt by signoff/pending: left out to mark "
                           "this copy\n")

    rescale = jigstack(["--project", "../project", "rescale", str(KIT_TYPICAL), "--vdd", "1.2", "--temp", "25",
                        "-o", "rescaled.lib"], elsewhere)
    assert rescale.returncode == 0, rescale.stderr
    assert messages(rescale).splitlines()[-1] == f"kept {len(default_cells(copied_project))} of 84 cells"
    cells = sorted(written(elsewhere / "rescaled.lib"))
    assert cells == sorted(default_cells(copied_project))
    assert "sg13g2_inv_8" not in cells and "sg13g2_inv_8" in default_cells()
    assert sorted(entry.name for entry in elsewhere.iterdir()) == ["rescaled.lib"]


def test_a_path_on_the_command_line_stays_relative_to_the_current_folder(elsewhere, copied_project):
    (elsewhere / "mine").mkdir()
    shutil.copyfile(ROOT / "signoff/pending", elsewhere / "mine/pending")
    view = jigstack(["--project", str(copied_project), "view", *POINT, "--cells", "sg13g2_inv_8",
                     "--pending", "mine/pending", "-o", "view.lib"], elsewhere)
    assert (view.returncode, messages(view)) == (0, "")
    assert written(elsewhere / "view.lib") == ["sg13g2_inv_8"]


def test_a_project_folder_without_the_limits_fails(tmp_path, capsys):
    (tmp_path / "signoff").mkdir()
    shutil.copyfile(ROOT / "signoff/pending", tmp_path / "signoff/pending")
    status = cli.main(["--project", str(tmp_path), "view", *POINT, "-o", str(tmp_path / "view.lib")])
    assert status == 1
    assert capsys.readouterr().err == (f"jigstack view: --project {tmp_path}: the folder holds no "
                                       f"spec/leakage_limits.toml\n")
    assert sorted(entry.name for entry in tmp_path.iterdir()) == ["signoff"]
    assert project.folder() == ROOT.resolve()


def test_a_project_without_the_limits_fails_through_the_entry_point(elsewhere):
    result = jigstack(["--project", ".", "rescale", str(KIT_TYPICAL), "--vdd", "1.2", "--temp", "25", "-o",
                       "rescaled.lib"], elsewhere)
    assert result.returncode == 1
    assert result.stderr == "jigstack rescale: --project .: the folder holds no spec/leakage_limits.toml\n"
    assert list(elsewhere.iterdir()) == []


def test_a_package_outside_a_project_asks_for_the_project_option(tmp_path, elsewhere):
    # a copy of the package stands for an install that is not editable; the
    # copy is imported because python -m puts the current folder first
    shutil.copytree(ROOT / "jigstack", elsewhere / "jigstack", ignore=shutil.ignore_patterns("__pycache__"))
    module = (sys.executable, "-m", "jigstack.cli")

    result = jigstack(["view", *POINT, "-o", "view.lib"], elsewhere, module)
    assert result.returncode == 1
    assert result.stderr == (f"jigstack view: {elsewhere}, the folder above the installed jigstack package, holds "
                             f"no spec/leakage_limits.toml; give the project folder with --project DIR\n")
    assert not (elsewhere / "view.lib").exists()

    result = jigstack(["--project", str(ROOT), "view", *POINT, "--cells", "sg13g2_nand3_1", "-o", "view.lib"],
                      elsewhere, module)
    assert (result.returncode, messages(result)) == (0, "")
    assert written(elsewhere / "view.lib") == ["sg13g2_nand3_1"]


def imported_modules(path):
    # the jigstack modules that one source file imports, at any depth
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.module and node.module.startswith("jigstack"):
            if node.module == "jigstack":
                found.update(alias.name for alias in node.names)
            else:
                found.add(node.module.split(".")[1])
        elif isinstance(node, ast.Import):
            found.update(alias.name.split(".")[1] for alias in node.names if alias.name.startswith("jigstack."))
    return found


def test_no_module_of_the_package_imports_the_playback_verdict():
    package = Path(__file__).parents[1] / "jigstack"
    importers = sorted(path.name for path in package.glob("*.py") if "verify" in imported_modules(path))

    assert importers == []


def test_the_import_reader_sees_each_form_of_import(tmp_path):
    source = tmp_path / "probe.py"
    source.write_text("import jigstack.verify\nfrom jigstack import direct, spec\nfrom jigstack.pool import Job\n"
                      "def late():\n    from jigstack import verify as check\n")

    assert imported_modules(source) == {"verify", "direct", "spec", "pool"}
