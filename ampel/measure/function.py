"""Output functions from a truth table"""

from __future__ import annotations

from itertools import combinations

from ampel.measure import MeasureError

RAIL_FRACTION = 0.1


def level(volts: float, rail: float, context: str) -> int:
    """Logic level of a settled output; between the rails' 10 % bands is an error."""
    if volts <= RAIL_FRACTION * rail:
        return 0
    if volts >= (1 - RAIL_FRACTION) * rail:
        return 1
    raise MeasureError(f"{context}: output settled at {volts:.3f} V, within no rail's 10 % band of {rail:g} V")


def _merge(a: tuple, b: tuple):
    differ = [i for i, (x, y) in enumerate(zip(a, b)) if x != y]
    if len(differ) == 1 and "-" not in (a[differ[0]], b[differ[0]]):
        merged = list(a)
        merged[differ[0]] = "-"
        return tuple(merged)
    return None


def _covers(implicant: tuple, minterm: tuple) -> bool:
    return all(i == "-" or i == m for i, m in zip(implicant, minterm))


def minimise(names: list[str], table: dict[tuple, int], dont_care=()) -> str:
    """Sum of prime implicants (Quine-McCluskey, cover by least literals).

    Rows in dont_care (illegal input combinations) may be covered or not.
    """
    dont_care = set(dont_care)
    if dont_care & set(table) or len(table) + len(dont_care) != 2 ** len(names):
        raise MeasureError(f"truth table has {len(table)} rows and {len(dont_care)} illegal ones, "
                           f"{2 ** len(names)} needed in all")
    ones = [key for key, value in table.items() if value]
    if not ones:
        return "0"
    if len(ones) == len(table):
        return "1"

    # combine terms until no pair merges
    terms = {tuple(str(v) for v in key) for key in ones + sorted(dont_care)}
    primes = set()
    while terms:
        merged, used = set(), set()
        for a, b in combinations(sorted(terms), 2):
            result = _merge(a, b)
            if result:
                merged.add(result)
                used.update((a, b))
        primes |= terms - used
        terms = merged

    # cover the minterms, essential primes first, then by coverage
    minterms = [tuple(str(v) for v in key) for key in ones]
    chosen = []
    remaining = set(minterms)
    for minterm in minterms:
        covering = [p for p in primes if _covers(p, minterm)]
        if len(covering) == 1 and covering[0] not in chosen:
            chosen.append(covering[0])
    for prime in chosen:
        remaining -= {m for m in remaining if _covers(prime, m)}
    while remaining:
        best = max(sorted(primes), key=lambda p: (sum(_covers(p, m) for m in remaining), -sum(c != "-" for c in p)))
        chosen.append(best)
        remaining -= {m for m in remaining if _covers(best, m)}

    def literal(prime):
        parts = [name if bit == "1" else f"!{name}" for name, bit in zip(names, prime) if bit != "-"]
        return " & ".join(parts)

    products = sorted(literal(p) for p in chosen)
    if len(products) == 1:
        return products[0]
    return " | ".join(f"({p})" if "&" in p else p for p in products)
