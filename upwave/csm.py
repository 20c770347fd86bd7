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


def dut_nodes(bench, index, pin, output):
    nodes = []
    for port in bench.cell.ports:
        if port == pin:
            nodes.append(f"a{index}")
        elif port == output:
            nodes.append(f"y{index}")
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


def current_deck(bench, where, pin, output, grid):
    low, high = grid[0], grid[-1]
    copy = Copy(0, "output held by a source, pin swept", "0", "0", dut_nodes(bench, 0, pin, output))
    analysis = f"dc va0 {low:.6g} {high:.6g} {STEP} vy0 {low:.6g} {high:.6g} {STEP}"
    return deck(bench, f"current table of {where}, {pin} and {output}", [copy], analysis, "v(a0)",
                ["v(a0)", "v(y0)", "i(vy0)"], "current.txt", len(grid) ** 2 + 10)


def charge_deck(bench, where, pin, output, grid):
    """Rows: the output held at each grid value and the pin ramped across the table; then two columns, the
    pin held at its lowest and highest value and the output ramped."""
    low, high = grid[0], grid[-1]
    time = ramp_time(grid)
    copies = [Copy(index, f"row {index}: {output} held at {volts:.6g} V", ramp(low, high, time), f"{volts:.6g}",
                   dut_nodes(bench, index, pin, output)) for index, volts in enumerate(grid)]
    for held in (low, high):
        index = len(copies)
        copies.append(Copy(index, f"column: {pin} held at {held:.6g} V", f"{held:.6g}", ramp(low, high, time),
                           dut_nodes(bench, index, pin, output)))
    vectors = ["v(a0)"] + [f"i({source}{copy.id})" for copy in copies for source in ("va", "vy")]
    stop = START + time + 5e-12
    analysis = f"tran {MAX_STEP / 2:.4g} {stop:.6g} 0 {MAX_STEP:.4g}"
    points = int(4 * stop / MAX_STEP)
    return deck(bench, f"charge rows of {where}, {pin} and {output}", copies, analysis, "time",
                vectors, "charges.txt", points)


def current_table(columns, grid):
    """[pin index][output index] of current pushed out of the output, from the nested sweep."""
    size = len(grid)
    if len(columns) != 4 or len(columns[0]) != size * size:
        raise UpwaveError(f"current sweep gave {len(columns[0]) if columns else 0} points, not {size * size}")
    pin = np.asarray(columns[1]).reshape(size, size)
    out = np.asarray(columns[2]).reshape(size, size)
    expected_pin, expected_out = np.meshgrid(grid, grid)
    if np.abs(pin - expected_pin).max() > 1e-6 or np.abs(out - expected_out).max() > 1e-6:
        raise UpwaveError("current sweep: the pin is not the inner and the output the outer sweep")
    return np.asarray(columns[3]).reshape(size, size).T


def cumulative(time, current):
    return np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])


def at_grid(time, values, grid):
    """values sampled where the ramp crosses each grid voltage."""
    times = START + (np.asarray(grid) - grid[0]) * RAMP_PER_VOLT
    return np.interp(times, time, values)


def ramp_volts(time, grid):
    return np.interp(time, [0.0, START, START + ramp_time(grid)], [grid[0], grid[0], grid[-1]])


def charge_tables(columns, grid, current):
    """Q_pin[pin index][output index] and Q_out, charge drawn into each node, and the closure report.

    Q_out is taken net of the current table along the same waveform: Q_out = -integral(pushed - table) dt."""
    size = len(grid)
    if len(columns) != 2 + 2 * (size + 2):
        raise UpwaveError(f"charge rows gave {len(columns)} columns, not {2 + 2 * (size + 2)}")
    time = np.asarray(columns[0])
    if np.abs(np.asarray(columns[1]) - ramp_volts(time, grid)).max() > 1e-6:
        raise UpwaveError("charge rows: the pin's ramp is not the one the tables assume")
    swept = np.clip(ramp_volts(time, grid), grid[0], grid[-1])

    def copy_charges(index, table_current):
        drawn_pin = -np.asarray(columns[2 + 2 * index])
        pushed = np.asarray(columns[3 + 2 * index])
        return (at_grid(time, cumulative(time, drawn_pin), grid),
                at_grid(time, -cumulative(time, pushed - table_current), grid))

    pin_rows, out_rows = np.zeros((size, size)), np.zeros((size, size))
    for index in range(size):
        pin_rows[:, index], out_rows[:, index] = copy_charges(index, np.interp(swept, grid, current[:, index]))
    columns_found = [copy_charges(size + number, np.interp(swept, grid, current[held]))
                     for number, held in enumerate((0, size - 1))]
    (pin_offset, out_offset), (pin_close, out_close) = columns_found
    q_pin = pin_rows + pin_offset[None, :]
    q_out = out_rows + out_offset[None, :]
    closure = {}
    for name, table, close in (("pin", q_pin, pin_close), ("output", q_out, out_close)):
        miss = (table[-1] - table[-1, 0]) - (close - close[0])
        span = float(table.max() - table.min())
        worst = int(np.argmax(np.abs(miss)))
        closure[name] = {"worst": float(miss[worst]), "at_output": grid[worst], "span": span,
                         "bound": max(CLOSURE_SHARE * span, CLOSURE_FLOOR)}
    return q_pin, q_out, closure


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


def build(runner, bench, where, pin, output, margin=MARGIN):
    """The model of one single-stage arc: current and charge tables with their figures."""
    grid = voltage_grid(bench.vdd, margin)
    if len(grid) < LEAST_POINTS:
        raise UpwaveError(f"{where}: a table needs {LEAST_POINTS} points an axis")
    swept, rows = runner.run([current_deck(bench, where, pin, output, grid), charge_deck(bench, where, pin, output, grid)],
                             step="csm")
    current = current_table(swept["current.txt"], grid)
    q_pin, q_out, closure = charge_tables(rows["charges.txt"], grid, current)
    check_closure(closure, where)
    found = figures(grid, q_pin, q_out, bench.vdd)
    return {"cell": bench.cell.name, "corner": bench.corner.name, "vdd": bench.vdd, "temp": bench.corner.temp,
            "ports": bench.cell.ports, "pin": pin, "output": output, "side": bench.side, "grid": grid,
            "ramp": ramp_time(grid), "current": current.tolist(), "charge_pin": q_pin.tolist(), "charge_output": q_out.tolist(),
            "closure": closure, "figures": found, "constant": constant(found)}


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
