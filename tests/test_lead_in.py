"""Lead-in ramps of capacitance slots"""

from dataclasses import replace

import pytest

from ampel.bench.render import Bench, capacitance_decks, edge_decks
from ampel.characterise import prepare_netlist
from ampel.kit.corners import corner
from ampel.kit.header import kit_header
from ampel.measure import MeasureError
from ampel.measure.capacitance import supply_shares
from ampel.pad import PadError, load_pad
from ampel.resources import data_folder

CELL = "sky130_fd_io__top_gpiov2"
CORNER = "tt_tt_025C_1v80_3v30"
CYCLE_NS = 20.0


def report(step):
    print(f"lead-in: {step}")


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return prepare_netlist(CELL, build=tmp_path_factory.mktemp("build"))


def bench_of(netlist, lead_in: int) -> Bench:
    pad = replace(load_pad(CELL), capacitance_lead_in=lead_in)
    return Bench(pad, corner(CORNER), netlist, kit_header(CORNER))


def pwl(deck, node: str) -> list[float]:
    line = next(line for line in deck.text.splitlines() if line.startswith(f"V{node} {node} 0 PWL("))
    return [float(value.rstrip("n")) for value in line.split("PWL(")[1].rstrip(")").split()]


def window(deck, name: str) -> tuple[float, float]:
    line = next(line for line in deck.text.splitlines() if line.startswith(f"meas tran {name} "))
    return float(line.split("from=")[1].split("n")[0]), float(line.split("to=")[1].split("n")[0])


def tstop(deck) -> float:
    line = next(line for line in deck.text.splitlines() if line.startswith("tran "))
    return float(line.split()[2].rstrip("n"))


# deck text
def test_no_lead_in_keeps_the_single_ramp(netlist):
    report("without lead-in each slot ramps once and measures that ramp")
    deck = capacitance_decks(bench_of(netlist, 0), ["OUT", "PAD"], "cap")[0]
    assert pwl(deck, "OUT") == pytest.approx([0, 0.18, 20, 0.18, 22, 1.62, 30, 1.62, 32, 0.18])
    assert window(deck, "q_rise_out") == (20.0, 30.0) and window(deck, "q_fall_out") == (30.0, 40.0)
    assert window(deck, "q_rise_pad") == (40.0, 50.0)
    assert tstop(deck) == 60.0


def test_two_lead_ins_measure_the_third_ramp(netlist):
    report("two lead-in ramps: each slot ramps three times and measures the last, supplies included")
    deck = capacitance_decks(bench_of(netlist, 2), ["OUT", "PAD"], "cap")[0]
    times = pwl(deck, "OUT")[2::2]
    assert times == pytest.approx([20, 22, 30, 32, 40, 42, 50, 52, 60, 62, 70, 72])
    assert window(deck, "q_rise_out") == (60.0, 70.0) and window(deck, "q_fall_out") == (70.0, 80.0)
    assert window(deck, "qs_rise_out_vddio") == (60.0, 70.0)
    pad_times = pwl(deck, "PAD")[2::2]
    assert min(pad_times) == 80.0 and max(pad_times) == 80.0 + 3 * CYCLE_NS - 8.0
    assert window(deck, "q_rise_pad") == (120.0, 130.0) and window(deck, "qs_fall_pad_vssd") == (130.0, 140.0)
    assert tstop(deck) == 20.0 + 2 * 3 * CYCLE_NS


def test_lead_in_of_a_pin_at_one(netlist):
    report("a pin at 1 ramps down first in every lead-in and measures its fall in the last one")
    deck = capacitance_decks(bench_of(netlist, 1), ["DM[2]"], "cap")[0]
    values = pwl(deck, "DM_2")
    high, low = 0.9 * 1.8, 0.1 * 1.8
    assert values[1::2] == pytest.approx([high, high, low, low, high, high, low, low, high])
    assert window(deck, "q_fall_dm_2") == (40.0, 50.0) and window(deck, "q_rise_dm_2") == (50.0, 60.0)


# pad file key
def pad_text(value: str) -> str:
    text = (data_folder("pads") / f"{CELL}.toml").read_text()
    return text.replace("settle_ns = 10000\n", f"settle_ns = 10000\ncapacitance_lead_in = {value}\n", 1)


def test_key_is_read(tmp_path):
    report("capacitance_lead_in = 5 is read, and a pad file without it has none")
    path = tmp_path / f"{CELL}.toml"
    path.write_text(pad_text("5"))
    assert load_pad(path).capacitance_lead_in == 5
    assert load_pad(CELL).capacitance_lead_in == 0


@pytest.mark.parametrize("value", ["-1", "6", "true", "1.5", '"2"'])
def test_garbled_key_fails(tmp_path, value):
    report(f"capacitance_lead_in = {value} fails, naming the line")
    path = tmp_path / f"{CELL}.toml"
    text = pad_text(value)
    path.write_text(text)
    line = next(number for number, entry in enumerate(text.splitlines(), 1)
                if entry.startswith("capacitance_lead_in"))
    with pytest.raises(PadError, match=rf"{CELL}.toml:{line}: capacitance_lead_in: .* is not a count from 0 to 5"):
        load_pad(path)


# PAD's supply charges of gpio_ovtv2 with INP_DIS high (share run 1), ngspice's
# integrals of each supply's current over the rise and the fall of the ramp
SWING = 0.8 * 3.3
FIRST_RAMP = {"vdda": (-1.102567e-17, -9.269042e-18), "vswitch": (7.914932e-18, -1.364208e-18),
              "vddio": (1.138973e-12, -1.136123e-12), "vddio_q": (8.610455e-14, -1.024166e-13),
              "vccd": (9.856293e-18, 2.787406e-18), "vcchib": (7.444301e-16, -3.916676e-15),
              "vssd": (4.581305e-13, -4.05242e-13), "vssio_q": (4.272451e-15, -4.245639e-15),
              "vssa": (2.32697e-13, -2.324152e-13), "vssio": (4.059615e-13, -4.057813e-13)}
THIRD_RAMP = {"vdda": (-1.011972e-17, -9.238766e-18), "vswitch": (5.673698e-18, -1.350642e-18),
              "vddio": (1.138966e-12, -1.136159e-12), "vddio_q": (9.98196e-14, -1.003833e-13),
              "vccd": (8.373383e-18, 2.811667e-18), "vcchib": (9.198486e-16, -1.163878e-15),
              "vssd": (4.086728e-13, -4.089496e-13), "vssio_q": (4.274131e-15, -4.245582e-15),
              "vssa": (2.327044e-13, -2.324155e-13), "vssio": (4.059725e-13, -4.057839e-13)}
SUPPLIES = ["VDDA", "VSWITCH", "VDDIO", "VDDIO_Q", "VCCD", "VCCHIB", "VSSD", "VSSIO_Q", "VSSA", "VSSIO"]


def charges(ramp: dict) -> dict[str, float]:
    values = {}
    for supply, (rise, fall) in ramp.items():
        values[f"qs_rise_pad_{supply}"], values[f"qs_fall_pad_{supply}"] = rise, fall
    return values


def test_first_ramp_share_refused():
    report("gpio_ovtv2's first PAD ramp from the DC point pumps VDDIO_Q, so its share is refused")
    with pytest.raises(MeasureError, match="pad to VDDIO_Q: -8.61e-14 C on the rise and 1.024e-13 C on the fall"):
        supply_shares(charges(FIRST_RAMP), "pad", SUPPLIES, SWING)


def test_third_ramp_share_taken():
    report("the third ramp, after two lead-ins, gives a capacitance to each supply")
    shares = supply_shares(charges(THIRD_RAMP), "pad", SUPPLIES, SWING)
    assert shares["VDDIO"] == pytest.approx((1.136159e-12 + 1.138966e-12) / (2 * SWING), rel=1e-12)
    assert shares["VDDIO_Q"] == pytest.approx(37.92e-15, rel=1e-3)
    assert shares["VCCHIB"] == 0.0 and shares["VDDA"] == 0.0
    assert sum(shares.values()) == pytest.approx(0.867e-12, rel=2e-3)


# third try of an edge transient
def tries(deck) -> list[str]:
    """The tries' lines; a ramp written again just before a transient reads "ramp N" for its N segments."""
    lines = deck.text.splitlines()
    found = []
    for index, line in enumerate(lines):
        if line.startswith("alter @V") and "[pwl]" in line and lines[index + 1].startswith("tran "):
            values = line.split("[")[2].split("]")[0].split()[1::2]
            moving = sum(1 for a, b in zip(values, values[1:]) if a != b)
            found.append(f"ramp {moving // (2 if values[0] == values[-1] else 1)}")
        elif line.startswith(("tran ", "option ", "let retries")):
            found.append(line)
    return found


def test_edge_point_without_euler_retry(netlist):
    report("a pad without euler_retry tries four times, gear each time: trtol 1, trtol 7, then a tenth of the "
           "step, then the first step with the ramp in 5 segments")
    deck = edge_decks(bench_of(netlist, 0), "OUT", "PAD", {"OE_N": 0}, [0.1], [1.0], 50.0, "t",
                      output_capacitance=(0.5, 0.5))[0]
    assert tries(deck) == ["tran 0.00333333n 120n 0 0.25n", "let retries = 0", "option trtol=7",
                           "tran 0.00333333n 120n 0 0.25n", "let retries = 1", "tran 0.00333333n 120n 0 0.025n",
                           "let retries = 2", "ramp 5", "tran 0.00333333n 120n 0 0.25n", "let retries = 3",
                           "option trtol=1"]


def test_pad_trtol_and_segments(netlist):
    report("a pad with edge_trtol 7 and ramp_segments 15 starts at trtol 7, skips the trtol 7 retry and writes "
           "15 segments")
    bench = bench_of(netlist, 0)
    bench.pad = replace(bench.pad, edge_trtol=7.0, ramp_segments=15)
    deck = edge_decks(bench, "OUT", "PAD", {"OE_N": 0}, [0.1], [1.0], 50.0, "t", output_capacitance=(0.5, 0.5))[0]
    assert "rshunt=1e15 trtol=7\n" in deck.text
    assert tries(deck) == ["tran 0.00333333n 120n 0 0.25n", "let retries = 0", "tran 0.00333333n 120n 0 0.025n",
                           "let retries = 2", "ramp 5", "tran 0.00333333n 120n 0 0.25n", "let retries = 3",
                           "option trtol=7"]
    first = next(line for line in deck.text.splitlines() if line.startswith("alter @VOUT[pwl]"))
    assert len(first.split("[")[2].split("]")[0].split()) // 2 == 1 + 2 * 16


def test_edge_point_with_euler_retry(netlist):
    report("euler_retry adds a fourth try under backward Euler and puts gear's order back for the next point")
    bench = bench_of(netlist, 0)
    bench.pad = replace(bench.pad, euler_retry=True)
    deck = edge_decks(bench, "OUT", "PAD", {"OE_N": 0}, [0.1], [1.0, 2.0], 50.0, "t",
                      output_capacitance=(0.5, 0.6))[0]
    lines = tries(deck)
    third = ["option maxord=1", "tran 0.00333333n 70n 0 0.025n", "option maxord=2"]
    assert lines[:14] == ["tran 0.00333333n 70n 0 0.25n", "let retries_r = 0", "option trtol=7",
                          "tran 0.00333333n 70n 0 0.25n", "let retries_r = 1", "tran 0.00333333n 70n 0 0.025n",
                          "let retries_r = 2", "ramp 5", "tran 0.00333333n 70n 0 0.25n",
                          "let retries_r = 3"] + third + ["let retries_r = 4"]
    assert sum(1 for line in lines if line == "option maxord=1") == 4
    assert sum(1 for line in lines if line == "option maxord=2") == 4
    text = deck.text.splitlines()
    first = text.index("option maxord=1")
    assert text[first - 2].startswith("if time[length(time) - 1] < 6.999999993e-08")
    assert text[first - 1] == "destroy all" and text[first + 4] == "end"


def test_garbled_euler_retry_fails(tmp_path):
    report("euler_retry = 1 is not a flag and fails, naming the line")
    path = tmp_path / f"{CELL}.toml"
    text = (data_folder("pads") / f"{CELL}.toml").read_text().replace("settle_ns = 10000\n",
                                                                      "settle_ns = 10000\neuler_retry = 1\n", 1)
    path.write_text(text)
    line = next(number for number, entry in enumerate(text.splitlines(), 1) if entry.startswith("euler_retry"))
    with pytest.raises(PadError, match=rf"{CELL}.toml:{line}: euler_retry: 1 is not true or false"):
        load_pad(path)
    assert load_pad(CELL).euler_retry is False


def _pad_with(tmp_path, line: str):
    path = tmp_path / f"{CELL}.toml"
    text = (data_folder("pads") / f"{CELL}.toml").read_text().replace("settle_ns = 10000\n",
                                                                      f"settle_ns = 10000\n{line}\n", 1)
    path.write_text(text)
    return path


LIMITS = {"ramp_segments": "is not a count from 1 to 50", "edge_trtol": "is not a number from 0.1 to 7"}


@pytest.mark.parametrize("key, value, ok", [
    ("ramp_segments", "1", True), ("ramp_segments", "50", True), ("ramp_segments", "0", False),
    ("ramp_segments", "51", False), ("ramp_segments", "15.0", False), ("ramp_segments", "true", False),
    ("ramp_segments", '"15"', False), ("edge_trtol", "0.1", True), ("edge_trtol", "7", True),
    ("edge_trtol", "0.09", False), ("edge_trtol", "7.1", False), ("edge_trtol", "false", False),
    ("edge_trtol", '"7"', False)])
def test_ramp_settings_limits(tmp_path, key, value, ok):
    report(f"{key} = {value}: {'taken' if ok else 'refused'} ({LIMITS[key].replace('is not ', '')})")
    path = _pad_with(tmp_path, f"{key} = {value}")
    if ok:
        assert getattr(load_pad(path), key) == float(value)
    else:
        with pytest.raises(PadError, match=f"{key}: .* {LIMITS[key]}"):
            load_pad(path)


def test_pads_settings():
    report("gpio_ovtv2 takes 15 segments at trtol 7; gpiov2 and xres4v2 the defaults, 20 at trtol 1")
    for cell, settings in ((CELL, (20, 1.0)), ("sky130_fd_io__top_xres4v2", (20, 1.0)),
                           ("sky130_fd_io__top_gpio_ovtv2", (15, 7.0))):
        pad = load_pad(cell)
        assert (pad.ramp_segments, pad.edge_trtol) == settings
