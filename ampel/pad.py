"""Pad description"""

from __future__ import annotations

import itertools
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

from ampel.kit.corners import CORNERS
from ampel.logic import evaluate, sample_members
from ampel.resources import data_folder, pads_folder


class PadError(ValueError):
    pass


# edge decks' input ramps in this many PWL segments, first try at this trtol,
# unless the pad file sets ramp_segments or edge_trtol (the edge bench's notes
# give the runs behind each)
RAMP_SEGMENTS = 20
EDGE_TRTOL = 1
STATIC_POWER_FROM = ("operating_point", "hold")


def net(pin: str) -> str:
    """SPICE node and source name of a pin: DM[2] becomes DM_2."""
    return pin.replace("[", "_").replace("]", "")


@dataclass
class Arc:
    related: str
    pin: str
    levels: dict[str, int]
    slews: list[float]
    loads: list[float]
    window_ns: float
    external: bool = False
    also: dict[str, list[float]] = field(default_factory=dict)
    receiver: int | None = None
    windows: int = 7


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
class Mode:
    """A mode the library carries: fixed pins, and the inputs swept within it."""

    name: str
    levels: dict[str, int]
    inputs: list[str]


@dataclass
class LeakageSpec:
    """A leakage class named in the pad file, with its representative state."""

    name: str
    when: str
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
    modes: list[Mode] = field(default_factory=list)
    driven: str = "0"
    three_state: dict[str, str] = field(default_factory=dict)
    leakage: list[LeakageSpec] = field(default_factory=list)
    members: int = 0
    seed: int = 1
    drawn: int = 0
    pulls: list[dict] = field(default_factory=list)
    charge_arc: tuple[str, str] | None = None
    window_scale: dict[str, float] = field(default_factory=dict)
    supply_shares: dict[str, dict[str, int]] = field(default_factory=dict)
    capacitance_lead_in: int = 0
    euler_retry: bool = False
    ramp_segments: int = RAMP_SEGMENTS
    edge_trtol: float = EDGE_TRTOL
    static_power: str = "operating_point"

    def sampled(self) -> "Pad":
        """The pad with only the CI sample's arcs and input pins."""
        if not self.sample:
            raise PadError(f"{self.path}: no sample is defined")
        positions = list(self.sample.get("arcs", []))
        cuts = {entry["arc"]: entry for entry in self.sample.get("cut", [])}
        arcs = []
        for index in positions:
            arc = self.arcs[index]
            if index in cuts:
                arc = cut_grid(arc, cuts[index]["slews"], cuts[index]["loads"])
            if arc.receiver is not None:
                arc = replace(arc, receiver=positions.index(arc.receiver) if arc.receiver in positions else None)
            arcs.append(arc)
        inputs = [entry for entry in self.input_power if entry.pin in self.sample.get("input_power", [])]
        states = [state for state in self.states if state.name in self.sample.get("states", [s.name for s in self.states])]
        return replace(self, arcs=arcs, input_power=inputs, states=states,
                       members=min(self.sample.get("members", self.members), self.members))

    def held_pins(self) -> list[str]:
        """Signal pins that a bench source holds: every non-open input or inout."""
        return [name for name, pin in self.pins.items()
                if pin["direction"] in ("input", "inout") and name not in self.open]

    def fixed_volts(self, pin: str) -> float | None:
        """Voltage of a pin that every bench holds at one bias, None for a pin held at a logic level."""
        volts = self.pins[pin].get("volts")
        return None if volts is None else float(volts)

    def is_driven(self, levels: dict[str, int]) -> bool:
        """The pad drives PAD strongly in this state, so a bench reads PAD instead of holding it."""
        return bool(evaluate(self.driven, self.full_levels(levels)))

    def held_in(self, levels: dict[str, int]) -> list[str]:
        """Pins a bench source holds in this state: PAD is left to the pad where it drives it."""
        driven = self.is_driven(levels)
        return [name for name in self.held_pins() if not (driven and self.pins[name].get("is_pad"))]

    def settled(self, levels: dict[str, int]) -> dict[str, int]:
        """The state with a driven PAD at the one level that `legal` allows it."""
        state = self.full_levels(levels)
        if not self.is_driven(state):
            return state
        for pin in [name for name, info in self.pins.items() if info.get("is_pad") and name in state]:
            allowed = [level for level in (0, 1) if self.is_legal({**state, pin: level})]
            if len(allowed) != 1:
                raise PadError(f"{pin} is driven, and legal allows it {len(allowed)} levels in "
                               f"{self.when(state)}")
            state[pin] = allowed[0]
        return state

    def representative(self, entry: "LeakageSpec") -> dict[str, int]:
        return self.full_levels(entry.levels)

    def full_levels(self, levels: dict[str, int]) -> dict[str, int]:
        merged = dict(self.base)
        merged.update(levels)
        return merged

    def is_legal(self, levels: dict[str, int]) -> bool:
        return bool(evaluate(self.legal, levels))

    def sweep(self) -> list[dict[str, int]]:
        """Every legal combination of the logic inputs, other held pins at base.

        A pad with modes sweeps each mode's inputs only, with its fixed pins set
        and the other pins at base.
        """
        if not self.modes:
            combos = [self.full_levels(dict(zip(self.logic_inputs, bits)))
                      for bits in itertools.product((0, 1), repeat=len(self.logic_inputs))]
            return [levels for levels in combos if self.is_legal(levels)]
        found: dict[tuple, dict[str, int]] = {}
        for mode in self.modes:
            for levels in self.mode_states(mode):
                found.setdefault(tuple(levels[name] for name in self.logic_inputs), levels)
        return list(found.values())

    def static_states(self) -> list[dict[str, int]]:
        """The sweep, the base, the named states and each leakage class's representative and sampled members."""
        found: dict[tuple, dict[str, int]] = {}

        def add(levels):
            found.setdefault(tuple(levels[name] for name in self.logic_inputs), levels)

        for levels in self.sweep():
            add(levels)
        add(self.full_levels({}))
        for state in self.states:
            add(self.full_levels(state.levels))
        for position, entry in enumerate(self.leakage):
            representative = self.representative(entry)
            add(representative)
            drawn = sample_members(self.logic_inputs, entry.when, f"({self.legal}) & ({self.claimed})", self.drawn,
                                   self.seed + position, exclude=[representative])
            for member in drawn[:self.members]:
                add(self.full_levels(member))
        return list(found.values())

    @property
    def claimed(self) -> str:
        """States whose static power the library claims: those of the modes it carries, every other pin free."""
        if not self.modes:
            return "1"
        terms = []
        for mode in self.modes:
            fixed = [name if level else f"!{name}" for name, level in mode.levels.items()]
            terms.append("(" + (" & ".join(fixed) or "1") + ")")
        return " | ".join(terms)

    def mode_states(self, mode: Mode) -> list[dict[str, int]]:
        """Legal combinations of one mode's inputs."""
        combos = []
        for bits in itertools.product((0, 1), repeat=len(mode.inputs)):
            levels = self.full_levels(mode.levels)
            levels.update(zip(mode.inputs, bits))
            if self.is_legal(levels):
                combos.append(levels)
        return combos

    def when(self, levels: dict[str, int], names: list[str] | None = None) -> str:
        names = names if names is not None else [n for n in self.logic_inputs if n in levels]
        return " & ".join(name if levels[name] else f"!{name}" for name in names)


def cut_grid(arc: Arc, slews: list[float], loads: list[float]) -> Arc:
    """The arc on a subset of its grid; each further output keeps its loads at the kept positions."""
    kept = [arc.loads.index(load) for load in loads]
    return replace(arc, slews=list(slews), loads=list(loads),
                   also={name: [values[position] for position in kept] for name, values in arc.also.items()})


KNOWN_KEYS = {"cell", "peak_memory_mb", "open", "logic_inputs", "outputs", "capacitance", "settle_ns", "legal",
              "order", "sample", "supplies", "pins", "base", "state", "arc", "input_power", "mode", "driven",
              "three_state", "leakage", "members", "seed", "deck_load_s", "drive_mode", "pull", "charge_arc",
              "window_scale", "supply_shares", "capacitance_lead_in",
              "euler_retry", "ramp_segments", "edge_trtol", "static_power"}
PG_TYPES = ("primary_power", "primary_ground")
DIRECTIONS = ("input", "output", "inout")
PIN_KEYS = {"direction", "power", "ground", "is_pad", "analog", "volts"}
ARRAYS = ("arc", "state", "input_power", "mode", "leakage", "drive_mode", "pull")
LEAD_IN_MOST = 5


class _Source:
    """Lines of a pad file, to name the line of a key in an error."""

    def __init__(self, path: Path, text: str):
        self.path = path
        self.sections: list[tuple[str | None, int, int]] = []
        self.lines = text.splitlines()
        counts: dict[str, int] = {}
        self.sections.append((None, 0, 1))
        for number, line in enumerate(self.lines, 1):
            header = line.strip()
            if header.startswith("[[") and header.endswith("]]"):
                name = header[2:-2].strip()
                self.sections.append((name, counts.get(name, 0), number))
                counts[name] = counts.get(name, 0) + 1
            elif header.startswith("[") and header.endswith("]"):
                self.sections.append((header[1:-1].strip(), 0, number))

    def line(self, key: str | None, table: str | None = None, index: int = 0) -> int:
        """Line of `key` in the table (or the index-th entry of an array of tables); the table's header otherwise."""
        for position, (name, entry, first) in enumerate(self.sections):
            if name != table or entry != index:
                continue
            last = self.sections[position + 1][2] if position + 1 < len(self.sections) else len(self.lines) + 1
            for number in range(first, last):
                text = self.lines[number - 1].split("#", 1)[0]
                bare = text.lstrip().removeprefix(f'"{key}"').removeprefix(key) if key else text
                if key and (bare != text.lstrip() and bare.lstrip().startswith("=")
                            or f" {key} =" in text or f"{{{key} =" in text or f"{{ {key} =" in text):
                    return number
            return first
        return 1

    def error(self, message: str, key: str | None = None, table: str | None = None, index: int = 0) -> PadError:
        label = ".".join(part for part in (f"{table}[{index}]" if table in ARRAYS else table,
                                           key) if part)
        return PadError(f"{self.path}:{self.line(key, table, index)}: {label or 'file'}: {message}")


def _require(table: dict, key: str, source: _Source, section: str | None = None, index: int = 0):
    if key not in table:
        raise source.error(f"missing '{key}'", key, section, index)
    return table[key]


def _numbers(values, key: str, source: _Source, section: str, index: int, least: float = 0.0) -> list[float]:
    """A rising list of numbers above `least`."""
    try:
        numbers = [float(value) for value in values]
    except (TypeError, ValueError):
        raise source.error(f"{values!r} is not a list of numbers", key, section, index) from None
    if not numbers:
        raise source.error("is empty", key, section, index)
    if any(not number > least or number == float("inf") for number in numbers):
        raise source.error(f"{values} holds a value at or below {least:g}", key, section, index)
    if sorted(set(numbers)) != numbers:
        raise source.error(f"{values} does not rise", key, section, index)
    return numbers


def _positive(value, key: str, source: _Source, section: str | None = None, index: int = 0,
              allow_zero: bool = False) -> float:
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise source.error(f"{value!r} is not a number", key, section, index) from None
    if number < 0 or (number == 0 and not allow_zero) or number != number:
        raise source.error(f"{value!r} must be {'zero or more' if allow_zero else 'above zero'}", key, section,
                           index)
    return number


def _windows(value, source: _Source, index: int) -> int:
    """Candidate window ends of an arc's energy: at least the default seven, at most 20."""
    if not isinstance(value, int) or isinstance(value, bool) or not 7 <= value <= 20:
        raise source.error(f"{value!r} is not a count from 7 to 20", "windows", "arc", index)
    return value


def _lead_in(value, source: _Source) -> int:
    """Ramps that each capacitance slot runs before the measured one: a count from 0 to 5."""
    if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value <= LEAD_IN_MOST:
        raise source.error(f"{value!r} is not a count from 0 to {LEAD_IN_MOST}", "capacitance_lead_in")
    return value


def _segments(value, source: _Source) -> int:
    """PWL segments of an edge deck's input ramp: a count from 1 to 50."""
    if not isinstance(value, int) or isinstance(value, bool) or not 1 <= value <= 50:
        raise source.error(f"{value!r} is not a count from 1 to 50", "ramp_segments")
    return value


def _trtol(value, source: _Source) -> float:
    """trtol of an edge deck's first try: ngspice's default 7 or a finer value down to 0.1."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0.1 <= value <= 7:
        raise source.error(f"{value!r} is not a number from 0.1 to 7", "edge_trtol")
    return float(value)


def _static_power(value, source: _Source) -> str:
    """Where a state's static power comes from: its operating point or the last tenth of its hold."""
    if value not in STATIC_POWER_FROM:
        raise source.error(f"{value!r} is not one of {', '.join(STATIC_POWER_FROM)}", "static_power")
    return value


def _flag(value, key: str, source: _Source) -> bool:
    if not isinstance(value, bool):
        raise source.error(f"{value!r} is not true or false", key)
    return value


def _window_scale(value, source: _Source) -> dict[str, float]:
    """Edge segment stretch per corner: a known corner name and a finite factor of 1 or more."""
    if not isinstance(value, dict):
        raise source.error(f"{value!r} is not a table of corner names", "window_scale")
    scale = {}
    for name, factor in value.items():
        if name not in CORNERS:
            raise source.error(f"{name} is not a corner; known corners: {', '.join(CORNERS)}", "window_scale")
        if not isinstance(factor, (int, float)) or isinstance(factor, bool) or not 1 <= factor < float("inf"):
            raise source.error(f"{name} = {factor!r} is not a factor of 1 or more", "window_scale")
        scale[name] = float(factor)
    return scale


def _pad_files() -> str:
    """Where pad files were looked for, and the pads found there."""
    folder = pads_folder()
    known = ", ".join(sorted(path.stem for path in folder.glob("*.toml"))) or "none"
    if folder == data_folder("pads"):
        return f"ampel's own pad files are {known}; --pads FOLDER reads pad files from another folder"
    return f"the folder {folder} given by --pads holds {known}"


def load_pad(cell_or_path: str | Path) -> Pad:
    """Read a pad file and check it: known keys and pins, directions, levels, numbers in range."""
    path = Path(cell_or_path)
    if not path.suffix:
        path = pads_folder() / f"{cell_or_path}.toml"
        if not path.exists():
            raise FileNotFoundError(f"pad {cell_or_path} has no pad file: {_pad_files()}")
    if not path.exists():
        raise FileNotFoundError(f"pad file {path} does not exist")
    text = path.read_text()
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise PadError(f"{path}: not valid TOML: {error}") from None
    source = _Source(path, text)
    for key in data:
        if key not in KNOWN_KEYS:
            raise source.error("is not a pad file key", key)

    # supplies and pins
    supplies = _require(data, "supplies", source)
    for name, kind in supplies.items():
        if kind not in PG_TYPES:
            raise source.error(f"pg_type {kind!r} is not one of {', '.join(PG_TYPES)}", name, "supplies")
    pins = _require(data, "pins", source)
    for name, pin in pins.items():
        if not isinstance(pin, dict):
            raise source.error("must be a table of direction, power and ground", name, "pins")
        for key in ("direction", "power", "ground"):
            if key not in pin:
                raise source.error(f"missing '{key}'", name, "pins")
        unknown = sorted(set(pin) - PIN_KEYS)
        if unknown:
            raise source.error(f"unknown key {', '.join(unknown)}", name, "pins")
        if pin["direction"] not in DIRECTIONS:
            raise source.error(f"direction {pin['direction']!r} is not one of {', '.join(DIRECTIONS)}", name, "pins")
        for key, kind in (("power", "primary_power"), ("ground", "primary_ground")):
            if supplies.get(pin[key]) != kind:
                raise source.error(f"{key} {pin[key]!r} is not a {kind} supply", name, "pins")
    open_pins = list(data.get("open", []))
    for name in open_pins:
        if name in supplies:
            raise source.error(f"{name} is open, yet also a supply", "open")

    # pins held at a fixed bias rather than a logic level
    biased = [name for name, pin in pins.items() if "volts" in pin]
    for name in biased:
        volts = pins[name]["volts"]
        if isinstance(volts, bool) or not isinstance(volts, (int, float)) or not 0 <= volts < float("inf"):
            raise source.error(f"volts {volts!r} is not a voltage of zero or more", name, "pins")
        if pins[name]["direction"] not in ("input", "inout") or name in open_pins or pins[name].get("is_pad"):
            raise source.error("only an input that a bench source holds can have volts", name, "pins")
    held = [name for name, pin in pins.items() if pin["direction"] in ("input", "inout") and name not in open_pins]
    logic = [name for name in held if name not in biased]

    def names(key: str, allowed: list[str], what: str) -> list[str]:
        found = list(_require(data, key, source))
        for name in found:
            if name not in allowed:
                raise source.error(f"{name} is not {what}", key)
        return found

    logic_inputs = names("logic_inputs", logic, "an input or inout pin held at a logic level")
    outputs = names("outputs", [name for name, pin in pins.items()
                                if pin["direction"] == "output" or pin.get("is_pad")], "an output pin")
    order = names("order", logic, "an input or inout pin held at a logic level")
    capacitance = list(data.get("capacitance", []))
    for name in capacitance:
        if name not in held:
            raise source.error(f"{name} is not an input or inout pin", "capacitance")

    def checked(levels, section: str | None, index: int = 0, key: str = "levels") -> dict[str, int]:
        if not isinstance(levels, dict):
            raise source.error("must be a table of pin levels", key, section, index)
        for name, level in levels.items():
            if name not in pins:
                raise source.error(f"names pin {name}, which the pad does not have", key, section, index)
            if name not in held:
                raise source.error(f"sets {name}, which no bench source holds", key, section, index)
            if name in biased:
                raise source.error(f"sets {name}, which is held at its volts", key, section, index)
            if level not in (0, 1) or isinstance(level, bool):
                raise source.error(f"sets {name} to {level!r}, not 0 or 1", key, section, index)
        return dict(levels)

    # held levels
    base = _require(data, "base", source)
    if not isinstance(base, dict):
        raise source.error("must be a table of pin levels", None, "base")
    for name, level in base.items():
        if name not in held:
            raise source.error(f"{name} is not a held input or inout pin of the pad", name, "base")
        if name in biased:
            raise source.error(f"{name} is held at its volts and takes no level", name, "base")
        if level not in (0, 1) or isinstance(level, bool):
            raise source.error(f"sets {name} to {level!r}, not 0 or 1", name, "base")
    missing = [name for name in logic if name not in base]
    if missing:
        raise source.error(f"no base level for {', '.join(missing)}", None, "base")

    legal = str(data.get("legal", "1"))
    try:
        evaluate(legal, dict.fromkeys(pins, 0))
    except ValueError as error:
        raise source.error(str(error), "legal") from None

    # states, arcs and input pins
    states = []
    for index, entry in enumerate(data.get("state", [])):
        states.append(State(str(_require(entry, "name", source, "state", index)),
                            checked(_require(entry, "levels", source, "state", index), "state", index)))
    arcs = []
    for index, entry in enumerate(data.get("arc", [])):
        related = _require(entry, "related", source, "arc", index)
        pin = _require(entry, "pin", source, "arc", index)
        if related not in logic_inputs:
            raise source.error(f"{related} is not a logic input", "related", "arc", index)
        if pin not in outputs:
            raise source.error(f"{pin} is not an output", "pin", "arc", index)
        levels = checked(entry.get("levels", {}), "arc", index)
        if pin in levels:
            raise source.error(f"holds {pin}, the arc's own output", "levels", "arc", index)
        if ("loads" in entry) == ("external_loads" in entry):
            raise source.error("needs either 'loads' (the net capacitance index) or 'external_loads' (added to "
                               "the output's own capacitance)", "loads", "arc", index)
        key = "loads" if "loads" in entry else "external_loads"
        loads = _numbers(entry[key], key, source, "arc", index)
        also = {}
        for name, values in dict(entry.get("also", {})).items():
            if name not in outputs or name == pin:
                raise source.error(f"{name} is not another output", "also", "arc", index)
            also[name] = _numbers(values, "also", source, "arc", index)
            if len(also[name]) != len(loads):
                raise source.error(f"{name} has {len(also[name])} loads where {pin} has {len(loads)}", "also",
                                   "arc", index)
        receiver = entry.get("receiver")
        if receiver is not None and (not isinstance(receiver, int) or isinstance(receiver, bool)
                                     or not 0 <= receiver < len(data.get("arc", [])) or receiver == index):
            raise source.error(f"{receiver!r} is not the position of another arc", "receiver", "arc", index)
        arcs.append(Arc(related, pin, levels,
                        _numbers(_require(entry, "slews", source, "arc", index), "slews", source, "arc", index),
                        loads,
                        _positive(_require(entry, "window_ns", source, "arc", index), "window_ns", source, "arc",
                                  index), external=key == "external_loads", also=also, receiver=receiver,
                        windows=_windows(entry.get("windows", 7), source, index)))
    inputs = []
    for index, entry in enumerate(data.get("input_power", [])):
        pin = _require(entry, "pin", source, "input_power", index)
        if pin not in held:
            raise source.error(f"{pin} is not an input or inout pin", "pin", "input_power", index)
        inputs.append(InputPower(pin, checked(entry.get("levels", {}), "input_power", index),
                                 _numbers(_require(entry, "slews", source, "input_power", index), "slews", source,
                                          "input_power", index),
                                 _positive(_require(entry, "window_ns", source, "input_power", index), "window_ns",
                                           source, "input_power", index)))
    # entries of one pin are written side by side, so no state may hold two of them
    for index, entry in enumerate(inputs):
        for other in range(index):
            earlier = inputs[other]
            if earlier.pin == entry.pin and not any(earlier.levels[name] != level for name, level in entry.levels.items()
                                                    if name in earlier.levels):
                raise source.error(f"{entry.pin}'s entry overlaps entry {other} of the same pin: no pin level tells "
                                   f"them apart", "levels", "input_power", index)

    # modes, PAD drive and leakage classes
    def expression(text, key: str, section: str | None = None, index: int = 0) -> str:
        try:
            evaluate(str(text), dict.fromkeys(pins, 0))
        except ValueError as error:
            raise source.error(str(error), key, section, index) from None
        return str(text)

    allowed = {"mode": {"name", "levels", "inputs"}, "leakage": {"name", "when", "levels"},
               "drive_mode": {"code", "slew_ctl", "high", "low", "input"}, "state": {"name", "levels"},
               "pull": {"state", "resistors", "relieved"},
               "arc": {"related", "pin", "levels", "slews", "loads", "external_loads", "also", "receiver",
                       "window_ns", "windows"}, "input_power": {"pin", "levels", "slews", "window_ns"}}
    for table, keys in allowed.items():
        for index, entry in enumerate(data.get(table, [])):
            for key in entry:
                if key not in keys:
                    raise source.error("is not a key of this table", key, table, index)

    modes = []
    for index, entry in enumerate(data.get("mode", [])):
        swept = list(_require(entry, "inputs", source, "mode", index))
        for name in swept:
            if name not in logic_inputs:
                raise source.error(f"{name} is not a logic input", "inputs", "mode", index)
        fixed = checked(entry.get("levels", {}), "mode", index)
        if set(fixed) & set(swept):
            raise source.error(f"{', '.join(sorted(set(fixed) & set(swept)))} both fixed and swept", "inputs",
                               "mode", index)
        modes.append(Mode(str(_require(entry, "name", source, "mode", index)), fixed, swept))
    driven = expression(data.get("driven", "0"), "driven")
    three_state = {}
    for name, text in dict(data.get("three_state", {})).items():
        if name not in outputs:
            raise source.error(f"{name} is not an output", name, "three_state")
        three_state[name] = expression(text, name, "three_state")
    classes = []
    for index, entry in enumerate(data.get("leakage", [])):
        classes.append(LeakageSpec(str(_require(entry, "name", source, "leakage", index)),
                                    expression(_require(entry, "when", source, "leakage", index), "when",
                                               "leakage", index),
                                    checked(entry.get("levels", {}), "leakage", index)))
    members = data.get("members", 0)
    seed = data.get("seed", 1)
    for key, value in (("members", members), ("seed", seed)):
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise source.error(f"{value!r} is not a count", key)

    # CI sample
    sample = data.get("sample", {})
    for position in sample.get("arcs", []):
        if not isinstance(position, int) or not 0 <= position < len(arcs):
            raise source.error(f"arc position {position!r} is not one of 0 to {len(arcs) - 1}", "sample")
    for name in sample.get("input_power", []):
        if name not in [entry.pin for entry in inputs]:
            raise source.error(f"{name} has no input_power entry", "sample")
    for name in sample.get("states", []):
        if name not in [state.name for state in states]:
            raise source.error(f"{name} is not a [[state]] name", "sample")
    if "members" in sample and (not isinstance(sample["members"], int) or isinstance(sample["members"], bool)
                                or sample["members"] < 0):
        raise source.error(f"members {sample['members']!r} is not a count", "sample")
    for entry in sample.get("cut", []):
        if not isinstance(entry, dict) or set(entry) != {"arc", "slews", "loads"}:
            raise source.error(f"cut {entry!r} needs arc, slews and loads", "sample")
        if entry["arc"] not in sample.get("arcs", []):
            raise source.error(f"cut names arc {entry['arc']!r}, which the sample does not run", "sample")
        arc = arcs[entry["arc"]]
        for key, grid in (("slews", arc.slews), ("loads", arc.loads)):
            values = _numbers(entry[key], key, source, "sample", 0)
            missing = [value for value in values if value not in grid]
            if missing:
                raise source.error(f"cut {key} {missing} of arc {entry['arc']} are not on its grid", "sample")
    unknown = sorted(set(sample) - {"arcs", "input_power", "states", "members", "cut"})
    if unknown:
        raise source.error(f"unknown key {', '.join(unknown)}", "sample")

    pad = Pad(
        cell=str(_require(data, "cell", source)), supplies=supplies, pins=pins, open=open_pins,
        logic_inputs=logic_inputs, outputs=outputs, order=order, base=base, states=states, arcs=arcs,
        input_power=inputs, capacitance=capacitance,
        settle_ns=_positive(data.get("settle_ns", 600), "settle_ns", source),
        peak_memory_mb=_positive(data.get("peak_memory_mb", 0), "peak_memory_mb", source, allow_zero=True),
        legal=legal, sample=dict(sample), path=path, modes=modes, driven=driven, three_state=three_state,
        leakage=classes, members=members, seed=seed, drawn=members, pulls=[dict(p) for p in data.get("pull", [])],
        charge_arc=tuple(data["charge_arc"]) if "charge_arc" in data else None,
        window_scale=_window_scale(data.get("window_scale", {}), source),
        capacitance_lead_in=_lead_in(data.get("capacitance_lead_in", 0), source),
        euler_retry=_flag(data.get("euler_retry", False), "euler_retry", source),
        ramp_segments=_segments(data.get("ramp_segments", RAMP_SEGMENTS), source),
        edge_trtol=_trtol(data.get("edge_trtol", EDGE_TRTOL), source),
        static_power=_static_power(data.get("static_power", "operating_point"), source))

    # pins whose capacitance to each supply is measured, each in a state of its own
    shares = data.get("supply_shares", {})
    if not isinstance(shares, dict):
        raise source.error(f"{shares!r} is not a table of pins", "supply_shares")
    for name, levels in shares.items():
        if name not in held:
            raise source.error(f"{name} is not a held input or inout pin", name, "supply_shares")
        levels = checked(levels, "supply_shares", key=name)
        if name in levels:
            raise source.error(f"sets {name}, the pin that it ramps", name, "supply_shares")
        pad.supply_shares[name] = levels

    # representatives and named states must be legal, each inside its class
    for index, entry in enumerate(classes):
        levels = pad.full_levels(entry.levels)
        if not pad.is_legal(levels) or not evaluate(entry.when, levels):
            raise source.error(f"representative of class {entry.name} is not a legal state inside its when",
                               "levels", "leakage", index)
    for index, entry in enumerate(pad.pulls):
        if entry.get("state") not in [state.name for state in states]:
            raise source.error(f"{entry.get('state')!r} is not a [[state]] name", "state", "pull", index)
        if not entry.get("resistors") or not all(isinstance(name, str) for name in entry["resistors"]):
            raise source.error("needs a list of resistor subcircuit names", "resistors", "pull", index)
        if "relieved" in entry and entry["relieved"] not in [state.name for state in states]:
            raise source.error(f"{entry['relieved']!r} is not a [[state]] name", "relieved", "pull", index)
    if pad.charge_arc and not any((a.related, a.pin) == pad.charge_arc for a in arcs):
        raise source.error(f"{list(pad.charge_arc)} is not the related pin and pin of an arc", "charge_arc")
    for index, state in enumerate(states):
        if modes and not pad.is_legal(pad.full_levels(state.levels)):
            raise source.error(f"state {state.name} is not legal", "levels", "state", index)
    return pad


def check_ports(pad: Pad, ports: list[str], directions: dict[str, str] | None = None):
    """The pad file against the prepared netlist's ports and, where given, the kit Verilog's ports.

    Every port of the kit's Verilog module, a bus bit by bit, must be a pin, a
    supply or open, and each pin must have the kit's direction.
    """
    source = _Source(pad.path, Path(pad.path).read_text())

    def table(name: str) -> str | None:
        return "pins" if name in pad.pins else "supplies" if name in pad.supplies else None

    named = list(pad.pins) + list(pad.supplies) + pad.open
    for name in named:
        if name not in ports:
            raise source.error(f"{name} is not a port of {pad.cell} in the prepared netlist",
                               name if table(name) else "open", table(name))

    # the kit's Verilog view
    if directions is not None:
        for name in named:
            if name not in directions:
                raise source.error(f"{name} is not a port of {pad.cell} in the kit's Verilog",
                                   name if table(name) else "open", table(name))
        for port, direction in directions.items():
            if port not in named:
                raise source.error(f"port {port} ({direction}) of {pad.cell} in the kit's Verilog is neither a pin, "
                                   f"a supply nor open", "open")
        for name, direction in directions.items():
            if name in pad.pins and pad.pins[name]["direction"] != direction:
                raise source.error(f"direction {pad.pins[name]['direction']} where the kit's Verilog says "
                                   f"{direction}", name, "pins")

    for port in ports:
        if port not in named:
            raise source.error(f"port {port} of {pad.cell} is neither a pin, a supply nor open", port, "pins")
    return pad


# The kit's Liberty writes the _H control inputs under VDDIO although their
# first gates sit in VDDIO_Q's well, and the pad files follow the kit there.
WELL_ALIASES = {"VDDIO_Q": {"VDDIO"}}


def check_domains(pad: Pad, wells: dict[str, set[str]]) -> list[str]:
    """Each logic pin's power against the wells of the pfets it reaches first in the netlist.

    Returns a note for every pin whose first gates sit in more than one well.
    """
    source = _Source(pad.path, Path(pad.path).read_text())
    notes = []
    for name, pin in pad.pins.items():
        if pin.get("analog") or pin.get("is_pad") or name in pad.open:
            continue
        found = wells.get(name)
        if not found:
            raise source.error(f"the netlist shows no pfet well for {name}'s first gates, so its domain "
                               "cannot be checked", name, "pins")
        allowed = set(found).union(*(WELL_ALIASES.get(well, set()) for well in found))
        if pin["power"] not in allowed:
            raise source.error(f"power {pin['power']} where {name}'s first gates sit in the well of "
                               f"{', '.join(sorted(found))}", name, "pins")
        if len(found) > 1:
            notes.append(f"{name}: first gates in the wells of {', '.join(sorted(found))}, written under "
                         f"{pin['power']}")
    return notes
