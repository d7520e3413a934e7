"""Deck rendering"""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from ampel.kit.corners import Corner, model_section
from ampel.pad import EDGE_TRTOL, RAMP_SEGMENTS, Pad, net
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
HOLD_TAIL_SHARE = 0.1

# Every node gets 1 POhm to ground (rshunt): a state with ENABLE_H low and
# ENABLE_VDDIO high leaves an input-buffer node undriven, and its transient did
# not finish in 5 minutes without it. The shunts add about 5 pW at 3.3 V.
STATIC_OPTIONS = "method=gear rshunt=1e15"

# Edge decks take abstol 0.1 nA: the default 1 pA at reltol 1e-4 costs four times the
# Newton iterations, for charges a thousand times below the energies' resolution.
# trtol 1 (ngspice's default is 7): at the default, gpiov2's OUT to PAD fall_transition
# at 0.01 ns into 4.369 pF read 0.8980 ns against 0.8901 ns with a 10 ps largest step
# (+0.89 %), and at trtol 1 0.8921 ns (+0.22 %) for 1.6 times the time points. A
# retry goes back to the default. A pad file's edge_trtol sets the first try's.
RETRY_TRTOL = 7
EDGE_OPTIONS = f"method=gear abstol=1e-10 rshunt=1e15 trtol={EDGE_TRTOL}"
# Direct reference runs take trtol 0.25: 0.8908 ns at that point, 0.8909 ns with half
# the largest step. At trtol 0.1 (0.8904 ns) gpiov2's PAD falling at 0.01 ns into
# 3.02 pF on IN_H ran on at the ramp's end for over 30 CPU minutes.
REFERENCE_TRTOL = 0.25
WINDOWS = 7
RETRY_STEP_DIVISOR = 10
# An edge's input ramp is written as equal PWL segments, each corner a time
# point. With the two corners alone, gpiov2's PAD rising at 0.01 ns took its
# supplies' energy 0.062 pJ high within the ramp (0.336 against 0.274 pJ over
# 300 ns, the latter with a 20 ps largest step); with 20 segments it read 0.275 pJ
# in the same CPU time. A pad file's ramp_segments sets another count.
# A try that stops short runs again with the ramp in RETRY_SEGMENTS: xres4v2's
# INP_SEL_H falling at 0.01 ns with PAD high and FILT_IN_H low stops with
# "Timestep too small" 4.9 ps into its 20-segment ramp at trtol 1 and 7, with a
# tenth of the step, with a largest step of 10 or 20 ps, and with cshunt 1e-19
# to 1e-16 F, and finishes in 5 segments at trtol 7 at each of its 7 loads
# (INP_SEL_H probe of 2026-12-22).
RETRY_SEGMENTS = 5

# what each retry of an edge transient changes, by its retry count
RETRY_HOWS = {1: f"at trtol {RETRY_TRTOL}", 2: "with a tenth of the largest step",
              3: f"with the ramp in {RETRY_SEGMENTS} segments at trtol {RETRY_TRTOL}",
              4: "under backward Euler"}

# ngspice's default order of gear, and backward Euler's
GEAR_ORDER = 2
EULER_ORDER = 1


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

    def pin_volts(self, pin: str, levels: dict[str, int]):
        """Voltage a bench source holds a pin at: its bias where it has one, its level otherwise."""
        bias = self.pad.fixed_volts(pin)
        if bias is not None:
            return bias
        return self.pin_high(pin) if levels.get(pin) else 0

    def netlist_from_run(self) -> str:
        """Netlist path as a run folder (BUILD/runs/WORKER) sees BUILD/netlist/CELL.sp.

        A relative path keeps the deck text, and so its cache key, the same in
        a copy of the project, where signoff's planted faults rebuild.
        """
        return f"../../{self.netlist.parent.name}/{self.netlist.name}"

    def node(self, pin: str) -> str:
        """Bench node of a pin; an open pin's node carries the prefix open_."""
        return f"open_{net(pin)}" if pin in self.pad.open else net(pin)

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
                    models=model_section(self.corner.section, self.kit), netlist=self.netlist_from_run(),
                    temperature=f"{self.corner.temperature:g}", reltol=reltol or self.reltol, itl1=ITL1, itl4=ITL4,
                    options=options)

    def supplies_text(self) -> str:
        return "\n".join(f"V{net(name)} {net(name)} 0 {self.supply_voltage(name):g}" for name in self.pad.supplies)

    def instance_text(self) -> str:
        nodes = self.ports()
        for port in nodes:
            if port not in self.pad.supplies and port not in self.pad.pins and port not in self.pad.open:
                raise ValueError(f"{self.pad.path}: port {port} of {self.pad.cell} is neither supply, pin nor open")
        named = [self.node(port) for port in nodes]
        return "Xdut " + " ".join(named) + f" {self.pad.cell}"

    def held_sources(self, exclude: tuple[str, ...] = (), levels: dict[str, int] | None = None) -> list[str]:
        """Every bench source that holds a port: supplies then held pins (in that state, where given)."""
        held = self.pad.held_pins() if levels is None else self.pad.held_in(levels)
        return list(self.pad.supplies) + [p for p in held if p not in exclude]

    def held_volts(self, levels: dict[str, int], exclude: tuple[str, ...] = ()) -> dict[str, float]:
        """Voltage of every bench source that holds a port, at the given pin levels."""
        volts = {}
        for source in self.held_sources(exclude=exclude, levels=levels):
            if source in self.pad.supplies:
                volts[source] = self.supply_voltage(source)
            else:
                volts[source] = float(self.pin_volts(source, levels))
        return volts

    def power_expression(self, sources: list[str], levels: dict[str, int]) -> str:
        """ngspice expression of the power delivered into the pad, sum of V times current."""
        volts = self.held_volts(levels)
        terms = [f"{volts[s]:g}*(-i(V{net(s)}))" for s in sources if volts[s]]
        return " + ".join(terms) if terms else "0*time"


def chunks(items: list, size: int = MAX_POINTS) -> list[list]:
    return [items[i:i + size] for i in range(0, len(items), size)]


def _ns(value: float) -> str:
    """A time in ns as ngspice reads it; from 1e5 ns on in seconds, as ngspice misreads 1e+06n."""
    if abs(value) >= 1e5:
        return f"{value * 1e-9:.9g}"
    return f"{value:.6g}n"


def _ramp(start: float, ramp: float, low: float, high: float, segments: int = RAMP_SEGMENTS) -> str:
    """PWL points of a ramp from (start, low) to (start + ramp, high) in equal segments.

    Times take 12 digits, so a 10 ps segment stays exact a microsecond in.
    """
    points = []
    for step in range(segments + 1):
        share = step / segments
        points.append(f"{start + ramp * share:.12g}n {low + (high - low) * share:.9g}")
    return " ".join(points)


def _print(names: list[str]) -> list[str]:
    return [f"print {name}" for name in names]


def _transient(step: float, tstop: float, largest: float, suffix: str = "", euler: bool = False,
               trtol: float = EDGE_TRTOL, coarse: str = "") -> list[str]:
    """A transient that stops short (timestep too small) runs again at ngspice's default trtol (unless
    the deck's trtol is that already), once more with a tenth of the largest step as well, and once
    more at that trtol and the first step with `coarse`, the alter line of the same ramp in
    RETRY_SEGMENTS segments, where given.

    Where `euler` is set, a last try that stops short too runs once more with
    a tenth of the step under backward Euler (gear of order 1). Order and
    trtol go back to the deck's for the next point. The retry count and the
    last time point are printed with the point; the runner fails a point
    whose last try stops short as well.
    """
    short = f"if time[length(time) - 1] < {tstop * (1 - 1e-9) * 1e-9:.12g}"
    lines = [f"tran {_ns(step)} {_ns(tstop)} 0 {_ns(largest)}",
             f"let retries{suffix} = 0"]
    # a deck already at the retry's trtol skips that retry
    if trtol != RETRY_TRTOL:
        lines += [short,
                  "destroy all",
                  f"option trtol={RETRY_TRTOL:g}",
                  f"tran {_ns(step)} {_ns(tstop)} 0 {_ns(largest)}",
                  f"let retries{suffix} = 1",
                  "end"]
    lines += [short,
              "destroy all",
              f"tran {_ns(step)} {_ns(tstop)} 0 {_ns(largest / RETRY_STEP_DIVISOR)}",
              f"let retries{suffix} = 2",
              "end"]
    if coarse:
        lines += [short,
                  "destroy all",
                  coarse,
                  f"tran {_ns(step)} {_ns(tstop)} 0 {_ns(largest)}",
                  f"let retries{suffix} = 3",
                  "end"]
    if euler:
        lines += [short,
                  "destroy all",
                  f"option maxord={EULER_ORDER}",
                  f"tran {_ns(step)} {_ns(tstop)} 0 {_ns(largest / RETRY_STEP_DIVISOR)}",
                  f"option maxord={GEAR_ORDER}",
                  f"let retries{suffix} = 4",
                  "end"]
    return lines + [f"option trtol={trtol:g}", f"let tlast{suffix} = time[length(time) - 1]"]


# static bench
def static_decks(bench: Bench, combos: list[dict[str, int]], title: str, settle_ns: float | None = None,
                 tail_ns: float = TAIL_NS) -> list[Deck]:
    """Static states, eight to a deck; states in one deck hold the same pins.

    Each state is entered by raising its pins in the pad's order and held for
    the pad file's settle_ns; the transient's last two tail averages of each
    source (itail_, iprev_) and each output's tail level (vtail_) show the
    entered state. Its static power is the DC operating point at the same
    levels (i_ and v_): currents that decay over tens of microseconds leave
    a state held for 10 us up to 1.1 nW above it. A pad whose static_power
    is "hold" takes no operating point: its tails are the hold's last two
    tenths, and i_ and v_ are the last tenth's. `settle_ns` and `tail_ns`
    replace the pad file's hold and the tail averages' span, for a longer
    hold that stands as a second simulation.
    """
    pad = bench.pad
    hold = pad.static_power == "hold"
    if hold and settle_ns is None:
        tail_ns = pad.settle_ns * HOLD_TAIL_SHARE
    settle_ns = settle_ns or pad.settle_ns
    tstop = 10.0 + 20.0 * len(pad.held_pins()) + settle_ns
    template = (data_folder("decks") / "static.sp").read_text()
    groups: dict[tuple, list] = {}
    for combo in combos:
        groups.setdefault(tuple(pad.held_in(combo)), []).append(combo)
    decks = []
    for held_set, members in groups.items():
        held = list(held_set)
        biased = [p for p in held if pad.fixed_volts(p) is not None]
        order = [p for p in pad.order if p in held] + [p for p in held if p not in pad.order and p not in biased]
        sources = list(pad.supplies) + held
        for group in chunks(members):
            lines, expected = [], []
            for index, combo in enumerate(group):
                names = []
                lines.append(f"echo \"ampel point {index}\"")
                for position, pin in enumerate(order):
                    volts = bench.pin_high(pin) if combo.get(pin, 0) else 0.0
                    start = 10.0 + 20.0 * position
                    lines.append(f"alter @V{net(pin)}[pwl] = [ 0 0 {_ns(start)} 0 {_ns(start + 1)} {volts:g} ]")
                lines.append(f"tran {_ns(1)} {_ns(tstop)} 0 {_ns(settle_ns / 200)}")
                lines.append(f"let points = length(time)")
                names.append("points")
                for source in sources:
                    name = net(source).lower()
                    lines.append(f"meas tran itail_{name} avg i(V{net(source)}) from={_ns(tstop - tail_ns)} "
                                 f"to={_ns(tstop)}")
                    lines.append(f"meas tran iprev_{name} avg i(V{net(source)}) from={_ns(tstop - 2 * tail_ns)} "
                                 f"to={_ns(tstop - tail_ns)}")
                    names += [f"itail_{name}", f"iprev_{name}"]
                for output in pad.outputs:
                    lines.append(f"meas tran vtail_{net(output).lower()} avg v({bench.node(output)}) "
                                 f"from={_ns(tstop - tail_ns)} to={_ns(tstop)}")
                    names.append(f"vtail_{net(output).lower()}")
                lines += _print(names)
                entered = len(names)

                # static power: the hold's last tenth, or the operating point at the entered levels
                if not hold:
                    for pin in order:
                        volts = bench.pin_high(pin) if combo.get(pin, 0) else 0.0
                        lines.append(f"alter @V{net(pin)}[pwl] = [ 0 {volts:g} 1n {volts:g} ]")
                    lines.append("op")
                for source in sources:
                    name = net(source).lower()
                    lines.append(f"let i_{name} = {f'itail_{name}' if hold else f'i(V{net(source)})'}")
                    names.append(f"i_{name}")
                for output in pad.outputs:
                    name = net(output).lower()
                    lines.append(f"let v_{name} = {f'vtail_{name}' if hold else f'v({bench.node(output)})'}")
                    names.append(f"v_{name}")
                lines += _print(names[entered:])
                lines.append("destroy all")
                expected.append(names)
            saved = " ".join(f"i(V{net(s)})" for s in sources) + " " + " ".join(f"v({bench.node(o)})"
                                                                                  for o in pad.outputs)
            text = template.format(**bench._fields(title, reltol=bench.static_reltol), supplies=bench.supplies_text(),
                                   held="\n".join([f"V{net(pin)} {net(pin)} 0 {pad.fixed_volts(pin):g}" for pin in biased]
                                              + [f"V{net(pin)} {net(pin)} 0 PWL(0 0 1n 0)" for pin in order]),
                                   instance=bench.instance_text(), saved=saved, points="\n".join(lines))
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


def bench_load(index: float, pin_capacitance: float, pin: str) -> float:
    """Bench capacitor of a load index: the net capacitance less the driving pin's own."""
    if not index >= pin_capacitance >= 0:
        raise ValueError(f"load index {index:g} of {pin} is below the pin's own capacitance {pin_capacitance:g}")
    return index - pin_capacitance


def edge_decks(bench: Bench, related: str, output: str | None, levels: dict[str, int], slews: list[float],
               loads: list[float], window_ns: float, title: str, also: dict[str, list[float]] | None = None,
               output_capacitance: tuple[float, float] = (0.0, 0.0), windows: int = WINDOWS,
               step_divisor: float = 1.0, points: list[tuple[float, float, dict]] | None = None,
               reference: bool = False) -> list[Deck]:
    """Rising then falling edge on `related`, each in a segment of window_ns.

    The pad file's window_scale of the bench's corner multiplies the segment.

    `loads` are net capacitance indices of `output`; the bench capacitor is the
    index less the output's rise (rising edge) or fall (falling edge)
    capacitance. Where the two differ, each edge runs in its own transient
    with its own capacitor. Outputs in `also` switch in the same transient,
    each with its own loads (external, as they have no capacitance).
    `step_divisor` shortens the largest internal step, for a second
    simulation of a point. `points` replaces the slew and load grid by a list
    of (slew, load, loads of the `also` outputs), for points between the grid's.
    `reference` runs at REFERENCE_TRTOL, for direct runs that a table is held
    against.
    """
    pad = bench.pad
    state = pad.full_levels(levels)
    also = dict(also or {})
    trtol = REFERENCE_TRTOL if reference else pad.edge_trtol
    segments = pad.ramp_segments

    # Stretch the segment at a corner where the pad file asks for it, and keep the
    # largest internal step that of the pad file's segment: a 1.5 times longer
    # step moved an xres4v2 energy at ss by 1.3 %.
    largest = window_ns / 200.0 / step_divisor
    window_ns = window_ns * pad.window_scale.get(bench.corner.name, 1.0)
    outputs = ([output] if output else []) + list(also)
    for pin in outputs + [related]:
        if pin in levels:
            raise ValueError(f"{title}: the state holds {pin}, which the bench drives or reads")
    held = [p for p in pad.held_in(state) if p != related and p not in outputs]
    for pin in outputs:
        if pin in pad.held_in(state) and not pad.pins[pin].get("is_pad"):
            raise ValueError(f"{title}: output {pin} is held by a source")
    if related not in pad.held_in(state):
        raise ValueError(f"{title}: the pad drives {related} in this state, so no source may ramp it")
    sources = bench.held_sources(exclude=(related, *outputs), levels=state)
    thresholds = bench.header.thresholds
    vin = bench.pin_high(related)
    vout = {pin: bench.pin_high(pin) for pin in outputs}
    lead = 20.0
    tail = min(TAIL_NS, window_ns / 4)
    cap_scale = bench.header.capacitance_unit_f
    rise_cap, fall_cap = output_capacitance
    split = output is not None and rise_cap != fall_cap
    template = (data_folder("decks") / "edge.sp").read_text()
    # Each output takes its own loads with every other output at its least, so
    # that no table depends on another output's load.
    if points is None:
        least = {name: values[0] for name, values in also.items()}
        points = [(slew, load, dict(least)) for slew in slews for load in (loads or [0.0])]
        points += [(slew, (loads or [0.0])[0], {**least, name: value}) for slew in slews
                   for name, values in also.items() for value in values[1:]]
    decks = []
    for group in chunks(points):
        lines, expected, meta = [], [], []
        for index, (slew, load, also_loads) in enumerate(group):
            ramp = ramp_ns(bench, slew)
            caps = {}
            if output:
                caps = {"r": bench_load(load, rise_cap, output), "f": bench_load(load, fall_cap, output)}
            lines.append(f"echo \"ampel point {index}\"")
            for name in also:
                lines.append(f"alter Cload_{net(name)} = {also_loads[name] * cap_scale:.6g}")
            step = max(ramp / 50.0, 1e-4)
            if split:
                # one transient per edge, each with its own capacitor
                names, optional = [], []
                for edge in ("r", "f"):
                    low, high = (0, vin) if edge == "r" else (vin, 0)
                    tstop = lead + window_ns
                    alter = f"alter @V{net(related)}[pwl] = [ 0 {low:g} {{}} ]"
                    lines.append(alter.format(_ramp(lead, ramp, low, high, segments)))
                    lines.append(f"alter Cload = {caps[edge] * cap_scale:.6g}")
                    coarse = alter.format(_ramp(lead, ramp, low, high, RETRY_SEGMENTS))
                    lines += _transient(step, tstop, largest, suffix=f"_{edge}", euler=pad.euler_retry, trtol=trtol,
                                        coarse=coarse)
                    lines.append(f"let points_{edge} = length(time)")
                    lines += _energy_vectors(bench, related, sources, state)
                    body = _edge_measures(edge, lead, lead + window_ns, tail, related, outputs, vin, vout, sources,
                                          thresholds, windows)
                    lines += body[0]
                    lines += _print([f"points_{edge}", f"retries_{edge}", f"tlast_{edge}"] + body[1] + body[2])
                    lines.append("destroy all")
                    names += [f"points_{edge}", f"retries_{edge}", f"tlast_{edge}"] + body[1]
                    optional += body[2]
                expected.append(names)
                meta.append(dict(slew=slew, load=load, start_r=lead, start_f=lead, end_r=lead + window_ns,
                                 end_f=lead + window_ns, tail=tail, tstop_ns=lead + window_ns, split=True,
                                 cap_r=caps["r"], cap_f=caps["f"], windows=windows,
                                 largest_ns=largest, also_loads=also_loads))
                continue
            names, optional = ["points", "retries", "tlast"], []
            rise0, fall0 = lead, lead + window_ns
            tstop = lead + 2 * window_ns
            def both(segments):
                return (f"alter @V{net(related)}[pwl] = [ 0 0 {_ramp(rise0, ramp, 0, vin, segments)} "
                        f"{_ramp(fall0, ramp, vin, 0, segments)} ]")
            lines.append(both(segments))
            if output:
                lines.append(f"alter Cload = {caps['r'] * cap_scale:.6g}")
            lines += _transient(step, tstop, largest, euler=pad.euler_retry, trtol=trtol,
                                coarse=both(RETRY_SEGMENTS))
            lines.append("let points = length(time)")
            lines += _energy_vectors(bench, related, sources, state)
            for edge, start in (("r", rise0), ("f", fall0)):
                end = start + window_ns
                body = _edge_measures(edge, start, end, tail, related, outputs, vin, vout, sources, thresholds, windows)
                lines += body[0]
                names += body[1]
                optional += body[2]
            lines += _print(names + optional)
            lines.append("destroy all")
            expected.append(names)
            meta.append(dict(slew=slew, load=load, start_r=lead, start_f=lead + window_ns, end_r=lead + window_ns,
                             end_f=lead + 2 * window_ns, tail=tail, tstop_ns=lead + 2 * window_ns, windows=windows,
                             largest_ns=largest, also_loads=also_loads,
                             **({"cap_r": caps["r"], "cap_f": caps["f"]} if output else {})))
        loads_lines = []
        if output:
            loads_lines += [f"Vload {net(output)} load_{net(output)} 0", f"Cload load_{net(output)} 0 1e-15"]
        for name in also:
            loads_lines += [f"Vload_{net(name)} {net(name)} load_{net(name)} 0",
                            f"Cload_{net(name)} load_{net(name)} 0 1e-15"]
        saved = [f"i(V{net(s)})" for s in sources] + [f"v({net(related)})", f"i(V{net(related)})"]
        if output:
            saved += [f"v({net(output)})", "i(Vload)"]
        for name in also:
            saved += [f"v({net(name)})", f"i(Vload_{net(name)})"]
        options = EDGE_OPTIONS.replace(f"trtol={EDGE_TRTOL}", f"trtol={trtol:g}")
        text = template.format(**bench._fields(title, options), supplies=bench.supplies_text(),
                               held="\n".join(f"V{net(pin)} {net(pin)} 0 {bench.pin_volts(pin, state):g}"
                                              for pin in held),
                               ramp=f"V{net(related)} {net(related)} 0 PWL(0 0 1n 0)",
                               loads="\n".join(loads_lines) or "* none",
                               instance=bench.instance_text(), saved=" ".join(saved), points="\n".join(lines))
        decks.append(Deck("edge", title, text, [bench.netlist], meta, expected))
    return decks


def _energy_vectors(bench: Bench, related: str, sources: list[str], state: dict[str, int]) -> list[str]:
    return [f"let pinput = v({net(related)})*(-i(V{net(related)}))",
            f"let ptot = {bench.power_expression(sources, state)} + pinput"]


def _edge_measures(edge, start, end, tail, related, outputs, vin, vout, sources, thresholds, windows=WINDOWS):
    # the crossings of the output's other direction may not exist, so they are optional
    lines, names, optional = [], [], []
    quiet = end - tail
    sense = "rise" if edge == "r" else "fall"
    pct = thresholds[f"input_threshold_pct_{sense}"] / 100.0
    lines.append(f"meas tran tin_{edge} when v({net(related)})={vin * pct:.6g} {sense}=1 from={_ns(start)} to={_ns(end)}")
    names.append(f"tin_{edge}")

    # entered state: tail averages
    for source in sources:
        lines.append(f"meas tran itail_{net(source).lower()}_{edge} avg i(V{net(source)}) from={_ns(quiet)} to={_ns(end)}")
        names.append(f"itail_{net(source).lower()}_{edge}")
    lines.append(f"meas tran ptail_{edge} avg ptot from={_ns(quiet)} to={_ns(end)}")
    names.append(f"ptail_{edge}")

    # window end: power settled within 1 % of its peak deviation
    lines.append(f"let pdev_{edge} = abs(ptot - ptail_{edge})")
    lines.append(f"meas tran ppeak_{edge} max pdev_{edge} from={_ns(start)} to={_ns(quiet)}")
    lines.append(f"let pthr_{edge} = 0.01*ppeak_{edge}")
    lines.append(f"meas tran tp_{edge} when pdev_{edge}=pthr_{edge} fall=LAST from={_ns(start)} to={_ns(quiet)}")
    lines.append(f"let tend_{edge} = tp_{edge}")
    names += [f"ppeak_{edge}", f"tp_{edge}"]

    # window end: every output settled within 1 % of its swing
    for position, output in enumerate(outputs):
        prefix = "" if position == 0 else f"{net(output).lower()}_"
        node = net(output)
        lines.append(f"meas tran {prefix}vstart_{edge} find v({node}) at={_ns(start)}")
        lines.append(f"meas tran {prefix}vtail_{edge} avg v({node}) from={_ns(quiet)} to={_ns(end)}")
        lines.append(f"let {prefix}verr_{edge} = abs(v({node}) - {prefix}vtail_{edge})")
        lines.append(f"let {prefix}vthr_{edge} = 0.01*abs({prefix}vtail_{edge} - {prefix}vstart_{edge})")
        lines.append(f"meas tran {prefix}tv_{edge} when {prefix}verr_{edge}={prefix}vthr_{edge} fall=LAST "
                     f"from={_ns(start)} to={_ns(quiet)}")
        lines.append(f"if {prefix}tv_{edge} > tend_{edge}")
        lines.append(f"let tend_{edge} = {prefix}tv_{edge}")
        lines.append("end")
        names += [f"{prefix}vstart_{edge}", f"{prefix}vtail_{edge}", f"{prefix}tv_{edge}"]
        for label, key in (("out", "output_threshold_pct"), ("lo", "slew_lower_threshold_pct"),
                           ("hi", "slew_upper_threshold_pct")):
            for direction in ("rise", "fall"):
                level = vout[output] * thresholds[f"{key}_{direction}"] / 100.0
                name = f"{prefix}t{label}_{direction}_{edge}"
                lines.append(f"meas tran {name} when v({node})={level:.6g} {direction}=LAST from={_ns(start)} "
                             f"to={_ns(quiet)}")
                optional.append(name)
    # candidate window ends, each 1.5 times the last from the ramp start
    start_s = f"{start:.6g}e-9"
    for k in range(windows):
        name = f"tw{k}_{edge}"
        lines.append(f"let {name} = {start_s} + {1.5 ** k:.6g}*(tend_{edge} - {start_s})")
        lines.append(f"if {name} > {end:.6g}e-9")
        lines.append(f"let {name} = {end:.6g}e-9")
        lines.append("end")
        names.append(name)

    # charges from the ramp start to each window end
    for k in range(windows):
        limit = f"tw{k}_{edge}"
        for source in sources:
            name = f"q{k}_{net(source).lower()}_{edge}"
            lines.append(f"meas tran {name} integ i(V{net(source)}) from={_ns(start)} to=$&{limit}")
            names.append(name)
        lines.append(f"meas tran e{k}_input_{edge} integ pinput from={_ns(start)} to=$&{limit}")
        names.append(f"e{k}_input_{edge}")
        for position, output in enumerate(outputs):
            prefix = "" if position == 0 else f"{net(output).lower()}_"
            probe = "Vload" if position == 0 else f"Vload_{net(output)}"
            lines.append(f"meas tran {prefix}q{k}_load_{edge} integ i({probe}) from={_ns(start)} to=$&{limit}")
            lines.append(f"meas tran {prefix}v{k}_end_{edge} find v({net(output)}) at=$&{limit}")
            names += [f"{prefix}q{k}_load_{edge}", f"{prefix}v{k}_end_{edge}"]
    return lines, names, optional


# capacitance bench
def capacitance_decks(bench: Bench, pins: list[str], title: str, ramp: float = 2.0, settle: float = 8.0,
                      levels: dict[str, int] | None = None) -> list[Deck]:
    """Charge over swing of a ramp on each pin, up to eight pins to a deck, each in its own time slot.

    A pin at level 0 ramps up from 10 % to 90 % of its swing and back, a pin at
    level 1 down and back, so every pin ends each slot at its state's level.
    """
    pad = bench.pad
    template = (data_folder("decks") / "capacitance.sp").read_text()
    state = pad.full_levels(levels or {})
    held_all = pad.held_in(state)
    for pin in pins:
        if pin not in held_all:
            raise ValueError(f"{pin} is not held by a source in the capacitance state, so it cannot be ramped")

    # A pad file's lead-in ramps come first in each slot and the last ramp is
    # measured: a node that floats in the state (gpio_ovtv2's disabled input
    # buffer rail) starts at its DC point, and the first PAD ramp pumps charge
    # between supplies until it reaches its periodic level.
    cycle = 2 * (ramp + settle)
    slot = cycle * (1 + pad.capacitance_lead_in)
    decks = []
    for group in chunks(pins):
        held = [p for p in held_all if p not in group]
        tstop = 20.0 + slot * len(group)
        names, ramps, meta = ["points"], [], []
        measures = []
        for position, pin in enumerate(group):
            high = bench.pin_high(pin)
            low_level, high_level = 0.1 * high, 0.9 * high
            first, second = (low_level, high_level) if not state.get(pin) else (high_level, low_level)

            # A biased pin ramps from its bias to the farther swing limit and back.
            bias = pad.fixed_volts(pin)
            if bias is not None:
                first, second = bias, (high_level if bias < 0.5 * high else low_level)
            steps = [f"0 {first:g}"]
            for count in range(1 + pad.capacitance_lead_in):
                start = 20.0 + slot * position + cycle * count
                back = start + ramp + settle
                steps.append(f"{_ns(start)} {first:g} {_ns(start + ramp)} {second:g} {_ns(back)} {second:g} "
                             f"{_ns(back + ramp)} {first:g}")
            ramps.append(f"V{net(pin)} {net(pin)} 0 PWL({' '.join(steps)})")
            rise, fall = (start, back) if second > first else (back, start)
            key = net(pin).lower()
            measures += [f"meas tran q_rise_{key} integ i(V{net(pin)}) from={_ns(rise)} to={_ns(rise + ramp + settle)}",
                         f"meas tran q_fall_{key} integ i(V{net(pin)}) from={_ns(fall)} to={_ns(fall + ramp + settle)}"]
            names += [f"q_rise_{key}", f"q_fall_{key}"]

            # each supply's charge over the same windows, for the pin's capacitance to that supply
            for supply in pad.supplies:
                name = net(supply).lower()
                measures += [f"meas tran qs_rise_{key}_{name} integ i(V{net(supply)}) from={_ns(rise)} "
                             f"to={_ns(rise + ramp + settle)}",
                             f"meas tran qs_fall_{key}_{name} integ i(V{net(supply)}) from={_ns(fall)} "
                             f"to={_ns(fall + ramp + settle)}"]
                names += [f"qs_rise_{key}_{name}", f"qs_fall_{key}_{name}"]
            meta.append(dict(pin=pin, swing=abs(second - first)))
        lines = ["echo \"ampel point 0\"",
                 f"tran {_ns(ramp / 50)} {_ns(tstop)} 0 {_ns(ramp / 20)}",
                 "let points = length(time)"] + measures + _print(names) + ["destroy all"]
        deck_title = f"{title} {' '.join(group)}"
        text = template.format(**bench._fields(deck_title), supplies=bench.supplies_text(),
                               held="\n".join(f"V{net(p)} {net(p)} 0 {bench.pin_volts(p, state):g}"
                                              for p in held),
                               ramp="\n".join(ramps), instance=bench.instance_text(),
                               saved=" ".join([f"i(V{net(pin)})" for pin in group]
                                              + [f"i(V{net(supply)})" for supply in pad.supplies]),
                               points="\n".join(lines))
        decks.append(Deck("capacitance", deck_title, text, [bench.netlist], [dict(pins=meta)], [names]))
    return decks
