"""Netlist preparation"""

from pathlib import Path

import pytest

from ampel.characterise import prepare_netlist
from ampel.kit.corners import fd_io_spice, kit_path
from ampel.kit.netlist import (NetlistError, bin_cards, closure, cut_instance, cut_subcircuit, least_width, prepare,
                               read_binned_devices, read_subcircuits)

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


def test_bin_cut_keeps_the_cards_that_hold_a_size():
    print("netlist: bin cut inside, on an edge, on a corner and within 1 nm of an edge and 1.1 nm past it")
    device = read_binned_devices(CASES / "binned_models.spice")["test_fet"]
    assert bin_cards(device, 1.5, 1.5) == ["tfet_model.1"]
    assert bin_cards(device, 0.75, 0.75) == ["tfet_model.4"]
    assert bin_cards(device, 1.0, 1.5) == ["tfet_model.1", "tfet_model.2"]
    assert bin_cards(device, 1.5, 1.0) == ["tfet_model.1", "tfet_model.3"]
    assert bin_cards(device, 1.0, 1.0) == ["tfet_model.1", "tfet_model.2", "tfet_model.3", "tfet_model.4"]
    assert bin_cards(device, 1.0009, 1.5) == ["tfet_model.1", "tfet_model.2"]
    assert bin_cards(device, 1.0011, 1.5) == ["tfet_model.1"]
    assert bin_cards(device, 0.9989, 1.5) == ["tfet_model.2"]


def test_bin_cut_outside_every_card_fails():
    print("netlist: bin cut of a size 1.1 nm past the outer edges and of a garbled card")
    devices = read_binned_devices(CASES / "binned_models.spice")
    assert "single_fet" not in devices
    with pytest.raises(NetlistError, match="no model card"):
        bin_cards(devices["test_fet"], 2.0011, 1.5)
    with pytest.raises(NetlistError, match="no model card"):
        bin_cards(devices["test_fet"], 1.5, 0.4989)
    with pytest.raises(NetlistError, match="hfet_model.2 has no plain wmax"):
        bin_cards(devices["short_fet"], 1.5, 1.5)
    with pytest.raises(NetlistError, match="efet_model.2 has no plain wmin"):
        bin_cards(devices["expression_fet"], 1.5, 1.5)


def test_cut_subcircuit_keeps_kit_text():
    print("netlist: cut copy keeps every line but the dropped cards")
    device = read_binned_devices(CASES / "binned_models.spice")["test_fet"]
    lines = cut_subcircuit(device, ["tfet_model.1", "tfet_model.2"])
    assert lines[0] == ".subckt  test_fet__bins_1_2  d g s b  mult=1"
    assert lines[-1] == ".ends test_fet__bins_1_2"
    assert "* a comment line inside a card" in lines
    assert "+ rsh = {swx_nrds}" in lines
    assert [line for line in lines if line.startswith(".model")] == [".model tfet_model.1 nmos", ".model tfet_model.2 nmos"]
    kit = (CASES / "binned_models.spice").read_text().splitlines()
    assert all(line in kit for line in lines[1:-1])


def test_cut_instance_points_at_its_copy():
    print("netlist: instance rewritten; nf, missing w and a garbled l fail")
    devices = read_binned_devices(CASES / "binned_models.spice")
    used = {}
    assert cut_instance("XM1 d g s b test_fet m=2 w=1.5 l=1.0 mult=1", devices, used) == \
        "XM1 d g s b test_fet__bins_1_2 m=2 w=1.5 l=1.0 mult=1"
    assert cut_instance("XM2 d g s b single_fet w=1.5 l=1.0", devices, used) is None
    assert list(used) == ["test_fet__bins_1_2"]
    with pytest.raises(NetlistError, match="nf"):
        cut_instance("XM3 d g s b test_fet w=1.5 l=1.0 nf=2", devices, used)
    with pytest.raises(NetlistError, match="plain l and w"):
        cut_instance("XM4 d g s b test_fet l=1.0", devices, used)
    with pytest.raises(NetlistError, match="not a number"):
        cut_instance("XM5 d g s b test_fet w=1.5 l={len}", devices, used)


def test_gpiov2_cut_to_few_cards(tmp_path):
    print("netlist: gpiov2 prepared with the bin cut")
    text = prepare_netlist("sky130_fd_io__top_gpiov2", build=tmp_path).read_text()
    models = [[token for token in line.split() if "=" not in token][-1] for line in text.splitlines() if line[:1] in ("X", "x")]
    assert "sky130_fd_pr__nfet_g5v0d10v5" not in models and "sky130_fd_pr__nfet_g5v0d10v5__bins_42_49" in models
    assert ".subckt  sky130_fd_pr__nfet_g5v0d10v5__bins_42_49  d g s b  mult=1" in text
    assert text.count("\n.model ") < 200
