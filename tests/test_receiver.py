"""Receiver check tests"""

import pytest

from ampel.checks import CheckError
from ampel.checks.receiver import listed

CELL = "sky130_fd_io__top_gpiov2"
LINES = ["pass internal_power related to PAD is written on IN (IN alone expected)",
         "FAIL rise_power at slew 0.01, load 0.998: written with the receiver taken out 20.2, simulated 24.1",
         "pass fall_power at slew 0.01, load 0.998: written with the receiver taken out 8.1, simulated 8.0"]


def report(step):
    print(f"receiver: {step}")


def test_energy_miss_is_listed_where_the_row_stands(tmp_path):
    report("a missed energy comparison becomes a listed miss under its row")
    pending = tmp_path / "pending"
    pending.write_text(f"ampel:receiver/{CELL}   miss: figures\n")
    marked = listed(LINES, CELL, pending)
    assert not any(line.startswith("FAIL") for line in marked)
    assert marked[1].startswith(f"listed miss (ampel:receiver/{CELL}): rise_power")
    assert marked[-1].startswith(f"listed ampel:receiver/{CELL}")


def test_energy_miss_fails_without_the_row(tmp_path):
    report("without its row the miss fails")
    pending = tmp_path / "pending"
    pending.write_text("ampel:receiver/nokit   miss: another cell\n")
    assert listed(LINES, CELL, pending) == LINES


def test_carrier_fault_is_never_listed(tmp_path):
    report("a receiver written on the wrong pin fails even with the row")
    pending = tmp_path / "pending"
    pending.write_text(f"ampel:receiver/{CELL}   miss: figures\n")
    wrong = ["FAIL internal_power related to PAD is written on IN, IN_H (IN alone expected)"] + LINES[1:]
    assert listed(wrong, CELL, pending)[0].startswith("FAIL internal_power")


def test_missing_or_garbled_pending_list_fails(tmp_path):
    report("a missing or garbled pending list fails")
    with pytest.raises(CheckError, match="does not exist"):
        listed(LINES, CELL, tmp_path / "absent")
    garbled = tmp_path / "garbled"
    garbled.write_text(f"ampel:receiver/{CELL}\n")
    with pytest.raises(ValueError):
        listed(LINES, CELL, garbled)
