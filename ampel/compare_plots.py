"""Histograms of the kit comparison"""

from __future__ import annotations

from pathlib import Path

import numpy
from matplotlib.figure import Figure


def histogram(errors: list[float], median: float, path: Path, title: str, bound: float | None = None) -> Path:
    figure = Figure(figsize=(6.4, 4.0))
    figure.subplots_adjust(left=0.11, right=0.97, top=0.87, bottom=0.13)
    axes = figure.subplots()

    # span the bins over the errors and the bound
    low, high = min(errors), max(errors)
    if bound is not None:
        low, high = min(low, -bound), max(high, bound)
    if high - low < 1e-9:
        low, high = low - 1, high + 1
    axes.hist(errors, bins=numpy.linspace(low, high, 41), color="#4a7ab5", edgecolor="white")

    # mark zero and the bound
    axes.axvline(0, color="black", linewidth=0.8)
    if bound is not None:
        for side in (-bound, bound):
            axes.axvline(side, color="#c0392b", linestyle="--", linewidth=1.0)
    axes.set_xlabel("error against the kit (%)")
    axes.set_ylabel("points")
    axes.set_title(f"{title}\n{len(errors)} points, median |error| {median:.1f} %", fontsize=9)

    figure.savefig(path, dpi=100)
    return path
