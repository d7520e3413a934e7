"""Pad description"""

from __future__ import annotations

import itertools
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

from ampel.logic import evaluate

PADS = Path(__file__).resolve().parent.parent / "pads"


class PadError(ValueError):
    pass


@dataclass
class Arc:
    related: str
    pin: str
    levels: dict[str, int]
    slews: list[float]
    loads: list[float]
    window_ns: float


@dataclass
class InputPower:
    pin: str
    levels: dict[str, int]
    slews: list[float]
    window_ns: float


@dataclass
class State:
    name: str
    levels: dict[str, int]


@dataclass
class Pad:
    cell: str
    supplies: dict[str, str]
    pins: dict[str, dict]
    open: list[str]
    logic_inputs: list[str]
    outputs: list[str]
    order: list[str]
    base: dict[str, int]
    states: list[State]
    arcs: list[Arc]
    input_power: list[InputPower]
    capacitance: list[str]
    settle_ns: float
    peak_memory_mb: float
    legal: str
    sample: dict = field(default_factory=dict)
    path: Path = field(default=None)

    def sampled(self) -> "Pad":
        """The pad with only the CI sample's arcs and input pins."""
        if not self.sample:
            raise PadError(f"{self.path}: no sample is defined")
        arcs = [self.arcs[index] for index in self.sample.get("arcs", [])]
        inputs = [entry for entry in self.input_power if entry.pin in self.sample.get("input_power", [])]
        return replace(self, arcs=arcs, input_power=inputs)

    def held_pins(self) -> list[str]:
        """Signal pins that a bench source holds: every non-open input or inout."""
        return [name for name, pin in self.pins.items()
                if pin["direction"] in ("input", "inout") and name not in self.open]

    def full_levels(self, levels: dict[str, int]) -> dict[str, int]:
        merged = dict(self.base)
        merged.update(levels)
        return merged

    def is_legal(self, levels: dict[str, int]) -> bool:
        return bool(evaluate(self.legal, levels))

    def sweep(self) -> list[dict[str, int]]:
        """Every legal combination of the logic inputs, other held pins at base."""
        combos = [self.full_levels(dict(zip(self.logic_inputs, bits)))
                  for bits in itertools.product((0, 1), repeat=len(self.logic_inputs))]
        return [levels for levels in combos if self.is_legal(levels)]

    def when(self, levels: dict[str, int], names: list[str] | None = None) -> str:
        names = names if names is not None else [n for n in self.logic_inputs + ["PULLUP_H"] if n in levels]
        return " & ".join(name if levels[name] else f"!{name}" for name in names)


def _require(table: dict, key: str, where: str):
    if key not in table:
        raise PadError(f"{where}: missing '{key}'")
    return table[key]


def load_pad(cell_or_path: str | Path) -> Pad:
    path = Path(cell_or_path)
    if not path.suffix:
        path = PADS / f"{cell_or_path}.toml"
    if not path.exists():
        raise FileNotFoundError(f"pad file {path} does not exist")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    where = str(path)

    pins = _require(data, "pins", where)
    for name, pin in pins.items():
        for key in ("direction", "power", "ground"):
            _require(pin, key, f"{where}: pin {name}")
    supplies = _require(data, "supplies", where)
    for name, pin in pins.items():
        for key in ("power", "ground"):
            if pin[key] not in supplies:
                raise PadError(f"{where}: pin {name} names supply {pin[key]}, which is not a supply")

    base = _require(data, "base", where)
    known = set(pins)

    def checked(levels: dict, context: str) -> dict[str, int]:
        for name, level in levels.items():
            if name not in known:
                raise PadError(f"{where}: {context} names pin {name}, which the pad does not have")
            if level not in (0, 1):
                raise PadError(f"{where}: {context} sets {name} to {level}, not 0 or 1")
        return dict(levels)

    checked(base, "base")
    states = [State(_require(s, "name", where), checked(_require(s, "levels", where), f"state {s['name']}"))
              for s in data.get("state", [])]
    arcs = []
    for entry in data.get("arc", []):
        arc = Arc(entry["related"], entry["pin"], checked(entry.get("levels", {}), f"arc {entry['related']}"),
                  [float(v) for v in entry["slews"]], [float(v) for v in entry["loads"]], float(entry["window_ns"]))
        if sorted(arc.slews) != arc.slews or sorted(arc.loads) != arc.loads:
            raise PadError(f"{where}: arc {arc.related} to {arc.pin}: grid indices must rise")
        arcs.append(arc)
    inputs = [InputPower(e["pin"], checked(e.get("levels", {}), f"input_power {e['pin']}"),
                         [float(v) for v in e["slews"]], float(e["window_ns"])) for e in data.get("input_power", [])]
    return Pad(
        cell=_require(data, "cell", where), supplies=supplies, pins=pins, open=list(data.get("open", [])),
        logic_inputs=list(_require(data, "logic_inputs", where)), outputs=list(_require(data, "outputs", where)),
        order=list(_require(data, "order", where)), base=base, states=states, arcs=arcs, input_power=inputs,
        capacitance=list(data.get("capacitance", [])), settle_ns=float(data.get("settle_ns", 600)),
        peak_memory_mb=float(data.get("peak_memory_mb", 0)), legal=str(data.get("legal", "1")),
        sample=dict(data.get("sample", {})), path=path)
