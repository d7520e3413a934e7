"""Committed Liberty samples: leakage partition and implied arcs"""

from pathlib import Path

import pytest

from ampel.checks.arcs import compare as compare_arcs
from ampel.checks.sta_leakage import partition_faults, written_leakage
from ampel.liberty.reader import read_library
from ampel.pad import load_pad

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_io__top_xres4v2"
SAMPLES = sorted((ROOT / "lib").glob("*.lib"))


def report(step):
    print(f"written library: {step}")


@pytest.fixture(scope="module", params=SAMPLES, ids=[path.name for path in SAMPLES])
def written(request):
    return request.param, written_leakage(read_library(request.param), CELL)


def test_samples_present():
    report("lib/ holds the CI sample's library and the whole pad at tt")
    assert [path.name for path in SAMPLES] == ["ampel_pads_sample_tt_tt_025C_1v80_3v30.lib",
                                               f"{CELL}_tt_tt_025C_1v80_3v30.lib"]


def test_partition_of_every_combination(written):
    path, leakage = written
    inputs = load_pad(CELL).logic_inputs
    report(f"{path.name}: one true group per power pg pin over all {2 ** len(inputs)} combinations")
    assert len(leakage.groups) >= 2 and not leakage.ground
    assert partition_faults(leakage, inputs) == []


def test_gap_and_overlap_are_found(written):
    path, leakage = written
    inputs = load_pad(CELL).logic_inputs
    report(f"{path.name}: one VDDIO group dropped, then one repeated")
    groups = leakage.groups["VDDIO"]
    leakage.groups["VDDIO"] = groups[1:]
    assert partition_faults(leakage, inputs)
    leakage.groups["VDDIO"] = groups + groups[:1]
    assert partition_faults(leakage, inputs)
    leakage.groups["VDDIO"] = groups


def test_every_implied_arc_written_or_listed():
    pending = (ROOT / "signoff" / "pending").read_text()
    for path in SAMPLES:
        report(f"{path.name}: each input of XRES_H_N's function has its arc")
        lines = compare_arcs(path, CELL, pending)
        assert not [line for line in lines if line.startswith("FAIL")], lines
