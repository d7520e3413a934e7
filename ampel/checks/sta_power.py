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

RATE = 1e7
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


@dataclass(frozen=True)
class Case:
    """One toggling of the pad: its state, the pin the square wave drives and the external loads.

    In the output case the pad drives PAD, and OUT's source is counted as the
    energy of OUT's net. In the input case the board drives PAD through an
    ideal source, which takes 1/2 C V^2 back on each fall, so its energy is
    not counted and OpenSTA's switching power of PAD is taken out.
    """

    name: str
    levels: dict
    toggled: str
    loads_f: dict
    counted: bool
    watched: str


OUTPUT_CASE = Case("output", {"OE_N": 0}, "OUT", {"PAD": 10e-12}, True, "PAD")
INPUT_CASE = Case("input", {"OE_N": 1}, "PAD", {"IN": 0.1e-12, "IN_H": 0.1e-12}, False, "IN")
CASES = (OUTPUT_CASE, INPUT_CASE)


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
def netlist(cell: str, inputs: list[str], pad: str, outputs: list[str]) -> str:
    """One pad: its logic inputs on ports in0, in1, ..., its pad pin on inout port pad, its outputs on out0, ..."""
    ports = [f"in{index}" for index in range(len(inputs))]
    out_ports = [f"out{index}" for index in range(len(outputs))]
    connections = port_connections({pad: "pad", **dict(zip(inputs, ports)), **dict(zip(outputs, out_ports))})
    return (f"// one {cell}: logic inputs, its pad pin and its outputs on ports\n"
            f"module one_pad (pad, {', '.join(ports + out_ports)});\n  inout pad;\n  input {', '.join(ports)};\n"
            + (f"  output {', '.join(out_ports)};\n" if out_ports else "")
            + f"  {cell} {INSTANCE} ({', '.join(connections)});\nendmodule\n")


def tcl_word(item) -> str:
    """One Tcl word, braced where it holds a space, a bracket or a dollar."""
    text = str(item)
    return f"{{{text}}}" if any(c in text for c in " []$;\\") else text


def tcl_list(items) -> str:
    return "{" + " ".join(tcl_word(item) for item in items) + "}"


def sta_settings(library: Path, verilog: Path, inputs: list[str], outputs: list[str], pad: str, case: Case,
                 levels: dict[str, int], rate: float, slew_s: float) -> str:
    """Tcl variables that sta/power.tcl reads: ports, loads, slews and each pin's activity."""
    density = rate * 1e-9
    port_of = {pin: f"in{index}" for index, pin in enumerate(inputs)}
    port_of.update({pin: f"out{index}" for index, pin in enumerate(outputs)})
    port_of[pad] = "pad"
    loads = []
    for pin in [pad] + outputs:
        loads += [port_of[pin], f"{case.loads_f.get(pin, 0.0) * 1e12:.9g}"]
    activities = []
    for pin in inputs:
        if pin == case.toggled:
            activities += [pin, f"{density:.9g}", "0.5"]
        else:
            activities += [pin, "0", str(levels[pin])]
    # The board's PAD is set on the instance pin. Where the pad drives PAD,
    # OpenSTA gives it OUT's activity through PAD's function, and IN and IN_H
    # follow, which the check must see for itself.
    if case.toggled == pad:
        activities += [pad, f"{density:.9g}", "0.5"]
    return "\n".join([f"set library {tcl_word(library)}", f"set verilog {tcl_word(verilog)}",
                      "set top one_pad", f"set instance {INSTANCE}", f"set density {density:.9g}",
                      f"set loads {tcl_list(loads)}", f"set slews {tcl_list([port_of[case.toggled], f'{slew_s * 1e9:.9g}'])}",
                      f"set activities {tcl_list(activities)}"]) + "\n"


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


def run_opensta(library: Path, cell: str, levels: dict[str, int], case: Case, pad: str, outputs: list[str],
                rate: float, slew_s: float, folder: Path, sta: str = "sta") -> StaPower:
    """OpenSTA's power of one pad in a case, with sta/power.tcl filled in."""
    inputs = [pin for pin in levels if pin != pad]
    if case.toggled not in inputs and case.toggled != pad:
        raise CheckError(f"{case.toggled} is not a logic input of the state")
    folder.mkdir(parents=True, exist_ok=True)
    verilog = folder / "one_pad.v"
    verilog.write_text(netlist(cell, inputs, pad, outputs))
    script = folder / "power.tcl"
    template = data_folder("sta") / "power.tcl"
    script.write_text(f"# settings of ampel check sta-power, {case.name} case\n"
                      + sta_settings(Path(library).resolve(), verilog.resolve(), inputs, outputs, pad, case, levels,
                                     rate, slew_s)
                      + f"source {tcl_word(template.resolve())}\n")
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


def periodic_points(sources: list[str], toggled: str, watched: str, expression: str,
                    timing: Timing) -> tuple[list[str], list[str]]:
    """Control lines of the one point, and the names it prints.

    `sources` name the sources V<name> that hold a port at a fixed voltage;
    `expression` is their power into the bench. `watched` is the node whose
    swing is read.
    """
    window = f"from={timing.start_ns:.6g}n to={timing.stop_ns:.6g}n"
    lines = ["echo \"ampel point 0\"",
             f"tran {timing.ramp_ns / 50:.6g}n {timing.stop_ns:.6g}n 0 {timing.period_ns / 200:.6g}n",
             "let points = length(time)",
             "let tlast = time[length(time) - 1]",
             f"let pinput = v({toggled})*(-i(V{toggled}))",
             f"let ptot = {expression}",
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
    lines += [f"meas tran vout_low min v({watched}) {window}", f"meas tran vout_high max v({watched}) {window}"]
    names += ["vout_low", "vout_high"]
    lines += [f"print {name}" for name in names] + ["destroy all"]
    return lines, names


def periodic_deck(bench: Bench, levels: dict[str, int], case: Case, timing: Timing,
                  title: str) -> tuple[Deck, dict[str, float]]:
    """The deck, and the voltage of each held source by its name in the deck."""
    pad = bench.pad
    held = bench.held_volts(levels, exclude=(case.toggled,))
    pins = [pin for pin in held if pin not in pad.supplies]
    expression = bench.power_expression(list(held), levels)
    lines, names = periodic_points([net(name) for name in held], net(case.toggled), bench.node(case.watched),
                                   expression, timing)
    saved = [f"i(V{net(name)})" for name in held] + [f"v({bench.node(case.toggled)})", f"i(V{net(case.toggled)})",
                                                       f"v({bench.node(case.watched)})"]
    loads = []
    for pin, farads in case.loads_f.items():
        if farads > 0:
            loads += [f"Vload_{net(pin)} {bench.node(pin)} load_{net(pin)} 0",
                      f"Cload_{net(pin)} load_{net(pin)} 0 {farads:.6g}"]
    template = (data_folder("decks") / "periodic.sp").read_text()
    text = template.format(**bench._fields(title, PERIODIC_OPTIONS), supplies=bench.supplies_text(),
                           held="\n".join(f"V{net(pin)} {bench.node(pin)} 0 {held[pin]:g}" for pin in pins),
                           pulse=pulse_line(net(case.toggled), bench.node(case.toggled), bench.pin_high(case.toggled),
                                            timing),
                           loads="\n".join(loads) or "* none", instance=bench.instance_text(), saved=" ".join(saved),
                           points="\n".join(lines))
    point = dict(tstop_ns=timing.stop_ns, rate=timing.rate, periods=timing.periods)
    return Deck("periodic", title, text, [bench.netlist], [point], [names]), {net(n): v for n, v in held.items()}


def periodic_power(values: dict[str, float], volts: dict[str, float], timing: Timing, counted: bool = True) -> float:
    """Mean power over the measured periods: each held source's V times its charge, and the toggling source's
    energy where it is counted."""
    energy = values["e_in"] if counted else 0.0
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


def toggling_outputs(pad, pin: str) -> list[str]:
    """Outputs other than the pad pin that carry a logic signal."""
    return [name for name in pad.outputs if name != pin and not pad.pins[name].get("analog")]


@dataclass
class Simulated:
    """The periodic transient of a pad in one case and the power it gives."""

    bench: Bench
    levels: dict[str, int]
    case: Case
    timing: Timing
    values: dict[str, float]
    power: float
    cpu: str

    @property
    def state(self) -> str:
        return " ".join(f"{pin}={self.levels[pin]}" for pin in ("DM[2]", "DM[1]", "DM[0]", "SLOW", "OE_N")
                        if pin in self.levels)


def simulate(cell: str, corner_name: str, kit: str, build: Path, case: Case) -> Simulated:
    """ngspice's power of the pad in one case over whole periods."""
    pad = load_pad(cell)
    for name in (case.toggled, *case.levels):
        if name not in pad.logic_inputs:
            raise CheckError(f"{cell} has no logic input {name}")
    levels = pad.full_levels(case.levels)
    header = kit_header(corner_name, kit)
    bench = Bench(pad, corner_named(corner_name), build / "netlist" / f"{cell}.sp", header, kit)
    if not bench.netlist.exists():
        raise CheckError(f"{bench.netlist} does not exist; `ampel netlist {cell}` prepares it")
    timing = Timing(RATE, ramp_ns(bench, SLEW_S / header.time_unit_s))
    simulated = Simulated(bench, levels, case, timing, {}, math.nan, "")
    loads = ", ".join(f"{farads * 1e12:g} pF on {pin}" for pin, farads in case.loads_f.items())
    title = f"{case.name} case: {case.toggled} at {RATE:g} transitions/s, {loads}, {simulated.state}"
    deck, volts = periodic_deck(bench, levels, case, timing, title)
    try:
        result = run_all([deck], pad.peak_memory_mb, build, label=f"check sta-power, {case.name} case")[0]
    except DeckError as error:
        raise CheckError(str(error)) from None
    simulated.values = result.values[0]
    simulated.power = periodic_power(simulated.values, volts, timing, case.counted)
    if not simulated.power > 0:
        raise CheckError(f"ngspice gives {simulated.power:g} W over the measured periods")
    usage = build / "cache" / result.key / "usage.json"
    simulated.cpu = f"{json.loads(usage.read_text())['cpu_s']:.0f} s" if usage.exists() else "not recorded"
    return simulated


def power_verdict(error: float, cell: str, pending_rows: list[tuple[str, str]], case: str) -> str:
    """pass within the bound; past it a listed miss where the pending list names the cell's row of that case,
    else FAIL."""
    if abs(error) <= RELATIVE:
        return "pass"
    row = f"ampel:sta-power/{cell}/{case}"
    return f"listed miss ({row}):" if row in {key for key, _ in pending_rows} else "FAIL"


def check_case(cell: str, corner_name: str, kit: str, build: Path, library: Path, pending_rows: list,
               case: Case, sta: str = "sta") -> tuple[list[str], float]:
    """Lines of one case, and OpenSTA's second reading in it."""
    pad = load_pad(cell)
    pin = pad_pin(pad)
    outputs = toggling_outputs(pad, pin)
    levels = pad.full_levels(case.levels)

    # read OpenSTA's power, and the second reading of the inout pin
    logic = {name: levels[name] for name in pad.logic_inputs}
    opensta = run_opensta(library, cell, logic, case, pin, outputs, RATE, SLEW_S,
                          build / "checks" / corner_name / cell / f"sta_power_{case.name}", sta)
    doubled = double_reading(opensta, read_library(library), cell)
    twice = sum(reading.power for reading in doubled)
    board = opensta.switching_pins.get(pin, 0.0) if not case.counted else 0.0
    if not case.counted and pin not in opensta.switching_pins:
        raise CheckError(f"OpenSTA printed no switching power of {pin} in the {case.name} case")
    compared = opensta.total - twice - board

    # simulate whole periods in ngspice
    spice = simulate(cell, corner_name, kit, build, case)

    # compare
    lines = []
    error = (compared - spice.power) / spice.power
    verdict = power_verdict(error, cell, pending_rows, case.name)
    loads = ", ".join(f"{farads * 1e12:g} pF on {name}" for name, farads in case.loads_f.items())
    taken = f"less {pin}'s switching power {board:.6g} W (the board's) " if board else ""
    lines.append(f"{verdict} {case.name} case at {spice.state}: OpenSTA {compared:.6g} W (total {opensta.total:.6g} W "
                 f"{taken}less the second reading {twice:.6g} W) against ngspice {spice.power:.6g} W ({error:+.2%}); "
                 f"{case.toggled} at {RATE:g} transitions/s, slew {SLEW_S * 1e9:g} ns, {loads} (net "
                 f"{opensta.net_capacitance.get(pin, '?')} pF on {pin} in OpenSTA), {spice.timing.periods} periods of "
                 f"{spice.timing.period_ns:g} ns after {spice.timing.settle}, ngspice "
                 f"{'counts' if case.counted else 'leaves out'} {case.toggled}'s source "
                 f"({spice.values['e_in'] / (spice.timing.periods * spice.timing.period_ns * 1e-9):.6g} W), deck CPU "
                 f"{spice.cpu}")
    for reading in doubled:
        lines.append(f"note {case.name} case: OpenSTA reads {pin}'s group related to {reading.related} when "
                     f"\"{reading.when}\" again as {pin}'s input power, {reading.power:.6g} W, taken out above")

    # check OpenSTA's toggle rates of the toggling pins
    for name in [pin] + outputs:
        activity = opensta.rates.get(name)
        ok = activity is not None and abs(activity - RATE) <= DIGITS_SHARE * RATE
        lines.append(f"{'pass' if ok else 'FAIL'} {case.name} case: {name} toggles at "
                     f"{activity if activity is not None else 'no'} transitions/s in OpenSTA, against {RATE:g}")

    # check that the transient repeats and the watched output swings
    first, last, change = drift(spice.values, spice.timing)
    lines.append(f"{'pass' if abs(change) <= DRIFT else 'FAIL'} {case.name} case periodic: first measured period "
                 f"{first:.6g} J, last {last:.6g} J ({change:+.3%} of the mean)")
    high = spice.bench.pin_high(case.watched)
    low_v, high_v = spice.values["vout_low"], spice.values["vout_high"]
    ok = high_v - low_v >= SWING * high
    lines.append(f"{'pass' if ok else 'FAIL'} {case.name} case swing: {case.watched} between {low_v:.4g} V and "
                 f"{high_v:.4g} V against {high:g} V")
    return lines, twice


def check(cell: str, corner_name: str, kit: str, build: Path, library: Path, pending: Path,
          sta: str = "sta", cases: tuple[Case, ...] = None) -> list[str]:
    for path, what in ((library, "library"), (pending, "pending list")):
        if not Path(path).exists():
            raise CheckError(f"{what} {path} does not exist")
    pending_rows = rows(Path(pending).read_text())
    lines, seconds = [], {}
    for case in cases or CASES:
        found, twice = check_case(cell, corner_name, kit, build, library, pending_rows, case, sta)
        lines += found
        seconds[case.name] = twice

    # match the second reading against the pending list
    listed = DOUBLE_ROW in {key for key, _ in pending_rows}
    read_twice = any(seconds.values())
    ok = listed == read_twice
    figures = ", ".join(f"{seconds[name]:.6g} W in the {name} case" for name in seconds)
    lines.append(f"{'pass' if ok else 'FAIL'} double reading: OpenSTA reads the inout pin's groups a second time as "
                 f"input power ({figures}); {DOUBLE_ROW} {'is' if listed else 'is not'} on {pending}")
    return lines


def main(args) -> int:
    library = args.library or args.build / "cells" / args.corner / f"{args.cell}.lib"
    return report(RUN, args, lambda: check(args.cell, args.corner, args.kit, args.build, library, args.pending))
