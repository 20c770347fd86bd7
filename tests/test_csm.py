import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from upwave import UpwaveError, arcmodel, cells, csm, extract, kit as kits, ngspice
from upwave.bench import OPTIONS, Bench
from upwave.characterise import DRIVER
from upwave.kit import Corner, Kit

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
CASES = Path(__file__).resolve().parent / "cases"
SWITCH = CASES / "switch_cells"
PLAIN = "switch__inv_plain"
SUPPLIES = {"KAPWR": "backup_power", "VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}


@pytest.fixture(scope="module")
def sky130(tmp_path_factory):
    kit = kits.load("sky130hd")
    folder = tmp_path_factory.mktemp("extracted")
    for name in (CELL, DRIVER):
        extract.extract(kit, name, folder, log=lambda text: None)
    work = tmp_path_factory.mktemp("build")
    runner = ngspice.Runner(work, jobs=2, log=lambda text: None)
    corner = kit.corner("tt_025C_1v80")
    models = kits.model_card(kit, corner, work / "models")
    bench = Bench(kit, corner, cells.load(kit, CELL, folder), cells.load(kit, DRIVER, folder), models)
    model = csm.build(runner, bench, "clkinvkapwr_1 at tt", "A", "Y")
    playback = csm.write(model, work / "csm")
    return bench, runner, model, playback, work


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    work = tmp_path_factory.mktemp("plain")
    corner = Corner("tt_025C_1v80", "tt", 1.8, 25.0, SWITCH / "header.lib")
    kit = Kit("switch_cells", "switch_cells", "switch_cells", CASES / "no_devices.lib", SWITCH, SWITCH, SWITCH,
              SWITCH / "cells.v", SWITCH / "primitives.v", SWITCH / "cells.lef", dict(SUPPLIES), {corner.name: corner})
    cell = cells.load(kit, PLAIN, SWITCH)
    bench = Bench(kit, corner, cell, cell, "* no device models")
    runner = ngspice.Runner(work, jobs=2, log=lambda text: None)
    return csm.build(runner, bench, "the plain switch inverter", "A", "Y")


def run_deck(runner, title, body, control, data=()):
    text = f"* {title}\n{body}\n.control\nset num_threads=1\nrusage netloadtime\nstop after 20000\n{control}\necho \"@@end\"\n.endc\n.end\n"
    return runner.run([ngspice.Deck(title, text, data=data)])[0]


def supplies(bench):
    return "\n".join(f"v{supply['node']} {supply['node']} 0 {supply['volts']}" for supply in bench.supplies())


def header(bench, netlist):
    return f"{bench.models}\n.include \"{netlist}\"\n.temp {bench.corner.temp}\n.options {OPTIONS}\n{supplies(bench)}"


# hand values

def test_constant_capacitors_give_their_charge_tables(plain):
    figures = plain["figures"]

    for edge in ("rise", "fall"):
        for swing in csm.SWINGS:
            assert figures["input"][f"{edge}_{swing}"] == pytest.approx(3.5e-15, rel=0.01)
            assert figures["output"][f"{edge}_{swing}"] == pytest.approx(2.5e-15, rel=0.01)
            assert figures["miller_pin_to_output"][f"{edge}_{swing}"] == pytest.approx(-0.5e-15, rel=0.02)
            assert figures["miller_output_to_pin"][f"{edge}_{swing}"] == pytest.approx(-0.5e-15, rel=0.02)
    assert plain["constant"] == pytest.approx({"pin": 3e-15, "output": 2e-15, "miller": 0.5e-15}, rel=0.02)


def test_switch_current_table_by_hand(plain):
    grid = plain["grid"]
    current = np.asarray(plain["current"])

    def pushed(pin, output):
        up = (1.8 - output) / 2e3 / (1 + math.exp(-(1.8 - pin - 0.9) / 0.02))
        down = output / 1e3 / (1 + math.exp(-(pin - 0.9) / 0.02))
        return up - down

    for pin, output in ((0.3, 1.2), (1.5, 0.2), (0.9, 0.9), (-0.6, 2.4)):
        i, j = grid.index(pin), grid.index(output)
        assert current[i, j] == pytest.approx(pushed(pin, output), rel=1e-3, abs=1e-9)


# second simulations

def test_table_current_against_operating_point(sky130):
    bench, runner, model, _, _ = sky130
    nodes = csm.dut_nodes(bench, 0, "A", "Y")
    body = header(bench, bench.cell.netlist) + f"\nva0 a0 0 0.9\nvy0 y0 0 0.5\nx0 {nodes} {CELL}"

    values = run_deck(runner, "operating point", body, "op\nlet pushed = i(vy0)\necho \"@@ pushed $&pushed\"")

    grid = model["grid"]
    assert model["current"][grid.index(0.9)][grid.index(0.5)] == pytest.approx(values["pushed"], rel=1e-4)


def test_charge_table_against_separate_transient(sky130):
    bench, runner, model, _, _ = sky130
    nodes = csm.dut_nodes(bench, 0, "A", "Y")
    start, stop = 100e-12, 700e-12
    body = header(bench, bench.cell.netlist) + (f"\nva0 a0 0 pwl(0 0 {start} 0 {stop} 1.8 1 1.8)\nvy0 y0 0 0.9"
                                                f"\nx0 {nodes} {CELL}")
    first, last = (start + (stop - start) * volts / 1.8 for volts in (0.36, 1.44))
    control = (f"tran 0.5p {stop + 10e-12:.6g} 0 1p\nmeas tran drawn integ i(va0) from={first:.6g} to={last:.6g}\n"
               "echo \"@@ drawn $&drawn\"")

    values = run_deck(runner, "slower ramp with the output held", body, control)

    grid = model["grid"]
    table = csm.lookup(grid, model["charge_pin"], 1.44, 0.9) - csm.lookup(grid, model["charge_pin"], 0.36, 0.9)
    assert table == pytest.approx(-values["drawn"], rel=0.02)


def test_miller_term_against_overlap_and_coupling(sky130):
    bench, runner, model, _, _ = sky130
    netlist = bench.cell.netlist.read_text()
    coupling = sum(float(value[:-1]) * 1e-15 for value in
                   re.findall(r"^C\d+\s+(?:A\s+Y|Y\s+A)\s+(\S+f)\s*$", netlist, re.M))
    devices = {match[0].lower(): match[1:] for match in
               re.findall(r"^(X\d+)\s+(\S+)\s+A\s+(\S+)\s+\S+\s+sky130", netlist, re.M)}
    nodes = csm.dut_nodes(bench, 0, "A", "Y")
    body = header(bench, bench.cell.netlist) + f"\nva0 a0 0 0.15\nvy0 y0 0 0\nx0 {nodes} {CELL}"
    run_deck(runner, "device capacitances", body, "op\nshow m : cdg cgdo cgso")
    entries = [json.loads(path.read_text()) for path in runner.cache.rglob("*.json")]
    log = next(entry["log"] for entry in entries if entry["deck"] == "device capacitances")

    expected = -coupling
    for block in re.split(r"\n(?=\s*device\s)", log):
        names = re.findall(r"m\.x0\.(x\d+)\.", block.split("\n")[0]) if block.strip().startswith("device") else []
        if not names:
            continue
        rows = {line.split()[0]: [float(value) for value in line.split()[1:]] for line in block.splitlines()[2:]
                if line.split() and line.split()[0] in ("cdg", "cgdo", "cgso")}
        for column, name in enumerate(names):
            drain, source = devices[name]
            overlap = rows["cgdo"][column] if drain == "Y" else rows["cgso"][column]
            expected += rows["cdg"][column] - overlap
    grid = model["grid"]
    table = (csm.lookup(grid, model["charge_output"], 0.2, 0.0) - csm.lookup(grid, model["charge_output"], 0.1, 0.0)) / 0.1

    assert len(devices) == 3
    assert expected < 0
    assert table == pytest.approx(expected, rel=0.1)


# playback

def test_held_output_playback_reproduces_its_row(sky130):
    bench, runner, model, playback, _ = sky130
    grid = model["grid"]
    held = 0.9
    # the row's slope, inside the table's ends, which table2d already counts as outside
    low, high = grid[0] + 0.1, grid[-1] - 0.1
    time = (high - low) * csm.RAMP_PER_VOLT
    first, last = (csm.START + (volts - low) / (high - low) * time for volts in (0.0, 1.8))
    found = {}
    for name, netlist in (("netlist", bench.cell.netlist), ("model", playback)):
        body = header(bench, netlist) + (f"\nva0 a0 0 {csm.ramp(low, high, time)}\nvy0 y0 0 {held}"
                                         f"\nx0 {csm.dut_nodes(bench, 0, 'A', 'Y')} {CELL}")
        control = (f"tran 0.5p {csm.START + time:.6g} 0 1p\n"
                   f"meas tran pushed integ i(vy0) from={first:.6g} to={last:.6g}\n"
                   f"meas tran drawn integ i(va0) from={first:.6g} to={last:.6g}\n"
                   "echo \"@@ pushed $&pushed\"\necho \"@@ drawn $&drawn\"")
        found[name] = run_deck(runner, f"held output, {name}", body, control)

    for quantity in ("pushed", "drawn"):
        assert found["model"][quantity] == pytest.approx(found["netlist"][quantity], rel=0.01, abs=0.05e-15)


def test_playback_out_of_its_table_fails(sky130):
    bench, runner, model, playback, _ = sky130
    top = model["grid"][-1] + 0.2
    body = header(bench, playback) + (f"\nvs s 0 pwl(0 0 100p 0 120p {top})\nrs s a0 1k\ncl y0 0 5f"
                                      f"\nx0 {csm.dut_nodes(bench, 0, 'A', 'Y')} {CELL}")

    with pytest.raises(UpwaveError, match="left its table"):
        run_deck(runner, "driven past the table", body, "tran 1p 400p")


def test_table_file_axes(tmp_path):
    grid = [0.0, 0.5, 1.0, 1.5]
    values = [[pin + 10 * output for output in grid] for pin in grid]
    table = tmp_path / "axes.table"
    table.write_text(csm.table_text(grid, values, "pin plus ten times output"))
    runner = ngspice.Runner(tmp_path / "build", jobs=1, log=lambda text: None)
    body = (f"vx x 0 0.25\nvy y 0 1.25\naz %vd(x 0) %vd(y 0) %v(z) axes\n"
            f".model axes table2d (offset=0 gain=1 order=2 verbose=1 file=\"{table}\")\nrz z 0 1k")

    values = run_deck(runner, "table axes", body, "op\nlet z = v(z)\necho \"@@ z $&z\"")

    assert values["z"] == pytest.approx(0.25 + 12.5, rel=1e-3)


def test_tables_of_fewer_than_four_points_are_refused():
    grid = [0.0, 0.9, 1.8]

    with pytest.raises(UpwaveError, match="4 points"):
        csm.table_text(grid, [[0.0] * 3] * 3, "three points")


# interpolation

GRID = [0.0, 0.5, 1.0, 1.5, 2.0]
TABLE = [[3 * pin + 7 * output + pin * output for output in GRID] for pin in GRID]


@pytest.mark.parametrize("pin, output", [(0.25, 0.75), (1.8, 0.3), (0.2, 1.9), (1.75, 1.6)])
def test_lookup_off_the_grid(pin, output):
    assert csm.lookup(GRID, TABLE, pin, output) == pytest.approx(3 * pin + 7 * output + pin * output, rel=1e-9)


def test_lookup_is_not_transposed():
    assert csm.lookup(GRID, TABLE, 0.25, 1.75) != pytest.approx(csm.lookup(GRID, TABLE, 1.75, 0.25))


@pytest.mark.parametrize("pin, output", [(2.1, 1.0), (1.0, -0.1)])
def test_lookup_outside_the_table_fails(pin, output):
    with pytest.raises(UpwaveError, match="outside the table"):
        csm.lookup(GRID, TABLE, pin, output)


def test_lookup_refuses_a_table_of_another_shape():
    with pytest.raises(UpwaveError, match="shape"):
        csm.lookup(GRID, [row[:-1] for row in TABLE], 0.5, 0.5)


# closure and sweep order

def closure(worst, span=10e-15):
    return {"output": {"worst": worst, "at_output": 0.9, "span": span, "bound": max(csm.CLOSURE_SHARE * span, csm.CLOSURE_FLOOR)}}


@pytest.mark.parametrize("worst, passes", [(0.099e-15, True), (0.101e-15, False), (-0.101e-15, False)])
def test_closure_floor(worst, passes):
    if passes:
        csm.check_closure(closure(worst), "cell")
    else:
        with pytest.raises(UpwaveError, match="closing column"):
            csm.check_closure(closure(worst), "cell")


@pytest.mark.parametrize("worst, passes", [(0.49e-15, True), (0.51e-15, False)])
def test_closure_share(worst, passes):
    if passes:
        csm.check_closure(closure(worst, span=50e-15), "cell")
    else:
        with pytest.raises(UpwaveError, match="closing column"):
            csm.check_closure(closure(worst, span=50e-15), "cell")


def test_closure_that_is_not_a_number_fails():
    with pytest.raises(UpwaveError):
        csm.check_closure(closure(float("nan")), "cell")


def test_current_sweep_in_the_other_order_fails():
    grid = [0.0, 0.5, 1.0, 1.5]
    outer, inner = np.meshgrid(grid, grid)
    columns = [list(inner.ravel()), list(inner.ravel()), list(outer.ravel()), [0.0] * 16]

    with pytest.raises(UpwaveError, match="inner"):
        csm.current_table(columns, grid)


def test_short_current_sweep_fails():
    with pytest.raises(UpwaveError, match="points"):
        csm.current_table([[0.0] * 15] * 4, [0.0, 0.5, 1.0, 1.5])


# charge rows from known tables

def synthetic_rows(grid):
    """Columns as the charge deck writes them, for Q_pin = 2 V_A + 0.5 V_A V_Y + V_Y and
    Q_out = 3 V_Y - 0.5 V_A V_Y - 0.7 V_A (fC), with a current of 1 mA/V times (V_A - 2 V_Y)."""
    time = np.linspace(0.0, csm.START + csm.ramp_time(grid) + 5e-12, 4001)
    volts = csm.ramp_volts(time, grid)
    slope = np.gradient(volts, time)

    def current(pin, out):
        return 1e-3 * (pin - 2 * out)

    columns = [list(time), list(volts)]
    copies = [(volts, np.full_like(time, held), slope, 0.0) for held in grid]
    copies += [(np.full_like(time, held), volts, 0.0, slope) for held in (grid[0], grid[-1])]
    for pin, out, pin_rate, out_rate in copies:
        drawn_pin = 1e-15 * ((2 + 0.5 * out) * pin_rate + (0.5 * pin + 1) * out_rate)
        drawn_out = 1e-15 * ((3 - 0.5 * pin) * out_rate + (-0.5 * out - 0.7) * pin_rate)
        columns += [list(-drawn_pin), list(current(pin, out) - drawn_out)]
    table = np.array([[current(pin, out) for out in grid] for pin in grid])
    return columns, table


def test_charge_rows_give_known_tables():
    grid = [0.0, 0.5, 1.0, 1.5, 2.0]
    columns, table = synthetic_rows(grid)

    q_pin, q_out, closure = csm.charge_tables(columns, grid, table)

    def pin_charge(pin, out):
        return 1e-15 * (2 * pin + 0.5 * pin * out + out)

    def out_charge(pin, out):
        return 1e-15 * (3 * out - 0.5 * pin * out - 0.7 * pin)

    for pin, out in ((0.25, 1.75), (1.75, 0.25), (1.9, 1.6), (0.6, 1.9)):
        for found, known in ((q_pin, pin_charge), (q_out, out_charge)):
            measured = csm.lookup(grid, found, pin, out) - csm.lookup(grid, found, 0.0, 0.0)
            assert measured == pytest.approx(known(pin, out) - known(0.0, 0.0), abs=0.01e-15)
    assert abs(closure["pin"]["worst"]) < 0.01e-15
    assert abs(closure["output"]["worst"]) < 0.01e-15


def test_charge_rows_with_the_output_current_read_as_drawn_fail_closure():
    grid = [0.0, 0.5, 1.0, 1.5, 2.0]
    columns, table = synthetic_rows(grid)

    _, _, closure = csm.charge_tables(columns, grid, -table)

    with pytest.raises(UpwaveError, match="closing column"):
        csm.check_closure(closure, "cell")


def test_charge_rows_of_another_width_fail():
    grid = [0.0, 0.5, 1.0, 1.5, 2.0]
    columns, table = synthetic_rows(grid)

    with pytest.raises(UpwaveError, match="columns"):
        csm.charge_tables(columns[:-2], grid, table)


# a live side node's levels from known tables

def pin_charge_3d(pin, out, node):
    return 1e-15 * (2 * pin + 0.5 * pin * out + out + 0.3 * pin * node)


def out_charge_3d(pin, out, node):
    return 1e-15 * (3 * out - 0.5 * pin * out - 0.7 * pin + 0.2 * out * node)


def node_charge_3d(pin, out, node):
    return 1e-15 * (1.5 * node + 0.3 * pin + 0.2 * out)


def currents_3d(pin, out, node):
    return 1e-3 * (pin - 2 * out + 0.5 * node), 1e-4 * (node - 0.1 * pin)


def copy_columns(pin, out, node, rates):
    """i(va), i(vy) and i(vn) of one copy: drawn charge as its derivative, less the channel currents."""
    step = 1e-6
    drawn = []
    for charge in (pin_charge_3d, out_charge_3d, node_charge_3d):
        slopes = [(charge(*[value + step * (axis == index) for axis, value in enumerate((pin, out, node))])
                   - charge(pin, out, node)) / step for index in range(3)]
        drawn.append(sum(slope * rate for slope, rate in zip(slopes, rates)))
    current, node_current = currents_3d(pin, out, node)
    return [list(-drawn[0]), list(current - drawn[1]), list(node_current - drawn[2])]


def synthetic_levels(grid, levels):
    sweeps, rows = [], []
    for node in levels:
        pins, outs = np.meshgrid(grid, grid)
        current, node_current = currents_3d(pins.ravel(), outs.ravel(), node)
        sweeps.append([list(pins.ravel()), list(pins.ravel()), list(outs.ravel()), list(current), list(node_current)])
        time = np.linspace(0.0, csm.START + csm.ramp_time(grid) + 5e-12, 4001)
        volts = csm.ramp_volts(time, grid)
        slope = np.gradient(volts, time)
        columns = [list(time), list(volts)]
        for held in grid:
            columns += copy_columns(volts, np.full_like(time, held), np.full_like(time, node), (slope, 0.0, 0.0))
        for held in (grid[0], grid[-1]):
            columns += copy_columns(np.full_like(time, held), volts, np.full_like(time, node), (0.0, slope, 0.0))
        rows.append(columns)
    time = np.linspace(0.0, csm.START + csm.ramp_time(levels) + 5e-12, 4001)
    volts = csm.ramp_volts(time, levels)
    slope = np.gradient(volts, time)
    ramps = [list(time), list(volts)]
    for held in (grid[0], grid[-1]):
        ramps += copy_columns(np.full_like(time, held), np.full_like(time, held), volts, (0.0, 0.0, slope))
    return sweeps, rows, ramps


LEVEL_GRID = [0.0, 0.5, 1.0, 1.5, 2.0]
LEVELS = [-0.4, -0.2, 0.0, 0.2, 0.4]


def test_levels_give_known_tables():
    sweeps, rows, ramps = synthetic_levels(LEVEL_GRID, LEVELS)

    currents, charges, closures, level_closure = csm.level_tables(LEVEL_GRID, LEVELS, sweeps, rows, ramps)

    model = {"grid": LEVEL_GRID, "held": {"levels": LEVELS}}
    for index, key in enumerate(("charge_pin", "charge_output", "charge_held")):
        model[key] = [level[index] for level in charges]
    for point in ((0.25, 1.75, -0.3), (1.75, 0.25, 0.1), (1.9, 1.6, 0.35), (0.6, 1.9, -0.05)):
        for key, known in (("charge_pin", pin_charge_3d), ("charge_output", out_charge_3d),
                           ("charge_held", node_charge_3d)):
            measured = arcmodel.level_lookup(model, key, *point) - arcmodel.level_lookup(model, key, 0.0, 0.0, -0.4)
            assert measured == pytest.approx(known(*point) - known(0.0, 0.0, -0.4), abs=0.01e-15)
    current, node_current = currents[3]
    assert (current[1][4], node_current[1][4]) == pytest.approx(currents_3d(0.5, 2.0, 0.2))
    worst = [entry["worst"] for closure in closures + [level_closure] for entry in closure.values()]
    assert max(abs(value) for value in worst) < 0.01e-15


def test_levels_with_the_node_current_read_as_drawn_fail_closure():
    sweeps, rows, ramps = synthetic_levels(LEVEL_GRID, LEVELS)
    for sweep in sweeps:
        sweep[4] = [-value for value in sweep[4]]

    _, _, _, level_closure = csm.level_tables(LEVEL_GRID, LEVELS, sweeps, rows, ramps)

    with pytest.raises(UpwaveError, match="held charge's closing column"):
        csm.check_closure(level_closure, "stage")


def test_level_ramps_of_another_width_fail():
    sweeps, rows, ramps = synthetic_levels(LEVEL_GRID, LEVELS)

    with pytest.raises(UpwaveError, match="not 8"):
        csm.level_tables(LEVEL_GRID, LEVELS, sweeps, rows, ramps[:-1])
