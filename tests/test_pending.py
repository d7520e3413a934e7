"""Pending list rules"""

from pathlib import Path

import pytest

from ampel.pending import PendingError, accuracy_misses, main, rows


def test_tool_and_unbuilt_rows_pass():
    print("pending: tool and not-built rows of accuracy checks are allowed")
    text = ("# comment\nampel:kit-reference  tool: reads standard cells only\n"
            "ampel:holdout  not built: held-out points\nampel:fit  not built: fitting\n")
    assert accuracy_misses(text) == []


def test_missed_accuracy_row_fails():
    print("pending: a missed accuracy figure fails, another miss does not")
    text = "ampel:holdout  miss: 6 % on energy\nampel:capacitance/X  miss: not measured\n"
    assert accuracy_misses(text) == ["ampel:holdout"]
    assert accuracy_misses("sample:arcs:cell/tt/delay  miss: 7 %\n") == ["sample:arcs:cell/tt/delay"]


def test_garbled_row_fails(tmp_path):
    print("pending: a row with no reason, and a missing file, fail")
    with pytest.raises(PendingError, match="line 1"):
        rows("ampel:holdout\n")
    with pytest.raises(PendingError):
        rows("ampel:holdout  waived for now\n")
    assert main([str(tmp_path / "none")]) == 1


def test_project_list_passes():
    print("pending: the project's own list")
    assert main([str(Path(__file__).parents[1] / "signoff" / "pending")]) == 0
