"""check static: written classes and the states it simulates"""

import pytest

from ampel.checks import CheckError
from ampel.checks.static import agree, ends, written_classes
from ampel.logic import evaluate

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


def test_first_and_last_member():
    report("first and last state of a class, one state for a class of one")
    assert ends("A", STATES) == [STATES[2], STATES[3]]
    assert ends("A & B", STATES) == [STATES[3]]
    with pytest.raises(CheckError):
        ends("A & !A", STATES)


@pytest.mark.parametrize("a, b", [(1e-9, 1.049e-9), (1.049e-9, 1e-9)])
def test_class_bound_just_inside(a, b):
    report(f"{a:g} and {b:g} agree")
    assert agree(a, b, 1e-11)


@pytest.mark.parametrize("a, b", [(1e-9, 1.051e-9), (1.051e-9, 1e-9)])
def test_class_bound_just_past(a, b):
    report(f"{a:g} and {b:g} do not agree")
    assert not agree(a, b, 1e-11)


def test_class_of_named_and_sampled_states_only():
    from ampel.pad import load_pad
    pad = load_pad("sky130_fd_io__top_gpiov2")
    states, sweep = pad.static_states(), pad.sweep()
    unswept = [entry for entry in pad.leakage if not any(evaluate(entry.when, levels) for levels in sweep)]
    assert unswept
    for entry in pad.leakage:
        chosen = ends(entry.when, states)
        swept = [levels for levels in chosen if levels in sweep]
        report(f"gpiov2 class {entry.name}: {len(chosen)} states re-simulated, {len(swept)} of them from the sweep")
        assert len(chosen) == 2 and chosen[0] != chosen[1]
        assert all(evaluate(entry.when, levels) for levels in chosen)
        if entry in unswept:
            named = [pad.full_levels(state.levels) for state in pad.states]
            assert chosen[0] in named + [pad.representative(entry)] and not swept


def test_when_naming_a_missing_pin_fails():
    report("a written when that names a pin the states lack")
    with pytest.raises(ValueError, match="C is not a pin with a level"):
        ends("A & C", STATES)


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
