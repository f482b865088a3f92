CI budget
=========

CI (``bash .ci/run``) must end within 60 minutes, on machines that may have
only two cores. The plan counts each stage in simulations and core-minutes
(finding 5 of the design review); this page puts the measured cost of each
stage beside the plan's target.

Measured runs
-------------

Both runs are ``bash .ci/run`` on a fresh clone of this checkout (commit
"Makefile: signoff judges the views that make views built") with an empty HOME,
on 2026-12-19, run side by side on this 8-core machine: one limited to two
cores with ``taskset -c 0,1``, the other to the remaining six. Times are from
the stage marks that .ci/run prints.

===============================================  ==========  ==========  ===========================
stage                                            2 cores     6 cores     plan target (core-minutes)
                                                 (s)         (s)
===============================================  ==========  ==========  ===========================
tools check, ``make setup`` (pip install)        35          35          6, with generation and
                                                                         extraction
``make test`` (142 tests, with GDS and           49          45
extraction)
views from source: GDS, LEF, extraction,         571         236         17 for Liberty of 13 cells
Liberty at both corners, Verilog                                         at 2 corners
``signoff run`` (DRC, LVS, PEX, LEF, logic,      89          37          30, with its bench and the
Liberty, arcs, abutment, rebuilt, and the                                faults
critical-charge bench at both corners)
``make study``: critical charge on the           197         92          14 on the schematics of 6
schematics at both corners, sg13g2_dlhq_1                                cells at 2 corners
extracted at both corners, tables
``make report``: sg13g2_dlhq_1 characterised     341         141         (not in the plan)
at the typical corner
whole run                                        1282        586         about 80 (40 to 45 minutes
                                                 (21.4 min)  (9.8 min)   on two cores)
===============================================  ==========  ==========  ===========================

Cost of one search and one characterisation
-------------------------------------------

==========================================  ==================================================
figure                                      measured
==========================================  ==================================================
critical-charge search (scan, bisection     13.5 simulations and 7.0 core-seconds on average,
and confirmation, one node, polarity and    over the study's 80 searches (the qcrit runs of
state)                                      ``make study``, 8 cores, 2026-12-19: 1,080
                                            simulations, 562 core-seconds); a search
                                            that flips runs 18 simulations, one that does
                                            not flip 9
critical charge of one cell at one corner   8 (sg13g2_dlhq_1) or 12 (aster_latch_ref_1)
                                            searches, about 55 or 85 core-seconds
characterisation of one latch at one        350 transients in 37 jobs; 577 core-seconds
corner                                      (``make lib verilog`` on 8 cores, 2026-12-19:
                                            1,153 core-seconds for both corners, 106 s and
                                            113 s of wall time)
==========================================  ==================================================

The characterisation is far over the plan's share: about 9.6 core-minutes for
each latch and corner, where the plan allows 17 core-minutes for all 13 cells at
both corners. At this cost the whole library would need about 250
core-minutes, two hours on two cores. The constraint searches take most of it
(each setup or hold search is 13 to 17 transients at the finest step). Before
the next cells are characterised, the searches must shrink (a coarser bracket,
fewer constraint points, searches that start from a neighbour's result) or CI
must characterise only what changed; signoff/pending holds this as
plan:budget:characterisation.
