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
@pytest.mark.parametrize("apart, classes", [(0.049, 1), (0.051, 2)])
def test_states_apart(apart, classes):
    report(f"two states {apart:.1%} apart form {classes} class(es), in both orders")
    low, high = 2e-9, 2e-9 * (1 + apart)
    for powers in ({(0,): low, (1,): high}, {(1,): low, (0,): high}):
        found = group_states(powers, BOUND)
        assert len(found) == classes
    means = []
    for order in ([(0, 0, 0), (0, 0, 1)], [(0, 0, 1), (0, 0, 0)]):
        powers = dict(zip(order, (2e-9, 2e-9 * 1.049)))
        statics = {key: _entry({"VDD": powers[key]}) for key in powers}
        found = leakage_classes(NAMES[:3], statics, ["VDD"], (0, 0, 0), BOUND)
        means.append(found[0].power_w)
    assert means[0] == means[1] == pytest.approx(2e-9 * 2.049 / 2, rel=1e-12)


def test_absolute_bound():
    report("states 20 % apart but within the absolute bound agree; just past it they do not")
    assert agree(1e-11, 1e-11 + 0.99 * BOUND, BOUND)
    assert not agree(1e-10, 1e-10 + 1.01 * max(BOUND, 0.05e-10), BOUND)


def test_class_opens_at_least_member():
    report("a chain of states 3 % apart breaks where the class's least member is passed by 5 %")
    powers = {(i,): 1e-9 * 1.03 ** i for i in range(4)}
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
