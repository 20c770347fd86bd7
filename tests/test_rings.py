import copy
import json
import math
import re
from pathlib import Path

import pytest

from upwave import UpwaveError, checks, ring, sdf, spef, sta
from upwave import kit as kits

TESTS = Path(__file__).resolve().parent
SAMPLE = TESTS.parent / "doc" / "samples" / "sky130_ring_sample__tt_025C_1v80.lib"
CASES = TESTS / "cases" / "rings"
CORNER = "tt_025C_1v80"
INV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
BIG = "sky130_fd_sc_hd__lpflow_clkinvkapwr_16"
EDGES = ("rise", "fall")
FLIP = {"rise": "fall", "fall": "rise"}
PS = 1e-12

THREE = f"""description = "three lpflow_clkinvkapwr_1 stages on short met1 nets"
opened = "n0"

stages = [
    {{cell = "{INV}", input = "n0", output = "n1"}},
    {{cell = "{INV}", input = "n1", output = "n2"}},
    {{cell = "{INV}", input = "n2", output = "n0"}},
]

[nets]
n0 = {{layer = "met1", length = 20.0}}
n1 = {{layer = "met1", length = 15.0}}
n2 = {{layer = "met1", length = 10.0}}
"""

BLACK_BOX = f"""module three_open (n0_in, n0_out);
  input n0_in;
  output n0_out;
  wire n1, n2;
  {INV} x0 (.A(n0_in), .Y(n1));
  {BIG} x1 (.A(n1), .Y(n2));
  {INV} x2 (.A(n2), .Y(n0_out));
endmodule
"""


@pytest.fixture(scope="module")
def kit():
    return kits.load("sky130hd")


@pytest.fixture(scope="module")
def techlef(kit):
    return kit.corner(CORNER).techlef


@pytest.fixture(scope="module")
def library():
    return sdf.read_liberty(SAMPLE, [INV])


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("rings")


@pytest.fixture(scope="module")
def three(kit, folder):
    path = folder / "three.toml"
    path.write_text(THREE)
    return ring.load(path, kit)


@pytest.fixture(scope="module")
def views(three, kit, library, techlef, folder):
    return ring.write_views(three, kit.corner(CORNER), kit, library, techlef, folder / "views")


def timed(folder, name, three, library, prediction, verilog, spef_path=None, sdf_path=None, watched=None):
    caps = library[INV].capacitance["A"]
    start = {edge: prediction.slews[f"x0:{edge}"] for edge in EDGES}
    loads = {ring.output_port(three): (caps["rise"], caps["fall"])}
    return sta.run(folder / "sta", name, [SAMPLE], verilog, "three_open", ring.input_port(three), ring.output_port(three),
                   start, loads, watched or ring.watched(three), three.controls, spef_path, sdf_path)


def case(tmp_path, text, name="faulty"):
    path = tmp_path / f"{name}.toml"
    path.write_text(text)
    return path


# hand checks

def met1_figures(path):
    block = re.search(r"^LAYER met1\s*$(.*?)^END met1", Path(path).read_text(), re.M | re.S).group(1)

    def figure(keyword):
        return float(re.search(rf"^\s*{keyword}\s+(\S+)\s*;", block, re.M).group(1))

    return (figure("WIDTH"), figure(r"RESISTANCE\s+RPERSQ"), figure(r"CAPACITANCE\s+CPERSQDIST") * 1e-12,
            figure("EDGECAPACITANCE") * 1e-12)


def sample_pin_caps():
    text = SAMPLE.read_text()
    assert 'capacitive_load_unit (1.0, "pf");' in text
    pin = re.search(r'pin \("A"\) \{(.*?)\}', text, re.S).group(1)
    return {edge: float(re.search(rf"\b{edge}_capacitance : (\S+);", pin).group(1)) * 1e-12 for edge in EDGES}


def test_interconnect_is_elmore(three, views, techlef):
    width, per_square, area_farads, edge_farads = met1_figures(techlef)
    caps = sample_pin_caps()
    written = sdf.read(Path(views[1]["closed"]["sdf"]).read_text())["interconnects"]
    assert len(written) == 3

    for index, stage in enumerate(three.stages):
        following = three.stages[(index + 1) % 3]
        layer, length = three.nets[stage.net_out]
        assert layer == "met1" and length <= 25.0
        ohms = per_square * length / width
        farads = length * (width * area_farads + 2 * edge_farads)
        found = dict(zip(EDGES, written[(f"{stage.instance}/Y", f"{following.instance}/A")]))
        elmore = {edge: ohms * (farads / 2 + caps[edge]) for edge in EDGES}
        tolerance = 1e-4 * PS + 1e-6 * max(elmore.values())
        for edge in EDGES:
            assert abs(found[edge] - elmore[edge]) <= tolerance

        # swapped pin caps must be seen
        assert abs(elmore["rise"] - elmore["fall"]) > 10 * tolerance


def loop_sums(three, text):
    read = sdf.read(text)
    sums = {}
    for start in EDGES:
        edge, total = start, 0.0
        for index, stage in enumerate(three.stages):
            edge = FLIP[edge]
            target = ring.output_port(three) if index == 2 else f"{three.stages[index + 1].instance}/A"
            cell = dict(zip(EDGES, read["iopaths"][(stage.instance, "A", "Y")]))
            wire = dict(zip(EDGES, read["interconnects"][(f"{stage.instance}/Y", target)]))
            total += cell[edge] + wire[edge]
        assert edge == FLIP[start]
        sums[start] = total
    return sums


def test_half_period_is_sdf_sum(three, views, library, folder):
    prediction, written = views
    opened = written["opened"]
    found = timed(folder, "sdf", three, library, prediction, opened["verilog"], opened["spef"], opened["sdf"])
    assert sta.problems(found, "sdf") == []

    sums = loop_sums(three, Path(opened["sdf"]).read_text())
    for edge in EDGES:
        assert abs(ring.trip_of(found, edge) - sums[edge]) <= 0.01 * PS
        assert abs(prediction.trips[edge] - sums[edge]) <= 0.01 * PS
    half = sum(ring.trip_of(found, edge) for edge in EDGES) / 2
    assert abs(half - sum(sums.values()) / 2) <= 0.01 * PS


# ring check bound

def records(three, high, low, rise_trip, fall_trip):
    simulated = {"high": high, "low": low,
                 "stages": [{"instance": stage.instance, "in_edge": edge, "delay": 50 * PS, "out_slew": 40 * PS}
                            for stage in three.stages for edge in EDGES]}
    pins = {}
    for index, stage in enumerate(three.stages):
        for pin, arrival in (("A", 100 * index), ("Y", 100 * index + 50)):
            pins[f"{stage.instance}/{pin}"] = {"arrival_rise": arrival * PS, "arrival_fall": arrival * PS,
                                               "slew_rise": 40 * PS, "slew_fall": 40 * PS}
    found = {"trips": {edge: [[]] for edge in EDGES}, "lengths": {"rise": rise_trip, "fall": fall_trip}, "pins": pins}
    return simulated, found


def trip_items(three, views, rise_pct, fall_pct):
    high, low = 160 * PS, 140 * PS
    simulated, found = records(three, high, low, high * (1 + rise_pct / 100), low * (1 + fall_pct / 100))
    items, stage_items = ring.compared("three", simulated, found, three, ring.stage_edges(three, views[0].stages))
    assert all(item["passed"] for item in stage_items)
    return {item["case"].split()[-2]: item for item in items}


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("percent, passed", [(10.5, False), (9.5, True), (-10.5, False), (-9.5, True)])
def test_trip_bound(three, views, edge, percent, passed):
    items = trip_items(three, views, **{f"{edge}_pct": percent, f"{FLIP[edge]}_pct": 0.0})
    assert items[edge]["passed"] is passed
    assert items[edge]["share"] == pytest.approx(abs(percent) / ring.TRIP_PCT)
    assert items[FLIP[edge]]["passed"] and items[FLIP[edge]]["share"] == 0


@pytest.mark.parametrize("rise_pct, fall_pct, worse", [(10.5, -9.5, "rise"), (9.5, -10.5, "fall")])
def test_worst_trip(three, views, rise_pct, fall_pct, worse):
    items = trip_items(three, views, rise_pct, fall_pct)
    assert checks.worst(list(items.values())) is items[worse]


@pytest.mark.parametrize("offset, applied", [(0.011, False), (0.009, True), (-0.009, True), (-0.011, False)])
def test_sdf_applied_bound(offset, applied):
    sums = {"rise": 160 * PS, "fall": 140 * PS}
    found = {"trips": {edge: [[]] for edge in EDGES}, "lengths": {"rise": sums["rise"] + offset * PS, "fall": sums["fall"]}}
    problems = ring.sdf_applied(found, sums, "three")
    assert (problems == []) is applied
    if not applied:
        assert len(problems) == 1 and "rise trip" in problems[0]


def test_sdf_applied_garbled_trip():
    sums = {"rise": 160 * PS, "fall": 140 * PS}
    found = {"trips": {edge: [[]] for edge in EDGES}, "lengths": {"rise": math.nan, "fall": sums["fall"]}}
    try:
        problems = ring.sdf_applied(found, sums, "three")
    except UpwaveError as error:
        problems = [str(error)]
    assert any("rise trip" in line for line in problems)


# dropped stage

def test_dropped_stage_misses(three, views, library, folder):
    prediction, written = views
    opened = written["opened"]
    full = timed(folder, "full", three, library, prediction, opened["verilog"], opened["spef"])

    verilog = re.sub(r"^.* x1 \(.*\n", "", Path(opened["verilog"]).read_text(), flags=re.M)
    verilog = verilog.replace("wire n1, n2;", "wire n2;").replace(".Y(n1)", ".Y(n2)")
    parasitics = re.sub(r"\*D_NET n1 .*?\*END\n", "", Path(opened["spef"]).read_text(), flags=re.S).replace("x1:Y", "x0:Y")
    (folder / "dropped.v").write_text(verilog)
    (folder / "dropped.spef").write_text(parasitics)
    kept = [pin for pin in ring.watched(three) if not pin.startswith("x1/")]
    dropped = timed(folder, "dropped", three, library, prediction, folder / "dropped.v", folder / "dropped.spef", watched=kept)
    assert sta.problems(full, "full") == [] and sta.problems(dropped, "dropped") == []

    for edge in EDGES:
        item = checks.item(f"dropped {edge}", "trip", ring.trip_of(dropped, edge), ring.trip_of(full, edge),
                           ring.TRIP_PCT, 0.0)
        assert item["share"] > 1

    edges = ring.stage_edges(three, prediction.stages)
    rows = ring.sta_stages(three, full, edges)
    simulated = {"high": ring.trip_of(full, "rise"), "low": ring.trip_of(full, "fall"),
                 "stages": [{"in_edge": edge, **row} for (instance, edge), row in rows.items()]}
    with pytest.raises(UpwaveError, match="x1/A"):
        ring.compared("dropped", simulated, dropped, three, edges)


# cell outside the liberty

def test_missing_cell_predict(kit, library, techlef, tmp_path):
    big = ring.load(case(tmp_path, THREE.replace(f'{INV}", input = "n1"', f'{BIG}", input = "n1"')), kit)
    with pytest.raises(UpwaveError, match=BIG):
        ring.predict(big, library, ring.networks(big, techlef))


def test_missing_cell_black_box(three, views, library, folder):
    (folder / "black_box.v").write_text(BLACK_BOX)
    found = timed(folder, "black_box", three, library, views[0], folder / "black_box.v", watched=["x0/A", "x0/Y"])
    problems = sta.problems(found, "black box")
    assert any("black box" in line and "Creating black box" in line and BIG in line for line in problems)
    for edge in EDGES:
        assert found["trips"][edge] == []
        with pytest.raises(UpwaveError, match=f"{edge} trip has 0 paths"):
            ring.trip_of(found, edge)


# unknown cell and instance

def test_unknown_cell(kit, tmp_path):
    path = case(tmp_path, THREE.replace(f'{INV}", input = "n1"', 'sky130_fd_sc_hd__nokit_1", input = "n1"'))
    with pytest.raises(UpwaveError, match="stage 1: cell sky130_fd_sc_hd__nokit_1 is not in the kit"):
        ring.load(path, kit)


def test_sdf_missing_instance(three, views):
    text = Path(views[1]["opened"]["sdf"]).read_text()
    assert sdf.check(text, three.instances)
    cut = re.sub(r'  \(CELL\n    \(CELLTYPE "[^"]+"\)\n    \(INSTANCE x1\)\n.*?\n  \)\n', "", text, flags=re.S)
    assert "(INSTANCE x1)" not in cut and cut.count("(INSTANCE x") == 2
    with pytest.raises(UpwaveError, match=f"no IOPATH for instance x1 \\(cell {INV}\\)"):
        sdf.check(cut, three.instances)


# case file errors

ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
FIRST = f'{{cell = "{INV}", input = "n0"'
FAULTS = {
    "open loop": ('input = "n2", output = "n0"', 'input = "n2", output = "n3"', "the stages must close one loop"),
    "net twice": ("[nets]\n", '[nets]\nn1 = {layer = "met1", length = 5.0}\n', "not valid TOML"),
    "net missing": ('n2 = {layer = "met1", length = 10.0}\n', "", "missing n2"),
    "opened inside": ('opened = "n0"', 'opened = "n1"', "opened net n1 is not the first stage's input n0"),
    "opened fanout": ("stages = [", f'fanout = [{{cell = "{INV}", net = "n0", branch = 5.0, load_ff = 10.0}}]\n\nstages = [',
                      "the opened net n0 takes no fanout"),
    "control of 2": (FIRST, f'{{cell = "{ISOLATION}", controls = {{SLEEP = 2}}, input = "n0"', "control SLEEP is 2, not 0 or 1"),
    "control of 1.0": (FIRST, f'{{cell = "{ISOLATION}", controls = {{SLEEP = 1.0}}, input = "n0"', "control SLEEP is 1.0, not 0 or 1"),
    "control missing": (FIRST, f'{{cell = "{ISOLATION}", input = "n0"', "inputs A, SLEEP left without a level"),
    "unknown key": ('opened = "n0"', 'opened = "n0"\nperiod = 3.0', "unknown key period"),
    "endless net": ("length = 15.0", "length = inf", "length is inf"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_case_faults(kit, tmp_path, fault):
    old, new, message = FAULTS[fault]
    assert old in THREE
    with pytest.raises(UpwaveError, match=re.escape(message)):
        ring.load(case(tmp_path, THREE.replace(old, new)), kit)


def test_case_file_missing(kit, tmp_path):
    with pytest.raises(UpwaveError, match="ring absent: no case file"):
        ring.load(tmp_path / "absent.toml", kit)


# opensta output

def sta_output(tmp_path, extra=(), paths=1, end=True, trips=True):
    reports = {edge: tmp_path / f"run.{edge}.json" for edge in EDGES}
    point = {"pin": "n0_in", "instance": "", "cell": "three_open", "arrival": 0.0, "slew": 4e-11}
    for report in reports.values():
        report.write_text(json.dumps({"checks": [{"source_path": [point]}] * paths}))
    lines = ["@@ passes 3", "@@ rise_slew 4e-11", "@@ fall_slew 4.1e-11"]
    lines += ["@@ rise_trip 1.6e-10", "@@ fall_trip 1.5e-10"] if trips else []
    lines += ["@@pin x0/A 0.0 0.0 4e-11 4.1e-11", *extra] + (["@@end"] if end else [])
    return sta.parse("run", "\n".join(lines) + "\n", 0, reports)


def test_sta_clean(tmp_path):
    found = sta_output(tmp_path)
    assert sta.problems(found, "run") == []
    assert found["lengths"] == {"rise": 1.6e-10, "fall": 1.5e-10}
    assert found["pins"]["x0/A"]["slew_fall"] == 4.1e-11


@pytest.mark.parametrize("line", ["Warning 198: three.v line 6, module x not found.",
                                  "Error: ring_sta.tcl, 12 pin x9/A not found."])
def test_sta_complaint(tmp_path, line):
    assert sta.problems(sta_output(tmp_path, extra=[line]), "run") == [f"run: {line}"]


def test_sta_unfinished(tmp_path):
    found = sta_output(tmp_path, end=False)
    assert sta.problems(found, "run") == ["run: the run did not finish (exit 0)"]
    with pytest.raises(UpwaveError, match="rise trip"):
        ring.trip_of(found, "rise")


@pytest.mark.parametrize("paths", [0, 2])
def test_sta_path_count(tmp_path, paths):
    problems = sta.problems(sta_output(tmp_path, paths=paths), "run")
    assert problems == [f"run: the {edge} trip has {paths} paths, not one" for edge in EDGES]


def test_sta_trip_without_length(tmp_path):
    found = sta_output(tmp_path, trips=False)
    assert any("rise" in line for line in sta.problems(found, "run"))


@pytest.mark.parametrize("line", ["@@pin x0/Y 5e-11 5.2e-11 abc 3.9e-11", "@@pin x0/Y 5e-11 5.2e-11 3.8e-11",
                                  "@@pin x0/Y 5e-11 nan 3.8e-11 3.9e-11"])
def test_sta_garbled_pin(tmp_path, line):
    with pytest.raises(UpwaveError, match="x0/Y"):
        sta_output(tmp_path, extra=[line])


def test_closed_views_read(three, views, folder):
    closed = views[1]["closed"]
    found = sta.read_views(folder / "sta", "closed", [SAMPLE], closed["verilog"], closed["top"], closed["spef"],
                           closed["sdf"], three.controls)
    assert sta.problems(found, "closed", ring.bare_drivers(three, False)) == []

    stray = Path(closed["spef"]).read_text().replace("*D_NET n1 ", "*D_NET n9 ")
    (folder / "stray.spef").write_text(stray)
    found = sta.read_views(folder / "sta", "stray", [SAMPLE], closed["verilog"], closed["top"], folder / "stray.spef",
                           closed["sdf"], three.controls)
    reasons = sta.problems(found, "stray", ring.bare_drivers(three, False))
    assert any("Warning" in line for line in reasons)
    assert any("no parasitics to the nets of x0/Y" in line for line in reasons)


def test_sta_unannotated_net(three, views, library, folder):
    opened = views[1]["opened"]
    parasitics = re.sub(r"\*D_NET n1 .*?\*END\n", "", Path(opened["spef"]).read_text(), flags=re.S)
    (folder / "unannotated.spef").write_text(parasitics)
    found = timed(folder, "unannotated", three, library, views[0], opened["verilog"], folder / "unannotated.spef")
    whole = timed(folder, "annotated", three, library, views[0], opened["verilog"], opened["spef"])
    assert sta.problems(whole, "annotated", ring.bare_drivers(three)) == []
    assert any("no parasitics to the nets of x0/Y" in line
               for line in sta.problems(found, "unannotated", ring.bare_drivers(three)))


# truth from measures

PERIOD = 300 * PS
HIGH = 160 * PS
DELAYS = {(0, "rise"): 52 * PS, (0, "fall"): 55 * PS, (1, "rise"): 50 * PS, (1, "fall"): 49 * PS,
          (2, "rise"): 56 * PS, (2, "fall"): 53 * PS}
SLEWS = {key: value - 12 * PS for key, value in DELAYS.items()}


def measures():
    values = {}
    for k in range(1, ring.PERIODS + 2):
        values[f"r{k}"] = 1e-9 + (k - 1) * PERIOD
        values[f"f{k}"] = values[f"r{k}"] + HIGH + (PS if k % 2 else -PS)
    for (index, edge), delay in DELAYS.items():
        for window in range(1, ring.WINDOWS + 1):
            swing = 0.5 * PS if window % 2 else -0.5 * PS
            start = values[f"r{ring.AFTER + 1}"] + window * PERIOD + index * 100 * PS
            done = start + delay + swing
            lower = done - 0.4 * SLEWS[(index, edge)]
            parts = {"i": start, "o": done, "a": lower, "b": lower + SLEWS[(index, edge)] - swing}
            values |= {ring.window_name(index, edge, window, part): time for part, time in parts.items()}
    return values


def test_truth_by_hand(three):
    found = ring.truth(measures(), three, {stage.instance: True for stage in three.stages}, "three")
    assert found["high"] == pytest.approx(HIGH, rel=1e-9)
    assert found["low"] == pytest.approx(PERIOD - HIGH, rel=1e-9)
    assert found["half_period"] == pytest.approx(PERIOD / 2, rel=1e-9)
    assert found["high_spread"] == pytest.approx(2 * PS, rel=1e-6)
    rows = {(row["instance"], row["in_edge"]): row for row in found["stages"]}
    for (index, edge), delay in DELAYS.items():
        row = rows[(f"x{index}", edge)]
        assert row["out_edge"] == FLIP[edge]
        assert row["delay"] == pytest.approx(delay, rel=1e-9)
        assert row["out_slew"] == pytest.approx(SLEWS[(index, edge)], rel=1e-9)
        assert row["delay_spread"] == pytest.approx(PS, rel=1e-6)


def test_truth_missing_fall(three):
    values = measures()
    for k in range(8, ring.PERIODS + 1):
        values[f"f{k}"] = values[f"f{k + 1}"]
    values[f"f{ring.PERIODS + 1}"] += PERIOD
    with pytest.raises(UpwaveError, match="0 falling crossings of the opened net between its rises 8 and 9"):
        ring.truth(values, three, {stage.instance: True for stage in three.stages}, "three")


def test_truth_stage_delay(three):
    values = measures()
    values[ring.window_name(1, "fall", 3, "o")] = values[ring.window_name(1, "fall", 3, "i")]
    with pytest.raises(UpwaveError, match="stage x1 fall gives a delay or slew that is not positive"):
        ring.truth(values, three, {stage.instance: True for stage in three.stages}, "three")


def test_truth_rises_stall(three):
    values = measures()
    values["r10"] = values["r9"]
    with pytest.raises(UpwaveError, match="rising crossings do not advance"):
        ring.truth(values, three, {stage.instance: True for stage in three.stages}, "three")


# trips

def test_trips_by_hand(three, views):
    prediction = views[0]
    delay = {(row["instance"], row["in_edge"]): row["delay"] for row in prediction.stages}
    wire = {(source, target): dict(zip(EDGES, values)) for source, target, *values in prediction.interconnects}
    rise = (delay["x0", "rise"] + wire["x0/Y", "x1/A"]["fall"] + delay["x1", "fall"] + wire["x1/Y", "x2/A"]["rise"]
            + delay["x2", "rise"] + wire["x2/Y", "x0/A"]["fall"])
    fall = (delay["x0", "fall"] + wire["x0/Y", "x1/A"]["rise"] + delay["x1", "rise"] + wire["x1/Y", "x2/A"]["fall"]
            + delay["x2", "fall"] + wire["x2/Y", "x0/A"]["rise"])
    assert ring.trips(three, prediction) == pytest.approx({"rise": rise, "fall": fall}, rel=1e-12)
    assert prediction.trips == ring.trips(three, prediction)


def test_trips_not_inverting(three, views):
    prediction = copy.deepcopy(views[0])
    for row in prediction.stages:
        if row["instance"] == "x2":
            row["out_edge"] = row["in_edge"]
    with pytest.raises(UpwaveError, match="a rise at n0 comes back as a rise; the loop does not invert"):
        ring.trips(three, prediction)


# opened views

def test_opened_verilog(kit):
    gated = ring.load(CASES / "gated_inputiso1p_1.toml", kit)
    top, text = ring.verilog(gated, opened=True)
    lines = text.splitlines()
    assert top == "gated_inputiso1p_1_open"
    assert lines[0] == "module gated_inputiso1p_1_open (n0_in, x0_SLEEP, n0_out);"
    assert {"  input n0_in;", "  input x0_SLEEP;", "  output n0_out;", "  wire n1, n2, n3;"} <= set(lines)
    assert f"  {ISOLATION} x0 (.A(n0_in), .X(n1), .SLEEP(x0_SLEEP));" in lines
    assert f"  {INV} x3 (.A(n3), .Y(n0_out));" in lines
    assert " n0," not in text and "(n0)" not in text


def test_opened_spef(views):
    networks = spef.read(Path(views[1]["opened"]["spef"]).read_text())
    assert sorted(networks) == ["n0_out", "n1", "n2"]
    assert networks["n0_out"].driver == "x2:Y"
    assert networks["n0_out"].loads == ("n0_out",)
