import math

import numpy as np

from . import UpwaveError, timing
from .tables import geometric

LEAST_LOADS = 5
LOADS = 6
SWINGS = {"20_80": (0.6, math.log(4.0)), "0_50": (0.5, math.log(2.0))}


def fit(loads, times, swing, vdd):
    """Least-squares line of swing time against load: current, effective resistance, intercept, residual, and the
    times it was fitted to."""
    loads = np.asarray(loads, float)
    times = np.asarray(times, float)
    if len(loads) != len(times):
        raise UpwaveError("drive fit: loads and times differ in length")
    if len(set(loads.tolist())) < LEAST_LOADS:
        raise UpwaveError(f"drive fit needs at least {LEAST_LOADS} distinct loads, it has {len(set(loads.tolist()))}")
    if swing not in SWINGS:
        raise UpwaveError(f"drive fit: unknown swing {swing}")
    share, logarithm = SWINGS[swing]
    slope, intercept = np.polyfit(loads, times, 1)
    if slope <= 0:
        raise UpwaveError(f"drive fit: swing time does not grow with load (slope {slope:.3g} s/F)")
    residual = times - (slope * loads + intercept)
    return {"slope": float(slope), "current": float(share * vdd / slope), "resistance": float(slope / logarithm),
            "intercept": float(intercept), "residual_rms": float(np.sqrt(np.mean(residual ** 2))),
            "residual_max": float(np.max(np.abs(residual))), "times": times.tolist()}


def measure(context, timed, pin_cap):
    """Swing time against at least five loads from twice the pin's capacitance to max_capacitance, at the typical slew."""
    loads = geometric(2 * pin_cap, timed.max_capacitance, LOADS)
    row_sets = {edge: [grid.row_index(grid.typical)] for edge, grid in timed.grids.items()}
    timing.simulate(context, timed.grids, timed.pin, timed.edges_out, row_sets, loads, timed.settle)
    fits = {}
    for edge, grid in timed.grids.items():
        row = grid.row_index(grid.typical)
        points = [grid.points[(row, load)] for load in loads]
        fits[timed.edges_out[edge]] = {"input_slew": grid.typical.slew, "loads": loads,
                                       "20_80": fit(loads, [point["out_slew"] for point in points], "20_80", context.vdd),
                                       "0_50": fit(loads, [point["delay"] for point in points], "0_50", context.vdd)}
    return fits
