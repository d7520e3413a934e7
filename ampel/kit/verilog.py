"""Port directions from the kit's Verilog"""

from __future__ import annotations

import re

from ampel.kit.corners import kit_path

DIRECTION = re.compile(r"^\s*(input|output|inout)\b([^;]*);", re.M)


def port_directions(cell: str, kit: str = "sky130A") -> dict[str, str]:
    """Direction of each port of the cell in the kit's power-pin blackbox Verilog."""
    path = kit_path(kit) / "libs.ref" / "sky130_fd_io" / "verilog" / "sky130_fd_io__blackbox_pp.v"
    if not path.exists():
        raise FileNotFoundError(f"kit Verilog {path} does not exist")
    found = re.search(rf"^module\s+{re.escape(cell)}\s*\((.*?)^endmodule", path.read_text(), re.M | re.S)
    if not found:
        raise ValueError(f"{path}: no module {cell}")
    directions = {}
    for kind, names in DIRECTION.findall(found.group(1)):
        bus = re.match(r"\s*\[\s*(\d+)\s*:\s*(\d+)\s*\]", names)
        names = names[bus.end():] if bus else names
        for name in (part.strip() for part in names.split(",")):
            if not name:
                continue
            if bus:
                high, low = sorted((int(bus.group(1)), int(bus.group(2))), reverse=True)
                directions.update({f"{name}[{bit}]": kind for bit in range(low, high + 1)})
            else:
                directions[name] = kind
    return directions
