"""gpiov2 decks and split edge points"""

import math
from pathlib import Path

import pytest

from ampel.bench.render import (MAX_POINTS, MAX_TIME_POINTS, RAMP_SEGMENTS, RETRY_SEGMENTS, Bench, Deck, _ramp, bench_load,
                                capacitance_decks, edge_decks)
from ampel.bench.runner import DeckError, parse_output
from ampel.characterise import prepare_netlist
from ampel.kit.corners import corner
from ampel.kit.header import kit_header
from ampel.pad import load_pad

CELL = "sky130_fd_io__top_gpiov2"
CORNER = "tt_tt_025C_1v80_3v30"
PICOFARAD = 1e-12
SLOT_NS = 20.0


def report(step):
    print(f"bench: {step}")


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return prepare_netlist(CELL, build=tmp_path_factory.mktemp("build"))


def make_bench(netlist, pad=None):
    return Bench(pad or load_pad(CELL), corner(CORNER), netlist, kit_header(CORNER))


@pytest.fixture
def bench(netlist):
    return make_bench(netlist)


def out_to_pad(bench, load=2.0, capacitance=(0.5, 0.5), levels=None):
    return edge_decks(bench, "OUT", "PAD", levels or {"OE_N": 0}, [0.1], [load], 50.0, "OUT to PAD",
                      output_capacitance=capacitance)


def transients(text: str) -> list[tuple[str, float]]:
    """Each first-try transient of a deck: its ramp alter and the bench capacitor set before it."""
    found, ramp, load = [], None, None
    lines = text.splitlines()
    for number, line in enumerate(lines):
        if line.startswith("alter @VOUT[pwl]"):
            ramp = line
        elif line.startswith("alter Cload ="):
            load = float(line.split("=")[1])
        elif line.startswith("tran ") and lines[number + 1].startswith("let retries") \
                and lines[number + 1].endswith("= 0"):
            found.append((ramp, load))
    return found


def rising(ramp: str) -> bool:
    values = ramp.split("[")[2].split("]")[0].split()
    return float(values[1]) < float(values[-1])


# bench capacitor
def test_load_index_below_pin_capacitance():
    report("a load index just below the pin's own capacitance fails, just above it leaves the difference")
    with pytest.raises(ValueError, match="PAD"):
        bench_load(0.5 - 1e-9, 0.5, "PAD")
    assert bench_load(0.5 + 1e-6, 0.5, "PAD") == pytest.approx(1e-6, rel=1e-6)
    assert bench_load(0.5, 0.5, "PAD") == 0.0


def test_load_index_not_a_number_fails():
    report("a nan load index or pin capacitance fails")
    with pytest.raises(ValueError):
        bench_load(math.nan, 0.5, "PAD")
    with pytest.raises(ValueError):
        bench_load(1.0, math.nan, "PAD")


# split edge decks
def test_unequal_capacitance_splits_the_edges(bench):
    report("rise 0.5 pF and fall 0.8 pF: one transient per edge, each with its own capacitor")
    decks = out_to_pad(bench, 2.0, (0.5, 0.8))
    assert len(decks) == 1
    found = transients(decks[0].text)
    assert len(found) == 2
    (first_ramp, first_load), (second_ramp, second_load) = found
    assert rising(first_ramp) and not rising(second_ramp)
    assert first_load == pytest.approx((2.0 - 0.5) * PICOFARAD, rel=1e-9, abs=0.0)
    assert second_load == pytest.approx((2.0 - 0.8) * PICOFARAD, rel=1e-9, abs=0.0)
    point = decks[0].points[0]
    assert point["split"] and point["cap_r"] == pytest.approx(1.5) and point["cap_f"] == pytest.approx(1.2)


def test_fall_larger_than_rise_keeps_the_order(bench):
    report("rise 0.8 pF and fall 0.5 pF: the rising transient still takes the rise capacitor")
    (first_ramp, first_load), (second_ramp, second_load) = transients(out_to_pad(bench, 2.0, (0.8, 0.5))[0].text)
    assert rising(first_ramp) and first_load == pytest.approx(1.2 * PICOFARAD, rel=1e-9, abs=0.0)
    assert not rising(second_ramp) and second_load == pytest.approx(1.5 * PICOFARAD, rel=1e-9, abs=0.0)


def test_equal_capacitance_runs_one_transient(bench):
    report("rise equal to fall: one transient; a fall 1e-6 pF larger splits it")
    deck = out_to_pad(bench, 2.0, (0.5, 0.5))[0]
    found = transients(deck.text)
    assert len(found) == 1 and found[0][1] == pytest.approx(1.5 * PICOFARAD, rel=1e-9, abs=0.0)
    assert not deck.points[0].get("split")
    assert len(transients(out_to_pad(bench, 2.0, (0.5, 0.5 + 1e-6))[0].text)) == 2


def test_load_below_either_capacitance_fails(bench):
    report("a load index 0.01 pF below the fall capacitance fails; equal to it renders")
    with pytest.raises(ValueError, match="below the pin's own capacitance"):
        out_to_pad(bench, 0.69, (0.5, 0.7))
    with pytest.raises(ValueError, match="below the pin's own capacitance"):
        out_to_pad(bench, 0.69, (0.7, 0.5))
    assert out_to_pad(bench, 0.7, (0.5, 0.7))[0].points[0]["cap_f"] == pytest.approx(0.0, abs=1e-12)


def test_driven_pad_has_no_source(bench):
    report("OUT to PAD holds no source on PAD, driven or not; PAD to IN ramps it")
    assert bench.pad.is_driven({"OE_N": 0})
    assert not bench.pad.is_driven({"OE_N": 0, "DM[2]": 0, "DM[1]": 0, "DM[0]": 0})
    for capacitance in ((0.5, 0.5), (0.5, 0.8)):
        for levels in ({"OE_N": 0}, {"OE_N": 0, "DM[2]": 0, "DM[1]": 0, "DM[0]": 0}):
            lines = out_to_pad(bench, 2.0, capacitance, levels)[0].text.splitlines()
            assert not [line for line in lines if line.startswith("VPAD ")]
            assert "Vload PAD load_PAD 0" in lines
    lines = edge_decks(bench, "PAD", "IN", {"OE_N": 1}, [0.1], [0.01], 50.0, "PAD to IN")[0].text.splitlines()
    assert [line for line in lines if line.startswith("VPAD ")] == ["VPAD PAD 0 PWL(0 0 1n 0)"]


def test_state_holding_the_output_fails(bench):
    report("levels that hold the arc's output or its related pin fail to render")
    with pytest.raises(ValueError, match="PAD"):
        out_to_pad(bench, 2.0, (0.5, 0.8), {"OE_N": 0, "PAD": 1})
    with pytest.raises(ValueError, match="PAD"):
        out_to_pad(bench, 2.0, (0.5, 0.5), {"OE_N": 0, "PAD": 0})
    with pytest.raises(ValueError, match="OUT"):
        out_to_pad(bench, 2.0, (0.5, 0.8), {"OE_N": 0, "OUT": 0})


# outputs read in the same transient
def test_also_output_has_its_own_load_and_prefix(bench):
    report("PAD to IN with IN_H also: IN_H's probe, capacitor and in_h_ measures")
    deck = edge_decks(bench, "PAD", "IN", {"OE_N": 1}, [0.1], [0.01, 0.02], 50.0, "PAD to IN",
                      also={"IN_H": [0.03, 0.04]})[0]
    lines = deck.text.splitlines()
    assert "Vload_IN_H IN_H load_IN_H 0" in lines and "Cload_IN_H load_IN_H 0 1e-15" in lines
    assert "Vload IN load_IN 0" in lines
    altered = [float(line.split("=")[1]) for line in lines if line.startswith("alter Cload_IN_H =")]
    assert altered == [pytest.approx(value * PICOFARAD, rel=1e-9, abs=0.0) for value in (0.03, 0.03, 0.04)]
    report("IN takes its loads with IN_H at its least, then IN_H its own with IN at its least")
    assert [(point["load"], point["also_loads"]) for point in deck.points] == [
        (0.01, {"IN_H": 0.03}), (0.02, {"IN_H": 0.03}), (0.01, {"IN_H": 0.04})]
    for names in deck.expected:
        for edge in ("r", "f"):
            prefixed = {f"in_h_vstart_{edge}", f"in_h_tv_{edge}", f"in_h_q0_load_{edge}", f"in_h_v6_end_{edge}"}
            assert prefixed <= set(names)
            assert {f"vstart_{edge}", f"q0_load_{edge}"} <= set(names)
        assert not [name for name in names if name.startswith("in_") and not name.startswith("in_h_")]
    assert "meas tran in_h_q0_load_r integ i(Vload_IN_H) from=20n to=$&tw0_r" in lines
    assert "meas tran q0_load_r integ i(Vload) from=20n to=$&tw0_r" in lines


def test_also_output_in_the_state_fails(bench):
    report("levels that hold the also output IN_H fail to render")
    with pytest.raises(ValueError, match="IN_H"):
        edge_decks(bench, "PAD", "IN", {"OE_N": 1, "IN_H": 0}, [0.1], [0.01], 50.0, "PAD to IN",
                   also={"IN_H": [0.03]})


# capacitance decks
def ramps(deck: Deck) -> dict[str, list[float]]:
    """PWL values of each ramped pin, times in ns."""
    found = {}
    for line in deck.text.splitlines():
        if " PWL(" in line and not line.endswith("PWL(0 0 1n 0)"):
            values = line.split("PWL(")[1].rstrip(")").split()
            found[line.split()[1]] = [float(value.rstrip("n")) for value in values]
    return found


def test_capacitance_decks_hold_eight_pins(bench):
    report(f"{MAX_POINTS} pins make one deck, {MAX_POINTS + 1} make two")
    pins = bench.pad.held_pins()[:MAX_POINTS + 1]
    assert MAX_POINTS == 8 and len(pins) == MAX_POINTS + 1
    assert [len(ramps(deck)) for deck in capacitance_decks(bench, pins[:MAX_POINTS], "cap")] == [MAX_POINTS]
    decks = capacitance_decks(bench, pins, "cap")
    assert [len(ramps(deck)) for deck in decks] == [MAX_POINTS, 1]
    assert [len(deck.points[0]["pins"]) for deck in decks] == [MAX_POINTS, 1]
    assert decks[1].title.endswith(pins[-1])


def test_capacitance_pins_take_their_own_slots(bench):
    report("each ramped pin changes only inside its own time slot, and its measures cover that slot")
    deck = capacitance_decks(bench, ["DM[2]", "OUT", "PAD", "SLOW"], "cap")[0]
    found = ramps(deck)
    spans = []
    for node, values in found.items():
        times = values[2::2]
        spans.append((min(times), max(times)))
        measured = [line for line in deck.text.splitlines() if f"integ i(V{node})" in line]
        assert len(measured) == 2
        for line in measured:
            start = float(line.split("from=")[1].split("n")[0])
            end = float(line.split("to=")[1].split("n")[0])
            assert min(times) <= start < end <= min(times) + SLOT_NS
    spans.sort()
    assert len(spans) == 4 and all(later[0] - earlier[0] == SLOT_NS for earlier, later in zip(spans, spans[1:]))
    assert all(earlier[1] < later[0] for earlier, later in zip(spans, spans[1:]))


def test_pin_at_one_ramps_down_first(bench):
    report("DM[2] at 1 starts at 90 % of VCCD and ramps down; OUT at 0 starts at 10 % and ramps up")
    found = ramps(capacitance_decks(bench, ["DM[2]", "OUT"], "cap")[0])
    assert found["DM_2"][1] == pytest.approx(0.9 * 1.8) and found["DM_2"][5] == pytest.approx(0.1 * 1.8)
    assert found["DM_2"][-1] == pytest.approx(0.9 * 1.8)
    assert found["OUT"][1] == pytest.approx(0.1 * 1.8) and found["OUT"][5] == pytest.approx(0.9 * 1.8)
    raised = ramps(capacitance_decks(bench, ["OUT"], "cap", levels={"OUT": 1})[0])
    assert raised["OUT"][1] == pytest.approx(0.9 * 1.8) and raised["OUT"][5] == pytest.approx(0.1 * 1.8)


def test_rising_charge_measured_after_the_fall(bench):
    report("a pin at 1 measures its rising charge in the second half of its slot")
    deck = capacitance_decks(bench, ["DM[2]"], "cap")[0]
    lines = deck.text.splitlines()
    assert "meas tran q_fall_dm_2 integ i(VDM_2) from=20n to=30n" in lines
    assert "meas tran q_rise_dm_2 integ i(VDM_2) from=30n to=40n" in lines


def test_pin_not_held_cannot_be_ramped(netlist):
    report("an output, an open pin and a PAD the pad drives are refused; PAD where it is not driven ramps")
    bench = make_bench(netlist)
    for pin in ("IN", "AMUXBUS_A", "NOPIN"):
        with pytest.raises(ValueError, match="not held"):
            capacitance_decks(bench, ["OUT", pin], "cap")

    # check the state against the pad file's driven first
    assert bench.pad.is_driven({"OE_N": 0}) and not bench.pad.is_driven({"OE_N": 1})
    with pytest.raises(ValueError, match="PAD"):
        capacitance_decks(bench, ["PAD"], "cap", levels={"OE_N": 0})
    assert "VPAD PAD 0 PWL(" in capacitance_decks(bench, ["PAD"], "cap", levels={"OE_N": 1})[0].text


# split points in the runner
def split_deck(expected=("tlast_r", "tlast_f")) -> Deck:
    return Deck("edge", "split", "", [], [dict(split=True, tstop_ns=70.0)], [list(expected)])


@pytest.mark.parametrize("rise, fall, passes", [
    (70e-9, 70e-9, True),
    (70e-9 * (1 - 1e-10), 70e-9 * (1 - 1e-10), True),
    (70e-9 * (1 - 1e-6), 70e-9, False),
    (70e-9, 70e-9 * (1 - 1e-6), False),
    (70e-9, 35e-9, False),
])
def test_split_point_reaches_its_stop(rise, fall, passes):
    report(f"split point with tlast_r {rise:.9g} and tlast_f {fall:.9g} of 70 ns {'passes' if passes else 'fails'}")
    output = f"ampel point 0\ntlast_r = {rise!r}\ntlast_f = {fall!r}\n"
    if passes:
        assert parse_output(split_deck(), Path("d.sp"), output)[0]["tlast_f"] == fall
    else:
        with pytest.raises(DeckError, match=r"d\.sp: point 0 stopped at"):
            parse_output(split_deck(), Path("d.sp"), output)


def test_split_point_without_its_fall_stop_fails():
    report("a split point that prints no tlast_f fails, even where tlast_f is not an expected name")
    with pytest.raises(DeckError):
        parse_output(split_deck(), Path("d.sp"), "ampel point 0\ntlast_r = 7e-08\n")
    with pytest.raises(DeckError, match="stopped at"):
        parse_output(split_deck(["tlast_r"]), Path("d.sp"), "ampel point 0\ntlast_r = 7e-08\n")
    with pytest.raises(DeckError, match="not a number"):
        parse_output(split_deck(), Path("d.sp"), "ampel point 0\ntlast_r = 7e-08\ntlast_f = 7e-8e\n")


def test_split_point_time_point_limit():
    report("a split point whose falling transient hits the time point limit fails")
    names = ["points_r", "points_f", "tlast_r", "tlast_f"]
    below = f"ampel point 0\npoints_r = 10\npoints_f = {MAX_TIME_POINTS - 1}\ntlast_r = 7e-08\ntlast_f = 7e-08\n"
    assert math.isclose(parse_output(split_deck(names), Path("d.sp"), below)[0]["tlast_f"], 7e-8)
    with pytest.raises(DeckError, match="time points"):
        parse_output(split_deck(names), Path("d.sp"), below.replace(f"{MAX_TIME_POINTS - 1}", f"{MAX_TIME_POINTS}"))


def test_reference_runs_take_the_tighter_truncation_tolerance(bench):
    report("edge decks run at trtol 1, and direct reference runs at trtol 0.25")
    default = edge_decks(bench, "OUT", "PAD", {"OE_N": 0}, [0.01], [4.369], 1000.0, "t",
                         output_capacitance=(0.62, 0.616))[0]
    reference = edge_decks(bench, "OUT", "PAD", {"OE_N": 0}, [0.01], [4.369], 1000.0, "t",
                           output_capacitance=(0.62, 0.616), reference=True)[0]
    options = [line for line in default.text.splitlines() if line.startswith(".options")][0]
    assert "trtol=1 " in options + " " and "trtol=0.25" not in options
    options = [line for line in reference.text.splitlines() if line.startswith(".options")][0]
    assert "trtol=0.25" in options and "trtol=1 " not in options + " "


def test_retry_takes_the_default_truncation_tolerance_and_restores_the_decks(bench):
    report("a point that stops short retries at trtol 7, and the next point starts at the deck's own trtol again")
    for reference, own in ((False, "1"), (True, "0.25")):
        deck = edge_decks(bench, "OUT", "PAD", {"OE_N": 0}, [0.01], [4.369], 1000.0, "t",
                          output_capacitance=(0.62, 0.616), reference=reference)[0]
        lines = deck.text.splitlines()
        retry = lines.index("option trtol=7")
        assert lines[retry + 1].startswith("tran ") and lines[retry + 2] == "let retries_r = 1"
        assert f"option trtol={own}" in lines[retry + 3:]
        assert lines.index(f"option trtol={own}", retry) < lines.index("let tlast_r = time[length(time) - 1]")


def ramp_points(ramp: str) -> list[tuple[float, float]]:
    values = ramp.split("[")[2].split("]")[0].split()
    return [(float(t.rstrip("n")) if t != "0" else 0.0, float(v)) for t, v in zip(values[::2], values[1::2])]


@pytest.mark.parametrize("capacitance", [(0.62, 0.616), (0.5, 0.5)])
def test_input_ramp_takes_equal_segments(bench, capacitance):
    report("each input ramp, split or not, is written as RAMP_SEGMENTS equal segments, exact 1 us in, "
           "and its retry, which runs the transient at once, as RETRY_SEGMENTS")
    deck = edge_decks(bench, "OUT", "PAD", {"OE_N": 0}, [0.01], [4.369], 1000.0, "t",
                      output_capacitance=capacitance)[0]
    lines = deck.text.splitlines()
    full = 0.01 / 0.6
    for retry, segments in ((False, RAMP_SEGMENTS), (True, RETRY_SEGMENTS)):
        ramps = [line for index, line in enumerate(lines) if line.startswith("alter @VOUT[pwl]")
                 and lines[index + 1].startswith("tran ") == retry]
        points = [point for ramp in ramps for point in ramp_points(ramp)]
        moving = [(a, b) for a, b in zip(points, points[1:]) if a[1] != b[1]]
        assert len(moving) == 2 * segments
        for (t0, v0), (t1, v1) in moving:
            assert t1 - t0 == pytest.approx(full / segments, rel=1e-4)
            assert abs(v1 - v0) == pytest.approx(1.8 / segments, rel=1e-6)
        for ramp in ramps:
            times = [t for t, _ in ramp_points(ramp)]
            assert times == sorted(set(times))


def test_ramp_points_by_hand():
    report("a 1 ns ramp from 0 to 2 V at 1000 ns: 21 points 50 ps apart, 0.1 V apart")
    text = _ramp(1000.0, 1.0, 0.0, 2.0).split()
    assert text[0] == "1000n" and text[1] == "0" and text[-2] == "1001n" and text[-1] == "2"
    assert text[2:4] == ["1000.05n", "0.1"] and len(text) == 2 * (RAMP_SEGMENTS + 1)
