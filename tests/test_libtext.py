"""Liberty text lookup tests"""

import pytest

from ampel.checks import CheckError
from ampel.checks import libtext

TEXT = """library (demo) {
  time_unit : "1ns";
  cell ("pad_a") {
    area : 1234.5;
    leakage_power () {
      when : "!A & B";
      related_pg_pin : VSSD;
      value : 0.25;
    }
    leakage_power () {
      when : "A & B";
      related_pg_pin : VDDIO;
      value : -1.5e-3;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0021;
    }
    pin ("Y") {
      direction : output;
      related_pin_note : none;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          values ("0.1, 0.2", \\
            "0.3, 4e-1");
        }
      }
    }
  }
  cell (pad_b) {
    area : 99;
  }
}
"""


def report(step):
    print(f"libtext: {step}")


# lookup
def test_cells_and_pins():
    report("cells and pins by name")
    assert [name for name, _ in libtext.groups(TEXT, "cell")] == ["pad_a", "pad_b"]
    cell = libtext.cell_body(TEXT, "pad_a")
    assert libtext.attribute(cell, "area") == "1234.5"
    assert libtext.attribute(libtext.cell_body(TEXT, "pad_b"), "area") == "99"
    assert libtext.attribute(libtext.pin_body(cell, "Y"), "direction") == "output"
    assert libtext.attribute(libtext.pin_body(cell, "A"), "capacitance") == "0.0021"


def test_attribute_of_own_level():
    report("attributes of nested groups stay hidden")
    cell = libtext.cell_body(TEXT, "pad_a")
    assert libtext.attribute(cell, "direction") is None
    assert libtext.attribute(cell, "value") is None
    assert libtext.attribute(libtext.pin_body(cell, "Y"), "related_pin") is None


def test_leakage_groups():
    report("leakage groups in order")
    cell = libtext.cell_body(TEXT, "pad_a")
    found = [(libtext.attribute(body, "when"), libtext.attribute(body, "related_pg_pin"),
              float(libtext.attribute(body, "value"))) for _, body in libtext.groups(cell, "leakage_power")]
    assert found == [("!A & B", "VSSD", 0.25), ("A & B", "VDDIO", -1.5e-3)]


def test_table_values():
    report("table values over a continued line")
    cell = libtext.cell_body(TEXT, "pad_a")
    (_, table), = libtext.groups(cell, "cell_rise")
    assert libtext.values(table) == [[0.1, 0.2], [0.3, 0.4]]


def test_missing_names():
    report("missing cell and pin")
    with pytest.raises(CheckError):
        libtext.cell_body(TEXT, "pad_c")
    with pytest.raises(CheckError):
        libtext.pin_body(libtext.cell_body(TEXT, "pad_a"), "Z")


# garbled text
def test_unbalanced_braces():
    report("unbalanced braces")
    text = TEXT[:TEXT.rindex("}")]
    with pytest.raises(CheckError):
        libtext.groups(text, "library")
    with pytest.raises(CheckError):
        libtext.cell_body('cell (pad) { pin (A) { direction : input; }', "pad")


@pytest.mark.parametrize("row", ['"0.1, x2"', '"0.1,, 0.2"', '"0.1 0.2"', '""'])
def test_garbled_values(row):
    report(f"garbled values {row}")
    with pytest.raises(CheckError):
        libtext.values(f"cell_rise (t) {{ values ({row}); }}")


def test_unquoted_values():
    report("values without quoted rows")
    with pytest.raises(CheckError):
        libtext.values("cell_rise (t) { values (0.1, 0.2); }")


def test_no_values():
    report("table without values")
    with pytest.raises(CheckError):
        libtext.values("cell_rise (t) { index_1 (\"0.1\"); }")
