.. design_review.rst  design-review findings and how each is covered

======================
Design review findings
======================

1. Purpose
==========

This table holds the findings of the design review held before design work (R1 to R13), the
cases raised against step 1 (C1 to C4), the findings of the second review of the plan (R14 to
R18), those of step 4 (S1 to S7), those of the third review of the plan (R19 to R25) and those of
steps 4a and 4b (S8 to S12), the repeated-input case of the second review (C5), those of
step 5 (S13 to S15), those of the fourth review of the plan (R26 to R30) and those of steps 5a,
6 and 7 (S16 to S30), with how each is handled and what covers it. Step numbers
refer to the build order in the cinder-shift architecture, section 16.

2. Design review
================

The findings of the design review are listed below with their severity as the review gave it.

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 42 25

   * - Id
     - Finding
     - Severity
     - Fix
     - Covered by
   * - R1
     - The sg13g2 sweep fails at its first deck when PDK=sky130A is exported
     - high
     - spice.kit_environment sets PDK from the kit file, and passes PDK_ROOT, for every ngspice
       run. The cache key hashes the .spiceinit text and the OSDI libraries it loads.
     - tests/test_spice.py::test_sg13g2_ignores_callers_pdk
   * - R2
     - Yosys cannot map the adder to either aged library
     - high
     - tcl/yosys/map_adder.tcl maps adders/adder4.v with abc -g to Yosys's own gates, then
       techmap rules that mapping.py builds from the library's cells put each gate onto a cell
       with tied pins, after extract_fa has put full adders onto fa_1 where the library holds it.
       The script asserts that no Yosys cell is left and that every cell is the library's, and
       mapping.check_netlist checks the netlist Yosys writes the same way.
     - tests/test_mapping.py::test_the_adder_maps_onto_each_committed_library,
       tests/test_mapping.py::test_the_mapped_adder_adds_on_every_input_vector and
       tests/test_mapping.py::test_a_cell_outside_the_library_fails_naming_the_library
   * - R3
     - write runs before holdout but needs its verdicts
     - medium
     - write uses holdout.json when it is present and refuses one whose sweep or fit hash is not
       the current one. Without it, write warns and the library comment says that no held-out
       check has been run. make runs holdout before it writes lib/ and build/ci/lib.
     - tests/test_liberty.py::test_comment_says_no_holdout, tests/test_holdout.py::test_holdout_of_another_sweep_is_stale
       and tests/test_holdout.py::test_holdout_of_another_fit_is_stale
   * - R4
     - holdout needs every method, and fit made only one
     - medium
     - fit computes every polynomial method and the second-order Taylor expansion into one
       fit.json, and --method with --anchored only selects the one that write uses.
     - tests/test_fit.py::test_fit_database_holds_every_method_whichever_is_selected
   * - R5
     - CI cannot end within 60 minutes with the full sweep
     - high
     - make test builds the built cells of sky130_hd_ci and sg13g2_ci afresh into build/ci with
       CI's own shift list (0 to 200 mV in 40 mV steps) and signs them off, with [[rebuilt]]
       against the committed lib/ci, which make lib builds by the same recipe.
     - .ci/run, and its time on 2 cores in the performance report, section 6
   * - R6
     - The dfrbp_1 session was never counted
     - high
     - The constraint search is not built. Every deck states its transient count in its title
       comment, and the sweep prints each deck's count before it starts.
     - Not covered yet (step 8)
   * - R7
     - Added grid points multiply the longest session
     - medium
     - grid.json records the transient count of every grid and sweep deck. sessions.plan_decks
       splits each arc group's work into as few decks as the kit's session size allows, each at
       most that size, so no point is dropped, and spice.run_session refuses a deck above it.
     - tests/test_sessions.py::test_split_keeps_every_run_and_shift_once_within_the_size and
       tests/test_spice.py::test_session_past_the_size_is_refused
   * - R8
     - Planted faults re-run whole checks and sweeps in their copies
     - medium
     - Each [[fault]] of signoff/sky130_hd_ci.toml remakes only what its patch touches, from the
       copied cache, through the Makefile's ci-fit, ci-holdout, ci-write and ci-netlist-inv_8
       targets with JOBS=1. The NMOS fault rebuilds inv_8's netlist alone and is caught by
       vth-check.
     - signoff's faults check in make test, which plants the four patches of tests/faults
   * - R9
     - ngspice keeps every run's vectors in memory
     - medium
     - The deck saves only the measured pins' voltages and the related pins' source currents,
       and runs destroy all after each tran. ngspice's reset drops the save list, so the deck
       gives it again after every reset (it was given once before the loop until step 3, and
       every transient then saved every node). The make lib run of 2026-12-20 gave the same sweep
       hashes and the same peak memory as before (inv_8 sweep sessions 105 MB, 104 MB before),
       because destroy all already freed each run's vectors. sessions.json records each session's peak memory
       (wait4), which caps the default --jobs.
     - tests/test_deck.py::test_deck_saves_only_measured_vectors,
       tests/test_deck.py::test_every_reset_is_followed_by_the_save_list,
       tests/test_deck.py::test_ngspice_reset_drops_the_save_list and
       tests/test_deck.py::test_deck_destroys_after_each_run
   * - R10
     - min_pulse_width comes out too short at large slews
     - high
     - Inputs are clipped sums of ramps (deck.ramp_sum), so a pulse shorter than its edges stops
       short of the rail and the PWL times always rise. A PWL warning fails the session
       (spice.trouble). The min_pulse_width comparison is step 8.
     - tests/test_deck.py::test_short_pulse_is_clipped_below_rail and
       tests/test_spice.py::test_pwl_warning_is_the_one_ngspice_prints, step 8 for the pulse
   * - R11
     - The reject rules fail normal three-state and sequential outcomes
     - high
     - sessions.check_results fails an output crossing before the input edge starts and an output
       that has not settled by the end of the window. A negative delay inside the window is
       accepted. Constraint probes judged by meas find at= are step 8.
     - tests/test_sessions.py::test_crossing_before_the_edge_starts_fails,
       tests/test_sessions.py::test_negative_delay_inside_the_edge_passes and
       tests/test_sessions.py::test_unsettled_output_fails, and for the disable of step 6
       tests/test_three_state.py::test_negative_disable_delay_inside_the_edge_passes; step 8 for
       the rest
   * - R12
     - The anchor-dropped fault cannot fail on a value
     - high
     - The zero-shift test checks that both anchored fits return y0 exactly on a cubic series
       that the free quadratic misses by more than 1%. cinder-shift anchor-check writes every
       fitted cell at dVth = 0 and compares it with the swept fresh values to the written digits,
       and the held-out report gives its result.
     - tests/test_fit.py::test_anchored_methods_return_y0_exactly,
       tests/test_holdout.py::test_anchor_check_fails_on_one_written_digit and the
       anchor_dropped fault
   * - R13
     - A warm cache hides faults in the parser
     - medium
     - The cache holds raw RESULT lines, parsed on every read. The key hashes the deck, the
       netlist, every included model file, .spiceinit, the OSDI libraries and ngspice -v.
     - tests/test_spice.py::test_cached_lines_are_parsed_afresh and
       tests/test_spice.py::test_key_follows_nested_include

3. Cases raised against step 1
==============================

The four cases below were raised against step 1 as built. The arc bound named in C2 is the larger
of 5% of the ngspice value and 2 ps.

.. list-table::
   :header-rows: 1
   :widths: 5 18 7 45 25

   * - Id
     - Case
     - Held
     - Disposition
     - Covered by
   * - C1
     - The dfrbp_1 session exceeds its budget
     - yes
     - Not built yet (the split is built). sessions.plan_decks splits the work of each arc group
       into decks of at most the kit's session size, so a cell's sweep is not one session.
       dfrbp_1 keeps its pending rows. Its CI cost is estimated in the performance report,
       section 6, from clock edge transients measured at the kit's smallest and largest slew.
     - tests/test_sessions.py::test_split_keeps_every_run_and_shift_once_within_the_size for the
       split
   * - C2
     - A fit error above 155 mV, past the highest holdout shift, goes unseen
     - yes
     - Fixed. fit.fit_database records for every method the worst fit error over every swept
       shift, as a multiple of the arc bound. fit.misses lists each arc whose selected fit exceeds
       the bound, and write leaves that cell out. The case held on real data: in the sweep behind the
       committed libraries (make lib, 2026-12-19), the anchored quadratic's worst cell_fall error
       of sg13g2_nand3_1 A to Y lies at 200 mV, at 0.51 of the bound, and the anchored linear fit
       misses there by 7.5 times.
     - tests/test_fit.py::test_misses_catch_a_cubic_bend_at_the_largest_shift and
       tests/test_fit.py::test_misses_pass_a_quadratic_series
   * - C3
     - Repeated nand3_1 inputs in the techmap switch several inputs at once
     - yes
     - Not built yet and listed. Unused nand3_1 inputs are to be tied to constant 1, so one input
       switches as characterised. The rule stands in the pending row of the adder. The case held
       in a one-off ngspice run of the kit netlist (tt, 25 C, 100 ps slew, 20 fF, 2026-12-19, deck
       not kept): with A and B tied, the rise delay was 81 ps against 113 ps for A alone, and the
       fall delay 206 ps against 186 ps.
     - Not covered yet (step 5)
   * - C4
     - Dropping one arc keeps the cell
     - yes
     - Fixed. cli.command_write collects the misses of the fit gate and of the holdout gate by
       cell and leaves the whole cell out when any of its arcs misses.
     - tests/test_liberty.py::test_write_leaves_out_a_cell_whose_arc_misses and
       tests/test_holdout.py::test_a_cell_over_the_bound_is_missed_with_its_error

4. Second review of the plan
============================

The second review of the plan, after step 1, raised the findings below. R14 belongs to step 2,
R17 and R18 to step 3, and R15 and R16 to step 5.

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 42 25

   * - Id
     - Finding
     - Severity
     - Fix
     - Covered by
   * - R14
     - CI cannot end within 60 minutes on 2 cores once the locked CI sample is built
     - high
     - Every session runs one ngspice thread (spice.spiceinit_text ends every run folder's
       .spiceinit with set num_threads=1) and holds the kit's session size, set so that loading
       the models is at most 5% of its CPU time (kits/KIT.toml, held by load_kit). CI sweeps its
       sample at 0 to 200 mV in 40 mV steps, and lib/ci is built the same way. The budget of the
       whole locked sample on 2 cores, with the dfrbp_1 transient measured at the kit's smallest
       and largest slew, and the levers it needs, are in the performance report, section 6.
     - tests/test_spice.py::test_live_sky130_session_runs_one_thread,
       tests/test_sessions.py::test_session_size_is_the_fewest_transients_at_five_percent, make
       cost, and taskset -c 0,1 bash .ci/run on a clean clone, which took 9.6 minutes and 15.9
       CPU-minutes with inv_8 and nand3_1 built (performance report, section 6). The whole
       locked sample is estimated there at 223 CPU-minutes as planned today, and at 115 with four
       levers of dfrbp_1's constraint searches and shift list that are not built yet, so the
       finding stays open until dfrbp_1 is built
   * - R15
     - The sky130 adder mapping crashes Yosys with abc -g AOI3,MUX
     - high
     - NAND is on every gate list (mapping.REQUIRED_GATES) and maps onto a21oi_1 with B1 tied to
       0, the side state A1 and A2 were characterised in, or onto nand3_1 with C tied to 1.
     - tests/test_mapping.py::test_the_adder_maps_onto_each_committed_library, and CI maps the
       adder with every library written (paths --check on lib/*.lib and build/ci/lib/*.lib)
   * - R16
     - A fixed techmap fails whenever a library lacks one of its cells
     - medium
     - mapping.map_rules builds the gate list, extract_fa and the techmap rules from the cells
       the library holds, taking each gate's first rule whose cell is there. NOT falls back to
       a21oi_1 with A2 = 1 and B1 = 0 where inv_8 is absent. A library without a cell for NAND
       and NOT fails with its name and path.
     - tests/test_mapping.py::test_each_complete_subset_maps_onto_its_own_cells_only and
       tests/test_mapping.py::test_a_subset_without_a_nand_cell_fails_naming_the_library, on
       both CI samples and each full library less one cell
   * - R17
     - No wired check catches the dropped-anchor fault
     - medium
     - cinder-shift anchor-check writes every fitted cell at dVth = 0 and exits non-zero when any
       written digit differs from the swept fresh value. holdout.json carries the hashes of
       sweep.json and fit.json, and write and holdout --check refuse a stale one. The
       anchor_dropped fault entry names anchor-check.
     - tests/test_holdout.py::test_anchor_check_fails_on_one_written_digit,
       tests/test_holdout.py::test_holdout_of_another_fit_is_stale and the anchor_dropped fault
       in signoff's faults check
   * - R18
     - The fit gate leaves inv_8 out before signoff's arcs can catch swapped coefficients
     - medium
     - The swapped_rise_fall fault entry names signoff's liberty item for inv_8 at
       tt_aged_155mV, because the fit gate leaves inv_8 out of every library. The fit gate is
       unchanged.
     - the swapped_rise_fall fault in signoff's faults check


5. Findings of step 4
=====================

The findings below came up while a21oi_1, mux2_1, fa_1 and xor2_1 were built. Each was seen on
this machine in the runs named beside it.

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 42 25

   * - Id
     - Finding
     - Severity
     - Fix
     - Covered by
   * - S1
     - a21oi_1's output does not settle inside the window at 200 mV
     - high
     - The settling time after each edge was 1 ns plus 20 kohm times the load. At 200 mV, B1
       falling in side state A1 = 0, A2 = 1 at 10 ps and 53.2 fF gave a rise delay of 1.24 ns,
       and the output stood at 1.40 V (78% of VDD) when the window closed 2.05 ns after the
       edge. The settling time is now 1 ns plus the larger of 20 kohm times the load and 20 ns
       times the load over the arc group's largest load, which a kit sizes to the cell's drive.
       inv_8's decks are unchanged by it.
     - tests/test_deck.py::test_settling_takes_the_longer_term,
       tests/test_deck.py::test_plan_gives_every_run_its_groups_largest_load and the full sweep
       of a21oi_1 behind the committed libraries
   * - S2
     - rise_capacitance equals fall_capacitance by construction
     - medium
     - Input charge was integrated from one settled level to the next, so charge conservation
       made both edges equal (inv_8 A 19.147 fF each, against the kit's 18.467 and 16.840 fF).
       Five windows were compared with the kits' values on inv_8, a21oi_1 and nand3_1, and the
       arc decks now integrate over each input ramp and 10 ps past its end. The second deck of
       templates/capacitance.sp measures every studied window in one transient.
     - tests/test_deck.py::test_charge_windows_are_the_second_decks_chosen_window,
       tests/test_capacitance.py (library against the second deck) and the reference report,
       section 3
   * - S3
     - Magic writes the parasitic capacitors in a different order on each run
     - medium
     - Each extraction gave the same devices and capacitors in another order, so every cache key
       changed with each sweep, and signoff simulated a netlist that differed in order from the
       one swept. netlist.canonical_capacitors sorts the capacitors by nodes and value and numbers
       them afresh.
     - tests/test_netlist.py::test_capacitors_in_either_order_give_one_text and
       tests/test_netlist.py::test_sky130_coupling_capacitors_kept
   * - S4
     - The kit's grouping differs by kit and cell
     - medium
     - cells.timing_groups reads each kit's timing groups for a pin (timing_sense and when) and
       logic.kit_grouping maps them onto the side states of the function. A group with a when
       holds that one state and is written with when and sdf_cond. A group without one holds
       every state of its sense, or every state when it is non_unate. A state that no kit group
       holds, a when that allows more or fewer than one state, or a sense that the function does
       not give, fails.
     - tests/test_logic.py::test_grouping_matches_the_shipped_liberty and the other kit grouping
       tests, tests/test_liberty.py::test_xor2_when_reads_back_to_its_side_state and
       tests/test_liberty.py::test_each_table_of_three_side_states_is_their_largest
   * - S5
     - A group of several side states cannot meet the held-out gate on its transitions where
       their delays cross
     - high
     - Fixed in step 4a. The rule was that a group holds at each point the slowest side state's
       delay with that state's own transition. Where two states' delays cross, the written
       transition jumped from one state's to the other's, which no table can follow, and where
       they tie to within the fit's error the fit and ngspice can pick different states. mux2_1
       A1 to X missed by 2.52 times the bound on rise_transition at the grid point 1500 ps,
       1.325 fF and 85 mV. There the two states' rise delays cross between 80 mV (291.53 and
       291.21 ps) and 90 mV (292.45 and 292.84 ps), and their transitions are 64.3 and 73.5 ps.
       The default A to X group of xor2_1 missed by 18.9 times on rise_transition at 2188 ps,
       9.225 fF and 15 mV, off the grid, and the default B to X group by 14.8 times on
       fall_transition. Each of a group's four tables now holds the largest value over the
       group's side states at each point and shift, taken table by table after each state's fit
       is evaluated (logic.largest_over_states), which is the maximum of smooth functions of
       dVth. write, anchor-check, holdout's predictions and ngspice values, holdout --check and
       the grid check all use it. In the full build of 2026-12-20 (reports/holdout.md) mux2_1
       met the held-out gate at 0.37 of the bound and xor2_1 at 0.63, and both are written at
       every corner.
     - tests/test_logic.py::test_each_table_is_the_largest_over_states_in_either_order,
       tests/test_liberty.py::test_written_transition_is_continuous_where_two_delays_cross,
       tests/test_liberty.py::test_each_table_of_three_side_states_is_their_largest,
       tests/test_liberty.py::test_xor2_default_group_holds_the_slower_sense and the holdout of
       the full build (reports/holdout.md)
   * - S6
     - The second input edge of a transient depends on the settling window
     - high
     - Each run carried the rising and then the falling input edge in one tran, so the second edge
       started from the internal node levels that the first edge and the settling time left, and
       leakage moves those for microseconds. On a21oi_1 A1 to Y rise at 155 mV (slew 23.05 ps,
       load 6.09 fF, A2 = 1, B1 = 0) the delay was 210.9 ps after a 1.2 ns window, 212.0 ps after
       the decks' 2.7 ns and 214.6 ps after 100 ns, and 216.5 ps from the operating point, where
       signoff's re-simulation gave 216.8 ps. compare-signoff then found 6 of 52 values of
       a21oi_1 and fa_1 past 1%, up to 2.2%, every one on the falling input edge. Each input
       edge now runs in a tran of its own from the operating point of the level before it. A
       transient in the session counts is still one run of a point, side state and shift with
       both its edges, so the session sizes stand.
     - tests/test_deck.py::test_deck_has_a_tran_for_each_input_edge,
       tests/test_deck.py::test_each_edge_starts_from_the_other_level and compare-signoff on the
       full build and on build/ci
   * - S7
     - A cell with two outputs is loaded differently from signoff's re-simulation
     - medium
     - The decks loaded only the measured output and left the other at 1e-18 F, where signoff
       loads every output with the point's load. On fa_1 the loaded COUT stage feeds back on the
       node that the SUM stage shares, so CIN to SUM rise at 155 mV (53.13 ps, 155.7 fF, A = 0,
       B = 1) gave 2106 ps against signoff's 2073 ps for the same state, a difference that
       reltol from 1e-3 to 1e-5 and signoff's abstol left within 1 ps. compare-signoff found 4
       of 52 values past 1%, all on fa_1. Every output now carries the point's load, as in
       signoff's stimulus. Single-output decks are unchanged.
     - tests/test_deck.py::test_every_output_carries_the_points_load and compare-signoff on the
       full build

6. Third review of the plan
===========================

The third review of the plan, after step 4, changed the rule of section 6 of the architecture
and raised the findings below. R19, R22 and R24 belong to step 4a, R20, R21 and R23 to steps 6
and 7, and R25 to the budgets of step 2.

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 42 25

   * - Id
     - Finding
     - Severity
     - Fix
     - Covered by
   * - R19
     - holdout and grid judge other tables than the one OpenSTA reads
     - high
     - holdout predicts from the written table (the largest over the group's states at each grid
       point, then interpolated by table.interpolate) and holds it against the largest ngspice
       value over the group's states at each point. grid.store adds each written group table of
       several states to the values that grid.check judges, at 0 V and the largest shift, so a
       bend of the written table adds index points where no state's own table bends.
       holdout.state_swap_centres adds the centre of every grid cell whose corners disagree at
       some swept shift on which state is largest for a table.
     - tests/test_grid.py::test_written_table_bend_at_an_end_shift_splits_the_slew_axis,
       tests/test_grid.py::test_each_state_alone_is_a_straight_line_and_adds_nothing,
       tests/test_holdout.py::test_written_table_misses_the_largest_ngspice_value_at_the_centre,
       tests/test_holdout.py::test_a_swap_at_a_middle_shift_adds_the_cell_centre and
       tests/test_holdout.py::test_held_ngspice_value_of_two_states_is_the_larger_per_table
   * - R20
     - CI's budget was counted in CPU-minutes, but CI does not keep two cores busy
     - high
     - The performance report gives each step's wall time beside its CPU time from a run pinned
       to two cores. The 50-minute wall budget for the whole locked sample is steps 6 and 7's.
     - taskset -c 0,1 bash .ci/run (performance report, section 6); steps 6 and 7 for the
       whole sample
   * - R21
     - The constraint-search savings were counted at figures the plan's own measurements
       contradict
     - high
     - `cinder-shift constraint-cost` times the constraint probe deck of step 8 at the kit's
       smallest and largest slews and one setup search at 0, 100 and 200 mV, cold and warm. The
       estimate of step 8 in the performance report, section 6.2, counts the measured probe,
       model load and probe counts over every swept and held-out search, in CI wall minutes.
     - make cost (build/ihp-sg13g2/constraint_cost.json) and
       tests/test_performance.py::test_step8_against_a_hand_calculation
   * - R22
     - holdout.json's keys do not change when the combining rule does
     - medium
     - holdout.json carries holdout.sources_hash, a hash of every source file of the package,
       beside the hashes of sweep.json and fit.json. load_holdout refuses a record whose sources
       differ, naming the stale key, so write and holdout --check refuse it. The planted faults
       that patch a source run holdout again in their copy from the cached sessions.
     - tests/test_holdout.py::test_holdout_made_before_a_source_change_is_stale and
       tests/test_holdout.py::test_a_package_without_sources_fails
   * - R23
     - dfrbp_1's delay-arc cost assumed a grid that barely grows
     - medium
     - dfrbp_1's grid rounds run before its sweep like every cell's, and the performance report,
       section 6.1, gives the grids they end with and the CI run's measured sessions of each
       stage.
     - the CI run of the performance report, section 6
   * - R24
     - The table-by-table rule meets groups whose states each drive one output edge
     - low
     - logic.largest_over_states takes each table over the states that drive its output edge,
       given per member by TimingGroup.drives, and fails naming the group when no state drives
       a table. Combinational states drive both edges. The enable groups of step 6 are the
       first to name one edge a state.
     - tests/test_logic.py::test_states_that_each_drive_one_edge_give_their_own_tables and
       tests/test_logic.py::test_a_table_that_no_state_drives_fails_naming_the_group
   * - R25
     - A stale speed ceiling and a model-load rule stated for every session
     - low
     - The ceiling of the ratio to one process a transient is (load + transient) over transient,
       127 for inv_8 at 9.7 s and 77 ms. The 5% load rule holds for sweep sessions, which fill
       the kit's size, and the load of grid and holdout sessions is counted as measured.
     - make cost and the performance report, section 2; the budgets of steps 6 and 7

7. Findings of step 4a
======================

The finding below came up when xor2_1 was first written, in the full build of 2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 42 25

   * - Id
     - Finding
     - Severity
     - Fix
     - Covered by
   * - S8
     - compare-signoff did not read signoff's item names for groups with a when
     - medium
     - signoff names the item of a group with a when by the condition after an at sign
       (sg13g2_xor2_1/tt_aged_155mV/delay/A-X@!B/fall), and the item of the default group without
       it. compare-signoff read A-X@!B as the output X@!B and stopped on it, and it passed over any
       delay or slew item whose name it could not read. It now matches the when against the held-out
       group's own, and fails on a delay or slew item name that it does not understand.
     - tests/test_holdout.py::test_an_item_with_a_when_is_its_own_group and
       tests/test_holdout.py::test_an_item_name_not_understood_fails

8. Findings of step 4b
======================

The findings below came from a timed full build of fa91f6e on 6 cores and from the held-out
report as it stood after step 4a.

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 42 25

   * - Id
     - Finding
     - Severity
     - Fix
     - Covered by
   * - S9
     - The two kits swept side by side on half the cores each, so half of them idled once the
       sg13g2 sweep ended
     - medium
     - One process sweeps every kit named on one pool of cores (sessions.CorePool), which starts
       the largest waiting session of any kit first. A kit that fails closes the pool, so no
       other kit's session starts after it. holdout runs every fitted kit on one pool, and the
       CI sample's sweeps run the same way.
     - tests/test_sessions.py::test_pool_starts_the_largest_waiting_session_first,
       tests/test_sessions.py::test_pool_holds_every_kit_to_its_cores,
       tests/test_sessions.py::test_a_failed_kit_stops_the_other_kits_sessions,
       tests/test_cli.py::test_sweep_gives_every_kit_one_pool and the timed runs of the
       performance report, section 7
   * - S10
     - The performance report's signoff agreement passed over a delay or slew item with no table
       value and stopped with a Python error on one with no ngspice value
     - low
     - Each delay and slew item must give its table value and its ngspice values over side
       states, and the report fails naming the item otherwise. The item is compared at the
       largest of its values, which is what the written group holds (step 4a).
     - tests/test_performance.py::test_a_range_is_compared_at_its_larger_end_in_either_order and
       tests/test_performance.py::test_an_item_without_its_values_fails
   * - S11
     - The held-out report gave each method's errors over delays and transitions together, so
       the thesis's claim on slews could not be read from it
     - low
     - The report splits each method's values by table kind, with the count over the arc bound,
       and sets each of the three claims of "Timing Degradation of CMOS Logic Gates", section
       6.2, beside those figures in a sentence whose verdict follows them.
     - tests/test_holdout.py::test_kind_rows_count_one_delay_and_one_transition_over_the_bound
       and tests/test_holdout.py::test_claims_follow_the_figures
   * - S12
     - A session's peak memory counts the Python process that started it
     - low
     - Not fixed. wait4 gives ru_maxrss from the Python process's size at the start of the
       session, so sg13g2's sessions read about 236 MB where they read 89 to 94 MB before one
       process swept both kits (performance report, section 4). The figure only caps the pool
       by memory, where too high a figure gives fewer cores, never more. A peak of ngspice's own
       needs a process between Python and ngspice, such as /usr/bin/time.
     - Not covered yet; the performance report, section 4, says what the figure is

9. Findings of step 5
=====================

The repeated-input case below was raised in the second review of the plan beside R15 and R16.
The findings after it came from timing the adder with every written library and with the
libraries as write would make them (reports/paths.md).

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 42 25

   * - Id
     - Finding
     - Severity
     - Fix
     - Covered by
   * - C5
     - A repeated signal in place of a tie (NOT as nand3_1 with A, B and C on one net) switches
       every input at once, a state no arc was characterised in
     - medium
     - Each NOT and NAND rule ties its spare pins to the levels of the characterised side state
       (a21oi_1 B1 = 0, nand3_1 C = 1 or B = C = 1). mapping.check_rule refuses a rule that drives
       two pins from one gate port, and mapping.check_netlist refuses a mapped instance that
       takes one net on two inputs.
     - tests/test_mapping.py::test_one_gate_port_on_three_pins_is_refused,
       tests/test_mapping.py::test_no_rule_drives_two_pins_from_one_gate_port,
       tests/test_mapping.py::test_one_net_on_two_inputs_of_an_instance_fails and
       tests/test_mapping.py::test_each_tie_holds_the_characterised_side_state
   * - S13
     - The CI sample's sg13g2 adder misses the timed-path gate at 155 mV
     - high
     - Mapped onto nand3_1 alone, the adder's worst true path runs through 14 nand3_1 stages.
       ngspice gives 1216.08 ps where OpenSTA gives 1081.44 ps (+12.45%), against +5.80% at
       0 mV and +8.14% at 50 mV. A stage whose output rises is about 20% slower in the path than
       its table says. A lone nand3_1 at 155 mV and 5 fF gave 65.9 ps from a straight 50.8 ps
       ramp on A, as its table does, and 77.9 ps from the falling edge of another nand3_1 with
       the same 20% to 80% time, whose tail is far slower than a ramp's. The tables are taken
       with straight ramps, as signoff re-simulates them by default and as the sky130 kit's
       Liberty names its own driver waveform (ramp). The same nand3_1 model from the full build times this netlist at
       1081.13 ps, so it is the model in this circuit that misses, and the full library's own
       adder, through xor2_1 and six nand3_1 stages, is within the gate (+4.27%). paths times
       every library as write would make it, and write leaves out the cells of a path that
       misses at that shift, so the CI sample's library at 155 mV holds no cell, sg13g2_ci gives
       that corner no library, and signoff/pending names it with the error. compare-signoff has
       nothing to compare for sg13g2_ci at 155 mV and is listed as not run. Fixed in step 5a:
       every sg13g2 input edge takes the shape measured on a nand3_1 chain (architecture,
       section 9.1), and signoff's re-simulation takes the same edge from the waveform file. In
       the CI sample's build of 2026-12-21 the same 14-stage path gave ngspice 1035.52,
       1086.84 and 1222.84 ps against OpenSTA's 1054.06, 1100.07 and 1229.37 ps (-1.76%,
       -1.20% and -0.53%), so nand3_1 is written at 155 mV again and both pending rows are gone.
     - reports/paths.md of the step 5a build, tests/test_path_record.py::test_a_missed_row_leaves_its_path_cells_out_at_its_shift,
       tests/test_path_record.py::test_the_gate_times_the_family_and_names_the_emptied_library and
       paths --check in CI, which fails on any written library past the gate
   * - S14
     - OpenSTA's worst path can be false
     - medium
     - With the full sg13g2 library at 50 and 155 mV, OpenSTA's worst path takes a[0] through
       xor2_1 into the carry chain, but with b[0] = 1 the carry does not change when a[0] does,
       so no input vector sensitises it. OpenSTA reports its 100 worst paths, and the first that
       some vector sensitises, every net with the edge OpenSTA gives it, is timed. The report
       gives the count of worse false paths and OpenSTA's worst arrival.
     - tests/test_paths.py::test_first_true_path_skips_a_false_path_and_counts_it, on the false
       carry path through the XOR of tests/cases/paths/carry.v
   * - S15
     - KLU reports a singular matrix at the operating point of the mapped adder
     - low
     - A nand3_1 whose two lower inputs are low leaves the node between its series NMOS with no
       DC path, which no arc deck sets up. KLU reported a singular matrix before gmin stepping
       solved it, where ngspice's default solver reported nothing and gave the same delays to
       0.01 ps on the CI sample's sg13g2 path, so path decks leave KLU off (paths.PATH_OPTIONS).
       The verdict table is unchanged: any singular-matrix line still fails a run.
     - every path deck of CI, judged by spice.judge


10. Fourth review of the plan
=============================

The fourth review of the plan, after step 5, changed sections 8, 9.1, 9.2, 11, 13, 14 and 16
of the architecture for the input edge (step 5a) and for step 8's constraint searches, and
raised the findings below. R26 belongs to step 8, and its search was built in step 7 to time
it. R27 to R30 belong to step 5a.

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 42 25

   * - Id
     - Finding
     - Severity
     - Fix
     - Covered by
   * - R26
     - The constraint search never closes its bracket on a convex push-out curve
     - high
     - Planned for step 8: safeguarded interpolation (a bisection step whenever one end has been
       kept twice), a failing probe without a switch counts as failing, removal and
       min_pulse_width are bisected, and the probe cap allows bisection of the whole window to
       0.2 ps.
     - constraint.search, built in step 7 to time it, with
       tests/test_constraint.py::test_cold_search_finds_the_limit_within_the_bracket_and_the_cap,
       tests/test_constraint.py::test_warm_and_cold_starts_reach_the_same_value and
       tests/test_constraint.py::test_cap_allows_bisection_of_the_whole_window. The searches of
       the written tables are step 8's
   * - R27
     - The waveform file cannot be both signoff's include and the generator's record, and the
       normalised points copied into a Liberty header would declare another edge
     - medium
     - kits/ihp-sg13g2.waveform.toml holds only ``[models] waveform``, with the generator, the
       chain and the run in comments, and waveform.read_file refuses any other key. Times count
       from share 0. write converts the shape to library units at each index_1 slew of the
       library's tables (liberty.driver_waveform_groups), through the same scaling the decks use
       (deck.Thresholds.time_scale_s).
     - tests/test_waveform.py::test_bad_waveform_file_fails_naming_it (unknown_key and
       unknown_table cases),
       tests/test_liberty_waveform.py::test_middle_slew_row_holds_the_files_20_50_80_times_at_that_slew,
       tests/test_liberty_waveform.py::test_reader_returns_the_waveform_in_seconds and the
       sg13g2 signoff configurations, which include the file
   * - R28
     - Shares 0 and 1 of a measured edge are not measurable, and an exact rebuild check turns
       solver noise into failures
     - medium
     - waveform.edge_times times each share from 0.01 to 0.99 at its first crossing after the
       edge's last departure from its starting rail, close_shape extends the end segments to
       shares 0 and 1, and a rebuilt point may move by at most 0.005 of the 20 to 80% time
       (waveform.REBUILD_TOLERANCE). make and CI measure the waveform again before every sweep.
     - tests/test_waveform.py::test_rail_noise_and_kick_before_the_departure_are_passed_over,
       tests/test_waveform.py::test_rising_edge_closes_to_its_hand_rails,
       tests/test_waveform.py::test_edge_that_never_reaches_the_upper_threshold_fails,
       tests/test_waveform.py::test_rebuilt_point_just_inside_the_tolerance_passes,
       tests/test_waveform.py::test_rebuilt_point_just_past_the_tolerance_fails and
       tests/test_driver.py::test_rebuild_just_past_the_tolerance_fails, on the committed traces
       of tests/cases/waveform, which start with a kick and end in an exponential tail
   * - R29
     - The CI sample's mapping fails CI on a cell already left out and listed
     - medium
     - mapping.ci_sample_mapping_cells takes the CI sample's cells that a mapping rule uses, and
       paths maps each library onto those of them it holds, by the same rules, so a21oi_1 alone
       maps where inv_8 is left out. A library that holds none of them has no second row, and
       the report names the pending row of the cell left out.
     - tests/test_paths.py::test_a_library_without_inv_8_maps_the_ci_sample_onto_a21oi_1_alone,
       tests/test_paths.py::test_a_library_with_none_of_the_ci_cells_has_no_row_and_names_the_pending_row
       and tests/test_paths.py::test_a_full_library_is_timed_on_its_own_and_the_ci_samples_cells
   * - R30
     - A kit that declares a curved driver waveform would be treated as declaring none
     - medium
     - waveform.choose_edge reads normalized_driver_waveform and the pins' driver_waveform,
       driver_waveform_rise and driver_waveform_fall. A linear shape gives a ramp, one curved
       shape under any number of names is used as declared, nothing declared takes the measured
       file (whose absence fails, naming it), and shapes that differ, a pin naming an undeclared
       waveform or a shape that changes with the slew fail naming the kit.
     - tests/test_waveform.py::test_sky130_declared_ramp_gives_a_ramp,
       tests/test_waveform.py::test_asap7_curved_shape_for_both_edges_is_taken_as_declared,
       tests/test_waveform.py::test_rise_and_fall_shapes_that_differ_fail_naming_the_kit and
       tests/test_waveform.py::test_sg13g2_header_without_its_measured_file_fails_naming_it, on
       headers cut from the kits' files (tests/fixtures/liberty_headers)

11. Findings of step 5a
=======================

The findings below came from the rebuild of step 5a on 2026-12-21: the full build and the CI
sample swept with the measured sg13g2 edge, the waveform study (reports/waveform.md) and the
timed paths (reports/paths.md).

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 42 25

   * - Id
     - Finding
     - Severity
     - Fix
     - Covered by
   * - S16
     - A shaped edge's tail stretched the pin charge window, and OpenSTA timed the CI sample's
       path 9% slow
     - high
     - The window ran from the start of the input edge to 10 ps past its end, which a ramp
       reaches at 1.67 times its 20 to 80% time and the measured shape at 3.5 times. The charge
       of much of the output's transition then fell inside it, nand3_1's A capacitance grew
       from 2.94 to 3.48 fF, and the CI sample's 14-stage path read 1141.33 ps in OpenSTA
       against ngspice's 1035.52 ps (-9.27%, inside the gate by 0.7 points). The window now
       keeps the span of a ramp of the same slew and input threshold crossing
       (deck.Thresholds.charge_window_s), and the charge is divided by the swing the input
       crosses within it (Thresholds.share_after_s). A ramp's window and swing are unchanged,
       so no sky130 deck changed. capacitance-study's ramp_10ps window came to a mean ratio of
       0.995 against the sg13g2 kit's values, where it was 1.157 on the stretched window and
       1.007 with ramps, and the path then read -1.76%.
     - tests/test_edge.py::test_charge_window_of_a_shaped_edge_keeps_a_ramps_span_by_hand,
       tests/test_edge.py::test_swing_within_the_window_is_the_shapes_share_by_hand,
       tests/test_edge.py::test_a_sg13g2_capacitance_run_divides_its_charge_by_the_swing_within_the_window
       and reports/reference.md, section 4
   * - S17
     - nand3_1's rising and falling edges differ in shape, and one shape serves both
     - medium
     - At the chain's third stage the rising edge's 20 to 80% time is 64.48 ps and the falling
       edge's 101.83 ps. Normalised, they differ by 0.12 of that time at the 20% and 80%
       shares and by 0.52 at 0.99, because the rising edge's tail is longer. The architecture
       takes their mean, since signoff drives both edges with one waveform, and the mean is
       what the decks, the libraries' normalized_driver_waveform and signoff use. Not changed;
       reports/waveform.md, section 1, gives both edges beside the mean.
     - reports/waveform.md, section 1, from build/ihp-sg13g2/driver_waveform.json
   * - S18
     - At slow index slews the measured edge reads nand3_1 a little faster than a real driver
       does
     - low
     - The waveform study drives nand3_1 with a real nand3_1 whose load is searched to give
       each index slew. At 329.4 and 1263 ps the project edge reads the delay 1.6% to 3.8%
       short, where a ramp reads within -1.7% and +2.3%, because a driver loaded to such slow
       edges is in another regime than the chain's. At 96.6 ps, nearest the timed paths'
       edges, the project edge reads the delay 1.4% to 2.0% short and the output transition
       within -1.7% and +0.8%, where the ramp reads 4.7% to 12.5% short and the transition up
       to 26.3% short. The held-out gate compares tables with ngspice under the same edge, so
       it does not see this, and the timed-path gate, which uses real edges, passed on every
       library. Left as measured.
     - reports/waveform.md, section 3
   * - S19
     - CI on 2 cores came to 48.4 of its 50 planned minutes before ebufn_2 joined it
     - medium
     - The measured edge reaches its rail at 3.5 times its 20 to 80% time where a ramp reaches
       it at 1.67, so every sg13g2 window is longer. make cost put a nand3_1 transient at
       118.1 ms against 64.4 ms on ramps. The CI sample's mapping of every committed library
       adds six path runs to committed-paths, the same netlists as the CI sample's own
       libraries under another library's name, so none is read from the cache (8.5 minutes in
       that run). The same run also found this machine's transients about 2.2 times slower than
       the machine of step 5 (inv_8 at 92.5 ms against 42.5 ms in make cost), which explains
       most of the growth from 18.4 minutes. A path deck now names neither its library nor a
       folder, so a path run is keyed by what it simulates, and make test passes
       ``--runs-from build/ci`` to committed-paths, which reads the CI sample's runs of the
       same simulation. At 50 and 155 mV the full and CI fits gave OpenSTA arrivals up to
       0.55 ps apart, and the run's window followed the arrival, so the window now follows the
       arrival rounded up to 100 ps (paths.ARRIVAL_GRID_S). Before the rounding,
       `taskset -c 0,1` ``paths --check 'lib/*.lib' --jobs 2`` on a copy of the previous build,
       beside other work on the machine, read 2 of its 12 sessions and took 7.9 minutes
       against 12.3, every row unchanged. The rounding moved the timed paths by at most
       0.01 ps. `taskset -c 0,1` .ci/run on a clean clone of 1378295, with ebufn_2 in the CI
       sample, took 40.5 minutes (72.4 CPU-minutes), committed-paths 1.9 of them against 8.5.
       With every named lever the whole locked sample is still estimated at 122.4 CPU-minutes,
       over the 120 that 60 minutes on 2 cores allow, so steps 7 and 8 must find the rest.
     - reports/performance.md, section 6, from that run;
       tests/test_paths.py::test_arrivals_a_fraction_of_a_picosecond_apart_share_one_window and
       tests/test_paths.py::test_window_is_the_arrival_rounded_up_to_its_grid


12. Findings of step 6
======================

The findings below came from building ebufn_2 on 2026-12-21: a probe library of ebufn_2 read by
signoff and OpenSTA, the disable study (reports/reference.md), the full build and the CI sample.
The disable tables are taken with Z held at VDD/2 by a source, timed from TE_B's 50% crossing
to the last time the source's current falls to 10% of the fresh cell's driven value, because
that definition came nearest the kit's disable tables of the five studied on the fresh cell
(median 5.4 ps over both tables). S39 moved that timing to the channel current at Z.

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 42 25

   * - Id
     - Finding
     - Severity
     - Fix
     - Covered by
   * - S20
     - signoff's arcs check hangs the whole index_2 on a three-state output
     - high
     - OpenSTA adds a three-state driver's own pin capacitance to the load of its net
       (report_net on a probe library whose ebufn_2 had a Z capacitance of 2.70 fF, driving a
       1 fF port, gave a net of 3.70 fF), and the kit's index_2 counts its own Z capacitance (first point 3.2537 fF
       = 0.5 + 2.7537 fF), so every deck of a Z group hangs the index point less Z's own rise
       or fall capacitance. signoff's arcs decks hang the index point itself (``alter cload_z``
       to 4.609 fF at the first point), about 4 fF heavier, and its items of A to Z and of the
       enable miss by up to 49% on slews at small loads while those at large loads pass.
       signoff is not edited or worked round. Its A-Z and TE_B-Z items of ebufn_2 stand on
       signoff/pending as 'tool:' rows, compare-signoff prints them as not compared, and
       three-state-check (an own deck, Z through a zero-volt source and its crossings found in
       Python) and the held-out gate stand in.
     - the three-state-check step of make lib and of CI, and
       tests/test_three_state.py::test_signoff_items_of_a_three_state_output_are_skipped
   * - S21
     - Z's own capacitance is larger than the kit's, so the kit's first index_2 points leave no
       load
     - high
     - Charge over swing with TE_B = 1 and Z driven by the input edge, in the input pins'
       window, gave 4.13 fF rising and 4.09 fF falling as the largest over A's levels (3.43 fF
       rising with A = 1), against the kit's 2.75 fF. A is an inner gate of the output stack,
       so one of its levels joins an inner node to Z. The kit's points of 3.25 and 4.01 fF are
       then at or below Z's own capacitance and leave no load to hang. The index_2 of every Z
       group is moved by the measured capacitance less the kit's (sweep.own_capacitance), so
       the loads simulated are the kit's 0.5 to 125.4 fF, and a point at or below the own
       capacitance fails its deck with a message (deck.DeckPlan.load_f).
     - tests/test_three_state.py::test_own_capacitance_is_the_largest_releasing_state_and_moves_the_index,
       tests/test_three_state.py::test_a_deck_load_not_above_the_edges_own_capacitance_fails
   * - S22
     - Z's capacitance moves with the shift, and the decks subtract its fresh value
     - low
     - Z's fall capacitance falls from 4.09 fF fresh to 3.96 fF at 200 mV, and each library
       writes its own, while every deck hangs the index point less the fresh value, because one
       deck loops over the shifts with the same loads. At 155 mV the tables therefore carry up
       to 0.13 fF more load than OpenSTA will add. three-state-check hangs the library's own
       value and found the A to Z delay 0.33% apart at 282.3 ps and 4.609 fF on the CI sample's
       155 mV library of the first build. Left as measured.
     - the three-state-check step of CI, on the 155 mV library
   * - S23
     - The kit's disable tables follow no load past their first column
     - low
     - From the second load on every row of the kit's disable tables stays within 2.1 ps, but
       the first load differs from the rest by up to 42.8 ps (1 to Z at 1.5 ns). A source
       holding Z makes the disable independent of the load, so it is run at each slew at the
       first load and its value stands for the row, and its worst error against the kit is
       40.2 ps at 1.5 ns (reports/reference.md). The held-out gate judges the written rows
       against ngspice at every slew of the index and 16 off-grid points.
     - tests/test_three_state.py::test_a_disable_result_fills_its_row_and_keeps_its_edge,
       tests/test_three_state.py::test_disable_holds_out_every_slew_at_the_first_load_and_no_midpoint
   * - S24
     - A three-state group's output edges come from different data levels
     - medium
     - R24 took the largest over the states that drive a table's edge. ebufn_2's enable and
       disable arcs have one state each, whose data level follows the output edge (A = 1 for an
       enable's rise and A = 0 for a disable's rise, 0 to Z), so each run gives both tables of
       its group and a disable's cell_rise always comes from its 0-to-Z run.
     - tests/test_three_state.py::test_ebufn_enable_and_disable_arcs,
       tests/test_three_state.py::test_written_disable_cell_rise_is_the_0_to_z_run
   * - S36
     - Aged ebufn_2's 1-to-Z disable jumped 11 ps on a current shoulder near 10% of its own value
     - high
     - Release at 10% of the fresh held current; disables held out inside every slew interval
     - tests/test_disable.py shoulder traces, the holdout run


13. Findings of step 7
======================

The findings below came from building dfrbp_1's delay arcs on 2026-12-21: a probe library of
dfrbp_1 (made-up values) read by signoff, `cinder-shift clock-edge-study` (performance report,
section 5.1), `cinder-shift constraint-cost` (section 6.2), dfrbp_1 swept alone at 0, 100 and
200 mV under /tmp, the full build and the CI sample. signoff's re-simulation hangs the point's
load on both outputs, starts from a DC point with a clear or a first clock edge, and takes a
clear or preset delay from the slowest of the four levels of CLK and D, which is what the decks
measure.

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 42 25

   * - Id
     - Finding
     - Severity
     - Fix
     - Covered by
   * - S25
     - With klu, the operating point of a latch set by ``.ic`` prints "Dynamic gmin stepping
       failed"
     - medium
     - A probe deck with ``.ic`` on dfrbp_1's slave node (net5) alone printed the warning at
       every operating point with klu and none with the default solver, and the trouble filter
       rejects it. The flip-flop decks leave klu off (deck.CLOCK_EDGE_OPTIONS, applied by
       sessions.deck_options to a cell with an ff group), as the path decks do, and set both
       latches consistently.
     - tests/test_flop_arcs.py and tests/test_constraint.py::test_deck_options_leave_klu_off
   * - S26
     - With CLK high, the slave node alone does not set the stored state
     - high
     - ``.ic`` on net5 = 1.2 V with CLK = 1 and D = 0 left Q at 0 after the operating point,
       because the transparent slave follows the master, which held 0. kits/ihp-sg13g2.toml
       names both latch nodes ([latches]), and logic.FlipFlop.latch_levels gives the master the
       stored level while CLK is high and D's level while it is low. A Q that is not at its
       stored level before the edge fails the deck's settle check.
     - tests/test_flop_arcs.py (latch levels of every case, and the verdicts at the smallest and
       largest slew)
   * - S27
     - A reset costs as much as a short tran
     - medium
     - The ``.ic`` levels are parameters, and a reset sets them. On dfrbp_1 a reset took 0.1 to
       0.2 s of CPU (the clock edge study and a deck of 40 input charge trans) against about
       0.3 s for a tran at the smallest slew and load. deck.block_lines groups each loop's trans by their latch
       levels, a reset each group.
     - tests/test_flop_arcs.py (one reset per latch level group)
   * - S28
     - D held from the operating point is not D set long before the clock
     - medium
     - Two master latch nodes (net7 and net9) float while CLK is low, and their operating point
       values differ from those a D edge leaves. D held from time zero gave clock to Q up to
       0.87 ps off the value of any lead from 0.5 to 2 ns. A clock tran moves D 1 ns before the
       clock crosses its threshold (deck.CLOCK_DATA_LEAD_S), from which every longer lead stays
       within 0.1 ps at the smallest and largest clock slew, and the one-edge deck then agrees
       with the two-edge deck of flop.py within 0.131% at the kit's four corner points (at the
       deck's own chgtol of 1e-15, S31).
     - tests/test_clock_edge.py on tests/cases/clock_edge/corners.txt (clock edge study,
       performance report, section 5.1)
   * - S29
     - Q and Q_N switch in the same tran, and measuring each group alone doubles dfrbp_1's cost
     - medium
     - The Q_N groups follow the Q groups of the same related pin (cells.lead_groups): their
       runs measure both outputs (deck.partner_runs), the grid rounds split both groups where
       either misses, and holdout holds out both groups' points in the same trans.
     - tests/test_flop_arcs.py (partner keys and the clear deck measuring both outputs)
   * - S30
     - The sweep ran again the points that the last grid rounds had run at 0 V and the largest
       shift
     - medium
     - The sweep takes those results from the grid rounds (GroupGrid.simulated) and runs the
       points at the other shifts alone, the charge point of a cell at every shift. The values
       are the same as runs of its own, because every tran starts from its own operating point.
       dfrbp_1 swept alone at 0, 100 and 200 mV gave the same sweep.json tables with and without
       it, to the last digit, and so did the full build's 224,280 sky130 table values against the
       build before it. The sweep command, its grid rounds read from the cache, took 3.8
       CPU-minutes, against 9.1 for the sweep stage without it.
     - tests/test_flop_arcs.py (a sweep with the rounds' runs equal to one without)
   * - S31
     - A looser trtol on the clock edge deck misses a quarter of the bound on transitions
     - medium
     - The clock edge study ran the one-edge deck at trtol 0.15, 1 and 7 at the kit's four corner
       points, at 0 and 200 mV, on the clock and clear trans. Delays moved by at most 0.08 of the
       arc bound at trtol 1 and 0.18 at trtol 7, but transitions at 1 fF, on the 2 ps floor of
       the bound, moved by up to 0.31 and 1.56 of it. The rule keeps the loosest setting within a
       quarter of the bound, so the deck keeps trtol 0.15, and the 25 to 50% less CPU a tran of
       the looser settings is not taken. The lever the plan counted on for CI is therefore lost.
       The same rule over chgtol 1e-16 and 1e-15, at trtol 0.15, keeps 1e-15, about a fifth less
       CPU a tran (a trial before the study moved no delay by more than 0.04 of the bound and no
       transition by more than 0.24).
     - clock_edge.choose_setting and its tests in tests/test_clock_edge.py (performance report,
       section 5.1)
   * - S32
     - A planted fault's copy of the project re-simulated every held-out session
     - high
     - Each deck includes its netlist by absolute path, and the cache key hashed the deck, so
       the copy that signoff's faults check builds in found none of the CI sample's sessions
       and ran them again with one job. With dfrbp_1 in the sample that is about 16 CPU-minutes
       a fault whose build runs the holdout, and two do. The key now hashes the deck with the
       netlist's path cut to its name (the netlist enters by its contents), and a session cached
       under the former key is still read.
     - tests/test_spice.py::test_a_copy_of_the_project_elsewhere_finds_the_cache and
       tests/test_spice.py::test_a_session_cached_under_the_former_key_is_read
   * - S33
     - The swapped rise and fall fault broke on a group with one delay table
     - medium
     - The patch exchanged the dVth terms of cell_rise and cell_fall on every arc, and a clear or
       preset group has only one of them, so the fault's build failed in the fit and signoff
       counted no catch (make all of 2026-12-21). The patch now exchanges them on arcs that have
       both tables, which leaves inv_8 out of write as before.
     - signoff's faults check of sky130_hd_ci, in CI
   * - S34
     - The CI sample's list was read whole, shift range and all
     - low
     - mapping.ci_sample took every line of cells/sg13g2_ci.txt as a cell name, so the line that
       gives dfrbp_1 its own shift range named no cell, and paths.configuration took the CI
       sample's sg13g2 library for a full one. It takes the first word of a line. No cell was left
       out, so no pending row was misnamed.
     - tests/test_paths.py::test_the_configuration_follows_the_cells_held_or_left_out
   * - S35
     - CI holds dfrbp_1's delay arcs on 2 cores with no room left for step 8
     - high
     - `taskset -c 0,1 bash .ci/run` on a clean clone of 70fe164 with an empty HOME took 49.7
       minutes of wall and 90.1 CPU-minutes (performance report, section 6). For part of it a
       CI run on the other six cores and the report builds shared the machine. dfrbp_1's grid
       rounds, sweep and holdout took 42.1 core-minutes of the CI sample. The faults check took
       2.3 minutes in place of 7.8 once its copies found the cache (S32), and pytest ran beside
       the CI sample. That run stopped at its last step, compare-signoff, which could not place
       dfrbp_1's items; 88f0969 mends it, and its clean-clone run on six cores was green in 25.1
       minutes. Step 8's estimate from the measured probe and searches adds 85 to 152
       CPU-minutes, so CI would take 97 to 134 minutes, and the report names no saving that
       brings it under 50.
     - the 2-core CI run of the performance report, section 6, and section 6.2


14. Findings after step 7
=========================

The findings below came from the project's CI run of d5cafcb on another machine, which failed,
from the written sg13g2 libraries read against the specification's list of groups, and from
ngspice runs of ebufn_2's disable deck at TE_B slews between the index points.

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 42 25

   * - Id
     - Finding
     - Severity
     - Fix
     - Covered by
   * - S37
     - In CI, committed-paths and signoff each extracted the sky130 netlists at once, and Magic
       failed on mux2_1
     - high
     - The pair runs with ``-o netlists`` after one ``make netlists``
     - clean-clone CI runs
   * - S38
     - sg13g2 libraries had no pg_pin, voltage_map or related supplies, as the kit's Liberty has none
     - low
     - Taken from the kit file's supplies; write refuses a library lacking them
     - tests/test_supplies.py, tests/test_liberty.py supplies section
   * - S39
     - ebufn_2's 1-to-Z disable, timed on the held source's current, dipped 2.4 ps at TE_B's ramp end
     - high
     - Timed on the channel current at Z, free of displacement current, with grid rounds on its slews
     - named held-out slews, tests/test_disable.py, tests/test_grid.py
