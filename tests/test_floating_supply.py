"""Floating supply mend and first-gate wells"""

from pathlib import Path

import pytest

from ampel.characterise import prepare_netlist
from ampel.kit.corners import fd_io_spice, kit_path
from ampel.kit.netlist import NetlistError, first_gate_wells, prepare

CASES = Path(__file__).parent / "cases"
MODELS_FET = kit_path() / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
OVTV2 = "sky130_fd_io__top_gpio_ovtv2"
BANK = "sky130_fd_io__gpio_ovtv2_ctl_lsbank_i2c_fix"


def report(step):
    print(f"netlist: {step}")


def test_floating_supplies_join_the_siblings(tmp_path):
    report("an arrayed shifter with its three supply ports on unconnected nets takes its siblings' supplies")
    output = tmp_path / "shifter_bank.sp"
    mends = prepare("shifter_bank", CASES / "floating_supply.sp", MODELS_FET, output)
    text = output.read_text()
    assert [mend.rule for mend in mends] == ["esd_width", "metal_resistor", "floating_supply"]
    assert mends[2].instances == ["shifter_bank/XI3<0>"]
    assert "XI3<0> C Y3 VHI VLO VSS shifter" in text
    assert "net5<0>" not in text and "net7<0>" not in text

    # an output left open is no supply, so it stays as drawn
    assert "XI4 A spare VHI VLO VSS shifter" in text
    assert "*     shifter_bank/XI3<0>" in text.split("\n\n")[0]


def test_siblings_that_disagree_stop_the_run(tmp_path):
    report("siblings on VHI and VHI2 leave the floating VPWR uncovered")
    with pytest.raises(NetlistError, match=r"split_bank/XI3: supply port VPWR is left on net5"):
        prepare("split_bank", CASES / "floating_supply.sp", MODELS_FET, tmp_path / "split.sp")
    assert not (tmp_path / "split.sp").exists()


def test_no_sibling_stops_the_run(tmp_path):
    report("a lone shifter with a floating VPWR has no sibling to copy")
    with pytest.raises(NetlistError, match=r"lone_shifter/XI1: supply port VPWR is left on net1"):
        prepare("lone_shifter", CASES / "floating_supply.sp", MODELS_FET, tmp_path / "lone.sp")


def test_rule_without_instances_is_not_listed(tmp_path):
    report("the esd_width case has no floating supply, and its header keeps the two earlier rules")
    output = tmp_path / "esd_top.sp"
    mends = prepare("esd_top", CASES / "esd_width.sp", MODELS_FET, output)
    assert [mend.rule for mend in mends] == ["esd_width", "metal_resistor"]
    assert "floating_supply" not in output.read_text()


def test_ovtv2_mends(tmp_path):
    report("gpio_ovtv2: XRI26 as an R element, and the IB_MODE_SEL and SLEW_CTL shifters powered")
    path = prepare_netlist(OVTV2, build=tmp_path)
    header = path.read_text().split("\n\n")[0]
    assert f"sky130_fd_io__gpio_ovtv2_hotswap_i2c_fix_leak_fix/XRI26" in header
    for instance in ("XI595<1>", "XI595<0>", "XI667<1>", "XI667<0>"):
        assert f"*     {BANK}/{instance}" in header
    assert "(no instance of this pad)" not in header


def test_earlier_pads_carry_no_floating_supply(tmp_path):
    report("gpiov2 and xres4v2 netlists name no floating_supply rule")
    for cell in ("sky130_fd_io__top_gpiov2", "sky130_fd_io__top_xres4v2"):
        assert "floating_supply" not in prepare_netlist(cell, build=tmp_path).read_text()


def test_ovtv2_first_gate_wells():
    report("gpio_ovtv2 wells: the mended shifters on VCCD, OUT on VCCD and VCCHIB, VINREF on none")
    wells = first_gate_wells(OVTV2, fd_io_spice(), MODELS_FET)
    for pin in ("IB_MODE_SEL[1]", "IB_MODE_SEL[0]", "SLEW_CTL[1]", "SLEW_CTL[0]", "HYS_TRIM", "DM[2]"):
        assert wells[pin] == {"VCCD"}, pin
    assert wells["OUT"] == {"VCCD", "VCCHIB"}
    assert wells["OE_N"] == {"VCCHIB"} and wells["ENABLE_H"] == {"VDDIO_Q"}
    assert wells["VINREF"] == set()
    assert "VCCD" not in wells and "VSSD" not in wells


def test_pass_gate_input_takes_its_pfet_well():
    report("xres4v2's FILT_IN_H reaches only a pass gate, whose pfet sits in VDDIO_Q's well")
    wells = first_gate_wells("sky130_fd_io__top_xres4v2", fd_io_spice(), MODELS_FET)
    assert wells["FILT_IN_H"] == {"VDDIO_Q"}
