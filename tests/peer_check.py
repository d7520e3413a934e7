"""liberty-parser as a second reader of written Liberty files"""

import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from liberty.parser import parse_liberty

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ampel.liberty.reader import read_library  # noqa: E402
from ampel.liberty.tree import Attribute, Complex, Group, unquote  # noqa: E402

TABLE_ATTRIBUTES = ("values", "index_1", "index_2", "index_3")


def _numbers(text) -> list[float]:
    items = []
    for part in (text if isinstance(text, list) else [text]):
        for item in unquote(str(part)).replace("\\", " ").replace('"', " ").split(","):
            if item.strip():
                items.append(float(item))
    return items


def compare(ours: Group, theirs, path: str = "") -> str | None:
    """First disagreement on groups, attribute names and table values, or None."""
    here = f"{path}/{ours.kind}"
    if ours.kind != theirs.group_name:
        return f"{here}: liberty-parser reads {theirs.group_name}"
    groups = [s for s in ours.body if isinstance(s, Group)]
    if len(groups) != len(theirs.groups):
        return f"{here}: {len(groups)} groups, liberty-parser {len(theirs.groups)}"
    names = sorted(s.name for s in ours.body if isinstance(s, (Attribute, Complex)) and s.name != "define")
    peer_names = sorted(a.name for a in theirs.attributes)
    if names != peer_names:
        missing = sorted(set(names) ^ set(peer_names))
        return f"{here}: attributes differ ({', '.join(missing[:4])})"
    for statement in ours.body:
        if isinstance(statement, Complex) and statement.name in TABLE_ATTRIBUTES:
            peer = theirs.get_array(statement.name) if statement.name == "values" else None
            values = _numbers(statement.values)
            other = [float(v) for v in (peer.flatten() if peer is not None else _numbers(
                [str(v) for v in theirs[statement.name]] if not isinstance(theirs[statement.name], list)
                else theirs[statement.name]))]
            if len(values) != len(other) or any(abs(a - b) > 1e-9 * max(1.0, abs(a)) for a, b in zip(values, other)):
                return f"{here}/{statement.name}: table values differ"
    for mine, peer in zip(groups, theirs.groups):
        found = compare(mine, peer, here)
        if found:
            return found
    return None


def check_file(path: Path) -> str | None:
    ours = read_library(path)
    theirs = parse_liberty(path.read_text())
    found = compare(ours, theirs)
    return f"{path.name}: {found}" if found else None


def main(folder: str) -> int:
    files = sorted(Path(folder).glob("*.lib"))
    if not files:
        print(f"peer check: no Liberty file in {folder}")
        return 1
    with ProcessPoolExecutor() as pool:
        failures = [found for found in pool.map(check_file, files, chunksize=4) if found]
    for found in failures:
        print(f"FAIL {found}")
    print(f"peer check: {len(files) - len(failures)} passed, {len(failures)} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/roundtrip"))
