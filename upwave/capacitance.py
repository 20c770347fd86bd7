import math

import numpy as np

from . import UpwaveError
from .bench import STEP_RAMP, interval, levels
from .edges import EDGES, START, Calibration, edge_pass, edge_start
from .logic import condition
from .tables import SWINGS, point_measures, point_result

LOG = {"20_80": math.log(4.0), "0_50": math.log(2.0), "50_80": math.log(2.5)}
LEAST_RESISTORS = 4
CHARGE_TIMES = (10e-12, 500e-12)
RING_BAND = (10e-12, 100e-12)


def resistor_measures(tag, vdd, edge):
    after = edge_start()
    low, half, high = levels(vdd, (0.2, 0.5, 0.8), edge)
    return [(f"{tag}a", f"when v(a0)={half:.6g} {edge}=1 td={after:.9g}"),
            interval(f"{tag}b", "a0", low, edge, "a0", high, edge, after),
            interval(f"{tag}c", "a0", half, edge, "a0", high, edge, after)]


def resistor_result(values, tag, ohms):
    """C from each swing's charge time through one resistor: t / (R ln k)."""
    times = {"0_50": values[f"{tag}a"] - (START + STEP_RAMP / 2), "20_80": values[f"{tag}b"], "50_80": values[f"{tag}c"]}
    if min(times.values()) <= 0:
        raise UpwaveError(f"series-resistor run {tag}: a charge time is not positive: {times}")
    return {"slew": times["20_80"], "ohms": ohms, "cap": series_cap(ohms, times)}


def series_cap(ohms, times):
    """{swing: C} from charge times {swing: t} through ohms."""
    return {swing: time / (ohms * LOG[swing]) for swing, time in times.items()}


def check_resistors(charge_times):
    times = sorted(charge_times)
    if len(times) < LEAST_RESISTORS:
        raise UpwaveError(f"the series-resistor method needs at least {LEAST_RESISTORS} resistors, it has {len(times)}")
    return times


def spread(series, charge):
    """Relative spread of the series-resistor value against charge integration."""
    if charge <= 0:
        raise UpwaveError(f"charge-integration capacitance {charge} is not positive")
    return (series - charge) / charge


def band_mean(points, low, high):
    """Mean of (slew, value) points whose slew lies in [low, high]."""
    chosen = [value for slew, value in points if low <= slew <= high]
    if not chosen:
        raise UpwaveError(f"no capacitance point inside the band {low * 1e12:.3g} to {high * 1e12:.3g} ps")
    return float(np.mean(chosen))


def larger(off, asserted):
    """Each figure's larger value, isolation off or asserted; both must give the same figures."""
    if set(off) != set(asserted):
        raise UpwaveError(f"isolation off gives {sorted(off)} and asserted {sorted(asserted)}")
    return {key: max(off[key], asserted[key]) for key in off}


def measure(context, timed):
    """Both methods at matched pin slew and load, and the Liberty's values from the ring band."""
    vdd = context.vdd
    loads = [timed.loads[0], timed.reference, timed.loads[-1]]
    low, high = CHARGE_TIMES
    passes, plan, unmatched = {}, [], []
    for load in loads:
        for edge, grid in timed.grids.items():
            # each resistor is calibrated at the load where it is compared, to the stage row's pin slew there
            if load == grid.calibration.load:
                at_load = grid.calibration
            else:
                at_load = Calibration(context.runner, grid.bench, timed.pin, load, timed.settle(load), log=context.log)
            chosen = [index for index, row in enumerate(grid.rows) if row.driver == "stage" and low <= row.slew <= 1.2 * high]
            matched = list(chosen)
            targets = [grid.points[(index, load)]["in_slew"] for index in chosen]
            # below the fastest stage edge the resistor run is its own charge reference
            if low < grid.calibration.fastest[edge]:
                matched.insert(0, None)
                targets.insert(0, low)
            # a slow resistor edge into a two-stage cell jumps where the first stage kicks the pin back,
            # so a stage row's slew can lie in a gap that no resistor reaches: that row stays unmatched
            resistors = at_load.run({edge: targets}, only="resistor", strict=False, waveforms=False)[edge]
            unmatched.extend(at_load.misses)
            check_resistors([row.slew for row in resistors])
            reached = {row.target: row for row in resistors}
            for stage_row, target in zip(matched, targets):
                if target not in reached:
                    continue
                resistor_row = reached[target]
                tag = f"c{len(plan)}"
                measures = resistor_measures(tag, vdd, edge) + point_measures(f"{tag}x", vdd, edge, timed.edges_out[edge])
                passes.setdefault(edge, []).append(edge_pass(grid.bench, "resistor", edge, resistor_row.value, load,
                                                             resistor_row.slew, timed.settle(load), measures))
                plan.append((edge, stage_row, resistor_row, load, tag))

    decks = [timed.grids[edge].bench.deck(f"series-resistor capacitance of {context.where} pin {timed.pin}, {edge}",
                                          [timed.grids[edge].bench.circuit("resistor", timed.pin)], edge_passes)
             for edge, edge_passes in passes.items()]
    values = {}
    for found in context.runner.run(decks, step="capacitance"):
        values.update(found)
    comparison = []
    for edge, stage_row, resistor_row, load, tag in plan:
        series = resistor_result(values, tag, resistor_row.value)
        if stage_row is None:
            charge, driver = point_result(values, f"{tag}x", vdd, edge), "resistor"
        else:
            charge, driver = timed.grids[edge].points[(stage_row, load)], "stage"
        for swing in SWINGS:
            comparison.append({"edge": edge, "swing": swing, "load": load, "ohms": resistor_row.value,
                               "series_slew": series["slew"], "charge_slew": charge["in_slew"], "charge_driver": driver,
                               "series": series["cap"][swing], "charge": charge["charge_cap"][swing],
                               "spread": spread(series["cap"][swing], charge["charge_cap"][swing])})

    band = {}
    for edge, grid in timed.grids.items():
        for swing in SWINGS:
            points = [(grid.rows[row].slew, result["charge_cap"][swing]) for (row, load), result in grid.points.items()
                      if load == timed.reference and grid.rows[row].driver == "stage"]
            band[(edge, swing)] = band_mean(points, *RING_BAND)
    liberty = {"rise_capacitance": band[("rise", "20_80")], "fall_capacitance": band[("fall", "20_80")]}
    liberty["capacitance"] = (liberty["rise_capacitance"] + liberty["fall_capacitance"]) / 2
    return {"comparison": comparison, "unmatched": unmatched, "band": {"slews": list(RING_BAND), "load": timed.reference},
            "band_values": {f"{edge}_{swing}": value for (edge, swing), value in band.items()}, "liberty": liberty,
            "rows": {edge: [grid.rows[row].asdict() for row in grid.grid_rows if grid.rows[row].driver == "stage"
                            and RING_BAND[0] <= grid.rows[row].slew <= RING_BAND[1]] for edge, grid in timed.grids.items()}}


def isolated(context, pin, measured, asserted):
    """The data pin's charge over swing with isolation asserted, at the ring-band stage rows; the larger is written."""
    vdd = context.vdd
    bench = context.bench.with_side(asserted)
    load = measured["band"]["load"]
    passes, plan = [], []
    for edge, rows in measured["rows"].items():
        for row in rows:
            tag = f"s{len(plan)}"
            passes.append(edge_pass(bench, "stage", edge, row["value"], load, row["slew"], 100e-12,
                                    point_measures(tag, vdd, edge, None)))
            plan.append((edge, tag))
    if not plan:
        raise UpwaveError(f"{context.where}: pin {pin} has no stage row in the ring band to measure with isolation asserted")
    deck = bench.deck(f"capacitance of {context.where} pin {pin} with {condition(asserted)}",
                      [bench.circuit("stage", pin)], passes)
    values = context.runner.run([deck], step="capacitance")[0]

    points = {edge: [] for edge in EDGES}
    for edge, tag in plan:
        result = point_result(values, tag, vdd, edge, outputs=False)
        points[edge].append((result["in_slew"], result["charge_cap"]["20_80"]))
    found = {f"{edge}_capacitance": band_mean(points[edge], *RING_BAND) for edge in EDGES}
    found["capacitance"] = (found["rise_capacitance"] + found["fall_capacitance"]) / 2
    sensitised = dict(measured["liberty"])
    return {"isolation": {"when": condition(asserted), "asserted": found, "off": sensitised},
            "liberty": larger(sensitised, found)}
