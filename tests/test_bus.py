"""Buses and kit ports of written cells"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent))

from written_pads import DM_CAPACITANCE, GPIO, OVTV2, XRES, ovtv2_pad, results, write_pads  # noqa: E402

from ampel.kit.verilog import connections, module_ports, port_directions, split_bit  # noqa: E402
from ampel.liberty import access  # noqa: E402
from ampel.liberty.edit import edit, merge, scale, subset  # noqa: E402
from ampel.liberty.library import build_cell  # noqa: E402
from ampel.liberty.reader import read_library  # noqa: E402
from ampel.liberty.tree import difference, unquote  # noqa: E402
from ampel.liberty.writer import format_group  # noqa: E402
from ampel.pad import load_pad  # noqa: E402


def report(step):
    print(f"bus: {step}")


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    return write_pads(tmp_path_factory.mktemp("bus") / "pads.lib")


def test_bus_round_trip_bit_by_bit(written, tmp_path):
    report("a bus whose bits carry unequal capacitances is written, read, written again and read bit by bit")
    library = read_library(written)
    again = tmp_path / "again.lib"
    again.write_text(format_group(library))
    reread = read_library(again)
    assert difference(library, reread) is None

    cell = access.cell(reread, GPIO)
    for name, (rise, fall) in DM_CAPACITANCE.items():
        pin = access.pin(cell, name, reread)
        assert unquote(pin.args[0]) == name
        assert float(pin.attribute("rise_capacitance")) == rise
        assert float(pin.attribute("fall_capacitance")) == fall
        assert float(pin.attribute("capacitance")) == pytest.approx((rise + fall) / 2)
    capacitances = [access.pin(cell, name, reread).attribute("capacitance") for name in DM_CAPACITANCE]
    assert len(set(capacitances)) == 3


def test_bus_as_the_kit_writes_it(written):
    report("DM is a bus with the library's type: width 3, from 2 to 0, downto; its bits DM[2], DM[1], DM[0]")
    library = read_library(written)
    cell = access.cell(library, GPIO)
    assert not cell.group("pin", "DM[2]") and len(cell.groups("bus")) == 1
    bus = cell.group("bus", "DM")
    assert bus.attribute("direction") == "input"
    assert (bus.attribute("related_power_pin"), bus.attribute("related_ground_pin")) == ("VCCD", "VSSD")
    bus_type = library.group("type", bus.attribute("bus_type"))
    assert {name: bus_type.attribute(name) for name in ("base_type", "data_type", "bit_width", "bit_from",
                                                         "bit_to", "downto")} == dict(
        base_type="array", data_type="bit", bit_width="3", bit_from="2", bit_to="0", downto="true")
    assert [unquote(pin.args[0]) for pin in bus.groups("pin")] == ["DM[2]", "DM[1]", "DM[0]"]
    assert unquote(library.attribute("bus_naming_style")) == "%s[%d]"
    assert not access.cell(library, XRES).groups("bus")


def test_bit_names_stay_in_when_strings(written):
    report("leakage whens keep DM[2] as the kit writes it, and each names a pin of the cell")
    library = read_library(written)
    cell = access.cell(library, GPIO)
    whens = [access.when(group, cell, library) for group in access.leakage_powers(cell)]
    assert whens[0].text == "DM[2] & DM[1] & !DM[0]"
    assert whens[0].evaluate({"DM[2]": 1, "DM[1]": 1, "DM[0]": 0}) == 1
    assert whens[0].evaluate({"DM[2]": 1, "DM[1]": 0, "DM[0]": 0}) == 0


@pytest.mark.parametrize("cell", [XRES, GPIO])
def test_every_kit_port_with_its_direction(written, cell):
    report(f"{cell}: every signal port of the kit's Verilog module, with the kit's direction")
    library = read_library(written)
    pins = access.pins(access.cell(library, cell), library)
    pad = load_pad(cell)
    kit = {name: direction for name, direction in port_directions(cell).items() if name not in pad.supplies}
    assert set(pins) == set(kit)
    for name, direction in kit.items():
        assert pins[name].attribute("direction") == direction, name
    assert set(access.pg_pins(access.cell(library, cell))) == set(pad.supplies)


def test_open_ports_carry_no_figure(written):
    report("AMUXBUS_A and the PAD_A_* taps: their direction alone, no capacitance, arc or supply")
    library = read_library(written)
    for cell, names in ((GPIO, ["AMUXBUS_A", "AMUXBUS_B", "PAD_A_NOESD_H", "PAD_A_ESD_0_H", "PAD_A_ESD_1_H"]),
                        (XRES, ["AMUXBUS_A", "AMUXBUS_B", "PAD_A_ESD_H"])):
        pins = access.pins(access.cell(library, cell), library)
        for name in names:
            assert [(s.name, s.value) for s in pins[name].body] == [("direction", "inout")], name
    tie = access.pin(access.cell(library, XRES), "TIE_WEAK_HI_H")
    assert tie.attribute("related_power_pin") == "VDDIO" and tie.attribute("capacitance") is None


def test_port_missing_from_pad_file_fails():
    report("a kit port that the pad file neither names as a pin nor as open stops the writer")
    pad = load_pad(XRES)
    pad.open = [name for name in pad.open if name != "AMUXBUS_B"]
    with pytest.raises(ValueError, match="AMUXBUS_B"):
        build_cell(results(XRES), pad)


def test_buses_grouped_from_pin_names():
    report("gpio_ovtv2's module: DM[2:0], SLEW_CTL[1:0] and IB_MODE_SEL[1:0] each a bus of their own")
    cell = build_cell(dict(results(GPIO), cell=OVTV2), ovtv2_pad())
    buses = {unquote(bus.args[0]): [unquote(pin.args[0]) for pin in bus.groups("pin")] for bus in cell.groups("bus")}
    assert buses == {"DM": ["DM[2]", "DM[1]", "DM[0]"], "SLEW_CTL": ["SLEW_CTL[1]", "SLEW_CTL[0]"],
                     "IB_MODE_SEL": ["IB_MODE_SEL[1]", "IB_MODE_SEL[0]"]}
    assert {bus.attribute("bus_type") for bus in cell.groups("bus")} == {
        f"{OVTV2}_dm_bus", f"{OVTV2}_slew_ctl_bus", f"{OVTV2}_ib_mode_sel_bus"}
    assert [port.range for port in module_ports(OVTV2) if port.range] == [(1, 0), (2, 0), (1, 0)]


def test_merge_subset_scale_edit_keep_the_bus(written):
    report("merge, subset, scale and edit keep DM's bus, its type and each bit's own figure")
    library = read_library(written)
    xres, gpio = subset(library, [XRES]), subset(library, [GPIO])
    assert not xres.groups("type") and len(gpio.groups("type")) == 1

    merged = merge(xres, gpio, "again")
    assert len(merged.groups("type")) == 1
    assert access.pin(access.cell(merged, GPIO), "DM[0]", merged).attribute("rise_capacitance") == "0.0075"

    scaled = scale(library, "rise_capacitance", 2)
    cell = access.cell(scaled, GPIO)
    assert [access.pin(cell, name, scaled).attribute("rise_capacitance") for name in DM_CAPACITANCE] == [
        "0.0062", "0.0106", "0.015"]

    edited = edit(library, f"cell({GPIO})/bus(DM)/pin(DM[1])/capacitance", "0.009")
    cell = access.cell(edited, GPIO)
    assert [access.pin(cell, name, edited).attribute("capacitance") for name in DM_CAPACITANCE] == [
        "0.00365", "0.009", "0.00805"]


def test_connections_join_bus_bits():
    report("named connections: DM's bits in one concatenation, highest first, in either order given")
    assert connections({"OUT": "a", "DM[0]": "d0", "DM[2]": "d2", "DM[1]": "d1"}) == [
        ".OUT(a)", ".DM({d2, d1, d0})"]
    assert connections({"DM[2]": "d2", "DM[1]": "d1", "DM[0]": "d0", "OUT": "a"}) == [
        ".DM({d2, d1, d0})", ".OUT(a)"]
    with pytest.raises(ValueError, match="gap"):
        connections({"DM[2]": "d2", "DM[0]": "d0"})
    assert split_bit("DM[2]") == ("DM", 2) and split_bit("DM") is None and split_bit("DM[x]") is None
