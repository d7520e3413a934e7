"""Liberty edits"""

from __future__ import annotations

import copy
import math
import re
from pathlib import Path

from ampel.liberty.tree import Attribute, Complex, Group, difference, number, quoted, unquote, values_row
from ampel.liberty.writer import write_library

GROUP_STEP = re.compile(r"^([A-Za-z_][A-Za-z0-9_.]*)\s*(?:\((.*)\))?$")
ATTRIBUTE_STEP = re.compile(r"^[A-Za-z_][A-Za-z0-9_.]*$")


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


# merge
def _sides(first: Group, second: Group) -> tuple[str, str]:
    if _name(first) == _name(second):
        return f"the first {_name(first)}", f"the second {_name(second)}"
    return _name(first), _name(second)


def _compare_headers(first: Group, second: Group):
    left_name, right_name = _sides(first, second)
    left = [s for s in first.body if not _is_cell(s) and not _is_definition(s)]
    right = [s for s in second.body if not _is_cell(s) and not _is_definition(s)]

    for index in range(max(len(left), len(right))):
        if index >= len(right):
            raise EditError(f"{_label(left[index])} in {left_name} is missing from {right_name}")
        if index >= len(left):
            raise EditError(f"{_label(right[index])} in {right_name} is missing from {left_name}")
        a, b = left[index], right[index]
        found = difference(a, b)
        if found is None:
            continue
        if isinstance(a, Group) and isinstance(b, Group) and _title(a) == _title(b):
            raise EditError(f"{_title(a)} differs between {left_name} and {right_name}: {found}")
        if type(a) is type(b) and _title(a) == _title(b):
            raise EditError(f"{_title(a)} differs: {_value(a)} in {left_name} against {_value(b)} in {right_name}")
        raise EditError(f"library statements out of step: {_label(a)} in {left_name} "
                        f"against {_label(b)} in {right_name}")


def _merge_definitions(first: Group, second: Group) -> list[Group]:
    """Definitions of the second library that the first lacks, in their order."""
    known = {_definition_key(s): s for s in first.body if _is_definition(s)}
    extra = []
    for definition in filter(_is_definition, second.body):
        mine = known.get(_definition_key(definition))
        if mine is None:
            extra.append(definition)
            continue
        found = difference(mine, definition)
        if found is not None:
            left_name, right_name = _sides(first, second)
            raise EditError(f"{_label(definition)} differs between {left_name} and {right_name}: {found}")
    return extra


def merge(first: Group, second: Group, name: str) -> Group:
    """One library with the cells of both, under the given name."""
    _expect_library(first, "first")
    _expect_library(second, "second")
    _compare_headers(first, second)
    extra = _merge_definitions(first, second)

    # duplicate cells
    left = {_name(cell) for cell in first.body if _is_cell(cell)}
    both = [_name(cell) for cell in second.body if _is_cell(cell) and _name(cell) in left]
    if both:
        raise EditError(f"cell {', '.join(both)} is in both {' and '.join(_sides(first, second))}")

    # definitions after the last definition, cells after the last cell
    body = copy.deepcopy(first.body)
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
    """The library header with only the named cells, in the library's order."""
    _expect_library(library)
    if not cells:
        raise EditError(f"no cells named for a subset of {_name(library)}")
    present = {_name(s) for s in library.body if _is_cell(s)}
    unknown = [cell for cell in cells if unquote(cell) not in present]
    if unknown:
        raise EditError(f"cell {', '.join(unknown)} is not in {_name(library)}")

    wanted = {unquote(cell) for cell in cells}
    body = [copy.deepcopy(s) for s in library.body if not _is_cell(s) or _name(s) in wanted]
    return Group(library.kind, list(library.args), body)


# scale
def _float(text: str, where: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise EditError(f"{where}: {text!r} is not a number") from None


def _scale_table(table: Complex, factor: float, where: str):
    rows = []
    for row in table.values:
        items = [item.strip(" \t\r\n\\") for item in unquote(row).split(",")]
        rows.append(values_row(_float(item, where) * factor for item in items))
    table.values = rows


def _scale_attribute(attribute: Attribute, factor: float, where: str):
    text = number(_float(unquote(attribute.value), f"{where}/{attribute.name}") * factor)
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
    as they are.
    """
    _expect_library(library)
    if not math.isfinite(factor):
        raise EditError(f"scale factor {factor} is not a finite number")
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


def edit(library: Group, path: str, value: str) -> Group:
    """Set one simple attribute at a path such as cell(NAME)/pin(PAD)/max_capacitance.

    The attribute is added at the end of its group when the group lacks it.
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
    target.set(name, value.strip())
    return edited


def split_setting(text: str) -> tuple[str, str]:
    """PATH=VALUE as given on the command line."""
    path, equals, value = text.partition("=")
    if not equals or not path.strip():
        raise EditError(f"setting {text!r} is not PATH=VALUE")
    return path.strip(), value.strip()


# files
def _read(path) -> Group:
    from ampel.liberty.reader import read_library
    return read_library(path)


def merge_files(sources: list, output, name: str | None = None) -> Path:
    """Merge one or more library files in order; a single file is only renamed."""
    output = Path(output)
    name = name or output.stem
    merged = _read(sources[0])
    for source in sources[1:]:
        merged = merge(merged, _read(source), name)
    merged.args = [quoted(name)]
    return write_library(merged, output, f"Merged by ampel from {', '.join(Path(s).name for s in sources)}")


def subset_file(source, output, cells: list[str]) -> Path:
    library = subset(_read(source), cells)
    return write_library(library, output, f"Cells {', '.join(cells)} of {Path(source).name}, taken by ampel")


def scale_file(source, output, kind: str, factor: float) -> Path:
    library = scale(_read(source), kind, factor)
    return write_library(library, output, f"{Path(source).name} with {kind} scaled by {number(factor)} by ampel")


def edit_file(source, output, path: str, value: str) -> Path:
    library = edit(_read(source), path, value)
    return write_library(library, output, f"{Path(source).name} with {path} set to {value} by ampel")
