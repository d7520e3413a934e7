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
