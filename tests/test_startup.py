import json
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from jigstack import arguments, cli, commands

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"
STAND_IN = CASES / "pool" / "ngspice_stand_in.sh"
FITTING = ("scipy", "jigstack.fit", "jigstack.develop")


# modules loaded by a subcommand

def loaded(tmp_path, argv):
    script = ("import json, sys\n"
              "from jigstack import cli\n"
              "try:\n"
              f"    status = cli.main({argv!r})\n"
              "except SystemExit as stop:\n"
              "    status = stop.code\n"
              "print(json.dumps([status, sorted(sys.modules)]))\n")
    result = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, check=True)
    return json.loads(result.stdout.splitlines()[-1])


@pytest.mark.parametrize("argv", [
    ["--help"],
    ["coverage", "--help"],
    ["subset", str(CASES / "edit/base_pw.lib"), "--cells", "sg13g2_inv_1", "-o", "out.lib"],
    ["merge", str(CASES / "edit/base_pw.lib"), str(CASES / "edit/view_pw.lib"), "-o", "out.lib"],
    ["edit", str(CASES / "edit/base_pw.lib"), "cell(sg13g2_inv_1)/area", "7.5", "-o", "out.lib"],
    ["coverage", "--allow-missing", str(CASES / "coverage/hierarchy.v"), str(CASES / "coverage/cells.lib")],
])
def test_the_help_and_the_file_level_subcommands_load_no_fitting_code(tmp_path, argv):
    status, modules = loaded(tmp_path, argv)

    assert status == 0
    assert [name for name in modules if name.split(".")[0] == "scipy" or name in FITTING] == []


def test_a_refused_file_level_subcommand_loads_no_fitting_code(tmp_path):
    status, modules = loaded(tmp_path, ["subset", str(CASES / "edit/garbled.lib"), "--cells", "a", "-o", "out.lib"])

    assert status == 1
    assert [name for name in modules if name.split(".")[0] == "scipy" or name in FITTING] == []


def test_samples_and_a_refused_check_model_load_no_fitting_code(tmp_path):
    for argv in (["samples", "--out", str(tmp_path / "none")], ["--models", str(tmp_path), "check-model"]):
        status, modules = loaded(tmp_path, argv)

        assert status == 1
        assert "jigstack.develop" in modules
        assert [name for name in modules if name.split(".")[0] == "scipy" or name == "jigstack.fit"] == []


# negative numbers

@pytest.mark.parametrize("text, value", [("-4e1", -40.0), ("-40", -40.0), ("-4.0E+1", -40.0), ("-.5", -0.5),
                                         ("-40.", -40.0), ("-1e-3", -0.001)])
def test_a_negative_number_in_any_form_is_a_value(text, value):
    parsed = commands.parser().parse_args(["view", "--process", "tt", "--vdd", "1.2", "--temp", text, "-o", "x.lib"])

    assert parsed.temp == value


def test_a_negative_supply_written_with_an_exponent_is_a_value():
    parsed = commands.parser().parse_args(["rescale", "base.lib", "--vdd", "-1.2e0", "--temp", "25", "-o", "x.lib"])

    assert parsed.vdd == -1.2


@pytest.mark.parametrize("text", ["-inf", "-nan", "-Infinity"])
def test_a_negative_infinity_is_refused_as_a_value_with_its_unit(capsys, text):
    with pytest.raises(SystemExit) as stop:
        commands.parser().parse_args(["view", "--process", "tt", "--vdd", "1.2", "--temp", text, "-o", "x.lib"])

    assert stop.value.code == 2
    assert f"argument --temp: '{text}' is not a finite number in C" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["-4e", "-e1", "--4e1", "-4e1x"])
def test_a_word_that_is_no_number_stays_an_option(capsys, text):
    with pytest.raises(SystemExit) as stop:
        commands.parser().parse_args(["view", "--process", "tt", "--vdd", "1.2", "--temp", text, "-o", "x.lib"])

    assert stop.value.code == 2
    assert "argument --temp: expected one argument" in capsys.readouterr().err


def test_a_negative_temperature_reaches_the_playback(monkeypatch, tmp_path, capsys):
    from jigstack import verify

    seen = {}

    def playback(cells, corners, temperatures, *rest):
        seen["temperatures"] = temperatures
        raise verify.VerifyError("stopped here")

    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(verify, "playback", playback)

    status = cli.main(["playback", "--temperature", "-4e1", "--temperature=-2.5e1", "--report", str(tmp_path / "r.md")])

    assert status == 1 and capsys.readouterr().err == "playback stopped: VerifyError: stopped here\n"
    assert seen["temperatures"] == [-40.0, -25.0]


# report headers

@pytest.mark.parametrize("words, text", [
    (["jigstack", "playback", "--jobs=8"], "jigstack playback"),
    (["jigstack", "playback", "--jobs", "3", "--process", "tt"], "jigstack playback --process tt"),
    (["jigstack", "playback", "--process", "tt", "--jobs", "3"], "jigstack playback --process tt"),
    (["jigstack", "convergence", "--report", "a b.md"], "jigstack convergence --report 'a b.md'"),
    (["jigstack", "playback", "--jobsite", "x"], "jigstack playback --jobsite x"),
])
def test_a_header_command_line_never_names_the_jobs(words, text):
    assert arguments.command_line(words) == text


# interrupts

def stand_in_path(tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").symlink_to(STAND_IN)
    return f"{folder}{os.pathsep}{os.environ['PATH']}"


def start(tmp_path, argv):
    environment = dict(os.environ, PATH=stand_in_path(tmp_path), NGSPICE_STAND_IN_PIDS=str(tmp_path / "pids"))

    # a shell starts a background job with SIGINT ignored, and Python then
    # keeps it ignored, so the child gets the default back
    def default_interrupt():
        signal.signal(signal.SIGINT, signal.SIG_DFL)

    return subprocess.Popen([sys.executable, "-m", "jigstack.cli", "--build", str(tmp_path / "build"),
                             "--models", str(tmp_path / "models"), "--jobs", "1", *argv],
                            cwd=ROOT, env=environment, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True, preexec_fn=default_interrupt)


def poll(ready, what):
    # polled by count, so that a moment that never comes fails the test
    # rather than hanging it
    for _ in range(20000):
        if ready():
            return
        time.sleep(0.001)
    raise AssertionError(f"never saw {what}")


def mapped(process, name):
    def ready():
        try:
            return name in Path(f"/proc/{process.pid}/maps").read_text()
        except (FileNotFoundError, ProcessLookupError):
            return process.poll() is not None

    return ready


def started_runs(tmp_path):
    path = tmp_path / "pids"
    return [int(word) for word in path.read_text().split()] if path.exists() else []


def finish(process):
    try:
        out, err = process.communicate(timeout=120)
    except subprocess.TimeoutExpired:
        process.kill()
        raise
    return process.returncode, out, err


def assert_clean_interrupt(tmp_path, process):
    status, out, err = finish(process)

    assert (status, out, err) == (130, "", "jigstack: interrupted\n")
    assert list((tmp_path / "models").iterdir()) == []
    assert not [path for path in (tmp_path / "build").rglob("*") if "cache" in path.parts and path.is_file()]
    assert not (tmp_path / "build" / "failed").exists()
    for pid in started_runs(tmp_path):
        with pytest.raises(ProcessLookupError):
            os.kill(pid, 0)


@pytest.mark.parametrize("library", ["_multiarray_umath", "scipy"])
def test_an_interrupt_while_the_fitting_code_loads_ends_with_one_line(tmp_path, library):
    (tmp_path / "models").mkdir()
    process = start(tmp_path, ["fit"])

    poll(mapped(process, library), f"{library} loaded")
    process.send_signal(signal.SIGINT)

    assert_clean_interrupt(tmp_path, process)
    assert started_runs(tmp_path) == []


def test_an_interrupt_during_a_sweep_kills_its_ngspice_and_ends_with_one_line(tmp_path):
    (tmp_path / "models").mkdir()
    process = start(tmp_path, ["fit"])

    poll(lambda: started_runs(tmp_path) or process.poll() is not None, "an ngspice run")
    process.send_signal(signal.SIGINT)

    assert_clean_interrupt(tmp_path, process)
    assert len(started_runs(tmp_path)) == 1


@pytest.mark.xfail(strict=True, reason="an interrupt while Python imports site, before the first statement of "
                                       "jigstack, ends with Python's fatal error, a traceback and status 1")
def test_an_interrupt_before_the_first_statement_ends_with_one_line(tmp_path):
    # a sitecustomize that waits holds the start where no jigstack code has run
    site = tmp_path / "site"
    site.mkdir()
    (site / "sitecustomize.py").write_text(
        "import pathlib, time\n"
        f"pathlib.Path({str(tmp_path / 'waiting')!r}).touch()\n"
        "for _ in range(1000):\n"
        "    time.sleep(0.01)\n")
    (tmp_path / "models").mkdir()
    environment = dict(os.environ, PYTHONPATH=str(site))
    process = subprocess.Popen([sys.executable, "-m", "jigstack.cli", "--help"], cwd=ROOT, env=environment,
                               stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))

    poll(lambda: (tmp_path / "waiting").exists() or process.poll() is not None, "the start held")
    process.send_signal(signal.SIGINT)

    assert finish(process) == (130, "", "jigstack: interrupted\n")
