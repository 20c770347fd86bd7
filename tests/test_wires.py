import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from upwave import UpwaveError, spef, wires

MET1_AREA = 25.7784e-6
MET1_EDGE = 40.567e-6


def kit(*parts):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return Path(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", *parts)


def tlef(corner="nom"):
    return kit("techlef", f"sky130_fd_sc_hd__{corner}.tlef")


@pytest.fixture(scope="module")
def met1():
    return wires.layer(tlef(), "met1")


def close(first, second, tolerance=1e-12):
    return math.isclose(first, second, rel_tol=tolerance)


# technology lef

def test_kit_layers():
    found = wires.layers(tlef())
    assert sorted(found) == ["li1", "met1", "met2", "met3", "met4", "met5"]
    met1 = found["met1"]
    assert met1.width == 0.14
    assert close(met1.ohms_per_square, 0.125)
    assert close(met1.area_farads, MET1_AREA * 1e-12)
    assert close(met1.edge_farads, MET1_EDGE * 1e-12)
    assert close(found["li1"].ohms_per_square, 12.8)
    assert found["li1"].width == 0.17


def test_kit_corners():
    nom, low, high = (wires.layer(tlef(corner), "met1") for corner in ("nom", "min", "max"))
    assert high.ohms_per_square > nom.ohms_per_square > low.ohms_per_square
    assert close(high.ohms_per_square, 0.145) and close(low.ohms_per_square, 0.105)

    # the kit's three files differ in resistance only
    assert high.area_farads == nom.area_farads == low.area_farads
    assert high.edge_farads == nom.edge_farads == low.edge_farads


SMALL_TLEF = """UNITS
  CAPACITANCE PICOFARADS 1 ;
  RESISTANCE OHMS 1 ;
END UNITS

LAYER mcon
  TYPE CUT ;
  WIDTH 0.17 ;
  RESISTANCE 9.30 ;
END mcon

LAYER met1
  TYPE ROUTING ;
  WIDTH 0.14 ;    # rule
  SPACINGTABLE
     PARALLELRUNLENGTH 0
     WIDTH 0 0.14
     WIDTH 3 0.28 ;
  EDGECAPACITANCE 40.567E-6 ;
  CAPACITANCE CPERSQDIST 25.7784E-6 ;
  RESISTANCE RPERSQ 0.125 ;
END met1

VIA M1M2_PR
  LAYER met1 ;
  RECT -0.115 -0.065 0.115 0.065 ;
END M1M2_PR
"""


def test_small_tlef(tmp_path):
    path = tmp_path / "small.tlef"
    path.write_text(SMALL_TLEF)
    assert wires.layers(path) == {"met1": wires.Layer("met1", 0.14, 0.125, MET1_AREA * 1e-12, MET1_EDGE * 1e-12)}


@pytest.mark.parametrize("old, new, reason", [
    ("  EDGECAPACITANCE 40.567E-6 ;\n", "", "met1 has no EDGECAPACITANCE"),
    ("  WIDTH 0.14 ;    # rule\n", "", "met1 has no WIDTH"),
    ("RPERSQ 0.125", "RPERSQ 0.1x5", "RESISTANCE RPERSQ is not a number: 0.1x5"),
    ("CPERSQDIST 25.7784E-6", "CPERSQDIST 0", "CAPACITANCE CPERSQDIST is 0, not a positive number"),
    ("  RESISTANCE RPERSQ 0.125 ;\n", "  RESISTANCE RPERSQ 0.125 ;\n  RESISTANCE RPERSQ 0.125 ;\n", "RESISTANCE RPERSQ twice"),
    ("PICOFARADS 1 ;", "PICOFARADS 10 ;", "CAPACITANCE PICOFARADS 10 is not read"),
    ("  RESISTANCE OHMS 1 ;\n", "", "gives no RESISTANCE OHMS"),
    ("END met1\n", "", "layer met1 has no END"),
    ("TYPE ROUTING", "TYPE MASTERSLICE", "holds no routing layer"),
])
def test_garbled_tlef(tmp_path, old, new, reason):
    path = tmp_path / "small.tlef"
    assert old in SMALL_TLEF
    path.write_text(SMALL_TLEF.replace(old, new))
    with pytest.raises(UpwaveError, match=reason) as raised:
        wires.layers(path)
    assert str(path) in str(raised.value)


def test_missing_tlef(tmp_path):
    with pytest.raises(UpwaveError, match="technology LEF .*nokit.tlef is missing"):
        wires.layers(tmp_path / "nokit.tlef")


def test_unknown_layer():
    with pytest.raises(UpwaveError, match="no routing layer met9, only li1, met1, met2, met3, met4, met5"):
        wires.layer(tlef(), "met9")


# nets

@pytest.mark.parametrize("length, loads, reason", [
    (0.0, (("x1:A", 0),), "length 0.0 um is not positive"),
    (-1.0, (("x1:A", 0),), "not positive"),
    (10.0, (), "has no load"),
    (10.0, (("x1:A", 0.01),), "main load x1:A has a branch of 0.01 um"),
    (10.0, (("x1:A", 0), ("x2:A", 0)), "branch to x2:A is 0 um"),
    (10.0, (("x1:A", 0), ("x1:A", 5.0)), "names x1:A twice"),
    (10.0, (("x0:Y", 0),), "names x0:Y twice"),
])
def test_bad_net(length, loads, reason):
    with pytest.raises(UpwaveError, match=f"net n1.*{reason}"):
        wires.Net("n1", "met1", length, "x0:Y", loads)


@pytest.mark.parametrize("length, sections", [(25.0, 1), (25.01, 2), (50.0, 2), (100.0, 4)])
def test_sections(met1, length, sections):
    built = wires.network(wires.Net("n1", "met1", length, "x0:Y", (("x1:A", 0),)), met1)
    assert len(built.resistors) == sections
    assert sorted(built.nodes) == sorted(["x0:Y", "x1:A"] + [f"n1:{index}" for index in range(1, sections)])
    assert all(ohms > 0 for node_a, node_b, ohms in built.resistors)
    assert close(sum(ohms for node_a, node_b, ohms in built.resistors), 0.125 * length / 0.14)


def test_layer_mismatch(met1):
    with pytest.raises(UpwaveError, match="net n1 is on met2, not met1"):
        wires.network(wires.Net("n1", "met2", 10.0, "x0:Y", (("x1:A", 0),)), met1)


def test_hand_capacitance(met1):
    built = wires.network(wires.Net("n1", "met1", 100.0, "x0:Y", (("x1:A", 0),)), met1)
    text = spef.write("ring", [built], {})
    back = spef.read(text)["n1"]
    hand = 100 * (0.14 * MET1_AREA + 2 * MET1_EDGE) * 1e-12
    assert math.isclose(back.total_capacitance, hand, rel_tol=1e-9)
    written = [line.split() for line in text.splitlines() if line.startswith("*D_NET")]
    assert written[0][1] == "n1" and math.isclose(float(written[0][2]) * 1e-15, hand, rel_tol=1e-9)
    assert math.isclose(sum(ohms for node_a, node_b, ohms in back.resistors), 0.125 * 100 / 0.14, rel_tol=1e-9)


# elmore

def test_elmore_two_sections(met1):
    built = wires.network(wires.Net("n1", "met1", 50.0, "x0:Y", (("x1:A", 0),)), met1)
    ohms = 0.125 * 25 / 0.14
    farads = 25 * (0.14 * MET1_AREA + 2 * MET1_EDGE) * 1e-12
    pin = 2.3e-15
    hand = ohms * (farads + farads / 2 + pin) + ohms * (farads / 2 + pin)
    assert close(wires.elmore(built, {"x1:A": pin})["x1:A"], hand)


def test_elmore_branch(met1):
    net = wires.Net("n1", "met1", 40.0, "x0:Y", (("x1:A", 0), ("x2:A", 10.0)))
    built = wires.network(net, met1)
    per_um = (0.125 / 0.14, (0.14 * MET1_AREA + 2 * MET1_EDGE) * 1e-12)
    trunk = (20 * per_um[0], 20 * per_um[1])
    branch = (10 * per_um[0], 10 * per_um[1])
    main, side = 1.7e-15, 4.1e-15
    beyond_middle = trunk[1] / 2 + branch[1] + main + side
    hand_main = trunk[0] * (trunk[1] + beyond_middle) + trunk[0] * beyond_middle
    hand_side = hand_main + branch[0] * (branch[1] / 2 + side)
    delays = wires.elmore(built, {"x1:A": main, "x2:A": side})
    assert close(delays["x1:A"], hand_main) and close(delays["x2:A"], hand_side)

    swapped = wires.elmore(built, {"x1:A": side, "x2:A": main})
    assert swapped["x1:A"] == delays["x1:A"]
    assert swapped["x2:A"] < delays["x2:A"]


def ladder(resistors, capacitors=None, loads=("b",)):
    nodes = {node for resistor in resistors for node in resistor[:2]}
    return wires.Network("n1", "a", loads, list(resistors), capacitors or {node: 1e-15 for node in nodes})


@pytest.mark.parametrize("network, reason", [
    (ladder([("a", "b", 0.0)]), "resistor a b is 0.0 ohms"),
    (ladder([("a", "b", 10.0)], {"a": 1e-15, "b": 0.0}), "capacitor at b is 0.0 F"),
    (ladder([("a", "b", 10.0), ("c", "d", 10.0)]), "c, d not reached"),
    (ladder([("a", "b", 10.0)], {"a": 1e-15, "b": 1e-15, "e": 1e-15}), "e not reached"),
    (ladder([("a", "b", 10.0), ("b", "c", 10.0), ("c", "a", 10.0)]), "loop"),
    (ladder([("a", "b", 10.0), ("a", "b", 20.0)]), "loop"),
    (ladder([("a", "b", 10.0)], loads=("b", "a")), "a is both driver and load"),
])
def test_checked(network, reason):
    with pytest.raises(UpwaveError, match=f"net n1: .*{reason}"):
        wires.checked(network)
    with pytest.raises(UpwaveError, match=reason):
        wires.elmore(network, {"b": 1e-15})


@pytest.mark.parametrize("pins, reason", [
    ({}, "no pin capacitance at b"),
    ({"b": 1e-15, "z": 1e-15}, "pin capacitance at z, which is not on the net"),
    ({"b": -1e-18}, "pin capacitance at b is -1e-18 F"),
])
def test_elmore_pins(pins, reason):
    with pytest.raises(UpwaveError, match=reason):
        wires.elmore(ladder([("a", "b", 10.0)]), pins)


# spef

def ring_networks(met1):
    nets = [wires.Net("in", "met1", 30.0, "in", (("x0:A", 0),)),
            wires.Net("n1", "met1", 60.0, "x0:Y", (("x1:A", 0), ("x2:A", 30.0), ("out", 4.0))),
            wires.Net("n2", "met1", 10.0, "x1:Y", (("x0:B", 0),))]
    return [wires.network(net, met1) for net in nets]


def test_round_trip(met1):
    networks = ring_networks(met1)
    back = spef.read(spef.write("ring", networks, {"in": "I", "out": "O"}))
    assert list(back) == ["in", "n1", "n2"]
    for network in networks:
        read = back[network.name]
        assert (read.driver, read.loads) == (network.driver, network.loads)
        assert [resistor[:2] for resistor in read.resistors] == [resistor[:2] for resistor in network.resistors]
        assert all(close(first[2], second[2], 1e-9) for first, second in zip(read.resistors, network.resistors))
        assert list(read.capacitors) == list(network.capacitors)
        assert all(close(read.capacitors[node], network.capacitors[node], 1e-9) for node in network.capacitors)


def test_write_conn(met1):
    text = spef.write("ring", ring_networks(met1), {"in": "I", "out": "O"})
    assert "*P in I\n*I x0:A I\n" in text
    assert "*I x0:Y O\n*I x1:A I\n*I x2:A I\n*P out O\n" in text
    assert '*DATE ""\n' in text


@pytest.mark.parametrize("ports, reason", [
    ({"in": "O", "out": "O"}, "port in is O but drives the net"),
    ({"in": "I", "out": "I"}, "port out is I but loads the net"),
    ({"in": "I"}, "out is neither a port nor an instance pin"),
    ({"in": "I", "out": "B"}, "port out has direction 'B'"),
])
def test_write_ports(met1, ports, reason):
    with pytest.raises(UpwaveError, match=reason):
        spef.write("ring", ring_networks(met1), ports)


@pytest.mark.parametrize("old, new, reason", [
    ("*CAP\n", "*NAME_MAP\n*CAP\n", "line 24: \\*NAME_MAP is not understood in net in"),
    ("*END\n\n*D_NET n1", "\n*D_NET n1", "net in has no \\*END before line"),
    ("x0:B 8.92857142857\n*END\n", "x0:B 8.92857142857\n", "net n2 has no \\*END"),
    ("2 in:1 1.27114464", "2 in:1 1.2.3", "line 26: 1.2.3 is not a number"),
    ("1 in in:1 13.3928571429", "1 in in:1 nan", "line 29: nan is not a number"),
    ("*C_UNIT 1 FF", "*C_UNIT 1 PF", "\\*C_UNIT 1 PF, not 1 FF"),
    ("*R_UNIT 1 OHM", "*R_UNIT 1 KOHM", "not 1 OHM"),
    ("*DATE \"\"\n", "", "\\*VENDOR where \\*DATE was expected"),
    ("2 in:1 ", "2 x9:Q ", "x9:Q is not on net in"),
    ("1 in in:1 ", "1 in n1:1 ", "n1:1 is not on net in"),
    ("*D_NET in 2.54", "*D_NET in 2.64", "total 2.64229 fF, but its capacitors sum to 2.54229 fF"),
    ("*P in I", "*P in O", "port in O is not so in \\*PORTS"),
])
def test_garbled_spef(met1, old, new, reason):
    text = spef.write("ring", ring_networks(met1), {"in": "I", "out": "O"})
    assert old in text
    with pytest.raises(UpwaveError, match=reason):
        spef.read(text.replace(old, new, 1))


@pytest.mark.parametrize("scale, passes", [(1 + 0.9e-6, True), (1 + 1.1e-6, False), (1 - 0.9e-6, True), (1 - 1.1e-6, False)])
def test_total_tolerance(met1, scale, passes):
    network = ring_networks(met1)[0]
    text = spef.write("ring", [network], {"in": "I"})
    total = network.total_capacitance * 1e15
    text = text.replace(f"*D_NET in {total:.12g}", f"*D_NET in {total * scale:.12g}")
    if passes:
        assert spef.read(text)["in"].loads == ("x0:A",)
    else:
        with pytest.raises(UpwaveError, match="capacitors sum to"):
            spef.read(text)


def test_read_file(tmp_path, met1):
    path = tmp_path / "ring.spef"
    path.write_text(spef.write("ring", ring_networks(met1), {"in": "I", "out": "O"}))
    assert list(spef.read_file(path)) == ["in", "n1", "n2"]
    with pytest.raises(UpwaveError, match="SPEF file .*nokit.spef is missing"):
        spef.read_file(tmp_path / "nokit.spef")


# opensta

VERILOG = """module ring (in, out);
  input in;
  output out;
  wire n1;
  sky130_fd_sc_hd__inv_1 x0 (.A(in), .Y(n1));
  sky130_fd_sc_hd__inv_1 x1 (.A(n1), .Y(out));
endmodule
"""


def test_opensta_reads(tmp_path, met1):
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    nets = [wires.Net("in", "met1", 5.0, "in", (("x0:A", 0),)),
            wires.Net("n1", "met1", 60.0, "x0:Y", (("x1:A", 0),)),
            wires.Net("out", "met1", 5.0, "x1:Y", (("out", 0),))]
    networks = [wires.network(net, met1) for net in nets]
    (tmp_path / "ring.spef").write_text(spef.write("ring", networks, {"in": "I", "out": "O"}))
    (tmp_path / "ring.v").write_text(VERILOG)
    (tmp_path / "script.tcl").write_text(
        f"read_liberty {kit('lib', 'sky130_fd_sc_hd__tt_025C_1v80.lib')}\n"
        "read_verilog ring.v\nlink_design ring\nread_spef ring.spef\n"
        "report_parasitic_annotation\nreport_net -digits 6 n1\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "script.tcl"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=60)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert not [line for line in output.splitlines() if "Warning" in line or "Error" in line], output
    assert "Found 0 unannotated drivers." in output
    wire = [line.split()[-1] for line in output.splitlines() if line.strip().startswith("Wire capacitance:")]
    assert wire == [f"{networks[1].total_capacitance * 1e12:.6f}"], output
