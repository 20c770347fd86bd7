import re

from liberty.parser import parse_liberty

from . import UpwaveError

TIME_UNITS = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9}
CAP_UNITS = {"ff": 1e-15, "pf": 1e-12}
POWER_UNITS = {"1pW": 1e-12, "10pW": 1e-11, "100pW": 1e-10, "1nW": 1e-9, "1uW": 1e-6}
VOLTAGE_UNITS = {"1V": 1.0, "1mV": 1e-3}
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")
COPIED = ("delay_model", "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
          "pulling_resistance_unit", "default_max_transition", "nom_process", "nom_temperature", "nom_voltage",
          "slew_derate_from_library", "default_operating_conditions") + THRESHOLDS


def text_value(value):
    return value.value if hasattr(value, "value") else value


def read(corner):
    """The kit Liberty's library-level attributes, read with liberty-parser."""
    path = corner.liberty
    if not path.is_file():
        raise UpwaveError(f"corner {corner.name}: kit Liberty {path} is missing")
    text = path.read_text(errors="replace")
    first_cell = re.search(r"^\s*cell\s*\(", text, re.M)
    if not first_cell:
        raise UpwaveError(f"{path} has no cell group")
    try:
        library = parse_liberty(text[:first_cell.start()] + "\n}\n")
    except Exception as error:
        raise UpwaveError(f"liberty-parser could not read the header of {path}: {error}") from None
    header = {"name": str(text_value(library.args[0])), "attributes": {}, "voltage_map": []}
    for name in COPIED:
        value = library.get(name)
        if value is None:
            raise UpwaveError(f"{path}: header lacks {name}")
        header["attributes"][name] = text_value(value)
    unit = library.get("capacitive_load_unit")
    header["capacitive_load_unit"] = [float(unit[0]), str(text_value(unit[1]))]
    for attribute in library.attributes:
        if attribute.name == "voltage_map":
            header["voltage_map"].append((str(text_value(attribute.value[0])), float(attribute.value[1])))
    conditions = [group for group in library.groups if group.group_name == "operating_conditions"]
    if not conditions:
        raise UpwaveError(f"{path}: no operating_conditions group")
    group = conditions[0]
    header["operating_conditions"] = {"name": str(text_value(group.args[0])),
                                      **{key: text_value(group.get(key)) for key in ("voltage", "process", "temperature", "tree_type")}}
    check(header, corner)
    return header


def check(header, corner):
    conditions = header["operating_conditions"]
    if abs(float(conditions["voltage"]) - corner.vdd) > 1e-6 or abs(float(conditions["temperature"]) - corner.temp) > 1e-6:
        raise UpwaveError(f"corner {corner.name} ({corner.vdd} V, {corner.temp} C) has no kit Liberty of matching voltage "
                          f"and temperature: {corner.liberty.name} is {conditions['voltage']} V, {conditions['temperature']} C")
    time_unit = str(header["attributes"]["time_unit"])
    if time_unit not in TIME_UNITS:
        raise UpwaveError(f"unknown time_unit {time_unit}")
    for name, known in (("leakage_power_unit", POWER_UNITS), ("voltage_unit", VOLTAGE_UNITS)):
        if str(header["attributes"][name]) not in known:
            raise UpwaveError(f"unknown {name} {header['attributes'][name]}")
    if header["capacitive_load_unit"][1].lower() not in CAP_UNITS:
        raise UpwaveError(f"unknown capacitive_load_unit {header['capacitive_load_unit']}")


def seconds(header):
    return TIME_UNITS[str(header["attributes"]["time_unit"])]


def farads(header):
    scale, name = header["capacitive_load_unit"]
    return scale * CAP_UNITS[name.lower()]


def threshold(header, name):
    return float(header["attributes"][name]) / 100.0


def watts(header):
    return POWER_UNITS[str(header["attributes"]["leakage_power_unit"])]


def joules(header):
    """Liberty's internal energy unit, the capacitive load unit times the voltage unit squared."""
    return farads(header) * VOLTAGE_UNITS[str(header["attributes"]["voltage_unit"])] ** 2
