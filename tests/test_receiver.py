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


# entered states simulated by the check itself, so that CI's sample cache need not hold the whole run
@pytest.fixture(scope="module")
def build(tmp_path_factory):
    from ampel.characterise import prepare_netlist
    folder = tmp_path_factory.mktemp("build")
    prepare_netlist(CELL, build=folder)
    return folder


def test_entered_states_are_simulated_for_themselves(monkeypatch, build):
    report("the two entered states run in a static deck of their own, and each port's power is V times its current")
    from ampel.bench.runner import Result
    from ampel.checks import raw
    from ampel.pad import load_pad, net
    pad = load_pad(CELL)
    combos = [pad.settled({"OE_N": 0, "OUT": level, "DM[2]": 1, "DM[1]": 1, "DM[0]": 0}) for level in (1, 0)]
    seen = []

    def run(decks, peak, folder, label):
        seen.extend(decks)
        return [Result(deck, "k", [{f"i_{net(name).lower()}": -1e-9 * (position + 1) * (2 if name == "VDDIO" else 1)
                                    for name in [*pad.supplies, *pad.pins]}
                                   for position, _ in enumerate(deck.points)], False) for deck in decks]

    monkeypatch.setattr(raw, "run_all", run)
    ports = raw.simulated_static_ports(pad, "tt_tt_025C_1v80_3v30", "sky130A", build, combos, "t")
    assert sum(len(deck.points) for deck in seen) == 2
    high, low = (tuple(c[name] for name in pad.logic_inputs) for c in combos)
    assert set(ports) == {high, low}
    first = ports[tuple(seen[0].points[0][name] for name in pad.logic_inputs)]
    assert first["VDDIO"] == pytest.approx(3.3 * 2e-9) and first["VCCD"] == pytest.approx(1.8e-9)
    assert first["VSSD"] == 0.0


def test_failed_static_deck_fails_the_check(monkeypatch, build):
    report("a static deck that fails makes the check fail, with ngspice's reason")
    from ampel.bench.runner import DeckError
    from ampel.checks import raw
    from ampel.pad import load_pad
    pad = load_pad(CELL)

    def run(decks, peak, folder, label):
        raise DeckError("point 0 has no value for i_vddio")

    monkeypatch.setattr(raw, "run_all", run)
    with pytest.raises(CheckError, match="point 0 has no value for i_vddio"):
        raw.simulated_static_ports(pad, "tt_tt_025C_1v80_3v30", "sky130A", build, [pad.full_levels({})], "t")
