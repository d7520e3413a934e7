"""Arcs that the written functions imply"""

from __future__ import annotations

import re
from pathlib import Path

from ampel.checks import CheckError, report
from ampel.liberty import access
from ampel.liberty.reader import read_library
from ampel.liberty.tree import unquote
from ampel.pending import rows

PENDING = Path("signoff/pending")


def arc_key(cell: str, source: str, output: str) -> str:
    return f"ampel:arc/{cell}/{source}-{output}"


def implied(cell) -> list[tuple[str, str, bool, str]]:
    """(input, output, present, attribute) for every input in the support of an output's function or three_state."""
    known = access.pins(cell)
    found, seen = [], set()
    for name, pin in known.items():
        related = {part for timing in access.timings(pin)
                   for part in unquote(timing.attribute("related_pin") or "").split()}
        for attribute in ("function", "three_state"):
            text = pin.attribute(attribute)
            if text is None:
                continue
            for source in access.When(text).pins():
                if source not in known:
                    raise CheckError(f"{attribute} \"{unquote(text)}\" of {name} names {source}, not a pin of the cell")
                if (source, name) not in seen:
                    seen.add((source, name))
                    found.append((source, name, source in related, attribute))
    return found


SAMPLE_LINE = re.compile(r"^/\* CI sample only: left out \d+ part\(s\) of the pad file: (.*) \*/$", re.M)
SAMPLED_ARC = re.compile(r"^(\S+) to (\S+) when ")


def sample_left_out(text: str) -> set[tuple[str, str]]:
    """(input, output) of every arc that a --sample library's head says the CI sample leaves out."""
    start = re.search(r"^\s*library\s*\(", text, re.M)
    found = set()
    for line in SAMPLE_LINE.findall(text[:start.start()] if start else text):
        for part in line.split("; "):
            arc = SAMPLED_ARC.match(part)
            if arc:
                found.add(arc.groups())
    return found


def compare(library: Path, cell_name: str, pending_text: str) -> list[str]:
    """Each implied arc is written, left out of the CI sample as the library's head says, or listed."""
    text = Path(library).read_text()
    cell = access.cell(read_library(library), cell_name)
    listed = {key for key, _ in rows(pending_text)}
    sampled = sample_left_out(text)
    lines = []
    for source, output, present, attribute in implied(cell):
        key = arc_key(cell_name, source, output)
        if source == output:
            lines.append(f"FAIL {attribute} of {output} names {output} itself, a loop that implies no arc")
        elif present and key in listed:
            lines.append(f"pass arc {source} to {output} is written; its row {key} is for a library that leaves "
                         f"it out")
        elif present:
            lines.append(f"pass arc {source} to {output} is written")
        elif (source, output) in sampled:
            lines.append(f"pass arc {source} to {output} is left out of the CI sample, as the library's head says; "
                         f"the pad file has it")
        elif key in listed:
            lines.append(f"listed arc {source} to {output} is left out and stands on the pending list as {key}")
        else:
            origin = "the function" if attribute == "function" else attribute
            lines.append(f"FAIL arc {source} to {output} is implied by {origin}, left out and not listed ({key})")
    if not lines:
        raise CheckError(f"cell {cell_name} has no output function")
    return lines


def check(cell: str, corner_name: str, build: Path, pending: Path, library: Path | None = None) -> list[str]:
    library = library or build / "cells" / corner_name / f"{cell}.lib"
    if not library.exists():
        raise CheckError(f"{library} does not exist")
    if not pending.exists():
        raise CheckError(f"pending list {pending} does not exist")
    return compare(library, cell, pending.read_text())


def main(args) -> int:
    return report("arcs", args, lambda: check(args.cell, args.corner, args.build, args.pending, args.library))
