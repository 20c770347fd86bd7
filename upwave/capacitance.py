import math

import numpy as np

from . import UpwaveError
from .bench import STEP_RAMP, crossing, interval, levels
from .edges import START, edge_start

LOG = {"20_80": math.log(4.0), "0_50": math.log(2.0), "50_80": math.log(2.5)}
LEAST_RESISTORS = 4
CHARGE_TIMES = (10e-12, 500e-12)


def resistor_measures(tag, vdd, edge):
    after = edge_start()
    low, half, high = levels(vdd, (0.2, 0.5, 0.8), edge)
    return [(f"{tag}a", f"when v(a0)={half:.6g} {edge}=1 td={after:.9g}"),
            interval(f"{tag}b", "a0", low, edge, "a0", high, edge, after),
            interval(f"{tag}c", "a0", half, edge, "a0", high, edge, after)]


def resistor_result(values, tag, ohms):
    """C from each swing's charge time through one resistor: t / (R ln k)."""
    times = {"0_50": values[f"{tag}a"] - (START + STEP_RAMP / 2), "20_80": values[f"{tag}b"], "50_80": values[f"{tag}c"]}
    if min(times.values()) <= 0:
        raise UpwaveError(f"series-resistor run {tag}: a charge time is not positive: {times}")
    return {"slew": times["20_80"], "ohms": ohms, "cap": series_cap(ohms, times)}


def series_cap(ohms, times):
    """{swing: C} from charge times {swing: t} through ohms."""
    return {swing: time / (ohms * LOG[swing]) for swing, time in times.items()}


def check_resistors(charge_times):
    times = sorted(charge_times)
    if len(times) < LEAST_RESISTORS:
        raise UpwaveError(f"the series-resistor method needs at least {LEAST_RESISTORS} resistors, it has {len(times)}")
    return times


def spread(series, charge):
    """Relative spread of the series-resistor value against charge integration."""
    if charge <= 0:
        raise UpwaveError(f"charge-integration capacitance {charge} is not positive")
    return (series - charge) / charge


def band_mean(points, low, high):
    """Mean of (slew, value) points whose slew lies in [low, high]."""
    chosen = [value for slew, value in points if low <= slew <= high]
    if not chosen:
        raise UpwaveError(f"no capacitance point inside the band {low * 1e12:.3g} to {high * 1e12:.3g} ps")
    return float(np.mean(chosen))


def larger(off, asserted):
    """Each figure's larger value, isolation off or asserted; both must give the same figures."""
    if set(off) != set(asserted):
        raise UpwaveError(f"isolation off gives {sorted(off)} and asserted {sorted(asserted)}")
    return {key: max(off[key], asserted[key]) for key in off}
