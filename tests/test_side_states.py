"""check side-states: the side states of an arc or input pin table and the written table that holds there"""

from types import SimpleNamespace

import pytest

from ampel.liberty.access import AccessError
from ampel.checks import CheckError
from ampel.checks.side_states import energy_within, entry_for, holding, listed, side_states, written_input_energies
from ampel.pad import InputPower
from ampel.liberty.reader import parse_text as read_library_text
from ampel.pad import load_pad

XRES = "sky130_fd_io__top_xres4v2"
FLOOR = 1.14e-16
LIBRARY = """library (l) {
  lu_table_template (energy_1) { variable_1 : input_transition_time; index_1 ("0.01, 1.5"); }
  cell (pad) {
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (E) {
      direction : input;
      internal_power () {
        when : "A & !B";
        rise_power (energy_1) { index_1 ("0.01, 1.5"); values ("1.0, 2.0"); }
        fall_power (energy_1) { index_1 ("0.01, 1.5"); values ("0.5, 0.7"); }
      }
      internal_power () {
        when : "!A";
        rise_power (energy_1) { index_1 ("0.01, 1.5"); values ("3.0, 4.0"); }
        fall_power (energy_1) { index_1 ("0.01, 1.5"); values ("0.1, 0.2"); }
      }
    }
  }
}
"""


def report(step):
    print(f"check side-states: {step}")


def test_input_entry_side_states_are_legal_at_both_levels():
    report("EN_VDDIO_SIG_H's free side states: ENABLE_H high needs ENABLE_VDDIO high, so 96 of 128")
    pad = load_pad(XRES)
    entry = SimpleNamespace(levels={}, pin="EN_VDDIO_SIG_H")
    states = side_states(pad, entry, "EN_VDDIO_SIG_H")
    assert len(states) == 96
    assert all(not (s["ENABLE_H"] and not s["ENABLE_VDDIO"]) for s in states)


def test_written_table_by_when():
    report("the table whose when holds: A & !B, !A, and none where A & B")
    library = read_library_text(LIBRARY)
    groups = written_input_energies(library, "pad", "E")
    assert [t["rise_power"].lookup(0.01) for t in holding(groups, {"A": 1, "B": 0}, "E")] == [1.0]
    assert [t["rise_power"].lookup(0.01) for t in holding(groups, {"A": 0, "B": 1}, "E")] == [3.0]
    assert holding(groups, {"A": 1, "B": 1}, "E") == []


@pytest.mark.parametrize("simulated, written, ok", [(1.0, 1.049, True), (1.0, 0.951, True), (1.0, 1.051, False),
                                                     (1.0, 0.949, False), (-1.0, -1.049, True), (-1.0, -1.051, False)])
def test_energy_bound_both_ways(simulated, written, ok):
    report(f"{written} pJ written against {simulated} pJ simulated, 5 %: {'holds' if ok else 'misses'}")
    assert energy_within(simulated * 1e-12, written * 1e-12, FLOOR) is ok


@pytest.mark.parametrize("written, ok", [(0.99e-16, True), (-0.99e-16, True), (1.2e-16, False), (-1.2e-16, False)])
def test_energy_floor_near_zero(written, ok):
    report(f"{written:g} J written against 0 J simulated, floor {FLOOR:g} J")
    assert energy_within(0.0, written, FLOOR) is ok


def test_garbled_when_fails():
    report("an internal_power when that names no pin of the cell fails")
    library = read_library_text(LIBRARY.replace('"!A"', '"!C"'))
    with pytest.raises(AccessError, match="names C, not a pin"):
        written_input_energies(library, "pad", "E")


def test_unmeasured_states_are_listed_where_the_row_stands(tmp_path):
    report("a state with no table or an energy that never settles is a listed miss; a table that misses fails")
    pending = tmp_path / "pending"
    pending.write_text("ampel:input-states/pad/E   miss: E's energy never settles with A high and B low\n")
    lines = ["FAIL E rise_power at A & B: simulated 0.3 pJ, written 0.0000 pJ (no table holds) (slew 0.01)",
             "FAIL E internal power at A & !B: slew 0.01: edge f: written energy did not settle within 0.5 %",
             "FAIL E rise_power at !A: simulated 3.3 pJ, written 3.0 pJ (slew 0.01)",
             "pass E fall_power at !A: simulated 0.1 pJ, written 0.1 pJ (slew 0.01)",
             "FAIL E to Y at !A & B: the deck failed in ngspice (slew 0.01, load 0.1): Timestep too small"]
    marked = listed(lines, "pad", "E", pending)
    # a deck that failed in ngspice stays a failure
    assert [line.split(" ", 1)[0] for line in marked] == ["listed", "listed", "FAIL", "pass", "FAIL"]
    assert listed(lines, "pad", "F", pending) == lines


def test_listed_without_pending_list_fails(tmp_path):
    report("a missing pending list fails the check")
    with pytest.raises(CheckError, match="does not exist"):
        listed([], "pad", "E", tmp_path / "pending")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_entry_for_the_state(order):
    short = InputPower("X", {"A": 1}, [0.01], 40.0)
    long = InputPower("X", {"A": 0, "B": 1}, [0.26], 2000.0)
    entries = [[short, long][i] for i in order]
    assert entry_for(entries, {"A": 1, "B": 0}) is short
    assert entry_for(entries, {"A": 0, "B": 1}) is long
    # no entry holds (A low, B low): the longest window, in either order
    assert entry_for(entries, {"A": 0, "B": 0}) is long
    assert entry_for(entries, {"B": 1}) is long
