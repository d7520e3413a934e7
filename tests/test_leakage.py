"""Leakage class tests"""

import itertools

import pytest

from ampel.logic import evaluate
from ampel.measure import MeasureError
from ampel.measure.leakage import TOKEN_W, agree, group_states, leakage_classes, partition, settle_shares

NAMES = ["A", "B", "C"]
BOUND = 1e-11


def report(step):
    print(f"leakage classes: {step}")


def _entry(by_pg):
    return dict(power=sum(by_pg.values()), by_pg=by_pg)


# class rule
@pytest.mark.parametrize("apart, merges", [(9e-12, True), (11e-12, False), (30e-12, False)])
def test_pairs_by_the_absolute_bound(apart, merges):
    report(f"two states {apart * 1e12:g} pW apart with a 10 pW bound: {'one class' if merges else 'two'}, both orders")
    low, high = 2e-9, 2e-9 + apart
    assert agree(low, high, BOUND) is merges and agree(high, low, BOUND) is merges
    for powers in ({(0,): low, (1,): high}, {(1,): low, (0,): high}):
        assert len(group_states(powers, BOUND)) == (1 if merges else 2)


def test_three_states_9_11_30_pw_apart():
    report("states at +0, +9, +20 and +50 pW: the first pair merges, the others open classes of their own")
    offsets = [0.0, 9e-12, 20e-12, 50e-12]
    for order in (offsets, offsets[::-1]):
        powers = {(index,): 2e-9 + offset for index, offset in enumerate(order)}
        found = group_states(powers, BOUND)
        sizes = sorted(len(members) for members in found)
        assert sizes == [1, 1, 2]
        merged = next(members for members in found if len(members) == 2)
        assert sorted(powers[key] for key in merged) == [2e-9, 2e-9 + 9e-12]


def test_no_relative_share_at_milliwatts():
    report("two 2.29 mW states 1 nW apart (4e-7 of them) are two classes")
    assert len(group_states({(0,): 2.29e-3, (1,): 2.29e-3 + 1e-9}, BOUND)) == 2


def test_class_mean_independent_of_order():
    report("a class's mean does not depend on the order of its states")
    means = []
    for order in ([(0, 0, 0), (0, 0, 1)], [(0, 0, 1), (0, 0, 0)]):
        powers = dict(zip(order, (2e-9, 2e-9 + 8e-12)))
        statics = {key: _entry({"VDD": powers[key]}) for key in powers}
        found = leakage_classes(NAMES[:3], statics, ["VDD"], (0, 0, 0), BOUND)
        assert len(found) == 1
        means.append(found[0].power_w)
    assert means[0] == means[1] == pytest.approx(2e-9 + 4e-12, rel=1e-12)


def test_class_opens_at_least_member():
    report("a chain of states 6 pW apart breaks where the class's least member is passed by the bound")
    powers = {(i,): 1e-9 + 6e-12 * i for i in range(4)}
    found = group_states(powers, BOUND)
    assert [len(members) for members in found] == [2, 2]


# partition
def _cover(names, whens):
    counts = []
    for bits in itertools.product((0, 1), repeat=len(names)):
        counts.append(sum(evaluate(when, dict(zip(names, bits))) for when in whens))
    return counts


def test_partition_covers_once_with_illegal():
    report("three classes over A, B, C with A & !B illegal cover all eight combinations once")
    legal = [bits for bits in itertools.product((0, 1), repeat=3) if not (bits[0] and not bits[1])]
    classes = [[k for k in legal if k[2] == 0 and not k[0]], [k for k in legal if k[2] == 1], [(1, 1, 0)]]
    for last in range(3):
        whens = partition(NAMES, classes, last)
        assert _cover(NAMES, whens) == [1] * 8
        for members, when in zip(classes, whens):
            for key in legal:
                assert evaluate(when, dict(zip(NAMES, key))) == (key in members)


def test_partition_rejects_overlap():
    report("a state in two classes is refused")
    with pytest.raises(MeasureError):
        partition(NAMES, [[(0, 0, 0)], [(0, 0, 0), (1, 1, 1)]], 0)


# shares
def test_negative_share_moves_to_largest():
    report("a share at or below zero keeps the token, the largest takes the rest, in both orders")
    for shares in ({"VCCHIB": -0.26e-9, "VDDIO": 2e-9}, {"VDDIO": 2e-9, "VCCHIB": -0.26e-9}):
        settled, folded = settle_shares(shares)
        assert folded == ["VCCHIB"]
        assert settled["VCCHIB"] == TOKEN_W
        assert settled["VDDIO"] == pytest.approx(2e-9 - 0.26e-9 - TOKEN_W, rel=1e-12)
        assert sum(settled.values()) == pytest.approx(sum(shares.values()), rel=1e-12)
    settled, folded = settle_shares({"VCCD": 0.0, "VDDIO": 1e-9})
    assert folded == ["VCCD"] and settled["VCCD"] == TOKEN_W


def test_positive_shares_kept():
    report("positive shares stay as they are")
    settled, folded = settle_shares({"VCCD": 1e-12, "VDDIO": 1e-9})
    assert folded == [] and settled == {"VCCD": 1e-12, "VDDIO": 1e-9}


def test_all_shares_negative_fails():
    report("a class with no positive total fails")
    with pytest.raises(MeasureError):
        settle_shares({"VCCD": -1e-12, "VDDIO": -1e-9})


def test_classes_end_to_end():
    report("two classes over A, B: carried pins, totals kept, the illegal combination covered once")
    statics = {(0, 0): _entry({"VDD": 1e-9, "VDDQ": 2e-11}), (0, 1): _entry({"VDD": 1.01e-9, "VDDQ": 2e-11}),
               (1, 1): _entry({"VDD": 2e-3, "VDDQ": -1e-12, "VSS": 0.0})}
    found = leakage_classes(["A", "B"], statics, ["VDD", "VDDQ"], (0, 0), BOUND)
    assert len(found) == 2
    low, high = found
    assert low.members == [(0, 0), (0, 1)] and high.members == [(1, 1)]
    assert _cover(["A", "B"], [low.when, high.when]) == [1, 1, 1, 1]
    assert sum(low.shares.values()) == pytest.approx(low.power_w, rel=1e-12)
    assert high.shares["VDDQ"] == TOKEN_W and high.folded == ["VDDQ"]
    assert sum(high.shares.values()) == pytest.approx(2e-3 - 1e-12, rel=1e-12)
    assert low.spread == pytest.approx(0.01e-9 / 1.025e-9, rel=1e-9)


def test_loose_pin_goes_to_largest():
    report("a pin under the bound in every class carries no group; its share goes to the class's largest")
    statics = {(0,): _entry({"VDD": 1e-9, "VDDQ": 5e-12}), (1,): _entry({"VDD": 3e-9, "VDDQ": 5e-12})}
    found = leakage_classes(["A"], statics, ["VDD", "VDDQ"], (0,), BOUND)
    assert [c.shares for c in found] == [{"VDD": pytest.approx(1.005e-9)}, {"VDD": pytest.approx(3.005e-9)}]


def test_missing_base_state_fails():
    report("a base state that the sweep lacks fails")
    with pytest.raises(MeasureError):
        leakage_classes(["A"], {(0,): _entry({"VDD": 1e-9})}, ["VDD"], (1,), BOUND)


# named classes
def _named(bound_w, member_offset, claimed="!M"):
    from types import SimpleNamespace

    from ampel.measure.leakage import named_classes
    classes = [SimpleNamespace(name="enabled_pad_low", when="!P", representative={"M": 0, "P": 0, "Q": 0}),
               SimpleNamespace(name="enabled_pad_high", when="P", representative={"M": 0, "P": 1, "Q": 0})]
    statics = {(0, 0, 0): _entry({"VDD": 9e-9}), (0, 0, 1): _entry({"VDD": 9e-9 + member_offset}),
               (0, 1, 0): _entry({"VDD": 10e-9}),
               (1, 0, 0): _entry({"VDD": 7e-9})}
    return named_classes(["M", "P", "Q"], classes, statics, ["VDD"], bound_w, claimed=claimed)


@pytest.mark.parametrize("offset", [19e-12, -19e-12])
def test_named_member_just_inside(offset):
    report(f"a sampled member {offset * 1e12:+g} pW from the representative: within 10 pW of their mean")
    found = _named(BOUND, offset)
    assert found[0].power_w == pytest.approx(9e-9 + offset / 2, rel=1e-12) and found[0].claimed


@pytest.mark.parametrize("offset", [21e-12, -21e-12])
def test_named_member_just_past_fails_the_build(offset):
    report(f"a sampled member {offset * 1e12:+g} pW away: the run stops and names the class and the member")
    with pytest.raises(MeasureError, match="class enabled_pad_low: member !M & !P & Q"):
        _named(BOUND, offset)


def test_unclaimed_states_stay_out_of_the_written_value():
    report("a state of a mode the library does not carry is not in the mean and is not judged")
    found = _named(BOUND, 0.0)
    assert found[0].power_w == pytest.approx(9e-9, rel=1e-12)
    assert all((1, 0, 0) not in c.members for c in found)


def test_class_of_unclaimed_states_only():
    report("a class with no claimed state is written from its simulated states, no accuracy claimed")
    from types import SimpleNamespace

    from ampel.measure.leakage import named_classes
    classes = [SimpleNamespace(name="other_mode", when="M", representative={"M": 1, "P": 0}),
               SimpleNamespace(name="carried", when="!M", representative={"M": 0, "P": 0})]
    statics = {(1, 0): _entry({"VDD": 5e-9}), (1, 1): _entry({"VDD": 6e-9}), (0, 0): _entry({"VDD": 1e-9})}
    found = named_classes(["M", "P"], classes, statics, ["VDD"], BOUND, claimed="!M")
    assert found[0].power_w == pytest.approx(5.5e-9, rel=1e-12) and not found[0].claimed
    assert found[1].claimed
