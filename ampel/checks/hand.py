"""Hand calculations against written and raw figures"""

from __future__ import annotations

import re
from pathlib import Path

from ampel.bench.render import Bench, edge_decks
from ampel.bench.runner import cache_read, deck_key
from ampel.checks import CheckError, report, libtext
from ampel.checks.sta_leakage import run_sta
from ampel.kit.corners import corner as corner_named, kit_path
from ampel.kit.header import kit_header
from ampel.kit.netlist import read_subcircuits
from ampel.logic import evaluate
from ampel.pad import load_pad

WEAK_PULLUP = "sky130_fd_io__com_xres_weak_pu"
PULLUP_BOUND = 0.15
CHARGE_BOUND = 0.05


def poly_sheet_resistance(kit: str) -> float:
    """rp1 of the typical resistor corner, ohm per square."""
    path = kit_path(kit) / "libs.tech" / "combined" / "rescap" / "res_typical__cap_typical.spice"
    found = re.search(r"\brp1\s*=\s*([0-9.eE+-]+)", path.read_text())
    if not found:
        raise CheckError(f"{path}: no rp1")
    return float(found.group(1))


def weak_pullup_squares(netlist: Path) -> float:
    """Squares of poly in the weak pull-up's resistor chain."""
    subcircuit = read_subcircuits(netlist).get(WEAK_PULLUP)
    if subcircuit is None:
        raise CheckError(f"{netlist}: no {WEAK_PULLUP}")
    squares = 0.0
    for statement in subcircuit.statements():
        if "sky130_fd_pr__res_generic_po" in statement:
            width = float(re.search(r"\bW=([0-9.]+)", statement).group(1))
            length = float(re.search(r"\bL=([0-9.]+)", statement).group(1))
            squares += length / width
    if squares == 0:
        raise CheckError(f"{WEAK_PULLUP} has no poly resistor")
    return squares


def check(cell: str, corner_name: str, kit: str, build: Path) -> list[str]:
    pad = load_pad(cell)
    corner = corner_named(corner_name)
    header = kit_header(corner_name, kit)
    netlist = build / "netlist" / f"{cell}.sp"
    bench = Bench(pad, corner, netlist, header, kit)
    library = build / "cells" / corner_name / f"{cell}.lib"
    if not library.exists():
        raise CheckError(f"{library} does not exist")
    text = libtext.cell_body(library.read_text(), cell)
    lines = []

    # pull-up state against VDDIO^2 / R of the weak resistor
    resistance = poly_sheet_resistance(kit) * weak_pullup_squares(netlist)
    vddio = corner.supply_voltages()["VDDIO"]
    hand = vddio ** 2 / resistance
    state = next(s for s in pad.states if s.name == "pullup_on")
    levels = pad.full_levels(state.levels)
    written = sum(float(libtext.attribute(body, "value")) for _, body in libtext.groups(text, "leakage_power")
                  if evaluate(libtext.attribute(body, "when"), levels)) * header.leakage_power_unit_w
    duties = {name: levels[name] for name in pad.logic_inputs}
    seen = run_sta(library, cell, pad.logic_inputs, {"pull-up": duties},
                   build / "checks" / corner_name / cell / "hand")["pull-up"]
    for source, figure in (("written", written), ("OpenSTA", seen)):
        error = (figure - hand) / hand
        ok = abs(error) <= PULLUP_BOUND
        lines.append(f"{'pass' if ok else 'FAIL'} pull-up state, {source}: {figure * 1e3:.4g} mW, V^2/R = "
                     f"{vddio:g}^2 / {resistance:.0f} ohm = {hand * 1e3:.4g} mW ({error:+.1%}, bound {PULLUP_BOUND:.0%})")

    # VSSD charge of a falling XRES_H_N edge against C V
    arc = pad.arcs[0]
    low, high = arc.loads[0], arc.loads[-1]
    decks = edge_decks(bench, arc.related, arc.pin, arc.levels, arc.slews[:1], [low, high], arc.window_ns, "hand O1")
    charges = {}
    for deck in decks:
        values = cache_read(deck_key(deck), build / "cache")
        if values is None:
            from ampel.bench.runner import run_all
            values = run_all([deck], pad.peak_memory_mb, build, label="hand O1")[0].values
        for meta, point in zip(deck.points, values):
            quiet = (meta["end_f"] - meta["tail"]) * 1e-9
            last = max(k for k in range(7) if point[f"tw{k}_f"] <= quiet)
            charges[meta["load"]] = point[f"q{last}_vssd_f"]
    supply = corner.supply_voltages()[pad.pins[arc.pin]["power"]]
    delta = charges[high] - charges[low]
    expected = (high - low) * header.capacitance_unit_f * supply
    error = (delta - expected) / expected
    ok = abs(error) <= CHARGE_BOUND
    lines.append(f"{'pass' if ok else 'FAIL'} falling {arc.pin} charge through VSSD: {delta * 1e12:.4g} pC "
                 f"between {low:g} and {high:g} pF, C V = {expected * 1e12:.4g} pC ({error:+.1%}, bound {CHARGE_BOUND:.0%})")
    return lines


def main(args) -> int:
    return report("hand", args, lambda: check(args.cell, args.corner, args.kit, args.build))
