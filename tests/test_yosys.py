import copy
import itertools
import json
import re
import shutil
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from upwave import UpwaveError, cli, liberty, synthesis

from test_figures import CORNER, switch_kit
from test_receiver import small_record

DESIGN = Path(__file__).resolve().parent / "cases" / "yosys" / "isolation.v"
TOP = "isolation"
NAME = f"switch_cells__{CORNER.name}"

# (inputs, output, Liberty function, Verilog expression, {pin: (sense, when)})
CELLS = {
    "switch__clkinv": (["A"], "Y", "(!A)", "~A", {"A": ("negative_unate", "")}),
    "switch__clkbuf": (["A"], "X", "(A)", "A", {"A": ("positive_unate", "")}),
    "switch__isobufsrc": (["A", "SLEEP"], "X", "(A&!SLEEP)", "A & ~SLEEP",
                          {"A": ("positive_unate", "!SLEEP"), "SLEEP": ("negative_unate", "A")}),
    "switch__inputiso1p": (["A", "SLEEP"], "X", "(!A&SLEEP) | (A&!SLEEP) | (A&SLEEP)", "A | SLEEP",
                           {"A": ("positive_unate", "!SLEEP"), "SLEEP": ("positive_unate", "!A")}),
    "switch__inputiso0n": (["A", "SLEEP_B"], "X", "(A&SLEEP_B)", "A & SLEEP_B",
                           {"A": ("positive_unate", "SLEEP_B"), "SLEEP_B": ("positive_unate", "A")}),
}
SUPPLY_PORTS = ("KAPWR", "VGND", "VNB", "VPB", "VPWR")


def record(cell):
    inputs, output, function, _, senses = CELLS[cell]
    found = small_record()
    arc = found["arcs"][0]
    states = ["&".join(("" if bit else "!") + pin for pin, bit in zip(inputs, bits))
              for bits in itertools.product((0, 1), repeat=len(inputs))]
    found |= {"cell": cell, "inputs": inputs, "outputs": [output], "function": {output: function},
              "arcs": [{**copy.deepcopy(arc), "pin": pin, "output": output, "sense": sense, "when": when}
                       for pin, (sense, when) in senses.items()],
              "leakage": [{"when": state, "power": {}} for state in states], "isolation": None}
    found["pins"] = {pin: copy.deepcopy(found["pins"]["A"]) for pin in inputs}
    return found


def write_library(folder, cells):
    lef = folder / "cells.lef"
    lef.write_text("VERSION 5.7 ;\n\n" + "".join(f"MACRO {cell}\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n  SIZE {0.46 * len(CELLS[cell][0]) + 0.92:.2f} "
                                                 f"BY 2.72 ;\nEND {cell}\n\n" for cell in cells))
    path = folder / "lib" / CORNER.name / f"{NAME}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(liberty.library(NAME, replace(switch_kit(), lef=lef), CORNER, [record(cell) for cell in cells]))
    return path


def module(cell, expression=None):
    inputs, output, _, written, senses = CELLS[cell]
    polarity = {"positive_unate": "+=>", "negative_unate": "-=>"}
    paths = []
    for pin, (sense, when) in senses.items():
        condition = "if (" + when.replace("!", "~") + ") " if when else ""
        paths.append(f"        {condition}({pin} {polarity[sense]} {output}) = (0.021, 0.034);")
    return "\n".join([f"module {cell} ({', '.join([output, *inputs])}", "`ifdef USE_POWER_PINS",
                      f"    , {', '.join(SUPPLY_PORTS)}", "`endif", ");", f"    output {output};",
                      *[f"    input {pin};" for pin in inputs], "`ifdef USE_POWER_PINS",
                      *[f"    input {port};" for port in SUPPLY_PORTS], "`endif",
                      f"    assign {output} = {written if expression is None else expression};",
                      "    specify", *paths, "    endspecify", "endmodule", ""])


def write_verilog(folder, cells, changed=None):
    path = folder / "verilog" / CORNER.name / f"{NAME}.v"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("`timescale 1ns/1ps\n\n" + "\n".join(module(cell, (changed or {}).get(cell)) for cell in cells))
    return path


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("yosys")
    library = write_library(folder, list(CELLS))
    verilog = write_verilog(folder, list(CELLS))
    found = synthesis.check(library, verilog, DESIGN, folder / "yosys" / CORNER.name)
    return SimpleNamespace(folder=folder, library=library, verilog=verilog, found=found)


def instances(path):
    return re.findall(r"^\s*(\S+) (\S+) \($", Path(path).read_text(), re.M)


def changed_netlist(built, tmp_path, change):
    text = Path(built.found["mapped"]).read_text()
    altered = change(text)
    assert altered != text
    path = tmp_path / f"{TOP}.v"
    path.write_text(altered)
    return path


def prove(built, tmp_path, mapped, verilog=None):
    return synthesis.prove(DESIGN, TOP, verilog or built.verilog, mapped, tmp_path / "equiv",
                           built.found["cells"])


# a written library

def test_the_design_maps_and_is_proven_on_a_written_library(built):
    found = built.found

    assert set(found["cells"]) <= set(CELLS)
    assert {cell for cell, _ in instances(found["mapped"])} == set(found["cells"])
    assert sum(found["cells"].values()) == len(instances(found["mapped"]))
    assert found["proof"]["compared"] == found["proof"]["proven"] == 14
    assert found["area"] == pytest.approx(sum(count * found["areas"][cell] for cell, count in found["cells"].items()))
    assert found["functions"]["switch__isobufsrc"] == {"X": "(A&!SLEEP)"}


def test_report_gives_cells_counts_area_and_proof(built):
    text = synthesis.report(DESIGN, [{"corner": CORNER.name, **built.found},
                                     {"corner": "ss_100C_1v60", "problem": "yosys map: no | library"}], "Yosys 0.69")

    assert f"| {CORNER.name} | {sum(built.found['cells'].values())} | {built.found['area']:.4f} | proven, 14 of 14 signals |" in text
    assert "| ss_100C_1v60 |  |  | yosys map: no \\| library |" in text
    assert "| inputiso1p | X = (!A&SLEEP) \\| (A&!SLEEP) \\| (A&SLEEP) | 4 |" in text


# one gate changed

def test_a_swapped_cell_fails_the_proof(built, tmp_path):
    mapped = changed_netlist(built, tmp_path, lambda text: text.replace("switch__isobufsrc", "switch__inputiso1p", 1))

    with pytest.raises(UpwaveError, match=r"1 of 14 signals unproven, different or undecided \((held_low|passed)"):
        prove(built, tmp_path, mapped)


def test_a_reconnected_input_fails_the_proof(built, tmp_path):
    def move(text):
        return re.sub(r"\.A\(data\[(\d)\]\)", lambda match: f".A(data[{(int(match.group(1)) + 1) % 4}])", text, count=1)

    mapped = changed_netlist(built, tmp_path, move)

    with pytest.raises(UpwaveError, match="signals unproven, different or undecided"):
        prove(built, tmp_path, mapped)


def test_the_unchanged_netlist_is_proven_again(built, tmp_path):
    mapped = changed_netlist(built, tmp_path, lambda text: text + "\n")

    assert prove(built, tmp_path, mapped) == {"compared": 14, "proven": 14}


def test_a_cell_verilog_of_another_function_fails_the_proof(built, tmp_path):
    verilog = write_verilog(tmp_path, list(CELLS), {"switch__inputiso0n": "A | SLEEP_B"})

    with pytest.raises(UpwaveError, match=r"4 of 14 signals unproven"):
        prove(built, tmp_path, built.found["mapped"], verilog)


def test_a_missing_output_fails_the_proof(built, tmp_path):
    mapped = changed_netlist(built, tmp_path, lambda text: text.replace(", data_n)", ")").replace("  output [1:0] data_n;\n", ""))

    with pytest.raises(UpwaveError, match="Can't match gold port"):
        prove(built, tmp_path, mapped)


# designs that cannot be mapped

@pytest.mark.parametrize("cells, reason", [
    (["switch__clkbuf", "switch__inputiso1p", "switch__inputiso0n"], "ABC failed"),
    (["switch__isobufsrc", "switch__inputiso1p", "switch__inputiso0n"], "ABC failed"),
    (["switch__clkinv", "switch__clkbuf"], "Library with only 2 cell classes cannot be used"),
], ids=["no inverter", "no inverter but an and-not", "no two-input function"])
def test_a_library_that_cannot_map_the_design_fails(tmp_path, cells, reason):
    library = write_library(tmp_path, cells)
    verilog = write_verilog(tmp_path, cells)

    with pytest.raises(UpwaveError, match=reason):
        synthesis.check(library, verilog, DESIGN, tmp_path / "yosys")


def stat(counts, area):
    return {"modules": {f"\\{TOP}": {"num_cells_by_type": counts, "area": area, "num_processes": 0, "num_memories": 0}}}


LIBRARY_CELLS = {"switch__clkinv": {"area": 2.5, "functions": {}}, "switch__isobufsrc": {"area": 3.5, "functions": {}}}


@pytest.mark.parametrize("found, reason", [
    (stat({"switch__clkinv": 2, "$_AND_": 1}, 5.0), "cells that are not in the library: 1 \\$_AND_"),
    (stat({"switch__clkinv": 2, "switch__nand2": 1}, 5.0), "not in the library: 1 switch__nand2"),
    (stat({}, 0.0), "holds no cell"),
    (stat({"switch__clkinv": 2}, 5.1), "area of 5.1, the library's cell areas 5"),
    ({"modules": {"\\other": {}}}, "no cell counts and area of module isolation"),
])
def test_stat_with_unmapped_logic_or_no_cell_fails(found, reason):
    with pytest.raises(UpwaveError, match=reason):
        synthesis.mapped_cells(found, TOP, LIBRARY_CELLS, "map")


def test_stat_of_library_cells_is_read():
    assert synthesis.mapped_cells(stat({"switch__clkinv": 2, "switch__isobufsrc": 1}, 8.5), TOP, LIBRARY_CELLS,
                                  "map") == ({"switch__clkinv": 2, "switch__isobufsrc": 1}, 8.5)


@pytest.mark.parametrize("change, reason", [
    (lambda text: text.replace('puts "@@end"\n', ""), "the log lacks @@end"),
    (lambda text: text.replace("abc -liberty $liberty\n", ""), "no ABC result in the log names a cell of the library"),
    (lambda text: text.replace("stat -json -liberty", "stat -liberty"), "stat.json is not JSON"),
], ids=["unfinished", "no mapping", "stat not JSON"])
def test_a_mapping_log_that_lacks_its_lines_fails(built, tmp_path, monkeypatch, change, reason):
    script = tmp_path / "map.tcl"
    script.write_text(change(synthesis.MAP_SCRIPT.read_text()))
    assert script.read_text() != synthesis.MAP_SCRIPT.read_text()
    monkeypatch.setattr(synthesis, "MAP_SCRIPT", script)

    with pytest.raises(UpwaveError, match=reason):
        synthesis.check(built.library, built.verilog, DESIGN, tmp_path / "yosys")


# undecided proofs and logs that lack their lines

PROVEN_LOG = """8. Executing EQUIV_MAKE pass (creating equiv checking module).
9. Executing EQUIV_SIMPLE pass.
10. Executing EQUIV_INDUCT pass.
11. Executing EQUIV_STATUS pass.
@@end
Found 14 $equiv cells in equiv:
  Of those cells 14 are proven and 0 are unproven.
  Equivalence successfully proven!
"""
UNDECIDED_LOG = PROVEN_LOG.replace("14 are proven and 0 are unproven.\n  Equivalence successfully proven!",
                                   "13 are proven and 1 are unproven.\n  Unproven $equiv $auto$equiv_make.cc:258:"
                                   "find_same_wires$44: \\held_low_gold [2] \\held_low_gate [2]\n"
                                   "Found a total of 1 unproven $equiv cells.")


def test_a_proven_log_is_read():
    assert synthesis.proof(PROVEN_LOG, 0, "equiv") == {"compared": 14, "proven": 14}


@pytest.mark.parametrize("returncode", [0, 1])
def test_an_undecided_signal_fails_whatever_the_exit_code(returncode):
    with pytest.raises(UpwaveError, match=r"1 of 14 signals unproven, different or undecided \(held_low\[2\]\)"):
        synthesis.proof(UNDECIDED_LOG, returncode, "equiv")


@pytest.mark.parametrize("log, returncode, reason", [
    (PROVEN_LOG, 1, "exited with 1"),
    (PROVEN_LOG.replace("10. Executing EQUIV_INDUCT pass.\n", ""), 0, "lacks Executing EQUIV_INDUCT pass"),
    (PROVEN_LOG.replace("@@end\n", ""), 0, "lacks @@end"),
    (PROVEN_LOG.replace("  Equivalence successfully proven!\n", ""), 0, "lacks Equivalence successfully proven!"),
    (PROVEN_LOG.replace("  Of those cells 14 are proven and 0 are unproven.\n", ""), 0,
     "lacks one count of proven and unproven"),
    (PROVEN_LOG + PROVEN_LOG, 0, "lacks one count of proven and unproven"),
    (PROVEN_LOG.replace("Found 14 $equiv", "Found 15 $equiv"), 0, "0 of 15 signals unproven"),
    (PROVEN_LOG.replace("14", "0"), 0, "no signal was compared"),
    (PROVEN_LOG + "isolation.v:3: Warning: Identifier `\\x' is implicitly declared.\n", 0, "implicitly declared"),
    ("", 0, "lacks Executing EQUIV_MAKE pass"),
], ids=["exit code", "no induction", "unfinished", "no verdict", "no count", "two counts", "count of another run",
        "nothing compared", "a warning", "empty"])
def test_a_proof_log_that_lacks_its_lines_fails(log, returncode, reason):
    with pytest.raises(UpwaveError, match=reason):
        synthesis.proof(log, returncode, "equiv")


def test_the_real_specify_delay_warning_is_allowed():
    note = "cells.v:21: Warning: Replacing floating point parameter $specify$3.T_RISE_TYP = 0.021000 with string.\n"

    assert synthesis.proof(PROVEN_LOG + note, 0, "equiv") == {"compared": 14, "proven": 14}


def test_yosys_leaving_every_signal_undecided_fails(built, tmp_path, monkeypatch):
    script = tmp_path / "undecided.tcl"
    text = synthesis.EQUIV_SCRIPT.read_text()
    script.write_text(text.replace("equiv_simple\n", "").replace("equiv_induct\n", "").replace("equiv_status -assert", "equiv_status"))
    monkeypatch.setattr(synthesis, "EQUIV_SCRIPT", script)

    with pytest.raises(UpwaveError, match="14 of 14 signals unproven, different or undecided"):
        prove(built, tmp_path, built.found["mapped"])
    assert "Of those cells 0 are proven and 14 are unproven." in (tmp_path / "equiv" / "equiv.log").read_text()


# missing tools and files

def test_missing_yosys_fails(built, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))

    with pytest.raises(UpwaveError, match="yosys is not on PATH"):
        synthesis.check(built.library, built.verilog, DESIGN, tmp_path / "yosys")


def test_missing_library_fails(built, tmp_path):
    with pytest.raises(UpwaveError, match="no library .*gone.lib"):
        synthesis.check(tmp_path / "gone.lib", built.verilog, DESIGN, tmp_path / "yosys")


def test_garbled_library_fails(built, tmp_path):
    library = tmp_path / "garbled.lib"
    library.write_text(built.library.read_text()[:4000])

    with pytest.raises(UpwaveError, match="liberty-parser could not read its cells"):
        synthesis.check(library, built.verilog, DESIGN, tmp_path / "yosys")


def test_missing_cell_verilog_fails(built, tmp_path):
    with pytest.raises(UpwaveError, match="no cell Verilog .*; run upwave verilog first"):
        synthesis.check(built.library, tmp_path / "gone.v", DESIGN, tmp_path / "yosys")


def test_cell_verilog_without_a_used_module_fails(built, tmp_path):
    verilog = write_verilog(tmp_path, [cell for cell in CELLS if cell != "switch__isobufsrc"])

    with pytest.raises(UpwaveError, match="has no module switch__isobufsrc"):
        prove(built, tmp_path, built.found["mapped"], verilog)


def test_garbled_cell_verilog_fails(built, tmp_path):
    verilog = tmp_path / "cells.v"
    verilog.write_text(built.verilog.read_text().replace("endspecify", "endspecfy", 1))

    with pytest.raises(UpwaveError, match="exited with 1: .*ERROR"):
        prove(built, tmp_path, built.found["mapped"], verilog)


def test_black_box_cell_fails(built, tmp_path):
    verilog = tmp_path / "cells.v"
    verilog.write_text(built.verilog.read_text().replace("module switch__clkinv", "(* blackbox *)\nmodule switch__clkinv"))

    with pytest.raises(UpwaveError, match="selection is not empty"):
        prove(built, tmp_path, built.found["mapped"], verilog)


def test_missing_design_fails(built, tmp_path):
    with pytest.raises(UpwaveError, match="no design"):
        synthesis.check(built.library, built.verilog, tmp_path / "gone.v", tmp_path / "yosys")


# the command line

CONFIG = f"""name = "switch_cells"
kit = "sky130hd"
corners = ["{CORNER.name}"]
cells = ["switch__clkinv"]
"""


def command(tmp_path, build, capsys, *extra):
    config = tmp_path / "library.toml"
    config.write_text(CONFIG)
    status = cli.main(["--config", str(config), "--build", str(build), "check", "yosys", *extra])
    return status, capsys.readouterr()


def test_check_yosys_writes_its_report(built, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(synthesis, "DESIGN", DESIGN)
    build = tmp_path / "build"
    for folder in ("lib", "verilog"):
        shutil.copytree(built.folder / folder, build / folder)

    status, printed = command(tmp_path, build, capsys)

    assert status == 0, printed.err
    assert re.search(rf"check yosys {CORNER.name}: \d+ cells \(.*\), area [\d.]+, 14 of 14 signals proven equal in", printed.out)
    assert "| proven, 14 of 14 signals |" in (build / "reports" / "yosys.md").read_text()
    assert json.loads((build / "yosys" / CORNER.name / "stat.json").read_text())["modules"]


def test_check_yosys_fails_without_the_corners_verilog(built, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(synthesis, "DESIGN", DESIGN)
    build = tmp_path / "build"
    shutil.copytree(built.folder / "lib", build / "lib")

    status, printed = command(tmp_path, build, capsys)

    assert status == 1
    assert f"{CORNER.name}: no cell Verilog" in printed.err and "run upwave verilog first" in printed.err
    assert "verilog first" in (build / "reports" / "yosys.md").read_text()


@pytest.mark.parametrize("extra, reason", [
    ((), "no written library under"),
    (("--corner", "ss_100C_1v60"), "no written library at ss_100C_1v60"),
    (("switch__clkinv",), "check yosys takes no cells"),
])
def test_check_yosys_refuses_a_build_without_its_library(tmp_path, capsys, extra, reason):
    status, printed = command(tmp_path, tmp_path / "build", capsys, *extra)

    assert status == 1
    assert reason in printed.err
