"""Arc delays in every side state that a `when` leaves free"""

from __future__ import annotations

import itertools
from pathlib import Path

from ampel.bench.render import Bench, edge_decks
from ampel.bench.runner import DeckError, run_all
from ampel.checks import CheckError, report
from ampel.kit.corners import corner as corner_named
from ampel.kit.header import kit_header
from ampel.liberty import access
from ampel.liberty.reader import read_library
from ampel.liberty.table import Table
from ampel.liberty.tree import unquote
from ampel.measure import MeasureError
from ampel.measure.timing import delay_and_slew
from ampel.pad import load_pad

RELATIVE = 0.05
ABSOLUTE_S = 2e-12


def side_states(pad, arc) -> list[dict[str, int]]:
    """Legal levels of the logic inputs that the arc's `when` leaves free, the arc's own levels applied."""
    free = [name for name in pad.logic_inputs if name not in arc.levels and name != arc.related]
    states = []
    for bits in itertools.product((0, 1), repeat=len(free)):
        levels = {**dict(zip(free, bits)), **arc.levels}
        if pad.is_legal(pad.full_levels({**levels, arc.related: 0})):
            states.append(levels)
    return states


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


def check(cell: str, corner_name: str, kit: str, build: Path, related: str, library_path: Path) -> list[str]:
    pad = load_pad(cell)
    header = kit_header(corner_name, kit)
    bench = Bench(pad, corner_named(corner_name), build / "netlist" / f"{cell}.sp", header, kit)
    if not library_path.exists():
        raise CheckError(f"{library_path} does not exist")
    library = read_library(library_path)
    arcs = [arc for arc in pad.arcs if arc.related == related]
    if not arcs:
        raise CheckError(f"the pad file has no arc from {related}")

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
        results = run_all([plan[-1] for plan in plans], pad.peak_memory_mb, build, label="check side-states")
    except DeckError as error:
        raise CheckError(str(error)) from None

    lines = []
    for (arc, when, tables, slew, load, levels, deck), result in zip(plans, results):
        values = result.values[0]
        state = pad.when(levels, [name for name in pad.logic_inputs if name in levels])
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
    return lines


def main(args) -> int:
    return report("side-states", args, lambda: check(args.cell, args.corner, args.kit, args.build, args.related,
                                                      args.library))
