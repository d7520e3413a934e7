"""Cell area from the kit LEF"""

from __future__ import annotations

import re
from pathlib import Path

from ampel.kit.corners import kit_path


def cell_area(cell: str, kit: str = "sky130A") -> float:
    path = kit_path(kit) / "libs.ref" / "sky130_fd_io" / "lef" / "sky130_fd_io.lef"
    if not path.exists():
        raise FileNotFoundError(f"kit LEF {path} does not exist")
    text = path.read_text()
    found = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}", text, re.M | re.S)
    if not found:
        raise ValueError(f"{path}: no MACRO {cell}")
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", found.group(1))
    if not size:
        raise ValueError(f"{path}: MACRO {cell} has no SIZE")
    return float(size.group(1)) * float(size.group(2))
