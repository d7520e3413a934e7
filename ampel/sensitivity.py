"""One-pin sensitivity of static power"""

from __future__ import annotations

import json
from dataclasses import replace
from pathlib import Path

from ampel.bench.render import Bench, static_decks
from ampel.bench.runner import run_all
from ampel.characterise import netlist_path
from ampel.kit.corners import corner as corner_named
from ampel.kit.header import kit_header
from ampel.logic import evaluate
from ampel.measure.static import check_steady, static_power
from ampel.pad import Pad, PadError, load_pad
from ampel.spec import leakage_bound


def starts(pad: Pad) -> list[tuple[str, dict[str, int]]]:
    """Each named class's representative, or the base state of a pad whose classes come from its sweep."""
    if pad.leakage:
        return [(entry.name, pad.representative(entry)) for entry in pad.leakage]
    return [("base", pad.full_levels({}))]


def flips(pad: Pad, start: dict[str, int]) -> list[tuple[str, dict[str, int]]]:
    """The start with one logic input changed, where that stays legal and in a mode the library carries.

    A driven pad pin follows the state, so changing OUT where the pad drives
    PAD moves PAD with it.
    """
    found = []
    fixed = {name for mode in pad.modes for name in mode.levels}
    for name in pad.logic_inputs:
        if name in fixed or (pad.pins[name].get("is_pad") and pad.is_driven(start)):
            continue
        levels = dict(start, **{name: 1 - start[name]})
        try:
            levels = pad.settled(levels)
        except PadError:
            continue
        if pad.is_legal(levels) and evaluate(pad.claimed, levels):
            found.append((name, levels))
    return found


def held_variant(pad: Pad, pin: str, level: int) -> Pad:
    """The pad with an open or analog pin held at a rail of its domain (VDDIO and VSSIO for an open pin).

    A pin that the pad file holds at a bias (VINREF) leaves its bias for the rail.
    """
    pins = dict(pad.pins)
    if pin in pad.open:
        pins[pin] = dict(direction="inout", power="VDDIO", ground="VSSIO", analog=True)
    elif not pad.pins.get(pin, {}).get("analog") or pad.pins[pin]["direction"] == "output":
        raise PadError(f"{pin} is neither open nor an analog input of {pad.cell}")
    else:
        pins[pin] = {key: value for key, value in pad.pins[pin].items() if key != "volts"}
    base = dict(pad.base, **{pin: level})
    return replace(pad, pins=pins, open=[name for name in pad.open if name != pin], base=base)


def state_pins(pad: Pad) -> list[str]:
    """Open pins and analog pins that a source can hold."""
    return [name for name in pad.open] + [name for name, info in pad.pins.items()
                                           if info.get("analog") and info["direction"] != "output"
                                           and name not in pad.logic_inputs]


def _powers(pad: Pad, bench: Bench, states: list[dict[str, int]], build: Path, label: str) -> dict[tuple, float]:
    results = run_all(static_decks(bench, states, label), pad.peak_memory_mb, build, label=label)
    found = {}
    for result in results:
        for levels, values in zip(result.deck.points, result.values):
            volts = bench.held_volts(levels)
            check_steady(values, list(volts), f"{label}, state {pad.when(levels)}")
            found[tuple(sorted(levels.items()))] = static_power(values, volts)
    return found


def sensitivity(cell: str, corner_name: str, kit: str, build: Path) -> dict:
    pad = load_pad(cell)
    bound = leakage_bound(cell)
    corner, header = corner_named(corner_name), kit_header(corner_name, kit)
    netlist = netlist_path(cell, build)

    # logic inputs, one at a time from each start
    states, rows = [], []
    for name, start in starts(pad):
        states.append(start)
        for pin, levels in flips(pad, start):
            states.append(levels)
            rows.append((name, start, pin, levels))
    unique = list({tuple(sorted(levels.items())): levels for levels in states}.values())
    powers = _powers(pad, Bench(pad, corner, netlist, header, kit), unique, build, f"{cell} sensitivity")
    whens = {entry.name: entry.when for entry in pad.leakage}
    logic = []
    for name, start, pin, levels in rows:
        before, after = powers[tuple(sorted(start.items()))], powers[tuple(sorted(levels.items()))]
        same = evaluate(whens[name], levels) if name in whens else None
        logic.append(dict(start=name, pin=pin, level=levels[pin], start_w=before, power_w=after,
                          change_w=after - before, past_bound=abs(after - before) > bound, same_class=same))

    # open and analog pins held at each rail in the base state
    held = []
    base = pad.full_levels({})
    reference = powers.get(tuple(sorted(base.items())))
    if reference is None:
        reference = _powers(pad, Bench(pad, corner, netlist, header, kit), [base], build, f"{cell} base state")[
            tuple(sorted(base.items()))]
    for pin in state_pins(pad):
        for level in (0, 1):
            variant = held_variant(pad, pin, level)
            levels = variant.full_levels({})
            found = _powers(variant, Bench(variant, corner, netlist, header, kit), [levels], build,
                            f"{cell} {pin} held at {level}")[tuple(sorted(levels.items()))]
            held.append(dict(pin=pin, level=level, power_w=found, change_w=found - reference,
                             past_bound=abs(found - reference) > bound))
    return dict(cell=cell, corner=corner_name, bound_w=bound, base_w=reference, logic=logic, held=held)


def main(args) -> int:
    result = sensitivity(args.cell, args.corner, args.kit, args.build)
    path = args.build / "sensitivity" / f"{args.cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1))
    bound = result["bound_w"]
    print(f"sensitivity of {args.cell} at {args.corner}, bound {bound:.3g} W")
    for row in result["logic"]:
        where = "" if row["same_class"] is None else (" same class" if row["same_class"] else " leaves its class")
        print(f"{'PAST' if row['past_bound'] else 'within'} {row['start']}: {row['pin']}={row['level']} "
              f"{row['power_w']:.6g} W ({row['change_w']:+.3g} W){where}")
    print(f"base state {result['base_w']:.6g} W")
    for row in result["held"]:
        print(f"{'PAST' if row['past_bound'] else 'within'} {row['pin']} held at {row['level']}: "
              f"{row['power_w']:.6g} W ({row['change_w']:+.3g} W)")
    print(f"wrote {path}")
    return 0
