"""Liberty edits"""

from __future__ import annotations

import copy
import math
import re
from collections import Counter
from contextlib import contextmanager
from pathlib import Path

from ampel.liberty.attributes import known_attributes, nearest, type_fault
from ampel.liberty.tree import Attribute, Complex, Group, difference, number, quoted, unquote
from ampel.liberty.writer import format_group

GROUP_STEP = re.compile(r"^([A-Za-z_][A-Za-z0-9_.]*)\s*(?:\((.*)\))?$")
ATTRIBUTE_STEP = re.compile(r"^[A-Za-z_][A-Za-z0-9_.]*$")
SIGNIFICAND = re.compile(r"^[+-]?(\d*)\.?(\d*)(?:[eE][+-]?\d+)?$")
LEADING_COMMENT = re.compile(r"\s*(/\*[\s\S]*?\*/|//[^\n]*)")

# Complex attributes that a library repeats, one per first value.
KEYED_COMPLEX = {"voltage_map"}

# Header attributes that describe the file, not the cells: a merge keeps the
# first library's value. A voltage_map that only one side has is added.
INFORMATIONAL = {"date", "revision", "comment"}
UNION_COMPLEX = {"voltage_map"}

# digits scale writes at least
DIGITS = 7


class EditError(ValueError):
    pass


# names and labels
def _name(group: Group) -> str:
    return unquote(group.args[0]) if group.args else group.kind


def _step(group: Group) -> str:
    return f"{group.kind}({', '.join(unquote(arg) for arg in group.args)})"


def _label(statement) -> str:
    if isinstance(statement, Attribute):
        return f"{statement.name} : {statement.value}"
    if isinstance(statement, Complex):
        return f"{statement.name} ({', '.join(statement.values)})"
    return f"{statement.kind} ({', '.join(statement.args)})"


def _value(statement) -> str:
    if isinstance(statement, Attribute):
        return statement.value
    return f"({', '.join(statement.values)})"


def _title(statement) -> str:
    if isinstance(statement, Group):
        return f"{statement.kind} ({', '.join(statement.args)})"
    return statement.name


def _expect_library(tree, role: str = "input"):
    if not isinstance(tree, Group) or tree.kind != "library":
        found = tree.kind if isinstance(tree, Group) else type(tree).__name__
        raise EditError(f"{role} is a {found}, not a library group")


def _is_cell(statement) -> bool:
    return isinstance(statement, Group) and statement.kind == "cell"


# Bus types are keyed by name like templates, so a pad library without buses
# merges with one that has them.
def _is_definition(statement) -> bool:
    return isinstance(statement, Group) and (statement.kind.endswith("_template") or statement.kind == "type")


def _definition_key(group: Group) -> tuple:
    return group.kind, tuple(unquote(arg) for arg in group.args)


def _is_define(statement) -> bool:
    return isinstance(statement, Complex) and statement.name == "define"


def _define_key(define: Complex) -> tuple:
    """Attribute name and the group kind it applies to."""
    return tuple(unquote(value) for value in define.values[:2])


def _is_header(statement) -> bool:
    return not (_is_cell(statement) or _is_definition(statement) or _is_define(statement))


def _header_key(statement) -> tuple:
    if isinstance(statement, Attribute):
        return "attribute", statement.name
    if isinstance(statement, Complex):
        if statement.name in KEYED_COMPLEX and statement.values:
            return "complex", statement.name, unquote(statement.values[0])
        return "complex", statement.name
    return "group", statement.kind, *(unquote(arg) for arg in statement.args)


def _keyed(statements) -> dict:
    """Statements by key, a repeated key told apart by its count."""
    keyed, seen = {}, Counter()
    for statement in statements:
        key = _header_key(statement)
        keyed[(*key, seen[key])] = statement
        seen[key] += 1
    return keyed


def _plain(statement):
    """A copy with every value and argument unquoted."""
    if isinstance(statement, Attribute):
        return Attribute(statement.name, unquote(statement.value))
    if isinstance(statement, Complex):
        return Complex(statement.name, [unquote(value) for value in statement.values])
    return Group(statement.kind, [unquote(arg) for arg in statement.args], [_plain(s) for s in statement.body])


# Compare values unquoted: the kit writes delay_model : table_lookup in some
# files and delay_model : "table_lookup" in others, and Liberty reads both alike.
def _difference(a, b) -> str | None:
    return difference(_plain(a), _plain(b))


# merge
def _sides(first: Group, second: Group) -> tuple[str, str]:
    if _name(first) == _name(second):
        return f"the first {_name(first)}", f"the second {_name(second)}"
    return _name(first), _name(second)


# Statements are paired by key, not by place, since the kit writes voltage_map
# lines in different orders in libraries that otherwise agree.
def _header_differences(first: Group, second: Group) -> list[str]:
    left_name, right_name = _sides(first, second)
    left = _keyed(filter(_is_header, first.body))
    right = _keyed(filter(_is_header, second.body))

    found = []
    for key, a in left.items():
        if _is_informational(a):
            continue
        b = right.get(key)
        if b is None:
            if not _is_union(a):
                found.append(f"{_label(a)} in {left_name} is missing from {right_name}")
            continue
        where = _difference(a, b)
        if where is None:
            continue
        if isinstance(a, Group):
            found.append(f"{_title(a)} differs between {left_name} and {right_name}: {where}")
        else:
            found.append(f"{_title(a)} differs: {_value(a)} in {left_name} against {_value(b)} in {right_name}")
    found.extend(f"{_label(b)} in {right_name} is missing from {left_name}"
                 for key, b in right.items() if key not in left and not _is_informational(b) and not _is_union(b))
    return found


def _is_informational(statement) -> bool:
    return isinstance(statement, Attribute) and statement.name in INFORMATIONAL


def _is_union(statement) -> bool:
    return isinstance(statement, Complex) and statement.name in UNION_COMPLEX


def _merge_unions(first: Group, second: Group) -> list[Complex]:
    """voltage_map lines of the second library whose name the first lacks."""
    known = {_header_key(s) for s in first.body if _is_union(s)}
    return [s for s in second.body if _is_union(s) and _header_key(s) not in known]


def _compare_headers(first: Group, second: Group):
    found = _header_differences(first, second)
    if len(found) == 1:
        raise EditError(found[0])
    if found:
        raise EditError(f"{found[0]} (and {len(found) - 1} more header differences)")


def _merge_defines(first: Group, second: Group) -> list[Complex]:
    """Defines of the second library that the first lacks, in their order."""
    known = {_define_key(s): s for s in first.body if _is_define(s)}
    extra = []
    for define in filter(_is_define, second.body):
        key = _define_key(define)
        mine = known.get(key)
        if mine is None:
            known[key] = define
            extra.append(define)
            continue
        if [unquote(value) for value in mine.values] != [unquote(value) for value in define.values]:
            left_name, right_name = _sides(first, second)
            raise EditError(f"define ({', '.join(key)}) differs: {_value(mine)} in {left_name} "
                            f"against {_value(define)} in {right_name}")
    return extra


def _merge_definitions(first: Group, second: Group) -> list[Group]:
    """Definitions of the second library that the first lacks, in their order."""
    known = {_definition_key(s): s for s in first.body if _is_definition(s)}
    extra = []
    for definition in filter(_is_definition, second.body):
        mine = known.get(_definition_key(definition))
        if mine is None:
            extra.append(definition)
            continue
        found = _difference(mine, definition)
        if found is not None:
            left_name, right_name = _sides(first, second)
            raise EditError(f"{_label(definition)} differs between {left_name} and {right_name}: {found}")
    return extra


def merge(first: Group, second: Group, name: str) -> Group:
    """One library with the cells of both, under the given name."""
    _expect_library(first, "first")
    _expect_library(second, "second")
    _compare_headers(first, second)
    unions = _merge_unions(first, second)
    defines = _merge_defines(first, second)
    extra = _merge_definitions(first, second)

    # duplicate cells
    left = {_name(cell) for cell in first.body if _is_cell(cell)}
    both = [_name(cell) for cell in second.body if _is_cell(cell) and _name(cell) in left]
    if both:
        raise EditError(f"cell {', '.join(both)} is in both {' and '.join(_sides(first, second))}")

    # voltage maps after the last voltage map
    body = copy.deepcopy(first.body)
    places = [i for i, s in enumerate(body) if _is_union(s)]
    at = places[-1] + 1 if places else next((i for i, s in enumerate(body) if not _is_header(s)), len(body))
    body[at:at] = copy.deepcopy(unions)

    # defines after the last define
    places = [i for i, s in enumerate(body) if _is_define(s)]
    at = places[-1] + 1 if places else 0
    body[at:at] = copy.deepcopy(defines)

    # definitions after the last definition, cells after the last cell
    definitions = [i for i, s in enumerate(body) if _is_definition(s)]
    cells = [i for i, s in enumerate(body) if _is_cell(s)]
    at = definitions[-1] + 1 if definitions else cells[0] if cells else len(body)
    body[at:at] = copy.deepcopy(extra)

    cells = [i for i, s in enumerate(body) if _is_cell(s)]
    at = cells[-1] + 1 if cells else len(body)
    body[at:at] = copy.deepcopy([s for s in second.body if _is_cell(s)])
    return Group("library", [quoted(unquote(name))], body)


# subset
def subset(library: Group, cells: list[str]) -> Group:
    """The library header with only the named cells, in the library's order.

    Templates that no kept table names and bus types that no kept bus names are
    left out, so a subset of a merged library carries only what it uses.
    """
    _expect_library(library)
    if not cells:
        raise EditError(f"no cells named for a subset of {_name(library)}")
    present = {_name(s) for s in library.body if _is_cell(s)}
    unknown = [cell for cell in cells if unquote(cell) not in present]
    if unknown:
        raise EditError(f"cell {', '.join(unknown)} is not in {_name(library)}")

    wanted = {unquote(cell) for cell in cells}
    kept = [s for s in library.body if not _is_cell(s) or _name(s) in wanted]
    used = _used_definitions([s for s in kept if not _is_definition(s)])
    body = [copy.deepcopy(s) for s in kept if not _is_definition(s) or _definition_use(s) in used]
    return Group(library.kind, list(library.args), body)


def _definition_use(group: Group) -> tuple[str, str]:
    return ("type" if group.kind == "type" else "template"), _name(group)


def _used_definitions(statements) -> set[tuple[str, str]]:
    """Templates that table groups name and bus types that buses name."""
    used = set()

    def walk(group: Group):
        for statement in group.body:
            if isinstance(statement, Group):
                if statement.args and statement.complexes("values"):
                    used.add(("template", unquote(statement.args[0])))
                walk(statement)
            elif group.kind == "bus" and isinstance(statement, Attribute) and statement.name == "bus_type":
                used.add(("type", unquote(statement.value)))

    walk(Group("library", [], [s for s in statements if isinstance(s, Group)]))
    return used


# scale
def _float(text: str, where: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise EditError(f"{where}: {text!r} is not a number") from None


def _digits(text: str) -> int:
    """Significant digits of a number as written, trailing zeros counted, at least DIGITS."""
    match = SIGNIFICAND.match(text.strip())
    if not match:
        return DIGITS
    significand = (match.group(1) + match.group(2)).lstrip("0")
    return min(max(len(significand), DIGITS), 17)


def _scaled(text: str, factor: float, where: str) -> str:
    return number(_float(text, where) * factor, _digits(text))


def _scale_table(table: Complex, factor: float, where: str):
    rows = []
    for row in table.values:
        items = [item.strip(" \t\r\n\\") for item in unquote(row).split(",")]
        rows.append(quoted(", ".join(_scaled(item, factor, where) for item in items)))
    table.values = rows


def _scale_attribute(attribute: Attribute, factor: float, where: str):
    text = _scaled(unquote(attribute.value), factor, f"{where}/{attribute.name}")
    attribute.value = quoted(text) if attribute.value.startswith('"') else text


def _scale_group(group: Group, kind: str, factor: float, where: str, found: dict):
    if group.kind == kind:
        found["groups"] += 1
        tables = group.complexes("values")
        for table in tables:
            _scale_table(table, factor, f"{where}/values")
        if not tables:
            for statement in group.body:
                if isinstance(statement, Attribute) and statement.name == "value":
                    _scale_attribute(statement, factor, where)
                    found["scaled"] += 1
        found["scaled"] += len(tables)

    for statement in group.body:
        if isinstance(statement, Attribute) and statement.name == kind:
            _scale_attribute(statement, factor, where)
            found["scaled"] += 1
        elif isinstance(statement, Group):
            _scale_group(statement, kind, factor, f"{where}/{_step(statement)}", found)


def scale(library: Group, kind: str, factor: float) -> Group:
    """Multiply every table or simple value of one kind by a factor.

    A group kind (rise_power, fall_power, cell_rise, rise_transition...) scales
    every number in the `values` of each such group; a group without `values`
    has its `value` attribute scaled instead, as leakage_power holds it. An
    attribute name (cell_leakage_power, value, max_capacitance...) scales every
    simple attribute of that name. Indices, templates and other kinds are left
    as they are. Each number keeps as many significant digits as it was written
    with, and at least DIGITS.
    """
    _expect_library(library)
    if not math.isfinite(factor):
        raise EditError(f"scale factor {factor} for {kind} is not a finite number")
    # refuse a factor that would erase or flip the sign of every figure
    if factor <= 0:
        raise EditError(f"scale factor {number(factor)} for {kind} is refused: the factor must be above zero")
    scaled = copy.deepcopy(library)
    found = {"groups": 0, "scaled": 0}
    _scale_group(scaled, kind, factor, _step(scaled), found)
    if found["scaled"]:
        return scaled
    if found["groups"]:
        raise EditError(f"{kind} groups in {_name(library)} hold no values table and no value attribute")
    raise EditError(f"no table or simple attribute of kind {kind} in {_name(library)}")


# edit
def _parse_path(path: str) -> tuple[list[tuple[str, list[str] | None, str]], str]:
    steps = [step.strip() for step in path.strip().strip("/").split("/")]
    if not steps or not all(steps):
        raise EditError(f"path {path!r} has an empty step")
    *groups, name = steps
    if not ATTRIBUTE_STEP.match(name):
        raise EditError(f"path {path!r} ends in {name!r}, not an attribute name")

    parsed = []
    for step in groups:
        match = GROUP_STEP.match(step)
        if not match:
            raise EditError(f"path {path!r}: {step!r} is not kind(name)")
        kind, inside = match.groups()
        args = None if inside is None else [unquote(arg.strip()) for arg in inside.split(",") if arg.strip()]
        parsed.append((kind, args, step))
    return parsed, name


def _find(group: Group, kind: str, args: list[str] | None, step: str, where: str) -> Group:
    matches = [child for child in group.groups(kind)
               if args is None or [unquote(arg) for arg in child.args] == args]
    if not matches:
        raise EditError(f"no {step} in {where}")
    if len(matches) > 1:
        hint = f"; name one with {kind}(NAME)" if args is None and all(m.args for m in matches) else ""
        raise EditError(f"{len(matches)} groups match {step} in {where}{hint}")
    return matches[0]


def edit(library: Group, path: str, value: str, new: bool = False) -> Group:
    """Set one simple attribute at a path such as cell(NAME)/pin(PAD)/max_capacitance.

    The attribute is added at the end of its group when the group lacks it, if
    Liberty or a define of the library knows it for that group kind; new=True
    adds any name.
    """
    _expect_library(library)
    if not value.strip() or "\n" in value:
        raise EditError(f"{path}: value {value!r} is empty or spans lines")
    steps, name = _parse_path(path)

    edited = copy.deepcopy(library)
    target, where = edited, _step(edited)
    for kind, args, step in steps:
        target = _find(target, kind, args, step, where)
        where = f"{where}/{step}"

    for statement in target.body:
        if isinstance(statement, Group) and statement.kind == name:
            raise EditError(f"{name} in {where} is a group, not a simple attribute")
        if isinstance(statement, Complex) and statement.name == name:
            raise EditError(f"{name} in {where} is a complex attribute, not a simple one")

    # refuse a name Liberty does not know, unless asked for
    present = target.attribute(name) is not None
    known = known_attributes(target.kind, edited)
    if not (new or present or known is None or name in known):
        close = nearest(name, known)
        hint = f"; nearest known: {', '.join(close)}" if close else "; no known name is near it"
        raise EditError(f"{name} is not a Liberty attribute of {target.kind} groups, in {where}{hint}")

    # refuse a value that does not fit the attribute's type
    fault = type_fault(name, value)
    if fault:
        raise EditError(f"{name} = {value.strip()} is refused: {name} takes {fault}, in {where}")

    target.set(name, value.strip())
    return edited


def split_setting(text: str) -> tuple[str, str]:
    """PATH=VALUE as given on the command line."""
    path, equals, value = text.partition("=")
    if not equals or not path.strip():
        raise EditError(f"setting {text!r} is not PATH=VALUE")
    return path.strip(), value.strip()


# files
def leading_comments(text: str) -> list[str]:
    """Comments ahead of the library group, each as written."""
    comments, at = [], 0
    while match := LEADING_COMMENT.match(text, at):
        comments.append(match.group(1))
        at = match.end()
    return comments


@contextmanager
def _naming(source):
    """Put the file's name in front of an edit error."""
    try:
        yield
    except EditError as error:
        raise EditError(f"{source}: {error}") from None


def merge_files(sources: list, output, name: str | None = None) -> Path:
    """Merge one or more library files in order; a single file is only renamed.

    The written file starts with a line naming the sources, then each distinct
    leading comment of the sources, so sample and left-out notes survive.
    """
    from ampel.liberty.reader import parse_text
    output = Path(output)
    name = name or output.stem
    merged, notes = None, []
    for source in sources:
        text = Path(source).read_text(encoding="utf-8")
        library = parse_text(text, str(source))
        notes += [comment for comment in leading_comments(text) if comment not in notes]
        with _naming(source):
            merged = library if merged is None else merge(merged, library, name)
    merged.args = [quoted(name)]

    # write the whole text at once
    first_line = f"/* Merged by ampel from {', '.join(Path(s).name for s in sources)} */"
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join([first_line, *notes, format_group(merged)]))
    return output


def _read_with_notes(source) -> tuple[Group, list[str]]:
    """The library and the comments ahead of it, such as a sample's notes."""
    from ampel.liberty.reader import parse_text
    text = Path(source).read_text(encoding="utf-8")
    return parse_text(text, str(source)), leading_comments(text)


def _write(library: Group, output, first_line: str, notes: list[str]) -> Path:
    if "*/" in first_line:
        raise EditError(f"comment line {first_line!r} would end the comment early")
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join([f"/* {first_line} */", *notes, format_group(library)]))
    return output


def subset_file(source, output, cells: list[str]) -> Path:
    with _naming(source):
        library, notes = _read_with_notes(source)
        library = subset(library, cells)
    return _write(library, output, f"Cells {', '.join(cells)} of {Path(source).name}, taken by ampel", notes)


def scale_file(source, output, kind: str, factor: float) -> Path:
    with _naming(source):
        library, notes = _read_with_notes(source)
        library = scale(library, kind, factor)
    return _write(library, output, f"{Path(source).name} with {kind} scaled by {number(factor)} by ampel", notes)


def edit_file(source, output, path: str, value: str, new: bool = False) -> Path:
    with _naming(source):
        library, notes = _read_with_notes(source)
        library = edit(library, path, value, new=new)
    return _write(library, output, f"{Path(source).name} with {path} set to {value} by ampel", notes)
