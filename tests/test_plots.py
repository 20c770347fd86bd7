import json
import zlib

import pytest

from upwave import UpwaveError, plots
from upwave.plots import Point, heading, worst

PS = 1e-12
CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
CORNER = "tt_025C_1v80"
SIGNATURE = b"\x89PNG\r\n\x1a\n"


def png_title(path):
    data = path.read_bytes()
    assert data.startswith(SIGNATURE)
    position = len(SIGNATURE)
    while position < len(data):
        length = int.from_bytes(data[position:position + 4], "big")
        kind, body = data[position + 4:position + 8], data[position + 8:position + 8 + length]
        if kind == b"tEXt" and body.startswith(b"Title\0"):
            return body[len(b"Title\0"):].decode("latin-1")
        if kind == b"zTXt" and body.startswith(b"Title\0"):
            return zlib.decompress(body[len(b"Title\0") + 1:]).decode("latin-1")
        position += 12 + length
    raise AssertionError(f"{path} has no Title text")


def timing(delay, out_slew):
    return {"delay": delay, "out_slew": out_slew}


def case(name, netlist, model, constant=None):
    found = {"name": name, "edge": "rise" if "rise" in name else "fall",
             "netlist": timing(*netlist), "model": timing(*model)}
    if constant:
        found["constant"] = timing(*constant)
    return found


def playback_file(tmp_path, arc, cases, name=None):
    path = tmp_path / (name or f"{arc}.json")
    path.write_text(json.dumps({"cell": CELL, "corner": CORNER, "arc": arc, "cases": cases}))
    return path


def arcs_item(kind, arc, tail, table, runs, cell=CELL, corner=CORNER):
    return {"name": f"{cell}/{corner}/{kind}/{arc}/{tail}", "status": "pass", "text": "", "gate": True,
            "table_ps": table, "ngspice_ps": runs}


def report_file(tmp_path, items):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": "pass", "checks": {"arcs": {"status": "pass", "items": items}}}))
    return path


# worst point

def test_worst_is_the_largest_share_of_the_bound_in_either_order():
    # 10% of a 10 ps delay is half of the 2 ps floor; 3% of 1 ns is 0.6 of its 5%
    short = Point("inv_1-rise-1fF", 11 * PS, 10 * PS)
    long = Point("inv_1-fall-100fF", 1030 * PS, 1000 * PS)

    assert short.percent > long.percent
    assert worst([short, long]) is long
    assert worst([long, short]) is long


def test_worst_of_unequal_errors_in_either_order():
    small = Point("inv_1-rise-10fF", 101 * PS, 100 * PS)
    large = Point("inv_1-rise-20fF", 96 * PS, 100 * PS)

    assert worst([small, large]) is large
    assert worst([large, small]) is large
    with pytest.raises(UpwaveError, match="no point"):
        worst([])


def test_heading_names_the_worst_point_over_both_panels():
    delay = [Point("inv_1-rise-10fF", 101 * PS, 100 * PS), Point("inv_1-fall-10fF", 98 * PS, 100 * PS)]
    slew = [Point("inv_1-fall-20fF", 103 * PS, 100 * PS), Point("inv_1-rise-20fF", 100.5 * PS, 100 * PS)]

    for panels in ({"delay": delay, "output slew": slew}, {"output slew": slew[::-1], "delay": delay[::-1]}):
        assert heading(CELL, CORNER, "A-Y", panels) == \
            "lpflow_clkinvkapwr_8 tt_025C_1v80 A-Y, worst output slew: inv_1-fall-20fF +3.00 ps (+3.00%, 0.60 of the bound)"


# playback

def test_playback_writes_one_png_per_arc(tmp_path):
    rising = playback_file(tmp_path, "A-Y", [
        case("inv_1-rise-10fF", (31 * PS, 22 * PS), (31.5 * PS, 22.1 * PS), (33 * PS, 23 * PS)),
        case("inv_1-fall-10fF", (28 * PS, 20 * PS), (28.1 * PS, 21.5 * PS), (29 * PS, 21 * PS))])
    other = playback_file(tmp_path, "B-Y", [
        case("inv_1-rise-40fF", (90 * PS, 80 * PS), (93 * PS, 80.5 * PS)),
        case("inv_1-fall-40fF", (85 * PS, 75 * PS), (85.2 * PS, 75.1 * PS))])

    written = plots.playback_histograms([rising, other], tmp_path / "plots")

    assert [path.name for path in written] == [f"playback__lpflow_clkinvkapwr_8__{CORNER}__A-Y.png",
                                               f"playback__lpflow_clkinvkapwr_8__{CORNER}__B-Y.png"]
    assert png_title(written[0]).endswith("worst output slew: inv_1-fall-10fF +1.50 ps (+7.50%, 0.75 of the bound)")
    assert png_title(written[1]).startswith("lpflow_clkinvkapwr_8 tt_025C_1v80 B-Y, worst delay: inv_1-rise-40fF +3.00 ps")


def test_playback_record_reads_both_forms(tmp_path):
    path = playback_file(tmp_path, "A-Y", [case("inv_1-rise-10fF", (30 * PS, 20 * PS), (31 * PS, 20 * PS), (33 * PS, 21 * PS))])

    cell, corner, arc, model, constant = plots.playback_record(path)

    assert (cell, corner, arc) == (CELL, CORNER, "A-Y")
    assert model["delay"][0].percent == pytest.approx(100 / 30)
    assert constant["output slew"][0].percent == pytest.approx(5.0)


def test_constant_form_past_its_table_is_left_out_of_its_histogram(tmp_path):
    past = case("resistor-rise-0.3fF", (20 * PS, 10 * PS), (20 * PS, 10 * PS), (90 * PS, 50 * PS))
    past["constant"]["inside"] = False
    path = playback_file(tmp_path, "A-Y", [case("inv_1-rise-10fF", (30 * PS, 20 * PS), (31 * PS, 20 * PS), (33 * PS, 21 * PS)),
                                           past])

    _, _, _, model, constant = plots.playback_record(path)

    assert len(model["delay"]) == 2
    assert [found.label for found in constant["delay"]] == ["inv_1-rise-10fF"]


def test_playback_missing_file_fails(tmp_path):
    with pytest.raises(UpwaveError, match="is missing"):
        plots.playback_histograms([tmp_path / "absent.json"], tmp_path / "plots")
    assert not (tmp_path / "plots").exists()


def test_playback_case_without_delay_fails(tmp_path):
    good = playback_file(tmp_path, "A-Y", [case("inv_1-rise-10fF", (30 * PS, 20 * PS), (31 * PS, 20 * PS))])
    broken = case("inv_1-fall-10fF", (30 * PS, 20 * PS), (31 * PS, 20 * PS))
    del broken["model"]["delay"]
    bad = playback_file(tmp_path, "B-Y", [broken])

    with pytest.raises(UpwaveError, match="case inv_1-fall-10fF: no delay in its model or netlist"):
        plots.playback_histograms([good, bad], tmp_path / "plots")
    assert not (tmp_path / "plots").exists()


@pytest.mark.parametrize("value", ["31 ps", None, float("nan"), True])
def test_playback_value_not_a_number_fails(tmp_path, value):
    path = playback_file(tmp_path, "A-Y", [case("inv_1-rise-10fF", (30 * PS, 20 * PS), (value, 20 * PS))])

    with pytest.raises(UpwaveError, match="case inv_1-rise-10fF model delay is not a number"):
        plots.playback_histograms([path], tmp_path / "plots")
    assert not (tmp_path / "plots").exists()


@pytest.mark.parametrize("text, message", [
    ("{", "is not a playback record"),
    (json.dumps({"cell": CELL, "corner": CORNER, "arc": "A-Y"}), "is not a playback record"),
    (json.dumps({"cell": CELL, "corner": CORNER, "arc": "A-Y", "cases": []}), "is not a list of playback cases"),
    (json.dumps({"cell": CELL, "corner": CORNER, "arc": "../A-Y", "cases": [{}]}), "cannot name a file")])
def test_playback_garbled_record_fails(tmp_path, text, message):
    path = tmp_path / "garbled.json"
    path.write_text(text)

    with pytest.raises(UpwaveError, match=message):
        plots.playback_histograms([path], tmp_path / "plots")


def test_playback_constant_form_on_some_cases_fails(tmp_path):
    path = playback_file(tmp_path, "A-Y", [
        case("inv_1-rise-10fF", (30 * PS, 20 * PS), (31 * PS, 20 * PS), (33 * PS, 21 * PS)),
        case("inv_1-fall-10fF", (30 * PS, 20 * PS), (31 * PS, 20 * PS))])

    with pytest.raises(UpwaveError, match="1 of 2 cases have a constant form"):
        plots.playback_histograms([path], tmp_path / "plots")


def test_playback_zero_reference_fails(tmp_path):
    path = playback_file(tmp_path, "A-Y", [case("inv_1-rise-10fF", (0.0, 20 * PS), (1 * PS, 20 * PS))])

    with pytest.raises(UpwaveError, match="the reference is zero"):
        plots.playback_histograms([path], tmp_path / "plots")


def test_playback_same_arc_twice_fails(tmp_path):
    cases = [case("inv_1-rise-10fF", (30 * PS, 20 * PS), (31 * PS, 20 * PS))]
    first, second = playback_file(tmp_path, "A-Y", cases, "first.json"), playback_file(tmp_path, "A-Y", cases, "second.json")

    with pytest.raises(UpwaveError, match="two figures would be written"):
        plots.playback_histograms([first, second], tmp_path / "plots")


def test_playback_without_records_fails(tmp_path):
    with pytest.raises(UpwaveError, match="no playback record"):
        plots.playback_histograms([], tmp_path / "plots")


# signoff

def signoff_items():
    other = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
    return [
        {"name": f"{CELL}/{CORNER}/leakage/mean", "status": "pass", "text": ""},
        {"name": f"{CELL}/{CORNER}/capacitance/A", "status": "pass", "text": ""},
        arcs_item("delay", "A-Y", "fall", 113.3, [113.9, 113.9]),
        arcs_item("slew", "A-Y", "fall", 110.3, [110.4, 110.4]),
        arcs_item("delay", "A-Y", "rise/between", 41.1, [40.0, 41.9]),
        arcs_item("slew", "A-Y", "rise/between", 24.3, [24.4, 24.4]),
        arcs_item("delay", "A-Y", "rise/bend1", 18.8, [18.4, 18.4]),
        arcs_item("slew", "A-Y", "rise/bend1", 13.5, [13.0, 13.0]),
        {"name": f"{CELL}/{CORNER}/energy/Y", "status": "pass", "text": ""},
        arcs_item("delay", "A-Y", "fall", 180.0, [183.0, 183.0], corner="ss_100C_1v60"),
        arcs_item("slew", "A-Y", "fall", 210.0, [214.0, 214.0], corner="ss_100C_1v60"),
        arcs_item("delay", "A-Y", "rise", 50.0, [52.0, 52.0], cell=other),
        arcs_item("slew", "A-Y", "rise", 30.0, [29.0, 29.0], cell=other)]


def test_signoff_writes_one_png_per_arc(tmp_path):
    written = plots.signoff_histograms(report_file(tmp_path, signoff_items()), tmp_path / "plots")

    assert [path.name for path in written] == ["signoff__lpflow_clkinvkapwr_1__tt_025C_1v80__A-Y.png",
                                               "signoff__lpflow_clkinvkapwr_8__ss_100C_1v60__A-Y.png",
                                               "signoff__lpflow_clkinvkapwr_8__tt_025C_1v80__A-Y.png"]
    assert png_title(written[2]) == \
        "lpflow_clkinvkapwr_8 tt_025C_1v80 A-Y, worst delay: rise between -0.80 ps (-1.91%, 0.38 of the bound)"
    assert png_title(written[1]).startswith("lpflow_clkinvkapwr_8 ss_100C_1v60 A-Y, worst output slew: fall grid point -4.00 ps")


def test_signoff_groups_by_cell_corner_and_arc(tmp_path):
    groups = plots.signoff_arcs(report_file(tmp_path, signoff_items()))

    panels = groups[(CELL, CORNER, "A-Y")]
    assert [found.label for found in panels["delay"]] == ["fall grid point", "rise between", "rise bend1"]
    assert len(groups) == 3


@pytest.mark.parametrize("runs", [[40.0, 41.9], [41.9, 40.0]])
def test_signoff_delay_is_held_to_the_slowest_side_state(tmp_path, runs):
    items = [arcs_item("delay", "A-Y", "rise", 41.1, runs), arcs_item("slew", "A-Y", "rise", 24.3, [24.4, 24.4])]

    delay = plots.signoff_arcs(report_file(tmp_path, items))[(CELL, CORNER, "A-Y")]["delay"][0]

    assert delay.reference == pytest.approx(41.9 * PS)
    assert delay.value == pytest.approx(41.1 * PS)


@pytest.mark.parametrize("first, second", [((100.0, 104.0), (100.0, 101.0)), ((100.0, 101.0), (100.0, 104.0))])
def test_signoff_worst_in_either_order(tmp_path, first, second):
    items = [arcs_item("delay", "A-Y", "rise", first[1], [first[0]]), arcs_item("delay", "A-Y", "fall", second[1], [second[0]]),
             arcs_item("slew", "A-Y", "rise", 50.0, [50.0]), arcs_item("slew", "A-Y", "fall", 50.0, [50.0])]
    expected = "rise" if first[1] > second[1] else "fall"

    panels = plots.signoff_arcs(report_file(tmp_path, items))[(CELL, CORNER, "A-Y")]

    assert worst(panels["delay"]).label == f"{expected} grid point"
    assert f"worst delay: {expected} grid point +4.00 ps (+4.00%, 0.80 of the bound)" in heading(CELL, CORNER, "A-Y", panels)


def test_signoff_missing_report_fails(tmp_path):
    with pytest.raises(UpwaveError, match="is missing; run signoff first"):
        plots.signoff_histograms(tmp_path / "report.json", tmp_path / "plots")


@pytest.mark.parametrize("report", [
    {"verdict": "pass", "checks": {"logic": {"items": []}}},
    {"verdict": "pass", "checks": {"arcs": {"status": "pass"}}},
    {"verdict": "pass"}])
def test_signoff_report_without_arcs_items_fails(tmp_path, report):
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))

    with pytest.raises(UpwaveError, match="has no arcs check with items"):
        plots.signoff_histograms(path, tmp_path / "plots")
    assert not (tmp_path / "plots").exists()


def test_signoff_empty_or_untimed_arcs_check_fails(tmp_path):
    with pytest.raises(UpwaveError, match="the arcs check has no items"):
        plots.signoff_histograms(report_file(tmp_path, []), tmp_path / "plots")
    with pytest.raises(UpwaveError, match="has no delay or slew item"):
        plots.signoff_histograms(report_file(tmp_path, signoff_items()[:2]), tmp_path / "plots")


@pytest.mark.parametrize("field", ["table_ps", "ngspice_ps"])
def test_signoff_item_without_figure_fails(tmp_path, field):
    items = signoff_items()
    del items[4][field]

    with pytest.raises(UpwaveError, match="delay item .*/A-Y/rise/between has no table_ps or ngspice_ps"):
        plots.signoff_histograms(report_file(tmp_path, items), tmp_path / "plots")
    assert not (tmp_path / "plots").exists()


@pytest.mark.parametrize("field, value, message", [
    ("table_ps", "41.1 ps", "table_ps is not a number"),
    ("table_ps", None, "table_ps is not a number"),
    ("ngspice_ps", [40.0, "41.9"], "ngspice_ps is not a number"),
    ("ngspice_ps", [], "ngspice_ps is not a list of numbers"),
    ("ngspice_ps", 41.9, "ngspice_ps is not a list of numbers")])
def test_signoff_value_not_a_number_fails(tmp_path, field, value, message):
    items = signoff_items()
    items[4][field] = value

    with pytest.raises(UpwaveError, match=message):
        plots.signoff_histograms(report_file(tmp_path, items), tmp_path / "plots")
    assert not (tmp_path / "plots").exists()


@pytest.mark.parametrize("name, message", [
    (f"{CELL}/{CORNER}/delay/A-Y", "names no arc and edge"),
    (f"{CELL}/{CORNER}/delay/rise", "names no arc and edge"),
    (f"{CELL}/{CORNER}", "is not named CELL/CORNER/KIND"),
    (None, "is not named CELL/CORNER/KIND")])
def test_signoff_garbled_name_fails(tmp_path, name, message):
    items = signoff_items()
    items[4]["name"] = name

    with pytest.raises(UpwaveError, match=message):
        plots.signoff_histograms(report_file(tmp_path, items), tmp_path / "plots")


def test_signoff_arc_without_slew_fails(tmp_path):
    items = [item for item in signoff_items() if "/slew/" not in item["name"] or "ss_100C" not in item["name"]]

    with pytest.raises(UpwaveError, match="ss_100C_1v60 arc A-Y has no output slew item"):
        plots.signoff_histograms(report_file(tmp_path, items), tmp_path / "plots")
