"""Re-simulation of every written leakage class"""

from __future__ import annotations

from pathlib import Path

from ampel.bench.render import Bench, static_decks
from ampel.bench.runner import DeckError, run_all
from ampel.checks import CheckError, as_characterised, libtext, report
from ampel.kit.corners import corner as corner_named
from ampel.kit.header import kit_header
from ampel.logic import evaluate
from ampel.pad import load_pad
from ampel.pad import net

CLASS_FRACTION = 0.05


def written_classes(text: str, unit_w: float) -> dict[str, dict[str, float]]:
    """Written leakage by `when`, then by pg pin, in W."""
    written: dict[str, dict[str, float]] = {}
    for _, body in libtext.groups(text, "leakage_power"):
        when, pg, value = (libtext.attribute(body, key) for key in ("when", "related_pg_pin", "value"))
        if None in (when, pg, value):
            raise CheckError(f"leakage_power group lacks when, related_pg_pin or value: {body.strip()[:80]}")
        try:
            written.setdefault(when, {})[pg] = float(value) * unit_w
        except ValueError:
            raise CheckError(f"leakage_power value {value!r} is not a number") from None
    if not written:
        raise CheckError("the library has no leakage_power group")
    return written


def ends(when: str, states: list[dict[str, int]]) -> list[dict[str, int]]:
    """First and last swept state that a `when` names."""
    members = [levels for levels in states if evaluate(when, levels)]
    if not members:
        raise CheckError(f"no legal state satisfies \"{when}\"")
    return [members[0]] if len(members) == 1 else [members[0], members[-1]]


def agree(a: float, b: float, floor_w: float) -> bool:
    return abs(a - b) <= max(CLASS_FRACTION * min(abs(a), abs(b)), floor_w)


def by_state(inputs: list[str], results) -> dict[tuple, dict[str, float]]:
    """Values of each simulated state by its input levels.

    A static deck holds only states that hold the same pins, so the decks do
    not keep the order of the states they were given.
    """
    found = {}
    for result in results:
        if len(result.deck.points) != len(result.values):
            raise CheckError(f"deck {result.deck.title}: {len(result.values)} points of values for "
                             f"{len(result.deck.points)} states")
        for levels, values in zip(result.deck.points, result.values):
            found[tuple(levels[name] for name in inputs)] = values
    return found


def check(cell: str, corner_name: str, kit: str, build: Path, floor_w: float) -> list[str]:
    header = kit_header(corner_name, kit)
    library = build / "cells" / corner_name / f"{cell}.lib"
    if not library.exists():
        raise CheckError(f"{library} does not exist")
    source = library.read_text()
    pad = as_characterised(load_pad(cell), source)
    bench = Bench(pad, corner_named(corner_name), build / "netlist" / f"{cell}.sp", header, kit)
    written = written_classes(libtext.cell_body(source, cell), header.leakage_power_unit_w)

    # re-simulate the first and last state of each class
    sweep = pad.static_states()
    chosen = [(when, levels) for when in written for levels in ends(when, sweep)]
    decks = static_decks(bench, [levels for _, levels in chosen], "check static")
    try:
        results = run_all(decks, pad.peak_memory_mb, build, label="check static")
    except DeckError as error:
        raise CheckError(str(error)) from None
    simulated = by_state(pad.logic_inputs, results)

    lines = []
    for when, levels in chosen:
        values = simulated.get(tuple(levels[name] for name in pad.logic_inputs))
        if values is None:
            raise CheckError(f"no values for {pad.when(levels, pad.logic_inputs)} in the decks of check static")
        total = sum(v * -values[f"i_{net(p).lower()}"] for p, v in bench.held_volts(levels).items())
        stated = sum(written[when].values())
        ok = agree(total, stated, floor_w)
        lines.append(f"{'pass' if ok else 'FAIL'} {pad.when(levels, pad.logic_inputs)}: simulated {total:.6g} W, "
                     f"written {stated:.6g} W for \"{when}\"")
    return lines


def main(args) -> int:
    from ampel.spec import limits
    return report("static", args, lambda: check(args.cell, args.corner, args.kit, args.build,
                                                 limits()["bounds"]["leakage_w"]))
