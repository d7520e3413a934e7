"""Receiver energy against a run with the input buffer off"""

from __future__ import annotations

from pathlib import Path

from ampel.bench.render import Bench, edge_decks
from ampel.characterise import supply_share_decks, supply_shares_of
from ampel.checks.raw import simulated_static_ports
from ampel.bench.runner import DeckError, run_all
from ampel.checks import CheckError, left_out_keys, mark_listed, pending_keys, report
from ampel.checks.between import arc_tables
from ampel.kit.corners import corner as corner_named
from ampel.kit.header import kit_header
from ampel.liberty import access
from ampel.liberty.reader import read_library
from ampel.liberty.table import Table
from ampel.liberty.tree import unquote
from ampel.measure import MeasureError
from ampel.measure.energy import Output, edge_energy, load_energies, supply_energy
from ampel.measure.timing import delay_and_slew
from ampel.pad import load_pad, net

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
    gone = left_out_keys(library_path.read_text())
    carried = [name for name in [receiver.pin, *receiver.also]
               if f"ampel:power/{cell_name}/{receiver.related}-{name}" not in gone]
    ok = sorted(carriers) == sorted(carried)
    lines.append(f"{'pass' if ok else 'FAIL'} internal_power related to {receiver.related} is written on "
                 f"{', '.join(carriers) or 'no pin'} ({', '.join(carried) or 'no pin'} expected, one group each"
                 f"{'; the rest left out by key' if len(carried) < 1 + len(receiver.also) else ''})")

    # a driver whose power a miss row leaves out: the receiver's own edge alone
    header = kit_header(corner_name, kit)
    bench = Bench(pad, corner_named(corner_name), build / "netlist" / f"{cell_name}.sp", header, kit)
    key = f"ampel:power/{cell_name}/{arc.related}-{arc.pin}"
    if key in gone:
        lines.append(f"listed miss ({key}): {arc.related} to {arc.pin}'s internal_power is left out by key, so "
                     f"neither its receiver items nor its own edge is simulated")
        if not carried:
            return lines + [f"listed miss: every internal_power of {receiver.related} to "
                            f"{', '.join([receiver.pin, *receiver.also])} is left out by key, so no PAD edge's own "
                            f"energy is judged"]
        return lines + own_edge_rows(pad, bench, header, cell, library, arc, receiver, build, corner_name, kit,
                                     carried, driver=False)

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
                            load * header.capacitance_unit_f)
            energy = edge_energy(values, volts, edge, meta[f"start_{edge}"] * 1e-9,
                                 (meta[f"end_{edge}"] - meta["tail"]) * 1e-9, static, (output,),
                                 windows=arc.windows)
        except (MeasureError, KeyError, TypeError) as error:
            raise CheckError(f"edge {edge}: {error}") from None
        # the receiver's tables carry PAD's exchange with the supplies, which this run still makes
        swing = values[f"v{energy.window_index}_end_{edge}"] - values[f"vstart_{edge}"]
        exchange = share_exchange(bench, shares.get(arc.pin, {}), header.capacitance_unit_f, swing)
        simulated = (energy.written - exchange) / unit
        stated = written[kind].lookup(slew, load)
        ok, error = relative(stated, simulated, RELATIVE)
        lines.append(f"{'pass' if ok else 'FAIL'} {kind} at slew {slew:g}, load {load:g}: written with the receiver "
                     f"taken out {stated:.5g}, simulated with {BUFFER_PIN} high less PAD's exchange with the supplies "
                     f"({exchange / unit:+.4g}) {simulated:.5g} ({error:+.2%}, bound {RELATIVE:.0%})")

        # PAD's share of a supply that neither the driver nor its input draws on, against that supply's charge
        for supply, farads in sorted(shares.get(arc.pin, {}).items()):
            if supply in (pad.pins[arc.pin]["power"], pad.pins[arc.related]["power"]) or not farads \
                    or not bench.supply_voltage(supply):
                continue
            expected = -farads * header.capacitance_unit_f * swing
            held_current = ports[tuple(entered[name] for name in pad.logic_inputs)].get(supply, 0.0) / \
                bench.supply_voltage(supply)
            found = -values[f"q{energy.window_index}_{net(supply).lower()}_{edge}"] - held_current * energy.window
            ok, error = relative(found, expected, SHARE_RELATIVE)
            lines.append(f"{'pass' if ok else 'FAIL'} {arc.pin}'s share of {supply} on the driven "
                         f"{'rise' if edge == 'r' else 'fall'}: {supply} delivered {found * 1e12:.4g} pC, "
                         f"-C dV = {expected * 1e12:.4g} pC with C = {farads:.4g} pF ({error:+.1%}, bound "
                         f"{SHARE_RELATIVE:.0%})")
    return lines + own_edge_rows(pad, bench, header, cell, library, arc, receiver, build, corner_name, kit,
                                 carried)


def relative(found: float, reference: float, bound: float) -> tuple[bool, float]:
    """Whether found lies within bound of reference, and its relative error."""
    error = (found - reference) / abs(reference)
    return abs(error) <= bound, error


def share_exchange(bench, shares: dict[str, float], unit_f: float, swing: float) -> float:
    """Energy the supplies deliver into a pin's capacitance to them while it moves by swing: -sum V C dV."""
    return -sum(bench.supply_voltage(supply) * farads * unit_f for supply, farads in shares.items()) * swing


def own_energy(values: dict[str, float], volts: dict[str, float], edge: str, start_s: float, quiet_s: float,
               static_w: float, outputs: tuple[Output, ...], windows: int) -> tuple[float, float]:
    """An edge's own supply energy to its last window end before the quiet tail, less the entered state's static
    power over that window and V times the charge of each rising output's net; and that window."""
    ends = [(k, values[f"tw{k}_{edge}"]) for k in range(windows) if f"tw{k}_{edge}" in values]
    ends = [(k, end) for k, end in ends if end <= quiet_s]
    if not ends:
        raise MeasureError(f"edge {edge}: no window end before the quiet tail")
    k, end = ends[-1]
    window = end - start_s
    load, _ = load_energies(values, edge, k, outputs)
    return supply_energy(values, volts, edge, k) - static_w * window - load, window


def own_edge_rows(pad, bench, header, cell, library, arc, receiver, build: Path, corner_name: str,
                  kit: str, carried: list[str], driver: bool = True) -> list[str]:
    """One PAD to IN point and one OUT to PAD point (none without `driver`), each edge's own supply energy against
    what the library charges for it: the receiver's IN and IN_H tables, and OUT to PAD's with them at the PAD
    transition reached."""
    def table(pin: str, of, kind: str) -> Table:
        found = arc_tables(cell, library, of, pin) or {}
        if kind not in found:
            raise CheckError(f"no {kind} of {pin} related to {of.related}")
        return found[kind]

    unit = header.capacitance_unit_f * header.voltage_unit_v ** 2
    receivers = [receiver.pin, *receiver.also]
    least = {name: float(table(name, receiver, "cell_rise").index_2[0]) for name in receivers}
    slew = float(table(receiver.pin, receiver, "rise_power").index_1[0])
    pin = access.pin(cell, arc.pin)
    caps = (float(pin.attribute("rise_capacitance")), float(pin.attribute("fall_capacitance")))
    also = {name: least[name] for name in receivers}
    pad_in = edge_decks(bench, receiver.related, receiver.pin, receiver.levels, [], [], receiver.window_ns,
                        "check receiver, PAD edge's own energy", also={n: [v] for n, v in also.items()
                                                                      if n != receiver.pin},
                        windows=receiver.windows, points=[(slew, least[receiver.pin],
                                                           {n: v for n, v in also.items() if n != receiver.pin})])
    runs = [(receiver, pad_in[0], ())]
    if driver:
        out_table = table(arc.pin, arc, "rise_power")
        out_slew, out_load = float(out_table.index_1[0]), float(out_table.index_2[2])
        out_pad = edge_decks(bench, arc.related, arc.pin, arc.levels, [], [], arc.window_ns,
                             "check receiver, OUT edge's own energy", also={n: [v] for n, v in also.items()},
                             output_capacitance=caps, windows=arc.windows, points=[(out_slew, out_load, dict(also))])
        runs.append((arc, out_pad[0], tuple(receivers)))
    entered = [pad.settled({**pad.full_levels(run.levels), run.related: level}) for run, _, _ in runs
               for level in (1, 0)]
    try:
        results = run_all([deck for _, deck, _ in runs], pad.peak_memory_mb, build, label="check receiver, own energy")
        ports = simulated_static_ports(pad, corner_name, kit, build, entered, "check receiver, PAD edges' states")
    except DeckError as error:
        raise CheckError(str(error)) from None
    lines = []
    for (run, deck, extra), result in zip(runs, results):
        values, meta = result.values[0], deck.points[0]
        outputs = [(run.pin, "")] + [(name, f"{net(name).lower()}_") for name in [*run.also, *extra]
                                      if name != run.pin]
        for edge, kind in (("r", "rise_power"), ("f", "fall_power")):
            state = pad.settled({**pad.full_levels(run.levels), run.related: int(edge == "r")})
            static = ports.get(tuple(state[name] for name in pad.logic_inputs))
            if static is None:
                raise CheckError(f"edge {edge}: the entered state {pad.when(state)} was not simulated")
            try:
                nets = []
                for name, prefix in outputs:
                    direction, _, _ = delay_and_slew(values, edge, header.slew_derate, bench.pin_high(name), prefix)
                    own = (caps[0] if direction == "rise" else caps[1]) if name == arc.pin else 0.0
                    nets.append(Output(prefix, direction == "rise", bench.pin_high(name),
                                       own * header.capacitance_unit_f))
                energy, window = own_energy(values, bench.held_volts(state, (run.related, *[n for n, _ in outputs])),
                                            edge, meta[f"start_{edge}"] * 1e-9,
                                            (meta[f"end_{edge}"] - meta["tail"]) * 1e-9, sum(static.values()),
                                            tuple(nets), run.windows)
            except (MeasureError, KeyError) as error:
                raise CheckError(f"{run.related} edge {edge}: {error}") from None
            if run is receiver:
                parts = {name: table(name, receiver, kind).lookup(slew, least[name]) for name in carried}
                where = f"PAD to IN at slew {slew:g}, loads {', '.join(f'{least[n]:g}' for n in receivers)}"
            else:
                reached = table(arc.pin, arc, kind.replace("_power", "_transition")).lookup(out_slew, out_load)
                parts = {f"{arc.related} to {arc.pin}": table(arc.pin, arc, kind).lookup(out_slew, out_load)}
                parts.update({name: table(name, receiver, kind).lookup(reached, least[name])
                              for name in carried})
                where = (f"OUT to PAD at slew {out_slew:g}, load {out_load:g}, with {', '.join(carried)} at the "
                         f"PAD transition reached ({reached:.4g})")
            stated = sum(parts.values())
            simulated = energy / unit
            ok, error = relative(stated, simulated, RELATIVE)
            lines.append(f"{'pass' if ok else 'FAIL'} own energy of the {'rising' if edge == 'r' else 'falling'} "
                         f"{run.related} edge, {where}: written {stated:.5g} "
                         f"({' + '.join(f'{v:.5g}' for v in parts.values())}), the supplies over "
                         f"{window * 1e9:.4g} ns {simulated:.5g} ({error:+.2%}, bound {RELATIVE:.0%})")
    return lines


def listed(lines: list[str], cell: str, pending: Path) -> list[str]:
    """Energy comparisons that miss stay in as listed misses where the pending list names them."""
    key = f"ampel:receiver/{cell}"
    keys = pending_keys(pending)
    if key not in keys:
        return lines
    return mark_listed(lines, lambda line: key if "_power at slew" in line else None, keys) + \
        [f"listed {key} stands on {pending}"]


def main(args) -> int:
    if args.library is None:
        raise SystemExit("check receiver needs --library, the Liberty file that holds the arc")
    return report("receiver", args, lambda: listed(check(args.cell, args.corner, args.kit, args.build, args.library),
                                                   args.cell, args.pending))
