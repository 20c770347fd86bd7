import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import UpwaveError, cells, checks, ngspice, sdf, spef, wires
from . import sta as sta_module
from .bench import OPTIONS, opposite, supply_node
from .cells import supply_volts
from .store import write_atomic

EDGES = ("rise", "fall")
# 20-80% time of one pole, in time constants
POLE_SLEW = math.log(4.0)
SETTLE = 0.01e-12
PASSES = 50
START_SLEW = 50e-12


@dataclass(frozen=True)
class Stage:
    instance: str
    cell: str
    input: str
    output: str
    net_in: str
    net_out: str
    controls: tuple = ()


@dataclass(frozen=True)
class Fanout:
    instance: str
    cell: str
    input: str
    output: str
    net: str
    branch: float
    load: float


@dataclass
class Ring:
    name: str
    description: str
    opened: str
    stages: list
    fanouts: list
    nets: dict
    path: Path = None

    @property
    def instances(self):
        return {stage.instance: stage.cell for stage in self.stages} | {fanout.instance: fanout.cell for fanout in self.fanouts}

    @property
    def controls(self):
        """{port: level} of every control, one port a stage and pin."""
        return {control_port(stage, pin): level for stage in self.stages for pin, level in stage.controls}

    @property
    def cells(self):
        return sorted(set(self.instances.values()))


def control_port(stage, pin):
    return f"{stage.instance}_{pin}"


def input_port(ring):
    return f"{ring.opened}_in"


def output_port(ring):
    return f"{ring.opened}_out"


def fanout_port(fanout):
    return f"{fanout.instance}_{fanout.output}"


def directions(kit, cell, where):
    try:
        found = cells.verilog_directions(kit, cell)
    except UpwaveError:
        raise UpwaveError(f"{where}: cell {cell} is not in the kit's Verilog {kit.verilog}") from None
    inputs = [pin for pin, direction in found.items() if direction == "input" and pin not in kit.supplies]
    outputs = [pin for pin, direction in found.items() if direction == "output"]
    if len(outputs) != 1:
        raise UpwaveError(f"{where}: cell {cell} has {len(outputs)} outputs; a ring stage has one")
    return inputs, outputs[0]


def number(value, what, where, low=0.0):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or not value > low:
        raise UpwaveError(f"{where}: {what} is {value!r}, not a number above {low:g}")
    return float(value)


def load(path, kit):
    path = Path(path)
    where = f"ring {path.stem}"
    if not path.is_file():
        raise UpwaveError(f"{where}: no case file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise UpwaveError(f"{where}: {path} is not valid TOML: {error}") from None
    stray = sorted(set(data) - {"description", "opened", "stages", "fanout", "nets"})
    if stray:
        raise UpwaveError(f"{where}: unknown key {', '.join(stray)}")
    for key in ("description", "opened", "stages", "nets"):
        if key not in data:
            raise UpwaveError(f"{where}: lacks {key}")
    if not isinstance(data["stages"], list) or len(data["stages"]) < 2:
        raise UpwaveError(f"{where}: stages is not a list of two or more stages")

    # stages
    stages = []
    for index, entry in enumerate(data["stages"]):
        at = f"{where} stage {index}"
        if not isinstance(entry, dict) or set(entry) - {"cell", "input", "output", "controls"} or \
                not {"cell", "input", "output"} <= set(entry):
            raise UpwaveError(f"{at}: a stage is a table of cell, input, output and optional controls")
        inputs, output = directions(kit, entry["cell"], at)
        if not all(isinstance(entry[key], str) and entry[key] for key in ("cell", "input", "output")):
            raise UpwaveError(f"{at}: cell, input and output are names")
        controls = entry.get("controls", {})
        if not isinstance(controls, dict):
            raise UpwaveError(f"{at}: controls is not a table of pins")
        for pin, level in controls.items():
            if type(level) is not int or level not in (0, 1):
                raise UpwaveError(f"{at}: control {pin} is {level!r}, not 0 or 1")
        unknown = [pin for pin in controls if pin not in inputs]
        if unknown:
            raise UpwaveError(f"{at}: control {', '.join(unknown)} is not an input of {entry['cell']}")
        data_pins = [pin for pin in inputs if pin not in controls]
        if len(data_pins) != 1:
            raise UpwaveError(f"{at}: {entry['cell']} has inputs {', '.join(data_pins) or 'none'} left without a level; "
                              "a stage has one switching input")
        stages.append(Stage(f"x{index}", entry["cell"], data_pins[0], output, entry["input"], entry["output"],
                            tuple(sorted(controls.items()))))

    # the loop
    for index, stage in enumerate(stages):
        following = stages[(index + 1) % len(stages)]
        if stage.net_out != following.net_in:
            raise UpwaveError(f"{where}: stage {index} drives {stage.net_out} but stage {(index + 1) % len(stages)} "
                              f"reads {following.net_in}; the stages must close one loop in order")
    if data["opened"] != stages[0].net_in:
        raise UpwaveError(f"{where}: opened net {data['opened']} is not the first stage's input {stages[0].net_in}")
    if len({stage.net_out for stage in stages}) != len(stages):
        raise UpwaveError(f"{where}: a net is driven twice")

    # fanout
    fanouts = []
    entries = data.get("fanout", [])
    if not isinstance(entries, list):
        raise UpwaveError(f"{where}: fanout is not a list")
    for index, entry in enumerate(entries):
        at = f"{where} fanout {index}"
        if not isinstance(entry, dict) or set(entry) != {"cell", "net", "branch", "load_ff"}:
            raise UpwaveError(f"{at}: a fanout is a table of cell, net, branch and load_ff")
        inputs, output = directions(kit, entry["cell"], at)
        if len(inputs) != 1:
            raise UpwaveError(f"{at}: a fanout cell has one input; {entry['cell']} has {len(inputs)}")
        if entry["net"] not in {stage.net_out for stage in stages}:
            raise UpwaveError(f"{at}: net {entry['net']} is not a ring net")
        if entry["net"] == data["opened"]:
            raise UpwaveError(f"{at}: the opened net {entry['net']} takes no fanout")
        fanouts.append(Fanout(f"f{index}", entry["cell"], inputs[0], output, entry["net"],
                              number(entry["branch"], "branch", at), number(entry["load_ff"], "load_ff", at) * 1e-15))

    # nets
    nets = data["nets"]
    named = {stage.net_out for stage in stages}
    if not isinstance(nets, dict) or set(nets) != named:
        missing, extra = sorted(named - set(nets)), sorted(set(nets) - named)
        raise UpwaveError(f"{where}: nets must describe exactly the ring's nets"
                          + (f"; missing {', '.join(missing)}" if missing else "") + (f"; unknown {', '.join(extra)}" if extra else ""))
    described = {}
    for name, entry in nets.items():
        if not isinstance(entry, dict) or set(entry) != {"layer", "length"} or not isinstance(entry["layer"], str):
            raise UpwaveError(f"{where} net {name}: a net is a table of layer and length")
        described[name] = (entry["layer"], number(entry["length"], "length", f"{where} net {name}"))
    return Ring(path.stem, str(data["description"]), data["opened"], stages, fanouts, described, path)


def load_all(folder, kit, names=None):
    paths = sorted(Path(folder).glob("*.toml"))
    if not paths:
        raise UpwaveError(f"no ring case under {folder}")
    rings = [load(path, kit) for path in paths]
    if names:
        unknown = sorted(set(names) - {ring.name for ring in rings})
        if unknown:
            raise UpwaveError(f"no ring case {', '.join(unknown)} under {folder}")
        rings = [ring for ring in rings if ring.name in names]
    return rings


# nets

def wire_nets(ring, opened=False):
    """The wires.Net of every ring net; the opened copy ends the opened net at the output port."""
    found = []
    for index, stage in enumerate(ring.stages):
        following = ring.stages[(index + 1) % len(ring.stages)]
        layer, length = ring.nets[stage.net_out]
        cut = opened and stage.net_out == ring.opened
        main = output_port(ring) if cut else f"{following.instance}:{following.input}"
        branches = tuple((f"{fanout.instance}:{fanout.input}", fanout.branch) for fanout in ring.fanouts
                         if fanout.net == stage.net_out)
        found.append(wires.Net(output_port(ring) if cut else stage.net_out, layer, length,
                               f"{stage.instance}:{stage.output}", ((main, 0.0),) + branches))
    return found


def networks(ring, techlef, opened=False):
    layers = wires.layers(techlef)
    built = []
    for net in wire_nets(ring, opened):
        if net.layer not in layers:
            raise UpwaveError(f"ring {ring.name} net {net.name}: layer {net.layer} is not a routing layer of {techlef} "
                              f"(it has {', '.join(sorted(layers))})")
        built.append(wires.network(net, layers[net.layer]))
    return built


def spef_ports(ring, opened):
    ports = {port: "I" for port in ring.controls}
    ports |= {fanout_port(fanout): "O" for fanout in ring.fanouts}
    if opened:
        ports |= {input_port(ring): "I", output_port(ring): "O"}
    return ports


# verilog

def verilog(ring, opened=False):
    top = ring.name + ("_open" if opened else "")
    inputs = list(ring.controls)
    outputs = [fanout_port(fanout) for fanout in ring.fanouts]
    if opened:
        inputs.insert(0, input_port(ring))
        outputs.insert(0, output_port(ring))
    lines = [f"module {top} ({', '.join(inputs + outputs)});"]
    lines += [f"  input {port};" for port in inputs] + [f"  output {port};" for port in outputs]
    wires_named = [stage.net_out for stage in ring.stages if not (opened and stage.net_out == ring.opened)]
    lines.append(f"  wire {', '.join(wires_named)};")
    for stage in ring.stages:
        pins = {stage.input: stage.net_in, stage.output: stage.net_out}
        if opened and stage.net_in == ring.opened:
            pins[stage.input] = input_port(ring)
        if opened and stage.net_out == ring.opened:
            pins[stage.output] = output_port(ring)
        pins |= {pin: control_port(stage, pin) for pin, _ in stage.controls}
        lines.append(f"  {stage.cell} {stage.instance} ({', '.join(f'.{pin}({net})' for pin, net in pins.items())});")
    for fanout in ring.fanouts:
        lines.append(f"  {fanout.cell} {fanout.instance} (.{fanout.input}({fanout.net}), .{fanout.output}({fanout_port(fanout)}));")
    lines.append("endmodule")
    return top, "\n".join(lines) + "\n"


# converged slews and loads

@dataclass
class Prediction:
    slews: dict = field(default_factory=dict)
    loads: dict = field(default_factory=dict)
    iopaths: list = field(default_factory=list)
    interconnects: list = field(default_factory=list)
    stages: list = field(default_factory=list)
    trips: dict = field(default_factory=dict)
    passes: int = 0


def pin_cap(library, cell, pin, edge, where):
    if cell not in library:
        raise UpwaveError(f"{where}: the Liberty has no cell {cell}")
    caps = library[cell].capacitance.get(pin)
    if not caps:
        raise UpwaveError(f"{where}: the Liberty gives {cell} pin {pin} no capacitance")
    return caps[edge]


def arc_of(library, stage_or_fanout, levels, where):
    if stage_or_fanout.cell not in library:
        raise UpwaveError(f"{where}: the Liberty has no cell {stage_or_fanout.cell}")
    return sdf.arc(library[stage_or_fanout.cell], stage_or_fanout.input, stage_or_fanout.output, levels)


def receivers(ring):
    """{pin node: (cell, pin)} of every load pin of the closed ring."""
    found = {f"{stage.instance}:{stage.input}": (stage.cell, stage.input) for stage in ring.stages}
    found |= {f"{fanout.instance}:{fanout.input}": (fanout.cell, fanout.input) for fanout in ring.fanouts}
    return found


def output_edge(arc, edge):
    return opposite(edge) if arc.sense == "negative_unate" else edge


def wire_slew(slew, elmore):
    return math.hypot(slew, POLE_SLEW * elmore)


def predict(ring, library, built):
    """Each instance's delay at its own converged input slew and load, from the Liberty tables and the nets' RC."""
    where = f"ring {ring.name}"
    by_net = {network.name: network for network in built}
    pins = receivers(ring)
    levels = {stage.instance: dict(stage.controls) for stage in ring.stages}
    arcs = {stage.instance: arc_of(library, stage, levels[stage.instance], where) for stage in ring.stages}
    arcs |= {fanout.instance: arc_of(library, fanout, {}, where) for fanout in ring.fanouts}

    # loads and wire delays by the edge at the receivers
    loads, elmores = {}, {}
    for stage in ring.stages:
        network = by_net[stage.net_out]
        for edge in EDGES:
            caps = {node: pin_cap(library, *pins[node], edge, where) for node in network.loads}
            loads[(stage.instance, edge)] = network.total_capacitance + sum(caps.values())
            elmores[(stage.instance, edge)] = wires.elmore(network, caps)

    # around the loop until the slews settle
    slews = {(stage.instance, edge): START_SLEW for stage in ring.stages for edge in EDGES}
    delays = {}
    for passes in range(1, PASSES + 1):
        change = 0.0
        for index, stage in enumerate(ring.stages):
            following = ring.stages[(index + 1) % len(ring.stages)]
            for edge in EDGES:
                arc = arcs[stage.instance]
                load = loads[(stage.instance, output_edge(arc, edge))]
                delay, out_slew, out_edge = sdf.through(arc, edge, slews[(stage.instance, edge)], load)
                delays[(stage.instance, edge)] = (delay, out_slew, out_edge)
                target = f"{following.instance}:{following.input}"
                arriving = wire_slew(out_slew, elmores[(stage.instance, out_edge)][target])
                change = max(change, abs(arriving - slews[(following.instance, out_edge)]))
                slews[(following.instance, out_edge)] = arriving
        if change < SETTLE:
            break
    else:
        raise UpwaveError(f"{where}: the stage slews did not settle within {SETTLE * 1e12:g} ps in {PASSES} passes")

    prediction = Prediction(passes=passes)
    prediction.slews = {f"{instance}:{edge}": value for (instance, edge), value in slews.items()}
    prediction.loads = {f"{instance}:{edge}": value for (instance, edge), value in loads.items()}
    for stage in ring.stages:
        by_out = {}
        for edge in EDGES:
            delay, out_slew, out_edge = delays[(stage.instance, edge)]
            by_out[out_edge] = delay
            prediction.stages.append({"instance": stage.instance, "cell": stage.cell, "in_edge": edge, "out_edge": out_edge,
                                      "in_slew": slews[(stage.instance, edge)], "load": loads[(stage.instance, out_edge)],
                                      "delay": delay, "out_slew": out_slew})
        prediction.iopaths.append((stage.instance, stage.cell, stage.input, stage.output, by_out["rise"], by_out["fall"]))
        network = by_net[stage.net_out]
        for node in network.loads:
            rise, fall = (elmores[(stage.instance, edge)][node] for edge in EDGES)
            prediction.interconnects.append((sdf_pin(network.driver), sdf_pin(node), rise, fall))

    # fanout cells at the slew of their branch and their own load
    for fanout in ring.fanouts:
        driver = next(stage for stage in ring.stages if stage.net_out == fanout.net)
        node = f"{fanout.instance}:{fanout.input}"
        by_out = {}
        for edge in EDGES:
            source_edge = next(in_edge for in_edge in EDGES if delays[(driver.instance, in_edge)][2] == edge)
            slew = wire_slew(delays[(driver.instance, source_edge)][1], elmores[(driver.instance, edge)][node])
            delay, _, out_edge = sdf.through(arcs[fanout.instance], edge, slew, fanout.load)
            by_out[out_edge] = delay
        prediction.iopaths.append((fanout.instance, fanout.cell, fanout.input, fanout.output, by_out["rise"], by_out["fall"]))

    prediction.trips = trips(ring, prediction)
    return prediction


def sdf_pin(node):
    return node.replace(":", "/")


def trips(ring, prediction):
    """Both trips around the loop from the first stage's input: {edge at the opened net: seconds}."""
    stage_delays = {(row["instance"], row["in_edge"]): row for row in prediction.stages}
    wire = {(source, target): (rise, fall) for source, target, rise, fall in prediction.interconnects}
    found = {}
    for start in EDGES:
        edge, total = start, 0.0
        for index, stage in enumerate(ring.stages):
            row = stage_delays[(stage.instance, edge)]
            following = ring.stages[(index + 1) % len(ring.stages)]
            rise, fall = wire[(f"{stage.instance}/{stage.output}", f"{following.instance}/{following.input}")]
            total += row["delay"] + (rise if row["out_edge"] == "rise" else fall)
            edge = row["out_edge"]
        if edge == start:
            raise UpwaveError(f"ring {ring.name}: a {start} at {ring.opened} comes back as a {edge}; the loop does not invert")
        found[start] = total
    return found


def opened_interconnects(ring, prediction):
    """The closed ring's interconnect with the opened net ending at the output port instead of the first stage."""
    last = ring.stages[-1]
    first = ring.stages[0]
    moved = []
    for source, target, rise, fall in prediction.interconnects:
        if source == f"{last.instance}/{last.output}" and target == f"{first.instance}/{first.input}":
            target = output_port(ring)
        moved.append((source, target, rise, fall))
    return moved


def write_views(ring, corner, kit, library, techlef, folder):
    """Verilog, SPEF and SDF of the closed ring and of its opened copy, and the prediction they come from."""
    folder = Path(folder)
    written, prediction = {}, None
    for opened in (False, True):
        top, text = verilog(ring, opened)
        suffix = ".open" if opened else ""
        files = {"verilog": folder / f"{ring.name}{suffix}.v", "spef": folder / f"{ring.name}{suffix}.spef",
                 "sdf": folder / f"{ring.name}{suffix}.sdf"}
        write_atomic(files["verilog"], text)
        write_atomic(files["spef"], spef.write(top, networks(ring, techlef, opened), spef_ports(ring, opened)))

        # the delays come from the closed ring's SPEF as written, which the ngspice ring reads too
        if prediction is None:
            prediction = predict(ring, library, list(spef.read_file(files["spef"]).values()))
        interconnects = opened_interconnects(ring, prediction) if opened else prediction.interconnects
        write_atomic(files["sdf"], sdf.write(top, prediction.iopaths, interconnects))
        written["opened" if opened else "closed"] = {"top": top, **{key: str(path) for key, path in files.items()}}
    return prediction, written


# the ngspice ring

PERIODS = 12
AFTER = 6
WINDOWS = PERIODS - AFTER
RUN_PERIODS = 15
STEPS_A_HALF_PERIOD = 100
POINTS = 400000


def node(name):
    return name.replace(":", "_").replace("/", "_").lower()


def truth_deck(ring, kit, corner, spef_path, extracted, models_include, half_period, thresholds, inverting):
    where = f"ring {ring.name} at {corner.name}"
    extracted = Path(extracted)
    parsed = spef.read_file(spef_path)
    vdd = corner.vdd
    instances, loads = [], []
    netlists = []
    for instance, cell_name in ring.instances.items():
        cell = cells.load(kit, cell_name, extracted)
        if cell.netlist.resolve() not in netlists:
            netlists.append(cell.netlist.resolve())
        stage = next((stage for stage in ring.stages if stage.instance == instance), None)
        fanout = next((fanout for fanout in ring.fanouts if fanout.instance == instance), None)
        controls = dict(stage.controls) if stage else {}
        nodes = []
        for port in cell.ports:
            if port in cell.supplies:
                nodes.append(supply_node(port))
            elif port in controls:
                nodes.append("ctl_hi" if controls[port] else "0")
            elif fanout and port == fanout.output:
                nodes.append(node(fanout_port(fanout)))
            elif port in (cell.inputs + cell.outputs):
                nodes.append(node(f"{instance}:{port}"))
            else:
                raise UpwaveError(f"{where}: port {port} of {cell_name} is neither a supply, a control nor a ring pin")
        instances.append({"name": f"x{instance}", "cell": cell_name, "nodes": " ".join(nodes)})
    for fanout in ring.fanouts:
        loads.append({"name": f"l{fanout.instance}", "node": node(fanout_port(fanout)), "farads": fanout.load})

    resistors, capacitors = [], []
    for network in parsed.values():
        resistors += [{"a": node(a), "b": node(b), "ohms": ohms} for a, b, ohms in network.resistors]
        capacitors += [{"node": node(name), "farads": farads} for name, farads in network.capacitors.items()]
    pins = {node(f"{stage.instance}:{pin}") for stage in ring.stages for pin in (stage.input, stage.output)}
    reached = {item["a"] for item in resistors} | {item["b"] for item in resistors}
    unjoined = sorted(pin for pin in pins if pin not in reached)
    if unjoined:
        raise UpwaveError(f"{where}: the SPEF {spef_path} joins no resistor to {', '.join(unjoined)}")

    step = half_period / STEPS_A_HALF_PERIOD
    stop = 2 * half_period * RUN_PERIODS
    first = ring.stages[0]
    start = node(f"{first.instance}:{first.input}")
    supplies = [{"node": supply_node(port), "volts": supply_volts(kit, port, vdd)}
                for port in dict.fromkeys(port for cell_name in ring.cells for port in cells.load(kit, cell_name, extracted).supplies)]
    title = f"ring {ring.name} at {corner.name}: {len(ring.stages)} stages, {len(ring.fanouts)} fanout, nets from {Path(spef_path).name}"
    text = ngspice.render("ring.sp.j2", title=title, models=models_include, netlists=[str(path) for path in netlists],
                          temp=corner.temp, options=OPTIONS, supplies=supplies, vdd=vdd, instances=instances, loads=loads,
                          spef=Path(spef_path).name, resistors=resistors, capacitors=capacitors, start=start, points=POINTS,
                          step=step, stop=stop, measures=measure_lines(ring, vdd, thresholds, inverting))
    return ngspice.Deck(title, text, tuple(expected(ring)), models=True, owner=f"{ring.name} {corner.name}")


def window_name(index, edge, window, part):
    return f"s{index}{edge[0]}{window}{part}"


def measure_lines(ring, vdd, thresholds, inverting):
    """Control lines: the opened net's 50% crossings, then each stage's input and output in the windows after the sixth
    period (input 50%, output 50%, and the output's lower and upper slew levels)."""
    first = ring.stages[0]
    watched = node(f"{first.instance}:{first.input}")
    middle = vdd * thresholds["delay"]
    lines = []

    def measure(name, spec):
        lines.append(f"meas tran {name} {spec}")
        lines.append(f'echo "@@ {name} $&{name}"')

    for k in range(1, PERIODS + 2):
        measure(f"r{k}", f"when v({watched})={middle:.6g} rise={k}")
        measure(f"f{k}", f"when v({watched})={middle:.6g} fall={k}")
    lines.append(f"let half = (r{PERIODS + 1} - r{AFTER + 1}) / {2 * WINDOWS}")
    for index, stage in enumerate(ring.stages):
        pin, out = node(f"{stage.instance}:{stage.input}"), node(f"{stage.instance}:{stage.output}")
        for edge in EDGES:
            for window in range(1, WINDOWS + 1):
                name = lambda part: window_name(index, edge, window, part)
                measure(name("i"), f"when v({pin})={middle:.6g} {edge}={window} td=$&r{AFTER + 1}")
                out_edge = opposite(edge) if inverting[stage.instance] else edge
                lower, upper = (vdd * thresholds["lower"], vdd * thresholds["upper"]) if out_edge == "rise" else \
                    (vdd * (1 - thresholds["lower"]), vdd * (1 - thresholds["upper"]))
                measure(name("o"), f"when v({out})={middle:.6g} {out_edge}=1 td=$&{name('i')}")
                # the lower level is looked for from half a half-period before the output's 50% crossing
                lines.append(f"let {name('w')} = {name('o')} - half / 2")
                measure(name("a"), f"when v({out})={lower:.6g} {out_edge}=1 td=$&{name('w')}")
                measure(name("b"), f"when v({out})={upper:.6g} {out_edge}=1 td=$&{name('o')}")
    return lines


def truth(values, ring, inverting, where):
    """High and low time of the opened net after the sixth period, each period, and each stage's mean delay and slew."""
    rises = [values[f"r{k}"] for k in range(1, PERIODS + 2)]
    falls = [values[f"f{k}"] for k in range(1, PERIODS + 2)]
    if any(later <= earlier for earlier, later in zip(rises, rises[1:])):
        raise UpwaveError(f"{where}: the opened net's rising crossings do not advance: {rises}")
    periods = [later - earlier for earlier, later in zip(rises, rises[1:])]
    highs, lows = [], []
    for k in range(AFTER, PERIODS):
        after = [time for time in falls if rises[k] < time < rises[k + 1]]
        if len(after) != 1:
            raise UpwaveError(f"{where}: {len(after)} falling crossings of the opened net between its rises "
                              f"{k + 1} and {k + 2}, where one is expected")
        highs.append(after[0] - rises[k])
        lows.append(rises[k + 1] - after[0])
    found = {"periods": periods, "high": sum(highs) / len(highs), "low": sum(lows) / len(lows),
             "high_spread": max(highs) - min(highs), "low_spread": max(lows) - min(lows), "stages": []}
    found["half_period"] = (found["high"] + found["low"]) / 2
    for index, stage in enumerate(ring.stages):
        for edge in EDGES:
            delays, slews = [], []
            for window in range(1, WINDOWS + 1):
                get = lambda part: values[window_name(index, edge, window, part)]
                delays.append(get("o") - get("i"))
                slews.append(get("b") - get("a"))
            if min(delays) <= 0 or min(slews) <= 0:
                raise UpwaveError(f"{where}: stage {stage.instance} {edge} gives a delay or slew that is not positive "
                                  f"(delays {delays}, slews {slews})")
            found["stages"].append({"instance": stage.instance, "cell": stage.cell, "in_edge": edge,
                                    "out_edge": opposite(edge) if inverting[stage.instance] else edge,
                                    "delay": sum(delays) / WINDOWS, "out_slew": sum(slews) / WINDOWS,
                                    "delay_spread": max(delays) - min(delays), "slew_spread": max(slews) - min(slews)})
    return found


def expected(ring):
    """Every measure name of the truth deck."""
    names = [f"{edge[0]}{k}" for k in range(1, PERIODS + 2) for edge in EDGES]
    names += [window_name(index, edge, window, part) for index in range(len(ring.stages)) for edge in EDGES
              for window in range(1, WINDOWS + 1) for part in "ioab"]
    return names


# ring check

TRIP_PCT = 10.0
STAGE_PCT = 10.0
TRIPS = {"rise": "high", "fall": "low"}


def stage_edges(ring, prediction_stages):
    """{(instance, in_edge): out_edge} from the prediction's arcs."""
    return {(row["instance"], row["in_edge"]): row["out_edge"] for row in prediction_stages}


def sta_stages(ring, found, edges):
    """Each stage's delay and output slew from an OpenSTA run, keyed by instance and input edge."""
    rows = {}
    for stage in ring.stages:
        for edge in EDGES:
            rows[(stage.instance, edge)] = sta_module.stage(found, stage.instance, stage.input, stage.output, edge,
                                                            edges[(stage.instance, edge)])
    return rows


def trip_of(found, edge):
    paths = found["trips"].get(edge, [])
    if len(paths) != 1:
        raise UpwaveError(f"the {edge} trip has {len(paths)} paths, not one")
    length = found.get("lengths", {}).get(edge)
    if length is None or not math.isfinite(length):
        raise UpwaveError(f"the {edge} trip has a path but no length ({length})")
    return length


def bare_drivers(ring, opened=True):
    """Drivers that a ring's SPEF leaves without parasitics: the opened copy's input port, the controls and the
    fanout outputs, whose loads are set on their ports."""
    return [input_port(ring)] * opened + [*ring.controls, *(f"{fanout.instance}/{fanout.output}" for fanout in ring.fanouts)]


def watched(ring):
    return [f"{stage.instance}/{pin}" for stage in ring.stages for pin in (stage.input, stage.output)]


def compared(name, simulated, found, ring, edges):
    """Trip items (high and low time) and stage items (delay and output slew) of one OpenSTA run against the ngspice ring."""
    trip_items = [checks.item(f"{name} {edge} trip", "trip", trip_of(found, edge), simulated[TRIPS[edge]], TRIP_PCT, 0.0)
                  for edge in EDGES]
    stage_rows = sta_stages(ring, found, edges)
    stage_items = []
    for row in simulated["stages"]:
        key = (row["instance"], row["in_edge"])
        if key not in stage_rows:
            raise UpwaveError(f"{name}: OpenSTA timed no {row['in_edge']} through {row['instance']}")
        for quantity in ("delay", "out_slew"):
            stage_items.append(checks.item(f"{name} {row['instance']} {row['in_edge']}", quantity, stage_rows[key][quantity],
                                           row[quantity], STAGE_PCT, 0.0))
    return trip_items, stage_items


SDF_MATCH = 0.01e-12


def sdf_applied(found, sums, name):
    """Each OpenSTA trip read with the SDF must be the SDF's own sum around the loop, or a delay was not applied."""
    problems = []
    for edge in EDGES:
        trip = trip_of(found, edge)
        if abs(trip - sums[edge]) > SDF_MATCH:
            problems.append(f"{name}: the {edge} trip is {trip * 1e12:.3f} ps where the SDF adds up to "
                            f"{sums[edge] * 1e12:.3f} ps; OpenSTA did not take every SDF delay")
    return problems
