"""Measurements from raw ngspice values."""


class MeasureError(ValueError):
    pass
