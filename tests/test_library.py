import math
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from jigstack import liberty, spec
from jigstack.kit import REFERENCE_CORNER, Kit, KitError, Subcircuit, states_from_kit
from jigstack.library import (
    HEADER_ATTRIBUTES,
    CellLeakage,
    LibraryError,
    cell_states,
    compact,
    library_name,
    power_lexeme,
    view,
    write_view,
)

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "verify"
HOT = "typ_1p20V_150C"


class NanowattKit(Kit):
    def stdcell_library(self, corner_name=REFERENCE_CORNER):
        library = super().stdcell_library(corner_name)
        children = [liberty.Attribute("leakage_power_unit", '"1nW"')
                    if getattr(child, "name", "") == "leakage_power_unit" else child
                    for child in library.children]
        return liberty.Library(library.name, library.args, children, leading_comment=library.leading_comment)


class RenamedSupplyKit(Kit):
    renamed = None

    def subcircuit(self, cell):
        found = super().subcircuit(cell)
        if self.renamed is not None and cell not in self.renamed:
            return found
        names = {"VDD": "VPWR", "VSS": "VGND"}
        return Subcircuit(
            found.name,
            [names.get(port, port) for port in found.ports],
            [replace(device, bulk=names.get(device.bulk, device.bulk)) for device in found.devices],
        )


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def corner():
    return spec.corner(HOT, ROOT / "signoff/jigstack.limits.toml")


def invented_leakage(kit, cell, first=37.9e-12):
    states = states_from_kit(kit, cell)
    return CellLeakage(cell, [(when, first * (1 + index)) for index, (when, _) in enumerate(states)])


@pytest.fixture(scope="module")
def nand3(kit):
    return invented_leakage(kit, "sg13g2_nand3_1")


@pytest.fixture(scope="module")
def hot_view(kit, corner, nand3):
    return view(corner, [nand3], kit, "make views")


@pytest.fixture(scope="module")
def target_view(kit, corner):
    cells = spec.limits(ROOT / "spec/leakage_limits.toml").cells
    return view(corner, [invented_leakage(kit, cell) for cell in cells], kit, "make views")


def leakage_groups(library, cell):
    return library.group("cell", cell).groups("leakage_power")


# header

def test_library_name(corner):
    assert library_name(corner) == "jigstack_sg13g2_typ_1p20V_150C"


@pytest.mark.parametrize("number, text", [(150.0, "150"), (1.2, "1.2"), (-40.0, "-40"), (1.08, "1.08"), (0.0, "0")])
def test_compact_numbers(number, text):
    assert compact(number) == text


def test_header_at_150c(hot_view):
    name = "jigstack_sg13g2_typ_1p20V_150C"
    assert hot_view.name == "library" and hot_view.args == [name]
    assert hot_view.value("nom_process") == "1"
    assert hot_view.value("nom_temperature") == "150"
    assert hot_view.value("nom_voltage") == "1.2"
    conditions = hot_view.group("operating_conditions", name)
    assert conditions is not None
    assert conditions.value("temperature") == "150"
    assert conditions.value("voltage") == "1.2"
    assert conditions.value("process") == "1"
    assert hot_view.value("default_operating_conditions") == name


def test_units_and_thresholds_equal_the_kit(kit, hot_view):
    reference = kit.stdcell_library(REFERENCE_CORNER)
    assert liberty.units(hot_view) == liberty.units(reference)
    for attribute in HEADER_ATTRIBUTES:
        node = hot_view.attribute(attribute) or hot_view.complex(attribute)
        kit_node = reference.attribute(attribute) or reference.complex(attribute)
        assert liberty.data(node) == liberty.data(kit_node), attribute


def test_header_holds_nothing_else_of_the_kit(hot_view):
    names = {child.name for child in hot_view.children}
    assert names == set(HEADER_ATTRIBUTES) | {
        "comment", "nom_process", "nom_temperature", "nom_voltage", "voltage_map",
        "operating_conditions", "default_operating_conditions", "cell",
    }
    assert not hot_view.groups("wire_load")


def test_comment_labels_150c_as_extrapolation(hot_view):
    assert hot_view.children[0].name == "comment"
    assert hot_view.value("comment") == (
        "leakage from jigstack fits to ngspice runs of the ihp-sg13g2 tt models at 1.2 V and 150 C; "
        "150 C lies outside the fitted range of -40 C to 125 C, so every value is an extrapolation")


@pytest.mark.parametrize("temp, extrapolation", [
    (125.0, False), (125.5, True), (-40.0, False), (-40.5, True), (25.0, False)])
def test_comment_label_at_the_ends_of_the_fitted_range(kit, nand3, temp, extrapolation):
    point = spec.Corner(f"typ_1p20V_{temp}C", "tt", 1.2, temp)
    comment = view(point, [nand3], kit, "make views").value("comment")
    assert ("extrapolation" in comment) == extrapolation
    assert ("inside the fitted range of -40 C to 125 C" in comment) != extrapolation


def test_voltage_maps(hot_view):
    maps = [[liberty.unquote(value) for value in child.values]
            for child in hot_view.children
            if isinstance(child, liberty.ComplexAttribute) and child.name == "voltage_map"]
    assert maps == [["VDD", "1.2"], ["VSS", "0"]]


def test_leading_comment_names_the_generator(hot_view):
    assert liberty.write(hot_view).splitlines()[0] == "/* generated by make views; do not edit */"


def test_command_that_ends_the_comment_fails(kit, corner, nand3):
    with pytest.raises(LibraryError):
        view(corner, [nand3], kit, "make */ views")


# supplies

def test_supply_names_come_from_the_netlist(corner):
    renamed = RenamedSupplyKit()
    library = view(corner, [invented_leakage(renamed, "sg13g2_inv_8")], renamed, "make views")
    maps = [child.values[0] for child in library.children if getattr(child, "name", "") == "voltage_map"]
    assert maps == ["VPWR", "VGND"]
    cell = library.group("cell", "sg13g2_inv_8")
    assert [group.args for group in cell.groups("pg_pin")] == [["VPWR"], ["VGND"]]
    assert {group.value("related_pg_pin") for group in cell.groups("leakage_power")} == {"VPWR"}


def test_cells_with_different_supplies_fail(corner):
    renamed = RenamedSupplyKit()
    renamed.renamed = {"sg13g2_inv_8"}
    cells = [invented_leakage(renamed, "sg13g2_inv_8"), invented_leakage(renamed, "sg13g2_nand3_1")]
    with pytest.raises(LibraryError, match="supply"):
        view(corner, cells, renamed, "make views")


# cells

def test_cell_area_and_pins(kit, hot_view):
    cell = hot_view.group("cell", "sg13g2_nand3_1")
    width, height = kit.lef_size("sg13g2_nand3_1")
    assert float(cell.value("area")) == pytest.approx(width * height, rel=1e-12)

    pg_pins = {group.args[0]: (group.value("voltage_name"), group.value("pg_type")) for group in cell.groups("pg_pin")}
    assert pg_pins == {"VDD": ("VDD", "primary_power"), "VSS": ("VSS", "primary_ground")}

    pins = {group.args[0]: group for group in cell.groups("pin")}
    assert list(pins) == ["Y", "A", "B", "C"]
    assert pins["Y"].value("direction") == "output"
    assert pins["Y"].value("function") == kit.cell_liberty("sg13g2_nand3_1").group("pin", "Y").value("function")
    for name in "ABC":
        assert pins[name].value("direction") == "input"
        assert pins[name].attribute("function") is None
    for pin in pins.values():
        assert (pin.value("related_power_pin"), pin.value("related_ground_pin")) == ("VDD", "VSS")


def test_no_capacitance_or_timing(target_view):
    for cell in target_view.groups("cell"):
        names = {child.name for child in cell.children}
        assert names <= {"area", "pg_pin", "pin", "cell_leakage_power", "leakage_power"}
        for pin in cell.groups("pin"):
            assert {child.name for child in pin.children} <= {
                "direction", "function", "related_power_pin", "related_ground_pin"}


def test_leakage_groups(hot_view, nand3):
    groups = leakage_groups(hot_view, "sg13g2_nand3_1")
    assert [group.value("when") for group in groups] == [when for when, _ in nand3.states]
    assert all(group.value("related_pg_pin") == "VDD" for group in groups)
    assert groups[0].value("value") == "37.9"
    cell = hot_view.group("cell", "sg13g2_nand3_1")
    assert float(cell.value("cell_leakage_power")) == pytest.approx(nand3.mean / 1e-12, rel=1e-6)


def test_every_leakage_group_has_a_related_pg_pin(target_view):
    groups = [group for cell in target_view.groups("cell") for group in cell.groups("leakage_power")]
    assert len(groups) == 8 + 4 + 4 + 8 + 8 + 2
    assert all(group.attribute("related_pg_pin") is not None for group in groups)


def test_nanowatt_unit_scales_the_values(corner, nand3):
    library = view(corner, [nand3], NanowattKit(), "make views")
    assert library.value("leakage_power_unit") == "1nW"
    assert leakage_groups(library, "sg13g2_nand3_1")[0].value("value") == "0.0379"
    assert power_lexeme(37.9e-12, library) == "0.0379"


def test_six_significant_figures(hot_view):
    assert power_lexeme(123.4567891e-12, hot_view) == "123.457"
    assert power_lexeme(1.5e-15, hot_view) == "0.0015"


def test_cells_in_the_order_given(kit, corner):
    order = ["sg13g2_inv_8", "sg13g2_nand3_1", "sg13g2_a21oi_1"]
    library = view(corner, [invented_leakage(kit, cell) for cell in order], kit, "make views")
    assert [group.args[0] for group in library.groups("cell")] == order


# mean and worst state

@pytest.mark.parametrize("states", [[("a", 1e-12), ("b", 3e-12)], [("b", 3e-12), ("a", 1e-12)]])
def test_mean_and_worst(states):
    leakage = CellLeakage("cell", states)
    assert leakage.worst == ("b", 3e-12)
    assert leakage.mean == pytest.approx(2e-12, rel=1e-12)


def test_mean_of_no_states_fails():
    with pytest.raises(LibraryError):
        CellLeakage("cell", []).mean
    with pytest.raises(LibraryError):
        CellLeakage("cell", []).worst


# bad input

def _with_first_value(leakage, value):
    (when, _), *rest = leakage.states
    return CellLeakage(leakage.cell, [(when, value), *rest])


@pytest.mark.parametrize("value", [-1e-12, math.nan, math.inf, "37.9"])
def test_bad_leakage_value_fails(kit, corner, nand3, value):
    with pytest.raises(LibraryError, match="sg13g2_nand3_1"):
        view(corner, [_with_first_value(nand3, value)], kit, "make views")


def test_zero_leakage_is_written(kit, corner, nand3):
    library = view(corner, [_with_first_value(nand3, 0.0)], kit, "make views")
    assert leakage_groups(library, "sg13g2_nand3_1")[0].value("value") == "0"


@pytest.mark.parametrize("states", [
    [("A&Q", 1e-12), ("!A", 1e-12)],
    [("A", 1e-12), ("A", 1e-12)],
    [("A&&", 1e-12), ("!A", 1e-12)],
    [],
])
def test_bad_when_fails(kit, corner, states):
    with pytest.raises(LibraryError, match="sg13g2_inv_8"):
        view(corner, [CellLeakage("sg13g2_inv_8", states)], kit, "make views")


def test_no_cells_fails(kit, corner):
    with pytest.raises(LibraryError):
        view(corner, [], kit, "make views")


def test_cell_given_twice_fails(kit, corner, nand3):
    with pytest.raises(LibraryError):
        view(corner, [nand3, nand3], kit, "make views")


def test_unknown_cell_fails(kit, corner):
    with pytest.raises(KitError, match="sg13g2_nand7_1"):
        view(corner, [CellLeakage("sg13g2_nand7_1", [("A", 1e-12)])], kit, "make views")


def test_sequential_cell_fails(kit, corner):
    leakage = CellLeakage("sg13g2_dlhq_1", [("D&GATE&Q", 1e-12), ("!D&GATE&!Q", 1e-12)])
    with pytest.raises(LibraryError, match="IQ"):
        view(corner, [leakage], kit, "make views")


# written file

def test_round_trip(target_view):
    assert liberty.data(liberty.parse(liberty.write(target_view))) == liberty.data(target_view)


def test_write_view(tmp_path, hot_view):
    path = tmp_path / "views" / "hot.lib"
    path.parent.mkdir()
    write_view(path, hot_view)
    assert liberty.data(liberty.read(path)) == liberty.data(hot_view)


# read-back

def test_written_states_read_back(tmp_path, hot_view, nand3):
    path = tmp_path / "hot.lib"
    write_view(path, hot_view)

    states = cell_states(liberty.read(path), "sg13g2_nand3_1")
    assert [when for when, _ in states] == [when for when, _ in nand3.states]
    assert [watts for _, watts in states] == pytest.approx([watts for _, watts in nand3.states], rel=5e-6)


def test_states_in_picowatt():
    assert cell_states(liberty.read(CASES / "picowatt.lib"), "sg13g2_inv_8") == [
        ("A&!Y", pytest.approx(600e-12)), ("!A&Y", pytest.approx(300e-12))]


def test_states_scale_nanowatt():
    assert cell_states(liberty.read(CASES / "nanowatt.lib"), "sg13g2_buf_1") == [
        ("!A&!X", pytest.approx(100e-12)), ("A&X", pytest.approx(120e-12))]


@pytest.mark.parametrize(("cell", "value"), [("sg13g2_inv_8", "3.1.4"), ("sg13g2_buf_1", "abc")])
def test_states_refuse_a_garbled_value(cell, value):
    with pytest.raises(LibraryError, match=rf"garbled\.lib:\d+: {cell}: leakage value '{value}'"):
        cell_states(liberty.read(CASES / "garbled.lib"), cell)


def test_states_refuse_a_missing_cell():
    with pytest.raises(LibraryError, match=r"inverter\.lib: no cell sg13g2_buf_1"):
        cell_states(liberty.read(CASES / "inverter.lib"), "sg13g2_buf_1")


@pytest.mark.parametrize("edit, message", [
    (lambda group: group.children.pop(0), "without a when string and a value"),
    (lambda group: group.set("value", "inf"), "leakage value 'inf' is not finite"),
    (lambda group: group.set("when", '"!A&Y"'), "repeats a when string"),
])
def test_states_refuse_a_broken_group(edit, message):
    library = liberty.read(CASES / "picowatt.lib")
    edit(library.group("cell", "sg13g2_inv_8").groups("leakage_power")[0])
    with pytest.raises(LibraryError, match=message):
        cell_states(library, "sg13g2_inv_8")


def _tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def test_opensta_reads_the_view(tmp_path, target_view):
    path = tmp_path / "view.lib"
    write_view(path, target_view)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {{{path}}}\n")
    result = subprocess.run([_tool("sta"), "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not [line for line in output.splitlines() if "Warning" in line or "Error" in line], output


def test_yosys_reads_the_view(tmp_path, target_view):
    path = tmp_path / "view.lib"
    write_view(path, target_view)
    result = subprocess.run([_tool("yosys"), "-p", f"read_liberty -lib {path}"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
