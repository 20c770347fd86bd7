import re
import tomllib
from dataclasses import asdict, dataclass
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
          "pin_ff": float, "target_ps": float, "slew_grid": str, "load_grid": str}
REQUIRED = ("name", "cell", "driver", "edge", "load_ff")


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

    def asdict(self):
        return asdict(self)


@dataclass(frozen=True)
class Stage:
    """A cell of one output, and whether that output inverts its first input."""
    cell: cells.Cell
    inverting: bool


def load_cases(path, cell_names, drivers):
    """Every [[case]] of a case file, each checked; an entry that is missing a field or has a wrong one fails by name."""
    path = Path(path)
    if not path.is_file():
        raise UpwaveError(f"no case file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise UpwaveError(f"{path} is not valid TOML: {error}") from None
    entries = data.get("case")
    if not isinstance(entries, list) or not entries:
        raise UpwaveError(f"{path} has no [[case]] entries")
    found, seen = [], set()
    for number, entry in enumerate(entries, 1):
        where = f"{path}: case {number}" + (f" ({entry['name']})" if isinstance(entry, dict) and "name" in entry else "")
        case = one_case(entry, where, cell_names, drivers)
        if case.name in seen:
            raise UpwaveError(f"{where}: the name is given twice")
        seen.add(case.name)
        found.append(case)
    return found


def one_case(entry, where, cell_names, drivers):
    if not isinstance(entry, dict):
        raise UpwaveError(f"{where} is not a table")
    stray = [key for key in entry if key not in FIELDS]
    if stray:
        raise UpwaveError(f"{where}: unknown field {', '.join(stray)}")
    missing = [key for key in REQUIRED if key not in entry]
    if missing:
        raise UpwaveError(f"{where} lacks {', '.join(missing)}")
    for key, value in entry.items():
        kind = FIELDS[key]
        if kind is float and (isinstance(value, bool) or not isinstance(value, (int, float))):
            raise UpwaveError(f"{where}: {key} is not a number: {value!r}")
        if kind is float and key != "pin_ff" and not value > 0:
            raise UpwaveError(f"{where}: {key} is {value}, not above 0")
        if kind is str and (not isinstance(value, str) or not value):
            raise UpwaveError(f"{where}: {key} is not a name: {value!r}")
    if entry["cell"] not in cell_names:
        raise UpwaveError(f"{where}: cell {entry['cell']} is not among {', '.join(cell_names)}")
    if entry["driver"] != RESISTOR and entry["driver"] not in drivers:
        raise UpwaveError(f"{where}: driver {entry['driver']} is neither {RESISTOR} nor among {', '.join(drivers)}")
    if entry["edge"] not in EDGES:
        raise UpwaveError(f"{where}: edge {entry['edge']} is neither rise nor fall")
    value_key, other = ("ohms", "ramp_ps") if entry["driver"] == RESISTOR else ("ramp_ps", "ohms")
    if value_key not in entry or other in entry:
        raise UpwaveError(f"{where}: a {'resistor' if value_key == 'ohms' else 'kit driver'} case gives {value_key} "
                          f"and not {other}")
    if entry.get("pin_ff", 0.0) < 0:
        raise UpwaveError(f"{where}: pin_ff is {entry['pin_ff']}, below 0")
    for key in ("slew_grid", "load_grid"):
        if key in entry and entry[key] not in PLACES:
            raise UpwaveError(f"{where}: {key} is {entry[key]}, not one of {', '.join(PLACES)}")
    return Case(entry["name"], entry["cell"], entry["driver"], entry["edge"], entry["load_ff"] * 1e-15,
                ramp=entry.get("ramp_ps", 0.0) * 1e-12, ohms=float(entry.get("ohms", 0.0)),
                pin_cap=entry.get("pin_ff", 0.0) * 1e-15, target=entry.get("target_ps", 0.0) * 1e-12,
                slew_grid=entry.get("slew_grid", ""),
                load_grid=entry.get("load_grid", ""))


def for_cell(cases, cell_name):
    found = [case for case in cases if case.cell == cell_name]
    if not found:
        raise UpwaveError(f"no case plays back {cell_name}")
    return found


def dut_stage(kit, cell_name, dut_file, extracted, build):
    """The cell's roles from its extracted netlist, after checking that the file played back has the same ports."""
    cell = cells.load(kit, cell_name, extracted)
    ports = cells.netlist_ports(dut_file, cell_name)
    if ports != cell.ports:
        raise UpwaveError(f"{cell_name}: {Path(dut_file).name} has ports {' '.join(ports)}, "
                          f"where the extracted netlist has {' '.join(cell.ports)}")
    if len(cell.inputs) != 1 or len(cell.outputs) != 1:
        raise UpwaveError(f"{cell_name}: playback drives cells of one input and one output, "
                          f"it has {len(cell.inputs)} and {len(cell.outputs)}")
    return Stage(cell, inverting(kit, cell, Path(build) / "cache" / "verilog"))


def inverting(kit, cell, cache):
    """Whether the output inverts the first input with every other input high, from the kit's Verilog."""
    driven, held = cell.inputs[0], cell.inputs[1:]
    if len(cell.outputs) != 1:
        raise UpwaveError(f"{cell.name}: playback takes cells of one output, it has {len(cell.outputs)}")
    truth = logic.verilog_truth(kit, cell, cache)[cell.outputs[0]]
    found = {vector[driven]: level for vector, level in zip(logic.vectors(cell.inputs), truth)
             if all(vector[pin] for pin in held)}
    if found[0] == found[1]:
        raise UpwaveError(f"{cell.name}: input {driven} does not switch {cell.outputs[0]} with {', '.join(held)} high")
    return found[1] == 0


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


def dut_nodes(cell, index):
    nodes = []
    for port in cell.ports:
        if port in cell.inputs:
            nodes.append(f"a{index}")
        elif port in cell.outputs:
            nodes.append(f"y{index}")
        else:
            nodes.append(supply_node(port))
    return " ".join(nodes)


def copy_of(kit, case, index, dut, found, vdd):
    if case.driver == RESISTOR:
        source = edge_points(case.edge, START, STEP_RAMP, vdd)
        note = f"{case.name}, a {STEP_RAMP * 1e12:g} ps step through {case.ohms:g} ohms"
        return {"id": index, "note": note, "source": source, "driver": "", "ohms": case.ohms, "pin_cap": case.pin_cap,
                "dut_nodes": dut_nodes(dut.cell, index), "load": case.load}
    driver = found[case.driver]
    edge = opposite(case.edge) if driver.inverting else case.edge
    note = f"{case.name}, {driver.cell.short} driven by a {case.ramp * 1e12:g} ps {edge}"
    return {"id": index, "note": note, "source": edge_points(edge, START, case.ramp, vdd), "driver": driver.cell.name,
            "driver_nodes": driver_nodes(kit, driver, index), "pin_cap": case.pin_cap, "dut_nodes": dut_nodes(dut.cell, index),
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
        measures += [(f"{name}{label}max", f"max v({node}) from=0 to={stop:.9g}"),
                     (f"{name}{label}min", f"min v({node}) from=0 to={stop:.9g}"),
                     (f"{name}{label}end", f"find v({node}) at={END * stop:.9g}")]
    return measures


def stop_time(cases):
    return max(START + 2 * case.ramp + 5 * case.ohms * (case.pin_cap + PIN_GUESS) + TAIL + TAIL_OHMS * (case.load + case.pin_cap)
               for case in cases)


def deck(kit, corner, dut, dut_file, cases, found, models_include):
    """One deck that plays every case at once, each an independent copy of source, driver, ammeter, cell and load."""
    cell = dut.cell
    strays = [case.name for case in cases if case.cell != cell.name]
    if strays:
        raise UpwaveError(f"playback of {cell.short}: case {', '.join(strays)} is for another cell")
    vdd = corner.vdd
    stop = stop_time(cases)
    copies = [copy_of(kit, case, index, dut, found, vdd) for index, case in enumerate(cases)]
    measures = [measure for index, case in enumerate(cases)
                for measure in case_measures(index, case.edge, output_edge(dut, case.edge), vdd, stop)]
    netlists = [str(Path(dut_file).resolve())]
    netlists += [str(found[name].cell.netlist.resolve()) for name in sorted({case.driver for case in cases} - {RESISTOR})]
    supplies = [{"node": supply_node(port), "volts": supply_volts(kit, port, vdd)} for port in cell.supplies]
    title = f"playback of {cell.short} at {corner.name} from {Path(dut_file).name}, {len(cases)} cases"
    text = ngspice.render("playback.sp.j2", title=title, models=models_include, netlists=netlists, temp=corner.temp,
                          options=OPTIONS, supplies=supplies, vdd=vdd, copies=copies, cell=cell.name, points=POINTS,
                          stop=stop, measures=measures)
    return ngspice.Deck(title, text, tuple(name for name, _ in measures), models=True, owner=f"{cell.name} {corner.name}")


def named(error, cases, where):
    """The runner's error with the cases whose measurements it names as failed or missing."""
    lines = [line for line in str(error).splitlines() if re.search(r"error|failed|missing|no such", line, re.I)]
    numbers = sorted({int(found) for line in lines for found in re.findall(r"\bc(\d+)_", line)})
    names = [cases[number].name for number in numbers if number < len(cases)]
    if not names:
        return UpwaveError(f"{where}: {error}")
    return UpwaveError(f"{where}: case {', '.join(names)}: {error}")


def result(values, index, case, dut, vdd, where):
    name = tag(index)
    found = {"in_slew": values[f"{name}in"], "delay": values[f"{name}delay"], "out_slew": values[f"{name}out"]}
    for label in ("pin", "out"):
        found[f"{label}_max"], found[f"{label}_min"] = values[f"{name}{label}max"], values[f"{name}{label}min"]
    rails = {label: vdd if edge == "rise" else 0.0 for label, edge in (("pin", case.edge), ("out", output_edge(dut, case.edge)))}
    for label, rail in rails.items():
        last = values[f"{name}{label}end"]
        if abs(last - rail) > SETTLED * vdd:
            raise UpwaveError(f"{where}: case {case.name}: the {label} sits at {last:.4g} V at the end of the run, "
                              f"not within {SETTLED * 100:g}% of {rail:g} V")
    start = values[f"{name}v0"]
    swing_volts = {"20_80": 0.6 * vdd, "0_50": abs(vdd / 2 - start), "50_80": 0.3 * vdd}
    marks = {"20_80": ("20", "80"), "0_50": ("0", "50"), "50_80": ("50", "80")}
    found["charge"] = {swing: (values[f"{name}q{last}"] - values[f"{name}q{first}"]) * CHARGE_UNIT
                       for swing, (first, last) in marks.items()}
    found["charge_cap"] = {swing: abs(found["charge"][swing]) / volts for swing, volts in swing_volts.items()}
    if min(found["charge_cap"].values()) <= 0:
        raise UpwaveError(f"{where}: case {case.name}: a swing of the pin drew no charge: {found['charge']}")
    return {**case.asdict(), **found}


def run(runner, kit, corner, cell_name, dut_file, cases, models_include, extracted=None):
    """One result a case: the case's fields with pin slew, delay, output slew, pin charge and the node extremes."""
    extracted = Path(extracted) if extracted else Path(runner.build) / "extracted"
    dut_file = Path(dut_file)
    if not dut_file.is_file():
        raise UpwaveError(f"{cell_name}: no file {dut_file} to play back")
    dut = dut_stage(kit, cell_name, dut_file, extracted, runner.build)
    if not cases:
        raise UpwaveError(f"playback of {dut.cell.short}: no cases")
    found = drivers(kit, sorted({case.driver for case in cases} - {RESISTOR}), extracted, runner.build)
    one = deck(kit, corner, dut, dut_file, cases, found, models_include)
    where = f"playback of {dut.cell.short} at {corner.name} from {dut_file.name}"
    try:
        values = runner.run_one(one, step="playback")
    except DeckError as error:
        raise named(error, cases, where) from None
    return [result(values, index, case, dut, corner.vdd, where) for index, case in enumerate(cases)]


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


def places(found, record):
    """Where a result's pin slew and load lie on the indices of the table of its output edge in a characterisation record."""
    arc = record["arcs"][0]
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
