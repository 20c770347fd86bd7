import json
from pathlib import Path

import numpy as np

from . import UpwaveError, capacitance, cells, drive, environment, extract, header, kit as kits, logic, ngspice, power, store, tables
from .bench import UNSHAPED, Bench, opposite
from .capacitance import resistor_measures, resistor_result
from .edges import EDGES, Calibration, check_index, edge_pass, edge_start, resistors_at_loads, shares
from .store import write_atomic
from .tables import Grid, geometric, midpoints, point_measures, point_result, slowest

DRIVER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_16"
PACKAGE = Path(__file__).resolve().parent
FIRST_SLEW = 5e-12
SLEW_POINTS = 7
FIRST_LOAD = 0.5e-15
LOAD_POINTS = 7
PROBE_LOADS = geometric(0.5e-15, 5e-12, 15)
TYPICAL_SLEW = 50e-12
# a two-stage cell's output can come 200 ps after the probe's edge at the lightest load
PROBE_SETTLE = 500e-12
BOUNDARY = 0.97
DRIVE_LOADS = 6
RING_BAND = (10e-12, 100e-12)


def output_edge(edge, sense):
    return edge if sense == "positive_unate" else opposite(edge)


def side_key(side):
    return tuple(sorted(side.items()))


def initial(pin, edge, side):
    return {**side, pin: 0 if edge == "rise" else 1}


def final(pin, edge, side):
    return {**side, pin: 1 if edge == "rise" else 0}


class Characterisation:
    """One cell at one corner."""

    def __init__(self, runner, kit, corner, cell_name, extracted="build/extracted", log=print, driver=DRIVER,
                 model_form="devices", model_set="combined"):
        self.runner = runner
        self.kit = kit
        self.corner = corner
        self.log = log
        self.cell = cells.load(kit, cell_name, extracted)
        # the driver is run with its fingers summed, which halves the cost of a stage-driven run or better
        drivers = Path(runner.build) / "drivers"
        extract.driver_form(Path(extracted) / f"{driver}.spice", drivers)
        self.driver = cells.load(kit, driver, drivers)
        self.model_set = model_set
        used = cells.device_models(self.cell.netlist.read_text()) | cells.device_models(self.driver.netlist.read_text())
        self.models = kits.model_card(kit, corner, Path(runner.build) / "models", model_form, model_set, sorted(used))
        self.bench = Bench(kit, corner, self.cell, self.driver, self.models)
        self.header = header.read(corner)
        for name in header.THRESHOLDS:
            expected = 0.5 if "input" in name or "output" in name else 0.2 if "lower" in name else 0.8
            if abs(header.threshold(self.header, name) - expected) > 1e-9:
                raise UpwaveError(f"{corner.liberty.name}: {name} is not {expected * 100:.0f}%, "
                                  "which is the only threshold set these decks measure")
        self.max_transition = float(self.header["attributes"]["default_max_transition"]) * header.seconds(self.header)
        self.where = f"{self.cell.short} at {corner.name}" + (f" on the {model_set} models" if model_set != "combined" else "")

    def key(self):
        """A digest of everything that the record is made from: this package, the kit description, both
        netlists, every model file, the kit's Liberty and Verilog, and the tools' versions."""
        sources = sorted(path for path in PACKAGE.rglob("*") if path.is_file() and path.suffix in (".py", ".j2", ".tcl"))
        files = [self.cell.netlist, self.driver.netlist, self.corner.liberty, self.kit.verilog, self.kit.primitives]
        models = ngspice.referenced_files(self.models, Path(self.runner.build))
        parts = [repr(self.kit), repr(self.corner), self.cell.name, self.driver.name, self.model_set, self.models,
                 environment.part()]
        parts += [f"{path.relative_to(PACKAGE)} {ngspice.file_digest(path)}" for path in sources]
        parts += [f"{path.name} {ngspice.file_digest(path.resolve())}" for path in files]
        parts += [f"{path.name} {digest}" for path, digest in sorted(models.items())]
        return store.digest(*parts)

    def say(self, text):
        self.log(f"{self.where}: {text}")

    def run(self):
        record = {"cell": self.cell.name, "corner": self.corner.name, "models": self.model_set, "vdd": self.corner.vdd,
                  "temp": self.corner.temp, "netlist": str(self.cell.netlist), "ports": self.cell.ports, "inputs": self.cell.inputs,
                  "outputs": self.cell.outputs, "supplies": {port: self.kit.role(port) for port in self.cell.supplies},
                  "max_transition": self.max_transition, "pins": {}, "arcs": []}
        self.say("truth table")
        spice = logic.spice_truth(self.runner, self.kit, self.corner, self.cell, self.models)
        verilog = logic.verilog_truth(self.kit, self.cell, Path(self.runner.build) / "cache" / "verilog")
        logic.compare(self.cell, spice, verilog)
        record["truth"] = spice
        record["function"] = {output: logic.function_string(self.cell.inputs, spice[output]) for output in self.cell.outputs}
        if len(self.cell.outputs) != 1:
            raise UpwaveError(f"{self.where}: cells with {len(self.cell.outputs)} outputs are not handled")
        output = self.cell.outputs[0]
        netlist_text = self.cell.netlist.read_text()
        record["stages"] = cells.stages(self.cell, netlist_text)
        record["rails"] = dict(zip(("power", "ground"), power.rails(self.kit, self.cell, netlist_text)))
        record["supplied"] = power.supplied(self.kit, self.cell, netlist_text)
        record["isolation"] = logic.isolation(self.cell.inputs, spice[output], self.kit.isolation_enable)

        self.say("leakage by supply")
        record["leakage"] = power.leakage(self.runner, self.kit, self.corner, self.cell, self.models)
        for state in record["leakage"]:
            expected = {port: spice[port][logic.vectors(self.cell.inputs).index(state["vector"])] for port in self.cell.outputs}
            if state["outputs"] != expected:
                raise UpwaveError(f"{self.where}: state {state['when']} settles to {state['outputs']} in the leakage deck, "
                                  f"not {expected}")

        for pin, sense, sides in logic.arcs(self.cell.inputs, spice[output]):
            record["pins"][pin], arc = self.pin(pin, output, sense, sides, record)
            record["arcs"].append(arc)
        isolation = record["isolation"]
        if isolation:
            for pin in isolation["data"]:
                self.say(f"capacitance of pin {pin} with isolation asserted")
                self.isolated_capacitance(pin, record["pins"][pin], {isolation["enable"]: isolation["asserted"]})
        return record

    def pin(self, pin, output, sense, sides, record):
        edges_out = {edge: output_edge(edge, sense) for edge in EDGES}
        pin_record = {}
        arc = {"pin": pin, "output": output, "sense": sense, "timing_type": "combinational", "tables": {},
               "when": logic.when(sides)}

        self.say(f"probe pin {pin}" + (f" in {len(sides)} side states" if len(sides) > 1 else ""))
        arc["sides"], probe, side_delays = self.choose_sides(pin, edges_out, sides)
        if len(sides) > 1:
            arc["side_delays"] = side_delays
        benches = {edge: self.bench.with_side(arc["sides"][edge]) for edge in EDGES}
        out_slews = np.maximum([point["out_slew"] for point in probe["rise"]], [point["out_slew"] for point in probe["fall"]])
        max_cap = tables.max_capacitance(PROBE_LOADS, out_slews, self.max_transition)
        delays = np.maximum([point["delay"] for point in probe["rise"]], [point["delay"] for point in probe["fall"]])
        settle = tables.Settle(PROBE_LOADS, out_slews, delays)
        arc["max_capacitance"] = max_cap
        arc["probe"] = {"loads": PROBE_LOADS, **{f"{edges_out[edge]}_transition": [point["out_slew"] for point in probe[edge]]
                                                 for edge in EDGES}}
        self.say(f"max_capacitance {max_cap * 1e15:.2f} fF at {self.max_transition * 1e12:.0f} ps")

        loads = geometric(FIRST_LOAD, max_cap, LOAD_POINTS)
        reference = loads[LOAD_POINTS // 2]
        calibrations = {}
        for edge in EDGES:
            key = side_key(arc["sides"][edge])
            if key not in calibrations:
                calibrations[key] = Calibration(self.runner, benches[edge], pin, reference, settle(reference), log=self.log)
        calibration_of = {edge: calibrations[side_key(arc["sides"][edge])] for edge in EDGES}
        for calibration in calibrations.values():
            calibration.sweep()
        targets, wanted = {}, {}
        for edge in EDGES:
            fastest = calibration_of[edge].fastest[edge]
            plain = geometric(FIRST_SLEW, self.max_transition, SLEW_POINTS)
            below = [slew for slew in plain if slew < BOUNDARY * fastest]
            above = [slew for slew in plain if slew > fastest / BOUNDARY]
            targets[edge] = below + [BOUNDARY * fastest, fastest] + above
            wanted[edge] = sorted(targets[edge] + midpoints(below + [BOUNDARY * fastest]) + midpoints([fastest] + above)
                                  + [TYPICAL_SLEW])
        self.say(f"calibrate {len(wanted['rise'])} edges a direction at {reference * 1e15:.2f} fF")
        rows = {}
        for key, calibration in calibrations.items():
            mine = {edge: wanted[edge] for edge in EDGES if side_key(arc["sides"][edge]) == key}
            rows.update(calibration.run(mine))
        pin_record["fastest_stage_edge"] = {edge: calibration_of[edge].fastest[edge] for edge in EDGES}
        pin_record["calibration_load"] = reference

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
        all_loads = sorted(loads + midpoints(loads))
        self.simulate(grids, pin, edges_out, {edge: list(range(len(grids[edge].rows))) for edge in EDGES}, all_loads, settle)

        report = []
        for round_number in range(1, tables.MAX_ROUNDS + 1):
            pending = {}
            for edge, grid in grids.items():
                found = grid.check()
                slew_split, load_split = tables.split(found)
                if not slew_split and not load_split:
                    continue
                pending[edge] = (slew_split, load_split)
            if not pending:
                break
            self.say(f"refinement round {round_number}: " + ", ".join(
                f"{edge} splits {len(a)} slew and {len(b)} load intervals" for edge, (a, b) in pending.items()))
            self.refine(grids, pending, pin, edges_out, settle)
        for edge, grid in grids.items():
            found = grid.check(fraction=1.0)
            worst = {}
            for score, quantity, slew, load, simulated, interpolated, _, _ in found:
                if quantity not in worst:
                    worst[quantity] = {"error_of_bound": score, "slew": slew, "load": load, "simulated": simulated,
                                       "interpolated": interpolated}
            report.append({"edge": edge, "test_points": len(found) // 2, "rows": len(grid.grid_rows),
                           "loads": len(grid.grid_loads), "worst": worst, "index_spread": index_spread(grid)})
        arc["refinement"] = report

        for edge, grid in grids.items():
            out = edges_out[edge]
            for quantity, name in (("delay", f"cell_{out}"), ("out_slew", f"{out}_transition")):
                index_1, index_2, values = grid.table(quantity)
                tables.strictly_rising(index_1, f"{self.where} {name} index_1")
                tables.strictly_rising(index_2, f"{self.where} {name} index_2")
                arc["tables"][name] = {"index_1": index_1, "index_2": index_2, "values": values}
            waveform_rows = sorted(grid.grid_rows, key=lambda index: grid.rows[index].slew)
            pin_record.setdefault("waveforms", {})[edge] = {
                "index_1": [grid.rows[index].slew for index in waveform_rows], "index_2": shares(),
                "values": [grid.rows[index].times for index in waveform_rows],
                "drivers": [grid.rows[index].driver for index in waveform_rows]}

        self.say("internal energy by supply")
        arc["internal_power"] = self.internal_power(grids, pin, edges_out, record)
        self.say("straight-ramp comparison")
        arc["ramp_shift"] = self.ramp_shift(grids, pin, edges_out, settle)
        self.say("capacitance by both methods")
        pin_record["capacitance"] = self.capacitance(grids, pin, settle, [loads[0], reference, loads[-1]], edges_out)
        self.say("drive fit")
        arc["drive"] = self.drive(grids, pin, edges_out, settle, pin_record["capacitance"]["liberty"]["capacitance"], max_cap)
        return pin_record, arc

    def choose_sides(self, pin, edges_out, sides):
        """For each edge, the side state with the greatest mean delay over the probe loads, its probe and every mean."""
        probes = self.probe(pin, edges_out, sides)
        chosen, probe, means = {}, {}, {}
        for edge in EDGES:
            delays = {index: [point["delay"] for point in probes[index][edge]] for index in range(len(sides))}
            best = slowest(delays)
            chosen[edge], probe[edge] = sides[best], probes[best][edge]
            means[edge] = [{"side": side, "mean_delay": float(np.mean(delays[index]))} for index, side in enumerate(sides)]
        return chosen, probe, means

    def probe(self, pin, edges_out, sides):
        """{side index: {edge: [point]}} over the probe loads, one deck a side state."""
        vdd = self.corner.vdd
        decks = []
        for side in sides:
            passes = []
            for index, load in enumerate(PROBE_LOADS):
                for edge in EDGES:
                    settle = PROBE_SETTLE + 60e3 * load
                    passes.append(edge_pass(self.bench, "stage", edge, UNSHAPED, load, 20e-12, settle,
                                            point_measures(f"p{index}{edge[0]}", vdd, edge, edges_out[edge], charges=False)))
            bench = self.bench.with_side(side)
            state = f" with {logic.condition(side)}" if side else ""
            decks.append(bench.deck(f"probe of {self.where} pin {pin}{state}", [bench.circuit("stage", pin)], passes))
        found = {}
        for number, values in enumerate(self.runner.run(decks, step="probe")):
            found[number] = {edge: [point_result(values, f"p{index}{edge[0]}", vdd, edge, charges=False)
                                    for index, _ in enumerate(PROBE_LOADS)] for edge in EDGES}
        return found

    def simulate(self, grids, pin, edges_out, row_sets, loads_by, settle):
        """Every (row, load) pair asked for, in decks of passes, grouped by driver and side state."""
        vdd = self.corner.vdd
        jobs = {}
        for edge, grid in grids.items():
            row_list = row_sets[edge]
            load_list = loads_by if isinstance(loads_by, list) else loads_by[edge]
            for row_number in row_list:
                row = grid.rows[row_number]
                for load in load_list:
                    if (row_number, load) in grid.points:
                        continue
                    jobs.setdefault((row.driver, side_key(grid.bench.side)), []).append((edge, row_number, row, load))
        decks, plans = [], []
        for (kind, _), entries in jobs.items():
            bench = grids[entries[0][0]].bench
            if kind == "resistor":
                ohms = resistors_at_loads(self.runner, bench, pin, {(edge, number, load): (row, load)
                                                                    for edge, number, row, load in entries},
                                          settle, self.where)
            for start in range(0, len(entries), tables.PASSES_PER_DECK):
                chunk = entries[start:start + tables.PASSES_PER_DECK]
                passes = []
                for index, (edge, number, row, load) in enumerate(chunk):
                    measures = point_measures(f"g{index}", vdd, edge, edges_out[edge], charges=(kind == "stage"))
                    value = ohms[(edge, number, load)] if kind == "resistor" else row.value
                    one = edge_pass(bench, kind, edge, value, load, row.slew, settle(load), measures)
                    one.measures += power.energy_measures(f"g{index}", bench, edge_start(), one.stop, edges_out[edge])
                    passes.append(one)
                state = f" with {logic.condition(bench.side)}" if bench.side else ""
                decks.append(bench.deck(f"timing of {self.where} pin {pin}{state}, {kind} rows, "
                                        f"part {start // tables.PASSES_PER_DECK + 1}", [bench.circuit(kind, pin)], passes))
                plans.append((kind, bench, chunk, [one.stop for one in passes]))
        for (kind, bench, chunk, stops), values in zip(plans, self.runner.run(decks, step="tables")):
            for index, ((edge, row_number, row, load), stop) in enumerate(zip(chunk, stops)):
                result = point_result(values, f"g{index}", vdd, edge, charges=(kind == "stage"))
                check_index(row, load, result["in_slew"], f"{self.where} pin {pin}")
                result["energy"] = power.energy_result(values, f"g{index}", bench, edge_start(), stop)
                grids[edge].points[(row_number, load)] = result

    def refine(self, grids, pending, pin, edges_out, settle):
        new_targets = {}
        load_plan = {}
        for edge, (slew_split, load_split) in pending.items():
            grid = grids[edge]
            rows_sorted = sorted(grid.grid_rows, key=lambda index: grid.rows[index].slew)
            loads_sorted = sorted(grid.grid_loads)
            mid_rows = {}
            for index, row in enumerate(grid.rows):
                if index not in grid.grid_rows:
                    mid_rows[index] = row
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
        rows = {}
        for edge, wanted in new_targets.items():
            rows.update(grids[edge].calibration.run({edge: wanted}))
        row_sets, loads_by = {}, {}
        for edge, grid in grids.items():
            for row in rows.get(edge, []):
                grid.row_index(row)
            all_loads = sorted(set(grid.grid_loads) | set(load for _, load in grid.points) | set(load_plan.get(edge, [])))
            row_sets[edge] = list(range(len(grid.rows)))
            loads_by[edge] = all_loads
        self.simulate(grids, pin, edges_out, row_sets, loads_by, settle)

    def ramp_shift(self, grids, pin, edges_out, settle):
        vdd = self.corner.vdd
        passes, plan = [], []
        for edge, grid in grids.items():
            for row_number in grid.grid_rows:
                row = grid.rows[row_number]
                for load in grid.grid_loads:
                    tag = f"r{len(plan)}"
                    passes.append(edge_pass(self.bench, "ramp", edge, row.slew / 0.6, load, row.slew, settle(load),
                                            point_measures(tag, vdd, edge, edges_out[edge], charges=False)))
                    plan.append((edge, row_number, load, tag))
        decks, chunks = [], []
        for edge, grid in grids.items():
            mine = [number for number, item in enumerate(plan) if item[0] == edge]
            for start in range(0, len(mine), tables.PASSES_PER_DECK):
                part = mine[start:start + tables.PASSES_PER_DECK]
                decks.append(grid.bench.deck(f"straight ramps into {self.where} pin {pin}, {edge}, part "
                                             f"{start // tables.PASSES_PER_DECK + 1}", [grid.bench.circuit("resistor", pin)],
                                             [passes[number] for number in part]))
                chunks.append([plan[number] for number in part])
        shifts = {}
        for chunk, values in zip(chunks, self.runner.run(decks, step="ramp")):
            for edge, row_number, load, tag in chunk:
                ramp = point_result(values, tag, vdd, edge, charges=False)
                real = grids[edge].points[(row_number, load)]
                out = edges_out[edge]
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

    def capacitance(self, grids, pin, settle, loads, edges_out):
        vdd = self.corner.vdd
        low, high = capacitance.CHARGE_TIMES
        passes, plan, unmatched = {}, [], []
        for load in loads:
            for edge, grid in grids.items():
                # each resistor is calibrated at the load where it is compared, to the stage row's pin slew there
                if load == grid.calibration.load:
                    at_load = grid.calibration
                else:
                    at_load = Calibration(self.runner, grid.bench, pin, load, settle(load), log=self.log)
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
                capacitance.check_resistors([row.slew for row in resistors])
                reached = {row.target: row for row in resistors}
                for stage_row, target in zip(matched, targets):
                    if target not in reached:
                        continue
                    resistor_row = reached[target]
                    tag = f"c{len(plan)}"
                    measures = resistor_measures(tag, vdd, edge) + point_measures(f"{tag}x", vdd, edge, edges_out[edge])
                    passes.setdefault(edge, []).append(edge_pass(grid.bench, "resistor", edge, resistor_row.value, load,
                                                                 resistor_row.slew, settle(load), measures))
                    plan.append((edge, stage_row, resistor_row, load, tag))
        decks = [grids[edge].bench.deck(f"series-resistor capacitance of {self.where} pin {pin}, {edge}",
                                        [grids[edge].bench.circuit("resistor", pin)], edge_passes)
                 for edge, edge_passes in passes.items()]
        values = {}
        for found in self.runner.run(decks, step="capacitance"):
            values.update(found)
        comparison = []
        for edge, stage_row, resistor_row, load, tag in plan:
            series = resistor_result(values, tag, resistor_row.value)
            if stage_row is None:
                charge, driver = point_result(values, f"{tag}x", vdd, edge), "resistor"
            else:
                charge, driver = grids[edge].points[(stage_row, load)], "stage"
            for swing in tables.SWINGS:
                comparison.append({"edge": edge, "swing": swing, "load": load, "ohms": resistor_row.value,
                                   "series_slew": series["slew"], "charge_slew": charge["in_slew"], "charge_driver": driver,
                                   "series": series["cap"][swing], "charge": charge["charge_cap"][swing],
                                   "spread": capacitance.spread(series["cap"][swing], charge["charge_cap"][swing])})
        reference = loads[1]
        band = {}
        for edge, grid in grids.items():
            for swing in tables.SWINGS:
                points = [(grid.rows[row].slew, result["charge_cap"][swing]) for (row, load), result in grid.points.items()
                          if load == reference and "charge_cap" in result]
                band[(edge, swing)] = capacitance.band_mean(points, *RING_BAND)
        liberty = {"rise_capacitance": band[("rise", "20_80")], "fall_capacitance": band[("fall", "20_80")]}
        liberty["capacitance"] = (liberty["rise_capacitance"] + liberty["fall_capacitance"]) / 2
        return {"comparison": comparison, "unmatched": unmatched, "band": {"slews": list(RING_BAND), "load": reference},
                "band_values": {f"{edge}_{swing}": value for (edge, swing), value in band.items()}, "liberty": liberty,
                "rows": {edge: [grid.rows[row].asdict() for row in grid.grid_rows if grid.rows[row].driver == "stage"
                                and RING_BAND[0] <= grid.rows[row].slew <= RING_BAND[1]] for edge, grid in grids.items()}}

    def isolated_capacitance(self, pin, pin_record, asserted):
        """The data pin's charge over swing with isolation asserted, at the ring-band stage rows, and the larger kept."""
        vdd = self.corner.vdd
        bench = self.bench.with_side(asserted)
        load = pin_record["capacitance"]["band"]["load"]
        passes, plan = [], []
        for edge, rows in pin_record["capacitance"]["rows"].items():
            for row in rows:
                tag = f"s{len(plan)}"
                passes.append(edge_pass(bench, "stage", edge, row["value"], load, row["slew"], 100e-12,
                                        point_measures(tag, vdd, edge, None)))
                plan.append((edge, tag))
        if not plan:
            raise UpwaveError(f"{self.where}: pin {pin} has no stage row in the ring band to measure with isolation asserted")
        deck = bench.deck(f"capacitance of {self.where} pin {pin} with {logic.condition(asserted)}",
                          [bench.circuit("stage", pin)], passes)
        values = self.runner.run([deck], step="capacitance")[0]
        points = {edge: [] for edge in EDGES}
        for edge, tag in plan:
            result = point_result(values, tag, vdd, edge, outputs=False)
            points[edge].append((result["in_slew"], result["charge_cap"]["20_80"]))
        isolated = {f"{edge}_capacitance": capacitance.band_mean(points[edge], *RING_BAND) for edge in EDGES}
        isolated["capacitance"] = (isolated["rise_capacitance"] + isolated["fall_capacitance"]) / 2
        sensitised = dict(pin_record["capacitance"]["liberty"])
        pin_record["capacitance"]["isolation"] = {"when": logic.condition(asserted), "asserted": isolated,
                                                  "off": sensitised}
        pin_record["capacitance"]["liberty"] = capacitance.larger(sensitised, isolated)

    def internal_power(self, grids, pin, edges_out, record):
        """{port: {rise_power, fall_power}} of internal energy over each edge's grid, by output edge."""
        power_ports = [port for port, role in record["supplied"].items() if role in cells.POWER_ROLES]
        charger = record["rails"]["power"]
        found = {port: {} for port in power_ports}
        for edge, grid in grids.items():
            side = grid.bench.side
            before = power.state_power(record["leakage"], initial(pin, edge, side))
            after = power.state_power(record["leakage"], final(pin, edge, side))
            volts = {supply["port"]: supply["volts"] for supply in grid.bench.supplies()}
            by_port = power.power_tables(grid, power_ports, volts, edges_out[edge], charger, before, after)
            for port, table in by_port.items():
                found[port][f"{edges_out[edge]}_power"] = table
        return found

    def drive(self, grids, pin, edges_out, settle, pin_cap, max_cap):
        vdd = self.corner.vdd
        loads = geometric(2 * pin_cap, max_cap, DRIVE_LOADS)
        row_sets = {edge: [grid.row_index(grid.typical)] for edge, grid in grids.items()}
        self.simulate(grids, pin, edges_out, row_sets, loads, settle)
        fits = {}
        for edge, grid in grids.items():
            row = grid.row_index(grid.typical)
            points = [grid.points[(row, load)] for load in loads]
            out = edges_out[edge]
            fits[out] = {"input_slew": grid.typical.slew, "loads": loads,
                         "20_80": drive.fit(loads, [point["out_slew"] for point in points], "20_80", vdd),
                         "0_50": drive.fit(loads, [point["delay"] for point in points], "0_50", vdd)}
        return fits


def index_spread(grid):
    """{driver: the largest share by which a point's pin slew differs from its row's index, with where}."""
    found = {}
    for (number, load), result in grid.points.items():
        row = grid.rows[number]
        share = result["in_slew"] / row.slew - 1
        if row.driver not in found or abs(share) > abs(found[row.driver]["share"]):
            found[row.driver] = {"share": share, "slew": row.slew, "load": load, "pin_slew": result["in_slew"]}
    return found


def save(record, path):
    write_atomic(path, json.dumps(record, indent=1))
