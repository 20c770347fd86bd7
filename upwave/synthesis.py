import json
import os
import re
import shutil
import subprocess
from pathlib import Path

from liberty.parser import parse_liberty

from . import UpwaveError
from .reports import table

SCRIPTS = Path(__file__).resolve().parent / "tcl"
MAP_SCRIPT = SCRIPTS / "yosys_map.tcl"
EQUIV_SCRIPT = SCRIPTS / "yosys_equiv.tcl"
DESIGN = Path("tests/cases/yosys/isolation.v")
TIMEOUT = 300

MAP_LINES = ("Executing ABC pass", "Executing CHECK pass", "@@end")
ABC_CELLS = re.compile(r"^ABC RESULTS:\s+(\S+) cells:\s+\d+$", re.M)
PROOF_LINES = ("Executing EQUIV_MAKE pass", "Executing EQUIV_SIMPLE pass", "Executing EQUIV_INDUCT pass",
               "Executing EQUIV_STATUS pass", "@@end")
ERROR = re.compile(r"^(?:.*: )?ERROR: .*$|^ABC: Error: .*$|^Library with only .*$", re.M)
WARNING = re.compile(r"^(?!ABC: ).*\bwarning\b.*$", re.I | re.M)
# read_verilog -specify keeps a real specify delay as a string parameter of a timing cell, which the proof deletes
SPECIFY_DELAY = re.compile(r"Warning: Replacing floating point parameter \$specify\$\d+\.T_(RISE|FALL)_(MIN|TYP|MAX) = "
                           r"\S+ with string\.$")
FOUND = re.compile(r"^Found (\d+) \$equiv cells in (\S+):$", re.M)
STATUS = re.compile(r"^\s*Of those cells (\d+) are proven and (\d+) are unproven\.$", re.M)
UNPROVEN = re.compile(r"^\s*Unproven \$equiv \S+: \\(\S+?)_gold( \[\d+\])? ", re.M)
PROVEN = "Equivalence successfully proven!"
MODULE = re.compile(r"^\s*module\s+\\?([\w$]+)", re.M)


def require_yosys():
    if shutil.which("yosys") is None:
        raise UpwaveError("yosys is not on PATH")


def yosys(script, variables, folder, name):
    """One batch run of a Tcl script in its own TMPDIR; (output, exit code), the output also in folder/NAME.log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # abc -liberty caches the library's SCL form under TMPDIR, keyed by path and a whole-second mtime, so a
    # library rewritten within the second would map with the old one; an empty TMPDIR for each run avoids it
    scratch = folder / f"{name}.tmp"
    shutil.rmtree(scratch, ignore_errors=True)
    scratch.mkdir()
    environment = os.environ | {key: str(value) for key, value in variables.items()} | {"TMPDIR": str(scratch.resolve())}
    try:
        done = subprocess.run(["yosys", "-Q", "-T", "-c", str(script)], capture_output=True, text=True,
                              timeout=TIMEOUT, cwd=folder, env=environment, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise UpwaveError("yosys is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise UpwaveError(f"yosys {name}: ran past {TIMEOUT} s") from None
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    return output, done.returncode


def text(value):
    return str(getattr(value, "value", value)).strip('"')


def read_cells(path):
    """{cell: {"area": number, "functions": {output: function}}} of a Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise UpwaveError(f"no library {path}")
    try:
        library = parse_liberty(path.read_text(errors="replace"))
        cells = {}
        for group in library.get_groups("cell"):
            functions = {text(pin.args[0]): text(pin["function"]) for pin in group.get_groups("pin")
                         if pin["function"] is not None}
            cells[text(group.args[0])] = {"area": float(group["area"]), "functions": functions}
    except Exception as error:
        raise UpwaveError(f"{path}: liberty-parser could not read its cells: {error}") from None
    if not cells:
        raise UpwaveError(f"{path} holds no cell")
    return cells


def complaints(output):
    return [line.strip() for line in WARNING.findall(output) if not SPECIFY_DELAY.search(line)]


def failed(output, returncode, name):
    errors = [line.strip() for line in ERROR.findall(output)]
    return UpwaveError(f"yosys {name} exited with {returncode}: " + ("; ".join(errors) if errors else "no ERROR line"))


def lacking(output, lines):
    return [line for line in lines if line not in output]


def mapped_cells(stat, top, cells, name):
    """(cell counts, area) of the mapped top module in stat -json, every cell a library cell."""
    try:
        module = stat["modules"][f"\\{top}"]
        counts = {str(cell): int(count) for cell, count in module["num_cells_by_type"].items()}
        area = float(module["area"])
        processes, memories = int(module["num_processes"]), int(module["num_memories"])
    except (KeyError, TypeError, ValueError):
        raise UpwaveError(f"yosys {name}: stat gives no cell counts and area of module {top}") from None
    foreign = {cell: count for cell, count in counts.items() if cell not in cells}
    if foreign:
        raise UpwaveError(f"yosys {name}: the mapped netlist holds cells that are not in the library: "
                          + ", ".join(f"{count} {cell}" for cell, count in sorted(foreign.items())))
    if processes or memories:
        raise UpwaveError(f"yosys {name}: the mapped netlist holds {processes} processes and {memories} memories")
    if not counts or not sum(counts.values()):
        raise UpwaveError(f"yosys {name}: the mapped netlist holds no cell")
    expected = sum(count * cells[cell]["area"] for cell, count in counts.items())
    if abs(area - expected) > 1e-6 * max(1.0, expected):
        raise UpwaveError(f"yosys {name}: stat gives an area of {area:g}, the library's cell areas {expected:g}")
    return counts, area


def mapping(library, design, top, folder, cells):
    """ABC's mapping of the design onto the library: its netlist, cell counts and area."""
    folder = Path(folder)
    name = f"map {top} onto {Path(library).name}"
    mapped, stat_file = folder / f"{top}.v", folder / "stat.json"
    for stale in (mapped, stat_file):
        stale.unlink(missing_ok=True)
    output, returncode = yosys(MAP_SCRIPT, {"UPWAVE_DESIGN": Path(design).resolve(), "UPWAVE_TOP": top,
                                            "UPWAVE_LIBERTY": Path(library).resolve(), "UPWAVE_MAPPED": mapped.resolve(),
                                            "UPWAVE_STAT": stat_file.resolve()}, folder, "map")
    if returncode != 0:
        raise failed(output, returncode, name)
    missing = lacking(output, MAP_LINES)
    if missing:
        raise UpwaveError(f"yosys {name}: the log lacks {', '.join(missing)}")
    if not set(ABC_CELLS.findall(output)) & set(cells):
        raise UpwaveError(f"yosys {name}: no ABC result in the log names a cell of the library")
    noted = complaints(output)
    if noted:
        raise UpwaveError(f"yosys {name}: " + "; ".join(noted))
    if not mapped.is_file() or not stat_file.is_file():
        raise UpwaveError(f"yosys {name}: no mapped netlist {mapped} or statistics {stat_file}")
    try:
        stat = json.loads(stat_file.read_text())
    except ValueError:
        raise UpwaveError(f"yosys {name}: {stat_file} is not JSON") from None
    counts, area = mapped_cells(stat, top, cells, name)
    return {"mapped": str(mapped), "cells": counts, "area": area}


def proof(output, returncode, name):
    """{"compared", "proven"} from an equivalence run; any $equiv cell left unproven, whether different or
    undecided, is a failure, as is a run that compared nothing or whose log lacks a step."""
    found, status = FOUND.findall(output), STATUS.findall(output)
    if len(status) == 1 and len(found) == 1:
        compared, (proven, unproven) = int(found[0][0]), map(int, status[0])
        if unproven or proven != compared:
            signals = [signal + bit.strip() for signal, bit in UNPROVEN.findall(output)]
            raise UpwaveError(f"yosys {name}: {unproven} of {compared} signals unproven, different or undecided "
                              f"({', '.join(signals) or 'none named'})")
    if returncode != 0:
        raise failed(output, returncode, name)
    missing = lacking(output, PROOF_LINES + (PROVEN,))
    if len(status) != 1 or len(found) != 1:
        missing.append("one count of proven and unproven $equiv cells")
    if missing:
        raise UpwaveError(f"yosys {name}: the log lacks {', '.join(missing)}")
    if not compared:
        raise UpwaveError(f"yosys {name}: no signal was compared")
    noted = complaints(output)
    if noted:
        raise UpwaveError(f"yosys {name}: " + "; ".join(noted))
    return {"compared": compared, "proven": proven}


def prove(design, top, cells_verilog, mapped, folder, used=()):
    """The mapped netlist, over the cells' Verilog, proven equal to the design."""
    cells_verilog = Path(cells_verilog)
    if not cells_verilog.is_file():
        raise UpwaveError(f"no cell Verilog {cells_verilog}; run upwave verilog first")
    modules = set(MODULE.findall(cells_verilog.read_text(errors="replace")))
    missing = sorted(set(used) - modules)
    if missing:
        raise UpwaveError(f"the cell Verilog {cells_verilog} has no module {', '.join(missing)}")
    name = f"equiv {top} against {Path(mapped).name}"
    output, returncode = yosys(EQUIV_SCRIPT, {"UPWAVE_DESIGN": Path(design).resolve(), "UPWAVE_TOP": top,
                                              "UPWAVE_CELLS": cells_verilog.resolve(),
                                              "UPWAVE_MAPPED": Path(mapped).resolve()}, folder, "equiv")
    return proof(output, returncode, name)


def check(library, cells_verilog, design, folder):
    """Map the design onto one written library and prove the mapped netlist equal to it."""
    require_yosys()
    design = Path(design)
    if not design.is_file():
        raise UpwaveError(f"no design {design}")
    if not Path(cells_verilog).is_file():
        raise UpwaveError(f"no cell Verilog {cells_verilog}; run upwave verilog first")
    cells = read_cells(library)
    top = design.stem
    found = mapping(library, design, top, folder, cells)
    found["proof"] = prove(design, top, cells_verilog, found["mapped"], folder, found["cells"])
    found["functions"] = {cell: cells[cell]["functions"] for cell in found["cells"]}
    found["areas"] = {cell: cells[cell]["area"] for cell in found["cells"]}
    return found


def summary(found):
    cells = ", ".join(f"{count} {cell.split('__', 1)[-1]}" for cell, count in sorted(found["cells"].items()))
    proved = found["proof"]
    return (f"{sum(found['cells'].values())} cells ({cells}), area {found['area']:.4f}, "
            f"{proved['proven']} of {proved['compared']} signals proven equal")


def cell_text(value):
    return value.replace("|", "\\|")


def report(design, results, version):
    """build/reports/yosys.md: per corner the cells, their count and area, and the proof."""
    rows = []
    for entry in results:
        if "problem" in entry:
            rows.append([entry["corner"], "", "", cell_text(entry["problem"])])
            continue
        rows.append([entry["corner"], sum(entry["cells"].values()), f"{entry['area']:.4f}",
                     f"proven, {entry['proof']['proven']} of {entry['proof']['compared']} signals"])
    lines = ["# Yosys check", "",
             f"ABC maps `{Path(design).stem}` ({design}) onto each written library, and Yosys's equivalence checking "
             "(equiv_make, equiv_simple, equiv_induct, equiv_status -assert) proves the mapped netlist equal to the "
             "source with each cell's behaviour read from the corner's Verilog. A signal left unproven fails, "
             f"whether it differs or is undecided. The tool is {version}.", "",
             table(["corner", "cells", "area um2", "proof"], rows)]
    for entry in results:
        if "problem" in entry:
            continue
        cell_rows = [[cell.split("__", 1)[-1], cell_text("; ".join(f"{pin} = {function}" for pin, function
                                                                  in entry["functions"][cell].items())),
                      count, f"{count * entry['areas'][cell]:.4f}"] for cell, count in sorted(entry["cells"].items())]
        lines += ["", f"## {entry['corner']}", "", f"The mapped netlist is {entry['mapped']}.", "",
                  table(["cell", "function", "count", "area um2"], cell_rows)]
    return "\n".join(lines) + "\n"
