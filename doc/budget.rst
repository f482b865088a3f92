CI budget
=========

CI (``bash .ci/run``) must end within 60 minutes, on machines that may have
only two cores. The plan counts each stage in simulations and core-minutes
(finding 5 of the design review); this page puts the measured wall time of each
stage beside the plan's target. A stage that is not built yet has no
measurement.

Measured runs
-------------

Both runs are ``bash .ci/run`` on a fresh clone of this checkout with an empty
HOME, on 2026-12-19: once with all 8 cores of this machine, once limited to two
cores with ``taskset -c 0,1``. Times are from the stage marks that .ci/run
prints.

==============================================  ==============  ==============  =========================
stage                                           8 cores (s)     2 cores (s)     plan target (core-minutes)
==============================================  ==============  ==============  =========================
tools check, ``make setup`` (pip install)       40              40              6, with generation and
                                                                                extraction
``make test`` (32 tests)                        3               4
cells from source (GDS, LEF)                    3               3
``make study`` (extraction, size report)        5               5
``signoff run`` (DRC, LVS, PEX, LEF, logic,     15              35              30, with its bench and
abutment, originality, rebuilt)                                                 the faults
whole run                                       66              87              about 80 (40 to 45
                                                                                minutes on two cores)
==============================================  ==============  ==============  =========================

Stages not built yet
--------------------

==================================================  =======================  =================
stage                                               simulations (plan)       core-minutes
==================================================  =======================  =================
Liberty, 13 cells, 2 corners                        about 3,400 transients   17
critical charge on the schematics, 6 cells, 2       about 1,800 transients   14
corners
ranking and cross-check                             about 600 transients     4
block (ORFS), mostly one core                       none                     8
==================================================  =======================  =================

Each issue that adds a stage measures it here, on two cores as well as on
this machine's eight.
