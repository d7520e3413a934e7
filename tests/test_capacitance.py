"""Pin capacitance tests"""

import pytest

from ampel.measure import MeasureError
from ampel.measure.capacitance import pin_capacitance

SWING = 0.8 * 3.3


def report(step):
    print(f"capacitance: {step}")


# hand calculations
def test_rise_and_fall_separately():
    report("charge over swing, rise above fall")
    rise, fall = pin_capacitance({"q_rise": -3.0e-12, "q_fall": 2.6e-12}, SWING)
    assert rise == pytest.approx(3.0e-12 / 2.64, rel=1e-12)
    assert fall == pytest.approx(2.6e-12 / 2.64, rel=1e-12)


def test_fall_above_rise():
    report("charge over swing, fall above rise")
    rise, fall = pin_capacitance({"q_rise": -2.6e-12, "q_fall": 3.0e-12}, SWING)
    assert rise == pytest.approx(2.6e-12 / 2.64, rel=1e-12)
    assert fall == pytest.approx(3.0e-12 / 2.64, rel=1e-12)


# garbled inputs
@pytest.mark.parametrize("swing", [0.0, -2.64])
def test_swing_not_positive(swing):
    report(f"swing {swing} V")
    with pytest.raises(MeasureError):
        pin_capacitance({"q_rise": -3.0e-12, "q_fall": 2.6e-12}, swing)


@pytest.mark.parametrize("charges", [{"q_rise": 3.0e-12, "q_fall": 2.6e-12}, {"q_rise": -3.0e-12, "q_fall": -2.6e-12}])
def test_wrong_charge_sign(charges):
    report(f"charge of the wrong sign {charges}")
    with pytest.raises(MeasureError):
        pin_capacitance(charges, SWING)


def test_missing_charge():
    report("missing fall charge")
    with pytest.raises((MeasureError, KeyError)):
        pin_capacitance({"q_rise": -3.0e-12}, SWING)
