"""Written libraries against the pending list's miss rows"""

from __future__ import annotations

import glob
from fnmatch import fnmatchcase
from pathlib import Path

from ampel.checks import CheckError
from ampel.leftout import ITEM, KEY, LeftOutError, miss_rows
from ampel.liberty import access
from ampel.liberty.reader import read_library
from ampel.liberty.tree import Group, unquote

DEFAULT_GLOBS = ("build/lib/**/*.lib", "lib/*.lib")


def carried(library: Group, key: str) -> list[str]:
    """What the library writes of the item that a miss row's key names."""
    kind, item = KEY.match(key).groups()
    parts = ITEM[kind].match(item).groups()
    found = []
    if kind == "corner":
        name = unquote(library.args[0]) if library.args else ""
        return [f"library {name}"] if fnmatchcase(name, f"*{parts[0]}*") else []
    for cell_name, cell in access.cells(library).items():
        if not fnmatchcase(cell_name, parts[0]):
            continue
        if kind == "leakage":
            groups = access.leakage_powers(cell)
            if groups or cell.attribute("cell_leakage_power") is not None:
                found.append(f"{cell_name}: {len(groups)} leakage_power groups"
                             + (", cell_leakage_power" if cell.attribute("cell_leakage_power") is not None else ""))
            continue
        for pin_name, pin in access.pins(cell, library).items():
            if kind == "power" and parts[2] is None:
                if fnmatchcase(pin_name, parts[1]) and any(group.attribute("related_pin") is None
                                                           for group in access.internal_powers(pin)):
                    found.append(f"{cell_name}: internal_power of input {pin_name}")
                continue
            if not fnmatchcase(pin_name, parts[2]):
                continue
            groups = access.timings(pin) if kind == "arc" else []
            groups += access.internal_powers(pin)
            for group in groups:
                related = unquote(group.attribute("related_pin") or "")
                if related and any(fnmatchcase(name, parts[1]) for name in related.split()):
                    found.append(f"{cell_name}: {group.kind} of {pin_name} related to {related}")
    return found


def libraries(globs: list[str]) -> list[Path]:
    paths = sorted({Path(path) for pattern in globs for path in glob.glob(pattern, recursive=True)
                    if Path(path).is_file()})
    if not paths:
        raise CheckError(f"no written library matches {', '.join(globs)}")
    return paths


def check(pending: Path, paths: list[Path]) -> list[str]:
    if not pending.exists():
        raise CheckError(f"pending list {pending} does not exist")
    try:
        keys = [key for key, _ in miss_rows(pending.read_text())]
    except (LeftOutError, ValueError) as error:
        raise CheckError(f"{pending}: {error}") from None
    lines = []
    for path in paths:
        library = read_library(path)
        for key in keys:
            for item in carried(library, key):
                lines.append(f"FAIL {path} carries {item}, which the miss row {key} leaves out")
        lines.append(f"pass {path}: none of the {len(keys)} miss rows' items is written"
                     if not any(line.startswith(f"FAIL {path} ") for line in lines) else
                     f"FAIL {path}: carries items that miss rows leave out")
    return lines


def main(args) -> int:
    from ampel.checks import report
    from ampel.leftout import pending_path

    def run():
        paths = [Path(path) for path in args.libraries] if args.libraries else libraries(list(DEFAULT_GLOBS))
        missing = [path for path in paths if not path.exists()]
        if missing:
            raise CheckError(f"library {missing[0]} does not exist")
        return check(pending_path(args.pending), paths)

    args.cell = args.cell or "every written library"
    return report("miss-rows", args, run)
