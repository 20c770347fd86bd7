import numpy as np

from . import UpwaveError, ngspice
from .bench import crossing, supply_source
from .cells import POWER_ROLES, devices, supply_volts
from .logic import condition, level, state_nodes, vectors

LEAKAGE_OPTIONS = "gmin=1e-16 abstol=1e-17 reltol=1e-4"
END_SHARE = 0.999


def supplied(kit, cell, netlist_text):
    """Supply ports that reach a device's drain, source or body, by role."""
    terminals = {node for drain, _, source, body in devices(netlist_text) for node in (drain, source, body)}
    return {port: kit.role(port) for port in cell.supplies if port in terminals}


def leakage(runner, kit, corner, cell, models, volts=None):
    """Every input state at DC, each supply port from its own source: [{vector, when, current, power}]."""
    volts = dict(volts or {})
    states = []
    for index, vector in enumerate(vectors(cell.inputs)):
        supplies = [{"port": port, "node": f"s_{port.lower()}_{index}", "source": f"v_{port.lower()}_{index}",
                     "volts": volts.get(port, supply_volts(kit, port, corner.vdd))} for port in cell.supplies]
        nodes = state_nodes(cell, vector, index, lambda port, index=index: f"s_{port.lower()}_{index}")
        states.append({"id": index, "vector": vector, "when": condition(vector), "nodes": nodes,
                       "supplies": supplies, "outputs": [f"o_{port.lower()}_{index}" for port in cell.outputs]})
    text = ngspice.render("leakage.sp.j2", title=f"leakage of {cell.short} at {corner.name}", models=models,
                          netlist=str(cell.netlist.resolve()), temp=corner.temp, options=LEAKAGE_OPTIONS,
                          vdd=corner.vdd, states=states, cell=cell.name, points=1000)
    expects = tuple(name for state in states for name in [s["source"] for s in state["supplies"]] + state["outputs"])
    deck = ngspice.Deck(f"leakage of {cell.short}", text, expects, owner=f"{cell.name} {corner.name}")
    values = runner.run([deck], step="power")[0]
    found = []
    for state in states:
        outputs = {port: level(values[f"o_{port.lower()}_{state['id']}"], corner.vdd,
                               f"{cell.short} at {corner.name}: output {port} in state {state['when']}")
                   for port in cell.outputs}
        # a source's current flows into its positive node, so the supply delivers its negative
        current = {supply["port"]: -values[supply["source"]] for supply in state["supplies"]}
        power = {supply["port"]: supply["volts"] * current[supply["port"]] for supply in state["supplies"]}
        found.append({"vector": state["vector"], "when": state["when"], "outputs": outputs, "current": current,
                      "power": power})
    return found


def state_power(states, vector):
    """{port: watts} of the leakage state that matches vector."""
    for state in states:
        if state["vector"] == vector:
            return state["power"]
    raise UpwaveError(f"no leakage state {condition(vector)}")


def energy_measures(tag, bench, start, stop, out_edge):
    """The charge each supply source passes over the window, and the output's 50% crossing inside it."""
    end = END_SHARE * stop
    measures = [(f"{tag}e{index}", f"integ i({supply_source(port)}) from={start:.9g} to={end:.9g}")
                for index, port in enumerate(bench.cell.supplies)]
    measures.append(crossing(f"{tag}m", "y0", bench.vdd / 2, out_edge, start))
    return measures


def energy_result(values, tag, bench, start, stop):
    """{port: coulombs and joules delivered} over the window, with the window and its middle."""
    supplies = {supply["port"]: supply["volts"] for supply in bench.supplies()}
    charge = {port: -values[f"{tag}e{index}"] for index, port in enumerate(bench.cell.supplies)}
    return {"charge": charge, "delivered": {port: supplies[port] * charge[port] for port in charge},
            "window": (start, END_SHARE * stop), "middle": values[f"{tag}m"]}


def internal_energy(energy, port, volts, load, out_edge, charger, before, after):
    """Energy from one supply port less its leakage over the window and, where it charges the load, the load's CV^2."""
    start, end = energy["window"]
    middle = energy["middle"]
    if not start < middle < end:
        raise UpwaveError(f"output crossing at {middle:.4g} s lies outside the energy window {start:.4g} to {end:.4g} s")
    value = energy["delivered"][port] - before[port] * (middle - start) - after[port] * (end - middle)
    if out_edge == "rise" and port == charger:
        value -= load * volts ** 2
    return value


def power_tables(grid, supplies, volts, out_edge, charger, before, after):
    """{port: {index_1, index_2, values}} of internal energy over the grid's rows and loads."""
    rows = sorted(grid.grid_rows, key=lambda index: grid.rows[index].slew)
    index_2 = sorted(grid.grid_loads)
    found = {}
    for port in supplies:
        values = [[internal_energy(grid.points[(row, load)]["energy"], port, volts[port], load, out_edge, charger,
                                   before, after) for load in index_2] for row in rows]
        found[port] = {"index_1": [grid.rows[row].slew for row in rows], "index_2": index_2, "values": values}
    return found


def cell_leakage(states, ports):
    """Mean over the input states of the leakage from the given ports."""
    if not states:
        raise UpwaveError("no leakage state was measured")
    return float(np.mean([sum(state["power"][port] for port in ports) for state in states]))


def power_down_function(power, ground):
    return f"(!{power}+{ground})"


def rails(kit, cell, netlist_text):
    """The one power and one ground port that reach a device's drain or source."""
    terminals = {node for drain, _, source, _ in devices(netlist_text) for node in (drain, source)}
    power = [port for port in cell.supplies if kit.role(port) in ("primary_power", "backup_power") and port in terminals]
    ground = [port for port in cell.supplies if kit.role(port) in ("primary_ground", "backup_ground") and port in terminals]
    if len(power) != 1 or len(ground) != 1:
        raise UpwaveError(f"{cell.name}: devices reach power {power} and ground {ground}; one of each is handled")
    return power[0], ground[0]


def internal(timed, supplied, charger, states):
    """{port: {rise_power, fall_power}} of internal energy over each edge's grid, by output edge."""
    ports = [port for port, role in supplied.items() if role in POWER_ROLES]
    found = {port: {} for port in ports}
    for edge, grid in timed.grids.items():
        side = grid.bench.side
        before = state_power(states, {**side, timed.pin: 0 if edge == "rise" else 1})
        after = state_power(states, {**side, timed.pin: 1 if edge == "rise" else 0})
        volts = {supply["port"]: supply["volts"] for supply in grid.bench.supplies()}
        for port, table in power_tables(grid, ports, volts, timed.edges_out[edge], charger, before, after).items():
            found[port][f"{timed.edges_out[edge]}_power"] = table
    return found


def check_states(states, truth, cell, where):
    """Each leakage state must settle to the truth table's outputs."""
    for state in states:
        expected = {port: truth[port][vectors(cell.inputs).index(state["vector"])] for port in cell.outputs}
        if state["outputs"] != expected:
            raise UpwaveError(f"{where}: state {state['when']} settles to {state['outputs']} in the leakage deck, not {expected}")
