"""Liberty reader tests"""

import pytest

from ampel.kit.corners import fd_io_liberty
from ampel.liberty.reader import LibertyError, parse_text, read_library
from ampel.liberty.tree import Attribute, Complex, Group, difference, quoted, values_row
from ampel.liberty.writer import format_group

CELL = "sky130_fd_io__top_xres4v2"


def report(step):
    print(f"reader: {step}")


def library(body: str) -> Group:
    return parse_text(f'library ("demo") {{\n{body}\n}}\n')


# constructs
def test_groups_and_arguments():
    report("groups with quoted, bare, bracketed and empty arguments")
    top = library('cell ("pad") {\n  pin (PAD) { }\n  pin ("DM[2]") { }\n  pin (DM[1]) { }\n  timing () { }\n}')
    assert top.kind == "library" and top.args == ['"demo"']
    cell = top.group("cell", "pad")
    assert [pin.args for pin in cell.groups("pin")] == [["PAD"], ['"DM[2]"'], ["DM[1]"]]
    assert cell.groups("timing") == [Group("timing", [], [])]


def test_attributes_as_written():
    report("simple attributes keep their text")
    top = library('time_unit : "1ns";\n input_threshold_pct_rise : 50.000000 ;\n'
                  'timing_type : non_seq_setup_rising;\n input_voltage : GENERAL_IO_VDDIO_VOLTAGE;\n'
                  'vih : VDDIO * 0.9 ;')
    assert top.body == [
        Attribute("time_unit", '"1ns"'),
        Attribute("input_threshold_pct_rise", "50.000000"),
        Attribute("timing_type", "non_seq_setup_rising"),
        Attribute("input_voltage", "GENERAL_IO_VDDIO_VOLTAGE"),
        Attribute("vih", "VDDIO * 0.9"),
    ]


def test_complex_attributes():
    report("complex attributes, define and a line continuation")
    top = library('define(three_state_pullup_res,library,string);\n'
                  'capacitive_load_unit(1.000000, \\\n  "pf");\n'
                  'values("1, 2", \\\n   "3, 4");\n technology ( "cmos" ) ;')
    assert top.body == [
        Complex("define", ["three_state_pullup_res", "library", "string"]),
        Complex("capacitive_load_unit", ["1.000000", '"pf"']),
        Complex("values", ['"1, 2"', '"3, 4"']),
        Complex("technology", ['"cmos"']),
    ]


def test_comments():
    report("block and line comments anywhere")
    top = library('/* head */ timing() { /* comment */\n'
                  '  related_pin : /* inside */ "A" ; // line comment\n'
                  '  index_1 ( /* first */ "1, 2" ) ;\n}')
    timing = top.group("timing")
    assert timing.body == [Attribute("related_pin", '"A"'), Complex("index_1", ['"1, 2"'])]


def test_bus_type_and_bus():
    report("bus type with bit_from, bus with bit pins")
    top = library('type (gpio_dm_bus) {\n  base_type : array;\n  bit_width : 3 ;\n  bit_from : 2;\n'
                  '  bit_to : 0;\n  downto : true;\n}\n'
                  'cell ("pad") {\n  bus (DM) {\n    bus_type : gpio_dm_bus;\n'
                  '    pin ("DM[2]") { direction : input; }\n  }\n}')
    assert top.group("type", "gpio_dm_bus").attribute("bit_from") == "2"
    bus = top.group("cell").group("bus", "DM")
    assert bus.attribute("bus_type") == "gpio_dm_bus"
    assert bus.group("pin", "DM[2]").attribute("direction") == "input"


def test_missing_semicolon_at_line_end():
    report("quoted value without ';' at a line end")
    top = parse_text('library (demo) {\n  timing () {\n    related_pin : "A"\n    timing_type : combinational;\n'
                     '  }\n  default_operating_conditions : "typ"\t\n}  \n\n')
    assert top.group("timing").attribute("related_pin") == '"A"'
    assert top.attribute("default_operating_conditions") == '"typ"'


def test_group_closing_before_next_statement():
    report("'}' on the line of the next group, CRLF, trailing blanks")
    top = parse_text('library (demo) {\r\n  lu_table_template ("a") {\r\n    variable_1 : time;\r\n'
                     '  }lu_table_template ("b") {\r\n  }}\r\n \t\r\n')
    assert [group.args for group in top.groups("lu_table_template")] == [['"a"'], ['"b"']]


# garbled inputs
@pytest.mark.parametrize("text, line, message", [
    ('library (demo) {\n  cell (a) {\n    area : 1;\n}\n', 5, "'{' of line 1 is not closed"),
    ('library (demo) {\n  area : 1;\n}\n}\n', 4, "'}' closes no group"),
    ('library (demo) {\n  area : 1;\n  pin_name : "A;\n  b : 2;\n}\n', 3, "unterminated string"),
    ('library (demo) {\n  values ("1, 2", \\\n    "3, 4);\n}\n', 3, "unterminated string"),
    ('library (demo) {\n  area : 1.0\n  height : 2.0;\n}\n', 2, "missing ';' after '1.0'"),
    ('library (demo) {\n  define (a, b, c)\n  area : 1;\n}\n', 2, "missing ';'"),
    ('library (demo) {\n  area : "1" }\n', 2, "missing ';'"),
    ('', 1, "empty file"),
    ('/* only a comment */\n', 2, "empty file"),
    ('cell (demo) {\n}\n', 1, "not 'library'"),
])
def test_garbled(text, line, message):
    report(f"garbled input fails at line {line}: {message}")
    with pytest.raises(LibertyError, match=message) as error:
        parse_text(text, "garbled.lib")
    assert str(error.value).startswith(f"garbled.lib:{line}:")
    assert error.value.line == line


def test_missing_file(tmp_path):
    report("missing file names its path")
    with pytest.raises(FileNotFoundError, match="absent.lib"):
        read_library(tmp_path / "absent.lib")


def test_empty_file(tmp_path):
    report("empty file names its path")
    path = tmp_path / "empty.lib"
    path.write_text("\n")
    with pytest.raises(LibertyError, match=f"{path}:1:1: empty file"):
        read_library(path)


# round trip
def test_round_trip_with_table():
    report("format_group then parse_text gives the same tree")
    top = Group("library", [quoted("demo")])
    top.add(Complex("capacitive_load_unit", ["1", '"pf"']))
    template = top.add(Group("lu_table_template", [quoted("delay_2x3")]))
    template.add(Attribute("variable_1", quoted("input_net_transition")))
    template.add(Complex("index_1", [values_row([0.01, 1.5])]))
    template.add(Complex("index_2", [values_row([0.001, 0.01, 0.1])]))
    pin = top.add(Group("cell", [quoted("pad")])).add(Group("pin", ["PAD"]))
    pin.add(Attribute("direction", "output"))
    timing = pin.add(Group("timing", []))
    timing.add(Attribute("related_pin", quoted("A")))
    table = timing.add(Group("cell_rise", [quoted("delay_2x3")]))
    table.add(Complex("values", [values_row([0.1, 0.2, 0.35]), values_row([1.25e-3, 2.0, -7])]))

    again = parse_text(format_group(top), "written")
    assert difference(top, again) is None
    assert again == top


# kit file in place
def test_kit_xres4v2():
    report(f"kit {CELL} tt Liberty read in place")
    top = read_library(fd_io_liberty(CELL, "tt_tt_025C_1v80_3v30"))
    cell = top.group("cell", CELL)
    pin = cell.group("pin", "XRES_H_N")
    timings = pin.groups("timing")
    assert timings and all(timing.attribute("related_pin") for timing in timings)
    assert timings[0].group("cell_rise").complexes("values")
    assert top.complexes("capacitive_load_unit")[0].values == ["1.000000", '"pf"']
