import copy
import math

import pytest

from upwave import UpwaveError, fresh, ngspice, receiver
from upwave.characterise import Characterisation
from upwave.fresh import Point
from upwave.tables import bilinear

from test_figures import CORNER, DRIVER, switch_kit
from test_receiver import CELL, FF, GRIDS, PS, cap, characterised, write  # noqa: F401

SLEWS, LOADS = GRIDS["fall"]


def inside(index, value):
    """The interval that value lies strictly inside, or None on a grid point."""
    for number, (low, high) in enumerate(zip(index, index[1:])):
        if low < value < high:
            return number
    return None


# placing

def test_points_lie_off_the_grid_in_both_axes_and_in_the_last_interval():
    points = fresh.place(SLEWS, LOADS, {"0_50": (SLEWS[1], LOADS[1]), "50_80": (SLEWS[1], LOADS[1])})

    assert [label for label, _, _ in points][:2] == ["inside", "last"]
    for label, slew, load in points:
        assert inside(SLEWS, slew) is not None and inside(LOADS, load) is not None, label
    _, slew, load = points[1]
    assert inside(SLEWS, slew) == len(SLEWS) - 2 and inside(LOADS, load) == len(LOADS) - 2
    _, slew, load = points[0]
    assert (inside(SLEWS, slew), inside(LOADS, load)) == (1, 0)


@pytest.mark.parametrize("worst, expected", [
    ((0.6, 0.5), (0.25, 0.25)),
    ((0.4, 0.1), (0.75, 0.75)),
    ((0.5, 0.49), (0.25, 0.75)),
])
def test_worst_interval_point_at_the_other_quarter(worst, expected):
    slew = SLEWS[1] + worst[0] * (SLEWS[2] - SLEWS[1])
    load = LOADS[0] + worst[1] * (LOADS[1] - LOADS[0])

    points = dict((label, (slew, load)) for label, slew, load in fresh.place(SLEWS, LOADS, {"50_80": (slew, load)}))

    found = points["worst 50_80"]
    assert found[0] == pytest.approx(SLEWS[1] + expected[0] * (SLEWS[2] - SLEWS[1]))
    assert found[1] == pytest.approx(LOADS[0] + expected[1] * (LOADS[1] - LOADS[0]))


def test_worst_on_a_grid_line_takes_the_interval_above_and_the_last_line_the_one_below():
    points = dict((label, (slew, load)) for label, slew, load in
                  fresh.place(SLEWS, LOADS, {"0_50": (SLEWS[1], LOADS[-1])}))

    slew, load = points["worst 0_50"]
    assert slew == pytest.approx(SLEWS[1] + 0.75 * (SLEWS[2] - SLEWS[1]))
    assert load == pytest.approx(LOADS[-2] + 0.25 * (LOADS[-1] - LOADS[-2]))


def test_points_of_both_swings_at_one_place_are_one_point():
    points = fresh.place(SLEWS, LOADS, {"0_50": (SLEWS[0], LOADS[0]), "50_80": (SLEWS[0] * 1.01, LOADS[0] * 1.01)})

    assert [label for label, _, _ in points] == ["inside", "last", "worst 0_50"]


@pytest.mark.parametrize("index_1, index_2", [
    ([5 * PS], LOADS),
    (SLEWS, [2 * FF, 2 * FF, 11 * FF]),
    (SLEWS, [5 * FF, 2 * FF, 11 * FF]),
])
def test_garbled_index_fails(index_1, index_2):
    with pytest.raises(UpwaveError, match="does not rise over two points or more"):
        fresh.place(index_1, index_2, {})


# judging

def tables(edge="fall"):
    slews, loads = GRIDS[edge]
    return {swing: (slews, loads, [[cap(edge, swing, slew, load) for load in loads] for slew in slews])
            for swing in ("0_50", "50_80")}


def point(label, slew, load, caps, edge="fall"):
    return Point(label, edge, slew, load, "stage", slew, caps)


def test_interpolation_at_fresh_points_off_the_grid_and_in_the_last_interval():
    worst = {"0_50": (SLEWS[1] * 1.1, LOADS[0] * 1.2)}
    placed = fresh.place(SLEWS, LOADS, worst)
    corners = [cap("fall", "0_50", slew, load) for slew in (SLEWS[0], SLEWS[-1]) for load in (LOADS[0], LOADS[-1])]
    points = [point(label, slew, load, {swing: cap("fall", swing, slew, load) for swing in ("0_50", "50_80")})
              for label, slew, load in placed]

    items = fresh.judged(points, tables(), CELL, CORNER.name, "A")

    assert len(set(corners)) == 4
    assert len(items) == 2 * len(placed)
    for item in items:
        assert item.liberty / cap("fall", item.swing, item.slew, item.load) == pytest.approx(1, abs=1e-9)
        assert item.passed and item.label and not item.on_grid
    last = [item for item in items if item.label == "last" and item.swing == "0_50"][0]
    # neither neighbouring corner gives that value
    assert abs(last.liberty / cap("fall", "0_50", SLEWS[-1], LOADS[-1]) - 1) > 0.01
    assert abs(last.liberty / cap("fall", "0_50", SLEWS[-2], LOADS[-2]) - 1) > 0.01


@pytest.mark.parametrize("share, passes", [(1.0001, False), (0.9999, True), (-1.0001, False), (-0.9999, True)])
@pytest.mark.parametrize("slew, load", [(SLEWS[-1] * 0.9, LOADS[-1] * 0.9), (SLEWS[0] * 1.1, LOADS[0] * 1.1)])
def test_bound_at_five_percent_or_a_tenth_of_a_femtofarad(share, passes, slew, load):
    written = cap("fall", "0_50", slew, load)
    allowed = max(0.05 * written, 0.1 * FF)
    # the table's value is the measured value plus the error, so the bound is taken from the measured one
    measured = written / (1 + 0.05 * share) if 0.05 * written > 0.1 * FF else written - share * 0.1 * FF
    caps = {"0_50": measured, "50_80": cap("fall", "50_80", slew, load)}

    item = [item for item in fresh.judged([point("inside", slew, load, caps)], tables(), CELL, CORNER.name, "A")
            if item.swing == "0_50"][0]

    assert item.passed is passes
    assert abs(item.error) == pytest.approx(abs(share) * receiver.allowed(measured), rel=1e-9)
    assert allowed > 0


def test_both_branches_of_the_bound_are_reached():
    large, small = cap("fall", "0_50", SLEWS[-1] * 0.9, LOADS[-1] * 0.9), cap("fall", "0_50", SLEWS[0] * 1.1, LOADS[0] * 1.1)

    assert 0.05 * large > 0.1 * FF > 0.05 * small


@pytest.mark.parametrize("order", [1, -1])
def test_worst_fresh_point_of_each_pin_and_edge(order):
    caps = [{"0_50": cap("fall", "0_50", slew, load) * scale, "50_80": cap("fall", "50_80", slew, load)}
            for slew, load, scale in ((SLEWS[1] * 1.1, LOADS[0] * 1.1, 1.02), (SLEWS[2] * 1.1, LOADS[1] * 1.1, 0.9))]
    points = [point("inside", SLEWS[1] * 1.1, LOADS[0] * 1.1, caps[0]), point("last", SLEWS[2] * 1.1, LOADS[1] * 1.1, caps[1])]

    items = fresh.judged(points[::order], tables(), CELL, CORNER.name, "A")

    assert receiver.worst(items)[(CELL, CORNER.name, "A", "fall")].label == "last"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_test_point_of_refinement_of_each_table(order):
    def item(slew, liberty, on_grid=False, swing="0_50"):
        return receiver.judge(CELL, CORNER.name, "A", "rise", swing, slew, 2 * FF, liberty, 2 * FF, on_grid)

    items = [item(10 * PS, 2.05 * FF), item(20 * PS, 1.9 * FF), item(30 * PS, 1.5 * FF, on_grid=True),
             item(40 * PS, 2.01 * FF, swing="50_80")]

    found = receiver.worst_test_points(items[::order])

    assert found[(CELL, CORNER.name, "A", "rise", "0_50")].slew == 20 * PS
    assert found[(CELL, CORNER.name, "A", "rise", "50_80")].slew == 40 * PS
    assert len(found) == 2


@pytest.mark.parametrize("caps, reason", [
    (None, "has no 0_50 charge"),
    ({"50_80": 2 * FF}, "has no 0_50 charge"),
    ({"0_50": 0.0, "50_80": 2 * FF}, "0_50 charge is not a positive number"),
    ({"0_50": "2f", "50_80": 2 * FF}, "0_50 charge is not a positive number"),
    ({"0_50": math.nan, "50_80": 2 * FF}, "0_50 charge is not a positive number"),
])
def test_missing_or_garbled_charge_fails(caps, reason):
    with pytest.raises(UpwaveError, match=reason):
        fresh.judged([point("inside", SLEWS[1] * 1.1, LOADS[0] * 1.1, caps)], tables(), CELL, CORNER.name, "A")


# against ngspice

def altered_between_grid_points(record, edge, scale=1.3):
    """A copy of the record whose two receiver tables of one edge gain a load in the middle of their last interval,
    with values scaled from what the table gave there; the grid's own values stay."""
    changed = copy.deepcopy(record)
    for name in ("receiver_capacitance1", "receiver_capacitance2"):
        table = changed["arcs"][0]["tables"][f"{name}_{edge}"]
        loads = table["index_2"]
        middle = (loads[-2] + loads[-1]) / 2
        table["values"] = [row[:-1] + [scale * bilinear(table["index_1"], loads, table["values"], slew, middle)] + row[-1:]
                           for slew, row in zip(table["index_1"], table["values"])]
        table["index_2"] = loads[:-1] + [middle] + loads[-1:]
    return changed


def fresh_items(characterised, path):
    record, _, build, _, work = characterised
    runner = ngspice.Runner(work / "build", jobs=2, log=lambda text: None)
    character = Characterisation(runner, switch_kit(), CORNER, CELL, extracted=work / "extracted", log=lambda text: None,
                                 driver=DRIVER)
    stored, _ = receiver.compared(build, [build.parent / path.name])
    library = receiver.read_library(path)
    arc = record["arcs"][0]
    return fresh.arc_items(character.context, library, library.cells[CELL], arc,
                           record["pins"][arc["pin"]]["calibration_load"], receiver.worst_test_points(stored))


def test_written_tables_hold_their_fresh_points(characterised):
    _, _, _, path, _ = characterised

    items = fresh_items(characterised, path)

    assert {item.label for item in items} >= {"inside", "last"}
    assert {item.edge for item in items} == {"rise", "fall"}
    assert all(item.passed for item in items), [(item.label, item.edge, item.swing, item.error) for item in items
                                                if not item.passed]


def test_table_altered_between_grid_points_fails_its_fresh_points(characterised, tmp_path):
    record = characterised[0]
    _, path = write(tmp_path, altered_between_grid_points(record, "rise"))

    items = fresh_items(characterised, path)

    missed = [item for item in items if not item.passed]
    assert missed and {item.edge for item in missed} == {"rise"}
    assert "last" in {item.label for item in missed}


@pytest.mark.parametrize("order", [1, -1])
def test_report_gives_each_corner_its_points_and_worst_share(order):
    def item(corner, label, liberty, swing="0_50"):
        return receiver.judge(CELL, corner, "A", "rise", swing, 20 * PS, 2 * FF, liberty, 2 * FF, on_grid=False, label=label)

    items = [item("tt_025C_1v80", "inside", 2.05 * FF), item("tt_025C_1v80", "inside", 2.02 * FF, "50_80"),
             item("tt_025C_1v80", "last", 2.3 * FF), item("ss_100C_1v60", "last", 1.99 * FF)]

    lines = {line.split("|")[1].strip(): line for line in receiver.fresh_report(items[::order]).splitlines()
             if line.startswith("| tt_") or line.startswith("| ss_")}

    assert [part.strip() for part in lines["tt_025C_1v80"].split("|")[2:6]] == ["2", "3", "1", "3.00"]
    assert [part.strip() for part in lines["ss_100C_1v60"].split("|")[2:6]] == ["1", "1", "0", "0.10"]
