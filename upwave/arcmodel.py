"""The current-source model of one arc: its stages, each swept on a netlist copy of its own, and the playback
subcircuit that joins them through the internal node."""
import json
from pathlib import Path

import numpy as np

from . import UpwaveError, csm, ngspice, stages as stage_split
from .bench import Bench, OPTIONS
from .store import write_atomic

# the live side node of a second stage: about -0.4 to 0.4 V in nine steps (row 42 of the design review)
HELD_LEVELS = tuple(round(-0.4 + 0.1 * index, 9) for index in range(9))
NODE_BOUND = 0.18e-15


def internal_names(split):
    return {net: f"int{number}" for number, net in enumerate(split.internal, 1)}


def touched(split, index):
    stage = next(stage for stage in split.stages if stage.index == index)
    nets = set(stage.nets) | set(stage.inputs)
    for cap in stage.capacitors:
        nets.update(cap[1:3])
    return nets


def plan(split, pin, side):
    """[(stage index, swept pin, held internal node or None, side)] of the arc from pin, first stage first.

    A stage on the path is swept from the net that the arc moves; a stage whose input is an internal node that the
    arc does not move keeps that node live as a held axis, and the stage driving that node is modelled too."""
    cell = split.cell
    if pin not in cell.inputs:
        raise UpwaveError(f"{cell.name}: {pin} is not an input")
    moving, found = {pin}, []
    for stage in split.stages:
        swept = [net for net in stage.inputs if net in moving]
        if len(swept) > 1:
            raise UpwaveError(f"{cell.name}: stage {stage.index} has {len(swept)} inputs that the arc from {pin} moves")
        live = [net for net in stage.inputs if net in split.internal and net not in moving]
        if len(live) > 1:
            raise UpwaveError(f"{cell.name}: stage {stage.index} has {len(live)} live internal side inputs")
        if swept:
            found.append((stage.index, swept[0], live[0] if live else None))
            moving.add(stage.output)
        elif stage.output in (net for other in split.stages for net in other.inputs):
            found.append((stage.index, None, None))
    if not any(entry[1] for entry in found if entry[0] == split.stages[-1].index):
        raise UpwaveError(f"{cell.name}: the arc from {pin} does not reach {cell.outputs[0]}")
    result = []
    for index, swept, held in found:
        stage = next(stage for stage in split.stages if stage.index == index)
        if swept is None:
            # a stage off the arc's path: swept from its own port input, which the arc holds at its side value
            ports = [net for net in stage.inputs if net in cell.ports]
            if len(ports) != 1:
                raise UpwaveError(f"{cell.name}: stage {index} off the arc from {pin} has {len(ports)} port inputs, not one")
            swept = ports[0]
        near = touched(split, index)
        mine = {port: level for port, level in side.items() if port in near and port != swept}
        result.append((index, swept, held, mine))
    return result


def stage_bench(bench, cell, side):
    return Bench(bench.kit, bench.corner, cell, None, bench.models, side, bench.volts)


def build(runner, bench, where, pin, side, copies_folder, margin=csm.MARGIN, expected=None):
    """Every stage model of the arc from pin, on the copies written under copies_folder, and the node charge check."""
    cell = bench.cell
    split = stage_split.split(cell, cell.netlist.read_text(), expected)
    copies = stage_split.write_copies(split, copies_folder)
    names = internal_names(split)
    stage_models = []
    for index, swept, held, mine in plan(split, pin, side):
        copy = copies[index]
        output = copy.outputs[0]
        label = f"{where}, stage {index} ({swept} to {output})"
        stack = sorted(net for net in next(stage for stage in split.stages if stage.index == index).nets if net != output)
        model = csm.build(runner, stage_bench(bench, copy, mine), label, swept, output, margin,
                          (held, list(HELD_LEVELS)) if held else None, closure_gate=not stack)
        model["stage"] = index
        model["stack"] = stack
        switches(model, bench.vdd, label)
        model["nodes"] = {"pin": names.get(swept, swept), "output": names.get(output, output)}
        if held:
            model["nodes"]["held"] = names[held]
        stage_models.append(model)
    record = {"cell": cell.name, "corner": bench.corner.name, "vdd": bench.vdd, "temp": bench.corner.temp,
              "ports": cell.ports, "pin": pin, "output": cell.outputs[0], "side": dict(side), "stages": stage_models,
              "internal": names, "coupling": [[cap[0], names.get(cap[1], cap[1]), names.get(cap[2], cap[2]), cap[3]]
                                              for cap in split.coupling],
              "held_capacitors": [[cap[0], cap[1], cap[2], cap[3], index] for cap, index in split.held]}
    if len(stage_models) > 2:
        raise UpwaveError(f"{cell.name}: the arc from {pin} passes {len(stage_models)} stages; the node check takes two")
    if len(stage_models) == 2:
        record["node_check"] = node_check(runner, bench, where, split, record, copies_folder)
    return record


def switches(model, vdd, where):
    """The stage inverts: at the output's mid-rail it pushes current with its input low and draws it with the input
    high. A side input at the level that does not sensitise the arc leaves the stage stuck."""
    grid = model["grid"]
    current = model["current"]
    if "held" in model:
        current = current[model["held"]["levels"].index(model["held"]["rest"])]
    low, high = (csm.lookup(grid, current, volts, vdd / 2) for volts in (0.0, vdd))
    if not (low > 0 > high):
        side = ", ".join(f"{port} {'high' if level else 'low'}" for port, level in sorted(model["side"].items())) or "none"
        raise UpwaveError(f"{where} does not switch with its side inputs at their levels ({side}): at the output's "
                          f"{vdd / 2:.3g} V it pushes {low * 1e6:.3g} uA with its input low and {high * 1e6:.3g} uA high")


def node_check(runner, bench, where, split, record, copies_folder):
    """The internal node's charge in the whole cell, net of the driving stage's current, against the driving stage's
    output charge plus the charge of the stage it feeds (row 41 of the design review)."""
    first, second = record["stages"][0], record["stages"][1]
    node = split.internal[0]
    held_axis = "held" in second
    span = (HELD_LEVELS[0], HELD_LEVELS[-1]) if held_axis else (0.0, bench.vdd)
    fixed = {first["pin"]: 0.0 if first["pin"] == record["pin"] else bench.vdd * record["side"].get(first["pin"], 0),
             record["output"]: bench.vdd / 2}
    if second["pin"] != node:
        fixed[second["pin"]] = 0.0 if second["pin"] == record["pin"] else bench.vdd * record["side"].get(second["pin"], 0)
    time = (span[1] - span[0]) * csm.RAMP_PER_VOLT
    nodes = []
    for port in stage_split.port_list(split):
        if port == node:
            nodes.append("n0")
        elif port in fixed:
            nodes.append(f"f_{port.lower()}")
        elif port in split.cell.supplies:
            nodes.append(f"sup_{port.lower()}")
        else:
            nodes.append("hi" if record["side"].get(port, 0) else "0")
    stop = csm.START + time + 5e-12
    title = f"internal node charge of {where}"
    text = ngspice.render("node.sp.j2", title=title, models=bench.models,
                          netlist=str((Path(copies_folder) / f"{split.cell.name}__open.spice").resolve()),
                          temp=bench.corner.temp, options=OPTIONS, supplies=bench.supplies(), vdd=bench.vdd,
                          held=[(f"f_{port.lower()}", volts) for port, volts in fixed.items()],
                          ramp=csm.ramp(span[0], span[1], time), nodes=" ".join(nodes), cell=f"{split.cell.name}__open",
                          points=int(4 * stop / csm.MAX_STEP), step=csm.MAX_STEP, stop=stop)
    deck = ngspice.Deck(title, text, ("n0",), models=True, owner=f"{split.cell.name} {bench.corner.name}",
                        data=(("node.txt", 3),))
    columns = runner.run([deck], step="csm")[0]["node.txt"]
    if len(columns) != 3:
        raise UpwaveError(f"{where}: the internal node run gave {len(columns)} columns, not 3")
    time_axis, volts, pushed = (np.asarray(column) for column in columns)
    grid = first["grid"]
    pin_volts = fixed[first["pin"]]
    table = [csm.lookup(grid, first["current"], pin_volts, min(max(value, grid[0]), grid[-1])) for value in volts]
    cell_charge = -csm.cumulative(time_axis, pushed - np.asarray(table))[-1]
    driving = (csm.lookup(grid, first["charge_output"], pin_volts, span[1])
               - csm.lookup(grid, first["charge_output"], pin_volts, span[0]))
    if held_axis:
        fed = level_lookup(second, "charge_held", fixed[second["pin"]], fixed[record["output"]], span[1]) - \
            level_lookup(second, "charge_held", fixed[second["pin"]], fixed[record["output"]], span[0])
    else:
        grid2 = second["grid"]
        fed = (csm.lookup(grid2, second["charge_pin"], span[1], fixed[record["output"]])
               - csm.lookup(grid2, second["charge_pin"], span[0], fixed[record["output"]]))
    error = driving + fed - cell_charge
    return {"node": node, "from": span[0], "to": span[1], "held": {port: volts for port, volts in fixed.items()},
            "cell": float(cell_charge), "driving": float(driving), "fed": float(fed), "error": float(error),
            "bound": NODE_BOUND, "passed": bool(abs(error) <= NODE_BOUND)}


def level_lookup(model, key, pin, output, level):
    """A held-axis table's value, bilinear in pin and output and linear across the levels."""
    levels = model["held"]["levels"]
    if not levels[0] - 1e-9 <= level <= levels[-1] + 1e-9:
        raise UpwaveError(f"held voltage {level:.4g} V is outside the levels, {levels[0]:.3g} to {levels[-1]:.3g} V")
    upper = min(max(int(np.searchsorted(levels, level)), 1), len(levels) - 1)
    share = (level - levels[upper - 1]) / (levels[upper] - levels[upper - 1])
    below = csm.lookup(model["grid"], model[key][upper - 1], pin, output)
    above = csm.lookup(model["grid"], model[key][upper], pin, output)
    return below + share * (above - below)


def axes(record):
    """{model node: (lowest, highest)} that every table reading the node covers."""
    found = {}
    for model in record["stages"]:
        spans = [(model["nodes"]["pin"], model["grid"]), (model["nodes"]["output"], model["grid"])]
        if "held" in model:
            spans.append((model["nodes"]["held"], model["held"]["levels"]))
        for node, values in spans:
            low, high = found.get(node, (-np.inf, np.inf))
            found[node] = (max(low, values[0]), min(high, values[-1]))
    return found


def stem(record):
    return f"{record['cell']}.{record['pin']}"


def write(record, folder):
    """Tables, the JSON record and the playback subcircuit of one arc; a one-stage arc also gets its constant form."""
    folder = Path(folder)
    files = []
    for model in record["stages"]:
        mine = {}
        keys = ["current", "charge_pin", "charge_output"] + (["charge_held", "held_current"] if "held" in model else [])
        for key in keys:
            path = folder / f"{stem(record)}.s{model['stage']}.{key}.table"
            title = f"{key} of stage {model['stage']} of {record['cell']} at {record['corner']}, generated by upwave csm"
            scale = 1.0 if "current" in key else csm.CHARGE_UNIT
            if "held" in model:
                write_atomic(path, csm.table3d_text(model["grid"], model["held"]["levels"],
                                                    np.asarray(model[key]) / scale, title))
            else:
                write_atomic(path, csm.table_text(model["grid"], np.asarray(model[key]) / scale, title))
            mine[key] = str(path.resolve())
        files.append(mine)
    write_atomic(folder / f"{stem(record)}.json", json.dumps(record))
    header = (f"* current-source model of {record['cell']}, {record['pin']} to {record['output']}, at "
              f"{record['corner']}, {record['temp']} C, generated by upwave csm\n")
    target = write_atomic(folder / f"{stem(record)}.sp", header + subcircuit(record, files))
    if len(record["stages"]) == 1:
        single = {**record["stages"][0], "cell": record["cell"], "ports": record["ports"]}
        write_atomic(folder / f"{stem(record)}.constant.sp",
                     header.replace("model", "model with constant capacitors")
                     + csm.subcircuit(single, files[0], constant_form=True))
    return target


def subcircuit(record, files):
    """Each stage's current and charges as table elements, joined through the internal nodes, with the plain
    capacitors between model nodes of two stages."""
    ports = record["ports"]
    ground = next((port for port in ports if port.upper() == "VGND"), None)
    if ground is None:
        raise UpwaveError(f"{record['cell']} has no VGND port to hold the model's voltages against")
    name = record["cell"]
    lines = [f".subckt {name} {' '.join(ports)}"]
    for model, mine in zip(record["stages"], files):
        tag = f"s{model['stage']}"
        nodes = model["nodes"]
        axes = [nodes["pin"], nodes["output"]] + ([nodes["held"]] if "held" in model else [])
        inputs = " ".join(f"%vd({node} {ground})" for node in axes)
        kind = "table3d" if "held" in model else "table2d"
        lines.append(f"* stage {model['stage']}: {model['pin']} to {model['output']}"
                     + (f", {model['held']['node']} live" if "held" in model else ""))
        outputs = [("current", nodes["output"])] + ([("held_current", nodes["held"])] if "held" in model else [])
        for key, node in outputs:
            lines += [f"a{tag}{key} {inputs} %id({ground} {node}) {name}_{tag}_{key}",
                      f".model {name}_{tag}_{key} {kind} (offset=0 gain=1 order=2 verbose=1 file=\"{mine[key]}\")"]
        charges = [("charge_pin", nodes["pin"]), ("charge_output", nodes["output"])]
        charges += [("charge_held", nodes["held"])] if "held" in model else []
        for key, node in charges:
            aux = f"{tag}{key}"
            lines += [f"a{aux} {inputs} %v({aux}) {name}_{aux}",
                      f".model {name}_{aux} {kind} (offset=0 gain=1 order=2 verbose=1 file=\"{mine[key]}\")",
                      f"c{aux} {aux} {aux}_sense 1f", f"v{aux} {aux}_sense {ground} 0", f"f{aux} {node} {ground} v{aux} 1"]
    for cap in record["coupling"]:
        lines.append(f"c{cap[0].lower()} {cap[1]} {cap[2]} {cap[3]:.6g}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
