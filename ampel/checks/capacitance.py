"""Pin capacitance against a second simulation with a slower ramp"""

from __future__ import annotations

from pathlib import Path

from ampel.bench.render import Bench, capacitance_decks
from ampel.bench.runner import DeckError, run_all
from ampel.characterise import capacitance_of, netlist_path, prepare_netlist
from ampel.checks import CheckError, report
from ampel.kit.corners import corner as corner_named
from ampel.kit.header import kit_header
from ampel.liberty import access
from ampel.liberty.reader import read_library
from ampel.pad import load_pad

# the library's ramp is 2 ns; the second simulation ramps five times slower
RAMP_NS = 10.0

# within 10 %: a factor of 2 or a rise read as a fall fails
RELATIVE = 0.10


def compare(pin: str, written: dict[str, float], simulated: dict[str, float]) -> list[str]:
    """Written rise and fall capacitance against the second simulation, each within RELATIVE."""
    lines = []
    for edge in ("rise", "fall"):
        if not written[edge] > 0 or not simulated[edge] > 0:
            raise CheckError(f"{pin} {edge}_capacitance is not positive: written {written[edge]!r}, "
                             f"simulated {simulated[edge]!r}")
        error = (written[edge] - simulated[edge]) / simulated[edge]
        ok = abs(error) <= RELATIVE
        lines.append(f"{'pass' if ok else 'FAIL'} {pin} {edge}_capacitance: written {written[edge]:.5g}, "
                     f"{RAMP_NS:g} ns ramp {simulated[edge]:.5g} ({error:+.2%}, bound {RELATIVE:.0%})")
    return lines


def written_capacitance(library_path: Path, cell_name: str, pin: str) -> dict[str, float]:
    if not library_path.exists():
        raise CheckError(f"{library_path} does not exist")
    group = access.pin(access.cell(read_library(library_path), cell_name), pin)
    found = {}
    for edge in ("rise", "fall"):
        value = group.attribute(f"{edge}_capacitance")
        if value is None:
            raise CheckError(f"{library_path}: {pin} has no {edge}_capacitance")
        try:
            found[edge] = float(value)
        except ValueError:
            raise CheckError(f"{library_path}: {pin} {edge}_capacitance {value!r} is not a number") from None
    return found


def check(cell_name: str, corner_name: str, kit: str, build: Path, library_path: Path, pin: str) -> list[str]:
    pad = load_pad(cell_name)
    written = written_capacitance(library_path, cell_name, pin)
    if pin not in pad.capacitance:
        raise CheckError(f"{pad.path}: {pin} is not a pin whose capacitance is written")
    netlist = netlist_path(cell_name, build)
    if not netlist.exists():
        netlist = prepare_netlist(cell_name, kit, build)
    header = kit_header(corner_name, kit)
    bench = Bench(pad, corner_named(corner_name), netlist, header, kit)
    try:
        results = run_all(capacitance_decks(bench, [pin], f"check capacitance, {RAMP_NS:g} ns ramp", ramp=RAMP_NS),
                          pad.peak_memory_mb, build, label="check capacitance")
    except DeckError as error:
        raise CheckError(str(error)) from None
    return compare(pin, written, capacitance_of(results, header)[pin])


def main(args) -> int:
    if not args.library or not args.pin:
        print("check capacitance needs --library and --pin")
        return 1
    return report("capacitance", args, lambda: check(args.cell, args.corner, args.kit, args.build, args.library,
                                                     args.pin))
