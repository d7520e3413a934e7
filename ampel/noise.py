"""Noise floor between reltol 1e-3 and 1e-4"""

from __future__ import annotations

from pathlib import Path

from ampel.characterise import characterise


def noise(cell: str, corner_name: str, kit: str, build: Path) -> dict:
    """Largest spread of static power and of input-pin energies between the two tolerances."""
    fine = characterise(cell, corner_name, kit, build, reltol=dict(reltol="1e-4", static_reltol="1e-4"),
                        parts=("inputs",), tag=".noise-fine")
    coarse = characterise(cell, corner_name, kit, build, reltol=dict(reltol="1e-3", static_reltol="1e-3"),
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
    return dict(leakage=max(leakage, key=lambda x: x[0]), energy=max(energy, key=lambda x: x[0]),
                energy_near_zero=min(energy, key=lambda x: abs(x[1])))


def main(args) -> int:
    result = noise(args.cell, args.corner, args.kit, args.build)
    spread, value, levels = result["leakage"]
    print(f"noise: static power spread {spread:.3g} W at a state of {value:.4g} W")
    spread, value, name = result["energy"]
    print(f"noise: input energy spread {spread:.3g} J at {name} ({value:.4g} J)")
    spread, value, name = result["energy_near_zero"]
    print(f"noise: input energy nearest zero {value:.4g} J at {name}, spread {spread:.3g} J")
    return 0
