"""Liberty tree"""

from __future__ import annotations

from dataclasses import dataclass, field


@dataclass
class Attribute:
    """Simple attribute `name : value ;`, the value kept as written."""

    name: str
    value: str


@dataclass
class Complex:
    """Complex attribute `name (v1, v2, ...) ;`, each value kept as written."""

    name: str
    values: list[str]


@dataclass
class Group:
    """Group `kind (args) { statements }`, statements in their order."""

    kind: str
    args: list[str] = field(default_factory=list)
    body: list = field(default_factory=list)

    def add(self, statement):
        self.body.append(statement)
        return statement

    def set(self, name: str, value: str) -> Attribute:
        for statement in self.body:
            if isinstance(statement, Attribute) and statement.name == name:
                statement.value = value
                return statement
        return self.add(Attribute(name, value))

    def attribute(self, name: str) -> str | None:
        for statement in self.body:
            if isinstance(statement, Attribute) and statement.name == name:
                return statement.value
        return None

    def groups(self, kind: str | None = None) -> list[Group]:
        return [s for s in self.body if isinstance(s, Group) and (kind is None or s.kind == kind)]

    def group(self, kind: str, name: str | None = None) -> Group | None:
        for child in self.groups(kind):
            if name is None or (child.args and unquote(child.args[0]) == name):
                return child
        return None

    def complexes(self, name: str) -> list[Complex]:
        return [s for s in self.body if isinstance(s, Complex) and s.name == name]


def quoted(text: str) -> str:
    return '"' + text.replace('"', '\\"') + '"'


def unquote(text: str) -> str:
    if len(text) >= 2 and text[0] == '"' and text[-1] == '"':
        return text[1:-1]
    return text


def number(value: float, digits: int = 7) -> str:
    """Format a float with the given significant digits, no trailing zeros."""
    if value != value or value in (float("inf"), float("-inf")):
        raise ValueError(f"{value} is not a number that Liberty can hold")
    if value == 0:
        return "0"
    text = f"{value:.{digits}g}"
    if "e" in text:
        mantissa, exponent = text.split("e")
        return f"{mantissa}e{int(exponent)}"
    return text


def values_row(values) -> str:
    return quoted(", ".join(number(float(v)) for v in values))


def _same_value(a: str, b: str) -> bool:
    """Values as written are equal, or equal as numbers."""
    if a == b:
        return True
    try:
        return float(unquote(a)) == float(unquote(b))
    except ValueError:
        return False


def _same_values(a: str, b: str) -> bool:
    """Quoted number lists such as "1, 2.0" compare item by item as floats."""
    if _same_value(a, b):
        return True
    left, right = unquote(a).replace("\\", " ").split(","), unquote(b).replace("\\", " ").split(",")
    return len(left) == len(right) and all(_same_value(x.strip(), y.strip()) for x, y in zip(left, right))


def difference(a, b, path: str = "") -> str | None:
    """First difference between two trees, in order, or None when they are equal."""
    if type(a) is not type(b):
        return f"{path}: {type(a).__name__} against {type(b).__name__}"
    if isinstance(a, Attribute):
        if a.name != b.name or not _same_value(a.value, b.value):
            return f"{path}: {a.name} : {a.value} against {b.name} : {b.value}"
        return None
    if isinstance(a, Complex):
        if a.name != b.name or len(a.values) != len(b.values) or not all(
                _same_values(x, y) for x, y in zip(a.values, b.values)):
            return f"{path}: {a.name} ({', '.join(a.values)[:60]}) against {b.name} ({', '.join(b.values)[:60]})"
        return None
    here = f"{path}/{a.kind}({', '.join(a.args)})"
    if a.kind != b.kind or len(a.args) != len(b.args) or not all(_same_value(x, y) for x, y in zip(a.args, b.args)):
        return f"{here}: group {b.kind}({', '.join(b.args)})"
    if len(a.body) != len(b.body):
        return f"{here}: {len(a.body)} statements against {len(b.body)}"
    for left, right in zip(a.body, b.body):
        found = difference(left, right, here)
        if found:
            return found
    return None
