import math

import numpy as np
import pytest

from upwave import UpwaveError, tables
from upwave.edges import Row
from upwave.liberty import interpolation_misses
from upwave.tables import Grid, bilinear, max_capacitance, miss, split, strictly_rising

PS = 1e-12
FF = 1e-15
SLEWS = [10 * PS, 20 * PS, 40 * PS, 80 * PS, 160 * PS]
LOADS = [1 * FF, 2 * FF, 4 * FF, 8 * FF, 16 * FF]


def plane(x, y):
    return 3.0 + 0.5 * x - 2.0 * y + 0.25 * x * y


def plane_table(index_1, index_2):
    return [[plane(x, y) for y in index_2] for x in index_1]


@pytest.mark.parametrize("x, y", [(1.5, 7.0), (0.3, 12.5), (3.7, 2.2), (3.7, 12.5), (1.0, 12.5), (3.9, 4.0)])
def test_bilinear_exact_inside(x, y):
    index_1, index_2 = [0.0, 1.0, 2.5, 4.0], [2.0, 5.0, 9.0, 13.0]

    assert bilinear(index_1, index_2, plane_table(index_1, index_2), x, y) == pytest.approx(plane(x, y))


def test_bilinear_not_transposed():
    index_1, index_2 = [0.0, 1.0, 2.5, 4.0], [2.0, 5.0, 9.0]
    values = plane_table(index_1, index_2)

    assert bilinear(index_1, index_2, values, 3.0, 6.0) == pytest.approx(plane(3.0, 6.0))
    assert bilinear(index_2, index_1, np.transpose(values), 6.0, 3.0) == pytest.approx(plane(3.0, 6.0))
    with pytest.raises(UpwaveError, match="does not match its indices"):
        bilinear(index_1, index_2, np.transpose(values), 3.0, 6.0)


def test_bilinear_extrapolates_linearly():
    index_1, index_2 = [0.0, 1.0, 2.0], [0.0, 1.0, 2.0]

    values = [[x + 10 * y for y in index_2] for x in index_1]

    assert bilinear(index_1, index_2, values, 3.0, -1.0) == pytest.approx(3.0 - 10.0)


def test_strictly_rising():
    strictly_rising([1.0, 2.0, 5.0], "rising")

    with pytest.raises(UpwaveError, match="repeated: index does not strictly rise: 1, 2, 2, 5"):
        strictly_rising([1.0, 2.0, 2.0, 5.0], "repeated")
    with pytest.raises(UpwaveError, match="falling"):
        strictly_rising([1.0, 3.0, 2.0], "falling")
    with pytest.raises(UpwaveError, match="single"):
        strictly_rising([1.0], "single")


@pytest.mark.parametrize("simulated, error, fails", [
    (100 * PS, 2.6 * PS, True),
    (100 * PS, 2.4 * PS, False),
    (100 * PS, -2.6 * PS, True),
    (10 * PS, 1.1 * PS, True),
    (10 * PS, 0.9 * PS, False),
    (10 * PS, -1.1 * PS, True),
])
def test_miss_half_bound(simulated, error, fails):
    assert (miss(simulated, simulated + error) > 1) is fails


def test_miss_full_bound():
    assert miss(100 * PS, 104.9 * PS, fraction=1.0) < 1 < miss(100 * PS, 105.1 * PS, fraction=1.0)


def base(slew, load):
    x, y = slew / PS, load / FF
    return PS * (30 + 0.5 * x + 4 * y + 0.02 * x * y)


def bump(value, low, high):
    """A parabola that is 1 at the middle of [low, high] and 0 outside."""
    if not low < value < high:
        return 0.0
    return 4 * (value - low) * (high - value) / (high - low) ** 2


def flat_charge(slew, load):
    return 2 * FF + 10 * FF * slew / SLEWS[-1] + 0.1 * load


def grid_of(delay, drivers=None, charge=flat_charge):
    """A grid on SLEWS x LOADS with test rows and loads at the midpoints, as characterise simulates it."""
    drivers = drivers or ["stage"] * len(SLEWS)
    grid = Grid("rise")
    for slew, driver in zip(SLEWS, drivers):
        grid.grid_rows.append(grid.row_index(Row("rise", driver, 1e-15, slew, slew, [])))
    for low, high, driver in zip(SLEWS, SLEWS[1:], drivers[1:]):
        slew = (low + high) / 2
        grid.row_index(Row("rise", driver, 1e-15, slew, slew, []))
    grid.grid_loads = list(LOADS)
    loads = sorted(LOADS + tables.midpoints(LOADS))
    for index, row in enumerate(grid.rows):
        for load in loads:
            grid.points[(index, load)] = {"delay": delay(row.slew, load), "out_slew": base(row.slew, load),
                                          "charge_cap": {"0_50": charge(row.slew, load), "50_80": flat_charge(row.slew, load)}}
    return grid


def test_plane_grid_passes():
    found = grid_of(base).check()

    assert len(found) == 4 * (5 * 4 + 4 * 5 + 4 * 4)
    assert max(score for score, *_ in found) < 1e-6
    assert split(found) == (set(), set())


def test_curved_intervals_split():
    def delay(slew, load):
        return base(slew, load) + 40 * PS * bump(slew, SLEWS[2], SLEWS[3]) + 20 * PS * bump(load, LOADS[1], LOADS[2])

    assert split(grid_of(delay).check()) == ({2}, {1})


def test_centre_misses_split_both():
    def delay(slew, load):
        return base(slew, load) + 40 * PS * bump(slew, SLEWS[3], SLEWS[4]) * bump(load, LOADS[0], LOADS[1])

    found = grid_of(delay).check()
    worst = found[0]

    assert worst[6:] == (3, 0)
    assert all(score < 1e-6 for score, *rest in found if rest[5:] != [3, 0])
    assert split(found) == ({3}, {0})


@pytest.mark.parametrize("height, splits", [(0.95, False), (1.05, True)])
def test_receiver_charge_splits_only_past_its_whole_bound(height, splits):
    def charge(slew, load):
        # at the interval's centre the table's bilinear value lies height times 5% below the point
        at_centre = flat_charge(slew, load)
        return at_centre + height * 0.05 * at_centre / (1 - height * 0.05) * bump(slew, SLEWS[2], SLEWS[3]) * (load == 4 * FF)

    found = grid_of(base, charge=charge).check()

    assert split(found) == (({2}, set()) if splits else (set(), set()))
    assert found[0][1] == "receiver_capacitance1"


def test_driver_change_not_tested():
    def delay(slew, load):
        return base(slew, load) + 40 * PS * bump(slew, SLEWS[1], SLEWS[2])

    grid = grid_of(delay, drivers=["resistor", "resistor", "stage", "stage", "stage"])

    assert split(grid.check()) == (set(), set())
    assert split(grid_of(delay).check()) == ({1}, set())


def test_edge_miss_takes_precedence():
    found = [(3.0, "delay", 0, 0, 0, 0, 1, None), (2.0, "delay", 0, 0, 0, 0, 1, 2), (0.9, "delay", 0, 0, 0, 0, None, 3)]

    assert split(found) == ({1}, set())
    assert split(found[1:]) == ({1}, {2})


CHARGES = {"0_50": 2 * FF, "50_80": 2 * FF}


@pytest.mark.parametrize("order", [1, -1])
def test_check_puts_worst_first(order):
    grid = Grid("fall")
    for slew in (10 * PS, 20 * PS):
        grid.grid_rows.append(grid.row_index(Row("fall", "stage", 1e-15, slew, slew, [])))
    grid.grid_loads = [1 * FF, 3 * FF]
    for row in (0, 1):
        for load in grid.grid_loads:
            grid.points[(row, load)] = {"delay": 50 * PS, "out_slew": 50 * PS, "charge_cap": CHARGES}
    tests = [((0, 2 * FF), 53 * PS), ((1, 2 * FF), 56 * PS)]
    for key, delay in tests[::order]:
        grid.points[key] = {"delay": delay, "out_slew": 50 * PS, "charge_cap": CHARGES}

    found = grid.check()

    assert [item[1] for item in found[:2]] == ["delay", "delay"]
    assert found[0][4] == 56 * PS
    assert found[1][4] == 53 * PS
    assert found[0][0] == pytest.approx(miss(56 * PS, 50 * PS))
    assert found[1][0] == pytest.approx(miss(53 * PS, 50 * PS))


def test_max_capacitance_log_log():
    loads = [1 * FF * 2 ** k for k in range(8)]
    slews = [20 * PS * (load / FF) ** 0.8 for load in loads]
    limit = 150 * PS

    found = max_capacitance(loads, slews, limit)

    assert found / (FF * (limit / (20 * PS)) ** 1.25) == pytest.approx(1, rel=1e-9)
    assert loads[3] < found < loads[4]


def test_max_capacitance_on_a_probe_point():
    loads = [1 * FF, 2 * FF, 4 * FF]

    assert max_capacitance(loads, [10 * PS, 20 * PS, 40 * PS], 20 * PS) / (2 * FF) == pytest.approx(1)


@pytest.mark.parametrize("slews", [[10 * PS, 20 * PS, 40 * PS], [300 * PS, 400 * PS, 500 * PS]])
def test_max_capacitance_outside_probe_refused(slews):
    with pytest.raises(UpwaveError, match="never crosses 100 ps"):
        max_capacitance([1 * FF, 2 * FF, 4 * FF], slews, 100 * PS)


@pytest.mark.parametrize("slews, crossing", [
    ([50, 150, 80, 90, 300], (0, 1)),
    ([50, 60, 80, 90, 300], (3, 4)),
    ([50, 60, 150, 90, 300], (1, 2)),
])
def test_max_capacitance_takes_least_load(slews, crossing):
    loads = [1 * FF * 2 ** k for k in range(5)]
    low, high = crossing

    found = max_capacitance(loads, [slew * PS for slew in slews], 100 * PS)

    fraction = math.log(100 / slews[low]) / math.log(slews[high] / slews[low])
    assert found / (loads[low] * 2 ** fraction) == pytest.approx(1)


def test_geometric_and_midpoints():
    assert tables.geometric(1.0, 100.0, 3) == pytest.approx([1.0, 10.0, 100.0])
    assert tables.midpoints([1.0, 3.0, 7.0]) == [2.0, 5.0]


def miss_record(score):
    worst = {"error_of_bound": score, "slew": 100e-12, "load": 5e-15, "simulated": 1.0, "interpolated": 1.0}
    return {"arcs": [{"pin": "A", "output": "Y", "refinement": [{"edge": "rise", "worst": {"delay": worst}}]}]}


def test_interpolation_miss_leaves_cell_out():
    assert interpolation_misses(miss_record(1.01))
    assert not interpolation_misses(miss_record(0.99))


def test_settling_time_counts_delay_and_slew():
    settle = tables.Settle([1e-15, 10e-15], [10e-12, 30e-12], [200e-12, 250e-12])
    assert settle(1e-15) == pytest.approx(3 * 10e-12 + 200e-12 + 100e-12)
    assert settle(10e-15) == pytest.approx(3 * 30e-12 + 250e-12 + 100e-12)
    assert settle(20e-15) == pytest.approx(2 * (3 * 30e-12 + 250e-12) + 100e-12)
    assert tables.Settle([1e-15, 10e-15], [10e-12, 30e-12])(1e-15) == pytest.approx(130e-12)
    with pytest.raises(UpwaveError, match="differ in length"):
        tables.Settle([1e-15, 10e-15], [10e-12, 30e-12], [1e-12])
