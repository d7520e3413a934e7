"""OpenSTA leakage check tests"""

from pathlib import Path

import pytest

from ampel.checks import CheckError
from ampel.checks.sta_leakage import compare, parse_report, partition_faults, written_leakage
from ampel.liberty.reader import read_library

CASES = Path(__file__).parent / "cases"
INPUTS = ["A", "B"]
BOUND = 1e-11

# VDD and VDDQ each partition on A; the states draw 110 nW with A high, 25 nW with A low
GOOD = [("A", "VDD", 100), ("!A", "VDD", 20), ("A", "VDDQ", 10), ("!A", "VDDQ", 5)]
SIMULATED = {(0, 0): 25e-9, (0, 1): 25e-9, (1, 0): 110e-9, (1, 1): 110e-9}


def report(step):
    print(f"check sta-leakage: {step}")


def library(tmp_path, groups, fallback=1000):
    text = (CASES / "two_input_leakage.lib").read_text()
    body = "\n".join(f'    leakage_power () {{\n      when : "{when}";\n      related_pg_pin : {pg};\n'
                     f'      value : {value};\n    }}' for when, pg, value in groups)
    text = text.replace("/* LEAKAGE */", body.strip()).replace("cell_leakage_power : 1000;",
                                                                f"cell_leakage_power : {fallback};")
    path = tmp_path / "two_input.lib"
    path.write_text(text)
    return path


def run(tmp_path, groups, simulated=SIMULATED, sta="sta", fallback=1000):
    return compare(library(tmp_path, groups, fallback), "T", INPUTS, simulated, BOUND, tmp_path / "sta", sta)


def failed(lines):
    return [line for line in lines if line.startswith("FAIL")]


def test_partition_passes(tmp_path):
    report("a partition on two power pins reads back as simulated")
    lines = run(tmp_path, GOOD)
    assert lines and not failed(lines)
    read = {line.split(" at ")[1].split(":")[0]: float(line.split("OpenSTA ")[1].split(" W")[0])
            for line in lines if line.startswith("pass class")}
    assert read == {"!A & !B": pytest.approx(25e-9, rel=1e-6), "A & !B": pytest.approx(110e-9, rel=1e-6)}


def test_ground_group_fails(tmp_path):
    report("the VDDQ share written under the ground pin VSS fails")
    lines = run(tmp_path, [(w, "VSS" if pg == "VDDQ" else pg, v) for w, pg, v in GOOD])
    assert any("ground pg pin VSS" in line for line in failed(lines))
    assert any(line.startswith("FAIL class") for line in lines)


def test_gap_charges_fallback_and_fails(tmp_path):
    report("VDD without its !A group: OpenSTA charges cell_leakage_power there")
    lines = run(tmp_path, [g for g in GOOD if g[:2] != ("!A", "VDD")])
    assert any(line.startswith("FAIL partition VDD: 0 groups") for line in lines)
    assert any(line.startswith("FAIL duty 0.5") for line in lines)


def test_gap_with_zero_group_fails(tmp_path):
    report("a group of 0 nW is a gap to OpenSTA 3.1.0")
    lines = run(tmp_path, [("!A", "VDD", 0) if g[:2] == ("!A", "VDD") else g for g in GOOD],
                {(0, 0): 5e-9, (0, 1): 5e-9, (1, 0): 110e-9, (1, 1): 110e-9})
    assert any(line.startswith("FAIL class") and "at !A & !B" in line for line in lines)


def test_overlap_fails(tmp_path):
    report("a third VDD group on A & B overlaps")
    lines = run(tmp_path, GOOD + [("A & B", "VDD", 7)])
    assert any(line.startswith("FAIL partition VDD: 2 groups") for line in lines)


def test_missing_sta_fails(tmp_path):
    report("no OpenSTA on PATH")
    with pytest.raises(CheckError, match="not on PATH"):
        run(tmp_path, GOOD, sta="nosta-ampel")


def test_unparsed_line_fails(tmp_path):
    report("a report line that is not part of a power report")
    fake = tmp_path / "fake_sta"
    fake.write_text("#!/bin/sh\necho 'ampel-run duty 0.5'\necho 'Warning: no leakage here'\n")
    fake.chmod(0o755)
    with pytest.raises(CheckError, match="not part of a power report"):
        run(tmp_path, GOOD, sta=str(fake))


def test_garbled_figure_fails():
    report("a garbled leakage figure and a missing run")
    with pytest.raises(CheckError, match="not a number"):
        parse_report("ampel-run duty 0.5\n 0.0 0.0 1.2x-09 1.2e-09 dut\n", ["duty 0.5"])
    with pytest.raises(CheckError, match="no leakage for class 1"):
        parse_report("ampel-run duty 0.5\n 0.0 0.0 1.2e-09 1.2e-09 dut\n", ["duty 0.5", "class 1"])


def test_missing_state_fails(tmp_path):
    report("no simulated state under a written class")
    with pytest.raises(CheckError, match="no simulated state"):
        run(tmp_path, GOOD, {(0, 0): 25e-9, (0, 1): 25e-9})


def test_unsimulated_states_count_as_illegal(tmp_path):
    report("A=0, B=1 not simulated and no legal mask: it is an illegal combination at its written value")
    lines = run(tmp_path, GOOD, {key: value for key, value in SIMULATED.items() if key != (0, 1)})
    line = next(line for line in lines if line.startswith("pass duty 0.5:"))
    assert "expected 6.75e-08 W" in line
    assert line.endswith("3 simulated states, 1 illegal combinations at their written value)")
    assert any(line.startswith("pass all 3 legal states") for line in lines)


def test_partition_faults_gap_and_overlap(tmp_path):
    report("the project's evaluator finds the gap and the overlap")
    good = written_leakage(read_library(library(tmp_path, GOOD)), "T")
    assert partition_faults(good, INPUTS) == []
    gap = written_leakage(read_library(library(tmp_path, GOOD[1:])), "T")
    assert len(partition_faults(gap, INPUTS)) == 2
    overlap = written_leakage(read_library(library(tmp_path, GOOD + [("B", "VDDQ", 1)])), "T")
    assert len(partition_faults(overlap, INPUTS)) == 2


def test_state_in_wrong_class_fails(tmp_path):
    report("a state simulated at 60 nW written in the 110 nW class")
    lines = run(tmp_path, GOOD, {(0, 0): 25e-9, (0, 1): 25e-9, (1, 0): 110e-9, (1, 1): 60e-9})
    assert any(line.startswith("FAIL state 11 outside its class") for line in lines)


@pytest.mark.parametrize("off", [((1, 0), (1, 1)), ((1, 1), (1, 0))])
def test_worst_state_named_in_both_orders(tmp_path, off):
    report(f"states {off[0]} 8 pW and {off[1]} 3 pW from what OpenSTA reads: the worst is {off[0]}")
    simulated = dict(SIMULATED)
    simulated[off[0]] = 110e-9 - 8e-12
    simulated[off[1]] = 110e-9 - 3e-12
    lines = run(tmp_path, GOOD, simulated)
    summary = next(line for line in lines if line.startswith("pass all 4 legal states"))
    assert f"at {''.join(map(str, off[0]))} (" in summary


@pytest.mark.parametrize("offset, passes", [(9e-12, True), (11e-12, False)])
def test_state_just_inside_and_past_the_bound(tmp_path, offset, passes):
    report(f"a state {offset * 1e12:g} pW from its class's written value: {'passes' if passes else 'fails'}")
    simulated = dict(SIMULATED)
    simulated[(1, 1)] = 110e-9 + offset
    lines = run(tmp_path, GOOD, simulated)
    assert any(line.startswith("FAIL state 11 outside its class") for line in lines) is not passes


def test_spread_class_fails_member_comparison(tmp_path):
    report("a class of 25 and 25.03 nW written at their mean: each member lies 15 pW off, past the 10 pW bound")
    lines = run(tmp_path, [("A", "VDD", 100), ("!A", "VDD", 20.015), ("A", "VDDQ", 10), ("!A", "VDDQ", 5)],
                {(0, 0): 25e-9, (0, 1): 25.03e-9, (1, 0): 110e-9, (1, 1): 110e-9})
    assert any(line.startswith("FAIL class") and "at !A & " in line for line in lines)
    assert any(line.startswith("FAIL state 00 outside its class") for line in lines)


def test_float_spacing_at_milliwatts(tmp_path):
    report("a 2.29 mW class read back by OpenSTA as a 32-bit float passes within the bound plus one float spacing")
    groups = [("A", "VDD", 2291466.12345), ("!A", "VDD", 20), ("A", "VDDQ", 10), ("!A", "VDDQ", 5)]
    simulated = {(0, 0): 25e-9, (0, 1): 25e-9, (1, 0): 2291476.12345e-9, (1, 1): 2291476.12345e-9}
    lines = run(tmp_path, groups, simulated)
    assert not failed(lines), lines


ROOT = Path(__file__).resolve().parent.parent
TIED_ROW = "ampel:sta-leakage/tied-inputs"


def test_tied_pad_in_a_netlist(tmp_path):
    report("report_power on tests/cases/one_pad.v, whose pad has its logic inputs tied and PAD on a port")
    import subprocess
    from ampel.checks.sta_leakage import written_power
    from ampel.pad import load_pad
    from ampel.pending import rows
    library = ROOT / "lib" / "sky130_fd_io__top_xres4v2_tt_tt_025C_1v80_3v30.lib"
    script = tmp_path / "tied.tcl"
    script.write_text(f"read_liberty {library}\nread_verilog {CASES / 'one_pad.v'}\nlink_design one_pad\n"
                      f"read_sdc {CASES / 'one_pad.sdc'}\nreport_power -instances [get_cells reset_pad] -digits 6\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    found = float(done.stdout.strip().splitlines()[-1].split()[2])

    # the ties of one_pad.v; PAD on a port and PULLUP_H unconnected at OpenSTA's default duty 0.5
    written = written_leakage(read_library(library), "sky130_fd_io__top_xres4v2")
    tied = dict(INP_SEL_H=0, FILT_IN_H=0, ENABLE_H=1, ENABLE_VDDIO=1, EN_VDDIO_SIG_H=0, DISABLE_PULLUP_H=1)
    expected = sum(written_power(written, {**tied, "PAD": pad, "PULLUP_H": pullup}) for pad in (0, 1)
                   for pullup in (0, 1)) / 4
    assert set(load_pad("sky130_fd_io__top_xres4v2").logic_inputs) == set(tied) | {"PAD", "PULLUP_H"}
    listed = TIED_ROW in {key for key, _ in rows((ROOT / "signoff" / "pending").read_text())}
    missed = abs(found - expected) > 0.01 * expected
    print(f"check sta-leakage: OpenSTA {found:.6g} W against {expected:.6g} W written for the tied state; "
          f"{'missed' if missed else 'met'}, {'listed' if listed else 'not listed'} on signoff/pending")
    assert missed == listed, f"{TIED_ROW} must stand on signoff/pending exactly while the figure is missed"


@pytest.mark.parametrize("limit, dropped", [(11, []), (10, ["11"])])
def test_state_runs_at_and_past_the_limit(tmp_path, monkeypatch, limit, dropped):
    report(f"5 half spaces, 2 classes and 4 states against a limit of {limit} runs: {dropped or 'none'} left out")
    monkeypatch.setattr("ampel.checks.sta_leakage.STA_RUNS", limit)
    lines = run(tmp_path, GOOD)
    left = [line for line in lines if line.startswith("left out")]
    assert not failed(lines)
    if dropped:
        assert left == [f"left out 1 of 4 simulated states from a run of their own, past {limit} OpenSTA runs, "
                        f"the last in sorted order: 11"]
        assert any(line.startswith("pass all 3 simulated states run") for line in lines)
    else:
        assert not left and any(line.startswith("pass all 4 legal states") for line in lines)


def test_fixed_runs_past_the_limit_fail(tmp_path, monkeypatch):
    report("5 half spaces and 2 classes against a limit of 6 runs")
    monkeypatch.setattr("ampel.checks.sta_leakage.STA_RUNS", 6)
    with pytest.raises(CheckError, match="7 OpenSTA runs for the half spaces and classes alone"):
        run(tmp_path, GOOD)


@pytest.mark.parametrize("off", [((1, 0), (1, 1)), ((1, 1), (1, 0))])
def test_worst_among_states_run(tmp_path, monkeypatch, off):
    report(f"states {off[0]} 8 pW and {off[1]} 3 pW off, state 11 left out past the limit: the worst run is 10")
    monkeypatch.setattr("ampel.checks.sta_leakage.STA_RUNS", 10)
    simulated = dict(SIMULATED)
    simulated[off[0]] = 110e-9 - 8e-12
    simulated[off[1]] = 110e-9 - 3e-12
    lines = run(tmp_path, GOOD, simulated)
    summary = next(line for line in lines if line.startswith("pass all 3 simulated states run"))
    worst = float(summary.split("worst ")[1].split(" W at 10 (")[0])
    assert worst == pytest.approx(8e-12 if off[0] == (1, 0) else 3e-12, rel=0.01)


def test_legal_state_not_simulated_takes_written_value(tmp_path):
    report("A=0, B=1 legal but not simulated: duty 0.5 expects (25 + 25 + 110 + 110) / 4 nW")
    simulated = {key: value for key, value in SIMULATED.items() if key != (0, 1)}
    lines = compare(library(tmp_path, GOOD), "T", INPUTS, simulated, BOUND, tmp_path / "sta", legal=[1, 1, 1, 1])
    assert not failed(lines)
    line = next(line for line in lines if line.startswith("pass duty 0.5:"))
    assert "expected 6.75e-08 W" in line
    assert line.endswith("3 simulated states, 0 illegal combinations and 1 legal combinations not simulated at "
                         "their written value)")
    assert any(line.startswith("pass all 3 simulated states run") for line in lines)


def test_written_when_outside_inputs_fails(tmp_path):
    report("a written group names B, which the check's inputs lack")
    written = written_leakage(read_library(library(tmp_path, GOOD + [("B", "VDDQ", 1)])), "T")
    with pytest.raises(ValueError, match="B is not a pin with a level"):
        partition_faults(written, ["A"])


def test_partition_over_twenty_inputs():
    import time
    from ampel.checks.sta_leakage import Written, written_space
    from ampel.liberty.access import When
    from ampel.pad import load_pad
    pad = load_pad("sky130_fd_io__top_gpiov2")
    report(f"gpiov2's {len(pad.leakage)} classes on two power pins over 2^{len(pad.logic_inputs)} combinations")
    start = time.monotonic()
    groups = [(When(entry.when), 1e-9 * (index + 1)) for index, entry in enumerate(pad.leakage)]
    written = Written(pad.cell, {"VDDIO": groups, "VCCD": groups}, [])
    assert partition_faults(written, pad.logic_inputs) == []
    total, once = written_space(written, pad.logic_inputs)
    assert once.all() and len(total) == 2 ** 20
    assert set(total.round(15)) == {round(2 * value, 15) for _, value in groups}
    written.groups["VCCD"] = groups[1:]
    faults = partition_faults(written, pad.logic_inputs, limit=10)
    assert len(faults) == 10 and all(fault.startswith("VCCD: 0 groups true at ") for fault in faults)
    print(f"check sta-leakage: {time.monotonic() - start:.1f} s")
    assert time.monotonic() - start < 20


def test_bus_bit_pin_reaches_opensta(tmp_path):
    from ampel.checks.sta_leakage import netlist, run_sta
    report("a leakage when on DM[2]: the bus DM, joined from its bits, carries DM[2]'s level to OpenSTA")
    assert ".DM({in1, in3, in4})" in netlist("P", ["OE_N", "DM[2]", "OUT", "DM[1]", "DM[0]"])
    text = (CASES / "inout_pad.lib").read_text()
    text = text.replace('when : "!OE_N";\n      related_pg_pin : VDDIO;\n      value : 100;',
                        'when : "!OE_N & DM[2]";\n      related_pg_pin : VDDIO;\n      value : 100;\n    }\n'
                        '    leakage_power () {\n      when : "!OE_N & !DM[2]";\n      related_pg_pin : VDDIO;\n'
                        '      value : 50;', 1)
    path = tmp_path / "bus_bit.lib"
    path.write_text(text)
    runs = {f"DM[2]={level}": {"OE_N": 0, "DM[2]": level, "OUT": 0, "DM[1]": 1, "DM[0]": 0} for level in (0, 1)}
    found = run_sta(path, "P", ["OE_N", "DM[2]", "OUT", "DM[1]", "DM[0]"], runs, tmp_path / "sta")
    assert found == pytest.approx({"DM[2]=0": 50e-9, "DM[2]=1": 100e-9}, rel=1e-6)


@pytest.mark.parametrize("error, passes", [(0.116e-9, False), (0.012e-9, True)])
def test_duty_weighted_resolution(error, passes):
    report(f"a 2.29 mW class over 1/32 of the space: OpenSTA {error * 1e12:g} pW off the duty-weighted mean")
    from ampel.checks.sta_leakage import FLOAT_SHARE, within
    values = [2.29e-3] + [9e-9] * 31
    mean = sum(values) / len(values)
    magnitude = sum(abs(value) for value in values) / len(values)
    assert within(mean + error, mean, 1e-12, magnitude) is passes
    assert FLOAT_SHARE * magnitude < 0.02e-9 < FLOAT_SHARE * max(values)
