import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from jigstack import liberty
from jigstack.liberty import Attribute, ComplexAttribute, LibertyError

CASES = Path(__file__).parent / "cases" / "liberty"
STDCELL_CORNERS = [
    "fast_1p32V_m40C", "fast_1p65V_m40C", "slow_1p08V_125C",
    "slow_1p35V_125C", "typ_1p20V_25C", "typ_1p50V_25C",
]


def kit_lib(folder):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root) / "ihp-sg13g2" / "libs.ref" / folder / "lib"
    assert path.is_dir(), f"{path} is missing"
    return path


# the reader's count is checked against this scanner, which shares no pattern
# with the reader
_STRING_OR_COMMENT = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|//[^\n]*', re.S)


def comment_count(text):
    # leading text
    rest = text.lstrip()
    while rest.startswith(("/*", "//")):
        if rest.startswith("/*"):
            rest = rest[rest.index("*/") + 2:].lstrip()
        else:
            rest = rest.partition("\n")[2].lstrip()

    return sum(1 for match in _STRING_OR_COMMENT.finditer(rest) if match.group()[0] == "/")


def comment_failures(path, text, library, again):
    failures = []
    if liberty.comments(again) != liberty.comments(library):
        failures.append(f"{path}: comments differ after write")
    expected = comment_count(text)
    if len(liberty.comments(library)) != expected:
        failures.append(f"{path}: {len(liberty.comments(library))} comments kept of {expected}")
    return failures


def round_trip_failures(paths):
    failures = []
    for path in paths:
        try:
            text = Path(path).read_text(encoding="utf-8", errors="surrogateescape")
            library = liberty.parse(text, str(path))
            written = liberty.write(library)
            again = liberty.parse(written, f"{path} (written)")
        except LibertyError as error:
            failures.append(str(error))
            continue
        if liberty.data(again) != liberty.data(library):
            failures.append(f"{path}: data differ after write")
        if written != text:
            failures.append(f"{path}: written text differs from the text read")
        failures += comment_failures(path, text, library, again)
    return failures


# kit round trip
def test_stdcell_folder_holds_the_six_corners():
    names = sorted(path.name for path in kit_lib("sg13g2_stdcell").glob("*.lib"))
    assert names == [f"sg13g2_stdcell_{corner}.lib" for corner in STDCELL_CORNERS]


@pytest.mark.parametrize("corner", STDCELL_CORNERS)
def test_stdcell_round_trip(corner):
    path = kit_lib("sg13g2_stdcell") / f"sg13g2_stdcell_{corner}.lib"
    text = path.read_text()
    library = liberty.parse(text, str(path))
    written = liberty.write(library)
    again = liberty.parse(written, "written")

    assert liberty.data(again) == liberty.data(library)
    assert comment_failures(path, text, library, again) == []
    assert written == text
    assert library.leading_comment.startswith("/*")
    assert "Licensed under the Apache License" in library.leading_comment
    assert written.startswith(library.leading_comment)
    assert again.leading_comment == library.leading_comment

    selection = library.group("wire_load_selection")
    assert selection.complex("wire_load_from_area").values == ["0", "635", "0_1k"]
    assert len(library.groups("cell")) > 50


@pytest.mark.parametrize("folder", ["sg13g2_io", "sg13g2_sram"])
def test_io_and_sram_round_trip(folder):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root) / "ihp-sg13g2" / "libs.ref" / folder / "lib"
    paths = sorted(path.glob("*.lib"))
    assert paths, f"the kit has no {folder} Liberty files in {path}"
    assert round_trip_failures(paths) == []


def test_io_and_sram_round_trip_fails_without_files(monkeypatch, tmp_path):
    (tmp_path / "ihp-sg13g2" / "libs.ref" / "sg13g2_io" / "lib").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(AssertionError, match="no sg13g2_io Liberty files"):
        test_io_and_sram_round_trip("sg13g2_io")


def test_round_trip_covers_every_kit_liberty_file():
    root = kit_lib("sg13g2_stdcell").parents[1]
    folders = {path.relative_to(root).parts[:2] for path in root.rglob("*.lib")}
    assert folders == {("sg13g2_stdcell", "lib"), ("sg13g2_io", "lib"), ("sg13g2_sram", "lib")}


def test_round_trip_notices_a_lost_comment():
    text = (CASES / "comments.lib").read_text()
    assert comment_count(text) == len(liberty.comments(liberty.parse(text))) > 0
    assert comment_count(text + "/* one more */\n") == comment_count(text) + 1
    assert comment_count('library (x) {\n  a : "/* in a string */";\n  b : "x\\"// y";\n}\n') == 0

    library = liberty.parse(text)
    again = liberty.parse(liberty.write(library))
    again.group("cell").closing_comments.clear()
    assert comment_failures("case", text, library, again) == ["case: comments differ after write"]


def test_sram_units_comment_stays_before_library_features():
    path = kit_lib("sg13g2_sram") / "RM_IHPSG13_1P_1024x64_c2_bm_bist_typ_1p20V_25C.lib"
    library = liberty.read(path)
    written = liberty.write(liberty.new_text(library))
    again = liberty.parse(written, "written")
    for tree in (library, again):
        features = tree.complex("library_features")
        assert features is not None
        assert len(features.comments) == 1
        assert "implicit units overview:" in features.comments[0]
        assert features.comments[0].startswith("/*\n")
    assert again.complex("library_features").comments == library.complex("library_features").comments
    assert [node for node, _ in liberty.comments(again)] == [
        "library(RM_IHPSG13_1P_1024x64_c2_bm_bist_typ_1p20V_25C)/library_features"]
    assert "\n  " + features.comments[0] + "\n  library_features (report_delay_calculation);\n" in written


# the writer changes layout only; besides blanks and line breaks it writes a ';'
# after every attribute, where the kit sometimes leaves it out, and its own line
# continuations in value tables
_LAYOUT = re.compile(r'("(?:[^"\\]|\\.)*")|\\\r?\n|;|\s+', re.S)


def squeezed(text):
    return _LAYOUT.sub(lambda match: match.group(1) or "", text)


@pytest.mark.parametrize("folder, name", [
    ("sg13g2_stdcell", "sg13g2_stdcell_typ_1p20V_25C.lib"),
    ("sg13g2_sram", "RM_IHPSG13_1P_1024x64_c2_bm_bist_typ_1p20V_25C.lib"),
])
def test_written_kit_text_differs_only_in_layout(folder, name):
    path = kit_lib(folder) / name
    text = path.read_text(encoding="utf-8", errors="surrogateescape")
    written = liberty.write(liberty.parse(text, str(path)))
    assert squeezed(written) == squeezed(text)
    assert squeezed('a : "x ; y" ;\n  b (1, \\\n 2);') == 'a:"x ; y"b(1,2)'


# kept text
def test_unedited_kit_library_is_written_as_read():
    path = kit_lib("sg13g2_stdcell") / "sg13g2_stdcell_typ_1p20V_25C.lib"
    text = path.read_text()
    assert liberty.write(liberty.read(path)) == text
    assert "values ( \\\n" in text and "capacitive_load_unit (1,pf);" in text


def test_round_trip_names_a_file_whose_text_changes(tmp_path):
    path = tmp_path / "spaced.lib"
    path.write_text("library (x) {\n  a : 1;\n}\n")
    assert round_trip_failures([path]) == []
    path.write_text("library (x) {\n  a : 1 ; ;\n  b (1, 2, ) ;\n}\n")
    assert round_trip_failures([path]) == [f"{path}: written text differs from the text read"]


@pytest.mark.parametrize("before, after", [
    ("library (x) {\n\n  /* unit */\n  a : 1 ;\n}\n", "library (x) {\n\n  /* unit */\n  a : 2;\n}\n"),
    ("library (x) {\n  a : /* unit */ 1;\n}\n", "library (x) {\n  /* unit */\n  a : 2;\n}\n"),
    ("library (x) {\n\ta : 1; b : 1;\n}\n", "library (x) {\n\ta : 2; b : 1;\n}\n"),
])
def test_changed_statement_keeps_its_blanks_and_comments_before_it(before, after):
    library = liberty.parse(before)
    library.set("a", "2")
    assert liberty.write(library) == after


def test_new_statement_takes_the_fixed_indentation():
    library = liberty.parse("library (x) {\n\tpin (A) {\n\t\ta : 1;\n\t}\n}\n")
    library.group("pin").set("b", "2")
    library.children.append(ComplexAttribute("values", ['"1, 2"', '"3, 4"']))
    assert liberty.write(library) == ('library (x) {\n\tpin (A) {\n\t\ta : 1;\n    b : 2;\n\t}\n'
                                      '  values ( \\\n    "1, 2", \\\n    "3, 4" \\\n  );\n}\n')


# a statement read without its ';' gets one only where the next statement or
# brace would otherwise follow it on the same line
@pytest.mark.parametrize("text, removed, written", [
    ("library (x) {\n  a : 1\n  b : 2;\n  c : 3;\n}\n", "b", "library (x) {\n  a : 1\n  c : 3;\n}\n"),
    ("library (x) {\n  a : 1\n  b : 2; c : 3;\n}\n", "b", "library (x) {\n  a : 1; c : 3;\n}\n"),
    ("library (x) {\n  a : 1\n  b : 2; /* two\n lines */ c : 3;\n}\n", "b",
     "library (x) {\n  a : 1 /* two\n lines */ c : 3;\n}\n"),
    ("library (x) {\n  a : 1\n  b : 2;\\\n  c : 3;\n}\n", "b", "library (x) {\n  a : 1;\\\n  c : 3;\n}\n"),
    ("library (x) {\n  a : 1\n  b : 2; ; c : 3;\n}\n", "b", "library (x) {\n  a : 1 ; c : 3;\n}\n"),
    ("library (x) {\n  pin (A) {\n    i (1)\n    b : 2; }\n}\n", "pin(A)/b",
     "library (x) {\n  pin (A) {\n    i (1); }\n}\n"),
    ("library (x) {\n  pin (A) {\n    a : 1\n    b : 2;\n  }\n}\n", "pin(A)/b",
     "library (x) {\n  pin (A) {\n    a : 1\n  }\n}\n"),
])
def test_statement_without_semicolon_stays_apart_from_the_next(text, removed, written):
    library = liberty.parse(text)
    edited = liberty.edit(library, removed)
    assert liberty.write(edited) == written
    assert liberty.data(liberty.parse(written)) == liberty.data(edited)


def test_statement_without_semicolon_before_a_brace_on_its_line_gets_one():
    path = CASES / "complex_without_semicolon.lib"
    text = path.read_text()
    assert liberty.write(liberty.read(path)) == text.replace("6.43) }", "6.43); }").replace("5.4432 }", "5.4432; }")


# own lexeme case
@pytest.fixture(scope="module")
def lexemes():
    return liberty.read(CASES / "lexemes.lib")


def test_lexemes_survive(lexemes):
    again = liberty.parse(liberty.write(lexemes))
    assert liberty.data(again) == liberty.data(lexemes)

    selection = again.group("wire_load_selection", "4_metls_routing")
    assert [area.values for area in selection.children] == [
        ["0", "635", "0_1k"], ["1.27008e+06", "3.1752e+06", "500k"]]
    assert again.attribute("nom_voltage").value == "1.20"
    assert again.attribute("revision").value == "1.0.0"
    assert again.complex("voltage_map").values == ["VDD", "1.20"]
    assert again.complex("define").values == ['"add_pg_pin_to_lib"', '"library"', '"boolean"']
    assert again.group("wire_load").args == ['"0_1k"']
    assert again.leading_comment.startswith("/* lexeme case")
    assert again.group("wire_load").comments == ["/* comments inside the library are not data */"]

    cell = again.group("cell", "lexeme_cell")
    assert cell.value("area") == "9000.0"
    assert cell.group("leakage_power").value("when") == "!A&B"
    assert cell.group("pin", "A_ADDR[9:0]").value("direction") == "input"
    rows = cell.group("pin", "Y").group("timing").group("cell_rise").complex("values").values
    assert rows == ['"0.0807687, 0.15146"', '"-0.116643, 0.187459"']
    table = cell.group("statetable").attribute("table").value
    assert table.startswith('"L L : - : L ,\\\n')
    assert liberty.unquote(table) == "L L : - : L ,               H - : - : N "


def test_layout_and_line_are_not_data(lexemes):
    spread = liberty.parse(liberty.write(lexemes).replace(";\n", " ;\n\n"))
    assert liberty.data(spread) == liberty.data(lexemes)
    assert spread == lexemes
    assert spread.group("cell").line != lexemes.group("cell").line

    bare = liberty.parse(liberty.write(lexemes).replace("/* comments inside the library are not data */", ""))
    assert bare.group("wire_load").comments == []
    assert liberty.data(bare) == liberty.data(lexemes)
    assert bare == lexemes
    assert liberty.comments(bare) != liberty.comments(lexemes)

    changed = liberty.parse(liberty.write(lexemes))
    changed.group("cell").group("leakage_power").set("value", "1.2")
    assert liberty.data(changed) != liberty.data(lexemes)
    assert changed != lexemes


def test_tree_access(lexemes):
    cell = liberty.parse(liberty.write(lexemes)).group("cell")
    assert [pin.args for pin in cell.groups("pin")] == [["A_ADDR[9:0]"], ["Y"]]
    assert cell.group("pin", "Z") is None
    assert cell.attribute("missing") is None
    assert cell.complex("missing") is None
    assert cell.value("missing", None) is None
    with pytest.raises(KeyError):
        cell.value("missing")

    cell.set("area", "12.7008")
    cell.set("cell_footprint", '"inv"')
    assert cell.value("area") == "12.7008"
    assert cell.children[-1] == Attribute("cell_footprint", '"inv"')
    assert cell.value("cell_footprint") == "inv"
    assert ComplexAttribute("index_1", ['"1"'], line=5) == ComplexAttribute("index_1", ['"1"'], line=9)


def test_writer_refuses_a_bad_lexeme(lexemes):
    library = liberty.parse(liberty.write(lexemes))
    library.group("cell").set("area", "1 2")
    with pytest.raises(LibertyError, match="'1 2'"):
        liberty.write(library)


# constructs that other tools write
OTHER_TOOL_CASES = [
    "complex_without_semicolon", "semicolon_after_group", "operator_values",
    "arithmetic_values", "line_comments", "latin1_bytes", "comments", "trailing_comma",
]


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on the PATH"
    return path


def write_case(name, folder):
    written = folder / f"{name}.lib"
    liberty.write_file(written, liberty.read(CASES / f"{name}.lib"))
    return written


@pytest.mark.parametrize("name", OTHER_TOOL_CASES)
def test_other_tool_case_round_trip(name):
    path = CASES / f"{name}.lib"
    text = path.read_text(encoding="utf-8", errors="surrogateescape")
    library = liberty.parse(text, str(path))
    written = liberty.write(library)
    again = liberty.parse(written, f"{name} (written)")
    assert liberty.data(again) == liberty.data(library)
    assert comment_failures(path, text, library, again) == []
    assert liberty.write(again) == written


@pytest.mark.parametrize("name", OTHER_TOOL_CASES)
def test_opensta_reads_written_case(name, tmp_path):
    written = write_case(name, tmp_path)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {{{written}}}\nexit\n")
    result = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output


@pytest.mark.parametrize("name", OTHER_TOOL_CASES)
def test_yosys_reads_written_case(name, tmp_path):
    written = write_case(name, tmp_path)
    result = subprocess.run([tool("yosys"), "-q", "-p", f"read_liberty -lib {written}"],
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "Warning" not in output and "ERROR" not in output, output


def test_missing_tool_fails(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(AssertionError, match="sta is not on the PATH"):
        tool("sta")


def test_complex_attribute_without_semicolon():
    library = liberty.read(CASES / "complex_without_semicolon.lib")
    maps = [child.values for child in library.children
            if isinstance(child, ComplexAttribute) and child.name == "voltage_map"]
    assert maps == [["VDD", "1.20"], ["VSS", "0.0"]]
    assert library.complex("capacitive_load_unit").values == ["1", "pf"]
    assert library.group("wire_load").children == [
        Attribute("area", "0.36"), ComplexAttribute("fanout_length", ["1", "6.43"])]
    assert library.group("cell").children == [Attribute("area", "5.4432")]

    next_line = liberty.parse('library (x) {\n  index_1 ("1")\n}\n')
    assert next_line.children == [ComplexAttribute("index_1", ['"1"'])]
    comment_line = liberty.parse('library (x) {\n  a : 1\n  // note\n  index_1 ("1")\n  // note\n}\n')
    assert comment_line.children == [Attribute("a", "1"), ComplexAttribute("index_1", ['"1"'])]


def test_semicolon_after_group_is_not_data():
    text = (CASES / "semicolon_after_group.lib").read_text()
    plain = text.replace("} ;", "}").replace("};", "}")
    assert plain != text
    library = liberty.parse(text)
    assert liberty.data(library) == liberty.data(liberty.parse(plain))
    assert [pin.args for pin in library.group("cell").groups("pin")] == [["A"], ["Y"]]
    assert liberty.write(library) == text
    assert "};" not in liberty.write(liberty.new_text(library))

    empty = liberty.parse("library (x) {\n  ;\n  a : 1;;\n  b (2); ;\n}\n;\n")
    assert liberty.data(empty) == liberty.data(liberty.parse("library (x) {\n  a : 1;\n  b (2);\n}\n"))


def test_trailing_comma_ends_the_list():
    library = liberty.read(CASES / "trailing_comma.lib")
    assert library.complex("single_area_parameterised").values == ["3.0", "5.5", "8.0"]
    assert library.complex("capacitive_load_unit").values == ["1", "pf"]
    assert library.group("wire_load").args == ['"0_1k"']
    assert library.group("wire_load").complex("fanout_length").values == ["1", "6.43"]

    text = (CASES / "trailing_comma.lib").read_text()
    plain = re.sub(r",\s*\)", ")", text)
    assert plain != text
    assert liberty.data(library) == liberty.data(liberty.parse(plain))
    assert "single_area_parameterised (3.0, 5.5, 8.0);" in liberty.write(library)


@pytest.mark.parametrize("values, found", [
    ("3.0, , 5.5", "','"), (", ", "','"), (",", "','"), ("3.0, ,", "','"), ("3.0,,", "','"),
])
def test_empty_value_in_a_list_is_refused(values, found):
    text = f"library (x) {{\n  single_area_parameterised ( {values} ) ;\n}}\n"
    with pytest.raises(LibertyError) as caught:
        liberty.parse(text, "case.lib")
    assert str(caught.value) == f"case.lib:2: expected a value in single_area_parameterised (...), found {found}"


def test_operator_values_keep_their_lexemes():
    library = liberty.read(CASES / "operator_values.lib")
    cell = library.group("cell")
    assert cell.group("ff").children == [
        Attribute("next_state", "!D"), Attribute("clocked_on", "CLK"),
        Attribute("clear", "RESET_B'"), Attribute("preset", "SET_B ^ RESET_B")]
    assert cell.group("pin", "Q").value("function") == "IQ & RESET_B"
    assert cell.group("pin", "Q_N").value("function") == "IQN | SET_B"
    written = liberty.write(liberty.new_text(library))
    assert "next_state : !D;" in written
    assert "preset : SET_B ^ RESET_B;" in written


def test_arithmetic_values_keep_their_lexemes():
    library = liberty.read(CASES / "arithmetic_values.lib")
    values = {attribute.name: attribute.value
              for name in ("input_voltage", "output_voltage") for attribute in library.group(name).children}
    assert values == {
        "vil": "0.3 * VDD", "vih": "0.7 * VDD", "vimin": "-0.5", "vimax": "VDD + 0.5",
        "vol": "VDD / 10", "voh": "0.9 * VDD", "vomin": "-0.5", "vomax": "VDD + 0.5",
    }

    blanks = liberty.parse("library (x) {\n  a : 0.3  *\tVDD;\n  b : 0.3*VDD;\n  c : !(A & B);\n}\n")
    assert [attribute.value for attribute in blanks.children] == ["0.3  *\tVDD", "0.3*VDD", "!(A & B)"]
    assert "a : 0.3  *\tVDD;" in liberty.write(blanks)


@pytest.mark.parametrize("value", ["0.3 /* c */ * VDD", "(0.3 * VDD", "0.3 * VDD)", "0.3 *", "D CLK"])
def test_writer_refuses_a_bad_expression(lexemes, value):
    library = liberty.parse(liberty.write(lexemes))
    library.set("nom_voltage", "(0.3 * VDD)")
    assert "nom_voltage : (0.3 * VDD);" in liberty.write(library)
    library.set("nom_voltage", value)
    with pytest.raises(LibertyError, match="is not a Liberty value"):
        liberty.write(library)


def test_line_comments_are_not_data():
    path = CASES / "line_comments.lib"
    library = liberty.read(path)
    assert library.leading_comment == ("/* line comments, which Yosys reads and OpenSTA does not */\n"
                                       "/* a line comment before the library */")
    assert [child.name for child in library.children] == [
        "delay_model", "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
        "pulling_resistance_unit", "capacitive_load_unit", "cell"]
    cell = library.group("cell")
    assert cell.attribute("cell_footprint").value == '"a//b"'
    assert cell.group("pin", "A").children == [Attribute("direction", "input")]
    assert library.attribute("delay_model").comments == ["// after an opening brace"]
    assert cell.comments == ["// after a complex attribute", "// on a line of its own",
                             "/* a block comment that holds // is one comment */"]
    assert cell.closing_comments == ["// after a closing brace"]

    bare = liberty.parse(re.sub(r"(?m) *// [a-z ]+$", "", path.read_text()))
    assert liberty.comments(bare) == (("library(line_comments)/cell(comment_cell)",
                                       "a block comment that holds // is one comment"),)
    assert bare.children == library.children

    written = liberty.write(library)
    assert [match.group() for match in _STRING_OR_COMMENT.finditer(written) if match.group()[0] != '"'] == [
        "/* line comments, which Yosys reads and OpenSTA does not */", "/* a line comment before the library */",
        "/* after an opening brace */", "/* after a simple attribute */", "/* after a complex attribute */",
        "/* on a line of its own */", "/* a block comment that holds // is one comment */",
        "/* after a closing brace */"]

    between = liberty.parse("/* a */\n// b\n/* c */\nlibrary (x) {\n}\n")
    assert between.leading_comment == "/* a */\n/* b */\n/* c */"
    assert liberty.comments(between) == ()

    spelled = liberty.parse("library (x) {\n  //x\n  a : 1; /* y */\n  //\n}\n")
    assert liberty.comments(spelled) == liberty.comments(
        liberty.parse("library (x) {\n  /* x */\n  a : 1;\n  // y\n  /**/\n}\n"))
    assert liberty.write(spelled) == "library (x) {\n  /* x */\n  a : 1;\n  /* y */\n  /* */\n}\n"


def test_comments_case_keeps_every_comment():
    path = CASES / "comments.lib"
    library = liberty.read(path)
    assert library.leading_comment == "/* comments at every place a statement can hold one */"
    expected = [
        ("library(comments)", "between the library name and its parenthesis"),
        ("library(comments)/delay_model", "before a simple attribute"),
        ("library(comments)/time_unit", "before the colon"),
        ("library(comments)/voltage_unit", "between the colon and the value"),
        ("library(comments)/current_unit", "before the semicolon"),
        ("library(comments)/capacitive_load_unit", "a line comment before a complex attribute"),
        ("library(comments)/capacitive_load_unit", "inside an argument list"),
        ("library(comments)/voltage_map", "before the closing parenthesis"),
        ("library(comments)/voltage_map", "before the semicolon"),
        ("library(comments)/input_voltage(cmos_input)",
         "a block comment over several lines,\n      whose inner lines keep their layout"),
        ("library(comments)/input_voltage(cmos_input)/vil", "inside an unquoted value"),
        ("library(comments)/input_voltage(cmos_input)/vih", "after an unquoted value"),
        ("library(comments)/cell(comment_cell)", "between the cell name and its parenthesis"),
        ("library(comments)/cell(comment_cell)", "before the cell name"),
        ("library(comments)/cell(comment_cell)", "after the cell name"),
        ("library(comments)/cell(comment_cell)", "before the opening brace"),
        ("library(comments)/cell(comment_cell)/pin(A)", "a line comment after a statement"),
        ("library(comments)/cell(comment_cell)/pin(A)/}", "before the closing brace of a pin"),
        ("library(comments)/cell(comment_cell)/pin(Y)", "between a closing brace and its semicolon"),
        ("library(comments)/cell(comment_cell)/}", "a line comment before the closing brace of a cell"),
        ("library(comments)/}", "before the closing brace of the library"),
        ("library(comments)}", "after the library"),
        ("library(comments)}", "a line comment after the library"),
    ]
    assert list(liberty.comments(library)) == expected

    written = liberty.write(library)
    again = liberty.parse(written, "written")
    assert list(liberty.comments(again)) == expected
    assert liberty.data(again) == liberty.data(library)
    assert liberty.write(again) == written

    # verbatim text on the nodes
    voltage = library.group("input_voltage")
    assert voltage.attribute("vil").value == "0.3 * VDD"
    assert voltage.attribute("vil").comments == ["/* inside an unquoted value */"]
    assert library.trailing_comments == ["/* after the library */", "// a line comment after the library"]
    assert again.trailing_comments == ["/* after the library */", "/* a line comment after the library */"]
    assert voltage.comments[0].startswith("/*\n    a block comment over several lines,\n")

    # the text as read, but for the statements that hold a '//' comment
    assert written == (path.read_text()
                       .replace("  // a line comment before a complex attribute\n"
                                "  capacitive_load_unit (1, /* inside an argument list */ pf);",
                                "  /* a line comment before a complex attribute */\n"
                                "  /* inside an argument list */\n  capacitive_load_unit (1, pf);")
                       .replace("    area : 5.4432; // a line comment after a statement\n",
                                "    area : 5.4432;\n    /* a line comment after a statement */\n")
                       .replace("// a line comment before", "/* a line comment before")
                       .replace("closing brace of a cell\n", "closing brace of a cell */\n")
                       .replace("// a line comment after the library\n", "/* a line comment after the library */\n"))

    # layout of the written text with the fixed indentation
    written = liberty.write(liberty.new_text(library))
    assert written.startswith("/* comments at every place a statement can hold one */\n\n"
                              "library (comments) /* between the library name and its parenthesis */ {\n"
                              "  /* before a simple attribute */\n  delay_model : table_lookup;\n")
    assert ("\n  /*\n    a block comment over several lines,\n      whose inner lines keep their layout\n  */\n"
            "  input_voltage (cmos_input) {\n") in written
    assert ("\n      /* before the closing brace of a pin */\n    }\n"
            "    /* between a closing brace and its semicolon */\n    pin (Y) {\n") in written
    assert written.endswith("  /* before the closing brace of the library */\n}\n"
                            "/* after the library */\n/* a line comment after the library */\n")

    # comments are not data; no string in the case holds a comment mark, and the
    # reader takes a comment and its blanks inside a value as one blank
    bare = liberty.parse(re.sub(r"[ \t]*(?:/\*.*?\*/|//[^\n]*)[ \t]*", " ", path.read_text(), flags=re.S))
    assert liberty.comments(bare) == ()
    assert bare.children == library.children


def test_line_comment_holding_block_end_is_refused():
    path = CASES / "line_comment_holding_block_end.lib"
    library = liberty.read(path)
    assert library.group("cell").attribute("area").comments == ["// area in um2 */ from the layout"]
    with pytest.raises(LibertyError) as caught:
        liberty.write(library)
    assert str(caught.value) == (f"{path}:12: the comment '// area in um2 */ from the layout' before area "
                                 f"holds '*/', so it cannot be written as a /* */ comment")


@pytest.mark.parametrize("text, line, where", [
    ("// a */ b\nlibrary (x) {\n  a : 1;\n}\n", 2, "before library (x)"),
    ("library // a */ b\n(x) {\n  a : 1;\n}\n", 1, "in library (x)"),
    ("library (x) {\n  a : 1;\n  pin (A) {\n  // a */ b\n  }\n}\n", 3, "before the closing brace of pin (A)"),
    ("library (x) {\n  a : 1;\n}\n// a */ b\n", 1, "after library (x)"),
])
def test_line_comment_holding_block_end_is_refused_anywhere(text, line, where):
    library = liberty.parse(text, "case.lib")
    with pytest.raises(LibertyError) as caught:
        liberty.write(library)
    assert str(caught.value).startswith(f"case.lib:{line}: the comment '// a */ b' {where} holds '*/'")


@pytest.mark.parametrize("comment", ["note", "/* a */ b */", "// a\nb : 1;", 7])
def test_writer_refuses_a_bad_comment(lexemes, comment):
    library = liberty.parse(liberty.write(lexemes), "header.lib")
    library.group("cell").comments.append(comment)
    with pytest.raises(LibertyError, match="^header.lib:[0-9]+: .* before cell \\(lexeme_cell\\) "
                                           "is not a Liberty comment"):
        liberty.write(library)


def test_latin1_bytes_survive(tmp_path):
    path = CASES / "latin1_bytes.lib"
    assert b"25 \xb0C" in path.read_bytes()
    library = liberty.read(path)
    written = write_case("latin1_bytes", tmp_path)
    data = written.read_bytes()
    assert data.startswith(b"/* operating point 25 \xb0C, written in Latin-1 */\n")
    assert b'comment : "typical corner at 25 \xb0C";' in data
    assert liberty.data(liberty.read(written)) == liberty.data(library)


def test_message_shows_a_byte_that_is_not_utf8():
    text = b'library (x) {\n  "a\xe9" : 1;\n}\n'.decode("utf-8", "surrogateescape")
    with pytest.raises(LibertyError) as caught:
        liberty.parse(text, "case.lib")
    assert str(caught.value) == "case.lib:2: unexpected '\"a\\xe9\"'"
    assert str(caught.value).encode("utf-8")


# bad input
@pytest.mark.parametrize("name, line, what", [
    ("unterminated_group", 2, "not closed"),
    ("stray_token", 5, "unexpected '&'"),
    ("missing_semicolon", 4, "expected ';'"),
    ("unterminated_string", 4, "unterminated string"),
    ("unbalanced_expression", 12, "unbalanced parentheses in next_state : !(D & CLK"),
    ("line_comment_without_semicolon", 13, "the '//' comment after function needs a ';'"),
    ("latin1_name", 10, "byte 0xe9 outside a comment or string is not UTF-8"),
])
def test_bad_input_names_file_and_line(name, line, what):
    path = CASES / f"{name}.lib"
    with pytest.raises(LibertyError) as caught:
        liberty.read(path)
    message = str(caught.value)
    assert message.startswith(f"{path}:{line}: ")
    assert what in message


@pytest.mark.parametrize("text", [
    "library (x) {\n  a : 1;\n}\n}\n",
    "a : 1;\nlibrary (x) {\n}\n",
    "library (x) {\n  a : 1; /* open\n}\n",
    "library (x) {\n  index_1 (\"1\") // no semicolon\n}\n",
    "library (x) {\n  a : 1 // no semicolon\n}\n",
    "library (x) {\n  a : D CLK;\n}\n",
    "library (x) {\n  a : D & ;\n}\n",
    "library (x) {\n  a : & D;\n}\n",
    "library (x) {\n  a : (D & CLK));\n}\n",
    "",
])
def test_garbage_is_refused(text):
    with pytest.raises(LibertyError, match="^case.lib:[0-9]+: "):
        liberty.parse(text, "case.lib")


# units
def test_kit_units():
    path = kit_lib("sg13g2_stdcell") / "sg13g2_stdcell_typ_1p20V_25C.lib"
    assert liberty.units(liberty.read(path)) == {
        "time": 1e-9, "voltage": 1.0, "current": 1e-6,
        "leakage_power": 1e-12, "capacitance": 1e-12, "resistance": 1e3,
    }


def test_other_prefixes(lexemes):
    assert liberty.units(lexemes) == {
        "time": 1e-12, "voltage": 1.0, "current": 1e-3,
        "leakage_power": 1e-9, "capacitance": 1e-15, "resistance": 1.0,
    }


def test_missing_leakage_power_unit(lexemes):
    library = liberty.parse(liberty.write(lexemes), "header.lib")
    library.children.remove(library.attribute("leakage_power_unit"))
    with pytest.raises(LibertyError, match="^header.lib:[0-9]+: .*leakage_power_unit"):
        liberty.units(library)


@pytest.mark.parametrize("name, lexeme", [
    ("leakage_power_unit", '"1qW"'),
    ("leakage_power_unit", '"1pA"'),
    ("time_unit", '"ns"'),
])
def test_garbled_unit(lexemes, name, lexeme):
    library = liberty.parse(liberty.write(lexemes), "header.lib")
    library.set(name, lexeme)
    with pytest.raises(LibertyError, match=f"^header.lib:[0-9]+: {name}"):
        liberty.units(library)


def test_garbled_capacitive_load_unit(lexemes):
    library = liberty.parse(liberty.write(lexemes), "header.lib")
    library.complex("capacitive_load_unit").values = ["1", "qf"]
    with pytest.raises(LibertyError, match="capacitive_load_unit"):
        liberty.units(library)
