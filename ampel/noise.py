"""Noise floor between reltol 1e-3 and 1e-4"""

from __future__ import annotations

from pathlib import Path

from ampel.bench.render import Bench, static_decks
from ampel.bench.runner import run_all
from ampel.characterise import characterise, netlist_path
from ampel.kit.corners import corner as corner_named
from ampel.kit.header import kit_header
from ampel.measure.static import static_power
from ampel.pad import load_pad

FINE, COARSE = "1e-4", "1e-3"


def static_spread(cell: str, corner_name: str, kit: str, build: Path, states: list[dict[str, int]]) -> list[tuple]:
    """(spread, power at the fine tolerance, levels) of each state's static power."""
    pad = load_pad(cell)
    found = {}
    for reltol in (FINE, COARSE):
        bench = Bench(pad, corner_named(corner_name), netlist_path(cell, build), kit_header(corner_name, kit), kit,
                      static_reltol=reltol)
        results = run_all(static_decks(bench, states, f"noise floor at reltol {reltol}"), pad.peak_memory_mb, build,
                          label=f"{cell} noise {reltol}")
        for result in results:
            for levels, values in zip(result.deck.points, result.values):
                key = tuple(levels[name] for name in pad.logic_inputs)
                found.setdefault(key, {})[reltol] = (static_power(values, bench.held_volts(levels)), levels)
    return [(abs(pair[FINE][0] - pair[COARSE][0]), pair[FINE][0], pair[FINE][1]) for pair in found.values()]


def noise(cell: str, corner_name: str, kit: str, build: Path) -> dict:
    """Largest spread of static power, and of input-pin energies where the pad has input pin tables.

    A pad whose leakage classes are named in its pad file is measured at each
    class's representative; any other pad over its whole sweep, with its
    input pins.
    """
    pad = load_pad(cell)
    if pad.leakage:
        states = [pad.representative(entry) for entry in pad.leakage]
        spreads = static_spread(cell, corner_name, kit, build, states)
        return dict(leakage=max(spreads, key=lambda x: x[0]), states=len(spreads), spreads=spreads)

    fine = characterise(cell, corner_name, kit, build, reltol=dict(reltol=FINE, static_reltol=FINE),
                        parts=("inputs",), tag=".noise-fine")
    coarse = characterise(cell, corner_name, kit, build, reltol=dict(reltol=COARSE, static_reltol=COARSE),
                          parts=("inputs",), tag=".noise-coarse")

    # static power of every swept state
    leakage = []
    for a, b in zip(fine["statics"], coarse["statics"]):
        if a["levels"] != b["levels"]:
            raise ValueError("the two sweeps hold different states")
        leakage.append((abs(a["power_w"] - b["power_w"]), a["power_w"], a["levels"]))

    # written energy of every input-pin edge
    energy = []
    for a, b in zip(fine["inputs"], coarse["inputs"]):
        for pa, pb in zip(a["points"], b["points"]):
            for edge in ("r", "f"):
                ea, eb = pa[f"edge_{edge}"]["written"], pb[f"edge_{edge}"]["written"]
                energy.append((abs(ea - eb), ea, f"{a['pin']} {edge} slew {pa['slew']:g}"))
    return dict(leakage=max(leakage, key=lambda x: x[0]), states=len(leakage),
                energy=max(energy, key=lambda x: x[0]), energy_near_zero=min(energy, key=lambda x: abs(x[1])))


def main(args) -> int:
    result = noise(args.cell, args.corner, args.kit, args.build)
    pad = load_pad(args.cell)
    for spread, value, levels in result.get("spreads", []):
        print(f"noise: {value:.6g} W at reltol {FINE}, spread {spread:.3g} W: {pad.when(levels)}")
    spread, value, levels = result["leakage"]
    print(f"noise: static power spread {spread:.3g} W over {result['states']} states, largest at a state of "
          f"{value:.4g} W")
    if "energy" in result:
        spread, value, name = result["energy"]
        print(f"noise: input energy spread {spread:.3g} J at {name} ({value:.4g} J)")
        spread, value, name = result["energy_near_zero"]
        print(f"noise: input energy nearest zero {value:.4g} J at {name}, spread {spread:.3g} J")
    return 0
