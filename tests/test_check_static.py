"""check static: written classes and the states it simulates"""

import pytest

from ampel.checks import CheckError
from ampel.checks.static import agree, ends, written_classes

TEXT = """cell (pad) {
  leakage_power () {
    when : "A";
    related_pg_pin : VDD;
    value : 2;
  }
  leakage_power () {
    when : "A";
    related_pg_pin : VDDQ;
    value : 0.5;
  }
  leakage_power () {
    when : "!A";
    related_pg_pin : VDD;
    value : 1;
  }
}"""
STATES = [{"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]


def report(step):
    print(f"check static: {step}")


def test_written_classes_in_watts():
    report("two classes, the first on two pg pins")
    assert written_classes(TEXT, 1e-9) == {"A": {"VDD": 2e-9, "VDDQ": 0.5e-9}, "!A": {"VDD": 1e-9}}


@pytest.mark.parametrize("broken", ["value : 2;", 'when : "A";'])
def test_missing_attribute_fails(broken):
    report(f"a group without {broken.split()[0]}")
    with pytest.raises(CheckError):
        written_classes(TEXT.replace(broken, "", 1), 1e-9)


def test_garbled_value_fails():
    report("a garbled value")
    with pytest.raises(CheckError, match="not a number"):
        written_classes(TEXT.replace("value : 2;", "value : 2x;"), 1e-9)


def test_no_group_fails():
    report("a cell without leakage")
    with pytest.raises(CheckError):
        written_classes("cell (pad) { area : 1; }", 1e-9)


def test_first_and_last_member():
    report("first and last state of a class, one state for a class of one")
    assert ends("A", STATES) == [STATES[2], STATES[3]]
    assert ends("A & B", STATES) == [STATES[3]]
    with pytest.raises(CheckError):
        ends("A & !A", STATES)


@pytest.mark.parametrize("a, b", [(1e-9, 1.049e-9), (1.049e-9, 1e-9)])
def test_class_bound_just_inside(a, b):
    report(f"{a:g} and {b:g} agree")
    assert agree(a, b, 1e-11)


@pytest.mark.parametrize("a, b", [(1e-9, 1.051e-9), (1.051e-9, 1e-9)])
def test_class_bound_just_past(a, b):
    report(f"{a:g} and {b:g} do not agree")
    assert not agree(a, b, 1e-11)
