"""Tables between their grid points against direct runs"""

from __future__ import annotations

from dataclasses import replace
from pathlib import Path

from ampel.bench.render import Bench, edge_decks
from ampel.bench.runner import DeckError, Result, run_all
from ampel.characterise import _points, netlist_path
from ampel.checks import CheckError, as_characterised, left_out_keys, report
from ampel.checks.raw import simulated_static_ports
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
          pairs: list[str] | None = None, named: list[tuple[float, float]] | None = None) -> list[str]:
    """Every between point of each chosen arc, or only the named (slew, index load) points of its own output."""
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
    gone = left_out_keys(source)
    lines = []

    chosen = [arc for arc in pad.arcs if pairs is None or f"{arc.related}-{arc.pin}" in pairs]
    if pairs and not chosen:
        raise CheckError(f"the pad file has no arc {', '.join(pairs)}")

    # the entered states' static power, simulated here: a whole-pad library's sweep is not in a sample's cache
    entered = list({tuple(sorted(state.items())): state for state in
                    (pad.settled({**pad.full_levels(arc.levels), arc.related: level})
                     for arc in chosen for level in (1, 0))}.values())
    ports = simulated_static_ports(pad, corner_name, kit, build, entered, "check between, entered states")
    statics = {key: dict(power=sum(shares.values())) for key, shares in ports.items()}
    for arc in chosen:
        own = arc_tables(cell_group, library, arc, arc.pin)
        if own is None:
            lines.append(f"not run: {arc.related} to {arc.pin}: the library has no such arc")
            continue
        slews = [float(v) for v in own["cell_rise"].index_1]
        pin_group = access.pin(cell_group, arc.pin, library)
        rise_cap = float(pin_group.attribute("rise_capacitance") or 0.0)
        fall_cap = float(pin_group.attribute("fall_capacitance") or 0.0)
        tables = {name: own if name == arc.pin else arc_tables(cell_group, library, arc, name)
                  for name in [arc.pin, *arc.also]}
        indices = {name: [float(v) for v in found["cell_rise"].index_2] for name, found in tables.items()}

        # each output's points with every other output at its least load, as the tables were made
        least = {name: indices[name][0] for name in arc.also}
        targets = []
        for name, index in indices.items():
            if named:
                targets += [(name, slew, load, "named point", (slew, load, dict(least)))
                            for slew, load in named if name == arc.pin]
                continue
            for slew, load, where in between_points(slews, index):
                at = (slew, load, dict(least)) if name == arc.pin else \
                    (slew, indices[arc.pin][0], {**least, name: load})
                targets.append((name, slew, load, where, at))
        runs = list({(s, l, tuple(sorted(a.items()))): (s, l, a) for s, l, a in [t[4] for t in targets]}.values())
        title = f"check between, {arc.related} to {arc.pin} {pad.when(arc.levels, list(arc.levels))}"
        decks = edge_decks(bench, arc.related, arc.pin, arc.levels, [], [], arc.window_ns, title, also=arc.also,
                           output_capacitance=(rise_cap, fall_cap), windows=arc.windows, points=runs,
                           reference=True)
        try:
            results = run_all(decks, pad.peak_memory_mb, build, label="check between")
        except DeckError as error:
            raise CheckError(str(error)) from None
        # energy at the points where a written energy table is judged
        judged = {(at[0], at[1], tuple(sorted(at[2].items()))) for name, *_, at in targets
                  if "rise_power" in tables[name]}
        simulated = {}
        for result in results:
            for index, meta in enumerate(result.deck.points):
                key = (meta["slew"], meta["load"], tuple(sorted(meta.get("also_loads", {}).items())))
                one = Result(replace(result.deck, points=[meta], expected=[result.deck.expected[index]]),
                             result.key, [result.values[index]], result.cached)
                simulated[key] = _points(pad, bench, arc, [one], statics, (rise_cap, fall_cap), header, floor,
                                         energy=key in judged)[0]

        def point_at(at):
            return simulated[(at[0], at[1], tuple(sorted(at[2].items())))]

        # the receivers' energy comes out of the driver's as the library's own lookup gives it
        receivers = []
        if arc.receiver is not None:
            source_arc = pad.arcs[arc.receiver]
            for name in [source_arc.pin, *source_arc.also]:
                found = arc_tables(cell_group, library, source_arc, name)
                if (found is None or "rise_power" not in found) and \
                        f"ampel:power/{cell}/{source_arc.related}-{name}" in gone:
                    continue  # left out, what it took given back to the driver's table
                if found is None or "rise_power" not in found:
                    raise CheckError(f"{arc.related} to {arc.pin} takes out a receiver energy of {name} that the "
                                     f"library lacks")
                receivers.append({kind: found[kind] for kind in ("rise_power", "fall_power")})

        for name in tables:
            mine = [target for target in targets if target[0] == name]
            if not mine:
                continue
            sense_rise = point_at(mine[0][4])[f"{name}:dir_r"] == "rise"
            edges = {"cell_rise": "r" if sense_rise else "f", "rise_transition": "r" if sense_rise else "f",
                     "cell_fall": "f" if sense_rise else "r", "fall_transition": "f" if sense_rise else "r",
                     "rise_power": "r" if sense_rise else "f", "fall_power": "f" if sense_rise else "r"}
            kinds = list(KINDS) + (["rise_power", "fall_power"] if "rise_power" in tables[name] else [])
            key = f"ampel:power/{cell}/{arc.related}-{name}"
            if "rise_power" not in tables[name] and key in gone:
                lines.append(f"listed {arc.related} to {name} rise_power and fall_power: the library leaves them "
                             f"out by key {key}, so they are not judged")
            for kind in kinds:
                worst, failed = None, []
                judged = "energy" if kind.endswith("power") else "time"
                for _, slew, load, where, at in mine:
                    point, edge = point_at(at), edges[kind]
                    stated = tables[name][kind].lookup(slew, load)
                    if judged == "time":
                        found = point[f"{name}:{KINDS[kind]}_{edge}"]
                    elif name == arc.pin:
                        found = point[f"power_{edge}"]
                        for receiver in receivers:
                            found -= receiver[kind].lookup(point[f"{name}:slew_{edge}"], 0.0)
                    else:
                        # A further output's table holds what its load adds, so the edge's
                        # energy as OpenSTA charges it is the arc output's table at its
                        # least load plus this one; that sum is judged.
                        stated += tables[arc.pin][kind].lookup(slew, indices[arc.pin][0])
                        found = point[f"power_{edge}"]
                    error = (found - stated) / abs(stated) if stated else (0.0 if found == stated else float("inf"))
                    if worst is None or abs(error) > abs(worst[0]):
                        worst = (error, slew, load, found, stated)
                    if not within(found, stated, judged, time_unit_ps):
                        failed.append(f"{where} at slew {slew:g}, load {load:g}: table {stated:.5g}, "
                                      f"ngspice {found:.5g} ({error:+.2%})")
                error, slew, load, found, stated = worst
                bound = "5 %" if judged == "energy" else f"5 % or {TIME_FLOOR_PS:g} ps"
                if judged == "energy" and name != arc.pin:
                    bound += f", with {arc.pin}'s table at its least load"
                lines.append(f"{'FAIL' if failed else 'pass'} {arc.related} to {name} {kind}: {len(mine)} "
                             f"{'named points' if named else 'points between the grid' + chr(39) + 's'}, worst {error:+.2%} at slew {slew:g}, load {load:g} (table "
                             f"{stated:.5g}, ngspice {found:.5g}; bound {bound})")
                lines += [f"FAIL   {line}" for line in failed]
    if not lines:
        raise CheckError(f"no arc of {cell} to check")
    return lines


def main(args) -> int:
    if args.library is None:
        raise SystemExit("check between needs --library, the Liberty file that holds the arcs")
    pairs = args.pairs or None
    named = [parse_point(text) for text in args.at or []]
    if named and not pairs:
        raise SystemExit("check between --at needs --pair, the arc whose output the points index")
    return report("between", args, lambda: check(args.cell, args.corner, args.kit, args.build, args.library, pairs,
                                                 named or None))


def parse_point(text: str) -> tuple[float, float]:
    """SLEW,LOAD in the library's units."""
    try:
        slew, load = (float(part) for part in text.split(","))
    except ValueError:
        raise SystemExit(f"check between --at {text}: give SLEW,LOAD, two numbers") from None
    if slew <= 0 or load <= 0:
        raise SystemExit(f"check between --at {text}: slew and load must be positive")
    return slew, load
