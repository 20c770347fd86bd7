import shutil

import pytest

from upwave import logic, ngspice, timing
from upwave.characterise import Characterisation

from test_figures import CORNER, DRIVER, SWITCH, switch_kit

CELL = "switch__aoi_weak_c"
WEAK = {"B": 0, "C": 1}


@pytest.fixture(scope="module")
def character(tmp_path_factory):
    work = tmp_path_factory.mktemp("sides")
    extracted = work / "extracted"
    extracted.mkdir()
    for name in (CELL, DRIVER):
        shutil.copy(SWITCH / f"{name}.spice", extracted)
    runner = ngspice.Runner(work / "build", jobs=2, log=lambda text: None)
    return Characterisation(runner, switch_kit(), CORNER, CELL, extracted=extracted, log=lambda text: None, driver=DRIVER)


def test_side_states_of_aoi(character):
    truth = logic.spice_truth(character.runner, character.kit, CORNER, character.cell, character.models)
    arcs = {pin: (sense, sides) for pin, sense, sides in logic.arcs(character.cell.inputs, truth["Y"])}
    sense, sides = arcs["A"]
    assert sense == "negative_unate"
    assert sides == [{"B": 0, "C": 1}, {"B": 1, "C": 0}, {"B": 1, "C": 1}]
    assert logic.when(sides) == "(!B&C) | (B&!C) | (B&C)"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slower_side_state_chosen_in_either_order(character, order):
    states = [{"B": 1, "C": 0}, WEAK]
    sides = [states[index] for index in order]
    chosen, probe, means = timing.choose_sides(character.context, "A", {"rise": "fall", "fall": "rise"}, sides)

    # the output falls through C's three-times-weaker pull-down, so that state is slower at every load
    assert chosen["rise"] == WEAK
    delays = {logic.condition(entry["side"]): entry["mean_delay"] for entry in means["rise"]}
    assert delays["!B&C"] > 1.5 * delays["B&!C"]
    assert sum(point["delay"] for point in probe["rise"]) / len(probe["rise"]) == pytest.approx(delays["!B&C"])
