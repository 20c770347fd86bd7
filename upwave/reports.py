import json
import re
from pathlib import Path

from . import UpwaveError
from .store import write_atomic


def table(headings, rows):
    lines = ["| " + " | ".join(headings) + " |", "|" + "---|" * len(headings)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def ps(value):
    return f"{value * 1e12:.2f}"


def ff(value):
    return f"{value * 1e15:.3f}"


SWING_ORDER = ("20_80", "0_50", "50_80")


def comparison_order(row):
    return (row["edge"] != "rise", row["load"], row["charge_slew"], SWING_ORDER.index(row["swing"]))


def spread_summary(comparison, band):
    groups = {}
    for row in sorted(comparison, key=lambda row: (row["edge"] != "rise", SWING_ORDER.index(row["swing"]), row["load"])):
        groups.setdefault((row["edge"], row["swing"], row["load"]), []).append(row)
    lines = []
    for (edge, swing, load), rows in groups.items():
        spreads = [row["spread"] * 100 for row in rows]
        inside = [row["spread"] * 100 for row in rows if band[0] <= row["charge_slew"] <= band[1]]
        mismatch = max(abs(row["series_slew"] / row["charge_slew"] - 1) * 100 for row in rows)
        lines.append([edge, swing.replace("_", "-") + "%", ff(load), len(rows), f"{min(spreads):+.1f} to {max(spreads):+.1f}",
                      f"{min(inside):+.1f} to {max(inside):+.1f}" if inside else "none", f"{mismatch:.2f}"])
    return lines


def text(record):
    short = record["cell"].split("__", 1)[-1]
    out = [f"# {short} at {record['corner']}", "",
           f"Made by `upwave characterise` from build/char/{record['corner']}/{record['cell']}.json "
           f"({record['vdd']} V, {record['temp']} C). Function: "
           + ", ".join(f"{pin} = {function}" for pin, function in record["function"].items()) + ".", ""]
    rails = record["rails"]
    out += [f"Stages: {record['stages']}. Devices are powered from {rails['power']} and {rails['ground']}; "
            "every supply port is driven from its own source.", ""]
    isolation = record.get("isolation")
    if isolation:
        out += [f"Isolation cell: {isolation['enable']} at {isolation['asserted']} holds the output at "
                f"{isolation['clamp']}; data pins {', '.join(isolation['data'])}.", ""]
    ports = sorted({port for state in record["leakage"] for port in state["power"]})
    out += ["Leakage by supply port, each from its own source at DC (pW):", "",
            table(["state", *ports], [[state["when"], *[f"{state['power'][port] * 1e12:.4f}" for port in ports]]
                                      for state in record["leakage"]]), ""]
    for pin_name, pin in record["pins"].items():
        caps = pin["capacitance"]
        band = caps["band"]
        out += [f"## Pin {pin_name}", "",
                f"Fastest same-family edge: rise {ps(pin['fastest_stage_edge']['rise'])} ps, fall "
                f"{ps(pin['fastest_stage_edge']['fall'])} ps, at a {ff(pin['calibration_load'])} fF load. "
                "Faster rows are driven through the series resistor.", "",
                f"Liberty capacitance from charge integration over slews of {ps(band['slews'][0])} to "
                f"{ps(band['slews'][1])} ps at {ff(band['load'])} fF: rise {ff(caps['liberty']['rise_capacitance'])} fF, "
                f"fall {ff(caps['liberty']['fall_capacitance'])} fF.", "",
                table(["edge", "swing", "band mean (fF)"],
                      [[key.split("_", 1)[0], key.split("_", 1)[1].replace("_", "-") + "%", ff(value)]
                       for key, value in caps["band_values"].items()]), "",
                "Series resistor against charge integration. Each resistor is calibrated at the load of its row to the "
                "pin slew of the stage-driven edge there, and both pin slews are given. Below the fastest stage edge the "
                "charge is integrated on the resistor-driven edge itself. Spread by edge, swing and load, over every "
                f"row and over the rows of the ring band ({ps(band['slews'][0])} to {ps(band['slews'][1])} ps):", "",
                table(["edge", "swing", "load (fF)", "rows", "spread (%)", "in the band (%)", "worst slew mismatch (%)"],
                      spread_summary(caps["comparison"], band["slews"])), "",
                table(["edge", "swing", "load (fF)", "R (kOhm)", "slew R (ps)", "charge driver", "slew (ps)",
                       "C series (fF)", "C charge (fF)", "spread (%)"],
                      [[row["edge"], row["swing"].replace("_", "-") + "%", ff(row["load"]), f"{row['ohms'] / 1e3:.2f}",
                        ps(row["series_slew"]), row["charge_driver"], ps(row["charge_slew"]), ff(row["series"]), ff(row["charge"]),
                        f"{row['spread'] * 100:+.1f}"] for row in sorted(caps["comparison"], key=comparison_order)]), ""]
        if caps.get("unmatched"):
            out += ["Stage rows that no series resistor reached within the calibration tolerance, so they have no "
                    "series-resistor value:", "",
                    table(["edge", "load (fF)", "target slew (ps)", "reached (ps)", "R (kOhm)"],
                          [[miss["edge"], ff(miss["load"]), ps(miss["target"]), ps(miss["reached"]),
                            f"{miss['value'] / 1e3:.2f}"] for miss in caps["unmatched"]]), ""]
        if caps.get("isolation"):
            isolated = caps["isolation"]
            out += [f"With isolation asserted ({isolated['when']}) against isolation off, by charge integration over "
                    "the ring band; the Liberty carries the larger:", "",
                    table(["figure", "off (fF)", "asserted (fF)"],
                          [[key, ff(isolated["off"][key]), ff(isolated["asserted"][key])]
                           for key in ("rise_capacitance", "fall_capacitance", "capacitance")]), ""]
    for arc in record["arcs"]:
        when = f", when {arc['when']}" if arc.get("when") else ""
        out += [f"## Arc {arc['pin']} to {arc['output']} ({arc['sense']}{when})", ""]
        if arc.get("side_delays"):
            out += ["Side states, mean delay over the probe loads; the tables use the slowest of each edge:", "",
                    table(["input edge", "side state", "mean delay (ps)", "used"],
                          [[edge, ", ".join(f"{pin}={level}" for pin, level in entry["side"].items()),
                            ps(entry["mean_delay"]), "yes" if entry["side"] == arc["sides"][edge] else ""]
                           for edge, entries in arc["side_delays"].items() for entry in entries]), ""]
        out += ["Internal energy by supply port over the grid, less leakage and, on the supply that charges it, "
                "the load's CV2 (fJ):", "",
                table(["supply", "table", "grid", "least", "greatest"],
                      [[port, name, f"{len(values['index_1'])} x {len(values['index_2'])}",
                        f"{min(map(min, values['values'])) * 1e15:.3f}", f"{max(map(max, values['values'])) * 1e15:.3f}"]
                       for port, tables_by in arc["internal_power"].items() for name, values in sorted(tables_by.items())]), "",
                f"max_capacitance {ff(arc['max_capacitance'])} fF, where the output slew reaches "
                f"{ps(record['max_transition'])} ps.", "", "Drive, fitted over "
                f"{len(next(iter(arc['drive'].values()))['loads'])} loads:", "",
                table(["output edge", "swing", "input slew (ps)", "current (uA)", "R eff (kOhm)",
                       "intercept (ps)", "residual rms (ps)"],
                      [[edge, swing.replace("_", "-") + "%", ps(fit["input_slew"]), f"{fit[swing]['current'] * 1e6:.1f}",
                        f"{fit[swing]['resistance'] / 1e3:.3f}", ps(fit[swing]["intercept"]),
                        ps(fit[swing]["residual_rms"])] for edge, fit in arc["drive"].items() for swing in ("20_80", "0_50")]), "",
                "Interpolation between grid points, worst test point after refinement (1.0 is the specification's bound):", "",
                table(["input edge", "grid", "test points", "table", "worst", "at slew (ps)", "at load (fF)"],
                      [[report["edge"], f"{report['rows']} x {report['loads']}", report["test_points"], quantity,
                        f"{worst['error_of_bound']:.2f}", ps(worst["slew"]), ff(worst["load"])]
                       for report in arc["refinement"] for quantity, worst in report["worst"].items()]), "",
                "Pin slew against the row's index, the largest difference over every simulated point:", "",
                table(["input edge", "driver", "index (ps)", "pin slew (ps)", "difference (%)", "at load (fF)"],
                      [[report["edge"], driver, ps(spread["slew"]), ps(spread["pin_slew"]), f"{spread['share'] * 100:+.2f}",
                        ff(spread["load"])] for report in arc["refinement"]
                       for driver, spread in sorted(report.get("index_spread", {}).items())]), "",
                "Shift against a straight ramp of the same 20-80% slew, over the grid (positive: the realistic edge is slower):", "",
                table(["table", "points", "median (%)", "worst (%)", "at slew (ps)", "at load (fF)"],
                      [[name, shift["points"], f"{shift['median_pct']:+.1f}", f"{shift['worst_pct']:+.1f}",
                        ps(shift["worst_slew"]), ff(shift["worst_load"])] for name, shift in arc["ramp_shift"].items()]), ""]
    return "\n".join(out)


def write(record, folder):
    if not record.get("pins") or not record.get("arcs"):
        raise UpwaveError(f"{record.get('cell')}: record has no pins or arcs to report")
    return write_atomic(Path(folder) / f"{record['cell'].split('__', 1)[-1]}.{record['corner']}.md", text(record))


def kit_medians(report_path):
    """{corner: (median percent, item text)} from the reference check of a signoff report.json."""
    path = Path(report_path)
    if not path.is_file():
        raise UpwaveError(f"signoff report {path} is missing; run signoff first")
    try:
        report = json.loads(path.read_text())
        check = report["checks"]["reference"]
        figures, items = check["figures"], check["items"]
    except (ValueError, KeyError, TypeError):
        raise UpwaveError(f"{path} has no reference check with figures and items") from None
    found = {}
    for name, figure in figures.items():
        match = re.fullmatch(r"kit_median_error_(.+)_extracted_pct", name)
        if not match:
            continue
        corner = match.group(1)
        text = next((item["text"] for item in items if item.get("name") == f"{corner}/extracted"), None)
        if text is None or not isinstance(figure.get("value"), (int, float)):
            raise UpwaveError(f"{path}: corner {corner} has a median figure but no item, or no value")
        found[corner] = (float(figure["value"]), text)
    if not found:
        raise UpwaveError(f"{path}: the reference check gives no kit median")
    return found


def cells_left_out(path):
    """[(cell, reasons)] from the list that liberty writes beside a library."""
    path = Path(path)
    if not path.is_file():
        raise UpwaveError(f"list of cells left out {path} is missing; run upwave liberty again")
    try:
        entries = json.loads(path.read_text())
        found = [(entry["cell"], entry["reasons"]) for entry in entries]
    except (ValueError, KeyError, TypeError):
        raise UpwaveError(f"{path} is not a list of cells left out, each with its reasons") from None
    for cell, reasons in found:
        if not isinstance(cell, str) or not cell or not isinstance(reasons, list) or not reasons \
                or not all(isinstance(reason, str) and reason for reason in reasons):
            raise UpwaveError(f"{path} is not a list of cells left out, each with its reasons")
    return found


def corner_study(corners, reports, left_out, left_out_lists, bound=10.0):
    """Markdown table of the kit median at each corner for each model set, and the cells each library left out."""
    medians = {models: kit_medians(path) for models, path in reports.items()}
    rows = []
    for corner in corners:
        row = [corner]
        for models in reports:
            if corner not in medians[models]:
                raise UpwaveError(f"the {models} report gives no kit median at {corner}")
            value, text = medians[models][corner]
            furthest = re.search(r"(\S+) is furthest, at ([\d.]+%)", text)
            row.append(f"{value:.2f}%" + (f" ({furthest.group(1).split('__', 1)[-1]} {furthest.group(2)})" if furthest else ""))
        row.append("left out: " + left_out[corner] if corner in left_out else "build/lib")
        rows.append(row)
    headings = ["corner", *[f"{models} models, median (furthest cell)" for models in reports], "library"]
    out = [f"Kit median error of delays and slews (signoff reference; bound {bound:g}%)", "", table(headings, rows), ""]

    # cells that each study library left out, which its median therefore does not judge
    missed = []
    for models in reports:
        for corner in corners:
            if corner not in left_out_lists.get(models, {}):
                raise UpwaveError(f"no list of cells left out is given for the {models} library at {corner}")
            missed += [[models, corner, cell.split("__", 1)[-1], "; ".join(reasons)]
                       for cell, reasons in cells_left_out(left_out_lists[models][corner])]
    out += ["Cells left out of the study libraries, and not judged in their medians", ""]
    out += [table(["models", "corner", "cell", "reason"], missed) if missed else "No cell is left out of any study library.", ""]
    return "\n".join(out)


def closure_cell(entry):
    return f"{entry['worst'] * 1e15:+.3f} ({entry['bound'] * 1e15:.2f})"


def csm_text(models, playbacks, verdicts, chains=()):
    """The current-source model report: each stage's tables and figures, each arc's playback against the netlist,
    and the chains of models against the chains of netlists."""
    out = ["# Current-source model", "",
           "Made by `upwave check csm`. Each arc's model holds a stage model for each channel-connected stage, joined through "
           "the internal node. A stage model holds the output current and the charge drawn into each of its nodes, as "
           "tables over its own input and output voltage, and over a live side node's level where it has one. "
           "Capacitances are charge over swing (fF): the input's with the output held at the rail it starts from, the "
           "output's with the input held at the rail it ends at, and each Miller term the charge put on one node by a "
           "swing of the other.", ""]
    rows = []
    for model in models:
        for stage in model["stages"]:
            closure = stage["closure"]
            held = stage.get("held")
            worst = {name: max((entry for key, entry in closure.items() if key.split()[0] == name),
                               key=lambda entry: abs(entry["worst"]) / entry["bound"], default=None)
                     for name in ("pin", "output", "held")}
            rows.append([model["cell"].split("__", 1)[-1], model["pin"], model["corner"], stage["stage"],
                         f"{stage['pin']} to {stage['output']}", f"{stage['grid'][0]:g} to {stage['grid'][-1]:g}",
                         len(stage["grid"]),
                         f"{held['node']}, {held['levels'][0]:g} to {held['levels'][-1]:g} V in {len(held['levels'])}" if held else "none",
                         *[closure_cell(worst[name]) if worst[name] else "" for name in ("pin", "output", "held")],
                         ", ".join(stage.get("stack", [])) or "none", "held" if not stage.get("stack") else "reported"])
    out += ["Stage tables and their closing columns, worst miss and bound (fC). A stage with a node inside its stack "
            "draws that node's charge through whichever devices conduct, so its charge depends on the path, and its "
            "closing column is reported rather than held:", "",
            table(["cell", "arc pin", "corner", "stage", "input to output", "volts", "points an axis", "live side node",
                   "input charge", "output charge", "side node charge", "stack nodes", "closure"], rows), ""]
    rows = [[model["cell"].split("__", 1)[-1], model["pin"], model["corner"], model["node_check"]["node"],
             f"{model['node_check']['from']:g} to {model['node_check']['to']:g}", ff_charge(model["node_check"]["cell"]),
             ff_charge(model["node_check"]["driving"]), ff_charge(model["node_check"]["fed"]),
             f"{model['node_check']['error'] * 1e15:+.3f}", "pass" if model["node_check"]["passed"] else "miss"]
            for model in models if model.get("node_check")]
    if rows:
        out += ["The internal node's charge (fC) in the whole cell with the node forced and ramped, net of the driving "
                "stage's current table, against the driving stage's output charge plus the fed stage's input charge "
                "(bound 0.18 fC):", "",
                table(["cell", "arc pin", "corner", "node", "volts", "whole cell", "driving stage", "fed stage",
                       "error", "verdict"], rows), ""]
    rows = []
    for model in models:
        for stage in model["stages"]:
            figures = stage["figures"]
            for edge in ("rise", "fall"):
                out_edge = "fall" if edge == "rise" else "rise"
                for swing in SWING_ORDER:
                    rows.append([model["cell"].split("__", 1)[-1], model["pin"], model["corner"], stage["stage"], edge,
                                 swing.replace("_", "-") + "%", ff(figures["input"][f"{edge}_{swing}"]),
                                 ff(figures["miller_pin_to_output"][f"{edge}_{swing}"]),
                                 ff(figures["output"][f"{out_edge}_{swing}"]),
                                 ff(figures["miller_output_to_pin"][f"{out_edge}_{swing}"])])
    out += ["Equivalent capacitances of each stage (fF); the output columns are for the output edge that the input edge "
            "causes, and a stage with a live side node is read at that node's rest level:", "",
            table(["cell", "arc pin", "corner", "stage", "input edge", "swing", "input", "Miller, input swing at output",
                   "output", "Miller, output swing at input"], rows), ""]
    single = [model for model in models if len(model["stages"]) == 1]
    out += ["Constant capacitors of the report column (fF), from the 20-80% figures; built for one-stage arcs only:", "",
            table(["cell", "corner", "pin to ground", "output to ground", "pin to output"],
                  [[model["cell"].split("__", 1)[-1], model["corner"], ff(model["stages"][0]["constant"]["pin"]),
                    ff(model["stages"][0]["constant"]["output"]), ff(model["stages"][0]["constant"]["miller"])]
                   for model in single]), ""]
    out += ["Worst error of each arc over the unseen cases, against the extracted netlist in the same driver chain "
            "(bound 5% or 2 ps, whichever is larger). The model column is gated; the constant capacitors and the "
            "Liberty tables (read at the netlist's pin slew and the case's load) are reported only. A case that takes "
            "the constant form past its table is left out of that column.", "",
            table(["cell", "corner", "arc", "cases", "model delay", "model slew", "constant delay", "constant slew",
                   "Liberty delay", "Liberty slew", "verdict"],
                  [[verdict["cell"].split("__", 1)[-1], verdict["corner"], verdict["arc"], verdict["cases"],
                    *[worst_text(verdict["worst"][form][quantity]) if form in verdict["worst"] else "not built"
                      for form in ("model", "constant", "liberty") for quantity in ("delay", "out_slew")],
                    verdict["verdict"]] for verdict in verdicts]), ""]
    if chains:
        out += ["Chains of cells, each cell as its model against each cell as its extracted netlist: delay from the "
                "first pin to the last output and the last output's slew (bound 5% or 2 ps):", "",
                table(["chain", "corner", "cells", "driver", "first pin edge", "load fF", "netlist delay ps", "model delay",
                       "netlist slew ps", "model slew", "verdict"],
                      [[entry["name"], entry["corner"], " > ".join(cell.split("__", 1)[-1] for cell in entry["cells"]),
                        entry["driver"].split("__", 1)[-1], entry["edge"], ff(entry["load"]),
                        ps(entry["netlist"]["delay"]), percent(entry["model"]["delay"], entry["netlist"]["delay"]),
                        ps(entry["netlist"]["out_slew"]), percent(entry["model"]["out_slew"], entry["netlist"]["out_slew"]),
                        "pass" if not entry["misses"] else "miss"] for entry in chains]), ""]
    for playback in playbacks:
        forms = [form for form in ("model", "constant", "liberty") if all(form in case for case in playback["cases"])]
        rows = []
        for case in playback["cases"]:
            netlist = case["netlist"]
            rows.append([case["name"], case["driver"].split("__", 1)[-1], case["edge"], ps(netlist["in_slew"]),
                         ff(case["load"]), ps(netlist["delay"]), *[figure(case, form, "delay") for form in forms],
                         ps(netlist["out_slew"]), *[figure(case, form, "out_slew") for form in forms]])
        names = {"model": "model", "constant": "constant", "liberty": "Liberty"}
        out += [f"## {playback['cell'].split('__', 1)[-1]} {playback['arc']} at {playback['corner']}", "",
                table(["case", "driver", "pin edge", "pin slew ps", "load fF", "delay ps", *[names[form] for form in forms],
                       "output slew ps", *[names[form] for form in forms]], rows), ""]
    return "\n".join(out)


def ff_charge(value):
    return f"{value * 1e15:.3f}"


def figure(case, form, quantity):
    if case[form].get("inside") is False:
        return "past its table"
    return percent(case[form][quantity], case["netlist"][quantity])


def percent(found, reference):
    return f"{100 * (found - reference) / reference:+.2f}%"


def worst_text(entry):
    return f"{entry['error'] * 1e12:+.2f} ps ({entry['percent']:+.2f}%)"


def trip_cell(entry, label, edge):
    if label not in entry:
        return "not timed"
    item = next(item for item in entry[label]["trips"] if item["case"].endswith(f"{edge} trip"))
    return f"{ps(item['found'])} ({item['percent']:+.2f}%)"


def rings_text(results, bound=10.0):
    """Trips and stages of every ring against the ngspice ring."""
    rows = []
    for entry in results:
        simulated = entry["simulated"]
        for edge, time_name in (("rise", "high"), ("fall", "low")):
            rows.append([entry["ring"], entry["corner"], f"{edge} at the opened net", ps(simulated[time_name]),
                         trip_cell(entry, "sdf", edge), ps(entry["sums"][edge]), trip_cell(entry, "liberty", edge),
                         trip_cell(entry, "kit", edge)])
    text = ["# Ring check", "",
            "Each trip around an opened ring, from OpenSTA, against the matching high or low time of the opened net in "
            f"the ngspice ring, held to {bound:g}%. The gate is the run with the written Liberty, SPEF and SDF. The "
            "written Liberty with the SPEF alone (OpenSTA's own delay calculation) and the kit's shipped Liberty with the "
            "SPEF are given for comparison only. The sum of the SDF delays around the loop is the writer's own figure.", "",
            table(["ring", "corner", "trip", "ngspice ps", "OpenSTA with SDF", "SDF sum ps", "OpenSTA, Liberty and SPEF",
                   "OpenSTA, kit Liberty"], rows), ""]
    stage_rows, misses = [], []
    for entry in results:
        timed = {item["case"] + " " + item["quantity"]: item for item in entry["sdf"]["stages"]}
        for row in entry["simulated"]["stages"]:
            key = f"{entry['ring']} at {entry['corner']} {row['instance']} {row['in_edge']}"
            delay, slew = timed[f"{key} delay"], timed[f"{key} out_slew"]
            stage_rows.append([entry["ring"], entry["corner"], row["instance"], row["cell"].split("__", 1)[-1],
                               row["in_edge"], ps(row["delay"]), f"{delay['percent']:+.2f}%", ps(row["out_slew"]),
                               f"{slew['percent']:+.2f}%"])
            for item in (delay, slew):
                if not item["passed"]:
                    misses.append(item)
    text += [f"Each stage along the trips, cell delay from its input pin to its output pin and output slew at its output "
             f"pin, OpenSTA with SDF against the ngspice ring's mean over the six periods after the sixth:", "",
             table(["ring", "corner", "stage", "cell", "input", "ngspice delay ps", "delay error", "ngspice slew ps",
                    "slew error"], stage_rows), ""]
    text.append(f"Stages past {bound:g}%: " + (", ".join(f"{item['case']} {item['quantity']} {item['percent']:+.2f}%"
                                                        for item in misses) or "none") + ".")
    kit_problems = [line for entry in results for line in entry["kit_problems"]]
    if kit_problems:
        text += ["", "The kit's Liberty could not time: " + "; ".join(kit_problems) + "."]
    return "\n".join(text) + "\n"
