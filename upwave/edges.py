import math
from dataclasses import asdict, dataclass

import numpy as np

from . import UpwaveError
from .bench import Pass, crossing, edge_points, interval, levels

FRACTIONS = (0.01, 0.03, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.97, 0.99)
SHAPING = (1e-18, 1e-15, 2e-15, 5e-15, 10e-15, 20e-15, 50e-15, 100e-15, 200e-15, 500e-15, 1e-12, 2e-12, 5e-12, 10e-12)
OHMS = (20.0, 50.0, 100.0, 200.0, 500.0, 1e3, 2e3, 5e3, 10e3, 20e3, 50e3, 100e3, 200e3, 500e3)
SECANT_STEPS = 2
TOLERANCE = 0.05
FLAT = 1.1
SPAN = 25.0
FOOT = 2.0
EDGES = ("rise", "fall")
START = 50e-12
LEAD = 5e-12
CHAIN_DELAY = 60e-12
TAIL = 4.0


@dataclass
class Row:
    """One calibrated input edge at a pin."""
    edge: str
    driver: str
    value: float
    target: float
    slew: float
    times: list
    load: float = 0.0

    def asdict(self):
        return asdict(self)


def slew_measure(name, node, edge, vdd, after):
    low, high = levels(vdd, (0.2, 0.8), edge)
    return interval(name, node, low, edge, node, high, edge, after)


def wave_measures(tag, node, edge, vdd, after):
    """Each level's crossing on the final edge: the last one before the 50% crossing, the first one after it.

    A fast stage edge first couples a small bump and then a dip below the rail onto the pin, so the first
    crossing of a low level can lie well before the edge itself."""
    middle = f"{tag}w{FRACTIONS.index(0.5)}"
    measures = [crossing(middle, node, vdd / 2, edge, after)]
    for k, (fraction, volts) in enumerate(zip(FRACTIONS, levels(vdd, FRACTIONS, edge))):
        if fraction < 0.5:
            measures.append((f"{tag}w{k}", f"when v({node})={volts:.6g} {edge}=last td={after:.9g} to=$&{middle}"))
        elif fraction > 0.5:
            measures.append((f"{tag}w{k}", f"when v({node})={volts:.6g} {edge}=1 td=$&{middle}"))
    return measures


def normalized_times(values, tag):
    """Times at 0, each fraction and 1 of the swing, from 0; the two ends are extrapolated."""
    times = [values[f"{tag}w{k}"] for k in range(len(FRACTIONS))]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise UpwaveError(f"pin waveform {tag} does not pass its levels in order")
    slew = times[FRACTIONS.index(0.8)] - times[FRACTIONS.index(0.2)]
    first = times[0] - (times[1] - times[0]) * FRACTIONS[0] / (FRACTIONS[1] - FRACTIONS[0])
    last = times[-1] + (times[-1] - times[-2]) * (1 - FRACTIONS[-1]) / (FRACTIONS[-1] - FRACTIONS[-2])
    if times[FRACTIONS.index(0.5)] - first > FOOT * slew:
        raise UpwaveError(f"pin waveform {tag} reaches 50% {(times[FRACTIONS.index(0.5)] - first) * 1e12:.4g} ps after "
                          f"its extrapolated 0%, more than {FOOT:g} times its 20-80% slew of {slew * 1e12:.4g} ps")
    if last - first > SPAN * slew:
        raise UpwaveError(f"pin waveform {tag} spans {(last - first) * 1e12:.4g} ps from 0 to 100%, more than "
                          f"{SPAN:g} times its 20-80% slew of {slew * 1e12:.4g} ps")
    return [0.0] + [time - first for time in times] + [last - first]


def shares():
    return [0.0, *FRACTIONS, 1.0]


def interpolate(target, slews, values):
    """Driver value for a target slew, log-log between the bracketing points of a rising sweep."""
    order = np.argsort(slews)
    slews, values = np.asarray(slews, float)[order], np.asarray(values, float)[order]
    index = min(max(int(np.searchsorted(slews, target)), 1), len(slews) - 1)
    low, high = index - 1, index
    fraction = (math.log(target) - math.log(slews[low])) / (math.log(slews[high]) - math.log(slews[low]))
    return math.exp(math.log(values[low]) + fraction * (math.log(values[high]) - math.log(values[low])))


def edge_pass(bench, kind, edge, value, load, slew_guess, settle, measures):
    """One transient: a single input edge from the chosen driver into the pin."""
    ramp = bench.ramp(kind) if kind != "ramp" else value
    element_value = value if kind != "ramp" else 1e-3
    element = bench.driver_element("stage" if kind == "stage" else "resistor")
    stop = START + CHAIN_DELAY + TAIL * slew_guess + settle + ramp
    return Pass(stop, alters=[(element, element_value), ("cl0", load)],
                sources=[("vs0", edge_points(edge, START, ramp, bench.vdd))], measures=measures)


def edge_start():
    return START - LEAD


class Calibration:
    """The drivers of every target slew of one pin and corner, found together."""

    def __init__(self, runner, bench, pin, load, settle, log=print):
        self.runner = runner
        self.bench = bench
        self.pin = pin
        self.load = load
        self.settle = settle
        self.log = log
        self.where = f"{bench.cell.short} pin {pin} at {bench.corner.name}"
        self.table = None
        self.fastest = {}
        self.misses = []

    def _deck(self, kind, title, entries, waveform):
        vdd = self.bench.vdd
        passes = []
        for index, (edge, value, guess) in enumerate(entries):
            measures = [slew_measure(f"sl{index}", "a0", edge, vdd, edge_start())]
            if waveform:
                measures += wave_measures(f"c{index}", "a0", edge, vdd, edge_start())
            passes.append(edge_pass(self.bench, kind, edge, value, self.load, guess, self.settle, measures))
        return self.bench.deck(f"{title}, {self.where}", [self.bench.circuit(kind, self.pin)], passes)

    def sweep(self, kinds=("stage", "resistor")):
        """Slew against driver value; the first stage entry is the unshaped, fastest edge."""
        self.table = self.table or {}
        plans = {"stage": [(edge, value, 20e-12 + value * 900.0) for value in SHAPING for edge in EDGES],
                 "resistor": [(edge, value, 5e-12 + value * 50e-15) for value in OHMS for edge in EDGES]}
        plans = {kind: plans[kind] for kind in kinds if (EDGES[0], kind) not in self.table}
        decks = [self._deck(kind, f"{kind} driver sweep", entries, False) for kind, entries in plans.items()]
        for (kind, entries), values in zip(plans.items(), self.runner.run(decks, step="calibrate")):
            for index, (edge, value, _) in enumerate(entries):
                self.table.setdefault((edge, kind), []).append((value, values[f"sl{index}"]))
        if ("rise", "stage") in self.table:
            self.fastest = {edge: self.table[(edge, "stage")][0][1] for edge in EDGES}
        return self.table

    def run(self, targets, only=None, strict=True, waveforms=True):
        """{edge: [target slews]} -> {edge: [Row]}, each row measured at the last step.

        Without strict, a target missed after the last step is left out of the rows and kept in self.misses.
        Without waveforms, the rows carry no pin waveform, and the pin need not start at a rail: a slow
        resistor edge into a leaky pin sags below it (3% through 83 kOhm at 0.42 uA)."""
        table = self.sweep((only,) if only else ("stage", "resistor"))
        plan = []
        for edge, wanted in targets.items():
            for target in wanted:
                kind = only or ("stage" if target >= self.fastest[edge] else "resistor")
                points = table[(edge, kind)]
                slews = [slew for _, slew in points]
                if kind == "resistor":
                    # the smallest resistors pass the source's own 1 ps step, whose slew is flat within solver noise,
                    # so the bracket starts at the last of them
                    start = 0
                    while start + 1 < len(slews) and slews[start + 1] <= FLAT * slews[0]:
                        start += 1
                    points, slews = points[start:], slews[start:]
                if any(b <= a for a, b in zip(slews, slews[1:])):
                    raise UpwaveError(f"{self.where}: {edge} slews of the {kind} sweep do not rise with its value")
                if not slews[0] <= target <= slews[-1]:
                    raise UpwaveError(f"{self.where}: target {edge} slew {target * 1e12:.4g} ps is outside the "
                                      f"{kind} driver's bracket, {slews[0] * 1e12:.4g} to {slews[-1] * 1e12:.4g} ps")
                plan.append({"edge": edge, "kind": kind, "target": target, "points": list(points),
                             "value": interpolate(target, slews, [value for value, _ in points])})
        for step in range(SECANT_STEPS):
            decks, groups = [], []
            for kind in ("stage", "resistor"):
                group = [item for item in plan if item["kind"] == kind]
                if group:
                    entries = [(item["edge"], item["value"], item["target"]) for item in group]
                    decks.append(self._deck(kind, f"{kind} calibration step {step + 1}", entries, waveforms))
                    groups.append(group)
            for group, values in zip(groups, self.runner.run(decks, step="calibrate")):
                for index, item in enumerate(group):
                    item["slew"] = values[f"sl{index}"]
                    item["times"] = []
                    try:
                        if waveforms:
                            item["times"] = normalized_times(values, f"c{index}")
                    except UpwaveError as error:
                        raise UpwaveError(f"{self.where}: {item['kind']} row for the {item['edge']} slew "
                                          f"{item['target'] * 1e12:.4g} ps: {error}") from None
                    item["points"].append((item["value"], item["slew"]))
                    if step + 1 < SECANT_STEPS:
                        item["value"] = secant(item)
        rows = {edge: [] for edge in targets}
        self.misses = []
        for item in plan:
            if abs(item["slew"] - item["target"]) > TOLERANCE * item["target"]:
                text = (f"{self.where}: {item['edge']} slew {item['target'] * 1e12:.4g} ps reached only "
                        f"{item['slew'] * 1e12:.4g} ps after {SECANT_STEPS} steps")
                if strict:
                    raise UpwaveError(text)
                self.misses.append({"edge": item["edge"], "driver": item["kind"], "target": item["target"],
                                    "reached": item["slew"], "value": item["value"], "load": self.load})
                continue
            rows[item["edge"]].append(Row(item["edge"], item["kind"], item["value"], item["target"],
                                          item["slew"], item["times"], self.load))
        return rows


def secant(item):
    """The next driver value, between the nearest measured points on either side of the target."""
    target = item["target"]
    points = sorted(set(item["points"]), key=lambda point: point[1])
    below = [point for point in points if point[1] <= target]
    above = [point for point in points if point[1] >= target]
    if not below or not above:
        return item["value"]
    (value_low, slew_low), (value_high, slew_high) = below[-1], above[0]
    if slew_high == slew_low:
        return value_low
    return interpolate(target, [slew_low, slew_high], [value_low, value_high])


LOAD_STEPS = 2
LOAD_TOLERANCE = 0.01
PASSES = 60


def resistors_at_loads(runner, bench, pin, wanted, settle, where):
    """{key: ohms} that give each resistor row its own pin slew at another load, for {key: (row, load)}.

    A resistor's edge slows at light loads, where the output's Miller charge pulls against it (32.1 ps
    at 0.5 fF for a resistor that gives 28.2 ps at 22.8 fF into lpflow_clkinvkapwr_8 at ss), so a row
    keeps its index at every load only with a resistor found for that load. Each search takes a
    proportional step and then a secant step."""
    items = {key: {"target": row.slew, "value": row.value, "points": [], "edge": row.edge, "load": load}
             for key, (row, load) in wanted.items() if load != row.load}
    for step in range(LOAD_STEPS):
        keys = list(items)
        decks = []
        for start in range(0, len(keys), PASSES):
            passes = [edge_pass(bench, "resistor", items[key]["edge"], items[key]["value"], items[key]["load"],
                                items[key]["target"], settle(items[key]["load"]),
                                [slew_measure(f"sl{index}", "a0", items[key]["edge"], bench.vdd, edge_start())])
                      for index, key in enumerate(keys[start:start + PASSES])]
            decks.append(bench.deck(f"resistor at each load, step {step + 1}, {where} pin {pin}, part {start // PASSES + 1}",
                                    [bench.circuit("resistor", pin)], passes))
        for start, values in zip(range(0, len(keys), PASSES), runner.run(decks, step="calibrate")):
            for index, key in enumerate(keys[start:start + PASSES]):
                item = items[key]
                slew = values[f"sl{index}"]
                item["points"].append((item["value"], slew))
                following = secant(item)
                item["value"] = following if following != item["value"] else item["value"] * item["target"] / slew
    found = {key: row.value for key, (row, load) in wanted.items()}
    found.update({key: item["value"] for key, item in items.items()})
    return found


def check_index(row, load, slew, where):
    """A resistor found for another load than the row's own must bring the pin to the row's index within LOAD_TOLERANCE."""
    if row.driver == "resistor" and load != row.load and abs(slew - row.slew) > LOAD_TOLERANCE * row.slew:
        raise UpwaveError(f"{where}: the {row.edge} resistor row at {row.slew * 1e12:.4g} ps reaches {slew * 1e12:.4g} ps "
                          f"at {load * 1e15:.4g} fF, more than {LOAD_TOLERANCE:.0%} from its index")
