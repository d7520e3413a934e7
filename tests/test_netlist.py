"""Netlist preparation"""

from pathlib import Path

import pytest

from ampel.characterise import prepare_netlist
from ampel.kit.corners import fd_io_spice, kit_path
from ampel.kit.netlist import NetlistError, closure, least_width, prepare, read_subcircuits

CASES = Path(__file__).parent / "cases"
MODELS_FET = kit_path() / "libs.tech" / "combined" / "continuous" / "models_fet.spice"


def test_least_width_from_models():
    print("netlist: least ESD nfet width from the model bins")
    assert least_width(MODELS_FET, "sky130_fd_pr__esd_nfet_g5v0d10v5") == pytest.approx(17.495)


def test_mend_just_below_and_at_least_width(tmp_path):
    print("netlist: w 17.49 mended, w 17.495 kept, subcircuit leaf mended")
    output = tmp_path / "esd_top.sp"
    mends = prepare("esd_top", CASES / "esd_width.sp", MODELS_FET, output)
    text = output.read_text()
    esd, metal = mends
    assert esd.instances == ["esd_top/XI1", "esd_leaf/XI9"]
    assert "m=0.999714204 w=17.495" in text
    assert "XI2 A B VSS VSS sky130_fd_pr__esd_nfet_g5v0d10v5 m=2 w=17.495" in text
    assert f"m={5.4 / 17.495:.9g} w=17.495" in text
    assert metal.instances == ["esd_top/XR1"]
    assert "RR1 A B sky130_fd_pr__res_generic_m1 W=0.4 L=0.01" in text
    assert "unused_cell" not in text
    assert text.splitlines()[0].startswith("* esd_top: subcircuit closure")
    assert "*     esd_top/XI1" in text


def test_xres4v2_closure_and_mend_list(tmp_path):
    print("netlist: xres4v2 closure from the kit")
    subcircuits = read_subcircuits(fd_io_spice())
    names = closure(subcircuits, "sky130_fd_io__top_xres4v2")
    assert names[0] == "sky130_fd_io__top_xres4v2"
    assert "sky130_fd_io__xres_rcfilter_lpf" in names
    path = prepare_netlist("sky130_fd_io__top_xres4v2", build=tmp_path)
    header = path.read_text().split("\n\n")[0]
    assert "sky130_fd_io__signal_5_sym_hv_local_5term/XI1" in header
    assert "(no instance of this pad)" in header


def test_unknown_cell_fails():
    print("netlist: unknown cell")
    with pytest.raises(NetlistError, match="not_a_pad"):
        closure(read_subcircuits(CASES / "esd_width.sp"), "not_a_pad")


def test_missing_and_wrong_kit_fail(tmp_path):
    print("netlist: missing file and kit nokit")
    with pytest.raises(FileNotFoundError):
        read_subcircuits(tmp_path / "missing.spice")
    with pytest.raises(FileNotFoundError, match="nokit"):
        prepare_netlist("sky130_fd_io__top_xres4v2", kit="nokit", build=tmp_path)


def test_empty_netlist_fails(tmp_path):
    print("netlist: empty file")
    empty = tmp_path / "empty.sp"
    empty.write_text("* nothing\n")
    with pytest.raises(NetlistError):
        read_subcircuits(empty)
