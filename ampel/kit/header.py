"""Kit Liberty header"""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path
from typing import Iterable, Iterator, NamedTuple

from ampel.kit.corners import DEFAULT_KIT, fd_io_liberty
from ampel.liberty.tree import Attribute, Complex, Group, unquote

GPIO_CELL = "sky130_fd_io__top_gpiov2"

THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)
UNITS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit")
NOMINALS = {"nom_process": "process", "nom_temperature": "temperature", "nom_voltage": "voltage"}

KEPT_ATTRIBUTES = {"delay_model", *UNITS, *THRESHOLDS, "slew_derate_from_library", *NOMINALS, "default_operating_conditions"}
KEPT_COMPLEXES = {"capacitive_load_unit", "voltage_map"}
KEPT_GROUPS = {"operating_conditions"}

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
PUNCTUATION = set("(){}:;,")


class HeaderError(ValueError):
    pass


@dataclass
class Header:
    statements: list
    thresholds: dict[str, float]
    slew_derate: float
    time_unit_s: float
    capacitance_unit_f: float
    voltage_unit_v: float
    current_unit_a: float
    leakage_power_unit_w: float
    voltages: dict[str, float]
    temperature: float
    nominal: dict[str, float]


class Token(NamedTuple):
    kind: str
    text: str
    line: int


# Tokenizer

def _tokens(lines: Iterable[str], source: Path) -> Iterator[Token]:
    comment_line = 0
    string_line = 0
    string_parts: list[str] = []
    line_number = 0
    for line_number, line in enumerate(lines, start=1):
        line = line.rstrip()
        i = 0
        while i < len(line):
            # skip the rest of a comment
            if comment_line:
                end = line.find("*/", i)
                if end < 0:
                    break
                comment_line = 0
                i = end + 2
                continue

            # finish a quoted string
            if string_line:
                j = i
                while j < len(line) and line[j] != '"':
                    j += 2 if line[j] == "\\" else 1
                if j < len(line):
                    string_parts.append(line[i : j + 1])
                    yield Token("string", "".join(string_parts), string_line)
                    string_line, string_parts = 0, []
                    i = j + 1
                    continue
                if not line.endswith("\\"):
                    raise HeaderError(f"{source}: line {string_line}: unterminated string")
                string_parts.append(line[i:-1])
                break

            char = line[i]
            if char.isspace():
                i += 1
            elif line.startswith("/*", i):
                comment_line = line_number
                i += 2
            elif char == "\\" and not line[i + 1 :].strip():
                break
            elif char == '"':
                string_line = line_number
                string_parts = ['"']
                i += 1
            elif char in PUNCTUATION:
                yield Token("punct", char, line_number)
                i += 1
            else:
                j = i
                while j < len(line) and not line[j].isspace() and line[j] not in PUNCTUATION and line[j] != '"' and not line.startswith("/*", j):
                    j += 1
                yield Token("word", line[i:j], line_number)
                i = j

        # check a string that ran to the end of the line
        if string_line and not line.endswith("\\"):
            raise HeaderError(f"{source}: line {string_line}: unterminated string")

    if comment_line:
        raise HeaderError(f"{source}: line {comment_line}: unterminated comment")
    if string_line:
        raise HeaderError(f"{source}: line {string_line}: unterminated string")
    yield Token("end", "", line_number)


# Parser

class _Stream:
    def __init__(self, tokens: Iterator[Token], source: Path):
        self.tokens = tokens
        self.source = source
        self.ahead: list[Token] = []
        self.at_cell = False

    def peek(self, offset: int = 0) -> Token:
        while len(self.ahead) <= offset:
            token = next(self.tokens, None)
            if token is None:
                token = self.ahead[-1]
            self.ahead.append(token)
        return self.ahead[offset]

    def take(self) -> Token:
        token = self.peek()
        if token.kind != "end":
            self.ahead.pop(0)
        return token

    def error(self, line: int, message: str) -> HeaderError:
        return HeaderError(f"{self.source}: line {line}: {message}")


def _is(token: Token, text: str) -> bool:
    return token.kind == "punct" and token.text == text


def _arguments(stream: _Stream, name: Token) -> list[str]:
    values = []
    while True:
        token = stream.take()
        if _is(token, ")"):
            return values
        if token.kind == "end":
            raise stream.error(name.line, f"'(' after {name.text} is not closed")
        if token.kind == "punct" and token.text != ",":
            raise stream.error(token.line, f"unexpected '{token.text}' in the arguments of {name.text}")
        if token.kind != "punct":
            values.append(token.text)


def _statement(stream: _Stream):
    name = stream.take()
    if name.kind != "word":
        raise stream.error(name.line, f"expected an attribute or group name, found '{name.text}'")

    # read a simple attribute
    opener = stream.take()
    if _is(opener, ":"):
        value = stream.take()
        if value.kind not in ("word", "string"):
            raise stream.error(value.line, f"missing value for {name.text}")
        if not _is(stream.peek(), ";"):
            raise stream.error(value.line, f"expected ';' after {name.text} : {value.text}")
        stream.take()
        return Attribute(name.text, value.text)

    # read a complex attribute or a group
    if _is(opener, "("):
        values = _arguments(stream, name)
        closer = stream.peek()
        if _is(closer, "{"):
            stream.take()
            return Group(name.text, values, _body(stream, name))
        if _is(closer, ";"):
            stream.take()
            return Complex(name.text, values)
        raise stream.error(closer.line, f"expected ';' after {name.text} ({', '.join(values)})")

    raise stream.error(opener.line, f"expected ':' or '(' after {name.text}")


def _body(stream: _Stream, opener: Token, stop_at_cell: bool = False) -> list:
    body = []
    while True:
        token = stream.peek()
        if token.kind == "end":
            raise stream.error(opener.line, f"group {opener.text} opened here is not closed")
        if _is(token, "}"):
            stream.take()
            return body
        if _is(token, ";"):
            stream.take()
            continue
        if stop_at_cell and token.kind == "word" and token.text == "cell" and _is(stream.peek(1), "("):
            stream.at_cell = True
            return body
        body.append(_statement(stream))


def _library_body(path: Path) -> list:
    with path.open(encoding="utf-8", errors="replace") as lines:
        stream = _Stream(_tokens(lines, path), path)

        # open the library group
        first = stream.take()
        if first.kind == "end":
            raise HeaderError(f"{path}: file is empty or holds only comments")
        if first.text != "library" or not _is(stream.take(), "("):
            raise stream.error(first.line, f"expected the library group, found '{first.text}'")
        _arguments(stream, first)
        if not _is(stream.take(), "{"):
            raise stream.error(first.line, "expected '{' after library (...)")

        # read up to the first cell
        body = _body(stream, first, stop_at_cell=True)
        if stream.at_cell:
            return body

        # check nothing follows the library group
        trailing = stream.peek()
        if trailing.kind != "end":
            raise stream.error(trailing.line, f"'{trailing.text}' after the end of the library group, check for an extra '}}'")
        return body


# Values

def _float(path: Path, name: str, text: str) -> float:
    try:
        return float(unquote(text))
    except ValueError:
        raise HeaderError(f"{path}: {name} is not a number: {text}") from None


def _unit(path: Path, name: str, text: str, base: str) -> float:
    match = re.fullmatch(rf"\s*([0-9.eE+-]+)\s*([fpnumk]?){base}\s*", unquote(text), re.IGNORECASE if base == "f" else 0)
    if not match:
        raise HeaderError(f"{path}: {name} is not a unit of {base}: {text}")
    prefix = match.group(2).lower() if base == "f" else match.group(2)
    if prefix not in PREFIXES:
        raise HeaderError(f"{path}: {name} has an unknown prefix: {text}")
    return _float(path, name, match.group(1)) * PREFIXES[prefix]


def read_header(path: Path) -> Header:
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"Liberty file not found: {path}")
    body = _library_body(path)

    # keep the header statements in file order
    statements = [
        statement
        for statement in body
        if (isinstance(statement, Attribute) and statement.name in KEPT_ATTRIBUTES)
        or (isinstance(statement, Complex) and statement.name in KEPT_COMPLEXES)
        or (isinstance(statement, Group) and statement.kind in KEPT_GROUPS)
    ]
    attributes = {s.name: s.value for s in statements if isinstance(s, Attribute)}
    conditions = [s for s in statements if isinstance(s, Group)]

    # require thresholds, derate and units
    required = [*THRESHOLDS, "slew_derate_from_library", *UNITS]
    for name in required:
        if name not in attributes:
            raise HeaderError(f"{path}: missing {name}")
    capacitive = [s for s in statements if isinstance(s, Complex) and s.name == "capacitive_load_unit"]
    if not capacitive:
        raise HeaderError(f"{path}: missing capacitive_load_unit")
    voltage_maps = [s for s in statements if isinstance(s, Complex) and s.name == "voltage_map"]
    if not voltage_maps:
        raise HeaderError(f"{path}: missing voltage_map")
    if not conditions:
        raise HeaderError(f"{path}: missing operating_conditions")

    # pick the operating conditions in force
    default = attributes.get("default_operating_conditions")
    chosen = conditions[0]
    if default is not None:
        named = [g for g in conditions if g.args and unquote(g.args[0]) == unquote(default)]
        if not named:
            raise HeaderError(f"{path}: default_operating_conditions names no operating_conditions group: {default}")
        chosen = named[0]
    temperature = chosen.attribute("temperature")
    if temperature is None:
        raise HeaderError(f"{path}: missing temperature in operating_conditions")

    # Name the operating conditions when the kit file does not. The gpiov2 kit
    # files carry no default_operating_conditions before the first cell.
    if default is None:
        if not chosen.args:
            raise HeaderError(f"{path}: operating_conditions has no name")
        statements.insert(statements.index(chosen) + 1, Attribute("default_operating_conditions", chosen.args[0]))

    # read the capacitance unit
    values = capacitive[-1].values
    if len(values) != 2:
        raise HeaderError(f"{path}: capacitive_load_unit needs a number and a unit: ({', '.join(values)})")
    capacitance = _float(path, "capacitive_load_unit", values[0]) * _unit(path, "capacitive_load_unit", "1" + unquote(values[1]), "f")

    # read the supply voltages
    voltages = {}
    for voltage_map in voltage_maps:
        if len(voltage_map.values) != 2:
            raise HeaderError(f"{path}: voltage_map needs a name and a voltage: ({', '.join(voltage_map.values)})")
        voltages[unquote(voltage_map.values[0])] = _float(path, "voltage_map", voltage_map.values[1])

    return Header(
        statements=statements,
        thresholds={name: _float(path, name, attributes[name]) for name in THRESHOLDS},
        slew_derate=_float(path, "slew_derate_from_library", attributes["slew_derate_from_library"]),
        time_unit_s=_unit(path, "time_unit", attributes["time_unit"], "s"),
        capacitance_unit_f=capacitance,
        voltage_unit_v=_unit(path, "voltage_unit", attributes["voltage_unit"], "V"),
        current_unit_a=_unit(path, "current_unit", attributes["current_unit"], "A"),
        leakage_power_unit_w=_unit(path, "leakage_power_unit", attributes["leakage_power_unit"], "W"),
        voltages=voltages,
        temperature=_float(path, "operating_conditions temperature", temperature),
        nominal={key: _float(path, name, attributes[name]) for name, key in NOMINALS.items() if name in attributes},
    )


def kit_header(corner_name: str, kit: str = DEFAULT_KIT) -> Header:
    return read_header(fd_io_liberty(GPIO_CELL, corner_name, kit))
