"""gpiov2 modes, named leakage classes and the receiver energy"""

import itertools
import re
from dataclasses import replace
from types import SimpleNamespace

import numpy
import pytest

from ampel.characterise import DRIVER_OFF_A, _output_loads, mode_functions, state_key, take_out_receiver
from ampel.logic import ExpressionError, evaluate
from ampel.measure import MeasureError
from ampel.measure.leakage import check_partition, input_space, named_classes, sample_members
from ampel.pad import Mode, Pad, PadError, load_pad, net
from ampel.resources import data_folder

CELL = "sky130_fd_io__top_gpiov2"
TEXT = (data_folder("pads") / f"{CELL}.toml").read_text()

GPIO = load_pad(CELL)
RECEIVING = next(index for index, arc in enumerate(GPIO.arcs) if arc.receiver is not None)
ALSO = next(index for index, arc in enumerate(GPIO.arcs) if arc.also)
EMPTY = next(index for index, entry in enumerate(GPIO.leakage) if not entry.levels)
BOUND = 1e-12


def report(step):
    print(f"bench: {step}")


def written(tmp_path, text: str):
    folder = tmp_path / "pads"
    folder.mkdir(exist_ok=True)
    path = folder / f"{CELL}.toml"
    path.write_text(text)
    return path


def edited(pattern: str, replacement: str, after: str = "") -> str:
    """The pad file with the first match of `pattern` at or after `after` replaced."""
    start = TEXT.index(after) if after else 0
    tail, count = re.subn(pattern, replacement, TEXT[start:], count=1, flags=re.M)
    assert count == 1, pattern
    return TEXT[:start] + tail


def line_of(text: str, fragment: str, after: str = "") -> int:
    """Line of the first fragment at or after the first line holding `after`."""
    start = text[:text.index(after)].count("\n") + 1 if after else 1
    return next(number for number, line in enumerate(text.splitlines(), 1) if number >= start and fragment in line)


def levels_line(levels: dict[str, int]) -> str:
    return "levels = { " + ", ".join(f'"{name}" = {level}' for name, level in levels.items()) + " }"


def outside_when() -> str:
    """The first class's levels line with one pin flipped so that the state is legal but outside its when."""
    entry = GPIO.leakage[0]
    for name, level in entry.levels.items():
        flipped = dict(entry.levels, **{name: 1 - level})
        state = GPIO.full_levels(flipped)
        if GPIO.is_legal(state) and not evaluate(entry.when, state):
            return levels_line(flipped)
    raise AssertionError("no single flip leaves the first class")


# pad file
ERRORS = [
    ("[[arc]]", r"^(external_loads = .*)$", r"\1\nloads = [0.5, 1.0]", f"arc[{RECEIVING}].loads",
     ("[[arc]]", "loads = [0.5, 1.0]"), "needs either 'loads'"),
    ("[[arc]]", r"^external_loads = .*\n", "", f"arc[{RECEIVING}].loads", ("", "[[arc]]"), "needs either 'loads'"),
    ("[[arc]]", r"^levels = \{ (.*) \}$", r"levels = { \1, PAD = 1 }", f"arc[{RECEIVING}].levels",
     ("[[arc]]", "PAD = 1 }"), "holds PAD, the arc's own output"),
    ("[[arc]]", r"^also = \{ IN_H = ", "also = { OE_N = ", f"arc[{ALSO}].also", ("[[arc]]", "also = {"),
     "OE_N is not another output"),
    ("[[arc]]", r"^also = \{ IN_H = ", "also = { IN = ", f"arc[{ALSO}].also", ("[[arc]]", "also = {"),
     "IN is not another output"),
    ("[[arc]]", r"^also = \{ IN_H = ", "also = { NOPIN = ", f"arc[{ALSO}].also", ("[[arc]]", "also = {"),
     "NOPIN is not another output"),
    ("[[arc]]", r"^receiver = .*$", f"receiver = {len(GPIO.arcs)}", f"arc[{RECEIVING}].receiver",
     ("[[arc]]", "receiver = "), "is not the position of another arc"),
    ("[[arc]]", r"^receiver = .*$", f"receiver = {RECEIVING}", f"arc[{RECEIVING}].receiver",
     ("[[arc]]", "receiver = "), "is not the position of another arc"),
    ("[[arc]]", r"^receiver = .*$", "receiver = -1", f"arc[{RECEIVING}].receiver", ("[[arc]]", "receiver = "),
     "is not the position of another arc"),
    ("[[arc]]", r"^receiver = .*$", "receiver = true", f"arc[{RECEIVING}].receiver", ("[[arc]]", "receiver = "),
     "is not the position of another arc"),
    ("[[arc]]", r"^receiver = .*$", f"receiver = {ALSO}.0", f"arc[{RECEIVING}].receiver",
     ("[[arc]]", "receiver = "), "is not the position of another arc"),
    ("[[mode]]", r"^inputs = \[", 'inputs = ["IN", ', "mode[0].inputs", ("[[mode]]", "inputs = "),
     "IN is not a logic input"),
    ("[[mode]]", r"^inputs = \[", 'inputs = ["NOPIN", ', "mode[0].inputs", ("[[mode]]", "inputs = "),
     "NOPIN is not a logic input"),
    ("[[mode]]", r"^inputs = \[", 'inputs = ["DM[2]", ', "mode[0].inputs", ("[[mode]]", "inputs = "),
     "DM[2] both fixed and swept"),
    ("[[leakage]]", r"^levels = .*$", outside_when(), "leakage[0].levels", ("[[leakage]]", "levels = "),
     f"representative of class {GPIO.leakage[0].name}"),
    ("[[leakage]]", r"^levels = \{\}$", "levels = { HLD_H_N = 0 }", f"leakage[{EMPTY}].levels",
     ("[[leakage]]", "levels = { HLD_H_N = 0 }"), f"representative of class {GPIO.leakage[EMPTY].name}"),
    ("[[leakage]]", r'^(when = ".*)"$', r'\1 &"', "leakage[0].when", ("[[leakage]]", "when = "),
     "expected a term"),
    ("", r"^members = .*$", "members = -1", "members", ("", "members = -1"), "is not a count"),
    ("", r"^members = .*$", "members = 1.5", "members", ("", "members = 1.5"), "is not a count"),
    ("", r"^members = .*$", 'members = "2"', "members", ("", 'members = "2"'), "is not a count"),
    ("", r"^seed = .*$", "seed = -1", "seed", ("", "seed = -1"), "is not a count"),
    ("", r"^seed = .*$", "seed = true", "seed", ("", "seed = true"), "is not a count"),
    ("[[arc]]", r"^windows = .*$", "windows = 6", "arc[0].windows", ("[[arc]]", "windows = "),
     "is not a count from 7 to 20"),
    ("[[arc]]", r"^windows = .*$", "windows = 21", "arc[0].windows", ("[[arc]]", "windows = "),
     "is not a count from 7 to 20"),
    ("[[arc]]", r"^windows = .*$", "windows = 12.0", "arc[0].windows", ("[[arc]]", "windows = "),
     "is not a count from 7 to 20"),
]


def test_pad_file_reads():
    report("the gpiov2 pad file with arcs, a mode, three_state and leakage classes reads")
    assert GPIO.modes and GPIO.leakage and GPIO.three_state == {"PAD": "OE_N"}
    assert GPIO.arcs[RECEIVING].receiver == ALSO and GPIO.arcs[ALSO].also


@pytest.mark.parametrize("after, pattern, replacement, label, fragment, says", ERRORS)
def test_pad_file_errors(tmp_path, after, pattern, replacement, label, fragment, says):
    report(f"{replacement.strip() or 'no ' + pattern}: refused at its line, {says}")
    text = edited(pattern, replacement, after)
    path = written(tmp_path, text)
    with pytest.raises(PadError) as caught:
        load_pad(path)
    line = line_of(text, fragment[1], fragment[0])
    assert str(caught.value).startswith(f"{path}:{line}: {label}: ")
    assert says in str(caught.value)


@pytest.mark.parametrize("after, pattern, replacement", [
    ("", r"^members = .*$", "members = 0"),
    ("", r"^seed = .*$", "seed = 0"),
    ("[[leakage]]", r"^levels = \{ ENABLE_H = 0 \}$", "levels = { HLD_H_N = 0, ENABLE_H = 0 }"),
    ("[[mode]]", r"^inputs = \[", 'inputs = ["HLD_OVR", '),
    ("[[arc]]", r"^also = \{ IN_H = ", "also = { IN_H = "),
    ("[[arc]]", r"^windows = .*$", "windows = 7"),
    ("[[arc]]", r"^windows = .*$", "windows = 20"),
])
def test_pad_file_limits_pass(tmp_path, after, pattern, replacement):
    report(f"{replacement.strip()}, at the limit, reads")
    load_pad(written(tmp_path, edited(pattern, replacement, after)))


def test_mode_sweep_counts(tmp_path):
    report("the mode sweeps its four inputs only: 8 states with OE_N high, 4 with PAD at OUT's level")
    mode = GPIO.modes[0]
    states = GPIO.sweep()
    assert len(GPIO.modes) == 1 and len(states) == 12
    for levels in states:
        changed = {name for name in GPIO.base if levels[name] != GPIO.full_levels(mode.levels)[name]}
        assert changed <= set(mode.inputs)
    assert sum(1 for levels in states if not levels["OE_N"]) == 4

    # add a mode inside the first, then one beside it
    inside = TEXT + '\n[[mode]]\nname = "inside"\nlevels = { SLOW = 0 }\ninputs = ["OUT", "PAD"]\n'
    assert len(load_pad(written(tmp_path, inside)).sweep()) == 12
    beside = TEXT + '\n[[mode]]\nname = "beside"\nlevels = { SLOW = 1 }\ninputs = ["OUT", "OE_N"]\n'
    assert len(load_pad(written(tmp_path, beside)).sweep()) == 15


def test_held_in_leaves_pad_where_driven():
    report("held_in leaves PAD out exactly where driven holds, over OE_N, OUT, DM, ENABLE_H and HLD_H_N")
    others = [name for name in GPIO.held_pins() if name != "PAD"]
    names = ["OE_N", "OUT", "DM[2]", "DM[1]", "DM[0]", "ENABLE_H", "HLD_H_N"]
    driven = 0
    for bits in itertools.product((0, 1), repeat=len(names)):
        levels = dict(zip(names, bits))
        held = GPIO.held_in(levels)
        assert ("PAD" in held) == (not evaluate(GPIO.driven, GPIO.full_levels(levels)))
        assert [name for name in held if name != "PAD"] == others
        driven += "PAD" not in held
    assert 0 < driven < 2 ** len(names)

    # check single flips around a driven state
    assert "PAD" not in GPIO.held_in({"OE_N": 0})
    assert "PAD" in GPIO.held_in({"OE_N": 1})
    assert "PAD" in GPIO.held_in({"OE_N": 0, "HLD_H_N": 0})
    assert "PAD" in GPIO.held_in({"OE_N": 0, "DM[2]": 0, "DM[1]": 0, "DM[0]": 0})


def test_net_names():
    report("bus bits become SPICE names")
    assert net("DM[2]") == "DM_2"
    assert net("PAD") == "PAD"


# expressions over level arrays
def test_evaluate_on_arrays():
    report("& | ^ ! over arrays, with the arrays passed in left unchanged")
    for dtype in (numpy.int8, numpy.int64):
        levels = {"A": numpy.array([0, 0, 1, 1], dtype=dtype), "B": numpy.array([0, 1, 0, 1], dtype=dtype)}
        kept = {name: values.copy() for name, values in levels.items()}
        assert list(evaluate("A & B", levels)) == [0, 0, 0, 1]
        assert list(evaluate("A | B", levels)) == [0, 1, 1, 1]
        assert list(evaluate("A ^ B", levels)) == [0, 1, 1, 0]
        assert list(evaluate("!A", levels)) == [1, 1, 0, 0]
        assert list(evaluate("!(A & B) | 0", levels)) == [1, 1, 1, 0]
        for name in levels:
            assert levels[name].dtype == dtype
            assert numpy.array_equal(levels[name], kept[name])


def test_evaluate_on_arrays_garbled():
    report("a garbled expression over arrays fails")
    levels = {"A": numpy.array([0, 1]), "B": numpy.array([1, 0])}
    for text in ("A &", "C | A", "(A | B"):
        with pytest.raises(ExpressionError):
            evaluate(text, levels)


# partition of named classes
NAMES = ["A", "B", "C"]


def test_input_space_order():
    report("the first input is the most significant bit")
    space = input_space(NAMES)
    assert list(space["A"]) == [0, 0, 0, 0, 1, 1, 1, 1]
    assert list(space["C"]) == [0, 1, 0, 1, 0, 1, 0, 1]


def test_input_space_shared_and_read_only():
    report("a second call hands back the same arrays in a dict of its own, and they cannot be written")
    first, second = input_space(NAMES), input_space(NAMES)
    assert first is not second and all(first[name] is second[name] for name in NAMES)
    second["D"] = 0
    assert "D" not in input_space(NAMES)
    with pytest.raises(ValueError, match="read-only"):
        first["A"][0] = 1
    assert list(input_space(["C", "A"])["C"]) == [0, 0, 1, 1]


def test_partition_with_a_gap_fails():
    report("A & B and !A leave A & !B uncovered")
    with pytest.raises(MeasureError, match=r"no class covers 2 input combinations, the first A & !B & !C"):
        check_partition(NAMES, ["A & B", "!A"], ["both", "low"])


def test_partition_with_an_overlap_fails():
    report("A and B overlap where both are 1, naming both classes")
    with pytest.raises(MeasureError, match=r"two or more classes cover 2 .* A & B & !C \(in first, second\)"):
        check_partition(NAMES, ["A", "B & !A | B", "!A & !B"], ["first", "second", "third"])


def test_complete_partition_passes():
    report("A, !A & B and !A & !B partition the space")
    check_partition(NAMES, ["A", "!A & B", "!A & !B"], ["a", "b", "c"])
    check_partition(NAMES, ["1"], ["all"])


# sampled members
MANY = ["A", "B", "C", "D", "E", "F"]


def test_sample_is_fixed_by_its_seed():
    report("the same seed draws the same members, another seed others")
    first = sample_members(MANY, "A", "!B | C", 5, 1)
    assert len(first) == 5
    assert sample_members(MANY, "A", "!B | C", 5, 1) == first
    assert sample_members(MANY, "A", "!B | C", 5, 2) != first


def test_sample_stays_inside_when_and_legal():
    report("every drawn member is inside when and legal and none is excluded")
    excluded = [dict(zip(MANY, bits)) for bits in ((1, 0, 0, 0, 0, 0), (1, 0, 1, 1, 1, 1))]
    inside = [levels for levels in (dict(zip(MANY, bits)) for bits in itertools.product((0, 1), repeat=6))
              if levels["A"] and (not levels["B"] or levels["C"])]
    for seed in range(20):
        drawn = sample_members(MANY, "A", "!B | C", 30, seed, exclude=excluded)
        assert len(drawn) == len(inside) - 2
        assert all(levels in inside and levels not in excluded for levels in drawn)
    assert sample_members(MANY, "A & !A", "1", 3, 1) == []


def test_sample_garbled_when_fails():
    report("a garbled when fails")
    with pytest.raises(ExpressionError):
        sample_members(MANY, "A &", "1", 3, 1)


# classes named in a pad file
def entry(power):
    return dict(power=power, by_pg={"VDD": power})


def spec(name, when, levels):
    return SimpleNamespace(name=name, when=when, representative=dict(levels))


CLASSES = [spec("low", "!A", {"A": 0, "B": 0}), spec("high", "A", {"A": 1, "B": 0})]
TEN_PW = 1e-11


def test_named_class_mean():
    report("each class is the mean of its simulated members, with its least and greatest in both orders")
    for low, high in ((1.0e-9, 1.008e-9), (1.008e-9, 1.0e-9)):
        statics = {(0, 0): entry(low), (0, 1): entry(high), (1, 0): entry(3.008e-9), (1, 1): entry(3.0e-9)}
        found = named_classes(["A", "B"], CLASSES, statics, ["VDD"], TEN_PW)
        assert [c.power_w for c in found] == [pytest.approx(1.004e-9, rel=1e-12), pytest.approx(3.004e-9, rel=1e-12)]
        assert (found[0].least_w, found[0].greatest_w) == (1.0e-9, 1.008e-9)
        assert (found[1].least_w, found[1].greatest_w) == (3.0e-9, 3.008e-9)
        assert found[0].shares == {"VDD": pytest.approx(1.004e-9, rel=1e-12)}
        assert [c.members for c in found] == [[(0, 0), (0, 1)], [(1, 0), (1, 1)]]


def test_named_class_miss_names_the_member_past_the_bound():
    report("a class with two members, one past the bound of the mean, names that one, in both orders")
    names = ["A", "B", "C"]
    classes = [spec("low", "!A", {"A": 0, "B": 0, "C": 0}), spec("high", "A", {"A": 1, "B": 0, "C": 0})]
    for near, far in (((0, 0, 1), (0, 1, 0)), ((0, 1, 0), (0, 0, 1))):
        statics = {(0, 0, 0): entry(1e-9), near: entry(1e-9 + 2e-12), far: entry(1e-9 + 40e-12),
                   (1, 0, 0): entry(5e-9)}
        with pytest.raises(MeasureError) as failed:
            named_classes(names, classes, statics, ["VDD"], TEN_PW)
        state = " & ".join(n if b else f"!{n}" for n, b in zip(names, far))
        assert f"class low: member {state} " in str(failed.value) and "class high" not in str(failed.value)


@pytest.mark.parametrize("apart, missed", [(19e-12, False), (21e-12, True), (-19e-12, False), (-21e-12, True)])
def test_named_class_miss(apart, missed):
    report(f"a member {apart * 1e12:+g} pW from the other of its class, bound 10 pW of their mean: "
           f"{'stops the run' if missed else 'agrees'}")
    for reference in (1e-9, 2.29e-3):
        statics = {(0, 0): entry(reference), (0, 1): entry(reference + apart), (1, 0): entry(5e-9),
                   (1, 1): entry(5e-9)}
        if missed:
            with pytest.raises(MeasureError, match="class low"):
                named_classes(["A", "B"], CLASSES, statics, ["VDD"], TEN_PW)
        else:
            named_classes(["A", "B"], CLASSES, statics, ["VDD"], TEN_PW)


def test_named_class_without_a_state_fails():
    report("a class with no simulated state fails")
    statics = {(0, 0): entry(1e-9), (0, 1): entry(1e-9)}
    with pytest.raises(MeasureError, match="high has no simulated state"):
        named_classes(["A", "B"], CLASSES, statics, ["VDD"], BOUND)


def test_named_classes_with_a_gap_fail():
    report("named classes that leave a combination uncovered fail")
    classes = [spec("low", "!A & !B", {"A": 0, "B": 0}), spec("high", "A", {"A": 1, "B": 0})]
    statics = {(0, 0): entry(1e-9), (1, 0): entry(2e-9), (1, 1): entry(2e-9)}
    with pytest.raises(MeasureError, match="no class covers"):
        named_classes(["A", "B"], classes, statics, ["VDD"], BOUND)


# mode functions
INPUTS = ["OE_N", "SEL", "A", "B", "PAD"]


def small_pad(second: dict[str, int], driven: str = "!OE_N") -> Pad:
    pins = {name: dict(direction="input", power="VDD", ground="VSS") for name in INPUTS[:4]}
    pins["PAD"] = dict(direction="inout", power="VDD", ground="VSS", is_pad=True)
    pins["Y"] = dict(direction="output", power="VDD", ground="VSS")
    return Pad(cell="small", supplies={"VDD": "primary_power", "VSS": "primary_ground"}, pins=pins, open=[],
               logic_inputs=list(INPUTS), outputs=["PAD", "Y"], order=list(INPUTS), base=dict.fromkeys(INPUTS, 0),
               states=[], arcs=[], input_power=[], capacitance=[], settle_ns=1.0, peak_memory_mb=0.0, legal="1",
               modes=[Mode("first", {"OE_N": 0, "SEL": 0}, ["A", "B"]), Mode("second", second, ["A", "B"])],
               driven=driven, three_state={"PAD": "OE_N"})


def statics_of(pad: Pad, outputs, current: float = 0.0) -> dict:
    """Static entries of every mode state; outputs(levels) gives PAD and Y."""
    found = {}
    for mode in pad.modes:
        for levels in pad.mode_states(mode):
            found[state_key(pad, levels)] = dict(levels=levels, outputs=outputs(levels), pad_current=current)
    return found


def drive_and(levels):
    pad = levels["PAD"] if levels["OE_N"] else levels["A"]
    return {"PAD": pad, "Y": levels["A"] & levels["B"]}


def test_agreeing_mode_is_kept():
    report("a second mode with the first mode's functions is not listed")
    pad = small_pad({"OE_N": 0, "SEL": 1})
    functions, left_out = mode_functions(pad, statics_of(pad, drive_and))
    assert functions == {"PAD": "A", "Y": "A & B"}
    assert left_out == []


def test_disagreeing_mode_is_left_out():
    report("a second mode whose Y differs in one state is listed by name; the first is not")
    pad = small_pad({"OE_N": 0, "SEL": 1})

    def one_off(levels):
        found = drive_and(levels)
        if levels["SEL"] and not levels["A"] and levels["B"]:
            found["Y"] = 1
        return found

    functions, left_out = mode_functions(pad, statics_of(pad, one_off))
    assert functions["Y"] == "A & B"
    assert [(miss["kind"], miss["name"]) for miss in left_out] == [("mode", "second")]
    assert "Y is 1 where its function A & B gives 0" in left_out[0]["reason"]


@pytest.mark.parametrize("current, fault", [(0.99 * DRIVER_OFF_A, False), (1.01 * DRIVER_OFF_A, True),
                                            (-0.99 * DRIVER_OFF_A, False), (-1.01 * DRIVER_OFF_A, True)])
def test_three_state_pad_current(current, fault):
    report(f"held PAD drawing {current:.3g} A where three_state holds {'is' if fault else 'is not'} a fault")
    pad = small_pad({"OE_N": 1, "SEL": 1})
    statics = statics_of(pad, drive_and)
    for entry in statics.values():
        if entry["levels"]["OE_N"]:
            entry["pad_current"] = current
    functions, left_out = mode_functions(pad, statics)
    assert functions == {"PAD": "A", "Y": "A & B"}
    assert [miss["name"] for miss in left_out] == (["second"] if fault else [])
    if fault:
        assert "PAD draws" in left_out[0]["reason"]


def test_three_state_output_is_a_dont_care():
    report("PAD held at 0 where three_state holds disagrees with A, and is no fault")
    pad = small_pad({"OE_N": 1, "SEL": 1})
    statics = statics_of(pad, drive_and)
    assert any(entry["outputs"]["PAD"] != entry["levels"]["A"] for entry in statics.values())
    assert mode_functions(pad, statics)[1] == []


def test_undriven_pad_where_enabled_is_a_fault():
    report("PAD held by its source where three_state is false is a fault")
    pad = small_pad({"OE_N": 1, "SEL": 1}, driven="0")
    _, left_out = mode_functions(pad, statics_of(pad, drive_and))
    assert [miss["name"] for miss in left_out] == ["first"]
    assert "PAD is not driven" in left_out[0]["reason"]


def test_missing_mode_state_fails():
    report("statics lacking a state of a mode fail")
    pad = small_pad({"OE_N": 0, "SEL": 1})
    statics = statics_of(pad, drive_and)
    missing = next(key for key, entry in statics.items() if entry["levels"]["SEL"] and entry["levels"]["A"])
    del statics[missing]
    with pytest.raises(MeasureError):
        mode_functions(pad, statics)


def test_missing_pad_current_fails():
    report("a held three-stated PAD without its current fails")
    pad = small_pad({"OE_N": 1, "SEL": 1})
    statics = statics_of(pad, drive_and)
    for entry in statics.values():
        if entry["levels"]["OE_N"]:
            del entry["pad_current"]
    with pytest.raises((MeasureError, KeyError)):
        mode_functions(pad, statics)


def test_missing_output_fails():
    report("a static entry without Y's level fails")
    pad = small_pad({"OE_N": 0, "SEL": 1})
    statics = statics_of(pad, drive_and)
    next(iter(statics.values()))["outputs"].pop("Y")
    with pytest.raises(KeyError):
        mode_functions(pad, statics)


# receiver energy
RECEIVER = dict(pin="IN", sense="positive_unate", slews=[0.1, 0.5, 1.5], loads=[0.5, 2.0],
                rise_power=[[1.0, 2.0], [3.0, 5.0], [7.0, 11.0]],
                fall_power=[[100.0, 130.0], [170.0, 190.0], [230.0, 290.0]])


def out_to_pad_arc():
    return dict(related="OUT", pin="PAD", sense="positive_unate", slews=[0.1, 1.0], loads=[1.0, 5.0],
                rise_power=[[50.0, 60.0], [70.0, 80.0]], fall_power=[[500.0, 600.0], [700.0, 800.0]],
                rise_transition=[[0.3, 1.2], [0.3, 1.4]], fall_transition=[[0.2, 1.2], [1.4, 0.9]])


def by_hand(rows, slew):
    """Bilinear reading at load 0.0, from the interval below or around `slew` and the first load interval."""
    slews, loads = RECEIVER["slews"], RECEIVER["loads"]
    i = 0 if slew < slews[1] else 1
    t = (slew - slews[i]) / (slews[i + 1] - slews[i])
    u = (0.0 - loads[0]) / (loads[1] - loads[0])
    return ((1 - t) * (1 - u) * rows[i][0] + t * (1 - u) * rows[i + 1][0]
            + (1 - t) * u * rows[i][1] + t * u * rows[i + 1][1])


def test_receiver_energy_at_an_off_grid_point():
    report("receiver energy at transition 1.2 (last slew interval) and load 0.0 (below the first) is taken out")
    arc = out_to_pad_arc()
    taken = take_out_receiver(arc, [RECEIVER])
    t, u = 0.7, -1.0 / 3.0
    rise = (1 - t) * (1 - u) * 3.0 + t * (1 - u) * 7.0 + (1 - t) * u * 5.0 + t * u * 11.0
    fall = (1 - t) * (1 - u) * 170.0 + t * (1 - u) * 230.0 + (1 - t) * u * 190.0 + t * u * 290.0
    assert taken["rise_power"][0][1] == pytest.approx(60.0 - rise, rel=1e-12)
    assert taken["fall_power"][0][1] == pytest.approx(600.0 - fall, rel=1e-12)
    assert taken["receiver_taken"]["rise_power"][0][1] == pytest.approx(rise, rel=1e-12)
    assert taken["receiver_taken"]["fall_power"][0][1] == pytest.approx(fall, rel=1e-12)
    by = taken["receiver_taken_by"][RECEIVER["pin"]]
    assert by["rise_power"][0][1] == pytest.approx(rise, rel=1e-12)
    assert by["fall_power"][0][1] == pytest.approx(fall, rel=1e-12)


def test_receiver_energy_every_point():
    report("every point takes out the receiver's own edge, read at its own transition")
    arc = out_to_pad_arc()
    taken = take_out_receiver(arc, [RECEIVER])
    for kind, transition in (("rise_power", "rise_transition"), ("fall_power", "fall_transition")):
        for row in range(2):
            for column in range(2):
                expected = arc[kind][row][column] - by_hand(RECEIVER[kind], arc[transition][row][column])
                assert taken[kind][row][column] == pytest.approx(expected, rel=1e-12)
    assert arc == out_to_pad_arc()


def test_two_receivers_both_taken_out():
    report("IN's and IN_H's receiver energy both come out of the driver's, each at its own lookup")
    arc = out_to_pad_arc()
    second = dict(RECEIVER, pin="IN_H", rise_power=[[0.5, 0.5], [0.5, 0.5], [0.5, 0.5]],
                  fall_power=[[-2.0, -2.0], [-2.0, -2.0], [-2.0, -2.0]])
    one, both = take_out_receiver(arc, [RECEIVER]), take_out_receiver(arc, [RECEIVER, second])
    for row in range(2):
        for column in range(2):
            assert both["rise_power"][row][column] == pytest.approx(one["rise_power"][row][column] - 0.5, rel=1e-12)
            assert both["fall_power"][row][column] == pytest.approx(one["fall_power"][row][column] + 2.0, rel=1e-12)


def test_garbled_receiver_table_fails():
    report("a receiver table with a row short a value fails")
    receiver = dict(RECEIVER, rise_power=[[1.0, 2.0], [3.0], [7.0, 11.0]])
    with pytest.raises(ValueError):
        take_out_receiver(out_to_pad_arc(), [receiver])


def test_arc_transition_short_a_row_fails():
    report("an arc whose rise_transition lacks a row fails")
    arc = out_to_pad_arc()
    arc["rise_transition"] = arc["rise_transition"][:1]
    with pytest.raises((MeasureError, ValueError)):
        take_out_receiver(arc, [RECEIVER])


def test_receiver_of_a_negative_arc_fails():
    report("a negative unate arc or receiver is refused")
    arc = out_to_pad_arc()
    arc["sense"] = "negative_unate"
    with pytest.raises(MeasureError, match="positive unate"):
        take_out_receiver(arc, [RECEIVER])
    with pytest.raises(MeasureError, match="positive unate"):
        take_out_receiver(out_to_pad_arc(), [dict(RECEIVER, sense="negative_unate")])


# modes in either order
STRONG_110 = {"DM[2]": 1, "DM[1]": 1, "DM[0]": 0, "SLOW": 0, "IB_MODE_SEL": 0, "VTRIP_SEL": 0}
RESISTIVE_011 = {"DM[2]": 0, "DM[1]": 1, "DM[0]": 1, "SLOW": 0, "IB_MODE_SEL": 0, "VTRIP_SEL": 0}
MODE_INPUTS = ["OUT", "OE_N", "INP_DIS", "PAD"]


def made_up_sweep(pad):
    """PAD at OUT where the pad file says it is driven, at its held level elsewhere; 0.66 mA against a pull."""
    statics = {}
    for mode in pad.modes:
        for levels in pad.mode_states(mode):
            level = levels["OUT"] if pad.is_driven(levels) else levels["PAD"]
            receiver = int(level and not levels["INP_DIS"])
            pull = levels["OE_N"] == 0 and not pad.is_driven(levels) and levels["PAD"] != levels["OUT"]
            statics[state_key(pad, levels)] = dict(
                levels=levels, pad_current=6.6e-4 if pull else 1e-9,
                outputs={"PAD": level, "IN": receiver, "IN_H": receiver, "TIE_HI_ESD": 1, "TIE_LO_ESD": 0})
    return statics


@pytest.mark.parametrize("order", [("DM 011", "DM 110"), ("DM 110", "DM 011")])
def test_a_failing_mode_never_sets_the_functions(order):
    report(f"modes {order[0]} then {order[1]}: DM 011 is left out, DM 110 kept with PAD = OUT")
    modes = {"DM 011": Mode("DM 011", RESISTIVE_011, MODE_INPUTS), "DM 110": Mode("DM 110", STRONG_110, MODE_INPUTS)}
    pad = replace(load_pad(CELL), modes=[modes[name] for name in order])
    functions, left_out = mode_functions(pad, made_up_sweep(pad))
    assert [entry["name"] for entry in left_out] == ["DM 011"]
    assert functions["PAD"] == "OUT"


def test_no_mode_passing_three_state_fails():
    report("every mode failing its three_state checks fails")
    pad = replace(load_pad(CELL), modes=[Mode("DM 011", RESISTIVE_011, MODE_INPUTS)])
    with pytest.raises(MeasureError, match="no mode passes"):
        mode_functions(pad, made_up_sweep(pad))


def test_sample_states_are_whole_pad_states():
    report("the CI sample's class members are the first of the whole pad's draw")
    pad = load_pad(CELL)
    key = lambda levels: tuple(levels[name] for name in pad.logic_inputs)
    whole = {key(levels) for levels in pad.static_states()}
    sample = [key(levels) for levels in pad.sampled().static_states()]
    assert sample and set(sample) <= whole


def test_external_loads_need_the_pin_capacitance():
    report("an arc on external loads fails without its output's measured capacitance")
    arc = load_pad(CELL).arcs[0]
    with pytest.raises(MeasureError, match="no measured capacitance"):
        _output_loads(arc, {"OUT": {"rise": 0.0116, "fall": 0.0115}})
    loads, caps = _output_loads(arc, {"PAD": {"rise": 0.62, "fall": 0.61}})
    assert loads[0] == pytest.approx(0.615 + arc.loads[0], abs=1e-6) and caps == (0.62, 0.61)
