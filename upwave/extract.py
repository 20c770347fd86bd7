import os
import re
import subprocess
import tempfile
from pathlib import Path

from . import UpwaveError, ngspice, store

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


def merged(elements):
    """Sorted element tokens with identical device lines joined into one with m, and the device count.

    ngspice gives bit-identical results for a line with m=N and for N copies of it, and each copy costs
    a model evaluation and its own internal nodes at every time point."""
    lines, counts, devices = [], [], 0
    for tokens in elements:
        if tokens[0][:1].upper() != "X":
            lines.append(tokens)
            counts.append(0)
            continue
        count, rest = 1, []
        for token in tokens[1:]:
            if not token.lower().startswith("m="):
                rest.append(token)
                continue
            try:
                count *= int(token[2:])
            except ValueError:
                raise UpwaveError(f"unreadable multiplier in an extracted netlist: {' '.join(tokens)}") from None
        devices += count
        if counts and counts[-1] and lines[-1][1:] == rest:
            counts[-1] += count
        else:
            lines.append([tokens[0], *rest])
            counts.append(count)
    return [tokens + [f"m={count}"] if count > 1 else tokens for tokens, count in zip(lines, counts)], devices


AREAS = ("ad", "as", "pd", "ps")


def summed(text):
    """A driver's netlist with every set of parallel fingers written as one device line.

    Fingers that share gate, bulk, model and size are joined whichever way round their drain and source
    lie, with m set to their count and each area and perimeter set to the fingers' mean. The model is
    linear in area and perimeter and symmetric in drain and source, so the stage is the same; against
    the extracted fingers its edges agree within 0.01% at tight solver tolerances, where the working
    tolerances move them by 0.2% from run to run. Devices without area and perimeter are kept as they are."""
    groups, order, out = {}, [], []
    depth, top_end = 0, None
    for line in text.splitlines():
        tokens = line.split()
        lower = line.strip().lower()
        if lower.startswith(".subckt"):
            depth += 1
        elif lower.startswith(".ends"):
            depth -= 1
            if depth == 0:
                top_end = len(out)
        elif lower.startswith("*") and "devices written as" in lower:
            continue
        params = dict(token.split("=", 1) for token in tokens[6:] if "=" in token)
        if depth != 1 or line[:1].upper() != "X" or len(tokens) < 6 or not all(key in params for key in AREAS):
            out.append(line)
            continue
        drain, gate, source, bulk, model = tokens[1:6]
        try:
            count = int(params.pop("m", 1))
            areas = {key: float(params.pop(key)) for key in AREAS}
        except ValueError:
            raise UpwaveError(f"device with an unreadable size: {line}") from None
        if source < drain:
            drain, source = source, drain
            areas = {"ad": areas["as"], "as": areas["ad"], "pd": areas["ps"], "ps": areas["pd"]}
        key = (drain, gate, source, bulk, model, tuple(sorted(params.items())))
        if key not in groups:
            groups[key] = [0, {name: 0.0 for name in AREAS}]
            order.append(key)
        groups[key][0] += count
        for name in AREAS:
            groups[key][1][name] += count * areas[name]
    if top_end is None:
        raise UpwaveError("driver netlist has no closed .subckt")
    lines = []
    for index, key in enumerate(order):
        drain, gate, source, bulk, model, params = key
        count, totals = groups[key]
        words = [f"XS{index}", drain, gate, source, bulk, model, *(f"{name}={totals[name] / count:.12g}" for name in AREAS),
                 *(f"{name}={value}" for name, value in params), f"m={count}"]
        lines.append(" ".join(words))
    return "\n".join(out[:top_end] + lines + out[top_end:]) + "\n"


def driver_form(netlist, folder):
    """The driver's extracted netlist with its fingers summed, written under folder."""
    text = summed(Path(netlist).read_text())
    header = "* the extracted netlist with its parallel fingers summed; generated by upwave.extract.driver_form\n"
    target = Path(folder) / Path(netlist).name
    if not target.is_file() or target.read_text() != header + text:
        store.write_atomic(target, header + text)
    return target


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
    elements, devices = merged(elements)
    counts, body = {}, []
    for tokens in elements:
        prefix = tokens[0][:1].upper()
        body.append(" ".join([f"{prefix}{counts.get(prefix, 0)}", *tokens[1:]]))
        counts[prefix] = counts.get(prefix, 0) + 1
    if zeros:
        # magic prints a coupling below its last digit as 0, which is no element at all
        head.append(f"* {zeros} capacitors that Magic wrote as 0 are left out")
    written = sum(1 for tokens in elements if tokens[0][:1].upper() == "X")
    if written < devices:
        head.append(f"* {devices} devices written as {written} lines: parallel fingers with the same nodes and sizes share one line with m")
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


def layouts(kit, cell, seen=None):
    """The cell's .mag and every subcell that it uses, from the kit's layout folder."""
    seen = {} if seen is None else seen
    path = kit.layouts / f"{cell}.mag"
    if not path.is_file():
        raise UpwaveError(f"{cell}: no layout {path}")
    seen[cell] = path.read_bytes()
    for used in re.findall(rb"^use\s+(\S+)", seen[cell], re.M):
        if used.decode() not in seen:
            layouts(kit, used.decode(), seen)
    return seen


def extraction_key(kit, cell, order):
    """Everything that the netlist is made from: layouts, Magic's setup and version, the code that writes it and the port order."""
    setup = sorted(path for path in kit.magicrc.parent.iterdir() if path.is_file())
    parts = [store.tool_version(["magic", "--version"]), " ".join(order), SCRIPT.read_bytes(), Path(__file__).read_bytes(),
             Path(ngspice.__file__).read_bytes()]
    parts += [item for name, data in sorted(layouts(kit, cell).items()) for item in (name, data)]
    parts += [item for path in setup for item in (path.name, path.read_bytes())]
    return store.digest(*parts)


def extract(kit, cell, out_folder, log=print, cache=None):
    """Extract one cell into out_folder; with a cache folder, a netlist made from the same inputs is reused."""
    out_folder = Path(out_folder)
    out_folder.mkdir(parents=True, exist_ok=True)
    layout = kit.layouts / f"{cell}.mag"
    if not layout.is_file():
        raise UpwaveError(f"{cell}: no layout {layout}")
    order = kit_ports(kit, cell)
    stored = store.entry(cache, extraction_key(kit, cell, order), ".spice") if cache else None
    if stored and stored.is_file():
        text = stored.read_text()
        check(text, cell)
        source = "cached"
    else:
        text = magic(kit, cell, order)
        source = "extracted"
        if stored:
            store.write_atomic(stored, text)
    target = store.write_atomic(out_folder / f"{cell}.spice", text)
    lines = re.findall(r"^X.*$", text, re.M)
    count = sum(int(found.group(1)) if (found := re.search(r"\bm=(\d+)", line)) else 1 for line in lines)
    log(f"extract {cell}: {count} devices in {len(lines)} lines, {len(re.findall(r'^C', text, re.M))} capacitors, "
        f"{source} -> {target}")
    return target


def magic(kit, cell, order):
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
    return text
