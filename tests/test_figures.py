import math
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from liberty.parser import parse_liberty

from upwave import liberty, ngspice, readers, reports
from upwave.characterise import Characterisation
from upwave.kit import Corner, Kit

CASES = Path(__file__).resolve().parent / "cases"
SWITCH = CASES / "switch_cells"
DRIVER = "switch__inv_driver"
SLOWER_EDGE = {"switch__inv_strong_pulldown": "rise", "switch__inv_strong_pullup": "fall"}
POWER_ROLES = ("primary_power", "backup_power", "nwell")
SUPPLIES = {"KAPWR": "backup_power", "VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
CORNER = Corner("tt_025C_1v80", "tt", 1.8, 25.0, SWITCH / "header.lib")
VDD = CORNER.vdd
UNITS = {"ps": 1e-12, "ns": 1e-9, "ff": 1e-15, "pf": 1e-12}
DEVICE = re.compile(r"^X\S*\s+Y\s+\S+\s+\S+\s+\S+\s+(pullup|pulldown)\s+r=(\S+)", re.M | re.I)
PIN_SLEW = 50e-12
PIN_START = 50e-12


def switch_kit():
    # magicrc, layouts and the kit netlist are read by extraction only
    return Kit("switch_cells", "switch_cells", "switch_cells", CASES / "no_devices.lib", SWITCH, SWITCH, SWITCH,
               SWITCH / "cells.v", SWITCH / "primitives.v", SWITCH / "cells.lef", dict(SUPPLIES), {CORNER.name: CORNER})


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    work = tmp_path_factory.mktemp("figures")
    extracted = work / "extracted"
    extracted.mkdir()
    for netlist in SWITCH.glob("*.spice"):
        shutil.copy(netlist, extracted)
    kit = switch_kit()
    runner = ngspice.Runner(work / "build", jobs=2, log=lambda text: None)

    def characterise(name):
        return Characterisation(runner, kit, CORNER, name, extracted=extracted, log=lambda text: None,
                                driver=DRIVER).run()

    with ThreadPoolExecutor(max_workers=len(SLOWER_EDGE)) as pool:
        records = dict(zip(SLOWER_EDGE, pool.map(characterise, SLOWER_EDGE)))
    written = work / "switch_cells.lib"
    written.write_text(liberty.library("switch_cells", kit, CORNER, list(records.values())))
    library = parse_liberty(written.read_text())
    return SimpleNamespace(runner=runner, records=records, library=library)


def text(value):
    return str(getattr(value, "value", value))


def seconds(library):
    number, unit = re.fullmatch(r"([\d.]+)\s*(\w+)", text(library["time_unit"])).groups()
    return float(number) * UNITS[unit.lower()]


def farads(library):
    scale, unit = library["capacitive_load_unit"]
    return float(scale) * UNITS[text(unit).lower()]


def pin(built, cell, name):
    return built.library.get_group("cell", cell).get_group("pin", name)


def output_resistors(cell):
    """Ohms of the output stage's pull-up (output rise) and pull-down (output fall)."""
    devices = dict(DEVICE.findall((SWITCH / f"{cell}.spice").read_text()))
    return {"rise": readers.spice_number(devices["pullup"]), "fall": readers.spice_number(devices["pulldown"])}


def report_resistances(record):
    """{(output edge, swing): ohms} from the drive table of the lab report."""
    shown, heading = {}, None
    for line in reports.text(record).splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if "R eff (kOhm)" in cells:
            heading = cells
        elif heading and line.startswith("|---"):
            continue
        elif heading and line.startswith("|"):
            row = dict(zip(heading, cells))
            shown[(row["output edge"], row["swing"])] = float(row["R eff (kOhm)"]) * 1e3
        else:
            heading = None
    return shown


def charge_deck(record, edge):
    nodes = []
    for port in record["ports"]:
        if port in record["supplies"]:
            nodes.append("vdd" if record["supplies"][port] in POWER_ROLES else "0")
        else:
            nodes.append(port.lower())
    low, high = (0.0, VDD) if edge == "rise" else (VDD, 0.0)
    ramp = PIN_SLEW / 0.6
    start, end = (low + share * (high - low) for share in (0.2, 0.8))
    return ngspice.Deck(f"pin charge of {record['cell']}, {edge}", "\n".join([
        f"* pin charge of {record['cell']} on a {edge} ramp",
        f'.include "{record["netlist"]}"',
        f".temp {CORNER.temp}",
        ".options reltol=1e-4",
        f"vdd vdd 0 {VDD}",
        f"vin in 0 pwl(0 {low} {PIN_START:.6g} {low} {PIN_START + ramp:.6g} {high})",
        "vsense in a 0",
        f"xdut {' '.join(nodes)} {record['cell']}",
        f"cload y 0 {record['pins']['A']['calibration_load']:.6g}",
        ".control",
        "set num_threads=1",
        "stop after 20000",
        "tran 0.05p 400p",
        f"meas tran t20 when v(a)={start:.6g} {edge}=1",
        f"meas tran t80 when v(a)={end:.6g} {edge}=1",
        "meas tran charge integ i(vsense) from=$&t20 to=$&t80",
        'echo "@@ charge $&charge"',
        'echo "@@end"',
        ".endc",
        ".end", ""]), expects=("charge",), models=False)


@pytest.fixture(scope="module")
def pin_charge(built):
    """Farads over the 20-80% swing of a straight 50 ps ramp at the pin, from each cell's own netlist."""
    plan = [(cell, edge) for cell in built.records for edge in ("rise", "fall")]
    values = built.runner.run([charge_deck(built.records[cell], edge) for cell, edge in plan])
    return {key: abs(value["charge"]) / (0.6 * VDD) for key, value in zip(plan, values)}


@pytest.mark.parametrize("cell, slower", SLOWER_EDGE.items())
def test_max_capacitance_at_slower_edge(built, cell, slower):
    record = built.records[cell]
    probe = record["arcs"][0]["probe"]
    slews = {edge: np.asarray(probe[f"{edge}_transition"]) for edge in ("rise", "fall")}
    limit = record["max_transition"]

    # log-log between the two probe loads where the slower edge passes the limit
    worse = np.maximum(slews["rise"], slews["fall"])
    k = int(np.argmax(worse >= limit))
    share = math.log(limit / worse[k - 1]) / math.log(worse[k] / worse[k - 1])
    expected = probe["loads"][k - 1] * (probe["loads"][k] / probe["loads"][k - 1]) ** share
    written = float(pin(built, cell, "Y")["max_capacitance"]) * farads(built.library)

    # ratios throughout: pytest.approx's default absolute margin of 1e-12 would pass any farad or second
    assert k > 0 and worse[k - 1] < limit
    assert np.all(slews[slower][k - 1:k + 1] > 1.5 * slews["fall" if slower == "rise" else "rise"][k - 1:k + 1])
    assert expected * output_resistors(cell)[slower] * math.log(4) / limit == pytest.approx(1, rel=0.02)
    assert written / expected == pytest.approx(1, rel=1e-5)


@pytest.mark.parametrize("cell", SLOWER_EDGE)
def test_pin_capacitance_against_pin_charge(built, pin_charge, cell):
    written = pin(built, cell, "A")
    unit = farads(built.library)
    rise, fall = pin_charge[(cell, "rise")], pin_charge[(cell, "fall")]

    # the cell's own rise and fall difference is what a swap would have to hide behind
    assert abs(rise - fall) / min(rise, fall) > 0.1
    assert float(written["rise_capacitance"]) * unit / rise == pytest.approx(1, rel=0.02)
    assert float(written["fall_capacitance"]) * unit / fall == pytest.approx(1, rel=0.02)
    assert float(written["capacitance"]) * unit / ((rise + fall) / 2) == pytest.approx(1, rel=0.02)


@pytest.mark.parametrize("cell", SLOWER_EDGE)
def test_units_read_back(built, cell):
    record = built.records[cell]
    arc = record["arcs"][0]
    caps = record["pins"]["A"]["capacitance"]["liberty"]
    second, farad = seconds(built.library), farads(built.library)
    inputs, output = pin(built, cell, "A"), pin(built, cell, "Y")
    timing = output.get_group("timing")
    waveform = [group for group in built.library.get_groups("normalized_driver_waveform")
                if text(group["driver_waveform_name"]) == text(inputs["driver_waveform_rise"])][0]
    pairs = []

    # time
    for table in ("cell_rise", "fall_transition"):
        values = arc["tables"][table]["values"]
        i, j = len(values) // 2, len(values[0]) // 2
        pairs.append((timing.get_group(table).get_array("values")[i, j] * second, values[i][j]))
    pairs.append((timing.get_group("cell_fall").get_array("index_1")[0, -1] * second,
                  arc["tables"]["cell_fall"]["index_1"][-1]))
    pairs.append((waveform.get_array("values")[-1, -1] * second, record["pins"]["A"]["waveforms"]["rise"]["values"][-1][-1]))

    # capacitance
    for name in ("capacitance", "rise_capacitance"):
        pairs.append((float(inputs[name]) * farad, caps[name]))
    pairs.append((float(output["max_capacitance"]) * farad, arc["max_capacitance"]))
    pairs.append((timing.get_group("rise_transition").get_array("index_2")[0, -1] * farad,
                  arc["tables"]["rise_transition"]["index_2"][-1]))

    assert len(pairs) == 8
    for read, recorded in pairs:
        assert read / recorded == pytest.approx(1, rel=1e-6)


@pytest.mark.parametrize("cell", SLOWER_EDGE)
def test_drive_fit_against_resistors(built, cell):
    record = built.records[cell]
    drive = record["arcs"][0]["drive"]
    resistors = output_resistors(cell)
    shown = report_resistances(record)

    assert max(resistors.values()) / min(resistors.values()) >= 2
    for edge, ohms in resistors.items():
        for swing in ("20_80", "0_50"):
            assert drive[edge][swing]["resistance"] / ohms == pytest.approx(1, rel=0.05), (edge, swing)
            assert shown[(edge, swing.replace("_", "-") + "%")] / ohms == pytest.approx(1, rel=0.05), (edge, swing)
