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


def model_section(section: str, kit: str = DEFAULT_KIT) -> str:
    """One section of the kit's model library, to stand in a deck for `.lib LIBRARY SECTION`.

    ngspice reads the includes of every section of a .lib file before it keeps
    one, and each of the 19 sections of the kit's library includes the 2 MB FET
    models, so naming the library costs a deck about 11 s. The section's own
    lines load in under 1 s and give the same circuit.
    """
    return library_section(models_lib(kit), section)


def library_section(library: Path, section: str) -> str:
    lines, inside = [], False
    for line in library.read_text().splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib" and len(words) == 2 and words[1] == section:
            inside = True
            continue
        if not inside:
            continue
        if keyword == ".endl":
            break
        if keyword == ".lib":
            raise ValueError(f"{library}: section {section} calls another section, which a written-out section cannot")

        # resolve includes against the library's folder, as ngspice does
        if keyword in (".include", ".inc"):
            if len(words) != 2:
                raise ValueError(f"{library}: unread include in section {section}: {line}")
            target = _existing((library.parent / words[1].strip("\"'")).resolve(), f"model file of section {section}")
            line = f'.include "{target}"'
        lines.append(line)
    else:
        raise ValueError(f"{library}: section {section} has no .endl" if inside else f"{library}: no section {section}")
    return "\n".join([f"* models: section {section} of {library}"] + lines)


def fd_io_spice(kit: str = DEFAULT_KIT) -> Path:
    return _existing(kit_path(kit) / "libs.ref" / "sky130_fd_io" / "spice" / "sky130_fd_io.spice", "sky130_fd_io netlist")


def fd_io_liberty(cell: str, corner_name: str, kit: str = DEFAULT_KIT) -> Path:
    path = kit_path(kit) / "libs.ref" / "sky130_fd_io" / "lib" / f"{cell}_{corner_name}.lib"
    return _existing(path, f"Liberty of {cell} at {corner_name}")
