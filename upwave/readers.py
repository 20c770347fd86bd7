import math
import re

from . import UpwaveError

FAILURES = [
    (re.compile(r"simulation interrupted|pause requested|condition met: stop", re.I), "the analysis stopped on its point limit"),
    (re.compile(r"^\s*error\b", re.I | re.M), "ngspice printed an error"),
    (re.compile(r"\bfailed!", re.I), "a .measure failed"),
    (re.compile(r"timestep too small|singular matrix|gmin stepping failed|source stepping failed", re.I), "the analysis did not converge"),
    (re.compile(r"no such (vector|variable)", re.I), "a measurement was missing"),
    (re.compile(r"^\s*fatal\b", re.I | re.M), "ngspice stopped"),
    (re.compile(r"exceeds table limits", re.I), "a table model's input left its table"),
]
RESULT = re.compile(r"^@@ (\S+) (\S+)\s*$")
LOAD_TIME = re.compile(r"^Netlist loading time\s*=\s*([-+\d.eE]+)", re.M)
END = "@@end"
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


class DeckError(UpwaveError):
    def __init__(self, deck, reason, log=""):
        tail = "\n".join(log.strip().splitlines()[-15:])
        super().__init__(f"deck {deck}: {reason}" + (f"\n{tail}" if tail else ""))
        self.deck = deck
        self.reason = reason


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(text)
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SCALE.get(suffix, 1.0)


# ngspice logs

def parse_output(name, text, expects=()):
    for pattern, reason in FAILURES:
        match = pattern.search(text)
        if match:
            line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.end())]
            raise DeckError(name, f"{reason}: {line.strip()}", text)
    if END not in text.split():
        raise DeckError(name, "output is truncated (no end marker)", text)
    values = {}
    for line in text.splitlines():
        if line.startswith("@@ "):
            match = RESULT.match(line)
            if not match:
                raise DeckError(name, f"unparsed result line: {line}", text)
            key, value = match.groups()
            if key in values:
                raise DeckError(name, f"result {key} is given twice", text)
            try:
                number = float(value)
            except ValueError:
                raise DeckError(name, f"result {key} is not a number: {value}", text) from None
            if not math.isfinite(number):
                raise DeckError(name, f"result {key} is {value}", text)
            values[key] = number
    missing = [key for key in expects if key not in values]
    if missing:
        raise DeckError(name, f"results missing: {', '.join(missing[:5])}", text)
    return values


def data_columns(name, text, count):
    """Columns of a file that wrdata wrote with one scale column: [scale, vector, ...], each a list."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != count:
            raise DeckError(name, f"data line {number} has {len(fields)} columns, not {count}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise DeckError(name, f"data line {number} is not numbers: {line.strip()[:80]}") from None
        if not all(math.isfinite(value) for value in row):
            raise DeckError(name, f"data line {number} holds a value that is not finite")
        rows.append(row)
    if not rows:
        raise DeckError(name, "data file is empty")
    return [list(column) for column in zip(*rows)]


def load_time(text):
    """Seconds of ngspice's own netlist loading, or None where the log does not give them."""
    loading = LOAD_TIME.search(text)
    return float(loading.group(1)) if loading else None


# icarus vectors

def printed_table(cell, printed, count):
    """{output: [level for each input vector]} from the rows that the testbench printed."""
    rows = [line for line in printed.splitlines() if line.startswith("@@ ")]
    if len(rows) != count:
        raise UpwaveError(f"the kit model of {cell} printed {len(rows)} of {count} vectors")
    table = {}
    for row in rows:
        for pin, level in re.findall(r"(\w+)=(\S+)", row):
            if level not in ("0", "1"):
                raise UpwaveError(f"the kit model of {cell} gives {pin}={level}")
            table.setdefault(pin, []).append(int(level))
    return table


# magic netlists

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
            return (1, prefix, *sorted(tokens[1:3]), spice_number(tokens[3]))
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
