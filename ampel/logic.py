"""Boolean expressions of pin levels"""

from __future__ import annotations

import re
from functools import lru_cache

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*(?:\[\d+\])?)|(.))")


class ExpressionError(ValueError):
    pass


def _tokens(text: str) -> list[str]:
    tokens = []
    for name, symbol in TOKEN.findall(text):
        token = name or symbol
        if token.strip():
            tokens.append(token)
    return tokens


def evaluate(text: str, levels: dict[str, int]) -> int:
    """Evaluate ! & | ^ and parentheses over pin levels; '*' and '+' are & and |.

    Levels may be numpy arrays of 0 and 1, one entry per input combination.
    """
    tokens = _tokens(text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take(expected=None):
        nonlocal position
        token = peek()
        if token is None or (expected and token != expected):
            raise ExpressionError(f"'{text}': expected {expected or 'a term'} at token {position}")
        position += 1
        return token

    def primary():
        token = take()
        if token == "!":
            return 1 - primary()
        if token == "(":
            value = either()
            take(")")
            return value
        if token in ("0", "1"):
            return int(token)
        if token not in levels:
            raise ExpressionError(f"'{text}': {token} is not a pin with a level")
        return levels[token]

    def both():
        value = primary()
        while peek() in ("&", "*"):
            take()
            value = value & primary()
        return value

    def exclusive():
        value = both()
        while peek() == "^":
            take()
            value = value ^ both()
        return value

    def either():
        value = exclusive()
        while peek() in ("|", "+"):
            take()
            value = value | exclusive()
        return value

    result = either()
    if position != len(tokens):
        raise ExpressionError(f"'{text}': unexpected {tokens[position]!r}")
    return result


def input_space(names: list[str]) -> dict[str, "numpy.ndarray"]:
    """Level arrays of every combination of the inputs, the first input as the most significant bit.

    The arrays are shared between calls and read-only.
    """
    return dict(_space(tuple(names)))


# Keep the arrays of the last few input lists: 24 inputs take 400 MB, and
# building them afresh for each of gpio_ovtv2's 50 classes left the process at
# 11.4 GB, because the freed arrays were not handed back to the system.
@lru_cache(maxsize=2)
def _space(names: tuple[str, ...]) -> dict[str, "numpy.ndarray"]:
    import numpy

    count = len(names)
    index = numpy.arange(2 ** count, dtype=numpy.int64)
    space = {}
    for position, name in enumerate(names):
        levels = ((index >> (count - 1 - position)) & 1).astype(numpy.int8)
        levels.flags.writeable = False
        space[name] = levels
    return space


def combination(names: list[str], index: int) -> dict[str, int]:
    count = len(names)
    return {name: (index >> (count - 1 - position)) & 1 for position, name in enumerate(names)}


def sample_members(names: list[str], when: str, legal: str, count: int, seed: int,
                   exclude: list[dict[str, int]] = ()) -> list[dict[str, int]]:
    """A fixed-seed draw of legal combinations inside a class, without the excluded ones."""
    import numpy

    space = input_space(names)
    inside = numpy.broadcast_to(numpy.asarray(evaluate(f"({when}) & ({legal})", space), dtype=bool),
                                (2 ** len(names),))
    skip = {sum(levels[name] << (len(names) - 1 - position) for position, name in enumerate(names))
            for levels in exclude}
    candidates = numpy.flatnonzero(inside)
    candidates = candidates[~numpy.isin(candidates, numpy.array(sorted(skip), dtype=numpy.int64))]
    if not len(candidates):
        return []
    chosen = numpy.random.default_rng(seed).choice(candidates, size=min(count, len(candidates)), replace=False)
    return [combination(names, int(index)) for index in sorted(chosen)]
