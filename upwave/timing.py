from dataclasses import dataclass

import numpy as np

from . import logic, power, tables
from .bench import UNSHAPED, opposite
from .edges import EDGES, Calibration, check_index, edge_pass, edge_start, resistors_at_loads, shares
from .tables import RECEIVER_SWINGS, Grid, geometric, midpoints, point_measures, point_result, slowest

FIRST_SLEW = 5e-12
SLEW_POINTS = 7
FIRST_LOAD = 0.5e-15
LOAD_POINTS = 7
PROBE_LOADS = geometric(0.5e-15, 5e-12, 15)
TYPICAL_SLEW = 50e-12
# a two-stage cell's output can come 200 ps after the probe's edge at the lightest load
PROBE_SETTLE = 500e-12
BOUNDARY = 0.97


@dataclass
class Timed:
    """One arc's tables with the grids behind them, which the later procedures extend."""
    pin: str
    edges_out: dict
    grids: dict
    settle: tables.Settle
    loads: list
    reference: float
    max_capacitance: float
    arc: dict
    pin_record: dict


def output_edge(edge, sense):
    return edge if sense == "positive_unate" else opposite(edge)


def side_key(side):
    return tuple(sorted(side.items()))


def characterise(context, pin, output, sense, sides):
    """Delay and slew tables of one arc, refined until every interval interpolates within half the bound."""
    edges_out = {edge: output_edge(edge, sense) for edge in EDGES}
    arc = {"pin": pin, "output": output, "sense": sense, "timing_type": "combinational", "tables": {},
           "when": logic.when(sides)}

    context.say(f"probe pin {pin}" + (f" in {len(sides)} side states" if len(sides) > 1 else ""))
    arc["sides"], probe_points, side_delays = choose_sides(context, pin, edges_out, sides)
    if len(sides) > 1:
        arc["side_delays"] = side_delays
    out_slews = np.maximum(*[[point["out_slew"] for point in probe_points[edge]] for edge in EDGES])
    delays = np.maximum(*[[point["delay"] for point in probe_points[edge]] for edge in EDGES])
    max_cap = tables.max_capacitance(PROBE_LOADS, out_slews, context.max_transition)
    settle = tables.Settle(PROBE_LOADS, out_slews, delays)
    arc["max_capacitance"] = max_cap
    arc["probe"] = {"loads": PROBE_LOADS, **{f"{edges_out[edge]}_transition": [point["out_slew"] for point in probe_points[edge]]
                                             for edge in EDGES}}
    context.say(f"max_capacitance {max_cap * 1e15:.2f} fF at {context.max_transition * 1e12:.0f} ps")

    loads = geometric(FIRST_LOAD, max_cap, LOAD_POINTS)
    reference = loads[LOAD_POINTS // 2]
    grids = calibrated_grids(context, pin, arc["sides"], loads, reference, settle)
    pin_record = {"fastest_stage_edge": {edge: grids[edge].calibration.fastest[edge] for edge in EDGES},
                  "calibration_load": reference}
    all_loads = sorted(loads + midpoints(loads))
    simulate(context, grids, pin, edges_out, {edge: list(range(len(grids[edge].rows))) for edge in EDGES}, all_loads, settle)
    arc["refinement"] = refined(context, grids, pin, edges_out, settle)

    for edge, grid in grids.items():
        out = edges_out[edge]
        for quantity, name in (("delay", f"cell_{out}"), ("out_slew", f"{out}_transition")):
            index_1, index_2, values = grid.table(quantity)
            tables.strictly_rising(index_1, f"{context.where} {name} index_1")
            tables.strictly_rising(index_2, f"{context.where} {name} index_2")
            arc["tables"][name] = {"index_1": index_1, "index_2": index_2, "values": values}
        receiver_tables, arc.setdefault("charge_points", {})[edge] = receiver(grid)
        arc["tables"].update({f"{name}_{edge}": table for name, table in receiver_tables.items()})
        waveform_rows = sorted(grid.grid_rows, key=lambda index: grid.rows[index].slew)
        pin_record.setdefault("waveforms", {})[edge] = {
            "index_1": [grid.rows[index].slew for index in waveform_rows], "index_2": shares(),
            "values": [grid.rows[index].times for index in waveform_rows],
            "drivers": [grid.rows[index].driver for index in waveform_rows]}
    return Timed(pin, edges_out, grids, settle, loads, reference, max_cap, arc, pin_record)


def receiver(grid):
    """Receiver tables of one input edge on its delay grid, and the pin charge of every point on and between
    the grid's points, which the tables are checked against."""
    receiver_tables = {name: dict(zip(("index_1", "index_2", "values"), grid.charge_table(swing)))
                       for name, swing in RECEIVER_SWINGS.items()}
    rows = sorted(grid.grid_rows, key=lambda index: grid.rows[index].slew)
    index_2 = sorted(grid.grid_loads)

    def point(row, load, on_grid):
        return {"slew": grid.rows[row].slew, "load": load, "driver": grid.rows[row].driver, "on_grid": on_grid,
                "charge_cap": dict(grid.points[(row, load)]["charge_cap"])}

    points = [point(row, load, True) for row in rows for load in index_2]
    points += [point(row, load, False) for row, load, *_ in grid.test_points()]
    return receiver_tables, points


def calibrated_grids(context, pin, sides, loads, reference, settle):
    """{edge: Grid} with every target edge calibrated at the reference load, one calibration a side state."""
    benches = {edge: context.bench.with_side(sides[edge]) for edge in EDGES}
    calibrations = {}
    for edge in EDGES:
        key = side_key(sides[edge])
        if key not in calibrations:
            calibrations[key] = Calibration(context.runner, benches[edge], pin, reference, settle(reference), log=context.log)
    calibration_of = {edge: calibrations[side_key(sides[edge])] for edge in EDGES}
    for calibration in calibrations.values():
        calibration.sweep()

    targets, wanted = {}, {}
    for edge in EDGES:
        fastest = calibration_of[edge].fastest[edge]
        plain = geometric(FIRST_SLEW, context.max_transition, SLEW_POINTS)
        below = [slew for slew in plain if slew < BOUNDARY * fastest]
        above = [slew for slew in plain if slew > fastest / BOUNDARY]
        targets[edge] = below + [BOUNDARY * fastest, fastest] + above
        wanted[edge] = sorted(targets[edge] + midpoints(below + [BOUNDARY * fastest]) + midpoints([fastest] + above)
                              + [TYPICAL_SLEW])
    context.say(f"calibrate {len(wanted['rise'])} edges a direction at {reference * 1e15:.2f} fF")
    rows = {}
    for key, calibration in calibrations.items():
        mine = {edge: wanted[edge] for edge in EDGES if side_key(sides[edge]) == key}
        rows.update(calibration.run(mine))

    grids = {}
    for edge in EDGES:
        grid = Grid(edge)
        grid.bench = benches[edge]
        grid.calibration = calibration_of[edge]
        by_target = {row.target: row for row in rows[edge]}
        for row in rows[edge]:
            grid.row_index(row)
        grid.grid_rows = [grid.row_index(by_target[target]) for target in targets[edge]]
        grid.grid_loads = list(loads)
        grid.typical = by_target[TYPICAL_SLEW]
        grids[edge] = grid
    return grids


def refined(context, grids, pin, edges_out, settle):
    """Split missed intervals for up to MAX_ROUNDS rounds; the worst test point of each table."""
    for round_number in range(1, tables.MAX_ROUNDS + 1):
        pending = {}
        for edge, grid in grids.items():
            slew_split, load_split = tables.split(grid.check())
            if slew_split or load_split:
                pending[edge] = (slew_split, load_split)
        if not pending:
            break
        context.say(f"refinement round {round_number}: " + ", ".join(
            f"{edge} splits {len(a)} slew and {len(b)} load intervals" for edge, (a, b) in pending.items()))
        refine(context, grids, pending, pin, edges_out, settle)

    report = []
    for edge, grid in grids.items():
        found = grid.check(fraction=1.0)
        worst = {}
        for score, quantity, slew, load, simulated, interpolated, _, _ in found:
            if quantity not in worst:
                worst[quantity] = {"error_of_bound": score, "slew": slew, "load": load, "simulated": simulated,
                                   "interpolated": interpolated}
        report.append({"edge": edge, "test_points": len(found) // 4, "rows": len(grid.grid_rows),
                       "unreached": grid.unreached,
                       "loads": len(grid.grid_loads), "worst": worst, "index_spread": index_spread(grid)})
    return report


def choose_sides(context, pin, edges_out, sides):
    """For each edge, the side state with the greatest mean delay over the probe loads, its probe and every mean."""
    probes = probe(context, pin, edges_out, sides)
    chosen, found, means = {}, {}, {}
    for edge in EDGES:
        delays = {index: [point["delay"] for point in probes[index][edge]] for index in range(len(sides))}
        best = slowest(delays)
        chosen[edge], found[edge] = sides[best], probes[best][edge]
        means[edge] = [{"side": side, "mean_delay": float(np.mean(delays[index]))} for index, side in enumerate(sides)]
    return chosen, found, means


def probe(context, pin, edges_out, sides):
    """{side index: {edge: [point]}} over the probe loads, one deck a side state."""
    vdd = context.vdd
    decks = []
    for side in sides:
        passes = []
        for index, load in enumerate(PROBE_LOADS):
            for edge in EDGES:
                settle = PROBE_SETTLE + 60e3 * load
                passes.append(edge_pass(context.bench, "stage", edge, UNSHAPED, load, 20e-12, settle,
                                        point_measures(f"p{index}{edge[0]}", vdd, edge, edges_out[edge], charges=False)))
        bench = context.bench.with_side(side)
        state = f" with {logic.condition(side)}" if side else ""
        decks.append(bench.deck(f"probe of {context.where} pin {pin}{state}", [bench.circuit("stage", pin)], passes))
    found = {}
    for number, values in enumerate(context.runner.run(decks, step="probe")):
        found[number] = {edge: [point_result(values, f"p{index}{edge[0]}", vdd, edge, charges=False)
                                for index, _ in enumerate(PROBE_LOADS)] for edge in EDGES}
    return found


def simulate(context, grids, pin, edges_out, row_sets, loads_by, settle):
    """Every (row, load) pair asked for, in decks of passes, grouped by driver and side state."""
    vdd = context.vdd
    jobs = {}
    for edge, grid in grids.items():
        load_list = loads_by if isinstance(loads_by, list) else loads_by[edge]
        for row_number in row_sets[edge]:
            row = grid.rows[row_number]
            for load in load_list:
                if (row_number, load) not in grid.points:
                    jobs.setdefault((row.driver, side_key(grid.bench.side)), []).append((edge, row_number, row, load))

    decks, plans = [], []
    for (kind, _), entries in jobs.items():
        bench = grids[entries[0][0]].bench
        if kind == "resistor":
            ohms = resistors_at_loads(context.runner, bench, pin, {(edge, number, load): (row, load)
                                                                   for edge, number, row, load in entries},
                                      settle, context.where)
        for start in range(0, len(entries), tables.PASSES_PER_DECK):
            chunk = entries[start:start + tables.PASSES_PER_DECK]
            passes = []
            for index, (edge, number, row, load) in enumerate(chunk):
                measures = point_measures(f"g{index}", vdd, edge, edges_out[edge])
                value = ohms[(edge, number, load)] if kind == "resistor" else row.value
                one = edge_pass(bench, kind, edge, value, load, row.slew, settle(load), measures)
                one.measures += power.energy_measures(f"g{index}", bench, edge_start(), one.stop, edges_out[edge])
                passes.append(one)
            state = f" with {logic.condition(bench.side)}" if bench.side else ""
            decks.append(bench.deck(f"timing of {context.where} pin {pin}{state}, {kind} rows, "
                                    f"part {start // tables.PASSES_PER_DECK + 1}", [bench.circuit(kind, pin)], passes))
            plans.append((kind, bench, chunk, [one.stop for one in passes]))

    for (kind, bench, chunk, stops), values in zip(plans, context.runner.run(decks, step="tables")):
        for index, ((edge, row_number, row, load), stop) in enumerate(zip(chunk, stops)):
            result = point_result(values, f"g{index}", vdd, edge)
            check_index(row, load, result["in_slew"], f"{context.where} pin {pin}")
            result["energy"] = power.energy_result(values, f"g{index}", bench, edge_start(), stop)
            grids[edge].points[(row_number, load)] = result


def refine(context, grids, pending, pin, edges_out, settle):
    """Split the pending intervals: a calibrated row or a load at each middle, and test points beside it."""
    new_targets, load_plan = {}, {}
    for edge, (slew_split, load_split) in pending.items():
        grid = grids[edge]
        rows_sorted = sorted(grid.grid_rows, key=lambda index: grid.rows[index].slew)
        loads_sorted = sorted(grid.grid_loads)
        mid_rows = {index: row for index, row in enumerate(grid.rows) if index not in grid.grid_rows}
        for interval_index in sorted(slew_split):
            low, high = grid.rows[rows_sorted[interval_index]].slew, grid.rows[rows_sorted[interval_index + 1]].slew
            inside = [index for index, row in mid_rows.items() if low < row.slew < high and row is not grid.typical]
            if inside:
                chosen = min(inside, key=lambda index: abs(grid.rows[index].slew - (low + high) / 2))
                grid.grid_rows.append(chosen)
                slew = grid.rows[chosen].slew
                new_targets.setdefault(edge, []).extend([(low + slew) / 2, (slew + high) / 2])
        for interval_index in sorted(load_split):
            low, high = loads_sorted[interval_index], loads_sorted[interval_index + 1]
            middle = (low + high) / 2
            grid.grid_loads.append(middle)
            load_plan.setdefault(edge, []).extend([(low + middle) / 2, (middle + high) / 2])

    # a test row that its driver does not reach leaves that sub-interval without slew test points, and is reported
    rows = {}
    for edge, wanted in new_targets.items():
        calibration = grids[edge].calibration
        rows.update(calibration.run({edge: wanted}, strict=False))
        grids[edge].unreached += calibration.misses
    row_sets, loads_by = {}, {}
    for edge, grid in grids.items():
        for row in rows.get(edge, []):
            grid.row_index(row)
        row_sets[edge] = list(range(len(grid.rows)))
        loads_by[edge] = sorted(set(grid.grid_loads) | set(load for _, load in grid.points) | set(load_plan.get(edge, [])))
    simulate(context, grids, pin, edges_out, row_sets, loads_by, settle)


def ramp_shift(context, timed):
    """Delay and slew of each grid point against a straight ramp of the same pin slew, summarised by table."""
    vdd = context.vdd
    passes, plan = [], []
    for edge, grid in timed.grids.items():
        for row_number in grid.grid_rows:
            row = grid.rows[row_number]
            for load in grid.grid_loads:
                tag = f"r{len(plan)}"
                passes.append(edge_pass(context.bench, "ramp", edge, row.slew / 0.6, load, row.slew, timed.settle(load),
                                        point_measures(tag, vdd, edge, timed.edges_out[edge], charges=False)))
                plan.append((edge, row_number, load, tag))

    decks, chunks = [], []
    for edge, grid in timed.grids.items():
        mine = [number for number, item in enumerate(plan) if item[0] == edge]
        for start in range(0, len(mine), tables.PASSES_PER_DECK):
            part = mine[start:start + tables.PASSES_PER_DECK]
            decks.append(grid.bench.deck(f"straight ramps into {context.where} pin {timed.pin}, {edge}, part "
                                         f"{start // tables.PASSES_PER_DECK + 1}", [grid.bench.circuit("resistor", timed.pin)],
                                         [passes[number] for number in part]))
            chunks.append([plan[number] for number in part])

    shifts = {}
    for chunk, values in zip(chunks, context.runner.run(decks, step="ramp")):
        for edge, row_number, load, tag in chunk:
            ramp = point_result(values, tag, vdd, edge, charges=False)
            real = timed.grids[edge].points[(row_number, load)]
            out = timed.edges_out[edge]
            for quantity, name in (("delay", f"cell_{out}"), ("out_slew", f"{out}_transition")):
                shifts.setdefault(name, []).append({"slew": real["in_slew"], "load": load,
                                                    "edge": real[quantity], "ramp": ramp[quantity],
                                                    "ramp_in_slew": ramp["in_slew"]})
    summary = {}
    for name, points in shifts.items():
        relative = [(point["edge"] - point["ramp"]) / point["ramp"] for point in points]
        worst = int(np.argmax(np.abs(relative)))
        summary[name] = {"median_pct": float(np.median(relative) * 100), "worst_pct": float(relative[worst] * 100),
                         "worst_slew": points[worst]["slew"], "worst_load": points[worst]["load"], "points": len(points)}
    return summary


def index_spread(grid):
    """{driver: the largest share by which a point's pin slew differs from its row's index, with where}."""
    found = {}
    for (number, load), result in grid.points.items():
        row = grid.rows[number]
        share = result["in_slew"] / row.slew - 1
        if row.driver not in found or abs(share) > abs(found[row.driver]["share"]):
            found[row.driver] = {"share": share, "slew": row.slew, "load": load, "pin_slew": result["in_slew"]}
    return found
