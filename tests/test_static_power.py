"""Static power tests"""

import pytest

from ampel.measure import MeasureError
from ampel.measure.static import (STEADY_FLOOR_A, STEADY_FRACTION, check_steady, leakage_by_pg_pin, port_powers,
                                  static_power)

SUPPLIES = ["VDDIO", "VCCD", "VSSD"]
RELATED_POWER = {"A": "VCCD", "B": "VDDIO"}
VOLTS = {"VDDIO": 3.3, "VCCD": 1.8, "VSSD": 0.0, "A": 1.8, "B": 3.3}


def report(step):
    print(f"static power: {step}")


def currents(a_current, b_current):
    return {"i_vddio": -2.0e-6, "i_vccd": -0.5e-6, "i_vssd": 2.4e-6, "i_a": a_current, "i_b": b_current}


# hand calculation
def test_static_power_sum():
    report("sum of V times delivered current")
    values = currents(-0.1e-6, 0.03e-6)
    expected = 3.3 * 2.0e-6 + 1.8 * 0.5e-6 + 1.8 * 0.1e-6 - 3.3 * 0.03e-6
    assert static_power(values, VOLTS) == pytest.approx(expected, rel=1e-12)
    powers = {entry.port: entry.power for entry in port_powers(values, VOLTS)}
    assert powers["VDDIO"] == pytest.approx(6.6e-6, rel=1e-12)
    assert powers["VSSD"] == 0.0
    assert powers["B"] == pytest.approx(-0.099e-6, rel=1e-12)


# held pins go under their related_power_pin
def test_held_pin_into_pad_goes_to_power():
    report("A into the pad, B back into its source")
    split = leakage_by_pg_pin(currents(-0.1e-6, 0.03e-6), VOLTS, SUPPLIES, RELATED_POWER)
    assert set(split) == {"VDDIO", "VCCD"}
    assert split["VCCD"] == pytest.approx(1.8 * 0.5e-6 + 1.8 * 0.1e-6, rel=1e-12)
    assert split["VDDIO"] == pytest.approx(3.3 * 2.0e-6 - 3.3 * 0.03e-6, rel=1e-12)


def test_held_pin_back_into_source_goes_to_power():
    report("A back into its source, B into the pad")
    split = leakage_by_pg_pin(currents(0.1e-6, -0.03e-6), VOLTS, SUPPLIES, RELATED_POWER)
    assert set(split) == {"VDDIO", "VCCD"}
    assert split["VCCD"] == pytest.approx(1.8 * 0.5e-6 - 1.8 * 0.1e-6, rel=1e-12)
    assert split["VDDIO"] == pytest.approx(3.3 * 2.0e-6 + 3.3 * 0.03e-6, rel=1e-12)


def test_no_share_under_a_ground_pin():
    report("a held pin with no power current still lands on its power pin")
    values = {"i_vddio": 0.0, "i_vccd": 0.0, "i_vssd": 1e-6, "i_a": 0.0, "i_b": -2e-4}
    split = leakage_by_pg_pin(values, VOLTS, SUPPLIES, RELATED_POWER)
    assert split == {"VDDIO": pytest.approx(3.3 * 2e-4, rel=1e-12)}


def test_split_adds_up():
    report("split adds up to the total")
    for a_current, b_current in ((-0.1e-6, 0.03e-6), (0.1e-6, -0.03e-6)):
        values = currents(a_current, b_current)
        split = leakage_by_pg_pin(values, VOLTS, SUPPLIES, RELATED_POWER)
        assert sum(split.values()) == pytest.approx(static_power(values, VOLTS), rel=1e-12)


def test_missing_current():
    report("missing current")
    values = currents(-0.1e-6, 0.03e-6)
    del values["i_b"]
    with pytest.raises(MeasureError):
        static_power(values, VOLTS)
    with pytest.raises(MeasureError):
        leakage_by_pg_pin(values, VOLTS, SUPPLIES, RELATED_POWER)


# steadiness
@pytest.mark.parametrize("sign", [1, -1])
def test_steady_just_inside(sign):
    report(f"tail averages {sign * 0.99:+.2f} % apart")
    check_steady({"itail_vddio": 1e-6, "iprev_vddio": 1e-6 * (1 + sign * 0.0099)}, ["VDDIO"], "state")


@pytest.mark.parametrize("sign", [1, -1])
def test_steady_just_past(sign):
    report(f"tail averages {sign * 1.01:+.2f} % apart")
    with pytest.raises(MeasureError, match="VDDIO"):
        check_steady({"itail_vddio": 1e-6, "iprev_vddio": 1e-6 * (1 + sign * 0.0101)}, ["VDDIO"], "state")


@pytest.mark.parametrize("last", [0.0, 5 * STEADY_FLOOR_A])
def test_steady_floor(last):
    report(f"absolute floor of {STEADY_FLOOR_A * 1e12:g} pA from {last * 1e12:g} pA")
    # 1 % of last stays under the floor
    assert STEADY_FRACTION * last < 0.1 * STEADY_FLOOR_A
    for sign in (1, -1):
        check_steady({"itail_vccd": last, "iprev_vccd": last + sign * 0.9 * STEADY_FLOOR_A}, ["VCCD"], "state")
        with pytest.raises(MeasureError, match="VCCD"):
            check_steady({"itail_vccd": last, "iprev_vccd": last + sign * 1.1 * STEADY_FLOOR_A}, ["VCCD"], "state")


def test_steady_checks_every_port():
    report("second port unsteady")
    values = {"itail_vddio": 1e-6, "iprev_vddio": 1e-6, "itail_a": 2e-6, "iprev_a": 2.1e-6}
    with pytest.raises(MeasureError, match="current of A "):
        check_steady(values, ["VDDIO", "A"], "state")


def test_steady_missing_average():
    report("missing earlier tail average")
    with pytest.raises((MeasureError, KeyError)):
        check_steady({"itail_vddio": 1e-6}, ["VDDIO"], "state")
