import math
from pathlib import Path

import pytest

from upwave import UpwaveError, capacitance, drive, ngspice, tables
from upwave.bench import OPTIONS, STEP_RAMP, Copy, Pass, edge_points
from upwave.edges import EDGES, START

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
OHMS = 5e3
PIN_CAP = 10e-15
SWINGS = ("20_80", "0_50", "50_80")
DRIVE_LOADS = (2e-15, 5e-15, 10e-15, 20e-15, 50e-15, 100e-15)


def plain_deck(title, passes):
    text = ngspice.render("transient.sp.j2", title=title, models=f'.lib "{CASES / "no_devices.lib"}" tt',
                          netlists=[], temp=25, options=OPTIONS, supplies=[], vdd=VDD,
                          copies=[Copy(0, "resistor", "a step through a resistor into a capacitor", OHMS,
                                       pin_cap=PIN_CAP)],
                          passes=passes, points=5000)
    return ngspice.Deck(title, text, tuple(name for one in passes for name, _ in one.measures), models=False)


def step_pass(edge, load, measures):
    return Pass(START + 10 * OHMS * load, alters=[("rs0", OHMS), ("cpin0", load)],
                sources=[("vs0", edge_points(edge, START, STEP_RAMP, VDD))], measures=measures)


def charge_measures(tag, edge):
    """point_measures without the output node, which a bare capacitor lacks."""
    return [one for one in tables.point_measures(tag, VDD, edge, edge) if one[0] not in (f"{tag}d", f"{tag}o")]


@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    return ngspice.Runner(tmp_path_factory.mktemp("methods"), jobs=2, log=lambda text: None)


@pytest.fixture(scope="module")
def capacitor(runner):
    passes = [step_pass(edge, PIN_CAP, capacitance.resistor_measures(f"s{edge[0]}", VDD, edge)
                        + charge_measures(f"q{edge[0]}", edge)) for edge in EDGES]
    return runner.run([plain_deck("10 fF through 5 kOhm", passes)])[0]


@pytest.fixture(scope="module")
def drive_times(runner):
    passes = [step_pass(edge, load, capacitance.resistor_measures(f"d{edge[0]}{index}", VDD, edge))
              for edge in EDGES for index, load in enumerate(DRIVE_LOADS)]
    values = runner.run([plain_deck("5 kOhm into six loads", passes)])[0]
    times = {}
    for edge in EDGES:
        for index, _ in enumerate(DRIVE_LOADS):
            tag = f"d{edge[0]}{index}"
            times.setdefault((edge, "20_80"), []).append(values[f"{tag}b"])
            times.setdefault((edge, "0_50"), []).append(values[f"{tag}a"] - (START + STEP_RAMP / 2))
    return times


@pytest.mark.parametrize("edge", EDGES)
def test_series_resistor_reads_capacitor(capacitor, edge):
    result = capacitance.resistor_result(capacitor, f"s{edge[0]}", OHMS)

    for swing in SWINGS:
        assert result["cap"][swing] / PIN_CAP == pytest.approx(1, rel=0.01), swing
    assert result["slew"] / (OHMS * PIN_CAP * math.log(4)) == pytest.approx(1, rel=0.01)


@pytest.mark.parametrize("swing, wrong", [("20_80", math.log(2.0)), ("0_50", math.log(4.0)), ("50_80", math.log(2.0))])
def test_swapped_logarithm_misses(capacitor, monkeypatch, swing, wrong):
    monkeypatch.setitem(capacitance.LOG, swing, wrong)

    result = capacitance.resistor_result(capacitor, "sr", OHMS)

    assert result["cap"][swing] / PIN_CAP != pytest.approx(1, rel=0.01)


def test_series_cap_by_hand():
    rc = OHMS * PIN_CAP
    times = {"20_80": rc * math.log(0.8 / 0.2), "0_50": rc * math.log(1 / 0.5), "50_80": rc * math.log(0.5 / 0.2)}

    caps = capacitance.series_cap(OHMS, times)

    assert {swing: cap / PIN_CAP for swing, cap in caps.items()} == pytest.approx({swing: 1 for swing in SWINGS})


def test_negative_charge_time_refused():
    with pytest.raises(UpwaveError, match="not positive"):
        capacitance.resistor_result({"xa": START, "xb": 70e-12, "xc": 45e-12}, "x", OHMS)


@pytest.mark.parametrize("edge", EDGES)
def test_charge_integration_reads_capacitor(capacitor, edge):
    tag = f"q{edge[0]}"
    values = dict(capacitor, **{f"{tag}d": 0.0, f"{tag}o": 0.0})

    result = tables.point_result(values, tag, VDD, edge)

    for swing in SWINGS:
        assert result["charge_cap"][swing] / PIN_CAP == pytest.approx(1, rel=0.01), swing


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("swing", ["20_80", "0_50"])
def test_drive_fit_finds_resistor(drive_times, edge, swing):
    fit = drive.fit(DRIVE_LOADS, drive_times[(edge, swing)], swing, VDD)

    assert fit["resistance"] == pytest.approx(OHMS, rel=0.02)
    assert abs(fit["intercept"]) < 1e-12
    assert fit["current"] == pytest.approx(drive.SWINGS[swing][0] * VDD / fit["slope"])
    assert fit["residual_max"] < 1e-12
    assert fit["times"] == pytest.approx(drive_times[(edge, swing)])


def test_drive_fit_by_hand():
    loads = [1e-15, 2e-15, 4e-15, 8e-15, 16e-15]
    times = [2e-12 + 1e3 * math.log(4) * load for load in loads]

    fit = drive.fit(loads, times, "20_80", 1.0)

    assert fit["resistance"] == pytest.approx(1e3)
    assert fit["intercept"] / 2e-12 == pytest.approx(1)
    assert fit["current"] == pytest.approx(0.6 / (1e3 * math.log(4)))


def test_drive_fit_needs_five_loads():
    loads = [1e-15, 2e-15, 4e-15, 8e-15, 16e-15]
    times = [1e3 * load for load in loads]

    drive.fit(loads, times, "0_50", 1.8)
    with pytest.raises(UpwaveError, match="at least 5 distinct loads, it has 4"):
        drive.fit(loads[:4], times[:4], "0_50", 1.8)
    with pytest.raises(UpwaveError, match="it has 4"):
        drive.fit(loads[:4] + [loads[0]], times[:4] + [times[0]], "0_50", 1.8)


def test_drive_fit_refusals():
    loads = [1e-15, 2e-15, 4e-15, 8e-15, 16e-15]

    with pytest.raises(UpwaveError, match="differ in length"):
        drive.fit(loads, [1e-12] * 4, "0_50", 1.8)
    with pytest.raises(UpwaveError, match="unknown swing"):
        drive.fit(loads, [1e-12 * k for k in range(1, 6)], "50_80", 1.8)
    with pytest.raises(UpwaveError, match="does not grow"):
        drive.fit(loads, [1e-12 * k for k in range(5, 0, -1)], "0_50", 1.8)


def test_zero_charge_refused():
    values = {"qd": 1e-11, "qo": 1e-11, "qi": 5e-11, "qv0": 0.0, "qq2080": -1e-14, "qq050": 0.0, "qq5080": -5e-15}

    with pytest.raises(UpwaveError, match="drew no charge"):
        tables.point_result(values, "q", VDD, "rise")
    values["qq050"] = -8e-15
    assert tables.point_result(values, "q", VDD, "rise")["charge_cap"]["0_50"] > 0


@pytest.mark.parametrize("off, asserted, expected", [
    ({"rise_capacitance": 1.0, "fall_capacitance": 2.0}, {"rise_capacitance": 1.5, "fall_capacitance": 1.8},
     {"rise_capacitance": 1.5, "fall_capacitance": 2.0}),
    ({"rise_capacitance": 1.5, "fall_capacitance": 1.8}, {"rise_capacitance": 1.0, "fall_capacitance": 2.0},
     {"rise_capacitance": 1.5, "fall_capacitance": 2.0}),
])
def test_isolation_capacitance_takes_the_larger(off, asserted, expected):
    assert capacitance.larger(off, asserted) == expected


def test_isolation_capacitance_figures_must_match():
    with pytest.raises(UpwaveError, match="isolation off gives"):
        capacitance.larger({"rise_capacitance": 1.0}, {"fall_capacitance": 1.0})
