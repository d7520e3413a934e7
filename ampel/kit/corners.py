"""Kit corners and paths"""

from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path

DEFAULT_KIT = "sky130A"
MODEL_TEMPERATURE_RANGE = (-40.0, 125.0)


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    temperature: float
    vccd: float
    vddio: float

    def supply_voltages(self) -> dict[str, float]:
        return {
            "VCCD": self.vccd,
            "VCCHIB": self.vccd,
            "VDDIO": self.vddio,
            "VDDIO_Q": self.vddio,
            "VDDA": self.vddio,
            "VSWITCH": self.vddio,
            "VSSD": 0.0,
            "VSSIO": 0.0,
            "VSSIO_Q": 0.0,
            "VSSA": 0.0,
            "VSS": 0.0,
        }


CORNERS: dict[str, Corner] = {
    corner.name: corner
    for corner in (
        Corner("tt_tt_025C_1v80_3v30", "tt", 25.0, 1.80, 3.30),
        Corner("ss_ss_100C_1v60_3v00", "ss", 100.0, 1.60, 3.00),
        Corner("ff_ff_n40C_1v95_5v50", "ff", -40.0, 1.95, 5.50),
    )
}


def corner(name: str) -> Corner:
    if name not in CORNERS:
        raise CornerError(f"unknown corner {name}; known corners: {', '.join(CORNERS)}")
    return CORNERS[name]


def temperature_note(temperature: float) -> str | None:
    low, high = MODEL_TEMPERATURE_RANGE
    if low <= temperature <= high:
        return None
    return f"Temperature {temperature:g} C lies outside {low:g} C to {high:g} C, so the device models are extrapolated."


class CornerError(ValueError):
    pass


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FileNotFoundError("PDK_ROOT is not set: set it to the folder that holds the sky130A kit, "
                                "for example `export PDK_ROOT=/opt/pdk`")
    return Path(root)


def _existing(path: Path, what: str) -> Path:
    if not path.exists():
        raise FileNotFoundError(f"{what} not found: {path}")
    return path


def kit_path(kit: str = DEFAULT_KIT) -> Path:
    path = pdk_root() / kit
    if not path.is_dir():
        raise FileNotFoundError(f"kit folder not found: {path} (PDK_ROOT is {pdk_root()})")
    return path


def models_lib(kit: str = DEFAULT_KIT) -> Path:
    return _existing(kit_path(kit) / "libs.tech" / "combined" / "sky130.lib.spice", "model library")


def fd_io_spice(kit: str = DEFAULT_KIT) -> Path:
    return _existing(kit_path(kit) / "libs.ref" / "sky130_fd_io" / "spice" / "sky130_fd_io.spice", "sky130_fd_io netlist")


def fd_io_liberty(cell: str, corner_name: str, kit: str = DEFAULT_KIT) -> Path:
    path = kit_path(kit) / "libs.ref" / "sky130_fd_io" / "lib" / f"{cell}_{corner_name}.lib"
    return _existing(path, f"Liberty of {cell} at {corner_name}")
