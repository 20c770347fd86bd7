import re
from pathlib import Path

import jinja2

from . import UpwaveError, header
from .tables import strictly_rising

TEMPLATES = Path(__file__).resolve().parent / "templates"
TABLE_ORDER = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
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


def powered_by(record, netlist_text):
    """The power and ground ports that reach a device terminal, not only a rail or a well."""
    devices = [line.split() for line in netlist_text.splitlines() if line[:1].upper() == "X"]
    terminals = {node for tokens in devices for node in tokens[1:4:2]}
    power = [port for port, role in record["supplies"].items() if role in ("primary_power", "backup_power") and port in terminals]
    ground = [port for port, role in record["supplies"].items() if role in ("primary_ground", "backup_ground") and port in terminals]
    if len(power) != 1 or len(ground) != 1:
        raise UpwaveError(f"{record['cell']}: devices reach power {power} and ground {ground}; one of each is handled")
    return power[0], ground[0]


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


def library(name, kit, corner, records):
    kit_header = header.read(corner)
    seconds = header.seconds(kit_header)
    farads = header.farads(kit_header)
    templates, waveforms, cells = {}, [], []
    waveform_template = {"name": "driver_waveform_template", "variable_1": "input_net_transition",
                         "variable_2": "normalized_voltage", "index_1": "1, 2", "index_2": "1, 2"}
    for record in records:
        if record["corner"] != corner.name:
            raise UpwaveError(f"{record['cell']}: record is for {record['corner']}, not {corner.name}")
        netlist_text = Path(record.get("netlist", "")).read_text() if record.get("netlist") else ""
        power, ground = powered_by(record, netlist_text)
        short = record["cell"].split("__", 1)[-1]
        cell = {"name": record["cell"], "area": area(kit, record["cell"]), "pins": [],
                "pg_pins": [{"name": port, "type": role} for port, role in record["supplies"].items()]}
        for pg in cell["pg_pins"]:
            if pg["type"] not in PG_TYPES:
                raise UpwaveError(f"{record['cell']}: supply {pg['name']} has unknown role {pg['type']}")
        for pin_name in record["inputs"]:
            pin = record["pins"].get(pin_name)
            if pin is None:
                raise UpwaveError(f"{record['cell']}: input {pin_name} was not characterised")
            caps = pin["capacitance"]["liberty"]
            entry = {"name": pin_name, "direction": "input", "power": power, "ground": ground,
                     **{key: f"{caps[key] / farads:.7g}" for key in ("capacitance", "rise_capacitance", "fall_capacitance")}}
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
                     "function": record["function"][output],
                     "max_capacitance": f"{min(arc['max_capacitance'] for arc in arcs) / farads:.7g}", "timings": []}
            for arc in arcs:
                timing = {"related_pin": arc["pin"], "sense": arc["sense"], "type": arc["timing_type"],
                          "when": arc.get("when", ""), "tables": []}
                for table_name in TABLE_ORDER:
                    table = arc["tables"].get(table_name)
                    if table is None:
                        raise UpwaveError(f"{record['cell']}: arc {arc['pin']} to {output} lacks {table_name}")
                    what = f"{record['cell']} {arc['pin']}->{output} {table_name}"
                    strictly_rising(table["index_1"], f"{what} index_1")
                    strictly_rising(table["index_2"], f"{what} index_2")
                    shape = f"{len(table['index_1'])}x{len(table['index_2'])}"
                    template_name = f"delay_template_{shape}"
                    templates[template_name] = {"name": template_name, "variable_1": "input_net_transition",
                                                "variable_2": "total_output_net_capacitance",
                                                "index_1": ", ".join(str(k + 1) for k in range(len(table["index_1"]))),
                                                "index_2": ", ".join(str(k + 1) for k in range(len(table["index_2"])))}
                    timing["tables"].append({"name": table_name, "template": template_name,
                                             "index_1": numbers(table["index_1"], seconds),
                                             "index_2": numbers(table["index_2"], farads),
                                             "data": matrix(table["values"], seconds)})
                entry["timings"].append(timing)
            cell["pins"].append(entry)
        cells.append(cell)
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    return environment.get_template("library.lib.j2").render(
        name=name, attributes=kit_header["attributes"], cap_unit=kit_header["capacitive_load_unit"],
        conditions=kit_header["operating_conditions"], voltage_map=kit_header["voltage_map"],
        templates=[waveform_template, *sorted(templates.values(), key=lambda t: t["name"])],
        waveforms=waveforms, cells=cells)
