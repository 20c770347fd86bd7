import bisect
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from . import UpwaveError
from .header import CAP_UNITS, TIME_UNITS, text_value

SENSES = ("positive_unate", "negative_unate", "non_unate")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
AXES = {"input_net_transition": "slew", "total_output_net_capacitance": "load"}
PS = 1e-12
SDF_HEADER = ("SDFVERSION", "DESIGN", "DATE", "VENDOR", "PROGRAM", "VERSION", "VOLTAGE", "PROCESS", "TEMPERATURE")
SDF_SCALES = {"us": 1e-6, "ns": 1e-9, "ps": 1e-12}


@dataclass(frozen=True)
class Table:
    index_1: tuple
    index_2: tuple
    values: tuple


@dataclass(frozen=True)
class Arc:
    related_pin: str
    pin: str
    sense: str
    when: str
    cell_rise: Table
    cell_fall: Table
    rise_transition: Table
    fall_transition: Table


@dataclass
class LibraryCell:
    name: str
    capacitance: dict = field(default_factory=dict)
    arcs: list = field(default_factory=list)


# liberty reading

def group_end(text, start, what):
    """Index just past the brace that closes the group opened at text[start]."""
    depth = 0
    position = start
    while position < len(text):
        character = text[position]
        if character == '"':
            closing = text.find('"', position + 1)
            position = len(text) if closing < 0 else closing
        elif text.startswith("/*", position):
            closing = text.find("*/", position + 2)
            position = len(text) if closing < 0 else closing + 1
        elif character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth == 0:
                return position + 1
        position += 1
    raise UpwaveError(f"{what}: group is not closed")


def name(value):
    return str(text_value(value)).strip('"')


def numbers(value, what):
    pieces = value if isinstance(value, list) else [value]
    try:
        found = [float(part) for piece in pieces for part in name(piece).split(",")]
    except ValueError:
        raise UpwaveError(f"{what}: not a list of numbers: {value}") from None
    if not all(math.isfinite(number) for number in found):
        raise UpwaveError(f"{what}: not finite: {value}")
    return found


def number(value, what):
    try:
        found = float(name(value))
    except ValueError:
        raise UpwaveError(f"{what}: not a number: {value}") from None
    if not math.isfinite(found):
        raise UpwaveError(f"{what}: not finite: {value}")
    return found


def index(values, scale, what):
    if any(b <= a for a, b in zip(values, values[1:])):
        raise UpwaveError(f"{what}: index does not strictly rise: {values}")
    return tuple(value * scale for value in values)


def read_table(group, templates, seconds, farads, what):
    template_name = name(group.args[0]) if group.args else "scalar"
    if template_name == "scalar":
        raise UpwaveError(f"{what}: a scalar table, not one over slew and load")
    template = templates.get(template_name)
    if template is None:
        raise UpwaveError(f"{what}: template {template_name} is not defined")
    variables = [AXES.get(name(template.get(key)) if template.get(key) is not None else None)
                 for key in ("variable_1", "variable_2")]
    if sorted(variables, key=str) != ["load", "slew"]:
        raise UpwaveError(f"{what}: template {template_name} is not a table over slew and load")

    axes = []
    for key, variable in zip(("index_1", "index_2"), variables):
        source = group.get(key) if group.get(key) is not None else template.get(key)
        if source is None:
            raise UpwaveError(f"{what}: no {key}")
        axes.append(index(numbers(source, f"{what} {key}"), seconds if variable == "slew" else farads, f"{what} {key}"))
    if group.get("values") is None:
        raise UpwaveError(f"{what}: no values")
    rows = [numbers(row, f"{what} values") for row in group.get("values")]
    if len(rows) != len(axes[0]) or any(len(row) != len(axes[1]) for row in rows):
        raise UpwaveError(f"{what}: values of {len(rows)} rows of {sorted({len(row) for row in rows})} "
                          f"do not fit indices of {len(axes[0])} by {len(axes[1])}")

    if variables[0] == "load":
        axes.reverse()
        rows = [list(column) for column in zip(*rows)]
    return Table(axes[0], axes[1], tuple(tuple(value * seconds for value in row) for row in rows))


def cut(text, cells, what):
    """The library header and the wanted cell groups, closed as a library."""
    matches = list(re.finditer(r'^[ \t]*cell\s*\(\s*"?([^"\s()]+)"?\s*\)\s*\{', text, re.M))
    if not matches:
        raise UpwaveError(f"{what}: no cell group")
    starts = {}
    for match in matches:
        starts.setdefault(match.group(1), []).append(match)
    pieces = [text[:matches[0].start()]]
    for cell in cells:
        found = starts.get(cell, [])
        if len(found) != 1:
            raise UpwaveError(f"{what}: cell {cell} is {'not in it' if not found else 'there more than once'}")
        pieces.append(text[found[0].start():group_end(text, found[0].end() - 1, f"{what} cell {cell}")])
    return "\n".join(pieces) + "\n}\n"


def read_cell(group, templates, seconds, farads, what):
    cell = LibraryCell(name(group.args[0]))
    for pin in group.get_groups("pin"):
        pin_name = name(pin.args[0])
        rise, fall, both = (pin.get(key) for key in ("rise_capacitance", "fall_capacitance", "capacitance"))
        if rise is not None or fall is not None:
            if rise is None or fall is None:
                raise UpwaveError(f"{what}: pin {pin_name} has only one of rise_capacitance and fall_capacitance")
            cell.capacitance[pin_name] = {"rise": number(rise, f"{what} {pin_name} rise_capacitance") * farads,
                                          "fall": number(fall, f"{what} {pin_name} fall_capacitance") * farads}
        elif both is not None:
            value = number(both, f"{what} {pin_name} capacitance") * farads
            cell.capacitance[pin_name] = {"rise": value, "fall": value}
        elif name(pin.get("direction")) == "input":
            raise UpwaveError(f"{what}: input {pin_name} has no capacitance")

        for timing in pin.get_groups("timing"):
            if name(timing.get("timing_type") or "combinational") != "combinational":
                continue
            if timing.get("related_pin") is None:
                raise UpwaveError(f"{what}: a timing group of pin {pin_name} has no related_pin")
            for related in name(timing.get("related_pin")).split():
                arc_name = f"{what} {related}->{pin_name}"
                sense = name(timing.get("timing_sense")) if timing.get("timing_sense") is not None else ""
                if sense not in SENSES:
                    raise UpwaveError(f"{arc_name}: timing_sense '{sense}' is not one of {', '.join(SENSES)}")
                tables = {}
                for table_name in TABLES:
                    groups = timing.get_groups(table_name)
                    if len(groups) != 1:
                        raise UpwaveError(f"{arc_name}: {len(groups)} {table_name} tables, not one")
                    tables[table_name] = read_table(groups[0], templates, seconds, farads, f"{arc_name} {table_name}")
                when = name(timing.get("when")) if timing.get("when") is not None else ""
                cell.arcs.append(Arc(related, pin_name, sense, when, **tables))
    return cell


def read_liberty(path, cells):
    path = Path(path)
    cells = list(dict.fromkeys(cells))
    what = f"{path} ({', '.join(cells)})"
    if not cells:
        raise UpwaveError(f"{path}: no cell asked for")
    if not path.is_file():
        raise UpwaveError(f"{what}: Liberty file is missing")
    try:
        library = parse_liberty(cut(path.read_text(errors="replace"), cells, what))
    except UpwaveError:
        raise
    except Exception as error:
        raise UpwaveError(f"{what}: liberty-parser could not read it: {error}") from None

    # units
    time_unit = name(library.get("time_unit")) if library.get("time_unit") is not None else None
    if time_unit not in TIME_UNITS:
        raise UpwaveError(f"{what}: unknown time_unit {time_unit}")
    load_unit = library.get("capacitive_load_unit")
    try:
        farads = float(load_unit[0]) * CAP_UNITS[name(load_unit[1]).lower()]
    except (TypeError, ValueError, KeyError, IndexError):
        raise UpwaveError(f"{what}: unknown capacitive_load_unit {load_unit}") from None
    seconds = TIME_UNITS[time_unit]

    templates = {name(group.args[0]): group for group in library.get_groups("lu_table_template")}
    read_cells = {}
    for group in library.get_groups("cell"):
        cell = read_cell(group, templates, seconds, farads, f"{path} cell {name(group.args[0])}")
        read_cells[cell.name] = cell
    return read_cells


# lookup

def interval(index, value):
    if len(index) == 1:
        return 0, 0, 0.0
    low = min(max(bisect.bisect_right(index, value) - 1, 0), len(index) - 2)
    return low, low + 1, (value - index[low]) / (index[low + 1] - index[low])


def lookup(table, slew, load):
    if not (math.isfinite(slew) and math.isfinite(load)):
        raise UpwaveError(f"table lookup at slew {slew}, load {load}")
    i, i_next, u = interval(table.index_1, slew)
    j, j_next, v = interval(table.index_2, load)
    values = table.values
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i_next][j]
            + (1 - u) * v * values[i][j_next] + u * v * values[i_next][j_next])


# when conditions

class Condition:
    def __init__(self, text, levels):
        self.text = text
        self.levels = levels
        self.tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_\[\]]*|[01]|\S", text)
        self.position = 0

    def fail(self, reason):
        raise UpwaveError(f"when '{self.text}': {reason}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def any(self):
        value = self.all()
        while self.peek() in ("|", "+"):
            self.take()
            value |= self.all()
        return value

    def all(self):
        value = self.exclusive()
        while True:
            token = self.peek()
            if token in ("&", "*"):
                self.take()
            elif token is None or token in ("|", "+", ")", "^", "'"):
                return value
            value &= self.exclusive()

    def exclusive(self):
        value = self.inverted()
        while self.peek() == "^":
            self.take()
            value ^= self.inverted()
        return value

    def inverted(self):
        if self.peek() == "!":
            self.take()
            return 1 - self.inverted()
        value = self.operand()
        while self.peek() == "'":
            self.take()
            value = 1 - value
        return value

    def operand(self):
        token = self.take()
        if token == "(":
            value = self.any()
            if self.take() != ")":
                self.fail("unbalanced parentheses")
            return value
        if token in ("0", "1"):
            return int(token)
        if token is None or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_\[\]]*", token):
            self.fail(f"expected a pin, found {token or 'the end'}")
        if token not in self.levels:
            self.fail(f"pin {token} has no level")
        if self.levels[token] not in (0, 1):
            self.fail(f"pin {token} is at {self.levels[token]}, not 0 or 1")
        return int(self.levels[token])


def condition(when, levels):
    parser = Condition(when, levels)
    value = parser.any()
    if parser.peek() is not None:
        parser.fail(f"unexpected {parser.peek()}")
    return bool(value)


def arc(cell, related_pin, pin, levels):
    candidates = [entry for entry in cell.arcs if entry.related_pin == related_pin and entry.pin == pin]
    if not candidates:
        raise UpwaveError(f"{cell.name} has no arc from {related_pin} to {pin}")
    matched = [entry for entry in candidates if not entry.when or condition(entry.when, levels)]
    if len(matched) != 1:
        state = " ".join(f"{key}={value}" for key, value in sorted(levels.items())) or "no levels"
        whens = ", ".join(f"'{entry.when}'" if entry.when else "none" for entry in candidates)
        raise UpwaveError(f"{cell.name}: {len(matched)} arcs from {related_pin} to {pin} hold at {state} "
                          f"(when: {whens})")
    return matched[0]


def through(arc, edge, slew, load):
    """Delay, output slew and output edge of arc for an input edge."""
    if edge not in ("rise", "fall"):
        raise UpwaveError(f"input edge {edge} is not rise or fall")
    if arc.sense == "non_unate":
        raise UpwaveError(f"arc {arc.related_pin}->{arc.pin} is non_unate, so its output edge is unknown")
    out_edge = edge if arc.sense == "positive_unate" else {"rise": "fall", "fall": "rise"}[edge]
    return (lookup(getattr(arc, f"cell_{out_edge}"), slew, load),
            lookup(getattr(arc, f"{out_edge}_transition"), slew, load), out_edge)


# sdf writing

def plain(text, what):
    if not isinstance(text, str) or not re.fullmatch(r'[^\s()"]+', text):
        raise UpwaveError(f"{what}: '{text}' is not a plain SDF name")
    return text


def delay(value, what):
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise UpwaveError(f"{what}: delay {value} is not a finite value of zero or more")
    return f"({value / PS + 0.0:.4f})"


def write(design, iopaths, interconnects):
    plain(design, "design")
    if not iopaths and not interconnects:
        raise UpwaveError(f"SDF of {design}: nothing to write")
    lines = ["(DELAYFILE", '  (SDFVERSION "3.0")', f'  (DESIGN "{design}")', '  (VENDOR "upwave")',
             '  (PROGRAM "upwave")', "  (DIVIDER /)", "  (TIMESCALE 1ps)"]

    # nets
    if interconnects:
        lines += ["  (CELL", f'    (CELLTYPE "{design}")', "    (INSTANCE)", "    (DELAY", "      (ABSOLUTE"]
        seen = set()
        for source, target, rise, fall in interconnects:
            what = f"INTERCONNECT {source} {target}"
            if (source, target) in seen:
                raise UpwaveError(f"{what} is given twice")
            seen.add((source, target))
            lines.append(f"        (INTERCONNECT {plain(source, what)} {plain(target, what)} "
                         f"{delay(rise, what + ' rise')} {delay(fall, what + ' fall')})")
        lines += ["      )", "    )", "  )"]

    # cells
    by_instance = {}
    for instance, cell, in_pin, out_pin, rise, fall in iopaths:
        what = f"instance {instance} IOPATH {in_pin} {out_pin}"
        entry = by_instance.setdefault(plain(instance, what), {"cell": plain(cell, what), "paths": {}})
        if entry["cell"] != cell:
            raise UpwaveError(f"instance {instance} is given as {entry['cell']} and as {cell}")
        if (in_pin, out_pin) in entry["paths"]:
            raise UpwaveError(f"{what} is given twice")
        entry["paths"][(plain(in_pin, what), plain(out_pin, what))] = (delay(rise, what + " rise"),
                                                                         delay(fall, what + " fall"))
    for instance, entry in by_instance.items():
        lines += ["  (CELL", f'    (CELLTYPE "{entry["cell"]}")', f"    (INSTANCE {instance})", "    (DELAY",
                  "      (ABSOLUTE"]
        lines += [f"        (IOPATH {in_pin} {out_pin} {rise} {fall})"
                  for (in_pin, out_pin), (rise, fall) in entry["paths"].items()]
        lines += ["      )", "    )", "  )"]
    return "\n".join(lines + [")"]) + "\n"


# sdf reading

def nest(text):
    stack = [[]]
    for token in re.findall(r'\(|\)|"[^"]*"|[^\s()"]+|"', text):
        if token == "(":
            stack.append([])
        elif token == ")":
            if len(stack) == 1:
                raise UpwaveError("SDF: unbalanced parentheses, a ')' closes nothing")
            item = stack.pop()
            stack[-1].append(item)
        elif token == '"':
            raise UpwaveError("SDF: unclosed quote")
        else:
            stack[-1].append(token)
    if len(stack) != 1:
        raise UpwaveError(f"SDF: unbalanced parentheses, {len(stack) - 1} left open")
    return stack[0]


def keyword(item, what):
    if not isinstance(item, list) or not item or not isinstance(item[0], str):
        raise UpwaveError(f"SDF {what}: expected a keyword group, found {item}")
    return item[0].upper()


def triple(item, what):
    if not isinstance(item, list) or not item or not all(isinstance(part, str) for part in item):
        raise UpwaveError(f"SDF {what}: cannot read value {item}")
    parts = "".join(item).split(":")
    try:
        given = [float(part) if part else None for part in parts]
    except ValueError:
        raise UpwaveError(f"SDF {what}: cannot read value ({' '.join(item)})") from None
    if len(given) not in (1, 3) or any(value is not None and not math.isfinite(value) for value in given):
        raise UpwaveError(f"SDF {what}: cannot read value ({' '.join(item)})")
    typical = given[len(given) // 2]
    if typical is None:
        # a blank typical is taken from the other values only when they agree, to avoid choosing min or max
        others = {value for value in given if value is not None}
        if len(others) != 1:
            raise UpwaveError(f"SDF {what}: value ({' '.join(item)}) has no typical")
        typical = others.pop()
    return typical


def pair(items, scale, what):
    if len(items) not in (1, 2):
        raise UpwaveError(f"SDF {what}: {len(items)} values, not one or two")
    values = [triple(item, what) * scale for item in items]
    return values[0], values[-1]


def read_cell_entry(entry, scale, result):
    if len(entry) < 3 or keyword(entry[1], "CELL") != "CELLTYPE" or keyword(entry[2], "CELL") != "INSTANCE":
        raise UpwaveError(f"SDF: CELL must begin with CELLTYPE and INSTANCE: {entry[:3]}")
    if len(entry[1]) != 2 or not isinstance(entry[1][1], str) or len(entry[2]) > 2:
        raise UpwaveError(f"SDF: cannot read {entry[1]} {entry[2]}")
    celltype = entry[1][1].strip('"')
    instance = entry[2][1] if len(entry[2]) == 2 else ""
    if not isinstance(instance, str) or instance == "*":
        raise UpwaveError(f"SDF: cannot read INSTANCE {instance}")
    if instance:
        if result["cells"].setdefault(instance, celltype) != celltype:
            raise UpwaveError(f"SDF: instance {instance} is {result['cells'][instance]} and {celltype}")

    for timing in entry[3:]:
        if keyword(timing, f"CELL {instance}") != "DELAY":
            raise UpwaveError(f"SDF: CELL {instance or celltype}: {timing[0]} is not read")
        for block in timing[1:]:
            if keyword(block, "DELAY") != "ABSOLUTE":
                raise UpwaveError(f"SDF: CELL {instance or celltype}: DELAY {block[0]} is not read")
            for path in block[1:]:
                kind = keyword(path, "ABSOLUTE")
                if (kind, bool(instance)) not in (("IOPATH", True), ("INTERCONNECT", False)):
                    raise UpwaveError(f"SDF: {kind} in CELL {instance or celltype} is not read")
                names = path[1:3]
                if len(path) < 4 or not all(isinstance(item, str) for item in names):
                    raise UpwaveError(f"SDF: cannot read {kind} in CELL {instance or celltype}")
                what = f"{kind} {' '.join(names)}"
                if instance:
                    key, target = (instance, *names), result["iopaths"]
                else:
                    key, target = tuple(names), result["interconnects"]
                if key in target:
                    raise UpwaveError(f"SDF: {what} of {instance or celltype} is given twice")
                target[key] = pair(path[3:], scale, what)


def read(text):
    tree = nest(text)
    if len(tree) != 1 or keyword(tree[0], "file") != "DELAYFILE":
        raise UpwaveError("SDF: expected one DELAYFILE group")
    result = {"iopaths": {}, "interconnects": {}, "cells": {}}
    scale = None
    for entry in tree[0][1:]:
        kind = keyword(entry, "DELAYFILE")
        if kind in SDF_HEADER:
            continue
        if kind == "DIVIDER":
            if entry[1:] != ["/"]:
                raise UpwaveError(f"SDF: DIVIDER {' '.join(map(str, entry[1:]))} is not read, only /")
        elif kind == "TIMESCALE":
            text_scale = "".join(part for part in entry[1:] if isinstance(part, str))
            match = re.fullmatch(r"(1|10|100)(?:\.0*)?([a-z]+)", text_scale)
            if len(entry) not in (2, 3) or not match or match.group(2) not in SDF_SCALES:
                raise UpwaveError(f"SDF: TIMESCALE {text_scale} is not known")
            scale = int(match.group(1)) * SDF_SCALES[match.group(2)]
        elif kind == "CELL":
            if scale is None:
                raise UpwaveError("SDF: no TIMESCALE before the first CELL")
            read_cell_entry(entry, scale, result)
        else:
            raise UpwaveError(f"SDF: unknown keyword {entry[0]}")
    return result


def check(text, instances):
    """The SDF read, after it is held against the netlist's instances {instance: cell}."""
    sdf = read(text)
    timed = {key[0] for key in sdf["iopaths"]}
    problems = []
    for instance, cell in instances.items():
        if instance not in timed:
            problems.append(f"SDF has no IOPATH for instance {instance} (cell {cell})")
        if instance in sdf["cells"] and sdf["cells"][instance] != cell:
            problems.append(f"SDF gives instance {instance} CELLTYPE {sdf['cells'][instance]}, the netlist {cell}")
    for instance, celltype in sdf["cells"].items():
        if instance not in instances:
            problems.append(f"SDF instance {instance} (cell {celltype}) is not in the netlist")
    if problems:
        raise UpwaveError("\n".join(problems))
    return sdf
