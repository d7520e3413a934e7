"""xres4v2's INP_SEL_H falling at 0.01 ns through the project's edge deck and its retries"""

import pytest

from ampel.bench.render import Bench, RAMP_SEGMENTS, edge_decks
from ampel.bench.runner import run_all
from ampel.characterise import prepare_netlist
from ampel.kit.corners import corner
from ampel.kit.header import kit_header
from ampel.pad import load_pad

CELL = "sky130_fd_io__top_xres4v2"
CORNER = "tt_tt_025C_1v80_3v30"


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    netlist = prepare_netlist(CELL, build=tmp_path_factory.mktemp("build"))
    return Bench(load_pad(CELL), corner(CORNER), netlist, kit_header(CORNER, "sky130A"))


def test_falling_edge_finishes_at_least_and_greatest_load(bench):
    arc = next(a for a in bench.pad.arcs if a.related == "INP_SEL_H" and a.levels == {"PAD": 1, "FILT_IN_H": 0})
    loads = [arc.loads[0], arc.loads[-1]]
    print(f"INP_SEL_H edge: rising and falling at 0.01 ns with PAD high and FILT_IN_H low into {loads} pF, "
          f"ramps in {RAMP_SEGMENTS} segments, every retry of the edge deck")
    deck = edge_decks(bench, arc.related, arc.pin, arc.levels, [0.01], loads, arc.window_ns, "INP_SEL_H edge",
                      windows=arc.windows)[0]
    result = run_all([deck], build=bench.netlist.parent.parent, keep_going=True)[0]
    assert not result.error, result.error
    for point, values in zip(deck.points, result.values):
        print(f"  {point['load']} pF: {values['points']:.0f} time points after {values['retries']:.0f} retries")
        assert values["tlast"] == pytest.approx(point["tstop_ns"] * 1e-9, rel=1e-9)
