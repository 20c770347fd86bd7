import pytest

from upwave import UpwaveError, pending

CELL = "sky130_fd_sc_hd__lpflow_isobufsrc_2"


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_read_rows(tmp_path):
    path = write(tmp_path, f"# open rows\n\nsky130_ring:liberty:{CELL}  not characterised, no arcs yet\n"
                           "upwave:csm not built yet, waits for the stage model\n")

    rows = pending.read(path)

    assert rows == [(f"sky130_ring:liberty:{CELL}", "not characterised, no arcs yet"),
                    ("upwave:csm", "not built yet, waits for the stage model")]
    assert "2 open rows" in pending.show(rows)


@pytest.mark.parametrize("line", ["sky130_ring:liberty two words", "sky130_ring:liberty", "sky130_ring:liberty   "])
def test_short_reason_refused(tmp_path, line):
    with pytest.raises(UpwaveError, match=":1: a row is a key and a reason of three words"):
        pending.read(write(tmp_path, line + "\n"))


def test_key_without_check_refused(tmp_path):
    with pytest.raises(UpwaveError, match=":2: key sky130_ring is not NAME:CHECK"):
        pending.read(write(tmp_path, "# rows\nsky130_ring waits for the liberty check\n"))


def test_missing_file_refused(tmp_path):
    with pytest.raises(UpwaveError, match="is missing"):
        pending.read(tmp_path / "pending")


@pytest.mark.parametrize("key, reason", [
    ("sky130_ring:reference", "kit tables not compared yet"),
    (f"sky130_ring:arcs:{CELL}/tt_025C_1v80/delay/A-X/fall", "fall delay misses by 6%"),
    ("upwave:csm", "misses the slow corner by 4%"),
    ("upwave:rings", "built but still off by 3%"),
    ("upwave:capacitance", "spread above the gate at 5 ps"),
    ("upwave:capacitance:lpflow_clkinvkapwr_1.A/tt_025C_1v80", "pin charge 5.41 percent off"),
    ("upwave:sta", "a warning on the SDF"),
    ("upwave:yosys", "one signal left undecided at ss"),
])
def test_accuracy_row_refused(key, reason):
    rows = [(f"sky130_ring:liberty:{CELL}", "not characterised, no arcs yet"), (key, reason)]

    with pytest.raises(UpwaveError, match=f"accuracy checks stand on the pending list: {key}$"):
        pending.check(rows)


def test_open_rows_accepted():
    pending.check([(f"sky130_ring:liberty:{CELL}", "present but not characterised yet"),
                   ("sky130_ring:liberty", "one cell of the list not built yet"),
                   ("upwave:csm", "not built yet, waits for the stage model"),
                   ("upwave:rings", "not built yet for the ff corner")])


def test_every_bad_row_named():
    rows = [("sky130_ring:reference", "kit tables not compared"), ("upwave:csm", "off by 4% at ss"),
            ("sky130_ring:arcs:x", "delay misses by 6%")]

    with pytest.raises(UpwaveError, match="sky130_ring:reference, upwave:csm, sky130_ring:arcs:x"):
        pending.check(rows)


def test_read_then_check(tmp_path):
    path = write(tmp_path, "upwave:csm\tnot built yet, waits for the stage model\n"
                           "sky130_ring:reference  kit tables not compared yet\n")

    with pytest.raises(UpwaveError, match="sky130_ring:reference"):
        pending.check(pending.read(path))


# models left out of build/csm

LEFT_OUT = {"csm": {f"{CELL}.SLEEP/tt_025C_1v80": "delay -12.57%"}}
KEY = f"{CELL}.SLEEP/tt_025C_1v80"


def test_left_out_model_listed_passes(tmp_path):
    path = write(tmp_path, "upwave:csm-left-out:csm:lpflow_isobufsrc_2.SLEEP/tt_025C_1v80  its delay misses the bound\n")

    assert pending.left_out_listed(LEFT_OUT, path) == []


def test_left_out_model_without_its_row_fails(tmp_path):
    path = write(tmp_path, "upwave:csm-left-out:csm:lpflow_isobufsrc_2.A/tt_025C_1v80  its slew misses the bound\n"
                           "upwave:csm-left-out:capacitance:lpflow_isobufsrc_2.SLEEP/tt_025C_1v80  its pin charge misses\n")

    problems = pending.left_out_listed(LEFT_OUT, path)

    assert problems == [
        f"upwave:csm-left-out:csm:lpflow_isobufsrc_2.SLEEP/tt_025C_1v80 is left out by csm.left_out and has no row on {path}",
        f"upwave:csm-left-out:capacitance:lpflow_isobufsrc_2.SLEEP/tt_025C_1v80 stands on {path} but csm.left_out does "
        "not leave it out for that gate",
        f"upwave:csm-left-out:csm:lpflow_isobufsrc_2.A/tt_025C_1v80 stands on {path} but csm.left_out does not leave it "
        "out for that gate"]


def test_left_out_rows_without_a_list_fail(tmp_path):
    with pytest.raises(UpwaveError, match="is missing"):
        pending.left_out_listed(LEFT_OUT, tmp_path / "absent")


@pytest.mark.parametrize("key", [
    "upwave:csm-left-out:lpflow_isobufsrc_2.SLEEP/tt_025C_1v80",
    "upwave:csm-left-out:rings:lpflow_isobufsrc_2.SLEEP/tt_025C_1v80",
    "upwave:csm-left-out:capacitance-gate:lpflow_isobufsrc_2.SLEEP/tt_025C_1v80",
    "upwave:csm-left-out:csm:",
])
def test_left_out_row_without_its_gate_refused(key):
    with pytest.raises(UpwaveError, match=f"left-out rows name no gate of the model .*: {key}$"):
        pending.check([(key, "its delay misses the bound")])


def test_left_out_row_with_its_gate_accepted():
    pending.check([(f"upwave:csm-left-out:{gate}:lpflow_isobufsrc_2.SLEEP/tt_025C_1v80", "its delay misses the bound")
                   for gate in pending.MODEL_GATES])


def test_miss_excused_by_its_own_gate():
    assert pending.excused(LEFT_OUT, "csm", KEY, passed=False) == ("left out, miss", None)


def test_csm_entry_does_not_excuse_the_capacitance_gate():
    verdict, problem = pending.excused(LEFT_OUT, "capacitance", KEY, passed=False)

    assert verdict == "left out, miss"
    assert problem == f"{KEY} misses the capacitance gate"


def test_left_out_model_that_passes_fails():
    verdict, problem = pending.excused(LEFT_OUT, "csm", KEY, passed=True)

    assert verdict == "left out, pass"
    assert problem == f"{KEY} is left out by csm.left_out.csm and passes the csm gate"


def test_model_not_left_out():
    other = f"{CELL}.A/tt_025C_1v80"

    assert pending.excused(LEFT_OUT, "csm", other, passed=True) == ("pass", None)
    assert pending.excused(LEFT_OUT, "csm", other, passed=False) == ("miss", f"{other} misses the csm gate")
