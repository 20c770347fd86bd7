import argparse
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from upwave import UpwaveError, cli, extract, kit as kits, playback
from upwave.characterise import DRIVER
from upwave.ngspice import Runner
from upwave.playback import Case

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
PREFIX = "sky130_fd_sc_hd__"
INV = f"{PREFIX}inv_1"
BUF = f"{PREFIX}buf_2"
NAND = f"{PREFIX}nand2_1"
DRIVERS = [INV, f"{PREFIX}inv_4", BUF, f"{PREFIX}clkinv_2", NAND]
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
    for cell in csm["cells"]:
        mine = playback.for_cell(cases, cell)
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
    ('cases = "unseen.toml"\n', f'cases = "unseen.toml"\n[csm.left_out]\n"{PREFIX}nocell/tt_025C_1v80" = "a reason"\n',
     "is not a CELL/CORNER"),
    ('cases = "unseen.toml"\n', f'cases = "unseen.toml"\n[csm.left_out]\n"{CELL}/tt_025C_1v80" = ""\n', "each with its reason"),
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
    record = {"arcs": [{"sense": "negative_unate", "tables": {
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


# decks and runs on extracted cells

@pytest.fixture(scope="module")
def sky130(tmp_path_factory):
    kit = kits.load("sky130hd")
    folder = tmp_path_factory.mktemp("extracted")
    for name in (CELL, INV, BUF, NAND):
        extract.extract(kit, name, folder, log=lambda text: None)
    build = tmp_path_factory.mktemp("build")
    runner = Runner(build, jobs=1, log=lambda text: None)
    corner = kit.corner("tt_025C_1v80")
    drivers = playback.drivers(kit, [INV, BUF, NAND], folder, build)
    dut = playback.dut_stage(kit, CELL, folder / f"{CELL}.spice", folder, build)
    models = playback.models(kit, corner, build, [folder / f"{name}.spice" for name in (CELL, INV)])
    return SimpleNamespace(kit=kit, folder=folder, build=build, runner=runner, corner=corner, drivers=drivers, dut=dut,
                           models=models)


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
