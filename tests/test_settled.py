"""check settled: the written class of a state against a 1 ms hold of it"""

from dataclasses import replace
from types import SimpleNamespace

import pytest

from ampel.bench.render import Bench, static_decks
from ampel.characterise import prepare_netlist
from ampel.checks import CheckError
from ampel.checks.settled import HOLD_NS, STATES, compare, hold_power, listed
from ampel.kit.corners import corner
from ampel.kit.header import kit_header
from ampel.measure import MeasureError
from ampel.pad import load_pad

WRITTEN = {"A": {"VDD": 2e-9, "VDDQ": 0.5e-9}, "!A": {"VDD": 1e-9}}
PAD = SimpleNamespace(logic_inputs=["A"], when=lambda levels, names: " & ".join(
    name if levels[name] else f"!{name}" for name in names))
CELL = "sky130_fd_io__top_xres4v2"
CORNER = "tt_tt_025C_1v80_3v30"


def report(step):
    print(f"check settled: {step}")


@pytest.mark.parametrize("held, verdict", [(2.5e-9 - 9e-12, "pass"), (2.5e-9 + 9e-12, "pass"),
                                           (2.5e-9 - 11e-12, "FAIL"), (2.5e-9 + 11e-12, "FAIL")])
def test_bound_both_ways(held, verdict):
    report(f"held {held:.6g} W against the written 2.5 nW of A on two pg pins, bound 10 pW: {verdict}")
    assert compare(PAD, {"A": 1}, held, held, WRITTEN, 1e-11).startswith(verdict)


@pytest.mark.parametrize("last, previous, verdict", [(1e-9, 1e-9 + 9e-12, "pass"), (1e-9 + 9e-12, 1e-9, "pass"),
                                                     (1e-9, 1e-9 + 11e-12, "FAIL"), (1e-9 + 11e-12, 1e-9, "FAIL")])
def test_hold_must_have_settled(last, previous, verdict):
    report(f"last tenth {last:.6g} W after {previous:.6g} W, bound 10 pW: {verdict}")
    line = compare(PAD, {"A": 0}, last, previous, WRITTEN, 1e-11)
    assert line.startswith(verdict)
    assert ("has not settled" in line) is (verdict == "FAIL")


def test_written_figure_is_the_holding_class():
    report("the state !A reads its own class (1 nW), not A's")
    line = compare(PAD, {"A": 0}, 1e-9, 1e-9, WRITTEN, 1e-11)
    assert line.startswith("pass") and "written 1e-09 W" in line


def test_hold_power_by_hand():
    report("V times the current into the pad: 3.3 V x 1 nA into VDDIO and 1.8 V x -2 nA out of VCCD")
    values = {"itail_vddio": -1e-9, "itail_vccd": 2e-9, "iprev_vddio": -5e-9, "iprev_vccd": 0.0}
    volts = {"VDDIO": 3.3, "VCCD": 1.8}
    assert hold_power(values, volts, "itail_") == pytest.approx(3.3e-9 - 3.6e-9)
    assert hold_power(values, volts, "iprev_") == pytest.approx(16.5e-9)


def test_hold_power_missing_source_fails():
    report("a tail average missing for one held source fails")
    with pytest.raises(MeasureError, match="no current for port VCCD"):
        hold_power({"itail_vddio": -1e-9}, {"VDDIO": 3.3, "VCCD": 1.8}, "itail_")


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    netlist = prepare_netlist(CELL, build=tmp_path_factory.mktemp("build"))
    return Bench(load_pad(CELL), corner(CORNER), netlist, kit_header(CORNER, "sky130A"))


def test_static_deck_reads_the_operating_point_after_the_entry(bench):
    report("each static point enters its state in a transient, then reads the operating point at its levels")
    levels = bench.pad.full_levels({**bench.pad.base, "PAD": 0})
    deck = static_decks(bench, [levels], "sweep")[0]
    body = deck.text.split('echo "ampel point 0"')[1]
    assert body.index("tran ") < body.index("alter @VPAD[pwl] = [ 0 0 1n 0 ]") < body.index("\nop\n")
    assert body.index("meas tran itail_vddio") < body.index("\nop\n") < body.index("let i_vddio = i(VVDDIO)")
    assert {"itail_vddio", "iprev_vddio", "i_vddio", "vtail_xres_h_n", "v_xres_h_n"} <= set(deck.expected[0])


def test_hold_deck_reads_its_last_two_tenths(bench):
    report("the 1 ms hold reads the last tenth and the tenth before it, in seconds as ngspice reads them")
    levels = bench.pad.full_levels({**bench.pad.base, "PAD": 0})
    deck = static_decks(bench, [levels], "held", settle_ns=HOLD_NS, tail_ns=HOLD_NS / 10)[0]
    stop = 10.0 + 20.0 * len(bench.pad.held_pins()) + HOLD_NS
    assert f"from={(stop - 1e5) * 1e-9:.9g} to={stop * 1e-9:.9g}" in deck.text
    assert f"from={(stop - 2e5) * 1e-9:.9g} to={(stop - 1e5) * 1e-9:.9g}" in deck.text
    assert f"tran 1n {stop * 1e-9:.9g} 0 5000n" in deck.text


def test_listed_state_stays_in_as_a_listed_miss(tmp_path):
    report("a failing named state stays in as a listed miss where the pending list names it, another fails")
    pending = tmp_path / "pending"
    pending.write_text("ampel:settled/pad/pullup_on   miss: held 1 ms, 114 pW below the operating point\n")
    lines = ["FAIL pullup_on (A): held 1 ms ...", "FAIL pad_low (!A): held 1 ms ...", "pass kit_lkg2 (A): ..."]
    marked = listed(lines, "pad", pending)
    assert marked[0].startswith("listed miss (ampel:settled/pad/pullup_on): pullup_on")
    assert marked[1].startswith("FAIL pad_low") and marked[2].startswith("pass")


def test_listed_without_pending_list_fails(tmp_path):
    report("a missing pending list fails the check")
    with pytest.raises(CheckError, match="does not exist"):
        listed(["pass a"], "pad", tmp_path / "pending")


def test_named_states_are_legal():
    report("every named state of each pad is legal")
    for cell, states in STATES.items():
        pad = load_pad(cell)
        for name, levels in states.items():
            assert pad.is_legal(pad.full_levels({**pad.base, **levels})), f"{cell} {name}"


def test_hold_pad_is_held_ten_times_its_own():
    report("an operating-point pad is held 1 ms; a pad whose static power is a 1 ms hold is held 10 ms")
    from dataclasses import replace
    from ampel.checks.settled import hold_of
    pad = load_pad(CELL)
    assert hold_of(pad) == HOLD_NS
    assert hold_of(replace(pad, static_power="hold", settle_ns=1e6)) == 1e7
    assert hold_of(replace(pad, static_power="hold", settle_ns=1e4)) == HOLD_NS


def test_held_deck_reads_its_last_tenth(bench):
    report("static hold: a pad with static_power = hold takes no operating point; i_ and v_ are the last tenth's")
    bench.pad = replace(load_pad(CELL), static_power="hold", settle_ns=1e6)
    levels = bench.pad.full_levels({**bench.pad.base, "PAD": 0})
    deck = static_decks(bench, [levels], "sweep")[0]
    body = deck.text.split('echo "ampel point 0"')[1]
    stop = 10.0 + 20.0 * len(bench.pad.held_pins()) + 1e6
    assert "\nop\n" not in body
    assert f"meas tran itail_vddio avg i(VVDDIO) from={(stop - 1e5) * 1e-9:.9g} to={stop * 1e-9:.9g}" in body
    assert f"meas tran iprev_vddio avg i(VVDDIO) from={(stop - 2e5) * 1e-9:.9g} to={(stop - 1e5) * 1e-9:.9g}" in body
    assert "let i_vddio = itail_vddio" in body and "let v_xres_h_n = vtail_xres_h_n" in body
    assert {"i_vddio", "v_xres_h_n", "itail_vddio"} <= set(deck.expected[0])
    bench.pad = load_pad(CELL)
    assert "\nop\n" in static_decks(bench, [levels], "sweep")[0].text
