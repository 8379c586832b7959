.. design_review.rst  design-review findings and how each is covered

======================
Design review findings
======================

1. Purpose
==========

This table holds the findings of the design review held before design work (R1 to R13) and the
cases of a second review of the plan (C1 to C4), with how each is handled and what covers it.
Step numbers refer to the build order in the cinder-shift architecture, section 16.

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
     - spice.kit_environment sets PDK from the kit file, and PDK_ROOT, for every ngspice run. The
       cache key hashes the .spiceinit text and the OSDI libraries it loads.
     - Not covered yet (step 1), by an sg13g2 deck run with PDK=sky130A in the caller's
       environment
   * - R2
     - Yosys cannot map the adder to either aged library
     - high
     - Not built. The adder is to be mapped with abc -g, then by a techmap per kit with tied pins
       and extract_fa onto fa_1, and no cell may lie outside the library.
     - Not covered yet (step 3)
   * - R3
     - write runs before holdout but needs its verdicts
     - medium
     - write uses holdout.json when it is present and refuses one whose sweep hash differs. Without
       it, write warns and the library comment says that no held-out check has been run. holdout
       itself is not built.
     - Not covered yet (step 2)
   * - R4
     - holdout needs every method, and fit made only one
     - medium
     - fit computes every polynomial method into one fit.json, and --method with --anchored only
       selects the one that write uses. The Taylor expansion joins in step 2.
     - Not covered yet (step 2)
   * - R5
     - CI cannot end within 60 minutes with the full sweep
     - high
     - CI is to build the sample of sky130_hd_ci and sg13g2_ci afresh into build/ci and sign it
       off with [[rebuilt]] against lib/ci. sky130_hd_ci carries that entry. The CI script and
       sg13g2_ci are not written yet.
     - Not covered yet (step 1)
   * - R6
     - The dfrbp_1 session was never counted
     - high
     - The constraint search is not built. Every deck states its transient count in its title
       comment, and the sweep prints each deck's count before it starts.
     - Not covered yet (step 6)
   * - R7
     - Added grid points multiply the longest session
     - medium
     - grid.json records every sweep deck's transient count. sweep.plan_decks splits sessions by
       shift block and point, so no point is dropped. spice refuses a session above
       MAX_TRANSIENTS (6000).
     - Not covered yet (steps 3 and 7)
   * - R8
     - Planted faults re-run whole checks and sweeps in their copies
     - medium
     - Not built. Each [[fault]] build is to remake only what it touches, with --jobs 1.
     - Not covered yet (step 2)
   * - R9
     - ngspice keeps every run's vectors in memory
     - medium
     - The deck saves only pin voltages and input currents, and runs destroy all after each run.
       sessions.json records each session's peak memory (wait4), which caps the default --jobs.
     - Not covered yet (step 7)
   * - R10
     - min_pulse_width comes out too short at large slews
     - high
     - Inputs are clipped sums of ramps (deck.ramp_sum), so a short pulse becomes a triangle. A
       PWL warning fails the session (spice.trouble). The min_pulse_width comparison is step 6.
     - Not covered yet (step 6)
   * - R11
     - The reject rules fail normal three-state and sequential outcomes
     - high
     - sweep.check_results fails an output crossing before the input edge starts and an output
       that has not settled by the end of the window. A negative delay inside the window is
       accepted. Constraint probes judged by meas find at= are step 6.
     - Not covered yet (steps 4 and 6)
   * - R12
     - The anchor-dropped fault cannot fail on a value
     - high
     - The zero-shift test checks that both anchored fits return y0 exactly on a cubic series
       that the free quadratic misses by more than 1%. The report check of write --dvth 0 against
       the swept values is step 2.
     - tests/test_fit.py::test_anchored_methods_return_y0_exactly, and step 2 for the report
   * - R13
     - A warm cache hides faults in the parser
     - medium
     - The cache holds raw RESULT lines, parsed on every read. The key hashes the deck, the
       netlist, every included model file, .spiceinit, the OSDI libraries and ngspice -v.
     - Not covered yet (step 2)

3. Second review
================

A second review of the plan raised the four cases below. The arc bound named in C2 is the larger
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
     - Not built yet (the split is built). sweep.plan_decks splits the work of each cell by arc
       group, shift block and point. dfrbp_1 keeps its pending rows, and its sessions must be
       split this way and budgeted at 0.47 s a transient before step 5.
     - Not covered yet (steps 5 and 6)
   * - C2
     - A fit error above 155 mV, past the highest holdout shift, goes unseen
     - yes
     - Fixed. fit.fit_database records for every method the worst fit error over every swept
       shift, as a multiple of the arc bound. fit.misses lists each arc whose selected fit exceeds
       the bound, and write leaves that cell out.
     - tests/test_fit.py::test_misses_catch_a_cubic_bend_at_the_largest_shift and
       tests/test_fit.py::test_misses_pass_a_quadratic_series
   * - C3
     - Repeated nand3_1 inputs in the techmap switch several inputs at once
     - yes
     - Not built yet and listed. Unused nand3_1 inputs are to be tied to constant 1, so one input
       switches as characterised. The rule goes into the pending row of the adder.
     - Not covered yet (step 3)
   * - C4
     - Dropping one arc keeps the cell
     - yes
     - Fixed for the fit gate. cli.command_write collects the misses by cell and leaves the whole
       cell out when any of its arcs misses. The holdout gate will use the same rule.
     - Not covered yet (step 2)
