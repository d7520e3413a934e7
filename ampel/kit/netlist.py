"""Kit netlist preparation"""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

ESD_NFET = "sky130_fd_pr__esd_nfet_g5v0d10v5"
METAL_RESISTORS = ("sky130_fd_pr__res_generic_m1", "sky130_fd_pr__res_generic_m2")

# The kit's model library sets .option scale=1.0u, and ngspice 45 takes a size
# within 1 nm of a bin edge as inside the bin.
MODEL_SCALE_M = 1e-6
BIN_SLACK_M = 1e-9


class NetlistError(RuntimeError):
    pass


@dataclass
class Subcircuit:
    name: str
    lines: list[str]

    def statements(self) -> list[str]:
        """Body lines with '+' continuations joined."""
        joined: list[str] = []
        for line in self.lines[1:]:
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:].strip()
            else:
                joined.append(line)
        return joined


@dataclass
class Mend:
    rule: str
    description: str
    instances: list[str] = field(default_factory=list)


def read_subcircuits(path: Path) -> dict[str, Subcircuit]:
    subcircuits: dict[str, Subcircuit] = {}
    current: Subcircuit | None = None
    for line in Path(path).read_text().splitlines():
        stripped = line.strip()
        upper = stripped.upper()
        if upper.startswith(".SUBCKT"):
            name = stripped.split()[1]
            current = Subcircuit(name, [line])
            subcircuits[name] = current
        elif current is not None:
            current.lines.append(line)
            if upper.startswith(".ENDS"):
                current = None
    if not subcircuits:
        raise NetlistError(f"{path}: no .SUBCKT found")
    return subcircuits


def subcircuit_ports(subcircuit: Subcircuit) -> list[str]:
    tokens = subcircuit.lines[0].split()[2:]
    for line in subcircuit.lines[1:]:
        if not line.startswith("+"):
            break
        tokens += line[1:].split()
    return [token for token in tokens if "=" not in token]


def kit_ports(cell: str, spice: Path) -> list[str]:
    """Ports of a pad's subcircuit in the kit netlist, which the prepared netlist keeps."""
    subcircuit = read_subcircuits(spice).get(cell)
    if subcircuit is None:
        raise NetlistError(f"subcircuit {cell} is not in the kit netlist {spice}")
    return subcircuit_ports(subcircuit)


def instance_model(statement: str) -> str | None:
    """Subcircuit or model name of an X instance, the last token before parameters."""
    tokens = statement.split()
    if not tokens or tokens[0][0].upper() != "X":
        return None
    plain = [token for token in tokens if "=" not in token]
    return plain[-1] if len(plain) > 1 else None


def closure(subcircuits: dict[str, Subcircuit], top: str) -> list[str]:
    if top not in subcircuits:
        raise NetlistError(f"subcircuit {top} is not in the kit netlist")
    order: list[str] = []
    pending = [top]
    while pending:
        name = pending.pop(0)
        if name in order:
            continue
        order.append(name)
        for statement in subcircuits[name].statements():
            model = instance_model(statement.strip())
            if model in subcircuits and model not in order:
                pending.append(model)
    return order


def least_width(models_fet: Path, model: str) -> float:
    """Least wmin in um over the model's bins."""
    text = Path(models_fet).read_text()
    widths = []
    for match in re.finditer(rf"\.model\s+{re.escape(model)}_model\.\d+\s+\w+(.*?)(?=\.model|\.ends|\Z)", text, re.S | re.I):
        found = re.search(r"wmin\s*=\s*([0-9.eE+-]+)", match.group(1))
        if found:
            widths.append(float(found.group(1)) * 1e6)
    if not widths:
        raise NetlistError(f"{models_fet}: no wmin for {model}")
    return min(widths)


def _parameter(statement: str, name: str) -> str | None:
    found = re.search(rf"(?<![\w.]){name}\s*=\s*(\S+)", statement, re.I)
    return found.group(1) if found else None


def _replace_parameter(statement: str, name: str, value: str) -> str:
    return re.sub(rf"(?<![\w.])({name}\s*=\s*)\S+", lambda m: m.group(1) + value, statement, count=1, flags=re.I)


def mend_esd_width(statement: str, least: float) -> str | None:
    """Raise an ESD nfet below the bin to the least width, keeping w*m."""
    if instance_model(statement) != ESD_NFET:
        return None
    width = float(_parameter(statement, "w"))
    if width >= least:
        return None
    multiplier = float(_parameter(statement, "m") or 1.0)
    statement = _replace_parameter(statement, "w", f"{least:g}")
    return _replace_parameter(statement, "m", f"{multiplier * width / least:.9g}")


def mend_metal_resistor(statement: str) -> str | None:
    """Write a metal resistor instantiated as a subcircuit as an R element."""
    if instance_model(statement) not in METAL_RESISTORS:
        return None
    return "R" + statement.lstrip()[1:]


@dataclass
class BinnedDevice:
    """A kit FET subcircuit as blocks of lines; a block is one model card (with its name) or other text."""

    name: str
    blocks: list[tuple[str | None, list[str]]]

    def cards(self) -> list[str]:
        return [card for card, _ in self.blocks if card]


def read_binned_devices(models_fet: Path) -> dict[str, BinnedDevice]:
    """Kit FET subcircuits that hold more than one model card."""
    devices: dict[str, BinnedDevice] = {}
    current: BinnedDevice | None = None
    for line in Path(models_fet).read_text().splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            current = BinnedDevice(words[1], [(None, [line])])
            devices[current.name] = current
            continue
        if current is None:
            continue

        # a card runs on over continuation, comment and blank lines
        if keyword == ".model":
            current.blocks.append((words[1], [line]))
        elif current.blocks[-1][0] and (line.startswith("+") or keyword.startswith("*") or not words):
            current.blocks[-1][1].append(line)
        else:
            current.blocks.append((None, [line]))
        if keyword == ".ends":
            current = None
    return {name: device for name, device in devices.items() if len(device.cards()) > 1}


def card_box(lines: list[str]) -> tuple[float, float, float, float]:
    """lmin, lmax, wmin and wmax of a model card, in metres."""
    text = " ".join(line.lstrip("+") for line in lines if not line.lstrip().startswith("*"))
    box = []
    for key in ("lmin", "lmax", "wmin", "wmax"):
        found = re.search(rf"(?<![\w.]){key}\s*=\s*([0-9.eE+-]+)(?=\s|$)", text, re.I)
        if not found:
            raise NetlistError(f"model card {lines[0].split()[1]} has no plain {key}")
        box.append(float(found.group(1)))
    return tuple(box)


def bin_cards(device: BinnedDevice, length_um: float, width_um: float) -> list[str]:
    """Cards whose box holds the size, edges and their slack included, in kit order."""
    length, width = length_um * MODEL_SCALE_M, width_um * MODEL_SCALE_M
    kept = []
    for card, lines in device.blocks:
        if not card:
            continue
        lmin, lmax, wmin, wmax = card_box(lines)
        if lmin - BIN_SLACK_M <= length <= lmax + BIN_SLACK_M and wmin - BIN_SLACK_M <= width <= wmax + BIN_SLACK_M:
            kept.append(card)
    if not kept:
        raise NetlistError(f"no model card of {device.name} holds l={length_um:g} w={width_um:g}")
    return kept


def cut_name(device: BinnedDevice, cards: list[str]) -> str:
    return f"{device.name}__bins_" + "_".join(card.rsplit(".", 1)[-1] for card in cards)


def cut_subcircuit(device: BinnedDevice, cards: list[str]) -> list[str]:
    """The kit subcircuit under its cut name, with only the given cards."""
    name = cut_name(device, cards)
    lines = []
    for card, block in device.blocks:
        if card and card not in cards:
            continue
        for line in block:
            words = line.split()
            if len(words) > 1 and words[0].lower() in (".subckt", ".ends") and words[1] == device.name:
                line = line.replace(device.name, name, 1)
            lines.append(line)
    return lines


def cut_instance(statement: str, devices: dict[str, BinnedDevice], used: dict[str, tuple[BinnedDevice, list[str]]]) -> str | None:
    """Point a binned FET instance at the cut copy of its subcircuit."""
    model = instance_model(statement)
    if model not in devices:
        return None
    length, width = _parameter(statement, "l"), _parameter(statement, "w")
    if _parameter(statement, "nf") is not None:
        raise NetlistError(f"{statement.split()[0]}: nf is given, and the bin cut does not divide w by nf")
    if length is None or width is None:
        raise NetlistError(f"{statement.split()[0]}: {model} needs a plain l and w for the bin cut")
    try:
        cards = bin_cards(devices[model], float(length), float(width))
    except ValueError:
        raise NetlistError(f"{statement.split()[0]}: l={length} w={width} is not a number") from None
    name = cut_name(devices[model], cards)
    used[name] = (devices[model], cards)
    tokens = statement.split()
    position = max(index for index, token in enumerate(tokens) if token == model)
    tokens[position] = name
    return " ".join(tokens)


def _wrap(statement: str, width: int = 100) -> list[str]:
    lines, line = [], ""
    for token in statement.split():
        if line and len(line) + len(token) + 1 > width:
            lines.append(line)
            line = "+ " + token
        else:
            line = f"{line} {token}" if line else token
    lines.append(line)
    return lines


def prepare(cell: str, spice: Path, models_fet: Path, output: Path) -> list[Mend]:
    subcircuits = read_subcircuits(spice)
    names = closure(subcircuits, cell)
    least = least_width(models_fet, ESD_NFET)
    mends = [
        Mend("esd_width", f"{ESD_NFET} below its least bin width: w set to {least:g} um, m scaled by w / {least:g}"),
        Mend("metal_resistor", "sky130_fd_pr__res_generic_m1/_m2 instantiated as X: written as an R element"),
    ]

    devices = read_binned_devices(models_fet)
    used: dict[str, tuple[BinnedDevice, list[str]]] = {}

    # apply the mend rules, then the bin cut
    body: list[str] = []
    for name in names:
        subcircuit = subcircuits[name]
        body.append(subcircuit.lines[0])
        for line in subcircuit.statements()[: -1]:
            changed = None
            stripped = line.strip()
            for mend, rule in ((mends[0], lambda s: mend_esd_width(s, least)), (mends[1], mend_metal_resistor)):
                result = rule(stripped)
                if result is not None:
                    mend.instances.append(f"{name}/{stripped.split()[0]}")
                    changed = result
                    break
            cut = cut_instance(changed or stripped, devices, used)
            changed = cut or changed
            body.extend(_wrap(changed) if changed else [line])
        body.append(subcircuit.statements()[-1])
        body.append("")

    # copy each cut kit subcircuit once
    body.append("* kit FET subcircuits, each cut to the model cards that can bin its instances")
    for name in sorted(used):
        body.extend(cut_subcircuit(*used[name]))
        body.append("")

    # write the file with its mend list on top
    header = [f"* {cell}: subcircuit closure of {spice.name}, written by ampel.kit.netlist", "* mend rules and the instances they changed:"]
    for mend in mends:
        header.append(f"*   {mend.rule}: {mend.description}")
        header.extend(f"*     {instance}" for instance in mend.instances) if mend.instances else header.append("*     (no instance of this pad)")
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(header + [""] + body) + "\n")
    return mends
