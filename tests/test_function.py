"""Output function tests"""

from itertools import product

import pytest

from ampel.measure import MeasureError
from ampel.logic import evaluate
from ampel.measure.function import level, minimise


def report(step):
    print(f"function: {step}")


def table(names, rule):
    return {row: int(bool(rule(*row))) for row in product((0, 1), repeat=len(names))}


def agrees(expression, names, rows):
    return all(evaluate(expression, dict(zip(names, row))) == value for row, value in rows.items())


# rail bands
@pytest.mark.parametrize("rail", [3.3, 1.8])
def test_level_just_inside(rail):
    report(f"levels just inside the 10 % bands of {rail} V")
    assert level(0.099 * rail, rail, "state") == 0
    assert level(0.0, rail, "state") == 0
    assert level(0.901 * rail, rail, "state") == 1
    assert level(rail, rail, "state") == 1


@pytest.mark.parametrize("volts_fraction", [0.101, 0.5, 0.899])
def test_level_just_past(volts_fraction):
    report(f"level at {volts_fraction:.3f} of the rail")
    with pytest.raises(MeasureError):
        level(volts_fraction * 3.3, 3.3, "state")


# minimisation
def test_multiplexer():
    report("2-to-1 multiplexer")
    names = ["S", "A", "B"]
    rows = table(names, lambda s, a, b: (not s and a) or (s and b))
    expression = minimise(names, rows)
    assert agrees(expression, names, rows)
    assert expression.count("|") == 1


def test_xor():
    report("exclusive or")
    names = ["A", "B"]
    rows = table(names, lambda a, b: a ^ b)
    expression = minimise(names, rows)
    assert agrees(expression, names, rows)


def test_constants():
    report("constant 0 and 1")
    names = ["A", "B", "C"]
    assert minimise(names, table(names, lambda a, b, c: 0)) == "0"
    assert minimise(names, table(names, lambda a, b, c: 1)) == "1"


def test_ignored_input():
    report("function that ignores B")
    names = ["A", "B", "C"]
    rows = table(names, lambda a, b, c: a and not c)
    expression = minimise(names, rows)
    assert agrees(expression, names, rows)
    assert "B" not in expression


def test_majority():
    report("three-input majority")
    names = ["A", "B", "C"]
    rows = table(names, lambda a, b, c: a + b + c >= 2)
    assert agrees(minimise(names, rows), names, rows)


def test_table_wrong_size():
    report("truth tables of 7 and 16 rows for 3 inputs")
    names = ["A", "B", "C"]
    short = table(names, lambda a, b, c: a)
    del short[(1, 1, 1)]
    with pytest.raises(MeasureError):
        minimise(names, short)
    with pytest.raises(MeasureError):
        minimise(names, table(names + ["D"], lambda a, b, c, d: a))
