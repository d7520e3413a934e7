"""Pin-level expressions"""

import pytest

from ampel.logic import ExpressionError, evaluate


def test_legal_enables():
    print("logic: ENABLE_VDDIO | !ENABLE_H over all four rows")
    rows = {(h, v): evaluate("ENABLE_VDDIO | !ENABLE_H", {"ENABLE_H": h, "ENABLE_VDDIO": v})
            for h in (0, 1) for v in (0, 1)}
    assert rows == {(0, 0): 1, (0, 1): 1, (1, 0): 0, (1, 1): 1}


def test_precedence_and_bus_bits():
    print("logic: & before ^ before |, bus bits")
    levels = {"A": 1, "B": 0, "DM[2]": 1}
    assert evaluate("A | B & 0", levels) == 1
    assert evaluate("(A | B) & 0", levels) == 0
    assert evaluate("A ^ DM[2] | B", levels) == 0
    assert evaluate("!DM[2] + A * B", levels) == 0


def test_garbled_expressions_fail():
    print("logic: unknown pin, dangling operator, unbalanced parenthesis")
    for text in ("C", "A &", "(A | B", "A B"):
        with pytest.raises(ExpressionError):
            evaluate(text, {"A": 1, "B": 0})
