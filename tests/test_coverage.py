import os
import re
from pathlib import Path

import pytest

from jigstack import cli, coverage, mapping
from jigstack.coverage import CoverageError
from jigstack.netlist import NetlistError

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "coverage"
HIERARCHY = CASES / "hierarchy.v"
CELLS = CASES / "cells.lib"
OTHER = CASES / "other.lib"
VIEW = ROOT / "lib" / "jigstack_sg13g2_typ_1p20V_25C.lib"
TWO_TOPS = """
module first(a, y);
  input a;
  output y;
  sg13g2_inv_1 i (.A(a), .Y(y));
endmodule

module second(a, y);
  input a;
  output y;
  sg13g2_inv_1 i (.A(a), .Y(y));
endmodule
"""
LOOP = """
module outer(a, y);
  input a;
  output y;
  inner i (.a(a), .y(y));
endmodule

module inner(a, y);
  input a;
  output y;
  outer o (.a(a), .y(y));
endmodule
"""
EMPTY = """
module empty(a, y);
  input a;
  output y;
  assign y = a;
endmodule
"""


def kit_typical():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"


def run(argv, capsys):
    status = cli.main(["coverage", *map(str, argv)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def mapped(library, folder):
    result = mapping.map_design(library, mapping.DESIGN, mapping.TOP, workdir=folder)
    return folder / "mapped.v", result.cells


def share_line(missing, total, libraries):
    return (f"{missing} of {total} instances ({100 * missing / total:.1f} %) have no leakage in "
            f"{', '.join(map(str, libraries))}")


# counts of a hierarchical netlist

def test_instances_are_counted_through_the_hierarchy():
    assert coverage.read_netlist(HIERARCHY) == {
        "pad": 1, "sg13g2_and2_1": 2, "sg13g2_inv_1": 3, "sg13g2_or2_1": 1, "sg13g2_xor2_1": 2,
    }


def test_a_submodule_is_counted_at_its_own_top():
    assert coverage.read_netlist(HIERARCHY, "half") == {"sg13g2_and2_1": 1, "sg13g2_xor2_1": 1}


def test_the_table_and_share_of_the_case_netlist(capsys):
    status, out, err = run([HIERARCHY, CELLS], capsys)
    assert status == 1 and not err
    lines = out.splitlines()
    assert lines[0].split() == ["cell", "instances", "leakage", "found"]
    assert [line.split()[:3] for line in lines[1:-1]] == [
        ["pad", "1", "no"],
        ["sg13g2_and2_1", "2", "yes"],
        ["sg13g2_inv_1", "3", "no"],
        ["sg13g2_or2_1", "1", "no"],
        ["sg13g2_xor2_1", "2", "yes"],
    ]
    assert lines[1].endswith("not in any library")
    assert lines[2].endswith(f"cell_leakage_power and no states in {CELLS}")
    assert lines[4].endswith(f"no leakage in {CELLS}")
    assert lines[5].endswith(f"2 states in {CELLS}")
    assert lines[-1] == f"5 of 9 instances (55.6 %) have no leakage in {CELLS}"


def test_allow_missing_gives_status_0_with_the_same_table(capsys):
    _, refused, _ = run([HIERARCHY, CELLS], capsys)
    status, allowed, err = run([HIERARCHY, CELLS, "--allow-missing"], capsys)
    assert status == 0 and not err
    assert allowed == refused


@pytest.mark.parametrize("libraries", [[CELLS, OTHER], [OTHER, CELLS]])
def test_leakage_in_any_library_covers_a_cell_in_either_order(libraries, capsys):
    status, out, _ = run([HIERARCHY, *libraries], capsys)
    assert status == 1
    rows = {line.split()[0]: line for line in out.splitlines()[1:-1]}
    assert rows["sg13g2_or2_1"].split()[2] == "yes"
    assert rows["sg13g2_or2_1"].endswith(f"1 state in {OTHER}")
    assert rows["sg13g2_xor2_1"].endswith(f"in {libraries[0]}")
    assert out.splitlines()[-1] == share_line(4, 9, libraries)


def test_one_instance_without_leakage_fails_and_none_passes(tmp_path, capsys):
    netlist = tmp_path / "two.v"
    netlist.write_text("module two(a, b, y, z);\n  input a;\n  input b;\n  output y;\n  output z;\n"
                       "  sg13g2_xor2_1 x (.A(a), .B(b), .X(y));\n  sg13g2_or2_1 o (.A(a), .B(b), .X(z));\n"
                       "endmodule\n")
    status, out, _ = run([netlist, CELLS], capsys)
    assert status == 1 and out.splitlines()[-1] == share_line(1, 2, [CELLS])
    status, out, _ = run([netlist, CELLS, OTHER], capsys)
    assert status == 0 and out.splitlines()[-1] == share_line(0, 2, [CELLS, OTHER])


# designs mapped by Yosys

def test_a_written_view_covers_the_design_mapped_with_it(tmp_path, capsys):
    netlist, cells = mapped(VIEW, tmp_path)
    status, out, err = run([netlist, VIEW], capsys)
    assert status == 0, err
    lines = out.splitlines()
    assert {line.split()[0]: int(line.split()[1]) for line in lines[1:-1]} == cells
    assert all(line.split()[2] == "yes" for line in lines[1:-1])
    assert lines[-1] == share_line(0, sum(cells.values()), [VIEW])


def test_the_kit_library_covers_the_design_mapped_with_it(tmp_path, capsys):
    netlist, cells = mapped(kit_typical(), tmp_path)
    status, out, err = run([netlist, kit_typical()], capsys)
    assert status == 0, err
    lines = out.splitlines()
    assert {line.split()[0]: int(line.split()[1]) for line in lines[1:-1]} == cells
    assert lines[-1] == share_line(0, sum(cells.values()), [kit_typical()])


def test_a_view_covers_some_cells_of_a_kit_mapping(tmp_path, capsys):
    netlist, cells = mapped(kit_typical(), tmp_path)
    written = mapping.library_cells(VIEW)
    absent = {cell: count for cell, count in cells.items() if cell not in written}
    assert absent and len(absent) < len(cells)

    status, out, _ = run([netlist, VIEW], capsys)
    assert status == 1
    rows = {line.split()[0]: line for line in out.splitlines()[1:-1]}
    for cell in cells:
        assert rows[cell].endswith("not in any library") == (cell in absent), rows[cell]
    assert out.splitlines()[-1] == share_line(sum(absent.values()), sum(cells.values()), [VIEW])

    status, allowed, _ = run([netlist, VIEW, "--allow-missing"], capsys)
    assert status == 0 and allowed == out


# top module

def test_two_unconnected_modules_are_named(tmp_path, capsys):
    netlist = tmp_path / "two_tops.v"
    netlist.write_text(TWO_TOPS)
    status, _, err = run([netlist, CELLS], capsys)
    assert status == 1
    assert f"{netlist}: modules that no other module instantiates: first, second; give --top" in err
    assert coverage.read_netlist(netlist, "second") == {"sg13g2_inv_1": 1}


def test_a_loop_of_modules_has_no_top(tmp_path):
    netlist = tmp_path / "loop.v"
    netlist.write_text(LOOP)
    with pytest.raises(CoverageError, match="no other module instantiates: none"):
        coverage.read_netlist(netlist)
    with pytest.raises(CoverageError, match="module outer instantiates itself through outer inner"):
        coverage.read_netlist(netlist, "outer")


def test_an_unknown_top_fails(capsys):
    status, _, err = run([HIERARCHY, CELLS, "--top", "nokit"], capsys)
    assert status == 1 and "no module nokit; the netlist holds half, pad, adder" in err


def test_a_top_without_instances_fails(tmp_path):
    netlist = tmp_path / "empty.v"
    netlist.write_text(EMPTY)
    with pytest.raises(CoverageError, match="module empty holds no cell instance"):
        coverage.read_netlist(netlist)


def test_a_module_defined_twice_fails(tmp_path):
    netlist = tmp_path / "twice.v"
    netlist.write_text(TWO_TOPS.replace("module second", "module first"))
    with pytest.raises(NetlistError, match="module first is defined twice"):
        coverage.read_netlist(netlist)


# unreadable inputs

def test_a_missing_netlist_fails_with_its_name(tmp_path, capsys):
    missing = tmp_path / "missing.v"
    status, out, err = run([missing, CELLS], capsys)
    assert status == 1 and not out
    assert f"jigstack coverage: {missing}: netlist not read" in err


@pytest.mark.parametrize("name, message", [
    ("garbled.lib", r"garbled\.lib:\d+: "),
    ("missing.lib", r"missing\.lib: library not read: "),
])
def test_an_unreadable_library_fails_with_its_name(name, message, tmp_path, capsys):
    library = tmp_path / name
    if name == "garbled.lib":
        library.write_text(CELLS.read_text().replace("value : 41.0;", "value : (41.0;"))
    status, out, err = run([HIERARCHY, CELLS, library], capsys)
    assert status == 1 and not out
    assert re.search(rf"jigstack coverage: {tmp_path}/{message}", err), err


def test_a_garbled_netlist_fails_with_its_name(tmp_path, capsys):
    netlist = tmp_path / "garbled.v"
    netlist.write_text(HIERARCHY.read_text().replace("endmodule\n\nmodule pad", "\nmodule pad"))
    status, _, err = run([netlist, CELLS], capsys)
    assert status == 1 and f"jigstack coverage: {netlist}: " in err


def test_a_library_without_cells_fails(tmp_path):
    library = tmp_path / "empty.lib"
    library.write_text("library (empty) {\n  leakage_power_unit : 1pW;\n}\n")
    with pytest.raises(CoverageError, match="empty.lib: library holds no cell"):
        coverage.library_leakage(library)


def test_no_instance_cannot_be_reported():
    with pytest.raises(CoverageError, match="no instance"):
        coverage.report([], [str(CELLS)])
