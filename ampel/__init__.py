"""AMPEL: Liberty power groups and load limits for sky130_fd_io pads."""

__version__ = "0.1.0"
