"""Per-pad characterisation run"""

from __future__ import annotations

import itertools
import json
from dataclasses import asdict
from pathlib import Path

from ampel.bench.render import Bench, capacitance_decks, edge_decks, static_decks
from ampel.bench.runner import BUILD, run_all
from ampel.kit.corners import corner as corner_named, fd_io_spice, kit_path
from ampel.kit.header import kit_header
from ampel.kit.netlist import kit_ports, prepare
from ampel.measure import MeasureError
from ampel.measure.capacitance import pin_capacitance
from ampel.measure.energy import edge_energy
from ampel.logic import evaluate
from ampel.measure.function import level, minimise
from ampel.measure.leakage import leakage_classes
from ampel.measure.static import check_steady, leakage_by_pg_pin, static_power
from ampel.measure.timing import delay_and_slew
from ampel.kit.verilog import port_directions
from ampel.pad import Pad, check_ports, load_pad
from ampel.spec import limits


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


def _grid(points: list[dict], slews: list[float], loads: list[float], key: str) -> list[list[float]]:
    table = {(p["slew"], p["load"]): p[key] for p in points}
    return [[table[(s, l)] for l in loads] for s in slews]


def _input(bench: Bench, pin: str, edge: str, capacitance: dict, header, floor: float) -> dict:
    """Switching input's swing and written capacitance for the energy."""
    if pin not in capacitance:
        raise MeasureError(f"input {pin} has no measured capacitance to take its stored energy out")
    farads = capacitance[pin]["rise" if edge == "r" else "fall"] * header.capacitance_unit_f
    return dict(input_volts=bench.pin_high(pin), input_capacitance_f=farads, floor_j=floor)


def _entered(pad: Pad, statics: dict, levels: dict[str, int]) -> float:
    key = state_key(pad, levels)
    if key not in statics:
        raise MeasureError(f"entered state {pad.when(levels)} is not in the static sweep (not legal)")
    return statics[key]["power"]


def _arc(pad: Pad, bench: Bench, arc, results, statics: dict, capacitance: dict, header, floor: float) -> dict:
    time_unit = header.time_unit_s
    energy_unit = header.capacitance_unit_f * header.voltage_unit_v ** 2
    output_volts = bench.pin_high(arc.pin)
    points = []
    for result in results:
        for meta, values in zip(result.deck.points, result.values):
            point = dict(slew=meta["slew"], load=meta["load"], deck=result.key)
            for edge, after in (("r", 1), ("f", 0)):
                levels = pad.full_levels(arc.levels)
                levels[arc.related] = after
                entered = _entered(pad, statics, levels)
                start = meta[f"start_{edge}"] * 1e-9
                quiet = (meta[f"end_{edge}"] - meta["tail"]) * 1e-9
                try:
                    direction, delay, slew = delay_and_slew(values, edge, header.slew_derate, output_volts)
                    energy = edge_energy(values, bench.held_volts(levels, (arc.related,)), edge, start, quiet,
                                         entered, direction == "rise", output_volts,
                                         meta["load"] * header.capacitance_unit_f,
                                         **_input(bench, arc.related, edge, capacitance, header, floor))
                except MeasureError as error:
                    raise MeasureError(f"slew {meta['slew']:g}, load {meta['load']:g}: {error}") from None
                point[f"dir_{edge}"] = direction
                point[f"delay_{edge}"] = delay / time_unit
                point[f"slew_{edge}"] = slew / time_unit
                point[f"power_{edge}"] = energy.written / energy_unit
                point[f"edge_{edge}"] = asdict(energy)
            points.append(point)
    senses = {(p["dir_r"], p["dir_f"]) for p in points}
    if senses == {("rise", "fall")}:
        sense, rising, falling = "positive_unate", "r", "f"
    elif senses == {("fall", "rise")}:
        sense, rising, falling = "negative_unate", "f", "r"
    else:
        raise MeasureError(f"output directions {sorted(senses)} are not unate")
    return dict(related=arc.related, pin=arc.pin, levels=arc.levels, when=pad.when(arc.levels, list(arc.levels)),
                sense=sense, slews=arc.slews, loads=arc.loads, points=points,
                cell_rise=_grid(points, arc.slews, arc.loads, f"delay_{rising}"),
                rise_transition=_grid(points, arc.slews, arc.loads, f"slew_{rising}"),
                cell_fall=_grid(points, arc.slews, arc.loads, f"delay_{falling}"),
                fall_transition=_grid(points, arc.slews, arc.loads, f"slew_{falling}"),
                rise_power=_grid(points, arc.slews, arc.loads, f"power_{rising}"),
                fall_power=_grid(points, arc.slews, arc.loads, f"power_{falling}"))


def _input_power(pad: Pad, bench: Bench, entry, results, statics: dict, capacitance: dict, header,
                 floor: float) -> dict:
    energy_unit = header.capacitance_unit_f * header.voltage_unit_v ** 2
    points = []
    for result in results:
        for meta, values in zip(result.deck.points, result.values):
            point = dict(slew=meta["slew"], deck=result.key)
            for edge, after in (("r", 1), ("f", 0)):
                levels = pad.full_levels(entry.levels)
                levels[entry.pin] = after
                entered = _entered(pad, statics, levels)
                try:
                    energy = edge_energy(values, bench.held_volts(levels, (entry.pin,)), edge,
                                         meta[f"start_{edge}"] * 1e-9, (meta[f"end_{edge}"] - meta["tail"]) * 1e-9,
                                         entered, **_input(bench, entry.pin, edge, capacitance, header, floor))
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
    left = [dict(kind="arc", name=f"{arc.related} to {arc.pin} when {whole.when(arc.levels, list(arc.levels))}")
            for arc in whole.arcs if (arc.related, arc.pin, tuple(sorted(arc.levels.items()))) not in kept]
    pins = [entry.pin for entry in sampled.input_power]
    return left + [dict(kind="input_power", name=entry.pin) for entry in whole.input_power if entry.pin not in pins]


PARTS = ("arcs", "inputs")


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

    # render every deck of the pad
    sweep = pad.sweep()
    decks = {"static": static_decks(bench, sweep, "function and static sweep")}
    for index, arc in enumerate(pad.arcs if "arcs" in parts else []):
        title = f"{arc.related} to {arc.pin} {pad.when(arc.levels, list(arc.levels))}"
        decks[f"arc{index}"] = edge_decks(bench, arc.related, arc.pin, arc.levels, arc.slews, arc.loads,
                                          arc.window_ns, title)
    for index, entry in enumerate(pad.input_power if "inputs" in parts else []):
        decks[f"input{index}"] = edge_decks(bench, entry.pin, None, entry.levels, entry.slews, [], entry.window_ns,
                                            f"{entry.pin} internal power")
    decks["capacitance"] = capacitance_decks(bench, pad.capacitance, "pin capacitance")
    ordered = [deck for group in decks.values() for deck in group]
    results = run_all(ordered, pad.peak_memory_mb, build, label=f"{cell} {corner_name}")
    by_group, position = {}, 0
    for name, group in decks.items():
        by_group[name] = results[position:position + len(group)]
        position += len(group)
    misses: list[dict] = []
    floor = limits()["bounds"]["energy_window_j"]

    # static sweep: truth table and static power of every state
    statics = {}
    for result in by_group["static"]:
        for levels, values in zip(result.deck.points, result.values):
            key = state_key(pad, levels)
            context = f"state {pad.when(levels)}"
            check_steady(values, bench.held_sources(), context)
            volts = bench.held_volts(levels)
            outputs = {o: level(values[f"v_{o.lower()}"], bench.pin_high(o), context) for o in pad.outputs}
            statics[key] = dict(levels=levels, power=static_power(values, volts), outputs=outputs,
                                by_pg=leakage_by_pg_pin(values, volts, list(pad.supplies),
                                                        {p: v["power"] for p, v in pad.pins.items()}),
                                deck=result.key)
    functions = {}
    for output in pad.outputs:
        table = {key: entry["outputs"][output] for key, entry in statics.items()}
        illegal = {bits for bits in itertools.product((0, 1), repeat=len(pad.logic_inputs)) if bits not in table}
        functions[output] = minimise(pad.logic_inputs, table, illegal)
        for key, entry in statics.items():
            if evaluate(functions[output], entry["levels"]) != entry["outputs"][output]:
                raise MeasureError(f"function {functions[output]} of {output} disagrees with the sweep")

    # leakage classes, partitioning the whole input space
    power_pins = [pg for pg, kind in pad.supplies.items() if kind.endswith("power")]
    classes = leakage_classes(pad.logic_inputs, statics, power_pins, state_key(pad, pad.base),
                              limits()["bounds"]["leakage_w"])
    leakage = [dict(when=c.when, power_w=c.power_w, least_w=c.least_w, greatest_w=c.greatest_w, spread=c.spread,
                    shares=c.shares, folded=c.folded,
                    members=[pad.when(dict(zip(pad.logic_inputs, key)), pad.logic_inputs) for key in c.members])
               for c in classes]

    # named states
    states = []
    for state in pad.states:
        levels = pad.full_levels(state.levels)
        entry = statics[state_key(pad, levels)]
        states.append(dict(name=state.name, levels=levels, when=pad.when(levels), power_w=entry["power"],
                           by_pg=entry["by_pg"]))

    # pin capacitance
    capacitance = {}
    for result in by_group["capacitance"]:
        meta = result.deck.points[0]
        rise, fall = pin_capacitance(result.values[0], meta["swing"])
        capacitance[meta["pin"]] = dict(rise=rise / header.capacitance_unit_f, fall=fall / header.capacitance_unit_f)

    # arcs: timing and internal power; an arc with a failed point is left out
    arcs = []
    for index, arc in enumerate(pad.arcs if "arcs" in parts else []):
        name = f"{arc.related} to {arc.pin} when {pad.when(arc.levels, list(arc.levels))}"
        try:
            arcs.append(_arc(pad, bench, arc, by_group[f"arc{index}"], statics, capacitance, header, floor))
        except MeasureError as error:
            misses.append(dict(kind="arc", name=name, reason=str(error)))

    # internal power of input pins; a table with a failed point is left out
    inputs = []
    for index, entry in enumerate(pad.input_power if "inputs" in parts else []):
        try:
            inputs.append(_input_power(pad, bench, entry, by_group[f"input{index}"], statics, capacitance, header,
                                       floor))
        except MeasureError as error:
            misses.append(dict(kind="input_power", name=entry.pin, reason=str(error)))

    # edge points whose transient ran a second time with a shorter largest step
    retried = [dict(deck=result.deck.title, slew=meta["slew"], load=meta["load"])
               for name, group in by_group.items() if name.startswith(("arc", "input"))
               for result in group for meta, values in zip(result.deck.points, result.values)
               if values.get("retries")]

    report = dict(cell=cell, corner=corner_name, kit=kit, sample=sample, temperature=corner.temperature,
                  functions=functions, states=states, leakage=leakage,
                  base_power_w=statics[state_key(pad, pad.base)]["power"], arcs=arcs, inputs=inputs,
                  capacitance=capacitance, misses=misses, left_out=left_out, retried=retried,
                  units=dict(time_s=time_unit, energy_j=energy_unit, leakage_w=header.leakage_power_unit_w,
                             capacitance_f=header.capacitance_unit_f),
                  statics=[dict(levels=v["levels"], power_w=v["power"], outputs=v["outputs"], by_pg=v["by_pg"])
                           for v in statics.values()])
    path = build / "results" / corner_name / f"{cell}{tag}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report, indent=1))
    return report
