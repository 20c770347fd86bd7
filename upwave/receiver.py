import json
import math
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from . import UpwaveError
from .capacitance import RING_BAND
from .edges import EDGES
from .header import CAP_UNITS, TIME_UNITS, text_value
from .reports import ff, ps, table
from .tables import bilinear, strictly_rising
from .timing import RECEIVER_SWINGS

BOUND_PCT = 5.0
BOUND_FF = 0.1
TABLE_OF = {swing: name for name, swing in RECEIVER_SWINGS.items()}


@dataclass
class Item:
    """One receiver table value against the pin charge measured at that slew and load."""
    cell: str
    corner: str
    pin: str
    edge: str
    swing: str
    slew: float
    load: float
    liberty: float
    measured: float
    error: float
    passed: bool
    on_grid: bool = True
    label: str = ""
    pin_slew: float = 0.0

    @property
    def share_of_bound(self):
        return abs(self.error) / allowed(self.measured)


@dataclass
class Cell:
    """What the check reads of one cell group: input pin capacitances and the timing groups' tables."""
    name: str
    inputs: dict
    timings: dict
    group: object = None


@dataclass
class Library:
    path: Path
    corner: str
    seconds: float
    farads: float
    cells: dict


def allowed(measured):
    return max(BOUND_PCT / 100 * abs(measured), BOUND_FF * 1e-15)


def judge(cell, corner, pin, edge, swing, slew, load, liberty, measured, on_grid=True, label="", pin_slew=0.0):
    error = liberty - measured
    return Item(cell, corner, pin, edge, swing, slew, load, liberty, measured, error,
                abs(error) <= allowed(measured), on_grid, label, pin_slew)


def worst_test_points(items):
    """{(cell, corner, pin, edge, swing): the stored point between the grid points farthest past its bound}; the first
    listed wins a tie."""
    found = {}
    for item in items:
        key = (item.cell, item.corner, item.pin, item.edge, item.swing)
        if not item.on_grid and (key not in found or item.share_of_bound > found[key].share_of_bound):
            found[key] = item
    return found


def fresh_report(items):
    """Summary by corner and the worst fresh point of each pin and edge."""
    corners = {}
    for item in items:
        points, total, missed, most = corners.get(item.corner, (set(), 0, 0, 0.0))
        points.add((item.cell, item.pin, item.edge, item.label))
        corners[item.corner] = (points, total + 1, missed + (not item.passed), max(most, item.share_of_bound))
    out = [f"Receiver capacitance at fresh points that refinement never simulated, held to {BOUND_PCT:g}% or "
           f"{BOUND_FF:g} fF, whichever is larger (the gate); each point is read in both tables of its edge:", "",
           table(["corner", "points", "table readings", "misses", "worst of bound"],
                 [[corner, len(points), total, missed, f"{most:.2f}"]
                  for corner, (points, total, missed, most) in sorted(corners.items())]),
           "", table(["cell", "corner", "pin", "edge", "point", "table", "slew ps", "pin slew ps", "load fF", "liberty fF",
                      "measured fF", "error", "of bound", "verdict"],
                     [[item.cell.split("__", 1)[-1], item.corner, item.pin, item.edge, item.label, TABLE_OF[item.swing],
                       ps(item.slew), ps(item.pin_slew), ff(item.load), ff(item.liberty), ff(item.measured),
                       percent(item.error, item.measured), f"{item.share_of_bound:.2f}", "pass" if item.passed else "miss"]
                      for item in worst(items).values()])]
    return "\n".join(out)


def worst(items):
    """{(cell, corner, pin, edge): the item farthest past its bound}; the first listed wins a tie."""
    found = {}
    for item in items:
        key = (item.cell, item.corner, item.pin, item.edge)
        if key not in found or item.share_of_bound > found[key].share_of_bound:
            found[key] = item
    return found


# reading the written library

def numbers(value, what):
    """Floats of one Liberty attribute as liberty-parser gives it: a number, a quoted list, or a list of them."""
    if value is None:
        raise UpwaveError(f"{what} is missing")
    found = []
    for piece in value if isinstance(value, list) else [value]:
        for part in str(text_value(piece)).strip().strip('"').split(","):
            try:
                found.append(float(part))
            except ValueError:
                raise UpwaveError(f"{what}: {part.strip()!r} is not a number") from None
    return found


def lookup_table(group, what, seconds, farads):
    """(index_1 in seconds, index_2 in farads, values in farads) of a table over input slew and output load."""
    index_1 = [value * seconds for value in numbers(group.get("index_1"), f"{what} index_1")]
    index_2 = [value * farads for value in numbers(group.get("index_2"), f"{what} index_2")]
    rows = group.get("values")
    if rows is None:
        raise UpwaveError(f"{what} has no values")
    values = [[value * farads for value in numbers(row, f"{what} values")] for row in (rows if isinstance(rows, list) else [rows])]
    strictly_rising(index_1, f"{what} index_1")
    strictly_rising(index_2, f"{what} index_2")
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise UpwaveError(f"{what}: values of {len(values)} rows of {sorted({len(row) for row in values})} do not fit "
                          f"index_1 of {len(index_1)} and index_2 of {len(index_2)}")
    return index_1, index_2, values


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise UpwaveError(f"library {path} is missing")
    try:
        library = parse_liberty(path.read_text(errors="replace"))
    except Exception as error:
        raise UpwaveError(f"liberty-parser could not read {path}: {error}") from None
    name = str(text_value(library.args[0])).strip('"')
    if "__" not in name:
        raise UpwaveError(f"{path}: library {name} does not end in __CORNER")
    time_unit = str(text_value(library.get("time_unit"))).strip('"')
    unit = library.get("capacitive_load_unit")
    if time_unit not in TIME_UNITS:
        raise UpwaveError(f"{path}: unknown time_unit {time_unit}")
    try:
        farads = float(unit[0]) * CAP_UNITS[str(text_value(unit[1])).strip('"').lower()]
    except (TypeError, IndexError, KeyError, ValueError):
        raise UpwaveError(f"{path}: unreadable capacitive_load_unit {unit}") from None

    cells = {}
    for group in library.get_groups("cell"):
        cell = Cell(str(text_value(group.args[0])).strip('"'), {}, {}, group)
        for pin in group.get_groups("pin"):
            pin_name = str(text_value(pin.args[0])).strip('"')
            if str(text_value(pin.get("direction"))).strip('"') == "input":
                cell.inputs[pin_name] = pin
            for timing in pin.get_groups("timing"):
                related = str(text_value(timing.get("related_pin"))).strip('"')
                if (pin_name, related) in cell.timings:
                    raise UpwaveError(f"{path}: {cell.name} pin {pin_name} has two timing groups related to {related}")
                cell.timings[(pin_name, related)] = timing
        cells[cell.name] = cell
    if not cells:
        raise UpwaveError(f"{path} has no cell")
    return Library(path, name.rsplit("__", 1)[1], TIME_UNITS[time_unit], farads, cells)


def pin_capacitance(library, cell, pin, name):
    where = f"{library.path}: {cell.name} pin {pin}"
    group = cell.inputs.get(pin)
    if group is None:
        raise UpwaveError(f"{where} is not an input pin of the library")
    values = numbers(group.get(name), f"{where} {name}")
    if len(values) != 1:
        raise UpwaveError(f"{where} {name} is not one number")
    return values[0] * library.farads


# against the records

def measurement(point, swing, what):
    """(slew, load, farads over the swing) of one stored point."""
    try:
        found = (float(point["slew"]), float(point["load"]), float(point["charge_cap"][swing]))
    except (KeyError, TypeError, ValueError):
        raise UpwaveError(f"{what} lacks its slew, load or {swing} charge") from None
    if not all(math.isfinite(value) and value > 0 for value in found):
        raise UpwaveError(f"{what} holds a slew, load or {swing} charge that is not a positive number: {found}")
    return found


def receiver_tables(library, cell, output, pin, edge):
    """{swing: (index_1, index_2, values)} of both receiver tables of one input edge, in seconds and farads."""
    where = f"{cell.name} at {library.corner} pin {pin}"
    timing = cell.timings.get((output, pin))
    if timing is None:
        raise UpwaveError(f"{library.path}: {cell.name} pin {output} has no timing group related to {pin}")
    found = {}
    for swing, name in TABLE_OF.items():
        groups = timing.get_groups(f"{name}_{edge}")
        if len(groups) != 1:
            raise UpwaveError(f"{library.path}: {where} has {len(groups)} {name}_{edge} groups, not one")
        found[swing] = lookup_table(groups[0], f"{library.path}: {where} {name}_{edge}", library.seconds, library.farads)
    return found


def compare(library, cell, record):
    """Items of every receiver table of one cell against the pin charge on and between its grid points."""
    items = []
    for arc in record["arcs"]:
        pin = arc["pin"]
        where = f"{cell.name} at {library.corner} pin {pin}"
        stored = arc.get("charge_points")
        if not stored:
            raise UpwaveError(f"{where}: the record holds no direct charge measurements; characterise it again")
        for edge in EDGES:
            points = stored.get(edge)
            if not points:
                raise UpwaveError(f"{where}: the record holds no direct charge measurements of the {edge} edge")
            for swing, (index_1, index_2, values) in receiver_tables(library, cell, arc["output"], pin, edge).items():
                for point in points:
                    slew, load, measured = measurement(point, swing, f"{where}: a stored {edge} measurement")
                    written = bilinear(index_1, index_2, values, slew, load)
                    items.append(judge(cell.name, library.corner, pin, edge, swing, slew, load, written, measured,
                                       point.get("on_grid", False)))
    return items


def ring_band(library, cell, record):
    """Rows of each pin's rise_capacitance and fall_capacitance against the 20-80% charge of the stage-driven
    points in the ring band, reported and not held to a bound."""
    rows = []
    for arc in record["arcs"]:
        pin = arc["pin"]
        reference = record.get("pins", {}).get(pin, {}).get("calibration_load")
        if reference is None:
            raise UpwaveError(f"{cell.name} at {library.corner} pin {pin}: the record has no reference load")
        for edge in EDGES:
            written = pin_capacitance(library, cell, pin, f"{edge}_capacitance")
            measured = []
            for point in arc.get("charge_points", {}).get(edge, []):
                slew, load, value = measurement(point, "20_80", f"{cell.name} at {library.corner} pin {pin}: a stored {edge} measurement")
                if point.get("driver") == "stage" and RING_BAND[0] <= slew <= RING_BAND[1] and load <= reference:
                    measured.append(value)
            if not measured:
                raise UpwaveError(f"{cell.name} at {library.corner} pin {pin}: no stored {edge} measurement in the ring band")
            far = max(measured, key=lambda value: abs(written - value))
            rows.append({"cell": cell.name, "corner": library.corner, "pin": pin, "edge": edge, "liberty": written,
                         "low": min(measured), "high": max(measured), "worst_pct": (written - far) / far * 100,
                         "points": len(measured), "reference": reference})
    return rows


def percent(part, whole):
    return f"{part / whole * 100:+.2f}%" if whole else "no measure"


def worst_table(items):
    counts = {}
    for item in items:
        key = (item.cell, item.corner, item.pin, item.edge)
        total, missed = counts.get(key, (0, 0))
        counts[key] = (total + 1, missed + (not item.passed))
    return table(["cell", "corner", "pin", "edge", "table", "slew ps", "load fF", "liberty fF", "measured fF",
                  "error fF", "error", "of bound", "points", "misses"],
                 [[item.cell.split("__", 1)[-1], item.corner, item.pin, item.edge, TABLE_OF[item.swing],
                   ps(item.slew), ff(item.load), ff(item.liberty), ff(item.measured),
                   f"{item.error * 1e15:+.4f}", percent(item.error, item.measured), f"{item.share_of_bound:.2f}",
                   *counts[key]]
                  for key, item in worst(items).items()])


def report(items, band):
    grid = [item for item in items if item.on_grid]
    between = [item for item in items if not item.on_grid]
    largest = max((abs(item.error) / item.measured for item in grid), default=math.nan)
    out = [f"Receiver capacitance on the grid points, a check of the writer: {len(grid)} points, the largest relative "
           f"difference {largest:.1e}, held to {BOUND_PCT:g}% or {BOUND_FF:g} fF, whichever is larger; the worst point "
           "of each pin and edge:", "", worst_table(grid) if grid else "no grid point", "",
           f"Receiver capacitance at refinement's own test points between the grid points, which the tables were "
           f"refined against, held to the same bound: {len(between)} points; the worst of each pin and edge:", "",
           worst_table(between) if between else "no test point"]
    out += ["", f"rise_capacitance and fall_capacitance against the 20-80% pin charge of stage-driven edges from "
                f"{RING_BAND[0] * 1e12:g} to {RING_BAND[1] * 1e12:g} ps into loads up to the arc's reference load "
                "(reported, not held):", ""]
    out.append(table(["cell", "corner", "pin", "edge", "liberty fF", "measured fF", "reference load fF", "points", "worst"],
                     [[row["cell"].split("__", 1)[-1], row["corner"], row["pin"], row["edge"], ff(row["liberty"]),
                       f"{ff(row['low'])} to {ff(row['high'])}", ff(row["reference"]), row["points"],
                       f"{row['worst_pct']:+.1f}%"] for row in band]))
    return "\n".join(out)


def check(build_folder, library_paths):
    """(items, report) of every written library against the records under build_folder/char; a miss raises."""
    items, text = compared(build_folder, library_paths)
    misses = [item for item in items if not item.passed]
    if misses:
        raise UpwaveError(f"{text}\n\n{miss_line(misses, items)}")
    return items, text


def miss_line(misses, items):
    return f"{len(misses)} of {len(items)} receiver capacitance points miss {BOUND_PCT:g}% or {BOUND_FF:g} fF"


def compared(build_folder, library_paths):
    """(items, report) of every written library against the records under build_folder/char."""
    paths = [Path(path) for path in library_paths]
    if not paths:
        raise UpwaveError("no library to check")
    items, band = [], []
    for path in paths:
        library = read_library(path)
        for name, cell in library.cells.items():
            record_path = Path(build_folder) / "char" / library.corner / f"{name}.json"
            if not record_path.is_file():
                raise UpwaveError(f"{path}: {name} has no characterisation record {record_path}")
            record = json.loads(record_path.read_text())
            if record.get("cell") != name or record.get("corner") != library.corner:
                raise UpwaveError(f"{record_path} is not the record of {name} at {library.corner}")
            items += compare(library, cell, record)
            band += ring_band(library, cell, record)
    if not items:
        raise UpwaveError(f"no receiver table was checked in {', '.join(str(path) for path in paths)}")
    return items, report(items, band)
