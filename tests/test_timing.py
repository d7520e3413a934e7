"""Delay and slew tests"""

import pytest

from ampel.measure import MeasureError
from ampel.measure.timing import delay_and_slew, output_direction

SWING = 3.3
DERATE = 0.6


def report(step):
    print(f"timing: {step}")


def crossings(edge, rising):
    """Both directions' crossings present, so a wrong direction reads the wrong times."""
    offset = 0.0 if edge == "r" else 100e-9
    values = {
        f"tin_{edge}": 20.5e-9 + offset,
        f"tout_rise_{edge}": 21.7e-9 + offset,
        f"tlo_rise_{edge}": 21.2e-9 + offset,
        f"thi_rise_{edge}": 22.0e-9 + offset,
        f"tout_fall_{edge}": 21.9e-9 + offset,
        f"thi_fall_{edge}": 21.4e-9 + offset,
        f"tlo_fall_{edge}": 22.5e-9 + offset,
    }
    values[f"vstart_{edge}"], values[f"vtail_{edge}"] = (0.01, 3.29) if rising else (3.29, 0.01)
    return values


# hand calculations
@pytest.mark.parametrize("edge", ["r", "f"])
def test_rising_output(edge):
    report(f"edge {edge}, rising output")
    direction, delay, slew = delay_and_slew(crossings(edge, True), edge, DERATE, SWING)
    assert direction == "rise"
    assert delay == pytest.approx(21.7e-9 - 20.5e-9, rel=1e-9)
    assert slew == pytest.approx((22.0e-9 - 21.2e-9) / 0.6, rel=1e-9)


@pytest.mark.parametrize("edge", ["r", "f"])
def test_falling_output(edge):
    report(f"edge {edge}, falling output")
    direction, delay, slew = delay_and_slew(crossings(edge, False), edge, DERATE, SWING)
    assert direction == "fall"
    assert delay == pytest.approx(21.9e-9 - 20.5e-9, rel=1e-9)
    assert slew == pytest.approx((22.5e-9 - 21.4e-9) / 0.6, rel=1e-9)


def test_edge_keys_not_mixed():
    report("rising edge ignores the falling edge's times")
    values = crossings("r", True) | crossings("f", False)
    assert delay_and_slew(values, "r", 1.0, SWING)[0] == "rise"
    assert delay_and_slew(values, "f", 1.0, SWING)[0] == "fall"
    assert delay_and_slew(values, "f", 1.0, SWING)[1] == pytest.approx(1.4e-9, rel=1e-9)


def test_output_direction():
    report("output direction")
    assert output_direction(crossings("r", True), "r") == "rise"
    assert output_direction(crossings("r", False), "r") == "fall"


# half-swing limit
@pytest.mark.parametrize("rising", [True, False])
def test_half_swing_just_inside(rising):
    report(f"output moves 1.66 V of 3.3 V, rising {rising}")
    values = crossings("r", rising)
    if rising:
        values["vstart_r"], values["vtail_r"] = 0.0, 1.66
    else:
        values["vstart_r"], values["vtail_r"] = 1.66, 0.0
    assert delay_and_slew(values, "r", DERATE, SWING)[0] == ("rise" if rising else "fall")


@pytest.mark.parametrize("rising", [True, False])
def test_output_never_switches(rising):
    report(f"output moves 1.64 V of 3.3 V, rising {rising}")
    values = crossings("r", rising)
    if rising:
        values["vstart_r"], values["vtail_r"] = 0.0, 1.64
    else:
        values["vstart_r"], values["vtail_r"] = 1.64, 0.0
    with pytest.raises(MeasureError):
        delay_and_slew(values, "r", DERATE, SWING)


# garbled crossings
def test_crossings_out_of_order():
    report("slew thresholds crossed out of order")
    values = crossings("r", True)
    values["tlo_rise_r"], values["thi_rise_r"] = values["thi_rise_r"], values["tlo_rise_r"]
    with pytest.raises(MeasureError):
        delay_and_slew(values, "r", DERATE, SWING)
    values = crossings("r", False)
    values["tlo_fall_r"], values["thi_fall_r"] = values["thi_fall_r"], values["tlo_fall_r"]
    with pytest.raises(MeasureError):
        delay_and_slew(values, "r", DERATE, SWING)


def test_missing_crossing():
    report("missing output crossing")
    values = crossings("r", False)
    del values["tout_fall_r"]
    with pytest.raises(MeasureError):
        delay_and_slew(values, "r", DERATE, SWING)
