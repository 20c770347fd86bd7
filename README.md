# upwave

upwave characterises standard cells with ngspice and writes the models that OpenSTA and Yosys read. Its first library holds the sky130_fd_sc_hd lpflow cells from which the shuttle test chip builds its ring oscillators, at the kit's three corners. Every number in a written model comes from the project's own ngspice runs on netlists that Magic extracted from the kit's layouts, with the combined sky130 device models.

| step | command | reads | writes |
|---|---|---|---|
| extract | `upwave extract` | the kit's .mag layouts | build/extracted/CELL.spice |
| characterise | `upwave characterise` | extracted netlists, kits/sky130hd.toml, upwave/decks | build/models/KIT.SET.SECTION.DEVICES.spice, build/drivers/CELL.spice, build/char/CORNER/CELL.json |
| liberty | `upwave liberty` | characterisation records, the kit Liberty's header | build/lib/CORNER/sky130_ring__CORNER.lib for the corners not left out and build/study/combined/CORNER/ for every corner, once every cell has a record there (else build/partial/combined/CORNER/); build/samples/sky130_ring_sample__tt_025C_1v80.lib |
| reports | `upwave reports` | characterisation records | build/reports/CELL.CORNER.md |
| Verilog | `upwave verilog` (run by `make library`) | build/lib, the records' calibration loads | build/verilog/CORNER/sky130_ring__CORNER.v, each delay proved against its Liberty entry |
| current-source model | `upwave csm` | extracted netlists, characterisation records, library.toml `[csm]` | build/csm/copies/CELL__stageN.spice (one stage's devices) and CELL__open.spice; build/csm/CORNER/CELL.PIN.sp, .json and .table files (build/study/csm for a model left out) |
| playback gate | `upwave check csm` | the models, the extracted netlists and kit drivers, tests/cases/csm/unseen.toml and chain.toml, signoff/pending | build/csm/playback/CORNER/CELL.PIN.json, build/reports/csm.md |
| capacitance gate | `upwave check capacitance` | build/lib, the records, the playback results; fresh pin-charge runs in every receiver table | build/reports/capacitance.md |
| Yosys gate | `upwave check yosys` | build/lib, build/verilog, tests/cases/yosys/isolation.v | build/yosys/CORNER/ (mapped netlist, stat.json, map and proof logs), build/reports/yosys.md |
| rings | `upwave rings` | tests/cases/rings, build/lib, the extracted netlists, the kit's technology LEF | build/rings/CORNER/RING.v, .spef, .sdf and the opened copy's RING.open.v, .spef, .sdf; RING.prediction.json, RING.sim.json (the ngspice ring) |
| OpenSTA gate | `upwave check sta` | the opened views and build/lib | build/rings/CORNER/RING.sta.json and the runs under build/rings/CORNER/sta |
| ring gate | `upwave check rings` | the ngspice rings, the OpenSTA runs, the kit's Liberty, signoff/pending | build/rings/rings.json, build/reports/rings.md |
| histograms | `upwave histograms` | the playback results, signoff's report.json | build/datasheets/histograms/*.png |
| datasheets | `upwave datasheets` | build/lib, the records, the models and their playback results, signoff's report.json, library.toml `[csm.left_out]` | build/datasheets/CORNER/CELL.pdf |
| sign-off | `signoff run signoff/sky130_ring.toml` | the written Liberty and the extracted netlists | build/signoff/sky130_ring/report.json |
| corner study | `make study` | both model sets' libraries and the cells left out of each, signoff/sky130_ring_study.toml | build/study/SET/CORNER/*.lib, build/reports/corners.md |

library.toml names the cells and corners that are built, the corners left out of the written library with their reason, and the cell and corner of the one-cell sample. The sample is committed as doc/samples/sky130_ring_sample__tt_025C_1v80.lib, and signoff's rebuilt check compares it with the one that each build writes. The method, its decks and the Liberty contents are described in doc/method.rst, and the design review in doc/design_review.rst.

## Use

```
make library    # makes .venv, installs the Python packages, builds the library and the current-source models
make test       # unit tests; they need no built library
make check      # the playback, capacitance, Yosys, OpenSTA and ring gates
```

`make bench` builds every cell at every corner from an empty cache and prints wall time, CPU time, ngspice runs, model loads, the share of ngspice time spent loading models and measured points a second, for the build, for each build step and deck step, and for each cell and corner. `make bench BENCH=--model-form=section` or `=lib` loads the models as whole sections or by `.lib`, as decks did before. `make signoff` runs the sign-off, `make datasheets` writes the datasheets after it, `make study` the corner study, and `make pending` prints the open items and fails when an accuracy check stands among them.

The tools are used where the machine has them: ngspice (45), Magic, Icarus Verilog (iverilog and vvp), OpenSTA (sta), Yosys, Python 3.11 or newer with venv, and the process kit under $PDK_ROOT (sky130A). The project's sign-off is the installed command `signoff` (`signoff help models`). It simulates the Liberty tables again, reads them with OpenSTA and Yosys, compares them with the kit's tables and plants the project's faults. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending, which lists every cell, corner and part of the specification not built yet. `.ci/run` runs the unit tests, builds the library afresh and again with nothing changed, runs `upwave check csm`, `upwave check capacitance` and `upwave check yosys`, writes and simulates the rings and runs `upwave check sta` and `upwave check rings`, each of which fails CI on a miss, runs `signoff run` whole, draws the histograms and writes the datasheets, prints the kit median of every corner from the study configuration's reference check, and prints signoff/pending.

Runs go through a thread pool with one worker a core (`UPWAVE_JOBS` sets the count) and one ngspice thread a run. Every deck loads the device models from an include file generated from the corner's section of the kit's model library and cut down to the devices it uses, which loads in 0.08 to 0.13 s where the whole section takes 0.22 to 0.55 s and the `.lib` form 6.9 to 9.1 s (two runs of a one-resistor operating-point deck at tt in each form, with the include files of `upwave.kit.model_card` as at commit df169d2, on the 8-core machine with a test run beside them; the three-corner review measured the `.lib` form at 8 to 10 s in two runs of its own). Parsed measurements and the log of every successful run are cached under build/cache, keyed by the deck and the content of every file it reads, down to the model files, and so are extracted netlists, the kit model's truth tables and whole characterisation records, each keyed by everything it is made from. Every key also holds one environment part: ngspice's start-up files, the versions of the tools and Python packages, the digest of the code that reads the tools' output, and the Icarus flags. A second `make library` with nothing changed runs no tool and ends in seconds, and `upwave library --cached` fails if it would run ngspice. Every file is written through a synced partial file and a rename, so a killed build resumes from its cache. A build holds a lock on its build folder, and a second build on the same folder stops with a line that names the first one's process.

## Results

The library holds the six ring cells, lpflow_clkinvkapwr_1 and _8, lpflow_clkbufkapwr_4, lpflow_isobufsrc_2, lpflow_inputiso1p_1 and lpflow_inputiso0n_1, with timing, leakage and internal energy by supply port, at tt_025C_1v80 and ss_100C_1v60. ff_n40C_1v95 is characterised but left out of build/lib, because signoff's median error against the kit's ff tables is 13.33%, above the specification's 10%. The kit's ss and ff tables follow the kit's discrete-corner models while signoff simulates the combined ones, and on the discrete models the same method gives 6.02% at ff (`make study` at commit 91cbdcb). The other figures come from `.ci/run` on a clean clone at commit bfb38fa (two cores), which builds the library afresh, builds it again with nothing changed, and runs `signoff run signoff/sky130_ring.toml` whole. Its last line is SIGNOFF OPEN, with only the rows of signoff/pending open (the ff corner and the parts not built yet).

| figure | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| kit median error, combined models (signoff reference; bound 10%) | 6.31% | 8.26% | 13.33%, left out |
| kit median error, discrete-corner models (corner study, `make study`) | 4.36% | 5.63% | 6.02% |
| signoff arcs: delays, slews, capacitance, leakage and energy | all pass | all pass | not judged |
| worst signoff arc point, as a share of its bound | 0.60 (1.88 ps, 3.0%, lpflow_clkinvkapwr_8 cell_rise) | 0.75 (1.50 ps, 6.9%, lpflow_clkinvkapwr_1 rise_transition at a resistor row) | |

signoff's arcs check passes all 235 items and its logic check 12 of 12, and the planted NMOS length fault is caught. Per-cell figures (capacitance by both methods and with isolation asserted, drive fits, interpolation error, shift against a ramp, leakage by supply port, kit median by cell) are in doc/method.rst and build/reports.

The current-source model covers every arc of the six cells at tt and ss, 18 models, with a stage model for each channel-connected stage, joined through the internal node (doc/method.rst, Current-source model). Played back behind kit drivers and resistor edges that characterisation never used, 20 and 35 cases for the inverters (the nine points of the design review's draw among them, with both pin edges) and 8 for each other arc, the delay and output slew of 16 of the 18 stay within 0.55 of the bound of 5% or 2 ps, where a model of constant capacitors misses the inverters by up to 27% in delay and 74% in slew and the Liberty tables by up to 14% and 22% at points beyond their grid. Three cells in series (lpflow_clkinvkapwr_1, lpflow_clkbufkapwr_4, lpflow_clkinvkapwr_8), every cell as its model, agree with the netlist chain within 0.8% in delay and slew. lpflow_isobufsrc_2 misses by up to 14.2% in delay, because a node inside its output stage's stack has a delay of its own. The pin charge of each model is held to the netlist's within 5% or 0.1 fF, and 12 models miss by up to 2.8 times that bound behind a resistor edge under 1.2 ps, where the netlist's pin charge lags the edge. 14 models are therefore written under build/study/csm and listed on signoff/pending with their errors, and 4 are written under build/csm. Every timing group of the six cells carries receiver_capacitance1 and receiver_capacitance2 tables. `upwave check capacitance` holds them to pin charge that it runs itself at 72 points a corner that refinement never simulated, inside each table, in its last interval and beside refinement's worst test point, and all 288 table readings pass (worst 0.81 of the bound at tt, 0.55 at ss, at commit f9058a3). Their grid values equal the samples behind them within 4.2e-7, a check of the writer. These figures come from the build of this tree on the 8-core machine.

Seven ring oscillators of the test chip (tests/cases/rings: chains of lpflow_clkinvkapwr_1 and of _8, _1 driving _8, lpflow_clkbufkapwr_4 stages, and a ring gated through each isolation cell) are written as Verilog, SPEF and SDF from the kit's wire figures and simulated in ngspice at tt and ss. OpenSTA, reading the written Liberty with each opened ring's SPEF and SDF, predicts every trip within 4.55% of the ngspice ring's high or low time (bound 10%), while the kit's shipped Liberty misses 10% in 10 of the 28 trips (worst +25.0%). 28 of 272 stage delays and slews lie past 10%, most where lpflow_clkinvkapwr_1 and _8 drive each other, and stand on signoff/pending (doc/method.rst, Rings). These figures come from the same build.

Each written library also has a Verilog view with a specify block a cell, whose every delay is proved to be the cell_rise or cell_fall entry nearest 50 ps and the arc's calibration load that its comment names (6 modules and 9 paths a corner). Yosys maps tests/cases/yosys/isolation.v onto each written library as 16 cells of lpflow_clkinvkapwr_1, lpflow_inputiso0n_1, lpflow_inputiso1p_1 and lpflow_isobufsrc_2, and proves all 14 outputs equal to the source. `upwave datasheets` writes a PDF a cell and corner, 120 pages in all, with the tables and direct runs, both capacitance methods, the drive fits, the model's current and charge maps and the error histograms. These figures come from a build of commit 8346af2 on the 8-core machine. The page below, the delay and output slew of lpflow_clkinvkapwr_1 at tt for a falling output, is doc/datasheet_lpflow_clkinvkapwr_1_tt_delay.png, written from that build by `upwave datasheets --png doc/datasheet_lpflow_clkinvkapwr_1_tt_delay.png --page lpflow_clkinvkapwr_1/tt_025C_1v80/delay/A-Y/fall`, and its footer names the commit and run.

![delay and output slew of lpflow_clkinvkapwr_1 at tt](doc/datasheet_lpflow_clkinvkapwr_1_tt_delay.png)

## Build time

`make bench` builds the six cells at three corners from an empty cache. The figures below are from this 8-core machine and from two of its cores (`taskset -c 6,7` and `UPWAVE_JOBS=2`), with nothing else running, at commit ea18376 (before this work, with the stage sweep taken to 10 pF so that ff builds) and at commit 265079f. Model loading is the sum of ngspice's own netlist loading time (`rusage netloadtime`) over all runs, as a share of the runs' summed wall time.

| commit | cores | wall | CPU | ngspice runs | measured points | points a second | model loading |
|---|---|---|---|---|---|---|---|
| ea18376 | 8 | 642 s | 4220 s | 1300 | 35762 | 56 | 289 s of 4331 s (7%), 0.22 s a load |
| ea18376 | 2 | 2167 s | 3922 s | 1300 | 35762 | 17 | 270 s of 4089 s (7%), 0.21 s a load |
| 265079f | 8 | 203 s | 1325 s | 1456 | 41885 | 206 | 183 s of 1422 s (13%), 0.13 s a load |
| 265079f | 2 | 481 s | 921 s | 1456 | 41885 | 87 | 114 s of 920 s (12%), 0.08 s a load |

Every run loads the models once, so model loads equal ngspice runs. Before, the CPU column counts the child processes only (ngspice, Magic and Icarus), and after, the whole build. On two cores the build takes 4.5 times less wall time, from four changes:

| change | measured on | before | after |
|---|---|---|---|
| fingers with the same nodes and sizes merged into one line with m | a 48-pass stage-driven timing deck into lpflow_clkinvkapwr_1 / _8 | 5.8 / 7.4 s | 2.3 / 3.6 s, the same values to the last digit |
| the driver's fingers summed into one line a polarity | the same deck into lpflow_clkinvkapwr_1 / lpflow_clkbufkapwr_4 | 2.3 / 3.0 s | 0.8 / 1.4 s, within 0.01% at tight tolerances |
| the model section cut to the devices used | a one-resistor deck | 0.26 s a load | 0.05 s a load, the same values |
| a step limit of a fiftieth of the analysis, not a hundredth | the deck into lpflow_clkbufkapwr_4 and lpflow_inputiso1p_1 | 13899 / 13226 points | 12587 / 11881 points |

Two benches on two cores, each with the other running on two other cores, took 777 s with the merged fingers and the cut models alone (the tree just before commit 3ba09e5) and 391 s at commit 3ba09e5, which adds the summed driver and the step limit. The later commits added 160 runs, because each resistor row now finds its resistor again at every load. Of the 481 s on two cores, the timing tables take 477 s of ngspice CPU and the calibrations 276 s, of which 21% is loading models: calibration decks hold 19 passes on average against 46 in the timing decks, because every search step of a pin is a deck of its own. The analysis length was not changed.

`.ci/run` on a clean clone at commit acce2db took 4 min 33 s on 8 cores: the build 131 s and the rebuild with nothing changed 5 s, which extracts no cell and runs no ngspice, Magic or Icarus. On two cores (`taskset -c 0,1` and `UPWAVE_JOBS=2`) `.ci/run` on a clean clone at commit 0ebff1c took 10 min 36 s: the unit tests 85 s, the build 487 s, the rebuild 5 s, and the rest `signoff run` and the study's reference check. On the machine of this issue, two-core builds are slower: `.ci/run` on a clean clone at commit 81624e7 took 22 min 9 s (unit tests 224 s, build 919 s, rebuild 10 s), and two builds of every cell and corner from empty folders, run side by side on two cores each, took 942 s at commit df169d2 and 955 s at commit 335ebad, so the procedure modules, the environment key and the synced writes cost about 1%.

The current-source model, the receiver tables and the two gates add about five minutes to the two-core `.ci/run`. On a clean clone at commit 28609f6 it took 25 min 57 s (`taskset -c 0,1`, `UPWAVE_JOBS=2`, empty HOME, nothing else running), against 21 min 11 s at commit 7319db2: the unit tests 262 s against 167 s, the build 1033 s against 918 s (pin charge on every timing point, refinement of the receiver tables and the model tables), the rebuild 16 s against 11 s, and the playback and capacitance gates 25 s, besides signoff's two new faults and the histograms. In `make bench` at commit 355660e, on six workers (cores 2 to 7, with a two-core `.ci/run` beside it), the model step ran 8 ngspice decks in 20 s of wall time and 45 s of CPU, of a build of 465 s and 2157 s CPU.

The rings add about a minute to the two-core `.ci/run`: on a clean clone at commit a6e1a99 it took 29 min 36 s (`taskset -c 0,1`, `UPWAVE_JOBS=2`, empty HOME, nothing else running), with the unit tests 315 s, the build 1111 s, the rebuild 13 s, the playback and capacitance gates 25 s, and the rings 64 s (14 ngspice rings, 42 OpenSTA runs of the views and 14 of the kit's Liberty), besides signoff's new fault. That is at the edge of the planned 30 minutes, and the spread between identical runs on this machine is about 4 minutes.

The stage models of the four two-stage cells add about one and a half minutes to the two-core `.ci/run`: on a clean clone at commit 58691ea it took 32 min 0 s (`taskset -c 0,1`, `UPWAVE_JOBS=2`, empty HOME, nothing else running), against 30 min 33 s at commit 046028a. The unit tests took 313 s against 306 s, the build 1217 s against 1157 s, the rebuild 19 s against 17 s, the playback and capacitance gates 49 s against 31 s, the rings 46 s against 66 s, and signoff's faults 132 s against 122 s. The model step builds 18 arc models. Run alone on two cores from an empty cache it took 167 s, and lpflow_isobufsrc_2 alone 120 s, most of it the charge rows of the SLEEP arc's nine levels of its live node (about 10 s a level at tt on one core). The run is past the planned 30 minutes, so a machine twice as slow would need about 64 minutes.
