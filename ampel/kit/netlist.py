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


def _nodes(statement: str) -> list[str]:
    """Nets of a device or instance statement, in its own order."""
    tokens = [token for token in statement.split() if "=" not in token]
    if not tokens or tokens[0].startswith(("*", "+", ".")):
        return []
    kind = tokens[0][0].upper()
    if kind == "X":
        return tokens[1:-1]
    if kind in "RCDL":
        return tokens[1:3]
    if kind == "M":
        return tokens[1:5]
    return []


def body_ports(subcircuits: dict[str, Subcircuit], name: str, found: dict[str, set[str]] | None = None) -> set[str]:
    """Ports of a subcircuit that reach a transistor body inside it: its supply ports."""
    found = {} if found is None else found
    if name in found:
        return found[name]
    found[name] = set()
    subcircuit = subcircuits[name]
    ports = set(subcircuit_ports(subcircuit))
    bodies = set()
    for statement in subcircuit.statements()[:-1]:
        model = instance_model(statement.strip())
        nodes = _nodes(statement)
        if model in subcircuits:
            inner = body_ports(subcircuits, model, found)
            bodies.update(node for port, node in zip(subcircuit_ports(subcircuits[model]), nodes) if port in inner)
        elif model and "fet" in model and len(nodes) == 4:
            bodies.add(nodes[3])
    found[name] = bodies & ports
    return found[name]


def floating_supplies(parent: Subcircuit, subcircuits: dict[str, Subcircuit],
                      supplies_of: dict[str, set[str]]) -> dict[str, dict[int, str]]:
    """Supply ports that an instance leaves on a net nothing else in its subcircuit uses.

    Each is joined to the one net that the other instances of the same
    subcircuit give that port; where they give none or several, no rule covers
    the instance and preparation stops.
    """
    ports = set(subcircuit_ports(parent))
    statements = [s.strip() for s in parent.statements()[:-1]]
    uses: dict[str, int] = {}
    for statement in statements:
        for node in _nodes(statement):
            uses[node] = uses.get(node, 0) + 1

    def floating(node: str) -> bool:
        return uses.get(node, 0) == 1 and node not in ports

    instances = [(s.split()[0], instance_model(s), _nodes(s)) for s in statements
                 if instance_model(s) in subcircuits]
    joins: dict[str, dict[int, str]] = {}
    for name, model, nodes in instances:
        child_ports = subcircuit_ports(subcircuits[model])
        supplies = body_ports(subcircuits, model, supplies_of)
        for position, (port, node) in enumerate(zip(child_ports, nodes)):
            if port not in supplies or not floating(node):
                continue
            siblings = {other[position] for other_name, other_model, other in instances
                        if other_model == model and other_name != name and not floating(other[position])}
            if len(siblings) != 1:
                raise NetlistError(f"{parent.name}/{name}: supply port {port} is left on {node}, which nothing "
                                   f"else in {parent.name} uses, and no mend rule covers it")
            joins.setdefault(name, {})[position] = siblings.pop()
    return joins


def _join(statement: str, positions: dict[int, str]) -> str:
    tokens = statement.split()
    for position, node in positions.items():
        tokens[1 + position] = node
    return " ".join(tokens)


def mended(cell: str, spice: Path, models_fet: Path) -> tuple[dict[str, list[str]], list[Mend], dict]:
    """Body lines of every subcircuit in the pad's closure, mended, the rules with what they changed, and the
    kit FET subcircuits cut to the bins their instances use."""
    subcircuits = read_subcircuits(spice)
    names = closure(subcircuits, cell)
    least = least_width(models_fet, ESD_NFET)
    mends = [
        Mend("esd_width", f"{ESD_NFET} below its least bin width: w set to {least:g} um, m scaled by w / {least:g}"),
        Mend("metal_resistor", "sky130_fd_pr__res_generic_m1/_m2 instantiated as X: written as an R element"),
        Mend("floating_supply", "supply port of an instance left on a net that nothing else in its subcircuit "
                                "uses: joined to the net that the other instances of the same subcircuit give it"),
    ]
    supplies_of: dict[str, set[str]] = {}

    devices = read_binned_devices(models_fet)
    used: dict[str, tuple[BinnedDevice, list[str]]] = {}

    # apply the mend rules, then the bin cut
    lines_of: dict[str, list[str]] = {}
    for name in names:
        subcircuit = subcircuits[name]
        joins = floating_supplies(subcircuit, subcircuits, supplies_of)
        body: list[str] = []
        for line in subcircuit.statements()[: -1]:
            changed = None
            stripped = line.strip()
            for mend, rule in ((mends[0], lambda s: mend_esd_width(s, least)), (mends[1], mend_metal_resistor)):
                result = rule(stripped)
                if result is not None:
                    mend.instances.append(f"{name}/{stripped.split()[0]}")
                    changed = result
                    break
            instance = stripped.split()[0] if stripped else ""
            if instance in joins:
                mends[2].instances.append(f"{name}/{instance}")
                changed = _join(changed or stripped, joins[instance])
            cut = cut_instance(changed or stripped, devices, used)
            changed = cut or changed
            body.extend(_wrap(changed) if changed else [line])
        lines_of[name] = body
    return lines_of, mends, used


def prepare(cell: str, spice: Path, models_fet: Path, output: Path) -> list[Mend]:
    subcircuits = read_subcircuits(spice)
    lines_of, mends, used = mended(cell, spice, models_fet)

    # Rules added after a pad was first built are listed only where they change
    # an instance, so that the prepared netlists of the earlier pads, and with
    # them the cache keys of their decks, stay as they were.
    listed = mends[:2] + [mend for mend in mends[2:] if mend.instances]

    # write the file with its mend list on top
    header = [f"* {cell}: subcircuit closure of {spice.name}, written by ampel.kit.netlist", "* mend rules and the instances they changed:"]
    for mend in listed:
        header.append(f"*   {mend.rule}: {mend.description}")
        header.extend(f"*     {instance}" for instance in mend.instances) if mend.instances else header.append("*     (no instance of this pad)")
    lines = []
    for name, body in lines_of.items():
        subcircuit = subcircuits[name]
        lines += [subcircuit.lines[0]] + body + [subcircuit.statements()[-1], ""]

    # copy each cut kit subcircuit once
    lines.append("* kit FET subcircuits, each cut to the model cards that can bin its instances")
    for name in sorted(used):
        lines += cut_subcircuit(*used[name]) + [""]
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(header + [""] + lines) + "\n")
    return listed


def _flatten(subcircuits: dict[str, Subcircuit], name: str, nets: dict[str, str], prefix: str,
             devices: list[tuple[str, str, list[str]]]):
    """Leaf devices under a subcircuit as (element letter, model, nets), nets named from the top."""
    for statement in subcircuits[name].statements()[:-1]:
        stripped = statement.strip()
        nodes = _nodes(stripped)
        if not nodes:
            continue
        instance = stripped.split()[0]
        kind = instance[0].upper()
        plain = [token for token in stripped.split() if "=" not in token]
        model = instance_model(stripped) if kind == "X" else plain[3] if len(plain) > 3 else ""
        mapped = [nets.get(node, prefix + node) for node in nodes]
        if model in subcircuits:
            inner = dict(zip(subcircuit_ports(subcircuits[model]), mapped))
            _flatten(subcircuits, model, inner, f"{prefix}{instance}/", devices)
        else:
            devices.append((kind, model, mapped))


def first_gate_wells(cell: str, spice: Path, models_fet: Path) -> dict[str, set[str]]:
    """Ports of the pad whose pfets hold each signal port's first gates in their wells.

    A port is followed through series resistors to the gates it drives; a port
    that reaches no gate (one that enters a pass gate) takes the pass gate's
    pfets instead. The wells named are those tied to a port of the pad.
    """
    lines_of, _, _ = mended(cell, spice, models_fet)
    subcircuits = read_subcircuits(spice)
    rebuilt = {name: Subcircuit(name, [subcircuits[name].lines[0]] + body + [subcircuits[name].statements()[-1]])
               for name, body in lines_of.items()}
    ports = subcircuit_ports(rebuilt[cell])
    devices: list[tuple[str, str, list[str]]] = []
    _flatten(rebuilt, cell, {port: port for port in ports}, "", devices)
    fets = [(model, nodes) for _, model, nodes in devices if "fet" in model and len(nodes) == 4]
    resistors = [nodes[:2] for kind, model, nodes in devices if kind == "R" or "res" in model]
    supplies = {nodes[3] for _, nodes in fets} & set(ports)

    wells = {}
    for port in ports:
        if port in supplies:
            continue
        reached, frontier = {port}, [port]
        while frontier:
            node = frontier.pop()
            for ends in resistors:
                if node in ends:
                    for other in ends:
                        if other not in reached and other not in supplies:
                            reached.add(other)
                            frontier.append(other)
        gated = [(model, nodes) for model, nodes in fets if nodes[1] in reached]
        entered = gated or [(model, nodes) for model, nodes in fets if nodes[0] in reached or nodes[2] in reached]
        wells[port] = {nodes[3] for model, nodes in entered if "pfet" in model and nodes[3] in supplies}
    return wells
