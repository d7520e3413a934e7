"""Delay and slew"""

from __future__ import annotations

from ampel.measure import MeasureError


def output_direction(values: dict[str, float], edge: str) -> str:
    start, end = values[f"vstart_{edge}"], values[f"vtail_{edge}"]
    return "rise" if end > start else "fall"


def delay_and_slew(values: dict[str, float], edge: str, derate: float, output_swing: float,
                   prefix: str = "") -> tuple[str, float, float]:
    """Output direction, delay and Liberty transition time, in seconds; prefix names a further output."""
    start, end = values[f"{prefix}vstart_{edge}"], values[f"{prefix}vtail_{edge}"]
    if abs(end - start) < 0.5 * output_swing:
        raise MeasureError(f"edge {edge}: output moved {end - start:.3g} V, less than half its swing")
    direction = "rise" if end > start else "fall"
    try:
        cross = values[f"{prefix}tout_{direction}_{edge}"]
        low = values[f"{prefix}tlo_{direction}_{edge}"]
        high = values[f"{prefix}thi_{direction}_{edge}"]
    except KeyError as missing:
        raise MeasureError(f"edge {edge}: no {missing} crossing") from None
    delay = cross - values[f"tin_{edge}"]
    slew = (high - low if direction == "rise" else low - high) / derate
    if slew <= 0:
        raise MeasureError(f"edge {edge}: slew thresholds crossed out of order")
    return direction, delay, slew
