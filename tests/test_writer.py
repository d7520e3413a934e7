"""Liberty writer tests"""

import pytest
from liberty.parser import parse_liberty

from ampel.liberty.tree import Attribute, Complex, Group, number, quoted, unquote, values_row
from ampel.liberty.writer import format_group, write_library

ROWS = [[1e-12, 2.5, -3.0], [4.0, 5.123456789, 6000.0], [-0.0071, 0.0, 123456789.0]]


def report(step):
    print(f"writer: {step}")


def small_library() -> Group:
    library = Group("library", [quoted("demo")])
    library.add(Attribute("time_unit", quoted("1ns")))
    library.add(Complex("capacitive_load_unit", ["1", "pf"]))
    template = library.add(Group("power_lut_template", ["energy_3x3"]))
    template.add(Attribute("variable_1", "input_transition_time"))
    template.add(Attribute("variable_2", "total_output_net_capacitance"))
    template.add(Complex("index_1", [values_row([0.1, 0.5, 2.0])]))
    template.add(Complex("index_2", [values_row([0.005, 0.05, 0.5])]))

    cell = library.add(Group("cell", [quoted("pad")]))
    cell.add(Attribute("area", number(1234.5)))
    leakage = cell.add(Group("leakage_power", []))
    leakage.add(Attribute("when", quoted("!A & B")))
    leakage.add(Attribute("related_pg_pin", "VDDIO"))
    leakage.add(Attribute("value", number(-2.5e-3)))

    pin = cell.add(Group("pin", ["Y"]))
    pin.add(Attribute("direction", "output"))
    pin.add(Attribute("function", quoted("(!S & A) | (S & B)")))
    power = pin.add(Group("internal_power", []))
    power.add(Attribute("related_pin", quoted("A")))
    power.add(Attribute("when", quoted("!S")))
    table = power.add(Group("rise_power", ["energy_3x3"]))
    table.add(Complex("values", [values_row(row) for row in ROWS]))
    return library


# tree
def test_tree_lookup():
    report("tree lookup and set")
    library = small_library()
    cell = library.group("cell", "pad")
    assert cell is not None and library.group("cell", "other") is None
    assert cell.attribute("area") == "1234.5"
    cell.set("area", "99")
    cell.set("dont_use", "true")
    assert cell.attribute("area") == "99" and cell.attribute("dont_use") == "true"
    assert [group.kind for group in cell.groups()] == ["leakage_power", "pin"]
    assert unquote(quoted('a "b"')) == 'a \\"b\\"'
    assert unquote("plain") == "plain"


# round trip through liberty-parser
def test_round_trip(tmp_path):
    report("write, read back with liberty-parser")
    path = write_library(small_library(), tmp_path / "lib" / "demo.lib", first_line="demo library")
    text = path.read_text()
    assert text.startswith("/* demo library */\n")
    parsed = parse_liberty(text)

    assert parsed.group_name == "library" and parsed.args[0] == "demo"
    assert parsed["time_unit"] == "1ns"
    assert parsed.get_attributes("capacitive_load_unit") == [[1, "pf"]]
    template = parsed.get_group("power_lut_template", "energy_3x3")
    assert template["variable_2"] == "total_output_net_capacitance"
    assert list(template.get_array("index_2")[0]) == pytest.approx([0.005, 0.05, 0.5], rel=1e-12)

    cell = parsed.get_group("cell", "pad")
    assert cell["area"] == pytest.approx(1234.5)
    leakage = cell.get_group("leakage_power")
    assert leakage["when"] == "!A & B"
    assert str(leakage["related_pg_pin"]) == "VDDIO"
    assert leakage["value"] == pytest.approx(-2.5e-3, rel=1e-12)

    pin = cell.get_group("pin", "Y")
    assert str(pin["direction"]) == "output"
    assert pin["function"] == "(!S & A) | (S & B)"
    power = pin.get_group("internal_power")
    assert power["related_pin"] == "A" and power["when"] == "!S"
    table = power.get_group("rise_power", "energy_3x3").get_array("values")
    assert table.shape == (3, 3)
    for read, row in zip(table.tolist(), ROWS):
        assert read == pytest.approx(row, rel=1e-6, abs=0.0)


def test_values_on_continued_lines():
    report("one table row per line")
    text = format_group(small_library())
    lines = [line.strip() for line in text.splitlines()]
    start = next(index for index, line in enumerate(lines) if line.startswith("values ("))
    assert lines[start].endswith(", \\")
    assert lines[start + 1].endswith(", \\")
    assert lines[start + 2].endswith(");")


def test_not_a_statement():
    report("unknown statement")
    group = Group("cell", ["x"])
    group.add(3.0)
    with pytest.raises(TypeError):
        format_group(group)


# number formatting
@pytest.mark.parametrize("value, text", [
    (1e-12, "1e-12"),
    (0.0, "0"),
    (-0.0, "0"),
    (-3.5, "-3.5"),
    (-2.5e-15, "-2.5e-15"),
    (1.23456789, "1.234568"),
    (123456789.0, "1.234568e8"),
    (1 / 3, "0.3333333"),
    (1e-5, "1e-5"),
    (0.1, "0.1"),
    (2.0, "2"),
])
def test_number(value, text):
    report(f"number {value!r}")
    assert number(value) == text
    assert float(text) == pytest.approx(value, rel=5e-7)


def test_number_digits():
    report("number with 3 digits")
    assert number(1.23456789, digits=3) == "1.23"
    assert values_row([1e-12, -0.5, 0]) == '"1e-12, -0.5, 0"'
