import re
from pathlib import Path

import numpy as np
import pytest

from upwave import UpwaveError, arcmodel, cells, csm, extract, kit as kits, ngspice, stages
from upwave.bench import OPTIONS, Bench
from upwave.cells import Cell

PREFIX = "sky130_fd_sc_hd__lpflow_"
BUFFER = PREFIX + "clkbufkapwr_4"
NOR_FIRST = PREFIX + "inputiso1p_1"
NODE = "a_27_47#"
SUPPLIES = ["KAPWR", "VGND", "VNB", "VPB", "VPWR"]


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    kit = kits.load("sky130hd")
    folder = tmp_path_factory.mktemp("extracted")
    for name in (BUFFER, NOR_FIRST):
        extract.extract(kit, name, folder, log=lambda text: None)
    return kit, folder


@pytest.fixture(scope="module")
def buffer_model(netlists, tmp_path_factory):
    kit, folder = netlists
    work = tmp_path_factory.mktemp("build")
    runner = ngspice.Runner(work, jobs=2, log=lambda text: None)
    corner = kit.corner("tt_025C_1v80")
    cell = cells.load(kit, BUFFER, folder)
    models = kits.model_card(kit, corner, work / "models")
    bench = Bench(kit, corner, cell, None, models)
    record = arcmodel.build(runner, bench, "clkbufkapwr_4 A at tt", "A", {}, work / "copies", 0.75, 2)
    return bench, runner, record, work


def split_of(netlists, name):
    kit, folder = netlists
    cell = cells.load(kit, name, folder)
    return cell, stages.split(cell, cell.netlist.read_text())


def run_deck(runner, title, body, control):
    text = f"* {title}\n{body}\n.control\nset num_threads=1\nrusage netloadtime\nstop after 20000\n{control}\necho \"@@end\"\n.endc\n.end\n"
    return runner.run([ngspice.Deck(title, text)])[0]


def header(bench, netlist):
    supplies = "\n".join(f"v{supply['node']} {supply['node']} 0 {supply['volts']}" for supply in bench.supplies())
    return f"{bench.models}\n.include \"{netlist}\"\n.temp {bench.corner.temp}\n.options {OPTIONS}\n{supplies}"


def open_nodes(split, bench, values):
    """The opened cell's ports: a named port to its own source node, the rest to the supplies."""
    return " ".join(f"n_{port.lower().strip('#')}" if port in values else f"sup_{port.lower()}"
                    for port in stages.port_list(split))


# stage finding

def test_buffer_has_two_stages_through_its_internal_node(netlists):
    _, split = split_of(netlists, BUFFER)

    assert split.internal == (NODE,)
    assert [(stage.inputs, stage.output) for stage in split.stages] == [(("A",), NODE), ((NODE,), "X")]
    assert [len(stage.devices) for stage in split.stages] == [2, 8]


def test_every_capacitor_is_given_to_one_place(netlists):
    cell, split = split_of(netlists, BUFFER)
    every = [cap[0] for cap in stages.capacitors(cell.netlist.read_text())]
    given = [cap[0] for stage in split.stages for cap in stage.capacitors] + [cap[0] for cap in split.coupling]

    assert sorted(given) == sorted(every)
    on_node = {cap[0]: stage.index for stage in split.stages for cap in stage.capacitors if NODE in cap[1:3]}
    coupling = [cap[0] for stage in split.stages for cap in stage.capacitors if set(cap[1:3]) == {"A", NODE}]
    assert len(coupling) == 1 and on_node.pop(coupling[0]) == 1
    assert set(on_node.values()) == {2}
    assert [cap[1:3] for cap in split.coupling] == [("A", "X")]


def test_stack_node_capacitor_stays_with_its_stage(netlists):
    _, split = split_of(netlists, NOR_FIRST)
    first = split.stages[0]

    assert split.internal == ("a_68_297#",)
    assert first.inputs == ("A", "SLEEP")
    assert any(set(cap[1:3]) == {"a_150_297#", "a_68_297#"} for cap in first.capacitors)


def test_copy_holds_only_its_own_devices(netlists):
    _, split = split_of(netlists, BUFFER)
    text = stages.copy_text(split, 2)

    assert re.search(rf"^\.subckt {BUFFER}__stage2 A KAPWR VGND VNB VPB VPWR X {NODE}$", text, re.M)
    assert sorted(line.split()[0] for line in text.splitlines() if line.startswith("X")) == \
        sorted(line.split()[0] for line in split.stages[1].devices)
    assert " A " not in " ".join(line for line in text.splitlines() if line.startswith("X"))


def test_one_stage_where_the_netlist_has_two_fails_clearly(netlists):
    cell, split = split_of(netlists, BUFFER)

    text = cell.netlist.read_text().replace(".ends", f"X99 {NODE} VGND X VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends")

    with pytest.raises(UpwaveError, match=r"splits into 1 channel-connected stages \(11 devices\), where 2 were expected"):
        stages.split(cell, text, expected=2)


def test_two_stages_where_one_is_expected_fail(netlists):
    cell, _ = split_of(netlists, BUFFER)

    with pytest.raises(UpwaveError, match=r"splits into 2 channel-connected stages \(2 devices, 8 devices\), where 1"):
        stages.split(cell, cell.netlist.read_text(), expected=1)


def test_group_driving_two_stage_nets_fails(netlists):
    cell, _ = split_of(netlists, BUFFER)
    text = cell.netlist.read_text().replace(".ends", f"X99 {NODE} VGND X VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends")

    with pytest.raises(UpwaveError, match="drives 2 stage nets"):
        stages.split(cell, text)


def synthetic(lines):
    cell = Cell("nokit_cell", Path("nokit.spice"), ["A", "VGND", "VPWR", "Y"], ["A"], ["Y"], ["VGND", "VPWR"])
    devices = ["X0 VGND A m VGND nfet", "X1 VPWR A m VPWR pfet", "X2 s m VGND VGND nfet", "X3 Y m s VGND nfet",
               "X4 VPWR m Y VPWR pfet"]
    return cell, "\n".join(devices + lines) + "\n"


def test_capacitor_between_two_stage_insides_fails():
    cell, text = synthetic(["C0 s k 1f", "X5 VPWR A k VPWR pfet", "X6 k A m VPWR pfet"])

    with pytest.raises(UpwaveError, match="C0 joins"):
        stages.split(cell, text)


def test_capacitor_to_another_stage_inside_is_held():
    cell, text = synthetic(["C0 A s 1f"])
    split = stages.split(cell, text, expected=2)

    assert [(cap[0], index) for cap, index in split.held] == [("C0", 2)]


def test_capacitor_on_no_stage_fails():
    cell, text = synthetic(["C0 A w 1f"])

    with pytest.raises(UpwaveError, match="no stage touches"):
        stages.split(cell, text)


def test_garbled_capacitor_value_fails():
    with pytest.raises(UpwaveError, match="not a number"):
        stages.capacitors("C0 A Y 1q5f\n")


# the arc's plan

def test_sleep_arc_keeps_the_internal_node_live():
    cell = Cell("nokit_iso", Path("nokit.spice"), ["A", "SLEEP", "VGND", "VPWR", "X"], ["A", "SLEEP"], ["X"],
                ["VGND", "VPWR"])
    text = "\n".join(["X0 VGND A n VGND nfet", "X1 VPWR A n VPWR pfet", "X2 VGND SLEEP X VGND nfet",
                      "X3 X n VGND VGND nfet", "X4 VPWR SLEEP p VPWR pfet", "X5 p n X VPWR pfet"]) + "\n"
    split = stages.split(cell, text, expected=2)

    assert arcmodel.plan(split, "SLEEP", {"A": 1}) == [(1, "A", None, {}), (2, "SLEEP", "n", {})]
    assert arcmodel.plan(split, "A", {"SLEEP": 0}) == [(1, "A", None, {}), (2, "n", None, {"SLEEP": 0})]


# second simulations

def test_internal_node_current_against_operating_point(buffer_model, netlists):
    bench, runner, record, work = buffer_model
    split = stages.split(bench.cell, bench.cell.netlist.read_text())
    values = {"A": 0.6, NODE: 1.0, "X": 0.9}
    body = header(bench, (work / "copies" / f"{BUFFER}__open.spice").resolve())
    body += "".join(f"\nv{index} n_{port.lower().strip('#')} 0 {volts}" for index, (port, volts) in enumerate(values.items()))
    body += f"\nx0 {open_nodes(split, bench, values)} {BUFFER}__open"

    found = run_deck(runner, "internal node forced", body, "op\nlet pushed = i(v1)\necho \"@@ pushed $&pushed\"")

    first = record["stages"][0]
    table = first["current"][first["grid"].index(0.6)][first["grid"].index(1.0)]
    assert table == pytest.approx(found["pushed"], rel=1e-3)
    assert abs(table) > 1e-6


def test_internal_node_charge_against_separate_transient(buffer_model):
    bench, runner, record, work = buffer_model
    second = record["stages"][1]
    copy = (work / "copies" / f"{BUFFER}__stage2.spice").resolve()
    nodes = " ".join({NODE: "a0", "X": "y0"}.get(port, f"sup_{port.lower()}" if port in SUPPLIES else "0")
                     for port in stages.port_list(stages.split(bench.cell, bench.cell.netlist.read_text())))
    start, stop = 100e-12, 700e-12
    body = header(bench, copy) + (f"\nva0 a0 0 pwl(0 0 {start} 0 {stop} 1.8 1 1.8)\nvy0 y0 0 0.9"
                                  f"\nx0 {nodes} {BUFFER}__stage2")
    first, last = (start + (stop - start) * volts / 1.8 for volts in (0.36, 1.44))
    control = (f"tran 0.5p {stop + 10e-12:.6g} 0 1p\nmeas tran drawn integ i(va0) from={first:.6g} to={last:.6g}\n"
               "echo \"@@ drawn $&drawn\"")

    found = run_deck(runner, "internal node ramped, slower", body, control)

    table = csm.lookup(second["grid"], second["charge_pin"], 1.44, 0.9) - csm.lookup(second["grid"], second["charge_pin"], 0.36, 0.9)
    assert table == pytest.approx(-found["drawn"], rel=0.02)
    assert table > 0


def test_internal_node_charge_is_counted_once(buffer_model):
    check = buffer_model[2]["node_check"]

    assert check["node"] == NODE and (check["from"], check["to"]) == (0.0, 1.8)
    assert abs(check["error"]) <= 0.18e-15 and check["passed"]
    assert check["cell"] == pytest.approx(check["driving"] + check["fed"], abs=0.18e-15)
    assert check["driving"] > 0 and check["fed"] > 0


def test_side_input_at_the_wrong_level_fails(netlists, tmp_path):
    kit, folder = netlists
    runner = ngspice.Runner(tmp_path, jobs=2, log=lambda text: None)
    corner = kit.corner("tt_025C_1v80")
    cell = cells.load(kit, NOR_FIRST, folder)
    bench = Bench(kit, corner, cell, None, kits.model_card(kit, corner, tmp_path / "models"))

    with pytest.raises(UpwaveError, match=r"stage 1 \(A to a_68_297#\) does not switch with its side inputs at their levels \(SLEEP high\)"):
        arcmodel.build(runner, bench, "inputiso1p_1 A at tt", "A", {"SLEEP": 1}, tmp_path / "copies", 0.75, 2)


# level tables

def level_model():
    grid = [0.0, 0.5, 1.0, 1.5]
    levels = [-0.2, 0.0, 0.2, 0.4]
    values = np.array([[[1.0 + pin + 10 * out + 100 * level + pin * out * level for out in grid] for pin in grid]
                       for level in levels])
    return {"grid": grid, "held": {"levels": levels}, "charge_held": values.tolist()}, values


@pytest.mark.parametrize("pin, output, level", [(0.2, 0.7, 0.1), (1.3, 1.2, 0.3), (0.5, 1.4, -0.1)])
def test_level_lookup_off_the_grid(pin, output, level):
    model, _ = level_model()

    found = arcmodel.level_lookup(model, "charge_held", pin, output, level)

    assert found == pytest.approx(1.0 + pin + 10 * output + 100 * level + pin * output * level)


def test_level_lookup_outside_the_levels_fails():
    with pytest.raises(UpwaveError, match="outside the levels"):
        arcmodel.level_lookup(level_model()[0], "charge_held", 0.5, 0.5, 0.45)


def test_table3d_file_layout():
    model, values = level_model()
    text = csm.table3d_text(model["grid"], model["held"]["levels"], values, "levels")
    lines = text.splitlines()

    assert lines[1:13] == ["*x", "4", "*y", "4", "*z", "4", "*x row", "0 0.5 1 1.5", "*y column", "0 0.5 1 1.5",
                           "*z tables", "-0.2 0 0.2 0.4"]
    assert lines[13] == "*table"
    assert [float(value) for value in lines[15].split()] == pytest.approx(values[0][:, 1])


def test_table3d_of_three_levels_is_refused():
    model, values = level_model()

    with pytest.raises(UpwaveError, match="4 points"):
        csm.table3d_text(model["grid"], model["held"]["levels"][:3], values[:3], "levels")


def test_table3d_playback_matches_the_lookup(tmp_path):
    model, values = level_model()
    path = tmp_path / "held.table"
    path.write_text(csm.table3d_text(model["grid"], model["held"]["levels"], values, "levels"))
    runner = ngspice.Runner(tmp_path / "build", jobs=1, log=lambda text: None)
    points = [(0.2, 0.7, 0.1), (1.3, 1.2, 0.3)]
    body = ["* table3d", ".model held table3d (offset=0 gain=1 order=2 verbose=1 file=\"" + str(path) + "\")"]
    for index, (pin, output, level) in enumerate(points):
        body += [f"vp{index} p{index} 0 {pin}", f"vo{index} o{index} 0 {output}", f"vl{index} l{index} 0 {level}",
                 f"a{index} %vd(p{index} 0) %vd(o{index} 0) %vd(l{index} 0) %v(q{index}) held",
                 f"rq{index} q{index} 0 1k"]
    control = "op\n" + "\n".join(f"let q{index}v = v(q{index})\necho \"@@ q{index} $&q{index}v\"" for index in range(len(points)))

    found = run_deck(runner, "table3d lookup", "\n".join(body), control)

    for index, point in enumerate(points):
        assert found[f"q{index}"] == pytest.approx(arcmodel.level_lookup(model, "charge_held", *point), rel=1e-3)
