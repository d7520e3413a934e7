"""OpenSTA power check tests"""

import math
from pathlib import Path

import pytest

from ampel.bench.render import RELTOL, Bench, Deck, ramp_ns
from ampel.bench.runner import run_all
from ampel.checks import CheckError
from ampel.checks.sta_power import (INPUT_CASE, OUTPUT_CASE, PERIODIC_OPTIONS, RATE, SLEW_S, Case, Timing, check,
                                    double_reading, drift, netlist, parse_power, periodic_deck, periodic_points,
                                    periodic_power, pulse_line, run_opensta, sta_settings)
from ampel.checks import sta_power
from ampel.liberty.reader import read_library

CASES = Path(__file__).parent / "cases"
LIBRARY = CASES / "inout_pad_receiver.lib"
LEVELS = {"OUT": 0, "OE_N": 0, "DM[2]": 1, "DM[1]": 1, "DM[0]": 0, "PAD": 0}

# OUT toggling with no external load on the test cell
UNLOADED = Case("output", {"OE_N": 0}, "OUT", {"PAD": 0.0}, True, "PAD")


def opensta(folder, sta="sta", case=UNLOADED):
    return run_opensta(LIBRARY, "P", LEVELS, case, "PAD", ["IN"], 1e6, 1e-9, folder, sta)

# OpenSTA 3.1.0 on tests/cases/inout_pad.lib, OUT at 1e6 transitions/s, no external load
RECORDED = """ampel-run sta-power
power: find power dut
power: internal output dut/PAD cap 1.000
power:              when act/ns  duty  wgt   energy    power
power: OUT -> PAD !OE_N*DM\\[2\\]  0.001 1.000 1.000  1.50e-11  1.50e-05 no pg_pin
power: - -> PAD !OE_N  0.001 0.000 0.000  4.00e-12  0.00e+00 no pg_pin
power: internal input dut/PAD cap 1.000
power:        when  act/ns duty  energy    power
power:  PAD !OE_N*DM\\[2\\]  0.00  1.00  1.50e-11  1.50e-05 no pg_pin
power:  PAD !OE_N  0.00  1.00  4.00e-12  4.00e-06 no pg_pin
power: internal output dut/IN cap 0.000
power:              when act/ns  duty  wgt   energy    power
power: PAD -> IN   0.001 1.000 1.000  2.00e-12  2.00e-06 no pg_pin
power: switching P/PAD activity = 1.00e+06 volt = 3.30 5.445e-06
power: switching P/IN activity = 1.00e+06 volt = 1.80 0.000e+00
power: leakage P VDDIO !OE_N 1.000e-07 * 1.00
power: leakage P VDDIO OE_N 1.000e-08 * 0.00
power: leakage P/VDDIO 1.000e-07
     Internal    Switching      Leakage        Total
        Power        Power        Power        Power (Watts)
----------------------------------------------------
 3.600000e-05 5.445000e-06 9.999999e-08 4.154500e-05 dut
"""


def report(step):
    print(f"check sta-power: {step}")


def test_debug_lines_parsed():
    report("the debug lines of a recorded run, one reading per group and pin")
    power = parse_power(RECORDED)
    assert (power.internal, power.switching, power.total) == (3.6e-05, 5.445e-06, 4.1545e-05)
    found = [(r.kind, r.pin, r.related, r.when, r.power) for r in power.readings]
    assert found == [("output", "PAD", "OUT", "!OE_N*DM\\[2\\]", 1.5e-05), ("output", "PAD", None, "!OE_N", 0.0),
                     ("input", "PAD", None, "!OE_N*DM\\[2\\]", 1.5e-05), ("input", "PAD", None, "!OE_N", 4e-06),
                     ("output", "IN", "PAD", "", 2e-06)]
    assert power.rates == {"PAD": 1e6, "IN": 1e6}
    assert power.switching_pins["PAD"] == 5.445e-06 and power.leakage_pg == {"VDDIO": 1e-07}
    assert power.net_capacitance["PAD"] == "1.000"


def test_double_reading_on_test_liberty(tmp_path):
    report("a 15 pJ OUT to PAD group at 1e6/s: 15 uW output reading, 30 uW in all")
    power = opensta(tmp_path)
    output = [r for r in power.readings if r.kind == "output" and r.related == "OUT"]
    doubled = double_reading(power, read_library(LIBRARY), "P")
    assert len(output) == 1 and output[0].power == pytest.approx(15e-6, rel=1e-3)
    assert [(r.pin, r.related) for r in doubled] == [("PAD", "OUT")]
    assert doubled[0].power == pytest.approx(15e-6, rel=1e-3)
    assert output[0].power + doubled[0].power == pytest.approx(30e-6, rel=1e-3)

    # check that PAD's own 4 pJ group counts once and IN's 2 pJ group reads PAD at the rate
    single = [r for r in power.readings if r.kind == "input" and r.when == "!OE_N"]
    assert single[0].power == pytest.approx(4e-6, rel=1e-3)
    assert [r.power for r in power.readings if r.pin == "IN"] == pytest.approx([2e-6], rel=1e-3)
    assert power.internal == pytest.approx(36e-6, rel=1e-6)
    assert power.total - doubled[0].power == pytest.approx(21e-6 + 5.445e-6 + 1e-7, rel=1e-3)
    print(f"check sta-power: OpenSTA total {power.total:.6g} W, {power.total - doubled[0].power:.6g} W "
          f"without the second reading")


def test_missing_sta_fails(tmp_path, monkeypatch):
    report("no OpenSTA on PATH")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="not on PATH"):
        opensta(tmp_path / "sta")


@pytest.mark.parametrize("old, new, message", [
    ("1.50e-05 no pg_pin\npower:  PAD !OE_N ", "1.5O-05 no pg_pin\npower:  PAD !OE_N ", "not a power debug line"),
    ("4.154500e-05 dut", "4.1545x0e-05 dut", "report figure"),
    ("activity = 1.00e+06 volt = 3.30", "activity = nan volt = 3.30", "activity 'nan' is not a number"),
    (" 3.600000e-05 5.445000e-06 9.999999e-08 4.154500e-05 dut\n", "", "no power report line"),
    ("power:  PAD !OE_N  0.00  1.00  4.00e-12  4.00e-06 no pg_pin\n", "", "internal debug lines add up"),
    ("power: leakage P/VDDIO 1.000e-07\n", "", "leakage debug lines add up"),
    ("ampel-run sta-power\n", "", "not part of a power report"),
    ("Total\n", "Total\nWarning: no clock\n", "not part of a power report"),
])
def test_garbled_or_missing_line_fails(old, new, message):
    report(f"a garbled or missing line: {message}")
    assert old in RECORDED
    with pytest.raises(CheckError, match=message):
        parse_power(RECORDED.replace(old, new))


def test_report_without_debug_fails():
    report("a report with no debug lines")
    text = "\n".join(line for line in RECORDED.splitlines() if not line.startswith("power:"))
    with pytest.raises(CheckError, match="no power debug lines"):
        parse_power(text)


def test_silent_sta_fails(tmp_path):
    report("an OpenSTA that prints nothing fails, never zero")
    fake = tmp_path / "fake_sta"
    fake.write_text("#!/bin/sh\nexit 0\n")
    fake.chmod(0o755)
    with pytest.raises(CheckError, match="no power report line"):
        opensta(tmp_path / "sta", str(fake))


def test_crashed_sta_fails(tmp_path):
    report("an OpenSTA that exits with an error fails with its message")
    fake = tmp_path / "fake_sta"
    fake.write_text("#!/bin/sh\necho 'Error: library not found'\nexit 1\n")
    fake.chmod(0o755)
    with pytest.raises(CheckError, match="exited with 1: Error: library not found"):
        opensta(tmp_path / "sta", str(fake))


def test_unpaired_input_reading_fails():
    report("an input reading that does not pair with its group")
    text = RECORDED.replace("power:  PAD !OE_N  0.00", "power:  PAD OE_N*SLOW  0.00")
    with pytest.raises(CheckError, match="does not pair"):
        double_reading(parse_power(text), read_library(LIBRARY), "P")


def test_periodic_formula_by_hand():
    report("energy over ten periods of 200 ns from made-up charges")
    timing = Timing(1e7, 1.0, settle=2, periods=10)
    values = {"e_in": 2e-12, "q_vddio": -1e-10, "q_vccd": -5e-12, "q_vssd": 3e-10}
    values.update({f"e_period{index}": 34.1e-12 for index in range(10)})
    volts = {"VDDIO": 3.3, "VCCD": 1.8, "VSSD": 0.0}

    # add 2 pJ, 3.3 V x 100 pC and 1.8 V x 5 pC: 341 pJ over 2 us
    assert periodic_power(values, volts, timing) == pytest.approx(170.5e-6, rel=1e-9)
    assert drift(values, timing)[2] == 0.0
    with pytest.raises(KeyError):
        periodic_power(values, {**volts, "VDDA": 3.3}, timing)


def test_rc_deck_against_hand_calculation(tmp_path):
    report("ngspice: a switched 1 pF load on VDD and a square wave into 1 kOhm and 1 pF, against the closed form")
    volts, capacitance, tau_ns = 1.8, 1e-12, 1.0
    timing = Timing(1e7, 1.0 / 0.6, settle=1, periods=4)
    lines, names = periodic_points(["VDD"], "OUT", "PAD", f"{volts:g}*(-i(VVDD))", timing)
    text = (CASES / "periodic_rc.sp").read_text().format(reltol=RELTOL, options=PERIODIC_OPTIONS,
                                                         pulse=pulse_line("OUT", "OUT", volts, timing),
                                                         points="\n".join(lines))
    deck = Deck("periodic", "rc", text, [], [dict(tstop_ns=timing.stop_ns)], [names])
    values = run_all([deck], build=tmp_path)[0].values[0]
    found = periodic_power(values, {"VDD": volts}, timing)

    # add VDD's C V^2 a period and V^2 / R, and the square wave's loss: a ramp of tr
    # into RC dissipates C V^2 (tau/tr)(1 - (tau/tr)(1 - exp(-tr/tau))) per edge
    ratio = tau_ns / timing.ramp_ns
    edge = capacitance * volts ** 2 * ratio * (1 - ratio * (1 - math.exp(-1 / ratio)))
    period_s = timing.period_ns * 1e-9
    expected = volts ** 2 / 1e6 + capacitance * volts ** 2 / period_s + 2 * edge / period_s
    print(f"check sta-power: bench {found:.6g} W, closed form {expected:.6g} W")
    assert found == pytest.approx(expected, rel=0.01)
    assert values["e_in"] / timing.periods == pytest.approx(2 * edge, rel=0.02)
    assert abs(drift(values, timing)[2]) < 1e-3
    assert values["vout_high"] - values["vout_low"] > 0.99 * volts


@pytest.fixture
def gpiov2_bench(tmp_path):
    from ampel.kit.corners import corner
    from ampel.kit.header import kit_header
    from ampel.pad import load_pad
    pad = load_pad("sky130_fd_io__top_gpiov2")
    ports = list(pad.supplies) + list(pad.pins) + pad.open
    netlist_path = tmp_path / "netlist" / f"{pad.cell}.sp"
    netlist_path.parent.mkdir()
    netlist_path.write_text(f".SUBCKT {pad.cell} {' '.join(ports)}\n.ENDS\n")
    header = kit_header("tt_tt_025C_1v80_3v30", "sky130A")
    return Bench(pad, corner("tt_tt_025C_1v80_3v30"), netlist_path, header)


def test_gpiov2_output_deck_renders_whole_periods(gpiov2_bench):
    report("the output case: held sources measured, OUT a square wave, PAD loaded and free")
    from ampel.pad import net
    bench = gpiov2_bench
    timing = Timing(RATE, ramp_ns(bench, SLEW_S / bench.header.time_unit_s))
    deck, volts = periodic_deck(bench, bench.pad.full_levels(OUTPUT_CASE.levels), OUTPUT_CASE, timing, "test")
    text = deck.text
    assert text.startswith(f"* AMPEL periodic bench: {bench.pad.cell} at tt_tt_025C_1v80_3v30, test\n")
    assert "OUT" not in volts and "PAD" not in volts and volts["OE_N"] == 0.0 and volts["DM_2"] == 1.8
    for name in volts:
        assert f"meas tran q_{name.lower()} integ i(V{name}) from=420n to=1220n" in text
    assert "VOUT OUT 0 PULSE(0 1.8 20n 1.66667n 1.66667n 98.3333n 200n)" in text
    assert "Cload_PAD load_PAD 0 1e-11" in text and "\nVPAD " not in text
    assert timing.stop_ns - timing.start_ns == timing.periods * timing.period_ns
    assert f"V{net('DM[2]')} DM_2 0 1.8" in text


def test_gpiov2_input_deck_drives_pad_and_loads_the_outputs(gpiov2_bench):
    report("the input case: OE_N high, PAD a square wave from the board, IN and IN_H loaded, OUT held")
    bench = gpiov2_bench
    timing = Timing(RATE, ramp_ns(bench, SLEW_S / bench.header.time_unit_s))
    deck, volts = periodic_deck(bench, bench.pad.full_levels(INPUT_CASE.levels), INPUT_CASE, timing, "test")
    text = deck.text
    assert "PAD" not in volts and volts["OE_N"] == 1.8 and volts["OUT"] == 0.0
    assert "VPAD PAD 0 PULSE(0 3.3 20n" in text
    assert "Cload_IN load_IN 0 1e-13" in text and "Cload_IN_H load_IN_H 0 1e-13" in text
    assert "meas tran vout_low min v(IN)" in text


def test_input_case_leaves_the_board_out():
    report("a source that is not counted adds nothing")
    timing = Timing(1e7, 1.0, settle=2, periods=10)
    values = {"e_in": 2e-12, "q_vddio": -1e-10}
    assert periodic_power(values, {"VDDIO": 3.3}, timing, counted=False) == pytest.approx(3.3e-10 / 2e-6, rel=1e-12)
    assert periodic_power(values, {"VDDIO": 3.3}, timing) == pytest.approx((3.3e-10 + 2e-12) / 2e-6, rel=1e-12)


def test_settings_set_pad_activity_on_the_instance_in_the_input_case():
    report("the input case sets PAD's activity on the instance pin and its slew on the pad port")
    text = sta_settings(Path("/lib/one.lib"), Path("/v/one.v"), ["OUT", "OE_N", "DM[2]"], ["IN", "IN_H"], "PAD",
                        INPUT_CASE, {"OUT": 0, "OE_N": 1, "DM[2]": 1}, 1e7, 1e-9)
    assert "set activities {OUT 0 0 OE_N 0 1 {DM[2]} 0 1 PAD 0.01 0.5}" in text
    assert "set slews {pad 1}" in text
    assert "set loads {pad 0 out0 0.1 out1 0.1}" in text
    text = sta_settings(Path("/lib/one.lib"), Path("/v/one.v"), ["OUT", "OE_N"], ["IN"], "PAD", OUTPUT_CASE,
                        {"OUT": 0, "OE_N": 0}, 1e7, 1e-9)
    assert "set activities {OUT 0.01 0.5 OE_N 0 0}" in text and "set slews {in0 1}" in text
    assert "set loads {pad 10 out0 0}" in text


def test_netlist_connects_the_outputs():
    report("every toggling output is on a port")
    text = netlist("P", ["OUT", "OE_N"], "PAD", ["IN"])
    assert "output out0;" in text and ".IN(out0)" in text and ".PAD(pad)" in text


def test_check_without_library_fails(tmp_path):
    report("no library")
    with pytest.raises(CheckError, match="does not exist"):
        check("sky130_fd_io__top_gpiov2", "tt_tt_025C_1v80_3v30", "sky130A", tmp_path, tmp_path / "none.lib",
              Path(__file__).resolve().parent.parent / "signoff" / "pending")


@pytest.mark.parametrize("error, listed, verdict", [
    (0.0499, False, "pass"), (-0.0499, False, "pass"), (0.0501, False, "FAIL"), (-0.0501, False, "FAIL"),
    (-0.0682, True, "listed miss"), (0.0499, True, "pass")])
def test_power_verdict_at_the_bound(error, listed, verdict):
    report(f"power error {error:+.2%}, row {'listed' if listed else 'absent'}: {verdict}")
    pending = [("ampel:sta-power/sky130_fd_io__top_gpiov2/input", "miss: figures")] if listed else \
        [("ampel:sta-power/nokit/input", "miss: another cell")]
    assert sta_power.power_verdict(error, "sky130_fd_io__top_gpiov2", pending, "input").startswith(verdict)
    # the input case's row lists no miss of the output case
    assert sta_power.power_verdict(error, "sky130_fd_io__top_gpiov2", pending, "output").startswith(
        "pass" if abs(error) <= 0.05 else "FAIL")
