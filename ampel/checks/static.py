"""Re-simulation of every written leakage state"""

from __future__ import annotations

import re
from pathlib import Path

from ampel.bench.render import Bench, static_decks
from ampel.bench.runner import DeckError, run_all
from ampel.checks import CheckError, libtext, report
from ampel.kit.corners import corner as corner_named
from ampel.kit.header import kit_header
from ampel.pad import load_pad

RELATIVE = 0.01


def when_levels(when: str, pins: list[str]) -> dict[str, int]:
    """Levels of a `when` that is a product of pin literals."""
    levels = {}
    for literal in (part.strip() for part in when.split("&")):
        name = literal[1:].strip() if literal.startswith("!") else literal
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_\[\]]*", name) or name not in pins:
            raise CheckError(f"when \"{when}\": {literal!r} is not a pin literal of the cell")
        if name in levels:
            raise CheckError(f"when \"{when}\" names {name} twice")
        levels[name] = 0 if literal.startswith("!") else 1
    return levels


def check(cell: str, corner_name: str, kit: str, build: Path, floor_w: float) -> list[str]:
    pad = load_pad(cell)
    header = kit_header(corner_name, kit)
    bench = Bench(pad, corner_named(corner_name), build / "netlist" / f"{cell}.sp", header, kit)
    library = build / "cells" / corner_name / f"{cell}.lib"
    if not library.exists():
        raise CheckError(f"{library} does not exist")
    text = libtext.cell_body(library.read_text(), cell)

    # written groups by state
    written: dict[str, dict[str, float]] = {}
    for _, body in libtext.groups(text, "leakage_power"):
        when, pg, value = (libtext.attribute(body, key) for key in ("when", "related_pg_pin", "value"))
        if None in (when, pg, value):
            raise CheckError(f"leakage_power group lacks when, related_pg_pin or value: {body.strip()[:80]}")
        written.setdefault(when, {})[pg] = float(value) * header.leakage_power_unit_w
    if not written:
        raise CheckError("the library has no leakage_power group")

    # re-simulate each named state
    held = pad.held_pins()
    states = {when: pad.full_levels(when_levels(when, held)) for when in written}
    decks = static_decks(bench, list(states.values()), "check static")
    try:
        results = run_all(decks, pad.peak_memory_mb, build, label="check static")
    except DeckError as error:
        raise CheckError(str(error)) from None
    simulated = [values for result in results for values in result.values]

    lines = []
    for (when, levels), values in zip(states.items(), simulated):
        volts = bench.held_volts(levels)
        total = sum(v * -values[f"i_{p.lower()}"] for p, v in volts.items())
        stated = sum(written[when].values())
        ok = abs(total - stated) <= max(RELATIVE * abs(total), floor_w)
        lines.append(f"{'pass' if ok else 'FAIL'} {when}: simulated {total:.6g} W, written {stated:.6g} W")
    return lines


def main(args) -> int:
    from ampel.spec import limits
    return report("static", args, lambda: check(args.cell, args.corner, args.kit, args.build,
                                                 limits()["bounds"]["leakage_w"]))
