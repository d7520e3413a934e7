"""Pin capacitance"""

from __future__ import annotations

from ampel.measure import MeasureError


def pin_capacitance(values: dict[str, float], swing: float) -> tuple[float, float]:
    """Rise and fall capacitance in farads, charge over swing."""
    if swing <= 0:
        raise MeasureError(f"swing {swing} V is not positive")
    rise = -values["q_rise"] / swing
    fall = values["q_fall"] / swing
    if rise <= 0 or fall <= 0:
        raise MeasureError(f"capacitance not positive: rise {rise:.4g} F, fall {fall:.4g} F")
    return rise, fall


# A pin's share of a supply is capacitive when the supply hands back on the rise
# what it delivers on the fall: a receiver that draws on either ramp breaks that.
SHARE_SYMMETRY = 0.05

# shares under 1 fF are written as none
SHARE_FLOOR_F = 1e-15


def supply_shares(values: dict[str, float], key: str, supplies: list[str], swing: float) -> dict[str, float]:
    """The pin's capacitance to each supply, in farads.

    A capacitance C from the pin to a supply takes C times the swing back into
    that supply while the pin rises and draws it while the pin falls. Where a
    supply's two charges do not mirror each other within 5 %, something else
    draws on the ramp (a receiver switching), and the share is refused.
    """
    if swing <= 0:
        raise MeasureError(f"swing {swing} V is not positive")
    shares = {}
    for supply in supplies:
        name = supply.lower()
        try:
            rise, fall = -values[f"qs_rise_{key}_{name}"], -values[f"qs_fall_{key}_{name}"]
        except KeyError as missing:
            raise MeasureError(f"no supply charge {missing}") from None
        if max(abs(rise), abs(fall)) <= SHARE_FLOOR_F * swing:
            shares[supply] = 0.0
            continue
        if abs(rise + fall) > SHARE_SYMMETRY * abs(fall - rise) or fall < 0:
            raise MeasureError(f"{key} to {supply}: {rise:.4g} C on the rise and {fall:.4g} C on the fall are no "
                               f"capacitance; measure the share with the receiver off")
        shares[supply] = (fall - rise) / (2 * swing)
    return shares
