"""Receiver check tests"""

import pytest

from ampel.checks import CheckError
from ampel.checks.receiver import listed, own_energy, relative, share_exchange
from ampel.measure import MeasureError
from ampel.measure.energy import Output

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


class _Supplies:
    """A bench stand-in that knows the supply voltages."""

    def supply_voltage(self, supply):
        return {"VDDIO": 3.3, "VCCHIB": 1.8, "VSSD": 0.0}[supply]


@pytest.mark.parametrize("swing, expected", [(3.3, -(3.3 * 0.121 + 1.8 * 0.0116) * 3.3e-12),
                                             (-3.3, (3.3 * 0.121 + 1.8 * 0.0116) * 3.3e-12)])
def test_share_exchange_by_hand(swing, expected):
    report(f"PAD's exchange with VDDIO (0.121 pF) and VCCHIB (0.0116 pF) over a swing of {swing:+g} V")
    found = share_exchange(_Supplies(), {"VDDIO": 0.121, "VCCHIB": 0.0116, "VSSD": 0.5}, 1e-12, swing)
    assert found == pytest.approx(expected, rel=1e-12)


def test_own_energy_by_hand():
    report("own energy: 3.3 V x 2 pC from VDDIO to the last window end before the tail, less 1 nW over it, "
           "less 1.8 V x 0.01 pC of the rising output's load and its 0.005 pF pin over 1.8 V")
    values = {"tw0_r": 30e-9, "tw1_r": 60e-9, "tw2_r": 900e-9,
              "q1_vddio_r": -2e-12, "q1_load_r": 0.01e-12, "v1_end_r": 1.8, "vstart_r": 0.0}
    output = Output("", True, 1.8, 0.005e-12)
    energy, window = own_energy(values, {"VDDIO": 3.3}, "r", 20e-9, 100e-9, 1e-9, (output,), 3)
    assert window == pytest.approx(40e-9)
    assert energy == pytest.approx(3.3 * 2e-12 - 1e-9 * 40e-9 - 1.8 * (0.01e-12 + 0.005e-12 * 1.8))


def test_own_energy_without_a_window_fails():
    report("an edge whose first window end lies in the quiet tail fails")
    with pytest.raises(MeasureError, match="no window end"):
        own_energy({"tw0_r": 200e-9}, {"VDDIO": 3.3}, "r", 20e-9, 100e-9, 0.0, (), 1)


@pytest.mark.parametrize("found, reference, ok", [(1.049, 1.0, True), (0.951, 1.0, True), (1.051, 1.0, False),
                                                  (0.949, 1.0, False), (-1.049, -1.0, True), (-1.051, -1.0, False)])
def test_relative_bound_both_ways(found, reference, ok):
    report(f"{found} against {reference} within 5 %: {ok}")
    assert relative(found, reference, 0.05)[0] is ok


def test_left_out_driver_and_receiver_are_listed(tmp_path):
    report("gpio_ovtv2's committed library leaves OUT to PAD's and both receiver tables out by key: each is listed, "
           "none simulated")
    from ampel.checks.receiver import check
    from pathlib import Path
    library = Path(__file__).parent.parent / "lib" / "sky130_fd_io__top_gpio_ovtv2_tt_tt_025C_1v80_3v30.lib"
    lines = check("sky130_fd_io__top_gpio_ovtv2", "tt_tt_025C_1v80_3v30", "sky130A", tmp_path, library)
    assert lines[0].startswith("pass internal_power related to PAD is written on no pin (no pin expected")
    assert lines[1].startswith("listed miss (ampel:power/sky130_fd_io__top_gpio_ovtv2/OUT-PAD)")
    assert lines[2].startswith("listed miss: every internal_power of PAD to IN, IN_H is left out by key")
    assert not any(line.startswith("FAIL") for line in lines) and not (tmp_path / "runs").exists()
