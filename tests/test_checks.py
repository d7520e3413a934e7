"""Own checks: reporting and missing inputs"""

from types import SimpleNamespace

import pytest

from ampel.checks import CheckError, hand, raw, report, static

ARGS = SimpleNamespace(cell="sky130_fd_io__top_xres4v2", corner="tt_tt_025C_1v80_3v30", kit="sky130A")


def test_report_counts(capsys):
    print("checks: pass, fail, no line and a crash")
    assert report("t", ARGS, lambda: ["pass a", "pass b"]) == 0
    assert report("t", ARGS, lambda: ["pass a", "FAIL b"]) == 1
    assert report("t", ARGS, lambda: []) == 1

    def broken():
        raise CheckError("no raw measurements")

    assert report("t", ARGS, broken) == 1
    assert "could not run" in capsys.readouterr().out


@pytest.mark.parametrize("module", [raw, hand])
def test_missing_library_fails(module, tmp_path):
    print(f"checks: {module.__name__} without a library")
    with pytest.raises(CheckError, match="does not exist"):
        module.check(ARGS.cell, ARGS.corner, ARGS.kit, tmp_path)


def test_static_without_library_fails(tmp_path):
    print("checks: static without a library")
    with pytest.raises(CheckError, match="does not exist"):
        static.check(ARGS.cell, ARGS.corner, ARGS.kit, tmp_path, 1e-11)


def test_wrong_kit_fails(tmp_path):
    print("checks: kit nokit")
    with pytest.raises(FileNotFoundError, match="nokit"):
        raw.check(ARGS.cell, ARGS.corner, "nokit", tmp_path)
