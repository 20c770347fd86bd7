import itertools
from types import SimpleNamespace

import pytest

from upwave import UpwaveError, cells, kit, logic

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
SUPPLIES = {"KAPWR": "backup_power", "VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}

KIT_TEXT = """pdk = "sky130A"
library = "sky130_fd_sc_hd"
models = "$UPWAVE_TEST_PDK/models.lib"
magicrc = "$UPWAVE_TEST_PDK/sky130A.magicrc"
layouts = "$UPWAVE_TEST_PDK/mag"
spice = "$UPWAVE_TEST_PDK/cells.spice"
verilog = "$UPWAVE_TEST_PDK/cells.v"
primitives = "$UPWAVE_TEST_PDK/primitives.v"
lef = "$UPWAVE_TEST_PDK/cells.lef"

[supplies]
VPWR = "primary_power"
VGND = "primary_ground"

[corners.tt_025C_1v80]
section = "tt"
vdd = 1.80
temp = 25
liberty = "$UPWAVE_TEST_PDK/tt.lib"
"""

VERILOG = """`ifdef USE_POWER_PINS
module sky130_fd_sc_hd__lpflow_clkinvkapwr_1 (
    Y    ,
    A    ,
    KAPWR,
    VPWR ,
    VGND ,
    VPB  ,
    VNB
);

    output Y    ;
    input  A    ;
    input  KAPWR;
    input  VPWR ;
    input  VGND ;
    input  VPB  ;
    input  VNB  ;

    not not0 (Y, A);

endmodule
`endif
"""


@pytest.fixture
def kits(tmp_path, monkeypatch):
    monkeypatch.setenv("UPWAVE_TEST_PDK", str(tmp_path / "pdk"))
    folder = tmp_path / "kits"
    folder.mkdir()
    return folder


def test_unknown_kit(kits):
    (kits / "sky130A.toml").write_text(KIT_TEXT)

    with pytest.raises(UpwaveError, match=r"no kit description for 'nokit'.*nokit\.toml is missing.*sky130A"):
        kit.load("nokit", kits)
    with pytest.raises(UpwaveError, match="'nokit'"):
        kit.load("nokit")


def test_kit_loads(kits, tmp_path):
    (kits / "sky130A.toml").write_text(KIT_TEXT)

    loaded = kit.load("sky130A", kits)

    assert loaded.models == tmp_path / "pdk" / "models.lib"
    assert loaded.role("VGND") == "primary_ground"
    assert loaded.role("A") is None
    assert loaded.corner("tt_025C_1v80").vdd == 1.8
    with pytest.raises(UpwaveError, match="no corner ss_100C_1v60"):
        loaded.corner("ss_100C_1v60")


def test_unknown_supply_role(kits):
    (kits / "sky130A.toml").write_text(KIT_TEXT.replace('VGND = "primary_ground"', 'VGND = "ground"'))

    with pytest.raises(UpwaveError, match="supply VGND has unknown role 'ground'"):
        kit.load("sky130A", kits)


@pytest.mark.parametrize("change, reason", [
    (('lef = "$UPWAVE_TEST_PDK/cells.lef"\n', ""), "lacks lef"),
    (("temp = 25\n", ""), "corner tt_025C_1v80 lacks temp"),
    (("$UPWAVE_TEST_PDK/cells.v", "$UPWAVE_TEST_UNSET/cells.v"), "unset variable"),
    (("[supplies]", "[supplies"), "not valid TOML"),
])
def test_broken_kit(kits, monkeypatch, change, reason):
    monkeypatch.delenv("UPWAVE_TEST_UNSET", raising=False)
    (kits / "sky130A.toml").write_text(KIT_TEXT.replace(*change))

    with pytest.raises(UpwaveError, match=reason):
        kit.load("sky130A", kits)


@pytest.fixture
def cell_kit(tmp_path):
    verilog = tmp_path / "cells.v"
    verilog.write_text(VERILOG)
    return SimpleNamespace(name="sky130A", supplies=dict(SUPPLIES), verilog=verilog)


def write_netlist(folder, ports):
    (folder / f"{CELL}.spice").write_text(f"* extracted\n\n.subckt {CELL} {ports}\nX0 Y A KAPWR VPB pfet\n.ends\n")


def test_cell_loads(tmp_path, cell_kit):
    write_netlist(tmp_path, "A KAPWR VGND VNB VPB VPWR Y")

    cell = cells.load(cell_kit, CELL, tmp_path)

    assert cell.inputs == ["A"]
    assert cell.outputs == ["Y"]
    assert cell.supplies == ["KAPWR", "VGND", "VNB", "VPB", "VPWR"]
    assert cell.short == "lpflow_clkinvkapwr_1"
    assert [cells.supply_volts(SimpleNamespace(role=SUPPLIES.get), port, 1.8) for port in cell.supplies] == [
        1.8, 0.0, 0.0, 1.8, 1.8]


def test_port_unknown_to_verilog(tmp_path, cell_kit):
    write_netlist(tmp_path, "A KAPWR VGND VNB VPB VPWR VDDX Y")

    with pytest.raises(UpwaveError, match="port VDDX is neither a signal of the Verilog model nor a supply of kit sky130A"):
        cells.load(cell_kit, CELL, tmp_path)


def test_supply_without_role(tmp_path, cell_kit):
    del cell_kit.supplies["VPB"]
    write_netlist(tmp_path, "A KAPWR VGND VNB VPB VPWR Y")

    with pytest.raises(UpwaveError, match="supply port VPB has no role in kit sky130A"):
        cells.load(cell_kit, CELL, tmp_path)


def test_missing_supply_port(tmp_path, cell_kit):
    write_netlist(tmp_path, "A VGND VNB VPB VPWR Y")

    with pytest.raises(UpwaveError, match="KAPWR"):
        cells.load(cell_kit, CELL, tmp_path)


def test_missing_netlist_or_model(tmp_path, cell_kit):
    with pytest.raises(UpwaveError, match="no extracted netlist"):
        cells.load(cell_kit, CELL, tmp_path)

    (tmp_path / f"{CELL}.spice").write_text(f".subckt {CELL}_2 A VGND VPWR Y\n.ends\n")
    with pytest.raises(UpwaveError, match=f"has no .subckt {CELL}$"):
        cells.load(cell_kit, CELL, tmp_path)

    cell_kit.verilog.write_text(VERILOG.replace(CELL, f"{CELL}2"))
    write_netlist(tmp_path, "A KAPWR VGND VNB VPB VPWR Y")
    with pytest.raises(UpwaveError, match="is not in the kit's Verilog"):
        cells.load(cell_kit, CELL, tmp_path)


def evaluate(function, inputs, vector):
    text = function.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(eval(text, {}, {pin: bool(vector[pin]) for pin in inputs}))


def test_vector_order():
    assert logic.vectors(["A", "B"]) == [{"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]


def test_inverter():
    assert logic.function_string(["A"], [1, 0]) == "(!A)"
    assert logic.arcs(["A"], [1, 0]) == [("A", "negative_unate", [{}])]


def test_buffer():
    assert logic.function_string(["A"], [0, 1]) == "(A)"
    assert logic.arcs(["A"], [0, 1]) == [("A", "positive_unate", [{}])]


def test_and_with_inverted_input():
    levels = [0, 1, 0, 0]

    assert logic.function_string(["A", "B"], levels) == "(!A&B)"
    assert logic.arcs(["A", "B"], levels) == [("A", "negative_unate", [{"B": 1}]), ("B", "positive_unate", [{"A": 0}])]


def test_xor_is_non_unate():
    assert logic.arcs(["A", "B"], [0, 1, 1, 0]) == [("A", "non_unate", [{"B": 0}, {"B": 1}]),
                                                    ("B", "non_unate", [{"A": 0}, {"A": 1}])]


def test_unused_input_has_no_arc():
    assert logic.arcs(["A", "B"], [0, 0, 1, 1]) == [("A", "positive_unate", [{"B": 0}, {"B": 1}])]


def test_constants():
    assert logic.function_string(["A", "B"], [1, 1, 1, 1]) == "1"
    assert logic.function_string(["A", "B"], [0, 0, 0, 0]) == "0"
    assert logic.arcs(["A", "B"], [1, 1, 1, 1]) == []


def test_every_three_input_function_reads_back():
    inputs = ["A", "B", "C"]
    vectors = logic.vectors(inputs)
    for levels in itertools.product((0, 1), repeat=len(vectors)):
        function = logic.function_string(inputs, list(levels))
        if function in ("0", "1"):
            assert set(levels) == {int(function)}
            continue
        assert [evaluate(function, inputs, vector) for vector in vectors] == list(levels), function


def test_compare_finds_mismatch():
    cell = SimpleNamespace(name=CELL, inputs=["A"], outputs=["Y"])

    logic.compare(cell, {"Y": [1, 0]}, {"Y": [1, 0]})
    with pytest.raises(UpwaveError, match="output Y is \\[0, 1\\] in ngspice and \\[1, 0\\]"):
        logic.compare(cell, {"Y": [0, 1]}, {"Y": [1, 0]})
    with pytest.raises(UpwaveError, match="output Y"):
        logic.compare(cell, {"Y": [1, 0]}, {})
