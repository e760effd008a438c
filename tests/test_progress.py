import io

import pytest

from jigstack.progress import Progress, Steps


class Terminal(io.StringIO):
    def isatty(self):
        return True


def logged(total, finished, cached=0):
    stream = io.StringIO()
    progress = Progress("sweeps tt", total, stream)
    progress.cached = cached
    progress.show()
    for _ in range(finished - cached):
        progress.ran += 1
        progress.show()
    return progress, stream


def counts(stream):
    return [int(line.split(": ")[1].split()[0]) for line in stream.getvalue().splitlines()]


# a log

def test_a_stage_of_ten_decks_logs_every_deck():
    progress, stream = logged(10, 10)
    progress.end()

    assert counts(stream) == list(range(1, 11))
    assert stream.getvalue().splitlines()[-1] == "sweeps tt: 10 decks, 0 cached, 10 run, 0 failed"


def test_a_stage_of_eleven_decks_logs_nothing_for_its_first_deck():
    progress, stream = logged(11, 11)
    progress.end()

    assert counts(stream) == list(range(2, 12))


def test_a_stage_of_88_decks_logs_each_tenth_once():
    progress, stream = logged(88, 88)
    progress.end()

    assert counts(stream) == [9, 18, 27, 36, 44, 53, 62, 71, 80, 88]
    assert stream.getvalue().splitlines()[0] == "sweeps tt: 9 of 88 decks, 0 cached, 9 run, 0 failed"


def test_cache_hits_that_pass_several_tenths_give_one_line():
    _, stream = logged(40, 16, cached=12)

    assert stream.getvalue().splitlines() == ["sweeps tt: 12 of 40 decks, 12 cached, 0 run, 0 failed",
                                              "sweeps tt: 16 of 40 decks, 12 cached, 4 run, 0 failed"]


def test_a_stage_stopped_before_its_first_tenth_logs_only_the_stop():
    progress, stream = logged(40, 3)
    progress.end(stopped=True)

    assert stream.getvalue() == "sweeps tt: stopped at 3 of 40 decks, 0 cached, 3 run, 0 failed\n"


def test_an_empty_stage_logs_its_end():
    progress, stream = logged(0, 0)
    progress.end()

    assert stream.getvalue() == "sweeps tt: 0 decks, 0 cached, 0 run, 0 failed\n"


# a terminal

def test_a_terminal_gets_every_count_on_one_line():
    stream = Terminal()
    progress = Progress("sweeps tt", 12, stream)
    for _ in range(12):
        progress.ran += 1
        progress.show()
    progress.end()

    drawn = stream.getvalue()[1:-1].split("\r")
    assert stream.getvalue().count("\n") == 1
    assert [line.split(": ")[1].split()[0] for line in drawn[:-1]] == [str(count) for count in range(1, 12)] + ["12"]


# steps

def test_steps_write_a_line_each_to_a_file():
    stream = io.StringIO()

    with Steps("fit tt", 2, stream) as steps:
        steps.step("sg13_lv_nmos:w=0.74u:l=0.13u:ng=1")
        steps.step("sg13_lv_pmos:w=1.12u:l=0.13u:ng=1")

    assert stream.getvalue() == ("fit tt: 1 of 2 sg13_lv_nmos:w=0.74u:l=0.13u:ng=1\n"
                                 "fit tt: 2 of 2 sg13_lv_pmos:w=1.12u:l=0.13u:ng=1\n")


def test_steps_redraw_one_terminal_line_and_end_it_on_an_interrupt():
    stream = Terminal()

    with pytest.raises(KeyboardInterrupt):
        with Steps("leakage tt 1.2 V 25 C", 3, stream) as steps:
            steps.step("sg13g2_nand3_1")
            steps.step("sg13g2_inv_8")
            raise KeyboardInterrupt

    assert stream.getvalue() == ("\rleakage tt 1.2 V 25 C: 1 of 3 sg13g2_nand3_1"
                                 "\rleakage tt 1.2 V 25 C: 2 of 3 sg13g2_inv_8  \n")
