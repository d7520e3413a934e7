"""Pin capacitance against a second simulation"""

import pytest

from ampel.checks import CheckError
from ampel.checks.capacitance import RELATIVE, compare, written_capacitance

CELL = "sky130_fd_io__top_gpio_ovtv2"
SIMULATED = {"rise": 0.9, "fall": 0.8}


def report(step):
    print(f"capacitance check: {step}")


@pytest.mark.parametrize("factor, ok", [(1 + RELATIVE * 0.99, True), (1 + RELATIVE * 1.01, False),
                                        (1 - RELATIVE * 0.99, True), (1 - RELATIVE * 1.01, False), (2.0, False)])
def test_bound(factor, ok):
    report(f"written {factor:g} times the second simulation on the rise")
    lines = compare("PAD", {"rise": 0.9 * factor, "fall": 0.8}, SIMULATED)
    assert lines[0].startswith("pass" if ok else "FAIL") and lines[1].startswith("pass")


def test_swapped_edges_fail():
    report("rise and fall written the wrong way round, 0.9 against 0.8, fail on both edges")
    lines = compare("PAD", {"rise": 0.8, "fall": 0.9}, SIMULATED)
    assert [line[:4] for line in lines] == ["FAIL", "FAIL"]


@pytest.mark.parametrize("written", [{"rise": 0.0, "fall": 0.8}, {"rise": 0.9, "fall": -0.8}])
def test_not_positive_fails(written):
    report(f"a written capacitance that is not positive fails: {written}")
    with pytest.raises(CheckError, match="not positive"):
        compare("PAD", written, SIMULATED)


def library(tmp_path, attributes: str):
    path = tmp_path / "one.lib"
    path.write_text(f'library (t) {{\n  cell ("{CELL}") {{\n    pin (PAD) {{\n      direction : inout;\n'
                    f'{attributes}    }}\n  }}\n}}\n')
    return path


def test_written_values_are_read(tmp_path):
    report("rise_capacitance and fall_capacitance are read from the pin")
    path = library(tmp_path, "      rise_capacitance : 0.93876;\n      fall_capacitance : 0.93757;\n")
    assert written_capacitance(path, CELL, "PAD") == {"rise": 0.93876, "fall": 0.93757}


@pytest.mark.parametrize("attributes, message", [
    ("      rise_capacitance : 0.9;\n", "no fall_capacitance"),
    ("      rise_capacitance : abc;\n      fall_capacitance : 0.9;\n", "is not a number")])
def test_missing_or_garbled_value_fails(tmp_path, attributes, message):
    report(f"a missing or garbled written value fails: {message}")
    with pytest.raises(CheckError, match=message):
        written_capacitance(library(tmp_path, attributes), CELL, "PAD")


def test_missing_library_fails(tmp_path):
    report("a library that does not exist fails")
    with pytest.raises(CheckError, match="does not exist"):
        written_capacitance(tmp_path / "none.lib", CELL, "PAD")
