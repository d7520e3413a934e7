"""Deck rendering"""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from ampel.kit.corners import Corner, models_lib
from ampel.pad import Pad
from ampel.resources import data_folder

MAX_POINTS = 8
RELTOL = "1e-4"

# Static decks run at reltol 1e-3: against 1e-4 their static power moved by at
# most 10 pW (`ampel noise`), at a third of the CPU time.
STATIC_RELTOL = "1e-3"
ITL1 = 500
ITL4 = 100
MAX_TIME_POINTS = 20000
TAIL_NS = 100.0

# Every node gets 1 POhm to ground (rshunt): a state with ENABLE_H low and
# ENABLE_VDDIO high leaves an input-buffer node undriven, and its transient did
# not finish in 5 minutes without it. The shunts add about 5 pW at 3.3 V.
STATIC_OPTIONS = "method=gear rshunt=1e15"

# Edge decks take abstol 0.1 nA: the default 1 pA at reltol 1e-4 costs four times the
# Newton iterations, for charges a thousand times below the energies' resolution.
EDGE_OPTIONS = "method=gear abstol=1e-10 rshunt=1e15"
WINDOWS = 7
RETRY_STEP_DIVISOR = 10


@dataclass
class Deck:
    """One rendered deck and the values each of its points must print."""

    kind: str
    title: str
    text: str
    includes: list[Path]
    points: list[dict]
    expected: list[list[str]] = field(default_factory=list)


@dataclass
class Bench:
    pad: Pad
    corner: Corner
    netlist: Path
    header: object
    kit: str = "sky130A"
    reltol: str = RELTOL
    static_reltol: str = STATIC_RELTOL

    # voltages
    def supply_voltage(self, supply: str) -> float:
        return self.corner.supply_voltages()[supply]

    def pin_high(self, pin: str) -> float:
        return self.supply_voltage(self.pad.pins[pin]["power"])

    def netlist_from_run(self) -> str:
        """Netlist path as a run folder (BUILD/runs/WORKER) sees BUILD/netlist/CELL.sp.

        A relative path keeps the deck text, and so its cache key, the same in
        a copy of the project, where signoff's planted faults rebuild.
        """
        return f"../../{self.netlist.parent.name}/{self.netlist.name}"

    def node(self, pin: str) -> str:
        """Bench node of a pin; an open pin's node carries the prefix open_."""
        return f"open_{pin}" if pin in self.pad.open else pin

    def ports(self) -> list[str]:
        lines = Path(self.netlist).read_text().splitlines()
        for index, line in enumerate(lines):
            if line.upper().startswith(".SUBCKT") and line.split()[1] == self.pad.cell:
                tokens = line.split()[2:]
                for following in lines[index + 1:]:
                    if not following.startswith("+"):
                        break
                    tokens += following[1:].split()
                return [t for t in tokens if "=" not in t]
        raise ValueError(f"{self.netlist}: no .SUBCKT {self.pad.cell}")

    # common deck text
    def _fields(self, title: str, options: str = STATIC_OPTIONS, reltol: str | None = None) -> dict:
        return dict(cell=self.pad.cell, corner=self.corner.name, title=title, max_points=MAX_TIME_POINTS,
                    models=models_lib(self.kit), section=self.corner.section, netlist=self.netlist_from_run(),
                    temperature=f"{self.corner.temperature:g}", reltol=reltol or self.reltol, itl1=ITL1, itl4=ITL4,
                    options=options)

    def supplies_text(self) -> str:
        return "\n".join(f"V{name} {name} 0 {self.supply_voltage(name):g}" for name in self.pad.supplies)

    def instance_text(self) -> str:
        nodes = self.ports()
        for port in nodes:
            if port not in self.pad.supplies and port not in self.pad.pins and port not in self.pad.open:
                raise ValueError(f"{self.pad.path}: port {port} of {self.pad.cell} is neither supply, pin nor open")
        named = [self.node(port) for port in nodes]
        return "Xdut " + " ".join(named) + f" {self.pad.cell}"

    def held_sources(self, exclude: tuple[str, ...] = ()) -> list[str]:
        """Every bench source that holds a port: supplies then held pins."""
        return list(self.pad.supplies) + [p for p in self.pad.held_pins() if p not in exclude]

    def held_volts(self, levels: dict[str, int], exclude: tuple[str, ...] = ()) -> dict[str, float]:
        """Voltage of every bench source that holds a port, at the given pin levels."""
        volts = {}
        for source in self.held_sources(exclude=exclude):
            if source in self.pad.supplies:
                volts[source] = self.supply_voltage(source)
            else:
                volts[source] = self.pin_high(source) if levels.get(source) else 0.0
        return volts

    def power_expression(self, sources: list[str], levels: dict[str, int]) -> str:
        """ngspice expression of the power delivered into the pad, sum of V times current."""
        volts = self.held_volts(levels)
        terms = [f"{volts[s]:g}*(-i(V{s}))" for s in sources if volts[s]]
        return " + ".join(terms) if terms else "0*time"


def chunks(items: list, size: int = MAX_POINTS) -> list[list]:
    return [items[i:i + size] for i in range(0, len(items), size)]


def _ns(value: float) -> str:
    return f"{value:.6g}n"


def _print(names: list[str]) -> list[str]:
    return [f"print {name}" for name in names]


def _transient(step: float, tstop: float, largest: float) -> list[str]:
    """A transient that stops short (timestep too small) runs again with a tenth of the largest step.

    The retry count and the last time point are printed with the point; the
    runner fails a point whose retry stops short as well.
    """
    return [f"tran {_ns(step)} {_ns(tstop)} 0 {_ns(largest)}",
            "let retries = 0",
            f"if time[length(time) - 1] < {tstop * (1 - 1e-9) * 1e-9:.12g}",
            "destroy all",
            f"tran {_ns(step)} {_ns(tstop)} 0 {_ns(largest / RETRY_STEP_DIVISOR)}",
            "let retries = 1",
            "end",
            "let tlast = time[length(time) - 1]"]


# static bench
def static_decks(bench: Bench, combos: list[dict[str, int]], title: str) -> list[Deck]:
    pad = bench.pad
    held = pad.held_pins()
    order = [p for p in pad.order if p in held] + [p for p in held if p not in pad.order]
    tstop = 10.0 + 20.0 * len(order) + pad.settle_ns
    sources = bench.held_sources()
    template = (data_folder("decks") / "static.sp").read_text()
    decks = []
    for group in chunks(combos):
        lines, expected = [], []
        for index, combo in enumerate(group):
            names = []
            lines.append(f"echo \"ampel point {index}\"")
            for position, pin in enumerate(order):
                volts = bench.pin_high(pin) if combo.get(pin, 0) else 0.0
                start = 10.0 + 20.0 * position
                lines.append(f"alter @V{pin}[pwl] = [ 0 0 {_ns(start)} 0 {_ns(start + 1)} {volts:g} ]")
            lines.append(f"tran {_ns(1)} {_ns(tstop)} 0 {_ns(pad.settle_ns / 200)}")
            lines.append(f"let points = length(time)")
            names.append("points")
            for source in sources:
                lines.append(f"meas tran i_{source.lower()} avg i(V{source}) from={_ns(tstop - TAIL_NS)} to={_ns(tstop)}")
                lines.append(f"meas tran iprev_{source.lower()} avg i(V{source}) from={_ns(tstop - 2 * TAIL_NS)} to={_ns(tstop - TAIL_NS)}")
                names += [f"i_{source.lower()}", f"iprev_{source.lower()}"]
            for output in pad.outputs:
                lines.append(f"meas tran v_{output.lower()} avg v({bench.node(output)}) "
                             f"from={_ns(tstop - TAIL_NS)} to={_ns(tstop)}")
                names.append(f"v_{output.lower()}")
            lines += _print(names)
            lines.append("destroy all")
            expected.append(names)
        text = template.format(**bench._fields(title, reltol=bench.static_reltol), supplies=bench.supplies_text(),
                               held="\n".join(f"V{pin} {pin} 0 PWL(0 0 1n 0)" for pin in held),
                               instance=bench.instance_text(),
                               saved=" ".join(f"i(V{s})" for s in sources) + " " + " ".join(f"v({bench.node(o)})" for o in pad.outputs),
                               points="\n".join(lines))
        decks.append(Deck("static", title, text, [bench.netlist], group, expected))
    return decks


# edge bench
def ramp_ns(bench: Bench, slew: float) -> float:
    """Full 0 to 100 % ramp in ns for an index slew.

    Liberty's transition times times slew_derate_from_library give the time
    between the slew thresholds, so the ramp spans that time over the
    thresholds' share of the swing.
    """
    thresholds = bench.header.thresholds
    span = (thresholds["slew_upper_threshold_pct_rise"] - thresholds["slew_lower_threshold_pct_rise"]) / 100.0
    return slew * bench.header.time_unit_s / 1e-9 * bench.header.slew_derate / span


def edge_decks(bench: Bench, related: str, output: str | None, levels: dict[str, int], slews: list[float],
               loads: list[float], window_ns: float, title: str) -> list[Deck]:
    """Rising then falling edge on `related`, each in a segment of window_ns."""
    pad = bench.pad
    state = pad.full_levels(levels)
    held = [p for p in pad.held_pins() if p != related]
    sources = bench.held_sources(exclude=(related,))
    thresholds = bench.header.thresholds
    vin = bench.pin_high(related)
    vout = bench.pin_high(output) if output else None
    lead = 20.0
    tail = min(TAIL_NS, window_ns / 4)
    cap_scale = bench.header.capacitance_unit_f
    template = (data_folder("decks") / "edge.sp").read_text()
    points = [(slew, load) for slew in slews for load in (loads or [0.0])]
    decks = []
    for group in chunks(points):
        lines, expected = [], []
        for index, (slew, load) in enumerate(group):
            names, optional = ["points", "retries", "tlast"], []
            ramp = ramp_ns(bench, slew)
            rise0, fall0 = lead, lead + window_ns
            tstop = lead + 2 * window_ns
            lines.append(f"echo \"ampel point {index}\"")
            lines.append(f"alter @V{related}[pwl] = [ 0 0 {_ns(rise0)} 0 {_ns(rise0 + ramp)} {vin:g} "
                         f"{_ns(fall0)} {vin:g} {_ns(fall0 + ramp)} 0 ]")
            if output:
                lines.append(f"alter Cload = {load * cap_scale:.6g}")
            step = max(ramp / 50.0, 1e-4)
            lines += _transient(step, tstop, window_ns / 200.0)
            lines.append("let points = length(time)")
            lines.append(f"let pinput = v({related})*(-i(V{related}))")
            lines.append(f"let ptot = {bench.power_expression(sources, state)} + pinput")
            for edge, start in (("r", rise0), ("f", fall0)):
                end = start + window_ns
                body = _edge_measures(edge, start, end, tail, related, output, vin, vout, sources, thresholds)
                lines += body[0]
                names += body[1]
                optional += body[2]
            lines += _print(names + optional)
            lines.append("destroy all")
            expected.append(names)
        loads_text = (f"Vload {output} load_{output} 0\nCload load_{output} 0 1e-15" if output else "* none")
        saved = [f"i(V{s})" for s in sources] + [f"v({related})", f"i(V{related})"]
        if output:
            saved += [f"v({output})", "i(Vload)"]
        text = template.format(**bench._fields(title, EDGE_OPTIONS), supplies=bench.supplies_text(),
                               held="\n".join(f"V{pin} {pin} 0 {bench.pin_high(pin) if state.get(pin) else 0:g}" for pin in held),
                               ramp=f"V{related} {related} 0 PWL(0 0 1n 0)", loads=loads_text,
                               instance=bench.instance_text(), saved=" ".join(saved), points="\n".join(lines))
        meta = [dict(slew=s, load=l, start_r=lead, start_f=lead + window_ns, end_r=lead + window_ns,
                     end_f=lead + 2 * window_ns, tail=tail, tstop_ns=lead + 2 * window_ns) for s, l in group]
        decks.append(Deck("edge", title, text, [bench.netlist], meta, expected))
    return decks


def _edge_measures(edge, start, end, tail, related, output, vin, vout, sources, thresholds):
    # the crossings of the output's other direction may not exist, so they are optional
    lines, names, optional = [], [], []
    quiet = end - tail
    sense = "rise" if edge == "r" else "fall"
    pct = thresholds[f"input_threshold_pct_{sense}"] / 100.0
    lines.append(f"meas tran tin_{edge} when v({related})={vin * pct:.6g} {sense}=1 from={_ns(start)} to={_ns(end)}")
    names.append(f"tin_{edge}")

    # entered state: tail averages
    for source in sources:
        lines.append(f"meas tran itail_{source.lower()}_{edge} avg i(V{source}) from={_ns(quiet)} to={_ns(end)}")
        names.append(f"itail_{source.lower()}_{edge}")
    lines.append(f"meas tran ptail_{edge} avg ptot from={_ns(quiet)} to={_ns(end)}")
    names.append(f"ptail_{edge}")

    # window end: power settled within 1 % of its peak deviation
    lines.append(f"let pdev_{edge} = abs(ptot - ptail_{edge})")
    lines.append(f"meas tran ppeak_{edge} max pdev_{edge} from={_ns(start)} to={_ns(quiet)}")
    lines.append(f"let pthr_{edge} = 0.01*ppeak_{edge}")
    lines.append(f"meas tran tp_{edge} when pdev_{edge}=pthr_{edge} fall=LAST from={_ns(start)} to={_ns(quiet)}")
    lines.append(f"let tend_{edge} = tp_{edge}")
    names += [f"ppeak_{edge}", f"tp_{edge}"]

    # window end: output settled within 1 % of its swing
    if output:
        lines.append(f"meas tran vstart_{edge} find v({output}) at={_ns(start)}")
        lines.append(f"meas tran vtail_{edge} avg v({output}) from={_ns(quiet)} to={_ns(end)}")
        lines.append(f"let verr_{edge} = abs(v({output}) - vtail_{edge})")
        lines.append(f"let vthr_{edge} = 0.01*abs(vtail_{edge} - vstart_{edge})")
        lines.append(f"meas tran tv_{edge} when verr_{edge}=vthr_{edge} fall=LAST from={_ns(start)} to={_ns(quiet)}")
        lines.append(f"if tv_{edge} > tend_{edge}")
        lines.append(f"let tend_{edge} = tv_{edge}")
        lines.append("end")
        names += [f"vstart_{edge}", f"vtail_{edge}", f"tv_{edge}"]
        for label, key in (("out", "output_threshold_pct"), ("lo", "slew_lower_threshold_pct"),
                           ("hi", "slew_upper_threshold_pct")):
            for direction in ("rise", "fall"):
                level = vout * thresholds[f"{key}_{direction}"] / 100.0
                name = f"t{label}_{direction}_{edge}"
                lines.append(f"meas tran {name} when v({output})={level:.6g} {direction}=LAST from={_ns(start)} to={_ns(quiet)}")
                optional.append(name)
    # candidate window ends, each 1.5 times the last from the ramp start
    start_s = f"{start:.6g}e-9"
    for k in range(WINDOWS):
        name = f"tw{k}_{edge}"
        lines.append(f"let {name} = {start_s} + {1.5 ** k:.6g}*(tend_{edge} - {start_s})")
        lines.append(f"if {name} > {end:.6g}e-9")
        lines.append(f"let {name} = {end:.6g}e-9")
        lines.append("end")
        names.append(name)

    # charges from the ramp start to each window end
    for k in range(WINDOWS):
        limit = f"tw{k}_{edge}"
        for source in sources:
            name = f"q{k}_{source.lower()}_{edge}"
            lines.append(f"meas tran {name} integ i(V{source}) from={_ns(start)} to=$&{limit}")
            names.append(name)
        lines.append(f"meas tran e{k}_input_{edge} integ pinput from={_ns(start)} to=$&{limit}")
        names.append(f"e{k}_input_{edge}")
        if output:
            lines.append(f"meas tran q{k}_load_{edge} integ i(Vload) from={_ns(start)} to=$&{limit}")
            lines.append(f"meas tran v{k}_end_{edge} find v({output}) at=$&{limit}")
            names += [f"q{k}_load_{edge}", f"v{k}_end_{edge}"]
    return lines, names, optional


# capacitance bench
def capacitance_decks(bench: Bench, pins: list[str], title: str, ramp: float = 2.0, settle: float = 8.0) -> list[Deck]:
    pad = bench.pad
    template = (data_folder("decks") / "capacitance.sp").read_text()
    held_all = pad.held_pins()
    decks = []
    for pin in pins:
        held = [p for p in held_all if p != pin]
        sources = [pin]
        high = bench.pin_high(pin)
        low_level, high_level = 0.1 * high, 0.9 * high
        start_rise = 20.0
        start_fall = start_rise + ramp + settle
        tstop = start_fall + ramp + settle
        names = ["points", "q_rise", "q_fall"]
        lines = [
            "echo \"ampel point 0\"",
            f"tran {_ns(ramp / 50)} {_ns(tstop)} 0 {_ns(ramp / 20)}",
            "let points = length(time)",
            f"meas tran q_rise integ i(V{pin}) from={_ns(start_rise)} to={_ns(start_rise + ramp + settle)}",
            f"meas tran q_fall integ i(V{pin}) from={_ns(start_fall)} to={_ns(tstop)}",
        ] + _print(names) + ["destroy all"]
        state = pad.full_levels({})
        text = template.format(**bench._fields(f"{title} {pin}"), supplies=bench.supplies_text(),
                               held="\n".join(f"V{p} {p} 0 {bench.pin_high(p) if state.get(p) else 0:g}" for p in held),
                               ramp=(f"V{pin} {pin} 0 PWL(0 {low_level:g} {_ns(start_rise)} {low_level:g} "
                                     f"{_ns(start_rise + ramp)} {high_level:g} {_ns(start_fall)} {high_level:g} "
                                     f"{_ns(start_fall + ramp)} {low_level:g})"),
                               instance=bench.instance_text(), saved=f"i(V{pin})", points="\n".join(lines))
        decks.append(Deck("capacitance", f"{title} {pin}", text, [bench.netlist],
                          [dict(pin=pin, swing=high_level - low_level)], [names]))
    return decks
