import math
import re
from pathlib import Path

from . import UpwaveError, __version__
from .wires import Network, checked

FEMTOFARADS = 1e-15
HEADER = (("*SPEF", '"IEEE 1481-1998"'), ("*DESIGN", None), ("*DATE", '""'), ("*VENDOR", '"upwave"'),
          ("*PROGRAM", '"upwave"'), ("*VERSION", None), ("*DESIGN_FLOW", '"PIN_CAP NONE"'), ("*DIVIDER", "/"),
          ("*DELIMITER", ":"), ("*BUS_DELIMITER", "[ ]"), ("*T_UNIT", "1 NS"), ("*C_UNIT", "1 FF"),
          ("*R_UNIT", "1 OHM"), ("*L_UNIT", "1 HENRY"))
QUOTED = re.compile(r'^"[^"]*"$')
NAME = re.compile(r"^[^\s\"*]+$")
DIRECTIONS = ("I", "O")


def value(number):
    return f"{number:.12g}"


def name_of(node, net):
    if not NAME.match(node):
        raise UpwaveError(f"net {net}: {node!r} cannot be written as a SPEF name")
    return node


def write(design, networks, ports):
    for port, direction in ports.items():
        name_of(port, "ports")
        if direction not in DIRECTIONS:
            raise UpwaveError(f"port {port} has direction {direction!r}, not I or O")
    lines = []
    for keyword, text in HEADER:
        if keyword == "*DESIGN":
            text = f'"{name_of(design, "design")}"'
        elif keyword == "*VERSION":
            text = f'"{__version__}"'
        lines.append(f"{keyword} {text}")

    if ports:
        lines += ["", "*PORTS"]
        lines += [f"{port} {direction}" for port, direction in ports.items()]

    names = set()
    for network in networks:
        checked(network)
        if network.name in names:
            raise UpwaveError(f"net {network.name} is written twice")
        names.add(network.name)
        lines += ["", f"*D_NET {name_of(network.name, network.name)} {value(network.total_capacitance / FEMTOFARADS)}", "*CONN"]
        for node in (network.driver, *network.loads):
            driver = node == network.driver
            if node in ports:
                wanted = "I" if driver else "O"
                if ports[node] != wanted:
                    raise UpwaveError(f"net {network.name}: port {node} is {ports[node]} but {'drives' if driver else 'loads'} the net")
                lines.append(f"*P {node} {wanted}")
            elif ":" in node:
                lines.append(f"*I {name_of(node, network.name)} {'O' if driver else 'I'}")
            else:
                raise UpwaveError(f"net {network.name}: {node} is neither a port nor an instance pin")

        lines.append("*CAP")
        for index, (node, farads) in enumerate(network.capacitors.items(), 1):
            lines.append(f"{index} {name_of(node, network.name)} {value(farads / FEMTOFARADS)}")
        lines.append("*RES")
        for index, (node_a, node_b, ohms) in enumerate(network.resistors, 1):
            lines.append(f"{index} {name_of(node_a, network.name)} {name_of(node_b, network.name)} {value(ohms)}")
        lines.append("*END")
    return "\n".join(lines) + "\n"


# reading

def number(text, where):
    try:
        found = float(text)
    except ValueError:
        found = math.nan
    if not math.isfinite(found):
        raise UpwaveError(f"SPEF {where}: {text} is not a number")
    return found


def header(lines):
    position = 0
    for keyword, wanted in HEADER:
        if position >= len(lines):
            raise UpwaveError(f"SPEF header ends before {keyword}")
        line_number, words = lines[position]
        position += 1
        text = " ".join(words[1:])
        if words[0] != keyword:
            raise UpwaveError(f"SPEF line {line_number}: {words[0]} where {keyword} was expected")
        if keyword in ("*DESIGN", "*VERSION"):
            if not QUOTED.match(text):
                raise UpwaveError(f"SPEF line {line_number}: {keyword} {text} is not a quoted string")
        elif text != wanted:
            raise UpwaveError(f"SPEF line {line_number}: {keyword} {text}, not {wanted}")
    return position


def read(text):
    lines = []
    for line_number, line in enumerate(text.splitlines(), 1):
        words = line.split("//", 1)[0].split()
        if words:
            lines.append((line_number, words))
    position = header(lines)

    ports = {}
    if position < len(lines) and lines[position][1] == ["*PORTS"]:
        position += 1
        while position < len(lines) and not lines[position][1][0].startswith("*"):
            line_number, words = lines[position]
            if len(words) != 2 or words[1] not in DIRECTIONS:
                raise UpwaveError(f"SPEF line {line_number}: port line {' '.join(words)} is not a name and I or O")
            ports[words[0]] = words[1]
            position += 1

    networks = {}
    while position < len(lines):
        line_number, words = lines[position]
        if words[0] != "*D_NET" or len(words) != 3:
            raise UpwaveError(f"SPEF line {line_number}: {' '.join(words)} is not understood")
        net = words[1]
        if net in networks:
            raise UpwaveError(f"SPEF line {line_number}: net {net} is given twice")
        total = number(words[2], f"line {line_number}") * FEMTOFARADS
        position, network = body(lines, position + 1, net, ports)
        if abs(network.total_capacitance - total) > 1e-6 * max(total, network.total_capacitance):
            raise UpwaveError(f"SPEF net {net}: total {total / FEMTOFARADS:g} fF, but its capacitors sum to "
                              f"{network.total_capacitance / FEMTOFARADS:g} fF")
        networks[net] = checked(network)
    return networks


def body(lines, position, net, ports):
    section = None
    connections = []
    capacitors = {}
    resistors = []
    internal = re.compile(rf"^{re.escape(net)}:[1-9][0-9]*$")

    def on_net(node, line_number):
        if node not in [name for name, driver in connections] and not internal.match(node):
            raise UpwaveError(f"SPEF line {line_number}: {node} is not on net {net}")
        return node

    while position < len(lines):
        line_number, words = lines[position]
        position += 1
        keyword = words[0]
        if keyword == "*END" and len(words) == 1:
            break
        if keyword in ("*CONN", "*CAP", "*RES") and len(words) == 1:
            section = keyword
        elif section == "*CONN" and keyword in ("*P", "*I") and len(words) == 3 and words[2] in DIRECTIONS:
            node, direction = words[1], words[2]
            if keyword == "*P" and ports.get(node) != direction:
                raise UpwaveError(f"SPEF line {line_number}: port {node} {direction} is not so in *PORTS")
            if keyword == "*I" and ":" not in node:
                raise UpwaveError(f"SPEF line {line_number}: {node} is not an instance pin")
            if node in [name for name, driver in connections]:
                raise UpwaveError(f"SPEF line {line_number}: {node} is connected twice")
            connections.append((node, direction == ("I" if keyword == "*P" else "O")))
        elif section == "*CAP" and len(words) == 3:
            node = on_net(words[1], line_number)
            if node in capacitors:
                raise UpwaveError(f"SPEF line {line_number}: a second capacitor at {node}")
            capacitors[node] = number(words[2], f"line {line_number}") * FEMTOFARADS
        elif section == "*RES" and len(words) == 4:
            resistors.append((on_net(words[1], line_number), on_net(words[2], line_number),
                              number(words[3], f"line {line_number}")))
        elif keyword == "*D_NET":
            raise UpwaveError(f"SPEF net {net} has no *END before line {line_number}")
        else:
            raise UpwaveError(f"SPEF line {line_number}: {' '.join(words)} is not understood in net {net}")
    else:
        raise UpwaveError(f"SPEF net {net} has no *END")

    drivers = [node for node, driver in connections if driver]
    if len(drivers) != 1:
        raise UpwaveError(f"SPEF net {net} has {len(drivers)} drivers, not one")
    loads = tuple(node for node, driver in connections if not driver)
    if not loads:
        raise UpwaveError(f"SPEF net {net} has no load")
    return position, Network(net, drivers[0], loads, resistors, capacitors)


def read_file(path):
    path = Path(path)
    if not path.is_file():
        raise UpwaveError(f"SPEF file {path} is missing")
    try:
        return read(path.read_text())
    except UpwaveError as error:
        raise UpwaveError(f"{path}: {error}") from None
