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


def leakage_bound(cell: str, path: Path | None = None) -> float:
    """The pad's absolute bound on static power, W, from its own noise floor."""
    bounds = limits(path).get("bounds", {})
    found = bounds.get(cell, {}).get("leakage_w")
    if found is None:
        raise KeyError(f"spec/limits.toml gives no leakage_w for {cell} under [bounds.{cell}]")
    return float(found)
