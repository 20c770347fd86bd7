import math

import numpy as np

from . import UpwaveError
from .bench import crossing, interval, levels, opposite
from .edges import edge_pass, edge_start, slew_measure

SWINGS = {"20_80": (0.2, 0.8), "0_50": (0.0, 0.5), "50_80": (0.5, 0.8)}
BOUND_PCT = 5.0
BOUND_PS = 2.0
MAX_ROUNDS = 3
CHARGE_FLOOR = 0.1e-15
RECEIVER_SWINGS = {"receiver_capacitance1": "0_50", "receiver_capacitance2": "50_80"}
PASSES_PER_DECK = 60


def geometric(first, last, count):
    return [float(value) for value in np.geomspace(first, last, count)]


def strictly_rising(values, what):
    if len(values) < 2 or any(b <= a for a, b in zip(values, values[1:])):
        raise UpwaveError(f"{what}: index does not strictly rise: {', '.join(f'{value:.6g}' for value in values)}")


def bilinear(index_1, index_2, values, x, y):
    """Liberty's table lookup: linear in each index between its bracketing points, linear beyond the ends."""
    index_1, index_2, values = np.asarray(index_1, float), np.asarray(index_2, float), np.asarray(values, float)
    if values.shape != (len(index_1), len(index_2)):
        raise UpwaveError(f"table of shape {values.shape} does not match its indices ({len(index_1)}, {len(index_2)})")
    i = min(max(int(np.searchsorted(index_1, x)) - 1, 0), len(index_1) - 2)
    j = min(max(int(np.searchsorted(index_2, y)) - 1, 0), len(index_2) - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
            + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def miss(simulated, interpolated, fraction=0.5, floor=BOUND_PS * 1e-12):
    """How far past its share of the specification's bound an interpolated value lies (> 1 is a miss)."""
    allowed = fraction * max(BOUND_PCT / 100 * abs(simulated), floor)
    return abs(interpolated - simulated) / allowed


def point_measures(tag, vdd, edge, out_edge, charges=True):
    """Pin slew, delay and output slew, and the pin's charge over each swing; no output measures without out_edge."""
    after = edge_start()
    half = vdd / 2
    measures = [slew_measure(f"{tag}i", "a0", edge, vdd, after)]
    if out_edge:
        measures += [interval(f"{tag}d", "a0", half, edge, "y0", half, out_edge, after),
                     slew_measure(f"{tag}o", "y0", out_edge, vdd, after)]
    if charges:
        marks = {share: volts for share, volts in zip((0.2, 0.5, 0.8), levels(vdd, (0.2, 0.5, 0.8), edge))}
        for share, volts in marks.items():
            measures.append(crossing(f"{tag}t{int(share * 100)}", "a0", volts, edge, after))
        measures.append((f"{tag}v0", f"find v(a0) at={after:.9g}"))
        # ngspice's integ takes a start between two samples at the values of the interval after them, which read
        # a resistor row's 0-50% charge up to 15% high, so that swing integrates from the analysis start, at rest
        spans = {"20_80": (f"$&{tag}t20", f"$&{tag}t80"), "0_50": ("0", f"$&{tag}t50"),
                 "50_80": (f"$&{tag}t50", f"$&{tag}t80")}
        for swing, (start, end) in spans.items():
            measures.append((f"{tag}q{swing.replace('_', '')}", f"integ i(vam0) from={start} to={end}"))
    return measures


def point_result(values, tag, vdd, edge, charges=True, outputs=True):
    result = {"in_slew": values[f"{tag}i"]}
    if outputs:
        result.update(delay=values[f"{tag}d"], out_slew=values[f"{tag}o"])
    if charges:
        start = values[f"{tag}v0"]
        swing_volts = {"20_80": 0.6 * vdd, "0_50": abs(vdd / 2 - start), "50_80": 0.3 * vdd}
        result["charge_cap"] = {swing: abs(values[f"{tag}q{swing.replace('_', '')}"]) / volts
                                for swing, volts in swing_volts.items()}
        if min(result["charge_cap"].values()) <= 0:
            raise UpwaveError(f"charge integration {tag}: a swing drew no charge: {result['charge_cap']}")
    return result


def slowest(candidates):
    """The key of the greatest mean delay in {key: [delays]}; the first listed wins a tie."""
    if not candidates:
        raise UpwaveError("no side state to choose from")
    best, best_mean = None, None
    for key, delays in candidates.items():
        if not len(delays):
            raise UpwaveError(f"side state {key} has no delay")
        mean = float(np.mean(delays))
        if not math.isfinite(mean):
            raise UpwaveError(f"side state {key} has a delay that is not a number")
        if best_mean is None or mean > best_mean:
            best, best_mean = key, mean
    return best


class Settle:
    """How long an output takes to finish its edge after the input's, from the probe's delay and output slew.

    The delay counts because a two-stage cell's output, and the kick it gives the input pin through the first
    stage, can come 200 ps after a fast input edge."""

    def __init__(self, loads, slews, delays=None):
        self.loads = np.asarray(loads, float)
        self.slews = np.asarray(slews, float)
        self.delays = np.zeros(len(self.loads)) if delays is None else np.maximum(np.asarray(delays, float), 0.0)
        if not (len(self.loads) == len(self.slews) == len(self.delays)):
            raise UpwaveError("settling time: loads, slews and delays differ in length")

    def __call__(self, load):
        slew = float(np.interp(math.log(load), np.log(self.loads), self.slews))
        delay = float(np.interp(math.log(load), np.log(self.loads), self.delays))
        if load > self.loads[-1]:
            slew *= load / self.loads[-1]
            delay *= load / self.loads[-1]
        return 3.0 * slew + delay + 100e-12


def max_capacitance(loads, slews, limit):
    """The load at which the output slew reaches limit, log-log between the probe points."""
    slews = np.asarray(slews, float)
    above = np.nonzero(slews >= limit)[0]
    if not len(above) or above[0] == 0:
        raise UpwaveError(f"output slew never crosses {limit * 1e12:.4g} ps inside the probe's loads "
                          f"{loads[0] * 1e15:.3g} to {loads[-1] * 1e15:.3g} fF")
    high = above[0]
    low = high - 1
    fraction = (math.log(limit) - math.log(slews[low])) / (math.log(slews[high]) - math.log(slews[low]))
    return math.exp(math.log(loads[low]) + fraction * (math.log(loads[high]) - math.log(loads[low])))


class Grid:
    """Simulated points of one arc edge: rows are calibrated input edges, columns are loads."""

    def __init__(self, edge):
        self.edge = edge
        self.rows = []
        self.points = {}
        self.grid_rows = []
        self.grid_loads = []
        self.unreached = []

    def row_index(self, row):
        for index, known in enumerate(self.rows):
            if known is row:
                return index
        self.rows.append(row)
        return len(self.rows) - 1

    def table(self, quantity):
        rows = sorted(self.grid_rows, key=lambda index: self.rows[index].slew)
        index_1 = [self.rows[index].slew for index in rows]
        index_2 = sorted(self.grid_loads)
        values = [[self.points[(row, load)][quantity] for load in index_2] for row in rows]
        return index_1, index_2, values

    def boundary(self, interval_1):
        """Whether a slew interval joins rows of two drivers, where a change of edge shape makes a step."""
        rows = sorted(self.grid_rows, key=lambda index: self.rows[index].slew)
        return self.rows[rows[interval_1]].driver != self.rows[rows[interval_1 + 1]].driver

    def test_points(self):
        """Every simulated point that is not on the grid but inside it, with its interval."""
        index_1, index_2, _ = self.table("delay")
        for (row, load), result in self.points.items():
            slew = self.rows[row].slew
            on_row = row in self.grid_rows
            on_column = load in self.grid_loads
            if on_row and on_column:
                continue
            if not (index_1[0] < slew < index_1[-1] or on_row) or not (index_2[0] < load < index_2[-1] or on_column):
                continue
            interval_1 = None if on_row else int(np.searchsorted(index_1, slew)) - 1
            interval_2 = None if on_column else int(np.searchsorted(index_2, load)) - 1
            if interval_1 is not None and self.boundary(interval_1):
                continue
            yield row, load, slew, interval_1, interval_2, result

    def charge_table(self, swing):
        rows = sorted(self.grid_rows, key=lambda index: self.rows[index].slew)
        index_2 = sorted(self.grid_loads)
        values = [[self.points[(row, load)]["charge_cap"][swing] for load in index_2] for row in rows]
        return [self.rows[index].slew for index in rows], index_2, values

    def check(self, fraction=0.5):
        """[(miss, quantity, slew, load, simulated, interpolated, interval_1, interval_2)], worst first.

        The receiver capacitances are split only where they miss their whole bound, since they are held to it
        by the capacitance check and not by signoff."""
        found = []
        tables = {quantity: self.table(quantity) for quantity in ("delay", "out_slew")}
        charges = {quantity: (swing, self.charge_table(swing)) for quantity, swing in RECEIVER_SWINGS.items()}
        for row, load, slew, interval_1, interval_2, result in self.test_points():
            for quantity, (index_1, index_2, values) in tables.items():
                interpolated = bilinear(index_1, index_2, values, slew, load)
                found.append((miss(result[quantity], interpolated, fraction), quantity, slew, load,
                              result[quantity], interpolated, interval_1, interval_2))
            for quantity, (swing, (index_1, index_2, values)) in charges.items():
                interpolated = bilinear(index_1, index_2, values, slew, load)
                simulated = result["charge_cap"][swing]
                found.append((miss(simulated, interpolated, 1.0, CHARGE_FLOOR), quantity, slew, load,
                              simulated, interpolated, interval_1, interval_2))
        found.sort(key=lambda item: -item[0])
        return found


def split(found):
    """Slew and load intervals to halve: a miss on a grid column splits its slew interval, one on a grid
    row its load interval, and one at an interval's centre both, unless an edge miss has split either."""
    slew_intervals, load_intervals, centres = set(), set(), []
    for score, _, _, _, _, _, interval_1, interval_2 in found:
        if score <= 1:
            continue
        if interval_2 is None:
            slew_intervals.add(interval_1)
        elif interval_1 is None:
            load_intervals.add(interval_2)
        else:
            centres.append((interval_1, interval_2))
    for interval_1, interval_2 in centres:
        if interval_1 not in slew_intervals and interval_2 not in load_intervals:
            slew_intervals.add(interval_1)
            load_intervals.add(interval_2)
    return slew_intervals, load_intervals


def midpoints(values):
    return [(a + b) / 2 for a, b in zip(values, values[1:])]
