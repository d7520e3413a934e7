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
