"""Comparison with the kit's Liberty"""

from __future__ import annotations

import copy
import csv
import re
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np

from ampel.kit import corners
from ampel.liberty import access
from ampel.liberty.reader import read_library
from ampel.liberty.table import Table, TableError
from ampel.liberty.tree import Group, unquote
from ampel.logic import ExpressionError, combination, evaluate, input_space

BOUND = 0.25

QUANTITIES = {
    "delay": ("cell_rise", "cell_fall"),
    "slew": ("rise_transition", "fall_transition"),
    "rise power": ("rise_power",),
    "fall power": ("fall_power",),
}
POWER_KINDS = ("rise_power", "fall_power")
GATED = ("delay", "slew")
TITLES = {
    "delay": "delay",
    "slew": "slew",
    "rise power": "rise internal power",
    "fall power": "fall internal power",
    "leakage": "leakage per kit state",
    "capacitance": "pin capacitance",
}
ROLES = {
    "input_net_transition": "slew",
    "input_transition_time": "slew",
    "total_output_net_capacitance": "load",
}
UNITS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit")
POWER_PG_TYPES = ("primary_power", "backup_power", "internal_power")
FET_TERMINALS = {0: "diffusion", 1: "gate", 2: "diffusion", 3: "body"}
KIT_CORNER_FILE = re.compile(r"_(?:tt|ss|ff|sf|fs)_.*\.lib")

# Meet a bound of the kit's grid within this fraction, because the kit rounds its grid (1.12721 for
# 1.117215 + 0.01).
GRID_TOLERANCE = 1e-5


class CompareError(RuntimeError):
    pass


@dataclass
class Arc:
    """One timing or internal_power group with its tables."""

    pin: str
    related: str
    kind: str
    when: access.When | None
    tables: dict[str, Group]

    def key(self) -> tuple[str, str, str]:
        return self.pin, self.related, self.kind

    def condition(self) -> str | None:
        return self.when.text if self.when is not None else None

    def name(self, table: str | None = None) -> str:
        text = f"{self.related} to {self.pin}" if self.related else self.pin
        if self.kind not in ("combinational", "internal_power"):
            text += f" {self.kind}"
        if table:
            text += f" {table}"
        if self.when is not None:
            text += f" when {self.when.text.strip()}"
        return text


@dataclass
class Point:
    quantity: str
    table: str
    slew: float | None
    load: float | None
    written: float
    kit: float | None
    error: float | None
    counted: bool
    note: str = ""


@dataclass
class Finding:
    name: str
    lines: list[str] = field(default_factory=list)


@dataclass
class Comparison:
    cell: str
    corner: str
    library: Path
    kit: Path | None
    units: tuple[str, str] = ("ns", "pF")
    points: list[Point] = field(default_factory=list)
    findings: list[Finding] = field(default_factory=list)
    paired: int = 0
    written_tables: int = 0
    kit_tables: int = 0
    ships_liberty: bool = True
    kit_has_tables: bool = True
    unread: list[str] = field(default_factory=list)

    def gate_points(self) -> list[Point]:
        return [point for point in self.points if point.quantity in GATED and point.counted]

    def place(self, point: Point) -> str:
        values = ((point.slew, self.units[0]), (point.load, self.units[1]))
        return ", ".join(f"{value:g} {unit}" for value, unit in values if value is not None)

    def verdict(self) -> tuple[str, int]:
        gated = self.gate_points()
        if self.unread:
            return f"FAIL, {counted(len(self.unread), 'paired table')} could not be read at the written points", 1
        if not gated:
            if not self.ships_liberty:
                return f"NOT JUDGED, the kit ships no Liberty of {self.cell}", 0
            if not self.kit_has_tables:
                return f"FAIL, {self.kit} holds no table for {self.cell}, so no delay or slew point pairs", 1
            return "FAIL, no delay or slew point pairs, so the pad cannot be judged", 1
        median = median_error(point.error for point in gated)
        verdict = "PASS" if median <= BOUND else "FAIL"
        return (f"{verdict}, median error of {len(gated)} delay and slew points {percent(median)} "
                f"against the bound of {percent(BOUND)}"), 0 if verdict == "PASS" else 1


def counted(number: int, singular: str, plural: str | None = None) -> str:
    return f"{number} {singular if number == 1 else plural or singular + 's'}"


def percent(value: float, sign: bool = False) -> str:
    return f"{100 * value:{'+' if sign else ''}.1f} %"


def median_error(errors) -> float:
    magnitudes = np.abs(np.asarray(list(errors), dtype=float))
    if not len(magnitudes):
        raise CompareError("a median of no errors")
    return float(np.median(magnitudes))


def relative_error(written: float, kit: float) -> float | None:
    if kit == 0:
        return None
    return (written - kit) / abs(kit)


def _truth(text: str, space: dict, size: int) -> np.ndarray:
    return np.broadcast_to(np.asarray(evaluate(text, space), dtype=bool), (size,))


def _space(*texts: str) -> tuple[list[str], dict, int]:
    names = sorted(set().union(*(access.When(text).pins() for text in texts)))
    return names, input_space(names), 2 ** len(names)


@lru_cache(maxsize=None)
def same_function(first: str | None, second: str | None) -> bool:
    """Whether two `when` strings are true on the same combinations of the pins either names."""
    first, second = first or "1", second or "1"
    _, space, size = _space(first, second)
    return bool(np.array_equal(_truth(first, space, size), _truth(second, space, size)))


@lru_cache(maxsize=None)
def narrower(first: str | None, second: str | None) -> bool:
    """Whether the first `when` holds on fewer combinations than the second and only where it holds."""
    first, second = first or "1", second or "1"
    _, space, size = _space(first, second)
    inner, outer = _truth(first, space, size), _truth(second, space, size)
    return bool(np.all(outer[inner]) and np.count_nonzero(inner) < np.count_nonzero(outer))


def function_difference(first: str, second: str) -> tuple[int, int, list[str]]:
    names, space, size = _space(first, second)
    return int(np.count_nonzero(_truth(first, space, size) != _truth(second, space, size))), size, names


def single_state(when: access.When) -> dict[str, int] | None:
    """The one combination of its own pins on which a `when` holds, or None."""
    names, space, size = _space(when.text)
    true = np.flatnonzero(_truth(when.text, space, size))
    return combination(names, int(true[0])) if len(true) == 1 else None


def holds_at(when: access.When | None, state: dict[str, int]) -> bool | None:
    """Whether a `when` holds at a state, None where it turns on pins that the state leaves free."""
    if when is None:
        return True
    free = [name for name in when.pins() if name not in state]
    size = 2 ** len(free)
    levels = {name: np.full(size, level, dtype=np.int8) for name, level in state.items()}
    truth = _truth(when.text, {**levels, **input_space(free)}, size)
    if truth.all():
        return True
    return False if not truth.any() else None


def ships_liberty(cell: str, kit: str) -> bool:
    folder = corners.kit_path(kit) / "libs.ref" / "sky130_fd_io" / "lib"
    if not folder.is_dir():
        raise FileNotFoundError(f"kit Liberty folder not found: {folder}")
    return any(path.name.startswith(cell) and KIT_CORNER_FILE.fullmatch(path.name[len(cell):])
               for path in folder.iterdir())


def kit_liberty(cell: str, corner_name: str, kit: str, given: Path | None) -> Path | None:
    """The kit's Liberty of the pad and corner, None where the kit ships no Liberty of the pad."""
    expected = given or corners.kit_path(kit) / "libs.ref" / "sky130_fd_io" / "lib" / f"{cell}_{corner_name}.lib"
    try:
        corners.corner(corner_name)
    except corners.CornerError as error:
        raise CompareError(f"{error}, so there is no kit Liberty {expected} to compare with") from None
    if given is not None:
        if not given.is_file():
            raise FileNotFoundError(f"kit Liberty not found: {given}")
        return given
    if expected.is_file():
        return expected
    if not ships_liberty(cell, kit):
        return None
    raise FileNotFoundError(f"kit Liberty of {cell} at {corner_name} not found: {expected}")


def _read(path: Path, what: str) -> Group:
    if not path.is_file():
        raise FileNotFoundError(f"{what} not found: {path}")
    return read_library(path)


def _number(group: Group, name: str, where: str) -> float:
    value = group.attribute(name)
    try:
        return float(unquote(value))
    except (TypeError, ValueError):
        raise CompareError(f"{where}: {name} is {value}, not a number") from None


def _unit(library: Group, name: str) -> str | None:
    value = library.attribute(name)
    return unquote(value).strip().lower() if value is not None else None


def _capacitance_unit(library: Group, path: Path) -> tuple[float, str] | None:
    found = library.complexes("capacitive_load_unit")
    if not found:
        return None
    values = [unquote(value.replace("\\", " ").strip()) for value in found[0].values]
    try:
        return float(values[0]), values[1].strip().lower()
    except (IndexError, ValueError):
        raise CompareError(f"{path}: capacitive_load_unit ({', '.join(found[0].values)}) does not read") from None


def check_headers(written: Group, kit: Group, library_path: Path, kit_path: Path, corner_name: str) -> tuple[str, str]:
    """Both files at the corner and in the same units; the units' labels."""
    for name in UNITS:
        if _unit(written, name) != _unit(kit, name):
            raise CompareError(f"{name} is {_unit(written, name)} in {library_path} and {_unit(kit, name)} in "
                               f"{kit_path}")
    capacitance = _capacitance_unit(written, library_path)
    if capacitance != _capacitance_unit(kit, kit_path):
        raise CompareError(f"capacitive_load_unit differs between {library_path} and {kit_path}")
    corner = corners.corner(corner_name)
    for library, path in ((written, library_path), (kit, kit_path)):
        for name, expected in (("nom_temperature", corner.temperature), ("nom_voltage", corner.vccd)):
            if abs(_number(library, name, str(path)) - expected) > 1e-9:
                raise CompareError(f"{path}: {name} is {library.attribute(name)}, not {expected:g} of corner "
                                   f"{corner_name}")
    time = (_unit(written, "time_unit") or "1ns").removeprefix("1")
    value, unit = capacitance or (1.0, "pf")
    unit = {"pf": "pF", "ff": "fF"}.get(unit, unit)
    return time, unit if value == 1 else f"x {value:g} {unit}"


def _cell(library: Group, name: str) -> Group | None:
    return access.cells(library).get(name)


def _pin_groups(cell: Group, library: Group) -> dict[str, Group]:
    """Pins by first name, each group once."""
    found, seen = {}, set()
    for name, group in access.pins(cell, library).items():
        if id(group) not in seen:
            seen.add(id(group))
            found[name] = group
    return found


def arcs(cell: Group, library: Group, path: Path) -> list[Arc]:
    found = []
    try:
        for pin_name, pin in _pin_groups(cell, library).items():
            for group in pin.groups():
                if group.kind not in ("timing", "internal_power"):
                    continue
                tables = {table.kind: table for table in group.groups() if table.complexes("values")}
                if not tables:
                    continue
                related = " ".join(unquote(group.attribute("related_pin") or "").split())
                kind = "internal_power" if group.kind == "internal_power" else \
                    unquote(group.attribute("timing_type") or "combinational").strip()
                found.append(Arc(pin_name, related, kind, access.when(group, cell, library), tables))
    except (access.AccessError, ExpressionError) as error:
        raise CompareError(f"{path}: {error}") from None
    return found


def quantity_of(kind: str) -> str | None:
    return next((quantity for quantity, kinds in QUANTITIES.items() if kind in kinds), None)


def pin_capacitance(library: Group, pin: Group) -> float | None:
    if pin.attribute("capacitance") is not None:
        return float(unquote(pin.attribute("capacitance")))
    direction = unquote(pin.attribute("direction") or "").strip()
    default = library.attribute(f"default_{direction}_pin_cap")
    return float(unquote(default)) if default is not None else None


def _entries(table: Table) -> list[tuple[dict[str, float], float]]:
    """Each written entry with its index values by role."""
    roles = [ROLES.get(table.variable_1, table.variable_1), ROLES.get(table.variable_2, table.variable_2)]
    if table.dimensions == 0:
        return [({}, float(table.values))]
    if table.dimensions == 1:
        return [({roles[0]: float(x)}, float(value)) for x, value in zip(table.index_1, table.values)]
    return [({roles[0]: float(x), roles[1]: float(y)}, float(table.values[i, j]))
            for i, x in enumerate(table.index_1) for j, y in enumerate(table.index_2)]


def _inside(index: np.ndarray, value: float) -> bool:
    tolerance = GRID_TOLERANCE * max(abs(index[0]), abs(index[-1]))
    return index[0] - tolerance <= value <= index[-1] + tolerance


def compare_table(quantity: str, name: str, written: Table, kit: Table, load_offset: float = 0.0) -> list[Point]:
    """The kit's table read at the written table's points."""
    kit = copy.copy(kit)
    axes = []
    for variable, index in ((kit.variable_1, kit.index_1), (kit.variable_2, kit.index_2))[:kit.dimensions]:
        role = ROLES.get(variable, variable)

        # turn the kit's external load into net capacitance
        if role == "load":
            index = index + load_offset
        axes.append((role, index))
    if kit.dimensions >= 1:
        kit.index_1 = axes[0][1]
    if kit.dimensions == 2:
        kit.index_2 = axes[1][1]

    points = []
    for roles, value in _entries(written):
        slew, load = roles.get("slew"), roles.get("load")
        missing = [str(role) for role, _ in axes if role not in roles]
        if missing:
            raise CompareError(f"{name}: the kit's index {', '.join(missing)} has no counterpart in the written table")
        outside = [f"{role} index ({index[0]:g} to {index[-1]:g})" for role, index in axes
                   if not _inside(index, roles[role])]
        if outside:
            points.append(Point(quantity, name, slew, load, value, None, None, False,
                                f"outside the kit's {' and '.join(outside)}"))
            continue
        reference = kit.lookup(*[roles[role] for role, _ in axes])
        error = relative_error(value, reference)
        points.append(Point(quantity, name, slew, load, value, reference, error, error is not None,
                            "" if error is not None else "the kit's value is zero"))
    return points


def _table(group: Group, templates: dict, path: Path, name: str) -> Table:
    try:
        return Table(group, templates)
    except TableError as error:
        raise CompareError(f"{path}: {name}: {error}") from None


def pair_tables(comparison: Comparison, written: tuple, kit: tuple) -> list[Arc]:
    written_library, written_cell, written_path = written
    kit_library, kit_cell, kit_path = kit
    written_templates, kit_templates = access.templates(written_library), access.templates(kit_library)
    kit_pins = _pin_groups(kit_cell, kit_library)
    kit_arcs = arcs(kit_cell, kit_library, kit_path)
    used: set[tuple[int, str]] = set()
    lacking_in_kit, doubled, unmatched, hints = defaultdict(list), [], [], {}

    for arc in arcs(written_cell, written_library, written_path):
        partners = [k for k in kit_arcs if k.key() == arc.key() and same_function(k.condition(), arc.condition())]
        if len(partners) > 1:
            doubled.append(f"{arc.name()}: {len(partners)} kit groups, the first one read")
        for kind, group in arc.tables.items():
            comparison.written_tables += 1
            name = arc.name(kind)
            partner = next((k for k in partners if kind in k.tables), None)
            quantity = quantity_of(kind)
            if partner is None or quantity is None:
                lacking_in_kit[arc.name()].append(kind if quantity else f"{kind} (a kind the comparison does not read)")
                wider = [k for k in kit_arcs if k.key() == arc.key() and kind in k.tables
                         and narrower(arc.condition(), k.condition())]
                if wider:
                    hints[arc.name()] = "narrower than the kit's group " + (
                        f"when {wider[0].when.text.strip()}" if wider[0].when else "without when")
                continue
            used.add((id(partner), kind))
            comparison.paired += 1

            # take the kit pin's capacitance, to add to its power index
            offset = 0.0
            if kind in POWER_KINDS:
                kit_pin = kit_pins.get(arc.pin)
                offset = pin_capacitance(kit_library, kit_pin) if kit_pin is not None else None
                if offset is None:
                    unmatched.append(f"{name}: the kit gives {arc.pin} no capacitance to add to its power index")
                    continue
            try:
                comparison.points += compare_table(quantity, name, _table(group, written_templates, written_path, name),
                                                   _table(partner.tables[kind], kit_templates, kit_path, name), offset)
            except CompareError as error:
                unmatched.append(str(error))

    comparison.kit_tables = sum(len(k.tables) for k in kit_arcs)
    comparison.kit_has_tables = bool(kit_arcs)
    comparison.findings += [
        Finding("kit tables the library lacks", [
            f"{k.name()}: {', '.join(kind for kind in k.tables if (id(k), kind) not in used)}"
            for k in kit_arcs if any((id(k), kind) not in used for kind in k.tables)]),
        Finding("library tables the kit lacks", [
            f"{name}: {', '.join(kinds)}" + (f", {hints[name]}" if name in hints else "")
            for name, kinds in lacking_in_kit.items()]),
        Finding("library groups with more than one kit partner", doubled),
        Finding("paired tables not read at the written points", unmatched),
    ]
    comparison.unread = unmatched
    return kit_arcs


def compare_leakage(comparison: Comparison, written: tuple, kit: tuple):
    written_library, written_cell, written_path = written
    kit_library, kit_cell, kit_path = kit
    power_pins = {name for name, group in access.pg_pins(written_cell).items()
                  if unquote(group.attribute("pg_type") or "").strip() in POWER_PG_TYPES}
    groups = []
    try:
        for group in access.leakage_powers(written_cell):
            pg_pin = unquote(group.attribute("related_pg_pin") or "").strip()
            if not pg_pin or pg_pin in power_pins:
                groups.append((pg_pin, access.when(group, written_cell, written_library),
                               _number(group, "value", f"{written_path}: leakage_power")))
        kit_groups = [(group, access.when(group, kit_cell, kit_library)) for group in access.leakage_powers(kit_cell)]
    except (access.AccessError, ExpressionError) as error:
        raise CompareError(f"{written_path} or {kit_path}: {error}") from None
    unpaired = [] if groups or not kit_groups else ["the library has no leakage_power group"]

    for number, (group, when) in enumerate(kit_groups, 1):
        label = f"kit state {unquote(group.args[0]) if group.args else number}"
        state = single_state(when) if when is not None else None
        if state is None:
            unpaired.append(f"{label}: its when does not name one state")
            continue
        kit_value = _number(group, "value", f"{kit_path}: {label}")
        kit_pg_pin = unquote(group.attribute("related_pg_pin") or "").strip()

        # find the written groups that hold at the state, per power pg pin
        found: dict[str, list[float]] = defaultdict(list)
        keys, undecided = set(), []
        for pg_pin, condition, value in groups:
            if kit_pg_pin and pg_pin != kit_pg_pin:
                continue
            keys.add(pg_pin)
            holds = holds_at(condition, state)
            if holds is None:
                undecided.append(condition.text)
            elif holds:
                found[pg_pin].append(value)

        # sum them where each pg pin has exactly one
        reasons = []
        if undecided:
            reasons.append(f"written whens that turn on pins the state leaves free: {'; '.join(undecided)}")
        missing = sorted(key or "the cell" for key in keys if not found[key])
        if missing:
            reasons.append(f"no written group holds for {', '.join(missing)}")
        overlapping = sorted(key or "the cell" for key in keys if len(found[key]) > 1)
        if overlapping:
            reasons.append(f"more than one written group holds for {', '.join(overlapping)}")
        if not keys:
            reasons.append(f"no written group for {kit_pg_pin or 'any power pg pin'}")
        if reasons:
            unpaired.append(f"{label}: {'; '.join(reasons)}")
            continue
        written_value = sum(found[key][0] for key in keys)
        error = relative_error(written_value, kit_value)
        comparison.points.append(Point("leakage", f"{label} ({when.text.strip()})", None, None, written_value,
                                       kit_value, error, error is not None,
                                       "" if error is not None else "the kit's value is zero"))
    comparison.findings.append(Finding("kit leakage states not paired", unpaired))


def compare_capacitance(comparison: Comparison, written: tuple, kit: tuple, cause):
    written_library, written_cell, _ = written
    kit_library, kit_cell, _ = kit
    written_pins = _pin_groups(written_cell, written_library)
    kit_pins = _pin_groups(kit_cell, kit_library)
    unit = comparison.units[1]
    far, missing = [], []
    for name, pin in written_pins.items():
        kit_pin = kit_pins.get(name)
        written_value = pin.attribute("capacitance")
        kit_value = kit_pin.attribute("capacitance") if kit_pin is not None else None
        if kit_value is not None and written_value is None:
            missing.append(f"{name}: the kit gives {float(unquote(kit_value)):.4g} {unit}, the library none")
        if written_value is None or kit_value is None:
            continue
        written_value, kit_value = float(unquote(written_value)), float(unquote(kit_value))
        error = relative_error(written_value, kit_value)
        comparison.points.append(Point("capacitance", name, None, None, written_value, kit_value, error,
                                       error is not None, "" if error is not None else "the kit's value is zero"))
        if error is not None and abs(error) > BOUND:
            far.append(f"{name}: {written_value:.4g} {unit} against the kit's {kit_value:.4g} {unit} "
                       f"({percent(error, True)}). {cause(name)}")
    comparison.findings += [
        Finding(f"pin capacitance more than {percent(BOUND)} from the kit's", far),
        Finding("pin capacitance the library lacks", missing),
        Finding("kit pins the library lacks", sorted(set(kit_pins) - set(written_pins))),
        Finding("library pins the kit lacks", sorted(set(written_pins) - set(kit_pins))),
    ]


def compare_functions(comparison: Comparison, written: tuple, kit: tuple):
    written_library, written_cell, _ = written
    kit_library, kit_cell, _ = kit
    written_pins = _pin_groups(written_cell, written_library)
    for name, kit_pin in _pin_groups(kit_cell, kit_library).items():
        pin = written_pins.get(name)
        if kit_pin.attribute("function") is None or pin is None:
            continue
        kit_function = unquote(kit_pin.attribute("function")).strip()
        if pin.attribute("function") is None:
            comparison.findings.append(Finding(f"kit function of {name}",
                                               [f'the kit gives "{kit_function}", the library no function']))
            continue
        function = unquote(pin.attribute("function")).strip()
        differing, size, names = function_difference(kit_function, function)
        if differing:
            comparison.findings.append(Finding(f"kit function of {name}", [
                f'the kit gives "{kit_function}", the library "{function}", which differ on {differing} of '
                f"{size} combinations of {', '.join(names)}"]))


def kit_notes(comparison: Comparison, kit: tuple, kit_arcs: list[Arc]):
    kit_library, kit_cell, kit_path = kit
    templates = access.templates(kit_library)
    pins = _pin_groups(kit_cell, kit_library)
    negative, past, limits = [], Counter(), {}
    for arc in kit_arcs:
        for kind, group in arc.tables.items():
            table = _table(group, templates, kit_path, arc.name(kind))

            # list energies below zero
            if kind in POWER_KINDS and np.any(table.values < 0):
                negative.append(f"{arc.name(kind)}: {np.count_nonzero(table.values < 0)} of {table.values.size} "
                                f"values below zero, least {table.values.min():.4g}")

            # find slew indices past the related pin's max_transition
            related = pins.get(arc.related)
            limit = related.attribute("max_transition") if related is not None else None
            if quantity_of(kind) not in GATED or limit is None or table.dimensions == 0:
                continue
            slews = [index for variable, index in ((table.variable_1, table.index_1), (table.variable_2, table.index_2))
                     if index is not None and ROLES.get(variable) == "slew"]
            if slews and slews[0][-1] > float(unquote(limit)):
                past[(arc.related, arc.pin)] += 1
                limits[(arc.related, arc.pin)] = (float(slews[0][-1]), float(unquote(limit)))
    time = comparison.units[0]
    comparison.findings += [
        Finding("kit energies below zero", negative),
        Finding("kit slew index past the related pin's max_transition", [
            f"{related} to {pin}: the slew index runs to {limits[(related, pin)][0]:g} {time}, past {related}'s "
            f"max_transition of {limits[(related, pin)][1]:g} {time} ({count} tables)"
            for (related, pin), count in past.items()]),
    ]


def _parameters(tokens: list[str]) -> dict[str, float]:
    found = {}
    for token in tokens:
        key, _, value = token.partition("=")
        try:
            found[key.lower()] = float(value)
        except ValueError:
            pass
    return found


@dataclass
class Leaf:
    kind: str
    model: str
    nodes: list[str]
    parameters: dict[str, float]
    multiplier: float
    blocks: tuple[str, ...]


def _sort(letter: str, model: str) -> str:
    if "fet" in model:
        return "transistor"
    for kind, initial, part in (("resistor", "R", "res"), ("capacitor", "C", "cap"), ("diode", "D", "diode")):
        if letter == initial or part in model:
            return kind
    return "other"


def flatten(netlist: Path, cell: str) -> tuple[list[Leaf], list[str], list[tuple[str, str, list[str]]]]:
    """Every element of the pad with its nodes as top-level nets; the top's ports and elements."""
    from ampel.kit.netlist import read_subcircuits, subcircuit_ports

    subcircuits = read_subcircuits(netlist)
    if cell not in subcircuits:
        raise CompareError(f"{netlist}: no subcircuit {cell}")
    ports = {name: subcircuit_ports(subcircuit) for name, subcircuit in subcircuits.items()}

    def elements(name: str):
        for statement in subcircuits[name].statements():
            text = statement.strip()
            if not text or text[0] in "*.+":
                continue
            tokens = text.split()
            plain = [token for token in tokens if "=" not in token]
            letter = text[0].upper()
            if letter == "X" and len(plain) > 2:
                yield tokens, plain[-1], plain[1:-1]
            elif letter in "RCD" and len(plain) >= 3:
                yield tokens, plain[3] if len(plain) > 3 else letter, plain[1:3]

    leaves, top = [], []

    def expand(name: str, nets: dict[str, str], prefix: str, scale: float, blocks: tuple[str, ...]):
        for tokens, model, nodes in elements(name):
            mapped = [nets.get(node, prefix + node) for node in nodes]
            parameters = _parameters(tokens)
            multiplier = scale * parameters.get("m", 1.0) * parameters.get("mult", 1.0)
            if not blocks:
                top.append((tokens[0], model, mapped))
            if model not in subcircuits:
                leaves.append(Leaf(_sort(tokens[0][0].upper(), model), model, mapped, parameters, multiplier, blocks))
            elif not list(elements(model)):
                leaves.append(Leaf("empty", model, mapped, parameters, multiplier, blocks))
            else:
                expand(model, dict(zip(ports[model], mapped)), f"{prefix}{tokens[0]}/", multiplier, blocks + (model,))

    expand(cell, {port: port for port in ports[cell]}, "", 1.0, ())
    return leaves, ports[cell], top


def pin_loads(netlist: Path, cell: str, pin: str) -> str:
    """What the prepared netlist hangs on a pin: its net and the nets that resistors join to it."""
    leaves, ports, top = flatten(netlist, cell)

    # join nets through resistors, never into another port
    nets, resistors = {pin}, set()
    grown = True
    while grown:
        grown = False
        for number, leaf in enumerate(leaves):
            if leaf.kind != "resistor" or number in resistors or not nets.intersection(leaf.nodes[:2]):
                continue
            resistors.add(number)
            for node in leaf.nodes[:2]:
                if node not in nets and node not in ports:
                    nets.add(node)
                    grown = True

    # tally what touches those nets
    tally, empty = Counter(), Counter()
    width = area = 0.0
    for leaf in leaves:
        touching = [position for position, node in enumerate(leaf.nodes) if node in nets]
        if not touching or leaf.kind == "resistor":
            continue
        if leaf.kind == "empty":
            empty[leaf.model] += 1
        elif leaf.kind != "transistor":
            tally[leaf.kind] += 1
        for position in touching if leaf.kind == "transistor" else ():
            terminal = FET_TERMINALS.get(position, "body")
            tally[terminal] += 1
            if terminal == "diffusion":
                width += leaf.parameters.get("w", 0.0) * leaf.multiplier
                tally["esd"] += any("esd" in name for name in (leaf.model, *leaf.blocks))
            elif terminal == "gate":
                area += leaf.parameters.get("w", 0.0) * leaf.parameters.get("l", 0.0) * leaf.multiplier

    # describe the load
    joined = (f" and the {counted(len(nets) - 1, 'net')} that {counted(len(resistors), 'resistor')} join to it carry"
              if len(nets) > 1 else " carries")
    parts = [f"{counted(tally['diffusion'], 'transistor drain or source', 'transistor drains or sources')} "
             f"({width:.4g} um wide, {tally['esd']} of them in ESD blocks)",
             f"{counted(tally['gate'], 'gate')} ({area:.4g} um2)", counted(tally["capacitor"], "capacitor"),
             counted(tally["diode"], "diode")]
    parts += [f"{counted(count, 'instance')} of the empty subcircuit {model}" for model, count in sorted(empty.items())]
    parts += [counted(tally["other"], "other element")] if tally["other"] else []
    reached = [f"{name} ({model})" for name, model, nodes in top if pin in nodes]
    text = (f"In {netlist}, {pin}{joined} " + ", ".join(parts)
            + (f". At the top level {pin} reaches {', '.join(reached)}" if reached else ""))
    if not any(leaf.kind in ("capacitor", "diode") for leaf in leaves):
        text += (". The pad holds no capacitor or diode element, because the kit's sky130_fd_io.spice carries no "
                 "parasitics, so the measured figure is device capacitance alone")
    return text + "."


def compare(library_path: Path, cell: str, corner_name: str, kit: str = corners.DEFAULT_KIT,
            kit_file: Path | None = None, build: Path = Path("build")) -> Comparison:
    kit_path = kit_liberty(cell, corner_name, kit, kit_file)
    written_library = _read(library_path, "written library")
    written_cell = _cell(written_library, cell)
    if written_cell is None:
        raise CompareError(f"{library_path}: no cell {cell}")
    comparison = Comparison(cell, corner_name, library_path, kit_path, ships_liberty=ships_liberty(cell, kit))
    if not comparison.ships_liberty:
        comparison.findings.append(Finding(f"the kit ships no Liberty of {cell}", [
            f"the kit's sky130_fd_io/lib folder holds no {cell} file at any corner"
            + (f", so {kit_path} was read in its place" if kit_path else ", so the pad is not judged")]))
    if kit_path is None:
        return comparison

    kit_library = _read(kit_path, "kit Liberty")
    comparison.units = check_headers(written_library, kit_library, library_path, kit_path, corner_name)
    kit_cell = _cell(kit_library, cell)
    if kit_cell is None:
        comparison.kit_has_tables = False
        comparison.findings.append(Finding("cell missing from the kit file", [f"{kit_path} holds no cell {cell}"]))
        return comparison

    # prepare the netlist when a pin capacitance needs its cause
    netlist = build / "netlist" / f"{cell}.sp"

    def cause(pin: str) -> str:
        nonlocal netlist
        if not netlist.is_file():
            from ampel.characterise import prepare_netlist
            netlist = prepare_netlist(cell, kit, build)
            print(f"wrote {netlist}")
        return pin_loads(netlist, cell, pin)

    written = (written_library, written_cell, library_path)
    reference = (kit_library, kit_cell, kit_path)
    kit_arcs = pair_tables(comparison, written, reference)
    compare_leakage(comparison, written, reference)
    compare_capacitance(comparison, written, reference, cause)
    compare_functions(comparison, written, reference)
    kit_notes(comparison, reference, kit_arcs)

    # list the points left out, per table
    left_out = Counter((point.table, point.note) for point in comparison.points if not point.counted)
    comparison.findings.append(Finding("written points not counted", [
        f"{table}: {count} points, {note}" for (table, note), count in left_out.items()]))
    return comparison


def summary(points: list[Point]) -> tuple[int, float | None, Point | None]:
    kept = [point for point in points if point.counted]
    if not kept:
        return 0, None, None
    worst = max(kept, key=lambda point: abs(point.error))
    return len(kept), median_error(point.error for point in kept), worst


def write_outputs(comparison: Comparison, folder: Path, command: str) -> tuple[Path, str, int]:
    from ampel.compare_plots import histogram

    folder.mkdir(parents=True, exist_ok=True)
    stem = f"{comparison.cell}_{comparison.corner}"
    verdict, status = comparison.verdict()
    lines = [command, f"library  {comparison.library}", f"kit      {comparison.kit or '(none)'}", ""]

    # tabulate the quantities and draw their histograms
    rows, places = [("quantity", "count", "median", "worst")], [None]
    for quantity, title in TITLES.items():
        points = [point for point in comparison.points if point.quantity == quantity]
        count, median, worst = summary(points)
        image = folder / f"{stem}_{quantity.replace(' ', '_')}.png"
        if not count:
            image.unlink(missing_ok=True)
            rows.append((title, "0", "-", "-"))
            places.append("no paired point, no histogram")
            continue
        histogram([100 * point.error for point in points if point.counted], 100 * median, image,
                  f"{comparison.cell} {comparison.corner}: {title}", 100 * BOUND if quantity in GATED else None)
        rows.append((title, str(count), percent(median), percent(worst.error, True)))
        place = comparison.place(worst)
        places.append(f"worst at {worst.table}{', ' + place if place else ''}; {image}")
    widths = [max(len(row[column]) for row in rows) for column in range(4)]
    for row, place in zip(rows, places):
        lines.append("  ".join(text.rjust(width) if column else text.ljust(width)
                               for column, (text, width) in enumerate(zip(row, widths))))
        if place:
            lines.append(f"    {place}")
    lines += ["", f"tables paired: {comparison.paired} of {comparison.written_tables} written, of "
                  f"{comparison.kit_tables} in the kit"]

    # list the findings by name
    lines += ["", "findings"]
    for finding in comparison.findings:
        if finding.lines:
            lines.append(f"  {finding.name} ({len(finding.lines)})")
            lines += [f"    {line}" for line in finding.lines]
    if not any(finding.lines for finding in comparison.findings):
        lines.append("  none")
    lines += ["", f"compare kit {comparison.cell} {comparison.corner}: {verdict}"]
    report = folder / f"{stem}.txt"
    report.write_text("\n".join(lines) + "\n")

    # write every compared figure
    with (folder / f"{stem}_points.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["quantity", "table", "slew", "load", "written", "kit", "error", "counted", "note"])
        for point in comparison.points:
            writer.writerow([point.quantity, point.table] + ["" if value is None else f"{value:.9g}" for value in
                            (point.slew, point.load, point.written, point.kit, point.error)]
                            + [int(point.counted), point.note])
    return report, "\n".join(lines), status


def main(args) -> int:
    command = (f"ampel compare kit {args.library} --cell {args.cell} --corner {args.corner}"
               + (f" --kit {args.kit_file}" if args.kit_file else "") + (f" -o {args.output}" if args.output else ""))
    try:
        comparison = compare(args.library, args.cell, args.corner, args.kit, args.kit_file, args.build)
    except (access.AccessError, ExpressionError) as error:
        raise CompareError(f"{args.library} against the kit: {error}") from None
    report, text, status = write_outputs(comparison, args.output or args.build / "compare", command)
    print(text)
    print(f"wrote {report}")
    return status
