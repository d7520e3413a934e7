"""Items a library leaves out, by pending-list key"""

from __future__ import annotations

import copy
import re
from fnmatch import fnmatchcase
from pathlib import Path

from ampel.pending import rows
from ampel.resources import data_folder

# ampel:arc/CELL/FROM-TO, ampel:power/CELL/FROM-TO or CELL/PIN, ampel:leakage/CELL, ampel:corner/CORNER
KINDS = ("arc", "power", "leakage", "corner")
KEY = re.compile(r"^ampel:(arc|power|leakage|corner)/(.*)$")
NAME = r"[A-Za-z0-9_*?\[\]]+"
ITEM = {"arc": re.compile(rf"^({NAME})/({NAME})-({NAME})$"),
        "power": re.compile(rf"^({NAME})/({NAME})(?:-({NAME}))?$"),
        "leakage": re.compile(rf"^({NAME})$"),
        "corner": re.compile(rf"^({NAME})$")}


class LeftOutError(ValueError):
    pass


def pending_path(given: Path | None = None) -> Path:
    """The pending list: the one given, else the project's (or the installed package's) signoff/pending."""
    path = Path(given) if given else data_folder("signoff") / "pending"
    if not path.exists():
        raise FileNotFoundError(f"pending list {path} does not exist")
    return path


def miss_rows(text: str) -> list[tuple[str, str]]:
    """Rows whose reason is a miss and whose key names an item a library can carry; a garbled key fails."""
    found = []
    for key, reason in rows(text):
        kind = KEY.match(key)
        if not kind:
            continue
        if not ITEM[kind.group(1)].match(kind.group(2)):
            raise LeftOutError(f"pending row {key}: not an ampel:{kind.group(1)} key "
                               f"({'CELL/FROM-TO' if kind.group(1) == 'arc' else 'CELL/FROM-TO or CELL/PIN' if kind.group(1) == 'power' else kind.group(1).upper()})")
        if reason.startswith("miss:"):
            found.append((key, reason))
    return found


def named(key: str, patterns: list[str]) -> bool:
    return any(fnmatchcase(key, pattern) for pattern in patterns)


def drop(results: dict, patterns: list[str]) -> tuple[dict, list[str]]:
    """The results without every item that a key names, and the keys of what was dropped.

    An arc's key drops its timing and power, a power key its power alone.
    Where a receiver's energy was taken out of another arc's power
    (`receiver_keys`), dropping the receiver's power gives what its table
    took back to that power (`receiver_taken_by`), or drops that power too
    where the results do not say what it took. Static power goes for the
    whole cell.
    """
    cell, corner = results["cell"], results["corner"]
    if named(f"ampel:corner/{corner}", patterns):
        raise LeftOutError(f"corner {corner} is left out by a miss row (ampel:corner/{corner}); no library is written")
    kept = copy.deepcopy(results)
    dropped = []

    # arcs and their power
    power_gone = set()
    arcs = []
    for arc in kept["arcs"]:
        pair = f"{arc['related']}-{arc['pin']}"
        if named(f"ampel:arc/{cell}/{pair}", patterns):
            dropped.append(f"ampel:arc/{cell}/{pair}")
            power_gone.add(f"ampel:power/{cell}/{pair}")
            continue
        if "rise_power" in arc and named(f"ampel:power/{cell}/{pair}", patterns):
            power_gone.add(f"ampel:power/{cell}/{pair}")
        arcs.append(arc)
    for arc in arcs:
        pair = f"{arc['related']}-{arc['pin']}"
        if "rise_power" not in arc:
            continue
        gone = [key for key in arc.get("receiver_keys", []) if key in power_gone]
        by = arc.get("receiver_taken_by", {})
        if f"ampel:power/{cell}/{pair}" in power_gone or any(key.rsplit("-", 1)[1] not in by for key in gone):
            del arc["rise_power"], arc["fall_power"]
            dropped.append(f"ampel:power/{cell}/{pair}")
            continue
        for key in gone:
            arc.setdefault("receivers_given_back", []).append(key)
            for kind in ("rise_power", "fall_power"):
                arc[kind] = [[value + back for value, back in zip(row, back_row)]
                             for row, back_row in zip(arc[kind], by[key.rsplit("-", 1)[1]][kind])]
    kept["arcs"] = arcs

    # input pin power
    inputs = []
    for entry in kept["inputs"]:
        key = f"ampel:power/{cell}/{entry['pin']}"
        if named(key, patterns):
            dropped.append(key)
            continue
        inputs.append(entry)
    kept["inputs"] = inputs

    # static power of the whole cell
    if named(f"ampel:leakage/{cell}", patterns):
        kept["leakage"] = []
        kept["base_power_w"] = None
        dropped.append(f"ampel:leakage/{cell}")
    return kept, list(dict.fromkeys(dropped))
