"""Finds the driver input ramps of the design review's row 38 for unseen.toml, on the extracted netlist at tt.
find_row57.py takes the search from here for the points of another row, each at its own cell and corner.

Run from the project's root after `upwave extract`:
    .venv/bin/python tests/cases/csm/find_row38.py
"""
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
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
# check_unseen.py holds target_ps at tt only, so a point at another corner gives its target in a comment
CHECKED = "tt_025C_1v80"


@dataclass(frozen=True)
class Point:
    """A pin slew and load of a review row, at the cell's pin behind a kit driver."""
    name: str
    cell: str
    corner: str
    driver: str
    edge: str
    target: float
    load: float

    @property
    def case_name(self):
        return f"{self.cell.split('__')[-1].removeprefix('lpflow_')}-{self.name}"


# the review's points first, then a and b with the pin falling
POINTS = [
    Point("row38a", CELL, CORNER, CLKINV, "rise", 73.3e-12, 44.22e-15),
    Point("row38b", CELL, CORNER, CLKINV, "rise", 76.4e-12, 16.65e-15),
    Point("row38c", CELL, CORNER, NAND, "fall", 264.0e-12, 1.16e-15),
    Point("row38a-fall", CELL, CORNER, CLKINV, "fall", 73.3e-12, 44.22e-15),
    Point("row38b-fall", CELL, CORNER, CLKINV, "fall", 76.4e-12, 16.65e-15),
]


def slews(runner, kit, point, cases, models):
    dut = BUILD / "extracted" / f"{point.cell}.spice"
    results = playback.run(runner, kit, kit.corner(point.corner), point.cell, dut, cases, models)
    return [one["in_slew"] for one in results]


def search(runner, kit, models, point, scanned):
    """(ramp, pin slew, reached) of one point: bisection in log ramp from the scan's bracket, or the scan's nearest."""

    def one(ramp):
        case = Case(point.name, point.cell, point.driver, point.edge, point.load, ramp=ramp)
        return slews(runner, kit, point, [case], models)[0]

    # below the fastest edge that the driver gives, no ramp reaches the target
    if min(scanned) > point.target * (1 + TOLERANCE):
        nearest = int(np.argmin(scanned))
        return SCAN[nearest], scanned[nearest], False
    if max(scanned) < point.target:
        raise UpwaveError(f"{point.name}: no ramp up to {SCAN[-1] * 1e12:.0f} ps reaches {point.target * 1e12:.1f} ps "
                          "at the pin")
    upper = next(number for number, slew in enumerate(scanned) if slew >= point.target and number > 0)
    low, high = SCAN[upper - 1], SCAN[upper]
    for _ in range(STEPS):
        middle = math.sqrt(low * high)
        slew = one(middle)
        if abs(slew / point.target - 1) <= TOLERANCE:
            return middle, slew, True
        low, high = (middle, high) if slew < point.target else (low, middle)
    raise UpwaveError(f"{point.name}: {STEPS} steps left the pin slew at {slew * 1e12:.2f} ps against "
                      f"{point.target * 1e12:.1f} ps")


def found(runner, kit, models, point):
    scan = [Case(f"{point.name} {index}", point.cell, point.driver, point.edge, point.load, ramp=ramp)
            for index, ramp in enumerate(SCAN)]
    return search(runner, kit, models, point, slews(runner, kit, point, scan, models))


def main(points=POINTS, script="find_row38.py"):
    kit = kits.load("sky130hd")
    store.lock(BUILD)
    runner = ngspice.Runner(BUILD, jobs=int(os.environ.get("UPWAVE_JOBS", 0)) or None, log=lambda text: None)
    drivers = playback.drivers(kit, sorted({point.driver for point in points}), BUILD / "extracted", BUILD)
    corners = list(dict.fromkeys(point.corner for point in points))

    # one model card a cell and corner
    models = {}
    for point in points:
        if (point.cell, point.corner) not in models:
            models[point.cell, point.corner] = playback.models(
                kit, kit.corner(point.corner), BUILD,
                [BUILD / "extracted" / f"{point.cell}.spice", *(driver.cell.netlist for driver in drivers.values())])

    with ThreadPoolExecutor(max_workers=runner.jobs) as pool:
        results = list(pool.map(lambda point: found(runner, kit, models[point.cell, point.corner], point), points))

    print(f"# found by tests/cases/csm/{script} on build/extracted at {' and '.join(corners)}, "
          f"{store.version_line().strip('* ')}")
    for point, (ramp, slew, reached) in zip(points, results):
        where = f" at {point.corner}" if len(corners) > 1 else ""
        state = "reached" if reached else "not reached, the nearest a ramp gives"
        print(f"# {point.name}: {ramp * 1e12:.1f} ps ramp gives {slew * 1e12:.2f} ps against "
              f"{point.target * 1e12:.1f} ps{where}, {state}")
        print("[[case]]")
        print(f'name = "{point.case_name}"')
        print(f'cell = "{point.cell}"')
        print(f'driver = "{point.driver}"')
        print(f"ramp_ps = {ramp * 1e12:.1f}")
        print(f'edge = "{point.edge}"')
        print(f"load_ff = {point.load * 1e15:g}")
        if reached and point.corner == CHECKED:
            print(f"target_ps = {point.target * 1e12:g}")
        print()


if __name__ == "__main__":
    try:
        main()
    except UpwaveError as error:
        print(f"find_row38: {error}", file=sys.stderr)
        sys.exit(1)
