"""Dynamic energy tests"""

import pytest

from ampel.measure import MeasureError
from ampel.measure.energy import Output, edge_energy, supply_energy

START = 20e-9
QUIET = 200e-9
WINDOWS = 7  # edge_energy default
VOLTS = {"VDDIO": 3.3, "VCCD": 1.8, "VSSD": 0.0}

# switching input's own source: measured, never counted
INPUT_ENERGY = 0.7e-12

# load: bench capacitor and the driving pin's own capacitance
BENCH_CAP = 0.8e-12
PIN_CAP = 0.2e-12
# the bench capacitor's integrated charge reads 1 % above C dV
LOAD_CHARGE = 1.01 * BENCH_CAP * (3.28 - 0.02)


def report(step):
    print(f"energy: {step}")


def near(expected, rel):
    """pytest.approx without its default absolute tolerance of 1e-12, which would pass any pJ value."""
    return pytest.approx(expected, rel=rel, abs=0.0)


def window_end(k):
    return START + 1.5 ** k * 1e-9


def quiet_after(count):
    """Quiet tail start that keeps the first count windows and drops the rest."""
    return window_end(count - 1)


def growth_values(written, edge="r"):
    """One port at 1 V and no static power, so each window writes minus its charge.

    Every window has an end; those past the written list carry no charges,
    so reading one fails.
    """
    values = {f"tw{k}_{edge}": window_end(k) for k in range(WINDOWS)}
    for k, value in enumerate(written):
        values[f"q{k}_vddio_{edge}"] = -value
    return values


def relative_steps(value, *steps):
    """Written values from a start value and steps given as fractions of it."""
    written = [value]
    for step in steps:
        written.append(written[-1] + step * value)
    return written


def two_edges():
    """Window 0 settles: window 1 ends 10 ps later with the same charges.

    Windows 2 on end past the quiet tail and carry no charges.
    """
    values = {}
    for edge, scale in (("r", 1.0), ("f", 2.0)):
        values[f"vstart_{edge}"] = 0.02 if edge == "r" else 3.27
        values[f"vtail_{edge}"] = 3.28 if edge == "r" else 0.03
        for k, end in ((0, 22e-9), (1, 22.01e-9)):
            values[f"tw{k}_{edge}"] = end
            values[f"e{k}_input_{edge}"] = INPUT_ENERGY * scale
            values[f"q{k}_vddio_{edge}"] = -5.0e-12 * scale
            values[f"q{k}_vccd_{edge}"] = -0.5e-12 * scale
            values[f"q{k}_vssd_{edge}"] = 2.4e-12 * scale
            values[f"v{k}_end_{edge}"] = 3.28 if edge == "r" else 0.03
            values[f"q{k}_load_{edge}"] = LOAD_CHARGE if edge == "r" else -BENCH_CAP * 3.24
        for k in range(2, WINDOWS):
            values[f"tw{k}_{edge}"] = QUIET + k * 1e-9
    return values


def pad_output(rising):
    return Output("", rising, 3.3, PIN_CAP, BENCH_CAP + PIN_CAP)


# hand calculations
def test_supply_energy_by_port():
    report("supply energy, one charge per held port")
    values = two_edges()
    expected = 3.3 * 5.0e-12 + 1.8 * 0.5e-12
    assert supply_energy(values, VOLTS, "r", 0) == near(expected, rel=1e-12)
    assert supply_energy(values, VOLTS, "r", 0) == near(17.4e-12, rel=1e-12)
    assert supply_energy(values, VOLTS, "f", 0) == near(2 * expected, rel=1e-12)


@pytest.mark.parametrize("input_energy", [0.7e-12, -0.7e-12, 5e-9])
def test_input_source_energy_never_counted(input_energy):
    report(f"the switching input's source delivers {input_energy:g} J: not in the result")
    values = two_edges()
    for k in (0, 1):
        values[f"e{k}_input_r"] = input_energy
    result = edge_energy(values, VOLTS, "r", START, QUIET, 1e-4)
    assert result.energy == near(3.3 * 5.0e-12 + 1.8 * 0.5e-12 - 1e-4 * 2e-9, rel=1e-12)
    assert result.input_energy == input_energy


def test_rising_output_hand_calculation():
    report("rising output: supply minus static minus V times the measured net charge")
    values = two_edges()
    result = edge_energy(values, VOLTS, "r", START, QUIET, 1e-4, outputs=(pad_output(True),))
    energy = 3.3 * 5.0e-12 + 1.8 * 0.5e-12 - 1e-4 * 2e-9
    swing = 3.28 - 0.02
    load = 3.3 * (LOAD_CHARGE + PIN_CAP * swing)
    assert result.window_index == 0
    assert result.window == near(2e-9, rel=1e-9)
    assert result.energy == near(energy, rel=1e-9)
    assert result.load_energy == near(load, rel=1e-9)
    assert result.nominal_load_energy == near(3.3 * 1e-12 * swing, rel=1e-9)
    assert result.written == near(energy - load, rel=1e-9)
    # 17.4 - 0.2 - 3.3 (1.01 0.8 + 0.2) 3.26 pJ
    assert result.written == near(6.355936e-12, rel=1e-9)


def test_load_term_follows_measured_charge():
    report("a charge 1 % above C dV moves the written value by V times that 1 %, not by nothing")
    values = two_edges()
    measured = edge_energy(values, VOLTS, "r", START, QUIET, 1e-4, outputs=(pad_output(True),))
    for k in (0, 1):
        values[f"q{k}_load_r"] = BENCH_CAP * (3.28 - 0.02)
    nominal = edge_energy(values, VOLTS, "r", START, QUIET, 1e-4, outputs=(pad_output(True),))
    assert nominal.written - measured.written == near(3.3 * 0.01 * BENCH_CAP * 3.26, rel=1e-6)
    assert nominal.load_energy == near(nominal.nominal_load_energy, rel=1e-9)


def test_falling_output_subtracts_no_load():
    report("falling output and input pin: no load term")
    values = two_edges()
    energy = 3.3 * 5.0e-12 + 1.8 * 0.5e-12 - 1e-4 * 2e-9
    for outputs in ((pad_output(False),), (pad_output(None),), ()):
        result = edge_energy(values, VOLTS, "r", START, QUIET, 1e-4, outputs=outputs)
        assert result.load_energy == 0.0
        assert result.written == near(energy, rel=1e-9)


def test_falling_edge_reads_its_own_values():
    report("falling edge reads the f values")
    values = two_edges()
    result = edge_energy(values, VOLTS, "f", START, QUIET, 1e-4, outputs=(pad_output(False),))
    assert result.written == near(2 * (3.3 * 5.0e-12 + 1.8 * 0.5e-12) - 1e-4 * 2e-9, rel=1e-9)
    # 34.8 - 0.2 pJ
    assert result.written == near(34.6e-12, rel=1e-9)
    assert result.load_energy == 0.0


def test_second_output_in_the_same_transient():
    report("a second rising output adds its own V times its charge; a falling one adds nothing")
    values = two_edges()
    for k in (0, 1):
        values[f"in_q{k}_load_r"] = 0.1e-12 * 1.75
        values[f"in_v{k}_end_r"] = 1.78
    values["in_vstart_r"] = 0.03
    both = edge_energy(values, VOLTS, "r", START, QUIET, 1e-4,
                       outputs=(pad_output(True), Output("in_", True, 1.8, 0.0, 0.1e-12)))
    alone = edge_energy(values, VOLTS, "r", START, QUIET, 1e-4, outputs=(pad_output(True),))
    assert alone.written - both.written == near(1.8 * 0.1e-12 * 1.75, rel=1e-9)
    falling = edge_energy(values, VOLTS, "r", START, QUIET, 1e-4,
                          outputs=(pad_output(True), Output("in_", False, 1.8, 0.0, 0.1e-12)))
    assert falling.written == near(alone.written, rel=1e-12)


# step rule, windows past k+1 in the quiet tail
@pytest.mark.parametrize("sign", [1, -1])
def test_growth_just_inside(sign):
    report(f"window growth {sign * 0.49:+.2f} % settles at window 0")
    result = edge_energy(growth_values([1.0e-12, 1.0e-12 * (1 + sign * 0.0049)]), {"VDDIO": 1.0}, "r",
                         START, quiet_after(2), 0.0)
    assert result.window_index == 0
    assert result.written == near(1.0e-12, rel=1e-12)
    assert result.change == near(sign * 0.0049, rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_growth_just_past(sign):
    report(f"window growth {sign * 0.51:+.2f} % moves on to window 1")
    first = 1.0e-12
    second = first * (1 + sign * 0.0051)
    third = second * (1 + sign * 0.0049)
    result = edge_energy(growth_values([first, second, third]), {"VDDIO": 1.0}, "r", START, quiet_after(3), 0.0)
    assert result.window_index == 1
    assert result.written == near(second, rel=1e-12)
    assert result.window == near(1.5e-9, rel=1e-9)


def test_growth_past_limit_before_quiet_tail():
    report("no settling before the quiet tail")
    values = growth_values([1.0e-12, 1.0051e-12, 1.0051e-12])
    quiet = START + 2.0e-9
    with pytest.raises(MeasureError):
        edge_energy(values, {"VDDIO": 1.0}, "r", START, quiet, 0.0)


def test_growth_never_settles():
    report("seven windows each 1 % apart")
    values = growth_values([1.0e-12 * 1.01 ** k for k in range(WINDOWS)])
    with pytest.raises(MeasureError, match="did not settle"):
        edge_energy(values, {"VDDIO": 1.0}, "r", START, QUIET, 0.0)


# absolute floor on a near-zero value
@pytest.mark.parametrize("sign", [1, -1])
def test_floor_just_inside(sign):
    report(f"near-zero value, step {sign * 0.9:+.1f} of the floor settles at window 0")
    floor = 1e-15
    values = growth_values([1e-18, 1e-18 + sign * 0.9 * floor])
    result = edge_energy(values, {"VDDIO": 1.0}, "r", START, quiet_after(2), 0.0, floor_j=floor)
    assert result.window_index == 0
    assert result.written == near(1e-18, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_floor_just_past(sign):
    report(f"near-zero value, step {sign * 1.1:+.1f} of the floor moves on to window 1")
    floor = 1e-15
    second = 1e-18 + sign * 1.1 * floor
    values = growth_values([1e-18, second, second + sign * 0.9 * floor])
    result = edge_energy(values, {"VDDIO": 1.0}, "r", START, quiet_after(3), 0.0, floor_j=floor)
    assert result.window_index == 1
    assert result.written == near(second, rel=1e-9)
    with pytest.raises(MeasureError):
        edge_energy(growth_values([1e-18, second]), {"VDDIO": 1.0}, "r", START, quiet_after(2), 0.0,
                    floor_j=floor)


# geometric tail rule
@pytest.mark.parametrize("sign", [1, -1])
def test_tail_fast_shrinking_settles(sign):
    report(f"steps {sign * 0.4:+.1f} % then {sign * 0.04:+.2f} %: tail 0.44 %, window 0")
    written = relative_steps(1.0e-12, sign * 0.004, sign * 0.0004)
    result = edge_energy(growth_values(written), {"VDDIO": 1.0}, "r", START, quiet_after(3), 0.0)
    assert result.window_index == 0
    assert result.written == near(1.0e-12, rel=1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_tail_slow_shrinking_moves_on(sign):
    report(f"steps {sign * 0.4:+.1f} % then {sign * 0.39:+.2f} %: tail 16 %, window 1")
    written = relative_steps(1.0e-12, sign * 0.004, sign * 0.0039)
    result = edge_energy(growth_values(written), {"VDDIO": 1.0}, "r", START, quiet_after(3), 0.0)
    assert result.window_index == 1
    assert result.written == near(written[1], rel=1e-12)


@pytest.mark.parametrize("following, index", [(0.000792, 0), (0.000808, 1)])
def test_tail_at_bound(following, index):
    report(f"steps 0.4 % then {following * 100:.4f} %: tail {0.4 / (1 - following / 0.004):.4f} %")
    written = relative_steps(1.0e-12, 0.004, following)
    result = edge_energy(growth_values(written), {"VDDIO": 1.0}, "r", START, quiet_after(3), 0.0)
    assert result.window_index == index


@pytest.mark.parametrize("name, steps", [("equal", (0.003, 0.003)), ("growing", (0.001, 0.002)),
                                         ("sign change", (0.001, -0.002))])
def test_tail_ratio_one_or_more_moves_on(name, steps):
    report(f"{name} steps reject window 0")
    written = relative_steps(1.0e-12, *steps)
    result = edge_energy(growth_values(written), {"VDDIO": 1.0}, "r", START, quiet_after(3), 0.0)
    assert result.window_index == 1


def test_tail_zero_step_then_jump_moves_on():
    report("zero step then 1 % jump rejects window 0")
    written = relative_steps(1.0e-12, 0.0, 0.01, 0.001)
    result = edge_energy(growth_values(written), {"VDDIO": 1.0}, "r", START, quiet_after(4), 0.0)
    assert result.window_index == 2


def test_tail_skipped_when_window_after_next_is_quiet():
    report("slow tail ignored when window 2 is past the quiet tail start")
    written = relative_steps(1.0e-12, 0.004, 0.0039)
    result = edge_energy(growth_values(written), {"VDDIO": 1.0}, "r", START, quiet_after(2), 0.0)
    assert result.window_index == 0


# missing inputs
def test_missing_charge():
    report("missing charge")
    values = two_edges()
    del values["q0_vccd_r"]
    with pytest.raises(MeasureError, match="q0_vccd_r"):
        edge_energy(values, VOLTS, "r", START, QUIET, 1e-4)


@pytest.mark.parametrize("k", [0, 1])
def test_missing_load_charge(k):
    report(f"missing load charge of window {k} on a rising output")
    values = two_edges()
    del values[f"q{k}_load_r"]
    with pytest.raises(MeasureError, match=f"q{k}_load_r"):
        edge_energy(values, VOLTS, "r", START, QUIET, 1e-4, outputs=(pad_output(True),))


def test_missing_window_end():
    report("missing window end")
    values = two_edges()
    del values["tw1_r"]
    with pytest.raises(MeasureError, match="tw1_r"):
        edge_energy(values, VOLTS, "r", START, QUIET, 1e-4)


def test_missing_output_voltage():
    report("missing output voltage on a rising output")
    values = two_edges()
    del values["v0_end_r"]
    with pytest.raises(MeasureError, match="v0_end_r"):
        edge_energy(values, VOLTS, "r", START, QUIET, 1e-4, outputs=(pad_output(True),))
