"""Group lookup in written Liberty text"""

from __future__ import annotations

import re

from ampel.checks import CheckError


def _body(text: str, open_at: int, context: str) -> str:
    depth = 0
    for index in range(open_at, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[open_at + 1:index]
    raise CheckError(f"{context}: unbalanced braces")


def groups(text: str, kind: str) -> list[tuple[str, str]]:
    """(argument, body) of every group of one kind directly or deeper inside text."""
    found = []
    for match in re.finditer(rf"\b{kind}\s*\(([^)]*)\)\s*\{{", text):
        found.append((match.group(1).strip().strip('"'), _body(text, match.end() - 1, kind)))
    return found


def top_level(body: str) -> str:
    """Body with nested groups removed, to read a group's own attributes."""
    out, depth = [], 0
    for char in body:
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        elif depth == 0:
            out.append(char)
    return "".join(out)


def attribute(body: str, name: str) -> str | None:
    found = re.search(rf"\b{name}\s*:\s*([^;]+);", top_level(body))
    return found.group(1).strip().strip('"') if found else None


def values(body: str) -> list[list[float]]:
    found = re.search(r"\bvalues\s*\((.*?)\)\s*;", body, re.S)
    if not found:
        raise CheckError("table has no values")
    rows = re.findall(r'"([^"]*)"', found.group(1))
    if not rows:
        raise CheckError("table values are not quoted rows")
    try:
        return [[float(item) for item in row.split(",")] for row in rows]
    except ValueError as error:
        raise CheckError(f"garbled table values: {error}") from None


def cell_body(text: str, cell: str) -> str:
    for name, body in groups(text, "cell"):
        if name == cell:
            return body
    raise CheckError(f"library has no cell {cell}")


def pin_body(cell: str, pin: str) -> str:
    for name, body in groups(cell, "pin"):
        if name == pin:
            return body
    raise CheckError(f"cell has no pin {pin}")
