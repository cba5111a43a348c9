# ----------------------------------------------------------------------
# netlist.py  subcircuits, element nodes and wire loads
# ----------------------------------------------------------------------

import re
from dataclasses import dataclass

GROUND    = ("0", "vss", "gnd")
SUFFIXES  = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
             "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER    = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?",
                       re.I)


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple
    model: str
    card: str

    @property
    def kind(self):
        return self.name[0].lower()


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    elements: dict


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"'{text}' is not a SPICE number")
    value = float(match[1])
    if match[2]:
        value *= SUFFIXES[match[2].lower()]
    return value


def _cards(text):
    cards = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not cards:
                raise NetlistError("continuation line with nothing to continue")
            cards[-1] += " " + stripped[1:].strip()
        else:
            cards.append(stripped)
    return cards


def _split_parameters(words):
    for index, word in enumerate(words):
        if "=" in word:
            return words[:index]
    return words


def parse_element(card):
    words = card.split()
    name = words[0]
    kind = name[0].lower()
    if kind in "rcl":
        if len(words) < 4:
            raise NetlistError(f"'{card}': too few fields")
        return Element(name, tuple(words[1:3]), words[3], card)
    if kind == "m":
        if len(words) < 6:
            raise NetlistError(f"'{card}': too few fields")
        return Element(name, tuple(words[1:5]), words[5], card)
    if kind == "x":
        fields = _split_parameters(words[1:])
        if len(fields) < 2:
            raise NetlistError(f"'{card}': no nodes or no subcircuit")
        return Element(name, tuple(fields[:-1]), fields[-1], card)
    raise NetlistError(f"'{card}': element kind '{name[0]}' is not read here")


def read_subcircuits(text):
    subcircuits = {}
    current = None
    for card in _cards(text):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"'.subckt {words[1]}' inside {current.name}")
            current = Subcircuit(words[1].lower(),
                                 tuple(_split_parameters(words[2:])), {})
        elif keyword == ".ends":
            if current is None:
                raise NetlistError("'.ends' with no open subcircuit")
            subcircuits[current.name] = current
            current = None
        elif current is not None and not keyword.startswith("."):
            element = parse_element(card)
            current.elements[element.name.lower()] = element
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no '.ends'")
    return subcircuits


def subcircuit(subcircuits, name):
    try:
        return subcircuits[name.lower()]
    except KeyError:
        raise NetlistError(f"subcircuit {name} is not in the netlist") from None


def is_ground(net):
    return net.lower() in GROUND


# ---- wire loads ------------------------------------------------------

def wire_capacitors(cell, nets):
    """Capacitors of a cell from one of the given nets to ground, by net."""
    wanted = {net.lower() for net in nets}
    loads = {}
    for element in cell.elements.values():
        if element.kind != "c":
            continue
        first, second = (node.lower() for node in element.nodes)
        if is_ground(second) and first in wanted:
            net = first
        elif is_ground(first) and second in wanted:
            net = second
        else:
            continue
        loads[net] = loads.get(net, 0.0) + spice_number(element.model)
    return loads


def wiring_cards(cell, nets):
    """The cell's own cards of its wire loads on the given nets, ground as 0."""
    wanted = {net.lower() for net in nets}
    cards = []
    for element in cell.elements.values():
        if element.kind != "c":
            continue
        nodes = [node.lower() for node in element.nodes]
        if not any(is_ground(node) for node in nodes):
            continue
        if not any(node in wanted for node in nodes):
            continue
        nodes = ["0" if is_ground(node) else node for node in nodes]
        cards.append(f"{element.name}_core {nodes[0]} {nodes[1]} {element.model}")
    return cards


# ---- device roles ----------------------------------------------------

def gate_net(subcircuits, top, path):
    """Net of the top cell that reaches the gate of the device at path.

    path lists instance names below the top cell; it ends at the instance
    of a kit transistor. None if the gate sits on a net inside a child.
    """
    cell = subcircuit(subcircuits, top)
    nets = {port.lower(): port.lower() for port in cell.ports}
    for depth, name in enumerate(path):
        element = cell.elements.get(name.lower())
        if element is None:
            raise NetlistError(f"no instance {name} in {cell.name}")
        child = subcircuits.get(element.model.lower())
        if child is None:
            if len(element.nodes) < 4:
                raise NetlistError(f"{name} in {cell.name} is no transistor")
            return nets.get(element.nodes[1].lower())
        if len(child.ports) != len(element.nodes):
            raise NetlistError(
                f"{name} in {cell.name} has {len(element.nodes)} nodes "
                f"where {child.name} has {len(child.ports)} ports"
            )
        nets = {
            port.lower(): nets.get(node.lower())
            for port, node in zip(child.ports, element.nodes)
        }
        cell = child
    raise NetlistError(f"path {'.'.join(path)} ends above a transistor")
