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

With the ST and cascode ST latches in, the same measurement on a fresh clone of
commit d16e1b4 ("ST and cascode ST latches: ...") gave, on 2026-12-19 (a test
run of the project on the other six cores overlapped the views stage for about
a minute):

====================================================  ==========  ===========
stage                                                 wall (s)    CPU (s)
====================================================  ==========  ===========
tools check, ``make setup``                           55          53
``make test`` (218 tests)                             32          35
views from source, three latches                      287         561
``signoff run``, with the benches of three latches    367         726
at both corners
``make study``: 144 searches                          378         720
``make report``                                       12          20
whole run                                             1131        2115
                                                      (18.9 min)
====================================================  ==========  ===========

With all five cells, ``bash .ci/run`` on a fresh clone of commit 6df2429 on
this machine's eight cores (2026-12-19) took 167 s to its views stage, then
views 125 s wall and 844 CPU seconds, ``signoff run`` 252 s and 1,888, and
``make study`` 335 s and 1,997; its ``make report`` stopped on the C-element,
which the report now leaves out (it compares latches with sg13g2_dlhq_1). The
stages that ran took about 4,900 CPU seconds, about 41 minutes on two cores;
that run was not repeated on two cores.

The block
---------

``make block`` (ORFS from synthesis to the merged GDS, the block's checks and
its picture) in a copy of the tree, limited to two cores with ``taskset -c 6,7``
and ``BLOCK_CORES=2``, on 2026-12-20: 63 s wall and 70 CPU seconds (49 user, 20
system), 0.58 GB at most. The plan allowed 8 core-minutes; the block is small
(55 logic cells and 238 fill cells). Its result is the same as on eight cores:
every instance in the same place and every Via1 at the same point. ``make
gate-level`` (two Icarus runs) and ``make handshake`` (OpenSTA at two corners)
take about 5 s together.

With the asymmetric C-element and the block, ``bash .ci/run`` on a fresh clone of
commit 6500cfb with an empty HOME, on this machine's eight cores (2026-12-20):

====================================================  ==========  ===========
stage                                                 wall (s)    CPU (s)
====================================================  ==========  ===========
tools check, ``make setup``                           37          34
``make test`` (338 tests)                             86          94
views from source, six cells                          95          635
``make block``: ORFS and the block's checks           54          68
``make gate-level`` and ``make handshake``            1           2
``signoff run`` (SIGNOFF PASS)                        170         1,266
``make study``                                        242         1,435
``make report``                                       4           14
whole run                                             689         3,548
                                                      (11.5 min)  (about 30
                                                                  minutes on
                                                                  two cores)
====================================================  ==========  ===========

With the repairs of 2026-12-20 (the input-stack nodes of the C-element and the
kit latch's stack nodes in the study, three hysteresis benches, two more
faults, longer energy windows, the study tables compared), ``bash .ci/run`` on
fresh clones with an empty HOME, limited to two cores with ``taskset -c 0,1``,
while this session's own runs used the other six cores:

====================================================  ===================  ===================
stage                                                 be3ccd4,             1e9b2cc, the
                                                      wall / CPU (s)       towards-rail stop,
                                                                           wall / CPU (s)
====================================================  ===================  ===================
tools check, ``make setup``                           60 / 55              52 / 50
``make test``                                         237 / 246            197 / 205
views from source, six cells                          558 / 1,065          471 / 914
``make block`` and its checks                         91 / 100             92 / 99
``make gate-level`` and ``make handshake``            2 / 2                2 / 3
``signoff run`` (SIGNOFF PASS)                        1,445 / 2,857        1,039 / 2,059
``make study``                                        1,320 / 2,469        1,002 / 1,910
``make report``                                       15 / 25              16 / 27
study tables against the committed ones               1 / 0                1 / 0
whole run                                             3,729 / 6,819        2,872 / 5,267
                                                      (62.2 min)           (47.9 min)
====================================================  ===================  ===================

be3ccd4 overran the 60 minutes by 2.2. ``make study`` there ran 422 searches
and 4,792 simulations (5.9 core-seconds and 11.4 simulations a search), and
signoff's critical-charge benches 2,870 simulations.
The towards-rail stop of 1e9b2cc (doc/qcrit.rst) cut the study to 3,832
simulations for the same 422 searches (9.1 a search, 4.5 core-seconds) and
signoff's benches to 2,294, and the run to 47.9 minutes, both runs green with
SIGNOFF PASS and the study tables equal to the committed ones. The plan's 3.5
core-seconds a search is not met. The characteriser took 40 to 76 s of wall
time a latch corner on two workers in these runs (1e9b2cc: aster_latch_ref_1 40
and 41 s, aster_latch_dice_1 55 and 59 s, typical and slow), about 80 to 120
core-seconds, where the plan allows 50; the longer windows of the energy repair
are part of it.

Cost of one search and one characterisation
-------------------------------------------

==========================================  ======================================  ==============
figure                                      measured (the run above)                plan's target
==========================================  ======================================  ==============
critical-charge search (scan, bisection     5.5 core-seconds and 12.6 simulations   3 core-seconds
and confirmation, one node, polarity and    on average: ``make study``'s 56
state)                                      searches ran 708 simulations in 309
                                            CPU seconds; with three latches, 5.0
                                            core-seconds: 144 searches, 1,733
                                            simulations, 720 CPU seconds
characterisation of one latch at one        aster_latch_ref_1 72 core-seconds       80 core-seconds
corner                                      (321 and 310 transients, 38 s and 34
                                            s on two workers); in the second run
                                            ref 82 and 76, aster_latch_st_1 88
                                            and 112, aster_latch_cascst_1 96 and
                                            108 (typical and slow), since their
                                            18 devices cost more a transient than
                                            the reference's 14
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

The plan's count, with the costs of the second run above where there are some
(94 core-seconds for a latch at a corner, the mean of the three latches) and
the plan's targets where a stage is not built yet:

==============================================================  ==============
stage                                                           core-minutes
==============================================================  ==============
set-up and tests (tests grown to about 2 core-minutes)          3
generation and extraction, 13 cells at 8 core-seconds           2
Liberty, 13 cells x 2 corners x 94 core-seconds                 41
critical charge: about 580 searches (nodes x 2 polarities x 2   48
held states, x 2 input pairs for the C-element, x 2 netlists
x 2 corners, for the five central cells, the DICE cut copy and
sg13g2_dlhq_1) x 5.0 core-seconds
DICE two-node study (plan)                                      3
ranking and cross-check (plan)                                  5
block: ORFS and the block's checks, measured (below)             1.2
gate-level bench and handshake check, measured                  0.1
signoff's checks, 13 cells x 55 core-seconds                    12
faults: the DICE cut row (32 extracted searches) and the        4
commands on stored inputs
report                                                          0.4
total                                                           119, so about
                                                                60 minutes on
                                                                two cores
==============================================================  ==============

The projection is 5 minutes over the 55 minutes that the plan allows on two
cores, and 10 over 50. The critical charge and the characterisation of the
larger cells are the excess: at 3 core-seconds a search and 80 core-seconds a
latch and corner the total would be about 97 core-minutes, 49 minutes. Nothing
is dropped to close the gap; the plan says that grids and search counts shrink
first, and which ones is left to its review (signoff/pending,
plan:budget:qcrit_search and plan:budget:characterisation).
