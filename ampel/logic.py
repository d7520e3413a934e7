"""Boolean expressions of pin levels"""

from __future__ import annotations

import re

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
    """Evaluate ! & | ^ and parentheses over pin levels; '*' and '+' are & and |."""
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
            value &= primary()
        return value

    def exclusive():
        value = both()
        while peek() == "^":
            take()
            value ^= both()
        return value

    def either():
        value = exclusive()
        while peek() in ("|", "+"):
            take()
            value |= exclusive()
        return value

    result = either()
    if position != len(tokens):
        raise ExpressionError(f"'{text}': unexpected {tokens[position]!r}")
    return result
