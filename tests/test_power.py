import math
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from upwave import UpwaveError, cells, extract, header, kit as kits, liberty, logic, power, timing
from upwave.bench import Bench
from upwave.characterise import DRIVER, Characterisation
from upwave.edges import Row, edge_pass, edge_start
from upwave.ngspice import Runner
from upwave.readers import spice_number
from upwave.tables import Grid, point_measures, point_result, slowest

ISOBUF = "sky130_fd_sc_hd__lpflow_isobufsrc_2"
INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
CORNER = "tt_025C_1v80"
LOAD = 5e-15
OHMS = 2e3


@pytest.fixture(scope="module")
def sky130(tmp_path_factory):
    kit = kits.load("sky130hd")
    folder = tmp_path_factory.mktemp("extracted")
    for name in (ISOBUF, INVERTER, DRIVER):
        extract.extract(kit, name, folder, log=lambda text: None)
    work = tmp_path_factory.mktemp("build")
    runner = Runner(work, jobs=2, log=lambda text: None)
    corner = kit.corner(CORNER)
    models = kits.model_card(kit, corner, work / "models")
    return kit, corner, folder, runner, models


def load_cell(sky130, name):
    kit, _, folder, _, _ = sky130
    return cells.load(kit, name, folder)


# energy arithmetic

def window(delivered):
    return {"delivered": delivered, "window": (0.0, 1e-9), "middle": 0.4e-9}


def test_internal_energy_removes_load_only_where_its_supply_charges_it():
    energy = window({"VPWR": 20e-15, "VPB": -1e-15})
    none = {"VPWR": 0.0, "VPB": 0.0}
    assert power.internal_energy(energy, "VPWR", 1.8, 2e-15, "rise", "VPWR", none, none) == pytest.approx(20e-15 - 2e-15 * 1.8 ** 2)
    assert power.internal_energy(energy, "VPWR", 1.8, 2e-15, "fall", "VPWR", none, none) == pytest.approx(20e-15)
    assert power.internal_energy(energy, "VPB", 1.8, 2e-15, "rise", "VPWR", none, none) == pytest.approx(-1e-15)


def test_internal_energy_removes_each_state_leakage_on_its_side_of_the_crossing():
    energy = window({"VPWR": 20e-15})
    value = power.internal_energy(energy, "VPWR", 1.8, 0.0, "fall", "VPWR", {"VPWR": 1e-6}, {"VPWR": 3e-6})
    assert value == pytest.approx(20e-15 - 1e-6 * 0.4e-9 - 3e-6 * 0.6e-9)


@pytest.mark.parametrize("middle", [-1e-12, 1.1e-9])
def test_internal_energy_refuses_a_crossing_outside_its_window(middle):
    energy = {"delivered": {"VPWR": 1e-15}, "window": (0.0, 1e-9), "middle": middle}
    with pytest.raises(UpwaveError, match="outside the energy window"):
        power.internal_energy(energy, "VPWR", 1.8, 0.0, "rise", "VPWR", {"VPWR": 0.0}, {"VPWR": 0.0})


def test_cell_leakage_is_the_mean_of_its_states():
    states = [{"power": {"VPWR": 1e-12, "VPB": 3e-12}}, {"power": {"VPWR": 5e-12, "VPB": 1e-12}}]
    assert power.cell_leakage(states, ["VPWR", "VPB"]) == pytest.approx(5e-12)
    assert power.cell_leakage(states, ["VPWR"]) == pytest.approx(3e-12)
    with pytest.raises(UpwaveError, match="no leakage state"):
        power.cell_leakage([], ["VPWR"])


def test_state_power_refuses_an_unknown_state():
    states = [{"vector": {"A": 0}, "power": {"KAPWR": 1e-12}}]
    assert power.state_power(states, {"A": 0}) == {"KAPWR": 1e-12}
    with pytest.raises(UpwaveError, match="no leakage state A"):
        power.state_power(states, {"A": 1})


def test_header_energy_and_power_units():
    kit = kits.load("sky130hd")
    kit_header = header.read(kit.corner(CORNER))
    assert header.watts(kit_header) == 1e-9
    assert header.joules(kit_header) == pytest.approx(1e-12)
    kit_header["attributes"]["leakage_power_unit"] = "1kW"
    with pytest.raises(UpwaveError, match="unknown leakage_power_unit 1kW"):
        header.check(kit_header, kit.corner(CORNER))


# side states and isolation from the truth table

@pytest.mark.parametrize("delays, expected", [
    ({"a": [1.0, 2.0], "b": [1.5, 2.5]}, "b"),
    ({"b": [1.5, 2.5], "a": [1.0, 2.0]}, "b"),
    ({"a": [2.0, 1.0], "b": [1.0, 2.0]}, "a"),
])
def test_slowest_side_state(delays, expected):
    assert slowest(delays) == expected


@pytest.mark.parametrize("delays, reason", [({}, "no side state"), ({"a": []}, "has no delay"),
                                            ({"a": [1.0, math.nan]}, "not a number")])
def test_slowest_side_state_refuses(delays, reason):
    with pytest.raises(UpwaveError, match=reason):
        slowest(delays)


@pytest.mark.parametrize("inputs, levels, expected", [
    (["A", "SLEEP"], [0, 0, 1, 0], {"enable": "SLEEP", "asserted": 1, "clamp": 0, "data": ["A"]}),
    (["A", "SLEEP"], [0, 1, 1, 1], {"enable": "SLEEP", "asserted": 1, "clamp": 1, "data": ["A"]}),
    (["A", "SLEEP_B"], [0, 0, 0, 1], {"enable": "SLEEP_B", "asserted": 0, "clamp": 0, "data": ["A"]}),
    (["A"], [1, 0], None),
    (["A", "B"], [0, 0, 0, 1], None),
])
def test_isolation_from_truth_table(inputs, levels, expected):
    assert logic.isolation(inputs, levels, ("SLEEP", "SLEEP_B")) == expected


def test_enable_that_holds_nothing_refused():
    with pytest.raises(UpwaveError, match="enable pin SLEEP holds the output at no level"):
        logic.isolation(["A", "SLEEP"], [0, 1, 1, 0], ("SLEEP",))


def test_when_strings():
    assert logic.when([{}]) == ""
    assert logic.when([{"SLEEP": 0}]) == "!SLEEP"
    assert logic.when([{"B": 1, "C": 0}, {"B": 0, "C": 1}]) == "(B&!C) | (!B&C)"
    arcs = {pin: (sense, sides) for pin, sense, sides in logic.arcs(["A", "SLEEP"], [0, 0, 1, 0])}
    assert arcs == {"A": ("positive_unate", [{"SLEEP": 0}]), "SLEEP": ("negative_unate", [{"A": 1}])}


def netlist(body, ports="A VGND VPWR Y"):
    return f".subckt cell {ports}\n{body}\n.ends\n"


def test_stages_of_inverter_buffer_and_loop():
    cell = cells.Cell("cell", Path("cell.spice"), ["A", "VGND", "VPWR", "Y"], ["A"], ["Y"], ["VGND", "VPWR"])
    inverter = "X0 VGND A Y VGND nfet\nX1 VPWR A Y VPWR pfet"
    buffer = "X0 VGND A n1 VGND nfet\nX1 VPWR A n1 VPWR pfet\nX2 VGND n1 Y VGND nfet\nX3 VPWR n1 Y VPWR pfet"
    stack = "X0 VGND A s1 VGND nfet\nX1 s1 A Y VGND nfet\nX2 VPWR A Y VPWR pfet"
    loop = "X0 VGND n2 n1 VGND nfet\nX1 VGND n1 n2 VGND nfet\nX2 VGND n1 Y VGND nfet\nX3 VGND A n1 VGND nfet"
    assert cells.stages(cell, netlist(inverter)) == 1
    assert cells.stages(cell, netlist(buffer)) == 2
    assert cells.stages(cell, netlist(stack)) == 1
    with pytest.raises(UpwaveError, match="feeds back on itself"):
        cells.stages(cell, netlist(loop))
    with pytest.raises(UpwaveError, match="no device drives output Y"):
        cells.stages(cell, netlist("X0 VGND A n1 VGND nfet"))


def test_rails_refuse_two_powers():
    kit = kits.load("sky130hd")
    cell = cells.Cell("cell", Path("cell.spice"), ["A", "KAPWR", "VGND", "VPWR", "Y"], ["A"], ["Y"], ["KAPWR", "VGND", "VPWR"])
    both = "X0 VGND A Y VNB nfet\nX1 KAPWR A Y VPB pfet\nX2 VPWR A Y VPB pfet"
    assert power.rails(kit, cell, "X0 VGND A Y VNB nfet\nX1 KAPWR A Y VPB pfet") == ("KAPWR", "VGND")
    with pytest.raises(UpwaveError, match=r"devices reach power \['KAPWR', 'VPWR'\]"):
        power.rails(kit, cell, both)


# supplies of a netlist

def test_missing_supply_port_refused(sky130, tmp_path):
    kit, _, folder, _, _ = sky130
    text = (folder / f"{INVERTER}.spice").read_text()
    (tmp_path / f"{INVERTER}.spice").write_text(text.replace(f".subckt {INVERTER} A KAPWR VGND", f".subckt {INVERTER} A VGND"))
    with pytest.raises(UpwaveError, match=f"{INVERTER}: .* lacks supply port KAPWR of the kit's Verilog model"):
        cells.load(kit, INVERTER, tmp_path)


def test_unknown_supply_role_refused_by_writer(sky130):
    kit, corner, _, _, _ = sky130
    record = {"cell": INVERTER, "corner": CORNER, "rails": {"power": "KAPWR", "ground": "VGND"}, "supplied": {},
              "leakage": [{"when": "A", "power": {}}], "supplies": {"KAPWR": "always_on_power", "VGND": "primary_ground"},
              "inputs": [], "outputs": [], "pins": {}, "arcs": []}
    with pytest.raises(UpwaveError, match="supply KAPWR has unknown role always_on_power"):
        liberty.library("one", kit, corner, [record])


# against a second simulation

def operating_point(sky130, name, nodes, supplies):
    """{source: current} of one cell at DC, in a deck written here, not by the product."""
    kit, corner, folder, _, models = sky130
    lines = [f"* separate operating point of {name}", models, f'.include "{folder / (name + ".spice")}"',
             f".temp {corner.temp}", ".options gmin=1e-15 abstol=1e-16 reltol=1e-5"]
    lines += [f"v{port} n{port} 0 {volts}" for port, volts in supplies.items()]
    lines += [f"xdut {nodes} {name}", ".control", "op"]
    lines += [f'echo "@@ {port} $&i(v{port})"' for port in supplies]
    lines += [".endc", ".end"]
    return run_separately(lines, folder.parent / f"op_{name}")


def run_separately(lines, folder):
    folder.mkdir(exist_ok=True)
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    values = {}
    for line in done.stdout.splitlines():
        if line.startswith("@@ "):
            _, key, value = line.split()
            values[key] = float(value)
    assert done.returncode == 0 and values, done.stdout[-2000:] + done.stderr[-2000:]
    return values


def test_leakage_against_operating_point(sky130):
    kit, corner, _, runner, models = sky130
    cell = load_cell(sky130, ISOBUF)
    states = power.leakage(runner, kit, corner, cell, models)
    state = next(state for state in states if state["when"] == "A&!SLEEP")
    assert state["outputs"] == {"X": 1}

    vdd = corner.vdd
    supplies = {"VGND": 0, "VNB": 0, "VPB": vdd, "VPWR": vdd, "HI": vdd}
    currents = operating_point(sky130, ISOBUF, "nHI nVGND nVGND nVNB nVPB nVPWR x", supplies)
    for port in ("VPWR", "VPB"):
        assert state["power"][port] == pytest.approx(-currents[port] * vdd, rel=0.02)
    # the two supplies differ by more than the tolerance, so a swap between them fails
    assert abs(state["power"]["VPB"]) > 3 * abs(state["power"]["VPWR"]) > 0


def one_point(sky130, name, edge, out_edge, side, volts=None):
    """One grid point of the product's own timing and energy decks, through timing.simulate."""
    kit, corner, folder, runner, _ = sky130
    character = Characterisation(runner, kit, corner, name, extracted=folder, log=lambda text: None)
    character.bench = Bench(kit, corner, character.cell, character.driver, character.models, volts=volts)
    grid = Grid(edge)
    grid.bench = character.bench.with_side(side)
    # a row of the load itself, so that the resistor is OHMS and no search runs
    grid.row_index(Row(edge, "resistor", OHMS, 10e-12, 10e-12, [], LOAD))
    grid.grid_rows, grid.grid_loads = [0], [LOAD]
    timing.simulate(character.context, {edge: grid}, "A", {edge: out_edge}, {edge: [0]}, [LOAD], lambda load: 1e-9)
    return character, grid


def test_internal_energy_against_separate_transient(sky130):
    kit, corner, folder, runner, models = sky130
    cell = load_cell(sky130, ISOBUF)
    states = power.leakage(runner, kit, corner, cell, models)
    character, grid = one_point(sky130, ISOBUF, "rise", "rise", {"SLEEP": 0})
    volts = {supply["port"]: supply["volts"] for supply in grid.bench.supplies()}
    tables = power.power_tables(grid, ["VPWR", "VPB"], volts, "rise", "VPWR",
                                power.state_power(states, {"A": 0, "SLEEP": 0}),
                                power.state_power(states, {"A": 1, "SLEEP": 0}))

    vdd = corner.vdd
    stop = 3e-9
    lines = [f"* separate transient of {ISOBUF}", models, f'.include "{folder / (ISOBUF + ".spice")}"',
             f".temp {corner.temp}", ".options klu method=gear reltol=1e-4",
             f"vVGND nVGND 0 0", f"vVNB nVNB 0 0", f"vVPB nVPB 0 {vdd}", f"vVPWR nVPWR 0 {vdd}",
             f"vstep s 0 pwl(0 0 100p 0 101p {vdd})", f"rdrive s a {OHMS}",
             f"xdut a 0 nVGND nVNB nVPB nVPWR x {ISOBUF}", f"cload x 0 {LOAD}",
             ".control", f"tran 1p {stop}",
             f"meas tran qvpwr integ i(vVPWR) from=0 to={stop}", f"meas tran qvpb integ i(vVPB) from=0 to={stop}",
             f"meas tran middle when v(x)={vdd / 2} rise=1",
             'echo "@@ VPWR $&qvpwr"', 'echo "@@ VPB $&qvpb"', 'echo "@@ middle $&middle"', ".endc", ".end"]
    values = run_separately(lines, folder.parent / "energy")
    before = power.state_power(states, {"A": 0, "SLEEP": 0})
    after = power.state_power(states, {"A": 1, "SLEEP": 0})
    expected = {port: -values[port] * vdd - before[port] * values["middle"] - after[port] * (stop - values["middle"])
                - (LOAD * vdd ** 2 if port == "VPWR" else 0.0) for port in ("VPWR", "VPB")}
    # the well's 0.2 fC moves by 12 percent with the solver's options, so both ports are held to 2 percent of the
    # supply's energy; a swap of the two, a factor of two or the load's CV2 kept in each miss by far more
    allowed = 0.02 * expected["VPWR"]
    for port in ("VPWR", "VPB"):
        assert tables[port]["values"][0][0] == pytest.approx(expected[port], abs=allowed)
    assert expected["VPWR"] > 10 * abs(expected["VPB"]) > 0
    assert LOAD * vdd ** 2 > 20 * allowed


def coupling(netlist_text, port, node):
    """Farads of the extracted capacitors between a port and a node."""
    total = 0.0
    for line in netlist_text.splitlines():
        tokens = line.split()
        if tokens and tokens[0][:1].upper() == "C" and {tokens[1], tokens[2]} == {port, node}:
            total += spice_number(tokens[3])
    return total


def test_kapwr_cell_switches_with_vpwr_at_zero(sky130):
    kit, corner, _, runner, models = sky130
    vdd = corner.vdd
    cell = load_cell(sky130, INVERTER)
    text = cell.netlist.read_text()
    assert "VPWR" not in power.supplied(kit, cell, text)
    charges = {}
    for edge, out_edge in (("rise", "fall"), ("fall", "rise")):
        character, grid = one_point(sky130, INVERTER, edge, out_edge, {}, volts={"VPWR": 0.0})
        point = grid.points[(0, LOAD)]
        assert 0 < point["delay"] < 200e-12
        charges[edge] = point["energy"]["charge"]
        # VPWR reaches no device, only the rail's extracted coupling to A and Y, which returns its charge
        swing = vdd if edge == "rise" else -vdd
        expected = -swing * (coupling(text, "VPWR", "A") - coupling(text, "VPWR", "Y"))
        assert charges[edge]["VPWR"] == pytest.approx(expected, rel=0.1)
        assert abs(charges[edge]["VPWR"]) < 0.01 * LOAD * vdd
        if out_edge == "rise":
            assert charges[edge]["KAPWR"] > LOAD * vdd
            assert point["energy"]["delivered"]["KAPWR"] > LOAD * vdd ** 2
    assert abs(charges["rise"]["VPWR"] + charges["fall"]["VPWR"]) < 0.1 * abs(charges["rise"]["VPWR"])
    states = power.leakage(runner, kit, corner, cell, models, volts={"VPWR": 0.0})
    assert [state["outputs"]["Y"] for state in states] == [1, 0]
    assert all(state["current"]["VPWR"] == 0.0 and state["current"]["KAPWR"] > 0 for state in states)


def test_liberty_power_groups_of_kapwr_cell_name_kapwr(sky130, tmp_path):
    kit, corner, _, runner, models = sky130
    cell = load_cell(sky130, INVERTER)
    text = cell.netlist.read_text()
    states = power.leakage(runner, kit, corner, cell, models)
    rails = dict(zip(("power", "ground"), power.rails(kit, cell, text)))
    supplied = power.supplied(kit, cell, text)
    ports = [port for port, role in supplied.items() if role in cells.POWER_ROLES]
    arc = {"pin": "A", "output": "Y", "sense": "negative_unate", "timing_type": "combinational", "when": "",
           "max_capacitance": 100e-15, "tables": {}, "internal_power": {port: {} for port in ports}}
    for edge, out_edge in (("rise", "fall"), ("fall", "rise")):
        grid = Grid(edge)
        character = Characterisation(runner, kit, corner, INVERTER, extracted=cell.netlist.parent, log=lambda text: None)
        grid.bench = character.bench
        for ohms, slew in ((1e3, 5e-12), (4e3, 20e-12)):
            grid.row_index(Row(edge, "resistor", ohms, slew, slew, []))
        grid.grid_rows, grid.grid_loads = [0, 1], [2e-15, 8e-15]
        timing.simulate(character.context, {edge: grid}, "A", {edge: out_edge}, {edge: [0, 1]}, [2e-15, 8e-15],
                        lambda load: 1e-9)
        for quantity, name in (("delay", f"cell_{out_edge}"), ("out_slew", f"{out_edge}_transition")):
            index_1, index_2, values = grid.table(quantity)
            arc["tables"][name] = {"index_1": index_1, "index_2": index_2, "values": values}
        arc["tables"].update({f"{name}_{edge}": table for name, table in timing.receiver(grid)[0].items()})
        before = power.state_power(states, {"A": 0 if edge == "rise" else 1})
        after = power.state_power(states, {"A": 1 if edge == "rise" else 0})
        volts = {supply["port"]: supply["volts"] for supply in grid.bench.supplies()}
        for port, table in power.power_tables(grid, ports, volts, out_edge, rails["power"], before, after).items():
            arc["internal_power"][port][f"{out_edge}_power"] = table
    # pin figures below are inputs to the writer only; this test reads its power groups
    ramp = {"index_1": [10e-12, 20e-12], "index_2": [0.0, 1.0], "values": [[0.0, 12.5e-12], [0.0, 25e-12]]}
    record = {"cell": INVERTER, "corner": CORNER, "rails": rails, "supplied": supplied, "leakage": states,
              "supplies": {port: kit.role(port) for port in cell.supplies}, "inputs": ["A"], "outputs": ["Y"],
              "function": {"Y": "(!A)"}, "arcs": [arc], "isolation": None,
              "pins": {"A": {"capacitance": {"liberty": {"capacitance": 3e-15, "rise_capacitance": 3e-15,
                                                         "fall_capacitance": 3e-15}},
                             "waveforms": {"rise": ramp, "fall": ramp}}}}
    written = tmp_path / "one.lib"
    written.write_text(liberty.library("one", kit, corner, [record]))
    group = parse_liberty(written.read_text()).get_group("cell", INVERTER)
    named = [str(item["related_pg_pin"]).strip('"') for item in group.get_groups("leakage_power")]
    pin = group.get_group("pin", "Y")
    named += [str(item["related_pg_pin"]).strip('"') for item in pin.get_groups("internal_power")]
    assert "KAPWR" in named and "VPWR" not in named
    # each group holds the figures of the port it names
    joules, watts = 1e-12, 1e-9
    for item in pin.get_groups("internal_power"):
        port = str(item["related_pg_pin"]).strip('"')
        written = float(str(item.get_group("rise_power")["values"][0]).strip('"').split(",")[0])
        assert written * joules == pytest.approx(arc["internal_power"][port]["rise_power"]["values"][0][0], rel=1e-5)
    for item in group.get_groups("leakage_power"):
        port, when = str(item["related_pg_pin"]).strip('"'), str(item["when"]).strip('"')
        state = next(state for state in states if state["when"] == when)
        assert float(item["value"]) * watts == pytest.approx(state["power"][port], rel=1e-5)
    assert len({str(item["related_pg_pin"]) for item in pin.get_groups("internal_power")}) == len(ports) == 2
    assert str(pin["power_down_function"]).strip('"') == "(!KAPWR+VGND)"
    assert str(group["always_on"]) == "true"
    assert "is_isolation_cell" not in str(group)
