import re
from pathlib import Path

import pytest

from jigstack import spec
from jigstack.spec import Corner, Point, SpecError

ROOT = Path(__file__).parents[1]
LIMITS = ROOT / "spec/leakage_limits.toml"
CORNER_FILE = ROOT / "signoff/jigstack.limits.toml"
SIGNOFF = ROOT / "signoff/jigstack.toml"

WRITTEN_CELLS = ("sg13g2_inv_8", "sg13g2_nand3_1", "sg13g2_nor2_2", "sg13g2_xor2_1", "sg13g2_a21oi_1",
                 "sg13g2_mux2_1", "sg13g2_nand2_1", "sg13g2_buf_1")

LIMITS_TEXT = """\
state_error_pct = 5
state_error_floor_pw = 1
kit_median_error_pct = 40
fit_range_c = [-40, 125]
extrapolation_c = [150]
cells = ["sg13g2_nand3_1", "sg13g2_inv_8"]
"""

CORNERS_TEXT = """\
[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "typ_1p20V_150C"
process = "tt"
vdd = 1.2
temp = 150
"""

SIGNOFF_TEXT = """\
[[corner]]
name = "typ_1p20V_150C"
lib = ["build/lib/jigstack_sg13g2_typ_1p20V_150C.lib"]

[[corner]]
name = "typ_1p20V_25C"
lib = ["build/lib/jigstack_sg13g2_typ_1p20V_25C.lib"]

[library]
cells = ["sg13g2_inv_8", "sg13g2_buf_1"]
"""


def written(tmp_path, text, name="case.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


def edited(text, old, new):
    assert old in text
    return text.replace(old, new)


def fails(path, message, reader, *args):
    with pytest.raises(SpecError, match=re.escape(str(path)) + ".*" + message):
        reader(path, *args)


# committed files

def test_locked_limits():
    limits = spec.limits(LIMITS)

    assert (limits.state_error_pct, limits.state_error_floor_pw, limits.kit_median_error_pct) == (5, 1, 40)
    assert limits.fit_range_c == (-40, 125)
    assert limits.extrapolation_c == (150,)
    assert "sg13g2_mux2_1" in limits.cells and "sg13g2_buf_1" not in limits.cells


def test_written_cells_of_the_signoff_configuration():
    assert spec.written_cells(SIGNOFF) == WRITTEN_CELLS


def test_written_corners_of_the_signoff_configuration():
    assert spec.written_corners(SIGNOFF, CORNER_FILE) == [
        Corner("typ_1p20V_25C", "tt", 1.2, 25.0),
        Corner("typ_1p50V_25C", "tt", 1.5, 25.0),
        Corner("slow_1p08V_125C", "ss", 1.08, 125.0),
        Corner("slow_1p35V_125C", "ss", 1.35, 125.0),
        Corner("fast_1p32V_m40C", "ff", 1.32, -40.0),
        Corner("fast_1p65V_m40C", "ff", 1.65, -40.0),
        Corner("typ_1p20V_150C", "tt", 1.2, 150.0),
        Corner("slow_1p08V_150C", "ss", 1.08, 150.0),
        Corner("fast_1p32V_150C", "ff", 1.32, 150.0),
    ]


@pytest.mark.parametrize("reference_pw, limit_pw", [(19.8, 1.0), (20.2, 1.01), (-100.0, 5.0)])
def test_state_limit_takes_the_larger_of_share_and_floor(reference_pw, limit_pw):
    assert spec.limits(LIMITS).state_limit_w(reference_pw * 1e-12) == pytest.approx(limit_pw * 1e-12)


# written cells and corners

def test_written_cells_keep_their_order(tmp_path):
    assert spec.written_cells(written(tmp_path, SIGNOFF_TEXT)) == ("sg13g2_inv_8", "sg13g2_buf_1")


def test_written_corners_keep_their_order(tmp_path):
    corners = spec.written_corners(written(tmp_path, SIGNOFF_TEXT), written(tmp_path, CORNERS_TEXT, "corners.toml"))
    assert [corner.name for corner in corners] == ["typ_1p20V_150C", "typ_1p20V_25C"]


def test_corner_without_a_lib_is_not_written(tmp_path):
    text = edited(SIGNOFF_TEXT, 'lib = ["build/lib/jigstack_sg13g2_typ_1p20V_150C.lib"]\n', "")
    corners = spec.written_corners(written(tmp_path, text), written(tmp_path, CORNERS_TEXT, "corners.toml"))
    assert [corner.name for corner in corners] == ["typ_1p20V_25C"]


@pytest.mark.parametrize("old, new, message", [
    ("[library]", "[other]", "bad or missing \\[library\\] entry 'library'"),
    ("cells =", "names =", "bad or missing \\[library\\] entry 'cells'"),
    ('cells = ["sg13g2_inv_8", "sg13g2_buf_1"]', 'cells = "sg13g2_inv_8"', "cells = 'sg13g2_inv_8' is not a list"),
    ('"sg13g2_buf_1"]', "7]", "cells = 7 is not a string"),
    ('"sg13g2_buf_1"]', '"sg13g2_inv_8"]', "cells lists sg13g2_inv_8 more than once"),
    ('cells = ["sg13g2_inv_8", "sg13g2_buf_1"]', "cells = []", "cells is empty"),
    ("[library]", "[library", "Expected"),
])
def test_bad_written_cells_fail(tmp_path, old, new, message):
    fails(written(tmp_path, edited(SIGNOFF_TEXT, old, new)), message, spec.written_cells)


def test_library_that_is_not_a_table_fails(tmp_path):
    text = 'library = "sg13g2_inv_8"\n' + SIGNOFF_TEXT[:SIGNOFF_TEXT.index("[library]")]
    fails(written(tmp_path, text), "library is not a table", spec.written_cells)


@pytest.mark.parametrize("old, new, message", [
    ('name = "typ_1p20V_150C"', 'name = "typ_1p20V_99C"', "typ_1p20V_99C have a lib but are no corner of"),
    ('name = "typ_1p20V_150C"', 'name = "typ_1p20V_25C"', "typ_1p20V_25C have a lib more than once"),
    ('name = "typ_1p20V_150C"\n', "", "bad or missing corner entry 'name'"),
    ('name = "typ_1p20V_150C"', "name = 150", "name = 150 is not a string"),
    ("lib =", "libs =", "no corner has a lib"),
    ("[[corner]]\n", "", "Expected|Cannot|Invalid"),
])
def test_bad_written_corners_fail(tmp_path, old, new, message):
    corner_file = written(tmp_path, CORNERS_TEXT, "corners.toml")
    fails(written(tmp_path, edited(SIGNOFF_TEXT, old, new)), message, spec.written_corners, corner_file)


def test_written_corner_outside_the_corner_file_names_both(tmp_path):
    corner_file = written(tmp_path, edited(CORNERS_TEXT, "typ_1p20V_150C", "typ_1p50V_25C"), "corners.toml")
    path = written(tmp_path, SIGNOFF_TEXT)
    with pytest.raises(SpecError, match=f"{re.escape(str(path))}: .*typ_1p20V_150C.*{re.escape(str(corner_file))}"):
        spec.written_corners(path, corner_file)


def test_written_corners_fail_on_a_missing_corner_file(tmp_path):
    fails(tmp_path / "corners.toml", "missing", lambda path: spec.written_corners(written(tmp_path, SIGNOFF_TEXT),
                                                                                   path))


# missing and garbled files

READERS = [spec.limits, spec.corners, lambda path: spec.corner("typ_1p20V_25C", path), spec.written_cells,
           lambda path: spec.written_corners(path, CORNER_FILE)]
READER_NAMES = ["limits", "corners", "corner", "written_cells", "written_corners"]


@pytest.mark.parametrize("reader", READERS, ids=READER_NAMES)
def test_missing_file_fails(tmp_path, reader):
    fails(tmp_path / "missing.toml", "missing", reader)


@pytest.mark.parametrize("reader", READERS, ids=READER_NAMES)
@pytest.mark.parametrize("text", [b"cells = [\n", b"= 5\n", b"name = \"a\"\nname = \"b\"\n", b"\xff\xfe"],
                         ids=["open list", "no key", "repeated key", "not utf-8"])
def test_garbled_file_fails(tmp_path, reader, text):
    path = tmp_path / "garbled.toml"
    path.write_bytes(text)
    fails(path, "", reader)


# limits

@pytest.mark.parametrize("old, new, message", [
    ("state_error_pct = 5\n", "", "'state_error_pct'"),
    ("kit_median_error_pct = 40\n", "", "'kit_median_error_pct'"),
    ("cells = ", "names = ", "'cells'"),
    ("state_error_pct = 5", 'state_error_pct = "5"', "state_error_pct = '5' is not a number"),
    ("state_error_floor_pw = 1", "state_error_floor_pw = true", "state_error_floor_pw = True is not a number"),
    ("fit_range_c = [-40, 125]", "fit_range_c = [-40]", "fit_range_c = \\[-40.0\\] is not a pair"),
    ("fit_range_c = [-40, 125]", "fit_range_c = 125", "fit_range_c = 125 is not a list"),
    ("extrapolation_c = [150]", 'extrapolation_c = "150"', "extrapolation_c = '150' is not a list"),
    ("extrapolation_c = [150]", 'extrapolation_c = ["150"]', "extrapolation_c = '150' is not a number"),
    ('cells = ["sg13g2_nand3_1", "sg13g2_inv_8"]', 'cells = "sg13g2_nand3_1"', "is not a list"),
    ('"sg13g2_inv_8"]', "6]", "cells = 6 is not a string"),
    ('"sg13g2_inv_8"]', '"sg13g2_nand3_1"]', "cells lists sg13g2_nand3_1 more than once"),
])
def test_bad_limits_fail(tmp_path, old, new, message):
    fails(written(tmp_path, edited(LIMITS_TEXT, old, new)), message, spec.limits)


# corners

def test_corner_file_reads(tmp_path):
    assert spec.corner("typ_1p20V_150C", written(tmp_path, CORNERS_TEXT)) == Corner("typ_1p20V_150C", "tt", 1.2, 150.0)


@pytest.mark.parametrize("old, new, message", [
    ("[[corner]]", "[[other]]", "'corner'"),
    ("vdd = 1.2\n", "", "'vdd'"),
    ('process = "tt"', "process = 1", "process = 1 is not a string"),
    ("vdd = 1.2", 'vdd = "1.2"', "vdd = '1.2' is not a number"),
    ("temp = 25", "temp = false", "temp = False is not a number"),
    ('name = "typ_1p20V_25C"', "name = 25", "name = 25 is not a string"),
])
@pytest.mark.parametrize("reader", [spec.corners, lambda path: spec.corner("typ_1p20V_150C", path)],
                         ids=["corners", "corner"])
def test_bad_corners_fail(tmp_path, reader, old, new, message):
    fails(written(tmp_path, edited(CORNERS_TEXT, old, new)), message, reader)


def test_corner_table_instead_of_an_array_fails(tmp_path):
    fails(written(tmp_path, 'corner = "typ_1p20V_25C"\n'), "corner is not an array of tables", spec.corners)


def test_unknown_corner_fails(tmp_path):
    fails(written(tmp_path, CORNERS_TEXT), "no corner typ_1p20V_99C", lambda path: spec.corner("typ_1p20V_99C", path))


# state limit

@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize(("reference_pw", "off_pw", "miss"), [
    (100, 5.01, True),
    (100, 4.99, False),
    (10, 1.01, True),
    (10, 0.99, False),
])
def test_compare_limit(sign, reference_pw, off_pw, miss):
    limits = spec.limits(LIMITS)
    error_pct, limit_w, missed = limits.compare((reference_pw + sign * off_pw) * 1e-12, reference_pw * 1e-12)

    assert missed is miss
    assert error_pct == pytest.approx(sign * off_pw / reference_pw * 100)
    assert limit_w == pytest.approx(max(reference_pw * 0.05, 1) * 1e-12)


@pytest.mark.parametrize("predicted_w, reference_w", [(float("nan"), 1e-12), (1e-12, float("inf"))])
def test_compare_refuses_a_value_that_is_not_finite(predicted_w, reference_w):
    with pytest.raises(ValueError, match="cannot compare"):
        spec.limits(LIMITS).compare(predicted_w, reference_w)


# playback points

COOL = "typ_1p20V_25C"
HOT = "typ_1p20V_150C"


def corner(name):
    return spec.corner(name, CORNER_FILE)


def test_points_add_extra_temperatures_once():
    found = spec.playback_points([corner(HOT), corner(COOL)], [-40, 25, 85])

    assert found == [
        Point("tt", 1.2, -40.0, None),
        Point("tt", 1.2, 25.0, COOL),
        Point("tt", 1.2, 85.0, None),
        Point("tt", 1.2, 150.0, HOT),
    ]


def test_points_refuse_corners_of_two_supplies():
    with pytest.raises(SpecError, match="one process and supply"):
        spec.playback_points([corner(COOL), corner("typ_1p50V_25C")], [85])


def test_points_take_temperatures_per_supply():
    found = spec.playback_points([corner("typ_1p50V_25C"), corner(COOL)], {("tt", 1.5): [0], ("tt", 1.2): [85]})

    assert found == [
        Point("tt", 1.2, 25.0, COOL),
        Point("tt", 1.2, 85.0, None),
        Point("tt", 1.5, 0.0, None),
        Point("tt", 1.5, 25.0, "typ_1p50V_25C"),
    ]


def test_points_refuse_a_supply_without_temperatures():
    with pytest.raises(SpecError, match="no extra temperatures"):
        spec.playback_points([corner(COOL), corner("typ_1p50V_25C")], {("tt", 1.2): [85], ("ss", 1.5): [0]})


def test_points_refuse_a_corner_given_twice():
    with pytest.raises(SpecError, match="a written corner is given twice"):
        spec.playback_points([corner(COOL), corner(COOL)], [85])


def test_point_label():
    assert Point("ff", 1.65, -40.0, None).label == "ff 1.65 V -40 C"


# accepted range

TT_CORNERS = [Corner("typ_1p20V_25C", "tt", 1.2, 25.0), Corner("typ_1p50V_25C", "tt", 1.5, 25.0)]


def played_back(monkeypatch, corners, temperatures):
    monkeypatch.setattr(spec, "written_corners", lambda: corners)
    monkeypatch.setattr(spec, "SUPPLY_TEMPERATURES", temperatures)


@pytest.mark.parametrize("process, supplies, temps", [
    ("tt", (1.2, 1.5), (-40.0, 150.0)), ("ss", (1.08, 1.35), (-40.0, 150.0)), ("ff", (1.32, 1.65), (-40.0, 150.0)),
])
def test_accepted_range_of_each_process(process, supplies, temps):
    assert spec.accepted_range(process) == (supplies, temps)


@pytest.mark.parametrize("temperatures, missing", [
    ({("tt", 1.2): [-40.0, 150.0], ("tt", 1.5): [-20.0, 150.0]}, "1.2 V -20 C"),
    ({("tt", 1.2): [-20.0, 150.0], ("tt", 1.5): [-40.0, 150.0]}, "1.5 V -20 C"),
    ({("tt", 1.2): [-20.0, 150.0], ("tt", 1.5): [-40.0, 175.0]}, "1.5 V -20 C and 1.5 V 150 C"),
])
def test_a_range_without_a_corner_point_fails(monkeypatch, temperatures, missing):
    played_back(monkeypatch, TT_CORNERS, temperatures)
    with pytest.raises(SpecError, match=f"the tt playback has no point at {missing}, a corner of its range "
                                        "1.2 V to 1.5 V and -20 C to 150 C"):
        spec.accepted_range("tt")


@pytest.mark.parametrize("temperatures", [
    {("tt", 1.2): [-40.0, 150.0, 175.0], ("tt", 1.5): [-40.0, 150.0]},
    {("tt", 1.2): [-40.0, 150.0], ("tt", 1.5): [-40.0, 150.0, 175.0]},
    {("tt", 1.2): [-50.0, -40.0, 150.0], ("tt", 1.5): [-40.0, 150.0]},
    {("tt", 1.2): [-40.0, 150.0], ("tt", 1.5): [-50.0, -40.0, 150.0]},
])
def test_a_temperature_played_back_at_one_supply_only_stays_outside_the_range(monkeypatch, temperatures):
    played_back(monkeypatch, TT_CORNERS, temperatures)
    assert spec.accepted_range("tt") == ((1.2, 1.5), (-40.0, 150.0))


def test_a_range_of_a_process_without_points_fails(monkeypatch):
    played_back(monkeypatch, TT_CORNERS[:1], {("tt", 1.2): []})
    with pytest.raises(SpecError, match="the playback has no point at process ss"):
        spec.accepted_range("ss")


def test_range_text():
    assert spec.range_text((1.08, 1.35), (-40.0, 150.0)) == "1.08 V to 1.35 V and -40 C to 150 C"
