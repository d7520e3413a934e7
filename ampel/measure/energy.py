"""Dynamic energy"""

from __future__ import annotations

from dataclasses import dataclass

from ampel.measure import MeasureError
from ampel.pad import net

WINDOW_GROWTH_TOLERANCE = 0.005


@dataclass(frozen=True)
class Output:
    """An output that switches in the edge's transient, and what its net takes.

    `prefix` names its values in the deck (empty for the arc's own output).
    The bench capacitor's charge is integrated by ngspice; the driving pin's
    own capacitance is not on the bench and enters as C dV.
    """

    prefix: str
    rising: bool | None
    volts: float
    pin_capacitance_f: float = 0.0
    net_capacitance_f: float = 0.0


@dataclass
class Edge:
    """Written energy of one edge and how its window was chosen."""

    energy: float               # dynamic energy, J, load included
    written: float              # internal power value, J
    window: float               # s
    window_index: int
    change: float               # relative change of the written value over the next window
    static_power: float         # W, entered state
    load_energy: float          # J, V times the charge the rising nets took
    nominal_load_energy: float  # J, V C dV of the same nets, for the report
    input_energy: float         # J, the switching input's own source, not counted


def supply_energy(values: dict[str, float], volts: dict[str, float], edge: str, k: int) -> float:
    """Energy the held ports deliver from the ramp start to window end k.

    `volts` holds the pg pins and every port a bench source holds at a fixed
    level; the switching input's source is not among them.
    """
    total = 0.0
    for port, voltage in volts.items():
        key = f"q{k}_{net(port).lower()}_{edge}"
        if key not in values:
            raise MeasureError(f"no charge {key}")
        total += voltage * -values[key]
    return total


def load_energies(values: dict[str, float], edge: str, k: int, outputs: tuple[Output, ...]) -> tuple[float, float]:
    """The energy each output's net took from the supplies to window end k, and the same with V C dV.

    A rising output's net takes V times its charge, the bench capacitor's
    as ngspice integrated it and the pin's own C dV. What the supplies
    exchange with a pin's capacitance to them stays in the edge's energy, as
    it is that edge's own supply energy.
    """
    measured = nominal = 0.0
    for output in outputs:
        if not output.rising:
            continue
        keys = [f"{output.prefix}q{k}_load_{edge}", f"{output.prefix}v{k}_end_{edge}", f"{output.prefix}vstart_{edge}"]
        missing = [key for key in keys if key not in values]
        if missing:
            raise MeasureError(f"no value {', '.join(missing)}")
        swing = values[keys[1]] - values[keys[2]]
        measured += output.volts * (values[keys[0]] + output.pin_capacitance_f * swing)
        nominal += output.volts * output.net_capacitance_f * swing
    return measured, nominal


def written_value(values: dict[str, float], volts: dict[str, float], edge: str, k: int, start_s: float,
                  static_power: float, outputs: tuple[Output, ...] = ()) -> tuple[float, float, float, float, float]:
    """Dynamic energy to window end k, the written value, the window, and the measured and nominal load terms."""
    window = values[f"tw{k}_{edge}"] - start_s
    energy = supply_energy(values, volts, edge, k) - static_power * window
    load, nominal = load_energies(values, edge, k, outputs)
    return energy, energy - load, window, load, nominal


def edge_energy(values: dict[str, float], volts: dict[str, float], edge: str, start_s: float, quiet_s: float,
                static_power: float, outputs: tuple[Output, ...] = (), windows: int = 7,
                floor_j: float = 0.0) -> Edge:
    """Grow the window by 1.5 until the written value has settled.

    A window is taken when the next one moves the written value by at most
    0.5 % (or the class floor), and the tail still to come, estimated as a
    geometric series from the next two steps, is within the same bound.
    """
    written = []
    for k in range(windows):
        end = values.get(f"tw{k}_{edge}")
        if end is None:
            raise MeasureError(f"no window end tw{k}_{edge}")
        if end > quiet_s:
            break
        written.append(written_value(values, volts, edge, k, start_s, static_power, outputs))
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
        energy, written_energy, window, load, nominal = written[k]
        return Edge(energy, written_energy, window, k, step / abs(value) if value else 0.0, static_power, load,
                    nominal, values.get(f"e{k}_input_{edge}", float("nan")))
    moves = [f"{(b[1] - a[1]) / abs(a[1]):+.2%}" if a[1] else "n/a" for a, b in zip(written, written[1:])]
    raise MeasureError(f"edge {edge}: written energy did not settle within 0.5 % before the segment's quiet tail "
                       f"(window steps {', '.join(moves) or 'none'}; last written "
                       f"{written[-1][1] if written else float('nan'):.4g} J)")
