"""Per-pad characterisation run"""

from __future__ import annotations

import itertools
import json
import re
from types import SimpleNamespace
from dataclasses import asdict
from pathlib import Path

from ampel.bench.render import Bench, capacitance_decks, edge_decks, static_decks
from ampel.bench.runner import BUILD, run_all
from ampel.kit.corners import corner as corner_named, fd_io_spice, kit_path
from ampel.kit.header import kit_header
from ampel.kit.netlist import kit_ports, prepare
from ampel.measure import MeasureError
from ampel.measure.capacitance import pin_capacitance
from ampel.measure.energy import Output, edge_energy
from ampel.logic import evaluate
from ampel.measure.function import level, minimise
from ampel.measure.leakage import leakage_classes, named_classes
from ampel.measure.static import check_held, check_steady, leakage_by_pg_pin, port_powers, static_power
from ampel.measure.timing import delay_and_slew
from ampel.kit.verilog import port_directions
from ampel.pad import Mode, Pad, check_ports, load_pad, net
from ampel.liberty.table import Table
from ampel.spec import leakage_bound, limits


def netlist_path(cell: str, build: Path = BUILD) -> Path:
    return build / "netlist" / f"{cell}.sp"


def prepare_netlist(cell: str, kit: str = "sky130A", build: Path = BUILD) -> Path:
    output = netlist_path(cell, build)
    models_fet = kit_path(kit) / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
    prepare(cell, fd_io_spice(kit), models_fet, output)
    return output


def state_key(pad: Pad, levels: dict[str, int]) -> tuple:
    for name in pad.held_pins():
        if name not in pad.logic_inputs and levels.get(name, 0) != pad.base.get(name, 0):
            raise MeasureError(f"state sets {name}, which the static sweep holds at its base level")
    return tuple(levels[name] for name in pad.logic_inputs)


def _entered(pad: Pad, statics: dict, levels: dict[str, int]) -> float:
    levels = pad.settled(levels)
    key = state_key(pad, levels)
    if key not in statics:
        raise MeasureError(f"entered state {pad.when(levels)} is not in the static sweep (not legal)")
    return statics[key]["power"]


def _output_loads(arc, capacitance: dict) -> tuple[list[float], tuple[float, float]]:
    """Net capacitance index of the arc's output, and the output's rise and fall capacitance."""
    pin = capacitance.get(arc.pin)
    rise, fall = (pin["rise"], pin["fall"]) if pin else (0.0, 0.0)
    if arc.external and pin is None:
        raise MeasureError(f"{arc.pin} has no measured capacitance to add to its external loads")
    if arc.external:
        own = (rise + fall) / 2
        return [round(own + load, 6) for load in arc.loads], (rise, fall)
    return list(arc.loads), (rise, fall)


def _outputs(arc) -> list[tuple[str, str]]:
    """Each output of the arc's transient and the prefix of its values, the arc's own first."""
    return [(arc.pin, "")] + [(name, f"{net(name).lower()}_") for name in arc.also]


def deck_failed(result) -> None:
    """A deck that failed in ngspice measures nothing."""
    if result.error:
        raise MeasureError(f"the deck failed in ngspice: {result.error}")


def _points(pad: Pad, bench: Bench, arc, results, statics: dict, pin_caps: tuple[float, float], header,
            floor: float, energy: bool = True) -> list[dict]:
    """Delay, slew and energy of every point of an arc's decks.

    Energy is taken once, on the arc's own output: the supplies' and held
    ports' energy with V times the charge of every rising output's net taken
    out. Without `energy` the points hold delays and slews alone.
    """
    time_unit = header.time_unit_s
    cap_unit = header.capacitance_unit_f
    energy_unit = cap_unit * header.voltage_unit_v ** 2
    outputs = _outputs(arc)
    points = []
    for result in results:
        deck_failed(result)
        for meta, values in zip(result.deck.points, result.values):
            point = dict(slew=meta["slew"], load=meta["load"], also_loads=dict(meta.get("also_loads", {})),
                         deck=result.key)
            for edge, after in (("r", 1), ("f", 0)):
                levels = pad.full_levels(arc.levels)
                levels[arc.related] = after
                entered = _entered(pad, statics, levels)
                start = meta[f"start_{edge}"] * 1e-9
                quiet = (meta[f"end_{edge}"] - meta["tail"]) * 1e-9
                try:
                    directions = {}
                    for pin, prefix in outputs:
                        direction, delay, slew = delay_and_slew(values, edge, header.slew_derate,
                                                                bench.pin_high(pin), prefix)
                        directions[pin] = direction
                        point[f"{pin}:dir_{edge}"] = direction
                        point[f"{pin}:delay_{edge}"] = delay / time_unit
                        point[f"{pin}:slew_{edge}"] = slew / time_unit
                    if not energy:
                        continue
                    own = pin_caps[0] if directions[arc.pin] == "rise" else pin_caps[1]
                    nets = [Output("", directions[arc.pin] == "rise", bench.pin_high(arc.pin), own * cap_unit,
                                   meta["load"] * cap_unit)]
                    nets += [Output(prefix, directions[pin] == "rise", bench.pin_high(pin), 0.0,
                                    meta["also_loads"][pin] * cap_unit) for pin, prefix in outputs[1:]]
                    energy = edge_energy(values, bench.held_volts(levels, (arc.related, *[o[0] for o in outputs])),
                                         edge, start, quiet, entered, tuple(nets), windows=meta.get("windows", 7),
                                         floor_j=floor)
                except MeasureError as error:
                    raise MeasureError(f"slew {meta['slew']:g}, load {meta['load']:g}: {error}") from None
                point[f"power_{edge}"] = energy.written / energy_unit
                point[f"edge_{edge}"] = asdict(energy)
            points.append(point)
    return points


def _arc(pad: Pad, arc, loads: list[float], points: list[dict]) -> list[dict]:
    """The arc's tables, and those of every output measured in the same transient.

    Each output has a load axis of its own: its points are those where every
    other output of the transient sits at its least load. The arc's own
    output carries the transient's energy at those points; a further output
    carries what its load adds to the energy at the same slew.
    """
    least = {name: values[0] for name, values in arc.also.items()}
    outputs = [(arc.pin, loads, lambda point: point["load"], dict(least))]
    outputs += [(name, values, (lambda point, name=name: point["also_loads"][name]),
                 {**least, name: None}) for name, values in arc.also.items()]
    found = []
    for pin, index, load_of, others in outputs:
        own = [point for point in points
               if all(value is None or point["also_loads"][name] == value for name, value in others.items())
               and (pin == arc.pin or point["load"] == loads[0])]
        senses = {(p[f"{pin}:dir_r"], p[f"{pin}:dir_f"]) for p in own}
        if senses == {("rise", "fall")}:
            sense, rising, falling = "positive_unate", "r", "f"
        elif senses == {("fall", "rise")}:
            sense, rising, falling = "negative_unate", "f", "r"
        else:
            raise MeasureError(f"{pin}: output directions {sorted(senses)} are not unate")
        grid = {(point["slew"], load_of(point)): point for point in own}
        missing = [(slew, load) for slew in arc.slews for load in index if (slew, load) not in grid]
        if missing:
            raise MeasureError(f"{pin}: no point at slew {missing[0][0]:g}, load {missing[0][1]:g}")

        def table_of(key: str) -> list[list[float]]:
            return [[grid[(slew, load)][key] for load in index] for slew in arc.slews]

        table = dict(related=arc.related, pin=pin, levels=arc.levels, when=pad.when(arc.levels, list(arc.levels)),
                     sense=sense, slews=arc.slews, loads=list(index), points=own,
                     cell_rise=table_of(f"{pin}:delay_{rising}"), rise_transition=table_of(f"{pin}:slew_{rising}"),
                     cell_fall=table_of(f"{pin}:delay_{falling}"), fall_transition=table_of(f"{pin}:slew_{falling}"))
        if pin == arc.pin:
            table.update(rise_power=table_of(f"power_{rising}"), fall_power=table_of(f"power_{falling}"),
                         load_difference=load_difference(own, rising))
        else:
            # what this output's load adds to the transient's energy at the same slew
            base = {slew: grid[(slew, index[0])] for slew in arc.slews}
            for kind, edge in (("rise_power", rising), ("fall_power", falling)):
                table[kind] = [[grid[(slew, load)][f"power_{edge}"] - base[slew][f"power_{edge}"] for load in index]
                               for slew in arc.slews]
        found.append(table)
    return found


def load_difference(points: list[dict], rising: str) -> dict:
    """Largest difference between V times the measured net charge and V C dV over a table's rising edges."""
    worst = max(points, key=lambda p: abs(p[f"edge_{rising}"]["load_energy"]
                                          - p[f"edge_{rising}"]["nominal_load_energy"]))
    edge = worst[f"edge_{rising}"]
    return dict(difference_j=edge["load_energy"] - edge["nominal_load_energy"], measured_j=edge["load_energy"],
                nominal_j=edge["nominal_load_energy"], slew=worst["slew"], load=worst["load"])


def receiver_tables(receiver: dict) -> dict[str, Table]:
    """The receiver's rise and fall energy as OpenSTA reads them, from its results."""
    from ampel.liberty.library import ENERGY_TEMPLATE, _table
    return {kind: Table(_table(kind, ENERGY_TEMPLATE, receiver["slews"], receiver["loads"], receiver[kind]))
            for kind in ("rise_power", "fall_power")}


def take_out_receiver(arc: dict, receivers: list[dict]) -> dict:
    """OUT to PAD energy less the receiver energy that the PAD to IN and IN_H tables charge for the same PAD edge.

    What each receiver's table took is kept by its pin (`receiver_taken_by`),
    so that a library that leaves a receiver's table out gives it back.

    Each receiver table is read at the PAD transition that the point reached
    and at no load, the bench's own, with OpenSTA's lookup: past the table's
    last slew the last interval's line carries on. The points that needed
    that are kept with the share read past the last slew.
    """
    if arc["sense"] != "positive_unate" or any(receiver["sense"] != "positive_unate" for receiver in receivers):
        raise MeasureError("receiver energy is taken out of positive unate arcs only")
    for kind, slews in (("rise_power", "rise_transition"), ("fall_power", "fall_transition")):
        shapes = {(len(arc[name]), tuple(len(row) for row in arc[name])) for name in (kind, slews)}
        if len(shapes) != 1:
            raise MeasureError(f"{kind} and {slews} differ in shape")
    taken = dict(arc)
    extrapolated = []
    by = {receiver["pin"]: {} for receiver in receivers}
    for kind, slews in (("rise_power", "rise_transition"), ("fall_power", "fall_transition")):
        rows = [list(row) for row in arc[kind]]
        for receiver in receivers:
            table = receiver_tables(receiver)[kind]
            last = max(receiver["slews"])
            own = by[receiver["pin"]].setdefault(kind, [[0.0] * len(row) for row in rows])
            for row, own_row, slew_row, index_slew in zip(rows, own, arc[slews], arc["slews"]):
                for position, (pad_slew, load) in enumerate(zip(slew_row, arc["loads"])):
                    at = table.lookup(pad_slew, 0.0)
                    row[position] -= at
                    own_row[position] = at
                    if pad_slew > last:
                        extrapolated.append(dict(kind=kind, table=receiver["pin"], slew=index_slew, load=load,
                                                 pad_slew=pad_slew, taken=at, past_last=at - table.lookup(last, 0.0)))
        taken[kind] = rows
    taken["receiver_taken"] = {kind: [[a - b for a, b in zip(r1, r2)] for r1, r2 in zip(arc[kind], taken[kind])]
                               for kind in ("rise_power", "fall_power")}
    taken["receiver_taken_by"] = by
    taken["receiver_extrapolated"] = extrapolated
    return taken


def _input_power(pad: Pad, bench: Bench, entry, results, statics: dict, header, floor: float) -> dict:
    energy_unit = header.capacitance_unit_f * header.voltage_unit_v ** 2
    points = []
    for result in results:
        deck_failed(result)
        for meta, values in zip(result.deck.points, result.values):
            point = dict(slew=meta["slew"], deck=result.key)
            for edge, after in (("r", 1), ("f", 0)):
                levels = pad.full_levels(entry.levels)
                levels[entry.pin] = after
                entered = _entered(pad, statics, levels)
                try:
                    energy = edge_energy(values, bench.held_volts(levels, (entry.pin,)), edge,
                                         meta[f"start_{edge}"] * 1e-9, (meta[f"end_{edge}"] - meta["tail"]) * 1e-9,
                                         entered, windows=meta.get("windows", 7), floor_j=floor)
                except MeasureError as error:
                    raise MeasureError(f"slew {meta['slew']:g}: {error}") from None
                point[f"power_{edge}"] = energy.written / energy_unit
                point[f"edge_{edge}"] = asdict(energy)
            points.append(point)
    return dict(pin=entry.pin, levels=entry.levels, when=pad.when(entry.levels, list(entry.levels)),
                slews=entry.slews, points=points,
                rise_power=[p["power_r"] for p in points], fall_power=[p["power_f"] for p in points])


def sample_left_out(whole: Pad, sampled: Pad) -> list[dict]:
    """Arcs and input pin tables of the pad file that the CI sample does not run."""
    kept = [(arc.related, arc.pin, tuple(sorted(arc.levels.items()))) for arc in sampled.arcs]
    left = [dict(kind="arc", name=f"{arc.related} to {pin} when {whole.when(arc.levels, list(arc.levels))}")
            for arc in whole.arcs if (arc.related, arc.pin, tuple(sorted(arc.levels.items()))) not in kept
            for pin in [arc.pin, *arc.also]]
    for arc in sampled.arcs:
        whole_arc = next(a for a in whole.arcs if (a.related, a.pin, a.levels) == (arc.related, arc.pin, arc.levels))
        if (arc.slews, arc.loads) != (whole_arc.slews, whole_arc.loads):
            left.append(dict(kind="grid", name=f"{arc.related} to {arc.pin} on {len(arc.slews)} of "
                                                f"{len(whole_arc.slews)} slews ({', '.join(f'{s:g}' for s in arc.slews)}) "
                                                f"and {len(arc.loads)} of {len(whole_arc.loads)} loads"))
    pins = [entry.pin for entry in sampled.input_power]
    left += [dict(kind="input_power", name=f"{entry.pin} when {whole.when(entry.levels, list(entry.levels))}"
                  if entry.levels else entry.pin) for entry in whole.input_power if entry.pin not in pins]
    kept = [state.name for state in sampled.states]
    left += [dict(kind="state", name=state.name) for state in whole.states if state.name not in kept]
    if sampled.members != whole.members:
        left.append(dict(kind="members", name=f"{whole.members - sampled.members} of the {whole.members} sampled "
                                              f"members of each leakage class"))
    return left


def capacitance_of(results, header) -> dict[str, dict[str, float]]:
    """Rise and fall capacitance of every ramped pin, in the library's unit."""
    capacitance = {}
    for result in results:
        for meta in result.deck.points[0]["pins"]:
            key = net(meta["pin"]).lower()
            rise, fall = pin_capacitance({"q_rise": result.values[0][f"q_rise_{key}"],
                                          "q_fall": result.values[0][f"q_fall_{key}"]}, meta["swing"])
            capacitance[meta["pin"]] = dict(rise=rise / header.capacitance_unit_f,
                                            fall=fall / header.capacitance_unit_f)
    return capacitance


def arc_decks(bench: Bench, arc, capacitance: dict) -> tuple[list[float], tuple[float, float], list]:
    """An arc's load index, its output's rise and fall capacitance and its edge decks, as characterise renders them."""
    loads, pin_caps = _output_loads(arc, capacitance)
    title = f"{arc.related} to {arc.pin} {bench.pad.when(arc.levels, list(arc.levels))}"
    decks = edge_decks(bench, arc.related, arc.pin, arc.levels, arc.slews, loads, arc.window_ns, title,
                       also=arc.also, output_capacitance=pin_caps, windows=arc.windows)
    return loads, pin_caps, decks


def supply_share_decks(bench: Bench) -> list:
    """One capacitance deck for each pin whose capacitance to each supply the pad file asks for, in its state."""
    return [deck for pin, levels in bench.pad.supply_shares.items()
            for deck in capacitance_decks(bench, [pin], "supply shares", levels=levels)]


def supply_shares_of(bench: Bench, results, header) -> dict[str, dict[str, float]]:
    """Each such pin's capacitance to every supply, in the library's capacitance unit."""
    from ampel.measure.capacitance import supply_shares
    found = {}
    for result in results:
        meta = result.deck.points[0]["pins"][0]
        farads = supply_shares(result.values[0], net(meta["pin"]).lower(), list(bench.pad.supplies), meta["swing"])
        found[meta["pin"]] = {supply: value / header.capacitance_unit_f for supply, value in farads.items()}
    return found


PARTS = ("arcs", "inputs")
DRIVER_OFF_A = 1e-6

# the specification's energy bound, and the second simulation of a PAD driver's greatest load
ENERGY_BOUND = 0.05
SECOND_STEP_DIVISOR = 10


def miss(kind: str, name: str, reason: str, key: str) -> dict:
    """An item left out of the library, with the pending-list key that names it."""
    return dict(kind=kind, name=name, reason=reason, key=key)


def arc_key(cell: str, arc, what: str = "arc") -> str:
    """Pending-list key of an arc (timing and power) or of its power alone."""
    return f"ampel:{what}/{cell}/{arc.related}-{arc.pin}"


def second_step(table: dict, point: dict, receivers: list[dict]) -> dict:
    """The written energy at the least slew and greatest load against the same point run with a shorter step.

    Both have the receivers' energy taken out at their own PAD transition.
    """
    rising, falling = ("r", "f") if table["sense"] == "positive_unate" else ("f", "r")
    edges = []
    for kind, edge in (("rise_power", rising), ("fall_power", falling)):
        written = table[kind][0][-1]
        second = point[f"power_{edge}"]
        for receiver in receivers:
            second -= receiver_tables(receiver)[kind].lookup(point[f"{table['pin']}:slew_{edge}"], 0.0)
        error = (second - written) / abs(written) if written else float("inf")
        edges.append(dict(kind=kind, slew=table["slews"][0], load=table["loads"][-1], written=written, second=second,
                          error=error, agrees=abs(second - written) <= ENERGY_BOUND * abs(written)))
    return dict(step_divisor=SECOND_STEP_DIVISOR, edges=edges)


def static_states(pad: Pad) -> list[dict[str, int]]:
    return pad.static_states()


def whole_functions(pad: Pad, statics: dict) -> dict[str, str]:
    """Functions over every logic input, from a sweep of them all."""
    functions = {}
    for output in pad.outputs:
        table = {key: entry["outputs"][output] for key, entry in statics.items()}
        illegal = {bits for bits in itertools.product((0, 1), repeat=len(pad.logic_inputs)) if bits not in table}
        functions[output] = minimise(pad.logic_inputs, table, illegal)
        for key, entry in statics.items():
            if evaluate(functions[output], entry["levels"]) != entry["outputs"][output]:
                raise MeasureError(f"function {functions[output]} of {output} disagrees with the sweep")
    return functions


def _mode_faults(pad: Pad, mode: Mode, states: list[dict]) -> list[str]:
    """Three-state faults of a mode: a held output that draws current, or one left undriven."""
    faults = []
    for output, enable in pad.three_state.items():
        for entry in states:
            where = pad.when(entry["levels"], mode.inputs)
            if evaluate(enable, entry["levels"]):
                current = entry["pad_current"] if pad.pins[output].get("is_pad") else 0.0
                if output in pad.held_in(entry["levels"]) and abs(current) > DRIVER_OFF_A:
                    faults.append(f"{output} draws {current:.3g} A where three_state \"{enable}\" holds ({where})")
            elif output in pad.held_in(entry["levels"]):
                faults.append(f"{output} is not driven where three_state \"{enable}\" is false ({where})")
    return faults


def mode_key(cell: str, mode: Mode) -> str:
    """Pending-list key of a mode, from its name: DM 110, SLOW 0 gives DM-110-SLOW-0."""
    return f"ampel:mode/{cell}/" + re.sub(r"[^A-Za-z0-9_\[\]]+", "-", mode.name).strip("-")


def _driven(pad: Pad, output: str, states: list[dict]) -> list[dict]:
    enable = pad.three_state.get(output)
    return [entry for entry in states if not (enable and evaluate(enable, entry["levels"]))]


def mode_functions(pad: Pad, statics: dict) -> tuple[dict[str, str], list[dict]]:
    """Functions of the first mode that passes its three_state checks, and the modes left out.

    Each function is minimised over the mode's inputs, never over the pin
    itself, with the rows where the output's three_state holds as don't-cares.
    A mode is left out where three_state fails or an output disagrees.
    """
    by_mode = {}
    for mode in pad.modes:
        states = []
        for levels in pad.mode_states(mode):
            key = state_key(pad, levels)
            if key not in statics:
                raise MeasureError(f"mode {mode.name}: state {pad.when(levels, mode.inputs)} was not simulated")
            states.append(statics[key])
        by_mode[mode.name] = (mode, states, _mode_faults(pad, mode, states))
    first = next((entry for entry in by_mode.values() if not entry[2]), None)
    if first is None:
        raise MeasureError("no mode passes its three_state checks: "
                           + "; ".join(faults[0] for _, _, faults in by_mode.values() if faults))

    # functions of the first mode that passes
    mode, states, _ = first
    written: dict[str, str] = {}
    for output in pad.outputs:
        names = [name for name in mode.inputs if name != output]
        table = {tuple(e["levels"][n] for n in names): e["outputs"][output] for e in _driven(pad, output, states)}
        space = set(itertools.product((0, 1), repeat=len(names)))
        written[output] = minimise(names, table, space - set(table))

    # every mode against them
    left_out = []
    for mode, states, faults in by_mode.values():
        faults = list(faults)
        for output in pad.outputs:
            for entry in _driven(pad, output, states):
                if evaluate(written[output], entry["levels"]) != entry["outputs"][output]:
                    faults.append(f"{output} is {entry['outputs'][output]} where its function "
                                  f"{written[output]} gives {1 - entry['outputs'][output]} "
                                  f"({pad.when(entry['levels'], mode.inputs)})")
        if faults:
            left_out.append(dict(kind="mode", name=mode.name, reason="; ".join(faults[:4]), key=mode_key(pad.cell, mode)))
    return written, left_out


def in_mode(pad: Pad, mode: Mode, levels: dict[str, int]) -> bool:
    state = pad.full_levels(levels)
    return all(state[name] == level for name, level in mode.levels.items())


def characterise(cell: str, corner_name: str, kit: str = "sky130A", build: Path = BUILD, reltol: dict | None = None,
                 parts: tuple[str, ...] = PARTS, tag: str = "", sample: bool = False) -> dict:
    whole = load_pad(cell)
    cell = whole.cell
    pad = whole.sampled() if sample else whole
    check_ports(pad, kit_ports(cell, fd_io_spice(kit)), port_directions(cell, kit))
    corner = corner_named(corner_name)
    header = kit_header(corner_name, kit)
    netlist = prepare_netlist(cell, kit, build)
    bench = Bench(pad, corner, netlist, header, kit, **(reltol or {}))
    left_out = sample_left_out(whole, pad) if sample else []
    time_unit = header.time_unit_s
    energy_unit = header.capacitance_unit_f * header.voltage_unit_v ** 2
    misses: list[dict] = []
    floor = limits()["bounds"]["energy_window_j"]
    bound = leakage_bound(cell)
    label = f"{cell} {corner_name}"

    # static states and pin capacitance first: the edge benches need the capacitance
    static = static_decks(bench, static_states(pad), "function and static sweep")
    caps = capacitance_decks(bench, pad.capacitance, "pin capacitance")
    share_decks = supply_share_decks(bench)
    results = run_all(static + caps + share_decks, pad.peak_memory_mb, build, label=f"{label} static")
    static_results, cap_results = results[:len(static)], results[len(static):len(static) + len(caps)]
    shares = supply_shares_of(bench, results[len(static) + len(caps):], header)

    # static sweep: truth table and static power of every state
    statics = {}
    for result in static_results:
        for levels, values in zip(result.deck.points, result.values):
            key = state_key(pad, levels)
            context = f"state {pad.when(levels)}"
            volts = bench.held_volts(levels)
            check_steady(values, list(volts), context)
            if pad.static_power == "hold":
                check_held(values, volts, bound, context)
            outputs = {o: level(values[f"v_{net(o).lower()}"], bench.pin_high(o), context) for o in pad.outputs}
            entered = {o: level(values[f"vtail_{net(o).lower()}"], bench.pin_high(o), context) for o in pad.outputs}
            if entered != outputs:
                differ = ", ".join(f"{o} {entered[o]} entered, {outputs[o]} at the operating point"
                                   for o in pad.outputs if entered[o] != outputs[o])
                raise MeasureError(f"{context}: the operating point is another state than the one entered ({differ})")
            for pin in pad.outputs:
                if pin in pad.logic_inputs and outputs[pin] != levels[pin]:
                    raise MeasureError(f"{context}: {pin} settled at {outputs[pin]} where the state says "
                                       f"{levels[pin]}; the pad file's driven or legal is wrong")
            pad_pins = [p for p in volts if p in pad.pins and pad.pins[p].get("is_pad")]
            statics[key] = dict(levels=levels, power=static_power(values, volts), outputs=outputs,
                                ports={entry.port: entry.power for entry in port_powers(values, volts)},
                                by_pg=leakage_by_pg_pin(values, volts, list(pad.supplies),
                                                        {p: v["power"] for p, v in pad.pins.items()}),
                                pad_current=sum(values[f"i_{net(p).lower()}"] for p in pad_pins), deck=result.key)
    if pad.modes:
        functions, mode_misses = mode_functions(pad, statics)
        misses += mode_misses
    else:
        functions = whole_functions(pad, statics)
    carried = [mode for mode in pad.modes if mode.name not in {m["name"] for m in misses if m["kind"] == "mode"}]

    # leakage classes, partitioning the whole input space
    gate = None
    power_pins = [pg for pg, kind in pad.supplies.items() if kind.endswith("power")]
    if pad.leakage:
        specs = [SimpleNamespace(name=e.name, when=e.when, representative=pad.representative(e)) for e in pad.leakage]
        # a class whose members miss stops the run, once the edges have run too
        try:
            classes = named_classes(pad.logic_inputs, specs, statics, power_pins, bound, claimed=pad.claimed)
        except MeasureError as error:
            gate, classes = error, []
    else:
        classes = leakage_classes(pad.logic_inputs, statics, power_pins, state_key(pad, pad.base), bound)
    names = [e.name for e in pad.leakage] or [""] * len(classes)
    leakage = [dict(name=name, when=c.when, power_w=c.power_w, least_w=c.least_w, greatest_w=c.greatest_w,
                    spread=c.spread, shares=c.shares, folded=c.folded, claimed=c.claimed,
                    members=[pad.when(dict(zip(pad.logic_inputs, key)), pad.logic_inputs) for key in c.members])
               for name, c in zip(names, classes)]

    # named states
    states = []
    for state in pad.states:
        levels = pad.full_levels(state.levels)
        entry = statics[state_key(pad, levels)]
        states.append(dict(name=state.name, levels=levels, when=pad.when(levels), power_w=entry["power"],
                           by_pg=entry["by_pg"]))

    # pin capacitance
    capacitance = capacitance_of(cap_results, header)

    # edge decks, with the bench capacitor of each load index
    arcs_run = []
    for index, arc in enumerate(pad.arcs if "arcs" in parts else []):
        if pad.modes and not any(in_mode(pad, mode, arc.levels) for mode in carried):
            misses.append(miss("arc", f"{arc.related} to {arc.pin}", "its mode is left out", arc_key(cell, arc)))
            continue
        title = f"{arc.related} to {arc.pin} {pad.when(arc.levels, list(arc.levels))}"
        try:
            loads, pin_caps, decks = arc_decks(bench, arc, capacitance)
            second = []
            if arc.external:
                second = edge_decks(bench, arc.related, arc.pin, arc.levels, arc.slews[:1], loads[-1:],
                                    arc.window_ns, f"{title}, largest step / {SECOND_STEP_DIVISOR:g}",
                                    also={name: values[-1:] for name, values in arc.also.items()},
                                    output_capacitance=pin_caps, windows=arc.windows,
                                    step_divisor=SECOND_STEP_DIVISOR)
        except ValueError as error:
            misses.append(miss("arc", title, str(error), arc_key(cell, arc)))
            continue
        arcs_run.append((index, arc, loads, pin_caps, decks, second))
    inputs_run = []
    for index, entry in enumerate(pad.input_power if "inputs" in parts else []):
        inputs_run.append((index, entry, edge_decks(bench, entry.pin, None, entry.levels, entry.slews, [],
                                                    entry.window_ns, f"{entry.pin} internal power")))
    ordered = [deck for *_, decks, second in arcs_run for deck in decks + second]
    ordered += [deck for *_, decks in inputs_run for deck in decks]
    # a deck whose point stops short at every try leaves its arc or table out
    results = run_all(ordered, pad.peak_memory_mb, build, label=f"{label} edges", keep_going=True)
    position = 0

    # arcs: timing and internal power; an arc with a failed point is left out
    arcs, by_index, seconds = [], {}, {}
    for index, arc, loads, pin_caps, decks, second in arcs_run:
        group = results[position:position + len(decks)]
        again = results[position + len(decks):position + len(decks) + len(second)]
        position += len(decks) + len(second)
        name = f"{arc.related} to {arc.pin} when {pad.when(arc.levels, list(arc.levels))}"
        try:
            points = _points(pad, bench, arc, group, statics, pin_caps, header, floor)
            by_index[index] = _arc(pad, arc, loads, points)
            if again:
                seconds[index] = _points(pad, bench, arc, again, statics, pin_caps, header, floor)[0]
        except MeasureError as error:
            misses.append(miss("arc", name, str(error), arc_key(cell, arc)))
            by_index.pop(index, None)
    for index, arc, *_ in arcs_run:
        if index not in by_index:
            continue
        tables = by_index[index]
        if arc.receiver is not None:
            name = f"{arc.related} to {arc.pin} when {pad.when(arc.levels, list(arc.levels))}"
            if arc.receiver not in by_index:
                misses.append(miss("arc", name, "its receiver arc is left out", arc_key(cell, arc)))
                continue
            receivers = [table for table in by_index[arc.receiver] if "rise_power" in table]
            tables = [take_out_receiver(tables[0], receivers)] + tables[1:]
            tables[0]["receiver_keys"] = [f"ampel:power/{cell}/{table['related']}-{table['pin']}"
                                          for table in receivers]
        if index in seconds:
            tables[0]["second_step"] = second_step(tables[0], seconds[index],
                                                   [table for table in by_index[arc.receiver] if "rise_power" in table]
                                                   if arc.receiver is not None else [])
            failed = [entry for entry in tables[0]["second_step"]["edges"] if not entry["agrees"]]
            if failed:
                misses.append(miss("power", name, "; ".join(
                    f"{entry['kind']} at slew {entry['slew']:g}, load {entry['load']:g}: {entry['written']:.5g} "
                    f"against {entry['second']:.5g} with the largest step / {SECOND_STEP_DIVISOR:g} "
                    f"({entry['error']:+.2%} of the written value)" for entry in failed), arc_key(cell, arc, "power")))
        arcs += tables

    # internal power of input pins; a table with a failed point is left out
    inputs = []
    for index, entry, decks in inputs_run:
        group = results[position:position + len(decks)]
        position += len(decks)
        try:
            inputs.append(_input_power(pad, bench, entry, group, statics, header, floor))
        except MeasureError as error:
            misses.append(miss("input_power", entry.pin, str(error), f"ampel:power/{cell}/{entry.pin}"))

    # edge points whose transient ran a second time with a shorter largest step
    retried = [dict(deck=result.deck.title, slew=meta["slew"], load=meta["load"],
                    tries=1 + int(max(values.get(name, 0) for name in ("retries", "retries_r", "retries_f"))))
               for result in results for meta, values in zip(result.deck.points, result.values)
               if values.get("retries") or values.get("retries_r") or values.get("retries_f")]

    report = dict(cell=cell, corner=corner_name, kit=kit, sample=sample, temperature=corner.temperature,
                  functions=functions, three_state=dict(pad.three_state), states=states, leakage=leakage,
                  base_power_w=statics[state_key(pad, pad.base)]["power"], arcs=arcs, inputs=inputs,
                  capacitance=capacitance, misses=misses, left_out=left_out, retried=retried,
                  modes=[mode.name for mode in carried], claimed=pad.claimed, leakage_bound_w=bound,
                  supply_shares=shares,
                  units=dict(time_s=time_unit, energy_j=energy_unit, leakage_w=header.leakage_power_unit_w,
                             capacitance_f=header.capacitance_unit_f),
                  statics=[dict(levels=v["levels"], power_w=v["power"], outputs=v["outputs"], by_pg=v["by_pg"])
                           for v in statics.values()])
    path = build / "results" / corner_name / f"{cell}{tag}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report, indent=1))
    if gate is not None:
        raise MeasureError(f"{gate} (results without the leakage classes in {path})")
    return report
