from pathlib import Path

import pytest

from upwave import UpwaveError, kinds
from upwave.cells import Cell

SUPPLIES = ["VGND", "VNB", "VPB", "VPWR"]
INVERTER = """
X0 Y A VGND VNB nfet
X1 Y A VPWR VPB pfet
"""
BUFFER = """
X0 n A VGND VNB nfet
X1 n A VPWR VPB pfet
X2 X n VGND VNB nfet
X3 X n VPWR VPB pfet
"""
# X = A & !SLEEP: a nor of A's inverse and SLEEP
ISOLATION = """
X0 n A VGND VNB nfet
X1 n A VPWR VPB pfet
X2 X n VGND VNB nfet
X3 X SLEEP VGND VNB nfet
X4 m n VPWR VPB pfet
X5 X SLEEP m VPB pfet
"""


def cell(inputs, outputs):
    return Cell("nokit__cell", Path("cell.spice"), [*inputs, *SUPPLIES, *outputs], inputs, outputs, SUPPLIES)


def test_inverter_is_one_stage():
    kind = kinds.decide(cell(["A"], ["Y"]), {"Y": [1, 0]}, INVERTER, ("SLEEP",))

    assert (kind.name, kind.stages, kind.output) == (kinds.ONE_STAGE, 1, "Y")
    assert kind.arcs == (("A", "negative_unate", [{}]),)
    assert kind.isolated_pins == ()


def test_buffer_is_two_stages():
    kind = kinds.decide(cell(["A"], ["X"]), {"X": [0, 1]}, BUFFER, ("SLEEP",))

    assert (kind.name, kind.stages) == (kinds.TWO_STAGES, 2)
    assert kind.arcs == (("A", "positive_unate", [{}]),)


def test_isolation_cell_measures_its_data_pin_asserted():
    kind = kinds.decide(cell(["A", "SLEEP"], ["X"]), {"X": [0, 0, 1, 0]}, ISOLATION, ("SLEEP",))

    assert (kind.name, kind.stages) == (kinds.ISOLATION, 2)
    assert kind.isolated_pins == ("A",)
    assert kind.asserted == {"SLEEP": 1}
    assert [(pin, sense) for pin, sense, _ in kind.arcs] == [("A", "positive_unate"), ("SLEEP", "negative_unate")]


def test_active_low_enable_asserted_at_zero():
    kind = kinds.decide(cell(["A", "SLEEP_B"], ["X"]), {"X": [0, 0, 0, 1]}, ISOLATION.replace("SLEEP", "SLEEP_B"),
                        ("SLEEP_B",))

    assert kind.asserted == {"SLEEP_B": 0}


def test_enable_not_named_by_the_kit_is_a_plain_input():
    kind = kinds.decide(cell(["A", "SLEEP"], ["X"]), {"X": [0, 0, 1, 0]}, ISOLATION, ())

    assert (kind.name, kind.isolated_pins) == (kinds.TWO_STAGES, ())


def test_two_outputs_refused():
    with pytest.raises(UpwaveError, match="cells with 2 outputs are not handled"):
        kinds.decide(cell(["A"], ["X", "Y"]), {"X": [0, 1], "Y": [1, 0]}, INVERTER, ())


def test_constant_output_refused():
    with pytest.raises(UpwaveError, match="output Y depends on no input"):
        kinds.decide(cell(["A"], ["Y"]), {"Y": [1, 1]}, INVERTER, ())


@pytest.mark.parametrize("truth", [{"X": [1, 0]}, {"Y": [1, 0, 1]}, {"Y": [1, 2]}])
def test_missing_or_garbled_truth_table_refused(truth):
    with pytest.raises(UpwaveError, match="the truth table of Y is not one level for each of the 2 input states"):
        kinds.decide(cell(["A"], ["Y"]), truth, INVERTER, ())
