import difflib
import os
import re
from decimal import Decimal
from pathlib import Path

import pytest

from jigstack import cli, device, edit, leakage, liberty, library, pending, spec, stacks
from jigstack.edit import EditError
from jigstack.kit import Kit
from jigstack.liberty import LibertyError

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "edit"
LEFT_OUT = CASES / "pending_nor2_2"
KIT_TYPICAL = "sg13g2_stdcell_typ_1p20V_25C.lib"


def case(name):
    return liberty.read(CASES / f"{name}.lib")


def kit_typical():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / KIT_TYPICAL


def leakage_values(library, cell="sg13g2_nand2_1"):
    group = library.group("cell", cell)
    values = {liberty.unquote(state.value("when")): state.attribute("value").value
              for state in group.groups("leakage_power")}
    return group.attribute("cell_leakage_power").value, values


def round_trip(library):
    again = liberty.parse(liberty.write(library), "written")
    assert liberty.data(again) == liberty.data(library)
    assert liberty.comments(again) == liberty.comments(library)
    assert liberty.write(again) == liberty.write(library)


def every_node(group):
    for child in group.children:
        yield group, child
        if isinstance(child, liberty.Group):
            yield from every_node(child)


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def models():
    return device.load("tt", ROOT / "models")


@pytest.fixture(scope="module")
def limits():
    return spec.limits(ROOT / "spec/leakage_limits.toml")


# subset

def test_subset_keeps_named_cells_and_library_groups():
    base = case("base_nw")
    kept = edit.liberty.subset(base, ["sg13g2_nand2_1"])
    assert liberty.cell_names(kept) == ["sg13g2_nand2_1"]
    others = [liberty.data(child) for child in base.children if getattr(child, "name", "") != "cell"]
    assert [liberty.data(child) for child in kept.children if child.name != "cell"] == others
    assert liberty.data(kept.group("cell", "sg13g2_nand2_1")) == liberty.data(base.group("cell", "sg13g2_nand2_1"))
    assert liberty.cell_names(base) == ["sg13g2_inv_1", "sg13g2_nand2_1"]
    round_trip(kept)


def test_subset_keeps_the_file_order():
    kept = liberty.subset(case("base_nw"), ["sg13g2_nand2_1", "sg13g2_inv_1"])
    assert liberty.cell_names(kept) == ["sg13g2_inv_1", "sg13g2_nand2_1"]


@pytest.mark.parametrize("cells, message", [
    (["sg13g2_nand2_1", "sg13g2_nor4_2"], "no cell sg13g2_nor4_2"),
    (["sg13g2_inv_1", "sg13g2_inv_1"], "cells given twice: sg13g2_inv_1"),
    ([], "no cells to keep"),
])
def test_subset_refusals(cells, message):
    with pytest.raises(LibertyError, match=message):
        liberty.subset(case("base_nw"), cells)


def test_subset_keeps_the_comments_of_what_it_keeps():
    assert [body for _, body in liberty.comments(liberty.subset(case("base_nw"), ["sg13g2_inv_1"]))] == [
        "design-rule default of the base corner"]
    assert liberty.comments(liberty.subset(case("base_nw"), ["sg13g2_nand2_1"])) == liberty.comments(case("base_nw"))


def test_subset_of_a_sram_library_keeps_its_units_comment():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = (Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_sram" / "lib"
            / "RM_IHPSG13_1P_1024x64_c2_bm_bist_typ_1p20V_25C.lib")
    library = liberty.read(path)
    kept = liberty.subset(library, liberty.cell_names(library))
    assert liberty.comments(kept) == liberty.comments(library)
    assert any("implicit units overview" in body for _, body in liberty.comments(kept))
    round_trip(kept)


# merge: units

@pytest.mark.parametrize("base, view, expected", [
    ("base_nw", "view_pw", ("0.13825", {"A&B": "0.2386", "!A&B": "0.0379"})),
    ("base_pw", "view_nw", ("138.25", {"A&B": "238.6", "!A&B": "37.9"})),
    ("base_nw", "view_nw", ("0.13825", {"A&B": "0.2386", "!A&B": "0.0379"})),
    ("base_pw", "view_pw", ("138.25", {"A&B": "238.6", "!A&B": "37.9"})),
])
def test_merge_converts_leakage_exactly(base, view, expected):
    merged = liberty.merge(case(base), case(view))
    assert leakage_values(merged) == expected
    assert merged.value("leakage_power_unit") == case(base).value("leakage_power_unit")
    round_trip(merged)


@pytest.mark.parametrize("text, lexeme", [
    ("0.037900", "0.0379"), ("37900", "37900"), ("0", "0"), ("-0.5", "-0.5"),
    ("1.5E-9", "0.0000000015"), ("1.5E-10", "1.5e-10"),
    ("1.25E+14", "125000000000000"), ("1.25E+15", "1.25e+15"),
])
def test_decimal_lexeme_at_both_ends(text, lexeme):
    assert liberty.decimal_lexeme(Decimal(text)) == lexeme
    assert Decimal(lexeme) == Decimal(text)


def test_merge_keeps_a_lexeme_in_the_same_unit():
    view = liberty.edit(case("view_pw"), "cell(sg13g2_nand2_1)/cell_leakage_power", "138.250")
    assert leakage_values(liberty.merge(case("base_pw"), view))[0] == "138.250"


def test_merge_by_ten_picowatt():
    view = liberty.edit(case("view_pw"), "leakage_power_unit", '"10pW"')
    assert leakage_values(liberty.merge(case("base_nw"), view))[1]["!A&B"] == "0.379"


@pytest.mark.parametrize("which", ["base", "view"])
@pytest.mark.parametrize("unit", ['"1xW"', '"1nJ"', '"nW"', "1"])
def test_merge_refuses_a_garbled_unit(which, unit):
    libraries = {"base": case("base_nw"), "view": case("view_pw")}
    libraries[which].set("leakage_power_unit", unit)
    with pytest.raises(LibertyError, match=f"{which}_.w.lib:.*leakage_power_unit .* is not a unit of W"):
        liberty.merge(libraries["base"], libraries["view"])


def test_merge_refuses_a_missing_unit():
    view = liberty.edit(case("view_pw"), "leakage_power_unit")
    with pytest.raises(LibertyError, match="view_pw.lib.*has no leakage_power_unit"):
        liberty.merge(case("base_nw"), view)


@pytest.mark.parametrize("value", ["0.2x", "nan", "1_0", '"-"'])
def test_merge_refuses_a_garbled_value(value):
    view = case("view_pw")
    view.group("cell", "sg13g2_nand2_1").set("cell_leakage_power", value)
    with pytest.raises(LibertyError, match=f"view_pw.lib:.*cell_leakage_power .* is not a number"):
        liberty.merge(case("base_nw"), view)


# merge: what is kept and added

def test_merge_keeps_everything_else_in_place():
    base = case("base_nw")
    merged = liberty.merge(base, case("view_pw"))

    def rest(library, cell):
        return [liberty.data(child) for child in library.group("cell", cell).children
                if child.name not in ("leakage_power", "cell_leakage_power", "pg_pin",
                                      "related_power_pin", "related_ground_pin")
                and child.name != "pin"]

    assert rest(merged, "sg13g2_nand2_1") == rest(base, "sg13g2_nand2_1")
    assert liberty.data(merged.group("cell", "sg13g2_inv_1")) == liberty.data(base.group("cell", "sg13g2_inv_1"))
    for name in ("Y", "A", "B"):
        pin = [child for child in merged.group("cell", "sg13g2_nand2_1").group("pin", name).children
               if child.name not in ("related_power_pin", "related_ground_pin")]
        assert [liberty.data(child) for child in pin] == [
            liberty.data(child) for child in base.group("cell", "sg13g2_nand2_1").group("pin", name).children]
    assert merged.args == base.args and merged.leading_comment == base.leading_comment


def test_merge_keeps_the_comments_of_base_and_view():
    merged = liberty.merge(case("base_nw"), case("view_pw"))
    assert liberty.comments(merged) == (
        ("library(case_base_nw)/default_max_transition", "design-rule default of the base corner"),
        ("library(case_base_nw)/cell(sg13g2_nand2_1)/leakage_power()", "input A low"),
        ("library(case_base_nw)/cell(sg13g2_nand2_1)/pin(Y)/timing()", "arc of the base corner"),
        ("library(case_base_nw)/cell(sg13g2_nand2_1)/pin(B)", "second input"),
    )
    round_trip(merged)


def test_merge_adds_pg_pins_and_voltage_maps():
    merged = liberty.merge(case("base_nw"), case("view_pw"))
    cell = merged.group("cell", "sg13g2_nand2_1")
    names = [child.name for child in cell.children]
    assert names[:7] == ["area", "cell_footprint", "pg_pin", "pg_pin", "cell_leakage_power",
                         "leakage_power", "leakage_power"]
    assert cell.group("pin", "A").value("related_power_pin") == "VDD"
    assert cell.group("pin", "Y").value("related_ground_pin") == "VSS"
    assert all(state.value("related_pg_pin") == "VDD" for state in cell.groups("leakage_power"))
    assert liberty.voltage_maps(merged) == {"VDD": "1.2", "VSS": "0"}
    after = [child.name for child in merged.children].index("nom_voltage") + 1
    assert [child.name for child in merged.children][after:after + 2] == ["voltage_map", "voltage_map"]
    assert merged.group("cell", "sg13g2_inv_1").groups("pg_pin") == []


def test_merge_keeps_the_base_pg_pins_and_voltage_maps():
    base = liberty.merge(case("base_nw"), case("view_pw"))
    again = liberty.merge(base, case("view_pw"))
    assert liberty.data(again) == liberty.data(base)


def test_merge_refuses_a_related_pg_pin_that_names_no_pg_pin():
    view = liberty.parse(liberty.write(case("view_pw")).replace("related_pg_pin : VDD", "related_pg_pin : VPWR"),
                         "view_vpwr.lib")
    with pytest.raises(LibertyError, match="view_vpwr.lib:.*related_pg_pin VPWR names no pg_pin"):
        liberty.merge(case("base_nw"), view)


def test_merge_refuses_a_view_cell_without_cell_leakage_power():
    view = liberty.edit(case("view_pw"), "cell(sg13g2_nand2_1)/cell_leakage_power")
    with pytest.raises(LibertyError, match="view_pw.lib:.*sg13g2_nand2_1 has no cell_leakage_power to merge"):
        liberty.merge(case("base_nw"), view)


def test_merge_refuses_a_leakage_group_without_a_value():
    text = liberty.write(case("view_pw")).replace("      value : 37.9;\n", "")
    with pytest.raises(LibertyError, match="view_novalue.lib:.*leakage_power group without a value"):
        liberty.merge(case("base_nw"), liberty.parse(text, "view_novalue.lib"))


# merge: one corner only

@pytest.mark.parametrize("path, value, attribute", [
    ("nom_temperature", "150", "nom_temperature"),
    ("nom_voltage", "1.5", "nom_voltage"),
    ("nom_process", "2", "nom_process"),
    ("operating_conditions(case_view_point)/temperature", "150", "operating_conditions temperature"),
    ("operating_conditions(case_view_point)/voltage", "1.35", "operating_conditions voltage"),
])
def test_merge_refuses_another_corner_in_both_orders(path, value, attribute):
    base = liberty.merge(case("base_nw"), case("view_pw"))
    view = liberty.edit(case("view_pw"), path, value)
    name = path.split("/")[-1]
    original = (liberty.operating_conditions(base) if "/" in path else base).attribute(name).value
    assert original != value

    with pytest.raises(LibertyError) as forward:
        liberty.merge(base, view)
    assert str(forward.value) == f"{attribute} differs: {original} in {base.source}, {value} in {view.source}"

    with pytest.raises(LibertyError) as backward:
        liberty.merge(view, base)
    assert str(backward.value) == f"{attribute} differs: {value} in {view.source}, {original} in {base.source}"


def test_merge_refuses_an_absent_nominal_value():
    view = liberty.edit(case("view_pw"), "nom_temperature")
    with pytest.raises(LibertyError, match="nom_temperature differs: 25 in .*base_nw.lib, absent in .*view_pw.lib"):
        liberty.merge(case("base_nw"), view)


def test_merge_refuses_another_voltage_map():
    base = liberty.merge(case("base_nw"), case("view_pw"))
    text = liberty.write(case("view_pw")).replace("voltage_map (VDD, 1.2)", "voltage_map (VDD, 1.5)")
    view = liberty.parse(text, "view_map.lib")
    with pytest.raises(LibertyError, match=r"voltage_map VDD differs: 1.2 in .*, 1.5 in view_map.lib"):
        liberty.merge(base, view)
    with pytest.raises(LibertyError, match=r"voltage_map VDD differs: 1.5 in view_map.lib, 1.2 in "):
        liberty.merge(view, base)


def test_merge_refuses_a_cell_that_the_base_lacks():
    base = liberty.subset(case("base_nw"), ["sg13g2_inv_1"])
    with pytest.raises(LibertyError, match="cell sg13g2_nand2_1 is not in .*base_nw.lib"):
        liberty.merge(base, case("view_pw"))


def test_merge_of_a_kit_library_and_a_view_of_its_corner(kit):
    base = liberty.read(kit_typical())
    view = liberty.read(ROOT / "lib" / "jigstack_sg13g2_typ_1p20V_25C.lib")
    merged = liberty.merge(base, view)
    assert liberty.cell_names(merged) == liberty.cell_names(base)
    for cell in liberty.cell_names(view):
        assert leakage_values(merged, cell) == leakage_values(view, cell)
    round_trip(merged)


def test_kit_library_and_a_view_at_150c_do_not_merge():
    base = liberty.read(kit_typical())
    view = liberty.read(ROOT / "lib" / "jigstack_sg13g2_typ_1p20V_150C.lib")
    with pytest.raises(LibertyError, match="nom_temperature differs: 25 in .*, 150 in "):
        liberty.merge(base, view)


# edit

def test_edit_sets_adds_and_removes():
    base = case("base_nw")
    path = "cell(sg13g2_nand2_1)/pin(A)/capacitance"
    assert liberty.edit(base, path, "0.0042").group("cell", "sg13g2_nand2_1").group("pin", "A").value(
        "capacitance") == "0.0042"
    added = liberty.edit(base, "cell(sg13g2_inv_1)/pin(Y)/max_fanout", "8", add=True)
    pin = added.group("cell", "sg13g2_inv_1").group("pin", "Y")
    assert [child.name for child in pin.children][-1] == "max_fanout"
    removed = liberty.edit(base, path)
    assert removed.group("cell", "sg13g2_nand2_1").group("pin", "A").attribute("capacitance") is None
    assert base.group("cell", "sg13g2_nand2_1").group("pin", "A").value("capacitance") == "0.003"
    round_trip(removed)


def test_edit_reaches_a_group_without_arguments():
    edited = liberty.edit(case("base_nw"), "cell(sg13g2_nand2_1)/pin(Y)/internal_power/related_pin", '"B"')
    group = edited.group("cell", "sg13g2_nand2_1").group("pin", "Y").group("internal_power")
    assert group.value("related_pin") == "B"


@pytest.mark.parametrize("path, value, message", [
    ("cell(sg13g2_nor4_2)/area", "1", "names nothing: no cell\\(sg13g2_nor4_2\\)"),
    ("cell(sg13g2_nand2_1)/pin(C)/capacitance", "1", "names nothing: no pin\\(C\\)"),
    ("cell(sg13g2_inv_1)/pin(A)/max_transition", None, "names nothing: no attribute max_transition"),
    ("cell(sg13g2_nand2_1)/leakage_power/value", "1", "is ambiguous: 2 groups leakage_power"),
    ("cell(sg13g2_nand2_1)/pin(A)", "1", "ends in a group"),
    ("cell(sg13g2_nand2_1)/pin(A)/rise_capacitance_range", "1", "names a ComplexAttribute"),
    ("cell(sg13g2_nand2_1)/pin(Y)/timing", "1", "names a Group"),
    ("cell(sg13g2_nand2_1)/pin(A/capacitance", "1", "is not a step"),
    ("cell(sg13g2_nand2_1)/area", "7 2", "is not a Liberty value"),
    ("cell(sg13g2_nand2_1)/area", "(7", "is not a Liberty value"),
])
def test_edit_refusals(path, value, message):
    with pytest.raises(LibertyError, match=message):
        liberty.edit(case("base_nw"), path, value)


@pytest.mark.parametrize("path, value, kind, old, old_kind", [
    ("nom_temperature", "hot", "bare word", "25", "number"),
    ("delay_model", "3", "number", "table_lookup", "bare word"),
    ("nom_temperature", '"25"', "quoted string", "25", "number"),
    ("comment", "7", "number", '"base case"', "quoted string"),
    ("delay_model", '"table_lookup"', "quoted string", "table_lookup", "bare word"),
    ("comment", "base", "bare word", '"base case"', "quoted string"),
    ("cell(sg13g2_inv_1)/pin(Y)/function", "!A", "bare word", '"!A"', "quoted string"),
])
def test_edit_refuses_another_kind_of_value(path, value, kind, old, old_kind):
    with pytest.raises(LibertyError) as refused:
        liberty.edit(case("base_nw"), path, value)
    assert str(refused.value) == f"path {path!r}: {value} is a {kind}, but the old value {old} is a {old_kind}"


@pytest.mark.parametrize("path, value", [
    ("nom_temperature", "-40"), ("nom_temperature", "+1.5e2"), ("nom_voltage", ".9"),
    ("delay_model", "piecewise_cmos"), ("comment", '"other case"'), ("voltage_unit", '"1mV"'),
    ("cell(sg13g2_inv_1)/pin(Y)/direction", "input"),
])
def test_edit_takes_a_value_of_the_same_kind(path, value):
    edited = liberty.edit(case("base_nw"), path, value)
    *groups, name = path.split("/")
    target = edited.group("cell", "sg13g2_inv_1").group("pin", "Y") if groups else edited
    assert target.attribute(name).value == value


@pytest.mark.parametrize("path, value, add", [
    ("cell(sg13g2_nand2_1)/pin(A)/capacitance", "0.0042pf", False),
    ("nom_voltage", "1.2V", False),
    ("delay_model", "3ns", False),
    ("comment", "1e-3s", False),
    ("cell(sg13g2_inv_1)/pin(A)/rise_capacitance", "4.2fF", True),
])
def test_edit_refuses_a_unit_suffix_whatever_the_old_value(path, value, add):
    with pytest.raises(LibertyError, match=f"{value} is a number with a unit suffix"):
        liberty.edit(case("base_nw"), path, value, add)


@pytest.mark.parametrize("path, add", [
    ("cell(sg13g2_inv_1)/area", False), ("cell(sg13g2_inv_1)/pin(A)/capacitance", False),
    ("cell(sg13g2_inv_1)/pin(Y)/max_capacitance", False), ("default_input_pin_cap", False),
    ("cell(sg13g2_inv_1)/pin(A)/fall_capacitance", True), ("default_wire_load_area", True),
])
def test_area_and_capacitance_take_zero_but_not_less(path, add):
    name = path.split("/")[-1]
    for value in ("-0", "0", "-0.0e3", "1e-9"):
        liberty.edit(case("base_nw"), path, value, add)
    for value in ("-1e-9", "-1"):
        with pytest.raises(LibertyError) as refused:
            liberty.edit(case("base_nw"), path, value, add)
        assert str(refused.value) == f"path {path!r}: {name} {value} is negative"


@pytest.mark.parametrize("path, value, kind", [
    ("cell(sg13g2_inv_1)/pin(A)/rise_capacitance", "abc", "bare word"),
    ("cell(sg13g2_inv_1)/pin(A)/rise_capacitance", '"0.003"', "quoted string"),
    ("default_output_pin_cap", "zero", "bare word"),
])
def test_new_area_or_capacitance_takes_only_a_number(path, value, kind):
    with pytest.raises(LibertyError, match=f"{path.split('/')[-1]} takes a number, not the {kind} {value}"):
        liberty.edit(case("base_nw"), path, value, add=True)


@pytest.mark.parametrize("name, value, add", [("cell_footprint", '"inv"', True), ("cell_footprint", "inv", True),
                                              ("dont_use", "true", True), ("cell_leakage_power", "-0.1", False)])
def test_new_attribute_takes_any_kind(name, value, add):
    edited = liberty.edit(case("base_nw"), f"cell(sg13g2_inv_1)/{name}", value, add)
    assert edited.group("cell", "sg13g2_inv_1").attribute(name).value == value


def test_edit_refuses_add_with_remove():
    with pytest.raises(LibertyError, match="an attribute is added with a value, not removed"):
        liberty.edit(case("base_nw"), "cell(sg13g2_inv_1)/area", None, add=True)


@pytest.mark.parametrize("path, add, message", [
    ("cell(sg13g2_inv_1)/pin(A)/capacitanse", False,
     "path 'cell(sg13g2_inv_1)/pin(A)/capacitanse' names nothing: no attribute capacitanse in pin (A); "
     "give --add to add it"),
    ("cell(sg13g2_inv_1)/pin(A)/capacitance", True,
     "path 'cell(sg13g2_inv_1)/pin(A)/capacitance' names an attribute that exists; set it without --add"),
])
def test_edit_sets_only_what_exists_and_adds_only_what_does_not(path, add, message):
    with pytest.raises(LibertyError) as refused:
        liberty.edit(case("base_nw"), path, "0.004", add)
    assert str(refused.value) == message
    edited = liberty.edit(case("base_nw"), path, "0.004", not add)
    assert edited.group("cell", "sg13g2_inv_1").group("pin", "A").value(path.split("/")[-1]) == "0.004"


@pytest.mark.parametrize("path, value", [
    ("cell(sg13g2_inv_1)/area", "1e999"), ("cell(sg13g2_inv_1)/area", "1.8e308"),
    ("cell(sg13g2_inv_1)/area", "inf"), ("cell(sg13g2_inv_1)/area", "-inf"), ("cell(sg13g2_inv_1)/area", "+INF"),
    ("cell(sg13g2_inv_1)/area", "nan"), ("cell(sg13g2_inv_1)/area", "Infinity"),
    ("nom_voltage", "-1E+999"), ("nom_voltage", '"1e999"'), ("delay_model", "NaN"),
])
def test_edit_refuses_a_number_that_is_not_finite(path, value):
    with pytest.raises(LibertyError) as refused:
        liberty.edit(case("base_nw"), path, value)
    assert str(refused.value) == f"path {path!r}: {value} is not a finite number"
    with pytest.raises(LibertyError, match=" is not a finite number$"):
        liberty.edit(case("base_nw"), "cell(sg13g2_inv_1)/dont_touch", value, add=True)


@pytest.mark.parametrize("value", ["1.7976931348623157e308", "-1.7976931348623157e+308", "1e-999"])
def test_edit_takes_the_largest_and_smallest_numbers(value):
    edited = liberty.edit(case("base_nw"), "nom_voltage", value)
    assert edited.value("nom_voltage") == value


# text kept by the edits

def changed_lines(before, after):
    return [line for line in difflib.unified_diff(before.splitlines(), after.splitlines(), lineterm="", n=0)
            if line[:1] in "+-" and not line.startswith(("+++", "---"))]


def test_one_attribute_edit_of_the_kit_library_changes_one_line(tmp_path, capsys):
    out = tmp_path / "edited.lib"
    status, output = run(["edit", str(kit_typical()), "cell(sg13g2_inv_8)/pin(A)/capacitance", "0.0042",
                          "-o", str(out)], capsys)
    assert status == 0, output
    assert changed_lines(kit_typical().read_text(), out.read_text()) == [
        "-      capacitance : 0.0224507;", "+      capacitance : 0.0042;"]


@pytest.mark.parametrize("path, value, add, lines", [
    ("cell(sg13g2_inv_8)/area", "18.5", False, ["-    area : 18.144;", "+    area : 18.5;"]),
    ("cell(sg13g2_inv_8)/pin(A)/max_transition", None, False, ["-      max_transition : 2.5074;"]),
    ("cell(sg13g2_inv_8)/dont_use", "true", True, ["+    dont_use : true;"]),
    ("cell(sg13g2_inv_8)/pin(A)/function", '"A"', True, ["+      function : \"A\";"]),
])
def test_set_remove_and_add_of_the_kit_library_change_one_line(path, value, add, lines):
    text = kit_typical().read_text()
    edited = liberty.write(liberty.edit(liberty.parse(text, KIT_TYPICAL), path, value, add))
    assert changed_lines(text, edited) == lines


def test_misspelt_attribute_fails_without_add_and_is_added_with_it(tmp_path, capsys):
    out = tmp_path / "edited.lib"
    path = "cell(sg13g2_inv_8)/pin(A)/capacitanse"
    status, output = run(["edit", str(kit_typical()), path, "0.004", "-o", str(out)], capsys)
    assert status == 1
    assert (f"jigstack edit: path {path!r} names nothing: no attribute capacitanse in pin (A); "
            f"give --add to add it") in output
    assert not out.exists()

    status, output = run(["edit", str(kit_typical()), path, "0.004", "--add", "-o", str(out)], capsys)
    assert status == 0, output
    pin = liberty.read(out).group("cell", "sg13g2_inv_8").group("pin", "A")
    assert pin.value("capacitanse") == "0.004" and pin.value("capacitance") == "0.0224507"


@pytest.mark.parametrize("argv, message", [
    (["cell(sg13g2_inv_8)/area", "18.5", "--add"],
     "path 'cell(sg13g2_inv_8)/area' names an attribute that exists; set it without --add"),
    (["cell(sg13g2_inv_8)/area", "--remove", "--add"], "give --add with a VALUE, not with --remove"),
    (["cell(sg13g2_inv_8)/area", "--", "1e999"], "path 'cell(sg13g2_inv_8)/area': 1e999 is not a finite number"),
    (["cell(sg13g2_inv_8)/area", "--", "inf"], "path 'cell(sg13g2_inv_8)/area': inf is not a finite number"),
    (["cell(sg13g2_inv_8)/area", "--", "-inf"], "path 'cell(sg13g2_inv_8)/area': -inf is not a finite number"),
    (["cell(sg13g2_inv_8)/area", "--", "nan"], "path 'cell(sg13g2_inv_8)/area': nan is not a finite number"),
    (["cell(sg13g2_inv_8)/dont_use", "Infinity", "--add"],
     "path 'cell(sg13g2_inv_8)/dont_use': Infinity is not a finite number"),
])
def test_edit_command_refusals(argv, message, tmp_path, capsys):
    out = tmp_path / "edited.lib"
    status, output = run(["edit", "-o", str(out), str(kit_typical()), *argv], capsys)
    assert status == 1
    assert f"jigstack edit: {message}" in output
    assert not out.exists()


def test_subset_of_the_kit_library_only_removes_lines():
    text = kit_typical().read_text()
    kept = liberty.write(liberty.subset(liberty.parse(text, KIT_TYPICAL), ["sg13g2_inv_8", "sg13g2_nand2_1"]))
    lines = changed_lines(text, kept)
    assert lines and all(line.startswith("-") for line in lines)
    assert liberty.cell_names(liberty.parse(kept)) == ["sg13g2_inv_8", "sg13g2_nand2_1"]


# lines of the leakage and supplies that a merge or rescale puts in or takes out
LEAKAGE_LINE = re.compile(r"[+-] *(?:cell_leakage_power :|leakage_power \(\) \{|value :|when :|related_pg_pin :|"
                          r"related_power_pin :|related_ground_pin :|pg_pin \(|voltage_name :|pg_type :|"
                          r"voltage_map \(|\})")


def test_merge_into_the_kit_library_changes_only_leakage_and_supplies():
    text = kit_typical().read_text()
    view = liberty.read(ROOT / "lib" / "jigstack_sg13g2_typ_1p20V_25C.lib")
    merged = liberty.write(liberty.merge(liberty.parse(text, KIT_TYPICAL), view))
    lines = changed_lines(text, merged)
    assert [line for line in lines if not LEAKAGE_LINE.match(line)] == []
    assert "+    leakage_power () {" in lines and "+    cell_leakage_power : 484.375;" in lines
    assert "-    cell_leakage_power : 503.803;" in lines


def test_rescale_keeps_the_text_of_the_base_header_and_cells(rescaled):
    text = kit_typical().read_text()
    written = liberty.write(rescaled)
    assert "\n  capacitive_load_unit (1,pf);\n" in text and "\n  capacitive_load_unit (1,pf);\n" in written
    for name in liberty.cell_names(rescaled):
        start = text.index(f"\n  cell ({name}) {{")
        end = text.index("\n  cell (", start + 1)
        kept = written.index(f"\n  cell ({name}) {{")
        lines = changed_lines(text[start:end], written[kept:written.index("\n  }", kept) + 4])
        assert [line for line in lines if line.startswith("+") and not LEAKAGE_LINE.match(line)] == [], name


# view at any point

@pytest.mark.parametrize("process, vdd, temp, name", [
    ("tt", 1.35, 85, "typ_1p35V_85C"),
    ("tt", 1.2, 150, "typ_1p20V_150C"),
    ("ff", 1.32, -40, "fast_1p32V_m40C"),
    ("ss", 1.08, 125, "slow_1p08V_125C"),
    ("tt", 1.275, 27.5, "typ_1p275V_27p5C"),
])
def test_point_names_follow_the_kit(process, vdd, temp, name):
    assert library.point_name(process, vdd, temp) == name


def test_point_names_match_the_locked_corners():
    for corner in spec.corners(ROOT / spec.CORNER_FILE):
        assert library.point_name(corner.process, corner.vdd, corner.temp) == corner.name


@pytest.mark.parametrize("process, vdd, temp", [("sf", 1.2, 25), ("tt", 0, 25), ("tt", -1.2, 25),
                                                ("tt", float("nan"), 25)])
def test_bad_point_names_fail(process, vdd, temp):
    with pytest.raises(library.LibraryError):
        library.point_name(process, vdd, temp)


def test_covered_supplies(models):
    assert edit.covered_supplies(models) == (0.01, 1.65)


def grid_models(vds, vsb, term_voltage):
    grid = {"vds": vds, "vsb": vsb, "term_voltage": term_voltage}
    return device.ModelSet("tt", {}, {"grid": {name: value for name, value in grid.items() if value is not None}})


@pytest.mark.parametrize("vds, vsb, term, top", [
    ([0.01, 1.8], [0.0, 1.65], [0.0, 1.8], 1.65),
    ([0.01, 1.5], [0.0, 1.65], [0.0, 1.8], 1.5),
    ([0.01, 1.8], [0.0, 1.8], [0.0, 1.6], 1.6),
    ([0.02, 1.8], [0.0, 1.7], [0.0, 1.75], 1.7),
])
def test_covered_supply_is_the_lowest_top_in_any_order(vds, vsb, term, top):
    assert edit.covered_supplies(grid_models(vds, vsb, term)) == (vds[0], top)


@pytest.mark.parametrize("vds, vsb, term", [
    (None, [0.0, 1.65], [0.0, 1.8]), ([], [0.0, 1.65], [0.0, 1.8]), ([0.01, "1.8"], [0.0, 1.65], [0.0, 1.8]),
    ([0.01, 1.8], [0.0, float("nan")], [0.0, 1.8]), ([0.01, 1.8], [0.0, 1.65], [True]),
])
def test_garbled_grid_fails(vds, vsb, term):
    with pytest.raises(EditError, match="the tt model file has no readable grid"):
        edit.covered_supplies(grid_models(vds, vsb, term))


@pytest.mark.parametrize("process, vdd, temp, message", [
    ("tt", 1.51, 85, "1.51 V is outside 1.2 V to 1.5 V, the supplies that the tt playback covers "
                     r"\(1.2 V to 1.5 V and -40 C to 150 C\)"),
    ("tt", 1.19, 85, "1.19 V is outside 1.2 V to 1.5 V"),
    ("tt", 0.01, 85, "0.01 V is outside 1.2 V to 1.5 V"),
    ("tt", 1.2, 150.5, "150.5 C is outside -40 C to 150 C, the temperatures that the tt playback covers"),
    ("tt", 1.2, -40.5, "-40.5 C is outside -40 C to 150 C"),
    ("tt", 1.2, 175, "175 C is outside -40 C to 150 C, the temperatures that the tt playback covers"),
    ("ss", 1.65, 150, "1.65 V is outside 1.08 V to 1.35 V, the supplies that the ss playback covers"),
    ("ss", 1.07, 25, "1.07 V is outside 1.08 V to 1.35 V"),
    ("ff", 1.31, 25, "1.31 V is outside 1.32 V to 1.65 V, the supplies that the ff playback covers"),
    ("ff", 1.66, 25, "1.66 V is outside 1.32 V to 1.65 V"),
])
def test_point_beyond_the_playback_fails(models, process, vdd, temp, message):
    with pytest.raises(EditError, match=message):
        edit.check_point(process, vdd, temp, models, "models/sg13g2_lv_tt.json")


@pytest.mark.parametrize("process, vdd, temp", [
    ("tt", 1.2, -40), ("tt", 1.5, 150), ("tt", 1.35, 85), ("ss", 1.08, 150), ("ss", 1.35, -40),
    ("ff", 1.32, -40), ("ff", 1.65, 150),
])
def test_point_at_the_ends_passes(models, process, vdd, temp):
    edit.check_point(process, vdd, temp, models, "models/sg13g2_lv_tt.json")


def test_point_inside_the_playback_beyond_the_sweeps_fails():
    with pytest.raises(EditError, match="1.45 V is outside 0.01 V to 1.4 V, the supplies whose terminal voltages"):
        edit.check_point("tt", 1.45, 25, grid_models([0.01, 1.4], [0.0, 1.65], [0.0, 1.8]), "a.json")


def test_cells_that_a_pending_row_leaves_out_are_refused(models, kit):
    rows = pending.read(LEFT_OUT)
    with pytest.raises(EditError, match="sg13g2_nor2_2 is left out at tt by signoff/pending: playback miss at tt"):
        edit.chosen_cells(["sg13g2_inv_8", "sg13g2_nor2_2"], models, kit, rows)


def test_a_cell_left_out_at_another_process_is_taken(kit):
    rows = pending.read(LEFT_OUT)
    ff = device.load("ff", ROOT / "models")
    assert "sg13g2_nor2_2" in edit.chosen_cells(None, ff, kit, rows)
    assert edit.chosen_cells(["sg13g2_nor2_2"], ff, kit, rows) == ["sg13g2_nor2_2"]


@pytest.mark.parametrize("cell", ["sg13g2_inv_1", "sg13g2_nor2_1", "sg13g2_a22oi_1", "sg13g2_dfrbp_1"])
def test_a_cell_that_the_playback_does_not_check_is_refused(models, kit, cell):
    with pytest.raises(EditError, match=f"{cell} is not played back; the playback checks sg13g2_inv_8, "):
        edit.chosen_cells(["sg13g2_inv_8", cell], models, kit, [])


def test_a_cell_with_no_fitted_geometry_is_refused(models, kit):
    without = device.ModelSet("tt", {key: value for key, value in models.devices.items() if "pmos" not in key},
                              models.document)
    with pytest.raises(EditError, match="sg13g2_inv_8 is not covered by the model: no fitted model for sg13_lv_pmos"):
        edit.chosen_cells(["sg13g2_inv_8"], without, kit, [])


def test_an_unknown_cell_is_refused(models, kit):
    with pytest.raises(EditError, match="sg13g2_nokit_1"):
        edit.chosen_cells(["sg13g2_nokit_1"], models, kit, [])


def test_default_cells_are_the_written_cells_less_the_left_out(models, kit):
    rows = pending.read(LEFT_OUT)
    chosen = edit.chosen_cells(None, models, kit, rows)
    assert chosen == [cell for cell in spec.written_cells(ROOT / spec.SIGNOFF)
                      if cell != "sg13g2_nor2_2"]


@pytest.fixture(scope="module")
def point_view(kit):
    view, unsolved = edit.leakage_view("tt", 1.35, 85, ["sg13g2_nand2_1", "sg13g2_inv_8"], "jigstack view", kit=kit)
    assert unsolved == {}
    return view


def test_view_at_an_unfitted_point(point_view):
    assert point_view.args == ["jigstack_sg13g2_typ_1p35V_85C"]
    assert point_view.value("nom_voltage") == "1.35" and point_view.value("nom_temperature") == "85"
    assert "extrapolation" not in point_view.value("comment")
    assert library.corner_of(point_view) == spec.Corner("typ_1p35V_85C", "tt", 1.35, 85.0)
    round_trip(point_view)


def test_corner_of_refuses_a_header_that_disagrees(point_view):
    edited = liberty.edit(point_view, "nom_temperature", "25")
    with pytest.raises(library.LibraryError, match="states nom_voltage 1.35 and nom_temperature 25"):
        library.corner_of(edited)
    renamed = liberty.Library("library", ["sg13g2_stdcell_typ_1p20V_25C"], point_view.children)
    with pytest.raises(library.LibraryError, match="is not named jigstack_sg13g2_PROCESS_VDDV_TEMPC"):
        library.corner_of(renamed)


# one batch per point

class Batches(list):
    # every batch that the stack solver is given, with its results
    def __call__(self, cells):
        found = self.solve(cells)
        self.append({case.name: result for entry, results in zip(cells, found)
                     for case, result in zip(entry.cases, results)})
        return found


@pytest.fixture
def batches(monkeypatch):
    recorder = Batches()
    recorder.solve = stacks.solve_batch
    monkeypatch.setattr(stacks, "solve_batch", recorder)
    return recorder


def slowest_row(found):
    counts = sorted((solution.iterations, name) for name, solution in found.items())
    assert counts[-2][0] < counts[-1][0]
    return counts[-1]


def test_a_one_point_view_solves_every_cell_in_one_batch(kit, batches):
    view, unsolved = edit.leakage_view("tt", 1.2, 85, None, "jigstack view", kit=kit)

    assert unsolved == {}
    assert len(batches) == 1
    cells = liberty.cell_names(view)
    assert cells == edit.chosen_cells(None, device.load("tt"), kit, pending.read()) and len(cells) == 8
    assert {name.split()[0] for name in batches[0]} == set(cells)
    assert len(batches[0]) == sum(len(library.cell_states(view, cell)) for cell in cells)


def test_a_one_point_view_leaves_out_the_cell_of_a_row_past_its_iteration_count(kit, batches, monkeypatch):
    edit.leakage_view("tt", 1.2, 85, None, "jigstack view", kit=kit)
    slowest, name = slowest_row(batches[0])
    cell, when = name.split()[:2]
    monkeypatch.setattr(stacks, "MAX_ITERATIONS", slowest - 1)

    view, unsolved = edit.leakage_view("tt", 1.2, 85, None, "jigstack view", kit=kit)

    assert len(batches) == 2
    assert unsolved == {cell: f"no stack solution for {when} at tt 1.2 V 85 C (no solution in {slowest - 1} "
                              f"iterations)"}
    assert cell not in liberty.cell_names(view) and len(liberty.cell_names(view)) == 7
    assert str(batches[1].pop(name)) == f"{name}: no solution in {slowest - 1} iterations"
    del batches[0][name]
    assert batches[1] == batches[0]


def test_a_view_without_a_solved_cell_fails(kit, monkeypatch):
    monkeypatch.setattr(stacks, "MAX_ITERATIONS", 1)
    with pytest.raises(EditError, match=r"^no cell has a stack solution in every state: sg13g2_inv_8 no stack "
                                        r"solution for A&!Y at tt 1\.2 V 85 C \(no solution in 1 iterations\)"):
        edit.leakage_view("tt", 1.2, 85, ["sg13g2_inv_8"], "jigstack view", kit=kit)


def test_view_and_rescale_name_an_unsolved_cell_with_its_state_and_point(tmp_path, capsys, kit, monkeypatch):
    cells = ["sg13g2_nand3_1", "sg13g2_inv_8"]
    found = leakage.solve_cells(cells, "tt", [[(1.2, 85.0)]] * 2, device.load("tt"), kit)
    slowest, name = slowest_row({f"{cell} {when}": solution
                                 for cell, solved in zip(cells, found) for when, solution in solved[0]})
    monkeypatch.setattr(stacks, "MAX_ITERATIONS", slowest - 1)
    cell, when = name.split()[:2]
    reason = f"no stack solution for {when} at tt 1.2 V 85 C (no solution in {slowest - 1} iterations)"

    out = tmp_path / "view.lib"
    status = cli.main(["view", "--process", "tt", "--vdd", "1.2", "--temp", "85", "--cells",
                       "sg13g2_nand3_1,sg13g2_inv_8", "-o", str(out)])
    captured = capsys.readouterr()
    assert status == 0, captured.err
    lines = ["left out of the view:", f"  {cell}: {reason}", "kept 1 of 2 cells"]
    assert captured.err.splitlines() == lines
    written = liberty.read(out)
    assert liberty.cell_names(written) == ["sg13g2_inv_8"]
    assert written.leading_comment.endswith("; do not edit */\n" + edit.dropped_comment(lines))

    out = tmp_path / "rescaled.lib"
    status = cli.main(["rescale", str(kit_typical()), "--vdd", "1.2", "--temp", "85", "--cells",
                       "sg13g2_nand3_1,sg13g2_inv_8", "-o", str(out)])
    captured = capsys.readouterr()
    assert status == 0, captured.err
    assert f"  {cell}: {reason}" in captured.err.splitlines()
    assert captured.err.splitlines()[-1] == "kept 1 of 84 cells"
    assert f"   {cell}: {reason}\n" in liberty.read(out).leading_comment


# rescale

@pytest.fixture(scope="module")
def rescaled(point_view):
    return edit.rescale(liberty.read(kit_typical()), point_view)


def test_rescale_drops_what_the_base_corner_characterised(rescaled):
    names = {child.name for _, child in every_node(rescaled)}
    assert not names & {"timing", "internal_power", "max_transition", "max_capacitance", "min_capacitance",
                        "rise_capacitance", "fall_capacitance", "default_max_transition"}
    assert not [child for parent, child in every_node(rescaled) if parent.name == "pin" and child.name == "capacitance"]


def test_rescale_drops_a_comment_with_its_node(point_view):
    base = liberty.edit(case("base_pw"), "nom_temperature", "85")
    view = liberty.subset(point_view, ["sg13g2_nand2_1"])
    assert [body for _, body in liberty.comments(edit.rescale(base, view))] == ["second input"]


def test_rescale_takes_the_view_header(rescaled, point_view):
    assert rescaled.args == point_view.args
    for name in ("nom_process", "nom_temperature", "nom_voltage", "default_operating_conditions", "comment"):
        assert rescaled.value(name) == point_view.value(name), name
    assert liberty.data(liberty.operating_conditions(rescaled)) == liberty.data(
        liberty.operating_conditions(point_view))
    assert len(rescaled.groups("operating_conditions")) == 1
    assert liberty.voltage_maps(rescaled) == {"VDD": "1.35", "VSS": "0"}
    assert rescaled.value("leakage_power_unit") == "1pW"


def test_rescale_keeps_the_base_cells_pins_functions_and_areas(rescaled, point_view):
    base = liberty.read(kit_typical())
    assert liberty.cell_names(rescaled) == ["sg13g2_inv_8", "sg13g2_nand2_1"]
    for name in liberty.cell_names(rescaled):
        cell, kit_cell = rescaled.group("cell", name), base.group("cell", name)
        assert cell.value("area") == kit_cell.value("area")
        assert cell.value("cell_footprint") == kit_cell.value("cell_footprint")
        for pin in kit_cell.groups("pin"):
            kept = cell.group("pin", pin.args[0])
            assert kept.value("direction") == pin.value("direction")
            assert kept.value("function", None) == pin.value("function", None)
        assert leakage_values(rescaled, name) == leakage_values(point_view, name)
    round_trip(rescaled)


def test_rescale_of_a_cell_that_the_base_lacks_fails(point_view):
    base = liberty.subset(liberty.read(kit_typical()), ["sg13g2_inv_8"])
    with pytest.raises(LibertyError, match="no cell sg13g2_nand2_1"):
        edit.rescale(base, point_view)


# cells that a rescale leaves out

def test_dropped_cells_are_named_with_their_reasons_in_order(models, kit):
    base = ["sg13g2_inv_8", "sg13g2_dfrbp_1", "sg13g2_inv_1", "sg13g2_nor2_2", "sg13g2_antennanp",
            "sg13g2_nand3_1"]
    rows = pending.read(LEFT_OUT)
    dropped = edit.dropped_cells(base, ["sg13g2_inv_8"], ["sg13g2_inv_8"], models, kit, rows, "tt")
    assert list(dropped) == ["sg13g2_antennanp", "sg13g2_dfrbp_1", "sg13g2_nor2_2", "sg13g2_inv_1",
                             "sg13g2_nand3_1"]
    assert dropped["sg13g2_antennanp"].startswith("not read from the kit netlist (")
    assert "not a MOS device line: 'XD1 " in dropped["sg13g2_antennanp"]
    assert dropped["sg13g2_dfrbp_1"].startswith("no fitted geometry (no fitted model for sg13_lv_")
    assert dropped["sg13g2_nor2_2"].startswith("left out by a pending row (playback miss at tt,")
    assert dropped["sg13g2_inv_1"] == "not characterised"
    assert dropped["sg13g2_nand3_1"] == "not named by --cells"


def test_an_unsolved_cell_ranks_below_a_pending_row_and_above_an_uncharacterised_cell(models, kit):
    base = ["sg13g2_inv_1", "sg13g2_nand3_1", "sg13g2_nor2_2", "sg13g2_inv_8"]
    unsolved = {"sg13g2_nand3_1": "no stack solution for !A&!B&!C at tt 1.2 V 85 C (no solution in 19 iterations)"}
    for order in (base, base[::-1]):
        dropped = edit.dropped_cells(order, ["sg13g2_inv_8"], None, models, kit, pending.read(LEFT_OUT), "tt",
                                     unsolved)
        assert list(dropped) == ["sg13g2_nor2_2", "sg13g2_nand3_1", "sg13g2_inv_1"]
        assert dropped["sg13g2_nand3_1"] == unsolved["sg13g2_nand3_1"]


@pytest.mark.parametrize("process, reason", [
    ("tt", "left out by a pending row (playback miss at tt,"),
    ("ss", "left out by a pending row (playback miss at ss,"),
    ("ff", "not named by --cells"),
])
def test_dropped_cells_follow_the_pending_rows_of_the_process(process, reason, kit):
    rows = pending.read(LEFT_OUT)
    models = device.load(process, ROOT / "models")
    dropped = edit.dropped_cells(["sg13g2_inv_8", "sg13g2_nor2_2"], ["sg13g2_inv_8"], ["sg13g2_inv_8"], models,
                                 kit, rows, process)
    assert dropped["sg13g2_nor2_2"].startswith(reason)


def listed(*cells):
    return [pending.Row(f"jigstack:liberty:{cell}/*/present", f"listed {cell}") for cell in cells]


@pytest.mark.parametrize("rows, reasons", [
    ([], ["no fitted geometry", "not characterised"]),
    (listed("sg13g2_inv_1"), ["no fitted geometry", "left out by a pending row (listed sg13g2_inv_1)"]),
    (listed("sg13g2_dfrbp_1"), ["no fitted geometry", "not characterised"]),
    (listed("sg13g2_dfrbp_1", "sg13g2_inv_1"),
     ["no fitted geometry", "left out by a pending row (listed sg13g2_inv_1)"]),
])
def test_dropped_cells_give_the_stronger_reason(rows, reasons, models, kit):
    for base in (["sg13g2_dfrbp_1", "sg13g2_inv_1"], ["sg13g2_inv_1", "sg13g2_dfrbp_1"]):
        dropped = edit.dropped_cells(base + ["sg13g2_inv_8"], ["sg13g2_inv_8"], None, models, kit, rows, "tt")
        assert list(dropped) == ["sg13g2_dfrbp_1", "sg13g2_inv_1"]
        assert dropped["sg13g2_dfrbp_1"].startswith(reasons[0])
        assert dropped["sg13g2_inv_1"] == reasons[1]


def test_dropped_lines_end_with_the_count():
    dropped = {"sg13g2_inv_1": "not characterised", "sg13g2_tiehi": "no fitted geometry (sg13_lv_nmos)"}
    assert edit.dropped_lines("base.lib", dropped, 2, 4) == [
        "left out of base.lib:",
        "  sg13g2_inv_1: not characterised",
        "  sg13g2_tiehi: no fitted geometry (sg13_lv_nmos)",
        "kept 2 of 4 cells",
    ]
    assert edit.dropped_lines("base.lib", {}, 3, 3) == ["kept 3 of 3 cells"]


@pytest.mark.parametrize("reason", ["ends */ early", "*/", "/* opens */ and closes", "a // slash"])
def test_dropped_comment_stays_one_comment(reason):
    comment = edit.dropped_comment(edit.dropped_lines("base.lib", {"sg13g2_inv_1": reason}, 1, 2))
    assert comment.count("*/") == 1 and comment.endswith("*/")
    text = f"{comment}\nlibrary (cells) {{\n  cell (sg13g2_inv_8) {{\n    area : 1;\n  }}\n}}\n"
    library = liberty.parse(text, "comment")
    assert library.leading_comment == comment
    assert liberty.cell_names(library) == ["sg13g2_inv_8"]
    round_trip(library)


def test_base_process_from_the_library_name():
    assert edit.base_process(liberty.read(kit_typical())) == "tt"
    with pytest.raises(EditError, match="names no typ, slow or fast corner"):
        edit.base_process(case("base_nw"))


# command line

def run(argv, capsys):
    status = cli.main(argv)
    captured = capsys.readouterr()
    return status, captured.out + captured.err


def test_rescale_refuses_a_listed_miss_by_name(tmp_path, capsys):
    status, output = run(["rescale", str(kit_typical()), "--vdd", "1.2", "--temp", "150",
                          "--cells", "sg13g2_nand3_1,sg13g2_nor2_2", "--pending", str(LEFT_OUT),
                          "-o", str(tmp_path / "out.lib")], capsys)
    assert status == 1
    assert "jigstack rescale: sg13g2_nor2_2 is left out at tt by signoff/pending" in output
    assert not (tmp_path / "out.lib").exists()


def test_rescale_refuses_a_cell_that_the_playback_does_not_check(tmp_path, capsys):
    status, output = run(["rescale", str(kit_typical()), "--vdd", "1.2", "--temp", "150",
                          "--cells", "sg13g2_nand3_1,sg13g2_inv_1", "-o", str(tmp_path / "out.lib")], capsys)
    assert status == 1
    assert "jigstack rescale: sg13g2_inv_1 is not played back" in output
    assert not (tmp_path / "out.lib").exists()


def cell_lines(lines):
    return [line.strip() for line in lines if line.startswith("  ")]


def test_rescale_names_every_cell_that_it_leaves_out(tmp_path, capsys):
    out = tmp_path / "out.lib"
    status = cli.main(["rescale", str(kit_typical()), "--vdd", "1.2", "--temp", "150", "--pending", str(LEFT_OUT),
                       "-o", str(out)])
    captured = capsys.readouterr()
    assert status == 0, captured.err
    base = liberty.cell_names(liberty.read(kit_typical()))
    written = liberty.read(out)
    kept = liberty.cell_names(written)
    assert len(base) == 84 and len(kept) == 7

    # one line a cell, each left-out cell once, after the progress lines
    lines = [line for line in captured.err.splitlines() if not line.startswith("leakage ")]
    assert lines[0] == f"left out of {kit_typical()}:"
    assert lines[-1] == "kept 7 of 84 cells"
    named = [line.split(":")[0] for line in cell_lines(lines)]
    assert len(lines) == 79 and len(named) == 77
    assert sorted(named) == sorted(cell for cell in base if cell not in kept)
    reasons = dict(line.split(": ", 1) for line in cell_lines(lines))
    assert reasons["sg13g2_nor2_2"].startswith("left out by a pending row (playback miss")
    assert reasons["sg13g2_dfrbp_1"].startswith("no fitted geometry (no fitted model for sg13_lv_")
    assert reasons["sg13g2_inv_1"] == "not characterised"
    assert reasons["sg13g2_antennanp"].startswith("not read from the kit netlist (sg13g2_antennanp: "
                                                  "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice:")

    # the same list in the written library, after the generator line
    comment = written.leading_comment
    assert comment.startswith("/* generated by jigstack rescale sg13g2_stdcell_typ_1p20V_25C.lib ")
    listing = comment[comment.index("*/\n/* left out of ") + 3:]
    listing = listing[:listing.index("*/") + 2]
    assert listing.startswith(f"/* left out of {KIT_TYPICAL}:\n") and listing.endswith("kept 7 of 84 cells */")
    assert cell_lines(line[3:] for line in listing.splitlines()[1:]) == cell_lines(lines)
    assert "Copyright 2024 IHP PDK Authors" in comment[comment.index(listing) + len(listing):]


def test_rescale_keeps_a_pending_reason_with_a_comment_end(tmp_path, capsys):
    rows = tmp_path / "pending"
    rows.write_text("jigstack:liberty:sg13g2_xor2_1/*/present    drifts */ past its limit\n")
    out = tmp_path / "out.lib"
    status = cli.main(["rescale", str(kit_typical()), "--vdd", "1.2", "--temp", "150", "--cells", "sg13g2_inv_8",
                       "--pending", str(rows), "-o", str(out)])
    captured = capsys.readouterr()
    assert status == 0, captured.err
    assert "  sg13g2_xor2_1: left out by a pending row (drifts */ past its limit)" in captured.err.splitlines()
    assert "  sg13g2_nand3_1: not named by --cells" in captured.err.splitlines()
    assert captured.err.splitlines()[-1] == "kept 1 of 84 cells"
    comment = liberty.read(out).leading_comment
    assert "     sg13g2_xor2_1: left out by a pending row (drifts * / past its limit)\n" in comment


def test_view_beyond_the_playback_fails(tmp_path, capsys):
    status, output = run(["view", "--process", "tt", "--vdd", "1.8", "--temp", "25", "-o",
                          str(tmp_path / "out.lib")], capsys)
    assert status == 1 and "1.8 V is outside 1.2 V to 1.5 V, the supplies that the tt playback covers" in output


def test_subset_command(tmp_path, capsys):
    out = tmp_path / "subset.lib"
    status, output = run(["subset", str(CASES / "base_nw.lib"), "--cells", "sg13g2_inv_1", "-o", str(out)], capsys)
    assert status == 0, output
    assert liberty.cell_names(liberty.read(out)) == ["sg13g2_inv_1"]


def test_merge_and_edit_commands(tmp_path, capsys):
    merged = tmp_path / "merged.lib"
    status, output = run(["merge", str(CASES / "base_nw.lib"), str(CASES / "view_pw.lib"), "-o", str(merged)], capsys)
    assert status == 0, output
    edited = tmp_path / "edited.lib"
    status, output = run(["edit", str(merged), "cell(sg13g2_nand2_1)/pin(A)/capacitance", "--remove",
                          "-o", str(edited)], capsys)
    assert status == 0, output
    cell = liberty.read(edited).group("cell", "sg13g2_nand2_1")
    assert cell.group("pin", "A").attribute("capacitance") is None
    assert leakage_values(liberty.read(edited))[1]["!A&B"] == "0.0379"


@pytest.mark.parametrize("argv", [
    ["edit", "IN", "cell(sg13g2_inv_1)/area", "-o", "OUT"],
    ["edit", "IN", "cell(sg13g2_inv_1)/area", "1", "--remove", "-o", "OUT"],
])
def test_edit_needs_a_value_or_remove(argv, tmp_path, capsys):
    argv = [str(CASES / "base_nw.lib") if word == "IN" else str(tmp_path / "o.lib") if word == "OUT" else word
            for word in argv]
    status, output = run(argv, capsys)
    assert status == 1 and "give either a VALUE or --remove" in output


def test_edit_on_a_missing_path_fails(tmp_path, capsys):
    status, output = run(["edit", str(CASES / "base_nw.lib"), "cell(sg13g2_inv_1)/pin(Q)/capacitance", "1",
                          "-o", str(tmp_path / "o.lib")], capsys)
    assert status == 1 and "names nothing: no pin(Q)" in output


@pytest.mark.parametrize("path, value, message", [
    ("cell(sg13g2_inv_8)/area", "abc", "abc is a bare word, but the old value 18.144 is a number"),
    ("cell(sg13g2_inv_8)/area", "-1", "area -1 is negative"),
    ("cell(sg13g2_inv_8)/pin(A)/capacitance", "0.0042pf", "0.0042pf is a number with a unit suffix"),
    ("cell(sg13g2_inv_8)/pin(A)/capacitance", "-1e-9", "capacitance -1e-9 is negative"),
])
def test_edit_of_the_kit_library_refuses_what_opensta_misreads(path, value, message, tmp_path, capsys):
    out = tmp_path / "o.lib"
    status, output = run(["edit", "-o", str(out), str(kit_typical()), path, "--", value], capsys)
    assert status == 1
    assert f"jigstack edit: path {path!r}: {message}" in output
    assert not out.exists()


def garbled_models(tmp_path):
    folder = tmp_path / "models"
    folder.mkdir()
    (folder / "sg13g2_lv_tt.json").write_text('{"devices": [')
    return folder


def garbled_pending(tmp_path):
    path = tmp_path / "pending"
    path.write_text("jigstack:liberty:sg13g2_nand3_1/*/present\n")
    return path


@pytest.mark.parametrize("argv, named", [
    (["subset", "GARBLED", "--cells", "sg13g2_nand2_1", "-o", "OUT"], "garbled.lib:3"),
    (["merge", "GARBLED", "VIEW", "-o", "OUT"], "garbled.lib:3"),
    (["merge", "BASE", "GARBLED", "-o", "OUT"], "garbled.lib:3"),
    (["edit", "GARBLED", "cell(sg13g2_nand2_1)/area", "1", "-o", "OUT"], "garbled.lib:3"),
    (["rescale", "GARBLED", "--vdd", "1.2", "--temp", "25", "-o", "OUT"], "garbled.lib:3"),
    (["subset", "MISSING", "--cells", "sg13g2_nand2_1", "-o", "OUT"], "missing.lib"),
    (["--models", "MODELS", "view", "--process", "tt", "--vdd", "1.2", "--temp", "25", "-o", "OUT"],
     "sg13g2_lv_tt.json: unreadable model file"),
    (["view", "--process", "tt", "--vdd", "1.2", "--temp", "25", "--pending", "PENDING", "-o", "OUT"],
     "pending:1: jigstack:liberty:sg13g2_nand3_1/*/present has no reason"),
    (["rescale", "KIT", "--vdd", "1.2", "--temp", "25", "--pending", "PENDING", "-o", "OUT"],
     "pending:1: jigstack:liberty:sg13g2_nand3_1/*/present has no reason"),
])
def test_garbled_input_fails_with_the_file_named(argv, named, tmp_path, capsys):
    words = {
        "GARBLED": str(CASES / "garbled.lib"), "BASE": str(CASES / "base_nw.lib"),
        "VIEW": str(CASES / "view_pw.lib"), "MISSING": str(tmp_path / "missing.lib"),
        "OUT": str(tmp_path / "out.lib"), "KIT": str(kit_typical()),
    }
    if "MODELS" in argv:
        words["MODELS"] = str(garbled_models(tmp_path))
    if "PENDING" in argv:
        words["PENDING"] = str(garbled_pending(tmp_path))
    status, output = run([words.get(word, word) for word in argv], capsys)
    assert status == 1
    assert named in output
    assert not (tmp_path / "out.lib").exists()


def test_a_write_that_reads_back_as_other_data_fails(tmp_path, monkeypatch, capsys):
    original = liberty.write

    def lossy(library):
        return original(library).replace("area : 5.4432;", "area : 5.4433;")

    monkeypatch.setattr(liberty, "write", lossy)
    out = tmp_path / "out.lib"
    status, output = run(["subset", str(CASES / "base_nw.lib"), "--cells", "sg13g2_inv_1", "-o", str(out)], capsys)
    assert status == 1
    assert "reads back as other data" in output and str(out) in output
    assert list(tmp_path.iterdir()) == []
