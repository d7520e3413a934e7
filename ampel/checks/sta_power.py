"""OpenSTA's power of a toggling pad against one ngspice transient"""

from __future__ import annotations

import json
import math
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

from ampel.bench.render import Bench, Deck, ramp_ns
from ampel.bench.runner import DeckError, run_all
from ampel.checks import CheckError, report
from ampel.checks.sta_leakage import FIGURES, INSTANCE, KNOWN, MARK, run_tcl
from ampel.kit.verilog import connections as port_connections
from ampel.kit.corners import corner as corner_named
from ampel.kit.header import kit_header
from ampel.liberty import access
from ampel.liberty.reader import read_library
from ampel.liberty.tree import unquote
from ampel.pad import load_pad, net
from ampel.pending import rows
from ampel.resources import data_folder

TOGGLED = "OUT"
STATE = {"OE_N": 0}
RATE = 1e7
LOAD_F = 10e-12
SLEW_S = 1e-9
LEAD_NS = 20.0
SETTLE_PERIODS = 2
PERIODS = 4
RELATIVE = 0.05
DRIFT = 0.01
SWING = 0.9
DOUBLE_ROW = "ampel:sta-power/inout-double-reading"
RUN = "sta-power"

# Keep the trapezoidal rule in the periodic deck: meas integ adds trapezoids
# over ngspice's time points, which match that rule's own charge. Under gear,
# with the 1 ns largest step, a switched 1 pF load drew 2.3 % less charge than
# C V, and the gpiov2 deck gave 0.2 % less power than under trap.
PERIODIC_OPTIONS = "abstol=1e-10 rshunt=1e15"

# OpenSTA prints its per-pin figures with three digits; a sum of them agrees
# with the report's six-digit figure to half a unit in the last digit of each.
DIGITS_SHARE = 0.005

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?:inf|nan)"
FIND = re.compile(r"find power (\S+)")
HEADER = re.compile(r"internal (output|input) (\S+)/(\S+) cap (\S+)")
COLUMNS = re.compile(r"\s*when\s+act/ns\s+duty\s+(?:wgt\s+)?energy\s+power\s*")
OUTPUT_ROW = re.compile(rf"(\S+) -> (\S+) (.*?)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})"
                        rf" (\S.*)")
INPUT_ROW = re.compile(rf" (\S+) (.*?)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) (\S.*)")
SWITCHING = re.compile(rf"switching (\S+)/(\S+) activity = ({NUMBER}) volt = ({NUMBER}) ({NUMBER})")
LEAKAGE_TOTAL = re.compile(rf"leakage (\S+)/(\S+) ({NUMBER})")
LEAKAGE_PART = re.compile(rf"leakage \S+ \S+ (?:.* ({NUMBER}) \* ({NUMBER})|-- ({NUMBER}))"
                          rf"|leakage \S+/\S+ \S+=1 ({NUMBER})")
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*(?:\[\d+\])?")


@dataclass
class Timing:
    """A square wave on the toggled pin: a lead, settling periods, then the measured periods."""

    rate: float
    ramp_ns: float
    settle: int = SETTLE_PERIODS
    periods: int = PERIODS
    lead_ns: float = LEAD_NS

    @property
    def period_ns(self) -> float:
        return 2e9 / self.rate

    @property
    def start_ns(self) -> float:
        return self.lead_ns + self.settle * self.period_ns

    @property
    def stop_ns(self) -> float:
        return self.start_ns + self.periods * self.period_ns


@dataclass
class Reading:
    """One internal_power group as OpenSTA reads it, from its debug line."""

    kind: str
    pin: str
    related: str | None
    when: str
    power: float


@dataclass
class StaPower:
    """OpenSTA's report line for the pad and its per-pin debug figures, in W."""

    internal: float
    switching: float
    leakage: float
    total: float
    readings: list[Reading] = field(default_factory=list)
    switching_pins: dict[str, float] = field(default_factory=dict)
    rates: dict[str, float] = field(default_factory=dict)
    net_capacitance: dict[str, str] = field(default_factory=dict)
    leakage_pg: dict[str, float] = field(default_factory=dict)


# OpenSTA side
def netlist(cell: str, inputs: list[str], driven: str) -> str:
    """One pad: its logic inputs as ports in0, in1, ..., the driven pin on the inout port pad."""
    ports = [f"in{index}" for index in range(len(inputs))]
    connections = port_connections({driven: "pad", **dict(zip(inputs, ports))})
    return (f"// one {cell}, logic inputs as ports, {driven} on port pad\n"
            f"module one_pad (pad, {', '.join(ports)});\n  inout pad;\n  input {', '.join(ports)};\n"
            f"  {cell} {INSTANCE} ({', '.join(connections)});\nendmodule\n")


def sta_script(library: Path, verilog: Path, inputs: list[str], levels: dict[str, int], toggled: str, rate: float,
               slew_s: float, load_f: float) -> str:
    density = f"{rate * 1e-9:.9g}"
    lines = [f"read_liberty {library}", f"read_verilog {verilog}", "link_design one_pad",
             "set_cmd_units -time ns -capacitance pF",
             f"set_load {load_f * 1e12:.9g} [get_ports pad]",
             f"set_input_transition {slew_s * 1e9:.9g} [get_ports in{inputs.index(toggled)}]"]

    # Set the default input density to the rate: where the pad pin is the
    # related pin of another pin's groups, OpenSTA 3.1.0 reads its toggle rate
    # from the top-level inout port, which takes that default (0.1 per ns
    # unset), not the rate it drives. Every logic input is set by pin below.
    lines.append(f"set_power_activity -input -density {density} -duty 0.5")
    for pin in inputs:
        if pin == toggled:
            lines.append(f"set_power_activity -pins [get_pins {{{INSTANCE}/{pin}}}] -density {density} -duty 0.5")
        else:
            lines.append(f"set_power_activity -pins [get_pins {{{INSTANCE}/{pin}}}] -density 0 -duty {levels[pin]}")
    lines += ["sta::set_debug power 2", f"puts \"{MARK} {RUN}\"",
              f"report_power -instances [get_cells {INSTANCE}] -digits 6"]
    return "\n".join(lines) + "\n"


def _number(text: str, number: int, what: str) -> float:
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise CheckError(f"OpenSTA line {number}: {what} {text!r} is not a number")
    return value


def _debug(power: StaPower, body: str, number: int, block: tuple[str, str] | None) -> tuple[str, str] | None:
    """Take one debug line into `power`; the block is the pin whose groups the rows belong to."""
    if FIND.fullmatch(body) or COLUMNS.fullmatch(body) or LEAKAGE_PART.fullmatch(body):
        return block
    found = HEADER.fullmatch(body)
    if found:
        pin = found.group(3).replace("\\", "")
        if found.group(1) == "output":
            power.net_capacitance[pin] = found.group(4)
        return found.group(1), pin
    found = SWITCHING.fullmatch(body)
    if found:
        pin = found.group(2).replace("\\", "")
        power.rates[pin] = _number(found.group(3), number, "activity")
        power.switching_pins[pin] = _number(found.group(5), number, "switching power")
        return None
    found = LEAKAGE_TOTAL.fullmatch(body)
    if found:
        power.leakage_pg[found.group(2)] = _number(found.group(3), number, "leakage")
        return None
    if block and block[0] == "output":
        found = OUTPUT_ROW.fullmatch(body)
        if found:
            related = None if found.group(1) == "-" else found.group(1).replace("\\", "")
            power.readings.append(Reading("output", block[1], related, found.group(3).strip(),
                                          _number(found.group(8), number, "internal power")))
            return block
    if block and block[0] == "input":
        found = INPUT_ROW.fullmatch(body)
        if found:
            power.readings.append(Reading("input", block[1], None, found.group(2).strip(),
                                          _number(found.group(6), number, "internal power")))
            return block
    raise CheckError(f"OpenSTA line {number} is not a power debug line: power: {body.strip()[:100]}")


def parse_power(text: str) -> StaPower:
    """The report line and every debug line of one run; a line that is neither fails."""
    power = StaPower(math.nan, math.nan, math.nan, math.nan)
    marked, reported, found_debug, block = False, False, False, None
    for number, line in enumerate(text.splitlines(), 1):
        if line == f"{MARK} {RUN}":
            marked = True
            continue
        if line.startswith("power: "):
            found_debug = True
            block = _debug(power, line[len("power: "):], number, block)
            continue
        figures = FIGURES.match(line)
        if figures and marked and not reported:
            power.internal, power.switching, power.leakage, power.total = (
                _number(value, number, "report figure") for value in figures.groups())
            reported = True
            continue
        if not any(pattern.match(line) for pattern in KNOWN):
            raise CheckError(f"OpenSTA line {number} is not part of a power report: {line.strip()[:100]}")
    if not reported:
        raise CheckError(f"OpenSTA printed no power report line for {INSTANCE}")
    if not found_debug:
        raise CheckError("OpenSTA printed no power debug lines (sta::set_debug power 2)")

    # check that the per-pin figures add up to the report's
    sums = {"internal": ([r.power for r in power.readings], power.internal),
            "switching": (list(power.switching_pins.values()), power.switching),
            "leakage": (list(power.leakage_pg.values()), power.leakage)}
    for name, (parts, reported_value) in sums.items():
        bound = DIGITS_SHARE * sum(abs(part) for part in parts) + 1e-6 * abs(reported_value) + 1e-15
        if abs(sum(parts) - reported_value) > bound:
            raise CheckError(f"OpenSTA's {name} debug lines add up to {sum(parts):.6g} W, its report says "
                             f"{reported_value:.6g} W")
    return power


def run_opensta(library: Path, cell: str, levels: dict[str, int], toggled: str, driven: str, rate: float,
                slew_s: float, load_f: float, folder: Path, sta: str = "sta") -> StaPower:
    """OpenSTA's power of one pad with `toggled` at `rate` transitions/s and `driven` on a loaded port."""
    inputs = [pin for pin in levels if pin != driven]
    if toggled not in inputs:
        raise CheckError(f"{toggled} is not a logic input of the state")
    folder.mkdir(parents=True, exist_ok=True)
    verilog = folder / "one_pad.v"
    verilog.write_text(netlist(cell, inputs, driven))
    script = folder / "power.tcl"
    script.write_text(sta_script(Path(library).resolve(), verilog.resolve(), inputs, levels, toggled, rate, slew_s,
                                 load_f))
    return parse_power(run_tcl(script, folder, sta))


def double_reading(power: StaPower, library, cell_name: str) -> list[Reading]:
    """Input readings of an inout pin's groups that have a related pin, which OpenSTA also reads as output."""
    cell = access.cell(library, cell_name)
    doubled = []
    for name, pin in access.pins(cell, library).items():
        if unquote(pin.attribute("direction") or "") != "inout":
            continue
        groups = access.internal_powers(pin)
        readings = [r for r in power.readings if r.kind == "input" and r.pin == name]
        if len(readings) != len(groups):
            raise CheckError(f"OpenSTA printed {len(readings)} input readings of {name}, which has "
                             f"{len(groups)} internal_power groups")
        for group, reading in zip(groups, readings):
            written = set(NAME.findall(unquote(group.attribute("when") or "")))
            if set(NAME.findall(reading.when.replace("\\", ""))) != written:
                raise CheckError(f"input reading of {name} when \"{reading.when}\" does not pair with its group "
                                 f"when \"{unquote(group.attribute('when') or '')}\"")
            related = group.attribute("related_pin")
            if related is not None:
                doubled.append(replace(reading, related=unquote(related)))
    return doubled


# ngspice side
def pulse_line(name: str, node: str, high: float, timing: Timing) -> str:
    """Square wave whose mid-swing points lie half a period apart."""
    width = timing.period_ns / 2 - timing.ramp_ns
    if width <= 0:
        raise CheckError(f"a ramp of {timing.ramp_ns:g} ns does not fit in half a period of {timing.period_ns:g} ns")
    return (f"V{name} {node} 0 PULSE(0 {high:g} {timing.lead_ns:.6g}n {timing.ramp_ns:.6g}n {timing.ramp_ns:.6g}n "
            f"{width:.6g}n {timing.period_ns:.6g}n)")


def periodic_points(sources: list[str], toggled: str, driven: str, expression: str,
                    timing: Timing) -> tuple[list[str], list[str]]:
    """Control lines of the one point, and the names it prints.

    `sources` name the sources V<name> that hold a port at a fixed voltage;
    `expression` is their power into the bench.
    """
    window = f"from={timing.start_ns:.6g}n to={timing.stop_ns:.6g}n"
    lines = ["echo \"ampel point 0\"",
             f"tran {timing.ramp_ns / 50:.6g}n {timing.stop_ns:.6g}n 0 {timing.period_ns / 200:.6g}n",
             "let points = length(time)",
             "let tlast = time[length(time) - 1]",
             f"let pinput = v({toggled})*(-i(V{toggled}))",
             f"let ptot = {expression} + pinput",
             f"meas tran e_in integ pinput {window}"]
    names = ["points", "tlast", "e_in"]

    # measure every held source's charge over the measured periods
    for source in sources:
        lines.append(f"meas tran q_{source.lower()} integ i(V{source}) {window}")
        names.append(f"q_{source.lower()}")

    # measure each period's energy, for the drift
    for index in range(timing.periods):
        start = timing.start_ns + index * timing.period_ns
        lines.append(f"meas tran e_period{index} integ ptot from={start:.6g}n to={start + timing.period_ns:.6g}n")
        names.append(f"e_period{index}")
    lines += [f"meas tran vout_low min v({driven}) {window}", f"meas tran vout_high max v({driven}) {window}"]
    names += ["vout_low", "vout_high"]
    lines += [f"print {name}" for name in names] + ["destroy all"]
    return lines, names


def periodic_deck(bench: Bench, levels: dict[str, int], toggled: str, driven: str, timing: Timing, load_f: float,
                  title: str) -> tuple[Deck, dict[str, float]]:
    """The deck, and the voltage of each held source by its name in the deck."""
    pad = bench.pad
    held = bench.held_volts(levels, exclude=(toggled, driven))
    pins = [pin for pin in held if pin not in pad.supplies]
    expression = bench.power_expression(list(held), levels)

    # Count OUT's own source as well: the edge benches put the switching input's
    # energy into each arc's internal energy, and the half C V^2 they take out
    # on a rise comes back on the fall. OUT's net switching belongs to the port
    # that drives it, not to the pad.
    lines, names = periodic_points([net(name) for name in held], net(toggled), bench.node(driven), expression,
                                   timing)
    saved = [f"i(V{net(name)})" for name in held] + [f"v({bench.node(toggled)})", f"i(V{net(toggled)})",
                                                       f"v({bench.node(driven)})"]
    template = (data_folder("decks") / "periodic.sp").read_text()
    text = template.format(**bench._fields(title, PERIODIC_OPTIONS), supplies=bench.supplies_text(),
                           held="\n".join(f"V{net(pin)} {bench.node(pin)} 0 {held[pin]:g}" for pin in pins),
                           pulse=pulse_line(net(toggled), bench.node(toggled), bench.pin_high(toggled), timing),
                           load=f"Vload {bench.node(driven)} load_{net(driven)} 0\n"
                                f"Cload load_{net(driven)} 0 {load_f:.6g}",
                           instance=bench.instance_text(), saved=" ".join(saved), points="\n".join(lines))
    point = dict(tstop_ns=timing.stop_ns, rate=timing.rate, periods=timing.periods, load_f=load_f)
    return Deck("periodic", title, text, [bench.netlist], [point], [names]), {net(n): v for n, v in held.items()}


def periodic_power(values: dict[str, float], volts: dict[str, float], timing: Timing) -> float:
    """Mean power over the measured periods: each held source's V times its charge, and the toggling source's energy."""
    energy = values["e_in"]
    for name, voltage in volts.items():
        energy += voltage * -values[f"q_{name.lower()}"]
    return energy / (timing.periods * timing.period_ns * 1e-9)


def drift(values: dict[str, float], timing: Timing) -> tuple[float, float, float]:
    """Energy of the first and the last measured period, and their difference over the mean period energy."""
    energies = [values[f"e_period{index}"] for index in range(timing.periods)]
    mean = sum(energies) / len(energies)
    if mean == 0:
        raise CheckError("the measured periods hold no energy")
    return energies[0], energies[-1], (energies[-1] - energies[0]) / abs(mean)


# check
def pad_pin(pad) -> str:
    found = [name for name, pin in pad.pins.items() if pin.get("is_pad")]
    if len(found) != 1:
        raise CheckError(f"{pad.cell} has {len(found)} pad pins, not one")
    return found[0]


@dataclass
class Simulated:
    """The periodic transient of a pad and the power it gives."""

    bench: Bench
    levels: dict[str, int]
    driven: str
    timing: Timing
    values: dict[str, float]
    power: float
    cpu: str

    @property
    def state(self) -> str:
        return " ".join(f"{pin}={self.levels[pin]}" for pin in ("DM[2]", "DM[1]", "DM[0]", "SLOW", "OE_N")
                        if pin in self.levels)


def simulate(cell: str, corner_name: str, kit: str, build: Path) -> Simulated:
    """ngspice's power of the pad with OUT toggling at RATE into LOAD_F, over whole periods."""
    pad = load_pad(cell)
    for name in (TOGGLED, *STATE):
        if name not in pad.logic_inputs:
            raise CheckError(f"{cell} has no logic input {name}")
    driven = pad_pin(pad)
    levels = pad.full_levels(STATE)
    header = kit_header(corner_name, kit)
    bench = Bench(pad, corner_named(corner_name), build / "netlist" / f"{cell}.sp", header, kit)
    if not bench.netlist.exists():
        raise CheckError(f"{bench.netlist} does not exist; `ampel netlist {cell}` prepares it")
    timing = Timing(RATE, ramp_ns(bench, SLEW_S / header.time_unit_s))
    simulated = Simulated(bench, levels, driven, timing, {}, math.nan, "")
    title = f"{TOGGLED} at {RATE:g} transitions/s into {LOAD_F * 1e12:g} pF on {driven}, {simulated.state}"
    deck, volts = periodic_deck(bench, levels, TOGGLED, driven, timing, LOAD_F, title)
    try:
        result = run_all([deck], pad.peak_memory_mb, build, label="check sta-power")[0]
    except DeckError as error:
        raise CheckError(str(error)) from None
    simulated.values = result.values[0]
    simulated.power = periodic_power(simulated.values, volts, timing)
    if not simulated.power > 0:
        raise CheckError(f"ngspice gives {simulated.power:g} W over the measured periods")
    usage = build / "cache" / result.key / "usage.json"
    simulated.cpu = f"{json.loads(usage.read_text())['cpu_s']:.0f} s" if usage.exists() else "not recorded"
    return simulated


def power_verdict(error: float, cell: str, pending_rows: list[tuple[str, str]]) -> str:
    """pass within the bound; past it a listed miss where the pending list names the cell's row, else FAIL."""
    if abs(error) <= RELATIVE:
        return "pass"
    row = f"ampel:sta-power/{cell}"
    return f"listed miss ({row}):" if row in {key for key, _ in pending_rows} else "FAIL"


def check(cell: str, corner_name: str, kit: str, build: Path, library: Path, pending: Path,
          sta: str = "sta") -> list[str]:
    for path, what in ((library, "library"), (pending, "pending list")):
        if not Path(path).exists():
            raise CheckError(f"{what} {path} does not exist")
    pad = load_pad(cell)
    driven = pad_pin(pad)
    levels = pad.full_levels(STATE)

    # read OpenSTA's power, with and without the second reading
    logic = {pin: levels[pin] for pin in pad.logic_inputs}
    opensta = run_opensta(library, cell, logic, TOGGLED, driven, RATE, SLEW_S, LOAD_F,
                          build / "checks" / corner_name / cell / "sta_power", sta)
    doubled = double_reading(opensta, read_library(library), cell)
    twice = sum(reading.power for reading in doubled)
    output_reading = opensta.total - twice

    # simulate whole periods in ngspice
    spice = simulate(cell, corner_name, kit, build)

    # compare the output reading with ngspice
    lines = []
    error = (output_reading - spice.power) / spice.power
    verdict = power_verdict(error, cell, rows(Path(pending).read_text()))
    lines.append(f"{verdict} power at {spice.state}: OpenSTA output reading "
                 f"{output_reading:.6g} W against ngspice {spice.power:.6g} W ({error:+.2%}); {TOGGLED} at "
                 f"{RATE:g} transitions/s, slew {SLEW_S * 1e9:g} ns, {driven} load {LOAD_F * 1e12:g} pF external "
                 f"(net {opensta.net_capacitance.get(driven, '?')} pF in OpenSTA), {spice.timing.periods} periods of "
                 f"{spice.timing.period_ns:g} ns after {spice.timing.settle}, deck CPU {spice.cpu}")

    # match the second reading against the pending list
    listed = DOUBLE_ROW in {key for key, _ in rows(Path(pending).read_text())}
    pins = sorted({reading.pin for reading in doubled})
    ok = listed == (twice != 0)
    groups = f"{len(doubled)} internal_power group{'' if len(doubled) == 1 else 's'}"
    lines.append(f"{'pass' if ok else 'FAIL'} double reading: OpenSTA reads {groups} of "
                 f"{'/'.join(pins) or 'no inout pin'} again as input power, {twice:.6g} W; total {opensta.total:.6g} W "
                 f"with it, {output_reading:.6g} W without; {DOUBLE_ROW} {'is' if listed else 'is not'} on {pending}")

    # check OpenSTA's toggle rate of the driven pin
    activity = opensta.rates.get(driven)
    ok = activity is not None and abs(activity - RATE) <= DIGITS_SHARE * RATE
    lines.append(f"{'pass' if ok else 'FAIL'} {driven} toggles at {activity if activity is not None else 'no'} "
                 f"transitions/s in OpenSTA, against {RATE:g}")

    # check that the transient repeats and the pad drives its load
    first, last, change = drift(spice.values, spice.timing)
    lines.append(f"{'pass' if abs(change) <= DRIFT else 'FAIL'} periodic: first measured period {first:.6g} J, "
                 f"last {last:.6g} J ({change:+.3%} of the mean)")
    high = spice.bench.pin_high(driven)
    low_v, high_v = spice.values["vout_low"], spice.values["vout_high"]
    ok = high_v - low_v >= SWING * high
    lines.append(f"{'pass' if ok else 'FAIL'} swing: {driven} between {low_v:.4g} V and {high_v:.4g} V "
                 f"against {high:g} V")
    return lines


def main(args) -> int:
    library = args.library or args.build / "cells" / args.corner / f"{args.cell}.lib"
    return report(RUN, args, lambda: check(args.cell, args.corner, args.kit, args.build, library, args.pending))
