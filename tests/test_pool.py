import io
import os
import json
import math
import re
import shutil
import signal
import threading
import time
from pathlib import Path

import jinja2
import pytest

from jigstack import pool as pool_module
from jigstack.pool import (
    FigureError,
    Job,
    JobError,
    Pool,
    SourceError,
    SteppedError,
    error_lines,
    forbidden_notes,
    is_convergence_failure,
    parse_figures,
    render,
)

CASES = Path(__file__).parent / "cases" / "pool"


def case(name):
    return (CASES / name).read_text()


def divider(top, bottom):
    return Job(render("divider.sp", CASES, top=top, bottom=bottom), ("vout",), f"divider {top} {bottom}")


# deck templates

def test_render_keeps_spice_braces_and_dollars():
    deck = render("nmos_off.sp", CASES, process="tt", vdd=1.2, w="0.74u", l="0.13u")

    assert deck.startswith("sg13_lv_nmos drain current with the gate off\n")
    assert ".lib cornerMOSlv.lib mos_tt\n" in deck
    assert "vd d 0 {supply}\n" in deck
    assert 'echo "id = $&id"' in deck
    assert deck.endswith(".end\n")


def test_render_refuses_a_missing_value():
    with pytest.raises(jinja2.UndefinedError):
        render("nmos_off.sp", CASES, process="tt", vdd=1.2, w="0.74u")


# figure parsing

def test_parse_figures_reads_echo_and_print_lines():
    text = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nid_3 = 1.56058E-14\nig = -2.5e-12\nother = nan\n"

    assert parse_figures(text, ["ig", "id_3"]) == {"ig": -2.5e-12, "id_3": 1.56058e-14}


def test_parse_figures_refuses_a_figure_printed_twice():
    with pytest.raises(FigureError, match="more than once"):
        parse_figures("id = 1e-12\nid = 1e-12\n", ["id"])


def test_parse_figures_refuses_a_missing_figure():
    with pytest.raises(FigureError, match="ig"):
        parse_figures("id = 1e-12\n", ["id", "ig"])


@pytest.mark.parametrize("value", ["nan", "-NAN", "INF", "-inf", "", "1.0e-12 A"])
def test_parse_figures_refuses_a_value_that_is_not_a_finite_number(value):
    with pytest.raises(FigureError):
        parse_figures(f"id = {value}\n", ["id"])


# log checks

def test_error_lines_match_the_ngspice_error_forms():
    text = (
        "Error: unknown subckt: xm d g 0 0 nosuch\n"
        "ERROR: fatal error in ngspice, exit(1)\n"
        "osdi error: cannot open library\n"
        "Warning: singular matrix:  check node a\n"
        "no error was found\n"
        "id_error = 1e-12\n"
    )

    assert error_lines(text) == [
        "Error: unknown subckt: xm d g 0 0 nosuch",
        "ERROR: fatal error in ngspice, exit(1)",
        "osdi error: cannot open library",
    ]


@pytest.mark.parametrize(
    "line",
    [
        "Warning: singular matrix:  check node v1#branch",
        "doAnalyses: OP:  Timestep too small; cause unrecorded.",
        "doAnalyses: iteration limit reached",
        "no convergence without gmin stepping",
    ],
)
def test_convergence_failures_are_recognised(line):
    assert is_convergence_failure(f"Note: Starting source stepping\n{line}\n")


def test_other_failures_are_not_convergence_failures():
    assert not is_convergence_failure("Netlist line no. 3:\nClosing \"}\" not found in line fragment\n")


# cache key

def test_key_follows_a_byte_of_an_included_netlist(tmp_path):
    netlist = tmp_path / "load.cir"
    shutil.copyfile(CASES / "load.cir", netlist)
    job = Job(render("included.sp", CASES, netlist=netlist), ("iin",))
    before = Pool(tmp_path).key(job)

    data = bytearray(netlist.read_bytes())
    data[data.index(b"1k")] = ord("2")
    netlist.write_bytes(bytes(data))

    assert Pool(tmp_path).key(job) != before


def test_key_follows_the_deck_text(tmp_path):
    pool = Pool(tmp_path)

    assert pool.key(divider("1k", "1k")) != pool.key(divider("1k", "2k"))
    assert pool.key(divider("1k", "1k")) == pool.key(divider("1k", "1k"))


def test_key_follows_the_ngspice_version_text(tmp_path, monkeypatch):
    job = divider("1k", "1k")
    before = Pool(tmp_path).key(job)

    monkeypatch.setattr(pool_module, "ngspice_version", lambda env: "******\n** ngspice-44 : other build\n")

    assert Pool(tmp_path).key(job) != before


def test_key_reads_the_kit_model_files_through_the_source_path(tmp_path):
    pool = Pool(tmp_path)
    deck = render("nmos_off.sp", CASES, process="tt", vdd=1.2, w="0.74u", l="0.13u")
    names = [path.name for path in pool.sources(deck)]

    assert names == ["cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib"]
    assert [path.name for path in pool.osdi] == ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def test_key_follows_a_file_named_inside_a_library_section(tmp_path):
    library = tmp_path / "library"
    shutil.copytree(CASES / "library", library)
    job = Job(render("library.sp", CASES, library=library / "models.lib", section="typical"), ("iin",))
    pool = Pool(tmp_path)
    before = pool.key(job)

    assert [path.relative_to(library).as_posix() for path in pool.sources(job.deck)] == [
        "models.lib",
        "parts/typical.inc",
        "parts/common.inc",
    ]

    common = library / "parts" / "common.inc"
    common.write_text(common.read_text().replace("1k", "2k"))

    assert Pool(tmp_path).key(job) != before


def test_key_refuses_a_file_that_cannot_be_found(tmp_path):
    library = tmp_path / "library"
    shutil.copytree(CASES / "library", library)
    pool = Pool(tmp_path)

    with pytest.raises(SourceError, match="absent.inc"):
        pool.run([Job(render("library.sp", CASES, library=library / "models.lib", section="slow"), ("iin",))])
    with pytest.raises(SourceError, match="no section fast"):
        pool.key(Job(render("library.sp", CASES, library=library / "models.lib", section="fast"), ("iin",)))
    with pytest.raises(SourceError, match="absent.cir"):
        pool.key(Job(render("included.sp", CASES, netlist=tmp_path / "absent.cir"), ("iin",)))
    assert pool.ngspice_runs == 0


# ngspice runs

def test_kit_nmos_runs_and_a_second_run_hits_the_cache(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    job = Job(render("nmos_off.sp", CASES, process="tt", vdd=1.2, w="0.74u", l="0.13u"), ("id",), "nmos off")
    pool = Pool(tmp_path)

    figures = pool.run([job])[0]

    assert pool.ngspice_runs == 1
    assert math.isfinite(figures["id"]) and 1e-13 < figures["id"] < 1e-9
    assert pool.run([job])[0] == figures
    assert pool.ngspice_runs == 1

    record = json.loads(pool.record_path(pool.key(job)).read_text())
    assert record["name"] == "nmos off" and record["figures"] == figures
    assert not list((tmp_path / "cache").rglob("*.tmp"))

    fresh = Pool(tmp_path)
    assert fresh.run([job]) == [figures]
    assert fresh.ngspice_runs == 0


def test_cache_record_without_a_wanted_figure_is_a_miss(tmp_path):
    deck = render("divider.sp", CASES, top="3k", bottom="1k")
    pool = Pool(tmp_path)

    assert pool.run([Job(deck, ("vout",))])[0] == {"vout": pytest.approx(0.25)}
    assert pool.run([Job(deck, ("vout", "iin"))])[0] == {"vout": pytest.approx(0.25), "iin": pytest.approx(2.5e-4)}
    assert pool.ngspice_runs == 2
    assert pool.run([Job(deck, ("iin",))])[0] == {"iin": pytest.approx(2.5e-4)}
    assert pool.ngspice_runs == 2


def record(key, figures, **fields):
    return json.dumps({"name": "divider", "key": key, "figures": figures, **fields})


def planted(tmp_path, text):
    pool = Pool(tmp_path)
    job = divider("3k", "1k")
    path = pool.record_path(pool.key(job))
    path.parent.mkdir(parents=True)
    path.write_text(text(pool.key(job)))
    return pool, job, path


GARBLED = {
    "empty": lambda key: "",
    "truncated": lambda key: record(key, {"vout": 0.25})[:-9],
    "list": lambda key: json.dumps([key, {"vout": 0.25}]),
    "no figures": lambda key: json.dumps({"name": "divider", "key": key}),
    "figures as a list": lambda key: json.dumps({"name": "divider", "key": key, "figures": [0.25]}),
    "another key": lambda key: record("0" * 64, {"vout": 0.25}),
    "no key": lambda key: json.dumps({"name": "divider", "figures": {"vout": 0.25}}),
    "string": lambda key: record(key, {"vout": "0.25"}),
    "word": lambda key: record(key, {"vout": "abc"}),
    "NaN": lambda key: record(key, {"vout": math.nan}),
    "infinite": lambda key: record(key, {"vout": -math.inf}),
    "boolean": lambda key: record(key, {"vout": True}),
    "null": lambda key: record(key, {"vout": None}),
    "nested": lambda key: record(key, {"vout": [0.25]}),
    "garbled figure not wanted": lambda key: record(key, {"vout": 0.25, "iin": "junk"}),
}


@pytest.mark.parametrize("text", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_cache_record_fails_naming_it(tmp_path, text):
    pool, job, path = planted(tmp_path, text)
    before = path.read_bytes()

    with pytest.raises(ValueError, match=re.escape(str(path))):
        pool.run([job])
    with pytest.raises(ValueError, match=re.escape(str(path))):
        pool.run([divider("1k", "1k"), job])

    assert pool.ngspice_runs == 0
    assert path.read_bytes() == before


def test_sound_cache_record_is_read_without_a_run(tmp_path):
    pool, job, path = planted(tmp_path, lambda key: record(key, {"vout": 0.3, "iin": 7}))

    assert pool.run([job])[0] == {"vout": 0.3}
    assert pool.ngspice_runs == 0


@pytest.mark.parametrize("figures", [{}, {"iin": 2.5e-4}])
def test_cache_record_lacking_the_figure_is_rerun_and_replaced(tmp_path, figures):
    pool, job, path = planted(tmp_path, lambda key: record(key, figures))

    assert pool.run([job])[0] == {"vout": pytest.approx(0.25)}
    assert pool.ngspice_runs == 1
    assert json.loads(path.read_text())["figures"] == {"vout": pytest.approx(0.25)}
    assert Pool(tmp_path).run([job])[0] == {"vout": pytest.approx(0.25)}


def failed_run(tmp_path, deck, figures):
    pool = Pool(tmp_path)
    job = Job(deck, figures, "failing")
    with pytest.raises(JobError) as caught:
        pool.run([job])
    error = caught.value
    key = pool.key(job)

    assert str(error.deck) in str(error) and str(error.log) in str(error)
    assert error.deck == tmp_path / "failed" / f"{key}.sp" and error.deck.is_file()
    assert error.log == tmp_path / "failed" / f"{key}.log" and error.log.is_file()
    assert not pool.record_path(key).exists()
    return pool, error


def test_deck_printing_nan_fails(tmp_path):
    pool, error = failed_run(tmp_path, case("nan.sp"), ("ratio",))

    assert "not finite" in str(error)
    assert pool.ngspice_runs == 1


def test_syntax_error_fails_without_a_retry(tmp_path):
    pool, error = failed_run(tmp_path, case("syntax_error.sp"), ("va",))

    assert "exited with status 1" in str(error)
    assert "Closing" in error.log.read_text()
    assert pool.ngspice_runs == 1


def test_error_line_fails_even_when_ngspice_exits_cleanly(tmp_path):
    pool, error = failed_run(tmp_path, case("control_error.sp"), ("va",))

    assert "exited" not in str(error) and "printed an error" in str(error)


def test_singular_matrix_is_retried_once_then_fails(tmp_path):
    pool, error = failed_run(tmp_path, case("singular.sp"), ("va",))

    assert pool.ngspice_runs == 2
    assert "after a retry" in str(error)
    assert error.deck.read_text().splitlines()[1] == ".options gminsteps=20"
    assert "spice3 gmin stepping" in error.log.read_text()
    assert "dynamic gmin stepping" in error.log.with_suffix(".first.log").read_text()


def test_convergence_failure_is_retried_with_gmin_steps(tmp_path):
    pool = Pool(tmp_path)
    job = Job(case("gmin_retry.sp"), ("va",))

    assert pool.run([job])[0] == {"va": 1.0}
    assert pool.ngspice_runs == 2
    assert pool.record_path(pool.key(job)).is_file()


def test_results_come_back_in_job_order_from_one_folder_per_worker(tmp_path):
    values = [("1k", "1k"), ("3k", "1k"), ("1k", "3k"), ("1k", "4k"), ("4k", "1k")]
    jobs = [divider(top, bottom) for top, bottom in values] + [divider("3k", "1k")]
    pool = Pool(tmp_path, jobs=2)

    results = pool.run(jobs)

    assert [result["vout"] for result in results] == pytest.approx([0.5, 0.25, 0.75, 0.8, 0.2, 0.25])
    assert pool.ngspice_runs == 5
    folders = {path.name for path in (tmp_path / "runs").iterdir()}
    assert folders <= {f"worker-{os.getpid()}-0", f"worker-{os.getpid()}-1"}


def test_run_raises_the_failed_job(tmp_path):
    broken = Job(case("syntax_error.sp"), ("va",), "broken")
    pool = Pool(tmp_path, jobs=3)
    assert pool.run([divider("1k", "1k"), divider("2k", "2k")]) == [{"vout": 0.5}, {"vout": 0.5}]

    with pytest.raises(JobError, match="job broken failed"):
        pool.run([divider("1k", "5k"), broken, divider("5k", "1k")])


def test_pool_needs_a_kit_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)

    with pytest.raises(ValueError, match="PDK_ROOT"):
        Pool(tmp_path)


def test_forbidden_note_fails_a_job(tmp_path):
    deck = (CASES / "stepped_nand3.sp").read_text()
    pool = Pool(root=tmp_path)
    assert pool.run([Job(deck, ("power",), "stepping allowed")])[0]["power"] > 0
    with pytest.raises(JobError, match="stepping"):
        pool.run([Job(deck, ("power",), "stepping refused", forbidden=("stepping",))])
    refused = pool.key(Job(deck, ("power",), forbidden=("stepping",)))
    assert not pool.record_path(refused).exists()


def test_stepped_job_raises_its_own_error_with_the_notes(tmp_path):
    deck = (CASES / "stepped_nand3.sp").read_text()
    pool = Pool(root=tmp_path)

    with pytest.raises(SteppedError) as caught:
        pool.run([Job(deck, ("power",), "stepping refused", forbidden=("stepping",))])

    assert caught.value.notes
    assert all("stepping" in note for note in caught.value.notes)


def test_a_broken_deck_is_no_stepped_error(tmp_path):
    pool = Pool(root=tmp_path)

    with pytest.raises(JobError) as caught:
        pool.run([Job(case("syntax_error.sp"), ("va",), "broken", forbidden=("stepping",))])

    assert not isinstance(caught.value, SteppedError)


def test_outcomes_keep_a_stepped_job_in_its_place_and_go_on(tmp_path):
    stepped = Job((CASES / "stepped_nand3.sp").read_text(), ("power",), "stepping refused", forbidden=("stepping",))
    pool = Pool(root=tmp_path, jobs=2)

    first = pool.outcomes([divider("1k", "3k"), stepped, divider("3k", "1k")])
    second = pool.outcomes([stepped, divider("1k", "1k")])

    assert first[0] == {"vout": pytest.approx(0.75)} and first[2] == {"vout": pytest.approx(0.25)}
    assert isinstance(first[1], SteppedError)
    assert isinstance(second[0], SteppedError) and second[1] == {"vout": pytest.approx(0.5)}


def test_outcomes_still_raise_a_broken_job(tmp_path):
    pool = Pool(root=tmp_path, jobs=2)

    with pytest.raises(JobError, match="job broken failed"):
        pool.outcomes([divider("1k", "1k"), Job(case("syntax_error.sp"), ("va",), "broken")])


def test_forbidden_notes_pick_lines():
    text = "Note: Starting dynamic gmin stepping\nNote: all fine\nNote: Transient op started\n"
    assert forbidden_notes(text, ("stepping", "Transient op")) == [
        "Note: Starting dynamic gmin stepping", "Note: Transient op started"]
    assert forbidden_notes(text, ()) == []


# progress lines

class Terminal(io.StringIO):
    def isatty(self):
        return True


def stepped_job():
    return Job(case("stepped_nand3.sp"), ("power",), "stepping refused", forbidden=("stepping",))


def test_progress_line_counts_cached_run_and_failed_decks(tmp_path):
    pool = Pool(root=tmp_path, jobs=1)
    pool.run([divider("1k", "1k")], stream=io.StringIO())
    stream = io.StringIO()

    jobs = [divider("1k", "1k"), divider("1k", "3k"), stepped_job(), divider("1k", "3k")]
    results = pool.outcomes(jobs, stage="mixed tt", stream=stream)

    assert isinstance(results[2], SteppedError)
    assert stream.getvalue().splitlines()[-1] == "mixed tt: 4 decks, 1 cached, 2 run, 1 failed"


def test_progress_line_says_a_broken_stage_stopped(tmp_path):
    pool = Pool(root=tmp_path, jobs=1)
    pool.run([divider("1k", "1k")], stream=io.StringIO())
    stream = io.StringIO()

    with pytest.raises(JobError, match="job broken failed"):
        pool.run([divider("1k", "1k"), Job(case("syntax_error.sp"), ("va",), "broken")], stage="broken tt",
                 stream=stream)

    assert stream.getvalue() == ("broken tt: 1 of 2 decks, 1 cached, 0 run, 0 failed\n"
                                 "broken tt: stopped at 2 of 2 decks, 1 cached, 0 run, 1 failed\n")


def test_stage_of_cache_hits_prints_its_line_on_stderr(tmp_path, capsys):
    pool = Pool(root=tmp_path, jobs=1)
    jobs = [divider("1k", "1k"), divider("1k", "3k")]
    pool.run(jobs, stage="first")
    capsys.readouterr()

    assert pool.run(jobs) == [{"vout": pytest.approx(0.5)}, {"vout": pytest.approx(0.75)}]
    assert capsys.readouterr().err == "ngspice runs: 2 decks, 2 cached, 0 run, 0 failed\n"
    assert pool.ngspice_runs == 2


def test_stream_that_is_no_terminal_gets_a_line_per_deck_of_a_short_stage(tmp_path):
    pool = Pool(root=tmp_path, jobs=1)
    stream = io.StringIO()

    pool.run([divider("1k", "1k"), divider("1k", "3k"), divider("3k", "1k")], stage="sweeps tt", stream=stream)

    assert stream.getvalue() == ("sweeps tt: 1 of 3 decks, 0 cached, 1 run, 0 failed\n"
                                 "sweeps tt: 2 of 3 decks, 0 cached, 2 run, 0 failed\n"
                                 "sweeps tt: 3 decks, 0 cached, 3 run, 0 failed\n")


def test_a_log_of_a_stage_with_more_than_ten_decks_gets_a_line_at_each_tenth(tmp_path):
    pool = Pool(root=tmp_path, jobs=2)
    pool.run([divider("1k", "1k")], stream=io.StringIO())
    stream = io.StringIO()

    jobs = [divider("1k", "1k")] + [divider("1k", f"{ohms}k") for ohms in range(2, 13)]
    pool.run(jobs, stage="sweeps ss", stream=stream)

    # the cached deck alone is less than a tenth of twelve, and twelve decks
    # cross nine tenths before the last one
    finished = [int(line.split(": ")[1].split()[0]) for line in stream.getvalue().splitlines()[:-1]]
    assert finished == [2, 3, 4, 5, 6, 8, 9, 10, 11]
    assert stream.getvalue().splitlines()[-1] == "sweeps ss: 12 decks, 1 cached, 11 run, 0 failed"


def test_terminal_line_is_redrawn_in_place_and_ends_with_a_newline(tmp_path):
    pool = Pool(root=tmp_path, jobs=1)
    stream = Terminal()

    pool.run([divider("1k", "1k"), divider("1k", "3k")], stage="sweeps tt", stream=stream)

    text = stream.getvalue()
    assert text.startswith("\r") and text.endswith("\n") and text.count("\n") == 1
    drawn = text[1:-1].split("\r")
    assert drawn[0] == "sweeps tt: 0 of 2 decks, 0 cached, 0 run, 0 failed"
    assert drawn[-1].rstrip() == "sweeps tt: 2 decks, 0 cached, 2 run, 0 failed"

    # a shorter line is padded so that no tail of the longer one stays on screen
    widths = [len(line) for line in drawn]
    assert widths == sorted(widths) and widths[-1] > len(drawn[-1].rstrip())


@pytest.mark.parametrize("stream, text", [
    (io.StringIO(), ""),
    (Terminal(), "\rnmos tt: 0 of 2 decks, 0 cached, 0 run, 0 failed"
                 "\rnmos tt: stopped at 0 of 2 decks, 0 cached, 0 run, 0 failed\n"),
])
def test_an_interrupt_kills_the_running_ngspice_and_starts_no_other(tmp_path, monkeypatch, stream, text):
    pids = tmp_path / "pids"
    monkeypatch.setattr(pool_module, "NGSPICE", str(CASES / "ngspice_stand_in.sh"))
    monkeypatch.setenv("NGSPICE_STAND_IN_PIDS", str(pids))
    pool = Pool(tmp_path / "build", jobs=1)

    def interrupt():
        # polled by count, so that a stand-in that never starts fails the
        # test rather than hanging it
        for _ in range(3000):
            if pids.exists() and pids.read_text().strip():
                break
            time.sleep(0.01)
        signal.pthread_kill(threading.main_thread().ident, signal.SIGINT)

    # a shell starts a background job with SIGINT ignored, and Python then
    # keeps it ignored, so the handler is set here
    previous = signal.signal(signal.SIGINT, signal.default_int_handler)
    try:
        threading.Thread(target=interrupt, daemon=True).start()
        with pytest.raises(KeyboardInterrupt):
            pool.run([divider("1k", "1k"), divider("1k", "3k")], stage="nmos tt", stream=stream)
    finally:
        signal.signal(signal.SIGINT, previous)

    (pid,) = [int(word) for word in pids.read_text().split()]
    with pytest.raises(ProcessLookupError):
        os.kill(pid, 0)
    assert stream.getvalue() == text
    assert not (tmp_path / "build" / "failed").exists() and not (tmp_path / "build" / "cache").exists()
    assert all(thread.daemon or thread is threading.main_thread() for thread in threading.enumerate())


def test_a_worker_thread_blocks_the_interrupt_so_that_it_reaches_the_waiting_thread(tmp_path, monkeypatch):
    masks = []
    thread = threading.Thread(target=lambda: (pool_module.block_interrupt(),
                                              masks.append(signal.pthread_sigmask(signal.SIG_BLOCK, []))))
    thread.start()
    thread.join()
    assert signal.SIGINT in masks[0]
    assert signal.SIGINT not in signal.pthread_sigmask(signal.SIG_BLOCK, [])

    # every worker of a pool run starts with it
    built = []
    executor = pool_module.ThreadPoolExecutor
    monkeypatch.setattr(pool_module, "ThreadPoolExecutor", lambda **options: built.append(options) or executor(**options))
    assert Pool(tmp_path).run([divider("3k", "1k")])[0] == {"vout": pytest.approx(0.25)}
    assert [options["initializer"] for options in built] == [pool_module.block_interrupt]
