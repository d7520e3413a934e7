"""Limits and class bounds"""

from __future__ import annotations

import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent / "spec" / "limits.toml"


def limits(path: Path = LIMITS) -> dict:
    if not path.exists():
        raise FileNotFoundError(f"limits file {path} does not exist")
    with open(path, "rb") as handle:
        return tomllib.load(handle)
