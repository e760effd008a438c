import re
from pathlib import Path

import pytest

from jigstack import liberty
from jigstack.kit import (
    KIT_NAME,
    Kit,
    KitError,
    Subcircuit,
    group_states,
    instance,
    read_lef_sizes,
    read_netlist,
    spice_number,
    states_from_kit,
)
from transistors import transistor

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def when_cases():
    return liberty.read(CASES / "when_matching.lib")


# kit location

def test_unknown_kit_name_fails():
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")


def test_missing_kit_folder_fails(tmp_path):
    with pytest.raises(KitError, match=re.escape(str(tmp_path / KIT_NAME))):
        Kit(pdk_root=tmp_path)


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        Kit()


def test_kit_paths_exist(kit):
    assert kit.root.name == KIT_NAME
    for path in (kit.spiceinit, kit.netlist, kit.lef):
        assert path.is_file(), path
    assert kit.models.is_dir()


@pytest.mark.parametrize("corner", ["fast_1p32V_m40C", "fast_1p65V_m40C", "slow_1p08V_125C", "slow_1p35V_125C",
                                    "typ_1p20V_25C", "typ_1p50V_25C"])
def test_every_shipped_corner_has_a_stdcell_library(kit, corner):
    assert kit.stdcell_liberty(corner).is_file()


def test_corner_not_shipped_fails(kit):
    with pytest.raises(KitError, match="typ_1p20V_150C"):
        kit.stdcell_liberty("typ_1p20V_150C")


# spice numbers and device lines

@pytest.mark.parametrize("text, number", [
    ("740.00n", 740e-9),
    ("1.12u", 1.12e-6),
    ("2.516e-13", 2.516e-13),
    ("1.000u", 1e-6),
    ("300n", 300e-9),
    ("2Meg", 2e6),
    ("3m", 3e-3),
    ("1", 1.0),
])
def test_spice_number(text, number):
    assert spice_number(text) == pytest.approx(number, rel=1e-12)


@pytest.mark.parametrize("text", ["", "n", "1.2q", "1.2.3u", "1,2u", "u1", "1e999"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(KitError):
        spice_number(text)


NMOS_LINE = ("XN1 net2 B net3 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 "
             "ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1")


@pytest.mark.parametrize("line", [
    "XD1 VSS A dantenna l=780n w=780n m=1",
    NMOS_LINE.replace(" m=1", ""),
    NMOS_LINE + " w=1u",
    NMOS_LINE + " nf=2",
    NMOS_LINE.replace("ng=1", "ng=1.5"),
    NMOS_LINE.replace("ng=1", "ng=0"),
    NMOS_LINE.replace("XN1", "MN1"),
    NMOS_LINE.replace("w=740.00n", "w740.00n"),
])
def test_garbled_device_line_fails(line):
    with pytest.raises(KitError):
        instance(line)


# subcircuits

def test_nand3_subcircuit(kit):
    nand3 = kit.subcircuit("sg13g2_nand3_1")
    assert nand3.ports == ["Y", "A", "B", "C", "VDD", "VSS"]
    assert len(nand3.devices) == 6
    (xn1,) = [item for item in nand3.devices if item.name == "XN1"]
    geometry = xn1.geometry
    assert (xn1.drain, xn1.gate, xn1.source, xn1.bulk, geometry.model) == ("net2", "B", "net3", "VSS", "sg13_lv_nmos")
    assert geometry.w == pytest.approx(0.74e-6, rel=1e-12)
    assert geometry.l == pytest.approx(0.13e-6, rel=1e-12)
    assert geometry.ng == 1 and xn1.m == 1
    assert geometry.ad == pytest.approx(2.516e-13, rel=1e-12)
    assert geometry.as_ == pytest.approx(2.516e-13, rel=1e-12)
    assert geometry.pd == pytest.approx(2.16e-6, rel=1e-12)
    assert geometry.ps == pytest.approx(2.16e-6, rel=1e-12)
    assert nand3.supplies == ("VDD", "VSS")


def test_subcircuits_are_cached(kit):
    assert kit.subcircuit("sg13g2_inv_8") is kit.subcircuit("sg13g2_inv_8")


def test_unknown_subcircuit_fails(kit):
    with pytest.raises(KitError, match="sg13g2_nand7_1"):
        kit.subcircuit("sg13g2_nand7_1")


def test_cell_with_diodes_fails(kit):
    with pytest.raises(KitError, match="sg13g2_antennanp"):
        kit.subcircuit("sg13g2_antennanp")


def test_netlist_cells_and_continuation():
    cells = read_netlist(CASES / "netlist_cells.spice")
    good = cells["good_inv"]
    assert [item.name for item in good.devices] == ["XP0", "XN0"]
    assert good.devices[0].geometry.ps == pytest.approx(2.92e-6, rel=1e-12)
    assert isinstance(cells["bad_inv"], KitError)
    assert "1.12q" in str(cells["bad_inv"])


def test_unclosed_subcircuit_fails():
    with pytest.raises(KitError, match="open_inv"):
        read_netlist(CASES / "netlist_no_ends.spice")


def _mos(name, model, bulk):
    return transistor(name, "Y", "A", bulk, bulk, model)


def test_supplies_follow_the_bulk_nets():
    cell = Subcircuit("swapped", ["Y", "A", "VPWR", "VGND"], [
        _mos("XN0", "sg13_lv_nmos", "VGND"),
        _mos("XP0", "sg13_lv_pmos", "VPWR"),
    ])
    assert cell.supplies == ("VPWR", "VGND")


@pytest.mark.parametrize("devices", [
    [_mos("XN0", "sg13_lv_nmos", "VSS")],
    [_mos("XN0", "sg13_lv_nmos", "VSS"), _mos("XP0", "sg13_lv_pmos", "VDD"), _mos("XP1", "sg13_lv_pmos", "VNW")],
    [_mos("XN0", "sg13_lv_nmos", "VSS"), _mos("XP0", "sg13_lv_pmos", "net1")],
])
def test_ambiguous_supplies_fail(devices):
    cell = Subcircuit("odd", ["Y", "A", "VDD", "VSS", "VNW"], devices)
    with pytest.raises(KitError, match="odd"):
        cell.supplies


# cell sizes

@pytest.mark.parametrize("cell", ["sg13g2_inv_8", "sg13g2_nand3_1"])
def test_lef_size(kit, cell):
    text = kit.lef.read_text()
    match = re.search(rf"^MACRO {cell}\n.*?^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M | re.S)
    assert match is not None
    assert kit.lef_size(cell) == (float(match.group(1)), float(match.group(2)))


def test_lef_size_of_unknown_cell_fails(kit):
    with pytest.raises(KitError, match="sg13g2_nand7_1"):
        kit.lef_size("sg13g2_nand7_1")


def test_garbled_lef_size_fails():
    with pytest.raises(KitError, match="garbled_cell"):
        read_lef_sizes(CASES / "size_garbled.lef")


# kit liberty

def test_cell_liberty(kit):
    cell = kit.cell_liberty("sg13g2_nand3_1")
    assert cell.name == "cell" and liberty.unquote(cell.args[0]) == "sg13g2_nand3_1"
    assert cell is kit.cell_liberty("sg13g2_nand3_1", "typ_1p20V_25C")


def test_cell_liberty_of_unknown_cell_fails(kit):
    with pytest.raises(KitError, match="sg13g2_nand7_1"):
        kit.cell_liberty("sg13g2_nand7_1")


# leakage states

def test_nand3_states(kit):
    states = states_from_kit(kit, "sg13g2_nand3_1")
    assert len(states) == 8
    assert states[0] == ("!A&!B&!C", {"A": False, "B": False, "C": False})
    assert dict(states)["A&B&!C"] == {"A": True, "B": True, "C": False}
    assert len({tuple(vector.items()) for _, vector in states}) == 8


def test_when_naming_the_output(kit):
    states = dict(states_from_kit(kit, "sg13g2_a21oi_1"))
    assert len(states) == 8
    assert states["!A1&!A2&!B1&Y"] == {"A1": False, "A2": False, "B1": False}
    assert states["A1&A2&!B1&!Y"] == {"A1": True, "A2": True, "B1": False}


@pytest.mark.parametrize("cell", ["sg13g2_nor2_2", "sg13g2_xor2_1", "sg13g2_mux2_1", "sg13g2_inv_8"])
def test_target_cells_match(kit, cell):
    states = states_from_kit(kit, cell)
    inputs = len(states[0][1])
    assert len(states) == 2 ** inputs


def test_output_values_come_from_the_function(when_cases):
    states = dict(group_states(when_cases.group("cell", "inv_output_when")))
    assert states == {"A&!Y": {"A": True}, "!A&Y": {"A": False}}
    with pytest.raises(KitError, match="inv_wrong_output_when"):
        group_states(when_cases.group("cell", "inv_wrong_output_when"))


def test_missing_when_fails(when_cases):
    with pytest.raises(KitError, match=r"nand3_missing_when: vector A&B&C matches 0"):
        group_states(when_cases.group("cell", "nand3_missing_when"))


def test_when_matching_two_vectors_fails(when_cases):
    with pytest.raises(KitError, match=r"nand3_double_when: when 'A&B' matches 2 vectors"):
        group_states(when_cases.group("cell", "nand3_double_when"))


def test_kit_cell_with_a_shared_when_fails(kit):
    with pytest.raises(KitError, match=r"sg13g2_nor3_1: when 'B&C' matches 2 vectors"):
        states_from_kit(kit, "sg13g2_nor3_1")


@pytest.mark.parametrize("cell", ["inv_unknown_pin", "inv_garbled_when", "inv_no_when"])
def test_bad_when_fails(when_cases, cell):
    with pytest.raises(KitError, match=cell):
        group_states(when_cases.group("cell", cell))


def test_sequential_cell_fails(kit):
    with pytest.raises(KitError, match="sg13g2_dlhq_1"):
        states_from_kit(kit, "sg13g2_dlhq_1")
