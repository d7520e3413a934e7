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
SLEW_PINS = ("SLEW_CTL[1]", "SLEW_CTL[0]")

# a pad with SLEW_CTL runs every DM code at SLEW_CTL 00, then each SLEW_CTL code in DM 110
SLEW_MODE = "110"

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


def _bits(code: str) -> tuple[int, ...]:
    return tuple(int(bit) for bit in code)


def drive_codes(pad: Pad) -> list[tuple[str, str | None]]:
    """DM and SLEW_CTL codes to simulate; SLEW_CTL is None for a pad without it."""
    dm_codes = [format(code, "03b") for code in range(8)]
    if not all(name in pad.pins for name in SLEW_PINS):
        return [(code, None) for code in dm_codes]
    return [(code, "00") for code in dm_codes] + [(SLEW_MODE, slew) for slew in ("01", "10", "11")]


def drive_states(pad: Pad) -> list[dict[str, int]]:
    """Each drive code with the output enabled, OUT and PAD at both levels, PAD held."""
    states = []
    for code, slew in drive_codes(pad):
        for out in (0, 1):
            for pad_level in (0, 1):
                levels = dict(zip(DM_PINS, _bits(code)))
                if slew is not None:
                    levels.update(zip(SLEW_PINS, _bits(slew)))
                levels.update({"OE_N": 0, "INP_DIS": 0, "OUT": out, "PAD": pad_level})
                states.append(pad.full_levels(levels))
    return states


def row_key(code: str, slew: str | None) -> str:
    return code if slew is None else f"{code}/{slew}"


def classify(pad: Pad, bench: Bench, states: list[dict[str, int]], values: list[dict[str, float]]) -> list[dict]:
    """One row per drive code: strength of the high and low side, and whether IN follows PAD."""
    slewed = all(name in pad.pins for name in SLEW_PINS)
    found = {}
    for levels, point in zip(states, values):
        code = "".join(str(levels[name]) for name in DM_PINS)
        slew = "".join(str(levels[name]) for name in SLEW_PINS) if slewed else None
        found.setdefault((code, slew), {})[(levels["OUT"], levels["PAD"])] = point
    rows = []
    key = f"i_{net('PAD').lower()}"
    order = {entry: position for position, entry in enumerate(drive_codes(pad))}
    for (code, slew), points in sorted(found.items(), key=lambda item: order.get(item[0], len(order))):
        label = f"DM {code}" + (f", SLEW_CTL {slew}" if slew is not None else "")
        source = points[(1, 0)][key]
        sink = -points[(0, 1)][key]
        high_in = level(points[(1, 1)]["v_in"], bench.pin_high("IN"), f"{label}, PAD high")
        low_in = level(points[(0, 0)]["v_in"], bench.pin_high("IN"), f"{label}, PAD low")
        row = dict(code=code, high=strength(source), low=strength(sink), source_a=source, sink_a=sink,
                   input=bool(high_in and not low_in))
        if slew is not None:
            row["slew_ctl"] = slew
        rows.append(row)
    return rows


def compare(pad_path: Path, rows: list[dict]) -> list[str]:
    """Rows of the pad file's drive_mode table that the simulation contradicts."""
    import tomllib
    stated = {row_key(entry.get("code"), entry.get("slew_ctl")): entry
              for entry in tomllib.loads(Path(pad_path).read_text()).get("drive_mode", [])}
    if not stated:
        return ["the pad file has no drive_mode table"]
    faults = []
    for row in rows:
        key = row_key(row["code"], row.get("slew_ctl"))
        label = f"DM {row['code']}" + (f", SLEW_CTL {row['slew_ctl']}" if "slew_ctl" in row else "")
        entry = stated.pop(key, None)
        if entry is None:
            faults.append(f"{label}: not in the pad file")
            continue
        for name in ("high", "low", "input"):
            if entry.get(name) != row[name]:
                faults.append(f"{label}: {name} is {row[name]!r} by simulation, {entry.get(name)!r} in the "
                              f"pad file")
    for key in stated:
        faults.append(f"DM {key}: in the pad file, not simulated")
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
    print(f"{'DM':4} {'SLEW_CTL':9}{'high side':12} {'low side':12} {'source A':>10} {'sink A':>10} input buffer")
    for row in rows:
        print(f"{row['code']:4} {row.get('slew_ctl', '-'):9}{row['high']:12} {row['low']:12} {row['source_a']:10.3g} "
              f"{row['sink_a']:10.3g} {'on' if row['input'] else 'off'}")
    faults = compare(pad.path, rows)
    for fault in faults:
        print(f"FAIL {fault}")
    print(f"wrote {path}")
    return 1 if faults else 0
