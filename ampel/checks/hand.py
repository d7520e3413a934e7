"""Hand calculations against written and raw figures"""

from __future__ import annotations

import re
from pathlib import Path

from ampel.bench.render import Bench, capacitance_decks
from ampel.bench.runner import DeckError, run_all
from ampel.characterise import arc_decks, capacitance_of
from ampel.checks import CheckError, as_characterised, libtext, report
from ampel.checks.sta_leakage import run_sta
from ampel.kit.corners import corner as corner_named, kit_path
from ampel.kit.header import kit_header
from ampel.kit.netlist import read_subcircuits, subcircuit_ports
from ampel.logic import evaluate
from ampel.pad import load_pad, net

PULL_BOUND = 0.15
METAL_OHM = 0.01
CHARGE_BOUND = 0.05


def poly_sheet_resistance(kit: str) -> float:
    """rp1 of the typical resistor corner, ohm per square."""
    path = kit_path(kit) / "libs.tech" / "combined" / "rescap" / "res_typical__cap_typical.spice"
    found = re.search(r"\brp1\s*=\s*([0-9.eE+-]+)", path.read_text())
    if not found:
        raise CheckError(f"{path}: no rp1")
    return float(found.group(1))


def poly_width_loss(kit: str) -> float:
    """Drawn less electrical poly width in um at tt: 4 sw_polycd - poly_dw, as the kit's r_tot takes it."""
    models = kit_path(kit) / "libs.tech" / "combined" / "continuous"
    found = re.search(r"\bpoly_dw\s*=\s*(-?[0-9.]+(?:[eE][+-]?[0-9]+)?)u\b", (models / "models_resistors.spice").read_text())
    if not found:
        raise CheckError(f"{models / 'models_resistors.spice'}: no poly_dw")
    polycd = re.search(r"\bsw_polycd\s*=\s*\{\s*([0-9.]+(?:[eE][+-]?[0-9]+)?)", (models / "parameters_fet_tt.spice").read_text())
    if not polycd:
        raise CheckError(f"{models / 'parameters_fet_tt.spice'}: no sw_polycd")
    return 4 * float(polycd.group(1)) * 1e6 - float(found.group(1))


def _elements(subcircuits: dict, name: str, nodes: list[str], prefix: str, sheet: float,
              loss: float = 0.0) -> list[tuple]:
    """Resistors of a subcircuit, instances expanded, as (node, node, ohm); metal is a short."""
    subcircuit = subcircuits.get(name)
    if subcircuit is None:
        raise CheckError(f"no subcircuit {name} in the netlist")
    ports = subcircuit_ports(subcircuit)
    mapping = dict(zip(ports, nodes))
    local = lambda node: mapping.get(node, f"{prefix}{node}")
    found = []
    for statement in subcircuit.statements():
        tokens = statement.split()
        if not tokens or not tokens[0][0] in "XxRr" or tokens[0].startswith("."):
            continue
        model = next((t for t in tokens[1:] if t.startswith("sky130_")), None)
        if model and model.startswith("sky130_fd_pr__res_generic_po"):
            width = float(re.search(r"\bW=([0-9.]+)", statement, re.I).group(1))
            length = float(re.search(r"\bL=([0-9.]+)", statement, re.I).group(1))
            if width <= loss:
                raise CheckError(f"{name}: {tokens[0]} is {width:g} um wide, no wider than the {loss:g} um the kit takes off")
            found.append((local(tokens[1]), local(tokens[2]), sheet * length / (width - loss)))
        elif model and model.startswith("sky130_fd_pr__res_generic_m"):
            found.append((local(tokens[1]), local(tokens[2]), METAL_OHM))
        elif model and model in subcircuits:
            pins = [t for t in tokens[1:] if t != model and "=" not in t]
            found += _elements(subcircuits, model, [local(pin) for pin in pins], f"{prefix}{tokens[0]}.", sheet, loss)
    return found


def resistance(netlist: Path, names: list[str], sheet: float, loss: float = 0.0) -> float:
    """Series resistance of subcircuits between their first two ports, by nodal analysis."""
    import numpy

    subcircuits = read_subcircuits(netlist)
    total = 0.0
    for name in names:
        subcircuit = subcircuits.get(name)
        if subcircuit is None:
            raise CheckError(f"{netlist}: no {name}")
        ports = subcircuit_ports(subcircuit)
        elements = _elements(subcircuits, name, ports, "", sheet, loss)
        nodes = sorted({node for a, b, _ in elements for node in (a, b)})
        if ports[0] not in nodes or ports[1] not in nodes:
            raise CheckError(f"{name}: no resistor reaches {ports[0]} and {ports[1]}")
        index = {node: position for position, node in enumerate(nodes)}
        conductance = numpy.zeros((len(nodes), len(nodes)))
        for a, b, ohm in elements:
            i, j = index[a], index[b]
            conductance[i, i] += 1 / ohm
            conductance[j, j] += 1 / ohm
            conductance[i, j] -= 1 / ohm
            conductance[j, i] -= 1 / ohm

        # ground the second port, drive 1 A into the first
        keep = [position for position, node in enumerate(nodes) if node != ports[1]]
        current = numpy.zeros(len(keep))
        current[keep.index(index[ports[0]])] = 1.0
        reduced = conductance[numpy.ix_(keep, keep)]
        solution, *_ = numpy.linalg.lstsq(reduced, current, rcond=None)
        total += float(solution[keep.index(index[ports[0]])])
    return total


def check(cell: str, corner_name: str, kit: str, build: Path, library: Path | None = None) -> list[str]:
    pad = load_pad(cell)
    corner = corner_named(corner_name)
    header = kit_header(corner_name, kit)
    netlist = build / "netlist" / f"{cell}.sp"
    bench = Bench(pad, corner, netlist, header, kit)
    library = library or build / "cells" / corner_name / f"{cell}.lib"
    if not library.exists():
        raise CheckError(f"{library} does not exist")
    text = libtext.cell_body(library.read_text(), cell)
    lines = []

    # pull states against VDDIO^2 / R of the kit's resistors
    if not pad.pulls:
        raise CheckError(f"{pad.path}: no [[pull]] state to compare with V^2/R")
    vddio = corner.supply_voltages()["VDDIO"]
    for pull in pad.pulls:
        ohm = resistance(netlist, pull["resistors"], poly_sheet_resistance(kit), poly_width_loss(kit))
        hand = vddio ** 2 / ohm
        names = [pull["state"]] + ([pull["relieved"]] if "relieved" in pull else [])
        written, seen = {}, {}
        for name in names:
            state = next((s for s in pad.states if s.name == name), None)
            if state is None:
                raise CheckError(f"{pad.path}: pull state {name} is not a [[state]]")
            levels = pad.full_levels(state.levels)
            written[name] = sum(float(libtext.attribute(body, "value"))
                                for _, body in libtext.groups(text, "leakage_power")
                                if evaluate(libtext.attribute(body, "when"), levels)) * header.leakage_power_unit_w
            duties = {pin: levels[pin] for pin in pad.logic_inputs}
            seen[name] = run_sta(library, cell, pad.logic_inputs, {name: duties},
                                 build / "checks" / corner_name / cell / "hand",
                                 instance_pins=tuple(pin for pin in pad.logic_inputs if pin in pad.outputs))[name]
        for source, figures in (("written", written), ("OpenSTA", seen)):
            figure = figures[pull["state"]]
            error = (figure - hand) / hand
            ok = abs(error) <= PULL_BOUND
            lines.append(f"{'pass' if ok else 'FAIL'} {pull['state']} state, {source}: {figure * 1e3:.4g} mW, "
                         f"V^2/R = {vddio:g}^2 / {ohm:.0f} ohm = {hand * 1e3:.4g} mW ({error:+.1%}, "
                         f"bound {PULL_BOUND:.0%})")

            # the same state with the pulled pin at the pull's own rail: no voltage across the resistor
            if "relieved" in pull:
                relieved = figures[pull["relieved"]]
                error = (figure - relieved - hand) / hand
                ok = abs(error) <= PULL_BOUND and abs(relieved) < (1 - PULL_BOUND) * hand
                lines.append(f"{'pass' if ok else 'FAIL'} {pull['state']} less {pull['relieved']}, {source}: "
                             f"{figure * 1e3:.4g} mW - {relieved * 1e9:.4g} nW against V^2/R = {hand * 1e3:.4g} mW "
                             f"({error:+.1%}, bound {PULL_BOUND:.0%})")
    if not pad.charge_arc:
        return lines

    # ground charge of a falling output edge against C V, from the arc's own decks at its least slew
    pad = as_characterised(pad, library.read_text())
    bench = Bench(pad, corner, netlist, header, kit)
    arc = next((a for a in pad.arcs if (a.related, a.pin) == pad.charge_arc), None)
    if arc is None:
        raise CheckError(f"the library's run of {cell} has no {pad.charge_arc[0]} to {pad.charge_arc[1]} arc")
    try:
        capacitance = capacitance_of(run_all(capacitance_decks(bench, pad.capacitance, "pin capacitance"),
                                             pad.peak_memory_mb, build, label="hand O1"), header)
        loads, _, decks = arc_decks(bench, arc, capacitance)
        results = run_all(decks, pad.peak_memory_mb, build, label="hand O1")
    except DeckError as error:
        raise CheckError(str(error)) from None
    low, high = loads[0], loads[-1]
    ground = pad.pins[arc.pin]["ground"]
    charges = {}
    for result in results:
        for meta, point in zip(result.deck.points, result.values):
            if meta["slew"] != arc.slews[0] or meta["load"] not in (low, high) or \
                    any(meta["also_loads"][name] != values[0] for name, values in arc.also.items()):
                continue
            quiet = (meta["end_f"] - meta["tail"]) * 1e-9
            last = max(k for k in range(meta["windows"]) if point[f"tw{k}_f"] <= quiet)
            charges[meta["load"]] = point[f"q{last}_{net(ground).lower()}_f"]
    if set(charges) != {low, high}:
        raise CheckError(f"the arc's decks hold no point at slew {arc.slews[0]:g} and loads {low:g}, {high:g}")
    supply = corner.supply_voltages()[pad.pins[arc.pin]["power"]]
    delta = charges[high] - charges[low]
    expected = (high - low) * header.capacitance_unit_f * supply
    error = (delta - expected) / expected
    ok = abs(error) <= CHARGE_BOUND
    lines.append(f"{'pass' if ok else 'FAIL'} falling {arc.pin} charge through {ground}: {delta * 1e12:.4g} pC "
                 f"between {low:g} and {high:g} pF, C V = {expected * 1e12:.4g} pC ({error:+.1%}, bound {CHARGE_BOUND:.0%})")
    return lines


def main(args) -> int:
    return report("hand", args, lambda: check(args.cell, args.corner, args.kit, args.build, args.library))
