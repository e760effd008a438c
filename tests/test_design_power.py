from pathlib import Path

import pytest

from jigstack import cli, design_power, liberty, mapping, spec
from jigstack.design_power import (
    Comparison,
    PowerError,
    check_rails,
    compare,
    library_circuit,
    opensta_leakage,
    parse_report,
    read_mapped,
    state_power,
)
from jigstack.kit import Kit
from jigstack.pool import Pool

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "design_power"
DESIGN = mapping.DESIGN
TOP = "majority_parity"
CORNER_FILE = ROOT / "signoff/jigstack.limits.toml"
LIMITS_FILE = ROOT / "spec/leakage_limits.toml"
COOL = ROOT / "lib/jigstack_sg13g2_typ_1p20V_25C.lib"
HOT = ROOT / "lib/jigstack_sg13g2_typ_1p20V_150C.lib"
TWO_CELLS = CASES / "two_cells.v"
TWO_CELLS_LIBRARY = CASES / "two_cells.lib"

REPORT = """\
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Combinational        0.000000e+00 0.000000e+00 2.602592e-09 2.602592e-09 100.0%
Clock                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                0.000000e+00 0.000000e+00 2.602592e-09 2.602592e-09 100.0%
                             0.0%         0.0%       100.0%
"""
TOTAL = "Total                0.000000e+00 0.000000e+00 2.602592e-09 2.602592e-09 100.0%"

UNDRIVEN = """
module two_cells(a, b, y, z);
  input a;
  input b;
  output y;
  output z;
  wire n;
  case_nand2 _0_ (.A(a), .B(n), .Y(z));
  case_inv _1_ (.A(a), .Y(y));
endmodule
"""

LOOP = """
module two_cells(a, b, y, z);
  input a;
  input b;
  output y;
  output z;
  case_nand2 _0_ (.A(a), .B(y), .Y(z));
  case_inv _1_ (.A(z), .Y(y));
endmodule
"""

FOREIGN = """
module two_cells(a, b, y, z);
  input a;
  input b;
  output y;
  output z;
  case_nand2 _0_ (.A(a), .B(b), .Y(z));
  case_buf _1_ (.A(a), .X(y));
endmodule
"""


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def limits():
    return spec.limits(LIMITS_FILE)


@pytest.fixture
def pool(tmp_path):
    return Pool(root=tmp_path / "build")


def figures(comparison):
    return (f"OpenSTA {comparison.opensta_w:.6e} W, Liberty sum {comparison.liberty_sum_w:.6e} W, "
            f"ngspice {comparison.ngspice_w:.6e} W")


def picowatts(opensta_pw, ngspice_pw, liberty_pw, limits=None):
    limits = limits or spec.limits(LIMITS_FILE)
    return Comparison(Path("case.lib"), {"a": True}, opensta_pw * 1e-12, ngspice_pw * 1e-12, liberty_pw * 1e-12,
                      limits)


# committed views

@pytest.mark.parametrize("library, vector", [
    (COOL, {"a": True, "b": False, "c": True}),
    (HOT, {"a": False, "b": False, "c": False}),
])
def test_committed_view_matches_ngspice(library, vector, pool, kit, limits):
    comparison = compare(library, DESIGN, TOP, vector, pool, kit, limits, CORNER_FILE)
    assert comparison.passed, f"{figures(comparison)}: {'; '.join(comparison.failures)}"


def test_nanowatt_unit_fails_against_ngspice(tmp_path, pool, kit, limits):
    text = COOL.read_text()
    assert text.count('leakage_power_unit : "1pW";') == 1
    library = tmp_path / COOL.name
    library.write_text(text.replace('leakage_power_unit : "1pW";', 'leakage_power_unit : "1nW";'))

    comparison = compare(library, DESIGN, TOP, {"a": True, "b": False, "c": True}, pool, kit, limits, CORNER_FILE)
    assert not comparison.passed, figures(comparison)
    assert len(comparison.failures) == 1 and "ngspice" in comparison.failures[0], comparison.failures
    assert 900 < comparison.opensta_w / comparison.ngspice_w < 1100, figures(comparison)


def test_missing_sta_fails(monkeypatch, pool, kit, limits):
    monkeypatch.setattr(design_power, "STA", "nosta")
    with pytest.raises(PowerError, match="nosta is not on the PATH"):
        compare(COOL, DESIGN, TOP, {"a": True, "b": False, "c": True}, pool, kit, limits, CORNER_FILE)


def test_missing_library_fails_the_command(tmp_path, capsys):
    assert cli.main(["design-power", "--build", str(tmp_path / "build"), str(tmp_path / "missing.lib")]) == 1
    assert "check stopped" in capsys.readouterr().out


@pytest.mark.parametrize("text", [None, "state_error_pct = 5\n", "state_error_pct = \n"])
def test_missing_or_garbled_limits_stop_the_command(tmp_path, capsys, text):
    limits = tmp_path / "leakage_limits.toml"
    if text is not None:
        limits.write_text(text)
    assert cli.main(["design-power", "--build", str(tmp_path / "build"), "--limits", str(limits), str(COOL)]) == 1
    assert f"design leakage check stopped: {limits}" in capsys.readouterr().err


# Liberty state sum

def liberty_sum(library, netlist, top, vector):
    return state_power(library_circuit(liberty.read(library), read_mapped(netlist, top), vector))


@pytest.mark.parametrize("vector, expected_pw", [
    ({"a": True, "b": False}, 4 + 16),
    ({"a": False, "b": True}, 2 + 32),
])
def test_liberty_sum_takes_the_state_of_each_instance(vector, expected_pw):
    assert liberty_sum(TWO_CELLS_LIBRARY, TWO_CELLS, "two_cells", vector) == pytest.approx(expected_pw * 1e-12)


@pytest.mark.parametrize("text, message", [
    (UNDRIVEN, "driven by nothing"),
    (LOOP, "form a loop"),
    (FOREIGN, "no cell case_buf"),
    ("module two_cells(a, b, y, z);\n  input a;\n", r"two_cells\.v: no module"),
    (UNDRIVEN.replace("wire n;", "wire [1:0] n;"), r"two_cells\.v: bus n \[1:0\] is not supported"),
])
def test_liberty_sum_fails_on_a_broken_netlist(tmp_path, text, message):
    netlist = tmp_path / "two_cells.v"
    netlist.write_text(text)
    with pytest.raises(PowerError, match=message):
        liberty_sum(TWO_CELLS_LIBRARY, netlist, "two_cells", {"a": True, "b": False})


@pytest.mark.parametrize("vector", [{"a": True}, {"a": True, "b": False, "c": True}])
def test_vector_must_set_every_input_alone(vector):
    with pytest.raises(PowerError, match="vector sets"):
        liberty_sum(TWO_CELLS_LIBRARY, TWO_CELLS, "two_cells", vector)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(PowerError, match=r"missing\.v: netlist not read"):
        liberty_sum(TWO_CELLS_LIBRARY, tmp_path / "missing.v", "two_cells", {"a": True, "b": False})


# flat deck

def flat_deck(kit):
    circuit = library_circuit(liberty.read(COOL), read_mapped(CASES / "kit_pair.v", "kit_pair"), {"a": False})
    deck, nodes = design_power.flat_deck(circuit, kit, "tt", 1.2, 25)
    assert nodes == ["a", "y", "z"]
    return deck


def test_flat_deck_binds_instances_in_kit_port_order(kit):
    deck = flat_deck(kit)
    lines = deck.splitlines()
    assert ".lib cornerMOSlv.lib mos_tt" in lines
    assert ".temp 25" in lines
    assert "vVDD VDD 0 1.2" in lines
    assert "vin_a a 0 0" in lines
    assert "x_0_ z a VDD VDD VSS sg13g2_nand2_1" in lines
    assert "x_1_ y z VDD VSS sg13g2_inv_8" in lines
    assert "let p = 1.2 * (-i(vVDD))" in lines


def test_flat_deck_starts_nets_and_internal_stage_outputs_at_their_levels(kit):
    lines = flat_deck(kit).splitlines()

    assert ".option abstol=1e-15 vntol=1e-9 itl1=2000" in lines
    assert [line for line in lines if line.startswith(".nodeset")] == [
        ".nodeset v(y)=0", ".nodeset v(z)=1.2", ".nodeset v(x_0_.net1)=0"]


# OpenSTA report

def test_report_gives_the_total_leakage():
    assert parse_report(REPORT) == 2.602592e-09


@pytest.mark.parametrize("text, message", [
    (REPORT.replace(TOTAL + "\n", ""), "0 Total lines"),
    (REPORT + TOTAL + "\n", "2 Total lines"),
    (REPORT.replace("2.602592e-09 2.602592e-09 100.0%", "garbled 2.602592e-09 100.0%"), "not a number"),
    (REPORT.replace("2.602592e-09", "0.000000e+00"), "not a positive number"),
    (REPORT.replace("(Watts)", "(mW)"), "in watts"),
    ("Warning 366: leakage.tcl line 1, port 'q' not found.\n" + REPORT, "Warning 366"),
    ("Error: cannot read file lib.\n", "Error"),
    ("", "no single power table"),
])
def test_garbled_report_fails(text, message):
    with pytest.raises(PowerError, match=message):
        parse_report(text)


def test_missing_sta_name_fails():
    with pytest.raises(PowerError, match="nosta is not on the PATH"):
        opensta_leakage(COOL, CASES / "kit_pair.v", "kit_pair", {"a": True}, sta="nosta")


# limits

@pytest.mark.parametrize("opensta_pw, ngspice_pw, passed", [
    (104.99, 100, True),
    (105.01, 100, False),
    (95.01, 100, True),
    (94.99, 100, False),
    (10.99, 10, True),
    (11.01, 10, False),
    (9.01, 10, True),
    (8.99, 10, False),
])
def test_ngspice_limit(opensta_pw, ngspice_pw, passed):
    comparison = picowatts(opensta_pw, ngspice_pw, opensta_pw)
    assert comparison.passed is passed, comparison.failures


@pytest.mark.parametrize("opensta_pw, liberty_pw, passed", [
    (100.09, 100, True),
    (100.11, 100, False),
    (99.91, 100, True),
    (99.89, 100, False),
])
def test_liberty_limit(opensta_pw, liberty_pw, passed):
    comparison = picowatts(opensta_pw, opensta_pw, liberty_pw)
    assert comparison.passed is passed, comparison.failures


@pytest.mark.parametrize("opensta_pw, ngspice_pw, passed", [
    (109.99, 100, True),
    (110.01, 100, False),
    (90.01, 100, True),
    (89.99, 100, False),
    (11.99, 10, True),
    (12.01, 10, False),
    (8.01, 10, True),
    (7.99, 10, False),
])
def test_ngspice_limit_is_read_from_the_limits_file(tmp_path, opensta_pw, ngspice_pw, passed):
    text = LIMITS_FILE.read_text()
    assert text.count("state_error_pct = 5\n") == 1 and text.count("state_error_floor_pw = 1\n") == 1
    path = tmp_path / "leakage_limits.toml"
    path.write_text(text.replace("state_error_pct = 5\n", "state_error_pct = 10\n")
                    .replace("state_error_floor_pw = 1\n", "state_error_floor_pw = 2\n"))

    comparison = picowatts(opensta_pw, ngspice_pw, opensta_pw, spec.limits(path))
    assert comparison.passed is passed, comparison.failures


def test_zero_ngspice_power_fails():
    with pytest.raises(PowerError, match="not positive"):
        picowatts(100, 0, 100)


@pytest.mark.parametrize("voltages, passed", [
    ({"v_y": 1.081, "v_z": 0.119}, True),
    ({"v_y": 1.079, "v_z": 0.0}, False),
    ({"v_y": 1.2, "v_z": 0.121}, False),
])
def test_rail_limit(voltages, passed):
    levels = {"y": True, "z": False}
    if passed:
        check_rails(levels, voltages, 1.2, "case")
    else:
        with pytest.raises(PowerError, match="from the"):
            check_rails(levels, voltages, 1.2, "case")
