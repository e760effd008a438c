from pathlib import Path

import pytest

from jigstack.pending import (
    PendingError,
    Row,
    leave_top_out_misses,
    left_out,
    left_out_cells,
    read,
    stepped_runs,
)

CASES = Path(__file__).parent / "cases" / "verify"


def test_read_skips_comments_and_blank_lines():
    rows = read(CASES / "pending")

    assert [row.key for row in rows] == [
        "jigstack:liberty:sg13g2_buf_1/*/present",
        "jigstack:liberty:sg13g2_xor2_1/typ_*/present",
        "jigstack:liberty:typ_1p50V_25C/present",
        "jigstack:liberty:other_cell/*/present",
        "jigstack:paper",
    ]
    assert rows[0].reason == "the prediction misses its limit"
    assert rows[4].reason == "the paper is not written"


@pytest.mark.parametrize("process, cells", [
    ("tt", {"sg13g2_buf_1": "the prediction misses its limit", "sg13g2_xor2_1": "misses at 25 C"}),
    ("ss", {"sg13g2_buf_1": "the prediction misses its limit"}),
    ("ff", {"sg13g2_buf_1": "the prediction misses its limit"}),
])
def test_left_out_cells_takes_kit_cells_at_their_processes(process, cells):
    assert left_out_cells(read(CASES / "pending"), process) == cells


def test_left_out_names_every_process_of_a_cell():
    assert left_out(read(CASES / "pending")) == {
        "sg13g2_buf_1": dict.fromkeys(("tt", "ss", "ff"), "the prediction misses its limit"),
        "sg13g2_xor2_1": {"tt": "misses at 25 C"},
    }


def test_rows_of_two_processes_keep_their_own_reasons():
    rows = [Row("jigstack:liberty:sg13g2_nor2_2/slow_*/present", "misses at ss"),
            Row("jigstack:liberty:sg13g2_nor2_2/typ_*/present", "misses at tt")]
    assert left_out_cells(rows, "ss") == {"sg13g2_nor2_2": "misses at ss"}
    assert left_out_cells(rows, "tt") == {"sg13g2_nor2_2": "misses at tt"}
    assert left_out_cells(rows, "ff") == {}


@pytest.mark.parametrize("corners", ["typ_1p20V_25C", "typ*", "fast_", "*_*", "tt_*"])
def test_cell_row_of_part_of_a_process_fails(corners):
    with pytest.raises(PendingError, match=f"names the corners typ_\\*, slow_\\*, fast_\\* or \\*, not "):
        left_out([Row(f"jigstack:liberty:sg13g2_nor2_2/{corners}/present", "misses")])


def test_unknown_process_fails():
    with pytest.raises(PendingError, match="process 'sf'"):
        left_out_cells([], "sf")


def test_left_out_cells_of_no_rows_is_empty():
    assert left_out_cells([Row("jigstack:paper", "not written")], "tt") == {}


def test_missing_file_fails(tmp_path):
    with pytest.raises(PendingError, match="missing"):
        read(tmp_path / "pending")


def test_row_without_reason_fails_naming_the_line():
    with pytest.raises(PendingError, match=r"pending_no_reason:3: jigstack:liberty:sg13g2_buf_1/\*/present"):
        read(CASES / "pending_no_reason")


def test_repeated_key_fails():
    with pytest.raises(PendingError, match=r"pending_repeated:2: jigstack:paper is already listed on line 1"):
        read(CASES / "pending_repeated")


# stepped direct runs

STEPPED_ROW = "release:direct-run:sg13g2_buf_1/A&X/fast_1p32V_175C"


def test_stepped_runs_read_their_rows():
    rows = [Row(STEPPED_ROW, "steps"), Row("release:kit-median", "not yet")]

    assert stepped_runs(rows) == {("sg13g2_buf_1", "A&X", "fast_1p32V_175C"): "steps"}


@pytest.mark.parametrize("key", ["release:direct-run:sg13g2_buf_1/A&X", "release:direct-run:sg13g2_buf_1//x/y"])
def test_a_garbled_direct_run_row_fails(key):
    with pytest.raises(PendingError, match="is not release:direct-run:CELL/STATE/POINT"):
        stepped_runs([Row(key, "steps")])


# leave-top-out misses

def test_leave_top_out_misses_read_their_processes():
    rows = [Row("release:leave-top-out-ss", "misses at ss"), Row("release:leave-top-out-ff", "misses at ff"),
            Row("release:kit-median", "not yet")]

    assert leave_top_out_misses(rows) == {"ss": "misses at ss", "ff": "misses at ff"}


def test_a_leave_top_out_row_naming_no_process_fails():
    with pytest.raises(PendingError, match="'typ' is not a process"):
        leave_top_out_misses([Row("release:leave-top-out-typ", "garbled")])
