"""Ports and views from the kit's Verilog"""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ampel.kit.corners import kit_path

DIRECTION = re.compile(r"^\s*(input|output|inout)\b([^;]*);", re.M)
RANGE = re.compile(r"\s*\[\s*(\d+)\s*:\s*(\d+)\s*\]")
BIT = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\[(\d+)\]$")
BLACKBOX = "sky130_fd_io__blackbox_pp.v"


@dataclass
class Port:
    """One port of a module; a bus keeps its declared range, first index first."""

    name: str
    direction: str
    range: tuple[int, int] | None = None

    def bits(self) -> list[str]:
        if self.range is None:
            return [self.name]
        first, last = self.range
        step = 1 if last >= first else -1
        return [f"{self.name}[{bit}]" for bit in range(first, last + step, step)]


def split_bit(name: str) -> tuple[str, int] | None:
    """Bus name and index of a bit name such as DM[2]; None for a plain name."""
    found = BIT.match(name)
    return (found.group(1), int(found.group(2))) if found else None


def blackbox_path(kit: str = "sky130A") -> Path:
    path = kit_path(kit) / "libs.ref" / "sky130_fd_io" / "verilog" / BLACKBOX
    if not path.exists():
        raise FileNotFoundError(f"kit Verilog {path} does not exist")
    return path


def module_text(cell: str, kit: str = "sky130A") -> str:
    """The cell's module in the kit's power-pin blackbox Verilog, `module` to `endmodule`."""
    path = blackbox_path(kit)
    found = re.search(rf"^module\s+{re.escape(cell)}\s*\(.*?^endmodule\b", path.read_text(), re.M | re.S)
    if not found:
        raise ValueError(f"{path}: no module {cell}")
    return found.group(0)


def module_ports(cell: str, kit: str = "sky130A") -> list[Port]:
    """Ports of the cell's module in their declaration order, supplies included."""
    ports = []
    for kind, names in DIRECTION.findall(module_text(cell, kit)):
        bus = RANGE.match(names)
        names = names[bus.end():] if bus else names
        for name in (part.strip() for part in names.split(",")):
            if name:
                ports.append(Port(name, kind, (int(bus.group(1)), int(bus.group(2))) if bus else None))
    return ports


def port_directions(cell: str, kit: str = "sky130A") -> dict[str, str]:
    """Direction of each port of the cell in the kit's power-pin blackbox Verilog, a bus bit by bit."""
    return {bit: port.direction for port in module_ports(cell, kit) for bit in port.bits()}


def connections(nets: dict[str, str]) -> list[str]:
    """Named port connections, the bits of a bus joined into one concatenation, highest bit first.

    A bus is connected whole, so its bits must run without a gap.
    """
    buses: dict[str, dict[int, str]] = {}
    order: list[str] = []
    for pin, net in nets.items():
        bit = split_bit(pin)
        name = bit[0] if bit else pin
        if name not in order:
            order.append(name)
        if bit:
            buses.setdefault(name, {})[bit[1]] = net
        elif name in buses:
            raise ValueError(f"{name} is connected both whole and by bit")
    found = []
    for name in order:
        if name not in buses:
            found.append(f".{name}({nets[name]})")
            continue
        bits = buses[name]
        if sorted(bits) != list(range(min(bits), max(bits) + 1)):
            raise ValueError(f"bus {name} is connected at bits {sorted(bits)}, which leave a gap")
        found.append(f".{name}({{{', '.join(bits[bit] for bit in sorted(bits, reverse=True))}}})")
    return found


def _seconds(time_unit: str) -> float:
    found = re.fullmatch(r"\s*(\d+(?:\.\d+)?)\s*(fs|ps|ns|us|ms|s)\s*", time_unit)
    if not found:
        raise ValueError(f"time_unit {time_unit!r} is not a number and a unit such as 1ns")
    return float(found.group(1)) * {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}[found.group(2)]


def specify_lines(cell: str, library) -> list[str]:
    """A specify path for each related pin and pin that the library times, in ns.

    Each edge's delay is written min:typ:max as the least, median and greatest
    entry of that pair's cell_rise or cell_fall tables, over every `when`.
    """
    import numpy as np

    from ampel.liberty import access
    from ampel.liberty.table import Table
    from ampel.liberty.tree import number, unquote

    group = access.cell(library, cell)
    templates = access.templates(library)
    scale = _seconds(unquote(library.attribute("time_unit") or '"1ns"')) / 1e-9
    delays: dict[tuple[str, str], dict[str, list]] = {}
    for name, pin in access.pins(group, library).items():
        for timing in access.timings(pin):
            for related in unquote(timing.attribute("related_pin") or "").split():
                pair = delays.setdefault((related, name), {"cell_rise": [], "cell_fall": []})
                for kind in pair:
                    for table in timing.groups(kind):
                        pair[kind].extend(np.ravel(Table(table, templates).values) * scale)
    lines = []
    for (related, name), edges in delays.items():
        if not edges["cell_rise"] or not edges["cell_fall"]:
            raise ValueError(f"{cell}: {related} to {name} has no cell_rise or no cell_fall table")
        words = [":".join(number(float(f(values))) for f in (np.min, np.median, np.max))
                 for values in (edges["cell_rise"], edges["cell_fall"])]
        lines.append(f"    ({related} => {name}) = ({words[0]}, {words[1]});")
    return lines


def expression(text: str) -> str:
    """A Liberty function or three_state string as a Verilog expression of the module's ports."""
    from ampel.logic import TOKEN, evaluate
    names = [name for name, _ in TOKEN.findall(text) if name and name not in ("0", "1")]
    evaluate(text, dict.fromkeys(names, 0))
    words = {"*": "&", "+": "|", "0": "1'b0", "1": "1'b1"}
    tokens = [words.get(name or symbol, name or symbol) for name, symbol in TOKEN.findall(text)
              if (name or symbol).strip()]
    joined = ""
    for token in tokens:
        tight = not joined or joined[-1] in "(!" or token == ")"
        joined += token if tight else f" {token}"
    return joined


def behaviour_lines(cell: str, library) -> list[str]:
    """An assign for each output that the library gives a function, high impedance where three_state holds."""
    from ampel.liberty import access
    from ampel.liberty.tree import unquote

    lines = []
    for name, pin in access.pins(access.cell(library, cell), library).items():
        function = pin.attribute("function")
        if function is None or pin.attribute("direction") not in ("output", "inout"):
            continue
        value = expression(unquote(function))
        off = pin.attribute("three_state")
        if off is not None:
            value = f"({expression(unquote(off))}) ? 1'bz : ({value})"
        lines.append(f"  assign {name} = {value};")
    return lines


def view(cell: str, kit: str = "sky130A", library=None, library_name: str | None = None) -> str:
    """One cell's Verilog view: the kit's module, and with a written library its functions and delays.

    Without a library the module stays a blackbox. signoff simulates a view
    that it is given, so a view for signoff takes the library's functions as
    assigns and its tables as specify paths.
    """
    module = module_text(cell, kit)
    if library is None:
        return (f"// Generated by `ampel verilog {cell}` from the kit's {BLACKBOX}; do not edit\n"
                f"`timescale 1ns / 1ps\n\n(* blackbox *)\n{module}\n")
    body, end = module.rsplit("endmodule", 1)
    paths = specify_lines(cell, library)
    lines = behaviour_lines(cell, library) + (["  specify", *paths, "  endspecify"] if paths else [])
    module = body + "\n".join(lines) + "\nendmodule" + end
    return (f"// Generated by `ampel verilog {cell} --library {library_name}` from the kit's {BLACKBOX}, with "
            f"functions and specify delays from that library; do not edit\n`timescale 1ns / 1ps\n\n{module}\n")


def write_views(cells: list[str], folder: Path, kit: str = "sky130A", library: Path | None = None) -> list[Path]:
    tree = None
    if library is not None:
        from ampel.liberty.reader import read_library
        tree = read_library(library)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in cells:
        path = folder / f"{cell}.v"
        path.write_text(view(cell, kit, tree, str(library) if library is not None else None))
        written.append(path)
    return written
