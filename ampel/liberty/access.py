"""Liberty accessors"""

from __future__ import annotations

from ampel.liberty.tree import Group, unquote
from ampel.logic import TOKEN, evaluate

TEMPLATE_KINDS = ("lu_table_template", "power_lut_template")


class AccessError(LookupError):
    pass


def _names(group: Group, where: str) -> list[str]:
    if not group.args:
        raise AccessError(f"{where}: {group.kind} group without a name")
    return [unquote(arg) for arg in group.args]


def _name(group: Group, where: str) -> str:
    return _names(group, where)[0]


def _named(groups: list[Group], where: str) -> dict[str, Group]:
    return {_name(group, where): group for group in groups}


def _expect(group: Group, kind: str):
    if not isinstance(group, Group) or group.kind != kind:
        found = group.kind if isinstance(group, Group) else type(group).__name__
        raise AccessError(f"expected a {kind} group, got {found}")


def cells(library: Group) -> dict[str, Group]:
    _expect(library, "library")
    return _named(library.groups("cell"), "library")


def cell(library: Group, name: str) -> Group:
    found = cells(library).get(name)
    if found is None:
        library_name = unquote(library.args[0]) if library.args else "library"
        raise AccessError(f"cell {name} is not in {library_name}")
    return found


def _bus_bits(bus: Group, name: str, library: Group | None) -> list[str]:
    """Bit names of a bus that has no pin groups of its own, from its bus_type."""
    if library is None:
        raise AccessError(f"bus {name} has no pin groups; its bits need the library's type {bus.attribute('bus_type')}")
    type_name = unquote(bus.attribute("bus_type") or "")
    bus_type = library.group("type", type_name)
    if bus_type is None:
        raise AccessError(f"bus {name}: type {type_name or '(none)'} is not in the library")
    try:
        first, last = int(bus_type.attribute("bit_from")), int(bus_type.attribute("bit_to"))
    except (TypeError, ValueError):
        raise AccessError(f"type {type_name}: bit_from or bit_to is missing or not a whole number") from None
    style = unquote(library.attribute("bus_naming_style") or '"%s[%d]"')
    step = 1 if last >= first else -1
    return [style % (name, bit) for bit in range(first, last + step, step)]


def pins(cell: Group, library: Group | None = None) -> dict[str, Group]:
    """Pins by name, the bits of each bus named like DM[2]."""
    _expect(cell, "cell")
    where = f"cell {_name(cell, 'library')}"
    found = {}
    for group in cell.groups():
        if group.kind == "pin":
            found.update(dict.fromkeys(_names(group, where), group))
        elif group.kind == "bus":
            bus = _name(group, where)
            members = group.groups("pin")
            if not members:
                found.update(dict.fromkeys(_bus_bits(group, bus, library), group))
            for member in members:
                for bit in _names(member, f"{where} bus {bus}"):
                    found[f"{bus}[{bit}]" if bit.isdigit() else bit] = member
    return found


def pin(cell: Group, name: str, library: Group | None = None) -> Group:
    found = pins(cell, library).get(name)
    if found is None:
        raise AccessError(f"pin {name} is not in cell {_name(cell, 'library')}")
    return found


def pg_pins(cell: Group) -> dict[str, Group]:
    _expect(cell, "cell")
    return _named(cell.groups("pg_pin"), f"cell {_name(cell, 'library')}")


def timings(pin: Group) -> list[Group]:
    return pin.groups("timing")


def internal_powers(pin: Group) -> list[Group]:
    return pin.groups("internal_power")


def leakage_powers(cell: Group) -> list[Group]:
    _expect(cell, "cell")
    return cell.groups("leakage_power")


def templates(library: Group) -> dict[str, Group]:
    """lu_table_template and power_lut_template groups by name."""
    _expect(library, "library")
    found = {}
    for kind in TEMPLATE_KINDS:
        for group in library.groups(kind):
            name = _name(group, "library")
            if name in found:
                raise AccessError(f"template {name} is defined twice, as {found[name].kind} and {kind}")
            found[name] = group
    return found


class When:
    """A `when` condition over pin levels."""

    def __init__(self, text: str):
        self.text = unquote(text.strip())
        self._pins = list(dict.fromkeys(name for name, _ in TOKEN.findall(self.text) if name))

        # Evaluate once with every pin low so that a garbled condition fails here, not at first use.
        evaluate(self.text, dict.fromkeys(self._pins, 0))

    def pins(self) -> list[str]:
        return list(self._pins)

    def evaluate(self, levels: dict[str, int]) -> int:
        return evaluate(self.text, levels)

    def __repr__(self) -> str:
        return f"When({self.text!r})"


def when(group: Group, cell: Group | None = None, library: Group | None = None) -> When | None:
    """The group's `when` condition; with a cell given, every pin it names must be one of the cell's."""
    text = group.attribute("when")
    if text is None:
        return None
    condition = When(text)
    if cell is not None:
        known = pins(cell, library)
        unknown = [name for name in condition.pins() if name not in known]
        if unknown:
            raise AccessError(f"{group.kind} when \"{condition.text}\" names {', '.join(unknown)}, "
                              f"not a pin of cell {_name(cell, 'library')}")
    return condition
