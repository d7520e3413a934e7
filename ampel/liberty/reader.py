"""Liberty reader"""

from __future__ import annotations

import re
from functools import cache
from pathlib import Path

from lark import Lark, Transformer
from lark.exceptions import UnexpectedCharacters, UnexpectedToken

from ampel.liberty.tree import Attribute, Complex, Group

GRAMMAR = Path(__file__).with_name("liberty.lark")

# terminals as messages name them
SYMBOLS = {
    "LPAR": "'('", "RPAR": "')'", "LBRACE": "'{'", "_CLOSING": "'}'",
    "SEMICOLON": "';'", "COLON": "':'", "COMMA": "','",
    "NAME": "a name", "STRING": "a quoted string", "LINE_END_STRING": "a quoted string",
    "WORDS": "a value", "ARGUMENT": "an argument", "GROUP_OPENING": "a name",
    "COMPLEX_STATEMENT": "a name", "ATTRIBUTE_STATEMENT": "a name", "$END": "end of file",
    "<END-OF-FILE>": "end of file",
}
END = {"$END", "<END-OF-FILE>"}

# blanks between a name and its bracket, line continuations included
BLANKS = " \t\f\r\n\\"

# braces outside strings and comments
BRACES = re.compile(r'"(?:[^"\\\n]|\\[\s\S])*"|/\*[\s\S]*?\*/|//[^\n]*|[{}]')


class LibertyError(ValueError):
    def __init__(self, source: str, line: int, column: int, message: str):
        super().__init__(f"{source}:{line}:{column}: {message}")
        self.source = source
        self.line = line
        self.column = column


class _Builder(Transformer):
    """Builds the tree while the LALR parser reduces, with no parse tree between."""

    def learn(self, parser: Lark):
        """Patterns that take apart the statements lexed whole, from the grammar's own terminals."""
        pattern = {name: parser.get_terminal(name).pattern.to_regexp() for name in
                   ("NAME", "STRING", "WORDS", "ARGUMENT", "BLANK")}
        self.items = re.compile(f"{pattern['STRING']}|{pattern['ARGUMENT']}").findall
        self.parts = re.compile(f"({pattern['NAME']})(?:{pattern['BLANK']})?:(?:{pattern['BLANK']})?"
                                f"({pattern['STRING']}|{pattern['WORDS']})").match

    def _head(self, children):
        first = children[0]
        if first.type == "NAME":
            return first.value, children[1], children[2:]
        text = first.value
        bracket = text.index("(")
        return text[:bracket].rstrip(BLANKS), self.items(text, bracket), children[1:]

    def start(self, children):
        return children[0], Group(*self._head(children))

    def group(self, children):
        return Group(*self._head(children))

    def complex(self, children):
        kind, values, _ = self._head(children)
        return Complex(kind, values)

    def attribute(self, children):
        first = children[0]
        if first.type == "NAME":
            return Attribute(first.value, children[1].value)
        return Attribute(*self.parts(first.value).groups())

    def arguments(self, children):
        return [token.value for token in children]


@cache
def _parser() -> Lark:
    builder = _Builder()
    parser = Lark(GRAMMAR.read_text(), parser="lalr", lexer="contextual", transformer=builder)
    builder.learn(parser)
    return parser


def _end(text: str) -> tuple[int, int]:
    line = text.count("\n") + 1
    return line, len(text) - text.rfind("\n")


def _describe(expected) -> str:
    names = sorted({SYMBOLS.get(name, name) for name in expected})
    return " or ".join(names)


def _open_brace(text: str) -> int | None:
    """Line of the innermost brace still open at the end of the text."""
    opened = []
    for match in BRACES.finditer(text):
        if match.group() == "{":
            opened.append(match.start())
        elif match.group() == "}" and opened:
            opened.pop()
    return text.count("\n", 0, opened[-1]) + 1 if opened else None


def _unexpected_characters(error: UnexpectedCharacters, text: str, source: str) -> LibertyError:
    here = text[error.pos_in_stream:error.pos_in_stream + 2]
    if here.startswith('"'):
        message = "unterminated string"
    elif here == "/*":
        message = "unterminated comment"
    else:
        message = f"unexpected character {here[:1]!r}, expected {_describe(error.allowed)}"
    return LibertyError(source, error.line, error.column, message)


def _unexpected_token(error: UnexpectedToken, text: str, source: str) -> LibertyError:
    token = error.token
    previous = next((t for t in reversed(error.token_history or []) if t is not None), None)

    # end of file
    if token.type == "$END":
        line, column = _end(text)
        if "_CLOSING" in error.expected:
            opened = _open_brace(text)
            where = f", '{{' of line {opened} is not closed" if opened else ""
            return LibertyError(source, line, column, f"end of file inside a group{where}")
        if "GROUP_OPENING" in error.expected:
            return LibertyError(source, line, column, "empty file, no library group")
        return LibertyError(source, line, column, f"end of file, expected {_describe(error.expected)}")

    # missing semicolon, placed after the statement that needs it
    if "SEMICOLON" in error.expected and previous is not None:
        return LibertyError(source, previous.end_line, previous.end_column,
                            f"missing ';' after {previous.value!r}")

    if error.expected <= END:
        message = "'}' closes no group" if token.type == "_CLOSING" else "text after the library group"
        return LibertyError(source, token.line, token.column, message)
    return LibertyError(source, token.line, token.column,
                        f"unexpected {token.value.strip()!r}, expected {_describe(error.expected)}")


def parse_text(text: str, source: str = "<text>") -> Group:
    if not text.strip():
        raise LibertyError(source, 1, 1, "empty file, no library group")
    try:
        name, library = _parser().parse(text)
    except UnexpectedCharacters as error:
        raise _unexpected_characters(error, text, source) from None
    except UnexpectedToken as error:
        raise _unexpected_token(error, text, source) from None
    if library.kind != "library":
        raise LibertyError(source, name.line, name.column, f"top group is {library.kind!r}, not 'library'")
    return library


def read_library(path) -> Group:
    path = Path(path)
    return parse_text(path.read_text(encoding="utf-8"), str(path))
