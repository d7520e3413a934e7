"""Arc delays and input pin energies in every side state that a `when` leaves free"""

from __future__ import annotations

import itertools
from pathlib import Path
from types import SimpleNamespace

from ampel.bench.render import Bench, edge_decks
from ampel.bench.runner import DeckError, run_all
from ampel.checks import CheckError, mark_listed, pending_keys, report
from ampel.kit.corners import corner as corner_named
from ampel.kit.header import kit_header
from ampel.liberty import access
from ampel.liberty.reader import read_library
from ampel.liberty.table import Table
from ampel.liberty.tree import unquote
from ampel.measure import MeasureError
from ampel.measure.timing import delay_and_slew
from ampel.pad import load_pad
from ampel.spec import limits

RELATIVE = 0.05
ABSOLUTE_S = 2e-12
# the specification's energy bound on points that the tables never saw
ENERGY_SHARE = 0.05


FAILED_DECK = "the deck failed in ngspice"


def side_states(pad, arc, related: str | None = None) -> list[dict[str, int]]:
    """Legal levels of the logic inputs that the `when` of `arc` (an arc or an input pin entry) leaves free,
    its own levels applied; both levels of the switching pin must be legal."""
    related = related or arc.related
    free = [name for name in pad.logic_inputs if name not in arc.levels and name != related]
    states = []
    for bits in itertools.product((0, 1), repeat=len(free)):
        levels = {**dict(zip(free, bits)), **arc.levels}
        if all(pad.is_legal(pad.full_levels({**levels, related: level})) for level in (0, 1)):
            states.append(levels)
    return states


def written_input_energies(library, cell_name: str, pin: str) -> list[tuple[access.When | None, dict[str, Table]]]:
    """Each internal_power group of an input pin with no related_pin: its `when` and its two tables."""
    cell = access.cell(library, cell_name)
    templates = access.templates(library)
    found = []
    for power in access.internal_powers(access.pin(cell, pin, library)):
        if power.attribute("related_pin") is not None:
            continue
        tables = {kind: Table(power.group(kind), templates) for kind in ("rise_power", "fall_power")}
        found.append((access.when(power, cell, library), tables))
    return found


def holding(groups: list, levels: dict[str, int], pin: str) -> list[dict[str, Table]]:
    """The tables of the groups whose `when` holds in a state; a group without `when` holds in every state."""
    return [tables for condition, tables in groups
            if condition is None or condition.evaluate({**levels, pin: 0})]


def energy_within(simulated: float, written: float, floor: float) -> bool:
    return abs(simulated - written) <= max(ENERGY_SHARE * abs(simulated), floor)


def written_delays(library, cell_name: str, pin: str, related: str, when: str) -> dict[str, Table]:
    cell = access.cell(library, cell_name)
    templates = access.templates(library)
    for timing in access.timings(access.pin(cell, pin)):
        condition = timing.attribute("when")
        if unquote(timing.attribute("related_pin") or "") == related and unquote(condition or "") == when:
            return {kind: Table(timing.group(kind), templates) for kind in ("cell_rise", "cell_fall")}
    raise CheckError(f"{library_name(library)} has no {related} to {pin} arc with when \"{when}\"")


def library_name(library) -> str:
    return unquote(library.args[0]) if library.args else "library"


def entry_for(entries: list, levels: dict[str, int]):
    """The pad file's entry of a pin whose levels hold in a state, else the one with the longest window."""
    for entry in entries:
        if all(levels.get(name) == level for name, level in entry.levels.items()):
            return entry
    return max(entries, key=lambda entry: entry.window_ns)


def check_inputs(pad, bench, header, library, related: str, build: Path, corner_name: str, kit: str) -> list[str]:
    """`related`'s own energy at its first slew in every legal state of the other logic inputs, against the written
    table whose `when` holds there; where none holds OpenSTA charges nothing, so the energy must be within the
    floor of zero."""
    from ampel.characterise import _input_power
    from ampel.checks.raw import raw_static_powers

    groups = written_input_energies(library, pad.cell, related)
    entries = [e for e in pad.input_power if e.pin == related]
    if not groups or not entries:
        raise CheckError(f"no internal_power table of {related} in the library or no entry in the pad file")
    plans = []
    for levels in side_states(pad, SimpleNamespace(levels={}), related):
        entry = entry_for(entries, pad.full_levels(levels))
        title = f"side state {related} internal power {pad.when(levels, list(levels))}"
        deck, = edge_decks(bench, related, None, levels, [entry.slews[0]], [], entry.window_ns, title)
        plans.append((levels, entry, deck))
    try:
        results = run_all([deck for _, _, deck in plans], pad.peak_memory_mb, build, label="check side-states",
                          keep_going=True)
        statics = {key: dict(power=power) for key, power in raw_static_powers(pad, corner_name, kit, build).items()}
    except DeckError as error:
        raise CheckError(str(error)) from None
    floor_j = limits()["bounds"]["energy_window_j"]
    energy_unit = header.capacitance_unit_f * header.voltage_unit_v ** 2
    lines = []
    for (levels, entry, deck), result in zip(plans, results):
        slew = entry.slews[0]
        state = pad.when(levels, [name for name in pad.logic_inputs if name in levels])
        try:
            found = _input_power(pad, bench, SimpleNamespace(pin=related, levels=levels, slews=[slew],
                                                             window_ns=entry.window_ns),
                                 [result], statics, header, floor_j)
        except MeasureError as error:
            lines.append(f"FAIL {related} internal power at {state}: {error}")
            continue
        tables = holding(groups, pad.full_levels(levels), related)
        for kind in ("rise_power", "fall_power"):
            simulated = found[kind][0] * energy_unit
            if len(tables) > 1:
                lines.append(f"FAIL {related} {kind} at {state}: simulated {simulated * 1e12:.4f} pJ, "
                             f"{len(tables)} written tables hold there (slew {slew:g})")
                continue
            written = tables[0][kind].lookup(slew) * energy_unit if tables else 0.0
            ok = energy_within(simulated, written, floor_j)
            lines.append(f"{'pass' if ok else 'FAIL'} {related} {kind} at {state}: simulated "
                         f"{simulated * 1e12:.4f} pJ, written {written * 1e12:.4f} pJ"
                         f"{'' if tables else ' (no table holds)'} (slew {slew:g})")
    return lines


def check(cell: str, corner_name: str, kit: str, build: Path, related: str, library_path: Path,
          arcs_only: bool = False) -> list[str]:
    pad = load_pad(cell)
    header = kit_header(corner_name, kit)
    bench = Bench(pad, corner_named(corner_name), build / "netlist" / f"{cell}.sp", header, kit)
    if not library_path.exists():
        raise CheckError(f"{library_path} does not exist")
    library = read_library(library_path)
    arcs = [arc for arc in pad.arcs if arc.related == related]
    inputs = [] if arcs_only else [entry for entry in pad.input_power if entry.pin == related]
    if not arcs and not inputs:
        raise CheckError(f"the pad file has no arc from {related}" + ("" if arcs_only else " and no input pin table of it"))
    if not arcs:
        return check_inputs(pad, bench, header, library, related, build, corner_name, kit)

    # first slew and middle load of each arc, in every free side state
    plans = []
    for arc in arcs:
        when = pad.when(arc.levels, list(arc.levels))
        tables = written_delays(library, cell, arc.pin, related, when)
        slew, load = arc.slews[0], arc.loads[len(arc.loads) // 2]
        for levels in side_states(pad, arc):
            title = f"side state {related} to {arc.pin} {pad.when(levels, list(levels))}"
            for deck in edge_decks(bench, related, arc.pin, levels, [slew], [load], arc.window_ns, title):
                plans.append((arc, when, tables, slew, load, levels, deck))
    try:
        results = run_all([plan[-1] for plan in plans], pad.peak_memory_mb, build, label="check side-states",
                          keep_going=True)
    except DeckError as error:
        raise CheckError(str(error)) from None

    lines = []
    for (arc, when, tables, slew, load, levels, deck), result in zip(plans, results):
        state = pad.when(levels, [name for name in pad.logic_inputs if name in levels])
        if result.error:
            lines.append(f"FAIL {related} to {arc.pin} at {state}: {FAILED_DECK} (slew {slew:g}, load {load:g}): "
                         f"{result.error}")
            continue
        values = result.values[0]
        for edge in ("r", "f"):
            try:
                direction, delay, _ = delay_and_slew(values, edge, header.slew_derate, bench.pin_high(arc.pin))
            except MeasureError as error:
                lines.append(f"FAIL {related} {edge} at {state}: {error}")
                continue
            written = tables[f"cell_{direction}"].lookup(slew, load) * header.time_unit_s
            ok = abs(delay - written) <= max(RELATIVE * abs(written), ABSOLUTE_S)
            lines.append(f"{'pass' if ok else 'FAIL'} {related} {'rise' if edge == 'r' else 'fall'} to {arc.pin} "
                         f"{direction} at {state}: simulated {delay * 1e9:.4f} ns, written {written * 1e9:.4f} ns "
                         f"(slew {slew:g}, load {load:g})")
    if inputs:
        lines += check_inputs(pad, bench, header, library, related, build, corner_name, kit)
    return lines


def listed(lines: list[str], cell: str, related: str, pending: Path) -> list[str]:
    """An input pin state with no table, or whose energy never settles, stays in as a listed miss where the
    pending list names the pin's states; a table that holds and misses stays a failure."""
    key = f"ampel:input-states/{cell}/{related}"
    unmeasured = ("(no table holds)", "did not settle")
    return mark_listed(lines, lambda line: key if line.startswith(f"FAIL {related} ")
                       and any(mark in line for mark in unmeasured) else None, pending_keys(pending))


def main(args) -> int:
    return report("side-states", args, lambda: listed(check(args.cell, args.corner, args.kit, args.build,
                                                            args.related, args.library, args.arcs_only),
                                                      args.cell, args.related, args.pending))
