"""Receiver energy against a run with the input buffer off"""

from __future__ import annotations

from pathlib import Path

from ampel.bench.render import Bench, edge_decks
from ampel.characterise import share_pairs, supply_share_decks, supply_shares_of
from ampel.checks.raw import simulated_static_ports
from ampel.bench.runner import DeckError, run_all
from ampel.checks import CheckError, report
from ampel.kit.corners import corner as corner_named
from ampel.kit.header import kit_header
from ampel.liberty import access
from ampel.liberty.reader import read_library
from ampel.liberty.table import Table
from ampel.liberty.tree import unquote
from ampel.measure import MeasureError
from ampel.measure.energy import Output, edge_energy
from ampel.measure.timing import delay_and_slew
from ampel.pad import load_pad, net
from ampel.pending import rows

RELATIVE = 0.05
BUFFER_PIN = "INP_DIS"

# a share read back from a supply that only PAD's capacitance moves, within 10 %:
# a factor of 2 or a swapped sign fails
SHARE_RELATIVE = 0.10


def receiver_groups(cell, related: str) -> list[str]:
    """Pins that carry an internal_power group related to the receiver's input."""
    found = []
    for name, pin in access.pins(cell).items():
        for group in pin.groups("internal_power"):
            if unquote(group.attribute("related_pin") or "") == related:
                found.append(name)
    return found


def check(cell_name: str, corner_name: str, kit: str, build: Path, library_path: Path) -> list[str]:
    pad = load_pad(cell_name)
    arc = next((a for a in pad.arcs if a.receiver is not None), None)
    if arc is None:
        raise CheckError(f"{pad.path}: no arc takes a receiver's energy out")
    receiver = pad.arcs[arc.receiver]
    if not library_path.exists():
        raise CheckError(f"{library_path} does not exist")
    library = read_library(library_path)
    cell = access.cell(library, cell_name)
    templates = access.templates(library)
    lines = []

    # receiver energy on the outputs of its own transient, once each
    carriers = receiver_groups(cell, receiver.related)
    expected = [receiver.pin, *receiver.also]
    ok = sorted(carriers) == sorted(expected)
    lines.append(f"{'pass' if ok else 'FAIL'} internal_power related to {receiver.related} is written on "
                 f"{', '.join(carriers) or 'no pin'} ({', '.join(expected)} expected, one group each)")

    # written energy of the arc, the receiver taken out
    when = pad.when(arc.levels, list(arc.levels))
    written = None
    for group in access.pin(cell, arc.pin).groups("internal_power"):
        if unquote(group.attribute("related_pin") or "") == arc.related and unquote(group.attribute("when") or "") == when:
            written = {kind: Table(group.group(kind), templates) for kind in ("rise_power", "fall_power")}
    if written is None:
        raise CheckError(f"{library_path}: no internal_power of {arc.pin} related to {arc.related} when \"{when}\"")
    slew = float(written["rise_power"].index_1[0])
    load = float(written["rise_power"].index_2[2])

    # the same point simulated with the input buffer off
    pin = access.pin(cell, arc.pin)
    rise_cap = float(pin.attribute("rise_capacitance"))
    fall_cap = float(pin.attribute("fall_capacitance"))
    header = kit_header(corner_name, kit)
    bench = Bench(pad, corner_named(corner_name), build / "netlist" / f"{cell_name}.sp", header, kit)
    levels = {**arc.levels, BUFFER_PIN: 1}
    decks = edge_decks(bench, arc.related, arc.pin, levels, [slew], [load], arc.window_ns,
                       f"check receiver, {BUFFER_PIN} high", output_capacitance=(rise_cap, fall_cap),
                       windows=arc.windows)
    try:
        values = run_all(decks, pad.peak_memory_mb, build, label="check receiver")[0].values[0]
    except DeckError as error:
        raise CheckError(str(error)) from None
    meta = decks[0].points[0]
    unit = header.capacitance_unit_f * header.voltage_unit_v ** 2
    state = pad.full_levels(levels)

    # the entered states' static power, simulated here, and PAD's capacitance to each supply
    entered_states = [pad.settled({**state, arc.related: level}) for level in (1, 0)]
    ports = simulated_static_ports(pad, corner_name, kit, build, entered_states, "check receiver, entered states")
    statics = {key: sum(shares.values()) for key, shares in ports.items()}
    try:
        shares = supply_shares_of(bench, run_all(supply_share_decks(bench), pad.peak_memory_mb, build,
                                                 label="check receiver"), header)
    except DeckError as error:
        raise CheckError(str(error)) from None
    for edge, kind in (("r", "rise_power"), ("f", "fall_power")):
        entered = pad.settled({**state, arc.related: int(edge == "r")})
        volts = bench.held_volts(entered, (arc.related, arc.pin))
        static = statics.get(tuple(entered[name] for name in pad.logic_inputs))
        if static is None:
            raise CheckError(f"edge {edge}: the entered state {pad.when(entered)} is not in the static sweep")
        try:
            direction, _, _ = delay_and_slew(values, edge, header.slew_derate, bench.pin_high(arc.pin))
            own = rise_cap if direction == "rise" else fall_cap
            output = Output("", direction == "rise", bench.pin_high(arc.pin), own * header.capacitance_unit_f,
                            load * header.capacitance_unit_f, share_pairs(bench, shares, arc.pin, header))
            energy = edge_energy(values, volts, edge, meta[f"start_{edge}"] * 1e-9,
                                 (meta[f"end_{edge}"] - meta["tail"]) * 1e-9, static, (output,),
                                 windows=arc.windows)
        except (MeasureError, KeyError, TypeError) as error:
            raise CheckError(f"edge {edge}: {error}") from None
        simulated = energy.written / unit
        stated = written[kind].lookup(slew, load)
        error = (stated - simulated) / abs(simulated)
        ok = abs(error) <= RELATIVE
        lines.append(f"{'pass' if ok else 'FAIL'} {kind} at slew {slew:g}, load {load:g}: written with the receiver "
                     f"taken out {stated:.5g}, simulated with {BUFFER_PIN} high {simulated:.5g} ({error:+.2%}, bound "
                     f"{RELATIVE:.0%})")

        # PAD's share of a supply that neither the driver nor its input draws on, against that supply's charge
        swing = values[f"v{energy.window_index}_end_{edge}"] - values[f"vstart_{edge}"]
        for supply, farads in sorted(shares.get(arc.pin, {}).items()):
            if supply in (pad.pins[arc.pin]["power"], pad.pins[arc.related]["power"]) or not farads \
                    or not bench.supply_voltage(supply):
                continue
            expected = -farads * header.capacitance_unit_f * swing
            held_current = ports[tuple(entered[name] for name in pad.logic_inputs)].get(supply, 0.0) / \
                bench.supply_voltage(supply)
            found = -values[f"q{energy.window_index}_{net(supply).lower()}_{edge}"] - held_current * energy.window
            error = (found - expected) / abs(expected)
            ok = abs(error) <= SHARE_RELATIVE
            lines.append(f"{'pass' if ok else 'FAIL'} {arc.pin}'s share of {supply} on the driven "
                         f"{'rise' if edge == 'r' else 'fall'}: {supply} delivered {found * 1e12:.4g} pC, "
                         f"-C dV = {expected * 1e12:.4g} pC with C = {farads:.4g} pF ({error:+.1%}, bound "
                         f"{SHARE_RELATIVE:.0%})")
    return lines


def listed(lines: list[str], cell: str, pending: Path) -> list[str]:
    """Energy comparisons that miss stay in as listed misses where the pending list names them."""
    if not pending.exists():
        raise CheckError(f"pending list {pending} does not exist")
    key = f"ampel:receiver/{cell}"
    if key not in [row for row, _ in rows(pending.read_text())]:
        return lines
    marked = [f"listed miss ({key}): {line[5:]}" if line.startswith("FAIL ") and "_power at slew" in line else line
              for line in lines]
    return marked + [f"listed {key} stands on {pending}"]


def main(args) -> int:
    if args.library is None:
        raise SystemExit("check receiver needs --library, the Liberty file that holds the arc")
    return report("receiver", args, lambda: listed(check(args.cell, args.corner, args.kit, args.build, args.library),
                                                   args.cell, args.pending))
