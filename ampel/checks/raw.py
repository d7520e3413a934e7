"""Second computation of energy and static power from raw charges"""

from __future__ import annotations

import re
from pathlib import Path

from ampel.bench.render import Bench, edge_decks, static_decks
from ampel.bench.runner import DeckError, cache_read, deck_key, run_all
from ampel.checks import CheckError, as_characterised, report
from ampel.checks import libtext
from ampel.kit.corners import corner as corner_named
from ampel.kit.header import kit_header
from ampel.logic import evaluate
from ampel.pad import load_pad
from ampel.spec import limits
from ampel.pad import net

RELATIVE = 1e-4

# state whose class is recomputed, and the input whose falling edge enters it
RECOMPUTED = {"sky130_fd_io__top_xres4v2": ("pullup_on", "DISABLE_PULLUP_H"),
              "sky130_fd_io__top_gpiov2": ("pull_down", None)}


def _raw(deck, build: Path) -> list[dict[str, float]]:
    key = deck_key(deck)
    values = cache_read(key, build / "cache")
    if values is None:
        raise CheckError(f"no raw measurements for deck {key[:12]} ({deck.title}); build the library first")
    return values


def raw_static_ports(pad, corner_name: str, kit: str, build: Path) -> dict[tuple, dict[str, float]]:
    """Each held port's static power in every swept state, by the state's logic input levels, from the raw cache."""
    bench = Bench(pad, corner_named(corner_name), build / "netlist" / f"{pad.cell}.sp", kit_header(corner_name, kit),
                  kit)
    decks = static_decks(bench, pad.static_states(), "function and static sweep")
    return _ports(bench, [(deck, _raw(deck, build)) for deck in decks])


def simulated_static_ports(pad, corner_name: str, kit: str, build: Path, combos: list[dict[str, int]],
                           label: str) -> dict[tuple, dict[str, float]]:
    """Each held port's static power in the given states, from static decks run for them alone."""
    bench = Bench(pad, corner_named(corner_name), build / "netlist" / f"{pad.cell}.sp", kit_header(corner_name, kit),
                  kit)
    decks = static_decks(bench, combos, label)
    try:
        results = run_all(decks, pad.peak_memory_mb, build, label=label)
    except DeckError as error:
        raise CheckError(str(error)) from None
    return _ports(bench, [(result.deck, result.values) for result in results])


def _ports(bench, runs) -> dict[tuple, dict[str, float]]:
    pad = bench.pad
    ports = {}
    for deck, rows in runs:
        for levels, values in zip(deck.points, rows):
            key = tuple(levels[name] for name in pad.logic_inputs)
            ports[key] = {port: v * -values[f"i_{net(port).lower()}"] for port, v in bench.held_volts(levels).items()}
    return ports


def raw_static_powers(pad, corner_name: str, kit: str, build: Path) -> dict[tuple, float]:
    """Static power of every swept state, by its logic input levels, from the raw cache."""
    return {key: sum(ports.values()) for key, ports in raw_static_ports(pad, corner_name, kit, build).items()}


def _close(a: float, b: float, floor: float) -> bool:
    return abs(a - b) <= max(RELATIVE * max(abs(a), abs(b)), floor)


def check(cell: str, corner_name: str, kit: str, build: Path) -> list[str]:
    library = build / "cells" / corner_name / f"{cell}.lib"
    corner = corner_named(corner_name)
    header = kit_header(corner_name, kit)
    if not library.exists():
        raise CheckError(f"{library} does not exist")
    source = library.read_text()
    whole = load_pad(cell)
    pad = as_characterised(whole, source)
    bench = Bench(pad, corner, build / "netlist" / f"{cell}.sp", header, kit)
    text = libtext.cell_body(source, cell)
    energy_unit = header.capacitance_unit_f * header.voltage_unit_v ** 2
    lines = []

    if pad.cell not in RECOMPUTED:
        raise CheckError(f"no state of {pad.cell} to recompute; RECOMPUTED in {__name__} names none")
    state_name, edge = RECOMPUTED[pad.cell]

    # pull state's class: the mean of its members' raw static power
    state = next((s for s in pad.states if s.name == state_name), None)
    if state is None:
        raise CheckError(f"{pad.path} has no state {state_name}")
    levels = pad.full_levels(state.levels)
    ports = raw_static_ports(pad, corner_name, kit, build)
    powers = {key: sum(shares.values()) for key, shares in ports.items()}
    static = powers.get(tuple(levels[name] for name in pad.logic_inputs))
    if static is None:
        raise CheckError(f"state {state_name} is not in the static sweep")
    groups = [(libtext.attribute(body, "when"), float(libtext.attribute(body, "value")))
              for _, body in libtext.groups(text, "leakage_power")]
    whens = sorted({when for when, _ in groups if evaluate(when, levels)})
    if len(whens) != 1:
        raise CheckError(f"state {state_name} falls under {len(whens)} written classes, not one")
    inside = {key: power for key, power in powers.items() if evaluate(whens[0], dict(zip(pad.logic_inputs, key)))}
    claimed = [power for key, power in inside.items() if evaluate(pad.claimed, dict(zip(pad.logic_inputs, key)))]
    members = claimed or list(inside.values())
    mean = sum(members) / len(members)
    written_static = sum(value for when, value in groups if when == whens[0]) * header.leakage_power_unit_w
    ok = _close(mean, written_static, 1e-15)
    lines.append(f"{'pass' if ok else 'FAIL'} static {state_name}: raw mean of its class's {len(members)} states "
                 f"{mean:.6g} W (the state {static:.6g} W), written {written_static:.6g} W")

    # say why a library without an edge deck stops here
    if not pad.arcs and not pad.input_power:
        reason = (f"the CI sample takes none of the pad file's {len(whole.arcs)} arcs and {len(whole.input_power)} "
                  f"input pin tables" if pad is not whole else "the pad file has no arc and no input pin table")
        lines.append(f"not run: energy of an edge into {state_name}, as the library's run of {pad.cell} has no edge "
                     f"deck: {reason}")
        return lines
    if edge is None:
        lines.append(f"not run: energy of an edge into {state_name}, as RECOMPUTED in {__name__} names no edge "
                     f"for it")
        return lines

    # energy of the edge that enters the state
    entry = next((e for e in pad.input_power if e.pin == edge), None)
    if entry is None:
        raise CheckError(f"{pad.path} has no input_power table for {edge}")
    deck = edge_decks(bench, entry.pin, None, entry.levels, entry.slews, [], entry.window_ns,
                      f"{entry.pin} internal power")[0]
    values, meta = _raw(deck, build)[0], deck.points[0]
    after = pad.full_levels(entry.levels) | {edge: 0}
    if after != levels:
        raise CheckError(f"the falling {edge} edge does not enter state {state_name}")
    volts = bench.held_volts(after, exclude=(edge,))
    start = meta["start_f"] * 1e-9
    quiet = (meta["end_f"] - meta["tail"]) * 1e-9
    pin = libtext.pin_body(text, edge)

    # supplies and held ports only; the switching input's own source is not the pad's
    floor = limits()["bounds"]["energy_window_j"]
    energies = []
    for k in range(7):
        end = values[f"tw{k}_f"]
        if end > quiet:
            break
        delivered = sum(v * -values[f"q{k}_{net(p).lower()}_f"] for p, v in volts.items())
        energies.append(delivered - static * (end - start))

    # first window whose next step and estimated tail stay within the bound
    chosen = None
    for k in range(len(energies) - 1):
        bound = max(0.005 * abs(energies[k]), floor)
        step = energies[k + 1] - energies[k]
        tail = 0.0
        if k + 2 < len(energies):
            following = abs(energies[k + 2] - energies[k + 1])
            ratio = following / abs(step) if step else (0.0 if following == 0 else 2.0)
            tail = abs(step) / (1 - ratio) if ratio < 1 else float("inf")
        if abs(step) <= bound and tail <= bound:
            chosen = energies[k]
            break
    if chosen is None:
        raise CheckError("the raw energies never settle within 0.5 %")
    tables = [body for _, body in libtext.groups(pin, "fall_power")]
    if not tables:
        lines.append(f"FAIL energy {edge} fall at slew {meta['slew']:g}: raw {chosen:.6g} J, "
                     f"written none (the library left the table out)")
        return lines
    written_energy = libtext.values(tables[0])[0][0] * energy_unit
    ok_energy = _close(chosen, written_energy, 1e-19)
    lines.append(f"{'pass' if ok_energy else 'FAIL'} energy {edge} fall at slew {meta['slew']:g}: "
                 f"raw {chosen:.6g} J, written {written_energy:.6g} J")
    return lines


def main(args) -> int:
    return report("raw", args, lambda: check(args.cell, args.corner, args.kit, args.build))
