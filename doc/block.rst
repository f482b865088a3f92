Muller-pipeline block
=====================

The block proves the cells in a design: a four-stage Muller pipeline whose
C-elements close each stage's hardened latches, placed and routed with
OpenROAD through ORFS on the ihp-sg13g2 platform, with every other row cell
placed once beside it. signoff's ``routed`` check judges its GDS (DRC and LVS of
the routed block); the project's own checks on this page judge what signoff
does not.

The pipeline
------------

block/muller_pipeline.v is a four-phase bundled-data pipeline of four stages.
Each stage has one aster_muller2_cascst_1 and two aster_latch_cascst_1 (a 2-bit
data path):

* the C-element takes the request from the stage before and the inverted
  acknowledge from the stage after;
* its output ``full`` is the acknowledge to the stage before, and through an
  inverter the latches' GATE, so a stage's latches are transparent while the
  stage is empty and close when it takes a token;
* the kit's sg13g2_inv_1, sg13g2_and2_1 and sg13g2_buf_1 are the glue.

=========== ========= =================================================
port        direction use
=========== ========= =================================================
reset       input     high empties the pipeline (see below)
req_in      input     the sender's request
ack_out     output    the acknowledge to the sender (stage 0's ``full``)
din[1:0]    input     the sender's data
req_out     output    the request to the receiver, after the matched delay
ack_in      input     the receiver's acknowledge
dout[1:0]   output    the data to the receiver
asym_a      input     A of the asymmetric C-element
asym_bp     input     BP of the asymmetric C-element
asym_q      output    Q of the asymmetric C-element
spare_d     input     D of the spare latch chain
spare_gate  input     GATE of the spare latch chain
spare_q     output    Q of the spare latch chain
=========== ========= =================================================

The module every_cell places the other row cells once each, so the routed block
uses every cell of the library: aster_muller2_asym_1 on its own block ports, and
aster_latch_ref_1, aster_latch_st_1 and aster_latch_dice_1 in series under one
GATE.

Handshake rules for users
~~~~~~~~~~~~~~~~~~~~~~~~~

1. The sender puts data on din before it raises req_in, and holds it until
   ack_out falls.
2. The receiver takes dout when req_out rises. req_out is stage 3's ``full``
   through eight sg13g2_buf_1 (module matched_delay), which delay it past the
   slowest data arrival at every corner (the second review's case R3; margins
   below).

Reset
~~~~~

The C-elements have no reset pin. While reset is high, an AND gate on each input
holds both inputs of every stage's C-element low, so every C-element falls, every
stage empties and every latch is transparent; in gate-level simulation the
C-elements leave X the same way. Release reset with req_in and ack_in low.

Building it
-----------

``make block`` runs ORFS ($FLOW_HOME, /opt/orfs/flow here) with block/config.mk
into build/block/work, copies the results the checks read into build/block
(1_2_yosys.v, 6_final.odb, 6_final.gds, 6_final.v, 6_final.spef), runs the
block's checks (``make block-check``) and draws doc/block.png (``make
block-picture``). It reads the committed LEF and Liberty views and the GDS that
``make gds`` builds.

These are the ORFS variables that a user of the library sets:

===================== ==========================================================
variable              value and reason
===================== ==========================================================
ADDITIONAL_LEFS       lef/aster_site.lef and each cell's LEF
ADDITIONAL_TYP_LIBS   lib/aster_typ_1p20V_25C.lib; the platform ignores
                      ADDITIONAL_LIBS (first review, finding 3)
ADDITIONAL_SLOW_LIBS  lib/aster_slow_1p08V_125C.lib
ADDITIONAL_GDS        build/gds/CELL.gds of each cell, built by ``make gds``
ADDITIONAL_SITES      DoubleCoreSite: rows for the double-height cells
MAKE_TRACKS           block/make_tracks.tcl: tracks on the technology LEF's
                      pitches (see "Pin access")
PDN_TCL               block/pdn.tcl: the platform's rails and straps without
                      its ring, which needs a core of 100 um or more
PRE_FLOORPLAN_TCL     block/keep_delay.tcl: set_dont_touch on the matched delay
POST_PDN_TCL          block/strap_blockages.tcl: placement blockages under the
                      straps' via columns
FILL_CELLS            sg13g2_fill_1 sg13g2_fill_2: the platform's decap cells
                      are reported to break rule M1.b of the kit's deck (not
                      tried here)
===================== ==========================================================

Keeping the matched delay
~~~~~~~~~~~~~~~~~~~~~~~~~

Yosys's mapping and ORFS's buffer removal (remove_buffers in global placement
while GPL_TIMING_DRIVEN is on, and the floorplan's timing repair, which may
unbuffer) drop buffers that they think idle (third review round, finding 11).
A trial of this block without the keep attribute and without
block/keep_delay.tcl (2026-12-20) kept all eight buffers in 1_2_yosys.v, since
the RTL instantiates them, and lost all eight before 6_final.odb; the check
below failed on each. The chain's instances and nets carry ``(* keep *)`` in the RTL, and block/keep_delay.tcl
marks them do-not-touch as the floorplan starts, after connecting their supplies
(global connection skips do-not-touch instances). The check "matched delay kept"
reads every chain instance of the synthesis netlist back from 6_final.odb
(third review round, finding 11).

Double-height cells in rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~

ADDITIONAL_SITES makes rows of DoubleCoreSite beside the CoreSite rows. A
double-height cell must stand with VSS at its bottom edge, on a row whose bottom
rail is VSS (doc/template.rst); the check "VSS at the bottom edge" finds the
Metal1 rail under each placed double-height cell.

Power straps
~~~~~~~~~~~~

A double-height cell's Metal2 crosses its middle rail, where a strap's via stack
from the rails puts a Metal2 pad. block/strap_blockages.tcl reads the TopMetal1
straps after the power grid is made and blocks placement under each strap,
widened by the Metal2 spacing (0.21 um) on each side and rounded out to whole
sites (the second review's case R1). **Rule for users: keep the library's cells
out of the via columns of the power straps.** The check "cell Metal2 clear of
power vias" compares every cell's Metal2 with the Metal2 of every power via.

Pin access
~~~~~~~~~~

The cells' pins are drawn for Via1 at the template's access positions, on the
technology LEF's pitches (0.48 um for Metal2, 0.42 um for Metal1). The
platform's make_tracks.tcl has them the other way round (Metal1 on 0.48,
Metal2 on 0.42), so its Metal2 tracks meet the cells' access columns only every
3.36 um; block/make_tracks.tcl (ORFS variable MAKE_TRACKS) puts the block's
tracks on the technology LEF's pitches. The check "pins reached on the access
grid" finds the Via1 that lands on each library-cell signal pin and asks that
it stands on the 0.48 by 0.42 um grid (the core's origin, 10.08 um by 11.34 um,
is on it). ``make block`` reaches all 48 library-cell signal pins on the grid
(Results, below).

Two rules of the template keep a pin's on-grid positions usable, and
doc/template.rst states both: the Via1 pad at an access position keeps the
Metal2 spacing from the cell's own Metal2, and at least one Metal2 line can
leave the via north, south, east or west for 0.70 um within that spacing,
because OpenROAD's pin access refuses a position without such an escape.
tests/test_template.py holds a drawn case at each limit and just inside it.
The LEF writer gives a signal pin the whole Metal1 piece under its pin shape, so
that no obstruction of unknown net abuts a pin.

Results
-------

From ``make block`` on 2026-12-21 (8 cores) and the checks after it. The picture
is 6_final.gds as ``make block-picture`` draws it with the kit's layer colours:
the double-height cells, the power straps (no cell stands under their via
columns) and the ports on the die's edges.

.. image:: block.png
   :width: 600px
   :alt: the routed Muller-pipeline block


=============================================== =================================
figure                                          value
=============================================== =================================
die                                             63.36 um by 68.04 um (4,311 um2)
core                                            43.20 um by 45.36 um (1,959.6 um2),
                                                six double-height rows
instance area, without fill                     807.4 um2 (41.2% of the core)
library cells                                   16: 4 aster_muller2_cascst_1,
                                                8 aster_latch_cascst_1, one each
                                                of the others
kit cells                                       39 (22 sg13g2_buf_1 with the 8 of
                                                the matched delay, 9 sg13g2_inv_1,
                                                8 sg13g2_and2_1) and 236 fill
violations after detailed routing               0
double-height cells with VSS at the bottom      16 of 16
cell Metal2 clear of power vias                 164 shapes, none closer than 0.21 um
matched delay in 6_final.odb                    8 of 8 instances
request margin, typ_1p20V_25C / slow_1p08V_125C 0.970 / 1.580 ns
least setup margin of a stage latch             0.307 / 0.487 ns (stage_0.bit_1)
gate-level bench, source and routed netlist     16 of 16 tokens; 7 of 7
                                                asymmetric steps; 8 of 8 spare
                                                steps
signoff ``routed``                              passes: DRC and LVS of
                                                6_final.gds (``signoff run``
                                                on 2026-12-21)
=============================================== =================================

The request margin is the earliest rise of req_out less the latest data arrival
at dout, both from the same instant at req_in and din, through an empty pipeline
whose latches are all transparent (``make handshake``: OpenSTA on 6_final.v
with 6_final.spef, the latches timed through a buffer view of their Liberty, each
latch's setup looked up at the transitions on its D and GATE). The matched delay
is more than the rule needs: each stage's request step (AND gate and C-element)
is slower than a latch's D to Q, so the request falls further behind the data at
every stage, and the eight buffers add margin for the receiver.

A second computation checks the two paths at typ_1p20V_25C. ``make
handshake-paths`` runs block/path_report.tcl in OpenSTA on the same netlist,
SPEF and Liberty views and writes each path stage by stage (cell, arc, output
edge, input transition, output load and OpenSTA's delays) to
tests/cases/handshake_paths_typ_1p20V_25C.txt; aster_keeper.path_sum sums the
Liberty tables' cell_rise or cell_fall along each path at those transitions and
loads, and tests/test_path_sum.py checks the committed report. On the block of
``make block`` on 2026-12-21 (the run of the results above), with the Liberty
of ``make lib`` the same day, the sums are 1.0883 ns along the data path din[0]
to dout[0] (an input buffer, four latches' D to Q fall and an output buffer) and
2.0565 ns along the request path (an input buffer, four AND gates, four
C-elements' A to Q rise and the eight buffers), against OpenSTA's arrivals of
1.0897 and 2.0593 ns,
which hold 3.3 and 4.4 ps of wire delay. Each sum must stay within 10 ps of its
arrival; with rise and fall swapped they come to 1.0098 and 2.2803 ns.

The gate-level bench (block/muller_pipeline_tb.v, ``make gate-level``) resets the
block, sends 16 two-bit tokens from a sender to a slower receiver so that the
pipeline fills, and drives the asymmetric C-element through the seven steps
below. The last column names the wrong cells that fail each step; every wrong
cell fails at least one. Steps 5 and 7 catch BP tied high and a symmetric
C-element, which both pass steps 1 to 4.

==== === == =========== ======================================================
step A   BP Q expected  wrong cell that fails the step
==== === == =========== ======================================================
1    0   0  0           A tied high (Q stays unknown)
2    1   1  rises to 1  BP tied low
3    1   0  holds 1     A and BP swapped; BP tied low
4    0   0  falls to 0  A tied high
5    1   0  holds 0     BP tied high; A tied high
6    1   1  rises to 1  BP tied low
7    0   1  falls to 0  A and BP swapped; a symmetric C-element; A tied high
==== === == =========== ======================================================

CI runs the bench on its own: signoff's ``[[bench]]`` takes only a command that
reads the cell's extracted netlist, and its gate simulation check is for blocks,
so signoff/pending holds plan:bench:gate_level_in_signoff. signoff's ``faults``
check runs the bench as the command of the fault tests/faults/asym_swapped.patch,
which swaps A and BP at the instance: steps 3 and 7 fail, and the bench's
``--check`` fails with "asym_steps_passed is 5 of 7". tests/test_gate_level.py
runs the bench on patched copies of the source netlist with that fault and two
more, tests/faults/asym_bp_high.patch (BP tied high; step 5 fails) and
tests/faults/asym_symmetric.patch (aster_muller2_cascst_1 in the cell's place;
step 7 fails), each giving 6 of 7. The kit's Verilog models have no delays, so
the bench checks order and function; the timing margin is ``make handshake``'s.

Checks of the block
-------------------

==================================== ===========================================
check                                what fails it
==================================== ===========================================
cells in the synthesis netlist       a library cell with no instance in
                                     1_2_yosys.v (this ORFS writes the synthesis
                                     netlist under that name; 1_synth.odb is read
                                     from it)
VSS at the bottom edge               a placed double-height cell with VDD, or no
                                     rail, along its bottom edge
cell Metal2 clear of power vias      cell Metal2 closer than 0.21 um to a power
                                     via's Metal2
matched delay kept                   a chain instance of 1_2_yosys.v missing from
                                     6_final.odb, or another cell in its place
pins reached on the access grid      a library-cell signal pin with no Via1 on it,
                                     or one off the 0.48 by 0.42 um grid
request after data                   ``make handshake``: a negative request or
                                     setup margin at typ_1p20V_25C or
                                     slow_1p08V_125C
gate-level bench                     ``make gate-level``: a token lost, changed
                                     or out of order; an asymmetric or spare
                                     step that fails
==================================== ===========================================

Each reads files and fails when one is missing or cannot be read.
tests/test_block.py, tests/test_handshake.py and tests/test_gate_level.py hold a
case just past each limit.
