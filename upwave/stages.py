"""Channel-connected stages of a cell, and the netlist copy of each stage that its current-source model is swept on."""
import re
from dataclasses import dataclass
from pathlib import Path

from . import UpwaveError
from .cells import Cell, devices
from .store import write_atomic

CAPACITOR = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)


@dataclass(frozen=True)
class Stage:
    """One channel-connected group: its devices, the nets it switches, its gate inputs and the net it drives."""
    index: int
    devices: tuple
    nets: frozenset
    inputs: tuple
    output: str
    capacitors: tuple = ()


@dataclass(frozen=True)
class Split:
    cell: Cell
    stages: tuple
    internal: tuple
    coupling: tuple
    held: tuple


def capacitors(netlist_text):
    """(name, net, net, farad) of every capacitor line."""
    found = []
    for line in netlist_text.splitlines():
        match = CAPACITOR.match(line.strip())
        if match:
            found.append((match.group(1), match.group(2), match.group(3), spice_number(match.group(4))))
    return found


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnuma]?)", text.strip().lower())
    if not match:
        raise UpwaveError(f"capacitor value {text!r} is not a number")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def groups(cell, netlist_text):
    """Device lines grouped by channel connection: sources and drains joined, supplies excluded."""
    lines = [line for line in netlist_text.splitlines() if len(line.split()) >= 6 and line.split()[0][:1].upper() == "X"]
    found = devices(netlist_text)
    if not found:
        raise UpwaveError(f"{cell.name}: the netlist has no devices")
    parent = {}

    def root(node):
        while parent.setdefault(node, node) != node:
            node = parent[node]
        return node

    for drain, _, source, _ in found:
        if drain not in cell.supplies and source not in cell.supplies:
            parent[root(drain)] = root(source)
    grouped = {}
    for line, (drain, gate, source, _) in zip(lines, found):
        switched = [node for node in (drain, source) if node not in cell.supplies]
        if not switched:
            raise UpwaveError(f"{cell.name}: device {line.split()[0]} joins two supplies")
        entry = grouped.setdefault(root(switched[0]), {"lines": [], "nets": set(), "gates": set()})
        entry["lines"].append(line)
        entry["nets"].update(switched)
        entry["gates"].add(gate)
    return list(grouped.values())


def split(cell, netlist_text, expected=None):
    """The stages from the inputs to the output, each with the net it drives; every capacitor is given to one stage,
    kept between two model nodes as a plain capacitor, or held on a stage with its far end at a fixed level."""
    if len(cell.outputs) != 1:
        raise UpwaveError(f"{cell.name}: stages are found for one output, it has {len(cell.outputs)}")
    found = groups(cell, netlist_text)
    if expected is not None and len(found) != expected:
        sizes = ", ".join(f"{len(entry['lines'])} devices" for entry in found)
        raise UpwaveError(f"{cell.name}: the netlist splits into {len(found)} channel-connected stages ({sizes}), "
                          f"where {expected} were expected")
    gates = set().union(*(entry["gates"] for entry in found))
    for entry in found:
        driven = sorted(net for net in entry["nets"] if net in cell.outputs or (net in gates and net not in cell.ports))
        if len(driven) != 1:
            raise UpwaveError(f"{cell.name}: a channel-connected group of {len(entry['lines'])} devices drives "
                              f"{len(driven)} stage nets ({', '.join(driven) or 'none'}), not one")
        entry["output"] = driven[0]
        stray = sorted(net for net in entry["gates"] if net not in cell.ports and not any(net in other["nets"] for other in found))
        if stray:
            raise UpwaveError(f"{cell.name}: gate net {', '.join(stray)} is driven by no stage")
    depth = {}

    def level(entry, seen=()):
        key = entry["output"]
        if key in seen:
            raise UpwaveError(f"{cell.name}: the stage driving {key} feeds back on itself")
        if key not in depth:
            before = [other for other in found if other["output"] in entry["gates"]]
            depth[key] = 1 + max((level(other, seen + (key,)) for other in before), default=0)
        return depth[key]

    ordered = sorted(found, key=lambda entry: (level(entry), entry["output"]))
    if ordered[-1]["output"] != cell.outputs[0] or sum(entry["output"] == cell.outputs[0] for entry in found) != 1:
        raise UpwaveError(f"{cell.name}: output {cell.outputs[0]} is not driven by the last stage alone")
    internal = tuple(entry["output"] for entry in ordered[:-1])
    stages = [Stage(number + 1, tuple(entry["lines"]), frozenset(entry["nets"]),
                    tuple(sorted(entry["gates"], key=lambda net: (net not in cell.ports, net))), entry["output"])
              for number, entry in enumerate(ordered)]
    given, coupling, held = assign(cell, stages, capacitors(netlist_text), internal)
    stages = tuple(Stage(stage.index, stage.devices, stage.nets, stage.inputs, stage.output, tuple(given[stage.index]))
                   for stage in stages)
    return Split(cell, stages, internal, tuple(coupling), tuple(held))


def assign(cell, stages, caps, internal):
    """Each capacitor to exactly one place (row 41 of the design review).

    On an internal net: to the stage driving it when the far end is that stage's input or net, else to the stage it
    feeds.
    Elsewhere: to the one stage that holds both ends (a supply counts as held by every stage); between model nodes of
    two stages, kept as a plain capacitor; otherwise to the stage that holds the far end's net, which its sweep
    holds at a fixed level."""
    given = {stage.index: [] for stage in stages}
    coupling, held = [], []
    model_nodes = set(cell.ports) | set(internal)

    def owners(net):
        if net in cell.supplies:
            return {stage.index for stage in stages}
        return {stage.index for stage in stages if net in stage.nets or net in stage.inputs}

    for cap in caps:
        _, first, second, _ = cap
        for net in (first, second):
            if net not in cell.supplies and not owners(net):
                raise UpwaveError(f"{cell.name}: capacitor {cap[0]} ends on net {net}, which no stage touches")
        node = next((net for net in (first, second) if net in internal), None)
        if node is not None:
            other = second if node == first else first
            driver = next(stage for stage in stages if stage.output == node)
            fed = [stage for stage in stages if node in stage.inputs]
            target = driver if other in driver.inputs or other in driver.nets or not fed else fed[0]
            given[target.index].append(cap)
            continue
        both = owners(first) & owners(second)
        if both:
            given[min(both)].append(cap)
        elif first in model_nodes and second in model_nodes:
            coupling.append(cap)
        elif first in model_nodes or second in model_nodes:
            inner = first if first not in model_nodes else second
            target = min(owners(inner))
            given[target].append(cap)
            held.append((cap, target))
        else:
            raise UpwaveError(f"{cell.name}: capacitor {cap[0]} joins {first} and {second}, nets inside two stages")
    return given, coupling, held


def port_list(split):
    return list(split.cell.ports) + [net for net in split.internal if net not in split.cell.ports]


def copy_text(split, index):
    """A subcircuit that holds only stage index's devices and capacitors, with the internal nets as ports."""
    stage = next((stage for stage in split.stages if stage.index == index), None)
    if stage is None:
        raise UpwaveError(f"{split.cell.name} has no stage {index}")
    name = copy_name(split.cell.name, index)
    lines = [f"* stage {index} of {split.cell.name}: {len(stage.devices)} devices driving {stage.output}, "
             f"generated by upwave stages", f".subckt {name} {' '.join(port_list(split))}"]
    lines += list(stage.devices)
    lines += [f"{cap[0]} {cap[1]} {cap[2]} {cap[3]:.6g}" for cap in stage.capacitors]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def whole_text(split):
    """The whole cell with its internal nets as ports, so that a source can force them."""
    name = f"{split.cell.name}__open"
    text = split.cell.netlist.read_text()
    body = re.search(rf"^\.subckt\s+{re.escape(split.cell.name)}\s[^\n]*\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise UpwaveError(f"{split.cell.name}: no subcircuit body in {split.cell.netlist}")
    return (f"* {split.cell.name} with its internal nets as ports, generated by upwave stages\n"
            f".subckt {name} {' '.join(port_list(split))}\n{body.group(1)}.ends\n")


def copy_name(cell_name, index):
    return f"{cell_name}__stage{index}"


def write_copies(split, folder):
    """The stage copies and the opened whole cell, as files; returns {index: Cell} of the copies."""
    folder = Path(folder)
    found = {}
    ports = port_list(split)
    for stage in split.stages:
        path = write_atomic(folder / f"{copy_name(split.cell.name, stage.index)}.spice", copy_text(split, stage.index))
        found[stage.index] = Cell(copy_name(split.cell.name, stage.index), Path(path), ports,
                                  [net for net in stage.inputs], [stage.output], list(split.cell.supplies))
    write_atomic(folder / f"{split.cell.name}__open.spice", whole_text(split))
    return found
