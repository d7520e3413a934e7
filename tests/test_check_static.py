"""check static: written classes and the states it simulates"""

import pytest

from ampel.checks import CheckError
from ampel.checks.static import agree, owner, written_classes

TEXT = """cell (pad) {
  leakage_power () {
    when : "A";
    related_pg_pin : VDD;
    value : 2;
  }
  leakage_power () {
    when : "A";
    related_pg_pin : VDDQ;
    value : 0.5;
  }
  leakage_power () {
    when : "!A";
    related_pg_pin : VDD;
    value : 1;
  }
}"""
STATES = [{"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]


def report(step):
    print(f"check static: {step}")


def test_written_classes_in_watts():
    report("two classes, the first on two pg pins")
    assert written_classes(TEXT, 1e-9) == {"A": {"VDD": 2e-9, "VDDQ": 0.5e-9}, "!A": {"VDD": 1e-9}}


@pytest.mark.parametrize("broken", ["value : 2;", 'when : "A";'])
def test_missing_attribute_fails(broken):
    report(f"a group without {broken.split()[0]}")
    with pytest.raises(CheckError):
        written_classes(TEXT.replace(broken, "", 1), 1e-9)


def test_garbled_value_fails():
    report("a garbled value")
    with pytest.raises(CheckError, match="not a number"):
        written_classes(TEXT.replace("value : 2;", "value : 2x;"), 1e-9)


def test_no_group_fails():
    report("a cell without leakage")
    with pytest.raises(CheckError):
        written_classes("cell (pad) { area : 1; }", 1e-9)


def test_each_state_has_one_owner():
    report("each state falls under one written class; none or two fail")
    whens = ["A", "!A"]
    assert [owner(levels, whens) for levels in STATES] == ["!A", "!A", "A", "A"]
    with pytest.raises(CheckError, match="0 written classes"):
        owner(STATES[0], ["A"])
    with pytest.raises(CheckError, match="2 written classes"):
        owner(STATES[2], ["A", "A | B"])


@pytest.mark.parametrize("a, b", [(1e-9, 1e-9 + 9e-12), (1e-9 + 9e-12, 1e-9)])
def test_class_bound_just_inside(a, b):
    report(f"{a:g} and {b:g} agree within 10 pW")
    assert agree(a, b, 1e-11)


@pytest.mark.parametrize("a, b", [(1e-9, 1e-9 + 11e-12), (1e-9 + 11e-12, 1e-9)])
def test_class_bound_just_past(a, b):
    report(f"{a:g} and {b:g} do not agree within 10 pW")
    assert not agree(a, b, 1e-11)


@pytest.mark.parametrize("a, b", [(2.29e-3, 2.29e-3 * 1.001), (2.29e-3 * 1.001, 2.29e-3)])
def test_no_relative_share(a, b):
    report("two 2.29 mW states 0.1 % apart do not agree: the bound is absolute")
    assert not agree(a, b, 1e-11)


def test_when_naming_a_missing_pin_fails():
    report("a written when that names a pin the states lack")
    with pytest.raises(ValueError, match="C is not a pin with a level"):
        owner(STATES[0], ["A & C"])


def test_states_paired_across_reordering_decks(tmp_path):
    from types import SimpleNamespace
    from ampel.bench.render import Bench, static_decks
    from ampel.characterise import prepare_netlist
    from ampel.checks.static import by_state
    from ampel.kit.corners import corner
    from ampel.kit.header import kit_header
    from ampel.pad import load_pad
    cell, corner_name = "sky130_fd_io__top_gpiov2", "tt_tt_025C_1v80_3v30"
    pad = load_pad(cell)
    bench = Bench(pad, corner(corner_name), prepare_netlist(cell, build=tmp_path), kit_header(corner_name))
    states = [pad.full_levels({}), pad.full_levels({"OE_N": 0}), pad.full_levels({"INP_DIS": 1})]
    decks = static_decks(bench, states, "check static")
    order = [levels for deck in decks for levels in deck.points]
    report(f"PAD held, driven, held: the decks run them as {[states.index(levels) for levels in order]}")
    assert order != states and sorted(map(states.index, order)) == [0, 1, 2]
    results = [SimpleNamespace(deck=deck, values=[{"state": states.index(levels)} for levels in deck.points])
               for deck in decks]
    found = by_state(pad.logic_inputs, results)
    assert [found[tuple(levels[name] for name in pad.logic_inputs)]["state"] for levels in states] == [0, 1, 2]

    report("a deck that printed one point fewer than it holds")
    results[0].values = results[0].values[:-1]
    with pytest.raises(CheckError, match="points of values for"):
        by_state(pad.logic_inputs, results)
