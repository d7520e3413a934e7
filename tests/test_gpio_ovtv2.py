"""gpio_ovtv2 pad file, pin domains and drive modes"""

import re
from pathlib import Path

import pytest

from ampel.bench.render import Bench
from ampel.cli import main
from ampel.drive import classify, compare, drive_codes, drive_states
from ampel.kit.corners import corner, fd_io_spice, kit_path
from ampel.kit.netlist import first_gate_wells, kit_ports
from ampel.kit.verilog import port_directions
from ampel.pad import PadError, check_domains, check_ports, load_pad
from ampel.resources import data_folder, use_pads

CELL = "sky130_fd_io__top_gpio_ovtv2"
TEXT = (data_folder("pads") / f"{CELL}.toml").read_text()
MODELS_FET = kit_path() / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
WELLS = first_gate_wells(CELL, fd_io_spice(), MODELS_FET)


def report(step):
    print(f"ovtv2: {step}")


def written(tmp_path, text: str) -> Path:
    folder = tmp_path / "pads"
    folder.mkdir(exist_ok=True)
    path = folder / f"{CELL}.toml"
    path.write_text(text)
    return path


def line_of(text: str, fragment: str) -> int:
    return next(number for number, line in enumerate(text.splitlines(), 1) if fragment in line)


def checked(path: Path):
    pad = load_pad(path)
    check_ports(pad, kit_ports(CELL, fd_io_spice()), port_directions(CELL))
    return check_domains(pad, WELLS)


def pin_line(name: str) -> str:
    return next(line for line in TEXT.splitlines() if line.startswith((f"{name} = {{", f'"{name}" = {{')))


# pad file
def test_pad_file_passes():
    report("the pad file against the kit's ports, directions and the netlist's wells")
    notes = checked(data_folder("pads") / f"{CELL}.toml")
    assert notes == ["OUT: first gates in the wells of VCCD, VCCHIB, written under VCCHIB"]
    pad = load_pad(CELL)
    assert len(pad.logic_inputs) == 24 and "VINREF" not in pad.logic_inputs
    assert pad.fixed_volts("VINREF") == pytest.approx(1.656) and "VINREF" in pad.held_pins()
    assert len(pad.sweep()) == 12


def test_vinref_missing(tmp_path):
    report("a copy without VINREF's pin fails where the capacitance list names it")
    path = written(tmp_path, TEXT.replace(pin_line("VINREF") + "\n", ""))
    with pytest.raises(PadError) as caught:
        checked(path)
    line = line_of(path.read_text(), "capacitance = [")
    assert str(caught.value) == f"{path}:{line}: capacitance: VINREF is not an input or inout pin"


def test_vinref_missing_everywhere(tmp_path):
    report("a copy without VINREF anywhere fails at the pins table, naming the key")
    text = TEXT.replace(pin_line("VINREF") + "\n", "").replace('"VTRIP_SEL", "VINREF", "PAD"]', '"VTRIP_SEL", "PAD"]')
    path = written(tmp_path, text)
    with pytest.raises(PadError) as caught:
        checked(path)
    line = line_of(path.read_text(), "open =")
    assert str(caught.value) == (f"{path}:{line}: open: port VINREF (input) of {CELL} in the kit's Verilog is "
                                 "neither a pin, a supply nor open")


def test_vinref_without_volts(tmp_path):
    report("a copy whose VINREF has no volts asks for a base level of VINREF")
    path = written(tmp_path, TEXT.replace(", volts = 1.656 }", " }"))
    with pytest.raises(PadError) as caught:
        load_pad(path)
    line = line_of(path.read_text(), "[base]")
    assert str(caught.value) == f"{path}:{line}: base: no base level for VINREF"


@pytest.mark.parametrize("pin, power, ground, wells", [
    ("HYS_TRIM", "VDDIO", "VSSIO", "VCCD"),
    ("IB_MODE_SEL[1]", "VCCHIB", "VSSD", "VCCD"),
    ("OE_N", "VCCD", "VSSD", "VCCHIB"),
    ("ENABLE_H", "VCCD", "VSSD", "VDDIO_Q"),
    ("IN_H", "VCCHIB", "VSSD", "VDDIO_Q"),
])
def test_pin_in_the_wrong_domain(tmp_path, pin, power, ground, wells):
    report(f"{pin} under {power} fails at its line; its first gates sit in {wells}'s well")
    old = pin_line(pin)
    new = re.sub(r'power = "\w+", ground = "\w+"', f'power = "{power}", ground = "{ground}"', old)
    path = written(tmp_path, TEXT.replace(old, new))
    with pytest.raises(PadError) as caught:
        checked(path)
    line = line_of(path.read_text(), new)
    assert str(caught.value) == (f"{path}:{line}: pins.{pin}: power {power} where {pin}'s first gates sit in the "
                                 f"well of {wells}")


@pytest.mark.parametrize("pin, power, passes", [
    ("OUT", "VCCD", True),
    ("OUT", "VDDIO", False),
    ("ENABLE_INP_H", "VDDIO_Q", True),
    ("ENABLE_INP_H", "VDDA", False),
])
def test_domain_at_the_edge(tmp_path, pin, power, passes):
    report(f"{pin} under {power} {'passes' if passes else 'fails'}")
    old = pin_line(pin)
    path = written(tmp_path, TEXT.replace(old, re.sub(r'power = "\w+"', f'power = "{power}"', old)))
    if passes:
        checked(path)
    else:
        with pytest.raises(PadError, match=rf"pins\.{pin}: power {power} where"):
            checked(path)


def test_domain_check_needs_a_well(tmp_path):
    report("a logic pin whose gates the trace cannot find fails, it is never skipped")
    wells = dict(WELLS, SLOW=set())
    with pytest.raises(PadError, match=r"pins\.SLOW: the netlist shows no pfet well"):
        check_domains(load_pad(CELL), wells)
    without = {name: found for name, found in WELLS.items() if name != "SLOW"}
    with pytest.raises(PadError, match=r"pins\.SLOW: the netlist shows no pfet well"):
        check_domains(load_pad(CELL), without)


def test_pad_command_names_the_line(tmp_path, capsys):
    report("ampel pad on a copy with SLEW_CTL[0] under VDDIO exits 1 naming file, line and key")
    old = pin_line("SLEW_CTL[0]")
    new = old.replace('power = "VCCD", ground = "VSSD"', 'power = "VDDIO", ground = "VSSIO"')
    path = written(tmp_path, TEXT.replace(old, new))
    try:
        code = main(["--pads", str(path.parent), "pad", CELL])
    finally:
        use_pads(None)
    message = capsys.readouterr().err
    assert code == 1
    assert f"{path}:{line_of(path.read_text(), new)}: pins.SLEW_CTL[0]: power VDDIO" in message


# drive modes
TABLE = """
[[drive_mode]]
code = "110"
slew_ctl = "00"
high = "strong"
low = "strong"
input = true

[[drive_mode]]
code = "011"
slew_ctl = "00"
high = "strong"
low = "resistive"
input = true
"""

STRONG = dict(code="110", slew_ctl="00", high="strong", low="strong", source_a=0.03, sink_a=0.07, input=True)
RESISTIVE = dict(code="011", slew_ctl="00", high="strong", low="resistive", source_a=0.03, sink_a=6.9e-4,
                 input=True)


@pytest.mark.parametrize("rows", [[STRONG, RESISTIVE], [RESISTIVE, STRONG]])
def test_drive_table_agrees_in_either_order(tmp_path, rows):
    report(f"rows {[row['code'] for row in rows]} agree with the table")
    assert compare(written(tmp_path, TABLE), rows) == []


@pytest.mark.parametrize("rows", [[STRONG, RESISTIVE], [RESISTIVE, STRONG]])
def test_swapped_strengths_fail_in_either_order(tmp_path, rows):
    report(f"rows {[row['code'] for row in rows]} with their low sides swapped fail on both codes")
    swapped = [dict(row, low="resistive" if row["low"] == "strong" else "strong") for row in rows]
    faults = compare(written(tmp_path, TABLE), swapped)
    assert sorted(faults) == ["DM 011, SLEW_CTL 00: low is 'strong' by simulation, 'resistive' in the pad file",
                              "DM 110, SLEW_CTL 00: low is 'resistive' by simulation, 'strong' in the pad file"]


def test_drive_table_rows_missing_either_way(tmp_path):
    report("a simulated code the table lacks, and a table row never simulated, both fail")
    other = dict(STRONG, slew_ctl="01")
    faults = compare(written(tmp_path, TABLE), [STRONG, other])
    assert faults == ["DM 110, SLEW_CTL 01: not in the pad file", "DM 011/00: in the pad file, not simulated"]
    assert compare(written(tmp_path, "cell = 'x'\n"), [STRONG]) == ["the pad file has no drive_mode table"]


def made_up(pad, states, codes):
    """PAD source current and IN of each state, from each code's source and sink currents."""
    values = []
    for levels in states:
        code = "".join(str(levels[name]) for name in ("DM[2]", "DM[1]", "DM[0]"))
        slew = "".join(str(levels[name]) for name in ("SLEW_CTL[1]", "SLEW_CTL[0]"))
        source, sink = codes[(code, slew)]
        current = source if (levels["OUT"], levels["PAD"]) == (1, 0) else -sink if levels["OUT"] == 0 else 0.0
        values.append({"i_pad": current, "v_in": 1.8 * levels["PAD"]})
    return values


@pytest.mark.parametrize("reverse", [False, True])
def test_classify_in_either_order(reverse):
    report(f"DM 110 and DM 011 classified from states in {'reversed' if reverse else 'simulated'} order")
    pad = load_pad(CELL)
    bench = Bench(pad, corner("tt_tt_025C_1v80_3v30"), Path("unused.sp"), None)
    states = [levels for levels in drive_states(pad)
              if "".join(str(levels[n]) for n in ("DM[2]", "DM[1]", "DM[0]")) in ("110", "011")
              and levels["SLEW_CTL[1]"] == levels["SLEW_CTL[0]"] == 0]
    states = states[::-1] if reverse else states
    rows = classify(pad, bench, states, made_up(pad, states, {("110", "00"): (0.036, 0.076),
                                                               ("011", "00"): (0.036, 6.9e-4)}))
    assert [(row["code"], row["slew_ctl"], row["high"], row["low"]) for row in rows] == [
        ("011", "00", "strong", "resistive"), ("110", "00", "strong", "strong")]


def test_drive_codes():
    report("every DM code at SLEW_CTL 00, then SLEW_CTL 01, 10 and 11 in DM 110; gpiov2 keeps its eight")
    codes = drive_codes(load_pad(CELL))
    assert codes[:8] == [(format(code, "03b"), "00") for code in range(8)]
    assert codes[8:] == [("110", "01"), ("110", "10"), ("110", "11")]
    assert drive_codes(load_pad("sky130_fd_io__top_gpiov2")) == [(format(code, "03b"), None) for code in range(8)]
    assert len(drive_states(load_pad(CELL))) == 44
