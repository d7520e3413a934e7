"""Liberty accessors"""


import pytest

from ampel.liberty.access import (AccessError, When, cell, cells, internal_powers, leakage_powers, pg_pins, pin,
                                  pins, templates, timings, when)
from ampel.liberty.table import Table
from ampel.liberty.tree import Attribute, Complex, Group
from ampel.logic import ExpressionError

CELL = "sky130_fd_io__top_gpiov2"


def report(step):
    print(f"access: {step}")


def _input(name):
    group = Group("pin", [f'"{name}"'])
    group.add(Attribute("direction", '"input"'))
    power = group.add(Group("internal_power"))
    rise = power.add(Group("rise_power", ['"power_inputs_1"']))
    rise.add(Complex("index_1", ['"0.01, 0.26, 0.51"']))
    rise.add(Complex("values", ['"0.0375, 0.0370, 0.0365"']))
    return group


def _library():
    """A small tree laid out as the kit's gpiov2 Liberty lays out its own."""
    library = Group("library", ['"sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30"'])
    library.add(Attribute("bus_naming_style", '"%s[%d]"'))
    power = library.add(Group("power_lut_template", ['"power_inputs_1"']))
    power.add(Attribute("variable_1", '"input_transition_time"'))
    power.add(Complex("index_1", ['"1, 2, 3"']))
    delay = library.add(Group("lu_table_template", ['"del_1_3_3"']))
    delay.add(Attribute("variable_1", '"input_net_transition"'))
    delay.add(Complex("index_1", ['"1, 2, 3"']))
    delay.add(Attribute("variable_2", '"total_output_net_capacitance"'))
    delay.add(Complex("index_2", ['"1, 2, 3"']))
    bus_type = library.add(Group("type", ["sky130_fd_io__top_gpiov2_dm_bus"]))
    for name, value in (("base_type", "array"), ("bit_width", "3"), ("bit_from", "2"), ("bit_to", "0")):
        bus_type.add(Attribute(name, value))

    # cell with leakage states, a bus, plain pins and supplies
    top = library.add(Group("cell", [f'"{CELL}"']))
    leak = top.add(Group("leakage_power", ["lkgGroup1"]))
    leak.add(Attribute("when", '"ENABLE_H & !INP_DIS & DM[2] & !DM[1] & !DM[0]"'))
    leak.add(Attribute("value", '"8.7157900"'))
    bus = top.add(Group("bus", ["DM"]))
    bus.add(Attribute("bus_type", "sky130_fd_io__top_gpiov2_dm_bus"))
    for bit in (2, 1, 0):
        bus.add(_input(f"DM[{bit}]"))
    top.add(_input("ENABLE_H"))
    top.add(_input("INP_DIS"))
    for supply in ("VCCD", "VSSD"):
        top.add(Group("pg_pin", [supply]))

    out = top.add(Group("pin", ["IN"]))
    out.add(Attribute("direction", '"output"'))
    arc = out.add(Group("timing"))
    arc.add(Attribute("related_pin", '"PAD"'))
    arc.add(Attribute("when", '"!INP_DIS & ENABLE_H"'))
    rise = arc.add(Group("cell_rise", ['"del_1_3_3"']))
    rise.add(Complex("index_1", ['"0.01, 0.5, 1.5"']))
    rise.add(Complex("index_2", ['"0.001, 0.01, 0.1"']))
    rise.add(Complex("values", ['"0.10, 0.12, 0.30"', '"0.14, 0.17, 0.36"', '"0.20, 0.25, 0.45"']))
    return library


def test_cells_pins_and_groups():
    report("cells, pins with bus bits, pg pins, timing and power groups")
    library = _library()
    assert list(cells(library)) == [CELL]
    top = cell(library, CELL)
    assert list(pins(top)) == ["DM[2]", "DM[1]", "DM[0]", "ENABLE_H", "INP_DIS", "IN"]
    assert list(pg_pins(top)) == ["VCCD", "VSSD"]
    assert len(leakage_powers(top)) == 1
    assert len(internal_powers(pin(top, "DM[1]"))) == 1

    arcs = timings(pin(top, "IN"))
    assert len(arcs) == 1
    delay = Table(arcs[0].group("cell_rise"), templates(library))
    assert delay.variable_1 == "input_net_transition"
    assert delay.lookup(0.5, 0.01) == pytest.approx(0.17)
    energy = Table(internal_powers(pin(top, "DM[0]"))[0].group("rise_power"), templates(library))
    assert energy.dimensions == 1 and energy.lookup(0.26) == pytest.approx(0.0370)


def test_bus_without_pin_groups():
    report("bus bits from bus_type when the bus has no pin groups")
    library = _library()
    top = cell(library, CELL)
    bus = top.group("bus", "DM")
    bus.body = [s for s in bus.body if not isinstance(s, Group)]
    assert list(pins(top, library))[:3] == ["DM[2]", "DM[1]", "DM[0]"]
    with pytest.raises(AccessError, match="bus DM has no pin groups"):
        pins(top)


def test_when_unequal_inputs_both_orders():
    report("when: A & !B, A | B, parentheses and a bus bit, both orders")
    condition = When('"A & !B"')
    assert condition.pins() == ["A", "B"]
    assert condition.evaluate({"A": 1, "B": 0}) == 1
    assert condition.evaluate({"A": 0, "B": 1}) == 0

    either = When("A | B")
    assert [either.evaluate({"A": a, "B": b}) for a, b in ((1, 0), (0, 1), (0, 0))] == [1, 1, 0]

    grouped = When("(A | B) & !DM[2]")
    assert grouped.pins() == ["A", "B", "DM[2]"]
    assert grouped.evaluate({"A": 1, "B": 0, "DM[2]": 0}) == 1
    assert grouped.evaluate({"A": 0, "B": 1, "DM[2]": 1}) == 0
    assert grouped.evaluate({"A": 0, "B": 0, "DM[2]": 0}) == 0

    library = _library()
    top = cell(library, CELL)
    state = when(leakage_powers(top)[0], top)
    assert state.pins() == ["ENABLE_H", "INP_DIS", "DM[2]", "DM[1]", "DM[0]"]
    levels = {"ENABLE_H": 1, "INP_DIS": 0, "DM[2]": 1, "DM[1]": 0, "DM[0]": 0}
    assert state.evaluate(levels) == 1
    assert state.evaluate(levels | {"DM[2]": 0, "DM[0]": 1}) == 0


def test_garbled_inputs_fail():
    report("unknown pin in a when, missing cell and pin, garbled condition")
    library = _library()
    top = cell(library, CELL)
    with pytest.raises(ExpressionError, match="C is not a pin"):
        When("A & C").evaluate({"A": 1, "B": 0})
    arc = timings(pin(top, "IN"))[0]
    arc.set("when", '"!INP_DIS & ENABLE_X"')
    with pytest.raises(AccessError, match="names ENABLE_X, not a pin of cell"):
        when(arc, top)
    with pytest.raises(ExpressionError):
        When("A & (B")
    with pytest.raises(AccessError, match="cell sky130_fd_io__top_sio is not in sky130_fd_io__top_gpiov2_tt"):
        cell(library, "sky130_fd_io__top_sio")
    with pytest.raises(AccessError, match="pin DM\\[3\\] is not in cell"):
        pin(top, "DM[3]")


def test_kit_gpiov2_in_place():
    report("kit gpiov2 Liberty read in place")
    from ampel.kit.corners import fd_io_liberty
    from ampel.liberty.reader import read_library

    library = read_library(fd_io_liberty(CELL, "tt_tt_025C_1v80_3v30"))
    top = cell(library, CELL)
    names = pins(top, library)
    assert {"DM[2]", "DM[1]", "DM[0]", "OUT", "PAD"} <= set(names)
    assert {"VCCD", "VSSD", "VDDIO"} <= set(pg_pins(top))
    assert {"del_1_7_7", "power_inputs_1"} <= set(templates(library))

    for state in leakage_powers(top):
        when(state, top, library)
    hold = timings(names["DM[2]"])[0].group("rise_constraint")
    table = Table(hold, templates(library))
    assert table.lookup(table.index_1[0], table.index_2[0]) == pytest.approx(0.6794944)
