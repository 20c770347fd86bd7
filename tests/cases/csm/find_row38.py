"""Finds the driver input ramps of the design review's row 38 for unseen.toml, on the extracted netlist at tt.

Run from the project's root after `upwave extract`:
    .venv/bin/python tests/cases/csm/find_row38.py
"""
import math
import os
import sys
from pathlib import Path

import numpy as np

from upwave import UpwaveError, kit as kits, ngspice, playback, store
from upwave.playback import Case

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
CORNER = "tt_025C_1v80"
BUILD = Path("build")
CLKINV = "sky130_fd_sc_hd__clkinv_2"
NAND = "sky130_fd_sc_hd__nand2_1"
SCAN = [float(ramp) for ramp in np.geomspace(1e-12, 3e-9, 25)]
TOLERANCE = 0.002
STEPS = 12

# name, driver, edge at the pin, pin slew, load; the review's points first, then a and b with the pin falling
POINTS = [
    ("row38a", CLKINV, "rise", 73.3e-12, 44.22e-15),
    ("row38b", CLKINV, "rise", 76.4e-12, 16.65e-15),
    ("row38c", NAND, "fall", 264.0e-12, 1.16e-15),
    ("row38a-fall", CLKINV, "fall", 73.3e-12, 44.22e-15),
    ("row38b-fall", CLKINV, "fall", 76.4e-12, 16.65e-15),
]


def slews(runner, kit, corner, cases, models):
    dut = BUILD / "extracted" / f"{CELL}.spice"
    return [one["in_slew"] for one in playback.run(runner, kit, corner, CELL, dut, cases, models)]


def search(runner, kit, corner, models, point, scanned):
    """(ramp, pin slew, reached) of one point: bisection in log ramp from the scan's bracket, or the scan's nearest."""
    name, driver, edge, target, load = point

    def one(ramp):
        return slews(runner, kit, corner, [Case(name, CELL, driver, edge, load, ramp=ramp)], models)[0]

    # below the fastest edge that the driver gives, no ramp reaches the target
    if min(scanned) > target * (1 + TOLERANCE):
        nearest = int(np.argmin(scanned))
        return SCAN[nearest], scanned[nearest], False
    if max(scanned) < target:
        raise UpwaveError(f"{name}: no ramp up to {SCAN[-1] * 1e12:.0f} ps reaches {target * 1e12:.1f} ps at the pin")
    upper = next(number for number, slew in enumerate(scanned) if slew >= target and number > 0)
    low, high = SCAN[upper - 1], SCAN[upper]
    for _ in range(STEPS):
        middle = math.sqrt(low * high)
        slew = one(middle)
        if abs(slew / target - 1) <= TOLERANCE:
            return middle, slew, True
        low, high = (middle, high) if slew < target else (low, middle)
    raise UpwaveError(f"{name}: {STEPS} steps left the pin slew at {slew * 1e12:.2f} ps against {target * 1e12:.1f} ps")


def main():
    kit = kits.load("sky130hd")
    corner = kit.corner(CORNER)
    store.lock(BUILD)
    runner = ngspice.Runner(BUILD, jobs=int(os.environ.get("UPWAVE_JOBS", 0)) or None, log=lambda text: None)
    drivers = playback.drivers(kit, [CLKINV, NAND], BUILD / "extracted", BUILD)
    models = playback.models(kit, corner, BUILD, [BUILD / "extracted" / f"{CELL}.spice",
                                                  *(driver.cell.netlist for driver in drivers.values())])
    print(f"# found by tests/cases/csm/find_row38.py on build/extracted at {CORNER}, {store.version_line().strip('* ')}")
    for point in POINTS:
        name, driver, edge, _, load = point
        scan = [Case(f"{name} {index}", CELL, driver, edge, load, ramp=ramp) for index, ramp in enumerate(SCAN)]
        scanned = slews(runner, kit, corner, scan, models)
        ramp, slew, reached = search(runner, kit, corner, models, point, scanned)
        target = point[3]
        state = "reached" if reached else "not reached, the nearest a ramp gives"
        print(f"# {name}: {ramp * 1e12:.1f} ps ramp gives {slew * 1e12:.2f} ps against {target * 1e12:.1f} ps, {state}")
        print("[[case]]")
        print(f'name = "clkinvkapwr_8-{name}"')
        print(f'cell = "{CELL}"')
        print(f'driver = "{driver}"')
        print(f"ramp_ps = {ramp * 1e12:.1f}")
        print(f'edge = "{edge}"')
        print(f"load_ff = {load * 1e15:g}")
        if reached:
            print(f"target_ps = {target * 1e12:g}")
        print()


if __name__ == "__main__":
    try:
        main()
    except UpwaveError as error:
        print(f"find_row38: {error}", file=sys.stderr)
        sys.exit(1)
