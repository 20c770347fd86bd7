import argparse
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from upwave import UpwaveError, cells, cli, extract, kit as kits, playback
from upwave.characterise import DRIVER
from upwave.kit import Corner, Kit
from upwave.ngspice import Runner
from upwave.playback import Case, Chain

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
PREFIX = "sky130_fd_sc_hd__"
INV = f"{PREFIX}inv_1"
BUF = f"{PREFIX}buf_2"
NAND = f"{PREFIX}nand2_1"
DRIVERS = [INV, f"{PREFIX}inv_4", BUF, f"{PREFIX}clkinv_2", NAND]
BUF4 = f"{PREFIX}lpflow_clkbufkapwr_4"
INV8 = f"{PREFIX}lpflow_clkinvkapwr_8"
TWO_STAGE = {BUF4: ["A"], f"{PREFIX}lpflow_isobufsrc_2": ["A", "SLEEP"], f"{PREFIX}lpflow_inputiso1p_1": ["A", "SLEEP"],
             f"{PREFIX}lpflow_inputiso0n_1": ["A", "SLEEP_B"]}
SWITCH = ROOT / "tests" / "cases" / "switch_cells"
ISO = "switch__isolation_switched_load"
AOI = "switch__aoi_weak_c"
PLAIN = "switch__inv_plain"
SUPPLIES = {"KAPWR": "backup_power", "VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
CHAIN = f"""[[chain]]
name = "one"
cells = ["{CELL}", "{BUF4}", "{INV8}"]
driver = "{INV}"
ramp_ps = 100.0
edge = "rise"
load_ff = 20.0
"""
ENTRY = f"""[[case]]
name = "one"
cell = "{CELL}"
driver = "{INV}"
ramp_ps = 20.0
edge = "rise"
load_ff = 5.0
"""
LIBRARY = f"""name = "sky130_ring"
kit = "sky130hd"
corners = ["tt_025C_1v80"]
cells = ["{CELL}"]

[csm]
cells = ["{CELL}"]
corners = ["tt_025C_1v80"]
drivers = ["{INV}"]
cases = "unseen.toml"
"""


# the case file

def test_case_file_covers_each_cell():
    data = cli.config(ROOT / "library.toml")
    csm = data["csm"]

    cases = playback.load_cases(ROOT / csm["cases"], csm["cells"], csm["drivers"])

    assert csm["drivers"] == DRIVERS
    assert csm["cells"] == [CELL, INV8, *TWO_STAGE]
    for cell in (CELL, INV8):
        mine = [case for case in playback.for_cell(cases, cell) if "row57" not in case.name]
        assert 15 <= len(mine) <= 20
        assert {case.driver for case in mine} == {*DRIVERS, playback.RESISTOR}
        assert {case.edge for case in mine} == {"rise", "fall"}
        assert {case.slew_grid for case in mine} >= {"between", "below"}
        assert {case.load_grid for case in mine} >= {"between", "below", "above"}
    row38 = {case.name: case for case in cases if "row38" in case.name}
    assert (row38["clkinvkapwr_8-row38c"].driver, row38["clkinvkapwr_8-row38c"].edge) == (NAND, "fall")
    assert row38["clkinvkapwr_8-row38c"].target == pytest.approx(264.0e-12)
    assert row38["clkinvkapwr_8-row38c"].load == pytest.approx(1.16e-15)
    assert sorted(case.load * 1e15 for case in row38.values()) == pytest.approx([1.16, 16.65, 16.65, 44.22, 44.22])
    assert "tests/cases/csm/find_row38.py" in (ROOT / csm["cases"]).read_text()


def test_case_file_holds_the_draw_of_row_57():
    data = cli.config(ROOT / "library.toml")
    csm = data["csm"]

    cases = playback.load_cases(ROOT / csm["cases"], csm["cells"], csm["drivers"])

    row57 = {case.name: case for case in cases if "row57" in case.name}
    assert len(row57) == 18
    assert sorted(case.cell for case in row57.values()) == [CELL] * 2 + [INV8] * 16
    assert {case.driver for case in row57.values()} == {f"{PREFIX}clkinv_2", NAND}
    assert sum("-tt-" in name for name in row57) == 8
    for name in row57:
        other = name.replace("-rise-", "-fall-") if "-rise-" in name else name.replace("-fall-", "-rise-")
        assert other in row57 and row57[other].load == row57[name].load
    assert sorted(name for name, case in row57.items() if case.target) == [
        "clkinvkapwr_8-row57-tt-clkinv_2-fall-6.36fF", "clkinvkapwr_8-row57-tt-nand2_1-fall-11.59fF"]
    assert row57["clkinvkapwr_8-row57-tt-nand2_1-fall-11.59fF"].target == pytest.approx(267.8e-12)
    assert row57["clkinvkapwr_8-row57-ss-nand2_1-rise-256.36fF"].load == pytest.approx(256.36e-15)
    assert "tests/cases/csm/find_row57.py" in (ROOT / csm["cases"]).read_text()


def test_case_file_covers_each_arc_of_the_two_stage_cells():
    data = cli.config(ROOT / "library.toml")
    csm = data["csm"]

    cases = playback.load_cases(ROOT / csm["cases"], csm["cells"], csm["drivers"])

    for cell, pins in TWO_STAGE.items():
        mine = playback.for_cell(cases, cell)
        arcs = {}
        for case in mine:
            arcs.setdefault(case.pin or "A", []).append(case)
        assert sorted(arcs) == pins
        assert {case.driver for case in mine} == {*DRIVERS, playback.RESISTOR}
        for pin, arc in arcs.items():
            assert 7 <= len(arc) <= 10, (cell, pin)
            assert {case.edge for case in arc} == {"rise", "fall"}
            assert playback.RESISTOR in {case.driver for case in arc}
            assert {case.slew_grid for case in arc} >= {"between", "below"}
            assert {case.load_grid for case in arc} >= {"between", "below"}
            assert all(0.3 <= round(case.load * 1e15, 9) <= 150 for case in arc)
            assert all(case.slew_grid and case.load_grid for case in arc)
        if cell != BUF4:
            assert {case.load_grid for case in mine} >= {"above"}


@pytest.mark.parametrize("text, reason", [
    (ENTRY.replace("load_ff = 5.0\n", ""), r"case 1 \(one\) lacks load_ff"),
    (ENTRY.replace("load_ff = 5.0", 'load_ff = "5"'), r"case 1 \(one\): load_ff is not a number: '5'"),
    (ENTRY.replace("ramp_ps = 20.0", "ramp_ps = -20.0"), r"case 1 \(one\): ramp_ps is -20.0, not above 0"),
    (ENTRY + "slew_ps = 40.0\n", r"case 1 \(one\): unknown field slew_ps"),
    (ENTRY.replace(INV, f"{PREFIX}inv_2"), r"driver sky130_fd_sc_hd__inv_2 is neither resistor nor among"),
    (ENTRY.replace('edge = "rise"', 'edge = "up"'), r"edge up is neither rise nor fall"),
    (ENTRY.replace(f'"{INV}"', '"resistor"'), r"a resistor case gives ohms and not ramp_ps"),
    (ENTRY.replace("ramp_ps = 20.0", "ohms = 100.0"), r"a kit driver case gives ramp_ps and not ohms"),
    (ENTRY + 'slew_grid = "inside"\n', r"slew_grid is inside, not one of between, below, above"),
    (ENTRY.replace(CELL, f"{PREFIX}lpflow_clkinvkapwr_8"), r"cell sky130_fd_sc_hd__lpflow_clkinvkapwr_8 is not among"),
    (ENTRY + "\n" + ENTRY, r"case 2 \(one\): the name is given twice"),
    (ENTRY.replace("[[case]]", "[[case]"), r"is not valid TOML"),
    ('name = "one"\n', r"has no \[\[case\]\] entries"),
    (ENTRY + "pin = 5\n", r"case 1 \(one\): pin is not a name: 5"),
])
def test_garbled_case_file(tmp_path, text, reason):
    path = tmp_path / "unseen.toml"
    path.write_text(text)

    with pytest.raises(UpwaveError, match=reason):
        playback.load_cases(path, [CELL], DRIVERS)


def test_missing_case_file(tmp_path):
    with pytest.raises(UpwaveError, match="no case file"):
        playback.load_cases(tmp_path / "gone.toml", [CELL], DRIVERS)


# the csm table of library.toml

@pytest.mark.parametrize("old, new, reason", [
    ('cases = "unseen.toml"\n', "", "csm lacks cases"),
    ('cases = "unseen.toml"', 'cases = "unseen.toml"\nloads = [1.0]', "csm has unknown key loads"),
    ('cases = "unseen.toml"', "cases = 5", "csm.cases is not the path of a TOML case file"),
    (f'drivers = ["{INV}"]', "drivers = []", "csm.drivers is not a list of names"),
    (f'drivers = ["{INV}"]', f'drivers = ["{DRIVER}"]', "is used by characterisation"),
    ('corners = ["tt_025C_1v80"]\ndrivers', 'corners = ["ss_100C_1v60"]\ndrivers', "csm.corners ss_100C_1v60 is not among"),
    (f'cells = ["{CELL}"]\ncorners = ["tt_025C_1v80"]\ndrivers', f'cells = ["{CELL}", "{INV}"]\ncorners = ["tt_025C_1v80"]\ndrivers',
     f"csm.cells {INV} is not among"),
    ('cases = "unseen.toml"', 'cases = "unseen.toml"\nmargin = 0.7', "csm.margin is not a table"),
    ('cases = "unseen.toml"\n', 'cases = "unseen.toml"\n[csm.margin]\ntt_025C_1v80 = 0\n', "voltage above 0"),
    ('cases = "unseen.toml"\n', 'cases = "unseen.toml"\n[csm.margin]\nss_100C_1v60 = 0.7\n', "not among the model's corners"),
    ('cases = "unseen.toml"\n', f'cases = "unseen.toml"\n[csm.left_out.csm]\n"{PREFIX}nocell.A/tt_025C_1v80" = "a reason"\n',
     "is not a CELL.PIN/CORNER"),
    ('cases = "unseen.toml"\n', f'cases = "unseen.toml"\n[csm.left_out.csm]\n"{CELL}/tt_025C_1v80" = "a reason"\n',
     "is not a CELL.PIN/CORNER"),
    ('cases = "unseen.toml"\n', f'cases = "unseen.toml"\n[csm.left_out.capacitance]\n"{CELL}.A/ss_100C_1v60" = "a reason"\n',
     "is not a CELL.PIN/CORNER"),
    ('cases = "unseen.toml"\n', f'cases = "unseen.toml"\n[csm.left_out.csm]\n"{CELL}.A/tt_025C_1v80" = ""\n', "with their reasons"),
    ('cases = "unseen.toml"\n', f'cases = "unseen.toml"\n[csm.left_out]\n"{CELL}.A/tt_025C_1v80" = "a reason"\n',
     "is not a table of gates"),
    ('cases = "unseen.toml"\n', f'cases = "unseen.toml"\n[csm.left_out.rings]\n"{CELL}.A/tt_025C_1v80" = "a reason"\n',
     "csm.left_out.rings is not a gate of the model"),
    ('cases = "unseen.toml"', 'cases = "unseen.toml"\nchains = 5', "csm.chains is not the path of a TOML chain file"),
])
def test_garbled_csm_table(tmp_path, old, new, reason):
    assert old in LIBRARY
    path = tmp_path / "library.toml"
    path.write_text(LIBRARY.replace(old, new))

    with pytest.raises(UpwaveError, match=reason):
        cli.config(path)


def test_extract_takes_the_playback_drivers(tmp_path, monkeypatch):
    data = cli.config(ROOT / "library.toml")
    names = []
    monkeypatch.setattr(extract, "extract", lambda kit, name, folder, log, cache: names.append(name))

    cli.run_extract(argparse.Namespace(cells=[], build=str(tmp_path)), data)

    assert names == [*data["extracted"], *DRIVERS]


# places on a table index

def test_place_on_index():
    index = [1.0, 2.0, 4.0, 8.0]

    assert [playback.place(value, index) for value in (0.5, 1.0, 1.05, 3.0, 7.9, 8.0, 9.0)] == \
        ["below", "at", "at", "between", "at", "at", "above"]


def test_misses_name_target_and_place():
    record = {"inputs": ["A"], "arcs": [{"pin": "A", "sense": "negative_unate", "tables": {
        "cell_fall": {"index_1": [5e-12, 50e-12, 500e-12], "index_2": [1e-15, 10e-15]},
        "cell_rise": {"index_1": [5e-12, 20e-12, 500e-12], "index_2": [1e-15, 10e-15]}}}]}
    results = [{"name": "near", "edge": "rise", "in_slew": 30e-12, "load": 5e-15, "target": 30.2e-12,
                "slew_grid": "between", "load_grid": "between"},
               {"name": "off", "edge": "rise", "in_slew": 30e-12, "load": 5e-15, "target": 31e-12,
                "slew_grid": "", "load_grid": "above"},
               {"name": "swapped", "edge": "fall", "in_slew": 21e-12, "load": 5e-15, "target": 0.0,
                "slew_grid": "between", "load_grid": ""}]

    assert playback.misses(results, record) == [
        "off: pin slew 30.00 ps, not within 1% of 31.00 ps",
        "off: load lies between the index points, not above",
        "swapped: slew lies at the index points, not between"]


def two_arcs(first, second):
    tables = {"cell_rise": {"index_1": [5e-12, 50e-12], "index_2": [1e-15, 10e-15]},
              "cell_fall": {"index_1": [5e-12, 500e-12], "index_2": [1e-15, 100e-15]}}
    arcs = {"A": {"pin": "A", "sense": "positive_unate", "sides": {"rise": {"SLEEP": 0}, "fall": {"SLEEP": 0}}, "tables": tables},
            "SLEEP": {"pin": "SLEEP", "sense": "negative_unate", "sides": {"rise": {"A": 1}, "fall": {"A": 1}},
                      "tables": tables}}
    return {"cell": "iso", "inputs": ["A", "SLEEP"], "arcs": [arcs[first], arcs[second]]}


@pytest.mark.parametrize("order", [("A", "SLEEP"), ("SLEEP", "A")])
def test_places_take_the_arc_of_the_pin(order):
    record = two_arcs(*order)
    rising = {"name": "one", "edge": "rise", "in_slew": 100e-12, "load": 50e-15}

    assert playback.places({**rising, "pin": "A"}, record) == {"slew": "above", "load": "above"}
    assert playback.places({**rising, "pin": "SLEEP"}, record) == {"slew": "between", "load": "between"}
    assert playback.places({**rising, "pin": ""}, record) == {"slew": "above", "load": "above"}


def test_places_refuse_a_pin_without_one_arc():
    record = two_arcs("A", "SLEEP")
    rising = {"name": "one", "edge": "rise", "in_slew": 100e-12, "load": 50e-15}
    doubled = {**record, "arcs": [record["arcs"][0], {**record["arcs"][0], "sides": {"rise": {"SLEEP": 1}}}]}

    with pytest.raises(UpwaveError, match="one: the record of iso has 0 arcs from pin B, not one"):
        playback.places({**rising, "pin": "B"}, record)
    assert playback.places({**rising, "pin": "A", "side": {"SLEEP": 0}}, doubled)["slew"] == "above"
    with pytest.raises(UpwaveError, match="has 0 arcs from pin A"):
        playback.places({**rising, "pin": "A", "side": {"SLEEP": 2}}, doubled)
    with pytest.raises(UpwaveError, match="has 2 arcs from pin A"):
        playback.places({**rising, "pin": "A"}, doubled)
    with pytest.raises(UpwaveError, match="neither the result nor the record names a pin"):
        playback.places(rising, {"arcs": record["arcs"]})


def test_settled_limit():
    playback.settled(0.951 * 1.8, 1.8, 1.8, "here", "the pin")
    playback.settled(0.089, 0.0, 1.8, "here", "the pin")

    with pytest.raises(UpwaveError, match="here: the pin sits at 1.708 V at the end of the run, not within 5% of 1.8 V"):
        playback.settled(0.949 * 1.8, 1.8, 1.8, "here", "the pin")
    with pytest.raises(UpwaveError, match="sits at 0.091 V"):
        playback.settled(0.091, 0.0, 1.8, "here", "the pin")


# decks and runs on extracted cells

@pytest.fixture(scope="module")
def sky130(tmp_path_factory):
    kit = kits.load("sky130hd")
    folder = tmp_path_factory.mktemp("extracted")
    for name in (CELL, INV, BUF, NAND, BUF4, INV8):
        extract.extract(kit, name, folder, log=lambda text: None)
    build = tmp_path_factory.mktemp("build")
    runner = Runner(build, jobs=1, log=lambda text: None)
    corner = kit.corner("tt_025C_1v80")
    drivers = playback.drivers(kit, [INV, BUF, NAND], folder, build)
    dut = playback.dut_stage(kit, CELL, folder / f"{CELL}.spice", folder, build)
    models = playback.models(kit, corner, build, [folder / f"{name}.spice" for name in (CELL, INV)])
    chain_models = playback.models(kit, corner, build, [folder / f"{name}.spice" for name in (CELL, INV, BUF4, INV8)])
    return SimpleNamespace(kit=kit, folder=folder, build=build, runner=runner, corner=corner, drivers=drivers, dut=dut,
                           models=models, chain_models=chain_models)


def test_deck_wires_each_driver(sky130):
    cases = [Case("inverting", CELL, INV, "rise", 5e-15, ramp=20e-12),
             Case("buffer", CELL, BUF, "rise", 5e-15, ramp=20e-12),
             Case("nand", CELL, NAND, "fall", 1e-15, ramp=300e-12),
             Case("resistor", CELL, "resistor", "rise", 0.3e-15, ohms=100.0, pin_cap=10e-15)]

    text = playback.deck(sky130.kit, sky130.corner, sky130.dut, sky130.folder / f"{CELL}.spice", cases, sky130.drivers,
                         "* models").text
    lines = text.splitlines()

    assert [sky130.drivers[name].inverting for name in (INV, BUF, NAND)] == [True, False, True]
    assert sky130.dut.inverting
    for line in ("vs0 s0 0 pwl(0 1.8 5e-11 1.8 7e-11 0 1 0)", f"xd0 s0 0 0 drv drv p0 {INV}",
                 "vs1 s1 0 pwl(0 0 5e-11 0 7e-11 1.8 1 1.8)", f"xd1 s1 0 0 drv drv p1 {BUF}",
                 "vs2 s2 0 pwl(0 0 5e-11 0 3.5e-10 1.8 1 1.8)", f"xd2 s2 drv 0 0 drv drv p2 {NAND}",
                 "vs3 s3 0 pwl(0 0 5e-11 0 5.1e-11 1.8 1 1.8)", "rs3 s3 p3 100", "cp3 p3 0 1e-14", "vam3 p3 a3 0",
                 f"xdut3 a3 sup_kapwr sup_vgnd sup_vnb sup_vpb sup_vpwr y3 {CELL}", "cl3 y3 0 3e-16",
                 "vsup_kapwr sup_kapwr 0 1.8", "vsup_vpwr sup_vpwr 0 1.8", "vsup_vgnd sup_vgnd 0 0.0", "vdrv drv 0 1.8",
                 ".temp 25.0"):
        assert line in lines
    assert sum(line.startswith("vam") for line in lines) == 4
    assert not any(line.startswith(("cp0", "cp1", "cp2", "rs0", "xd3")) for line in lines)
    assert "meas tran c2_delay trig v(a2) val=0.9 fall=1 td=4.5e-11 targ v(y2) val=0.9 rise=1 td=4.5e-11" in lines
    assert "meas tran c0_q20 find v(q0) at=$&c0_t20" in lines
    assert "fq0 0 q0 vam0 1" in lines and "cq0 q0 0 1f" in lines
    assert len([line for line in lines if line.startswith("tran ")]) == 1


def test_deck_at_slow_corner(sky130):
    corner = sky130.kit.corner("ss_100C_1v60")
    cases = [Case("nand", CELL, NAND, "fall", 1e-15, ramp=300e-12)]

    lines = playback.deck(sky130.kit, corner, sky130.dut, sky130.folder / f"{CELL}.spice", cases, sky130.drivers,
                          "* models").text.splitlines()

    assert ".temp 100.0" in lines
    assert "vdrv drv 0 1.6" in lines
    assert "vs0 s0 0 pwl(0 0 5e-11 0 3.5e-10 1.6 1 1.6)" in lines


def waveform_figures(work, sky130, ramp, load):
    """Pin slew, delay and 20-80% pin charge of inv_1 into the cell, from a deck of its own with the unsummed driver."""
    deck = "\n".join([
        "* inv_1 into lpflow_clkinvkapwr_1, written out",
        sky130.models,
        f'.include "{sky130.folder / f"{INV}.spice"}"',
        f'.include "{sky130.folder / f"{CELL}.spice"}"',
        ".temp 25",
        ".options reltol=1e-4",
        "vdd vdd 0 1.8",
        f"vin in 0 pwl(0 1.8 50p 1.8 {50e-12 + ramp:.6g} 0)",
        f"xdrv in 0 0 vdd vdd pin {INV}",
        "vsense pin a 0",
        f"xdut a vdd 0 0 vdd vdd y {CELL}",
        f"cload y 0 {load:.6g}",
        ".control",
        "tran 0.05p 600p 0 0.1p",
        "wrdata wave.txt v(a) v(y) i(vsense)",
        ".endc",
        ".end"])
    (work / "deck.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, check=True, capture_output=True)
    data = np.loadtxt(work / "wave.txt")
    time, pin, out, current = data[:, 0], data[:, 1], data[:, 3], data[:, 5]

    def first(values, level, rising):
        beyond = values >= level if rising else values <= level
        k = int(np.argmax(beyond & (time > 45e-12)))
        return time[k - 1] + (level - values[k - 1]) * (time[k] - time[k - 1]) / (values[k] - values[k - 1])

    t20, t50, t80 = (first(pin, 1.8 * share, True) for share in (0.2, 0.5, 0.8))
    window = (time >= t20) & (time <= t80)
    charge = np.trapezoid(current[window], time[window])
    return {"in_slew": t80 - t20, "delay": first(out, 0.9, False) - t50, "charge": charge}


def test_run_against_a_deck_of_its_own(sky130, tmp_path):
    case = Case("inv_1 rise", CELL, INV, "rise", 5e-15, ramp=20e-12)

    found, = playback.run(sky130.runner, sky130.kit, sky130.corner, CELL, sky130.folder / f"{CELL}.spice", [case],
                          sky130.models, extracted=sky130.folder)
    own = waveform_figures(tmp_path, sky130, 20e-12, 5e-15)

    assert found["name"] == "inv_1 rise" and found["driver"] == INV
    assert found["in_slew"] == pytest.approx(own["in_slew"], rel=0.01)
    assert found["delay"] == pytest.approx(own["delay"], rel=0.01)
    assert found["charge"]["20_80"] == pytest.approx(own["charge"], rel=0.02)
    assert found["charge_cap"]["20_80"] == pytest.approx(own["charge"] / (0.6 * 1.8), rel=0.02)
    assert 20e-12 < found["in_slew"] < 100e-12
    assert found["out_slew"] > 0
    assert found["pin_min"] < 0.0 < 1.75 < found["pin_max"]
    assert found["out_min"] < 0.05 and found["out_max"] > 1.8
    assert found["charge"]["0_50"] > 0 and found["charge"]["50_80"] > 0


LEAKY = f""".subckt {CELL} A KAPWR VGND VNB VPB VPWR Y
rleak A VGND 10k
bout Y VGND v=v(KAPWR)-v(A)
.ends
"""


def test_failed_measurement_names_its_case(sky130, tmp_path):
    dut = tmp_path / "leaky.spice"
    dut.write_text(LEAKY)
    cases = [Case("strong", CELL, "resistor", "rise", 1e-15, ohms=100.0),
             Case("starved", CELL, "resistor", "rise", 1e-15, ohms=1e6)]

    with pytest.raises(UpwaveError) as caught:
        playback.run(sky130.runner, sky130.kit, sky130.corner, CELL, dut, cases, "* no devices", extracted=sky130.folder)

    message = str(caught.value)
    assert message.startswith("playback of lpflow_clkinvkapwr_1 at tt_025C_1v80 from leaky.spice: case starved: ")
    assert "c1_in" in message
    assert "strong" not in message


def test_file_with_other_ports_is_refused(sky130, tmp_path):
    dut = tmp_path / "reordered.spice"
    dut.write_text(LEAKY.replace("A KAPWR VGND VNB VPB VPWR Y", "A Y KAPWR VGND VNB VPB VPWR"))

    with pytest.raises(UpwaveError, match="reordered.spice has ports A Y KAPWR VGND VNB VPB VPWR, where the extracted"):
        playback.run(sky130.runner, sky130.kit, sky130.corner, CELL, dut, [Case("one", CELL, INV, "rise", 5e-15, ramp=20e-12)],
                     "* no devices", extracted=sky130.folder)


# cells with side inputs

@pytest.fixture(scope="module")
def switch():
    corner = Corner("tt_025C_1v80", "tt", 1.8, 25.0, SWITCH / "header.lib")
    return Kit("switch_cells", "switch_cells", "switch_cells", ROOT / "tests" / "cases" / "no_devices.lib", SWITCH, SWITCH,
               SWITCH, SWITCH / "cells.v", SWITCH / "primitives.v", SWITCH / "cells.lef", dict(SUPPLIES),
               {corner.name: corner})


def test_side_state_from_the_truth_table(switch, tmp_path):
    iso, aoi = (cells.load(switch, name, SWITCH) for name in (ISO, AOI))

    assert playback.sensing(switch, iso, "A", None, tmp_path) == ({"SLEEP": 0}, False)
    assert playback.sensing(switch, iso, "SLEEP", None, tmp_path) == ({"A": 1}, True)
    assert playback.sensing(switch, aoi, "B", None, tmp_path) == ({"A": 1, "C": 0}, True)
    assert playback.sensing(switch, aoi, "A", {"C": 1, "B": 0}, tmp_path) == ({"B": 0, "C": 1}, True)


@pytest.mark.parametrize("pin, side, reason", [
    ("A", None, r"A switches Y under 3 states of the other inputs \(B=0, C=1; B=1, C=0; B=1, C=1\), not exactly one; give side"),
    ("A", {"B": 0, "C": 0}, "A does not switch Y with B=0, C=0"),
    ("A", {"B": 1}, "side {'B': 1} does not hold each of B, C at 0 or 1"),
    ("A", {"B": 1, "C": 0, "D": 1}, "does not hold each of B, C"),
    ("A", {"B": 2, "C": 0}, "does not hold each of B, C"),
    ("A", {"B": True, "C": 0}, "does not hold each of B, C"),
    ("D", None, r"D is not an input \(A, B, C\)"),
])
def test_side_state_refused(switch, tmp_path, pin, side, reason):
    aoi = cells.load(switch, AOI, SWITCH)

    with pytest.raises(UpwaveError, match=reason):
        playback.sensing(switch, aoi, pin, side, tmp_path)



def test_pin_that_never_switches_the_output(switch, tmp_path, monkeypatch):
    iso = cells.load(switch, ISO, SWITCH)
    monkeypatch.setattr(playback.logic, "verilog_truth", lambda kit, cell, cache: {"X": [0, 1, 0, 1]})

    assert playback.sensing(switch, iso, "SLEEP", {"A": 1}, tmp_path) == ({"A": 1}, False)
    with pytest.raises(UpwaveError, match=r"SLEEP switches X under 2 states of the other inputs \(A=0; A=1\)"):
        playback.sensing(switch, iso, "SLEEP", None, tmp_path)
    with pytest.raises(UpwaveError, match="A switches X under no state of the other inputs"):
        playback.sensing(switch, iso, "A", None, tmp_path)
    with pytest.raises(UpwaveError, match="A does not switch X with SLEEP=1"):
        playback.sensing(switch, iso, "A", {"SLEEP": 1}, tmp_path)

def test_deck_holds_the_other_input(switch, tmp_path):
    dut_file = SWITCH / f"{ISO}.spice"
    decks = {}
    for pin in ("A", "SLEEP"):
        dut = playback.dut_stage(switch, ISO, dut_file, SWITCH, tmp_path, pin)
        case = Case(f"{pin} rise", ISO, "resistor", "rise", 1e-15, ohms=100.0, pin=pin)
        decks[pin] = (dut, playback.deck(switch, switch.corner("tt_025C_1v80"), dut, dut_file, [case], {}, "* none").text)

    assert (decks["A"][0].side, decks["A"][0].inverting) == ({"SLEEP": 0}, False)
    assert (decks["SLEEP"][0].side, decks["SLEEP"][0].inverting) == ({"A": 1}, True)
    assert f"xdut0 a0 0 sup_kapwr sup_vgnd sup_vnb sup_vpb sup_vpwr y0 {ISO}" in decks["A"][1].splitlines()
    assert f"xdut0 drv a0 sup_kapwr sup_vgnd sup_vnb sup_vpb sup_vpwr y0 {ISO}" in decks["SLEEP"][1].splitlines()
    assert "targ v(y0) val=0.9 fall=1" in decks["SLEEP"][1]
    assert decks["SLEEP"][1].startswith(f"* playback of isolation_switched_load at tt_025C_1v80 from {ISO}.spice, 1 cases, SLEEP driven with A=1\n")


def test_deck_refuses_a_case_of_another_pin(switch, tmp_path):
    dut = playback.dut_stage(switch, ISO, SWITCH / f"{ISO}.spice", SWITCH, tmp_path, "SLEEP")

    with pytest.raises(UpwaveError, match="at pin SLEEP: case first drives another pin"):
        playback.deck(switch, switch.corner("tt_025C_1v80"), dut, SWITCH / f"{ISO}.spice",
                      [Case("first", ISO, "resistor", "rise", 1e-15, ohms=100.0)], {}, "* none")


@pytest.mark.parametrize("pins, pin, reason", [
    (["B"], None, r"playback of isolation_switched_load: case c0 drives B, which is not an input of the cell \(A, SLEEP\)"),
    (["A", "SLEEP", ""], None, r"the cases drive A, SLEEP, where one run plays one pin \(A: c0, SLEEP: c1\)"),
    (["", "SLEEP"], "SLEEP", "at pin SLEEP: case c0 drives another pin"),
    (["A"], "X", r"pin X is not an input of the cell \(A, SLEEP\)"),
])
def test_pins_refused_before_any_run(switch, runner, no_ngspice, pins, pin, reason):
    cases = [Case(f"c{number}", ISO, "resistor", "rise", 1e-15, ohms=100.0, pin=name) for number, name in enumerate(pins)]

    with pytest.raises(UpwaveError, match=reason):
        playback.run(runner, switch, switch.corner("tt_025C_1v80"), ISO, SWITCH / f"{ISO}.spice", cases, "* none",
                     extracted=SWITCH, pin=pin)


def test_run_at_the_second_pin_with_a_probe(switch, runner):
    cases = [Case("up", ISO, "resistor", "rise", 2e-15, ohms=100.0, pin="SLEEP"),
             Case("down", ISO, "resistor", "fall", 2e-15, ohms=1000.0, pin="SLEEP")]

    up, down = playback.run(runner, switch, switch.corner("tt_025C_1v80"), ISO, SWITCH / f"{ISO}.spice", cases,
                            "* no device models", extracted=SWITCH, probes=["p1"])

    assert (up["pin"], up["side"], down["pin"]) == ("SLEEP", {"A": 1}, "SLEEP")
    assert up["out_min"] < 0.09 and up["out_max"] > 1.7
    assert up["delay"] > 0 and down["delay"] > 0
    assert set(up["probes"]) == {"p1"}
    low, high = up["probes"]["p1"]
    assert low < 0.9 < 1.7 < high


@pytest.mark.parametrize("probes, reason", [
    (["gone"], r"case up, down: .*SLEEP driven with A=1: .*no such vector as 'v\(xdut0\.gone\)'"),
    ("p1", "probes 'p1' is not a list of node names"),
    (["p1", "v(p1)"], r"probe 'v\(p1\)' is not a node name"),
    (["p1", "p1"], "probe p1 is given twice"),
])
def test_probe_refused(switch, runner, probes, reason):
    cases = [Case("up", ISO, "resistor", "rise", 2e-15, ohms=100.0, pin="SLEEP"),
             Case("down", ISO, "resistor", "fall", 2e-15, ohms=1000.0, pin="SLEEP")]

    with pytest.raises(UpwaveError, match=reason):
        playback.run(runner, switch, switch.corner("tt_025C_1v80"), ISO, SWITCH / f"{ISO}.spice", cases,
                     "* no device models", extracted=SWITCH, probes=probes)


# the chain file

@pytest.mark.parametrize("text, reason", [
    (CHAIN.replace("load_ff = 20.0\n", ""), r"chain 1 \(one\) lacks load_ff"),
    (CHAIN.replace(f'cells = ["{CELL}", "{BUF4}", "{INV8}"]\n', ""), r"chain 1 \(one\) lacks cells"),
    (CHAIN.replace(f'"{BUF4}"', f'"{PREFIX}lpflow_clkbufkapwr_8"'),
     r"chain 1 \(one\): cell sky130_fd_sc_hd__lpflow_clkbufkapwr_8 is not among"),
    (CHAIN.replace(f'["{CELL}", "{BUF4}", "{INV8}"]', f'["{CELL}"]'), r"a chain has two cells or more, not 1"),
    (CHAIN.replace(f'["{CELL}", "{BUF4}", "{INV8}"]', f'"{CELL}"'), r"cells is not a list of names"),
    (CHAIN.replace(f'["{CELL}", "{BUF4}", "{INV8}"]', f'["{CELL}", 4]'), r"cells is not a list of names"),
    (CHAIN.replace("load_ff = 20.0", "load_ff = 0"), r"load_ff is 0, not above 0"),
    (CHAIN + "pin_ff = 3.0\n", r"unknown field pin_ff"),
    (CHAIN.replace(f'"{INV}"', '"resistor"'), r"a resistor case gives ohms and not ramp_ps"),
    (CHAIN.replace(f'"{INV}"', f'"{PREFIX}inv_2"'), r"driver sky130_fd_sc_hd__inv_2 is neither resistor nor among"),
    (CHAIN.replace('edge = "rise"', 'edge = "high"'), r"edge high is neither rise nor fall"),
    (CHAIN + "\n" + CHAIN, r"chain 2 \(one\): the name is given twice"),
    (CHAIN.replace("[[chain]]", "[[case]]"), r"has no \[\[chain\]\] entries"),
])
def test_garbled_chain_file(tmp_path, text, reason):
    path = tmp_path / "chain.toml"
    path.write_text(text)

    with pytest.raises(UpwaveError, match=reason):
        playback.load_chains(path, [CELL, BUF4, INV8], DRIVERS)


def test_chain_file():
    data = cli.config(ROOT / "library.toml")

    chains = playback.load_chains(ROOT / "tests" / "cases" / "csm" / "chain.toml", data["cells"], data["csm"]["drivers"])

    assert {chain.cells for chain in chains} == {(CELL, BUF4, INV8)}
    assert {chain.edge for chain in chains} == {"rise", "fall"}
    assert {chain.driver for chain in chains} - {playback.RESISTOR}
    assert all(5e-15 <= chain.load <= 50e-15 for chain in chains)


def test_missing_chain_file(tmp_path):
    with pytest.raises(UpwaveError, match="no chain file"):
        playback.load_chains(tmp_path / "gone.toml", [CELL], DRIVERS)


# chains

def test_chain_refused_before_its_deck(switch, runner):
    corner = switch.corner("tt_025C_1v80")
    plain = Chain("plain", (PLAIN, PLAIN), "resistor", "rise", 1e-15, ohms=100.0)
    files = {PLAIN: SWITCH / f"{PLAIN}.spice", ISO: SWITCH / f"{ISO}.spice"}

    with pytest.raises(UpwaveError, match="chain: no file is given for switch__isolation_switched_load"):
        playback.run_chain(runner, switch, corner, [plain, Chain("iso", (PLAIN, ISO), "resistor", "rise", 1e-15, ohms=100.0)],
                           {PLAIN: files[PLAIN]}, "* none", extracted=SWITCH)
    with pytest.raises(UpwaveError, match="chain playback: probes of switch__aoi_weak_c, which no chain holds"):
        playback.run_chain(runner, switch, corner, [plain], files, "* none", extracted=SWITCH, probes={AOI: ["m"]})
    with pytest.raises(UpwaveError, match="chain playback: no chains"):
        playback.run_chain(runner, switch, corner, [], files, "* none", extracted=SWITCH)


def test_chain_refuses_a_cell_of_two_inputs(switch, runner):
    iso = Chain("iso", (PLAIN, ISO), "resistor", "rise", 1e-15, ohms=100.0)

    with pytest.raises(UpwaveError, match="isolation_switched_load: a chain takes cells of one input, it has A, SLEEP"):
        playback.run_chain(runner, switch, switch.corner("tt_025C_1v80"), [iso],
                           {PLAIN: SWITCH / f"{PLAIN}.spice", ISO: SWITCH / f"{ISO}.spice"}, "* none", extracted=SWITCH)


HALF = f""".subckt {PLAIN} A KAPWR VGND VNB VPB VPWR Y
rin A VGND 10k
bout Y VGND v=0.9*(v(KAPWR)-v(A))
.ends
"""


@pytest.mark.parametrize("file_text, probes, reason", [
    (None, {PLAIN: ["gone"]}, r"chain playback at tt_025C_1v80: chain first, second: .*no such vector as 'v\(xc0_1\.gone\)'"),
    (HALF, {}, r"chain first: the output of stage 2 \(inv_plain\) sits at 1.6\d* V at the end of the run, not within 5% of 1.8 V"),
])
def test_chain_fails_on_a_missing_probe_or_an_unsettled_node(switch, runner, tmp_path, file_text, probes, reason):
    chains = [Chain("first", (PLAIN, PLAIN), "resistor", "rise", 2e-15, ohms=100.0),
              Chain("second", (PLAIN, PLAIN), "resistor", "fall", 2e-15, ohms=100.0)]
    dut_file = SWITCH / f"{PLAIN}.spice"
    if file_text:
        dut_file = tmp_path / "half.spice"
        dut_file.write_text(file_text)

    with pytest.raises(UpwaveError, match=reason):
        playback.run_chain(runner, switch, switch.corner("tt_025C_1v80"), chains, {PLAIN: dut_file}, "* no device models",
                           extracted=SWITCH, probes=probes)


def chain_head(work, sky130, ramp, load):
    """Pin slew and delay of clkinvkapwr_1 behind inv_1, loaded by clkbufkapwr_4, which drives a capacitor in place
    of the rest of the chain; from a deck of its own with the unsummed driver."""
    deck = "\n".join([
        "* inv_1 into lpflow_clkinvkapwr_1 into lpflow_clkbufkapwr_4, written out",
        sky130.chain_models,
        *(f'.include "{sky130.folder / f"{name}.spice"}"' for name in (INV, CELL, BUF4)),
        ".temp 25",
        ".options reltol=1e-4",
        "vdd vdd 0 1.8",
        f"vin in 0 pwl(0 1.8 50p 1.8 {50e-12 + ramp:.6g} 0)",
        f"xdrv in 0 0 vdd vdd pin {INV}",
        f"xdut pin vdd 0 0 vdd vdd mid {CELL}",
        f"xnext mid vdd 0 0 vdd vdd out {BUF4}",
        f"cload out 0 {load:.6g}",
        ".control",
        "tran 0.05p 800p 0 0.1p",
        "wrdata wave.txt v(pin) v(mid)",
        ".endc",
        ".end"])
    (work / "deck.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, check=True, capture_output=True)
    data = np.loadtxt(work / "wave.txt")
    time, pin, mid = data[:, 0], data[:, 1], data[:, 3]

    def first(values, level, rising):
        beyond = values >= level if rising else values <= level
        k = int(np.argmax(beyond & (time > 45e-12)))
        return time[k - 1] + (level - values[k - 1]) * (time[k] - time[k - 1]) / (values[k] - values[k - 1])

    return {"in_slew": first(pin, 1.44, True) - first(pin, 0.36, True), "delay": first(mid, 0.9, False) - first(pin, 0.9, True)}


def test_chain_on_extracted_cells(sky130, tmp_path):
    chains = [Chain("rise", (CELL, BUF4, INV8), INV, "rise", 20e-15, ramp=100e-12),
              Chain("fall", (CELL, BUF4, INV8), "resistor", "fall", 5e-15, ohms=5000.0)]
    files = {name: sky130.folder / f"{name}.spice" for name in (CELL, BUF4, INV8)}

    rise, fall = playback.run_chain(sky130.runner, sky130.kit, sky130.corner, chains, files, sky130.chain_models,
                                    extracted=sky130.folder, probes={BUF4: ["a_27_47#"]})
    own = chain_head(tmp_path, sky130, 100e-12, 20e-15)

    for found in (rise, fall):
        assert found["delay"] == pytest.approx(sum(stage["delay"] for stage in found["stages"]), abs=0.01e-12)
        assert [stage["cell"] for stage in found["stages"]] == [CELL, BUF4, INV8]
        assert found["stages"][-1]["out_slew"] == found["out_slew"]
        low, high = found["stages"][1]["probes"]["a_27_47#"]
        assert low < 0.05 and high > 1.75
        assert found["stages"][0]["probes"] == {} and found["stages"][2]["probes"] == {}
    assert [stage["edge"] for stage in rise["stages"]] == ["fall", "fall", "rise"]
    assert [stage["edge"] for stage in fall["stages"]] == ["rise", "rise", "fall"]
    assert rise["name"] == "rise" and rise["cells"] == [CELL, BUF4, INV8]
    assert rise["in_slew"] == pytest.approx(own["in_slew"], rel=0.02)
    assert rise["stages"][0]["delay"] == pytest.approx(own["delay"], rel=0.02)
