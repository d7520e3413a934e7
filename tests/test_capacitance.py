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


# a pin's capacitance to each supply
def share_values(charges):
    """Supply charges of a PAD ramp, as ngspice prints them: the source's current, so minus the delivered charge."""
    return {f"qs_{edge}_pad_{supply.lower()}": -charge for supply, (rise, fall) in charges.items()
            for edge, charge in (("rise", rise), ("fall", fall))}


# gpiov2's PAD ramped 10 % to 90 % of 3.3 V with the input buffer off, then on (capacitance probe at tt)
QUIET = {"VDDIO": (-3.192503e-13, 3.193798e-13), "VDDIO_Q": (-1.719889e-13, 1.733032e-13),
         "VCCHIB": (-3.018196e-14, 3.099084e-14), "VDDA": (1.830519e-17, 8.677802e-18)}
LOUD = dict(QUIET, VDDIO_Q=(1.414116e-12, 9.699114e-13))


def test_share_from_mirrored_charges():
    print("capacitance: VDDIO takes 0.319 pC back on the rise and gives it on the fall: 0.121 pF")
    from ampel.measure.capacitance import supply_shares
    shares = supply_shares(share_values(QUIET), "pad", list(QUIET), 2.64)
    assert shares["VDDIO"] == pytest.approx((3.193798e-13 + 3.192503e-13) / (2 * 2.64), rel=1e-12)
    assert shares["VDDIO_Q"] == pytest.approx(0.0654e-12, rel=1e-3)
    assert shares["VDDA"] == 0.0


def test_share_refused_with_the_receiver_on():
    print("capacitance: VDDIO_Q draws 1.41 pC on the rise and 0.97 pC on the fall: no capacitance, refused")
    from ampel.measure import MeasureError
    from ampel.measure.capacitance import supply_shares
    with pytest.raises(MeasureError, match="VDDIO_Q"):
        supply_shares(share_values(LOUD), "pad", list(LOUD), 2.64)


@pytest.mark.parametrize("asymmetry, refused", [(0.049, False), (0.051, True)])
def test_share_symmetry_at_the_bound(asymmetry, refused):
    print(f"capacitance: rise plus fall {asymmetry:.1%} of fall less rise: {'refused' if refused else 'taken'}")
    from ampel.measure import MeasureError
    from ampel.measure.capacitance import supply_shares
    fall = 1e-13
    excess = asymmetry * 2 * fall / (1 + asymmetry)
    charges = {"VDDIO": (-fall + excess, fall)}
    if refused:
        with pytest.raises(MeasureError):
            supply_shares(share_values(charges), "pad", ["VDDIO"], 2.64)
    else:
        assert supply_shares(share_values(charges), "pad", ["VDDIO"], 2.64)["VDDIO"] > 0


def test_missing_supply_charge_fails():
    print("capacitance: a supply charge the deck did not print fails")
    from ampel.measure import MeasureError
    from ampel.measure.capacitance import supply_shares
    values = share_values(QUIET)
    del values["qs_fall_pad_vddio"]
    with pytest.raises(MeasureError, match="no supply charge"):
        supply_shares(values, "pad", list(QUIET), 2.64)
