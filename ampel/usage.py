"""ngspice CPU time and peak memory of the cached decks"""

from __future__ import annotations

import json
import sys
from pathlib import Path


def usage(cache: Path) -> dict:
    cpu, peak, decks = 0.0, 0.0, 0
    for path in Path(cache).glob("*/usage.json"):
        entry = json.loads(path.read_text())
        cpu += entry["cpu_s"]
        peak = max(peak, entry["peak_mb"])
        decks += 1
    if decks == 0:
        raise SystemExit(f"no deck usage under {cache}")
    return dict(decks=decks, cpu_min=cpu / 60, peak_mb=peak)


def main() -> int:
    figures = usage(Path(sys.argv[1] if len(sys.argv) > 1 else "build/cache"))
    print(f"{figures['cpu_min']:.1f} CPU min over {figures['decks']} decks, peak {figures['peak_mb']:.0f} MB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
