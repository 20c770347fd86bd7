import math
from dataclasses import dataclass

import numpy as np

from . import UpwaveError, receiver, timing
from .edges import EDGES, Calibration, check_index, edge_pass, resistors_at_loads
from .tables import Settle, bilinear, point_measures, point_result

# thirds and quarters of an interval; refinement only ever simulates its middles
INSIDE = (1 / 3, 2 / 3)
LAST = (2 / 3, 1 / 3)
QUARTERS = (0.25, 0.75)


@dataclass
class Point:
    """One pin-charge point that refinement never simulated: where it was placed and what was measured there."""
    label: str
    edge: str
    slew: float
    load: float
    driver: str = ""
    pin_slew: float = 0.0
    charge_cap: dict = None


def interval(index, value):
    """(interval, fraction) of value on a rising index; a value on an inner grid line takes the interval above it."""
    found = min(max(int(np.searchsorted(index, value, side="right")) - 1, 0), len(index) - 2)
    return found, (value - index[found]) / (index[found + 1] - index[found])


def other_quarter(fraction):
    """The quarter of the interval away from a point at fraction; a middle, where refinement puts its points, takes
    the lower quarter."""
    return QUARTERS[0] if fraction >= 0.5 - 1e-9 else QUARTERS[1]


def at(index, number, fraction):
    return index[number] + fraction * (index[number + 1] - index[number])


def place(index_1, index_2, worst):
    """[(label, slew, load)] of one pin and edge: inside the table off the grid in both axes, in the last interval
    of both, and, for each swing, at the other quarter of the interval where refinement's worst test point lies.

    worst is {swing: (slew, load)} of that point."""
    for name, index in (("index_1", index_1), ("index_2", index_2)):
        if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
            raise UpwaveError(f"receiver table {name} does not rise over two points or more: {list(index)}")
    middle_1, middle_2 = (len(index_1) - 2) // 2, (len(index_2) - 2) // 2
    points = [("inside", at(index_1, middle_1, INSIDE[0]), at(index_2, middle_2, INSIDE[1])),
              ("last", at(index_1, len(index_1) - 2, LAST[0]), at(index_2, len(index_2) - 2, LAST[1]))]
    for swing, (slew, load) in sorted(worst.items()):
        place_1, place_2 = interval(index_1, slew), interval(index_2, load)
        slew_at = at(index_1, place_1[0], other_quarter(place_1[1]))
        load_at = at(index_2, place_2[0], other_quarter(place_2[1]))
        if not any(math.isclose(slew_at, other[1]) and math.isclose(load_at, other[2]) for other in points):
            points.append((f"worst {swing}", slew_at, load_at))
    return points


def settling(context, pin, edges_out, side):
    """The arc's settling time from its probe; the deck is the one characterisation ran, so the cache returns it."""
    probe = timing.probe(context, pin, edges_out, [side])[0]
    out_slews = np.maximum(*[[point["out_slew"] for point in probe[edge]] for edge in EDGES])
    delays = np.maximum(*[[point["delay"] for point in probe[edge]] for edge in EDGES])
    return Settle(timing.PROBE_LOADS, out_slews, delays)


def measure(context, arc, reference, wanted):
    """{edge: [Point]} measured for {edge: [(label, slew, load)]} of one arc, each driven by a row calibrated at the
    arc's reference load as the grid's rows are, and a resistor row found again at its own load."""
    pin, vdd = arc["pin"], context.vdd
    edges_out = {edge: timing.output_edge(edge, arc["sense"]) for edge in EDGES}
    sides = arc["sides"]
    if sides["rise"] != sides["fall"]:
        settle = {edge: settling(context, pin, edges_out, sides[edge]) for edge in EDGES}
    else:
        settle = dict.fromkeys(EDGES, settling(context, pin, edges_out, sides["rise"]))

    # rows at the reference load
    rows = {}
    for key in {timing.side_key(sides[edge]) for edge in EDGES}:
        mine = [edge for edge in EDGES if timing.side_key(sides[edge]) == key]
        bench = context.bench.with_side(sides[mine[0]])
        calibration = Calibration(context.runner, bench, pin, reference, settle[mine[0]](reference), log=context.log)
        found = calibration.run({edge: [slew for _, slew, _ in wanted[edge]] for edge in mine}, strict=False,
                                waveforms=False)
        if calibration.misses:
            raise UpwaveError(f"{context.where} pin {pin}: fresh points' rows not reached: " + ", ".join(
                f"{miss['edge']} {miss['target'] * 1e12:.4g} ps reached {miss['reached'] * 1e12:.4g} ps"
                for miss in calibration.misses))
        for edge in mine:
            if len(found[edge]) != len(wanted[edge]):
                raise UpwaveError(f"{context.where} pin {pin}: {len(found[edge])} {edge} rows for {len(wanted[edge])} points")
            rows[edge] = found[edge]

    # each point at its own load
    results = {}
    for edge in EDGES:
        bench = context.bench.with_side(sides[edge])
        pairs = {number: (row, load) for number, (row, (_, _, load)) in enumerate(zip(rows[edge], wanted[edge]))}
        ohms = resistors_at_loads(context.runner, bench, pin,
                                  {number: pair for number, pair in pairs.items() if pair[0].driver == "resistor"},
                                  settle[edge], f"{context.where} fresh points")
        passes = []
        for number, (row, load) in pairs.items():
            value = ohms[number] if row.driver == "resistor" else row.value
            passes.append(edge_pass(bench, row.driver, edge, value, load, row.slew, settle[edge](load),
                                    point_measures(f"f{number}", vdd, edge, edges_out[edge])))
        kinds = sorted({row.driver for row, _ in pairs.values()})
        decks, chunks = [], []
        for kind in kinds:
            chosen = [number for number, (row, _) in pairs.items() if row.driver == kind]
            decks.append(bench.deck(f"fresh receiver points of {context.where} pin {pin}, {edge}, {kind} rows",
                                    [bench.circuit(kind, pin)], [passes[number] for number in chosen]))
            chunks.append(chosen)
        results[edge] = []
        for chosen, values in zip(chunks, context.runner.run(decks, step="fresh")):
            for number in chosen:
                row, load = pairs[number]
                found = point_result(values, f"f{number}", vdd, edge)
                check_index(row, load, found["in_slew"], f"{context.where} pin {pin}")
                label = wanted[edge][number][0]
                results[edge].append(Point(label, edge, row.slew, load, row.driver, found["in_slew"], found["charge_cap"]))
    return results


def judged(points, tables, cell, corner, pin):
    """receiver Items of every point in both tables {swing: (index_1, index_2, values)} of its edge."""
    found = []
    for point in points:
        for swing, (index_1, index_2, values) in sorted(tables.items()):
            if not isinstance(point.charge_cap, dict) or swing not in point.charge_cap:
                raise UpwaveError(f"{cell} at {corner} pin {pin}: fresh point {point.label} ({point.edge}) has no "
                                  f"{swing} charge")
            measured = point.charge_cap[swing]
            if isinstance(measured, bool) or not isinstance(measured, (int, float)) or not measured > 0:
                raise UpwaveError(f"{cell} at {corner} pin {pin}: fresh point {point.label} ({point.edge}) {swing} "
                                  f"charge is not a positive number: {measured!r}")
            interpolated = float(bilinear(index_1, index_2, values, point.slew, point.load))
            found.append(receiver.judge(cell, corner, pin, point.edge, swing, point.slew, point.load, interpolated,
                                        measured, on_grid=False, label=point.label, pin_slew=point.pin_slew))
    return found


def arc_items(context, library, cell, arc, reference, worst_of):
    """receiver Items of the fresh points of one arc of a written library, placed on its receiver tables by
    worst_of, refinement's worst test point of each (cell, corner, pin, edge, swing)."""
    pin = arc["pin"]
    tables_of, wanted = {}, {}
    for edge in EDGES:
        tables_of[edge] = receiver.receiver_tables(library, cell, arc["output"], pin, edge)
        indices = {(tuple(index_1), tuple(index_2)) for index_1, index_2, _ in tables_of[edge].values()}
        keys = {swing: (cell.name, library.corner, pin, edge, swing) for swing in tables_of[edge]}
        if len(indices) != 1:
            raise UpwaveError(f"{cell.name} at {library.corner} pin {pin}: the {edge} receiver tables differ in their index")
        missing = [swing for swing, key in keys.items() if key not in worst_of]
        if missing:
            raise UpwaveError(f"{cell.name} at {library.corner} pin {pin}: no test point of refinement in the {edge} "
                              f"{', '.join(missing)} table to place a fresh point by")
        (index_1, index_2), = indices
        wanted[edge] = place(index_1, index_2, {swing: (worst_of[key].slew, worst_of[key].load) for swing, key in keys.items()})
    points = measure(context, arc, reference, wanted)
    return [item for edge in EDGES for item in judged(points[edge], tables_of[edge], cell.name, library.corner, pin)]
