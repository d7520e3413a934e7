"""Implied arc check tests"""

from pathlib import Path

import pytest

from ampel.checks import CheckError
from ampel.checks.arcs import check, compare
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


INOUT = Path(__file__).parent / "cases" / "inout_pad.lib"
INOUT_ROWS = ("ampel:arc/P/OE_N-PAD   not built: enable and disable arcs of the test pad\n"
              "ampel:arc/P/PAD-IN     not built: PAD to IN of the test pad\n")


def test_three_state_and_inout_function_not_listed_fail():
    report("PAD = OUT with three_state OE_N and IN = PAD, an arc from OUT only, no row")
    lines = compare(INOUT, "P", "")
    assert "pass arc OUT to PAD is written" in lines
    assert ("FAIL arc OE_N to PAD is implied by three_state, left out and not listed (ampel:arc/P/OE_N-PAD)"
            in lines)
    assert "FAIL arc PAD to IN is implied by the function, left out and not listed (ampel:arc/P/PAD-IN)" in lines


def test_three_state_and_inout_function_listed():
    report("the same pad with OE_N to PAD and PAD to IN on the pending list")
    lines = compare(INOUT, "P", INOUT_ROWS)
    assert not [line for line in lines if line.startswith("FAIL")]
    assert sum(line.startswith("listed arc") for line in lines) == 2


@pytest.mark.parametrize("garbled, error, says", [
    ('function : "PAD";', CheckError, "names NOPIN, not a pin of the cell"),
    ('three_state : "OE_N";', ValueError, "expected a term")])
def test_garbled_function_fails(tmp_path, garbled, error, says):
    report(f"{garbled.split()[0]} garbled: {says}")
    replacement = 'function : "NOPIN";' if garbled.startswith("function") else 'three_state : "OE_N &";'
    path = tmp_path / "garbled.lib"
    path.write_text(INOUT.read_text().replace(garbled, replacement))
    with pytest.raises(error, match=says):
        compare(path, "P", INOUT_ROWS)


def test_function_naming_its_own_pin_fails(tmp_path):
    report("PAD's function written as PAD itself")
    path = tmp_path / "loop.lib"
    path.write_text(INOUT.read_text().replace('function : "OUT";', 'function : "PAD";'))
    lines = compare(path, "P", INOUT_ROWS)
    assert "FAIL function of PAD names PAD itself, a loop that implies no arc" in lines
    assert not any("arc OUT to PAD" in line for line in lines)


# the library a check reads
def test_library_option_is_read(tmp_path):
    report("--library names the file to check; without it the build folder's cell library is read")
    pending = tmp_path / "pending"
    pending.write_text(ROW)
    lines = check("T", "tt_tt_025C_1v80_3v30", tmp_path, pending, CASE)
    assert any(line.startswith("listed arc B to Y") for line in lines)
    with pytest.raises(CheckError, match=r"cells/tt_tt_025C_1v80_3v30/T.lib does not exist"):
        check("T", "tt_tt_025C_1v80_3v30", tmp_path, pending)
    with pytest.raises(CheckError, match="missing.lib does not exist"):
        check("T", "tt_tt_025C_1v80_3v30", tmp_path, pending, tmp_path / "missing.lib")
