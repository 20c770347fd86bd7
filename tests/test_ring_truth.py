import numpy as np
import pytest

from upwave import UpwaveError, extract, kit as kits, ngspice, playback, ring, spef
from upwave.bench import opposite

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
CASE = f"""
description = "three lpflow_clkinvkapwr_1 stages"
opened = "n0"
stages = [
    {{cell = "{CELL}", input = "n0", output = "n1"}},
    {{cell = "{CELL}", input = "n1", output = "n2"}},
    {{cell = "{CELL}", input = "n2", output = "n0"}},
]
[nets]
n0 = {{layer = "met1", length = 40.0}}
n1 = {{layer = "met1", length = 10.0}}
n2 = {{layer = "met1", length = 10.0}}
"""
THRESHOLDS = {"delay": 0.5, "lower": 0.2, "upper": 0.8}
HALF_PERIOD = 150e-12


@pytest.fixture(scope="module")
def three(tmp_path_factory):
    kit = kits.load("sky130hd")
    folder = tmp_path_factory.mktemp("ring")
    extracted = folder / "extracted"
    extract.extract(kit, CELL, extracted, log=lambda text: None)
    path = folder / "three.toml"
    path.write_text(CASE)
    case = ring.load(path, kit)
    corner = kit.corner("tt_025C_1v80")
    spef_path = folder / "three.spef"
    spef_path.write_text(spef.write("three", ring.networks(case, corner.techlef), ring.spef_ports(case, False)))
    include = playback.models(kit, corner, folder / "build", [extracted / f"{CELL}.spice"])
    inverting = {stage.instance: True for stage in case.stages}
    deck = ring.truth_deck(case, kit, corner, spef_path, extracted, include, HALF_PERIOD, THRESHOLDS, inverting)
    runner = ngspice.Runner(folder / "build", jobs=2, log=lambda text: None)
    return kit, corner, case, deck, runner, inverting


def crossings(time, volts, level, edge):
    """Times at which a waveform crosses a level in one direction, by linear interpolation."""
    above = volts > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1]] if edge == "rise" else index[~above[index + 1]]
    share = (level - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + share * (time[index + 1] - time[index])


def test_measures_agree_with_the_waveform(three):
    kit, corner, case, deck, runner, inverting = three
    vdd = corner.vdd
    values = runner.run_one(deck)
    found = ring.truth(values, case, inverting, "three")

    # the same ring written out and measured again in numpy
    nodes = [ring.node(f"{stage.instance}:{pin}") for stage in case.stages for pin in (stage.input, stage.output)]
    text = deck.text.split("let points")[0] + "let points = length(time)\necho \"@@ n0 $&points\"\n"
    text += f"wrdata wave.txt {' '.join(f'v({name})' for name in nodes)}\necho \"@@end\"\n.endc\n.end\n"
    waves = runner.run_one(ngspice.Deck("three, waveforms", text, ("n0",), data=(("wave.txt", 2 * len(nodes)),)))["wave.txt"]
    time = np.array(waves[0])
    wave = {name: np.array(waves[2 * index + 1]) for index, name in enumerate(nodes)}

    watched = wave[nodes[0]]
    rises, falls = crossings(time, watched, vdd / 2, "rise"), crossings(time, watched, vdd / 2, "fall")
    start = rises[ring.AFTER]
    highs = [falls[falls > rise][0] - rise for rise in rises[ring.AFTER:ring.PERIODS]]
    lows = [rises[rises > fall][0] - fall for fall in [falls[falls > rise][0] for rise in rises[ring.AFTER:ring.PERIODS]]]
    assert found["high"] == pytest.approx(np.mean(highs), abs=0.05e-12)
    assert found["low"] == pytest.approx(np.mean(lows), abs=0.05e-12)

    for row in found["stages"]:
        index = int(row["instance"][1:])
        pin, out = wave[nodes[2 * index]], wave[nodes[2 * index + 1]]
        edge, out_edge = row["in_edge"], opposite(row["in_edge"])
        lower, upper = (0.2 * vdd, 0.8 * vdd) if out_edge == "rise" else (0.8 * vdd, 0.2 * vdd)
        delays, slews = [], []
        for moment in crossings(time, pin, vdd / 2, edge)[crossings(time, pin, vdd / 2, edge) > start][:ring.WINDOWS]:
            middle = crossings(time, out, vdd / 2, out_edge)
            middle = middle[middle > moment][0]
            low_times = crossings(time, out, lower, out_edge)
            high_times = crossings(time, out, upper, out_edge)
            delays.append(middle - moment)
            slews.append(high_times[high_times > middle][0] - low_times[low_times < middle][-1])
        assert row["delay"] == pytest.approx(np.mean(delays), abs=0.05e-12)
        assert row["out_slew"] == pytest.approx(np.mean(slews), abs=0.05e-12)


def test_half_period_by_hand(three):
    kit, corner, case, deck, runner, inverting = three
    found = ring.truth(runner.run_one(deck), case, inverting, "three")

    # a trip is the sum of its stage delays and its wires, whose RC is below a picosecond here
    rise_trip = sum(row["delay"] for row in found["stages"] if (row["instance"], row["in_edge"]) in
                    (("x0", "rise"), ("x1", "fall"), ("x2", "rise")))
    fall_trip = sum(row["delay"] for row in found["stages"] if (row["instance"], row["in_edge"]) in
                    (("x0", "fall"), ("x1", "rise"), ("x2", "fall")))
    assert found["high"] == pytest.approx(rise_trip, rel=0.02)
    assert found["low"] == pytest.approx(fall_trip, rel=0.02)
    assert np.mean(found["periods"][ring.AFTER:]) == pytest.approx(found["high"] + found["low"], rel=1e-3)


def test_too_short_a_run_fails(three):
    kit, corner, case, deck, runner, inverting = three
    short = deck.text.replace(f" {ring.RUN_PERIODS * 2 * HALF_PERIOD:.6g} ", f" {8 * 2 * HALF_PERIOD:.6g} ")
    assert short != deck.text
    with pytest.raises(UpwaveError, match="r1[0-3]|f1[0-3]|failed"):
        runner.run_one(ngspice.Deck(deck.name + ", cut short", short, deck.expects))
