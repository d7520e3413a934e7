"""Pins held at a fixed voltage"""

import re
from dataclasses import replace
from pathlib import Path

import pytest

from ampel.bench.render import Bench, capacitance_decks, edge_decks, static_decks
from ampel.characterise import prepare_netlist
from ampel.kit.corners import corner
from ampel.kit.header import kit_header
from ampel.measure.static import leakage_by_pg_pin, static_power
from ampel.pad import PadError, load_pad
from ampel.resources import data_folder
from ampel.sensitivity import held_variant

CELL = "sky130_fd_io__top_gpio_ovtv2"
TEXT = (data_folder("pads") / f"{CELL}.toml").read_text()
BIAS = 1.656


def report(step):
    print(f"held volts: {step}")


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    netlist = prepare_netlist(CELL, build=tmp_path_factory.mktemp("build"))
    return Bench(load_pad(CELL), corner("tt_tt_025C_1v80_3v30"), netlist, kit_header("tt_tt_025C_1v80_3v30"))


def written(tmp_path, text: str) -> Path:
    path = tmp_path / f"{CELL}.toml"
    path.write_text(text)
    return path


def test_static_deck_holds_the_bias(bench):
    report("a static deck holds VINREF at its bias from the start, measures its current and never alters it")
    pad = bench.pad
    deck = static_decks(bench, [pad.full_levels({}), pad.full_levels({"INP_DIS": 1})], "t")[0]
    lines = deck.text.splitlines()
    assert f"VVINREF VINREF 0 {BIAS:g}" in lines
    assert not [line for line in lines if "@VVINREF" in line]
    assert "i(VVINREF)" in next(line for line in lines if line.startswith("save "))
    assert "i_vinref" in deck.expected[0] and "iprev_vinref" in deck.expected[0]

    # every logic pin is still raised by its own PWL source
    assert "VINP_DIS INP_DIS 0 PWL(0 0 1n 0)" in lines
    # two states, each raised in its transient, which holds it: gpio_ovtv2 takes no operating point
    assert pad.static_power == "hold" and "op" not in lines
    assert sum(1 for line in lines if line.startswith("alter @VINP_DIS[pwl]")) == 2


def test_edge_and_capacitance_decks_hold_the_bias(bench):
    report("an OUT to PAD deck and a pin capacitance deck hold VINREF at its bias")
    edge = edge_decks(bench, "OUT", "PAD", {"OE_N": 0}, [0.1], [1.0], 50.0, "t", output_capacitance=(0.5, 0.5))[0]
    assert f"VVINREF VINREF 0 {BIAS:g}" in edge.text.splitlines()
    assert f"{BIAS:g}*(-i(VVINREF))" in edge.text
    cap = capacitance_decks(bench, ["OUT"], "t")[0]
    assert f"VVINREF VINREF 0 {BIAS:g}" in cap.text.splitlines()


def test_biased_pin_capacitance_ramps_from_its_bias(bench):
    report("VINREF's capacitance ramps from 1.656 V to the farther limit, 10 % of VDDIO_Q, and back")
    single = Bench(replace(bench.pad, capacitance_lead_in=0), bench.corner, bench.netlist, bench.header)
    deck = capacitance_decks(single, ["VINREF"], "t")[0]
    ramp = next(line for line in deck.text.splitlines() if line.startswith("VVINREF "))
    levels = [float(value) for value in ramp.split("PWL(")[1].rstrip(")").split()[1::2]]
    assert levels == [BIAS, BIAS, pytest.approx(0.1 * 3.3), pytest.approx(0.1 * 3.3), BIAS]
    assert deck.points[0]["pins"] == [dict(pin="VINREF", swing=pytest.approx(BIAS - 0.1 * 3.3))]

    # the rise is measured on the way back
    measures = [line for line in deck.text.splitlines() if line.startswith("meas tran q_")]
    assert "q_rise_vinref integ i(VVINREF) from=30n to=40n" in measures[0]
    assert "q_fall_vinref integ i(VVINREF) from=20n to=30n" in measures[1]


@pytest.mark.parametrize("bias, top", [(1.0, 0.9 * 3.3), (1.649, 0.9 * 3.3), (1.651, 0.1 * 3.3)])
def test_bias_picks_the_farther_limit(tmp_path, bench, bias, top):
    report(f"a bias of {bias} V ramps to {top:.2f} V")
    pad = load_pad(written(tmp_path, TEXT.replace(f"volts = {BIAS}", f"volts = {bias}")))
    other = Bench(pad, bench.corner, bench.netlist, bench.header)
    deck = capacitance_decks(other, ["VINREF"], "t")[0]
    assert deck.points[0]["pins"][0]["swing"] == pytest.approx(abs(top - bias))
    rising = top > bias
    rise = next(line for line in deck.text.splitlines() if line.startswith("meas tran q_rise_vinref"))
    last = 20 + 20 * pad.capacitance_lead_in
    assert pad.capacitance_lead_in == 2 and f"from={last if rising else last + 10}n" in rise


def test_share_of_static_power(bench):
    report("VINREF's V*I counts in static power, under VDDIO_Q")
    levels = bench.pad.full_levels({})
    volts = bench.held_volts(levels)
    assert volts["VINREF"] == BIAS and volts["OE_N"] == pytest.approx(1.8) and volts["OUT"] == 0.0
    currents = {f"i_{name.lower().replace('[', '_').replace(']', '')}": 0.0 for name in volts}
    currents.update(i_vinref=-2e-9, i_vddio_q=-1e-9, i_vccd=-3e-9)
    total = static_power(currents, volts)
    assert total == pytest.approx(BIAS * 2e-9 + 3.3e-9 + 5.4e-9, rel=1e-12)
    split = leakage_by_pg_pin(currents, volts, list(bench.pad.supplies),
                              {name: pin["power"] for name, pin in bench.pad.pins.items()})
    assert split == {"VDDIO_Q": pytest.approx(BIAS * 2e-9 + 3.3e-9, rel=1e-12),
                     "VCCD": pytest.approx(5.4e-9, rel=1e-12)}

    # a level named for VINREF does not move its bias
    assert bench.pin_volts("VINREF", {"VINREF": 1}) == BIAS


@pytest.mark.parametrize("old, new, key, says", [
    (f"volts = {BIAS}", "volts = -0.1", "pins.VINREF", "is not a voltage of zero or more"),
    (f"volts = {BIAS}", 'volts = "1.6"', "pins.VINREF", "is not a voltage of zero or more"),
    (f"volts = {BIAS}", "volts = true", "pins.VINREF", "is not a voltage of zero or more"),
    (f"volts = {BIAS}", "volts = inf", "pins.VINREF", "is not a voltage of zero or more"),
    ('IN_H = { direction = "output", power = "VDDIO_Q", ground = "VSSD" }',
     'IN_H = { direction = "output", power = "VDDIO_Q", ground = "VSSD", volts = 1.0 }', "pins.IN_H",
     "only an input that a bench source holds can have volts"),
    ('PAD = { direction = "inout", power = "VDDIO", ground = "VSSIO", is_pad = true }',
     'PAD = { direction = "inout", power = "VDDIO", ground = "VSSIO", is_pad = true, volts = 1.0 }', "pins.PAD",
     "only an input that a bench source holds can have volts"),
    ("[base]\n", "[base]\nVINREF = 1\n", "base.VINREF", "VINREF is held at its volts and takes no level"),
    ('name = "pull_up"\nlevels = { ', 'name = "pull_up"\nlevels = { VINREF = 0, ', "state[1].levels",
     "sets VINREF, which is held at its volts"),
    ('inputs = ["OUT", "OE_N", "INP_DIS", "PAD"]', 'inputs = ["OUT", "OE_N", "INP_DIS", "PAD", "VINREF"]',
     "mode[0].inputs", "VINREF is not a logic input"),
    ('logic_inputs = ["ENABLE_H", ', 'logic_inputs = ["VINREF", "ENABLE_H", ', "logic_inputs",
     "VINREF is not an input or inout pin held at a logic level"),
    ('order = ["ENABLE_VDDIO", ', 'order = ["VINREF", "ENABLE_VDDIO", ', "order",
     "VINREF is not an input or inout pin held at a logic level"),
])
def test_pad_file_refuses(tmp_path, old, new, key, says):
    report(f"{new.splitlines()[-1].strip()!r} is refused at its line: {says}")
    assert old in TEXT
    text = TEXT.replace(old, new, 1)
    path = written(tmp_path, text)
    with pytest.raises(PadError) as caught:
        load_pad(path)
    message = str(caught.value)
    assert re.match(rf"{re.escape(str(path))}:\d+: {re.escape(key)}: ", message) and says in message
    number = int(message[len(str(path)) + 1:].split(":")[0])
    assert key.split(".")[-1].split("[")[0] in text.splitlines()[number - 1]


@pytest.mark.parametrize("volts", ["0", "0.0", "3.3"])
def test_pad_file_limits(tmp_path, volts):
    report(f"volts = {volts} reads")
    pad = load_pad(written(tmp_path, TEXT.replace(f"volts = {BIAS}", f"volts = {volts}")))
    assert pad.fixed_volts("VINREF") == float(volts)


# sensitivity of the biased pin
@pytest.mark.parametrize("level, volts", [(0, 0.0), (1, 3.3)])
def test_sensitivity_holds_the_biased_pin_at_each_rail(bench, level, volts):
    report(f"ampel sensitivity holds VINREF at {volts:g} V, off its bias")
    variant = held_variant(bench.pad, "VINREF", level)
    assert variant.fixed_volts("VINREF") is None and bench.pad.fixed_volts("VINREF") == pytest.approx(BIAS)
    held = Bench(variant, bench.corner, bench.netlist, bench.header)
    deck = static_decks(held, [variant.full_levels({})], "t")[0]
    lines = deck.text.splitlines()
    assert f"VVINREF VINREF 0 {BIAS:g}" not in lines and "VVINREF VINREF 0 PWL(0 0 1n 0)" in lines
    raised = [line for line in lines if line.startswith("alter @VVINREF[pwl]")]
    # raised in the transient, which holds it
    assert len(raised) == 1 and raised[0].endswith(f" {volts:g} ]")
    assert held.held_volts(variant.full_levels({}))["VINREF"] == pytest.approx(volts)


def test_sensitivity_refuses_a_logic_pin(bench):
    report("a logic input is not held as an analog pin")
    with pytest.raises(PadError, match="neither open nor an analog input"):
        held_variant(bench.pad, "INP_DIS", 1)
