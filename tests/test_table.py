"""Liberty lookup tables"""

import pytest

from ampel.liberty.table import Table, TableError
from ampel.liberty.tree import Attribute, Complex, Group


def report(step):
    print(f"table: {step}")


def _table(kind, template, values, index_1=None, index_2=None):
    group = Group(kind, [f'"{template}"'])
    if index_1 is not None:
        group.add(Complex("index_1", [f'"{index_1}"']))
    if index_2 is not None:
        group.add(Complex("index_2", [f'"{index_2}"']))
    group.add(Complex("values", [f'"{row}"' for row in values]))
    return group


def _template(kind, name, index_1, index_2=None):
    group = Group(kind, [f'"{name}"'])
    group.add(Attribute("variable_1", '"input_net_transition"'))
    group.add(Complex("index_1", [f'"{index_1}"']))
    if index_2 is not None:
        group.add(Attribute("variable_2", '"total_output_net_capacitance"'))
        group.add(Complex("index_2", [f'"{index_2}"']))
    return group


# 3x3 grid; the twist y00 - y10 - y01 + y11 = 1 - 2 - 3 + 7 = 3 keeps it off any plane
#           y = 10  20  40
#   x = 1       1   3   4
#   x = 2       2   7   5
#   x = 4       6   8  13
GRID = ["1, 3, 4", "2, 7, 5", "6, 8, 13"]


def _grid():
    return Table(_table("cell_rise", "del_1_3_3", GRID, "1, 2, 4", "10, 20, 40"))


def test_bilinear_inside():
    report("3x3 off the grid in both axes, first and last intervals")
    table = _grid()
    assert table.dimensions == 2 and table.template == "del_1_3_3"

    # x = 1.25 in [1, 2]: t = 0.25; y = 15 in [10, 20]: u = 0.5
    # 0.75*0.5*1 + 0.25*0.5*2 + 0.75*0.5*3 + 0.25*0.5*7 = 0.375 + 0.25 + 1.125 + 0.875 = 2.625
    # (the plane through 1, 2, 3 would give 1 + 0.25*1 + 0.5*2 = 2.25)
    assert table.lookup(1.25, 15) == pytest.approx(2.625)

    # x = 3.5 in [2, 4]: t = 0.75; y = 25 in [20, 40]: u = 0.25; corners 7, 8 (y = 20) and 5, 13 (y = 40)
    # 0.25*0.75*7 + 0.75*0.75*8 + 0.25*0.25*5 + 0.75*0.25*13 = 1.3125 + 4.5 + 0.3125 + 2.4375 = 8.5625
    assert table.lookup(3.5, 25) == pytest.approx(8.5625)


def test_bilinear_extrapolates_from_edge_intervals():
    report("3x3 outside on each side and past a corner")
    table = _grid()

    # x below: t = (0.5 - 1) / 1 = -0.5; at y = 15 the rows give (1 + 3)/2 = 2 and (2 + 7)/2 = 4.5
    # 2 - 0.5 * (4.5 - 2) = 0.75
    assert table.lookup(0.5, 15) == pytest.approx(0.75)

    # x above: t = (5 - 2) / 2 = 1.5; at y = 30 the rows give (7 + 5)/2 = 6 and (8 + 13)/2 = 10.5
    # 6 + 1.5 * (10.5 - 6) = 12.75
    assert table.lookup(5, 30) == pytest.approx(12.75)

    # y below: u = (5 - 10) / 10 = -0.5; at x = 1.5 the columns give (1 + 2)/2 = 1.5 and (3 + 7)/2 = 5
    # 1.5 - 0.5 * (5 - 1.5) = -0.25
    assert table.lookup(1.5, 5) == pytest.approx(-0.25)

    # y above: u = (50 - 20) / 20 = 1.5; at x = 3 the columns give (7 + 8)/2 = 7.5 and (5 + 13)/2 = 9
    # 7.5 + 1.5 * (9 - 7.5) = 9.75
    assert table.lookup(3, 50) == pytest.approx(9.75)

    # both below: t = -1, u = -1
    # 2*2*1 + (-1)*2*2 + 2*(-1)*3 + (-1)*(-1)*7 = 4 - 4 - 6 + 7 = 1
    assert table.lookup(0, 0) == pytest.approx(1)


def test_grid_points_exact():
    report("queries on grid points return the grid values")
    table = _grid()
    for i, x in enumerate((1, 2, 4)):
        for j, y in enumerate((10, 20, 40)):
            assert table.lookup(x, y) == float(GRID[i].split(", ")[j])


def test_one_dimensional():
    report("1-D power table inside, last interval, both sides, grid points")
    table = Table(_table("rise_power", "power_inputs_1", ["10, 14, 13"], "1, 2, 4"))
    assert table.dimensions == 1

    # x = 1.5: 10 + 0.5 * (14 - 10) = 12
    assert table.lookup(1.5) == pytest.approx(12)
    # x = 3.5: t = 0.75 in [2, 4]; 14 + 0.75 * (13 - 14) = 13.25
    assert table.lookup(3.5) == pytest.approx(13.25)
    # x = 0: t = -1 in [1, 2]; 10 - 1 * 4 = 6
    assert table.lookup(0) == pytest.approx(6)
    # x = 6: t = 2 in [2, 4]; 14 + 2 * (13 - 14) = 12
    assert table.lookup(6) == pytest.approx(12)
    assert [table.lookup(x) for x in (1, 2, 4)] == [10, 14, 13]


def test_template_indices_and_scalar():
    report("indices from the template, the table's own first, scalar table")
    templates = {
        "del_1_3_3": _template("lu_table_template", "del_1_3_3", "1, 2, 4", "10, 20, 40"),
        "power_inputs_1": _template("power_lut_template", "power_inputs_1", "1, 2, 3"),
    }
    bare = Table(_table("cell_rise", "del_1_3_3", GRID), templates)
    assert list(bare.index_1) == [1, 2, 4] and list(bare.index_2) == [10, 20, 40]
    assert bare.variable_2 == "total_output_net_capacitance"
    assert bare.lookup(1.25, 15) == pytest.approx(2.625)

    own = Table(_table("rise_power", "power_inputs_1", ["10, 14, 13"], "1, 2, 4"), templates)
    assert list(own.index_1) == [1, 2, 4] and own.lookup(3) == pytest.approx(13.5)

    scalar = Table(_table("rise_constraint", "scalar", ["-35"]), templates)
    assert scalar.dimensions == 0
    assert scalar.lookup() == -35 and scalar.lookup(0.3, 0.01) == -35


def test_garbled_tables_fail():
    report("missing row, short row, non-number, one index point, unknown template")
    with pytest.raises(TableError, match="2 rows for 3 index_1 points"):
        Table(_table("cell_rise", "t", GRID[:2], "1, 2, 4", "10, 20, 40"))
    with pytest.raises(TableError, match="row 2 has 2 values"):
        Table(_table("cell_rise", "t", ["1, 3, 4", "2, 7", "6, 8, 13"], "1, 2, 4", "10, 20, 40"))
    with pytest.raises(TableError, match="'0.1x' is not a number"):
        Table(_table("rise_power", "t", ["10, 0.1x, 13"], "1, 2, 4"))
    with pytest.raises(TableError, match="index_1 is not increasing"):
        Table(_table("rise_power", "t", ["10, 14, 13"], "1, 4, 2"))

    single = Table(_table("rise_power", "t", ["5"], "1"))
    assert single.lookup(1) == 5
    with pytest.raises(TableError, match="index_1 has one point"):
        single.lookup(2)

    with pytest.raises(TableError, match="no template del_9 in the library"):
        Table(_table("cell_rise", "del_9", GRID), {})
