"""Static power from the last tenth of a hold"""

import pytest

from ampel.measure import MeasureError
from ampel.measure.static import check_held
from ampel.pad import PadError, load_pad
from ampel.resources import data_folder

CELL = "sky130_fd_io__top_xres4v2"
VOLTS = {"VDDIO": 3.3, "VCCD": 1.8}


def report(step):
    print(f"static hold: {step}")


@pytest.mark.parametrize("last, previous, verdict", [(3e-9, 3e-9 + 0.9e-12, "pass"), (3e-9 + 0.9e-12, 3e-9, "pass"),
                                                     (3e-9, 3e-9 + 1.1e-12, "FAIL"), (3e-9 + 1.1e-12, 3e-9, "FAIL")])
def test_hold_settled_within_a_tenth_of_the_bound(last, previous, verdict):
    report(f"last tenth {last:.6g} W, tenth before {previous:.6g} W on VDDIO, bound 10 pW (1 pW a tenth): {verdict}")
    values = {"itail_vddio": -last / 3.3, "iprev_vddio": -previous / 3.3, "itail_vccd": 0.0, "iprev_vccd": 0.0}
    if verdict == "pass":
        check_held(values, VOLTS, 10e-12, "state A")
    else:
        with pytest.raises(MeasureError, match="the hold has not settled"):
            check_held(values, VOLTS, 10e-12, "state A")


def test_hold_by_hand():
    report("1 nA from VDDIO and 2 nA from VCCD: 3.3 + 3.6 = 6.9 nW each tenth, which passes; 2.1 nA before fails")
    values = {"itail_vddio": -1e-9, "iprev_vddio": -1e-9, "itail_vccd": -2e-9, "iprev_vccd": -2e-9}
    check_held(values, VOLTS, 10e-12, "state A")
    values["iprev_vccd"] = -2.1e-9
    with pytest.raises(MeasureError, match=r"7\.08e-09 W then 6\.9e-09 W"):
        check_held(values, VOLTS, 10e-12, "state A")


def test_missing_tenth_fails():
    report("a source without its tenth before fails")
    with pytest.raises(MeasureError, match="no iprev_ current for i_vccd"):
        check_held({"itail_vddio": 0.0, "iprev_vddio": 0.0, "itail_vccd": 0.0}, VOLTS, 10e-12, "state A")


@pytest.mark.parametrize("value, ok", [('"hold"', True), ('"operating_point"', True), ('"op"', False),
                                       ("true", False)])
def test_static_power_key(tmp_path, value, ok):
    report(f"static_power = {value}: {'taken' if ok else 'refused'}")
    path = tmp_path / f"{CELL}.toml"
    path.write_text((data_folder("pads") / f"{CELL}.toml").read_text().replace(
        "settle_ns = 10000\n", f"settle_ns = 10000\nstatic_power = {value}\n", 1))
    if ok:
        assert load_pad(path).static_power == value.strip('"')
    else:
        with pytest.raises(PadError, match="static_power: .* is not one of operating_point, hold"):
            load_pad(path)
