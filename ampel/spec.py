"""Limits and class bounds"""

from __future__ import annotations

import tomllib
from pathlib import Path

from ampel.resources import data_folder


def limits(path: Path | None = None) -> dict:
    path = path or data_folder("spec") / "limits.toml"
    if not path.exists():
        raise FileNotFoundError(f"limits file {path} does not exist")
    with open(path, "rb") as handle:
        return tomllib.load(handle)
