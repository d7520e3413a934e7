"""Kit Liberty header tests"""

import pytest

from ampel.kit.corners import CORNERS, corner
from ampel.kit.header import HeaderError, kit_header, read_header
from ampel.liberty.tree import Attribute, Complex, Group

SMALL = """/* small library
   for parser tests */
library ("small") {
  define(signal_voltage_type, pin, string);
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit(1.000000, \\
    "pf");
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  default_fanout_load : 0.0;
  voltage_map("VCCD", 1.8);
  operating_conditions ("typical") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  cell ("pad") {
    area : 1.0
  }
}
"""

TT_STATEMENTS = [
    "delay_model",
    "voltage_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
    "time_unit",
    "capacitive_load_unit",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_derate_from_library",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
    *["voltage_map"] * 11,
    "operating_conditions",
    "default_operating_conditions",
]


def report(step):
    print(f"header: {step}")


def names(statements):
    return [statement.kind if isinstance(statement, Group) else statement.name for statement in statements]


def line_of(text, start):
    return next(number for number, line in enumerate(text.splitlines(), start=1) if line.strip().startswith(start))


def write(tmp_path, text):
    path = tmp_path / "garbled.lib"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def tt():
    return kit_header("tt_tt_025C_1v80_3v30")


@pytest.mark.parametrize("name", list(CORNERS))
def test_corner_reads(name):
    report(f"corner {name}")
    header = kit_header(name)
    assert header.voltages == corner(name).supply_voltages()
    assert header.temperature == corner(name).temperature
    assert names(header.statements) == TT_STATEMENTS


def test_tt_numbers(tt):
    report("tt thresholds, derate and units")
    assert tt.thresholds == {
        "input_threshold_pct_rise": 50.0,
        "input_threshold_pct_fall": 50.0,
        "output_threshold_pct_rise": 50.0,
        "output_threshold_pct_fall": 50.0,
        "slew_lower_threshold_pct_rise": 20.0,
        "slew_lower_threshold_pct_fall": 20.0,
        "slew_upper_threshold_pct_rise": 80.0,
        "slew_upper_threshold_pct_fall": 80.0,
    }
    assert tt.slew_derate == 1.0
    assert tt.time_unit_s == pytest.approx(1e-9)
    assert tt.capacitance_unit_f == pytest.approx(1e-12)
    assert tt.voltage_unit_v == 1.0
    assert tt.current_unit_a == pytest.approx(1e-3)
    assert tt.leakage_power_unit_w == pytest.approx(1e-9)
    assert tt.temperature == 25.0
    assert tt.nominal == {"process": 1.0, "temperature": 25.0, "voltage": 1.8}


def test_tt_voltage_map(tt):
    report("tt voltage_map")
    assert tt.voltages == {
        "VSS": 0.0,
        "VCCD": 1.8,
        "VCCHIB": 1.8,
        "VDDA": 3.3,
        "VDDIO": 3.3,
        "VDDIO_Q": 3.3,
        "VSSA": 0.0,
        "VSSD": 0.0,
        "VSSIO": 0.0,
        "VSSIO_Q": 0.0,
        "VSWITCH": 3.3,
    }


def test_tt_statements(tt):
    report("tt statements as written")
    assert "default_fanout_load" not in names(tt.statements)
    assert tt.statements[0] == Attribute("delay_model", '"table_lookup"')
    assert Complex("capacitive_load_unit", ["1.000000", '"pf"']) in tt.statements
    assert Complex("voltage_map", ['"VDDIO"', "3.300000"]) in tt.statements
    conditions = tt.statements[-2]
    assert conditions.args == ['"tt_tt_1p80v_x_3p30v_025C"']
    assert names(conditions.body) == ["process", "temperature", "voltage", "tree_type"]
    assert tt.statements[-1] == Attribute("default_operating_conditions", '"tt_tt_1p80v_x_3p30v_025C"')


def test_small_reads(tmp_path):
    report("small library up to its cell")
    header = read_header(write(tmp_path, SMALL))
    assert names(header.statements)[-2:] == ["operating_conditions", "default_operating_conditions"]
    assert "default_fanout_load" not in names(header.statements)
    assert "define" not in names(header.statements)
    assert header.capacitance_unit_f == pytest.approx(1e-12)
    assert header.voltages == {"VCCD": 1.8}


def test_extra_brace(tmp_path):
    report("extra brace")
    text = SMALL.replace("    voltage : 1.8;\n  }", "    voltage : 1.8;\n  }\n  }")
    with pytest.raises(HeaderError, match=f"garbled.lib: line {line_of(text, 'cell')}: 'cell'"):
        read_header(write(tmp_path, text))


def test_missing_brace(tmp_path):
    report("missing brace")
    text = SMALL[: SMALL.index("  cell")]
    with pytest.raises(HeaderError, match=f"line {line_of(text, 'library')}: group library .* not closed"):
        read_header(write(tmp_path, text))


def test_unterminated_string(tmp_path):
    report("unterminated string")
    text = SMALL.replace('time_unit : "1ns";', 'time_unit : "1ns;')
    with pytest.raises(HeaderError, match=f"line {line_of(text, 'time_unit')}: unterminated string"):
        read_header(write(tmp_path, text))


def test_missing_semicolon(tmp_path):
    report("missing semicolon")
    text = SMALL.replace('voltage_unit : "1V";', 'voltage_unit : "1V"')
    with pytest.raises(HeaderError, match=f"line {line_of(text, 'voltage_unit')}: expected ';' after voltage_unit"):
        read_header(write(tmp_path, text))


def test_empty_file(tmp_path):
    report("empty file")
    with pytest.raises(HeaderError, match="garbled.lib: file is empty"):
        read_header(write(tmp_path, ""))


def test_missing_derate(tmp_path):
    report("missing slew_derate_from_library")
    text = SMALL.replace("  slew_derate_from_library : 1.0;\n", "")
    with pytest.raises(HeaderError, match="garbled.lib: missing slew_derate_from_library"):
        read_header(write(tmp_path, text))


def test_missing_file(tmp_path):
    report("missing file")
    with pytest.raises(FileNotFoundError, match="absent.lib"):
        read_header(tmp_path / "absent.lib")


def test_missing_kit():
    report("missing kit")
    with pytest.raises(FileNotFoundError, match="nokit"):
        kit_header("tt_tt_025C_1v80_3v30", kit="nokit")
