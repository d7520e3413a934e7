"""Every simulated state against its written leakage class"""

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


def owner(levels: dict[str, int], whens: list[str]) -> str:
    """The one written class whose `when` holds in a state."""
    found = [when for when in whens if evaluate(when, levels)]
    if len(found) != 1:
        raise CheckError(f"{len(found)} written classes hold in {levels}, not one")
    return found[0]


def agree(a: float, b: float, bound_w: float) -> bool:
    """Within the class's absolute bound."""
    return abs(a - b) <= bound_w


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


def check(cell: str, corner_name: str, kit: str, build: Path, bound_w: float) -> list[str]:
    header = kit_header(corner_name, kit)
    library = build / "cells" / corner_name / f"{cell}.lib"
    if not library.exists():
        raise CheckError(f"{library} does not exist")
    source = library.read_text()
    pad = as_characterised(load_pad(cell), source)
    bench = Bench(pad, corner_named(corner_name), build / "netlist" / f"{cell}.sp", header, kit)
    written = written_classes(libtext.cell_body(source, cell), header.leakage_power_unit_w)

    # run the sweep's own decks: the raw cache answers where the library's run simulated them
    sweep = pad.static_states()
    try:
        results = run_all(static_decks(bench, sweep, "function and static sweep"), pad.peak_memory_mb, build,
                          label="check static")
    except DeckError as error:
        raise CheckError(str(error)) from None
    simulated = by_state(pad.logic_inputs, results)

    # every claimed state within its class's bound of the written value
    lines, unclaimed, worst = [], 0, {}
    for levels in sweep:
        values = simulated.get(tuple(levels[name] for name in pad.logic_inputs))
        if values is None:
            raise CheckError(f"no values for {pad.when(levels, pad.logic_inputs)} in the sweep's decks")
        when = owner(levels, list(written))
        if not evaluate(pad.claimed, levels):
            unclaimed += 1
            continue
        total = sum(v * -values[f"i_{net(p).lower()}"] for p, v in bench.held_volts(levels).items())
        stated = sum(written[when].values())
        if not agree(total, stated, bound_w):
            lines.append(f"FAIL {pad.when(levels, pad.logic_inputs)}: simulated {total:.9g} W, written {stated:.9g} W "
                         f"for \"{when}\" ({total - stated:+.3g} W, bound {bound_w:.3g} W)")
        if when not in worst or abs(total - stated) > abs(worst[when][0]):
            worst[when] = (total - stated, levels, worst.get(when, (0, 0, 0))[2] + 1)
        else:
            worst[when] = (worst[when][0], worst[when][1], worst[when][2] + 1)
    for when, (error, levels, count) in worst.items():
        lines.append(f"{'pass' if abs(error) <= bound_w else 'FAIL'} class \"{when}\": {count} simulated states, "
                     f"worst {error:+.3g} W at {pad.when(levels, pad.logic_inputs)} (bound {bound_w:.3g} W)")
    if unclaimed:
        lines.append(f"note {unclaimed} simulated states lie outside the modes the library carries "
                     f"({pad.claimed}); no accuracy is claimed for them")
    if not worst:
        raise CheckError("no simulated state of the modes the library carries")
    return lines


def main(args) -> int:
    from ampel.spec import leakage_bound
    return report("static", args, lambda: check(args.cell, args.corner, args.kit, args.build,
                                                 leakage_bound(args.cell)))
