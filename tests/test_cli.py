import argparse
import copy
import re
from pathlib import Path

import pytest

from jigstack import arguments, cli, commands, convergence, develop, device_playback, edit, fit, kernels, kitcompare
from jigstack import leakage, library, paper, pending, residuals, sweeps, verify
from jigstack import device as dev
from jigstack.develop import command_check_model, differences, dump, residual_line
from jigstack.device import ModelError, model_path
from jigstack.kit import geometry_key

ROOT = Path(__file__).parents[1]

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


def namespace(tmp_path):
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
    "change, text",
    [
        (drop_slope, "/devices[0]/core/n0: in the committed model only"),
        (extend_channel, "/devices[0]/channel: fresh 4 entries, committed 3"),
        (rename_process, "/process: fresh 'ff', committed 'tt'"),
        (fill_empty_row, "/devices[0]/gate_on/coefficients[0]: fresh [-31.0, 0.0, 0.0, 0.0], committed None"),
    ],
)
def test_structural_change_gives_one_line(change, text):
    found = differences(changed(change), DOCUMENT)

    assert len(found) == 1
    assert found[0].startswith(text)


def test_a_key_of_the_fresh_model_alone_is_named_so():
    assert differences(DOCUMENT, changed(drop_slope)) == ["/devices[0]/core/n0: in the fresh model only"]


@pytest.mark.parametrize("fresh, committed, text", [
    (1.42, 1.41, "fresh 1.42, committed 1.41, relative difference 0.00709 over 1e-06"),
    (1.41, 1.42, "fresh 1.41, committed 1.42, relative difference 0.00704 over 1e-06"),
    (1e-9, 0.0, "fresh 1e-09, committed 0.0, relative difference inf over 1e-06"),
])
def test_a_number_line_names_fresh_committed_and_the_relative_bound(fresh, committed, text):
    assert differences(set_slope(fresh), set_slope(committed)) == [f"/devices[0]/core/n0: {text}"]


def test_generator_line_is_ignored():
    assert differences(changed(lambda document: document.update(generated_by="other")), DOCUMENT) == []
    assert differences(changed(lambda document: document.pop("generated_by")), DOCUMENT) == []


# check-model command

def test_check_model_without_committed_file_fails_before_sweeping(tmp_path, monkeypatch, capsys):
    (tmp_path / "models").mkdir()
    monkeypatch.setattr(develop, "fitted_models", no_sweep)

    assert command_check_model(namespace(tmp_path)) == 1
    assert "missing" in capsys.readouterr().err


def test_check_model_with_garbled_committed_file_fails_before_sweeping(tmp_path, monkeypatch, capsys):
    args = namespace(tmp_path)
    path = model_path("tt", args.models)
    path.parent.mkdir()
    path.write_text('{"process": "tt", "devices": [')
    monkeypatch.setattr(develop, "fitted_models", no_sweep)

    assert command_check_model(args) == 1
    assert f"{path}: not a model file" in capsys.readouterr().err


@pytest.mark.parametrize("committed, status, lines", [
    (DOCUMENT, 0, ["the fresh refit equals the committed {path} within 1e-06 relative to the committed value in "
                   "every parameter"]),
    (set_slope(1.42), 1, ["the fresh refit differs from the committed {path} in 1 place, numbers by more than "
                          "1e-06 relative to the committed value:",
                          "  /devices[0]/core/n0: fresh 1.41, committed 1.42, relative difference 0.00704 over "
                          "1e-06"]),
])
def test_check_model_compares_refit_with_committed_file(tmp_path, monkeypatch, capsys, committed, status, lines):
    args = namespace(tmp_path)
    path = model_path("tt", args.models)
    path.parent.mkdir()
    path.write_text(dump(committed))
    monkeypatch.setattr(develop, "fitted_models", lambda process, jobs, build, committed: copy.deepcopy(DOCUMENT))

    assert command_check_model(args) == status
    assert capsys.readouterr().out.splitlines() == [line.format(path=path) for line in lines]


def test_samples_without_built_libraries_fail(tmp_path):
    args = argparse.Namespace(out=str(tmp_path / "empty"), target=str(tmp_path / "lib"))
    assert develop.command_samples(args) == 1
    assert not (tmp_path / "lib").exists()


def test_views_write_the_written_cells_at_the_written_corners(tmp_path, monkeypatch, capsys):
    root = Path(__file__).parents[1]
    monkeypatch.chdir(root)
    written = []
    monkeypatch.setattr(dev, "load", lambda process, models: process)
    monkeypatch.setattr(leakage, "predict_all", lambda requests, folder, jobs: [[] for _ in requests])
    monkeypatch.setattr(library, "view", lambda corner, leakages, kit, command: [item.cell for item in leakages])
    monkeypatch.setattr(library, "write_view", lambda path, view, inputs: written.append((path.name, view)))
    (tmp_path / "lib").mkdir()
    left_out = root / "tests/cases/edit/pending_nor2_2"
    args = argparse.Namespace(pending=str(left_out), out=str(tmp_path / "lib"), models="models",
                              jobs=1)

    assert develop.command_views(args) == 0
    rows = pending.read(left_out)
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


@pytest.mark.parametrize("argv, build, models, jobs", [
    (["--jobs", "3", "--models", "other", "playback", "--temperature", "85"], None, "other", 3),
    (["--models", "elsewhere", "paper", "--models", "here", "--jobs", "2"], None, "here", 2),
    (["--build", "b", "--jobs", "4", "convergence"], "b", None, 4),
    (["kit-median", "--corner", "typ_1p20V_25C", "--jobs", "1", "--models", "m"], None, "m", 1),
])
def test_a_run_option_reaches_the_step_before_or_after_its_name(monkeypatch, argv, build, models, jobs):
    seen = []
    for module in (verify, paper, convergence, kitcompare):
        monkeypatch.setattr(module, "command", lambda args: seen.append(args) or 0)

    assert cli.main(argv) == 0
    (args,) = seen
    assert (args.build, args.models, args.jobs) == (build, models, jobs)


@pytest.mark.parametrize("argv, line", [
    (["--jobs", "3", "playback"], "jigstack playback"),
    (["--jobs", "3", "--models", "other", "convergence", "--jobs=2", "--report", "a b.md"],
     "jigstack --models other convergence --report 'a b.md'"),
    (["residuals", "--models", "m"], "jigstack residuals --models m"),
])
def test_a_step_gets_its_command_line_without_the_jobs(monkeypatch, argv, line):
    seen = []
    for module in (verify, convergence, residuals):
        monkeypatch.setattr(module, "command", lambda args: seen.append(args.command_line) or 0)

    assert cli.main(argv) == 0
    assert seen == [line]


def test_check_model_cuts_a_long_list_after_twenty_lines(tmp_path, monkeypatch, capsys):
    args = namespace(tmp_path)
    path = model_path("tt", args.models)
    path.parent.mkdir()
    path.write_text(dump({"values": list(range(22))}))
    monkeypatch.setattr(develop, "fitted_models", lambda process, jobs, build, committed: {"values": [-1] * 22})

    assert command_check_model(args) == 1
    lines = capsys.readouterr().out.splitlines()
    assert "in 22 places" in lines[0] and len(lines) == 22
    assert lines[-1] == "  and 2 more"


# residual lines

def test_residual_line_names_the_unit_of_every_figure():
    report = {
        "gate_on": {"max_pct": 0.1388, "rms_pct": 0.0518},
        "channel": {"max_pct": 11.898, "rms_pct": 1.584},
        "threshold": {"max_mv": 4.0001},
        "drain": {"points": 24640, "opposite_sign": 0, "beyond_factor_10": 3, "worst_factor": 7.7262},
    }

    assert residual_line(report) == (
        "largest relative error gate_on 0.14 %, channel 11.90 %; largest threshold error 4.00 mV; drain current "
        "within a factor of 7.73 where the signs agree, 3 of 24640 sweep points beyond a factor of 10")


def test_residual_line_refuses_a_report_term_without_figures():
    with pytest.raises(KeyError):
        residual_line({"channel": {"rms_pct": 1.0}})


# command line

def run(argv, capsys):
    try:
        status = cli.main(argv)
    except SystemExit as stop:
        status = stop.code
    captured = capsys.readouterr()
    return status, captured.out, captured.err


@pytest.mark.parametrize("argv, program, texts", [
    ([], "jigstack", ["--build DIR", "--models DIR", "--jobs N", "ngspice runs", "(default: build in the project folder)",
                      "(default: models in the project folder)", "one per processor", "130 when interrupted", "check-model", "paper"]),
    (["fit"], "jigstack fit", ["MOS corner", "(default: tt)"]),
    (["check-model"], "jigstack check-model", ["1e-06 relative", "(default: tt)"]),
    (["views"], "jigstack views", ["(default: build/lib in the project folder)", "(default: signoff/pending in the project folder)"]),
    (["samples"], "jigstack samples", ["(default: build/lib in the project folder)", "(default: lib in the project folder)"]),
    (["view"], "jigstack view", ["supply voltage in V", "temperature in C"]),
    (["rescale"], "jigstack rescale", ["supply voltage in V", "temperature in C", "base's library name"]),
    (["--jobs", "2", "playback"], "jigstack playback", ["extra temperature in C", "ngspice runs at once",
                                                        "(default: build/lib in the project folder)", "usage error"]),
    (["paper"], "jigstack paper", ["ngspice runs at once", "(default: tt)", "(default: models in the project folder)"]),
    (["device-playback"], "jigstack device-playback", ["supply of the one point, in V",
                                                       "temperature of the one point, in C"]),
    (["residuals"], "jigstack residuals", ["(default: reports/term_residual.md in the project folder)"]),
    (["refit-kernels"], "jigstack refit-kernels", ["refits at once", "(default: tt, ss and ff)"]),
    (["convergence"], "jigstack convergence", ["ngspice runs at once", "(default: reports/convergence.md in"]),
    (["leave-top-out"], "jigstack leave-top-out", ["(default: reports/leave_top_out.md in the project folder)"]),
    (["kit-median"], "jigstack kit-median", ["shipped corner", "(default: models in the project folder)"]),
    (["mapping"], "jigstack mapping", ["(default: majority_parity)"]),
    (["design-power"], "jigstack design-power", ["(default: a=1,b=0,c=1 and a=0,b=0,c=0)"]),
    (["sweep-tolerance"], "jigstack sweep-tolerance", ["(default: reports/sweep_tolerance.md in the project"]),
])
def test_help_names_the_program_the_units_and_the_defaults(capsys, argv, program, texts):
    status, out, err = run([*argv, "--help"], capsys)

    assert status == 0 and err == ""
    assert out.startswith(f"usage: {program} ")
    text = " ".join(out.split())
    for wanted in texts:
        assert wanted in text


@pytest.mark.parametrize("argv", [[], ["subset"], ["merge"], ["edit"], ["view"], ["rescale"], ["coverage"],
                                  *([name] for name in commands.DEVELOPER_STEPS)])
def test_help_describes_every_option_and_subcommand(capsys, argv):
    # an option listed without text on its own line has no continuation line
    _, out, _ = run([*argv, "--help"], capsys)
    blocks = [block.splitlines() for block in out.split("\n\n")]
    lines = [line for block in blocks if block[0] in ("options:", "positional arguments:") for line in block[1:]]

    entries = [index for index, line in enumerate(lines)
               if re.match(r"^ {2}\S|^ {4}\S", line) and line.strip() != "SUBCOMMAND"]
    assert len(entries) > 1
    for index in entries:
        described = re.match(r"^ +\S+(?: \S+)*(?:, \S+(?: \S+)*)? {2,}\S", lines[index])
        continued = index + 1 < len(lines) and re.match(r"^ {10,}\S", lines[index + 1])
        assert described or continued, lines[index]


@pytest.mark.parametrize("argv, option, unit", [
    (["view", "--process", "tt", "--vdd", "abc", "--temp", "25", "-o", "x.lib"], "--vdd", "in V"),
    (["view", "--process", "tt", "--vdd", "1.2", "--temp", "nan", "-o", "x.lib"], "--temp", "in C"),
    (["rescale", "base.lib", "--vdd", "inf", "--temp", "25", "-o", "x.lib"], "--vdd", "in V"),
    (["playback", "--temperature", "hot"], "--temperature", "in C"),
    (["device-playback", "--vdd", "1.2V"], "--vdd", "in V"),
    (["device-playback", "--temperature=-inf"], "--temperature", "in C"),
    (["--jobs", "four", "views"], "--jobs", "number of jobs"),
    (["--jobs", "0", "playback"], "--jobs", "number of jobs"),
    (["paper", "--jobs", "1.5"], "--jobs", "number of jobs"),
    (["convergence", "--jobs", "0"], "--jobs", "number of jobs"),
    (["design-power", "--vector", "a=2", "x.lib"], "--vector", "a=1,b=0,c=1"),
])
def test_a_text_or_infinite_number_is_a_usage_error_naming_option_and_unit(capsys, argv, option, unit):
    status, out, err = run(argv, capsys)

    assert status == 2 and out == ""
    message = err.splitlines()[-1]
    assert f"argument {option}: " in message and unit in message
    assert "_number" not in err and "invalid" not in err


@pytest.mark.parametrize("text, value", [("1e308", 1e308), ("-40", -40.0), (" 1.35 ", 1.35)])
def test_a_finite_number_is_taken(text, value):
    assert arguments.number("V")(text) == value


@pytest.mark.parametrize("text", ["1e309", "-1e309", "nan", "", "1,2"])
def test_a_number_past_the_finite_range_is_refused(text):
    with pytest.raises(argparse.ArgumentTypeError, match="is not a finite number in V"):
        arguments.number("V")(text)


@pytest.mark.parametrize("text, taken", [("1", True), ("0", False), ("-1", False), ("2", True)])
def test_a_count_starts_at_one(text, taken):
    parse = arguments.count("jobs")
    if taken:
        assert parse(text) == int(text)
    else:
        with pytest.raises(argparse.ArgumentTypeError, match="1 or more"):
            parse(text)


def test_input_levels_are_read_by_name():
    assert arguments.levels("a=1, b=0,c=1") == {"a": True, "b": False, "c": True}


@pytest.mark.parametrize("text", ["a=1,a=0", "a=2", "a", "1a=1", "a=1,", ""])
def test_input_levels_without_one_plain_name_and_level_each_are_refused(text):
    with pytest.raises(argparse.ArgumentTypeError, match="is not a list such as a=1,b=0,c=1"):
        arguments.levels(text)


def test_refused_inputs_exit_with_status_1(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    report = str(tmp_path / "report.md")

    assert run(["--models", str(tmp_path / "none"), "check-model"], capsys)[0] == 1
    assert run(["samples", "--out", str(tmp_path / "empty"), "--target", str(tmp_path / "lib")], capsys)[0] == 1
    status, _, err = run(["view", "--process", "tt", "--vdd", "9", "--temp", "25", "-o", str(tmp_path / "v.lib")],
                         capsys)
    assert status == 1 and err.startswith("jigstack view: 9 V is outside")
    status, _, err = run(["playback", "--libraries", str(tmp_path), "--cell", "sg13g2_inv_8", "--report", report],
                         capsys)
    assert status == 1 and err.startswith("playback stopped: ")
    assert run(["--models", str(tmp_path / "none"), "paper", "--report", report], capsys)[0] == 1
    assert run(["device-playback", "--process", "tt", "--report", report], capsys)[0] == 1


@pytest.mark.parametrize("command", ["fit", "check-model", "views"])
def test_a_model_error_stops_a_subcommand_with_one_line_and_status_1(tmp_path, monkeypatch, capsys, command):
    def refuse(*args, **options):
        raise ModelError("models/sg13g2_lv_tt.json: no devices")

    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(develop, "fitted_models", refuse)
    monkeypatch.setattr(leakage, "predict_all", refuse)

    status, out, err = run(["--models", "models", command, "--out", str(tmp_path)] if command == "views"
                           else [command], capsys)

    # views names its first process before the prediction fails
    assert status == 1 and out == ""
    assert err == ("views: 1 of 3 tt\n" if command == "views" else "") + (
        f"jigstack {command}: models/sg13g2_lv_tt.json: no devices\n")


@pytest.mark.parametrize("argv, target", [
    (["views"], (develop, "command_views")),
    (["fit"], (develop, "command_fit")),
    (["subset", "in.lib", "--cells", "a", "-o", "out.lib"], (edit, "command_subset")),
    (["--jobs", "1", "playback", "--cell", "sg13g2_nand3_1"], (verify, "command")),
    (["paper"], (paper, "command")),
    (["device-playback"], (device_playback, "command")),
    (["refit-kernels"], (kernels, "run")),
])
def test_an_interrupt_prints_one_line_and_exits_with_130(monkeypatch, capsys, argv, target):
    def interrupted(*args):
        raise KeyboardInterrupt

    monkeypatch.setattr(*target, interrupted)

    assert run(argv, capsys) == (130, "", "jigstack: interrupted\n")


# progress

class Model:
    def to_json(self):
        return {}


def test_the_fit_names_each_geometry_as_it_is_fitted(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    fitted = []
    monkeypatch.setattr(sweeps, "run", lambda pool, geometries, process: {g.key: None for g in geometries})
    monkeypatch.setattr(fit, "fit_device", lambda geometry, data, structure: fitted.append(geometry.key)
                        or (Model(), {}))

    document = develop.fitted_models("ss", 1, tmp_path / "build")

    lines = capsys.readouterr().err.splitlines()
    assert len(fitted) == len(document["residuals"]) > 1
    assert lines == [f"fit ss: {index} of {len(fitted)} {key}" for index, key in enumerate(fitted, 1)]
    assert geometry_key("sg13_lv_nmos", 0.74e-6, 0.13e-6, 1) in fitted


def test_the_help_lists_the_developer_steps_apart_from_the_user_subcommands(capsys):
    _, out, _ = run(["--help"], capsys)
    sections = {}
    for block in out.split("\n\n"):
        lines = block.splitlines()
        names = [re.match(r"^ {2,4}(\S+)", line) for line in lines[1:]]
        sections[lines[0]] = [name.group(1) for name in names if name and name.group(1) != "SUBCOMMAND"]

    assert sections["subcommands:"] == ["subset", "merge", "edit", "view", "rescale", "coverage"]
    assert sections["developer steps, run by the Makefile:"] == [
        "fit", "residuals", "check-model", "refit-kernels", "views", "samples", "playback", "device-playback",
        "convergence", "leave-top-out", "kit-median", "mapping", "design-power", "paper", "sweep-tolerance"]


def test_the_coverage_help_has_a_description_and_the_exit_statuses(capsys):
    status, out, _ = run(["coverage", "--help"], capsys)
    text = " ".join(out.split())

    assert status == 0
    assert "count the instances of a mapped netlist whose cells have no leakage" in text
    assert text.endswith(" ".join(arguments.EXIT_STATUSES.split()))


def test_the_rescale_help_says_where_it_names_the_cells_it_leaves_out(capsys):
    _, out, _ = run(["rescale", "--help"], capsys)
    text = " ".join(out.split())

    assert "naming every base cell left out with its reason on standard error and in a comment" in text
