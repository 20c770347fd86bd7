import re
from dataclasses import dataclass
from pathlib import Path

from . import UpwaveError

POWER_ROLES = {"primary_power", "backup_power", "nwell"}


@dataclass
class Cell:
    name: str
    netlist: Path
    ports: list
    inputs: list
    outputs: list
    supplies: list

    @property
    def short(self):
        return self.name.split("__", 1)[-1]


def netlist_ports(path, name):
    path = Path(path)
    if not path.is_file():
        raise UpwaveError(f"{name}: no extracted netlist {path} (run upwave extract first)")
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", path.read_text(), re.M | re.I)
    if not match:
        raise UpwaveError(f"{name}: {path} has no .subckt {name}")
    return match.group(1).split()


def verilog_directions(kit, name):
    """Pin directions from the kit's Verilog model."""
    text = kit.verilog.read_text(errors="replace")
    start = re.search(rf"^module\s+{re.escape(name)}\s*\(", text, re.M)
    if not start:
        raise UpwaveError(f"{name} is not in the kit's Verilog {kit.verilog}")
    body = text[start.end():text.index("endmodule", start.end())]
    directions = {}
    for direction, names in re.findall(r"^\s*(input|output|inout)\s+([^;]+);", body, re.M):
        for pin in names.replace(",", " ").split():
            directions[pin] = direction
    return directions


def load(kit, name, folder="build/extracted"):
    netlist = Path(folder) / f"{name}.spice"
    ports = netlist_ports(netlist, name)
    directions = verilog_directions(kit, name)
    absent = [port for port in directions if port not in ports]
    supplies_absent = [port for port in absent if port in kit.supplies]
    if supplies_absent:
        raise UpwaveError(f"{name}: {netlist} lacks supply port {', '.join(supplies_absent)} of the kit's Verilog model, "
                          "so it cannot be driven from its own source")
    if absent:
        raise UpwaveError(f"{name}: {netlist} lacks port {', '.join(absent)} of the kit's Verilog model")
    supplies = [port for port in ports if port in kit.supplies]
    unknown = [port for port in ports if port not in kit.supplies and port not in directions]
    if unknown:
        raise UpwaveError(f"{name}: port {', '.join(unknown)} is neither a signal of the Verilog model nor a supply of kit {kit.name}")
    for port in ports:
        if port in directions and directions[port] != "output" and port not in kit.supplies and port.upper() in ("VPWR", "VGND", "KAPWR", "VPB", "VNB"):
            raise UpwaveError(f"{name}: supply port {port} has no role in kit {kit.name}")
    inputs = [port for port in ports if directions.get(port) == "input" and port not in kit.supplies]
    outputs = [port for port in ports if directions.get(port) == "output"]
    return Cell(name, netlist, ports, inputs, outputs, supplies)


def supply_volts(kit, port, vdd):
    return vdd if kit.role(port) in POWER_ROLES else 0.0


def devices(netlist_text):
    """(drain, gate, source, body) of every device line of a netlist."""
    found = []
    for line in netlist_text.splitlines():
        tokens = line.split()
        if len(tokens) >= 6 and tokens[0][:1].upper() == "X":
            found.append(tuple(tokens[1:5]))
    return found


def device_models(netlist_text):
    """The model or subcircuit name of every device line of a netlist that the netlist does not define itself."""
    defined = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", netlist_text, re.M | re.I)}
    return {line.split()[5] for line in netlist_text.splitlines()
            if line[:1].upper() == "X" and len(line.split()) >= 6 and line.split()[5].lower() not in defined}


def stages(cell, netlist_text):
    """The number of channel-connected stages from an input to the output, the longest way."""
    parent = {}

    def root(node):
        while parent.setdefault(node, node) != node:
            node = parent[node]
        return node

    found = devices(netlist_text)
    for drain, _, source, _ in found:
        if drain not in cell.supplies and source not in cell.supplies:
            parent[root(drain)] = root(source)
    gates = {}
    for drain, gate, source, _ in found:
        for node in (drain, source):
            if node not in cell.supplies:
                gates.setdefault(root(node), set()).add(gate)
    depth = {}

    def stage_depth(node, seen=()):
        group = root(node)
        if group in seen:
            raise UpwaveError(f"{cell.name}: stage of node {node} feeds back on itself")
        if group not in depth:
            inner = [gate for gate in gates.get(group, ()) if gate not in cell.ports]
            depth[group] = 1 + max((stage_depth(gate, seen + (group,)) for gate in inner), default=0)
        return depth[group]

    if len(cell.outputs) != 1:
        raise UpwaveError(f"{cell.name}: stages are counted for one output, it has {len(cell.outputs)}")
    if root(cell.outputs[0]) not in gates:
        raise UpwaveError(f"{cell.name}: no device drives output {cell.outputs[0]}")
    return stage_depth(cell.outputs[0])
