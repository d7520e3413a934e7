"""Static power"""

from __future__ import annotations

from dataclasses import dataclass

from ampel.measure import MeasureError
from ampel.pad import net

STEADY_FRACTION = 0.01
STEADY_FLOOR_A = 1e-11


@dataclass
class PortPower:
    port: str
    volts: float
    current: float

    @property
    def power(self) -> float:
        return self.volts * self.current


def port_powers(values: dict[str, float], volts: dict[str, float]) -> list[PortPower]:
    """V times the current delivered into the pad for every held port."""
    powers = []
    for port, voltage in volts.items():
        key = f"i_{net(port).lower()}"
        if key not in values:
            raise MeasureError(f"no current for port {port}")
        powers.append(PortPower(port, voltage, -values[key]))
    return powers


def check_steady(values: dict[str, float], ports: list[str], context: str):
    """The transient's last two tail averages of every source must agree."""
    for port in ports:
        last, previous = values[f"itail_{net(port).lower()}"], values[f"iprev_{net(port).lower()}"]
        limit = max(STEADY_FRACTION * abs(last), STEADY_FLOOR_A)
        if abs(last - previous) > limit:
            raise MeasureError(f"{context}: current of {port} not steady: {previous:.4g} A then {last:.4g} A")


# A hold's last tenth may move by a tenth of the class bound: a decay of about
# 1.3 ms, as in gpio_ovtv2's disabled states, still has some 12 times its last
# move to go.
HOLD_MOVE_SHARE = 0.1


def check_held(values: dict[str, float], volts: dict[str, float], bound_w: float, context: str):
    """A hold's static power over its last tenth must differ from the tenth before by at most HOLD_MOVE_SHARE of
    the bound."""
    for prefix in ("itail_", "iprev_"):
        missing = [f"i_{net(port).lower()}" for port in volts if f"{prefix}{net(port).lower()}" not in values]
        if missing:
            raise MeasureError(f"{context}: no {prefix} current for {', '.join(missing)}")
    last, previous = hold_power(values, volts, "itail_"), hold_power(values, volts, "iprev_")
    if not abs(last - previous) <= bound_w * HOLD_MOVE_SHARE:
        raise MeasureError(f"{context}: the hold has not settled: {previous:.6g} W then {last:.6g} W over its last "
                           f"two tenths, more than {HOLD_MOVE_SHARE:g} of the bound {bound_w:.3g} W")


def static_power(values: dict[str, float], volts: dict[str, float]) -> float:
    return sum(p.power for p in port_powers(values, volts))


def hold_power(values: dict[str, float], volts: dict[str, float], prefix: str) -> float:
    """V times the current into the pad of every held source, from one of the hold's tail averages."""
    return static_power({f"i_{key[len(prefix):]}": value for key, value in values.items() if key.startswith(prefix)},
                        volts)


def leakage_by_pg_pin(values: dict[str, float], volts: dict[str, float], supplies: list[str],
                      related_power: dict[str, str]) -> dict[str, float]:
    """Split the static power by pg pin.

    A supply's term stays under that supply, a held pin's term goes under the
    pin's related_power_pin whatever its sign. OpenSTA reads no group under a
    ground pg pin, so a held pin's current into a pull-down would be lost there.
    """
    split: dict[str, float] = {}
    for entry in port_powers(values, volts):
        if entry.power == 0.0:
            continue
        pg = entry.port if entry.port in supplies else related_power[entry.port]
        split[pg] = split.get(pg, 0.0) + entry.power
    return split
