"""Liberty writer"""

from __future__ import annotations

from pathlib import Path

from ampel.liberty.tree import Attribute, Complex, Group

INDENT = "  "


def _lines(group: Group, depth: int):
    pad = INDENT * depth
    yield f"{pad}{group.kind} ({', '.join(group.args)}) {{"
    for statement in group.body:
        if isinstance(statement, Group):
            yield from _lines(statement, depth + 1)
        elif isinstance(statement, Attribute):
            yield f"{pad}{INDENT}{statement.name} : {statement.value};"
        elif isinstance(statement, Complex):
            inner = pad + INDENT * 2
            if len(statement.values) > 1 and statement.name == "values":
                joined = (", \\\n" + inner).join(statement.values)
                yield f"{pad}{INDENT}{statement.name} ({joined});"
            else:
                yield f"{pad}{INDENT}{statement.name} ({', '.join(statement.values)});"
        else:
            raise TypeError(f"not a Liberty statement: {statement!r}")
    yield f"{pad}}}"


def format_group(group: Group) -> str:
    return "\n".join(_lines(group, 0)) + "\n"


def write_library(library: Group, path: Path, first_line: str | list[str] | None = None) -> Path:
    """Write the library, each line of first_line as a comment line ahead of it."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = format_group(library)
    lines = [first_line] if isinstance(first_line, str) else list(first_line or [])
    for line in reversed(lines):
        if "*/" in line:
            raise ValueError(f"comment line {line!r} would end the comment early")
        text = f"/* {line} */\n" + text
    path.write_text(text)
    return path
