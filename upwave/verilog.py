import json
import re
from dataclasses import dataclass
from decimal import ROUND_HALF_EVEN, Decimal, InvalidOperation
from pathlib import Path

from . import UpwaveError
from .header import text_value
from .logic import vectors
from .receiver import read_library
from .timing import TYPICAL_SLEW

# Yosys keeps a real specify delay only as a six-decimal string, with a warning, so the delays are whole
# femtoseconds and the time unit is one femtosecond
TIMESCALE = "`timescale 1fs/1fs"
SLEW = f"{TYPICAL_SLEW * 1e12:.7g}"
SUPPLY_ORDER = ("KAPWR", "LOWLVPWR", "VPWRIN", "VPWR", "VGND", "VPB", "VNB")
ARROWS = {"positive_unate": "+=>", "negative_unate": "-=>", "non_unate": "=>"}
DELAYS = ("cell_rise", "cell_fall")
RULE = ("// Each specify delay is one entry of its timing arc's cell_rise or cell_fall table, in whole femtoseconds",
        "// (rounded half to even). The entry is the index_1 point nearest the typical input slew and the index_2",
        "// point nearest the arc's typical load, the lower point on a tie. Indices count from 1, as in the",
        "// library's templates. The typical slew is the input edge of the characterisation report's drive fit, and",
        "// an arc's typical load is the calibration load of its related pin, stated on each path.")
SLEW_LINE = f"// typical input slew: {SLEW} ps"


@dataclass
class Table:
    index_1: list
    index_2: list
    values: list


@dataclass
class Arc:
    pin: str
    output: str
    sense: str
    when: str
    tables: dict


@dataclass
class View:
    """What the Verilog view takes from one Liberty cell group."""
    name: str
    inputs: list
    outputs: list
    functions: dict
    supplies: list
    arcs: list


@dataclass
class Units:
    femtoseconds: Decimal
    picoseconds: Decimal
    femtofarads: Decimal


@dataclass
class Entry:
    row: int
    column: int
    slew: Decimal
    load: Decimal
    delay: int


# reading the written library

def quoted(value):
    return str(text_value(value)).strip().strip('"')


def printed(value, what):
    """The numbers of one Liberty attribute exactly as printed."""
    if value is None:
        raise UpwaveError(f"{what} is missing")
    found = []
    for piece in value if isinstance(value, list) else [value]:
        for part in quoted(piece).split(","):
            try:
                number = Decimal(part.strip())
            except InvalidOperation:
                raise UpwaveError(f"{what}: {part.strip()!r} is not a number") from None
            if not number.is_finite():
                raise UpwaveError(f"{what}: {part.strip()!r} is not a number")
            found.append(number)
    return found


def table(group, what):
    index_1 = printed(group.get("index_1"), f"{what} index_1")
    index_2 = printed(group.get("index_2"), f"{what} index_2")
    rows = group.get("values")
    if rows is None:
        raise UpwaveError(f"{what} has no values")
    values = [printed(row, f"{what} values") for row in (rows if isinstance(rows, list) else [rows])]
    for name, index in (("index_1", index_1), ("index_2", index_2)):
        if not index or any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise UpwaveError(f"{what} {name} does not rise strictly")
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise UpwaveError(f"{what}: values do not fit index_1 of {len(index_1)} and index_2 of {len(index_2)}")
    return Table(index_1, index_2, values)


def supply_ports(names, where):
    stray = [name for name in names if name not in SUPPLY_ORDER]
    if stray:
        raise UpwaveError(f"{where}: supply {', '.join(stray)} has no place in the kit's port order "
                          f"({', '.join(SUPPLY_ORDER)})")
    return sorted(names, key=SUPPLY_ORDER.index)


def cell_view(cell, where):
    inputs, outputs, functions, arcs = [], [], {}, []
    for pin in cell.group.get_groups("pin"):
        name = quoted(pin.args[0])
        direction = quoted(pin.get("direction"))
        if direction == "input":
            inputs.append(name)
        elif direction == "output":
            outputs.append(name)
            if pin.get("function") is None:
                raise UpwaveError(f"{where}: output {name} has no function")
            functions[name] = quoted(pin.get("function"))
        else:
            raise UpwaveError(f"{where}: pin {name} is {direction}, and only inputs and outputs are written")
        for timing in pin.get_groups("timing"):
            related = quoted(timing.get("related_pin"))
            what = f"{where} arc {related} to {name}"
            kind = quoted(timing.get("timing_type")) if timing.get("timing_type") is not None else "combinational"
            if kind != "combinational":
                raise UpwaveError(f"{what} is {kind}; only combinational arcs are written")
            sense = quoted(timing.get("timing_sense"))
            if sense not in ARROWS:
                raise UpwaveError(f"{what} has timing_sense {sense}")
            when = quoted(timing.get("when")) if timing.get("when") is not None else ""
            tables = {}
            for table_name in DELAYS:
                groups = timing.get_groups(table_name)
                if len(groups) != 1:
                    raise UpwaveError(f"{what} has {len(groups)} {table_name} groups, not one")
                tables[table_name] = table(groups[0], f"{what} {table_name}")
            arcs.append(Arc(related, name, sense, when, tables))
    stray = [arc.pin for arc in arcs if arc.pin not in inputs]
    if stray:
        raise UpwaveError(f"{where}: related pin {', '.join(stray)} is not an input")
    if not outputs:
        raise UpwaveError(f"{where} has no output")
    supplies = supply_ports([quoted(group.args[0]) for group in cell.group.get_groups("pg_pin")], where)
    return View(cell.name, inputs, outputs, functions, supplies, arcs)


def read(path):
    """(corner, units, views) of a written Liberty file."""
    library = read_library(path)
    femtoseconds = Decimal(round(library.seconds * 1e15))
    units = Units(femtoseconds, femtoseconds / 1000, Decimal(repr(round(library.farads * 1e15, 9))))
    return library.corner, units, [cell_view(cell, f"{library.path}: {cell.name}") for cell in library.cells.values()]


def typical_loads(folder):
    """{(cell, pin): farads}, each input's calibration load from the characterisation records in folder."""
    folder = Path(folder)
    loads = {}
    for path in sorted(folder.glob("*.json")):
        record = json.loads(path.read_text())
        if record.get("corner") != folder.name:
            raise UpwaveError(f"{path} is a record of {record.get('corner')}, not {folder.name}")
        for pin, data in record.get("pins", {}).items():
            if not isinstance(data.get("calibration_load"), (int, float)) or not data["calibration_load"] > 0:
                raise UpwaveError(f"{path}: pin {pin} has no calibration load")
            loads[(record["cell"], pin)] = float(data["calibration_load"])
    if not loads:
        raise UpwaveError(f"no characterisation record in {folder}")
    return loads


# Liberty and Verilog expressions

LIBERTY = {"tokens": re.compile(r"\s*([A-Za-z_]\w*|[01]|[!'&*|+^()])\s*"),
           "levels": (("or", ("|", "+")), ("and", ("&", "*", "")), ("xor", ("^",))),
           "not": ("!",), "postfix": ("'",), "constants": {"0": 0, "1": 1}}
VERILOG = {"tokens": re.compile(r"\s*(1'b[01]|[A-Za-z_]\w*|&&|\|\||[!~&|^()])\s*"),
           "levels": (("or", ("||",)), ("and", ("&&",)), ("or", ("|",)), ("xor", ("^",)), ("and", ("&",))),
           "not": ("!", "~"), "postfix": (), "constants": {"1'b0": 0, "1'b1": 1}}
SYMBOLS = {"or": "|", "xor": "^", "and": "&"}


class Expression:
    """A Boolean expression as nested tuples: (pin, name), (constant, 0 or 1), (not, x), and binary (and|or|xor, a, b)."""

    def __init__(self, text, grammar, where):
        self.grammar, self.where, self.text = grammar, where, text
        self.tokens, position = [], 0
        while position < len(text):
            match = grammar["tokens"].match(text, position)
            if not match:
                raise UpwaveError(f"{where}: cannot read {text[position:]!r} of {text!r}")
            self.tokens.append(match.group(1))
            position = match.end()
        self.position = 0
        self.tree = self.level(0)
        if self.position != len(self.tokens):
            raise UpwaveError(f"{where}: {' '.join(self.tokens[self.position:])!r} left over in {text!r}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def operand_follows(self):
        token = self.peek()
        return token is not None and (token == "(" or token in self.grammar["not"] or token in self.grammar["constants"]
                                      or re.fullmatch(r"[A-Za-z_]\w*", token) is not None)

    def level(self, depth):
        if depth == len(self.grammar["levels"]):
            return self.unary()
        kind, operators = self.grammar["levels"][depth]
        node = self.level(depth + 1)
        while True:
            if self.peek() in operators:
                self.position += 1
            elif not ("" in operators and self.operand_follows()):
                return node
            node = (kind, node, self.level(depth + 1))

    def unary(self):
        token = self.peek()
        self.position += 1
        if token in self.grammar["not"]:
            node = ("not", self.unary())
        elif token == "(":
            node = self.level(0)
            if self.peek() != ")":
                raise UpwaveError(f"{self.where}: unbalanced parentheses in {self.text!r}")
            self.position += 1
        elif token in self.grammar["constants"]:
            node = ("constant", self.grammar["constants"][token])
        elif token is not None and re.fullmatch(r"[A-Za-z_]\w*", token):
            node = ("pin", token)
        else:
            raise UpwaveError(f"{self.where}: {self.text!r} lacks an operand")
        while self.peek() in self.grammar["postfix"]:
            self.position += 1
            node = ("not", node)
        return node


def pins_of(node):
    if node[0] == "pin":
        return {node[1]}
    return set().union(*(pins_of(child) for child in node[1:] if isinstance(child, tuple)))


def evaluate(node, state):
    kind = node[0]
    if kind == "pin":
        return state[node[1]]
    if kind == "constant":
        return node[1]
    if kind == "not":
        return 1 - evaluate(node[1], state)
    left, right = evaluate(node[1], state), evaluate(node[2], state)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def truth(node, inputs, where):
    stray = pins_of(node) - set(inputs)
    if stray:
        raise UpwaveError(f"{where}: {', '.join(sorted(stray))} is not an input of the cell")
    return [evaluate(node, state) for state in vectors(inputs)]


def verilog_text(node, negation):
    kind = node[0]
    if kind == "pin":
        return node[1]
    if kind == "constant":
        return f"1'b{node[1]}"
    if kind == "not":
        inner = verilog_text(node[1], negation)
        return negation + (inner if node[1][0] in ("pin", "constant", "not") else f"({inner})")
    parts = []
    for child in node[1:]:
        text = verilog_text(child, negation)
        parts.append(f"({text})" if child[0] in SYMBOLS and child[0] != kind else text)
    return f" {SYMBOLS[kind]} ".join(parts)


# the entry rule

def nearest(points, target):
    """Position of the point nearest target; the lower point on a tie."""
    best = 0
    for position, point in enumerate(points):
        if abs(point - target) < abs(points[best] - target):
            best = position
    return best


def plain(number):
    return format(number.normalize(), "f")


def stated_load(farads):
    return f"{farads * 1e15:.7g}"


def entry(delays, slew, load, units, what):
    """The entry that the rule picks from one delay table, for a typical slew in ps and load in fF."""
    slews = [value * units.picoseconds for value in delays.index_1]
    loads = [value * units.femtofarads for value in delays.index_2]
    row, column = nearest(slews, slew), nearest(loads, load)
    delay = (delays.values[row][column] * units.femtoseconds).quantize(Decimal(1), rounding=ROUND_HALF_EVEN)
    if delay <= 0:
        raise UpwaveError(f"{what} [{row + 1}][{column + 1}] is {plain(delays.values[row][column])}, not a positive delay")
    return Entry(row + 1, column + 1, slews[row], loads[column], int(delay))


def comment(load, picks):
    rise, fall = picks["cell_rise"], picks["cell_fall"]
    same = (rise.row, rise.column, rise.slew, rise.load) == (fall.row, fall.column, fall.slew, fall.load)
    parts = [("cell_rise and cell_fall", rise)] if same else [("cell_rise", rise), ("cell_fall", fall)]
    return f"// typical load {load} fF; " + "; ".join(
        f"{name} [{pick.row}][{pick.column}]: {plain(pick.slew)} ps, {plain(pick.load)} fF" for name, pick in parts)


# the writer

def module(view, units, loads, where):
    where = f"{where}: {view.name}"
    if not view.arcs:
        raise UpwaveError(f"{where} has no timing arc")
    lines = ["`celldefine", f"module {view.name} ({', '.join(view.outputs + view.inputs)}"]
    if view.supplies:
        lines += ["`ifdef USE_POWER_PINS", f"    , {', '.join(view.supplies)}", "`endif"]
    lines.append(");")
    lines += [f"    output {pin};" for pin in view.outputs] + [f"    input {pin};" for pin in view.inputs]
    if view.supplies:
        lines += ["`ifdef USE_POWER_PINS", *[f"    input {pin};" for pin in view.supplies], "`endif"]
    lines.append("")
    for output in view.outputs:
        function = Expression(view.functions[output], LIBERTY, f"{where} function of {output}")
        truth(function.tree, view.inputs, f"{where} function of {output}")
        lines.append(f"    assign {output} = {verilog_text(function.tree, '~')};")

    lines += ["", "    specify"]
    for arc in view.arcs:
        what = f"{where} arc {arc.pin} to {arc.output}"
        if (view.name, arc.pin) not in loads:
            raise UpwaveError(f"{what}: no calibration load for {arc.pin}; its characterisation record is missing")
        load = stated_load(loads[(view.name, arc.pin)])
        picks = {name: entry(arc.tables[name], Decimal(SLEW), Decimal(load), units, f"{what} {name}") for name in DELAYS}
        condition = ""
        if arc.when:
            when = Expression(arc.when, LIBERTY, f"{what} when")
            truth(when.tree, view.inputs, f"{what} when")
            condition = f"if ({verilog_text(when.tree, '!')}) "
        lines.append(f"        {comment(load, picks)}")
        lines.append(f"        {condition}({arc.pin} {ARROWS[arc.sense]} {arc.output}) = "
                     f"({picks['cell_rise'].delay}, {picks['cell_fall'].delay});")
    lines += ["    endspecify", "endmodule", "`endcelldefine"]
    return lines


def text(library_path, loads):
    """The Verilog view of a written Liberty file; loads are {(cell, pin): farads}."""
    library_path = Path(library_path)
    corner, units, views = read(library_path)
    lines = [f"// {library_path.stem}: functions and delays of the written Liberty at {corner}, generated by upwave verilog",
             *RULE, SLEW_LINE, "", TIMESCALE]
    for view in views:
        lines += ["", *module(view, units, loads, library_path.name)]
    return "\n".join(lines) + "\n"


# the proof

@dataclass
class Route:
    """One specify path as written."""
    line: int
    text: str
    pin: str
    output: str
    arrow: str
    condition: str
    rise: int
    fall: int
    comment: str


@dataclass
class Module:
    name: str
    line: int
    signals: list
    supplies: list
    outputs: list
    inputs: list
    supply_inputs: list
    assigns: dict
    routes: list
    specify: bool = False


NAMES = r"[A-Za-z_]\w*(?:, [A-Za-z_]\w*)*"
MODULE_LINE = re.compile(rf"module ([A-Za-z_]\w*) \(({NAMES})$")
ROUTE_LINE = re.compile(r"(?:if \((?P<condition>.+)\) )?\((?P<pin>[A-Za-z_]\w*) (?P<arrow>\+=>|-=>|=>) "
                        r"(?P<output>[A-Za-z_]\w*)\) = \((?P<rise>\d+), (?P<fall>\d+)\);")
COMMENT_LINE = re.compile(r"// typical load (?P<load>\S+) fF; (?P<entries>.+)")
ENTRY_PART = re.compile(r"(?P<tables>cell_rise and cell_fall|cell_rise|cell_fall) \[(?P<row>\d+)\]\[(?P<column>\d+)\]: "
                        r"(?P<slew>\S+) ps, (?P<load>\S+) fF")


def parse_view(path):
    """(header comment lines, timescale lines, {name: Module}) of a written Verilog view; any other line fails."""
    path = Path(path)
    if not path.is_file():
        raise UpwaveError(f"Verilog view {path} is missing")
    header, timescales, modules = [], [], {}
    state, current, pending = "top", None, None
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        where = f"{path}:{number}"

        def unparsed():
            return UpwaveError(f"{where}: cannot read {raw.strip()!r}" + (f" in module {current.name}" if current else ""))

        if state == "top":
            if not line:
                continue
            if line.startswith("//") and not modules:
                header.append(line)
            elif line.startswith("`timescale"):
                timescales.append(line)
            elif line == "`celldefine":
                state = "module"
            else:
                raise unparsed()
        elif state == "module":
            match = MODULE_LINE.fullmatch(line)
            if not match:
                raise unparsed()
            if match.group(1) in modules:
                raise UpwaveError(f"{where}: module {match.group(1)} is written twice")
            current = Module(match.group(1), number, match.group(2).split(", "), [], [], [], [], {}, [])
            state = "ports"
        elif state == "ports" and line == "`ifdef USE_POWER_PINS":
            state = "port supplies"
        elif state == "port supplies" and re.fullmatch(rf", ({NAMES})", line):
            current.supplies = line[2:].split(", ")
            state = "port supplies end"
        elif state == "port supplies end" and line == "`endif":
            state = "ports end"
        elif state in ("ports", "ports end") and line == ");":
            state = "body"
        elif state == "body":
            match = re.fullmatch(r"(input|output) ([A-Za-z_]\w*);", line)
            assign = re.fullmatch(r"assign ([A-Za-z_]\w*) = (.+);", line)
            if not line:
                continue
            if match:
                (current.inputs if match.group(1) == "input" else current.outputs).append(match.group(2))
            elif line == "`ifdef USE_POWER_PINS":
                state = "body supplies"
            elif assign:
                if assign.group(1) in current.assigns:
                    raise UpwaveError(f"{where}: {current.name} assigns {assign.group(1)} twice")
                current.assigns[assign.group(1)] = (number, assign.group(2))
            elif line == "specify" and not current.specify:
                current.specify = True
                state = "specify"
            else:
                raise unparsed()
        elif state == "body supplies":
            match = re.fullmatch(r"input ([A-Za-z_]\w*);", line)
            if match:
                current.supply_inputs.append(match.group(1))
            elif line == "`endif":
                state = "body"
            else:
                raise unparsed()
        elif state == "specify":
            match = ROUTE_LINE.fullmatch(line)
            if not line:
                continue
            if line.startswith("//"):
                if pending is not None:
                    raise UpwaveError(f"{where}: two comments before one path in {current.name}")
                pending = line
            elif match:
                current.routes.append(Route(number, line, match["pin"], match["output"], match["arrow"],
                                            match["condition"] or "", int(match["rise"]), int(match["fall"]), pending))
                pending = None
            elif line == "endspecify":
                if pending is not None:
                    raise UpwaveError(f"{where}: a comment in {current.name} names no path")
                state = "end"
            else:
                raise unparsed()
        elif state == "end" and line == "endmodule":
            state = "endcell"
        elif state == "endcell" and line == "`endcelldefine":
            modules[current.name] = current
            state, current = "top", None
        else:
            raise unparsed()
    if state != "top":
        raise UpwaveError(f"{path} ends inside module {current.name}" if current else f"{path} ends inside a cell definition")
    return header, timescales, modules


def prove(liberty_path, verilog_path, loads=None):
    """(modules, paths) of a Verilog view whose every delay is the Liberty entry that the stated rule picks; with loads
    ({(cell, pin): farads}), each stated typical load is also the record's. Anything else raises."""
    corner, units, views = read(liberty_path)
    header, timescales, modules = parse_view(verilog_path)
    if timescales != [TIMESCALE]:
        raise UpwaveError(f"{verilog_path}: the time unit must be stated once as {TIMESCALE}, not {timescales or 'never'}")
    missing = [line for line in (*RULE, SLEW_LINE) if line not in header]
    if missing:
        raise UpwaveError(f"{verilog_path}: the header does not state the entry rule ({missing[0]!r} is missing)")
    names = [view.name for view in views]
    stray = [name for name in modules if name not in names]
    if stray:
        raise UpwaveError(f"{verilog_path}: module {', '.join(stray)} is no cell of {liberty_path}")
    paths = 0
    for view in views:
        if view.name not in modules:
            raise UpwaveError(f"{verilog_path}: no module {view.name}")
        paths += prove_module(view, modules[view.name], units, loads, verilog_path)
    return len(views), paths


def prove_module(view, module, units, loads, verilog_path):
    where = f"{verilog_path}: {view.name}"

    # ports and function
    for what, found, expected in (("ports", module.signals, view.outputs + view.inputs),
                                  ("outputs", module.outputs, view.outputs), ("inputs", module.inputs, view.inputs),
                                  ("supply ports", module.supplies, view.supplies),
                                  ("supply inputs", module.supply_inputs, view.supplies)):
        if found != expected:
            raise UpwaveError(f"{where}: {what} {', '.join(found) or 'none'}, where the Liberty gives "
                              f"{', '.join(expected) or 'none'}")
    if sorted(module.assigns) != sorted(view.outputs):
        raise UpwaveError(f"{where}: assigns {', '.join(module.assigns) or 'nothing'}, where the outputs are "
                          f"{', '.join(view.outputs)}")
    for output, (line, expression) in module.assigns.items():
        what = f"{verilog_path}:{line}: {view.name} assign {output}"
        written = truth(Expression(expression, VERILOG, what).tree, view.inputs, what)
        function = f"{where} function of {output}"
        expected = truth(Expression(view.functions[output], LIBERTY, function).tree, view.inputs, function)
        if written != expected:
            raise UpwaveError(f"{what} gives {written} over {', '.join(view.inputs)}, where the function "
                              f"{view.functions[output]} gives {expected}")

    # one path an arc
    if not module.routes:
        raise UpwaveError(f"{where}: the specify block is empty")
    unmatched = list(view.arcs)
    for route in module.routes:
        what = f"{verilog_path}:{route.line}: {view.name} path {route.text!r}"
        candidates = [arc for arc in view.arcs if (arc.pin, arc.output) == (route.pin, route.output)]
        if not candidates:
            raise UpwaveError(f"{what} has no timing arc in the Liberty")
        chosen = [arc for arc in candidates if same_condition(arc, route, view.inputs, what)]
        if not chosen:
            raise UpwaveError(f"{what}: its condition ({route.condition or 'none'}) is not the when of the arc "
                              f"({' or '.join(arc.when or 'none' for arc in candidates)})")
        arc = chosen[0]
        if arc not in unmatched:
            raise UpwaveError(f"{what} is a second path of one arc")
        unmatched.remove(arc)
        if route.arrow != ARROWS[arc.sense]:
            raise UpwaveError(f"{what}: {route.arrow}, where the arc is {arc.sense} ({ARROWS[arc.sense]})")
        prove_delays(view, arc, route, units, loads, what)
    if unmatched:
        arc = unmatched[0]
        raise UpwaveError(f"{where}: the arc {arc.pin} to {arc.output}" + (f" when {arc.when}" if arc.when else "")
                          + " has no specify path")
    return len(module.routes)


def same_condition(arc, route, inputs, what):
    if not arc.when or not route.condition:
        return not arc.when and not route.condition
    written = truth(Expression(route.condition, VERILOG, f"{what} condition").tree, inputs, f"{what} condition")
    return written == truth(Expression(arc.when, LIBERTY, f"{what} when").tree, inputs, f"{what} when")


def prove_delays(view, arc, route, units, loads, what):
    match = COMMENT_LINE.fullmatch(route.comment or "")
    if not match:
        raise UpwaveError(f"{what} has no comment naming its entry" + (f" ({route.comment!r})" if route.comment else ""))
    stated = {}
    for part in match["entries"].split("; "):
        found = ENTRY_PART.fullmatch(part)
        if not found:
            raise UpwaveError(f"{what}: cannot read the entry {part!r}")
        for name in found["tables"].split(" and "):
            if name in stated:
                raise UpwaveError(f"{what}: {name} is named twice")
            stated[name] = found
    if sorted(stated) != sorted(DELAYS):
        raise UpwaveError(f"{what}: the comment names {', '.join(stated)}, not cell_rise and cell_fall")
    load = number(match["load"], f"{what} typical load")
    if loads is not None:
        if (view.name, arc.pin) not in loads:
            raise UpwaveError(f"{what}: no calibration load for {arc.pin} in the characterisation records")
        expected = stated_load(loads[(view.name, arc.pin)])
        if load != Decimal(expected):
            raise UpwaveError(f"{what}: typical load {match['load']} fF, where the record's calibration load is {expected} fF")

    for name, delay in (("cell_rise", route.rise), ("cell_fall", route.fall)):
        part = stated[name]
        pick = entry(arc.tables[name], Decimal(SLEW), load, units, f"{what} {name}")
        if (int(part["row"]), int(part["column"])) != (pick.row, pick.column):
            raise UpwaveError(f"{what}: {name} is stated as [{part['row']}][{part['column']}], where the rule picks "
                              f"[{pick.row}][{pick.column}] ({plain(pick.slew)} ps, {plain(pick.load)} fF) for "
                              f"{SLEW} ps and {match['load']} fF")
        if (number(part["slew"], f"{what} {name} slew"), number(part["load"], f"{what} {name} load")) != (pick.slew, pick.load):
            raise UpwaveError(f"{what}: {name} [{pick.row}][{pick.column}] is stated at {part['slew']} ps, {part['load']} fF, "
                              f"where the table's index gives {plain(pick.slew)} ps, {plain(pick.load)} fF")
        if delay != pick.delay:
            value = arc.tables[name].values[pick.row - 1][pick.column - 1]
            raise UpwaveError(f"{what}: the {name.split('_')[1]} delay {delay} fs is not {name} [{pick.row}][{pick.column}], "
                              f"{plain(value)} in the library's time unit, {pick.delay} fs")


def number(text, what):
    try:
        value = Decimal(text)
    except InvalidOperation:
        raise UpwaveError(f"{what}: {text!r} is not a number") from None
    if not value.is_finite():
        raise UpwaveError(f"{what}: {text!r} is not a number")
    return value
