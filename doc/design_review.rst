Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, and later by a second reading of the plan and the specification. Rows 15 to 20 come from runs and hand calculations on the tt build of lpflow_clkinvkapwr_1 and _8 at commit ad727a0, rows 21 to 25 from the first tt builds of the four other ring cells, rows 26 to 32 from the first builds of all six cells at three corners, rows 33 to 44 from a reading of the three-corner build at commit df169d2 with runs in a copy, a random draw of off-grid points and ring runs, rows 45 to 50 from the runs of the current-source model and the receiver tables, rows 51 to 53 from the runs of the rings, rows 54 to 57 from a reading of the model and ring build at commit 046028a with runs in a copy, OpenSTA runs of one ring with every delay calculator and a random draw with seed 20261221, rows 58 to 62 from a reading of the plan for the model rings, the package release and SG13G2 with hand calculations and small runs at tt, and rows 63 to 65 from the runs of the stage models of the two-stage cells. Each finding below is kept with its failing case, its severity, the fix or the reason for none, and the test or run that covers it. A finding whose part is not built yet stands on signoff/pending under ``upwave:review:N`` until that part is built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The 5 ps row cannot come from a same-family stage. A clkinvkapwr_16 stage gives about 9 ps at clkinvkapwr_1 pin A at tt (12.2 ps fall and 13.2 ps rise in this project's chain, where the first stage is driven by a 10 ps ramp). The secant then asks for a negative capacitor, or clamped rows repeat an index value, which OpenSTA answers with nan.
     - high
     - The unshaped stage edge is measured first for each pin and corner. Targets below it are driven through the series resistor, with that edge's own waveform row. Every target is bracketed before the secant steps, and a table or waveform whose index does not strictly rise is refused before it is written.
     - tests/test_edges.py: test_fast_rows_through_resistor, test_target_outside_bracket; tests/test_tables.py: test_strictly_rising, test_driver_change_not_tested; upwave/liberty.py refuses an index that does not rise
   * - 2
     - Kit median at ss and ff: 10.9% and 12.8% with the combined models, 5.6% and 6.7% with the discrete-corner models that the kit's ss and ff tables follow.
     - high
     - No fix inside signoff's models. A corner that misses is left out of the written library and listed with its measured median. The corner study builds the library on both model sets and takes each median with ``signoff run --only reference`` on signoff/sky130_ring_study.toml.
     - the corner study (doc/method.rst, Corners): with the combined models tt 6.31%, ss 8.26% and ff 13.33%, on the discrete ones 4.36%, 5.63% and 6.02% (``.ci/run`` at commit bfb38fa and ``make study`` at commit 91cbdcb); ff stands on signoff/pending with its median
   * - 3
     - Edge shape moves delay at equal 20-80% slew: clkinvkapwr_1 at tt goes from 9.9% to 10.7% median against the kit with a same-family edge.
     - high
     - The driver is chosen for its likeness to a ring stage, and the shift against a straight ramp of the same slew is reported for every arc.
     - build/reports/CELL.CORNER.md, section "Shift against a straight ramp"; signoff reference at tt (5.01% for both cells, 10.3% for clkinvkapwr_1 alone, from ``.ci/run`` at commit 53d1f41)
   * - 4
     - Miller capacitance from the held output's charge counts the channel current: 2.2 fF for 0.83 fF of coupling at 50 ps, growing with swing time.
     - high
     - The output charge is taken net of the current table along the same waveform, and one Miller term is checked against the extracted A-to-Y coupling with each device's gate-drain overlap and drain share of channel charge from an operating point (clkinvkapwr_1 at tt, Y at 0 V: -0.933 fF from the table, -0.895 fF by hand).
     - tests/test_csm.py: test_miller_term_against_overlap_and_coupling, test_constant_capacitors_give_their_charge_tables
   * - 5
     - The two capacitance methods differ by 19 to 24% on clkinvkapwr_1 pin A (rising, 5 fF load) when one straight line is fitted over 10 to 500 ps.
     - high
     - C is taken from each resistor separately, and each resistor is calibrated at the load where it is compared to the pin slew of a stage row at that load, so that both methods are compared at the same pin slew and output load. Compared so, they agree within 5.5% on the 0-50% swing and part by up to 33% on the 20-80% and 50-80% swings of the fall edge (doc/method.rst, Capacitance). The Liberty takes the charge-integration values of the band of slews and loads that the rings use.
     - the spread table of build/reports/CELL.CORNER.md; tests/test_methods.py: test_series_resistor_reads_capacitor, test_charge_integration_reads_capacitor, test_swapped_logarithm_misses
   * - 6
     - Interpolation on a 7x7 grid misses 5% or 2 ps at 105 interval midpoints, most in the last slew interval. signoff checks one interval a table.
     - medium
     - Every interval midpoint is simulated while the table is built, and an interval whose bilinear value misses by more than half the bound is split, for up to three rounds. The worst test point of each table is reported.
     - tests/test_tables.py: test_curved_intervals_split, test_centre_misses_split_both, test_interpolation_miss_leaves_cell_out; the interpolation table of build/reports/CELL.CORNER.md
   * - 7
     - A run that never ends: a secant step that renders -5 fF makes ngspice crawl with no message.
     - high
     - Every analysis is bounded by ``stop after N`` and fails when it stops there, zero or negative R and C values are refused before ngspice runs, and calibration is bracketed with a fixed number of steps.
     - tests/test_runner.py: test_point_limit_fails, test_bad_element_refused, test_bad_alter_refused
   * - 8
     - A table2d over 0 to 2 V returns its edge value at 2.5 V and -1 V without a message, and the output overshoots the rails by up to 0.48 V.
     - medium
     - Tables run 0.75 V past the rails at tt and 0.7 V at ss (csm.margin in library.toml), past the 0.71 V that the unseen cases reach. Every model playback runs table2d with ``verbose=1``, whose message fails the run, and measures the extremes of pin and output, and a playback of the netlist that goes past the table fails with a request to widen it.
     - tests/test_csm.py: test_playback_out_of_its_table_fails; tests/test_checks.py: test_playback_leaving_its_table_is_named
   * - 9
     - Stale cache: a refit writes new data files under the same names, and the combined model library is only .include lines.
     - medium
     - The cache key holds the content of every file a deck reads through nested .include and .lib, data files named by ``file=``, and the environment part of row 33.
     - tests/test_runner.py: test_nested_include_change_misses, test_data_file_change_misses
   * - 10
     - OpenSTA on a closed ring breaks the loop inside the first stage and drops its delay.
     - medium
     - Each ring has an opened copy: the opened net becomes an input port at the first stage and an output port at the far end of the net's RC, loaded by the first stage's pin capacitance, with SPEF and SDF from the same net data. OpenSTA reports port to port for both edges after closing the input slew on the output's.
     - ``upwave check sta`` and ``upwave check rings`` in ``.ci/run``; tests/test_rings.py (a copy with one stage dropped misses)
   * - 11
     - receiver_capacitance2 had no measurement.
     - medium
     - Every timing point integrates the pin's charge over the 0-50% and 50-80% swings, and each timing group carries receiver_capacitance1 and receiver_capacitance2 tables for both edges on the arc's own grid, refined where they miss. ``upwave check capacitance`` holds them to 5% or 0.1 fF on and between their points.
     - tests/test_receiver.py; ``upwave check capacitance`` in ``.ci/run``
   * - 12
     - Sequential calibration would take about 95 minutes on two cores, and a ``make test`` that needs a built library would characterise twice.
     - medium
     - All targets of a pin are calibrated together, ``make test`` needs no library, and CI builds once. ``make bench`` builds every cell at every corner from an empty cache and prints wall and CPU time, runs, model loads and points a second, for the build and each step.
     - the bench figures in the README, on 8 cores and on 2
   * - 13
     - The current-source model counts the Miller charge twice: the effective input capacitance is measured with the output free to move, so it already holds Miller charge, and the separate Miller part adds it again (about 30% too much on clkinvkapwr_1 pin A). Neither the capacitance check nor an inverter's own playback shows it.
     - high
     - The charge of each node is one table over pin and output voltage, so the Miller charge is held once, and the output's is taken net of the table current. The charge drawn by the played-back model is held to the netlist's in every unseen case. A chain of lpflow_clkinvkapwr_1, lpflow_clkbufkapwr_4 and lpflow_clkinvkapwr_8, every cell as its model, is played back against the same chain of netlists, and its delay and last slew are held to 5% or 2 ps (within 0.8% at tt and ss).
     - ``upwave check capacitance``; the chains of ``upwave check csm`` (tests/cases/csm/chain.toml)
   * - 14
     - The ring check averages both trips, so a path that is 24% slow and one that is 17% fast give a correct mean.
     - medium
     - The trip that starts with a rise at the opened net is held to that net's high time in the ngspice ring, and the other to its low time, each to 10%. The half-period is not judged on its own.
     - ``upwave check rings``; tests/test_rings.py (10.5% fails and 9.5% passes, the worst trip picked in both orders)
   * - 15
     - Model load. Every deck named its corner with ``.lib "…/combined/sky130.lib.spice" tt``, and ngspice parses all 19 sections of that file to use one: a one-resistor ``op`` deck took 6.8 to 10.3 s, and loads were about 45% of the build's ngspice CPU.
     - high
     - Each deck includes a file generated at build time from the kit's own section (build/models/KIT.SECTION.spice), which holds that section's lines with every file by its full path. The cache key follows it to every model file. kits/sky130hd.toml still names the library and section, as signoff does.
     - tests/test_models.py: test_model_forms_give_identical_values (one timing deck each way, every measurement identical), test_missing_section_refused, test_section_include_keys_every_file; ``make bench`` prints the model-load share (README)
   * - 16
     - Magic wrote the same capacitors in a different order on each extraction, so every rebuild re-extracted into new bytes, the cache missed, and starting voltages near 1e-14 V moved in their last digits.
     - medium
     - The extracted netlist is written in a canonical order: devices, then capacitors, each sorted by model, nodes and value and numbered afresh, with the ports in the kit's order.
     - tests/test_models.py: test_extraction_repeats_bytes; a second ``make library`` with nothing changed runs no ngspice (the count it prints)
   * - 17
     - Driver-waveform foot. A fast stage edge couples a 45 mV bump and then a dip to about -0.18 V onto the pin before it rises. Taking the first crossing of each level made clkinvkapwr_1's 13.19 ps rise row reach 1% at 21.6 ps, 3% at 64.7 ps and 5% at 65.3 ps, in 9 of 52 written rows. signoff's 50% delay check cannot see it.
     - medium
     - Each level below 50% is taken at its last crossing before the 50% crossing, and each level above at its first crossing after it. A waveform that reaches 50% more than twice its own 20-80% slew after its extrapolated 0%, or whose 0-100% span exceeds 25 times that slew, is refused (doc/method.rst, Input edges, gives the spans measured on every row).
     - tests/test_edges.py: test_bumped_waveform_on_final_rise (a recorded bumped edge, tests/cases/bumped_edge.txt), test_waveform_span_bound
   * - 18
     - The two capacitance methods were compared at matched slew only at the calibration load. At 0.5 fF the pin slews differed by up to 38% (119.86 ps by the resistor against 86.71 ps by the stage), while the text said matched and within 2%.
     - medium
     - Each resistor is calibrated at the load where it is compared, to the stage row's own pin slew at that load, and each row of the spread table shows both pin slews.
     - the spread table of build/reports/CELL.CORNER.md and the figures in doc/method.rst
   * - 19
     - Figures that signoff does not re-simulate had no guard. max_capacitance from the faster edge, max_capacitance in fF in a pF library, rise and fall capacitance exchanged, and the drive fit's edge labels exchanged each passed all 146 tests.
     - high
     - One test per kind of figure through characterisation, the Liberty writer and liberty-parser, against a hand calculation or a second simulation, on switch-model cells with unequal pull-up and pull-down in both orders.
     - tests/test_figures.py (the test that each change fails is named in the table below)
   * - 20
     - A ring that uses a cell missing from the Liberty. OpenSTA builds a black box, warns, finds no path and exits 0, so a check that reads its exit status passes a ring that was never timed.
     - medium
     - ``upwave check sta`` fails on any line that OpenSTA starts with Warning or Error, on a black box, on an unfinished run, on a trip with no path or more than one, and on an SDF whose instances differ from the netlist.
     - tests/test_rings.py (a ring of lpflow_clkinvkapwr_16, which the Liberty lacks; an SDF with a missing instance)
   * - 21
     - Magic writes a coupling below its last printed digit as ``C5 A X 0`` (three such lines in lpflow_inputiso1p_1). The deck check refuses a zero capacitor, so the cell's truth-table deck never ran.
     - medium
     - Extraction leaves out a capacitor written as 0 and counts those left out in a comment of the netlist. A zero or negative value anywhere else is still refused before a deck runs.
     - tests/test_models.py: test_capacitor_written_as_zero_left_out, test_negative_capacitor_kept_for_the_deck_check
   * - 22
     - Leakage at ngspice's default gmin. Each junction's 1e-12 S passes 1.8 pA at 1.8 V, while the cells leak 0.03 to 5 pW in all. With gmin 1e-18 and abstol 1e-18 the operating point of four copies of lpflow_isobufsrc_2 did not converge and fell back to a transient start with 49 nA from VGND.
     - high
     - The leakage deck runs at gmin 1e-16 S, abstol 1e-17 A and reltol 1e-4, which converges directly. A fallback to gmin or source stepping fails the run.
     - tests/test_power.py: test_leakage_against_operating_point (a separate operating point at gmin 1e-15, within 2%); signoff arcs leakage
   * - 23
     - The nwell carries most of the leakage and part of the energy. On lpflow_isobufsrc_2 with A high VPB gives 4.05 pW and VPWR 0.82 pW, and the SLEEP arc moves 4 to 5 fJ through VPB on each edge. Written for VPWR alone, the Liberty would give a sixth of the leakage that the supplies draw.
     - high
     - Leakage and internal_power groups are written for every power and nwell port that reaches a device, each with its related_pg_pin.
     - tests/test_power.py: test_internal_energy_against_separate_transient (VPWR and VPB each within 2% of the supply's energy); signoff arcs leakage and energy sum every port
   * - 24
     - A two-stage cell's output comes up to 200 ps after a fast input edge, and its first stage kicks the input pin. With the analysis ended three output slews after the edge, a resistor-driven pin of lpflow_inputiso1p_1 at 0.5 fF was still 37 mV from its rail at the end, so its 99% crossing failed.
     - medium
     - Every analysis runs three output slews, the probe's delay and 100 ps past the input edge.
     - tests/test_tables.py: test_settling_time_counts_delay_and_slew; the tt build of all six cells
   * - 25
     - A slow resistor edge into lpflow_clkbufkapwr_4 jumps in slew where the first stage kicks the pin back: 493 ps at 146 kOhm and 659 ps at 155 kOhm at 0.5 fF, falling. A stage row whose pin slew lies in the gap can never be matched, and the calibration failed the build.
     - medium
     - The capacitance comparison calibrates its resistors without the strict bound. A row that no resistor reaches within 5% has no series-resistor value and is listed in the report with the slew reached. Timing rows keep the strict bound.
     - tests/test_edges.py: test_unmatched_target_listed; the unmatched rows of build/reports
   * - 26
     - The six cells at three corners took 1194 s on two cores for tt and ss alone, and the ff build stopped. A stage-driven pass cost eight times a resistor-driven one, because the driver's two clkinvkapwr_16 stages are 80 devices against 3 to 20 in the cell.
     - high
     - Extracted netlists write identical parallel devices as one line with m, which ngspice runs bit for bit the same. The driver runs with its fingers summed into one line a polarity, each with the fingers' mean area and perimeter, which is the same stage within 0.01% at tight solver tolerances. The step limit is a fiftieth of each analysis, ngspice's own default, which left every figure as close to a tight reference run as before in 10% fewer points.
     - tests/test_models.py: test_merged_driver_gives_identical_values, test_summed_driver_gives_the_same_edges, test_parallel_fingers_merged, test_driver_fingers_summed; ``make bench`` (README)
   * - 27
     - The section include still loaded in 0.26 s, half of it the 2 MB file of every FET model, against 0.1 s of simulation in many calibration decks.
     - medium
     - A deck includes the corner's section flattened and cut to the subcircuits and models that its devices reach, with every parameter and option line in its place (0.05 s a load).
     - tests/test_models.py: test_model_forms_give_identical_values (the ``.lib``, section and cut forms give identical values at tt on the combined models and at ss on the discrete ones), test_device_models_keep_what_the_devices_reach
   * - 28
     - The stage sweep ended at 5 pF, which gives 1460 ps into lpflow_clkinvkapwr_1 at ff, so the 1500 ps row was outside the bracket and the ff build stopped.
     - high
     - The stage sweep runs to 10 pF.
     - the ff build of all six cells; tests/test_edges.py: test_target_outside_bracket
   * - 29
     - A resistor row's edge slows at light loads, where the output's Miller charge pulls against it: a resistor that gives 28.2 ps into lpflow_clkinvkapwr_8 at ss at its calibration load gives 32.1 ps at 0.5 fF. The table entry then belongs to another slew than its index, and signoff's bend check at that row replayed 39.85 ps against 42.44 ps in the table.
     - high
     - Each resistor row finds its resistor again at each load (a proportional step and a secant step), and a point whose pin misses the row's index by more than 1% fails the build.
     - tests/test_edges.py: test_resistor_found_for_each_load, test_resistor_index_tolerance; signoff arcs at ss
   * - 30
     - On the discrete models at ss, lpflow_inputiso0n_1 pin SLEEP_B draws 0.42 uA at rest, so a pin driven through 83 kOhm sits 3% below its rail and the 99% crossing of a waveform measure never comes. The smallest resistors of a sweep also give the source's own 1 ps step, flat within solver noise, which the rising-slew check refused.
     - medium
     - The resistors of the capacitance comparison record no pin waveform. A resistor sweep's bracket starts at the last resistor of its flat start (within 10% of the first slew), and any later fall is still refused.
     - tests/test_edges.py: test_resistor_sweep_flat_at_small_resistors, test_resistor_flat_start_limit, test_resistor_sweep_falling_above_target_refused; the discrete-model build of the corner study
   * - 31
     - A rebuild with nothing changed took 43 s on two cores: Magic and Icarus ran again, and every deck was rendered and keyed again.
     - medium
     - Extracted netlists, the kit model's printed truth table and whole characterisation records are cached under a digest of everything they are made from (layouts, Magic's setup and version, the package's sources, both netlists, every model file, the kit's Liberty and Verilog, the tools' versions). A deck that hits the cache is not checked again, because its entry exists only for that text after it passed.
     - tests/test_cache.py: test_record_key_follows_every_input, test_template_change_reruns_only_its_decks; the rebuild time that ``.ci/run`` prints
   * - 32
     - A build killed midway could leave a half-written record, Liberty or extracted netlist, which the next build would read.
     - medium
     - Every file is written to a partial file and renamed into place, cache entries as before.
     - tests/test_cache.py: test_killed_build_leaves_no_corrupt_entry (kills a build, reads every entry, resumes, and compares the record with a clean build)
   * - 33
     - The record key left out the files that ngspice reads at start-up. A ~/.spiceinit with ``option gmin=1e-6`` moves a reverse-biased diode's current from 1.01e-12 to 1e-6 A and changes every deck key, but the record key stayed the same, so ``make library`` wrote the old records. The versions of SciPy and liberty-parser and the Icarus flags were in no key, and the parser's version was bumped by hand.
     - medium
     - ``upwave.environment.part`` is the one environment part of the deck, record, extraction and truth-table keys: ngspice's spinit and the code models it loads, HOME's .spiceinit and spice.rc, the versions of ngspice, Magic, iverilog, vvp, NumPy, SciPy, liberty-parser and Jinja2, the digest of upwave/readers.py, which holds the code that reads the output of ngspice, Magic and Icarus, and the Icarus flags. A spinit or code model that cannot be found, or a tool that is not on PATH, fails the build.
     - tests/test_environment.py: test_start_up_file_changes_record_key, test_start_up_file_changes_deck_key, test_icarus_flags_change_truth_key, test_parser_change_changes_every_key, test_spinit_and_code_models_are_digested, test_missing_spinit_fails, test_tool_not_on_path_fails
   * - 34
     - The asserted isolation level was passed to the isolated capacitance measurement with no guard. Inverting it at the call passed all 59 tests of the power, side-state, method and figure files, and the report's asserted column then held isolation-off data.
     - medium
     - A switch-model isolation cell, X = A & !SLEEP (tests/cases/switch_cells/switch__isolation_switched_load.spice), whose pin A reaches a second capacitor only while isolation is off, is characterised whole with ngspice. Both states are held to their hand values, read from the netlist: 5 fF off and 2 fF asserted, against 5.05 and 2.00 fF in a run of tests/test_isolation.py. The inversion is planted as tests/faults/inverted_isolation_level.patch, a ``[[fault]]`` of signoff/sky130_ring.toml.
     - tests/test_isolation.py: test_data_pin_capacitance_in_each_state, test_liberty_carries_the_larger_state, test_isolation_state_from_the_truth_table (three of its seven tests fail under the planted patch); signoff's fault check
   * - 35
     - Two builds on one build folder shared its worker folders: one deleted the other's deck, and calibration decks reuse measurement names, so a result could be cached under the other deck's key.
     - medium
     - Every step but ``pending`` holds an flock on build/lock for the life of the process and writes its process id and command into it. A second build stops with one line naming that process. The kernel drops the lock when its holder dies, so a lock left by a killed build does not block the resume. Every written file is synced before its rename, and its folder after it.
     - tests/test_lock.py: test_second_build_names_the_holder, test_killed_build_does_not_block, test_garbled_lock_file_without_holder, test_write_syncs_file_before_rename_and_folder_after
   * - 36
     - ``upwave library CELL --corner C`` rewrote the corner's written library with that one cell.
     - low
     - The Liberty step writes build/lib and build/study only when every cell of library.toml has a record at that corner, and then writes them all. Otherwise it writes the chosen cells under build/partial/MODELS/CORNER and says so in one line naming the cells without a record.
     - tests/test_partial.py: test_missing_record_leaves_written_library, test_every_record_writes_whole_library, test_cell_not_in_library_description_is_partial
   * - 37
     - ``make bench`` counted a log with no ``Netlist loading time`` line as 0 s of model loading, and the corner study did not say which cells its libraries had left out.
     - low
     - A run of a deck that loads models fails when its log has no load-time line. Each study library has a list of the cells left out of it with their reasons beside it (NAME__CORNER.left_out.json), which ``upwave corners`` prints under the table. A missing or garbled list fails.
     - tests/test_environment.py: test_model_deck_without_load_time_fails; tests/test_corners.py: test_cell_left_out_named_with_its_reason, test_missing_or_garbled_list_of_cells_left_out_fails
   * - 38
     - Input waveform shape beyond what the table's index carries. In a draw of 108 off-grid points at tt (seed 20261220), each driven by a kit cell that characterisation never uses, three points on lpflow_clkinvkapwr_8 A to Y at 44 fF or less behind a weak driver miss 5% or 2 ps (worst nand2_1, 264.0 ps, 1.16 fF, fall: -7.81% delay, -18.38% slew), and the same three miss at ss.
     - high
     - The current-source model, played back on such drivers. Behind clkinv_2 the stated pin slews are reached only with the pin falling (the nearest with the pin rising is 79.7 and 86.0 ps), so both are cases. The model is within 1.1% at all five points at tt and ss, and the Liberty tables still miss at three (build/reports/csm.md), which stand as case rows.
     - the row-38 cases of tests/cases/csm/unseen.toml in ``upwave check csm``; ``upwave:case:unseen-*`` rows on signoff/pending
   * - 39
     - Stage errors cancel within a ring trip: where lpflow_clkinvkapwr_1 drives lpflow_clkinvkapwr_8, OpenSTA puts the _8 stage 8 to 14% fast and the _1 stage 10 to 12% slow, while the trip stays within 7%.
     - medium
     - build/reports/rings.md gives each stage's cell delay and output slew against the ngspice ring beside the trips. 28 of 272 stage figures lie past 10% (worst -25.94% output slew on inv1_drives_inv8 at ss), while every trip is within 4.55%. A ring and corner with a stage past 10% must stand on signoff/pending as a case row, and a row under which nothing misses must go, or the check fails.
     - ``upwave check rings``; the ``upwave:case:ring-stages:*`` rows of signoff/pending
   * - 40
     - Constant capacitances in the current-source model were worse than the NLDM table behind the weak drivers of row 38, up to +24.3% delay and +69.7% slew, because the Miller term is not reciprocal (-7.09 fF at Y for a swing of A, -3.88 fF at A for a swing of Y).
     - high
     - Each pin's charge is a table over input and output voltage, from transient rows with the output held and the input ramped, the output charge net of the current table. The constant form is kept as a report column (worst +27.4% delay and +67.6% slew on clkinvkapwr_8 at tt).
     - ``upwave check csm``, with the constant column in build/reports/csm.md
   * - 41
     - The internal node of a two-stage cell is counted by both stages: on lpflow_clkbufkapwr_4 at tt the chained node carries about 28.7 fC where the cell has 14.3 fC, and the extra 7.9 fF moves A to X fall from 149.5 to 219.3 ps.
     - high
     - Each stage is swept on a copy that holds only its own transistors, and each extracted capacitor on the internal net is given to exactly one stage. The build checks each internal node on a copy of the whole cell with the node forced: its charge net of the driving stage's current equals the two stage tables' within 0.18 fC (14.193 fC against 14.170 fC on this cell at tt).
     - tests/test_stages.py: test_every_capacitor_is_given_to_one_place, test_internal_node_charge_is_counted_once, test_one_stage_where_the_netlist_has_two_fails_clearly; the ``stages_joined_through_supplies`` fault; the node check of ``upwave check csm``
   * - 42
     - The SLEEP arc's side input in lpflow_isobufsrc_2 is itself an internal node, which dips to -0.16 V and rises to +0.06 V as X swings. Held fixed, it moves X's fall slew by -2.34 ps (-6.7%) at ss.
     - high
     - The node stays live in playback as a third table axis (table3d, -0.4 to 0.4 V in nine levels) with its own charge, driven by the model of the stage before it, and the playback probes it. The arc still misses, for the stack node of row 63, and is left out and listed with its measured error.
     - tests/test_stages.py: test_sleep_arc_keeps_the_internal_node_live, test_side_input_at_the_wrong_level_fails, the level tests; the ``csm_side_inverted`` fault; the SLEEP arc in ``upwave check csm``; ``upwave:csm-left-out:*:lpflow_isobufsrc_2.SLEEP/*``
   * - 43
     - The current table counts current pushed out of the cell, the charges count charge drawn in. With Y held at 0.9 V on lpflow_clkinvkapwr_8 the right drawn charge is -17.56 fC, and the other reading gives +3.18 fC.
     - medium
     - Q_out = -integral of (pushed current - table current) dt, stated once with its sign convention in upwave/csm.py and doc/method.rst.
     - tests/test_csm.py: test_held_output_playback_reproduces_its_row
   * - 44
     - ngspice 45's table2d at its default order 3 exits with a segmentation fault on 2x2 and 3x3 tables.
     - low
     - Tables of at least four points an axis, table3d's levels too, and order 2. The runner already fails on the crash.
     - tests/test_csm.py: test_tables_of_fewer_than_four_points_are_refused, test_table_file_axes; tests/test_stages.py: test_table3d_of_three_levels_is_refused, test_table3d_playback_matches_the_lookup
   * - 45
     - ngspice's ``meas integ`` that starts between two samples takes the values of the interval after them: a resistor row's 0-50% charge, integrated from 5 ps before a 1 ps step, read 5 to 15% high on clkinvkapwr_1 at tt.
     - medium
     - The 0-50% swing integrates from the start of the analysis, with the pin at rest. The 0-50% figures of resistor rows moved by up to 8.4% and stage rows by up to 1.4%, and the written pin capacitances did not move.
     - tests/test_receiver.py
   * - 46
     - The same ``integ`` over the ammeter's samples read a sub-picosecond edge's 0-50% charge 70% high in playback (3.99 fF against 2.35 fF at a 0.01 ps step limit).
     - medium
     - Playback reads the pin's charge from an integrating node (1 V a femtocoulomb) that ngspice steps with its own error control. The default and the 0.01 ps runs then agree within 0.01 fF.
     - the capacitance columns of build/reports/capacitance.md
   * - 47
     - At ss the output charge's closing column misses its rows by 0.43 fC (clkinvkapwr_1) and 1.33 fC (clkinvkapwr_8) once the table reaches 0.75 V past a rail, where the drain junctions conduct; a smaller step, a tighter reltol and other interpolations do not move it.
     - medium
     - The table runs 0.65 V past the rails at ss, because lpflow_inputiso1p_1's output stage misses by 0.14 fC at 0.7 V; that holds the closure and the unseen cases, and a run that goes further fails.
     - ``upwave csm``; the closure columns of build/reports/csm.md
   * - 48
     - Refinement split intervals on delay and slew only, so four points of inputiso1p_1 SLEEP receiver_capacitance2 at ss missed by up to -5.15%.
     - medium
     - The receiver tables take part in refinement, split where they miss their whole bound.
     - tests/test_tables.py: test_receiver_charge_splits_only_past_its_whole_bound
   * - 49
     - The clkinvkapwr_1 model at tt draws 0.111 fF (+5.41%) more 0-50% charge than the netlist behind a 1.18 ps resistor edge into 0.25 fF, below the first 5 ps index. A twice finer grid moves it by 0.1%. A tenth of the playback's step limit, reltol ten times tighter, ngspice's ``integ`` against a second integrating node, and a 10 fs step move it by at most 0.02 points, in the model and in the netlist alike. Driven along the same pin and output waveforms, the netlist draws 2.052 fF at the case's speed and 2.180 fF at a hundredth of it, against the model's 2.183 fF at every speed, so the miss is the netlist's own lag behind a sub-picosecond edge (row 64), 0.105 fF of it in the pfets' gate charge.
     - medium
     - Left out of build/csm and listed on signoff/pending with its error; the same model passes at ss (0.91 of the bound) and in timing. The stage models miss the same way (row 64).
     - ``upwave check capacitance``; ``upwave:csm-left-out:capacitance:lpflow_clkinvkapwr_1.A/tt_025C_1v80`` on signoff/pending; the case run alone and in its deck at commit ffbb3c5 in a copy, at the playback's settings, a tenth of its step limit, reltol 1e-4 and a 10 fs step, with both charge routes, and driven along its own waveforms at 1, 10 and 100 times slower (scratch decks, not committed)
   * - 50
     - Behind the unseen cases' drivers the Liberty tables miss 5% or 2 ps in 8 to 15 of 36 to 38 delay and slew figures of each cell and corner, most between grid points (worst -21.9% output slew behind a 265 ps resistor edge at ss), where the review's draw found 3 of 108. The 20-80% slew at the pin does not fix the edge's shape, which the library's driver waveform fixes for the tables.
     - high
     - The current-source model, within 1.5% at every one of these cases. The Liberty figures are reported beside it and stand as a case row.
     - the Liberty column of build/reports/csm.md; ``upwave:case:liberty-behind-kit-drivers`` on signoff/pending
   * - 51
     - OpenSTA's JSON path report prints arrivals to four significant digits, 0.1 ps on a 400 ps trip, and ignores ``-digits``. A check of the trip against the SDF's own sum could not see an SDF delay that OpenSTA did not take below that step.
     - medium
     - The trip is read from the path end and each pin's arrival and slew from its properties, to 1 fs. ``upwave check sta`` holds each trip with the SDF to the sum of the SDF delays around the loop within 0.01 ps.
     - the ``sdf_edges_swapped`` fault (IOPATH rise and fall exchanged), caught by ``upwave check sta``; tests/test_rings.py
   * - 52
     - The kit's minimum, nominal and maximum technology LEF files give the same area and edge capacitance on every layer and differ only in sheet resistance (met1 0.105, 0.125 and 0.145 ohm a square), so the ss corner's wires differ from tt's only in resistance.
     - low
     - None in the wire model: the files are used as the kit gives them, nominal at tt, maximum at ss, minimum at ff, and doc/method.rst says so.
     - tests/test_wires.py (the three files read, resistance in order, capacitance equal)
   * - 53
     - A ring's stage slews from the Liberty lie below the ngspice ring's (median -5.7%, from -25.9% to +1.6% over the 136 stage slews) even where the trips agree, because the measured slew at a stage's output carries the Miller kick of its receiver, which the characterisation load, a capacitor, does not have.
     - medium
     - None in NLDM tables, which hold one capacitance a pin. The stages past 10% stand on signoff/pending (row 39).
     - the stage table of build/reports/rings.md
   * - 54
     - The receiver half of the capacitance gate held each table to its own samples. Of its 22352 points, the 6236 on the grid are the table values (largest relative difference 4.2e-7), and the 16116 between grid points are refinement's own test points, whose worst share of the bound matched refinement's report on every one of the 36 pins and edges. A table that is wrong where no point was simulated could not fail the gate.
     - medium
     - ``upwave check capacitance`` simulates fresh points in every receiver table of every written corner: one inside the table at a third and two thirds of a middle interval, one at two thirds and one third of the last interval of both axes, and, for each table, one at the other quarter of the interval that holds refinement's worst test point. Refinement only simulates middles, so none of them was run before. Each is held to 5% or 0.1 fF. The grid points are reported apart as a check of the writer, and refinement's test points stay held.
     - tests/test_fresh.py: test_table_altered_between_grid_points_fails_its_fresh_points, test_written_tables_hold_their_fresh_points, the placing and bound tests; the fresh-point table of build/reports/capacitance.md
   * - 55
     - The pending check did not know the capacitance gate by its name: a row ``upwave:capacitance:...`` was accepted, and ``upwave:csm-left-out:...`` parked a missed capacitance gate and excused every other gate of that model. Nothing checked that a model left out still missed.
     - low
     - The check names the own gates as the command line does (csm, capacitance, sta, rings). ``csm.left_out`` is a table a gate, a pending row names its gate (``upwave:csm-left-out:GATE:CELL.PIN/CORNER``), an entry excuses its own gate alone, and a left-out model that passes that gate fails it.
     - tests/test_pending.py: test_accuracy_row_refused, test_left_out_row_without_its_gate_refused, test_csm_entry_does_not_excuse_the_capacitance_gate, test_left_out_model_that_passes_fails, test_left_out_model_without_its_row_fails
   * - 56
     - OpenSTA 3.1.0 reads receiver_capacitance tables into its receiver model and uses them in no delay calculator. With all 36 receiver groups removed, every calculator gives the same stage and trip figures to the femtosecond on ring inv1_drives_inv8 at tt, and output_current tables for lpflow_clkinvkapwr_1 and _8 with ccs_ceff leave 12 of the ring's 20 stage figures past 10%. Row 39's fix, receiver tables in STA, cannot be built with this OpenSTA.
     - medium
     - Stage accuracy is to be shown where the model is played back: every ring with each cell as its model, against the transistor ring. The OpenSTA stage misses stay listed. Not built yet, so the row stands on signoff/pending as ``upwave:review:56``.
     - the ring playback gate, not built yet
   * - 57
     - A draw of 108 off-grid points at each of tt and ss (seed 20261221, drivers inv_1, inv_4, buf_2, clkinv_2, nand2_1, nor2_1, clkbuf_1, inv_2 and buf_1) left 4 points at tt and 5 at ss beyond 5% or 2 ps on the Liberty, all behind clkinv_2 or nand2_1 and all but one on lpflow_clkinvkapwr_8 A to Y (worst -10.54% output slew behind nand2_1 at 187.7 ps into 0.97 fF at tt). Pin slews are measured at the cell's pin.
     - high
     - The nine points stand as ``upwave:case:draw57-*`` rows with the review's figures until the Liberty passes them. They are played back as cases of tests/cases/csm/unseen.toml with both pin edges, found by tests/cases/csm/find_row57.py, because read as pin edges seven of the nine slews lie below what any driver ramp gives and the two reached do not give the review's errors, while with the pin edge opposite the Liberty's errors agree with the review's within 1 point. The current-source model uses at most 0.25 of its bound on all 18 cases at both corners.
     - the ``row57`` cases in ``upwave check csm``; tests/test_playback.py: test_case_file_holds_the_draw_of_row_57; ``upwave:case:draw57-*`` on signoff/pending
   * - 58
     - In the closed model ring a stage is loaded by the next cell's model. lpflow_clkinvkapwr_1 into lpflow_clkinvkapwr_8 through 2 fF: 1.0 fF more at the _8 pin (5% of its pin capacitance) moves the driving stage's slew by +4.3% and delay by +3.8%, and 1.4 fF (5% of its receiver_capacitance2) by +6.0% and +5.3%. A receiver within its own bound fails an exact driver.
     - high
     - Trips are to be held in the closed model ring, and each stage to 5% or 2 ps in an open replay, its model driven by the transistor ring's waveform at its pin and loaded by the transistor next stage and net. Not built yet (``upwave:review:58``).
     - the ring playback gate's open replay, not built yet
   * - 59
     - At the package's final 1 pF the falling edge's 80% level (0.36 V) sits beside the first trough (0.3186 V): an N device 1.8% weaker moves t80 by +30.0 ps against a bound of 29.0 ps. The rising edge starts from the last edge's ringing, and its noise ran from 65 to 169 mV as the edge spacing moved from 4.91 to 5.30 ns.
     - high
     - Each edge is to run from its own settled state. A crossing is held only where both waveforms pass the level on the same swing by at least 5% of the swing, elsewhere the swing's extreme voltage to 1% of VDD. Not built yet (``upwave:review:59``).
     - the package gate and its test with a drawn waveform whose level is grazed, not built yet
   * - 60
     - The budget left out the second release's own additions, and the slowest two-core run at 046028a (31 minutes) already exceeded the planned half hour. Recomputed: 28 to 43 minutes after the second release, 65 to 89 minutes with SG13G2's cells alone.
     - high
     - The build is to become faster before the second release lands, and each release is totalled from ``make bench`` and a two-core ``.ci/run`` on the slowest machine it meets. Not built yet (``upwave:review:60``).
     - the speed issue's two-core runs, not built yet
   * - 61
     - Exp 1's output capacitance from the drive fit, intercept over slope, is 352 and 143 fF (20-80%) and 879 and 617 fF (0-50%) on the handout's driver, 6.5 to 26 times the output dQ/dV of 48 to 66 fF from the same driver's charge tables, because the intercept holds the input edge's delay and the pin-to-output delay.
     - medium
     - Output capacitance is to come from the output charge over each swing, and the intercept is to be reported as the intrinsic delay, with the load it stands for beside it under that name. Not built yet (``upwave:review:61``).
     - the Exp 1 test of output capacitance against a separate charge run, not built yet
   * - 62
     - sg13g2_nor2b_1 is Y = !(A + !B_N) = !A & B_N. With B_N as the enable the data path inverts, so a gated ring ported from gated_isobufsrc_2 has four inversions and latches.
     - medium
     - A is to be the enable and B_N the data input, named per cell in the library description. Not built yet (``upwave:review:62``).
     - the SG13G2 gated ring, which must oscillate, not built yet
   * - 63
     - A stage with a node inside its series stack draws that node's charge through whichever devices conduct, so its charge tables depend on the path and their closing column misses by 0.2 to 3.1 fC (0.1 to 0.19 fC bounds). The node also has a delay of its own: lpflow_isobufsrc_2's a_27_297#, between the four 1 um pull-up devices, floats at 0.48 V while SLEEP is high and must charge from VPWR when SLEEP falls, so SLEEP to X is -12.57% in delay at tt and -14.22% at ss behind nand2_1 into 2 fF, and A to X's output slew +6.04% at tt (2 fF) and -7.73% at ss (0.35 fF).
     - high
     - None built: the node would need to be a model node with its own tables. A stack stage's closure is reported rather than held and its arc is judged by playback. lpflow_isobufsrc_2's two arcs are left out at both corners and listed with their errors; the isolation cells' stage-1 stacks, about a third of the size, pass.
     - the closure column of build/reports/csm.md; ``upwave check csm``; ``upwave:csm-left-out:*:lpflow_isobufsrc_2.*`` on signoff/pending
   * - 64
     - Behind a resistor edge of 0.6 to 0.8 ps into 0.35 fF the stage models draw 0.10 to 0.48 fF more pin charge over the 0-50% swing than the netlist (1.01 to 2.76 of the bound), because the netlist's pin charge lags so fast an edge: on lpflow_clkbufkapwr_4's stage-1 copy with the internal node held at 1.8 V, the first 20% of a rise draws 0.577 fC at a 1 ps ramp and 0.757 fC at 330 ps, while the tables are swept at 100 ps a volt. A first-order lag on the model's pin charge (45 ohm into its 1 fF node) brought the 0-50% swing within the bound on that case but left the 50-80% swing 0.15 fF low, so it was not kept.
     - medium
     - None: the edges lie far below the grid's first 5 ps and the ring band. The arcs that miss are left out of build/csm and listed with their errors; their delay and slew pass in the same cases.
     - ``upwave check capacitance``; ``upwave:csm-left-out:*`` on signoff/pending
   * - 65
     - The operating point of a chain of table models left a table in its first Newton steps at ss (lpflow_clkinvkapwr_1's output at 2.259 V, past the 2.25 V end), and the run failed on the table's message.
     - low
     - Every chain node starts from its rest level by ``.nodeset``; the netlist chain gets the same.
     - the chains at ss in ``upwave check csm``


Each change of row 19 was applied to a copy of the tree at this state and tests/test_figures.py run on it. Every other test of that file passed.

.. list-table:: changes of row 19 and the tests that fail under each
   :header-rows: 1

   * - change
     - failing tests, on both switch cells
   * - max_capacitance from the faster edge (``np.maximum`` to ``np.minimum`` in the probe)
     - test_max_capacitance_at_slower_edge
   * - max_capacitance divided by 1e-15 in the Liberty writer, in a pF library
     - test_max_capacitance_at_slower_edge, test_units_read_back
   * - rise_capacitance and fall_capacitance exchanged in the record
     - test_pin_capacitance_against_pin_charge
   * - the drive fit keyed by the opposite output edge
     - test_drive_fit_against_resistors


Each change below was applied to a copy of the tree at commit 94fcc3e, and tests/test_power.py, tests/test_sides.py, tests/test_methods.py and tests/test_figures.py were run on it. The unchanged copy passed all 59 of their tests. In an earlier run, before the Liberty test of the power groups read each group's figures back by port, the change that names every group after the power rail failed no test.

.. list-table:: changes to the power, side-state and isolation code and the tests that fail under each
   :header-rows: 1

   * - change
     - failing tests
   * - supply charge taken with the wrong sign (``energy_result``)
     - test_internal_energy_against_separate_transient, test_kapwr_cell_switches_with_vpwr_at_zero
   * - the load's CV\ :sup:`2` taken off on the output's falling edge
     - test_internal_energy_against_separate_transient
   * - the load's CV\ :sup:`2` taken off twice
     - test_internal_energy_against_separate_transient
   * - each port's table filled from the other port's energy
     - test_internal_energy_against_separate_transient
   * - leakage power doubled
     - test_leakage_against_operating_point
   * - leakage currents attached to the wrong ports
     - test_leakage_against_operating_point, test_kapwr_cell_switches_with_vpwr_at_zero
   * - the fastest side state chosen instead of the slowest
     - test_slowest_side_state (two cases), test_slower_side_state_chosen_in_either_order (both orders)
   * - the smaller capacitance kept, isolation off or asserted
     - test_isolation_capacitance_takes_the_larger (both orders)
   * - every internal_power group named after the power rail
     - test_liberty_power_groups_of_kapwr_cell_name_kapwr
   * - the opposite enable level reported as asserted
     - test_isolation_from_truth_table (all three isolation cells)
