import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import UpwaveError, ngspice
from .bench import OPTIONS
from .store import write_atomic

STEP = 0.05
MARGIN = 0.6
RAMP_PER_VOLT = 100e-12
START = 50e-12
MAX_STEP = 1e-12
LEAST_POINTS = 4
CLOSURE_SHARE = 0.01
CLOSURE_FLOOR = 0.1e-15
SWINGS = {"20_80": (0.2, 0.8), "0_50": (0.0, 0.5), "50_80": (0.5, 0.8)}
# 1 V on a charge node stands for 1 fC
CHARGE_UNIT = 1e-15


@dataclass
class Copy:
    id: int
    note: str
    pin: str
    output: str
    nodes: str
    held: str = ""


def voltage_grid(vdd, margin=MARGIN, step=STEP):
    """Table points from margin below ground to margin above vdd."""
    count = int(round((vdd + 2 * margin) / step)) + 1
    grid = [round(-margin + index * step, 9) for index in range(count)]
    if abs(grid[-1] - (vdd + margin)) > 1e-9:
        raise UpwaveError(f"a {step} V step does not reach {vdd + margin:.3g} V from {-margin:.3g} V")
    return grid


def ramp_time(grid):
    return (grid[-1] - grid[0]) * RAMP_PER_VOLT


def ramp(low, high, time, start=START):
    return f"pwl(0 {low:.6g} {start:.9g} {low:.6g} {start + time:.9g} {high:.6g} {start + time + 1e-9:.9g} {high:.6g})"


def dut_nodes(bench, index, pin, output, held=None):
    nodes = []
    for port in bench.cell.ports:
        if port == pin:
            nodes.append(f"a{index}")
        elif port == output:
            nodes.append(f"y{index}")
        elif port == held:
            nodes.append(f"n{index}")
        elif port in bench.cell.supplies:
            nodes.append(f"sup_{port.lower()}")
        else:
            nodes.append("hi" if bench.side.get(port, 0) else "0")
    return " ".join(nodes)


def deck(bench, title, copies, analysis, scale, vectors, data, points):
    text = ngspice.render("csm.sp.j2", title=title, models=bench.models, netlist=str(bench.cell.netlist.resolve()),
                          temp=bench.corner.temp, options=OPTIONS, supplies=bench.supplies(), vdd=bench.vdd,
                          copies=copies, cell=bench.cell.name, analysis=analysis, scale=scale,
                          vectors=" ".join(vectors), data=data, points=points)
    return ngspice.Deck(title, text, ("n0",), models=True, owner=f"{bench.cell.name} {bench.corner.name}",
                        data=((data, len(vectors) + 1),))


def level_text(held):
    return f" with {held[0]} at {held[1]:.6g} V" if held else ""


def current_deck(bench, where, pin, output, grid, held=None):
    """held is (node, volts) of a third input that a source holds."""
    low, high = grid[0], grid[-1]
    node = held[0] if held else None
    copy = Copy(0, "output held by a source, pin swept", "0", "0", dut_nodes(bench, 0, pin, output, node),
                f"{held[1]:.6g}" if held else "")
    analysis = f"dc va0 {low:.6g} {high:.6g} {STEP} vy0 {low:.6g} {high:.6g} {STEP}"
    vectors = ["v(a0)", "v(y0)", "i(vy0)"] + (["i(vn0)"] if held else [])
    return deck(bench, f"current table of {where}, {pin} and {output}{level_text(held)}", [copy], analysis, "v(a0)",
                vectors, "current.txt", len(grid) ** 2 + 10)


def charge_deck(bench, where, pin, output, grid, held=None):
    """Rows: the output held at each grid value and the pin ramped across the table; then two columns, the
    pin held at its lowest and highest value and the output ramped."""
    low, high = grid[0], grid[-1]
    time = ramp_time(grid)
    node = held[0] if held else None
    level = f"{held[1]:.6g}" if held else ""
    copies = [Copy(index, f"row {index}: {output} held at {volts:.6g} V", ramp(low, high, time), f"{volts:.6g}",
                   dut_nodes(bench, index, pin, output, node), level) for index, volts in enumerate(grid)]
    for volts in (low, high):
        index = len(copies)
        copies.append(Copy(index, f"column: {pin} held at {volts:.6g} V", f"{volts:.6g}", ramp(low, high, time),
                           dut_nodes(bench, index, pin, output, node), level))
    sources = ("va", "vy", "vn") if held else ("va", "vy")
    vectors = ["v(a0)"] + [f"i({source}{copy.id})" for copy in copies for source in sources]
    stop = START + time + 5e-12
    analysis = f"tran {MAX_STEP / 2:.4g} {stop:.6g} 0 {MAX_STEP:.4g}"
    points = int(4 * stop / MAX_STEP)
    return deck(bench, f"charge rows of {where}, {pin} and {output}{level_text(held)}", copies, analysis, "time",
                vectors, "charges.txt", points)


def level_deck(bench, where, pin, output, grid, node, levels):
    """The third input ramped across its levels, once with pin and output at their lowest and once at their highest."""
    time = ramp_time(levels)
    copies = [Copy(index, f"{node} ramped, {pin} and {output} held at {volts:.6g} V", f"{volts:.6g}", f"{volts:.6g}",
                   dut_nodes(bench, index, pin, output, node), ramp(levels[0], levels[-1], time))
              for index, volts in enumerate((grid[0], grid[-1]))]
    vectors = ["v(n0)"] + [f"i({source}{copy.id})" for copy in copies for source in ("va", "vy", "vn")]
    stop = START + time + 5e-12
    analysis = f"tran {MAX_STEP / 2:.4g} {stop:.6g} 0 {MAX_STEP:.4g}"
    return deck(bench, f"{node} levels of {where}, {pin} and {output}", copies, analysis, "time", vectors,
                "levels.txt", int(4 * stop / MAX_STEP))


def current_table(columns, grid, held=False):
    """[pin index][output index] of current pushed out of the output, from the nested sweep; with held, also the
    current pushed out of the cell into the held node."""
    size = len(grid)
    width = 5 if held else 4
    if len(columns) != width or len(columns[0]) != size * size:
        raise UpwaveError(f"current sweep gave {len(columns[0]) if columns else 0} points in {len(columns)} columns, "
                          f"not {size * size} in {width}")
    pin = np.asarray(columns[1]).reshape(size, size)
    out = np.asarray(columns[2]).reshape(size, size)
    expected_pin, expected_out = np.meshgrid(grid, grid)
    if np.abs(pin - expected_pin).max() > 1e-6 or np.abs(out - expected_out).max() > 1e-6:
        raise UpwaveError("current sweep: the pin is not the inner and the output the outer sweep")
    current = np.asarray(columns[3]).reshape(size, size).T
    if held:
        return current, np.asarray(columns[4]).reshape(size, size).T
    return current


def cumulative(time, current):
    return np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])


def at_grid(time, values, grid):
    """values sampled where the ramp crosses each grid voltage."""
    times = START + (np.asarray(grid) - grid[0]) * RAMP_PER_VOLT
    return np.interp(times, time, values)


def ramp_volts(time, grid):
    return np.interp(time, [0.0, START, START + ramp_time(grid)], [grid[0], grid[0], grid[-1]])


def charge_tables(columns, grid, current, held_current=None):
    """Q_pin[pin index][output index] and Q_out, charge drawn into each node, and the closure report; with a held
    node, also its charge Q_held.

    Q_out is taken net of the current table along the same waveform: Q_out = -integral(pushed - table) dt, and
    Q_held likewise net of the held node's own current table."""
    size = len(grid)
    sources = 3 if held_current is not None else 2
    if len(columns) != 2 + sources * (size + 2):
        raise UpwaveError(f"charge rows gave {len(columns)} columns, not {2 + sources * (size + 2)}")
    time = np.asarray(columns[0])
    if np.abs(np.asarray(columns[1]) - ramp_volts(time, grid)).max() > 1e-6:
        raise UpwaveError("charge rows: the pin's ramp is not the one the tables assume")
    swept = np.clip(ramp_volts(time, grid), grid[0], grid[-1])
    tables = (current,) if held_current is None else (current, held_current)

    def copy_charges(index, along):
        first = 2 + sources * index
        drawn_pin = -np.asarray(columns[first])
        found = [at_grid(time, cumulative(time, drawn_pin), grid)]
        for offset, table_current in enumerate(along, 1):
            pushed = np.asarray(columns[first + offset])
            found.append(at_grid(time, -cumulative(time, pushed - table_current), grid))
        return found

    rows = [np.zeros((size, size)) for _ in range(sources)]
    for index in range(size):
        for table, found in zip(rows, copy_charges(index, [np.interp(swept, grid, one[:, index]) for one in tables])):
            table[:, index] = found
    offsets, closing = (copy_charges(size + number, [np.interp(swept, grid, one[held]) for one in tables])
                        for number, held in enumerate((0, size - 1)))
    names = ("pin", "output", "held")[:sources]
    charges = [table + offset[None, :] for table, offset in zip(rows, offsets)]
    closure = {}
    for name, table, close in zip(names, charges, closing):
        miss = (table[-1] - table[-1, 0]) - (close - close[0])
        closure[name] = closure_entry(miss, grid, float(table.max() - table.min()))
    if held_current is None:
        return charges[0], charges[1], closure
    return charges[0], charges[1], charges[2], closure


def closure_entry(miss, axis, span):
    worst = int(np.argmax(np.abs(miss)))
    return {"worst": float(miss[worst]), "at_output": axis[worst], "span": span,
            "bound": max(CLOSURE_SHARE * span, CLOSURE_FLOOR)}


def check_closure(closure, where):
    for name, found in closure.items():
        if not math.isfinite(found["worst"]) or abs(found["worst"]) > found["bound"]:
            raise UpwaveError(f"{where}: the {name} charge's closing column misses its rows by "
                              f"{found['worst'] * 1e15:.3g} fC at the output's {found['at_output']:.3g} V "
                              f"(bound {found['bound'] * 1e15:.3g} fC)")


def lookup(grid, table, pin, output):
    """Bilinear value of a [pin][output] table on the uniform grid; outside the table is an error."""
    grid = np.asarray(grid, float)
    table = np.asarray(table, float)
    if table.shape != (len(grid), len(grid)):
        raise UpwaveError(f"table of shape {table.shape} does not match its {len(grid)}-point grid")
    for name, volts in (("pin", pin), ("output", output)):
        if not grid[0] - 1e-9 <= volts <= grid[-1] + 1e-9:
            raise UpwaveError(f"{name} voltage {volts:.4g} V is outside the table, {grid[0]:.3g} to {grid[-1]:.3g} V")
    i = min(max(int(np.searchsorted(grid, pin)) - 1, 0), len(grid) - 2)
    j = min(max(int(np.searchsorted(grid, output)) - 1, 0), len(grid) - 2)
    u = (pin - grid[i]) / (grid[i + 1] - grid[i])
    v = (output - grid[j]) / (grid[j + 1] - grid[j])
    return float((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
                 + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


def swing_volts(vdd, edge, swing):
    low, high = SWINGS[swing]
    if edge == "rise":
        return vdd * low, vdd * high
    return vdd * (1 - low), vdd * (1 - high)


def figures(grid, q_pin, q_out, vdd, inverting=True):
    """Equivalent capacitances dQ/dV over each swing of both edges, and both Miller cross terms.

    The pin's figure holds the output at the rail it starts from, and the output's holds the pin at the rail
    it ends at; the Miller terms hold the other node the same way."""
    found = {"input": {}, "output": {}, "miller_pin_to_output": {}, "miller_output_to_pin": {}}
    for edge in ("rise", "fall"):
        out_edge = ("fall" if edge == "rise" else "rise") if inverting else edge
        out_start = vdd if out_edge == "fall" else 0.0
        pin_end = vdd if edge == "rise" else 0.0
        for swing in SWINGS:
            first, last = swing_volts(vdd, edge, swing)
            change = last - first
            found["input"][f"{edge}_{swing}"] = (lookup(grid, q_pin, last, out_start) - lookup(grid, q_pin, first, out_start)) / change
            found["miller_pin_to_output"][f"{edge}_{swing}"] = (lookup(grid, q_out, last, out_start)
                                                                - lookup(grid, q_out, first, out_start)) / change
            first, last = swing_volts(vdd, out_edge, swing)
            change = last - first
            found["output"][f"{out_edge}_{swing}"] = (lookup(grid, q_out, pin_end, last) - lookup(grid, q_out, pin_end, first)) / change
            found["miller_output_to_pin"][f"{out_edge}_{swing}"] = (lookup(grid, q_pin, pin_end, last)
                                                                    - lookup(grid, q_pin, pin_end, first)) / change
    return found


def constant(found):
    """Constant input, output and Miller capacitors from the 20-80 percent figures, kept as a report column."""
    miller = -float(np.mean([found["miller_pin_to_output"][f"{edge}_20_80"] for edge in ("rise", "fall")]))
    pin = float(np.mean([found["input"][f"{edge}_20_80"] for edge in ("rise", "fall")])) - miller
    out = float(np.mean([found["output"][f"{edge}_20_80"] for edge in ("rise", "fall")])) - miller
    return {"pin": pin, "output": out, "miller": miller}


def build(runner, bench, where, pin, output, margin=MARGIN, held=None, closure_gate=True):
    """The model of one stage: current and charge tables over pin and output voltage, with their figures.

    held is (node, levels) for a third input that stays live in playback: the tables are swept at each level with the
    node held by a source, and a ramp of the node across its levels, with pin and output at their lowest, joins the
    levels' charges.

    A stage with a node inside its stack draws that node's charge through whichever of its devices conduct, so its
    charge depends on the path taken and its closing column is reported rather than held (closure_gate False)."""
    grid = voltage_grid(bench.vdd, margin)

    def closed(closure, what):
        if closure_gate:
            check_closure(closure, what)

    if len(grid) < LEAST_POINTS:
        raise UpwaveError(f"{where}: a table needs {LEAST_POINTS} points an axis")
    if held is None:
        swept, rows = runner.run([current_deck(bench, where, pin, output, grid),
                                  charge_deck(bench, where, pin, output, grid)], step="csm")
        current = current_table(swept["current.txt"], grid)
        q_pin, q_out, closure = charge_tables(rows["charges.txt"], grid, current)
        closed(closure, where)
        found = figures(grid, q_pin, q_out, bench.vdd)
        return {"cell": bench.cell.name, "corner": bench.corner.name, "vdd": bench.vdd, "temp": bench.corner.temp,
                "ports": bench.cell.ports, "pin": pin, "output": output, "side": bench.side, "grid": grid,
                "ramp": ramp_time(grid), "current": current.tolist(), "charge_pin": q_pin.tolist(),
                "charge_output": q_out.tolist(), "closure": closure, "figures": found, "constant": constant(found)}

    node, levels = held
    if len(levels) < LEAST_POINTS or any(b <= a for a, b in zip(levels, levels[1:])):
        raise UpwaveError(f"{where}: the levels of {node} are not {LEAST_POINTS} or more rising values: {levels}")
    decks = []
    for volts in levels:
        decks += [current_deck(bench, where, pin, output, grid, (node, volts)),
                  charge_deck(bench, where, pin, output, grid, (node, volts))]
    decks.append(level_deck(bench, where, pin, output, grid, node, levels))
    found = runner.run(decks, step="csm")
    currents, charges, closures, level_closure = level_tables(
        grid, levels, [one["current.txt"] for one in found[0:-1:2]], [one["charges.txt"] for one in found[1:-1:2]],
        found[-1]["levels.txt"])
    for volts, closure in zip(levels, closures):
        closed(closure, f"{where} with {node} at {volts:.3g} V")
    closed(level_closure, f"{where} across the levels of {node}")
    rest = int(np.argmin(np.abs(np.asarray(levels))))
    q_pin, q_out = charges[rest][0], charges[rest][1]
    figures_found = figures(grid, q_pin, q_out, bench.vdd)
    return {"cell": bench.cell.name, "corner": bench.corner.name, "vdd": bench.vdd, "temp": bench.corner.temp,
            "ports": bench.cell.ports, "pin": pin, "output": output, "side": bench.side, "grid": grid,
            "ramp": ramp_time(grid), "held": {"node": node, "levels": list(levels), "rest": levels[rest]},
            "current": [current.tolist() for current, _ in currents],
            "held_current": [held_current.tolist() for _, held_current in currents],
            "charge_pin": [one[0].tolist() for one in charges], "charge_output": [one[1].tolist() for one in charges],
            "charge_held": [one[2].tolist() for one in charges],
            "closure": {**{f"{name} across the levels": entry for name, entry in level_closure.items()},
                        **{f"{name} at {volts:.3g} V": entry for volts, closure in
                                                    zip(levels, closures) for name, entry in closure.items()}},
            "figures": figures_found, "constant": constant(figures_found)}


def level_tables(grid, levels, sweeps, rows, ramps):
    """Each level's current tables and charge tables, the charges joined across the levels by the level ramps, with
    each level's closure and that of the levels."""
    currents, charges, closures = [], [], []
    for sweep, row in zip(sweeps, rows):
        current, held_current = current_table(sweep, grid, held=True)
        q_pin, q_out, q_held, closure = charge_tables(row, grid, current, held_current)
        currents.append((current, held_current))
        charges.append([q_pin, q_out, q_held])
        closures.append(closure)
    offsets, level_closure = level_charges(ramps, levels, currents, charges)
    charges = [[table + offset for table, offset in zip(level, shift)] for level, shift in zip(charges, offsets)]
    return currents, charges, closures, level_closure


def level_charges(columns, levels, currents, charges):
    """The charge of each node at the lowest pin and output across the held node's levels, and the closure of the
    same ramp at the highest pin and output against the tables."""
    count = len(levels)
    if len(columns) != 2 + 3 * 2:
        raise UpwaveError(f"level ramps gave {len(columns)} columns, not 8")
    time = np.asarray(columns[0])
    if np.abs(np.asarray(columns[1]) - ramp_volts(time, levels)).max() > 1e-6:
        raise UpwaveError("level ramps: the held node's ramp is not the one the tables assume")
    swept = np.clip(ramp_volts(time, levels), levels[0], levels[-1])

    def along(copy, corner):
        first = 2 + 3 * copy
        drawn_pin = -np.asarray(columns[first])
        pushed_out, pushed_held = np.asarray(columns[first + 1]), np.asarray(columns[first + 2])
        out_table = np.interp(swept, levels, [current[corner][corner] for current, _ in currents])
        held_table = np.interp(swept, levels, [held[corner][corner] for _, held in currents])
        return [at_grid(time, cumulative(time, drawn_pin), levels),
                at_grid(time, -cumulative(time, pushed_out - out_table), levels),
                at_grid(time, -cumulative(time, pushed_held - held_table), levels)]

    low, high = along(0, 0), along(1, -1)
    offsets = [[low[node][number] for node in range(3)] for number in range(count)]
    closure = {}
    for node, name in enumerate(("pin", "output", "held")):
        tables = np.asarray([charges[number][node][-1, -1] + offsets[number][node] for number in range(count)])
        miss = (tables - tables[0]) - (high[node] - high[node][0])
        span = float(max(np.ptp(np.asarray([one[node] for one in charges])), np.ptp(low[node])))
        closure[name] = closure_entry(miss, levels, span)
    return offsets, closure


def table_text(grid, values, title):
    """A table2d file: x is the pin voltage, y the output voltage, one line a y value."""
    values = np.asarray(values, float)
    if values.shape != (len(grid), len(grid)):
        raise UpwaveError(f"{title}: table of shape {values.shape} for a {len(grid)}-point grid")
    if len(grid) < LEAST_POINTS:
        raise UpwaveError(f"{title}: table2d needs {LEAST_POINTS} points an axis")
    numbers = " ".join(f"{volts:.6g}" for volts in grid)
    lines = [f"* {title}", "*x", str(len(grid)), "*y", str(len(grid)), "*x row", numbers, "*y column", numbers]
    lines += [" ".join(f"{value:.9g}" for value in values[:, column]) for column in range(len(grid))]
    return "\n".join(lines) + "\n"


def table3d_text(grid, levels, values, title):
    """A table3d file: x the pin voltage, y the output voltage, z the held node's level; one table a level."""
    values = np.asarray(values, float)
    if values.shape != (len(levels), len(grid), len(grid)):
        raise UpwaveError(f"{title}: table of shape {values.shape} for {len(levels)} levels of a {len(grid)}-point grid")
    if min(len(grid), len(levels)) < LEAST_POINTS:
        raise UpwaveError(f"{title}: table3d needs {LEAST_POINTS} points an axis")
    numbers = " ".join(f"{volts:.6g}" for volts in grid)
    lines = [f"* {title}", "*x", str(len(grid)), "*y", str(len(grid)), "*z", str(len(levels)), "*x row", numbers,
             "*y column", numbers, "*z tables", " ".join(f"{volts:.6g}" for volts in levels)]
    for level in values:
        lines.append("*table")
        lines += [" ".join(f"{value:.9g}" for value in level[:, column]) for column in range(len(grid))]
    return "\n".join(lines) + "\n"


def subcircuit(model, files, constant_form=False):
    """Playback subcircuit with the cell's port order; file paths as ngspice will read them."""
    ports = model["ports"]
    ground = next((port for port in ports if port.upper() == "VGND"), None)
    if ground is None:
        raise UpwaveError(f"{model['cell']} has no VGND port to hold the model's voltages against")
    pin, output = model["pin"], model["output"]
    name = model["cell"]
    # the constant form is a report column: a case that takes it past the table is marked in the report from
    # its measured extremes, rather than stopping every other case of its deck
    verbose = 0 if constant_form else 1
    lines = [f".subckt {name} {' '.join(ports)}",
             f"acurrent %vd({pin} {ground}) %vd({output} {ground}) %id({ground} {output}) {name}_current",
             f".model {name}_current table2d (offset=0 gain=1 order=2 verbose={verbose} file=\"{files['current']}\")"]
    if constant_form:
        caps = model["constant"]
        lines += [f"cpin {pin} {ground} {caps['pin']:.6g}", f"coutput {output} {ground} {caps['output']:.6g}",
                  f"cmiller {pin} {output} {caps['miller']:.6g}"]
    else:
        for node, key in ((pin, "charge_pin"), (output, "charge_output")):
            lines += [f"a{key} %vd({pin} {ground}) %vd({output} {ground}) %v({key}) {name}_{key}",
                      f".model {name}_{key} table2d (offset=0 gain=1 order=2 verbose=1 file=\"{files[key]}\")",
                      f"c{key} {key} {key}_sense 1f",
                      f"v{key} {key}_sense {ground} 0",
                      f"f{key} {node} {ground} v{key} 1"]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def write(model, folder):
    """Tables, the JSON record and both playback subcircuits of one model."""
    folder = Path(folder)
    name = model["cell"]
    files = {}
    for key, scale in (("current", 1.0), ("charge_pin", CHARGE_UNIT), ("charge_output", CHARGE_UNIT)):
        path = folder / f"{name}.{key}.table"
        write_atomic(path, table_text(model["grid"], np.asarray(model[key]) / scale,
                                      f"{key} of {name} at {model['corner']}, generated by upwave csm"))
        files[key] = str(path.resolve())
    write_atomic(folder / f"{name}.json", json.dumps(model))
    header = f"* current-source model of {name} at {model['corner']}, {model['temp']} C, generated by upwave csm\n"
    write_atomic(folder / f"{name}.sp", header + subcircuit(model, files))
    write_atomic(folder / f"{name}.constant.sp", header.replace("model", "model with constant capacitors")
                 + subcircuit(model, files, constant_form=True))
    return folder / f"{name}.sp"
