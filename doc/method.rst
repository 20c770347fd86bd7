Characterisation method
=======================

Each cell is characterised at each corner from its Magic-extracted netlist with the combined sky130 device models and the corner's section. The kit description (kits/sky130hd.toml) names the model library and section of each corner, the kit Liberty from which the header is read, the layouts and magicrc, the role of each supply port, and the discrete-corner model library that only the corner study uses. The library description (library.toml) names the cells and corners that are built, and the corners left out of the written library with their reason.

Cells
-----

.. list-table::
   :header-rows: 1

   * - cell
     - function
     - stages
     - devices powered from
     - isolation
   * - sky130_fd_sc_hd__lpflow_clkinvkapwr_1
     - Y = !A
     - 1
     - KAPWR, VGND
     -
   * - sky130_fd_sc_hd__lpflow_clkinvkapwr_8
     - Y = !A
     - 1
     - KAPWR, VGND
     -
   * - sky130_fd_sc_hd__lpflow_clkbufkapwr_4
     - X = A
     - 2
     - KAPWR, VGND
     -
   * - sky130_fd_sc_hd__lpflow_isobufsrc_2
     - X = A & !SLEEP
     - 2
     - VPWR, VGND
     - SLEEP = 1 holds X at 0
   * - sky130_fd_sc_hd__lpflow_inputiso1p_1
     - X = A | SLEEP
     - 2
     - VPWR, VGND
     - SLEEP = 1 holds X at 1
   * - sky130_fd_sc_hd__lpflow_inputiso0n_1
     - X = A & SLEEP_B
     - 2
     - VPWR, VGND
     - SLEEP_B = 0 holds X at 0

Every cell has the ports KAPWR (backup_power, the kapwr cells only), VPWR (primary_power), VGND (primary_ground), VPB (nwell) and VNB (pwell), and each is driven from its own source in every deck. The function of each output is found by a DC operating point of the extracted netlist in every input state, and is compared with the kit's Verilog model run in Icarus Verilog. The kind of a cell (one stage, two stages, or isolation) is decided once, from the netlist and the truth table (``upwave.kinds.decide``), and is written in the record:

* stages are counted along channel-connected groups from an input to the output, the longest way;
* related_power_pin and related_ground_pin are the one power and one ground port that reach a transistor's drain or source (VPWR of the kapwr cells reaches only the rail's coupling capacitors);
* a cell is an isolation cell when it has an input that kits/sky130hd.toml names in ``isolation_enable`` and one level of that input holds the output at one value whatever the data input does. Its data pins are measured again with isolation asserted.

A cell with more than one output, or whose output depends on no input, is refused.

Procedures
----------

``Characterisation.run`` (upwave/characterise.py) reads the truth table, decides the kind, and calls the procedures in turn. Each is a module function that takes what it needs as arguments, with a ``Context`` for the runner, the cell's test bench, the corner's default_max_transition and the log, and returns its part of the record. Line counts are from ``wc -l``.

.. list-table::
   :header-rows: 1

   * - module
     - lines
     - procedure
     - returns
   * - kinds.py
     - 43
     - ``decide``
     - the kind: output, stages, arcs with their side states, isolation enable and level
   * - power.py
     - 136
     - ``leakage``, ``internal``
     - the leakage of every input state by supply port; each arc's internal energy tables by port
   * - timing.py
     - 333
     - ``characterise``, ``ramp_shift``
     - an arc's delay, slew and receiver tables with the charge measurements behind them, side states, max_capacitance, probe and refinement report, the pin's fastest edges and driver waveforms, and the grids that the later procedures extend; the shift against a straight ramp
   * - capacitance.py
     - 162
     - ``measure``, ``isolated``
     - both methods' comparison, the ring-band values and the Liberty values of a pin; its figures with isolation asserted and the larger of each
   * - drive.py
     - 45
     - ``measure``
     - the drive fit of each output edge over six loads
   * - characterise.py
     - 112
     - ``Characterisation.run``
     - the whole record
   * - csm.py
     - 302
     - ``build``, ``write``
     - the current-source model of a single-stage arc: its tables, closure, figures and playback subcircuits
   * - playback.py
     - 352
     - ``run``
     - a model's or a netlist's figures on each unseen case
   * - receiver.py
     - 289
     - ``compared``
     - the receiver tables of a written library against the measured pin charge
   * - wires.py
     - 254
     - ``layers``, ``network``, ``elmore``
     - a layer's width, sheet resistance and area and edge capacitance from the technology LEF; a net's RC in pi sections; Elmore delays
   * - spef.py
     - 199
     - ``write``, ``read``
     - SPEF of a ring's nets, and the same nets read back for the ngspice ring
   * - sdf.py
     - 530
     - ``read_liberty``, ``through``, ``write``, ``check``
     - a Liberty cell's combinational arcs and pin capacitances, a delay and slew as OpenSTA interpolates them, SDF writing, reading and its instances against a netlist
   * - ring.py
     - 652
     - ``load``, ``write_views``, ``truth_deck``, ``truth``, ``compared``
     - a ring case, its Verilog, SPEF and SDF and those of its opened copy, the ngspice ring and its measurements, and the trips and stages against it
   * - sta.py
     - 170
     - ``run``, ``problems``
     - one OpenSTA run of an opened ring and the reasons it cannot stand

The procedures were split out of one class without changing a deck or a figure. Two builds of the six cells at all three corners from empty build folders, one at commit df169d2 and one at commit 335ebad, run side by side on two cores each, wrote Liberty files identical to the byte at every corner (tt sha256 19a49527...f9b4a7), and took 942 s and 955 s. An earlier pair of builds at tt alone, of df169d2 and of the split tree before the environment key, gave the same tt file, and records that differ only in the ``kind`` entry that the split adds.

Extraction
----------

upwave/tcl/extract.tcl extracts each cell from the kit's .mag with the kit's magicrc, keeping device area and perimeter (ad, as, pd, ps) and every coupling capacitor (``ext2spice cthresh 0``). The .subckt ports are put in the kit's order and compared with the kit's SPICE netlist. Magic writes the same capacitors in a different order from run to run, so the netlist is written in a canonical order: devices, then capacitors, each sorted by model, nodes and value and numbered afresh. Parallel fingers with the same nodes and sizes are written as one line with ``m`` (the 20 devices of lpflow_clkinvkapwr_8 as 10 lines), which ngspice runs bit for bit the same as the separate lines, at a fraction of the cost. Two extractions of a cell are byte-identical, and a rebuild with nothing changed hits the cache for every deck. Magic prints a coupling smaller than its last digit as 0 (three in lpflow_inputiso1p_1, for example A to X). Such a line is no element, so it is left out and counted in a comment at the top of the netlist, and the deck check that refuses a zero capacitor still holds for everything else. build/extracted/CELL.spice is the netlist that characterisation simulates and that signoff reads through the ``netlist`` key.

Decks
-----

Every deck is a Jinja2 template under upwave/decks. The device models are loaded from build/models/KIT.SET.SECTION.DEVICES.spice, which is generated at build time from the corner's section of the kit's model library (``upwave.kit.model_card``). It holds that section flattened, every file it includes read in place, and cut down to the subcircuits and models that the deck's devices reach (sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt for the ring cells), with every parameter, option and function line kept where it stands. It loads in 0.08 to 0.13 s where the whole section takes 0.22 to 0.55 s, and ``.lib`` on the library 6.9 to 9.1 s, because ngspice then parses all 19 of its sections to use one (two runs of a one-resistor operating-point deck at tt in each form, with the include files of ``upwave.kit.model_card`` as at commit df169d2, on the 8-core machine with a test run beside them). The three forms give identical values. The cache key follows the generated file and everything it was cut from, and kits/sky130hd.toml names the library and section as signoff does. ``rusage netloadtime`` in every deck reports the load time, which ``make bench`` sums, and a run of a deck that loads models fails when its log has no such line.

A transient deck holds one test circuit and a ``.control`` loop that alters the driver, the load and the source's PWL between analyses, so that one model load serves up to 60 measurement points. Alters were measured to be about four times cheaper than independent copies of the circuit in one netlist, whose union of time points grows with every copy.

.. list-table::
   :header-rows: 1

   * - setting
     - value
     - reason
   * - options
     - ``klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15``
     - with the step limited by truncation error, a 13 ps edge read within 0.2% of a run with a 0.5 ps step, in 430 points instead of 8000
   * - maximum step
     - a fiftieth of the analysis, ngspice's own default
     - a hundredth gave 10% more points; with a fiftieth, every figure of 48 stage-driven points on each of three cells lay as close to a run at reltol 1e-4 with a thousandth as before (within 0.7% for slews and 1.4% for the 0-50% charge)
   * - analysis length
     - edge start, 60 ps of chain delay, four times the row's slew, and the load's settling time (three output slews, the delay and 100 ps, from the probe)
     - an RC edge reaches 99% 3.3 slews after it starts; with three slews, a 0.5 ns resistor row of the switch cells of tests/test_figures.py ended before its 99% crossing
   * - ``stop after``
     - 5000 accepted points
     - the densest of the 41885 analyses of the six cells at three corners (``make bench`` at commit 265079f) took 377; an analysis that stops there is a failed run
   * - threads
     - one a run, one run a core
     - ``OMP_NUM_THREADS=1`` and ``set num_threads=1``

Before a deck runs, every R and C value in it and in the netlists it includes, and every altered R or C, must read as a positive number. A run fails, and nothing is cached, when ngspice exits non-zero, prints an error, stops on its point limit, leaves a ``.measure`` failed, prints no end marker, or gives a result that is missing, repeated or not a finite number.

Input edges
-----------

Two drivers feed the input pin through a 0 V source whose current is the pin's charge.

.. list-table::
   :header-rows: 1

   * - driver
     - circuit
     - slew set by
   * - same-family stage
     - a 10 ps ramp into two lpflow_clkinvkapwr_16 stages in a chain, with a shaping capacitor at the second stage's output
     - the shaping capacitor (1 aF stands for none), swept to 10 pF
   * - series resistor
     - a 1 ps step through a resistor
     - the resistor

The driver stage runs from build/drivers/CELL.spice, its extracted netlist with the 40 fingers written as two lines, one a polarity (m=16 and m=24), each with the fingers' mean area and perimeter. The device model is linear in area and perimeter and symmetric in drain and source, and the two netlists give the same pin edge and delay within 0.01% at tight solver tolerances, while a stage-driven pass takes a half to a third of the time. The cell's own netlist is never summed, because signoff simulates it.

The unshaped stage edge is the family's fastest edge at that pin and corner. Rows below it are driven through the resistor, and a resistor row is placed at 0.97 of the fastest edge, so that the step between the two edge shapes lies in one narrow slew interval. That interval is not split by refinement. Calibration first sweeps both drivers over a fixed set of values, which brackets every target slew. A target outside its driver's bracket is an error naming the pin, corner and slew. Two secant steps follow, each a deck of all targets of the pin, and each row ends within 5% of its target. A row's index value is its measured 20-80% slew at the calibration load, which is the middle load of the table's first grid. A resistor-driven pin slows at light loads, where the output's Miller charge pulls against the resistor (32.1 ps at 0.5 fF for a resistor that gives 28.2 ps at 22.8 fF into lpflow_clkinvkapwr_8 at ss), so each resistor row finds its resistor again at every other load, by a proportional step and a secant step, and a point whose pin misses the row's index by more than 1% fails the build. The smallest resistors of a sweep pass the source's own 1 ps step, whose slew is flat within solver noise, so a resistor's bracket starts at the last of them.

The pin waveform of every table row is recorded at 1, 3, 5, 10 to 90 (in steps of 10), 95, 97 and 99% of the swing, with 0 and 100% extrapolated from the nearest two, and is written as a normalized_driver_waveform group. Each input pin names its groups in driver_waveform_rise and driver_waveform_fall. A fast stage edge first couples a bump of about 45 mV onto the pin and then a dip to about -0.18 V, so every level is taken on the final edge: a level below 50% at its last crossing before the 50% crossing, and a level above 50% at its first crossing after it. A waveform is refused when it reaches 50% more than twice its own 20-80% slew after its extrapolated 0%, or when its 0-100% span exceeds 25 times that slew.

.. list-table:: waveform bounds, as multiples of the row's own 20-80% slew; the cell rows from ``.ci/run`` at commit 53d1f41
   :header-rows: 1

   * - waveform
     - 0 to 50%
     - 0 to 100%
   * - straight ramp
     - 0.83
     - 1.67
   * - single RC edge
     - 0.50
     - 3.7
   * - stage rows, both cells at tt
     - 0.70 to 0.90
     - 2.58 to 5.10
   * - resistor rows, both cells at tt
     - 0.43 to 0.62
     - 3.49 to 20.5
   * - clkinvkapwr_1 rise at 13.19 ps, taken at the first crossing of each level
     - 4.06
     - 8.78
   * - bound
     - 2
     - 25

Resistor rows into lpflow_clkinvkapwr_8 have the longest tails: the cell's output switches before the pin passes 97%, and its Miller charge pulls the high-impedance pin back, so the last few percent follow the resistor's recovery. The 0-50% bound is the one that catches a foot, which moves only the low levels.

Every grid point is also run with a straight ramp of the same 20-80% slew, and the shift of delay and slew is reported per table.

Arcs and side states
--------------------

The arcs of an output are found from its truth table by Boolean difference: a pin has an arc in every state of the other inputs in which toggling it toggles the output, and its timing_sense follows from the direction. Where the cell has other inputs, the timing group and the internal_power groups carry a ``when`` string, the sum of those side states (``!SLEEP`` for A to X of lpflow_isobufsrc_2, ``A`` for SLEEP to X). Where several side states sensitise an arc, each is probed over the 15 probe loads, and each input edge takes its tables, calibration and capacitance from the state with the greatest mean delay, so that a table is that of the slowest state its ``when`` allows. The means are given in the report. The six ring cells have one sensitising state for each arc. The choice is tested on a switch-model and-or-invert cell of tests/cases/switch_cells, whose states differ by a factor of three in pull-down resistance, listed in both orders.

Timing tables
-------------

A probe drives the pin with the unshaped stage into 15 loads from 0.5 fF to 5 pF. max_capacitance is the load at which the slower output edge reaches the kit header's default_max_transition, interpolated log-log between probe loads. For a two-stage cell that edge is the output stage's. Every later analysis runs until three output slews, the delay and 100 ps after the input edge, all read from the probe at that load: a two-stage cell's output can come 200 ps after a fast input edge (lpflow_inputiso1p_1 at 0.5 fF), and its first stage then kicks the input pin by 20 mV, which holds a resistor-driven pin above 1% of its swing until after the output has switched. The first grid has seven slews from 5 ps to default_max_transition and seven loads from 0.5 fF to max_capacitance, both geometric, plus the two boundary rows. Delay (50% to 50%) and output slew (20% to 80%) are measured directly at every grid point and at every interval midpoint. An interval whose bilinear value misses a midpoint by more than half the specification's bound (5% or 2 ps, whichever is larger) is halved, and the new midpoints are run, for up to three rounds. The worst test point of each table after refinement is reported. A table or waveform whose index does not strictly rise is refused before it is written.

Capacitance
-----------

Charge integration integrates the current into the pin between two crossings of the stage-driven edge, with C = dQ/dV, for the 20-80%, 0-50% and 50-80% swings of both edges. The 0-50% swing integrates from the start of the analysis, with the pin at rest, because ngspice's ``meas integ`` that starts between two samples takes the values of the interval after them (design review row 45). Every point of the timing tables, resistor rows included, carries these charges.

The series-resistor method steps an ideal source through each resistor and takes C from that resistor's own charge time, t / (R ln k), with ln 4 for 20-80%, ln 2 for 0-50% (from the step) and ln 2.5 for 50-80%. The methods are compared at the first, middle and last load of the first grid. At each of these loads one resistor is calibrated to 10 ps and one to the pin slew of each stage row up to 600 ps, as that row reaches the pin at that load, because the pin slew of a row moves with the load through the Miller charge. Below the fastest stage edge the charge is integrated on the resistor-driven edge itself. A slow resistor edge into a two-stage cell does not reach every slew: where the first stage switches, it kicks the pin back, and the 20-80% slew jumps (lpflow_clkbufkapwr_4 pin A at 0.5 fF, falling: 493 ps at 146 kOhm, 659 ps at 155 kOhm). A stage row whose pin slew lies in such a gap has no series-resistor value, and the report lists it with the slew that the last resistor reached. Each row of the spread table in build/reports/CELL.CORNER.md gives both pin slews, and a summary gives the spread by edge, swing and load, over every row and over the ring band.

.. list-table:: series resistor against charge integration at tt, matched pin slew and load, all nine pins, from the build of this tree on the 8-core machine (issue 16)
   :header-rows: 1

   * - swing
     - every row
     - ring band (10 to 100 ps)
   * - 0-50%, rise
     - -3.7 to +4.9%
     - -3.7 to +1.7%
   * - 0-50%, fall
     - -0.1 to +2.3%
     - -0.1 to +2.1%
   * - 20-80%, rise
     - -6.5 to +24.5%
     - -5.9 to +22.4%
   * - 20-80%, fall
     - -1.3 to +41.3%
     - -1.3 to +31.9%
   * - 50-80%, rise
     - -13.7 to +27.6%
     - -3.4 to +27.1%
   * - 50-80%, fall
     - -5.5 to +44.9%
     - -1.0 to +31.7%

The methods agree within 4.9% on the 0-50% swing at tt, 3.8% at ss and 13.3% at ff (a resistor row slower than the ring band). On the 20-80% and 50-80% swings the series resistor reads up to 45% more than charge integration on the fall edge and up to 28% more on the rise edge. The largest spreads of the inverters lie at the lightest load (0.5 fF) and on edges slower than the ring band. The two-stage cells add large spreads at their heaviest load on the slowest rows (lpflow_clkbufkapwr_4 pin A, falling at 580 ps and 565 fF), where the first stage switches inside the pin's swing.

The Liberty's rise_capacitance and fall_capacitance are the mean charge-integration values of the 20-80% swing over stage rows from 10 to 100 ps at the calibration load, the band that the rings use. capacitance is their mean. The data pin of an isolation cell is measured again with isolation asserted (its driver's domain off), on the same stage rows, and the Liberty carries the larger of the two values of each figure. The report gives both.

Drive
-----

The output is loaded with six capacitors from twice the pin capacitance to max_capacitance and driven through the stage at 50 ps, the lab's input edge. A least-squares line of swing time against load gives, for each output edge, the slope, the swing-averaged current (swing voltage over slope), the effective resistance (slope over the swing's logarithm), the intercept and the residual. The 20-80% time is the output slew, and the 0-50% time is taken from the input's 50% crossing.

Power
-----

Every supply port is driven from its own source, so KAPWR, VPWR, VGND, VPB and VNB each carry their own current. Leakage is a DC operating point of every input state in one deck, with a copy of the cell and its own sources for each state. The leakage of these cells is 0.03 to 5 pW, less than what the default gmin of 1e-12 S alone would pass, so the leakage deck runs at gmin 1e-16 S and abstol 1e-17 A. Most of it is the nwell's junction current: on lpflow_isobufsrc_2 with A high, VPB gives 4.05 pW and VPWR 0.82 pW.

Internal energy comes from the timing decks: every grid point also integrates each supply source's current from the input edge's start to the end of the analysis. From each port's energy the leakage of the initial state is taken off up to the output's 50% crossing and that of the final state after it, and on the output's rising edge the load's CV\ :sup:`2` is taken off the port that powers the output. The tables share the timing grid of their edge. A kapwr cell switches with VPWR at 0 V. VPWR then passes only the charge of its extracted coupling to A and Y (9 aC on an edge of lpflow_clkinvkapwr_1, returned on the next), and no device reaches it.

Liberty
-------

build/lib/CORNER/sky130_ring__CORNER.lib holds the header read from the kit Liberty of that corner with liberty-parser (units, thresholds, slew derate, nominal conditions, operating conditions, voltage_map), the waveform groups, and one cell group a cell with its area from the kit's LEF and these groups and attributes.

.. list-table::
   :header-rows: 1

   * - where
     - written
   * - cell
     - pg_pin groups by supply role; ``always_on`` where the devices are powered from a backup_power port; ``is_isolation_cell``; cell_leakage_power (the mean over the input states); a leakage_power group for each input state and each power or nwell port that reaches a device, with ``when`` and related_pg_pin
   * - input pin
     - related_power_pin, related_ground_pin, capacitance, rise_capacitance, fall_capacitance, driver_waveform_rise and driver_waveform_fall, ``isolation_cell_data_pin`` or ``isolation_cell_enable_pin``
   * - output pin
     - function, power_down_function (``(!KAPWR+VGND)`` or ``(!VPWR+VGND)``), max_capacitance, a timing group for each arc with related_pin, timing_sense, timing_type, ``when``, the four NLDM tables and receiver_capacitance1_rise, _fall and receiver_capacitance2_rise, _fall, and an internal_power group for each arc and each power or nwell port with related_pin, related_pg_pin, ``when``, rise_power and fall_power over input_transition_time and total_output_net_capacitance

The receiver tables share the grid of the delay table of their input edge. receiver_capacitance1 is the pin's charge over the 0-50% swing divided by that swing, the delay threshold, and receiver_capacitance2 over the 50-80% swing, the upper slew threshold, each measured at that grid point. Refinement also splits an interval where a receiver table misses 5% or 0.1 fF at its midpoint (design review row 48). OpenSTA 3.1.0 and Yosys read the written libraries with no warning.

Energies are in the unit of the capacitive load unit times the voltage unit squared (pJ in the kit's header), and leakage in its leakage_power_unit. VPB's groups carry the nwell's share; signoff sums every port of a state or arc.

Verilog
-------

``upwave verilog``, run by ``make library`` after the Liberty step, writes build/verilog/CORNER/sky130_ring__CORNER.v from each written library. It holds one module a cell, with the output and then the inputs as ports and the supply ports in the kit's order (KAPWR where the cell has it, VPWR, VGND, VPB, VNB) under ```ifdef USE_POWER_PINS``. An ``assign`` carries the Liberty function, and the specify block has one path a timing arc, its polarity from the arc's sense (``-=>`` for negative_unate, ``+=>`` for positive_unate) and its condition from the arc's ``when`` (``if (!SLEEP) (A +=> X)``).

Each delay is one entry of the arc's cell_rise or cell_fall table: the index_1 point nearest the typical input slew and the index_2 point nearest the typical load, a tie taking the lower point. The kit's Liberty header names no typical slew or load, so the typical slew is 50 ps, the drive fit's input edge, and the typical load of an arc is the calibration load of its pin, the middle load of the first grid. No table has an index point at 50 ps, so the entries lie at 33.5 ps on most arcs. The comment on each path names both entries, their indices and index values. Delays are whole femtoseconds under ```timescale 1fs/1fs``, rounded half to even, because Yosys's ``read_verilog -specify`` keeps a real delay only as a rounded string and warns on it.

The step then reads the Liberty and the view back and proves each delay: every arc has exactly one path of the right polarity and an equivalent condition, every stated entry is the one the rule picks, and every delay equals that entry. A missing module, an unread line or an empty specify block fails the step. tests/test_verilog.py moves each delay to the next index point along either axis, and by 1 fs, on a copy, and each fails. The function is run in Icarus Verilog against the truth table, and Icarus and Yosys read the written file with no warning.

Current-source model
--------------------

The current-source model of an arc is one stage model for each channel-connected stage that the arc passes through, joined through the internal node. The model is built for every arc of the six cells of library.toml ``[csm]`` at tt and ss. A stage model holds its output current and the charge drawn into each of its nodes as tables over its own input voltage V_in and output voltage V_out, in 50 mV steps from the margin below ground to the margin above the supply (0.75 V at tt, 67 points an axis; 0.65 V at ss, 59 points).

.. list-table::
   :header-rows: 1

   * - table
     - deck
     - sign
   * - I(V_in, V_out)
     - nested ``.dc`` of the input and output sources in one model load, the input inner
     - current pushed out of the output
   * - Q_in(V_in, V_out)
     - transient rows in one deck of copies: each row holds the output at one grid value and ramps the input across the table at 100 ps a volt; a column with the input held at its lowest value sets each row's offset
     - charge drawn into the input, the integral of its current
   * - Q_out(V_in, V_out)
     - the same rows and column
     - charge drawn into the output, Q_out = -integral of (pushed current - I) dt along the same waveform, so the channel current is counted once

A second column, the input held at its highest value, closes each table. Its charge against the rows' ends must agree within 1% of the table's span or 0.1 fC, whichever is larger, or the build fails. At ss the output column misses once the table reaches 0.7 V past a rail, where the drain junctions conduct (lpflow_inputiso1p_1's output stage by 0.14 fC at 2.3 V), which sets the ss margin (design review row 47). The unseen cases take lpflow_clkinvkapwr_1's output 0.71 V past the rail at tt, which sets the tt margin. A stage with a node inside its series stack is the exception. That node's charge is drawn through whichever of the stack's devices conduct, so the charge of the stage's nodes depends on the path between two points and the closing column misses by 0.2 to 3.1 fC. Its closure is reported rather than held, and the playback judges the stage (design review row 63).

Stages
^^^^^^

The stages come from the extracted netlist (``upwave.stages``): devices joined drain to source, not through a supply, form a stage, the net that a stage drives and another stage's gates read is the internal node, and the stage that drives the output is the last. The stage count must equal the one that the cell's kind was decided with, so a stage found wrongly stops the build with both counts. Each stage is swept on a copy of the netlist that holds only its own devices, with the internal node as a port forced by a source (build/csm/copies).

.. list-table:: stages of the two-stage cells
   :header-rows: 1

   * - cell
     - stage 1
     - stage 2
     - node inside a stack
     - capacitor between the outer pins
   * - lpflow_clkbufkapwr_4
     - A to a_27_47#, 2 device lines
     - a_27_47# to X, 8 lines
     - none
     - A to X, 0.014 fF
   * - lpflow_isobufsrc_2
     - A to a_251_21#, 2 lines
     - SLEEP and a_251_21# to X, 8 lines
     - a_27_297# (stage 2)
     - A to X, 0.0014 fF
   * - lpflow_inputiso1p_1
     - A and SLEEP to a_68_297#, 4 lines
     - a_68_297# to X, 2 lines
     - a_150_297# (stage 1)
     - SLEEP to X, 0.013 fF
   * - lpflow_inputiso0n_1
     - A and SLEEP_B to a_59_75#, 4 lines
     - a_59_75# to X, 2 lines
     - a_145_75# (stage 1)
     - SLEEP_B to X, 0.0028 fF

Every extracted capacitor belongs to exactly one place (design review row 41). One on the internal node goes to the driving stage when its far end is that stage's input or a net inside it, and otherwise to the stage that the node feeds. Any other capacitor goes to the stage that holds both its ends, a supply counting as held by every stage. A capacitor between outer pins of two stages is written into the model as a plain capacitor, and one from an outer pin to a net inside the other stage stays on that stage's copy with the pin held at its sweep level (0.003 fF on lpflow_isobufsrc_2). A capacitor between nets inside two stages is refused.

Side inputs sit at their sensitising levels, taken from the characterisation record, and a first stage with two inputs has a table set for each arc (lpflow_inputiso1p_1 stage 1 is swept from A with SLEEP low and from SLEEP with A low). A stage whose output does not change direction between its input's rails at the output's mid-rail stops the build, which catches a side input at the wrong level. Two faults of signoff/sky130_ring.toml plant the errors that these stops catch, each on a copy of the tree: ``csm_side_inverted`` holds every side input at the level that does not sensitise the arc, and ``stages_joined_through_supplies`` joins drains and sources through the supplies, so that lpflow_clkbufkapwr_4 is found as one stage. A stage that an arc does not move is still modelled where it drives a live input of the arc's stage. SLEEP to X of lpflow_isobufsrc_2 is such an arc: its stage 2 reads a_251_21#, which stage 1 holds near 0 V from A, so stage 2's tables take a third axis, a_251_21# from -0.4 to 0.4 V in nine levels (XSPICE ``table3d``), with a fourth table for that node's charge, and stage 1's model drives the node (design review row 42). The levels are joined by a ramp of the node across them with the other two inputs at their lowest, and a second ramp at their highest closes them. Over the unseen cases at tt the node swings from -0.26 to 0.17 V in the netlist and from -0.35 to 0.19 V in the model.

``upwave csm`` checks each internal node once more on a copy of the whole cell with the node as a port: the node is ramped over the span that both stage tables cover, with the cell's pin and output held, and its charge net of the driving stage's current table must equal the driving stage's Q_out plus the fed stage's Q_in within 0.18 fC. ``upwave check csm`` fails an arc that misses.

.. list-table:: the internal node's charge, whole cell against the two stage tables, A held at 0 V (SLEEP's arc: A high, SLEEP low) and X at half the supply (fC)
   :header-rows: 1

   * - cell, arc, corner
     - node span
     - whole cell
     - stage 1 Q_out
     - stage 2 Q_in
     - error
   * - clkbufkapwr_4 A-X, tt
     - a_27_47#, 0 to 1.8 V
     - 14.193
     - 2.091
     - 12.079
     - -0.022
   * - isobufsrc_2 A-X, tt
     - a_251_21#, 0 to 1.8 V
     - 7.996
     - 1.267
     - 6.701
     - -0.029
   * - isobufsrc_2 SLEEP-X, tt
     - a_251_21#, -0.4 to 0.4 V
     - 3.480
     - 0.645
     - 2.827
     - -0.008
   * - inputiso1p_1 A-X, tt
     - a_68_297#, 0 to 1.8 V
     - 5.888
     - 2.111
     - 3.823
     - +0.046
   * - inputiso1p_1 SLEEP-X, tt
     - a_68_297#, 0 to 1.8 V
     - 5.886
     - 2.036
     - 3.823
     - -0.027
   * - inputiso0n_1 A-X, tt
     - a_59_75#, 0 to 1.8 V
     - 5.660
     - 1.675
     - 3.978
     - -0.007
   * - inputiso0n_1 SLEEP_B-X, tt
     - a_59_75#, 0 to 1.8 V
     - 6.617
     - 2.720
     - 3.978
     - +0.080
   * - clkbufkapwr_4 A-X, ss
     - a_27_47#, 0 to 1.6 V
     - 12.554
     - 1.996
     - 10.555
     - -0.003
   * - isobufsrc_2 A-X, ss
     - a_251_21#, 0 to 1.6 V
     - 7.113
     - 1.213
     - 5.868
     - -0.031
   * - isobufsrc_2 SLEEP-X, ss
     - a_251_21#, -0.4 to 0.4 V
     - 3.502
     - 0.713
     - 2.781
     - -0.009
   * - inputiso1p_1 A-X, ss
     - a_68_297#, 0 to 1.6 V
     - 5.246
     - 1.958
     - 3.343
     - +0.056
   * - inputiso1p_1 SLEEP-X, ss
     - a_68_297#, 0 to 1.6 V
     - 5.244
     - 1.871
     - 3.343
     - -0.030
   * - inputiso0n_1 A-X, ss
     - a_59_75#, 0 to 1.6 V
     - 5.066
     - 1.585
     - 3.482
     - -0.000
   * - inputiso0n_1 SLEEP_B-X, ss
     - a_59_75#, 0 to 1.6 V
     - 5.863
     - 2.468
     - 3.482
     - +0.086

Figures
^^^^^^^

The figures of build/reports/csm.md are read from each stage's tables by bilinear interpolation (a stage with a live node at that node's rest level): the equivalent input capacitance dQ_in/dV_in over each swing of both edges with the output held at the rail it starts from, the output's dQ_out/dV_out with the input held at the rail it ends at, and both Miller terms, dQ_out/dV_in and dQ_in/dV_out, which differ (on lpflow_clkinvkapwr_8 at tt -8.24 fF at the output for a rising pin's 20-80% swing, -3.48 fF at the pin for a rising output's). A model of constant capacitors from the 20-80% figures is kept as a report column for one-stage arcs.

Playback subcircuit
^^^^^^^^^^^^^^^^^^^

build/csm/CORNER/CELL.PIN.sp is a subcircuit with the cell's port order, whose internal nodes are named int1 and on. Each stage's current is an XSPICE ``table2d`` (``table3d`` with a live node) pushing I into its output. Each charge drives an auxiliary node through a second table element, 1 V a femtocoulomb, whose 1 fF capacitor into a 0 V source gives dQ/dt, and an F source draws that current from its node. The internal node's charge is drawn by both stages' elements, each holding only the capacitors given to its own stage. Every element runs at order 2 with ``verbose=1``, so a voltage that leaves its table prints a message on which the run fails, and tables of fewer than four points an axis are refused, because table2d crashes on them at its default order (design review row 44). build/csm/CORNER/CELL.PIN.json holds the tables, figures and checks, and the .table files are the table element inputs. A model left out by ``csm.left_out`` goes to build/study/csm instead.

Playback
^^^^^^^^

``upwave check csm`` plays back each arc's model, the constant form of a one-stage arc and the extracted netlist on the cases of tests/cases/csm/unseen.toml, one deck of copies per arc, corner and form, in the same driver chain: a ramp into a kit cell that characterisation never uses (inv_1, inv_4, buf_2, clkinv_2, nand2_1 with B high) or a 1 ps step through a resistor, an optional pin capacitor, a 0 V ammeter, the cell and its load. The other inputs are held at the arc's sensitising level. The cases lie between and beyond the Liberty grid at tt in slew and load, take both edges, and hold the five points of design review row 38 and the nine of row 57, each of the latter with both pin edges, because the review's edge reads as the output's, and the case file gives each target pin slew beside the one that a ramp reaches. There are 20 and 35 for the inverters and 8 for each arc of the other cells. Delay and output slew of the model are held to the netlist's within 5% or 2 ps. The pin's charge over each swing is read from an integrating node, and ``upwave check capacitance`` holds the model's to the netlist's within 5% or 0.1 fF (design review row 46). Each playback measures the extremes of pin and output, and of each internal node in the model and in the netlist. A netlist that goes past a table fails with a request to widen the margin, and a model that leaves a table fails. The report also gives the Liberty tables, read at the netlist's pin slew and the case's load.

The chains of tests/cases/csm/chain.toml put lpflow_clkinvkapwr_1, lpflow_clkbufkapwr_4 and lpflow_clkinvkapwr_8 in series behind a kit driver or a resistor, with a load on the last output, and play them once with every cell as its model and once as its netlist, in one deck each. The delay from the first pin to the last output and the last output's slew are held to 5% or 2 ps, so that charge counted twice across a boundary between two models shows (design review row 13). Each chain node starts from its rest level (``.nodeset``), because the operating point's first Newton steps otherwise take a table model past its table at ss.

.. list-table:: worst playback error against the netlist over the unseen cases (bound 5% or 2 ps; pin charge: swing and share of the bound of 5% or 0.1 fF), ``upwave check csm`` and ``upwave check capacitance`` on the build of this tree on the 8-core machine (issue 18; the clkinvkapwr_1 and _8 rows again with the draw's cases of design review row 57, issue 24)
   :header-rows: 1

   * - arc, corner
     - cases
     - model delay
     - model slew
     - constant delay
     - constant slew
     - Liberty delay
     - Liberty slew
     - model pin charge
     - model
   * - clkinvkapwr_1 A-Y, tt
     - 20
     - -1.47%
     - -0.91%
     - +10.73%
     - +23.48%
     - -9.77%
     - -19.50%
     - +5.39% (0-50%, 1.08)
     - left out
   * - clkinvkapwr_8 A-Y, tt
     - 35
     - -0.81%
     - -1.26%
     - +27.44%
     - +74.49%
     - +8.71%
     - -18.50%
     - +4.07% (0-50%, 0.81)
     - written
   * - clkbufkapwr_4 A-X, tt
     - 8
     - -0.41%
     - -0.73%
     - not built
     - not built
     - -9.81%
     - -18.52%
     - +12.49% (0-50%, 2.22)
     - left out
   * - isobufsrc_2 A-X, tt
     - 8
     - +1.72%
     - +6.04%
     - not built
     - not built
     - -5.54%
     - -15.22%
     - +6.03% (0-50%, 0.77)
     - left out
   * - isobufsrc_2 SLEEP-X, tt
     - 8
     - -12.57%
     - -3.89%
     - not built
     - not built
     - +5.30%
     - +9.48%
     - +13.80% (0-50%, 2.76)
     - left out
   * - inputiso1p_1 A-X, tt
     - 8
     - -0.85%
     - +0.78%
     - not built
     - not built
     - +3.34%
     - +1.45%
     - +8.56% (0-50%, 1.01)
     - left out
   * - inputiso1p_1 SLEEP-X, tt
     - 8
     - -2.75%
     - -1.74%
     - not built
     - not built
     - -4.86%
     - -1.91%
     - +13.95% (0-50%, 1.58)
     - left out
   * - inputiso0n_1 A-X, tt
     - 8
     - -0.78%
     - -1.14%
     - not built
     - not built
     - +8.98%
     - -4.40%
     - +12.56% (0-50%, 1.48)
     - left out
   * - inputiso0n_1 SLEEP_B-X, tt
     - 8
     - +0.64%
     - +0.85%
     - not built
     - not built
     - +4.06%
     - +0.98%
     - +12.47% (0-50%, 1.43)
     - left out
   * - clkinvkapwr_1 A-Y, ss
     - 20
     - -0.87%
     - -0.55%
     - +9.57%
     - +19.64%
     - -13.73%
     - -21.95%
     - +4.52% (0-50%, 0.90)
     - written
   * - clkinvkapwr_8 A-Y, ss
     - 35
     - -0.58%
     - -0.57%
     - +20.63%
     - +66.80%
     - +10.06%
     - -13.70%
     - +3.56% (0-50%, 0.71)
     - written
   * - clkbufkapwr_4 A-X, ss
     - 8
     - -0.28%
     - -0.75%
     - not built
     - not built
     - -14.67%
     - -20.18%
     - +11.47% (0-50%, 2.01)
     - left out
   * - isobufsrc_2 A-X, ss
     - 8
     - +1.87%
     - -7.73%
     - not built
     - not built
     - -12.30%
     - -17.05%
     - +5.00% (0-50%, 0.63)
     - left out
   * - isobufsrc_2 SLEEP-X, ss
     - 8
     - -14.22%
     - -4.91%
     - not built
     - not built
     - +9.28%
     - +10.73%
     - +12.96% (0-50%, 2.59)
     - left out
   * - inputiso1p_1 A-X, ss
     - 8
     - -0.98%
     - +1.05%
     - not built
     - not built
     - +6.94%
     - +1.76%
     - +7.43% (0-50%, 0.87)
     - written
   * - inputiso1p_1 SLEEP-X, ss
     - 8
     - -2.31%
     - -1.54%
     - not built
     - not built
     - -4.13%
     - -1.27%
     - +12.30% (0-50%, 1.38)
     - left out
   * - inputiso0n_1 A-X, ss
     - 8
     - -0.85%
     - -0.88%
     - not built
     - not built
     - +9.89%
     - -4.28%
     - +10.98% (0-50%, 1.29)
     - left out
   * - inputiso0n_1 SLEEP_B-X, ss
     - 8
     - +0.66%
     - +1.32%
     - not built
     - not built
     - +3.76%
     - +0.62%
     - +10.87% (0-50%, 1.24)
     - left out

.. list-table:: chains against their netlists (ps), the same runs
   :header-rows: 1

   * - chain, corner
     - netlist delay
     - model delay
     - netlist last slew
     - model last slew
   * - inv1-buf4-inv8-inv_1-rise-20fF, tt
     - 254.60
     - -0.16%
     - 34.49
     - -0.43%
   * - inv1-buf4-inv8-clkinv_2-fall-50fF, tt
     - 267.47
     - -0.07%
     - 59.64
     - -0.25%
   * - inv1-buf4-inv8-resistor-fall-5fF, tt
     - 221.94
     - -0.16%
     - 23.81
     - -0.77%
   * - inv1-buf4-inv8-inv_1-rise-20fF, ss
     - 401.45
     - -0.14%
     - 50.94
     - +0.16%
   * - inv1-buf4-inv8-clkinv_2-fall-50fF, ss
     - 422.08
     - -0.08%
     - 98.02
     - -0.09%
   * - inv1-buf4-inv8-resistor-fall-5fF, ss
     - 347.97
     - -0.17%
     - 37.23
     - -0.44%

Each arc's delay and slew use at most 0.55 of their bound except lpflow_isobufsrc_2's. Its output stage holds a_27_297# between the SLEEP and a_251_21# devices of its pull-up, four 1 um devices that the tables over the stage's inputs and output cannot give a charge and a delay of their own. With SLEEP high and X low the node floats, and when SLEEP falls it must charge from VPWR before X rises (in the netlist's playback of the nand2_1 case it sits at 0.48 V before the edge and has reached 1.47 V when X passes 10%), so SLEEP to X is 12.6% fast at tt and 14.2% at ss behind nand2_1 into 2 fF, and A to X's slew misses by 6.0% and 7.7% at 2 fF and 0.35 fF (design review row 63). Every other miss is the pin charge over the 0-50% swing behind a resistor edge of 0.6 to 0.8 ps into 0.35 fF, far below the grid's first 5 ps. There the netlist's pin charge lags the edge: on clkbufkapwr_4's stage-1 copy with the internal node held at 1.8 V, the first 20% of a rise draws 0.577 fC at a 1 ps ramp and 0.757 fC at 330 ps, and the tables are swept at the slow rate (design review row 64). The arcs that miss are left out of build/csm and stand on signoff/pending with their measured error. The chains use the left-out models too and hold within 0.8%.

Capacitance check
^^^^^^^^^^^^^^^^^

``upwave check capacitance`` reads each written library with liberty-parser and holds every receiver table to pin charge measured at points that refinement never simulated. These fresh points are the gate. For each edge of each arc at every written corner it places:

.. list-table::
   :header-rows: 1

   * - point
     - slew, as a share of its interval
     - load, as a share of its interval
   * - inside
     - a third of the middle interval
     - two thirds of the middle interval
   * - last
     - two thirds of the last interval
     - a third of the last interval
   * - worst, for each of the two tables
     - the quarter away from refinement's worst test point, in the interval that holds it
     - the same

Refinement only ever simulates the middles of its intervals, so no fresh point was run before, and a point of both tables at one place is run once. Each point's driver row is calibrated at the arc's calibration load in the arc's side state, as the grid's rows are, a resistor row finds its resistor again at the point's load, and the table is read at the row's index slew, the index convention of the grid (the pin slew at the point's load is reported beside it). A target that calibration does not reach fails the check. Each point is read in both tables of its edge and held to 5% or 0.1 fF, whichever is larger. The table values on the grid points are compared with the pin charge of the same runs and reported apart, as a check of the writer (largest relative difference 4.2e-7), and refinement's own test points between them stay held to the same bound.

On the build of this tree (``upwave check capacitance`` at commit f9058a3 on the 8-core machine) the 72 fresh points of each corner give 144 table readings, all within the bound: the worst uses 0.81 of it at tt (lpflow_inputiso0n_1 SLEEP_B rise, receiver_capacitance2 at 313 ps and 119 fF, -4.07%) and 0.55 at ss. In the same build folder, whose deck cache returns the 54 probe and sweep decks that characterisation ran, the fresh points run 210 ngspice decks (calibration steps, resistors found again at their loads, and the points) in 59 s of CPU. With those decks taken out of the cache, the whole check took 40 s on two cores (``taskset -c 6,7``, ``UPWAVE_JOBS=2``, commit f9058a3), and nearly all of it is what the fresh points add to the two-core ``.ci/run``.

The check also reports rise_capacitance and fall_capacitance against the 20-80% charge of stage-driven edges from 10 to 100 ps into loads up to the arc's calibration load, the band that the rings use, without a bound. At tt the single values lie up to 18.6% below the charge at the lightest loads. It then holds each model's pin charge to the netlist's in every unseen case. A model that misses stands under its gate in ``csm.left_out`` of library.toml (``[csm.left_out.csm]`` for the playback's delay and slew, ``[csm.left_out.capacitance]`` for the pin charge), which excuses that gate alone, and a model so listed that passes its gate fails it. All results go to build/reports/capacitance.md.

``upwave histograms`` draws, under build/datasheets/histograms, the playback error of each model arc and the Liberty's error against signoff's own runs (report.json), a PNG an arc with its worst point named.

Yosys check
^^^^^^^^^^^

``upwave check yosys`` maps tests/cases/yosys/isolation.v, 14 outputs of data bits held low and held high by their own enables, passed by one enable, inverted and passed inverted, onto each written library with ``synth``, ``abc -liberty`` and ``stat -liberty`` (upwave/tcl/yosys_map.tcl). The mapped netlist must hold only cells of the library, and its area must equal the sum of their Liberty areas. Yosys then proves every output bit of the mapped netlist equal to the source with ``equiv_make``, ``equiv_simple``, ``equiv_induct`` and ``equiv_status -assert`` (upwave/tcl/yosys_equiv.tcl), with each cell's behaviour read from the corner's Verilog view without power pins. The design has no registers, so each output is proven over all of its inputs. A signal left unproven fails, whether it differs or is undecided, and so do a non-zero exit, a Yosys warning, a log without one of its steps, and a missing tool or file. Both corners map to 16 cells (four each of lpflow_clkinvkapwr_1, lpflow_inputiso0n_1, lpflow_inputiso1p_1 and lpflow_isobufsrc_2) and prove 14 of 14 signals. ABC picks neither lpflow_clkinvkapwr_8 nor lpflow_clkbufkapwr_4, so the proof does not reach their modules. build/reports/yosys.md gives the cells, area and proof of each corner.

Datasheets
^^^^^^^^^^

``upwave datasheets`` writes build/datasheets/CORNER/CELL.pdf for every cell of every written library, one page a figure. Each page's footer names the commit (``git rev-parse --short HEAD``, marked +dirty when a tracked file differs), the command, the UTC time of the run and the newest modification time of the files it read.

.. list-table::
   :header-rows: 1

   * - page
     - shows
     - read from
   * - summary
     - function, pin capacitances, arcs and the list of pages
     - record, written Liberty
   * - delay/ARC/EDGE
     - delay and output slew against load for five input slews of the table, with signoff's own runs and the drive fit's runs off the grid as markers
     - written Liberty, signoff's report.json, record
   * - capacitance/PIN
     - both methods over every swing of both edges, the stage rows at the calibration load, the 10 to 100 ps band and the Liberty's values
     - record, written Liberty
   * - drive/ARC
     - swing time against load with the fitted line, its intercept, current and effective resistance
     - record
   * - model/ARC
     - output current and both charges of each stage over V_in and V_out, a live node at its rest level, a left-out model labelled with its gate
     - build/csm or build/study/csm, library.toml ``csm.left_out``
   * - errors/ARC
     - the playback's and signoff's error histograms
     - build/csm/playback, signoff's report.json

The table values are direct runs at their grid points. A signoff run is placed by the slew and load that its item states, at its slowest side state. The drive fit is computed again from its stored swing times, and the band's mean from the record's charge points, and a record that disagrees with either by more than one part in a million is refused. A figure whose data is missing or garbled fails with its cell, corner and figure named, and that cell's PDF is removed rather than written without it.


Rings
-----

Each ring of the test chip is a case file under tests/cases/rings. It lists the stages in loop order with the net each reads and drives, the controls of a gated stage at the level that lets the ring run, every net's layer and length, and any extra fanout with its branch length and its own load. The first stage's input net is the opened net. A case whose stages do not close one loop, whose nets are not described exactly once, or whose opened net carries fanout is refused.

.. list-table::
   :header-rows: 1

   * - ring
     - stages
     - nets
   * - inv1_chain
     - seven lpflow_clkinvkapwr_1, lpflow_clkbufkapwr_4 as fanout on n4 (8 um branch, 20 fF)
     - met1, 12 to 30 um
   * - inv8_chain
     - five lpflow_clkinvkapwr_8
     - met2, 60 um, the opened net 120 um
   * - inv1_drives_inv8
     - lpflow_clkinvkapwr_1 and _8 in turn, five stages
     - met1 15 to 25 um, one li1 net of 6 um
   * - buf4_chain
     - four lpflow_clkbufkapwr_4 and one lpflow_clkinvkapwr_8
     - met1 and met2, 30 to 40 um
   * - gated_isobufsrc_2
     - lpflow_isobufsrc_2 (SLEEP at 0), three lpflow_clkinvkapwr_1
     - met1, 15 to 25 um
   * - gated_inputiso1p_1
     - lpflow_inputiso1p_1 (SLEEP at 0), three lpflow_clkinvkapwr_1
     - met1, 15 to 25 um
   * - gated_inputiso0n_1
     - lpflow_inputiso0n_1 (SLEEP_B at 1), three lpflow_clkinvkapwr_1
     - met1, 15 to 25 um

``upwave rings`` writes, for every case at every corner of the written library, the ring's Verilog netlist, SPEF and SDF, the same three for its opened copy, and the ngspice ring, all under build/rings/CORNER.

Wires
^^^^^

A net's resistance and capacitance come from the kit's technology LEF of the corner (kits/sky130hd.toml ``techlef``: the nominal file at tt, the maximum at ss, the minimum at ff). The layer's minimum width, RESISTANCE RPERSQ, CAPACITANCE CPERSQDIST and EDGECAPACITANCE give R = R_sq L / W and C = L (W C_area + 2 C_edge). The three files differ only in resistance (met1 0.105, 0.125 and 0.145 ohm a square). The trunk runs from the driver's pin to the next stage's pin in pi sections of at most 25 um, and each fanout pin hangs on a branch of its own from that pin. Vias and pin access are not modelled. The SPEF holds ground capacitances only, in fF, with plain names.

SDF
^^^

Each stage's delay is read from the written Liberty at its own converged input slew and load, by bilinear interpolation with linear extrapolation past the grid, as OpenSTA reads NLDM tables. The load is the net's wire capacitance plus the rise_capacitance or fall_capacitance of every receiving pin for the edge it sees. The slew at a receiving pin is the driver's output slew widened by the wire, sqrt(S^2 + (ln 4 T_E)^2), where T_E is the Elmore delay to that pin. The slews are passed around the loop until none moves by more than 0.01 ps, within 50 passes or the step fails. The timing group of a gated stage is the one whose ``when`` holds at the control levels. INTERCONNECT delays are the Elmore delays from the driver to each pin, with the receiving pin's capacitance for each edge. A fanout cell's IOPATH is read at the slew of its branch and its own load. build/rings/CORNER/RING.prediction.json holds the slews, loads and delays, and the sum of the SDF delays around the loop for each trip.

The ngspice ring
^^^^^^^^^^^^^^^^

The deck joins the extracted cells through the resistors and capacitors that it reads back from the closed ring's SPEF file, with every supply port (VPWR, KAPWR, VGND, VPB, VNB) from its own source, the controls tied to a source at the supply or to ground, and each fanout output loaded by its capacitor. The first stage's input starts at 0 V (``.ic``). The run lasts fifteen periods of the tables' estimate, and the deck fails unless the first stage's input rises thirteen times, which is twelve whole periods. High and low time are the means over the six periods after the sixth. For each stage and input edge, the delay from its input pin's 50% crossing to its output pin's, and the output's 20-80% slew, are the means over the six windows after the sixth period. The lower level is taken at its first crossing from half a half-period before the output's 50% crossing, and the upper at its first crossing after it. Levels follow the thresholds of the kit Liberty's header.

OpenSTA
^^^^^^^

OpenSTA cannot time a closed ring (design review row 10), so each ring has an opened copy. The opened net becomes an input port NET_in at the first stage's pin and an output port NET_out at the far end of that net's RC, which the last stage still drives. The output port carries the first stage's rise and fall pin capacitance as its load, so every stage sees the load and wire that it sees in the ring, and every wire delay is counted once. Controls are input ports held by ``set_case_analysis``, and fanout outputs are output ports loaded as in the case. upwave/tcl/ring_sta.tcl reads the Liberty, the opened netlist, its SPEF and, for the gate, its SDF. It sets the input port's transition to the slew at the output port and repeats until that slew moves by less than 0.01 ps, within 20 passes or it fails. It then reports the path from port to port for a rise and a fall at the input. OpenSTA's JSON report rounds arrivals to four digits (0.1 ps on a 400 ps trip), so the trip is read from the path end and each pin's arrival and slew from its properties, to 1 fs.

``upwave check sta`` runs OpenSTA on every opened ring at every corner, once with the SDF and once from the Liberty and SPEF alone, and reads the closed ring's own netlist, SPEF and SDF once more (upwave/tcl/read_views.tcl). On the closed ring OpenSTA starts its paths at the first stage's output, as row 10 found. The check fails on any line that OpenSTA starts with Warning or Error, on a net of a stage that the SPEF leaves without parasitics, on a black box (a cell that the Liberty lacks, row 20), on a run that does not finish, on a trip with no path or more than one, on an SDF whose instances differ from the netlist, and on a trip that differs by more than 0.01 ps from the SDF's own sum, which shows an SDF delay that OpenSTA did not take.

Ring check
^^^^^^^^^^

``upwave check rings`` compares the trip that starts with a rise at the opened net with that net's high time in the ngspice ring, and the other trip with its low time (row 14). Each trip of the run with the SDF is held to 10% and fails CI when it misses. Beside the trips, build/reports/rings.md gives the sum of the SDF delays, OpenSTA's own delay calculation from the written Liberty and the SPEF, and the kit's shipped Liberty with the same SPEF and opened netlist, for comparison only. It also tabulates each stage's cell delay and output slew against the ngspice ring (row 39). A ring and corner with a stage past 10% must stand on signoff/pending as an ``upwave:case:ring-stages:RING/CORNER`` row, and a row under which no stage misses must go, or the check fails.

Corners
-------

.. list-table::
   :header-rows: 1

   * - corner
     - model section
     - VPWR, KAPWR (V)
     - temperature (C)
     - written library
   * - tt_025C_1v80
     - tt
     - 1.80
     - 25
     - build/lib/tt_025C_1v80
   * - ss_100C_1v60
     - ss
     - 1.60
     - 100
     - build/lib/ss_100C_1v60
   * - ff_n40C_1v95
     - ff
     - 1.95
     - -40
     - left out, kit median 13.33%

Each corner has its own header, read from the kit Liberty of that corner, which must give the corner's voltage and temperature. Its own fastest edges, calibrated rows, grids and max_capacitance come from its own runs. Every corner of library.toml is characterised, and its Liberty is written under build/study/combined/CORNER. Only the corners that are not in library.toml's ``left_out`` table are written to build/lib and named in signoff/sky130_ring.toml. A corner is left out when signoff's median error against the kit's tables of that corner misses the specification's 10%, and it then stands on signoff/pending with its median.

The kit's ss and ff tables follow the discrete-corner models of libs.tech/ngspice, while signoff simulates the continuous-corner models of libs.tech/combined. ``make study`` builds the same library on the discrete models under build/study/discrete and takes the median of both libraries at every corner with ``signoff run --only reference`` on signoff/sky130_ring_study.toml, a configuration of its own with ``-D models=combined`` or ``discrete``. ``upwave corners`` writes the table below to build/reports/corners.md.

.. list-table:: kit median error of delays and slews, signoff reference (bound 10%); the combined column from ``.ci/run`` on a clean clone at commit bfb38fa, the discrete column from ``make study`` at commit 91cbdcb, whose combined column is the same
   :header-rows: 1

   * - corner
     - combined models (furthest cell)
     - discrete models (furthest cell)
   * - tt_025C_1v80
     - 6.31% (lpflow_inputiso1p_1 11.2%)
     - 4.36% (lpflow_clkinvkapwr_1 7.9%)
   * - ss_100C_1v60
     - 8.26% (lpflow_clkbufkapwr_4 10.5%)
     - 5.63% (lpflow_clkinvkapwr_1 12.6%)
   * - ff_n40C_1v95
     - 13.33% (lpflow_inputiso1p_1 25.1%)
     - 6.02% (lpflow_clkinvkapwr_8 9.98%)

The discrete models give 4.36 to 6.02% at every corner, ff included, so the ff miss comes from the model set and not from the method. In that study lpflow_isobufsrc_2 is left out of the discrete tt library, because its A to X fall receiver_capacitance1 still misses 1.69 times its bound at 6.0 ps and 1.83 fF after the last round of refinement, so the discrete tt median is of five cells. The discrete library is a study only: it is not written to build/lib, and signoff's direct runs, which use the combined models, do not judge it.

Build and cache
---------------

``make library`` extracts, characterises every cell at every corner in a thread a cell and corner, writes the Liberty and the reports. ngspice runs go through one pool with a worker a core. Three caches under build/cache make a second build with nothing changed run no tool at all.

.. list-table::
   :header-rows: 1

   * - cache
     - entry
     - keyed by
   * - build/cache/extract
     - an extracted netlist
     - the cell's layouts, every file of the magicrc's folder, extract.tcl, upwave/extract.py, the kit's port order and the environment part
   * - build/cache/verilog
     - the kit model's printed truth table
     - the testbench, the kit's Verilog and primitives, and the environment part
   * - build/cache/records
     - a characterisation record
     - every source of the package, the kit description, the corner, both netlists, the model file and everything it was cut from, the kit's Liberty and Verilog, and the environment part
   * - build/cache/XX
     - one deck's parsed measurements and log
     - the deck's text and every file that it reads, as described under Decks, and the environment part

The environment part (``upwave.environment.part``) is shared by every key. It holds the spinit that ngspice reads first and the code models that it loads, HOME's .spiceinit and spice.rc where they exist, the versions of ngspice, Magic, iverilog, vvp, NumPy, SciPy, liberty-parser and Jinja2, the digest of upwave/readers.py, which holds the code that reads the output of ngspice, Magic and Icarus, and the Icarus flags. The run folder's own .spiceinit is not digested, because the runner empties the folder before every run. A spinit or code model that cannot be found, or a tool or package that is missing, fails the build.

A record is reused only when every input matches. When one does not, as after an edit to a deck template, the record is made again and only the decks whose text changed are run: an edit to upwave/decks/leakage.sp.j2 reruns the one leakage deck of each cell and corner. Every file is written to a partial file, synced to disk and renamed into place, and the folder is synced after the rename, so a build that is killed leaves each file whole or absent, and the next build resumes from the decks already in the cache.

Every step but ``pending`` holds an flock on build/lock for the life of its process and writes its process id and command into the file. A second build on the same folder stops with one line that names the holder. The kernel drops the lock when the holder dies, so a lock left by a killed build does not block the resume.

The Liberty step writes a corner to build/lib and build/study/MODELS only when every cell of library.toml has a record at that corner, and then writes all of them. Otherwise, as after ``upwave library CELL --corner C`` on a fresh folder, it writes the chosen cells to build/partial/MODELS/CORNER and says so, and build/lib stays as it was. Beside each study library, NAME__CORNER.left_out.json lists the cells left out of it for an interpolation miss, with their reasons, and ``upwave corners`` prints them under its table. The step also writes build/samples/sky130_ring_sample__tt_025C_1v80.lib, lpflow_clkinvkapwr_1 alone with the kit's header (library.toml ``[sample]``). Its committed copy under doc/samples is compared with each build by signoff's rebuilt check.

Parts not built yet
-------------------

The package pin and board trace release, the SG13G2 cells, the rings played back with the current-source models and the other parts listed in signoff/pending are not built yet.

Results
-------

The figures below come from the build and ``signoff run`` at commit 265079f on an 8-core machine, whose decks, records and tables are those of ``.ci/run`` on a clean clone at commit acce2db. Capacitances are rise / fall, fastest edges are for the input's rise / fall, effective resistances and intercepts are for the 20-80% swing with the output falling / rising, and grids are those of the input's rise / fall after refinement. build/reports/CELL.CORNER.md holds every figure of every corner, ff included.

.. list-table:: signoff at the written corners
   :header-rows: 1

   * - figure
     - tt_025C_1v80
     - ss_100C_1v60
   * - kit median error (signoff reference)
     - 6.31% of 2882 entries (``.ci/run`` at commit bfb38fa)
     - 8.26% of 2644 entries (the same run)
   * - signoff arcs (delays, slews, capacitance, leakage, energy)
     - every item passes
     - every item passes
   * - worst arc point, of its bound
     - 0.60 (1.88 ps, 3.0%, lpflow_clkinvkapwr_8 cell_rise at 5 ps and 71.1 fF)
     - 0.75 (1.50 ps, 6.9%, lpflow_clkinvkapwr_1 rise_transition at the 19.4 ps resistor row and 0.5 fF)

signoff's arcs check passes 235 of 235 items over both corners, and its logic check 12 of 12.

.. list-table:: timing arcs at tt_025C_1v80
   :header-rows: 1

   * - cell
     - pin
     - fastest stage edge (ps)
     - capacitance (fF)
     - max_capacitance (fF)
     - R eff (kOhm)
     - intercept (ps)
     - grid
     - worst interpolation (of the bound)
     - ramp shift, cell_rise / cell_fall

   * - lpflow_clkinvkapwr_1
     - A
     - 13.2 / 12.2
     - 2.888 / 2.679
     - 219.6
     - 4.88 / 4.48
     - 12.4 / 11.7
     - 12 x 11 / 14 x 11
     - 0.46
     - +2.5% / +2.4%
   * - lpflow_clkinvkapwr_8
     - A
     - 19.9 / 18.8
     - 20.128 / 18.450
     - 1700.2
     - 0.61 / 0.63
     - 11.2 / 11.6
     - 14 x 13 / 13 x 12
     - 0.47
     - +2.9% / +2.9%
   * - lpflow_clkbufkapwr_4
     - A
     - 12.9 / 11.8
     - 2.012 / 1.875
     - 565.6
     - 1.21 / 1.89
     - 20.9 / 17.6
     - 10 x 7 / 10 x 8
     - 0.42
     - +1.3% / +1.6%
   * - lpflow_isobufsrc_2
     - A
     - 12.7 / 11.6
     - 1.487 / 1.414
     - 140.5
     - 1.44 / 7.5
     - 33.0 / 36.6
     - 10 x 7 / 9 x 7
     - 0.47
     - +0.4% / +2.1%
   * - lpflow_isobufsrc_2
     - SLEEP
     - 13.8 / 12.7
     - 4.274 / 4.022
     - 140.5
     - 1.49 / 7.5
     - 17.4 / 37.0
     - 15 x 11 / 9 x 8
     - 0.44
     - +1.7% / +3.3%
   * - lpflow_inputiso1p_1
     - A
     - 12.7 / 11.6
     - 1.474 / 1.302
     - 141.0
     - 2.92 / 7.58
     - 43.2 / 18.1
     - 10 x 7 / 9 x 7
     - 0.44
     - +0.6% / +1.4%
   * - lpflow_inputiso1p_1
     - SLEEP
     - 12.7 / 11.6
     - 1.434 / 1.321
     - 141.0
     - 2.92 / 7.57
     - 43.2 / 18.3
     - 10 x 7 / 9 x 7
     - 0.38
     - +0.6% / +1.2%
   * - lpflow_inputiso0n_1
     - A
     - 12.6 / 11.6
     - 1.389 / 1.396
     - 140.8
     - 2.99 / 7.56
     - 21.9 / 21.4
     - 10 x 7 / 9 x 7
     - 0.48
     - +0.6% / +1.9%
   * - lpflow_inputiso0n_1
     - SLEEP_B
     - 12.7 / 11.6
     - 1.464 / 1.340
     - 140.8
     - 2.99 / 7.56
     - 22.8 / 21.3
     - 9 x 7 / 9 x 7
     - 0.48
     - +0.6% / +2.1%

.. list-table:: timing arcs at ss_100C_1v60
   :header-rows: 1

   * - cell
     - pin
     - fastest stage edge (ps)
     - capacitance (fF)
     - max_capacitance (fF)
     - R eff (kOhm)
     - intercept (ps)
     - grid
     - worst interpolation (of the bound)
     - ramp shift, cell_rise / cell_fall

   * - lpflow_clkinvkapwr_1
     - A
     - 20.1 / 20.0
     - 2.794 / 2.603
     - 129.6
     - 8.22 / 6.2
     - 19.0 / 15.4
     - 12 x 8 / 13 x 9
     - 0.49
     - +3.8% / +3.7%
   * - lpflow_clkinvkapwr_8
     - A
     - 29.1 / 30.5
     - 19.149 / 17.710
     - 1039.5
     - 1.03 / 0.859
     - 16.6 / 15.3
     - 12 x 11 / 13 x 11
     - 0.47
     - +4.7% / +4.0%
   * - lpflow_clkbufkapwr_4
     - A
     - 19.6 / 19.4
     - 1.921 / 1.818
     - 413.0
     - 2.03 / 2.56
     - 31.2 / 29.4
     - 10 x 7 / 9 x 7
     - 0.48
     - +2.4% / +2.6%
   * - lpflow_isobufsrc_2
     - A
     - 19.3 / 19.0
     - 1.393 / 1.358
     - 97.8
     - 2.21 / 10.7
     - 51.8 / 54.2
     - 10 x 7 / 9 x 7
     - 0.40
     - +1.5% / +3.2%
   * - lpflow_isobufsrc_2
     - SLEEP
     - 20.8 / 20.8
     - 4.077 / 3.869
     - 97.9
     - 2.31 / 10.7
     - 22.3 / 54.6
     - 13 x 8 / 10 x 7
     - 0.45
     - +2.6% / +4.1%
   * - lpflow_inputiso1p_1
     - A
     - 19.3 / 18.9
     - 1.360 / 1.257
     - 103.0
     - 4.45 / 10.3
     - 70.7 / 27.2
     - 10 x 7 / 9 x 7
     - 0.42
     - +1.7% / +2.4%
   * - lpflow_inputiso1p_1
     - SLEEP
     - 19.3 / 19.0
     - 1.319 / 1.265
     - 103.0
     - 4.45 / 10.3
     - 70.7 / 27.6
     - 10 x 7 / 9 x 7
     - 0.42
     - +1.7% / +1.8%
   * - lpflow_inputiso0n_1
     - A
     - 19.3 / 19.0
     - 1.307 / 1.339
     - 102.7
     - 4.58 / 10.3
     - 35.9 / 34.2
     - 10 x 7 / 9 x 7
     - 0.43
     - +1.4% / +3.1%
   * - lpflow_inputiso0n_1
     - SLEEP_B
     - 19.3 / 19.0
     - 1.355 / 1.283
     - 102.8
     - 4.57 / 10.3
     - 37.2 / 34.2
     - 9 x 7 / 9 x 7
     - 0.50
     - +1.4% / +2.6%

.. list-table:: data pins of the isolation cells at tt_025C_1v80, rise / fall capacitance by charge integration over the ring band (fF)
   :header-rows: 1

   * - cell
     - isolation off
     - isolation asserted
   * - lpflow_isobufsrc_2 A
     - 1.487 / 1.414
     - 1.487 / 1.412 (SLEEP)
   * - lpflow_inputiso1p_1 A
     - 1.474 / 1.302
     - 1.164 / 1.246 (SLEEP)
   * - lpflow_inputiso0n_1 A
     - 1.389 / 1.396
     - 1.229 / 1.169 (!SLEEP_B)

.. list-table:: leakage at tt_025C_1v80 by supply port (pW); VGND and VNB draw below 0.001 pW
   :header-rows: 1

   * - cell
     - state
     - KAPWR
     - VPWR
     - VPB
   * - lpflow_clkinvkapwr_1
     - !A / A
     - 0.056 / 0.019
     - 0 / 0
     - 0.000 / 5.279
   * - lpflow_clkinvkapwr_8
     - !A / A
     - 0.440 / 0.099
     - 0 / 0
     - 0.000 / 32.39
   * - lpflow_clkbufkapwr_4
     - !A / A
     - 0.088 / 0.228
     - 0 / 0
     - 10.80 / 2.700
   * - lpflow_isobufsrc_2
     - !A&!SLEEP / !A&SLEEP / A&!SLEEP / A&SLEEP
     -
     - 0.072 / 0.057 / 0.822 / 0.016
     - 5.398 / 5.400 / 4.049 / 4.289
   * - lpflow_inputiso1p_1
     - !A&!SLEEP / !A&SLEEP / A&!SLEEP / A&SLEEP
     -
     - 0.118 / 0.208 / 0.209 / 0.206
     - 2.700 / 0.146 / 4.049 / 4.049
   * - lpflow_inputiso0n_1
     - !A&!SLEEP_B / !A&SLEEP_B / A&!SLEEP_B / A&SLEEP_B
     -
     - 0.014 / 0.064 / 0.051 / 0.214
     - 2.700 / 2.700 / 2.700 / 8.096

The VPWR of the kapwr cells reaches no device and draws no current at DC. At both written corners, signoff's own leakage of each state that it runs, summed over its sources at gmin 1e-15, lies within 5.2% of these sums (the largest part on the smallest leakage, 0.056 pW of lpflow_clkinvkapwr_1 with A low, which moves most with gmin), and its rise-plus-fall energy of each cell within 1.0%.

.. list-table:: median error against the kit's tables by cell (signoff reference, from models/reference.CORNER.csv of ``.ci/run`` at commit bfb38fa)
   :header-rows: 1

   * - cell
     - tt_025C_1v80
     - ss_100C_1v60
     - largest table median at tt / ss
   * - lpflow_clkinvkapwr_1
     - 10.06%
     - 10.42%
     - cell_rise 19.0% / cell_rise 13.7%
   * - lpflow_clkinvkapwr_8
     - 3.02%
     - 7.20%
     - rise_transition 4.0% / cell_fall 9.2%
   * - lpflow_clkbufkapwr_4
     - 5.51%
     - 10.45%
     - cell_fall 8.8% / rise_transition 16.8%
   * - lpflow_isobufsrc_2
     - 5.98%
     - 8.12%
     - cell_fall 9.6% / cell_rise 9.8%
   * - lpflow_inputiso1p_1
     - 11.21%
     - 5.23%
     - rise_transition 16.6% / fall_transition 16.2%
   * - lpflow_inputiso0n_1
     - 6.41%
     - 7.86%
     - rise_transition 11.2% / fall_transition 18.9%

Where a cell's tables part from the kit's, ours are the slower, and the median shift against a straight ramp explains at most 4.7% of it. signoff judges the median of each corner, 6.31% at tt and 8.26% at ss (bound 10%), and the tables agree with its direct runs at every point it simulates.

The rings below come from ``upwave rings``, ``upwave check sta`` and ``upwave check rings`` on the libraries of this tree, built on the 8-core machine (the same decks and tables as the two-core ``.ci/run``). The worst trip with the SDF is +4.55%, on inv1_drives_inv8 at tt. OpenSTA's own delay calculation from the Liberty and SPEF stays within 5.03%. The kit's shipped Liberty misses 10% in 10 of the 28 trips (worst +25.02%, inv1_drives_inv8 at ss), which shows what the written tables add. 28 of 272 stage figures lie past 10% (21 output slews and 7 delays): 23 in inv1_drives_inv8, where lpflow_clkinvkapwr_1 and _8 drive each other, 4 on the lpflow_clkbufkapwr_4 stage that drives lpflow_clkinvkapwr_8 in buf4_chain, and one slew of -10.01% in gated_isobufsrc_2 at ss. A large receiver draws Miller charge that one pin capacitance cannot hold (design review row 39), and the errors of neighbouring stages cancel within the trips. They stand on signoff/pending by ring and corner.

.. list-table:: rings, ngspice against OpenSTA (trip that starts with a rise / with a fall at the opened net)
   :header-rows: 1

   * - ring
     - corner
     - ngspice high / low ps
     - OpenSTA with SDF ps
     - error
     - OpenSTA, Liberty and SPEF
     - OpenSTA, kit Liberty
     - worst stage figure
   * - buf4_chain
     - tt_025C_1v80
     - 530.4 / 604.7
     - 531.9 / 615.0
     - +0.28% / +1.71%
     - -0.10% / +1.33%
     - +3.47% / -5.48%
     - x3 rise slew -16.07%
   * - gated_inputiso0n_1
     - tt_025C_1v80
     - 295.5 / 298.4
     - 296.2 / 301.8
     - +0.25% / +1.15%
     - -0.74% / +0.36%
     - -6.87% / -7.24%
     - x3 fall slew -6.28%
   * - gated_inputiso1p_1
     - tt_025C_1v80
     - 268.4 / 393.6
     - 269.6 / 401.0
     - +0.44% / +1.90%
     - -0.60% / +1.14%
     - -7.29% / -9.47%
     - x2 rise delay +7.05%
   * - gated_isobufsrc_2
     - tt_025C_1v80
     - 301.9 / 325.2
     - 302.7 / 331.5
     - +0.25% / +1.95%
     - -0.73% / +1.15%
     - -4.12% / -12.80%
     - x1 rise slew -9.28%
   * - inv1_chain
     - tt_025C_1v80
     - 393.7 / 399.2
     - 396.6 / 398.8
     - +0.71% / -0.10%
     - -0.58% / -1.33%
     - -6.23% / -6.64%
     - x4 fall slew -6.76%
   * - inv1_drives_inv8
     - tt_025C_1v80
     - 439.7 / 415.5
     - 459.7 / 403.2
     - +4.55% / -2.97%
     - +2.86% / -5.03%
     - +10.71% / -10.90%
     - x0 rise slew -23.66%
   * - inv8_chain
     - tt_025C_1v80
     - 228.7 / 232.3
     - 235.2 / 235.6
     - +2.86% / +1.44%
     - +0.30% / -0.93%
     - +5.80% / +4.25%
     - x4 fall slew -9.16%
   * - buf4_chain
     - ss_100C_1v60
     - 872.8 / 930.4
     - 874.0 / 943.9
     - +0.14% / +1.46%
     - -0.24% / +1.08%
     - +16.81% / +10.91%
     - x3 fall slew -10.82%
   * - gated_inputiso0n_1
     - ss_100C_1v60
     - 486.8 / 490.4
     - 487.8 / 493.9
     - +0.19% / +0.71%
     - -0.90% / -0.23%
     - +7.35% / +11.03%
     - x3 fall slew -7.02%
   * - gated_inputiso1p_1
     - ss_100C_1v60
     - 433.9 / 665.2
     - 434.6 / 677.2
     - +0.16% / +1.81%
     - -1.07% / +1.02%
     - +4.85% / +12.40%
     - x3 fall slew -6.99%
   * - gated_isobufsrc_2
     - ss_100C_1v60
     - 493.6 / 536.4
     - 491.2 / 544.0
     - -0.49% / +1.42%
     - -1.60% / +0.51%
     - +8.85% / +4.78%
     - x1 rise slew -10.01%
   * - inv1_chain
     - ss_100C_1v60
     - 640.8 / 648.8
     - 642.4 / 646.1
     - +0.25% / -0.42%
     - -1.24% / -1.82%
     - +5.61% / +4.88%
     - x4 fall slew -7.74%
   * - inv1_drives_inv8
     - ss_100C_1v60
     - 740.1 / 641.3
     - 755.8 / 621.4
     - +2.11% / -3.11%
     - +0.75% / -4.97%
     - +25.02% / +2.59%
     - x2 rise slew -25.94%
   * - inv8_chain
     - ss_100C_1v60
     - 369.8 / 369.8
     - 373.7 / 368.8
     - +1.04% / -0.27%
     - -1.25% / -2.57%
     - +13.61% / +12.35%
     - x4 fall slew -8.31%
