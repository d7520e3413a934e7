"""Dynamic energy"""

from __future__ import annotations

from dataclasses import dataclass

from ampel.measure import MeasureError
from ampel.pad import net

WINDOW_GROWTH_TOLERANCE = 0.005


@dataclass
class Edge:
    """Written energy of one edge and how its window was chosen."""

    energy: float          # dynamic energy, J, load included
    written: float         # internal power value, J
    window: float          # s
    window_index: int
    change: float          # relative change of the written value over the next window
    static_power: float    # W, entered state
    load_energy: float     # J, V C dV subtracted


def supply_energy(values: dict[str, float], volts: dict[str, float], edge: str, k: int) -> float:
    """Energy the held ports deliver from the ramp start to window end k.

    The switching input's source delivers its energy at a moving voltage, so
    ngspice integrates its power (e{k}_input) instead of a charge.
    """
    key = f"e{k}_input_{edge}"
    if key not in values:
        raise MeasureError(f"no input energy {key}")
    total = values[key]
    for port, voltage in volts.items():
        key = f"q{k}_{net(port).lower()}_{edge}"
        if key not in values:
            raise MeasureError(f"no charge {key}")
        total += voltage * -values[key]
    return total


def written_value(values: dict[str, float], volts: dict[str, float], edge: str, k: int, start_s: float,
                  static_power: float, rising_output: bool | None, output_volts: float, net_cap_f: float,
                  input_stored: float = 0.0, others: tuple = ()):
    """Dynamic energy to window end k, and the written value with every rising output's V C dV taken out.

    `others` holds (prefix, rising, volts, net capacitance) of further outputs
    that switch in the same transient.
    """
    window = values[f"tw{k}_{edge}"] - start_s
    energy = supply_energy(values, volts, edge, k) - static_power * window - input_stored
    load = 0.0
    for prefix, rising, voltage, capacitance in (("", rising_output, output_volts, net_cap_f), *others):
        if rising:
            swing = values[f"{prefix}v{k}_end_{edge}"] - values[f"{prefix}vstart_{edge}"]
            load += voltage * capacitance * swing
    return energy, energy - load, window, load


def input_stored_energy(edge: str, input_volts: float, input_capacitance_f: float) -> float:
    """Energy the input source leaves in the input pin's capacitance, 1/2 C V^2.

    OpenSTA counts it as switching power of the input net, so it is taken out:
    added charge on a rising input, returned on a falling one.
    """
    stored = 0.5 * input_capacitance_f * input_volts ** 2
    return stored if edge == "r" else -stored


def edge_energy(values: dict[str, float], volts: dict[str, float], edge: str, start_s: float, quiet_s: float,
                static_power: float, rising_output: bool | None = None, output_volts: float = 0.0,
                net_cap_f: float = 0.0, windows: int = 7, input_volts: float = 0.0,
                input_capacitance_f: float = 0.0, floor_j: float = 0.0, others: tuple = ()) -> Edge:
    """Grow the window by 1.5 until the written value has settled.

    A window is taken when the next one moves the written value by at most
    0.5 % (or the class floor), and the tail still to come, estimated as a
    geometric series from the next two steps, is within the same bound.
    """
    stored = input_stored_energy(edge, input_volts, input_capacitance_f)
    written = []
    for k in range(windows):
        end = values.get(f"tw{k}_{edge}")
        if end is None:
            raise MeasureError(f"no window end tw{k}_{edge}")
        if end > quiet_s:
            break
        written.append(written_value(values, volts, edge, k, start_s, static_power, rising_output, output_volts,
                                     net_cap_f, stored, others))
    for k in range(len(written) - 1):
        value = written[k][1]
        bound = max(WINDOW_GROWTH_TOLERANCE * abs(value), floor_j)
        step = written[k + 1][1] - value
        if abs(step) > bound:
            continue
        if k + 2 < len(written):
            following = written[k + 2][1] - written[k + 1][1]
            if step == 0:
                ratio = 0.0 if following == 0 else float("inf")
            else:
                ratio = abs(following) / abs(step)
            if ratio >= 1 or abs(step) / (1 - ratio) > bound:
                continue
        energy, written_energy, window, load = written[k]
        return Edge(energy, written_energy, window, k, step / abs(value) if value else 0.0, static_power, load)
    moves = [f"{(b[1] - a[1]) / abs(a[1]):+.2%}" if a[1] else "n/a" for a, b in zip(written, written[1:])]
    raise MeasureError(f"edge {edge}: written energy did not settle within 0.5 % before the segment's quiet tail "
                       f"(window steps {', '.join(moves) or 'none'}; last written "
                       f"{written[-1][1] if written else float('nan'):.4g} J)")
