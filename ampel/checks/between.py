"""Tables between their grid points against direct runs"""

from __future__ import annotations

from pathlib import Path

from ampel.bench.render import Bench, edge_decks
from ampel.bench.runner import DeckError, run_all
from ampel.characterise import _points, netlist_path
from ampel.checks import CheckError, as_characterised, report
from ampel.checks.raw import raw_static_powers
from ampel.kit.corners import corner as corner_named
from ampel.kit.header import kit_header
from ampel.liberty import access
from ampel.liberty.reader import read_library
from ampel.liberty.table import Table
from ampel.liberty.tree import unquote
from ampel.pad import load_pad
from ampel.spec import limits

# the specification's bounds on points that the tables never saw
TIME_SHARE = 0.05
TIME_FLOOR_PS = 2.0
ENERGY_SHARE = 0.05
KINDS = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew", "fall_transition": "slew"}


def middles(index: list[float]) -> list[float]:
    return [(low + high) / 2 for low, high in zip(index, index[1:])]


def between_points(slews: list[float], loads: list[float]) -> list[tuple[float, float, str]]:
    """The middle of every slew interval at the least and greatest load, and of every load interval at the
    least and greatest slew."""
    found = []
    for slew in middles(slews):
        for load in (loads[0], loads[-1]):
            found.append((slew, load, "slew interval"))
    for load in middles(loads):
        for slew in (slews[0], slews[-1]):
            found.append((slew, load, "load interval"))
    return list(dict.fromkeys(found))


def within(found: float, stated: float, kind: str, time_unit_ps: float) -> bool:
    if kind == "energy":
        return abs(found - stated) <= ENERGY_SHARE * abs(stated)
    return abs(found - stated) <= max(TIME_SHARE * abs(stated), TIME_FLOOR_PS / time_unit_ps)


def arc_tables(cell, library, arc, pin: str) -> dict[str, Table] | None:
    """The timing and energy tables of one output of an arc, by kind; None where the library has no such arc."""
    templates = access.templates(library)
    when = arc_when = None
    found = {}
    try:
        group_pin = access.pin(cell, pin, library)
    except access.AccessError:
        return None
    for timing in access.timings(group_pin):
        if unquote(timing.attribute("related_pin") or "") == arc.related:
            when = unquote(timing.attribute("when") or "")
            if arc_when is None or when == arc_when:
                arc_when = when
                for kind in KINDS:
                    if timing.group(kind) is not None:
                        found[kind] = Table(timing.group(kind), templates)
    for power in access.internal_powers(group_pin):
        if unquote(power.attribute("related_pin") or "") == arc.related and \
                unquote(power.attribute("when") or "") == arc_when:
            for kind in ("rise_power", "fall_power"):
                found[kind] = Table(power.group(kind), templates)
    return found or None


def check(cell: str, corner_name: str, kit: str, build: Path, library_path: Path,
          pairs: list[str] | None = None) -> list[str]:
    if not library_path.exists():
        raise CheckError(f"{library_path} does not exist")
    source = library_path.read_text()
    pad = as_characterised(load_pad(cell), source)
    library = read_library(library_path)
    cell_group = access.cell(library, cell)
    header = kit_header(corner_name, kit)
    bench = Bench(pad, corner_named(corner_name), netlist_path(cell, build), header, kit)
    time_unit_ps = header.time_unit_s / 1e-12
    floor = limits()["bounds"]["energy_window_j"]
    statics = {key: dict(power=power) for key, power in raw_static_powers(pad, corner_name, kit, build).items()}
    lines = []

    chosen = [arc for arc in pad.arcs if pairs is None or f"{arc.related}-{arc.pin}" in pairs]
    if pairs and not chosen:
        raise CheckError(f"the pad file has no arc {', '.join(pairs)}")
    for arc in chosen:
        own = arc_tables(cell_group, library, arc, arc.pin)
        if own is None:
            lines.append(f"not run: {arc.related} to {arc.pin}: the library has no such arc")
            continue
        slews = [float(v) for v in own["cell_rise"].index_1]
        loads = [float(v) for v in own["cell_rise"].index_2]
        pin_group = access.pin(cell_group, arc.pin, library)
        rise_cap = float(pin_group.attribute("rise_capacitance") or 0.0)
        fall_cap = float(pin_group.attribute("fall_capacitance") or 0.0)

        # the also outputs' loads sit at the same grid positions as the arc's own
        indices = {name: [float(v) for v in arc_tables(cell_group, library, arc, name)["cell_rise"].index_2]
                   for name in arc.also}
        targets = between_points(slews, loads)
        points = [(slew, load, {name: point_load(indices, name, loads, load) for name in indices})
                  for slew, load, _ in targets]
        title = f"check between, {arc.related} to {arc.pin} {pad.when(arc.levels, list(arc.levels))}"
        decks = edge_decks(bench, arc.related, arc.pin, arc.levels, [], [], arc.window_ns, title, also=arc.also,
                           output_capacitance=(rise_cap, fall_cap), windows=arc.windows, points=points)
        try:
            results = run_all(decks, pad.peak_memory_mb, build, label="check between")
        except DeckError as error:
            raise CheckError(str(error)) from None
        simulated = _points(pad, bench, arc, results, statics, (rise_cap, fall_cap), header, floor)

        # the receiver's energy comes out of the driver's as the library's own lookup gives it
        receiver = None
        if arc.receiver is not None:
            source_arc = pad.arcs[arc.receiver]
            tables = arc_tables(cell_group, library, source_arc, source_arc.pin)
            if tables is None or "rise_power" not in tables:
                raise CheckError(f"{arc.related} to {arc.pin} takes out a receiver energy that the library lacks")
            receiver = {kind: tables[kind] for kind in ("rise_power", "fall_power")}

        for name in [arc.pin, *arc.also]:
            tables = own if name == arc.pin else arc_tables(cell_group, library, arc, name)
            sense_rise = simulated[0][f"{name}:dir_r"] == "rise"
            edges = {"cell_rise": "r" if sense_rise else "f", "rise_transition": "r" if sense_rise else "f",
                     "cell_fall": "f" if sense_rise else "r", "fall_transition": "f" if sense_rise else "r"}
            kinds = list(KINDS) + (["rise_power", "fall_power"] if name == arc.pin and "rise_power" in tables else [])
            for kind in kinds:
                worst, failed = None, []
                for (slew, load, where), point in zip(targets, simulated):
                    index_load = load if name == arc.pin else point_load(indices, name, loads, load)
                    stated = tables[kind].lookup(slew, index_load)
                    if kind in KINDS:
                        found = point[f"{name}:{KINDS[kind]}_{edges[kind]}"]
                        judged = "time"
                    else:
                        edge = edges["cell_rise" if kind == "rise_power" else "cell_fall"]
                        found = point[f"power_{edge}"]
                        if receiver:
                            found -= receiver[kind].lookup(point[f"{name}:slew_{edge}"], 0.0)
                        judged = "energy"
                    error = (found - stated) / abs(stated) if stated else float("inf")
                    if worst is None or abs(error) > abs(worst[0]):
                        worst = (error, slew, index_load, found, stated)
                    if not within(found, stated, judged, time_unit_ps):
                        failed.append(f"{where} at slew {slew:g}, load {index_load:g}: table {stated:.5g}, "
                                      f"ngspice {found:.5g} ({error:+.2%})")
                error, slew, index_load, found, stated = worst
                bound = "5 %" if judged == "energy" else f"5 % or {TIME_FLOOR_PS:g} ps"
                lines.append(f"{'FAIL' if failed else 'pass'} {arc.related} to {name} {kind}: {len(targets)} points "
                             f"between the grid's, worst {error:+.2%} at slew {slew:g}, load {index_load:g} (table "
                             f"{stated:.5g}, ngspice {found:.5g}; bound {bound})")
                lines += [f"FAIL   {line}" for line in failed]
    if not lines:
        raise CheckError(f"no arc of {cell} to check")
    return lines


def point_load(indices: dict, name: str, loads: list[float], load: float) -> float:
    """The load index of an also output at the arc output's load, on the grid or at an interval's middle."""
    index = indices[name]
    if load in loads:
        return index[loads.index(load)]
    position = min(range(len(loads) - 1), key=lambda j: abs((loads[j] + loads[j + 1]) / 2 - load))
    return (index[position] + index[position + 1]) / 2


def main(args) -> int:
    if args.library is None:
        raise SystemExit("check between needs --library, the Liberty file that holds the arcs")
    pairs = args.pairs or None
    return report("between", args, lambda: check(args.cell, args.corner, args.kit, args.build, args.library, pairs))
