"""Left-out items by pending-list key, and the miss-row check on written libraries"""

import json
from pathlib import Path

import pytest

from ampel.checks import CheckError
from ampel.checks.miss_rows import check, libraries
from ampel.cli import main as ampel
from ampel.kit.header import kit_header
from ampel.leftout import LeftOutError, drop, miss_rows
from ampel.liberty.library import build_library
from ampel.liberty.writer import write_library

CELL = "sky130_fd_io__top_gpiov2"
CORNER = "tt_tt_025C_1v80_3v30"


def report(step):
    print(f"left out: {step}")


def table(value):
    return [[value, value], [value, value]]


def arc(related, pin, power=True, receiver_keys=()):
    entry = dict(related=related, pin=pin, when="!OE_N", sense="positive_unate", slews=[0.01, 1.0],
                 loads=[0.1, 1.0], cell_rise=table(1.0), rise_transition=table(0.5), cell_fall=table(1.1),
                 fall_transition=table(0.6))
    if power:
        entry.update(rise_power=table(2.0), fall_power=table(3.0))
    if receiver_keys:
        entry["receiver_keys"] = list(receiver_keys)
    return entry


def results():
    return dict(cell=CELL, corner=CORNER, arcs=[arc("OUT", "PAD", receiver_keys=(f"ampel:power/{CELL}/PAD-IN",
                                                                             f"ampel:power/{CELL}/PAD-IN_H")),
                                                arc("PAD", "IN"), arc("PAD", "IN_H")],
                inputs=[dict(pin="OE_N", when="", slews=[0.01, 1.0], rise_power=[1.0, 2.0], fall_power=[1.0, 2.0])],
                leakage=[dict(when="PAD", shares={"VDDIO": 1e-9}, power_w=1e-9, least_w=1e-9, greatest_w=1e-9,
                              spread=0.0, members=["PAD"]),
                         dict(when="!PAD", shares={"VDDIO": 2e-9}, power_w=2e-9, least_w=2e-9, greatest_w=2e-9,
                              spread=0.0, members=["!PAD"])],
                base_power_w=2e-9, misses=[])


# dropping
def test_arc_key_drops_timing_and_power():
    report("an arc key drops the arc with its power")
    kept, dropped = drop(results(), [f"ampel:arc/{CELL}/PAD-IN_H"])
    assert [(a["related"], a["pin"]) for a in kept["arcs"]] == [("OUT", "PAD"), ("PAD", "IN")]
    assert dropped == [f"ampel:arc/{CELL}/PAD-IN_H", f"ampel:power/{CELL}/OUT-PAD"]


def test_power_key_keeps_timing():
    report("a power key drops the energy tables and keeps the timing")
    kept, dropped = drop(results(), [f"ampel:power/{CELL}/OUT-PAD"])
    out_pad = kept["arcs"][0]
    assert "rise_power" not in out_pad and "cell_rise" in out_pad
    assert "rise_power" in kept["arcs"][1]
    assert dropped == [f"ampel:power/{CELL}/OUT-PAD"]


@pytest.mark.parametrize("key", [f"ampel:power/{CELL}/PAD-IN", f"ampel:arc/{CELL}/PAD-IN",
                                 f"ampel:power/{CELL}/PAD-IN_H"])
def test_receiver_power_goes_with_the_driver_power(key):
    report(f"{key} also drops OUT to PAD's power, which has the receiver taken out")
    kept, dropped = drop(results(), [key])
    assert "rise_power" not in kept["arcs"][0]
    assert f"ampel:power/{CELL}/OUT-PAD" in dropped


@pytest.mark.parametrize("keys", [["PAD-IN_H"], ["PAD-IN"], ["PAD-IN_H", "PAD-IN"], ["PAD-IN", "PAD-IN_H"]])
def test_left_out_receiver_gives_its_energy_back(keys):
    report(f"{keys} left out: OUT to PAD keeps its power with what those tables took given back")
    given = results()
    given["arcs"][0]["receiver_taken_by"] = {
        "IN": {"rise_power": table(0.25), "fall_power": table(0.5)},
        "IN_H": {"rise_power": table(0.125), "fall_power": table(-0.0625)}}
    kept, dropped = drop(given, [f"ampel:power/{CELL}/{key}" for key in keys])
    out_pad = kept["arcs"][0]
    back = {"PAD-IN": (0.25, 0.5), "PAD-IN_H": (0.125, -0.0625)}
    assert out_pad["rise_power"] == table(2.0 + sum(back[key][0] for key in keys))
    assert out_pad["fall_power"] == table(3.0 + sum(back[key][1] for key in keys))
    assert sorted(out_pad["receivers_given_back"]) == sorted(f"ampel:power/{CELL}/{key}" for key in keys)
    assert f"ampel:power/{CELL}/OUT-PAD" not in dropped
    assert all("rise_power" not in a for a in kept["arcs"] if f"{a['related']}-{a['pin']}" in keys)


def test_driver_power_alone_keeps_the_receiver():
    report("OUT to PAD's power alone leaves IN's table written")
    kept, _ = drop(results(), [f"ampel:power/{CELL}/OUT-PAD"])
    assert "rise_power" in next(a for a in kept["arcs"] if a["pin"] == "IN")


def test_input_pin_power_and_wildcard():
    report("an input pin's power key, and a wildcard over cells")
    kept, dropped = drop(results(), ["ampel:power/sky130_fd_io__top_*/OE_N"])
    assert kept["inputs"] == [] and dropped == [f"ampel:power/{CELL}/OE_N"]


def test_leakage_goes_for_the_whole_cell():
    report("static power is left out for the whole cell, cell_leakage_power included")
    kept, dropped = drop(results(), [f"ampel:leakage/{CELL}"])
    assert kept["leakage"] == [] and kept["base_power_w"] is None
    assert dropped == [f"ampel:leakage/{CELL}"]


def test_other_cell_and_corner_untouched():
    report("keys of another cell drop nothing; a corner key stops the library")
    kept, dropped = drop(results(), ["ampel:arc/nokit/OUT-PAD", "ampel:leakage/nokit"])
    assert kept == results() and dropped == []
    with pytest.raises(LeftOutError, match="corner"):
        drop(results(), [f"ampel:corner/{CORNER}"])


@pytest.mark.parametrize("row", [f"ampel:arc/{CELL}/OUTPAD   miss: no pair", f"ampel:leakage/{CELL}/x   miss: class",
                                 f"ampel:power/{CELL}   miss: no item"])
def test_garbled_key_fails(row):
    report(f"garbled key: {row.split()[0]}")
    with pytest.raises(LeftOutError):
        miss_rows(row + "\n")


def test_only_miss_rows_drop():
    report("tool and not-built rows drop nothing")
    text = (f"ampel:arc/{CELL}/OUT-PAD   tool: signoff reads it otherwise\n"
            f"ampel:power/{CELL}/PAD-IN   miss: 6 %\nampel:budget/ci   miss: over\n")
    assert [key for key, _ in miss_rows(text)] == [f"ampel:power/{CELL}/PAD-IN"]


# the check on written libraries
@pytest.fixture(scope="module")
def written(tmp_path_factory):
    from ampel.pad import load_pad

    folder = tmp_path_factory.mktemp("miss_rows")
    pad = load_pad(CELL)
    whole = dict(results(), kit="sky130A", temperature=25.0, functions={"PAD": "OUT", "IN": "PAD", "IN_H": "PAD"},
                 three_state={"PAD": "OE_N"}, capacitance={"PAD": dict(rise=0.6, fall=0.6)},
                 units=dict(leakage_w=1e-9))
    kept, _ = drop(whole, [f"ampel:power/{CELL}/OUT-PAD"])
    path = write_library(build_library(f"ampel_{CELL}_{CORNER}", kit_header(CORNER), [(kept, pad)]),
                         folder / "one.lib")
    return path


def pending(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_row_naming_a_written_group_fails(written, tmp_path):
    report("a miss row whose arc is still written fails")
    lines = check(pending(tmp_path, f"ampel:arc/{CELL}/PAD-IN   miss: 6 %\n"), [written])
    assert any(line.startswith("FAIL") and "PAD-IN" in line for line in lines)


def test_row_naming_a_dropped_group_passes(written, tmp_path):
    report("a miss row whose power the writer left out passes")
    lines = check(pending(tmp_path, f"ampel:power/{CELL}/OUT-PAD   miss: 6 %\n"), [written])
    assert lines and not any(line.startswith("FAIL") for line in lines)


@pytest.mark.parametrize("kind, key", [("leakage", f"ampel:leakage/{CELL}"),
                                       ("corner", f"ampel:corner/{CORNER}"),
                                       ("input power", f"ampel:power/{CELL}/OE_N")])
def test_each_kind_of_written_item_is_found(written, tmp_path, kind, key):
    report(f"a written {kind} item under a miss row fails")
    lines = check(pending(tmp_path, f"{key}   miss: figure\n"), [written])
    assert any(line.startswith("FAIL") for line in lines)


def test_garbled_row_fails(written, tmp_path):
    report("a garbled row stops the check")
    with pytest.raises(CheckError):
        check(pending(tmp_path, f"ampel:arc/{CELL}/OUTPAD   miss: 6 %\n"), [written])
    with pytest.raises(CheckError):
        check(tmp_path / "absent", [written])


def test_no_library_fails(tmp_path):
    report("no library to read fails")
    with pytest.raises(CheckError, match="no written library"):
        libraries([str(tmp_path / "none" / "*.lib")])


# characterise on a failed point that no row names
def test_unlisted_miss_writes_nothing(tmp_path, monkeypatch, capsys):
    report("characterise with a failed point that no row names exits non-zero and writes no library")
    from ampel import characterise as characterise_module

    found = dict(results(), kit="sky130A", temperature=25.0, functions={"PAD": "OUT"}, three_state={},
                 capacitance={}, units=dict(leakage_w=1e-9, energy_j=1e-12), retried=[], left_out=[], sample=False,
                 misses=[dict(kind="arc", name="PAD to IN", reason="slew 0.01, load 0.01: edge r: no crossing",
                              key=f"ampel:arc/{CELL}/PAD-IN")])
    monkeypatch.setattr(characterise_module, "characterise", lambda *args, **kwargs: found)
    output = tmp_path / "out.lib"
    listed = pending(tmp_path, "ampel:budget/ci   miss: over\n")
    assert ampel(["--build", str(tmp_path), "characterise", CELL, "--pending", str(listed), "--output",
                  str(output)]) == 1
    assert not output.exists()
    assert "no miss row" in capsys.readouterr().out

    listed.write_text(f"ampel:arc/{CELL}/PAD-IN   miss: no crossing at 0.01 ns\n")
    assert ampel(["--build", str(tmp_path), "characterise", CELL, "--pending", str(listed), "--output",
                  str(output)]) == 0
    text = output.read_text()
    assert "Left out after a failed measurement: arc PAD to IN" in text.splitlines()[1]
    assert json.loads(json.dumps(found))["misses"][0]["key"] in capsys.readouterr().out


def test_left_out_keys_from_the_head():
    report("a library's head names what it leaves out; a key in its body does not count")
    from ampel.checks import left_out_keys
    text = ("/* Generated by `ampel characterise X` */\n"
            f"/* Left out by key: ampel:power/{CELL}/PAD-IN_H; ampel:arc/{CELL}/OE_N-PAD */\n"
            "library (x) {\n"
            f"/* Left out by key: ampel:power/{CELL}/PAD-IN */\n}}\n")
    assert left_out_keys(text) == {f"ampel:power/{CELL}/PAD-IN_H", f"ampel:arc/{CELL}/OE_N-PAD"}
    assert left_out_keys("library (x) {\n}\n") == set()
    assert left_out_keys(f"/* Left out by key: ampel:power/{CELL}/PAD-IN_H\nlibrary (x) {{\n}}\n") == set()
