"""Pad files, deck templates and limits"""

from __future__ import annotations

from pathlib import Path

PACKAGE = Path(__file__).resolve().parent

# An installed package carries pads/, decks/ and spec/ under ampel/data; a
# source checkout keeps them beside the package.
SOURCES = (PACKAGE / "data", PACKAGE.parent)

_pads_override: Path | None = None


def data_folder(name: str) -> Path:
    for root in SOURCES:
        folder = root / name
        if folder.is_dir():
            return folder
    raise FileNotFoundError(f"no {name}/ folder in the installed package ({SOURCES[0]}) or beside it "
                            f"({SOURCES[1]})")


def use_pads(folder: Path | None):
    """Take pad files from this folder instead of the package's own."""
    global _pads_override
    if folder is not None and not Path(folder).is_dir():
        raise FileNotFoundError(f"pad folder {folder} does not exist")
    _pads_override = Path(folder).resolve() if folder is not None else None


def pads_folder() -> Path:
    return _pads_override or data_folder("pads")
