import re
from pathlib import Path

import jinja2

from . import UpwaveError, header
from .cells import POWER_ROLES
from .power import cell_leakage, power_down_function
from .tables import strictly_rising

TEMPLATES = Path(__file__).resolve().parent / "templates"
TABLE_ORDER = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
RECEIVER_ORDER = ("receiver_capacitance1_rise", "receiver_capacitance1_fall", "receiver_capacitance2_rise",
                  "receiver_capacitance2_fall")
POWER_ORDER = ("rise_power", "fall_power")
PG_TYPES = {"primary_power", "primary_ground", "backup_power", "backup_ground", "nwell", "pwell"}


def numbers(values, scale):
    return ", ".join(f"{value / scale:.7g}" for value in values)


def matrix(rows, scale):
    return ", \\\n".join(f'"{numbers(row, scale)}"' for row in rows)


def area(kit, cell):
    text = kit.lef.read_text(errors="replace")
    match = re.search(rf"^MACRO {re.escape(cell)}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.M | re.S)
    if not match:
        raise UpwaveError(f"{cell} has no SIZE in {kit.lef}")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def interpolation_misses(record):
    """Arcs whose worst test point between grid points lies past the specification's bound."""
    found = []
    for arc in record["arcs"]:
        for report in arc.get("refinement", []):
            for quantity, worst in report["worst"].items():
                if worst["error_of_bound"] > 1.0:
                    found.append(f"{arc['pin']}->{arc['output']} {report['edge']} input {quantity}: "
                                 f"{worst['error_of_bound']:.2f} of the bound at {worst['slew'] * 1e12:.4g} ps, "
                                 f"{worst['load'] * 1e15:.4g} fF")
    return found


def lookup(table, table_name, what, kind, templates, seconds, farads, unit):
    """A table group over input slew and output load, with its template added to templates."""
    strictly_rising(table["index_1"], f"{what} index_1")
    strictly_rising(table["index_2"], f"{what} index_2")
    shape = f"{len(table['index_1'])}x{len(table['index_2'])}"
    name = f"{kind}_template_{shape}"
    templates[name] = {"name": name, "group": "power_lut_template" if kind == "power" else "lu_table_template",
                       "variable_1": "input_transition_time" if kind == "power" else "input_net_transition",
                       "variable_2": "total_output_net_capacitance",
                       "index_1": ", ".join(str(k + 1) for k in range(len(table["index_1"]))),
                       "index_2": ", ".join(str(k + 1) for k in range(len(table["index_2"])))}
    return {"name": table_name, "template": name,
            "index_1": numbers(table["index_1"], seconds), "index_2": numbers(table["index_2"], farads),
            "data": matrix(table["values"], unit)}


def library(name, kit, corner, records):
    kit_header = header.read(corner)
    seconds = header.seconds(kit_header)
    farads = header.farads(kit_header)
    watts = header.watts(kit_header)
    joules = header.joules(kit_header)
    templates, waveforms, cells = {}, [], []
    waveform_template = {"name": "driver_waveform_template", "group": "lu_table_template", "variable_1": "input_net_transition",
                         "variable_2": "normalized_voltage", "index_1": "1, 2", "index_2": "1, 2"}
    for record in records:
        if record["corner"] != corner.name:
            raise UpwaveError(f"{record['cell']}: record is for {record['corner']}, not {corner.name}")
        for key in ("rails", "supplied", "leakage"):
            if key not in record:
                raise UpwaveError(f"{record['cell']}: record lacks {key}; characterise it again")
        power, ground = record["rails"]["power"], record["rails"]["ground"]
        power_ports = [port for port, role in record["supplied"].items() if role in POWER_ROLES]
        short = record["cell"].split("__", 1)[-1]
        isolation = record.get("isolation")
        cell = {"name": record["cell"], "area": area(kit, record["cell"]), "pins": [],
                "always_on": record["supplies"].get(power) == "backup_power", "isolation": bool(isolation),
                "pg_pins": [{"name": port, "type": role} for port, role in record["supplies"].items()],
                "cell_leakage": f"{cell_leakage(record['leakage'], power_ports) / watts:.7g}",
                "leakage": [{"when": state["when"], "pg_pin": port, "value": f"{state['power'][port] / watts:.7g}"}
                            for state in record["leakage"] for port in power_ports]}
        for pg in cell["pg_pins"]:
            if pg["type"] not in PG_TYPES:
                raise UpwaveError(f"{record['cell']}: supply {pg['name']} has unknown role {pg['type']}")
        for pin_name in record["inputs"]:
            pin = record["pins"].get(pin_name)
            if pin is None:
                raise UpwaveError(f"{record['cell']}: input {pin_name} was not characterised")
            caps = pin["capacitance"]["liberty"]
            entry = {"name": pin_name, "direction": "input", "power": power, "ground": ground, "isolation": "",
                     **{key: f"{caps[key] / farads:.7g}" for key in ("capacitance", "rise_capacitance", "fall_capacitance")}}
            if isolation:
                entry["isolation"] = "isolation_cell_enable_pin" if pin_name == isolation["enable"] else "isolation_cell_data_pin"
            for edge in ("rise", "fall"):
                wave = pin["waveforms"][edge]
                strictly_rising(wave["index_1"], f"{record['cell']} {pin_name} {edge} waveform index_1")
                waveform_name = f"{short}_{pin_name}_{edge}"
                entry[f"waveform_{edge}"] = waveform_name
                waveforms.append({"template": waveform_template["name"], "name": waveform_name,
                                  "index_1": numbers(wave["index_1"], seconds), "index_2": numbers(wave["index_2"], 1.0),
                                  "data": matrix(wave["values"], seconds)})
            cell["pins"].append(entry)
        for output in record["outputs"]:
            arcs = [arc for arc in record["arcs"] if arc["output"] == output]
            if not arcs:
                raise UpwaveError(f"{record['cell']}: output {output} has no characterised arc")
            entry = {"name": output, "direction": "output", "power": power, "ground": ground,
                     "function": record["function"][output], "power_down": power_down_function(power, ground),
                     "max_capacitance": f"{min(arc['max_capacitance'] for arc in arcs) / farads:.7g}", "timings": [],
                     "powers": []}
            for arc in arcs:
                timing = {"related_pin": arc["pin"], "sense": arc["sense"], "type": arc["timing_type"],
                          "when": arc.get("when", ""), "tables": []}
                for table_name in TABLE_ORDER + RECEIVER_ORDER:
                    table = arc["tables"].get(table_name)
                    if table is None:
                        raise UpwaveError(f"{record['cell']}: arc {arc['pin']} to {output} lacks {table_name}; characterise it again")
                    what = f"{record['cell']} {arc['pin']}->{output} {table_name}"
                    kind, unit = ("receiver", farads) if table_name in RECEIVER_ORDER else ("delay", seconds)
                    timing["tables"].append(lookup(table, table_name, what, kind, templates, seconds, farads, unit))
                entry["timings"].append(timing)
                for port in power_ports:
                    by_edge = arc.get("internal_power", {}).get(port)
                    if by_edge is None:
                        raise UpwaveError(f"{record['cell']}: arc {arc['pin']} to {output} has no internal energy from {port}")
                    group = {"related_pin": arc["pin"], "pg_pin": port, "when": arc.get("when", ""), "tables": []}
                    for table_name in POWER_ORDER:
                        what = f"{record['cell']} {arc['pin']}->{output} {table_name} from {port}"
                        if table_name not in by_edge:
                            raise UpwaveError(f"{what} is missing")
                        group["tables"].append(lookup(by_edge[table_name], table_name, what, "power", templates, seconds, farads, joules))
                    entry["powers"].append(group)
            cell["pins"].append(entry)
        cells.append(cell)
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    return environment.get_template("library.lib.j2").render(
        name=name, attributes=kit_header["attributes"], cap_unit=kit_header["capacitive_load_unit"],
        conditions=kit_header["operating_conditions"], voltage_map=kit_header["voltage_map"],
        templates=[waveform_template, *sorted(templates.values(), key=lambda t: t["name"])],
        waveforms=waveforms, cells=cells)
