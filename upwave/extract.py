import os
import re
import subprocess
import tempfile
from pathlib import Path

from . import UpwaveError, ngspice

SCRIPT = Path(__file__).resolve().parent / "tcl" / "extract.tcl"


def kit_ports(kit, cell):
    text = kit.spice.read_text(errors="replace")
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.M | re.I)
    if not match:
        raise UpwaveError(f"{cell} is not in the kit netlist {kit.spice}")
    return match.group(1).split()


def subckt_ports(text, cell):
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.M | re.I)
    if not match:
        raise UpwaveError(f"extracted netlist has no .subckt {cell}")
    return match, match.group(1).split()


def reorder(text, cell, order):
    """Put the .subckt ports in the kit's order."""
    match, ports = subckt_ports(text, cell)
    if sorted(ports) != sorted(order):
        raise UpwaveError(f"{cell}: extracted ports {' '.join(ports)} differ from the kit's {' '.join(order)}")
    return text[:match.start(1)] + " ".join(order) + text[match.end(1):]


def element_key(tokens):
    """Sort key of an element line without its name: devices by model and nodes, capacitors by node pair."""
    prefix = tokens[0][:1].upper()
    if prefix == "C":
        try:
            return (1, prefix, *sorted(tokens[1:3]), ngspice.spice_number(tokens[3]))
        except (IndexError, ValueError):
            raise UpwaveError(f"unreadable capacitor in an extracted netlist: {' '.join(tokens)}") from None
    nodes = [token for token in tokens[1:] if "=" not in token]
    return (int(prefix != "X"), prefix, nodes[-1], *nodes[:-1], *[token for token in tokens[1:] if "=" in token])


def canonical(text, cell, order):
    """The netlist with ports in the kit's order and elements sorted and renumbered.

    Magic writes the same capacitors in a different order from run to run, which would change every deck's
    cache key."""
    lines = text.replace("\n+", " ").splitlines()
    head, elements, tail, subckt, zeros = [], [], [], None, 0
    for line in lines:
        stripped = line.strip()
        if re.match(rf"\.subckt\s+{re.escape(cell)}\s", stripped, re.I):
            subckt = line
        elif subckt is None:
            head.append(line)
        elif stripped.lower().startswith(".ends"):
            tail.append(line)
        elif stripped and stripped[0] not in "*.":
            tokens = stripped.split()
            if tokens[0][:1].upper() == "C":
                tokens = [tokens[0], *sorted(tokens[1:3]), *tokens[3:]]
                if element_key(tokens)[-1] == 0:
                    zeros += 1
                    continue
            elements.append(tokens)
        elif stripped:
            raise UpwaveError(f"{cell}: unexpected line inside the extracted .subckt: {stripped}")
    if subckt is None:
        raise UpwaveError(f"extracted netlist has no .subckt {cell}")
    elements.sort(key=element_key)
    counts, body = {}, []
    for tokens in elements:
        prefix = tokens[0][:1].upper()
        body.append(" ".join([f"{prefix}{counts.get(prefix, 0)}", *tokens[1:]]))
        counts[prefix] = counts.get(prefix, 0) + 1
    if zeros:
        # magic prints a coupling below its last digit as 0, which is no element at all
        head.append(f"* {zeros} capacitors that Magic wrote as 0 are left out")
    text = "\n".join(head + [subckt] + body + tail) + "\n"
    return reorder(text, cell, order)


def check(text, cell):
    devices = re.findall(r"^X\S*\s.*sky130_fd_pr__\S+.*$", text, re.M)
    if not devices:
        raise UpwaveError(f"{cell}: the extracted netlist has no devices")
    for line in devices:
        for key in ("ad", "as", "pd", "ps"):
            if not re.search(rf"\b{key}=", line):
                raise UpwaveError(f"{cell}: device without {key}: {line}")
    if not re.search(r"^C\S*\s", text, re.M):
        raise UpwaveError(f"{cell}: the extracted netlist has no parasitic capacitors")


def extract(kit, cell, out_folder, log=print):
    out_folder = Path(out_folder)
    out_folder.mkdir(parents=True, exist_ok=True)
    layout = kit.layouts / f"{cell}.mag"
    if not layout.is_file():
        raise UpwaveError(f"{cell}: no layout {layout}")
    order = kit_ports(kit, cell)
    with tempfile.TemporaryDirectory(prefix="extract-") as work:
        env = dict(os.environ, UPWAVE_CELL=cell, UPWAVE_LAYOUTS=str(kit.layouts), UPWAVE_OUT=work)
        command = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), str(SCRIPT)]
        try:
            done = subprocess.run(command, cwd=work, env=env, capture_output=True, text=True,
                                  stdin=subprocess.DEVNULL, timeout=300)
        except FileNotFoundError:
            raise UpwaveError("magic is not on PATH") from None
        produced = Path(work) / f"{cell}.spice"
        if done.returncode != 0 or not produced.is_file():
            raise UpwaveError(f"{cell}: magic failed (exit {done.returncode}):\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        text = produced.read_text()
    text = canonical(text, cell, order)
    check(text, cell)
    target = out_folder / f"{cell}.spice"
    target.write_text(text)
    log(f"extract {cell}: {len(re.findall(r'^X', text, re.M))} devices, "
        f"{len(re.findall(r'^C', text, re.M))} capacitors -> {target}")
    return target
