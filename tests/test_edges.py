import math
import re
from pathlib import Path

import numpy as np
import pytest

from upwave import UpwaveError
from upwave.bench import Bench, crossing, levels
from upwave.cells import Cell
from upwave.edges import (EDGES, FOOT, FRACTIONS, SPAN, START, Calibration, Row, check_index, edge_start, interpolate,
                          normalized_times, resistors_at_loads, secant, shares, wave_measures)
from upwave.kit import Corner, Kit
from upwave.ngspice import Deck, check_bounded, check_values

PS = 1e-12
PORTS = ["A", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "Y"]
SUPPLIES = {"KAPWR": "backup_power", "VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}


def stage_slew(value):
    return 20 * PS + value * 900.0


def resistor_slew(value):
    return 1 * PS + value * 40e-15 * math.log(4.0)


class FakeRunner:
    """Measures each pass of a rendered deck from its driver value: a slew, and a straight ramp for the waveform."""

    def __init__(self, stage=stage_slew, resistor=resistor_slew, step_error=1.0, load_effect=lambda load: 1.0):
        self.slews = {"cs0": stage, "rs0": resistor}
        self.step_error = step_error
        self.load_effect = load_effect
        self.decks = []

    def run(self, decks, step="other"):
        results = []
        for deck in decks:
            check_values(deck.name, deck.text)
            check_bounded(deck.name, deck.text)
            self.decks.append(deck)
            error = self.step_error if "calibration step" in deck.name else 1.0
            values = {}
            for chunk in deck.text.split(".control", 1)[1].split("destroy all")[:-1]:
                element, value = re.search(r"^alter ([cr]s0) = (\S+)$", chunk, re.M).groups()
                first_volts = re.search(r"^alter @vs0\[pwl\] = \[ \S+ (\S+)", chunk, re.M).group(1)
                fall = 1.25 if float(first_volts) > 0 else 1.0
                load = float(re.search(r"^alter cl0 = (\S+)$", chunk, re.M).group(1))
                slew = self.slews[element](float(value)) * fall * error * self.load_effect(load)
                for name in re.findall(r"^meas tran (\S+) ", chunk, re.M):
                    wave = re.fullmatch(r"c\d+w(\d+)", name)
                    values[name] = START + 3 * PS + FRACTIONS[int(wave.group(1))] * slew / 0.6 if wave else slew
            assert set(deck.expects) <= set(values)
            results.append(values)
        return results


def cell(name):
    return Cell(name, Path(f"cells/{name}.spice"), PORTS, ["A"], ["Y"], [port for port in PORTS if port in SUPPLIES])


@pytest.fixture
def bench():
    kit = Kit("sky130A", "sky130A", "sky130_fd_sc_hd", *[Path(f"kit/{name}") for name in
              ("models.lib", "magicrc", "mag", "cells.spice", "cells.v", "primitives.v", "cells.lef")], SUPPLIES)
    corner = Corner("tt_025C_1v80", "tt", 1.8, 25.0, Path("kit/tt.lib"))
    return Bench(kit, corner, cell("sky130_fd_sc_hd__lpflow_clkinvkapwr_1"), cell("sky130_fd_sc_hd__lpflow_clkinvkapwr_16"),
                 '.include "models.spice"')


def calibration(bench, runner):
    return Calibration(runner, bench, "A", 2e-15, 200 * PS, log=lambda text: None)


def test_sweep_brackets(bench):
    runner = FakeRunner()
    found = calibration(bench, runner)

    table = found.sweep()

    assert len(runner.decks) == 2
    assert found.fastest["rise"] / stage_slew(1e-18) == pytest.approx(1)
    assert found.fastest["fall"] / (1.25 * stage_slew(1e-18)) == pytest.approx(1)
    assert table[("rise", "resistor")][0][0] == 20.0
    assert found.sweep() is table
    assert len(runner.decks) == 2


@pytest.mark.parametrize("edge, target, shown, kind", [
    ("rise", 12000 * PS, "rise slew 1.2e+04 ps", "stage"),
    ("fall", 0.5 * PS, "fall slew 0.5 ps", "resistor"),
])
def test_target_outside_bracket(bench, edge, target, shown, kind):
    with pytest.raises(UpwaveError) as caught:
        calibration(bench, FakeRunner()).run({edge: [target]})

    message = str(caught.value)
    assert "pin A" in message
    assert "tt_025C_1v80" in message
    assert shown in message
    assert f"outside the {kind} driver's bracket" in message


def test_fast_rows_through_resistor(bench):
    rows = calibration(bench, FakeRunner()).run({"rise": [10 * PS, 100 * PS], "fall": [10 * PS, 100 * PS]})

    assert [row.driver for row in rows["rise"]] == ["resistor", "stage"]
    assert [row.driver for row in rows["fall"]] == ["resistor", "stage"]
    for edge, fall in (("rise", 1.0), ("fall", 1.25)):
        fast, slow = rows[edge]
        assert abs(fast.slew / fast.target - 1) < 0.05
        assert abs(slow.slew / slow.target - 1) < 0.05
        assert fall * resistor_slew(fast.value) / fast.slew == pytest.approx(1, rel=1e-5)
        assert fall * stage_slew(slow.value) / slow.slew == pytest.approx(1, rel=1e-5)


def test_fastest_edge_is_a_stage_row(bench):
    found = calibration(bench, FakeRunner())
    found.sweep()
    fastest = found.fastest["rise"]

    rows = found.run({"rise": [fastest, 0.97 * fastest]})

    assert [row.driver for row in rows["rise"]] == ["stage", "resistor"]


def test_only_resistor(bench):
    rows = calibration(bench, FakeRunner()).run({"rise": [100 * PS]}, only="resistor")

    assert rows["rise"][0].driver == "resistor"


def test_falling_sweep_refused(bench):
    runner = FakeRunner(stage=lambda value: 10 * PS if value == 50e-15 else stage_slew(value))

    with pytest.raises(UpwaveError, match="stage sweep do not rise"):
        calibration(bench, runner).run({"rise": [100 * PS]})


def flat_then_rising(value):
    """A resistor sweep whose smallest resistors give the source step's slew, with solver noise."""
    return 0.6 * PS * (1 + 1e-4 * math.sin(value)) if value <= 50 else resistor_slew(value)


def test_resistor_sweep_flat_at_small_resistors(bench):
    runner = FakeRunner(resistor=flat_then_rising)
    assert flat_then_rising(20.0) > flat_then_rising(50.0)

    rows = calibration(bench, runner).run({"rise": [10 * PS]}, only="resistor")

    assert rows["rise"][0].slew == pytest.approx(10 * PS, rel=0.05)


def test_resistor_sweep_falling_above_target_refused(bench):
    runner = FakeRunner(resistor=lambda value: 2 * PS if value == 1e4 else resistor_slew(value))

    with pytest.raises(UpwaveError, match="rise slews of the resistor sweep do not rise"):
        calibration(bench, runner).run({"rise": [10 * PS]}, only="resistor")


def test_unreached_target_refused(bench):
    with pytest.raises(UpwaveError, match="rise slew 100 ps reached only 12"):
        calibration(bench, FakeRunner(step_error=1.3)).run({"rise": [100 * PS]})


def test_normalized_times():
    fractions = list(FRACTIONS)
    values = {f"cw{k}": 80 * PS + fraction * 60 * PS for k, fraction in enumerate(fractions)}

    times = normalized_times(values, "c")

    assert times[0] == 0.0
    assert all(b > a for a, b in zip(times, times[1:]))
    assert [time / (60 * PS) for time in times] == pytest.approx(shares())
    assert len(times) == len(shares())


@pytest.mark.parametrize("swap", [1, 7, 13])
def test_normalized_times_refuses_disorder(swap):
    times = [80 * PS + fraction * 60 * PS for fraction in FRACTIONS]
    times[swap], times[swap + 1] = times[swap + 1], times[swap]

    with pytest.raises(UpwaveError, match="does not pass its levels in order"):
        normalized_times({f"cw{k}": time for k, time in enumerate(times)}, "c")


def test_normalized_times_refuses_flat():
    times = [80 * PS + fraction * 60 * PS for fraction in FRACTIONS]
    times[5] = times[4]

    with pytest.raises(UpwaveError):
        normalized_times({f"cw{k}": time for k, time in enumerate(times)}, "c")


def test_interpolate_log_log():
    slews = [10 * PS, 40 * PS, 160 * PS, 640 * PS]
    values = [slew ** 2 for slew in slews]

    found = interpolate(60 * PS, slews, values)

    assert found / (60 * PS) ** 2 == pytest.approx(1)
    assert values[1] < found < values[2]
    assert interpolate(60 * PS, slews[::-1], values[::-1]) == pytest.approx(found)


def test_interpolate_in_last_interval():
    slews = [10 * PS, 40 * PS, 160 * PS]
    values = [1.0, 3.0, 5.0]

    assert 3.0 < interpolate(100 * PS, slews, values) < 5.0


@pytest.mark.parametrize("order", [1, -1])
def test_secant_between_nearest(order):
    points = [(1.0, 10 * PS), (2.0, 30 * PS), (3.0, 55 * PS), (4.0, 90 * PS)][::order]
    item = {"target": 50 * PS, "value": 9.0, "points": points}

    found = secant(item)

    assert 2.0 < found < 3.0
    assert found == pytest.approx(interpolate(50 * PS, [30 * PS, 55 * PS], [2.0, 3.0]))


def test_secant_without_bracket_keeps_value():
    item = {"target": 100 * PS, "value": 9.0, "points": [(1.0, 10 * PS), (2.0, 30 * PS)]}

    assert secant(item) == 9.0


def test_secant_on_target():
    item = {"target": 30 * PS, "value": 9.0, "points": [(1.0, 10 * PS), (2.0, 30 * PS), (3.0, 50 * PS)]}

    assert secant(item) == 2.0


BUMPED = Path(__file__).resolve().parent / "cases" / "bumped_edge.txt"


def bumped_deck(measures):
    text = "\n".join([
        "* recorded bumped edge",
        "a1 %v([a]) wave",
        f'.model wave filesource (file="{BUMPED}" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 '
        "timerelative=false amplstep=false)",
        "r1 a 0 1meg",
        ".control",
        "set num_threads=1",
        "stop after 5000",
        "tran 0.1p 190p",
        *[f'meas tran {name} {spec}\necho "@@ {name} $&{name}"' for name, spec in measures],
        'echo "@@end"',
        ".endc",
        ".end", ""])
    return Deck("recorded bumped edge", text, tuple(name for name, _ in measures), models=False)


def test_bumped_waveform_on_final_rise(runner):
    recorded = np.loadtxt(BUMPED, comments="*")
    dip = recorded[np.argmin(recorded[:, 1]), 0]
    first = [crossing(f"fw{k}", "a", volts, "rise", edge_start()) for k, volts in enumerate(levels(1.8, FRACTIONS, "rise"))]

    values = runner.run([bumped_deck(wave_measures("c", "a", "rise", 1.8, edge_start()) + first)])[0]
    times = normalized_times(values, "c")

    assert values["cw0"] > dip
    assert values["fw0"] < dip
    assert times[FRACTIONS.index(0.5) + 1] < FOOT * (values["cw10"] - values["cw4"])
    with pytest.raises(UpwaveError, match="reaches 50%"):
        normalized_times(values, "f")


def stretched(low, high, slew=60 * PS):
    """Ramp crossings with the two lowest levels moved earlier by low and the two highest later by high."""
    times = [80 * PS + fraction * slew / 0.6 for fraction in FRACTIONS]
    for k in (0, 1):
        times[k] -= low
        times[-1 - k] += high
    return {f"cw{k}": time for k, time in enumerate(times)}


@pytest.mark.parametrize("span, refused", [(0.99 * SPAN, False), (1.01 * SPAN, True)])
def test_waveform_span_bound(span, refused):
    slew = 60 * PS
    values = stretched(0.0, span * slew - slew / 0.6)

    if refused:
        with pytest.raises(UpwaveError, match="more than 25 times its 20-80% slew of 60 ps"):
            normalized_times(values, "c")
    else:
        assert normalized_times(values, "c")[-1] / slew == pytest.approx(span)


@pytest.mark.parametrize("foot, refused", [(0.99 * FOOT, False), (1.01 * FOOT, True)])
def test_waveform_foot_bound(foot, refused):
    slew = 60 * PS
    values = stretched(foot * slew - 0.5 * slew / 0.6, 0.0)

    if refused:
        with pytest.raises(UpwaveError, match="reaches 50% .* more than 2 times its 20-80% slew of 60 ps"):
            normalized_times(values, "c")
    else:
        assert normalized_times(values, "c")[FRACTIONS.index(0.5) + 1] / slew == pytest.approx(foot)


def test_refused_waveform_names_its_row(bench):
    runner = FakeRunner()
    original = runner.run

    def stretched_run(decks, step="other"):
        results = original(decks, step)
        for values in results:
            if "c0w0" in values:
                values["c0w0"] -= 1e-9
                values["c0w1"] -= 1e-9
        return results

    runner.run = stretched_run
    with pytest.raises(UpwaveError, match=r"pin A at tt_025C_1v80: stage row for the rise slew 100 ps: pin waveform c0"):
        calibration(bench, runner).run({"rise": [100 * PS]})


def jumping_slew(value):
    """A resistor edge whose slew jumps from 100 to 150 ps, as where a first stage kicks the pin back."""
    slew = resistor_slew(value)
    return slew if slew < 100 * PS else slew + 50 * PS


def test_unmatched_target_listed(bench):
    found = calibration(bench, FakeRunner(resistor=jumping_slew))

    rows = found.run({"rise": [50 * PS, 120 * PS]}, only="resistor", strict=False)

    assert [round(row.target / PS) for row in rows["rise"]] == [50]
    assert len(found.misses) == 1
    miss = found.misses[0]
    assert (miss["edge"], miss["driver"], round(miss["target"] / PS), miss["load"]) == ("rise", "resistor", 120, 2e-15)
    assert abs(miss["reached"] / miss["target"] - 1) > 0.05
    with pytest.raises(UpwaveError, match=r"rise slew 120 ps reached only"):
        calibration(bench, FakeRunner(resistor=jumping_slew)).run({"rise": [50 * PS, 120 * PS]}, only="resistor")


def light_load_slower(load):
    """A resistor edge 14% slower at 0.5 fF than at 20 fF, through the output's Miller charge."""
    return 1.0 + 0.145 * 0.5e-15 / load


def test_resistor_found_for_each_load(bench):
    runner = FakeRunner(load_effect=light_load_slower)
    rows = calibration(bench, runner).run({"rise": [20 * PS], "fall": [20 * PS]}, only="resistor")
    wanted = {(edge, load): (rows[edge][0], load) for edge in EDGES for load in (0.5e-15, 2e-15, 200e-15)}

    ohms = resistors_at_loads(runner, bench, "A", wanted, lambda load: 200 * PS, "here")

    for (edge, load), (row, _) in wanted.items():
        slew = resistor_slew(ohms[(edge, load)]) * (1.25 if edge == "fall" else 1.0) * light_load_slower(load)
        assert slew == pytest.approx(row.slew, rel=0.002)
        check_index(row, load, slew, "here")
    # the row's own load keeps its calibrated resistor
    assert ohms[("rise", 2e-15)] == rows["rise"][0].value
    assert ohms[("rise", 0.5e-15)] < 0.95 * rows["rise"][0].value


@pytest.mark.parametrize("share, fails", [(1.0105, True), (0.9895, True), (1.0095, False), (0.9905, False)])
def test_resistor_index_tolerance(share, fails):
    row = Row("rise", "resistor", 1e3, 20 * PS, 20 * PS, [], 2e-15)
    if fails:
        with pytest.raises(UpwaveError, match=r"rise resistor row at 20 ps reaches .* at 0.5 fF, more than 1% from its index"):
            check_index(row, 0.5e-15, share * row.slew, "here")
    else:
        check_index(row, 0.5e-15, share * row.slew, "here")
    # the row's own load and stage rows are not searched, so not checked
    check_index(row, 2e-15, 1.5 * row.slew, "here")
    check_index(Row("rise", "stage", 1e-15, 20 * PS, 20 * PS, [], 2e-15), 0.5e-15, 1.5 * row.slew, "here")


@pytest.mark.parametrize("second, fails", [(1.09, False), (1.11, True)])
def test_resistor_flat_start_limit(bench, second, fails):
    start = {20.0: 1.0 * PS, 50.0: second * PS, 100.0: 1.05 * PS}
    runner = FakeRunner(resistor=lambda value: start.get(value, resistor_slew(value)))
    assert resistor_slew(200.0) > 1.2 * PS

    if fails:
        with pytest.raises(UpwaveError, match="rise slews of the resistor sweep do not rise"):
            calibration(bench, runner).run({"rise": [20 * PS]}, only="resistor")
    else:
        assert calibration(bench, runner).run({"rise": [20 * PS]}, only="resistor")["rise"][0].driver == "resistor"
