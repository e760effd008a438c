import stat
import sys
from pathlib import Path

import pytest

from jigstack import cli, mapping
from jigstack.mapping import MappingError, library_cells, map_design

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "mapping"
NETLISTS = Path(__file__).parent / "cases" / "netlist"
DESIGN = mapping.DESIGN
TOP = "majority_parity"
SAMPLES = [
    "jigstack_sg13g2_typ_1p20V_25C.lib",
    "jigstack_sg13g2_typ_1p20V_150C.lib",
    "jigstack_sg13g2_typ_1p50V_25C.lib",
]

INVERTER = (NETLISTS / "inverter.v").read_text().replace("module top(", f"module {TOP}(")

UNMAPPED = (NETLISTS / "unmapped.v").read_text().replace("module top(", f"module {TOP}(")

REGISTER = """
module majority_parity(a, y);
  input a;
  output y;
  reg y;
  always @* y = a;
endmodule
"""

FAKE_YOSYS = """#!{python}
import re
import sys

script = open(sys.argv[-1]).read()
netlist = re.search(r'write_verilog .* "(.*)"', script).group(1)
text = {netlist!r}
if text is not None:
    open(netlist, "w").write(text)
print({output!r})
sys.exit({status})
"""


def fake_yosys(folder, output="", status=0, netlist=INVERTER):
    path = folder / "fake_yosys"
    path.write_text(FAKE_YOSYS.format(python=sys.executable, output=output, status=status, netlist=netlist))
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


# mapped with the library's own cells
@pytest.mark.parametrize("name", SAMPLES)
def test_committed_sample_maps_with_its_own_cells(name):
    library = ROOT / "lib" / name
    result = map_design(library, DESIGN, TOP)

    assert set(result.cells) <= library_cells(library)
    assert len(result.cells) >= 2
    assert all(count > 0 for count in result.cells.values())


def test_two_input_case_maps_and_keeps_its_files(tmp_path):
    library = CASES / "two_input.lib"
    result = map_design(library, DESIGN, TOP, workdir=tmp_path)

    assert set(result.cells) <= {"case_inv", "case_nand2", "case_buf"}
    assert len(result.cells) >= 2
    assert result.top == TOP
    assert "ABC RESULTS" in result.log
    assert (tmp_path / "map.ys").is_file()
    assert (tmp_path / "mapped.v").is_file()


def test_relative_work_folder(tmp_path, monkeypatch):
    library = (CASES / "two_input.lib").resolve()
    design = DESIGN.resolve()
    monkeypatch.chdir(tmp_path)
    result = map_design(library, design, TOP, workdir=Path("scratch"))

    assert (tmp_path / "scratch" / "mapped.v").is_file()
    assert sum(result.cells.values()) > 0


def test_default_design_ships_with_the_package():
    assert mapping.DESIGN == Path(mapping.__file__).parent / "designs" / "majority_parity.v"
    assert mapping.DESIGN.is_file()
    assert mapping.TOP == TOP


def test_default_design_maps_from_any_folder(tmp_path, monkeypatch, capsys):
    library = (CASES / "two_input.lib").resolve()
    monkeypatch.chdir(tmp_path)

    assert cli.main(["mapping", str(library)]) == 0
    assert capsys.readouterr().out.startswith(f"{library}: {TOP} maps to ")


# libraries that fail
def test_garbled_library_fails():
    library = CASES / "unterminated_group.lib"
    with pytest.raises(MappingError, match="not closed") as caught:
        map_design(library, DESIGN, TOP)
    assert caught.value.library == library


def test_inverter_only_library_fails_naming_the_library():
    library = CASES / "inverter_only.lib"
    with pytest.raises(MappingError) as caught:
        map_design(library, DESIGN, TOP)
    assert str(library) in str(caught.value)
    assert str(DESIGN) in str(caught.value)


def test_library_without_buffer_fails():
    with pytest.raises(MappingError, match="ABC"):
        map_design(CASES / "no_buffer.lib", DESIGN, TOP)


def test_missing_library_fails(tmp_path):
    with pytest.raises(MappingError, match="library not read"):
        map_design(tmp_path / "missing.lib", DESIGN, TOP)


# designs that fail
def test_missing_design_fails(tmp_path):
    with pytest.raises(MappingError, match="design file is missing"):
        map_design(CASES / "two_input.lib", tmp_path / "missing.v", TOP)


def test_cell_outside_the_library_fails():
    with pytest.raises(MappingError, match="library lacks: case_hold 1"):
        map_design(CASES / "two_input.lib", CASES / "foreign_cell.v", "foreign_cell")


def test_netlist_without_cells_fails():
    with pytest.raises(MappingError, match="holds no cell"):
        map_design(CASES / "two_input.lib", CASES / "wire_only.v", "wire_only")


def test_unknown_top_fails():
    with pytest.raises(MappingError, match="status 1"):
        map_design(CASES / "two_input.lib", DESIGN, "no_such_top")


# yosys and its output
def test_missing_yosys_fails():
    with pytest.raises(MappingError, match="yosys-missing is not on the PATH"):
        map_design(CASES / "two_input.lib", DESIGN, TOP, yosys="yosys-missing")


def test_clean_fake_run_passes(tmp_path):
    result = map_design(CASES / "two_input.lib", DESIGN, TOP, yosys=fake_yosys(tmp_path))
    assert result.cells == {"case_inv": 1}


@pytest.mark.parametrize("output, status, netlist, reason", [
    ("ERROR: Module `x' not found", 1, None, "status 1: ERROR: Module"),
    ("ERROR: printed on a clean exit", 0, INVERTER, "printed ERROR"),
    ("ABC: Warnings: genlib library reader cannot detect the buffer gate.", 0, INVERTER, "no buffer"),
    ("ABC: Error: Cannot find buffer gate in the library.", 0, INVERTER, "no buffer"),
    ("", 0, None, "wrote no netlist"),
    ("", 0, UNMAPPED, r"lacks: \$_AND_ 1, \$_NOT_ 1"),
    ("", 0, REGISTER, r"mapped netlist: \S*mapped\.v: unparsed statement in majority_parity: 'reg y'"),
    ("", 0, "garbled", r"mapped netlist: \S*mapped\.v: no module in 'garbled'"),
])
def test_faulty_yosys_run_fails(tmp_path, output, status, netlist, reason):
    yosys = fake_yosys(tmp_path, output, status, netlist)
    with pytest.raises(MappingError, match=reason):
        map_design(CASES / "two_input.lib", DESIGN, TOP, yosys=yosys)


# command
def test_main_reports_each_library_and_fails_on_any(capsys):
    good = CASES / "two_input.lib"
    bad = CASES / "inverter_only.lib"
    status = cli.main(["mapping", "--design", str(DESIGN), "--top", TOP, str(good), str(bad)])
    lines = capsys.readouterr().out.splitlines()

    assert status == 1
    assert len(lines) == 2
    assert lines[0].startswith(f"{good}: {TOP} maps to ")
    assert "case_nand2" in lines[0]
    assert lines[1].startswith(f"{bad}: {DESIGN} does not map, ")


def test_main_passes_when_every_library_maps(capsys):
    assert cli.main(["mapping", "--design", str(DESIGN), "--top", TOP, str(CASES / "two_input.lib")]) == 0
    assert len(capsys.readouterr().out.splitlines()) == 1
