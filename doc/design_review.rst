Design review
=============

This page keeps each finding against the plan and against the landed tree,
with its failing case, the fix the project took, and the test or run of this
project that covers it. Findings 1 to 15 and 22 carry the numbers of the plan's
design review, which gives their failing cases; cases R1 to R4 came from
reading the plan and its specification; the two repair tables hold what reviews
of the landed tree found. A failing case is quoted as its review states it; the
last column names only tests and runs of this project. "Open" names what will
cover it; every open row has a row in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - Ten halvings of 0 to 200 fC leave a 0.195 fC bracket; at the slow corner
       sg13g2_dlhq_1's search ended at (6.641, 6.836] fC, so a confirmation at
       0.98 Qcrit could flip with no circuit fault.
     - high
     - Eight-point logarithmic scan, then bisection on a log scale until the
       bracket is under 0.5% of its upper end; the upper end is reported and
       both ends are confirmed in a fresh process.
     - tests/test_qcrit.py: test_threshold_just_above_final_lower_end,
       test_flip_inside, test_confirmation_that_does_not_hold_fails; every
       search of ``make study`` and of signoff's bench confirms its bracket.
   * - 2
     - A misspelt node (``x1.qnt``) and a failed ``meas`` both ran with exit
       code 0 and read as "no flip".
     - high
     - Every storage node must appear on a device line; every search step prints
       one parsed status line; an ngspice error, a missing or garbled line fails
       the run; "no flip" is confirmed by a 200 fC run that moves the node.
     - tests/test_qcrit.py: test_misspelt_node_fails (``qnt`` in
       sg13g2_dlhq_1), test_node_on_no_transistor_fails,
       test_failed_measure_fails, test_garbled_status_line_fails,
       test_tampered_trace_fails, test_no_flip_must_move_the_node.
   * - 3
     - The ihp-sg13g2 platform builds LIB_FILES from the kit's Liberty and
       ADDITIONAL_TYP_LIBS only; with ADDITIONAL_LIBS Yosys stopped at
       ``hierarchy -check``.
     - high
     - block/config.mk sets ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS; the
       first block run shows every aster cell in 1_synth.v.
     - closed: ``make block`` on 2026-12-20; its check "cells in the synthesis
       netlist" finds all six library cells in 1_2_yosys.v (this ORFS's name
       for the synthesis netlist), and tests/test_block.py fails a netlist
       without one.
   * - 4
     - Swapping A and BP of the asymmetric C-element still routed, passed LVS
       and the token bench.
     - high
     - The asymmetric cell's pins are block ports; the gate-level bench drives
       A = BP = 1, then BP = 0 (Q stays 1), then A = 0 (Q falls).
     - closed: ``make gate-level`` on 2026-12-20 passes 7 of 7 steps on the
       source and the routed netlist (three steps added by item 7 of the
       second repair, below), and signoff's ``faults`` check finds
       tests/faults/asym_swapped.patch caught by the bench's ``--check``,
       which prints "asym_steps_passed is 5 of 7" (``signoff run`` on
       2026-12-20).
   * - 5
     - At 0.85 s per transient the plan came to about 152 core-minutes, 76
       minutes on two cores, over CI's 60.
     - high
     - Extracted critical charge runs once, as signoff's bench; pulse benches at
       a 2 ps step, characterisation with ngspice's step control; fault commands
       work on stored inputs; the stages are counted in doc/budget.rst.
     - doc/budget.rst, from the CI run of this checkout; re-measured as each
       stage is added.
   * - 6
     - signoff's ``[[spec]]`` rows take one finite number, so an intact DICE that
       never flips fails its own row and QPAR is infinite.
     - medium
     - The bench prints 200 with ``qcrit_flipped = 0``; the DICE row's limit is
       set from its first result; QPAR is reported as a lower bound.
     - tests/test_qcrit.py: test_no_flip_sorts_above_every_value,
       test_least_in_both_orders; the DICE rows qcrit_dice (min 190 fC) and
       qcrit_dice_flipped (max 0, item 2 of the second repair) pass with 200
       fC and ``qcrit_flipped = 0`` at both corners, and the cut copy fails
       each (``signoff run`` on 2026-12-20). QPAR stays open with the ranking
       (plan:study:ranking).
   * - 7
     - The dlhq_1 search gave 9.59 fC at a 20 ps step where an integrator saw
       8.58 fC delivered.
     - medium
     - Pulse benches state a 2 ps maximum step once; each run measures the
       delivered charge through a zero-volt source and fails beyond 1%.
     - tests/test_qcrit.py: test_delivered_charge_against_hand_calculation,
       test_delivered_charge_tolerance (0.98% passes, 1.02% fails); every step
       of every search checks its delivered charge.
   * - 8
     - The power workload was defined by GATE and D, which a C-element lacks.
     - medium
     - A and B rise one after the other and fall one after the other, Q toggles
       at 100 MHz, 2 fF on Q, 50 ps ramps.
     - open: plan:bench:celement_ranking.
   * - 9
     - With no reset, every C-element of the gate-level pipeline starts and stays
       at X.
     - medium
     - Glue from sg13g2_stdcell holds both inputs of every stage's C-element low
       during reset.
     - closed: the gate-level bench resets the block and checks req_out and
       ack_out low before 16 tokens pass (``make gate-level`` on 2026-12-20,
       source and routed netlist).
   * - 10
     - The layout labels only ports, so the spacing tool cannot tell which
       diffusion is in1 or qint; the kit latch's ports are ordered Q D GATE.
     - medium
     - Net shapes come from a KLayout extraction of the GDS matched against the
       schematic; benches instantiate by the port names of the ``.subckt`` line.
     - tests/test_spacing.py (drawn pair at 0.500 and 0.505 um, the least of
       three nets in both orders, aster_latch_ref_1 against the hand
       calculation of 0.13 um); the benches instantiate by the ``.subckt``
       port names (aster_keeper/qcrit.py, ``deck``).

Second review
-------------

These cases were found by reading. R2 concerns the characteriser and R4 the
critical-charge bench; both are built, and the cases were simulated and fixed
there. R1 and R3 concern the block, and were closed when it was built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - no.
     - case
     - rule for the part
     - status
   * - R1
     - Cell Metal2 crosses the VDD rail. A power strap's via stack puts a Metal2
       pad on that rail; a cell placed under a strap with its crossing there is
       shorted to VDD, and the LEF's OBS cannot move a via that already exists.
       aster_latch_ref_1 crosses at x = 2.72 um (lo1) and 3.52 um (in1).
     - The block keeps double-height cells out of the strap via columns with
       placement blockages, and a check of the routed block finds no cell Metal2
       on a power via. doc/template.rst tells users the same.
     - closed: block/strap_blockages.tcl; ``make block`` on 2026-12-20 finds
       159 cell Metal2 shapes, none within 0.21 um of a power via's Metal2, and
       tests/test_block.py holds a case at the spacing and 5 nm inside it.
   * - R2
     - At the bare capture limit the storage loop starts near its balance point
       and Q settles late, while timing analysis adds the table's D to Q delay.
     - Setup is the least time at which the value is captured and Q's delay is
       within 10% of its table value; if signoff refuses that value, a 'tool:'
       row says so.
     - fixed in the characteriser (doc/characterisation.rst): setup, and the
       minimum pulse width of GATE, are taken where the captured value's delay
       is within 10% of its table delay. signoff's ``arcs`` check accepts the
       values at both corners: the cell works at each and is disturbed 30%
       short of it. The case held for the plan: on aster_latch_ref_1's
       extracted netlist (typ_1p20V_25C, 18.6 ps edges) the bare capture limit
       is 15.3 ps, where Q comes 110.6 ps after D against a table delay of 82.9
       ps; at the stated 19.0 ps it comes after 89.1 ps
       (tests/test_setup_rule.py keeps the case; the figures are its printout
       under ``make test`` on 2026-12-19, with the characteriser's 50 ps step
       and interpolating search).
   * - R3
     - The fourth C-element raises the output request before it opens the fourth
       latch, so a receiver sampling on the request takes the old token.
     - The output request is delayed past the slowest data arrival at every
       corner, checked on the routed block; the sender holds data until the
       acknowledge falls.
     - closed: ``make handshake`` on the routed block of 2026-12-20 gives a
       request margin of 0.948 ns (typ_1p20V_25C) and 1.545 ns (slow_1p08V_125C) and no negative setup
       margin; doc/block.rst states both rules.
   * - R4
     - A strike on a keeper or clocked-stack node can flip the state node and Q
       while the struck node itself recovers, so "struck node and Q both
       crossed" reports no flip.
     - A flip is decided from the settled Q and the cell's main state node,
       against their values before the pulse, whichever node was struck; a test
       strikes a stack node that recovers.
     - fixed in the bench: aster_keeper/qcrit.py decides a flip from Q and the
       main state node; tests/test_qcrit.py,
       test_stack_node_that_recovers_counts_as_flip, strikes the stack node k of
       tests/cases/stack_latch.spice, which flips the latch at 12.015 fC and
       returns to 0 V itself (typ_1p20V_25C; the test's printout under ``make
       test`` on 2026-12-19).

Third round of the plan's review
--------------------------------

Findings 11 to 15 of the plan's review after the first landing. Each fix is in
the plan; this table says where the project stands.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - no.
     - failing case
     - fix
     - status
   * - 11
     - ORFS removes the matched delay: remove_buffers in global placement and
       Yosys's mapping drop the buffer chain of the output request.
     - keep attribute in the RTL, set_dont_touch before global placement, and a
       check that reads every chain instance back from 6_final.odb, with a case
       where one is missing.
     - closed: ``make block`` on 2026-12-20 finds 8 of 8 chain instances in
       6_final.odb; a trial without the keep attribute and set_dont_touch lost
       all eight (doc/block.rst); tests/test_block.py fails a case with one
       missing and one with another cell in its place.
   * - 12
     - The budget did not add up: about 580 searches and Liberty of 13 cells
       came to about 61 minutes on two cores.
     - targets of 3 core-seconds a search and 80 core-seconds a latch and
       corner.
     - covered here: doc/budget.rst recounts with the plan's formula from the
       CI run on two cores. The characterisation meets its target; the search
       does not (plan:budget:qcrit_search).
   * - 13
     - A larger D capacitance could fail signoff's arcs check.
     - state the larger value only where signoff's capacitance item passes.
     - covered here: the Liberty states the transparent 6.144 fF (typical) and
       6.183 fF (slow), and the capacitance items pass (doc/characterisation.rst,
       Pin capacitance); tests/test_characterise.py,
       test_pin_capacitance_takes_the_larger_state_in_both_orders.
   * - 14
     - A C-element without its keeper holds while its inputs disagree and flips
       at a few femtocoulombs; a test that demands a guard failure or a flip at
       the first scan point fails on a correct bench.
     - the test expects a finite flip below the intact cell and below 1.5 times
       C_x times the trigger threshold.
     - covered: tests/test_celement.py,
       test_keeperless_copy_flips_below_the_cell_and_the_hand_figure, on
       tests/cases/muller_keeperless.spice: 13.13 fC against the intact cell's
       25.67 fC on x and the hand figure of 14.52 fC. The C-element's held
       state is written (both inputs at the state, then one moved), not an
       operating point, because with the inputs apart a keeper-less copy has
       no DC state to hold (doc/qcrit.rst).
   * - 15
     - Same-sign pulses on the kit latch's qint and qint_b pair push one node
       towards a flip and the other away.
     - each node of a pair gets the polarity that pushes it away from its held
       value.
     - covered: the two-node study gives each node the polarity that pushes it
       from its held value (aster_keeper/qcrit.py, pair_strikes);
       tests/test_qcrit.py, test_pair_polarities_in_both_orders (DICE and
       sg13g2_dlhq_1, each pair named in both orders) and
       test_pair_search_in_both_orders (sg13g2_dlhq_1's qint and qint_b
       struck in both orders give 6.777 fC per node).

Fourth round of the plan's review
---------------------------------

Findings 16, 17 and 22 of the plan's design review, after the third landing.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - no.
     - failing case
     - fix
     - status
   * - 16
     - The plan still gave the characteriser's first maximum step (a
       twentieth of the input transition), which cost 577 core-seconds a
       latch corner, where the project had moved to 50 ps.
     - The plan states the 50 ps step and its measured effect.
     - covered: doc/characterisation.rst states the 50 ps step and what it
       moved against the earlier limit (0.5 ps of delay, 1.7 ps of slew);
       aster_keeper/characterise/bench.py, MAX_STEP.
   * - 17
     - The budget added up only at unmeasured targets: at 5.0 core-seconds a
       search and 94 a latch corner, thirteen cells need about 69 minutes on
       two cores.
     - Cheaper searches (the towards-rail stop, one process a cell, the
       interpolating bisection) and characterisation, measured on two cores.
     - open: the towards-rail stop is built (finding 22); one process a
       cell, the interpolating bisection and the characteriser's cost are
       not, and signoff/pending keeps plan:budget:qcrit_search and
       plan:budget:characterisation with the two-core figures of
       doc/budget.rst.
   * - 22
     - The towards-rail rule's reasons were wrong (a stack node with only
       PMOS diffusion can collect only its towards-rail polarity), though
       its result held.
     - The rule is stated with its measured reason and the one-diffusion
       stack nodes named.
     - covered: doc/qcrit.rst (Strikes towards a rail) with
       ``probes/towards_rail_scan.py`` on the extracted netlists of the five
       central cells at both corners (2026-12-20): 96 strikes towards their
       rail, none flipped at any scan point; tests/test_qcrit.py,
       test_towards_rail_ends_at_the_top (0.119 V inside the band and 0.121
       V outside, both polarities), test_towards_rail_must_push_the_node,
       test_towards_rail_that_flips_at_the_top_gets_the_search,
       test_full_search_no_flip_sorts_before_towards. The input-stack
       nodes of the same finding are item 6 of the second repair.

Repair of the landed tree
-------------------------

A review of the landed tree found these faults by reading and from the budget.
Each was fixed at its cause.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - item
     - failing case
     - fix
     - covered by
   * - 1
     - The bench never checked that the cell holds the written state. A latch
       with its GATE sense inverted follows D, nothing flips, and the row reads
       "no flip up to 200 fC", which passes the specification's minimum.
     - Q and the state node must lie within 10% of the supply of their rails,
       at 30 ps and throughout the first 50 ps, in every step, or the search
       fails naming the cell, node and state; the same for C-elements, with
       their inputs disagreeing.
     - tests/test_qcrit.py: test_latch_with_inverted_gate_fails
       (tests/cases/inverted_gate_latch.spice), test_held_state_band (0.119 V
       passes, 0.121 V fails, on each of the six readings),
       test_held_state_follows_the_senses,
       test_celement_holds_while_its_inputs_disagree (tests/cases/muller_keeper.spice),
       test_celement_that_follows_its_inputs_fails (tests/cases/and_as_muller.spice).
   * - 2
     - waves.excursion read a window with no sample as 0 V, "Q kept its
       value"; hold_search called an unsimulated point a failure when the D
       edge fell before t = 0; the study printed a flip at the lowest scan
       point as 0.10 instead of "<= 0.1".
     - excursion interpolates its window's ends and fails on a window outside
       the waveform; every edge of a constraint search starts after 0.2 ns of
       quiet time, so every bracket end is simulated; the bench prints
       ``qcrit_first_point`` and the study carries the outcome.
     - tests/test_characterise.py: test_excursion_window_past_the_end_fails,
       test_excursion_between_two_samples, test_both_edges_simulated_at_every_gap;
       tests/test_study.py: test_each_outcome_reaches_the_table (all three),
       test_garbled_bench_log_fails, test_missing_run_fails.
   * - 3
     - The project tested OpenSTA and Yosys reading its Liberty, and the probes
       ran and parsed the kit's DRC deck: checks that signoff makes.
     - Both tests removed; the probes only draw their layouts, and
       doc/layout.rst names the run that made its counts.
     - the removal itself (tests/test_liberty.py, probes/).
   * - 6
     - Internal energy of D while the latch is closed: 0.00022 fJ in the
       Liberty against 0.1156 fJ in signoff's run. The characteriser measured
       both D edges with 0 stored, where the two edges cancel; signoff takes
       each edge away from the stored value.
     - D rises with 0 stored and falls with 1 stored; the sum is now 0.1155 fJ
       (typical) and 0.0934 fJ (slow) against signoff's 0.1156 and 0.0924 fJ.
     - tests/test_characterise.py,
       test_closed_latch_d_energy_against_junction_and_overlap_charge: the fall
       energy against the hand calculation of T1's junction, overlap and
       wiring charge to VDD (1.201 fJ against 1.220 fJ).
   * - found here
     - The energy window of a rising Q ended 1 ns after the input edge, before
       Q had settled under 108 fF, so rise_power of D to Q at 18.6 ps and
       108 fF read low: 1.3 fJ where it is 5.4 fJ at the typical corner, and
       -17.2 fJ where it is 3.9 fJ at the slow one.
     - Each energy window runs from the start of its input edge to the start
       of the next edge.
     - signoff's ``arcs`` energy items at both corners; the rebuilt Liberty
       (doc/characterisation.rst).
   * - found here
     - Leakage was read from a transient 7 ns after D moved. In
       aster_latch_cascst_1 with 0 stored, GATE low and D high, a stack node
       that a device charges in its subthreshold region was still settling
       then: the Liberty said 2351 pW where signoff's operating point gives
       362.7 pW (typical), and the arcs check failed.
     - Each leakage state is an operating point of its own deck, with node
       sets on Q and the cell's main state node for the stored value.
     - signoff's ``arcs`` leakage items of all three latches at both corners;
       tests/test_characterise.py, test_missing_or_garbled_leak_line_fails.

   * - found here
     - A storage node that is a port of the cell (Q of a test C-element) was
       struck as xcell.Q, which inside the subcircuit is a new, empty node:
       ngspice failed with "timestep too small" only because the node floated,
       and a floating node with a path would have read as "no flip".
     - The node check refuses a port as a storage node.
     - tests/test_celement.py, test_port_is_no_strike_node.

Second repair of the landed tree
--------------------------------

A review of the tree at 3399653 (reading, separately written ngspice decks and
planted faults) found these holes. Each was fixed at its cause; the last
column names the test or run that shows it fixed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 29 30

   * - item
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The status line was read with ``float()``, which takes "nan"; every
       comparison with nan is false, so a step of nan values passed the charge
       check, the held-state check and the flip decision as "holds", and an
       all-nan run read "no flip up to 200 fC" and passed qcrit_ref.
     - high
     - Every value of a status line must be finite or the run fails; the
       study's reader of signoff's log and values.csv refuses non-finite and
       unparsed values too.
     - tests/test_qcrit.py: test_non_finite_value_fails (nan, inf, -inf in
       each of the charge, held-state, flip and struck-node fields),
       test_all_nan_step_fails, test_non_finite_partner_value_fails;
       tests/test_study.py: test_non_finite_signoff_value_fails,
       test_garbled_bench_log_fails.
   * - 2
     - A DICE that first flips at the 200 fC scan point with a threshold of
       195 fC is bisected between 67.5 and 200 fC, prints
       ``qcrit_fC = 195`` and ``qcrit_flipped = 1``, and passes qcrit_dice's
       minimum of 190 fC.
     - high
     - A second row, qcrit_dice_flipped, holds ``qcrit_dice.qcrit_flipped``
       to a maximum of 0; qcrit_dice's reason says only what its minimum
       holds; the cut-coupling fault is a [[fault]] of each row.
     - tests/test_qcrit.py: test_flip_near_the_top_prints_flipped (195 and
       199.9 fC print 1 above 190 fC, 200.1 fC prints 0); signoff's
       ``spec`` (qcrit_dice_flipped at both corners) and ``faults``
       (dice_cut_flipped) in ``signoff run`` on 2026-12-20.
   * - 3
     - The bench holds a latch's state from an operating point, which leaves
       the cascode ST latch's feedback stack node fb1 at 0.19 V, where a
       write by GATE falling leaves it at 0.44 V 0.4 ns later; the least
       critical charge with a written state was about 2.5% lower.
     - medium
     - The bench can write a latch's state through its own inputs
       (``aster-keeper qcrit --written``, ``make written``): GATE falls at 0.2
       ns, D moves at 0.4 ns and the strike comes at 0.6 ns. The
       specification's rows hold the operating-point figure; doc/qcrit.rst
       gives both figures of every latch.
     - study/qcrit_written.md (``make written`` on 2026-12-20);
       tests/test_qcrit_second.py: the written case of
       test_second_deck_agrees_with_the_search and
       test_written_state_lowers_the_cascode_figure, on a separately written
       deck; tests/test_qcrit.py: test_written_latch_is_opened_then_closed_then_moved,
       test_written_state_is_for_latches_only; tests/test_study.py: the
       written-table tests.
   * - 4
     - tests/test_dice_write.py could not fail: with the write devices renamed
       the substitution changed nothing, every width wrote, and only the
       full-size write was asserted.
     - medium
     - The test asserts that each run scales all the devices of its group,
       that a fiftieth of their width cannot write, and that the least
       multiplier that writes is at most 0.5 for the eight write gates and
       0.8 for the four write-net inverters.
     - tests/test_dice_write.py, with D driven by sg13g2_buf_1 (least writing
       multiplier 0.425 to 0.452 for the write gates and 0.693 to 0.737 for
       the write-net inverters, for both values at slow_1p08V_125C).
   * - 5
     - tests/test_spacing.py did not pin the polarity-to-device sense: with
       NMOS and PMOS exchanged in collecting_spacing, every assert held.
     - medium
     - The test asserts the two collecting-drain distances of sg13g2_dlhq_1's
       pair.
     - tests/test_spacing.py, test_collecting_drains_in_both_orders: 1.052 um
       (qint NMOS to qint_b PMOS) and 1.422 um (qint PMOS to qint_b NMOS),
       both read off the kit's drain boxes (doc/spacing.rst); with the sense
       exchanged in a scratch copy it fails.
   * - 6
     - The C-element's input-stack nodes p1 and n1 were outside the storage
       list, although a negative strike on n1 pulls x past VDD/2 at
       slow_1p08V_125C (finding 22 of the plan's review).
     - medium
     - p1 and n1 are storage nodes of both C-elements, and the kit latch's
       input-stack nodes net4 and net7, with its feedback-stack nodes net8 and
       net9, are storage nodes of sg13g2_dlhq_1. The library's latches write
       through transmission gates and have no input stack.
     - every search of ``make study`` and of signoff's bench qcrit_celement
       strikes p1 and n1 (study/, 2026-12-20); doc/qcrit.rst gives their
       figures.
   * - 7
     - With BP tied high, and with aster_muller2_cascst_1 in the asymmetric
       cell's place, the gate-level bench passed 4 of 4 asymmetric steps on
       the source and the routed netlist.
     - high
     - Three steps added: from Q = 0, A = 1 with BP = 0 keeps Q at 0; A = BP
       = 1 raises Q; A = 0 with BP = 1 lowers it. The asym_swapped fault's
       printout is now "asym_steps_passed is 5 of 7".
     - tests/test_gate_level.py, test_asymmetric_fault_in_icarus:
       tests/faults/asym_swapped.patch (5 of 7), asym_bp_high.patch (6 of
       7) and asym_symmetric.patch (6 of 7) on the source netlist; ``make
       gate-level`` passes 7 of 7 on the source and the routed netlist, and
       the routed netlist with BP tied high or the symmetric cell in place
       gives 6 of 7 each (one run of the bench on edited copies of
       6_final.v, 2026-12-20).
   * - 8
     - handshake.check_routes had no failing test.
     - medium
     - Cases of the req_out path with one matched-delay stage dropped, two
       of its stages reordered, and two pipeline stages' controls reordered.
     - tests/test_handshake.py, test_request_route_refused (each raises
       HandshakeError; with the ordered comparison made a set comparison in
       a scratch copy, both reorder cases fail).
   * - 9
     - The pulse-width test recomputed ``larger`` itself; liberty_cell's own
       choice of the longer pulse was never called.
     - low
     - The test builds a whole cell with liberty_cell from round job results,
       writes its Liberty and reads min_pulse_width back, with the falling
       pulse the longer at one transition and the rising at the other.
     - tests/test_characterise.py, test_pulse_width_takes_the_larger_edge
       (fails with the smaller taken, with the rising pulse only, and with
       the transitions swapped, each in a scratch copy).
   * - 10
     - Figures and dates that disagreed with the committed files:
       qcrit_st's reason (12.54 fC against the table's 12.59),
       doc/characterisation.rst (231.5 and 374.9 ps against lib/'s 231.6
       and 375.0), doc/qcrit.rst (a run date and which benches CI reads
       from signoff).
     - low
     - Each figure taken from the committed file, with the run that made
       it.
     - the files themselves: signoff/aster.toml, doc/characterisation.rst,
       doc/qcrit.rst.
   * - 11
     - This page said that reviewers worked cases; README called the
       schematics written by hand; doc/block.rst quoted a sum of two OpenSTA
       paths from an earlier floorplan and off-grid pin counts from trials
       with no run named; README named this machine's default kit.
     - low
     - Runs are named with their command and date, or dropped: the trial
       pin counts are gone, and the sum of the two paths is now a test on
       the routed block of ``make block``.
     - README, this page, doc/block.rst.

Characteriser repair
--------------------

The same review of 3399653 found these holes in the characteriser, and a draw
of planted faults (seed 20261220, 8 of 16 candidate mutants) left one
survivor, item 5. Findings 18 and 21 of the plan's review are covered by items
1 and 2.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 29 30

   * - item
     - failing case
     - severity
     - fix
     - covered by
   * - 1, finding 18
     - D to Q fall_power at 18.6 ps and 108 fF read well below its 1 fF value
       at slow_1p08V_125C (aster_latch_ref_1 7.60 against 11.64 fJ): the
       fall's window opened while the previous rise still drew current, and
       that current was taken off as standing over the whole window; the
       windows were 2.1 ns long whatever the load. A rule that waits for
       leakage itself would fail aster_latch_cascst_1, whose stack node
       charges in subthreshold.
     - high
     - Windows where Q moves are 20 ns per pF of load longer; the held
       state's operating-point supply current is taken off over the window;
       a window where Q moves fails when more than 1% of its mean current is
       left at its end beyond that leakage. Windows where Q holds are noted,
       not failed, where they pass 1% (signoff/pending,
       plan:char:passive_window_tail).
     - tests/test_characterise.py: test_window_that_has_not_settled_fails
       (0.99% passes, 1.01% fails, both signs), test_energy_less_its_leakage,
       test_window_reads_its_energy_and_end, test_window_grows_with_the_load,
       test_window_where_q_holds_is_noted_past_the_share; ``make lib`` on
       2026-12-20 and its table in doc/characterisation.rst (Energy windows):
       11.64 / 11.95 fJ at 1 / 108 fF; signoff's ``arcs`` (240 of 240).
   * - 2, finding 21
     - GATE's rise_power and fall_power had no ``when`` while the GATE to Q
       energy already held the GATE edge; OpenSTA adds such a group at full
       activity on top of the output arc.
     - high
     - An input pin carries energy only for the edges that leave Q
       unchanged: D ``when "!GATE"``, GATE's fall without condition, GATE's
       rise ``when "D&Q | !D&!Q"``; A of the asymmetric C-element in two
       output groups, one per state of BP.
     - tests/test_power_check.py: OpenSTA's report_power against ngspice's
       supply power of one stimulus on aster_latch_ref_1, 1.131 with the old
       Liberty and 1.068 with the new (limit 10%), and the move that a GATE
       rise charged at every edge makes; tests/test_characterise.py,
       test_input_pins_carry_only_edges_that_leave_q.
   * - 3
     - At 1.263 ns min_pulse_width of GATE is 2.105 ns, the narrowest pulse
       that the ramp allows: the search stopped at its floor.
     - medium
     - A search that ends at its floor returns its value marked as a bound,
       and the characteriser prints so; doc/characterisation.rst says that
       the 1.263 ns value is a bound.
     - tests/test_characterise.py, test_pulse_search_at_its_floor_says_so;
       ``make lib`` on 2026-12-20 prints the bound for every latch at 1.263
       ns.
   * - 4
     - A falling with BP high lowers Q of aster_muller2_asym_1, but no
       transient or ``when`` covered it; muller.py's docstring said A lowers
       Q only with the other input low.
     - medium
     - The states of the other input in which an input lowers Q follow from
       the statetable; A's fall is measured with BP low and with BP high and
       written as two arcs, ``!BP&Q`` and ``BP&Q``; the Verilog model takes
       the slower.
     - tests/test_celement.py: test_fall_sides_follow_the_statetable,
       test_a_fall_tables_follow_the_state_of_bp (both orders),
       test_asymmetric_liberty_cell; signoff's ``arcs`` simulates both arcs
       (240 items, ``signoff run --only arcs,liberty,logic,rebuilt`` on
       2026-12-20).
   * - 5
     - The ST latch's hysteresis pair narrowed (XMN5 0.50 to 0.30 um, XMP5
       0.74 to 0.37 um, schematic and generator alike) passed every check;
       qcrit_st read 15.50 / 12.54 fC.
     - high
     - A ``[[bench]]`` per Schmitt trigger (aster_latch_st_1,
       aster_latch_cascst_1 and the C-element's output trigger) measures its
       two switching thresholds on signoff's extracted netlist at both
       corners, and ``[[spec]]`` rows hold each hysteresis from below; the
       mutant is tests/faults/st_narrow_hysteresis.patch with a
       ``[[fault]]`` on hysteresis_st.
     - signoff's ``spec`` rows hysteresis_st (min 280 mV), hysteresis_cascst
       (281 mV) and hysteresis_celement (178 mV), each 5% below the least
       extracted figure of ``aster-keeper hysteresis`` on 2026-12-20 (295.72,
       295.80 and 188.13 mV at slow_1p08V_125C); the mutant gives 271.07 and
       235.23 mV extracted, and signoff's ``faults`` check finds it caught
       (``signoff run`` on 2026-12-20); tests/test_hysteresis.py, with a second
       computation by DC sweeps within 0.16 mV.

The ST and cascode ST latches
-----------------------------

What building the two Schmitt-trigger latches showed against the plan and the
paper. Neither is a fault of the plan's checks; both change what a reader of
the plan should expect.

.. list-table::
   :header-rows: 1
   :widths: 30 34 36

   * - expectation
     - what the cells show
     - run
   * - The paper finds in1 the weakest node of every Schmitt-trigger latch.
     - In both SG13G2 cells nq is the weakest node (a negative strike with 0
       stored); in1's critical charge about doubles over the reference
       latch's, since it now drives four trigger gates, and the trigger's
       output node becomes the limit.
     - ``aster-keeper qcrit`` on both netlists at both corners, 2026-12-19
       (study/).
   * - The cascode ST latch costs area over the reference latch (the paper:
       about 10%).
     - In the double-height template it is 0.90 times the reference latch's
       area: its feedback is one stacked chain that shares the in1 column,
       where the reference needs I2, T2 and a third net across the middle
       rail. The ST latch is 1.20 times.
     - ``make study`` size table, 2026-12-19.

The DICE latch
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 34 36

   * - case
     - what was done
     - covered by
   * - The write must overpower the interlock at the slow corner, or the
       latch cannot be written at all there.
     - Write gates at the base transmission-gate sizes, fed by inverters at
       the base inverter sizes; each write gate fights one interlocked device
       of its node until the ring turns over.
     - tests/test_dice_write.py: with D from sg13g2_buf_1, a 2 ns write still
       turns the cell over at 0.452 times the write gates' width and at 0.737
       times the write-net inverters', for both values at slow_1p08V_125C
       (doc/sizing.rst).
   * - A _1 driver on D could not write a 1 over a stored 0: D fed two write
       gates against the ring.
     - D drives only input inverters; db and d_buffered feed the write gates.
     - Rows dice_write_buf, dice_write_inv, dice_write_st, both corners.
   * - A DICE whose one cross-coupling is cut (node x2's pull-up and pull-down
       both driven from x1) still passes DRC and LVS against its own
       schematic, and only its critical charge shows the fault.
     - tests/faults/dice_cut.patch cuts it in the schematic and the generator
       alike; the specification's row qcrit_dice holds the intact cell above
       its minimum, and the study measures the cut copy beside it.
     - signoff's ``faults`` check ([[fault]] with fails = "spec:qcrit_dice");
       the study tables' fault-copy rows on both netlists at both corners.
   * - The intact DICE never flips from any one of its storage nodes up to 200
       fC, so its row needs a number (finding 6).
     - The bench prints 200 with ``qcrit_flipped = 0``; the row's minimum is
       set below the first measured extracted result.
     - signoff's ``spec`` check, qcrit_dice at both corners.
