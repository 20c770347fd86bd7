import pytest

from upwave import UpwaveError, checks


def case(name, delay, out_slew, reference_delay=100e-12, reference_slew=100e-12, charge=None, reference_charge=None):
    charge = charge or {swing: 2e-15 for swing in checks.SWINGS}
    reference_charge = reference_charge or {swing: 2e-15 for swing in checks.SWINGS}
    return {"name": name,
            "netlist": {"delay": reference_delay, "out_slew": reference_slew, "charge_cap": reference_charge},
            "model": {"delay": delay, "out_slew": out_slew, "charge_cap": charge,
                      "pin_min": -0.1, "pin_max": 1.9, "out_min": -0.2, "out_max": 2.0}}


# timing bound

@pytest.mark.parametrize("delay, passes", [(104.9e-12, True), (105.1e-12, False), (94.9e-12, False), (95.1e-12, True)])
def test_five_percent(delay, passes):
    found = checks.worst(checks.timing_items([case("a", delay, 100e-12)]), "delay")

    assert found["passed"] is passes


@pytest.mark.parametrize("delay, passes", [(21.9e-12, True), (22.1e-12, False), (17.9e-12, False), (18.1e-12, True)])
def test_two_picoseconds(delay, passes):
    found = checks.worst(checks.timing_items([case("a", delay, 20e-12, reference_delay=20e-12, reference_slew=20e-12)]),
                         "delay")

    assert found["passed"] is passes


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_unequal_errors_in_both_orders(order):
    results = [case("small", 102e-12, 100e-12), case("large", 104e-12, 100e-12)]

    found = checks.worst(checks.timing_items([results[index] for index in order]), "delay")

    assert found["case"] == "large"


def test_worst_slew_is_its_own():
    results = [case("slow", 104e-12, 101e-12), case("steep", 100e-12, 103e-12)]

    assert checks.worst(checks.timing_items(results), "out_slew")["case"] == "steep"


def test_empty_playback_fails():
    with pytest.raises(UpwaveError, match="no playback"):
        checks.timing_items([])


@pytest.mark.parametrize("value", [None, "1e-10", float("nan"), True])
def test_unparsed_playback_value_fails(value):
    with pytest.raises(UpwaveError, match="not a number"):
        checks.timing_items([case("a", value, 100e-12)])


def test_playback_without_a_delay_fails():
    result = case("a", 100e-12, 100e-12)
    del result["model"]["delay"]

    with pytest.raises(UpwaveError, match="no delay"):
        checks.timing_items([result])


# capacitance bound

@pytest.mark.parametrize("value, passes", [(4.19e-15, True), (4.21e-15, False), (3.79e-15, False)])
def test_charge_five_percent(value, passes):
    results = [case("a", 1e-10, 1e-10, charge={swing: value for swing in checks.SWINGS},
                    reference_charge={swing: 4e-15 for swing in checks.SWINGS})]

    assert checks.worst(checks.charge_items(results))["passed"] is passes


@pytest.mark.parametrize("value, passes", [(1.099e-15, True), (1.101e-15, False), (0.899e-15, False)])
def test_charge_tenth_of_a_femtofarad(value, passes):
    results = [case("a", 1e-10, 1e-10, charge={swing: value for swing in checks.SWINGS},
                    reference_charge={swing: 1e-15 for swing in checks.SWINGS})]

    assert checks.worst(checks.charge_items(results))["passed"] is passes


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_charge_in_both_orders(order):
    swings = {"20_80": 2.05e-15, "0_50": 2.08e-15, "50_80": 2.0e-15}
    results = [case("near", 1e-10, 1e-10, charge=dict(swings)),
               case("far", 1e-10, 1e-10, charge=dict(swings, **{"50_80": 2.09e-15}))]

    found = checks.worst(checks.charge_items([results[index] for index in order]))

    assert (found["case"], found["quantity"]) == ("far", "capacitance 50_80")


def test_missing_swing_fails():
    result = case("a", 1e-10, 1e-10)
    del result["netlist"]["charge_cap"]["0_50"]

    with pytest.raises(UpwaveError, match="0_50"):
        checks.charge_items([result])


# table range

SPANS = {"pin": (-0.6, 2.4), "out": (-0.6, 2.4)}


def test_playback_inside_its_table_passes():
    assert checks.in_table([case("a", 1e-10, 1e-10)], SPANS) == []


@pytest.mark.parametrize("node, value", [("pin_max", 2.4), ("out_min", -0.61)])
def test_playback_leaving_its_table_is_named(node, value):
    result = case("a", 1e-10, 1e-10)
    result["model"][node] = value

    assert checks.in_table([result], SPANS) == [f"a {node[:-4]} {result['model'][node[:-4] + '_min']:.3f} to "
                                                    f"{result['model'][node[:-4] + '_max']:.3f} V"]


def test_playback_without_extremes_fails():
    result = case("a", 1e-10, 1e-10)
    del result["model"]["out_max"]

    with pytest.raises(UpwaveError, match="extremes"):
        checks.in_table([result], SPANS)


@pytest.mark.parametrize("node, value, outside", [("pin_max", 2.0, False), ("pin_max", 2.11, True),
                                                   ("out_max", 2.11, False), ("out_min", -0.61, True)])
def test_pin_and_output_spans_are_held_apart(node, value, outside):
    result = case("a", 1e-10, 1e-10)
    result["model"][node] = value

    assert bool(checks.in_table([result], {"pin": (-0.3, 2.1), "out": (-0.6, 2.4)})) == outside


def probed(low, high, name="int1"):
    result = case("a", 1e-10, 1e-10)
    result["model"]["probes"] = {name: [low, high]}
    return result


@pytest.mark.parametrize("low, high, outside", [(-0.29, 2.09, False), (-0.31, 1.0, True), (0.0, 2.11, True)])
def test_internal_node_inside_its_tables(low, high, outside):
    assert bool(checks.probes_in_table([probed(low, high)], {"int1": (-0.3, 2.1)})) == outside


def test_internal_node_probed_by_its_netlist_name():
    result = probed(0.0, 2.2, "a_27_47#")

    assert checks.probes_in_table([result], {"int1": (-0.3, 2.1)}, names={"int1": "a_27_47#"}) == \
        ["a int1 0.000 to 2.200 V"]


def test_internal_node_not_probed_fails():
    with pytest.raises(UpwaveError, match="did not probe int1"):
        checks.probes_in_table([probed(0.0, 1.0, "int2")], {"int1": (-0.3, 2.1)})


def test_playback_without_probes_fails():
    with pytest.raises(UpwaveError, match="no probes"):
        checks.probes_in_table([case("a", 1e-10, 1e-10)], {"int1": (-0.3, 2.1)})


def test_garbled_probe_fails():
    with pytest.raises(UpwaveError, match="not a number"):
        checks.probes_in_table([probed(float("nan"), 1.0)], {"int1": (-0.3, 2.1)})


# liberty column

def record(sense):
    tables = {}
    for offset, name in enumerate(("cell_rise", "rise_transition", "cell_fall", "fall_transition")):
        tables[name] = {"index_1": [10e-12, 20e-12, 40e-12], "index_2": [1e-15, 3e-15],
                        "values": [[(offset + 1) * 1e-12 + slew * 0.1 + load * 1e3 for load in (1e-15, 3e-15)]
                                   for slew in (10e-12, 20e-12, 40e-12)]}
    return {"cell": "inverter", "arcs": [{"pin": "A", "sense": sense, "tables": tables}]}


@pytest.mark.parametrize("sense, edge, offset", [("negative_unate", "rise", 3), ("negative_unate", "fall", 1),
                                                 ("positive_unate", "rise", 1)])
def test_liberty_column_takes_the_output_edge(sense, edge, offset):
    found = checks.table_values(record(sense), "A", edge, 30e-12, 2e-15)

    assert found["delay"] == pytest.approx(offset * 1e-12 + 3e-12 + 2e-12)
    assert found["out_slew"] == pytest.approx((offset + 1) * 1e-12 + 3e-12 + 2e-12)


def test_liberty_column_needs_its_arc():
    with pytest.raises(UpwaveError, match="0 arcs"):
        checks.table_values(record("negative_unate"), "B", "rise", 30e-12, 2e-15)
