import shutil
from dataclasses import replace

import pytest

from upwave import ngspice, readers
from upwave.characterise import Characterisation

from test_figures import CORNER, DRIVER, SWITCH, switch_kit

CELL = "switch__isolation_switched_load"
NETLIST = SWITCH / f"{CELL}.spice"
FIGURES = ("rise_capacitance", "fall_capacitance", "capacitance")
# the states part by a factor of two or more, so neither a swap nor a factor of two comes within this
TOLERANCE = 0.05


def hand_values(netlist):
    """Farads of pin A: with isolation asserted its capacitors to VGND, with isolation off those and the
    capacitors to the node that the SLEEP-low switch grounds."""
    lines = [line.split() for line in netlist.read_text().splitlines() if line.strip()]
    capacitors = [({tokens[1], tokens[2]}, readers.spice_number(tokens[3])) for tokens in lines if tokens[0][:1].lower() == "c"]
    switched = [tokens[1] for tokens in lines
                if tokens[0][:1].upper() == "X" and tokens[5] == "pulldown_low" and tokens[3] == "VGND"]
    if len(switched) != 1:
        raise ValueError(f"{netlist.name}: {len(switched)} switches from a node to VGND, not one")

    def between(first, second):
        return sum(farads for nodes, farads in capacitors if nodes == {first, second})

    return {"asserted": between("A", "VGND"), "off": between("A", "VGND") + between("A", switched[0])}


@pytest.fixture(scope="module")
def record(tmp_path_factory):
    work = tmp_path_factory.mktemp("isolation")
    extracted = work / "extracted"
    extracted.mkdir()
    for name in (CELL, DRIVER):
        shutil.copy(SWITCH / f"{name}.spice", extracted)
    kit = replace(switch_kit(), isolation_enable=("SLEEP",))
    runner = ngspice.Runner(work / "build", jobs=2, log=lambda text: None)
    return Characterisation(runner, kit, CORNER, CELL, extracted=extracted, log=lambda text: None, driver=DRIVER).run()


def test_hand_values_part_further_than_the_tolerance():
    expected = hand_values(NETLIST)

    assert expected["asserted"] > 0
    assert expected["off"] >= 2 * expected["asserted"]


@pytest.mark.parametrize("old, new, reason", [
    ("X6 e SLEEP VGND VNB pulldown_low r=100", "", "0 switches"),
    ("c1 A e 3f", "c1 A e three", "three"),
])
def test_hand_values_refuse_a_broken_netlist(tmp_path, old, new, reason):
    text = NETLIST.read_text()
    assert old in text
    broken = tmp_path / NETLIST.name
    broken.write_text(text.replace(old, new))

    with pytest.raises(ValueError, match=reason):
        hand_values(broken)


def test_isolation_state_from_the_truth_table(record):
    assert record["function"] == {"X": "(A&!SLEEP)"}
    assert record["isolation"] == {"enable": "SLEEP", "asserted": 1, "clamp": 0, "data": ["A"]}
    assert record["pins"]["A"]["capacitance"]["isolation"]["when"] == "SLEEP"


@pytest.mark.parametrize("state", ["off", "asserted"])
def test_data_pin_capacitance_in_each_state(record, state):
    found = record["pins"]["A"]["capacitance"]["isolation"][state]
    expected = hand_values(NETLIST)[state]

    for figure in FIGURES:
        assert found[figure] / expected == pytest.approx(1, rel=TOLERANCE), (state, figure, found[figure], expected)


def test_liberty_carries_the_larger_state(record):
    capacitance = record["pins"]["A"]["capacitance"]
    states = capacitance["isolation"]

    for figure in FIGURES:
        assert states["off"][figure] > states["asserted"][figure]
        assert capacitance["liberty"][figure] == max(states["off"][figure], states["asserted"][figure])
