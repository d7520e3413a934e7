"""Liberty cell from results"""

import pytest

from ampel.liberty.library import build_cell
from ampel.liberty.writer import format_group
from ampel.pad import load_pad

CELL = "sky130_fd_io__top_xres4v2"


def _arc(loads, slews):
    grid = [[1.0] * len(loads) for _ in slews]
    return dict(related="PAD", pin="XRES_H_N", when="!INP_SEL_H", sense="positive_unate", slews=slews, loads=loads,
                cell_rise=grid, rise_transition=grid, cell_fall=grid, fall_transition=grid, rise_power=grid,
                fall_power=grid)


def _results(arcs, shares, low=None):
    leakage = [dict(when="PAD", shares=shares), dict(when="!PAD", shares=low or {"VDDIO": 1e-9})]
    return dict(cell=CELL, kit="sky130A", temperature=25.0, functions={"XRES_H_N": "PAD"}, leakage=leakage,
                base_power_w=sum(shares.values()), arcs=arcs, inputs=[],
                capacitance={"PAD": dict(rise=0.2, fall=0.3)}, units=dict(leakage_w=1e-9))


def _pin(text, name):
    return text.split(f"pin ({name})")[1].split("\n    }")[0]


def test_limits_pick_least_load_and_greatest_slew():
    print("library: max_capacitance is the least grid end, max_transition the greatest slew, both orders")
    pad = load_pad(CELL)
    small, large = _arc([0.01, 1.0], [0.01, 25.0]), _arc([0.01, 2.7], [0.01, 4.0])
    for arcs in ([small, large], [large, small]):
        text = format_group(build_cell(_results(arcs, {"VDDIO": 1e-9}), pad))
        assert "max_capacitance : 1;" in _pin(text, "XRES_H_N")
        assert "max_transition : 25;" in _pin(text, "PAD")


def test_leakage_groups_per_class_and_pin():
    print("library: one group per class and pg pin, cell_leakage_power the base state's total")
    pad = load_pad(CELL)
    text = format_group(build_cell(_results([_arc([0.01], [0.01])], {"VDDIO": 2e-9, "VCCD": 1e-15},
                                            {"VDDIO": 1e-9, "VCCD": 3e-12}), pad))
    assert text.count("leakage_power ()") == 4
    assert "cell_leakage_power : 2.000001;" in text
    assert "when : \"!PAD\";\n    related_pg_pin : VCCD;\n    value : 0.003;" in text


@pytest.mark.parametrize("share", [0.0, -1e-12])
def test_share_at_or_below_zero_refused(share):
    print(f"library: a share of {share:g} W is refused, OpenSTA would charge the fallback there")
    with pytest.raises(ValueError, match="not above zero"):
        build_cell(_results([_arc([0.01], [0.01])], {"VDDIO": 2e-9, "VCCD": share}), load_pad(CELL))


def test_capacitance_mean_and_edges():
    print("library: capacitance is the mean of unequal rise and fall")
    text = format_group(build_cell(_results([_arc([0.01], [0.01])], {"VDDIO": 1e-9}), load_pad(CELL)))
    pin = _pin(text, "PAD")
    assert "capacitance : 0.25;" in pin and "rise_capacitance : 0.2;" in pin and "fall_capacitance : 0.3;" in pin
