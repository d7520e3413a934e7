"""Written static power against a 1 ms hold of named states"""

from __future__ import annotations

from pathlib import Path

from ampel.bench.render import HOLD_TAIL_SHARE, Bench, static_decks
from ampel.bench.runner import DeckError, run_all
from ampel.characterise import state_key
from ampel.checks import CheckError, as_characterised, libtext, mark_listed, pending_keys, report
from ampel.checks.static import agree, owner, written_classes
from ampel.kit.corners import corner as corner_named
from ampel.kit.header import kit_header
from ampel.measure.static import hold_power
from ampel.pad import load_pad

# The written value comes from each state's DC operating point, or from a hold;
# the second simulation holds the state for 1 ms (ten times a pad's own hold)
# after entry and reads its last tenth.
HOLD_NS = 1e6
# a pad whose written value is a hold is held ten times as long here
HOLD_SCALE = 10

# named states of each pad: OUT driving PAD low or xres4v2 with PAD held low,
# and the disabled, input-off and pull-up states where the operating point and
# a settled hold part
STATES = {
    "sky130_fd_io__top_xres4v2": {"pad_low": {"PAD": 0}, "pullup_on": {"DISABLE_PULLUP_H": 0},
                                  "disabled": {"ENABLE_H": 0}, "kit_lkg2": {"EN_VDDIO_SIG_H": 1}},
    "sky130_fd_io__top_gpiov2": {"out_low": {"OE_N": 0, "OUT": 0, "PAD": 0},
                                 "disabled_pad_high": {"ENABLE_H": 0, "PAD": 1}},
    "sky130_fd_io__top_gpio_ovtv2": {"out_low": {"OE_N": 0, "OUT": 0, "PAD": 0},
                                     "disabled_pad_high": {"ENABLE_H": 0, "PAD": 1},
                                     "input_off": {"INP_DIS": 1}},
}


def hold_of(pad) -> float:
    """The second simulation's hold: 1 ms, or ten times the pad's own where its static power is a hold already."""
    return max(HOLD_NS, HOLD_SCALE * pad.settle_ns) if pad.static_power == "hold" else HOLD_NS


def compare(pad, levels: dict[str, int], last_w: float, previous_w: float, written: dict[str, dict[str, float]],
            bound_w: float, name: str = "", hold_ns: float = HOLD_NS) -> str:
    """One line: the written class of a state against the last tenth of its hold, which must itself have moved
    by at most the pad's bound over that tenth."""
    when = owner(levels, list(written))
    stated = sum(written[when].values())
    state = f"{name} ({pad.when(levels, pad.logic_inputs)})" if name else pad.when(levels, pad.logic_inputs)
    if not agree(last_w, previous_w, bound_w):
        return (f"FAIL {state}: the hold has not settled, {previous_w:.6g} W then {last_w:.6g} W over its last two "
                f"tenths (bound {bound_w:.3g} W)")
    verdict = "pass" if agree(last_w, stated, bound_w) else "FAIL"
    return (f"{verdict} {state}: held {hold_ns * 1e-6:g} ms, {last_w:.6g} W over the last tenth, written "
            f"{stated:.6g} W for \"{when}\" ({stated - last_w:+.3g} W, bound {bound_w:.3g} W)")


def check(cell: str, corner_name: str, kit: str, build: Path, library_path: Path, bound_w: float) -> list[str]:
    if not library_path.exists():
        raise CheckError(f"{library_path} does not exist")
    source = library_path.read_text()
    pad = as_characterised(load_pad(cell), source)
    if cell not in STATES:
        raise CheckError(f"no settled state of {cell}; STATES in {__name__} names none")
    header = kit_header(corner_name, kit)
    bench = Bench(pad, corner_named(corner_name), build / "netlist" / f"{cell}.sp", header, kit)
    written = written_classes(libtext.cell_body(source, cell), header.leakage_power_unit_w)
    names = {state_key(pad, pad.full_levels({**pad.base, **levels})): name for name, levels in STATES[cell].items()}
    combos = [pad.full_levels({**pad.base, **levels}) for levels in STATES[cell].values()]
    hold_ns = hold_of(pad)
    decks = static_decks(bench, combos, f"held {hold_ns * 1e-6:g} ms", settle_ns=hold_ns,
                         tail_ns=hold_ns * HOLD_TAIL_SHARE)
    try:
        results = run_all(decks, pad.peak_memory_mb, build, label="check settled")
    except DeckError as error:
        raise CheckError(str(error)) from None
    lines = []
    for result in results:
        for levels, values in zip(result.deck.points, result.values):
            volts = bench.held_volts(levels)
            lines.append(compare(pad, levels, hold_power(values, volts, "itail_"), hold_power(values, volts, "iprev_"),
                                 written, bound_w, names[state_key(pad, levels)], hold_ns))
    return lines


def listed(lines: list[str], cell: str, pending: Path) -> list[str]:
    """A named state that misses stays in as a listed miss where the pending list names it."""
    return mark_listed(lines, lambda line: f"ampel:settled/{cell}/{line[5:].split(' ', 1)[0]}",
                       pending_keys(pending))


def main(args) -> int:
    from ampel.spec import leakage_bound
    if args.library is None:
        print("FAIL check settled could not run: --library is required")
        return 1
    return report("settled", args, lambda: listed(check(args.cell, args.corner, args.kit, args.build, args.library,
                                                        leakage_bound(args.cell)), args.cell, args.pending))
