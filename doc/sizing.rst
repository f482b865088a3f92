Device sizes
============

All devices are sg13_lv_nmos and sg13_lv_pmos with L = 0.13 um at 1.2 V. One
policy sizes every latch, so the comparison is fair:

* the input transmission gate, the storage inverters and the output inverter
  have the same base sizes in every latch;
* the ST and cascode ST latches widen the input transmission gate by half, as
  "Design and Performance Evaluation of Radiation Hardened Latches for Nanoscale
  CMOS", Section III, does;
* the output inverter of a _1 cell has the drive of sg13g2_dlhq_1's output
  (NMOS 0.74 um, PMOS 1.12 um);
* GATE is buffered into its two phases by two inverters, as sg13g2_dlhq_1 does.

Base sizes
----------

=====================================  ============  ============
device group                           NMOS W (um)   PMOS W (um)
=====================================  ============  ============
GATE buffer, both inverters            0.50          0.74
input transmission gate T1             0.50          0.74
T1 of the ST and cascode ST latches    0.75          1.11
feedback transmission gate T2          0.50          0.74
storage inverters I1, I2               0.50          0.74
Schmitt trigger, stack and feedback    0.50          0.74
clocked feedback inverter, all four    0.50          0.74
DICE input and buffer inverters,       0.50          0.74
write gates and interlocked devices
output inverter I3 (_1 drive)          0.74          1.12
=====================================  ============  ============

The Schmitt trigger that replaces I1 takes I1's sizes for its four stack
devices. Two devices in series drive half as hard as one, so the trigger is
slower than I1, as the paper expects of it; widening the stack instead would
load in1 further and spend the area that the comparison counts. Its two
feedback devices take the same sizes: they set the trigger's thresholds apart
by pulling the stack nodes towards the rail that the output holds, and at the
base width they hold st1 and st2 clear of VDD/2 in both states. The clocked
feedback inverter of the cascode ST latch replaces I2 and T2, whose four
devices had the base sizes, with four devices of the same sizes: each of its
stacks is one I2 device in series with one T2 device.

aster_latch_ref_1
-----------------

======  ======  ====================  ========  =============
device  kind    drain, gate, source   W (um)    role
======  ======  ====================  ========  =============
MN0     nmos    clkb, GATE, VSS       0.50      GATE buffer
MP0     pmos    clkb, GATE, VDD       0.74      GATE buffer
MN1     nmos    clk, clkb, VSS        0.50      GATE buffer
MP1     pmos    clk, clkb, VDD        0.74      GATE buffer
MN2     nmos    in1, clk, D           0.50      T1
MP2     pmos    in1, clkb, D          0.74      T1
MN3     nmos    nq, in1, VSS          0.50      I1
MP3     pmos    nq, in1, VDD          0.74      I1
MN4     nmos    lo1, nq, VSS          0.50      I2
MP4     pmos    lo1, nq, VDD          0.74      I2
MN5     nmos    in1, clkb, lo1        0.50      T2
MP5     pmos    in1, clk, lo1         0.74      T2
MN6     nmos    Q, nq, VSS            0.74      I3
MP6     pmos    Q, nq, VDD            1.12      I3
======  ======  ====================  ========  =============

The schematic is cells/aster_latch_ref_1.spice; the layout generator reads the
same sizes from its SIZES table, and LVS holds the two together.

aster_latch_st_1
----------------

"Design and Performance Evaluation of Radiation Hardened Latches for Nanoscale
CMOS", Section III.B, Fig. 4: the reference latch with I1 replaced by a
six-transistor Schmitt trigger. st1 is the PMOS stack node and st2 the NMOS
stack node (the paper's int1 and int2).

======  ======  ====================  ========  ======================
device  kind    drain, gate, source   W (um)    role
======  ======  ====================  ========  ======================
MN0     nmos    clkb, GATE, VSS       0.50      GATE buffer
MP0     pmos    clkb, GATE, VDD       0.74      GATE buffer
MN1     nmos    clk, clkb, VSS        0.50      GATE buffer
MP1     pmos    clk, clkb, VDD        0.74      GATE buffer
MN2     nmos    in1, clk, D           0.75      T1
MP2     pmos    in1, clkb, D          1.11      T1
MN3     nmos    st2, in1, VSS         0.50      trigger, stack
MN4     nmos    nq, in1, st2          0.50      trigger, stack
MP3     pmos    st1, in1, VDD         0.74      trigger, stack
MP4     pmos    nq, in1, st1          0.74      trigger, stack
MN5     nmos    st2, nq, VDD          0.50      trigger, feedback
MP5     pmos    st1, nq, VSS          0.74      trigger, feedback
MN6     nmos    lo1, nq, VSS          0.50      I2
MP6     pmos    lo1, nq, VDD          0.74      I2
MN7     nmos    in1, clkb, lo1        0.50      T2
MP7     pmos    in1, clk, lo1         0.74      T2
MN8     nmos    Q, nq, VSS            0.74      I3
MP8     pmos    Q, nq, VDD            1.12      I3
======  ======  ====================  ========  ======================

aster_latch_cascst_1
--------------------

Section III.C, Fig. 5: the ST latch with I2 and T2 replaced by a clocked,
stacked inverter from nq back to in1, its clock devices next to in1. fb1 is
the node between its two PMOS devices and fb2 the node between its two NMOS
devices.

======  ======  ====================  ========  ======================
device  kind    drain, gate, source   W (um)    role
======  ======  ====================  ========  ======================
MN0     nmos    clkb, GATE, VSS       0.50      GATE buffer
MP0     pmos    clkb, GATE, VDD       0.74      GATE buffer
MN1     nmos    clk, clkb, VSS        0.50      GATE buffer
MP1     pmos    clk, clkb, VDD        0.74      GATE buffer
MN2     nmos    in1, clk, D           0.75      T1
MP2     pmos    in1, clkb, D          1.11      T1
MP3     pmos    st1, in1, VDD         0.74      trigger, stack
MP4     pmos    nq, in1, st1          0.74      trigger, stack
MN3     nmos    nq, in1, st2          0.50      trigger, stack
MN4     nmos    st2, in1, VSS         0.50      trigger, stack
MP5     pmos    VSS, nq, st1          0.74      trigger, feedback
MN5     nmos    VDD, nq, st2          0.50      trigger, feedback
MP6     pmos    fb1, nq, VDD          0.74      feedback, data
MP7     pmos    in1, clk, fb1         0.74      feedback, clock
MN6     nmos    fb2, nq, VSS          0.50      feedback, data
MN7     nmos    in1, clkb, fb2        0.50      feedback, clock
MN8     nmos    Q, nq, VSS            0.74      I3
MP8     pmos    Q, nq, VDD            1.12      I3
======  ======  ====================  ========  ======================

aster_latch_dice_1
------------------

"A Nanoscale CMOS Technology for Hardened Latch with Efficient Design",
Hardening Techniques, Fig. 1 and Fig. 2 (the DICE cell, reference [3] of
"Design and Performance Evaluation of Radiation Hardened Latches for Nanoscale
CMOS"). Node xi is pulled up by a PMOS gated by x(i-1) and pulled down by an
NMOS gated by x(i+1); x1 and x3 hold D, x2 and x4 its complement, and Q comes
from x4. Four write gates, on while GATE is high, drive d_buffered onto x1 and
x3 and db onto x2 and x4. D drives only the gates of two input inverters: one
gives db, D's complement, and the other d_inverted, from which the buffer
inverter gives d_buffered. The current that overpowers the ring therefore
comes from the cell's own inverters, and a _1 driver on D writes both values.

======  ======  ====================  ========  ======================
device  kind    drain, gate, source   W (um)    role
======  ======  ====================  ========  ======================
MN0     nmos    clkb, GATE, VSS       0.50      GATE buffer
MP0     pmos    clkb, GATE, VDD       0.74      GATE buffer
MN1     nmos    clk, clkb, VSS        0.50      GATE buffer
MP1     pmos    clk, clkb, VDD        0.74      GATE buffer
MN2     nmos    db, D, VSS            0.50      input inverter
MP2     pmos    db, D, VDD            0.74      input inverter
MN3     nmos    d_inverted, D, VSS    0.50      input inverter
MP3     pmos    d_inverted, D, VDD    0.74      input inverter
MN4     nmos    d_buffered,           0.50      buffer inverter
                d_inverted, VSS
MP4     pmos    d_buffered,           0.74      buffer inverter
                d_inverted, VDD
MN_w1   nmos    x1, clk, d_buffered   0.50      write gate
MP_w1   pmos    x1, clkb, d_buffered  0.74      write gate
MN_w2   nmos    x2, clk, db           0.50      write gate
MP_w2   pmos    x2, clkb, db          0.74      write gate
MN_w3   nmos    x3, clk, d_buffered   0.50      write gate
MP_w3   pmos    x3, clkb, d_buffered  0.74      write gate
MN_w4   nmos    x4, clk, db           0.50      write gate
MP_w4   pmos    x4, clkb, db          0.74      write gate
MP_x1   pmos    x1, x4, VDD           0.74      node x1 pull-up
MN_x1   nmos    x1, x2, VSS           0.50      node x1 pull-down
MP_x2   pmos    x2, x1, VDD           0.74      node x2 pull-up
MN_x2   nmos    x2, x3, VSS           0.50      node x2 pull-down
MP_x3   pmos    x3, x2, VDD           0.74      node x3 pull-up
MN_x3   nmos    x3, x4, VSS           0.50      node x3 pull-down
MP_x4   pmos    x4, x3, VDD           0.74      node x4 pull-up
MN_x4   nmos    x4, x1, VSS           0.50      node x4 pull-down
MN8     nmos    Q, x4, VSS            0.74      I3
MP8     pmos    Q, x4, VDD            1.12      I3
======  ======  ====================  ========  ======================

The interlocked devices take the storage inverters' base sizes, so that each
node's restoring drive equals the reference latch's. A write must overpower
them: each write gate fights one interlocked device of its node until the ring
turns over, and the weakest fight is a write gate pulling a node up against its
NMOS pull-down. The write gates take the base transmission-gate sizes and the
inverters that feed them the base inverter sizes. tests/test_dice_write.py
drives D from sg13g2_buf_1 and scales one group of devices at a time with the
models' multiplier until a 2 ns write no longer turns the cell over, for both
values at slow_1p08V_125C:

=====================  ====================  ============================  ======
group scaled           devices               least multiplier that writes  margin
=====================  ====================  ============================  ======
write gates            MN_w1 to MP_w4        between 0.425 and 0.452       2.2
write-net inverters    MN2, MP2, MN4, MP4    between 0.693 and 0.737       1.4
=====================  ====================  ============================  ======

(its printout under pytest on 2026-12-21). benches/dice_write.sp writes
the extracted cell from sg13g2_buf_1, sg13g2_inv_1 and aster_latch_st_1's Q
with GATE high, and signoff's rows dice_write_buf, dice_write_inv and
dice_write_st hold the number of writes that Q does not follow to 0 at both
corners.

aster_muller2_cascst_1
----------------------

The 2-input C-element of the plan's cell table: series stacks set the state
node x (x falls when A and B are both high, rises when both are low), a
six-transistor Schmitt trigger drives Q from x, so Q = C(A, B), and a stacked
keeper holds x while A and B disagree. The keeper's pull-up is a Q-gated PMOS
in series with A and B PMOS in parallel, its pull-down the mirror; k1 and k2
are their inner nodes.

======  ======  ====================  ============  ======================
device  kind    drain, gate, source   W (um)        role
======  ======  ====================  ============  ======================
MP0     pmos    p1, A, VDD            0.74          pull-up stack
MP1     pmos    x, B, p1              0.74          pull-up stack
MN0     nmos    x, A, n1              0.50          pull-down stack
MN1     nmos    n1, B, VSS            0.50          pull-down stack
MP2     pmos    k1, Q, VDD            0.74          keeper pull-up
MP3     pmos    x, A, k1              0.74          keeper pull-up
MP4     pmos    x, B, k1              0.74          keeper pull-up
MN2     nmos    x, A, k2              0.50          keeper pull-down
MN3     nmos    x, B, k2              0.50          keeper pull-down
MN4     nmos    k2, Q, VSS            0.50          keeper pull-down
MP5     pmos    st1, x, VDD           2 x 1.12      trigger, stack
MP6     pmos    Q, x, st1             2 x 1.12      trigger, stack
MN5     nmos    Q, x, st2             2 x 0.74      trigger, stack
MN6     nmos    st2, x, VSS           2 x 0.74      trigger, stack
MP7     pmos    VSS, Q, st1           0.74          trigger, feedback
MN7     nmos    VDD, Q, st2           0.50          trigger, feedback
======  ======  ====================  ============  ======================

The input stacks and the keeper take the base sizes. The trigger drives Q, so
its stack devices have twice the output inverter's width of sg13g2_dlhq_1
(NMOS 0.74 um, PMOS 1.12 um, each drawn as two devices): two of them in series
drive Q as that inverter does, which gives the cell the _1 drive. The keeper
never fights a stack that has both inputs agreeing, because then both of its
A and B devices on the opposing side are off, so it needs no weak sizing:
tests/test_celement.py runs the schematic at slow_1p08V_125C through both
agreements and both disagreements and finds x within 0.003 V of its rail and Q
within 0.001 V of its value 0.9 ns after every input edge (its printout under
``make test`` on 2026-12-19).

aster_muller2_asym_1
--------------------

The asymmetric C-element: Q rises when A and BP are both high, falls when A is
low, and holds while A is high and BP low. The state node x is one static
complex gate, x = not(A and (BP or Q)), and an inverter drives Q from x. Q feeds
back in parallel with BP in the pull-down and in series with it in the pull-up,
so the held state needs no keeper and nothing fights a switching input.

======  ======  ====================  ============  ======================
device  kind    drain, gate, source   W (um)        role
======  ======  ====================  ============  ======================
MN0     nmos    x, A, n1              0.50          pull-down
MN1     nmos    n1, BP, VSS           0.50          pull-down
MN2     nmos    n1, Q, VSS            0.50          pull-down, hold
MP0     pmos    x, A, VDD             0.74          pull-up
MP1     pmos    p1, BP, VDD           0.74          pull-up
MP2     pmos    x, Q, p1              0.74          pull-up, hold
MN3     nmos    Q, x, VSS             0.74          output inverter
MP3     pmos    Q, x, VDD             1.12          output inverter
======  ======  ====================  ============  ======================

The complex gate takes the base sizes and the output inverter the _1 drive.

The schematics are cells/aster_latch_st_1.spice, cells/aster_latch_cascst_1.spice,
cells/aster_latch_dice_1.spice, cells/aster_muller2_cascst_1.spice and
cells/aster_muller2_asym_1.spice; each generator reads the same sizes from its
SIZES table, and LVS holds the two together.

Schmitt-trigger hysteresis
--------------------------

The feedback pair of each trigger sets its two switching thresholds apart.
The hysteresis bench, aster_keeper/hysteresis.py, measures them: an ideal
voltage source forces the trigger's input node from 0 to VDD in 1 ms and
back to 0 in 1 ms, with the cell's inputs held, and ngspice reads the forced
voltage where the trigger's output crosses VDD/2, once on the rising ramp
(the rising threshold) and once on the falling ramp (the falling
threshold). The hysteresis is the rising threshold less the falling one.

======================  ============  ==============  ==========================================
cell                    forced node   output read     inputs held
======================  ============  ==============  ==========================================
aster_latch_st_1        in1           nq              GATE low, D low
aster_latch_cascst_1    in1           nq              GATE low, D low
aster_muller2_cascst_1  x             Q               A high, B low: both input stacks are off
======================  ============  ==============  ==========================================

The source wins against whatever else drives the node (the latch's feedback
gate, the C-element's keeper), so the thresholds are the trigger's own.
Before it runs, the bench checks that the forced node, and nq, are inner
nodes on transistor lines of the netlist. A crossing that is missing, an
ngspice error, a measure line that is missing, repeated, garbled or not
finite, a crossing outside its half of the ramp, or an output that does not
start and end within 10% of VDD and sit within 10% of 0 at the top stops the
run with an error; none is read as a figure.

You run it while designing with ``aster-keeper hysteresis`` (all three cells,
schematic and ``build/extracted/CELL.spice``, both corners; ``--ramp-us``,
``--netlist-file``). signoff runs it on its extracted netlist at each corner
as the benches hysteresis_st, hysteresis_cascst and hysteresis_celement
(``signoff sim signoff/aster.toml hysteresis_st --corner typ_1p20V_25C``),
which print ``threshold_rise_mV``, ``threshold_fall_mV`` and ``hysteresis_mV``.

The ramp
~~~~~~~~

The output crosses VDD/2 a moment after the trigger has turned over, and the
input moves on in that moment, so a fast ramp widens the hysteresis. The
figure on the schematics, for ramps of each length each way
(``aster-keeper hysteresis --netlist schematic --ramp-us N`` on 2026-12-20):

======================  ===============  ==========  ==========  ==========  ==========
cell                    corner           10 us       100 us      1 ms        10 ms
======================  ===============  ==========  ==========  ==========  ==========
aster_latch_st_1        typ_1p20V_25C    347.07 mV   342.99 mV   342.06 mV   341.84 mV
aster_latch_st_1        slow_1p08V_125C  303.05 mV   297.11 mV   295.77 mV   295.48 mV
aster_latch_cascst_1    typ_1p20V_25C    347.06 mV   343.03 mV   342.12 mV   341.87 mV
aster_latch_cascst_1    slow_1p08V_125C  302.98 mV   296.91 mV   295.80 mV   295.54 mV
aster_muller2_cascst_1  typ_1p20V_25C    210.34 mV   209.46 mV   209.27 mV   209.20 mV
aster_muller2_cascst_1  slow_1p08V_125C  190.04 mV   188.41 mV   188.04 mV   187.98 mV
======================  ===============  ==========  ==========  ==========  ==========

The bench uses 1 ms: a ramp ten times slower moves no figure by more than
0.29 mV. The time step is a 12,000th of the ramp, 0.1 mV of input at 1.2 V,
and one run takes about 12 s on one thread.

Results
~~~~~~~

``aster-keeper hysteresis`` on 2026-12-20, on the schematics and on the
netlists of ``signoff extract`` in build/extracted; ``signoff sim`` of the three
benches at both corners gave the same extracted figures the same day:

======================  ==========  ===============  ==============  ==============  ==============
cell                    netlist     corner           rising (mV)     falling (mV)    hysteresis (mV)
======================  ==========  ===============  ==============  ==============  ==============
aster_latch_st_1        schematic   typ_1p20V_25C    777.39          435.33          342.06
aster_latch_st_1        schematic   slow_1p08V_125C  698.28          402.51          295.77
aster_latch_st_1        extracted   typ_1p20V_25C    777.39          435.25          342.15
aster_latch_st_1        extracted   slow_1p08V_125C  698.29          402.57          295.72
aster_latch_cascst_1    schematic   typ_1p20V_25C    777.38          435.26          342.12
aster_latch_cascst_1    schematic   slow_1p08V_125C  698.33          402.53          295.80
aster_latch_cascst_1    extracted   typ_1p20V_25C    777.37          435.26          342.11
aster_latch_cascst_1    extracted   slow_1p08V_125C  698.33          402.53          295.80
aster_muller2_cascst_1  schematic   typ_1p20V_25C    711.61          502.34          209.27
aster_muller2_cascst_1  schematic   slow_1p08V_125C  642.76          454.71          188.04
aster_muller2_cascst_1  extracted   typ_1p20V_25C    711.58          502.44          209.14
aster_muller2_cascst_1  extracted   slow_1p08V_125C  642.82          454.70          188.13
======================  ==========  ===============  ==============  ==============  ==============

The two latches have the same trigger and the same figures. The C-element's
trigger has stack devices three times as wide (2 x 0.74 um NMOS against
0.50 um) with the same feedback pair, so its feedback moves the thresholds
less. Extraction moves no figure by more than 0.13 mV: a slow ramp hardly
charges the wiring capacitance.

tests/test_hysteresis.py computes aster_latch_st_1's figure on its
schematic at typ_1p20V_25C a second way: ngspice ``dc`` sweeps of the forcing
source up from 0 and down from VDD in 0.1 mV steps, in a deck written apart,
with the crossings found in Python from the swept data. It gives 777.25 mV
and 435.35 mV, 341.90 mV of hysteresis, within 0.16 mV of the bench; the
test allows 2 mV.

Rows and the planted fault
~~~~~~~~~~~~~~~~~~~~~~~~~~

Each row in signoff/aster.toml bounds ``hysteresis_mV`` from below at every
corner on the extracted netlist. Its minimum is 5% below the least extracted
figure above, rounded down to a whole mV; 5% is over 30 times the figure's
spread with the ramp and between the two netlists.

===================  ======================  ================================  ========
row                  cell                    least extracted figure            minimum
===================  ======================  ================================  ========
hysteresis_st        aster_latch_st_1        295.72 mV, slow_1p08V_125C        280 mV
hysteresis_cascst    aster_latch_cascst_1    295.80 mV, slow_1p08V_125C        281 mV
hysteresis_celement  aster_muller2_cascst_1  188.13 mV, slow_1p08V_125C        178 mV
===================  ======================  ================================  ========

tests/faults/st_narrow_hysteresis.patch narrows aster_latch_st_1's feedback
pair, XMN5 to 0.30 um and XMP5 to 0.37 um, in the schematic and the
generator; the copy passes DRC and LVS (``signoff run --only drc,lvs`` on its
GDS, 2026-12-20), and the fault entry of the same name expects it to fail
hysteresis_st. Built apart from the tree with
``aster_keeper.faults.build`` into build/fault/st_narrow_hysteresis and run
with ``aster-keeper hysteresis aster_latch_st_1 --netlist-file`` on 2026-12-20:

==========  ===============  ==============  ==============  ==============
netlist     corner           rising (mV)     falling (mV)    hysteresis (mV)
==========  ===============  ==============  ==============  ==============
schematic   typ_1p20V_25C    749.96          478.87          271.09
schematic   slow_1p08V_125C  673.40          438.14          235.25
extracted   typ_1p20V_25C    750.00          478.93          271.07
extracted   slow_1p08V_125C  673.38          438.15          235.23
==========  ===============  ==============  ==============  ==============

Both corners fall below the row's 280 mV, the typical one by 8.9 mV. The
patch also draws the pair's gate GatPoly from the pair's own diffusion
edges: the generator draws it from the trigger stack's, which a narrower
pair no longer reaches, and LVS then fails.
