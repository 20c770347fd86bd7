import json
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from upwave import UpwaveError, sdf

SAMPLE = Path(__file__).resolve().parent.parent / "doc" / "samples" / "sky130_ring_sample__tt_025C_1v80.lib"
CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
PS = 1e-12
NS = 1e-9
FF = 1e-15
PF = 1e-12

# a 3 by 4 grid whose corners all differ and whose values fit no plane, in ns and pF
SLEWS = (0.01, 0.03, 0.07)
LOADS = (0.001, 0.003, 0.008, 0.02)
VALUES = ((0.020, 0.027, 0.041, 0.090),
          (0.031, 0.036, 0.055, 0.104),
          (0.052, 0.061, 0.083, 0.151))
FACTORS = {"cell_rise": 1.0, "cell_fall": 3.0, "rise_transition": 5.0, "fall_transition": 7.0}
TEMPLATES = """    lu_table_template ("slew_by_load") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3, 4");
    }
    lu_table_template ("load_by_slew") {
        variable_1 : total_output_net_capacitance;
        variable_2 : input_net_transition;
        index_1 ("1, 2, 3, 4");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("slew_only") {
        variable_1 : input_net_transition;
        index_1 ("1, 2, 3");
    }
"""


def joined(values, scale=1.0):
    return ", ".join(f"{value * scale:.9g}" for value in values)


def table_text(name, template="slew_by_load", factor=1.0, scale=1.0):
    if template == "load_by_slew":
        index_1, index_2, rows = LOADS, SLEWS, list(zip(*VALUES))
    else:
        index_1, index_2, rows = SLEWS, LOADS, VALUES
    data = ", \\\n".join(f'"{joined(row, factor * scale)}"' for row in rows)
    return (f'{name} ("{template}") {{ index_1 ("{joined(index_1, scale)}"); index_2 ("{joined(index_2, scale)}"); '
            f"values ({data}); }}")


def timing(related, sense="negative_unate", when="", template="slew_by_load", scale=1.0, factor=1.0, names=FACTORS):
    condition = f'when : "{when}";' if when else ""
    tables = "\n".join(table_text(name, template, FACTORS[name] * factor, scale) for name in names)
    return (f'timing () {{ related_pin : "{related}"; timing_sense : {sense}; timing_type : combinational; '
            f"{condition}\n{tables}\n}}")


def liberty(tmp_path, *timings, time_unit="1ns", load_unit='(1.0, "pf")'):
    pins = '''pin ("A") { direction : input; rise_capacitance : 0.0021; fall_capacitance : 0.0019; }
        pin ("SLEEP") { direction : input; capacitance : 0.003; }'''
    text = (f'library ("tiny") {{\n    delay_model : table_lookup;\n    time_unit : "{time_unit}";\n'
            f"    capacitive_load_unit {load_unit};\n{TEMPLATES}"
            f'    cell ("tiny") {{\n        {pins}\n        pin ("Y") {{ direction : output;\n'
            + "\n".join(timings) + "\n        }\n    }\n}\n")
    tmp_path.mkdir(parents=True, exist_ok=True)
    path = tmp_path / "tiny.lib"
    path.write_text(text)
    return path


def tiny(tmp_path, *timings, **options):
    return sdf.read_liberty(liberty(tmp_path, *timings, **options), ["tiny"])["tiny"]


@pytest.fixture(scope="module")
def sample():
    return sdf.read_liberty(SAMPLE, [CELL])[CELL]


# tables by hand

def text_table(name):
    """A table of the sample's A to Y timing group, read from its text in seconds and farads."""
    text = SAMPLE.read_text()
    assert re.search(r'time_unit : "1ns";', text) and re.search(r'capacitive_load_unit \(1\.0, "pf"\);', text)
    match = re.search(rf'{name} \("[^"]+"\) \{{\s*index_1 \("([^"]+)"\);\s*index_2 \("([^"]+)"\);\s*values \((.*?)\);',
                      text, re.S)
    slews = [float(value) * NS for value in match.group(1).split(",")]
    loads = [float(value) * PF for value in match.group(2).split(",")]
    rows = [[float(value) * NS for value in row.split(",")] for row in re.findall(r'"([^"]+)"', match.group(3))]
    return slews, loads, rows


def by_hand(slews, loads, rows, slew, load, i, j):
    """Bilinear in the cell from (i, j) to (i + 1, j + 1), extended past it along the same lines."""
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j] + (1 - u) * v * rows[i][j + 1]
            + u * v * rows[i + 1][j + 1])


@pytest.mark.parametrize("slew, load, i, j", [
    (50 * PS, 5 * FF, 3, 3),       # off grid in both axes
    (1.3 * NS, 150 * FF, 10, 9),   # last interval of both
    (1.8 * NS, 300 * FF, 10, 9),   # past the last index of both
    (1.8 * NS, 5 * FF, 10, 3),     # past the last slew only
])
def test_sample_cell_fall_by_hand_through_sdf(sample, slew, load, i, j):
    slews, loads, rows = text_table("cell_fall")
    assert len(rows) == 12 and len(rows[0]) == 11
    past = slew > slews[-1]
    assert (slews[i] < slew < slews[i + 1]) or (past and i == len(slews) - 2)
    assert (loads[j] < load < loads[j + 1]) or (load > loads[-1] and j == len(loads) - 2)
    expected = by_hand(slews, loads, rows, slew, load, i, j)

    arc = sdf.arc(sample, "A", "Y", {})
    fall, _, out_edge = sdf.through(arc, "rise", slew, load)
    rise, _, _ = sdf.through(arc, "fall", slew, load)
    text = sdf.write("chain", [("x1", CELL, "A", "Y", rise, fall)], [])
    read = sdf.read(text)["iopaths"][("x1", "A", "Y")]

    assert out_edge == "fall"
    assert abs(read[1] - expected) / PS < 1e-4
    assert abs(fall - expected) / PS < 1e-9


def test_sample_capacitance_and_arc(sample):
    assert sample.capacitance["A"]["rise"] == pytest.approx(0.002888151 * PF)
    assert sample.capacitance["A"]["fall"] == pytest.approx(0.002679024 * PF)
    assert [(arc.related_pin, arc.pin, arc.sense, arc.when) for arc in sample.arcs] == [("A", "Y", "negative_unate", "")]


# lookup

GRID = sdf.Table(tuple(value * NS for value in SLEWS), tuple(value * PF for value in LOADS),
                 tuple(tuple(value * NS for value in row) for row in VALUES))


@pytest.mark.parametrize("slew, load, i, j", [
    (0.02, 0.005, 0, 1),    # off grid in both axes
    (0.05, 0.014, 1, 2),    # last interval of both
    (0.09, 0.03, 1, 2),     # past the last index of both
    (0.004, 0.0004, 0, 0),  # before the first
])
def test_lookup_on_unequal_corners(slew, load, i, j):
    expected = by_hand(SLEWS, LOADS, VALUES, slew, load, i, j) * NS

    assert sdf.lookup(GRID, slew * NS, load * PF) == pytest.approx(expected, rel=1e-12)


def test_lookup_on_grid_points_and_one_point_axis():
    assert sdf.lookup(GRID, SLEWS[2] * NS, LOADS[3] * PF) == pytest.approx(VALUES[2][3] * NS)
    assert sdf.lookup(GRID, SLEWS[1] * NS, LOADS[0] * PF) == pytest.approx(VALUES[1][0] * NS)

    column = sdf.Table((10 * PS, 30 * PS), (2 * FF,), ((20 * PS,), (26 * PS,)))
    for load in (0.5 * FF, 2 * FF, 40 * FF):
        assert sdf.lookup(column, 20 * PS, load) == pytest.approx(23 * PS)
    assert sdf.lookup(column, 40 * PS, 2 * FF) == pytest.approx(29 * PS)
    with pytest.raises(UpwaveError, match="lookup"):
        sdf.lookup(GRID, math.nan, 2 * FF)


def test_transposed_template_and_units_read_to_the_same_table(tmp_path):
    plain = tiny(tmp_path / "plain", timing("A"))
    transposed = tiny(tmp_path / "transposed", timing("A", template="load_by_slew"))
    small_units = tiny(tmp_path / "units", timing("A", scale=1000.0), time_unit="1ps", load_unit='(1, "ff")')

    assert transposed.arcs[0].cell_rise == plain.arcs[0].cell_rise
    for table in (plain.arcs[0].cell_rise, transposed.arcs[0].cell_rise, small_units.arcs[0].cell_rise):
        assert table.index_1 == pytest.approx(GRID.index_1, rel=1e-12)
        assert table.index_2 == pytest.approx(GRID.index_2, rel=1e-12)
        for row, expected in zip(table.values, GRID.values):
            assert row == pytest.approx(expected, rel=1e-12)
    assert plain.arcs[0].cell_fall.values[2][3] == pytest.approx(3 * VALUES[2][3] * NS)
    assert plain.capacitance == {"A": {"rise": pytest.approx(2.1 * FF), "fall": pytest.approx(1.9 * FF)},
                                 "SLEEP": {"rise": pytest.approx(3 * FF), "fall": pytest.approx(3 * FF)}}


def test_template_index_used_when_the_table_has_none(tmp_path):
    rows = ", ".join(f'"{joined(row)}"' for row in VALUES)
    bare = "\n".join(f'{name} ("slew_by_load") {{ values ({rows}); }}' for name in FACTORS)
    cell = tiny(tmp_path, f'timing () {{ related_pin : "A"; timing_sense : positive_unate; {bare} }}')

    assert cell.arcs[0].cell_rise.index_1 == pytest.approx((1 * NS, 2 * NS, 3 * NS))
    assert cell.arcs[0].cell_rise.index_2 == pytest.approx((1 * PF, 2 * PF, 3 * PF, 4 * PF))


# refused libraries

def test_read_liberty_refuses(tmp_path):
    with pytest.raises(UpwaveError, match="missing.lib.*tiny.*missing"):
        sdf.read_liberty(tmp_path / "missing.lib", ["tiny"])
    with pytest.raises(UpwaveError, match=f"{CELL}_9.*not in it"):
        sdf.read_liberty(SAMPLE, [CELL, f"{CELL}_9"])

    garbled = tmp_path / "garbled.lib"
    garbled.write_text('library ("x") {\n    time_unit : "1ns";\n    cell ("tiny") { pin (A { } }\n}\n')
    with pytest.raises(UpwaveError, match="garbled.lib.*tiny.*liberty-parser"):
        sdf.read_liberty(garbled, ["tiny"])


@pytest.mark.parametrize("options, message", [
    ({"time_unit": "1us"}, "unknown time_unit 1us"),
    ({"load_unit": '(1.0, "nf")'}, "unknown capacitive_load_unit"),
])
def test_unknown_units_fail(tmp_path, options, message):
    with pytest.raises(UpwaveError, match=f"tiny.lib.*{message}"):
        tiny(tmp_path, timing("A"), **options)


def test_bad_tables_fail(tmp_path):
    scalar = timing("A").replace('cell_rise ("slew_by_load") {', 'cell_rise ("scalar") {', 1)
    with pytest.raises(UpwaveError, match="A->Y cell_rise: a scalar table"):
        tiny(tmp_path / "scalar", scalar)

    single = timing("A").replace('cell_rise ("slew_by_load") {', 'cell_rise ("slew_only") {', 1)
    with pytest.raises(UpwaveError, match="A->Y cell_rise: template slew_only is not a table over slew and load"):
        tiny(tmp_path / "single", single)

    short = timing("A").replace(', 0.09"', '"', 1)
    with pytest.raises(UpwaveError, match="A->Y cell_rise: values .* do not fit indices of 3 by 4"):
        tiny(tmp_path / "short", short)

    falling = timing("A").replace("index_1 (\"0.01, 0.03", "index_1 (\"0.03, 0.01", 1)
    with pytest.raises(UpwaveError, match="does not strictly rise"):
        tiny(tmp_path / "falling", falling)

    lacking = timing("A", names=("cell_rise", "rise_transition", "fall_transition"))
    with pytest.raises(UpwaveError, match="A->Y: 0 cell_fall tables"):
        tiny(tmp_path / "lacking", lacking)

    with pytest.raises(UpwaveError, match="timing_sense"):
        tiny(tmp_path / "sense", timing("A").replace("timing_sense : negative_unate;", ""))


# conditions and arcs

@pytest.mark.parametrize("when, levels, expected", [
    ("!A&!SLEEP", {"A": 0, "SLEEP": 0}, True),
    ("!A&!SLEEP", {"A": 1, "SLEEP": 0}, False),
    ("!A&!SLEEP", {"A": 0, "SLEEP": 1}, False),
    ("A SLEEP", {"A": 1, "SLEEP": 1}, True),
    ("A SLEEP", {"A": 1, "SLEEP": 0}, False),
    ("A'", {"A": 0}, True),
    ("A^B", {"A": 1, "B": 0}, True),
    ("A^B", {"A": 1, "B": 1}, False),
    ("A|B&C", {"A": 1, "B": 0, "C": 0}, True),
    ("(A+B)*C", {"A": 1, "B": 0, "C": 0}, False),
    ("!(A&B)", {"A": 1, "B": 1}, False),
])
def test_condition(when, levels, expected):
    assert sdf.condition(when, levels) is expected


@pytest.mark.parametrize("when, message", [
    ("A&C", "pin C has no level"),
    ("A&", "expected a pin"),
    ("(A&B", "unbalanced"),
    ("A&B)", "unexpected \\)"),
    ("A$B", "expected a pin, found \\$"),
    ("", "expected a pin, found the end"),
    ("A&D", "pin D is at 2"),
])
def test_condition_refuses(when, message):
    with pytest.raises(UpwaveError, match=f"when '{re.escape(when)}': {message}"):
        sdf.condition(when, {"A": 1, "B": 0, "D": 2})


def test_arc_chosen_by_when(tmp_path):
    cell = tiny(tmp_path, timing("SLEEP"), timing("A", when="!SLEEP", factor=1.0),
                timing("A", when="SLEEP", factor=2.0))

    awake = sdf.arc(cell, "A", "Y", {"A": 1, "SLEEP": 0})
    asleep = sdf.arc(cell, "A", "Y", {"A": 1, "SLEEP": 1})
    assert (awake.when, asleep.when) == ("!SLEEP", "SLEEP")
    assert asleep.cell_rise.values[0][0] == pytest.approx(2 * awake.cell_rise.values[0][0])
    assert sdf.arc(cell, "SLEEP", "Y", {}).when == ""

    with pytest.raises(UpwaveError, match="tiny has no arc from B to Y"):
        sdf.arc(cell, "B", "Y", {})


def test_arc_none_or_two_fail(tmp_path):
    neither = tiny(tmp_path / "neither", timing("A", when="A&SLEEP"), timing("A", when="!A&SLEEP"))
    with pytest.raises(UpwaveError, match="tiny: 0 arcs from A to Y hold at A=1 SLEEP=0"):
        sdf.arc(neither, "A", "Y", {"A": 1, "SLEEP": 0})

    both = tiny(tmp_path / "both", timing("A"), timing("A", when="!SLEEP"))
    with pytest.raises(UpwaveError, match="tiny: 2 arcs from A to Y hold at A=1 SLEEP=0"):
        sdf.arc(both, "A", "Y", {"A": 1, "SLEEP": 0})


def test_through_takes_the_output_edge(tmp_path):
    inverting = tiny(tmp_path / "inverting", timing("A")).arcs[0]
    slew, load = 0.02 * NS, 0.005 * PF
    base = sdf.lookup(GRID, slew, load)

    assert sdf.through(inverting, "rise", slew, load) == pytest.approx((3 * base, 7 * base, "fall"))
    assert sdf.through(inverting, "fall", slew, load) == pytest.approx((base, 5 * base, "rise"))

    following = tiny(tmp_path / "following", timing("A", sense="positive_unate")).arcs[0]
    assert sdf.through(following, "rise", slew, load) == pytest.approx((base, 5 * base, "rise"))

    either = tiny(tmp_path / "either", timing("A", sense="non_unate")).arcs[0]
    with pytest.raises(UpwaveError, match="non_unate"):
        sdf.through(either, "rise", slew, load)
    with pytest.raises(UpwaveError, match="input edge high"):
        sdf.through(inverting, "high", slew, load)


# sdf

IOPATHS = [("x1", CELL, "A", "Y", 31.25 * PS, 27.5 * PS), ("x2", CELL, "A", "Y", 41.0 * PS, 23.0 * PS)]
INTERCONNECTS = [("in", "x1/A", 1.5 * PS, 1.25 * PS), ("x1/Y", "x2/A", 2.5 * PS, 2.0 * PS),
                 ("x2/Y", "out", 3.5 * PS, 3.0 * PS)]
NETLIST = {"x1": CELL, "x2": CELL}


def test_round_trip():
    iopaths = IOPATHS + [("x3", "sky130_fd_sc_hd__lpflow_isobufsrc_1", "A", "X", 12.3456 * PS, 0.0),
                         ("x3", "sky130_fd_sc_hd__lpflow_isobufsrc_1", "SLEEP", "X", 7.0 * PS, 8.0 * PS)]
    text = sdf.write("chain", iopaths, INTERCONNECTS)
    read = sdf.read(text)

    assert '(SDFVERSION "3.0")' in text and "(TIMESCALE 1ps)" in text and "DATE" not in text
    assert "(IOPATH A X (12.3456) (0.0000))" in text
    assert read["cells"] == {"x1": CELL, "x2": CELL, "x3": "sky130_fd_sc_hd__lpflow_isobufsrc_1"}
    assert read["iopaths"] == {(instance, in_pin, out_pin): (pytest.approx(rise), pytest.approx(fall))
                               for instance, _, in_pin, out_pin, rise, fall in iopaths}
    assert read["interconnects"] == {(source, target): (pytest.approx(rise), pytest.approx(fall))
                                     for source, target, rise, fall in INTERCONNECTS}


@pytest.mark.parametrize("value", [-0.001 * PS, math.nan, math.inf])
def test_write_refuses_bad_values(value):
    with pytest.raises(UpwaveError, match="x3 IOPATH A Y fall: delay"):
        sdf.write("chain", IOPATHS + [("x3", CELL, "A", "Y", 1 * PS, value)], [])
    with pytest.raises(UpwaveError, match="INTERCONNECT in x1/A rise: delay"):
        sdf.write("chain", [], [("in", "x1/A", value, 1 * PS)])


@pytest.mark.parametrize("value, picoseconds", [("(1:2:3)", 2.0), ("(::4)", 4.0), ("(5::5)", 5.0), ("(6)", 6.0)])
def test_read_triples(value, picoseconds):
    text = sdf.write("chain", IOPATHS[:1], []).replace("(31.2500)", value)

    assert sdf.read(text)["iopaths"][("x1", "A", "Y")][0] == pytest.approx(picoseconds * PS)
    nanoseconds = text.replace("(TIMESCALE 1ps)", "(TIMESCALE 100 ns)")
    assert sdf.read(nanoseconds)["iopaths"][("x1", "A", "Y")][0] == pytest.approx(picoseconds * 100 * NS)


@pytest.mark.parametrize("old, new, message", [
    ("(IOPATH A Y", "((IOPATH A Y", "unbalanced parentheses, 1 left open"),
    ("(27.5000))", "(27.5000)))", "unbalanced parentheses, a '\\)' closes nothing"),
    ("(DIVIDER /)", "(DIVIDER /) (SKEW 3)", "unknown keyword SKEW"),
    ("(TIMESCALE 1ps)", "(TIMESCALE 1fs)", "TIMESCALE 1fs is not known"),
    ("(TIMESCALE 1ps)", "(TIMESCALE 3ps)", "TIMESCALE 3ps is not known"),
    ("(TIMESCALE 1ps)", "", "no TIMESCALE before the first CELL"),
    ("(31.2500)", "(1:2)", "cannot read value \\(1:2\\)"),
    ("(31.2500)", "(fast)", "cannot read value \\(fast\\)"),
    ("(31.2500)", "(1::3)", "has no typical"),
    ("(31.2500)", "()", "cannot read value"),
    ("(27.5000)", "(27.5000) (1.0)", "3 values"),
    ("(ABSOLUTE", "(INCREMENT", "DELAY INCREMENT is not read"),
    ("(IOPATH A Y", "(COND A (IOPATH A Y)", "COND in CELL x1 is not read"),
])
def test_read_refuses(old, new, message):
    text = sdf.write("chain", IOPATHS[:1], [])
    assert old in text

    with pytest.raises(UpwaveError, match=message):
        sdf.read(text.replace(old, new, 1))


def test_check():
    text = sdf.write("chain", IOPATHS, INTERCONNECTS)
    assert sdf.check(text, NETLIST)["cells"] == NETLIST

    with pytest.raises(UpwaveError, match=f"SDF has no IOPATH for instance x3 \\(cell {CELL}\\)"):
        sdf.check(text, NETLIST | {"x3": CELL})
    with pytest.raises(UpwaveError, match=f"SDF instance x2 \\(cell {CELL}\\) is not in the netlist"):
        sdf.check(text, {"x1": CELL})
    with pytest.raises(UpwaveError, match=f"SDF gives instance x2 CELLTYPE {CELL}, the netlist {CELL}_8"):
        sdf.check(text, {"x1": CELL, "x2": f"{CELL}_8"})


# opensta

VERILOG = f"""module chain (in, out);
  input in;
  output out;
  wire n1;
  {CELL} x1 (.A(in), .Y(n1));
  {CELL} x2 (.A(n1), .Y(out));
endmodule
"""


def test_opensta_reads_the_sdf(tmp_path, sample):
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    arc = sdf.arc(sample, "A", "Y", {})
    first_fall, first_slew, _ = sdf.through(arc, "rise", 40 * PS, sample.capacitance["A"]["fall"])
    second_rise, _, _ = sdf.through(arc, "fall", first_slew, 6 * FF)
    iopaths = [("x1", CELL, "A", "Y", 0.8 * first_fall, first_fall),
               ("x2", CELL, "A", "Y", second_rise, 0.9 * second_rise)]
    (tmp_path / "chain.sdf").write_text(sdf.write("chain", iopaths, INTERCONNECTS))
    (tmp_path / "chain.v").write_text(VERILOG)

    # rise at in, fall at x1/Y, rise at x2/Y
    expected = (INTERCONNECTS[0][2] + first_fall + INTERCONNECTS[1][3] + second_rise + INTERCONNECTS[2][2])

    # json arrivals carry four digits, so the exact sum is printed from the path's points as well
    script = tmp_path / "chain.tcl"
    script.write_text(f"""read_liberty {{{SAMPLE}}}
read_verilog {{{tmp_path / 'chain.v'}}}
link_design chain
read_sdf {{{tmp_path / 'chain.sdf'}}}
report_checks -unconstrained -format json -rise_from [get_ports in] -to [get_ports out]
set_cmd_units -time ps -digits 6
set path [lindex [find_timing_paths -unconstrained -rise_from [get_ports in] -to [get_ports out]] 0]
foreach point [get_property $path points] {{
  puts "point [get_full_name [get_property $point pin]] [get_property $point arrival]"
}}
""")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                          timeout=60)
    output = done.stdout + done.stderr

    assert done.returncode == 0, output
    assert not [line for line in output.splitlines() if "Warning" in line or "Error" in line], output
    report = json.loads(output[output.index("{"):output.rindex("}") + 1])
    points = report["checks"][0]["source_path"]
    assert (points[0]["pin"], points[-1]["pin"]) == ("in", "out")
    assert abs(points[-1]["arrival"] - expected) <= 0.51 * 10 ** (math.floor(math.log10(expected)) - 3)
    arrivals = dict(re.findall(r"^point (\S+) (\S+)$", output, re.M))
    assert abs(float(arrivals["out"]) - expected / PS) < 0.001
