"""Pending list rules"""

from __future__ import annotations

import re
import sys
from pathlib import Path

REASONS = ("tool:", "not built:", "miss:")
ACCURACY = re.compile(r"^[^:\s]+:(reference|holdout|compare-kit|kit-reference|timed-paths|arcs)(:|$)")


class PendingError(ValueError):
    pass


def rows(text: str) -> list[tuple[str, str]]:
    """(key, reason) of every row; a row without a known reason is an error."""
    parsed = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not parts[1].startswith(REASONS):
            raise PendingError(f"line {number}: no reason starting with {', '.join(REASONS)}: {line[:80]}")
        parsed.append((parts[0], parts[1]))
    return parsed


def accuracy_misses(text: str) -> list[str]:
    """Accuracy checks that stand on the list as anything but a tool fault or an unbuilt check."""
    return [key for key, reason in rows(text)
            if ACCURACY.match(key) and not reason.startswith(("tool:", "not built:"))]


def main(argv: list[str] | None = None) -> int:
    path = Path((argv or sys.argv[1:] or ["signoff/pending"])[0])
    try:
        misses = accuracy_misses(path.read_text())
    except (OSError, PendingError) as error:
        print(f"pending: {path}: {error}")
        return 1
    for key in misses:
        print(f"pending: accuracy check {key} stands on the list")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
