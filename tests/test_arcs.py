"""Implied arc check tests"""

from pathlib import Path

import pytest

from ampel.checks.arcs import compare
from ampel.pending import PendingError

CASE = Path(__file__).parent / "cases" / "two_input_leakage.lib"
ROW = "ampel:arc/T/B-Y                 not built: B to Y of the test cell\n"


def report(step):
    print(f"check arcs: {step}")


def test_missing_arc_not_listed_fails():
    report("Y = A & B with an arc from A only, no row")
    lines = compare(CASE, "T", "")
    assert "pass arc A to Y is written" in lines
    assert any(line.startswith("FAIL arc B to Y") for line in lines)


def test_missing_arc_listed():
    report("the same cell with B to Y on the pending list")
    lines = compare(CASE, "T", ROW)
    assert not [line for line in lines if line.startswith("FAIL")]
    assert any(line.startswith("listed arc B to Y") for line in lines)


def test_row_for_written_arc_passes():
    report("a row for the written arc A to Y belongs to another library and passes here")
    lines = compare(CASE, "T", ROW + ROW.replace("B-Y", "A-Y"))
    assert any(line.startswith("pass arc A to Y is written; its row") for line in lines)


def test_garbled_pending_fails():
    report("a pending row without a reason")
    with pytest.raises(PendingError):
        compare(CASE, "T", "ampel:arc/T/B-Y\n")
