from pathlib import Path

import pytest

from jigstack.pending import PendingError, Row, left_out_cells, read

CASES = Path(__file__).parent / "cases" / "verify"


def test_read_skips_comments_and_blank_lines():
    rows = read(CASES / "pending")

    assert [row.key for row in rows] == [
        "jigstack:liberty:sg13g2_buf_1/*/present",
        "jigstack:liberty:sg13g2_xor2_1/typ_1p20V_25C/present",
        "jigstack:liberty:typ_1p50V_25C/present",
        "jigstack:liberty:other_cell/*/present",
        "jigstack:paper",
    ]
    assert rows[0].reason == "the prediction misses its limit"
    assert rows[4].reason == "the paper is not written"


def test_left_out_cells_takes_kit_cells_at_any_corner():
    assert left_out_cells(read(CASES / "pending")) == {
        "sg13g2_buf_1": "the prediction misses its limit",
        "sg13g2_xor2_1": "misses at 25 C",
    }


def test_left_out_cells_of_no_rows_is_empty():
    assert left_out_cells([Row("jigstack:paper", "not written")]) == {}


def test_missing_file_fails(tmp_path):
    with pytest.raises(PendingError, match="missing"):
        read(tmp_path / "pending")


def test_row_without_reason_fails_naming_the_line():
    with pytest.raises(PendingError, match=r"pending_no_reason:3: jigstack:liberty:sg13g2_buf_1/\*/present"):
        read(CASES / "pending_no_reason")


def test_repeated_key_fails():
    with pytest.raises(PendingError, match=r"pending_repeated:2: jigstack:paper is already listed on line 1"):
        read(CASES / "pending_repeated")
