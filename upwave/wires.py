import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import UpwaveError

SEGMENT = 25.0
PICOFARADS = 1e-12
FIGURES = ("WIDTH", "RESISTANCE RPERSQ", "CAPACITANCE CPERSQDIST", "EDGECAPACITANCE")
STATEMENTS = {
    "WIDTH": re.compile(r"^WIDTH\s+(\S+)\s*;$"),
    "RESISTANCE RPERSQ": re.compile(r"^RESISTANCE\s+RPERSQ\s+(\S+)\s*;$"),
    "CAPACITANCE CPERSQDIST": re.compile(r"^CAPACITANCE\s+CPERSQDIST\s+(\S+)\s*;$"),
    "EDGECAPACITANCE": re.compile(r"^EDGECAPACITANCE\s+(\S+)\s*;$"),
}
UNITS = {"CAPACITANCE": "PICOFARADS", "RESISTANCE": "OHMS"}


@dataclass(frozen=True)
class Layer:
    name: str
    width: float
    ohms_per_square: float
    area_farads: float
    edge_farads: float


@dataclass(frozen=True)
class Net:
    name: str
    layer: str
    length: float
    driver: str
    loads: tuple

    def __post_init__(self):
        if not self.length > 0:
            raise UpwaveError(f"net {self.name}: length {self.length} um is not positive")
        if not self.loads:
            raise UpwaveError(f"net {self.name} has no load")
        if self.loads[0][1] != 0:
            raise UpwaveError(f"net {self.name}: the main load {self.loads[0][0]} has a branch of {self.loads[0][1]} um, not 0")
        for pin, branch in self.loads[1:]:
            if not branch > 0:
                raise UpwaveError(f"net {self.name}: the branch to {pin} is {branch} um, not positive")
        pins = [self.driver] + [pin for pin, branch in self.loads]
        twice = sorted({pin for pin in pins if pins.count(pin) > 1})
        if twice:
            raise UpwaveError(f"net {self.name} names {', '.join(twice)} twice")


@dataclass
class Network:
    name: str
    driver: str
    loads: tuple
    resistors: list = field(default_factory=list)
    capacitors: dict = field(default_factory=dict)

    @property
    def total_capacitance(self):
        return sum(self.capacitors.values())

    @property
    def nodes(self):
        found = {self.driver, *self.loads, *self.capacitors}
        for node_a, node_b, ohms in self.resistors:
            found.update((node_a, node_b))
        return found


# technology lef

def number(text, path, what):
    try:
        value = float(text)
    except ValueError:
        raise UpwaveError(f"{path}: {what} is not a number: {text}") from None
    if not math.isfinite(value) or value <= 0:
        raise UpwaveError(f"{path}: {what} is {text}, not a positive number")
    return value


def statements(path):
    path = Path(path)
    if not path.is_file():
        raise UpwaveError(f"technology LEF {path} is missing")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        line = line.split("#", 1)[0].strip()
        if line:
            lines.append(line)
    return path, lines


def units(path, lines):
    scales = {}
    inside = False
    for line in lines:
        words = line.rstrip(";").split()
        if words == ["UNITS"]:
            inside = True
        elif words == ["END", "UNITS"]:
            inside = False
        elif inside and words[0] in UNITS:
            if len(words) != 3 or words[1] != UNITS[words[0]]:
                raise UpwaveError(f"{path}: unknown unit line {line}")
            scales[words[0]] = number(words[2], path, f"UNITS {words[0]} {words[1]}")
    for name, unit in UNITS.items():
        if name not in scales:
            raise UpwaveError(f"{path}: UNITS block gives no {name} {unit}")
        # refuse any other factor, because it is not settled whether it scales the values in the file
        if scales[name] != 1:
            raise UpwaveError(f"{path}: UNITS {name} {unit} {scales[name]:g} is not read, only 1")


def layers(path):
    path, lines = statements(path)
    units(path, lines)
    found = {}
    name = None
    for line in lines:
        words = line.split()
        if name is None:
            if words[0] == "LAYER" and len(words) == 2 and ";" not in line:
                name, kind, figures = words[1], None, {}
            continue
        if words == ["END", name]:
            if kind == "ROUTING":
                missing = [figure for figure in FIGURES if figure not in figures]
                if missing:
                    raise UpwaveError(f"{path}: routing layer {name} has no {', '.join(missing)}")
                found[name] = Layer(name, figures["WIDTH"], figures["RESISTANCE RPERSQ"],
                                    figures["CAPACITANCE CPERSQDIST"] * PICOFARADS, figures["EDGECAPACITANCE"] * PICOFARADS)
            name = None
            continue
        if words[0] == "TYPE":
            kind = words[1]
        for figure, pattern in STATEMENTS.items():
            match = pattern.match(line)
            if match:
                if figure in figures:
                    raise UpwaveError(f"{path}: layer {name} gives {figure} twice")
                figures[figure] = number(match.group(1), path, f"layer {name} {figure}")
    if name is not None:
        raise UpwaveError(f"{path}: layer {name} has no END")
    if not found:
        raise UpwaveError(f"{path} holds no routing layer")
    return found


def layer(path, name):
    found = layers(path)
    if name not in found:
        raise UpwaveError(f"{path} has no routing layer {name}, only {', '.join(found)}")
    return found[name]


# rc networks

def network(net, layer, segment=SEGMENT):
    if net.layer != layer.name:
        raise UpwaveError(f"net {net.name} is on {net.layer}, not {layer.name}")
    if not segment > 0:
        raise UpwaveError(f"net {net.name}: segment {segment} um is not positive")
    main = net.loads[0][0]
    built = Network(net.name, net.driver, tuple(pin for pin, branch in net.loads))
    count = 0

    def wire(start, end, length):
        nonlocal count
        sections = max(1, math.ceil(length / segment))
        piece = length / sections
        ohms = layer.ohms_per_square * piece / layer.width
        farads = piece * (layer.width * layer.area_farads + 2 * layer.edge_farads)
        node = start
        for index in range(sections):
            if index == sections - 1:
                following = end
            else:
                count += 1
                following = f"{net.name}:{count}"
            built.resistors.append((node, following, ohms))
            for end_node in (node, following):
                built.capacitors[end_node] = built.capacitors.get(end_node, 0.0) + farads / 2
            node = following

    wire(net.driver, main, net.length)
    for pin, branch in net.loads[1:]:
        wire(main, pin, branch)
    return built


def tree(network):
    """Parent of each node and the nodes in order from the driver, after the checks."""
    neighbours = {}
    for node_a, node_b, ohms in network.resistors:
        if not ohms > 0:
            raise UpwaveError(f"net {network.name}: resistor {node_a} {node_b} is {ohms} ohms")
        if node_a == node_b:
            raise UpwaveError(f"net {network.name}: resistor {node_a} {node_b} loops on one node")
        neighbours.setdefault(node_a, []).append((node_b, ohms))
        neighbours.setdefault(node_b, []).append((node_a, ohms))
    for node, farads in network.capacitors.items():
        if not farads > 0:
            raise UpwaveError(f"net {network.name}: capacitor at {node} is {farads} F")
    for load in network.loads:
        if load == network.driver:
            raise UpwaveError(f"net {network.name}: {load} is both driver and load")
    parents = {network.driver: (None, 0.0)}
    order = [network.driver]
    for node in order:
        for other, ohms in neighbours.get(node, []):
            if other == parents[node][0]:
                continue
            if other in parents:
                raise UpwaveError(f"net {network.name}: resistors form a loop through {other}")
            parents[other] = (node, ohms)
            order.append(other)
    stray = sorted(network.nodes - set(parents))
    if stray:
        raise UpwaveError(f"net {network.name}: {', '.join(stray)} not reached from the driver {network.driver}")
    if len(network.resistors) != len(order) - 1:
        raise UpwaveError(f"net {network.name}: resistors form a loop")
    return parents, order


def checked(network):
    tree(network)
    return network


def elmore(network, pin_caps):
    parents, order = tree(network)
    missing = [load for load in network.loads if load not in pin_caps]
    if missing:
        raise UpwaveError(f"net {network.name}: no pin capacitance at {', '.join(missing)}")
    for node, farads in pin_caps.items():
        if node not in parents:
            raise UpwaveError(f"net {network.name}: pin capacitance at {node}, which is not on the net")
        if not farads >= 0:
            raise UpwaveError(f"net {network.name}: pin capacitance at {node} is {farads} F")

    # downstream capacitance
    downstream = {node: network.capacitors.get(node, 0.0) + pin_caps.get(node, 0.0) for node in order}
    for node in reversed(order[1:]):
        downstream[parents[node][0]] += downstream[node]

    delays = {network.driver: 0.0}
    for node in order[1:]:
        parent, ohms = parents[node]
        delays[node] = delays[parent] + ohms * downstream[node]
    return {load: delays[load] for load in network.loads}
