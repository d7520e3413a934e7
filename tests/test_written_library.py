"""Committed Liberty samples: leakage partition, implied arcs and the receiver table"""

from pathlib import Path

import pytest

from ampel.checks import left_out_keys
from ampel.checks.arcs import compare as compare_arcs
from ampel.checks.receiver import receiver_groups
from ampel.checks.sta_leakage import partition_faults, written_leakage
from ampel.liberty import access
from ampel.liberty.table import Table
from ampel.liberty.reader import read_library
from ampel.liberty.tree import unquote
from ampel.pad import load_pad

ROOT = Path(__file__).resolve().parent.parent
XRES = "sky130_fd_io__top_xres4v2"
GPIO = "sky130_fd_io__top_gpiov2"
OVTV2 = "sky130_fd_io__top_gpio_ovtv2"
CORNER = "tt_tt_025C_1v80_3v30"
SAMPLES = sorted((ROOT / "lib").glob("*.lib"))
CELLS = {f"ampel_pads_sample_{CORNER}.lib": [XRES, GPIO], f"{XRES}_{CORNER}.lib": [XRES], f"{GPIO}_{CORNER}.lib": [GPIO],
         f"{OVTV2}_{CORNER}.lib": [OVTV2]}
PAIRS = [(path, cell) for path in SAMPLES for cell in CELLS.get(path.name, [])]


def report(step):
    print(f"written library: {step}")


@pytest.fixture(scope="module", params=PAIRS, ids=[f"{path.name}:{cell}" for path, cell in PAIRS])
def written(request):
    path, cell = request.param
    return path, cell, written_leakage(read_library(path), cell)


def test_samples_present():
    report("lib/ holds the CI sample's library and each whole pad at tt")
    assert [path.name for path in SAMPLES] == sorted(CELLS)


def test_partition_of_every_combination(written):
    path, cell, leakage = written
    inputs = load_pad(cell).logic_inputs
    report(f"{path.name}, {cell}: one true group per power pg pin over all {2 ** len(inputs)} combinations")
    assert len(leakage.groups) >= 2 and not leakage.ground
    assert partition_faults(leakage, inputs) == []


# the planted gap and overlap run on the xres4v2 and gpiov2 libraries only: on
# gpio_ovtv2's 2^24 combinations they took 88 s
PLANTED = [(path, cell) for path, cell in PAIRS if cell != OVTV2]


@pytest.mark.parametrize("path, cell", PLANTED, ids=[f"{path.name}:{cell}" for path, cell in PLANTED])
def test_gap_and_overlap_are_found(path, cell):
    leakage = written_leakage(read_library(path), cell)
    inputs = load_pad(cell).logic_inputs
    report(f"{path.name}, {cell}: one VDDIO group dropped, then one repeated")
    groups = leakage.groups["VDDIO"]
    leakage.groups["VDDIO"] = groups[1:]
    assert partition_faults(leakage, inputs)
    leakage.groups["VDDIO"] = groups + groups[:1]
    assert partition_faults(leakage, inputs)
    leakage.groups["VDDIO"] = groups


def test_every_implied_arc_written_or_listed():
    pending = (ROOT / "signoff" / "pending").read_text()
    for path, cell in PAIRS:
        report(f"{path.name}, {cell}: each input of a written function has its arc or its row")
        lines = compare_arcs(path, cell, pending)
        assert not [line for line in lines if line.startswith("FAIL")], lines


def test_receiver_energy_once_per_pad_edge():
    report("gpiov2: PAD's receiver energy on IN's table, IN_H's table only what IN_H's load adds, or left out by "
           "the key that the library's head names")
    path = ROOT / "lib" / f"{GPIO}_{CORNER}.lib"
    cell = access.cell(read_library(path), GPIO)
    gone = left_out_keys(path.read_text())
    carried = [name for name in ("IN", "IN_H") if f"ampel:power/{GPIO}/PAD-{name}" not in gone]
    assert "IN" in carried and receiver_groups(cell, "PAD") == carried
    for name in carried:
        groups = [group for group in access.pin(cell, name).groups("internal_power")
                  if unquote(group.attribute("related_pin") or "") == "PAD"]
        assert len(groups) == 1
        tables = [table for table in groups[0].groups() if table.kind.endswith("_power")]
        assert [table.kind for table in tables] == ["rise_power", "fall_power"]
        if name == "IN_H":
            # IN_H at its least load adds nothing to IN's table
            for table in tables:
                assert all(value == 0.0 for value in Table(table).values[:, 0])
