"""OpenSTA's leakage against the simulated static power"""

from __future__ import annotations

import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ampel.checks import CheckError, as_characterised, report
from ampel.checks.raw import raw_static_powers
from ampel.kit.verilog import connections as port_connections
from ampel.liberty import access
from ampel.liberty.reader import read_library
from ampel.liberty.tree import Group, unquote
from ampel.logic import combination, evaluate, input_space
from ampel.pad import load_pad
from ampel.spec import leakage_bound

STA_RUNS = 512

# OpenSTA 3.1.0 keeps Liberty values as 32-bit floats: a written 2291466.12345 nW
# reads back as 2.291465876624e-03 W, rounded once as read and once in its unit.
# Its figure therefore resolves a state to about two float spacings of its
# value, 0.55 nW at 2.29 mW, past the class bound, and a run at duty 0.5 to two
# spacings of the duty-weighted mean magnitude; that resolution is added to the
# bound, and each line names it.
FLOAT_SHARE = 2.0 ** -22
INSTANCE = "dut"
MARK = "ampel-run"
UNIT = re.compile(r"\s*([0-9.eE+-]+)\s*([fpnum]?)W\s*")
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
FIGURES = re.compile(rf"^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+{INSTANCE}\s*$")
KNOWN = (re.compile(r"^\s*Internal\s+Switching\s+Leakage\s+Total\s*$"),
         re.compile(r"^\s*Power\s+Power\s+Power\s+Power \(Watts\)\s*$"),
         re.compile(r"^-+$"), re.compile(r"^\s*$"))


@dataclass
class Written:
    """A cell's leakage groups on its power pg pins, in W."""

    cell: str
    groups: dict[str, list[tuple[access.When, float]]]
    ground: list[str]


def leakage_unit(library: Group) -> float:
    text = library.attribute("leakage_power_unit")
    match = UNIT.fullmatch(unquote(text or ""))
    if not match:
        raise CheckError(f"leakage_power_unit {text!r} is not a unit of W")
    return float(match.group(1)) * PREFIXES[match.group(2)]


def written_leakage(library: Group, cell_name: str) -> Written:
    cell = access.cell(library, cell_name)
    unit = leakage_unit(library)
    kinds = {name: group.attribute("pg_type") or "" for name, group in access.pg_pins(cell).items()}
    groups: dict[str, list] = {}
    ground = []
    for group in access.leakage_powers(cell):
        pg, value, condition = group.attribute("related_pg_pin"), group.attribute("value"), access.when(group, cell)
        if pg is None or value is None or condition is None:
            raise CheckError(f"cell {cell_name}: a leakage_power group lacks related_pg_pin, value or when")
        pg = unquote(pg)
        if pg not in kinds:
            raise CheckError(f"leakage_power under {pg}, which is not a pg_pin of {cell_name}")
        if "ground" in kinds[pg]:
            ground.append(f"{pg} when \"{condition.text}\"")
            continue
        groups.setdefault(pg, []).append((condition, float(value) * unit))
    return Written(cell_name, groups, ground)


def _mask(condition: access.When, space: dict, size: int):
    """0 or 1 for each combination of the input space."""
    import numpy

    return numpy.broadcast_to(numpy.asarray(condition.evaluate(space), dtype=numpy.int16), (size,))


def _state(inputs: list[str], index: int) -> str:
    levels = combination(inputs, index)
    return " & ".join(name if levels[name] else f"!{name}" for name in inputs)


def partition_faults(written: Written, inputs: list[str], limit: int | None = None) -> list[str]:
    """Combinations where a power pg pin has no true group, or more than one; the first `limit` where given."""
    import numpy

    space, size = input_space(inputs), 2 ** len(inputs)
    faults = []
    for pg, groups in sorted(written.groups.items()):
        counts = sum((_mask(condition, space, size) for condition, _ in groups), numpy.zeros(size, numpy.int16))
        for index in numpy.flatnonzero(counts != 1):
            if limit is not None and len(faults) >= limit:
                return faults
            faults.append(f"{pg}: {counts[index]} groups true at {_state(inputs, int(index))}")
    return faults


def written_space(written: Written, inputs: list[str]) -> tuple:
    """Leakage that the written groups give every combination, and where each power pg pin has one true group."""
    import numpy

    space, size = input_space(inputs), 2 ** len(inputs)
    total = numpy.zeros(size)
    once = numpy.ones(size, dtype=bool)
    for pg, groups in written.groups.items():
        counts = numpy.zeros(size, numpy.int16)
        for condition, value in groups:
            mask = _mask(condition, space, size)
            counts += mask
            total += mask * value
        once &= counts == 1
    return total, once


def written_power(written: Written, levels: dict[str, int]) -> float:
    """Leakage that the written groups give a combination, each power pg pin's one true group."""
    total = 0.0
    for pg, groups in written.groups.items():
        values = [value for condition, value in groups if condition.evaluate(levels)]
        if len(values) != 1:
            raise CheckError(f"{pg} has {len(values)} true groups at {levels}")
        total += values[0]
    return total


def netlist(cell: str, inputs: list[str]) -> str:
    """One pad whose logic inputs are top-level ports in0, in1, ...; the bits of a bus such as DM join in one."""
    ports = [f"in{index}" for index in range(len(inputs))]
    connections = ", ".join(port_connections(dict(zip(inputs, ports))))
    return (f"// one {cell}, logic inputs as ports\nmodule one_pad ({', '.join(ports)});\n"
            f"  input {', '.join(ports)};\n  {cell} {INSTANCE} ({connections});\nendmodule\n")


def sta_script(library: Path, verilog: Path, runs: dict[str, dict[int, float] | None],
               instance_pins: dict[int, str] | None = None) -> str:
    """Tcl that reports the pad's power once per run; a run with no levels keeps OpenSTA's defaults.

    OpenSTA 3.1.0 gives an inout pin with a function its function's level in
    `when`s, whatever its port's duty, so such a pin's level is set on the
    instance pin as well.
    """
    lines = [f"read_liberty {library}", f"read_verilog {verilog}", "link_design one_pad",
             "create_clock -name virtual -period 10"]
    for name, duties in runs.items():
        for index, duty in (duties or {}).items():
            lines.append(f"set_power_activity -input_ports in{index} -activity 0 -duty {duty}")
            if index in (instance_pins or {}):
                lines.append(f"set_power_activity -pins [get_pins {{{INSTANCE}/{instance_pins[index]}}}] "
                             f"-activity 0 -duty {duty}")
        lines.append(f"puts \"{MARK} {name}\"")
        lines.append(f"report_power -instances [get_cells {INSTANCE}] -digits 12")
    return "\n".join(lines) + "\n"


def parse_report(text: str, names: list[str]) -> dict[str, float]:
    """Leakage of each run; any line that is not part of a report fails."""
    found: dict[str, float] = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith(MARK + " "):
            current = line[len(MARK) + 1:].strip()
            continue
        figures = FIGURES.match(line)
        if figures and current is not None and current not in found:
            try:
                found[current] = float(figures.group(3))
            except ValueError:
                raise CheckError(f"OpenSTA line {number}: leakage {figures.group(3)!r} is not a number") from None
            continue
        if not any(pattern.match(line) for pattern in KNOWN):
            raise CheckError(f"OpenSTA line {number} is not part of a power report: {line.strip()[:100]}")
    missing = [name for name in names if name not in found]
    if missing:
        raise CheckError(f"OpenSTA printed no leakage for {', '.join(missing)}")
    return found


def run_tcl(script: Path, folder: Path, sta: str = "sta") -> str:
    """OpenSTA's output of one Tcl script, kept as sta.out in the folder; a failed run raises."""
    if shutil.which(sta) is None:
        raise CheckError(f"OpenSTA ({sta}) is not on PATH")
    try:
        done = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                              timeout=600)
    except subprocess.TimeoutExpired:
        raise CheckError("OpenSTA did not finish in 600 s") from None
    (folder / "sta.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CheckError(f"OpenSTA exited with {done.returncode}: {(done.stdout + done.stderr).strip()[-200:]}")
    return done.stdout + done.stderr


def run_sta(library: Path, cell: str, inputs: list[str], runs: dict[str, dict[str, float] | None], folder: Path,
            sta: str = "sta", instance_pins: tuple[str, ...] = ()) -> dict[str, float]:
    """OpenSTA's leakage of the pad in W, one figure per run of input duties."""
    if shutil.which(sta) is None:
        raise CheckError(f"OpenSTA ({sta}) is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    verilog = folder / "one_pad.v"
    verilog.write_text(netlist(cell, inputs))
    indexed = {name: None if levels is None else {inputs.index(pin): level for pin, level in levels.items()}
               for name, levels in runs.items()}
    script = folder / "leakage.tcl"
    script.write_text(sta_script(Path(library).resolve(), verilog.resolve(), indexed,
                                 {inputs.index(pin): pin for pin in instance_pins}))
    return parse_report(run_tcl(script, folder, sta), list(runs))


def within(found: float, reference: float, bound_w: float, magnitude: float | None = None) -> bool:
    """Within the class bound plus OpenSTA's resolution at the magnitude it sums (the reference by default)."""
    return abs(found - reference) <= bound_w + FLOAT_SHARE * abs(reference if magnitude is None else magnitude)


def _bits(key: tuple) -> str:
    return "".join(str(bit) for bit in key)


def member_nearest_mean(condition: access.When, inputs: list[str], simulated: dict[tuple, float]) -> tuple:
    """The simulated state under a `when` whose power is nearest the mean of all such states."""
    members = [key for key in simulated if condition.evaluate(dict(zip(inputs, key)))]
    if not members:
        raise CheckError(f"no simulated state satisfies \"{condition.text}\"")
    mean = sum(simulated[key] for key in members) / len(members)
    return min(sorted(members), key=lambda key: abs(simulated[key] - mean))


def compare(library: Path, cell: str, inputs: list[str], simulated: dict[tuple, float], bound_w: float,
            folder: Path, sta: str = "sta", legal=None, instance_pins: tuple[str, ...] = ()) -> list[str]:
    """OpenSTA's leakage per written class and at duty 0.5, against the simulated static power.

    The runs at duty 0.5 with one input held show a gap or an overlap in a
    part of the space that a large class would hide at plain duty 0.5.

    simulated maps legal combinations of `inputs` to their static power in W;
    every other combination takes the written value. legal marks each
    combination of the input space, the first input as the most significant
    bit; without it every combination that simulated lacks counts as illegal.
    """
    import numpy

    written = written_leakage(read_library(library), cell)
    if not written.groups:
        raise CheckError(f"cell {cell} has no leakage_power group under a power pg pin")
    lines = [f"FAIL group under ground pg pin {name}: OpenSTA does not read it" for name in written.ground]
    lines += [f"FAIL partition {fault}" for fault in partition_faults(written, inputs, limit=10)]

    # one member of every written class
    classes = []
    for pg, groups in sorted(written.groups.items()):
        for condition, _ in groups:
            if condition.text not in [c.text for c in classes]:
                classes.append(condition)
    spaces = half_spaces(inputs)
    runs: dict[str, dict[str, float] | None] = {
        name: None if held is None else {pin: held.get(pin, 0.5) for pin in inputs} for name, held in spaces.items()}
    members = {}
    for index, condition in enumerate(classes, 1):
        key = member_nearest_mean(condition, inputs, simulated)
        members[f"class {index}"] = key
        runs[f"class {index}"] = dict(zip(inputs, key))

    # each simulated state in its own run, the last in sorted order left out past the limit
    if len(runs) > STA_RUNS:
        raise CheckError(f"{len(runs)} OpenSTA runs for the half spaces and classes alone, more than {STA_RUNS}")
    states = sorted(simulated)
    kept, dropped = states[:STA_RUNS - len(runs)], states[STA_RUNS - len(runs):]
    for key in kept:
        runs[f"state {_bits(key)}"] = dict(zip(inputs, key))
    if dropped:
        lines.append(f"left out {len(dropped)} of {len(states)} simulated states from a run of their own, past "
                     f"{STA_RUNS} OpenSTA runs, the last in sorted order: {', '.join(map(_bits, dropped))}")
    figures = run_sta(library, cell, inputs, runs, folder, sta, instance_pins)

    for name, key in members.items():
        state = " & ".join(n if b else f"!{n}" for n, b in zip(inputs, key))
        reference, found = simulated[key], figures[name]
        ok = within(found, reference, bound_w)
        lines.append(f"{'pass' if ok else 'FAIL'} {name} at {state}: OpenSTA {found:.9g} W, "
                     f"simulated {reference:.9g} W ({found - reference:+.3g} W, bound {bound_w:.3g} W "
                     f"+ {FLOAT_SHARE * abs(reference):.2g} W OpenSTA resolution)")

    # the written value where no state was simulated, the simulated power elsewhere
    size = 2 ** len(inputs)
    expected_space, once = written_space(written, inputs)
    indices = numpy.array([int(_bits(key), 2) for key in states], dtype=numpy.int64)
    expected_space[indices] = [simulated[key] for key in states]
    taken = numpy.zeros(size, dtype=bool)
    taken[indices] = True
    legal = taken if legal is None else numpy.broadcast_to(numpy.asarray(legal, dtype=bool), (size,)) | taken
    complete = bool(numpy.all(taken | ~legal))

    # every simulated state against its own simulation, by the class rule
    worst, outside = None, []
    for key in kept:
        found, reference = figures[f"state {_bits(key)}"], simulated[key]
        error = abs(found - reference)
        if worst is None or error > worst[0]:
            worst = (error, key, found, reference)
        if not within(found, reference, bound_w):
            outside.append(f"FAIL state {_bits(key)} outside its class: OpenSTA {found:.9g} W, "
                           f"simulated {reference:.9g} W ({found - reference:+.3g} W, bound {bound_w:.3g} W "
                           f"+ {FLOAT_SHARE * abs(reference):.2g} W OpenSTA resolution)")
    lines += outside
    if worst is not None and not outside:
        noun = "legal states" if complete and not dropped else "simulated states run"
        lines.append(f"pass all {len(kept)} {noun} within {bound_w:.3g} W (plus OpenSTA's resolution) of "
                     f"their simulation, worst {worst[0]:.3g} W at {_bits(worst[1])} ({worst[3]:.6g} W)")

    # duty 0.5 on every input, then with one input held; each combination weighs alike
    space = input_space(inputs)
    for name, held in spaces.items():
        inside = numpy.ones(size, dtype=bool)
        for pin, level in (held or {}).items():
            inside &= space[pin] == level
        unsettled = numpy.flatnonzero(inside & ~taken & ~once)
        if len(unsettled):
            lines.append(f"FAIL {name}: combination not simulated and not covered once: "
                         f"{_state(inputs, int(unsettled[0]))}")
            return lines
        counted = int(inside.sum())
        illegal = int((inside & ~legal).sum())
        unsimulated = int((inside & legal & ~taken).sum())
        expected = float(expected_space[inside].mean())
        found = figures[name]
        # OpenSTA's rounding weighs each combination by its duty, as the average does
        weighted = float(numpy.abs(expected_space[inside]).mean())
        ok = within(found, expected, bound_w, weighted)
        rest = f" and {unsimulated} legal combinations not simulated" if unsimulated else ""
        lines.append(f"{'pass' if ok else 'FAIL'} {name}: OpenSTA {found:.9g} W, expected {expected:.9g} W "
                     f"({found - expected:+.3g} W; {counted - illegal - unsimulated} simulated states, "
                     f"{illegal} illegal combinations{rest} at their written value)")
    return lines


def half_spaces(inputs: list[str]) -> dict[str, dict[str, int] | None]:
    """OpenSTA's default duty 0.5, then each input held low and high with the others at 0.5."""
    runs: dict[str, dict[str, int] | None] = {"duty 0.5": None}
    for pin in inputs:
        for level in (0, 1):
            runs[f"duty 0.5, {pin}={level}"] = {pin: level}
    return runs


def check(cell: str, corner_name: str, kit: str, build: Path, bound_w: float) -> list[str]:
    library = build / "cells" / corner_name / f"{cell}.lib"
    if not library.exists():
        raise CheckError(f"{library} does not exist")
    pad = as_characterised(load_pad(cell), library.read_text())
    simulated = raw_static_powers(pad, corner_name, kit, build)
    legal = evaluate(pad.legal, pad.full_levels(input_space(pad.logic_inputs)))
    return compare(library, cell, pad.logic_inputs, simulated, bound_w,
                   build / "checks" / corner_name / cell / "sta_leakage", legal=legal,
                   instance_pins=tuple(pin for pin in pad.logic_inputs if pin in pad.outputs))


def main(args) -> int:
    return report("sta-leakage", args, lambda: check(args.cell, args.corner, args.kit, args.build,
                                                      leakage_bound(args.cell)))
