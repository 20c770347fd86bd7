# upwave

upwave characterises standard cells with ngspice and writes the models that OpenSTA and Yosys read. Its first library holds the sky130_fd_sc_hd lpflow cells from which the shuttle test chip builds its ring oscillators. Every number in a written model comes from the project's own ngspice runs on netlists that Magic extracted from the kit's layouts, with the combined sky130 device models.

| step | command | reads | writes |
|---|---|---|---|
| extract | `upwave extract` | the kit's .mag layouts | build/extracted/CELL.spice |
| characterise | `upwave characterise` | extracted netlists, kits/sky130hd.toml, upwave/decks | build/models/KIT.SECTION.spice, build/char/CORNER/CELL.json |
| liberty | `upwave liberty` | characterisation records, the kit Liberty's header | build/lib/CORNER/sky130_ring__CORNER.lib |
| reports | `upwave reports` | characterisation records | build/reports/CELL.CORNER.md |
| sign-off | `signoff run signoff/sky130_ring.toml` | the written Liberty and the extracted netlists | build/signoff/sky130_ring/report.json |

library.toml names the cells and corners that are built. The method, its decks and the Liberty contents are described in doc/method.rst, and the design review in doc/design_review.rst.

## Use

```
make library    # makes .venv, installs the Python packages, builds the library from nothing
make test       # unit tests; they need no built library
```

`make bench` builds the characterisation from an empty cache and prints wall time, CPU time, ngspice runs, model loads, the share of ngspice time spent loading models, and the analyses with the densest one's point count, for the build and for each cell and step. `make bench BENCH=--model-form=lib` loads the models by `.lib` instead, as every deck did before the section include. `make signoff` runs the sign-off, and `make pending` prints the open items and fails when an accuracy check stands among them.

The tools are used where the machine has them: ngspice (45), Magic, Icarus Verilog (iverilog and vvp), OpenSTA (sta), Yosys, Python 3.11 or newer with venv, and the process kit under $PDK_ROOT (sky130A). The project's sign-off is the installed command `signoff` (`signoff help models`). It simulates the Liberty tables again, reads them with OpenSTA and Yosys, compares them with the kit's tables and plants the project's faults. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending, which lists every cell, corner and part of the specification not built yet. `.ci/run` runs the unit tests, builds the library afresh, runs `signoff run` whole and prints signoff/pending.

Runs go through a thread pool with one worker a core (`UPWAVE_JOBS` sets the count) and one ngspice thread a run. Every deck loads the device models from an include file generated from the corner's section of the kit's model library, which loads in about 0.2 s where the `.lib` form takes about 4 s. Parsed measurements and the log of every successful run are cached under build/cache, keyed by the deck and the content of every file it reads, down to the model files. Extracted netlists are written in a canonical order, so a second `make library` with nothing changed runs no ngspice, and `upwave library --cached` fails if it would.

## Results at tt_025C_1v80

The library holds the six ring cells: lpflow_clkinvkapwr_1 and _8, lpflow_clkbufkapwr_4, lpflow_isobufsrc_2, lpflow_inputiso1p_1 and lpflow_inputiso0n_1, with timing, leakage and internal energy by supply port. From `.ci/run` on a clean clone at commit a711009 (8 cores), which builds the library afresh, builds it again with nothing changed (no ngspice run), and runs `signoff run signoff/sky130_ring.toml` whole. Its last line is SIGNOFF OPEN, with only the rows of signoff/pending open (the ss and ff corners and the parts not built yet).

| figure | value |
|---|---|
| kit median error, six cells (signoff reference, 2906 entries) | 6.31% (bound 10%) |
| kit median error of single cells, the largest two | lpflow_inputiso1p_1 11.2%, lpflow_clkinvkapwr_1 10.25% |
| worst signoff arc point, as a share of its bound | 1.24 ps (2.9%) on lpflow_clkinvkapwr_1 cell_rise between grid points, at 60.0 ps and 0.94 fF (0.58 of the 2.12 ps bound) |
| worst signoff arc point, relative | 1.16 ps (8.7%) on lpflow_clkinvkapwr_8 rise_transition at 18.2 ps and 0.5 fF, within the 2 ps floor (0.58 of it) |
| signoff arcs | 117 of 117 items pass: delays and slews, pin capacitance, leakage states and energy of every cell |
| signoff logic | 6 of 6 cells |
| planted NMOS length fault | caught: cell_fall 113.4 ps in the table against 133.6 ps |

Per-cell figures (capacitance by both methods and with isolation asserted, drive fits, interpolation error, shift against a ramp, leakage by supply port, kit median by cell) are in doc/method.rst.

## Build time

`.ci/run` on a clean clone at commit a711009 took 5 min 35 s of wall time on 8 cores, with another job on two of them. Its fresh build ran 432 ngspice processes (11979 analyses, the densest 384 accepted points) and took 18 more decks from the cache, and its rebuild with nothing changed ran none. On two of the cores (`taskset -c 0,1` and `UPWAVE_JOBS=2`) `.ci/run` took 11 min 26 s at commit e76e175, of which the characterise step took 9 min 26 s on the fresh build and 43 s on the rebuild. The figures below are the two-inverter build from `make bench` (empty cache) at commit c4af6ab, on this 8-core machine with nothing else running, and on two of its cores with `taskset` and `UPWAVE_JOBS=2` (the two 2-core runs at once, on cores 4-5 and 6-7). The `.lib` rows load the models as every deck did before the section include (`BENCH=--model-form=lib`). Model loading is the sum of ngspice's own netlist loading time (`rusage netloadtime`) over all runs, as a share of the runs' summed wall time.

| cores | models by | wall | CPU | model loading |
|---|---|---|---|---|
| 8 | `.lib` | 178 s | 743 s | 383 s of 741 s (52%), 3.8 s a load |
| 8 | section include | 84 s | 396 s | 19 s of 394 s (5%), 0.19 s a load |
| 2 | `.lib` | 364 s | 704 s | 362 s of 702 s (51%), 3.6 s a load |
| 2 | section include | 185 s | 346 s | 15 s of 345 s (4%), 0.15 s a load |

Each build runs 101 ngspice processes with 4049 analyses, the densest of which took 343 accepted points. With the section include the timing tables take 81% of the ngspice time (319 s of 394 s on 8 cores).
