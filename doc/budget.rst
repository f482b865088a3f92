CI budget
=========

CI (``bash .ci/run``) must end within 60 minutes, on machines that may have
only two cores. The plan counts each stage in simulations and core-minutes;
this page puts the measured cost of each stage beside the plan's target and
projects the whole library from it.

Every stage mark of .ci/run closes the stage before it with its wall time and
its CPU seconds (user plus system of all the processes that the stage ran), so
each CI log carries its own budget.

Measured run
------------

``bash .ci/run`` on a fresh clone of commit 374060a ("CI prints wall and CPU
seconds per stage ...") with an empty HOME, limited to two cores with
``taskset -c 0,1``, on this 8-core machine on 2026-12-19. Figures are the
stage lines that .ci/run printed.

====================================================  ==========  ===========
stage                                                 wall (s)    CPU (s)
====================================================  ==========  ===========
tools check, ``make setup`` (pip install)             56          52
``make test`` (193 tests, with GDS and extraction)    32          37
views from source: GDS, LEF, extraction, Liberty at   81          152
both corners, Verilog
``signoff run`` (every check, with the bench          95          186
qcrit_ref at both corners)
``make study``: critical charge on the schematics at  165         309
both corners, sg13g2_dlhq_1 extracted at both
corners, tables
``make report``: sg13g2_dlhq_1 at the report's        14          24
points
whole run                                             443         760
                                                      (7.4 min)
====================================================  ==========  ===========

The same script took 21.4 minutes on two cores before the repair of the
characteriser and the bench.

Cost of one search and one characterisation
-------------------------------------------

==========================================  ======================================  ==============
figure                                      measured (the run above)                plan's target
==========================================  ======================================  ==============
critical-charge search (scan, bisection     5.5 core-seconds and 12.6 simulations   3 core-seconds
and confirmation, one node, polarity and    on average: ``make study``'s 56
state)                                      searches ran 708 simulations in 309
                                            CPU seconds
characterisation of one latch at one        72 core-seconds: 321 and 310            80 core-seconds
corner                                      transients, 38 s and 34 s of wall
                                            time on two workers
signoff's checks other than its bench,      54 core-seconds: the signoff stage's
for one cell                                186 less its bench's 24 searches
==========================================  ======================================  ==============

A search that flips runs up to 16 simulations: the scan up to its first
flipping point (six for a critical charge between 7.7 and 22.8 fC), eight
halvings and two confirmations. One that never flips runs nine: the whole scan
and one confirmation. Each simulation is a 2.07 ns transient at the
specification's 2 ps maximum step, about 1,050 time points and 2.2 Newton
iterations a point, and costs 0.22 to 0.44 s on this machine, most of it in the
PSP model's evaluation. The transient cannot be shorter than the specification's
2 ns read window, nor the step longer, so the search misses its target by the
number of simulations that the scan and the 0.5% bracket take; signoff/pending
holds this as plan:budget:qcrit_search.

Projection for the whole library
--------------------------------

The plan's count, with the measured costs above where there are some and the
plan's targets where a stage is not built yet:

==============================================================  ==============
stage                                                           core-minutes
==============================================================  ==============
set-up and tests (tests grown to about 2 core-minutes)          3
generation and extraction, 13 cells at 8 core-seconds           2
Liberty, 13 cells x 2 corners x 72 core-seconds                 31
critical charge: about 580 searches (nodes x 2 polarities x 2   53
held states, x 2 input pairs for the C-element, x 2 netlists
x 2 corners, for the five central cells, the DICE cut copy and
sg13g2_dlhq_1) x 5.5 core-seconds
DICE two-node study (plan)                                      3
ranking and cross-check (plan)                                  5
block, ORFS (plan)                                              8
signoff's checks, 13 cells x 54 core-seconds                    12
faults: the DICE cut row (32 extracted searches) and the        4
commands on stored inputs
report                                                          0.4
total                                                           121, so about
                                                                61 minutes on
                                                                two cores
==============================================================  ==============

The projection is 6 minutes over the 55 minutes that the plan allows on two
cores. The critical charge is the whole excess: at its target of 3
core-seconds a search it would be 29 core-minutes and the total about 48
minutes. Nothing is dropped to close the gap; the plan says that grids and
search counts shrink first, and which ones is left to its review
(signoff/pending, plan:budget:qcrit_search). The characterisation meets its
target, so plan:budget:characterisation is closed.
