import copy
import json
import re
import subprocess
from decimal import Decimal
from types import SimpleNamespace

import pytest

from upwave import UpwaveError, cli, liberty, logic, readers, verilog

from test_figures import CORNER, SUPPLIES, switch_kit
from test_receiver import CELL, FF, LIBRARY, PS, small_record

ISOLATION = "switch__isolation_switched_load"


def isolation_record():
    """X = A & !SLEEP with both arcs conditional; the delays carry sub-femtosecond digits."""
    record = small_record()
    inverter = record["arcs"][0]
    arcs = []
    for pin, sense, when, offset in (("A", "positive_unate", "!SLEEP", 3.3337 * PS), ("SLEEP", "negative_unate", "A", 7.4441 * PS)):
        arc = copy.deepcopy(inverter)
        arc.update(pin=pin, output="X", sense=sense, when=when)
        for name in verilog.DELAYS:
            arc["tables"][name] = dict(arc["tables"][name])
            arc["tables"][name]["values"] = [[value + offset for value in row] for row in arc["tables"][name]["values"]]
        arcs.append(arc)
    pin = record["pins"]["A"]

    # A's typical load lies nearer the upper load point of cell_fall, SLEEP's halfway between two of cell_rise
    record["pins"] = {"A": {**pin, "calibration_load": 7 * FF}, "SLEEP": {**pin, "calibration_load": 8 * FF}}
    record.update(cell=ISOLATION, inputs=["A", "SLEEP"], outputs=["X"], function={"X": "(A&!SLEEP)"},
                  truth={"X": [0, 0, 1, 0]}, arcs=arcs, rails={"power": "VPWR", "ground": "VGND"},
                  supplies={port: SUPPLIES[port] for port in ("VGND", "VNB", "VPB", "VPWR")})
    return record


def records():
    inverter = small_record()
    inverter["truth"] = {"Y": [1, 0]}
    return [inverter, isolation_record()]


def write_library(folder, written):
    path = folder / f"{LIBRARY}.lib"
    path.write_text(liberty.library(LIBRARY, switch_kit(), CORNER, written))
    return path


@pytest.fixture
def sample(tmp_path):
    written = records()
    library = write_library(tmp_path, written)
    loads = {(record["cell"], pin): data["calibration_load"] for record in written for pin, data in record["pins"].items()}
    view = tmp_path / f"{LIBRARY}.v"
    view.write_text(verilog.text(library, loads))
    return SimpleNamespace(library=library, view=view, loads=loads, records=written, folder=tmp_path)


def copy_with(sample, old, new):
    text = sample.view.read_text()
    assert text.count(old) == 1, old
    path = sample.folder / "edited.v"
    path.write_text(text.replace(old, new))
    return path


def path_line(sample, pin, output):
    lines = sample.view.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if re.search(rf"\({pin} [-+]?=> {output}\)", line))
    return lines[index - 1].strip(), lines[index].strip()


def prove(sample, path, loads=None):
    return verilog.prove(sample.library, path, sample.loads if loads is None else loads)


def run(command, folder):
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120)
    except FileNotFoundError:
        pytest.fail(f"{command[0]} is not on PATH")


# the written view

def test_proof_passes_on_written_view(sample):
    assert prove(sample, sample.view) == (2, 3)
    assert verilog.prove(sample.library, sample.view) == (2, 3)


def test_view_states_entries_and_conditions(sample):
    text = sample.view.read_text()

    assert text.count(verilog.TIMESCALE) == 1 and verilog.SLEW_LINE in text
    assert "assign Y = ~A;" in text and "assign X = A & ~SLEEP;" in text
    assert path_line(sample, "A", "Y") == ("// typical load 6 fF; cell_rise [2][2]: 50 ps, 5 fF; cell_fall [2][2]: 40 ps, 4 fF",
                                          "(A -=> Y) = (50000, 44000);")
    comment, line = path_line(sample, "A", "X")
    assert comment.endswith("cell_rise [2][2]: 50 ps, 5 fF; cell_fall [2][3]: 40 ps, 9 fF")
    assert line == "if (!SLEEP) (A +=> X) = (53334, 52334);"
    comment, line = path_line(sample, "SLEEP", "X")
    assert comment.endswith("cell_rise [2][2]: 50 ps, 5 fF; cell_fall [2][3]: 40 ps, 9 fF")
    assert line == "if (A) (SLEEP -=> X) = (57444, 56444);"


def test_supply_ports_in_kit_order_under_power_pins(sample):
    text = sample.view.read_text()

    assert f"module {CELL} (Y, A\n`ifdef USE_POWER_PINS\n    , KAPWR, VPWR, VGND, VPB, VNB\n`endif\n);" in text
    assert f"module {ISOLATION} (X, A, SLEEP\n`ifdef USE_POWER_PINS\n    , VPWR, VGND, VPB, VNB\n`endif\n);" in text


# delays off their entry

@pytest.mark.parametrize("pin, output", [("A", "Y"), ("A", "X"), ("SLEEP", "X")])
@pytest.mark.parametrize("name", verilog.DELAYS)
@pytest.mark.parametrize("axis", ["row", "column"])
@pytest.mark.parametrize("whole", [False, True])
def test_delay_at_next_index_point_fails(sample, pin, output, name, axis, whole):
    _, units, views = verilog.read(sample.library)
    cell = CELL if output == "Y" else ISOLATION
    arc = next(arc for view in views if view.name == cell for arc in view.arcs if arc.pin == pin)
    load = verilog.stated_load(sample.loads[(cell, pin)])
    picks = {table: verilog.entry(arc.tables[table], Decimal(verilog.SLEW), Decimal(load), units, table)
             for table in verilog.DELAYS}
    pick, table = picks[name], arc.tables[name]
    row, column = (pick.row + 1, pick.column) if axis == "row" else (pick.row, pick.column + 1)
    moved = verilog.Entry(row, column, table.index_1[row - 1] * units.picoseconds, table.index_2[column - 1] * units.femtofarads,
                          int((table.values[row - 1][column - 1] * units.femtoseconds).to_integral_value()))
    assert moved.delay != pick.delay
    comment, line = path_line(sample, pin, output)
    delays = {table: entry.delay for table, entry in picks.items()} | {name: moved.delay}
    new_line = re.sub(r"= \(\d+, \d+\);", f"= ({delays['cell_rise']}, {delays['cell_fall']});", line)
    if whole:
        path = copy_with(sample, f"{comment}\n        {line}", f"{verilog.comment(load, picks | {name: moved})}\n        {new_line}")
        message = f"{name} is stated as \\[{row}\\]\\[{column}\\], where the rule picks \\[{pick.row}\\]\\[{pick.column}\\]"
    else:
        path = copy_with(sample, line, new_line)
        message = f"is not {name} \\[{pick.row}\\]\\[{pick.column}\\]"

    with pytest.raises(UpwaveError, match=message):
        prove(sample, path)


@pytest.mark.parametrize("step", [1, -1])
@pytest.mark.parametrize("which", [0, 1])
def test_delay_one_femtosecond_off_fails(sample, step, which):
    _, line = path_line(sample, "A", "X")
    delays = [int(number) for number in re.search(r"= \((\d+), (\d+)\);", line).groups()]
    delays[which] += step
    path = copy_with(sample, line, re.sub(r"= \(\d+, \d+\);", f"= ({delays[0]}, {delays[1]});", line))

    with pytest.raises(UpwaveError, match=f"the {('rise', 'fall')[which]} delay {delays[which]} fs is not"):
        prove(sample, path)


def test_stated_index_value_off_fails(sample):
    comment, _ = path_line(sample, "A", "Y")
    path = copy_with(sample, comment, comment.replace("cell_rise [2][2]: 50 ps", "cell_rise [2][2]: 50.1 ps"))

    with pytest.raises(UpwaveError, match="is stated at 50.1 ps, 5 fF, where the table's index gives 50 ps, 5 fF"):
        prove(sample, path)


def test_tie_takes_lower_point(sample):
    # SLEEP's 8 fF lies 3 fF from both 5 and 11 fF of cell_rise
    comment, line = path_line(sample, "SLEEP", "X")
    assert "cell_rise [2][2]: 50 ps, 5 fF" in comment
    _, units, views = verilog.read(sample.library)
    arc = next(arc for view in views if view.name == ISOLATION for arc in view.arcs if arc.pin == "SLEEP")
    upper = int((arc.tables["cell_rise"].values[1][2] * units.femtoseconds).to_integral_value())
    path = copy_with(sample, f"{comment}\n        {line}",
                     comment.replace("cell_rise [2][2]: 50 ps, 5 fF", "cell_rise [2][3]: 50 ps, 11 fF") + "\n        "
                     + re.sub(r"= \((\d+), ", f"= ({upper}, ", line))

    with pytest.raises(UpwaveError, match=r"cell_rise is stated as \[2\]\[3\], where the rule picks \[2\]\[2\]"):
        prove(sample, path)


def test_typical_load_other_than_the_record_fails(sample):
    loads = dict(sample.loads) | {(CELL, "A"): 6.5 * FF}

    with pytest.raises(UpwaveError, match="typical load 6 fF, where the record's calibration load is 6.5 fF"):
        prove(sample, sample.view, loads)


# paths, conditions and senses

def test_path_without_its_if_fails(sample):
    path = copy_with(sample, "if (!SLEEP) (A +=> X)", "(A +=> X)")

    with pytest.raises(UpwaveError, match=r"its condition \(none\) is not the when of the arc \(!SLEEP\)"):
        prove(sample, path)


def test_path_with_another_condition_fails(sample):
    path = copy_with(sample, "if (A) (SLEEP -=> X)", "if (!A) (SLEEP -=> X)")

    with pytest.raises(UpwaveError, match=r"its condition \(!A\) is not the when of the arc \(A\)"):
        prove(sample, path)


def test_if_on_an_arc_without_when_fails(sample):
    path = copy_with(sample, "(A -=> Y)", "if (A) (A -=> Y)")

    with pytest.raises(UpwaveError, match="is not the when of the arc"):
        prove(sample, path)


def test_equivalent_condition_passes(sample):
    path = copy_with(sample, "if (!SLEEP) (A +=> X)", "if (~SLEEP & (A | !A)) (A +=> X)")

    assert prove(sample, path) == (2, 3)


@pytest.mark.parametrize("old, new, sense", [("(A -=> Y)", "(A +=> Y)", "negative_unate"),
                                             ("(A +=> X)", "(A -=> X)", "positive_unate"),
                                             ("(SLEEP -=> X)", "(SLEEP => X)", "negative_unate")])
def test_wrong_sense_fails(sample, old, new, sense):
    path = copy_with(sample, old, new)

    with pytest.raises(UpwaveError, match=f"where the arc is {sense}"):
        prove(sample, path)


def test_missing_path_fails(sample):
    comment, line = path_line(sample, "SLEEP", "X")
    path = copy_with(sample, f"        {comment}\n        {line}\n", "")

    with pytest.raises(UpwaveError, match=f"{ISOLATION}: the arc SLEEP to X when A has no specify path"):
        prove(sample, path)


def test_second_path_of_one_arc_fails(sample):
    comment, line = path_line(sample, "A", "Y")
    path = copy_with(sample, f"{comment}\n        {line}\n", f"{comment}\n        {line}\n        {comment}\n        {line}\n")

    with pytest.raises(UpwaveError, match="is a second path of one arc"):
        prove(sample, path)


def test_path_with_no_arc_fails(sample):
    comment, line = path_line(sample, "A", "X")
    path = copy_with(sample, f"{comment}\n        {line}\n",
                     f"{comment}\n        {line}\n        {comment}\n        (SLEEP +=> A) = (1, 1);\n")

    with pytest.raises(UpwaveError, match=r"path '\(SLEEP \+=> A\) = \(1, 1\);' has no timing arc"):
        prove(sample, path)


def test_path_without_its_comment_fails(sample):
    comment, _ = path_line(sample, "A", "Y")
    path = copy_with(sample, f"        {comment}\n", "")

    with pytest.raises(UpwaveError, match="has no comment naming its entry"):
        prove(sample, path)


# what cannot be read

def test_missing_module_fails(sample):
    text = sample.view.read_text()
    start = text.index(f"`celldefine\nmodule {ISOLATION}")
    path = sample.folder / "edited.v"
    path.write_text(text[:start] + text[text.index("`endcelldefine", start) + len("`endcelldefine\n"):])

    with pytest.raises(UpwaveError, match=f"no module {ISOLATION}"):
        prove(sample, path)


def test_module_of_no_cell_fails(sample):
    path = copy_with(sample, f"module {ISOLATION} (", "module switch__other (")

    with pytest.raises(UpwaveError, match="module switch__other is no cell of"):
        prove(sample, path)


@pytest.mark.parametrize("old, new", [("(A -=> Y) = (50000, 44000);", "(A -=> Y) = (50a00, 44000);"),
                                      ("(A -=> Y) = (50000, 44000);", "(A -=> Y) = (50000.5, 44000);"),
                                      ("(A -=> Y) = (50000, 44000);", "(A -=> Y) = (50000, 44000)"),
                                      ("    assign Y = ~A;", "    assign Y = ~A;\n    wire spare;"),
                                      ("endmodule", "endmodul")])
def test_unreadable_line_fails(sample, old, new):
    text = sample.view.read_text()
    path = sample.folder / "edited.v"
    path.write_text(text.replace(old, new, 1))

    with pytest.raises(UpwaveError, match="cannot read"):
        prove(sample, path)


def test_garbled_number_in_comment_fails(sample):
    comment, _ = path_line(sample, "A", "Y")
    path = copy_with(sample, comment, comment.replace("40 ps", "4O ps"))

    with pytest.raises(UpwaveError, match="'4O' is not a number"):
        prove(sample, path)


def test_empty_specify_block_fails(sample):
    comment, line = path_line(sample, "A", "Y")
    path = copy_with(sample, f"        {comment}\n        {line}\n", "")

    with pytest.raises(UpwaveError, match=f"{CELL}: the specify block is empty"):
        prove(sample, path)


def test_missing_view_or_library_fails(sample):
    with pytest.raises(UpwaveError, match="Verilog view .* is missing"):
        prove(sample, sample.folder / "gone.v")
    with pytest.raises(UpwaveError, match="library .* is missing"):
        verilog.prove(sample.folder / "gone.lib", sample.view)


def test_truncated_view_fails(sample):
    text = sample.view.read_text()
    path = sample.folder / "edited.v"
    path.write_text(text[:text.rindex("endmodule")])

    with pytest.raises(UpwaveError, match=f"ends inside module {ISOLATION}"):
        prove(sample, path)


@pytest.mark.parametrize("old, new, message", [
    (verilog.TIMESCALE, "`timescale 1ns/1ps", "time unit must be stated once"),
    (verilog.SLEW_LINE, "// typical input slew: 60 ps", "does not state the entry rule"),
    (verilog.RULE[2], "// the nearest point", "does not state the entry rule")])
def test_header_other_than_the_rule_fails(sample, old, new, message):
    path = copy_with(sample, old, new)

    with pytest.raises(UpwaveError, match=message):
        prove(sample, path)


@pytest.mark.parametrize("old, new, message", [
    ("assign X = A & ~SLEEP;", "assign X = A & SLEEP;", "assign X gives"),
    ("    output Y;\n", "", "outputs none"),
    (", KAPWR, VPWR, VGND", ", VPWR, KAPWR, VGND", "supply ports VPWR, KAPWR")])
def test_ports_and_function_other_than_the_liberty_fail(sample, old, new, message):
    path = copy_with(sample, old, new)

    with pytest.raises(UpwaveError, match=message):
        prove(sample, path)


# the writer

def test_writer_refuses_a_negative_entry(sample):
    written = records()
    arc = written[1]["arcs"][1]
    arc["tables"]["cell_fall"]["values"][1][2] = -2 * PS

    with pytest.raises(UpwaveError, match=r"cell_fall \[2\]\[3\] is -0.002, not a positive delay"):
        verilog.text(write_library(sample.folder, written), sample.loads)


def test_writer_refuses_a_pin_without_record(sample):
    loads = {key: value for key, value in sample.loads.items() if key != (ISOLATION, "SLEEP")}

    with pytest.raises(UpwaveError, match="no calibration load for SLEEP"):
        verilog.text(sample.library, loads)


def test_typical_loads_from_records(sample):
    folder = sample.folder / "char" / CORNER.name
    folder.mkdir(parents=True)
    for record in sample.records:
        (folder / f"{record['cell']}.json").write_text(json.dumps(record))

    assert verilog.typical_loads(folder) == sample.loads

    (folder / f"{CELL}.json").write_text(json.dumps(sample.records[0] | {"corner": "ss_100C_1v60"}))
    with pytest.raises(UpwaveError, match="a record of ss_100C_1v60"):
        verilog.typical_loads(folder)
    with pytest.raises(UpwaveError, match="no characterisation record"):
        verilog.typical_loads(sample.folder / "empty" / CORNER.name)


# the rule

@pytest.mark.parametrize("points, target, expected", [
    (["10", "40", "90"], "50", 1),   # the lower point nearer
    (["10", "40", "55"], "50", 2),   # the upper point nearer
    (["40", "60"], "50", 0),         # a tie takes the lower point
    (["40", "60.001"], "50", 0),
    (["39.999", "60"], "50", 1),
    (["60", "80"], "50", 0),         # below the first point
    (["10", "20"], "50", 1)])        # past the last
def test_nearest_point(points, target, expected):
    assert verilog.nearest([Decimal(point) for point in points], Decimal(target)) == expected


@pytest.mark.parametrize("value, femtoseconds", [("0.0494125", 49412), ("0.0494135", 49414), ("0.04941251", 49413),
                                                  ("1.82454", 1824540)])
def test_delay_rounds_half_to_even(value, femtoseconds):
    units = verilog.Units(Decimal(1000000), Decimal(1000), Decimal(1000))
    table = verilog.Table([Decimal("0.05")], [Decimal("0.01")], [[Decimal(value)]])

    assert verilog.entry(table, Decimal(50), Decimal(10), units, "table").delay == femtoseconds


# expressions

@pytest.mark.parametrize("function, expected", [
    ("(!A)", [1, 1, 1, 1, 0, 0, 0, 0]),
    ("A B + C'", [1, 0, 1, 0, 1, 0, 1, 1]),
    ("A^B&C", [0, 0, 0, 1, 0, 1, 0, 0]),   # Liberty takes XOR before AND: (A^B)&C
    ("!(A|B)^1", [0, 0, 1, 1, 1, 1, 1, 1]),
    ("(!A&C) | (A&!C) | (A&C)", [0, 1, 0, 1, 1, 1, 1, 1]),
    ("A*B+!C", [1, 0, 1, 0, 1, 0, 1, 1])])
def test_liberty_function_in_icarus(tmp_path, function, expected):
    inputs = ["A", "B", "C"]
    tree = verilog.Expression(function, verilog.LIBERTY, "test").tree
    assert verilog.truth(tree, inputs, "test") == expected
    lines = ["`timescale 1ns/1ps", "module tb;", "reg A, B, C;", f"wire Y = {verilog.verilog_text(tree, '~')};", "initial begin"]
    for state in logic.vectors(inputs):
        lines += [f"  {pin} = {level};" for pin, level in state.items()] + ['  #1 $display("@@ Y=%b", Y);']
    lines += ["  $finish;", "end", "endmodule"]
    (tmp_path / "tb.v").write_text("\n".join(lines) + "\n")

    assert run(["iverilog", "-g2012", "-o", "tb.vvp", "tb.v"], tmp_path).returncode == 0
    done = run(["vvp", "-n", "tb.vvp"], tmp_path)

    assert readers.printed_table("tb", done.stdout, 8) == {"Y": expected}


@pytest.mark.parametrize("text", ["A &", "(A | B", "A $ B", "A B", "1'b2"])
def test_unreadable_verilog_expression_fails(text):
    with pytest.raises(UpwaveError):
        verilog.Expression(text, verilog.VERILOG, "test")


def test_condition_naming_no_input_fails(sample):
    path = copy_with(sample, "if (A) (SLEEP -=> X)", "if (B) (SLEEP -=> X)")

    with pytest.raises(UpwaveError, match="B is not an input of the cell"):
        prove(sample, path)


# the tools

def test_assigns_against_truth_tables_in_icarus(sample):
    lines = ["`timescale 1ns/1ps", "module tb;"]
    for record in sample.records:
        pins = record["inputs"] + record["outputs"]
        lines += [f"reg {record['cell']}_{pin};" for pin in record["inputs"]]
        lines += [f"wire {record['cell']}_{pin};" for pin in record["outputs"]]
        lines.append(f"{record['cell']} {record['cell']}_dut(" + ", ".join(f".{pin}({record['cell']}_{pin})" for pin in pins) + ");")
    lines.append("initial begin")
    for record in sample.records:
        for state in logic.vectors(record["inputs"]):
            lines += [f"  {record['cell']}_{pin} = {level};" for pin, level in state.items()]
            lines.append(f'  #10 $display("@@ ' + " ".join(f"{pin}=%b" for pin in record["outputs"]) + '", '
                         + ", ".join(f"{record['cell']}_{pin}" for pin in record["outputs"]) + ");")
    lines += ["  $finish;", "end", "endmodule"]
    (sample.folder / "tb.v").write_text("\n".join(lines) + "\n")

    built = run(["iverilog", "-g2012", "-gspecify", "-o", "tb.vvp", "tb.v", sample.view.name], sample.folder)
    assert built.returncode == 0 and not built.stdout + built.stderr, built.stdout + built.stderr
    printed = run(["vvp", "-n", "tb.vvp"], sample.folder).stdout
    rows = [line for line in printed.splitlines() if line.startswith("@@ ")]
    _, _, views = verilog.read(sample.library)
    for record in sample.records:
        count = 2 ** len(record["inputs"])
        found = readers.printed_table(record["cell"], "\n".join(rows[:count]), count)
        rows = rows[count:]
        view = next(view for view in views if view.name == record["cell"])
        for output in record["outputs"]:
            function = verilog.Expression(view.functions[output], verilog.LIBERTY, "test").tree
            assert found[output] == record["truth"][output] == verilog.truth(function, view.inputs, "test")


@pytest.mark.parametrize("flags", [[], ["-gspecify"], ["-DUSE_POWER_PINS"], ["-gspecify", "-DUSE_POWER_PINS"]])
def test_icarus_compiles_without_warning(sample, flags):
    done = run(["iverilog", "-g2012", *flags, "-o", "view.vvp", sample.view.name], sample.folder)

    assert done.returncode == 0 and not done.stdout + done.stderr, done.stdout + done.stderr


@pytest.mark.parametrize("define", ["", " -DUSE_POWER_PINS"])
def test_yosys_reads_without_warning(sample, define):
    done = run(["yosys", "-p", f"read_verilog -specify{define} {sample.view.name}"], sample.folder)

    assert done.returncode == 0, done.stdout + done.stderr
    assert not re.search(r"warning", done.stdout + done.stderr, re.I), done.stdout
    assert f"Generating RTLIL representation for module `\\{ISOLATION}'" in done.stdout

    # every path arrives as a specify cell
    done = run(["yosys", "-q", "-p", f"read_verilog -specify{define} {sample.view.name}; select -assert-count 3 t:$specify2"],
               sample.folder)
    assert done.returncode == 0, done.stdout + done.stderr


# the step

def test_verilog_step_writes_and_proves_each_written_corner(sample, tmp_path, capsys):
    build = tmp_path / "build"
    folder = build / "char" / CORNER.name
    folder.mkdir(parents=True)
    for record in sample.records:
        (folder / f"{record['cell']}.json").write_text(json.dumps(record))
    target = build / "lib" / CORNER.name / f"switch_cells__{CORNER.name}.lib"
    target.parent.mkdir(parents=True)
    target.write_text(sample.library.read_text())
    config = tmp_path / "library.toml"
    config.write_text(f'name = "switch_cells"\nkit = "nokit"\ncorners = ["{CORNER.name}", "ss_100C_1v60"]\n'
                      f'cells = ["{CELL}", "{ISOLATION}"]\n[left_out]\nss_100C_1v60 = "not written"\n')

    assert cli.main(["--config", str(config), "--build", str(build), "verilog"]) == 0

    view = build / "verilog" / CORNER.name / f"switch_cells__{CORNER.name}.v"
    assert view.read_text() == sample.view.read_text()
    assert f"verilog {CORNER.name}: 2 modules, 3 specify paths" in capsys.readouterr().out

    target.unlink()
    assert cli.main(["--config", str(config), "--build", str(build), "verilog"]) == 1
    assert "no written library" in capsys.readouterr().err
