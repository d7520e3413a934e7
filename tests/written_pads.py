"""Small written pad libraries for tests, from made-up results"""

from __future__ import annotations

from dataclasses import replace
from pathlib import Path

from ampel.kit.header import kit_header
from ampel.kit.verilog import port_directions
from ampel.liberty.library import build_library
from ampel.liberty.writer import write_library
from ampel.pad import load_pad

CORNER = "tt_tt_025C_1v80_3v30"
XRES = "sky130_fd_io__top_xres4v2"
GPIO = "sky130_fd_io__top_gpiov2"
OVTV2 = "sky130_fd_io__top_gpio_ovtv2"

# unequal on purpose, so that a bit read from another bit's group shows
DM_CAPACITANCE = {"DM[2]": (0.0031, 0.0042), "DM[1]": (0.0053, 0.0064), "DM[0]": (0.0075, 0.0086)}


def _arc(related: str, pin: str, when: str) -> dict:
    slews, loads = [0.01, 1.0], [0.01, 1.0]
    grid = [[0.5, 0.7], [0.6, 0.9]]
    return dict(related=related, pin=pin, when=when, sense="positive_unate", slews=slews, loads=loads,
                cell_rise=grid, rise_transition=grid, cell_fall=grid, fall_transition=grid, rise_power=grid,
                fall_power=grid)


def results(cell: str) -> dict:
    """Results of one pad as characterise returns them, with made-up figures."""
    base = dict(cell=cell, kit="sky130A", temperature=25.0, units=dict(leakage_w=1e-9), three_state={},
                inputs=[], arcs=[], functions={}, capacitance={})
    if cell == XRES:
        base.update(functions={"XRES_H_N": "PAD", "TIE_HI_ESD": "1", "TIE_LO_ESD": "0"},
                    arcs=[_arc("PAD", "XRES_H_N", "!INP_SEL_H")],
                    capacitance={"PAD": dict(rise=0.2, fall=0.3)},
                    leakage=[dict(when="PAD", shares={"VDDIO": 2e-9}), dict(when="!PAD", shares={"VDDIO": 1e-9})],
                    base_power_w=1e-9)
    else:
        base.update(functions={"IN": "PAD", "IN_H": "PAD", "PAD": "OUT", "TIE_HI_ESD": "1", "TIE_LO_ESD": "0"},
                    three_state={"PAD": "OE_N"},
                    capacitance={name: dict(rise=rise, fall=fall) for name, (rise, fall) in DM_CAPACITANCE.items()},
                    leakage=[dict(when="DM[2] & DM[1] & !DM[0]", shares={"VDDIO": 3e-9}),
                             dict(when="!(DM[2] & DM[1] & !DM[0])", shares={"VDDIO": 4e-9})],
                    base_power_w=3e-9)
    return base


def ovtv2_pad():
    """gpiov2's pad file with the pins of gpio_ovtv2's kit module, for its buses."""
    gpio = load_pad(GPIO)
    directions = port_directions(OVTV2)
    pins = {name: dict(direction=direction, power="VCCD", ground="VSSD")
            for name, direction in directions.items() if name not in gpio.supplies}
    return replace(gpio, cell=OVTV2, pins=pins, open=[])


def write_pads(path: Path, cells: list[str] = (XRES, GPIO)) -> Path:
    pads = [(results(cell), load_pad(cell)) for cell in cells]
    library = build_library(f"ampel_test_pads_{CORNER}", kit_header(CORNER), pads)
    return write_library(library, path, "Written by the tests from made-up results")
