# upwave

upwave characterises standard cells with ngspice and writes the models that OpenSTA and Yosys read. Its first library holds the sky130_fd_sc_hd lpflow cells from which the shuttle test chip builds its ring oscillators. Every number in a written model comes from the project's own ngspice runs on netlists that Magic extracted from the kit's layouts, with the combined sky130 device models.

| step | command | reads | writes |
|---|---|---|---|
| extract | `upwave extract` | the kit's .mag layouts | build/extracted/CELL.spice |
| characterise | `upwave characterise` | extracted netlists, kits/sky130hd.toml, upwave/decks | build/char/CORNER/CELL.json |
| liberty | `upwave liberty` | characterisation records, the kit Liberty's header | build/lib/CORNER/sky130_ring__CORNER.lib |
| reports | `upwave reports` | characterisation records | build/reports/CELL.CORNER.md |
| sign-off | `signoff run signoff/sky130_ring.toml` | the written Liberty and the extracted netlists | build/signoff/sky130_ring/report.json |

library.toml names the cells and corners that are built. The method, its decks and the Liberty contents are described in doc/method.rst, and the design review in doc/design_review.rst.

## Use

```
make library    # makes .venv, installs the Python packages, builds the library from nothing
make test       # unit tests; they need no built library
```

`make bench` builds the characterisation from an empty cache and prints wall time, ngspice CPU time, runs and model loads, for the build and for each cell and step. `make signoff` runs the sign-off, and `make pending` prints the open items and fails when an accuracy check stands among them.

The tools are used where the machine has them: ngspice (45), Magic, Icarus Verilog (iverilog and vvp), OpenSTA (sta), Yosys, Python 3.11 or newer with venv, and the process kit under $PDK_ROOT (sky130A). The project's sign-off is the installed command `signoff` (`signoff help models`). It simulates the Liberty tables again, reads them with OpenSTA and Yosys, compares them with the kit's tables and plants the project's faults. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending, which lists every cell, corner and part of the specification not built yet. `.ci/run` runs the unit tests, builds the library afresh, runs `signoff run` whole and prints signoff/pending.

Runs go through a thread pool with one worker a core (`UPWAVE_JOBS` sets the count) and one ngspice thread a run. Parsed measurements and the log of every successful run are cached under build/cache, keyed by the deck and the content of every file it reads.

## Results at tt_025C_1v80

From `.ci/run` on a clean clone at commit f970dd4 (8 cores), which builds the library afresh and runs `signoff run signoff/sky130_ring.toml` whole. Its last line is SIGNOFF OPEN, with only the rows of signoff/pending open.

| figure | value |
|---|---|
| kit median error, both cells (signoff reference, 1030 entries) | 5.07% (bound 10%) |
| kit median error, lpflow_clkinvkapwr_1 alone | 10.2% |
| worst signoff arc point | 1.14 ps (8.6%) on lpflow_clkinvkapwr_8 rise slew at 18.2 ps and 0.5 fF, within the 2 ps floor |
| signoff arcs | 30 of 30 items pass |
| planted NMOS length fault | caught: cell_fall 113.3 ps in the table against 133.6 ps |

Per-cell figures of the lab method (capacitance by both methods, drive fits, interpolation error, shift against a ramp) are in doc/method.rst.

## Build time

From `make bench`'s command (two cells at tt, empty cache) at commit f970dd4, on two cores of an 8-core machine with `taskset -c 6,7` and `UPWAVE_JOBS=2`.

| cell | wall | model loads | ngspice time |
|---|---|---|---|
| lpflow_clkinvkapwr_1 | 398 s | 41 | 348 s |
| lpflow_clkinvkapwr_8 | 416 s | 46 | 450 s |
| build | 419 s | 87 | 800 s CPU |

The table decks took 531 s of the ngspice time, calibration 162 s and the ramp comparison 63 s. Each model load costs about 5 s, so loading the models is about half of the ngspice time.
