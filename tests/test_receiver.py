import json
import math
import re
import shutil
import subprocess

import numpy as np
import pytest
from liberty.parser import parse_liberty

from upwave import UpwaveError, liberty, ngspice, receiver, tables, timing
from upwave.bench import STEP_RAMP, Pass, edge_points, opposite
from upwave.characterise import Characterisation
from upwave.edges import EDGES, START, Row
from upwave.tables import Grid

from test_figures import CORNER, DRIVER, SUPPLIES, SWITCH, switch_kit
from test_methods import VDD, charge_measures, plain_deck

CELL = "switch__inv_strong_pulldown"
LIBRARY = f"switch_cells__{CORNER.name}"
PS = 1e-12
FF = 1e-15
PF = 1e-12
NS = 1e-9
GRIDS = {"rise": ([10 * PS, 40 * PS, 90 * PS], [1 * FF, 4 * FF, 9 * FF, 20 * FF]),
         "fall": ([12 * PS, 50 * PS, 100 * PS, 200 * PS], [2 * FF, 5 * FF, 11 * FF])}
BASE = {("rise", "0_50"): 0.9, ("rise", "50_80"): 1.3, ("fall", "0_50"): 1.1, ("fall", "50_80"): 1.6}
NAMES = ("receiver_capacitance1_rise", "receiver_capacitance1_fall", "receiver_capacitance2_rise",
         "receiver_capacitance2_fall")


def cap(edge, swing, slew, load):
    """Farads that a bilinear table reproduces exactly, different at every corner of every table."""
    x, y = slew / PS, load / FF
    return FF * (BASE[(edge, swing)] + 0.004 * x + 0.05 * y + 0.0005 * x * y)


def off_grid(index):
    """Points between the grid points in both axes, one in the last interval of both at 70% of it."""
    inner = [(a + b) / 2 for a, b in zip(index, index[1:])]
    return inner + [index[-2] + 0.7 * (index[-1] - index[-2])]


def small_record(grids=GRIDS):
    arc = {"pin": "A", "output": "Y", "sense": "negative_unate", "timing_type": "combinational", "when": "",
           "max_capacitance": 30 * FF, "tables": {}, "charge_points": {}}
    for edge in EDGES:
        slews, loads = grids[edge]
        out = opposite(edge)
        delays = [[20 * PS + slew / 2 + load * 1e3 for load in loads] for slew in slews]
        for name in (f"cell_{out}", f"{out}_transition"):
            arc["tables"][name] = {"index_1": slews, "index_2": loads, "values": delays}
        for name, swing in timing.RECEIVER_SWINGS.items():
            arc["tables"][f"{name}_{edge}"] = {"index_1": slews, "index_2": loads,
                                                "values": [[cap(edge, swing, slew, load) for load in loads] for slew in slews]}
        points = [(slew, load, True) for slew in slews for load in loads]
        points += [(slew, load, False) for slew in off_grid(slews) for load in loads + off_grid(loads)]
        points += [(slew, load, False) for slew in slews for load in off_grid(loads)]
        arc["charge_points"][edge] = [
            {"slew": slew, "load": load, "driver": "resistor" if slew < 11 * PS else "stage", "on_grid": on_grid,
             "charge_cap": {swing: cap(edge, swing, slew, load) for swing in ("0_50", "50_80")} | {"20_80": 2 * FF}}
            for slew, load, on_grid in points]
    ramp = {"index_1": [10 * PS, 20 * PS], "index_2": [0.0, 1.0], "values": [[0.0, 12.5 * PS], [0.0, 25 * PS]]}
    ports = ["A", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "Y"]
    return {"cell": CELL, "corner": CORNER.name, "rails": {"power": "KAPWR", "ground": "VGND"}, "supplied": {},
            "leakage": [{"when": "!A", "power": {}}, {"when": "A", "power": {}}],
            "supplies": {port: SUPPLIES[port] for port in ports if port in SUPPLIES}, "inputs": ["A"], "outputs": ["Y"],
            "function": {"Y": "(!A)"}, "arcs": [arc], "isolation": None,
            "pins": {"A": {"calibration_load": 6 * FF, "waveforms": {"rise": ramp, "fall": ramp},
                           "capacitance": {"liberty": {"capacitance": 2.05 * FF, "rise_capacitance": 2.1 * FF,
                                                       "fall_capacitance": 2.0 * FF}}}}}


def write(tmp_path, record):
    """The record where check looks for it, and its library; (build folder, library path)."""
    build = tmp_path / "build"
    folder = build / "char" / CORNER.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{CELL}.json").write_text(json.dumps(record))
    path = tmp_path / f"{LIBRARY}.lib"
    path.write_text(liberty.library(LIBRARY, switch_kit(), CORNER, [record]))
    return build, path


def numbers(value):
    return [float(part) for piece in value for part in str(piece).strip('"').split(",")]


def sta_read(tmp_path, path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {{{path}}}\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                          timeout=120)
    return done.returncode, done.stdout + done.stderr


# the writer

def test_writer_puts_four_receiver_groups_in_each_timing_group(tmp_path):
    record = small_record()
    _, path = write(tmp_path, record)
    library = parse_liberty(path.read_text())
    templates = {str(group.args[0]).strip('"'): group for group in library.get_groups("lu_table_template")}
    timings = library.get_group("cell", CELL).get_group("pin", "Y").get_groups("timing")

    assert len(timings) == 1
    for name in NAMES:
        edge = name.rsplit("_", 1)[1]
        swing = timing.RECEIVER_SWINGS[name.rsplit("_", 1)[0]]
        slews, loads = GRIDS[edge]
        groups = timings[0].get_groups(name)
        assert len(groups) == 1, name
        group = groups[0]
        template = templates[str(group.args[0]).strip('"')]
        assert str(template["variable_1"]) == "input_net_transition"
        assert str(template["variable_2"]) == "total_output_net_capacitance"

        # the index is the delay table's of the same input edge, whose output edge is the other one here
        delay = timings[0].get_group(f"cell_{opposite(edge)}")
        assert numbers(group["index_1"]) == numbers(delay["index_1"])
        assert numbers(group["index_2"]) == numbers(delay["index_2"])
        assert np.allclose(np.array(numbers(group["index_1"])) * NS, slews, rtol=1e-6, atol=0)
        assert np.allclose(np.array(numbers(group["index_2"])) * PF, loads, rtol=1e-6, atol=0)

        # values in the library's capacitive unit, rows by slew
        values = np.array([numbers([row]) for row in group["values"]]) * PF
        expected = np.array([[cap(edge, swing, slew, load) for load in loads] for slew in slews])
        assert values.shape == expected.shape
        assert np.allclose(values, expected, rtol=1e-6, atol=0)


def test_writer_refuses_an_arc_without_receiver_tables(tmp_path):
    record = small_record()
    del record["arcs"][0]["tables"]["receiver_capacitance2_fall"]

    with pytest.raises(UpwaveError, match="lacks receiver_capacitance2_fall"):
        write(tmp_path, record)


def test_opensta_reads_receiver_groups_without_warning(tmp_path):
    _, path = write(tmp_path, small_record())
    returncode, output = sta_read(tmp_path, path)

    assert returncode == 0, output
    assert not re.search(r"warning|error", output, re.I), output

    # the same read reports a receiver group whose template is missing
    broken = tmp_path / "broken.lib"
    name = re.search(r'receiver_capacitance1_rise \("([^"]+)"\)', path.read_text()).group(1)
    broken.write_text(path.read_text().replace(f'receiver_capacitance1_rise ("{name}")',
                                               'receiver_capacitance1_rise ("no_such_template")'))
    assert re.search(r"warning", sta_read(tmp_path, broken)[1], re.I)


# tables from a grid

def test_receiver_tables_from_stage_and_resistor_rows():
    grid = Grid("fall")
    slews, loads = [5 * PS, 20 * PS, 80 * PS], [1 * FF, 3 * FF]
    for slew, driver in zip(slews, ("resistor", "stage", "stage")):
        grid.grid_rows.append(grid.row_index(Row("fall", driver, 1.0, slew, slew, [])))
    grid.row_index(Row("fall", "stage", 1.0, 50 * PS, 50 * PS, []))
    grid.grid_loads = list(loads)
    for row, one in enumerate(grid.rows):
        for load in loads + [2 * FF]:
            caps = {swing: cap("fall", swing, one.slew, load) for swing in ("0_50", "50_80")} | {"20_80": 2 * FF}
            grid.points[(row, load)] = {"delay": 30 * PS, "out_slew": 30 * PS, "charge_cap": caps}

    found, points = timing.receiver(grid)

    assert set(found) == set(timing.RECEIVER_SWINGS)
    for name, swing in timing.RECEIVER_SWINGS.items():
        assert found[name]["index_1"] == slews and found[name]["index_2"] == loads
        assert found[name]["values"] == [[cap("fall", swing, slew, load) for load in loads] for slew in slews]
    on_grid = {(point["slew"], point["load"]) for point in points if point["on_grid"]}
    between = {(point["slew"], point["load"]) for point in points if not point["on_grid"]}
    assert on_grid == {(slew, load) for slew in slews for load in loads}
    # no row lies inside the resistor-to-stage interval, the driver boundary that test_points leaves out
    assert between == {(5 * PS, 2 * FF), (20 * PS, 2 * FF), (80 * PS, 2 * FF), (50 * PS, 1 * FF), (50 * PS, 2 * FF),
                        (50 * PS, 3 * FF)}
    assert {point["driver"] for point in points if point["slew"] == 5 * PS} == {"resistor"}
    assert {point["driver"] for point in points if point["slew"] != 5 * PS} == {"stage"}
    assert all(point["charge_cap"]["0_50"] == cap("fall", "0_50", point["slew"], point["load"]) for point in points)


# the check's interpolation

def test_check_passes_a_table_that_holds_its_points(tmp_path):
    build, path = write(tmp_path, small_record())

    items, text = receiver.check(build, [path])

    assert items and all(item.passed for item in items)
    assert max(abs(item.error) / item.measured for item in items) < 1e-5
    assert "from 10 to 100 ps into loads up to the arc's reference load" in text


@pytest.mark.parametrize("edge", EDGES)
def test_interpolation_off_grid_and_in_last_interval(tmp_path, edge):
    build, path = write(tmp_path, small_record())
    slews, loads = GRIDS[edge]
    corners = [cap(edge, "0_50", slew, load) for slew in (slews[0], slews[-1]) for load in (loads[0], loads[-1])]
    last = (slews[-2] + 0.7 * (slews[-1] - slews[-2]), loads[-2] + 0.7 * (loads[-1] - loads[-2]))

    items, _ = receiver.check(build, [path])

    assert len(set(corners)) == 4
    chosen = [item for item in items if item.edge == edge and item.swing == "0_50" and (item.slew, item.load) == last]
    assert len(chosen) == 1
    assert not chosen[0].on_grid
    assert chosen[0].liberty / cap(edge, "0_50", *last) == pytest.approx(1, abs=1e-6)
    # neither neighbouring corner, nor the same shares taken the other way round, gives that value
    assert abs(chosen[0].liberty / cap(edge, "0_50", slews[-1], loads[-1]) - 1) > 0.01
    assert abs(chosen[0].liberty / cap(edge, "0_50", slews[-2], loads[-2]) - 1) > 0.01
    middle = [item for item in items if item.edge == edge and item.swing == "50_80" and not item.on_grid
              and item.slew not in slews and item.load not in loads]
    assert len(middle) == (len(slews)) * (len(loads))
    for item in middle:
        assert item.liberty / cap(edge, "50_80", item.slew, item.load) == pytest.approx(1, abs=1e-6)


def test_transposed_square_table_fails(tmp_path):
    square = {edge: (GRIDS[edge][0][:3], GRIDS[edge][1][:3]) for edge in EDGES}
    record = small_record(square)
    table = record["arcs"][0]["tables"]["receiver_capacitance1_fall"]
    table["values"] = [list(row) for row in zip(*table["values"])]

    build, path = write(tmp_path, record)

    with pytest.raises(UpwaveError, match="receiver capacitance points miss 5% or 0.1 fF"):
        receiver.check(build, [path])


def test_transposed_table_of_other_shape_fails(tmp_path):
    record = small_record()
    table = record["arcs"][0]["tables"]["receiver_capacitance2_rise"]
    table["values"] = [list(row) for row in zip(*table["values"])]
    build, path = write(tmp_path, record)

    with pytest.raises(UpwaveError, match="receiver_capacitance2_rise: values of 4 rows .* do not fit index_1 of 3"):
        receiver.check(build, [path])


def test_swapped_edges_fail(tmp_path):
    record = small_record({edge: GRIDS["rise"] for edge in EDGES})
    tables_of = record["arcs"][0]["tables"]
    tables_of["receiver_capacitance1_rise"], tables_of["receiver_capacitance1_fall"] = (
        tables_of["receiver_capacitance1_fall"], tables_of["receiver_capacitance1_rise"])
    build, path = write(tmp_path, record)

    with pytest.raises(UpwaveError, match="receiver capacitance points miss"):
        receiver.check(build, [path])


# the bound

@pytest.mark.parametrize("edge, swing, corner, change, passes", [
    ("fall", "50_80", (-1, -1), lambda value: value * 1.0501, False),
    ("fall", "50_80", (-1, -1), lambda value: value * 1.0499, True),
    ("fall", "50_80", (-1, -1), lambda value: value * 0.9499, False),
    ("fall", "50_80", (-1, -1), lambda value: value * 0.9501, True),
    ("rise", "0_50", (0, 0), lambda value: value + 0.1001 * FF, False),
    ("rise", "0_50", (0, 0), lambda value: value + 0.0999 * FF, True),
    ("rise", "0_50", (0, 0), lambda value: value - 0.1001 * FF, False),
    ("rise", "0_50", (0, 0), lambda value: value - 0.0999 * FF, True),
])
def test_bound_at_five_percent_and_a_tenth_of_a_femtofarad(tmp_path, edge, swing, corner, change, passes):
    record = small_record()
    slews, loads = GRIDS[edge]
    i, j = corner
    name = {value: key for key, value in timing.RECEIVER_SWINGS.items()}[swing]
    values = record["arcs"][0]["tables"][f"{name}_{edge}"]["values"]
    measured = cap(edge, swing, slews[i], loads[j])
    values[i][j] = change(measured)
    build, path = write(tmp_path, record)

    # 5% of the first is more than 0.1 fF, 5% of the second less
    assert (0.05 * measured > 0.1 * FF) is (edge == "fall")
    if passes:
        items, _ = receiver.check(build, [path])
        assert all(item.passed for item in items)
        return
    with pytest.raises(UpwaveError, match=r"\n1 of \d+ receiver capacitance points miss 5% or 0.1 fF$"):
        receiver.check(build, [path])


@pytest.mark.parametrize("measured, liberty, passes", [
    (3 * FF, 3.1502 * FF, False), (3 * FF, 3.1498 * FF, True), (3 * FF, 2.8498 * FF, False), (3 * FF, 2.8502 * FF, True),
    (1 * FF, 1.1001 * FF, False), (1 * FF, 1.0999 * FF, True), (1 * FF, 0.8999 * FF, False), (1 * FF, 0.9001 * FF, True),
])
def test_judge_bound(measured, liberty, passes):
    item = receiver.judge(CELL, CORNER.name, "A", "rise", "0_50", 20 * PS, 2 * FF, liberty, measured)

    assert item.passed is passes
    assert item.error == pytest.approx(liberty - measured)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_each_pin_and_edge(order):
    def item(edge, pin, liberty):
        return receiver.judge(CELL, CORNER.name, pin, edge, "0_50", 20 * PS, 2 * FF, liberty, 2 * FF)

    items = [item("rise", "A", 2.04 * FF), item("rise", "A", 1.9 * FF), item("fall", "A", 2.3 * FF),
             item("fall", "A", 2.05 * FF), item("rise", "B", 2.01 * FF)]

    found = receiver.worst(items[::order])

    assert found[(CELL, CORNER.name, "A", "rise")].liberty == 1.9 * FF
    assert found[(CELL, CORNER.name, "A", "fall")].liberty == 2.3 * FF
    assert found[(CELL, CORNER.name, "B", "rise")].liberty == 2.01 * FF
    assert len(found) == 3


def test_ring_band_takes_stage_points_up_to_the_reference_load(tmp_path):
    record = small_record()
    for edge in EDGES:
        for point in record["arcs"][0]["charge_points"][edge]:
            point["charge_cap"]["20_80"] = (2.2 if point["driver"] == "stage" and point["load"] <= 6 * FF else 9.0) * FF
    build, path = write(tmp_path, record)

    items, text = receiver.check(build, [path])

    rows = {line.split("|")[4].strip(): line for line in text.splitlines() if line.startswith("| inv_strong_pulldown")
            and "%" in line.split("|")[-2] and line.count("|") == 10}
    assert "2.200 to 2.200" in rows["rise"] and "-4.5%" in rows["rise"]
    assert "2.200 to 2.200" in rows["fall"] and "-9.1%" in rows["fall"]


# refusals

def garbled(tmp_path, old, new, count=1):
    build, path = write(tmp_path, small_record())
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, count))
    return build, path


@pytest.mark.parametrize("name", NAMES)
def test_missing_table_fails(tmp_path, name):
    build, path = write(tmp_path, small_record())
    text = path.read_text()
    path.write_text(re.sub(rf"\n\s*{name} \(.*?\n\s*\}}", "", text, count=1, flags=re.S))

    with pytest.raises(UpwaveError, match=f"has 0 {name} groups, not one"):
        receiver.check(build, [path])


def test_garbled_value_fails(tmp_path):
    build, path = write(tmp_path, small_record())
    text = path.read_text()
    start = text.index("receiver_capacitance1_fall")
    values = text.index("values (", start)
    path.write_text(text[:values] + text[values:].replace("0.00", "0.0o", 1))

    with pytest.raises(UpwaveError, match=r"receiver_capacitance1_fall values: '0\.0o\d*' is not a number"):
        receiver.check(build, [path])


def test_garbled_index_fails(tmp_path):
    build, path = write(tmp_path, small_record())
    text = path.read_text()
    start = text.index("receiver_capacitance2_rise")
    index = text.index("index_2 (", start)
    path.write_text(text[:index] + text[index:].replace(", ", ", ,", 1))

    with pytest.raises(UpwaveError, match="receiver_capacitance2_rise index_2: '' is not a number"):
        receiver.check(build, [path])


def test_missing_pin_fails(tmp_path):
    build, path = garbled(tmp_path, 'pin ("A") {', 'pin ("B") {')

    with pytest.raises(UpwaveError, match="pin A is not an input pin of the library"):
        receiver.check(build, [path])


def test_missing_timing_group_fails(tmp_path):
    build, path = garbled(tmp_path, 'related_pin : "A";', 'related_pin : "B";')

    with pytest.raises(UpwaveError, match="pin Y has no timing group related to A"):
        receiver.check(build, [path])


def test_record_without_measurements_fails(tmp_path):
    record = small_record()
    build, path = write(tmp_path, record)
    del record["arcs"][0]["charge_points"]
    (build / "char" / CORNER.name / f"{CELL}.json").write_text(json.dumps(record))

    with pytest.raises(UpwaveError, match="the record holds no direct charge measurements; characterise it again"):
        receiver.check(build, [path])


@pytest.mark.parametrize("swing, value, reason", [
    ("50_80", None, "lacks its slew, load or 50_80 charge"),
    ("0_50", 0.0, "holds a slew, load or 0_50 charge that is not a positive number"),
    ("20_80", "2f", "lacks its slew, load or 20_80 charge"),
])
def test_record_of_a_garbled_point_fails(tmp_path, swing, value, reason):
    record = small_record()
    build, path = write(tmp_path, record)
    caps = record["arcs"][0]["charge_points"]["fall"][3]["charge_cap"]
    if value is None:
        del caps[swing]
    else:
        caps[swing] = value
    (build / "char" / CORNER.name / f"{CELL}.json").write_text(json.dumps(record))

    with pytest.raises(UpwaveError, match=f"a stored fall measurement {reason}"):
        receiver.check(build, [path])


def test_missing_record_and_library_fail(tmp_path):
    build, path = write(tmp_path, small_record())

    with pytest.raises(UpwaveError, match="has no characterisation record"):
        receiver.check(tmp_path / "elsewhere", [path])
    with pytest.raises(UpwaveError, match="is missing"):
        receiver.check(build, [tmp_path / "none.lib"])
    with pytest.raises(UpwaveError, match="no library to check"):
        receiver.check(build, [])


def test_unparsed_library_fails(tmp_path):
    build, path = garbled(tmp_path, "values (", "values ((")

    with pytest.raises(UpwaveError, match="liberty-parser could not read"):
        receiver.check(build, [path])


# against ngspice

@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    return ngspice.Runner(tmp_path_factory.mktemp("receiver"), jobs=2, log=lambda text: None)


@pytest.mark.parametrize("edge", EDGES)
def test_zero_to_half_charge_of_a_fast_step_in_a_long_analysis(runner, edge):
    # 4 ns after a 2 ps RC edge the samples before the step lie tens of picoseconds apart; an integral started
    # between two of them at the edge's start read this swing 10% (rise) and 23% (fall) high
    tag = f"q{edge[0]}"
    one = Pass(START + 4e-9, alters=[("rs0", 1e3), ("cpin0", 2 * FF)],
               sources=[("vs0", edge_points(edge, START, STEP_RAMP, VDD))], measures=charge_measures(tag, edge))

    values = runner.run([plain_deck("2 fF through 1 kOhm, 4 ns long", [one])])[0]

    result = tables.point_result(dict(values, **{f"{tag}d": 0.0, f"{tag}o": 0.0}), tag, VDD, edge)
    for swing in ("20_80", "0_50", "50_80"):
        assert result["charge_cap"][swing] / (2 * FF) == pytest.approx(1, abs=0.01), swing


@pytest.fixture(scope="module")
def characterised(tmp_path_factory):
    """The switch inverter characterised, its timing grids kept, and its library written."""
    work = tmp_path_factory.mktemp("receiver_cell")
    extracted = work / "extracted"
    extracted.mkdir()
    for name in (CELL, DRIVER):
        shutil.copy(SWITCH / f"{name}.spice", extracted)
    runner = ngspice.Runner(work / "build", jobs=2, log=lambda text: None)
    kept = {}
    characterise = timing.characterise

    def keep(context, pin, *rest):
        kept[pin] = characterise(context, pin, *rest)
        return kept[pin]

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(timing, "characterise", keep)
        record = Characterisation(runner, switch_kit(), CORNER, CELL, extracted=extracted, log=lambda text: None,
                                  driver=DRIVER).run()
    build, path = write(work, json.loads(json.dumps(record)))
    return record, kept["A"], build, path, work


def separate_charge(folder, edge, shaping, load):
    """Farads over the 0-50% swing of the pin, from a deck written here: two driver stages with the row's shaping
    capacitor, the cell and its load, the pin current and voltage read out and integrated from the analysis start."""
    supplies = {port: VDD if role in ("primary_power", "backup_power", "nwell") else 0.0 for port, role in SUPPLIES.items()}
    ports = ["A", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "Y"]

    def stage(into, out):
        return " ".join(into if port == "A" else out if port == "Y" else "drv" if supplies[port] else "0" for port in ports)

    low, high = (0.0, VDD) if edge == "rise" else (VDD, 0.0)
    dut = " ".join("a" if port == "A" else "y" if port == "Y" else f"n{port.lower()}" for port in ports)
    lines = [f"* separate pin charge of {CELL}, {edge}", f'.include "{SWITCH / (CELL + ".spice")}"',
             f'.include "{SWITCH / (DRIVER + ".spice")}"', f".temp {CORNER.temp}", ".options reltol=1e-5 chgtol=1e-18",
             f"vdrv drv 0 {VDD}", *[f"v{port.lower()} n{port.lower()} 0 {volts}" for port, volts in supplies.items()],
             f"vs s 0 pwl(0 {low} {START:.6g} {low} {START + 10 * PS:.6g} {high})",
             f"xd1 {stage('s', 'm')} {DRIVER}", f"xd2 {stage('m', 'p')} {DRIVER}", f"cs p 0 {shaping:.6g}",
             "vam p a 0", f"xdut {dut} {CELL}", f"cl y 0 {load:.6g}", ".control", "set num_threads=1",
             "tran 0.02p 1.5n", "wrdata wave.txt v(a) i(vam)", ".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]

    time, volts, _, current = np.loadtxt(folder / "wave.txt", unpack=True)
    half = VDD / 2
    after = np.nonzero((time > START) & ((volts - half) * (1 if edge == "rise" else -1) >= 0))[0][0]
    share = (half - volts[after - 1]) / (volts[after] - volts[after - 1])
    crossing = time[after - 1] + share * (time[after] - time[after - 1])
    times = np.append(time[:after], crossing)
    currents = np.append(current[:after], current[after - 1] + share * (current[after] - current[after - 1]))
    charge = np.sum((currents[1:] + currents[:-1]) / 2 * np.diff(times))
    return abs(charge) / abs(half - volts[0])


def written_value(path, name, slew, load):
    group = parse_liberty(path.read_text()).get_group("cell", CELL).get_group("pin", "Y").get_group("timing").get_group(name)
    slews, loads = np.array(numbers(group["index_1"])) * NS, np.array(numbers(group["index_2"])) * PF
    i, j = int(np.argmin(abs(slews / slew - 1))), int(np.argmin(abs(loads / load - 1)))
    assert slews[i] / slew == pytest.approx(1, abs=1e-6) and loads[j] / load == pytest.approx(1, abs=1e-6)
    return numbers([group["values"][i]])[j] * PF


def test_receiver_value_against_a_separate_run(characterised, tmp_path):
    _, timed, _, path, _ = characterised
    found = {}
    for edge in EDGES:
        grid = timed.grids[edge]
        stage_rows = [index for index in grid.grid_rows if grid.rows[index].driver == "stage"]
        row = grid.rows[min(stage_rows, key=lambda index: abs(math.log(grid.rows[index].slew / 50e-12)))]
        separate = separate_charge(tmp_path / edge, edge, row.value, timed.reference)
        found[edge] = (written_value(path, f"receiver_capacitance1_{edge}", row.slew, timed.reference), separate)

    # the edges part by more than the tolerance, so a swap cannot pass, and neither can a factor of two
    assert abs(found["rise"][1] / found["fall"][1] - 1) > 0.03
    for edge, (written, separate) in found.items():
        assert written / separate == pytest.approx(1, abs=0.01), edge


def test_check_reads_every_point_of_the_characterised_cell(characterised):
    record, _, _, path, _ = characterised
    library = receiver.read_library(path)

    items = receiver.compare(library, library.cells[CELL], record)

    points = sum(len(record["arcs"][0]["charge_points"][edge]) for edge in EDGES)
    assert len(items) == 2 * points
    on_grid = [item for item in items if item.on_grid]
    assert 0 < len(on_grid) < len(items)
    # on the grid the table is the measurement, to the written digits
    assert max(abs(item.error) / item.measured for item in on_grid) < 1e-6
