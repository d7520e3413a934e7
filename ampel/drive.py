"""Drive-mode table by simulation"""

from __future__ import annotations

import json
from dataclasses import replace
from pathlib import Path

from ampel.bench.render import Bench, static_decks
from ampel.bench.runner import BUILD, run_all
from ampel.kit.corners import corner as corner_named
from ampel.kit.header import kit_header
from ampel.measure.function import level
from ampel.pad import Pad, PadError, load_pad, net

DM_PINS = ("DM[2]", "DM[1]", "DM[0]")

# PAD current of a side driving against a held PAD: strong drivers give tens of
# mA, the 5 kOhm pulls about 0.66 mA, a side that is off a few nA
STRONG_A = 5e-3
RESISTIVE_A = (0.2e-3, 2e-3)
OFF_A = 1e-6


def strength(current: float) -> str:
    """Name of a side's drive from the current it delivers into the opposite rail."""
    if current >= STRONG_A:
        return "strong"
    if RESISTIVE_A[0] <= current <= RESISTIVE_A[1]:
        return "resistive"
    if abs(current) <= OFF_A:
        return "off"
    return f"unclassified ({current:.3g} A)"


def drive_states(pad: Pad) -> list[dict[str, int]]:
    """Each DM code with the output enabled, OUT and PAD at both levels, PAD held."""
    states = []
    for code in range(8):
        for out in (0, 1):
            for pad_level in (0, 1):
                levels = dict(zip(DM_PINS, ((code >> 2) & 1, (code >> 1) & 1, code & 1)))
                levels.update({"OE_N": 0, "INP_DIS": 0, "OUT": out, "PAD": pad_level})
                states.append(pad.full_levels(levels))
    return states


def classify(pad: Pad, bench: Bench, states: list[dict[str, int]], values: list[dict[str, float]]) -> list[dict]:
    """One row per DM code: strength of the high and low side, and whether IN follows PAD."""
    found = {}
    for levels, point in zip(states, values):
        code = "".join(str(levels[name]) for name in DM_PINS)
        found.setdefault(code, {})[(levels["OUT"], levels["PAD"])] = point
    rows = []
    key = f"i_{net('PAD').lower()}"
    for code, points in sorted(found.items()):
        source = points[(1, 0)][key]
        sink = -points[(0, 1)][key]
        high_in = level(points[(1, 1)]["v_in"], bench.pin_high("IN"), f"DM {code}, PAD high")
        low_in = level(points[(0, 0)]["v_in"], bench.pin_high("IN"), f"DM {code}, PAD low")
        rows.append(dict(code=code, high=strength(source), low=strength(sink), source_a=source, sink_a=sink,
                         input=bool(high_in and not low_in)))
    return rows


def compare(pad_path: Path, rows: list[dict]) -> list[str]:
    """Rows of the pad file's drive_mode table that the simulation contradicts."""
    import tomllib
    stated = {entry["code"]: entry for entry in tomllib.loads(Path(pad_path).read_text()).get("drive_mode", [])}
    if not stated:
        return ["the pad file has no drive_mode table"]
    faults = []
    for row in rows:
        entry = stated.get(row["code"])
        if entry is None:
            faults.append(f"DM {row['code']}: not in the pad file")
            continue
        for key in ("high", "low", "input"):
            if entry.get(key) != row[key]:
                faults.append(f"DM {row['code']}: {key} is {row[key]!r} by simulation, {entry.get(key)!r} in the "
                              f"pad file")
    return faults


def main(args) -> int:
    pad = load_pad(args.cell)
    if not all(name in pad.pins for name in DM_PINS + ("OE_N", "OUT", "PAD", "IN")):
        raise PadError(f"{pad.cell} has no DM[2:0], OE_N, OUT, PAD and IN to tabulate")
    corner = corner_named(args.corner)
    header = kit_header(args.corner, args.kit)
    from ampel.characterise import prepare_netlist
    netlist = prepare_netlist(pad.cell, args.kit, args.build)
    held = replace(pad, driven="0")
    bench = Bench(held, corner, netlist, header, args.kit)
    states = drive_states(held)
    decks = static_decks(bench, states, "drive modes")
    results = run_all(decks, pad.peak_memory_mb, args.build, label=f"{pad.cell} drive modes")
    values = [point for result in results for point in result.values]
    ordered = [levels for result in results for levels in result.deck.points]
    rows = classify(held, bench, ordered, values)
    path = args.build / "results" / args.corner / f"{pad.cell}.drive.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(rows, indent=1))
    print(f"{'DM':4} {'high side':12} {'low side':12} {'source A':>10} {'sink A':>10} input buffer")
    for row in rows:
        print(f"{row['code']:4} {row['high']:12} {row['low']:12} {row['source_a']:10.3g} {row['sink_a']:10.3g} "
              f"{'on' if row['input'] else 'off'}")
    faults = compare(pad.path, rows)
    for fault in faults:
        print(f"FAIL {fault}")
    print(f"wrote {path}")
    return 1 if faults else 0
