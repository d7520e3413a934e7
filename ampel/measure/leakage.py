"""Leakage classes and their partition"""

from __future__ import annotations

import itertools
from dataclasses import dataclass, field

from ampel.logic import combination, evaluate, input_space, sample_members  # noqa: F401
from ampel.measure import MeasureError
from ampel.measure.function import minimise

# OpenSTA 3.1.0 charges cell_leakage_power wherever a pin's group is zero or
# negative, so such a share is moved to the class's largest share and the pin
# keeps this token, taken from that same share to keep the total.
TOKEN_W = 1e-15


@dataclass
class LeakageClass:
    members: list[tuple]
    when: str = ""
    power_w: float = 0.0
    least_w: float = 0.0
    greatest_w: float = 0.0
    shares: dict[str, float] = field(default_factory=dict)
    folded: list[str] = field(default_factory=list)
    claimed: bool = True

    @property
    def spread(self) -> float:
        """Members' range over the class mean."""
        return (self.greatest_w - self.least_w) / abs(self.power_w) if self.power_w else 0.0


def agree(a: float, b: float, bound_w: float) -> bool:
    """Within the class's absolute bound."""
    return abs(a - b) <= bound_w


def group_states(powers: dict[tuple, float], bound_w: float) -> list[list[tuple]]:
    """Classes of states, each opened by its least member and closed at the first state past the bound from it.

    Every member then lies within the bound of the class mean.
    """
    ordered = sorted(powers, key=lambda key: (powers[key], key))
    classes: list[list[tuple]] = []
    for key in ordered:
        if classes and agree(powers[classes[-1][0]], powers[key], bound_w):
            classes[-1].append(key)
        else:
            classes.append([key])
    return classes


def partition(names: list[str], classes: list[list[tuple]], last: int) -> list[str]:
    """One `when` per class, together covering every combination of the inputs exactly once.

    Classes are minimised in order with the unassigned illegal combinations as
    don't-cares; each takes the illegal ones its expression covers. The class
    at index `last` goes last and takes every illegal one still free.
    """
    legal = {key for members in classes for key in members}
    space = list(itertools.product((0, 1), repeat=len(names)))
    if len(legal) != sum(len(members) for members in classes) or not legal <= set(space):
        raise MeasureError("leakage classes overlap or name states outside the input space")
    free = [key for key in space if key not in legal]
    order = [index for index in range(len(classes)) if index != last] + [last]
    whens: dict[int, str] = {}
    for index in order:
        members = set(classes[index])
        taken = [key for key in space if key not in legal and key not in free]
        table = {key: int(key in members) for key in legal}
        table.update(dict.fromkeys(taken, 0))
        if index == last:
            table.update(dict.fromkeys(free, 1))
            free = []
        whens[index] = minimise(names, table, free)
        covered = {key for key in free if evaluate(whens[index], dict(zip(names, key)))}
        free = [key for key in free if key not in covered]
    return [whens[index] for index in range(len(classes))]


def class_shares(members: list[tuple], by_pg: dict[tuple, dict[str, float]], carried: list[str]) -> dict[str, float]:
    """Mean share of each carried power pg pin, with every other pin's share added to the largest."""
    shares = {pg: 0.0 for pg in carried}
    loose = 0.0
    for key in members:
        for pg, power in by_pg[key].items():
            if pg in shares:
                shares[pg] += power / len(members)
            else:
                loose += power / len(members)
    if not shares:
        raise MeasureError("no power pg pin carries leakage")
    largest = max(sorted(shares), key=lambda pg: shares[pg])
    shares[largest] += loose
    return shares


def settle_shares(shares: dict[str, float]) -> tuple[dict[str, float], list[str]]:
    """Move shares at or below zero to the largest, leaving the token; the total is kept."""
    largest = max(sorted(shares), key=lambda pg: shares[pg])
    settled, folded = dict(shares), []
    for pg in sorted(shares):
        if pg != largest and settled[pg] <= 0.0:
            settled[largest] += settled[pg] - TOKEN_W
            settled[pg] = TOKEN_W
            folded.append(pg)
    if settled[largest] <= 0.0:
        raise MeasureError(f"class total {sum(shares.values()):.4g} W leaves no positive share for {largest}")
    return settled, folded


def leakage_classes(names: list[str], statics: dict[tuple, dict], power_pins: list[str], base: tuple,
                    bound_w: float) -> list[LeakageClass]:
    """Classes of the static sweep, their partition of the input space and their shares per power pg pin.

    statics maps each legal combination of `names` to its `power` and `by_pg`
    split. A power pg pin is carried when its mean share in some class is
    above the bound; the shares of the others go to each class's largest.
    """
    if base not in statics:
        raise MeasureError(f"the base state {base} is not in the static sweep")
    powers = {key: entry["power"] for key, entry in statics.items()}
    by_pg = {key: entry["by_pg"] for key, entry in statics.items()}
    groups = group_states(powers, bound_w)
    last = next(index for index, members in enumerate(groups) if base in members)
    whens = partition(names, groups, last)

    means = [{pg: sum(by_pg[key].get(pg, 0.0) for key in members) / len(members) for pg in power_pins}
             for members in groups]
    carried = [pg for pg in power_pins if any(mean[pg] > bound_w for mean in means)]
    found = []
    for members, when in zip(groups, whens):
        total = sum(powers[key] for key in members) / len(members)
        shares, folded = settle_shares(class_shares(members, by_pg, carried))
        found.append(LeakageClass(members=sorted(members), when=when, power_w=total,
                                  least_w=min(powers[key] for key in members),
                                  greatest_w=max(powers[key] for key in members), shares=shares, folded=folded))
    return found


# classes named in a pad file
def check_partition(names: list[str], whens: list[str], labels: list[str]):
    """Every combination of the inputs must satisfy exactly one `when`."""
    import numpy

    space = input_space(names)
    covered = numpy.zeros(2 ** len(names), dtype=numpy.int16)
    for when in whens:
        covered += numpy.broadcast_to(numpy.asarray(evaluate(when, space), dtype=numpy.int16), covered.shape)
    for count, word in ((0, "no class covers"), (2, "two or more classes cover")):
        bad = numpy.flatnonzero(covered == 0) if count == 0 else numpy.flatnonzero(covered >= 2)
        if len(bad):
            state = combination(names, int(bad[0]))
            owners = [label for label, when in zip(labels, whens) if evaluate(when, state)]
            text = " & ".join(name if state[name] else f"!{name}" for name in names)
            raise MeasureError(f"{word} {len(bad)} input combinations, the first {text}"
                               + (f" (in {', '.join(owners)})" if owners else ""))


def named_classes(names: list[str], classes: list, statics: dict[tuple, dict], power_pins: list[str],
                  bound_w: float, claimed: str = "1") -> list[LeakageClass]:
    """Classes of a pad file, each written as the mean of its claimed simulated states.

    `claimed` names the states of the modes the library carries. A class
    with claimed states is written from those alone, and every one of them
    must lie within the bound of the written value: the sampled members are
    the held-out points of static power, so a member past the bound stops
    the run. A class with no claimed state is written from the states that
    were simulated in it, with no accuracy claimed.
    """
    whens = [entry.when for entry in classes]
    check_partition(names, whens, [entry.name for entry in classes])
    by_class: list[list[tuple]] = [[] for _ in classes]
    for key in statics:
        state = dict(zip(names, key))
        owners = [position for position, when in enumerate(whens) if evaluate(when, state)]
        by_class[owners[0]].append(key)
    chosen = []
    for entry, members in zip(classes, by_class):
        if not members:
            raise MeasureError(f"leakage class {entry.name} has no simulated state")
        representative = tuple(entry.representative[name] for name in names)
        if representative not in statics:
            raise MeasureError(f"leakage class {entry.name}: its representative was not simulated")
        inside = [key for key in members if evaluate(claimed, dict(zip(names, key)))]
        chosen.append(inside or members)
    means = [{pg: sum(statics[key]["by_pg"].get(pg, 0.0) for key in members) / len(members) for pg in power_pins}
             for members in chosen]
    carried = [pg for pg in power_pins if any(mean[pg] > bound_w for mean in means)]
    found, faults = [], []
    for entry, members in zip(classes, chosen):
        powers = [statics[key]["power"] for key in members]
        written = sum(powers) / len(powers)
        claims = evaluate(claimed, dict(zip(names, members[0])))
        if claims:
            for key in members:
                if not agree(statics[key]["power"], written, bound_w):
                    state = " & ".join(name if level else f"!{name}" for name, level in zip(names, key))
                    faults.append(f"class {entry.name}: member {state} at {statics[key]['power']:.6g} W is "
                                  f"{statics[key]['power'] - written:+.3g} W from the written {written:.6g} W, "
                                  f"past the bound of {bound_w:.3g} W")
        shares, folded = settle_shares(class_shares(members, {k: statics[k]["by_pg"] for k in members}, carried))
        found.append(LeakageClass(members=sorted(members), when=entry.when, power_w=written, least_w=min(powers),
                                  greatest_w=max(powers), shares=shares, folded=folded, claimed=bool(claims)))
    if faults:
        raise MeasureError(f"{len(faults)} simulated member(s) of the modes the library carries lie past their "
                           f"class's bound: " + "; ".join(faults))
    return found
