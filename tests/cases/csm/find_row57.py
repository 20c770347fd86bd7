"""Finds the driver input ramps of the nine points of the design review's row 57 for unseen.toml, each on the
extracted netlist of its own cell at its own corner, by the search of find_row38.py.

Run from the project's root after `upwave extract`:
    .venv/bin/python tests/cases/csm/find_row57.py
"""
import sys

from find_row38 import CLKINV, NAND, Point, main
from upwave import UpwaveError

INV1 = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
INV8 = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
TT = "tt_025C_1v80"
SS = "ss_100C_1v60"
SHORT = {TT: "tt", SS: "ss"}

# cell, corner, driver, edge at the pin, pin slew, load; in the order that the review drew them
DRAWN = [
    (INV8, TT, CLKINV, "rise", 81.9e-12, 6.36e-15),
    (INV8, TT, NAND, "rise", 187.7e-12, 0.97e-15),
    (INV8, TT, NAND, "rise", 189.2e-12, 4.75e-15),
    (INV8, TT, NAND, "fall", 267.8e-12, 11.59e-15),
    (INV8, SS, CLKINV, "rise", 134.9e-12, 5.45e-15),
    (INV8, SS, NAND, "rise", 306.2e-12, 0.93e-15),
    (INV8, SS, NAND, "rise", 308.4e-12, 4.14e-15),
    (INV8, SS, NAND, "rise", 227.7e-12, 256.36e-15),
    (INV1, SS, NAND, "rise", 46.4e-12, 8.20e-15),
]

# the same points with the pin edge opposite, the output's edge as the review named it, whose Liberty errors agree
# with the review's
OPPOSITE = {"rise": "fall", "fall": "rise"}

POINTS = [Point(f"row57-{SHORT[corner]}-{driver.split('__')[-1]}-{edge}-{load * 1e15:g}fF", cell, corner, driver, edge,
                target, load)
          for cell, corner, driver, pin_edge, target, load in DRAWN
          for edge in (pin_edge, OPPOSITE[pin_edge])]


if __name__ == "__main__":
    try:
        main(POINTS, "find_row57.py")
    except UpwaveError as error:
        print(f"find_row57: {error}", file=sys.stderr)
        sys.exit(1)
