"""Liberty lookup tables"""

from __future__ import annotations

import math

import numpy as np

from ampel.liberty.tree import Group, unquote

SCALAR = "scalar"


class TableError(ValueError):
    pass


def _numbers(texts: list[str], where: str) -> list[float]:
    numbers = []
    for text in texts:
        for item in unquote(text.strip()).replace("\\", " ").split(","):
            item = item.strip()
            try:
                value = float(item)
            except ValueError:
                raise TableError(f"{where}: {item!r} is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{where}: {item!r} is not a finite number")
            numbers.append(value)
    return numbers


def _complex(group: Group, name: str, where: str):
    found = group.complexes(name)
    if len(found) > 1:
        raise TableError(f"{where}: {name} is given {len(found)} times")
    return found[0] if found else None


def _variable(template: Group | None, name: str) -> str | None:
    if template is None:
        return None
    return unquote(template.attribute(name) or "") or None


def _segment(index: np.ndarray, value: float, axis: str, where: str) -> tuple[int, float]:
    """Lower point of the interval used for value, and value's fraction along it."""
    if len(index) < 2:
        if value == index[0]:
            return 0, 0.0
        raise TableError(f"{where}: {axis} has one point ({index[0]:g}), so {value:g} cannot be interpolated")

    # Outside the grid the edge interval's line carries on (OpenSTA clamps the interval, not the value).
    lower = int(np.searchsorted(index, value, side="right")) - 1
    lower = min(max(lower, 0), len(index) - 2)
    return lower, (value - index[lower]) / (index[lower + 1] - index[lower])


class Table:
    """One table group: indices and values as arrays, indices from its template where the table has none."""

    def __init__(self, group: Group, templates: dict[str, Group] | None = None):
        self.kind = group.kind
        self.template = unquote(group.args[0]) if group.args else SCALAR
        where = f"{self.kind} ({self.template})"
        self.where = where

        # template
        template = None
        if self.template != SCALAR and templates is not None:
            template = templates.get(self.template)
            if template is None:
                raise TableError(f"{where}: no template {self.template} in the library")
        self.variable_1 = _variable(template, "variable_1")
        self.variable_2 = _variable(template, "variable_2")

        # indices, the table's own first
        indices = []
        for name in ("index_1", "index_2"):
            found = _complex(group, name, where)
            if found is None and template is not None:
                found = _complex(template, name, f"template {self.template}")
            indices.append(None if found is None else np.array(_numbers(found.values, f"{where} {name}")))
        self.index_1, self.index_2 = indices
        if self.index_1 is None and self.template != SCALAR and template is None:
            raise TableError(f"{where}: no index_1 in the table and no templates to take it from")
        if self.index_1 is None and self.index_2 is not None:
            raise TableError(f"{where}: index_2 without index_1")
        for name, index in (("index_1", self.index_1), ("index_2", self.index_2)):
            if index is not None and len(index) == 0:
                raise TableError(f"{where}: {name} is empty")
            if index is not None and np.any(np.diff(index) <= 0):
                raise TableError(f"{where}: {name} is not increasing: {', '.join(f'{v:g}' for v in index)}")

        # values, one row per index_1 point
        found = _complex(group, "values", where)
        if found is None or not found.values:
            raise TableError(f"{where}: no values")
        rows = [_numbers([text], f"{where} values") for text in found.values]
        if self.index_1 is None:
            if len(rows) != 1 or len(rows[0]) != 1:
                raise TableError(f"{where}: a table without indices holds one value, not {sum(map(len, rows))}")
            self.values = np.array(rows[0][0])
        elif self.index_2 is None:
            if len(rows) != 1:
                raise TableError(f"{where}: a table with index_1 alone holds one row, not {len(rows)}")
            if len(rows[0]) != len(self.index_1):
                raise TableError(f"{where}: {len(rows[0])} values for {len(self.index_1)} index_1 points")
            self.values = np.array(rows[0])
        else:
            if len(rows) != len(self.index_1):
                raise TableError(f"{where}: {len(rows)} rows for {len(self.index_1)} index_1 points")
            for number, row in enumerate(rows, 1):
                if len(row) != len(self.index_2):
                    raise TableError(f"{where}: row {number} has {len(row)} values for {len(self.index_2)} "
                                     "index_2 points")
            self.values = np.array(rows)

    @property
    def dimensions(self) -> int:
        return self.values.ndim

    def lookup(self, x: float | None = None, y: float | None = None) -> float:
        if self.dimensions == 0:
            return float(self.values)
        if x is None:
            raise TableError(f"{self.where}: lookup needs an index_1 value")
        if self.dimensions == 1:
            if y is not None:
                raise TableError(f"{self.where}: has index_1 alone but was given an index_2 value {y:g}")
            i, t = _segment(self.index_1, float(x), "index_1", self.where)
            i_next = min(i + 1, len(self.index_1) - 1)
            return float((1 - t) * self.values[i] + t * self.values[i_next])
        if y is None:
            raise TableError(f"{self.where}: lookup needs an index_2 value")

        # bilinear over the chosen cell
        i, t = _segment(self.index_1, float(x), "index_1", self.where)
        j, u = _segment(self.index_2, float(y), "index_2", self.where)
        i_next = min(i + 1, len(self.index_1) - 1)
        j_next = min(j + 1, len(self.index_2) - 1)
        v = self.values
        return float((1 - t) * (1 - u) * v[i, j] + t * (1 - u) * v[i_next, j]
                     + (1 - t) * u * v[i, j_next] + t * u * v[i_next, j_next])
