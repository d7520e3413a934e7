"""Round trip and the liberty-parser peer check"""

import copy
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from ampel.kit.corners import fd_io_liberty
from ampel.liberty.reader import read_library
from ampel.liberty.roundtrip import round_trip
from ampel.liberty.tree import Complex

sys.path.insert(0, str(Path(__file__).parent))
from peer_check import compare  # noqa: E402

XRES = fd_io_liberty("sky130_fd_io__top_xres4v2", "tt_tt_025C_1v80_3v30")


def test_xres4v2_round_trip(tmp_path):
    print("round trip: xres4v2 tt, trees, report_lib_cell and report_checks")
    result = round_trip(XRES, tmp_path / XRES.name)
    assert result["error"] is None and result["cells"] == 1 and result["report_checks"]


def test_peer_agrees_and_catches_changes(tmp_path):
    print("peer check: agrees on the copy, then catches a changed value and a dropped attribute")
    round_trip(XRES, tmp_path / XRES.name)
    ours = read_library(tmp_path / XRES.name)
    theirs = parse_liberty((tmp_path / XRES.name).read_text())
    assert compare(ours, theirs) is None

    changed = copy.deepcopy(ours)
    cell = changed.group("cell")
    table = cell.group("pin", "XRES_H_N").groups("timing")[0].groups("cell_rise")[0]
    values = next(s for s in table.body if isinstance(s, Complex) and s.name == "values")
    values.values[0] = values.values[0].replace("186.13885", "186.2")
    assert "table values differ" in compare(changed, theirs)

    dropped = copy.deepcopy(ours)
    pin = dropped.group("cell").group("pin", "XRES_H_N")
    pin.body = [s for s in pin.body if getattr(s, "name", None) != "max_capacitance"]
    assert "attributes differ" in compare(dropped, theirs)


def test_malformed_kit_file_fails_like_opensta(tmp_path):
    print("round trip: a kit file with stray lines after its licence fails with its line")
    broken = fd_io_liberty("sky130_fd_io__top_sio_macro", "tt_025C_1v80_3v30")
    result = round_trip(broken, tmp_path / broken.name)
    assert result["error"] and ":18:" in result["error"]
