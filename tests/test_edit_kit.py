"""Liberty edits on the kit's files"""

import itertools
import re
from functools import cache

from ampel.kit.corners import kit_path
from ampel.liberty.edit import EditError, merge
from ampel.liberty.reader import parse_text
from ampel.liberty.tree import Attribute, Complex, Group, difference, unquote

# The kit names some tt files without the second process letter, and some with a third voltage.
CORNER = re.compile(r"_tt(_tt)?_025C_1v80_3v30(_3v30)?\.lib$")


def report(step):
    print(f"edit on the kit: {step}")


@cache
def kit_libraries() -> dict:
    folder = kit_path() / "libs.ref" / "sky130_fd_io" / "lib"
    libraries = {}
    for path in sorted(folder.glob("*.lib")):
        if not CORNER.search(path.name):
            continue

        # Start at the library group: the pwrdetv2 and sio_macro files carry stray
        # comment lines after their licence that no Liberty reader accepts.
        text = path.read_text(encoding="utf-8")
        start = re.search(r"^library\b", text, re.MULTILINE).start()
        libraries[path.name] = parse_text(text[start:], str(path))
    return libraries


def name(library: Group) -> str:
    return unquote(library.args[0])


# header by key
def is_header(statement) -> bool:
    if isinstance(statement, Group):
        return not (statement.kind in ("cell", "type") or statement.kind.endswith("_template"))
    return not (isinstance(statement, Complex) and statement.name == "define")


def key(statement) -> tuple:
    if isinstance(statement, Attribute):
        return (statement.name,)
    if isinstance(statement, Complex):
        return (statement.name, unquote(statement.values[0])) if statement.name == "voltage_map" else (statement.name,)
    return (statement.kind, *(unquote(arg) for arg in statement.args))


def header(library: Group) -> dict:
    return {key(statement): statement for statement in library.body if is_header(statement)}


def defines(library: Group) -> dict:
    return {tuple(unquote(value) for value in statement.values[:2]): unquote(statement.values[2])
            for statement in library.complexes("define")}


def text(statement) -> str:
    if isinstance(statement, Attribute):
        return statement.value
    if isinstance(statement, Complex):
        return ", ".join(statement.values)
    return ", ".join(statement.args)


def plain(statement):
    """Liberty reads "x" and x alike, so compare them unquoted."""
    if isinstance(statement, Attribute):
        return Attribute(statement.name, unquote(statement.value))
    if isinstance(statement, Complex):
        return Complex(statement.name, [unquote(value) for value in statement.values])
    return Group(statement.kind, [unquote(arg) for arg in statement.args], [plain(s) for s in statement.body])


def cells(library: Group) -> list[str]:
    return [name(cell) for cell in library.groups("cell")]


def real_differences(first: Group, second: Group) -> list[tuple]:
    """Each difference as the texts a message must name: key, then the value of each side that has it."""
    found = []
    left, right = defines(first), defines(second)
    for both in left.keys() & right.keys():
        if left[both] != right[both]:
            found.append((both[0], f"{', '.join(both)}, {left[both]}", f"{', '.join(both)}, {right[both]}"))

    left, right = header(first), header(second)
    for both in left.keys() | right.keys():
        if both[0] in ("date", "revision", "comment"):
            continue
        if both not in right:
            if both[0] != "voltage_map":
                found.append((both[0], text(left[both])))
        elif both not in left:
            if both[0] != "voltage_map":
                found.append((both[0], text(right[both])))
        elif difference(plain(left[both]), plain(right[both])) is not None:
            found.append((both[0], text(left[both]), text(right[both])))

    found.extend((cell,) for cell in set(cells(first)) & set(cells(second)))
    return found


def test_kit_pairs_merge_unless_headers_differ():
    report("merge every pair of kit files at tt_tt_025C_1v80_3v30; refusals name a real difference")
    libraries = kit_libraries()
    assert len(libraries) == 26

    merged, refused, examples = 0, 0, {}
    for first_file, second_file in itertools.combinations(libraries, 2):
        first, second = libraries[first_file], libraries[second_file]
        expected = real_differences(first, second)
        try:
            result = merge(first, second, "pads")
        except EditError as error:
            message = str(error)
            assert expected, f"{first_file} and {second_file} refused for no real difference: {message}"
            assert name(first) in message and name(second) in message, message
            assert any(all(part in message for part in difference_) for difference_ in expected), (
                f"{first_file} and {second_file}: {message} names none of {expected}")
            refused += 1
            examples.setdefault("refused", message)
            continue

        assert not expected, f"{first_file} and {second_file} merged despite {expected}"
        assert cells(result) == cells(first) + cells(second)
        assert defines(result) == defines(first) | defines(second)
        maps = {key(s) for s in result.complexes("voltage_map")}
        assert maps == {key(s) for s in first.complexes("voltage_map") + second.complexes("voltage_map")}
        assert len(result.complexes("define")) == len(defines(result))
        merged += 1
        examples.setdefault("merged", f"{first_file} with {second_file}")

    print(f"edit on the kit: {merged + refused} pairs, {merged} merged, {refused} refused for a real difference")
    for kind, example in examples.items():
        print(f"edit on the kit: {kind}, for example {example}")
    assert merged + refused == 325 and merged > 0


def test_kit_attributes_are_known():
    report("every simple attribute of the kit files at one corner is known for its group kind")
    from ampel.liberty.attributes import known_attributes

    unknown = set()
    checked = 0

    def walk(group: Group, library: Group):
        nonlocal checked
        known = known_attributes(group.kind, library)
        for statement in group.body:
            if isinstance(statement, Group):
                walk(statement, library)
            elif isinstance(statement, Attribute):
                checked += 1
                if known is None or statement.name not in known:
                    unknown.add((group.kind, statement.name))

    for library in kit_libraries().values():
        walk(library, library)
    print(f"edit on the kit: {checked} simple attributes in {len(kit_libraries())} files")
    assert checked > 1000
    assert not unknown, f"not in the table: {sorted(unknown)}"


def test_table_holds_group_kinds():
    report("attribute table holds the groups that edit is asked about most")
    from ampel.liberty.attributes import known_attributes
    for kind in ("library", "cell", "pin", "bus", "pg_pin", "timing", "internal_power", "leakage_power",
                 "cell_rise", "rise_transition", "rise_power", "rise_constraint", "lu_table_template",
                 "power_lut_template"):
        assert known_attributes(kind) is not None, kind
    assert "max_capacitance" in known_attributes("pin") and "max_capacitance" not in known_attributes("cell")
