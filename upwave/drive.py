import math

import numpy as np

from . import UpwaveError

LEAST_LOADS = 5
SWINGS = {"20_80": (0.6, math.log(4.0)), "0_50": (0.5, math.log(2.0))}


def fit(loads, times, swing, vdd):
    """Least-squares line of swing time against load: current, effective resistance, intercept, residual."""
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
            "residual_max": float(np.max(np.abs(residual)))}
