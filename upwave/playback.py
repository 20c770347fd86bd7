import re
import tomllib
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import UpwaveError, cells, extract, kit as kits, logic, ngspice
from .bench import OPTIONS, STEP_RAMP, crossing, edge_points, interval, levels, opposite, supply_node
from .cells import supply_volts
from .edges import EDGES, START, edge_start, slew_measure
from .readers import DeckError

RESISTOR = "resistor"
POINTS = 20000
PLACES = ("between", "below", "above")
# a value nearer an index point than this share of its interval lies at the point, not between
MARGIN = 0.1
TARGET = 0.01
SETTLED = 0.05
# the last level is read just inside the run, since a find at its very end can fall outside it
END = 0.999
# the end of the run: each case's input ramp twice over, five time constants of a resistor into its pin, then time
# for the output to settle; a case that has not settled by then fails
TAIL = 2e-9
TAIL_OHMS = 15e3
PIN_GUESS = 20e-15
CHARGE_UNIT = 1e-15

FIELDS = {"name": str, "cell": str, "driver": str, "edge": str, "load_ff": float, "ramp_ps": float, "ohms": float,
          "pin_ff": float, "target_ps": float, "slew_grid": str, "load_grid": str, "pin": str}
REQUIRED = ("name", "cell", "driver", "edge", "load_ff")
CHAIN_FIELDS = {"name": str, "cells": list, "driver": str, "edge": str, "load_ff": float, "ramp_ps": float, "ohms": float}
CHAIN_REQUIRED = ("name", "cells", "driver", "edge", "load_ff")
PROBE = re.compile(r"[^\s()=,;]+")


@dataclass(frozen=True)
class Case:
    """One input edge at the cell's pin: a kit driver's input ramp, or a step through a resistor."""
    name: str
    cell: str
    driver: str
    edge: str
    load: float
    ramp: float = 0.0
    ohms: float = 0.0
    pin_cap: float = 0.0
    target: float = 0.0
    slew_grid: str = ""
    load_grid: str = ""
    pin: str = ""

    def asdict(self):
        return asdict(self)


@dataclass(frozen=True)
class Chain:
    """Cells in series from a kit driver or a resistor step at the first cell's pin to a load on the last output."""
    name: str
    cells: tuple
    driver: str
    edge: str
    load: float
    ramp: float = 0.0
    ohms: float = 0.0

    def asdict(self):
        return {**asdict(self), "cells": list(self.cells)}


@dataclass(frozen=True)
class Stage:
    """A cell of one output, the input it is driven at, the levels that hold its other inputs, and whether the
    output inverts the driven input at those levels."""
    cell: cells.Cell
    inverting: bool
    pin: str = ""
    side: dict = field(default_factory=dict)


def load_cases(path, cell_names, drivers):
    """Every [[case]] of a case file, each checked; an entry that is missing a field or has a wrong one fails by name."""
    return load_entries(path, "case", lambda entry, where: one_case(entry, where, cell_names, drivers))


def load_chains(path, cell_names, drivers):
    """Every [[chain]] of a chain file, checked as load_cases checks cases."""
    return load_entries(path, "chain", lambda entry, where: one_chain(entry, where, cell_names, drivers))


def load_entries(path, key, one):
    path = Path(path)
    if not path.is_file():
        raise UpwaveError(f"no {key} file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise UpwaveError(f"{path} is not valid TOML: {error}") from None
    entries = data.get(key)
    if not isinstance(entries, list) or not entries:
        raise UpwaveError(f"{path} has no [[{key}]] entries")
    found, seen = [], set()
    for number, entry in enumerate(entries, 1):
        where = f"{path}: {key} {number}" + (f" ({entry['name']})" if isinstance(entry, dict) and "name" in entry else "")
        item = one(entry, where)
        if item.name in seen:
            raise UpwaveError(f"{where}: the name is given twice")
        seen.add(item.name)
        found.append(item)
    return found


def typed(entry, where, fields, required):
    """Known fields of the right kind, none missing; numbers other than pin_ff above 0."""
    if not isinstance(entry, dict):
        raise UpwaveError(f"{where} is not a table")
    stray = [key for key in entry if key not in fields]
    if stray:
        raise UpwaveError(f"{where}: unknown field {', '.join(stray)}")
    missing = [key for key in required if key not in entry]
    if missing:
        raise UpwaveError(f"{where} lacks {', '.join(missing)}")
    for key, value in entry.items():
        kind = fields[key]
        if kind is float and (isinstance(value, bool) or not isinstance(value, (int, float))):
            raise UpwaveError(f"{where}: {key} is not a number: {value!r}")
        if kind is float and key != "pin_ff" and not value > 0:
            raise UpwaveError(f"{where}: {key} is {value}, not above 0")
        if kind is str and (not isinstance(value, str) or not value):
            raise UpwaveError(f"{where}: {key} is not a name: {value!r}")
        if kind is list and (not isinstance(value, list) or not value
                             or not all(isinstance(name, str) and name for name in value)):
            raise UpwaveError(f"{where}: {key} is not a list of names: {value!r}")


def checked_source(entry, where, drivers):
    """The driver, its edge, and a ramp for a kit driver or ohms for a resistor, never both."""
    if entry["driver"] != RESISTOR and entry["driver"] not in drivers:
        raise UpwaveError(f"{where}: driver {entry['driver']} is neither {RESISTOR} nor among {', '.join(drivers)}")
    if entry["edge"] not in EDGES:
        raise UpwaveError(f"{where}: edge {entry['edge']} is neither rise nor fall")
    value_key, other = ("ohms", "ramp_ps") if entry["driver"] == RESISTOR else ("ramp_ps", "ohms")
    if value_key not in entry or other in entry:
        raise UpwaveError(f"{where}: a {'resistor' if value_key == 'ohms' else 'kit driver'} case gives {value_key} "
                          f"and not {other}")


def one_case(entry, where, cell_names, drivers):
    typed(entry, where, FIELDS, REQUIRED)
    if entry["cell"] not in cell_names:
        raise UpwaveError(f"{where}: cell {entry['cell']} is not among {', '.join(cell_names)}")
    checked_source(entry, where, drivers)
    if entry.get("pin_ff", 0.0) < 0:
        raise UpwaveError(f"{where}: pin_ff is {entry['pin_ff']}, below 0")
    for key in ("slew_grid", "load_grid"):
        if key in entry and entry[key] not in PLACES:
            raise UpwaveError(f"{where}: {key} is {entry[key]}, not one of {', '.join(PLACES)}")
    return Case(entry["name"], entry["cell"], entry["driver"], entry["edge"], entry["load_ff"] * 1e-15,
                ramp=entry.get("ramp_ps", 0.0) * 1e-12, ohms=float(entry.get("ohms", 0.0)),
                pin_cap=entry.get("pin_ff", 0.0) * 1e-15, target=entry.get("target_ps", 0.0) * 1e-12,
                slew_grid=entry.get("slew_grid", ""),
                load_grid=entry.get("load_grid", ""), pin=entry.get("pin", ""))


def one_chain(entry, where, cell_names, drivers):
    typed(entry, where, CHAIN_FIELDS, CHAIN_REQUIRED)
    if len(entry["cells"]) < 2:
        raise UpwaveError(f"{where}: a chain has two cells or more, not {len(entry['cells'])}")
    strays = [name for name in entry["cells"] if name not in cell_names]
    if strays:
        raise UpwaveError(f"{where}: cell {', '.join(strays)} is not among {', '.join(cell_names)}")
    checked_source(entry, where, drivers)
    return Chain(entry["name"], tuple(entry["cells"]), entry["driver"], entry["edge"], entry["load_ff"] * 1e-15,
                 ramp=entry.get("ramp_ps", 0.0) * 1e-12, ohms=float(entry.get("ohms", 0.0)))


def for_cell(cases, cell_name):
    found = [case for case in cases if case.cell == cell_name]
    if not found:
        raise UpwaveError(f"no case plays back {cell_name}")
    return found


def by_pin(cases, cell):
    """{pin: its cases}, pins in the cell's input order; a case without a pin drives the first input."""
    found = {}
    for case in cases:
        pin = case.pin or cell.inputs[0]
        if pin not in cell.inputs:
            raise UpwaveError(f"playback of {cell.short}: case {case.name} drives {pin}, which is not an input of the cell "
                              f"({', '.join(cell.inputs)})")
        found.setdefault(pin, []).append(case)
    return {pin: found[pin] for pin in cell.inputs if pin in found}


def dut_stage(kit, cell_name, dut_file, extracted, build, pin=None, side=None):
    """The cell's roles from its extracted netlist, after checking that the file played back has the same ports;
    the side state and sense of the driven pin from the kit's Verilog."""
    cell = cells.load(kit, cell_name, extracted)
    ports = cells.netlist_ports(dut_file, cell_name)
    if ports != cell.ports:
        raise UpwaveError(f"{cell_name}: {Path(dut_file).name} has ports {' '.join(ports)}, "
                          f"where the extracted netlist has {' '.join(cell.ports)}")
    if not cell.inputs or len(cell.outputs) != 1:
        raise UpwaveError(f"{cell_name}: playback drives cells of one output and at least one input, "
                          f"it has {len(cell.outputs)} and {len(cell.inputs)}")
    pin = pin or cell.inputs[0]
    side, inverts = sensing(kit, cell, pin, side, Path(build) / "cache" / "verilog")
    return Stage(cell, inverts, pin, side)


def switching(kit, cell, pin, cache):
    """[(side state, inverting)] for every state of the other inputs under which pin switches the output."""
    if len(cell.outputs) != 1:
        raise UpwaveError(f"{cell.name}: playback takes cells of one output, it has {len(cell.outputs)}")
    if pin not in cell.inputs:
        raise UpwaveError(f"{cell.name}: {pin} is not an input ({', '.join(cell.inputs)})")
    truth = list(zip(logic.vectors(cell.inputs), logic.verilog_truth(kit, cell, cache)[cell.outputs[0]]))
    others = [port for port in cell.inputs if port != pin]
    found = []
    for held in logic.vectors(others):
        levels = {vector[pin]: level for vector, level in truth if all(vector[port] == held[port] for port in others)}
        if levels[0] != levels[1]:
            found.append((held, levels[1] == 0))
    return found


def side_text(side):
    return ", ".join(f"{port}={level}" for port, level in side.items()) or "no other input"


def sensing(kit, cell, pin, side, cache):
    """The levels of the other inputs and whether the output inverts pin there; with side None, the one state
    under which pin switches the output."""
    states = switching(kit, cell, pin, cache)
    output = cell.outputs[0]
    if side is None:
        if not states:
            raise UpwaveError(f"{cell.name}: {pin} switches {output} under no state of the other inputs")
        if len(states) != 1:
            listed = "; ".join(side_text(held) for held, _ in states)
            raise UpwaveError(f"{cell.name}: {pin} switches {output} under {len(states)} states of the other inputs "
                              f"({listed}), not exactly one; give side")
        held, inverts = states[0]
        return held, inverts
    others = [port for port in cell.inputs if port != pin]
    if not isinstance(side, dict) or sorted(side) != sorted(others) or any(
            isinstance(level, bool) or level not in (0, 1) for level in side.values()):
        raise UpwaveError(f"{cell.name}: side {side!r} does not hold each of {', '.join(others) or 'no input'} at 0 or 1")
    held = {port: side[port] for port in others}
    for state, inverts in states:
        if state == held:
            return held, inverts
    raise UpwaveError(f"{cell.name}: {pin} does not switch {output} with {side_text(held)}")


def inverting(kit, cell, cache):
    """Whether the output inverts the first input with every other input high, from the kit's Verilog."""
    driven, held = cell.inputs[0], {port: 1 for port in cell.inputs[1:]}
    for state, inverts in switching(kit, cell, driven, cache):
        if state == held:
            return inverts
    raise UpwaveError(f"{cell.name}: input {driven} does not switch {cell.outputs[0]} with {', '.join(held)} high")


def drivers(kit, names, extracted, build):
    """{name: Stage} with each driver's fingers summed, as characterisation runs its own driver."""
    found = {}
    for name in names:
        cells.load(kit, name, extracted)
        extract.driver_form(Path(extracted) / f"{name}.spice", Path(build) / "drivers")
        cell = cells.load(kit, name, Path(build) / "drivers")
        found[name] = Stage(cell, inverting(kit, cell, Path(build) / "cache" / "verilog"))
    return found


def models(kit, corner, build, netlists, model_set="combined"):
    """The model card for every device that the netlists use."""
    used = set()
    for netlist in netlists:
        used |= cells.device_models(Path(netlist).read_text())
    return kits.model_card(kit, corner, Path(build) / "models", "devices", model_set, sorted(used))


def driver_nodes(kit, driver, index):
    """The driver's ports: its first input from the source, every other input held high, its supplies its own."""
    nodes = []
    for port in driver.cell.ports:
        if port == driver.cell.inputs[0]:
            nodes.append(f"s{index}")
        elif port in driver.cell.inputs:
            nodes.append("drv")
        elif port in driver.cell.outputs:
            nodes.append(f"p{index}")
        else:
            nodes.append("drv" if kit.role(port) in cells.POWER_ROLES else "0")
    return " ".join(nodes)


def dut_nodes(dut, index):
    """The cell's ports: the driven pin, every other input held at its side level, its supplies their own."""
    nodes = []
    for port in dut.cell.ports:
        if port == dut.pin:
            nodes.append(f"a{index}")
        elif port in dut.cell.inputs:
            nodes.append("drv" if dut.side[port] else "0")
        elif port in dut.cell.outputs:
            nodes.append(f"y{index}")
        else:
            nodes.append(supply_node(port))
    return " ".join(nodes)


def source_of(kit, case, index, found, vdd):
    """The source, and the kit driver or resistor behind it, that give the case's edge at node p."""
    if case.driver == RESISTOR:
        source = edge_points(case.edge, START, STEP_RAMP, vdd)
        note = f"{case.name}, a {STEP_RAMP * 1e12:g} ps step through {case.ohms:g} ohms"
        return {"id": index, "note": note, "source": source, "driver": "", "ohms": case.ohms}
    driver = found[case.driver]
    edge = opposite(case.edge) if driver.inverting else case.edge
    note = f"{case.name}, {driver.cell.short} driven by a {case.ramp * 1e12:g} ps {edge}"
    return {"id": index, "note": note, "source": edge_points(edge, START, case.ramp, vdd), "driver": driver.cell.name,
            "driver_nodes": driver_nodes(kit, driver, index)}


def copy_of(kit, case, index, dut, found, vdd):
    return {**source_of(kit, case, index, found, vdd), "pin_cap": case.pin_cap, "dut_nodes": dut_nodes(dut, index),
            "load": case.load}


def tag(index):
    return f"c{index}_"


def output_edge(dut, edge):
    return opposite(edge) if dut.inverting else edge


def case_measures(index, edge, out_edge, vdd, stop):
    """Pin slew, delay, output slew, the pin's charge over each swing, the extremes of pin and output and their last levels."""
    name, pin, out, after = tag(index), f"a{index}", f"y{index}", edge_start()
    measures = [slew_measure(f"{name}in", pin, edge, vdd, after),
                interval(f"{name}delay", pin, vdd / 2, edge, out, vdd / 2, out_edge, after),
                slew_measure(f"{name}out", out, out_edge, vdd, after)]
    for share, volts in zip((20, 50, 80), levels(vdd, (0.2, 0.5, 0.8), edge)):
        measures.append(crossing(f"{name}t{share}", pin, volts, edge, after))
    measures.append((f"{name}v0", f"find v({pin}) at={after:.9g}"))
    # the pin's charge is read from an integrating node, 1 V a femtocoulomb, which ngspice steps with its own error
    # control; integ over the ammeter's samples read 0-50% up to 70% high on sub-picosecond resistor edges
    for label, at in (("0", f"{after:.9g}"), ("20", f"$&{name}t20"), ("50", f"$&{name}t50"), ("80", f"$&{name}t80")):
        measures.append((f"{name}q{label}", f"find v(q{index}) at={at}"))
    for node, label in ((pin, "pin"), (out, "out")):
        measures += extremes(f"{name}{label}", node, stop)
    return measures


def extremes(name, node, stop, end=True):
    found = [(f"{name}max", f"max v({node}) from=0 to={stop:.9g}"), (f"{name}min", f"min v({node}) from=0 to={stop:.9g}")]
    return found + [(f"{name}end", f"find v({node}) at={END * stop:.9g}")] if end else found


def probe_measures(name, instance, probes, stop):
    """Extremes of internal nodes of one instance; ngspice fails the measurement of a node it does not have."""
    return [measure for number, probe in enumerate(probes)
            for measure in extremes(f"{name}x{number}", f"{instance}.{probe}", stop, end=False)]


def checked_probes(probes, where):
    if not isinstance(probes, (list, tuple)):
        raise UpwaveError(f"{where}: probes {probes!r} is not a list of node names")
    probes = list(probes)
    wrong = [probe for probe in probes if not isinstance(probe, str) or not PROBE.fullmatch(probe)]
    if wrong:
        raise UpwaveError(f"{where}: probe {', '.join(map(repr, wrong))} is not a node name")
    twice = sorted({probe for probe in probes if probes.count(probe) > 1})
    if twice:
        raise UpwaveError(f"{where}: probe {', '.join(twice)} is given twice")
    return probes


def probe_values(values, name, probes):
    return {probe: [values[f"{name}x{number}min"], values[f"{name}x{number}max"]] for number, probe in enumerate(probes)}


def stop_time(cases):
    return max(START + 2 * case.ramp + 5 * case.ohms * (case.pin_cap + PIN_GUESS) + TAIL + TAIL_OHMS * (case.load + case.pin_cap)
               for case in cases)


def deck(kit, corner, dut, dut_file, cases, found, models_include, probes=()):
    """One deck that plays every case at once, each an independent copy of source, driver, ammeter, cell and load."""
    cell = dut.cell
    strays = [case.name for case in cases if case.cell != cell.name]
    if strays:
        raise UpwaveError(f"playback of {cell.short}: case {', '.join(strays)} is for another cell")
    strays = [case.name for case in cases if (case.pin or cell.inputs[0]) != dut.pin]
    if strays:
        raise UpwaveError(f"playback of {cell.short} at pin {dut.pin}: case {', '.join(strays)} drives another pin")
    probes = checked_probes(probes, f"playback of {cell.short}")
    vdd = corner.vdd
    stop = stop_time(cases)
    copies = [copy_of(kit, case, index, dut, found, vdd) for index, case in enumerate(cases)]
    measures = [measure for index, case in enumerate(cases)
                for measure in case_measures(index, case.edge, output_edge(dut, case.edge), vdd, stop)
                + probe_measures(tag(index), f"xdut{index}", probes, stop)]
    netlists = [str(Path(dut_file).resolve())]
    netlists += [str(found[name].cell.netlist.resolve()) for name in sorted({case.driver for case in cases} - {RESISTOR})]
    supplies = [{"node": supply_node(port), "volts": supply_volts(kit, port, vdd)} for port in cell.supplies]
    title = f"playback of {cell.short} at {corner.name} from {Path(dut_file).name}, {len(cases)} cases"
    if dut.side:
        title += f", {dut.pin} driven with {side_text(dut.side)}"
    text = ngspice.render("playback.sp.j2", title=title, models=models_include, netlists=netlists, temp=corner.temp,
                          options=OPTIONS, supplies=supplies, vdd=vdd, copies=copies, cell=cell.name, points=POINTS,
                          stop=stop, measures=measures)
    return ngspice.Deck(title, text, tuple(name for name, _ in measures), models=True, owner=f"{cell.name} {corner.name}")


def named(error, cases, where, word="case"):
    """The runner's error with the cases whose measurements it names as failed or missing."""
    lines = [line for line in str(error).splitlines() if re.search(r"error|failed|missing|no such", line, re.I)]
    numbers = sorted({int(found) for line in lines for found in re.findall(r"\bc(\d+)_", line)})
    names = [cases[number].name for number in numbers if number < len(cases)]
    if not names:
        return UpwaveError(f"{where}: {error}")
    return UpwaveError(f"{where}: {word} {', '.join(names)}: {error}")


def settled(last, rail, vdd, where, what):
    if abs(last - rail) > SETTLED * vdd:
        raise UpwaveError(f"{where}: {what} sits at {last:.4g} V at the end of the run, "
                          f"not within {SETTLED * 100:g}% of {rail:g} V")


def result(values, index, case, dut, vdd, where, probes=()):
    name = tag(index)
    found = {"pin": dut.pin, "side": dict(dut.side), "in_slew": values[f"{name}in"], "delay": values[f"{name}delay"],
             "out_slew": values[f"{name}out"]}
    for label in ("pin", "out"):
        found[f"{label}_max"], found[f"{label}_min"] = values[f"{name}{label}max"], values[f"{name}{label}min"]
    rails = {label: vdd if edge == "rise" else 0.0 for label, edge in (("pin", case.edge), ("out", output_edge(dut, case.edge)))}
    for label, rail in rails.items():
        settled(values[f"{name}{label}end"], rail, vdd, where, f"case {case.name}: the {label}")
    start = values[f"{name}v0"]
    swing_volts = {"20_80": 0.6 * vdd, "0_50": abs(vdd / 2 - start), "50_80": 0.3 * vdd}
    marks = {"20_80": ("20", "80"), "0_50": ("0", "50"), "50_80": ("50", "80")}
    found["charge"] = {swing: (values[f"{name}q{last}"] - values[f"{name}q{first}"]) * CHARGE_UNIT
                       for swing, (first, last) in marks.items()}
    found["charge_cap"] = {swing: abs(found["charge"][swing]) / volts for swing, volts in swing_volts.items()}
    if min(found["charge_cap"].values()) <= 0:
        raise UpwaveError(f"{where}: case {case.name}: a swing of the pin drew no charge: {found['charge']}")
    found["probes"] = probe_values(values, tag(index), probes)
    return {**case.asdict(), **found}


def run(runner, kit, corner, cell_name, dut_file, cases, models_include, extracted=None, *, pin=None, side=None,
        probes=()):
    """One result a case: the case's fields with pin slew, delay, output slew, pin charge, the node extremes and the
    extremes of each probe, every case of one pin of the cell with its other inputs held at side."""
    extracted = Path(extracted) if extracted else Path(runner.build) / "extracted"
    dut_file = Path(dut_file)
    if not dut_file.is_file():
        raise UpwaveError(f"{cell_name}: no file {dut_file} to play back")
    cell = cells.load(kit, cell_name, extracted)
    if not cases:
        raise UpwaveError(f"playback of {cell.short}: no cases")
    groups = by_pin(cases, cell)
    if pin is not None and pin not in cell.inputs:
        raise UpwaveError(f"playback of {cell.short}: pin {pin} is not an input of the cell ({', '.join(cell.inputs)})")
    if pin is not None and set(groups) != {pin}:
        others = [case.name for other, mine in groups.items() if other != pin for case in mine]
        raise UpwaveError(f"playback of {cell.short} at pin {pin}: case {', '.join(others)} drives another pin")
    if len(groups) > 1:
        raise UpwaveError(f"playback of {cell.short}: the cases drive {', '.join(groups)}, where one run plays one pin "
                          f"({', '.join(f'{other}: {mine[0].name}' for other, mine in groups.items())})")
    dut = dut_stage(kit, cell_name, dut_file, extracted, runner.build, next(iter(groups)), side)
    probes = checked_probes(probes, f"playback of {cell.short}")
    found = drivers(kit, sorted({case.driver for case in cases} - {RESISTOR}), extracted, runner.build)
    one = deck(kit, corner, dut, dut_file, cases, found, models_include, probes)
    where = f"playback of {dut.cell.short} at {corner.name} from {dut_file.name}"
    try:
        values = runner.run_one(one, step="playback")
    except DeckError as error:
        raise named(error, cases, where) from None
    return [result(values, index, case, dut, corner.vdd, where, probes) for index, case in enumerate(cases)]


def chain_stage(kit, name, dut_files, extracted, build):
    """A stage of a chain: a cell of one input and one output, from the file that defines it."""
    if name not in dut_files:
        raise UpwaveError(f"chain: no file is given for {name}")
    dut_file = Path(dut_files[name])
    if not dut_file.is_file():
        raise UpwaveError(f"{name}: no file {dut_file} to play back")
    stage = dut_stage(kit, name, dut_file, extracted, build)
    if len(stage.cell.inputs) != 1:
        raise UpwaveError(f"{stage.cell.short}: a chain takes cells of one input, it has {', '.join(stage.cell.inputs)}")
    return stage


def chain_nodes(stage, index, number):
    """Input and output of the chain's stage number (from 1); the first input is the driver's node p."""
    nodes = []
    for port in stage.cell.ports:
        if port in stage.cell.inputs:
            nodes.append(f"p{index}" if number == 1 else f"n{index}_{number - 1}")
        elif port in stage.cell.outputs:
            nodes.append(f"n{index}_{number}")
        else:
            nodes.append(supply_node(port))
    return " ".join(nodes)


def chain_edges(chain, stages):
    """The edge at the first pin and at each stage's output."""
    edges = [chain.edge]
    for name in chain.cells:
        edges.append(output_edge(stages[name], edges[-1]))
    return edges


def chain_measures(index, chain, stages, probes, vdd, stop):
    """First pin slew, delay to the last output and its slew, each stage's delay and output slew, and the extremes
    and last level of every node and the extremes of the probes."""
    name, after = tag(index), edge_start()
    edges = chain_edges(chain, stages)
    nodes = [f"p{index}"] + [f"n{index}_{number}" for number in range(1, len(chain.cells) + 1)]
    measures = [slew_measure(f"{name}in", nodes[0], edges[0], vdd, after),
                interval(f"{name}delay", nodes[0], vdd / 2, edges[0], nodes[-1], vdd / 2, edges[-1], after),
                slew_measure(f"{name}out", nodes[-1], edges[-1], vdd, after)]
    measures += extremes(f"{name}pin", nodes[0], stop)
    for number, cell_name in enumerate(chain.cells, 1):
        measures += [interval(f"{name}d{number}", nodes[number - 1], vdd / 2, edges[number - 1], nodes[number], vdd / 2,
                              edges[number], after),
                     slew_measure(f"{name}s{number}", nodes[number], edges[number], vdd, after)]
        measures += extremes(f"{name}n{number}", nodes[number], stop)
        measures += probe_measures(f"{name}{number}", f"xc{index}_{number}", probes.get(cell_name, ()), stop)
    return measures


def chain_stop(chains):
    return max(START + 2 * chain.ramp + 5 * chain.ohms * PIN_GUESS + TAIL * len(chain.cells) + TAIL_OHMS * chain.load
               for chain in chains)


def chain_result(values, index, chain, stages, probes, vdd, where):
    name = tag(index)
    edges = chain_edges(chain, stages)
    rail = {"rise": vdd, "fall": 0.0}
    settled(values[f"{name}pinend"], rail[edges[0]], vdd, where, f"chain {chain.name}: the first pin")
    found = {"in_slew": values[f"{name}in"], "delay": values[f"{name}delay"], "out_slew": values[f"{name}out"],
             "pin_min": values[f"{name}pinmin"], "pin_max": values[f"{name}pinmax"], "stages": []}
    for number, cell_name in enumerate(chain.cells, 1):
        settled(values[f"{name}n{number}end"], rail[edges[number]], vdd, where,
                f"chain {chain.name}: the output of stage {number} ({stages[cell_name].cell.short})")
        found["stages"].append({"cell": cell_name, "edge": edges[number], "delay": values[f"{name}d{number}"],
                                "out_slew": values[f"{name}s{number}"], "out_min": values[f"{name}n{number}min"],
                                "out_max": values[f"{name}n{number}max"],
                                "probes": probe_values(values, f"{name}{number}", probes.get(cell_name, ()))})
    return {**chain.asdict(), **found}


def run_chain(runner, kit, corner, chains, dut_files, models_include, extracted=None, probes=None):
    """One result a chain: first pin slew, delay to the last output and its slew, each stage's delay and output
    slew, the extremes of every node and of the probes ({cell name: [node]}), all chains in one deck."""
    extracted = Path(extracted) if extracted else Path(runner.build) / "extracted"
    if not chains:
        raise UpwaveError("chain playback: no chains")
    names = dict.fromkeys(name for chain in chains for name in chain.cells)
    stages = {name: chain_stage(kit, name, dut_files, extracted, runner.build) for name in names}
    probes = dict(probes or {})
    strays = [name for name in probes if name not in stages]
    if strays:
        raise UpwaveError(f"chain playback: probes of {', '.join(strays)}, which no chain holds")
    probes = {name: checked_probes(nodes, f"chain playback of {name}") for name, nodes in probes.items()}
    found = drivers(kit, sorted({chain.driver for chain in chains} - {RESISTOR}), extracted, runner.build)
    vdd = corner.vdd
    stop = chain_stop(chains)
    copies = []
    for index, chain in enumerate(chains):
        copy = source_of(kit, chain, index, found, vdd)
        copy["note"] += ", into " + " - ".join(stages[name].cell.short for name in chain.cells)
        copy["stages"] = [{"instance": f"xc{index}_{number}", "cell": name, "nodes": chain_nodes(stages[name], index, number)}
                          for number, name in enumerate(chain.cells, 1)]
        # table models can leave their tables in the operating point's first Newton steps, so every chain node
        # starts from the rail it rests at
        start = {"rise": 0.0, "fall": vdd}
        rests = [(node, start[edge]) for node, edge in zip([f"p{index}"] + [f"n{index}_{number}" for number in
                                                           range(1, len(chain.cells) + 1)], chain_edges(chain, stages))]
        copies.append({**copy, "last": f"n{index}_{len(chain.cells)}", "load": chain.load, "rests": rests})
    measures = [measure for index, chain in enumerate(chains)
                for measure in chain_measures(index, chain, stages, probes, vdd, stop)]
    netlists = list(dict.fromkeys(str(Path(dut_files[name]).resolve()) for name in stages))
    netlists += [str(found[name].cell.netlist.resolve()) for name in sorted(found)]
    supplies = {supply_node(port): supply_volts(kit, port, vdd) for stage in stages.values() for port in stage.cell.supplies}
    title = f"chain playback at {corner.name}, {len(chains)} chains"
    text = ngspice.render("chain.sp.j2", title=title, models=models_include, netlists=netlists, temp=corner.temp,
                          options=OPTIONS, supplies=[{"node": node, "volts": volts} for node, volts in supplies.items()],
                          vdd=vdd, copies=copies, points=POINTS, stop=stop, measures=measures)
    one = ngspice.Deck(title, text, tuple(name for name, _ in measures), models=True, owner=f"chains {corner.name}")
    where = f"chain playback at {corner.name}"
    try:
        values = runner.run_one(one, step="playback")
    except DeckError as error:
        raise named(error, chains, where, "chain") from None
    return [chain_result(values, index, chain, stages, probes, vdd, where) for index, chain in enumerate(chains)]


def place(value, index):
    """below, above, between two points of a rising index, or at one."""
    if value < index[0]:
        return "below"
    if value > index[-1]:
        return "above"
    upper = next(number for number, point in enumerate(index) if point >= value)
    if upper == 0:
        return "at"
    low, high = index[upper - 1], index[upper]
    return "at" if min(value - low, high - value) < MARGIN * (high - low) else "between"


def record_arc(record, found):
    """The arc of a characterisation record from the result's pin, or from the cell's first input where it names
    none; of several arcs, the one characterised at the result's side."""
    pin = found.get("pin") or (record.get("inputs") or [""])[0]
    if not pin:
        raise UpwaveError(f"{found.get('name', 'a result')}: neither the result nor the record names a pin")
    arcs = [arc for arc in record["arcs"] if arc["pin"] == pin]
    if len(arcs) > 1 and "side" in found:
        arcs = [arc for arc in arcs if arc.get("sides", {}).get(found["edge"]) == found["side"]]
    if len(arcs) != 1:
        raise UpwaveError(f"{found.get('name', 'a result')}: the record of {record.get('cell', 'its cell')} has "
                          f"{len(arcs)} arcs from pin {pin}, not one")
    return arcs[0]


def places(found, record):
    """Where a result's pin slew and load lie on the indices of the table of its output edge in a characterisation record."""
    arc = record_arc(record, found)
    out = opposite(found["edge"]) if arc["sense"] == "negative_unate" else found["edge"]
    table = arc["tables"][f"cell_{out}"]
    return {"slew": place(found["in_slew"], table["index_1"]), "load": place(found["load"], table["index_2"])}


def misses(results, record):
    """Each case whose pin slew misses its target or whose slew or load lies elsewhere on the grid than its file says."""
    found = []
    for one in results:
        if one["target"] and abs(one["in_slew"] / one["target"] - 1) > TARGET:
            found.append(f"{one['name']}: pin slew {one['in_slew'] * 1e12:.2f} ps, not within {TARGET * 100:g}% "
                         f"of {one['target'] * 1e12:.2f} ps")
        where = places(one, record)
        for key in ("slew", "load"):
            wanted = one[f"{key}_grid"]
            if wanted and where[key] != wanted:
                found.append(f"{one['name']}: {key} lies {where[key]} the index points, not {wanted}")
    return found
