import math
from pathlib import Path
from types import SimpleNamespace

import pytest
from test_edges import PS, FakeRunner, bench, calibration

from upwave import UpwaveError, capacitance, logic
from upwave.cells import Cell
from upwave.edges import SECANT_STEPS

SUPPLIES = {"VPWR": "primary_power", "VGND": "primary_ground"}


class LastStepRunner(FakeRunner):
    """Slews exact in log-log, off by last_error at the last calibration step only, which no secant step corrects."""

    def __init__(self, last_error):
        super().__init__(stage=lambda value: value * 900.0)
        self.last_error = last_error

    def run(self, decks, step="other"):
        results = []
        for deck in decks:
            self.step_error = self.last_error if f"calibration step {SECANT_STEPS}," in deck.name else 1.0
            results += super().run([deck], step=step)
        return results


@pytest.mark.parametrize("edge, error", [("rise", 1.049), ("rise", 0.951), ("fall", 1.049), ("fall", 0.951)])
def test_calibration_just_inside_tolerance(bench, edge, error):
    rows = calibration(bench, LastStepRunner(error)).run({edge: [100 * PS]})

    assert rows[edge][0].slew / (100 * PS) == pytest.approx(error, rel=1e-5)


@pytest.mark.parametrize("edge, error, reached", [
    ("rise", 1.051, "105.1"), ("rise", 0.949, "94.9"), ("fall", 1.051, "105.1"), ("fall", 0.949, "94.9"),
])
def test_calibration_just_outside_tolerance(bench, edge, error, reached):
    with pytest.raises(UpwaveError) as caught:
        calibration(bench, LastStepRunner(error)).run({edge: [100 * PS]})

    message = str(caught.value)
    assert "pin A at tt_025C_1v80" in message
    assert f"{edge} slew 100 ps reached only {reached} ps" in message


def test_four_resistors_are_enough():
    times = [40 * PS, 10 * PS, 30 * PS, 20 * PS]

    assert capacitance.check_resistors(times) == sorted(times)


def test_three_resistors_refused():
    with pytest.raises(UpwaveError, match="at least 4 resistors, it has 3"):
        capacitance.check_resistors([10 * PS, 20 * PS, 30 * PS])


@pytest.mark.parametrize("vdd", [1.8, 1.6])
@pytest.mark.parametrize("share, expected", [(0.0, 0), (0.099, 0), (0.1, 0), (0.9, 1), (0.901, 1), (1.0, 1)])
def test_level_just_inside(vdd, share, expected):
    assert logic.level(share * vdd, vdd) == expected


@pytest.mark.parametrize("vdd", [1.8, 1.6])
@pytest.mark.parametrize("share", [0.101, 0.5, 0.899])
def test_level_just_outside(vdd, share):
    with pytest.raises(UpwaveError, match=f"output Y sits at {share * vdd:.3f} V, neither level"):
        logic.level(share * vdd, vdd, "output Y")


def test_level_refuses_nan():
    with pytest.raises(UpwaveError, match="nan V"):
        logic.level(math.nan, 1.8)


class TruthRunner:
    def __init__(self, values):
        self.values = values

    def run(self, decks, step="other"):
        return [self.values]


@pytest.fixture
def inverter():
    ports = ["A", "VGND", "VPWR", "Y"]
    return Cell("sky130_fd_sc_hd__inv_1", Path("cells/inv_1.spice"), ports, ["A"], ["Y"], ["VGND", "VPWR"])


@pytest.mark.parametrize("vdd", [1.8, 1.6])
def test_spice_truth_levels(inverter, vdd):
    kit = SimpleNamespace(role=SUPPLIES.get)
    corner = SimpleNamespace(name="ss_100C_1v60", vdd=vdd, temp=100.0)
    runner = TruthRunner({"o_y_0": 0.901 * vdd, "o_y_1": 0.099 * vdd})

    assert logic.spice_truth(runner, kit, corner, inverter, "") == {"Y": [1, 0]}

    runner.values["o_y_1"] = 0.101 * vdd
    with pytest.raises(UpwaveError) as caught:
        logic.spice_truth(runner, kit, corner, inverter, "")

    message = str(caught.value)
    assert "inv_1 at ss_100C_1v60" in message
    assert "output Y" in message
    assert f"{0.101 * vdd:.3f} V" in message
    assert "{'A': 1}" in message
